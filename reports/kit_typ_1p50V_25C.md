# Kit error histograms: typ_1p50V_25C

## 1 Run

Made by `python -m dacorner histogram --corner typ_1p50V_25C` at commit
a7150aa, from the `signoff run` report in `build/signoff/dacorner`. The
`reference` check of `signoff` compared 45044 table entries of the written
library with the kit's at this corner, and their median error is 1.95 %.
The `arcs` check passed 683 of its 683 items at this corner. The plot is
`build/histograms/kit_typ_1p50V_25C.png`, with one panel a class in the
order of section 2 and the bins of section 3.

## 2 Classes

The entries of each arc class are given in the following table, with the median of the error's
size and the signed median, in % of the kit's value.

| Class | Entries | Median size (%) | Signed median (%) |
|---|---|---|---|
| cell_rise, unconditional | 925 | 2.32 | -0.25 |
| cell_fall, unconditional | 925 | 2.95 | -0.58 |
| rise_transition, unconditional | 925 | 3.04 | -1.39 |
| fall_transition, unconditional | 925 | 3.71 | -1.58 |
| cell_rise, conditional | 10336 | 2.60 | +0.91 |
| cell_fall, conditional | 10336 | 2.65 | +1.36 |
| rise_transition, conditional | 10336 | 1.30 | -1.02 |
| fall_transition, conditional | 10336 | 1.57 | -0.86 |

## 3 Histograms

Each class is shown below in bins of 1 % of signed error, own value over the kit's.

cell_rise, unconditional:

```
   below -10     13 ####
   -10 to -9      1 
    -9 to -8     10 ###
    -8 to -7     20 ######
    -7 to -6     11 ###
    -6 to -5     21 ######
    -5 to -4     21 ######
    -4 to -3     50 ##############
    -3 to -2     67 ###################
    -2 to -1    140 ########################################
     -1 to 0    129 #####################################
      0 to 1     86 #########################
      1 to 2     59 #################
      2 to 3     60 #################
      3 to 4     31 #########
      4 to 5     28 ########
      5 to 6     24 #######
      6 to 7     16 #####
      7 to 8     11 ###
      8 to 9     20 ######
     9 to 10     10 ###
    above 10     97 ############################
```

cell_fall, unconditional:

```
   below -10     56 ###################
   -10 to -9     21 #######
    -9 to -8     17 ######
    -8 to -7     17 ######
    -7 to -6     20 #######
    -6 to -5     24 ########
    -5 to -4     25 ########
    -4 to -3     51 #################
    -3 to -2     68 #######################
    -2 to -1    118 ########################################
     -1 to 0    103 ###################################
      0 to 1     77 ##########################
      1 to 2     51 #################
      2 to 3     50 #################
      3 to 4     51 #################
      4 to 5     34 ############
      5 to 6     17 ######
      6 to 7      8 ###
      7 to 8     13 ####
      8 to 9      8 ###
     9 to 10      3 #
    above 10     93 ################################
```

rise_transition, unconditional:

```
   below -10    133 ####################
   -10 to -9     21 ###
    -9 to -8     19 ###
    -8 to -7     18 ###
    -7 to -6     28 ####
    -6 to -5     24 ####
    -5 to -4     18 ###
    -4 to -3     39 ######
    -3 to -2     69 ##########
    -2 to -1    270 ########################################
     -1 to 0     54 ########
      0 to 1     32 #####
      1 to 2     18 ###
      2 to 3     18 ###
      3 to 4     13 ##
      4 to 5     17 ###
      5 to 6     16 ##
      6 to 7      7 #
      7 to 8     23 ###
      8 to 9     17 ###
     9 to 10     13 ##
    above 10     58 #########
```

fall_transition, unconditional:

```
   below -10    157 ################################
   -10 to -9     14 ###
    -9 to -8     16 ###
    -8 to -7     15 ###
    -7 to -6     19 ####
    -6 to -5     30 ######
    -5 to -4     31 ######
    -4 to -3     33 #######
    -3 to -2     73 ###############
    -2 to -1    199 ########################################
     -1 to 0     66 #############
      0 to 1     30 ######
      1 to 2     28 ######
      2 to 3     25 #####
      3 to 4     28 ######
      4 to 5     18 ####
      5 to 6     13 ###
      6 to 7     17 ###
      7 to 8      9 ##
      8 to 9     10 ##
     9 to 10     10 ##
    above 10     84 #################
```

cell_rise, conditional:

```
   below -10    111 ###
   -10 to -9     41 #
    -9 to -8     39 #
    -8 to -7    103 ###
    -7 to -6    161 ####
    -6 to -5    199 #####
    -5 to -4    232 ######
    -4 to -3    357 #########
    -3 to -2    496 #############
    -2 to -1    953 ########################
     -1 to 0   1579 ########################################
      0 to 1   1009 ##########################
      1 to 2    853 ######################
      2 to 3    838 #####################
      3 to 4    527 #############
      4 to 5    596 ###############
      5 to 6    286 #######
      6 to 7    395 ##########
      7 to 8    205 #####
      8 to 9    299 ########
     9 to 10    252 ######
    above 10    805 ####################
```

cell_fall, conditional:

```
   below -10    237 ########
   -10 to -9     43 #
    -9 to -8     34 #
    -8 to -7     79 ###
    -7 to -6     90 ###
    -6 to -5    154 #####
    -5 to -4    236 ########
    -4 to -3    283 ##########
    -3 to -2    485 ################
    -2 to -1    899 ##############################
     -1 to 0   1137 ######################################
      0 to 1   1185 ########################################
      1 to 2    986 #################################
      2 to 3    801 ###########################
      3 to 4    803 ###########################
      4 to 5    679 #######################
      5 to 6    430 ###############
      6 to 7    385 #############
      7 to 8    307 ##########
      8 to 9    262 #########
     9 to 10    168 ######
    above 10    653 ######################
```

rise_transition, conditional:

```
   below -10     48 
   -10 to -9     53 #
    -9 to -8     60 #
    -8 to -7     81 #
    -7 to -6    114 #
    -6 to -5    100 #
    -5 to -4    221 ##
    -4 to -3    199 ##
    -3 to -2    733 ########
    -2 to -1   3864 ########################################
     -1 to 0   1810 ###################
      0 to 1    766 ########
      1 to 2    434 ####
      2 to 3    281 ###
      3 to 4    242 ###
      4 to 5    221 ##
      5 to 6    187 ##
      6 to 7    129 #
      7 to 8    154 ##
      8 to 9    103 #
     9 to 10    138 #
    above 10    398 ####
```

fall_transition, conditional:

```
   below -10    198 ###
   -10 to -9     35 
    -9 to -8     60 #
    -8 to -7    120 ##
    -7 to -6    119 ##
    -6 to -5    145 ##
    -5 to -4    184 ###
    -4 to -3    203 ###
    -3 to -2    590 ########
    -2 to -1   2871 ########################################
     -1 to 0   1782 #########################
      0 to 1    689 ##########
      1 to 2    567 ########
      2 to 3    578 ########
      3 to 4    564 ########
      4 to 5    353 #####
      5 to 6    264 ####
      6 to 7    158 ##
      7 to 8    135 ##
      8 to 9     69 #
     9 to 10     75 #
    above 10    577 ########
```
