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
     - chip bench, power of each supply group. The transistors draw 0.51 mW at typ; the power row
       waits for the logic's share (S3)
   * - R3
     - Settling loss taken as 1 - exp(-T/tau), ignoring that each Ci starts phase 1 from its last
       shared value.
     - risk to model agreement
     - The gain reference is the charge-sharing equation itself, and the sampling time constant is
       printed by the cell bench. The model (not built yet) must use the per-cycle recursion.
     - cell bench (``tau_sample_ns``), 2.39 ns at slow_cold, passes; model row pending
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
     - core bench (``common_mode_small_v``, ``common_mode_large_v``): 0.59 to 0.61 V at all
       corners, inside the preamp's range; comparator bench at 0.5 and 0.7 V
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
     - CI time: 87 minutes on 8 cores without faults, over the aim (README); faults not built yet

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
     - Hold pair sized to 165 ohm a side at slow_cold; the calibration bench feeds the source
       through a high impedance until done rises.
     - hold bench (``hold_resistance_ohm`` at most 200 ohm, own row), 165 ohm at slow_cold;
       calibration bench
   * - S3
     - The power row counted only the transistors, not the logic in the IP.
     - breaks power
     - ``power_mw`` is the supply power of the transistors plus the logic's power from its
       flow's report. The flow is not built yet, so only ``power_transistors_mw`` is printed and
       the power row stays pending.
     - chip bench; power row pending
