# Drawn array runs

## Bench sources

The array bench (`benches/array.sp`) now drives the extracted array from bench sources instead of
the whole IP. The clock generator, LO register and decoder are covered by the timing and chip
benches, so here ph1, ph1b, ph2 and ph2b come from pulse sources through the resistance of the
clock generator's last driver stage, and cross1 to cross15 come from PWL sources through the
resistance of a decoder NAND2. The sources reproduce the phase timing that the product clock
generator (commit 91ee386) gives on the extracted compact array at each corner. The deck tells
the corner by its supply and stops at any supply other than 1.08, 1.2 or 1.32 V.

The rest of the bench is as before: vcm through 50 ohm, the IF through 200 ohm a side, the 2 pF
load, the 50 mV tone, the hold pair off and the IP's wire loads between its blocks (30 fF on each
phase line, 20 fF on rep, 15 fF on each output). rep drives the clock generator's repn inverter
(0.3 / 3 um), which drives the gates of NAND A, as in the IP. The record is unchanged: 214 cycles, 200 samples from cycle 12, which is exactly one period of the 500 kHz
difference tone. The record needs 213 cycles, so one cycle could still go.

### Phase timing of the IP

The timing was taken from a copy of the timing bench on the extracted array, with ammeters between
the clock generator and each phase line, run as `signoff sim` of a development configuration at
the three corners (14 cycles, 154, 160 and 147 CPU s at typ, slow_cold and fast_hot). Instants are
half-supply crossings after the rising clk edge, averaged over cycles 3 to 13, and edges are 10 to
90%. The capacitance is the charge that the driver delivers into the line on a rising edge,
divided by the supply.

| Line | Figure | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| ph1 | rises / falls, ns | 1.241 / 5.447 | 2.020 / 5.666 | 0.878 / 5.331 |
| ph1b | falls / rises, ns | 1.169 / 5.368 | 1.912 / 5.548 | 0.826 / 5.271 |
| ph2 | falls / rises, ns | 0.361 / 5.713 | 0.546 / 6.090 | 0.269 / 5.518 |
| ph2b | rises / falls, ns | 0.340 / 5.698 | 0.507 / 6.059 | 0.251 / 5.516 |
| ph1, ph1b, ph2, ph2b | rising edge, ps | 101, 89, 138, 225 | 137, 120, 192, 315 | 80, 71, 103, 172 |
| ph1, ph1b, ph2, ph2b | falling edge, ps | 87, 77, 121, 188 | 126, 109, 172, 271 | 74, 67, 102, 157 |
| ph1, ph1b, ph2, ph2b | load, fF | 956, 951, 799, 541 | 902, 916, 789, 535 | 1006, 989, 809, 554 |
| cross1 to cross15 | change after ph1 rises, ns | 0.42 to 0.91, mean 0.60 | 0.68 to 1.47, mean 0.96 | 0.30 to 0.67, mean 0.42 |

The edges and gaps agree with the clock generator's run record for this netlist on the extracted
array (the row "sized for the estimates").

### Driver resistance

Each last stage (ph1 32 / 64 um, ph1b 48 / 96 um, ph2 24 / 48 um, ph2b 9 / 18 um, all at 0.13 um)
was swept in DC at each corner with its gate fully on, and a kit sg13g2_nand2_1 the same way. The
resistance is the one that gives the device's own 10 to 90% edge into a fixed capacitor when its
gate steps: R = (integral of dV / I(V) from 10 to 90% of the supply) / ln 9. The bench uses the
mean of the pull-down and the pull-up.

| Stage | typ, ohm (NMOS / PMOS / used) | slow_cold, ohm | fast_hot, ohm |
|---|---|---|---|
| ph1 | 40.6 / 47.6 / 44.1 | 58.8 / 67.2 / 63.0 | 33.7 / 34.0 / 33.9 |
| ph1b | 27.1 / 31.8 / 29.4 | 39.2 / 44.8 / 42.0 | 22.5 / 22.7 / 22.6 |
| ph2 | 54.2 / 63.5 / 58.8 | 78.4 / 89.6 / 84.0 | 44.9 / 45.4 / 45.2 |
| ph2b | 140 / 171 / 155 | 200 / 241 / 220 | 117 / 123 / 120 |
| NAND2 (cross lines) | 3553 / 2679 / 3.1k | 5366 / 3807 / 4.6k | 2929 / 1909 / 2.4k |

Through these resistances into the loads above, a step alone gives edges a little below the IP's
(for ph1 at typ, 93 ps against 101 ps), because the clock generator's own gates do not switch
instantly. Each source edge is therefore a ramp, chosen so that the RC line has the IP's 10 to
90% edge, and starts so that the line crosses half supply at the IP's instant. The falling ramp
of ph1 sits at its 20 ps floor at typ and fast_hot, where the RC edge alone is 7 and 3 ps slower
than the IP's. A cross source switches at the mean decode instant less 0.69 R C with 100 fF of line,
with a 50 ps ramp.

