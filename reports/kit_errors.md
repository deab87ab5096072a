# Kit errors by arc class

Written by `eptick report` from `build/signoff/eptick/report.json` (signoff 1.6c, verdict PASS) and `build/signoff/eptick/models/reference.tt.csv`, 3637 entries.

Signoff read these libraries:

| library | SHA-256 |
|---|---|
| `build/lib/contours/eptick_tt_025C_1v80_contours.lib` | `e95f64d0c1b4439c866150535a8832e9da887860663125f670c3980c9617e661` |
| `build/lib/tt/eptick_tt_025C_1v80.lib` | `0d0b37e466d12c9728318798858ecc8cd8ba1f21d16fc9aa8b426e5c4e88fdeb` |
| `lib/eptick_tt_025C_1v80.lib` | `0d0b37e466d12c9728318798858ecc8cd8ba1f21d16fc9aa8b426e5c4e88fdeb` |
| `lib/eptick_tt_025C_1v80_contours.lib` | `e95f64d0c1b4439c866150535a8832e9da887860663125f670c3980c9617e661` |

## Signoff's kit medians

These are signoff's own figures, in per cent, copied as `report.json` writes them. The classes below take their errors in our own terms, so their medians are not expected to match them.

| figure | per cent |
|---|---|
| `kit_median_error_tt_plain_pct` | 8.5537575265281 |
| `kit_median_error_tt_constraints_pct` | 25.069695243264995 |

## Errors by arc class

The error of an entry compares our value with the kit's at one index of one table. For a delay or a slew (combinational delay, clock-to-Q, latch D-to-Q and transition) it is `|ours - kit|` as a per cent of `|kit|`, in bins of 10 %. For a constraint (setup, hold, recovery, removal and minimum pulse width) it is `|ours - kit|` in picoseconds, in bins of 10 ps, because a kit constraint can be near zero. The last bin of each histogram is open above. Percentiles are linear between ranks, and "above the kit" counts the entries where our value is the greater. A latch's enable-to-Q arc counts as clock-to-Q.

## Combinational delay

Errors in per cent of the kit's value, in bins of 10 %.

| cell | entries | median | 90th percentile | largest | where | above the kit |
|---|---|---|---|---|---|---|
| inv_1 | 384 | 17.35 % | 34.86 % | 297.93 % | A-Y cell_fall [11 0], -62.838 ps against the kit's 31.748 ps | 180 |
| inv_4 | 390 | 4.67 % | 23.79 % | 3439.91 % | A-Y cell_fall [9 1], -17.356 ps against the kit's 0.520 ps | 130 |
| nand2_1 | 624 | 9.07 % | 19.31 % | 182.46 % | A-Y cell_fall [11 0], -27.389 ps against the kit's 33.214 ps | 371 |
| all | 1398 | 8.62 % | 28.53 % | 3439.91 % | inv_4 A-Y cell_fall [9 1], -17.356 ps against the kit's 0.520 ps | 681 |

```
error           inv_1  inv_4  nand2_1    all
0 to 10 %         120    296      335    751  ########################################
10 to 20 %         98     46      233    377  #####################
20 to 30 %        106     19       24    149  ########
30 to 40 %         30      5        9     44  ###
40 to 50 %          8      2        8     18  #
50 to 60 %          6      4        5     15  #
60 to 70 %          1      0        2      3  #
70 to 80 %          4      2        2      8  #
80 to 90 %          1      2        2      5  #
90 to 100 %         3      3        1      7  #
100 % and over      7     11        3     21  ##
```

## Clock-to-Q

Errors in per cent of the kit's value, in bins of 10 %.

| cell | entries | median | 90th percentile | largest | where | above the kit |
|---|---|---|---|---|---|---|
| dfxtp_1 | 98 | 33.59 % | 42.73 % | 49.54 % | CLK-Q cell_fall [6 0], 254.000 ps against the kit's 503.374 ps | 5 |
| dlxtp_1 | 98 | 29.37 % | 39.13 % | 48.72 % | GATE-Q cell_fall [6 0], 218.520 ps against the kit's 426.149 ps | 6 |
| all | 196 | 31.53 % | 41.22 % | 49.54 % | dfxtp_1 CLK-Q cell_fall [6 0], 254.000 ps against the kit's 503.374 ps | 11 |

```
error           dfxtp_1  dlxtp_1    all
0 to 10 %            12       12     24  #############
10 to 20 %           11       13     24  #############
20 to 30 %           15       27     42  ######################
30 to 40 %           40       38     78  ########################################
40 to 50 %           20        8     28  ###############
50 to 60 %            0        0      0
60 to 70 %            0        0      0
70 to 80 %            0        0      0
80 to 90 %            0        0      0
90 to 100 %           0        0      0
100 % and over        0        0      0
```

## Latch D-to-Q

Errors in per cent of the kit's value, in bins of 10 %.

| cell | entries | median | 90th percentile | largest | where | above the kit |
|---|---|---|---|---|---|---|
| dlxtp_1 | 98 | 20.29 % | 28.49 % | 40.31 % | D-Q cell_rise [6 0], 243.454 ps against the kit's 407.894 ps | 6 |

```
error           dlxtp_1
0 to 10 %            15  ##############
10 to 20 %           32  ##############################
20 to 30 %           44  ########################################
30 to 40 %            6  ######
40 to 50 %            1  #
50 to 60 %            0
60 to 70 %            0
70 to 80 %            0
80 to 90 %            0
90 to 100 %           0
100 % and over        0
```

## Transition

Errors in per cent of the kit's value, in bins of 10 %.

