icwear reference manual
=======================

Method
------

icwear turns stated threshold-shift models into an end-of-life (EOL) corner of sg13g2_stdcell: NBTI on every PMOS and, when the profile holds a ``[pbti]`` table, PBTI on every NMOS. The shift of each aged device after the mission lifetime T (in seconds) is

.. math:: \Delta V_{th,i} = f(\alpha_i)\, k\, T^{n}

where the constants k and n come from the mission profile, alpha_i is the probability that the device's gate is at its stress level and f is linear interpolation in the profile's duty table. Each mechanism has its own k, n and duty table. A PMOS is stressed while its gate is low (NBTI) and an NMOS while its gate is high (PBTI). The gate level of every device is read from a DC operating point of the fresh kit netlist for every input vector, so gates driven by internal inverters are handled without a logic model. The input signal probabilities are taken as independent. The stack effect on the source of series devices is ignored, which overstates their stress.

The shift is inserted as a DC source in series with the gate, between the driven gate net and the device's gate (``G_age_INST``). For a PMOS the source is ``Vnbti_INST`` and holds the shift, so the gate sits the shift above the driven net. For an NMOS it is ``Vpbti_INST`` and holds minus the shift, so the gate sits the shift below the driven net. In both cases the magnitude of Vth rises by the shift. Without ``[pbti]`` no NMOS is touched, and the aged netlists, the Liberty files and the derate table are those of NBTI alone byte for byte. The fresh netlist is the kit's subcircuit copied unchanged.

Both netlists are characterised at the base corner's process, supply and temperature. The profile's temperature and voltage are the stress conditions under which its constants hold, so they set the shift and not the operating point. The fresh corner keeps the kit's name (``typ_1p20V_25C``) and the aged corner takes the prefix ``eol_``.

Which mechanism dominates depends on the device structure. The FDSOI ring-oscillator paper (section 4) found PBTI on the NMOS larger than NBTI on the PMOS, while conventional structures show the reverse, so the profile states both and the age report gives each one's share of the aged delay on one arc. The arc is the first combinational arc of the first cell of the run, in its first state with a full grid, at the middle entry of the kit's index. It is run fresh, with NBTI alone, with PBTI alone and with both. A mechanism alone is applied to a netlist whose sources of the other mechanism are held at 0 V. The report lists, for each output edge, the aged-minus-fresh delay of each run, the sum of the two alone, each one's share of that sum and both over the sum.

.. list-table:: Aged minus fresh delay of sg13g2_inv_1 A to Y at 329.4 ps and 64.8 fF, ``tests/cases/eol_pbti.toml`` (ps)
   :header-rows: 1

   * - output edge
     - fresh delay
     - NBTI alone
     - PBTI alone
     - both
     - sum of the two alone
   * - rise
     - 331.767
     - 18.512
     - -0.082
     - 18.472
     - 18.430
   * - fall
     - 301.105
     - -0.077
     - 15.866
     - 15.818
     - 15.789

The table comes from the age report of ``make pair BASE=typ_1p20V_25C CELLS=sg13g2_inv_1,sg13g2_nor2b_1,sg13g2_buf_8 OUT=build/eol_try JOBS=1``. On the inverter each mechanism slows the edge that its own device drives, and the two add within 0.3%. Over the whole grid they need not add: the largest ``cell_rise`` ratio of sg13g2_inv_1 is 1.614 with NBTI alone (``tests/cases/nbti_only``) and 1.202 with both.

Mission profile
---------------

The profile is TOML and the tool ships no values. Every rule below is checked by ``icwear profile check``, which prints one line per error (key, value and rule) and exits with 2.

.. list-table::
   :header-rows: 1

   * - key
     - unit
     - rule
   * - ``model.k``
     - V/s^n
     - above 0
   * - ``model.n``
     - 1
     - 0 < n < 1
   * - ``variability.n_mu``, ``variability.n_sigma``
     - ln-space
     - sigma above 0, exp(mu) in (0, 1); a warning in the report and the aged Liberty when exp(mu) differs from ``model.n`` by more than 10%
   * - ``variability.sigma_ref``, ``variability.area_ref``
     - mV, um2
     - above 0
   * - ``mission.lifetime``
     - string with unit s, h, d or y (365.25 d)
     - above 0; a bare number is an error
   * - ``mission.temperature``
     - degC
     - -55 to 175; above 125 the report and the aged Liberty state that the shift is a model extrapolation
   * - ``mission.voltage``
     - V
     - above 0; above 1.65 V flagged as the temperature
   * - ``duty.alpha``, ``duty.factor``
     - 1
     - same length of at least 2, alpha strictly increasing from 0 to 1, factor in [0, 1], never falling as alpha rises, and 1 at alpha 1
   * - ``activity.probability``, ``activity.pins``
     - 1
     - in [0, 1]; ``"CELL/PIN" = p`` overrides the default
   * - ``pbti.k``, ``pbti.n``
     - V/s^n, 1
     - as ``model.k`` and ``model.n``; the ``[pbti]`` table is optional, and when it is present every key of this and the next two rows is required
   * - ``pbti.n_mu``, ``pbti.n_sigma``, ``pbti.sigma_ref``, ``pbti.area_ref``
     - ln-space, mV, um2
     - as the ``variability`` keys; the warning compares exp(``pbti.n_mu``) with ``pbti.n``
   * - ``pbti.alpha``, ``pbti.factor``
     - 1
     - as ``duty.alpha`` and ``duty.factor``; alpha is the probability that the NMOS gate is high
   * - ``nbti_hv.k``, ``nbti_hv.n``, ``nbti_hv.n_mu``, ``nbti_hv.n_sigma``, ``nbti_hv.sigma_ref``, ``nbti_hv.area_ref``, ``nbti_hv.alpha``, ``nbti_hv.factor``
     - as the lv keys
     - as ``model``, ``variability`` and ``duty``, for sg13_hv_pmos; the ``[nbti_hv]`` table is optional, and when it is present every key but ``voltage_exponent`` is required
   * - ``pbti_hv.k``, ``pbti_hv.n``, ``pbti_hv.n_mu``, ``pbti_hv.n_sigma``, ``pbti_hv.sigma_ref``, ``pbti_hv.area_ref``, ``pbti_hv.alpha``, ``pbti_hv.factor``
     - as the lv keys
     - as the ``pbti`` keys, for sg13_hv_nmos; the ``[pbti_hv]`` table is optional, with the same required keys as ``[nbti_hv]``
   * - ``nbti_hv.voltage``, ``pbti_hv.voltage``
     - V
     - above 0
   * - ``nbti_hv.voltage_exponent``, ``pbti_hv.voltage_exponent``
     - 1
     - above 0 where given

Each device takes the law of its own class. sg13_lv_pmos is aged by ``[model]``, ``[variability]`` and ``[duty]``, sg13_lv_nmos by ``[pbti]``, sg13_hv_pmos by ``[nbti_hv]`` and sg13_hv_nmos by ``[pbti_hv]``, and an lv law never ages an hv device. A cell that holds hv devices on a profile without ``[nbti_hv]`` is refused with one line that names the cell, the device class and the missing table. ``[model]`` plays that part for the lv devices and is never missing from a valid profile. Without ``[pbti_hv]`` the hv NMOS stay fresh, as the lv NMOS do without ``[pbti]``. A device of another model, such as the made-up ``nokit_pmos``, is refused when its netlist is read. The kit's standard cells hold lv devices alone, so a profile without hv tables gives the same aged netlists, Liberty files and derate table as the code before the hv tables (``tests/cases/pbti_before_hv``, written by ``tools/age_fixture.py`` at commit e4e2452), and with hv tables an lv cell's aged netlist differs only in the profile named in its first comment line.

The lv laws hold at ``mission.voltage``. An hv law holds at its own ``voltage``, the gate stress under which its constants were stated, because the hv devices of the IO cells are stressed from the 3.3 V IO supply and some of their gates from the core supply. With ``voltage_exponent`` a device stressed at V shifts by (V / ``voltage``)^``voltage_exponent`` times the law's shift, and without it the law holds at its own voltage alone. This release stores and checks both keys and applies every hv law at its own voltage. No IO cell is characterised yet, so no device is stressed at another voltage.

The invented profile ``tests/cases/eol_hv.toml`` is ``tests/cases/eol_pbti.toml`` with both hv tables, each with another k, n, duty table and variability than its lv counterpart. At 10 years and full duty ``[nbti_hv]`` (k = 1.2e-3, n = 0.16) gives 27.48 mV and ``[pbti_hv]`` (k = 6.0e-4, n = 0.22) 44.46 mV, both at 3.3 V, where the lv laws give 45.09 mV and 59.98 mV.

Simulation engine
-----------------

ngspice runs as libngspice through ctypes. Each worker process owns a run folder under ``build/run/`` with a copy of the kit's ``.spiceinit``, runs with ``PDK=ihp-sg13g2`` and one thread, and loads libngspice once. All points of one arc at one corner share one deck, and a point is set by ``alter`` of the input sources and the load with its own ``tran`` line. ``reset`` is never used, because ngspice then sources the stored deck again and drops every ``alter``.

Each input edge of a point runs in a transient of its own, which starts from the DC operating point with the input at its starting rail. A ``stop when`` condition on the output ends the run at the first time point where the output is within 2% of its final rail, so the far slew threshold has been passed, and the run goes no further. A run that ends early without that condition fails, and so does one whose output is in its band before the input moves. The window after the input ramp is only a bound on the run. It is taken from the nearest point already run on the same edge, by load and then by slew, as four times that point's window, and is extended by four times, at most four times, until the output reaches its band. A point at or below the slew and no more than three times below the load is preferred where there is one, and a point served from the cache counts as run, with its output edge taken from its transition and a window of twice its delay and edge. Each extension raises the guessed output edge to an eighth of the new window, so a long window is not run at the step of a short one. At the five probe points of each arc (the corners and the centre of the kit's index) the run is taken on past the stop for half its length again, and a point whose output leaves its band after entering it fails.

Timing and enable decks use the trapezoidal method (``klu reltol=1e-4``). The maximum step is a twenty-fifth of the output edge (its 0 to 100% time), at most 40 ps, and at most 10 ps where the input ramp is shorter than 500 ps. This step alone sets the time points, because ``trtol=1`` and ``newtrunc`` left them unchanged on the 7x7 grid of sg13g2_mux4_1 S0 to X, so ngspice's truncation error does not refine an output edge, and a step that ignored the output edge erred by up to 20% in transition. The input is straight between the corners of its ramp, where ngspice breaks on its own, so only the output needs the fine step. The output edge of a point is guessed from the same nearest point as the window, a twenty-fifth of the input ramp stands in for the first point, and a run whose guess set a coarser step than its measured output edge asks for is run once more at that step. Pin capacitance, the disable of a three-state output and the capacitance of a disabled output keep the gear method and min(5 ps, ramp/50), because a trapezoidal capacitor current can ring and these runs integrate or sense a current. A pin capacitance run ends at the end of the input ramp, because the charge is integrated only to the delay threshold of the input.

On the 7x7 kit grid of one side state at ``typ_1p20V_25C``, each cell and rule set run in a process of its own from an empty cache (``python tools/engine_probe.py``, run on 2026-12-20), sg13g2_mux4_1 S0 to X took 18,013 time points and 20.3 s of CPU time against 50,972 and 49.1 s with the gear rules before (a step of at most 20 ps, a fiftieth of the output edge and no stop), and sg13g2_nor2b_1 A to Y 16,949 and 5.2 s against 48,868 and 10.3 s. Against gear at a two-hundredth of the output edge and at most 5 ps, the largest difference grew from 0.12% to 0.19% on sg13g2_mux4_1 and from 0.23% to 0.24% on sg13g2_nor2b_1. ``test_step_that_follows_the_output_agrees_with_a_fine_step``, ``test_fastest_point_agrees_with_a_finer_step`` and ``test_enable_agrees_with_gear_at_a_fine_step`` hold the rules within 0.3% (1% for the fastest point) of gear at a fine step.

Every edge starts from the DC operating point with the other inputs at their side levels. The inner nodes of a PMOS stack then sit at the balance of their leakage, not where a real opposite edge would leave them, and the first edge of a cell after a long rest is the one measured. On sg13g2_a221oi_1 A1 to Y with A2 high and B1, B2 and C1 low, at 1 fF, the rise is 9.5% (18.6 ps) and 10.4% (329.4 ps) later from DC than 3 ns after a falling edge of A1. The kit's table agrees with the DC start there (82.9 ps against 83.42 ps). The case stands on ``signoff/pending``. When ngspice stops with a time step too small, the transient is run once more with a step four times finer, because a long flat stretch can leave the integration with no step that it accepts. A second failure raises an error that names the deck, the point and the window.

