# CI figures

The figures below come from one run of `.ci/run` on a clean clone of commit 62978f8 with an
empty HOME, on the 8-core development machine, called "the CI run" below. That run ended
with SIGNOFF PASS but failed its own last-line test of the verdict, which was mended in the
next commit without touching any figure. Every ngspice deck was run afresh (the cache was
emptied first).

## Signoff

| figure | value | bound | source |
|---|---|---|---|
| kit median error, delays and slews (plain netlists) | 24.85 % | 25 % | `kit_median_error_tt_plain_pct` in signoff's report of the CI run |
| kit median error, constraints | 27.85 % | 50 % (locked goal) | `kit_median_error_tt_constraints_pct`, same report |
| worst arc error signoff printed | 1.08 % (2.19 ps), `dfxtp_1` CLK to Q fall between grid points: table 201.12 ps, ngspice 203.31 ps | 5 % or 2 ps | arcs items of the same report |
| faults caught | 1 of 1 (`constraint_edges_swapped`) | all | faults check of the same run |

The reference median covers `dfxtp_1` only, because the `inv_1` A to Y arc is left out of the
library (below) and signoff compares only arcs with a shipped table.

## Characterisation

| item | value | source |
|---|---|---|
| `eptick run jobs/ci.toml` | 19 decks, 1463 transients, none cached | last line of the command in the CI run |
| `eptick second jobs/ci.toml` | 2 decks, 7 transients | same run |
| whole `.ci/run` up to the verdict | 8 min 43 s on 8 cores | `time` around the CI run |
| `dfxtp_1` CLK to Q | 7 by 7 grid, no split needed; 36 test points, worst 2.00 % (5.62 ps, `cell_fall` at 1148 ps slew, 6.5 fF) | `build/reports/characterise.md` of the CI run |
| `inv_1` A to Y | left out: at 12 slews by 12 loads a `cell_fall` centre still misses bilinear interpolation by 1.70 ps at a measured 10.31 ps, 1.7 times half the bound; 529 points in 6 rounds | same report |

## Setup by search and by the pushout fit

Setup is the least D-to-Q point found by the search, and the fit of
`tcq = a - tau ln(s - tm)` to the visited points near it puts it at `tm + tau`. All 18
points of the 3 by 3 grid, both D edges, from the CI run's `build/reports/characterise.md`
(times in ps):

| D edge | clock slew | data slew | tm | setup | fit | search less fit | pushout |
|---|---|---|---|---|---|---|---|
| rise | 10 | 10 | 29.76 | 38.69 | 38.29 | 0.40 | 12.96 |
| rise | 10 | 500 | 109.20 | 121.79 | 121.98 | -0.19 | 14.91 |
| rise | 10 | 1500 | 127.19 | 142.21 | 142.25 | -0.04 | 20.28 |
| rise | 500 | 10 | 6.71 | 18.21 | 18.22 | -0.01 | 1.25 |
| rise | 500 | 500 | 72.31 | 84.98 | 85.13 | -0.15 | 5.92 |
| rise | 500 | 1500 | 82.25 | 96.63 | 96.88 | -0.25 | 11.87 |
| rise | 1500 | 10 | 41.73 | 50.31 | 50.33 | -0.02 | -3.88 |
| rise | 1500 | 500 | 103.49 | 112.61 | 112.40 | 0.22 | -1.09 |
| rise | 1500 | 1500 | 111.25 | 121.63 | 121.95 | -0.32 | 3.45 |
| fall | 10 | 10 | 71.20 | 88.06 | 85.65 | 2.41 | 7.75 |
| fall | 10 | 500 | 274.69 | 292.23 | 293.13 | -0.91 | 6.79 |
| fall | 10 | 1500 | 534.97 | 552.18 | 554.17 | -1.99 | 6.93 |
| fall | 500 | 10 | 6.36 | 20.86 | 22.25 | -1.39 | 13.39 |
| fall | 500 | 500 | 206.09 | 222.74 | 219.76 | 2.98 | 11.41 |
| fall | 500 | 1500 | 469.28 | 489.29 | 489.43 | -0.15 | 8.87 |
| fall | 1500 | 10 | -5.06 | 8.53 | 10.44 | -1.91 | 20.91 |
| fall | 1500 | 500 | 192.32 | 208.12 | 209.06 | -0.94 | 19.41 |
| fall | 1500 | 1500 | 455.23 | 475.47 | 475.92 | -0.46 | 16.14 |

Two D-falling points miss the 2 ps agreement and stand on `signoff/pending` as listed
misses. With slow clocks the pushout at setup is small or negative (tcq dips below tcq0
when D arrives a few tens of picoseconds before the clock), so the hold search takes the
floor of 2.5 % of tcq0 as its pushout limit there.

## Second calculations

From `eptick second` in the CI run:

| figure | result |
|---|---|
| `dfxtp_1` hold at (10 ps, 10 ps), search edge D rise (hold -32.86 ps) | a run 0.5 ps short fails, 0.5 ps long passes |
| `dfxtp_1` hold at (10 ps, 10 ps), search edge D fall (hold -18.95 ps) | a run 0.5 ps short fails, 0.5 ps long passes |
| `dfxtp_1` tccq at 35.0 ps slew, 2.122 fF | table 168.44 ps, direct run 168.84 ps |
