# CI time of npath4

We timed `bash .ci/run` on a clean clone of main beside shared/, with an empty HOME and CI=true, held to two cores with `taskset -c 0,1`. Nothing had to be installed, because the machine already carried every tool. The job now holds the core, its response bench, the characterisation, the prediction and the LO generator's phase bench.

| run | cores | wall time |
|---|---|---|
| whole `.ci/run` (commit 4f71473) | 2 | 661 s |

The parts on two cores. The sign-off steps come from that run's report. The tests and the phase bench were timed on their own in the same clone after it, and the characterisation, the prediction and the layout run come from the run before (commit 2369f92), which they have not changed:

| step | wall time |
|---|---|
| tests (`tclsh tests/run.tcl`, 608 cases), of which the ideal-switch response cases, the model against the time-stepping model, the characterisation decks and four phase-bench runs take most | 104 s |
| `rhisp characterise sky130`, 12 ngspice decks two at a time | 3 s |
| `rhisp predict sky130`, the model at three corners | 8 s |
| Magic layout run and the tool's other fresh views | under 1 s |
| `signoff run`: drc, lvs, pex and rebuilt | 8 s |
| `signoff run`: spec, 33 response runs (three corners and 30 samples) | 155 s |
| `signoff run`: faults, open_bank_lvs, open_bank_loss and open_bank_prediction (6 response runs) with their rebuilds and extraction | 32 s |
| `rhisp phases sky130 --sample-corner "tt ff_cold"`, 63 phase-bench runs (three corners, 30 samples at tt and 30 at ff_cold) | 357 s |

One response run on the extracted core takes about 9 to 11 s on one thread (runs/response/README.md), against the 25 s that the plan set as a target, so the 33 runs cost about 5.5 core-minutes against the plan's 14. A phase-bench run takes about 11 s, so its 63 runs cost about 12 core-minutes, the largest step now. The plan's budget of about 101 core-minutes for two kits had 51 minutes of wall time on two cores. With today's figures the sky130A part takes 11 minutes, and the items still to come (the whole block with the generator, the blocker bench, the ihp-sg13g2 port and two more faults) have the rest. If the budget tightens, the phase bench's step of 1 ps and its 21 ns run are the first places to look.

## With the generator in the response bench

The response bench now clocks the whole block, and its step is 10 ps (runs/response/README.md). On the whole-block schematic a run takes 28 to 30 s on one thread with three running at once, where the core with the bench's own phases took about 10 s at 5 ps. Counting 45 response runs a kit (the three corners, the 30 samples, the faults and the runs still to come), the response bench takes about 22 core-minutes a kit, so 22 minutes of wall time on two cores for the two kits. The phase bench adds 12 core-minutes a kit, and the tests, the builds and the other checks a few minutes, which puts the job near 38 of its 60 minutes.

| step | response run (s) | response runs of two kits on two cores | whole job on two cores |
|---|---|---|---|
| 10 ps | 28 to 30 | about 22 min | about 38 min |
| 5 ps | 48 to 51 | about 37 min | about 54 min |

At 5 ps the job would leave no room for the blocker bench or for the slower runs of an extracted block. These are estimates from runs on the schematic, and the job must be timed again once the whole block is laid out.

## The whole block laid out

With the generator laid out, `signoff run` judges the whole block on its extracted netlist, and the phase bench runs on the extracted block too. `bash .ci/run` on a clean clone of commit 302a809 beside shared/, with an empty HOME and CI=true, held to two cores with `taskset -c 6,7`, exited 0 in 1,350 s. The machine ran other simulations on its other cores meanwhile. The sign-off steps come from that run's report, and the tests and the phase bench were timed again on their own in the same clone and on the same two cores.

| step | wall time |
|---|---|
| tests (`tclsh tests/run.tcl`, 708 cases), now with one layout build and extraction and an ff_cold phase-bench run on it | 102 s |
| characterisation, prediction, Magic layout and the other fresh views | about 15 s |
| `signoff run`: drc, lvs, pex and rebuilt | 8 s |
| `signoff run`: spec, 33 response runs on the extracted block | 541 s |
| `signoff run`: faults, four entries with their rebuilds and 12 response runs | 192 s |
| `make phases-sky130`: extraction and 63 phase-bench runs on the extracted block | 494 s |

The same job on commit 5935b2d, on the same two cores, exited 0 in 1,372 s (spec 551 s, faults 203 s).

A response run on the extracted block takes about 33 s of a core, and a phase-bench run about 15 s. The sky130A part now takes 23 minutes of the hour on two cores, and about 45 core-minutes. The ihp-sg13g2 port will add as much again if its runs cost the same, which would bring the job to about 45 minutes and leave little room for the blocker bench. The phase bench is the first place to look: its 63 runs cost almost as much as the 33 response runs.


