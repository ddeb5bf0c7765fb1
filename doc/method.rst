Method
======

A corner is characterised in five stages. Magic extracts each cell flat from the kit GDS with coupling capacitance and no resistance, and we reorder the ports to the kit's SPICE subcircuit so that the same deck can take either netlist. A test compares the extracted devices with the kit schematic (model, W, L and count after merging parallel fingers), and ``bin/lagchar extract`` stops on any difference. The per-corner copy in ``build/netlists/CORNER/CELL.spice`` is the netlist that signoff simulates too.

The library template comes from the shipped Liberty of the corner's base. We read its units, thresholds, ``slew_derate_from_library``, driver waveform, operating conditions, pin directions, functions and the index grids of every timing group and table kind. No table value is read.

Arcs
----

Each output function gives the arcs. For every input we list the assignments of the other inputs under which the output depends on it (its side states), and each side state becomes one deck. A pin pair with one side state gets one timing group without ``when``. A pair with several gets a ``when`` group with ``sdf_cond`` for each, plus a default group whose delay at every point is the largest over the side states, with the slew of that same state. For sky130_fd_sc_hd__a21oi_2 that gives one side state each for A1 and A2 and three for B1. A non-unate pair, such as S of mux2i_1 or every input of the fa_1 SUM, gets its side states split by sense into a positive and a negative group, each with its own ``when`` groups and default.

A three-state output carries the kit's ``three_state`` condition. Its combinational arcs are taken with the driver enabled. Each input of the condition gets a ``three_state_enable`` group and a ``three_state_disable`` group, one deck per output level. An enable starts with the output at the rail opposite to where it will be driven, from the two starts of the next section. Liberty and OpenSTA file a disable from 0 under ``cell_rise`` and one from 1 under ``cell_fall``. A floating output has no transition, so the disable groups carry scalar zero transition tables, which OpenSTA asks for. The Z capacitance is measured with the driver off.

Enable start
------------

A bus shows two starts for an enable. A driver enabled soon after the bus turned around finds the node ``a_320_309#`` between the TE_B-gated header pfets and the output pfets where the short pull left it, because the node stops draining through the output pfets once Z has reached the rail. After a long hold the node relaxes toward its lower leakage balance, and the headers must first lift it before Z moves. With a slow TE_B ramp the headers are only weakly on, so the long hold gives a later delay and a sharper edge, most at slow ramps and small loads.

Each enable table holds the mean of the two starts, each run as a deck of its own over the whole grid (``enable_starts`` in ``config/corners.tcl``). The turnaround follows the sequence of signoff's reference decks, which we read in ``build/signoff/lagchar/models/sky130_fd_sc_hd__ebufn_2/CORNER``: our deck (``decks/enable.sp``, ``::lagchar::deck::bus_sequence``) pulls Z to the opposite rail through 5 kOhm, ramped on and off over 30 ps, for 1.5 ns or for the settle window of the load where that is longer (four time constants of the corner's window resistance into the load, 10.4 ns at 128 fF at tt), and starts the TE_B ramp 40 ps plus half the ramp after the release. The long hold is the DC state, solved with Z held at the opposite rail by an initial condition that the transient then releases.

The enable check (``lib/lagchar/enable.tcl``) runs both starts at the log midpoints of every enable table's grid in both axes and at its four corners, at every corner written to ``build/lib``, and judges the written table against each. The two starts differ by up to 87.44 ps in the rise slew at the aged ss corner (5 ns and 3.1 fF), 13.3% of the turnaround's value and 15.3% of the DC state's, so no one table can lie within 5% or 2 ps of both. The enable class therefore takes 10% or 4 ps, twice the specification's bound and the widest that the specification allows for a class of arcs. A group that misses is left out of the library and stands on the pending list with its figure.

In the run of dc7c352 no group was left out (``reports/enable_start.md``). The largest errors were in the aged ss rise slew at 5 ns and 3.1 fF, -6.63% against the turnaround and +7.65% against the DC state (0.66 and 0.76 of the bound), and at the tt corners at most 4.62% (cell_rise against the DC state at tt_025C_1v80, 0.988 ns and 3.61 fF). Signoff's reference starts from the turnaround, and at its draws on the libraries of that run the mean tables read within 3.64% of it (the aged ss rise slew, 336.3 against 349.0 ps at 1.775 ns and 6.6 fF).

Disable delay
-------------

The disable deck holds Z with an ideal source at half the swing, and the delay runs from the enable input's 50% point until the cell's current into that source has fallen to a tenth of its value while enabled. A pull resistor cannot define the delay, because ebufn_2 drives only about 7.5 kOhm, so a pull weak enough to let the cell hold Z near its rail times its own RC rather than the cell (finding 1 of the design review). At half the swing the output devices are in saturation when the turn-off starts, so their current follows the gate more than the level at which Z is held. The first definition held Z a tenth of the swing inside its driven rail, where the output devices start in their linear region. There the tenth is reached at a gate voltage that depends on the drain voltage, and holds of 10% and 20% gave 88.63 and 82.24 ps for the disable from 0 at tt and the middle slew, 6.39 ps apart (finding B1). The held output makes the delay independent of the load.

``reports/disable.md`` gives the delay at every slew of the grid for holds of 10%, 20%, 50% and 60% of the swing. At tt_025C_1v80 the 60% hold moves the disable from 0 by at most 0.90 ps (0.9%) at any slew. From 1 it moves by 0.88 to 1.84 ps at the four fastest slews and by 2.15, 3.21 and 5.74 ps at 0.28, 0.65 and 1.5 ns. Those three points miss the 2% or 2 ps of the sensitivity case in ``tests/flow/three_state.test`` and stand on the pending list. From 1 at slow slews the delay is negative (-101.24 ps at 1.5 ns), because the current falls to a tenth before TE_B reaches its 50% point. At ss_100C_1v60 the 60% hold moves the disable from 0 by at most 1.00 ps (0.5%) at any slew, and the disable from 1 by 1.08 to 1.80 ps at the three fastest slews and by 2.25 to 16.29 ps (6.2% and 3.3%) at the four slowest. The flow tests run at tt only, so those ss points are in the report and not in a test case.

The same definition in a deck rendered apart, with the largest load and a step four times finer, repeats the middle-slew delays within 0.01 ps at tt (81.07 against 81.07 ps from 0, 26.43 against 26.43 ps from 1), against 2% or 2 ps. Signoff does not simulate disable tables (its report says so in a note), so that second simulation and the kit comparison in ``reports/accuracy.md`` are the checks on them. Against the kit's disable tables over the 7 by 7 grid at tt (``reports/accuracy.md``), the median absolute error is 2.44 ps (2.92%) from 0 and 5.53 ps (14.35%) from 1. The largest gap is in the kit's two slowest rows from 0, which read 137.0 ps and 157.1 to 159.3 ps where ours read 120.9 and 121.8 ps at every load. At ss the medians are 22.5 ps (12.7%) from 0 and 19.5 ps (21.8%) from 1, and the ss corner is left out of the release on its kit median in any case.

Decks
-----

