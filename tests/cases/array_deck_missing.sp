array bench case: two drawn units, their output wiring and the IP's wire loads
.include array_cells_missing.spice

.subckt mixer inp inn outp outn vss
XAR inp inn outp outn vss array
XW5 outp vss cparasitic c=15f
XW6 outn vss cparasitic c=15f
.ends mixer

Xmix inp inn outp outn 0 mixer
XCL outp outn cap_cmim w=36.5u l=36.5u

.control
tran 1n 10n
.endc
.end
