Design review
=============

The plan was read by reviewers who each hunted one kind of failure: ordinary operation,
limits and errors, and budgets. Each finding below was checked against the plan and the kit
and the plan was changed. The table gives the failing case, its severity, the fix, and the
test or run that now covers it. A finding whose part is not built yet says so, and that part
stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``dfxtp_1`` setup at (10 ps, 10 ps): the failing end of a bracket does not capture,
       its ``meas`` fails, and the runner dropped the whole cell. An ngspice abort read the
       other way would have steered a search without notice.
     - high
     - Every transient echoes an outcome (captured, kept, unresolved, disturbed) computed
       from measurements that always exist. Only an ngspice error, a missing line or an
       unparsable value fails a deck.
     - Unit tests ``each_outcome_is_read``, ``missing_outcome_line_fails``,
       ``garbled_values_fail`` and ``ngspice_error_fails_but_empty_measure_does_not`` in
       ``src/spice/mod.rs``. The CI run of ``jobs/ci.toml`` runs the search decks on
       ``dfxtp_1`` at all nine slew pairs.
   * - R2
     - Contour of ``dfxtp_1``: near the setup end the tracer stepped ``s`` and bisected
       ``h``, where ``tcq`` hardly depends on ``h``, so 0.1 ps of noise moved ``h`` by 5 ps.
     - high
     - Each branch bisects the variable that ``tcq`` is sensitive to, switching where
       ``dh/ds`` passes -1.
     - The tracer steps ``h`` and bisects ``s`` until the slope passes -1, then steps ``s``
       and bisects ``h`` (``templates/flop_contour.sp``). ``eptick verify contour`` searches
       every arc-length midpoint and two seeded points of each CI contour in the variable
       that is sensitive there, on both branches. The tracer's own logic is run in ngspice on
       an analytic contour (``branches_switch_where_the_slope_passes_minus_one_in_both_orders``,
       ``an_unpredictable_knee_falls_back_to_the_wide_bracket``,
       ``the_tracer_stops_at_its_point_limit_with_the_hold_end``,
       ``the_trace_ends_where_hold_meets_its_asymptote`` in ``src/characterise/trace.rs``),
       and ``monotone_fix_only_asks_more`` in the same file covers the monotone fix of the
       visited points.
   * - R3
     - The CI flip-flop path has D slews of 13 to 24 ps while CI traced one contour at
       (500 ps, 500 ps), so the contour pick would read a contour far from the path.
     - high
     - Contours and constraints are interpolated across traced slew pairs, lookups outside
       them are named errors, the constraint grid gains slew points where interpolation
       misses by more than 2.5 ps, and CI traces the pairs that bracket its paths' slews.
     - Lookups outside the index or the traced slews are named errors
       (``points_past_each_end_fail`` in ``src/table.rs``, ``lookups_past_each_end_fail`` in
       ``src/contour/model.rs``), contours are interpolated across traced slew pairs
       (``two_by_two_grid_off_both_axes``, ``three_by_three_grid_in_last_intervals``), and
       ``eptick verify contour`` checks the contour interpolated at a data slew between the
       traced ones. The constraint grid gains slew points where interpolation misses by more
       than 2.5 ps (P5 below), and its tables are tested at seeded and fixed slew pairs in CI.
       ``eptick verify contour`` also times the CI flip-flop paths (``contours.paths`` of the
       job) on the written library and checks each contour interpolated at the clock and D
       slews the path presents to its capturing flop, which is where the contour pick reads
       it.
   * - R4
     - Test points were the grid-cell centres that had driven refinement, so the check
       could not fail.
     - high
     - Test points are drawn after the grid is final, one at a seeded position inside each
       final grid cell, never at a refinement point.
     - ``test_points_lie_inside_cells_and_off_every_refinement_point`` in
       ``src/characterise/nldm.rs``, and ``eptick verify clock-to-q``, which runs the seeded
       points of every clock-to-Q and latch D-to-Q arc on the kit netlist in CI.
   * - R5
     - The planted nonoverlap fault changes only the two-phase min-delay slack, which
       ``eptick verify paths`` did not compare.
     - medium
     - The fault's catcher is its hand-worked unit test, and ``eptick verify paths`` gains
       a two-phase min-delay row.
     - The two-phase min-delay row of ``eptick verify paths``: a bisection on the nonoverlap
       of the whole loop at the transistor level, against the nonoverlap at which the
       calculator's min-delay row has no slack, solved from that row itself. The
       ``nonoverlap_sign`` fault is planted twice in signoff's faults check, once against
       ``nonoverlap_is_subtracted_in_the_two_phase_hold_row`` in ``src/calc/search.rs`` and
       once (``nonoverlap_sign_paths``) against the two-phase path's own run.
   * - R6
     - ``dlxtp_1`` setup: while GATE is high ``tcq`` falls with slope exactly -1, so a slope
       test reads only noise.
     - high
     - Latches use the plateau ``tpdq`` as reference, with ``c`` = 10 % of ``tpdq``.
     - ``src/characterise/latch.rs`` with ``templates/latch_edge.sp``, run on ``dlxtp_1`` at
       the nine slew pairs in CI, and ``eptick second``, which runs the latch just either
       side of its setup and its hold. The latch contour uses the same tracer with the
       latch's pass test; ``setup_is_the_plateau_edge_whatever_the_noise`` in
       ``src/characterise/latch.rs`` holds the rule on a plateau with ripple.
   * - R7
     - Generic arc rules give ``dfrtp_4`` a ``cell_rise`` on its clear arc, a removal test
       that needs a Q edge, and ``dlclkp_2`` a ``rising_edge`` CLK to GCLK arc.
     - high
     - Each cell description lists its arcs, types, senses, tables and pass tests, and a
       unit test holds the list against the kit's Liberty for that cell.
     - ``descriptions_match_kit_arcs``, ``wrong_sense_fails``, ``missing_table_fails``,
       ``unlisted_kit_arc_fails`` and ``arc_absent_from_kit_fails`` in
       ``tests/cell_arcs.rs``, and signoff's liberty and logic checks on each written cell.
       The cells with the examples of the finding (``dfrtp_4``, ``dlclkp_2``) are not built
       yet.
   * - R8
     - CI on 2 cores: with a slope bisection and 12-step searches the ngspice work alone
       took 35 to 39 minutes.
     - high
     - Setup finds ``tm`` by bisection and then minimises ``tdq`` at one transient a step.
       Every command prints its deck and transient counts.
     - The counts printed by ``eptick run jobs/ci.toml`` in CI and in "CI figures".
       Brackets are predicted from the measured corners around each new slew pair (A1 below),
       and a bisection halves its bracket before it runs any end, so a predicted bracket that
       holds the boundary costs its halvings alone (``a_predicted_bracket_that_holds_the_boundary_runs_no_end``
       and the other bisection tests in ``src/characterise/search.rs``).
       ``make bench`` times the sample on two cores; it is a benchmark, not a gate.
   * - R9
     - The master-gate fault pointed the whole CI job at a new netlist, so every deck missed
       the cache.
     - high
     - The fault's build characterises only what its check reads. Jobs take ``netlists``
       and ``only`` for that.
     - The ``long_master_gate`` fault: its build writes the long-gate copy, characterises
       only the ``dfxtp_1`` contours at one slew pair from it, and ``eptick verify contour``
       on the kit netlist must fail. Signoff's faults check plants it on every run.
   * - R10
     - The full library with every contour was about 13 CPU-hours.
     - medium
     - The release runs on the 8-core machine and resumes from the cache.
     - Not built yet. ``jobs/release.toml`` does not exist.
   * - R11
     - NLDM refinement of ``inv_1`` ``cell_fall``: six centres of the last slew interval
       missed and the rule split both axes, breaking the 12-value cap.
     - medium
     - Only the axis whose edge midpoint shows the miss is split, and an arc whose axis is
       at its cap with a centre still missing is left out and listed with its error. The cap
       is now 16 (P4 below).
     - ``a_miss_along_slew_splits_only_slew``, ``a_miss_along_load_splits_only_load``,
       ``a_miss_just_past_half_the_bound_splits``,
       ``an_axis_just_past_the_cap_leaves_the_arc_out`` and
       ``a_round_splits_the_worst_interval_of_each_axis`` in ``src/characterise/nldm.rs``.
       In CI the ``inv_1``, ``nand2_1`` and ``inv_4`` arcs pass within the cap.

