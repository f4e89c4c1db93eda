* comparator: offset sensing comparator, two-stage preamp with output offset storage, StrongARM and SR latch
.subckt comparator outp outn vcm ph1 strobe sense az pd cmp vdd vss

* control decode
* pd also stops the sense decode, whose 50 fF of switch gates would take 14 uW at 100 MHz
Xsense_nand senseb ph1 sense pdb vdd vss sg13g2_nand3_1
Xsense_inv senseon senseb vdd vss sg13g2_inv_1
Xaz_inv azb az vdd vss sg13g2_inv_1
Xpd_inv pdb pd vdd vss sg13g2_inv_1
* The latch stays in reset through az, so no kickback lands on the offset storage as it opens.
Xstrobe_nand strobeb strobe pdb azb vdd vss sg13g2_nand3_1
XMstrobe_n clock strobeb vss vss sg13_lv_nmos w=2u l=0.13u  $ 13 fF of latch gates and 10 fF of wire in 50 ps
XMstrobe_p clock strobeb vdd vdd sg13_lv_pmos w=3u l=0.13u
Xw_senseon senseon vss cparasitic c=10f
Xw_senseb senseb vss cparasitic c=10f
Xw_clock clock vss cparasitic c=10f

* sense pair
* At slow_cold the NMOS carries 0.5 V and the PMOS 0.7 V, each weak at the other end.
XMsense_np gp senseon outp vss sg13_lv_nmos w=8u l=0.13u  $ 0.5 V side, 14 uS/um at slow_cold
XMsense_pp gp senseb outp vdd sg13_lv_pmos w=8u l=0.13u  $ 15 uS/um at 0.6 V slow_cold
XMsense_nn gn senseon outn vss sg13_lv_nmos w=8u l=0.13u
XMsense_pn gn senseb outn vdd sg13_lv_pmos w=8u l=0.13u

* auto-zero pair to vcm
XMaz_np gp az vcm vss sg13_lv_nmos w=1u l=0.13u  $ az lasts cycles, 1 uS of off sense pair leaks against 30 kohm
XMaz_pp gp azb vcm vdd sg13_lv_pmos w=2u l=0.13u
XMaz_nn gn az vcm vss sg13_lv_nmos w=1u l=0.13u
XMaz_pn gn azb vcm vdd sg13_lv_pmos w=2u l=0.13u

* input short
* It shorts the preamp inputs whenever the sense pair is open, so also in every phase 2. Each
* phase 1 then starts from zero and the last value leaves no offset, only a gain error. The
* common mode stays where the last phase 1 left it, so no common-mode step disturbs phase 1.
XMshort_n gp senseb gn vss sg13_lv_nmos w=4u l=0.13u  $ 8 kohm into 50 fF differential at slow_cold
XMshort_p gp senseon gn vdd sg13_lv_pmos w=8u l=0.13u
Xw_gp gp vss cparasitic c=10f
Xw_gn gn vss cparasitic c=10f

* bias reference, 12 uA at typ
* Current is (vdd - vgs) / 69 kohm of rppd, so the load drops track vdd and cancel the sheet corner.
* The tap at 0.8 V resets the latch side of the offset storage, high for a fast latch at slow_cold.
XMbias_pd rtop pd vdd vdd sg13_lv_pmos w=2u l=0.13u  $ 30 mV at 12 uA
XRbias_top rtop vtap vss rppd w=0.5u l=59u  $ 31 kohm, tap 0.39 V under vdd
XRbias_bot vtap nbias vss rppd w=0.5u l=73u  $ 38 kohm, tap 0.49 V over vgs
* Mirror devices share a 4 um finger, because vth moves with finger width.
XMbias_ref nbias nbias vss vss sg13_lv_nmos w=8u l=1u ng=2  $ 1.6 uA/um, vgs 0.31 V, L for mirror gds
XMbias_off nbias pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* preamp stage 1, 12 uA a side
* L = 0.5 um has the lowest vth of the kit's lengths, so the pair holds 0.5 V input at slow_cold:
* 0.53 uA/um gives vgs 0.39 V there and leaves 0.11 V for the tail.
XM1a o1n gp tail1 vss sg13_lv_nmos w=16u l=0.5u  $ gm/ID 23 at typ, 35 at slow_cold
XM1b o1p gn tail1 vss sg13_lv_nmos w=16u l=0.5u
XMtail1 tail1 nbias vss vss sg13_lv_nmos w=16u l=1u ng=4  $ 2x mirror, 1.6 uA/um for a 0.15 V vdsat
XRload1a vdd o1n vss rppd w=1u l=80u  $ 21 kohm, 0.25 V drop, gain 4.9 at typ, lowers the stage 2 tail for headroom
XRload1b vdd o1p vss rppd w=1u l=80u

