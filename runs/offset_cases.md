# Calibration from a coupled offset at slow_cold

The step-boundary row calibrates an offset that the search only just fails to cover with trim
code 9, so it keeps code 8 and leaves the largest residual that this corner gives. The coupled
offset grows linearly with couple_v (12.52 mV a volt at slow_cold), and the trim levels come from
the trimdac bench at slow_cold on the same netlist (levels of code -8 and -9 at 12.379 and
13.917 mV against code 0). The comparator decides on the phase-1 sample of its own cycle, which
sits 0.56 to 0.71 mV above the mean of the output's two-cycle ripple (1.3 mV peak to peak at
slow_cold with the coupled line), so the boundary lies below the level of code 9 by that much.

Each run is `signoff sim` of the calibration bench at slow_cold without mismatch
(`--samples 0 --at couple_v=V`), with the netlist and bench of commit 7e52a76 and the 17-cycle
reset. The residual is signed, the mean of 16 phase-1 samples after done.

| couple_v | Untrimmed, mV | Code kept (from the residual's sign) | Residual, mV |
|---|---|---|---|
| 1.036 | 12.971 | 8 | 0.735 (magnitude only, see below) |
| 1.0424 | 13.051 | 8 | +0.818 |
| 1.0487 | 13.130 | 9 | -0.630 |
| 1.0543 | 13.200 | 9 | -0.560 |
| 1.0742 | 13.450 | 9 | -0.308 |
| 1.0875 | 13.616 | 9 | -0.141 |

The boundary lies between 13.05 and 13.13 mV, and the row takes couple_v = 1.0424, the largest
residual of the bisection. The residual near the boundary stays under 0.9 mV of either sign,
against a 1.54 mV step, because the ripple moves the point at which the comparator flips by about
half a step. The case at 1.036 is the one that the sign-off run of commit baaa247 made, whose
kept output gives the magnitude only, and its code 8 is inferred from the run at 1.0424, which kept code 8 with a larger offset. A run by hand
at 1.036 with the reset cut to 10 cycles (not the bench as committed) gave +0.726 mV.

## On the compact array's cells

With the compact array merged (commit 3e8a430, one-finger sampling NMOS in every cell), the case
at 1.0424 gave 12.997 mV before trim and kept code 8 with 0.651 mV, so the boundary had moved. It
was bisected again in three rounds of runs side by side, with the netlist and bench of that commit:

| couple_v | Untrimmed, mV | Code kept (from the residual's sign) | Residual, mV |
|---|---|---|---|
| 1.0424 | 12.997 | 8 | +0.651 |
| 1.047 | 13.054 | 8 | +0.710 |
| 1.051 | 13.104 | 8 | +0.757 |
| 1.055 | 13.154 | 8 | +0.810 |
| 1.056 | 13.167 | 8 | +0.824 |
| 1.057 | 13.179 | 8 | +0.836 |
| 1.058 | 13.192 | 9 | -0.688 |
| 1.059 | 13.204 | 9 | -0.675 |
| 1.063 | 13.254 | 9 | -0.625 |
| 1.067 | 13.304 | 9 | -0.576 |
| 1.071 | 13.354 | 9 | -0.525 |

The boundary lies between 13.18 and 13.19 mV, and the row takes couple_v = 1.057. Every run took
43 cycles.


## With the 7-cycle reset

The bench's reset was cut from 17 to 7 cycles and its residual taken from 10 samples starting 4
cycles after done (runs/calibration_cut.md). The search depends only on the cycles after release,
so the boundary should not move, and two runs at slow_cold without mismatch on the netlist of
commit f32b430 show that it has not:

| couple_v | Untrimmed, mV | Code kept (trim_code) | Residual, mV |
|---|---|---|---|
| 1.057 | 13.179 | 8 (-8) | +0.856 |
| 1.058 | 13.192 | 9 (-9) | -0.661 |

Under code 9 the output of the 1.057 run sat at 0.000 mV (within 6 uV over the last four samples of
that bit), so the comparator decided on a level at its threshold. The row keeps couple_v = 1.057.

A third run at 1.057 with `option xtrtol=7` added kept code 8 too, but gave 13.203 mV before trim
and +0.415 mV after done, because that option moves the trim levels by about 4%. The bench does not
use it.

## On the extracted array

With the whole IP on the extraction of the array drawn with plate bars inside its rows, the
sampling switches 10% wider and the clock generator sized for the drawn lines (branch
ip-extraction at commit 535eb35), the coupled offset is 11.77 mV a volt at slow_cold and the trim
levels of codes -8 and -9 sit at about 11.70 and 13.14 mV, so the boundary moved. It was bisected
again in three rounds of four runs side by side, each `signoff sim` of a copy of signoff/mixer.toml
at slow_cold without mismatch (`--samples 0 --at couple_v=V`). Every run took 43 cycles to done
and 327 to 393 CPU seconds, and none needed the rerun with gear.

| couple_v | Untrimmed, mV | Code kept (trim_code) | Residual, mV |
|---|---|---|---|
| 1.000 | 11.870 | 8 (-8) | +0.165 |
| 1.035 | 12.282 | 8 (-8) | +0.583 |
| 1.047 | 12.424 | 8 (-8) | +0.727 |
| 1.048 | 12.436 | 9 (-9) | -0.710 |
| 1.049 | 12.449 | 9 (-9) | -0.698 |
| 1.050 | 12.460 | 9 (-9) | -0.686 |
| 1.051 | 12.472 | 9 (-9) | -0.674 |
| 1.052 | 12.484 | 9 (-9) | -0.662 |
| 1.057 | 12.541 | 9 (-9) | -0.603 |
| 1.062 | 12.600 | 9 (-9) | -0.543 |
| 1.070 | 12.694 | 9 (-9) | -0.447 |
| 1.105 | 13.109 | 9 (-9) | -0.031 |

The boundary lies between 12.42 and 12.44 mV, and the row takes couple_v = 1.047. The residual on
either side of it is about 0.72 mV, half of the 1.44 mV step, because the output's two-cycle
ripple (1.17 mV under code 8, 1.34 mV under code 9) moves the point at which the comparator flips.

With the clock of mixcal gated off after done, the case at 1.047 was run again (`signoff sim` of a
copy of signoff/mixer.toml, calibration at slow_cold with `--at couple_v=1.047`, nominal and six
mismatch samples, the array extracted and the other blocks as schematics, 2026-12-25). The nominal run gave the same figures as the table: 12.424 mV before
trim, code 8 (-8) kept, +0.727 mV left, 43 cycles to done, 315 CPU seconds. The six mismatch
samples kept code 8 or 9 (trim_code -9 to -8) from 12.38 to 12.48 mV, with residuals of 0.48 to
1.12 mV and 43 cycles each; their comparator and switch mismatch moves the flip point by more than
the 0.02 mV that separates the case from the boundary, as expected at a boundary.

With each decision a vote of five and the hold pair three times as wide (runs/live_if.md), the
case at 1.047 was run once more at slow_cold without mismatch (`signoff sim` of a copy of
signoff/mixer.toml, calibration at slow_cold with `--samples 0`, 2026-12-26). It kept code 8
(-8): 12.41 mV before trim, +0.615 mV left, 55 cycles to done, 874 CPU seconds. The boundary was
not searched again for the vote, so the case now sits near it, not exactly under it.
