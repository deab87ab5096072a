# Eptick

Eptick characterises the sequencing cells of the SkyWater `sky130_fd_sc_hd` library in ngspice
and writes Liberty that OpenSTA and Yosys read, with the setup-hold contours of the constraint
arcs beside it. Every number in its library comes from its own ngspice runs of the kit's
transistor netlists, with the kit's combined device models, at the conditions of the kit's
`tt_025C_1v80` Liberty header. Flip-flop setup is measured as the D-to-clock time that gives
the least D-to-Q delay (Sequential Circuit Design, section "Characterizing Sequencing
Elements"), with hold measured where clock-to-Q is pushed out by the larger of the pushout
found there and 2.5 % of `tcq0` (at least 1 ps). A latch is timed against its closing edge,
with the plateau D-to-Q delay as reference. The contour of a constraint arc is the set of setup
and hold pairs at which clock-to-Q (for the latch, D-to-Q) is pushed out by that same
criterion.

## Commands

```
cargo run --release -- run      # characterise the default job, write build/lib/tt/, time the examples
make default                    # then the default job's direct checks and signoff on its library
make check                      # the test command that CI runs
```

The main command is the released library, so it is a long run. On a clean clone of 818ed23,
with an empty deck cache on the 8-core development machine, it took 3276 s (55 minutes) for
314 decks and 24,415 transients. For its first 20 minutes a test of two ngspice processes ran
beside it. "Default job" in `reports/` gives that run's figures, its direct checks and
signoff's verdict on its library. A run that is stopped loses no finished deck, because every
deck is cached under the SHA-256 of its text as it finishes, and the same command then goes on
from the cache (`tests/resume.rs` stops a small job part way and resumes it to the same
models). `make check` empties the deck cache in `build/` before its own run, so keep the
default job's build in a clone of its own.

`cargo run --release -- run JOB` takes another job, such as `jobs/ci.toml`. The default job is
compiled into the binary from `jobs/default.toml`. A run then times the example paths of
`tests/cases/paths/` and predicts the rings of `tests/cases/rings/` against the library it
wrote, and fails if one of them cannot be timed. It writes:

| path | contents |
|---|---|
| `build/lib/tt/eptick_tt_025C_1v80.lib` | the library, with the kit's cell names |
| `build/lib/tt/contours.csv` | the contours, visited and interpolated points |
| `build/lib/tt/pushouts.csv` | each flip-flop's pushout `c` at setup on its setup table's grid, which the calculator charges a launching flip-flop (see "Path timing") |
| `build/lib/contours/eptick_tt_025C_1v80_contours.lib` | the library with three contour points an arc, tied by `interdependence_id`: the knee (id 1, the only one OpenSTA checks), the least hold at least setup (id 2) and the least setup at least hold (id 3) |
| `build/models/CELL.json` | each cell's measured model, from which `eptick liberty` rewrites the library without ngspice |
| `build/reports/characterise.md` | test-point errors, setup by search and by the pushout fit, hold, counts |
| `build/reports/metastability.md` | the resolution time constant of each flip-flop and the pushout fit of every setup search (see "Metastability") |
| `build/reports/misses.txt` | second calculations that disagree and parts left out, which `signoff/pending` must list, with a `left_out:cell` row for each cell left out of the libraries |
| `build/reports/paths.md`, `build/sdf/` | the example paths, timed as `eptick time` times them, with an SDF each |
| `build/reports/rings.md` | the example rings, predicted as `eptick ring` predicts them |
| `build/cache/` | deck results by the SHA-256 of the deck text (`EPTICK_CACHE` names another folder) |

`make check` runs these targets in order and stops at the first one that fails:

| target | runs |
|---|---|
| `build`, `unit` | `cargo build` and `cargo test`, both with `--release --locked` |
| `characterise` | `eptick run jobs/ci.toml`, with the deck cache emptied first |
| `second`, `verify` | the direct checks, and the whole rings and paths on the kit's netlists |
| `budget` | `eptick budget jobs/ci.toml`, the deck and transient counts against the job's budget (see "Direct checks") |
| `readcheck` | OpenSTA and Yosys read both libraries, and fail on any warning |
| `mapcheck` | Yosys maps the pipeline of `tests/cases/pipeline/` onto the library (see "Mapping") |
| `sdfcheck` | OpenSTA times each path with its SDF (see "SDF") |
| `signoff` | `signoff run signoff/eptick.toml`, with its output kept in `build/signoff.log` |
| `report` | `eptick report`, signoff's two kit medians as `report.json` gives them and our kit errors by arc class from its reference table (see "Kit errors") |
| `pending` | `eptick pending` on the list of what is not built yet |

`make default` runs the default job's checks on what the main command wrote into `build/`.
It runs the main command once more, which the cache answers where the run was finished, and
then `second`, `verify`, `readcheck`, `mapcheck` and `sdfcheck` with `JOB=jobs/default.toml`,
`signoff run signoff/default.toml` with the same signoff rule, `eptick report` on that
signoff's folder, and the pending check held to the default job's rows. Those rows start with
`default_job:`, and CI's build reads them for their form only, because CI never builds the
default job.

## Constraint tables

Setup and hold tables start on the kit's constraint grid (10 ps, 500 ps and 1.5 ns for both the
clock and the data slew), searched from wide brackets. Each round then searches the centre and
the edge midpoints of every grid cell, from brackets that the measured corners around them
predict, and halves the interval of each axis whose centre misses bilinear interpolation by the
most, where it misses by more than 2.5 ps, up to the job's cap (9 values an axis in CI, 13 in
the default job). Halving is geometric, because setup and hold bend most at small slews. A
bisection halves its bracket without running the ends first, because a predicted bracket nearly
always holds the boundary and the halving then runs on both sides of it. An end is run only
where no step fell on its side, and if that end agrees the bracket is widened beyond it, four
times as wide each time, up to the wide bracket. Where the pass test holds a continuous figure
against a limit (clock-to-Q against the hold limit, the latch's D-to-Q against its setup limit,
and every contour point), a step inside a bracket whose two ends gave that figure goes to the
secant root instead of the middle, moved 0.45 of the resolution away from the last step's side,
or to 0.95 of the resolution from an end where the root lies that close. Two such steps usually
close the bracket. An end kept twice running has its figure halved, and a step that lands on
the side it was not aimed at without halving the bracket is followed by a plain halving. The
capture boundary has no such figure on its failing side, so it is halved. The result is always
a failing and a passing run no more than 0.25 ps apart. When the grid is final, the tables are
tested at seeded slew pairs drawn inside it and at the job's fixed `verify_pairs`, within 5 ps.
A cell whose grid still misses at the cap, or whose test pairs miss, is left out of the library
with the error. The CI job refines only the kit's first interval, 10 ps to 500 ps on both axes,
because the whole grid of both sequential cells took 18255 transients (CI figures, section
"Constraint grids"), more than the CI sample's budget of 16,000 for everything. The default job
refines the whole grid, where `dfxtp_1` came to 13 clock slews by 10 data slews and `dlxtp_1`
to 9 by 8 ("Default job" in `reports/`).

