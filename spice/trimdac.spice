* trimdac: 5-bit sign-magnitude capacitor trim from identical units
.subckt trimdac outp outn vcm ph1 ph1b ph2 sign mag3 mag2 mag1 mag0 vdd vss

* code latched while ph1 is high, so it moves only in phase 1
XLS sl sign ph1 vdd vss sg13g2_dlhq_1
XL0 m0 mag0 ph1 vdd vss sg13g2_dlhq_1
XL1 m1 mag1 ph1 vdd vss sg13g2_dlhq_1
XL2 m2 mag2 ph1 vdd vss sg13g2_dlhq_1
XL3 m3 mag3 ph1 vdd vss sg13g2_dlhq_1
XIS sln sl vdd vss sg13g2_inv_1

* phase-2 enables of a bit: straight when the sign is 0, crossed when it is 1
XGS0 st0_n ph2 m0 sln vdd vss sg13g2_nand3_1
XBS0 st0 st0_n vdd vss sg13g2_inv_1
XGC0 cr0_n ph2 m0 sl vdd vss sg13g2_nand3_1
XBC0 cr0 cr0_n vdd vss sg13g2_inv_1
XGS1 st1_n ph2 m1 sln vdd vss sg13g2_nand3_1
XBS1 st1 st1_n vdd vss sg13g2_inv_1
XGC1 cr1_n ph2 m1 sl vdd vss sg13g2_nand3_1
XBC1 cr1 cr1_n vdd vss sg13g2_inv_1
XGS2 st2_n ph2 m2 sln vdd vss sg13g2_nand3_1
XBS2 st2 st2_n vdd vss sg13g2_inv_1
XGC2 cr2_n ph2 m2 sl vdd vss sg13g2_nand3_1
XBC2 cr2 cr2_n vdd vss sg13g2_inv_1
XGS3 st3_n ph2 m3 sln vdd vss sg13g2_nand3_1
XBS3 st3 st3_n vdd vss sg13g2_inv_1
XGC3 cr3_n ph2 m3 sl vdd vss sg13g2_nand3_1
XBC3 cr3 cr3_n vdd vss sg13g2_inv_1

* Bit b has 2^b unit capacitors, each with its own finger of every switch (bits 2 and 3 have
* fewer top-plate PMOS fingers). The units of a bit are always in one state, so their plates are
* joined. Shared diffusions make the parasitics of a bit grow a little slower than its weight,
* so the units differ a little from bit to bit; the trim bench measures every step.
*
* In steady state the cells remove the trim charge only as far as they sample and share, about
* 88% at slow_cold and fully at typ and fast_hot. The top plate of every unit therefore recharges
* through minimum devices that settle about as far: about 1.8 ns into a unit at slow_cold through
* the PMOS, against 1.7 ns for a cell, and 0.35 ns at typ through the NMOS. With 0.8 um PMOS
* fingers the step was 1.80 mV at slow_cold against 1.50 mV at typ.

* bit 0, 1 unit
* units set from the staircase at typ so that the weights are binary once the compression of the
* output is fitted out (equal 1.9 um units gave a first step of 1.63 mV against a 1.50 mV LSB)
XC0_1 a0 b0 cap_cmim w=1.845u l=1.84u
* charge across vcm and vss in phase 1
XNA0 a0 ph1 vcm vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XPA0 a0 ph1b vcm vdd sg13_lv_pmos w=0.15u l=0.2u ng=1
XNB0 b0 ph1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* dump across the outputs in phase 2: 0.5 ns into a unit at slow_cold
XNS01 a0 st0 outp vss sg13_lv_nmos w=0.5u l=0.3u ng=1
XPS01 a0 st0_n outp vdd sg13_lv_pmos w=0.8u l=0.2u ng=1
XNS02 b0 st0 outn vss sg13_lv_nmos w=0.5u l=0.3u ng=1
XPS02 b0 st0_n outn vdd sg13_lv_pmos w=0.8u l=0.2u ng=1
XNX01 a0 cr0 outn vss sg13_lv_nmos w=0.5u l=0.3u ng=1
XPX01 a0 cr0_n outn vdd sg13_lv_pmos w=0.8u l=0.2u ng=1
XNX02 b0 cr0 outp vss sg13_lv_nmos w=0.5u l=0.3u ng=1
XPX02 b0 cr0_n outp vdd sg13_lv_pmos w=0.8u l=0.2u ng=1

