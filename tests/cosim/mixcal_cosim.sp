mixcal through d_cosim against a behavioural offset and comparator
.param vdd=1.2
.param offset_mv=7.3
.param lsb_mv=1.5
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supply, clock, reset and LO code
* rst_n rises in the clk low half, 5 ns ahead of edge 0 at 170 ns. lo is 5 and becomes 10 at 745 ns.
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
Vrst rst_n 0 pwl(0 0 165n 0 165.1n {vdd})
Vlo3 lo3 0 pwl(0 0 745n 0 745.1n {vdd})
Vlo2 lo2 0 pwl(0 {vdd} 745n {vdd} 745.1n 0)
Vlo1 lo1 0 pwl(0 0 745n 0 745.1n {vdd})
Vlo0 lo0 0 pwl(0 {vdd} 745n {vdd} 745.1n 0)

* Logic
Abridge_in [rst_n clk cmp lo3 lo2 lo1 lo0] [d_rst_n d_clk d_cmp d_lo3 d_lo2 d_lo1 d_lo0] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

Acal [d_rst_n d_clk d_cmp d_lo3 d_lo2 d_lo1 d_lo0]
+ [d_done d_hold d_az d_sense d_pd d_trim_sign d_mag3 d_mag2 d_mag1 d_mag0
+  d_lo_code3 d_lo_code2 d_lo_code1 d_lo_code0] mixcal_logic
.model mixcal_logic d_cosim simulation="$ROOT/build/mixcal_cosim.so" delay=10p

Abridge_out [d_done d_hold d_az d_sense d_pd d_trim_sign d_mag3 d_mag2 d_mag1 d_mag0
+  d_lo_code3 d_lo_code2 d_lo_code1 d_lo_code0]
+ [done_dac hold_dac az_dac sense_dac pd_dac trim_sign_dac mag3_dac mag2_dac mag1_dac mag0_dac
+  lo_code3_dac lo_code2_dac lo_code1_dac lo_code0_dac] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

* Kit buffers
Xbuf_done done done_dac vdd 0 sg13g2_buf_1
Xbuf_hold hold hold_dac vdd 0 sg13g2_buf_1
Xbuf_az az az_dac vdd 0 sg13g2_buf_1
Xbuf_sense sense sense_dac vdd 0 sg13g2_buf_1
Xbuf_pd pd pd_dac vdd 0 sg13g2_buf_1
Xbuf_trim_sign trim_sign trim_sign_dac vdd 0 sg13g2_buf_1
Xbuf_mag3 mag3 mag3_dac vdd 0 sg13g2_buf_1
Xbuf_mag2 mag2 mag2_dac vdd 0 sg13g2_buf_1
Xbuf_mag1 mag1 mag1_dac vdd 0 sg13g2_buf_1
Xbuf_mag0 mag0 mag0_dac vdd 0 sg13g2_buf_1
Xbuf_lo_code3 lo_code3 lo_code3_dac vdd 0 sg13g2_buf_1
Xbuf_lo_code2 lo_code2 lo_code2_dac vdd 0 sg13g2_buf_1
Xbuf_lo_code1 lo_code1 lo_code1_dac vdd 0 sg13g2_buf_1
Xbuf_lo_code0 lo_code0 lo_code0_dac vdd 0 sg13g2_buf_1

* Offset, trim and comparator stand-in
* The trim moves the differential output by one LSB a magnitude step, against outp when trim_sign
* is high. The RC of 2 ns settles well inside WAIT cycles.
Btrim trim 0 V = 1m*lsb_mv*(1 - 2*u(v(trim_sign) - 0.5*vdd))
+ * (8*u(v(mag3) - 0.5*vdd) + 4*u(v(mag2) - 0.5*vdd) + 2*u(v(mag1) - 0.5*vdd) + u(v(mag0) - 0.5*vdd))
Boffset output_source 0 V = 1m*offset_mv + v(trim)
Routput output_source output 1k
Coutput output 0 2p
Bcmp cmp 0 V = vdd*u(v(output))

.control
set num_threads=1
tran 20p 820n
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level/2

