# Trim DAC runs

The trim DAC adds its charge to the output in every phase 2, and in steady state the cells take
the same charge away again, each only as far as it samples and shares. The output offset of a
code is therefore its charge divided by 15 (Ci + Cp/2) times that completeness. At slow_cold the
cells sample and share less completely than at typ, which made the first-cut LSB 1.80 mV there
against 1.50 mV at typ. We keep the cells as they are and let every trim unit recharge through
switches that settle about as far as a cell samples, so the charge and its removal shrink
together.

## Completeness by corner

The figures below come from the switch tables of `scripts/gmid.py` (conductance at a 0.6 V
channel) and the phase-1 length in the trimdac records, and were the design basis before the
runs. In the trimdac bench, as in calibration, the held input reaches each cell through the hold
pair and its share of the 200 ohm source. The cell plates with their switches and dummies are
about 200 fF (from the time constant of the cell bench), a trim unit about 6.7 fF.

| Corner | Phase 1 | Cell sampling, tau | Cell sampling | Cell sharing | Unit recharge, tau | Unit recharge |
|---|---|---|---|---|---|---|
| typ | 4.50 ns | 0.59 ns | 1.00 | 1.00 | 0.35 ns | 1.00 |
| slow_cold | 4.20 ns | 1.67 ns | 0.92 | about 0.97 | 1.8 ns | 0.90 |
| fast_hot | 4.64 ns | 0.39 ns | 1.00 | 1.00 | 0.10 ns | 1.00 |

The cell sampling resistance is two switches in series (2.82 kohm each at slow_cold, 0.79 kohm at
typ, 0.46 kohm at fast_hot) plus the cell's share of the held source on both sides (2.7, 1.4 and
1.0 kohm). The unit recharges through a 0.15 um PMOS (L 0.2 um, 3.6 uS at slow_cold) in parallel
with a 0.15 um NMOS (L 0.13 um), which is nearly off at a 0.6 V channel at slow_cold but gives
12 uS at typ. Sharing at slow_cold is taken from a trial with four times wider share switches,
which moved the step by about 3% once their added plate capacitance is allowed for.

## Results

The netlist is that of commit b4f3328 (the cells as in the first cut), with the bench and post of
commit 319735f. Each corner ran with `signoff sim ... trimdac --corner CORNER --samples 0`, from
copies of `signoff/mixer.toml` under other names so that the three corners could run side by
side. CPU is ngspice's total analysis time.

| Corner | LSB mV | Largest step mV | Smallest step mV | Range + mV | Range - mV | Code 0 offset mV | Settling LSB | CPU s |
|---|---|---|---|---|---|---|---|---|
| typ | 1.503 | 1.553 | 1.444 | 22.55 | 22.54 | -0.025 | 0.020 | 876 |
| slow_cold | 1.532 | 1.586 | 1.470 | 22.97 | 22.99 | -0.025 | 0.034 | 859 |
| fast_hot | 1.543 | 1.585 | 1.490 | 23.14 | 23.14 | -0.033 | 0.012 | 899 |

Every row holds at every corner: the largest step is at most 1.59 mV and each range is at least
22.5 mV. The margins are thin, 0.3% on the step at slow_cold and fast_hot and 0.2% on the range
at typ, and the runs have no mismatch. The largest steps lie next to code 0, because the output
compresses the upper codes by about 3% at typ (each enabled unit also shares the offset it
builds), so the steps fall from about 1.55 mV near code 0 to 1.44 mV at the ends of the range.
The LSB at slow_cold and fast_hot is still 2 to 3% above typ.

The cell bench at slow_cold on the same netlist gave tau_sample_ns = 2.386 (at most 2.4), in
21 s of CPU (measured with time, since the deck prints none).

