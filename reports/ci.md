# CI figures

The figures below come from one run of `.ci/run` on a clean clone of commit 237be42 with an
empty HOME, on the 8-core development machine, called "the CI run" below. Every ngspice deck
of the characterisation was run afresh, because CI empties the deck cache first. The verify
commands and `eptick second` then ran their own decks, except where the text says that the
cache answered them with the characteriser's own decks. Where a figure comes from another run,
the row names it. The two-core runs (section "Time on two and eight cores") were made on
9d0bc3e and acf4058, which change only the shape of the code and one check of a deck's echoed
lines after 237be42, and write the same decks.

## Signoff

| figure | value | bound | source |
|---|---|---|---|
| verdict | SIGNOFF PASS (lock 2 of 2, rebuilt 2 of 2, liberty 19 of 19, logic 5 of 5, reference, arcs 75 of 75, goals, faults 7 of 7) | | last line of signoff in the CI run |
| kit median error, delays and slews (plain netlists) | 8.5537575265281 % | 25 % | `kit_median_error_tt_plain_pct` in signoff's report of the CI run |
| kit median error, constraints | 25.069695243264995 % | 40 % (locked goal) | `kit_median_error_tt_constraints_pct`, same report |
| faults caught | 7 of 7 | all | faults check of the same run |

The seven faults are `constraint_edges_swapped`, `long_master_gate`, the four calculator
faults (`nonoverlap_sign`, `contour_pick_swap`, `skew_sign`, `borrow_max`, each against its
unit test) and `nonoverlap_sign_paths`, the nonoverlap patch once more against the two-phase
loop's own run. The library holds `inv_1`, `nand2_1`, `inv_4`, `dfxtp_1` and `dlxtp_1`, each
whole. The constraint median covers the refined `dfxtp_1` and `dlxtp_1` tables, which reach
only 500 ps (below), and the 13 entries of their minimum pulse widths. It stood at
25.09 % in the clean-clone run of 4c9a7c4 before the search changes below. "Kit errors by
arc class" beside this report is the output of `eptick report` in the CI run: signoff's two
medians as signoff wrote them, and our own errors by arc class.

## Characterisation

| item | value | budget | source |
|---|---|---|---|
| `eptick run jobs/ci.toml` | 134 decks, 10479 transients | 200 decks, 16,000 transients | last lines of the command in the CI run, where it holds its counts to the job's `[budget]` |
| `eptick second jobs/ci.toml` | 5 decks, 29 transients | | same run |
| `eptick verify clock-to-q jobs/ci.toml` | 3 decks, 108 transients, all answered by the cache from the characteriser's test-point decks | | same run |
| `eptick verify contour jobs/ci.toml` | 16 decks, 1262 transients, 4 of the decks answered by the cache (the constraint test pairs) | | the two-core run of 38b138d, which adds the contours at `ff_knee`'s D slews (14 decks and 1212 transients in the CI run) |
| `eptick verify rings` | 4 decks, 4 transients | | same run |
| `eptick verify paths` | 8 decks, 123 transients (335.6 s on two cores) | | the two-core run of 38b138d, with the four paths added since the CI run (4 decks and 66 transients there) |
| the direct checks together | 36 decks, 1526 transients | 3,000 transients | `eptick budget jobs/ci.toml` in the two-core run of 38b138d (30 decks and 1419 transients in the CI run) |
| whole `.ci/run` on 8 cores | 1799 s | about 25 minutes | its own last line in the CI run |
| whole `.ci/run` on 2 cores | see "Time on two and eight cores" | 100 minutes | |

A deck the cache answers counts as much as one that ngspice runs, so the counts do not hang
on what an earlier command left in the cache. All ngspice of the CI run together comes to
164 decks and 11,898 transients. Of the sample, the minimum pulse widths take 6 decks and 164
transients and the resolution time constant 1 deck and 38.

### Search costs before and after

The same CI job was run on a clean clone of 4c9a7c4 on this machine before the changes (8
cores, 1603 s, while other builds and tests ran beside it), called "the run before" here.
Between the two, the hold searches, the latch's setup searches and every contour point came
to step by false position on the figure their pass test limits, the vertex stencil about a
predicted least D-to-Q point went from five points to three, pairs of one clock slew came to
share their reference clock-to-Q runs, and the searches that fix a contour's criterion came to
start from brackets the constraint grid predicts (README, "Constraint tables"). The cost of a
pair counts both D edges, over the pairs searched from predicted brackets, the kit's four
corner pairs left out.

