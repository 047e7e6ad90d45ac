# Sizing the matched pairs

The input pair and the NMOS latch of the sense amplifier are sized from the offset budget back to gate area. You
run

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
2. The sigma target comes from the design target of the architecture's offset budget (tyrmatchcells
   architecture, section Offset budget), 33 mV for |mean| + 3 sigma of 40 samples, rather than from the 40 mV
   of the offset row, so that a fresh draw of mismatch on the extracted netlist still fits within the row. The
   sample count and the corners come from `signoff/sense_amp.limits.toml`. The systematic budget of 3 mV is
   taken off, and sigma is held one standard error of a 40-run estimate, 1/sqrt(78) or 11.3 %, below the rest:
   (33 - 3) / (3 x 1.113) = 8.98 mV.
3. The referral gain of each device is measured at all seven corners on the schematic netlist, with no mismatch:
   a source of +10 mV and then -10 mV is put in series with the device's gate, the offset bench finds the trip
   point each time, and the gain is the difference over 20 mV. A bias of 5 mV on the other input device keeps
   the trip point off zero, where a symmetric netlist cannot decide. Where the bench's search ends at an
   undecided step with a bracket no wider than 0.25 mV, the middle of the bracket stands for the trip point;
   otherwise the next bias (6.3, then 3.7 mV) is tried, and if none serves the procedure fails. The bisection
   step of 61 uV over 20 mV makes every gain a multiple of about 0.003.
4. The pairs that are sized are the input pair (four fingers at L = 0.25 um) and the NMOS latch (four fingers at
   L = 0.15 um), since the layout draws each as two-finger units in ABBA order. Only the finger width is
   derived, and it is at least 0.42 um. Each pair's gain is its worst over the corners.
5. The PMOS latch, the resets, the equaliser, the keepers and the output inverters keep their sizes, and their
   share of sigma at the worst corner is taken off the target. Each counts as a pair with the kit's pair sigma,
   except the equaliser, which is one device between X and XB and counts with the sigma of one device. The
   footer is common to both sides and is not counted.
6. The gate area is split to meet the target with the least total. With sigma^2 the sum of 2 (g_i k_i)^2 / A_i,
   the least sum of A_i gives each pair an area in proportion to g_i k_i (a Lagrange multiplier). Each area
   becomes a finger width at the pair's gate length and four fingers, rounded up to the 5 nm grid.
7. The gains move with the sizes, so the procedure measures the pairs' gains again at the new sizes and
   repeats, each pass moving the widths 70 % of the way (in ratio) to what the gains ask for, until every width
   is within 3 % of that, or fails after 10 passes. The devices that keep their sizes are measured in the first
   pass only.
8. The energy bench then runs on the sized schematic at the energy row's corners, and each figure is printed
   against the row. The schematic has no wiring capacitors, so these figures are below what the layout will
   draw. The least total area is also the least gate capacitance that the pairs add, so no other split of the
   same sigma draws less, and the row is reported rather than met by the split.

The kit's coefficients were checked by `tclsh sizing/characterise.tcl`, a Monte Carlo of 1000 fixed seeds of one
diode-connected pair (W = 1.0 um, L = 0.5 um) of each device at tt. The threshold difference that ngspice reports
gave 5.615 mV um for nfet_01v8_lvt and 11.207 mV um for pfet_01v8_lvt, 1.029 times the kit's value for both (the
1000 seeds draw about 3 % high). Within 10 % passes; the test `coefficients` also fails a coefficient of twice the
kit's. The gate voltage difference at a fixed drain current moved 0.972 of the threshold difference for the nfet
at 0.27 V overdrive, but only 0.751 for the pfet at 0.26 V overdrive, and between 0.65 and 0.85 at other currents
in 40-sample side runs. The procedure uses the kit's threshold coefficient, so it overstates the share of a pfet
pair by about a third.

Two gains are checked against a hand calculation. A source in series with an input gate adds straight to the
input difference, so the input pair's gain is exactly 1, and the test `sizing_gain` measures 0.998 at tt, the
bisection step accounting for the rest. The equaliser is off while SAE is high and joins X and XB alike while it
is low, so its gain is 0, and the same test requires it to be below 0.01 at tt.