A flip-flop's setup is the vertex of a least-squares parabola of `s + tcq` through the
points about its least D-to-Q point. Where the pairs around predict that point (the capture
boundary plus the predicted distance), three points 1.25 ps apart about it fix the parabola,
and the golden-section search runs only where the vertex lands more than a step from the
middle one. After a search, its best point, four stencil points 1.25 ps and 2.5 ps either
side of it, and the search's own points within 2.5 ps of it are fitted. A transient
that ngspice abandons with "Timestep too small" is run again at 0.75 and then 0.6 of the
step. The report
gives each final grid, its cost, the worst centre of its last round, the test pairs, and the
bench's repeatability (one point run again with the stimulus shifted by a fraction of the
step).

The contours of a cell are traced at the job's `[contours]` pairs once its constraint grid is
final. Each contour deck first runs the setup and hold searches that fix its criterion, from
brackets predicted by the grid's pairs at the same clock slew (the pair itself, or a straight
line between the nearest data slews either side), and a job that asks for contours alone
runs them from the wide brackets. The contour's first point, with hold a span away from its
own, is searched within 2 ps of that setup, and each later point from a bracket predicted by
the last two points.

## Minimum pulse width

Each clock pin gets a `min_pulse_width` timing group, `rise_constraint` for the shortest high
pulse and `fall_constraint` for the shortest low one, indexed by the clock slew alone. The
latch takes a high pulse only, since it is open while GATE is high. A pulse works when it
stores the new D with Q no more than 10 % later than after a wide pulse, and Q then holds the
level. Each run stores a rising and then a falling D with two pulses of the same width, so one
bisection finds the worse of the two D edges. The width is measured between the 50 % points of
the clock's edges and searched from the shortest pulse that reaches both rails, because a
narrower one is a runt. A cell that works there takes that width, as the kit's tables do at
their slower clock slews (0.833 ns at a 500 ps slew).

Above some clock slew the ramp itself sets the width, so the width rises with a sharp knee. The
table runs over the constraint grid's clock slews with points placed about that knee: the
width at the first slew is found from wide brackets, the knee is where the shortest full-swing
pulse grows past it, and a point halfway to the knee is measured too. A width that still grows
at the knee moves it out once more, along the line through the two points below. Then one seeded
slew inside each interval tests the table, within 5 ps, and an arc whose test misses is left
out like any other. The searches start from brackets predicted by the first slew's width and
stop at 0.25 ps, as every search does. `signoff run` simulates each width again at one point,
and checks that the cell works there and is disturbed 30 % short of it.

## Direct checks

`eptick second JOB` reads `build/models/` and checks what signoff simulates only roughly:
direct runs just either side of each flip-flop hold at the first slew pair, direct runs inside
the pushout fit and near the capture boundary there (see "Metastability"), and a direct run of
tccq at one point off the grid (and for the latch, either side of setup and hold), written to
`build/reports/second.md`. `eptick verify clock-to-q JOB` compares the clock-to-Q and latch
D-to-Q tables with direct runs at seeded points off the grid, and `eptick verify contour JOB`
searches the contours at points the tracer never visited and the constraint tables at the test
pairs of the refined grid. Both run on the kit's netlists whatever the job names, and write
`build/reports/verify_*.md`. Where the job too ran the kit's netlists, the decks are the
characteriser's own test-point and test-pair decks, and the cache answers them instead of
ngspice. Every figure of both commands gates, except those of contours the job leaves out,
whose misses stand on `signoff/pending`. Every command prints its deck and transient counts at
the end. `-j N` sets the number of ngspice workers (one per core by default) and `--build DIR`
the output folder.

The CI sample is held to a budget of decks and transients, which the job gives in its
`[budget]` table (in `jobs/ci.toml`, 200 decks and 16,000 transients for the characterisation
and 3,000 transients for the direct checks together). The budget is a count, never a time, and
a deck the cache answers counts as much as one that ngspice runs. `eptick run` and
`eptick characterise` fail when their own decks or transients pass the job's figures. Each
direct check writes its counts to `build/counts/NAME.toml` once its decks have run, and
`eptick budget` adds up the five and fails when their transients pass `direct_transients`, or
when a count file is missing or garbled. `make check` removes `build/counts/` with the cache
before `characterise`, so a count left by an earlier run cannot stand in. A job without the
table, such as the default one, is not held, and the commands print that instead.

## Metastability

