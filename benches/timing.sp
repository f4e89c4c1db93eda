chequer mixer timing: non-overlap gap, edges, and the cross bits against the gated phase 2
.include spice/trimdac.spice
.include spice/mixer.spice

.param period=10n t0=5n amplitude=50m phase=0.3
.param cycles=14
.csparam tstop={t0+cycles*period}

* supplies, one a block group
Vsw vdd_sw 0 {vdd}
Vclk_supply vdd_clk 0 {vdd}
Vdig vdd_dig 0 {vdd}
Vcmp vdd_cmp 0 {vdd}
Vtb vdd_tb 0 {vdd}

* common-mode reference from the receiver
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 50

* IF source, 200 ohm a side
Vip srcp 0 sin({vcm} {amplitude/2} 10meg 0 0 {phase*360/(2*3.14159265)})
Vin srcn 0 sin({vcm} {-amplitude/2} 10meg 0 0 {phase*360/(2*3.14159265)})
Rsp srcp inp 200
Rsn srcn inn 200

* clock with real edges through the driver's impedance
Vck clk_src 0 pulse(0 {vdd} {t0-50p} 100p 100p {period/2-100p} {period})
Rck clk_src clk 50

* LO codes launched after each rising clk edge, through driver cells
Alo [lo3_d lo2_d lo1_d lo0_d] lo_source
.model lo_source d_source(input_file="$ROOT/benches/data/lo_codes.txt")
Abr [lo3_d lo2_d lo1_d lo0_d] [lo3_a lo2_a lo1_a lo0_a] lo_bridge
.model lo_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p)
XD3 lo3 lo3_a vdd_tb 0 sg13g2_buf_1
XD2 lo2 lo2_a vdd_tb 0 sg13g2_buf_1
XD1 lo1 lo1_a vdd_tb 0 sg13g2_buf_1
XD0 lo0 lo0_a vdd_tb 0 sg13g2_buf_1

* trim sign toggled 0.5 ns after every rising clk edge, as mixcal moves the trim, through a driver
* cell; with the magnitude at 0 the trim DAC puts no charge on the outputs, so only the IP's input
* buffer and the sign latch see it
Vts tsign_a 0 pulse(0 {vdd} {t0+0.45n} 80p 80p {period-80p} {2*period})
XDT tsign tsign_a vdd_tb 0 sg13g2_buf_1

* device under test: hold off, trim magnitude 0, comparator powered down
Xmix inp inn vcm outp outn clk lo3 lo2 lo1 lo0
+ 0 0 0 vdd_tb tsign 0 0 0 0 cmp
+ vdd_sw vdd_clk vdd_dig vdd_cmp 0 mixer

* IF load, 2 pF between the outputs
XCL outp outn cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-3
* gate lines of both devices, the interface's clocks and buffers, and the supplies, as listed by
* chequer/posts/timing.py
set probes = ( v(xmix.ph1) v(xmix.ph1b) v(xmix.ph2) v(xmix.ph2b) v(xmix.cross1) v(xmix.cross2) v(xmix.cross3) v(xmix.cross4) v(xmix.cross5) v(xmix.cross6) v(xmix.cross7) v(xmix.cross8) v(xmix.cross9) v(xmix.cross10) v(xmix.cross11) v(xmix.cross12) v(xmix.cross13) v(xmix.cross14) v(xmix.cross15) v(xmix.xar.rep1) v(xmix.xar.x1_rep_b) v(xmix.xar.x1_crs) v(xmix.xar.x1_crs_b) v(xmix.xar.rep2) v(xmix.xar.x2_rep_b) v(xmix.xar.x2_crs) v(xmix.xar.x2_crs_b) v(xmix.xar.rep3) v(xmix.xar.x3_rep_b) v(xmix.xar.x3_crs) v(xmix.xar.x3_crs_b) v(xmix.xar.rep4) v(xmix.xar.x4_rep_b) v(xmix.xar.x4_crs) v(xmix.xar.x4_crs_b) v(xmix.xar.rep5) v(xmix.xar.x5_rep_b) v(xmix.xar.x5_crs) v(xmix.xar.x5_crs_b) v(xmix.xar.rep6) v(xmix.xar.x6_rep_b) v(xmix.xar.x6_crs) v(xmix.xar.x6_crs_b) v(xmix.xar.rep7) v(xmix.xar.x7_rep_b) v(xmix.xar.x7_crs) v(xmix.xar.x7_crs_b) v(xmix.xar.rep8) v(xmix.xar.x8_rep_b) v(xmix.xar.x8_crs) v(xmix.xar.x8_crs_b) v(xmix.xar.rep9) v(xmix.xar.x9_rep_b) v(xmix.xar.x9_crs) v(xmix.xar.x9_crs_b) v(xmix.xar.rep10) v(xmix.xar.x10_rep_b) v(xmix.xar.x10_crs) v(xmix.xar.x10_crs_b) v(xmix.xar.rep11) v(xmix.xar.x11_rep_b) v(xmix.xar.x11_crs) v(xmix.xar.x11_crs_b) v(xmix.xar.rep12) v(xmix.xar.x12_rep_b) v(xmix.xar.x12_crs) v(xmix.xar.x12_crs_b) v(xmix.xar.rep13) v(xmix.xar.x13_rep_b) v(xmix.xar.x13_crs) v(xmix.xar.x13_crs_b) v(xmix.xar.rep14) v(xmix.xar.x14_rep_b) v(xmix.xar.x14_crs) v(xmix.xar.x14_crs_b) v(xmix.xar.rep15) v(xmix.xar.x15_rep_b) v(xmix.xar.x15_crs) v(xmix.xar.x15_crs_b) v(clk) v(xmix.clkd) v(lo2) v(xmix.lo2_b) v(tsign) v(xmix.tsign_b) i(vclk_supply) i(vsw) i(vdig) i(vcmp) )
save $probes
tran 0.05n $&tstop uic
wrdata timing.txt $probes
rusage time
.endc
.end