In the runs with the trim DAC and comparator as transistors (below), the bench lands within 6 ps of the IP's half-supply instants at every
corner. Its edges, read from the bench's own time points, are within 25 ps of the IP's. At cell
1's gate lines (ph1, ph1b and its rep, rep_b, crs and crs_b), the gaps compare as follows, in ns:

| Corner | ph1 to ph2, IP | ph1 to ph2, bench | ph2 to ph1, IP | ph2 to ph1, bench |
|---|---|---|---|---|
| typ | 0.365 to 0.373 | 0.368 to 0.376 | 0.475 to 0.554 | 0.458 to 0.533 |
| slow_cold | 0.585 to 0.598 | 0.595 to 0.607 | 0.839 to 0.959 | 0.818 to 0.897 |
| fast_hot | 0.257 to 0.263 | 0.263 to 0.270 | 0.318 to 0.379 | 0.318 to 0.356 |

In the IP phase 1 waits for the dummy cell's rep, so its start moves by up to 27 ps with the
code. The bench starts it at the mean, which trims the largest gap from phase 2 to phase 1.

### Loads on the outputs

The first runs kept the trim DAC (code 0) and the powered-down comparator as transistors, as in
the IP. They are 276 of the bench's 992 transistors, and the stand-in below took 23 to 32% off
the run, so the bench now carries only what they hang on the lines. Each output has the off
switches of the trim units that land on it, merged by far end (straight units' top plates at vcm,
crossed units' bottom plates at vss: 7.5 um of NMOS at 0.3 um and 12 um of PMOS at 0.2 um each,
15 fingers), and the comparator's sense pair (8 um NMOS and PMOS at 0.13 um). The phase lines get
the gate load of both blocks as capacitors (25 fF on ph1, 2.5 fF on ph1b and 17 fF on ph2), from
an AC run of the two blocks at typ. In that run, with ph1 high, outp saw 37.5 fF from the blocks
and 34.1 fF from the stand-in. The gain error moved by less than 0.002 dB (runs below).

### Runs

Every run is on the drawing of commit 087f671 at one corner, two runs side by side. The runs
with the transistors were `signoff sim signoff/array.toml array --corner typ,slow_cold,fast_hot
-j 2` on commit 6e20698, those with the stand-in the bench rows of `signoff run signoff/array.toml
-j 2` on commit 5705f93, beside its DRC. CPU s is ngspice's total analysis time.

| Corner | Whole-IP bench: gain_error_db, CPU s | Bench sources, trim DAC and comparator as transistors: gain_error_db, CPU s | Bench sources, stand-in: gain_error_db, CPU s |
|---|---|---|---|
| typ | 0.191, 2403 | 0.151, 482 | 0.152, 350 |
| slow_cold | 0.992, 2488 | 1.037, 463 | 1.037, 315 |
| fast_hot | 0.037, 2334 | 0.018, 478 | 0.017, 366 |

The conversion gain with the stand-in is -5.843, -6.728 and -5.709 dB against the equation
with Ci = 151.6 fF and Cout = 2.286 pF (425 fF of it output wiring), which the post reads from
the simulated netlist as before. The bench now takes 13 to 16% of the whole-IP bench's CPU time.
The gain error moved by -0.040, +0.045 and -0.019 dB. That shift has not been split between the
bench sources and the time-step tolerance: the bench holds no XSPICE device, so ngspice keeps its
trtol of 7, which moved the core bench's gain by up to 0.08 dB (Simulator options, section "The
array bench from bench sources"). At slow_cold 0.46 dB of margin remains against the 1.5 dB row.

## Plate bars inside the rows, 30.10 x 48.41 um cells

This drawing keeps the row tracks, the common centroid, the plate swap by via choice and the
mirrored spines of the section below, and changes how the plates are wired. The plate stripes
no longer drop to tracks in the channel. Each row joins the stripes of a plate with a Metal3 bar
1.0 um inside the row (stripes shorter than that reach it by a Metal2 jog), and one Metal5 strap
of 0.3 um from Ci joins the NMOS bar and the PMOS bar of its plate. The top plate leaves Ci on
TopMetal1 only as far as Ci's own Metal5 reaches, and the bottom plate's strap rises flush with
the right edge of Ci's Metal5, so it no longer crosses the gating logic. The channel loses both
plate tracks.