Close to the capture boundary `tm`, clock-to-Q follows the small-signal law of Sequential
Circuit Design, section "Latch Design", `tDQ = τs [ln ΔV - ln a(0)]`, where the offset `a(0)`
the master latch starts from grows in proportion to `s - tm` near `tm`. We write it
`tcq = a - τs ln((s - tm)/1 ps)`. `τs` is the resolution time constant of the master latch,
the figure a synchroniser is sized with.

`eptick run` and `eptick characterise` measure it for each D edge of a flip-flop at the
first slew pair of the constraint grid, in one deck of their own on the constraint bench. A
bisection on the outcome finds `tm` to 0.00002 ps, starting from the setup search's boundary,
which lies at most 0.25 ps past it. D's time is written as that boundary plus an offset,
because the control language prints six digits and the offset spends them on the distance
from `tm`. Clock-to-Q is then run 0.005, 0.01, 0.02, 0.05 and 0.1 ps past `tm`, and `τs` and
`a` are fitted to those five runs by least squares. The measurement fails where the search
does not close, a run does not capture, a run lies more than 1 ps from the fitted law, or a
run is pushed out less than 2 `τs` past `tcq0`. A failed edge stands in the report with its
reason, and in `build/reports/misses.txt` as `miss:metastability_tau:CELL:EDGE`. The results
go to `build/reports/metastability.md` with every run beside the law, and the model keeps
them.

| D edge | `τs` | `a` | `tm` | worst residual | `tcq0` | transients |
|---|---|---|---|---|---|---|
| rise | 44.40 ps | 240.16 ps | 29.61208 ps | 0.13 ps | 181.17 ps | 19 |
| fall | 40.95 ps | 244.91 ps | 71.15741 ps | 0.38 ps | 159.37 ps | 19 |

These are `dfxtp_1` at clock and data slews of 10 ps, from `eptick characterise jobs/ci.toml`
on the code of d6a31b0. We have not traced why the two edges differ by 8 %. One difference
between them is that D holds its new level while the latch resolves.

The runs 0.005 ps to 0.1 ps past `tm` lie where the law holds. In scratch runs outside the
project on the same bench, with `tm` found to 0.0002 ps, the log slope of `tcq` stayed between
43.9 ps and 44.8 ps from 0.002 ps to 1 ps past `tm` for D rising. For D falling it was 40.5 ps
to 41.1 ps out to 0.05 ps and 40.0 ps from 0.05 ps to 0.1 ps, and it fell to 35.7 ps between
0.5 ps and 1 ps. That is why the runs stop at 0.1 ps, and why the D fall residuals bow (up to
0.38 ps). The bench's 2 ps step is fine enough. The deck of d6a31b0, run by hand with every
step at 1 ps and at 0.5 ps, moved `tm` by up to 0.030 ps, and the same fit gave `τs` of
44.47 ps and 44.44 ps for D rising and 41.00 ps and 40.90 ps for D falling. The deck costs 38
transients, and the CI job comes to 134 decks and 10,479 transients (CI run of 237be42).

No window `Tw` of D times is given. The law gives only its capture half, the D times from `tm`
to `tm + 1 ps e^((a - t)/τs)` whose Q crosses later than `t` after the clock. D settling just
before `tm` leaves Q at its old value, and the bench measures no settling time there.

`eptick second` checks the measurement at one point for each D edge, with a run 0.001 ps
before `tm`, which must not capture, and runs 0.007 ps and 0.07 ps past it. Through the last
two, `τs = (tcq1 - tcq2) / ln((s2 - tm)/(s1 - tm))` must lie within 5 % of the measured
`τs`, which half or double, or the other edge's `τs` (8 % apart), would miss. The fitted law
must give both runs' clock-to-Q within 1 ps, the bound the measurement holds its own runs to.

| D edge | measured `τs` | `τs` of two runs | law at 0.007 ps | run at 0.007 ps | law at 0.07 ps | run at 0.07 ps | run 0.001 ps before `tm` |
|---|---|---|---|---|---|---|---|
| rise | 44.397 ps | 44.487 ps | 460.442 ps | 460.465 ps | 358.225 ps | 358.041 ps | kept |
| fall | 40.950 ps | 40.992 ps | 448.093 ps | 448.191 ps | 353.809 ps | 353.810 ps | kept |

These come from `eptick second jobs/ci.toml` on the code of d6a31b0.

### Pushout fit of the setup searches

Every setup search of a flip-flop also fits the same law, as `tcq = a - τ ln((s - tm)/1 ps)`,
to the points it visited within 0.3 of its least D-to-Q point in `ln(s - tm)`, with `tm` its
own boundary. The model keeps `τ` and `a`, and the report gives them with `tm` for every
constraint slew pair, with the least, median and largest `τ` of each D edge. This `τ` is not
`τs`. At the least D-to-Q point `tcq` falls with slope -1, so the log slope there equals
setup less `tm`, and the fit returns nearly that distance. Its points lie several picoseconds
past `tm`, where Q is pushed out by about the setup criterion and the curve is far flatter in
`ln(s - tm)`. It serves as the second calculation of the setup, which lies at `tm + τ` by the
law, and must not be used to size a synchroniser. A latch has no such fit, because its setup
comes from the plateau rule, and no `τs` is measured for it.

Where the fit's `tm + τ` lies more than 2 ps from the searched setup, the characteriser runs
the bench four more times at that slew pair, with D at the searched setup, one stencil step
(1.25 ps) before and after it, and at the fit's setup. If the searched setup gives the least
D-to-Q delay of the four, the table stands, and the disagreement is listed as the law's
(`miss:pushout_law:CELL:EDGE:CLOCKp:DATAp`), which stays with the cell in the library.
Otherwise the search misses, and it is listed as `miss:setup_fit:...` with the cell's setup
and hold arcs left out, so the cell is too. The default job has one such pair, `dfxtp_1` with
D falling at (188 ps, 866 ps), where the curve bends about three times faster than the law
(see "Default job" in `reports/`).