Results are cached in ``build/cache/`` under the SHA-256 of the deck text, the bytes of every file it includes (netlist, model and OSDI files), the kit's ``.spiceinit``, the measurement code, the ngspice version and a canonical description of the point (slew, load, side-input levels, edge order, thresholds, supply and the version of the stop-time and step rules). The window and the guessed output edge are not in the key, because every run starts from DC and stops past the band, and a guess only changes the step within the rule above (``test_step_that_follows_the_output_agrees_with_a_fine_step`` bounds the effect to 0.3%). A failed simulation or measurement raises an error naming the deck and the point, and nothing is cached for it.

Characterisation
----------------

The function of each output is read from the shipped Liberty of the base corner and checked against the DC truth table of the netlist. For each input the sensitising side states are found from the function and grouped by sense. Every timing group of the kit cell is written again with its related pin, ``timing_sense``, ``timing_type``, ``when`` and ``sdf_cond``. The kit's ``when`` is read as logic to find the side states that it allows, and the condition is then written anew from those states: the pins that are constant over them, in the cell's pin order, bare for one pin (``B``) and as a product in parentheses for several (``(A2 * B1 * !B2 * !C1)``), with ``sdf_cond`` in the same order (``(B == 1'b1)``). The derived condition must agree with the kit's on every vector of the other inputs. The strings equal the kit's for every group of sg13g2_xnor2_1 and sg13g2_a221oi_1.

The tables of a group are the largest over the side states that it allows and that give its sense. A default group (no ``when``) takes every sensitising state of its sense, and a default ``non_unate`` group every sensitising state of either sense, so its ``cell_rise`` is the larger of the two input edges that give a rising output at the same input slew, and likewise for the fall. sg13g2_a221oi_1 has 22 groups, and sg13g2_xnor2_1 a ``positive_unate`` group when the other input is high, a ``negative_unate`` group when it is low and a default ``non_unate`` group for each input.

.. list-table::
   :header-rows: 1

   * - item
     - rule
   * - thresholds
     - read from the shipped header and matched: delay at 50%, slew 20% to 80%, ``slew_derate_from_library`` 1
   * - input edge
     - a straight ramp whose 0 to 100% time is the slew divided by 0.6
   * - load
     - an ideal capacitor
   * - starting index
     - the kit cell's own ``index_1`` and ``index_2`` of that arc
   * - side states
     - a state that is the only one of a ``when`` group gets the full grid; the states of a group with several are probed at the four grid corners and the centre, and a state that is the slowest at a probe point in some table and corner gets the full grid, less one that agrees within 0.3% or 0.1 ps with a state already kept at every probe point, table and corner; a state that agrees so with a kept state is represented by it and left out of the centre checks; a state that is largest at a cell centre by more than that share over the states with a full grid joins them
   * - refinement
     - delay and slew at the centre of every grid cell, every state that is not represented, fresh and aged, against bilinear interpolation of the maximum table; a miss is above 3% or 1.2 ps
   * - added points
     - one per axis per round, at the midpoint of the interval with the largest miss, on the axis that the table's second differences blame; at most six per axis
   * - pin capacitance
     - charge drawn from the input source from the start of the ramp to its 50% point, over half the swing, for each edge, largest over the side states, at the middle slew and middle load of the kit index; ``capacitance`` is the mean of ``rise_capacitance`` and ``fall_capacitance``, as in the kit
   * - max_capacitance
     - the lower of the kit's value and the load at which the output transition first reaches the inputs' max_transition

The pin capacitance is the load that a driver sees up to its own delay threshold. A driver's 50% delay ends when the pin reaches 50%, so charge drawn after that (the Miller charge of the output swing, which arrives late) does not delay it. The whole charge over the full swing (3.749 fF on sg13g2_inv_1 A for both edges) made a kit sg13g2_inv_1 driving eight sg13g2_nor2b_1 A pins 23% to 25% slower into the written capacitors than into the pins. The window to 50% gives 2.78 fF rising and 2.64 fF falling on sg13g2_nor2b_1 A and varies by less than 5% from 18.6 ps to 1 ns of slew. One value per edge cannot follow the Miller charge at every operating point. At the corners of the grid the driver check on sg13g2_nor2b_1 A misses twice: a fast driver into receivers on 300 fF is 8.4% late (10.0% aged), and a slow driver into receivers on 1 fF is 6.2% early (6.9% aged). Both stand on ``signoff/pending``. The driver's slew is not matched by one value either: on sg13g2_nor2b_1 B_N, whose internal inverter switches after the pin has crossed 50%, the driver's slew into the written capacitors is 17% to 36% shorter than into the pins, while its delay agrees within 3.5%.

One index set belongs to each arc and is shared by its groups, its states and the fresh and the aged corner, so that maxima and ratios are taken point by point. Each arc moves on to its next round as soon as its own runs are back, so a slow arc does not hold the workers of the others idle. An arc that still misses after refinement stays in the report with its error, its cell is left out of both libraries, and the cell must stand on ``signoff/pending`` (``python -m icwear.pending`` fails otherwise). The six-point cap replaces the four of the first plan because sg13g2_inv_1 A to Y at typ_1p20V_25C still missed after four points per axis (rise_transition at 38.1 ps and 5.2 fF, 1.37 ps error) and passed with five.

Outputs
-------

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - ``netlists/CORNER/CELL.sp``
     - the fresh or aged subcircuit; the aged one lists the duty and shift of each aged device in comment lines
   * - ``liberty/CORNER/CELL.lib``
     - one complete library per cell, named ``icwear_CORNER``, with the shipped header's units, thresholds and operating conditions
   * - ``liberty/CORNER/manifest.txt``
     - the cells written by the run, one a line
   * - ``liberty/CORNER.lib``
     - the merge by ``make`` of exactly the manifest's cells; headers must agree apart from the table templates
   * - ``derate/eol_BASE.csv``
     - per timing group and table: the timing sense, the index, aged over fresh at every grid point (undefined where fresh is below 2 ps), aged minus fresh in ps, and their extremes
   * - ``derate/eol_BASE.tcl``
     - per cell of the fresh library, ``set_timing_derate -cell_delay`` late from the largest and early from the smallest ratio where the fresh delay reaches 35% of its table's centre delay, for each input edge (section Derate file)
   * - ``playback/eol_BASE.md``
     - the derate playback at every point, written by ``python -m icwear.playback``
   * - ``paths/CORNER.md``, ``paths/derate_BASE.md``
     - the timed chain per stage from OpenSTA and ngspice, and the derate file played back on it, written by ``python -m icwear.paths``
   * - ``report/BASE.md``
     - shifts and duties, each mechanism's share on one arc (with ``[pbti]``), index sizes, worst centre error per arc and corner, pin capacitances against the kit's with their ratio and the kit's range, wall time
   * - ``missed/BASE.txt``
     - cells left out for a missed arc
   * - ``report/states_BASE.json``
     - the fresh values of every state of each default group with several states at the kit's grid points, for the histograms
   * - ``report/histograms.md``, ``.png``, ``.csv``
     - the fresh tables against the kit's at the kit's grid points, per table and group kind, with the groups where the kit lies below a side state's own run, written by ``python -m icwear.histograms`` from ``make eol``

A run writes everything into ``OUT/.staging/`` and, once it has succeeded, replaces the folders and files of its two corners with the staged ones. A failed run leaves the previous outputs untouched, and a cell dropped from the list or left out for a missed arc leaves no library behind. The staging folder keeps one path from run to run because the cache key holds the path of the included netlist. Before any simulation, ``icwear age`` checks the kit, the corner and every cell (netlist, pins and timing groups of a kind that is built) and prints each problem as one line with exit 2, naming the pending row of a cell whose kind is not built yet. During the run it prints on stderr, after each refinement round, the arcs done of those planned and the points simulated and served from the cache.

Three-state outputs
-------------------

sg13g2_ebufn_2 is characterised with the kit's three groups on Z: A to Z ``combinational`` ``positive_unate``, and TE_B to Z ``three_state_disable`` ``positive_unate`` and ``three_state_enable`` ``negative_unate``. Z carries ``three_state : "TE_B"`` and its capacitance with the driver off. A to Z uses only the side states that keep Z enabled (TE_B low). Each enable or disable point runs one edge of TE_B for each output level, with A set to give that level. The sense of each kit group must match the one that ``three_state`` gives, so groups that trade places stop the run.

In the DC and arc decks a 10 MOhm resistor holds every three-state output towards VSS, so that a disabled output has an operating point. The logic check runs every disabling vector a second time with the resistor at VDD, and Z must follow it to within 10% of either rail, which shows that only leakage holds it.

The enable is measured after the sequence that a bus gives the driver, which is also how sign-off drives it. The combinational arcs and the disable keep their start from the DC operating point.

.. list-table::
   :header-rows: 1
   :widths: 12 50

   * - time
     - event
   * - 0
     - operating point: driver enabled (TE_B low), A at the level that drives Z to the rail opposite to the one that the enable drives, the pull on
   * - 10 ps
     - TE_B disables the driver (50 ps ramp)
   * - 410 ps
     - A moves to the level of the measured edge (50 ps ramp)
   * - 810 ps
     - the pull is released (its conductance falls to zero over the last 20 ps)
   * - 1.81 ns
     - the enabling edge of TE_B starts, at the slew of the point

The pull is a 100 Ohm conductance to the keeper's rail (a behavioural source in ``enable.sp.j2``), so it takes Z to that rail within a few time constants at the heaviest load. After the release only the keeper holds Z. The run fails, naming the point, unless Z lies within 2% of the rail at the release, and unless it is still short of the first slew threshold of its edge when the enabling edge starts. The 2% band is checked at the release and not at the edge, because XP3 still leaks the charge of the node between XP2 and XP3 into Z after the release, which moves a light load by up to 4.6% of the swing in 1 ns (into 1 fF at slow_1p08V_125C). A sequence that releases the pull less than 1 ns before the enabling edge is refused.

From the DC operating point of the disabled driver, the node between XP2 and XP3 sits at 0.205 V, its leakage balance. After the disable it falls only to about 0.4 V, where XP3 stops conducting, and the enable is faster: at fast_1p32V_m40C, 1.419 ns into 16.57 fF, ``cell_rise`` is 32.63 ps after the disable against 39.03 ps from the DC start, and sign-off's direct run gave 33.59 ps there in release run R-7. The enable tables therefore hold for a driver enabled soon after its disable. A driver that has stayed disabled until that node reaches its leakage balance enables later than the table, and misses the 5% or 2 ps bound at slow TE_B slews into light loads, as at that point, so the tables time a setup path through the enable of an idle driver optimistically. A bus held at its rail until the enabling edge also enables later than the table at the slowest slews into the lightest loads. ``test_enable_against_a_second_simulation`` runs the same sequence in a deck of its own (gear at a 1 ps step, ngspice in batch mode, its own measure statements) and holds all four values within 0.5% or 0.2 ps at that point and at 18.6 ps into 5.5 fF at typ_1p20V_25C. The largest difference there is 0.34% (``cell_rise`` at the fast point).

For the disable, Z drives the load capacitor and a 100 Ohm resistor to the opposite rail through a 0 V source that senses the pin current. The delay runs from TE_B at 50% to where that current falls for the last time through 10% of its value before the edge, and the transition written is the 80% to 20% time of the same fall. The low resistance keeps Z within 2.6% of the resistor's rail, so Z's own capacitance draws almost no current and the load moves the result by less than 0.1 ps. Into 10 kOhm, Z's own capacitance took half of the resistor's current at 5.5 fF. ``cell_rise`` of the disable group releases a Z driven low, and ``cell_fall`` one driven high.

The capacitance of Z is the charge drawn from a ramp on Z, from its start to 50%, over half the swing, with TE_B high, at the middle slew of the kit index, the largest over the levels of A. The kit's tables for Z use different load axes for rise and fall, so the starting grid of each arc of Z is the union of the axes of every kit table. The three-state groups are refined like any arc, except that an enable arc may take up to sixteen added points on each axis where other arcs take six. Its delay turns negative at slow slews into light loads, where XP2 turns on before TE_B reaches 50% (``cell_rise`` -66.5 ps at 2.507 ns into 5.5 fF in the fresh typ_1p20V_25C library of the test case ``tests/cases/derate_ebufn``, whose README gives the run that wrote it), so it is a small difference between two 50% points on a slow ramp, and it bends where the driver turns on within the ramp. With the start after a disable and a cap of six, the enable still missed the centre check at four release pairs, on ``cell_rise`` in every case but one: 2.148 of the allowance at typ_1p50V_25C (2.35 ns into 35.5 fF, 19.64 ps interpolated against 22.21 ps), 1.770 at eol_fast_1p32V_m40C (2.35 ns into 16.6 fF, -6.32 against -4.19 ps), 1.284 at eol_slow_1p35V_125C (2.35 ns into 9.8 fF, -2.10 against -0.56 ps), and 1.311 on ``rise_transition`` at slow_1p35V_125C (57.6 ps into 6.5 fF). These come from ``icwear age`` on sg13g2_ebufn_2 alone at each pair (run EB-2), which prints the place of the worst centre of each arc in its report. With the cap of sixteen the same run converged with 8 to 13 added points per axis at those pairs (indices 16x22 to 20x27, worst centre 0.70 to 0.95 of the allowance), and with 5 at typ_1p20V_25C (12x19). Release run R-7 had shown that a cap of sixteen alone is not enough, because the tables then followed the DC start and sign-off's direct runs lay up to 5.4 ps below them (``reports/release_cap16.md``). From the start after a disable, the enable measurement run at the same points (run EP-1) lies within 1 ps of sign-off's values of R-7: 32.63 ps against 33.59 ps at fast_1p32V_m40C (1.419 ns into 16.57 fF), 21.78 ps against 22.52 ps at eol_typ_1p50V_25C (1.030 ns into 9.8 fF) and -52.79 ps against -52.42 ps at eol_fast_1p65V_m40C (0.796 ns into 8.4 fF). A ratio of the derate table is undefined where ageing moves a delay by more than its fresh value (a ratio outside 0 to 2), because such a delay is set by where the output switches within a slow ramp. A three-state group has one input edge, which drives both of its tables: the rise of TE_B for the disable and the fall for the enable.

``python -m icwear.disable --out build/eol --corner typ_1p20V_25C`` is the disable gate. It checks every ``three_state_disable`` group at the middle entry of its written index, fresh and aged, delay and transition, within 5% or 2 ps, against the ngspice program in batch mode, with no sense source: the current of Z is recovered from its voltage as (V - Vpull)/R + C dV/dt. It runs in ``make ci`` after the mapping and never stands on ``signoff/pending``. The capacitance of Z is checked by ``tests/test_three_state.py``: a kit sg13g2_inv_1 drives eight disabled Z pins, against eight times the written value, within 5% or 2 ps of delay.

Derate file
-----------

OpenSTA applies the ``-rise`` and ``-fall`` of a ``cell_delay`` derate by the edge at the input of an arc, not at its output (a probe with OpenSTA 3.1.0 on two inverters in series scaled only the arc whose input rose). Each factor of ``derate/eol_BASE.tcl`` is therefore taken from the tables that this input edge drives: ``cell_rise`` for a rising input of a ``positive_unate`` arc, ``cell_fall`` for a ``negative_unate`` one, and both for a ``non_unate`` arc or a three-state group. The late factor is the largest ratio of these tables over every arc of the cell and the early factor the smallest, because ageing can make an edge faster. Only the points whose fresh delay and aged delay are both at least 35% of the fresh delay of the same table at the centre of its grid take part. The centre is the middle of the slew range and of the load range, where ``ratio_centre`` is taken, and its delay is interpolated bilinearly. The derate CSV keeps every ratio, and the aged library gives each arc its own values. The derate changes delays only, so the longer aged slews reach the next stage through the factors of the stages after it. With NBTI alone a rising input, which gives a falling output, hardly ages (a late ``-rise`` factor of 1.000 on sg13g2_inv_1 from the table of ``tests/cases/nbti_only``).

At a slow input slew into a light load the output switches within the input ramp, so a threshold shift moves the delay by a fixed time, and the ratio of two such small delays says nothing about the arc under a real load. Taken over every defined ratio, as before, the late factors came from such points. In run DS-1, ``tools/derate_share.py`` on the libraries and derate tables of release run R-8 (``reports/derate_share_r8.md``), 13 of the 14 late factors at eol_typ_1p20V_25C were set at the slowest slew of their grid (2.507 ns), eight of them where the fresh delay is below 35% of the centre delay of the table (down to 5.6%). The late ``-fall`` factor of sg13g2_ebufn_2 was 1.98049 (1.99984 in run R-6), set by the enable's ``cell_rise`` at 1.574 ns into 7.0 fF, where the fresh delay is 73.3 ps against 1299 ps at the centre. Applied to the cell, it nearly doubled the delay of A to Z for a falling A, whose ratios lie between 1.065 and 1.146.

The share was chosen on the paths that the gates below time. The table gives the largest late pessimism of the fresh library with the factors of each share against the aged library, on the timed chain and on the mapped path of ``adder4``, over the three corner pairs of CI (run DS-2, the same tool on the build of run CI-E, ``reports/derate_share_ci.md``) and over the six release pairs (DS-1).

.. list-table:: Largest late pessimism against the share (share of the aged path delay)
   :header-rows: 1

   * - share
     - late ``-fall`` of sg13g2_ebufn_2, eol_typ_1p20V_25C
     - timed chain, CI pairs
     - ``adder4``, CI pairs
     - timed chain, release pairs
     - ``adder4``, release pairs
   * - 0%
     - 1.9805
     - 32.06%
     - 20.30%
     - 42.55%
     - 56.85%
   * - 20%
     - 1.3472
     - 15.00%
     - 11.90%
     - 13.63%
     - 16.26%
   * - 25%
     - 1.3472
     - 13.65%
     - 9.89%
     - 11.31%
     - 13.07%
   * - 30%
     - 1.2195
     - 10.25%
     - 9.29%
     - 9.95%
     - 11.50%
   * - 35%
     - 1.2195
     - 9.15%
     - 7.83%
     - 8.16%
     - 8.96%
   * - 40%
     - 1.2195
     - 9.03%
     - 7.61%
     - 7.46%
     - 7.93%
   * - 50%
     - 1.1595
     - 6.52%
     - 6.62%
     - 5.78%
     - 6.62%

35% is the smallest share, in steps of 5%, at which every late path of the table lies within 10% of the aged one. At 30% the falling launch of the CI chain at typ_1p20V_25C lies 10.25% late. A larger share raises the early factors towards the ratios of heavily loaded points, and an early factor then no longer bounds every arc that a path uses. On the chain of sg13g2_inv_1 into sg13g2_ebufn_2 of ``tests/cases/derate_ebufn``, where the enable buffer drives 50 fF, the early ``-fall`` factor of sg13g2_ebufn_2 is 1.07476 at 35% and the derated early path of the rising launch lies 0.010 ps before the aged one, and at 40% the factor is 1.07488 and the path lies 0.012 ps after it (run DS-3, ``reports/derate_share_case.md``). The late path of that chain lies 12.20% above the aged one at 35%, so the 10% holds on the gated paths and not on every path that ends in the enable buffer. With the share, the factors of sg13g2_ebufn_2 at eol_typ_1p20V_25C are the same in DS-1 and CI-E:

.. list-table:: Factors of sg13g2_ebufn_2 at eol_typ_1p20V_25C with the share of 35%
   :header-rows: 1

   * - factor
     - value
     - set by
   * - late ``-fall``
     - 1.21954
     - enable ``cell_rise`` at 2.507 ns into 51.3 fF (fresh 531.2 ps, 0.41 of the centre)
   * - early ``-fall``
     - 1.07476
     - enable ``cell_rise`` at 174.0 ps into 134.1 fF (fresh 462.7 ps, 0.36 of the centre)
   * - late ``-rise``
     - 1.11396
     - A to Z ``cell_rise`` at 2.507 ns into 29.9 fF (fresh 475.1 ps, 0.41 of the centre)
   * - early ``-rise``
     - 0.906719
     - disable ``cell_fall`` at 96.6 ps into 51.3 fF (fresh 24.1 ps, 0.39 of the centre)

The aged delay takes part in the rule because ageing can take most of a delay away, which leaves a ratio of a small delay as well. The disable's ``cell_fall`` lies between 24.0 ps and 30.8 ps up to a TE_B slew of 329 ps and grows to 104.2 ps at 2.507 ns, where the driver turns off within the ramp and ageing shortens it to 15.9 ps. With the fresh delay alone that point, 1.67 times the centre delay, set the early ``-rise`` factor of sg13g2_ebufn_2 to 0.152372, which OpenSTA applies to A to Z as well. On the CI chain at typ_1p20V_25C the derated early path of the rising launch then lay 28.11% before the aged one (run CI-E of the fresh-delay rule), and the release chains 11.88% at typ_1p20V_25C and 11.04% at slow_1p08V_125C (DS-1). Its aged delay is 0.26 of the centre, so the rule now leaves it out. In exchange the derate file does not bound the disable at that point. An early (hold) analysis of a path through TE_B to Z at a 2.507 ns slew, derated by 0.907, times the disable at 94.5 ps where the aged library gives 15.9 ps. Such a path must be timed with the aged library, which gives each arc its own values.

``python -m icwear.paths`` and ``python -m icwear.mapping`` play the derate file back in ``make ci`` on the timed chain and on the longest sensitised path of ``adder4`` mapped with the fresh library. OpenSTA times the path for a rising and a falling launch, late and early, once with the fresh library and the derate file and once with the aged library on the same netlist, with the inputs off the mapped path set by case analysis. The derated late delay must lie at or above the aged one and at most 10% of it above, and the derated early delay at or below it and at most 10% below. A missing derate file or library is a check that could not run (exit 2). ``python -m icwear.playback`` reads the derate file and requires each factor to bound every ratio that the rule keeps of the tables that its input edge drives. No derate gate may stand on ``signoff/pending``. The figures of run CI-4 (``.ci/run`` of commit 525114f) are below, as pessimism against the aged path.

.. list-table:: Derate file against the aged library in run CI-4
   :header-rows: 1

   * - pair
     - chain late, rise and fall launch
     - chain early
     - ``adder4`` late
     - ``adder4`` early
   * - typ_1p20V_25C
     - +5.55%, +9.15%
     - +5.95%, +1.09%
     - +7.08%, +7.83%
     - +1.97%, +1.78%
   * - slow_1p08V_125C
     - +6.02%, +7.44%
     - +3.06%, +1.69%
     - +6.65%, +7.36%
     - +2.83%, +2.50%
   * - fast_1p32V_m40C
     - +6.07%, +7.19%
     - +1.64%, +0.98%
     - +6.54%, +7.42%
     - +1.41%, +1.21%

The planted fault ``derate_every_point`` lets every defined ratio set the factors again. ``test_derate_of_the_enable_buffer_chain_within_the_bound`` times the chain sg13g2_inv_1, sg13g2_ebufn_2, sg13g2_inv_1 on the libraries and derate table of ``tests/cases/derate_ebufn``, late and early. Its late path of the rising launch lies 9.31% above the aged one with the rule and 33.75% under the fault, and its early paths lie 0.84% and 6.03% before the aged ones.

Timed paths
-----------

The timed chain is built from the fresh library of the base corner, with one stage for each cell that has a combinational arc, in the library's cell order. The ``eol_`` library must hold the same cells, and it is timed on the same stages, as is the derate file. Each stage is placed on the slowest arc of its cell. An arc runs from a related input to an output with every other input held at a constant level under which the output follows the input. On a three-state output these levels must also enable the driver (TE_B low on sg13g2_ebufn_2). Only groups with ``timing_type : combinational`` are considered. The delay of an arc is the mean of ``cell_rise`` and ``cell_fall`` of its own tables, interpolated at a 100 ps input slew (the chain's own) and 10 fF (about the three receiving pins of an inner stage). Its own tables are the ``when`` groups whose condition holds under its side levels, the largest of them, or the group without a condition where none holds. The group without a condition takes every state, so ranking by it would hide which state is slowest. On an exact tie the first related pin in the cell's pin order is taken, and then the first side state, counted as a binary number from all low with the first other input as the most significant bit. A library without any combinational arc, or one that is missing or cannot be read, fails the check with exit 2. The chain's deck is solved with Sparse 1.3 and gmin stepping from the start (``.option sparse noopiter``). With KLU the operating point of the aged chain of the release libraries failed at ``eol_slow_1p35V_125C`` (a singular matrix at an inner node of a stage copy) and at both -40 degC corners (a time step too small), in release run R-5, while the fresh chains gave the same delays with either solver to 0.01 ps.

.. list-table:: Stages of the timed chain on the CI sample at typ_1p20V_25C
   :header-rows: 1

   * - stage
     - cell
     - arc
     - side levels
   * - 1
     - sg13g2_inv_1
     - A to Y
     -
   * - 2
     - sg13g2_nor2b_1
     - B_N to Y
     - A low
   * - 3
     - sg13g2_buf_8
     - A to X
     -
   * - 4
     - sg13g2_xnor2_1
     - A to Y
     - B high
   * - 5
     - sg13g2_a221oi_1
     - A2 to Y
     - A1 and B1 high, B2 and C1 low
   * - 6
     - sg13g2_ebufn_2
     - A to Z
     - TE_B low

At the slow corner the CI sample holds the first four cells, and the chain is their first four stages. On a release library that holds sg13g2_mux4_1 the rule places it on S0 to X. The side levels of the sg13g2_a221oi_1 stage leave one PMOS of the B pair on, the slowest pull-up. Under constant inputs OpenSTA applies every ``when`` group that holds and, beside it, the group without a condition, and takes the larger, so a stage whose default group is larger than its state's own tables is timed pessimistically. Each stage drives the next stage and two more copies of it, and each copy's output carries what the stage on the path drives, taken from the library under test (three times the next cell's ``capacitance``, or 50 fF after the last stage). A copy with an open output would switch at once and draw its Miller charge early, which no fan-out of a design does. The input is a straight ramp with a 100 ps slew and the last output drives 50 fF. OpenSTA times the chain with ideal wires, and one ngspice transient of the same chain runs on the netlists that were characterised (the kit's for the fresh library, the aged ones for the aged library). The longest path of the mapped ``adder4`` is timed as well (section Mapping).

OpenSTA was optimistic on the chain by 3.0% to 3.8%, and on the mapped path of ``adder4`` by 3.9% to 4.5%, in every run up to commit 5fb1087, when the chain held nine hand-picked stages of the six CI cells. ``tools/chain_bias.py`` takes the chain apart. Each stage runs alone in ngspice with its three receivers, first on the waveform that the chain gave its input, then with one part changed at a time, and OpenSTA times the stage alone at the ngspice input slew. The differences of these runs add up, stage by stage, to OpenSTA's error on the path. The figures below come from run CB-1 on that nine-stage chain, with the libraries and netlists that ``make ci`` wrote at commit 5fb1087 (``reports/chain_bias/``).

.. list-table:: Parts of the chain's error, summed over the nine stages (ps)
   :header-rows: 1

   * - part
     - what is changed
     - typ rise
     - typ fall
     - eol rise
     - eol fall
   * - waveform
     - a straight ramp of the same 20% to 80% slew in place of the chain's own input waveform
     - -48.85
     - -54.87
     - -51.21
     - -58.49
   * - slew
     - OpenSTA's own input slew in place of the ngspice slew
     - -20.02
     - -22.10
     - -18.59
     - -22.35
   * - load
     - ideal capacitors of the written pin capacitance in place of the receiving pins
     - +12.39
     - +14.53
     - +12.56
     - +12.70
   * - table
     - OpenSTA's table lookup in place of ngspice on the same ramp and load
     - +20.77
     - +13.44
     - +23.97
     - +13.69
   * - isolation
     - the stage alone on its chain waveform in place of the chain
     - -9.77
     - +0.94
     - -11.59
     - +0.68
   * - total
     - OpenSTA against the ngspice chain
     - -45.49
     - -48.05
     - -44.86
     - -53.77

The bias comes from the input waveform. A real edge is not a straight line, and with the same 20% to 80% slew the next stage switches later on it than on a ramp, by up to 18.8 ps at one stage. The tables are characterised with a ramp, as the kit's are, and OpenSTA assumes one, so every stage is timed a little early. The second part is the slew that OpenSTA carries from stage to stage. The written pin capacitance matches the driver's delay (the load part is at most 3.4 ps per stage), but the Miller charge that a receiving pin draws after the driver's 50% point lengthens the real edge, which an ideal capacitor does not (312 ps against 202 ps from sg13g2_nor2b_1 B_N into three sg13g2_buf_8 A pins), and OpenSTA times the next stage 25 ps early at the shorter slew. The load and table parts go the other way. Most of the table part is the capacitance of sg13g2_ebufn_2 Z (5.5 fF rise and 6.7 fF fall, measured with the driver off), which OpenSTA adds to the load of the enabled driver itself. Its stage is 16.3 ps (rise) and 14.4 ps (fall) slower in OpenSTA than in ngspice, and 85.8 ps instead of 102.2 ps with that capacitance taken out of a copy of the library. The isolation part of stage 7 (-9.8 ps) is the start state of sg13g2_a221oi_1 (``test:history_start_state``), because a falling A1 follows a rising one in the stage's own run and starts from the operating point in the chain. Ideal loads of the kit's pin capacitance would add 41 ps to 61 ps to the path, and ideal loads of the total charge over the swing, which is how sign-off measures pin capacitance, 89 ps to 110 ps.

Mapping
-------

Two combinational designs are kept in ``synth/``. ``adder4.v`` is a 4-bit adder with carry in and carry out (inputs ``a``, ``b``, ``cin``, outputs ``sum``, ``cout``), and ``mux_tree.v`` is a chain of eight 4-to-1 multiplexers, each a tree of 2-to-1 selections, in which every stage passes the one before it as its first data input (inputs ``data``, ``select``, output ``out``). The chain keeps more than eight levels when ABC may use sg13g2_mux4_1, which takes a 16-to-1 tree of 4-to-1 multiplexers in two levels. ``python -m icwear.mapping --out build/eol --corner typ_1p20V_25C`` maps both designs with the fresh and the aged library, reads every mapped netlist in OpenSTA, checks the longest mapped path of ``adder4`` against ngspice and plays the derate file back on it (section Derate file). It prints one line per check and exits 1 on a miss and 2 when a check could not run. ``make ci`` runs it after the timed chain.

Yosys runs ``synth/map.tcl`` with the library under test: ``read_liberty -lib``, ``read_verilog``, ``synth -top DESIGN -flatten``, ``abc -liberty LIB``, ``opt_clean -purge``, ``check -assert`` and ``write_verilog -noattr``. Every line of the log that names a warning or an error fails the check, apart from the two ABC messages below. The mapped netlist is then read in full. Every instance must be a cell of the library with every pin connected, every net must have exactly one driver, no loop is allowed, and the cell counts must equal those that ABC reports. ``mux_tree`` must keep at least eight cell levels from an input to an output, counted on the mapped netlist.

.. list-table:: Known Yosys messages
   :header-rows: 1

   * - message
     - reason
   * - ``ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").``
     - ``scorr`` in the ABC script of Yosys looks for equivalent registers, and the designs are combinational
   * - ``ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate.``
     - the libraries hold no plain two-input AND, NAND, OR or NOR cell, and the script maps with ``&nf``, which does not need them

Yosys keeps the Liberty that it converts for ABC in a cache under ``TMPDIR``, named after the library's path, and uses it again while its time stamp is not older than the library's to the second. Each run is therefore given a ``TMPDIR`` of its own, a fresh folder under the system's temporary folder that is removed afterwards. It is kept short because Yosys 0.69 and ``yosys-abc`` deadlock on the pipe between them when ``TERM`` is unset, empty or ``dumb`` and ``TMPDIR`` is 36 characters or longer (measured on this machine), and a folder inside the checkout was always that long. A scratch path over 32 characters fails the check before Yosys starts, and a Yosys run that has not ended after 300 s is a check that could not run. ABC's ``&nf`` mapped both designs with every library that held an inverter, a buffer and a two-input gate of the AND class (AND, NAND, OR or NOR, either input inverted), and stopped with status B or 6 on every library that lacked one of them, in a probe of eight sets of the CI cells on this machine. sg13g2_inv_1 with sg13g2_nor2b_1 and sg13g2_xnor2_1 cannot be mapped, nor sg13g2_inv_1 and sg13g2_nor2b_1 alone (``test:mapping_two_cells``). With sg13g2_buf_8 beside them, ``adder4`` maps to 23 sg13g2_inv_1 and 28 sg13g2_nor2b_1. The check is not run, and says so in its output and report, on a library that lacks one of the three.

OpenSTA runs ``sta/mapping.tcl`` on the mapped netlist with the same library. Every input has a 100 ps transition and every output a 50 fF load, as in the timed chain, and wires are ideal. OpenSTA lists the longest unconstrained path of every pin sequence, writes SDF with six digits, reads it back, and reports the annotation and the longest path again. Any warning or error fails, and so does an arc that the SDF leaves without a delay. Every cell arc is read from OpenSTA before the SDF is written and after it is read back, and each must keep its early and late delay within 0.5 ps, apart from the arcs of a ``non_unate`` group without a condition. The mapping report lists every arc that moved by more than 0.5 ps.

Two properties of OpenSTA 3.1.0 set what survives the round trip. It writes the timing groups of a pin to SDF in the reverse of their Liberty order, and an ``IOPATH`` without ``COND`` that it reads overrides every conditional ``IOPATH`` of the same pins read before it. With the default group between the two ``when`` groups of sg13g2_xnor2_1 A, as the kit orders them, the ``!B`` group took the default group's delays (+33.1 ps on ``adder4`` at the fresh corner). The writer therefore places each related pin's group without a condition after its ``when`` groups, and every conditional arc then keeps its delay exactly. An ``IOPATH`` with no edge on its input carries one delay for each output edge, and OpenSTA writes there the delay of the inverting arc of a ``non_unate`` group (the falling input for a rising output and the rising input for a falling one), so the other input edge takes that delay. On ``adder4`` the default groups of sg13g2_xnor2_1 move by up to +22.9 ps (fresh) and +26.4 ps (aged), and the longest path (a[0] to sum[3], through such an arc at the last stage) is 16.7 ps shorter after the round trip at the fresh corner (1134.19 ps against 1117.47 ps) and 20.2 ps shorter at the aged one. OpenSTA reads an ``IOPATH`` with ``(posedge A)`` and ``(negedge A)`` back exactly (a probe on this machine), but its ``write_sdf`` writes no edge there, and the project writes no SDF of its own. These figures come from ``python -m icwear.mapping`` on the libraries of ``make ci`` at commit 5fb1087, reordered as the writer now orders them.

The longest path of the mapped ``adder4`` is timed at transistor level, with the fresh library on the kit netlists and with the aged library on the aged netlists. The paths that OpenSTA lists are taken in order of arrival, and the first one that constant inputs sensitise is checked, with the inputs that reach a side input of the path searched over every combination (at most 16 inputs) and every net evaluated from the cells' Liberty ``function``. The deck holds exactly the path: every cell input of the mapped netlist on a net of the path is an instance of its real cell, the stages have their side inputs tied to the sensitising levels, and every other loading cell has its output loaded by the Liberty ``capacitance`` of the pins that it drives, plus 50 fF where that output is a port. The ramp, the step, the window, the measurement and the 10% bound are those of the timed chain. The operating point starts with gmin stepping (``.option noopiter``), because the node between the series PMOS of sg13g2_xnor2_1 floats when A and B are high, and the deck is solved with Sparse 1.3, as the timed chain's is. With KLU the operating point of the aged path at ``eol_fast_1p32V_m40C`` took 444,296 iterations and 566 s, against 203 with Sparse, and the delays agree within 0.1 ps.

OpenSTA times the chosen path for a rising and a falling launch with the held inputs set by ``set_case_analysis``, as the timed chain ties its side inputs to constants. Without the case analysis OpenSTA takes the largest of all groups of an arc, on ``adder4`` the default ``non_unate`` group of sg13g2_xnor2_1 A at the last stage, and the falling launch then lies 11.0% (fresh) and 12.5% (aged) above ngspice. The report gives that figure beside the judged one.

.. list-table:: Mapped path of adder4 (a[0] to sum[3], 12 stages, a[3:1] high, b[3:0] low, cin high)
   :header-rows: 1

   * - corner
     - launch
     - OpenSTA (ps)
     - ngspice (ps)
     - error
     - OpenSTA without case analysis (ps)
   * - typ_1p20V_25C
     - rise
     - 975.95
     - 1019.97
     - -4.32%
     - 977.77 (-4.14%)
   * - typ_1p20V_25C
     - fall
     - 981.41
     - 1022.33
     - -4.00%
     - 1134.38 (+10.96%)
   * - eol_typ_1p20V_25C
     - rise
     - 1005.04
     - 1052.14
     - -4.48%
     - 1005.04 (-4.48%)
   * - eol_typ_1p20V_25C
     - fall
     - 1025.22
     - 1066.70
     - -3.89%
     - 1200.31 (+12.53%)

The figures come from ``python -m icwear.mapping --out build/eol --corner typ_1p20V_25C`` on the libraries of ``build/eol`` built at commit cc79b72. ABC used 10 sg13g2_inv_1, 12 sg13g2_nor2b_1 and 8 sg13g2_xnor2_1 for ``adder4`` (15 levels, 1134.38 ps fresh and 1200.31 ps aged). The chain of ``mux_tree`` mapped in run CI-C of commit b74df8e (section Results) to 6 sg13g2_a221oi_1, 32 sg13g2_inv_1 and 48 sg13g2_nor2b_1 (22 levels, 1801.45 ps fresh and 1892.83 ps aged). With sg13g2_mux4_1 in the libraries (run CI-D of the same commit, in ``reports/budget_mux4.md``) it mapped to 75 cells, one of them sg13g2_mux4_1, in 18 levels (1680.81 ps fresh and 1769.64 ps aged).

Threshold study
---------------

``icwear vth`` measures the threshold voltage of single devices, fresh and with a planted shift, by the constant-current method of the NBTI array paper (section 4.1), and reads every size in two ways. The deck ``vth_cc.sp.j2`` holds two copies of the device, each with its gate at 0 V and its bulk tied to its source, and 0.1 * W/L uA flows through each. The current is forced into the source of sg13_lv_pmos and drawn out of the source of sg13_lv_nmos, so the PMOS source sits above ground and the NMOS source below it. Vth is the source voltage of a PMOS and minus the source voltage of an NMOS, so both read positive and a shift that raises the magnitude of Vth is positive. The two copies differ in the drain:

.. list-table::
   :header-rows: 1

   * - reading
     - drain
     - judged by
   * - ``paper``
     - at 0 V, on the gate, as in the paper (section 4.1)
     - ``vth_shift_recovery`` (sg13_lv_pmos), ``vth_hv_shift_recovery`` (sg13_hv_pmos)
   * - ``fixed_drain``
     - 50 mV from the source towards conduction (below it on a PMOS, above it on an NMOS), set by a voltage-controlled source that follows the source
     - ``vth_nmos_shift_recovery`` (sg13_lv_nmos), ``vth_hv_nmos_shift_recovery`` (sg13_hv_nmos)

The shift is planted by the ``Vnbti`` or ``Vpbti`` source that the aged netlist writer places in series with the gate, and every value set by ``alter`` is taken from the writer and applied to both copies, so the study sees the same convention as the aged cells. The law is the profile's NBTI one for the PMOS and its ``[pbti]`` table for the NMOS, and an NMOS study on a profile without that table stops with exit 2. All points of one size share one deck, every operating point reads both copies, and the readings of a size are cached as one entry. The study runs on the kit's typical models (``mos_tt``) at 25 degC whatever the library corner, with ``reltol=1e-6``, because the operating point converges only to the relative tolerance of the node voltage (40 uV at 1e-4). The fixed-drain copy has no DC path to ground other than its channel, and in a probe an operating point started from 0 V converged on some points to source voltages far outside the device's range. Its source is therefore started 0.8 V from the gate (``.nodeset``), above every reading.

In the paper's reading the drain stays on the driven gate while the series source moves the internal gate, so the drain-source voltage grows by the measured shift and drain-induced barrier lowering (DIBL) gives part of the planted shift back. With DIBL taken as -d|Vth|/d|Vds| at the paper's operating point, a planted shift s is read as s / (1 + DIBL). The fixed-drain reading keeps Vds constant and reads s itself, within 0.3 uV on every point of the runs below. The PMOS row judges the paper's reading, because the study is the proof of the paper's extractor on the device type that the paper measured, and that reading gives back about 2% at L = 180 nm and under 1% at L = 360 nm. The paper measured no NMOS. On sg13_lv_nmos its reading gives back 4.8% to 6.2% of the planted 59.98 mV, which the bound max(2 mV, 5%) cannot hold above shifts of about 32 mV, so the NMOS row judges the fixed-drain reading. Both rows keep the limit max(2 mV, 5%).

The report gives, per size, the fixed-drain over the paper's shift at 20 ks, averaged over the samples:

.. list-table::
   :header-rows: 1

   * - W/L
     - sg13_lv_pmos
     - sg13_lv_nmos
   * - 620n/180n
     - 1.02211
     - 1.06226
   * - 1240n/180n
     - 1.02338
     - 1.06706
   * - 2480n/180n
     - 1.02407
     - 1.06890
   * - 620n/360n
     - 1.00816
     - 1.05177
   * - 1240n/360n
     - 1.00898
     - 1.05633
   * - 2480n/360n
     - 1.00942
     - 1.05802

The ratios come from the runs of the two figure tables below (``reports/vth/readings.csv`` and ``reports/vth_nmos/readings.csv``). The ratio rises with W and is larger at L = 180 nm than at 360 nm. ``tests/test_dibl_hand.py`` reads DIBL from the fresh 620n/180n device by two sweeps of the gate with source and bulk grounded and the drain held 25 mV either side of the paper reading's |Vds|, and compares 1 / (1 + DIBL) with the measured paper over fixed-drain ratio within 0.5 percentage points. On three samples it gave DIBL = 0.0222 and 0.0625, a predicted 0.97828 and 0.94116 and a measured 0.97837 and 0.94139 for the PMOS and the NMOS.

A profile's ``model.k`` and ``pbti.k`` are gate-referred. The series gate source moves the internal gate by the shift, which moves Vth at any fixed drain voltage by exactly that amount, and the fixed-drain reading reads it back. A k measured on an NMOS by the paper's method, with the drain on the gate, is the shift of the paper's reading and understates the gate-referred shift by the ratio of the table above, so it must be multiplied by that ratio (1.052 to 1.069 on sg13_lv_nmos) before it is put into a profile. The same holds for a k measured on a PMOS in that way, with 1.008 to 1.024.

Each of ``--samples`` devices per size (default 50) draws its exponent n from the profile's lognormal (``variability.n_mu`` and ``variability.n_sigma``, or ``pbti.n_mu`` and ``pbti.n_sigma`` for the NMOS), seeded by ``--seed`` (default 7) and the index of the size. The shift k t^n is planted at the paper's stress times (0, 1, 2, 5, 10, 20, 50, 100, 200, 500, 1k, 2k, 5k, 10k, 12k, 18k and 20k s, section 4.2). One more point per size plants the profile's end-of-life shift k T^n at full duty.

Each series is fitted with lmfit as Vth(t) = Vth0 + k t^n with Vth0, k and n free, because every shift is taken against one noisy fresh reading. The standard error of n assumes the paper's precision of 179 uV rms on every reading (section 4.1) rather than the scatter of the residuals, which is nil on a simulated series. A fit counts as resolved when three standard errors lie below 0.01. k may come out negative, so a falling series is still fitted and judged on its values. The fitted n of each size are fitted with a lognormal by scipy (location held at 0), and QQ data against that lognormal and against the fitted normal are written with their correlation coefficients.

The fit is judged on synthetic series of known n:

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - n
     - the profile's ``model.n`` (0.2 in ``tests/cases/eol.toml``), or ``pbti.n`` for the NMOS (0.25 in ``tests/cases/eol_pbti.toml``)
   * - readings
     - the paper's stress times, 179 uV rms noise on every reading including the fresh one
   * - shifts at 20 ks
     - 20 mV, 30 mV and 50 mV, 100 series each, drawn in that order from seed 1
   * - judged
     - 30 mV and 50 mV

A judged set must have a 3-sigma error of n from the Jacobian below 0.01, or the command fails. At n = 0.2 these are 0.0077 and 0.0046. The 20 mV set (0.0115) is the case just past that limit, and every one of its 100 fits reports n as unresolved. At n = 0.25 they are 0.0097 and 0.0058, and 0.0145 for the 20 mV set.

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - ``sizes.csv``
     - per size and reading: fresh Vth, end-of-life shift planted and measured, worst error ratio and where, lognormal of the fitted n, QQ correlations
   * - ``readings.csv``
     - per size: the mean shift of each reading at 20 ks and the mean fixed-drain over paper's ratio
   * - ``series.csv``
     - every reading with its planted and measured shift
   * - ``fits.csv``
     - per sample and reading: drawn n, fitted n with its standard error, k and Vth0
   * - ``qq.csv``
     - per size and reading: ordered fitted n against the lognormal and the normal quantiles
   * - ``synthetic.csv``
     - per synthetic set: 3-sigma error from the Jacobian, worst error, unresolved fits
   * - ``series.png``, ``n.png``, ``qq.png``
     - shift against stress time for the smallest and the largest size with the mean of both readings, fitted n with its lognormal and QQ plots of the judged reading
   * - ``vth.md``
     - the report, with the command that wrote it

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - value
     - limit
   * - ``vth.shift_error_ratio``
     - ``vth.paper_shift_error_ratio``, the figure of the judged reading
     - 0.461 (2480n/180n, end-of-life point)
     - 1
   * - ``vth.paper_shift_error_ratio``
     - largest abs(measured - planted) / max(2 mV, 5% of planted) over every point of every size in the paper's reading
     - 0.461 (2480n/180n, end-of-life point)
     - reported
   * - ``vth.fixed_drain_shift_error_ratio``
     - the same in the fixed-drain reading
     - 0.00013 (2480n/360n, end-of-life point)
     - reported
   * - ``vth.n_fit_error``
     - largest abs(fitted n - true n) over the judged synthetic sets
     - 0.0061 (30 mV set)
     - 0.01

The figures come from ``make vth`` (``icwear vth --device sg13_lv_pmos --sizes 620n/180n,1240n/180n,2480n/180n,620n/360n,1240n/360n,2480n/360n --profile tests/cases/eol_pbti.toml --samples 50 --seed 7 --out build/vth``) on the code of commit 79301e9, and the report is a copy of its output without ``series.csv`` in ``reports/vth/``. The run held 5,112 operating points, each reading both copies, and took 10.9 s of wall time for the make target from an empty cache, of which 7.1 s was simulation and fits. The paper's reading gave the same ``sizes.csv`` and ``fits.csv`` values as the run on ``tests/cases/eol.toml`` before the fixed-drain reading was added, whose NBTI law is the same. The fitted n agree with the drawn n within 5.3e-5 on every size in the paper's reading and within 3.1e-5 in the fixed-drain reading. On the invented profile no simulated series resolves n to 0.01 at the paper's precision (the shift at 20 ks is 3 mV to 17 mV). The QQ correlation is higher against the lognormal than the normal on three of the six sizes, because with n_sigma = 0.15 and 50 samples the two families barely differ. The sign-off bench ``vth`` runs ``make -s vth`` into its own folder under ``build/signoff``. Sign-off runs it once for each library corner although no corner bears on it. A run whose options, profile, package sources, kit netlist and models and ngspice library are those of an earlier run copies that run's files and printed figures from ``build/cache/studies/`` and says so on its last line. Runs of one study that start before the first of them has kept its entry simulate as well. A complete entry is never changed: the first one kept stays, and a damaged one is moved aside and replaced (``tests/test_studies.py``, eight processes keeping and recalling one entry). ``icwear mc`` keeps its results the same way. ``PROFILE`` is ``tests/cases/eol_pbti.toml``, whose NBTI law is that of ``tests/cases/eol.toml``, and ``make mc`` on it wrote the same ``sizes.csv`` and ``samples.csv`` as the report of the variability study.

The NMOS study (``make vth DEVICE=sg13_lv_nmos``, the sign-off bench ``vth_nmos``) gives:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - value
     - limit
   * - ``vth_nmos.shift_error_ratio``
     - ``vth_nmos.fixed_drain_shift_error_ratio``, the figure of the judged reading
     - 3.0e-7 (1240n/360n, end-of-life point)
     - 1
   * - ``vth_nmos.paper_shift_error_ratio``
     - as ``vth.paper_shift_error_ratio``, on sg13_lv_nmos with the PBTI law
     - 1.238 (2480n/180n, end-of-life point)
     - reported
   * - ``vth_nmos.fixed_drain_shift_error_ratio``
     - as ``vth.fixed_drain_shift_error_ratio``, on sg13_lv_nmos with the PBTI law
     - 3.0e-7 (1240n/360n, end-of-life point)
     - reported
   * - ``vth_nmos.n_fit_error``
     - as ``vth.n_fit_error``, at n = 0.25
     - 0.0084 (30 mV set)
     - reported

The figures come from ``make vth DEVICE=sg13_lv_nmos VTH_OUT=build/vth_nmos`` on ``tests/cases/eol_pbti.toml`` on the code of commit 79301e9, and the report is a copy of its output without ``series.csv`` in ``reports/vth_nmos/``. The run took 6.2 s of wall time in the tool and 10.5 s for the make target, from an empty cache. The fitted n agree with the drawn n within 1.9e-4 on every size in the paper's reading and within 1.3e-9 in the fixed-drain reading. The paper's reading gives 93.8% to 95.2% of the planted end-of-life shift of 59.98 mV (56.27 mV at 2480n/180n, 57.13 mV at 620n/360n), as before the fixed-drain reading was added, and the fixed-drain reading gives 59.98 mV on every size. A batch DC sweep of 620n/180n with the drain on the internal gate also reads the planted shift exactly, so the shortfall belongs to the paper's reading and not to the writer.

The hv devices (``make vth DEVICE=sg13_hv_pmos PROFILE=tests/cases/eol_hv.toml``, the sign-off benches ``vth_hv`` and ``vth_hv_nmos``) are studied in the same decks on the kit's typical hv models (``mos_tt`` of the hv corner library), with their own laws ``[nbti_hv]`` and ``[pbti_hv]`` and both readings. The PMOS row judges the paper's reading and the NMOS row the fixed-drain reading, as for the lv devices, with the same limit. The current is 0.1 * W/L uA, and the fixed-drain copy starts 1.5 V from the gate, because the hv readings reach 0.72 V, close to the lv start of 0.8 V. The six sizes are

.. list-table::
   :header-rows: 1

   * - L
     - W
   * - 450 nm
     - 600 nm, 1200 nm, 2400 nm
   * - 900 nm
     - 600 nm, 1200 nm, 2400 nm

L = 450 nm is the kit's minimum for the hv NMOS (layout rule Gat.a3) and the length of every hv device in the kit's IO cells. The hv PMOS may be drawn down to 400 nm (Gat.a4), and 450 nm is kept for both so that the two devices are read at the same sizes. The second length doubles the first and the widths double from 600 nm, so the areas run from 0.27 um2 to 2.16 um2 in the same steps as the lv set (factors 1, 2, 4, 2, 4 and 8) and the slope of the variability study has the same lever. ``icwear vth`` and ``icwear mc`` refuse a size below the kit's minimum L of its device (130 nm lv, 400 nm hv PMOS, 450 nm hv NMOS).

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - value
     - limit
   * - ``vth_hv.shift_error_ratio``
     - ``vth_hv.paper_shift_error_ratio``, the figure of the judged reading
     - 0.114 (600n/450n, end-of-life point)
     - 1
   * - ``vth_hv.fixed_drain_shift_error_ratio``
     - as ``vth.fixed_drain_shift_error_ratio``, on sg13_hv_pmos with the hv NBTI law
     - 9.0e-5 (2400n/450n, end-of-life point)
     - reported
   * - ``vth_hv.n_fit_error``
     - as ``vth.n_fit_error``, at n = 0.16
     - 0.0047 (30 mV set)
     - reported
   * - ``vth_hv_nmos.shift_error_ratio``
     - ``vth_hv_nmos.fixed_drain_shift_error_ratio``, the figure of the judged reading
     - 2.8e-4 (1200n/450n, sample 14 at 18 ks)
     - 1
   * - ``vth_hv_nmos.paper_shift_error_ratio``
     - as ``vth.paper_shift_error_ratio``, on sg13_hv_nmos with the hv PBTI law
     - 0.474 (600n/450n, end-of-life point)
     - reported
   * - ``vth_hv_nmos.n_fit_error``
     - as ``vth.n_fit_error``, at n = 0.22
     - 0.0069 (30 mV set)
     - reported

The fixed-drain over the paper's shift at 20 ks, averaged over the samples, is

.. list-table::
   :header-rows: 1

   * - W/L
     - sg13_hv_pmos
     - sg13_hv_nmos
   * - 600n/450n
     - 1.00835
     - 1.02435
   * - 1200n/450n
     - 1.00682
     - 1.02262
   * - 2400n/450n
     - 1.00606
     - 1.02178
   * - 600n/900n
     - 1.00185
     - 1.01022
   * - 1200n/900n
     - 1.00160
     - 1.00906
   * - 2400n/900n
     - 1.00148
     - 1.00892

The figures come from ``make vth DEVICE=sg13_hv_pmos PROFILE=tests/cases/eol_hv.toml VTH_OUT=build/vth_hv`` and ``make vth DEVICE=sg13_hv_nmos PROFILE=tests/cases/eol_hv.toml VTH_OUT=build/vth_hv_nmos`` on the code of commit c1a3cab (run HV-1), and the reports are copies of their output without ``series.csv`` in ``reports/vth_hv/`` and ``reports/vth_hv_nmos/``. On one core from an empty cache, while other jobs loaded the host, the two make targets took 12.7 s and 15.1 s of wall time and as much CPU time. The paper's reading gives back less than on the lv devices, 0.15% to 0.83% of the planted end-of-life shift of 27.48 mV on the hv PMOS and 0.88% to 2.37% of 44.46 mV on the hv NMOS, most at 600n/450n, so the hv NMOS row would pass on the paper's reading too (0.474). On both hv devices the ratio falls slightly as W grows, where on the lv devices it rises. The fixed-drain reading gives the planted shift within 0.6 uV on every point of both runs. The fitted n agree with the drawn n within 1.9e-6 (PMOS) and 5.3e-6 (NMOS) in the paper's reading and within 8.5e-7 and 2.4e-5 in the fixed-drain reading. At n = 0.16 the synthetic sets give a 3-sigma error of n of 0.0089, 0.0060 and 0.0036 at 20, 30 and 50 mV, so the 20 mV set also resolves n there and is reported, not judged. At n = 0.22 they give 0.0128, 0.0085 and 0.0051. A k measured on an hv device by the paper's method must be multiplied by the ratio of the table above before it is put into ``[nbti_hv]`` or ``[pbti_hv]``, as for the lv devices.

Variability study
-----------------

``icwear mc`` compares the spread of the NBTI shift (or, on sg13_lv_nmos, the PBTI shift) with the fresh mismatch of the same devices, as the NBTI array paper does in section 4.2. One deck per Monte Carlo sample (``mc_cc.sp.j2``) holds one device of every size. Each device is measured by the constant-current method of the threshold study with its own current source, on the kit's mismatch models (``mos_tt_mismatch``) at 25 degC with ``reltol=1e-6``. The kit draws ``delvto`` and ``factuo`` of every device with a standard deviation inversely proportional to the square root of W * L, and W and L with 4 nm and 2 nm whatever the size. The draw is switched by the instance parameter ``mm_ok`` of the kit's device subcircuit, which is 1 by default. A top-level ``.param mm_ok``, as in the kit's own Monte Carlo example, does not reach it (a probe with ``.param mm_ok=0`` gave the same draw), so the deck does not set ``mm_ok``.

Each sample is read three times at the operating point, and each point is set by ``alter`` of the ``Vnbti`` (or ``Vpbti``) sources with no ``reset``: fresh, with the drawn shifts, and fresh again. Every value is taken from the aged netlist writer, as in the threshold study. The measured shift of a device is its aged minus its fresh Vth in the same sample, so the kit's mismatch cancels out of it. The run fails when the repeated fresh reading of any device differs from the first by more than 1 uV.

The shift of each device is drawn in the tool from a normal distribution. Its mean is k T^n at full duty (45.09 mV on the invented profile), because the paper's devices are held under DC stress, and its standard deviation is sigma_ref * area_ref / (W * L). Each sample has a numpy seed sequence made of ``--seed`` and the sample index, split into one stream for the shifts and one for the ngspice seed, which the deck carries as ``.option seed``. ngspice takes a seed from 1 to 2^31 - 1 and skips any other with only a warning, so the ngspice seed is 1 plus a 32-bit draw modulo 2^31 - 1. The seed is not ``--seed`` plus the sample index, because seeds 7 and 8 would then share 99 of 100 mismatch draws. With the seed in its text, a deck loaded again in the same or another process draws the same mismatch. A ``reset`` seeds the draw again too, but drops every ``alter``.

For each size the standard deviation (with N - 1) of the fresh Vth and of the measured shift is taken over the samples, and the least-squares slope of ln sigma against ln(W * L) is fitted for both. With 100 samples each sigma carries a sampling error of about 7%, which gives the slope a standard error of 0.044 over the six sizes. The three readings of a sample are cached as one entry, whose key is formed without loading the deck, because the model load (about 0.2 s) costs more than the three operating points.

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - ``sizes.csv``
     - per size: mean and standard deviation of the fresh Vth, of the planted shift (target and drawn) and of the measured shift, and the correlation of fresh Vth and shift
   * - ``samples.csv``
     - per sample and size: ngspice seed, fresh Vth, planted shift, aged Vth, measured shift and the repeated fresh reading
   * - ``sigma.png``
     - the standard deviation of the shift (a) and of the fresh Vth (b) against W * L, with the fitted slopes
   * - ``mc.md``
     - the report, with the command that wrote it

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - value
     - limit
   * - ``mc.shift_slope``
     - slope of ln sigma of the measured shift against ln(W * L)
     - -0.921
     - -1.15 to -0.85
   * - ``mc.fresh_slope``
     - slope of ln sigma of the fresh Vth against ln(W * L)
     - -0.541
     - -0.65 to -0.35, reported only

The figures come from ``make mc`` (``icwear mc --device sg13_lv_pmos --sizes 620n/180n,1240n/180n,2480n/180n,620n/360n,1240n/360n,2480n/360n --profile tests/cases/eol.toml --samples 100 --seed 7 --out build/mc``), and the report is ``reports/mc/mc.md``. The run held 100 decks and 1,800 readings (600 fresh, 600 aged and 600 repeated) and took 21.9 s of wall time in the tool and 25.4 s for the make target, on one core from an empty cache while other jobs loaded the host. A run served from the cache takes 0.1 s. The repeated fresh reading agreed exactly (0 uV) on every device of every sample.

The drawn shifts themselves give a slope of -0.926, so the distance of the measured slope from -1 is the sampling error of seed 7 (1.8 standard errors), and the measurement moves it by 0.005. The measured shift lies 2.1% to 2.3% below the planted one at L = 180 nm and 0.8% to 0.9% at L = 360 nm, as in the threshold study. The fresh slope lies 0.9 standard errors from -0.5. The correlation of fresh Vth and shift lies between -0.10 and 0.14 at every size. The sign-off bench ``mc`` runs ``make -s mc`` into its own folder under ``build/signoff``, once for each library corner, with the same figures.

The NMOS study (``make mc DEVICE=sg13_lv_nmos``, the sign-off bench ``mc_nmos``) draws each shift from the PBTI law, with the mean k T^n of ``[pbti]`` at full duty (59.98 mV on the invented profile) and the standard deviation ``pbti.sigma_ref`` * ``pbti.area_ref`` / (W * L), and reads it with the NMOS extractor of the threshold study.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - value
     - limit
   * - ``mc_nmos.shift_slope``
     - as ``mc.shift_slope``, on sg13_lv_nmos
     - -0.927
     - -1.15 to -0.85
   * - ``mc_nmos.fresh_slope``
     - as ``mc.fresh_slope``, on sg13_lv_nmos
     - -0.541
     - reported

The figures come from ``make mc DEVICE=sg13_lv_nmos MC_OUT=build/mc_nmos`` on ``tests/cases/eol_pbti.toml``, and the report is ``reports/mc_nmos/mc.md``. The run took 57.1 s of wall time in the tool and 61.8 s for the make target, on one core from an empty cache while other jobs loaded the host. The measured shift has a mean of 56.2 mV to 57.0 mV for drawn means of 59.9 mV to 60.1 mV, the shortfall of the threshold study, which scales the standard deviation by about the same share, so the measured slope lies within 0.002 of the slope of the drawn shifts (-0.926). That slope is the PMOS study's, because both draw the same normals from seed 7. The repeated fresh reading agreed exactly (0 uV) on every device of every sample.

The hv studies (``make mc DEVICE=sg13_hv_pmos PROFILE=tests/cases/eol_hv.toml``, the sign-off benches ``mc_hv`` and ``mc_hv_nmos``) take the hv sizes of the threshold study, the kit's hv mismatch models (``mos_tt_mismatch`` of the hv corner library) and the laws ``[nbti_hv]`` and ``[pbti_hv]``, with 100 samples from seed 7 as for the lv devices. The fresh slope is reported beside the shift slope.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - value
     - limit
   * - ``mc_hv.shift_slope``
     - as ``mc.shift_slope``, on sg13_hv_pmos
     - -0.923
     - -1.15 to -0.85
   * - ``mc_hv.fresh_slope``
     - as ``mc.fresh_slope``, on sg13_hv_pmos
     - -0.549
     - reported
   * - ``mc_hv_nmos.shift_slope``
     - as ``mc.shift_slope``, on sg13_hv_nmos
     - -0.920
     - -1.15 to -0.85
   * - ``mc_hv_nmos.fresh_slope``
     - as ``mc.fresh_slope``, on sg13_hv_nmos
     - -0.546
     - reported

The figures come from ``make mc DEVICE=sg13_hv_pmos PROFILE=tests/cases/eol_hv.toml MC_OUT=build/mc_hv`` and ``make mc DEVICE=sg13_hv_nmos PROFILE=tests/cases/eol_hv.toml MC_OUT=build/mc_hv_nmos`` in run HV-1, and the reports are ``reports/mc_hv/mc.md`` and ``reports/mc_hv_nmos/mc.md``. On one core from an empty cache, while other jobs loaded the host, the make targets took 16.9 s and 16.7 s of wall time and as much CPU time. The drawn shifts give a slope of -0.926 on both devices, as on the lv ones, because the six areas keep their ratios and the normals of seed 7 are the same. The measurement moves it by 0.003 on the PMOS and 0.007 on the NMOS. The measured mean lies 0.2% to 0.8% below the planted one on the PMOS and 0.9% to 2.4% on the NMOS, as in the paper's reading of the threshold study. The fresh slopes lie 1.1 and 1.0 standard errors from -0.5, the correlation of fresh Vth and shift lies between -0.11 and 0.14 at every size, and the repeated fresh reading agreed exactly (0 uV) on every device of every sample.

Verification
------------

``signoff run signoff/icwear.toml`` is the sign-off, and only SIGNOFF PASS is signed off. It reads the libraries with OpenSTA and Yosys, checks the logic of the netlists, compares the fresh tables with the kit's (median within 25% for the kit's plain netlists), and re-simulates every delay and slew table on and between grid points within 5% or 2 ps on the very netlists that were characterised. The aged corner carries ``unlike_kit``, and pin capacitance is named in ``[models] differs`` because sign-off takes the whole charge over the swing.

