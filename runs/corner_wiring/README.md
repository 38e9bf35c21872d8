# Corner wiring

These runs back the corner wiring check (`rhisp corners KIT`) and the choice to keep the sign-off's extraction capacitance-only. The design document explains the check under Corner wiring.

| file | made by | holds |
|---|---|---|
| figures.txt | table.tcl, after `make corners-sky130 corners-sg13g2` | loss, bandwidth, peak, rejection, LO power, gap at the threshold and fit miss at each corner of both kits, under four extractions, with the run time of each |
| settle.txt | settle.tcl, after `make corners-sky130` | the fit's miss at each tone at ss_hot under ngspice(hrhc) against tone amplitude and settle time |
| solver.txt | solver.tcl, after both corner checks | the ss_hot resistive run of each kit with KLU and with ngspice's default solver |

The four extractions of figures.txt are the sign-off's own (`signoff sim`, capacitance at nominal rules), the same with `parasitics = "rc"`, the lumped netlist of the check's Magic run in the corner's style, and the check's own resistive run. Run times come from the run folders' file times, with three to six runs sharing an 8-core machine, so they compare runs of one table only.

## The sign-off with resistance

A whole `signoff run` of sky130A with `parasitics = "rc"` and `[spice] options = "klu"` (the configuration of signoff/npath4_sky130.toml with those two settings and a name of its own) ran on the tree of commit 297ee8f on four cores (`taskset -c 0-3`) and took 3,394 s. The spec part, 33 response runs on the 400 ns bench of that commit, took 1,812 s, and the faults, 15 runs on the 500 ns bench that replaced it during the run, took 1,581 s. That is about 226 core-minutes, and with the 500 ns bench throughout it would be more, so the sign-off cannot take resistance within CI's hour on two cores. The same run's figures are not used: the bench changed under 11 of its samples, whose post scripts refused the tables.

## Start-up residue

settle.txt shows that the fit's miss at ss_hot under the high-capacitance style is no property of the response. With a 150 ns settle the miss halves when the tones double and doubles when they halve, as a fixed residue of the start-up would, and it falls to 0.0012 dB once the window opens at 250 ns. The response bench now settles for 250 ns.

## Solver

solver.txt was made at commit b8bb636 by `make corners-sky130 corners-sg13g2` and then solver.tcl, on an 8-core machine that ran a two-core CI job meanwhile. The KLU times are those of the check's own runs, three at a time; the default-solver runs went two at a time. On sky130A KLU took 393 s against 1,355 s, on ihp-sg13g2 14 against 17 s, and the tone tables were the same to the last printed digit on both kits.

The capacitance-only comparison used the tt deck of the sign-off's spec run in a clean-clone `.ci/run` of commit 7b8747a (build/signoff/npath4_sky130/spec/response/tt). It was copied twice, `klu` was taken off the `.option` line of one copy, and each was run as `taskset -c 2 ngspice -b run.sp` twice in turn on an idle machine. KLU took 28.5 and 28.8 s, the default solver 30.2 and 28.3 s, and both response.dat files were byte for byte the sign-off's own. The design document gave about 12 % before, from one earlier pair of runs whose conditions were not recorded; this run does not reproduce it.
