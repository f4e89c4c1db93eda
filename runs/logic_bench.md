# Logic bench runs

## The bench

`make logic-bench` runs mixcal (rtl/mixcal.sv, WAIT = 7) around the real-number model of the
mixer (model/mixer_model.sv) in Icarus, in one simulation of 64 calibrations. The model takes the
typical parameters of benches/data/model_typ.args and a zero IF amplitude, and the bench feeds an
offset charge into it (coulomb a cycle, into outp against outn). clk is 100 MHz, lo is random and
launched 0.2 ns after every rising edge, and rst_n is held low for 16 cycles before each release
while the offset is already applied. The bench is tests/rtl/mixcal_model_tb.sv, and the target
prints each FAIL line and then `failures = N` for the logic_bench row.

Offsets are given in trim steps and turned into charge through the model's own trim levels
(`trim_charge`), so that an offset of +7 steps is exactly cancelled by trim_sign 1, trim_mag 7.
Between levels the charge is interpolated, and beyond ±15 it is extended by the end step.

| Cases | Count | Release after a rising edge |
|---|---|---|
| offset sweep: 0, ±0.3, ±0.5, ±0.7, ±1, ±1.5, +2.4, -2.6, ±3.5, +4.8, -5.2, ±6.5, ±7, ±7.5, ±8, ±8.5, +9.3, -9.7, ±10.5, +11.8, -12.2, ±13.5, +14.4, -14.6, ±14.5, ±15, ±15.4, ±15.8, ±18, ±40 steps | 49 | 3 ns |
| release points with offsets between -14.8 and +12.5 steps | 12 | 0.02, 0.05, 0.8, 1.7, 2.5, 3.6, 5.0, 6.3, 7.5, 8.8, 9.95 and 9.98 ns |
| second reset 4 ns after edge 5, 23 or 41 of the search, then a new offset of the other sign | 3 | 1.7, 6.3 and 9.95 ns |

The boundaries between two levels (half a step off a level) are the ±0.5, ±1.5, ±3.5, ±6.5,
±7.5, ±8.5, ±10.5, ±13.5 and ±14.5 step cases. Every calibration is checked as follows, and each
failed check prints one FAIL line and adds one to the figure.

| Check | Rule |
|---|---|
| code | the code must leave the smallest settled output of all 31 codes, or lie within 2 (\|cmp_offset\| + 20 uV) = 0.181 mV of it |
| full scale | more than half a step beyond +15 or -15 steps, trim_mag 15 with the sign that cancels the offset |
| done | rises at most 64 rising edges after the rst_n rise (a case waits 100) |
| residual | mean output over cycles 8 to 39 after done at most half the largest step plus \|cmp_offset\| plus 20 uV (0.820 mV at typ), for offsets within ±15.5 steps |
| after done | for 40 cycles hold, az and sense low, pd and done high, trim unchanged, and lo_code equal to lo both before and after lo changes |
| second reset | done still low before it, and every output at its reset value 0.1 ns after rst_n falls |

The settled output of a code is the model's charge balance, (offset + trim charge + array
charge) over the cells' capacitance plus the switched trim load. The mean after done agreed with
it within 1.1% in every case above 0.1 mV. The 20 uV margin covers the ripple that the random LO codes cause
after done through the plates' memory (up to 2.5% of the output from cycle to cycle, mostly
averaged out) and the alternating LO code during the search.

The bench stops without a figure (and the target fails) when it cannot run: a compile error, a
missing parameter file or parameter, trim levels that do not rise monotonically from -15 to +15,
or a watchdog at 1 ms of simulated time.

## CPU time

| Run | User CPU, s |
|---|---|
| make logic-bench (iverilog and vvp) | 0.76 |
| vvp alone | 0.70 |
| signoff sim of logic_bench at typ | 1.88 |

## Result on the design

`failures = 36`. Every failure is one calibration that ends one code short of the nearest level,
which fails both the code check and the residual check (18 calibrations, 2 checks each). Done
rose 43 edges after release in all 64 calibrations, and the full-scale, after-done and
second-reset checks all passed.