The project's accuracy gates run in ``make ci`` after the libraries are written, and a miss fails CI. They never stand on ``signoff/pending``, and ``python -m icwear.pending`` fails when one does.

.. list-table::
   :header-rows: 1

   * - gate
     - what is compared
     - bound
   * - derate playback (``python -m icwear.playback``)
     - for every cell, arc and table of ``derate/eol_BASE.csv`` as written, a third of the way into the slew interval and two thirds into the load interval of four grid cells (last slew with first load interval, first slew with last load interval, and the cells of the largest and the smallest mean ratio): the fresh Liberty table looked up and multiplied by the looked-up ratio (or plus the looked-up difference where a ratio nearby is undefined) against a direct ngspice run of the aged netlist, largest over the sensitising states
     - 5% or 2 ps
   * - derate file bound (``python -m icwear.playback``)
     - every line of ``derate/eol_BASE.tcl`` is read; each cell needs a late and an early factor for both input edges, the late factor must not lie below, and the early one not above, any ratio that the rule of section Derate file keeps of the tables that its input edge drives, and the CSV's timing sense must equal the fresh library's
     - exact
   * - timed paths (``python -m icwear.paths``)
     - the OpenSTA path delay of the timed chain against one ngspice transient, for a rising and a falling launch, fresh and aged
     - 10% of the ngspice delay
   * - mapping (``python -m icwear.mapping``)
     - both designs of ``synth/`` mapped by Yosys with both libraries and read by OpenSTA with an SDF round trip: no warning or error apart from the two listed ABC messages, every instance a library cell, every SDF arc annotated, every arc but those of ``non_unate`` groups without a condition kept through the round trip, ``mux_tree`` at least eight levels
     - exact; 0.5 ps per arc
   * - mapped path (``python -m icwear.mapping``)
     - the OpenSTA delay of the longest sensitisable path of the mapped ``adder4``, with the inputs off the path set by case analysis, against one ngspice transient of that path with every cell input on its nets, for a rising and a falling launch, fresh and aged
     - 10% of the ngspice delay
   * - disable arcs (``python -m icwear.disable``)
     - every ``three_state_disable`` group at the middle entry of its written index, fresh and aged, delay and transition, against a batch ngspice run that recovers the current of Z from its voltage
     - 5% or 2 ps
   * - derate file (``python -m icwear.paths``)
     - OpenSTA with the fresh library and ``derate/eol_BASE.tcl`` against OpenSTA with the aged library on the timed chain, both launch edges, late and early
     - late no earlier and at most 10% later, early no later and at most 10% earlier, of the aged delay
   * - derate file on the mapped path (``python -m icwear.mapping``)
     - the same on the longest sensitised path of ``adder4`` mapped with the fresh library, with the inputs off the path set by case analysis
     - as the derate file

