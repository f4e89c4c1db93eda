# Offset of the extracted array at trim code 0

While mixcal searches, the inputs are held at vcm and the LO code alternates between 8 and 7, so
the array weight alternates between -1/15 and +1/15. Every cell samples vcm on both plates and
shares onto the outputs, straight or crossed. The schematic array is exactly symmetric and its
output offset at trim code 0 is zero. On an extraction, any charge that reaches outp and outn
unequally in each cycle gives an offset. The even cells have their plates swapped and the
thermometer code crosses cells 1 to n, so a charge that a cell puts on its top plate rather than
its bottom plate cancels between odd and even cells except for one unmatched cell. At code 7 that
is a crossed odd cell and at code 8 a straight odd cell.

We found two mechanisms, and both are wiring capacitance:

1. Lines that switch between the phase-1 sample and the share, and couple more to one output
   line than to the other. Such a line moves the sample by its coupling difference times its swing.
2. The NMOS gate line of the path that closes at the share (rep for a straight cell, crs for a
   crossed cell) couples more to one plate than to the other. Its rising edge at the start of the
   share lands on the plate while the PMOS already conducts, so it reaches the output. Its falling
   edge lands after the switch opens and leaves with the plate reset. The PMOS gate lines
   (rep_b, crs_b) cancel themselves, because both of their edges reach the output: the falling
   one lands on the plate just before the switch closes, the rising one while the NMOS still
   conducts.

With the code alternating, the second mechanism leaves half the difference between the straight
and the crossed path:

    Vos = [ sum over lines (C(line, outp) - C(line, outn)) (V(line) at the sample - V(line) in the share)
            + (Ks - Kc) / 2 ] / Ceff

    Ks = vdd (C(rep, top) - C(rep, bot)),  Kc = vdd (C(crs, top) - C(crs, bot)),  for one cell

The sum is averaged over codes 7 and 8, with the gate lines of the cells that each code closes.
Ceff = 4.8 pF is the differential sensitivity of the outputs at slow_cold, which is twice the 2 pF
load plus an output's capacitance to ground. We measured it directly: 10 fF added from ph1b to
outp on the schematic gave -2.252 mV (10 fF x 1.08 V / 2.252 mV = 4.80 pF).

A third charge, the difference between the held plates after phase 1, acts on both paths alike.
It cancels in the mean and only makes the samples of codes 8 and 7 differ. It comes from ph1 and
ph1b coupling unequally to the two plates. About 0.7 of their swing stays on the plate, a
fraction fitted on the 55.35 x 51.50 um drawing and checked on the first drawing below.

## Bench

The runs use a development deck derived from the trimdac bench: the whole IP in the state of the
search (hold on, az and sense off, LO code 8 and 7 in turn) with one trim code held from the start,
36 cycles from a start at zero with uic, reltol 1e-3 and KLU as in the trimdac bench. The offset is
the mean of outp - outn at the trimdac post's instant (0.5 ns before the end of phase 1) over
cycles 28 to 35. The output pole is about 0.47 a cycle, so the means of the first and the last four
of the last eight samples agree within 2 uV in every run. We also give the means of the even and
odd cycles, since the two codes leave different levels. The trimdac post reads code 0 at cycle
111, which is odd. The same deck also samples the plates of cells 1, 2, 8 and 15 0.15 ns before
phase 2 starts (held).

The extraction runs through a development configuration that lists the array with its layout, so
`signoff sim` simulates Magic's flat netlist. The deck has no include of spice/array.spice and sets
array_lines to 0, which the log confirms. The schematic runs use the same configuration with
`--schematic` and array_lines at 1. Variants are copies of the extracted netlist from such a run,
run by hand with the run's own deck:

| Variant | Edit of the extracted array |
|---|---|
| all | every coupling between an output line and any other net set to the mean of its outp and outn values |
| phases | the same for ph1, ph1b, ph2 and ph2b only |
| gates | the same for rep1 to rep15 and the cells' rep_b, crs, crs_b, na1 and nc1 only |
| geometry | as, ad, ps and pd removed from every transistor, so that the kit computes them as for the schematic |
| all + plates | "all", and every coupling of rep, rep_b, crs and crs_b to its own cell's top and bottom plate set to their mean |

