* chip bench timing, read by the chip deck, its post, the LO table's generator and its test
.param period=10n t0=5n
* reset released 150 ps before clk edge 7, about 50 ps ahead of it at mixcal, so done rises after edge 61
.param release=74.85n
* The IF tone starts at the rising clk edge 67, six cycles after done. Its phase against the LO
* table repeats every 100 ns, so a start moved by other than whole IF periods moves the table off
* its worst phase.
.param tone_start=675n
* the record holds 200 samples from cycle 77, ten cycles after the tone starts
.param first=77 length=200 cycles=279