* Release and done
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let cal_cycles = ceil((t_done - t_release)/10n)
let done_edge = cal_cycles - 1
print cal_cycles done_edge

* Reset values from the first clk edge to the release
* d_cosim starts its outputs at 0, and the reset values appear with the first clk edge.
meas tran hold_reset min v(hold) from=3n to=160n
meas tran az_reset min v(az) from=3n to=160n
meas tran sense_reset max v(sense) from=3n to=160n
meas tran pd_reset max v(pd) from=3n to=160n
meas tran done_reset max v(done) from=3n to=160n
meas tran sign_reset max v(trim_sign) from=3n to=160n
meas tran mag3_reset max v(mag3) from=3n to=160n
meas tran mag2_reset max v(mag2) from=3n to=160n
meas tran mag1_reset max v(mag1) from=3n to=160n
meas tran mag0_reset max v(mag0) from=3n to=160n
meas tran lo3_reset max v(lo_code3) from=3n to=160n
meas tran lo2_reset min v(lo_code2) from=3n to=160n
meas tran lo1_reset min v(lo_code1) from=3n to=160n
meas tran lo0_reset min v(lo_code0) from=3n to=160n
let reset_value_errors = (hold_reset lt half) + (az_reset lt half) + (sense_reset gt half) + (pd_reset gt half) + (done_reset gt half) + (sign_reset gt half)
let reset_value_errors = reset_value_errors + (mag3_reset gt half) + (mag2_reset gt half) + (mag1_reset gt half) + (mag0_reset gt half)
let reset_value_errors = reset_value_errors + (lo3_reset gt half) + (lo2_reset lt half) + (lo1_reset lt half) + (lo0_reset lt half)
print reset_value_errors

* Final trim and residual
meas tran sign_end find v(trim_sign) at=810n
meas tran mag3_end find v(mag3) at=810n
meas tran mag2_end find v(mag2) at=810n
meas tran mag1_end find v(mag1) at=810n
meas tran mag0_end find v(mag0) at=810n
meas tran residual_v find v(output) at=810n
let trim_sign = sign_end gt half
let trim_mag = 8*(mag3_end gt half) + 4*(mag2_end gt half) + 2*(mag1_end gt half) + (mag0_end gt half)
let residual_mv = 1000*residual_v
print trim_sign trim_mag residual_mv

* LO code while calibrating (edges 13 and 14) and after done (lo 5, then 10)
meas tran lo3_a find v(lo_code3) at=305n
meas tran lo2_a find v(lo_code2) at=305n
meas tran lo1_a find v(lo_code1) at=305n
meas tran lo0_a find v(lo_code0) at=305n
meas tran lo3_b find v(lo_code3) at=315n
meas tran lo2_b find v(lo_code2) at=315n
meas tran lo1_b find v(lo_code1) at=315n
meas tran lo0_b find v(lo_code0) at=315n
meas tran lo3_c find v(lo_code3) at=735n
meas tran lo2_c find v(lo_code2) at=735n
meas tran lo1_c find v(lo_code1) at=735n
meas tran lo0_c find v(lo_code0) at=735n
meas tran lo3_d find v(lo_code3) at=810n
meas tran lo2_d find v(lo_code2) at=810n
meas tran lo1_d find v(lo_code1) at=810n
meas tran lo0_d find v(lo_code0) at=810n
let lo_code_calibrating_a = 8*(lo3_a gt half) + 4*(lo2_a gt half) + 2*(lo1_a gt half) + (lo0_a gt half)
let lo_code_calibrating_b = 8*(lo3_b gt half) + 4*(lo2_b gt half) + 2*(lo1_b gt half) + (lo0_b gt half)
let lo_code_done_a = 8*(lo3_c gt half) + 4*(lo2_c gt half) + 2*(lo1_c gt half) + (lo0_c gt half)
let lo_code_done_b = 8*(lo3_d gt half) + 4*(lo2_d gt half) + 2*(lo1_d gt half) + (lo0_d gt half)
print lo_code_calibrating_a lo_code_calibrating_b lo_code_done_a lo_code_done_b
.endc
.end