A delay deck runs one arc at one side state over the whole grid in one ngspice process, so the models load once. The deck carries the lines of its corner's section of ``libs.tech/combined/sky130.lib.spice`` as its own ``.param`` and ``.include`` lines, copied from that file when the deck is rendered, with every file named by its absolute path. A ``.lib`` line would make ngspice read every section of the combined library, which cost about 9.5 s a deck against 0.35 s for one section. The cache key hashes every file those lines include, as it did the library before.

The circuit is parsed once. Each point sets the load capacitor and the input ``pwl`` with ``alter``, and runs two transients, the input rising from its DC state and then falling from its DC state, so internal nodes start where a long-held input leaves them. In a probe of the extracted a21oi_2 at tt_025C_1v80 (A1 to Y rise, 10 ps slew, 1.26 fF), starting the falling edge from the end of the rising one gave 65.8 ps against 71.4 ps from the DC state, because the node between the pull-up pfets had not finished discharging. We do not use ``alterparam`` with ``reset``, because ``reset`` parses the circuit again and also drops a ``stop`` condition.

The input is a straight ramp whose full swing takes the library slew divided by 0.6, which we derive from the driver waveform and check against the thresholds. Each delay and enable transient stops (``stop when``) once its input has passed its 50% trigger by a hundredth of the swing and its output is inside the 10% band of the rail it is heading for. Every crossing that the measures read then lies inside the run, and the rest of a slow ramp would cost time without moving a value. The stop waits for the trigger because some delays are negative: nor2_1 B to Y falls before its input's 50% point at slow slews, and a stop on the output alone would end the run before the trigger of its ``meas``. A disable transient waits for the end of its ramp, because its delay reads the last crossing of its current, and an ebufn_2 disable from 1 at the slowest slew has its current at a tenth before the enable input's 50% point. Until commit 5ea0460 every run waited for the end of its ramp. The earlier stop wrote the tt_025C_1v80 and ss_100C_1v60 libraries byte for byte as before and cut their ngspice CPU time from 700 to 576 s and from 1419 to 1079 s, most of it at the slowest slews (one 5 ns row of the ss a21oi_2 B1 deck from 13.2 to 8.1 s). ``convergence-stop-early-*`` in ``tests/flow/convergence.test`` runs three slow points both ways and requires every value to the last printed digit. The settled window of a point is the ramp plus four time constants of a bound on the output resistance into the load (20 kOhm at tt, 40 kOhm at ss), and a run starts with four times that, which costs nothing when it stops early. The load alone does not size every window, because fa_1 takes about 0.4 ns inside before SUM moves at all. A point whose output is not in its band when its window ends runs again with the window four times longer, up to four runs in all. A point whose measure fails, or whose output is still unsettled after the last run, fails the whole deck, and its cell is left out of the corner with the deck and reason printed.

The largest time step of a transient is a tenth of the shorter of the input ramp and the output edge expected from the cell's own drive, never more than 10 ps. The expected edge is 2.2 R C, with C the load plus 2 fF. R comes from the extracted netlist. The nfets between the output and VGND form a resistor network for the falling edge, and the pfets between the output and VPWR one for the rising edge, each device counted in squares (W/L). A device whose gate is a side input held at the level that turns it off is left out, and every other device counts as fully on, so R can only come out low. Series and parallel devices combine as resistors do, which puts the two stacked pullup pfets of nor2_1 at 3.3 squares and its one switching nfet at 4.3. R is the corner's resistance per square divided by the squares. At tt that is 3.2 kOhm per nfet square and 14 kOhm per pfet square, about a 3.5th of the least that the slews of our tt tables give (11.1 to 13.7 kOhm per nfet square and 49.5 to 50.4 kOhm per pfet square over every built arc, from the slope of the slew over the two largest loads at the fastest input). At ss it is 5.3 and 19.6 kOhm, a 3.5th of the least there (18.5 and 68.6 kOhm). The margin is needed because ``meas`` interpolates linearly between time points, so a crossing needs about ten points in each output time constant. The rising and falling transients of a point each take the step of their own edge. For slow inputs the drive estimate is far too short, because the output then follows its input, and at ss, whose slews reach 5 ns, it made the corner cost eight times tt. So the rows after the first step by a 25th of the output slew that the same load and edge gave at the fastest slew, where that is longer than the drive rule's step, and never by more than the ramp rule's. The first row keeps its slews in ngspice variables for the others. An output edge never got much faster as its input slowed: the least ratio of any output slew in our tt and ss tables to the one at the fastest slew was 0.94. A bound from the row just before is tighter still, and it moved small delays at the slowest slew past 0.05 ps (mux2i_1 A0 fall at 1.5 ns, 0.14 ps off), so we do not use it. ngspice's own tolerances stay at their defaults. In the study of this repair, tighter ones (``chgtol`` of 1e-16 and 1e-17, ``trtol`` of 1) moved no value toward the reference, and a larger step with ``reltol`` 1e-5 and ``chgtol`` 1e-17 converged at about the same cost.

A disable holds its output, so the load does not matter to it. Its step uses the same rule with the load left out, which follows the enable ramp and the cell's own edge. At the middle slew and 128 fF the disable from 0 read 89.34 ps with a 10 ps step, 88.66 ps with 2 ps and 88.627 ps against a 0.1 ps step with tight tolerances (study run of this repair, Z held at 10% of the swing).

Convergence is checked on a fixed list of points against a reference with a 0.1 ps step and ``reltol`` 1e-5, ``abstol`` 1e-14, ``vntol`` 1e-8 and ``trtol`` 1: the fastest and slowest grid corners of one arc of every cell (the other two corners and the middle point were on the list until CI outgrew its hour, see ``signoff/pending``), the points where a single 2 kOhm edge bound missed (clkinv_8 at the third slew and fourth load, nor2_1 A and B at the fourth slew and fifth load, nor2_1 A at the third slew and fifth load), the ebufn_2 disable at the middle slew and 128 fF from both levels, and the ebufn_2 enable rise from the bus turnaround at the slowest slew and smallest load, where the two starts differ most. Those points are named by the kit's slew and load, because added grid points move their row and column. Delay and slew must agree within 0.05 ps or 0.1%, whichever is larger (``tests/flow/convergence.test``). The fastest point of every arc is also checked against a 0.5 ps step. In the study that chose the rule, the built tt tables agreed with such references at 3398 delay and slew values, every grid point of nor2_1, clkinv_8, fa_1 SUM from A, a21oi_2 B1 and mux2i_1 S and 19 points of every other arc, the worst at 0.91 of the bound (mux2i_1 S to Y rise delay with A0 low at the third slew and fourth load, 217.38 ps against 217.58 ps). At ss the rule met the same bound at 676 values on 194 points (every grid point of nor2_1, the middle sixteen of clkinv_8, and ten points of one arc of a21oi_2, mux2i_1 and fa_1 and of every ebufn_2 arc, none at the slowest slew), the worst at 0.79 of the bound. The 2 kOhm bound missed at 56 of 588 values of nor2_1 and clkinv_8 at tt, worst the clkinv_8 rise slew at the third slew and fourth load, 0.95 ps (2.9%) off.

