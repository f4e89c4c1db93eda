chip bench case: two drawn units, the IP's output wire loads and the IF load
.include array_cells.spice

.subckt mixer inp inn outp outn vss
XAR inp inn outp outn vss array
XW5 outp vss cparasitic c=15f
XW6 outn vss cparasitic c=15f
.ends mixer

Xmix inp inn outp outn 0 mixer
XCL outp outn cap_cmim w=36.5u l=36.5u
.end
