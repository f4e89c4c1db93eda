# Clock generator runs

The clock generator makes ph1 and ph1b from the clock and the dummy cell's rep line, and ph2 and
ph2b from the clock and a delayed copy of ph1b. The timing bench runs the whole IP for 14 cycles
and its post measures every gate line of both devices of every switch: ph1 and ph1b for the
sampling switches, and each cell's rep, rep_b, crs and crs_b for the share switches. A gap runs
from the last line of one phase to turn off to the first line of the other to turn on, at half the
supply, and the post prints the least and the largest gap of each order. Edges are 10 to 90%. The
clock power is the mean supply power of vdd_clk, which feeds the clock generator alone.

Unless a line says otherwise, every run below is `signoff sim signoff/mixer.toml timing --corner
CORNER` on the schematic with estimated wire loads, one run at a time. CPU seconds are the total analysis time that ngspice
prints at the end of its log.

## Final netlist

Netlist of commit 58b325c (spice/clockgen.spice), with the other blocks as in the first cut. The
bench and post are those of the same commit.

| Corner | gap_min_ns | gap_max_ns | ph1 to ph2 ns | ph2 to ph1 ns | edge ph1 / ph1b / ph2 / ph2b ns | cross_margin_ns | clock_power_mw | CPU s |
|---|---|---|---|---|---|---|---|---|
| typ | 0.303 | 0.319 | 0.303 | 0.319 | 0.074 / 0.067 / 0.083 / 0.078 | 0.707 | 0.446 | 279 |
| slow_cold | 0.483 | 0.531 | 0.483 | 0.531 | 0.098 / 0.091 / 0.113 / 0.102 | 1.15 | 0.345 | 269 |
| fast_hot | 0.216 | 0.223 | 0.216 | 0.222 | 0.061 / 0.055 / 0.067 / 0.069 | 0.504 | 0.579 | 243 |

Every row holds at every corner: nonoverlap (at least 0.15 ns), nonoverlap_largest (at most
0.6 ns), the four edge rows (at most 0.15 ns) and cross_bit_margin. The gap hardly changes from
cycle to cycle, so the least and largest gaps are the two orders. The decode settles 0.55, 0.88
and 0.40 ns after ph1 rises at typ, slow_cold and fast_hot.

## First-cut netlist, measured the same way

Netlist of commit cd83c4c, measured with the bench and post of commit f47ad15. The clock power at
typ and fast_hot comes from 8-cycle runs of a copy of the same deck, since the post had no power
figure yet when those two runs were made.

| Corner | gap_min_ns | gap_max_ns | ph1 to ph2 ns | ph2 to ph1 ns | edge ph1 / ph1b / ph2 / ph2b ns | cross_margin_ns | clock_power_mw |
|---|---|---|---|---|---|---|---|
| typ | 0.338 | 0.401 | 0.338 | 0.400 | 0.093 / 0.117 / 0.118 / 0.101 | 0.80 | 0.381 |
| slow_cold | 0.543 | 0.654 | 0.543 | 0.654 | 0.122 / 0.158 / 0.162 / 0.132 | 1.30 | 0.293 |
| fast_hot | 0.239 | 0.285 | 0.239 | 0.285 | 0.077 / 0.095 / 0.092 / 0.088 | 0.57 | 0.493 |

The first cut's timing bench gave 0.265 ns as the least gap at fast_hot, because it looked at the
NMOS lines only. With the PMOS lines the least gap is 0.239 ns, and the largest gap at slow_cold
is 0.654 ns (0.763 ns at the NMOS lines). It runs from the end of phase 2 to the start of phase 1.

## Where the time goes at slow_cold

Half-supply crossings around the start of phase 1, from 8-cycle runs of a copy of the bench that
also saves the inner nets of the clock generator. The first line is the last share line of a
signal cell to turn off.

| Step | First cut ps | Final ps |
|---|---|---|
| signal cell crs falls to dummy rep falls | 140 | 146 |
| rep to repn | 154 | 126 |
| repn to x1 (NAND) | 134 | 90 |
| x1 to w1 | 108 | 87 |
| w1 to ph1b | 118 | 82 |
| gap | 654 | 531 |

The dummy cell's rep line carries 35 fF of wire on the cell's own 0.8 um inverter, so it lags
the signal cells by about 145 ps whatever the clock generator does. The repn inverter is skewed
(0.3 / 3 um) to switch early on that slow edge, and each NAND has its late input next to its
output.

## With 1.5 times the switches

Another step may enlarge the sampling and share switches of the cell by up to 1.5 times. For this
check an uncommitted copy of the bench replaced the cell and the array with copies whose sampling
switches, share switches and all their dummies (in the cells and on the output lines) are 1.5
times as wide, the phase-2 gating unchanged. The same dummy cell is used as the replica.

| Corner | Load | gap_min_ns | gap_max_ns | edge ph1 / ph1b / ph2 / ph2b ns | clock_power_mw | CPU s |
|---|---|---|---|---|---|---|
| slow_cold | present switches | 0.483 | 0.531 | 0.098 / 0.091 / 0.113 / 0.102 | 0.345 | 269 |
| slow_cold | 1.5 times the switches | 0.527 | 0.551 | 0.124 / 0.118 / 0.133 / 0.118 | 0.422 | 230 |
| typ | 1.5 times the switches | 0.329 | 0.331 | 0.094 / 0.087 / 0.097 / 0.093 | 0.551 | 167 |
| fast_hot | 1.5 times the switches | 0.231 | 0.233 | 0.078 / 0.071 / 0.078 / 0.082 | 0.716 | 130 |

The slow_cold run with the larger switches is a `signoff sim` of that copy. The typ and
fast_hot rows come from 8-cycle runs of a copy of the generated deck with the same cells, and
their CPU seconds are for 8 cycles. With the larger switches the edges stay under 150 ps, the
largest gap under 0.6 ns and the least gap over 0.15 ns. In 8-cycle runs at slow_cold, a first sizing
with a 36 / 72 um ph1b driver held the present load (0.111 ns), but gave 0.150 ns on ph1b and a
0.586 ns gap with the larger switches, which is why the ph1b driver is 48 / 96 um.

## Trim DAC with the new clocks

The trimdac bench runs the clock generator with the array. At slow_cold on commit 91ee386 it gave
a 1.78 mV LSB, steps of 1.62 to 1.89 mV and a range of +26.7 / -25.6 mV, against 1.80 mV, 1.63 to
1.91 mV and +26.9 / -25.7 mV in the first cut. That run took 467 CPU seconds (the trimdac deck
prints no analysis time, so this is the user time of the `signoff sim` process).

## Power

The larger drivers cost clock power through their own drain and gate capacitance. At typ the
clock generator draws 0.446 mW against 0.381 mW in the first cut (0.345 against 0.293 mW at
slow_cold, 0.579 against 0.493 mW at fast_hot). Added to the 0.51 mW that the transistors drew at
typ in the first cut, the 0.065 mW gives about 0.58 mW, and with about 0.05 mW for the logic the
IP stays near 0.63 mW against the 1 mW limit. This is an estimate, since the chip bench has not
been run on the new clock generator. The first sizing, which held the present switches only,
drew 0.328 mW at slow_cold, so about a third of the increase is the margin for 1.5 times the
switches. With those switches the clock generator would draw 0.422 mW at slow_cold, most of it
their extra gate charge.
