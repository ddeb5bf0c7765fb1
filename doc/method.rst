Method
======

A corner is characterised in five stages. Magic extracts each cell flat from the kit GDS with coupling capacitance and no resistance, and we reorder the ports to the kit's SPICE subcircuit so that the same deck can take either netlist. A test compares the extracted devices with the kit schematic (model, W, L and count after merging parallel fingers), and ``bin/lagchar extract`` stops on any difference. The per-corner copy in ``build/netlists/CORNER/CELL.spice`` is the netlist that signoff simulates too.

The library template comes from the shipped Liberty of the corner's base. We read its units, thresholds, ``slew_derate_from_library``, driver waveform, operating conditions, pin directions, functions and the index grids of every timing group and table kind. No table value is read.

Arcs
----

Each output function gives the arcs. For every input we list the assignments of the other inputs under which the output depends on it (its side states), and each side state becomes one deck. A pin pair with one side state gets one timing group without ``when``. A pair with several gets a ``when`` group with ``sdf_cond`` for each, plus a default group whose delay at every point is the largest over the side states, with the slew of that same state. For sky130_fd_sc_hd__a21oi_2 that gives one side state each for A1 and A2 and three for B1.

Decks
-----

A delay deck runs one arc at one side state over the whole grid in one ngspice process, so the models load once. For each point it runs two transients, the input rising from its DC state and then falling from its DC state, so internal nodes start where a long-held input leaves them. In a probe of the extracted a21oi_2 at tt_025C_1v80 (A1 to Y rise, 10 ps slew, 1.26 fF), starting the falling edge from the end of the rising one gave 65.8 ps against 71.4 ps from the DC state, because the node between the pull-up pfets had not finished discharging.

The input is a straight ramp whose full swing takes the library slew divided by 0.6, which we derive from the driver waveform and check against the thresholds. The window of each point is the ramp plus six time constants of a 20 kOhm bound on the output resistance into the load, and the largest step is a tenth of the faster of the ramp and an output edge estimated from a 1 kOhm lower bound, never more than 10 ps. A point whose measure fails, or whose output has not settled within 10% of its rail at the end, fails the whole deck, and its cell is left out of the corner with the deck and reason printed.

Pin capacitance is the charge drawn through the pin's source over a full-swing ramp, divided by the swing, for rise and fall apart, with the other inputs at a state under which the output switches.

Grids gain points where signoff's between-point check needs them. At tt_025C_1v80 the B1 arcs of a21oi_2 have two added slews, 0.467 and 1.075 ns, because signoff's between-point check read the kit grid 7.2% and 5.1% low between its last slews in a run of this first slice. The reason stands next to the points in ``config/corners.tcl``.

Cache and pool
--------------

A result is cached under the SHA-256 of the deck text, every file it reads through ``.include`` and ``.lib``, the ``.spiceinit``, the ngspice version line and the stress record. Entries are written to a temporary name and renamed, and an entry that does not parse is deleted, run again and counted. Two workers run at once, each in its own folder with ``set num_threads=1`` and ``OMP_NUM_THREADS=1``, and a failed deck is never cached.

Parts not built yet
-------------------

These rules bind the parts that later steps build. Each has a row in ``signoff/pending``.

* Aged library corners shift every pfet that some static input state stresses, not only those stressed with every input low. With every input low the output pfets of fa_1 are off, yet a cell resting with A and B high stresses its COUT pfet. The ring and user profiles keep their single stress state.
* Derates are bounded on both sides. A derated late path must never be shorter than the corner's path, and a derated early path must never be longer. Delays under the 20 ps ratio floor take part in choosing the ``-early`` and ``-late`` factors through their difference, and a cell that no factor can bound is left out of the derate file and listed by name.
* The constant-speed library is signed off like every other. ``make test`` runs ``signoff run signoff/constant_speed.toml`` after the bisection and requires ``SIGNOFF PASS``, and its time enters the CI budget.