The sampling PMOS (XPS1, XPS2) is now two fingers of 6.5 um with the plate on the middle stripe.
Its two outer stripes meet on Metal2 at the far end of the device, and only one of them drops
to the channel, so the channel sees one inp or inn drop as before. The two fingers lower the
PMOS row from 13 um to 6.5 um and halve the plate's diffusion in that device. They add one
extracted device each, 32 in the array (274 NMOS, 312 PMOS and 16 MIM extracted against 274,
280 and 16). Every other device stays one finger: a two-finger XPDS dummy would leave the row at
6.5 um and cost another 32 devices. Widths and lengths are as in spice/cell.spice.

The figures below are from `signoff run signoff/array.toml --only lock,drc,lvs,pex` and
`python3 scripts/array_loads.py build/signoff/array/netlists/array.spice` on each commit.

| Figure | This drawing | Row-track drawing | Aim |
|---|---|---|---|
| Cell pitch, um | 30.10 x 48.41 | 29.94 x 56.11 | |
| Array, um | 139.9 x 213.8 (29,911 um2) | 139.3 x 244.6 (34,063 um2) | |
| ph1, ph1b, ph2, ph2b, fF | 227, 228, 293, 171 | 247, 243, 322, 158 | 120 |
| inp, inn, fF | 189, 185 | 196, 191 | 120 |
| outp, outn, fF | 259, 259 (11.2 between them) | 286, 286 (10.2 between them) | 120 |
| Ci top plate, bottom plate, fF | 11.8 to 12.0, 13.3 to 13.5 | 20.1 to 20.2, 22.7 to 22.9 | 10 |
| cross1 to cross15, fF | 14 to 45 | 16 to 45 | |
| rep, fF | 21.3 | 22.3 | |
| Largest phase coupling difference, outp less outn, fF | -0.079 (ph2) | -0.065 (ph1b) | 0.1 |
| Extracted devices | 274 NMOS, 312 PMOS, 16 MIM | 274 NMOS, 280 PMOS, 16 MIM | |
| Wiring capacitors | 2,601 | 2,446 | |

Each phase couples to both outputs as follows:

| Phase | To outp, fF | To outn, fF |
|---|---|---|
| ph1 | 2.87 | 2.83 |
| ph1b | 13.33 | 13.39 |
| ph2 | 15.58 | 15.66 |
| ph2b | 2.12 | 2.11 |

The plate diffusion in the extraction, summed over both device kinds of one cell, falls from
24.5 to 21.5 um2 of area and from 216 to 191 um of perimeter on each plate. This adds to the
wiring figures in every simulation of the extraction, and array_loads.py doesn't count it.

DRC (KLayout, one thread), LVS and extraction pass (8, 4 and 3 s), our own LU.b and wide-line
checks pass, and the planted fault is still caught by LVS (`--only faults`, 8 s). The fault patch
was rewritten for the new line numbers. The thermometer order is unchanged: at this pitch no
order keeps the first moment below 51.23 um (one and a half columns by half a row) for every n,
and this order reaches it, with codes 7 and 8 at 28.50 um and zero. The test's search compared
rounded moments against the exact ones and missed that bound at this pitch, so it now compares
with a tolerance of 1e-6 um.

### Steps

Each step was committed once it passed DRC, LVS, extraction and the planted fault.

| Step | Cell pitch, um | ph1, ph1b, ph2, ph2b, fF | inp, outp, fF | Top, bottom plate, fF | Phase coupling difference, fF |
|---|---|---|---|---|---|
| Row-track drawing | 29.94 x 56.11 | 247, 243, 322, 158 | 196, 286 | 20.1, 22.8 | -0.065 |
| Two-finger sampling PMOS, outer stripes joined | 30.10 x 49.61 | 246, 241, 313, 155 | 199, 283 | 19.8, 22.6 | -0.065 |
| Plate tracks a pitch from their neighbours, 0.3 um Metal5 straps | 30.10 x 50.81 | 251, 247, 326, 157 | 202, 291 | 17.0, 19.7 | -0.065 |
| Plate bars inside the rows, no plate tracks | 30.10 x 48.41 | 227, 229, 293, 171 | 190, 259 | 12.0, 14.6 | -0.079 |
| Bottom strap beside Ci | 30.10 x 48.41 | 227, 228, 293, 171 | 189, 259 | 11.9, 13.4 | -0.079 |

The two fingers alone leave the plate wiring where it was (the middle stripe now faces an inp
stripe on each side), but they shorten the cell by 6.5 um. Drawn with one finger and the plate
bars, the same cell is 30.10 x 54.91 um (33,395 um2) with plates of 12.5 and 13.7 fF and ph2 at
299 fF. Moving the plate tracks from 0.6 to 1.2 um off their neighbours took 1.65 fF off each
plate, and 1.8 um only 0.1 fF more. The 0.3 um Metal5 straps took another 1.2 fF.

### Trials not kept

