# npath4 core on ihp-sg13g2: figures after extraction

The core that `rhisp size sg13g2` chose (4 fingers of 5.0 µm, L = 0.13 µm, and 10 cap_cmim units of 20 µm × 20 µm a path, rf at 0.2 V), its switch gates driven by the response bench's own phases (0 V to the supply, 50 ps edges, 40 ps from each fall to the next rise at half the supply). The figures come from `signoff run signoff/npath4_sg13g2.toml` at commit dab0413, gathered by `tclsh runs/sg13g2_core/table.tcl` into figures.txt. Every row is measured on the extracted netlist with `parasitics = "c"`.

| run | loss (dB) | bandwidth (MHz) | peak (%) | rejection +40 / −40 MHz (dB) |
|---|---|---|---|---|
| tt | 1.452 | 22.50 | +0.042 | 9.81 / 10.87 |
| ss_hot | 1.330 | 19.75 | +0.015 | 9.84 / 10.35 |
| ff_cold | 1.537 | 25.44 | +0.068 | 9.21 / 10.64 |
| 30 samples at tt | 1.450 to 1.454 | 22.49 to 22.51 | +0.042 | 9.80 to 9.83 / 10.85 to 10.89 |
| limit | at most 3 | 14 to 28 | ±1 | at least 20 |

The tool's prediction (views/sg13g2/npath4.prediction.tcl) beside it, and the differences that the prediction rows judge:

| corner | predicted loss (dB) | bandwidth (MHz) | rejection +40 / −40 (dB) | loss difference (dB) | bandwidth difference (%) | rejection difference (dB) |
|---|---|---|---|---|---|---|
| tt | 1.516 | 22.82 | 9.82 / 10.72 | 0.064 | 1.43 | 0.003 |
| ss_hot | 1.383 | 20.01 | 9.89 / 10.25 | 0.054 | 1.31 | 0.043 |
| ff_cold | 1.613 | 25.85 | 9.19 / 10.45 | 0.077 | 1.60 | 0.025 |

The sky130A core under the same bench phases, from `signoff run signoff/npath4_sky130.toml` at commit 0b489bc (the hand-sized core of 6 × 5 µm with 8.12 pF banks):

| corner | loss (dB) | bandwidth (MHz) | peak (%) | rejection +40 / −40 MHz (dB) |
|---|---|---|---|---|
| tt | 1.694 | 17.00 | −0.017 | 12.06 / 12.96 |
| ss_hot | 1.608 | 14.75 | −0.035 | 12.06 / 12.33 |
| ff_cold | 1.754 | 19.54 | +0.002 | 11.37 / 12.79 |

The ihp-sg13g2 banks hold 6.03 pF at tt against 8.12 pF, because the kit's MIM has three quarters of sky130A's density and the area row leaves no room for more, so the band is 5.0 to 5.9 MHz wider and the rejection 2.0 to 2.3 dB lower. The loss is 0.2 to 0.3 dB lower, because rf carries less: 16 fF of wiring against 31 fF, and four switches of 20 µm against 30 µm.

The area row holds at 35,338 µm² (the sign-off's figure). drc, lvs and pex pass, and so do the project's own Magic DRC and KLayout LVS on the same GDS (`make own-checks-sg13g2`).

## Faults

From the same run:

| fault | must fail | result | figures with the fault |
|---|---|---|---|
| open_bank_lvs | lvs | caught | |
| open_bank_loss | spec:loss | listed miss | loss 1.10, 1.01, 1.16 dB at tt, ss_hot, ff_cold: an open bank lowers the loss |
| open_bank_prediction | spec:predicted_rejection | caught | rejection 5.17, 5.10, 5.04 dB against the predicted 9.2 to 9.9 dB |
| quarter_switch | spec:rejection | listed miss | the row fails on the clean core; 7.14, 5.49, 7.85 dB |
| quarter_switch_bandwidth | spec:bandwidth | listed miss | 19.81, 17.86, 22.61 MHz, inside the row |
| quarter_switch_prediction | spec:predicted_rejection | caught | the same rejection figures, 2.67, 4.39 and 1.34 dB from the prediction, so tt and ss_hot fail the 1.5 dB row |

A quarter switch has about 300 Ω at ss_hot, but the source's 500 Ω still sets most of the width, so the band narrows by only 10 % and stays inside its row. On sky130A the same patch was caught at ss_hot because the fit refused the response there.
