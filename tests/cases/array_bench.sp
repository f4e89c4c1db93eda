array bench case: two drawn units at the top level, their output wiring and the IP's wire loads
.include array_cells.spice

XAR inp inn outp outn 0 array
XW5 outp 0 cparasitic c=15f
XW6 outn 0 cparasitic c=15f
XCL outp outn cap_cmim w=36.5u l=36.5u

.control
tran 1n 10n
.endc
.end
