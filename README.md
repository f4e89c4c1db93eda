# chequer mixer

The chequer mixer is a self-calibrating switched-capacitor downconversion mixer for the 10 MHz IF
strip of a receiver in IHP SG13G2. Fifteen equal cells sample the differential IF on a cap_cmim
unit capacitor Ci in phase 1 and share that charge onto the output in phase 2, straight or
crossed. A thermometer decode of a 4-bit LO code picks the polarity, so the IF is multiplied by a
sampled sine with sixteen odd weights (15 - 2n)/15 rather than by a square wave, and the charge
sharing itself is a first-order low-pass:

    Vout[k] = (Cout Vout[k-1] + (15 - 2 n[k]) Ci Vin[k]) / (15 Ci + Cout)

At every power-up the input is held at vcm and a successive-approximation search (mixcal, in
SystemVerilog) sets a 5-bit sign-magnitude capacitor trim until the comparator sees no output
offset. Until done rises mixcal drives the LO code itself: 7 in reset, then 8 and 7 in turn from
the first edge after its reset synchroniser releases. The array weight then alternates between
-1/15 and +1/15, so errors common to the cells average out as they do under a running LO.

## Block diagram

    clk ──> clockgen ──ph1, ph1b, ph2, ph2b, strobe──────────────────────────────┐
    lo[3:0] ──> mixcal (passes lo after done) ──> lo_register ──> decoder ──cross[15:1]──┐
                                                                                 v      v
    inp, inn ──┬───────────────────────────────────────────> array (15 cells + dummy, 4 x 4)
               └─ hold (to vcm while hold)                            │ outp, outn ──> 2 pF IF load
    vcm ──> trimdac (sign, mag[3:0], latched in ph1) ─────────────────┤
                                                                      v
                              comparator: sense pair, auto-zero, 2-stage preamp, OOS, StrongARM ──> cmp
    rst_n ──> mixcal (SAR) <──────────────────────────────────────────────────────────────┘
              └─> hold, az, sense, pd, trim_sign, trim_mag[3:0], done

Every block is a hand-written SPICE subcircuit under `spice/`; the top level `mixer`
(`spice/mixer.spice`) holds them and the kit buffers of its control inputs. mixcal is under
`rtl/` and runs in ngspice through d_cosim with Verilator.

| Block | File | What it is |
|---|---|---|
| cell | spice/cell.spice | Ci = cap_cmim 10 x 10 um, sampling and share transmission gates with half-width dummies, NAND gating of phase 2 |
| array | spice/array.spice | 15 cells and the replica dummy cell, even cells with plates swapped, output-side dummy lines; drawn by scripts/draw_array.py, simulated as extracted in every bench |
| clockgen | spice/clockgen.spice | non-overlapping two-phase clocks, phase-1 feedback from the dummy cell's gated ph2 |
| lo_register | spice/lo_register.spice | kit flip-flops on clk, then latches open in ph1 |
| decoder | spice/decoder.spice | NAND thermometer decode of the code |
| trimdac | spice/trimdac.spice | 1, 2, 4 and 8 unit capacitors of about 1.9 x 1.9 um that recharge about as far as the cells sample, code latched in ph1 |
| hold | spice/hold.spice | input hold pair to vcm |
| comparator | spice/comparator.spice | sense pair in ph1, auto-zero to vcm, two rppd-loaded preamp stages, output offset storage, StrongARM, SR latch |
| mixcal | rtl/mixcal.sv | SAR search, sequence below |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V, 1.08 to 1.32 V (the macro has separate supply pins vdd_sw, vdd_clk, vdd_dig, vdd_cmp) |
| inp, inn | input | IF input, common mode 0.6 V, up to 400 mV differential peak |
| vcm | input | 0.6 V common-mode reference, sources about 5 uA of trim charge; while hold is on it also takes the cells' sampling charge through the hold pair, pulses of about 0.6 mA a side at each fall of ph1 at typ |
| outp, outn | output | into the 2 pF differential IF load, read in phase 1 |
| clk | input | 100 MHz, 50% duty |
| lo[3:0] | input | LO code, launched on the rising clk edge; code n crosses n cells |
| rst_n | input | power-up reset, low for at least 7 cycles after the supplies are up |
| done | output | calibration finished |

