# Default job

The default job is the released library and the README's main command. Its figures come from
these runs on the 8-core development machine, each on a clean clone with an empty deck cache:

| name | what was run | commit |
|---|---|---|
| the run | `cargo run --release -- run`, as a new user would | 818ed23 |
| the second run | `eptick -j 6 run`, the same job with six workers, while CI's own test ran pinned to two cores beside it | fc5fe61 |
| the checks | `make default` in the second run's folder, after its run | ad5fbcd |
| the third run | `cargo run --release -- run` as a new user would, pinned to six cores (`taskset -c 2-7`) while CI's own test ran pinned to the other two, then `make default` in its folder | 38b138d |

Between 818ed23 and fc5fe61 no deck text changed, and fc5fe61 adds one deck: the four direct
runs that settle a setup search against its pushout fit where the two disagree. Both runs wrote
byte for byte the same models and library. The checks ran the main command once more, which the
cache answered whole (315 decks, none run), then `eptick second`, the four verify commands, the
readers, signoff on the default library, `eptick report` and the pending check held to the
default job's rows. `make default` exited with status 0.

38b138d changes no deck of the characterisation. It adds the pushout charge and four paths to
the calculator and the path runs (the chain, the knee path and two mixed paths). The third run
wrote byte for byte the same models and library as the first two, and its `make default`
passed, with SIGNOFF PASS on the default library and the same kit medians.

## Time and counts

| item | value | source |
|---|---|---|
| the main command, from an empty cache | 3276 s (55 minutes) wall time, 314 decks, 24,415 transients, exit status 0 | the run; for its first 20 minutes a test of two ngspice processes ran beside it |
| the same job, from an empty cache | 3703 s with six workers and a loaded machine, 315 decks, 24,419 transients, exit status 0 | the second run |
| `make default` | 481 s, exit status 0 | the checks |
| the main command, from an empty cache, on six cores | 4070 s (68 minutes) wall time with the build and the crates' download, 315 decks, 24,419 transients, exit status 0 | the third run |
| `make default` | 592 s, exit status 0 | the third run |
| `eptick second` | 5 decks, 29 transients | the checks |
| `eptick verify clock-to-q` | 3 decks, 108 transients, answered by the cache from the test-point decks | the checks |
| `eptick verify contour` | 10 decks, 1,167 transients, 4 of them answered by the cache (the constraint test pairs) | the checks |
| `eptick verify rings` | 4 decks, 4 transients | the checks |
| `eptick verify paths` | 4 decks, 66 transients | the checks |
| `eptick verify paths`, eight paths | 8 decks, 123 transients | the third run |

Both cells with constraint arcs take most of the run. `dfxtp_1`'s grid took 475 slew pairs and
12,907 transients, `dlxtp_1`'s 255 pairs and 6,564.

## Signoff on the default library

`signoff run signoff/default.toml` judges the library of the second run, the same bytes as the
run's, with the same locked limits as CI's configuration and the job's five cells.

| figure | value | bound |
|---|---|---|
| verdict | SIGNOFF PASS (lock 1 of 1, liberty 19 of 19, logic 5 of 5, reference, arcs 75 of 75, goals 1 of 1; spec, rebuilt and faults not applicable) | |
| kit median error, delays and slews | 8.5537575265281 % | 25 % |
| kit median error, constraints | 26.16016977210616 % | 40 % (locked goal) |

Both medians are signoff's own, from `report.json` as `eptick report` prints them. Our own
errors by arc class, from signoff's reference table of the same run, put the setup entries at a
median of 32.82 ps from the kit's and the hold entries at 34.74 ps, over 404 entries each. The
library holds `inv_1`, `nand2_1`, `inv_4`, `dfxtp_1` and `dlxtp_1`, each whole. OpenSTA and
Yosys read both libraries without a warning, Yosys maps the pipeline onto the library, and
OpenSTA times each example path with its SDF.

## Constraint grids

Both grids start on the kit's 3 by 3 slews (10 ps, 500 ps, 1.5 ns) and are refined up to 13
values an axis. Each grid stopped below the cap, with no centre off by more than 2.5 ps.

| cell | final grid | rounds | worst centre of the last round | test pairs | worst test figure |
|---|---|---|---|---|---|
| `dfxtp_1` | 13 clock slews by 10 data slews | 12 | `hold_rising` `fall_constraint` at (927.6 ps, 1220.8 ps), 2.47 ps | 4 seeded and 2 fixed, 24 figures | 1.30 ps (`hold_rising` `fall_constraint` at (1274.7 ps, 1072.9 ps)) |
| `dlxtp_1` | 9 clock slews by 8 data slews | 8 | `hold_falling` `fall_constraint` at (26.6 ps, 115.3 ps), 2.50 ps | 4 seeded and 2 fixed, 24 figures | 1.50 ps (`hold_falling` `fall_constraint` at (224.4 ps, 25.5 ps)) |

The two fixed pairs are where the kit's 3 by 3 grid missed direct searches by up to 15.3 ps at
review. Each row gives the largest of the four table figures there (setup and hold, D rising
and falling), as table less search.

| pair (clock, data) | `dfxtp_1` | `dlxtp_1` | bound |
|---|---|---|---|
| (1240.7 ps, 154.9 ps) | +0.91 ps (`hold_rising` `rise_constraint`) | +1.05 ps (`hold_falling` `fall_constraint`) | 5 ps |
| (704.6 ps, 831.0 ps) | -0.63 ps (`hold_rising` `fall_constraint`) | +0.33 ps (`hold_falling` `rise_constraint`) | 5 ps |

### The centre at (658 ps, 755 ps)

