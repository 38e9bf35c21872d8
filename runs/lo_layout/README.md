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

SKEW_TABLE

## Power by stage

`tclsh runs/lo_layout/power.tcl` (after phases.sh) writes the hand estimate of every stage at the three corners, the wiring that the extraction adds to the generator's nets, and the phase bench's power beside them (power.txt). The bench reads 2.1 to 2.2 times the hand sum alone and 1.34 to 1.38 times the hand sum with the wiring.

## Wire resistance

`tclsh runs/lo_layout/resistance.tcl` extracts the block a second time with wiring resistance (a copy of the sign-off's configuration with parasitics = "rc", under build/lo_layout/resistance), runs the phase bench at the three corners on both extractions, and runs the response bench at ss_hot and ff_cold on both. The resistive response runs take about two hours each on one thread. resistance.txt holds the tables.

RESISTANCE_TABLE