CPU is the user time of each run, for signoff runs including the extraction and the post. The
machine was shared with other work, so the time varies by about a quarter between similar runs.

## Drawing of 55.35 x 51.50 um cells (product head 11058d8)

| Run | Corner | Netlist | Offset, mV | Even / odd cycles, mV | CPU, s |
|---|---|---|---|---|---|
| signoff sim | slow_cold | schematic | 0.000 | 0.000 / 0.000 | 129 |
| signoff sim | typ | schematic | 0.000 | 0.000 / 0.000 | 99 |
| signoff sim | slow_cold | extracted | -0.219 | -0.183 / -0.255 | 193 |
| signoff sim | typ | extracted | stopped at 176 ns, 'timestep too small' at vcm | | 86 |
| method=gear | typ | extracted | -0.226 | -0.175 / -0.278 | 167 |
| 10 fF ph1b to outp | slow_cold | schematic | -2.252 | -2.252 / -2.252 | 119 |
| all | slow_cold | extracted | -0.064 | -0.035 / -0.092 | 171 |
| phases | slow_cold | extracted | -0.087 | -0.051 / -0.123 | 179 |
| gates | slow_cold | extracted | -0.194 | -0.182 / -0.206 | 147 |
| geometry | slow_cold | extracted | -0.216 | -0.180 / -0.253 | 220 |
| all + plates | slow_cold | extracted | -0.020 | -0.008 / -0.032 | 179 |
| all + plates, method=gear | typ | extracted | -0.018 | +0.005 / -0.040 | 196 |

The split at slow_cold, measured as the change that each edit makes, against the equation:

| Part | Coupling | Measured, mV | Equation, mV |
|---|---|---|---|
| phase lines to the output lines | ph1b 11.75 / 11.21 fF, ph2 8.15 / 7.80 fF, ph1 8.83 / 8.67 fF (outp / outn) | -0.132 | -0.161 |
| cell gate lines to the cell's output tracks | crs_b 0.76 / 1.47 fF in every odd cell, mirrored in the even cells | -0.025 | -0.015 |
| NMOS gate line of the closing path to the plates | crs 0.74 / 0.27 fF, rep 0.13 / 0.03 fF (top / bottom) | -0.044 | -0.042 |
| junction geometry of the extracted devices | | -0.003 | |
| not separated | | -0.020 | |
| total | | -0.219 | -0.216 |

The equation gives every edge its full weight. ph2 falls while the share switches still conduct,
so part of its kick probably leaves with the cells, which would explain why the phase part reads
20% high.

At typ the equation gives -0.240 mV against -0.226 mV simulated, and the edits remove all but
-0.018 mV. The held top plate sits 1.0 mV above the bottom plate in every cell (-9.66 against
-10.65 mV at slow_cold), which matches 0.44 fF more from ph1b and ph1 to the top plate, and
which shows in the 0.07 mV between even and odd cycles.

Magic puts the whole diffusion area of a net on one device, which can be an NMOS on one output
and a PMOS on the other (outp 17.6 um2 of n-type and 119.1 um2 of p-type, outn 66.5 and
70.2 um2). The totals of the two outputs are equal, and taking the geometry off moved the offset
by 0.003 mV, so this doesn't matter here.

## First drawing of 77 x 48 um cells (commit 5864f81)

The -3.25 mV recorded for this drawing came from the trimdac bench of that time: the array and
clock generator alone with every cell straight (all cross lines at 0), the code-0 level taken as
the mean of the samples 6 and 7 cycles after a start from zero. We drew and extracted that commit's
array again and ran it in the development deck:

| Run | Corner | Netlist | Offset, mV | Even / odd cycles, mV | CPU, s |
|---|---|---|---|---|---|
| search state | slow_cold | extracted | +0.028 | -0.740 / +0.797 | 182 |
| plates (gate lines to the plates only) | slow_cold | extracted | stopped at 41 ns, 'timestep too small' at vcm | | 30 |
| every cell straight (LO code 0) | slow_cold | extracted | stopped at 17 ns, 'timestep too small' at vcm | | 17 |
| every cell straight, method=gear | slow_cold | extracted | stopped at 1.1 ns, 'timestep too small' at clk | | 11 |

