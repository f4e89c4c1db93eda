# Calibration under a live IF

The specification's source is a 10 MHz IF at 0.6 V common mode through 200 ohm a side, and
nothing in it keeps that source quiet at power-up. This record covers calibration with the
full-scale IF present from power-up until done.

## The case

The calibration bench (benches/calibration.sp) sets `if_v` and `if_phase` for this case: a
10 MHz tone of if_v differential peak (open circuit) with phase if_phase at time zero, connected
through 200 ohm a side from power-up and faded out as done rises, so that the residual is read
with the input quiet, 4 cycles after done and averaged over 10 phase-1 samples. Everything else
is the bench's usual run: vcm through 50 ohm, 2 pF across the outputs, clk at 100 MHz with real
edges, rst_n released 150 ps before a clk edge, the whole IP on transistors with the extracted
array and mixcal in the loop through d_cosim. The row offset_residual_live_if runs it at
slow_cold with if_v = 0.4 V at two phases, and the model bench's model_live_if_residual runs the
same case on the model at every corner over 63 phases.

## The fault

While the input is held, the hold pair is a shunt to vcm behind the source, so a live IF is only
divided, to R / (200 + R) of its swing, R being the hold pair's resistance a side. During the
search the LO alternates between codes 7 and 8, and the IF that reaches the cells lands on the
output as a 40 MHz alias. Sampled at 100 MHz, that alias takes five phases that repeat every five
cycles. The search decided each bit on one comparator decision, so it took the alias's value at
that instant for offset.

With the hold pair of 165 ohm at slow_cold (45% of the IF at the cells) and one decision a bit,
the calibration bench at slow_cold (2026-12-26, the design of commit 715cf76 with this bench,
extracted array, `signoff sim ... calibration --corner slow_cold --samples 0`) gave:

| Case | Trim code | Residual, mV | CPU, s |
|---|---|---|---|
| if_v = 0.4 V, if_phase = 3.05 rad | -2 | -2.918 | 731 |
| couple_v = 1.047 (step boundary case) | -8 | +0.727 | 768 |
| couple_v = 1.2 | -10 | -0.369 | 777 |
| couple_v = -1.2 | +10 | +0.527 | 781 |

A sweep of the model outside the records, on the block parameters of that design's model bench
at slow_cold, gave +2.89 mV (code +2) for phases from 5.41 to 0.70 rad, -2.99 mV (code -2) from
2.44 to 3.67 rad and under 0.07 mV between them. 3.05 rad is the middle of the negative band.

## Attempts

The model (scripts/live_if_sweep.py, `make live-if`, runs/live_if_model.md) ran the case for
the IP's own offset over 63 phases, and for 41 offsets across the trim range over 21 phases, at
slow_cold. The second sweep is the harder case. An offset near a trim level leaves the search
with no margin, and the alias then decides which level it takes.

1. A wider hold pair with one decision a bit. At 80, 70, 55 and 40 ohm the own offset stays at
   code 0 at every phase, but offsets across the trim range leave 4.45, 4.45, 3.53 and 3.42 mV.
   A hold pair alone would need a few ohm a side, a PMOS of millimetres, to bring the alias under
   the margin that one decision leaves.
2. Five votes a decision with the 165 ohm hold pair. The majority of five decisions on the
   alias's five phases errs only when the offset is within 0.31 of the alias's peak of a level.
   The own offset then stays within 0.27 mV, but offsets across the trim range leave 3.51 mV.
3. Five votes a decision and a hold pair of 80, 70, 55 and 40 ohm. Across the trim range these
   leave 2.57, 2.50, 2.44 and 2.44 mV, against 2.20 mV with no IF, and the own offset 0.28 mV.
   The hold pair was made three times as wide, 55 ohm a side at slow_cold, and the
   hold_resistance row was tightened to 60 ohm.

With the hold pair at 165 ohm and one decision, the record gives 3.03 mV for the own offset and
5.69 mV across the trim range. Its parameters are those of the built design with only the hold
resistance changed, so the hold pair's off capacitance, which moved the sampling time constants
by a few percent, is that of the wide pair in every row.

The built design is the third: mixcal takes each decision, the sign's and each bit's, as the
majority of five comparator decisions on consecutive edges after WAIT = 5 shares, and calibration
takes 55 cycles (43 before). The hold pair is 180 um NMOS and 480 um PMOS a side, with its own
two inverters driving the gates.

## The mended design

Calibration bench at slow_cold, 2026-12-26, working tree on top of commit 715cf76 with the voted
search and the wider hold pair, extracted array, same command:

| Case | Trim code | Residual, mV | CPU, s |
|---|---|---|---|
| if_v = 0.4 V, if_phase = 3.05 rad | 0 | +0.107 | 805 |
| if_v = 0.4 V, if_phase = 3.79 rad | 0 | +0.097 | 797 |
| couple_v = 1.047 (step boundary case) | -8 | +0.615 | 874 |
| couple_v = 1.2 | -10 | -0.504 | 847 |
| couple_v = -1.2 | +10 | +0.668 | 849 |

The row's second phase is 3.89 rad, where the model bench with the built parameters at
slow_cold leaves its largest residual (0.28 mV, code 0). The phase of 3.79 rad in the run above
was the worst of an earlier model sweep, before the model took the hold pair's resistance from
its own deck. The step boundary case keeps code -8, and its offset was set at the boundary of the
single-decision search, which was not searched again for the vote.

## In the sign-off

The clean-clone run of commit 7738cac (2026-12-26) gave, at slow_cold on the extracted array:
code 0 and +0.107 mV at 3.05 rad (824 CPU seconds), code 0 and +0.097 mV at 3.89 rad (788 CPU
seconds). The model bench gave model_live_if_residual of 0.11, 0.28 and 0.15 mV at typ,
slow_cold and fast_hot. hold_resistance read 19.9, 55.2 and 13.8 ohm.
