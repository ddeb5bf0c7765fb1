Method
======

A corner is characterised in five stages. Magic extracts each cell flat from the kit GDS with coupling capacitance and no resistance, and we reorder the ports to the kit's SPICE subcircuit so that the same deck can take either netlist. A test compares the extracted devices with the kit schematic (model, W, L and count after merging parallel fingers), and ``bin/lagchar extract`` stops on any difference. The per-corner copy in ``build/netlists/CORNER/CELL.spice`` is the netlist that signoff simulates too.

The library template comes from the shipped Liberty of the corner's base. We read its units, thresholds, ``slew_derate_from_library``, driver waveform, operating conditions, pin directions, functions and the index grids of every timing group and table kind. No table value is read.

Arcs
----

Each output function gives the arcs. For every input we list the assignments of the other inputs under which the output depends on it (its side states), and each side state becomes one deck. A pin pair with one side state gets one timing group without ``when``. A pair with several gets a ``when`` group with ``sdf_cond`` for each, plus a default group whose delay at every point is the largest over the side states, with the slew of that same state. For sky130_fd_sc_hd__a21oi_2 that gives one side state each for A1 and A2 and three for B1. A non-unate pair, such as S of mux2i_1 or every input of the fa_1 SUM, gets its side states split by sense into a positive and a negative group, each with its own ``when`` groups and default.

A three-state output carries the kit's ``three_state`` condition. Its combinational arcs are taken with the driver enabled. Each input of the condition gets a ``three_state_enable`` group and a ``three_state_disable`` group, one deck per output level. The enable deck starts the output at the rail opposite to where it will be driven, held there by an initial condition while ngspice solves the DC state. The disable deck cannot use a pull resistor, because a pull weak enough to let the cell hold Z near its rail times its own RC rather than the cell (finding 1 of the design review). Instead an ideal source holds Z a tenth of the swing inside its driven rail, and the delay runs from the enable input's threshold until the cell's current into that source has fallen to a tenth of its enabled value. Liberty and OpenSTA file a disable from 0 under ``cell_rise`` and one from 1 under ``cell_fall``. A floating output has no transition, so the disable groups carry scalar zero transition tables, which OpenSTA asks for. The Z capacitance is measured with the driver off.

Decks
-----

A delay deck runs one arc at one side state over the whole grid in one ngspice process, so the models load once. For each point it runs two transients, the input rising from its DC state and then falling from its DC state, so internal nodes start where a long-held input leaves them. In a probe of the extracted a21oi_2 at tt_025C_1v80 (A1 to Y rise, 10 ps slew, 1.26 fF), starting the falling edge from the end of the rising one gave 65.8 ps against 71.4 ps from the DC state, because the node between the pull-up pfets had not finished discharging.

The input is a straight ramp whose full swing takes the library slew divided by 0.6, which we derive from the driver waveform and check against the thresholds. The window of each point is the ramp plus four time constants of a bound on the output resistance into the load (20 kOhm at tt, 40 kOhm at ss), and the largest step is a tenth of the faster of the ramp and an output edge estimated from a 2 kOhm bound, never more than 10 ps. The load alone does not size every window, because fa_1 takes about 0.4 ns inside before SUM moves at all. A point whose output has not settled within 10% of its rail at the end of the window therefore runs again with the window four times longer, up to four runs in all. A point whose measure fails, or whose output is still unsettled after the last run, fails the whole deck, and its cell is left out of the corner with the deck and reason printed.

Pin capacitance is the charge drawn through the pin's source over a full-swing ramp, divided by the swing, for rise and fall apart, with the other inputs at a state under which the output switches. Each run lasts 2 ns longer than the output's own window, so that the charge of slow internal nodes is counted.

The grids come from the shipped Liberty of the corner's base, so the ss_100C_1v60 tables reach the kit's 5 ns slews. Grids gain points where signoff's between-point check needs them. At tt_025C_1v80 the B1 arcs of a21oi_2 have two added slews, 0.467 and 1.075 ns, because signoff's between-point check read the kit grid 7.2% and 5.1% low between its last slews in a run of the first slice. The reason stands next to the points in ``config/corners.tcl``.

Corners
-------

tt_025C_1v80 is signed off. ss_100C_1v60 is built with every deck passing, but signoff measured a kit median error of 12.2% there against the 10% limit (the run named in ``reports/accuracy.md``), so its library is written to ``build/left_out`` and the corner stands on the pending list. We do not tune it toward the kit, because our tables follow ngspice on the extracted cells. Most of the gap is in the fall tables, which come out faster than the kit's.

Signoff does not simulate three-state disable tables (its report says so in a note), so the second simulation of ``tests/flow/three_state.test`` is the only check on them. That check misses at tt, and the ebufn_2 disable groups are left out of both libraries until a measurement that holds it is found.

Cache and pool
--------------

A result is cached under the SHA-256 of the deck text, every file it reads through ``.include`` and ``.lib``, the ``.spiceinit``, the ngspice version line and the stress record. Entries are written to a temporary name and renamed, and an entry that does not parse is deleted, run again and counted. Two workers run at once, each in its own folder with ``set num_threads=1`` and ``OMP_NUM_THREADS=1``, and a failed deck is never cached.

Parts not built yet
-------------------

These rules bind the parts that later steps build. Each has a row in ``signoff/pending``.

* Aged library corners shift every pfet that some static input state stresses, not only those stressed with every input low. With every input low the output pfets of fa_1 are off, yet a cell resting with A and B high stresses its COUT pfet. The ring and user profiles keep their single stress state.
* Derates are bounded on both sides. A derated late path must never be shorter than the corner's path, and a derated early path must never be longer. Delays under the 20 ps ratio floor take part in choosing the ``-early`` and ``-late`` factors through their difference, and a cell that no factor can bound is left out of the derate file and listed by name.
* The constant-speed library is signed off like every other. ``make test`` runs ``signoff run signoff/constant_speed.toml`` after the bisection and requires ``SIGNOFF PASS``, and its time enters the CI budget.