The calibration bench ran on the same netlist at the three corners without mismatch
(`--samples 0`). It still calibrates in 41 cycles, the search ends at code 0 because the offsets
without mismatch are small, and the residual offset is 0.0015, 0.0012 and 0.0027 mV at typ,
slow_cold and fast_hot (untrimmed 0.0066, -0.0013 and 0.014 mV). Its log gives no CPU time. The
runs took 880, 916 and 804 s of wall time, three side by side. The core and chip benches and the
calibration samples with mismatch were not rerun with this trim DAC.

### On the compact array's cells

With the compact array merged (commit 3e8a430: one-finger sampling NMOS in every cell, the trim DAC
and the rest as above), the trimdac bench ran by hand at each corner, eight runs side by side:

| Corner | LSB mV | Largest step mV | Smallest step mV | Range + mV | Range - mV | Code 0 offset mV | Settling LSB | CPU s |
|---|---|---|---|---|---|---|---|---|
| typ | 1.529 | 1.578 | 1.467 | 22.95 | 22.93 | -0.013 | 0.013 | 927 |
| slow_cold | 1.543 | 1.587 | 1.477 | 23.15 | 23.12 | -0.023 | 0.031 | 999 |
| fast_hot | 1.573 | 1.620 | 1.509 | 23.61 | 23.59 | -0.012 | 0.014 | 968 |

The ranges hold at every corner with 2% of margin, and the largest step misses its row at
fast_hot, as in the sign-off run of commit baaa247 (1.621 mV).

## Attempts

| Run | Netlist | Largest step mV, typ / slow_cold / fast_hot | Least range mV, typ | CPU s |
|---|---|---|---|---|
| first cut | 1.9 um units, 0.8 um top-plate PMOS, old bench | 1.63 / 1.91 / 1.62 | 22.0 (misread, see below) | |
| 1 | minimum top-plate switches, units 1.845, 1.905, 1.92 and 1.93 um, codes 0.3 ns after clk | 1.546 / post failed / 1.589 | 22.41 | 893 / 869 / 860 |
| 2 | units 1.82, 1.91, 1.93 and 1.94 um, codes 2.5 ns after clk | 1.586 / 1.793 / 1.609 | 22.54 | 840 / 856 / 845 |
| 3 | units 1.845, 1.915, 1.93 and 1.935 um, six PMOS fingers on bit 3 | 1.546 / 1.602 / 1.588 | 22.50 | 924 / 872 / 855 |
| 4 | units 1.845 x 1.84, 1.915 x 1.92, 1.935 and 1.94 um, three and five PMOS fingers on bits 2 and 3 | 1.553 / 1.586 / 1.585 | 22.54 | 876 / 859 / 899 |

