Design review
=============

The plan was reviewed once before any design work. Every finding of that review is kept here with the case that showed it, the fix the plan now carries, and the test or run that covers it in this project. A finding whose part is not built yet names the build step that will cover it and has a row in ``signoff/pending``.

The second part of the table holds the cases of a later reading of the plan (issue 5). Each of them held when we worked it through, and each touches a part that is not built yet, so its rule is written into ``doc/method.rst`` and its case stands on the pending list.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - ebufn_2 drives about 7.5 kOhm, so a 10 kOhm pull holds Z at 1.03 V at tt and the disable delay came out as the pull's RC (3.9 ps at 3 fF, 253 ps at 128 fF).
     - serious
     - Hold Z with an ideal source and end the delay when the cell's current into it has fallen to 10% of its enabled value. A second simulation of the same definition at one point must agree within 2% or 2 ps. The hold was first 10% of the swing from the driven rail and is now half the swing (B1).
     - ``decks/disable.sp`` and ``tests/flow/three_state.test``: the second simulation with the largest load and a step four times finer (``three_state-disable-rerun-*``), the delay across the smallest and largest loads, and the hold sensitivity at every slew (``three_state-disable-hold60-*``).
   * - 2
     - With every input low the fa_1 output pfets are not stressed, and a weaker pfet moves slow-input fall arcs either way, so the planned NMOS-fault rule failed on a correct design.
     - serious
     - Judge from the stress record: every NMOS shift is 0, the stressed-pfet list is not empty, and every output edge whose pull-up holds a stressed pfet slows by at least 15%.
     - ``tests/flow/aged_profile.test`` on the test profile ``tests/cases/stress_test_profile.tcl`` (A = 0.0562, 150.1 mV at 1.8 V): ``aged-profile-nfets``, ``aged-profile-pfets`` and ``aged-profile-rise-*`` at the 10 ps slew and the largest load of tt_025C_1v80, with the pull-up found by ``::lagchar::netlist::pull_up_devices`` (``tests/pull_up.test``). The planted fault ``tests/faults/nmos_shift.patch`` fails them on values in signoff's ``faults`` check.
   * - 3
     - A ratio surface fitted on a 4 by 4 subgrid missed the 0.01 derate bound (1.0837 against 1.0722) while its delay error never asked for refinement, and ratios near zero-crossing delays mean nothing.
     - serious
     - Aged and biased corners are simulated on the full grid. Direct aged runs at the log midpoint of every interval are compared with bilinear interpolation, ratios are only taken above 20 ps.
     - Both aged corners are built on the full grid. The off-grid check is ``lib/lagchar/offgrid.tcl`` (``tests/offgrid.test``), run by ``bin/lagchar run`` and gated by ``tests/flow/offgrid.test`` at both aged corners, where ``offgrid-sta-1`` compares our interpolation with OpenSTA's own table value at one midpoint. ``reports/offgrid.md`` gives the figures. Ratios are written only where the base delay is at least 20 ps (``derate-arcs-2``, ``derate-csv-5`` in ``tests/derate.test``), and the derate stage's ratio check (``::lagchar::offgrid::ratio_check``) compares the ratio interpolated from the file with direct runs of the corner and its base at the midpoints, gated by ``derate-ratio-*`` in ``tests/flow/derate.test`` for nor2_1 and clkinv_8 at every aged and bias corner (``reports/derate.md``, review row B11). The midpoint sweep (``bin/lagchar offgrid``) runs the same check over every cell at every corner outside CI, and its points stand in ``config/corners.tcl``.
   * - 4
     - The budget allowed 100 s a corner, but a step of one fiftieth of the faster edge took 750 CPU seconds, and a fixed 8 ns window was too short at 1.5 ns into 86 fF.
     - serious
     - Largest step a tenth of the faster edge and at most 10 ps, window sized per point, a settle check that fails the deck, fault rebuilds limited to their corner, stage times printed.
     - Step rule and window in ``lib/lagchar/deck.tcl``, settle check in ``measure::deck_values`` (``tests/measure.test``), ``tests/flow/convergence.test`` at the fastest point of every built arc against a 0.5 ps step, stage times in ``tests/run.tcl`` and ``.ci/run``. The fault rebuilds come with step 3. The rule and the cost were repaired later (next row).
   * - 4 (repair)
     - The first full build cost ten times the estimate. Our run of main at fc79bf2 took 910 s of wall time and 1729 ngspice CPU seconds at tt (fa_1 1118 of them) and 1677 s of wall time at ss, on a machine busy with other runs. Against a reference with a 0.1 ps step and tight tolerances, the single 2 kOhm edge bound missed at 56 of 588 delay and slew values of nor2_1 and clkinv_8, worst the clkinv_8 rise slew at the third slew and fourth load (34.11 ps against 33.16 ps, 2.9%).
     - other
     - The corner's model section as its own lines, ``alter`` of the load and the input ``pwl``, a ``stop when`` after the ramp in every delay, enable and disable run, and a step from each output edge's own drive network (at tt 3.2 kOhm per nfet square and 14 kOhm per pfet square), which the rows after the first relax to a 25th of the output slew that the fastest row measured. The old rule on the new decks gave the old tables within 0.0008 ps at 6832 delay and slew values, so every larger change comes from the step.
     - ``tests/flow/convergence.test`` on a fixed list of points against the reference (36 at first, 18 since the bias corners, to keep CI within its hour) (0.05 ps or 0.1%), ``tests/deck.test``, ``tests/extract.test`` and ``tests/characterise.test`` for the rule. The measured corner cost is in ``reports/runtime.md`` (``make bench`` of feb9269): 252.0 s at tt against its 200 s target, on the pending list, and 389.3 s at ss, 1.5 times tt, once the stop after a rising ramp fired at 1.6 V (``deck-stop-3``).
   * - 5
     - With ``vg gate`` the ring's stressed pfet sees 1.8 V at every bias, so S is flat at constant supply, and with ``vg overdrive`` constant speed is flat.
     - serious
     - Run both modes under both definitions, refuse a series whose spread is within its fit noise, and report which trend each definition expresses.
     - ``lib/lagchar/study.tcl`` runs both modes under ``vg gate`` and ``vg overdrive`` (``bin/lagchar study``, and the reduced grid in every ``bin/lagchar run``), and ``::lagchar::fit::sqrt_law`` refuses a flat series with one line (``fit-*`` in ``tests/fit.test`` on generated data, the flat and short series among them). ``study-fits`` in ``tests/flow/study.test`` finds the constant-supply series under ``vg gate`` refused as flat, and ``reports/degradation.md`` gives which trend each definition keeps.
   * - 6
     - An aged corner's derate file would still name the cells of a base corner that was left out.
     - other
     - The derate file and path check of an aged corner follow its base corner.
     - ``::lagchar::derate::corner`` writes no ratio, derate or cells file for a corner whose base or own library is left out of the release. ``derate-follows-base-ss_100C_1v60_nbti10y`` in ``tests/flow/derate.test`` finds none for ss_100C_1v60_nbti10y and its row ``left_out:derate/ss_100C_1v60_nbti10y`` on the pending list.
   * - 7
     - 373 K against 373.15 K moves dVt by 81 uV at 50 mV, so a 1 uV hand check passes only a copy of the code.
     - other
     - Compare with a value worked from constants stated in the test, to 0.1%.
     - ``tests/stress.test``: ``stress-law-1`` against 43.969 mV worked from the stated constants, ``stress-law-3`` (0.11% off fails, 0.09% passes, both signs), ``stress-kelvin-1`` (100 C is 373.15 K, and 373 K misses the 0.1%), and ``stress-law-4`` (dVt rises with temperature). The planted fault ``tests/faults/ea_sign.patch`` inverts Ea's sign and fails these tests on values in signoff's ``faults`` check.
   * - 8
     - The ring's own nor2_1 Liberty was judged by no configuration.
     - other
     - ``signoff/ring.toml``, run by CI.
     - ``signoff/ring.toml`` includes the locked ``ring.limits.toml`` and gives the corner ring_tt_025C_1v80_nbti10y its library and netlist. ``tests/run.tcl`` runs it whole (check ``signoff_verdict_ring``) and ``.ci/run`` reads its verdict. ``ring-opensta-stress-state`` and ``ring-opensta-library`` in ``tests/flow/ring_opensta.test`` check the ring's stress record (X0 at 1.8 V, X2 off) and its nor2_1-only library, and ``ring-opensta-fresh`` and ``ring-opensta-own_state`` the period bound.
   * - 9
     - One index grid per pin was wrong for ebufn_2, and the kit's ss tables reach 5 ns.
     - other
     - Grids are read per timing group and table kind from the shipped Liberty of the corner's base.
     - ``lib/lagchar/template.tcl`` keys every grid by output, related pin, timing type and table kind (``tests/template.test``), and each corner reads the Liberty of its base, so ss_100C_1v60 takes the kit's ss grids with slews to 5 ns. Reading the kit here showed that its ebufn_2 disable delay tables share the combinational grid and only the disable transitions are scalar, which ``tests/template.test`` pins down.
   * - 10
     - At RBB = 0 the lower end of the bisection bracket meets the target, which a strict bracket test refused.
     - other
     - An end that meets the target is returned.
     - ``::lagchar::ring::bisect``: ``ring-bisect-3`` returns an exact low or high end with no step, ``ring-bisect-4`` and ``-5`` an end just inside the tolerance and not one just outside, ``ring-bisect-7`` the low end when both meet (``tests/ring.test``).
   * - 11
     - With forward bias the body-effect fit could end in a domain error.
     - other
     - The fault is caught by signoff ``arcs`` on values, and our fit stays defined for forward bias.
     - ``lib/lagchar/bias.tcl`` keeps the relation defined while phi_s + Vsb is positive and stops with one line past it (``bias-forward-1`` to ``bias-forward-5`` in ``tests/bias.test``). The planted fault ``tests/faults/forward_bias.patch`` turns the bias of our decks to forward bias, and signoff's ``faults`` check sees its ``arcs`` at tt_025C_1v80_rbb0v60 fail on values.
   * - 12
     - The two shift methods on one pfet_01v8_hvt are 1.5% apart in strong inversion and 6% near 1 nA, so a test of their agreement could pass neither.
     - other
     - Compare each method with the fresh I-V curve moved by dVt along Vgs.
     - ``decks/pfet_iv.sp`` and ``lib/lagchar/shift.tcl``, with ``reports/shift_method.md`` and ``tests/flow/shift_method.test``: the series source gives the moved curve to rounding error, and the instance ``delvto`` misses by 4.1 to 4.2 mV and 5.6 to 6.4% of Id at 50 mV, so the netlists use the series source. ``tests/shift.test`` covers the measurement.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - case
     - fix
     - covered by
   * - B1
     - The ebufn_2 disable delay, measured with Z held near its rail, depends on how far inside the rail Z is held. At tt and the middle slew, the delay from 0 is 88.63 ps with Z at 10% of the swing and 82.24 ps at 20% (128 fF), and from 1 it is 21.74 ps against 15.81 ps. A tenth of the enabled current is reached at a higher gate drive when the driver sees a larger drain voltage, so the two holds cannot agree within 2% or 2 ps. Lower and higher current fractions (1%, 50%) were run as well and do not remove the dependence.
     - Z is held at half the swing, where the output devices are in saturation when the turn-off starts. The second simulation (largest load, a step four times finer) repeats the middle-slew delays within 0.01 ps at tt, and the disable groups are back in both libraries. Against a 60% hold the delay from 0 moves by at most 0.90 ps at any slew, and from 1 by up to 1.84 ps at the four fastest slews and by 2.15, 3.21 and 5.74 ps at the three slowest (``reports/disable.md``).
     - ``tests/flow/three_state.test``: ``three_state-disable-rerun-*`` and ``three_state-disable-hold60-*``. The two ``three_state-disable-second-*`` cases still compare the 10% and 20% holds, which the test runs itself. They and the three slowest 60% cases from 1 stand on the pending list as misses.
   * - B2
     - Starting the falling input of a delay deck from the end of the rising run left the node between the a21oi_2 pull-up pfets partly discharged, 65.8 ps against 71.4 ps from the DC state (A1 to Y rise, 10 ps, 1.26 fF).
     - Each edge of every point runs from its own DC state.
     - ``decks/delay_point.sp``. Signoff ``arcs`` at tt.
   * - B3
     - fa_1 takes about 0.4 ns inside before SUM moves, so a window sized by the output load alone ended before the output settled.
     - A point that has not settled runs again with its window four times longer, up to four runs.
     - ``decks/delay_point.sp``, and the settle check in ``measure::deck_values``.

   * - B4
     - The a21oi_2 B1 tables at tt have two added slews (9 by 7), but named the kit's 7 by 7 template ``del_1_7_7``. OpenSTA reads that, while ``yosys-abc`` and ``abc -liberty`` in Yosys stop on an assertion in ``Scl_LibertyScanTable``, so the library could not be used for synthesis.
     - The writer declares a ``lu_table_template`` for each table size it writes (``del_1_9_7`` for those tables), with the kit's variables and the indices of the first table that names it.
     - ``tests/liberty.test`` (a table with an added slew names a template of its own size). The Yosys mapping check in ``tests/flow/mapping.test`` reads every written library with ``yosys-abc`` and maps ``synth/adder_mux.v`` with it, and the case ``tests/cases/mapping_template_size.lib`` must fail.
   * - B5
     - One enable table held the bus-turnaround start. After a long hold ebufn_2 enabled up to 7.7% later than its tables (run of fa8988b).
     - Tables hold the mean of both starts, judged against each within 10% or 4 ps.
     - ``tests/flow/enable.test``
   * - B6
     - ngspice writes model warnings to stderr during an operating point, and with stdout and stderr in one pipe a warning landed inside a printed line of the fa_1 stress deck at ss, so the line could not be read.
     - The pool sends stderr to a file of its own. The parse reads stdout alone, and errors, warnings and the CPU time line are looked for in both.
     - ``pool-streams-1`` in ``tests/pool.test``, and the stress records of every cell at both aged corners.
   * - B7
     - The body-effect relation fitted on the nfet_01v8 sweep (W = 0.42 um, L = 0.15 um) missed the 2 mV bound at 1 V of reverse bias by 0.57 mV (2.572 mV), with phi_s at the low end of the search (0.3 V). Its model bin has a negative K1 and a positive K2, so its threshold bends more sharply with bias than one square-root term can with phi_s of 0.3 V or more. The drain voltage of the criterion does not change this (2.63 to 3.33 mV at 0.1 to 1.8 V).
     - The search range and the bound are kept. The pfet fits within 0.08 mV, and both devices meet the bound at the points the fit never saw.
     - ``body_effect-nfet-sweep`` in ``tests/flow/body_effect.test``, on the pending list as a miss. ``reports/body_effect.md``.
   * - B8
     - The plan stops the library corners at RBB = 0.6 V for the rated 1.95 V of the gate oxide, but the gate-to-body voltage of a pfet with its gate at VGND is VPWR + RBB, which passes 1.95 V above RBB = 0.15 V.
     - The corners keep the plan's 0.6 V, and ``doc/method.rst`` (Body bias) gives the arithmetic. The oxide field at the corners has not been worked out.
     - Not covered by a test.

   * - B9
     - With the points of the midpoint sweep, CI ran past its hour: in the run of 5ea0460 the cold tt corner took 370.8 s and ss 763.8 s (275.0 and 477.1 s at b66d1b4), and the run was stopped before its flow tests. Most of the time went into the slowest input slews, where every run went on to the end of a ramp of up to 8.3 ns at steps of a few picoseconds long after its output had settled.
     - Delay and enable runs stop once the input has passed its 50% trigger by a hundredth of the swing and the output has settled. A disable keeps its stop at the end of the ramp. The libraries of tt_025C_1v80 and ss_100C_1v60 came out byte for byte as before, with 18% and 24% less ngspice CPU time. The fresh ss corner no longer builds fa_1, which the sweep left out there and no written table uses.
     - ``convergence-stop-early-*`` in ``tests/flow/convergence.test`` (three slow points run both ways, every value to the last digit), ``deck-arc-1`` and ``deck-stop-4`` in ``tests/deck.test``, and the stage times of the CI runs in the closing notes.
   * - B10
     - The plan's table of our own checks gives the load check as never falling by more than 0.05 ps or 0.1%, while its section on the cache and job pool and finding C4 require a rise of more than that bound, which the flat rows of the probe fail.
     - We build the rule of the section and of C4. The table stands in the plan, which is not ours to edit.
     - ``measure-loads-*`` in ``tests/measure.test``.
   * - B11
     - A first build of the derate stage on the branch ``derate`` (975da1b) interpolated the ratio file at the midpoints of nor2_1 and clkinv_8 and compared it with direct runs of both corners, where the base delay is at least 20 ps. It missed the 0.01 bound at 16, 37 and 63 of 403 midpoints at tt_025C_1v80_nbti10y, tt_025C_1v80_rbb0v30 and tt_025C_1v80_rbb0v60, every worst point clkinv_8 A to Y fall at 1.461 ns and 3.6 fF (ratio 0.575 against 0.494 interpolated when aged, 3.147 against 3.433 at 0.6 V of bias). The ratio bends faster between the slowest slews than the grid follows.
     - Not landed. A study on the same branch added points by the plan's rule to the shared tt grid, the midpoint that most misses share, two rounds up to two per axis for each pin pair: the misses went to 17, 60 and 122 of 617. clkinv_8's worst fell to 0.077, but nor2_1 B fall stayed worst (+0.194 at 0.6 V, 1.351 ns and 2.24 fF), because its fresh delay falls toward zero at slow slews and small loads (30.5 ps at 1.5 ns and 1.81 fF, -13.8 ps at 0.5 fF) while the grid points stay above the 20 ps floor. By the plan's rule such a cell is left out of the corner's derate file and listed with its error.
     - The stage landed with the plan's ratio check and no refinement: a cell that misses is left out of the corner's derate file and stands on the pending list as ``left_out:derate/CORNER/CELL`` with its worst point. nor2_1 and clkinv_8 miss at every derated corner (16, 37, 63 and 34 of 403 midpoints at tt_025C_1v80_nbti10y, the two bias corners and tt_025C_rbb0v60_cs). The derate sweep of a8a2036 (``bin/lagchar derate``) judged every cell: a21oi_2, mux2i_1 and ebufn_2 missed as well (``derate_left_out`` in ``config/corners.tcl``), and fa_1 passed at every corner, worst +0.0087 at tt_025C_1v80_rbb0v60. The files hold fa_1 alone. The factors of every cell are still judged on the timed paths, and none broke a bound.
   * - B12
     - Pin capacitances were the full-swing charge, so OpenSTA timed a loaded eight-stage path up to 11.29% short (run of 4ce1816).
     - Each edge's capacitance became its charge to the delay threshold in the cell's DC state, which B13 replaced.
     - ``tests/flow/loaded_path.test``
   * - B13
     - Charge to the threshold timed a light path with fast edges 11.41% to 14.20% long (libraries of a0f6148).
     - Each edge takes the mean of its charge per volt to the threshold and over the swing.
     - ``tests/flow/loaded_path.test``

