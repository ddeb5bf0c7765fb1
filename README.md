# lagchar

lagchar characterises sky130_fd_sc_hd standard cells with ngspice and writes Liberty files for corners that the kit does not ship. The target corners are NBTI-aged corners and corners with reverse body bias on VPB and VNB, with derate files that OpenSTA can source next to them. Every table comes from our own ngspice runs on cells that we extract from the kit GDS with Magic. Only headers, index grids, functions and three-state conditions are read from the kit's Liberty.

The six cells of the first release are built fresh at tt_025C_1v80 and ss_100C_1v60, aged by NBTI at tt_025C_1v80_nbti10y and ss_100C_1v60_nbti10y with the example stress profile of `config/stress.tcl`, with a reverse body bias of 0.3 and 0.6 V at tt_025C_1v80_rbb0v30 and tt_025C_1v80_rbb0v60, and at constant speed at tt_025C_rbb0v60_cs, with 0.6 V of bias at the supply that gives an 11-stage nor2_1 ring its fresh period: sky130_fd_sc_hd__nor2_1, a21oi_2, mux2i_1, fa_1, ebufn_2 and clkinv_8, with state-dependent, non-unate and three-state arcs. What is not built yet, and what misses its own check, is listed in `signoff/pending`.

## Quick start

On a fresh machine two commands do everything:

```
make lib     # the default characterisation, build/lib/CORNER.lib
make test    # unit tests, a characterisation from a clean build/, the flow tests and the sign-off
```

`make test` ends with one line, `N passed, M failed`. `bin/lagchar run` first puts every deck that its stages will ask for into one pool run, with the supply bisections of the constant-speed corner and of the degradation study running beside the other decks (`lib/lagchar/prefetch.tcl`), so that neither worker waits while a stage ends. `make test` runs the unit tests and the two flow test files that keep build folders of their own (`aged_profile.test` and `run_control.test`) beside the cold build, the flow test files that read only the cold build's cache, netlists and libraries beside the warm rerun, in worker folders of their own (`LAGCHAR_RUN`), and the three signoff runs beside the other flow test files (`tests/run.tcl` names each group). No step writes a file that a step beside it reads, but for the warm rerun, which writes the cold run's files again unchanged, each in one rename. To keep CI within its hour, `make test` also takes the first and third steps that the plan allows. The convergence test runs 19 of its 37 fixed reference points (`plan:budget:convergence_points` in `signoff/pending`), and the loaded path runs its 0.05 ns input alone (`plan:budget:loaded_path_points`), while the light path runs both. The second step, the aged ss corner for a sample of cells, is not taken, because the loaded path of the flow tests needs all six cells at every written corner. A corner's `ci_cells`, where it names one, is what `-ci yes` builds. `make lib` builds every cell at every corner, but for fa_1 at ss_100C_1v60, which the midpoint sweep left out (`left_out:` in `signoff/pending`). The degradation study runs in CI on a reduced grid of stress times 1000 s, 1e6 s, 1e8 s and 10 years and reverse biases 0, 0.4, 0.6 and 1 V (`reduced` in `lib/lagchar/study.tcl`), while `bin/lagchar study` runs the full grid of ten times and six biases for `reports/degradation.md`. The study has no pass mark, so this step leaves no row. The flow tests time two eight-stage paths of the six cells at transistor level and in OpenSTA at every written corner (`tests/flow/loaded_path.test`), one with clkinv_8 inputs on every net and a light one whose nets mostly drive the next stage alone, with a bus of two ebufn_2. They also include the Yosys mapping check: every written library, the corners left out included, must be read by `yosys-abc` and must map `synth/adder_mux.v` into a netlist that Yosys proves equal to the RTL (see `synth/README.md`).

`make bench` times a cold and a warm run of tt_025C_1v80 (`BENCH_CORNERS` names other corners) and writes `reports/runtime.md`. It is a benchmark, and nothing in CI fails on its times.

## Tools

lagchar is Tcl 8.6 with tcllib. It runs Magic 8.3 for extraction and ngspice 45 in batch mode, and reads the sky130A kit from `$PDK_ROOT` (default `/opt/pdk`). GNU `time` reports the CPU seconds of each ngspice run, and `setpriv` ends every ngspice with the run that started it. `.ci/run` installs the Debian packages it needs (`tcl-dev`, `tcllib`, `time`, `coreutils`, `util-linux`, `mount`) and checks that ngspice, magic, sta, yosys and signoff answer. The flow tests mount a build folder read-only for a moment, so `make test` runs as root, as CI does.

