Design review
=============

This is the project's own table of the design review's findings (the design
review, section Findings) and the status of each in the current build. The
status is that of the sixth part built: clock-to-Q delay and slew tables, pin
capacitance, and setup and hold by the push-out rule, of DFFHQNx1 and
DFFLQNx2, the latches DHLx1 and DLLx2 and the clock gate ICGx2 with their
D-to-Q and CLK-to-GCLK arcs and the clock-gate trial rule, and the scan flop
SDFHx1 with its four constrained entries, all at all five corners, with the
corner specs, the shipped-corner guard, the temperature flag, the CI sample
(DFFHQNx1), the stale-unit check (input manifests, the committed text against
the writer, spot points and constraint tightness), the push-out check, the
Yosys mapping and the timed paths, judged by ``signoff run``, with the
clock-to-output and constraint decks on ngspice's step control, and the
critical charge of every storage node of DFFHQNx1 and DFFLQNx2 at all five
corners with its playback, claims, unseen points and three planted faults, and
the strike bench that starts every strike from a shared snapshot of its held
state at the largest load of the cell's index (the cases found in that work
are at the end). Where a fix is not built yet, the row
names its row in the misses list, and you can follow that row until it is
removed.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1. CI time on 2 cores
     - Priced from the measured run times, the sample alone needed about
       26 minutes and the whole CI job 47 to 63 minutes on 2 cores, which
       is past the 60 minutes allowed.
     - Serious
     - The sample is two whole units at the typical corner. Playback uses
       one unseen point per model, and each planted fault rebuilds only the
       unit it touches.
     - The CI wall time measured on 2 cores (``taskset -c 0,1``), step by
       step, in run E of ``reports/runs.md``, and with the critical charge,
       playback and the four faults in run AH (52 min 40 s). The sample is
       DFFHQNx1 alone since run V.
   * - R2. Strike runs too short
     - A 300 ps run with a 60 ps fall constant ends before the pulse has
       delivered its charge (92 to 95%), so the 1% charge rule removes
       every 60 ps point.
     - Serious
     - A run lasts the strike time plus five fall constants plus recovery,
       and the closed-form charge is taken over the same window as the
       integral.
     - ``tests/test_strike.py::test_charge_within_one_percent_passes`` and
       ``test_charge_past_one_percent_stops`` (0.99% and 1.01%),
       ``test_window_charge_by_numerical_integral``, and the 60 ps points of
       every unit of run AF in ``reports/runs.md``, each strike of
       which passed the charge rule (no unit stopped).
   * - R3. Bisection too coarse for the timestep rule and rise claims
     - At a 1% bracket, a true move of 2.5% can be reported as 1.5% and
       pass the 2% rule. A claimed rise of 1.5% can also be contradicted by
       its own test strike.
     - Serious
     - The halving pair is bisected to 0.1% and passes only when the move
       plus 0.2% is below 2%. A claim is written only when the bracket ends
       resolve the rise.
     - ``tests/test_qcrit.py::test_timestep_verdict_adds_the_margin`` (moves
       of 1.7% and 1.9%, half above and below full) and
       ``test_reported_rise_with_overlapping_brackets_is_not_claimed`` (a
       1.5% reported rise), ``test_rise_is_claimed_only_where_every_bracket_clears_the_one_before``;
       the timestep records of run AF, and the claim tests of
       ``make playback`` in CI.
   * - R4. Deck memory
     - A deck looping over 98 points of 1 ns at 0.1 ps keeps every plot,
       about 2.7 GB, and eight workers then exceed 24 GiB.
     - Serious
     - A deck saves only the vectors it measures (``.save``) and runs
       ``destroy all`` after each ``write``.
     - The deck-memory run ``python -m ocf memory``, one 49-point
       clock-to-output deck of DFFHQNx1 at ``tt_0p70v_25c``, with its peak
       memory recorded in ``reports/runs.md``.
   * - R5. Negative and zero constraints
     - The kit's DFFHQNx1 has 22 negative setup and 34 negative hold
       entries at the typical corner. A bracket that only halves or doubles
       cannot reach zero or a negative offset.
     - Serious
     - The bisection engine has a signed offset axis with an additive
       bracket and an absolute stop at 0.5 ps.
     - ``tests/test_bisect.py`` (thresholds at -38, 0 and +10 ps from two
       starts, each count limit just inside and just past, a non-monotonic
       response). The committed tables of run G hold negative setup and
       hold values at every corner.
   * - R6. Node map on finger-split cells
     - DFFLQNx2, DLLx2 and ICGx2 have more extracted devices than schematic
       devices (26, 18 and 28 against 24, 16 and 24), so SH of DFFLQNx2 and
       MH of DLLx2 and ICGx2 find no one-to-one match.
     - Serious
     - Each ``PM_`` network is collapsed into one net and parallel devices
       are merged by summing ``nfin`` before the match.
     - ``tests/test_nodemap.py::test_every_storage_node_maps`` (all six
       cells, DFFLQNx2, DLLx2 and ICGx2 among them),
       ``test_merged_nfin_is_the_schematic_nfin``,
       ``test_symmetric_nodes_are_ambiguous`` and
       ``test_missing_node_or_device_fails``.
   * - R7. Planted faults not caught
     - With the polarity inverted, the bracket climbs to 4096 times
       ``peak_ua`` and the point is listed as a miss. The build still exits
       0, and the fault passes unnoticed.
     - Serious
     - The direction rule, the charge rule and the 50 fC bracket limit stop
       ``ocf qcrit`` with a non-zero exit and a message naming the cell and
       node. Physical misses are still listed.
     - The ``[[fault]]`` entries ``mh_polarity_inverted`` and
       ``charge_term_dropped`` (``make fault-qcrit`` must stop with exit
       code 3 and the message), signoff's faults item in CI, and
       ``tests/test_strike.py::test_first_excursion_must_leave_the_held_rail``
       and ``test_strike_above_the_limit_is_refused_before_any_run``.
   * - R8. Partial rebuild of a whole file
     - Rebuilding the critical charge of two nodes and comparing it with a
       committed file of four nodes fails ``[[rebuilt]]`` on every landing.
     - Serious
     - The sample rebuilds whole (cell, corner) units. The run identity goes
       only to ``reports/runs.md``, and a partial run does not rewrite the
       misses list.
     - Partly covered. The CI sample rebuilds whole units, timing,
       capacitance and constraints together, and ``[[rebuilt]]`` in
       ``signoff/ocf.toml`` compares them with ``lib/`` (run H).
       ``python -m ocf misses`` (no ``--write``) compares the sample's misses
       with the pending rows and leaves the list unchanged. The sample unit
       now holds its critical charge too, rebuilt whole with the rest, and
       ``misses.belongs`` gives the unit its ``qcrit:`` rows
       (``tests/test_misses.py::test_critical_charge_rows_belong_to_their_unit``).
   * - R9. No window for a flip-flop node
     - A master node is opaque over one whole side of the edge, where
       Qcrit(t) stays at its static value. A window cut at the strike's
       charge is then clipped at +60 ps or empty. The flag and the bisection
       also used different upset rules.
     - Serious
     - One upset rule decides every strike, and the window is where Qcrit(t)
       falls below the node's own opaque-phase value.
     - Built in "Strike-window profiles" below (rows S3, T1 and T2 there).
   * - R10. Cache key without the measuring code
     - A corrected crossing interpolation keeps every cached result, so the
       committed library goes stale. A fault planted in the measuring code
       is also missed in a copy that inherits the build folder.
     - Serious
     - The key holds the content hashes of the measuring modules,
       ``bsimcmg.osdi`` and the ngspice version in place of paths.
     - ``tests/test_pool.py::test_changed_module_changes_key`` and
       ``tests/test_pool.py::test_same_content_two_paths_same_key``; the
       strike jobs hash ``qcrit.py``, ``strike.py``, ``bisect.py`` and
       ``timing.py`` (``tests/test_qcrit.py::test_cache_key_holds_the_strike_and_search_code``),
       and a planted fault in ``strike.py`` runs its jobs again in a copy
       that inherits the build folder (the ``charge_term_dropped`` fault).
   * - R11. x1 load index on x2 cells
     - DFFLQNx2, DLLx2 and ICGx2 are rated to 92.16 fF. An index that ends
       at 46.08 fF leaves the upper half of their load range to
       extrapolation.
     - Minor
     - Loads follow the drive strength, and ``max_capacitance`` is the
       largest load of the index.
     - ``tests/test_liberty.py::test_x2_cell_load_index`` (DFFLQNx2's index
       runs from 1.44 to 92.16 fF and ``max_capacitance`` is 92.16).
   * - R12. Full-library budget too low
     - Recomputed per corner, constraints alone take 1.7 to 3 CPU hours,
       and the planned total was three to five times too low.
     - Minor
     - The budget is restated, and each constraint bracket starts from the
       neighbouring grid point's result.
     - Partly covered. The wall and CPU time of the timing part at every
       corner is recorded in run D of ``reports/runs.md``. The constraint
       budget waits on ``spec:constraints``.

Cases from the second review of the plan
----------------------------------------

These cases were found later by reading the plan, and nothing was simulated
for them. Each fix is the rule that the part must follow when it is built.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1. Setup and hold at the edge of metastability
     - A trial passes whenever the output settles to the new value inside
       the settle window, so the written setup can sit within 0.5 ps of
       capture failure. There, clock-to-Q is far longer than the delay table
       says, and STA still times the next stage with the table delay.
     - Serious
     - A trial passes only when the final value is right and the
       clock-to-output delay (D-to-Q for latches) is within 10% of its value
       with generous setup and hold, and for hold the output does not move
       back toward the late data by more than 10% of VDD.
     - ``tests/test_constraints.py`` (push-out of 9.9% and 10.1%, a hold
       glitch of 9.9% and 10.1% of VDD, a wrong final value, both output
       edges). In CI, the tightness check of ``python -m ocf stale`` (every
       committed table passes at its value and fails 1 ps short) and
       ``python -m ocf pushout`` (T5), run H. For the latches the delay
       is D-to-Q, timed from the data edge
       (``tests/test_constraints.py::test_latch_tables_follow_the_closing_edge``),
       and the tightness and push-out checks cover their committed tables
       in CI (run P).
   * - S2. Runt pulse on GCLK of the clock gate
     - ENA falling just before CLK rises leaves GCLK low at the end of the
       run, and the trial passes although GCLK glitched. A late rising ENA
       passes in the same way with a shortened pulse.
     - Serious
     - For ICGx2 a trial fails when a GCLK that should stay low leaves its
       low level by more than 10% of VDD, when an enabled GCLK rises, or
       falls after CLK falls, more than 10% later or earlier than the same
       edge with generous setup and hold, or when it falls back from its
       high level by more than 10% of VDD before CLK starts to fall (T3),
       in ``ocf/gate.py``.
     - ``tests/test_gate.py``: synthetic waveforms at 9.9% and 10.1% of
       each limit, and the ngspice trial with ENA falling 2 ps before CLK
       rises, which fails because GCLK leaves its low level. In CI the
       tightness check of every committed ICGx2 table at every corner and
       ``python -m ocf pushout`` on its tables at ``tt_0p70v_25c`` (run P).
   * - S3. Zero window on slave nodes
     - The sweep runs from -60 to +60 ps around the active clock edge. A
       slave node struck before that edge is rewritten by the master after
       it, no point upsets, and the zero width reads as an immune node. The
       slave retains its value only after the other edge, which closes its
       latch.
     - Serious
     - Each node is swept around the closing edge of its own latch, that
       edge is named in the CSV, and one slave point is checked by a direct
       strike.
     - Built in "Strike-window profiles" below.
   * - S4. CI passes with stale committed files
     - CI rebuilds only DFFHQNx1 at the reference corner. A change
       to another cell's deck, or anything that moves a product corner,
       leaves the committed ``lib/`` files unchecked against the sources.
     - Serious
     - Every committed unit has an input manifest, compared exactly with the
       decks filled from the current sources, and spot points (one
       clock-to-output point and the capacitance runs of each input pin)
       re-run from the current decks and measuring code and compared with
       the committed Liberty at 1% (``python -m ocf stale``, see T4, T6, T7).
     - ``tests/test_stale.py``: a one-character change of a deck and a
       changed settle scale of one product corner fail the manifest check
       naming the unit; a committed delay edited by 1.1% at its spot point
       fails and one edited by 0.9% passes (ngspice at ``ff_0p77v_125c``);
       a missing or garbled manifest or Liberty fails. The ``stale`` step
       of ``make check`` over all ten units in CI run E, and over every
       committed unit in each later CI run.

