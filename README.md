# chequer mixer

The chequer mixer is a self-calibrating switched-capacitor downconversion mixer for the 10 MHz IF
strip of a receiver in IHP SG13G2. Fifteen equal cells sample the differential IF on a cap_cmim
unit capacitor Ci in phase 1 and share that charge onto the output in phase 2, straight or
crossed. A thermometer decode of a 4-bit LO code picks the polarity, so the IF is multiplied by a
sampled sine with sixteen odd weights (15 - 2n)/15 rather than by a square wave, and the charge
sharing itself is a first-order low-pass:

    Vout[k] = (Cout Vout[k-1] + (15 - 2 n[k]) Ci Vin[k]) / (15 Ci + Cout)

At every power-up a transmission-gate pair holds the input at vcm and a successive-approximation
search (mixcal, in SystemVerilog) sets a 5-bit sign-magnitude capacitor trim until the comparator
sees no output offset. Until done rises mixcal drives the LO code itself: 7 in reset, then 8 and 7
in turn from the first edge after its reset synchroniser releases. The array weight then
alternates between -1/15 and +1/15, so errors common to the cells average out as they do under a
running LO.

The IF need not be quiet during calibration. Behind the 200 ohm source the hold pair (55 ohm a
side at slow_cold) only divides a live IF, so a full-scale 400 mV IF still reaches the cells at a
fifth of its swing and lands on the output as a 40 MHz alias of the alternating LO, of 2.3 mV
peak at slow_cold on the model. mixcal therefore takes each decision as the majority of five
comparator decisions on consecutive edges, which see the alias at its five phases. The offset
rows are run with the input quiet, and offset_residual_live_if and model_live_if_residual with
the 400 mV IF present from power-up until done (runs/live_if.md).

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
| mixcal | rtl/mixcal.sv | SAR search, sequence below; its clock is gated off after done; hardened by the kit's stock OpenROAD flow (flow/mixcal) |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V, 1.08 to 1.32 V (the macro has separate supply pins vdd_sw, vdd_clk, vdd_dig, vdd_cmp) |
| inp, inn | input | IF input, common mode 0.6 V, up to 400 mV differential peak |
| vcm | input | 0.6 V common-mode reference, sources about 5 uA of trim charge; while hold is on it also takes the cells' sampling charge through the hold pair at each fall of ph1, and a live IF's current, which cancels between the two sides |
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
| 5 to 9 | sign, five votes of cmp | a majority of cmp = 1 (outp above outn) sets trim_sign = 1, which pulls outp down |
| 10 to 53 | magnitude bits 3 to 0 | each bit set, WAIT = 5 cycles, then five votes of cmp; kept unless the majority has flipped |
| 54 | done | hold off, sense off, comparator powered down, trim held, LO code passed through |

rst_n is asserted at once and released through two flip-flops on clk, so a release inside a flop's
recovery window costs at most one cycle. az is written on every edge after release.

## Model

model/mixer_model.sv is a real-number SystemVerilog model of the IP, one sample a clock cycle,
driven by mixcal's outputs and the LO code:

- Phase 1: the cells' mean follows the IF through the sampling time constant, as the steady-state
  response to the tone plus the decay of where the cells started (each cell starts from its last
  shared value); each cell's own deviation from the mean decays with a second time constant.
- The strobe at the end of phase 1 compares the output of the last share with the comparator's
  offset.
- Phase 2: code n crosses cells 0 to n-1, and the output closes on
  (Cout Vout + 15 (Ci + Cp) mean + Qtrim + Qarray + Qoffset) / (Cout + 15 (Ci + Cp) + Ctrim) with
  the sharing time constant, where Cp is the cells' switched plate load, Qtrim the trim DAC's
  signed charge a cycle for the code, Qarray the array's own charge a cycle at held outputs and
  Ctrim the trim units switched onto the outputs.