| cell | entries | median | 90th percentile | largest | where | above the kit |
|---|---|---|---|---|---|---|
| dfxtp_1 | 98 | 13.83 % | 36.80 % | 37.53 % | CLK-Q rise_transition [6 0], 14.750 ps against the kit's 23.610 ps | 28 |
| dlxtp_1 | 196 | 12.53 % | 36.47 % | 37.38 % | D-Q rise_transition [0 0], 14.887 ps against the kit's 23.774 ps | 56 |
| inv_1 | 384 | 7.20 % | 26.36 % | 42.34 % | A-Y fall_transition [0 0], 4.501 ps against the kit's 7.806 ps | 137 |
| inv_4 | 390 | 5.83 % | 14.88 % | 36.31 % | A-Y fall_transition [0 0], 3.157 ps against the kit's 4.957 ps | 24 |
| nand2_1 | 624 | 5.39 % | 17.51 % | 27.88 % | A-Y fall_transition [0 0], 10.367 ps against the kit's 14.375 ps | 304 |
| all | 1692 | 7.15 % | 23.17 % | 42.34 % | inv_1 A-Y fall_transition [0 0], 4.501 ps against the kit's 7.806 ps | 549 |

```
error           dfxtp_1  dlxtp_1  inv_1  inv_4  nand2_1    all
0 to 10 %            35       70    244    282      449   1080  ########################################
10 to 20 %           28       56     69     93      163    409  ################
20 to 30 %           14       28     68     12       12    134  #####
30 to 40 %           21       42      2      3        0     68  ###
40 to 50 %            0        0      1      0        0      1  #
50 to 60 %            0        0      0      0        0      0
60 to 70 %            0        0      0      0        0      0
70 to 80 %            0        0      0      0        0      0
80 to 90 %            0        0      0      0        0      0
90 to 100 %           0        0      0      0        0      0
100 % and over        0        0      0      0        0      0
```

## Setup

Errors in picoseconds, in bins of 10 ps.

| cell | entries | median | 90th percentile | largest | where | above the kit |
|---|---|---|---|---|---|---|
| dfxtp_1 | 70 | 14.84 ps | 36.91 ps | 51.02 ps | CLK-D rise_constraint [1 4], 103.878 ps against the kit's 154.899 ps | 19 |
| dlxtp_1 | 50 | 29.84 ps | 78.04 ps | 105.19 ps | GATE-D rise_constraint [2 4], 141.918 ps against the kit's 247.106 ps | 15 |
| all | 120 | 16.73 ps | 61.27 ps | 105.19 ps | dlxtp_1 GATE-D rise_constraint [2 4], 141.918 ps against the kit's 247.106 ps | 34 |

```
error            dfxtp_1  dlxtp_1    all
0 to 10 ps            22       15     37  ########################################
10 to 20 ps           25        6     31  ##################################
20 to 30 ps            9        4     13  ###############
30 to 40 ps            9        3     12  #############
40 to 50 ps            4        2      6  #######
50 to 60 ps            1        6      7  ########
60 to 70 ps            0        6      6  #######
70 to 80 ps            0        4      4  #####
80 to 90 ps            0        1      1  ##
90 to 100 ps           0        1      1  ##
100 ps and over        0        2      2  ###
```

## Hold

Errors in picoseconds, in bins of 10 ps.

| cell | entries | median | 90th percentile | largest | where | above the kit |
|---|---|---|---|---|---|---|
| dfxtp_1 | 70 | 21.69 ps | 44.09 ps | 53.50 ps | CLK-D rise_constraint [1 4], -69.310 ps against the kit's -122.812 ps | 55 |
| dlxtp_1 | 50 | 33.28 ps | 74.67 ps | 102.01 ps | GATE-D rise_constraint [2 4], -131.441 ps against the kit's -233.455 ps | 34 |
| all | 120 | 24.33 ps | 57.34 ps | 102.01 ps | dlxtp_1 GATE-D rise_constraint [2 4], -131.441 ps against the kit's -233.455 ps | 89 |

```
error            dfxtp_1  dlxtp_1    all
0 to 10 ps            20       15     35  ########################################
10 to 20 ps           12        5     17  ####################
20 to 30 ps           17        4     21  ########################
30 to 40 ps           12        3     15  ##################
40 to 50 ps            7        4     11  #############
50 to 60 ps            2        9     11  #############
60 to 70 ps            0        4      4  #####
70 to 80 ps            0        2      2  ###
80 to 90 ps            0        1      1  ##
90 to 100 ps           0        2      2  ###
100 ps and over        0        1      1  ##
```

## Recovery

No entries. The reference table holds no row of this class.

## Removal

No entries. The reference table holds no row of this class.

## Minimum pulse width

Errors in picoseconds, in bins of 10 ps.

| cell | entries | median | 90th percentile | largest | where | above the kit |
|---|---|---|---|---|---|---|
| dfxtp_1 | 9 | 89.28 ps | 151.50 ps | 157.51 ps | CLK-CLK fall_constraint [3], 148.644 ps against the kit's 306.154 ps | 2 |
| dlxtp_1 | 4 | 67.85 ps | 121.52 ps | 139.31 ps | GATE-GATE rise_constraint [2], 121.764 ps against the kit's 261.074 ps | 1 |
| all | 13 | 80.58 ps | 147.86 ps | 157.51 ps | dfxtp_1 CLK-CLK fall_constraint [3], 148.644 ps against the kit's 306.154 ps | 3 |

```
error            dfxtp_1  dlxtp_1    all
0 to 10 ps             2        1      3  ########################
10 to 20 ps            0        0      0
20 to 30 ps            0        0      0
30 to 40 ps            0        0      0
40 to 50 ps            0        0      0
50 to 60 ps            0        1      1  ########
60 to 70 ps            0        0      0
70 to 80 ps            1        1      2  ################
80 to 90 ps            2        0      2  ################
90 to 100 ps           0        0      0
100 ps and over        4        1      5  ########################################
```
