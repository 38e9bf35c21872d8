# Start state of the divider

Both benches hold the master latch's node x at a rail while ngspice solves the operating point, so the divider no longer leaves its balanced state through rounding (doc/design.md, Start-up). `tclsh runs/startup/start.tcl` builds and extracts the block, runs the phase bench at the three corners with x at 0 V and at the supply (`--start-level 0` and `vdd`), and then runs the response bench at tt through `signoff sim`. It writes start.txt.

| node x at t = 0 | gate high at t = 0 | first gate to rise | order of the rises | least gap, tt / ss_hot / ff_cold (ps) |
|---|---|---|---|---|
| 0 V, as the committed benches | lo3 | lo0, at 0.44 to 0.82 ns | lo0, lo1, lo2, lo3 | 18.8 / 34.9 / 9.8 |
| the supply | lo1 | lo2, at 0.44 to 0.82 ns | lo2, lo3, lo0, lo1 | 18.8 / 35.0 / 9.8 |

Either start runs the regular sequence from the first clock edge at every corner, and the two are the same sequence half an LO period apart. Each gate keeps its own width (557 to 628 ps above the threshold) and gaps within 0.1 ps, and the gaps, widths and power are those that the bench gave before it set a start state. The response bench at tt reads a loss of 1.8528 dB, a bandwidth of 17.354 MHz and 0.777 mW, as in runs/whole_block/figures.txt.

`runs/lo_layout/phases.sh` was run again with the committed start (x at 0 V). Its 63 runs, the corners and 30 samples each at tt and ff_cold, run the regular sequence from 0.43 to 0.82 ns, and every gap and width is as before within 0.1 ps.
