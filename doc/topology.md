# Topology of the sense amplifier

The amplifier to be laid out next is a StrongARM latch with output-fed keepers and an X-XB equaliser on SAE. At
schematic level, with diffusion areas and the full wiring budget of the plan, it meets the design targets for
offset, delay, back-to-back reads and history at every corner. It does not meet the 72 fJ energy target at tt or
tt_hot, nor the specification's 80 fJ at tt_hot. No candidate of this study met both the energy and the offset
targets, and the attempts below record the trade-off between them. The cell in `cells/sense_amp/` is this circuit
with a PMOS reset on each of P and Q and the sizes of section Sized for layout, laid out in compact rows of the
layout library. Its extracted netlist meets the offset rows, on the first read and on a read that follows a read,
the delay, back-to-back, history and area rows and the offset target without mismatch. It misses resolution by
SAE + 1 ns in five samples at ss_hot and the energy row, and its layout carries 31.9 fF of wiring against the 24 fF
budget (sections Sized for layout and Layout).

## Chosen circuit

Candidate `eq_in5x025_ft105_pl1`, netlist `doc/topology/eq_in5x025_ft105_pl1.spice`.

| Device | Type | Fingers x W/L (um) |
| --- | --- | --- |
| Input pair, gates on BL and BLB, sources on TAIL | nfet_01v8_lvt | 5 x 1.0/0.25 each |
| Footer, gate on SAE | nfet_01v8_lvt | 1 x 1.05/0.15 |
| NMOS latch, sources on P and Q | nfet_01v8_lvt | 8 x 0.42/0.15 each |
| PMOS latch | pfet_01v8_lvt | 1 x 0.42/0.35 each |
| Reset of each latch node, gate on SAE | pfet_01v8_lvt | 1 x 0.42/0.35 each |
| X-XB equaliser, gate on SAE | pfet_01v8_lvt | 1 x 0.42/0.35 |
| Keeper of each latch node, gate on that node's own output | pfet_01v8_lvt | 1 x 0.42/1.0 each |
| Output inverters | nfet / pfet_01v8_lvt | 0.42/0.15 and 0.84/0.35 |

The netlist carries the wiring of the budget: 4 fF on X and XB, 3 fF on P, Q and TAIL, 2 fF on OUT, OUTB and
SAE, and 0.5 fF between X and XB (24.5 fF in all). P, Q and TAIL have no reset switch.

Figures of `tclsh doc/topology/run.tcl eq_in5x025_ft105_pl1 6`, read with `tclsh doc/topology/summary.tcl
eq_in5x025_ft105_pl1`. Offset is |mean| + 3 sigma of 40 samples, sigma with n - 1, and every sample gave a
figure. Energy is the steady-state figure at the rated cycle (SAE high 1.5 ns, low 3.0 ns).

| Corner | Offset (mV) | Sigma (mV) | resolved_100mv, least of 40 | Delay (ns) | back_to_back_ok | history_mv | Energy (fJ) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 30.0 | 9.97 | 1 | 0.464 | 1 | 0.06 | 77.5 |
| tt_cold | 29.8 | 9.90 | 1 | 0.427 | 1 | 0.06 | 72.6 |
| tt_hot | 31.0 | 10.27 | 1 | 0.493 | 1 | 0.06 | 88.0 |
| ss_cold | 30.4 | 10.07 | 1 | 0.631 | 1 | 0.12 | |
| ss_hot | 31.9 | 10.52 | 1 | 0.689 | 1 | 0.24 | |
| ff_cold | 29.7 | 9.86 | 1 | 0.313 | 1 | 0.06 | |
| ff_hot | 30.9 | 10.25 | 1 | 0.369 | 1 | 0.06 | |
| Design target | 33 | | | 0.9 | 1 | 1 | 72 |

The history figures are multiples of the bisection's 61 uV step. A footer of 1.05/0.15 um rather than a smaller
one is what keeps the first read from the DC state resolved by SAE + 1 ns at ss_hot (attempt 6).

## Running the study

