Design review
=============

Before design work the plan was given, with the requirements and nothing else, to reviewers who had no part in it. Each row below is a fault that was shown with a concrete case, the change made, and the test or run that covers it. Rows 1 to 10 come from the first review of the plan. Rows 11 onwards come from later reviews of changes to the architecture and from the cases of a second review of the plan (marked "second review"). Rows 54 to 62 come from the review of the plan that brings sg13g2_mux4_1 into CI, rows 64 to 70 from the review of the engine rules v8, rows 72 to 76 from the review of the release build and its fixed CI sample, rows 81 to 88 from the review of the PBTI plan, rows 90 to 95 from the review of a side-state rule that was tried against the release's transients per grid point and not landed, rows 101 to 104 from the review of a refinement cap of sixteen, which release run R-7 tried and which was not kept, rows 105 to 109 from the review of the next release's plan (the enable's start state, the cost measure, the flip-flops and the IO pads), and rows that were found while building or measuring say so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Points set by ``alter`` and then ``reset``: ngspice sources the stored deck again, so every column of a table repeats the first load, and each point pays the model load again.
     - serious
     - Points are set by ``alter`` with no ``reset``, each with its own ``tran`` line.
     - ``tests/test_engine.py::test_two_points_of_one_deck_differ``
   * - 2
     - ``reset`` between the fresh and the aged point of a Monte Carlo sample draws the kit's mismatch twice, and the fitted slope falls to about -0.8 on a correct design.
     - serious
     - Fresh and aged of one sample differ only by ``alter`` of the ``Vnbti`` sources, with ``.option seed`` in the deck.
     - ``test_fresh_vth_repeated_after_the_aged_point_agrees_within_1_uV``; ``icwear:spec:mc_shift_slope`` (-0.921)
   * - 3
     - The CI budget counted about 2,500 transients a corner where the requested cells need about 6,300, and sg13g2_mux4_1 and the slow corner cost more per transient.
     - serious
     - Select pins are grouped as the kit does, CI runs a fixed sample, each fault rebuilds one cell at one corner, and the budget is measured.
     - ``reports/budget_mux4.md``; CI wall time in each closing note
   * - 4
     - A fixed stop time either wastes steps or cuts off slow points (nor2b_1 at slow_1p08V_125C, 2.507 ns into 300 fF, needs 16 to 20 ns).
     - serious
     - The stop time is set from the previous point and extended at most three times until both edges settle within 1% of the rail; the maximum step is min(5 ps, ramp/50).
     - ``test_slowest_point_at_the_slow_corner_settles``, ``test_unsettled_point_raises_and_caches_nothing``, ``test_fastest_point_agrees_with_a_finer_step``
   * - 5
     - Refinement per table: the maximum of two crossing states is 14% high between points, and tables with different indices have no point-by-point maximum or ratio.
     - serious
     - One index set per arc, shared by its groups, states and both corners; every state is simulated at each centre.
     - sign-off's between-point items (arcs); ``test_side_state_selection``
   * - 6
     - Edge sense judged at 2.507 ns into 1 fF, where ageing moves both edges by the same time, fails a correct build.
     - serious
     - Edge sense is judged at 18.6 ps into the largest load against an alpha-power hand estimate.
     - ``tests/test_edge_sense.py``; faults ``shift_on_nmos`` and ``shift_sign_inverted``
   * - 7
     - A hand check of the numbers computed by the stress code passes a writer that moves the sources to NMOS.
     - serious
     - The check reads every ``Vnbti`` source and the device type it drives from the written aged netlist.
     - ``tests/test_stress_hand.py``; fault ``shift_on_nmos``
   * - 8
     - At 10 mV the standard error of n is 0.004 to 0.009, so the fixed seed decides the n-fit bound of 0.01.
     - serious
     - A fixed synthetic set whose 3-sigma error lies below 0.01, and a smaller shift as the case just past the limit.
     - not built yet (the threshold study); listed as ``icwear:spec:power_law_n``
   * - 9
     - A cache keyed on the deck text alone serves old tables after an included netlist changes, and serves a fault copy the clean values.
     - serious
     - The key holds the bytes of every included file (netlist, model and OSDI files).
     - ``test_changed_netlist_byte_misses_the_cache``
   * - 10
     - Yosys's ABC cannot map a design to the six requested cells alone.
     - serious
     - sg13g2_inv_1 joins the characterised cells.
     - not built yet (the mapping check); listed as ``check:mapping``
   * - 11
     - The planned Tcl derate takes the largest ratio of a cell as its late factor. For sg13g2_inv_1 that is 1.614 (cell_rise at 2.507 ns and 1 fF), which makes the late delay at 18.6 ps into 300 fF 51% high, and with no early factor hold on fresh delays is 40% optimistic at 2.507 ns and 1 fF.
     - serious
     - When the Tcl file is built it writes a late factor from the largest and an early factor from the smallest defined ratio, and both are played back against direct aged runs. The aged Liberty remains the model for sign-off.
     - not built yet; listed as ``output:derate_tcl``
   * - 12
     - Playback by the aged-minus-fresh difference cannot fail, because bilinear lookup is linear in the values and the fresh and aged tables share one index, so fresh plus difference equals the aged lookup.
     - serious
     - Playback uses the model that users apply: the fresh lookup times the ratio lookup. The difference stays in the CSV as information.
     - not built yet; listed as ``check:derate_playback``
   * - 13
     - The second edge started once the output was within 1% of the rail (12 mV at 1.2 V), so its delay could be up to 2% short, and the table depended on the window left from the previous point, which is not in the cache key.
     - serious
     - Both edges must settle within 0.1% of the supply before the second edge and at the stop time, which bounds the effect to 0.2%. The window stays out of the key.
     - ``test_second_edge_does_not_depend_on_the_window``, ``test_unsettled_point_raises_and_caches_nothing``
   * - 14
     - With the kit's 300 fF limit the aged rise_transition of sg13g2_nor2b_1 A to Y at 2.507 ns reaches 2.626 ns, above every input's max_transition (2.5074 ns), so an allowed load drives the next cell outside its tables.
     - minor
     - Each output's max_capacitance is the lower of the kit's value and the load at which the output transition first reaches the inputs' max_transition, in each corner.
     - ``tests/test_limits.py``
   * - 15
     - The cache key left out the kit's ``.spiceinit`` (OSDI loads and source path) and the measurement code, so an edit to either would reuse old values.
     - minor
     - The bytes of ``.spiceinit``, ``tasks.py`` and ``measure.py`` join the key.
     - ``test_changed_measurement_code_misses_the_cache``
   * - 16
     - Second review, case 1: every cell on loads of 1 fF to 300 fF leaves sg13g2_buf_8 characterised over 37.5 fF per unit of drive, and STA extrapolates far past the table.
     - serious
     - Each arc starts from the kit cell's own index axes (sg13g2_buf_8 to 2.4 pF) and max_capacitance is written for every output (row 14).
     - sign-off's arcs items once sg13g2_buf_8 is built; listed as ``icwear:liberty:sg13g2_buf_8/*/present``
   * - 17
     - Second review, case 2: a ratio of aged to fresh delay near zero or negative (nor2b_1 A to Y at 2.507 ns) is meaningless and would set the cell's derate.
     - serious
     - A ratio is written as undefined where the fresh value lies below 2 ps, and the CSV carries the aged-minus-fresh difference. In the run of ``make ci`` the premise did not hold at typ_1p20V_25C, where that delay is about +140 ps.
     - ``test_ratio_is_undefined_just_below_the_floor``, ``test_derate_at_a_grid_point_against_direct_runs``
   * - 18
     - Second review, case 3: every shift is a reading minus one noisy fresh reading, so the Jacobian of the k, n fit understates the error of n (3-sigma 0.013 against 0.006 at 20 mV).
     - serious
     - The threshold study is to fit the raw readings with the fresh value as a third parameter and use that covariance; sets of 30 mV and 50 mV are judged, 20 mV is the unresolved case.
     - not built yet; listed as ``icwear:spec:power_law_n``
   * - 19
     - Second review, case 4: the budget priced sg13g2_mux4_1 like a small cell, with most of its 64 group states needing full grids.
     - serious
     - One select-pin table of sg13g2_mux4_1 is timed at typ_1p20V_25C and slow_1p08V_125C and the per-corner cost is recomputed from it.
     - ``reports/budget_mux4.md``
   * - 20
     - Second review, case 5: no check compares pin capacitance with a second method, so a doubled value passes every check.
     - serious
     - The input capacitance of sg13g2_nor2b_1 A from the charge method is compared with a quasi-static AC sweep within 20%. The capacitance of ebufn_2 Z with the driver off waits for that cell.
     - ``test_pin_capacitance_against_an_ac_sweep``; ``icwear:liberty:sg13g2_ebufn_2/*/present``
   * - 21
     - Repair, case 1: pin capacitance integrated until the output settles is the whole static charge, 3.749 fF on sg13g2_inv_1 A for both edges at every slew and load, 31% above the kit's 2.919 fF and outside its range. A kit sg13g2_inv_1 into eight such capacitors is 23% to 25% slower than into eight real sg13g2_nor2b_1 A pins.
     - serious
     - The charge is integrated from the ramp start to its 50% point and divided by half the swing, per edge, largest over the side states; ``capacitance`` is the mean of rise and fall, as the kit's values are. On sg13g2_nor2b_1 A this gives 2.781 fF rising and 2.638 fF falling, and the driver's delay into eight written capacitors agrees with eight pins within 0.8%. Sign-off's own comparison takes the whole charge, so ``[models] differs`` names the definition and the test that judges it.
     - ``tests/test_pin_capacitance.py`` (driver into eight pins of nor2b_1 A, nor2b_1 B_N and buf_8 A, fresh and aged; a second batch run of the charge within 0.5%; unequal rise and fall through the writer)
   * - 22
     - Repair, case 2: ``icwear age`` never emptied its per-cell folders and the merge took every file there, so after a run with another profile or fewer cells the merged library held cells of the earlier run, and ``make`` saw nothing to do because the stamp depended on the profile alone.
     - serious
     - A run writes into ``OUT/.staging`` and replaces its corners' folders only on success, with a manifest of the cells written; the merge takes exactly the manifest; the stamp depends on the profile, the cell list, the corner and every package source.
     - ``tests/test_age_outputs.py`` (two builds in a row, a failed build, the make stamp)
   * - 23
     - Repair, case 3: ``icwear age`` with an unsupported or misspelt cell, an unknown corner or a wrong ``PDK_ROOT`` ended in a traceback with exit 1.
     - moderate
     - The kit, the corner and every cell are checked before any simulation; each problem is one line, a cell whose kind is not built names its pending row, exit 2, nothing written. Progress goes to stderr after each round.
     - ``test_every_problem_is_a_line_and_nothing_is_written``, ``test_corner_and_kit_problems``
   * - 24
     - Repair, case 4: sg13g2_buf_8 ran but was not in ``make ci``, so its sign-off items stood on the pending list.
     - moderate
     - sg13g2_buf_8 joins ``make ci`` on the kit's own load axis (to 2.4 pF).
     - sign-off liberty, logic and arcs items of sg13g2_buf_8 at both corners
   * - 25
     - Repair, case 5: the profile accepted a falling duty table (0.61 at alpha 0.2, then 0.42 at 0.5) and an ``n_mu`` whose median disagrees with ``model.n``.
     - moderate
     - A factor below the one before it is an error naming both entries; a median exp(``n_mu``) more than 10% from ``model.n`` is a warning in the report and the aged Liberty.
     - ``test_limit`` (falling factor, 0.5499 after 0.55), ``test_level_duty_factor_passes``, ``test_n_median_against_model_n``
   * - 26
     - Repair, case 6: the derate test read only the [0, 0] entry of square tables, so a transposed CSV passed.
     - moderate
     - The test writes and reads a 2x3 table and checks the entry at the second slew and first load against two direct runs; transposed, that entry lands on another load, 7 ps away in the aged-minus-fresh difference.
     - ``test_derate_at_a_grid_point_against_direct_runs``
   * - 27
     - Review of the repair: the driver check ran only at the point where the capacitance is measured. A kit sg13g2_inv_1 at 2.507 ns into eight sg13g2_nor2b_1 A pins whose outputs carry 1 fF rises 6.2% sooner into the written capacitors than into the pins, and at 18.6 ps into pins whose outputs carry 300 fF it rises 8.4% later (10.0% aged).
     - serious
     - The driver check also runs at the four corners of the grid on nor2b_1 A and B_N, fresh and aged. One value per edge cannot follow the Miller charge at both extremes, so the two cases of A that miss 5% stay in the test as listed misses and stand on ``signoff/pending`` with their errors. The ``differs`` text claims only what was run.
     - ``test_driver_at_the_grid_corners``; pending row ``test:pin_capacitance_grid_corners``
   * - 28
     - Review of the repair: Miller charge drawn after the driver's 50% point lengthens the driver's tail, which the receiver then sees as a slower input. On inv_1 into eight nor2b_1 with 64.8 fF on each Y, the receiver's output fall is 9.7% early against transistor level when the driver's slew is taken from the capacitor model.
     - moderate
     - No change to the method, because the whole charge errs the other way by up to 15.5% on the same paths. Whole paths are judged by the timed-path gate at 10%, which runs in CI.
     - the timed-path gate (``python -m icwear.paths``)
   * - 29
     - Review of the repair: ``icwear age`` run by hand into the build folder left the merged libraries of the earlier run, because the merge depended only on the make stamp.
     - moderate
     - Each merged library depends on its manifest as well; the manifest is kept by make as precious, because make deletes a file that only a pattern rule names.
     - ``test_a_run_outside_make_renews_the_merge``
   * - 30
     - Review of the repair: the stamp missed a change of ``PROFILE`` to a file older than the stamp.
     - moderate
     - The stamp follows a file that records the cells, the corner, the profile's path and ``PDK_ROOT``.
     - ``test_make_stamp_follows_cells_and_profile`` (a profile older than the stamp)
   * - 31
     - Review of the repair: an ``activity.pins`` key with a misspelt pin (``sg13g2_nor2b_1/BN``) was ignored, so B_N took the default probability and XP0 was aged by 31.56 mV instead of 26.15 mV.
     - moderate
     - Before any simulation, a key whose pin is not an input of a planned cell, or whose cell is not in the kit, is an error.
     - ``test_activity_keys_just_wrong_are_refused``
   * - 32
     - Review of the repair: sg13g2_tiehi passed the check before simulation and then failed with a traceback, leaving the staging folder.
     - minor
     - A cell without an input, an output, an output timing group, an output ``max_capacitance`` or an input ``max_transition`` is refused before any simulation.
     - ``test_a_cell_without_arcs_is_refused``
   * - 33
     - Review of the gates: every derate table of the CI sample is square and both playback points lay at cell centres on the diagonal, where the lookup is the mean of the four corners, so a transposed, reversed or shifted CSV, or one from a 2-year build of the same profile, passed.
     - serious
     - The points lie a third of the way into the slew interval and two thirds into the load interval of four cells: last slew with first load interval, first slew with last load interval, and the cells of the largest and smallest mean ratio. On the CI build a transposed CSV now misses at 16 points, a reversed one at 18, a one-row or one-column shift at 2 and 1, and the ageing scaled by 0.725 at 5.
     - ``test_a_changed_square_ratio_table_moves_a_prediction``, ``test_points_visit_the_largest_and_smallest_mean_ratio_in_either_order``
   * - 34
     - Review of the gates: the derate file played back on the chain passed files that are not bounds (every early line deleted, one global late factor of 1.06, rise and fall swapped, the inv_1 late fall factor set to 1.0).
     - serious
     - The playback also reads the derate file line by line and requires, for every cell and input edge, a late and an early factor that bound every defined ratio of the tables that edge drives, with the CSV's timing sense checked against the fresh library. The chain run stays, because the derate does not carry the longer aged slews.
     - ``test_a_derate_file_that_is_not_a_bound_fails`` (the four cases), ``test_a_garbled_derate_file_fails``
   * - 35
     - Review of the gates: the timed chain passes at a fan-out of three but misses 10% at four (-10.35% typ rise, -10.34% eol fall) and five (-10.9% to -11.4%), and at three with the copies' outputs open (-10.08% eol fall). OpenSTA's delays do not depend on the copies' loads, so the loads only move the reference.
     - serious
     - Not fixed. The slews into pins that draw Miller charge after 50% are 16% to 35% short with one capacitance per edge, and a larger capacitance breaks the driver's 50% delay instead (row 27). The gate keeps the chain of the design, and the limit is stated in the manual. A receiver model with a second capacitance after the delay threshold (CCS ``receiver_capacitance``) would address it and is not built.
     - the timed-path gate in CI at a fan-out of three; the fan-out sweep was a probe and is not in CI
   * - 36
     - Review of the gates: the pending check let keys that name a gate through when spelt with another case, a hyphen, a suffix or a shorter word (``check:timed-paths``, ``check:paths``, ``output:derate_tcl``).
     - moderate
     - Keys are compared in lower case with hyphens read as underscores against the words timed_path, path, playback, derate_tcl, disable and three_state, and a key must start with a known prefix.
     - ``test_an_accuracy_gate_cannot_stand_built_or_not`` (twelve keys), ``test_an_unknown_prefix_fails``
   * - 37
     - Review of the gates: the design times the longest path of the mapped design as well, and only the mapping stood on the pending list.
     - moderate
     - The manual says that only the chain is timed today; the mapped path joins the gate with the mapping check, and the pending row of the mapping says so.
     - the mapping issue
   * - 38
     - Threshold study (rows 8 and 18): with the fresh value fitted as a third parameter, the 3-sigma error of n from the Jacobian at n = 0.2 and 179 uV rms is 0.0115 at 20 mV, 0.0077 at 30 mV and 0.0046 at 50 mV, so a set of 20 mV cannot carry the bound of 0.01. The spread of n over 100 noisy series agrees with the Jacobian within 13% at each shift.
     - serious
     - The sets of 30 mV and 50 mV are judged, and each must show a 3-sigma error below 0.01 before the bound is set, or the bench fails. The 20 mV set is the case just past the limit, and all 100 of its fits report n as unresolved by their own standard error. On the invented profile ``power_law_n`` reads 0.0061.
     - ``icwear:spec:power_law_n`` (bench ``vth``); ``test_judged_sets_resolve_n_and_20_mV_is_just_past_the_limit``, ``test_a_judged_set_that_does_not_resolve_n_is_refused``, ``test_spread_of_n_agrees_with_the_jacobian``
   * - 39
     - Threshold study: the sign fault patches only the netlist writer, so a threshold deck that set its ``Vnbti`` source from its own value would pass ``vth_shift_recovery`` under that fault.
     - serious
     - The deck's ``Vnbti`` source and every ``alter`` value come from the aged netlist writer. The sign fault is now caught by the edge-sense test (fault ``shift_sign_inverted``) and by ``vth_shift_recovery`` (fault ``shift_sign_inverted_vth``, 39.8 against a limit of 1). The NMOS, lifetime and duty faults stay with the stress hand check and the edge-sense test, because the threshold study compares the measured shift with the shift that it planted, whatever that is.
     - ``shift_sign_inverted_vth``; ``test_the_shift_is_planted_by_the_netlist_writer``, ``test_fresh_and_aged_vth_against_a_swept_source``
   * - 40
     - Variability study: the plan's ngspice seed, ``--seed`` plus the sample index, gives seeds 7 and 8 the same mismatch on 99 of 100 samples. ngspice also takes ``.option seed`` only from 1 to 2^31 - 1 and skips 0 or a larger value with a warning, which the runner's load does not treat as an error, so such a sample would not follow its seed (probe with seeds 0, 2^31 and 2^32).
     - moderate
     - The numpy seed sequence of ``--seed`` and the sample index is split into two streams, one for the drawn shifts and one for the ngspice seed, which is 1 plus a 32-bit draw modulo 2^31 - 1.
     - ``test_streams_follow_the_seed_and_the_sample``, ``test_two_seeds_differ_and_one_seed_twice_gives_equal_files``
   * - 41
     - Variability study (row 2): with ``.option seed`` in the deck text, ngspice seeds the draw again on ``reset``, so a reset between the fresh and the aged point repeats the same mismatch (0.0 uV on all six sizes in a probe) and the 1 uV test cannot see it. The reset does drop every ``alter``, so the aged point then reads fresh. Without the seed line a reset draws anew (up to 19.7 mV in the probe).
     - minor
     - No change to the design, which keeps both the seed line and ``alter`` without ``reset``. The 1 uV test also holds every measured shift within max(2 mV, 5%) of the planted one, which a dropped ``alter`` fails, and a second test shows the new draw of a reset without the seed line.
     - ``test_fresh_vth_repeated_after_the_aged_point_agrees_within_1_uV``, ``test_a_reset_without_the_seed_draws_the_mismatch_again``
   * - 42
     - State-dependent groups: sg13g2_a221oi_1 C1 to Y at the aged corner, 2.507 ns into 300 fF, rises through three PMOS in series, and the one-transient engine had to wait more than 12.8 ns for the output to settle within 0.1% before the second edge; the point failed after three extensions, and a221oi_1 B1 at 2.507 ns into 1 fF stopped with a time step too small at the start of the second edge after a 26 ns window.
     - serious
     - Each input edge runs in a transient of its own from the DC operating point and stops once the output is within 2% of its rail; the window is extended at most four times; a time step too small is tried once more at a step four times finer.
     - ``test_unsettled_point_raises_and_caches_nothing``, ``test_a_step_too_small_is_tried_once_at_a_finer_step``, ``test_a_step_too_small_twice_fails``; sign-off's arcs items of a221oi_1 and xnor2_1 (512 of 512 pass)
   * - 43
     - Cost: a fiftieth of the input ramp as the largest step held 0.62 ps over the whole window of a point at 18.6 ps into 300 fF, whose output edge lasts nanoseconds; one such point of a221oi_1 took 12.9 s. A fixed 5 ps step instead erred by up to 8% on the transition at 18.6 ps into 1 fF.
     - moderate
     - The largest step is 5 ps, or a fiftieth of the slower of the input ramp and the output edge; the output edge is guessed from the previous point of the same edge and a run whose guess was too coarse is repeated once at the step that its measured output asks for.
     - ``test_step_that_follows_the_output_agrees_with_a_fine_step`` (three points against a step ten times finer, 0.3%), ``test_a_coarse_guess_is_run_again_at_the_step_of_the_output``
   * - 44
     - State-dependent groups: a ``when`` group takes its states from the kit's condition read as logic, so a condition written again from those states could differ from the kit's text while agreeing in logic, and the kit writes ``sdf_cond`` with parentheses only when every other input is fixed (a221oi_1 and xnor2_1) and without them when some are free (mux4_1).
     - minor
     - The condition is written from the pins that are constant over the allowed states, in the cell's pin order, and must agree with the kit's on every vector; ``sdf_cond`` follows the kit's parentheses rule. Every string of xnor2_1, a221oi_1 and mux4_1 equals the kit's.
     - ``test_derived_conditions_equal_the_kit_strings``, ``test_mux4_select_groups_hold_the_four_states_their_conditions_allow``
   * - 45
     - Review of the engine: each edge starts from the DC operating point, where the inner nodes of a PMOS stack sit at the balance of their leakage. After a real opposite edge they sit near the threshold. sg13g2_a221oi_1 A1 to Y (A2 high, B1, B2, C1 low) at 1 fF rises 9.5% later at 18.6 ps and 10.4% later at 329.4 ps from DC than 3 ns after a falling edge of A1, and the old one-transient engine had the same fault on its first edge. The kit's table agrees with the DC start (82.9 ps against 83.42 ps).
     - serious
     - Not fixed. An opposite edge and a fixed hold before every measured edge would bring the history in, but the hold would run at the fine step of fast points (10,000 steps for 2 ns at 0.2 ps), and the delay still moves by 4% between holds of 2 ns and 30 ns. The case stays in the tests as a listed miss and on ``signoff/pending``.
     - ``tests/test_history.py`` (listed miss); pending row ``test:history_start_state``
   * - 46
     - Review of the engine: the step followed the slower of the input ramp and the output edge, so a slow input into a light load on a cell of two stages kept 5 ps over an output edge of about 25 ps; sg13g2_nor2b_1 B_N to Y at 174 ps into 1 fF erred by +7.0% on the fall transition at fast_1p65V_m40C and +3.7% at typ_1p20V_25C.
     - moderate
     - The step follows the output edge alone (a fiftieth of it, at most 5 ps), with a fiftieth of the input ramp as the first guess.
     - ``test_a_fast_output_after_a_slow_input_gets_a_fine_step`` (typ and fast, against a 0.05 ps step, 0.3%)
   * - 47
     - Review of the engine: the side-state selection kept every state of sg13g2_a221oi_1 C1 (9 of 9) and of sg13g2_mux4_1 A0 (8 of 8, widest spread 0.03% at the probe points), and a centre check added any state that was largest there however small its lead.
     - moderate
     - States that agree within 0.3% or 0.1 ps at every probe point, table and corner are one state, and the one that is slowest most often keeps the full grid. A state joins at a centre only when it exceeds the group's states with a full grid there by more than that share.
     - ``test_side_state_selection`` (0.03% both orders, and 0.31% kept), ``test_a_state_joins_only_past_the_agreement_share``
   * - 48
     - Cost: each refinement round waited for the runs of every arc before any arc could start its next, so on a trial with eight workers at most four were busy near the end of a round.
     - moderate
     - Every arc is a chain of its own: its probes, then its rounds, each submitted as soon as the arc's previous runs are back.
     - ``test_run_fills_every_group_of_every_arc_in_process``; the CI wall time in the closing note
   * - 49
     - Three-state outputs, found while building them: the disable current sensed into a 10 kOhm pull resistor is shared with Z's own capacitance, which took half of it at 5.5 fF, so the disable delay read 157.6 ps there against 38.8 ps at 604.5 fF.
     - serious
     - A 100 Ohm resistor to the opposite rail, with the load moving the result by less than 0.1 ps.
     - the disable gate (``python -m icwear.disable``); ``tests/test_three_state.py``
   * - 50
     - Three-state outputs, found while building them: a disabled Z floats in the DC deck, and the logic check required a rail at every vector.
     - serious
     - A 10 MOhm keeper on every three-state output, and every disabling vector run again with the keeper at VDD; Z must follow it.
     - ``test_a_disabled_output_that_is_still_driven_fails``
   * - 51
     - Three-state outputs, found while building them: the kit's tables for Z use different load axes for rise and fall, so a grid read from cell_rise alone lacks the points of the fall tables.
     - moderate
     - The starting grid is the union of the axes of every kit table of the arc.
     - ``test_written_grid_holds_the_kit_points_of_every_table``
   * - 52
     - Three-state outputs, found while building them: near the zero crossing of the enable delay the aged over fresh ratio reached 10.5, the playback missed by 4.46 times its bound and the Tcl late factor became 10.5.
     - serious
     - A ratio is undefined where ageing moves a delay by more than its fresh value.
     - ``test_ratio_is_undefined_just_past_a_doubling_or_a_sign_change``; the playback in CI
   * - 53
     - Three-state outputs, found while building them: enable and disable groups swapped would be written with each other's tables.
     - serious
     - The sense of each group is checked against ``three_state`` when planning, and the gate misses on swapped tables.
     - ``test_a_swapped_enable_and_disable_fails``, ``test_swapped_enable_and_disable_tables_miss``
   * - 54
     - Engine and side-state cost (review of the plan for sg13g2_mux4_1 in CI): the plan did not bring ``.ci/run`` under 60 minutes on two cores, because the 128 probe runs of sg13g2_mux4_1 (64 states, two corners) took about 56 CPU minutes and no item of the plan touched them.
     - serious
     - Rows 55 to 57 and 63 cut the cost of each point, row 56 the number of points, and the whole cell was measured at both corners.
     - ``reports/budget_mux4.md``; the two-core CI wall time in the closing note
   * - 55
     - Engine cost: the window and output edge of a point came from the nearest point below it at any distance, so the middle probe of mux4_1 S0 to X (1.263 ns, 150.5 fF) took the 0.2 ns window and 44 ps edge of (18.6 ps, 1 fF) and ran four transients at 0.89 ps (8.80 s against 1.31 s before); an extension kept the step that the too-short window had set.
     - serious
     - A point below counts only within three times in load, else the nearest point is taken; each extension raises the guessed output edge to an eighth of the new window, and the rerun on a too-coarse guess keeps the accuracy.
     - ``test_point_far_below_in_load_is_passed_over``, ``test_point_just_within_three_times_below_is_taken``, ``test_an_extension_raises_the_step_with_the_window``
   * - 56
     - Side-state cost: on mux4_1 S0 to X every state comes within 1.3% of the slowest at 18.6 ps into 300 fF, where the load hides the state, so the 2% margin gave every state a full grid; in the group (A0 * !A1 * !S1) the state A2=1 A3=0 is the slowest at all 41 points and the other three never exceed it by more than 0.045%.
     - moderate
     - A state gets a full grid where it is the slowest at a probe point in some table and corner. A state that agrees within 0.3% or 0.1 ps with a kept state at every probe is represented by it and left out of the centre checks, as the plan proposed; every other state stays in them, and one that is the largest at a centre joins the full grid.
     - ``test_side_state_selection`` (eleven cases, both orders, just past the 0.3% share); the run of every state at every point and centre of the final index in ``reports/budget_mux4.md``
   * - 57
     - Engine cost: cached points were never neighbours, so the first new point of each refinement round started from the 0.5 ns default window and the ramp/50 step; mux4_1 S0 to X at 18.6 ps into 108 fF took 6.36 s and four transients alone against 0.25 s and two after a neighbour at 64.8 fF.
     - moderate
     - A cached point seeds the neighbours with its output edge (transition over 0.6) and a window of twice its delay and edge.
     - ``test_cached_points_set_the_window_of_the_next``, ``test_cached_point_seeds_both_edges``, ``test_garbled_cached_point_fails``
   * - 58
     - Engine accuracy: the disable arc sets its step from the input ramp, so a 20 ps limit moved sg13g2_ebufn_2 TE_B to Z disable at 1.263 ns into 137 fF by +1.7% in rise_transition and +0.8% in cell_rise against a 1 ps step, where no gate looks.
     - moderate
     - Runs that follow no output edge (the disable and the pin capacitance) keep min(5 ps, ramp/50).
     - ``test_disable_at_slow_inputs_agrees_with_a_fine_step`` (1.263 ns and 2.507 ns, 0.3%)
   * - 59
     - Engine accuracy: with a 20 ps limit a value depended on the point run before it by 0.26% (mux4_1 S0 to X cell_rise at 18.6 ps into 108 fF after 1 fF against after 64.8 fF), and inv_1 at 18.6 ps into 300 fF was 0.26% low against a 1 ps step.
     - minor
     - The limit is 5 ps while the input ramp is shorter than 250 ps, and rises with ramp/50 to 20 ps above that.
     - ``test_heavy_point_does_not_depend_on_the_point_before`` (0.1%)
   * - 60
     - The architecture's confinement of centre checks to states within 10% of the slowest would drop no state of the CI sample: on mux4_1 S0 every state is within 1.3% at 18.6 ps into 300 fF.
     - minor
     - Not built.
     - none needed
   * - 61
     - The planned evidence for row 56 could not fail on sg13g2_a221oi_1, whose only represented state mirrors its representative device for device, and it was planned on the first index only.
     - minor
     - The evidence runs every state of every arc of mux4_1 at every point and centre of the final refined index, at both corners.
     - ``python tools/states_evidence.py --cells sg13g2_mux4_1``, figures in ``reports/budget_mux4.md``
   * - 62
     - ``flow.LIMIT_PER_AXIS`` is 6 against the four of the first plan, so the budget's "one added point per axis on half the arcs" undercounts rounds.
     - minor
     - The manual gives six with its reason (sg13g2_inv_1 A to Y missed after four); the budget is measured, not counted.
     - the added points per arc in the report of ``icwear age``
   * - 63
     - Scheduler cost, found while measuring: the loop that moves each arc on passed runs that had already ended to ``futures.wait``, which then returned at once, so the parent process spun and took a third of a two-core run.
     - serious
     - The loop waits only on runs still going.
     - ``test_run_waits_only_on_runs_still_going``
   * - 64
     - Budget (review of the plan for engine rules v8): with the stop at the band and the trapezoidal step, sg13g2_mux4_1 still costs about 4,100 CPU seconds and the whole run about 6,750, so ``.ci/run`` with sg13g2_mux4_1 needs at least 62 minutes on two cores. Confining the centre checks to states within 10% of the slowest drops no state of the CI cells or of sg13g2_mux4_1.
     - serious
     - sg13g2_mux4_1 joins CI only with a measured two-core wall time under 60 minutes. The cost table of the report of ``icwear age`` gives the CPU time of every arc's probes and rounds.
     - the cost table; the two-core wall time of ``.ci/run`` in the closing note
   * - 65
     - InSpice takes the lines of a transient that a ``stop when`` condition ended for errors, so ``tests/test_runner_peer.py`` failed, and the runner took any early end of a run as a stop at the band.
     - moderate
     - The peer accepts exactly those lines after a ``tran``. The runner accepts an early end only where ngspice said that a stop condition was met.
     - ``test_runner_agrees_with_inspice``; ``test_a_run_that_ends_early_without_its_stop_condition_fails``
   * - 66
     - The step tests compared values in seconds with ``pytest.approx``, whose default absolute bound is 1e-12, so a step of a twenty-fifth passed where a fiftieth was asserted.
     - moderate
     - The step tests compare with a relative bound alone and assert the new values.
     - ``test_a_coarse_guess_is_run_again_at_the_step_of_the_output``; ``test_an_extension_raises_the_step_with_the_window``
   * - 67
     - Every accuracy test compared the trapezoidal rules with themselves at a finer step, and no test said which decks keep gear, so a swap of the two option strings would have put the charge and disable runs on the trapezoidal method unseen.
     - moderate
     - The references run gear at a two-hundredth of the output edge and at most 5 ps. A test reads the option line of every deck of sg13g2_ebufn_2.
     - ``test_step_that_follows_the_output_agrees_with_a_fine_step``; ``test_fastest_point_agrees_with_a_finer_step``; ``test_enable_agrees_with_gear_at_a_fine_step``; ``test_charge_and_disable_decks_keep_gear``
   * - 68
     - A stop condition on an output that starts inside its band ends the run at once (sg13g2_nor2b_1 A with B_N low stopped at 0 s with one time point).
     - minor
     - The condition is set only where the output switches between rails, and a run that ends before the input moves fails.
     - ``test_a_side_state_that_does_not_switch_the_output_fails``; ``test_charge_of_a_state_that_does_not_switch_runs_to_the_end_of_the_ramp``
   * - 69
     - With the stop at the band, nothing would see an output that enters its band and leaves it again. No such edge was found in 942 edges of six cells run with gear, no stop and the long window.
     - minor
     - At the five probe points of each arc the run is taken on for half its length past the stop, and an output that leaves its band fails.
     - ``test_an_output_that_leaves_its_band_fails`` (2.1% and 1.9% of the supply); ``test_a_watched_point_runs_past_its_stop``
   * - 70
     - Output sync held back the log of ``icwear age`` for its whole run, and one failing check stopped the others from starting.
     - minor
     - Only the checks run with output sync, and they keep going past a miss.
     - the log of ``.ci/run``
   * - 71
     - Batch ngspice, found while measuring: the disable gate and the tests' second simulations ran ngspice in batch mode with the two OpenMP threads that it starts whatever OMP_NUM_THREADS says. With the tests beside ``make ci`` on two cores, a disable deck of sg13g2_ebufn_2 ran for more than 7 minutes against 40 s alone, and a driver deck of the tests ran into its 300 s limit. The same stall ended a trial of the tests under pytest-xdist.
     - serious
     - Every batch run folder gets the kit's ``.spiceinit`` with ``set num_threads=1`` added.
     - ``test_batch_runs_keep_one_thread``; the two-core wall time of ``.ci/run``
   * - 72
     - With the CI configuration still listing sg13g2_mux4_1 and its row removed once the release passes it, CI's sign-off fails ``liberty:sg13g2_mux4_1/typ_1p20V_25C/present`` on every landing. With the cell dropped from CI's list instead, a miss that only the release finds cannot be listed under the CI configuration's name.
     - serious
     - Both builds are variants of ``signoff/icwear.toml`` (``name = "icwear-$build"``) that list all seven cells and every landed corner. What CI leaves out stands as an ``icwear-eol:liberty:CELL/CORNER/present`` row, a miss of the release alone as an ``icwear-release:`` row, and the pending check takes both prefixes and still refuses every gate.
     - ``test_a_missed_cell_must_be_listed_for_its_variant_at_both_corners``; ``test_both_variant_prefixes_are_accepted``; ``test_gates_cannot_stand_under_either_variant``; CI's sign-off with ``-D build=eol``
   * - 73
     - A second configuration such as ``signoff/release.toml`` must include a locked limits file of its own name, and the lock holds only ``icwear.limits.toml``, so its ``lock`` check fails and the release never reaches SIGNOFF PASS.
     - serious
     - The release is a variant of ``signoff/icwear.toml``, which includes the one locked file.
     - ``signoff run signoff/icwear.toml --only lock`` with ``-D build=eol`` and ``-D build=release``, 2 of 2 items each; ``test_variants_list_the_cells_of_the_request``
   * - 74
     - With listed test misses that the method does not mend (the DC start state, ABC on two cells), the rule that no release is cut while the pending list holds a row means that no release is ever cut.
     - moderate
     - Not eased. The release report says that the build is signed off but not cut and names the rows of the pending list of its commit, and ``python -m icwear.release check`` fails a report that does not.
     - ``test_committed_release_report_holds``; ``test_garbled_release_report_fails``
   * - 75
     - The timed chain named nine stages of the six CI cells, so it never timed sg13g2_mux4_1 on a release library, and on a smaller sample it names absent cells and cannot run.
     - serious
     - The chain is built from the cells of the library being judged, each once on its slowest arc with a fan-out of three. The mapping runs on a library that ABC can map, and the disable check judges the three-state cells present and says so where there are none.
     - ``test_chain_of_a_three_cell_library`` and the other chain tests of ``tests/test_paths.py``; ``test_a_library_without_three_state_cells_is_not_judged``; the chain at both CI corner pairs
   * - 76
     - The release was budgeted from ``icwear age`` alone at full worker use, and a run resumed in a later session can leave libraries of two commits that sign-off passes together.
     - serious
     - One restartable make target per corner pair on one point cache, each with its own run folders and staging folder. Each library's comment carries a digest of its inputs (the package's sources, the profile, the kit netlist and models), and the release sign-off does not start unless every library carries the same one.
     - ``test_one_library_of_other_inputs_stops_the_release``; ``test_pools_of_two_labels_keep_each_others_run_folders``; the cost table of ``reports/release.md``
   * - 77
     - Found while building: the plan let the mapping run on any library of three cell classes with an inverter. ABC stopped with status B on sg13g2_inv_1, sg13g2_nor2b_1 and sg13g2_xnor2_1, the slow CI set first chosen, and with status B or 6 on every other set of the CI cells that lacked a buffer or a two-input gate of the AND class.
     - serious
     - The mapping runs on a library with an inverter, a buffer and a two-input gate of the AND class, and the slow CI set holds sg13g2_buf_8.
     - ``test_mapping_needs_an_inverter_a_buffer_and_an_and_gate``; the mapping at ``slow_1p08V_125C`` in ``make ci``
   * - 78
     - Found by a run as a new user: with ``TERM`` unset, empty or ``dumb``, Yosys 0.69 and ``yosys-abc`` deadlock on their pipe once ``TMPDIR`` is 36 characters or longer, and the scratch folder inside the checkout always was, so every mapping ran into its 300 s limit.
     - serious
     - Yosys gets a fresh scratch folder under the system's temporary folder, and one over 32 characters fails before Yosys starts. ``.ci/run`` runs the tests and ``make ci`` without ``TERM``.
     - ``test_mapping_without_a_terminal_from_a_deep_folder``; ``test_scratch_folder_at_the_limit``; ``.ci/run`` from a checkout path of 121 characters
   * - 79
     - Found while measuring: OpenSTA writes the timing groups of a pin to SDF in reverse order, and an ``IOPATH`` without ``COND`` overrides the conditional ones read before it, so with the kit's order of groups the round trip gave the ``!B`` group of sg13g2_xnor2_1 the default group's delays (+33.1 ps).
     - moderate
     - The writer places each default group after its ``when`` groups, and every arc is compared before and after the round trip. The arcs of a ``non_unate`` default group, which an ``IOPATH`` without an input edge cannot carry, are listed and not judged.
     - ``test_conditional_arcs_survive_the_round_trip``; ``test_default_group_before_its_conditions_loses_them``; ``test_default_non_unate_group_takes_the_inverting_arc``
   * - 80
     - Found while measuring (run CB-1): OpenSTA adds the capacitance of the three-state output sg13g2_ebufn_2 Z, measured with the driver off as the request asks, to the load of the enabled driver, so A to Z is 14 ps to 16 ps slower in OpenSTA than in ngspice at 13 fF of receivers.
     - moderate
     - None yet. The tables hold what ngspice gives at the stated load, as sign-off requires, and the pin capacitance is the request's. The figure is in the manual (section Timed paths).
     - ``reports/chain_bias/``
   * - 81
     - The plan moved the stress hand check and the faults onto the PBTI variant of ``tests/cases/eol.toml``, where every input probability is 0.5 and the lifetime is ``"10 y"``. On sg13g2_nor2b_1 every PMOS then has alpha 0.5 and every NMOS a high-gate probability of 0.5, so the duty fault (1 - alpha), the hours fault and the NMOS duty fault leave every source at 31.562 mV and pass.
     - serious
     - PBTI variants of the unequal profiles (A 0.2, B_N 0.7, ``"87660 h"``) carry the hand check, with a PBTI duty table other than the NBTI one, so that a swap of the two tables shows. ``eol_pbti.toml`` serves the build and the edge-sense test only.
     - ``tests/test_stress_hand.py`` on the unequal PBTI profile; the ``duty_one_minus_alpha``, ``lifetime_hours_as_seconds`` and NMOS duty faults
   * - 82
     - With ``[model]``, ``[variability]`` and ``[duty]`` required and k above 0, no profile states PBTI alone, so the edge-sense case of PBTI alone and the share table (NBTI alone, PBTI alone, both) cannot be built from profiles.
     - serious
     - The cases of one mechanism alone are made on the aged netlist by setting the other mechanism's sources to 0 V, with no profile of their own.
     - the edge-sense tests of the three cases; the share table in the age report
   * - 83
     - The threshold study builds its synthetic fit sets from the profile's n. With a PBTI n of 0.3 the judged set's 3-sigma error of n is 0.0115, so ``vth.n_fit_error`` cannot be set and the NMOS bench fails; with n of 0.16 the set meant to lie just past the limit resolves n after all.
     - moderate
     - The fit of n is judged once, on the PMOS bench, and the invented PBTI n is stated inside the range where the fixed sets hold (0.18 to 0.25).
     - ``vth_nmos_shift_recovery``; the synthetic-set tests of ``tests/test_vth.py``
   * - 84
     - Sign-off runs the benches with the Makefile's default profile, which has no ``[pbti]``, so an NMOS bench gets no PBTI model and the PBTI sign fault is never judged on values.
     - moderate
     - The NMOS bench commands name the PBTI profile.
     - the ``vth_nmos`` and ``mc_nmos`` benches and the PBTI sign fault
   * - 85
     - ``shift_on_nmos.patch`` removes the line that refuses an aged NMOS, and ``shift_sign_inverted.patch`` holds the ``Vnbti`` line, both of which the PBTI writer changes, so the patches would not apply and the faults would error instead of failing on values. Their ``says`` name a test of rises alone, which cannot hold with both mechanisms.
     - moderate
     - Both patches are cut again against the new writer, with the NBTI shift written on the NMOS and the PMOS left fresh as the first fault, and the names of the tests they fail.
     - the faults ``shift_on_nmos`` and ``shift_sign_inverted`` in sign-off
   * - 86
     - The CI budget was last measured before the slow and fast pairs joined CI, and a recount from the cost tables leaves about 4 minutes of the 60 before any PBTI work.
     - moderate
     - ``.ci/run`` is measured on two cores on the commit that lands, and every addition is budgeted from that run.
     - the two-core wall time in the closing note
   * - 87
     - Every library comment carries the input digest of the package's sources, so a byte-for-byte comparison of whole libraries fails on any change of code.
     - minor
     - The comparison of a profile without ``[pbti]`` is made on the netlists and the cell groups.
     - the byte-for-byte test of one cell
   * - 88
     - The ``unlike_kit`` reason of the aged corners, the Liberty comment and the hand estimate of the edge-sense test name the PMOS alone.
     - minor
     - The wording and the hand estimate name the mechanism of each edge.
     - the edge-sense test
   * - 89
     - Found while building the release with PBTI: a stop condition met at the last time point of a run leaves ngspice's pause pending, and the next analysis of the deck ends at once at 0 s. The fall edge of the aged sg13g2_ebufn_2 enable at 364.5 fF reached its band at the end of its window, and the rise edge at 2.196 ns into 367.4 fF then failed the run.
     - serious
     - The engine sends a point's commands once more, after ``delete all``, when ngspice says that a pause was requested and no stop condition was met.
     - ``test_a_stop_met_at_the_last_time_point_leaves_no_pause_behind``; the enable arc of sg13g2_ebufn_2 at ``eol_typ_1p20V_25C`` with ``tests/cases/eol_pbti.toml``
   * - 90
     - The rule under review keeps a state only where it exceeds the states already kept by more than 0.3% at some probe (R1), and leaves the states without a full grid out of the centres once points are added (R2). Replayed on the point cache of release run R-4 at the typical pair, it left the rise_transition of sg13g2_mux4_1 S0 to X when (!A2 * A3 * S1) 0.40% below a side state at 2.507 ns and 23.4 fF (``eol_typ_1p20V_25C``), a kit point that is no probe, beyond the share that the rule allows. The arc is the one whose 0.75 of the bound is the typical pair's worst in sign-off.
     - serious
     - The rule was not landed. A state that is the slowest at a probe keeps its full grid unless it agrees with a kept state from above and from below.
     - the replay of ``icwear age`` on the seven release cells at ``typ_1p20V_25C`` over the cache of R-4, with every table compared at its grid points against the library of the engine as it is
   * - 91
     - With R2, a state that trails the kept state by 0.1% at every centre of the kit's index and leads by 0.5% at a centre made by an added slew point is never simulated there, so it never joins the full grid. The widest slew interval, where refinement lands first, is also where the states spread most.
     - serious
     - Not landed. Every state that is not represented stays in the centre checks of every round.
     - ``test_a_state_joins_only_past_the_agreement_share``, ``test_a_state_that_wins_a_centre_joins_the_full_grid``
   * - 92
     - Covering a state by the largest of several kept states at five probes bounds nothing between them: a state under one kept state at one corner and under another at the next can lead both at the middle of an edge of the index, where only grid points are simulated.
     - moderate
     - Not landed. A one-sided cover by a single kept state, without R2, was replayed on the same cache and requested 0.5% more points at ``typ_1p20V_25C`` (a round of joins) and 4.0% fewer at ``slow_1p08V_125C``.
     - the replay above at both corner pairs
   * - 93
     - With win counts tied, R1 keeps the state that comes first in the group's order, so one set of values gives two or three kept states depending on the names of the states.
     - minor
     - Not landed.
     - none
   * - 94
     - The report's column of states at the centres and the side-state runs of the histograms would change meaning under R2, counting checked states on an unrefined index and full grids on a refined one.
     - minor
     - Not landed.
     - none
   * - 95
     - The target of 6 transients per grid point lies below what the ``when`` groups force. On the final indices of the typical pair each group of one state and each ``when`` group of several needs a full grid and its centres, 3.45 points per grid point, which at one transient for each input edge is 6.9 transients, with no probe and no centre of an earlier index. The engine as it is requests 5.40 points per grid point there (2.42 on grids, 2.12 at centres, 0.86 in probes and in centres of earlier indices).
     - moderate
     - The target stands on ``signoff/pending`` with these figures. Reaching it needs fewer centre checks or both edges of a point in one transient, either of which changes what the engine measures and needs its own accuracy test.
     - the replay above, counting the distinct points that each arc requests
   * - 96
     - Found while building release run R-5: the timed chain of the release libraries could not run at ``eol_slow_1p35V_125C`` (KLU reported a singular matrix at an inner node of a stage copy) and at ``eol_fast_1p32V_m40C`` and ``eol_fast_1p65V_m40C`` (the operating point failed with a time step too small), so ``make release`` stopped with exit 2 after every library was written.
     - serious
     - The chain's deck is solved with Sparse 1.3 and gmin stepping from the start. The fresh chains give the same delays to 0.01 ps, and the three aged chains pass on the libraries of R-5 (+0.05% to +2.75%).
     - ``test_operating_point_of_the_aged_fast_release_chain`` on the deck of R-5 at ``eol_fast_1p32V_m40C``
   * - 97
     - Found while measuring CI run CI-B: the operating point of the aged ``adder4`` path at ``eol_fast_1p32V_m40C`` took 444,296 KLU iterations and 566 s, ten minutes of a CI run that took 69 minutes against 60.
     - moderate
     - The mapped path's deck is solved with Sparse 1.3 (203 iterations), and its delays agree within 0.1 ps.
     - ``test_operating_point_of_the_aged_fast_adder_path``; CI-C
   * - 98
     - Found in release run R-5: the release report said that the build was signed off but not cut whenever the pending list held rows, also under the verdict SIGNOFF FAIL.
     - serious
     - A verdict other than SIGNOFF PASS is reported as not signed off, and the report check refuses either verdict worded as the other.
     - ``test_release_report_of_a_sign_off_that_did_not_pass_says_so``; ``reports/release.md`` of R-5
   * - 99
     - Found by the project's CI of a34d927: the spec bench ``mc_nmos`` failed at ``slow_1p35V_125C`` with exit 2 of make. Sign-off starts the twelve runs of a bench together, and the study cache removed an entry and renamed its own in its place, so a run that kept after another could rename onto a folder that was no longer empty.
     - serious
     - A complete entry is never changed: a run that finds one leaves it, a damaged entry is moved aside first, and a copy that fails is a miss.
     - ``test_runs_in_eight_processes_keep_and_recall_one_entry``, which fails on the earlier code
   * - 100
     - Found while starting release run R-6: ``make -j2 release release-signoff``, the README's command, started the sign-off beside the release, where it fails on libraries not yet written.
     - moderate
     - ``release-signoff`` waits for ``release`` when both are goals.
     - none in the suite; a scratch Makefile with the same rule, run once under ``make -j2``, ran the second goal after the first
   * - 101
     - Found by release run R-7 of 15c6637: with the cap at sixteen the enable of sg13g2_ebufn_2 passed the centre check at every corner and entered the libraries of four more pairs, where sign-off's direct runs lay below its ``cell_rise`` tables at slow slews on four items, up to +22.2% (eol_typ_1p50V_25C, 1.030 ns into 9.8 fF, 27.53 against 22.52 ps) and 5.4 ps at a grid point of fast_1p32V_m40C (39.03 against 33.59 ps). The cause is the start state: sign-off enables the driver after a disable edge, which leaves the node between XP2 and XP3 at 0.385 V against 0.205 V from the DC operating point, and a probe deck gives 33.86 ps against 39.10 ps at that grid point. A centre check on the project's own deck cannot see it.
     - serious
     - The cap is six again, so the cell stays out of those four pairs, and their rows on ``signoff/pending`` give these figures.
     - release run R-7, ``reports/release_cap16.md``; the ``icwear-release:liberty:sg13g2_ebufn_2`` rows
   * - 102
     - The derate Tcl has one factor for each cell and input edge. The late ``-fall`` factor of sg13g2_ebufn_2 is set by the enable's ``cell_rise`` ratio at slow slews into light loads (1.99984 at eol_typ_1p20V_25C in R-6), and OpenSTA applies it to A to Z with a falling A as well, whose own ratio is at most 1.146, so an aged path through A is timed at almost twice its fresh delay. The early ``-rise`` factor of 0.152, from the disable's ``cell_fall``, is as optimistic for A rising.
     - moderate
     - Not changed, because ``set_timing_derate -cell_delay`` takes no arc. The manual's section on the derate file states the pessimism with these figures, and the derate CSV and the aged library give each arc its own values.
     - the Tcl check of the playback gate, which requires that each factor bound every defined ratio that its input edge drives
   * - 103
     - No test drove ``judge`` into the cap: none showed that an arc is marked missed when neither axis can grow, or that refinement goes on along the axis that still has room.
     - minor
     - Tests with the cap patched to one and two on a table whose centres miss on both axes, with either axis capped first, and one on which the table converges under the cap of six.
     - ``test_an_arc_that_misses_at_the_cap_is_marked_missed``, ``test_refinement_goes_on_along_the_axis_that_has_room``, ``test_an_arc_within_the_bound_stops_before_the_cap``
   * - 104
     - Under a global cap of sixteen an arc of the CI sample that never converges would take seventeen rounds instead of seven before it is reported (CI-D of 3e61131 left 3 min 17 s of the 60 minutes), and the claim that every other index is unchanged rested on no arc having been held back at six.
     - minor
     - Not needed with the cap at six. In R-6 the three arcs that reached six on an axis ended in the round after their sixth point, so none was held back.
     - the round counts in the log of R-6
   * - 105
     - Review of the next release's plan (its row 21): the plan conditioned every edge by an opposite edge. Sign-off's direct runs of combinational arcs start from DC, as the kit's tables do, and sg13g2_a221oi_1 A1 to Y is 8.7% faster after a real edge, so the new tables would have missed sign-off's 5% bound.
     - serious
     - Combinational arcs and the disable keep the DC start, and only the three-state enable is conditioned, as sign-off drives it. ``test:history_start_state`` stays listed.
     - sign-off's arcs check on the CI sample; the listed strict xfail ``test_rise_after_an_earlier_edge_agrees_with_the_dc_start``
   * - 106
     - Review of the next release's plan (its row 22): the budget counted transients. Three edges in one transient, each run to 2% of its rail, are three edge segments against two today, about 1.5 times the CPU time.
     - serious
     - The budget is worker CPU time per grid point of the final indices. ``tools/bench_cost.py`` measures it per cell before and after an engine change, in one run on one machine, and the release report gives it per pair.
     - the cost table of ``reports/release.md``; the row ``output:release_cpu_per_grid_point``
   * - 107
     - Review of the next release's plan (its row 23): after a conditioning disable, the 10 MOhm keeper alone would have to carry Z of sg13g2_ebufn_2 across the swing into 613 fF, a time constant of 6.1 us.
     - serious
     - A 100 Ohm pull takes Z to the opposite rail while the driver is disabled and is released 1 ns before the enabling edge. The keeper only holds the level after it, a release under 1 ns before the edge is refused, and Z must lie within 2% of its rail at the release.
     - ``test_enable_starts_after_a_disable_edge``, ``test_a_pull_released_under_1_ns_before_the_enable_is_refused``, ``test_z_short_of_its_pulled_rail_at_the_release_fails_and_caches_nothing``, ``test_enable_against_a_second_simulation``
   * - 108
     - Review of the next release's plan (its row 24): removal and the RESET_B pulse width of a flip-flop had no clock-to-Q delay to grow by 10%, because a clock edge under an asserted reset moves nothing, so both bisections would stay undecided. Q_N's reset arc is ``preset``, not ``clear``.
     - serious
     - Removal is the release offset at which Q stays within 10% of its reset rail through the clock edge. The RESET_B pulse is the width at which the RESET_B to Q delay grows by 10%. Q_N takes ``preset``.
     - none yet, because no flip-flop is built. Bisection tests out of the bracket at both ends for each definition come with sg13g2_dfrbp_1.
   * - 109
     - Review of the next release's plan (its row 25): the IO pads' transistors sit one and two subcircuit levels down, so a rule that ages the devices of the cell's own subcircuit ages nothing, and sg13g2_LevelUp is called twice in sg13g2_GateDecode with opposite input probabilities. An unaged IO library would pass every gate.
     - serious
     - IO cells are flattened to instance paths with a shift source per device path and a duty from its own gate, and each device is stressed at the voltage of its own rail.
     - none yet, because no IO cell is built. The stress hand check on sg13g2_IOPadTriOut4mA and a test that the aged pad differs from the fresh one come with the pads.
   * - 110
     - Found while building the enable's sequence: after the pull is released, XP3 still leaks the charge of the node between XP2 and XP3 into Z, which moves 1 fF by 3.0% of the swing at typ_1p20V_25C and 4.6% at slow_1p08V_125C in the 1 ns before the enabling edge. The check that Z starts within 2% of its rail failed a correct run at 18.6 ps into 1 fF.
     - moderate
     - Z must lie within 2% of its rail at the release, where the pull holds it, and short of the first slew threshold of its edge when the enabling edge starts, which a driver that is not disabled would pass.
     - ``test_z_short_of_its_pulled_rail_at_the_release_fails_and_caches_nothing``, ``test_z_start_against_the_first_slew_threshold`` (a threshold just under and just over the 3.0% drift into 1 fF); the enable arcs of every corner in the release run
   * - 111
     - Found by run EB-2 (``icwear age`` on sg13g2_ebufn_2 alone at the four release pairs where it was left out): with the enable started after a disable and six added points per axis, its arc still missed the centre check, on ``cell_rise`` at 2.148 of the allowance at typ_1p50V_25C (2.35 ns into 35.5 fF, 19.64 ps interpolated against 22.21 ps), 1.770 at eol_fast_1p32V_m40C (2.35 ns into 16.6 fF, -6.32 against -4.19 ps) and 1.284 at eol_slow_1p35V_125C, and on ``rise_transition`` at 1.311 at slow_1p35V_125C. Each miss lies at a slow slew into a light load, where the delay is a small difference between two 50% points and bends where the driver turns on within the ramp, so the 1.2 ps floor of the allowance is the whole margin. The same points lie within 1 ps of sign-off's direct runs of release run R-7, so the tables are right at the grid points and the index is too coarse between them.
     - serious
     - An enable arc may take sixteen added points per axis and every other arc keeps six, which limits the rounds that a non-converging arc can cost CI to the enable. In EB-2 the enable then converged with 8 to 13 added points per axis at those pairs (worst centre 0.70 to 0.95 of the allowance) and with 5 at typ_1p20V_25C. A cap of sixteen on the DC start (release run R-7, row 101) converged too but followed the wrong start state, which this cap does not repeat.
     - ``test_only_an_enable_arc_takes_the_enable_cap``; release run R-8, whose sign-off passed 4,608 of 4,608 arc items with sg13g2_ebufn_2 in all twelve libraries
   * - 112
     - Decision taken without a reviewer's finding, from the NMOS shift recovery row: the paper's constant-current reading holds the drain on the driven gate, so on sg13_lv_nmos the drain-source voltage grows with the planted shift and drain-induced barrier lowering gives 4.8% to 6.2% of a planted 59.98 mV back (``vth_nmos.shift_error_ratio`` 1.238 against 1), although the gate-referred shift is planted exactly.
     - serious
     - Every size is read both ways in one deck: the paper's reading, and a second copy of the device with its drain held 50 mV from its source at the same current. The PMOS row keeps the paper's reading, as the request fixes it, and the NMOS row judges the fixed-drain reading with the same limit (2.99e-07 against 1; the paper's reading gives 0.461 on the PMOS and 1.238 on the NMOS). A profile's k is gate-referred, and the manual gives the factor for a k measured on an NMOS with the drain on the gate.
     - ``icwear:spec:vth_nmos_shift_recovery``; ``tests/test_dibl_hand.py``, which predicts the paper's over the fixed-drain shift at 620n/180n as 1/(1 + DIBL) from two drain voltages of the fresh device and meets the measured ratio within 0.5 percentage points (0.94116 against 0.94139 on the NMOS, 0.97828 against 0.97837 on the PMOS)
   * - 113
     - Decision taken without a reviewer's finding, from the derate Tcl of release run R-6: a cell factor was the largest and the smallest defined ratio over every point, so ratios of small delays at slow slews set it. The late ``-fall`` factor of sg13g2_ebufn_2 at eol_typ_1p20V_25C was 1.99984 (1.98049 in R-8), from its enable at 1.574 ns into 7 fF (73.3 ps fresh against 1299 ps at the centre), and the derated paths lay up to 32% late on the CI chain and 57% on ``adder4`` in the release. With the fresh delay alone in the rule, the disable at 2.507 ns (104.2 ps fresh, 15.9 ps aged) set the early ``-rise`` factor to 0.152, and the CI chain's early path lay 28.11% before the aged one.
     - serious
     - A point sets a factor only where its fresh and its aged delay both reach 35% of the table's fresh delay at the centre, the smallest share in steps of 5% at which every late path of the CI and release chains and ``adder4`` lies within 10% (runs DS-1 and DS-2). The gates time the chain and ``adder4`` late and early at the three CI pairs, within 0 to 10% on the safe side. The derate file then does not bound points that the rule leaves out, such as the disable of sg13g2_ebufn_2 at 2.507 ns, whose hold timing needs the aged library (manual, section Derate file).
     - the derate gates of ``python -m icwear.paths`` and ``python -m icwear.mapping`` in ``make ci``; ``test_derate_of_the_enable_buffer_chain_within_the_bound``, which the planted fault ``derate_every_point`` fails; ``test_a_point_whose_aged_delay_falls_just_below_or_above_the_share``
   * - 114
     - Found while adding the high-voltage devices: every device outside the lv PMOS and NMOS was refused, and an hv device given the lv law would have been aged with another oxide's constants and passed every gate of the core cells, none of which holds an hv device.
     - serious
     - Each device takes the law of its own class (``sg13_lv_*`` the lv tables, ``sg13_hv_*`` the ``[nbti_hv]`` and ``[pbti_hv]`` tables), and a cell that holds a class for which the profile has no law is refused in one line that names the cell, the class and the table. The hv stress voltage and its exponent are stored and validated and are applied with the IO cells.
     - ``test_hv_sources_of_the_level_shifter_match_hand_values`` (``sg13g2_LevelUp``, ``Xp_lvld_n`` 20.886 mV by hand), which the planted fault ``hv_takes_the_lv_law`` fails; the spec rows ``vth_hv_shift_recovery``, ``vth_hv_nmos_shift_recovery``, ``mc_hv_shift_slope`` and ``mc_hv_nmos_shift_slope``
   * - 115
     - A driver disabled until the node between XP2 and XP3 reaches leakage balance enables later than the tables, beyond 5% or 2 ps at slow slews into light loads.
     - minor
     - Said in the manual (Three-state outputs).
     - no test