## Result for the StrongARM latch

The schematic lists the dummies of both pairs, whose gates are on VSS and whose diffusions are on the pair's
sources, and the procedure sizes each dummy entry with its pair. It also holds the resets of P and Q and the sizes
of the devices that the procedure keeps (Topology of the sense amplifier, section Sized for layout). `tclsh
sizing/derive.tcl --jobs 8` started from 4 x 1.220/0.25 um and 4 x 1.250/0.15 um and settled in its third pass.
The figures below are from that run.

| Pair | Worst gain | Area per device (um2) | Size |
| --- | --- | --- | --- |
| Input, nfet_01v8_lvt | 0.998 | 1.139 | 4 x 1.150/0.25 |
| NMOS latch, nfet_01v8_lvt | 0.540 (ff_hot) | 0.617 | 4 x 1.045/0.15 |

The devices that keep their sizes give 0.692 mV at their worst corner. The gains per corner were:

| Device | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- | --- |
| XMIN1 (input) | 0.998 | 0.998 | 0.998 | 0.998 | 0.998 | 0.998 | 0.998 |
| XMNL1 (NMOS latch) | 0.470 | 0.430 | 0.525 | 0.427 | 0.513 | 0.439 | 0.540 |
| XMPL1 (PMOS latch) | 0.000 | 0.003 | 0.003 | 0.003 | 0.003 | 0.003 | 0.003 |
| XMRS1 (reset of X) | 0.009 | 0.009 | 0.006 | 0.009 | 0.009 | 0.009 | 0.009 |
| XMRP (reset of P) | 0.003 | 0.003 | 0.006 | 0.003 | 0.003 | 0.003 | 0.009 |
| XMEQ (equaliser) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| XMKP1 (keeper) | 0.003 | 0.006 | 0.006 | 0.015 | 0.009 | 0.003 | 0.003 |
| XMB1N (output inverter) | 0.000 | 0.000 | 0.003 | 0.000 | 0.003 | 0.000 | 0.003 |
| XMB1P (output inverter) | 0.003 | 0.003 | 0.015 | 0.003 | 0.009 | 0.003 | 0.021 |

On the sized schematic the run printed 95.1 fJ at tt, 90.1 fJ at tt_cold and 105.8 fJ at tt_hot.

## Predicted against measured sigma

The prediction is the root sum of gain times kit sigma over every counted device, at the final sizes, as
`tclsh sizing/derive.tcl` printed it. The measurement is the sample sigma (with n - 1) of 40 fixed-seed
samples of `signoff sim signoff/sense_amp.toml offset --schematic --samples 40 --corner CORNER` on the schematic
netlist, which has no wiring capacitors. Every sample gave a figure.

| Corner | Predicted (mV) | Measured (mV) | Ratio | Mean (mV) | |mean| + 3 sigma (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 8.52 | 7.81 | 0.92 | -1.8 | 25.2 |
| tt_cold | 8.32 | 7.73 | 0.93 | -1.9 | 25.0 |
| tt_hot | 8.83 | 7.99 | 0.90 | -1.8 | 25.7 |
| ss_cold | 8.33 | 7.79 | 0.94 | -1.9 | 25.3 |
| ss_hot | 8.76 | 8.02 | 0.92 | -1.8 | 25.9 |
| ff_cold | 8.37 | 7.68 | 0.92 | -1.8 | 24.8 |
| ff_hot | 8.93 | 8.02 | 0.90 | -1.7 | 25.8 |

The measured sigma is 6 to 10 % below the prediction at every corner, and the worst |mean| + 3 sigma is 25.9 mV
at ss_hot against the 33 mV design target. The mean of -1.7 to -1.9 mV comes from the 40 draws, since the same
netlist without mismatch gives -0.031 mV at tt, tt_cold, ss_hot and ff_hot. Every corner uses the same 40 seeds, so
the ratios move together. On the extracted netlist the worst |mean| + 3 sigma is 27.4 mV at ss_hot (Topology of the
sense amplifier, section Layout).