Its cells couple ph1 to the top plate with 14.05 fF against 0.89 fF to the bottom plate, and rep_b
with 18.77 fF against 0.34 fF. The held top plate sat 22.9 mV below the bottom plate (cell 1,
-72.3 against -49.5 mV), where 0.7 of the ph1 and ph1b swing predicts 23.5 mV. That held charge is
alike in both paths, so in the search state it cancels in the mean (+0.028 mV against -0.027 mV
predicted) and the codes alternate by +-0.77 mV (+-0.62 mV predicted). The large rep_b coupling
does not show, as explained above.

With every cell straight, as in the bench of that time, one straight odd cell stays unmatched
and the held charge goes wholly to the output. The equation then gives -1.65 mV, of which the
held plates give -1.74 mV. That state was not simulated, because all three tries stopped in
ngspice, so the remaining factor of two to the recorded -3.25 mV is not separated. The recorded
figure was also read from samples taken before the output had settled (see the design failure
"Trim range read before settling").

## Row-track drawing of 29.94 x 56.11 um cells (compact branch, 24c2c99)

The row-track drawing was merged from its branch at 24c2c99, after the commit of its run record,
which gives DRC, LVS and extraction passing, and extracted again here.

| Run | Corner | Netlist | Offset, mV | Even / odd cycles, mV | CPU, s |
|---|---|---|---|---|---|
| signoff sim | slow_cold | schematic | 0.000 | 0.000 / 0.000 | 138 |
| signoff sim | slow_cold | extracted | +0.075 | +0.033 / +0.116 | 119 |
| signoff sim | typ | extracted | +0.103 | +0.055 / +0.150 | 111 |
| all | slow_cold | extracted | +0.026 | -0.010 / +0.062 | 140 |
| all + plates | slow_cold | extracted | +0.006 | -0.023 / +0.035 | 118 |
| all + plates | typ | extracted | +0.023 | -0.007 / +0.054 | 119 |

Both mechanisms have nearly gone. The phase lines couple to the two outputs within 0.06 fF
(ph1b 3.05 / 3.11 fF, ph2 17.01 / 16.99 fF), and the NMOS gate lines couple to the plates
with the same difference in both paths (rep 0.09 / 0.30 fF, crs 0.23 / 0.41 fF, top / bottom),
so Ks and Kc nearly cancel. The held plates differ by 0.3 mV.

| Part at slow_cold | Measured, mV | Equation, mV |
|---|---|---|
| output couplings (mostly crs_b and rep_b to the cell's output tracks) | +0.049 | +0.053 |
| gate lines to the plates | +0.020 | -0.004 |
| not separated | +0.006 | |
| total | +0.075 | +0.049 |

At typ the equation gives +0.055 mV against +0.103 mV simulated. The terms are now as small as
the 0.02 to 0.03 mV that the equation leaves out on every drawing, so the total is off by a factor
of 1.5 at slow_cold and 1.9 at typ. The output couplings alone still agree. The plate term does not,
and its 0.12 fC difference is not separated. It is about the size that the PMOS gate lines (rep_b
0.42 / 0.64 fF, crs_b 0.75 / 0.69 fF) would give if their kicks counted, although they don't on
the first drawing, where rep_b is 55 times larger.

The trimdac post would read code 0 in an odd cycle, +0.116 mV at slow_cold and +0.150 mV at typ,
which is under a tenth of an LSB.

## What was not run

fast_hot was not run on any netlist. The trim codes +1 and -1 were not needed to split the
cause and were not run. The first drawing with every cell straight did not run through (above).
The extraction ran with the trapezoidal method except the two typ runs of the 55.35 x 51.50 um
drawing, which needed method=gear after the trapezoidal run stopped at vcm. The notes on
simulator settings put the difference between the two methods at 0.02 mV on such samples.