## Calibration sequence

| Rising clk edges after rst_n rises | mixcal | Analog state |
|---|---|---|
| before | reset | hold on, az on, sense off, trim 0, LO code 7 |
| 0 to 1 | reset synchroniser | as in reset |
| 2 | az off | LO code 8, then 7 and 8 in turn |
| 3 to 4 | sense on | preamp settles |
| 5 | sign from cmp | cmp = 1 (outp above outn) sets trim_sign = 1, which pulls outp down |
| 6 to 41 | magnitude bits 3 to 0 | each bit set, WAIT = 7 cycles, kept unless cmp has flipped |
| 42 | done | hold off, sense off, comparator powered down, trim held, LO code passed through |

rst_n is asserted at once and released through two flip-flops on clk, so a release inside a flop's
recovery window costs at most one cycle. az is written on every edge after release.

## Array layout

The array is drawn by `scripts/draw_array.py` (`make layout` writes build/layout/array.gds, and
`make picture` renders doc/array_layout.png). It reads every W, L and ng from spice/cell.spice
and spice/array.spice, so a resized switch is redrawn by running it again. The devices are the
kit's PCells; gate straps, contacts and all wiring are drawn by the script.

The sixteen cells sit at a pitch of 30.10 x 49.51 um in a 4 x 4 common centroid, and the array
is 139.9 x 218.2 um. Each cell has its NMOS row below one routing channel and its PMOS row above
it, Ci beside the rows, and the rest of the gating logic in a tier beside Ci. Every line that
serves all cells (the four phases, inp, inn, outp, outn, vcm and the supplies) runs as one Metal3
track through a row of four cells, and one Metal4 spine a net beside the array joins the four
rows. NMOS pins drop to the channel on Metal2 and PMOS pins on Metal4. Every device is one
finger except the sampling PMOS, whose two fingers put the plate on the middle stripe, and the
output-side PMOS dummies (four fingers of 11.25 um). Magic extracts every finger as a device, so
the extraction holds 274 NMOS, 312 PMOS and 16 MIM devices against 548 MOS in the schematic.

The plates never enter the channel. In each row a Metal3 bar 1 um inside the row joins the
stripes of a plate, and a 0.3 um Metal5 strap from Ci joins the NMOS bar and the PMOS bar of
that plate. The bottom plate's strap rises flush with the edge of Ci's Metal5. The plate swap of
the even cells is a choice of via: each drop of a cell's own inp, inn, outp or outn crosses the
three tracks of its group (inp, vcm, inn or outp, vcm, outn) and takes its via on one of them, so
every cell has the same metal. The spines stand as mirror images (outp and inp at the left, outn
and inn at the right), every row track reaches as far past the far column as its spine stands
off the near one, and the cross positions continue on vss to the end of every row, so every
cell sees the same tracks. The order and source-drain sense of the devices in each row are
chosen so that no two long drops of different nets run side by side. Substrate and well ties
sit in every row. Our own script (`scripts/layout_rules.py`) measures LU.b and the space beside
wide lines after every drawing.

The thermometer order keeps the first moment of cells 1 to n about the centre within 51.5 um (one
and a half columns by half a row) for every n, the least that any order reaches at this pitch,
with codes 7 and 8, between which the calibration alternates, at 29.0 um and zero. The script
prints the moment for every n.

| Row | Column 0 | Column 1 | Column 2 | Column 3 |
|---|---|---|---|---|
| 3 (top) | 10 | 2 | 6 | 4 |
| 2 | 12 | 8 | 15 | 13 |
| 1 | 14 | dummy | 1 | 9 |
| 0 | 3 | 5 | 7 | 11 |

| Port | Layer | Where |
|---|---|---|
| inp, inn, outp, outn, vcm, vdd, vss, ph1, ph1b, ph2, ph2b | Metal3 | row tracks, labelled beside their spines |
| cross1 to cross15, rep | Metal4 | lower end of their lines |

`scripts/array_loads.py` prints the extracted wiring of every line and plate, each line's
coupling to outp and outn, and the device count, from build/extracted/array.spice
(`signoff extract signoff/array.toml array`). Against the plan's aims and the earlier drawing:

