# Kit error histograms: slow_1p35V_125C

## 1 Run

Made by `python -m dacorner histogram --corner slow_1p35V_125C` at commit
a7150aa, from the `signoff run` report in `build/signoff/dacorner`. The
`reference` check of `signoff` compared 44188 table entries of the written
library with the kit's at this corner, and their median error is 1.64 %.
The `arcs` check passed 684 of its 684 items at this corner. The plot is
`build/histograms/kit_slow_1p35V_125C.png`, with one panel a class in the
order of section 2 and the bins of section 3.

## 2 Classes

The entries of each arc class are given in the following table, with the median of the error's
size and the signed median, in % of the kit's value.

| Class | Entries | Median size (%) | Signed median (%) |
|---|---|---|---|
| cell_rise, unconditional | 871 | 2.61 | -0.99 |
| cell_fall, unconditional | 871 | 2.36 | -1.05 |
| rise_transition, unconditional | 871 | 2.28 | -1.06 |
| fall_transition, unconditional | 871 | 2.71 | -1.25 |
| cell_rise, conditional | 10176 | 2.29 | +0.48 |
| cell_fall, conditional | 10176 | 1.98 | +0.73 |
| rise_transition, conditional | 10176 | 0.98 | -0.71 |
| fall_transition, conditional | 10176 | 1.41 | -0.53 |

## 3 Histograms

Each class is shown below in bins of 1 % of signed error, own value over the kit's.

cell_rise, unconditional:

```
   below -10     12 ####
   -10 to -9      1 
    -9 to -8     13 ####
    -8 to -7     18 #####
    -7 to -6     14 ####
    -6 to -5     25 #######
    -5 to -4     38 ###########
    -4 to -3     77 ######################
    -3 to -2     99 #############################
    -2 to -1    137 ########################################
     -1 to 0    105 ###############################
      0 to 1     71 #####################
      1 to 2     39 ###########
      2 to 3     28 ########
      3 to 4     24 #######
      4 to 5     34 ##########
      5 to 6     20 ######
      6 to 7      7 ##
      7 to 8      8 ##
      8 to 9      9 ###
     9 to 10      9 ###
    above 10     83 ########################
```

cell_fall, unconditional:

```
   below -10     42 ############
   -10 to -9     10 ###
    -9 to -8     14 ####
    -8 to -7     18 #####
    -7 to -6     23 ######
    -6 to -5     24 #######
    -5 to -4     28 ########
    -4 to -3     52 ##############
    -3 to -2     82 ######################
    -2 to -1    146 ########################################
     -1 to 0    119 #################################
      0 to 1     71 ###################
      1 to 2     49 #############
      2 to 3     34 #########
      3 to 4     21 ######
      4 to 5     19 #####
      5 to 6     21 ######
      6 to 7     10 ###
      7 to 8      6 ##
      8 to 9      3 #
     9 to 10      5 #
    above 10     74 ####################
```

rise_transition, unconditional:

```
   below -10    120 #######################
   -10 to -9     23 ####
    -9 to -8     13 ###
    -8 to -7     17 ###
    -7 to -6     19 ####
    -6 to -5     20 ####
    -5 to -4     27 #####
    -4 to -3     20 ####
    -3 to -2     53 ##########
    -2 to -1    156 ##############################
     -1 to 0    205 ########################################
      0 to 1     30 ######
      1 to 2     21 ####
      2 to 3     21 ####
      3 to 4     15 ###
      4 to 5     15 ###
      5 to 6     14 ###
      6 to 7      6 #
      7 to 8      8 ##
      8 to 9     15 ###
     9 to 10     12 ##
    above 10     41 ########
```

fall_transition, unconditional:

```
   below -10    148 ######################################
   -10 to -9     12 ###
    -9 to -8     15 ####
    -8 to -7     16 ####
    -7 to -6     24 ######
    -6 to -5     26 #######
    -5 to -4     16 ####
    -4 to -3     28 #######
    -3 to -2     58 ###############
    -2 to -1    156 ########################################
     -1 to 0    142 ####################################
      0 to 1     27 #######
      1 to 2     31 ########
      2 to 3     39 ##########
      3 to 4     21 #####
      4 to 5     16 ####
      5 to 6     13 ###
      6 to 7     12 ###
      7 to 8     11 ###
      8 to 9     10 ###
     9 to 10      5 #
    above 10     45 ############
```

cell_rise, conditional:

```
   below -10    117 ###
   -10 to -9     39 #
    -9 to -8     62 ##
    -8 to -7     98 ##
    -7 to -6    164 ####
    -6 to -5    187 #####
    -5 to -4    240 ######
    -4 to -3    355 #########
    -3 to -2    559 ##############
    -2 to -1   1087 ##########################
     -1 to 0   1643 ########################################
      0 to 1   1035 #########################
      1 to 2    863 #####################
      2 to 3    723 ##################
      3 to 4    511 ############
      4 to 5    537 #############
      5 to 6    461 ###########
      6 to 7    332 ########
      7 to 8    236 ######
      8 to 9    279 #######
     9 to 10    191 #####
    above 10    457 ###########
```

cell_fall, conditional:

```
   below -10    163 ####
   -10 to -9     26 #
    -9 to -8     45 #
    -8 to -7     79 ##
    -7 to -6     84 ##
    -6 to -5    170 ####
    -5 to -4    218 ######
    -4 to -3    283 #######
    -3 to -2    438 ###########
    -2 to -1   1030 ##########################
     -1 to 0   1574 ########################################
      0 to 1   1305 #################################
      1 to 2   1218 ###############################
      2 to 3    917 #######################
      3 to 4    546 ##############
      4 to 5    453 ############
      5 to 6    484 ############
      6 to 7    343 #########
      7 to 8    223 ######
      8 to 9    101 ###
     9 to 10     66 ##
    above 10    410 ##########
```

rise_transition, conditional:

```
   below -10     54 #
   -10 to -9     37 
    -9 to -8     51 
    -8 to -7     67 #
    -7 to -6    106 #
    -6 to -5     94 #
    -5 to -4    137 #
    -4 to -3    230 ##
    -3 to -2    506 #####
    -2 to -1   1563 ###############
     -1 to 0   4181 ########################################
      0 to 1   1017 ##########
      1 to 2    495 #####
      2 to 3    353 ###
      3 to 4    223 ##
      4 to 5    184 ##
      5 to 6    197 ##
      6 to 7    171 ##
      7 to 8    132 #
      8 to 9     90 #
     9 to 10     62 #
    above 10    226 ##
```

fall_transition, conditional:

```
   below -10    202 ##
   -10 to -9     26 
    -9 to -8     85 #
    -8 to -7    101 #
    -7 to -6     99 #
    -6 to -5    113 #
    -5 to -4    112 #
    -4 to -3    190 ##
    -3 to -2    449 #####
    -2 to -1   1156 #############
     -1 to 0   3535 ########################################
      0 to 1    689 ########
      1 to 2    676 ########
      2 to 3    691 ########
      3 to 4    627 #######
      4 to 5    463 #####
      5 to 6    399 #####
      6 to 7    120 #
      7 to 8    108 #
      8 to 9     84 #
     9 to 10     68 #
    above 10    183 ##
```
