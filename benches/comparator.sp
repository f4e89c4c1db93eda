comparator bench: offset after auto-zero, preamp gain and settling, reset leakage, power

* run settings, changed between runs by alterparam
.param incm=0.6 naz=3 vres=0 vtrk0=0 tsw=0 tpd=1 dstep=2m vjump=6m
.param jfirst=6

* supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vcm vcmsrc 0 {vcm}
Rcm vcmsrc vcmin 2k

* clocks through kit buffers, 100 ps edges
* strobe is a buffered ph1b: it falls 50 ps after ph1 rises and rises 50 ps after ph1 falls.
Vph1 ph1src 0 PULSE(0 {vdd} 0.1n 0.1n 0.1n 4.6n 10n)
Vstrobe strobesrc 0 PULSE(0 {vdd} 4.85n 0.1n 0.1n 5.2n 10n)
Xph1 ph1 ph1src vddd 0 sg13g2_buf_4
Xstrobe strobe strobesrc vddd 0 sg13g2_buf_4

* static controls through kit buffers, timed as in the IP: the clk edge comes 0.8 ns before ph1
* rises, and mixcal's outputs move 0.18 ns after it, so az falls while the strobe is still high
Vaz azsrc 0 PWL(0 {vdd} {naz*10n-0.67n} {vdd} {naz*10n-0.57n} 0)
Vsense sensesrc 0 PWL(0 0 {naz*10n+9.33n} 0 {naz*10n+9.43n} {vdd})
Vpd pdsrc 0 PWL(0 0 {tpd} 0 {tpd+0.1n} {vdd})
Xaz az azsrc vddd 0 sg13g2_buf_1
Xsense sense sensesrc vddd 0 sg13g2_buf_1
Xpd pd pdsrc vddd 0 sg13g2_buf_1

* array output model
* The source connects in phase 2 only, through 250 ohm a side (1 ns on the 2 pF), and the
* outputs are held on their own capacitance in phase 1, as at the array.
Vph2 ph2 0 PULSE(1 0 0 0.1n 0.1n 5.2n 10n)
.model array_switch sw vt=0.5 vh=0.05 ron=1 roff=1e12
Bsrcp srcp 0 V={incm} + 0.5*((time < {tsw}) ? {vres} : (v(track) - {vjump}*v(mask)))
Bsrcn srcn 0 V={incm} - 0.5*((time < {tsw}) ? {vres} : (v(track) - {vjump}*v(mask)))
Sarrp srcp swp ph2 0 array_switch
Sarrn srcn swn ph2 0 array_switch
Rarrp swp outp 250
Rarrn swn outn 250
XCload outp outn cap_cmim w=36u l=37u
Xgndp outp 0 cparasitic c=140f
Xgndn outn 0 cparasitic c=140f

* bisection over strobes
* Judged cycles alternate with cycles held vjump lower, so every judged value follows a phase-2
* step of +vjump. After each judged strobe the track moves against cmp by dstep / 2^k, late in
* phase 2 so that a slow decision at slow_cold has settled.
Vmask mask 0 PULSE(0 1 {jfirst*10n-14.9n} 0.1n 0.1n 6.5n 20n)
Vupdate update 0 PULSE(0 1 {jfirst*10n+7.6n} 0.1n 0.1n 0.9n 20n)
Ctrack track 0 1p
Rtrack track trackinit 1e12
Vtrack trackinit 0 {vtrk0}
Btrack 0 track I={1p*dstep/1n}*pow(0.5, floor((time - {jfirst*10n})/20n))*v(update)*((v(cmp) > {0.5*vdd}) ? -1 : 1)

* device under test and its output load
X1 outp outn vcmin ph1 strobe sense az pd cmp vdda 0 comparator
Xload cmpload cmp vddd 0 sg13g2_inv_1

.control
set num_threads=1
option method=gear reltol=1e-4
* offset after a short auto-zero, then power on and powered down
alterparam tpd=240.3n
alterparam jfirst=6
reset
save v(track) v(cmp) i(vdda) v(vdda)
tran 50p 270n
meas tran track_a find v(track) at=235n
meas tran supply_v find v(vdda) at=1n
meas tran ion avg i(vdda) from=200n to=220n
meas tran ipd avg i(vdda) from=255n to=270n
let offset_a = 1000*track_a
let offset_mag = abs(offset_a)
let power_on = -1e6*ion*supply_v
let power_pd = abs(1e6*ipd*supply_v)
echo "cmp_offset_signed_mv = $&offset_a"
echo "cmp_offset_mv = $&offset_mag"
echo "power_on_uw = $&power_on"
echo "power_pd_uw = $&power_pd"
set offset_first = $&offset_a

* offset after 20 cycles of reset with 10 mV on the outputs
alterparam tpd=1
alterparam naz=20
alterparam vres=10m
alterparam tsw=200n
alterparam jfirst=23
reset
save v(track) v(cmp)
tran 50p 402n
meas tran track_b find v(track) at=400n
let offset_b = 1000*track_b
let leak = abs(offset_b - $offset_first)
echo "cmp_offset_long_reset_mv = $&offset_b"
echo "az_leak_error_mv = $&leak"