The cost of a corner is measured by ``make bench``, which writes ``reports/runtime.md``. In its run of commit feb9269 a cold corner took, on two workers, 252.0 s at tt (488 ngspice CPU seconds, model loading 2.3% of them), 389.3 s at ss with its added slews, 225.4 s at tt_025C_1v80_nbti10y and 372.4 s at ss_100C_1v60_nbti10y, against 910 s and 1677 s for tt and ss before the corner-cost repair on a busier machine. At f392f24, before the instrumented netlists, tt took 226.0 s and ss 294.4 s. Runs of the same decks differ by about a tenth on this machine, and tt stands on the pending list against its 200 s. In the run of 777626d, made while a CI run used two other cores, tt took 234.3 s (452 ngspice CPU seconds), and the warm rerun took 5.7 s against 10.4 s in the run of feb9269, because the extraction came from its cache (1.7 s against 6.3 s). Until that run, a rising input at ss never met the ramp condition of its stop: ngspice reads 1.600000e+00 a rounding step below 1.6, so every rising run went on to the end of its window and the corner took 2366.7 s. The condition now takes the rail within a millionth of the supply (``deck-stop-3`` in ``tests/deck.test`` runs ngspice on it).

``bin/lagchar run`` takes its stages one after another: the corners, the off-grid checks of the aged corners, the ratio checks of the derate stage, the ring's comparisons and the degradation study. Until commit 82cc157 each stage ran its own pool run, which ended on its longest decks with one worker idle, and the supply bisections of the constant-speed corner and of the study ran one deck at a time. In CI of 22b1210 the cold build took 3055.9 s for 5402 ngspice CPU seconds, where two busy workers need 2701 s. A run now starts with a prefetch (``lib/lagchar/prefetch.tcl``). It plans the decks that the stages will ask for, from the same procedures that the stages call: every corner's decks and its enable check, the first pass of the off-grid check, the direct runs of the ratio check at every derated corner and at its base, and the ring's stage runs. It runs them in one pool run, which runs a deck asked for twice only once. The constant-speed corner, whose decks need its bisected supply, and the degradation study run as tasks of that pool run: each pool run inside them hands its decks to it, at the front of its queue, so that a bisection's next point starts as soon as its last one has ended, while the other worker runs the rest. The stages then find their decks in the cache and judge them as before. A deck that the prefetch did not foresee runs in its stage, and one that failed in the prefetch runs again in its stage and fails there with that stage's message. ``tests/flow/prefetch.test`` requires that the stages of make test's cold run ran no deck of their own. Ring decks that measure the period alone pause at every crossing of the last stage's half swing and stop at the rise that their last measure reads, instead of running on to the stop time that the slowest allowed ring needs. ``ring-flow-pauses`` in ``tests/flow/ring.test`` runs the fresh tt deck both ways and requires every crossing to the last printed digit. In CI of aeb41d4 the prefetch ran 510 decks, 5901.7 ngspice CPU seconds, in 3058.0 s, its workers busy 96% of it, and the stages after it ran none. The cold build took 3106.4 s against 3055.9 s in CI of 22b1210, because its decks took 5901.7 ngspice CPU seconds against 5402 there, though the study and the ring decks now cost less, so the machine ran the same decks slower that day. The rest of make test took 284 s against about 640 s before, with the unit tests and the other flow tests beside the stages they do not depend on.

Pin capacitance is the load that each edge of a pin presents to its driver. The pin is ramped from its DC state over 40 ns (``pincap_slew`` and ``pincap_steps`` in ``config/corners.tcl``), so slowly that the cell follows its DC state, with the other inputs at a state under which the output switches, and the deck reads the charge drawn until the pin reaches the delay threshold. By the 50% point an input has drawn more charge on a rising edge than on a falling one, because its gate charge and the Miller charge of its switching output are not spread evenly over the swing. That charge per volt to the threshold is the load of an edge that is slow against its receiver, as on a heavily loaded net. An edge that is fast against its receiver reaches its threshold before much of the Miller charge that the DC state counts there, and meets it later in its swing. ``rise_capacitance`` and ``fall_capacitance`` are therefore the mean of the edge's charge per volt to the threshold and the charge per volt over the whole swing, both in the DC state. With one delay threshold for both edges the two charges to it add up to the whole swing, so one deck per pin gives both, and ``capacitance``, the mean of the two edges, is the charge over the whole swing. In the run of 7cfe4d9 clkinv_8 A reads 25.00 fF rising and 19.26 fF falling at tt (27.87 and 16.39 fF to the threshold, 22.13 fF over the swing), and nor2_1 A 2.65 and 2.26 fF. A linear 20 fF input reads 19.9995 fF through the whole deck (``pincap-linear-*`` in ``tests/flow/pincap.test``), and nor2_1 A and the ebufn_2 Z agree with a ramp four times slower within 0.10%. The Z capacitance is taken the same way with the driver off. Signoff holds ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` each to a factor of 1.35 of the charge over the full swing, and the largest factor in that run was 1.165 (clkinv_8 A falling at tt_025C_rbb0v60_cs, 18.12 against 21.11 fF).

