# CI time of npath4 on sky130A

We timed `bash .ci/run` on a clean clone of main beside shared/, with an empty HOME and CI=true, held to two cores with `taskset -c 0,1`. Nothing had to be installed, because the machine already carried every tool. The job now holds the core, its response bench, the characterisation and the prediction.

| run | cores | wall time |
|---|---|---|
| whole `.ci/run` | 2 | 271 s |

The parts, from the same run, with the tests and the tool's two new steps timed once more on their own, on two cores:

| step | wall time |
|---|---|
| tests (`tclsh tests/run.tcl`, 424 cases), of which the ideal-switch response cases, the model against the time-stepping model and the characterisation decks take most | 63 s |
| `rhisp characterise sky130`, 12 ngspice decks two at a time | 3 s |
| `rhisp predict sky130`, the model at three corners | 8 s |
| Magic layout run and the tool's other fresh views | under 1 s |
| `signoff run`: drc, lvs, pex and rebuilt | 8 s |
| `signoff run`: spec, 33 response runs (three corners and 30 samples) | 161 s |
| `signoff run`: faults, open_bank_lvs, open_bank_loss and open_bank_prediction (6 response runs) with their rebuilds and extraction | 32 s |

One response run on the extracted core takes about 9 to 11 s on one thread (runs/response/README.md), against the 25 s that the plan set as a target, so the 33 runs cost about 5.5 core-minutes against the plan's 14. The plan's budget of about 101 core-minutes for two kits had 51 minutes of wall time on two cores. With today's figures the sky130A part takes under 5 minutes, and the items still to come (LO generator, blocker bench, the ihp-sg13g2 port and two more faults) have the rest.