The project needs the `signoff` command, which judges every Liberty file we write by simulating its tables again (`signoff run signoff/lagchar.toml`, `signoff/constant_speed.toml` for the constant-speed corner and `signoff/ring.toml` for the ring's own nor2_1 library). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which is where the cells, corners and studies not built yet are listed.

## Layout

| path | contents |
|---|---|
| `bin/lagchar` | command line: `extract`, `characterise`, `offgrid`, `derate`, `study`, `constant_speed`, `run` |
| `lib/lagchar/` | the Tcl package, one file per stage |
| `decks/` | ngspice deck templates |
| `magic/` | the Magic extraction script |
| `config/corners.tcl` | corners, cells and deck sizing of the default run |
| `config/stress.tcl` | the example NBTI stress profile |
| `signoff/` | `lagchar.toml` and `constant_speed.toml` (generated by `constant_speed.tcl`), the locked limits files and `pending` |
| `synth/` | the design and ABC script of the Yosys mapping check, and the written netlists of the derate path checks and the ring's chain |
| `sta/` | the OpenSTA scripts of the derate path checks, with their fixed path lists, of the ring's open chain and of the two eight-stage paths, and the procedures they share (`common.tcl`) |
| `liberty/` | a small Liberty sample that signoff compares with the one just built |
| `tests/` | tcltest files, `cases/`, `fixtures/` and the flow tests in `flow/` |
| `doc/` | method and the design review table |
| `reports/` | short reports and their generators, each report naming the run that made it |

Run `bin/lagchar run -corner tt_025C_1v80` to characterise one corner. For a corner whose entry in `config/corners.tcl` names `offgrid` cells (the aged corners name nor2_1 and fa_1), `run` also compares the written tables of those cells with direct runs between their grid points, adds grid points where they miss, and records the result in `build/offgrid/CORNER.tcl`. `bin/lagchar offgrid` runs the same check over every cell of every corner named (all corners by default). It is the midpoint sweep, run outside CI, whose added points go into `config/corners.tcl` with their reason, and `tclsh reports/offgrid.tcl -build DIR ...` writes `reports/offgrid.md` from its records. `bin/lagchar characterise` takes the points of a record without running the check. After the corners, `run` writes the ratio and derate files of every aged and biased corner in `build/derate` (`CORNER.arcs.csv`, `CORNER.tcl` to source in OpenSTA after a fresh library, `CORNER.cells.csv`), judges the ratios of nor2_1 and clkinv_8 between grid points and the factors on timed paths, and `bin/lagchar derate` does the same with the ratios of every cell judged. `tclsh reports/derate.tcl -build DIR` writes `reports/derate.md` from the records in `build/derate/record`. Last, `run` simulates the 11-stage nor2_1 ring fresh, aged in its own stopped state (the corner ring_tt_025C_1v80_nbti10y), with every pfet aged and at 0.6 V of bias, times the open chain of its stages in OpenSTA on each corner's library (`sta/ring.tcl`), and records both periods in `build/ring/record.tcl`, from which `tclsh reports/ring.tcl -build DIR` writes `reports/ring.md`. It then runs the degradation study on CI's reduced grid (`build/study/reduced.tcl`). `bin/lagchar study` runs it on the full grid (`build/study/full.tcl`), and `tclsh reports/degradation.tcl -build DIR` writes `reports/degradation.md` from that. Every corner written to `build/lib` also has its enable tables judged against direct runs from both starts of a bus, the turnaround and the DC state after a long hold, and a group that misses is left out of the library (`build/enable/CORNER.tcl`). `tclsh reports/enable_start.tcl -build DIR ...` writes `reports/enable_start.md` from those records. `bin/lagchar constant_speed -corner tt_025C_1v80` runs the ring study and `tclsh reports/constant_speed.tcl -build DIR` writes `reports/constant_speed.md` from it and from the build of tt_025C_rbb0v60_cs, whose bisection record `tclsh signoff/constant_speed.tcl DIR` turns into `signoff/constant_speed.toml`. `tclsh reports/body_effect.tcl -build build -run build/test/body_effect` runs the body-effect sweep and writes `reports/body_effect.md`. Results and extracted netlists are cached under `build/cache`, so a second run with nothing changed starts no ngspice or Magic process and writes the same file.

Every input is checked before the build folder is touched, and one run holds a build folder at a time through `BUILD.lock` beside it. An error is one line on stderr with exit status 1, its trace in `build/log/`. A run in which a deck failed writes the cells whose decks all passed and exits with status 1. `doc/method.rst` ("How a run fails") gives the rules.