The first cut's negative range was read 5 and 6 cycles after a 30-code jump, so its -22.0 mV at
typ is short of the settled value. In run 1 the slow_cold post failed on settling, because each
code edge fell into the end of phase 2 there (design failures, 'Trim steps disturbed at
slow_cold'). Short runs of 40 cycles on trial netlists (codes -15, 0 and +15) came before run 1
and took 130 to 160 s of CPU each.

## Bench

The trimdac bench holds the input at vcm through the hold pair, runs the array on code 0 with
the clock generator, and walks the trim from -15 to +15 codes one code at a time, in two records that run side by
side, each from power-up: -15 to 0 and 0 to +15 codes. The first code of each is held 12 cycles
and every other code 6, so each record runs 104 cycles (one record of 20 and 202 cycles until the
cut in section "A shorter first hold", and of 194 until section "Two records"). Codes
change 2.5 ns after the clk rise, inside phase 1 at every corner. The post takes the last
phase-1 sample of each code and fails if it still moves by more than 0.05 LSB (0.075 mV) from
the sample before. The negative range is printed as a magnitude, level(0) - level(-15), each range
within its own record, and the LSB is the sum of the two ranges over 30.

In the clean-clone sign-off of commit 6b914bc each record took 947 to 1014 s of CPU, 9.1 to 9.8 s
a cycle of the whole IP (README, section "Simulation time").

## Clock loads

The cells are unchanged. The trim DAC's top-plate switches went from 7.5 um of NMOS (L 0.3 um)
and 12 um of PMOS on ph1 and ph1b to 2.25 um of NMOS (L 0.13 um) and 1.65 um of PMOS. With the
gate capacitance per um of the switch tables at typ, the gate loads compare with the first cut
as below (estimates, not measured).

| Line | First cut | Now | Ratio |
|---|---|---|---|
| ph1 | about 1.04 pF | about 1.02 pF | 0.98 |
| ph1b | about 1.25 pF | about 1.22 pF | 0.98 |
| ph2 | unchanged | unchanged | 1.00 |
| ph2b | unchanged | unchanged | 1.00 |

## Trials towards a wider window

The sign-off run of commit baaa247 gave a largest step of 1.621 mV at fast_hot, and the same
netlist gave 1.579 mV at slow_cold by hand, since the clock generator was resized and the cells
lost their plate wiring estimates after the runs above. Two variants were then tried on a short
copy of the trimdac bench (56 cycles, codes 0, +1, +2, +4, +8, +15 and -15), without mismatch.
Levels were read at the last sample with the remaining settling taken out, and the largest step
was computed from the bit weights, not measured code by code. CPU is ngspice's total analysis time.

| Trial | Change | Corner | LSB mV | Range + / - mV | Code 0 mV | Largest step mV | CPU s |
|---|---|---|---|---|---|---|---|
| A1 | unset units reset to vcm on both plates and shared straight, so 15 units remove charge at every code; equal 1.97 um units | typ | 1.601 | 23.82 / 24.20 | +0.19 | 1.696 | 273 |
| A1 | | slow_cold | 1.602 | 24.02 / 24.05 | -0.04 | 1.741 | 284 |
| A1 | | fast_hot | 1.647 | 24.02 / 25.40 | +0.68 | 1.742 | 262 |
| A2 | as A1, with a 0.15 um bottom-plate reset NMOS and both plates of a unit switched alike; units 1.954, 2.031, 2.045 and 2.055 um | typ | 1.631 | 24.47 / 24.47 | 0.000 | 1.691 | 261 |
| A2 | | slow_cold | 1.645 | 24.61 / 24.73 | 0.000 | 1.696 | 288 |
| A2 | | fast_hot | 1.640 | 24.59 / 24.60 | 0.000 | 1.662 | 256 |

A1 removed the compression, but the two plates of an unset unit differed, so each unset unit
added a small charge of its own: a code-0 offset and unequal ranges. A2 brought the corner spread
of the LSB from 2.7% to 0.8%, most of which had been the channel charge of the 0.5 um bottom-plate
reset switch, and left the units about 6% too large. A fit of the A2 weights gives units of 1.90,
1.955, 1.975 and 1.98 um for an LSB near 1.54 mV; that set has not been run. Keeping the unset
units connected costs about 0.36 dB of conversion gain by the charge-sharing equation (15 units
of about 7 fF against Ci of about 165 fF and the 2 pF load), which no core run has checked yet.
spice/trimdac.spice is unchanged.

## Every unit on the outputs (branch trim-allunits)

Branch trim-allunits holds a trim DAC with the structure of trial A2: every unit joins the outputs in every
phase 2, an unset unit reset to vcm on both plates, both plates of a unit switched alike behind
equal gate delays, and a 0.15 um bottom-plate reset NMOS. Two unit sets ran, first on the short
bench of the trials (trial A3, 1.90, 1.955, 1.975 and 1.98 um, the fit of the A2 weights), then on
the trimdac bench of the committed deck at the three corners without mismatch, each with
`signoff sim` from a copy of signoff/mixer.toml under another name, three side by side with up to
five other runs. The second set is the first cut by 1.5% in area (1.886, 1.94, 1.96 and 1.965 um),
which is what that branch holds. CPU is ngspice's total analysis time; the A3 runs at typ
and slow_cold on the full bench had their folders reused before their CPU was read.

| Units | Bench | Corner | LSB mV | Largest step mV | Smallest step mV | Range + / - mV | Code 0 mV | CPU s |
|---|---|---|---|---|---|---|---|---|
| A3 | short | typ | 1.539 | 1.552 (from bit weights) | | 23.08 / 23.08 | | 277 |
| A3 | short | slow_cold | 1.557 | 1.571 (from bit weights) | | 23.30 / 23.40 | | 300 |
| A3 | short | fast_hot | 1.546 | 1.570 (from bit weights) | | 23.19 / 23.20 | | 291 |
| A3 | trimdac | typ | 1.538 | 1.557 | 1.520 | 23.08 / 23.07 | -0.011 | |
| A3 | trimdac | slow_cold | 1.556 | 1.599 | 1.478 | 23.30 / 23.39 | -0.018 | |
| A3 | trimdac | fast_hot | 1.546 | 1.571 | 1.442 | 23.18 / 23.19 | -0.011 | 901 |
| cut 1.5% | trimdac | typ | 1.520 | 1.539 | 1.496 | 22.80 / 22.79 | -0.011 | 936 |
| cut 1.5% | trimdac | slow_cold | 1.538 | 1.628 | 1.441 | 23.03 / 23.12 | -0.018 | 1048 |
| cut 1.5% | trimdac | fast_hot | 1.527 | 1.558 | 1.419 | 22.91 / 22.91 | -0.011 | 960 |

On that branch the LSB moves by 1.2% over the corners (2.7% with the first trim DAC), the code-0 offset is
-0.011 to -0.018 mV, and the ranges of the two signs agree within 0.09 mV. At typ and fast_hot
every row holds: the largest step is 1.539 and 1.558 mV, the least range 22.79 mV. At slow_cold
the largest step is 1.599 mV with the A3 units and 1.628 mV with the smaller ones, although the
LSB fell by 1.2%, so the row is missed there.

The steps at slow_cold come in pairs around single codes: 1.441 then 1.615 mV around code -11,
and 1.441 then 1.628 mV around code +10, each pair summing to twice the LSB. One level is read
about 0.09 mV off its neighbours, and the code before and after it are not. Within each code the
phase-1 samples do not approach the level geometrically: at code -11 they move by -0.31, -0.19,
-0.07, -0.015 and -0.050 mV from cycle to cycle, where the settling at typ halves every cycle.
Taking out a settling that halves every cycle made the slow_cold steps scatter more (1.371 to
1.681 mV), so the scatter is not the settling that the post allows (at most 0.05 LSB in the last
cycle). At typ and fast_hot the steps follow the bit pattern within 0.01 mV. The cause of the
scatter at slow_cold, whether the simulator's tolerance (reltol 1e-3 of about 0.6 V nodes) or a
disturbance in the circuit, has not been separated, and the row stands in signoff/pending.

The clean-clone make check of that branch (commit 32aacd0, with the compact array merged) failed
on one run: the calibration bench at slow_cold, mismatch sample 4, stopped on 'timestep too small'
at node vcm (doc/failures.rst). So spice/trimdac.spice keeps the earlier trim DAC, whose runs are
above, and the branch stays apart until that run converges.

## Phase lines from sources, to cut the bench's CPU (branch trim-cut)

This version of the bench leaves out the clock generator and the XSPICE code source. Four pulse
sources drive ph1, ph1b, ph2 and ph2b through resistors that stand for the clock generator's
drivers. The code bits come from PWL sources through the same kit buffers, so ngspice keeps its
default trtol of 7 instead of cutting it to 1. The deck also sets `klu` and a 2 ns maximum step.
The walk leads every code after the first with one cycle of the code beyond it and then holds it
3 cycles (12 cycles for -15 from power-up and 8 for +15), 138 cycles against 202. The settle
check of the post is unchanged. The post also fails a corner whose ph1 is not where the table of
phase timing puts it, or that has no entry in that table.

### Phase timing

The gaps and 10 to 90% edges are those of the timing bench (section "Final netlist" of the clock
generator's run record). The instants that follow a clk edge directly (ph2 and ph2b after the
rise, ph1 and ph1b after the fall), the delays from ph2 to the cells' share gate lines and the
skews between a line and its complement come from the clock generator in the full-walk bench
(runs 1 to 3 below). The full-walk bench has no wire estimates on the phase and replica lines, so
its phase 1 starts earlier than in the whole IP:

| Corner | Gap ph2 to ph1, full walk / timing bench, ns | Gap ph1 to ph2, ns | Phase 1 at ph1, full walk / sources, ns |
|---|---|---|---|
| typ | 0.212 / 0.319 | 0.300 / 0.303 | 4.656 / 4.549 |
| slow_cold | 0.320 / 0.531 | 0.476 / 0.483 | 4.466 / 4.256 |
| fast_hot | 0.156 / 0.222 | 0.214 / 0.216 | 4.744 / 4.678 |

The line loads (0.54, 0.62, 0.44 and 0.08 pF for ph1, ph1b, ph2 and ph2b at typ) were taken from
the charge that the sources delivered in run 4. The driver resistances were set so that the lines
kick as far as the clock generator's when the other lines switch: 43, 24, 27 and 90 ohm at typ,
30, 19, 27 and 81 ohm at fast_hot. At slow_cold they are the typ values scaled by how much slower
the clock generator's edges settle there (47, 28, 41 and 112 ohm). The ramps of the sources make
up the rest of each edge. The lines then crossed half supply within 7 ps of the table, and the
gaps came within 4 ps of the timing bench's. The edges came within 4 ps of the timing bench's,
except ph2b at fast_hot (76 against 69 ps) and ph1 at slow_cold (90 against 98 ps).

### Runs

Every run was `signoff sim` of a copy of signoff/mixer.toml at one corner with `--samples 0`, at
most two side by side, on a machine that ran 7 to 13 ngspice processes on its 8 cores. The copies
of the deck also saved the phase lines, the share gate lines of cell 1 and the source currents.
CPU is the user time of the `signoff sim` process (ngspice and the post), and the iterations and
time points are from `rusage all`. Every run went through without a time step too small.

| Run | Deck | Corner | CPU s | Iterations | Accepted / rejected points | LSB mV | Largest / smallest step mV | Range + / - mV | Code 0 mV | Settling LSB |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | full walk, 202 cycles | typ | 398.5 | 97735 | 19578 / 5456 | 1.529 | 1.578 / 1.467 | 22.95 / 22.93 | -0.013 | 0.013 |
| 2 | full walk | fast_hot | 407.6 | 100153 | 19600 / 6358 | 1.573 | 1.620 / 1.509 | 23.61 / 23.59 | -0.012 | 0.014 |
| 3 | full walk, cut to 14 cycles for the phase timing | slow_cold | 38.9 | 7348 | 1420 / | | | | | |
| 4 | sources, 10 ohm drivers, 20-cycle first hold, 146 cycles, 0.5 ns maximum step | typ | 235.3 | 55036 | 15132 / 2 | 1.511 | 1.557 / 1.441 | 22.65 / 22.68 | +0.015 | 0.015 |
| 5 | as 4 | fast_hot | 226.9 | 54180 | 15080 / 55 | 1.552 | 1.590 / 1.491 | 23.26 / 23.29 | +0.017 | 0.015 |
| 6 | as 4, codes -15, 0 and +15 only (46 cycles), trtol 1 | typ | 70.2 | 18895 | 5348 / 304 | | | | | |
| 7 | as 6 with trtol 7, gaps and edges of the full walk | typ | 68.6 | 16014 | 4573 / 2 | | | | | |
| 8 | sources as committed, 138 cycles | typ | 203.8 | 49889 | 13455 / 2 | 1.520 | 1.567 / 1.455 | 22.79 / 22.82 | +0.016 | 0.017 |
| 9 | as 8 | fast_hot | 200.8 | 47862 | 13215 / 16 | 1.566 | 1.611 / 1.503 | 23.47 / 23.51 | +0.017 | 0.017 |
| 10 | as 8 | slow_cold | 233.8 | 50910 | 13586 / 72 | post failed | | | | |

Run 3's post failed as it must on a record that ends early. Runs 6 and 7 read the settled levels
of -15, 0 and +15 from their samples: -22.654, -0.001 and +22.652 mV with trtol 1, and -22.604,
-0.001 and +22.603 mV with the full walk's gaps and edges (run 1: -22.939, -0.013 and +22.934 mV).

### Against the full walk

Runs 8 and 9 took 51% and 49% of the full walk's CPU at typ and fast_hot, and 51% and 48% of its
iterations. An iteration cost the same 4.1 ms in runs 1 and 8, although the clock generator's 38
devices were gone, presumably because the machine carried more runs during run 8 (load 12 against 7).

| Corner | Figure | Full walk | Sources | Difference |
|---|---|---|---|---|
| typ | largest step, mV | 1.578 | 1.567 | -0.011 |
| typ | range +, mV | 22.947 | 22.789 | -0.158 |
| typ | range -, mV | 22.927 | 22.822 | -0.105 |
| fast_hot | largest step, mV | 1.620 | 1.611 | -0.008 |
| fast_hot | range +, mV | 23.608 | 23.466 | -0.142 |
| fast_hot | range -, mV | 23.587 | 23.509 | -0.078 |

The largest step agrees within 0.011 mV, the ranges do not agree within 0.01 mV. Level by level,
the sources give every level 0.5% less offset than the clock generator, and code 0 sits 0.028 mV
higher. The runs separate the causes as follows:

- The phase lines' waveform at the end of phase 1 sets the trim charge, because the units' small
  switches inject a sizeable share of a unit's charge as ph1 falls. With the clock generator, ph1
  overshoots the supply by 82 mV just before it falls (typ), since ph1b rises against its driver.
  With 10 ohm drivers the overshoot was 19 mV and every level 1.5% smaller (runs 4 and 7); with
  the drivers above it is 52 mV and the levels are 0.5% smaller. At fast_hot the overshoot is
  80 mV against 63 mV, at slow_cold 90 mV against 28 mV.
- The whole IP's later start of phase 1 makes the levels 0.2% larger (runs 6 and 7 against each
  other), so it does not explain the difference.
