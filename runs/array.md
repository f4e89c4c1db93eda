# Drawn array runs

The drawing is that of commit 66e4b9b (scripts/draw_array.py on the sizes of spice/cell.spice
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

## Array bench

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

## The whole IP on the extraction

With `signoff/mixer.toml` listing the drawn array (commit 5864f81, since undone), the timing
bench at typ gave a least gap of 0.70 ns, a cross-bit margin of 1.17 ns and phase edges of 155,
189 and 227 ps (ph1, ph1b, ph2). At slow_cold the least gap grew to 1.13 ns (0.61 ns on the
schematic) and the edges to 211, 249 and 315 ps. The trimdac bench on the extraction at
slow_cold gave a 1.66 mV LSB with a largest step of 1.80 mV, a range of +24.9 and -22.6 mV, and an
offset of -3.25 mV at code 0, which the schematic did not have (its untrimmed offsets stayed
within 0.23 mV); its cause has not been separated. The core, chip and calibration benches were
not run on the extraction.