The project's other checks are tests under ``tests/``:

.. list-table::
   :header-rows: 1

   * - check
     - what is compared
     - bound
   * - stress hand check
     - every ``Vnbti`` source of the aged sg13g2_nor2b_1 (A 0.2, B_N 0.7, lifetime in hours) and the device it drives, against k T^n f(alpha) worked in the test, with no NMOS aged; with the PBTI variant every ``Vpbti`` source too, alpha being the probability of a high gate (XN1 worked by hand, -14.395 mV)
     - 0.1%
   * - hv stress hand check
     - every source of the kit's IO cell sg13g2_LevelUp (i 0.3, ``tests/cases/eol_hv.toml``), each device by the law of its own class, the hv PMOS Xp_lvld_n worked by hand (alpha 0.7, factor 0.76, 20.886 mV); the gate levels of the test against a batch ngspice operating point at 1.2 V and 3.3 V; the hv laws differ from the lv ones by over 10% at both duties; a profile without ``[nbti_hv]`` refuses the cell in one line, and without ``[pbti_hv]`` the hv NMOS stay fresh; sg13g2_nor2b_1 ages alike with and without hv tables
     - 0.1%; 50 mV
   * - outputs without hv laws
     - ``icwear age`` on sg13g2_inv_1 with ``tests/cases/eol_pbti.toml`` against the outputs of commit e4e2452, before the hv laws (``tests/cases/pbti_before_hv``): the aged netlist, both Liberty files and the derate CSV
     - byte for byte, with the profile path and the input digest masked
   * - edge sense
     - 18.6 ps into the largest load on sg13g2_inv_1 A to Y, sg13g2_nor2b_1 A to Y and sg13g2_a221oi_1 A1 to Y, with NBTI alone (``tests/cases/eol.toml``), PBTI alone and both: each output edge that the profile ages slows by at least half of an alpha-power estimate, the other edge moves by less than a fifth of it
     - hand estimate
   * - NBTI-only outputs
     - ``icwear age`` on sg13g2_inv_1 with ``tests/cases/eol.toml`` against the outputs of commit 4e3e99d, before PBTI (``tests/cases/nbti_only``): the aged netlist, both Liberty files and the derate CSV
     - byte for byte, with the profile path and the input digest masked
   * - PBTI profile
     - a ``[pbti]`` table with a missing key, a negative k, a falling duty table and each limit of the NBTI keys gives one line naming the key; the PBTI shift at alpha 0.3 against a hand calculation
     - 0.1%
   * - hv profile
     - ``[nbti_hv]`` and ``[pbti_hv]`` with a missing key, a negative k, a stress voltage of 0 or below, a voltage exponent of 0 or below, a falling duty table and the limits of the lv keys each give one line naming the key; a voltage and an exponent of 1e-9 pass; both hv shifts at full duty and at alpha 0.7 against a hand calculation (27.48 mV and 44.46 mV at full duty)
     - 0.1%
   * - mechanism shares
     - the share arithmetic on invented delays with unequal shares in both orders, a zero sum and missing or garbled delays; the table of a run on sg13g2_inv_1 against batch ngspice runs of the fresh, NBTI-alone, PBTI-alone and aged netlists, the alone ones edited by hand
     - 1e-12; 0.3 ps
   * - derate
     - ratio and difference at one grid point against two direct runs of the ngspice program
     - 0.5% and 0.3 ps
   * - derate chain
     - the derate file that the rule writes from ``tests/cases/derate_ebufn`` on the chain sg13g2_inv_1, sg13g2_ebufn_2, sg13g2_inv_1 (late, both launches) and on sg13g2_inv_1 into sg13g2_ebufn_2 (early, rising launch), against the aged library
     - late within 10%; early no later
   * - pin capacitance, driver
     - a kit sg13g2_inv_1 (100 ps input ramp) into eight pins (sg13g2_nor2b_1 A and B_N, sg13g2_buf_8 A, each output into 64.8 fF) against the same driver into eight times the written value, both edges, fresh and aged; for nor2b_1 also at the corners of the grid (driver slew 18.6 ps and 2.507 ns, receiver outputs into 1 fF and 300 fF); the slew difference is printed
     - 50% delay within 5% or 2 ps; two corners of nor2b_1 A miss and are listed
   * - pin capacitance, second run
     - the written rise and fall values of sg13g2_nor2b_1 A against a batch ngspice run that integrates the input current with its own ``meas``; rise and fall lie more than 2% apart, so a swap fails
     - 0.5%
   * - engine
     - points differ, changed netlist or code misses the cache, failures cache nothing, slowest slow-corner point settles, fastest point against a 0.2 ps step
     - see the tests
   * - threshold second run
     - fresh Vth and the 45.09 mV end-of-life shift at 620n/180n against a batch ngspice DC sweep of the source voltage with the gate source written by hand; the same for sg13_lv_nmos and its 59.98 mV PBTI shift, with the source swept below ground, and for sg13_hv_pmos at 600n/450n on the hv models and its 27.48 mV hv NBTI shift
     - 20 uV
   * - hv decks and sizes
     - the hv decks load ``mos_tt`` or ``mos_tt_mismatch`` of the hv corner library and hold its files in their keys, the fixed-drain copy starts at 1.5 V, one hv sample of each device repeats within 1 uV and reads its shift within max(2 mV, 5%); the study key follows the hv model files; the kit's minimum L of each device just under and at its value (449 and 450 nm hv NMOS, 399 and 400 nm hv PMOS, 129 and 130 nm lv)
     - exact; 1 uV
   * - DIBL hand check
     - at 620n/180n of both devices, the paper over fixed-drain shift at 20 ks against 1 / (1 + DIBL), DIBL read from two batch ngspice sweeps of the fresh device's gate with the drain 25 mV either side of the paper reading's |Vds|; the paper's shift against s / (1 + DIBL), the fixed-drain shift against the planted one, and the fresh fixed-drain Vth against the sweep at 50 mV
     - 0.5 percentage points; 0.5%; 1 uV; 20 uV
   * - readings
     - the fixed-drain over paper's ratio on invented shifts worked by hand; unequal sample counts, no samples, a zero or not-finite shift, swapped readings and two sizes fail; the worst size is taken over one reading only, and each device judges its own reading with the two figures in both orders; the deck's fixed-drain copy, its drain offset and current direction on both devices
     - 1e-9; message; exact
   * - power-law fit
     - fitted n against the two-point slope ln(dV2/dV1)/ln(t2/t1) on an invented noiseless series and on a measured one; the Jacobian error against lmfit's; the spread of n over 100 series against the Jacobian
     - 1e-6, 2e-5, 0.1%, 25%
   * - lognormal and QQ
     - the lognormal fit against the closed-form mean and standard deviation of ln n; the QQ correlation is higher for the family that drew the sample, both orders
     - 1e-5
   * - variability repeat
     - the fresh Vth of all six sizes read again after the aged point of one sample (seed 7, sample 0) against the first reading, and each measured shift against the planted one; a reset of a deck without its seed line draws a new mismatch
     - 1 uV; max(2 mV, 5%)
   * - repeat limit
     - 0.99 uV passes and 1.01 uV fails; the worst repeat is found in both orders
     - 1 uV
   * - variability seeds
     - two runs of seed 7 in separate processes with separate caches give byte-equal ``samples.csv``, ``sizes.csv`` and ``sigma.png``; seed 8 differs in every ngspice seed, fresh Vth and planted shift; 150 sample seeds are distinct and lie in 1 to 2^31 - 1
     - exact
   * - slope fit
     - against ln(3/8) / (2 ln 2) on three invented points in both orders; known slopes -1, -0.5, -0.85 and -1.15 on the six areas; the standard error against 1 / (sqrt(198) sqrt(5.5) ln 2)
     - 1e-12, 1e-9
   * - shift sigma
     - sigma_ref * area_ref / (W * L) at 620n/180n and 2480n/360n worked by hand (5.01792 mV and 0.627240 mV), and two shifts drawn with fixed normals at full duty
     - 1e-5
   * - variability input
     - missing and garbled profile, garbled size, sizes of a single area, a nokit device, a kit device that is not aged (sg13_hv_svaricap), an NMOS on a profile without ``[pbti]``, an hv PMOS on a profile without ``[nbti_hv]``, an hv size below the kit's minimum L, 1 sample, seed -1: exit 2 with the message and no output folder (the threshold study likewise)
     - message
   * - device classes
     - sg13g2_LevelUp read from the kit's IO netlist holds two lv and six hv devices; every PMOS of either class needs a shift; a stdcell is read as before; a cell with a ``nokit_pmos`` device and that device name alone are refused
     - message
   * - runner peer
     - one characterisation point of sg13g2_nor2b_1 A to Y run through InSpice (in a process of its own, because it loads libngspice itself) and through the project's runner, both measured by the project's code
     - 0.1%
   * - interpolation
     - bilinear off the grid in both axes and in the last interval, on a table whose entries all differ
     - exact

