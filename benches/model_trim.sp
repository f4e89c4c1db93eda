chequer mixer model: trim charge a cycle of each magnitude bit and the trim units' load
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param sg=0 m3=0 m2=0 m1=0 m0=0 vd=0

Vdd vdd 0 {vdd}
Vvcm vcm 0 {vcm}

* phases with 100 ps edges: phase 2 first in each 10 ns, then phase 1
Vph2 ph2 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 4.9n 10n)
Vph1 ph1 0 pulse(0 {vdd} 5.4n 0.1n 0.1n 4.35n 10n)
Vph1b ph1b 0 pulse({vdd} 0 5.4n 0.1n 0.1n 4.35n 10n)

* code through kit buffers
Vsign sign_s 0 {vdd*sg}
Vm3 m3_s 0 {vdd*m3}
Vm2 m2_s 0 {vdd*m2}
Vm1 m1_s 0 {vdd*m1}
Vm0 m0_s 0 {vdd*m0}
XBS sign sign_s vdd 0 sg13g2_buf_1
XB3 mag3 m3_s vdd 0 sg13g2_buf_1
XB2 mag2 m2_s vdd 0 sg13g2_buf_1
XB1 mag1 m1_s vdd 0 sg13g2_buf_1
XB0 mag0 m0_s vdd 0 sg13g2_buf_1

* outputs held, so every unit gives up its whole charge
Vop outp 0 {vcm+vd/2}
Von outn 0 {vcm-vd/2}

Xtd outp outn vcm ph1 ph1b ph2 sign mag3 mag2 mag1 mag0 vdd 0 trimdac

.control
set num_threads=1
option klu
save i(vop) i(von)

* runs: code 0, +1, +2, +4, +8, -1, -2, -4, -8, and +15 with 20 mV across the outputs
compose signs values 0 0 0 0 0 1 1 1 1 0
compose bits values 0 1 2 4 8 1 2 4 8 15
compose across values 0 0 0 0 0 0 0 0 0 20m
let run = 0
while run < 10
  let sign_value = signs[run]
  let bit_value = bits[run]
  let across_value = across[run]
  let b3 = floor(bit_value / 8)
  let b2 = floor(bit_value / 4) - 2 * b3
  let b1 = floor(bit_value / 2) - 2 * floor(bit_value / 4)
  let b0 = bit_value - 2 * floor(bit_value / 2)
  alterparam sg = $&sign_value
  alterparam m3 = $&b3
  alterparam m2 = $&b2
  alterparam m1 = $&b1
  alterparam m0 = $&b0
  alterparam vd = $&across_value
  reset
  * 20 ps against 10 ps moved each charge by at most 0.23% and the model's figures by at most
  * 0.005 mV, for a third less CPU (runs/model_step.md)
  tran 20p 30.2n
  * charge into outp against outn over the last whole cycle
  meas tran qp integ i(vop) from=20.1n to=30.1n
  meas tran qn integ i(von) from=20.1n to=30.1n
  let charge = (qp - qn) / 2
  echo "trim_charge_$&run = $&charge"
  let run = run + 1
end
rusage all
.endc
.end
