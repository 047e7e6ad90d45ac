# Topology of the sense amplifier

The sense amplifier is a double-tail latch. It was chosen over a StrongARM latch by a schematic-level comparison
at tt and ff_hot, 40 fixed-seed mismatch samples each, with the offset bench's bisection and decision rule and the
energy bench's SAE charge accounting. The double-tail latch meets the offset row with room at both corners, and
the StrongARM does not. Neither meets the energy row at every corner, and the double-tail latch draws more.
Offset is what the library exists for, so the double-tail latch is laid out, and its energy stands on
`signoff/pending` for the sizing procedure.

## Candidates

Both candidates have the same input pair (nfet_01v8_lvt, 4 fingers of 1.0/0.35 um per device, so a pair sigma of
about 6.5 mV from the kit's 5.456 mV um coefficient) and the same 5 fF output loads. Their netlists are
`benches/topology/double_tail.spice` and `benches/topology/strongarm.spice`.

| Candidate | Circuit |
| --- | --- |
| Double-tail | The input pair on a footer (SAE) discharges two nodes DI and DIB that PMOS switches precharge to VDD while SAE is low. DI and DIB drive two PMOS (the feed pair) that supply the cross-coupled latch, so the side whose node falls first pulls its latch node X or XB up first. NMOS reset switches on SAEB, made by an inverter in the cell, hold X and XB low while SAE is low. Two inverters buffer each latch node, so both outputs are low while SAE is low. |
| StrongARM | Input pair on a footer (SAE), NMOS latch pair with its sources on the input pair's drains, PMOS latch pair, four PMOS reset switches on SAE, one inverter on each latch node. |

The double-tail latch of the plan feeds its latch through a PMOS header on SAEB, with NMOS switches on DI and DIB
holding the latch nodes low. In that form the header and the switches conduct together until DI and DIB have
fallen, and exploratory runs of it (not kept) drew over 100 fJ at tt. Feeding the latch through PMOS on DI and DIB removes that path, and
the reset switches on SAEB take the place of the header's enable. A footer of 0.42/0.35 um keeps the first stage
slow enough to integrate. In an exploratory run (not kept) with a footer of 2/0.15 um the first stage discharged
in about 150 ps and the samples spread by tens of millivolts, because the latch then decided on its own mismatch.

## Results

Runs from the repository root after `make netlists`. The SPICE netlists of the study give no diffusion areas, so junction
capacitance is left out for both candidates alike. Offset is |mean| + 3 sigma of 40 samples and sigma is the
sample's; energy is the mean of both polarities with the SAE charge counted on its rising edge.

| Figure | Corner | Double-tail | StrongARM | Limit |
| --- | --- | --- | --- | --- |
| Offset, sigma (mV) | tt | 25.5, 7.8 | 45.9, 14.6 | 40 |
| Offset, sigma (mV) | ff_hot | 28.9, 8.8 | 56.2, 17.8 | 40 |
| Resolved at +-100 mV | tt, ff_hot | 40 of 40 | 40 of 40 | every sample |
| Energy (fJ) | tt | 91.5 | 68.7 | 80 |
| Energy (fJ) | tt_hot | 108.8 | 83.2 | 80 |
| Energy (fJ) | ff_hot | 150.1 | 110.3 | 80 (held at tt only) |
| SAE charge (fC) | tt | 5.1 | 12.8 | |
| Delay, worst corner (ns) | ss_hot | 0.98 | 0.31 | 1.0 |

Commands, each with `-D schematic=benches/topology/NAME.spice` for NAME `double_tail` or `strongarm`:

    signoff sim signoff/sense_amp.toml offset --schematic --corner tt -j 2 -D schematic=... --out build/topology/NAME_offset_tt
    signoff sim signoff/sense_amp.toml offset --schematic --corner ff_hot -j 2 -D schematic=... --out build/topology/NAME_offset_ff_hot
    signoff sim signoff/sense_amp.toml energy --schematic -j 4 -D schematic=... --out build/topology/NAME_energy
    signoff sim signoff/sense_amp.toml energy --schematic --corner ff_hot -j 1 -D schematic=... --out build/topology/NAME_energy_ff_hot
    signoff sim signoff/sense_amp.toml delay --schematic -j 4 -D schematic=... --out build/topology/NAME_delay

## Why the double-tail latch wins on offset

In the StrongARM the NMOS latch pair sits in series with the input pair and is referred to the input with a gain
near 1, so its mismatch adds almost in full (sigma 14.6 mV against about 6.5 mV from the input pair alone). In the
double-tail latch the first stage integrates the input difference on DI and DIB before the feed pair turns on,
so the latch and feed pairs are divided by that integration gain, and the sample sigma (7.8 mV at tt) is close to
the input pair's own.

## Where the energy goes

An exploratory run (not kept) of an earlier double-tail sizing at tt integrated the current of each PMOS over one
enable cycle. The precharge switches and the feed pair each carried close to 40 % of the charge from VDD, the
output buffers and their loads most of the rest. The precharge part is the two nodes DI and DIB and the input
pair's source node, which the pair charges through its gate capacitance each cycle, so it grows with the input
pair's area. The latch part is large because both latch nodes rise together until the latch regenerates. Both
parts are the sizing procedure's to trade against the offset row.

## After layout

The first layout, with the sizes of the study, ran 1.1 to 3.0 ns from SAE to the output on its extracted netlist,
because the matched rows and their routing add about 100 fF of wiring, 18 fF of it on each latch node. The
amplifier was then resized for speed: a footer of 0.84/0.2 um, feed and PMOS-latch fingers of 0.84 um, and larger
output buffers (`cells/sense_amp/sizes.tcl` holds the sizes). The netlist in `benches/topology/` keeps the sizes
of the study.

`signoff run signoff/sense_amp.toml` on the resized layout gave these figures on the extracted netlist. Rows that
are not met stand in `signoff/pending`.

| Corner | Offset, sigma (mV) | Samples with a figure | offset_layout (mV) | Delay (ns) | Energy (fJ) |
| --- | --- | --- | --- | --- | --- |
| tt | | | -0.52 | 0.97 | 247 |
| tt_cold | 32.5, 10.4 | 37 of 40 | -0.27 | 0.97 | 227 |
| tt_hot | 31.7, 10.0 | 40 of 40 | -0.95 | 0.96 | 291 |
| ss_cold | no figure | 0 of 40 | no figure | 1.49 | |
| ss_hot | no figure | 1 of 40 | no figure | 1.36 | |
| ff_cold | 29.5, 9.4 | 40 of 40 | -0.64 | 0.67 | |
| ff_hot | 38.0, 12.0 | 40 of 40 | -1.50 | 0.69 | |

A footer of 0.84/0.15 um made the amplifier 15 to 42 ps faster at the tt corners but raised the offset at ff_hot
to 41.3 mV, and one of 0.84/0.25 um put the delay at tt 5 ps over the limit, so the footer is 0.84/0.2 um. Both
were measured by a whole `signoff run` on the extracted netlist, and neither is kept.

At the ss corners the latch regenerates too slowly to decide the last bisection steps within the 4 ns window, so
those samples print no offset. The first stage leaves both latch nodes rising together through two PMOS in
series, and at 1.14 V on slow devices the cross-coupled pair near its trip point has little gain. The energy is
about three times the specification's limit, because every internal node swings fully each cycle and the wiring
doubles their capacitance. Both call for another look at the second stage and the layout's tracks, with the
sizing procedure.
