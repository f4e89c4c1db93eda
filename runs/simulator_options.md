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
changes the other 8%. The whole-IP benches now set `klu`. The xtrtol settings were not taken:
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
