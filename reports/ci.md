# CI figures

The figures below come from one run of `.ci/run` on a clean clone of commit 34121c9 with an
empty HOME, on the 8-core development machine, called "the CI run" below. Every ngspice deck
of the characterisation was run afresh, because CI empties the deck cache first. The verify
commands and `eptick second` then ran their own decks, except where the text says that the
cache answered them with the characteriser's own decks. Where a figure comes from another run,
the row names it.

## Signoff

| figure | value | bound | source |
|---|---|---|---|
| verdict | SIGNOFF PASS (lock, rebuilt, liberty 19 of 19, logic 5 of 5, reference, arcs 72 of 72, goals, faults 2 of 2) | | last line of signoff in the CI run |
| kit median error, delays and slews (plain netlists) | 8.55 % | 25 % | `kit_median_error_tt_plain_pct` in signoff's report of the CI run |
| kit median error, constraints | 24.11 % | 40 % (locked goal) | `kit_median_error_tt_constraints_pct`, same report |
| faults caught | 2 of 2 (`constraint_edges_swapped`, `long_master_gate`) | all | faults check of the same run |

The library holds `inv_1`, `nand2_1`, `inv_4`, `dfxtp_1` and `dlxtp_1`, each whole. The
constraint median covers the refined `dfxtp_1` and `dlxtp_1` tables, which reach only 500 ps
(below).

## Characterisation

| item | value | source |
|---|---|---|
| `eptick run jobs/ci.toml` | 133 decks, 15722 transients | last line of the command in the CI run |
| `eptick second jobs/ci.toml` | 3 decks, 17 transients | same run |
| `eptick verify clock-to-q jobs/ci.toml` | 3 decks, 108 transients, all answered by the cache from the characteriser's test-point decks | same run |
| `eptick verify contour jobs/ci.toml` | 10 decks, 1334 transients, 4 of them answered by the cache (the constraint test pairs) | same run |
| `eptick verify rings` | 4 decks, 4 transients | same run |
| whole `.ci/run` | 1230 s on 8 cores | its own last line in the CI run |

The CI sample exceeds the plan's budget of 12,000 transients (it stays within 150 decks).
Most of it goes to the two constraint grids (10414 transients, from the characterisation
report).

### Delay tables

| arc | final grid | test points | source |
|---|---|---|---|
| `inv_1` A to Y | 12 slews by 16 loads, 10 rounds | 165 points, none beyond 5 % or 2 ps | `build/reports/characterise.md` of the CI run |
| `nand2_1` A to Y, B to Y | 12 by 13 each, 7 rounds | 132 points each, none beyond | same |
| `inv_4` A to Y | 13 by 15, 9 rounds | 168 points, none beyond | same |
| `dfxtp_1` CLK to Q | 7 by 7, no split | 36 points, worst 2.00 % (5.62 ps) | same |
| `dlxtp_1` D to Q, GATE to Q | 7 by 7, no split | 36 points each, worst 1.21 % and 2.04 % | same |

### Constraint grids

The CI job refines the kit's first slew interval, 10 ps to 500 ps on both axes. Refining
the whole kit grid to 1.5 ns (the default job) had not finished after 33 minutes on 8 cores
in a run of `eptick run jobs/ci.toml` on commit 4a768f3 (then with the whole grid), outside CI, after 240 decks; that is why.

| cell | clock slews (ps) | data slews (ps) | rounds | slew pairs | transients | worst centre of the last round |
|---|---|---|---|---|---|---|
| `dfxtp_1` | 10, 70.7, 115.3, 188.0, 240.1, 306.6, 500 | 10, 70.7, 188.0, 306.6, 500 | 7 | 117 | 6164 | hold `fall_constraint`, 2.47 ps at (147.2 ps, 26.6 ps) |
| `dlxtp_1` | 10, 70.7, 188.0, 306.6, 500 | 10, 70.7, 115.3, 188.0, 306.6, 500 | 6 | 99 | 4250 | hold `fall_constraint`, 2.30 ps at (115.3 ps, 26.6 ps) |

