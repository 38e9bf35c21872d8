# npath4 on sky130A

npath4 is a 4-path filter that shunts a 500 Ω node. Four NMOS switches connect the node `rf` to four capacitor banks, one at a time, each for a quarter of the LO period. Seen from the node, the banks hold the window averages of the signal at f_LO, so the node keeps the in-band signal and the banks short everything else. The result is a band-pass response centred on f_LO = 400 MHz whose width is set by the source resistance and the bank capacitance, not by any inductor.

This document covers the core (switches and banks), the 25 % phase generator `npath4_lo` that drives the switch gates from a clock at 2·f_LO, the layout of the whole block, and the response bench that measures it. The whole block is laid out and signed off on its extracted netlist.

| port | direction | function |
|---|---|---|
| rf | inout | the filtered node, DC-coupled at 0.3 V |
| clk | input | rail-to-rail clock at 800 MHz (2·f_LO), 50 % duty |
| vdd | supply | the corner's supply, 1.8 V nominal, which feeds the generator alone |
| vss | supply | ground, bottom plate of every bank and body of every NMOS |

`rhisp netlist sky130` writes every subcircuit of the block into one netlist, `cells/sky130/npath4.spice`.

| subcircuit | ports | contents |
|---|---|---|
| npath4 | rf clk vdd vss | the generator Xlo and the core Xcore, joined by the switch gates lo0 to lo3 |
| npath4_core | rf lo0 lo1 lo2 lo3 vss | four switches, four banks and the dummy ring |
| npath4_lo | clk lo0 lo1 lo2 lo3 vdd vss | the LO generator: clock splitter, latches, NAND2 and phase subcircuits |
| npath4_switch | bank gate rf body | one switch, one instance a finger |
| npath4_unit | top bottom | one MIM unit |

The gates keep the names lo0 to lo3 in the top cell, and the layout labels them there, so that the benches can probe them as v(xdut.lo0) to v(xdut.lo3).

The sizing below was done by hand. The tool now characterises the kit's devices and predicts the bench's figures from them (see Characterisation and Model and prediction), but it does not search for a sizing yet, so the hand sizing stands until the sizing search replaces it.

## How the core works

Take an ideal switch and a bank much larger than the band needs. Over its own quarter of the period, bank k draws no net charge in steady state, so it settles to the average of the source voltage over that window. For a sinusoid at f_LO that is sin(π/4)/(π/4) = 0.900 of the amplitude. The node then carries a four-step staircase, whose fundamental is again 0.900 of the step height. The in-band gain is therefore 0.900² = 8/π², which is the 1.82 dB harmonic loss of an ideal 4-path filter. The power in the staircase's harmonics is lost in the source.

A switch resistance R_sw does not change the window averages, because the average bank current is still zero. During each window the node is a divider between the source and the bank, so its fundamental becomes

    v_rf / v_s = (R_sw + (8/π²)·R_s) / (R_s + R_sw)

which improves the loss slightly. Away from f_LO the banks charge through R_s + R_sw for a quarter of each period, so the -3 dB bandwidth is

    BW = 1 / (π · N · (R_s + R_sw) · C)

with N = 4 and C the capacitance of one bank. Far out of band the node sees R_sw to a bank, and the rejection cannot exceed 20·log10((R_s + R_sw)/R_sw).

## Hand sizing

### rf DC level and switch type

