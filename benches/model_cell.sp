chequer mixer model: sampling and sharing time constants of the drawn cells
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* settings of the runs, changed by alterparam
.param step=10m
.param p1a=1 p1b=1 t1=10n p2a=0 p2b=0 t2=10.25n
.param p1c=1 t1b=100n p2c=0 t2b=100n
.param sa=0 sb=0 vd=0 rout=10 ca=0

Vdd vdd 0 {vdd}
Vvcm vcm 0 {vcm}

* phases from ideal sources with 50 ps edges; each line moves at most twice, at t1 and t1b or t2 and t2b
Vph1 ph1 0 pwl(0 {vdd*p1a} {t1} {vdd*p1a} {t1+50p} {vdd*p1b} {t1b} {vdd*p1b} {t1b+50p} {vdd*p1c})
Vph1b ph1b 0 pwl(0 {vdd*(1-p1a)} {t1} {vdd*(1-p1a)} {t1+50p} {vdd*(1-p1b)} {t1b} {vdd*(1-p1b)} {t1b+50p} {vdd*(1-p1c)})
Vph2 ph2 0 pwl(0 {vdd*p2a} {t2} {vdd*p2a} {t2+50p} {vdd*p2b} {t2b} {vdd*p2b} {t2b+50p} {vdd*p2c})
Vph2b ph2b 0 pwl(0 {vdd*(1-p2a)} {t2} {vdd*(1-p2a)} {t2+50p} {vdd*(1-p2b)} {t2b} {vdd*(1-p2b)} {t2b+50p} {vdd*(1-p2c)})

* odd cells on crossa, even cells straight
Vcrossa crossa 0 {vdd*ca}
Vcrossb crossb 0 0

* 200 ohm source a side, stepping from sa to sb at 2 ns
Vip srcp 0 pwl(0 {vcm+sa/2} 2n {vcm+sa/2} 2.01n {vcm+sb/2})
Vin srcn 0 pwl(0 {vcm-sa/2} 2n {vcm-sa/2} 2.01n {vcm-sb/2})
Rsp srcp inp 200
Rsn srcn inn 200

* outputs: the IF load with its line estimates, driven through rout
Vop opsrc 0 {vcm+vd/2}
Von onsrc 0 {vcm-vd/2}
Rop opsrc outp {rout}
Ron onsrc outn {rout}
XCL outp outn cap_cmim w=36.5u l=36.5u
XW5 outp 0 cparasitic c=15f
XW6 outn 0 cparasitic c=15f

* the input lines also carry the hold pair, off
Xhold inp inn vcm 0 vdd 0 hold
Xar inp inn outp outn ph1 ph1b ph2 ph2b
+ crossa crossb crossa crossb crossa crossb crossa crossb
+ crossa crossb crossa crossb crossa crossb crossa rep vcm vdd 0 array

.control
set num_threads=1
option klu
save v(xar.x1_top) v(xar.x1_bot) v(xar.x2_top) v(xar.x2_bot) v(outp) v(outn) i(vop) i(von)

* all cells together from the source, as the cell bench measures them
alterparam sb = 10m
reset
tran 20p 20n
let plate = v(xar.x1_top) - v(xar.x1_bot)
meas tran final_a find plate at=19.9n
let target_a = final_a * (1 - exp(-1))
meas tran crossed_a when plate=target_a rise=1
let tau_sample = crossed_a - 2.005e-9
echo "tau_sample_s = $&tau_sample"

* cell against cell: phase 2 leaves straight and crossed cells at opposite voltages
alterparam sb = 0
alterparam p1a = 0
alterparam p2a = 1
alterparam t2 = 10n
alterparam t1 = 10.25n
alterparam vd = 10m
alterparam ca = 1
reset
tran 20p 20n
let apart = (v(xar.x1_top) - v(xar.x1_bot)) - (v(xar.x2_top) - v(xar.x2_bot))
meas tran start_b find apart at=10.2n
let target_b = start_b * exp(-1)
meas tran crossed_b when apart=target_b td=10.25n cross=1
let tau_cells = crossed_b - 10.275e-9
echo "tau_cells_s = $&tau_cells"

* cells against the output: charged in phase 1, shared onto the IF load in phase 2
alterparam sa = 10m
alterparam sb = 10m
alterparam p1a = 1
alterparam p1b = 0
alterparam p2a = 0
alterparam p2b = 1
alterparam t1 = 10n
alterparam t2 = 10.25n
alterparam vd = 0
alterparam rout = 1g
alterparam ca = 0
reset
tran 20p 30n
let shared = v(outp) - v(outn)
meas tran final_c find shared at=29.9n
let target_c = final_c * (1 - exp(-1))
meas tran crossed_c when shared=target_c td=10.25n rise=1
let tau_share = crossed_c - 10.275e-9
echo "tau_share_s = $&tau_share"
echo "share_final_v = $&final_c"

* What the array resets a cycle, with both phases settled: phase 2 on the held outputs, phase 1
* on the quiet source, then phase 2 again, whose charge is that of the units and their plates.
* Runs at +vd and -vd cancel the switches' own charge.
alterparam sa = 0
alterparam sb = 0
alterparam p1a = 0
alterparam p1b = 1
alterparam p1c = 0
alterparam t1 = 10.25n
alterparam t1b = 20n
alterparam p2a = 1
alterparam p2b = 0
alterparam p2c = 1
alterparam t2 = 10n
alterparam t2b = 20.25n
alterparam rout = 10
alterparam vd = 20m
reset
tran 20p 30n
meas tran qp_plus integ i(vop) from=20n to=30n
meas tran qn_plus integ i(von) from=20n to=30n
set charge_plus = $&qp_plus
set charge_minus_side = $&qn_plus
alterparam vd = -20m
reset
tran 20p 30n
meas tran qp_minus integ i(vop) from=20n to=30n
meas tran qn_minus integ i(von) from=20n to=30n
let array_reset = -(($charge_plus - $charge_minus_side) - (qp_minus - qn_minus)) / 2 / 40e-3
echo "array_reset_f = $&array_reset"
rusage all
.endc
.end
