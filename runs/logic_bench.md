# Logic bench runs

## The bench

`make logic-bench` runs mixcal (rtl/mixcal.sv, WAIT = 5 and five votes a decision) around the real-number model of the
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
| code | the code of the search as specified, run on settled outputs (the sign from code 0, then each magnitude bit from the MSB kept while the output stays on the offset's side of cmp_offset), or the code of that search with the threshold moved by 0.02 x 8 x the largest step + 20 uV (about 0.25 mV at typ) either way |
| full scale | more than half a step beyond +15 or -15 steps, trim_mag 15 with the sign that cancels the offset |
| done | rises at most 64 rising edges after the rst_n rise (a case waits 100) |
| residual | mean output over cycles 8 to 39 after done at most the largest step plus \|cmp_offset\| plus the threshold move above, for offsets within ±15.5 steps |
| after done | for 40 cycles hold, az and sense low, pd and done high, trim unchanged, and lo_code equal to lo both before and after lo changes |
| second reset | done still low before it, and every output at its reset value 0.1 ns after rst_n falls |

The search keeps a bit only while cmp still agrees with the sign, so it keeps the largest
magnitude that leaves the output on the offset's own side of the comparator's threshold: the code
is truncated towards zero, not rounded, and the residual runs up to one step. The plan budgets
exactly that (residual offset row: one step plus the comparator's offset), and the code check
follows it. On an output that settles monotonically, the majority of the five votes is the
middle one, read after 7 shares of the bit just set, and the threshold move covers those shares,
which leave 0.42 of the last step each at typ (Cout over the shared total), and the output's
ripple. The bench also counts, as information and not as failures, the calibrations whose code
leaves more than that move above the nearest level's output (`nearest_level_misses`); a
comparator that decides only the sign cannot reach the nearest level without a half-step offset
during the search.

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

The run of the RTL with five votes a decision (2026-12-26, parameters of
benches/data/model_typ.args from the settled block decks with the hold pair of 19.9 ohm a side)
gave `failures = 0` and `nearest_level_misses = 18`. The same bench with mixcal set to one vote
and WAIT = 7, the search of 2026-12-25, gave the same 64 codes on these parameters. Done rose 55 edges after
release in all 64 calibrations. The largest residual inside the trim range was 1.438 mV (offset
+1.0 step, code 0), against a largest step of 1.46 mV at typ; the 18 calibrations one code short
of the nearest level are the cases whose offset lies more than about 0.56 of a step past a level,
and an offset exactly on a positive level, whose output of 0 sits under the +0.070 mV threshold.

The run of 2026-12-25, with one decision a bit and WAIT = 7, gave the same failures and misses,
with done 43 edges after release and a largest residual of 1.461 mV.

An earlier form of the bench judged every code against the nearest level and gave `failures = 36`
on the same design, two for each of these 18 calibrations (doc/failures.rst).

## Planted fault

tests/faults/mixcal_inverted_sign.patch makes the sign decision store the inverse of the vote's majority. It was
applied to a scratch copy of the project (`patch -p1 < tests/faults/mixcal_inverted_sign.patch`
in that copy, then `make -s logic-bench` there), which gave `failures = 106` in 0.8 s of user
CPU: 53 code, 47 residual and 6 full-scale failures. The tests in tests/test_logic_bench.py
apply the same patch to a copy of rtl/mixcal.sv and require the full-scale failures at ±40
steps. signoff/mixer.toml names it as the logic fault, which must fail spec:logic_bench.

## Tests of the bench

A stand-in for mixcal (tests/cases/mixcal_ideal.sv) reads the offset and takes the code of the
bench's own search on settled outputs, with mixcal's synchroniser and done edge. It gives
`failures = 0`. With one planted error at a time it gives the failures below (run 2026-12-25),
all counted and none skipped.

| Planted error | Failures |
|---|---|
| code one step further from zero | 71 (58 code, 7 residual, 6 full scale) |
| code of the wrong sign | 108 (54 code, 48 residual, 6 full scale) |
| done at edge 63 (64 cycles) | 0 |
| done at edge 64 (65 cycles) | 64 |
| done at edge 120 | 64, done not risen |
| lo_code a cycle behind lo | 64 |
| sense left high after done | 64 |
| trim LSB flipped 20 edges after done | 72 (64 trim moved, 8 residual) |

A missing parameter file, a missing parameter and trim levels out of order each stop the target
with a non-zero exit and no figure.

## Sign-off run

The logic_bench row is judged on this figure in the sign-off of the whole configuration; no other
corner applies to this bench. Its result and CPU time are in the clean-clone CI record (README,
section "Simulation time").