| Trial | Result |
|---|---|
| Bottom plate's strap on TopMetal1 instead of 1 um Metal5 | bottom plate 22.9 to 23.3 fF, worse |
| Phase beside an input or output weighted three times in the row order | phase coupling difference 0.121 fF (ph1b), over the aim |
| Strap placed where the neighbouring drops are shortest | no change |
| Metal5 straps of 0.2 um | 0.12 fF less on each plate. Not kept, since current density in the strap has not been checked |
| NMOS phase tracks inside the NMOS row at 0.6 um pitch (ph2b, ph2, ph1b, ph1) | ph1b 341 fF and ph2 378 fF from the coupling between the four tracks |
| The same at 1.2 um pitch, the first 2.2 um deep | see below |

The NMOS phase tracks inside the NMOS row let each NMOS gate drop 2 to 6 um down instead of
about 22 um across the channel, and ph2b loses its channel track. On the drawing with plate bars
(before the bottom strap moved) they gave a 30.10 x 49.31 um cell and:

| Figure | Phase tracks in the NMOS row | Kept drawing at that step |
|---|---|---|
| ph1, ph1b, ph2, ph2b, fF | 222, 242, 277, 117 | 227, 229, 293, 171 |
| inp, outp, fF | 171, 246 | 190, 259 |
| Top, bottom plate, fF | 12.75, 15.49 | 12.04, 14.61 |
| Phase coupling difference, fF | 0.008 (ph1) | -0.079 (ph2) |

The downward gate drops of the dummies run beside their own plate stripes, and the plates gain
0.7 to 0.9 fF (0.68 fF of it to ph2b). Since the plates weigh most at slow_cold, this drawing
was not kept. Drawing the dummies' gate contacts at the far end of the device might keep the
line gains without the plate cost, and has not been tried.

### What is left on the plates

A single cell (`--single`, on the drawing with plate bars) was extracted with Magic and the kit's
magicrc with signoff's settings, and parts of the plate were cut from the flat GDS. The top plate
carried 11.96 fF:

| Part | fF |
|---|---|
| Ci with its TopMetal1 | 2.4 |
| NMOS stripes, their bar, and the strap below the channel | 2.8 |
| Strap across the channel (25 um of 0.3 um Metal5) | 2.0 |
| PMOS stripes, their bar, and the strap's end | 4.8 |

The PMOS stripes alone (the bar cut) couple 1.15 fF to inp, 0.83 fF to vdd and 1.14 fF to the
outputs. These are the Metal1 stripes of the PCells facing the next stripe across each gate, so
they follow the device sizes. The bottom plate carries about 1.5 fF more than the top one. Its
Metal5 under Ci (125 um2 over the substrate) is the likely cause, which has not been cut apart. The 10 fF aim therefore needs the
channel crossing of the strap to go, which means the plate's PMOS devices beside Ci rather than
across the channel.

### Array bench

`signoff sim signoff/array.toml array --corner typ,slow_cold -j 2` on commit 0515a1e, two runs
side by side, one core each, with the bench's settings (klu, reltol 1e-3, num_threads 1). CPU s
is ngspice's total analysis time. fast_hot was not run.

| Corner | gain_error_db | Conversion gain, dB | Cout, pF (output wiring, fF) | CPU s | Iterations | Time points (rejected) |
|---|---|---|---|---|---|---|
| typ | 0.047 | -5.737 | 2.147 (262) | 266 | 81,906 | 25,803 (15) |
| slow_cold | 0.953 | -6.643 | 2.147 (262) | 260 | 80,422 | 24,290 (215) |

The row-track drawing gave 0.128 and 1.052 dB in 299 and 274 s. The gain error at slow_cold fell
by 0.10 dB, and the row now has 0.55 dB of margin there. The CPU times are not comparable
to a tenth, since the machine carried other runs. The bench's phase sources still carry
the timing of the compact drawing's clock generator.

## Row-track array of 29.94 x 56.11 um cells

