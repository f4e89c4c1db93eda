* chip bench timing, read by the chip deck, its post, the LO table's generator and its test
.param period=10n t0=5n
* reset released about 50 ps before clk edge 4 at mixcal, so done rises after edge 46
.param release=44.85n
* the IF tone starts one cycle after done, at the rising clk edge 47
.param tone_start=475n
* the record holds 200 samples from cycle 57, ten cycles after the tone starts
.param first=57 length=200 cycles=259