Run these from the repository root after `make netlists`:

    tclsh doc/topology/make_candidates.tcl            # writes doc/topology/NAME.spice for every candidate
    tclsh doc/topology/make_energy_deck.tcl           # writes build/topology/energy.spice
    tclsh doc/topology/run.tcl NAME [JOBS] [screen]   # runs the benches on doc/topology/NAME.spice
    tclsh doc/topology/summary.tcl NAME               # prints the figures per corner
    tclsh doc/topology/referral.tcl NAME CORNER       # referral gain of each pair and the sigma they predict
    bash doc/topology/scan.sh SCAN [JOBS]             # one of the sweeps s, t, u, y
    tclsh doc/topology/energy_split.tcl RUN CORNER    # energy by node of a finished energy_study run

`run.tcl` calls `signoff sim doc/topology/study.toml BENCH --schematic -D schematic=doc/topology/NAME.spice --corner
CORNER`, with `--samples 40` for the offset bench, at all seven corners for offset, delay and back_to_back and at
the three tt corners for energy. The `screen` form runs energy_study at tt_hot, back_to_back at tt_hot, ss_cold
and ss_hot, and delay at ss_cold and ss_hot. `doc/topology/study.toml` includes `signoff/sense_amp.toml` and
adds the bench `energy_study`: the energy bench of `build/benches/energy.spice` with the StrongARM's nets (P, Q,
TAIL, X, XB and both outputs) in its 10 mV drift check. The study was run while the bench's own list still named
the double-tail nets, and that list now names the same nets.
The netlists are typed out by `make_candidates.tcl` from its table of changes to the starting point. A scan point
is written to `build/topology/scan/` with `make_candidates.tcl --scan NAME CHANGES` and not kept.

The referral gain of a device is the offset shift, with no mismatch, when 10 mV is put in series with its gate,
divided by 10 mV. The predicted sigma is the root sum of squares of gain times the kit's pair sigma,
sqrt(2) x 5.456 mV um / sqrt(W L) for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt, over the input pair, both
latch pairs, the keepers, the resets and the output inverters.

## Starting point

Candidate `sa_keeper` is the StrongARM with keepers of the plan. `run.tcl sa_keeper 4` gave:

| Corner | Offset (mV) | Sigma (mV) | Delay (ns) | back_to_back_ok | history_mv | Energy (fJ) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 34.0 | 11.06 | 0.441 | 1 | 1.65 | 80.5 |
| tt_cold | 33.6 | 10.91 | 0.393 | 1 | 2.56 | 75.3 |
| tt_hot | 35.8 | 11.62 | 0.488 | 1 | 4.76 | 92.0 |
| ss_cold | 34.8 | 11.24 | 0.564 | 0 | 189.88 | |
| ss_hot | 36.8 | 11.89 | 0.659 | 0 | no figure | |
| ff_cold | 33.4 | 10.88 | 0.296 | 1 | 0.98 | |
| ff_hot | 36.1 | 11.73 | 0.379 | 1 | 3.85 | |

This reproduces the plan's 36.8 mV at ss_hot (36.845 against the study's 36.8) and its delays, and gives 80.5 fJ
at tt and 92.0 fJ at tt_hot in steady state at the rated cycle against the study's single-cycle 80.4 and 91.6 fJ.
At SAE high 2 ns and low 4 ns (`make_energy_deck.tcl 2 4`, then `-D timing=_2x4`) it draws 94.3 fJ at tt_hot
against the stand-in's 86.9 fJ. The stand-in's netlist is not in the repository, so that difference was not traced.
At ss_hot one step of the history search stayed undecided, so that bench printed no `history_mv`.

## Single changes

Each row changes one thing of `sa_keeper`. Figures are from `run.tcl NAME 1 screen`.

