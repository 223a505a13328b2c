Design review findings
======================

The architecture had a first review of ten findings before it was built, a second review of the
plan that raised four cases, a review of the changed plan with four more findings (R11 to R14),
a review of the second change (R15 to R19) and a review of the third change (R21 to R25).
The first release was then read and run against the specification, which gave the repairs A1 to
A8. Building recovery and removal gave the items B1 to B9, building the clock-path arcs gave C1 to
C7, a probe of bad inputs and interruptions gave the repairs E1 to E11, a probe of the clock
trees and the differences command gave the repairs F1 to F5, building setup and hold gave
G1 to G5, and the load axis of the clock gate's high width gave H1 and H2 at the end of this page. Each row names the failing case, its severity, the fix or the reason for none, and the test
or run that covers it. A finding whose part is not built yet names the step of the build order
and the row of ``signoff/pending`` that holds it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 15 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A planning probe set the flat top of the pulse and passed the falling write of
       sg13g2_dlhq_1 at typ and 18.6 ps at 20 ps, where the sign-off failed the cell at 47.29 ps.
     - Would have shipped widths one full ramp too small.
     - The width is the time between the 50 % crossings, and the stimulus builder measures every
       pulse it writes and refuses one that is off.
     - ``tests/test_stimulus.py`` (``test_built_pulse_measures_the_width_between_crossings``,
       ``test_width_is_not_the_flat_top``, ``test_pulse_whose_edges_differ_is_refused``,
       ``test_ngspice_plays_the_pulse_that_was_asked``), and in
       ``tests/test_second_simulation.py`` ``test_bench_agrees_with_the_signoff_pulse_case``
       (47.29 ps fails, 55.29 ps captures) and
       ``test_plain_latch_deck_fails_at_50_and_works_at_52_ps``.
   * - R2
     - The shipped typical removal of sg13g2_dfrbp_2 is -103 ps at the smallest slews, and a
       bracket of positive skews has two passing ends.
     - Blocks release 1.
     - A signed skew bracket from minus to plus the span (both full ramps and three nominal
       delays) with both ends simulated first, no floor, and negative values written as they are.
     - ``test_cold_bracket_finds_the_threshold`` and ``test_missed_prediction_widens_the_bracket``
       in ``tests/test_skew_search.py`` with a threshold of -37.3 ps,
       ``test_negative_skew_is_written_as_it_is`` in ``tests/test_liberty_writer.py``, the removal
       of sg13g2_dfrbp_2 in ``tests/test_second_simulation.py``
       (``test_removal_keeps_the_reset_at_the_written_skew_so_an_optimistic_table_fails`` and
       ``test_removal_captures_five_ps_smaller_so_a_swapped_sign_or_edge_fails``), and the proof of
       removal of sg13g2_dfrbp_2 in ``reports/proof.csv`` once ``make library`` writes it.
   * - R3
     - sg13g2_dfrbp_2 CLK high reads 203 ps at a 73 ps slew on a straight line from 18.6 ps to
       516 ps, where the cell needs 122 ps.
     - Blocks release 1.
     - Each pulse-width table has its own slew index with knee and midpoint points, refined until
       every interval holds the bound.
     - ``tests/test_characterise.py``, ``test_knee_point_keeps_the_floor_interval_exact`` in
       ``tests/test_tables.py``, and the proof with one unseen slew in every interval
       (``make library``, ``reports/proof.csv``).
   * - R4
     - With sg13g2_buf_4, sg13g2_slgcp_1, sg13g2_inv_2 and sg13g2_dfrbp_2 the report lists only
       the flop's CLK, never the clock gate's own.
     - Wrong verdicts, silently.
     - An extra OpenSTA run with CLK to GCLK disabled on every gate, and the correlator fails on a
       sink pin without a check.
     - ``tests/test_path_checks.py``: ``test_recorded_reports_give_one_row_per_check`` (the gate's
       CLK in tree mixed expected and taken from the disabled runs),
       ``test_tree_without_disabled_runs_fails``, ``test_gate_reported_with_clk_to_gclk_kept_fails``
       and ``test_sink_left_out_fails``, and the fixed trees at three corners in ``make test``.
   * - R5
     - A latency of 0.05 ns standing for 20 ps of jitter and 30 ps of uncertainty gave a
       recomputed slack of 0.8003 ns against OpenSTA's 0.8440 ns.
     - Blocks release 2.
     - Opening edge less the latency the correlator wrote, closing edge less the reconvergence
       line, and SPICE compared with the width before the latency.
     - Not built yet. Release 2 (issue 10), row ``release2:slack-recompute``.
   * - R6
     - A rebuilt psp103.osdi or an edited sg13g2_moslv_parm.lib changed no cache key.
     - Wrong numbers shipped.
     - The key covers every file ngspice opens, resolved through ``.lib`` and ``.include``, the
       ``.spiceinit`` and each OSDI file.
     - ``tests/test_cache.py`` (``test_nested_model_file_change_gives_new_key``,
       ``test_osdi_change_gives_new_key``, ``test_cell_edit_reruns_that_cell_only``).
   * - R7
     - The CI sample of both cells at three corners took 63 to 69 minutes on 2 cores.
     - Blocks landing on 2 cores.
     - The CI sample is sg13g2_dlhq_1 at three corners in three sessions, and the libraries are
       rewritten from the committed results.
     - ``make test``, with the CI step times on 8 and 2 cores in ``doc/method.md``.
   * - R8
     - A key on the kit's whole netlist would simulate every cell again for the long-inverter
       fault, about 10,000 transients.
     - Blocks landing.
     - Keys take the cell's own subcircuit, and the fault rebuilds sg13g2_dlhq_1 at typ only.
     - ``test_cell_edit_reruns_that_cell_only``, and the dlhq-long-inverter ``[[fault]]`` entry in
       ``signoff/degrade.toml``, whose build characterises sg13g2_dlhq_1 at typ only. Its time in
       a scratch sign-off run is in ``reports/faults.md``.
   * - R9
     - High and low widths of sg13g2_dfrbp_2 sit within 2 to 4 % at 18.6 ps, inside the 5 %
       bound, so a swap of the two passes a check at one grid point.
     - Blocks the fault gate.
     - The swap is planted where the results show the widths differ beyond the bound, or stays
       listed with the largest difference measured.
     - ``python -m degrade_correlator levels --cell sg13g2_dfrbp_2`` writes
       ``reports/levels-sg13g2_dfrbp_2.csv`` and names the point where high and low differ most,
       and the hl-swap-dfrbp_2 ``[[fault]]`` entry runs ``check-lib`` there with ``command`` and
       ``says``. ``reports/faults.md`` holds the point, the sign-off run that caught the swap and
       how to move the entry after new results.
   * - R10
     - Both bracket ends and nine steps make 11 trials for any bracket over 100 ps, and the
       longest session is about 1,070 transients.
     - Wasted work.
     - 11 trials for a cold search and about 7 from a neighbour's prediction, with the library
       timed by its longest session.
     - ``make bench``, with its figures in ``doc/method.md``.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 15 28 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The 1 ps slack check cancels jitter and uncertainty when the latency sits on the wrong
       edge of an inverted sink.
     - Wrong verdicts, silently.
     - The recomputation takes its terms from an extra OpenSTA run without the added latency.
     - Not built yet. Row ``release2:slack-recompute``.
   * - 2
     - A narrow low pulse on the clock gate's CLK lets a false GCLK pulse through while the gate
       is off, and GCLK is low again at the end of the window.
     - Wrong widths for the clock gate.
     - A trial fails when a quiet GCLK leaves its rail by more than 10 % of the swing after the
       tested edge (``glitch``). In the GCLK_quiet case GCLK falls with CLK and is judged from the
       time it first comes within 10 % of its low rail.
     - ``test_quiet_gclk_glitch_just_either_side_of_ten_percent``,
       ``test_gate_session_gives_the_glitch_at_the_failing_end`` and
       ``test_quiet_gclk_in_ngspice_fails_narrow_and_passes_wide`` in ``tests/test_gate_judge.py``.
   * - 3
     - CI never runs the path correlation, so a broken tree passes.
     - Blocks release 2.
     - CI times a fixed set of trees at three corners with OpenSTA and ngspice playback, failing
       on either path bound or a missing result.
     - The OpenSTA part runs in ``make test``: ``correlate`` times the three trees of
       ``trees.FIXED`` at three corners, fails on a missing or unexpected check, and the tables
       must equal ``reports/paths/``. The slack bound, the playback and the width bound are not
       built yet (rows ``release2:slack-recompute``, ``release2:path-spice`` and
       ``release2:verdicts``).
   * - 4
     - A capture at the edge of metastability still switches, only late, and passes.
     - Optimistic widths.
     - A trial fails when a switching output's delay from the launching edge exceeds the wide
       reference trial's by 10 % (``pushout``), in characterisation and proof alike.
     - ``test_pushout_just_either_side_of_ten_percent`` in ``tests/test_search.py`` and
       ``test_late_capture_fails_on_pushout_alone`` in ``tests/test_second_simulation.py``.
       Recovery judges the capture on pushout against its reference trial at the top of the
       bracket. The plain deck of ``tests/test_second_simulation.py`` judges it with the same 10 %
       in ``test_recovery_captures_at_the_written_skew_so_a_swapped_sign_or_edge_fails`` and
       ``test_recovery_misses_five_ps_smaller_so_a_pessimistic_table_fails``.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 15 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - Two sg13g2_dfrbp_2 and one sg13g2_dlhq_1 behind sg13g2_buf_4 at typ: the verbose report
       printed the f1/CLK high check alone, and ``-max_count 20`` printed all five.
     - Blocks release 2.
     - Every run asks for as many checks as the tree has, and the correlator compares the
       reported set of sink pins and levels with the set expected from the netlist and Liberty.
     - ``test_report_with_one_check_removed_fails`` in ``tests/test_path_checks.py`` on the
       recorded reports of ``tests/cases/paths/mixed/``, and ``-max_count`` at twice the expected
       checks in ``degrade_correlator/paths/correlate.py``.
   * - R12
     - The clock gate's CLK behind sg13g2_buf_4 at typ with 50 ps of latency on the rising edge
       only: the low check's closing edge moves out by the latency, 100 ps optimistic.
     - Wrong verdicts on the pin the users ask about.
     - Every configuration (latency on rise, on fall, none) runs again with CLK to GCLK disabled,
       six runs per tree and corner.
     - ``test_latency_on_the_closing_edge_fails`` in ``tests/test_path_checks.py`` swaps the
       rising and falling disabled runs of tree mixed, whose gate sits behind sg13g2_inv_2, and the
       reader fails because the opening arrival does not move by the latency. The 1 ps comparison
       of the recomputed slack follows in issue 10 (row ``release2:slack-recompute``).
   * - R13
     - sg13g2_dfrbp_2 CLK high at 516 ps passes at both ends, which the Search section made an
       error, and a quiet sg13g2_slgcp_1 case passes at any width.
     - Blocks release 1 as written. The built code already wrote ``input_swing``.
     - One rule: a passing full-swing end is ``input_swing``, a failing wide end is an error,
       and the reference trial must show the activity its case expects.
     - ``test_cell_that_works_at_the_full_swing_width_gets_it``,
       ``test_judged_output_that_is_never_driven_stops_the_nominal_run`` and
       ``test_second_output_that_is_never_driven_stops_the_reference_trial`` in
       ``tests/test_session.py``, and ``test_failing_wide_reference_is_an_error`` and
       ``test_full_swing_result_is_recorded_as_input_swing`` in ``tests/test_search.py``. The
       clock gate's quiet case is GCLK_quiet under a low CLK pulse, covered with case 2 of the
       second review. A high CLK pulse with the gate disabled is not searched, since the latch is
       closed through it and the case would pass at any width.
   * - R14
     - sg13g2_sdfbbp_1 with 40 saved vectors over 1,070 trials would hold 0.9 to 1.7 GB in one
       process.
     - A killed longest session.
     - Each trial's plot is destroyed once its measures are read, and only the judged nodes and
       the sources are saved.
     - ``make bench`` prints the peak resident size of each session, 68 MB at most for the two
       cells of the bench on commit 8fd6ff0 (figures in ``doc/method.md``).