- trtol 7 against 1 moved the levels of -15 and +15 by 0.014 mV (runs 4 and 6).
- The lead cycles leave every level about 0.01 of a step past its value at typ and fast_hot
  (0.016 mV), where the full walk leaves it 0.011 mV short. This moves the ranges by up to
  0.03 mV, and the first and last steps by +0.02 and -0.03 mV, which are the smallest steps.

### Settling at slow_cold

Run 10 failed the settle check on several codes, most on +7 (0.168 LSB), -8 (0.128), +11, +3 and
+8 (about 0.09 LSB). Each is a code whose lead cycle leaves some of its units idle for one cycle,
such as +8 (1000) ahead of +7 (0111). The first cycle after the lead then moves the output the
wrong way or hardly at all, and the level is approached over four to six cycles instead of
halving its error every cycle:

| Code | Lead | Samples from the level before, mV |
|---|---|---|
| +7 | +8 | 9.102, 11.702 (lead), 11.573, 11.052, 10.799 |
| -14 | -13 | -22.502, -21.060 (lead), -21.218, -21.108, -21.055 |

At slow_cold a unit recharges only about 90% in phase 1, so a unit that sat out one cycle
delivers more charge than one in steady use. At typ and fast_hot the levels approach as a first
order (0.44 of the error left a cycle) and the lead works. The full walk's 0.031 LSB after 6
cycles at slow_cold is of the same order, which suggests that a code there needs about 6 cycles
after its units change, led or not.

