chequer mixer trimdac: LSB, code steps and range against the array
.include spice/array.spice
.include spice/trimdac.spice

.param period=10n t0=5n cycles=202
.csparam tstop={t0+cycles*period}

Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 50

* quiet input through the 200 ohm source, held by the hold pair
Vsrc src 0 {vcm}
Rsp src inp 200
Rsn src inn 200
Xhold_level hold_in vdd vdd 0 sg13g2_buf_1
Xho inp inn vcm hold_in vdd 0 hold

* clocks from the clock generator, fed back from the dummy cell
Vck clk_src 0 pulse(0 {vdd} {t0-50p} 100p 100p {period/2-100p} {period})
Rck clk_src clk 50
Xcg clk rep ph1 ph1b ph2 ph2b strobe clkd vdd 0 clockgen

* every cell straight, code 0
Xarray inp inn outp outn ph1 ph1b ph2 ph2b
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rep vcm vdd 0 array

* trim code sequence through driver cells
Atrim [sign_d mag3_d mag2_d mag1_d mag0_d] trim_source
.model trim_source d_source(input_file="$ROOT/benches/data/trim_codes.txt")
Abr [sign_d mag3_d mag2_d mag1_d mag0_d] [sign_a mag3_a mag2_a mag1_a mag0_a] trim_bridge
.model trim_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p)
XBS sign sign_a vdd 0 sg13g2_buf_1
XB3 mag3 mag3_a vdd 0 sg13g2_buf_1
XB2 mag2 mag2_a vdd 0 sg13g2_buf_1
XB1 mag1 mag1_a vdd 0 sg13g2_buf_1
XB0 mag0 mag0_a vdd 0 sg13g2_buf_1
Xtrim outp outn vcm ph1 ph1b ph2 sign mag3 mag2 mag1 mag0 vdd 0 trimdac

XCL outp outn cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-3 chgtol=1e-13 abstol=1e-10
save v(outp) v(outn) v(ph1)
tran 0.5n $&tstop uic
wrdata trimdac.txt v(outp) v(outn) v(ph1)
rusage time
.endc
.end
