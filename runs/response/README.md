# Response bench: accuracy and run time

These runs check the response bench of npath4 (doc/design.md, "Response bench") against hand relations, against a dense tone comb and against its own settings. Two scripts make them.

| script | writes | needs |
|---|---|---|
| `tclsh runs/response/ideal.tcl > runs/response/ideal.txt` | the bench on npath4 with ideal switches (tests/cases), about 4 s | nothing else |
| `tclsh runs/response/truth.tcl > runs/response/truth.txt` | the bench, a dense comb and changed settings on the extracted core, about 3 minutes | a finished `signoff run signoff/npath4_sky130.toml` |

Each ngspice run has its own folder under build/response/, one thread, and the compatibility modes (hs and a) in which signoff runs ngspice. The tests run ideal.tcl and hold its figures to the limits given below. The tables come from runs made after the bench's source was mended to hold rf at 0.3 V through the transient (design review case 18). Before that, rf sat at 0 V, which left the ideal cases within 0.001 dB but moved every figure of the extracted core.

## Ideal switches against the hand relations

The case `tests/cases/npath4_ideal.spice` has ideal switches and banks, 1 Ω and 8 pF unless the table says otherwise. With the switch threshold at a tenth of the supply, the bench's 40 ps gap at mid-rail closes at the switches, so each bank sees an exact quarter of the period. The hand relations for that case are the 1.82 dB harmonic loss, corrected for 1 Ω of switch, and the bandwidth 1/(π·4·(R_s + R_sw)·C). With the threshold at mid-rail the switches see the whole gap. Each window is then 585 ps, a duty d = 0.234, and the node follows the source between windows, so the gain is 4d·sinc²(πd) + 1 − 4d, or 1.48 dB of loss.

| case | loss (dB) | hand (dB) | bandwidth (MHz) | hand (MHz) | rejection +40 / −40 (dB) |
|---|---|---|---|---|---|
| exact quarters, 8 pF | 1.8195 | 1.8201 | 19.801 | 19.855 | 11.41 / 13.86 |
| 40 ps gap at the switches | 1.4787 | 1.4794 | 18.642 | | 11.70 / 13.58 |
| exact quarters, 6.4 pF | 1.8189 | 1.8201 | 24.746 | 24.818 | 9.61 / 12.06 |
| exact quarters, 2 pF on rf | 11.334 | | 45.39 | | 5.94 / 4.28 |
| 75 % phases | 31.80 | | nan | | 0.70 / −0.82 |
| 40 ps gap, 20 Ω switches, 3 pF, 0.3 pF on rf | 2.9614 | | nan | | 4.52 / 5.43 |
| 40 ps gap, 250 Ω switches, 18 pF, 1 pF on rf | nan | | nan | | nan / nan |

The tests allow 0.05 dB on the loss and 2 % on the width. The dead time alone moves the loss by 0.34 dB and a 5 % bank error moves the width by 5 %, so both are caught, and the runs land within 0.002 dB and 0.3 %. Banks 20 % smaller read 1.250 times wider, so the fit's width follows the circuit. Ideal switches lean the response up, so the +40 MHz side is the worse. 2 pF on rf pulls the peak 2.6 % down, and the −40 MHz side becomes the worse. The mean of the two sides at 8 pF, 12.63 dB, lies 0.25 dB above the one-pole figure 10·log10(1 + (80/BW)²) at the measured width. The 75 % phases that OR gates would make leave a flat response 31.8 dB down, read with no peak, and the run stands. The last two cases come from the review of the fit (design review cases 13 and 14). With 3 pF banks the upper −3 dB point lies past the tones, so the bandwidth prints nan while the loss and the peak (−0.30 %) still come from the fit. 250 Ω switches with 1 pF on rf bend the response away from one resonance, the fit misses a tone by more than 0.02 dB, and every figure that depends on it prints nan.

With bank 0 5 % short (`tests/cases/npath4_mismatch.spice`), the +40 MHz side reads 11.326 dB with both rejection tones in the run and 11.303 dB with the −40 MHz tone left out. The −40 MHz side reads 13.718 and 13.748 dB. The tests allow 0.1 dB between the two.

## Extracted core: the fit against a dense comb

truth.tcl runs the bench as signed off, then two combs of 20 tones on a 2 MHz grid over a 1 µs window, 2 mV each. The combs are image-free like the bench's tones, and together they cover every even offset from −40 to +40 MHz. The dense curve is a cubic interpolation through the four nearest comb tones, which depends on no global form. The table also gives the cubic in 1/|H|² that the plan allowed, fitted to the same eight tones as the bench.

| corner | bench fit (dB, MHz, %) | dense comb | cubic |
|---|---|---|---|
| tt | 1.6937, 16.995, −0.017 | 1.6947, 17.002, −0.018 | 2.0098, 18.648, +0.037 |
| ss_hot | 1.6079, 14.753, −0.035 | 1.6116, 14.764, −0.036 | 2.4718, 18.921, +0.099 |
| ff_cold | 1.7540, 19.537, +0.002 | 1.7541, 19.540, +0.001 | 1.8383, 20.055, +0.020 |

The bench's fit lies within 0.004 dB, 0.08 % of width and 0.001 % of peak of the comb. The cubic misses by up to 0.86 dB and 28 % at ss_hot, where the switch resistance is highest and the floor it sets bends 1/|H|² the most (design review case 12).

## The bench's own settings

At tt, one setting changed at a time, against the bench as it stands:

| change | largest change of a tone's gain (dB) | run time (s) |
|---|---|---|
| step 2.5 ps | 0.0043 | 18.6 |
| step 10 ps | 0.014 | 5.8 |
| step 20 ps | 0.024 | 3.9 |
| settle 300 ns | 0.0005 | 13.6 |
| amplitude 2.5 mV | 0.0026 | 9.3 |

Of the steps tried, 5 ps is the coarsest that keeps every tone within 0.005 dB of a run at half the step. Coarser steps save time but cost 0.014 dB or more. Settling for 150 ns is enough, and 5 mV tones are small enough that halving them changes nothing that matters.

At the mismatch sample with the least rejection (sample 24 at tt), the +40 MHz side reads 12.049 dB with both rejection tones in the run and 12.065 dB apart, and the −40 MHz side 12.967 and 12.968 dB.

## Run time

One response run on the extracted core takes 9.2 s at tt, 10.6 s at ss_hot and 10.5 s at ff_cold on one thread (truth.tcl, with other runs sharing the machine), against the plan's target of 25 s. Extraction with `parasitics = "c"` and the 5 ps step set it. The CI time of the whole job is in runs/ci_budget.md.
