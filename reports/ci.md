# CI figures

The figures below come from one run of `.ci/run` on a clean clone of commit ef13ef4 with an
empty HOME, on the 8-core development machine, called "the CI run" below. Every ngspice deck
was run afresh (CI empties the deck cache first). Where a figure comes from an earlier run,
the row names it.

## Signoff

| figure | value | bound | source |
|---|---|---|---|
| kit median error, delays and slews (plain netlists) | 21.38 % | 25 % | `kit_median_error_tt_plain_pct` in signoff's report of the CI run |
| kit median error, constraints | 29.68 % | 50 % (locked goal) | `kit_median_error_tt_constraints_pct`, same report |
| worst arc error signoff printed | 1.74 % (4.95 ps), `dlxtp_1` D to Q fall between grid points: table 279.22 ps, ngspice 284.17 ps | 5 % or 2 ps | arcs items of the same report |
| faults caught | 2 of 2 (`constraint_edges_swapped`, `long_master_gate`) | all | faults check of the same run |

The reference median covers `dfxtp_1` and `dlxtp_1`. The `inv_1` and `nand2_1` arcs are left
out of the library (below), and signoff compares only arcs with a shipped table.

## Characterisation

| item | value | source |
|---|---|---|
| `eptick run jobs/ci.toml` | 50 decks, 4517 transients | last line of the command in the CI run |
| `eptick second jobs/ci.toml` | 3 decks, 17 transients | same run |
| `eptick verify clock-to-q jobs/ci.toml` | 3 decks, 108 transients | same run |
| `eptick verify contour jobs/ci.toml` | 10 decks, 1154 transients | same run |
| whole `.ci/run` | 1190 s on 8 cores | its own last line in the CI run |
| `dfxtp_1` CLK to Q | 7 by 7 grid, no split needed; 36 test points, worst 2.00 % (5.62 ps, `cell_fall` at 1148 ps slew, 6.5 fF) | `build/reports/characterise.md` of the CI run |
| `dlxtp_1` D to Q, GATE to Q | 7 by 7 grids, no split needed; 36 test points each, worst 1.21 % (3.40 ps) and 2.04 % (4.67 ps) | same report |
| `inv_1` A to Y | left out: at 12 slews by 12 loads a `cell_fall` centre still misses bilinear interpolation by 1.70 ps at a measured 10.31 ps, 1.7 times half the bound; 529 points in 6 rounds | same report |
| `nand2_1` A to Y, B to Y | left out the same way: 1.63 ps at 44.65 ps and 1.64 ps at 57.55 ps; 529 points in 6 rounds each | same report |

The CI sample's budget is 3,000 transients and 80 decks. It takes 4517 transients, and 1587
of them go to the three combinational arcs that end left out. `make bench` on commit de92ec9
characterised the sample pinned to two cores in 1387.6 s (the same 50 decks and 4517
transients), while a CI run used the machine's other six cores.

## Clock-to-Q and latch D-to-Q off the grid

`eptick verify clock-to-q` ran the 36 seeded points of each of the three sequential arcs on the
kit netlists and compared 540 figures (four tables and the contamination delay at each point):
none beyond 5 % or 2 ps, worst 5.62 ps (2.0 %).

## Contours

Contours are traced at a clock slew of 10 ps and data slews of 10 ps and 30 ps, for both D
edges of `dfxtp_1` and `dlxtp_1`. From `build/reports/characterise.md` of the CI run:

| contour | visited points | transients of the trace |
|---|---|---|
| `dfxtp_1` D rise, (10 ps, 10 ps) | 10 | 91 |
| `dfxtp_1` D fall, (10 ps, 10 ps) | 11 | 103 |
| `dfxtp_1` D rise, (10 ps, 30 ps) | 10 | 93 |
| `dfxtp_1` D fall, (10 ps, 30 ps) | 10 | 99 |
| `dlxtp_1` D rise, (10 ps, 10 ps) | 11 | 87 |
| `dlxtp_1` D fall, (10 ps, 10 ps) | 8 | 83 |
| `dlxtp_1` D rise, (10 ps, 30 ps) | 12 | 94 |
| `dlxtp_1` D fall, (10 ps, 30 ps) | 8 | 84 |

That is about 9.5 transients a visited point, after the searches that fix each contour's
criterion. `eptick verify contour` searched 51 unseen points of the `dfxtp_1` contours
directly (37 arc-length midpoints, 8 seeded points and 6 points of the contour interpolated
at (10 ps, 20 ps)): the worst setup was 3.19 ps off and the worst hold 1.69 ps, within the
5 ps bound. The `dlxtp_1` contours miss unseen points by up to 18.60 ps and are left out of
`contours.csv` and the second Liberty, as `signoff/pending` lists.

Constraint tables at two seeded slew pairs off the 3 by 3 grid miss the direct searches in 7
of 16 figures, by up to 21.22 ps (`dfxtp_1` hold_rising fall_constraint at 136.9 ps and
59.4 ps). These are listed in `signoff/pending`; the grid refinement that would mend them is
not built.

## Setup by search and by the pushout fit (`dfxtp_1`)

Setup is the least D-to-Q point found by the search, and the fit of
`tcq = a - tau ln(s - tm)` to the visited points near it puts it at `tm + tau`. All 18
points of the 3 by 3 grid, both D edges, from the CI run (times in ps):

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
when D arrives a few tens of picoseconds before the clock), so the hold search takes a floor
of 2.5 % of tcq0 as its pushout limit there.

## Second calculations

From `eptick second` in the CI run, at the (10 ps, 10 ps) slew pair:

| figure | result |
|---|---|
| `dfxtp_1` hold after D rise (hold -32.86 ps) | a run 0.5 ps short fails, 0.5 ps long passes |
| `dfxtp_1` hold after D fall (hold -18.95 ps) | a run 0.5 ps short fails, 0.5 ps long passes |
| `dfxtp_1` tccq at 35.0 ps slew, 2.122 fF | from the tables 168.44 ps, direct run 168.84 ps |
| `dlxtp_1` setup of D rise (144.49 ps) and of D fall (37.03 ps) | a run 0.5 ps short fails, 0.5 ps long passes |
| `dlxtp_1` hold after D rise (-28.16 ps) and after D fall (-135.94 ps) | a run 0.5 ps short loses Q, 0.5 ps long keeps it |
