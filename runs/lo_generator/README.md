# LO generator: gaps, power and the filter with real phases

`npath4_lo` drives the core's four switch gates from an 800 MHz clock. These runs measured its dead time at the switch threshold, its supply power and its effect on the filter on the schematic of the generator, before it was laid out, with its first clock buffer (two inverters in series) and a last driver PMOS of 4.0 µm. The tables below were taken at commit 0b489bc. Once the generator was laid out, its clock buffer became a matched splitter and its last driver was sized again on the extracted block, and those runs are in runs/lo_layout/README.md. phases.sh, hand.tcl and split.tcl still run on today's tree, but they then print today's sizing, not these tables.

## Phase bench at the corners and samples

`runs/lo_generator/phases.sh > runs/lo_generator/phases.txt` runs `bin/rhisp phases sky130` at the three corners and 30 mismatch samples at tt and at ff_cold, as CI does. Each run is a 21.25 ns transient from a vdd ramp, with the generator loaded by the core's four switches. The gap is read where gate k − 1 falls and gate k rises through the switch threshold (1 % of the on conductance), and the power is the mean from vdd over four LO periods from 10 ns.

| run | threshold (V) | start (ns) | least gap (ps) | time above threshold (ps) | duty error (%) | power (mW) |
|---|---|---|---|---|---|---|
| tt | 0.983 | 2.44 | 19.5 | 601.3 to 607.1 | 0.64 | 0.438 |
| ss_hot | 0.914 | 3.20 | 36.9 | 577.5 to 593.7 | 1.37 | 0.351 |
| ff_cold | 1.015 | 1.75 | 9.7 | 613.9 to 615.0 | 0.37 | 0.541 |
| 30 samples at tt | 0.983 | 1.05 to 1.84 | 12.6 (sample 11) | 590.7 to 615.6 | 1.05 | 0.439 (sample 5) |
| 30 samples at ff_cold | 1.015 | 0.97 to 1.75 | 5.1 (sample 11) | 606.5 to 623.2 | 0.66 | 0.542 (sample 1) |

The least gap is positive at every corner and in every sample. Every run started from the ramp with no initial condition: the start column gives the first rise of the regular sequence, and the bench fails a run in which any gate does not rise and fall once in every period of the window. The power stays below 0.55 mW everywhere, well under the 4 mW of the lo_power row and the 2 mW we aimed at for ff_cold.

## Power against a hand sum

`runs/lo_generator/hand.tcl` sums C·V²·f over every node that vdd charges at tt (`::rhisp::power::estimate`), with the gate and junction capacitance per µm from views/sky130/devices.tcl. `runs/lo_generator/split.tcl` runs the phase bench without the switches and with layout diffusion on the generator's devices, to see where the difference lies.

| part at tt | bench (mW) | hand (mW) | ratio |
|---|---|---|---|
| whole generator with its switches | 0.4380 | 0.3503 | 1.25 |
| switch gates (bench with less bench without) | 0.1829 | 0.1766 | 1.04 |
| generator alone | 0.2551 | 0.1738 | 1.47 |

The switch gates agree. The logic reads higher than the hand sum, because the per-µm gate capacitance is characterised on a switch finger with its channel at 0.3 V and reads the input of a 0.84 / 1.68 µm inverter as 1.90 fF, where the simulation gives 3.19 fF, and because the hand sum leaves out crowbar current. tests/power.test holds the bench to 0.9 to 1.6 times the hand sum at tt, so a factor of 2 in either fails it.

## The filter with the generator's phases

`runs/lo_generator/response.tcl` runs the response bench on the extracted core from the last sign-off run (`make signoff-sky130` must have run), once with the bench's ideal phases and once with the generator and an 800 MHz clock in their place. Gaps here are at half the supply, as the response bench reads them. The response bench now clocks the whole block itself, so response.tcl and skew.tcl, which take the bench's own phases and the generator's former netlist file, run only on the tree of commit 0b489bc.

| corner | phases | loss (dB) | bandwidth (MHz) | rejection +40 / −40 (dB) | gaps at half supply (ps) | power (mW) |
|---|---|---|---|---|---|---|
| tt | ideal | 1.694 | 17.00 | 12.06 / 12.96 | 40.0 | |
| tt | generator | 1.804 | 17.24 | 12.11 / 12.95 | 18.2 to 21.2 | 0.453 |
| ss_hot | ideal | 1.608 | 14.75 | 12.06 / 12.33 | 40.0 | |
| ss_hot | generator | 1.449 | 14.37 | 11.40 / 11.42 | 30.7 to 36.1 | 0.363 |
| ff_cold | ideal | 1.754 | 19.54 | 11.37 / 12.79 | 40.0 | |
| ff_cold | generator | 2.018 | 20.25 | 11.25 / 12.84 | 13.8 to 16.0 | 0.560 |

With the generator the loss holds at every corner with about 1 dB to spare. The ss_hot bandwidth moves to 0.37 MHz above its 14 MHz limit, because the gap there is longer than the bench's, and the ss_hot rejection falls by 0.66 dB. rf stays at 0.300 V in every run.

## Sizing of the dead time

`runs/lo_generator/skew.tcl` repeats the phase bench at the three corners and the response run at ss_hot and ff_cold for sizings of the generator that differ from the committed one (skew.txt).

| sizing | least gap tt / ss_hot / ff_cold (ps) | ss_hot loss (dB) | ss_hot bandwidth (MHz) | ss_hot rejection (dB) | ff_cold loss (dB) | ff_cold bandwidth (MHz) | ff_cold rejection (dB) |
|---|---|---|---|---|---|---|---|
| committed (last driver 5.0 / 4.0 µm) | 19.5 / 36.9 / 9.7 | 1.449 | 14.37 | 11.40 | 2.018 | 20.25 | 11.25 |
| last PMOS 10.0 µm (balanced) | −23.4 / −15.7 / −27.3 | 2.069 | 15.78 | 12.27 | 4.131 | 26.52 | 9.20 |
| last PMOS 5.0 µm | 7.9 / 22.9 / −0.4 | 1.603 | 14.72 | 11.84 | 2.162 | 20.67 | 11.11 |
| last PMOS 3.0 µm | 37.4 / 58.7 / 25.5 | 1.237 | 13.88 | 10.44 | 1.804 | 19.65 | 11.37 |
| skew early (AND PMOS 0.42 µm, last PMOS 10.0 µm) | 41.2 / 75.6 / 17.1 | 1.260 | 13.96 | 10.80 | 1.990 | 20.23 | 11.25 |

Overlap at ff_cold costs loss fast: the balanced driver fails the 3 dB row there. A long gap at ss_hot takes the bandwidth below 14 MHz and lowers rejection. The committed sizing is the one step between, and doc/design.md explains the choice. The rejection column is the smaller of the two sides.