Review of the first part as built
---------------------------------

The first part (clock-to-output tables and pin capacitance of the two
flip-flops at ``tt_0p70v_25c``) was reviewed against the architecture by a
reviewer who had only the architecture, the part's task and the change. The
rows marked "shown" were reproduced by running the code; the others were
found by reading.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1. Merge fails in a fresh clone (shown)
     - The sample writes only under ``build/sample/``, and the merge wrote
       ``build/lib/ocf_<corner>.lib`` without making ``build/lib/``, so CI
       stopped before ``signoff run``.
     - Serious
     - The merge makes its output folder, and the command line reports file
       and kit errors as errors instead of tracebacks.
     - The clean-clone CI run in ``reports/runs.md``.
   * - C2. A failed deck's output spills into the pending list (shown)
     - A miss reason carried the tail of ngspice's output over several lines,
       which the list then read as rows with the key ``|``.
     - Serious
     - A reason is the first line of the error, a row whose key is not one of
       the list's key forms is refused, and a multi-line miss is refused on
       writing.
     - ``tests/test_characterise.py::test_failed_row_removes_the_arc_with_a_one_line_reason``,
       ``tests/test_misses.py::test_unknown_key_fails`` and
       ``test_multi_line_reason_is_refused``.
   * - C3. A cell that missed came back from ``lib/`` (shown)
     - When a rebuilt cell was left out, the merge took its old committed
       file, and ``make`` never removed a committed file.
     - Serious
     - The merge takes every unit with a build summary from the build only,
       and leaves out a unit without a built file. ``python -m ocf publish``
       copies built units to ``lib/`` and removes the file of a unit that
       missed.
     - ``tests/test_cli.py``.
   * - C4. Recorded figures missing
     - The worst arc errors, the kit median, the CI wall time on 2 cores and
       the deck's peak memory were not recorded.
     - Serious
     - They are recorded in ``reports/runs.md`` with the run that made each.
     - ``reports/runs.md``.
   * - C5. A cell the kit lacks stops the run (shown)
     - A ``cells.toml`` naming a cell that is not in the kit's netlist
       raised an error, and no other cell was characterised.
     - Minor
     - Such a cell is the miss ``cell:<name>``, and the other cells go on.
       Other kit errors (a missing netlist or ``PDK_ROOT``) still stop the run.
     - ``tests/test_characterise.py::test_cell_missing_from_the_kit_is_a_miss_and_others_go_on``.
   * - C6. A transient cut short could give a value (shown)
     - Levels were read with ``np.interp``, which holds the last sample past
       the end, and ``tran simulation(s) aborted`` was not matched.
     - Minor
     - Levels are read with the bounds-checked ``value_at``, a plot must
       reach its stop time, and any ``... simulation(s) aborted`` line fails
       the run.
     - ``tests/test_timing.py::test_run_cut_short_is_an_error``.
   * - C7. Other parts' rows claimed by substring (shown)
     - A ``qcrit:<cell>/<corner>/...`` row was reported as stale and removed
       by the rewrite of the timing unit.
     - Minor
     - A unit owns only ``arc:<cell>/<corner>/...``,
       ``ocf:liberty:<cell>/<corner>/present`` and ``cell:<cell>``.
     - ``tests/test_misses.py::test_other_kinds_of_rows_of_the_same_unit_are_not_claimed``.
   * - C8. The pending list not printed after a failure
     - ``make check`` stopped at the first failing step, so a misses
       difference skipped ``signoff run`` and the print of the list.
     - Minor
     - ``make check`` runs its steps with ``make -k`` and prints the list
       whatever failed, then exits with the first failure's status.
     - The ``check`` target of the Makefile.
   * - C9. Failure detection outside the cache key
     - A value cached from a run whose failure was missed would survive a
       later fix of the pool's failure test.
     - Minor
     - ``ocf/pool.py`` is hashed into the key with the measuring modules.
     - ``tests/test_pool.py::test_changed_module_changes_key`` (same path).
   * - C10. The model is re-processed at every point
     - ``reset`` rebuilds the circuit from the parsed deck at each point, so
       the model parameters are processed once per point.
     - Minor
     - None. The model card is read from disk once per deck (one open of
       the file in a three-point deck, seen with ``strace``), and ``reset``
       is the architecture's way to apply ``alterparam``. The README says so.
     - No test.
   * - C11. No grid points are added
     - The mechanism that adds points where signoff's check between grid
       points needs them does not exist.
     - Minor
     - None yet. Every between-point item of ``signoff run`` passed at this
       corner (worst 1.3%), so no point is needed. The rule stands for later
       corners.
     - ``reports/runs.md``.
   * - C12. Port order fixed in the clock-to-output deck
     - The deck wrote ``vss vdd clk d qn`` for every cell.
     - Minor
     - Both decks take the instance's ports in the kit's order.
     - ``tests/test_timing.py::test_table_point_against_ngspice_measure``.

Findings of the second reading that bind this part
--------------------------------------------------

The second reading of the plan (the design review, section Second reading)
added T1 to T8. T4, T6 and T7 bind the corners part and the stale-unit check,
T5 binds the constraints, and T3 binds the clock gate. The others bind the
window profile, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T3. A GCLK that dips while high passed
     - With ENA falling just after CLK rises, the latch node is pulled down
       for an inverter delay and GCLK dips while CLK is high, but its 50%
       times are unchanged, so a rule on the edges alone passes it.
     - Serious
     - Between its rise and the start of CLK's fall an enabled GCLK must
       not fall back from its high level (its running peak, capped at VDD)
       by more than 10% of VDD, and its fall is bounded against its own
       delay, not against the clock's high time.
     - ``tests/test_gate.py`` (dips of 9.9% and 10.1% of VDD, a 5%
       overshoot before a dip, each edge 9.9% and 10.1% early and late).
       The ngspice trial of a falling ENA just after CLK rises does not
       dip in this kit's ICGx2 (listed miss X4 below), so the dip limit is
       shown on synthetic waveforms only.
   * - T4. CI budget over 60 minutes
     - With constraints and critical charge in both sample units, CI was
       recomputed at about 70 minutes on 2 cores.
     - Serious
     - Stale units are caught by exact manifests and one spot point per
       table kind, not by many spot runs. Every CI step prints its time,
       and each line of the architecture's budget that exists so far is
       measured on 2 cores. The clock-to-output and constraint decks leave
       the time step to ngspice's truncation-error control (largest step
       20 ps), which cut the CPU time of a clock-to-output point about
       tenfold and of a constraint trial about threefold, by two to six
       times at the slow corners and hardly at the typical one (runs J
       and K). DFFLQNx2 leaves the sample when CI passes 45 minutes. CI
       took 44 min 20 s on 2 cores in run V, before the scan flop, the
       mapping and the timed paths were added, so DFFLQNx2 left the sample
       with this part. Its committed units are held by their manifests,
       text, spot points and tightness, and by the push-out check at the
       sample corner.
     - Runs E, H, L, V and AC of ``reports/runs.md``, line by line (AC,
       with this part, took 31 min 32 s on 2 cores).
   * - T5. Nothing independent checked the push-out definition
     - With ``differs`` set, a reference delay taken from the wrong clock
       edge makes the 10% limit meaningless, and the tightness check and
       the spot points share the criterion code, so both pass.
     - Serious
     - ``python -m ocf pushout`` runs ``decks/pushout.sp``, which has no
       criterion code behind it. At data slew 20 ps and clock slew 80 ps of
       every constraint table of the sample units it places the data edge
       at the written value and times the output with ngspice
       ``.measure``. The delay must be at most 1.1 times the written delay
       table, and 1 ps short it must exceed that bound or the capture must
       fail. It covers the sample unit and, from ``lib/``, DFFLQNx2, the
       latches, the clock gate and all 16 tables of SDFHx1 at
       ``tt_0p70v_25c``; an SE table whose rising edge stores 0 is bounded
       by the output edge of the stored state.
     - ``make check`` in CI (runs H and AC). ``tests/test_pushout.py``
       applies ``tests/faults/reference_wrong_edge.patch`` to a copy, which
       finds a setup of 1.25 ps where the product finds about 10 ps, and the
       check fails on it (111 ps against a bound of 74 ps). Unit tests of the
       bound at the value and 1 ps short, and of the ``.measure`` reader.
   * - T6. Stale windows, capacitances and critical-charge CSVs
     - None of these is in the sample, so a changed deck left them stale.
     - Minor
     - The manifest hashes every deck that ``characterise.unit_decks``
       returns for a unit, so the capacitance decks are covered now and the
       constraint, critical-charge and window decks join when those parts
       add them there. Capacitance has its spot runs. The strike decks of a
       unit are in its manifest, playback is the critical charge's spot
       point, and ``python -m ocf qcrit-csv`` holds every committed CSV row
       equal to the committed Liberty. The window decks are in the unit's
       manifest, and its spot points are the direct strikes of
       ``make window-check`` (see "Strike-window profiles").
     - ``tests/test_stale.py::test_manifest_names_generator_and_every_deck``
       and ``test_one_character_of_a_deck_outside_the_sample_fails`` (a
       capacitance deck); ``tests/test_qcrit_csv.py::test_a_changed_row_is_a_problem``
       and ``test_a_missing_row_and_an_extra_row_are_problems``; ``make
       qcrit-csv`` in CI. Not built yet for windows.
   * - T7. One comparison with two bounds
     - A sample unit is also a spot point, and the two bounds were 1% and
       0.1%.
     - Minor
     - Spot points compare at 1%. ``signoff``'s ``[[rebuilt]]`` also admits
       0.5 ps on a time, which is looser than 1% below 50 ps. The spot
       points keep 1% alone, because a 1.1% change of any committed table
       value must fail (K4).
     - ``tests/test_stale.py::test_spot_bound_is_one_percent`` (0.9% and
       1.1% in both directions on a delay, a transition and a capacitance).

Review of the corners part as built
-----------------------------------

The corners part was reviewed by a fresh reviewer who had only the
architecture, the part's task and the change. The rows marked "shown" were
reproduced by running the code; the others were found by reading.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1. Clock-to-output fails at a scaled settle window (shown)
     - ngspice takes ``tran ... $&stop`` with six significant digits, so at
       ``ss_0p63v_m40c``, ``ss_0p63v_125c`` and ``tt_0p50v_25c`` most runs
       ended up to 0.003 ps before the measurement's stop and every arc
       missed ("run ends at 3842.8 ps, before its stop at 3842.8 ps").
     - Serious
     - The deck runs 1 ps past the last window, and deck numbers are
       written with twelve significant digits.
     - ``tests/test_timing.py::test_deck_runs_reach_the_measured_stop_at_every_corner``
       (models the six-digit stop at all five corners) and
       ``test_point_at_a_scaled_settle_window_is_measured`` (ngspice at
       ``ss_0p63v_m40c``); run D.
   * - K2. A unit whose arc missed can never pass the spot points (shown)
     - A committed Liberty without its clock-to-output arc made the spot
       check fail on the missing timing group, although the issue allows an
       arc that misses to stand in ``signoff/pending``.
     - Serious
     - Without the arc the spot runs compare capacitance only, and only
       when ``signoff/pending`` holds an ``arc:<cell>/<corner>/`` row.
     - ``tests/test_stale.py::test_spot_points_of_a_product_corner_against_ngspice``
       (the last two checks).
   * - K3. The issue's outputs were not in the tree (shown)
     - ``lib/`` held only the two typical-corner files, without manifests,
       so the merges of the product corners, the stale check and
       ``[[rebuilt]]`` failed.
     - Serious
     - Run D made all ten units with their manifests, and the pending rows,
       ``reports/runs.md`` and this table were brought up to date.
     - Run E.
   * - K4. The 0.5 ps floor let a 1.1% change pass (shown)
     - A transition of 31.09 ps at ``ff_0p77v_125c`` could be edited by up
       to 1.6% and still pass the spot comparison.
     - Minor
     - Spot points compare at 1% alone.
     - ``tests/test_stale.py::test_spot_bound_is_one_percent``.
   * - K5. The unit table could mislead (shown)
     - A unit that failed only its spot points showed as run, an old record
       could be printed after a failed step, and a Liberty error hid the
       manifest's differences.
     - Minor
     - Input and spot results are recorded apart, ``make check`` removes
       the old records first, and each kind of finding is kept.
     - ``tests/test_cli.py::test_units_table_names_source_inputs_and_spot_points``
       and ``test_units_table_without_records_fails``.
   * - K6. ``reference = true`` honoured in any spec file (shown)
     - A user's spec marked the kit's slow corner as a reference and would
       have been characterised.
     - Minor
     - ``reference`` is allowed only in ``corners/reference.toml``.
     - ``tests/test_specs.py::test_reference_is_read_from_the_reference_spec_only``.
   * - K7. The manifest left out the shipped header
     - A changed threshold or unit in the shipped SS or FF library left the
       manifests of those corners equal.
     - Minor
     - The manifest holds the hash of the shipped SEQ RVT library whose
       header the unit copies.
     - ``tests/test_stale.py::test_changed_shipped_header_fails_its_process_only``.

