# Comparator operating points

Figures printed by the comparator bench in the sign-off run on a clean clone of commit baaa247
(schematic). The typ runs are the six fixed-seed mismatch samples of the comparator_offset row,
the other corners, without mismatch, had not run when this was written. Operating points are taken in phase 1 with the input
common mode at 0.5 V (cm0p5) and 0.7 V (cm0p7), the ends of the preamp's range.

| Figure | typ_sample_1 | typ_sample_2 | typ_sample_3 | typ_sample_4 | typ_sample_5 | typ_sample_6 |
|---|---|---|---|---|---|---|
| cmp_offset_mv | 0.1016 | 0.6328 | 0.05469 | 0.1797 | 0.1797 | 0.2266 |
| preamp_gain | 20.5 | 20.85 | 19.43 | 19.89 | 20.31 | 20.36 |
| preamp_tau_ns | 0.7651 | 0.7583 | 0.7408 | 0.7917 | 0.7295 | 0.702 |
| power_on_uw | 121.6 | 123.2 | 119.1 | 118.7 | 122.2 | 121.3 |
| power_pd_uw | 0.09449 | 0.1023 | 0.09902 | 0.09886 | 0.1022 | 0.1071 |
| tail1_ua_cm0p5 | 24.4 | 24.92 | 23.72 | 24.01 | 24.17 | 24.25 |
| tail2_ua_cm0p5 | 29.65 | 29.65 | 27.23 | 27.71 | 29.27 | 29.4 |
| stage1_cm_v_cm0p5 | 0.9468 | 0.9417 | 0.955 | 0.9508 | 0.9493 | 0.9485 |
| stage2_cm_v_cm0p5 | 0.8611 | 0.8612 | 0.8895 | 0.8828 | 0.8652 | 0.8649 |
| headroom1_mv_cm0p5 | 590.1 | 588.5 | 598.5 | 595.7 | 592.8 | 590.8 |
| headroom2_mv_cm0p5 | 211.9 | 209.1 | 219.9 | 227.5 | 222.3 | 195.5 |
| headroom1_mv_cm0p7 | 388.8 | 387.2 | 398.2 | 393.9 | 391.9 | 389.4 |
| headroom2_mv_cm0p7 | 240.3 | 238.3 | 247.1 | 255.7 | 250.7 | 224 |
| preamp_gain1_cm0p5 | 4.914 | 4.981 | 4.824 | 4.882 | 4.89 | 4.901 |
| preamp_gain2_cm0p5 | 4.171 | 4.187 | 4.028 | 4.074 | 4.152 | 4.154 |
| sense_tau_ns_cm0p5 | 0.2342 | 0.1048 | 0.2253 | 0.1041 | 0.2343 | 0.2158 |
| az_leak_error_mv | 4e-07 | 4e-07 | 0.01562 | 4e-07 | 4e-07 | 0.01563 |