The levels of -15, 0 and +15, which have no lead or a lead without idle units, settled in run 10
(at most 0.002 LSB): -22.502, +0.002 and +22.476 mV. The ranges are therefore about 22.47 and
22.50 mV at slow_cold with the whole IP's phase timing, against 23.15 and 23.12 mV in the full
walk. Part of the difference is the sources' smaller ph1 overshoot (28 mV against 90 mV), which
lowered the levels by 0.5% at typ with a 30 mV shortfall. The rest is the phase 1 that is 0.21 ns
shorter. Whether the range holds at slow_cold in the whole IP has not been run.

### Open

The bench on this branch fails at slow_cold, so it cannot stand in for the full walk yet. A walk
that holds every code about 6 cycles at slow_cold would need about 190 cycles, and with the
per-cycle saving of runs 8 and 9 (361 iterations a cycle against 484) it would take about 70% of
the full walk's CPU. The table of phase timing covers typ, slow_cold and fast_hot only, so the
post fails the bench at the corners of benches/crossings.toml. The slow_cold drivers are scaled,
not matched, and the slow_cold loads are those of typ.

## The trim DAC inside the whole IP

The phase-source runs above read ranges of about 22.5 mV at slow_cold with the whole IP's phase
timing, against 23.1 mV in the full walk, whose clock generator drives the array without the IP's
estimated line loads. A hand run of the whole IP at slow_cold settled that: the schematic `mixer`
with the input held, the comparator powered down, the LO code alternating 8 and 7 as mixcal
drives it during the search, and trim codes +15, 0 and -15 held from power-up (40 cycles each,
trtol 1) gave +22.070, 0.000 and -22.070 mV, so ranges of 22.07 mV.