Repairs of the written libraries
--------------------------------

A CI run on a clean clone of c6a2224 and a read of the code found the written libraries out of
step with the specification's rules. Each finding below was mended; the table gives the test
or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - Id
     - Failing case
     - Fix and what covers it
   * - P1
     - Constraint tables that missed direct searches at seeded slew pairs were written in
       both libraries while their rows stood on ``signoff/pending``, and the pending check
       never read what the libraries hold.
     - ``eptick pending`` reads both written libraries and ``contours.csv`` and fails on a
       miss or left-out row of a cell they hold, on an accuracy row, on a garbled row and on
       rows that differ from this build's misses. ``eptick verify contour`` gates the
       constraint-table figures with the contour figures. Unit tests in ``src/pending.rs``
       and the tests of ``tests/pending_check.rs`` (``a_miss_of_a_written_arc_fails``,
       ``a_left_out_arc_of_an_absent_cell_passes``, ``a_left_out_cell_that_is_written_fails``,
       ``a_garbled_row_fails``, ``an_accuracy_row_fails``, ``a_stale_row_fails``,
       ``an_unlisted_miss_fails``, ``contour_rows_pass_when_absent_and_fail_when_present``,
       ``a_missing_or_garbled_file_fails``); ``make pending`` in CI.
   * - P2
     - A cell whose arcs were left out was still written, with a function and no timing
       group, so Yosys mapped to it and OpenSTA dropped every path through it.
     - A cell with any arc left out, or with an arc of its description missing, is left out
       of both Liberty files and ``contours.csv`` and listed as ``left_out:cell``; the writer
       refuses such a cell. ``one_arc_left_out_takes_the_cell``,
       ``a_cell_with_every_arc_is_written``, ``a_cell_short_of_an_arc_is_left_out`` and
       ``misses_name_each_cell_left_out`` in ``src/output.rs``;
       ``a_cell_short_of_an_arc_is_refused`` in ``tests/liberty_write.rs``.
   * - P3
     - ``left_out:contour`` rows were written for every contour the job names, passed or
       not, and a failed search counted as 0 ps.
     - A row is written only for a contour with a measured miss or a failed search, and a
       failed search is reported as failed. ``left_out_rows_only_from_measured_misses_and_failed_searches``
       in ``src/verify/mod.rs``.
   * - P4
     - NLDM refinement of ``inv_1`` spent its splits on intervals ranked by edge error while
       the centre that missed sat in the slowest slew interval.
     - Splits follow the worst centre, and the cap is 16 values an axis.
       ``the_next_slew_split_goes_to_the_worst_centre_not_the_worst_edge``,
       ``of_two_missing_centres_the_worse_is_split_in_both_orders``,
       ``a_tie_splits_the_lower_interval`` and ``an_axis_just_past_the_cap_leaves_the_arc_out``
       in ``src/characterise/nldm.rs``; ``inv_1`` and ``nand2_1`` in the CI run.
   * - P5
     - The least D-to-Q point is flat, so scatter of clock-to-Q moves the setup, and the
       constraint grid had no refinement and no cap.
     - Setup is the vertex of a least-squares parabola through the points about the least
       point (three about a predicted one), and the grid is refined to at most the job's cap
       (9 values an axis in CI, 13 in the default job) with predicted brackets
       and tested at seeded pairs drawn after it is final. Unit tests in
       ``src/characterise/constraint.rs`` (``the_vertex_of_a_noisy_bracket_lies_near_the_least_point``,
       ``a_vertex_that_is_no_least_point_fails``), ``src/characterise/refine.rs``,
       ``src/characterise/constraint_grid.rs`` and ``src/characterise/search.rs``; the
       repeatability line and the constraint grids in the CI run's characterisation report.
   * - P6
     - Wording: pending rows called a whole difference "over the bound", the contour
       library's header described its ids unlike the code, and the CI report said the
       clock-to-Q verify ran points that the cache answered.
     - Reworded in ``signoff/pending``, ``src/output.rs`` and "CI figures".