| Candidate | Change | Energy tt_hot (fJ) | back_to_back_ok tt_hot, ss_cold, ss_hot | history_mv tt_hot, ss_cold, ss_hot | Delay ss_cold, ss_hot (ns) |
| --- | --- | --- | --- | --- | --- |
| sa_keeper | none | 92.0 | 1, 0, 0 | 4.76, 189.9, none | 0.564, 0.659 |
| equaliser | X-XB equaliser 0.42/0.35 on SAE | 94.9 | 1, 1, 1 | 0.06, 0.12, 0.24 | 0.557, 0.652 |
| both_equalisers | X-XB and P-Q equalisers | 96.5 | 1, 1, 1 | 0.06, 0.12, 0.12 | 0.562, 0.664 |
| pq_equaliser | P-Q equaliser only | 93.0 | 1, 0, 0 | 20.2, 194.8, none | 0.568, 0.671 |
| reset_084 | reset 0.84/0.35 | 95.7 | 1, 1, 1 | 0.43, 0.67, none | 0.558, 0.653 |
| equaliser_reset_084 | equaliser and reset 0.84/0.35 | 98.2 | 1, 1, 1 | 0.06, 0.06, 0.06 | 0.554, 0.648 |
| footer_084 | footer 0.84/0.2 | 90.1 | 1, 0, 0 | 2.87, 175.4, none | 0.709, 0.830 |
| footer_042 | footer 0.42/0.2 | 84.6 | 0, 0, 0 | 2.75, none, none | 1.206, 1.432 |
| footer_042_035 | footer 0.42/0.35 | 77.8 | 0, 0, 0 | none, none, none | 1.413, 1.809 |
| inverter_042 | output PMOS 0.42/0.35 | 87.2 | 0, 0, 0 | 1.34, none, none | 0.882, 0.969 |
| keeper_050 | keeper 0.42/0.5 | 91.6 | 1, 0, 0 | 3.91, 155.6, none | 0.558, 0.649 |
| nlatch_030 | NMOS latch 8 x 0.42/0.30 | 98.1 | 1, 0, 0 | 19.5, none, none | 0.606, 0.706 |
| nlatch_4x030 | NMOS latch 4 x 0.42/0.30 | 91.4 | 1, 0, 0 | 2.69, none, none | 0.595, 0.721 |

Only an equaliser across X and XB, or a larger reset, clears the back-to-back reads at ss. The equaliser brings
the previous winner's latch node up by sharing the loser's charge, so both nodes start the reset together, and it
costs 2.9 fJ at tt_hot (its SAE gate and its junctions). A P-Q equaliser alone made the history worse at tt_hot
(20.2 mV), which this study did not trace. A smaller footer saves energy but slows every read, and with 0.42 um
no back-to-back read was correct at any of the three corners.

## Attempts on energy against offset

The targets pull against each other through the input pair and the NMOS latch. About 31 % of the energy at tt_hot
goes into P and Q (mostly the input pair's channel, which the pair recharges to about 0.67 V each cycle through
the NMOS latch), and a third into the latch nodes, where the NMOS latch gates are the largest device load. The
NMOS latch is referred to the input with a gain of 0.42 to 0.74 and, at 8 x 0.42/0.15 um, is the second source
of offset after the input pair. Each attempt is one or more sweeps from `scan.sh` or single candidates, ranked by
the energy at tt_hot and the sigma predicted at ss_hot. The Monte Carlo sigma of the chosen circuit was 15 to 20 %
above the predicted one at every corner (next section), so a predicted sigma near 9 mV was needed for 33 mV.

1. Starting point, `sa_keeper`: 92.0 fJ, 36.8 mV at ss_hot, back-to-back reads fail at ss.
2. X-XB equaliser, `equaliser`: 94.9 fJ, predicted sigma 9.56 mV at ss_hot, every back-to-back read correct at
   tt_hot, ss_cold and ss_hot. The NMOS latch gain at ss_hot fell from 0.735 to 0.644 with it.
3. Sweep `s` (input fingers 3, 4, 6 by 1.0 um at L 0.15, 0.18, 0.25; NMOS latch 6, 8, 12 fingers; with the
   equaliser). A shorter input L lowers energy and also the NMOS latch gain (0.55 at L 0.25 against 0.64 at
   0.35), so `s_i4_0.25_n8` gave 89.9 fJ at 9.79 mV predicted. Below 88 fJ the predicted sigma was 10.6 mV or more.
4. Sweep `t` (footer 0.84/0.2, output PMOS 0.84/0.35). The slower footer lowered the NMOS latch gain to 0.46 to
   0.55, and `t_i4_0.25_n8` gave 85.4 fJ at 9.43 mV, with delay at ss_hot 0.84 ns.