`eptick second` checks the fit at the first slew pair. For each D edge it runs the bench at
setup and at `tm + (setup - tm) e^(∓0.25)`, inside the fit's span. The time constant through
the outer two runs must lie within 15 % of the fit's, and the fitted law must give the middle
run's clock-to-Q within 0.5 ps.

| D edge | fit `τ` | `τ` of two runs | fitted tcq at setup | direct tcq at setup |
|---|---|---|---|---|
| rise | 8.699 ps | 8.910 ps | 193.893 ps | 193.862 ps |
| fall | 16.366 ps | 16.834 ps | 167.131 ps | 166.988 ps |

These figures come from the same two commands on the code of d6a31b0, with every deck of the
fit answered by the deck cache. Over the 234 setup searches of the same models `τ` runs from
8.04 ps to 13.21 ps for D rising and from 13.87 ps to 18.18 ps for D falling, and setup less
`tm` differs from `τ` by 11.9 % of `τ` at most.

## Ring oscillators

A ring description in `tests/cases/rings/` lists the stages in order. Each stage names its
cell, the input pin in the loop, the level every other input is tied to, and the wire
capacitance on its output net in farads. Stage k drives stage k + 1 and the last stage drives
the first, so a ring needs at least three stages and an odd number of inverting ones.

| ring | stages | wire on every net |
|---|---|---|
| `inv_1_x11` | 11 `inv_1` | none |
| `nand2_enable_x11` | `nand2_1` with B (the enable) tied high, then 10 `inv_1` | 1 fF |
| `inv_4_x7` | 7 `inv_4` | 4 fF |
| `inv_1_inv_4_x9` | `inv_1` and `inv_4` by turns, 9 stages | 2 fF |

`eptick ring RING...` predicts each period from the models in `build/models/`. A stage's rise
and fall delays are looked up in its tables at its input slew and its load, which is the next
stage's measured input capacitance (for the edge on the net) plus the wire. The input slews
are the previous stage's transitions, so they are passed around the ring until no slew moves
by more than 0.01 ps, in at most 50 rounds. An edge passes every stage once rising and once
falling in a period, so the period is the sum of all the rise and fall delays. The command
prints and writes to `build/reports/rings.md` each stage's slews, loads and delays, with the
same prediction made from the kit's shipped tables and pin capacitances beside it. The shipped
tables are read for that comparison only.

A ring fails with the ring and the stage named when a cell is left out of the library, when
a pin or a tie is not one the cell has, when a tie differs from the side state the tables were
measured in (the `nand2_1` A arc is measured with B high), when a slew or load falls outside
a table, and when the slews still move after 50 rounds.

`eptick verify rings JOB RING...` runs each whole ring on the kit's plain netlists, one deck
and one transient a ring. The run starts with net 0 low and every other net at the level its
driver's input gives, so only the stage that closes the ring starts against its input. The
period is the mean of the 8 periods of net 0 that follow its first 4 rising crossings. Those
periods must agree within 0.5 %, and net 0 must still swing past 10 % and 90 % of vdd at the
end of the run, or the ring has no direct figure and fails. A prediction passes within 10 %
of the direct period. The report, `build/reports/verify_rings.md`, gives both predictions
against the direct period and each stage's measured delays and slews beside the predicted
ones.

## Path timing

`eptick time PATH...` times the path descriptions in `tests/cases/paths/` against a written
library, its contours and its pushouts, by default `build/lib/tt/eptick_tt_025C_1v80.lib`,
`build/lib/tt/contours.csv` and `build/lib/tt/pushouts.csv` under `--build`. `--lib FILE`,
`--contours CSV` and `--pushouts CSV` name others, and without `--pushouts` the
`pushouts.csv` beside the contours is read.
A description names the launching and capturing elements, the stages between them with the
wire on each output net, and the clocking: flip-flops, a two-phase latch loop with its
nonoverlap, or pulsed latches with the pulse width. A flip-flop path may also be a chain of
several segments (see below).

The launching element's clock-to-Q is looked up at the clock slew, and each stage's delays and
slews at its input slew and its load (the next pin's capacitance for the edge on the net, plus
the wire). Rise and fall are carried apart, swapped by every inverting stage, and a slew or
load outside a table stops the path with the stage named. Each row of the sequencing
inequalities (Sequential Circuit Design, section "Summary") is then worked for each D edge with
the numbers of the chain of edges that ends in it, and the worse edge gives the path's slack.
Setup and hold are looked up at the clock slew and the D slew the path gives. For the two-phase
loop, the borrow is found by passing the data round the loop until it repeats, with each latch
sending on at the later of its clock-to-Q and the arrival at D plus D-to-Q. A pulsed-latch path
is launched from its input, which settles while the pulse is low, so its launching latch sends
on its clock and the row's `tpdq` term does not apply; the report also gives the least period
of a pipeline of like segments, where data may pass through each latch while it is open and the
whole row holds. A path that needs more than the bound fails. A two-phase loop that inverts
carries each edge every other cycle, so lateness gained in one cycle is made up in the next,
and its max-delay row is held for the mean of the two cycles.

A flip-flop's setup is its point of least D-to-Q delay, where clock-to-Q is pushed out by `c`
past the `tcq0` of the Liberty tables. In a pipeline whose stages all sit at zero slack, each
flip-flop captures at its setup, so it launches `c` late and the next stage loses `c` of its
margin. The calculator therefore charges each launching flip-flop its clock-to-Q at setup
in the max-delay row, `tpd <= Tc - (tpcq + c + tsetup + tskew)`, and so in the least period
and the contour pick's setup slack and period. The min-delay row keeps `tccq`. The Liberty
keeps `tcq0`, because that is the clock-to-Q signoff simulates, so OpenSTA with the Liberty
alone misses the charge. The report gives `c` of both edges and the slack the charge takes,
which is `c` of the worse edge, and so does the line printed for each path.

