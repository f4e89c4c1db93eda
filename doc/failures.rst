Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. The runs are the
benches named, at the corner given, on the schematic.

Simulation time of the first netlist
   The first whole-IP netlist took 28 s a cycle at typ, so the core bench alone would have run
   for hours. Cause: a 0.1 ns maximum step, reltol 1e-4, and about 1,500 PSP devices, each costing
   about 10 us an iteration. Fix: the output-side dummies of the share switches became one line of
   one finger a cell (every cell opens exactly one share switch onto each output, whatever the
   code), the plate-side dummies serve both polarities of a plate, the trim bits join the plates of
   their units, and the benches run with a 0.5 ns maximum step and reltol 1e-3. A cycle now
   takes 5 to 10 s. The effect of halving the step is recorded in the README.

Failed operating point of the whole IP
   ngspice could not find an operating point of the whole IP ("timestep too small" after gmin
   and source stepping). Cause: the latches and the non-overlap loop have no unique DC solution.
   Fix: the IP benches start from zero with uic, as a power-up, and the first cycles are left out
   of every record.

Sampling time constant at slow_cold
   The cell bench gave 2.85 ns at 0.6 V a side against the plan's 2.4 ns, with a 7 um PMOS.
   Cause: at 1.08 V and -40 C both devices of the transmission gate are barely on at mid-range,
   and the dummies and plate parasitics add to Ci. Fix: the sampling PMOS went to 13 um
   (2.39 ns with the final share switches); 11 um gave 2.45 ns.

Trim LSB
   With 1.95 um units the trimdac bench gave a 1.59 mV LSB at typ. Cause: the plate parasitics
   of each unit and its switches add to its charge. Fix: 1.9 um units.

ph1b edge
   The timing bench gave 175 ps ph1b edges at typ against 150 ps. Cause: the 13 um sampling
   PMOS put about 1.2 pF on ph1b, and the pre-driver was 3 um. Fix: larger NAND, pre-drivers and
   24 um / 48 um final drivers on ph1 and ph1b.

Comparator offset that followed the last decision
   0.6 mV of offset depended on the previous decision. Cause: the SR latch loaded the two
   StrongARM outputs unequally in each state. Fix: identical buffers between the StrongARM and
   the SR latch.

Comparator mirror ratio
   The preamp tail mirror gave 2.6 instead of 2. Cause: the threshold moves with finger width.
   Fix: every mirror device uses 4 um fingers.

Comparator power in power-down
   7.5 uW in power-down. Cause: the sense decode kept switching about 50 fF of switch gates with
   ph1. Fix: pd also gates the sense NAND, now a NAND3 (0.1 uW).

Comparator kickback onto the offset storage
   0.64 mV offset at slow_cold. Cause: the StrongARM kept strobing during auto-zero and its
   reset kick landed on the storage capacitors as az opened. Fix: az also holds the latch in reset.

Comparator error from the phase-2 step
   0.29 mV error after a 6 mV phase-2 step. Cause: the preamp gates kept the charge of the last
   phase 1, which then shared onto the array output. Fix: the preamp inputs are shorted together
   whenever the sense pair is open. Tying them to vcm instead was too slow at slow_cold and gave
   a common-mode step every phase 1.

Trim LSB at slow_cold
   The trimdac bench gave a 2.43 mV LSB at slow_cold against 1.54 mV at typ. Cause: in steady
   state the cells remove the trim charge each cycle only as far as sampling and sharing settle,
   and the share switches (2.3 um PMOS) settled to about 70% in phase 2 at slow_cold. The trim
   step grows as the inverse of that. Fix: 6 um share PMOS with matching dummies and gating
   (1.80 mV at slow_cold, 1.50 mV at typ).

Comparator offset with mismatch
   With 6 mismatch samples the input-referred offset after auto-zero reached 0.51 mV at typ
   (sigma 0.37 mV) against the 0.4 mV budget. Cause: the StrongARM input and cross-coupled pairs
   (4u/0.2u and 2u/0.13u) referred through a preamp gain of about 18; everything ahead of the
   latch stayed under 0.09 mV. A first fix (8u/0.2u input pair, 3u/0.2u cross pairs) gave
   0.90 mV on new draws; the second (16u/0.3u input pair, 6u/0.3u cross pairs, 296 fF storage,
   stage-1 gain 4.9) gave a sigma of 0.28 mV and worst samples of 0.63, 0.76 and 0.70 mV at typ,
   slow_cold and fast_hot. The row stays open; the next step is more preamp gain from more
   preamp current.