5. Sweep `u` (one PMOS latch finger, footer 0.84 or 0.63 um). One PMOS latch finger saved 1.7 fJ with no effect
   on offset (its gain is below 0.02). The 0.63 um footer put delay at ss_hot near 1 ns. Three points were run in
   full: `eq_in4x025_ft084_pl1` (83.7 fJ, 33.5 mV at ss_hot), `eq_in5x018_ft084_pl1` (83.6 fJ, 33.5 mV) and
   `eq_in5x025_ft084_pl1` (87.7 fJ, 31.0 mV). All three failed resolved_100mv and back_to_back at ss_hot, and the
   third also at ss_cold: the first read from the DC state, where P, Q and TAIL start higher than in steady state,
   was not above 0.9 VDD by SAE + 1 ns (split 872 mV at ss_hot).
6. Footer sizes on the third of these (`run.tcl NAME 1 screen` on scan points `w_*` and `x_*`, not kept). A
   1.05/0.15 um footer was the smallest that kept every read correct at ss_hot (87.97 fJ, delay 0.689 ns); 0.84/0.15
   failed there at 87.2 fJ. This is the chosen circuit, run in full above.
7. Sweep `y` (wide, short input devices with that footer). `y_i6_n8` (6 x 1.0/0.15) gave 84.9 fJ at 9.77 mV
   predicted. Run in full as `eq_in6x015_ft105_pl1`, it drew 74.7, 69.9 and 84.9 fJ at tt, tt_cold and tt_hot but
   its offset was 35.6 mV at tt_hot, 34.5 at ss_hot and 38.3 at ff_hot, over the 33 mV target.

The best figures reached are therefore 88.0 fJ at tt_hot with 31.9 mV at ss_hot (attempt 6), and 84.9 fJ with
34.5 mV (attempt 7). Across the sweeps, each millivolt of predicted sigma at ss_hot is worth about 4 to 6 fJ at
tt_hot near 9 mV. The wiring is the rest of the gap: the chosen circuit without its wiring capacitors
(`make_candidates.tcl --scan final_nowire` with its changes and `wiring none`) draws 58.9, 54.5 and 68.2 fJ at tt,
tt_cold and tt_hot, so the 24.5 fF of the budget costs 19.8 fJ at tt_hot (0.81 fJ per fF). Reaching 72 fJ at
tt_hot with the chosen devices would need the wiring held to about 5 fF, which a compact layout of this cell cannot
give. The energy row therefore stays in `signoff/pending` for the next layout.

A scan point with 10 NMOS latch fingers of 0.42 um stopped ngspice ("could not find a valid modelname" for
W = 4.2, nf = 10), so sweep `t` has only 8 fingers.

## Offset against prediction

`referral.tcl eq_in5x025_ft105_pl1 CORNER` gave these gains and predicted sigmas. The input pair's gain is 0.998
at every corner, where a hand calculation gives exactly 1, since the 10 mV source in series with its gate is
the input itself. The bisection step is 61 uV, so the gains are within 0.01.

| Corner | NMOS latch gain | Predicted sigma (mV) | Monte Carlo sigma (mV) | Ratio |
| --- | --- | --- | --- | --- |
| tt | 0.443 | 8.42 | 9.97 | 1.18 |
| tt_cold | 0.424 | 8.31 | 9.90 | 1.19 |
| tt_hot | 0.504 | 8.81 | 10.27 | 1.17 |
| ss_cold | 0.430 | 8.35 | 10.07 | 1.21 |
| ss_hot | 0.516 | 8.91 | 10.52 | 1.18 |
| ff_cold | 0.430 | 8.35 | 9.86 | 1.18 |
| ff_hot | 0.522 | 8.94 | 10.25 | 1.15 |

The other pairs' gains are below 0.02. Every corner uses the same 40 seeds, so the ratios move together, and a
draw whose sample spread runs high would explain a common ratio near 1.18. This study did not separate that from
what the linear referral leaves out, such as the interaction of the two pairs. The sizing procedure measures the
coefficients and the gains again for its own prediction.

## Energy by node

