# Calibration bench with a short reset and tail

The voted search of runs/live_if.md takes 55 cycles from release to done, so the bench now
simulates 75 cycles, its record still ending 14 cycles after done. The rest of this record is of
the cut to 63 cycles from 82, when the search took 43.

The calibration bench was cut to 63 cycles from 82. The reset is released 150 ps before
clk edge 7 (mixcal sees the release about 50 ps before that edge, as it did before edge 17), the
search takes its 43 cycles, and the record ends 14 cycles after done.

| Part | Cycles before | Cycles now |
|---|---|---|
| reset, from power-up (uic) to the release | 17 | 7 |
| release to done | 43 | 43 |
| after done | 22 | 14 (4 to settle, then 10 residual samples) |

The post averages the 4 phase-1 samples ahead of the sign decision for the offset before trim,
as before, and the 10 samples that start 4 cycles after done for the residual (5 and 16 before).
It also prints trim_code, the signed code held on the trim bridge outputs at the end of the record
(sign 1, which pulls outp down, counts negative).

Every run below is `signoff sim` of the calibration bench on the netlist of commit f32b430 without
mismatch (`--samples 0`), unless it is called a hand run. CPU is ngspice's own analysis time
(`rusage all`). The machine carried 8 to 13 other ngspice runs of other checkouts meanwhile, so CPU
seconds a Newton iteration rose from 6.3 ms in the first runs to 9 ms in the last, and the
iteration counts compare the settings better than the seconds do.

## Reset

From power-up the differential phase-1 sample carries a transient that decays by about 0.45 a cycle
at typ and 0.47 at slow_cold. The long-reset runs (82 cycles, without xtrtol) show it:

| Cycle | typ, mV | slow_cold, mV |
|---|---|---|
| 0 | -1.032 | -0.394 |
| 2 | -0.209 | -0.086 |
| 4 | -0.042 | -0.019 |
| 6 | -0.0085 | -0.0044 |
| 8 | -0.0017 | -0.0010 |
| 10 | -0.0004 | -0.0002 |

At fast_hot the samples stay within 0.01 uV of zero until release. With the coupled line of the
offset cases the transient is no larger: at slow_cold and couple_v = 1.057 the samples of cycles
4 to 9 lie within 2 uV of each other (13.3626 to 13.3644 mV), and at typ and couple_v = 1.2 the
first sample sits 1.06 mV under that of cycle 9 (15.399 mV), with cycles 8 and 9 within 0.2 uV.

We keep 7 cycles, the fewest for which the 4 samples ahead of the sign decision (cycles 8 to 11)
carry less than 1 uV of it at typ, which is under the simulator's own scatter from run to run. With 6
cycles they would carry 1.7 uV, with 5 cycles 3.7 uV and with 4 cycles 8 uV. The cut run at typ,
aligned by the edges after release, against the long-reset run:

| Samples | Cut reset, mV | Long reset, mV | Difference, uV |
|---|---|---|---|
| 1st before the sign decision | -0.00172 | -0.00000 | -1.72 |
| 2nd | -0.00077 | -0.00000 | -0.77 |
| 3rd | -0.00128 | -0.00095 | -0.33 |
| 4th | -0.00109 | -0.00095 | -0.14 |
| first trim step (code +8), its first sample | 6.65868 | 6.65077 | 7.9, gone within 6 cycles |
| the 10 residual samples | | | at most 0.23 |

| Figure | typ, cut | typ, long | slow_cold, cut | slow_cold, long |
|---|---|---|---|---|
| offset_untrimmed_mv | -0.00122 | -0.00048 | -0.00056 | -0.00012 |
| offset_residual_mv (this post) | 0.00504 | 0.00505 | 0.00671 | 0.00669 |
| trim_code | 0 | 0 | 0 | 0 |

The comparator's preamp output, which the auto-zero stores, settled to within 1 uV (0.05 uV at its
input) by cycle 3 at typ and cycle 4 at slow_cold, and the auto-zero now lasts 9 cycles (7 of reset
and 2 after release). The offset case at slow_cold gave 13.179 mV before trim with the cut, as the
17-cycle reset did at the same couple_v (runs/offset_cases.md). So rst_n must be low for at least 7
cycles after the supplies are up.

