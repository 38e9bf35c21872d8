# npath4 filter core on sky130A

npath4 is a 4-path filter that shunts a 500 Ω node. Four NMOS switches connect the node `rf` to four capacitor banks, one at a time, each for a quarter of the LO period. Seen from the node, the banks hold the window averages of the signal at f_LO, so the node keeps the in-band signal and the banks short everything else. The result is a band-pass response centred on f_LO = 400 MHz whose width is set by the source resistance and the bank capacitance, not by any inductor.

This document covers the core: switches and banks. The 25% phase generator comes later, so the four switch gates are ports for now.

| port | direction | function |
|---|---|---|
| rf | inout | the filtered node, DC-coupled at 0.3 V |
| lo0 to lo3 | input | switch gates, four non-overlapping 25% phases at 400 MHz, 0 V to vdd |
| vss | supply | ground, bottom plate of every bank and the switches' body |

Every number below is provisional. It comes from a hand calculation, and the sizing search will replace it once the characterisation and the model exist.

## How the core works

Take an ideal switch and a bank much larger than the band needs. Over its own quarter of the period, bank k draws no net charge in steady state, so it settles to the average of the source voltage over that window. For a sinusoid at f_LO that is sin(π/4)/(π/4) = 0.900 of the amplitude. The node then carries a four-step staircase, whose fundamental is again 0.900 of the step height. The in-band gain is therefore 0.900² = 8/π², which is the 1.82 dB harmonic loss of an ideal 4-path filter. The power in the staircase's harmonics is lost in the source.

A switch resistance R_sw does not change the window averages, because the average bank current is still zero. During each window the node is a divider between the source and the bank, so its fundamental becomes

    v_rf / v_s = (R_sw + (8/π²)·R_s) / (R_s + R_sw)

which improves the loss slightly. Away from f_LO the banks charge through R_s + R_sw for a quarter of each period, so the -3 dB bandwidth is

    BW = 1 / (π · N · (R_s + R_sw) · C)

with N = 4 and C the capacitance of one bank. Far out of band the node sees R_sw to a bank, and the rejection cannot exceed 20·log10((R_s + R_sw)/R_sw).

## Hand sizing

### rf DC level and switch type

