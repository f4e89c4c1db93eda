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
| array | spice/array.spice | 15 cells and the replica dummy cell, even cells with plates swapped, output-side dummy lines; drawn by scripts/draw_array.py, simulated as extracted in its own configuration |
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
| vcm | input | 0.6 V common-mode reference, sources about 5 uA of trim charge |
| outp, outn | output | into the 2 pF differential IF load, read in phase 1 |
| clk | input | 100 MHz, 50% duty |
| lo[3:0] | input | LO code, launched on the rising clk edge; code n crosses n cells |
| rst_n | input | power-up reset, low for at least 16 cycles |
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

Each unit cell (55.35 x 51.50 um) has its NMOS row over a routing channel at the bottom, its
PMOS row in one NWell under a second channel at the top, and Ci to the right. The gating logic
sits at the left of each row, then the switches and the plate-side dummies towards Ci. Every
net has a Metal3 track in each channel that needs it, every source, drain and gate reaches its
track by a Metal2 drop, and Metal4 spines join the two channels for the cell's own nets. A
local track runs only between its vias. The plates are the innermost tracks (the bottom plate
nearest the NMOS row, the top plate nearest the PMOS row, each next to the other), so both
plates see the same neighbours and their straps to Ci cross no other track. The phases follow
behind an empty track, then the inputs and outputs behind supply shields, with an empty track
between the phase lines and between the two nets of each pair. Substrate and well ties sit at
both ends and in the middle of each row. Our own script (`scripts/layout_rules.py`) measures
LU.b and the space beside wide lines after every drawing.

Vertical Metal4 column lines run over the gating logic at the left of every cell and end on
Metal3 buses below the array. Every track that can leave a cell crosses the whole strip, and a
cell's inp, inn, outp and outn tracks land on the lines by one via each, so the plate swap of
the even cells is only a choice of via and every cell crosses the same lines. The lines are
mirror images about vcm (inp, vss, outp, vcm, outn, vss, inn), and the phase lines sit apart
from the outputs behind the cross lines and vdd. The spines sit right of the strip, because a
spine in a gap between two lines would load only its neighbours. The dummy cell ties all four
tracks to vcm, its cross to vss, and brings rep out. The last column faces a strip of vss lines,
so each Ci sees the same lines on its right. The output-side dummy lines are drawn below the
buses.

The thermometer order keeps the first moment of cells 1 to n about the centre within 75.6 um
(one pitch diagonally) for every n, and within 37.8 um (half a pitch diagonally, the least
possible) for every odd n. An exhaustive search at the drawn pitch found no order below 61 um.
The script prints the moment for every n.

| Row | Column 0 | Column 1 | Column 2 | Column 3 |
|---|---|---|---|---|
| 3 (top) | 14 | 4 | 7 | 11 |
| 2 | 12 | 1 | 3 | 9 |
| 1 | 10 | dummy | 6 | 15 |
| 0 | 8 | 2 | 5 | 13 |

| Port | Layer | Where |
|---|---|---|
| inp, inn, outp, outn, vcm, vdd, vss, ph1, ph1b, ph2, ph2b | Metal3 | buses below the array, labelled at their left end |
| cross1 to cross15, rep | Metal4 | lower end of the column lines |

The array's own configuration, `signoff/array.toml`, checks DRC, LVS and extraction and holds
the conversion gain of the extracted array alone (bench `array`, 214 cycles, against the equation
for the drawn Ci and Cout, which its post reads from the simulated netlist). The extraction and
that bench's figures are in runs/array.md.

