chequer mixer core: conversion gain and compression, trim at 0, comparator off, no logic
.include spice/array.spice
.include spice/trimdac.spice
.include spice/mixer.spice

.param period=10n t0=5n amplitude=50m phase=0.3
.param cycles=214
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
* The XSPICE source makes ngspice cut trtol to 1. With PWL sources and its own trtol the 400 mV
* record stopped on 'timestep too small' at vcm.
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
+ vdd_sw vdd_clk vdd_dig vdd_cmp 0 mixer

* IF load, 2 pF between the outputs
XCL outp outn cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-3 chgtol=1e-13 abstol=1e-10 klu
save v(outp) v(outn) v(xmix.ph1)
tran 0.5n $&tstop uic
wrdata core_small.txt v(outp) v(outn) v(xmix.ph1)
echo "amplitude_small = 0.05"
alterparam amplitude=400m
reset
* reset drops the options, and the 400 mV record ran on SPARSE without this line
option reltol=1e-3 chgtol=1e-13 abstol=1e-10 klu
tran 0.5n $&tstop uic
wrdata core_large.txt v(outp) v(outn) v(xmix.ph1)
.endc
.end
