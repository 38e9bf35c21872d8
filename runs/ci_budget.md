# CI time of npath4 on sky130A

We timed `bash .ci/run` on a clean clone of main beside shared/, with an empty HOME and CI=true, held to two cores with `taskset -c 0,1`. Nothing had to be installed, because the machine already carried every tool. The job now holds the core and its response bench.

| run | cores | wall time |
|---|---|---|
| whole `.ci/run` | 2 | 239 s |

The parts, from the same run, with the tests timed once more on their own:

| step | wall time |
|---|---|
| tests (`tclsh tests/run.tcl`, 151 cases), of which ngspice runs of the hand-sizing scripts and the ideal-switch response cases take most | 38 s |
| Magic layout run and the tool's fresh views | under 1 s |
| `signoff run`: drc, lvs, pex and rebuilt | 10 s |
| `signoff run`: spec, 33 response runs (three corners and 30 samples) | 165 s |
| `signoff run`: faults, open_bank_lvs and open_bank_loss (3 response runs) with their rebuilds and extraction | 33 s |

One response run on the extracted core takes about 9 s on one thread (runs/response/README.md), against the 25 s that the plan set as a target, so the 33 runs cost about 5 core-minutes against the plan's 14. The plan's budget of about 101 core-minutes for two kits had 51 minutes of wall time on two cores. With today's figures the sky130A part takes about 4 minutes, and the items still to come (LO generator, prediction, blocker bench, the ihp-sg13g2 port and three more faults) have the rest.
