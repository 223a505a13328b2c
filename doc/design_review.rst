Design review findings
======================

The review of the architecture found ten faults before it was built, and a second review of the plan added four cases. This
table names each finding with the test or run that covers it in this repository, or the step of
the build order that will.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 64

   * - Finding
     - Subject
     - Test or run
   * - R1
     - pulse width between 50 % crossings, not the flat top
     - ``tests/test_stimulus.py`` (``test_built_pulse_measures_the_width_between_crossings``,
       ``test_width_is_not_the_flat_top``, ``test_pulse_whose_edges_differ_is_refused`` and
       ``test_ngspice_plays_the_pulse_that_was_asked``), and in ``tests/test_second_simulation.py``
       ``test_bench_agrees_with_the_signoff_pulse_case`` (47.29 ps fails, 55.29 ps captures) and
       ``test_plain_latch_deck_fails_at_50_and_works_at_52_ps``. The sign-off run on a trial table is
       described in ``doc/method.md``.
   * - R2
     - recovery and removal brackets over both signs
     - not built yet, release 1 step 2 (issue 3); row ``release1:recovery-removal``
   * - R3
     - the full-swing knee inside the first interval
     - knee and midpoint refinement in ``degrade_correlator/characterise.py`` with
       ``tests/test_characterise.py``, ``test_knee_point_keeps_the_floor_interval_exact`` in
       ``tests/test_tables.py``, and the proof with one unseen slew in every interval
       (``make library``, ``reports/proof.csv``)
   * - R4
     - OpenSTA never checks the clock gate's own CLK
     - not built yet, release 2 (row ``release2:sta-checks``)
   * - R5
     - jitter and uncertainty counted twice
     - not built yet, release 2 (row ``release2:slack-recompute``)
   * - R6
     - the cache key missed files that ngspice loads
     - ``tests/test_cache.py``, among them ``test_nested_model_file_change_gives_new_key``,
       ``test_osdi_change_gives_new_key`` and ``test_cell_edit_reruns_that_cell_only``
   * - R7
     - the CI sample did not fit on 2 cores
     - the CI sample is sg13g2_dlhq_1 at three corners in three sessions (``make test``); step
       times on 8 cores and on 2 cores are in ``doc/method.md``
   * - R8
     - the long-inverter fault would simulate the whole library again
     - keys take the cell's own subcircuit (``test_cell_edit_reruns_that_cell_only``); the fault
       itself is release 1 step 2 (row ``faults:dlhq-long-inverter``)
   * - R9
     - the high and low swap shows only where the widths differ
     - not built yet, release 1 step 2 (row ``faults:hl-swap-dfrbp_2``)
   * - R10
     - trial budget and library time
     - ``make bench``, with its figures in ``doc/method.md``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 64

   * - Case
     - Subject
     - Test or run
   * - 1
     - the 1 ps slack check cancels jitter and uncertainty when the latency sits on the wrong edge
     - not built yet; the rule (an extra OpenSTA run without the added latency, whose arrivals less
       the SDC's jitter and uncertainty are compared with the latency run's slack) stands in row
       ``release2:slack-recompute``
   * - 2
     - a gated-off clock may glitch and still pass
     - not built yet; the quiet-output rule (fail when GCLK leaves its rail by more than 10 % of the
       swing after the tested edge) stands in the sg13g2_slgcp_1 row of ``signoff/pending``
   * - 3
     - CI never runs the path correlation
     - not built yet; the rule (fixed trees at three corners with OpenSTA and ngspice playback in
       CI, failing on either path bound or a missing result) stands in row ``release2:clock-trees``
   * - 4
     - a capture at the edge of metastability passes with a late output
     - fixed: a trial fails when a switching output's delay from the launching edge exceeds the
       wide reference trial's by 10 % (``pushout``), in characterisation and proof alike;
       ``test_pushout_just_either_side_of_ten_percent`` in ``tests/test_search.py``. Recovery
       follows in release 1 step 2 (row ``release1:recovery-removal``)