Review of the constraints part as built
---------------------------------------

The constraints part (bisection engine, constraint decks, push-out rule,
tightness and push-out checks, planted fault) was reviewed by a fresh
reviewer who had only the architecture, the part's task and the change. The
reviewer ran no ngspice, so every case was shown by reading or with the
synthetic functions of the code. The characterisation that was running when
the review came in was stopped, the three serious method faults were fixed,
and run G was made with the fixes.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1. The overlap guard capped negative holds
     - A hold trial whose late edge would start before the early edge had
       ended was failed without a run. At data slew 320 ps and clock slew
       5 ps that capped the hold of DFFHQNx1 at -13.2 ps, above the kit's
       -19.5 ps, and a stub cell passing from -19.5 ps was written -12.95.
     - Serious
     - The early edge of a hold trial moves earlier with the late one, so
       that a settle window always separates the two ramps, and no trial
       is failed without a run. The push-out deck places its early edge the
       same way.
     - ``tests/test_constraints.py::test_hold_early_edge_keeps_a_settle_window_before_the_late_one``.
       A row of DFFHQNx1 at ``tt_0p70v_25c``, clock slew 5 ps, now gives
       -27.81 ps at data slew 320 ps.
   * - V2. The push-out check passed a disturbed hold trial
     - A hold trial whose output crosses 50% in time and then dips 12% of
       VDD fails the product's rule, but the ``.measure`` deck saw a clean
       capture 1 ps short and would have failed CI on a correct table.
     - Serious
     - The push-out deck also measures, for hold tables, the farthest point
       of the output from its rail after it first came within 5% of VDD of
       it. More than 10% of VDD counts as a disturbed capture, which fails
       at the written value and counts as a failed capture 1 ps short.
     - ``tests/test_pushout.py::test_measures_are_read_from_the_log`` (69.9
       and 70.1 mV at 0.7 V) and ``test_bound_at_the_value_and_one_ps_short``.
   * - V3. The first crossing timed a capture that turned back
     - An output that crosses 50% at 50.8 ps, returns to 62% of VDD and
       resolves at 296 ps passed with a delay of 50.8 ps.
     - Serious
     - The rule and the push-out deck time the capture to the output's last
       crossing toward the captured level (``LAST`` in the ``.measure``).
       The hold glitch is still measured from the first crossing.
     - ``tests/test_constraints.py::test_capture_that_turns_back_is_timed_at_its_last_crossing``.
   * - V4. The committed units lacked the constraint decks
     - The committed manifests and Liberty files predate the constraint
       decks, so the stale check fails every unit.
     - Serious
     - Every unit was characterised again with its constraints in run G
       and committed with its manifest.
     - ``python -m ocf stale`` in run H.
   * - V5. The manifest covers one trial per row
     - A row job's deck text is its first reference trial. The other
       trials are filled by the code from the same template, so a change to
       the trial timeline changes no manifest hash.
     - Minor
     - The deck text now names the rule's limits and the hold placement in
       its plan line. The timeline arithmetic stays in the code, and a
       change to it is caught by the tightness check, which reruns every
       committed table at one grid point from the current code.
     - ``python -m ocf stale``. A timeline change that moves values only
       away from the tightness grid point would not be seen; this is
       accepted.
   * - V6. The cache key held a build path
     - The trial bench carried the netlist's path, so the same job in two
       build folders had two keys.
     - Minor
     - The bench no longer holds the path. The netlist reaches the run as a
       deck file, whose content is hashed.
     - Run H's sample and the fault copy share the keys of the same
       decks.
   * - V7. More runs per point than budgeted
     - A point takes 9 to 11 runs with the reference and both probes,
       against the architecture's 8.
     - Minor
     - Recorded, not changed. The probes are what reports a non-monotonic
       point.
     - Runs per point in ``reports/runs.md`` (run G).
   * - V8. A written value below the passing end
     - ``103.28125`` printed with six digits is ``103.281``, a value that
       was never shown to pass.
     - Minor
     - Constraint values are written rounded up to 0.1 fs.
     - ``tests/test_liberty.py::test_constraints_are_written_on_the_passing_side``.
   * - V9. One failed trial lost the whole row
     - A failed ngspice trial made the whole row an error, with its CPU
       time and run count lost.
     - Minor
     - A failed trial is an error of its point, which leaves that table out
       with the reason, and the row goes on.
     - ``tests/test_constraints.py::test_failed_trial_is_an_error_of_its_point_only``.
   * - V10. The planted fault's build depends on the sample cache
     - ``make fault-unit`` remakes DFFLQNx2 from the sample's cache. Without
       the cache it is a one-core run of the whole unit.
     - Minor
     - DFFLQNx2 has left the sample, so the fault's build no longer
       simulates. ``make fault-unit`` writes the committed unit again from
       its values with the patched writer (``python -m ocf rewrite``), which
       is where the fault sits, and merges the corner.
     - ``tests/test_cli.py::test_rewrite_writes_a_committed_unit_again_with_its_pending_rows``
       and the fault item of ``signoff run`` in CI run AC.

Cases found while building the corners part
-------------------------------------------

These cases were found by running the part, not by a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1. signoff cannot simulate the flops at ``ss_0p63v_m40c``
     - signoff's benches start from an operating point, which does not
       converge for either flop at the cold slow corner (every node NaN),
       so its logic and arcs items fail to run there.
     - Serious
     - ``start`` in ``signoff/ocf.toml`` gives the power-up state, and
       DFFHQNx1 then passes. DFFLQNx2 still does not converge, so its two
       items stand in ``signoff/pending`` as ``tool:`` rows and an own check
       stands in. ``signoff`` itself is not changed.
     - ``tests/test_standin.py`` (logic levels, and the tables within 5% or
       2 ps at a grid point and between grid points, by ngspice
       ``.measure``); run E.
   * - P2. A killed run leaves its workers running
     - Stopping ``make`` with a signal ends the parent process, but joblib's
       worker processes finish the decks already handed to them and their
       ngspice runs go on for minutes. In run Z the four workers of the
       stopped DLLx2 run went on for 45 minutes, on cores that the other
       runs of the session needed.
     - Minor
     - None. The workers write only complete cache entries, by an atomic
       rename, and a later run reuses or reruns them as for any cache
       entry. Stop a run with ``pkill -f loky`` as well.
     - No test.

Cases found while making the decks faster
-----------------------------------------

These cases were found by running the study of the time step and the runs
that regenerated the ten units, not by a reviewer.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1. A longer fixed step stops the run (shown)
     - With ngspice's own tolerances, a fixed 10 ps step stopped 14 of the
       28 clock-to-output decks of the study's grid (both flops at
       ``tt_0p70v_25c`` and ``ss_0p63v_m40c``) with "Timestep too small" in
       the write cycle, a 20 ps step stopped all of them, and a 5 ps step
       read the 10-90% slews at the smallest load up to 6.9% long.
     - Serious
     - The step is left to ngspice's truncation-error control, which the
       default ``chgtol`` of 1e-14 C never lets act on a 7 nm cell. At
       1e-18 C the step shortens on every edge, and 20 ps is only the
       largest step.
     - Runs J and K of ``reports/runs.md``: no deck failed in the ten units
       or at the adopted setting of the study.
   * - D2. A straight line reads a sparsely sampled edge long (shown)
     - On the samples of the step control (``trtol`` 1), a straight-line
       reading put a 10-90% slew of DFFLQNx2 at ``tt_0p70v_25c`` 1.3% above
       the 1 ps table.
     - Serious
     - The output's crossings are read on the cubic through the four
       samples around each crossing.
     - ``tests/test_measure_cubic.py`` (a known 10-90% time sampled at 1,
       2 and 5 ps, a crossing in the first and last interval, missing and
       garbled waveforms) and
       ``tests/test_timing.py::test_deck_against_a_fixed_1ps_step``.
   * - D3. A cubic through the clock ramp's corners
     - ngspice places time points on the corners of the clock ramp. With a
       far sample before the ramp and a close one after it, a cubic through
       the corner puts the clock's 50% crossing 1.15 ps early. On the
       decks' own samples, which are dense next to the corners, the review
       below found the cubic and the straight line within 0.001 ps of each
       other.
     - Minor
     - The clock is read on a straight line, which is exact on a ramp.
     - ``tests/test_timing.py::test_clock_ramp_is_read_linearly``.
   * - D4. ``trtol`` 1 left the slews at their bound (shown)
     - With ``trtol`` 1 and the cubic reading, run I moved a 10-90% slew of
       DFFLQNx2 at ``ss_0p63v_m40c`` (clock slew 20 ps, 11.52 fF) by 0.498%
       against the 1 ps table, with 0.5% allowed.
     - Minor
     - The clock-to-output deck runs at ``trtol`` 0.5, which costs about a
       fifth more CPU time and kept every slew of the study's grid and of
       run J within 0.34%. The constraint deck keeps ``trtol`` 1, because
       its trials read 50% crossings only.
     - Runs I, J and K.
   * - D5. Looser and tighter tolerances (shown)
     - ``trtol`` 7 with ``chgtol`` 1e-18 C read delays 1.2% short.
       ``chgtol`` 1e-19 C cost up to seven times the adopted setting at the
       same point.
     - Minor
     - Neither is used.
     - Run K.
   * - D6. A constraint trial is not five times cheaper at every corner
     - At ``tt_0p70v_25c`` a reference trial costs 0.7 to 1.4 times less
       than at the 2 ps step of run G, against 1.6 to 14 times less at
       ``ss_0p63v_m40c``. A trial is one ngspice process, and what remains is
       its start-up and its four edges (the write pulse, the data and clock
       ramps and the output), which the step control must resolve finely.
     - Minor
     - None adopted yet. Setting every node by ``.ic`` from a snapshot taken
       after the write saved 27% over eight trials, with clock-to-output
       within 0.007 ps, but made one of them 2.5 times slower, removes the
       write edge that the planted fault of T5 is built on, and needs a
       state run per row and a place for the trial template in the cache
       key and the manifest. Other starts and steps of the bracket saved at
       most 0.3 runs per point and left brackets open.
     - Run K.

Review of the change
--------------------

A reviewer given the architecture, the issue and the change worked cases
through it, some of them with short ngspice runs. These are its findings.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1. Figures left open in the committed documents (shown)
     - The first commit of the change held markers for figures still being
       measured in the README, ``reports/runs.md`` and this table, and no
       CI run or worst arc errors of ``signoff`` after the change.
     - Serious
     - The figures were filled from runs J and L, and the worst arc errors
       before and after are recorded in ``reports/runs.md``.
     - Run L.
   * - W2. The claim of D3 did not hold on its own test (shown)
     - The test's comment said a cubic puts the clock's crossing about 1 ps
       early, but on the test's samples it read 0.036 ps late.
     - Minor
     - The test's samples now give the case of D3 (1.15 ps early), and the
       test asserts it, and D3 states what the decks' own samples show.
     - ``tests/test_timing.py::test_clock_ramp_is_read_linearly``.
   * - W3. The ``.measure`` comparison no longer runs on the adopted deck
     - The architecture compares the measurements with ngspice
       ``.measure`` at 0.1 ps or 0.1%. That test now runs on a fixed 1 ps
       copy of the deck, because on the adopted deck's sparse samples a
       straight-line reading such as ``.measure`` differs from the cubic one
       (0.47% on a slew of DFFLQNx2 at ``ss_0p63v_m40c``, 11.52 fF, where
       the cubic reading is 0.22% from a 0.1 ps run).
     - Minor
     - The measurement is held against ``.measure`` on the 1 ps copy at
       0.1 ps or 0.1%, and the adopted deck against that copy at 0.2% for
       delays and 0.5% for slews, which are the bounds of the issue.
     - ``tests/test_timing.py::test_table_point_against_ngspice_measure``
       and ``test_deck_against_a_fixed_1ps_step``.
   * - W4. A trial at the typical corner is hardly cheaper
     - The sample units at ``tt_0p70v_25c`` gained far less than the
       library as a whole, because their constraint trials cost about as
       much as at the 2 ps step, and the lever of a settle window taken from
       the measured slew was not run.
     - Minor
     - As D6. The settle lever was then run: a window of 1.25 times the
       measured delay plus slew cost about a fifth less per clock-to-output
       point within the bounds, about 3% of a unit, and needs each point's
       slew before its run, so it is not adopted.
     - Runs K and L.

