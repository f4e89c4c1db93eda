# mixcal through the stock OpenROAD flow

mixcal is now hardened by the kit's stock OpenROAD flow (ORFS under $FLOW_HOME) as part of `make
all`. `scripts/logic_flow.sh` runs the flow on `flow/mixcal/config.mk` with its work in
build/flow/mixcal, then opens the routed design (6_final.odb with the flow's OpenRCX SPEF) in one
OpenROAD session a library corner and runs `flow/mixcal/figures.tcl` there. `python3 -m
chequer.flow collect` reads the router's log, metrics and DRC report, the three sessions' figures
and their power reports, and writes build/flow/mixcal/figures.txt. The logic_flow bench only reads
and checks that file, and fails when a figure is missing or unreadable or when the file is older
than the RTL, the script or the flow's own files. The SPEF is the flow's one OpenRCX extraction,
which every corner's session reads.

## Flow settings

| Setting | Value | Why |
|---|---|---|
| synthesis reader | Yosys's own `read_verilog -sv` (the flow's default) | reads mixcal's typedef enum, always_ff and logic without a warning |
| CORNERS | slow fast (sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C) | the flow repairs both corners |
| HOLD_SLACK_MARGIN | 0.1 ns | room for the difference between the flow's estimates and the final extraction |
| CORE_UTILIZATION, PLACE_DENSITY_LB_ADDON | 30%, 0.2 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the kit's fanout limit of 8 binds the clock tree |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| NUM_CORES | 2 | |

The SDC (`flow/mixcal/constraint.sdc`) has clk at 10 ns, 0.1 ns setup and 0.05 ns hold
uncertainty, and a derate of 0.95 early and 1.05 late on every cell and net. Since every other
register of the interface is clocked from the same clk port (lo_register on clkd, the trim
latches on ph1), the port delays count from the clk edge at the port and mixcal's own tree
latency is part of every clock-to-output delay. We therefore kept the stock order and did not
source the SDC again after the tree.

| Port | Constraint | Reason |
|---|---|---|
| lo[3:0] | input, 0.1 ns min, 1.0 ns max after the clk rise, sg13g2_buf_1 driver | the LO synthesizer launches from kit flip-flops on the same edge |
| cmp | input, 0 ns min, 3.0 ns max after the clk fall, sg13g2_buf_1 driver | cmp moves only when the strobe rises at the end of phase 1, and a decision near the threshold is slow |
| rst_n | set_max_delay of one period from the port, no hold check | asynchronous, into the synchroniser's reset pins only |
| lo_code[3:0] | output, -0.2 ns min, 1.0 ns max, against the clk rise | through sg13g2_buf_1 to the lo_register flip-flops on clkd; hold takes clkd's delay and the flip-flop's hold time as 0.1 ns each and the buffer as zero |
| trim_sign, trim_mag[3:0], hold, az, sense, pd, done | output, -0.2 ns min, 1.0 ns max, against the clk fall | through sg13g2_buf_1 to latches that close as ph1 falls shortly after the clk fall, or to controls that settle within phase 1 |
| every output | set_load 2.5 fF | one sg13g2_buf_1 input (2.1 to 2.5 fF over the corners) |

## Runs

Every flow run was the whole flow from synthesis to 6_final, with OpenROAD on two threads, on a
machine shared with other work. CPU is user plus system time of the flow's make, from
/usr/bin/time.

| Run | Source | Wall | CPU | Result |
|---|---|---|---|---|
| 1 | the files of commit de59825, by hand before the commit | 50 s | 59 s | routed, 0 violations |
| 2 | the same files, through `make logic-flow` | 51 s | 61 s | the same figures |
| 3 | commit de5ff40 from an empty build/flow, through `make test` | 55 s | 65 s | the same figures; `make test` took 2 min 15 s and 167 CPU s with pytest |
| 4 | the RTL with its clock gated after done (2026-12-25), through `make logic-flow` | 51 s | 60 s | routed, 0 violations |
| 5 | the search with five votes a decision (2026-12-26), through `make logic-flow` | 103 s | 126 s | routed, 0 violations; the figures below |

The three OpenSTA sessions take about 0.2 CPU s each. Of the flow's wall time, its stages take
18 s (detailed routing 8 s), and the rest is the tools' start-up and the flow's pictures.

The detailed router went through 30, 1, 2 and 0 violations in its first four iterations and ended
at 0. The flow's KLayout deck (`make drc` on run 1, sg13g2_minimal.lydrc, 7 s) found 15 items, all
global density and coverage rules over the 114 um die (Activ, GatPoly, Metal1 to Metal5,
TopMetal1 and TopMetal2), which the fill of the whole IP answers. No width, space or via rule was
hit.

## Results

The results of runs 1 to 3 were taken before mixcal's clock was gated, and those of run 4 before
each decision became a vote of five (run 4 had 134 cells, setup slack 1.635 ns and 0.043 mW after
done). This section gives run 5. The design has 176 cells: 30 sg13g2_dfrbpq_1, the clock gate
(one sg13g2_dllrq_1 latch that holds the enable while clk is low, and a NAND with inverters that
CTS split into the gated tree), 17 sg13g2_buf_4 and the sg13g2_buf_1 of the clock tree and the
flow's repair, and the hold delay cells. They take 2919 um2 of cell area.

Figures of run 5, from the routed design with the derate (ns):

| Figure | slow | fast |
|---|---|---|
| worst setup slack | 1.294 | 1.668 |
| worst hold slack | 0.320 | 0.105 |
| lo_code clock to output, max | 1.824 | 0.768 |
| lo_code clock to output, min | 1.294 | 0.540 |
| trim clock to output, max | 1.277 | 0.534 |
| trim clock to output, min | 1.108 | 0.465 |
| lo to lo_code, max | 1.060 | 0.443 |
| lo to lo_code, min | 0.881 | 0.375 |

The worst setup path is cmp into a register of the search (its arrival 3 ns after the clk fall).
The worst hold path at fast is one register into another, at about the flow's hold margin of 0.1
ns. The clock-to-output delays count from the clk edge at mixcal's port through the gated clock
tree. The timing bench times them against the IP's own capture edges at every corner (rows
lo_setup_margin, lo_hold_margin, trim_setup_margin and trim_hold_margin; chequer/interface.py):
clkd rises 0.11 to 0.19 ns after clk and ph1 falls 5.34 to 5.68 ns after it (fast_hot to
slow_cold on the schematic timing bench with the extracted array, 2026-12-25), and the earliest
LO code change of run 5, 0.54 ns at fast, clears clkd and the flip-flop's hold by 0.466 ns at typ
and 0.483 ns at fast_hot (timing bench, clean-clone run of commit 7738cac). The LO code
that the d_cosim launches about 60 ps after the edge in the whole-IP benches does race clkd
(Design failures, "Time step too small where the LO register captures mixcal's code"); the
hardened logic does not.

## Power at typ

Power is taken at sg13g2_stdcell_typ_1p20V_25C on the same routed design and SPEF.

| Activity | Sequential, mW | Combinational, mW | Clock tree, mW | Total, mW |
|---|---|---|---|---|
| OpenSTA's default (0.1 a cycle on inputs, propagated), run 5 | | | | 0.187 |
| after done, run 4 | 0.005 | 0.009 | 0.030 | 0.043 |
| after done, run 5 | | | 0.034 | 0.047 |

After done the gate's enable latch holds 0, so the gated clock and every flip-flop behind it are
static; figures.tcl gives that latch's output a constant 0 (activity 0, duty 0), because
set_case_analysis on it made OpenSTA's power report crash with signal 11 here. Every input and
every other register output is set static. The LO code passes from lo to lo_code, and every cell
output between them is given 0.4 transitions a cycle (4 changes in 10 cycles a bit), an upper
estimate of the code's rate, set on each cell because OpenSTA would otherwise pass only about
half of it through the multiplexer. OpenSTA takes the clock's activity from its definition (100
MHz). What remains is the clock tree up to the gate (0.034 mW in run 5) and the LO path. The default-activity figure of run 5 is printed for information, and the cause of its rise from run 4's 0.038 mW was not looked into.

Before the gate, the same after-done activity gave 0.185 mW (run 3), almost all in the 27
flip-flops' clock pins, which with the transistors' 0.794 mW at typ left the IP at about 0.98 mW
against the 1.0 mW power row (Design failures, "mixcal's clock ran on after done"). The chip bench
adds the after-done figure of this report to the transistors' supply power for power_mw.

## Not done

- No gate-level simulation of 6_final.v. The RTL testbench forces and reads internal state
  (dut.state, dut.az), which the netlist no longer has, and the kit's Verilog models need
  ifnone support that Icarus lacks.
- No formal equivalence check between the RTL and the netlist (the flow's EQUIVALENCE_CHECK was
  left off).
- The flow's LVS, which fails as installed.