| Case | Code taken | Its output, mV | Nearest code | Its output, mV | Mean residual, mV |
|---|---|---|---|---|---|
| offset +0.7 steps | 0 | 1.020 | -1 | -0.436 | 1.024 |
| offset -0.7 steps | 0 | -1.020 | 1 | 0.436 | 1.023 |
| offset +1.0 steps | 0 | 1.457 | -1 | 0.000 | 1.473 |
| offset -2.6 steps | 2 | -0.869 | 3 | 0.578 | 0.870 |
| offset +4.8 steps | -4 | 1.152 | -5 | -0.287 | 1.161 |
| offset +7.0 steps | -6 | 1.432 | -7 | 0.000 | 1.432 |
| offset +8.0 steps | -7 | 1.436 | -8 | 0.000 | 1.432 |
| offset -9.7 steps | 9 | -1.005 | 10 | 0.429 | 1.013 |
| offset +11.8 steps | -11 | 1.148 | -12 | -0.286 | 1.151 |
| offset -14.6 steps | 14 | -0.841 | 15 | 0.559 | 0.840 |
| offset +15.0 steps | -14 | 1.401 | -15 | 0.000 | 1.403 |
| release 0.80 ns | -11 | 1.005 | -12 | -0.430 | 1.010 |
| release 2.50 ns | 0 | 0.874 | -1 | -0.581 | 0.876 |
| release 3.60 ns | 14 | -1.121 | 15 | 0.279 | 1.125 |
| release 6.30 ns | 4 | -0.864 | 5 | 0.575 | 0.866 |
| release 8.80 ns | 8 | -1.140 | 9 | 0.284 | 1.147 |
| release 9.98 ns | 0 | -0.874 | 1 | 0.581 | 0.876 |
| reset at edge 41 | 13 | -0.994 | 14 | 0.425 | 0.994 |

Codes are signed as trim_sign 1 for negative. The cause is the search itself. A magnitude bit is
kept only while cmp still agrees with the sign, so the search keeps the largest magnitude that
leaves the output on the offset's own side of the comparator's threshold. The code is truncated
towards zero rather than rounded, and the residual runs up to one step (1.46 mV at typ) instead
of half a step. Offsets with a fraction above about 0.56 of a step fail, and so does an offset
exactly on a positive level, because the output there is 0 against a threshold of +0.070 mV and
the last bit is judged to overshoot. Offsets exactly on negative levels pass for the same reason.
A comparator that decides only the sign cannot tell which of two neighbouring levels is nearer,
so the fix needs an offset of half a step during the magnitude decisions, for example a
half-size trim unit switched in against the trim sign while the search runs and released at
done. That is a change to the trim DAC and mixcal together, and has not been made.

## Planted fault

tests/faults/mixcal_inverted_sign.patch makes the sign decision store the inverse of cmp. It was
applied to a scratch copy of the project (`patch -p1 < tests/faults/mixcal_inverted_sign.patch`
in that copy, then `make -s logic-bench` there), which gave `failures = 118` in 0.82 s of user
CPU: every calibration ended at code 0, with 59 code, 53 residual and 6 full-scale failures. The
tests in tests/test_logic_bench.py apply the same patch to a copy of rtl/mixcal.sv and require
the full-scale failures at ±40 steps. Because the row already fails on the design, the sign-off
faults check cannot pass until the truncation is resolved, and it was not run.

## Tests of the bench

A stand-in for mixcal (tests/cases/mixcal_ideal.sv) reads the offset and takes the level nearest
to cancelling it in charge alone, with mixcal's synchroniser and done edge. It gives `failures =
0`. With one planted error at a time it gives the failures below, all counted and none skipped.

| Planted error | Failures |
|---|---|
| code one step further from zero | 112 (code, residual and full scale) |
| code of the wrong sign | 120, among them all 6 full-scale cases |
| done at edge 63 (64 cycles) | 0 |
| done at edge 64 (65 cycles) | 64 |
| done at edge 120 | 64, done not risen |
| lo_code a cycle behind lo | 64 |
| sense left high after done | 64 |
| trim LSB flipped 20 edges after done | 94 (64 trim moved, 30 residual) |

A missing parameter file, a missing parameter and trim levels out of order each stop the target
with a non-zero exit and no figure.

## Sign-off run

`signoff sim signoff/mixer.toml logic_bench --corner typ` read `failures=36` and reported the row
missed (at most 0). No other corner applies to this bench.