.. list-table:: Planted faults (``[[fault]]`` entries, patches under ``tests/faults/``)
   :header-rows: 1

   * - fault
     - caught by
   * - shift applied to NMOS instead of PMOS
     - stress hand check and edge sense
   * - sign of the shift inverted
     - edge sense (fault ``shift_sign_inverted``) and ``vth_shift_recovery`` (fault ``shift_sign_inverted_vth``, 39.8 under the fault)
   * - lifetime read in hours as seconds
     - stress hand check
   * - duty table indexed by 1 - alpha
     - stress hand check
   * - sigma scaled by 1/sqrt(area)
     - ``mc_shift_slope`` (fault ``sigma_over_sqrt_area``, -0.421 under the fault)
   * - PBTI shift written with the NBTI sign, so that ageing makes the NMOS faster
     - edge sense and the stress hand check (fault ``pbti_shift_nbti_sign``)
   * - NMOS duty taken as the probability of a low gate
     - stress hand check (fault ``nmos_duty_gate_low``)
   * - derate factors over every defined ratio, as before the share of the centre delay
     - the late derate of the chain of ``tests/cases/derate_ebufn`` (fault ``derate_every_point``)
   * - the lv NBTI law applied to the hv PMOS
     - hv stress hand check (fault ``hv_takes_the_lv_law``)

