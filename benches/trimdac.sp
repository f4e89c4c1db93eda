chequer mixer trimdac: one of the two records of the trim walk inside the whole IP, from power-up
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/mixer.spice

* Both records, from -15 to 0 and from 0 to +15 codes, run side by side; each takes the cycles
* of 16 codes (chequer/posts/trimdac.py).
.param period=10n t0=5n cycles=104
.csparam tstop={t0+cycles*period}

* supplies of the IP, one a block group
Vsw vdd_sw 0 {vdd}
Vclk_supply vdd_clk 0 {vdd}
Vdig vdd_dig 0 {vdd}
Vcmp vdd_cmp 0 {vdd}
* bench drivers
Vtb vdd_tb 0 {vdd}

* common-mode reference from the receiver
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 50

* quiet input through the 200 ohm source, held by the IP's hold pair
Vsrc src 0 {vcm}
Rsp src inp 200
Rsn src inn 200

* clock with real edges through the driver's impedance
Vck clk_src 0 pulse(0 {vdd} {t0-50p} 100p 100p {period/2-100p} {period})
Rck clk_src clk 50

* The state that mixcal holds during its search: hold on, comparator sensing off and its auto-zero
* ended, and the LO code 8 and 7 in turn, launched 0.2 ns after each clk rise. The phase lines then
* carry the IP's own loads, which set how far the trim units recharge at slow_cold.
Vlo3 lo3_a 0 pulse(0 {vdd} {t0+0.2n} 50p 50p {period-50p} {2*period})
Vlo2 lo2_a 0 pulse({vdd} 0 {t0+0.2n} 50p 50p {period-50p} {2*period})
Vlo1 lo1_a 0 pulse({vdd} 0 {t0+0.2n} 50p 50p {period-50p} {2*period})
Vlo0 lo0_a 0 pulse({vdd} 0 {t0+0.2n} 50p 50p {period-50p} {2*period})
XD3 lo3 lo3_a vdd_tb 0 sg13g2_buf_1
XD2 lo2 lo2_a vdd_tb 0 sg13g2_buf_1
XD1 lo1 lo1_a vdd_tb 0 sg13g2_buf_1
XD0 lo0 lo0_a vdd_tb 0 sg13g2_buf_1
Xhold_level hold vdd_tb vdd_tb 0 sg13g2_buf_1
Xpd_level pd vdd_tb vdd_tb 0 sg13g2_buf_1
Xaz_level az 0 vdd_tb 0 sg13g2_buf_1
Xsense_level sense 0 vdd_tb 0 sg13g2_buf_1

* trim code sequence of this record, through driver cells
Atrim [sign_d mag3_d mag2_d mag1_d mag0_d] trim_source
.model trim_source d_source(input_file="$ROOT/benches/data/$TABLE")
Abr [sign_d mag3_d mag2_d mag1_d mag0_d] [sign_a mag3_a mag2_a mag1_a mag0_a] trim_bridge
.model trim_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p)
XBS sign sign_a vdd_tb 0 sg13g2_buf_1
XB3 mag3 mag3_a vdd_tb 0 sg13g2_buf_1
XB2 mag2 mag2_a vdd_tb 0 sg13g2_buf_1
XB1 mag1 mag1_a vdd_tb 0 sg13g2_buf_1
XB0 mag0 mag0_a vdd_tb 0 sg13g2_buf_1

* device under test
Xmix inp inn vcm outp outn clk lo3 lo2 lo1 lo0
+ hold az sense pd sign mag3 mag2 mag1 mag0 cmp
+ vdd_sw vdd_clk vdd_dig vdd_cmp 0 mixer

* IF load, 2 pF between the outputs
XCL outp outn cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-3 chgtol=1e-13 abstol=1e-10 klu $METHOD
save v(outp) v(outn) v(xmix.ph1)
tran 0.5n $&tstop uic
rusage all
* a run stopped early still reaches this point, so the bench is told by the exit code
if time[length(time) - 1] < tstop - 1e-9
  quit 1
end
wrdata $RECORD.txt v(outp) v(outn) v(xmix.ph1)
quit 0
.endc
.end