This drawing (scripts/draw_array.py as of this section's commit) places the sixteen cells at a
pitch of 29.94 x 56.11 um in the same 4 x 4 common centroid. Each cell has one upper channel
between its NMOS row (below) and its PMOS row (above), and the rest of the gating logic in a
lower tier beside Ci. Every line that serves all cells (the phases, inp, inn, outp, outn, vcm and
the supplies) runs as one Metal3 track through a row of four cells, at twice the local pitch, and
the four rows are joined by one Metal4 spine per net beside the array. NMOS pins drop to the
channel on Metal2 and PMOS pins on Metal4, so the two rows share the channel. Every device is one
finger, except the output-side PMOS dummies (45 um in four fingers of 11.25 um), as set in
spice/cell.spice and spice/array.spice with the same widths and lengths. The plate swap
stays a choice of via: each drop of a cell's own inp, inn, outp or outn crosses the three tracks
of its group (inp, vcm, inn or outp, vcm, outn) and the array puts its via on one of them, so
every cell has the same metal. The spines stand as mirror images (outp and inp at the left, outn
and inn at the right, each pair at equal distances), and every row track reaches past the far
column as far as its spine stands off the near one. The order and source-drain sense of each
row group are searched so that no two long drops of different nets run side by side, and no
group ends on a drop of an input or output. The cross positions continue on vss to the right end
of every row, so every cell sees the same tracks.

The figures below are from `signoff extract signoff/array.toml array` and `python3
scripts/array_loads.py` on the drawing of this section's commit, against the compact drawing
(section "Compact drawing", as drawn at commit 11058d8).

| Figure | Row-track drawing | Compact drawing | Aim |
|---|---|---|---|
| Cell pitch, um | 29.94 x 56.11 | 55.35 x 51.50 | |
| Array, um | 139.3 x 244.6 (34,063 um2) | 239.4 x 226.1 | |
| ph1, ph1b, ph2, ph2b, fF | 247, 243, 322, 158 | 376, 400, 463, 352 | 120 |
| inp, inn, fF | 196, 191 | 353, 356 | 120 |
| outp, outn, fF | 286, 286 (10.2 between them) | 481, 478 (70 between them) | 120 |
| Ci top plate, bottom plate, fF | 20.1 to 20.2, 22.7 to 22.9 | 24.0, 23.5 | 10 |
| cross1 to cross15, fF | 16 to 45 | 75 to 98 | |
| rep, fF | 22.3 | 102.2 | |
| Largest phase coupling difference, outp less outn, fF | -0.065 (ph1b) | 0.54 (ph1b) | 0.1 |
| Extracted devices | 274 NMOS, 280 PMOS, 16 MIM | 302 NMOS, 398 PMOS, 16 MIM | |
| Wiring capacitors | 2,446 | 2,387 | |

The plates differ by 0.09 fF (top) and 0.17 fF (bottom) from cell to cell, most of it at the
left column and the corner cell next to the output dummies. The schematic holds 548 devices and
16 MIM, so the extraction adds only the six extra fingers of the two PMOS dummies. Each phase
couples to both outputs as follows:

| Phase | To outp, fF | To outn, fF |
|---|---|---|
| ph1 | 9.93 | 9.93 |
| ph1b | 3.05 | 3.11 |
| ph2 | 17.01 | 16.99 |
| ph2b | 2.07 | 2.06 |

The difference left is the cell's own: drawn alone (`--single`, its C drops on outp and D drops
on outn) the cell gives -0.055 fF on ph1b and +0.052 fF on ph2, and the array has eight cells with
C on outp against seven with C on outn. The array's tracks and spines alone give no difference.

DRC (KLayout, one thread), LVS and extraction pass (`signoff run signoff/array.toml --only
lock,drc,lvs,pex`, 8 to 10 s, 3 to 4 s and 3 to 4 s), and the planted fault is still caught by
LVS (`--only faults`). The fault patch was written again for this script, since the old one no
longer applies: every cell's output drops take their vias as in an odd cell.

### What holds the aims

The lines stay 1.3 to 2.7 times above the 120 fF aim. To find where the load sits, variants of
the drawing were extracted by hand with Magic and the kit's magicrc, with signoff's extraction
settings: the row tracks and spines alone (cells left out), and the whole array with one kind of
drop left out. A drop that is left out takes its coupling and its share of the crossings with it.

| Line | Whole array, fF | Row tracks and spines alone, fF | NMOS drops, fF | PMOS drops, fF | Rest, fF |
|---|---|---|---|---|---|
| ph1 | 247 | 72 | 118 | 48 | 9 |
| ph1b | 243 | 71 | 99 | 64 | 9 |
| ph2 | 322 | 93 | 110 | 110 | 9 |
| ph2b | 158 | 76 | 54 | 0 | 28 |
| inp | 196 | 74 | 55 | 59 | 8 |
| outp | 286 | 83 | 80 | 113 | 10 |

The row tracks and spines carry 70 to 90 fF of each line (about 550 um of track and 170 to 200 um
of spine, 0.10 to 0.13 fF/um with the substrate and the neighbours 0.9 um away), and the drops the
rest. The NMOS gates of ph1, ph1b and ph2 drop about 22 um across the channel to their tracks,
which sit next to the PMOS row, and each such drop costs about 3.5 fF with its crossings and
neighbours (32 of them on ph1). The largest neighbours (`python3 scripts/array_loads.py --neighbours ph2`) are the
substrate and vss (87 fF on ph2), the cells' rep_b (39 fF), the next phase tracks (ph1b 33, ph2b
16 fF) and vdd (30 fF). On outp they are vss (68 fF), the plates (51 fF), vcm (26 fF), the
cells' crs_b, rep_b and crs (51 fF together) and vdd (21 fF). The row tracks and spine of one line
already come to 70 fF, so the aim needs cells of roughly half this area as well as gate drops of a
few um on both rows, which one channel shared by both rows cannot give.