Cells and corners
-----------------

The same code makes two builds. The CI sample is characterised from an empty cache on every landing, and the release holds every cell of the request with sg13g2_inv_1 at every corner that has landed. A corner is a base corner of the kit and its ``eol_`` twin, each with the kit's models, supply, temperature, header and index axes of that corner. The twin carries the same profile shifts at every corner, because the profile's temperature and voltage set the shift and the corner sets the operating point.

.. list-table::
   :header-rows: 1

   * - build
     - corner pair
     - cells
     - command
     - sign-off
   * - CI sample (``build/eol``)
     - ``typ_1p20V_25C``
     - sg13g2_inv_1, sg13g2_nor2b_1, sg13g2_buf_8, sg13g2_xnor2_1, sg13g2_a221oi_1, sg13g2_ebufn_2
     - ``make ci``
     - ``signoff run signoff/icwear.toml -D build=eol``
   * - CI sample (``build/eol``)
     - ``slow_1p08V_125C``, ``fast_1p32V_m40C``
     - sg13g2_inv_1, sg13g2_nor2b_1, sg13g2_buf_8, sg13g2_xnor2_1
     - ``make ci``
     - as above
   * - release (``build/release``)
     - ``typ_1p20V_25C``, ``slow_1p08V_125C``, ``typ_1p50V_25C``, ``slow_1p35V_125C``, ``fast_1p32V_m40C``, ``fast_1p65V_m40C``
     - the six cells of the request and sg13g2_inv_1
     - ``make -j2 release release-signoff``
     - ``signoff run signoff/icwear.toml -D build=release --release``

