# Column cells

This guide covers two cells of the column, the precharge with its equaliser and the 2:1 column mux. Each cell has
its folder under `cells/` with an xschem schematic and symbol, a sizes file, a layout script and a structure file
for the layout check. The layout scripts draw every device with the `tyrmatchcells` library.

Build and check both cells from the repository root:

    make build/netlist/precharge.spice build/gds/precharge.gds build/benches/precharge.spice
    make build/netlist/column_mux.spice build/gds/column_mux.gds
    signoff run -j 2 doc/column/cells.toml
    LAYOUT_CHECK_CELL=precharge scripts/magic_batch.sh checks/layout_check.tcl
    LAYOUT_CHECK_CELL=column_mux scripts/magic_batch.sh checks/layout_check.tcl

`doc/column/cells.toml` holds both cells to DRC, LVS and PEX, runs the precharge bench and the two mux decks at the
seven corners of `signoff/column.limits.toml` on the extracted netlists, and holds the area of each cell to a row.
Both cells are extracted with wire resistance (`parasitics = "rc"`). Its last run ended with
`SIGNOFF PASS column_cells: 5 passed`, with `precharge.area_um2=59.273` and `column_mux.area_um2=261.73`.

## Precharge

| Port | Direction | Description |
| --- | --- | --- |
| BL, BLB | inout | Bitline pair |
| PRE_B | in | Precharge, active low |
| VDD | supply | 1.2 V rail, also the n-well |

Two PMOS pull BL and BLB to VDD and one PMOS equaliser joins BL to BLB, all with their gates on PRE_B.

| Device | Type | Fingers x W/L (um) |
| --- | --- | --- |
| Precharge of BL and of BLB | pfet_01v8_lvt | 4 x 0.42/0.35 each |
| Equaliser between BL and BLB | pfet_01v8_lvt | 4 x 0.42/0.35 |

The rated precharge phase is 2.73 ns (next section).

### Layout

The cell is 59.3 um² inside one n-tap ring on VDD. The precharge pair is one row in the pattern of `tmc::pair`,
`D AA BBBB AA D`, with A on BL and B on BLB, the drains between two gates of their own device and the dummies wholly
on VDD. `tmc::pair` refuses a pair whose two devices share a gate net, so the script draws the row with `tmc::row`
from the same pattern, diffusions and track order.

The equaliser is split into two rows of two fingers, one on each side of the pair, `BL BLB BL` on the left and
`BLB BL BLB` on the right. Each line then has two end diffusions and one inner diffusion of the equaliser. The track
next to an equaliser's strip lies under the ends of its PRE_B gates, so the left row puts a BL track there and the
right row a BLB track, and the two rows couple BL and BLB to PRE_B alike. Each row's BL and BLB tracks lie level
with the pair's and join them across the gap on straight metal 2 bridges. A first drawing with the equaliser as one
finger of 1.4 um beside the pair, its BL track nearest the gate, ended every corner with a split of 1.8 to 2.2 mV
at a 3 ns phase on its extracted netlist, because PRE_B rising pushed BL up more than BLB.

The ports are labelled on metal 2 on the pair's BL, BLB and PRE_B tracks, and VDD on the ring's metal 1.

### Rated precharge phase

The plan sets the rule. After a write has pulled one line to VSS, the pair must be equal within 5 mV at the end of
the precharge phase at ss_cold, and the rated phase is the shortest phase that passes there, plus 20 %.

The bench `benches/precharge.sch` (deck `build/benches/precharge.spice`, control script
`benches/control/precharge.spice`) loads each line with the bitline of `benches/bitline_load.spice`, which holds
127 off-path cells and the wire, 100 fF in all. Ideal switches hold one line at VSS and the other at VDD until they
open at `t_delay - t_edge`. PRE_B then crosses half supply falling at `t_delay` and rising a phase later, with the
bench's 50 ps edges. Each run ends when PRE_B is back at VDD, and reads the lines there, so the charge that the
devices push onto the lines as they turn off is counted. Every phase is run twice, once with BL written low and
once with BLB written low, and the worse polarity counts.

The bench prints:

| Figure | Meaning |
| --- | --- |
| `precharge_split_mv` | \|V(BL) - V(BLB)\| at the end of the given phase, `t_phase` of the bench (the rated 2.73 ns) |
| `precharge_below_vdd_mv` | VDD minus the lower line at the end of the given phase; negative when both lines end above VDD |
| `precharge_min_ns` | Shortest passing phase, found by bisection between 0.1 ns and 10 ns down to a 2 ps bracket |
| `precharge_rated_ns` | 1.2 x `precharge_min_ns` |

The split at the end of a phase shrinks as the phase grows, because during the phase the lower line always gains on
the higher one. The bisection first checks that 10 ns passes and prints no figure when it does not.

