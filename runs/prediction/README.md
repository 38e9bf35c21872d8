# Prediction against the response bench

These runs hold the tool's prediction (`views/sky130/npath4.prediction.tcl`, from `rhisp predict sky130`) against the response bench and against a second simulation. The model and its inputs are described in doc/design.md, "Model and prediction".

| script | writes | needs |
|---|---|---|
| `tclsh runs/prediction/compare.tcl > runs/prediction/compare.txt` | the prediction beside `signoff sim` of the response bench on the schematic and on the extracted core, three corners, about 25 s | a layout in build/sky130 (`make gds`) that matches the schematic |
| `tclsh runs/prediction/behavioural.tcl > runs/prediction/behavioural.txt` | the model beside ngspice on a core whose switches are conductances of the gate voltage, about 7 s | the tree of commit 0b489bc |

The tables below come from the response bench as it was before it clocked the whole block, when it drove the core's gates with the phases that the model takes. behavioural.tcl gives its own core the gates as ports and needs that bench. compare.tcl runs the bench as it stands, and its extracted half waits for the layout of the whole block.
| `tclsh runs/prediction/trends.tcl > runs/prediction/trends.txt` | the model's loss against dead time and rf capacitance at ff_cold, about 25 s | nothing else |

## Before and after extraction

| corner | predicted loss / bandwidth / rejection | schematic | extracted |
|---|---|---|---|
| tt | 1.741 dB, 17.28 MHz, 11.98 dB | 1.456 dB, 17.46 MHz, 11.62 dB | 1.694 dB, 17.00 MHz, 12.06 dB |
| ss_hot | 1.642 dB, 14.97 MHz, 12.01 dB | 1.357 dB, 15.01 MHz, 11.62 dB | 1.608 dB, 14.75 MHz, 12.06 dB |
| ff_cold | 1.811 dB, 19.88 MHz, 11.29 dB | 1.529 dB, 20.25 MHz, 10.96 dB | 1.754 dB, 19.54 MHz, 11.37 dB |

The prediction lies within 0.06 dB of loss, 1.8 % of bandwidth and 0.08 dB of rejection of the extracted core at every corner, which is what the predicted rows of the sign-off judge. The schematic reads 0.28 dB less loss than the prediction at every corner. Its transistors carry no source and drain areas, so its four switches put about 53 fF on rf where the layout's put 76 fF, and it has none of the 31 fF of rf wiring or the 460 fF of bank wiring that the model adds. By the model's own slope of about 0.27 dB for each 50 fF on rf (trends.txt), the missing 54 fF accounts for the difference. The bank wiring adds about 5 % to each bank, which outweighs the widening that the extra capacitance on rf brings, so the extracted core is 1.7 to 3.5 % narrower than the schematic.

The model reads the −40 MHz side 0.14 to 0.20 dB below the extracted core, and the +40 MHz side within 0.08 dB. The +40 MHz side is the smaller everywhere, so the rejection row and its prediction follow it.

## The model against a second simulation

behavioural.txt runs the response bench in ngspice on a core whose switches are B sources with the characterised conductance table of tt, fixed banks of 8.12 pF and a fixed capacitance on rf, and reads the same circuit with the model. The two agree within 0.0003 dB of loss, 0.02 % of bandwidth and 0.002 dB of rejection at 50 fF and at 100 fF. What separates the model from the transistor-level core is therefore the devices' capacitance, not the calculation. The model takes that from the characterised capacitance at source and drain against the gate voltage, half on each side of the switch.

## Trends of design review findings 1 and 2

trends.txt reproduces the review's probe at ff_cold: 30 µm switches, ideal 8 pF banks, no wiring and 60 ps edges.

| gap at half the supply (ps) | −40 | −20 | 0 | 20 | 40 | 60 |
|---|---|---|---|---|---|---|
| loss (dB) | 6.20 | 3.03 | 2.08 | 1.83 | 1.63 | 1.46 |

The loss rises steeply once adjacent switches overlap, and dead time brings it down, as finding 1 says. With rf at 0.3 V, though, the switch reaches 1 % of its on conductance at 1.05 V at ff_cold, above mid-rail, so phases that cross at mid-rail do not yet overlap at the switches. The model gives 2.08 dB there, against the 3.01 dB of the review, and it needs about 20 ps of overlap at mid-rail to reach the review's figure at this DC level. Each 50 fF added on rf costs 0.26 to 0.29 dB, against about 0.3 dB in finding 2.
