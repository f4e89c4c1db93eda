Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. Their findings, each with its failing case, are below together with
the fix in the design and the run that covers it. "Passes" means the figure was met in the run
named, at the corners that run covered; the result table of the README gives the figures.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R1
     - LO code captured on the clk edge that ends phase 2, so changing cells connected with the new
       polarity while still holding the old charge (0.5 dB gain loss at typ, 6 dB of spur margin).
       The trim code had the same race.
     - breaks gain at slow_cold
     - ``lo_register`` captures on clk, then latches open in ph1 pass the code on, so cross bits move
       only in phase 1. The trim code is latched the same way inside ``trimdac``. The clock
       generator takes its phase-2 feedback from the replica gate of the dummy cell.
     - timing bench (``cross_margin_ns``, ``decode_slack_ns``); core and chip gain rows. Passes at
       all three corners (cross_bit_margin row, 0.57 ns at least)
   * - R2
     - No power line for the phase drivers; the total reached 1.05 to 1.1 mW.
     - breaks power
     - Driver line in the budget, share switches at a third of the sampling width.
     - chip bench, power of each supply group. The transistors drew 0.51 mW at typ on the first
       cut; with the drawn lines, the logic's share and mixcal's clock gated the power row reads
       0.837 mW at typ (clean-clone run of commit 17ae64d). Passes
   * - R3
     - Settling loss taken as 1 - exp(-T/tau), ignoring that each Ci starts phase 1 from its last
       shared value.
     - risk to model agreement
     - The gain reference is the charge-sharing equation itself, and the sampling time constant is
       printed by the cell bench. The model must use the per-cycle recursion.
     - cell bench (``tau_sample_ns``), 2.39 ns at slow_cold, passes. The model
       (model/mixer_model.sv) starts each cell's phase 1 from its last shared value, and
       model_agreement held within 0.251 dB at the three corners in the clean-clone run of commit
       17ae64d. Passes
   * - R4
     - Sense pair closed through phase 2, so the preamp carried part of the phase-2 step to the
       strobe.
     - breaks residual offset
     - Sense pair closed only while ph1 and sense are high, strobe at the end of phase 1, preamp
       time constant under 1 ns. The preamp inputs are also shorted together while the sense pair
       is open, so the last value leaves a gain error instead of an offset.
     - comparator bench (``cmp_offset_mv`` with a 6 mV phase-2 step, ``preamp_tau_ns``). The
       systematic part passes; with mismatch the row misses (0.63 mV at typ) and is pending
   * - R5
     - Output sides of the share switches had no dummies, so the phase-1 output common mode rose
       toward the edge of the preamp range.
     - risk to residual offset
     - Half-width dummies on both sides of the share switches. Every cell opens exactly one share
       switch onto each output whatever the code, so the output-side dummies are one line of one
       finger a cell, driven by ph2 and ph2b.
     - chip bench (``common_mode_small_v``, ``common_mode_large_v``): 0.58 to 0.60 V at all
       corners in the clean-clone run of commit f94a1d1, inside the preamp's range; comparator
       bench at 0.5 and 0.7 V
   * - R6
     - The trim LSB formula left out the switched plate parasitics, and common switches per bit
       gave non-binary weights.
     - risk to residual offset
     - Unit capacitors, each with its own finger of every switch, the unit of each bit set from
       the simulated staircase. The top plates recharge through minimum switches that settle
       about as far as the cells sample, so the step holds at slow_cold.
     - trimdac bench, own rows trim_step_max (at most 1.59 mV) and trim_range_positive and
       trim_range_negative (at least 22.5 mV): passes at all three corners, largest step 1.586 mV
       at slow_cold, least range 22.54 mV at typ. Calibration without mismatch rerun (41 cycles,
       residual under 0.003 mV), with mismatch not rerun
   * - R7
     - One resistor-loaded stage cannot hold a gain of 15 at both slow_cold and fast_hot.
     - breaks residual offset at fast_hot
     - Two resistively loaded stages of gain about 4, with a bias current set by
       (vdd - vgs) over an rppd resistor so the load drops track the supply.
     - comparator bench at 0.5 and 0.7 V input (``headroom*``, ``preamp_gain``): gain 17 to 18 at
       every corner, stage-2 headroom 0.1 V at fast_hot
   * - R8
     - During reset nothing tied the preamp gates, so auto-zero stored part of the untrimmed offset.
     - risk at fast_hot
     - Auto-zero pair to vcm while az is high; az ends one cycle before sense begins.
     - comparator bench (``az_leak_error_mv``, 10 mV held through a 20-cycle reset): under
       0.02 mV
   * - R9
     - With planted faults the CI run passed 30 minutes.
     - risk to the CI time
     - Short calibration bench, faults aimed at short benches.
     - CI time: 87 minutes on 8 cores without faults at the time, over the aim. With all three
       planted faults, each on a block bench, the model bench or the logic bench, the clean-clone
       run of commit 17ae64d took 51 minutes and the faults 194 s of it (README, section
       "Simulation time")

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - S1
     - The LO code during calibration was undefined. Sampling-switch errors reach the output with
       the polarity of the code, so a calibration under a held code trims an offset that averages
       away once the LO runs, and a running LO makes each bit a decision at another code.
     - breaks residual offset
     - While done is low, mixcal drives the LO code itself and alternates 7 and 8 on every clock
       edge. The array weight then alternates between +1/15 and -1/15, so errors common to the
       cells and the held input average to zero as they do under a running LO, and only cell 8
       changes polarity, so the output ripple is a small fraction of an LSB.
     - RTL test (lo_code pattern); calibration bench residual offset, under 0.16 mV with mismatch
       at all three corners
   * - S2
     - The quiet 200 ohm source held the input by itself, so a weak hold pair went unseen.
     - breaks residual offset with the stage ahead off
     - Hold pair sized to 165 ohm a side at slow_cold, now 55 ohm for a live IF (D8); the
       calibration bench feeds the source through a high impedance until done rises.
     - hold bench (``hold_resistance_ohm`` at most 60 ohm, own row), 55.2 ohm at slow_cold in the
       clean-clone run of commit 7738cac; calibration bench
   * - S3
     - The power row counted only the transistors, not the logic in the IP.
     - breaks power
     - ``power_mw`` is the supply power of the transistors plus the logic's power after done from
       its flow's report, and the chip bench fails without that report.
     - chip bench: 0.791 mW of transistors and 0.047 mW of mixcal, 0.839 mW at typ in the
       clean-clone run of commit 7738cac. Passes