The trimdac bench now walks the same staircase (-15 to +15 codes, 202 cycles) on the whole IP in
that state, so every phase line carries the IP's loads. `signoff sim` at the three corners, three
runs side by side on an otherwise idle machine, on the netlist of commit 0900164 with the bench's
options and KLU:

| Corner | LSB, mV | Largest / smallest step, mV | Range + / -, mV | Code 0, mV | Settling, LSB | Elapsed s | Iterations |
|---|---|---|---|---|---|---|---|
| typ | 1.520 | 1.569 / 1.457 | 22.80 / 22.79 | -0.013 | 0.012 | 999 | 118182 |
| slow_cold | 1.470 | 1.526 / 1.420 | 22.05 / 22.05 | -0.017 | 0.026 | 1141 | 131922 |
| fast_hot | 1.566 | 1.612 / 1.514 | 23.50 / 23.49 | -0.012 | 0.010 | 1012 | 117198 |

Against the full walk on the array and clock generator alone in the clean-clone run of commit
c445c98 (ranges 22.95, 23.15 and 23.61 mV, largest steps 1.578, 1.587 and 1.620 mV), the ranges
are 0.5 to 0.6% smaller at typ and fast_hot and 4.8% smaller at slow_cold. The LSB now spans
1.470 to 1.566 mV over the corners, 6.5%, wider than the window of about 6% that a least range of
22.5 mV and a largest step of 1.59 mV leave. So trim_range_positive and trim_range_negative miss
at slow_cold and trim_step_max at fast_hot; all three stand in the pending list. The units recharge
their top plates through minimum switches that settle about as far as the cells sample, and at
slow_cold the IP's shorter phase 1 leaves them further from settled than the full walk did.

