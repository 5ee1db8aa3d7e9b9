# Kit error histograms: slow_1p08V_125C

## 1 Run

Made by `python -m dacorner histogram --corner slow_1p08V_125C` at commit
d952124, from the `signoff run` report in `build/signoff/dacorner`. The
`reference` check of `signoff` compared 59400 table entries of the written
library with the kit's at this corner, and their median error is 1.90 %.
The `arcs` check passed 901 of its 901 items at this corner. The plot is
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
| cell_rise, conditional | 13994 | 2.09 | -0.44 |
| cell_fall, conditional | 13994 | 2.64 | -0.28 |
| rise_transition, conditional | 13994 | 1.12 | -0.65 |
| fall_transition, conditional | 13994 | 1.61 | -0.64 |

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
   below -10    113 ##
   -10 to -9     44 #
    -9 to -8    105 ##
    -8 to -7    158 ###
    -7 to -6    243 ####
    -6 to -5    389 ######
    -5 to -4    500 ########
    -4 to -3    911 ###############
    -3 to -2   1066 #################
    -2 to -1   1877 ##############################
     -1 to 0   2507 ########################################
      0 to 1   1386 ######################
      1 to 2   1076 #################
      2 to 3    635 ##########
      3 to 4    647 ##########
      4 to 5    430 #######
      5 to 6    303 #####
      6 to 7    230 ####
      7 to 8    293 #####
      8 to 9    221 ####
     9 to 10    164 ###
    above 10    696 ###########
```

cell_fall, conditional:

```
   below -10    598 #############
   -10 to -9    195 ####
    -9 to -8    245 #####
    -8 to -7    277 ######
    -7 to -6    450 ##########
    -6 to -5    462 ##########
    -5 to -4    528 ############
    -4 to -3    682 ###############
    -3 to -2    953 #####################
    -2 to -1   1327 ##############################
     -1 to 0   1798 ########################################
      0 to 1   1606 ####################################
      1 to 2   1012 #######################
      2 to 3    876 ###################
      3 to 4    709 ################
      4 to 5    582 #############
      5 to 6    291 ######
      6 to 7    327 #######
      7 to 8    226 #####
      8 to 9    255 ######
     9 to 10    157 ###
    above 10    438 ##########
```

rise_transition, conditional:

```
   below -10    252 ##
   -10 to -9    122 #
    -9 to -8    151 #
    -8 to -7    227 ##
    -7 to -6    318 ##
    -6 to -5    361 ###
    -5 to -4    466 ###
    -4 to -3    691 #####
    -3 to -2    945 #######
    -2 to -1   1754 #############
     -1 to 0   5510 ########################################
      0 to 1   1019 #######
      1 to 2    491 ####
      2 to 3    316 ##
      3 to 4    161 #
      4 to 5    124 #
      5 to 6    129 #
      6 to 7    115 #
      7 to 8     74 #
      8 to 9     53 
     9 to 10     74 #
    above 10    641 #####
```

fall_transition, conditional:

```
   below -10   1478 #############
   -10 to -9    214 ##
    -9 to -8    210 ##
    -8 to -7    203 ##
    -7 to -6    256 ##
    -6 to -5    244 ##
    -5 to -4    315 ###
    -4 to -3    328 ###
    -3 to -2    580 #####
    -2 to -1   1464 #############
     -1 to 0   4508 ########################################
      0 to 1   1061 #########
      1 to 2    628 ######
      2 to 3    598 #####
      3 to 4    568 #####
      4 to 5    411 ####
      5 to 6    297 ###
      6 to 7    279 ##
      7 to 8     68 #
      8 to 9     64 #
     9 to 10     54 
    above 10    166 #
```