The top plate of a cell drawn alone (`--single`) carries 20.1 fF. With the PMOS plate drops left
out, which also leaves the PMOS source and dummy stripes off the plate, it falls to 11.3 fF, and
with the plate track by the PMOS row and the straps above the NMOS side's plate track left out as
well, to 8.1 fF: Ci, its straps to the NMOS side, that side's drops and the NMOS stripes. The PMOS
stripes on each plate are 44 um of Metal1 (13 um of it the sampling PMOS) and the NMOS stripes
12.5 um. Their share has not been measured apart from the drops, but the PMOS drops are only
1.2 um long, so the stripes alone come near the 10 fF aim.

### Thermometer order

The order was searched again for the new pitch over every order of fifteen of the sixteen places.
The least largest first moment is one row pitch (56.11 um), and the new order reaches it, with
codes 7 and 8, between which the calibration alternates, at the least possible (31.80 um and
zero) and the dummy at the centre (place (1, 1), as before). The earlier order would have given
63.60 um at this pitch.

### Earlier cuts

Two drawings were committed on the way, both passing DRC, LVS and extraction (DRC 10 s, LVS 3 s,
extraction 3 s):

| Drawing | Cell pitch, um | Array, um | ph1, ph1b, ph2, ph2b, fF | inp, inn, fF | outp, outn, fF | Plates, fF | Phase coupling difference, fF |
|---|---|---|---|---|---|---|---|
| First cut: dense tracks, one plate track | 28.83 x 47.41 | 128.7 x 206.4 | 351, 397, 414, 343 | 328, 326 | 427, 426 | 37 to 39 | -0.466 (ph2b) |
| Tracks at twice the pitch, a plate track by each row, mirrored spines | 29.94 x 56.11 | 139.3 x 243.0 | 238, 284, 301, 188 | 211, 206 | 319, 319 | 19.5 to 23.0 | -0.120 (ph2) |

### Array bench

`signoff sim signoff/array.toml array --corner typ,slow_cold,fast_hot -j 3` on the final drawing,
three runs side by side, one core each. CPU s is ngspice's total analysis time. The bench's
phase sources still have the timing that the clock generator gave on the compact drawing, and it
will be set again once the clock generator is sized for these lines.

| Corner | gain_error_db | Conversion gain, dB | Cout, pF (output wiring, fF) | CPU s | Iterations |
|---|---|---|---|---|---|
| typ | 0.128 | -5.819 | 2.160 (291) | 299 | 81,231 |
| slow_cold | 1.052 | -6.742 | 2.160 (291) | 274 | 79,365 |
| fast_hot | 0.055 | -5.636 | 2.160 (291) | 282 | 80,311 |

The compact drawing gave 0.152, 1.037 and 0.017 dB in 350, 315 and 366 s. The row is met at every
corner, with 0.45 dB of margin at slow_cold. An earlier start of the same three runs on the
previous thermometer order was stopped after about two and a half minutes, when the order was
searched again. The whole IP still simulates the schematic array, whose sampling and share PMOS
are now one finger as well. Its benches have not been run again on that change.

## Replica line (branch switch)

These runs were made on the branch switch, where the whole IP simulates the extracted array and
the clock generator is sized for it (runs/clock.md). The product keeps the compact drawing below.
The drawing of commit 9a17ea1, with the cell of commit cb06828, gives the dummy cell's rep line a
column position of its own right of the cross slots, with an empty position on each side. The
line runs from its label below the buses up to the dummy cell and ends there. Above the dummy the
position carries vdd, joined to the vdd line over the top of the array, and in the other columns
it carries vss, as does the slot that rep took before. Every cell therefore still sees the same
lines, and each cell's rep track runs only as far as the replica's position. The cell's rep and
crs pull-downs (XNB, XND) are 1.2 um instead of 0.8 um in every cell.

Loads from `signoff extract signoff/array.toml array` and `python3 scripts/array_loads.py` on the
extracted array:

| Net | Replica line drawn apart, fF | Compact drawing, fF |
|---|---|---|
| rep, all | 36.7 | 102.2 |
| rep to cross1 and cross2 | 0.07 together | 73.2 |
| rep to its neighbours (vdd line, cross4) | 7.2, 5.8 | 2.3, 0.1 |
| rep of a signal cell (rep1) | 22.3 | 24.3 |
| cross1 to cross15 | 74 to 99 | 75 to 98 |
| ph1, ph1b, ph2, ph2b | 377, 402, 467, 353 | 376, 400, 463, 352 |
| outp, outn | 485, 483 | 481, 478 |
| Ci top plate, bottom plate (every cell) | 24.4, 23.7 | 24.0, 23.5 |

