# Response bench: accuracy and run time

These runs check the response bench of npath4 (doc/design.md, "Response bench") against hand relations, against a dense tone comb and against its own settings. Three scripts make them.

| script | writes | needs |
|---|---|---|
| `tclsh runs/response/ideal.tcl > runs/response/ideal.txt` | the bench on npath4 with ideal phases and switches (tests/cases), about 8 s | nothing else |
| `tclsh runs/response/step.tcl` | step.txt: the bench on the whole-block schematic at three steps and two settling times, through `signoff sim`, about 4 minutes | nothing else |
| `tclsh runs/response/truth.tcl > runs/response/truth.txt` | the bench, a dense comb and changed settings on the extracted core, about 3 minutes | the tree of commit 0b489bc and a finished `signoff run signoff/npath4_sky130.toml` there |

Each ngspice run has its own folder under build/response/ or build/signoff/, one thread, and the compatibility modes (hs and a) in which signoff runs ngspice. The tests run ideal.tcl and hold its figures to the limits given below. The tables come from runs made after the bench's source was mended to hold rf at 0.3 V through the transient (design review case 18). Before that, rf sat at 0 V, which left the ideal cases within 0.001 dB but moved every figure of the extracted core.

The bench now clocks the whole block, and the gate phases come from the LO generator. truth.tcl and the two sections on the extracted core below ran when the bench drove the core's gates with its own phases, 40 ps apart at half the supply, and need that tree to run again.

## Ideal switches against the hand relations

The case `tests/cases/npath4_ideal.spice` stands in for the whole block. It makes its own phases, the bench phases that the prediction models (0 V to 1.8 V at 400 MHz, 50 ps edges, 40 ps apart at half the supply), and leaves clk open. It has ideal switches and banks, 1 Ω and 8 pF unless the table says otherwise, and its vdd feeds only a 1.8 kΩ resistor, so the LO power must read 1.8 V² / 1.8 kΩ = 1.8 mW. The phases start 10 ps late. Started on time, the exact quarters put every threshold crossing on an edge of the bench's clock, where the ideal switches turn a step early or late from period to period, and the fit then misses its tones by 0.04 dB and is refused. With the switch threshold at a tenth of the supply, the 40 ps gap at mid-rail closes at the switches, so each bank sees an exact quarter of the period. The hand relations for that case are the 1.82 dB harmonic loss, corrected for 1 Ω of switch, and the bandwidth 1/(π·4·(R_s + R_sw)·C). With the threshold at mid-rail the switches see the whole gap. Each window is then 585 ps, a duty d = 0.234, and the node follows the source between windows, so the gain is 4d·sinc²(πd) + 1 − 4d, or 1.48 dB of loss.

| case | loss (dB) | hand (dB) | bandwidth (MHz) | hand (MHz) | rejection +40 / −40 (dB) | gap at the threshold (ps) |
|---|---|---|---|---|---|---|
| exact quarters, 8 pF | 1.8195 | 1.8201 | 19.800 | 19.855 | 11.41 / 13.85 | 0.0 |
| 40 ps gap at the switches | 1.4854 | 1.4794 | 18.668 | | 11.65 / 13.63 | 40.0 |
| exact quarters, 6.4 pF | 1.8190 | 1.8201 | 24.745 | 24.818 | 9.61 / 12.05 | 0.0 |
| exact quarters, 2 pF on rf | 11.334 | | 45.38 | | 5.92 / 4.28 | 0.0 |
| 75 % phases | 31.81 | | nan | | 0.70 / −0.82 | −1210.0 |
| 40 ps gap, 20 Ω switches, 3 pF, 0.3 pF on rf | 2.9714 | | nan | | 4.51 / 5.43 | 40.0 |
| 40 ps gap, 250 Ω switches, 18 pF, 1 pF on rf | nan | | nan | | nan / nan | 40.0 |

The tests allow 0.05 dB on the loss and 2 % on the width. The dead time alone moves the loss by 0.34 dB and a 5 % bank error moves the width by 5 %, so both are caught, and the runs land within 0.006 dB and 0.3 %. Every case reads 1.8000 mW of LO power, and the tests hold it to 0.1 %. The gap at the switch threshold is read from the gate record as `rhisp measure` reads it, and it is 0 at a tenth of the supply and the 40 ps of half the supply at mid-rail. Banks 20 % smaller read 1.250 times wider, so the fit's width follows the circuit. Ideal switches lean the response up, so the +40 MHz side is the worse. 2 pF on rf pulls the peak 2.6 % down, and the −40 MHz side becomes the worse. The mean of the two sides at 8 pF, 12.63 dB, lies 0.25 dB above the one-pole figure 10·log10(1 + (80/BW)²) at the measured width. The 75 % phases that OR gates would make leave a flat response 31.8 dB down, read with no peak, and the run stands. The last two cases come from the review of the fit (design review cases 13 and 14). With 3 pF banks the upper −3 dB point lies past the tones, so the bandwidth prints nan while the loss and the peak (−0.30 %) still come from the fit. 250 Ω switches with 1 pF on rf bend the response away from one resonance, the fit misses a tone by more than 0.02 dB, and every figure that depends on it prints nan.