Cases found while building the latches and the clock gate
---------------------------------------------------------

These cases came up while DHLx1, DLLx2 and ICGx2 were built. The rows marked
"shown" were reproduced by running the code.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - X1. DLLx2's D-to-Q deck held the latch opaque (shown)
     - The held level of the clock was turned into a rail name twice, so
       DLLx2's clock was tied to VDD, where the latch is opaque. The output
       stayed at 0.7 V and the point stopped with "not settled".
     - Minor
     - ``timing.comb_arc`` gives levels, and only ``held_ports`` turns them
       into rails. The settle check had already turned the fault into an
       error, never a value.
     - ``tests/test_timing.py::test_comb_deck_holds_the_other_inputs_where_the_arc_conducts``
       (all three cells, the kit's port order).
   * - X2. A garbled disabled clock-gate trial passed (shown)
     - A disabled trial looked only at GCLK's maximum, and a NaN in that
       comparison reads as low, so NaN samples or a missing clock pulse
       passed.
     - Serious
     - Both clock edges are timed before the rule branches, and a sample
       that is not finite is an error.
     - ``tests/test_gate.py`` (NaN in GCLK or CLK and no clock rise, in
       enabled and disabled trials, must raise).
   * - X3. An overshoot counted as a dip (shown)
     - The dip was measured from GCLK's running peak, so a 5% overshoot
       followed by a fall to 9.9% below VDD read as a 14.9% dip.
     - Minor
     - The running peak is capped at VDD.
     - ``tests/test_gate.py`` (5% overshoot, then 9.9% and 10.1% dips).
   * - X4. The dip of T3 does not occur in this kit's ICGx2 (shown)
     - The issue asks for an ngspice trial that fails by the dip, with ENA
       falling just after CLK rises. In 150 trials (every grid slew pair at
       ``tt_0p70v_25c``, ENA and SE, offsets from before the pulse is lost
       to after it is safe, and 20 ps slews at the four product corners)
       the largest fall from the high level before CLK's fall was 0.5% of
       VDD, at the end of the window. clkn comes from one inverter and
       GCLK from the NAND and an inverter, so the NMOS gated by clkn is
       off before GCLK reaches 50%, and a late enable edge delays or
       stops the pulse instead.
     - Minor
     - No fix in the product. The case stays as a listed miss that does not
       fail CI, and the dip limit is shown on synthetic waveforms.
     - ``tests/test_gate.py::test_enable_falling_just_after_the_clock_fails_by_the_dip``
       (strict xfail, with the search in its reason).
   * - X5. A cell list without its data pin was accepted (shown)
     - ``constrained = [{pin = "SE"}]`` for ICGx2 was read, the cell's
       inputs lost ENA, and the writer left out its pin.
     - Minor
     - A ``constrained`` list must name the data pin, and a held level must
       be the integer 0 or 1.
     - ``tests/test_specs.py::test_constrained_list_without_the_data_pin_fails``.

Review of the latches and the clock gate
----------------------------------------

A fresh reviewer, given only the architecture, the issue and the change,
worked cases through it with short ngspice and ``signoff`` runs at
``tt_0p70v_25c``. These are its findings.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Y1. The change could not land as it stood (shown)
     - The pending rows of the three cells were gone while ``lib/`` held
       none of their units, the Makefile's push-out line stopped on a
       missing file, and ``decks/pushout_gate.sp`` was not tracked, so the
       clock gate's push-out check ended in a traceback.
     - Serious
     - All 15 units are committed with their manifests (runs N and O),
       the deck is tracked, and ``python -m ocf`` reports a missing deck
       template as an error with exit 2.
     - The clean-clone CI run P, in which every step passed but
       ``[[rebuilt]]``, whose glob still named all five units of
       ``lib/tt_0p70v_25c`` against the sample's two. It now names the
       sample's flip-flops.
   * - Y2. A committed unit's Liberty text was never compared with the writer (shown)
     - In a copy of the ICGx2 unit, ENA marked ``clock_gate_test_pin``, a
       changed statetable row, ``state_function : "CLK | IQ"`` or DHLx1's
       ``enable : "!CLK"`` all passed ``python -m ocf stale``. The new
       constructs exist only in units outside the CI sample.
     - Minor
     - ``python -m ocf stale`` reads every committed unit's values back,
       writes them again with the current writer and requires the same
       text, line for line, with no simulation.
     - ``tests/test_stale.py::test_committed_text_that_the_writer_would_not_make_fails``
       (the four cases and a flip-flop's timing sense).
   * - Y3. The rule and the independent check disagreed on GCLK's high level (shown)
     - A GCLK that reached 0.91 VDD and sagged to 0.82 VDD passed the rule,
       because the sag was measured from its running peak, while the
       push-out deck fails it.
     - Minor
     - Once GCLK is within 10% of VDD it must stay there until CLK starts to
       fall, besides the running-peak limit. The independent check bounds
       only the late side of each edge (1.1 times the table), as for the
       flip-flops.
     - ``tests/test_gate.py::test_gclk_within_its_high_level_stays_there``
       (0.901 and 0.899 of VDD after 0.95, and the case above). The ICGx2
       units were made again with this rule (run Q).
   * - Y4. A kit input could float in a deck (shown)
     - With ``held`` removed from ICGx2, SE floated in the ENA decks and
       ENA's capacitance came out 1.7% low, past the 1% spot bound, with no
       error.
     - Minor
     - ``timing.instance_ports`` refuses a port that is neither driven nor
       held, naming it.
     - ``tests/test_timing.py::test_a_port_that_is_neither_driven_nor_held_fails``.
   * - Y5. The issue's second ngspice trial is not met
     - As X4.
     - Minor
     - As X4, named in the closing note of the issue.
     - As X4.
   * - Y6. Messages and thresholds for the new cells (shown)
     - A latch's push-out failure read "clock-to-output", the clock gate
       timed its falling edges with the rise thresholds, and the README
       said the disabled check starts at the measured clock edge.
     - Minor
     - A latch's message says "data-to-output", the falling edges take the
       library's fall thresholds, and the README says the disabled check
       starts after the cycle that writes the old enable.
     - ``tests/test_gate.py::test_fall_thresholds_time_the_falling_edges``.

Cases found while building the scan flop, the mapping and the timed paths
--------------------------------------------------------------------------

These cases came up while SDFHx1, the Yosys mapping check and the timed
paths were built. The rows marked "shown" were reproduced by running the
code.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Z1. SE stores the complement of its level where D is high and SI low (shown)
     - SE matters only where D and SI differ. With D high and SI low a
       rising SE stores 0, so a trial that took the output edge from the
       pin's level would wait for QN to fall while it rises, and fail every
       trial.
     - Serious
     - SE is measured twice, once for each pair, and the trial, the
       push-out check and the clock gate's enabled flag take the output
       edge from the state that the cell stores (``Cell.stored``, from
       ``next_state``), not from the pin's level.
     - ``tests/test_constraints.py::test_scan_enable_output_edge_follows_the_stored_state``,
       ``tests/test_pushout.py::test_scan_enable_edges_follow_the_stored_state``,
       and the SE tables of the SDFHx1 units (run W).
   * - Z2. Two groups of one pin and timing type could not be told apart (shown)
     - SE carries two ``setup_rising`` groups. The reader keyed a pin's
       tables by timing type and table name and stopped on the second
       group, and a label by pin alone named both tables alike.
     - Serious
     - Each group of a cell with several entries carries its entry's
       ``when``, the reader selects groups by ``when`` (compared as logic,
       so ``SI & !D`` and ``!D & SI`` are one condition) and refuses a
       ``when`` of no entry, and labels of a pin measured twice carry the
       held levels (``SE_D1_SI0_...``).
     - ``tests/test_liberty.py::test_scan_flop_tables_are_read_back_by_when``,
       ``test_group_under_a_when_of_no_entry_fails`` and
       ``test_a_when_written_in_another_order_is_the_same_condition``.
   * - Z3. A held pin left out of the ``when`` (shown)
     - A first rule left out of the ``when`` every held input whose level
       alone does not change how the pin moves the stored state, so SI's
       groups read ``SE`` and D's ``!SE``. The logic leaves D free while SI
       is measured, but the mux's stacks do not (Z8).
     - Serious
     - Every held input enters the ``when``: D carries ``!SE & !SI``, SI
       ``!D & SE``, SE ``!D & SI`` and ``D & !SI``, and ICGx2's ENA and SE
       ``!SE`` and ``!ENA`` (their values unchanged). Only the Liberty text
       changed, so SDFHx1's units were written again from the cache.
     - ``tests/test_specs.py::test_scan_flop_entries_store_when_and_label``,
       ``test_the_when_of_an_entry_names_every_held_input`` and
       ``test_when_and_label_of_the_gate_and_a_plain_flop``; the stale
       text check of the ICGx2 and SDFHx1 units.
   * - Z4. XOR bound as loosely as OR (shown)
     - ``logic_value`` read ``A & B ^ C`` as ``(A & B) ^ C``. Liberty and
       OpenSTA read it as ``A & (B ^ C)``. No cell uses ``^`` today.
     - Minor
     - ``^`` binds tighter than ``&``.
     - ``tests/test_specs.py::test_logic_value_binds_xor_before_and``.
   * - Z5. The writer dropped a table of no entry, silently (shown)
     - A table whose held levels match no entry of its pin, or whose pin
       is not constrained, was left out of the Liberty with no message.
     - Minor
     - Both are errors of the writer.
     - ``tests/test_liberty.py::test_scan_flop_table_of_no_entry_fails`` and
       ``test_a_table_of_a_pin_that_is_not_constrained_fails``.
   * - Z6. The latch register cannot map at ``ss_0p63v_m40c`` (shown)
     - DLLx2 is not in that corner's library, so Yosys maps the
       negative-level bits onto DHLx1 with an inverted clock, and the check
       fails. A first fix excused the whole design while the absent cell had
       its pending row, which also hid a DHLx1 written ``enable : "!CLK"``
       (the reviewer's case G2 below).
     - Minor
     - The latch register is two designs, one per level. A design all of
       whose expected cells are absent while ``signoff/pending`` holds each
       one's ``ocf:liberty:<cell>/<corner>/present`` row is a listed miss,
       printed as such; any other design is judged whole.
     - ``tests/test_mapping.py::test_a_left_out_cell_with_its_pending_row_is_a_listed_miss``
       and ``test_the_row_of_a_left_out_cell_does_not_excuse_a_fault_of_another``.
   * - Z7. One capacitance run of SDFHx1 took 30 minutes (shown)
     - At ``tt_0p50v_25c`` the capacitance decks of SDFHx1's CLK and D took
       about 1,900 and 806 s of CPU, against 10 to 140 s for every other
       deck, with steps down to 0.01 ps where nothing switched. The stale
       check re-runs every capacitance deck in CI, where the two would
       have added about 15 minutes on 2 cores and taken CI past 60.
       ``rshunt``, ``gmin``, ``itl4``, ``vntol``, ``reltol`` and Gear
       integration did not help.
     - Serious
     - The capacitance deck sets ``abstol`` to 100 pA (ngspice's default,
       1 pA, is the leakage of a 7 nm device). The same decks then ran in
       12 to 17 s and their values moved by at most 0.15% (run X). The deck
       text changed for every unit, so every committed unit was made again
       from an empty cache with the current decks (run Y).
     - The stale check's manifests and spot points of every unit in the CI
       run of this part.
   * - Z8. SI's setup held only with D low (shown)
     - SI was measured with SE high and D low, and its groups carried
       ``when : "SE"``, which leaves D free. In one ``signoff run`` the
       arcs check tried D high and found the cell still failing at
       21.38 ps where the table gives 19.38 ps (setup of SI's falling edge
       at ``tt_0p70v_25c``, clock slew 20 ps, SI slew 80 ps); in the next
       run it tried D low and the same item passed. The logic does not
       depend on D while SE is high, but the mux's stacks do.
     - Serious
     - The ``when`` names every held input (Z3), so each table claims
       only the side state it was measured at, and signoff tries only that
       one. The tables of SI with D high and of D with SI high are not
       built yet: ``spec:sdfhx1-side-states`` in ``signoff/pending``.
     - signoff's arcs items ``CLK-SI@!D&SE`` and ``CLK-D@!SE&!SI`` in the CI
       run of this part.

Review of the scan flop, the mapping and the timed paths
--------------------------------------------------------

A fresh reviewer, given only the architecture, the issue and the change,
worked cases through it by reading the code and running the unit tests, the
mapping at two corners and the timed paths at two corners. The rows marked
"shown" were reproduced.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1. A stage table at half its value passed the timed paths (shown)
     - In a copy of the ``tt_0p50v_25c`` library with ICGx2's ``cell_rise``
       halved, the stage error was 48% but the whole-path errors were
       -9.99% and -9.39%, and the check passed. With DHLx1's D-to-Q rise and
       fall tables swapped it passed too (+3.31%, -2.11%). The hand sum
       reads the same library as OpenSTA, so it checks only how the tables
       are read, and the README said it would catch a factor of 2.
     - Serious
     - Each stage's own delay in OpenSTA must lie within 25% of its
       ngspice delay, the project's own bound, so a stage at half or twice
       the cell fails however small its share of the path. The README says
       what the hand sum checks and what it cannot. A swapped pair of
       tables of nearly equal values still passes the path check; signoff's
       arcs check judges every table against ngspice at 5% or 2 ps.
     - ``tests/test_paths.py::test_stage_gate_bound_is_a_quarter_of_ngspice``
       (24.99 and 25.01 ps against 20 ps, both sides),
       ``test_stage_gate_finds_the_stage_off_in_either_order``.
   * - G2. A listed miss excused every fault of the latch register (shown)
     - At ``ss_0p63v_m40c``, with DHLx1 written ``enable : "!CLK"``, the
       latch register was a listed miss because of DLLx2's pending row, and
       the check passed.
     - Minor
     - As Z6: one design per latch level, and only a design all of whose
       expected cells are absent with pending rows is a listed miss.
     - As Z6.
   * - G3. ``compare`` refused an earlier commit's ICGx2 (shown)
     - The committed ICGx2 of the previous commit has no ``when``, and the
       reader refused it as a reference.
     - Minor
     - A pin with one entry also takes its groups without a condition. Run
       against the previous commit's five ICGx2 units, ``python -m ocf
       compare`` finds every value unchanged.
     - ``tests/test_liberty.py::test_a_pin_with_one_entry_reads_its_groups_without_a_condition``.
   * - G4. ``spec:timed-paths`` stood in the pending list (shown)
     - The check is built, and the issue says its gate is never pending.
     - Minor
     - The row is removed.
     - ``signoff/pending``.
   * - G5. The checked path has DHLx1, not DLLx2
     - The architecture's path names DLLx2. No path times DLLx2's arcs or
       DFFLQNx2's clock arc.
     - Minor
     - DLLx2 was not written at ``ss_0p63v_m40c`` when the check was built,
       and only a latch open while the clock is high passes a rising
       launch in the same phase. A second checked path, DFFLQNx2 into
       SDFHx1, now times DFFLQNx2's clock arc and the scan flop. The
       falling-edge twin through DLLx2 joins the check once DLLx2 is written
       at every corner; until then no path times DLLx2.
     - The path record in ``reports/runs.md``.
   * - G6. Run records cited but missing (shown)
     - The Makefile and this table cited runs V and W, which
       ``reports/runs.md`` did not hold, and the Makefile said CI had passed
       45 minutes where run V took 44 min 20 s.
     - Minor
     - Run V and the runs of this part are recorded, and the Makefile says
       that DFFLQNx2 left the sample before CI would pass 45 minutes.
     - ``reports/runs.md``.
   * - G7. The planted fault applied only with fuzz (shown)
     - ``git apply --check`` refused ``dfflqnx2_rising_edge.patch`` after
       the writer changed near its hunk; ``patch`` applied it with fuzz 2.
     - Minor
     - The patch was made again against the current writer.
     - signoff's faults item in CI run AC.
   * - G8. Two entries of a pin under one condition were accepted (shown)
     - D measured with SI low and again with SI high gives two entries
       whose ``when`` is ``!SE``; their groups could not be told apart
       when read back, which would show only after a full run.
     - Minor
     - ``read_cells`` refuses two entries of a pin whose conditions are the
       same logic.
     - ``tests/test_specs.py::test_two_entries_of_a_pin_under_one_condition_fail``.
   * - G9. ``mapping`` ignored ``--build`` for its libraries
     - ``python -m ocf --build X mapping`` mapped ``build/lib``.
     - Minor
     - ``--libs`` defaults to ``<build>/lib``, as in ``paths``.
     - Read in ``ocf/mapping.py``; the tests pass ``--libs``.

Finding of the third reading that binds the critical-charge part
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1. Halving the step may leave the steps unchanged
     - Under ngspice's truncation control a run whose largest step is
       halved can take the same time points, and the timestep check then
       passes without testing anything.
     - Serious
     - The strike and snapshot decks now run under step control
       (``chgtol`` 1e-18, ``trtol`` 0.5, largest step 20 ps) with
       breakpoints every fifth of a fall constant over the pulse. The
       halved run halves the largest step, the time step of ``tran`` and
       the breakpoint spacing, and divides ``trtol`` by four, because the
       trapezoidal rule's step follows the square root of ``trtol``
       (halving ``trtol`` alone shrank the steps in the pulse by 0.71 to
       0.8 times, finding M4). Its snapshot is taken with the same halved
       limits. The record gives the time points of both strikes, of their
       pulses and of both snapshots, and a check whose halved strike takes
       no more points in the run or in the pulse, or whose counts are
       missing, fails.
     - The timestep records of run AK in ``reports/runs.md`` (the halved
       strikes took 1.7 to 1.8 times the points of the run and 1.9 to 2.0
       times those of the pulse), ``tests/test_qcrit.py::test_timestep_needs_more_time_points_at_half_the_step``
       and ``tests/test_qcrit.py::test_timestep_check_halves_every_step_limit_on_its_own_snapshot``.

Review of the critical-charge part as built
-------------------------------------------

The part (strike spec, storage-node map, strike deck and rules, the
critical-charge grid with its timestep check, the Liberty groups and CSV,
playback, claims, the unseen points and three planted faults) was reviewed
by a fresh reviewer who had only the architecture, the issue and the
change. It worked cases by reading and ran nothing. Rows marked (shown) were
also seen in a run or a test.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Q1. The CSV's peak current differed from the Liberty's
     - The CSV took the peak current from the unrounded charge and the
       check from the 5-digit one, so a charge of 1.234549 fC at 10 ps
       gave 82.559 uA against 82.556 uA, and ``qcrit-csv`` failed on
       honest files (about a third of the rows).
     - Serious
     - Both take it from the charge as written.
     - ``tests/test_qcrit_csv.py::test_peak_is_taken_from_the_written_charge``
       and ``make qcrit-csv`` in CI.
   * - Q2. A playback miss stands in the pending list
     - A node whose model misses playback at 50 ps is left out with a
       ``qcrit:`` row, and CI's playback then passes over it.
     - Minor
     - None. The architecture's misses list names ``qcrit:`` rows for a
       point outside the playback bound, and the rules ask that an item
       whose model misses be left out and listed by name with its error.
       The gate itself is never pending: every written model is played back
       in CI, and a library lacking a group with no row fails. No node
       missed in run AF.
     - ``tests/test_playback.py::test_a_library_without_its_groups_fails_before_any_strike``.
   * - Q3. ``rewrite --charge`` vouched for timing decks it did not run
     - Its manifest listed every current deck of the unit while its
       Liberty kept the committed timing, so a changed clock-to-output deck
       would have been stamped current.
     - Serious
     - ``rewrite --charge`` refuses a unit whose committed manifest differs
       from the current one in any timing deck or input, before any strike.
     - ``tests/test_cli.py::test_rewrite_with_charge_refuses_stale_timing``.
   * - Q4. A cell the kit lacks stopped ``characterise``
     - Printing the strike sites raised ``CellMissing`` before the cell
       could be listed as ``cell:<name>``.
     - Serious
     - The sites of such a cell are not printed, and ``characterise``
       lists it as before.
     - Read in ``ocf/cli.py``.
   * - Q5. The timestep check might test nothing
     - See U1 above.
     - Serious
     - As U1.
     - As U1.
   * - Q6. ``publish`` dropped the rows of a unit written again without its
       charge
     - After ``make fault-unit`` a ``publish`` would have removed the
       cell's CSV rows while its Liberty kept its groups.
     - Minor
     - A unit with no rows file keeps its committed rows; a unit that
       missed loses them.
     - Read in ``ocf/cli.py``; ``qcrit-csv`` would fail on the mismatch.
   * - Q7. ``peak_ua`` names two currents
     - The spec's ``peak_ua`` is the amplitude I0 of the first strike (40 uA
       gives 0.32 fC at 10 ps, a true peak of 21.4 uA), while the CSV's
       ``peak_ua`` is the pulse's true peak.
     - Minor
     - None in the key, which is the architecture's (it calls the key the
       peak amplitude). The README says which is which.
     - README, section Strike spec.
   * - Q8. One unsettled strike removes a unit's charge
     - An error of the timestep job (a strike still unsettled after 16
       settle windows, or output and node that disagree) leaves out every
       group of the unit.
     - Minor
     - None; a unit whose step was not checked writes no charge, and its
       rows name the reason. It happened in run AE at ``tt_0p50v_25c`` before
       the recovery was lengthened, and in no unit of run AF.
     - The misses comparison in CI.
   * - Q9. The claim test strikes one pair and the written value
     - The architecture's two strikes use the upper bracket end; the test
       reads the 5-digit written value, which can lie just below it, and
       strikes only the pair of fall constants where the written charge
       rises least.
     - Minor
     - The written value is what a user reads, and the weakest pair is the
       step most likely to fail; striking all four pairs would cost about
       5 more minutes of CI. The pass line names the pair struck.
     - ``tests/test_qcrit.py::test_claim_strikes_the_pair_that_rises_least``.
   * - Q10. Smaller gaps
     - The 2 and 4 times strikes above 50 fC are left out; rows go to
       ``build/qcrit/<corner>/<cell>.csv``, not one file per corner; an
       integrity stop in ``characterise`` comes after the pool has run
       every job.
     - Minor
     - The left-out strikes are named in the point's record (``unstruck``);
       no point of run AF came near 12.5 fC. The per-unit rows are joined
       into ``reports/qcrit_<corner>.csv`` by ``publish``. The late stop is
       left as it is, since a stop names every broken unit at once.
     - ``tests/test_qcrit.py::test_search_near_the_limit_never_strikes_above_it``.

Cases found while building the critical-charge part
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Q11. The strike came before the bench had settled
     - With the strike three quarters of a settle window after the run
       started (27 ps after the data input turned), DFFHQNx1's SS 010 at
       ``tt_0p70v_25c`` gave 0.857 fC at 10 ps, against 0.976 fC with the
       strike at one settle window and 0.987 fC at one and a half.
     - Serious
     - The strike is placed 1.5 settle windows after the start, where
       every node of DFFHQNx1 moved by at most one bisection step (1%)
       from one window.
     - Run AD in ``reports/runs.md``.
   * - Q12. A strike near the critical charge had not settled at the end
     - At ``tt_0p50v_25c`` the timestep check's strike on DFFHQNx1's MH left
       the output at 0.438 V of 0.5 V at the end of the run, and a strike
       on DFFLQNx2's MS left both output and node near 0.18 V, so the upset
       rule raised an error and every group of DFFHQNx1 there was left out
       (run AE).
     - Serious
     - An output more than 10% of VDD from both rails at the end, or a node
       on the other side of half the supply from the output, has not
       settled, and the same strike runs again with 4 and then 16 settle
       windows of recovery. The second form came up in run AG, where an
       unseen-point strike on DFFHQNx1's MH 010 at ``tt_0p50v_25c`` ended
       with the output settled low and the node past half the supply; before
       it, output and node that disagreed were an error of the point.
     - ``tests/test_strike.py::test_unsettled_strike_runs_again_with_a_longer_recovery``,
       ``test_output_off_a_rail_at_the_end_is_unsettled`` and
       ``test_output_and_node_that_disagree_fail``; run AF, in which no unit
       missed, and run AG2.
   * - Q13. The engine's change of ``bisect.py`` made every constraint job
       new
     - The amplitude axis gained the 50 fC ceiling and a geometric
       bisection, and the cache key hashes ``bisect.py``, so a full
       ``make`` would have run every constraint table of every unit again
       although the offset axis is unchanged.
     - Minor
     - ``rewrite --charge`` finds the critical charge of the committed flop
       units and writes it with their committed timing, after checking that
       the timing decks and inputs are those of the current sources (Q3).
       The sample unit is rebuilt whole in CI from an empty cache, and
       ``[[rebuilt]]`` holds it equal to the committed one.
     - ``[[rebuilt]]`` in CI run AH.
   * - Q14. OpenSTA and Yosys read undeclared attributes quietly
     - With the ``define_group`` and one ``define`` line removed, both tools
       read the groups without a word, so the quiet-read test could not
       show the declarations right.
     - Minor
     - A test holds every ``ocf_`` attribute of a written group declared in
       the header with its type.
     - ``tests/test_liberty.py::test_every_critical_charge_attribute_is_declared_in_the_header``.
   * - Q15. The bare capacitor never settles
     - The hand calculation's node stays where the strike leaves it, so a
       unity buffer on its output failed the settled-output rule near the
       threshold.
     - Minor
     - The test cell reads the node through a steep comparator at half the
       supply, which a test-only netlist may do; the capacitor still sets
       the threshold at C VDD / 2.
     - ``tests/test_strike.py::test_bare_capacitor_upsets_at_half_its_charge``
       (0.08% to 0.25% above C VDD / 2).

Fourth reading: the strike bench
--------------------------------

Findings L1 to L9 of the design review bind the strike bench. L6 and L9
belong to the timing rows of the next part and are given there. The rows
B1 to B7 are cases found while building the bench, and M1 to M9 are the
findings of one fresh reviewer who had only the architecture, the issue and
the change, worked cases through it and ran small experiments of its own.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1. The bench's output load was not stated
     - DFFLQNx2's SH read 9 to 11% above the written model with QN
       unloaded, and 2.93% below it with 5.76 fF.
     - Serious
     - The bench drives the largest load of the delay index (46.08 fF
       for x1 cells, 92.16 fF for x2 cells). Every group and CSV row
       carries ``ocf_output_load_ff``, the CSV check compares it, and
       playback and the claims strike at the group's own load.
     - Run AL (load study) and run AK (the ten units remade, SH 1.1% to
       8.3% lower), ``tests/test_liberty.py::test_output_load_is_written_and_read_back``,
       ``tests/test_qcrit_csv.py::test_a_row_of_another_output_load_is_a_problem``,
       ``tests/test_qcrit.py::test_written_group_is_struck_at_its_own_load``.
   * - L2. A slow output cannot give the verdict
     - At ``ss_0p63v_m40c`` with 92.16 fF QN turns hundreds of
       picoseconds after SH has flipped.
     - Serious
     - The verdict reads the struck node and its partner, both within 10%
       of VDD of a rail at the end; the output is read only before the
       strike. The storage map names each node's partner, tested on all
       six cells. The case written to show QN short of mid-rail at the end
       found it had crossed 166 ps after the strike, and stays as a listed
       miss (B6).
     - ``tests/test_strike.py::test_upset_of_a_loaded_slave_is_read_at_node_and_partner``,
       ``tests/test_strike.py::test_output_is_not_read_at_the_end``,
       ``tests/test_nodemap.py::test_every_node_has_the_other_node_of_its_loop``.
   * - L3. A snapshot per bench saves little in CI
     - Playback and claims strike each group only two or three times.
     - Serious
     - The snapshot is keyed by the held state (cell, corner, load, stored
       value, clock level, data level, step limits) and shared by every
       node, fall constant, playback, claim and unseen point of that state,
       four per flip-flop and corner. The gain is measured per CI line.
     - Run AM (speed study) in ``reports/runs.md``,
       ``tests/test_qcrit.py::test_take_snapshots_runs_each_state_once_and_keeps_an_error_line``.
   * - L4. The timestep check would not halve the steps before the strike
     - A halved strike reading the full-step snapshot moves only the part
       after the strike, and an unsettled snapshot passes.
     - Serious
     - The halved run makes its own snapshot with every limit halved. A
       snapshot must hold the struck node, its partner and the output
       within 10% of VDD of their rails and moving by less than 1% of VDD
       over its last settle window, and the output's last edge must end
       before that window.
     - Run AK's timestep records, ``tests/test_strike.py::test_snapshot_still_moving_stops``,
       ``tests/test_strike.py::test_snapshot_off_its_rail_stops``,
       ``tests/test_strike.py::test_output_turning_inside_the_last_window_stops``,
       ``tests/test_strike.py::test_garbled_snapshot_stops``.
   * - L5. The cache key would not contain the snapshot
     - A deck that named a snapshot file keeps its text when the file
       changes.
     - Serious
     - The snapshot's voltages are written into the filled strike deck as
       ``.ic`` lines, so that they are part of its cache key and of the
       unit's manifest.
     - ``tests/test_qcrit.py::test_snapshot_value_enters_the_deck_and_its_cache_key``
       (the node, its partner, the output and an inner node, each moved by
       1 uV).
   * - L7. The load study cost 3 to 7 CPU hours as first written
     - Every node at every load adds six loads to the grid.
     - Minor
     - Every node at 10 and 60 ps with the smallest and the largest load,
       and the whole index only for nodes that move by more than the 1%
       bisection width (the slave nodes SH), each bisected to 0.1%.
     - Run AL: 104 bisections in 371 s of ngspice CPU.
   * - L8. One load per group cannot hold a least found elsewhere
     - A group whose least charge lies at another load.
     - Minor
     - The group is written at the largest load. The study's rule applies
       to every node at both ends of the index and to every swept load,
       and a least more than one 0.1% step below the largest load's is
       listed with both values in the row ``spec:qcrit-least-load`` of
       ``signoff/pending``, four rows of run AL, 0.14% to 0.20% below.
       Those groups stay written, because the build does not run the study
       and their value lies within the 1% width of the written model.
     - Run AL, ``tests/test_studies.py::test_least_charge_must_lie_at_the_largest_load``.
   * - B1. A ``uic`` start leaves the devices' own nodes at 0 V
     - With every node of a snapshot given by ``.ic`` and ``uic``, the
       BSIM-CMG devices' internal nodes (``#di``, ``#t``), which ``.ic``
       cannot name, started at 0 V: DFFHQNx1's struck node moved by 0.12 V
       in the first 5 ps, and a stack node stayed 45 mV off for more than
       20 ps.
     - Serious
     - The strike deck runs without ``uic``. ngspice's operating point
       holds every named node at its ``.ic`` value, which sets the
       internal nodes, and releases them at the start: every node then
       starts within 11 mV of its snapshot value (the largest was a device's
       internal node), the struck node within 0.06 mV. This departs from the architecture's words (``.ic`` and
       ``uic``) for the reason given.
     - Run AI in ``reports/runs.md``.
   * - B2. Step control stepped over the pulse on a linear node
     - On the bare 1 fF capacitor the truncation control, which does not
       see the behavioural source's own current, took 6 to 13 ps steps over
       a 10 ps pulse, and the charge rule stopped the run.
     - Serious
     - The breakpoint source puts a corner on the strike and every fifth
       of a fall constant over the next five fall constants, so the steps
       inside the pulse are at most 2 ps at 10 ps.
     - ``tests/test_strike.py::test_bare_capacitor_upsets_at_half_its_charge``.
   * - B3. A strike at ``ss_0p63v_m40c`` ran on with steps of 1e-15 s
     - DFFLQNx2's MS 101 at 10 ps, 80 uA: with a capacitor following the
       pulse's shape, and again with the breakpoints of B2, the step
       collapsed about 400 ps into the run where nothing switched, and the
       run had not ended after 120 s (0.76 s without either).
     - Serious
     - ``abstol`` 1e-10 in the strike and snapshot decks, as in the
       capacitance deck: the same run ends in 0.20 s (1e-11 gave 0.30 s,
       Gear 0.54 s). The shape capacitor was dropped.
     - Run AK (every unit whole), run AM (charges against today's decks at
       the same load).
   * - B4. The snapshot's wait moves the charge a little
     - Stack nodes between off devices still drift 15 to 17 mV over the
       snapshot's last settle window. Twice the wait raised every charge of
       both flops at ``tt_0p70v_25c`` by 0.07% to 0.27%.
     - Minor
     - Every snapshot of a cell and corner waits as long, two settle
       windows at the largest load, whatever its load, so that the load
       study compares loads alone (M2). Each snapshot records its largest
       mover. The written values lie at most 0.27% below those of the
       longer wait, on the safe side.
     - Run AP in ``reports/runs.md``.
   * - B5. The halved snapshot took fewer time points
     - Before ``trtol`` was quartered, the halved snapshot of DFFLQNx2 at
       ``ss_0p63v_m40c`` took 1335 points against 1445.
     - Minor
     - With every limit halved and ``trtol`` quartered, every halved
       snapshot of run AK took 1.6 to 1.9 times the points. Snapshot
       counts are recorded, not judged; the strike's counts are.
     - Run AK's timestep records.
   * - B6. The loaded output had crossed by the end (shown)
     - The case meant to show QN still short of mid-rail at the end of a
       strike on DFFLQNx2's SH at ``ss_0p63v_m40c`` with 92.16 fF found QN
       past mid-rail 166 ps after the strike.
     - Minor
     - None. The case stays as a listed miss (a strict ``xfail``); the
       verdict's reason is the architecture's, and the run shows the
       verdict read at the node and partner.
     - ``tests/test_strike.py::test_loaded_output_has_not_turned_at_the_end_of_the_run``.
   * - B7. Master and storage nodes whose least is at the smallest load
     - Run AL: DFFHQNx1's SS 101, DFFLQNx2's MS 010, SS 101 and SS 010 at
       10 ps lie 0.14% to 0.20% lower at the smallest load than at the
       largest.
     - Minor
     - Listed as L8 says, in ``spec:qcrit-least-load``.
     - Run AL.
   * - M1. The committed units were half migrated (shown)
     - The flop units carried ``ocf_output_load_ff`` without its
       ``define``, so ``merge`` refused the headers, and the CSVs lacked
       the column.
     - Serious
     - The ten flop units were remade with ``rewrite --charge`` and
       published, and the other twenty written again by ``rewrite`` for
       the new header line.
     - Run AK, and ``make check`` in run AO.
   * - M2. The snapshot's wait was sized by the load (shown)
     - DFFHQNx1's MH 101 at 10 ps read 0.68947 fC with the wait of
       0.72 fF, 0.69134 fC with that of 46.08 fF, both at 0.72 fF.
     - Serious
     - One wait per cell and corner (B4).
     - Run AL.
   * - M3. The load study's misses reached no list (shown)
     - The script printed its misses and exited 1; a point without a
       result crashed it.
     - Serious
     - The rule applies to every node; a missing point is a miss; the
       misses are listed in ``spec:qcrit-least-load``, and the script's
       rule has its own tests.
     - ``tests/test_studies.py``.
   * - M4. The halved run did not halve the pulse's steps (shown)
     - With ``trtol`` halved the steps inside the pulse shrank by 0.71 to
       0.8 times, and the run's time points grew through the tail alone.
     - Serious
     - See U1 above: ``trtol`` quartered, breakpoints halved, the pulse's
       points counted and required to grow.
     - As U1.
   * - M5. The snapshot's key left out its measuring code (shown)
     - A changed node filter in ``measure_snapshot`` kept the same key.
     - Minor
     - The snapshot deck names ``strike.py`` among its measuring modules.
     - ``tests/test_qcrit.py::test_take_snapshots_runs_each_state_once_and_keeps_an_error_line``.
   * - M6. ``.ic`` on a missing node only warned (shown)
     - ngspice printed "IC on non-existent node" and ran on with that node
       free.
     - Minor
     - The pool treats that warning as a failed run.
     - ``tests/test_pool.py::test_failed_run_is_error``.
   * - M7. The speed study could not fail
     - It returned 0 whatever the ratios and changes, and added up every
       cache entry of its folder.
     - Minor
     - It empties its folder first, and exits 1 on a line over half of
       today's cost, a charge changed by more than 0.5% or a point not
       found.
     - ``tests/test_studies.py``, run AM.
   * - M8. The reader took any finite load
     - ``ocf_output_load_ff : -1`` was read, and playback built a snapshot
       with it.
     - Minor
     - A written load must be a load of the cell's index, else the group's
       checks stop with a message naming it.
     - ``tests/test_qcrit.py::test_written_load_must_be_a_load_of_the_index``.
   * - M9. Smaller gaps
     - No time-point limit in the strike and snapshot decks; the window is
       sized by formula; snapshot CPU left out of the figures.
     - Minor
     - The window is the clock-to-output deck's settle window at the
       largest load, and the snapshot measures the output's last edge at
       the bench load and stops if it ends inside the last settle window.
       Snapshot CPU enters each unit's charge figures and the studies. The
       time-point limit is L6, given with the next part.
     - ``tests/test_strike.py::test_snapshot_measures_the_output_edge_and_the_largest_mover``.

