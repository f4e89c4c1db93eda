# Time step of the model's trim deck

benches/model_trim.sp gives the model its trim charges: ten runs of three cycles of the trim DAC
alone, each integrating the current into the held outputs over the last cycle. Its maximum step
was raised from 10 ps to 20 ps. The model bench ran with each step at the three corners, on the
extracted array and the netlist of commit df95357:

- 10 ps: the model bench's runs in the clean-clone sign-off of commit 7738cac (same circuit), 2026-12-26
- 20 ps: `signoff sim` of a copy of signoff/mixer.toml, bench model, `--corner typ,slow_cold,fast_hot -j 3`,
  on a clone of df95357 with only the step changed, 2026-12-26

| Figure | typ, 10 / 20 ps | slow_cold, 10 / 20 ps | fast_hot, 10 / 20 ps |
|---|---|---|---|
| model_trim_lsb_fc | 4.14149 / 4.13444 | 3.90401 / 3.90531 | 3.78105 / 3.78981 |
| model_trim_full_fc | 62.4488 / 62.4362 | 60.8844 / 60.8665 | 56.5986 / 56.5892 |
| model_trim_load_ff | 121.024 / 120.836 | 117.520 / 117.345 | 101.295 / 100.839 |
| gain_error_db | 0.267019 / 0.267019 | 0.698688 / 0.698688 | 0.153112 / 0.153112 |
| spur_rejection_db | 33.9084 / 33.9084 | 34.2517 / 34.2517 | 33.9779 / 33.9779 |
| offset_residual_mv | 1.47697 / 1.47224 | 2.19702 / 2.19625 | 1.46538 / 1.46142 |
| live_if_residual_mv | 0.110367 / 0.110364 | 0.277789 / 0.277787 | 0.151611 / 0.151617 |
| deck CPU s | 224.6 / 150.8 | 236.7 / 155.2 | 169.8 / 102.5 |

The charges moved by at most 0.23% (the LSB at fast_hot) and the trim units' load by 0.45%, and
the model's rows by at most 0.005 mV. The CPU times are under different loads (the sign-off's
full load against three model benches side by side), so the third less is an estimate. The deck
runs nine times in a sign-off (the model bench, its planted trim fault and the chip bench, at
three corners each).