`c` comes from `pushouts.csv`, which the library writer puts beside `contours.csv` from the
models of the cells it writes whole. It has one row for each flip-flop, D pin, D edge and slew
pair of the setup table's grid, with `c` in picoseconds as the model's
`ConstraintPoint.pushout` gives it. The calculator interpolates `c` bilinearly in the path's
clock slew and the launching flip-flop's D slew, for the D edge that becomes the launched Q
edge (a D flip-flop does not invert, so Q rising is D rising captured). A path description may
give that D slew as `d_slew` on its first launch element, in seconds. Without it we take the
segment's capturing D slew of the same edge, as in a pipeline of like segments, and the report
says which it used, with the launching flip-flop's own setup at that slew. For example, in the
CI job run from the deck cache of the CI run of 237be42, `ff_long` launches Q rising with `c` =
12.72 ps at a D slew of 28.45 ps, which takes its max-delay slack from -14.12 ps to -26.84 ps.
A slew outside the grid stops the path, as it does for the tables. At slow clock edges `c` can
come out below zero (down to -4.06 ps at a 1.5 ns clock slew in the default job), where a D at
setup launches before `tcq0`. It is charged as zero, because a D that comes earlier launches at
`tcq0`, and the report gives both figures. A garbled file, a missing or repeated row and a grid
short of a pair fail when the library is read, and a file that cannot be read fails each path
that a flip-flop launches. Latch launches, in the two-phase loop and the pulsed latches, are
not charged (for mixed paths, see below).

A chain of flip-flop segments, such as `ff_chain` (three `dfxtp_1` stages on one clock, each
through two `inv_1`), is timed segment by segment. Each segment starts at the flip-flop that
captures the segment before, so the description names that cell again as the next launch, with
the wire on its Q. Each later launching flip-flop is charged `c` at the D slews of the segment
before, which are its own, so only the first launch may take a `d_slew`. Every segment's rows
are worked on their own numbers, the worst row is the path's slack, and the least period is
the least at which every segment's charged max-delay row holds. The stages of `ff_chain` do not
invert, so the worse D edge is the same at every flip-flop, and at the least period it reaches
each later flip-flop at its setup. That is the pipeline the charge is for. The report lists
each segment's rows at the path's period and at the least period, and names the D edges that
reach each later flip-flop at setup there (a charged row with 1 ps of slack or less). Each
later flip-flop is still charged `c` on both Q edges, which is pessimistic by up to `c` on the
edge with slack. A chain takes no contour pick, so it is timed with the independent setup and
hold.

The die's register pipeline feeds its two-phase latch section and takes from it, so a path
may mix flip-flops and latches (`scheme = "mixed"`). Its elements form a chain of segments, as
a flip-flop chain does, and each states the phase of the two-phase clock it is on (`phase = 1`
or `2`, a flip-flop on phase 1's rising edge). The clocking is the two-phase loop's: phase 1 is
high from 0 for `Tc/2 - tnonoverlap`, and phase 2 from `Tc/2` for as long. No single row of
the table fits such a path, so the calculator walks it element by element from the first
element's edge. Each element captures on the first opening (a latch) or rising (a flip-flop)
edge of its phase that comes after its launching element's edge. So a phase 1 latch behind a
flip-flop opens a whole period after the flip-flop's edge. A flip-flop launches at its edge
plus `tpcq + c`, charged as in a chain. A latch launches at the later of its opening edge plus
its GATE-to-Q delay and its D arrival plus its D-to-Q delay, and the time its D comes after
it opens is borrowed, bounded by `Tc/2 - (tsetup + tnonoverlap + tskew)`. A capturing
flip-flop checks its D against its own edge less setup, with no borrowing, and every element
checks the earliest arrival against its hold. The report gives each element's edge, latest
and earliest arrival, borrow, charged pushout, departure and slacks, the least period that
meets every row (hold aside, since a longer period does not help it), and the period at which
the first latch borrows exactly up to its bound. A latch whose borrow passes its bound at the
path's own period stops the path with the element and the figure named.

A latch's D-to-Q is `tpdq` while its D comes early and grows to `tpdq + c` at its setup
(`c` is 10 % of `tpdq` by the latch's setup rule). We have not measured where that plateau
ends, and the latch setup searches' own points do not show it, so the walk charges
`tpdq + c` to every pass through a latch. That is an upper bound, and the report says what it
costs. With the CI job's library, `mixed_section` (a flip-flop, 24 `inv_1`, a phase 1 latch,
one `inv_1`, a phase 2 latch, one `inv_1`, a flip-flop) has its least period of 825.31 ps set
by the phase 1 latch's bound, which the charge does not change. `mixed_phase2` is the shape
of the second review's case (a flip-flop, ten `inv_1`, a phase 2 latch, two `inv_1`, a
flip-flop), and there the charge adds 23.89 ps to a least period of 918.39 ps. The review's
own figures are a unit test: with Tc = 2000 ps, tpcq = tpdq = 300 ps, setup 100 ps,
nonoverlap 100 ps, tpd1 = 200 ps and tpd2 = 1100 ps, the two-phase row passes, while the walk
has the latch open at 1000 ps, its Q at 1300 ps and D at the capturing flip-flop at 2400 ps,
so the path fails there by 500 ps.

Each sequencing element's clock is also held to its `min_pulse_width` at the path's clock
slew: a flip-flop's clock is high and low for half the period, a two-phase latch's phase is
high for half the period less the nonoverlap, and a pulsed latch's clock is high for the pulse
width. Those rows raise the least period where they bind, and the calculator refuses a library
that gives a sequencing element no `min_pulse_width` arc.

