# Drawn array runs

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
