# Yosys mapping check

Every Liberty file that lagchar writes must be usable by Yosys. `adder_mux.v` is the design we map with it, a 4-bit adder whose 5-bit result `y` is `a + b` when `sel` is high and `a` when it is low. `lib/lagchar/mapping.tcl` first has ABC read the library on its own (`yosys-abc -c "read_lib LIB"`), then maps the design with `synth`, `abc -liberty LIB -script synth/abc.script` and `opt_clean`, and fails when the mapped netlist holds any cell that is not in the library. The written netlist is then proved equal to the RTL with `equiv_make`, `equiv_simple`, `equiv_induct` and `equiv_status -assert`, with every cell's behaviour taken from its Liberty `function`.

The outputs of a run are placed in the folder given to `map_check` (the flow test uses `build/mapping/lib/CORNER` and `build/mapping/left_out/CORNER`).

| file | contents |
|---|---|
| `map.ys`, `map.log` | mapping script and its Yosys log |
| `library.json` | the library as Yosys reads it with `read_liberty -lib`, for the cell names |
| `stat.json` | `stat -json` of the mapped design, for the cell counts |
| `netlist.v` | mapped netlist |
| `equiv.ys`, `equiv.log`, `equiv.txt` | equivalence script, its log and the `equiv_status` verdict |

## Derate path checks

`chain_bus.v` is a written netlist for the late and early path checks of the derate files (`doc/method.rst`, "Ratio and derate files"). It puts four fa_1 on a ripple chain and two ebufn_2 on one bus, driven through A and TE_B, because ABC maps neither cell into the adder and mux. OpenSTA times it and the mapped adder and mux on the paths listed in `sta/paths/`.

## ABC script

`abc.script` holds `strash; dch; map; topo`, one command a line. We do not use the script that Yosys's `abc` pass runs by default, because it crashes ABC with our six cells.

We checked this on the tt library of the build, in a copy where the a21oi_2 B1 tables with 9 slews name a 9x7 template of their own. With no `-script`, Yosys stops on `ERROR: ABC failed with status B`. We kept the ABC folder with `-nocleanup -showtmp` and ran its `abc.script` with `yosys-abc -f`. ABC read the library, warned that the genlib reader "cannot detect the buffer gate", went through `strash`, `&fraig -x`, `scorr`, `dc2`, `dretime` and `&dch -f`, and died with a segmentation fault (exit code 139) in `&nf`. It does the same with fa_1 left out (`read_lib -X sky130_fd_sc_hd__fa_1`). Status B is most likely signal 11 written in hexadecimal, and the buffer warning is not the failure, since ABC prints it on a good run too. With a library whose template defect stops ABC on an assertion, Yosys reports `status 6` (SIGABRT) in the same way.

The script in `abc.script` maps the design and the result is proved equal to the RTL. At tt it gives:

| cell | count |
|---|---|
| sky130_fd_sc_hd__nor2_1 | 27 |
| sky130_fd_sc_hd__clkinv_8 | 18 |
| sky130_fd_sc_hd__a21oi_2 | 3 |
| sky130_fd_sc_hd__mux2i_1 | 2 |

ABC leaves out ebufn_2 because it skips three-state cells, and `map` does not use the two-output fa_1.

## Notes

Yosys converts each Liberty file to a binary SCL copy in `$TMPDIR/yosys-liberty-scl-cache-*`, found by path and reused while it is no older than the file, in whole seconds. A library rewritten at the same path within the same second would be mapped from the old copy, so every Yosys run gets a fresh `TMPDIR`. That folder is a short one under `/tmp` (`/tmp/lagchar-yosys-PID-N`), because with `TERM` unset `yosys-abc` hung when `TMPDIR` was 36 characters or longer.

For the equivalence, the whole library is read with `read_liberty` and without `-ignore_miss_func`, so a cell written without a function stops the check. ebufn_2 is read as a `$tribuf`, which has no SAT model, so a netlist using it would fail rather than pass. fa_1 is read as a module with two outputs and proves like any other cell.
