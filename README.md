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
offset. While it searches, mixcal drives the LO code itself and alternates 7 and 8, so the array
weight alternates between +1/15 and -1/15 and errors common to the cells average out as they do
under a running LO.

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
| array | spice/array.spice | 15 cells and the replica dummy cell, even cells with plates swapped, output-side dummy lines |
| clockgen | spice/clockgen.spice | non-overlapping two-phase clocks, phase-1 feedback from the dummy cell's gated ph2 |
| lo_register | spice/lo_register.spice | kit flip-flops on clk, then latches open in ph1 |
| decoder | spice/decoder.spice | NAND thermometer decode of the code |
| trimdac | spice/trimdac.spice | 1, 2, 4 and 8 unit capacitors of 1.9 x 1.9 um, code latched in ph1 |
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
| before | reset | hold on, az on, sense off, trim 0, LO code 7 and 8 alternating |
| 0 | az off | |
| 1 to 2 | sense on | preamp settles |
| 3 | sign from cmp | cmp = 1 (outp above outn) sets trim_sign = 1, which pulls outp down |
| 4 to 39 | magnitude bits 3 to 0 | each bit set, WAIT = 7 cycles, kept unless cmp has flipped |
| 40 | done | hold off, sense off, comparator powered down, trim held, LO code passed through |

## Results

RESULTS_TABLE

## Using it

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`). Only a
run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on
the pending list `signoff/pending`, which CI prints.

    make sim      # the whole IP at typical: reset, calibration, then mixing a 200 mV tone
    make check    # builds everything, runs the Python and RTL tests, then signoff run on signoff/mixer.toml

`make check` is the test command that CI (`.ci/run`) calls. It also needs ngspice 45, Verilator,
Icarus Verilog, Python 3 with NumPy and pytest, and the IHP SG13G2 PDK under `$PDK_ROOT`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block |
| rtl/ | mixcal and its d_cosim wrapper, with the Makefile fragment that builds the shared object |
| benches/ | ngspice decks, one a bench; `benches/data/` holds generated code tables |
| chequer/ | the Python measurement package: wrdata reading, coherent DFT, the charge-sharing reference, and the post of every bench |
| scripts/ | gm/ID and switch tables (`gmid.py`), and the generators of the code tables |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, the RTL reset test, the d_cosim test; inputs in tests/cases/ |
| doc/ | the design review and the design failures |
| runs/ | recorded results of long runs |