## After done

The last bit can move the trim by one step at the edge before done, and the output then settles by
0.45 to 0.47 a cycle. In the long run at typ a 1.48 mV step at the last bit left 12 uV in the
sample 5 cycles after done. Ten samples from 4 cycles after done leave 5 uV of it in the mean at
typ (the residual of the nominal runs above) and at most 7 uV for a 1.6 mV step at slow_cold.

With the coupled line the output after done ripples with the LO codes at twice the LO frequency
(period 5.3 cycles), 0.45 mV peak to peak at typ and 1.2 mV at slow_cold. Ten samples span about two
periods. On the 75-cycle records of the xtrtol trial below, the means of 10 samples starting 4 to 11
cycles after done spread over 0.07 mV at slow_cold and 0.02 mV at typ, against 0.04 and 0.01 mV
for 16 samples. The residual of the offset cases is therefore known to about 0.04 mV, against its
2.5 mV limit.

## Simulator options

Each setting ran the cut bench without the coupled line at the three corners, and with the offset
cases. Options were `option reltol=1e-3 chgtol=1e-13 abstol=1e-10 klu`, with or without
`xtrtol=7`.

| Corner, couple_v | Options | Result | CPU s | Newton iterations | cal_cycles | offset_untrimmed_mv | offset_residual_mv | trim_code |
|---|---|---|---|---|---|---|---|---|
| typ, 0 | without xtrtol | ran through | 281 | 38218 | 43 | -0.00122 | 0.00504 | 0 |
| typ, 0 | xtrtol=7 | time step too small at 160.544 ns | 59 to the stop | 7932 | | | | |
| slow_cold, 0 | without xtrtol | ran through | 307 | 41312 | 43 | -0.00056 | 0.00671 | 0 |
| slow_cold, 0 | xtrtol=7 | ran through | 242 | 30362 | 43 | -0.00056 | 0.00695 | 0 |
| fast_hot, 0 | without xtrtol | ran through | 353 | 39047 | 43 | -0.00100 | 0.00495 | 0 |
| fast_hot, 0 | xtrtol=7 | ran through | 231 | 28371 | 43 | 0.00016 | 0.00482 | 0 |
| typ, +1.2 | without xtrtol | ran through | 325 | 39774 | 43 | 15.123 | 0.0063 (signed -0.0063) | -10 |
| typ, +1.2 | xtrtol=7 | ran through (75 cycles) | 215 | 33244 | 43 | 15.127 | 0.165 | -10 |
| typ, -1.2 | xtrtol=7 | ran through (75 cycles) | 211 | 33178 | 43 | -15.128 | 0.165 | 10 |
| slow_cold, 1.057 | without xtrtol | ran through | 347 | 42655 | 43 | 13.179 | 0.856 | -8 |
| slow_cold, 1.057 | xtrtol=7 | ran through (75 cycles) | 227 | 36299 | 43 | 13.203 | 0.415 | -8 |

The offset cases with xtrtol=7 ran 75 cycles, so that the windows of the residual could be
compared; their figures are those of the 63-cycle post on the same records. The typ case at
couple_v = -1.2 was not run without xtrtol.

xtrtol=7 takes 26 to 27% of the iterations off, but it does not suit this bench:

- It stopped the nominal run at typ (see below).
- It moves the trim levels. At slow_cold and couple_v = 1.057 the output under codes -8, -9, -10 and
  -12 sat 4% further from the untrimmed level than without it (code -8 at +0.968 mV against
  +1.411 mV), so the residual fell from 0.856 to 0.415 mV, and at typ it rose from 0.006 to 0.165 mV.
  The step-boundary row depends on exactly these levels.

The bench keeps its options without xtrtol.

## The time step collapse

