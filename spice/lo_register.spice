* lo_register: LO code capture on clk, then latches open in phase 1
.subckt lo_register lo3 lo2 lo1 lo0 clkd ph1 code3 code2 code1 code0 vdd vss

* capture on the rising clk edge
XF3 q3 clkd lo3 vdd vdd vss sg13g2_dfrbpq_1
XF2 q2 clkd lo2 vdd vdd vss sg13g2_dfrbpq_1
XF1 q1 clkd lo1 vdd vdd vss sg13g2_dfrbpq_1
XF0 q0 clkd lo0 vdd vdd vss sg13g2_dfrbpq_1

* pass in phase 1 only, so cross bits never move while phase 2 shares
XL3 code3 q3 ph1 vdd vss sg13g2_dlhq_1
XL2 code2 q2 ph1 vdd vss sg13g2_dlhq_1
XL1 code1 q1 ph1 vdd vss sg13g2_dlhq_1
XL0 code0 q0 ph1 vdd vss sg13g2_dlhq_1
.ends lo_register
