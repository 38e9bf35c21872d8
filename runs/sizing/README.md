# Sizing search

`rhisp size sky130` chose the sizing that the block now follows (views/sky130/npath4.sizing.tcl): a switch of 6 fingers of 6.0 µm, banks of 10 units of 20 µm × 20 µm and a last driver of 4.0/4.0 µm. hand.sizing.tcl is the hand sizing it replaced, which is also the anchor of the search file. Beside each other, from the sign-off run of each (`make signoff-sky130`; the hand sizing's run of f94b9a3 in runs/whole_block/figures.txt, the chosen one's run of c85b123 in chosen.txt, written by `tclsh runs/whole_block/table.tcl runs/sizing/chosen.txt`):

| figure | corner | hand | chosen |
|---|---|---|---|
| switch, last driver | | 6 × 5.0 µm, 5.0/5.0 µm | 6 × 6.0 µm, 4.0/4.0 µm |
| area (µm²) | | 38,961 | 38,690 |
| loss (dB) | tt / ss_hot / ff_cold | 1.853 / 1.526 / 2.050 | 1.893 / 1.575 / 2.087 |
| bandwidth (MHz) | tt / ss_hot / ff_cold | 17.35 / 14.52 / 20.34 | 17.43 / 14.62 / 20.42 |
| rejection, worse side (dB) | tt / ss_hot / ff_cold | 11.97 / 11.09 / 11.41 | 11.98 / 11.17 / 11.42 |
| LO power (mW) | tt / ss_hot / ff_cold | 0.777 / 0.633 / 0.942 | 0.789 / 0.641 / 0.960 |
| least gap at the threshold, response bench (ps) | tt / ss_hot / ff_cold | 20.3 / 36.8 / 11.5 | 28.8 / 44.6 / 19.2 |
| 30 samples at tt: loss, bandwidth, rejection | least to greatest | 1.756–1.928 dB, 17.12–17.53 MHz, 11.84–12.01 dB | 1.805–1.948 dB, 17.21–17.56 MHz, 11.86–12.02 dB |

The chosen block holds every row that the hand sizing held, in 271 µm² less, and its worst rejection is 0.08 dB better. Its loss is 0.04 to 0.05 dB higher, because the wider switch puts more capacitance on rf. The weaker last driver leaves 7 to 8 ps more gap, which the search's gap row asks for after the first choice overlapped in the phase bench's samples (see below).

