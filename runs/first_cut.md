# First-cut block runs

Block benches run one at a time with `signoff sim signoff/mixer.toml BENCH --corner CORNER`,
on the schematic with estimated wire loads, without mismatch unless a sample count is given.
Unless a line says otherwise, the netlist is the one of the commit that adds this file. The
whole-IP figures of every row come from the signoff run that the README names.

## Sampling time constant (cell bench)

| Corner | tau_sample_ns |
|---|---|
| typ | 1.47 |
| slow_cold | 2.39 |
| fast_hot | 1.26 |

## Hold pair (hold bench)

| Corner | hold_resistance_ohm |
|---|---|
| typ | 59.6 |
| slow_cold | 164.9 |
| fast_hot | 41.3 |

## Clocks and cross bits (timing bench)

| Corner | gap_min_ns | gap_max_ns | cross_margin_ns | decode_settle_ns | edge ph1 / ph1b / ph2 ns |
|---|---|---|---|---|---|
| typ (before the 6 um share switches) | 0.337 | 0.470 | 0.80 | 0.54 | 0.092 / 0.119 / 0.100 |
| slow_cold | 0.609 | 0.763 | 1.30 | 0.89 | 0.122 / 0.158 / 0.162 |
| fast_hot | 0.265 | 0.335 | 0.57 | 0.40 | 0.077 / 0.095 / 0.092 |

The slow_cold and fast_hot runs had an intermediate comparator netlist, which loads ph1 and the
strobe only; the nonoverlap and cross_bit_margin rows of the README come from the final netlist.
The gap stays above its 150 ps floor, but at slow_cold it is 0.76 ns against the plan's 0.6 ns
ceiling, and the ph1b and ph2 edges are 158 and 162 ps against 150 ps. Both take time out of
phase 1 and phase 2 and are left for the corner work.

## Trim DAC (trimdac bench)

| Corner | LSB mV | largest step mV | smallest step mV | range + / - mV |
|---|---|---|---|---|
| typ | 1.50 | 1.63 | 1.28 | 22.5 / -22.0 |
| slow_cold | 1.80 | 1.91 | 1.63 | 26.9 / -25.7 |
| fast_hot | 1.48 | 1.62 | 1.26 | 22.3 / -21.8 |

The LSB grows at slow_cold because the cells remove the trim charge only as far as sampling and
sharing settle (doc/failures.rst).

## Comparator (comparator bench)

Without mismatch, cmp_offset_mv is 0.055, 0.133 and 0.039 at typ, slow_cold and fast_hot (before
the larger StrongARM pairs). With 6 mismatch samples the three recorded attempts gave worst
samples of 0.51 mV (typ, first sizes), 0.90 mV (typ, second) and 0.63, 0.76, 0.70 mV (typ,
slow_cold, fast_hot, the sizes now in the file).

## Calibration with mismatch (calibration bench)

The six samples at each corner are in the README's sign-off run: cal_cycles 41 in every sample,
untrimmed offsets within 0.23 mV and residual offsets within 0.16 mV.

## Time step

The core bench at typ, 50 mV record, gave gain_error_db = 0.0802 with the 0.5 ns maximum step
and 0.0811 with 0.25 ns, a change of 0.001 dB. This was run on the netlist before the 6 um share
switches and the ph2 driver change; the 400 mV record of the halved run was not completed.