| Net | This drawing, fF | Earlier drawing (241 x 227 um), fF | Aim, fF |
|---|---|---|---|
| ph1, ph1b, ph2, ph2b | 228, 231, 293, 172 | 376, 400, 463, 352 | 120 |
| inp, inn | 193, 189 | 353, 356 | 120 |
| outp, outn | 259, 259 (11 between them) | 481, 478 (70 between them) | 120 |
| Ci top plate, bottom plate | 12.1 to 12.2, 13.6 to 13.8 | 24.0, 23.5 | 10 |
| cross1 to cross15 | 14 to 45 | 75 to 98 | |
| rep | 21 | 102 | |
| largest phase coupling difference, outp less outn | 0.079 (ph2) | 0.54 (ph1b) | 0.1 |

The coupling aim is met, and the line and plate aims are not. About 70 to 90 fF of each line is
its row tracks and spine, and the rest its drops: the NMOS gates of ph1, ph1b and ph2 reach their
tracks across the channel, about 3.5 fF a drop. Of a top plate's 12 fF, 2.4 fF is Ci and its
TopMetal1, 2.8 fF the NMOS side, 2.0 fF the strap across the channel and 4.8 fF the PMOS stripes
and bar. The lines would need cells of about half this area with short gate drops on both rows,
and the plates the plate's PMOS devices beside Ci (Drawn array runs, sections "Row-track array"
and "Plate bars inside the rows").

The array's own configuration, `signoff/array.toml`, checks DRC, LVS and extraction, the planted
layout fault (a deliberate test bug that takes every cell's output vias as in an odd cell, which
LVS must catch) and the conversion gain of the extracted array alone (bench `array`, 214 cycles,
against the equation for the drawn Ci and Cout, which its post reads from the simulated netlist).
That bench drives the extracted array from sources: the four phases with the whole IP's edges
and instants at each corner through the resistance of the clock generator's last stages, and
the cross lines from the LO table through the resistance of a NAND output.
`make phase-sources` measures those edges and instants on the whole IP at the three corners and
writes benches/data/phase_sources.spice. The whole IP's benches simulate the same extraction:
`signoff/mixer.toml` lists the array as a leaf with its layout.

## Results

The figures below come from one `make check`, run by `.ci/run` on a clean clone of commit
f94a1d1 on 2026-12-25 with an empty HOME, which ran `signoff run` on signoff/mixer.toml and
signoff/array.toml at once and ended after 51 minutes on 8 cores (scripts/results_table.py made
the table from its values). The array's configuration ended SIGNOFF PASS and the whole IP's
SIGNOFF OPEN: every failure is on the pending list (power, the model and logic rows, the
comparator offset, trim_step_max at fast_hot and the trim ranges at slow_cold). Every whole-IP figure is from the schematic,
with the estimated lines of spice/mixer.spice; only the array row is from the extracted layout.
Rows with mismatch give the worst of their six fixed-seed samples. Rows that run at fewer
corners have empty cells elsewhere.