Each cell's tables were tested at four seeded slew pairs drawn after the grid was final and
at the fixed pair (136.9 ps, 59.4 ps), where the old 3 by 3 tables missed a direct `dfxtp_1`
hold search by 21 ps. The worst of the 20 figures was 1.54 ps for `dfxtp_1` and 2.16 ps for
`dlxtp_1` (`hold_falling` `fall_constraint` at 106.7 ps, 25.5 ps), bound 5 ps. At the fixed
pair the `dfxtp_1` `hold_rising` `fall_constraint` now reads -7.09 ps against a direct
-5.68 ps. The two pairs of the review at 1240.7 ps and 704.6 ps lie outside the CI grid; they
stand in the default job.

The bench repeats: at (10 ps, 10 ps), each D edge of `dfxtp_1` far from the clock and at its
setup, run again with the whole stimulus 0.37 of the 2 ps step later, gave the same
clock-to-Q to 0.0000 ps (bound 0.02 ps). Setup by the parabola vertex and by the pushout fit
agree within 1.67 ps at all 234 `dfxtp_1` points (bound 2 ps).

## Contours

Contours are traced at a clock slew of 10 ps and data slews of 10 ps and 30 ps, for both D
edges of `dfxtp_1` and `dlxtp_1`. The figures below were read from `build/reports/` of a
second CI run, on commit f08db84 (1143 s), whose decks and counts repeat the first run's.

| contour | visited points | transients of the trace |
|---|---|---|
| `dfxtp_1` D rise, (10 ps, 10 ps) | 10 | 99 |
| `dfxtp_1` D fall, (10 ps, 10 ps) | 11 | 103 |
| `dfxtp_1` D rise, (10 ps, 30 ps) | 10 | 101 |
| `dfxtp_1` D fall, (10 ps, 30 ps) | 11 | 103 |
| `dlxtp_1` D rise, (10 ps, 10 ps) | 11 | 87 |
| `dlxtp_1` D fall, (10 ps, 10 ps) | 8 | 83 |
| `dlxtp_1` D rise, (10 ps, 30 ps) | 12 | 94 |
| `dlxtp_1` D fall, (10 ps, 30 ps) | 8 | 84 |

That is about 9.5 transients a visited point, after the searches that fix each contour's
criterion. `eptick verify contour` searched 52 unseen points of the `dfxtp_1` contours
directly (38 arc-length midpoints, 8 seeded points and 6 points of the contour interpolated
at (10 ps, 20 ps)): the worst setup was 3.19 ps off and the worst hold 1.88 ps, bound 5 ps.

## Direct checks

- `eptick verify clock-to-q`: 540 figures at the seeded off-grid points of the three
  sequential delay arcs, none beyond 5 % or 2 ps, worst 5.62 ps (2.0 %). The cache answered
  every deck, because they are the characteriser's own test-point decks on the same netlist.
- `eptick verify contour`: 92 gated figures, the unseen points of the `dfxtp_1` contours and
  the constraint tables at the test pairs, none beyond 5 ps, worst 3.19 ps. The `dlxtp_1`
  contours, which the job leaves out, miss 1 of 28 unseen points (D rise, 7.47 ps) and 7 of
  21 (D fall, 18.60 ps), and stand on `signoff/pending`.
- `eptick second`: each `dfxtp_1` hold at (10 ps, 10 ps) fails 0.5 ps short and passes 0.5 ps
  long, and so do the `dlxtp_1` setups and holds; `tccq` at one off-grid point is 168.44 ps
  from the tables against 168.84 ps direct.

## Ring oscillators

From `eptick verify rings` in the CI run, on the kit's plain netlists at the kit's typical
corner. "Shipped" predicts the same ring from the kit's own Liberty tables, read for this
comparison only.

| ring | stages | ours ps | shipped ps | direct ps | ours less direct | shipped less direct |
|---|---|---|---|---|---|---|
| `inv_1_inv_4_x9` | 9 | 917.67 | 975.61 | 918.44 | -0.08 % | +6.23 % |
| `inv_1_x11` | 11 | 582.77 | 680.94 | 582.51 | +0.04 % | +16.90 % |
| `inv_4_x7` | 7 | 490.52 | 592.50 | 498.29 | -1.56 % | +18.91 % |
| `nand2_enable_x11` | 11 | 780.14 | 864.37 | 805.03 | -3.09 % | +7.37 % |

The shipped tables were made with layout parasitics, so they come out slower than the plain
netlists, which silicon will not match either.
