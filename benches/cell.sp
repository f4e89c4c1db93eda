chequer mixer cell: sampling time constant of a drawn cell over the input range
.param level=0.6 step=10m

Vdd vdd 0 {vdd}

* phase 1 held on, phase 2 off, every cell straight
Vph1 ph1 0 {vdd}
Vph1b ph1b 0 0
Vph2 ph2 0 0
Vph2b ph2b 0 {vdd}
Vcross cross 0 0
Vvcm vcm 0 {level}

* The 200 ohm source feeds the fifteen signal cells of the extracted array at once, which is a
* 3 kohm share a cell, and the drawn input lines and plates load it as they do in the IP.
Vip srcp 0 pwl(0 {level} 2n {level} 2.01n {level+step/2})
Vin srcn 0 pwl(0 {level} 2n {level} 2.01n {level-step/2})
Rsp srcp inp 200
Rsn srcn inn 200

* outputs held at the level as the IF load would hold them
Vop outp 0 {level}
Von outn 0 {level}

Xar inp inn outp outn ph1 ph1b ph2 ph2b
+ cross cross cross cross cross cross cross cross
+ cross cross cross cross cross cross cross rep vcm vdd 0 array

.control
set num_threads=1
option klu
save v(xar.x1_top) v(xar.x1_bot)
let worst = 0
foreach value 0.4 0.5 0.6 0.7 0.8
  alterparam level = $value
  reset
  tran 20p 20n
  let plate = v(xar.x1_top) - v(xar.x1_bot)
  meas tran final find plate at=19.9n
  let target = final * (1 - exp(-1))
  meas tran crossed when plate=target rise=1
  let tau = (crossed - 2.005e-9) * 1e9
  echo "tau_ns_at_$value = $&tau"
  if tau > worst
    let worst = tau
  end
end
echo "tau_sample_ns = $&worst"
rusage all
.endc
.end