Timing rows: L6 and L9
----------------------

Rows P1 to P7 are the findings of one fresh reviewer who had only the
architecture, the issue and this change, and worked cases through it.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L6. A remedy for the collapsing step covered the timing trials only
     - DLLx2's trials that capture 0 at ``ss_0p63v_m40c`` took about 35 s
       each, one SDFHx1 trial ran 40 minutes, and the path through DLLx2,
       the push-out deck, the spot points and the strikes reach the same
       states.
     - Serious
     - Every ngspice run is bounded: the pool arms ``stop after 20000``
       before every analysis of the deck that ngspice reads, and a run that
       passes it fails with a message naming its deck and is never cached.
       The limit is armed by the pool, not written into the templates, so
       that the filled decks and the units' manifests stay as they are; it
       is about six times the largest count of the project's runs. The
       remedy, ``abstol=1e-11``, is a cell's ``options`` at a corner in
       ``cells.toml``, which every deck of that cell at that corner sets
       (delay, capacitance, constraint and clock-gate trials, push-out
       check, snapshot and strike, and the timed paths through the cell)
       right after its title; a deck that sets the same option itself later
       keeps its own (the capacitance, snapshot and strike decks, at 1e-10).
     - ``tests/test_pool.py::test_run_past_the_limit_fails_and_is_not_cached``,
       ``tests/test_deck.py::test_options_follow_the_title_and_none_leave_the_text``,
       ``tests/test_paths.py::test_path_sets_the_options_of_its_cells``,
       runs AR, AS and AU in ``reports/runs.md``.
   * - L9. A 0.5 ps bound on remade tables equals the bisection width
     - A remedy that moves the boundary by 0.05 ps can move the passing
       end by a whole step.
     - Minor
     - SDFHx1 at ``ss_0p63v_m40c`` was remade with the remedy, its rows
       bisected from the same starts as before. 238 of its 240 committed
       constraint values came out the same, two moved by 0.43 ps, less
       than one step (D's setup of the falling edge at data and clock slew
       320 ps, 3.0007 to 2.5721 ps, and SE's hold of the rising edge with
       D low and SI high at 80 ps, -14.5747 to -14.146 ps); delays and
       slews moved by at most 0.029% and the capacitances not at all.
       On the 6x6 index (run BN) all 3,824 values at the old grid points
       came out the same.
     - Runs AU and BN in ``reports/runs.md``.
   * - N1. The kit note names the wrong drifting node of DLLx2
     - The note names the node between MM9 and MM8, which MM8 holds at
       1 nV; the node that drifts is pu1 (``N_13_1``), between MM3 and MM1,
       and pd2 sits between two off devices.
     - Minor
     - The run record names the nodes; the note lies outside the project.
     - Run AS.
   * - N2. SDFHx1's side states are not built
     - D is measured with SI low only and SI with D low only.
     - Serious
     - Not built in this part: the tables of D with SI high and SI with D
       high at five corners, with their ``sdf_cond``, need SDFHx1 made again
       at every corner. ``spec:sdfhx1-side-states`` stays in
       ``signoff/pending``.
     - ``signoff/pending``.
   * - P1. A trial stopped at the limit was cached with its row (shown)
     - With the limit lowered to 50 from the second run on, a constraint
       row's first trial stopped, ``measure_row`` turned the
       ``MeasureError`` into a point with status "error", and the row was
       cached.
     - Serious
     - A trial stopped at the limit raises ``Stopped``, as one stopped by a
       signal does, so the whole row fails and is not cached. A strike
       stopped at the limit already failed its job.
     - ``tests/test_constraints.py::test_a_trial_stopped_at_the_time_point_limit_fails_the_row``.
   * - P2. The tests ran ngspice without the limit
     - ``tests/test_standin.py`` ran DFFLQNx2 at
       ``ss_0p63v_m40c`` with a plain ``ngspice -b``, as did five more
       test files.
     - Serious
     - Every test runs its deck through ``pool.run_bounded``, and a test
       holds the pool's two calls the only ones that start ngspice.
     - ``tests/test_pool.py::test_every_ngspice_run_goes_through_the_limit``.
   * - P3. The limit's basis left out the constraint rows
     - Run AT's own record held 4,111 points against the 3,168 quoted, and
       DLLx2's crawling trials took 3,745.
     - Minor
     - Run AR now counts runs AT and AU; the limit is about five times
       4,111, and the README says that a slow run can stay under it.
     - Run AR in ``reports/runs.md``.
   * - P4. Snapshot and strike decks keep abstol 1e-10 (shown)
     - The cell's ``abstol=1e-11`` comes first, and the template's own
       ``abstol=1e-10`` later wins, while the records said every deck ran
       at 1e-11.
     - Minor
     - By design a deck's own later setting wins, which keeps the
       capacitance deck's and the strike bench's tested settings; the
       README, L6 and runs AS and AU now say which decks keep their own.
     - ``tests/test_deck.py::test_options_follow_the_title_and_none_leave_the_text``.
   * - P5. A misspelt corner or value in ``options`` was dropped (shown)
     - ``options = {ss_0p63v_m40C = "abstol=-"}`` was read, and the option
       never reached a deck.
     - Minor
     - Every value must read as a number, and a corner that no corner spec
       holds stops ``characterise``, ``qcrit``, ``rewrite`` and ``stale``.
     - ``tests/test_specs.py::test_garbled_cell_options_fail``,
       ``tests/test_specs.py::test_options_for_a_corner_no_spec_holds_fail``.
   * - P6. CI was not measured on this change's commit
     - Run AO ran before DLLx2 at ``ss_0p63v_m40c``, its path and the
       latch register at that corner joined CI.
     - Serious
     - CI ran again on the final commit, 2 cores, and is recorded.
     - Run AW in ``reports/runs.md``.
   * - P7. Stale lines in the run record
     - "Not measured yet" still listed DLLx2 at ``ss_0p63v_m40c``; run AT
       left out ICGx2's moves; run AS's scripts were not kept.
     - Minor
     - The lines were mended. Run AS's ad hoc scripts stay out of the
       project, and its record says so.
     - ``reports/runs.md``.