A flip-flop path with hold to spare takes, on the contour at its own slews, the point with the
least setup whose hold is no more than the hold the path gives (`tccq + tcd - tskew`), and the
report gives both setup slacks. A contour belongs to a D pulse, so the hold of a D edge's
contour is given by the other D edge's earliest arrival, which ends the pulse after the clock. The command writes `build/reports/paths.md` with every stage,
every row, the borrow, the least working period and, for the two-phase loop, the least
nonoverlap, and prints one line a path. A negative slack is reported, while a path that cannot
be timed ends the command with an error. That covers a cell the library lacks, a slew outside a
table or a contour, and a tie that keeps the path's input from steering a stage's output. The
written library records no side state, so ties are held to the cell's `function`.

A flip-flop path may have a second launching flip-flop (`[[segments.side]]`, with its own
launch and stages, naming the stage of the main segment and the free input pin it drives) and
a fixed `capture_delay`, the time the capturing clock comes after the launching ones. The delay
enters both rows with its sign: `tpd <= Tc + tdelay - (tpcq + c + tsetup + tskew)` and
`tcd >= thold - tccq + tskew + tdelay`, unlike `skew`, which is an uncertainty and hurts both.
Each launch is timed through to the same D and charged its own `c`. The worst max-delay row
and the least min-delay slack are the path's. The contour describes a D pulse, so the pick
takes the pulse's leading edge (its setup and slew) from the slowest launch and the hold of
its trailing edge, which is the other D edge, from the fastest launch.

That is what puts a path into the knee of its capturing flip-flop's contour, where setup is
traded for hold. A path from one startpoint cannot get there, because its max and min delays
are nearly equal. `ff_knee` has `dfxtp_1` through eight `inv_1` into `nand2_1` A (the slow
launch), another `dfxtp_1` straight into B (the fast one), and the capturing clock 200 ps late.
The nand2 gives D a low pulse, its leading D fall from the slow launch before the capturing
edge and its trailing D rise from the fast launch just after it. The hold it gives is 1.59 ps,
inside the knee of the D fall contour, which runs from about 25 ps down to -10 ps there. With
the CI job's library, the independent pair (91.59 ps setup, -24.40 ps hold) gives a least
period of 402.21 ps and the pick (113.21 ps setup at 1.59 ps hold) 423.82 ps. The direct run's
least period is 424.23 ps, and a run at 402.21 ps captures the wrong level, so the independent
pair passes a period the path cannot run at (see "Path runs").

## Path runs

`eptick verify paths [JOB] PATH...` runs each whole path of `tests/cases/paths/` on the kit's
plain netlists, one deck a path, and compares what the calculator predicts with what the path
does. The clocks are ideal ramps of the described slew, the capturing clock moves early by the
skew in max-delay runs and late in min-delay runs, and an ideal D makes the launching element
toggle every cycle (the two-phase loop toggles by itself from set starting levels). The deck
holds these runs, each over 6 cycles with windows 1 to 4 judged:

| run | kind | figure |
|---|---|---|
| the path's own period | max-delay | arrival at each capturing D for D rising and falling, and whether the path works |
| bisection on the period | max-delay | least period |
| bisection on the nonoverlap, at a period long enough that max-delay never limits | min-delay | least nonoverlap (two-phase only) |
| the period the contour pick predicts | max-delay | works, or misses (flip-flop paths with a contour pick) |
| the predicted least period | max-delay | works, or misses, with a chain's arrivals and the clock-to-Q of each later flip-flop (chains only) |
| the least periods of the contour pick and of the independent pair | max-delay | works or not, shown beside the bisection (paths with a side launch) |
| the period at which the first latch borrows exactly up to its bound | max-delay | works, or misses (mixed paths) |

A figure passes within 10 % of its direct value, a clock-to-Q within 5 % or 2 ps, whichever
is larger, and a single run passes when it works exactly where the predicted least period says
it should.

The ideal D of a flip-flop path changes exactly the launching flip-flop's setup before each
launching clock edge. The setup is the library's table for that D edge at the path's clock
slew and the D slew at which the calculator charged the flip-flop, and the D ramps have that
slew too. The flip-flop then captures at its point of least D-to-Q delay and launches `c`
late, as the calculator charges it, so the predicted arrivals and least period both carry the
charge (see "Path timing"). The prediction carries those D slews and setups, so the run and
the calculator agree on the slew whether the description gives a `d_slew` or the default
stands. The committed descriptions give none. A pulsed path's D still changes in the middle of
the low time.

A chain has a clock for each flip-flop, each moved by the skew from the one before, so every
segment's capture sees the skew from its own launch. Its data reach segment s first in window
s + 1, so a chain runs one cycle more for each segment after the first, and each segment is
judged from that window to the same last window (1 to 6, 2 to 6 and 3 to 6 for `ff_chain`).
At the path's own period the later flip-flops take their D long before their setup and launch
about `c` early, so a chain's arrivals come from its run at the predicted least period, where
each takes its D near its setup. That run also gives the clock-to-Q of each later flip-flop,
from its clock edge's 50 % point to its Q's output threshold, in the first judged window of
each Q edge, which is held to `tpcq + c` of that edge.

The clock-to-Q of a later flip-flop is held to `tpcq + c` of its Q edge only where the D edge
that becomes it comes at setup. The other edge comes with slack and launches somewhere between
`tcq0` and `tcq0 + c`, so it is held to that band, widened at each end by the same 5 % or 2 ps,
and the report calls it a band check. In the two-core CI run of 38b138d (reports "CI figures",
section "Paths"), `ff_chain` has D fall at setup at every later flip-flop. Its least period
came out at 344.98 ps against 349.46 ps predicted (+1.30 %), every stage stored its value at
the predicted least period, the second and third flip-flops' Q fall took 168.24 ps and 168.18
ps against 171.77 ps (`tcq0 + c`), and their Q rise 192.37 ps and 190.58 ps, inside the band
from 189.46 ps to 202.18 ps.