## On the extracted array

With the whole IP on the extraction of the array drawn with plate bars inside its rows, the
sampling switches 10% wider and the clock generator sized for the drawn lines (branch
ip-extraction at commit 535eb35), `signoff sim signoff/mixer.toml trimdac --corner
typ,slow_cold,fast_hot -j 3` gave:

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| LSB, mV | 1.444 | 1.382 | 1.473 |
| largest step, mV | 1.489 | 1.434 | 1.517 |
| least step, mV | 1.380 | 1.342 | 1.420 |
| range, positive / negative, mV | 21.66 / 21.65 | 20.74 / 20.72 | 22.10 / 22.09 |
| code 0, mV | +0.072 | +0.055 | +0.088 |
| largest settling left, LSB | 0.010 | 0.022 | 0.007 |

Against the schematic array with its estimated lines (section above), every level is about 5%
lower, so the largest step now meets its row at every corner and the ranges miss at every corner.
The spread of the LSB over the corners is 6.6%, against about 6% that the rows leave between the
least LSB for the range (1.5 mV) and the largest step (1.59 mV). Units about 4% larger would put
the ranges at typ and fast_hot and the largest step at fast_hot within 1% of their limits and
still miss the ranges at slow_cold, so the unit size was left as it is.

## A shorter first hold

