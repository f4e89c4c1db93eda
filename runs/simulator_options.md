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
