# Dead time from the gate interlock

Each npath4 phase is an AND of two divider outputs and, in the interlocked form, a third input that is the previous switch gate through a sensing inverter. A switch can then turn on only after its neighbour's gate has fallen and the change has run through the sensing inverter, the AND gate and the whole driver. We built that path at transistor level on sky130A and measured the gap it leaves between adjacent switch gates. A second set of four phases uses no feedback and gets its gap from a skewed AND output inverter (slow turn-on, fast turn-off), sized for about 40 ps at tt.

## Circuit

Both sets are drawn from nfet_01v8 and pfet_01v8 devices with L = 0.15 µm in `phases.sp`. Each phase drives the real switch (`npath4_switch` from `cells/sky130/npath4.spice`, 6 × 5 µm) with rf and the bank side at 0.3 V. The divider outputs are ideal quadrature pulses at 400 MHz with 50 ps edges, so only the interlock or the skew sets the gap.

| stage | NMOS W (µm) | PMOS W (µm) |
|---|---|---|
| sensing inverter on the previous gate | 0.42 | 0.84 |
| NAND3 (interlocked set) | 1.26, three in series | 0.84 |
| NAND2 (skewed set) | 0.84, two in series | 0.84 |
| AND output inverter | 0.42 | 0.84 |
| AND output inverter, skewed | 1.26 | 0.42 |
| driver stage 1 | 0.6 | 1.2 |
| driver stage 2 | 2.5 | 5 |

The two driver stages work at a fan-out of about 4.2 each. In the NAND3 the interlock input is placed at the top of the stack, next to the output, because it always arrives last.

The switch threshold is taken from the model. The runner reads the BSIM vth of a switch finger at its operating point (source and drain at 0.3 V, body at 0 V) and adds the 0.3 V of rf. That gives 1.063 V at tt, 1.007 V at ss_hot and 1.087 V at ff_cold, because vth with 0.3 V of source-body bias is 0.71 to 0.79 V in these models, well above the 0.5 V we had assumed. Note that the threshold lies above mid-rail at every corner, ff_cold included. The gaps at the 50 % crossings are printed as well, and they stand for any threshold near mid-rail, including a 0.8 V guess.

## Running it

The runs were made by `gap.sh` with the gates in `phases.sp`, as they stand at commit 8d38896. Both were taken out when the LO generator's phase bench replaced them (see runs/lo_generator). The script wrote one deck per corner into `build/interlock/CORNER/`, ran ngspice there on one thread (a 9 ns transient, about 10 s each) and printed `gap.txt`. The third LO period was measured. Each gap is the time from gate k-1 falling through the level to gate k rising through it, and the table gives the smallest of the four transitions in that period.

## Results

| corner | threshold (V) | interlock at threshold (ps) | interlock at 50 % (ps) | skewed at threshold (ps) | skewed at 50 % (ps) |
|---|---|---|---|---|---|
| tt, 27 °C, 1.8 V | 1.063 | 214 | 197 | 41 | 25 |
| ss_hot, 125 °C, 1.62 V | 1.007 | 308 | 279 | 87 | 59 |
| ff_cold, -40 °C, 1.98 V | 1.087 | 152 | 145 | 6 | -1 |

The interlock gap splits into its stages as follows (phase 1, 50 % crossings).

| corner | sensing inverter (ps) | NAND3 and inverter (ps) | two driver stages (ps) | sum (ps) |
|---|---|---|---|---|
| tt | 36 | 54 | 108 | 197 |
| ss_hot | 47 | 78 | 154 | 279 |
| ff_cold | 28 | 39 | 78 | 145 |

The four interlock gaps of a period agree to within 0.1 ps. The skewed gaps alternate by 7 to 8 ps between the I and the Q edges, because those edges enter the NAND2 at different places in its stack.

## What it says about the review case

The case holds. The interlocked gap is 214 ps at tt, 308 ps at ss_hot and 152 ps at ff_cold at the switch threshold, against the 40 ps aimed for. It is the sum of the stage delays, as the case says, and the two driver stages alone take 78 to 154 ps, so no resizing of the sensing inverter or the AND gate brings it near 40 ps. With four gaps a period, all four switches are off together for 34 % of the 2.5 ns period at tt, 49 % at ss_hot and 24 % at ff_cold, and each gate is above threshold for only 411 ps of its 625 ps phase at tt.

The skewed gap is a difference between two path delays, so it moves with the corner. Sized for 41 ps at tt, it spreads from 87 ps at ss_hot down to 6 ps at ff_cold, where the two gates cross between mid-rail and the threshold (-1 ps at 50 %). ff_cold is the corner where overlap costs loss (finding 1 of `doc/design_review.rst`), so the skew must be sized there, and the gap at ss_hot will grow with it. At every corner it stays well below the interlock, so a delay difference in each phase's own path is the better way to make the dead time, once its spread at the ff_cold sizing is known.

## What it does not cover

- Loss and rejection. No response bench was run, so the drop in rejection at 40 MHz that the case predicts is not measured here.
- The divider. Its outputs are ideal, with 50 ps edges and no skew between I and Q.
- Wiring on the LO lines, path mismatch and supply noise.
- Optimal sizing. Both sets use a plain taper that was not sized for lo_power, and the skewed gates lack the 1.26 µm load of a sensing inverter (about 4 % of the gate load).
- The skewed scheme sized for 40 ps at ff_cold. That sizing is not part of this run.
- The threshold under signal. vth is taken at zero drain-source voltage with rf at its DC level, and rf swing moves it.
