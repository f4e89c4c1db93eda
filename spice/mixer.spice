* mixer: the chequer mixer macro, analog blocks and the buffers of its control inputs
.subckt mixer inp inn vcm outp outn clk lo3 lo2 lo1 lo0
+ hold az sense pd tsign tmag3 tmag2 tmag1 tmag0 cmp
+ vdd_sw vdd_clk vdd_dig vdd_cmp vss

* control inputs, each through a kit buffer
XBL3 lo3_b lo3 vdd_dig vss sg13g2_buf_1
XBL2 lo2_b lo2 vdd_dig vss sg13g2_buf_1
XBL1 lo1_b lo1 vdd_dig vss sg13g2_buf_1
XBL0 lo0_b lo0 vdd_dig vss sg13g2_buf_1
XBH hold_b hold vdd_dig vss sg13g2_buf_1
XBA az_b az vdd_dig vss sg13g2_buf_1
XBS sense_b sense vdd_dig vss sg13g2_buf_1
XBP pd_b pd vdd_dig vss sg13g2_buf_1
XBT tsign_b tsign vdd_dig vss sg13g2_buf_1
XBM3 tmag3_b tmag3 vdd_dig vss sg13g2_buf_1
XBM2 tmag2_b tmag2 vdd_dig vss sg13g2_buf_1
XBM1 tmag1_b tmag1 vdd_dig vss sg13g2_buf_1
XBM0 tmag0_b tmag0 vdd_dig vss sg13g2_buf_1

* clocks
XCG clk rep ph1 ph1b ph2 ph2b strobe clkd vdd_clk vss clockgen

* LO path
XLR lo3_b lo2_b lo1_b lo0_b clkd ph1 code3 code2 code1 code0 vdd_dig vss lo_register
XDE code3 code2 code1 code0
+ cross1 cross2 cross3 cross4 cross5 cross6 cross7 cross8
+ cross9 cross10 cross11 cross12 cross13 cross14 cross15 vdd_dig vss decoder

* signal path
XHO inp inn vcm hold_b vdd_sw vss hold
XAR inp inn outp outn ph1 ph1b ph2 ph2b
+ cross1 cross2 cross3 cross4 cross5 cross6 cross7 cross8
+ cross9 cross10 cross11 cross12 cross13 cross14 cross15 rep vcm vdd_sw vss array
XTD outp outn vcm ph1 ph1b ph2 tsign_b tmag3_b tmag2_b tmag1_b tmag0_b vdd_sw vss trimdac

* offset sensing
XCM outp outn vcm ph1 strobe sense_b az_b pd_b cmp vdd_cmp vss comparator

* phase lines between the clock generator and the array
XW1 ph1 vss cparasitic c=30f
XW2 ph1b vss cparasitic c=30f
XW3 ph2 vss cparasitic c=30f
XW3B ph2b vss cparasitic c=30f
XW4 rep vss cparasitic c=20f
XW5 outp vss cparasitic c=15f
XW6 outn vss cparasitic c=15f

.ends mixer