Review of the first cut
-----------------------

The landed first cut was read as a design review would read it, with the chip bench rerun at typ,
the block benches at slow_cold and fast_hot, and one Icarus run of the reset release. Its cases
and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - C1
     - CI took 87 minutes on 8 cores, 73% of its cut-off, before the drawn array and the faults
       add their runs.
     - risk to every landing
     - We measured where the time goes (runs/simulator_options.md): 92% of a whole-IP run is the
       evaluation of the PSP devices, about 13 ms an iteration, so only fewer cycles or fewer
       iterations help. The chip bench starts its tone 8 cycles after done (282 cycles, was 312)
       and the calibration bench averages 16 samples after done (82 cycles, was 106); every
       200-sample record stays. KLU was checked against a reltol 1e-4, 0.1 ns reference (samples
       within 4 nV of SPARSE, 14% less time) and is set in the whole-IP benches; xtrtol was not
       taken (7 aborted, 3 doubled the sample error), and PWL LO sources, which keep ngspice's
       own trtol, stopped the core and array benches on a time step too small. A third attempt
       with 2 pF decoupling vcm ran the array bench through 27% faster but stopped the core bench
       at typ, so neither is in the product. The core bench's 400 mV record now sets KLU again
       after ngspice's reset, which had dropped it.
     - CI wall time and each bench's CPU time in the README
   * - C2
     - At slow_cold the trim LSB was 1.80 mV and the largest step 1.91 mV, because the cells remove
       the trim charge only as far as they sample and share. One step plus the comparator's
       0.76 mV reached 2.67 mV, and no run showed it because every calibration ended at code 0.
     - breaks residual offset once the offset is real
     - Every trim unit recharges its top plate through minimum switches that settle about as far
       as a cell samples, so the trim charge and its removal shrink together at slow_cold; the
       units of each bit were set from the simulated staircase (runs/trim.md, four attempts).
     - trimdac bench, own rows trim_step_max (at most 1.59 mV, 2.5 mV less the comparator's worst
       0.76 mV and 0.15 mV of settling) and trim_range_positive and trim_range_negative (at least
       22.5 mV) at every corner: largest step 1.553, 1.586 and 1.585 mV, least range 22.54 mV.
       Passed, with 0.3% of margin on the step, on the netlist of runs/trim.md; the sign-off run of
       commit baaa247 gave 1.621 mV at fast_hot after the clock generator and the cells' plate
       estimates changed, and the compact array's cells give 1.578, 1.587 and 1.620 mV with a
       least range of 22.93 mV, so the step row stands in the pending list with three further
       trials (runs/trim.md). Inside the whole IP, whose phase lines carry its estimated loads, the
       trimdac bench gives ranges of 22.05 mV at slow_cold and a largest step of 1.612 mV at
       fast_hot (commit 443bdd5), so the range rows stand in the pending list as well. The
       calibration case at a step boundary at slow_cold is in C3
   * - C3
     - Every calibration ended at trim code 0, so the search was never shown away from it.
     - risk to residual offset
     - The calibration bench can couple a clock line onto the outputs from outside the IP through
       28 fF a side, which gives an offset that holds through phase 1 as the IP's own clock
       feedthrough does. A first attempt with a leakage current into outp failed for a reason of
       its own (doc/failures.rst).
     - own rows offset_residual_positive and offset_residual_negative (+15.1 and -15.1 mV before
       trim at typ, 0.027 mV left in the sign-off run of commit baaa247, because the offset falls
       next to the level of code 10) and offset_residual_step_boundary (slow_cold, 13.18 mV, just
       under the boundary at which the search takes code 9, found by bisection on the compact
       array's cells: 0.836 mV left by hand, runs/offset_cases.md). The calibration bench also releases rst_n about 50 ps before
       a clk edge. Passes
   * - C4
     - The trimdac post read the negative end of the range 5 and 6 cycles after a jump from +15
       to -15 codes, while the output still crept (-25.66 against -26.87 mV settled at slow_cold).
     - wrong figures
     - The bench walks from -15 to +15 codes one code at a time and holds each for 6 cycles, in
       two records side by side of 104 cycles each (-15 to 0 and 0 to +15, the first code of each
       held 12 cycles from power-up). The post takes the last phase-1 sample of each code and fails if it still moves by
       more than 0.05 LSB from the one before.
     - post tests on ideal steps, on a first-order settling record, on unequal steps in both
       orders and on missing or garbled records (tests/test_trimdac.py). Passes
   * - C5
     - The non-overlap row timed phase 1 against the NMOS gate lines only, and at slow_cold the gap
       reached 0.76 ns against the plan's 0.6 ns ceiling with ph1b and ph2 edges of 158 and 162 ps.
     - weak measurement
     - The timing post takes every gate line of both devices (ph1 and ph1b, each cell's rep, rep_b,
       crs and crs_b) and fails when a line still conducts in the middle of the other phase. The
       clock generator got a skewed repn inverter, larger NAND stacks, a w1 stage feeding ph1b,
       ph1 and the strobe, and larger final drivers, sized to hold with 1.5 times today's switches.
       It draws 0.446 mW at typ against 0.381 mW.
     - timing bench and its tests, own rows nonoverlap, nonoverlap_largest (at most 0.6 ns) and
       edge_ph1, edge_ph1b, edge_ph2, edge_ph2b (at most 0.15 ns): largest gap 0.531 ns and
       edges at most 0.113 ns at slow_cold, least gap 0.216 ns at fast_hot (runs/clock.md).
       Passes
   * - C6
     - rst_n reached mixcal's flops unsynchronised and az was cleared only in its own state, so a
       release inside the recovery window could leave az high for good (trim 15 codes, residual
       22.7 mV in Icarus).
     - breaks residual offset on an unlucky power-up
     - A two-flop reset synchroniser (asserts at once, releases on clk) and az written low on
       every edge after release. Calibration takes two cycles more (43).
     - RTL test (tests/rtl/mixcal_reset_tb.sv): releases at six points of the clock period and
       with the state or the az flop one edge late, each calibrating to the right code; the old
       RTL fails it. The calibration bench releases rst_n about 50 ps before a clk edge. Passes
   * - C7
     - No estimate showed how often the comparator's noise flips a decision against the 1.5 mV
       LSB.
     - unknown margin
     - An estimate from .noise of the preamp in the sensing state, integrated from 100 kHz to
       20 GHz and referred through its gain, plus kT/C of the latch's integration nodes referred
       the same way. It is an estimate, because ngspice has no periodic noise analysis.
     - comparator_noise bench, a run at typ by hand: 150 uV rms from the preamp (gain 21 at
       1 MHz) and 13 uV from the latch, so a decision half an LSB (0.75 mV) from the threshold is
       5.0 sigma away. The preamp figure agrees with a hand sum of its pair and load resistors
       (about 10.5 nV/rtHz over about 200 MHz). The sign-off run gives the three corners
   * - C8
     - Statements that the files contradicted: the LO code in reset, the comparator's operating
       points, the note on az and the strobe, an absolute path to the standard cells, and a
       comment on long channels.
     - false documents
     - The README now gives code 7 in reset and the alternation after release, as the RTL does.
       The failure note on az says that the latch fires once as az ends, and the comparator bench
       times az and the strobe as the IP does. The decks no longer include the standard cells by
       path. The clock generator's comments were read against its devices.
     - reading; comparator bench. The comparator's operating points (tail currents, stage
       common modes, headroom, gains) are printed by the comparator bench at every corner and kept
       in runs/comparator.md from the sign-off run
   * - C9
     - The spur depends on the LO's phase against the clock, and the benches' table sat near the
       best phase (37.5 dB ideal).
     - margin overstated by 5 dB
     - The LO table is now the worst of a 40000-point phase sweep at the chip bench's IF phase
       (33.3 dB for ideal codes; the sweep spans 33.3 to 39.2 dB), and the chip bench prints the
       ideal spur of the table beside the measured one.
     - chip bench (spur_rejection_db, spur_ideal_db); tests/test_lo.py. At typ, in a run by hand
       on the first-cut clock generator and trim DAC, the transistors gave 33.2 dB against 33.3 dB
       for the ideal codes of the table, against the 26 dB limit

