chequer mixer calibration: reset and offset search, then the residual offset with the input quiet
* no coupled offset and no live IF unless a row sets them, which the kit header then redefines
.param couple_v=0 if_v=0 if_phase=0
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/mixer.spice

.param period=10n t0=5n
* The record ends 14 cycles after done: 4 for the output to settle and 10 residual samples for the post.
.param reset_cycles=7 cycles=75
.param release={t0+reset_cycles*period-150p}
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

* IF source, 200 ohm a side. Quiet and at high impedance until done, as when the stage ahead is
* still off, unless if_v sets a live 10 MHz tone (differential peak, open circuit, phase if_phase
* at time zero) that is connected from power-up and silenced as done rises. The residual is then
* read with the input quiet.
Bip srcp 0 V = {vcm} + {if_v/2}*sin({2*pi*10e6}*time + {if_phase})*max(0, 1 - v(done)/{vdd})
Bin srcn 0 V = {vcm} - {if_v/2}*sin({2*pi*10e6}*time + {if_phase})*max(0, 1 - v(done)/{vdd})
Bconnect connect 0 V = max(v(done), {if_v > 0 ? vdd : 0})
Rsp srcp inp_s 200
Ssp inp_s inp connect 0 source_on
Rsn srcn inn_s 200
Ssn inn_s inn connect 0 source_on
.model source_on sw(vt={0.5*vdd} vh=0.1 ron=1 roff=10meg)

* clock with real edges through the driver's impedance
Vck clk_src 0 pulse(0 {vdd} {t0-50p} 100p 100p {period/2-100p} {period})
Rck clk_src clk 50

* Power-up reset, released 150 ps before clk edge reset_cycles, which mixcal sees about 50 ps after
* the release: the hardest case for its synchroniser.
Vrst rst_src 0 pwl(0 0 {release} 0 {release+100p} {vdd})
Xrst rst_n rst_src vdd_tb 0 sg13g2_buf_1

* LO codes from the synthesizer, launched after each rising clk edge
Alo [lo3_d lo2_d lo1_d lo0_d] lo_source
.model lo_source d_source(input_file="$ROOT/benches/data/lo_codes.txt")

* calibration logic, its inputs through bridges, its outputs through bridges into the IP's buffers
Ain [rst_n clk cmp] [rst_d clk_d cmp_d] to_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
Acal [rst_d clk_d cmp_d lo3_d lo2_d lo1_d lo0_d]
+ [done_d hold_d az_d sense_d pd_d sign_d mag3_d mag2_d mag1_d mag0_d code3_d code2_d code1_d code0_d]
+ mixcal_logic
.model mixcal_logic d_cosim simulation="$ROOT/build/mixcal_cosim.so" delay=10p
Aout [done_d hold_d az_d sense_d pd_d sign_d mag3_d mag2_d mag1_d mag0_d code3_d code2_d code1_d code0_d]
+ [done_a hold az sense pd tsign tmag3 tmag2 tmag1 tmag0 lo3 lo2 lo1 lo0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p
Xdone done done_a vdd_dig 0 sg13g2_buf_1

* Coupling from a clock line outside the IP onto the outputs, for the offset cases. The line
* rises 0.75 ns after the clk edge, after the share switches have opened and about when phase 1
* begins, and falls 2 ns into phase 2, while the cells share. The outputs then carry an offset
* through phase 1 as the IP's own clock feedthrough does. The swing is zero unless a row sets it.
Vcouple_p couple_p_src 0 pulse(0 {couple_v} {t0+0.75n} 100p 100p 6.15n {period})
Vcouple_n couple_n_src 0 pulse(0 {-couple_v} {t0+0.75n} 100p 100p 6.15n {period})
Rcouple_p couple_p_src couple_p 50
Rcouple_n couple_n_src couple_n 50
XCcouple_p couple_p outp cap_cmim w=4.3u l=4.3u
XCcouple_n couple_n outn cap_cmim w=4.3u l=4.3u

* device under test
Xmix inp inn vcm outp outn clk lo3 lo2 lo1 lo0
+ hold az sense pd tsign tmag3 tmag2 tmag1 tmag0 cmp
+ vdd_sw vdd_clk vdd_dig vdd_cmp 0 mixer

* IF load, 2 pF between the outputs
XCL outp outn cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* No xtrtol: at 7 it stopped this record at typ on a time step too small at vcm and moved the trim
* levels by 4% (runs/calibration_cut.md).
option reltol=1e-3 chgtol=1e-13 abstol=1e-10 klu $METHOD
save v(outp) v(outn) v(xmix.ph1) v(clk) v(rst_n) v(done) v(tsign) v(tmag3) v(tmag2) v(tmag1) v(tmag0)
tran 0.5n $&tstop uic
rusage all
* a run stopped early still reaches this point, so the bench is told by the exit code
if time[length(time) - 1] < tstop - 1e-9
  quit 1
end
wrdata $RECORD.txt v(outp) v(outn) v(xmix.ph1) v(clk) v(rst_n) v(done) v(tsign) v(tmag3) v(tmag2) v(tmag1) v(tmag0)
quit 0
.endc
.end
