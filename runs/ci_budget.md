# CI time of the npath4 core on sky130A

We timed `bash .ci/run` on clean clones of main, with an empty HOME and CI=true, on a machine with 8 cores, once with all cores and once held to two cores with `taskset -c 0,1`. Nothing had to be installed, because the machine already carried every tool.

| run | cores | wall time |
|---|---|---|
| whole `.ci/run` | 8 | 26.8 s |
| whole `.ci/run` | 2 | 27.3 s |

The parts, timed one by one in the clone on 8 cores:

| step | wall time |
|---|---|
| tests (`tclsh tests/run.tcl`, 87 cases, of which the ngspice runs of the hand-sizing scripts take most) | 20.1 s |
| Magic layout run | 0.3 s |
| `signoff run signoff/npath4_sky130.toml` | 6.7 s |
| of which drc (KLayout deck and Magic's rules) | 5 s |
| of which lvs, pex and the open_bank_lvs fault | 4 s |

The plan budgets 4 core-minutes for characterisation, sizing and layout and 5 for DRC, LVS and extraction on each kit, so the core uses a small part of both. The time will come from the response bench, which is not built yet: 33 runs at the 25 s target would add about 14 core-minutes on each kit.