| figure | run before | CI run | budget |
|---|---|---|---|
| characterisation of the sample | 134 decks, 11897 transients | 134 decks, 10479 transients | 200 decks, 16,000 transients |
| direct checks | 30 decks, 1467 transients | 30 decks, 1419 transients | 3,000 transients |
| `dfxtp_1` constraint pair, median (mean) | 34 (36.0) transients | 26 (27.6) transients | 24 |
| `dlxtp_1` constraint pair, median (mean) | 26 (27.5) transients | 22 (25.5) transients | 24 |
| `dfxtp_1` grid, 117 pairs | 4384 transients | 3420 transients | |
| `dlxtp_1` grid, 81 pairs | 2332 transients | 2170 transients | |
| contour point, mean over 81 visited points | 7.8 (631 transients) | 6.8 (551 transients) | 4 on average, 8 at most |
| `dfxtp_1` worst test figure, setup / hold | 1.35 ps / 1.50 ps | 1.34 ps / 1.47 ps | 5 ps |
| `dlxtp_1` worst test figure, setup / hold | 1.87 ps / 2.00 ps | 2.00 ps / 2.00 ps | 5 ps |
| `dfxtp_1` contours at unseen points, worst setup / hold | 3.19 ps / 1.69 ps | 3.19 ps / 1.69 ps | 5 ps |
| constraint grids | 7 by 5 and 5 by 5 | the same | |

The grids came out the same and no test figure moved by more than 0.13 ps, half the
searches' 0.25 ps resolution. The setups moved by up to 0.25 ps, because three points fix a
slightly different vertex than five do on the same flat curve. In the CI run a `dfxtp_1`
edge searched from a predicted bracket spends 5.8 transients on average on its capture
boundary, 3 on the stencil, 4.5 on its hold and one on its reference where no earlier pair of
its clock slew has one. The capture boundary is the largest part and the one the changes
leave alone: its failing side keeps Q at its old value, so it gives no figure to step by,
and a halving from a predicted bracket at least 8 ps wide down to 0.25 ps takes five steps.
That keeps a `dfxtp_1` pair at 26 against the budget's 24, and the row stands on the pending
list. A contour point costs 5.0 on average on the hold branch and 2 to 3 at the setup end,
while the points of the setup branch at the knee take 9 to 22. There the straight-line
prediction from the last two points misses where the contour turns, and the bracket is
widened once or twice, so that row stands too. These per-search figures come from the echoed
steps of a rehearsal of the CI job on the code of 2260659, whose decks equal the CI
run's (the same 134 decks and 10479 transients).

### Time on two and eight cores

| run | commit | cores | whole `.ci/run` | how it was run |
|---|---|---|---|---|
| at review | 4c9a7c4 | 2 | 3662 s (61 minutes) | a clean clone pinned with `taskset -c 0,1`, as the review reported it; not run again here |
| the run before | 4c9a7c4 | 8 | 1603 s | a clean clone on this machine, while helpers built and tested beside it |
| the CI run | 237be42 | 8 | 1799 s | a clean clone, with a few cargo builds and unit test runs beside it |
| two cores, loaded | 9d0bc3e | 2 | 4504 s (75 minutes) | a clean clone pinned with `taskset -c 0,1`, while the other six cores ran the README's main command on another clone for its first 43 minutes |
| two cores, idle | acf4058 | 2 | 4895 s (82 minutes) | a clean clone pinned with `taskset -c 0,1`, with the other six cores idle |
| two cores, with the resume test | fc5fe61 | 2 | 4867 s (81 minutes) | a clean clone pinned with `taskset -c 0,1`, while the other six cores ran the default job from an empty cache on another clone and a helper's builds and tests |
| two cores, with the four new paths | 38b138d | 2 | 5081 s (85 minutes) | a clean clone pinned with `taskset -c 0,1`, while the other six cores ran the README's main command from an empty cache and then `make default` on another clone, and a helper's builds and tests, one of whose unit test runs was not pinned away from the two cores |
| eight cores, the knee deck's side launch at `tcq0` | d3f8672 | 8 | 3007 s (50 minutes) | a clean clone with an empty HOME, with nothing else running; verify paths took 345.2 s and signoff's faults 519 s |
| eight cores, the submitted code | ccc5356 | 8 | 1989 s (33 minutes) | a clean clone with an empty HOME, with nothing else running; the same decks, counts and path figures as d3f8672, and signoff's faults took 375 s |