The review also kept two points as they were. The ``-late`` derate, as the largest ratio, is pessimistic by design. The fresh ring check looked sound (1.665 ns predicted against 1.658 ns simulated).

Cases from the second reading of the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - case
     - rule
     - status
   * - 5.1
     - nor2_1 B to Y fall is 8.7 ps fresh and 5.0 ps aged at 0.65 ns and 0.5 fF. The early factor is chosen only above the 20 ps floor, so OpenSTA can give 7.4 ps for an edge of 5.0 ps, and the one path check (derated never shorter than the corner's) only guards late paths.
     - Early paths get the opposite check (derated never longer than the corner's). Delays under 20 ps take part in choosing both factors through their difference, and a cell that no factor bounds is left out and listed.
     - The rule of R1 replaces this one: factors come from the points at or above the floor, and the largest uncovered difference below it is recorded. Every path of the fixed lists is timed late and early (``::lagchar::paths::compare``, ``paths-compare-1`` and ``-2`` in ``tests/paths.test`` with unequal values in both orders, ``paths-chain-6`` an early derate above the corner failing), gated by ``derate-paths-*`` in ``tests/flow/derate.test``. The early factors below the floor leave up to 66.0 ps uncovered at tt_025C_1v80_nbti10y (ebufn_2 disable), and no early path broke its bound in the derate run of a8a2036 (``reports/derate.md``).
   * - 5.2
     - The library corners stress every cell with all inputs low. A DC operating point of the kit's fa_1 at tt (``tests/cases/fa_1_output_gates.sp``) puts the gates of both output pfets at 1.8 V in that state, so they are not aged, while with A and B high the COUT pfet gate sits at 0 V and is stressed. The aged COUT rise is then optimistic.
     - The aged library corners shift every pfet that some static input state stresses. The ring and user profiles keep single-state stress.
     - ``lib/lagchar/stress.tcl`` takes the largest shift over every static state (``stress-select-1`` in ``tests/stress.test``), and ``aged-fa_1-cout`` in ``tests/flow/aged.test`` checks that the fa_1 COUT pfet is shifted in the library record and unstressed with every input low.
   * - 5.3
     - The constant-speed library is written and would ship, but no run of ``make test`` gives ``signoff/constant_speed.toml`` to signoff, so a wrong supply would go unseen.
     - ``make test`` runs ``signoff run signoff/constant_speed.toml`` after the bisection and requires ``SIGNOFF PASS`` or an open verdict on pending rows alone, and its time enters the budget.
     - ``tests/run.tcl`` (stage ``signoff``, check ``signoff_verdict_constant_speed``) and ``.ci/run``, which reads both verdicts.

Findings of the second design review
------------------------------------

The second review read the changed plan and worked its cases with short runs. Findings R2 and R3 are covered by the repair of the corner cost. The others bind parts that are not built yet and stand on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - No factor bounds a delay below the ratio floor. A factor works backwards on a negative delay and cannot carry a delay across zero, which nor2_1 B to Y fall does when its pfets age. Not measured here yet, because the aged corners are not built.
     - serious
     - Factors come from points at or above the floor. The ratio file records the largest difference left uncovered below it, and the path checks add it to their bound or list the cell.
     - ``::lagchar::derate::factors`` (``derate-factors-7`` and ``-8``, a negative delay below the floor worked in the test) records the largest uncovered late and early difference per cell and output edge in the derate file's comments and the cells file. A path that breaks its bound leaves out the cell on it with the largest uncovered difference of that bound (``::lagchar::derate::culprit``, ``derate-culprit-1`` to ``-3``), and a break with no such cell fails ``derate-paths-*``. In the derate run of a8a2036 no path broke, with up to 223.8 ps left uncovered late (a21oi_2 B1 fall at tt_025C_1v80_rbb0v60, 1.5 ns and 0.5 fF) (``reports/derate.md``).
   * - R2
     - The budget came to about 55 minutes, not 50, because an ss deck costs more than a tt one and signoff takes about half a minute a corner.
     - other
     - ss corners are budgeted at 1.7 times tt, signoff at 30 s a corner, and the plan names what gives if CI does not fit.
     - ``make bench`` and ``reports/runtime.md`` for the corner cost, and the stage times that ``.ci/run`` prints, against the plan's Budgets table. In the CI run of commit e44ad86 the stages took: packages 5 s, tools 2 s, unit tests 18 s, cold characterisation 2350 s (tt 219 s, ss 2123 s), warm rerun 9 s, flow tests 91 s, signoff 7 s, 2482 s in all. The plan allows about 3.3 minutes for a tt-like corner, 5.7 for ss and 4 for the flow tests. The flow tests fit. tt took 219 s against 200 s, with the benchmark sharing the machine for its first minutes, and ss cost six times its budget. The cause was found with the disable repair: at 1.6 V the stop after a rising ramp never fired, because ngspice reads 1.600000e+00 a rounding step below 1.6, so every rising run at ss went on to the end of its window (131366 time points in one fa_1 point where 4801 suffice). With the rail taken within a millionth of the supply, ``make bench`` of commit f392f24 took 294.4 s at ss and 226.0 s at tt, and the tables did not move. In the CI run of commit 985594e, on a machine shared with other runs, the stages took: packages 4 s, tools 1 s, unit tests 23 s, cold characterisation 511 s (tt and ss), warm rerun 14 s, flow tests 140 s, signoff 11 s, 704 s in all against the plan's 60 minutes. With the two aged corners and three planted faults, the CI run of commit feb9269 took: packages 4 s, tools 2 s, unit tests 31 s, cold characterisation 1291 s (tt 274 s, ss 445 s, tt aged 187 s, ss aged 378 s), warm rerun 21 s, flow tests 180 s, signoff 104 s (faults 83 s), 1632 s in all. The plan gives 28 minutes to seven corners. The four built take 22 of them, and the three left (two bias corners and the constant-speed corner) are tt-like at about 4 minutes each, so seven corners would take about 34 minutes, 6 more than planned, at this machine's speed.
   * - R3
     - A ``stop when`` on the disable current alone would end a run from 1 at the slowest slew before its trigger, because the current falls to a tenth before the input's 50% point (our tt table had -46.47 ps there with Z held at 10% of the swing, and has -101.24 ps at half the swing). The disable step followed an irrelevant load. In our study run at the middle slew and 128 fF, a 10 ps step read 89.34 ps from 0 where a 0.1 ps reference read 88.63 ps (Z held at 10% of the swing).
     - other
     - Every stop waits for the end of its input ramp (since B9, delay and enable runs for their input's trigger), the disable step leaves out the load, and disable points join the convergence list.
     - The negative-delay case ``three_state-disable-negative-delay`` in ``tests/flow/three_state.test`` (ebufn_2 disable from 1 at the slowest slew), the stop lines checked in ``tests/deck.test`` (``deck-arc-1``), the load-free disable step in ``deck-arc-2`` and ``deck-timing-11``, and the disable at the middle slew and 128 fF from both levels in ``tests/flow/convergence.test``.
   * - R4
     - Constant-speed mode came before the ring that its bisection needs.
     - other
     - The ring deck is built with constant-speed mode.
     - ``decks/ring.sp`` and ``lib/lagchar/ring.tcl`` (``ring-deck-*``, ``ring-period-*`` in ``tests/ring.test``), with ``ring-flow-step`` and ``ring-flow-hand-check`` in ``tests/flow/ring.test``. The ring's own Liberty and the comparison with OpenSTA stay with step 9 (``plan:study:ring_oscillator``).
   * - R5
     - Nothing locked the constant-speed corner, and signoff's ``lock`` check passed an unlocked limits file with a note.
     - other
     - ``constant_speed.limits.toml`` and ``ring.limits.toml`` are locked, and a test checks the generated supply, bias and temperature against the bisection's report.
     - ``signoff/constant_speed.toml`` includes the locked ``constant_speed.limits.toml`` and is written by ``signoff/constant_speed.tcl`` (``characterise-constant-speed-1`` and ``-2``). ``constant_speed-config`` in ``tests/flow/constant_speed.test`` compares its supply, bias, temperature and process with the build's bisection record, and ``constant_speed-header`` the library's conditions and voltage map. ``signoff/ring.toml`` includes the locked ``ring.limits.toml`` unchanged and adds only the library and netlist paths (finding 8).

Findings of the third design review
-----------------------------------

The third review read the plan as the second review of the product changed it and worked its cases through. The findings bind the repairs of step 6 and the derate files of step 8.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - A shift bound at the largest shift of the shift-method study (150 mV) refused the test profile's own 150.07 mV, and a bound inside the law would have turned the Ea fault into an error.
     - serious
     - The study runs to 200 mV, the bound sits there and is applied by the stress stage after the law.
     - ``::lagchar::stress::check_bound``, called by the stress stage after ``select``. ``stress-bound-2`` refuses 201 mV and takes 199 and 200 mV, ``stress-bound-3`` and ``-4`` name the right device in both orders, ``stress-bound-8`` passes the test profile's 150.07 mV, ``stress-bound-7`` refuses the Ea = 0 record, and ``tests/flow/shift_bound.test`` stops a real run on it before any deck but the operating point. ``tests/flow/shift_method.test`` runs the study to 200 mV (``reports/shift_method.md``). The Ea fault is still caught on its value by ``tests/stress.test``.
   * - C2
     - clkinv_8 had the slew 0.988 ns at both bias corners but not at tt_025C_1v80, so their tables were 8 by 7 against 7 by 7 and a ratio file paired by position would meet the fresh 1.5 ns row with the biased 0.988 ns one.
     - serious
     - A point added at any corner goes into the list of its base, which every corner on that base shares (``tt_refine`` and ``ss_refine`` in ``config/corners.tcl``).
     - ``characterise-base-grid-1`` in ``tests/characterise.test`` compares every index vector of every arc and table kind at every corner with its base corner's (``::lagchar::characterise::base_grid_differences``), and ``characterise-base-grid-2`` shows it finding a slew added to one corner alone. The derate stage stops with one line when two index vectors of a corner and its base differ (``::lagchar::derate::arcs``, ``derate-arcs-6`` and ``-7`` in ``tests/derate.test``).
   * - C3
     - The derated path checks never reached fa_1 or ebufn_2, because ABC maps no three-state or two-output cell.
     - serious
     - The path checks also time a written netlist with an fa_1 ripple chain and an ebufn_2 driving a bus.
     - ``synth/chain_bus.v`` (four fa_1 on a ripple chain, two ebufn_2 on one bus) with the paths of ``sta/paths/chain_bus.tcl``, timed by ``sta/path_delays.tcl`` beside the mapped adder and mux. ``paths-chain-1`` and ``-2`` in ``tests/paths.test`` find the fa_1 and ebufn_2 arcs (data and enable) on the timed stages, and ``derate-paths-*`` in ``tests/flow/derate.test`` gates both designs at every derated corner.
   * - C4
     - A load check that only forbids a fall passes the flat rows of a load on a dangling node.
     - serious
     - Delay and slew must rise with every load step by more than the convergence bound, and disable tables must be flat within it.
     - ``::lagchar::measure::load_steps``, run on every deck's values before they are cached. ``measure-loads-1`` fails the probe's flat row, ``measure-loads-2`` and ``-3`` steps just past and just inside 0.05 ps and 0.1%, ``measure-loads-4`` and ``-5`` a falling delay or slew at the first or last step, ``measure-loads-8`` and ``-9`` the disable rows within and just past the bound either way (``tests/measure.test``). Every table of the CI run of dd52fa7 meets the rule, its least rise 2.4 times its bound (fa_1 A to SUM at ss_100C_1v60_nbti10y, 5 ns).
   * - C5
     - The budget ran past 55 minutes, and its last step left ``present`` rows where ``SIGNOFF PASS`` was required.
     - serious
     - The CI ratio check uses nor2_1 and clkinv_8, and ``constant_speed.toml`` may be open on pending rows alone.
     - ``constant_speed.toml`` is run whole by ``make test`` and may be open on pending rows alone (step 7). ``bin/lagchar run`` judges the ratios of each corner's ``ratio_check`` list, nor2_1 and clkinv_8 (``config/corners.tcl``), and ``bin/lagchar derate`` those of every cell outside CI (``reports/derate.md``). ``bin/lagchar run`` runs every deck that its stages foresee in one pool run ahead of them, with the supply bisections as tasks beside the other decks (``lib/lagchar/prefetch.tcl``, ``pool-task-*`` and ``pool-same-deck-*`` in ``tests/pool.test``, ``tests/flow/prefetch.test``), and ``make test`` runs the unit tests, signoff and the flow test files that read only finished results beside the stages they do not depend on (``tests/run.tcl``). The stage times are in the closing notes.
   * - C6
     - ``make test`` deleted the build folder before any lock inside it could be taken.
     - other
     - The lock file sits beside the build folder, and ``make test`` takes it before its clean stage.
     - ``lib/lagchar/lock.tcl``, taken by ``tests/run.tcl`` before its clean stage and by ``bin/lagchar`` after its input checks. ``cli-lock-5`` starts ``tests/run.tcl`` on a held folder and finds it stopped with one line and the folder kept. ``cli-lock-1`` to ``-4`` and ``run-control-second`` and ``run-control-same-moment`` in ``tests/flow/run_control.test`` cover a held, an ended, a garbled and an inherited lock, and ``cli-lock-6`` six processes taking one lock at once.

Probes of the second review of the product
------------------------------------------

The second review tried a new user's runs with nor2_1 at tt_025C_1v80 and tt_025C_1v80_nbti10y. Each probe now has its test.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - probe
     - what the run does now
     - tests
   * - stress profile with Ea = 0
     - refused by the stress stage with one line (X0 at 2845.6 mV against 200 mV), before any deck of the corner
     - ``stress-bound-*`` in ``tests/stress.test``, ``shift_bound-stop`` and ``shift_bound-decks`` in ``tests/flow/shift_bound.test``
   * - ngspice not on the PATH
     - one line and exit 1 before the build folder is touched, the earlier library and cache kept
     - ``cli-tools-1``, ``run-control-no-ngspice``
   * - a second run on the same build folder
     - stops with one line naming the holder, and the first run ends well
     - ``cli-lock-1``, ``run-control-second``, ``run-control-same-moment``
   * - a read-only build folder and a file-system error while characterising
     - one line naming the operation and the file, exit 1, the trace in a log file
     - ``run-control-read-only``, ``run-control-cache-read-only``, ``cli-error-1``
   * - a load on a dangling node
     - the deck fails with a line naming the point
     - ``measure-loads-1``
   * - a deck on a missing model
     - the other cells are written, each failure printed once, exit 1
     - ``run-control-failed-deck``
   * - an edited and a truncated cache entry
     - deleted, run again and named in one line
     - ``cache-checksum-2`` to ``-7`` in ``tests/cache.test``
   * - a warm run spent 4.4 s in Magic
     - extraction is cached, and a warm run starts no Magic
     - ``extract-cache-*`` in ``tests/extract.test``, ``run-control-warm``, ``warm_cache_runs_no_magic`` in ``make test``
   * - the stress profile was checked after 4 to 5 s of Magic
     - checked with the other inputs, before extraction
     - ``cli-profile-1`` to ``-6``

The checks that held on that code keep their tests: an unknown cell and corner (``cli-cell-1``, ``cli-corner-1``), process ``nokit`` (``cli-kit-1``), a config that is not Tcl (``cli-config-1``, ``-4``), an empty PDK_ROOT (``cli-kit-3``), Magic missing (``cli-tools-2``), a non-numeric A, a negative time, a missing or unknown key and an unknown stress pin (``cli-profile-1`` to ``-5``), TERM and KILL halfway (``run-control-term``, ``run-control-kill``), two runs started at the same moment (``run-control-same-moment``), and a warm rerun that starts no ngspice and writes the same library (``run-control-warm``, and ``warm_cache_*`` in ``make test``).