The small set of the CI sample was chosen from the measured cost of each cell. It holds an inverter, a buffer and an AND-class gate, so that ABC can map ``synth/``, and sg13g2_xnor2_1, whose ``when`` groups and ``non_unate`` default groups run at the slow and the -40 degC corner on every landing. Both sign-off variants list all seven cells and every corner of the kit. Each includes its own corner file (``signoff/icwear-eol.corners.toml`` and ``signoff/icwear-release.corners.toml``), and the CI variant gives no library for the corners that only the release builds, which sign-off then notes and does not judge. What the CI sample leaves out stands on ``signoff/pending`` as ``icwear-eol:liberty:CELL/CORNER/present`` rows, and a miss that only the release finds would stand as an ``icwear-release:`` row. ``python -m icwear.pending --variant eol`` checks the list against the cells that a build left out for a missed arc. Release run R-8 (``reports/release.md``) holds all seven cells in all twelve libraries. Its sign-off judged 4,608 arc items, the worst at 0.85 of the bound (sg13g2_a221oi_1 C1 to Y fall slew at slow_1p35V_125C), with kit medians of 2.09% to 2.76%, and it failed only on the spec row ``vth_nmos_shift_recovery``, which stood on ``signoff/pending`` at that commit and which the release bars do not accept. The row has passed since it judges the fixed-drain reading (run CI-4 of commit 525114f).

