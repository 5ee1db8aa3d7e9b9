# Kit error histograms: fast_1p65V_m40C

## 1 Run

Made by `python -m dacorner histogram --corner fast_1p65V_m40C` at commit
a7150aa, from the `signoff run` report in `build/signoff/dacorner`. The
`reference` check of `signoff` compared 49244 table entries of the written
library with the kit's at this corner, and their median error is 1.95 %.
The `arcs` check passed 684 of its 684 items at this corner. The plot is
`build/histograms/kit_fast_1p65V_m40C.png`, with one panel a class in the
order of section 2 and the bins of section 3.

## 2 Classes

The entries of each arc class are given in the following table, with the median of the error's
size and the signed median, in % of the kit's value.

| Class | Entries | Median size (%) | Signed median (%) |
|---|---|---|---|
| cell_rise, unconditional | 957 | 2.22 | -1.01 |
| cell_fall, unconditional | 957 | 3.14 | -0.86 |
| rise_transition, unconditional | 957 | 3.15 | -1.86 |
| fall_transition, unconditional | 957 | 3.73 | -1.87 |
| cell_rise, conditional | 11354 | 2.09 | -0.12 |
| cell_fall, conditional | 11354 | 2.65 | +0.72 |
| rise_transition, conditional | 11354 | 1.69 | -1.44 |
| fall_transition, conditional | 11354 | 1.67 | -1.11 |

## 3 Histograms

Each class is shown below in bins of 1 % of signed error, own value over the kit's.

cell_rise, unconditional:

```
   below -10     16 ####
   -10 to -9      6 #
    -9 to -8     19 ####
    -8 to -7     18 ####
    -7 to -6     23 #####
    -6 to -5     27 ######
    -5 to -4     42 #########
    -4 to -3     49 ###########
    -3 to -2    103 #######################
    -2 to -1    178 ########################################
     -1 to 0    103 #######################
      0 to 1     83 ###################
      1 to 2     77 #################
      2 to 3     52 ############
      3 to 4     33 #######
      4 to 5     18 ####
      5 to 6      3 #
      6 to 7      3 #
      7 to 8      1 
      8 to 9      4 #
     9 to 10      3 #
    above 10     96 ######################
```

cell_fall, unconditional:

```
   below -10     65 ##########################
   -10 to -9     16 ######
    -9 to -8     21 ########
    -8 to -7     16 ######
    -7 to -6     25 ##########
    -6 to -5     22 #########
    -5 to -4     51 #####################
    -4 to -3     63 #########################
    -3 to -2     99 ########################################
    -2 to -1     89 ####################################
     -1 to 0     95 ######################################
      0 to 1     77 ###############################
      1 to 2     47 ###################
      2 to 3     51 #####################
      3 to 4     44 ##################
      4 to 5     38 ###############
      5 to 6     17 #######
      6 to 7     16 ######
      7 to 8     13 #####
      8 to 9      6 ##
     9 to 10      4 ##
    above 10     82 #################################
```

rise_transition, unconditional:

```
   below -10    150 ##########################
   -10 to -9     20 ####
    -9 to -8     20 ####
    -8 to -7     17 ###
    -7 to -6     27 #####
    -6 to -5     26 #####
    -5 to -4     35 ######
    -4 to -3     45 ########
    -3 to -2    102 ##################
    -2 to -1    228 ########################################
     -1 to 0     47 ########
      0 to 1     31 #####
      1 to 2     37 ######
      2 to 3     22 ####
      3 to 4     16 ###
      4 to 5     21 ####
      5 to 6     17 ###
      6 to 7     11 ##
      7 to 8     16 ###
      8 to 9     12 ##
     9 to 10     10 ##
    above 10     47 ########
```

fall_transition, unconditional:

```
   below -10    169 ########################################
   -10 to -9     14 ###
    -9 to -8     21 #####
    -8 to -7     17 ####
    -7 to -6     20 #####
    -6 to -5     37 #########
    -5 to -4     30 #######
    -4 to -3     51 ############
    -3 to -2    107 #########################
    -2 to -1    157 #####################################
     -1 to 0     54 #############
      0 to 1     45 ###########
      1 to 2     29 #######
      2 to 3     30 #######
      3 to 4     22 #####
      4 to 5     32 ########
      5 to 6     22 #####
      6 to 7     14 ###
      7 to 8     18 ####
      8 to 9     22 #####
     9 to 10     14 ###
    above 10     32 ########
```

cell_rise, conditional:

```
   below -10    145 ###
   -10 to -9     38 #
    -9 to -8     61 #
    -8 to -7    116 ##
    -7 to -6    167 ###
    -6 to -5    212 ####
    -5 to -4    248 #####
    -4 to -3    480 #########
    -3 to -2    791 ##############
    -2 to -1   1381 #########################
     -1 to 0   2190 ########################################
      0 to 1   1042 ###################
      1 to 2    919 #################
      2 to 3    966 ##################
      3 to 4    615 ###########
      4 to 5    369 #######
      5 to 6    304 ######
      6 to 7    198 ####
      7 to 8    121 ##
      8 to 9     92 ##
     9 to 10     96 ##
    above 10    803 ###############
```

cell_fall, conditional:

```
   below -10    471 ##############
   -10 to -9     52 ##
    -9 to -8     76 ##
    -8 to -7    112 ###
    -7 to -6    136 ####
    -6 to -5    179 #####
    -5 to -4    264 ########
    -4 to -3    341 ##########
    -3 to -2    801 ########################
    -2 to -1   1179 ###################################
     -1 to 0   1147 ##################################
      0 to 1   1334 ########################################
      1 to 2    897 ###########################
      2 to 3    712 #####################
      3 to 4    612 ##################
      4 to 5    843 #########################
      5 to 6    500 ###############
      6 to 7    384 ############
      7 to 8    263 ########
      8 to 9    320 ##########
     9 to 10    198 ######
    above 10    533 ################
```

rise_transition, conditional:

```
   below -10     55 
   -10 to -9     65 #
    -9 to -8     58 #
    -8 to -7    103 #
    -7 to -6    123 #
    -6 to -5    140 #
    -5 to -4    172 ##
    -4 to -3    287 ###
    -3 to -2   1079 #########
    -2 to -1   4567 ########################################
     -1 to 0   1128 ##########
      0 to 1    762 #######
      1 to 2    599 #####
      2 to 3    538 #####
      3 to 4    369 ###
      4 to 5    248 ##
      5 to 6    150 #
      6 to 7    141 #
      7 to 8    112 #
      8 to 9    106 #
     9 to 10    109 #
    above 10    443 ####
```

fall_transition, conditional:

```
   below -10    174 ##
   -10 to -9     46 
    -9 to -8     67 #
    -8 to -7     60 #
    -7 to -6    172 ##
    -6 to -5    178 ##
    -5 to -4    207 ##
    -4 to -3    312 ###
    -3 to -2    903 ##########
    -2 to -1   3739 ########################################
     -1 to 0   1240 #############
      0 to 1    829 #########
      1 to 2    791 ########
      2 to 3    559 ######
      3 to 4    325 ###
      4 to 5    447 #####
      5 to 6    309 ###
      6 to 7    350 ####
      7 to 8    192 ##
      8 to 9    143 ##
     9 to 10    112 #
    above 10    199 ##
```
