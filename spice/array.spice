* array: fifteen multiplier cells and the replica dummy, 4 x 4
.subckt array inp inn outp outn ph1 ph1b ph2 ph2b
+ cross1 cross2 cross3 cross4 cross5 cross6 cross7 cross8
+ cross9 cross10 cross11 cross12 cross13 cross14 cross15 rep vcm vdd vss

* cell k is crossed when the code is k or more
* even cells have their plates swapped, so plate parasitics balance between the sides
X1 inp inn outp outn ph1 ph1b ph2 ph2b cross1 rep1 vdd vss cell
X2 inn inp outn outp ph1 ph1b ph2 ph2b cross2 rep2 vdd vss cell
X3 inp inn outp outn ph1 ph1b ph2 ph2b cross3 rep3 vdd vss cell
X4 inn inp outn outp ph1 ph1b ph2 ph2b cross4 rep4 vdd vss cell
X5 inp inn outp outn ph1 ph1b ph2 ph2b cross5 rep5 vdd vss cell
X6 inn inp outn outp ph1 ph1b ph2 ph2b cross6 rep6 vdd vss cell
X7 inp inn outp outn ph1 ph1b ph2 ph2b cross7 rep7 vdd vss cell
X8 inn inp outn outp ph1 ph1b ph2 ph2b cross8 rep8 vdd vss cell
X9 inp inn outp outn ph1 ph1b ph2 ph2b cross9 rep9 vdd vss cell
X10 inn inp outn outp ph1 ph1b ph2 ph2b cross10 rep10 vdd vss cell
X11 inp inn outp outn ph1 ph1b ph2 ph2b cross11 rep11 vdd vss cell
X12 inn inp outn outp ph1 ph1b ph2 ph2b cross12 rep12 vdd vss cell
X13 inp inn outp outn ph1 ph1b ph2 ph2b cross13 rep13 vdd vss cell
X14 inn inp outn outp ph1 ph1b ph2 ph2b cross14 rep14 vdd vss cell
X15 inp inn outp outn ph1 ph1b ph2 ph2b cross15 rep15 vdd vss cell

* dummy cell: no signal, cross held low, so its gated ph2 toggles every cycle
X0 vcm vcm vcm vcm ph1 ph1b ph2 ph2b vss rep vdd vss cell

* half-width dummies on the output side of the share switches
* every cell opens exactly one share switch onto each output, whatever the code, so one dummy line serves all
XNDP outp ph2b outp vss sg13_lv_nmos w=11.25u l=0.3u
XPDP outp ph2 outp vdd sg13_lv_pmos w=45u l=0.2u ng=4
XNDN outn ph2b outn vss sg13_lv_nmos w=11.25u l=0.3u
XPDN outn ph2 outn vdd sg13_lv_pmos w=45u l=0.2u ng=4

.ends array
