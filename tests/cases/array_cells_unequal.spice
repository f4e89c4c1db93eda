* array, extracted by Magic
.subckt array inp inn outp outn vss
X1 x1_top x1_bot cap_cmim l=10u w=10u
X2 x2_top x2_bot cap_cmim l=10u w=9.5u
Cw0 outn outp 100f
Cw1 outp vss 40f
Cw2 outn vss 2.0e-14
Cw3 inp outp 4e-15
.ends
