# Sizing the matched pairs

The pairs of the sense amplifier are sized from the offset row back to gate area. You run

    tclsh sizing/derive.tcl            # writes cells/sense_amp/sizes.tcl
    tclsh sizing/derive.tcl --check    # fails when that file is not what it derives

from the repository root after `make netlists`, with `--jobs N` to bound the simulations that run at once (the
default is `JOBS`, or every core). The layout script and the schematic both take their sizes from
`cells/sense_amp/sizes.tcl`, which the procedure writes whole. `make test` runs the check, and the test
`sizes_schematic` fails when an instance of `cells/sense_amp/sense_amp.sch` differs from its sizes entry.

## Method

1. The kit's threshold mismatch coefficient of each device is read from `models_global.spice`
   (`sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt` and `..._pfet_01v8_lvt`), and the device's `delvto` in
   `models_fet.spice` must scale it by 1/sqrt(l w mult). A kit that is not under `PDK_ROOT` (for example
   `--kit nokit`), a missing or garbled model file, or any other scaling stops the procedure.
2. The sigma target comes from the offset row of `signoff/sense_amp.limits.toml` (40 mV for |mean| + 3 sigma of
   40 samples). The systematic budget of 3 mV is taken off, and sigma is held one standard error of a 40-run
   estimate, 1/sqrt(78) or 11.3 %, below the rest: (40 - 3) / (3 x 1.113) = 11.08 mV.
3. The referral gain of each device is measured at all seven corners on the schematic netlist, with no mismatch:
   a source of +10 mV and then -10 mV is put in series with the device's gate, the offset bench finds the trip
   point each time, and the gain is the difference over 20 mV. A bias of 5 mV on the other input device keeps
   the trip point off zero, where a symmetric netlist cannot decide. Where the bench's search ends at an
   undecided step with a bracket no wider than 0.25 mV, the middle of the bracket stands for the trip point;
   otherwise the next bias (6.3, then 3.7 mV) is tried, and if none serves the procedure fails.
4. The pairs that are sized are the input pair, the NMOS latch, and the feed and PMOS latch pairs, which share
   one strip and so one size. Each pair's gain is its worst over the corners. The devices that keep their sizes
   (precharge, reset, first output inverter) add 0.85 mV, taken off the target. The footer and the SAEB inverter
   are common to both sides, and the second output inverters act after the decision, so they are not counted.
5. The gate area is split to meet the target with the least total. With sigma^2 the sum of 2 (g_i k_i)^2 / A_i,
   the least sum of A_i gives each pair an area in proportion to g_i k_i (a Lagrange multiplier). Each area
   becomes a finger width at the pair's gate length and four fingers, rounded up to the 5 nm grid.
6. The gains move with the sizes, so the procedure measures them again at the new sizes and repeats, each pass
   moving the widths 70 % of the way (in ratio) to what the gains ask for, until every width is within 3 % of
   that, or fails after 10 passes.
7. The energy bench then runs on the sized schematic at the energy row's corners, and each figure is printed
   against the row. The least total area is also the least gate capacitance that the pairs add, so no other split
   of the same sigma draws less, and the row is reported rather than met by the split.

The kit's coefficients were checked by `tclsh sizing/characterise.tcl`, a Monte Carlo of 1000 fixed seeds of one
diode-connected pair (W = 1.0 um, L = 0.5 um) of each device at tt. The threshold difference that ngspice reports
gave 5.615 mV um for nfet_01v8_lvt and 11.207 mV um for pfet_01v8_lvt, 1.029 times the kit's value for both (the
1000 seeds draw about 3 % high). Within 10 % passes; the test `coefficients` also fails a coefficient of twice the
kit's. The gate voltage difference at a fixed drain current moved 0.972 of the threshold difference for the nfet
at 0.27 V overdrive, but only 0.751 for the pfet at 0.26 V overdrive, and between 0.65 and 0.85 at other currents
in 40-sample side runs. The procedure uses the kit's threshold coefficient, so it overstates the share of a pfet
pair by about a third.

