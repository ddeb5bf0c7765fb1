# lagchar

lagchar characterises sky130_fd_sc_hd standard cells with ngspice and writes Liberty files for corners that the kit does not ship. The target corners are NBTI-aged corners and corners with reverse body bias on VPB and VNB, with derate files that OpenSTA can source next to them. Every table comes from our own ngspice runs on cells that we extract from the kit GDS with Magic. Only headers, index grids, functions and three-state conditions are read from the kit's Liberty.

The six cells of the first release are built fresh at tt_025C_1v80 and ss_100C_1v60, aged by NBTI at tt_025C_1v80_nbti10y and ss_100C_1v60_nbti10y with the example stress profile of `config/stress.tcl`, and with a reverse body bias of 0.3 and 0.6 V at tt_025C_1v80_rbb0v30 and tt_025C_1v80_rbb0v60: sky130_fd_sc_hd__nor2_1, a21oi_2, mux2i_1, fa_1, ebufn_2 and clkinv_8, with state-dependent, non-unate and three-state arcs. What is not built yet, and what misses its own check, is listed in `signoff/pending`.

## Quick start

On a fresh machine two commands do everything:

```
make lib     # the default characterisation, build/lib/CORNER.lib
make test    # unit tests, a characterisation from a clean build/, the flow tests and the sign-off
```

`make test` ends with one line, `N passed, M failed`. To keep CI within its hour, `make test` takes the two steps that the plan allows, in its order. The convergence test runs 19 of its 37 fixed reference points (`plan:budget:convergence_points` in `signoff/pending`), and the characterisation runs with `-ci yes`, which builds the aged ss corner for nor2_1, fa_1, ebufn_2 and clkinv_8 alone (`ci_cells` in `config/corners.tcl`; clkinv_8 joins the plan's sample because the Yosys mapping check needs an inverter). `make lib` builds every cell at every corner, but for fa_1 at ss_100C_1v60, which the midpoint sweep left out (`left_out:` in `signoff/pending`). Its flow tests include the Yosys mapping check: every written library, the corners left out included, must be read by `yosys-abc` and must map `synth/adder_mux.v` into a netlist that Yosys proves equal to the RTL (see `synth/README.md`).

`make bench` times a cold and a warm run of tt_025C_1v80 (`BENCH_CORNERS` names other corners) and writes `reports/runtime.md`. It is a benchmark, and nothing in CI fails on its times.

## Tools

lagchar is Tcl 8.6 with tcllib. It runs Magic 8.3 for extraction and ngspice 45 in batch mode, and reads the sky130A kit from `$PDK_ROOT` (default `/opt/pdk`). GNU `time` reports the CPU seconds of each ngspice run, and `setpriv` ends every ngspice with the run that started it. `.ci/run` installs the Debian packages it needs (`tcl-dev`, `tcllib`, `time`, `coreutils`, `util-linux`, `mount`) and checks that ngspice, magic, sta, yosys and signoff answer. The flow tests mount a build folder read-only for a moment, so `make test` runs as root, as CI does.

The project needs the `signoff` command, which judges every Liberty file we write by simulating its tables again (`signoff run signoff/lagchar.toml`). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which is where the cells, corners and studies not built yet are listed.

## Layout

| path | contents |
|---|---|
| `bin/lagchar` | command line: `extract`, `characterise`, `offgrid`, `enable_start`, `run` |
| `lib/lagchar/` | the Tcl package, one file per stage |
| `decks/` | ngspice deck templates |
| `magic/` | the Magic extraction script |
| `config/corners.tcl` | corners, cells and deck sizing of the default run |
| `config/stress.tcl` | the example NBTI stress profile |
| `signoff/` | `lagchar.toml`, the locked `lagchar.limits.toml` and `pending` |
| `synth/` | the design and ABC script of the Yosys mapping check |
| `liberty/` | a small Liberty sample that signoff compares with the one just built |
| `tests/` | tcltest files, `cases/`, `fixtures/` and the flow tests in `flow/` |
| `doc/` | method and the design review table |
| `reports/` | short reports and their generators, each report naming the run that made it |

Run `bin/lagchar run -corner tt_025C_1v80` to characterise one corner. For a corner whose entry in `config/corners.tcl` names `offgrid` cells (the aged corners name nor2_1 and fa_1), `run` also compares the written tables of those cells with direct runs between their grid points, adds grid points where they miss, and records the result in `build/offgrid/CORNER.tcl`. `bin/lagchar offgrid` runs the same check over every cell of every corner named (all corners by default). It is the midpoint sweep, run outside CI, whose added points go into `config/corners.tcl` with their reason, and `tclsh reports/offgrid.tcl -build DIR ...` writes `reports/offgrid.md` from its records. `bin/lagchar characterise` takes the points of a record without running the check. `bin/lagchar enable_start` runs every enable arc from both starts (after a bus turnaround, as the library is written, and idle) and `tclsh reports/enable_start.tcl -build DIR ...` writes `reports/enable_start.md`. `tclsh reports/body_effect.tcl -build build -run build/test/body_effect` runs the body-effect sweep and writes `reports/body_effect.md`. Results and extracted netlists are cached under `build/cache`, so a second run with nothing changed starts no ngspice or Magic process and writes the same file.

Every input is checked before the build folder is touched, and one run holds a build folder at a time through `BUILD.lock` beside it. An error is one line on stderr with exit status 1, its trace in `build/log/`. A run in which a deck failed writes the cells whose decks all passed and exits with status 1. `doc/method.rst` ("How a run fails") gives the rules.