Amendment review
----------------

The amendment that raised the NLDM cap to 16 and made a refined constraint grid a condition
for writing any constraint arc was read once more against the budgets and limits.

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - Id
     - Failing case
     - Fix and what covers it
   * - A1
     - Refining both constraint grids in CI breaks a 3,000-transient budget and could reach
       the 60-minute limit.
     - Brackets are predicted from the corners of the grid cell around each new pair, a deck
       carries three pairs, and the CI job's cap is 9 values an axis. A predicted bracket is 8 ps
       wide at least, its ends are run only where the halving never reached their side, and
       one that misses is widened four times each time. The hold search steps by false
       position, the vertex stencil about a predicted least point has three points, and pairs
       of one clock slew share their reference runs. CI now holds the sample to the budget
       of the second amendment by count (B1). ``predictions_are_bilinear_in_the_corners_off_the_grid_and_in_the_last_interval``,
       ``a_wide_spread_widens_the_bracket`` and ``pairs_of_one_clock_slew_share_the_reference_run``
       in ``src/characterise/``; the counts of the CI run in "CI figures". A ``dfxtp_1`` pair
       still costs more than the 24 transients of the budget table, and that row stands on
       the pending list.
   * - A2
     - The NLDM budget counted points, not transients.
     - Every command prints decks and transients; "CI figures" gives them by part.
   * - A3
     - The flat least D-to-Q point let scatter move the setup.
     - The vertex fit of P5, and the repeatability line of the report (one point run again
       with the whole stimulus 0.37 of the step later). A shifted rerun repeats to rounding
       because ngspice steps from every stimulus corner, so it cannot show the scatter of
       clock-to-Q along ``s``; a sweep of ``s`` at a 2 ps step,
       by scratch decks that the project does not keep, put that scatter at 0.002 ps to 0.03 ps. Unit tests in
       ``src/characterise/repeat.rs``.
   * - A4
     - A raised cap alone could end in the same miss at 16.
     - The worst-centre order of P4.
   * - A5
     - The release estimate assumed 3 by 3 constraint grids.
     - Not built yet: ``jobs/release.toml`` does not exist and stands on the pending list.

