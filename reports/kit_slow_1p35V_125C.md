# Kit error histograms: slow_1p35V_125C

## 1 Run

Made by `python -m dacorner histogram --corner slow_1p35V_125C` at commit
d952124, from the `signoff run` report in `build/signoff/dacorner`. The
`reference` check of `signoff` compared 65188 table entries of the written
library with the kit's at this corner, and their median error is 2.11 %.
The `arcs` check passed 901 of its 901 items at this corner. The plot is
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
| cell_rise, conditional | 15426 | 2.44 | +0.14 |
| cell_fall, conditional | 15426 | 2.58 | +0.19 |
| rise_transition, conditional | 15426 | 1.31 | -0.76 |
| fall_transition, conditional | 15426 | 2.11 | -0.68 |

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
   below -10    137 ##
   -10 to -9     55 #
    -9 to -8     79 #
    -8 to -7    127 ##
    -7 to -6    267 ####
    -6 to -5    346 ######
    -5 to -4    470 ########
    -4 to -3    753 #############
    -3 to -2   1082 ##################
    -2 to -1   1798 ##############################
     -1 to 0   2387 ########################################
      0 to 1   1451 ########################
      1 to 2   1067 ##################
      2 to 3    935 ################
      3 to 4    722 ############
      4 to 5    712 ############
      5 to 6    663 ###########
      6 to 7    505 ########
      7 to 8    351 ######
      8 to 9    351 ######
     9 to 10    241 ####
    above 10    927 ################
```

cell_fall, conditional:

```
   below -10    376 ########
   -10 to -9    186 ####
    -9 to -8    235 #####
    -8 to -7    292 ######
    -7 to -6    302 ######
    -6 to -5    521 ###########
    -5 to -4    570 ############
    -4 to -3    666 ##############
    -3 to -2    830 #################
    -2 to -1   1506 ###############################
     -1 to 0   1961 ########################################
      0 to 1   1544 ###############################
      1 to 2   1485 ##############################
      2 to 3   1121 #######################
      3 to 4    706 ##############
      4 to 5    580 ############
      5 to 6    578 ############
      6 to 7    471 ##########
      7 to 8    355 #######
      8 to 9    201 ####
     9 to 10    189 ####
    above 10    751 ###############
```

rise_transition, conditional:

```
   below -10     95 #
   -10 to -9     66 #
    -9 to -8    129 #
    -8 to -7    203 ##
    -7 to -6    265 ##
    -6 to -5    382 ###
    -5 to -4    513 ####
    -4 to -3    688 #####
    -3 to -2   1048 ########
    -2 to -1   2536 ####################
     -1 to 0   5076 ########################################
      0 to 1   1188 #########
      1 to 2    627 #####
      2 to 3    449 ####
      3 to 4    298 ##
      4 to 5    227 ##
      5 to 6    244 ##
      6 to 7    221 ##
      7 to 8    176 #
      8 to 9    131 #
     9 to 10     97 #
    above 10    767 ######
```

fall_transition, conditional:

```
   below -10   1192 ###########
   -10 to -9    215 ##
    -9 to -8    307 ###
    -8 to -7    347 ###
    -7 to -6    304 ###
    -6 to -5    322 ###
    -5 to -4    350 ###
    -4 to -3    452 ####
    -3 to -2    712 #######
    -2 to -1   1665 ################
     -1 to 0   4149 ########################################
      0 to 1    928 #########
      1 to 2    795 ########
      2 to 3    828 ########
      3 to 4    732 #######
      4 to 5    553 #####
      5 to 6    506 #####
      6 to 7    229 ##
      7 to 8    220 ##
      8 to 9    199 ##
     9 to 10    129 #
    above 10    292 ###
```