The grids come from the shipped Liberty of the corner's base, so the ss_100C_1v60 tables reach the kit's 5 ns slews. Grids gain points where the midpoint sweep or signoff's between-point check needs them (Tables between grid points). At tt_025C_1v80 the B1 arcs of a21oi_2 have two added slews, 0.467 and 1.075 ns, because signoff's between-point check read the kit grid 7.2% and 5.1% low between its last slews in a run of the first slice. The reason stands next to the points in ``config/corners.tcl``. A table with added points names a ``lu_table_template`` of its own size (``del_1_9_7`` for those B1 tables, with the kit's variables and the indices of the first table that names it). OpenSTA reads a table under a template of another size, but ``yosys-abc`` stops on an assertion there, so the library could not be used for synthesis.

Corners
-------

tt_025C_1v80 is signed off. ss_100C_1v60 is built with every deck passing, but signoff measured a kit median error of 12.2% there against the 10% limit (the run named in ``reports/accuracy.md``), so its library is written to ``build/left_out`` and the corner stands on the pending list. We do not tune it toward the kit, because our tables follow ngspice on the extracted cells. Most of the gap is in the fall tables, which come out faster than the kit's.

The bias corners tt_025C_1v80_rbb0v30 and tt_025C_1v80_rbb0v60 are tt_025C_1v80 with VPB at VPWR + RBB and VNB at VGND - RBB in every deck, and the ``voltage_map`` of their libraries carries those values (2.1 and -0.3 V, 2.4 and -0.6 V) for the ``pg_pin`` groups that the fresh libraries have. Signoff judges them against its own runs with the bias of the locked configuration, not against the kit.

The aged corners tt_025C_1v80_nbti10y and ss_100C_1v60_nbti10y are judged by signoff against its own ngspice runs on the aged netlists and not against the kit, which ships no aged tables. The aged ss corner is built and judged on its own, although its fresh base is left out. It shares the grid of the fresh ss corner, whose list holds the slews that signoff's between-point check asked for (a21oi_2 B1 at 1.057 and 2.979 ns, mux2i_1 A0 at 2.979 ns) and the points of the midpoint sweep.

Threshold shift
---------------

Every transistor of a per-corner netlist is driven through a voltage source in series with its gate, valued by a subcircuit parameter named after the device (``dvt_X0``, 0 by default). A positive value raises the threshold magnitude, so the source raises a pfet gate by it and lowers an nfet gate. NMOS values stay at 0 until PBTI is added. ``build/netlists/CORNER/CELL.spice`` carries the corner's values as the parameter defaults, so a plain ``.include`` of it gives the aged cell, and the fresh corners use these netlists with every default at 0. The parser reads a device behind its source as it reads the plain device, so the extraction check and the drive estimate of the step rule see the same cell.

We chose the series source over an instance ``delvto`` by simulating one sky130_fd_pr__pfet_01v8_hvt of the most common size in the six cells (W = 1 um, L = 0.15 um) with each (``decks/pfet_iv.sp``, ``reports/shift_method.md``). A shift of dVt is what a measurement sees as the Id(Vgs) curve moved by dVt along Vgs, so each way is judged against the fresh curve moved that way. Id must agree within 1% wherever it is above 1 nA, and the constant-current threshold, taken where the drain current is 100 nA times W/L, must move by dVt within 1 mV. The series source gives the moved curve to rounding error at 50, 150 and 200 mV and both drain voltages. The ``delvto`` of the BSIM4 device inside the kit's subcircuit, set with ``alter``, moves the threshold by 92 to 94% of dVt, so it misses by 4.1 to 4.2 mV and 5.6 to 6.4% of Id at 50 mV, by 10.3 to 11.1 mV and 15.2 to 18.1% at 150 mV, and by 12.4 to 13.7 mV and 19.0 to 22.9% at 200 mV. ``tests/flow/shift_method.test`` runs the study again.

Outside the shifts that the study compared, the series source is unchecked, so the stress stage refuses a record in which any device shifts by more than the study's largest shift (200 mV) or by less than 0. The run stops with one line naming the profile, the cell, the device and its shift, after the law has given its value and before any deck of the corner runs. The law itself has no bound, so a wrong constant still shows as a value (the Ea fault gives 14.56 V). The example profile with Ea = 0 gives 2.846 V at 1.8 V, more than the supply, and stops there. The test profile gives 150.07 mV and passes.

The instrumented netlists should leave the fresh tables where they were. ``tests/flow/instrument.test`` compares one arc of every cell at four grid points of tt and ss with the plain extracted netlist, against 0.01 ps. Nine of the twelve cases pass. mux2i_1 at tt (0.015 ps) and fa_1 at tt (0.028 ps) and ss (0.064 ps) move further, because the added gate nodes change the time steps that ngspice takes. Over whole libraries 65 of 12094 tt values and 398 of 11808 ss values moved by more than 0.01 ps, the largest 0.041 ps at tt and 0.083 ps at ss, inside the step rule's own 0.05 ps or 0.1%. The three cases stand on the pending list.

The shift follows the reaction-diffusion law of "Forecast of Aging Impact on High-Frequency Circuit due to Performance Degradation" (section 2.2, equation 1), in ``lib/lagchar/stress.tcl``::

    dVt = A * Vg^gamma * exp(-Ea / (k * T)) * t^n

with t in seconds, T in kelvin (Celsius plus 273.15), Ea in eV, k = 8.617333e-5 eV/K and n = 1/6 unless the profile gives another. A stress profile (``config/stress.tcl``) gives A, gamma, Ea, n, the stress time in years (365.25 days) or seconds, the temperature in Celsius, the stress supply and body bias, and the state: ``all`` for every static input state, or one named state per cell. A missing or unknown key, a value that is not a number, a negative time, a temperature at or below absolute zero and a state of another form each stop the run with one line. The example profile is 10 years at 100 C and 1.8 V with gamma = 3 and Ea = 0.13 eV, and A = 0.0187 gives 49.9 mV on a pfet stressed at Vg = 1.8 V. These are example inputs, because the kit carries no ageing data.

Aged corners
------------

An aged corner (tt_025C_1v80_nbti10y, ss_100C_1v60_nbti10y) is its base corner with the shifts of a stress profile. ngspice solves the DC operating point of each cell at the profile's stress supply, temperature and body bias (``decks/stress_op.sp``), once for every static input state, with the models of the corner's process. A pfet counts as stressed in a state where its gate sits below its source by more than its threshold magnitude at that bias (the model's ``vth`` at that operating point, which includes the body effect). Where the netlist's drain is the terminal at the higher potential, the gate and body voltages are taken from it, because that terminal acts as the source. Vg of the law is then the magnitude of that pfet's Vgs (``vg gate``). ``vg overdrive`` needs the body-effect fit and stops with one line until that is built. NMOS shifts stay at 0.

Library corners shift every pfet that some static input state stresses, by the largest shift over those states, because a cell may rest in any state for years. With every input low the output pfets of fa_1 are off, yet a cell resting with A and B high stresses its COUT pfet, and ``tests/flow/aged.test`` checks that the record shifts it. A profile that names one state per cell (the ring, a user's profile) uses that state alone. The record of each cell (the profile, and per device the state, the magnitude of Vgs, Vsb, the threshold and the shift) is written to ``build/stress/CORNER/CELL.tcl``.

The shifts reach a deck only as instance parameters on the cell's ``X`` line, and an aged deck names the conditions of its base corner in its title, so it is the text of its fresh twin with the shifts added, and the cache key tells the two apart. ``tests/aged_cache.test`` runs an aged deck straight after its fresh twin through one cache and checks it against a run through an empty one. Paths inside the build folder enter the key relative to it, so a copied build keeps its results. Signoff simulates ``build/netlists/CORNER/CELL.spice``, whose parameter defaults carry the corner's shifts. ``reports/aged.md`` lists the stressed devices and the change of every arc at the 10 ps slew and the largest load. With the example profile every pfet of the six cells is stressed in some state and shifted by 49.9 mV. In that report's run the rise delays grow by 6.6 to 8.7% at tt and 9.6 to 11.5% at ss, while most fall delays move by less than 1% (fa_1 falls by 2 to 4%).

Tables between grid points
--------------------------

A table is only as good as OpenSTA's interpolation between its points. The off-grid check (``lib/lagchar/offgrid.tcl``) runs each arc's own deck, delay, enable or disable (an enable from both its starts, whose mean its table holds), on a grid made of the log midpoints of its own grid, the geometric mean of the two ends of every interval in both axes with the last interval included, so each direct point lies off the grid in both axes. Every delay and slew there is compared with the bilinear interpolation that OpenSTA makes from the written table, in the index values themselves. ``tests/flow/offgrid.test`` (``offgrid-sta-1``) checks our interpolation against the table value that OpenSTA's ``report_dcalc`` prints at one such point. A point passes within 5% of the direct value or 2 ps, whichever is larger, and the worst point decides. A when group is compared with the run of its own side state, a default group with the slowest side state at each point, as it was written, and a three-state group with the arc of each output edge. The scalar transitions of a disable have nothing between their points and are not judged.

A miss adds a whole row or column to the pin pair's grid, at the midpoint that the most missed points of that pair share (a tie goes to the larger miss, then to the slew), and the corner is characterised and checked again. One run of the check adds at most two points on each axis of a pin pair. A pair that still misses with both axes full leaves its cell out of the corner's library, and the cell must then stand on the pending list as ``lagchar:liberty:CELL/CORNER/present`` with its measured error. The added points and any cell left out are recorded in ``build/offgrid/CORNER.tcl``. ``bin/lagchar characterise`` builds the corner with the points of that record and runs no check.

The check runs in two ways. ``bin/lagchar offgrid`` is the midpoint sweep over every cell at every corner. It costs about three quarters of a corner for its first set of direct runs, so it runs outside CI. The points it adds go into ``config/corners.tcl`` with their reason, in the list of the corner's base (``tt_refine`` or ``ss_refine``), which every corner on that base shares. A corner and its base then always have the same grid, so a ratio file can pair every point, and ``characterise-base-grid-1`` in ``tests/characterise.test`` compares every index vector of every corner with its base's. A sweep starts from the points of the list, so a pair whose cell one run had to leave out may gain two more points per axis in the next. The sweep runs again after each change of the lists, until its run at every corner passes on its first pass or leaves out only a cell that more points cannot mend. In CI, ``bin/lagchar run`` repeats the check for nor2_1 and fa_1 at both aged corners, ``tests/flow/offgrid.test`` judges their written tables again and fails on any miss, and CI fails when a pending row names ``offgrid``.

The first sweep (commit f358d71) started from the lists of the aged-corner check and of signoff's earlier draws. Its first pass missed 29 of 7160 values at tt_025C_1v80, 56 at tt_025C_1v80_nbti10y, 17 and 13 at the two bias corners, and 145 and 159 of 7364 at ss_100C_1v60 and ss_100C_1v60_nbti10y. Most of the points it added are slews of 0.38 ns and more, where delays and slews bend most between grid points. At the ss corners it left a21oi_2 and clkinv_8 out, and fa_1 too at fresh ss, and at tt_025C_1v80_nbti10y it left clkinv_8 out. With the points of those runs in the lists, the sweeps of 2d21147, f99350f and 8de7dc1 added more, and the sweep of 68b32e3 (``reports/offgrid.md``) passed on its first pass with no point added at five corners. The worst point of each used 89% (tt_025C_1v80_rbb0v30) to 99% (ss_100C_1v60_nbti10y, nor2_1 B fall at 4.39 ns and 5.7 fF, -4.97%) of its bound. At ss_100C_1v60 it left fa_1 out again. There the default SUM from A rise transition takes the slew of the slowest side state, and the slowest state changes between B0 CIN1 and B1 CIN0, whose delays lie within 2 ps while their slews differ by 9 ps, so the table jumps between grid points and more points cannot mend it (72.78 against 68.31 ps, +6.54%, at 0.717 ns and 1.53 fF). The fresh ss corner no longer builds fa_1 (``cells_left_out`` in ``config/corners.tcl``, which a build and the sweep both skip), and the pending list names it. Its points from that run stay in the run's record, because they mend no written table. The tt list now adds 26 points to the kit grids, 18 of them from the sweep, and the ss list 47, 33 from the sweep.

Signoff draws one grid point and one point between grid points per table, and its default draw passes by construction, because the grids gained points where it once failed. Draws with other seeds and a draw of 60 random points between the grid points of tt_025C_1v80_nbti10y found nine points more than 5% off on the grids before the sweep (clkinv_8 at the aged ss and the 0.3 V bias corners, mux2i_1 A1 at the aged tt corner, and the ebufn_2 enable rise slew at a grid point of the aged tt corner, which was the enable start). Each is a fixed case of ``tests/flow/offgrid.test`` (``offgrid-case-*``) that judges the written table against a direct run at that exact point, with the same bound.

Body bias
---------

A reverse-bias corner of RBB volts drives VPB at VPWR + RBB and VNB at VGND - RBB, so every pfet body sits above its source and every nfet body below it, which raises the threshold magnitude of both. We check the bias against the body-effect relation of "Measurements and Evaluations of Substrate Bias Dependence with Aging Degradation by NBTI" (section 2.1, equation 1), fitted on a sweep of one device of each kind (``decks/fet_body.sp``, ``lib/lagchar/bias.tcl``)::

    Vt = Vt0 + gamma_b * (sqrt(phi_s + Vsb) - sqrt(phi_s))

The devices are a sky130_fd_pr__pfet_01v8_hvt with W = 1 um and L = 0.15 um and a sky130_fd_pr__nfet_01v8 with W = 0.42 um and L = 0.15 um, the sizes that most device lines of the six extracted cells carry (29 of 45 pfets and 22 of 41 nfets). Each is simulated at tt_025C_1v80 with its source at 0 V and its body moved in the reverse direction by 0 to 1 V in 0.1 V steps. The threshold is the constant-current one of the shift study, the gate voltage at which the drain current reaches 100 nA times W/L (667 nA for the pfet, 280 nA for the nfet) with 0.05 V between drain and source, the gate stepped by 1 mV from 0 V and the logarithm of the current interpolated between the two points around the crossing. We fit threshold magnitudes, so both devices take the same form. The model's own ``vth`` at an operating point is another definition and is not comparable. At Vsb = 0, Vgs = 0.7 V and Vds = 0.05 V it reads 0.776 V for the nfet against a constant-current threshold of 0.701 V.

phi_s is searched from 0.3 to 1.2 V in 900 steps of 1 mV, with Vt0 and gamma_b from linear least squares at each step, and the step with the least sum of squares is kept (the first of equals). Every sweep point must lie within 2 mV of the relation, and so must the thresholds simulated at reverse biases of 0.45 and 0.75 V, which the fit does not use. The relation stays defined for forward bias (negative Vsb) while phi_s + Vsb is positive, and beyond that it stops with one line naming the bias and phi_s, never with a domain error (finding 11). ``tests/bias.test`` covers the fit on synthetic sweeps, the 2 mV bound on both sides, forward bias and garbled or short sweeps, and ``tests/flow/body_effect.test`` runs the sweep.

In the run of ``reports/body_effect.md`` the fit gave:

====== ========= ================ =========== ===================== =============================
device Vt0 (V)   gamma_b (V^0.5)  phi_s (V)   worst residual (mV)   residual at 0.45, 0.75 V (mV)
====== ========= ================ =========== ===================== =============================
pfet   0.8970    0.3031           0.590       -0.078 at 1.0 V       +0.018, +0.048
nfet   0.7024    0.2580           0.300       -2.572 at 1.0 V       +1.395, +0.693
====== ========= ================ =========== ===================== =============================

The pfet follows the relation to within 0.08 mV. The nfet misses the 2 mV bound at 1 V of reverse bias, and its phi_s sits at the low end of the search, because its threshold bends more sharply with bias than the relation can with phi_s of 0.3 V or more. Its model bin has K1 = -1.38 V^0.5 and K2 = 0.62 (the pfet's has 2.22 and -0.72), so its body effect is not the single square-root term of the relation, and the model's own ``vth`` misses by 2.52 mV under the same search. The drain voltage does not change this. In study runs with 0.1, 0.9 and 1.8 V between drain and source the nfet missed by 2.63, 3.03 and 3.33 mV and the pfet stayed within 0.12 mV, so we keep 0.05 V. A search reaching down to 0.01 V would put phi_s at 0.20 V with a worst residual of 1.40 mV, but the range of the search is part of the design and is not widened.

The library corners stop at RBB = 0.6 V, which the plan sets as the limit of the rated 1.95 V across a pfet's gate oxide. That limit does not follow from the gate-to-body voltage. A pfet whose gate sits at VGND has VPWR + RBB between its gate and its body (2.1 V at 0.3 V and 2.4 V at 0.6 V), which passes 1.95 V for any RBB above 0.15 V, so both library corners put more than the rating between a pfet's gate and body. While the pfet conducts, its channel sits near its source, so the oxide sees about |Vgs| plus the part of the bias that the depletion charge adds. We have not worked out that field, and we keep 0.6 V as the plan's limit. The ring study of the lead paper reaches 1 V (2.8 V between gate and body).

Constant speed
--------------

In the constant-speed mode of "Measurements and Evaluations of Substrate Bias Dependence with Aging Degradation by NBTI" (section 3.2), the supply is raised until a ring under reverse body bias runs at the speed it had fresh, without bias, at the nominal supply. Our ring is that paper's (section 3.1): 11 extracted nor2_1 stages (``decks/ring.sp``), A from the previous stage's Y and B on an enable, with VPWR, VGND, VPB and VNB as separate sources. The enable holds every output low. Stages 2 to 11 are released at 0.1 ns and stage 1 at 0.9 ns, because with one common release every output settles at the ring's balance point and the ring starts only from numerical noise. The deck prints stage 11's first nine rising crossings of half the supply, and the period is the mean of the five periods after the first three (``::lagchar::ring::period``). The largest step is 2 ps. At tt the fresh ring gave 1.658100 ns at 2 ps and 1.657974 ns at 0.5 ps, 0.0076% apart (``ring-flow-step`` in ``tests/flow/ring.test`` requires half the bisection's tolerance).

The bisection (``::lagchar::ring::bisect``) searches the supply in [vdd, vdd + 0.6 V] for the fresh period at vdd without bias, to 0.05% of it, in at most 30 steps. It runs both ends first. An end that already meets the target is returned as it is, so RBB = 0 gives vdd. A bracket that does not hold the target, a period that does not fall as the supply rises and a run out of steps each stop with one line. Every ring run goes through the pool and its cache. The corner tt_025C_rbb0v60_cs keeps 0.6 V of reverse bias and is built on the tt grid at the bisected supply, rounded to the 1 uV that the decks print, with that supply in its operating conditions and ``voltage_map`` (VPB = supply + 0.6 V). Its kit template is held to the nominal supply. The bisection's record is ``build/constant_speed/tt_025C_rbb0v60_cs.tcl``, and ``signoff/constant_speed.tcl`` writes ``signoff/constant_speed.toml`` from it. ``make test`` runs signoff on that file whole, and ``tests/flow/constant_speed.test`` checks its supply, bias, temperature and process against the build's own record.

``bin/lagchar constant_speed -corner tt_025C_1v80`` runs the ring study of ``reports/constant_speed.md``: the period against RBB from 0 to 1 V at the nominal supply and the bisected supply at 0.3, 0.6 and 1.0 V. In its run of 366dcd5 at tt, 0.6 V of bias slowed the ring by 9.74% at 1.8 V, and the supplies that restore its period were 1.842187, 1.879687 and 1.923047 V in 7, 7 and 9 steps, none above the oxide's rated 1.95 V. At constant speed the cells are still slower where the load is large: each cell's slowest arc at the 10 ps slew and largest load is 4.1% to 4.6% slower than at tt_025C_1v80, while the ring's stages each drive one nor2_1 input. We have not taken apart how supply and bias share that difference.

The ring against OpenSTA
------------------------

The specification's whole-circuit check holds the ring's period against twice the OpenSTA stage sum from the Liberty of the same corner, within 10%. ``sta/ring.tcl`` times ``synth/ring_chain.v``, an open chain of the same 11 nor2_1 stages, A from the previous stage and B held low by case analysis. The last output is loaded with the A pin capacitance that OpenSTA reads from the library, and the input slews start at the library's first slew and are set to the chain's own output slews (rise to rise, fall to fall, because stage 1 of the ring is driven by stage 11) until neither moves by 0.1 ps, in at most 10 iterations. The predicted period is the rising-start path plus the falling-start path. With case analysis alone OpenSTA still carried the slew from B into every Y, so the B to Y arcs are disabled as well. The ring deck with stage measures prints two crossings of every stage output at half the supply and at the slew thresholds after the skipped periods, from which ``::lagchar::ring::stage_timing`` takes each stage's delay for both input edges and its output slews.

The stopped ring (enable B high, every output low) stresses only the pfet on A, which is the top of the stack in the extracted nor2_1 (X0), at |Vgs| = vdd. The pfet on B (X2) is off. The library corners shift both, so the ring has a corner of its own, ``ring_tt_025C_1v80_nbti10y``, with the example profile in that state (``stress_state`` in ``config/corners.tcl``). It writes ``build/lib/ring_tt_025C_1v80_nbti10y.lib`` with nor2_1 alone on the tt grid, and ``signoff/ring.toml`` gives it to signoff with the locked ``ring.limits.toml``.

``bin/lagchar run`` compares four rings with their libraries once every corner is built, and records them in ``build/ring/record.tcl``. In the run of 7cfe4d9 (``reports/ring.md``):

============ =================================== ============== =============== ======== =========
comparison   library                             ring (ns)      OpenSTA (ns)    error    bound
============ =================================== ============== =============== ======== =========
fresh        ``tt_025C_1v80``                    1.658100       1.742026        +5.06%   10%
own state    ``ring_tt_025C_1v80_nbti10y``       1.694211       1.781698        +5.16%   10%
every pfet   ``tt_025C_1v80_nbti10y``            1.745326       1.842159        +5.55%   reported
RBB 0.6 V    ``tt_025C_1v80_rbb0v60``            1.819527       1.912719        +5.12%   reported
============ =================================== ============== =============== ======== =========

OpenSTA gives the stage with a falling input 106.54 to 107.16 ps at tt where the ring waveform gives 99.00 ps, and the stage with a rising input 51.58 ps (53.65 ps for the last, whose fixed load is the A pin's rise capacitance) against 51.74 ps. Each ring stage drives one nor2_1 input with a rising edge of about 93 ps, which finds less of that input's Miller charge before the threshold than the DC state counts, so the rising output is still timed 7.6% to 8.2% late, within the 10% that ``ring-opensta-stages`` in ``tests/flow/ring_opensta.test`` holds each stage to. ``reports/ring.md`` gives every stage.

Loaded paths against OpenSTA
----------------------------

The specification holds whole timed paths to 10% of direct transistor-level runs. ``tests/flow/loaded_path.test`` times two eight-stage paths of the six cells (``lib/lagchar/loaded.tcl``) that share their stages: clkinv_8 A, nor2_1 A with B low, a21oi_2 B1 with A1 and A2 low, mux2i_1 A0 with A1 and S low, fa_1 A to SUM with B and CIN low, ebufn_2 A with TE_B low, mux2i_1 S with A0 high and A1 low, and fa_1 CIN to COUT with A high and B low. They differ in their loads:

========== ============================================================================================================================================================================================================
case       loads besides the next stage
========== ============================================================================================================================================================================================================
loaded     four clkinv_8 inputs with open outputs on every net, two on the nets of nor2_1 and both mux2i_1
light      a nor2_1 B input (A low) on the clkinv_8 net, an fa_1 CIN input (A low, B high) on the a21oi_2 net, a second ebufn_2 with TE_B and A high on the ebufn_2 net, as on a bus, and one clkinv_8 input at the end
========== ============================================================================================================================================================================================================

The loaded path's edges are slow, and the light path's fast. ``decks/loaded_path.sp`` runs a path on the corner's signoff netlists, the input rising and 16 ns later falling as a straight ramp of 0.05 or 1 ns, and takes the 50% arrival of every net. The loaded path runs at a 40 ps largest step and the light path at 5 ps, which gave the tt arrivals within 0.25 ps of a 2 ps step, where 40 ps read 13 ps long. CI runs the loaded path's 0.05 ns input alone, to stay within its hour (``plan:budget:loaded_path_points``), and both inputs of the light path. ``sta/loaded_path.tcl`` times the same netlist on the corner's library with the held pins set by case analysis, the side arcs of the stages disabled, the input transition set and no parasitics. The arcs of the disabled ebufn_2 stay in, because with all of them disabled OpenSTA gave the bus's loads a slew of 0. Each input edge must lie within 10% at every written corner, and every stage's input slew and load inside the tables of its driving groups.

In the flow tests of the run of 7cfe4d9 every case met 10%. On the light path the rising input was timed long, by 7.97% at ss_100C_1v60_nbti10y to 9.73% at tt_025C_1v80_nbti10y (0.05 ns), and by 7.78% to 9.83% at 1 ns, the falling input by 2.52% to 3.48%. At tt the 0.05 ns rise read 1433.0 ps against 1314.4 ps. The ebufn_2 stage is its largest error (229.6 against 155.4 ps at tt), because OpenSTA adds the driving ebufn_2's own Z capacitance to the bus, while the tables already hold the driver's own charge. On the loaded path the rising input was timed short by 2.14% at tt_025C_1v80_rbb0v60 to 3.20% at tt_025C_1v80_nbti10y, and the falling input by 1.31% at tt_025C_1v80_nbti10y to 3.62% at ss_100C_1v60_nbti10y. At tt the 0.05 ns rise read 6825.8 ps against 7016.9 ps and the fall 4427.0 ps against 4489.3 ps. Run outside CI on the same build, its 1 ns input read 0.74% to 3.17% short, every stage inside its tables. One capacitance per edge cannot give a driver both the 50% delay and the slew that a switching input causes, so OpenSTA's falling slews on the loaded path come out sharp and its rising ones long, and each error passes to the next stage through its input slew. The slowest input slew that OpenSTA gives a stage of the fa_1 tables, which end at 1.5 ns at the tt corners, is 1372.9 ps (mux2i_1 A0 into fa_1 A at tt_025C_1v80_rbb0v60).


Degradation study
-----------------

The lead paper measured its ring's degradation against stress time and reverse body bias in two modes and fitted a log law in time and a square-root law in bias (sections 3.2, 4.1 and 4.2). ``lib/lagchar/study.tcl`` simulates the same study with our law and ring. The ring is aged in its stopped state at stress times from 1 s to 10 years (1 s, then one per decade to 1e8 s, and 10 years) and at reverse biases from 0 to 1 V in 0.2 V steps. The operating point of the stopped nor2_1 is solved at the stress supply and bias and the profile's 100 C, and the shift of its one stressed pfet follows the example law at each stress time. At constant supply the bias is applied at 1.8 V while stressed and removed to measure the ring at 1.8 V. At constant speed it stays on, and the supply is the bisected one of that bias, for stress and for measurement. Each mode runs under both Vg definitions: ``vg gate`` takes the pfet's |Vgs|, and ``vg overdrive`` takes |Vgs| less the threshold of the body-effect relation at its |Vsb|, fitted to a sweep of the pfet at the stress temperature. The degradation rate is the loss of ring frequency against the fresh ring at the same measuring conditions, in percent.

The rates of each bias are fitted to f(t) = S log10(t + 1) through the origin by least squares, with the 10-year point held out and predicted. Our shift grows as t^(1/6), which is not linear in log t, so the log law's residual is itself a result. S over the biases is fitted to S(RBB) = a sqrt(RBB + b) + c, with b searched over 0 to 4 V in 400 steps and a and c by least squares at each step (``::lagchar::fit``). A series is refused with one line when it has fewer than four points, or when its spread is no larger than twice the uncertainty of its S values. That uncertainty comes from the ring's own precision: the fresh tt ring moved by 0.0076% between the 2 ps and the 0.5 ps step, a rate rests on two periods, and S, a slope through the origin, is known to the rate's uncertainty over the root of the sum of the squared abscissae. The log law's misfit is not counted, because every bias shares the same times and the same law in time, so it moves every S alike. With the bound of ``ring-flow-step`` (0.025%) instead of the measured step difference, both constant-speed series of the reduced grid would be refused.

``bin/lagchar study`` runs the full grid (240 aged rings and 12 fresh ones) and writes ``build/study/full.tcl``, from which ``reports/degradation.tcl`` writes ``reports/degradation.md``. CI runs the reduced grid of the README in every ``bin/lagchar run``, which ``tests/flow/study.test`` reads. In the full run of e5255ee (``reports/degradation.md``) the ring lost 2.13% of its frequency after 10 years at 0 V under ``vg gate`` and 0.41% under ``vg overdrive``. From 0 to 1 V, S stayed the same at constant supply under ``vg gate`` (the series is refused as flat, finding 5), fell by 40% under ``vg overdrive``, and at constant speed rose by 4.5% under ``vg gate`` and fell by 25% under ``vg overdrive``. The lead paper measured about four times more at constant speed and 77% less at constant supply; its ring was a 65 nm thin-BOX SOI chip at 80 C, and our law's constants are the example's.

Cache and pool
--------------

A result is cached under the SHA-256 of the deck text, every file it reads through ``.include`` and ``.lib``, the ``.spiceinit``, the ngspice version line and the stress record. Entries are written to a temporary name and renamed, and each carries the SHA-256 of its key and values. An entry that does not parse, lacks a field or fails its checksum is deleted, run again, counted in the corner's summary and named in one line on stderr. Two workers run at once, each in its own folder with ``set num_threads=1`` and ``OMP_NUM_THREADS=1``, and a failed deck is never cached. Each ngspice runs under ``setpriv --pdeathsig KILL``, so it ends with the run that started it, even a killed one.

Extraction is cached per cell under ``build/cache/extract``, keyed by the SHA-256 of the kit GDS, the Magic script, the kit's magicrc and technology file, Magic's version and the cell name. The entry is Magic's raw netlist with a checksum, and a damaged entry is deleted and extracted again with one line. Only the cells without an entry go to Magic, so a warm run starts neither Magic nor ngspice.

How a run fails
---------------

Before the build folder is touched, ``bin/lagchar`` checks the config, the corners and cells, the kit (its SPICE, GDS, magicrc and models, each corner's process section and its base's Liberty with matching supply and temperature), every stress profile with the pins of its states, and the tools (ngspice with its version line, ``setpriv``, ``sha256sum``, GNU ``time``, and Magic where the command extracts). A fault stops the run with one line and exit status 1, and an earlier library and cache stay as they were.

One run holds a build folder at a time through ``BUILD.lock`` beside it, which names the process and its start time. The file is written under another name and hard-linked into place, so that it never appears half written: a lock read empty once looked stale to a second run started at the same moment, and both ran. A second run stops with one line naming the holder. A lock whose process has ended, or that names none, is taken over with a line that says so. A run started by the holder, as ``make test`` starts ``bin/lagchar``, runs under its lock. ``make test`` takes the lock before its clean stage deletes the folder.

Past the input checks every error reaches the user as one line that names the operation (``extract``, ``characterise CORNER``) and the file, and exit status 1. The Tcl trace goes to ``build/log/lagchar-TIME-PID.log``, or beside the build folder when the folder cannot be written. An error inside the pool stops it: no new deck starts, the running ones finish, and the error is raised. A deck that fails leaves its cell out of the corner, its reason printed once by the pool. The run goes on, writes every cell whose decks all passed and then exits with status 1. A run that is stopped (TERM or KILL) leaves its complete cache entries and no ngspice process, and the next run takes them up.

A table must also follow its load. At every slew, delay and slew must rise with each step of load by more than the convergence bound (0.05 ps or 0.1% of the larger of the two values, whichever is larger), and a three-state disable delay must stay within that bound from one load to the next. A deck that breaks this fails with a line naming the point, and is not cached. A load on a dangling node gave the same 55.7 ps at all seven loads of a probe, which a rule against a fall alone would pass.

Ratio and derate files
----------------------

A user who times a design as aged or biased sources a derate file after a fresh library, and reads the ratio file to see where the factor is pessimistic or short. After every corner is built, ``bin/lagchar run`` writes three files in ``build/derate`` for each aged and biased corner (those with a ``ratio_check`` list in ``config/corners.tcl``), against the corner's base:

=========================== ==========================================================================================
file                        contents
=========================== ==========================================================================================
``CORNER.arcs.csv``         every timing group, table, slew and load: base value, corner value, difference, and the ratio where the base delay is at least 20 ps
``CORNER.tcl``              ``set_timing_derate -cell_delay`` per cell, ``-late`` and ``-early``, ``-rise`` and ``-fall``, as ``[get_lib_cells */CELL]``
``CORNER.cells.csv``        the factors per cell and input edge, the table points they came from, and the uncovered differences
=========================== ==========================================================================================

Below the 20 ps floor a ratio means nothing, because a tenth of a picosecond moves it by 0.01 and it changes sign with the delay, so only the difference is written. The factors come from the points at or above the floor: ``-late`` takes the largest ratio and ``-early`` the smallest, rounded outward to four decimals. OpenSTA's ``-rise`` and ``-fall`` select the input edge of an arc, so each table is mapped to its input edge as OpenSTA's Liberty reader builds the arcs. A combinational ``cell_rise`` reaches the input rise through a positive-unate arc, the input fall through a negative-unate one and both through a non-unate one. A three-state table takes its input edge from the sense alone (rise for positive unate, fall for negative unate). A cell whose arcs have more than one sense takes the worse factor on both edges. For each cell and output edge the files record the largest amount by which a point below the floor lies outside its base delay times the factor, late and early. A factor works backwards on a negative delay, so this figure can be large where a delay crosses zero. The stage stops with one line when two index vectors of a corner and its base differ, or when a group or table of one library has no twin in the other.

The ratios are checked between grid points for the cells of the corner's ``ratio_check`` list (nor2_1 and clkinv_8) in every run, and for every cell the corner writes with ``bin/lagchar derate``. The corner and its base are run directly at the log midpoints of every grid interval, and where the base delay there is at least 20 ps their ratio must lie within 0.01 of the ratio interpolated from the file. A midpoint with a grid point below the floor around it has no interpolated ratio and is counted apart. A cell that misses is left out of the derate file and stands on the pending list as ``left_out:derate/CORNER/CELL`` with its worst point. The cells that the derate sweep (``bin/lagchar derate``) left out are named with their figures in the corner's ``derate_left_out`` in ``config/corners.tcl``, and a run that does not judge them leaves them out on that record. In the sweep of a8a2036 only fa_1 passed at every corner, so the derate files of the release hold fa_1 alone (``reports/derate.md``). The plan's refinement by added grid points is not run here, because on the first build of this stage two rounds of it raised the misses rather than mending them (review row B11).

The factors are then judged on timed paths. OpenSTA times the adder and mux mapped by Yosys from the base library, and ``synth/chain_bus.v``, which puts a four-bit fa_1 ripple chain and two ebufn_2 driving one bus on timed paths, because ABC maps neither cell. Each path of the fixed lists in ``sta/paths/`` is sensitised by case analysis on its side inputs and timed from both input edges, with a virtual clock, zero input and output delays, a 50 ps input transition and a 5 fF load. The late derated path on the base library must never be shorter than the path on the corner's library, and the early derated path never longer. The factors of every cell are judged, those left out by the ratio check included. A path that breaks its bound leaves out the cell on it with the largest uncovered difference of that bound, and the paths are timed again. A path that breaks its bound with no such cell fails the stage's gate in ``tests/flow/derate.test``. A derate changes no slew, so an aged path's slower slews are not carried into the derated one. In the derate run of a8a2036 the late derated paths lay 3.0% to 19.5% above the paths of the aged library at tt_025C_1v80_nbti10y and 31.4% to 149.1% above those of the bias library at tt_025C_1v80_rbb0v60, where factors above 2 come from the slowest slews (``reports/derate.md``).

OpenSTA sources the written file after our base library and after the kit's shipped one. Any warning or error fails, except Warning 469 for a factor above 2.0, which is written in ``reports/derate.md`` as a finding. OpenSTA runs any unique prefix of a command name, so the file is sourced under a handler that refuses unknown commands. A derate follows its base corner and its own library: when either is left out of the release, as ``ss_100C_1v60`` is, the corner writes no derate files and stands on the pending list with it.