Side states of the scan flop and the critical charge of every cell
------------------------------------------------------------------

This part measures SDFHx1's D at both levels of SI and its SI at both
levels of D, writes each entry's ``sdf_cond``, and finds the critical charge
of the latches, the clock gate and the scan flop. It departs from the
architecture in three places, each written down in the README: a held state
also names the inputs tied to their rails (the scan flop is struck with SE
low and with SE high, and its D and SI both follow the data input), a group
of such a strike carries them as ``ocf_when``, declared in every library
header, and the critical-charge CSV and the misses key carry them too (a
``when`` column, and a last part of the key as in ``.../MH/101/SE1``).
Findings R3, R6, R7 and T6 bind it. Rows E1 to E8 are the findings of one
fresh reviewer who had only the architecture, the two issues and the
change, and worked cases through it by reading and running unit tests; rows
F1 to F4 are cases found while building.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R3. Bisection too coarse for the timestep rule and rise claims
     - The four new cells run the same grid, timestep check and claims as
       the flops.
     - Serious
     - The same code: the timestep pair is bisected to 0.1% on the first
       strike of each cell and corner (MH 101 of the latches and the clock
       gate, MH 101 with SE low of the scan flop), and a claim is written
       only where the bracket ends resolve the rise.
     - Runs AY, AZ and BA in ``reports/runs.md`` (every timestep move and
       its time points); ``make playback`` runs every claim at every corner.
   * - R6. Node map on finger-split cells
     - DLLx2 and ICGx2 split devices into fingers.
     - Serious
     - The map of the two-flop part; run AX prints the map of the four
       cells (node, extracted terminal, struck device, nfin, partner).
     - ``tests/test_nodemap.py`` on all six cells; run AX.
   * - R7. Planted faults not caught
     - A strike rule broken on a new cell.
     - Serious
     - The direction, charge and limit rules stop every cell's jobs
       alike; the planted polarity fault stays on DFFHQNx1's MH.
     - signoff's faults check in ``make check``.
   * - T6. Stale critical-charge CSVs
     - A changed, missing or extra row, now also for a group under held
       levels, whose rows are keyed by their ``when``.
     - Serious
     - ``python -m ocf qcrit-csv`` compares every committed row with the
       committed Liberty by cell, node, polarity, ``when`` and fall
       constant, and every group with its rows.
     - ``tests/test_qcrit_csv.py`` (changed, missing and extra rows, and
       ``test_groups_under_held_levels_have_rows_of_their_own``).
   * - E1. The scan flop's committed units stopped merging
     - The new header define reached 25 of the 30 units; SDFHx1's old
       header made ``merge`` stop at every corner.
     - Serious
     - The change lands with SDFHx1 made again at every corner (its six
       entries, its new header, then its critical charge).
     - Runs AX and BA; ``make sample-merge`` in CI merges every corner and
       stops on a differing header.
   * - E2. The load study parsed a job name by splitting at underscores
     - ``MH_101_SE0_load46.08`` broke the unpacking, and two modes of one
       node would have shared a key.
     - Moderate
     - The study keys its results by the strike's label, read by
       ``strike_of``, which refuses a name that is not a study job's.
     - ``tests/test_studies.py::test_study_jobs_name_their_strike`` and
       ``test_garbled_study_job_name_fails``.
   * - E3. A held set whose following inputs select the stored input
     - ``held = {D = 0}`` left SE and SI both following the data input, so
       the state was written through one mux input and held through the
       other.
     - Minor
     - The state function with the held levels must follow exactly one of
       the free inputs.
     - ``tests/test_specs.py::test_bad_held_levels_of_a_strike_name_file_and_key``
       (``select_d``, ``select_si``).
   * - E4. A strike without ``held`` hid the inputs it tied
     - ICGx2's groups tied SE low with no ``ocf_when``, and ``MH_101`` and
       ``MH_101_SE0`` could name one state twice.
     - Minor
     - A strike of a cell with more than one input must name its held
       inputs; ICGx2's strikes give ``held = {SE = 0}`` and its groups carry
       ``ocf_when : "!SE"``.
     - ``tests/test_specs.py::test_a_strike_of_a_cell_with_several_inputs_names_its_held_inputs``;
       run AZ.
   * - E5. ``sdf_cond`` was not checked against its ``when``
     - Swapping ``adacond0`` and ``adacond1`` passed every check.
     - Minor
     - A test reads the kit's own library and requires, for each entry, the
       ``sdf_cond`` of the kit's group of the same pin with the same
       condition.
     - ``tests/test_specs.py::test_each_sdf_cond_is_the_kits_for_the_same_when``
       and ``test_a_swapped_sdf_cond_is_not_the_kits``.
   * - E6. The planted polarity fault applied only with fuzz
     - The change edited a context line of
       ``tests/faults/mh_polarity_inverted.patch``.
     - Minor
     - The patch was made again against the new ``strike.py`` (and again
       after the window bench changed the same lines); a test applies every
       planted fault without fuzz.
     - ``tests/test_fault_patches.py``; signoff's faults check in
       ``make check``.
   * - E7. The held levels sat inside the polarity part of the misses key
     - ``qcrit:.../SH/101_SE1``.
     - Minor
     - The held levels are a part of their own, ``qcrit:.../SH/101/SE1``.
     - ``tests/test_specs.py::test_held_levels_of_a_strike_name_its_group``.
   * - E8. The architecture's words no longer cover the held state
     - Its held state lacks the held inputs, its define list lacks
       ``ocf_when``, its CSV and misses key have no held levels, and its
       SDFHx1 row reads "D when !SE, SI when SE".
     - Minor
     - The architecture is the shared design and is not edited here; the
       README describes the held inputs, ``ocf_when``, the ``when`` column,
       the key and the six constrained entries, and this section records the
       departure.
     - README, "Critical charge" and "How the cells are characterised".
   * - F1. SI's setup 2 ps short with D high (row N2)
     - D was measured with SI low only and SI with D low only, while the
       scan mux's stacks load the cell differently at the other level.
     - Serious
     - Six entries: D at both levels of SI, SI at both levels of D, SE
       twice, each group with its ``when`` and the kit's ``sdf_cond``.
       The stale check and the push-out check at ``tt_0p70v_25c`` read the
       new tables as they read the others.
     - Run AX (SDFHx1 at every corner), run BC (signoff's setup and hold
       items); ``tests/test_pushout.py::test_written_values_and_bounds_of_the_scan_flop``.
   * - F2. Grid runs were matched to groups by splitting the job name
     - ``characterise`` read node and polarity as the last two parts of
       the job's name, which a held label breaks.
     - Moderate
     - Runs are given by the group's label.
     - ``tests/test_qcrit_csv.py::test_rows_of_a_cell_follow_its_groups``.
   * - F3. A local name hid the held levels in ``held_bench`` (shown)
     - The first scan-flop strike stopped with a TypeError.
     - Minor
     - The local was renamed.
     - ``tests/test_strike.py::test_held_inputs_are_tied_and_the_others_follow_the_data_input``.
   * - F4. A test whose edit stopped matching read the good cell list
     - ``test_two_entries_of_a_pin_under_one_condition_fail`` replaced a
       text that ``sdf_cond`` had changed, so it read the listed cell and
       failed with "did not raise" rather than on the case it is for.
     - Minor
     - The test first asserts that the text it edits is there.
     - ``tests/test_specs.py::test_two_entries_of_a_pin_under_one_condition_fail``.
   * - F5. SE's setup with D high and SI low also crawled at 0.5 V (shown)
     - Remade at ``tt_0p50v_25c``, two trials of
       ``SE_D1_SI0_setup_rising_fall_constraint`` (clock slew 20 and 320 ps)
       passed the limit of 20,000 accepted time points, the row that ran 40
       minutes at ``ss_0p63v_m40c`` in run W; the committed table had been
       made before the limit existed.
     - Serious
     - The cell's option ``abstol=1e-11`` now holds at ``tt_0p50v_25c`` too,
       and SDFHx1 was made again whole there. Against the unit made at the
       default, bisected from the same starts, no constraint value moved by
       more than 0.43 ps (one step is 0.5 ps), no delay or slew by more than
       0.034%, and no capacitance.
     - Runs AX and AX2 in ``reports/runs.md``; the stale check's manifests.