``make release`` runs one target for each corner pair (``release-pair.typ_1p20V_25C`` and so on). ``make -j2`` runs two of them side by side on half of the cores each, on one point cache, and a stopped build is resumed by running it again, when the points already simulated are read from the cache. Each pair writes its merged libraries, the derate CSV and Tcl of its ``eol_`` corner, the histograms of its fresh corner against the kit's Liberty of that corner and a cost file, and then the project's four gates run at both pairs. Every library's comment carries ``inputs sha256`` of the package's sources, the profile, the kit netlist, the kit's ``.spiceinit`` and its model files. ``make release-signoff`` first checks with ``python -m icwear.release digest`` that every library carries one digest, runs sign-off and writes ``reports/release.md`` with the commit, the digest, the verdict line and, per corner, the arcs judged, the worst arc, the kit median and the cost of the pair, whose CPU time per grid point of the final indices stands on ``signoff/pending`` against a target of half that of run R-6. A table of the cells that each merged library holds follows, read from ``build/release/liberty/CORNER.lib``, and a library that is missing or cannot be read stops the report. While ``signoff/pending`` holds a row the report says that the build is signed off but not cut and names the rows, and ``python -m icwear.release check`` fails a report that does not, reading the pending list of the commit that the report names.

Results
-------

The figures below come from ``.ci/run`` on clean clones with an empty HOME and ``TERM`` removed, held to two cores with ``taskset -c 0,1`` while the release build R-5 held the six other cores (2026-12-21, runs CI-B of commit ae3080e, CI-C of 0e8818b and CI-D of 3e61131 in the closing note of that day). The three runs gave the same figures, apart from the mapped path at ``eol_fast_1p32V_m40C``, which moved by 0.09 ps when its deck changed from KLU to Sparse 1.3. The EOL corners are aged with NBTI and PBTI (``tests/cases/eol_pbti.toml``). The age report of the typical pair is ``reports/ci_typ_1p20V_25C.md``. The histograms of the fresh tables against the kit's in ``reports/histograms/`` come from run CI-C of commit b74df8e (2026-12-20), before the profile gained PBTI, which leaves the fresh corner unchanged.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - bound
   * - kit median error of delays and slews, plain netlists (sign-off reference), typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C
     - 3.34%, 2.52%, 3.02%
     - 25%
   * - worst delay or slew against ngspice, on and between grid points (sign-off arcs, 864 items over six corners)
     - 0.52 of the bound (sg13g2_ebufn_2 TE_B to Z enable fall delay between points at ``eol_typ_1p20V_25C``); 0.49 fresh at typ_1p20V_25C, 0.36 and 0.41 at the slow pair, 0.50 and 0.35 at the fast pair
     - 5% or 2 ps
   * - derate playback, typ_1p20V_25C (472 points), slow_1p08V_125C (133), fast_1p32V_m40C (132)
     - 0.649, 0.319, 0.489 of the bound
     - 5% or 2 ps
   * - timed chain, rise and fall, fresh; aged
     - typ -3.06%, -2.75%; -3.36%, -3.24%. slow -4.39%, -7.03%; -4.77%, -7.55%. fast -3.04%, -5.01%; -3.34%, -5.35%
     - 10%
   * - mapped path of adder4, rise and fall, fresh; aged
     - typ -4.34%, -4.02%; -4.75%, -4.38%. slow -5.16%, -5.36%; -5.54%, -5.70%. fast -3.14%, -2.41%; -3.54%, -2.87%
     - 10%
   * - disable arcs of sg13g2_ebufn_2 against the second simulation, worst
     - 0.661 ps (fresh rise_transition)
     - 5% or 2 ps
   * - ``vth.shift_error_ratio``, ``vth.n_fit_error``, ``mc.shift_slope``, ``mc.fresh_slope``
     - 0.461, 0.0061, -0.921, -0.541
     - 1, 0.01, -1.15 to -0.85, -0.65 to -0.35 (reported)
   * - ``vth_nmos.shift_error_ratio``, ``mc_nmos.shift_slope``
     - 1.238 (the paper's reading, judged in these runs and then on ``signoff/pending``), -0.927
     - 1, -1.15 to -0.85
   * - ``icwear age`` at typ_1p20V_25C for the six cells, fresh and aged, on two workers beside the tests (CI-C)
     - 1734 s of wall time, 2273 s of CPU time, 29,303 transients, 9.1 transients per grid point
     -

Each mechanism's share of the aged delay on sg13g2_inv_1 A to Y at 329.4 ps and 64.8 fF (the age report of the typical pair in the same runs): the output rise is 18.512 ps later with NBTI alone, -0.082 ps with PBTI alone and 18.472 ps with both, against 18.430 ps for the sum of the two alone; the fall is -0.077 ps, 15.866 ps and 15.818 ps, against 15.789 ps.

Budget
------

CI may take 60 minutes on two cores. The runs of the table above took 69 min 13 s (CI-B), 61 min 43 s (CI-C) and 56 min 43 s (CI-D), each beside the release build on the six other cores of the machine for most of its length. In CI-B the checks spent 10 minutes on one operating point (the aged ``adder4`` path at ``eol_fast_1p32V_m40C`` with KLU), which CI-C solved with Sparse 1.3, so that its checks took 4 min 19 s instead of 14 minutes. Sign-off runs each of the four threshold and variability benches once for each of the twelve library corners, which took 7 min 16 s of CI-B's sign-off and 472 s of CI-C's. CI-D serves the eleven repeats of each bench from the study cache (section Threshold study), and its spec check took 310 s and its faults 435 s, against 472 s and 648 s in CI-C. In CI-C the tests took 27 min 45 s beside ``make ci``, installation about 1 minute, ``icwear age`` 1734 s for the typical pair (2273 s of CPU time), 240 s for the slow pair and 258 s for the fast pair, and sign-off about 19 minutes, of which the faults took 648 s. Every batch ngspice run holds to one thread, because two OpenMP threads on cores that other runs keep busy stalled the disable gate for minutes.

The four benches of the hv devices (``vth_hv``, ``vth_hv_nmos``, ``mc_hv`` and ``mc_hv_nmos``, with the full 100 Monte Carlo samples) took 61.5 s of wall time and 61.2 s of CPU time together on one core from an empty cache in run HV-1, and a repeat served from the study cache took 1.6 s of wall time per bench. Sign-off runs each of them once for each of the twelve library corners of the CI sample, which adds about 62 s and 44 times 1.6 s, under 2.5 minutes, to the spec check, and the hv tests add about a minute to ``make test``. CI held to two cores took 23 min 8 s in run CI-2 of the closing note before the hv devices, so the hv benches run in CI with every sample.

The cost of the engine is worker CPU time per grid point of the final indices, because a transient can hold one edge or two and its length varies by corner and arc. ``tools/bench_cost.py`` measures it per cell for two code versions in one run on one machine (``reports/bench_cost.md``, run B-1). The start of the enable after a disable, which adds about 1.8 ns to every enable transient, raised sg13g2_ebufn_2 from 0.127 s to 0.187 s per grid point at typ_1p20V_25C, and the six CI cells together from 0.256 s to 0.278 s, where cells whose counts did not change moved by up to 13% with the load of the machine. Two copies of a cell in one deck, one driven by each input edge of a point from its own operating point, were measured by ``tools/two_copy_probe.py`` on one 7x7 grid of sg13g2_nor2b_1, sg13g2_xnor2_1 and sg13g2_a221oi_1 (``reports/two_copy_probe.md``). They cost 16% more CPU time than one transient per edge (6% to 29% per arc), because every time point and iteration then solves both copies, the joint run is no shorter than the longer edge, and the finer step of one edge is applied to both. They also differed from the engine by up to 0.159%, so the engine keeps one transient per edge. The release's CPU time per grid point stands on ``signoff/pending`` against a target of half that of run R-6 at every pair.

With sg13g2_mux4_1 added to the CI sample, commit b74df8e held to two cores took 78 min 9 s, 63 min 55 s of it up to the end of ``icwear age``, so the cell does not fit CI, although its sign-off passed the cell at both corners (``reports/budget_mux4.md``). It takes 4468 s of CPU time against 2157 s for the six CI cells together, half of it in S0 to X, whose 16 states differ by up to 20%. It stands on ``signoff/pending``.
