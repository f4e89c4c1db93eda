# Simulator options against a tight reference

The calibration bench at typ, cut to 40 cycles (reset, the sign decision and the first two
magnitude bits), was run by hand with ngspice 45 on the schematic netlist of commit 5643e81, once
for each setting below. The reference used reltol 1e-4 and a 0.1 ns maximum step. Every other run
kept the benches' reltol 1e-3, chgtol 1e-13, abstol 1e-10 and 0.5 ns maximum step. The error is the
largest difference of the 40 phase-1 output samples from the reference. The runs shared the
machine with up to eleven other ngspice runs, so the CPU times carry about 10% of noise.

| Setting | CPU s | Accepted / rejected time points | Iterations | Largest error, mV |
|---|---|---|---|---|
| reference (reltol 1e-4, 0.1 ns step) | 718 | 10216 / 2963 | 47681 | 0 |
| benches as they were (SPARSE) | 358 | 3978 / 1020 | 22378 | 0.062 |
| option klu | 309 | 3978 / 1020 | 22378 | 0.062 (KLU and SPARSE within 4 nV) |
| option method=gear | 401 | 5154 / 1557 | 27605 | 0.049 |
| option xtrtol=7 | aborted | 'timestep too small' at 215 ns on node vcm | | |
| option xtrtol=3 | 241 | 2878 / 479 | 17515 | 0.153 |
| option xtrtol=7, reltol 1e-4, klu | 327 | 4399 / 1149 | 24568 | 0.034 |

With the kit's PSP models the device evaluation ("matrix load") took 92% of the analysis time
(298 of 323 s in the KLU run), about 13 ms an iteration for the whole IP, so the solver only
changes the other 8%. The whole-IP benches now set `klu`. ngspice's `reset` drops the options,
so the core bench's 400 mV record, which follows a reset, ran on SPARSE with the default tolerances
until its deck set them again after the reset. The xtrtol settings were not taken:
7 aborts, and 3 more than doubles the sample error for a third less time.

## The core bench without XSPICE

ngspice cuts trtol to 1 whenever an XSPICE device is in the deck. The core bench needs none but
the LO source, so its codes were tried from PWL sources. The 50 mV record of the core bench at
typ, cut to 40 cycles, was run by hand three times on the netlist of commit 6f523a3, all with KLU:

| Setting | CPU s | Accepted / rejected time points | Iterations | Largest error, mV |
|---|---|---|---|---|
| reference: PWL, reltol 1e-4, 0.1 ns step | 441 | | | 0 |
| d_source and dac_bridge (trtol 1) | 315 | 4236 / 1013 | 22169 | 0.052 |
| PWL (trtol 7) | 209 | 2538 / 223 | 15259 | 0.094 |

The PWL sources were then taken into the core and array benches, and the next sign-off run
stopped on 'timestep too small' at vcm in the 400 mV core record at typ (at 416 ns) and in the
extracted array's bench at typ and fast_hot, as xtrtol=7 had in the calibration bench. Both
benches went back to the d_source table, and the PWL sources were removed.

### PWL sources with vcm decoupled