| Row | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| function_typical | at most 1.5 dB | 0.000784 |  |  |
| function_corners | at most 1.5 dB | 0.000784 | 0.668 | 0.105 |
| conversion_gain | at most 1.5 dB | 0.000784 | 0.668 | 0.105 |
| spur | at least 26 dB | 33.2 |  |  |
| offset_residual | at most 2.5 mV | 0.0687 | 0.0409 | 0.0888 |
| offset_untrimmed | reported mV | -0.0938 | 0.0591 | -0.143 |
| calibration_time | at most 64 cycles | 43 | 43 | 43 |
| compression | at most 1.0 dB | 0.0277 | 0.57 | 0.0484 |
| power | at most 1.0 mW |  |  |  |
| model_agreement | at most 0.5 dB |  |  |  |
| model_spur | at least 32 dB |  |  |  |
| logic_bench | at most 0 failures |  |  |  |
| logic_reset | at most 0 outputs | 0 |  |  |
| logic_routing | at most 0 violations |  |  |  |
| logic_setup_slack | at least 0 ns |  |  |  |
| logic_hold_slack | at least 0 ns |  |  |  |
| trim_step_max | at most 1.59 mV | 1.57 | 1.53 | 1.61 |
| trim_range_positive | at least 22.5 mV | 22.8 | 22 | 23.5 |
| trim_range_negative | at least 22.5 mV | 22.8 | 22.1 | 23.5 |
| offset_residual_positive | at most 2.5 mV | 0.00633 |  |  |
| offset_residual_negative | at most 2.5 mV | 0.00633 |  |  |
| offset_residual_step_boundary | at most 2.5 mV |  | 0.856 |  |
| sampling_time_constant | at most 2.4 ns | 1.45 | 2.28 | 1.25 |
| hold_resistance | at most 200 ohm | 59.6 | 165 | 41.3 |
| comparator_offset | at most 0.4 mV | 0.633 | 0.758 | 0.695 |
| comparator_noise_margin | at least 3 sigma | 4.96 | 3.48 | 4.53 |
| nonoverlap | at least 0.15 ns | 0.301 | 0.48 | 0.215 |
| nonoverlap_largest | at most 0.6 ns | 0.319 | 0.531 | 0.222 |
| edge_ph1 | at most 0.15 ns | 0.0746 | 0.0986 | 0.0615 |
| edge_ph1b | at most 0.15 ns | 0.0661 | 0.0893 | 0.0541 |
| edge_ph2 | at most 0.15 ns | 0.0834 | 0.113 | 0.0666 |
| edge_ph2b | at most 0.15 ns | 0.0794 | 0.102 | 0.0695 |
| cross_bit_margin | at least 0 ns | 0.708 | 1.15 | 0.505 |

The drawn array alone (signoff/array.toml, extracted layout, same run):

| Row | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| array_conversion_gain | at most 1.5 dB | 0.152 | 1.04 | 0.0173 |

The chip bench runs the whole IP from a reset released 50 ps before a clk edge through calibration
into a 50 mV record and, in a second ngspice run beside it, into a 400 mV record, each of 200
samples taken after done. Gain and compression come from the two calibrated records, the spur row
from the 400 mV record with DC included. In the same run it printed:

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| gain error at 400 mV, dB | -0.027 | -0.098 | +0.056 |
| spur of the 50 mV record, dB | 33.17 | 33.04 | 33.29 |
| spur of the ideal codes of the LO table, dB | 33.26 | 33.26 | 33.27 |
| DC of the 50 / 400 mV record, mV | -0.002 / +0.007 | -0.009 / -0.127 | -0.004 / -0.009 |
| calibration, cycles (both records) | 43 | 43 | 43 |
| power of the array, trim DAC and hold pair, mW | 0.094 | 0.074 | 0.127 |
| power of the clock generator, mW | 0.456 | 0.351 | 0.628 |
| power of the logic input buffers, mW | 0.032 | 0.025 | 0.043 |
| power of the comparator (powered down), mW | 0.00001 | 0.00001 | 0.0006 |
| power of the transistors after done, mW | 0.582 | 0.450 | 0.798 |

The LO table is the worst LO phase of a 40000-point sweep at the chip bench's tone start, so the
spur row is judged at its hardest case. The power row stays open, because its figure must add
mixcal's power from its flow's report, which is not built yet. The chip bench runs with
`xtrtol=7`, which reads the transistor power 1.7% high at typ against ngspice's trtol of 1 and
moves gain and compression by at most 0.08 dB against a tight reference (runs/simulator_options.md).
No record needed its rerun with the gear method. The step-boundary case at slow_cold kept trim
code 8 and left 0.856 mV, and the +15 mV cases at typ took code 10 and left 0.006 mV. The
trimdac bench walks the trim code inside the whole IP in the state of the search, where the LSB
spans 1.470 to 1.566 mV over the corners: the ranges reach only 22.05 mV at slow_cold and the
largest step 1.612 mV at fast_hot, so those rows stand in the pending list (runs/trim.md). The
earlier bench of the array and clock generator alone had read 23.15 mV at slow_cold, because its
phase lines carried none of the IP's loads. The drawn
array alone is 1.04 dB below the equation at slow_cold on its extraction, against 0.67 dB for the
whole IP on the schematic, because its plates and lines carry far more capacitance than
estimated. The cell bench likewise simulates the schematic cell without plate wiring: with the
compact drawing's 24 fF plates lumped to vss it gave 2.425 ns at slow_cold by hand, over the
2.4 ns row (doc/failures.rst). The whole IP on the extracted array stands in signoff/pending.

