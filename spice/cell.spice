* cell: one multiplier cell, straight or crossed share onto the output
.subckt cell inp inn outp outn ph1 ph1b ph2 ph2b cross rep vdd vss

* unit capacitor, top plate first
XC top bot cap_cmim w=10u l=10u

* sampling switches (phase 1)
* 2.6 kohm at 0.6 V, slow_cold: with the drawn plates and a cell's share of the 200 ohm source
* the time constant is 2.3 ns in the extracted array (4 / 13 um gave 2.45 ns with 21 fF plates)
* Magic extracts every finger as a device, so most devices are one finger. The sampling PMOS
* has two, with the plate on the middle stripe: half the plate diffusion and a cell 6.5 um lower.
XNS1 inp ph1 top vss sg13_lv_nmos w=4.4u l=0.3u
XPS1 inp ph1b top vdd sg13_lv_pmos w=14.4u l=0.2u ng=2
XNS2 inn ph1 bot vss sg13_lv_nmos w=4.4u l=0.3u
XPS2 inn ph1b bot vdd sg13_lv_pmos w=14.4u l=0.2u ng=2
* half-width dummies on the capacitor side
XNDS1 top ph1b top vss sg13_lv_nmos w=2.2u l=0.3u
XPDS1 top ph1 top vdd sg13_lv_pmos w=7.2u l=0.2u
XNDS2 bot ph1b bot vss sg13_lv_nmos w=2.2u l=0.3u
XPDS2 bot ph1 bot vdd sg13_lv_pmos w=7.2u l=0.2u

* phase-2 gating, one NAND2 and inverter a polarity
* crossb: minimum inverter, it moves only in phase 1
XNI crossb cross vss vss sg13_lv_nmos w=0.5u l=0.13u
XPI crossb cross vdd vdd sg13_lv_pmos w=0.75u l=0.13u
* straight: rep_b low while ph2 and not cross; rep_b drives the PMOS gates (about 35 fF)
XNA1 rep_b ph2 na1 vss sg13_lv_nmos w=2u l=0.13u
XNA2 na1 crossb vss vss sg13_lv_nmos w=2u l=0.13u
XPA1 rep_b ph2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XPA2 rep_b crossb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
* rep drives the NMOS gates (about 15 fF), and the replica line in the dummy cell
XNB rep rep_b vss vss sg13_lv_nmos w=0.8u l=0.13u
XPB rep rep_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u
* crossed
XNC1 crs_b ph2 nc1 vss sg13_lv_nmos w=2u l=0.13u
XNC2 nc1 cross vss vss sg13_lv_nmos w=2u l=0.13u
XPC1 crs_b ph2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XPC2 crs_b cross vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XND crs crs_b vss vss sg13_lv_nmos w=0.8u l=0.13u
XPD crs crs_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u

* straight share (phase 2)
* 1.6 ns into Ci at 0.6 V, slow_cold, so sharing is 94% complete: the trim step scales with the
* incompleteness of sampling and sharing (2.3 um PMOS gave a 2.43 mV trim LSB at slow_cold)
XNT1 top rep outp vss sg13_lv_nmos w=1.5u l=0.3u
XPT1 top rep_b outp vdd sg13_lv_pmos w=6u l=0.2u
XNT2 bot rep outn vss sg13_lv_nmos w=1.5u l=0.3u
XPT2 bot rep_b outn vdd sg13_lv_pmos w=6u l=0.2u
* crossed share (phase 2)
XNX1 top crs outn vss sg13_lv_nmos w=1.5u l=0.3u
XPX1 top crs_b outn vdd sg13_lv_pmos w=6u l=0.2u
XNX2 bot crs outp vss sg13_lv_nmos w=1.5u l=0.3u
XPX2 bot crs_b outp vdd sg13_lv_pmos w=6u l=0.2u

* half-width dummies on the plate side of the share switches
* one pair a plate serves both polarities, because exactly one share switch of a plate opens each phase 2
XNDP1 top ph2b top vss sg13_lv_nmos w=0.75u l=0.3u
XPDP1 top ph2 top vdd sg13_lv_pmos w=3u l=0.2u
XNDP2 bot ph2b bot vss sg13_lv_nmos w=0.75u l=0.3u
XPDP2 bot ph2 bot vdd sg13_lv_pmos w=3u l=0.2u
.ends cell