## With the sizing search

`bash .ci/run` on a clean clone of commit c93ab3e beside shared/, with an empty HOME and CI=true, held to two cores with `taskset -c 6,7`, exited 0 in 1,875 s. The machine ran other work on its other cores meanwhile. The sign-off steps come from that run's log.

| step | wall time |
|---|---|
| `signoff run`: spec, 33 response runs on the extracted block | 610 s |
| `signoff run`: faults, six entries with their rebuilds and 15 response runs | 304 s |
| `rhisp size sky130` in the fresh views, 810 candidates on one core | about 200 to 280 s (timed on its own, 3 to 5 min) |

The search, the two quarter_switch faults and the slightly longer response runs of the wider switch add about 9 minutes, so the sky130A part now takes 31 minutes of the hour on two cores. The ihp-sg13g2 port cannot add as much again. Before it lands, the phase bench's 63 runs (about 8 minutes here) and the search's screen, which evaluates the model at every corner of about 300 candidates, are the places to save time.

## With the ihp-sg13g2 core

`bash .ci/run` on a clean clone of commit 3862242 beside shared/, with an empty HOME and CI=true, held to two cores with `taskset -c 6,7`, exited 0 in 1,999 s. The job now also sizes the ihp-sg13g2 core, rebuilds its views, runs its `signoff run` and the project's own Magic DRC and KLayout LVS on it. The sign-off steps come from that run's log.

| step | wall time |
|---|---|
| tests (`tclsh tests/run.tcl`, 1053 cases) | not timed alone in this run |
| sky130A `signoff run`: spec, 33 response runs on the extracted block | 528 s |
| sky130A `signoff run`: faults, six entries | 279 s |
| `rhisp size sg13g2` in the fresh views, 252 candidates on one core | about 145 s (timed on its own at commit dab0413) |
| ihp-sg13g2 `signoff run`: drc | 16 s |
| ihp-sg13g2 `signoff run`: spec, 33 response runs on the extracted core | 151 s |
| ihp-sg13g2 `signoff run`: faults, six entries | 81 s |
| `make own-checks-sg13g2` | not timed in this run; about 1 s and 4.5 s for its two checks when timed alone |

A response run on the extracted ihp-sg13g2 core takes about 9 s of a core, since there is no generator to simulate yet. The ihp-sg13g2 part adds about 7 minutes to the job on two cores, which now takes 33 of its 60 minutes. The same job on all 8 cores of the machine (commit 24822bd) exited 0 in 1,065 s. The generator and the whole block on ihp-sg13g2 will make its response runs as long as sky130A's, about 33 s each, which at two cores would add about 9 minutes for the spec and faults and about 8 for its phase bench, near 50 minutes in all.

## With the corner wiring check

`bash .ci/run` on a clean clone of commit a19ed18 beside shared/, with an empty HOME and CI=true, held to two cores with `taskset -c 6,7`, ran for 2,995 s and exited 2, on the open_bank_loss fault alone, which is now listed (commit b86fc34). The machine ran other simulations on its other cores meanwhile. The job now also runs the corner wiring check on both kits, and every response run is a quarter longer, because its window opens at 250 ns instead of 150 ns. KLU in the sign-off configurations saves little on a capacitance-only run (the design document, Corner wiring). Times from the file times of that run's build folder and its log:

| step | wall time |
|---|---|
| tests (1,157 cases), the sky130A fresh views with `rhisp size` and `signoff run` of sky130A, whose spec took 659 s and faults 326 s | 1,367 s |
| `signoff run` of ihp-sg13g2, with its fresh views | 482 s |
| `make phases-sky130` | 477 s |
| `rhisp corners sky130`: three Magic extractions of under 2 s each and three resistive response runs | about 650 s (629 s of response runs) |
| `rhisp corners sg13g2` and the own checks of ihp-sg13g2 | under 60 s |

The job takes 50 of its 60 minutes on two cores. The corner check's three sky130A runs cost about 21 core-minutes, the largest new item. Before the next step adds runs, the phase bench (8 minutes) and the corner check's tt run, which the sign-off's own extraction with resistance matches within 0.002 dB, are the places to look.

A second clean clone, of commit b8bb636, under the same conditions (two cores by `taskset -c 6,7`, other simulations on the other cores) exited 0 in 2,371 s with 1,160 tests passed, sky130A's spec in 461 s and faults in 248 s. The two runs differ by 624 s. The load on the other cores differed between them and was not measured, so 40 to 50 minutes of the 60 is the range to plan with.