The model against the extracted block at the chosen sizing (the response bench's differences from the prediction, the same run):

| corner | loss (dB) | bandwidth (%) | rejection (dB) |
|---|---|---|---|
| tt | 0.048 | 0.28 | 0.042 |
| ss_hot | 0.151 | 1.31 | 0.030 |
| ff_cold | 0.017 | 0.85 | 0.255 |

The model put the ss_hot bandwidth at 14.43 MHz, on the search's 3 % margin, and the block reads 14.62 MHz. The ss_hot loss is 0.15 dB above the model, inside the 0.2 dB margin but three times the miss at the hand sizing.

The phase bench on the chosen block (`make phases-sky130`, phases.txt) passes. Its least gaps at the threshold are 26.7, 42.3 and 17.5 ps at tt, ss_hot and ff_cold, where the delay model gave 30.0, 52.0 and 17.0 ps. Over 30 samples the least gap is 8.8 ps at tt and 5.9 ps at ff_cold. The ff_cold samples took 11.6 ps off the corner's gap, 0.9 ps more than the 10.7 ps that the search file allows for, which the 1 ps margin of the gap row covered.

## quarter_switch faults

The two faults quarter every switch finger (tests/faults/quarter_switch.patch, written by tests/faults/quarter_switch.tcl). In the same sign-off run:

| fault | row | clean block | with the fault |
|---|---|---|---|
| quarter_switch | rejection (tt / ss_hot / ff_cold, dB) | 11.98 / 11.17 / 11.42 | 9.89 / no figure / 10.90 |
| quarter_switch_bandwidth | bandwidth (tt / ss_hot / ff_cold, MHz) | 17.43 / 14.62 / 20.42 | 15.59 / no figure / 18.52 |

quarter_switch_bandwidth was caught at ss_hot, where the response bench's fit refused the response (0.055 dB against its 0.02 dB) and printed no bandwidth, so the row failed. The bandwidth at the other corners stayed inside the row. Since the response window opens at 250 ns (design review case 65) the fit stands there, and the fault is caught on the figure itself: 15.54, 12.96 and 18.52 MHz at tt, ss_hot and ff_cold in the sign-off run of `.ci/run` at commit a19ed18. quarter_switch cannot be caught, because the rejection row already fails on the clean block, and it stays a listed miss in signoff/pending.

## Checks of the search's quick figures

`rhisp size` judges each candidate of the grid in views/sky130/npath4.search.tcl by two quick figures before it runs the model at all: the gaps between phases from the delay model of the last driver stage (`::rhisp::timing::phases`) and the area of the candidate's layout script (`::rhisp::search::area`). The runs here hold both against the phase bench and against Magic. hand.sizing.tcl is a copy of the hand sizing, and every other sizing is that copy with a few keys changed. views/sky130/npath4.sizing.tcl held the hand sizing when these runs were made, so its row is the hand row. The gap row now starts from the phase bench's gap (9.8 ps at ff_cold) and takes 10.7 ps of spread there, and the layout refuses the 4-finger rows and the first choice's colliding drivers, so the search chose again.

### Gap model against the phase bench

`tclsh runs/sizing/gaps.tcl` writes gaps.txt in about 9 minutes, with at most 3 ngspice runs at once. For each sizing it runs `bin/rhisp phases` at the three corners on the schematic and on the extracted block. The extracted block is the sizing's own layout script, run by Magic in a folder under build/sizing/gaps and extracted through a copy of the configuration that points at it. The model moves the anchor's gaps, which were measured on the extracted block at the hand sizing, so we compare changes: the least gap at the switch threshold less the hand sizing's, for the bench and for the model. The last sizing in the table was the search's first choice, before the gap row was mended. The pair 4 × 4.0 µm with a 6.0/4.0 driver cannot be drawn (its last driver would need 3 NMOS and 2 PMOS fingers), so it runs with 4.0/4.0.

Changes of the least gap at the switch threshold from the hand sizing, in ps:

| switch, last driver | corner | schematic | extracted | model | model − schematic | model − extracted |
|---|---|---|---|---|---|---|
| 6 × 5.0 µm, 5.0/5.0 (hand) | tt / ss_hot / ff_cold | 0 (9.8 / 25.9 / 1.3) | 0 (18.8 / 34.9 / 9.8) | 0 | 0 | 0 |
| 4 × 6.0 µm, 5.0/5.0 | tt | −2.6 | | −4.2 | −1.5 | |
| | ss_hot | −3.5 | | −6.4 | −2.9 | |
| | ff_cold | −1.8 | | −2.7 | −0.9 | |
| 8 × 6.0 µm, 5.0/5.0 | tt | +7.5 | +8.6 | +12.5 | +5.0 | +4.0 |
| | ss_hot | +9.6 | +10.9 | +19.1 | +9.5 | +8.2 |
| | ff_cold | +5.4 | +6.7 | +8.1 | +2.7 | +1.4 |
| 8 × 6.0 µm, 6.0/6.0 | tt | +1.7 | +2.8 | +6.5 | +4.7 | +3.7 |
| | ss_hot | +3.9 | +5.5 | +9.8 | +5.9 | +4.3 |
| | ff_cold | +0.4 | +1.5 | +4.2 | +3.8 | +2.7 |
| 4 × 4.0 µm, 4.0/4.0 | tt | −3.2 | | −6.2 | −3.0 | |
| | ss_hot | −6.6 | | −9.4 | −2.9 | |
| | ff_cold | −0.5 | | −4.0 | −3.6 | |
| 6 × 5.0 µm, 6.0/6.0 | tt | −3.5 | −3.4 | −4.0 | −0.5 | −0.6 |
| | ss_hot | −3.1 | −2.7 | −6.1 | −3.0 | −3.4 |
| | ff_cold | −3.1 | −2.9 | −2.6 | +0.6 | +0.4 |
| 6 × 5.0 µm, 4.0/4.0 | tt | +4.5 | +4.7 | +6.0 | +1.5 | +1.2 |
| | ss_hot | +3.2 | +3.4 | +9.2 | +6.0 | +5.8 |
| | ff_cold | +5.1 | +5.4 | +3.8 | −1.3 | −1.5 |
| 5 × 6.0 µm, 6.0/6.0 (first choice) | tt | −3.8 | −4.5 | −4.0 | −0.2 | +0.5 |
| | ss_hot | −3.5 | −3.9 | −6.1 | −2.6 | −2.2 |
| | ff_cold | −3.4 | −3.9 | −2.6 | +0.8 | +1.3 |

The 4-finger sizings have no extracted figures because their layouts fail LVS (see Area against Magic). The schematic and the extracted block move alike, within 1.6 ps of each other.

At ff_cold, the corner that sets the gap row, the model comes within 1.5 ps of the extracted block's change for four of the five sizings. It is 2.7 ps high for 8 × 6.0 µm with a 6.0/6.0 driver, and against the schematic it is off by −3.6 to +3.8 ps. At ss_hot the model overstates every change, by 2.2 to 8.2 ps against the extracted block, giving 1.6 to 2.7 times the extracted block's change. The bench's change for a given driver hardly depends on the corner (a 4.0/4.0 driver lengthens the extracted gap by 4.7, 3.4 and 5.4 ps at tt, ss_hot and ff_cold), while the model scales it with each corner's time constants (6.0, 9.2 and 3.8 ps). A wider switch alone, 8 × 6.0 µm, is overstated at every corner, by 1.4 to 8.2 ps.

The phase bench prints no gap at half the supply. gaps.txt reads one from the same waveforms with the bench's own reader at half the mean supply. There the model is off by −1.7 to +6.4 ps from the extracted block, with the same pattern as at the threshold.

The first choice overlapped. Its extracted gap at ff_cold is 5.9 ps, and over 30 mismatch samples at ff_cold 4 samples overlap, the worst by 4.8 ps, so `make phases-sky130` would fail with it. The search passed it with 1.85 ps in the gap row (model gap 8.95 ps less the 7.1 ps spread) against a margin of 1.0 ps. The 6.6 ps between the two comes from three places:

| cause | ps |
|---|---|
| anchor's ff_cold gap from the response bench (11.5 ps) where the phase bench reads 9.8 ps | 1.7 |
| model's change 1.3 ps short of the extracted block's | 1.3 |
| samples take 10.7 ps off the first choice's corner gap, where the search file takes the hand sizing's 7.1 ps | 3.6 |

### Area against Magic

`tclsh runs/sizing/area.tcl` writes area.txt in about 10 s. For each sizing it writes the layout script with `bin/rhisp layout` and runs it in Magic the way the Makefile does, in its own folder under build/sizing/area. The top cell's box is then read three ways: in Magic once the script has drawn it (its `quit` held off), in a second Magic run that reads the written GDS back (`select top cell`, `box values`), and with KLayout's bounding box of the GDS.

| switch, last driver, units | search (µm²) | Magic as drawn (µm²) | Magic, GDS read back (µm²) | KLayout, GDS (µm²) | search − read back (µm²) |
|---|---|---|---|---|---|
| 6 × 5.0 µm, 5.0/5.0, 10 of 20 µm (hand) | 38,960.59 | 38,960.59 | 38,961.31 | 38,960.59 | −0.72 |
| 4 × 4.0 µm, 4.0/4.0, 8 of 18 µm | 26,846.53 | 26,846.53 | 26,859.65 | 26,858.99 | −13.11 |
| 8 × 6.0 µm, 6.0/6.0, 12 of 22 µm | 53,357.57 | 53,357.57 | 53,358.35 | 53,357.57 | −0.78 |
| 8 × 6.0 µm, 5.0/5.0, 12 of 18 µm | 38,047.38 | 38,047.38 | 38,048.04 | 38,047.38 | −0.66 |
| 4 × 6.0 µm, 5.0/5.0, 10 of 20 µm | 38,415.08 | 38,415.08 | 38,429.49 | 38,428.77 | −14.41 |

The search's area is Magic's box as drawn, to the nanometre, at every sizing. Read back from GDS the box is 5 nm wider on the left, because Magic's GDS reader makes pwell reach x = −0.005 µm, which the GDS itself does not hold. The 4-finger layouts also come out 0.095 µm wider in GDS than as drawn, under 0.05 % of the area. Their first driver starts at x = −0.025 µm, and the implant that Magic adds around diffusion on GDS output reaches x = −0.150 µm. The sign-off read 38,961 µm² at the hand sizing, which fits either box. The nearest drawable candidate to the 40,000 µm² row has 39,514 µm², so none of these differences moves a candidate across the row.

The 4-finger layouts are not correct, though. Every 4-finger candidate places the first driver of path 0 at x = −0.025 µm, left of the generator's nwell and rails, which start at x = 0. The 25 nm of PMOS diffusion outside the nwell is read as a substrate tap. That shorts the output of drive1 in path 0 to vss, and the extracted netlist holds that path's drive2 gates on vss. `signoff extract` fails LVS on both 4-finger sizings of the gap run (39 nets against 40). The search took these layouts as drawable, and three of the five sizings in its trade of area against rejection had 4 fingers. The layout now refuses them (tests/rows.test, rows.narrow_switch_row).