The run records are in runs/: the first cut's block figures (`first_cut.md`), the clock
generator (`clock.md`), the trim DAC (`trim.md`), the drawn array (`array.md`), the crossings
(`crossings.md`), the comparator's operating points (`comparator.md`), the calibration bench's
reset and tail (`calibration_cut.md`), the offset cases (`offset_cases.md`) and the simulator
settings (`simulator_options.md`).

### Simulation time

The whole run took 51 minutes on 8 cores and about 340 CPU minutes, against 380 set for this
stage and CI's 120-minute cut-off. The clean-clone run of commit 37c9c60, with the core bench,
82-cycle calibration runs and the array bench inside the whole IP, needed about 720 CPU minutes
and 100 minutes. CPU minutes below were sampled from the running ngspice processes of that run
every 5 s; the chip and calibration benches also print the CPU seconds of each of their ngspice
runs, taken from the kernel's accounting, which agree with the samples. 92% of a whole-IP run is
the evaluation of the PSP devices (runs/simulator_options.md).

| Bench | Runs | Cycles a run | CPU minutes | Longest run |
|---|---|---|---|---|
| chip | 3, each two records side by side | 269 a record | 104.1 | a record at slow_cold: 18.6 CPU minutes, 28.6 minutes |
| calibration | 21 (18 mismatch samples, 3 offset cases) | 63 | 137.1 | 7.3 CPU minutes, 10.9 minutes |
| trimdac (whole IP) | 3 | 202 | 58.0 | 20.3 CPU minutes |
| array (extracted, bench sources) | 3 | 214 | 21.7 | 7.4 CPU minutes, 12.6 minutes |
| timing | 3 | 14 | 9.8 | 3.3 CPU minutes |
| comparator | 18 (6 mismatch samples a corner) | | 8.7 | under 1 |
| d_cosim runs of pytest | 3 | | 0.9 | |
| cell, hold, comparator_noise, logic_reset | | | under 1 | |

The chip bench costs 3.7 to 4.2 s of CPU a cycle with `xtrtol=7`, the calibration bench about
6.2 s with ngspice's trtol of 1. The calibration bench keeps that tolerance because `xtrtol=7`
moved its trim levels by 4% (runs/calibration_cut.md). The trimdac bench keeps its 202-cycle walk,
because a walk on phase sources failed to settle at slow_cold (runs/trim.md), and now holds the
whole IP, which doubles its CPU.

## Using it

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). Only a
run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on
the pending list `signoff/pending`, which CI prints.

    make sim      # the whole IP at typical: reset and calibration, then a 50 mV and a 400 mV record side by side
    make layout   # draws the array into build/layout/array.gds and measures LU.b and wide-line spacing
    make picture  # renders doc/array_layout.png from it
    make crossings  # block benches at the crossings of the corners, into runs/crossings.md (about 70 CPU minutes)
    make check    # builds everything, runs the Python and RTL tests, then signoff run on both configurations

`make check` is the test command that CI (`.ci/run`) calls. It runs `signoff run` on
signoff/mixer.toml and signoff/array.toml at once and prints the pending list. It also needs
ngspice 45, Verilator, Icarus Verilog, KLayout with its Python module, Magic, Netgen, Python 3 with
NumPy and pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block |
| rtl/ | mixcal and its d_cosim wrapper, with the Makefile fragment that builds the shared object |
| benches/ | ngspice decks, one a bench; the chip and calibration decks are templates that `chequer/benches.py` fills with the kit header and netlist; `chip_timing.sp` holds the chip bench's reset, tone start and record; `benches/data/` holds generated code tables |
| chequer/ | the Python measurement package: wrdata reading, coherent DFT, the charge-sharing reference, the post of every bench, and the runner of the command benches (`command.py`, `benches.py`) |
| scripts/ | gm/ID and switch tables (`gmid.py`), the generators of the code tables, the array's drawing, rule and picture scripts |
| signoff/ | the configurations (mixer.toml for the IP, array.toml for the drawn array), the locked limits and the pending list |
| tests/ | pytest tests, the RTL reset test, the d_cosim test; inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the design review, the design failures and the picture of the array |
| runs/ | recorded results of long runs |