Its parameters come from short block decks at the same corner and never from a whole-IP record:
Ci and Cout from the simulated netlist, the time constants and the plate load from one cell with
its drawn plates (benches/model_cell.sp), the phases' lengths and the array's charge from the
clock generator with the array (benches/model_clock.sp), the trim charges from ten 3-cycle trim
runs (benches/model_trim.sp), the comparator's offset by its own bench's method
(benches/comparator.sp), and the hold pair's resistance from its own bench (benches/hold.sp),
which divides the IF while the input is held. chequer/model.py builds and runs it in Icarus. The chip bench runs those
decks beside its records and prints model_agreement_db, the model's 50 mV difference-tone gain
against the transistors' on the same stimulus. The model bench runs the decks and the model alone
at each corner and prints its spur over sixteen LO starting phases (model_spur), its gain against
the charge-sharing equation (model_gain) and its residual offset after calibrating 41 offsets
across the trim range (model_offset_residual) and its residual after calibrating its own offset
under a live 400 mV IF at 63 phases (model_live_if_residual). `make model-records` runs the
longer records on the typical parameters of benches/data/model_typ.args into runs/model/, and
`make live-if` the calibration under a live IF at slow_cold (benches/data/model_slow_cold.args)
for searches and hold pairs side by side into runs/live_if_model.md.

## Logic

`make logic-flow` takes mixcal through the kit's stock OpenROAD flow ($FLOW_HOME) with
flow/mixcal/config.mk and constraint.sdc, and reads the routed design's router count, slack at the
slow and fast libraries with a 5% derate, clock-to-output delays and power at typ into
build/flow/mixcal/figures.txt (scripts/logic_flow.sh, flow/mixcal/figures.tcl, chequer/flow.py;
runs/logic_flow.md). The logic_flow bench prints those figures, and the chip bench adds the
after-done power to the transistors' for power_mw.

`make logic-bench` runs mixcal around the model in Icarus through 64 calibrations: offsets over
the whole trim range of both signs and beyond it, releases of rst_n at twelve points of the clock
period and second resets during the search (tests/rtl/mixcal_model_tb.sv; runs/logic_bench.md).
It prints `failures`, every failed check counted. `make logic-reset` is the RTL test of the reset
synchroniser and the sequence.

The interface is timed by the timing bench at every corner (chequer/interface.py): mixcal's
clock-to-output delays from the flow, the IP's input buffers and its clkd and ph1 edges from the
transistors, and the capture cells' setup and hold from the kit's Liberty give the setup and hold
margins of the LO code at lo_register's flip-flops and of the trim code at the trim latches.
The kit's libraries are characterised at 1.08 V and 125 C (slow) and 1.32 V and -40 C (fast),
not at the SPICE corners' temperatures, so slow_cold takes the slow library and fast_hot the fast
one by process and supply, and typ takes the slow library's delays for setup and the fast one's
for hold.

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
(`signoff extract signoff/array.toml array`). On the extraction of the drawing of commit 2e5e92d,
against the plan's aims and the earlier drawing (commit f94a1d1):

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
6b914bc on 2026-12-26 with an empty HOME, which ran `signoff run` on signoff/mixer.toml and
signoff/array.toml at once and ended after 96 minutes on 8 cores (scripts/results_table.py made
the tables from its values). The array's configuration ended SIGNOFF PASS. The whole IP's ended
SIGNOFF OPEN: every failure is on the pending list (the comparator offset and the two trim
ranges). All three planted faults were caught (the hold pair's PMOS width by hold_resistance,
116 ohm, the trim DAC's bit-3 enable by model_offset_residual, 11.6 to 12.5 mV, and mixcal's
inverted sign by logic_bench, 106 failures). Every whole-IP row, the cell bench's included,
simulates the extracted layout of the array with the other blocks as schematics. The comparator,
hold and comparator_noise rows simulate their blocks alone, as schematics; the model rows come
from the real-number model on the parameters of its block decks (the array extracted);
logic_reset and logic_bench are Icarus runs of the RTL, and the logic_routing and slack rows come
from mixcal's routed design in the stock flow (the worse of the slow and fast libraries). Rows
with mismatch give the worst of their six fixed-seed samples. Rows that run at fewer corners have
empty cells elsewhere. offset_residual and the three rows of coupled offsets calibrate with the
input quiet, offset_residual_live_if and model_live_if_residual with a 400 mV IF present from
power-up until done.

