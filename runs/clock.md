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

## On the drawn lines of the product

Every whole-IP bench now simulates the extracted array (signoff/mixer.toml lists it with its
layout). Each run below is `signoff sim signoff/mixer.toml timing --corner typ,slow_cold,fast_hot
-j 3`, three runs side by side, on branch ip-extraction. CPU s is ngspice's total analysis time.

| Step | Corner | gap_min_ns | gap_max_ns | edge ph1 / ph1b / ph2 / ph2b ns | clock_power_mw | CPU s |
|---|---|---|---|---|---|---|
| A: row-track drawing, clock generator sized for the estimates | typ | 0.315 | 0.358 | 0.092 / 0.078 / 0.114 / 0.132 | 0.559 | |
| A | slow_cold | 0.521 | 0.572 | 0.124 / 0.106 / 0.156 / 0.176 | 0.436 | |
| A | fast_hot | 0.220 | 0.255 | 0.074 / 0.063 / 0.086 / 0.105 | 0.713 | |
| B: ph2 32 / 64 um, ph2b 14 / 28 um, their tapers, NAND B 3 um stacks | typ | 0.314 | 0.355 | 0.092 / 0.079 / 0.089 / 0.095 | 0.578 | 148 |
| B | slow_cold | 0.521 | 0.566 | 0.124 / 0.106 / 0.124 / 0.124 | 0.451 | 153 |
| B | fast_hot | 0.220 | 0.252 | 0.074 / 0.063 / 0.069 / 0.078 | 0.738 | 142 |
| C: as B, gap inverters 1 / 1.5 um | slow_cold | 0.501 | 0.531 | 0.123 / 0.106 / 0.123 / 0.124 | 0.452 | |
| C | fast_hot | 0.220 | 0.231 | 0.074 / 0.063 / 0.069 / 0.078 | 0.740 | |
| C on the drawing with plate bars (final) | typ | 0.314 | 0.321 | 0.089 / 0.078 / 0.086 / 0.097 | 0.571 | 151 |
| C on the drawing with plate bars (final) | slow_cold | 0.499 | 0.529 | 0.120 / 0.105 / 0.118 / 0.128 | 0.445 | 142 |
| C on the drawing with plate bars (final) | fast_hot | 0.220 | 0.228 | 0.073 / 0.062 / 0.067 / 0.080 | 0.729 | 142 |

Steps A to C ran on the row-track drawing (ph2 322 fF, ph2b 158 fF of wiring) with the sampling
switches 10% wider, the last three rows on the drawing with plate bars (ph2 293 fF, ph2b 172 fF).
Step A missed the ph2 and ph2b edges at slow_cold and left 28 ps of margin on the largest gap.
The wider ph2 and ph2b drivers brought every edge to at most 0.128 ns. The largest gap at
slow_cold runs from the end of phase 1 to the start of phase 2, through the two gap inverters,
NAND B and the ph2 taper, so larger gap inverters took 35 ps off it, and the least gap, at
fast_hot on the other order, did not move. The timing bench also prints the power of each supply
group (final netlist, typ): vdd_clk 0.571 mW, vdd_sw 0.171 mW, vdd_dig 0.035 mW and vdd_cmp
0.04 uW, with the IF tone and a running LO.

## On the extracted compact array (branch switch)

These figures come from the extracted array, on the branch switch, whose signoff/mixer.toml lists
the drawn array. The product still simulates the schematic array with its estimated lines and
keeps the clock generator of the section "Final netlist" below. On the branch the timing bench
simulates the Magic extraction of the layout, and the schematic's estimated array
lines are off (array_lines=0). The clock generator is that of commit 44e8dfb
(spice/clockgen.spice), the array drawing that of commit 9a17ea1 with the cell of commit cb06828,
whose replica line runs apart from the cross lines and whose rep pull-downs are 1.2 um (Drawn array
runs, section "Replica line"). The bench and post are those of commit 44e8dfb. Each run is
`signoff sim` of a copy of signoff/mixer.toml at one corner, with at most two runs side by side.

The extraction puts far more wiring on the clock lines than the schematic's 25 fF estimates:

| Line | Extracted wiring fF |
|---|---|
| ph1 | 377 |
| ph1b | 402 |
| ph2 | 467 |
| ph2b | 353 |
| rep | 37 (102 before the replica line was drawn apart) |