A mixed path has a clock for each element, on its phase, and runs one cycle more for each
period its data take to reach the last element. It works when, for the data of every judged
window, each segment's arrival comes after its launching element's edge and before its
capturing element closes (a latch) or samples (a flip-flop), and each capturing output holds
the launched level. Its arrivals at each element's D, from the first element's edge, come from
its run at its own period and are held to 10 %, as is its least period. One more single run at
the period where its first latch borrows exactly up to its bound must work. In the two-core CI
run of 38b138d, `mixed_section`'s arrivals came within 1.2 % and its least period within 0.72 %
(825.31 ps against 831.34 ps direct), and `mixed_phase2`'s within 2.7 % and 2.78 % (918.39 ps
against 893.52 ps). The run at `mixed_section`'s bound period fails and is listed
(`signoff/pending`).

A path with a side launch runs on a deck of its own, with the capturing clock late by the
capture delay in every run. The main launch's D changes exactly its setup before its
launching edge, so it launches `c` late as the max-delay row charges it. The side launch gives
the hold, whose row takes `tccq`, so its D changes half a period early and it launches at
`tcq0`. Every judged capture of the D pulse must take the pulse's level. The deck runs the
path's own period, a bisection on the period, and single runs at the pick's and at the
independent pair's least periods. The least period from the pick is held to 10 % of the
direct one, like every other least period, and the run at the path's own period must work.
The independent pair's period, the single runs at both periods, and the setup and hold of the
pulse the run measured are shown beside it and cannot fail the command, because they are there
to show how wrong the independent pair is. In the CI run of d3f8672, `ff_knee` took 1 deck and
15 transients. Its direct least period came out at 424.23 ps, against 423.82 ps from the pick
(-0.10 %) and 402.21 ps from the independent pair (-5.19 %). The runs at both predicted
periods captured the wrong level, the pick's by 0.41 ps.

The predictions come from the calculator on the library, contours and pushouts the build
wrote, or on the library `--lib FILE` names (then with no contours unless `--contours CSV` is
given too, and with the pushouts beside them or those `--pushouts CSV` names); `--predicted
FILE` takes them from a file, for trials. A flip-flop path's prediction there must give
`launch_d` (the D slews and setups), and a chain's also `clock_to_q` (each later flip-flop's
`tcq0`, `c` and which Q edges come from a D at setup). The report is
`build/reports/verify_paths.md`, and every missed figure is a `miss:verify_paths:PATH:FIGURE`
row in `build/reports/misses_verify_paths.txt`. A job lists the figures known to miss
(`path_misses`, each with its row in `signoff/pending`). The command fails on any other miss,
and on a listed figure of a path it ran that no longer misses.

## SDF