| Row | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| function_typical | at most 1.5 dB | 0.0437 |  |  |
| function_corners | at most 1.5 dB | 0.0437 | 0.712 | 0.0502 |
| conversion_gain | at most 1.5 dB | 0.0437 | 0.712 | 0.0502 |
| spur | at least 26 dB | 33.1 |  |  |
| offset_residual | at most 2.5 mV | 0.141 | 0.13 | 0.188 |
| offset_untrimmed | reported mV | 0.159 | 0.133 | 0.208 |
| calibration_time | at most 64 cycles | 55 | 55 | 55 |
| compression | at most 1.0 dB | 0.0179 | 0.541 | 0.012 |
| power | at most 1.0 mW | 0.839 |  |  |
| model_agreement | at most 0.5 dB | 0.267 | 0.0315 | 0.246 |
| model_spur | at least 32 dB | 33.9 | 34.3 | 34 |
| logic_bench | at most 0 failures | 0 |  |  |
| logic_reset | at most 0 outputs | 0 |  |  |
| logic_routing | at most 0 violations | 0 |  |  |
| logic_setup_slack | at least 0 ns | 1.29 |  |  |
| logic_hold_slack | at least 0 ns | 0.105 |  |  |
| trim_step_max | at most 1.59 mV | 1.49 | 1.44 | 1.51 |
| trim_range_positive | at least 22.5 mV | 21.6 | 20.8 | 22.1 |
| trim_range_negative | at least 22.5 mV | 21.6 | 20.8 | 22.1 |
| offset_residual_positive | at most 2.5 mV | 0.23 |  |  |
| offset_residual_negative | at most 2.5 mV | 1.03 |  |  |
| offset_residual_step_boundary | at most 2.5 mV |  | 0.615 |  |
| offset_residual_live_if | at most 2.5 mV |  | 0.107 |  |
| model_gain | at most 1.5 dB | 0.267 | 0.699 | 0.153 |
| model_offset_residual | at most 2.5 mV | 1.47 | 2.2 | 1.46 |
| model_live_if_residual | at most 2.5 mV | 0.11 | 0.278 | 0.152 |
| sampling_time_constant | at most 2.4 ns | 1.51 | 2.29 | 1.31 |
| hold_resistance | at most 60 ohm | 19.9 | 55.2 | 13.8 |
| comparator_offset | at most 0.4 mV | 0.633 | 0.758 | 0.695 |
| comparator_noise_margin | at least 3 sigma | 4.96 | 3.48 | 4.53 |
| nonoverlap | at least 0.15 ns | 0.315 | 0.499 | 0.22 |
| nonoverlap_largest | at most 0.6 ns | 0.323 | 0.53 | 0.227 |
| edge_ph1 | at most 0.15 ns | 0.09 | 0.12 | 0.073 |
| edge_ph1b | at most 0.15 ns | 0.0775 | 0.104 | 0.0621 |
| edge_ph2 | at most 0.15 ns | 0.0854 | 0.118 | 0.0665 |
| edge_ph2b | at most 0.15 ns | 0.0976 | 0.127 | 0.0796 |
| cross_bit_margin | at least 0 ns | 0.721 | 1.16 | 0.513 |
| lo_setup_margin | at least 0 ns | 8.08 | 8.11 | 9.23 |
| lo_hold_margin | at least 0 ns | 0.466 | 1.21 | 0.483 |
| trim_setup_margin | at least 0 ns | 3.96 | 4.15 | 4.7 |
| trim_hold_margin | at least 0 ns | 5.08 | 5.56 | 5.19 |

The drawn array alone (signoff/array.toml, extracted layout, same run):

| Row | Limit | typ | slow_cold | fast_hot |
|---|---|---|---|---|
| array_conversion_gain | at most 1.5 dB | 0.0113 | 0.691 | 0.112 |