Since xtrtol and the PWL sources had both stopped at vcm, a third attempt put 2 pF of MIM from vcm
to vss inside the IP (100 ps with the bench's 50 ohm reference), with the PWL sources again in
the core and array benches, on the compact array (branch cpu-cut, commit 2f5b8f0). Each run was
`signoff sim` at one corner, eight runs side by side:

| Bench | Corner | Result | CPU s |
|---|---|---|---|
| array | typ | ran through, gain_error_db 0.191 | 1768 |
| array | slow_cold | ran through, gain_error_db 0.954 | 1754 |
| array | fast_hot | ran through, gain_error_db 0.069 | 1644 |
| core | typ | 'timestep too small' at vcm at 1.246 us, in the 50 mV record | |
| core | slow_cold, fast_hot | stopped by hand at 2434 s, still in their first record | |

The same drawing with the d_source table and without the decoupling (branch land, commit
3e8a430, also eight runs side by side) took 2403, 2488 and 2334 s at typ, slow_cold and fast_hot
and gave 0.191, 0.992 and 0.037 dB, so the PWL sources took 27% off the array bench. The core bench stopped where the first attempt
had not, so the decoupling does not remove the cause, which lies in what switches onto vcm and
not in its source impedance. The decoupling and the PWL sources stay off the product.

### PWL sources with method=gear

Since the notes on the kit name method=gear as a cure for a time step too small with its MOS, the
core bench ran with the PWL sources, without the decoupling, and `option ... klu method=gear`
(branch cpu-cut, commit fd43276), eight to nine runs side by side. ngspice's reset dropped the
options, so the 50 mV record ran with gear and KLU and the 400 mV record with the trapezoidal
method and SPARSE.

| Corner | Result | gain_error_db | compression_db | Wall time, minutes |
|---|---|---|---|---|
| typ | ran through | 0.0117 | 0.0089 | 50.6 |
| slow_cold | ran through | 0.666 | 0.563 | 53.5 |
| fast_hot | ran through | 0.153 | 0.027 | 60.5, the last 25 minutes beside a clean-clone make check |

Both records ran through at the three corners. Their wall times include eight cores shared
among eight to eleven runs, and their CPU time was not recorded. The product's core bench with the
d_source table took 53 to 58 CPU minutes a run in the clean-clone run of commit 37c9c60 (README),
so the saving has still to be measured on one core.

A second pair set the options again after the reset, so that both records ran with gear and KLU
(branch gear-core, commit 8a031d1), nine to eleven runs side by side, the last 20 minutes of them
beside a clean-clone make check:

| Corner | Result | gain_error_db | compression_db | 400 mV record's gain error, dB | Wall time, minutes |
|---|---|---|---|---|---|
| typ | ran through | 0.0117 | 0.0142 | -0.0025 (trapezoidal: +0.0206) | 50.7 |
| slow_cold | ran through | 0.666 | 0.542 | -0.124 (trapezoidal: -0.103) | 56.5 |

The 50 mV figures are those of the first pair, and gear moved the 400 mV record's gain by about
0.02 dB against the trapezoidal method. The combination has not yet been checked against a tight
reference, nor run at fast_hot with gear in both records, so it is not in the product.

## The array bench from bench sources

The array bench now drives the extracted array from pulse and PWL sources alone (Drawn array runs,
section "Bench sources"), so it holds no XSPICE device and runs with ngspice's own trtol of 7,
with `option klu` and the bench's reltol 1e-3, chgtol 1e-13, abstol 1e-10 and 0.5 ns step. The
first three runs are `signoff sim signoff/array.toml array` with the trim DAC and comparator as
transistors, the other three the bench rows of `signoff run signoff/array.toml` with their
stand-in, two runs side by side.

| Corner | Outputs loaded by | Result | Accepted / rejected time points | Iterations | CPU s |
|---|---|---|---|---|---|
| typ | transistors | ran through | 25608 / 215 | 85800 | 482 |
| slow_cold | transistors | ran through | 23895 / 1 | 82961 | 463 |
| fast_hot | transistors | ran through | 25042 / 1 | 83148 | 478 |
| typ | stand-in | ran through | 25608 / 214 | 82946 | 350 |
| slow_cold | stand-in | ran through | 23894 / 1 | 78014 | 315 |
| fast_hot | stand-in | ran through | 25038 / 1 | 80478 | 366 |

No run stopped on a time step, so no cause had to be searched at vcm. The earlier stops came
with the clock generator, LO register and decoder in the deck. This bench kept the trim DAC and
comparator as transistors and ran through, so PWL sources and trtol 7 alone do not stop the
extracted array. Its trim DAC sits at code 0, though, with no unit on the outputs, so the trim
DAC with every unit switched is not cleared by these runs. The matrix load took 90% of each
run. Against the whole-IP bench with trtol 1 (0.191, 0.992 and 0.037 dB), the
gain error moved by -0.040, +0.045 and -0.019 dB, of the size that xtrtol=7 moved the core
bench's gain (up to 0.08 dB), against 0.46 dB of margin at slow_cold.

## xtrtol=7 in the chip bench

The chip bench runs the whole IP from reset through calibration into a 50 mV and a 400 mV record
of 200 samples each, in two ngspice runs side by side (259 cycles each). Both records were run at
typ with and without `xtrtol=7`, and at slow_cold and fast_hot with it, by `signoff sim` on the
schematic netlist of commit a96bca5, with the bench's reltol 1e-3, chgtol 1e-13, abstol 1e-10,
KLU and 0.5 ns maximum step. Up to fourteen ngspice runs shared the 8 cores meanwhile, so the
iteration counts compare the settings better than the times.

| Corner | Options | gain_error_db (50 mV) | 400 mV gain error, dB | compression_db | spur_rejection_db (400 / 50 mV) | Transistor power, mW | Iterations (50 / 400 mV) |
|---|---|---|---|---|---|---|---|
| typ | trtol 1 | +0.0003 | +0.0211 | 0.0208 | 33.200 / 33.193 | 0.572 | 151599 / 147656 |
| typ | xtrtol=7 | +0.0009 | -0.0269 | 0.0278 | 33.175 / 33.171 | 0.582 | 101564 / 102171 |
| slow_cold | xtrtol=7 | -0.668 | -0.098 | 0.570 | 33.430 / 33.037 | 0.450 | 113671 / 114885 |
| fast_hot | xtrtol=7 | +0.105 | +0.056 | 0.048 | 33.241 / 33.298 | 0.798 | 104549 / 104275 |

Every record ran through, calibrated in 43 cycles and needed no rerun. The clean-clone make
check of commit c445c98, whose records start from a 7-cycle reset (269 cycles each), gave the same
figures with xtrtol=7 within 0.0003 dB (gain error 0.0008, 0.668 and 0.105 dB, compression 0.028,
0.570 and 0.048 dB at typ, slow_cold and fast_hot), again without a rerun. xtrtol=7 took 32% of the
iterations off at typ. Against the rows' margins the errors are small:

| Row | Limit | Worst figure with xtrtol=7 | Error of xtrtol=7 | Margin left |
|---|---|---|---|---|
| function_typical, function_corners, conversion_gain | at most 1.5 dB | 0.668 dB at slow_cold | 0.0006 dB at typ here; 0.080 dB at slow_cold and 0.060 dB at fast_hot on the whole core records against a reltol 1e-4, 0.1 ns reference | 0.83 dB |
| compression | at most 1.0 dB | 0.570 dB at slow_cold | 0.007 dB at typ here; 0.070 dB at slow_cold on the core records | 0.43 dB |
| spur | at least 26 dB | 33.18 dB at typ | 0.025 dB | 7.2 dB |
| power (the transistors' part) | at most 1.0 mW | 0.582 mW at typ | +0.010 mW (1.7%) | 0.42 mW less the logic's share |

The core records against the reference are those of the notes on the simulator options (whole
214-cycle records of the landed netlist, before the chip bench existed). So the chip bench takes
`xtrtol=7`. The calibration bench does not, because it moved the trim levels by 4% and stopped
one run (runs/calibration_cut.md, sections "Simulator options" and "The time step collapse").
The array bench has no XSPICE device and runs with ngspice's own trtol of 7 (section above).

Every record of both runs printed 'XSPICE time is behind vtime' from the d_cosim instance, once a
cycle after done (127 times with xtrtol=7, 46 with trtol 1), at the instants at which the LO table
launches a code, with the two times 2 ps apart. It does not depend on the tolerance, and the
records' spurs sit within 0.1 dB of the LO table's own.

## Where the time step collapses

Two stops with a time step too small were taken apart:

- The calibration bench at typ with `xtrtol=7`, on the present netlist, stopped at 160.544 ns,
  0.1 ns after a fall of ph1 while the hold pair was on. The sampling switches of the 15 cells
  return their charge onto inp and inn as ph1 falls, and the hold pair passes it into vcm at
  0.63 mA a side. vcm, inp and inn have time constants of tens of picoseconds, and with xtrtol=7
  the step across the edge grew to 80 to 100 ps, the trapezoidal rule rang on them and Newton
  failed at vcm (runs/calibration_cut.md, section "The time step collapse").
- The calibration bench of commit 5643e81 with `xtrtol=7` and KLU, cut to 40 cycles, stopped at
  215.152 ns with trouble at node clk. At the last accepted point the LO code that mixcal launches
  on that clk edge (7 to 8, all four bits, about 0.05 ns after the edge through the d_cosim and
  its bridges) was swinging at the lo_register flip-flops' data inputs (lo0_b from 1.30 to
  0.15 V) while their clock clkd rose (0.63 to 1.10 V) and their internal clock nodes fell, and
  the step had grown to 51 ps. Two variants of the same deck ran the 40 cycles through: with
  `method=gear`, and with the d_cosim's delay raised from 10 ps to 1 ns, which moves the code past
  the capture.

Both are regenerative or stiff events that the looser truncation tolerance steps across in one or
two large steps, and the gear method, which does not ring, passes both. The whole-IP chip bench
keeps `xtrtol=7` with the trapezoidal method, because it ran through at the three corners, and its
runner reruns a record that stops on a time step too small once with `method=gear` and prints
chip_small_rerun_gear and chip_large_rerun_gear. The calibration bench runs through the same runner
without xtrtol, so a stop there is rerun the same way.