The first code, -15, is set from power-up, so its hold also covers the start-up transient. The
records of the trimdac bench's clean-clone run of commit 272ab4b (`signoff sim
signoff/mixer.toml trimdac --corner typ,slow_cold,fast_hot -j 3`, 2026-12-26, 20-cycle first hold)
were read again with the post's sampling at shorter holds, by hand:

| First hold, cycles | Settling left at its last sample, LSB (typ / slow_cold / fast_hot) | Its level against 20 cycles, mV (typ / slow_cold / fast_hot) |
|---|---|---|
| 20 | 0.0029 / 0.0044 / 0.0023 | 0 / 0 / 0 |
| 14 | 0.0033 / 0.0035 / 0.0013 | +0.0003 / -0.0013 / +0.0027 |
| 12 | 0.0049 / 0.0048 / 0.0024 | +0.0021 / -0.0052 / +0.0027 |
| 10 | 0.0034 / 0.0076 / 0.0018 | +0.0027 / +0.0027 / +0.0040 |

The first hold is now 12 cycles (194 cycles in all), which moves the level of -15 by at most
5 uV. The other codes keep their 6 cycles: read at 5, the same records settle to 0.058 LSB at
slow_cold, over the post's 0.05 LSB, and the largest step there reads 1.464 mV against 1.441 mV.
These readings take a later sample of a code whose predecessor had settled for 6 cycles, so they
only bound what a shorter walk would give. The bench on 194 cycles has run in the sign-off only.

## Two records

In the sign-off the trimdac runs start about an hour in, once the whole IP's locked rows have
all started, and one 194-cycle record took 30 to 33 minutes under the sign-off's load (clean-clone
run of commit f7460a6, 2026-12-26), so those runs set the end of the run. The walk is now two
records of 104 cycles that run side by side as one command bench (`python3 -m chequer.benches
trimdac`): -15 to 0 codes, and 0 to +15 codes, each from power-up with the first code held 12
cycles. Both records hold code 0, at the end of the first after -1 and at the start of the
second from power-up; the post prints both (trim_zero_after_negative_mv and
trim_zero_offset_mv). The walk takes 208 cycles in all, 14 more than one record, and the bench's
longest run about half as long.

`signoff sim` of a copy of signoff/mixer.toml, bench trimdac, `--corner slow_cold`, on a clone of
the commit that split the walk (2026-12-26, beside the last 15 minutes of a clean-clone sign-off),
against the one-record walk's run of commit 272ab4b at the same corner:

| Figure | One record of 202 cycles | Two records of 104 cycles |
|---|---|---|
| LSB, mV | 1.387 | 1.387 |
| largest / least step, mV | 1.441 / 1.343 | 1.442 / 1.345 |
| range + / -, mV | 20.82 / 20.79 | 20.80 / 20.80 |
| code 0, mV | 0.052 | 0.069 from power-up, 0.052 after -1 |
| largest settling left, LSB | 0.022 | 0.022 |
| CPU s | | 977 and 971 |

Code 0 from power-up sits 0.017 mV above code 0 after -1, about 1% of an LSB.
