chequer mixer hold: on-resistance of the input hold pair

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Xhold_level hold_in vdd vdd 0 sg13g2_buf_1

* 100 uA into one side and out of the other, as a differential error would flow
Ip 0 inp dc 0 pwl(0 0 1n 0 2n 100u)
In inn 0 dc 0 pwl(0 0 1n 0 2n 100u)
Xdut inp inn vcm hold_in vdd 0 hold

.control
set num_threads=1
tran 10p 10n
meas tran vp find v(inp) at=9n
meas tran vn find v(inn) at=9n
let resistance = (vp - vn) / 2 / 100u
echo "hold_resistance_ohm = $&resistance"
.endc
.end