`energy_split.tcl build/topology/eq_in5x025_ft105_pl1/energy_study/tt_hot tt_hot` feeds each PMOS group from its
own supply and puts ammeters on the sources of the NMOS latch and of the input pair, then runs the bench's last
cycle at +100 mV. Its total, 87.98 fJ, equals the bench's figure for that polarity.

| Part | Energy (fJ) | Share | What charges it |
| --- | --- | --- | --- |
| SAE input | 9.4 | 11 % | gates of the footer, both resets and the equaliser, and 2 fF of wiring |
| P and Q | 27.2 | 31 % | NMOS latch current into P and Q while SAE is low, recharging them from 0 to 0.67 V |
| TAIL | 3.8 | 4 % | input pair current into TAIL while SAE is low |
| Latch nodes X and XB | 28.9 | 33 % | the resets, PMOS latch, keepers and equaliser, less what went on into P, Q and TAIL |
| Outputs | 18.7 | 21 % | the output inverters' PMOS |

The outputs are compared with a hand calculation. With +100 mV input OUT rises from 0 to VDD once per cycle and OUTB stays low, so
the inverters draw about C_OUT VDD^2. C_OUT is the 5 fF bench load, 2 fF of wiring, the keeper's gate
(0.42 x 1.0 um at 8.16 fF/um^2 from the pfet_01v8_lvt's toxe of 4.23 nm, 3.43 fF), the two inverter drains at
zero bias (0.19 + 0.21 fF for the PMOS from cjs and cjsws, 0.15 + 0.05 fF for the NMOS) and the inverters'
gate-drain overlap counted twice (0.24 fF), 11.27 fF in all. C V^2 at 1.2 V is 16.2 fJ against the 18.7 fJ
measured. The 2.5 fJ left over is current through the inverters while X rises slowly under the reset, less the
keeper's gate capacitance while it is off, both of which the hand figure leaves out.

## Sized for layout

The cell adds a PMOS reset of 0.42/0.35 um from VDD to each of P and Q, gate on SAE. Without it P and Q recharge only
through the NMOS latch while SAE is low, so one rated cycle after a read they are still well below their DC level
when SAE rises, the NMOS latch conducts from the start of the evaluation and its mismatch weighs more. With the
resets every read at the rated cycle starts with P and Q at VDD, whatever the read before it.

The input pair must then pull P and Q down from VDD before the latch acts, which slows the evaluation. The footer
and the output PMOS are therefore larger than in the chosen circuit, so that reads at ss resolve within SAE + 1 ns.
The PMOS latch, the resets of X and XB and the equaliser are 0.84 um wide and the keepers 0.35 um long, so that near
the trip point at ss_hot the losing latch node climbs back in time and every step of the offset search decides
within its 4 ns window.

| Device | Type | Fingers x W/L (um) |
| --- | --- | --- |
| Input pair, gates on BL and BLB, sources on TAIL | nfet_01v8_lvt | 4 x 1.150/0.25 each |
| Footer, gate on SAE | nfet_01v8_lvt | 2 x 0.63/0.15 |
| NMOS latch, sources on P and Q | nfet_01v8_lvt | 4 x 1.045/0.15 each |
| PMOS latch | pfet_01v8_lvt | 1 x 0.84/0.35 each |
| Reset of each latch node, gate on SAE | pfet_01v8_lvt | 1 x 0.84/0.35 each |
| X-XB equaliser, gate on SAE | pfet_01v8_lvt | 1 x 0.84/0.35 |
| Reset of P and of Q, gate on SAE | pfet_01v8_lvt | 1 x 0.42/0.35 each |
| Keeper of each latch node, gate on that node's own output | pfet_01v8_lvt | 1 x 0.42/0.35 each |
| Output inverters | nfet / pfet_01v8_lvt | 0.42/0.15 and 1.26/0.35 |

The sizing procedure (Sizing the matched pairs) sizes the input pair and the NMOS latch to the 33 mV design target,
each device two two-finger units in the ABBA order of the layout library, and every other size is kept. The
schematic lists the dummies of both pairs, whose gates are on VSS and whose diffusions are on TAIL, P and Q
(2 x 1.150/0.25 um on TAIL, 4 x 1.045/0.15 um each on P and on Q), because the sign-off LVS keeps such a dummy as a
device. The NMOS latch gain is 0.43 to 0.54.

`tclsh sizing/derive.tcl --jobs 8` predicted a sigma of 8.32 to 8.93 mV and gave 95.1, 90.1 and 105.8 fJ at tt,
tt_cold and tt_hot on the sized schematic. The schematic `cells/sense_amp/sense_amp.sch` has no wiring capacitors.
Its figures come from these runs, one for each corner (energy only at tt, tt_cold and tt_hot), read with `tclsh
doc/topology/summary.tcl schematic build/schematic_figures` but for energy, which that script reads from the study's
`energy_study` bench and which is taken from each energy run's log:

    signoff sim signoff/sense_amp.toml offset --schematic -j 8 --corner CORNER --samples 40 --out build/schematic_figures/offset/CORNER
    signoff sim signoff/sense_amp.toml delay --schematic -j 8 --corner CORNER --out build/schematic_figures/delay/CORNER
    signoff sim signoff/sense_amp.toml back_to_back --schematic -j 8 --corner CORNER --out build/schematic_figures/back_to_back/CORNER
    signoff sim signoff/sense_amp.toml energy --schematic -j 8 --corner CORNER --out build/schematic_figures/energy/CORNER

| Corner | Offset (mV) | Sigma (mV) | resolved_100mv, least of 40 | Delay (ns) | back_to_back_ok | history_mv | Energy (fJ) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 25.2 | 7.81 | 1 | 0.378 | 1 | 0.06 | 95.1 |
| tt_cold | 25.0 | 7.73 | 1 | 0.359 | 1 | 0.06 | 90.1 |
| tt_hot | 25.7 | 7.99 | 1 | 0.396 | 1 | 0.06 | 105.7 |
| ss_cold | 25.3 | 7.79 | 1 | 0.558 | 1 | 0.06 | |
| ss_hot | 25.9 | 8.02 | 1 | 0.584 | 1 | 0.06 | |
| ff_cold | 24.8 | 7.68 | 1 | 0.251 | 1 | 0.06 | |
| ff_hot | 25.8 | 8.02 | 1 | 0.285 | 1 | 0.06 | |
| Design target | 33 | | | 0.9 | 1 | 1 | 72 |

Every sample gave an offset. Without wiring the Monte Carlo sigma is 0.90 to 0.94 times the procedure's prediction,
against 1.15 to 1.21 times in the study's runs with the wiring capacitors. This study did not trace the difference.

## Layout

`cells/sense_amp/layout.tcl` draws the circuit in compact rows, every diffusion contacted only at its own bar
(picture in `doc/layout/sense_amp.png`). The footer, the input pair and the NMOS latch pair split at every unit
(`DAAD|DBBD|DBBD|DAAD`) stack in a p-tap ring. The input pair is its own mirror image: BL and P lie above the middle
of its strip and BLB and Q below it. Each latch node is one bar of the NMOS latch row, X above it and XB below it,
so the row needs no cross-coupling wire. One PMOS strip holds the resets of X and XB, the PMOS latch and the
equaliser (`X R VDD A X E XB B VDD R XB`) between the two PMOS output inverters, in an n-tap ring. Over the strip
stand the two keepers, one row each on either side of the axis, and over each PMOS inverter the reset of P or of Q.
P and Q each climb from the NMOS latch to their reset on a metal 3 riser, with metal 2 jogs of the same length at
the bottom, and SAE reaches the gates of both resets over the top of the n-tap ring on metal 2. The NMOS output
inverters stand outside both rings, beside the n-well and next to the PMOS inverters, each tied to the top of the
p-tap ring. The cell is 10.70 x 13.29 um, 142.2 um2.

Every figure is measured with 5 fF on each output and SAE from an ideal source with 50 ps edges; a heavier output
load or a slower SAE edge gives a longer delay.

Figures of `signoff run -j 8 signoff/sense_amp.toml` at 44911cf on the extracted netlist (offset |mean| + 3 sigma
of 40 samples, every sample decided; the offset after a read is the larger of rows `offset_in_use_after_pos` and
`offset_in_use_after_neg`; resolved_100mv counts the samples that resolve):

| Corner | Offset (mV) | Sigma (mV) | Offset after a read (mV) | resolved_100mv | split_100mv_mv | Delay (ns) | back_to_back_ok | history_mv | Energy (fJ) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | | | | | | 0.482 | 1 | 0.37 | 135.3 |
| tt_cold | 25.8 | 8.50 | 25.4 | 40 of 40 | 1200 | 0.457 | 1 | 0.24 | 129.9 |
| tt_hot | 26.8 | 8.85 | 26.5 | 40 of 40 | 1195 to 1196 | 0.509 | 1 | 0.37 | 146.3 |
| ss_cold | 26.9 | 8.66 | 26.6 | 40 of 40 | 1032 to 1111 | 0.762 | 1 | 0.24 | |
| ss_hot | 27.4 | 8.93 | 26.9 | 35 of 40 | 971 to 1060 | 0.791 | 1 | 0.31 | |
| ff_cold | 25.6 | 8.43 | 25.7 | 40 of 40 | 1260 | 0.305 | 1 | 0.31 | |
| ff_hot | 26.9 | 8.86 | 27.1 | 40 of 40 | 1255 to 1258 | 0.352 | 1 | 0.37 | |
| Specification | 40 | | 40 | every sample | | 1.0 | 1 | 1 | 80 |

A sample resolves when, 1 ns after SAE, the winning output is above 0.9 VDD and the losing one below 0.1 VDD; the
five samples at ss_hot that fail have splits of 971 to 1022 mV. The offset without mismatch (row `offset_layout`)
is -0.52 to 0.82 mV on the first read from the DC state, largest in magnitude at ff_hot; a read that follows another
read moves it by the history figure of the table. Kickback is 9.2 to 13.5 mV. Against the schematic of the
previous section, the layout keeps the offset, delay, back-to-back and history rows and loses resolution by SAE + 1
ns in five samples at ss_hot and about 40 fJ of energy.

The wiring is what the layout adds. `tclsh checks/wiring.tcl` on the extracted netlist gives 31.9 fF in all, of
which 7.5 fF lies between VDD and VSS, mostly the n-well's 44.1 um2 and the n-tap ring. By node:

| Node | Wiring (fF) | Junction (fF) | Budget (fF) |
| --- | --- | --- | --- |
| X | 5.81 | 1.98 | 4 |
| XB | 5.42 | 1.98 | 4 |
| P | 4.66 | 8.20 | 3 |
| Q | 4.33 | 8.20 | 3 |
| TAIL | 2.19 | 6.58 | 3 |

The dummies and end diffusions of the split NMOS latch and the drain of the reset put 8.2 fF of junction on each of
P and Q, where the chosen circuit's netlist had about 1.5 fF. The hand comparison of `tests/test_wiring_hand.tcl`
gives 3.40 fF for P from its drawn shapes and the kit's capacitance table (2.14 fF of it side-wall coupling) against
4.66 fF extracted.

These attempts were made on the wiring, each measured with `signoff extract` and `checks/wiring.tcl`. Attempts 1 to 5
were made at the first derived sizes (4 x 1.190/0.25 and 4 x 1.155/0.15 um), attempt 6 on the NMOS latch row alone,
and attempts 7 to 16 on 2026-12-25 on the whole cell, starting from 32.5 fF.

1. First compact layout, NMOS latch split once (`DAAD|DBBBBD|DAAD`), two PMOS tiers: 31.6 fF in all, X 6.9, XB 6.9,
   P 4.2, Q 3.5 fF, 120 um2. P carried 8.7 fF of junction against 6.4 fF on Q, a systematic offset source, so the
   latch pair was split at every unit.
2. Split at every unit: 33.1 fF, 143.5 um2 before the sizes settled.
3. One PMOS strip with the output inverters in it and the keepers beside it: 34.9 fF; the wider n-well added
   1.4 fF between VDD and VSS.
4. The NMOS latch's long connections on metal 2 lines instead of metal 1 bars, tried on the row alone: X in the row
   fell from 3.43 to 2.79 fF and XB from 2.83 to 2.76 fF, at the cost of metal 3 crossings between the lines.
5. Long bars placed below the strips, where they cross no contact of another net: 33.0 fF, 147.8 um2.
6. More space between bars (0.28 um), tried on the NMOS latch row alone: X in the row fell from 3.43 to 3.10 fF.
7. The NMOS output inverters moved out of the p-tap ring to beside the n-well, next to the PMOS inverters, so that
   each output takes a short metal 3 hop instead of the cell's height: 32.5 to 30.8 fF. Taking the outputs' metal
   3 out altogether had shown 2.9 fF on them.
8. Every diffusion contacted only at its bar (`-columns short`): 30.8 to 28.7 fF, the NMOS latch row alone 6.72 to
   5.90 fF. Kept.
9. Metal 1 of the n-tap ring on its top and bottom sides only: 0.24 fF less, with metal 1 spacing errors where the
   PMOS inverters' rails were tied to the top side. Dropped.
10. The PMOS output inverters beside the strip and the keepers above it: 28.7 to 29.0 fF, X 6.85 to 6.71 fF, 135.5
    um2. Kept for the latch nodes and the area once attempt 11 was in: with it this floorplan gives 28.1 fF, X 5.53
    and XB 5.15 fF, against 27.8 fF, X 5.68 and XB 5.30 fF for the floorplan of attempt 8.
11. Each latch node of the NMOS latch as one bar (`-below XB -join {X XB}`): 29.0 to 28.1 fF, X 6.71 to 5.53 fF. The
    offset without mismatch rose to 4.6 mV at ff_hot, because the input pair's P bar lay next to its BL bar while Q
    lay further from BLB, which the previous NMOS latch had balanced by chance with its Q bars below the row.
12. The input pair as its own mirror image (`-below BLB -sdbottom Q`): the offset without mismatch -0.76 to 0.27 mV
    at the seven corners, 28.3 fF. Other orders of the input pair's bars gave 2.1 to 3.4 mV in magnitude at ff_hot (Q above P:
    -3.4; TAIL nearest the gates: -2.1 and 2.6; BLB below with Q two levels down: 2.2). Kept.
