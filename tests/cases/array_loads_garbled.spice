* array_loads test case: known wiring on a made-up extraction
.subckt array inp inn outp outn ph1 ph1b ph2 ph2b rep vcm vdd vss
X0 x0_top x0_bot cap_cmim l=10u w=10u
X16 x0_top ph1 inp vss sg13_lv_nmos w=4u l=0.3u
C0 x0_top vss 5f
C1 x0_bot vss 5e-15
C2 x0_top x0_bot 0.5f
X1 x1_top x1_bot cap_cmim l=10u w=10u
X17 x1_top ph1 inp vss sg13_lv_nmos w=4u l=0.3u
C3 x1_top vss
C4 x1_bot vss 5e-15
C5 x1_top x1_bot 0.5f
X2 x2_top x2_bot cap_cmim l=10u w=10u
X18 x2_top ph1 inp vss sg13_lv_nmos w=4u l=0.3u
C6 x2_top vss 5f
C7 x2_bot vss 5e-15
C8 x2_top x2_bot 0.5f
X3 x3_top x3_bot cap_cmim l=10u w=10u
X19 x3_top ph1 inp vss sg13_lv_nmos w=4u l=0.3u
C9 x3_top vss 5f
C10 x3_bot vss 5e-15
C11 x3_top x3_bot 0.5f
X4 x4_top x4_bot cap_cmim l=10u w=10u
X20 x4_top ph1 inp vss sg13_lv_nmos w=4u l=0.3u
C12 x4_top vss 5f
C13 x4_bot vss 5e-15
C14 x4_top x4_bot 0.5f
X5 x5_top x5_bot cap_cmim l=10u w=10u
X21 x5_top ph1 inp vss sg13_lv_nmos w=4u l=0.3u
C15 x5_top vss 5f
C16 x5_bot vss 5e-15
C17 x5_top x5_bot 0.5f
X6 x6_top x6_bot cap_cmim l=10u w=10u
X22 x6_top ph1 inp vss sg13_lv_nmos w=4u l=0.3u
C18 x6_top vss 5f
C19 x6_bot vss 5e-15
C20 x6_top x6_bot 0.5f
X7 x7_top x7_bot cap_cmim l=10u w=10u
X23 x7_top ph1 inp vss sg13_lv_nmos w=4u l=0.3u
C21 x7_top vss 9f
C22 x7_bot vss 5e-15
C23 x7_top x7_bot 0.5f
X8 x8_top x8_bot cap_cmim l=10u w=10u
X24 x8_top ph1 inp vss sg13_lv_nmos w=4u l=0.3u
C24 x8_top vss 5f
C25 x8_bot vss 5e-15
C26 x8_top x8_bot 0.5f
X9 x9_top x9_bot cap_cmim l=10u w=10u
X25 x9_top ph1 inp vss sg13_lv_nmos w=4u l=0.3u
C27 x9_top vss 5f
C28 x9_bot vss 5e-15
C29 x9_top x9_bot 0.5f
X10 x10_top x10_bot cap_cmim l=10u w=10u
X26 x10_top ph1 inp vss sg13_lv_nmos w=4u l=0.3u
C30 x10_top vss 5f
C31 x10_bot vss 5e-15
C32 x10_top x10_bot 0.5f
X11 x11_top x11_bot cap_cmim l=10u w=10u
X27 x11_top ph1 inp vss sg13_lv_nmos w=4u l=0.3u
C33 x11_top vss 5f
C34 x11_bot vss 5e-15
C35 x11_top x11_bot 0.5f
X12 x12_top x12_bot cap_cmim l=10u w=10u
X28 x12_top ph1 inp vss sg13_lv_nmos w=4u l=0.3u
C36 x12_top vss 5f
C37 x12_bot vss 5e-15
C38 x12_top x12_bot 0.5f
X13 x13_top x13_bot cap_cmim l=10u w=10u
X29 x13_top ph1 inp vss sg13_lv_nmos w=4u l=0.3u
C39 x13_top vss 5f
C40 x13_bot vss 5e-15
C41 x13_top x13_bot 0.5f
X14 x14_top x14_bot cap_cmim l=10u w=10u
X30 x14_top ph1 inp vss sg13_lv_nmos w=4u l=0.3u
C42 x14_top vss 5f
C43 x14_bot vss 5e-15
C44 x14_top x14_bot 0.5f
X15 x15_top x15_bot cap_cmim l=10u w=10u
X31 x15_top ph1 inp vss sg13_lv_nmos w=4u l=0.3u
C45 x15_top vss 5f
C46 x15_bot vss 5e-15
C47 x15_top x15_bot 0.5f
C48 cross1 vss 10f
C49 cross2 vss 10f
C50 cross3 vss 10f
C51 cross4 vss 10f
C52 cross5 vss 10f
C53 cross6 vss 10f
C54 cross7 vss 10f
C55 cross8 vss 10f
C56 cross9 vss 10f
C57 cross10 vss 10f
C58 cross11 vss 10f
C59 cross12 vss 10f
C60 cross13 vss 10f
C61 cross14 vss 10f
C62 cross15 vss 10f
X40 rep ph2 vdd vdd sg13_lv_pmos w=1u l=0.13u
C63 rep vss 4f
C64 inp vss 50f
C65 inn vss 50f
C66 outp vss 60f
C67 outn vss 60f
C68 outp outn 3f
C69 ph1 outp 2f
C70 ph1 outn 1f
C71 ph2 outp 0.5f
C72 ph2 outn 0.7f
C73 ph1 vss 40f
C74 ph1b vss 40f
C75 ph2 vss 40f
C76 ph2b vss 40f
.ends array