Trim range read before settling
   The trimdac post read the -15 level 5 and 6 cycles after a jump from +15 to -15 codes and
   gave -25.66 mV at slow_cold, where the output settles at -26.87 mV. Cause: the output pole is
   about 0.5 a cycle, so a 30-code jump still creeps after 6 cycles. Fix: the bench walks from -15
   to +15 one code a step, holds the first code 20 cycles and every other code 6, and the post
   takes the last sample of each code and fails when it still moves by more than 0.05 LSB.

Trim LSB at slow_cold with larger sampling switches
   Short runs of the trimdac bench (codes -15, 0 and +15 only) on trial netlists gave the trim
   LSB at slow_cold and typ: 1.45 and 1.23 mV with every sampling device four times wider, 1.65
   and 1.46 mV with the sampling PMOS and its dummy twice as wide, and 1.78 and 1.45 mV with the
   share switches four times wider, against 1.80 and 1.50 mV in the first cut. Cause: the wider
   devices and their dummies add plate capacitance, which takes part in every share and lowers
   the LSB at every corner, so slow_cold stayed 13 to 23% above typ. Sampling is the larger part
   of the incompleteness, and sharing about 3% at slow_cold. Twice the sampling PMOS would also
   add about 1.4 pF of switched gate, about 0.2 mW of clock power. Fix: the cells keep their
   sizes and the trim units charge through switches that settle about as far as the cells do.

Trim charge tracking the cells
   Short runs with the top-plate switch of every trim unit cut to a 0.15 um PMOS (L 0.2 um) and a
   0.15 um NMOS (L 0.13 um) gave LSBs of 1.47, 1.52 and 1.51 mV at typ, slow_cold and fast_hot.
   A 0.25 um PMOS gave 1.58 mV at slow_cold, PMOS lengths of 0.5 and 1.0 um gave 1.54 and 1.52 mV,
   and a 0.5 um NMOS gave 1.44, 1.56 and 1.47 mV. Cause: at slow_cold the PMOS sets how far a unit
   recharges, while the NMOS does most of the recharge from the low end and also lowers the
   charge at typ and fast_hot. Fix: the 0.15 um pair, the smallest device, leaves slow_cold and
   fast_hot about 3% above typ.

Trim steps disturbed at slow_cold
   The first staircase run at slow_cold gave steps of 1.40 to 1.74 mV, and the post failed
   because code +13 still moved 0.063 LSB in its last cycle. Cause: the codes were launched
   0.3 ns after the clk rise, while phase 2 still ends there at slow_cold, and each code edge
   moved the last share of the code before it by 0.078 mV (two short runs that differ only in
   the launch time). Fix: the codes change 2.5 ns after the clk rise, inside phase 1 at every
   corner.

Trim weights fitted without the output compression
   The second staircase run (units of 1.82, 1.91, 1.93 and 1.94 um) gave largest steps of 1.59,
   1.79 and 1.61 mV at typ, slow_cold and fast_hot, at the carries into bits 2 and 3. Cause: the
   units had been set from a plain binary fit of the first run, but the output compresses the
   upper codes by about 3% at typ, because every enabled unit also shares the offset it builds
   (V = W (1 - 0.0021 W / 1.5 mV) fits the codes to 3 uV rms). The plain fit took the
   compression for a heavy bit 0, so bit 0 came out 2.3% light. At slow_cold bits 2 and 3 also
   recharged 3 to 5% further than bit 0. Fix: units set from a fit with the compression (1.845,
   1.915, 1.93 and 1.935 um) and six PMOS fingers for bit 3, which gave 1.55, 1.60 and 1.59 mV,
   with the typ range 22.51 and 22.50 mV. The last run moved bits 2 and 3 to three and five
   fingers and trimmed the units by 0.2%, and met every trim row (the trim DAC run record).
