# The whole block after extraction

These are the figures of npath4 signed off as one block (rf, clk, vdd and vss), with the LO generator laid out below the switches and the response bench clocking it. `make signoff-sky130` runs `signoff run signoff/npath4_sky130.toml`, and `tclsh runs/whole_block/table.tcl` then gathers the figures that the response bench printed at each corner and over the 30 samples at tt into figures.txt.

| corner | loss (dB) | bandwidth (MHz) | peak (%) | rejection +40 / −40 (dB) | LO power (mW) | least gap, half supply / threshold (ps) |
|---|---|---|---|---|---|---|
| tt | 1.853 | 17.35 | −0.038 | 11.97 / 13.30 | 0.777 | 12.5 / 20.3 |
| ss_hot | 1.526 | 14.52 | −0.033 | 11.09 / 11.78 | 0.633 | 21.8 / 36.8 |
| ff_cold | 2.050 | 20.34 | −0.036 | 11.41 / 13.17 | 0.942 | 9.3 / 11.5 |
| worst of 30 samples at tt | 1.928 | 17.12 | −0.046 | 11.84 / 12.85 | 0.778 | −0.6 / 8.1 |

Beside them, the core alone with the bench's own phases (40 ps at half the supply, 50 ps edges), from the sign-off run at commit 0b489bc:

| corner | loss (dB) | bandwidth (MHz) | peak (%) | rejection +40 / −40 (dB) |
|---|---|---|---|---|
| tt | 1.694 | 17.00 | −0.017 | 12.06 / 12.96 |
| ss_hot | 1.608 | 14.75 | −0.035 | 12.06 / 12.33 |
| ff_cold | 1.754 | 19.54 | +0.002 | 11.37 / 12.79 |
| worst of 30 samples at tt | 1.695 | 16.99 | −0.018 | 12.05 / 12.95 |

Every reachable row holds, and both rejection rows stay out of reach. The generator's gap is shorter than the bench's at tt and ff_cold, so the loss rises there, by 0.30 dB at ff_cold. Its long ss_hot gap narrows the ss_hot bandwidth to 14.52 MHz and takes 1 dB off the ss_hot rejection. Mismatch now reaches the phases, so the samples spread the loss by 0.17 dB where the bench's phases spread it by 0.003 dB.

The sign-off run also caught all four faults: or_phases by the loss (26.7 to 30.1 dB), open_bank_lvs by LVS, open_bank_prediction by a rejection 7.07 dB from its prediction at tt, and open_bank_loss at ss_hot and ff_cold, where the fit refuses the open-bank response (design review case 31). The area row reads 38,961 µm².