The nominal run at typ with xtrtol=7 stopped at 160.544 ns ('Timestep too small ... cause
unrecorded'), 0.1 ns after the 16th fall of ph1, while the search held trim code +8. We reran its
deck by hand twice up to the stop: once unchanged with every node saved, and once with a 0 V source
in series with each switch onto vcm (the input hold pair, each trim DAC bit, the comparator's
auto-zero pair, the four terminals of the dummy cell). Both stopped at the same instant, and the
second named node vcm.

| Time, ns | 160.275 | 160.377 | 160.458 | 160.544 |
|---|---|---|---|---|
| ph1, V | 1.200 | 1.250 | 0.540 | -0.039 |
| vcm, mV | 599.2 | 670.8 | 618.2 | 582.3 |
| inp and inn, mV | 598.7 | 712.6 | 624.8 | 571.3 |
| dummy cell plates, mV | 598.9 | 712.6 | 643.5 | 535.5 |
| trim DAC bit 3 plate, mV | 599.8 | 614.9 | 566.8 | 562.9 |
| hold pair, each side, into vcm, uA | -7 | 626 | 215 | -194 |
| dummy cell inputs, each, into vcm, uA | -1 | 105 | -56 | 33 |
| dummy cell outputs, each, into vcm, uA | 0 | -14 | 25 | -15 |
| trim DAC bit 3, into vcm, uA | 0 | -7 | -8 | 3 |
| comparator auto-zero, each side, into vcm, uA | 0 | -3 | 6 | -4 |
| bench's 50 ohm, out of vcm, uA | -16 | 1417 | 364 | -355 |

When ph1 falls, the sampling switches of the 15 cells return their charge onto inp and inn. While
the hold pair is on, it passes that charge into vcm (0.63 mA a side), and the bench's 50 ohm passes
it on to the reference. vcm, inp and inn are stiff, with time constants of tens of ps. Without
xtrtol ngspice takes about 20 points within 0.25 ns of each fall of ph1 and resolves the pulse
(in the long-reset run at typ, vcm +92 mV and -12 mV and inp +147 mV at every fall). With xtrtol=7 it takes 4 to 9 points, so each
of these nodes gets one or two steps of 80 to 100 ps across the edge. The trapezoidal rule then
rings on them (vcm +71, +18, -18 mV and the hold current reversing on successive points). On the
next point the step was cut below the minimum (5e-21 s) with Newton failing at vcm. The trim DAC
and the comparator's auto-zero carry almost nothing, and the dummy cell a sixth of the hold pair's
current. The trim DAC units open onto vcm at this very edge, so the under-resolved pulse is the
likely cause of the moved trim levels as well.

## CPU

Against the 82-cycle bench, the cut takes 21% of the Newton iterations off at typ (38218 against
48390) and at slow_cold (41312 against 52180). At the 12 CPU minutes that a run takes under CI's
load, the bench's 21 runs come to about 9.5 minutes each, about 200 CPU minutes instead of 250.

The clean-clone make check of commit c445c98 ran the bench's 21 runs (the 18 mismatch samples and
the three offset cases, all on the runner of the command benches without xtrtol) in 128.8 CPU
minutes, 5.7 to 6.9 CPU minutes a run, beside the chip, array and block benches. No run stopped.

## Runs

Sixteen ngspice runs of this bench were made, three at a time at most:

| Run | Corner, couple_v | Cycles | Options | CPU s | Result |
|---|---|---|---|---|---|
| long reset | typ, 0 | 82 | without xtrtol | 309 | ran through, 48390 iterations |
| long reset | slow_cold, 0 | 82 | without xtrtol | 329 | ran through, 52180 iterations |
| xtrtol, offset cases | typ +1.2, typ -1.2, slow_cold 1.057 | 75 | xtrtol=7 | 215, 211, 227 | ran through |
| xtrtol, nominal | typ, slow_cold, fast_hot | 63 | xtrtol=7 | 59, 242, 231 | typ stopped, the others ran through |
| without xtrtol, nominal | typ, slow_cold, fast_hot | 63 | without xtrtol | 281, 307, 353 | ran through |
| hand run, every node saved | typ, 0 | to 160.544 ns | xtrtol=7 | 57 | stopped at 160.544 ns, cause unrecorded |
| hand run, 0 V sources onto vcm | typ, 0 | to 160.544 ns | xtrtol=7 | 62 | stopped at 160.544 ns at vcm |
| without xtrtol, offset cases | typ +1.2, slow_cold 1.057 | 63 | without xtrtol | 325, 347 | ran through |
| boundary check | slow_cold, 1.058 | 63 | without xtrtol | 322 | ran through, code -9 (runs/offset_cases.md) |