Run it at one corner on the schematic, or at every corner:

    signoff sim doc/column/cells.toml precharge --schematic --corner ss_cold
    signoff sim doc/column/cells.toml precharge --schematic

At ss_cold on the schematic the shortest passing phase is 2.2693 ns, so the rated phase is 1.2 x 2.2693 = 2.723 ns,
stated as 2.73 ns, the next 10 ps step up. The rating covers the precharge cell on this bench. In the column, the
amplifier's side of the mux has no precharge of its own and recovers only through the mux, so at ss_cold and ss_hot a
read right after a write of the opposite bit to another cell of the same column returns the wrong bit with a 2.73 ns
phase.

### Sizing

The pair is at the smallest size that the library draws, four fingers of the kit's 0.42 um minimum width for each
device, so the equaliser sets the phase. `doc/column/precharge_sweep.sh` writes a copy of the cell netlist for each
point, with the widths and finger counts changed, runs the bench on it at ss_cold with
`signoff sim doc/column/cells.toml precharge --schematic --corner ss_cold -D precharge=NETLIST`, and prints the
shortest and the rated phase. `bash doc/column/precharge_sweep.sh` gave:

| Precharge, each | Equaliser | Shortest (ns) | Rated (ns) |
| --- | --- | --- | --- |
| 1 x 1.5/0.35 | 1 x 1.0/0.35 | 2.762 | 3.315 |
| 4 x 0.42/0.35 | 1 x 1.0/0.35 | 2.714 | 3.257 |
| 4 x 0.42/0.35 | 1 x 1.2/0.35 | 2.521 | 3.025 |
| 4 x 0.42/0.35 | 1 x 1.25/0.35 | 2.478 | 2.974 |
| 4 x 0.42/0.35 | 3 x 0.42/0.35 | 2.534 | 3.041 |
| 4 x 0.42/0.35 | 1 x 1.3/0.35 | 2.438 | 2.926 |
| 4 x 0.42/0.35 | 1 x 1.4/0.35 | 2.365 | 2.838 |
| 4 x 0.42/0.35 | 4 x 0.42/0.35 | 2.269 | 2.723 |
| 4 x 0.42/0.35 | 1 x 1.5/0.35 | 2.298 | 2.758 |
| 4 x 0.42/0.35 | 1 x 2.0/0.35 | 2.037 | 2.445 |
| 4 x 0.5/0.35 | 1 x 1.0/0.35 | 2.383 | 2.859 |
| 4 x 0.5/0.35 | 1 x 1.5/0.35 | 2.036 | 2.443 |
| 4 x 0.5/0.35 | 1 x 2.0/0.35 | 1.812 | 2.175 |
| 4 x 0.6/0.35 | 1 x 1.0/0.35 | 2.090 | 2.509 |
| 4 x 0.6/0.35 | 1 x 1.5/0.35 | 1.806 | 2.168 |
| 4 x 0.6/0.35 | 1 x 2.0/0.35 | 1.617 | 1.940 |

The first row holds the sizes of the review probe in the plan, for which this bench needs 2.76 ns where the probe
needed 2.5 ns. This bench loads each line with the kit's off-path cells, counts both polarities and reads the
split after PRE_B has risen.

The chosen equaliser, four fingers of 0.42/0.35 um, rates at 2.73 ns. That leaves room under the amplifier's 3.0 ns
low time for the layout's wiring, which takes the shortest phase at ss_cold from 2.27 ns to 2.60 ns (next section).
Three fingers would rate at 3.04 ns, over the low time. Four fingers are drawn as two rows of two, which give each
line the same diffusions of the equaliser.

### Figures at every corner

On the schematic, from `signoff sim doc/column/cells.toml precharge --schematic`:

| Corner | Split at 2.73 ns (mV) | Lower line below VDD (mV) | Shortest phase (ns) | 1.2 x shortest (ns) |
| --- | --- | --- | --- | --- |
| tt | 0.077 | -30.3 | 1.501 | 1.801 |
| tt_cold | 0.056 | -26.6 | 1.470 | 1.764 |
| tt_hot | 0.115 | -34.8 | 1.519 | 1.823 |
| ss_cold | 0.806 | 8.7 | 2.269 | 2.723 |
| ss_hot | 0.618 | -2.7 | 2.128 | 2.553 |
| ff_cold | 0.059 | -40.1 | 1.044 | 1.253 |
| ff_hot | 0.122 | -49.3 | 1.142 | 1.370 |

On the extracted netlist with wire resistance, from the run logs of `signoff run -j 2 doc/column/cells.toml`
(`build/signoff/column_cells/spec/precharge/CORNER/run.log`):