We use NMOS switches (nfet_01v8) rather than transmission gates. A transmission gate would add the PMOS junction to the rf node and need four more complementary phases, and with rf near ground the PMOS adds little conductance. The lower the DC level of rf, the more gate overdrive the NMOS has. The table gives the on-resistance of the chosen switch (6 fingers of 5 µm, L = 0.15 µm, gate at the corner's supply) against rf's DC level, from runs/hand_sizing/ron.sh.

| rf DC level (V) | tt (Ω) | ss_hot (Ω) | ff_cold (Ω) |
|---|---|---|---|
| 0.0 | 25.4 | 39.1 | 13.8 |
| 0.3 | 31.7 | 54.8 | 15.9 |
| 0.5 | 41.3 | 82.7 | 18.9 |
| 0.7 | 68.1 | 204.2 | 25.1 |

We set rf at 0.3 V. At that level R_sw stays near a tenth of R_s even at ss_hot, and the node can swing 0.3 V below its level before a switch junction starts to forward-bias. Above 0.5 V the ss_hot resistance rises steeply. The small tones of the response bench stay far inside that room. The stretch row desense is another matter: a 0 dBm blocker at f_LO + 40 MHz (2 V peak open-circuit) still leaves about 0.4 V peak at the node, so the junctions conduct on its negative peaks and R_sw doubles on its positive ones at ss_hot. We expect this DC level to limit desense, and the blocker bench will show by how much.

### Switch width

30 µm gives R_sw·W of 950 Ω·µm at tt, so R_sw = 32 Ω (6 % of R_s). A wider switch buys little, because the loss does not depend on R_sw to first order and the out-of-band floor is already far below the first-order limit near f_LO. It adds junction capacitance to rf, where each 100 fF costs about 0.6 dB of loss, and gate capacitance that the LO drivers must swing. 30 µm is also the width at which the plan's review measured the loss and the LO power.

### Unit capacitor and banks

The unit is a 20 µm × 20 µm cap_mim_m3_1. The kit's model gives 2 fF/µm² over the drawn size grown by 0.15 µm, so a unit is 812 fF at the nominal corner, 914 fF at high capacitance and 716 fF at low. Ten units per path give 8.12 pF, near the 8 pF that puts the bandwidth close to 20 MHz. The floorplan needs an even number of units per path (see the layout section).

### Expected figures

From the relations above, with R_s = 500 Ω and ideal phases.

| corner | R_sw (Ω) | C per path (pF) | BW (MHz) | loss (dB) | rejection bound at ±40 MHz (dB) |
|---|---|---|---|---|---|
| tt | 31.7 | 8.12 | 18.4 | 1.70 | 13.0 |
| ss_hot | 54.8 | 9.14 | 15.7 | 1.63 | 14.3 |
| ff_cold | 15.9 | 7.16 | 21.5 | 1.76 | 11.7 |

The bandwidth lies inside the 14 to 28 MHz window at every corner. The loss leaves more than 1.2 dB for the rf node capacitance and the phase edges, which the transient will show. The rejection bound is 10·log10(1 + (2Δf/BW)²) at Δf = 40 MHz, so the 20 dB rejection rows are out of reach at any bank size that keeps the bandwidth above 14 MHz.

## Layout

The layout is a Magic script that `rhisp layout` writes from the sizing file. Magic draws it in batch into build/sky130/npath4.gds.

The 40 units of the four banks sit in four rows of ten, inside a ring of 32 dummy units, on a 20.9 µm pitch. The first row counts the paths 0 1 2 3 0 1 …, the second starts at path 2, and the last two rows are the first two turned end for end. Every path is then point-symmetric about the array's centre, so all four banks share one centroid, and every row holds units of every path. This needs an even number of units per path, which the tool enforces. The table shows the pattern, with D for a dummy.

    D D D D D D D D D D D D
    D 0 1 2 3 0 1 2 3 0 1 D
    D 2 3 0 1 2 3 0 1 2 3 D
    D 3 2 1 0 3 2 1 0 3 2 D
    D 1 0 3 2 1 0 3 2 1 0 D
    D D D D D D D D D D D D

One met3 plate under the whole array is the bottom plate of every unit and is vss. Each active row carries four met4 straps across it, one a path, and each unit's top plate is contacted only under its own path's strap. At the left end every strap goes up to a met5 stub, crosses the dummy ring and drops onto its path's vertical met4 collector bar. The dummies' top plates are joined by one met4 ring that is tied down to the plate, so they are shorted capacitors that LVS drops.

The four switches sit side by side under their collector bars, inside a p+ guard ring that is tied to the bottom plate. Each drain is stacked straight up to its bar. The sources of all four switches are joined by one met2 line of about 16.5 µm, which is the rf port, so rf carries little wiring. The gates leave on met2 at the bottom edge as lo0 to lo3.

| figure | value | from |
|---|---|---|
| bounding box | 270.3 µm × 126.5 µm = 34,196 µm² | `signoff run signoff/npath4_sky130.toml`, area row |
| wiring capacitance of the block | 1,646 fF | the same run, pex check |
| wiring capacitance at rf | 30.7 fF, of which 26 fF couples to the banks | the same run's extracted netlist |
| rf capacitance, every switch off | 106 fF (tt), 114 fF (ss, 125 °C), 99 fF (ff, -40 °C) | runs/hand_sizing/crf.sh on that netlist |

So the rf node carries about 100 fF, mostly the switches' own junctions. By the plan's figure of about 0.6 dB for each 100 fF, the loss at ff_cold should come to about 2.4 dB before the phase edges are counted, inside the 3 dB row but with less margin than the ideal figure suggests. The banks also see about 350 fF each of wiring to vss, about 4 % of the bank, which lowers the bandwidth slightly.

## Parts to come

The LO generator will make the dead time between adjacent phases from a delay difference in each phase's own path (turn-on slower than turn-off), sized at ff_cold, where overlap costs loss. It will not take it from feedback through the neighbour's driver. runs/interlock shows why: the interlock with the previous switch gate gave gaps of 152 ps at ff_cold to 308 ps at ss_hot, so that all four switches were off together for a quarter to a half of the period. The gap must be simulated at all three corners before the generator is laid out.

The response bench will measure the bandwidth with a fit whose width is free, such as the cubic in 1/|H|², and not with the model's shape held at the model's width. Its test uses a time-stepping circuit whose banks differ by 20 % from the model's, and the reported bandwidth must follow the circuit.
