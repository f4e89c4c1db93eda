* clockgen: two-phase non-overlapping clocks with tapered drivers
.subckt clockgen clk rep ph1 ph1b ph2 ph2b strobe clkd vdd vss

* input buffer
XNI1 clkn clk vss vss sg13_lv_nmos w=0.74u l=0.13u
XPI1 clkn clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNI2 clkd clkn vss vss sg13_lv_nmos w=1.5u l=0.13u
XPI2 clkd clkn vdd vdd sg13_lv_pmos w=2.2u l=0.13u

* cross-coupled NAND pair
* phase 1 waits for the replica gate of the dummy cell to fall, so the gap holds at the cell switches
XNR repn rep vss vss sg13_lv_nmos w=0.5u l=0.13u
XPR repn rep vdd vdd sg13_lv_pmos w=0.75u l=0.13u
XNA1 x1 clkd na1 vss sg13_lv_nmos w=2u l=0.13u
XNA2 na1 repn vss vss sg13_lv_nmos w=2u l=0.13u
XPA1 x1 clkd vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XPA2 x1 repn vdd vdd sg13_lv_pmos w=1.6u l=0.13u
* phase 2 waits for the ph1b line to rise
XNB1 x2 clkn nb1 vss sg13_lv_nmos w=1u l=0.13u
XNB2 nb1 ph1bd vss vss sg13_lv_nmos w=1u l=0.13u
XPB1 x2 clkn vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XPB2 x2 ph1bd vdd vdd sg13_lv_pmos w=0.8u l=0.13u

* gap delay, two minimum inverters with long channels
XNG1 ph1bm ph1b vss vss sg13_lv_nmos w=0.5u l=0.13u
XPG1 ph1bm ph1b vdd vdd sg13_lv_pmos w=0.75u l=0.13u
XNG2 ph1bd ph1bm vss vss sg13_lv_nmos w=0.5u l=0.13u
XPG2 ph1bd ph1bm vdd vdd sg13_lv_pmos w=0.75u l=0.13u

* ph1 driver, taper of four into about 1 pF of sampling gates
XN11 y1 x1 vss vss sg13_lv_nmos w=1.5u l=0.13u
XP11 y1 x1 vdd vdd sg13_lv_pmos w=3u l=0.13u
XN12 y2 y1 vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XP12 y2 y1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
XN13 ph1 y2 vss vss sg13_lv_nmos w=24u l=0.13u ng=12
XP13 ph1 y2 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24
* ph1b driver, into about 1.2 pF (a 3 um first stage gave 175 ps edges at typ)
XN14 w1 x1 vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XP14 w1 x1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
XN15 ph1b w1 vss vss sg13_lv_nmos w=24u l=0.13u ng=12
XP15 ph1b w1 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24
* strobe, low in phase 1, rises as phase 1 ends
XN16 strobe y1 vss vss sg13_lv_nmos w=1u l=0.13u
XP16 strobe y1 vdd vdd sg13_lv_pmos w=2u l=0.13u

* ph2 driver, into about 0.6 pF of gating inputs and dummy gates (8 um gave 195 ps at slow_cold)
XN21 y3 x2 vss vss sg13_lv_nmos w=1u l=0.13u
XP21 y3 x2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XN22 y4 y3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XP22 y4 y3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XN23 ph2 y4 vss vss sg13_lv_nmos w=16u l=0.13u ng=8
XP23 ph2 y4 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16
* ph2b driver, into about 0.2 pF of dummy gates
XN24 w2 x2 vss vss sg13_lv_nmos w=1.5u l=0.13u
XP24 w2 x2 vdd vdd sg13_lv_pmos w=3u l=0.13u
XN25 ph2b w2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XP25 ph2b w2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
.ends clockgen