Second review
-------------

A second reading of the plan gave three more cases. Each holds for the plan. S1 and S2 are
built, with what covers them in the last column, and S3 waits for its cell on the pending list
with its rule.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Case
     - Failing case
     - Rule, and what covers it
   * - S1
     - A flip-flop captured at its setup launches ``c`` late, because its clock-to-Q there is
       ``tcq0 + c``. The max-delay row adds setup to the ``tpcq`` table, which has no
       pushout, so a chain of zero-slack stages drifts towards ``tm``. Our own setup decks
       show the effect, with ``c`` between 1 ps and 21 ps on ``dfxtp_1``.
     - The calculator charges each launching flip-flop ``tpcq + c`` in every flip-flop
       max-delay row and in the SDF's ``IOPATH`` maximum, and the Liberty keeps ``tcq0``.
       The review's own numbers (tau = 10 ps, c = 5 ps, three stages at zero slack by the
       uncharged row) are the unit test
       ``zero_slack_stages_captured_at_setup_launch_c_late_and_drift_towards_tm``: each
       charged row shows -5 ps and the least period rises by 5 ps. ``ff_chain``, three
       ``dfxtp_1`` stages whose worse D edge reaches every later flip-flop at setup, is run
       whole at the predicted least period, where every stage must store its value and
       each later clock-to-Q must match ``tpcq + c``. The ``drop_charge`` fault in
       signoff's faults check removes the charge, and that run catches it.
   * - S2
     - Paths from flip-flops through the two-phase latch section to a flip-flop fit neither
       row of the table of inequalities, and time borrowed at a latch is not carried to the
       capturing flip-flop.
     - A mixed path is walked element by element. A flip-flop launches at its edge plus
       ``tpcq + c``, a latch at the later of its opening plus GATE-to-Q and its D arrival
       plus D-to-Q, a capturing flip-flop is checked against its own edge less setup with no
       borrowing, and every element checks its hold. The review's own numbers are the unit
       test ``the_reviewed_path_fails_at_its_capturing_flip_flop`` (slack -500 ps, where the
       two-phase row passes). ``mixed_section`` (a flip-flop, two latches, a flip-flop, the
       first latch borrowing) and ``mixed_phase2`` (the review's shape) are run whole, their
       arrivals and least periods held to 10 %.
   * - S3
     - ``dlclkp_2`` setup for GATE falling and hold for GATE rising: the right result is
       that GCLK stays low, which the flip-flop rule counts as ``kept`` and so as a fail,
       while a late GATE gives a short GCLK pulse that can count as ``captured``.
     - Those two constraints pass on ``kept``, with GCLK within 10 % of vdd of ground for
       the whole CLK high phase, and are found by bisection on that outcome without
       pushout.

Second amendment review
-----------------------

After the second review the plan gave the default job the kit's whole grid with its own cap,
fitted the CI sample to two cores, gave each of the four remaining cells its pass tests, and
took the two calculator cases of that review (S1 and S2) into the design. The amended plan
was read once more against operation, limits and budgets, which gave five cases. Each held and
the plan was changed. Where the part is not built yet, the row names the open issue that will
build it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 60

   * - Id
     - Failing case
     - Fix and what covers it
   * - B1
     - The CI sample stood at 11,897 of its 12,000 transients and could not take the four
       remaining cells. Their eight constrained pins and five delay arcs bring it to about
       12,900 transients at the budget's rates (24 a constraint pair, 4 a contour point) and
       to about 15,400 at the 34 a pair we measure today, and nothing in CI would stop it.
     - The whole CI run took 61 minutes pinned to two cores on a clean clone of 4c9a7c4,
       against a CI limit of 120 minutes. The budget is restated from that run as 16,000
       transients and 200 decks for the sample, 3,000 transients for the direct checks and
       100 minutes for the whole run on two cores, and the four cells will enter the sample
       on a narrow domain (10 ps to 100 ps on both slew axes). CI fails when the sample
       passes its count budget: ``eptick run`` holds its own decks and transients to the
       job's ``[budget]``, and ``eptick budget`` the direct checks' transients. The unit
       tests ``the_characterisation_at_and_just_past_its_budget`` and
       ``the_direct_sum_at_and_just_past_its_budget`` in ``src/budget.rs``, and
       ``a_bad_budget_names_the_file_and_key`` in ``src/job.rs``, show it. The two-core time
       of the whole run is in "CI figures", section "Characterisation".
   * - B2
     - The DE falling hold of ``edfxtp_1`` and the GATE falling hold of ``dlclkp_2`` pass on
       ``captured``, but their own setups pass on ``kept``, so no least ``tdq`` point gives
       them a ``c``. The holds of the SCE pin of ``sdfxtp_1`` took ``c`` from a setup that
       stores the other input.
     - ``c`` belongs to a pulse, that is to a stored value. It is found on the captured setup
       of the pulse's leading edge and used for the hold of its trailing edge and for its
       contour. Not built yet. The cells' constraint searches and ``eptick verify contour``
       at unseen points will cover it, built by "edfxtp_1 and sdfxtp_1" and "dlclkp_2: the
       clock gate".
   * - B3
     - The element-by-element walk charged a latch launched by its D with ``tpdq``, while a
       latch at its borrow bound takes ``tpdq + c`` by its own setup rule. A mixed path at
       its least period was therefore reported passing 0.1 ``tpdq`` short.
     - The end of the latch's plateau is not measured, so the walk charges ``tpdq + c`` to
       every pass through a latch, an upper bound (unit test
       ``a_latch_at_its_bound_is_charged_tpdq_plus_c``). The direct run of ``mixed_section``
       at the period where its first latch borrows up to its bound fails, because D comes
       12 ps later than the calculator has it. That run stands on the pending list as a
       miss, and the plateau's measured end as a row of the plan not built.
   * - B4
     - The released library was never put through signoff. The CI sample's signoff sees no
       slew beyond the CI domain, and at a 1.5 ns clock slew the kit's setup and ngspice's
       differ in sign.
     - The default job ends with ``signoff run`` on its own library, and the verdict and kit
       medians go into the committed report of that run. Not built yet, because
       ``signoff/default.toml`` does not exist. It and the default job's report will be
       built by "The default job over the kit's whole grid".
   * - B5
     - ``eptick collect`` would store a remote node's log under the local cache key, so a
       node with another ngspice or another copy of the kit could put its results into the
       released library without notice.
     - Each deck echoes the ngspice version and the size and checksum of the model library it
       loaded, and ``collect`` refuses a log whose echo differs from its key. Not built yet,
       because ``eptick collect`` does not exist. A unit test of ``collect`` with a
       mismatched echo will cover it, built by "The released library: every contour on the
       slew grid, decks handed to an existing batch engine".
