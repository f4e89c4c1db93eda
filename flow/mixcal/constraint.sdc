# mixcal timing constraints, read by the flow and by figures.tcl
current_design mixcal

# clock
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# The data inputs are taken as driven by the weakest kit buffer, which is weaker than the
# comparator's latch and the synthesizer's flip-flops.
set data_inputs [get_ports {rst_n cmp lo[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs

# Every output drives one sg13g2_buf_1 in the analog IP (A pin 2.1 to 2.5 fF over the corners).
set_load 0.0025 [all_outputs]

# inputs
# The LO synthesizer launches lo from kit flip-flops on the same rising clk edge, no earlier
# than about 0.1 ns after it at the fast corner and within 1 ns at the slow one.
set_input_delay -clock clk -max 1.0 [get_ports {lo[*]}]
set_input_delay -clock clk -min 0.1 [get_ports {lo[*]}]

# cmp moves only when the strobe rises, as phase 1 ends about 0.2 ns after the clk fall. We
# allow 3 ns after the fall for the strobe and a slow decision near the threshold.
set_input_delay -clock clk -clock_fall -max 3.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# rst_n is asynchronous and reaches only the synchroniser's reset pins. Its release is bounded
# by a period instead of being cut, and it has no hold check because the synchroniser takes
# a release at any time.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# outputs
# lo_code goes through a kit buffer to the lo_register flip-flops on clkd, which is clk delayed
# by 0.11 to 0.19 ns inside the IP (timing bench at fast_hot and slow_cold). Setup takes 0.5 ns
# for the buffer and the flip-flop at the slow corner, with room. For hold the buffer is taken as
# zero and clkd's delay with the flip-flop's hold time as 0.2 ns, above the 0.17 ns that they
# come to at slow_cold, so the code must not move within 0.2 ns of the edge. The timing bench
# times this interface on the IP's own edges (rows lo_hold_margin and the like).
set_output_delay -clock clk -max 1.0 [get_ports {lo_code[*]}]
set_output_delay -clock clk -min -0.2 [get_ports {lo_code[*]}]

# The trim code goes through kit buffers to latches that are transparent while ph1 is high
# and close as ph1 falls, shortly after the clk fall. The other controls settle within
# phase 1 as well, ahead of the strobe at its end. All are timed against the clk fall, which
# leaves out ph1's own delay after it.
set phase1_outputs [get_ports {trim_sign trim_mag[*] hold az sense pd done}]
set_output_delay -clock clk -clock_fall -max 1.0 $phase1_outputs
set_output_delay -clock clk -clock_fall -min -0.2 $phase1_outputs