13. The keepers turned over, gates towards the strip: 28.06 to 27.96 fF, but X and XB up 0.1 fF each. Dropped.
14. One keeper over each PMOS inverter: the n-well grew, with LVS and DRC errors left. Dropped.
15. The PMOS strip drawn like the NMOS latch, X and XB joined: the library refuses it, because a joined diffusion of
    the strip lies beside the single gate contact of its neighbour.
16. The NMOS latch's P and Q bars nearer the middle of the strip, or Q counted from the bottom: 27.6 and 28.2 fF, with
    offsets without mismatch of 12.7 and 9.3 mV at ff_hot. Dropped.

The floor of this floorplan is well above 24 fF. The n-well and its n-tap ring hold most of the 7.5 fF between VDD
and VSS.
The rows with their rings and rail ties but no routing between them came to 21.6 fF after attempt 8; the routing,
the spines of the latch nodes, SAE on the axis and the output hops add the rest. A layout within 24 fF would need
the n-well and the rows together under about 18 fF, which none of these attempts came near. The goal on
`sense_amp.wiring_fF` is recorded without its bound, and the nodes over their budgets stand as listed misses in
`signoff/pending`.

## First study

The double-tail latch that `cells/sense_amp/` held before came from a first comparison at tt and ff_hot that left junction and
wiring capacitance out (netlists `benches/topology/double_tail.spice` and `benches/topology/strongarm.spice`).
There the double-tail latch gave 25.5 mV at tt and 28.9 mV at ff_hot against 45.9 and 56.2 mV for a StrongARM with
four reset switches and no keepers, and drew 91.5 fJ at tt against 68.7 fJ. On its extracted netlist the laid-out
double-tail latch met none of the five binding rows (291 fJ at tt_hot, 280.5 um^2, 1.49 ns at ss_cold, no offset
figure at the ss corners), because its second stage swings a large PMOS gate area every cycle and its rows carried
107 fF of wiring. Its figures stand in `signoff/pending`.
