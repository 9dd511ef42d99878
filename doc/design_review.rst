Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. Each row below is a fault that was shown with a concrete case, the change made, and the test or run that covers it. Rows 1 to 10 come from the first review of the plan. Rows 11 onwards come from later reviews of changes to the architecture and from the cases of a second review of the plan (marked "second review").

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
     - not built yet (the variability study); listed as ``icwear:spec:mc_shift_slope``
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
