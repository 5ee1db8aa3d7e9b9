# Kit error histograms: typ_1p20V_25C

## 1 Run

Made by `python -m dacorner histogram --corner typ_1p20V_25C` at commit
a7150aa, from the `signoff run` report in `build/signoff/dacorner`. The
`reference` check of `signoff` compared 42248 table entries of the written
library with the kit's at this corner, and their median error is 1.77 %.
The `arcs` check passed 684 of its 684 items at this corner. The plot is
`build/histograms/kit_typ_1p20V_25C.png`, with one panel a class in the
order of section 2 and the bins of section 3.

## 2 Classes

The entries of each arc class are given in the following table, with the median of the error's
size and the signed median, in % of the kit's value.

| Class | Entries | Median size (%) | Signed median (%) |
|---|---|---|---|
| cell_rise, unconditional | 838 | 2.93 | -1.12 |
| cell_fall, unconditional | 838 | 2.62 | -0.98 |
| rise_transition, unconditional | 838 | 2.78 | -1.51 |
| fall_transition, unconditional | 838 | 3.30 | -1.86 |
| cell_rise, conditional | 9724 | 2.04 | -0.27 |
| cell_fall, conditional | 9724 | 2.07 | +0.21 |
| rise_transition, conditional | 9724 | 1.20 | -0.90 |
| fall_transition, conditional | 9724 | 1.57 | -0.91 |

## 3 Histograms

Each class is shown below in bins of 1 % of signed error, own value over the kit's.

cell_rise, unconditional:

```
   below -10     20 #######
   -10 to -9     13 ####
    -9 to -8     22 #######
    -8 to -7     18 ######
    -7 to -6     19 ######
    -6 to -5     33 ###########
    -5 to -4     50 #################
    -4 to -3     54 ##################
    -3 to -2     89 ##############################
    -2 to -1    119 ########################################
     -1 to 0     88 ##############################
      0 to 1     69 #######################
      1 to 2     38 #############
      2 to 3     25 ########
      3 to 4     21 #######
      4 to 5     22 #######
      5 to 6     16 #####
      6 to 7     13 ####
      7 to 8     11 ####
      8 to 9     10 ###
     9 to 10      6 ##
    above 10     82 ############################
```

cell_fall, unconditional:

```
   below -10     43 ##############
   -10 to -9     10 ###
    -9 to -8     11 ####
    -8 to -7     20 #######
    -7 to -6     16 #####
    -6 to -5     13 ####
    -5 to -4     31 ##########
    -4 to -3     55 ##################
    -3 to -2    100 ##################################
    -2 to -1    119 ########################################
     -1 to 0    105 ###################################
      0 to 1     53 ##################
      1 to 2     59 ####################
      2 to 3     32 ###########
      3 to 4     27 #########
      4 to 5     19 ######
      5 to 6     11 ####
      6 to 7     12 ####
      7 to 8     12 ####
      8 to 9     14 #####
     9 to 10      4 #
    above 10     72 ########################
```

rise_transition, unconditional:

```
   below -10    137 ###########################
   -10 to -9     26 #####
    -9 to -8      8 ##
    -8 to -7     24 #####
    -7 to -6     17 ###
    -6 to -5     23 ####
    -5 to -4     36 #######
    -4 to -3     37 #######
    -3 to -2     66 #############
    -2 to -1    205 ########################################
     -1 to 0    114 ######################
      0 to 1     20 ####
      1 to 2      9 ##
      2 to 3     17 ###
      3 to 4     12 ##
      4 to 5      7 #
      5 to 6      3 #
      6 to 7      2 
      7 to 8      6 #
      8 to 9      6 #
     9 to 10      6 #
    above 10     57 ###########
```

fall_transition, unconditional:

```
   below -10    158 ######################################
   -10 to -9     15 ####
    -9 to -8     11 ###
    -8 to -7     22 #####
    -7 to -6     21 #####
    -6 to -5     25 ######
    -5 to -4     24 ######
    -4 to -3     49 ############
    -3 to -2     85 ####################
    -2 to -1    166 ########################################
     -1 to 0     80 ###################
      0 to 1     27 #######
      1 to 2     23 ######
      2 to 3     18 ####
      3 to 4     21 #####
      4 to 5      8 ##
      5 to 6      4 #
      6 to 7     12 ###
      7 to 8      4 #
      8 to 9      3 #
     9 to 10      4 #
    above 10     58 ##############
```

cell_rise, conditional:

```
   below -10    117 ###
   -10 to -9     53 #
    -9 to -8     88 ##
    -8 to -7    160 ####
    -7 to -6    182 #####
    -6 to -5    210 #####
    -5 to -4    276 #######
    -4 to -3    531 #############
    -3 to -2    671 #################
    -2 to -1   1304 #################################
     -1 to 0   1588 ########################################
      0 to 1   1126 ############################
      1 to 2    781 ####################
      2 to 3    528 #############
      3 to 4    443 ###########
      4 to 5    348 #########
      5 to 6    225 ######
      6 to 7    182 #####
      7 to 8    201 #####
      8 to 9    116 ###
     9 to 10    127 ###
    above 10    467 ############
```

cell_fall, conditional:

```
   below -10    200 ######
   -10 to -9     34 #
    -9 to -8     75 ##
    -8 to -7     86 ###
    -7 to -6    141 ####
    -6 to -5    224 #######
    -5 to -4    246 #######
    -4 to -3    340 ##########
    -3 to -2    672 ####################
    -2 to -1   1199 ###################################
     -1 to 0   1364 ########################################
      0 to 1   1178 ###################################
      1 to 2   1014 ##############################
      2 to 3    742 ######################
      3 to 4    503 ###############
      4 to 5    368 ###########
      5 to 6    247 #######
      6 to 7    249 #######
      7 to 8    194 ######
      8 to 9    112 ###
     9 to 10     74 ##
    above 10    462 ##############
```

rise_transition, conditional:

```
   below -10    185 ##
   -10 to -9     84 #
    -9 to -8     64 #
    -8 to -7     95 #
    -7 to -6    145 ##
    -6 to -5    181 ##
    -5 to -4    293 ###
    -4 to -3    501 ######
    -3 to -2    860 ##########
    -2 to -1   1909 #######################
     -1 to 0   3366 ########################################
      0 to 1    666 ########
      1 to 2    302 ####
      2 to 3    285 ###
      3 to 4    104 #
      4 to 5     92 #
      5 to 6     61 #
      6 to 7     56 #
      7 to 8     53 #
      8 to 9     75 #
     9 to 10     67 #
    above 10    280 ###
```

fall_transition, conditional:

```
   below -10    327 #####
   -10 to -9     91 #
    -9 to -8     96 ##
    -8 to -7    102 ##
    -7 to -6    145 ##
    -6 to -5    169 ###
    -5 to -4    186 ###
    -4 to -3    347 #####
    -3 to -2    716 ###########
    -2 to -1   2110 #################################
     -1 to 0   2538 ########################################
      0 to 1    478 ########
      1 to 2    599 #########
      2 to 3    521 ########
      3 to 4    429 #######
      4 to 5    196 ###
      5 to 6    155 ##
      6 to 7    107 ##
      7 to 8     58 #
      8 to 9     52 #
     9 to 10     57 #
    above 10    245 ####
```