* preamp stage 2, 12 uA a side
* Its input sits near 1 V, so short devices keep the stage 1 load small.
XM2a o2n o1p tail2 vss sg13_lv_nmos w=6u l=0.2u  $ gm/ID 20, 15 fF of gate
XM2b o2p o1n tail2 vss sg13_lv_nmos w=6u l=0.2u
XMtail2 tail2 nbias vss vss sg13_lv_nmos w=16u l=1u ng=4
XRload2a vdd o2n vss rppd w=1u l=90u  $ 23 kohm, gain 4.1 against gds of L = 0.2 um
XRload2b vdd o2p vss rppd w=1u l=90u
Xw_o2p o2p vss cparasitic c=10f
Xw_o2n o2n vss cparasitic c=10f

* output offset storage
XCstore_p o2p lp cap_cmim w=14u l=14u  $ 296 fF against 50 fF of latch pair in the decision
XCstore_n o2n ln cap_cmim w=14u l=14u
XMreset_np lp az vtap vss sg13_lv_nmos w=0.5u l=0.13u
XMreset_pp lp azb vtap vdd sg13_lv_pmos w=1u l=0.13u
XMreset_nn ln az vtap vss sg13_lv_nmos w=0.5u l=0.13u
XMreset_pn ln azb vtap vdd sg13_lv_pmos w=1u l=0.13u

* StrongARM latch, resets while clock is low
XMlatch_tail ltail clock vss vss sg13_lv_nmos w=4u l=0.13u
* The StrongARM sets the offset left after auto-zero, so its pairs are sized for area.
XMlatch_ina da lp ltail vss sg13_lv_nmos w=16u l=0.3u ng=4  $ 1.8 mV vth sigma, high gm/ID refers the cross-coupled pairs down
XMlatch_inb db ln ltail vss sg13_lv_nmos w=16u l=0.3u ng=4
XMlatch_na xa xb da vss sg13_lv_nmos w=6u l=0.3u ng=2  $ 2.9 mV vth sigma, 2 nm of L mismatch is 0.7 % here
XMlatch_nb xb xa db vss sg13_lv_nmos w=6u l=0.3u ng=2
XMlatch_pa xa xb vdd vdd sg13_lv_pmos w=6u l=0.3u ng=2
XMlatch_pb xb xa vdd vdd sg13_lv_pmos w=6u l=0.3u ng=2
XMreset_xa xa clock vdd vdd sg13_lv_pmos w=1u l=0.13u
XMreset_xb xb clock vdd vdd sg13_lv_pmos w=1u l=0.13u
XMreset_da da clock vdd vdd sg13_lv_pmos w=1u l=0.13u
XMreset_db db clock vdd vdd sg13_lv_pmos w=1u l=0.13u

* SR latch
* Equal buffers keep the state of the SR latch off the latch outputs, which would otherwise
* load them unequally and give an offset that follows the last decision.
Xbuf_a ya xa vdd vss sg13g2_buf_1
Xbuf_b yb xb vdd vss sg13g2_buf_1
* az forces q low, so the SR latch starts defined
Xsr_q q ya qb vdd vdd vss sg13g2_nand3_1
Xsr_qb qb yb q azb vdd vss sg13g2_nand3_1
Xout_inv cmp qb vdd vss sg13g2_inv_1
.ends comparator