`scripts/array_loads.py` prints the extracted loads (each line's capacitance to all other nets,
both plates of every cell, each line's coupling to outp and outn, and the device count) from
build/extracted/array.spice. The compact drawing has 24 fF on each plate of every Ci (against 65
and 42 fF before), 353 to 480 fF on the lines and 98 fF on each cross line, against 25 fF
estimated for a phase line and 20 fF for an input or output. The schematic cell carries no plate
wiring, because the array's netlist must match its layout. `signoff/mixer.toml` still simulates
the schematic array with the estimated lines, placed in spice/mixer.spice at the array's ports,
and the switch to the extraction stays open in signoff/pending: on the extraction the clock
generator needs larger drivers and a faster replica line, and every whole-IP run costs about a
quarter more CPU (runs/clock.md, runs/array.md).

## Results

The figures below come from one `make check`, run by `.ci/run` on a clean clone of commit
37c9c60 on 2026-12-25 with an empty HOME, which ran `signoff run` on signoff/mixer.toml and
signoff/array.toml at once and ended after 100 minutes on 8 cores (scripts/results_table.py made
the table from its values). The array's configuration ended SIGNOFF PASS and the whole IP's
SIGNOFF OPEN: every failure is on the pending list (power, the model and logic rows, the
comparator offset and trim_step_max at fast_hot). Every whole-IP figure is from the schematic,
with the estimated lines of spice/mixer.spice; only the array row is from the extracted layout.
Rows with mismatch give the worst of their six fixed-seed samples. Rows that run at fewer
corners have empty cells elsewhere.

| Row | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| function_typical | at most 1.5 dB | 0.00218 |  |  |
| function_corners | at most 1.5 dB | 0.00218 | 0.367 | 0.153 |
| conversion_gain | at most 1.5 dB | 0.00575 | 0.587 | 0.162 |
| spur | at least 26 dB | 33.2 |  |  |
| offset_residual | at most 2.5 mV | 0.0609 | 0.0291 | 0.0829 |
| offset_untrimmed | reported mV | -0.0937 | 0.0582 | -0.145 |
| calibration_time | at most 64 cycles | 43 | 43 | 43 |
| compression | at most 1.0 dB | 0.0215 | 0.507 | 0.0289 |
| power | at most 1.0 mW |  |  |  |
| model_agreement | at most 0.5 dB |  |  |  |
| model_spur | at least 32 dB |  |  |  |
| logic_bench | at most 0 failures |  |  |  |
| logic_reset | at most 0 outputs | 0 |  |  |
| logic_routing | at most 0 violations |  |  |  |
| logic_setup_slack | at least 0 ns |  |  |  |
| logic_hold_slack | at least 0 ns |  |  |  |
| trim_step_max | at most 1.59 mV | 1.58 | 1.59 | 1.62 |
| trim_range_positive | at least 22.5 mV | 22.9 | 23.2 | 23.6 |
| trim_range_negative | at least 22.5 mV | 22.9 | 23.1 | 23.6 |
| offset_residual_positive | at most 2.5 mV | 0.0104 |  |  |
| offset_residual_negative | at most 2.5 mV | 0.0105 |  |  |
| offset_residual_step_boundary | at most 2.5 mV |  | 0.836 |  |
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
| array_conversion_gain | at most 1.5 dB | 0.191 | 0.992 | 0.0366 |

The whole IP calibrates in 43 cycles at every corner and in every case, from a reset released
50 ps before a clk edge, and mixes a 200 mV tone at each corner. At typ the chip bench puts the
largest spur 33.19 dB below the difference tone, against 33.26 dB for the ideal codes of the
table in use, which is the worst LO phase of a 40000-point sweep, and the transistors draw
0.573 mW (0.445 and 0.745 mW at slow_cold and fast_hot), of which the clock generator takes
0.447 mW. The power row stays open, because its figure must add mixcal's power from its flow's
report, which is not built yet. The step-boundary case at slow_cold kept code 8 and left
0.836 mV, as in the bisection. The drawn array alone is 0.99 dB below the equation at slow_cold
on its extraction, against 0.37 dB for the whole IP on the schematic (chip bench), because its
plates and lines carry far more capacitance than estimated. The cell bench likewise simulates the
schematic cell without plate wiring: with the compact drawing's 24 fF plates lumped to vss it
gave 2.425 ns at slow_cold by hand, over the 2.4 ns row (doc/failures.rst).

The compact drawing of the array is in the product, with one-finger sampling NMOS in every cell
(commit 3e8a430). On its cells the trimdac bench gave largest steps of 1.578, 1.587 and 1.620 mV
at typ, slow_cold and fast_hot and a least range of 22.93 mV (runs/trim.md), and the step-boundary
case moved to couple_v 1.057 (runs/offset_cases.md). A trim DAC with every unit on the outputs in
every phase 2 is kept on the branch trim-allunits (runs/trim.md). On the branch switch the whole
IP simulates the extracted array, with the clock generator's drivers resized, the replica line
drawn apart from the cross lines and stronger rep pull-downs, and meets every timing row there at
the three corners (runs/clock.md, runs/array.md). The other whole-IP benches have not been run on
it, and a whole-IP run on the extraction costs about a quarter more CPU, which CI's time cannot
take yet, so the switch stands in signoff/pending.

Block figures of the first cut are in `runs/first_cut.md`. The clock generator and the trim DAC
have since been reworked: their runs are in `runs/clock.md` and `runs/trim.md`, the drawn array's
in `runs/array.md`, the crossings in `runs/crossings.md`, the comparator's operating points from
the sign-off run of commit baaa247 in `runs/comparator.md`, and the simulator settings in `runs/simulator_options.md`.
Halving the maximum time step moved the 50 mV core gain by 0.001 dB on the first cut
(runs/first_cut.md); it has not been repeated on the present netlists.

### Simulation time

A clock cycle of the whole IP costs 7 to 10 s of CPU here, 92% of it in the PSP device evaluation
(runs/simulator_options.md), so CI is far over its 30-minute aim. CPU minutes below were sampled
from the running ngspice processes of the clean-clone run above every 20 s (short by up to a
third of a minute a run). For its first 25 minutes three trial runs of the core bench shared the
machine with it. The whole run needs about 720 CPU minutes here and took 100 minutes; CI's own
runs of commits baaa247, 34c04de and a8af408 took 6036, 6357 and 6455 s against a 120-minute
cut-off. The budget of 330 CPU minutes for this stage, set on a machine that ran the first cut's
sign-off in 340 where this one took about 620, is not met: the three whole-IP benches and the
extracted array's bench take almost all of it, and every one of their records is a 200-sample
record or a calibration.

| Bench | Runs | Cycles a run | CPU minutes | Longest run, minutes |
|---|---|---|---|---|
| core | 3 | 428 (two records) | 165 | 58 |
| chip | 3 | 282 | 110 | 38 |
| calibration | 21 (18 mismatch samples, 3 offset cases) | 82 | 216 for the samples, about 12 a run | 13 |
| array (extracted) | 3 | 214 | 115 | 40 |
| trimdac | 3 | 202 | 48 | 17 |
| comparator | 18 (6 mismatch samples a corner) | | 15 | 1 |
| timing | 3 | 14 | 13 | 5 |
| cell, hold, comparator_noise, logic_reset | | | under 1 | |

## Using it

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). Only a
run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on
the pending list `signoff/pending`, which CI prints.

    make sim      # the whole IP at typical: reset, calibration, then mixing a 200 mV tone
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
| benches/ | ngspice decks, one a bench; `benches/data/` holds generated code tables |
| chequer/ | the Python measurement package: wrdata reading, coherent DFT, the charge-sharing reference, and the post of every bench |
| scripts/ | gm/ID and switch tables (`gmid.py`), the generators of the code tables, the array's drawing, rule and picture scripts |
| signoff/ | the configurations (mixer.toml for the IP, array.toml for the drawn array), the locked limits and the pending list |
| tests/ | pytest tests, the RTL reset test, the d_cosim test; inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the design review, the design failures and the picture of the array |
| runs/ | recorded results of long runs |
