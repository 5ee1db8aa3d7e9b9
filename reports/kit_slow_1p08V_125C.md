# Kit error histograms: slow_1p08V_125C

## 1 Run

Made by `python -m dacorner histogram --corner slow_1p08V_125C` at commit
a7150aa, from the `signoff run` report in `build/signoff/dacorner`. The
`reference` check of `signoff` compared 43776 table entries of the written
library with the kit's at this corner, and their median error is 1.52 %.
The `arcs` check passed 684 of its 684 items at this corner. The plot is
`build/histograms/kit_slow_1p08V_125C.png`, with one panel a class in the
order of section 2 and the bins of section 3.

## 2 Classes

The entries of each arc class are given in the following table, with the median of the error's
size and the signed median, in % of the kit's value.

| Class | Entries | Median size (%) | Signed median (%) |
|---|---|---|---|
| cell_rise, unconditional | 856 | 2.66 | -1.17 |
| cell_fall, unconditional | 856 | 2.81 | -1.80 |
| rise_transition, unconditional | 856 | 2.17 | -1.16 |
| fall_transition, unconditional | 856 | 2.05 | -1.07 |
| cell_rise, conditional | 10088 | 1.91 | -0.23 |
| cell_fall, conditional | 10088 | 2.10 | +0.39 |
| rise_transition, conditional | 10088 | 0.92 | -0.60 |
| fall_transition, conditional | 10088 | 1.09 | -0.55 |

## 3 Histograms

Each class is shown below in bins of 1 % of signed error, own value over the kit's.

cell_rise, unconditional:

```
   below -10     17 #####
   -10 to -9     14 ####
    -9 to -8     17 #####
    -8 to -7     15 ####
    -7 to -6     20 ######
    -6 to -5     30 #########
    -5 to -4     49 ###############
    -4 to -3     68 ####################
    -3 to -2     92 ###########################
    -2 to -1    134 ########################################
     -1 to 0    107 ################################
      0 to 1     63 ###################
      1 to 2     50 ###############
      2 to 3     22 #######
      3 to 4     22 #######
      4 to 5     20 ######
      5 to 6     16 #####
      6 to 7      7 ##
      7 to 8      4 #
      8 to 9     11 ###
     9 to 10      9 ###
    above 10     69 #####################
```

cell_fall, unconditional:

```
   below -10     78 ##########################
   -10 to -9     17 ######
    -9 to -8     19 ######
    -8 to -7     19 ######
    -7 to -6     27 #########
    -6 to -5     30 ##########
    -5 to -4     37 ############
    -4 to -3     72 ########################
    -3 to -2    105 ###################################
    -2 to -1    120 ########################################
     -1 to 0    120 ########################################
      0 to 1     54 ##################
      1 to 2     25 ########
      2 to 3     29 ##########
      3 to 4     18 ######
      4 to 5      5 ##
      5 to 6      6 ##
      6 to 7      6 ##
      7 to 8      3 #
      8 to 9      1 
     9 to 10      5 ##
    above 10     60 ####################
```

rise_transition, unconditional:

```
   below -10    139 #####################
   -10 to -9     19 ###
    -9 to -8     19 ###
    -8 to -7     16 ##
    -7 to -6     17 ###
    -6 to -5     24 ####
    -5 to -4     23 ####
    -4 to -3     40 ######
    -3 to -2     44 #######
    -2 to -1    125 ###################
     -1 to 0    261 ########################################
      0 to 1     16 ##
      1 to 2     16 ##
      2 to 3     14 ##
      3 to 4      8 #
      4 to 5      7 #
      5 to 6      5 #
      6 to 7     10 ##
      7 to 8      2 
      8 to 9      4 #
     9 to 10      7 #
    above 10     40 ######
```

fall_transition, unconditional:

```
   below -10    121 #########################
   -10 to -9      6 #
    -9 to -8     16 ###
    -8 to -7     17 ###
    -7 to -6     18 ####
    -6 to -5     19 ####
    -5 to -4     16 ###
    -4 to -3     29 ######
    -3 to -2     52 ###########
    -2 to -1    163 #################################
     -1 to 0    196 ########################################
      0 to 1     36 #######
      1 to 2     29 ######
      2 to 3     30 ######
      3 to 4     22 ####
      4 to 5     15 ###
      5 to 6     12 ##
      6 to 7      8 ##
      7 to 8      4 #
      8 to 9      2 
     9 to 10      5 #
    above 10     40 ########
```

cell_rise, conditional:

```
   below -10     83 ##
   -10 to -9     34 #
    -9 to -8     93 ##
    -8 to -7    126 ###
    -7 to -6    148 ###
    -6 to -5    243 #####
    -5 to -4    317 #######
    -4 to -3    600 #############
    -3 to -2    651 ##############
    -2 to -1   1269 ###########################
     -1 to 0   1883 ########################################
      0 to 1   1131 ########################
      1 to 2    921 ####################
      2 to 3    531 ###########
      3 to 4    569 ############
      4 to 5    334 #######
      5 to 6    234 #####
      6 to 7    148 ###
      7 to 8    222 #####
      8 to 9    137 ###
     9 to 10    104 ##
    above 10    310 #######
```

cell_fall, conditional:

```
   below -10    189 #####
   -10 to -9     29 #
    -9 to -8     52 #
    -8 to -7     84 ##
    -7 to -6    133 ###
    -6 to -5    182 #####
    -5 to -4    238 ######
    -4 to -3    346 #########
    -3 to -2    634 ################
    -2 to -1    975 #########################
     -1 to 0   1557 ########################################
      0 to 1   1437 #####################################
      1 to 2    885 #######################
      2 to 3    841 ######################
      3 to 4    676 #################
      4 to 5    483 ############
      5 to 6    236 ######
      6 to 7    272 #######
      7 to 8    176 #####
      8 to 9    220 ######
     9 to 10    103 ###
    above 10    340 #########
```

rise_transition, conditional:

```
   below -10    175 ##
   -10 to -9     53 
    -9 to -8     74 #
    -8 to -7    109 #
    -7 to -6    141 #
    -6 to -5    157 #
    -5 to -4    220 ##
    -4 to -3    463 ####
    -3 to -2    699 ######
    -2 to -1   1158 ##########
     -1 to 0   4437 ########################################
      0 to 1    932 ########
      1 to 2    444 ####
      2 to 3    276 ##
      3 to 4    122 #
      4 to 5     81 #
      5 to 6     99 #
      6 to 7     80 #
      7 to 8     57 #
      8 to 9     38 
     9 to 10     54 
    above 10    219 ##
```

fall_transition, conditional:

```
   below -10    333 ###
   -10 to -9     55 #
    -9 to -8     62 #
    -8 to -7     77 #
    -7 to -6     95 #
    -6 to -5    106 #
    -5 to -4    153 ##
    -4 to -3    191 ##
    -3 to -2    395 ####
    -2 to -1   1102 ###########
     -1 to 0   3878 ########################################
      0 to 1    891 #########
      1 to 2    529 #####
      2 to 3    527 #####
      3 to 4    532 #####
      4 to 5    366 ####
      5 to 6    265 ###
      6 to 7    239 ##
      7 to 8     47 
      8 to 9     54 #
     9 to 10     45 
    above 10    146 ##
```
