# tyrmatchcells

tyrmatchcells is a set of Magic Tcl procedures that draw matched layout on SKY130 from a few parameters, together with the read path of a 1.2 V SRAM that is built with them. Its central block is a latch-type sense amplifier. Its offset is low enough that the bitline differential can be reduced, and its layout is regular enough that you can tell how much of that offset the drawing causes.

## Cells

| Cell | Function | Status |
| --- | --- | --- |
| `sense_amp` | StrongARM latch sense amplifier with output-fed keepers, an X-XB equaliser and resets on P and Q, for a bitline pair precharged to VDD | laid out in compact rows, DRC and LVS clean; open rows in `signoff/pending` |
| `precharge` | Bitline precharge with equaliser | laid out, DRC and LVS clean |
| `column_mux` | 2:1 column mux | laid out, DRC and LVS clean |
| `write_driver` | NMOS write driver for a pair of columns | laid out, DRC and LVS clean |
| `bitcell` | 6T bitcell under the kit's logic rules | laid out, DRC and LVS clean; the 8x8 pattern test is not built yet |

Each layout procedure also has example cells in `examples/`, which `make` builds with their SPICE schematics and `signoff/library.toml` signs off. The area of each example cell is a row of that configuration, so its figures give you the footprint of each primitive.

## Tools

You need the following tools on your path, and `PDK_ROOT` set to the folder that holds `sky130A`. Both `make` and `.ci/run` stop with a message when `PDK_ROOT` is unset or holds no `sky130A`.

- Magic, for the layouts
- Netgen, for LVS
- ngspice, for the testbenches
- xschem, for the schematics and testbench netlists
- KLayout, for DRC
- Tcl
- git, which signoff uses to list the project's files
- the `signoff` command, which judges the built design

The `signoff` command is part of the build machine. The project needs it but does not ship it, and no package provides it.

Debian serves no package of Magic, so `.ci/run` can't install it and stops when it is missing; use the build machine's copy. Debian's `ngspice`, `netgen-lvs` and `xschem` are older than the build machine's copies, which the figures in `doc/` were made with.

## Building and testing

Run both commands from the repository root:

```
make
make test
```

`make` writes the schematic netlists, testbench decks and layouts under `build/`, and `make extract` adds the extracted netlists. `make test` runs the project's tests listed in `tests/list.tcl`, then `tclsh sizing/derive.tcl --check`, which derives the amplifier's pair sizes again and fails when they differ from `cells/sense_amp/sizes.tcl`, then `make check-layout`, which checks the matched rows and guard rings of every built cell against its `structure.tcl` (all but the bitcell, which has no matched row or ring), then `tclsh checks/offset_agreement.tcl`, which measures the offset of ten samples at tt_cold and ten at ss_hot of the extracted netlist with the ramped-input bench (`benches/offset_ramp.sch`) and with the bisection, and fails where a pair differs by more than 1 mV plus 5 % unless the sample is listed as a miss in `signoff/pending`, then `tclsh checks/wiring.tcl`, which prints the wiring and junction capacitance of every internal node of the amplifier's extracted netlist and fails where a node is over its budget in `checks/wiring.toml` unless the node is listed as a miss, then `signoff run` on `signoff/library.toml`, `signoff/sense_amp.toml` and `signoff/column.toml`, and ends with a line `N passed, N failed` that counts each test and each signoff run. `JOBS` sets how many tests run at once and the `-j` of the sizing check, the agreement check and each signoff run, and defaults to the number of cores. Each test runs one simulation at a time, and the sizing check, the agreement check and the signoff runs run alone, so `make test` never runs more than `JOBS` simulations at once. CI runs `bash .ci/run`, which installs the Debian packages of any missing tool, then runs both commands and prints `signoff/pending`.

On the 8-core build machine, with the default `JOBS` of 8, `.ci/run` on a clean clone of main at d9ce370 took 1253 s: 9 s in `make`, about 1 s for the extraction and 26 s for the project's tests, 65 s for the sizing check, 9 s for `make check-layout`, 112 s for the agreement check, 1 s for the wiring check, 5 s for `signoff run signoff/library.toml`, 1005 s for `signoff run signoff/sense_amp.toml` and 19 s for `signoff run signoff/column.toml`. The sense amplifier's rows took 471 s of its run, most of it the offset rows on a first read and on a read that follows a read, and its planted faults 533 s, because they run the offset row again on a clean copy and under `narrow_input`. CI was not run on a 2-core machine. Nearly all of the time is simulation that shares the cores, so on 2 cores it would grow towards four times as long, near the 120 minutes that CI allows.

The last line of `signoff run` begins with its verdict. Only `SIGNOFF PASS` means that the design is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, so `make test` passes but the design is not signed off.

Each signoff run leaves its figures in `build/signoff/NAME/report.json` (the verdict, every figure and every check with its items) and a table of the specification rows with their values in `build/signoff/NAME/spec/table.md`, beside `spec/values.csv` in the same folder.

## Documents

- `doc/library.md`: the layout procedures, with an example call of each from your own Magic session
- `doc/topology.md`: the schematic study of StrongARM candidates that chose the amplifier, its figures at the sizes of the sizing procedure and on the extracted netlist, and the first study that chose the double-tail latch, with the runs behind each figure
- `doc/layout/`: a picture of the amplifier's layout, made from the built GDS by `make picture`
- `doc/column.md`: the precharge, column mux, write driver and bitcell, and how the rated precharge phase was found
- `doc/sizing.md`: the Pelgrom sizing procedure, its result for the amplifier, and the predicted against the measured sigma
- `doc/design_review.rst`: the findings of the plan's review and the test or run that covers each
