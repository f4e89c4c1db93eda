Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. The runs are the
benches named, at the corner given, on the schematic unless the entry names the drawn array or its
extraction.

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
   reset kick landed on the storage capacitors as az opened. Fix: az also gates the strobe, so the
   latch stays in reset while az is high. Note that in the IP az falls 0.18 ns after the clk edge
   while the strobe stays high until 0.89 ns, so the latch fires once as auto-zero ends. The
   review of the first cut (C8 in the design review) found the offset unmoved by it at slow_cold
   (0.758 against 0.76 mV), and the comparator bench now times az and the strobe as the IP does.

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

Reset released one edge apart
   Icarus, with the az flop's first edge after release forced one cycle late, left az high for
   good: the latch stayed gated, cmp stayed 0 and every magnitude bit was kept (trim 15 codes,
   residual 22.7 mV), while done rose on time. Cause: rst_n reached every flop of mixcal
   unsynchronised, and az was cleared only in the state that leaves auto-zero. Fix: a two-flop
   reset synchroniser (asserts at once, releases on clk), and az written low on every edge after
   release. The reset test now releases rst_n at six points of the clock period and forces the
   state flop or the az flop one edge late.

Offset from a leakage current
   A leakage current of 6.7 uA into outp (about +19 mV before trim) left 3.17 mV after
   calibration at typ, and -6.7 uA left -3.12 mV. Cause: a DC current into a held output ramps it
   through phase 1 (about 1.7 mV/ns differential, because each output has only 0.14 pF to ground
   and the current also lifts the common mode to 0.67 V), so the comparator, which tracks the
   output with a 1 ns preamp, decides on an earlier value than the phase-1 reading, and one bit was
   dropped at +1.07 mV. The running LO after done then moved the offset by 0.8 mV more. A
   leakage of microamperes onto the outputs is far outside what the IP is designed for, so the
   offset cases now couple a clock line onto the outputs through 28 fF, an offset that holds
   through phase 1 as the IP's own clock feedthrough does.

Non-overlap measured at the NMOS gate lines only
   The timing bench timed phase 1 against rep and crs alone and gave 0.265 ns as the least gap
   at fast_hot. Cause: the PMOS gate lines (ph1b, rep_b, crs_b) switch up to about 100 ps ahead
   of the NMOS lines, so an overlap at a PMOS gate would have passed. Fix: the post takes the
   gate lines of both devices of every switch, and fails when a line still conducts in the middle
   of the other phase. The same first-cut netlist then gave 0.239 ns at fast_hot and 0.654 ns
   as the largest gap at slow_cold.

Largest gap and edges at slow_cold
   With the gate lines of both devices, the first-cut clock generator gave a 0.654 ns gap from the
   end of phase 2 to the start of phase 1 at slow_cold, against 0.6 ns, and 158 and 162 ps
   edges on ph1b and ph2 against 150 ps. Cause: phase 1 waits for the dummy cell's rep, which
   falls about 150 ps after the signal cells' lines, and then on four slow stages (the repn inverter
   at 154 ps, the NAND at 134 ps on 2 um stacks). The drivers were sized for the present
   switches only. A first fix (skewed repn, 4 um NAND stacks, 36 / 72 um ph1b driver) gave
   0.563 ns, but with 1.5 times the sampling and share switches the ph1b edge reached 150 ps and
   the gap 0.586 ns. Fix: 6 um NAND stacks, a 16 / 32 um w1 stage feeding ph1b, ph1 and the
   strobe, and 48 / 96, 32 / 64, 24 / 48 and 9 / 18 um final drivers on ph1b, ph1, ph2 and ph2b.
   The figures are in the record "Clock generator runs".

Offset step in the middle of phase 1
   With the coupled line rising 2 ns into phase 1, +15.1 mV before trim left +1.98 mV after
   calibration at typ (and -1.98 mV for the negative case). Cause: the comparator judged +0.22 mV
   as negative and dropped bit 1, because the 15 mV step reached the preamp 3 ns before the strobe
   and a 1 ns preamp still carried about 5% of it. The IP's own feedthrough arrives as the share
   switches open, before the sense pair closes. Fix: the coupled line rises 0.75 ns after the clk
   edge, as phase 1 begins. Both cases then left 0.60 mV.