The input pair's gain is checked against a hand calculation: a source in series with an input gate adds straight
to the input difference, so its gain is exactly 1. The test `sizing_gain` measured 0.998 at tt, the bisection's
61 uV step over 20 mV accounting for the rest.

## Result for the double-tail amplifier

`tclsh sizing/derive.tcl` settled in its second pass (log of that run):

| Pair | Worst gain | Area per device (um2) | Size |
| --- | --- | --- | --- |
| Input, nfet_01v8_lvt | 0.999 | 1.21 | 4 x 0.870/0.35 |
| NMOS latch, nfet_01v8_lvt | 0.439 (ff_hot) | 0.53 | 4 x 0.875/0.15 |
| Feed and PMOS latch, pfet_01v8_lvt | 0.522 (root sum of both) | 1.26 | 4 x 0.915/0.35 each |

The sizes before were 4 x 1.0/0.35, 4 x 0.42/0.15 and 4 x 0.84/0.35. The gains per corner were:

| Device | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- | --- |
| XMIN1 (input) | 0.998 | 0.998 | 0.998 | 0.999 | 0.998 | 0.998 | 0.998 |
| XMNL1 (NMOS latch) | 0.192 | 0.107 | 0.281 | 0.026 | 0.165 | 0.250 | 0.439 |
| XMPD1 (feed) | 0.302 | 0.342 | 0.323 | 0.366 | 0.275 | 0.317 | 0.443 |
| XMPL1 (PMOS latch) | 0.232 | 0.327 | 0.143 | 0.372 | 0.177 | 0.244 | 0.110 |

## Predicted against measured sigma

The prediction is the root sum of gain times kit pair sigma over every counted device, at the final sizes, as
`tclsh sizing/derive.tcl --check` printed it. The
measurement is the sample sigma of 40 fixed-seed samples on the extracted netlist of the rebuilt layout:
`signoff run -j 7 signoff/sense_amp.toml` for six corners, and `signoff sim signoff/sense_amp.toml offset
--corner tt --samples 40` for tt, which the offset row leaves out.

| Corner | Predicted (mV) | Measured (mV) | Samples with a figure | |mean| + 3 sigma (mV) |
| --- | --- | --- | --- | --- |
| tt | 8.95 | 9.15 | 40 | 29.4 |
| tt_cold | 9.58 | 9.34 | 40 | 29.9 |
| tt_hot | 9.01 | 9.57 | 40 | 30.7 |
| ss_cold | 9.99 | no figure | 0 | |
| ss_hot | 8.47 | 9.10 | 40 | 29.2 |
| ff_cold | 9.27 | 8.97 | 40 | 28.8 |
| ff_hot | 10.48 | 10.86 | 40 | 34.6 |

The measured sigma is within 8 % of the prediction where there is a figure, and the worst |mean| + 3 sigma is
34.6 mV at ff_hot, inside the row's 40 mV. The mean is near -1.9 mV at every corner, inside the 3 mV systematic
budget. At ss_cold every sample's search stops at an undecided step (step 1 in 10 samples, 5 in 11, 6 in 18 and
7 in 1), because the double-tail latch does not decide near its offset within the 4 ns window, so the offset row
is still open there. Before the resize, ss_hot gave 1 figure in 40 and tt_cold 37.

On the sized schematic, `tclsh sizing/derive.tcl --check` printed 149.0 fJ at tt, 132.1 fJ at tt_cold and
183.5 fJ at tt_hot, over the row's 80 fJ before any wiring. The signoff run on the extracted netlist gave 293.7 fJ at tt_hot, 251.7 at tt and 231.7 at tt_cold, a delay of 1.54 ns at ss_cold, and an
area of 285.8 um2, none of which the resize could bring within its row. These rows stand in `signoff/pending`,
and the StrongARM of `doc/topology.md` is to replace the double-tail latch.