We use NMOS switches (nfet_01v8) rather than transmission gates. A transmission gate would add the PMOS junction to the rf node and need four more complementary phases, and with rf near ground the PMOS adds little conductance. The lower the DC level of rf, the more gate overdrive the NMOS has. The table gives the on-resistance of the chosen switch (6 fingers of 5 µm, L = 0.15 µm, gate at the corner's supply) against rf's DC level, from runs/hand_sizing/ron.sh in the sign-off's ngspice compatibility mode.

| rf DC level (V) | tt (Ω) | ss_hot (Ω) | ff_cold (Ω) |
|---|---|---|---|
| 0.0 | 25.3 | 38.6 | 16.0 |
| 0.3 | 32.1 | 54.5 | 19.4 |
| 0.5 | 42.3 | 83.6 | 23.7 |
| 0.7 | 70.8 | 231.4 | 32.6 |

We set rf at 0.3 V. At that level R_sw stays near a tenth of R_s even at ss_hot, and the node can swing 0.3 V below its level before a switch junction starts to forward-bias. Above 0.5 V the ss_hot resistance rises steeply. The small tones of the response bench stay far inside that room. The stretch row desense is another matter: a 0 dBm blocker at f_LO + 40 MHz (2 V peak open-circuit) still leaves about 0.4 V peak at the node, so the junctions conduct on its negative peaks and R_sw doubles on its positive ones at ss_hot. We expect this DC level to limit desense, and the blocker bench will show by how much.

### Switch width

30 µm gives R_sw·W of 962 Ω·µm at tt, so R_sw = 32 Ω (6 % of R_s). A wider switch buys little, because the loss does not depend on R_sw to first order and the out-of-band floor is already far below the first-order limit near f_LO. It adds junction capacitance to rf, where each 100 fF costs about 0.6 dB of loss, and gate capacitance that the LO drivers must swing. 30 µm is also the width at which the plan's review measured the loss and the LO power.

### Unit capacitor and banks

The unit is a 20 µm × 20 µm cap_mim_m3_1. The kit's model gives 2 fF/µm² over the drawn size grown by 0.15 µm, so a unit is 812 fF at the nominal corner, 914 fF at high capacitance and 716 fF at low. Ten units per path give 8.12 pF, near the 8 pF that puts the bandwidth close to 20 MHz. The floorplan needs an even number of units per path (see the layout section).

### Expected figures

From the relations above, with R_s = 500 Ω and ideal phases.

| corner | R_sw (Ω) | C per path (pF) | BW (MHz) | loss (dB) | rejection bound at ±40 MHz (dB) |
|---|---|---|---|---|---|
| tt | 32.1 | 8.12 | 18.4 | 1.70 | 13.0 |
| ss_hot | 54.5 | 9.14 | 15.7 | 1.63 | 14.3 |
| ff_cold | 19.4 | 7.16 | 21.4 | 1.75 | 11.7 |

The bandwidth lies inside the 14 to 28 MHz window at every corner. The loss leaves more than 1.2 dB for the rf node capacitance and the phase edges, which the transient will show. The rejection bound is 10·log10(1 + (2Δf/BW)²) at Δf = 40 MHz, so the 20 dB rejection rows are out of reach at any bank size that keeps the bandwidth above 14 MHz.

## Layout

The layout is a Magic script that `rhisp layout` writes from the sizing file. Magic draws it in batch into build/sky130/npath4.gds. The banks fill the block's upper right, the switches sit in its lower left corner, and the LO generator lies below the switches, so that no clock line crosses a bank.

| region | x (µm) | y (µm) | holds |
|---|---|---|---|
| bank array | 18.4 to 270.3 | 0 to 126.5 | 40 bank units and 32 dummies on one met3 plate |
| switches | 0.1 to 17.4 | 0.1 to 7.4 | four switches in a p+ guard ring, rf on met2 |
| generator row A | 0.4 to 15.9 | −7.5 to 0.5 | the two driver stages of each phase, under its switch |
| generator row B | 1.1 to 41.0 | −14.3 to −7.0 | the four AND gates, master latch, slave latch, clock splitter |
| channel 1 | 17.6 to 41.0 | −6.1 to −5.2 | ck and ckb to the latches' PMOS clock gates |
| channel 2 | 0.2 to 41.0 | −17.3 to −14.4 | the four divider outputs, a vss shield, ck and ckb |

| figure | value | from |
|---|---|---|
| bounding box | 270.3 µm × 144.1 µm = 38,961 µm² | `signoff run signoff/npath4_sky130.toml`, area row |
| wiring capacitance of the block | 1,761 fF | the same run, pex check |
| wiring capacitance at rf | 30.7 fF, of which 26 fF couples to the banks | the same run's extracted netlist |
| wiring of each LO line | 4.91 to 4.99 fF | the same |
| wiring of each divider output | 12.64 to 12.94 fF | the same |
| wiring of ck and ckb | 16.1 and 13.2 fF | the same |
| rf capacitance, every switch off | 106 fF (tt), 114 fF (ss, 125 °C), 99 fF (ff, −40 °C) | runs/hand_sizing/crf.sh on the core's extraction |

### Core

The 40 units of the four banks sit in four rows of ten, inside a ring of 32 dummy units, on a 20.9 µm pitch. The first row counts the paths 0 1 2 3 0 1 …, the second starts at path 2, and the last two rows are the first two turned end for end. Every path is then point-symmetric about the array's centre, so all four banks share one centroid, and every row holds units of every path. This needs an even number of units per path, which the tool enforces. The table shows the pattern, with D for a dummy.

    D D D D D D D D D D D D
    D 0 1 2 3 0 1 2 3 0 1 D
    D 2 3 0 1 2 3 0 1 2 3 D
    D 3 2 1 0 3 2 1 0 3 2 D
    D 1 0 3 2 1 0 3 2 1 0 D
    D D D D D D D D D D D D

One met3 plate under the whole array is the bottom plate of every unit and is vss. Each active row carries four met4 straps across it, one a path, and each unit's top plate is contacted only under its own path's strap. At the left end every strap goes up to a met5 stub, crosses the dummy ring and drops onto its path's vertical met4 collector bar. The dummies' top plates are joined by one met4 ring that is tied down to the plate, so they are shorted capacitors that LVS drops.

The four switches sit side by side under their collector bars, inside a p+ guard ring that is tied to the bottom plate. Each drain is stacked straight up to its bar. The sources of all four switches are joined by one met2 line of about 16.5 µm, which is the rf port, so rf carries little wiring. Each gate leaves on met2 at the bottom edge, where its LO line arrives from below, and the script labels it lo0 to lo3 there.

So the rf node carries about 100 fF, mostly the switches' own junctions. By the plan's figure of about 0.6 dB for each 100 fF, the loss at ff_cold would come to about 2.4 dB with exact 25 % phases. The generator's dead time leaves the node to the source for part of each period, and the whole block measures 2.05 dB there (see Measured response). The banks also see about 350 fF each of wiring to vss, about 4 % of the bank, which lowers the bandwidth slightly.

### LO generator

`npath4_lo` makes the four switch phases from a clock at 2·f_LO. A clock splitter feeds a divide-by-two, whose two latches give quadrature square waves at 400 MHz, four AND gates pick the 25 % windows out of them, and a driver per phase charges the switch gate. It is drawn from nfet_01v8 and pfet_01v8 alone, every device L = 0.15 µm, and `rhisp netlist sky130` writes it from the sizing file into the block's netlist, `cells/sky130/npath4.spice`. Its layout is described under Layout.

| port | direction | function |
|---|---|---|
| clk | input | rail-to-rail clock at 800 MHz, 50 % duty |
| lo0 to lo3 | output | switch gates, in that order, each high for a quarter of the LO period less the dead time |
| vdd | supply | the corner's supply, 1.8 V nominal |
| vss | supply | ground |

### Circuit

The clock splitter makes ck through two inverters (clk to ckd to ck) and ckb through an always-on transmission gate and one inverter (clk to ckm to ckb). The pass gate's NMOS has its gate on vdd and its PMOS on vss, and it delays the clock about as much as the first inverter does, so ck and ckb switch together. The two output inverters are one subcircuit and carry like loads. Each latch of the divider is differential: two transmission gates write the input pair into a storage pair, two weak cross-coupled inverters hold it, and an output inverter on each side drives the outputs. The master is open while ck is high and the slave while ck is low, and the master takes the slave's outputs crossed, so the pair toggles once per clk period. The master's i then leads the slave's q by one clk period, a quarter of the LO period. We use differential latches so that i and ib come from like inverters at the same moment. A single-ended latch would take the complement one inverter later, and that delay would go straight into the widths of alternate phases.

The splitter replaced a buffer of two inverters in series (clk to ckb to ck) once the generator was laid out. With the buffer, ckb switched one inverter delay before ck, and the wiring of ck lengthened that delay. Each pass gate opens on the earlier of its two clock edges, so the master opened on its PMOS and the slave on its NMOS. The NMOS passes a falling input first and the PMOS a rising one, so the master's outputs crossed early in one direction and the slave's in the other, and the gaps alternated between long and short from one phase to the next. The schematic, with no wiring on ck and ckb, hid most of this. runs/lo_layout/splitter.txt shows it on the schematic with the extracted wiring added as lumped capacitors (15 fF on ck, 13 fF on ckb and on each divider output):

| clock | least gap at threshold, tt / ss_hot / ff_cold (ps) | time above threshold at tt (ps) |
|---|---|---|
| buffer of two inverters | 2.4 / 5.3 / 0.8 | 594.0 to 630.6 |
| splitter | 17.3 / 27.1 / 10.7 | 598.2 to 615.6 |

Phase k is the AND of divider output k, whose rise starts it, and output k − 1, whose fall ends it, in the order i, q, ib, qb (lo0 = i·qb, lo1 = q·i, and so on). The AND is a NAND2 and an inverter. The starting input sits at the top of the NAND stack, next to the output, so every phase starts through the same transistor, and every divider output drives one top and one bottom input, so the four outputs see the same load.

| stage | sizing keys | NMOS W (µm) | PMOS W (µm) |
|---|---|---|---|
| splitter, first inverter on the way to ck | delay_wn, delay_wp | 0.84 | 1.68 |
| splitter, matching pass gate on the way to ckb | match_wn, match_wp | 0.84 | 0.84 |
| splitter, ck and ckb inverters | clock_wn, clock_wp | 1.25 | 2.5 |
| latch transmission gates | pass_wn, pass_wp | 0.84 | 0.84 |
| latch keepers | keep_wn, keep_wp | 0.42 | 0.42 |
| latch output inverters | latch_wn, latch_wp | 0.84 | 1.68 |
| NAND2 (NMOS in series) | nand_wn, nand_wp | 0.84 | 1.68 |
| AND output inverter | and_wn, and_wp | 0.84 | 1.68 |
| first driver | drive1_wn, drive1_wp | 0.84 | 1.68 |
| last driver, skewed | drive2_wn, drive2_wp | 5.0 (2 × 2.5) | 5.0 (2 × 2.5) |
| switch (load) | fingers, finger_w | 30 (6 × 5) | |

The drivers taper by about 4 from the first driver to the last and by 3 into the switch. A device wider than lo_finger_w (2.5 µm) is split into fingers, one instance each, as the switch is. The fingers lie on the 5 nm grid, and where a width does not split evenly the first fingers are 5 nm wider. The layout draws the stages of one finger, and the last two stages with as many NMOS as PMOS fingers, and refuses a sizing that needs more.

### Dead time

Two neighbouring switches must never conduct together, or they short banks that are 90° apart. We read the gap between phases where gate k − 1 falls through the switch threshold and gate k rises through it. The threshold is the gate voltage at which the switch passes 1 % of its on conductance, taken from the characterised conductance table of the corner with rf at 0.3 V: 0.983 V at tt, 0.914 V at ss_hot and 1.015 V at ff_cold. Below it a switch shares charge through more than 100 times its on-resistance.

The dead time comes from the last driver, whose PMOS is no wider than its NMOS (5.0 µm each), where a balanced inverter would have a PMOS about twice as wide. A switch therefore turns on more slowly than its neighbour turns off, and the gate's rising edge crosses the threshold later. With a PMOS of 10 µm the phases overlap by 16 to 27 ps at the threshold, and the ff_cold loss rises to 4.13 dB (runs/lo_generator/skew.txt, on the schematic generator). Any delay difference grows from ff_cold to ss_hot, so we size it at ff_cold and accept what ss_hot gives. Placing the skew in the last stage spreads it a little less than placing it early.

Gaps and power from the phase bench on the extracted block, as CI runs it (runs/lo_layout/phases.sh, runs/lo_layout/phases.txt):

| run | gap at threshold (ps) | time above threshold (ps) | duty error (%) | power (mW) |
|---|---|---|---|---|
| tt | 18.8 | 584.5 to 625.5 | 1.29 | 0.776 |
| ss_hot | 34.9 | 556.6 to 618.9 | 2.15 | 0.633 |
| ff_cold | 9.8 | 600.8 to 627.7 | 0.89 | 0.941 |
| 30 samples at tt | 6.3 least | 569.9 to 640.7 | 1.87 greatest | 0.777 greatest |
| 30 samples at ff_cold | 2.7 least | 591.5 to 637.8 | 1.26 greatest | 0.942 greatest |

The gap is positive at every corner and in every sample. The duty error is the largest difference of a phase's time above half the supply from 25 % of the period. The widths alternate between the phases that start on the master's outputs and those that start on the slave's, by 41 ps at tt and 62 ps at ss_hot on the extracted block, where the schematic alternated by 6 and 16 ps. The master's outputs switch about 20 ps late against the slave's. A stronger matching PMOS (1.68 µm) or weaker clock inverters changed this by less than 10 ps, so the cause lies elsewhere and is not found yet. The specification sets no duty, and the response rows hold with it.

The layout lengthened the gap. On the schematic the committed sizing leaves 1.3 ps at ff_cold (runs/lo_layout/schematic.txt), and the extracted block 9.8 ps, because the drains, the LO lines and the wiring slow the rising edge more than the falling one. The last driver was therefore sized on the extracted block: its PMOS went from 4.0 to 5.0 µm. The phase bench in CI runs on the extracted block for the same reason (see Phase bench).

### Why this gap

The gap trades the loss at ff_cold against the bandwidth and rejection at ss_hot. While every switch is off, the node follows the source. That lowers the loss, lets out-of-band signals through, and leaves each bank connected for less of the period, which narrows the bandwidth. The response bench on the extracted core with the generator in place of its ideal phases gives (runs/lo_generator/skew.txt):

| last driver PMOS (µm) | least gap at threshold, ff_cold / ss_hot (ps) | ff_cold loss (dB) | ss_hot bandwidth (MHz) | ss_hot rejection (dB) |
|---|---|---|---|---|
| 10.0 (balanced) | −27.3 / −15.7 | 4.131 | 15.78 | 12.27 |
| 5.0 | −0.4 / 22.9 | 2.162 | 14.72 | 11.84 |
| 4.0 (chosen) | 9.7 / 36.9 | 2.018 | 14.37 | 11.40 |
| 3.0 | 25.5 / 58.7 | 1.804 | 13.88 | 10.44 |

Once the phases do not overlap, the loss row holds with about 1 dB to spare, so it does not set the dead time. The ss_hot bandwidth does: at 3.0 µm it falls below the 14 MHz limit, and every picosecond of gap there also costs rejection, which is already out of reach. At 5.0 µm the phases overlap at ff_cold. The chosen 4.0 µm is the widest of these PMOS widths, and so the shortest gap, that keeps every ff_cold sample positive (5.1 ps least), and it leaves the ss_hot bandwidth 0.37 MHz above its limit, the thinnest margin of the block.

### Start-up

The phase bench ramps vdd from 0 V in 1 ns with no initial condition on any node and starts the clock at 1.5 ns. The divider has no reset, and at power-up its two sides are alike, so ngspice holds the storage pairs near mid-rail until rounding tips them. On the extracted block the regular sequence of phases then starts between 1.15 and 2.10 ns at every corner and sample (the start column of runs/lo_layout/phases.txt), well before the window from 10 ns. A start before the clock means that a gate rose during the ramp and the first clock edges carried the sequence on from it. The measurement fails any run in which a gate does not rise and fall once in every period of the window, so a divider that stays balanced fails the bench. In silicon, noise settles the pair at once, and which side wins only renames the paths. The bench still relies on ngspice's rounding and gives the divider no deliberate asymmetry (design review case 27).

### Phase bench

`benches/sky130/phases.sp`, written by `rhisp bench sky130 --name phases`, instantiates the whole block as `xdut rf clk vdd 0 npath4`, holds rf at 0.3 V so that the banks settle there through their switches, and runs 21.25 ns at a 1 ps step, about 12 s on one thread. `rhisp phases` includes the block's netlist in each deck: the schematic written from the sizing, or with `--netlist` another one. CI builds the layout, extracts it with `signoff extract signoff/npath4_sky130.toml npath4` and runs the bench on build/extracted/npath4.spice, because on the schematic the gap at ff_cold is too short to be a check (1.3 ps against 9.8 ps). The deck writes the four gates v(xdut.lo0) to v(xdut.lo3), vdd and the supply current with `wrdata`, and `rhisp phases` reads them (rhisp/phases.tcl), prints a row for each run and leaves the run's figures as `name = value` lines in its folder (figures.txt).

| figure | meaning |
|---|---|
| gap | least over the four transitions and the four periods of the window (10 to 20 ns) of gate k's rise through the threshold less gate k − 1's fall |
| width | mean time each gate spends above the threshold |
| duty error | largest difference of a gate's time above half the supply from 25 % |
| power | mean of vdd times the supply current over the whole window |
| start | first rise of the regular sequence, each gate a quarter period after the one before |

CI runs it at the three corners and 30 samples at tt and at ff_cold, and the command fails when any gap is not positive. A test runs it on the extracted block at ff_cold and on a schematic whose last driver has no skew, which overlaps and fails.

### Power

The generator draws 0.633 to 0.942 mW over the corners and at most 0.942 mW over the samples, against the 4 mW row. The response bench reads the same on the whole block within 0.001 mW. The table gives a hand sum of C·V²·f over the nodes that vdd charges, by stage, at tt (`::rhisp::power::estimate`, runs/lo_layout/power.txt), beside the wiring that the extraction adds to the generator's nets.

| stage | hand estimate at tt (µW) |
|---|---|
| splitter (ckd, ck, ckb) | 32.3 |
| latches (storage and outputs) | 48.3 |
| NAND2 and AND inverter | 32.4 |
| first driver (its output and the last driver's gate) | 49.1 |
| last driver (its drains) | 23.5 |
| switch gates | 176.6 |
| sum | 362.2 |
| wiring of the generator's nets, 132 fF | 209.0 |
| phase bench on the extracted block | 776.0 |

The switch gates take about half of the hand sum, and the wiring adds more than half again, mostly the divider outputs, ck and ckb, whose tracks run the length of the generator. The extracted block draws 1.36 times the hand sum with wiring, about what the schematic drew against the hand sum alone (1.25 in runs/lo_generator/split.txt), because the per-µm gate capacitance is characterised on a switch finger with its channel at 0.3 V, which reads a small inverter's input low, and because crowbar current is left out. A test holds the schematic's phase bench to 0.9 to 1.6 times the hand sum without wiring, so a factor of 2 either way fails, and another runs the response bench's control script on a case whose vdd feeds 1.8 kΩ and holds the reading to 1.8 mW within 0.1 %.

## Parts to come

The bench's fit keeps its own free width rather than the model's shape held at the model's width, so a bank error shows in the bandwidth rows. Its tests keep a circuit whose banks are 20 % smaller than the others', and it is tested on the time-stepping model (tests/stepping.test).

The model takes its wiring capacitance from the extraction of the core, and it drives the switches with the bench's former phases (40 ps at half the supply), not with the generator's. Its predictions stay within 0.93 dB, 0.24 dB and 3.0 % of the whole block, inside the prediction rows. The plan asks for the layout plan's own wiring estimate, so that the sizing search can predict a layout before it is drawn. That estimate comes with the sizing search and stands in the pending list until then, and the search must also take the generator's gap from the extracted block rather than the schematic.

The widths of the phases alternate by about 40 ps at tt on the extracted block, and the cause is not found yet (see Dead time). The datasheet must state the clock duty that the figures hold for (design review case 25).