| Corner | gap_min_ns | gap_max_ns | ph1 to ph2 ns, least / largest | ph2 to ph1 ns, least / largest | edge ph1 / ph1b / ph2 / ph2b ns | cross_margin_ns | clock_power_mw | CPU s |
|---|---|---|---|---|---|---|---|---|
| typ | 0.265 | 0.345 | 0.338 / 0.345 | 0.265 / 0.300 | 0.091 / 0.093 / 0.085 / 0.100 | 0.746 | 0.721 | 289 |
| slow_cold | 0.444 | 0.547 | 0.535 / 0.547 | 0.444 / 0.499 | 0.122 / 0.125 / 0.120 / 0.131 | 1.21 | 0.569 | 293 |
| fast_hot | 0.182 | 0.249 | 0.244 / 0.249 | 0.182 / 0.205 | 0.073 / 0.074 / 0.066 / 0.080 | 0.530 | 0.913 | 329 |

Every row holds at every corner: nonoverlap, nonoverlap_largest, the four edge rows and
cross_bit_margin. The largest gap at slow_cold is now the one from the end of phase 1 to the start
of phase 2 (0.547 ns), which the replica line does not touch. The gap from the end of phase 2 to
the start of phase 1 came down from 0.872 to 0.499 ns there. The least gap moved to that order
too, and is 0.182 ns at fast_hot against at least 0.15 ns. The clock power at typ rose from
0.667 mW with the clock generator sized for the estimates to 0.721 mW. Going by the slow_cold and
fast_hot runs below, most of the rise comes with step 1, the wider drivers. The chip bench's power
row has not been run with this netlist.

### Where the largest gap goes at slow_cold

Half-supply crossings after the rising clk edge, from a 7-cycle copy of the bench that also saves
the inner nets, run by ngspice alone on the netlists of step 1 (the compact drawing of commit
087f671) and of step 6 below (149.6 s). Signal cells 1 and 8 were probed.

| Crossing | Step 1, ps after clk | Step 6, ps after clk |
|---|---|---|
| ph2 falls | 569 | 569 |
| a signal cell's crs_b and rep_b rise | 747 to 761 | 751 to 762 |
| the dummy cell's rep_b rises | 765 | 765 |
| a signal cell's crs falls | 962 | 936 |
| a signal cell's rep falls | 1056 | 990 |
| the dummy cell's rep falls | 1374 | 1106 |
| repn rises | 1568 | 1202 |
| x1 falls | 1679 | 1271 |
| w1 rises | 1768 | 1350 |
| ph1b falls (phase 1 starts) | 1865 | 1434 |

The dummy cell's gating keeps pace with the signal cells, but its rep line then needs 0.61 ns to
reach half supply. The dummy drives it with the cell's 0.8 um inverter, and the extraction puts
102 fF of wiring on it, 73 fF of which couples to cross1 and cross2 (36.6 fF each). From the
least and largest gaps of step 1 (0.804 and 0.925 ns), the last share line of a signal cell turns
off 0.94 to 1.06 ns after the clock edge, depending on the code. A clock generator without any
delay would therefore still leave up to 0.43 ns of gap, and the four stages from rep to ph1b took
0.49 ns on top of that. Steps 2 and 3 widened the repn pull-up from 5 to 12 um among other changes
and took only 53 ps off, since the sensing PMOS has little overdrive at 1.08 V and -40 C. The
largest gap can only come within 0.6 ns at slow_cold with a faster replica line, which is part of
the array. Steps 4 to 6 below make it faster. In step 6 the dummy's rep falls 0.34 ns after its
rep_b rises and 116 ps after a signal cell's rep, and its sharper edge also shortens the stages
from rep to ph1b to 0.33 ns, mostly from rep to repn (96 ps against 194 ps).

### Steps on the extracted array