* bit 1, 2 units
XC1_1 a1 b1 cap_cmim w=1.915u l=1.92u
XC1_2 a1 b1 cap_cmim w=1.915u l=1.92u
XNA1 a1 ph1 vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=2
XPA1 a1 ph1b vcm vdd sg13_lv_pmos w=0.3u l=0.2u ng=2
XNB1 b1 ph1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
XNS11 a1 st1 outp vss sg13_lv_nmos w=1u l=0.3u ng=2
XPS11 a1 st1_n outp vdd sg13_lv_pmos w=1.6u l=0.2u ng=2
XNS12 b1 st1 outn vss sg13_lv_nmos w=1u l=0.3u ng=2
XPS12 b1 st1_n outn vdd sg13_lv_pmos w=1.6u l=0.2u ng=2
XNX11 a1 cr1 outn vss sg13_lv_nmos w=1u l=0.3u ng=2
XPX11 a1 cr1_n outn vdd sg13_lv_pmos w=1.6u l=0.2u ng=2
XNX12 b1 cr1 outp vss sg13_lv_nmos w=1u l=0.3u ng=2
XPX12 b1 cr1_n outp vdd sg13_lv_pmos w=1.6u l=0.2u ng=2

* bit 2, 4 units
XC2_1 a2 b2 cap_cmim w=1.935u l=1.935u
XC2_2 a2 b2 cap_cmim w=1.935u l=1.935u
XC2_3 a2 b2 cap_cmim w=1.935u l=1.935u
XC2_4 a2 b2 cap_cmim w=1.935u l=1.935u
XNA2 a2 ph1 vcm vss sg13_lv_nmos w=0.6u l=0.13u ng=4
* three PMOS fingers for four units, because four recharged 1.2% further than bit 0 at slow_cold
XPA2 a2 ph1b vcm vdd sg13_lv_pmos w=0.45u l=0.2u ng=3
XNB2 b2 ph1 vss vss sg13_lv_nmos w=2u l=0.13u ng=4
XNS21 a2 st2 outp vss sg13_lv_nmos w=2u l=0.3u ng=4
XPS21 a2 st2_n outp vdd sg13_lv_pmos w=3.2u l=0.2u ng=4
XNS22 b2 st2 outn vss sg13_lv_nmos w=2u l=0.3u ng=4
XPS22 b2 st2_n outn vdd sg13_lv_pmos w=3.2u l=0.2u ng=4
XNX21 a2 cr2 outn vss sg13_lv_nmos w=2u l=0.3u ng=4
XPX21 a2 cr2_n outn vdd sg13_lv_pmos w=3.2u l=0.2u ng=4
XNX22 b2 cr2 outp vss sg13_lv_nmos w=2u l=0.3u ng=4
XPX22 b2 cr2_n outp vdd sg13_lv_pmos w=3.2u l=0.2u ng=4

* bit 3, 8 units
XC3_1 a3 b3 cap_cmim w=1.94u l=1.94u
XC3_2 a3 b3 cap_cmim w=1.94u l=1.94u
XC3_3 a3 b3 cap_cmim w=1.94u l=1.94u
XC3_4 a3 b3 cap_cmim w=1.94u l=1.94u
XC3_5 a3 b3 cap_cmim w=1.94u l=1.94u
XC3_6 a3 b3 cap_cmim w=1.94u l=1.94u
XC3_7 a3 b3 cap_cmim w=1.94u l=1.94u
XC3_8 a3 b3 cap_cmim w=1.94u l=1.94u
XNA3 a3 ph1 vcm vss sg13_lv_nmos w=1.2u l=0.13u ng=8
* five PMOS fingers for eight units: eight put bit 3 4.5% above bit 0 at slow_cold, six 1.0%
XPA3 a3 ph1b vcm vdd sg13_lv_pmos w=0.75u l=0.2u ng=5
XNB3 b3 ph1 vss vss sg13_lv_nmos w=4u l=0.13u ng=8
XNS31 a3 st3 outp vss sg13_lv_nmos w=4u l=0.3u ng=8
XPS31 a3 st3_n outp vdd sg13_lv_pmos w=6.4u l=0.2u ng=8
XNS32 b3 st3 outn vss sg13_lv_nmos w=4u l=0.3u ng=8
XPS32 b3 st3_n outn vdd sg13_lv_pmos w=6.4u l=0.2u ng=8
XNX31 a3 cr3 outn vss sg13_lv_nmos w=4u l=0.3u ng=8
XPX31 a3 cr3_n outn vdd sg13_lv_pmos w=6.4u l=0.2u ng=8
XNX32 b3 cr3 outp vss sg13_lv_nmos w=4u l=0.3u ng=8
XPX32 b3 cr3_n outp vdd sg13_lv_pmos w=6.4u l=0.2u ng=8

* enable lines along the unit row
XW0 st0 vss cparasitic c=5f
XW1 st1 vss cparasitic c=7f
XW2 st2 vss cparasitic c=11f
XW3 st3 vss cparasitic c=19f
XWC0 cr0 vss cparasitic c=5f
XWC1 cr1 vss cparasitic c=7f
XWC2 cr2 vss cparasitic c=11f
XWC3 cr3 vss cparasitic c=19f
.ends trimdac