With 9 values an axis, the `dfxtp_1` grid was left out because its `hold_rising`
`fall_constraint` missed the centre of the grid cell from 500 ps to 866 ps in clock slew and
658 ps to 866 ps in data slew by 5.25 ps (run outside CI on the code of ba8676c). In the run
the same centre missed by 5.54 ps after round 8, the last round at 9 by 9 values. The job
follows that pair, so the report gives the centre error of every grid cell that holds it after
each round that changed them (the largest of the four tables, here always the hold):

| after round | grid | cells that hold the pair (clock by data, ps) | centre error |
|---|---|---|---|
| 2 | 3 by 3 | 500 to 1500 by 500 to 1500 | -6.97 ps |
| 4 | 5 by 5 | 500 to 1500 by 500 to 866 | -7.58 ps |
| 5 | 6 by 6 | 500 to 866 by 500 to 866 | -3.00 ps |
| 8 | 9 by 9 | 500 to 866 by 658 to 866 | -5.54 ps |
| 9 | 10 by 9 | 500 to 658 by 658 to 866, and 658 to 866 by 658 to 866 | -2.00 ps and at most 0.29 ps |
| 11 | 12 by 10 | 500 to 658 by 658 to 866, and 658 to 755 by 658 to 866 | -2.00 ps and at most 0.62 ps |

Round 9 halved the clock interval at 658 ps. The two halves' centres then missed by 2.00 ps and
by no more than 0.29 ps, against 5.54 ps before, so the error fell by a factor of 2.8 in the
worse half and of 19 in the other, and by 4.8 in their mean. A scatter of `c` or of the bench
would have left both halves with errors of about the old size. The miss was curvature along the
clock axis, which is larger towards the smaller slews of a geometric interval, and the cap of
13 mends it. No cell that holds the pair was split again in data slew.

## Setup search against the pushout fit

One setup search of the run lies more than 2 ps from its pushout fit: `dfxtp_1` with D falling
at (188.0 ps, 866.0 ps), searched at 360.54 ps, fitted at 362.88 ps. At review, on older code,
three searches at the slowest slews missed so, among them 532.00 ps against 529.79 ps at (70.7
ps, 1500 ps). In the run that pair gives 532.15 ps against 531.26 ps, and no search at a 1.5 ns
data slew lies more than 1.7 ps from its fit. At (188.0 ps, 866.0 ps) the minimum is flat (the
fit's τ is 20.1 ps), so the two setups differ by only 0.15 ps in D-to-Q delay by the fitted
law. The four direct runs of the second run settle it:

| D before the clock | D-to-Q delay |
|---|---|
| 359.29 ps (one stencil step before the search) | 575.155 ps |
| 360.54 ps (the search) | 574.979 ps |
| 361.79 ps (one step after) | 575.107 ps |
| 362.88 ps (the fit) | 575.388 ps |

The searched setup is the least of the four, so the table stands and the law misses. A finer
scan outside the project (17 direct runs 0.75 ps apart, from 354.5 ps to 366.5 ps, on the same
bench) put the least D-to-Q delay at 360.5 ps, and showed clock-to-Q bending about three times
faster with `s` than the law's `τ/(s - tm)²` there. The three search points span only 2.5 ps,
so the fit's τ is their local slope, and the law then puts its least point too far out. The row
stands in `signoff/pending` as
`default_job:miss:pushout_law:sky130_fd_sc_hd__dfxtp_1:fall:188p:866p`.

## Direct checks

| check | figures | worst | bound |
|---|---|---|---|
| `eptick second`, at (10 ps, 10 ps) | 17 lines, all agree | | per line |
| clock-to-Q and latch D-to-Q at seeded off-grid points | 540, none beyond | 5.62 ps (`dfxtp_1` `cell_fall` at 1147.9 ps and 6.507 fF, 276.00 ps against 281.62 ps, 2.0 %) | 5 % or 2 ps |
| contours and constraint tables at unseen points | 100, none beyond | 3.19 ps | 5 ps |
| rings | 4, none beyond | -1.80 % (`nand2_enable_x11`, 790.51 ps against 805.03 ps) | 10 % |
| whole paths | 21 figures, 1 listed miss | the least period of `ff_short`, +5.06 % (325.28 ps against 309.63 ps) | 10 % |
| whole paths, eight paths (the third run) | 57 figures, 2 listed misses | the least period of `ff_short`, +5.18 % (338.00 ps against 321.36 ps) | 10 % |

The contour figures are those of `dfxtp_1` at the job's two contour slew pairs, (10 ps, 10 ps)
and (10 ps, 30 ps), and the 48 table figures at the six test pairs of both cells, which the
cache answered with the characteriser's own searches. The latch's two contours are traced and
left out, as in CI, with their errors listed (worst 7.47 ps for D rising and 18.75 ps for D
falling). The listed path miss in the checks is `ff_long` at the contour-pick period, the same
as in CI: the direct run fails at 764.76 ps, and the direct least period is 775.64 ps. In the
third run, with the charge, the same run fails at 777.48 ps against a direct least period of
788.97 ps, and `mixed_section` misses at its bound period as in CI. Every path figure of the
third run is the CI job's (reports "CI figures", section "Paths"), because at the paths' slews
and loads the two libraries give the same numbers to the hundredth of a picosecond.

## Rows of the default job

`make default` holds the build to the rows of `signoff/pending` that start with `default_job:`.
There are five: the pushout law above, the latch's two contours, the `ff_long` contour period
and the `mixed_section` bound period. The CI build reads them for their form only.

The job's contours are traced only at the slew pairs it names, as in CI. Contours over the
whole constraint grid belong to the release job, which is not built yet (row
`plan:contour:grid`).
