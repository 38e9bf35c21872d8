# The LO generator laid out

These runs belong to the generator's layout below the switches (doc/design.md, sections Layout and LO generator). Each script writes the table beside it, and every run that builds a layout builds it from the committed script or from a scratch copy of the tree.

## Phase bench on the extracted block

`runs/lo_layout/phases.sh > runs/lo_layout/phases.txt` does what CI does: it builds the GDS, extracts it with `signoff extract` and runs `bin/rhisp phases sky130` on build/extracted/npath4.spice at the three corners and 30 samples at tt and at ff_cold. `runs/lo_layout/schematic.sh > runs/lo_layout/schematic.txt` runs the same bench on the schematic at the three corners.

| run | least gap at threshold, extracted (ps) | on the schematic (ps) | power, extracted (mW) |
|---|---|---|---|
| tt | 18.8 | 9.8 | 0.776 |
| ss_hot | 34.9 | 25.9 | 0.633 |
| ff_cold | 9.8 | 1.3 | 0.941 |
| 30 samples at tt | 6.3 | | 0.777 greatest |
| 30 samples at ff_cold | 2.7 | | 0.942 greatest |

The layout adds 8.5 to 9 ps of gap at every corner, so the last driver is sized on the extracted block.

## Clock splitter

`tclsh runs/lo_layout/splitter.tcl` runs the phase bench on the schematic twice, with the extracted wiring of ck, ckb and the four divider outputs added as lumped capacitors: once with the first clock buffer (two inverters in series) and once with the matched splitter. splitter.txt holds both tables.

| clock | least gap tt / ss_hot / ff_cold (ps) | time above threshold at tt (ps) |
|---|---|---|
| buffer | 2.4 / 5.3 / 0.8 | 594.0 to 630.6 |
| splitter | 17.3 / 27.1 / 10.7 | 598.2 to 615.6 |

## Last driver

`tclsh runs/lo_layout/skew.tcl` builds the block in a scratch copy for each PMOS width of the last driver, extracts it, runs the phase bench at the corners and 30 samples at ff_cold, and runs the response bench at ss_hot and ff_cold through `signoff sim`. skew.txt holds the table.

| last driver PMOS (µm) | least gap tt / ss_hot / ff_cold (ps) | least over 30 ff_cold samples (ps) | ss_hot loss / bandwidth / rejection | ff_cold loss (dB) / bandwidth (MHz) |
|---|---|---|---|---|
| 4.0 | 32.3 / 51.7 / 21.4 | 11.5 | 1.382 dB / 14.20 MHz / 10.63 dB | 1.921 / 20.00 |
| 4.5 | 25.0 / 42.5 / 15.1 | 5.5 | 1.459 dB / 14.37 MHz / 10.89 dB | 1.976 / 20.13 |
| 5.0 (committed) | 18.8 / 34.9 / 9.8 | 2.7 | 1.526 dB / 14.52 MHz / 11.09 dB | 2.050 / 20.34 |
| 5.5, with 2.75 µm fingers | 13.6 / 28.4 / 5.3 | −5.1 | 1.587 dB / 14.66 MHz / 11.24 dB | 2.127 / 20.58 |

5.0 µm is the widest that keeps every ff_cold sample apart, and each step of 0.5 µm moves the ss_hot bandwidth by about 0.15 MHz.

## Power by stage

`tclsh runs/lo_layout/power.tcl` (after phases.sh) writes the hand estimate of every stage at the three corners, the wiring that the extraction adds to the generator's nets, and the phase bench's power beside them (power.txt). The bench reads 2.1 to 2.2 times the hand sum alone and 1.34 to 1.38 times the hand sum with the wiring.

## Wire resistance

`tclsh runs/lo_layout/resistance.tcl` extracts the block a second time with wiring resistance (a copy of the sign-off's configuration with parasitics = "rc", under build/lo_layout/resistance), runs the phase bench at the three corners on both extractions, and runs the response bench at ss_hot and ff_cold on both. The resistive response runs take about two hours each on one thread. resistance.txt holds the tables.

| figure | capacitance only | with resistance |
|---|---|---|
| least gap at threshold, tt / ss_hot / ff_cold (ps) | 18.8 / 34.9 / 9.8 | 26.1 / 41.5 / 16.0 |
| ss_hot loss / bandwidth / rejection | 1.526 dB / 14.52 MHz / 11.09 dB | 1.400 dB / 14.11 MHz / 10.47 dB |
| ff_cold loss / bandwidth / rejection | 2.056 dB / 20.37 MHz / 11.40 dB | 1.913 dB / 19.66 MHz / 11.28 dB |
| response run on one core | 28 to 32 s | 18 to 21 min |

`tclsh runs/lo_layout/rails.tcl` runs the phase bench on the resistive extraction twice more, once with the vdd and vss resistors at 0.01 Ω and once with those of the four LO lines (rails.txt). The least gaps at tt, ss_hot and ff_cold come back to 21.2, 36.5 and 12.2 ps with ideal rails and to 24.9, 40.4 and 15.0 ps with ideal LO lines, so the rails' resistance takes most of the 6 to 7 ps.