With bank 0 5 % short (`tests/cases/npath4_mismatch.spice`), the +40 MHz side reads 11.319 dB with both rejection tones in the run and 11.304 dB with the −40 MHz tone left out. The −40 MHz side reads 13.710 and 13.747 dB. The tests allow 0.1 dB between the two. How far apart the two readings lie depends on where the phases stand against the tones, because the image of one rejection tone adds to the other with that phase. At the former 5 ps step, a phase start 200 ps later put 0.12 dB between the −40 MHz readings.

## Extracted core: the fit against a dense comb

truth.tcl runs the bench as signed off, then two combs of 20 tones on a 2 MHz grid over a 1 µs window, 2 mV each. The combs are image-free like the bench's tones, and together they cover every even offset from −40 to +40 MHz. The dense curve is a cubic interpolation through the four nearest comb tones, which depends on no global form. The table also gives the cubic in 1/|H|² that the plan allowed, fitted to the same eight tones as the bench.

| corner | bench fit (dB, MHz, %) | dense comb | cubic |
|---|---|---|---|
| tt | 1.6937, 16.995, −0.017 | 1.6947, 17.002, −0.018 | 2.0098, 18.648, +0.037 |
| ss_hot | 1.6079, 14.753, −0.035 | 1.6116, 14.764, −0.036 | 2.4718, 18.921, +0.099 |
| ff_cold | 1.7540, 19.537, +0.002 | 1.7541, 19.540, +0.001 | 1.8383, 20.055, +0.020 |

The bench's fit lies within 0.004 dB, 0.08 % of width and 0.001 % of peak of the comb. The cubic misses by up to 0.86 dB and 28 % at ss_hot, where the switch resistance is highest and the floor it sets bends 1/|H|² the most (design review case 12).

## The former bench's settings

On the extracted core with the bench's own phases at tt, one setting changed at a time, against that bench:

| change | largest change of a tone's gain (dB) | run time (s) |
|---|---|---|
| step 2.5 ps | 0.0043 | 18.6 |
| step 10 ps | 0.014 | 5.8 |
| step 20 ps | 0.024 | 3.9 |
| settle 300 ns | 0.0005 | 13.6 |
| amplitude 2.5 mV | 0.0026 | 9.3 |

Of the steps tried, 5 ps was the coarsest that kept every tone within 0.005 dB of a run at half the step. Settling for 150 ns was enough, and 5 mV tones are small enough that halving them changes nothing that matters.

At the mismatch sample with the least rejection (sample 24 at tt), the +40 MHz side reads 12.049 dB with both rejection tones in the run and 12.065 dB apart, and the −40 MHz side 12.967 and 12.968 dB.

## Step and settle of the whole-block bench

step.tcl writes the bench at each step and settling time, and a configuration for each run that differs from signoff/npath4_sky130.toml only in the deck and in the post script, which is step.tcl itself reading the table with that run's step. It then runs `signoff sim CONFIG response --corner C --samples 0 --schematic`, three at a time on a machine shared with other ngspice runs, and times each from start to end.

| corner | step | run time (s) | loss (dB) | bandwidth (MHz) | rejection +40 / −40 (dB) | LO power (mW) |
|---|---|---|---|---|---|---|
| tt | 2.5 ps | 83.4 | 1.6120 | 17.833 | 11.806 / 12.908 | 0.4377 |
| tt | 5 ps | 51.4 | 1.6126 | 17.836 | 11.807 / 12.912 | 0.4378 |
| tt | 10 ps | 29.5 | 1.6055 | 17.792 | 11.815 / 12.950 | 0.4380 |
| ss_hot | 5 ps | 48.2 | 1.2836 | 14.820 | 11.103 / 11.443 | 0.3506 |
| ss_hot | 10 ps | 27.8 | 1.2851 | 14.821 | 11.107 / 11.447 | 0.3508 |
| ff_cold | 2.5 ps | 83.7 | 1.8196 | 21.089 | 10.894 / 12.663 | 0.5409 |
| ff_cold | 5 ps | 50.8 | 1.8244 | 21.110 | 10.889 / 12.655 | 0.5412 |
| ff_cold | 10 ps | 29.0 | 1.8450 | 21.213 | 10.858 / 12.609 | 0.5420 |

Against 2.5 ps, 5 ps moves no tone by more than 0.005 dB, as it did on the former bench, and 10 ps moves a tone by up to 0.036 dB. At 10 ps the loss, bandwidth and rejection move by at most 0.025 dB, 0.6 % and 0.054 dB, at ff_cold, and the ss_hot bandwidth, the thinnest margin of the block, by 0.007 %. The fit misses its tones by 0.001 dB at most at every step. We run the bench at 10 ps. A run then takes about 0.6 times as long as at 5 ps, and at 5 ps the response runs of two kits would not fit the CI hour beside the phase bench (runs/ci_budget.md).

The banks now charge through the switches once the divider runs, instead of from the operating point of bench phases that all start high. Settling for 300 ns instead of 150 ns at ss_hot, the slowest corner, moves no tone by more than 0.0035 dB, the loss by 0.0009 dB and the rejection by 0.004 dB, at either step, and rf's mean over the window reads 0.3000 V in every run. 150 ns therefore still settles.

## Run time

One response run on the whole-block schematic takes 28 to 30 s at the 10 ps step on one thread, with three running at once (step.txt). On the extracted core with the bench's own phases and the 5 ps step, a run took about 10 s. The CI time of the whole job is in runs/ci_budget.md.