The plan's bound is 100 minutes on two cores, under CI's 120. In the loaded two-core run the
build, the unit tests and the characterisation took 53 minutes, the direct checks 11 (verify
contour 5.4 of them) and signoff 11, of which its faults took 663 s. The 8-core CI run is slower
than the run before, although it runs fewer transients, because a cell's contours now wait
for its constraint grid, so on eight cores they no longer fill the workers that the grid's
last rounds leave idle. On two cores both workers stay busy and only the transients count.
The two-core runs on 9d0bc3e, acf4058 and fc5fe61 wrote the same decks as the CI run (134
decks and 10479 transients for the sample, 1419 transients for the direct checks), and
signoff passed in all three. fc5fe61 adds the resume test (`tests/resume.rs`), which runs a
small job of 4 decks and 42 transients three times with two workers and took 59 s of that
run's unit tests.

38b138d adds the pushout charge, four paths and one fault after fc5fe61, and changes no deck of
the sample. Its two-core run wrote the same 134 decks and 10479 transients for the sample, and
36 decks and 1526 transients for the direct checks (the four paths take 57 more transients and
the contours at `ff_knee`'s D slews 50). Signoff passed, and its faults check, now with eight
faults, took 878 s.

### Delay tables

| arc | final grid | test points | source |
|---|---|---|---|
| `inv_1` A to Y | 12 slews by 16 loads, 10 rounds | 165 points, none beyond 5 % or 2 ps | `build/reports/characterise.md` of the CI run |
| `nand2_1` A to Y, B to Y | 12 by 13 each, 7 rounds | 132 points each, none beyond | same |
| `inv_4` A to Y | 13 by 15, 9 rounds | 168 points, none beyond | same |
| `dfxtp_1` CLK to Q | 7 by 7, no split | 36 points, worst 2.00 % (5.62 ps) | same |
| `dlxtp_1` D to Q, GATE to Q | 7 by 7, no split | 36 points each, worst 1.21 % and 2.04 % | same |

Input capacitance is measured with the other inputs held where the pin's arcs switch the
output, so `nand2_1` A is measured with B high. Its capacitance rose from 1.44 fF (B low, CI run
of 04a696e) to 2.05 fF, and B from 1.83 fF to 2.00 fF.

### Constraint grids

The CI job refines the kit's first slew interval, 10 ps to 500 ps on both axes. The whole kit
grid to 1.5 ns is beyond the CI budget. A run outside CI with the code of ba8676c (the CI job
with the whole grid, constraints of `dfxtp_1` and `dlxtp_1` only, and the review's pairs at
(1240.7 ps, 154.9 ps) and (704.6 ps, 831.0 ps) as fixed test pairs) took 190 decks and 18255
transients. There `dlxtp_1` came to 9 by 8 values and passed all 7 test pairs, worst 2.00 ps,
while `dfxtp_1` reached 9 by 9 with a `hold_rising` `fall_constraint` centre at (658.0 ps,
754.9 ps) still 5.25 ps off, so its constraint arcs, and with them the cell, would be left out.

| cell | clock slews (ps) | data slews (ps) | rounds | slew pairs | transients | median transients a predicted pair |
|---|---|---|---|---|---|---|
| `dfxtp_1` | 10, 70.7, 115.3, 188.0, 240.1, 306.6, 500 | 10, 70.7, 188.0, 306.6, 500 | 7 | 117 | 3420 | 26 |
| `dlxtp_1` | 10, 70.7, 188.0, 306.6, 500 | 10, 70.7, 188.0, 306.6, 500 | 5 | 81 | 2170 | 22 |

Each cell's tables were tested at four seeded slew pairs drawn after the grid was final and
at the fixed pair (136.9 ps, 59.4 ps), where the old 3 by 3 tables missed a direct `dfxtp_1`
hold search by 21 ps. The worst of the 20 figures was 1.47 ps (`hold_rising`
`fall_constraint` at 23.4 ps, 367.6 ps) for `dfxtp_1` and 2.00 ps (`setup_falling` and
`hold_falling` `fall_constraint` at the fixed pair) for `dlxtp_1`, bound 5 ps. At the fixed
pair the `dfxtp_1` `hold_rising` `fall_constraint` reads -7.45 ps against a direct -6.13 ps
(-7.18 ps and -5.68 ps in the run before). Both moved by about 0.3 ps and 0.45 ps, more than
the resolution, because the hold is measured against clock-to-Q at the setup vertex, and the
three-point vertex gives that limit a few hundredths of a picosecond apart where clock-to-Q
hardly moves with hold. The two pairs of the review at 1240.7 ps and 704.6 ps lie outside the
CI grid. The default job tests them ("Default job", beside this report).

The bench repeats: at (10 ps, 10 ps), each D edge of `dfxtp_1` far from the clock and at its
setup, run again with the whole stimulus 0.37 of the 2 ps step later, gave the same
clock-to-Q to 0.0000 ps (bound 0.02 ps).

### Minimum pulse width

From `build/reports/characterise.md` of the CI run. Each width stores a rising and a falling D
with Q no more than 10 % later than after a wide pulse (README, "Minimum pulse width").

| clock pin, pulse | clock slews (ps) | widths (ps) | test slews, worst | source |
|---|---|---|---|---|
| `dfxtp_1` CLK high (`rise_constraint`) | 10, 24.2, 58.6, 500 | 98.68, 98.68, 100.32, 834.33 | 7 figures for the cell, worst 1.29 ps | the CI run |
| `dfxtp_1` CLK low (`fall_constraint`) | 10, 27.6, 76.0, 86.8, 500 | 127.65, 128.12, 142.42, 148.64, 834.33 | (with the above) | same |
| `dlxtp_1` GATE high (`rise_constraint`) | 10, 26.9, 72.5, 500 | 121.76, 120.12, 121.76, 834.33 | 3 figures, worst 3.58 ps (bound 5 ps) | same |

Signoff simulated each width again at one point (arcs 75 of 75). Against the kit's tables the
widths are a median 41.5 % lower, as the plain netlist's clock-to-Q is (Kit errors by arc class, section "Minimum pulse width").

### Resolution time constant

From `build/reports/metastability.md` and `build/reports/second.md` of the CI run, `dfxtp_1`
at (10 ps, 10 ps): τs 44.40 ps for D rise and 40.95 ps for D fall, fitted to clock-to-Q
0.005 ps to 0.1 ps past a boundary found to 0.00002 ps. `eptick second` worked τs again by hand
from two direct runs: 44.487 ps (+0.2 %) and 40.992 ps (+0.1 %), bound 5 %.

## Contours

Contours are traced at a clock slew of 10 ps and data slews of 10 ps and 30 ps, for both D
edges of `dfxtp_1` and `dlxtp_1`, from `build/reports/characterise.md` of the CI run.

| contour | visited points | transients of the trace |
|---|---|---|
| `dfxtp_1` D rise, (10 ps, 10 ps) | 10 | 64 |
| `dfxtp_1` D fall, (10 ps, 10 ps) | 11 | 65 |
| `dfxtp_1` D rise, (10 ps, 30 ps) | 10 | 66 |
| `dfxtp_1` D fall, (10 ps, 30 ps) | 11 | 68 |
| `dlxtp_1` D rise, (10 ps, 10 ps) | 11 | 61 |
| `dlxtp_1` D fall, (10 ps, 10 ps) | 8 | 78 |
| `dlxtp_1` D rise, (10 ps, 30 ps) | 12 | 69 |
| `dlxtp_1` D fall, (10 ps, 30 ps) | 8 | 80 |

That is 6.8 transients a visited point (551 transients for 81 points), after the searches
that fix each contour's criterion, against 7.8 in the run before. `eptick verify contour` searched 64 unseen points of the `dfxtp_1`
contours directly: arc-length midpoints, seeded points, the contour interpolated at
(10 ps, 20 ps), and the contour at the clock and D slews each CI flip-flop path presents
(`ff_short` 27.98 ps and 15.57 ps, `ff_long` 28.45 ps and 15.76 ps, rising and falling D, at a
10 ps clock). The worst setup was 3.19 ps off and the worst hold 1.69 ps, bound 5 ps.

## Direct checks

- `eptick verify clock-to-q`: 540 figures at the seeded off-grid points of the three
  sequential delay arcs, none beyond 5 % or 2 ps, worst 5.62 ps (2.0 %). The cache answered
  every deck, because they are the characteriser's own test-point decks on the same netlist.
- `eptick verify contour`: 104 gated figures, the unseen points of the `dfxtp_1`
  contours and the constraint tables at the test pairs, none beyond 5 ps, worst
  3.19 ps. The `dlxtp_1` contours, which the job leaves out, miss as the pending list says.
- `eptick second`: each `dfxtp_1` hold at (10 ps, 10 ps) fails 0.5 ps short and passes 0.5 ps
  long, and so do the `dlxtp_1` setups and holds; τs as above.

## Paths

`eptick time` on the written library, and `eptick verify paths` on the kit's plain netlists,
one deck a path. The figures below come from the CI run of d3f8672 on eight cores, which ran
every deck afresh. The two-core run of 38b138d (section "Time on two and eight cores") gave the
same figures for every path but `ff_knee`, whose side launch then took its D at setup as well
(its direct least period was 414.87 ps there). Arrivals are from the launching clock edge
to the capturing D (for a mixed path, from the first element's edge), at the path's own period
and with the launching flip-flop's D at its setup, so they carry the charge `c`. A chain's
arrivals and clock-to-Q come from its run at the predicted least period.

| path | figure | calculator ps | direct ps | error | bound | pass |
|---|---|---|---|---|---|---|
| `ff_chain` | arrival at D rising, segment 0 | 265.44 | 264.72 | +0.27 % | 10 % | yes |
| `ff_chain` | arrival at D falling, segment 0 | 238.99 | 236.12 | +1.22 % | 10 % | yes |
| `ff_chain` | arrival at D rising, segment 1 | 265.44 | 256.63 | +3.43 % | 10 % | yes |
| `ff_chain` | arrival at D falling, segment 1 | 238.99 | 235.98 | +1.28 % | 10 % | yes |
| `ff_chain` | arrival at D rising, segment 2 | 265.44 | 254.88 | +4.14 % | 10 % | yes |
| `ff_chain` | arrival at D falling, segment 2 | 238.99 | 235.91 | +1.31 % | 10 % | yes |
| `ff_chain` | at its own period | works at 1000.00 | works |  | agree | yes |
| `ff_chain` | least period | 349.46 | 344.98 | +1.30 % | 10 % | yes |
| `ff_chain` | at the predicted least period | works at 349.46 | works |  | agree | yes |
| `ff_chain` | clock-to-Q band check, tcq0 to tcq0 + c, Q rising, segment 1's launch, D with slack | 189.46 to 202.18 | 192.37 | inside | band, 5 % or 2 ps past either end | yes |
| `ff_chain` | clock-to-Q at setup, Q falling, segment 1's launch | 171.77 | 168.24 | +2.09 % | 5 % or 2 ps | yes |
| `ff_chain` | clock-to-Q band check, tcq0 to tcq0 + c, Q rising, segment 2's launch, D with slack | 189.46 to 202.18 | 190.58 | inside | band, 5 % or 2 ps past either end | yes |
| `ff_chain` | clock-to-Q at setup, Q falling, segment 2's launch | 171.77 | 168.18 | +2.14 % | 5 % or 2 ps | yes |
| `ff_long` | arrival at D rising, segment 0 | 711.92 | 729.04 | -2.35 % | 10 % | yes |
| `ff_long` | arrival at D falling, segment 0 | 611.78 | 615.46 | -0.60 % | 10 % | yes |
| `ff_long` | at its own period | fails at 750.00 | fails: a judged window fails (outcome kept) |  | agree | yes |
| `ff_long` | least period | 776.84 | 788.97 | -1.54 % | 10 % | yes |
| `ff_long` | at the contour-pick period | works at 777.48 | fails: a judged window fails (outcome kept) |  | agree | MISSES |
| `ff_short` | arrival at D rising, segment 0 | 206.79 | 204.16 | +1.29 % | 10 % | yes |
| `ff_short` | arrival at D falling, segment 0 | 227.36 | 226.60 | +0.34 % | 10 % | yes |
| `ff_short` | at its own period | works at 1000.00 | works |  | agree | yes |
| `ff_short` | least period | 338.00 | 321.36 | +5.18 % | 10 % | yes |
| `ff_short` | at the contour-pick period | works at 337.98 | works |  | agree | yes |
| `mixed_phase2` | arrival at D rising, segment 0, from the first launching edge | 547.57 | 551.80 | -0.77 % | 10 % | yes |
| `mixed_phase2` | arrival at D falling, segment 0, from the first launching edge | 520.28 | 522.90 | -0.50 % | 10 % | yes |
| `mixed_phase2` | arrival at D rising, segment 1, from the first launching edge | 873.62 | 851.06 | +2.65 % | 10 % | yes |
| `mixed_phase2` | arrival at D falling, segment 1, from the first launching edge | 757.45 | 747.46 | +1.34 % | 10 % | yes |
| `mixed_phase2` | at its own period | works at 1000.00 | works |  | agree | yes |
| `mixed_phase2` | least period | 918.39 | 893.52 | +2.78 % | 10 % | yes |
| `mixed_phase2` | with the first latch borrowing up to its bound | fails at 747.56 | fails: segment 0, window 1: D came at 551.77 ps, 145.79 ps before the latch closes at 697.56 ps, and its output held 0.00 V where 1.80 V was launched |  | agree | yes |
| `mixed_section` | arrival at D rising, segment 0, from the first launching edge | 1037.98 | 1050.21 | -1.16 % | 10 % | yes |
| `mixed_section` | arrival at D falling, segment 0, from the first launching edge | 1010.69 | 1021.31 | -1.04 % | 10 % | yes |
| `mixed_section` | arrival at D rising, segment 1, from the first launching edge | 1217.54 | 1215.13 | +0.20 % | 10 % | yes |
| `mixed_section` | arrival at D falling, segment 1, from the first launching edge | 1327.03 | 1311.58 | +1.18 % | 10 % | yes |
| `mixed_section` | arrival at D rising, segment 2, from the first launching edge | 1695.95 | 1694.25 | +0.10 % | 10 % | yes |
| `mixed_section` | arrival at D falling, segment 2, from the first launching edge | 1734.10 | 1732.58 | +0.09 % | 10 % | yes |
| `mixed_section` | at its own period | works at 1000.00 | works |  | agree | yes |
| `mixed_section` | least period | 825.31 | 831.34 | -0.72 % | 10 % | yes |
| `mixed_section` | with the first latch borrowing up to its bound | works at 825.31 | fails: segment 0, window 1: D came at 1050.20 ps, 137.77 ps before the latch closes at 1187.97 ps, and its output held 0.00 V where 1.80 V was launched |  | agree | MISSES |
| `pulsed` | arrival at D rising, segment 0 | 344.14 | 343.32 | +0.24 % | 10 % | yes |
| `pulsed` | arrival at D falling, segment 0 | 299.27 | 298.67 | +0.20 % | 10 % | yes |
| `pulsed` | at its own period | works at 1000.00 | works |  | agree | yes |
| `pulsed` | least period | 344.13 | 325.55 | +5.71 % | 10 % | yes |
| `two_phase_loop` | arrival at D rising, segment 0 | 624.37 | 628.94 | -0.73 % | 10 % | yes |
| `two_phase_loop` | arrival at D falling, segment 0 | 579.51 | 584.11 | -0.79 % | 10 % | yes |
| `two_phase_loop` | arrival at D rising, segment 1 | 340.95 | 347.96 | -2.01 % | 10 % | yes |
| `two_phase_loop` | arrival at D falling, segment 1 | 459.80 | 465.00 | -1.12 % | 10 % | yes |
| `two_phase_loop` | at its own period | works at 1000.00 | works |  | agree | yes |
| `two_phase_loop` | least period | 912.14 | 918.31 | -0.67 % | 10 % | yes |
| `two_phase_loop` | least nonoverlap | -336.29 | -337.27 | +0.29 % | 10 % | yes |
| `ff_knee` | least period at the capture delay, contour pick (D fall pulse) | 423.82 | 424.23 | -0.10 % | 10 % | yes |
| `ff_knee` | least period at the capture delay, independent setup and hold | 402.21 | 424.23 | -5.19 % | shown | yes |
| `ff_knee` | at its own period | works at 1000.00 | works |  | agree | yes |
| `ff_knee` | at the contour pick's period | works at 423.82 | fails: a judged capture takes the wrong level |  | agree | yes |
| `ff_knee` | at the independent pair's period | works at 402.21 | fails: a judged capture takes the wrong level |  | agree | yes |
| `ff_knee` | hold of the D pulse at its own period | 1.59 | -0.47 | +438.52 % | shown | yes |
| `ff_knee` | setup of the D pulse at the contour pick's period | 113.21 | 111.22 | +1.79 % | shown | yes |

Two figures miss and stand on the pending list. `ff_long` at the least period its contour pick
gives (777.48 ps) does not work, because the calculator's least period is 1.54 % short of the
direct one (the pending row gives the cause found outside CI, the ramp input of NLDM).
`mixed_section` at its bound period (825.31 ps, where the calculator puts the phase 1 latch's D
at its borrow bound) does not work, because D reaches that latch 12.2 ps later than the
calculator has it and the latch's D-to-Q at its setup is longer in the path than at the load
its setup was searched at. `ff_long` is setup-critical by design and fails at its own 750 ps,
as the calculator predicts (slack -26.84 ps, of which the charge takes 12.72 ps).

Each later flip-flop of `ff_chain` takes its D fall at setup at the predicted least period,
and its Q fall came out within 2.14 % of `tcq0 + c`, while its Q rise, whose D came with
19.26 ps to spare, lies inside the band from `tcq0` to `tcq0 + c`. The `drop_charge` fault
(signoff's faults check, in both runs alike) predicts 341.83 ps for `ff_chain` without the charge,
below the direct least period of 344.99 ps, and the run there fails: the third flip-flop's D
fall came at 324.35 ps against the 231.36 ps the faulty calculator gives.

`ff_knee` is the only path whose contour pick trades. The hold it gives its D fall pulse is
1.59 ps, inside the knee, so the pick takes a setup of 113.21 ps against the independent
91.59 ps. The least period from the pick, 423.82 ps, is 0.10 % shorter than the direct
424.23 ps, and the independent pair's 402.21 ps is 5.19 % shorter. The run at 402.21 ps
captures the wrong level, so STA with the independent pair would pass a period at which the
path does not work, and so does the run at the pick's period, 0.41 ps short. The direct run
measured the pulse's setup at the pick's period (111.22 ps against 113.21 ps) and its hold
(-0.47 ps at 1 ns against the 1.59 ps the calculator gives). The hold falls with the period
(-2.41 ps at 423.82 ps, -3.39 ps at 402.21 ps), though the side launch's D comes half a period
early in every run. We have not traced why. One candidate is the nand2 itself: the time from
the slow edge at its A input to the fast edge at its B input shrinks with the period (about
690 ps at 1 ns, 110 ps at the pick's period), and a gate whose other input switched shortly
before is not what its table describes.

`mixed_phase2` charges `tpdq + c` on its latch (the plateau's end is not measured), which adds
23.89 ps to its least period; the direct least period is 893.52 ps against 918.39 ps. The
`pulsed` path launches its settled input on the clock, so its least period takes the row
without `tpdq`. Every element's clock meets its minimum pulse width on every path.

`make mapcheck`: Yosys mapped `tests/cases/pipeline/pipeline.sv` onto the written library with
18 `dfxtp_1`, 12 `dlxtp_1`, 35 `inv_1` and 59 `nand2_1` and no warning.

`make sdfcheck`: OpenSTA read each of the seven SDF files with its netlist, SDC and the library
with no warning, every arc on the path annotated, and its latest arrival at the capturing D
within 0.001 ns of the calculator's, the tolerance the check prints.

## Ring oscillators

From `eptick verify rings` in the CI run, on the kit's plain netlists at the kit's typical
corner. "Shipped" predicts the same ring from the kit's own Liberty tables, read for this
comparison only.

| ring | stages | ours ps | shipped ps | direct ps | ours less direct | shipped less direct |
|---|---|---|---|---|---|---|
| `inv_1_inv_4_x9` | 9 | 917.21 | 975.61 | 918.44 | -0.13 % | +6.23 % |
| `inv_1_x11` | 11 | 582.43 | 680.94 | 582.51 | -0.01 % | +16.90 % |
| `inv_4_x7` | 7 | 490.30 | 592.50 | 498.29 | -1.60 % | +18.91 % |
| `nand2_enable_x11` | 11 | 790.51 | 864.37 | 805.03 | -1.80 % | +7.37 % |

The shipped tables were made with layout parasitics, so they come out slower than the plain
netlists, which silicon will not match either. The `nand2_enable_x11` ring moved from -3.09 %
(CI run of 34121c9) to -1.80 % when `nand2_1` A took its capacitance with B high.
