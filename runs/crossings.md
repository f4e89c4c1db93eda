# Block benches at the crossings

Each block's shortest bench ran once at three crossings of the specification's ranges, on the
schematic netlists that benches/crossings.toml lists, without mismatch: fast transistors at 85 C
on the low supply (fast_hot_low: ff, 1.08 V, bcs passives), fast transistors against slow passives
(fast_wcs: ff, 1.32 V, 85 C, wcs) and slow transistors against fast passives (slow_bcs: ss,
1.08 V, -40 C, bcs). Slow and cold itself (ss, 1.08 V, -40 C) is the slow_cold corner of every CI
run. The tables were made by `make crossings` (scripts/crossings.py) in two runs on the same
netlists: cell, hold, timing and comparator on commit 1d5f163, trimdac on commit cff9038. Rows are
not judged by the script; the limits are those of signoff/mixer.toml.

## What missed

Every block worked at every crossing. The trim DAC missed its own rows at all three: the negative
range is 22.43 mV at fast_hot_low and both ranges are 22.08 and 22.11 mV at slow_bcs (at least
22.5 mV), and the largest step is 1.614 mV at fast_wcs (at most 1.59 mV). Fifteen steps must
span 22.5 mV while no step passes 1.59 mV, so the LSB has a window of 6% for every corner and
crossing, and the passives move it by more. These misses stand in signoff/pending. The other
rows held: sampling time constant at most 2.00 ns, hold resistance at most 165 ohm, gaps 0.217 to
0.496 ns, edges at most 0.112 ns, comparator offset without mismatch at most 0.10 mV.

## cell

| Figure | fast_hot_low | fast_wcs | slow_bcs |
|---|---|---|---|
| tau_sample_ns | 1.33063 | 1.4561 | 2.00471 |

Wall time 0.9 minutes for the three corners.

## hold

| Figure | fast_hot_low | fast_wcs | slow_bcs |
|---|---|---|---|
| hold_resistance_ohm | 54.4835 | 41.3235 | 164.92 |

Wall time 0.1 minutes for the three corners.

## timing

| Figure | fast_hot_low | fast_wcs | slow_bcs |
|---|---|---|---|
| clock_power_mw | 0.380944 | 0.585814 | 0.339341 |
| cross_margin_ns | 0.711399 | 0.520379 | 1.10858 |
| decode_settle_ns | 0.562003 | 0.402065 | 0.868439 |
| decode_slack_ns | 4.00289 | 4.28333 | 3.46322 |
| edge_ph1_ns | 0.0748008 | 0.0618777 | 0.0958847 |
| edge_ph1b_ns | 0.071841 | 0.0550974 | 0.0893873 |
| edge_ph2_ns | 0.0896045 | 0.0679666 | 0.111958 |
| edge_ph2b_ns | 0.079317 | 0.0714535 | 0.0970864 |
| gap_max_ns | 0.315093 | 0.235921 | 0.49595 |
| gap_min_ns | 0.314219 | 0.216718 | 0.480237 |
| gap_ph1_to_ph2_max_ns | 0.315093 | 0.216918 | 0.480763 |
| gap_ph1_to_ph2_ns | 0.314804 | 0.216718 | 0.480237 |
| gap_ph2_to_ph1_max_ns | 0.314591 | 0.235921 | 0.49595 |
| gap_ph2_to_ph1_ns | 0.314219 | 0.235271 | 0.493616 |

Wall time 5.4 minutes for the three corners.

## comparator

| Figure | fast_hot_low | fast_wcs | slow_bcs |
|---|---|---|---|
| az_leak_error_mv | 2E-08 | 4E-07 | 2E-08 |
| cmp_offset_long_reset_mv | 0.0390624 | 0.101562 | 0.0859374 |
| cmp_offset_mv | 0.0390624 | 0.101562 | 0.0859374 |
| cmp_offset_signed_mv | 0.0390624 | 0.101562 | 0.0859374 |
| headroom1_mv_cm0p5 | 371.707 | 528.232 | 644.687 |
| headroom1_mv_cm0p7 | 180.396 | 338.901 | 444.893 |
| headroom2_mv_cm0p5 | 124.547 | 107.778 | 324.856 |
| headroom2_mv_cm0p7 | 146.351 | 134.851 | 349.707 |
| power_on_uw | 113.387 | 160.385 | 88.332 |
| power_pd_uw | 0.488732 | 0.655922 | 0.0116432 |
| preamp_gain | 13.9569 | 20.3167 | 18.3274 |
| preamp_gain1_cm0p5 | 4.02007 | 5.0607 | 4.54168 |
| preamp_gain1_cm0p7 | 3.98143 | 4.9722 | 4.80916 |
| preamp_gain2_cm0p5 | 3.4718 | 4.02737 | 4.03538 |
| preamp_gain2_cm0p7 | 3.50889 | 4.08607 | 4.1463 |
| preamp_gain_cm0p5 | 13.9569 | 20.3813 | 18.3274 |
| preamp_gain_cm0p7 | 13.9704 | 20.3167 | 19.9402 |
| preamp_tau1_ns_cm0p5 | 0.62665 | 0.71221 | 0.75476 |
| preamp_tau1_ns_cm0p7 | 0.53586 | 0.64992 | 0.63113 |
| preamp_tau2_ns_cm0p5 | 0.53489 | 0.61472 | 0.4987 |
| preamp_tau2_ns_cm0p7 | 0.54223 | 0.6364 | 0.56705 |
| preamp_tau_ns | 0.62665 | 0.71221 | 0.75476 |
| sense_tau_ns_cm0p5 | 0.20294 | 0.11102 | 0.60798 |
| sense_tau_ns_cm0p7 | 0.13509 | 0.13424 | 0.31321 |
| stage1_cm_v_cm0p5 | 0.821471 | 0.984687 | 0.905566 |
| stage1_cm_v_cm0p7 | 0.798674 | 0.956825 | 0.879391 |
| stage2_cm_v_cm0p5 | 0.766651 | 0.898818 | 0.846323 |
| stage2_cm_v_cm0p7 | 0.769559 | 0.902564 | 0.850159 |
| tail1_ua_cm0p5 | 27.4557 | 29.0516 | 18.8858 |
| tail1_ua_cm0p7 | 29.8877 | 31.4788 | 21.7374 |
| tail2_ua_cm0p5 | 29.9718 | 33.4641 | 22.7905 |
| tail2_ua_cm0p7 | 29.7077 | 33.174 | 22.44 |

Wall time 2.0 minutes for the three corners.

## trimdac

| Figure | fast_hot_low | fast_wcs | slow_bcs |
|---|---|---|---|
| trim_dnl_max_lsb | 0.0530366 | 0.0469021 | 0.0802376 |
| trim_lsb_mv | 1.49784 | 1.5573 | 1.47296 |
| trim_range_negative_mv | 22.4296 | 23.3558 | 22.0834 |
| trim_range_positive_mv | 22.5057 | 23.3632 | 22.1053 |
| trim_settle_max_lsb | 0.0453132 | 0.0110775 | 0.0239269 |
| trim_step_max_mv | 1.55945 | 1.61374 | 1.52134 |
| trim_step_min_mv | 1.4184 | 1.48426 | 1.35477 |
| trim_zero_offset_mv | -0.0118681 | -0.0126712 | -0.0178703 |

Wall time 14.4 minutes for the three corners.
