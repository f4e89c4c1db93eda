chequer mixer phase timing: the timing bench with ammeters between the clock generator and the phase lines
.include spice/trimdac.spice

.param period=10n t0=5n amplitude=50m phase=0.3
.param cycles=14
.csparam tstop={t0+cycles*period}

* The mixer's top level as in spice/mixer.spice, except that the clock generator's outputs reach
* the phase lines through ammeters. tests/test_phase_sources.py keeps the two alike.
.subckt mixer_probed inp inn vcm outp outn clk lo3 lo2 lo1 lo0
+ hold az sense pd tsign tmag3 tmag2 tmag1 tmag0 cmp
+ vdd_sw vdd_clk vdd_dig vdd_cmp vss

* control inputs, each through a kit buffer
XBL3 lo3_b lo3 vdd_dig vss sg13g2_buf_1
XBL2 lo2_b lo2 vdd_dig vss sg13g2_buf_1
XBL1 lo1_b lo1 vdd_dig vss sg13g2_buf_1
XBL0 lo0_b lo0 vdd_dig vss sg13g2_buf_1
XBH hold_b hold vdd_dig vss sg13g2_buf_1
XBA az_b az vdd_dig vss sg13g2_buf_1
XBS sense_b sense vdd_dig vss sg13g2_buf_1
XBP pd_b pd vdd_dig vss sg13g2_buf_1
XBT tsign_b tsign vdd_dig vss sg13g2_buf_1
XBM3 tmag3_b tmag3 vdd_dig vss sg13g2_buf_1
XBM2 tmag2_b tmag2 vdd_dig vss sg13g2_buf_1
XBM1 tmag1_b tmag1 vdd_dig vss sg13g2_buf_1
XBM0 tmag0_b tmag0 vdd_dig vss sg13g2_buf_1

* clocks, through the ammeters
XCG clk rep ph1_drive ph1b_drive ph2_drive ph2b_drive strobe clkd vdd_clk vss clockgen
Vamp1 ph1_drive ph1 0
Vamp1b ph1b_drive ph1b 0
Vamp2 ph2_drive ph2 0
Vamp2b ph2b_drive ph2b 0

* LO path
XLR lo3_b lo2_b lo1_b lo0_b clkd ph1 code3 code2 code1 code0 vdd_dig vss lo_register
XDE code3 code2 code1 code0
+ cross1 cross2 cross3 cross4 cross5 cross6 cross7 cross8
+ cross9 cross10 cross11 cross12 cross13 cross14 cross15 vdd_dig vss decoder

* signal path
XHO inp inn vcm hold_b vdd_sw vss hold
XAR inp inn outp outn ph1 ph1b ph2 ph2b
+ cross1 cross2 cross3 cross4 cross5 cross6 cross7 cross8
+ cross9 cross10 cross11 cross12 cross13 cross14 cross15 rep vcm vdd_sw vss array
XTD outp outn vcm ph1 ph1b ph2 tsign_b tmag3_b tmag2_b tmag1_b tmag0_b vdd_sw vss trimdac

* offset sensing
XCM outp outn vcm ph1 strobe sense_b az_b pd_b cmp vdd_cmp vss comparator

* phase lines between the clock generator and the array
XW1 ph1 vss cparasitic c=30f
XW2 ph1b vss cparasitic c=30f
XW3 ph2 vss cparasitic c=30f
XW3B ph2b vss cparasitic c=30f
XW4 rep vss cparasitic c=20f
XW5 outp vss cparasitic c=15f
XW6 outn vss cparasitic c=15f

.ends mixer_probed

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

* device under test: hold off, trim 0, comparator powered down
Xmix inp inn vcm outp outn clk lo3 lo2 lo1 lo0
+ 0 0 0 vdd_tb 0 0 0 0 0 cmp
+ vdd_sw vdd_clk vdd_dig vdd_cmp 0 mixer_probed

* IF load, 2 pF between the outputs
XCL outp outn cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-3
set probes = ( v(clk) v(xmix.ph1) v(xmix.ph1b) v(xmix.ph2) v(xmix.ph2b) i(v.xmix.vamp1) i(v.xmix.vamp1b) i(v.xmix.vamp2) i(v.xmix.vamp2b) v(xmix.cross1) v(xmix.cross2) v(xmix.cross3) v(xmix.cross4) v(xmix.cross5) v(xmix.cross6) v(xmix.cross7) v(xmix.cross8) v(xmix.cross9) v(xmix.cross10) v(xmix.cross11) v(xmix.cross12) v(xmix.cross13) v(xmix.cross14) v(xmix.cross15) )
save $probes
tran 0.05n $&tstop uic
wrdata phase_timing.txt $probes
rusage all
.endc
.end