Buried layer at the well ties
   The first one-cell trial of the array layout failed NBL.a at its three ntap1 ties. Cause: the
   ntap1 PCell draws its own nBuLay box, and the DRC deck adds the buried layer that it derives
   from the wide NWell of the PMOS row (shrunk by 1.5 um, grown by 0.5 um), which left slivers
   under 1 um between the two. Fix: the drawing script places a copy of the tie without its
   nBuLay box. DRC, LVS and extraction of the cell then passed.

Ideal wire loads against LVS
   LVS of the trial cell refused its schematic ("the schematic holds ideal elements, which can't
   be drawn: XWT, XWB"). Cause: the cparasitic estimates of plate and line wiring inside cell and
   array. Fix: those estimates went from spice/cell.spice and spice/array.spice with the drawing,
   because extraction now supplies the wiring. The ones in spice/mixer.spice, outside the array,
   stay.

Input to output coupling in the array
   The first extraction of the whole array gave 129 fF from inp to outp and 126 fF from inn to
   outn, against 4 to 5 fF on the crossed pairs, close to a unit capacitor of feedthrough. Cause:
   the inp column line ran beside the outp line and the inp bus beside the outp bus, and likewise
   on the other side. Fix: a supply line between inputs and outputs among the column lines and
   among the buses. Each input then coupled 2.5 fF to each output, equal on all four pairs. In
   the final drawing the straight pairs (inp to outp, inn to outn) have 7.8 to 8.0 fF and the
   crossed pairs 6.4 fF.

Output wiring of the array
   After the input fix the extraction still put more than 500 fF from each output to other nets
   (264 fF to vss alone) and 245 fF between the outputs, where the schematic had estimated 20 fF
   a side. Cause: the output tracks of every cell
   ran its whole width in both channels beside shields at minimum space, and the column lines of
   the outputs had neighbours 0.3 um away over 700 um. Fix: the devices on the outputs sit next
   to the column lines, so the output tracks end there, and the outputs keep an empty track or
   column position on either side. In the final drawing each output carries 423 fF to other nets
   and 182 fF to the other output. The array bench takes Cout from the extracted netlist (2.41 pF
   against 2.02 pF from the estimates).

Thermometer order at the drawn pitch
   The first thermometer order, searched on a square pitch, let the first moment of cells 1 to n
   reach 79 um at n = 8, 10, 12 and 14 on the drawn 68.85 x 38.90 um pitch. Fix: the same search
   at the drawn pitch, which bounded the moment by one column pitch (68.85 um). On the final
   77.25 x 47.90 um pitch the same order is still the best that the search finds (82 um at n = 11
   and 13).

Phase and input line capacitance
   After the output fix the extraction still gave 760 to 910 fF on each phase line and 670 fF on
   each input, against 25 and 20 fF estimated. Most of it was coupling between neighbours at
   minimum space, for example 297 fF from ph2 to ph1b and 247 fF from ph2 to ph2b, so the phase
   drivers would also see the Miller effect of complementary lines. Fix: empty tracks and column
   positions between the phase lines and around the inputs, which gave 410 to 555 fF on the phase
   lines and 488 fF on each input. The rest comes with line length (16 cells, two channels each)
   and stays in the extracted netlist that every bench simulates.

Sampling time constant with the drawn plates
   The cell bench simulated the schematic cell, which lost its plate estimates (3 and 6 fF) to
   LVS, and gave 2.36 ns at slow_cold while the extracted plates carried 65 and 42 fF in every
   cell of the first drawing, 24 fF on the compact drawing and 20 and 23 fF on the row-track
   drawing. The cell bench now samples through the extracted array itself (fifteen cells on the
   200 ohm source), and on the row-track drawing it gave 2.453 ns at slow_cold against the 2.4 ns
   row. Cause: the plate parasitics add to 2 Ci on each side, and the plates' Metal1 stripes and
   tracks ran beside inputs, outputs and supplies. Fix: the sampling switches and their dummies
   10% wider (2.390 ns), then the plate stripes joined by a bar inside each row instead of plate
   tracks in the channel and the sampling PMOS in two fingers with the plate on the middle stripe,
   which brought the plates to 12 and 13.5 fF and the time constant to 2.288 ns at slow_cold
   (Drawn array runs, section "Plate bars inside the rows").

Phase edges on the extracted array
   The timing bench on the extracted array gave phase edges of 189 ps (ph1b) and 227 ps (ph2) at
   typ, and 249 and 315 ps at slow_cold, against the plan's 150 ps, and a least gap of 1.13 ns at
   slow_cold against 0.61 ns on the schematic. Cause: 410 to 555 fF of extracted wiring on each
   phase line, where the drivers were sized for 25 fF. Fix: the row-track drawing (171 to 293 fF a
   phase line), then the ph2 and ph2b drivers sized again (next entry).

Offset of the drawn array
   The trimdac bench on the first drawing's extraction gave -3.25 mV at code 0 at slow_cold, where
   the schematic stays at zero. That bench ran the array with every cell straight and read the
   level before it had settled, and it was not rerun in that state. Cause: wiring that couples
   unequally to the two plates of a cell or to the two outputs. The plate swap of the even cells
   cancels a cell's own imbalance except for the one unmatched odd cell. On the first drawing ph1
   coupled 14 fF to the top plate and 0.9 fF to the bottom one, so the held plates differed by
   23 mV and one cell's worth (about -1.65 mV by estimate) reached the output. On the compact
   drawing, in the state of the search, the offset was -0.22 mV at slow_cold: the phase lines
   coupled more to outp than to outn (ph1b by 0.54 fF, ph2 by 0.35 fF), which gives -0.13 mV, and
   the crossed path's crs line coupled 0.47 fF more to the top plate, which gives -0.04 mV. An
   equation of those couplings over the output's 4.8 pF predicts -0.216 mV against -0.219 mV
   simulated. Fix: the row-track drawing holds each phase's coupling to the two outputs equal
   within 0.08 fF and balances the gate lines against the plates, which gave +0.075 mV at
   slow_cold and +0.103 mV at typ, under a tenth of an LSB (runs/offset_extraction.md).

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

Trim range and step at the crossings
   The crossing runs (runs/crossings.md) gave a negative range of 22.43 mV at fast_hot_low,
   ranges of 22.08 and 22.11 mV at slow_bcs and a largest step of 1.614 mV at fast_wcs, against
   at least 22.5 mV and at most 1.59 mV. Cause: fifteen steps must span 22.5 mV while no step
   passes 1.59 mV, so the LSB has a window of about 6%, and the passives against the transistors
   move it further than the three corners do. Not mended yet; the case stands in the pending list.

Time step too small with ngspice's own trtol
   With the LO codes from PWL sources instead of d_source, ngspice kept its trtol of 7 and the
   core bench's 50 mV record ran 1.5 times faster within 0.1 mV of a tight reference over 40
   cycles. In the sign-off run the 400 mV record at typ and the extracted array's bench at typ and
   fast_hot stopped on 'timestep too small' at vcm, as xtrtol=7 had in the calibration bench.
   Cause: with the looser truncation error the step grows past what the switched loads on vcm
   (hold pair, trim units, dummy cell) converge through. Fix: back to the d_source table, with
   which XSPICE cuts trtol to 1, and KLU alone for the time.


Time step too small at a decision next to a trim level
   With the calibration bench's reset cut from 17 to 10 cycles (release at 104.85 ns, 75 cycles),
   the +15 mV case at typ stopped on 'timestep too small' at 391 ns, at the decision of bit 1.
   The coupled offset lies 0.03 mV from the level of trim code 10, so the comparator decides on
   about 0.03 mV and the latch regenerates from almost nothing. The same netlist with the reset
   released at 174.85 ns ran through in the sign-off run of commit baaa247, and with method=gear
   the shorter reset ran through as well (residual 0.010 mV). Fix: the bench keeps its 17-cycle
   reset, which the README's 16-cycle minimum asks for anyway, and the trapezoidal method that the
   simulator-option record checked. The case stays a row, because a decision on almost no input
   is the hardest one for the comparator and the search. The reset was later cut to 7 cycles,
   with the calibration bench run through a runner that reruns such a stop once with method=gear;
   the case ran through without a rerun in the clean-clone run of commit c445c98
   (runs/calibration_cut.md).

Unset trim units with unequal plates
   To take the compression out of the trim steps, unset units were reset to vcm on both plates
   and shared straight in every phase 2 (trial A1 in the trim DAC run record). The steps no
   longer shrank, but the code-0 offset was +0.19 and +0.68 mV at typ and fast_hot and the
   ranges differed by up to 1.4 mV. Cause: the two plates of a unit were switched by different
   devices, so an unset unit still injected a charge of its own. Fix (trial A2): both plates of
   a unit switched alike, which gave 0.000 mV at code 0 at the three corners.

Trim LSB six percent large after the plate fix
   Trial A2 held the LSB within 0.8% over the corners, but at 1.63 to 1.65 mV, above the 1.59 mV
   step row. Cause: the thinner bottom-plate reset switch no longer subtracts its channel charge,
   so each unit delivers more. Fix proposed and not yet run: units cut to a fit of the A2 weights.

Largest trim step at slow_cold read from single levels
   With every unit on the outputs (branch trim-allunits) and the units fitted to an LSB near
   1.54 mV, the trimdac bench met every row at typ and fast_hot but gave a largest step of 1.599 mV at slow_cold
   (at most 1.59 mV). Cutting the units by 1.5% in area lowered the LSB by 1.2% and raised the
   slow_cold figure to 1.628 mV. Cause: at slow_cold single levels read about 0.09 mV off their
   neighbours, so steps come in pairs (1.441 and 1.628 mV around code +10) whose sum is twice the
   LSB; the samples within a code do not settle geometrically there, and the source of the
   scatter is not found. Fix: none yet. The smaller units were kept on that branch, since the slow_cold figure
   follows the scatter and not the unit size, and at typ and fast_hot they leave at least 2.0%
   of margin on the step (1.2% with the larger units) and 1.3% on the ranges (2.5%). The row
   stands in the pending list (runs/trim.md).

Time step too small on vcm with every trim unit on the outputs
   The clean-clone make check of branch trim-allunits (commit 32aacd0: every trim unit on the
   outputs, the compact array merged) ran for about 120 minutes and failed on one run: the
   calibration bench at slow_cold, mismatch sample 4, stopped at 536 ns on 'timestep too small'
   with trouble at node vcm, which the bench feeds through 50 ohm and which the trim DAC now
   switches through twice as many devices (every unset unit's bottom plate is reset to it as well
   as every unit's top plate). Every other row passed or was pending, and the array's configuration passed.
   Cause: the switched loads on vcm, as in 'Time step too small with ngspice's own trtol'; not
   separated further. Fix, on the branch only: 2 pF of MIM from vcm to vss inside the IP, with
   which the calibration bench at slow_cold ran mismatch samples 1 to 4 and the three offset cases
   through (residuals at most 0.071 mV with mismatch, 0.836 mV at the step boundary, 43 cycles).
   The rest of make check has not been run on it, so the product keeps the earlier trim DAC.

Cell tracks cut short in the compact array
   The first extraction of the compact drawing, whose tracks end at their last via, failed LVS
   with the port rep short of two NMOS gates and two diffusions in every cell. Cause: rep leaves
   the array only from the dummy cell, so its track had been taken for a local one and no longer
   reached its column line. Fix: every track that can leave a cell (the lines, the supplies,
   cross and rep) crosses the whole column strip, so the cells stay identical.

Spines between the column lines
   With the local Metal4 spines placed in the empty positions of the column strip, the
   extraction gave 432 fF on inp against 354 fF on inn, 4 fF of it from each of several rep_b
   spines. Cause: those spines sat in the gap beside the inp line and on no other line. Fix: the
   spines sit right of the strip, which gave 353 and 356 fF.

Time step too small at vcm with vcm decoupled
   With 2 pF of MIM from vcm to vss inside the IP and the PWL sources back in the core and array
   benches, the array bench ran through at the three corners 27% faster, but the core bench at
   typ stopped on 'timestep too small' at vcm at 1.246 us, in its 50 mV record, which had run
   through without the decoupling. Cause: not the impedance of vcm, since 100 ps of decoupling
   moved the failure rather than removing it; what switches onto vcm (hold pair, trim units,
   dummy cell, auto-zero switches) has not been separated. Fix: none yet, the product keeps the
   d_source table and no decoupling (runs/simulator_options.md).

Clock edges and largest gap on the extracted array
   With the array simulated as extracted (branch switch), the timing bench at slow_cold gave ph2 and ph2b edges
   of 0.192 and 0.315 ns (at most 0.15 ns) and a largest gap of 0.959 ns (at most 0.6 ns), with
   the clock generator sized for 25 fF array lines. Cause: the extraction has 352 to 463 fF of
   wiring on each phase line and 102 fF on rep, which the dummy cell drives with its 0.8 um
   inverter, so rep reaches half supply up to 0.43 ns after the signal cells' last share line
   turns off. Fix: wider phase-2 drivers and tapers, which brought every edge to at most
   0.131 ns at slow_cold, and a stronger rep sense, NAND A and ph1b pull-down, which took the
   largest gap to 0.872 ns. The rest lies in the replica line of the array, so the row is still
   missed at slow_cold (Clock generator runs, section "Where the largest gap goes at slow_cold").

Replica line apart from the cross lines, with the cell's own inverter
   On branch switch, with the dummy cell's rep line moved to a position of its own between two empty ones and ended
   at the dummy cell (36.7 fF of wiring instead of 102 fF), the timing bench on the extracted array
   at slow_cold gave a largest gap of 0.599 ns, which leaves 1 ps of margin on the 0.6 ns row.
   Cause: the line's wiring is only part of the load, since rep also carries the clock generator's
   input and the mixer's 20 fF estimate of the wire to it, all on the cell's 0.8 um pull-down. Fix:
   rep and crs pull-downs of 1.2 um in every cell, which gave 0.547 ns at slow_cold. Pull-downs of
   1.6 um gave 0.548 ns there but a least gap of 0.170 ns at fast_hot (at least 0.15 ns), against
   0.182 ns with 1.2 um.

Time step too small where the LO register captures mixcal's code
   The calibration bench of commit 5643e81, cut to 40 cycles, with ``xtrtol=7`` stopped at
   215.15 ns on 'timestep too small', trouble at node clk (the run record of the simulator
   options had named vcm for the same setting). The saved nodes at the last accepted point show
   the clk edge at which mixcal first alternates the LO code (7 to 8, all four bits): the code
   leaves the d_cosim and its bridges about 0.05 ns after the edge and the input buffers swing it
   at the lo_register flip-flops while their clock clkd rises, so their data and internal clock
   nodes move together, the step had grown to 51 ps across that race, and Newton failed at every
   smaller step. Cause: a regenerative capture inside its aperture, which the looser truncation
   tolerance steps across. method=gear, or a d_cosim delay of 1 ns that moves the code past the
   capture, each ran the same 40 cycles through. Fix: the whole-IP benches keep ``xtrtol=7`` and
   their runner reruns a stalled record once with method=gear and says so. The race belongs to
   the d_cosim's early launch: the hardened logic's earliest LO code change, 0.53 ns after the
   edge at the fast library, clears clkd and the flip-flop's hold by 0.46 ns or more at every
   corner (timing bench, lo_hold_margin).

Trimdac bench from phase sources
   To cut the trimdac bench's CPU, its clock generator and XSPICE code source were replaced by
   phase sources through driver resistances and PWL codes, with one lead cycle ahead of each code
   and three cycles of hold (138 cycles, half the CPU, branch trim-cut). At typ and fast_hot the
   largest step agreed with the full walk within 0.011 mV, but every level was 0.5% low and at
   slow_cold several codes failed the settle check (0.168 LSB on +7). Cause: the trim charge
   follows the shape of ph1 where the units' switches open (the clock generator overshoots the
   supply by 82 mV there, the sources by 28 to 52 mV), and at slow_cold a unit that sat out the
   lead cycle delivers more charge on its return. Fix: none, the full walk stays (runs/trim.md).
   The same runs read ranges of about 22.5 mV at slow_cold with the whole IP's later phase 1,
   against 23.1 mV in the full walk, whose phase and replica lines carry no wire estimates. This
   has not been run on the whole IP.

xtrtol in the calibration bench
   With ``xtrtol=7`` the cut calibration bench took a quarter of its iterations off, but it stopped
   the nominal run at typ at 160.544 ns on 'timestep too small' at vcm, and at slow_cold with the
   coupled offset it put the output under codes -8 to -12 4% further from the untrimmed level, so
   the step-boundary residual fell from 0.856 to 0.415 mV. Cause: while the hold pair is on it
   passes the cells' sampling charge into vcm at each fall of ph1 (0.63 mA a side at typ), and
   with steps of 80 to 100 ps across that edge the trapezoidal rule rings on vcm, inp and inn;
   the trim units open onto vcm at the same edge. Fix: the calibration bench keeps ngspice's trtol
   of 1 (runs/calibration_cut.md).

Trim range read without the IP's phase-line loads
   The trimdac bench drove the array and trim DAC from the clock generator alone, whose phase and
   replica lines carried none of the IP's estimated loads, and gave ranges of 23.15 and 23.12 mV
   at slow_cold. On the whole IP in the state of the search (input held, comparator off, LO code
   8 and 7 in turn) the same staircase gave 22.05 mV there (at least 22.5 mV), and the LSB spans
   1.470 to 1.566 mV over the corners. Cause: with the IP's loads phase 1 starts later at slow_cold,
   so the trim units, whose minimum switches recharge them about as far as the cells sample, leave
   more of their charge behind. Fix: the trimdac bench now holds the whole IP, so its rows are
   judged on the IP's own timing, and the range rows stand in the pending list; the trim DAC
   itself is not mended yet (runs/trim.md, section "The trim DAC inside the whole IP").

Phase-2 edges and largest gap on the row-track drawing
   With the whole IP on the row-track drawing and the clock generator sized for 25 fF lines, the
   timing bench at slow_cold gave ph2 and ph2b edges of 0.156 and 0.176 ns (at most 0.15 ns) and a
   largest gap of 0.572 ns (at most 0.6 ns). Cause: 322 and 158 fF of wiring on ph2 and ph2b.
   Fix: ph2 32 / 64 um and ph2b 14 / 28 um with their tapers, NAND B stacks of 3 um, which gave
   edges of 0.124 ns and a largest gap of 0.566 ns, then gap inverters of 1 / 1.5 um, which took
   the largest gap to 0.531 ns. On the drawing with plate bars the edges are at most 0.128 ns and
   the gaps 0.220 to 0.529 ns over the three corners.

Plate strap placed before the drops
   The first row-track drawing failed LVS with the top plate shorted to rep_b, and DRC on M4.b and
   V3.b. Cause: the strap's via pad was placed before the PMOS drops existed and landed on one of
   them. Fix: the drops are drawn first and each strap lands on a drop of its own plate.

Wells stopped short of the cell edge
   The same drawing failed NW.b between neighbouring cells. Cause: each cell's NWell ended short of
   its edge, leaving a gap narrower than the rule. Fix: the wells reach the cell edges and merge
   with the neighbours'.

Plates of the left column
   The plates of the left column carried about 1 fF more than the others. Cause: the lowest
   cross-line track beside the plate track existed only in some columns. Fix: every cross-line
   position continues on vss to the end of its row, so every cell sees the same tracks.

Phase coupling to the outputs on the row-track drawing
   The first row-track drawing coupled the phases to outp and outn unequally by up to 0.47 fF.
   Causes: shield tracks shorter than the signal tracks, output dummy channel tracks of unequal
   span, and the two plate groups ending next to different gates. Fix: shields as long as the
   longest row track, dummy channel tracks over the whole dummy block on both sides, and no group
   ending on an inp, inn, outp or outn drop, which left 0.065 fF (0.079 fF on the drawing with
   plate bars).

Bottom plate strap beside Ci
   Moving the bottom plate's strap next to Ci first broke M3.b and M4.b against the n-tap's via
   pads at 0.75 um from Ci, and at 0.21 um from Ci's Metal5 left a notch in a wide line, which our
   own wide-line check caught. Fix: the strap runs flush with the edge of Ci's Metal5 and turns to
   the bars on Metal5 jogs.

mixcal's clock ran on after done
   The flow's power report gave mixcal 0.185 mW after done at typ, against the plan's 0.05 mW;
   with the transistors' 0.794 mW the IP came to about 0.98 mW against the 1.0 mW power row.
   Cause: the 27 flip-flops kept clocking at 100 MHz after done, when none of them changes. Fix: a
   latch-based clock gate (enable latched while clk is low, so the gated clock cannot glitch) stops
   the clock once done is high, and a reset starts it again; the same report now gives 0.043 mW,
   the clock tree up to the gate and the LO path (runs/logic_flow.md, run 4).

Trim launched on the falling clk edge
   One revision moved mixcal's trim outputs to the falling clk edge, taking the trim latches to
   close as ph1 falls just after the rising edge. The flow then gave the trim 5.40 to 6.08 ns
   after the rising edge, while the timing bench has ph1 falling 5.34 ns after it at fast_hot:
   the trim changed as the latches closed, a hold race. Cause: ph1 is high from about 1 ns to
   5.3 to 5.7 ns after the rising edge, so it falls just after the falling edge, not the rising
   one. Fix: the trim moves on the rising edge again and passes the latches in the phase 1 that
   follows; the timing bench now prints its setup and hold margins at the latches (4.18 and 5.18
   ns at the worst corners, schematic blocks with the extracted array, clean-clone run of commit
   17ae64d) beside those of the LO code.

Logic bench judged against the nearest level
   The first logic bench gave 36 failures on the design, two each for 18 calibrations that kept
   the code one step short of the nearest level. Cause: the bench, not the logic. A
   successive-approximation search on a comparator that decides only the sign keeps the largest
   magnitude that leaves the output on the offset's side of the threshold, so it truncates, and
   the plan budgets a whole step of residual for it. Fix: the bench judges each code against that
   search run on settled outputs, with the threshold moved by the settling and ripple allowance
   either way, and the residual against a step plus the comparator's offset; the codes short of
   the nearest level are still counted and printed beside the figure.

Plate load of the model read while the output settled
   The model bench gave a 2.60 mV residual offset at slow_cold against its own 2.5 mV row, with a
   plate load of 10.5 fF. Cause: the plate load came from the output step of the clocked block
   deck, read before the sharing had settled, which biased it low by about three quarters, and
   with it the trim LSB of the model. Fix: a deck that holds the outputs at a settled level for
   the plate load and the array's reset charge; it gives 39.5 fF at typ and 43.1 fF at slow_cold,
   and the model's residual fell to 2.18 mV at slow_cold (model bench on the extracted array's
   block decks, clean-clone run of commit 17ae64d).