Review of the second change
---------------------------

This review of the changed plan gave R15 to R19. R19 (the closing edge's slew) belongs to the
second part of step 6 of the build order and is not built yet (``release2:sta-checks``). The
rows below are those of step 5, the search's cost, and R16 of the first part of step 6.

.. list-table::
   :header-rows: 1
   :widths: 5 22 15 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R15
     - sg13g2_sdfbbp_1 at slow took 786 searches and 6,836 transients, 164 minutes, in the bench
       of cd788c3, and the committed probes missed their prediction by a median of 1.5 ps.
     - Blocks the cost step as written.
     - Secant steps on the log of the pushout excess with the Illinois weighting, started only
       where the passing end's delay is above its reference, a closing step one resolution from
       an end, brackets of 1 ps (skew) and 0.5 ps (width) around a prediction, and points of
       added lines predicted from their old neighbours plus their probes' misses. The figures
       against the targets are in the method note under "The search's cost".
     - ``make bench`` prints transients by kind and phase, the prediction errors and the longest
       session per corner beside cd788c3 (``test_bench.py``). Each kind of search on a recorded
       point in ``tests/test_search_cost.py``, the secant cases in ``tests/test_secant.py`` and
       the predictions in ``tests/test_skew_table.py``.
   * - R16
     - The CI sample and the long-inverter fault both characterise sg13g2_dlhq_1, and its two pairs
       of 2-D setup and hold tables add about 380 searches at typ to each.
     - Blocks landing.
     - Setup and hold run in a session of their own (``characterise --parts checks``, into
       ``CELL.checks.json``). The CI sample takes the pulse-width arc and the delay tables of
       sg13g2_dlhq_1 at three corners and the one table ``D_setup_rise`` at typ (``--arcs``), and
       ``write-lib`` takes the cell's other setup and hold tables from ``results/``. The fault
       rebuilds the constraint part of sg13g2_dlhq_1 at typ, which holds the GATE width alone.
     - The 2-core step times of ``.ci/run`` on the final commit in the method note ("The main job
       and CI on two cores"), ``test_named_arcs_narrow_the_checks_part`` and
       ``test_checks_part_writes_its_own_file`` in ``tests/test_characterise.py``.
   * - R17
     - A coarse maximum step moves the threshold: our study on sg13g2_sdfbbp_1 at typ moved RESET_B
       recovery from 74.28 ps at 5 ps to 73.12 ps at 10 ps and 70.05 ps at 20 ps.
     - Wrong values shipped.
     - No arc takes a coarser step or a shorter window. Every trial keeps the 5 ps step from its
       start to its end, and the proof too. A shorter quiet time before the tested edges also
       moved the threshold in the study, because the cell had not settled (see the method note).
     - The step study's table in the method note, and
       ``test_final_bracket_gives_the_same_outcome_at_a_one_ps_step`` in
       ``tests/test_search_cost.py``, which runs both ends of the final bracket of GATE high of
       sg13g2_dlhq_1 at slow again at a 1 ps step.
   * - R18
     - 0.25 % of the 2,769 ps cold bracket of RESET_B recovery of sg13g2_sdfbbp_1 at slow is 6.9 ps,
       above the 5 ps bound.
     - Wrong values possible.
     - A skew search stops at 0.5 ps at any bracket width, and the relative term applies to pulse
       widths only, as the built code already did.
     - ``test_skew_stop_rule_ends_at_half_a_ps_on_a_2769_ps_bracket`` in
       ``tests/test_secant.py``.

Review of the third change
--------------------------

This review of the plan for the second step on the search's cost, the trees and the correlator
gave R21 to R25. R24 was built with the repairs of the third review, as F1 below.

.. list-table::
   :header-rows: 1
   :widths: 5 22 15 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R21
     - In a pipe-mode session with a circuit loaded, ``snload`` does nothing and an error line
       ends the session. ``snload`` reads the circuit file again, and its snapshots never hash
       the same twice.
     - Blocks the snapshot route.
     - Both ways were measured on sg13g2_sdfbbp_1 at typ. Snapshots around a fresh parse moved the
       judged crossing by 0.15 to 0.24 ps, every node voltage given as ``.ic`` by less than the
       printed resolution of 0.001 ps, so resumed trials start from the voltages (method note,
       "The shared stretch"). The cache key holds the session's and the tail's decks and the
       round's commands, never the voltages.
     - ``test_resumed_trial_gives_its_full_run_outcome_and_crossing`` (within 0.2 ps, on RESET_B
       recovery of sg13g2_dfrbp_2 at typ) and ``test_a_changed_tail_or_stretch_simulates_again``
       in ``tests/test_stretch.py``.
   * - R22
     - The stretch ended at the bracket's widest end, so a skew search saved almost nothing.
     - The cost targets could not be met.
     - The stretch ends 20 ps before the earliest edge of the bracket actually searched, and a
       widening past it runs a new one. Trials that can close the bracket run in full, the other
       end is run again in full, and a full run that flips an end moves the bracket in full
       runs. The side-by-side bench is in the method note under "The search's cost, second step".
     - ``test_stretch_ends_before_both_edges_of_every_resumed_trial``,
       ``test_cold_bracket_spanning_both_signs_resumes_from_one_stretch``,
       ``test_widening_past_the_stretch_starts_a_new_one`` and
       ``test_full_run_that_flips_an_end_moves_the_bracket_in_full_runs`` (both senses) in
       ``tests/test_stretch.py``, and the side-by-side bench.
   * - R23
     - The refinement never probed inside a grid cell: SET_B recovery of sg13g2_sdfbbp_1 at typ
       missed the proof by 5.00 ps at (988.5 ps, 310.3 ps), on neither probed line.
     - Arcs leave the library.
     - Half the bound stays the tolerance, and each grid cell with an unsettled interval has a
       probe at its centre. A centre that misses adds one line through it, across the index whose
       edge middles miss more, as the delay grids do. A bump inside a cell that needs lines across
       both indexes still does not settle this way. Adding both lines settled it, but made round 4
       of sg13g2_dfrbpq_1 hold over 320 searches, so we went back to one line.
     - ``test_bend_inside_a_cell_of_a_recorded_table_adds_a_line_through_that_cell``,
       ``test_centre_adds_the_line_across_the_index_whose_middles_miss_more`` and
       ``test_session_rounds_refine_a_bend_that_only_the_centres_see`` in
       ``tests/test_skew_table.py``, and the proof of the skew tables remade with centres
       (sg13g2_dfrbp_2 and sg13g2_dfrbpq_1 at typ and fast, sg13g2_dllrq_1 at three corners).
       SET_B recovery of sg13g2_sdfbbp_1 at typ was not made again in the time we had, so its
       table stays that of cd788c3, which holds at its own unseen points.
   * - R24
     - CLK low of sg13g2_sdfbbp_1 left out at slow under a pending row switched off its sink's
       timing.
     - A check that cannot run passes.
     - Built as F1 below.
     - As F1.
   * - R25
     - Each value is the passing end of a 0.5 ps bracket, so a drift of 0.3 ps reads as 0 until
       it crosses a trial point, and the stop rule for the quiet time could not be decided.
     - An undecidable stop rule.
     - The quiet time is judged at one point per skew arc on brackets of 0.01 ps in full runs.
       On sg13g2_sdfbbp_1 at typ every arc moved by 0.22 to 0.31 ps per doubling from 2,193 ps
       to 40,000 ps, because nets between two transistors that are both off discharge through
       leakage, so no quiet time meets the rule. The quiet time stays at 2,193 ps and the table
       states what a longer hold costs.
     - ``reports/quiet.csv`` and its table in the method note, and ``tests/test_quiet.py`` for the
       choice, which refuses to choose here.

The settle window of three nominal delays is the lever that R17 allows only after a check. The
first round of each session runs both ends of the final brackets at the kit's smallest slew
again at a 1 ps step, in the short and the long window, and an arc that gives any other
outcome in the short window searches with the long one. ``test_window_check_runs_both_ends_again_in_both_windows``
and ``test_window_check_disagrees_when_the_long_window_changes_an_outcome`` in
``tests/test_stretch.py`` cover it. Run at a 1 ps step, the final bracket of GATE high, Q_rise,
of sg13g2_dlhq_1 at typ and 18.6 ps fails at both ends in both windows, where the 5 ps step passes
its upper end, so the step alone moves that threshold by up to a resolution, as the step study
of R17 found. The results file records this as ``as_searched`` beside each check.

Repairs after the first release
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 15 28 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - ``write-lib --results build/sample results`` skipped a missing first folder, so an empty
       sample passed ``[[rebuilt]]`` on the committed values.
     - A gate that could be got round.
     - Each ``--results`` entry is ``FOLDER`` or ``FOLDER:CELL,...``, and a missing folder or a
       missing cell and corner asked from it fails.
     - ``test_missing_results_folder_is_refused``,
       ``test_folder_lacking_a_cell_or_corner_is_refused`` and
       ``test_first_folder_holding_a_cell_gives_it`` in ``tests/test_command_line.py``.
   * - A2
     - The results reader took widths in reverse order, a width of 1e-9 ps written as 0, a width
       of 1e30 ps, a one-point table, cases that disagree with the written widths, and another
       corner's conditions.
     - Wrong numbers shipped.
     - Every width lies between the full-swing width of its slew and the wide reference trial,
       prints nonzero, and is the widest case's, on a strictly rising index that holds the kit's
       slews, and the conditions are the corner's. Errors name the user's file and field.
     - ``test_impossible_table_fails``, ``test_width_just_below_the_floor_fails``,
       ``test_width_just_above_the_reference_trial_fails``,
       ``test_binding_case_that_is_not_the_widest_fails_in_either_order``,
       ``test_results_of_another_corner_fail`` and ``test_committed_results_read`` in
       ``tests/test_liberty_writer.py``.
   * - A3
     - A proof row saying True with an error of 500 ps against an allowance of 4 ps kept the arc
       in the library.
     - A gate that could be got round.
     - The verdict, the allowance and the error are recomputed from the row's figures, and a
       zero allowance, a figure that is not finite or a row outside the plan is refused.
     - ``test_verdict_that_disagrees_with_the_error_fails``,
       ``test_allowance_other_than_the_specification_fails``, ``test_zero_allowance_fails``,
       ``test_figure_that_is_not_finite_fails`` and ``test_row_outside_the_plan_fails`` in
       ``tests/test_prove.py``.
   * - A4
     - A pending key ``*:*`` passed the accuracy check, which compared text while the writer
       matched wildcards, and a key could stand twice.
     - An accuracy gate could be waived.
     - A key that could match the name of an accuracy gate is an accuracy row, a key with a
       wildcard other than ``*`` is refused, and so is a key that appears twice.
     - ``test_overlap_is_the_same_in_either_order``,
       ``test_wildcard_key_that_could_cover_an_accuracy_gate_is_an_accuracy_row`` and
       ``test_key_that_appears_twice_is_an_error`` in ``tests/test_pending.py``.
   * - A5
     - ``write-lib`` over three corners wrote typ and slow and stopped on a bad fast file.
     - Half-written output.
     - Every library of one call is written into a temporary folder and moved in once all are
       written. The proof report and the characterised results are moved in the same way.
     - ``test_garbled_fast_results_write_no_library`` and
       ``test_failed_proof_keeps_the_old_report`` in ``tests/test_command_line.py``.
   * - A6
     - A cache entry cut short failed every later run with "no result line", and an entry edited
       in place put a D capacitance ten times too large into the Liberty.
     - Wrong numbers shipped.
     - Each entry carries the SHA-256 and length of its output. A mismatch or a short entry is
       named, discarded and simulated again.
     - ``test_entry_cut_short_is_simulated_again``,
       ``test_entry_edited_in_place_is_simulated_again`` and
       ``test_bad_entry_is_named_and_deleted`` in ``tests/test_cache.py``.
   * - A7
     - Every refusal was a traceback of 14 to 60 lines, a worker's error came wrapped in a second
       one, and ``--jobs -1`` or a relative PDK_ROOT gave a traceback too.
     - Users cannot tell what is wrong.
     - One line naming what was wrong and where, a non-zero exit, and the traceback behind
       ``--debug``.
     - ``tests/test_command_line.py`` (``test_bad_count_is_refused``,
       ``test_relative_pdk_root_is_refused``, ``test_characterise_without_ngspice_is_refused``,
       ``test_failed_ngspice_run_in_a_worker_is_refused``, ``test_debug_shows_the_traceback``).
   * - A8
     - Each refinement round started another ngspice process, four per job.
     - Departs from the specification.
     - One process per cell and corner in pipe mode, each round sent once the one before has been
       read, with each round cached by its deck and its commands.
     - ``test_rounds_share_one_process``, ``test_cached_rounds_start_no_process`` and
       ``test_round_after_a_cached_one_runs_alone`` in ``tests/test_session.py``, and
       ``make bench`` (one process and four rounds per job).

Repairs while building recovery and removal
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 15 28 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - ``skew.sp`` widened the bracket upward and set the next trial before it cut the upper end
       to the span, so a removal search with no reference trial could run outside the span and
       bisect from an end never simulated. With a prediction of 170 ps and a threshold of 182.3 ps,
       above a span of 182 ps, the search ended with status 1 instead of ``ends=fail``.
     - A search could end on a skew outside its span, or on one never simulated.
     - The deck cuts the upper end to the span before it sets the next trial.
     - ``test_no_trial_runs_outside_the_span`` and ``test_both_ends_failing_is_an_error`` in
       ``tests/test_skew_search.py``.
   * - B2
     - After a downward widening the deck ran the old lower end, which had already passed, a
       second time. With a prediction of 60 ps and a threshold of -37.3 ps it ran -33.6 ps twice.
     - Wasted work.
     - A flag marks an upper end known to pass, and the deck bisects at once.
     - ``test_widened_bracket_runs_no_skew_twice`` in ``tests/test_skew_search.py``.
   * - B3
     - ``search.py`` refused a final bracket that ends on an end of the span, with the threshold
       0.05 ps below the span, though both ends had been simulated.
     - Stops characterisation.
     - The reader takes both ends of the span as inside it.
     - ``test_threshold_just_inside_the_top_end_is_found`` and
       ``test_threshold_just_inside_the_bottom_end_is_found`` in ``tests/test_skew_search.py``.
   * - B4
     - The reader required a reference trial from a predicted removal search, which runs none. The
       first characterisation run of sg13g2_dfrbpq_1 at fast stopped with "a trial before the
       reference trial".
     - Stops characterisation.
     - The reader requires a reference trial only where a delay is compared.
     - The removal cases of ``test_predicted_search_is_read_back`` and
       ``test_threshold_just_inside_the_top_end_is_found`` in ``tests/test_skew_search.py``.
   * - B5
     - The capacitance deck changed several static inputs at the same instant between two
       measured states. On sg13g2_sdfbbp_1 SCD rose and SCE fell together at 958.83 ns, and
       ngspice stopped with a time step too small at all three corners, so the first bench ended
       there.
     - Stops characterisation of the scan flop.
     - Static inputs change one at a time, a ramp apart.
     - ``test_no_two_inputs_ramp_at_once`` in ``tests/test_capacitance.py``.
   * - B6
     - The results reader refused a recovery or removal value equal to the upper end of its span,
       which B3 made a value a search may write.
     - Stops ``write-lib`` on a valid table.
     - The reader takes +span as a passing end and refuses only -span and beyond either end.
     - ``test_skew_beyond_the_cold_bracket_fails`` in ``tests/test_liberty_writer.py``.
   * - B7
     - sg13g2_dllrq_1 RESET_B low is searched with GATE_N held high, but its arc had no ``when``,
       against the rule that ``when`` states the side inputs applied.
     - The library would claim the width for an open latch as well, where it was not measured.
     - The plan writes ``when`` GATE_N high.
     - ``test_latch_reset_arc_holds_its_closed_gate`` in ``tests/test_liberty_writer.py``.
   * - B8
     - The characteriser writes the unsettled intervals of a recovery or removal table per index,
       and the results reader wanted one list, so the first proof of the bench's results stopped
       with "unsettled is not a list".
     - Stops the proof and ``write-lib`` on every cell with recovery or removal.
     - The reader takes the per-index form and refuses any other.
     - The unsettled cases of ``test_impossible_skew_table_fails`` in
       ``tests/test_liberty_writer.py``.
   * - B9
     - The plan timed the longest session at 18 to 23 minutes on the kit's four-point grids. To
       hold 5 ps the recovery and removal tables of sg13g2_sdfbbp_1 grow to between 8 and 15 slews
       in each index, and its session at slow ran 786 searches in 164 minutes, peaking at
       100.5 MB against the plan's 100 MB.
     - ``make library`` takes close to three hours, set by one session; CI does not characterise
       this cell.
     - None built. Splitting a cell's tables across sessions would shorten it, and that changes
       the design, which first needs its own review.
     - The ``make bench`` table in ``doc/method.md``.

Building the clock-path arcs
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 15 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Writes 500 ps apart left Q of sg13g2_dfrbp_2 still rising under 600 fF when the tested CLK
       edge came, so ngspice found no 80 % crossing after the edge and the first delay run stopped.
     - Stops the characterisation at large loads, or with a smaller fault, times an edge from a
       rail not yet reached.
     - The writes are spaced from the pilot's delay and transition at the run's load, and each run
       refuses an output more than 5 % off its old rail before the edge.
     - ``test_writes_come_one_gap_apart_before_the_measured_edge`` and
       ``test_output_must_start_near_its_old_rail`` in ``tests/test_delay.py``.
   * - C2
     - At a 20 ps step ngspice read the 20.5 ps rising transition of Q of sg13g2_dfrbp_2 at typ,
       18.6 ps and 1 fF as 29.5 ps, and at 5 ps as 21.4 ps, because a crossing between samples is
       read on a straight line.
     - Transitions at small loads would be off by up to half.
     - The step is a twelfth of the output's transition at the run's load, and a transition that
       holds fewer than eight steps is an error.
     - ``test_transition_needs_its_count_of_steps`` in ``tests/test_delay.py`` and the second
       simulation of sg13g2_inv_2 in ``tests/test_delay_second_simulation.py``.
   * - C3
     - The delay reader took ``nan`` and ``inf`` as figures, which pass every comparison, and
       read a garbled probe number such as ``0.7`` as probe 0.
     - A failed measure could have been written as a table value.
     - Figures must be finite and a probe number whole, or the round is refused.
     - ``test_garbled_value_fails`` and ``test_garbled_probe_number_fails`` in
       ``tests/test_delay.py``.
   * - C4
     - On the kit's 7 by 7 grid the table of sg13g2_inv_2 at typ missed half of 5 % or 2 ps
       between points along both indexes, in a scratch run before the library run.
     - The sign-off checks one point between grid points and its help says the kit's grids are
       often too coarse.
     - Each table gains lines until its middles and centres hold half the bound. In that scratch
       run the table ended with 13 slews and 12 loads.
     - The delay rows of ``reports/proof.csv``.
   * - C5
     - The delay of a reset or set depends on the levels of CLK and D, which ``when`` leaves free,
       and the sign-off compares each table with the slowest side state its ``when`` allows. A
       first library chose that state from a pilot at the smallest slew alone, and the sign-off's
       ``arcs`` check on it failed RESET_B to Q of sg13g2_dfrbp_2 at typ: 689.5 ps in the table
       against 744.6 ps from CLK high and D low at 1263 ps and 129.6 fF, where the pilot had
       chosen CLK low.
     - An optimistic table on every reset arc whose slowest state changes with the slew.
     - The pilot also runs at the largest slew where a direction has more than one case, and the
       grid times every case that has the largest delay or transition somewhere, each table taking
       its largest at each point. The pilot's delays are kept in the results. The proof of that
       first library, whose direct runs time every state, missed the same way on nine reset and
       set arcs, the largest RESET_B to Q_N of sg13g2_dfrbp_2 at typ, 16.7 % short.
     - ``test_sizing_times_each_case_that_is_the_slowest_somewhere`` and
       ``test_sizing_times_the_case_with_the_widest_edge_too`` in ``tests/test_delay.py``,
       the delay rows of ``reports/proof.csv``, whose direct runs time every state, and the
       sign-off's ``arcs`` check.
   * - C6
     - The skew deck measured the constrained pin only on a rising edge, so a setup or hold of a
       falling GATE would have been bisected on the wrong edge.
     - Wrong fall_constraint tables of the clock gate.
     - The deck and the stimulus builder measure the pin's own edge, rising or falling.
     - ``test_gate_check_skew_is_taken_on_the_pins_own_edge`` in ``tests/test_stimulus.py``.
   * - C7
     - A pilot of every side state at 20 ns between edges cost the proof of sg13g2_dfrbp_2 four
       minutes for one point per arc.
     - Too slow for the CI sample.
     - A direct run against a written table takes its step and window from the table at its
       smallest slew, and times every side state at the point.
     - ``test_direct_delays_of_sg13g2_inv_2_against_tables_built_here`` in
       ``tests/test_prove.py``.

Repairs from the second review
------------------------------

A probe of 52 bad inputs and interruptions on 9f00441 found eleven holes, E1 to E11. We ran the
tests named below against the package of 9f00441, and each failed there, except two that show an
accepted case beside the refused ones, ``test_proof_lacking_an_arc_of_a_corner_not_written_is_taken``
and ``test_rows_that_differ_in_one_coordinate_read``. The stop test did not end on 9f00441,
because the two orphaned workers still held its pipes an hour later.

.. list-table::
   :header-rows: 1
   :widths: 5 22 15 28 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - A ``rise_transition`` table divided by 1000 (17 fs) or a ``fall_transition`` times 1000
       (14.9 ns) passed ``write-lib``, because the reader checked only that values are positive.
     - Wrong numbers shipped.
     - Each delay table is read back at the worst of its own points off the grid and must give
       the ``interpolated_ps`` stored there within 0.001 ps and lie within the proof's bound of
       ``direct_ps``. A transition below 2 ps, eight of the finest step a run takes, is refused.
     - ``test_delay_table_a_thousand_times_off_fails``,
       ``test_table_shifted_past_its_own_probe_fails``,
       ``test_probe_just_past_the_bound_of_the_table_fails``, ``test_garbled_delay_probe_fails``
       and ``test_transition_shorter_than_eight_finest_steps_fails`` in
       ``tests/test_liberty_writer.py``.
   * - E2
     - An extra load of 100,000 fF gave ``max_capacitance : 100``, and an extra pulse-width slew
       of 10 ns was written.
     - Wrong numbers shipped.
     - Every index point of a delay, pulse-width or skew table must lie inside the kit's index
       it starts from, since characterisation adds points inside it only.
     - ``test_pulse_width_slew_past_either_end_of_the_kits_fails``,
       ``test_skew_slew_past_the_kits_last_fails``,
       ``test_delay_load_past_the_kits_last_fails`` and
       ``test_max_capacitance_is_the_kits_last_load_and_no_arc_goes_past_it`` in
       ``tests/test_liberty_writer.py``.
   * - E3
     - The 8 by 8 removal table of sg13g2_dfrbp_2 RESET_B at typ with its two indexes swapped
       passed, and nine committed skew tables are square.
     - Wrong numbers shipped.
     - Each probe of a skew table must sit at a point or a middle of the axis it names and on the
       first or last line of the other axis, and the table must give back the probe's direct
       value at a point it added, or its interpolated value along its line, within 0.001 ps. A
       table without probes is refused.
     - ``test_square_skew_table_with_its_axes_swapped_fails`` (four committed tables, two of
       them on one index in both axes, whose values are transposed),
       ``test_probe_off_its_axis_fails``, ``test_added_probe_off_its_table_point_fails``,
       ``test_kept_probe_off_its_line_fails`` and ``test_kept_probe_past_the_skew_bound_fails``
       in ``tests/test_liberty_writer.py``.
   * - E4
     - ``write-lib --proof`` with a proof report that held its header only kept every arc and
       exited 0.
     - A gate that could be got round.
     - The proof report must hold a row for every arc of every cell at every corner being
       written, and the refusal names what it lacks.
     - ``test_header_only_proof_is_refused``, ``test_proof_lacking_one_arc_is_refused`` and
       ``test_proof_lacking_an_arc_of_a_corner_not_written_is_taken`` in
       ``tests/test_command_line.py``.
   * - E5
     - A repeated proof row, or two rows for one point, passed, and ``report`` counted 48 points
       for 33. A row whose ``error_pct`` was set to -48.5 (true +1.24) gave ``worst_pct
       -48.500`` in ``reports/histograms.csv``.
     - Wrong figures reported.
     - A row whose cell, corner, arc, table, slew, related slew and load stand on an earlier row
       is refused, and ``error_pct`` must be ``100 error_ps / direct_ps`` to the rounding of the
       three figures.
     - ``test_repeated_row_fails``, ``test_two_rows_for_one_point_fail``,
       ``test_rows_that_differ_in_one_coordinate_read``,
       ``test_error_pct_other_than_error_over_direct_fails`` and
       ``test_error_pct_of_a_small_delay_holds_the_rounding`` in ``tests/test_prove.py``, and
       ``test_proof_with_a_row_twice_draws_nothing`` in ``tests/test_report.py``.
   * - E6
     - A pending row ``arcs:*`` let ``write-lib`` leave out any missed arc, and
       ``degrade:liberty:*`` let ``write-lib`` and ``prove`` skip any missing results file, both
       with exit 0, and only a later step of ``make test`` looked for accuracy rows.
     - A gate that could be waived.
     - A row excuses a missed arc or a missing file only when its key names the cell, corner and
       arc itself, and ``write-lib`` and ``prove`` refuse a list that holds an accuracy row.
     - ``test_wildcard_or_other_row_excuses_no_missed_arc``,
       ``test_only_a_row_naming_the_cell_and_corner_leaves_a_cell_out`` and
       ``test_list_with_an_accuracy_row_is_refused`` in ``tests/test_pending.py``, and
       ``test_wildcard_row_excuses_no_missing_results`` and
       ``test_list_with_an_accuracy_row_stops_write_lib_and_prove`` in
       ``tests/test_command_line.py``.
   * - E7
     - ``check-lib`` lifted a GATE high table of sg13g2_dlhq_1 divided by 1000 to the full-swing
       width, read 1500 ps at a 900 ps slew and passed, where OpenSTA would time with 1.5 ps.
     - A check that could not fail on a table under the floor.
     - ``check-lib`` compares the table's own straight line between index points, as OpenSTA
       reads it, with no floor.
     - ``test_width_is_the_tables_own_line_with_no_floor`` and
       ``test_table_a_thousand_times_too_small_misses_at_900_ps`` (one direct search per case)
       in ``tests/test_library_check.py``.
   * - E8
     - ``levels`` took a 900 ps CLK low width and slow results relabelled typ, both refused by
       ``write-lib``, and printed the ``check-lib`` command that the hl-swap fault entry uses.
     - A fault entry placed on a wrong point.
     - ``levels`` reads each file through the results reader of ``write-lib``.
     - ``test_levels_refuse_results_that_write_lib_refuses`` in ``tests/test_library_check.py``.
   * - E9
     - With the slow library's target blocked, ``write-lib --corners typ slow`` exited 1 after
       replacing the typ library, and ``characterise`` replaced ``CELL.json`` when its
       ``.delay.json`` target was blocked.
     - Half-replaced output.
     - One move for all files of a call. A folder where a file goes is refused before any
       move, and a move that fails, or a stop during the moves, puts back every file it
       replaced and takes back every new one.
     - ``test_blocked_library_puts_back_none`` in ``tests/test_command_line.py``,
       ``test_blocked_target_moves_no_results_in`` and
       ``test_failed_second_move_puts_the_first_file_back`` in ``tests/test_characterise.py``,
       and the move tests of ``tests/test_files.py``.
   * - E10
     - After SIGTERM to ``characterise`` both pool workers and their ngspice sessions ran on for
       about 2.5 minutes under pid 1 and wrote into a staging folder that no later run removes,
       and Ctrl-C to the main process alone waited for the running sessions.
     - Runaway processes and litter.
     - Each worker leads its own process group, which its ngspice runs join. SIGTERM or SIGINT
       to the main process, or a failed job, kills every worker's group, removes the staging
       folder and prints one line, with exit status 128 and the signal's number.
     - ``test_stop_kills_the_workers_and_their_runs_and_leaves_the_results`` (SIGTERM to the
       main process, and SIGINT to its group as a terminal sends it) and
       ``test_a_failed_job_kills_the_job_still_running`` in ``tests/test_stops.py``.
   * - E11
     - The reference reader took a file cut mid-number and one with every row twice. A full
       disk printed "[Errno 27] File too large" without the file. Reports written through the
       whole-file writer were mode 0600. A cache entry filed under another key was read as a
       wrong search result. A read-only results folder was found only after all simulation.
       ``prove`` printed nothing for its whole run.
     - Unclear refusals and wrong numbers from a damaged cache.
     - The reference reader wants a last line with its end and each entry once. Every write
       names its file when it fails. The whole-file writer gives the mode of a plain write.
       Each cache entry's first line holds the key it was made for, and an entry under another
       key is named, discarded and simulated again. ``characterise`` writes a file into every
       corner folder of its results before any run. ``prove`` prints each job as it ends.
     - ``test_reference_cut_mid_number_is_an_error`` and
       ``test_reference_with_an_entry_twice_is_an_error`` in ``tests/test_report.py``,
       ``test_write_past_the_file_size_limit_names_the_file`` and
       ``test_whole_write_takes_the_mode_of_a_plain_write`` in ``tests/test_files.py``,
       ``test_entry_of_another_key_is_simulated_again`` in ``tests/test_cache.py``,
       ``test_results_folder_that_cannot_be_written_stops_before_any_run`` in
       ``tests/test_command_line.py`` and ``test_prove_prints_each_job_as_it_ends`` in
       ``tests/test_prove.py``.

Repairs from the third review
-----------------------------

A probe of 33 bad inputs and interruptions on e43938f found five holes, F1 to F5, in the newest
parts, ``correlate`` and ``differences``, and the smaller items of F6. We ran 52 of the tests
named below on a checkout of e43938f with the new test files and recorded reports. All failed or
stopped in their fixtures there but ``test_command_exits_zero_when_no_point_is_beyond``, which
shows the accepted case beside the refused ones. The manager-thread test failed there with
"cannot join thread before it is started". The outside-the-plan test came later and was not run
there.

.. list-table::
   :header-rows: 1
   :widths: 5 22 15 28 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - With the CLK pulse-width group of sg13g2_dfrbp_2 deleted from the typical library,
       ``correlate --corners typ`` exited 0 with 17 of 25 checks, because the checks it expects
       came from the library under test. R24 of the architecture's third review is the same case
       with a pending row: a left-out arc switched off its sink's timing.
     - A check that cannot run passes.
     - The expected checks come from the netlist and the pulse-width arcs of ``cells.py``. A
       check whose arc the library lacks fails the tree by name, unless ``signoff/pending`` names
       its cell, corner and arc exactly. Such a check is then timed from OpenSTA's pin arrivals,
       asked after the report, and its row carries no width, with the pending row in its note.
       Every reported check's arrivals must agree with the pin's own within 0.1 ps.
     - ``test_arc_the_library_lacks_fails_by_name``,
       ``test_only_an_exact_pending_row_excuses_a_missing_arc`` (wildcard, other corner and other
       level), ``test_missing_arc_under_an_exact_pending_row_is_timed_from_its_arrivals``,
       ``test_arrivals_within_the_printed_rounding_of_the_report``, ``test_garbled_arrivals_fail`` and
       ``test_missing_arrivals_fail`` in ``tests/test_path_checks.py``.
   * - F2
     - A library width of -0.143544 gave a row with a width of -73.8 ps and a slack of
       513.3 ps, and exit 0.
     - Wrong verdicts.
     - A reported required width below zero fails the run. The comparison of every width with
       our tables waits for the load-axis step (``release2:sta-checks`` in ``signoff/pending``).
     - ``test_negative_required_width_fails`` (0 passes, -0.1 ps fails) in
       ``tests/test_path_checks.py``.
   * - F3
     - ``differences`` with slow results placed under ``typ/`` printed 120 skew points beyond
       their allowance and exited 0.
     - A check that cannot fail.
     - Each file is read through the results reader of ``write-lib``, which checks its corner,
       and its ``cell`` must be the cell its name gives. A point beyond its allowance ends the
       command with a non-zero exit after the table is printed and written.
     - ``test_command_fails_on_a_point_beyond_after_printing_and_writing``,
       ``test_command_exits_zero_when_no_point_is_beyond``, ``test_results_of_another_corner_fail``
       and ``test_results_of_another_cell_fail`` in ``tests/test_differences.py``.
   * - F4
     - Results with no tables on both sides, or a ``pulse_width`` key renamed, printed no row and
       exited 0.
     - A check that cannot fail.
     - A side without tables, a table that one side lacks, a table of the cell's plan that both
       lack and a table that shares no point fail by name.
     - ``test_cell_without_tables_fails``, ``test_renamed_pulse_width_key_fails``,
       ``test_table_one_side_lacks_fails_by_name``,
       ``test_table_outside_the_plan_on_one_side_fails_by_name``,
       ``test_table_sharing_no_point_fails_by_name``
       and ``test_table_of_the_plan_that_both_sides_lack_fails`` in
       ``tests/test_differences.py``.
   * - F5
     - With the first copy of a table 5 ps off and an unchanged copy after it, ``differences``
       reported nothing beyond.
     - Wrong figures reported.
     - A repeated table fails by name.
     - ``test_repeated_width_table_fails`` and ``test_repeated_skew_table_fails`` in
       ``tests/test_differences.py``.
   * - F6
     - A nominal delay of 1e6 ps gave an allowance of 5,000 ps, NaN gave 0.25 ps and a string a
       TypeError, a list root or a null table an AttributeError, and negative widths and slews
       were compared. The cold allowance took the old side's first slew and nominal delay, so a
       verdict could change with the order. ``correlate --trees mixed mixed`` wrote every row
       twice. A hung ``sta`` hung ``correlate``. One SIGTERM in six ended with "cannot join
       thread before it is started".
     - Unclear refusals and wrong figures.
     - The results reader refuses the bad fields with the file named, and a nominal delay past
       the window a session measures it in. A point's allowance is the larger of those both sides
       give it. A repeated cell, corner or tree is refused in one line. An OpenSTA run that has
       not ended after 600 s fails with its run folder named. SIGINT and SIGTERM are held while
       a pool starts its threads and workers, and land once it has.
     - ``test_nominal_delay_that_no_session_writes_fails``, ``test_results_that_are_a_list_fail``,
       ``test_null_table_fails``, ``test_negative_width_fails``, ``test_negative_slew_fails``,
       ``test_first_slew_takes_the_larger_cold_allowance_of_either_side`` and
       ``test_table_lacking_the_lowest_slew_fails`` in ``tests/test_differences.py``,
       ``test_nominal_delay_past_its_measuring_window_fails`` in ``tests/test_liberty_writer.py``,
       ``test_repeated_tree_or_corner_is_refused``, ``test_correlate_refuses_a_repeated_corner``
       and ``test_hung_opensta_fails_with_its_run_folder`` in ``tests/test_path_checks.py``, and
       ``test_stop_while_the_pool_starts_its_manager_thread`` in ``tests/test_stops.py``.

Building setup and hold
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 15 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - OpenSTA 3.1 gives a ``min_pulse_width`` group its value only on a pin that another check of
       the cell relates to. On the libraries of 4843523 it required 0.00 ps, with no warning, on
       GATE of sg13g2_dlhq_1 and on CLK of sg13g2_slgcp_1 (high and low) at all three corners,
       where our tables give 167 to 187 ps at a 100 ps slew, so every such sink passed.
     - Wrong verdicts, silently.
     - Setup and hold of D against GATE falling and of GATE and SCE against CLK rising are
       written, which relate both pins.
     - ``test_every_sink_kind_requires_our_table_width`` in ``tests/test_sta_widths.py``, which
       failed on the libraries of 4843523 with those three zeros at each corner and requires every
       sink kind's width within 0.1 ps of our table on each written library.
   * - G2
     - With our library read ahead of the kit's, a design lost every data check of our cells,
       because ours held no setup or hold: OpenSTA found no path to D of sg13g2_dfrbp_2 behind a
       kit NAND gate.
     - Wrong verdicts, silently.
     - Setup and hold of D of sg13g2_dlhq_1, and the README says what to read beside our library.
       Reading the kit's whole library after ours is not enough: OpenSTA 3.1 then linked our
       sg13g2_dlhq_1 but timed its setup with the kit's table (41.4 ps where ours gives 33.4 ps in
       the test's first run). ``kit-rest`` writes the kit's library without our cells, and a design
       reads ours and that copy. D of the flops and of sg13g2_dllrq_1 is not characterised yet
       (G4), so such a design has no data checks at those cells.
     - ``test_our_cells_beside_the_kits_keep_our_checks`` in ``tests/test_mixed_libraries.py``,
       which times a kit flop and NAND gate into sg13g2_dlhq_1 and checks where each cell links
       from and that the setup and hold at the latch are our tables at the slews OpenSTA
       reports, and the cases of ``library_without`` in ``tests/test_kit.py``.
   * - G3
     - With an ideal clock, OpenSTA's path report printed a slew of 0 at the flops' CLK pins
       although the port had a 50 ps transition, so the test could not tell at which related slew
       the setup was looked up.
     - A test that compares the wrong figure.
     - The tests that compare OpenSTA's figures with our tables propagate the clock, and the
       reports then print the port's slew at every clock pin.
     - ``tests/cases/mixed/mixed.tcl`` and ``tests/cases/sta_widths/widths.tcl``.
   * - G4
     - Setup and hold of every data and enable pin at three corners did not fit this step's time, in
       this step's library run on the search code of facd429.
       The sessions of D of sg13g2_sdfbbp_1 ran two of their six rounds, 136 to 148 searches, in
       35 minutes at each corner. D of sg13g2_dfrbpq_1 at slow had 196 searches of its third
       round left after 55 minutes, GATE and SCE of sg13g2_slgcp_1 had a third round of 528
       searches ahead after 40 minutes, and D of sg13g2_dllrq_1 at slow had 306 of the 340 searches
       of its fourth round left after 75 minutes, as their tables grew towards the 8 to 15 slews per index
       that recovery and removal needed for 5 ps.
     - Blocks landing.
     - We kept D of sg13g2_dlhq_1 and GATE of the clock gate, the two pins of G1, and stopped the
       rest. At slow, where their sessions had fourth rounds of 339 and 501 searches ahead, we
       ran each of their tables in a session of its own side by side (``--arcs``) and joined the
       four files of each cell with ``join-checks``. ``signoff/pending`` names D of the three flops and of sg13g2_dllrq_1, SCD and SCE of
       sg13g2_sdfbbp_1 and SCE of sg13g2_slgcp_1 under ``release1:clock-path-timing``. No search,
       bound or refinement rule was changed.
     - The pending row, and the sessions' figures in the method note ("Setup and hold").
   * - G5
     - The delay run of D to Q of sg13g2_dlhq_1 at fast, Q falling at a 1,885.2 ps slew into
       1 fF, stopped with a time step too small in this step's library run (code of facd429) at the end of the input ramp (3,869.9 ps) at its
       0.8 ps step. A plain copy of that transient ran through at 0.5, 0.7 and 1 ps, and the
       output crossed 50 % within 0.01 ps in all three.
     - Blocks the delay tables of that cell and corner.
     - A delay round that stops with a time step too small runs once more with every step at
       seven eighths of its own, and a second stop is an error. A round after a reported error
       starts a new ngspice process, since the error killed the old one.
     - ``test_round_that_stalls_runs_again_at_seven_eighths_of_each_step`` and
       ``test_round_that_stalls_twice_or_fails_otherwise_is_an_error`` in ``tests/test_delay.py``,
       ``test_round_after_a_reported_error_starts_a_new_process`` in ``tests/test_session.py``, and
       the delay run of sg13g2_dlhq_1 at fast in the library run.

The clock gate's loaded width
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 15 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - CLK high of sg13g2_slgcp_1, searched with 1 fF on GCLK, needs 178.96 ps at typ, 18.6 ps and
       20 fF, where the library gave 67.32 ps.
     - Optimistic on every loaded gate.
     - A table over CLK's slew and GCLK's load.
     - ``tests/test_loaded_gate_width.py``, the proof.
   * - H2
     - A reference trial of CLK high of sg13g2_slgcp_1 at slow, 18.6 ps and 39 fF stopped with a
       time step too small at its last point, 2,575 ps, in the window check's 1 ps steps. It ran
       through at 0.875 ps and at 5 ps, and at 38.9 fF.
     - Blocks the session of that cell and corner.
     - A search round that stops so runs once more with every step at seven eighths of its own,
       as a delay round does (G5), and a second stop is an error.
     - ``test_round_that_stalls_runs_once_more_at_seven_eighths_of_each_step`` and
       ``test_round_that_stalls_twice_or_fails_otherwise_is_an_error`` in
       ``tests/test_loaded_search.py``, and the library run of sg13g2_slgcp_1 at slow.

Pin capacitance on a clock net
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 15 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - I1
     - sg13g2_inv_2 into seven clock pins and 8 fF arrived 15.2 to 16.1 % late in OpenSTA, since
       charge over the whole swing counted Miller charge.
     - Every clock net late.
     - Capacitance matched to a kit inverter's delay.
     - ``tests/test_clock_tree_arrival.py``, ``tests/test_capacitance_fanouts.py``.
   * - I2
     - Behind that net, CLK of sg13g2_dfrbp_2 after sg13g2_buf_4 rises 10.1 to 12.1 % early in
       OpenSTA. A slew window of 33 % to 93 % hid it and broke the kit's header.
     - Second-stage clock pins early.
     - None yet. The kit's window stands and the miss is listed.
     - ``tests/test_clock_tree_arrival.py``, ``tests/test_written_header.py``.

Held pins
---------

.. list-table::
   :header-rows: 1
   :widths: 5 22 15 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - J1
     - SET_B recovery of sg13g2_sdfbbp_1 at slow, 50 / 50 ps, needed 60.49 ps from the settled
       state, against 54.25 ps written.
     - Optimistic for pins held past 2.2 ns.
     - Recovery and setup also searched settled, the larger written.
     - ``tests/test_settled_state.py``, ``tests/test_settled_search.py``.
   * - J2
     - SET_B recovery of sg13g2_sdfbbp_1 at typ missed its proof by +5.00 ps at 988.499 / 811.62 ps,
       since the grid was refined before the settled values raised two corners.
     - One arc left out of the typical library.
     - A line at 1076.34 ps of constrained slew, searched from both states.
     - ``tests/test_written_skew_bound.py``, the proof.

Statements to integrators
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 15 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - A plain OpenSTA run checks no width on the clock gate's CLK, which the README implied.
     - An integrator trusts an unchecked pin.
     - The README names the run with CLK to GCLK disabled.
     - None; documents only.
