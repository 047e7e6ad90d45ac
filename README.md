# tyrmatchcells

tyrmatchcells is a set of Magic Tcl procedures that draw matched layout on SKY130 from a few parameters, together with the read path of a 1.2 V SRAM that is built with them. Its central block is a latch-type sense amplifier. Its offset is low enough that the bitline differential can be reduced, and its layout is regular enough that you can tell how much of that offset the drawing causes.

## Cells

| Cell | Function | Status |
| --- | --- | --- |
| `sense_amp` | Double-tail latch sense amplifier for a bitline pair precharged to VDD | laid out, DRC and LVS clean; open rows in `signoff/pending` |

## Tools

You need the following tools on your path, with the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`):

- Magic, for the layouts
- Netgen, for LVS
- ngspice, for the testbenches
- xschem, for the schematics and testbench netlists
- KLayout, for DRC
- Tcl with tcllib
- the `signoff` command, which judges the built design

The `signoff` command is part of the build machine. The project needs it but does not ship it, and no package provides it.

Debian serves no package of Magic, so `.ci/run` can't install it and stops when it is missing; use the build machine's copy. Debian's `ngspice`, `netgen-lvs` and `xschem` are older than the build machine's copies, which the figures in `doc/` were made with.

## Building and testing

Run both commands from the repository root:

```
make
make test
```

`make` writes the schematic netlists, testbench decks and layouts under `build/`, and `make extract` adds the extracted netlists. `make test` runs the own tests listed in `tests/list.tcl` and then `signoff run signoff/sense_amp.toml`, and ends with a line `N passed, N failed`. Set `JOBS` to change how many own tests run at once (default 4). CI runs `bash .ci/run`, which installs the Debian packages of any missing tool and then runs both commands.

The last line of `signoff run` begins with its verdict. Only `SIGNOFF PASS` means that the design is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, so `make test` passes but the design is not signed off.

## Documents

- `doc/library.md`: the layout procedures, with an example call of each from your own Magic session
- `doc/topology.md`: why the amplifier is a double-tail latch, with the runs that decided it
- `doc/design_review.rst`: the findings of the plan's review and the test or run that covers each