`eptick time` also writes, for each path it timed, `build/sdf/NAME.sdf` (SDF 3.0, time scale
from the Liberty's `time_unit`) with a gate-level netlist `NAME.v`, the clocks as `NAME.sdc`,
the arcs the timed path never uses as `NAME.offpath`, and the calculator's latest arrival at
the D of the `capture` instance as `NAME.arrival`. A chain names its flip-flops `launch`,
`flop2`, `flop3` and so on to `capture`, so its arrival file is that of the last segment. Each
`IOPATH` carries `(min::max)`, with `tccq` as the minimum of a clock-to-Q arc. A launching
flip-flop's clock-to-Q maximum is its charged clock-to-Q at setup, the table's delay of that Q
edge plus its `c`, so OpenSTA's latest arrival carries the charge, and `NAME.arrival` carries
it too. `TIMINGCHECK` gives `SETUP` and `HOLD` for each D edge at the pair the path is timed
with (the contour pick's where it was made). A side launch is a flip-flop `side1` with its own
input `side1_d`, driving the named pin, and a capture delay is the capturing clock pin's
latency in the `.sdc` (`set_clock_latency` on `capture/CLK`). The pick's hold of a D edge's pulse is filed under the other D edge, which ends the pulse. A mixed path's netlist has the ports `phi1`,
`phi2` and `d`, each element on the clock of its phase, and a latch's D-to-Q maximum is `tpdq +
c`. OpenSTA opens a latch on the edge of the element before it where both are on the same
phase, while the walk opens it a period later, so a mixed path with such a pair
(`mixed_section`) gets no SDF, and its report says why. `make sdfcheck` has OpenSTA read each
set (`tcl/sdf_check.tcl`), and fails on any warning or error, on an arc of the path that the
SDF leaves unannotated (OpenSTA would quietly take the Liberty's value), and on an arrival more
than 1 ps from the calculator's.

## Mapping

`make mapcheck` has Yosys synthesise `tests/cases/pipeline/pipeline.sv` onto the written
library with `yosys/map_pipeline.tcl`. The design has a register pipeline of rising-edge
flip-flops with a little logic between the stages, and a two-phase latch section whose latches
are open on `phi1`, `phi2` and `phi1` again. Nothing in it has a reset, because the CI library
has no reset flip-flop. It is SystemVerilog, read by `read_slang` with every frontend warning
turned on and made an error.

`dfflibmap` maps the flip-flops and latches from the library's `ff` and `latch` groups, so
`$_DFF_P_` becomes `dfxtp_1` and `$_DLATCH_P_` becomes `dlxtp_1`. ABC refuses a Liberty file
with fewer than three classes of logic function, and the CI library has two (the inverters and
`nand2_1`), so `abc -liberty` cannot map the logic. Instead `abc -g NAND` maps it onto NAND
gates and inverters, and `cellmatch` picks the library cells with the same truth tables for
them (`yosys/gates.v` describes the two gates). A library cell whose `function` is wrong is
therefore never picked.

The script prints the number of instances of each cell. It fails on any Yosys warning, on a
cell that the library lacks or that Yosys left as one of its own internal cells, and on an
instance whose pins its library cell does not have. It also fails when the numbers of
flip-flops and latches differ from the ones the top module asks for in its `flip_flops` and
`latches` attributes, which catches a flip-flop mapped to a latch and a latch that was lost.
`EPTICK_DESIGN` names another design, whose top module must be named like its file.
`tests/cases/pipeline/nokit_reset.sv`, a flip-flop with an asynchronous reset, must fail, and
`tests/map_pipeline.rs` runs it together with planted faults in the design and the library.

## Kit errors

`eptick report` reads signoff's `report.json` and its reference table,
`models/reference.tt.csv`, from `build/signoff/eptick/` (`--signoff DIR` names another folder)
and writes `build/reports/kit_errors.md`. `make check` runs it after signoff. The report opens
with signoff's two kit medians, `kit_median_error_tt_plain_pct` and
`kit_median_error_tt_constraints_pct`, printed as the text of the numbers in `report.json`.
They are signoff's own figures, and nothing in the project works them out again.

The rest of the report is in our own terms. The reference table has a row for every entry of
our tables that signoff compared with the kit's, with both values. Each row falls in one
class, and the class sets how its error is taken:

| class | rows | error | bin |
|---|---|---|---|
| combinational delay | `cell_rise` and `cell_fall` of `combinational` arcs, but for a latch's D to Q | per cent | 10 % |
| clock-to-Q | `cell_rise` and `cell_fall` of `rising_edge` and `falling_edge` arcs, the latch's GATE to Q among them | per cent | 10 % |
| latch D-to-Q | `cell_rise` and `cell_fall` of a latch's `combinational` arc from its data input | per cent | 10 % |
| transition | `rise_transition` and `fall_transition` of every arc | per cent | 10 % |
| setup, hold, recovery, removal | `rise_constraint` and `fall_constraint` of the `setup_*`, `hold_*`, `recovery_*` and `removal_*` arcs | ps | 10 ps |
| minimum pulse width | `rise_constraint` and `fall_constraint` of the `min_pulse_width` arcs | ps | 10 ps |

A delay or slew error is `|ours - kit|` as a per cent of `|kit|`. A constraint error is
`|ours - kit|` in picoseconds, because a kit hold near zero would turn a few picoseconds into
thousands of per cent. No floor is put under the kit's value, so a kit delay or slew of 0
fails the command.

Whether a cell is a latch, and which input is its data, is read from its description in
`cells/`, and the arc of a row must be one that the description lists with that table. For
each class and cell the report gives the count, the median, the 90th percentile, the largest
error with its arc, table and index, the number of entries where we are above the kit, and a
histogram of 11 bins whose last one is open (100 % and over, or 100 ps and over). A class with
no rows is written as such, which is the case for recovery and removal until `dfrtp_4` is
characterised.

A missing file, a missing figure or one that is not a number, a row that does not parse, an
unknown timing type or table, a kit zero in a delay or slew row and a cell without a
description all fail the command. The committed "Kit errors by arc class" is its report in
the CI run that "CI figures" names.

## What the project needs on the machine

| tool | used for |
|---|---|
| ngspice 45 | every measurement |
| the SkyWater PDK in `$PDK_ROOT` (default `/opt/pdk`) | `sky130A` netlists, models, Liberty header and LEF |
| Rust (cargo) | the characteriser |
| OpenSTA (`sta`) and Yosys | the read and mapping checks on the written library |
| `signoff` | the project's sign-off |

The sign-off is `signoff run signoff/eptick.toml`. Only a last line of `SIGNOFF PASS` is
signed off, so `make signoff` passes only when signoff exits with status 0 and the first two
words of its last line are `SIGNOFF PASS`, and otherwise prints the reason with the exit
status. `SIGNOFF OPEN` means that everything that
failed stands on `signoff/pending`, the list of the specification's rows, cells and faults
that are not built yet, which CI prints together with the listed misses and the parts left
out of the library.

A cell is written whole or not at all. When one of its arcs is left out, or was never
characterised, the cell stays out of both Liberty files and `contours.csv`, and signoff's
`liberty` item `CELL/tt/present` fails for it, so that item stands on the list beside the
cell's `left_out:cell` row. The rows of misses and left-out parts name the cell in the third
field of the key, as in `left_out:arc:sky130_fd_sc_hd__inv_1:A-Y` or
`miss:setup_fit:sky130_fd_sc_hd__dfxtp_1:fall:10p:10p`.

`make pending` runs `eptick pending`, which prints the list and fails when:

- one of signoff's accuracy checks (arcs, reference, goals), a kit median or a `verify` row
  stands on it
- a row gives no reason, or a miss or left-out key is garbled
- a listed miss or left-out part names a cell that a written library holds, or a left-out
  contour is still in `contours.csv` or the contour library (a `miss:pushout_law` row is the
  one miss that stays with its cell, see "Pushout fit of the setup searches")
- a `liberty` row of this build's own signoff configuration (`eptick:` for CI's, `default:` for the default job's) names a cell that the main library holds
- the listed misses and left-out parts differ from the ones in this build's misses files

## Layout

| folder | contents |
|---|---|
| `src/` | the crate: `kit`, `netlist`, `cell`, `spice`, `characterise`, `contour`, `liberty`, `table`, `ring`, `calc`, `verify`, `second`, `job`, `output`, `pending`, `report` |
| `templates/` | SPICE deck templates |
| `cells/` | cell descriptions: function, pins and every arc in Liberty's names |
| `jobs/` | what to characterise (`ci.toml` is the fixed CI sample) |
| `tcl/`, `yosys/` | the OpenSTA and Yosys read checks, and the mapping check |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `lib/` | the CI library as committed, which signoff holds to the one CI builds |
| `tests/` | integration tests, `tests/cases/` (inputs we write, the rings and the pipeline among them) and `tests/faults/` (deliberate test bugs) |
| `doc/` | the design review table |
| `reports/` | short reports of CI runs |
