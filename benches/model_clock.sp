chequer mixer model: conducting widths of the two phases, and the charge that the array gives a cycle
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param period=10n t0=5n vd=0

Vdd vdd 0 {vdd}
Vvcm vcm 0 {vcm}

* clock with real edges through the driver's impedance
Vck clk_src 0 pulse(0 {vdd} {t0-50p} 100p 100p {period/2-100p} {period})
Rck clk_src clk 50

* odd cells crossed, even cells straight; quiet input through the 200 ohm source
Vcrossa crossa 0 {vdd}
Vcrossb crossb 0 0
Vsrc src 0 {vcm}
Rsp src inp 200
Rsn src inn 200

* outputs held at the common mode, so each share gives the array's own charge
Vop outp 0 {vcm+vd/2}
Von outn 0 {vcm-vd/2}

XCG clk rep ph1 ph1b ph2 ph2b strobe clkd vdd 0 clockgen
Xar inp inn outp outn ph1 ph1b ph2 ph2b
+ crossa crossb crossa crossb crossa crossb crossa crossb
+ crossa crossb crossa crossb crossa crossb crossa rep vcm vdd 0 array

* line estimates between the clock generator and the array, as in the IP
XW1 ph1 0 cparasitic c=30f
XW2 ph1b 0 cparasitic c=30f
XW3 ph2 0 cparasitic c=30f
XW3B ph2b 0 cparasitic c=30f
XW4 rep 0 cparasitic c=20f

.control
set num_threads=1
option klu
save v(ph1) v(xar.rep2) v(vdd) i(vop) i(von)
tran 20p 48n
meas tran supply find v(vdd) at=1n
let half = supply / 2

* widths above half supply, from the first rise after 25 ns
meas tran sample_on when v(ph1)=$&half rise=1 td=25n
let from_on = sample_on
meas tran sample_off when v(ph1)=$&half fall=1 td=$&from_on
meas tran share_on when v(xar.rep2)=$&half rise=1 td=25n
let from_share = share_on
meas tran share_off when v(xar.rep2)=$&half fall=1 td=$&from_share
let t_sample = sample_off - sample_on
let t_share = share_off - share_on
echo "t_sample_s = $&t_sample"
echo "t_share_s = $&t_share"

* charge into outp against outn over one whole cycle, from the middle of a phase 2
meas tran qp_zero integ i(vop) from=37.5n to=47.5n
meas tran qn_zero integ i(von) from=37.5n to=47.5n
let array_charge = (qp_zero - qn_zero) / 2
echo "array_charge_c = $&array_charge"
rusage all
.endc
.end
