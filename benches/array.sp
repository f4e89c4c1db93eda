chequer mixer array: conversion gain of the extracted array from bench phases and cross lines, trim at 0, comparator off
.include spice/hold.spice
.include benches/data/lo_cross.spice

.param period=10n t0=5n amplitude=50m phase=0.3
.param cycles=214
.csparam tstop={t0+cycles*period}

* Phase timing of the whole IP at each corner, written by scripts/phase_sources.py (`make
* phase-sources`). The corner is told by its supply, so a deck at any other supply stops below.
.param slow={abs(vdd-1.08)<1m} fast={abs(vdd-1.32)<1m} typical={abs(vdd-1.2)<1m}
.csparam known={slow+fast+typical}
.include benches/data/phase_sources.spice

* supplies, one a block group
Vsw vdd_sw 0 {vdd}
Vclk_supply vdd_clk 0 {vdd}
Vcmp vdd_cmp 0 {vdd}

* common-mode reference from the receiver
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 50

* IF source, 200 ohm a side
Vip srcp 0 sin({vcm} {amplitude/2} 10meg 0 0 {phase*360/(2*3.14159265)})
Vin srcn 0 sin({vcm} {-amplitude/2} 10meg 0 0 {phase*360/(2*3.14159265)})
Rsp srcp inp 200
Rsn srcn inn 200

* phases, phase 2 running from the start
Vph1 ph1_src 0 pulse(0 {vdd} {t0+ph1_at} {ph1_first} {ph1_second} {ph1_width} {period})
Vph1b ph1b_src 0 pulse({vdd} 0 {t0+ph1b_at} {ph1b_first} {ph1b_second} {ph1b_width} {period})
Vph2 ph2_src 0 pulse({vdd} 0 {t0+ph2_at} {ph2_first} {ph2_second} {ph2_width} {period})
Vph2b ph2b_src 0 pulse(0 {vdd} {t0+ph2b_at} {ph2b_first} {ph2b_second} {ph2b_width} {period})
Rph1 ph1_src ph1 {rph1}
Rph1b ph1b_src ph1b {rph1b}
Rph2 ph2_src ph2 {rph2}
Rph2b ph2b_src ph2b {rph2b}

* cross lines, sources in lo_cross.spice
Rcross1 cross1_src cross1 {rcross}
Rcross2 cross2_src cross2 {rcross}
Rcross3 cross3_src cross3 {rcross}
Rcross4 cross4_src cross4 {rcross}
Rcross5 cross5_src cross5 {rcross}
Rcross6 cross6_src cross6 {rcross}
Rcross7 cross7_src cross7 {rcross}
Rcross8 cross8_src cross8 {rcross}
Rcross9 cross9_src cross9 {rcross}
Rcross10 cross10_src cross10 {rcross}
Rcross11 cross11_src cross11 {rcross}
Rcross12 cross12_src cross12 {rcross}
Rcross13 cross13_src cross13 {rcross}
Rcross14 cross14_src cross14 {rcross}
Rcross15 cross15_src cross15 {rcross}

* replica line into the clock generator's repn inverter, which drives the gates of NAND A
XNR repn rep 0 0 sg13_lv_nmos w=0.3u l=0.13u
XPR repn rep vdd_clk vdd_clk sg13_lv_pmos w=3u l=0.13u
XNA 0 repn 0 0 sg13_lv_nmos w=6u l=0.13u ng=3
XPA vdd_clk repn vdd_clk vdd_clk sg13_lv_pmos w=4u l=0.13u ng=2

* drawn array, with the hold pair off
XAR inp inn outp outn ph1 ph1b ph2 ph2b
+ cross1 cross2 cross3 cross4 cross5 cross6 cross7 cross8
+ cross9 cross10 cross11 cross12 cross13 cross14 cross15 rep vcm vdd_sw 0 array
XHO inp inn vcm 0 vdd_sw 0 hold

* Trim DAC at code 0 and the powered-down comparator, by what they hang on the lines. As
* transistors they were 276 of the bench's 992 and cost about a quarter of the run, so each output
* keeps only the off switches on it, merged by far end (trim units' top plates at vcm, bottom
* plates at vss, sense pair), and the phase lines get the gate load that an AC run of both
* blocks gave at typ.
XTNA1 outp 0 vcm 0 sg13_lv_nmos w=7.5u l=0.3u ng=15
XTPA1 outp vdd_sw vcm vdd_sw sg13_lv_pmos w=12u l=0.2u ng=15
XTNB1 outp 0 0 0 sg13_lv_nmos w=7.5u l=0.3u ng=15
XTPB1 outp vdd_sw 0 vdd_sw sg13_lv_pmos w=12u l=0.2u ng=15
XSN1 outp 0 vcm 0 sg13_lv_nmos w=8u l=0.13u
XSP1 outp vdd_cmp vcm vdd_cmp sg13_lv_pmos w=8u l=0.13u
XTNA2 outn 0 vcm 0 sg13_lv_nmos w=7.5u l=0.3u ng=15
XTPA2 outn vdd_sw vcm vdd_sw sg13_lv_pmos w=12u l=0.2u ng=15
XTNB2 outn 0 0 0 sg13_lv_nmos w=7.5u l=0.3u ng=15
XTPB2 outn vdd_sw 0 vdd_sw sg13_lv_pmos w=12u l=0.2u ng=15
XSN2 outn 0 vcm 0 sg13_lv_nmos w=8u l=0.13u
XSP2 outn vdd_cmp vcm vdd_cmp sg13_lv_pmos w=8u l=0.13u
Cgate1 ph1 0 25f
Cgate1b ph1b 0 2.5f
Cgate2 ph2 0 17f

* the IP's lines between its blocks
XW1 ph1 0 cparasitic c=30f
XW2 ph1b 0 cparasitic c=30f
XW3 ph2 0 cparasitic c=30f
XW3B ph2b 0 cparasitic c=30f
XW4 rep 0 cparasitic c=20f
XW5 outp 0 cparasitic c=15f
XW6 outn 0 cparasitic c=15f

* IF load, 2 pF between the outputs
XCL outp outn cap_cmim w=36.5u l=36.5u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
if $&known = 0
  echo "error: no phase timing for this supply"
  quit 1
end
option reltol=1e-3 chgtol=1e-13 abstol=1e-10 klu
save v(outp) v(outn) v(ph1) v(ph1b) v(ph2) v(ph2b) v(rep) v(cross1) v(xar.rep1) v(xar.x1_rep_b) v(xar.x1_crs) v(xar.x1_crs_b)
tran 0.5n $&tstop uic
wrdata array_small.txt v(outp) v(outn) v(ph1)
* phase lines and cell 1's gates, against the timing bench
wrdata array_phases.txt v(ph1) v(ph1b) v(ph2) v(ph2b) v(rep) v(cross1) v(xar.rep1) v(xar.x1_rep_b) v(xar.x1_crs) v(xar.x1_crs_b)
rusage all
.endc
.end
