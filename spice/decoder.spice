* decoder: 4-bit binary code to 15-bit thermometer, NAND form
.subckt decoder code3 code2 code1 code0
+ cross1 cross2 cross3 cross4 cross5 cross6 cross7 cross8
+ cross9 cross10 cross11 cross12 cross13 cross14 cross15 vdd vss

* complements
XIA an code3 vdd vss sg13g2_inv_1
XIB bn code2 vdd vss sg13g2_inv_1
XIC cn code1 vdd vss sg13g2_inv_1
XID dn code0 vdd vss sg13g2_inv_1

* shared terms
XS1 cd_n code1 code0 vdd vss sg13g2_nand2_1
XS2 c_or_d cn dn vdd vss sg13g2_nand2_1
XS3 bcd_n code2 code1 code0 vdd vss sg13g2_nand3_1
XS4 b_or_c_or_d bn cn dn vdd vss sg13g2_nand3_1
XS5 ab_n code3 code2 vdd vss sg13g2_nand2_1
XS6 bc_n code2 code1 vdd vss sg13g2_nand2_1
XS7 b_or_c bn cn vdd vss sg13g2_nand2_1

* code >= 1: a | b | c | d
XI1 bcdz b_or_c_or_d vdd vss sg13g2_inv_1
XT1 cross1 an bcdz vdd vss sg13g2_nand2_1
* code >= 2: a | b | c
XT2 cross2 an bn cn vdd vss sg13g2_nand3_1
* code >= 3: a | b | cd
XT3 cross3 an bn cd_n vdd vss sg13g2_nand3_1
* code >= 4: a | b
XT4 cross4 an bn vdd vss sg13g2_nand2_1
* code >= 5: a | b (c | d)
XG5 t5_n code2 c_or_d vdd vss sg13g2_nand2_1
XT5 cross5 an t5_n vdd vss sg13g2_nand2_1
* code >= 6: a | bc
XT6 cross6 an bc_n vdd vss sg13g2_nand2_1
* code >= 7: a | bcd
XT7 cross7 an bcd_n vdd vss sg13g2_nand2_1
* code >= 8: a
XT8 cross8 an vdd vss sg13g2_inv_1
* code >= 9: a (b | c | d)
XG9 t9_n code3 b_or_c_or_d vdd vss sg13g2_nand2_1
XT9 cross9 t9_n vdd vss sg13g2_inv_1
* code >= 10: a (b | c)
XG10 t10_n code3 b_or_c vdd vss sg13g2_nand2_1
XT10 cross10 t10_n vdd vss sg13g2_inv_1
* code >= 11: a (b | cd)
XH11 t11_m bn cd_n vdd vss sg13g2_nand2_1
XG11 t11_n code3 t11_m vdd vss sg13g2_nand2_1
XT11 cross11 t11_n vdd vss sg13g2_inv_1
* code >= 12: ab
XT12 cross12 ab_n vdd vss sg13g2_inv_1
* code >= 13: ab (c | d)
XG13 t13_n code3 code2 c_or_d vdd vss sg13g2_nand3_1
XT13 cross13 t13_n vdd vss sg13g2_inv_1
* code >= 14: abc
XG14 t14_n code3 code2 code1 vdd vss sg13g2_nand3_1
XT14 cross14 t14_n vdd vss sg13g2_inv_1
* code >= 15: abcd
XH15 cdz cd_n vdd vss sg13g2_inv_1
XG15 t15_n cross12 cdz vdd vss sg13g2_nand2_1
XT15 cross15 t15_n vdd vss sg13g2_inv_1
.ends decoder