Moving the line alone took rep from 102 to 56 fF, ending it at the dummy cell to 40 fF, and
shortening the cell's rep track to 37 fF. The three new positions widen the strip by 1.8 um, so
every track that crosses it grows, which adds 1 to 5 fF to the phase, input and output lines. The
cell pitch stays 55.35 x 51.50 um and the device count is unchanged (302 NMOS, 398 PMOS, 16 MIM).
The array grows from 239.4 x 226.1 to 241.2 x 226.7 um (the new strip positions of the last
column's vss lines, and the vdd strap over the top). The wider pull-downs cost no area, since
their fingers stay under the row's tallest one, and do not load ph2, which drives only the NAND
gates. They add 0.4 x 0.13 um of gate to rep_b and crs_b. DRC, LVS and extraction pass (`signoff
run signoff/array.toml --only lock,drc,lvs,pex`, DRC 19 s), and the planted fault
tests/faults/unswapped_outputs.patch is still caught by LVS (`--only faults`).

The timing bench on this extraction is in the clock generator's run record (section "Steps on the
extracted array"). The array bench on this extraction at slow_cold (`signoff sim signoff/array.toml
array --corner slow_cold`, with the clock generator of commit 44e8dfb) gave gain_error_db = 0.732
(conversion gain -6.42 dB against the equation with Ci = 151.6 fF and Cout = 2.29 pF, of which
428 fF is output wiring), in 1,685 s of ngspice total time and 100,029 iterations, mostly alone
on its core. The compact drawing with the product's clock generator gave 0.992 dB at slow_cold
(section "Array bench on the compact drawing"). The two differ in both blocks, so the share of
each has not been separated. typ and fast_hot have not been run on this drawing.

## Compact drawing

The compact drawing is that of commit 087f671. Its cells are 55.35 x 51.50 um (77.25 x 47.90 um
before): the column lines run on Metal4 over the gating logic instead of beside the rows, each
local track runs only between its vias, the plates are the innermost tracks of both channels,
and the sampling NMOS are one finger each. The loads below are from `signoff extract
signoff/array.toml array` and `python3 scripts/array_loads.py`, which prints them from
build/extracted/array.spice. DRC, LVS and extraction pass (`signoff run signoff/array.toml
--only lock,drc,lvs,pex`), and the planted fault tests/faults/unswapped_outputs.patch is still
caught by LVS.

| Net | Compact, fF | Earlier drawing, fF | Estimated, fF |
|---|---|---|---|
| ph1, ph1b, ph2, ph2b | 376, 400, 463, 352 | 550, 446, 555, 410 | 25 each |
| inp, inn | 353, 356 | 488 each | 20 each |
| outp, outn | 481, 478 (70 of it between them) | 606, 604 (182 between them) | 20 each |
| cross1 to cross15 | 75 to 98 | 101 | 8 |
| Ci top plate, bottom plate (every cell) | 24.0, 23.5 | 65, 42 | 3, 6 |

Every cell's plates agree within 0.01 fF from cell to cell. The cross lines of cells 4, 6, 11 and
14 carry 75 fF, because their slot lines have an unused slot beside them. Each phase couples
almost equally to both outputs:

| Phase | To outp, fF | To outn, fF |
|---|---|---|
| ph1 | 8.83 | 8.67 |
| ph1b | 11.75 | 11.21 |
| ph2 | 8.15 | 7.80 |
| ph2b | 5.36 | 5.35 |

The largest difference, 0.54 fF on ph1b, is about the 0.49 fF of the earlier drawing. The
extraction holds 700 MOS (302 NMOS and 398 PMOS) and 16 MIM devices, against 732 and 16 before
and 548 and 16 in the schematic, and 2,387 wiring capacitors (3,111 before). The one-finger
sampling NMOS keep the plate's diffusion as it was (1.36 um2 on the plate, with 8.68 um of
perimeter against 9.36 um), and move the rest to the input side.

The plates are within a factor of 2.5 of the 10 fF aim, and the lines are still three to four
times the 120 fF aim. Most of a line's load is its four column lines over the full array height
and its tracks across two channels of every cell, next to supply shields and empty tracks. The
whole IP therefore still simulates the schematic array.

### Array bench on the compact drawing

One run of the array bench at typ (`signoff sim signoff/array.toml array --corner typ`) was made
on the drawing of commit 647e643, which has the same cells as 087f671 and the earlier
thermometer order, because the order was searched again while the run went on. It gave
gain_error_db = 0.190 (conversion gain -5.88 dB against the equation with Ci = 151.6 fF and
Cout = 2.29 pF, of which 425 fF is output wiring), with 1,867 s of ngspice total time and
129,217 iterations on one core. The earlier drawing gave 0.0061 dB at typ, so the gain now sits
0.18 dB further below the equation. Its cause has not been separated. The row allows 1.5 dB.

With the compact array merged into the product (commit 3e8a430, drawing of commit 087f671), the
array bench ran at the three corners, one copy of signoff/array.toml a corner, eight runs side by
side:

| Corner | gain_error_db | Conversion gain, dB | ngspice total time, s |
|---|---|---|---|
| typ | 0.191 | -5.882 | 2403 |
| slow_cold | 0.992 | -6.683 | 2488 |
| fast_hot | 0.037 | -5.728 | 2334 |

The earlier drawing gave 0.042, 1.13 and 0.336 dB in the sign-off run of commit baaa247. The
largest error, at slow_cold, fell by 0.14 dB with the smaller plates.

## Earlier drawing

This drawing is that of commit 66e4b9b (scripts/draw_array.py on the sizes of spice/cell.spice
and spice/array.spice). Each run below is `signoff sim` or `signoff extract` on the configuration
named, one run a core, with ngspice's total time as its CPU time. The clock generator in these
runs is the first cut's, because the drawing and the new clock generator were made side by side.

Magic extracts every finger as a device, so the extracted array has 732 MOS and 16 MIM devices
against 548 and 16 in the schematic, and 3,111 wiring capacitors. The wiring is far above the
schematic's estimates:

| Net | Extracted, fF | Estimated before, fF |
|---|---|---|
| ph1, ph1b, ph2, ph2b | 550, 446, 555, 410 | 25 each |
| inp, inn | 488 each | 20 each |
| outp, outn | 606, 604 (182 of it between them) | 20 each |
| cross1 to cross15 | 101 | 8 |
| Ci top plate, bottom plate (a cell) | 65, 42 | 3, 6 |

### Array bench

The array has its own configuration, `signoff/array.toml`, with the specification's corners and
its one row. Its bench (`benches/array.sp`) simulates the extracted array inside the IP's own
clock generator, LO register and decoder, with the trim DAC at code 0, the comparator powered
down, the hold pair off, the 2 pF IF load and the mixer's wire loads on the phase lines, fed
through 200 ohm a side. It runs 214 cycles and takes the 50 mV record as the core bench does (200
samples after 12 settling cycles). The post reads the drawn ratio from the netlist that signoff
simulates: Ci = 151.6 fF from the MIM units, and Cout = 2.41 pF from the IF load, the extracted
output wiring and the mixer's own 15 fF a side.

| Corner | gain_error_db | Conversion gain, dB | ngspice total time, s | Iterations |
|---|---|---|---|---|
| typ | 0.0061 | -5.70 | 2305 | 127,442 |
| slow_cold | 1.40 | -7.10 | 2492 | 133,568 |
| fast_hot | 0.31 | -5.39 | 2122 | 120,206 |

The runs were alone on a core, so their total time is their CPU time. The bench has since taken
its LO codes from PWL sources and set KLU (runs/simulator_options.md), and the sign-off run that
the README names gives its present figures. A cycle of this bench
costs about 11 s, or about 12 us a device and Newton iteration for its 1,456 transistors (732 of
them the extracted array's, where the schematic array had 548) and the 3,111 wiring capacitors.

At slow_cold the gain is 1.40 dB below the equation, against 0.76 dB on the schematic in the core
bench, which leaves 0.1 dB of margin. The likely cause is the plate wiring: with the extracted
plate capacitance lumped to vss, the cell bench gives a 2.70 ns sampling time constant at
slow_cold, above the 2.4 ns row, while the schematic cell alone gives 2.36 ns. The design failures
(section "Sampling time constant with the drawn plates") give the next step.

### The whole IP on the extraction

With `signoff/mixer.toml` listing the drawn array (commit 5864f81, since undone), the timing
bench at typ gave a least gap of 0.70 ns, a cross-bit margin of 1.17 ns and phase edges of 155,
189 and 227 ps (ph1, ph1b, ph2). At slow_cold the least gap grew to 1.13 ns (0.61 ns on the
schematic) and the edges to 211, 249 and 315 ps. The trimdac bench on the extraction at
slow_cold gave a 1.66 mV LSB with a largest step of 1.80 mV, a range of +24.9 and -22.6 mV, and an
offset of -3.25 mV at code 0, which the schematic did not have (its untrimmed offsets stayed
within 0.23 mV); its cause has not been separated. The core, chip and calibration benches were
not run on the extraction.