| Corner | Split at 2.73 ns (mV) | Lower line below VDD (mV) | Shortest phase (ns) | 1.2 x shortest (ns) |
| --- | --- | --- | --- | --- |
| tt | 0.534 | -29.7 | 1.654 | 1.985 |
| tt_cold | 0.529 | -26.6 | 1.621 | 1.946 |
| tt_hot | 0.530 | -33.5 | 1.673 | 2.008 |
| ss_cold | 3.359 | 22.5 | 2.598 | 3.118 |
| ss_hot | 2.014 | 6.7 | 2.388 | 2.865 |
| ff_cold | 0.402 | -43.2 | 1.143 | 1.372 |
| ff_hot | 0.374 | -50.5 | 1.254 | 1.505 |

The extracted cell meets the 5 mV split at the rated 2.73 ns at every corner on this bench, 3.36 mV at ss_cold. It needs 2.60 ns
at ss_cold, 14 % more than the schematic, so most of the 20 % margin goes to the layout's wiring. The lines end up
to 51 mV above VDD at ff_hot, because the channel charge of the three devices goes to the lines as PRE_B turns
them off. The split of 0.37 to 0.53 mV that is left at the tt and ff corners comes from the drawing, since the
schematic leaves under 0.13 mV there.

## Column mux

| Port | Direction | Description |
| --- | --- | --- |
| BL0, BLB0 | inout | Bitline pair of column 0 |
| BL1, BLB1 | inout | Bitline pair of column 1 |
| BL, BLB | inout | Pair of the sense amplifier and the write driver |
| SEL, SEL_B | in | Select: SEL high joins column 1, SEL_B high joins column 0 |
| VDD, VSS | supply | 1.2 V rail, n-well and p-substrate |

Each line of each column reaches its side through a CMOS transmission gate. Column 0's NMOS gates are on SEL_B and
its PMOS gates on SEL, and column 1's the other way round.

| Device | Type | Fingers x W/L (um) |
| --- | --- | --- |
| NMOS of each pass gate, four in the cell | nfet_01v8_lvt | 4 x 0.42/0.15 |
| PMOS of each pass gate, four in the cell | pfet_01v8_lvt | 4 x 0.42/0.35 |

### Layout

The cell is 261.7 um², 14.71 um wide. Each column has one NMOS row and one PMOS row, and each row is the BL and BLB
devices of that column as a matched pair in the pattern that `tmc::pair -split 2` draws,
`D AA D | E BB E | E BB E | D AA D`, with A on the BL path and B on the BLB path. The drains are on the
amplifier's side (BL, BLB) and the sources on the column's lines, and each dummy lies wholly on its piece's
source. As in the precharge, `tmc::pair` refuses the shared gate net, so the rows are drawn with `tmc::row`.

The NMOS rows of column 1 and column 0 sit in a p-tap ring on VSS, and above them the PMOS rows of column 0 and
column 1 in an n-tap ring on VDD. All rows are centred on one axis. The lines rise on metal 3 on a pitch outwards
from the rows' straps, BL, BL0 and BL1 to the left of the axis and BLB, BLB0 and BLB1 at the mirrored places to the
right. SEL leaves its rows' gate tracks to a riser past the left end of the rows and SEL_B past the right end. Both
ends of every row are A pieces, so each select passes the BL-side pieces of the rows alike. Ports are labelled on
metal 3 on the risers and the rails on the rings' metal 1.

### Balance

Two plain decks in `doc/column/` measure the drawing on the extracted netlist. The figures below are from
`signoff run -j 2 doc/column/cells.toml`, and `signoff sim doc/column/cells.toml mux_balance` runs one deck alone.

- `mux_balance.spice` selects column 0 and puts 100 mV across each path. The BL and BLB path currents differ by
  -0.013 % to -0.026 % (19.1 uA at tt). The capacitance at the amplifier's BL is 1.05 % to 1.09 % below BLB's,
  about 25.6 fF each, against 5.3 fF on the schematic
  (`signoff sim doc/column/cells.toml mux_balance --schematic --corner tt`).
- `mux_kick.spice` precharges all lines and leaves them floating (100 fF on each column line, 10 fF on the
  amplifier's side), then moves the select from column 0 to column 1 in 50 ps. V(BL) - V(BLB) moves by 1.17 to
  1.33 mV over the corners, and by 0 on the schematic
  (`signoff sim doc/column/cells.toml mux_kick --schematic --corner tt`).

The capacitance and kick rows are stretch rows of the configuration, so they are printed and gate nothing.

The mux adds about 20 fF of wiring to each line of the amplifier's side and 19 to 22 fF to each column line, from
the long metal 2 tracks of four rows at the minimum spacing (the extracted netlist of that run,
`build/signoff/column_cells/netlists/column_mux.spice`). A select that changes while the lines float leaves about
1.3 mV on the pair, so change it while the precharge is on.