Review of the drawn array's landing
-----------------------------------

The landing that closed the corners and drew the array was read as a design review would read it,
with a clean-clone rerun of CI, a 40-cycle calibration run at typ under four simulator settings and
whole core records at the three corners with the looser truncation tolerance against tight
references. The change of plan that followed (one chip bench for the whole IP, the IP on its
extraction, a new CPU budget) was then recounted from the measured costs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - D1
     - CI needed about 720 CPU minutes and 100 to 108 minutes on 8 cores against its 120-minute
       cut-off, before the extraction (1.3 times the CPU a cycle) and the model. Recounted on the
       extraction, the sign-off would need about 800 CPU minutes and the chip run at slow_cold
       about 49 minutes.
     - blocks every landing once the extraction is in
     - One chip bench runs the whole IP from reset through calibration into a 50 mV and a 400 mV
       record, two ngspice runs side by side of 279 cycles each, and the core bench is gone. The
       calibration bench runs 75 cycles (reset 7, tail 14, was 82). The array's own bench drives
       the extracted array from bench sources (about 6 CPU minutes a corner, was 40). The chip
       bench takes xtrtol=7 (32% fewer iterations, errors against each row's margin in
       runs/simulator_options.md); the calibration bench does not, because it moved the trim
       levels by 4%. The trimdac bench keeps its walk of 6 cycles a code (two records of 104 cycles side by side), because a walk on phase sources
       failed to settle at slow_cold (doc/failures.rst), and now holds the whole IP, whose phase
       lines set how far the trim units recharge.
     - the README's table of each bench's runs, cycles and CPU minutes from the clean-clone run
       of commit f94a1d1: about 340 CPU minutes and 51 minutes on 8 cores, the longest run a chip
       record at slow_cold of 28.6 minutes. Met
   * - D2
     - With the model's figures only in chip, the planted fault that must move a figure of the
       model would rerun the whole chip bench at three corners.
     - blocks CI by time-out
     - A model bench that runs only block simulations and the model, with model_spur and own rows
       on it, and the fault aimed there.
     - The model bench (signoff/mixer.toml, bench model) runs four block decks (one cell with its
       drawn plates, the clock generator with the array, ten short trim runs, the comparator) and
       the model alone at each corner, with model_spur, model_gain and model_offset_residual on
       it. In the clean-clone run of commit 17ae64d it took 9.5 CPU minutes over three corners
       (3.4 a corner) and gave spurs of 33.88 to 34.16 dB, gain against the equation of at most
       0.706 dB and residual offsets of at most 2.18 mV; the trim DAC fault
       (tests/faults/trimdac_bit3_enable.patch) reran it in 10.2 CPU minutes and was caught by
       model_offset_residual at 11.6 to 12.3 mV. The bench now also runs the hold pair's deck,
       and model_live_if_residual is on it (D8). Done
   * - D3
     - On the drawn lines the IP would draw 0.94 to 1.01 mW at typ with the logic's estimated share,
       since the clock generator sized for them draws 0.72 mW.
     - risks the power row
     - The array drawn compactly to the 120 fF line aim, the clock generator sized for those
       lines, each supply group printed on the extraction and the budget rewritten from measured
       shares.
     - The array drawn again in rows of cells on shared row tracks with the plate stripes joined
       inside each row: 172 to 293 fF a phase line, 189 to 259 fF on the inputs and outputs and
       12 to 14 fF a plate (Drawn array runs, section "Plate bars inside the rows"), so the line
       and plate aims are missed and the README says what holds them. The ph2 and ph2b drivers
       are sized for those lines, the timing bench prints each supply group on the extraction,
       and the README's power budget is rewritten from the chip bench's shares at typ. In the
       clean-clone run of commit 2e5e92d the transistors drew 0.794 mW at typ after done, 0.586 mW
       of it the clock generator, and every timing row held at the three corners (edges at most
       0.128 ns, gaps 0.220 to 0.529 ns). mixcal's share from its flow was 0.185 mW until its
       clock was gated after done, and is 0.043 mW with the gate, so the power row read 0.837
       mW at typ in the clean-clone run of commit 17ae64d. Done, with the line and plate aims
       missed
   * - D4
     - A spur row judged on the worse of the 50 and 400 mV records, DC included, is a 1.27 mV
       offset limit at 50 mV: one trim step of residual gives 24.1 dB.
     - would fail a row that the IP meets at full scale
     - The spur row is judged on the full-scale 400 mV record with DC included, and the 50 mV
       record's spur is printed beside it.
     - chip bench (spur_rejection_db from the 400 mV record, spur_small_db beside it);
       tests/test_chip.py puts DC in either record and checks that only the 400 mV one moves the
       row. Done
   * - D5
     - A stop of either chip record voids seven rows at that corner, and 'timestep too small' had
       stopped runs with PWL sources, xtrtol=7, every trim unit on the outputs and vcm decoupled,
       with its cause not found.
     - risks seven rows on every landing
     - Two stops were taken apart (runs/simulator_options.md, section "Where the time step
       collapses"): the sampling switches' charge pushed through the hold pair into vcm at each
       fall of ph1, on which the trapezoidal rule rings with 80 to 100 ps steps, and the LO
       register capturing a code that moves inside its aperture. method=gear passes both. The
       chip bench takes xtrtol=7 only after both records ran through at three corners, and its
       runner reruns a stopped record once with method=gear and prints that it did.
     - chip bench at three corners, by hand and in the clean-clone runs of commits c445c98 and
       f94a1d1, and the calibration bench's 21 runs there, none needing a rerun; tests/test_command.py on a
       stalled log and a failing run. Done
   * - D6
     - Every whole-IP figure still came from the schematic array with 25 fF estimated lines, while
       the drawn lines carry 350 to 480 fF, and the trimdac bench on the extraction showed
       -3.25 mV at trim code 0 at slow_cold with its cause not separated.
     - figures overstated, an unexplained offset in the drawn core
     - The whole IP on the extraction, and the code-0 offset's cause found and written down
       before the drawn array is signed off.
     - signoff/mixer.toml lists the array as a leaf with its layout, so every whole-IP bench,
       the cell bench included, simulates the extraction. The code-0 offset came from wiring that
       couples unequally to the two plates of a cell or to the two outputs (doc/failures.rst,
       "Offset of the drawn array"; runs/offset_extraction.md): -0.22 mV at slow_cold on the
       compact drawing, +0.075 mV on the row-track drawing. In the clean-clone run of commit
       2e5e92d every whole-IP row ran on the extraction: gain error 0.085, 0.725 and 0.050 dB,
       spur 33.2 dB, sampling time constant 2.29 ns at slow_cold. Done
   * - D7
     - The LO table's generator and its test took the IF phase from a tone start of 975 ns while
       the chip deck and post started the tone at 675 ns, which agreed only because 300 ns is a
       whole number of IF periods.
     - a weak test
     - One tone start in benches/chip_timing.sp, included by the chip deck and read by its post,
       the table's generator and its test.
     - tests/test_lo.py (the table is the worst phase at the chip bench's tone start, and a tone
       start 10 ns off leaves it more than 0.5 dB off that worst); tests/test_chip.py checks that
       the deck defines no timing of its own. Done
   * - D8
     - A live 400 mV IF during calibration left 2.92 mV at slow_cold.
     - breaks the offset row
     - Five-vote decisions, hold pair three times as wide.
     - offset_residual_live_if, 0.107 mV at slow_cold; model_live_if_residual (clean-clone run of 7738cac). Passes