The chip bench runs the whole IP from a reset released 150 ps before a clk edge (about 50 ps
ahead of it at mixcal) through calibration into a 50 mV record and, in a second ngspice run
beside it, into a 400 mV record, each of 200 samples taken after done. Gain and compression come
from the two calibrated records, the spur row from the 400 mV record with DC included. In the
same run it printed:

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| gain error at 400 mV, dB | -0.062 | -0.170 | +0.062 |
| spur of the 50 mV record, dB | 33.17 | 33.14 | 33.22 |
| spur of the ideal codes of the LO table, dB | 33.29 | 33.28 | 33.29 |
| DC of the 50 / 400 mV record, mV | +0.095 / +0.096 | +0.083 / +0.085 | +0.121 / +0.124 |
| calibration, cycles (both records) | 55 | 55 | 55 |
| power of the array, trim DAC and hold pair, mW | 0.172 | 0.131 | 0.216 |
| power of the clock generator, mW | 0.584 | 0.432 | 0.763 |
| power of the logic input buffers, LO register and decoder, mW | 0.036 | 0.028 | 0.048 |
| power of the comparator (powered down), mW | 0.00001 | 0.00002 | 0.0006 |
| power of the transistors after done, mW | 0.791 | 0.590 | 1.028 |
| mixcal after done, from its flow at the typical library, mW | 0.047 | 0.047 | 0.047 |
| power_mw, the two above, mW | 0.839 | 0.638 | 1.075 |
| the model's 50 mV conversion gain, dB | -5.829 | -6.261 | -5.715 |
| the model against the transistors, dB | -0.267 | -0.032 | -0.246 |