Strike-window profiles
----------------------

The profiles follow "Strike-window profile" in the architecture, with four
departures that the README describes: a latch cell's nodes also get an
``inactive`` profile at their closing edge (the architecture names slave
nodes only); a reference before the edge is struck on a bench whose clock
stays at its level before the edge, since the opening edge would rewrite
it; sweep points are searched up to eight times the reference rather than
50 fC; and the direction rule of a window strike takes out a run of the same
bench without a strike. Findings S3, T1 and T2 bind the part. Rows G1 to G5
are cases found while building it, and rows H1 to H10 the findings of one
fresh reviewer who had only the architecture, the design review, the issue
and the change, and worked cases through it by reading and running small
snippets.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S3. Zero window on slave nodes
     - A slave struck before the active edge is rewritten when it opens.
     - Serious
     - Every slave node has a second, labelled profile around the inactive
       edge, where its latch closes, and one slave profile of each
       flip-flop is checked by direct strikes.
     - ``tests/test_window.py::test_every_node_is_swept_at_the_active_edge_and_a_slave_at_its_own_too``;
       ``make window-check``; run BH in ``reports/runs.md``.
   * - T1. The window's threshold was the profile's own limit
     - A reference from the grid, at the other data level, and a 1%
       bisection would count a profile 0.5% under it as vulnerable.
     - Serious
     - Each profile's reference comes from its own bench at the same data
       level, at least 200 ps (and the settle window at the bench's load)
       from the edge; a time counts only more than 5% below it, and a width
       reaching either end is clipped.
     - ``tests/test_window.py`` (the dip crossing between points, 4.9% and
       5.1% below, a dip at either end, no dip, both orders around the
       minimum) and ``test_reference_lies_in_the_opaque_phase``.
   * - T2. Slave nodes swept only around the inactive edge
     - A strike on SH just after the active edge can write back into the
       master through the open slave gate.
     - Serious
     - Every node is swept around the active edge and written even at
       zero width; the inactive-edge profile is a second, labelled one.
     - The window CSV, whose ``edge`` column names each profile's edge;
       run BH.
   * - G1. The clock edge moved the node toward its rail (shown)
     - DFFHQNx1's MH at ``tt_0p70v_25c``, 10 ps after the edge: "first
       excursion +0.9 mV moves toward the rail the node holds", before the
       strike's own move.
     - Serious
     - The direction rule of a window strike takes out a run of the same
       bench without a strike, which must leave the state as it was.
     - ``tests/test_strike.py::test_baseline_takes_the_edges_own_move_out_of_the_direction_rule``
       (a real wrong-way pulse is still stopped) and
       ``test_a_state_that_flips_without_a_strike_stops``.
   * - G2. A state read at the strike caught the edge's own overshoot (shown)
     - ICGx2's MH at 0.774 V at the strike on the edge, read as "not at
       0.700 V before the strike".
     - Serious
     - The node, partner and output are read at the bench's lead, before
       the edge; on a bench without an edge that is the strike's time, as
       before.
     - ``tests/test_strike.py::test_state_is_read_before_the_edge``.
   * - G3. A reference before the edge was rewritten by the edge (shown)
     - DFFHQNx1's SH 101 at the active edge: the reference struck 210 ps
       before it was out of reach, since the slave opened within its run.
     - Serious
     - That reference is struck on a bench whose clock stays at its level
       before the edge.
     - ``tests/test_window.py::test_reference_lies_in_the_opaque_phase``;
       run BF.
   * - G4. Strikes far above the window failed in ngspice (shown)
     - Open latches near 20 fC: "timestep too small" on DFFHQNx1's MS 010
       from -60 to -20 ps, and SS 101 at 4 times 4.7 fC did not upset.
     - Serious
     - A sweep point is searched up to eight times the reference, and a
       failed run is its point's error and makes the profile a listed miss.
     - ``tests/test_qcrit.py::test_search_under_a_lower_ceiling_strikes_nothing_above_it``;
       run BF.
   * - G5. A local name hid the data level in ``held_bench`` (shown)
     - The output's last edge was kept as ``turn``, the name of the new
       argument, so every window snapshot turned its data input over.
     - Serious
     - The local was renamed.
     - ``tests/test_strike.py::test_snapshot_of_a_window_state_keeps_the_data_input``.
   * - H1. Latch cells swept only at the edge where they open
     - DHLx1 and DLLx2 would read width zero in all 40 profiles, the S3
       case again.
     - Serious
     - Latch-cell nodes get an ``inactive`` profile at their closing edge,
       with the reference after it.
     - ``tests/test_window.py::test_every_node_is_swept_at_the_active_edge_and_a_slave_at_its_own_too``;
       run BH.
   * - H2. The direct-strike check could pass for a wrong profile
     - A mirrored offset or a lost edge would be reproduced by the check's
       own bench; a reference taken on the wrong side went unchecked.
     - Serious
     - Every strike deck saves the clock; a window strike's clock must
       cross once, in the edge's direction, within 0.5 ps of the edge, and
       its pulse must start within 1 ps of the strike. The check strikes
       the profile with the deepest dip and also its reference. Its
       tolerance stays the issue's (5% or 0.05 fC), and the README says
       that the floor is 10% at 0.5 fC.
     - ``tests/test_strike.py::test_window_clock_must_cross_once_at_its_edge``,
       ``test_pulse_must_start_at_the_strike``,
       ``tests/test_window.py::test_direct_check_strikes_the_deepest_slave_profile_of_each_flop``.
   * - H3. ICGx2's reference struck while GCLK still rose
     - The reference lay 220 ps after the edge, GCLK's transition at the
       bench's 92.16 fF takes 415 ps at ``tt_0p70v_25c``.
     - Moderate
     - The reference lies the larger of 200 ps and the settle window at the
       bench's load from the edge.
     - ``tests/test_window.py::test_reference_lies_in_the_opaque_phase``.
   * - H4. The sample rebuilt windows that nothing compared
     - ``build/sample`` made DFFHQNx1's profiles, and no check held them
       to the committed ones.
     - Moderate
     - ``python -m ocf window-rebuilt`` in ``make sample-merge`` holds every
       rebuilt row equal to the committed one, text for text but for the
       run, whose cache key covers the measuring code.
     - ``tests/test_window.py::test_rebuilt_rows_must_equal_the_committed_ones``;
       CI run BJ.
   * - H5. ``make window-plot`` failed on a profile out of reach everywhere
     - DFFHQNx1's SS 101 at the active edge has no found point.
     - Moderate
     - Points out of reach are drawn at their bound; the command's errors
       end with a message, not a traceback.
     - ``tests/test_window.py::test_a_profile_out_of_reach_everywhere_is_drawn_at_its_bounds``.
   * - H6. A master upset that the slave captures is not seen
     - DFFHQNx1 with CLK high, MH struck 30 ps before CLK falls: the
       transparent slave takes the wrong value, CLK falls, the master
       reopens and is restored, and the rule reads MH and MS only.
     - Moderate
     - Not built: the architecture asks for no such profile. The README
       names the gap.
     - README, "Strike-window profile".
   * - H7. Errors of the new commands ended in a traceback
     - A missing CSV or snapshot raised ``WindowError`` or
       ``IntegrityError`` uncaught; the check needed every flip-flop's
       profile where it strikes only the first.
     - Minor
     - Both errors are caught by the command line; the check asks only for
       the flip-flops it strikes.
     - ``tests/test_window.py::test_direct_check_strikes_the_deepest_slave_profile_of_each_flop``.
   * - H8. The CSV lacked the stored state, load and peak charge
     - ``peak_upsets`` could not be read from the file alone.
     - Minor
     - Columns ``stored_state``, ``output_load_ff`` and ``peak_fc``; the
       window CPU is recorded apart from the grid's on every path.
     - ``tests/test_window.py::test_csv_refusals_name_the_line``.
   * - H9. Changes of the edge's timing did not reach every manifest
     - A profile whose reference lies before the edge names no clock
       waveform in its first deck.
     - Minor
     - Every window deck's plan names the edge's time, direction and ramp
       and the reference's time; the snapshot deck's title no longer says
       that the data input turns over.
     - The stale check's manifests.
   * - H10. Documents that had to change
     - Run BF cited before it was recorded; S3, T1 and T2 said "not
       built"; ``spec:window-profile`` still pending.
     - Minor
     - This section, the README and ``reports/runs.md``; the pending row is
       removed.
     - ``reports/runs.md``.

Setup and hold between grid points
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1. Setup and hold missed between grid points
     - DHLx1 D setup, fall, ``tt_0p50v_25c``, (160, 160) ps: 68.55
       read, 61.31 bisected.
     - Serious
     - Index gains 40 and 160 ps; every unit checks its tables between
       them.
     - ``ocf/between.py``; runs BL to BN.
   * - I2. A stopped trial left a table out
     - SDFHx1 SE setup, fall, D high, SI low, ``ss_0p63v_m40c``, (226.3,
       226.3) ps: "Timestep too small" at 107.596 ps.
     - Minor
     - A trial so stopped runs once more under Gear's rule.
     - ``tests/test_constraints.py``; run BQ.
