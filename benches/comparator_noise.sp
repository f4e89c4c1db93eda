chequer mixer comparator noise: input-referred noise of the preamp in the sensing state
* ngspice has no periodic noise analysis, so this is an estimate from .noise at the operating
* point of a decision: ph1 and sense high, az and pd low, latch in reset.

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vcm vcmsrc 0 {vcm}
Rcm vcmsrc vcmin 2k

* sensing state through kit buffers
Vhi hi 0 {vdd}
Xph1 ph1 hi vddd 0 sg13g2_buf_4
Xsense sense hi vddd 0 sg13g2_buf_1
Xstrobe strobe 0 vddd 0 sg13g2_buf_4
Xaz az 0 vddd 0 sg13g2_buf_1
Xpd pd 0 vddd 0 sg13g2_buf_1

* array outputs at the common mode, the differential input across them
Vout outn 0 {vcm}
Vdiff outp outn dc 0 ac 1
XCload outp outn cap_cmim w=36u l=37u

X1 outp outn vcmin ph1 strobe sense az pd cmp vdda 0 comparator
Xload cmpload cmp vddd 0 sg13g2_inv_1

.control
set num_threads=1
* from 100 kHz: auto-zero happens once at power-up, so flicker noise down to about the rate of
* the search is not cancelled
noise v(x1.o2p, x1.o2n) vdiff dec 20 100k 20G
setplot noise1
* gain at 1 MHz, the 21st point; the output noise of the whole band over it refers to the input
let gain = mag(onoise_spectrum/inoise_spectrum)
let preamp_gain = gain[20]
let frequency_check = frequency[20]
let preamp_uv = 1e6*noise2.onoise_total/preamp_gain
* StrongARM: kT/C at 85 C on about 60 fF at its pair's sources, referred through the preamp
let latch_uv = 1e6*sqrt(1.38e-23*358/60f)/preamp_gain
let total_uv = sqrt(preamp_uv^2 + latch_uv^2)
* a decision half an LSB (0.75 mV) from the threshold, one-sided
let margin_sigma = 750/total_uv
echo "cmp_noise_gain_frequency_hz = $&frequency_check"
echo "cmp_noise_preamp_uv = $&preamp_uv"
echo "cmp_noise_gain = $&preamp_gain"
echo "cmp_noise_latch_uv = $&latch_uv"
echo "cmp_noise_uv = $&total_uv"
echo "cmp_noise_half_lsb_sigma = $&margin_sigma"
.endc
.end
