chequer mixer cell: sampling time constant over the input range
.include spice/cell.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param level=0.6 step=10m

Vdd vdd 0 {vdd}

* phase 1 held on through kit drivers, phase 2 off
Vhi hi 0 {vdd}
Xph1 ph1 hi vdd 0 sg13g2_buf_4
Xph1b ph1b ph1 vdd 0 sg13g2_inv_4
Xph2b ph2b hi vdd 0 sg13g2_buf_1
Xph2 ph2 ph2b vdd 0 sg13g2_inv_1
Xcross cross 0 vdd 0 sg13g2_buf_1

* one cell's share of the 200 ohm source, which feeds fifteen cells: 15 x 200 ohm a side
Vip srcp 0 pwl(0 {level} 2n {level} 2.01n {level+step/2})
Vin srcn 0 pwl(0 {level} 2n {level} 2.01n {level-step/2})
Rsp srcp inp 3k
Rsn srcn inn 3k

* outputs held at the level as the array would hold them
Vop outp 0 {level}
Von outn 0 {level}

Xdut inp inn outp outn ph1 ph1b ph2 ph2b cross rep vdd 0 cell

.control
set num_threads=1
let worst = 0
foreach value 0.4 0.5 0.6 0.7 0.8
  alterparam level = $value
  reset
  tran 5p 20n
  let plate = v(xdut.top) - v(xdut.bot)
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
.endc
.end