The power row is judged at typ, where the specification sets it; fast_hot's 1.075 mW is printed
for information. mixcal's share at every corner is its flow's figure at the typical library,
because the flow reports power there only. The model bench at the same corners gave gain against
the equation of -0.267, -0.699 and -0.153 dB, a worst spur over the LO's starting phase of 33.91,
34.25 and 33.98 dB, residual offsets of 1.47, 2.20 and 1.46 mV after calibrating 41 offsets
across the trim range, and 0.11, 0.28 and 0.15 mV after calibrating its own offset under the live
400 mV IF at 63 phases (typ, slow_cold, fast_hot). The timing bench's interface margins use
mixcal's flow figures: the LO code changes 0.466 ns after clkd and the flip-flop's hold at typ
(taking the fast library's earliest delay there), 0.483 ns at fast_hot, and the trim code
reaches its latches 3.96 to 4.70 ns before they close.

The LO table is the worst LO phase of a 40000-point sweep at the chip bench's tone start, so the
spur row is judged at its hardest case. The chip bench runs with `xtrtol=7`, which moves gain and
compression by at most 0.08 dB against a tight reference (runs/simulator_options.md). Two of its
six records stopped on 'timestep too small' at vcm and were run again with the gear method, as
the runner does: the 50 mV record at slow_cold at 2.096 us and the 400 mV record at fast_hot at
0.846 us, where the run of commit 7738cac stopped them too; the run of commit f7460a6 stopped only
the second. These stops were not taken apart; the one that was, on the calibration bench, came
from the trapezoidal rule ringing across a fall of ph1 at vcm (runs/simulator_options.md,
section "Where the time step collapses"). The calibration case under the live IF
took code 0 at both phases and left 0.107 and 0.097 mV (3.05 and 3.89 rad). The step-boundary
case at slow_cold kept trim code 8 and left 0.615 mV (runs/offset_cases.md), and the cases of
about +15 and -15 mV at typ took codes -10 and +9 and left 0.23 and 1.03 mV. The trimdac bench
walks the trim code inside the whole IP in the state of the search. On the drawn lines its LSB
fell by about 5%, so the largest step meets its row and the ranges miss theirs at every corner,
and they stand in the pending list (runs/trim.md, section "On the extracted array"). The code-0
offset of the extraction is under a tenth of an LSB (doc/failures.rst, "Offset of the drawn
array").

### Power

The power row adds mixcal's power after done, from its flow's report, to the transistors' supply
power: 0.791 + 0.047 = 0.839 mW at typ after done, against 1.0 mW. The plan's budget, against the shares measured at typ on the extraction. The chip bench's figures
are from the clean-clone run above. The phase lines' charge is from `make phase-sources` run by
hand on commit c43bb45, whose circuit and drawing are those of commit 2e5e92d, and the wiring from
the extraction of that drawing:

| Share | Plan, mW | Measured, mW | Measured by |
|---|---|---|---|
| switch gates on the phase lines (1.53 pF) | 0.50 with the cell gating | 0.221 | the phase lines' charge a cycle, `make phase-sources` |
| cell gating, trim DAC and hold pair (vdd_sw) | trim 0.02 | 0.172 | chip bench |
| phase wiring (0.92 pF drawn in the array, 0.12 pF estimated between blocks) | 0.22 with the drivers | 0.150 | array_loads.py and the mixer's estimates |
| the clock generator's own stages, clock input and non-overlap | 0.05 | 0.213 | chip bench's vdd_clk less the phase lines |
| input buffers, LO register, latches and decoder (vdd_dig) | 0.06 | 0.036 | chip bench |
| comparator, powered down (vdd_cmp) | 0.01 | 0.00001 | chip bench |
| mixcal after done, its clock gated | 0.05 | 0.047 | its flow's power report at the typical library (runs/logic_flow.md) |
| total | 0.91 | 0.839 | chip bench, power_mw |

The phase lines take 2.58 pF a cycle at typ (783, 840, 671 and 282 fF on ph1, ph1b, ph2 and ph2b,
the charge their drivers deliver on a rising edge over the supply), 0.371 mW of the clock
generator's 0.584 mW. The drivers sized for the drawn lines cost their own gate and drain charge,
which is why the clock generator's own share is four times the plan's. mixcal stays within its
0.05 mW only with its clock gated after done: with the clock running on it drew 0.185 mW. The
timing bench prints the same supply groups with the IF tone running (0.571, 0.175, 0.036 and
0.00004 mW at typ in the clean-clone run; its switch group includes the trim sign latch, which
that bench toggles every cycle to time the trim interface).

The run records are in runs/: the first cut's block figures (`first_cut.md`), the clock
generator (`clock.md`), mixcal's flow (`logic_flow.md`) and its bench around the model
(`logic_bench.md`), the model's long records (`model/summary.md`), the trim DAC (`trim.md`), the drawn array (`array.md`), the offset of the
extracted array (`offset_extraction.md`), the crossings (`crossings.md`), the comparator's
operating points (`comparator.md`), the calibration bench's reset and tail (`calibration_cut.md`),
the offset cases (`offset_cases.md`), calibration under a live IF (`live_if.md` and
`live_if_model.md`), the time step of the model's trim deck (`model_step.md`) and the simulator
settings (`simulator_options.md`).

### Simulation time

The whole run took 96 minutes on 8 cores and about 720 CPU minutes, against the 480 CPU minutes
and 50-minute longest run set for this stage and CI's 120-minute cut-off. The longest run was the
chip bench's slow_cold pair at 88 minutes: its 50 mV record stopped at 2.096 us and was rerun with
gear from the start. The clean-clone run of commit f7460a6, the same but for the trimdac walk in
one record of 194 cycles, took 98 minutes and about 707 CPU minutes; its slow_cold pair did not
stop, and its trimdac runs ended last, 30 to 33 minutes after they started about an hour in. The
run of commit 7738cac took 113 minutes with those runs cut off at 30 minutes, and the project's CI
of commit df95357, which gave them 60, ran past its cut-off (doc/failures.rst, "Sign-off past CI's
cut-off"). The machine was slower than that of the run of 2026-12-25 (51 minutes, about 331 CPU
minutes): one calibration run of the earlier design, 63 cycles at slow_cold, took 731 CPU seconds
here (runs/live_if.md) against about 330 a run there, and a bench's cost on this machine varied
between runs: the trimdac walk took about 13.7 s a cycle in the run of commit 272ab4b (wall time
of three runs alone on 8 cores) and 9.6 CPU seconds a cycle in that of commit f7460a6. The design adds 12 calibration cycles to
every whole-IP run, 10 cycles to each chip record and two calibration runs. CPU minutes below
were sampled from the running processes of the run every 5 s; the chip, calibration, trimdac and
model benches also print the CPU seconds of each of their ngspice runs, taken from the kernel's
accounting, which agree with the samples. The flow's figure is its own make's user and system
time.

| Bench | Runs | Cycles a run | CPU minutes | Longest run |
|---|---|---|---|---|
| calibration | 23 (18 mismatch samples, 3 offset cases, 2 live-IF cases) | 75 | 291.2 | 15.3 CPU minutes |
| chip | 3, each two records and five model block decks side by side, two records rerun with gear | 279 a record | 239.6 | the slow_cold pair: 88 minutes, the 50 mV record 63.2 CPU minutes with its rerun |
| trimdac (whole IP) | 3, each two records side by side | 104 a record | 97.6 | the slow_cold pair: 23 minutes, 16.9 CPU minutes a record |
| array (extracted, bench sources) | 3 | 214 | 24.7 | |
| model (block decks and the model) | 3, five decks each | | 18.2 | 4.4 minutes |
| comparator | 18 (6 mismatch samples a corner) | | 13.4 | |
| the trim DAC fault on the model bench | 3, five decks each | | 13.3 | |
| timing | 3 | 14 | 13.2 | |
| cell (extracted array) | 3 | | 3.7 | |
| pytest, its d_cosim runs included, beside the sign-off | | | 4.9 with make all | 7.7 minutes |
| logic_flow (`make logic-flow`, before the sign-off) | 1 flow and 3 timing sessions | | 1.7 | 81 s |
| logic_bench, logic_reset, the logic fault, hold, comparator_noise | | | under 1 | |

The model's Icarus runs take under a second each. The chip runner reruns a stopped record with
gear as soon as it stops, while the other record of its pair runs on, so a stop late in a record
still nearly doubles that corner's time. The calibration and trimdac benches keep ngspice's trtol
of 1 because `xtrtol=7` moved the trim levels by 4% (runs/calibration_cut.md).

## Using it

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). Only a
run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on
the pending list `signoff/pending`, which CI prints.

    make sim      # the whole IP at typical: reset and calibration, then a 50 mV and a 400 mV record side by side
    make layout   # draws the array into build/layout/array.gds and measures LU.b and wide-line spacing
    make picture  # renders doc/array_layout.png from it
    make crossings  # block benches at the crossings of the corners, into runs/crossings.md (about 70 CPU minutes)
    make phase-sources  # the whole IP's phase timing at three corners, into the array bench's sources (about 9 CPU minutes)
    make logic-flow     # mixcal through the stock OpenROAD flow and its figures (about 1 CPU minute; part of make all)
    make logic-bench    # mixcal around the model in Icarus, 64 calibrations
    make model-records  # the model's long records on its typical parameters, into runs/model/
    make live-if        # calibration under a live IF on the model at slow_cold, into runs/live_if_model.md
    make check    # builds everything, runs the Python and RTL tests, then signoff run on both configurations

`make check` is the test command that CI (`.ci/run`) calls. It runs `signoff run` on
signoff/mixer.toml and signoff/array.toml at once and prints the pending list. It also needs
ngspice 45, Verilator, Icarus Verilog, KLayout with its Python module, Magic, Netgen, Python 3 with
NumPy and pytest, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and the
IHP SG13G2 PDK under `$PDK_ROOT`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block |
| rtl/ | mixcal and its d_cosim wrapper, with the Makefile fragment that builds the shared object |
| model/ | the real-number model of the mixer and its own test bench |
| flow/ | mixcal's configuration, constraints and figures script for the stock OpenROAD flow |
| benches/ | ngspice decks, one a bench; the chip and calibration decks are templates that `chequer/benches.py` fills with the kit header and netlist; `chip_timing.sp` holds the chip bench's reset, tone start and record; `phase_timing.sp` and its own configuration measure the IP's phase timing outside CI; `benches/data/` holds generated code tables and the array bench's generated sources |
| chequer/ | the Python measurement package: wrdata reading, coherent DFT, the charge-sharing reference, the post of every bench, and the runner of the command benches (`command.py`, `benches.py`) |
| scripts/ | gm/ID and switch tables (`gmid.py`), the generators of the code tables and of the array bench's sources, the array's drawing, rule, load and picture scripts |
| signoff/ | the configurations (mixer.toml for the IP, array.toml for the drawn array), the locked limits and the pending list |
| tests/ | pytest tests, the RTL reset test, the d_cosim test; inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | the design review, the design failures and the picture of the array |
| runs/ | recorded results of long runs |
