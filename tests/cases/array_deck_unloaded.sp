array bench case: two drawn units, their output wiring and the IP's wire loads
.include array_cells.spice

.subckt mixer inp inn outp outn vss
XAR inp inn outp outn vss array
XW5 outp vss cparasitic c=15f
XW6 outn vss cparasitic c=15f
.ends mixer

Xmix inp inn outp outn 0 mixer


.control
tran 1n 10n
.endc
.end