Calibration under a live IF
   With a 400 mV IF present from power-up until done, the calibration bench at slow_cold ended at
   trim code -2 and left -2.92 mV against the 2.5 mV offset row (IF phase 3.05 rad, extracted
   array, design of commit 715cf76). Cause: the hold pair, 165 ohm a side at slow_cold, only
   divided the IF behind its 200 ohm source. With the LO alternating 7 and 8, the 45% that
   reached the cells landed on the output as a 40 MHz alias of 4.7 mV peak on the model, and
   mixcal took the alias's value at its one decision a bit for offset. No bench had the IF on
   during calibration, since the calibration bench kept its source off until done and the chip
   bench started its tone after done. Fix: each decision is the majority of five comparator
   decisions on consecutive edges, which see the alias at its five phases and err only within
   0.31 of its peak, and the hold pair is three times as wide (55 ohm a side at slow_cold), which
   halves the alias. On the model either change alone still left up to 3.5 mV for offsets across
   the trim range (runs/live_if.md). The same case then ended at code 0 with +0.107 mV, and
   +0.097 mV at 3.89 rad (clean-clone run of commit 7738cac), and the row
   offset_residual_live_if keeps both.

Trim DAC bench stopped at its time-out
   In the clean-clone run of commit 7738cac the trimdac bench's three runs were stopped after the
   default 30 minutes, so trim_step_max had no value and the sign-off failed. Cause: its 202
   whole-IP cycles took 17 minutes on the machine of the run of 2026-12-25, and this machine took
   about 2.2 times the CPU a cycle, under the full load of the sign-off. A first time-out of 20
   minutes was shorter still and stopped the runs again. Fix: the bench has a time-out of 60
   minutes.

Sign-off past CI's cut-off
   The project's CI of commit df95357 was stopped at its 120-minute cut-off, before its verdict.
   Cause: on this machine a whole-IP cycle costs about twice the CPU of the machine of the runs of
   2026-12-25; the voted search added 12 cycles to every whole-IP run; the trimdac runs, which
   start about an hour in, once the runs of the locked rows have all started, now ran their whole
   walk (46 minutes for 202 cycles in a run of that bench alone on this machine) instead of
   stopping at 30; the chip runner reran a stopped record only once the other record of its pair
   had ended; and pytest ran before the sign-off. Fix: a
   stopped record is rerun as soon as it stops; pytest runs beside the sign-off; the trimdac walk
   runs as two records of 104 cycles side by side, with its first hold cut from 20 to 12 cycles;
   the model's trim deck takes 20 ps steps instead of 10 ps. The figures moved by at most 5 uV
   on the model and 0.02 mV in the trim walk (runs/trim.md, runs/model_step.md). The clean-clone
   runs of commits f7460a6 and 6b914bc took 98 and 96 minutes on 8 cores.