* preamp gain, settling and headroom at both ends of the input range
* The held input steps from -2 mV to +2 mV in phase 2 of cycle 4, and the track never moves.
* The preamp starts every phase 1 from its shorted inputs. Each stage is timed from the 63 % point
* of the one before, which overstates an equal-pole stage by 15 %.
alterparam naz=2
alterparam vres=-2m
alterparam vtrk0=2m
alterparam tsw=45.5n
alterparam jfirst=100
set gain_keep = 1e6
set tau_keep = 0
foreach tag 5 7
  alterparam incm=0.$tag
  reset
  save v(vdda) v(outp) v(outn) v(x1.senseon) v(x1.gp) v(x1.gn) v(x1.o1p) v(x1.o1n) v(x1.o2p) v(x1.o2n)
  save @n.x1.xm1a.nsg13_lv_nmos[vds] @n.x1.xm1a.nsg13_lv_nmos[vdss]
  save @n.x1.xm1b.nsg13_lv_nmos[vds] @n.x1.xm1b.nsg13_lv_nmos[vdss]
  save @n.x1.xm2a.nsg13_lv_nmos[vds] @n.x1.xm2a.nsg13_lv_nmos[vdss]
  save @n.x1.xm2b.nsg13_lv_nmos[vds] @n.x1.xm2b.nsg13_lv_nmos[vdss]
  save @n.x1.xmtail1.nsg13_lv_nmos[ids] @n.x1.xmtail2.nsg13_lv_nmos[ids]
  tran 50p 56n
  meas tran supply_v find v(vdda) at=1n
  let input = v(outp) - v(outn)
  let stage1 = v(x1.o1p) - v(x1.o1n)
  let stage2 = v(x1.o2p) - v(x1.o2n)
  meas tran in_a find input at=44.7n
  meas tran in_b find input at=54.7n
  meas tran s1_a find stage1 at=44.7n
  meas tran s1_b find stage1 at=54.7n
  meas tran s2_a find stage2 at=44.7n
  meas tran s2_b find stage2 at=54.7n
  let gain1 = (s1_b - s1_a)/(in_b - in_a)
  let gain2 = (s2_b - s2_a)/(s1_b - s1_a)
  let gain = gain1*gain2
  let half = 0.5*supply_v
  meas tran t_close when v(x1.senseon)=$&half rise=1 td=50n
  let gate = v(x1.gp) - v(x1.gn)
  meas tran g_b find gate at=54.7n
  meas tran g_c find gate at=$&t_close
  meas tran s1_c find stage1 at=$&t_close
  meas tran s2_c find stage2 at=$&t_close
  let level0 = g_c + 0.632*(g_b - g_c)
  let level1 = s1_c + 0.632*(s1_b - s1_c)
  let level2 = s2_c + 0.632*(s2_b - s2_c)
  meas tran t0 when gate=$&level0 cross=1 td=50n
  meas tran t1 when stage1=$&level1 cross=1 td=50n
  meas tran t2 when stage2=$&level2 cross=1 td=50n
  let tau0 = 1e9*(t0 - t_close)
  let tau1 = 1e9*(t1 - t0)
  let tau2 = 1e9*(t2 - t1)
  let tau = tau1 gt tau2 ? tau1 : tau2
  let head1a = @n.x1.xm1a.nsg13_lv_nmos[vds] - @n.x1.xm1a.nsg13_lv_nmos[vdss]
  let head1b = @n.x1.xm1b.nsg13_lv_nmos[vds] - @n.x1.xm1b.nsg13_lv_nmos[vdss]
  let head2a = @n.x1.xm2a.nsg13_lv_nmos[vds] - @n.x1.xm2a.nsg13_lv_nmos[vdss]
  let head2b = @n.x1.xm2b.nsg13_lv_nmos[vds] - @n.x1.xm2b.nsg13_lv_nmos[vdss]
  let tail1 = 1e6*@n.x1.xmtail1.nsg13_lv_nmos[ids]
  let tail2 = 1e6*@n.x1.xmtail2.nsg13_lv_nmos[ids]
  let cm1 = 0.5*(v(x1.o1p) + v(x1.o1n))
  let cm2 = 0.5*(v(x1.o2p) + v(x1.o2n))
  meas tran h1a find head1a at=54.7n
  meas tran h1b find head1b at=54.7n
  meas tran h2a find head2a at=54.7n
  meas tran h2b find head2b at=54.7n
  meas tran i1 find tail1 at=54.7n
  meas tran i2 find tail2 at=54.7n
  meas tran c1 find cm1 at=54.7n
  meas tran c2 find cm2 at=54.7n
  let head1 = 1000*(h1a lt h1b ? h1a : h1b)
  let head2 = 1000*(h2a lt h2b ? h2a : h2b)
  echo "preamp_gain1_cm0p$tag = $&gain1"
  echo "preamp_gain2_cm0p$tag = $&gain2"
  echo "preamp_gain_cm0p$tag = $&gain"
  echo "sense_tau_ns_cm0p$tag = $&tau0"
  echo "preamp_tau1_ns_cm0p$tag = $&tau1"
  echo "preamp_tau2_ns_cm0p$tag = $&tau2"
  echo "tail1_ua_cm0p$tag = $&i1"
  echo "tail2_ua_cm0p$tag = $&i2"
  echo "stage1_cm_v_cm0p$tag = $&c1"
  echo "stage2_cm_v_cm0p$tag = $&c2"
  echo "headroom1_mv_cm0p$tag = $&head1"
  echo "headroom2_mv_cm0p$tag = $&head2"
  let gain_worst = gain lt $gain_keep ? gain : $gain_keep
  let tau_worst = tau gt $tau_keep ? tau : $tau_keep
  set gain_keep = $&gain_worst
  set tau_keep = $&tau_worst
end
echo "preamp_gain = $gain_keep"
echo "preamp_tau_ns = $tau_keep"
.endc
.end
