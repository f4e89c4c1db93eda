* clockgen: two-phase non-overlapping clocks with tapered drivers
.subckt clockgen clk rep ph1 ph1b ph2 ph2b strobe clkd vdd vss

* input buffer
XNI1 clkn clk vss vss sg13_lv_nmos w=0.74u l=0.13u
XPI1 clkn clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XNI2 clkd clkn vss vss sg13_lv_nmos w=1.5u l=0.13u
XPI2 clkd clkn vdd vdd sg13_lv_pmos w=2.2u l=0.13u

* replica sense
* The dummy cell's rep falls about 150 ps after the signal cells' lines at slow_cold (35 fF of wire
* on the cell's 0.8 um inverter), so repn is skewed high to switch early on that slow edge
* (0.5 / 0.75 um took 154 ps, 0.3 / 3 um 126 ps).
XNR repn rep vss vss sg13_lv_nmos w=0.3u l=0.13u
XPR repn rep vdd vdd sg13_lv_pmos w=3u l=0.13u

* cross-coupled NAND pair
* phase 1 waits for the replica gate of the dummy cell to fall, so the gap holds at the cell switches
* the late input of each NAND sits next to its output
* NAND A: 2 um stacks into 22 um of gates took 134 ps at slow_cold, 6 um stacks into the 48 um of w1 90 ps
XNA1 x1 repn na1 vss sg13_lv_nmos w=6u l=0.13u ng=3
XNA2 na1 clkd vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XPA1 x1 clkd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XPA2 x1 repn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* phase 2 waits for the ph1b line to rise
* NAND B: 1 um stacks into 7.5 um of gates took 99 ps at slow_cold, 2 um stacks into 10.5 um 85 ps;
* 3 um stacks drive the 15 um of the drivers for the drawn lines
XNB1 x2 ph1bd nb1 vss sg13_lv_nmos w=3u l=0.13u
XNB2 nb1 clkn vss vss sg13_lv_nmos w=3u l=0.13u
XPB1 x2 clkn vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XPB2 x2 ph1bd vdd vdd sg13_lv_pmos w=2.4u l=0.13u

* gap delay, two inverters
* ph1 falls one stage after ph1b rises, and these two stages hold phase 2 until ph1 is down
* (minimum inverters left the largest gap at 0.566 ns at slow_cold on the drawn lines, 1 / 1.5 um 0.531 ns)
XNG1 ph1bm ph1b vss vss sg13_lv_nmos w=1u l=0.13u
XPG1 ph1bm ph1b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XNG2 ph1bd ph1bm vss vss sg13_lv_nmos w=1u l=0.13u
XPG2 ph1bd ph1bm vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* phase-1 drivers
* w1 feeds ph1b, the ph1 taper and the strobe, so the path from rep to ph1b has four stages
XN14 w1 x1 vss vss sg13_lv_nmos w=16u l=0.13u ng=4
XP14 w1 x1 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8
* ph1b, into about 1.2 pF of PMOS gates and 1.7 pF with 1.5 times the switches
* (36 / 72 um gave 150 ps with the larger switches at slow_cold, 48 / 96 um gives 118 ps)
XN15 ph1b w1 vss vss sg13_lv_nmos w=48u l=0.13u ng=24
XP15 ph1b w1 vdd vdd sg13_lv_pmos w=96u l=0.13u ng=48
* ph1, into about 1 pF (24 / 48 um gave 122 ps at slow_cold, 32 / 64 um 124 ps with 1.5 times the switches)
XN12 y2 w1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XP12 y2 w1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XN13 ph1 y2 vss vss sg13_lv_nmos w=32u l=0.13u ng=16
XP13 ph1 y2 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=32
* strobe, low in phase 1, rises as phase 1 ends
XN16 strobe w1 vss vss sg13_lv_nmos w=1u l=0.13u
XP16 strobe w1 vdd vdd sg13_lv_pmos w=2u l=0.13u

* ph2 driver, into the gating inputs and dummy gates and 322 fF of drawn wiring
* (24 / 48 um gave 156 ps at slow_cold on the drawn lines)
XN21 y3 x2 vss vss sg13_lv_nmos w=2u l=0.13u
XP21 y3 x2 vdd vdd sg13_lv_pmos w=4u l=0.13u
XN22 y4 y3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XP22 y4 y3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
XN23 ph2 y4 vss vss sg13_lv_nmos w=32u l=0.13u ng=16
XP23 ph2 y4 vdd vdd sg13_lv_pmos w=64u l=0.13u ng=32
* ph2b driver, into the dummy gates and 158 fF of drawn wiring (9 / 18 um gave 176 ps at slow_cold
* on the drawn lines)
XN24 w2 x2 vss vss sg13_lv_nmos w=3u l=0.13u
XP24 w2 x2 vdd vdd sg13_lv_pmos w=6u l=0.13u
XN25 ph2b w2 vss vss sg13_lv_nmos w=14u l=0.13u ng=4
XP25 ph2b w2 vdd vdd sg13_lv_pmos w=28u l=0.13u ng=8
.ends clockgen
