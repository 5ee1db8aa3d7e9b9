# Kit error histograms: fast_1p32V_m40C

## 1 Run

Made by `python -m dacorner histogram --corner fast_1p32V_m40C` at commit
a7150aa, from the `signoff run` report in `build/signoff/dacorner`. The
`reference` check of `signoff` compared 44640 table entries of the written
library with the kit's at this corner, and their median error is 2.04 %.
The `arcs` check passed 682 of its 682 items at this corner. The plot is
`build/histograms/kit_fast_1p32V_m40C.png`, with one panel a class in the
order of section 2 and the bins of section 3.

## 2 Classes

The entries of each arc class are given in the following table, with the median of the error's
size and the signed median, in % of the kit's value.

| Class | Entries | Median size (%) | Signed median (%) |
|---|---|---|---|
| cell_rise, unconditional | 925 | 2.97 | -1.19 |
| cell_fall, unconditional | 925 | 2.57 | -0.58 |
| rise_transition, unconditional | 925 | 3.49 | -1.57 |
| fall_transition, unconditional | 925 | 3.58 | -1.89 |
| cell_rise, conditional | 10235 | 2.46 | +0.35 |
| cell_fall, conditional | 10235 | 2.50 | +0.59 |
| rise_transition, conditional | 10235 | 1.41 | -1.17 |
| fall_transition, conditional | 10235 | 1.79 | -1.17 |

## 3 Histograms

Each class is shown below in bins of 1 % of signed error, own value over the kit's.

cell_rise, unconditional:

```
   below -10     55 #################
   -10 to -9     19 ######
    -9 to -8     16 #####
    -8 to -7     19 ######
    -7 to -6     22 #######
    -6 to -5     30 #########
    -5 to -4     36 ###########
    -4 to -3     58 #################
    -3 to -2     94 ############################
    -2 to -1    133 ########################################
     -1 to 0     72 ######################
      0 to 1     58 #################
      1 to 2     65 ####################
      2 to 3     42 #############
      3 to 4     32 ##########
      4 to 5     24 #######
      5 to 6     20 ######
      6 to 7     11 ###
      7 to 8     15 #####
      8 to 9      8 ##
     9 to 10      4 #
    above 10     92 ############################
```

cell_fall, unconditional:

```
   below -10     40 ############
   -10 to -9     13 ####
    -9 to -8      9 ###
    -8 to -7     14 ####
    -7 to -6     14 ####
    -6 to -5     15 ####
    -5 to -4     31 #########
    -4 to -3     51 ###############
    -3 to -2     82 ########################
    -2 to -1    139 ########################################
     -1 to 0    107 ###############################
      0 to 1     65 ###################
      1 to 2     65 ###################
      2 to 3     59 #################
      3 to 4     46 #############
      4 to 5     27 ########
      5 to 6     15 ####
      6 to 7     10 ###
      7 to 8     10 ###
      8 to 9     13 ####
     9 to 10      9 ###
    above 10     91 ##########################
```

rise_transition, unconditional:

```
   below -10    157 ########################
   -10 to -9     19 ###
    -9 to -8     17 ###
    -8 to -7     18 ###
    -7 to -6     21 ###
    -6 to -5     19 ###
    -5 to -4     25 ####
    -4 to -3     42 ######
    -3 to -2     75 ###########
    -2 to -1    264 ########################################
     -1 to 0     34 #####
      0 to 1     34 #####
      1 to 2     16 ##
      2 to 3     12 ##
      3 to 4     18 ###
      4 to 5     17 ###
      5 to 6     14 ##
      6 to 7     10 ##
      7 to 8     12 ##
      8 to 9     12 ##
     9 to 10     10 ##
    above 10     79 ############
```

fall_transition, unconditional:

```
   below -10    176 ####################################
   -10 to -9     13 ###
    -9 to -8     13 ###
    -8 to -7     20 ####
    -7 to -6     22 ####
    -6 to -5     27 #####
    -5 to -4     31 ######
    -4 to -3     48 ##########
    -3 to -2     85 #################
    -2 to -1    197 ########################################
     -1 to 0     38 ########
      0 to 1     26 #####
      1 to 2     34 #######
      2 to 3     32 ######
      3 to 4     22 ####
      4 to 5     14 ###
      5 to 6     19 ####
      6 to 7     14 ###
      7 to 8      6 #
      8 to 9     17 ###
     9 to 10     15 ###
    above 10     56 ###########
```

cell_rise, conditional:

```
   below -10    141 #####
   -10 to -9     45 #
    -9 to -8    133 ####
    -8 to -7    134 ####
    -7 to -6    180 ######
    -6 to -5    219 #######
    -5 to -4    312 ##########
    -4 to -3    427 ##############
    -3 to -2    715 ########################
    -2 to -1   1212 ########################################
     -1 to 0   1194 #######################################
      0 to 1    950 ###############################
      1 to 2    905 ##############################
      2 to 3    829 ###########################
      3 to 4    514 #################
      4 to 5    487 ################
      5 to 6    370 ############
      6 to 7    249 ########
      7 to 8    269 #########
      8 to 9    265 #########
     9 to 10    153 #####
    above 10    532 ##################
```

cell_fall, conditional:

```
   below -10    225 ######
   -10 to -9     34 #
    -9 to -8     69 ##
    -8 to -7     99 ###
    -7 to -6    135 ####
    -6 to -5    220 ######
    -5 to -4    277 ########
    -4 to -3    412 ############
    -3 to -2    613 ##################
    -2 to -1   1049 ##############################
     -1 to 0   1391 ########################################
      0 to 1   1002 #############################
      1 to 2    895 ##########################
      2 to 3    852 #########################
      3 to 4    733 #####################
      4 to 5    471 ##############
      5 to 6    333 ##########
      6 to 7    253 #######
      7 to 8    279 ########
      8 to 9    265 ########
     9 to 10    165 #####
    above 10    463 #############
```

rise_transition, conditional:

```
   below -10    162 ##
   -10 to -9     76 #
    -9 to -8     61 #
    -8 to -7     78 #
    -7 to -6    123 #
    -6 to -5    161 ##
    -5 to -4    199 ##
    -4 to -3    315 ###
    -3 to -2    800 ########
    -2 to -1   4077 ########################################
     -1 to 0   1207 ############
      0 to 1    796 ########
      1 to 2    338 ###
      2 to 3    271 ###
      3 to 4    180 ##
      4 to 5    211 ##
      5 to 6    192 ##
      6 to 7    207 ##
      7 to 8    157 ##
      8 to 9    127 #
     9 to 10     69 #
    above 10    428 ####
```

fall_transition, conditional:

```
   below -10    236 ###
   -10 to -9     50 #
    -9 to -8    110 #
    -8 to -7    121 #
    -7 to -6    108 #
    -6 to -5    181 ##
    -5 to -4    186 ##
    -4 to -3    376 ####
    -3 to -2    827 #########
    -2 to -1   3502 ########################################
     -1 to 0    940 ###########
      0 to 1    538 ######
      1 to 2    638 #######
      2 to 3    769 #########
      3 to 4    552 ######
      4 to 5    300 ###
      5 to 6    159 ##
      6 to 7    129 #
      7 to 8     89 #
      8 to 9     98 #
     9 to 10     93 #
    above 10    233 ###
```