| Netlist | Corner | gap_min_ns | gap_max_ns | ph1 to ph2 ns, least / largest | ph2 to ph1 ns, least / largest | edge ph1 / ph1b / ph2 / ph2b ns | clock_power_mw | CPU s |
|---|---|---|---|---|---|---|---|---|
| sized for the estimates (commit 4aa8130) | slow_cold | 0.584 | 0.959 | 0.584 / 0.598 | 0.838 / 0.959 | 0.138 / 0.120 / 0.192 / 0.315 | 0.526 | 311 |
| sized for the estimates (commit 4aa8130) | fast_hot | 0.257 | 0.379 | 0.257 / 0.263 | 0.318 / 0.379 | 0.080 / 0.071 / 0.103 / 0.172 | 0.842 | 348 |
| 1: ph2 40 / 80 um, ph2b 24 / 48 um, ph1 36 / 72 um, tapers and NAND B to match, repn pull-up 5 um | slow_cold | 0.586 | 0.925 | 0.586 / 0.600 | 0.804 / 0.925 | 0.126 / 0.122 / 0.120 / 0.131 | 0.561 | 307 |
| 1 | fast_hot | 0.263 | 0.358 | 0.263 / 0.269 | 0.299 / 0.358 | 0.074 / 0.072 / 0.066 / 0.080 | 0.902 | 306 |
| 2: repn pull-up 8 um, NAND A stacks 8 um, second gap inverter 1 / 1.5 um | slow_cold | 0.560 | 0.886 | 0.560 / 0.573 | 0.765 / 0.886 | 0.125 / 0.122 / 0.120 / 0.131 | 0.563 | 317 |
| 2 | fast_hot | 0.254 | 0.334 | 0.254 / 0.260 | 0.276 / 0.334 | 0.074 / 0.073 / 0.066 / 0.079 | 0.904 | 319 |
| 2 | typ | 0.353 | 0.500 | 0.353 / 0.361 | 0.423 / 0.500 | 0.092 / 0.091 / 0.086 / 0.099 | 0.714 | 305 |
| 3: repn pull-up 12 um, ph1b NMOS 64 um, first gap inverter 1 / 1.5 um | slow_cold | 0.531 | 0.872 | 0.531 / 0.544 | 0.752 / 0.872 | 0.123 / 0.125 / 0.120 / 0.131 | 0.567 | 312 |
| 3 | typ | 0.335 | 0.487 | 0.335 / 0.343 | 0.410 / 0.487 | 0.091 / 0.093 / 0.085 / 0.100 | 0.719 | 306 |
| 3 | fast_hot | 0.242 | 0.321 | 0.242 / 0.248 | 0.263 / 0.321 | 0.073 / 0.074 / 0.066 / 0.079 | 0.911 | 324 |
| 4: as 3, array of commit 9a17ea1 (replica line apart, 37 fF), 0.8 um rep pull-downs | slow_cold | 0.532 | 0.599 | 0.533 / 0.545 | 0.532 / 0.599 | 0.123 / 0.125 / 0.120 / 0.131 | 0.568 | 297 |
| 5: as 4, rep and crs pull-downs 1.6 um in every cell | slow_cold | 0.403 | 0.548 | 0.537 / 0.548 | 0.403 / 0.451 | 0.123 / 0.125 / 0.120 / 0.131 | 0.569 | 364 |
| 5 | fast_hot | 0.170 | 0.249 | 0.245 / 0.249 | 0.170 / 0.191 | 0.073 / 0.074 / 0.066 / 0.080 | 0.912 | 314 |
| 6 (final): as 4, pull-downs 1.2 um (commit cb06828) | slow_cold | 0.444 | 0.547 | 0.535 / 0.547 | 0.444 / 0.499 | 0.122 / 0.125 / 0.120 / 0.131 | 0.569 | 293 |
| 6 | fast_hot | 0.182 | 0.249 | 0.244 / 0.249 | 0.182 / 0.205 | 0.073 / 0.074 / 0.066 / 0.080 | 0.913 | 329 |
| 6 | typ | 0.265 | 0.345 | 0.338 / 0.345 | 0.265 / 0.300 | 0.091 / 0.093 / 0.085 / 0.100 | 0.721 | 289 |

The figures of the estimates' netlist at typ came from an earlier trial run: edges 0.102, 0.090,
0.139 and 0.226 ns, gaps 0.365 to 0.555 ns and 0.667 mW.

Steps 1 to 3 run on the compact drawing of commit 087f671, steps 4 to 6 on the drawing with the
replica line apart. Step 4 took the largest gap at slow_cold from 0.872 to 0.599 ns with the
line's wiring alone, which leaves no margin. A trial before it, on the compact drawing with 2.4 um
rep and crs pull-downs written into a copy of the extracted netlist and run by ngspice alone
(306 s), gave 0.430 / 0.499 ns from phase 2 to phase 1 and 0.551 ns as the largest gap, so the
pull-down was the larger lever. With the line apart, 1.6 um pull-downs cut the phase 2 to phase 1
gaps further, but left the least gap at fast_hot 20 ps above its row. 1.2 um keeps the largest
gap at slow_cold on the other order (0.547 ns) and leaves 32 ps at fast_hot.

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
