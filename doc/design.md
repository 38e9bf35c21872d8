# npath4 filter core on sky130A

npath4 is a 4-path filter that shunts a 500 Ω node. Four NMOS switches connect the node `rf` to four capacitor banks, one at a time, each for a quarter of the LO period. Seen from the node, the banks hold the window averages of the signal at f_LO, so the node keeps the in-band signal and the banks short everything else. The result is a band-pass response centred on f_LO = 400 MHz whose width is set by the source resistance and the bank capacitance, not by any inductor.

This document covers the core (switches and banks) and the response bench that measures it. The 25% phase generator comes later, so the four switch gates are ports for now and the bench drives them.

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

So the rf node carries about 100 fF, mostly the switches' own junctions. By the plan's figure of about 0.6 dB for each 100 fF, the loss at ff_cold would come to about 2.4 dB with exact 25 % phases. The response bench measures 1.98 dB there, because its phases leave a gap between switches (see below). The banks also see about 350 fF each of wiring to vss, about 4 % of the bank, which lowers the bandwidth slightly.

## Response bench

Every row of the specification except area is read from one bench, `benches/sky130/response.sp`, which `rhisp bench` writes from the sizing file. It drives rf from a 500 Ω source at rf's DC level and drives the four switch gates from pulse sources, in place of the LO generator that comes later. signoff runs it on the extracted core at the three corners and over the 30 mismatch samples.

| element | setting |
|---|---|
| source | 500 Ω to rf, 0.3 V DC plus ten tones of 5 mV each |
| tones | f_LO − 40, −32, −24, −16, −8, +4, +12, +20, +28 and +40 MHz |
| phases | 0 V to the corner's supply, 400 MHz, 50 ps edges, 40 ps from each falling phase to the next rising one at half the supply |
| transient | 400 ns in 5 ps steps; the first 150 ns settle, the last 250 ns are measured |

The 250 ns window holds 100 LO periods and puts every tone on its 4 MHz grid, so a DFT at each tone frequency reads it without leakage. The control script takes the DFT of rf and of the open-circuit source at every tone, drops the window's last sample so that it closes on whole periods, and writes a tone table into its run folder. The bench's post script, `rhisp measure`, reads that table and prints the figures. It refuses a table whose window, point count, tones or gaps are not the bench's, or whose source does not read back within 1 % of 5 mV, so a run that was cut short or lost a vector fails instead of printing a figure.

When the paths differ, a tone at f_LO + d leaves an image at f_LO − d. No offset in the set therefore has its negative in the set, except the two rejection tones, which share one run as the plan asks. All four phases start high, so the DC operating point charges every bank to rf's level, and 150 ns is about 7 time constants of the banks at ss_hot. The bench's 40 ps gap at mid-rail becomes about 49 ps at the switch threshold of 1.06 V, because the falling gate crosses the threshold earlier and the rising one later.

| figure | read as |
|---|---|
| loss_db | −20·log10\|H\| at f_LO from the fit, with H the rf tone over the open-circuit source tone |
| bw_mhz | distance between the fit's −3 dB points |
| peak_offset_pct | the fit's highest point minus f_LO, in % of f_LO |
| rejection_p40_db, rejection_m40_db | the fit's gain at f_LO minus the gain of the tone at f_LO + 40 MHz, or − 40 MHz |
| rejection_db | the smaller of the two |
| gap_ps | the least of the four gaps between adjacent phases at half the supply, in one LO period near the end of the run |
| fit_error_db | the fit's largest miss at any of its tones |

The fit runs over the eight tones inside ±40 MHz and has the form

    1/|H|² = (p0 + p1·x + p2·x²) / (1 + q1·x + q2·x²)

with x the offset from f_LO. This is the magnitude of a one-pole band-pass over a floor, with its centre, width, gain, floor and lean all free. Multiplied out, it is linear in the five coefficients, and we solve it by least squares with each equation weighted by 1/|H|² at its tone. Because the width is free, a change in the banks shows in the bandwidth (design review case 10).

We first planned a cubic in 1/|H|². On the extracted core it read the loss at ss_hot 0.40 dB high and the width 12 % wide, because 1/|H|² flattens away from the peak toward the floor that the switch resistance sets, and a cubic cannot follow that over ±32 MHz. The fitted form agrees with a dense 2 MHz comb within 0.001 dB of loss and 0.1 % of width at all three corners (runs/response/truth.txt).

The fit stands only where it misses none of its tones by more than 0.02 dB. In `signoff run` the extracted core misses by 0.001 dB at most at every corner and sample, and by 0.003 dB under the open-bank fault. In the review of the fit (design review cases 13 to 17), responses that were not one resonance, such as two humps, a flat top, or 250 Ω switches against 1 pF on rf, missed by 0.05 to 2.3 dB, so they are now refused rather than misread. The peak is the fit's lowest 1/|H|² inside the span of the tones, and it must stand no more than 3 dB above the highest tone, because a narrower peak would fall between tones that cannot place it. The bandwidth also needs both −3 dB points inside the span.

A response with no peak, such as the flat one that OR-gate phases give, must not void the run. Where the fit stands but has no lowest point inside the span, `bw_mhz` and `peak_offset_pct` print nan and the loss is read on a straight line in dB between the nearest tone on each side of f_LO. That line would cut across a peak and read the loss high, so it serves only for a response without one. Where the fit has a peak but an edge lies past the span, the loss and the peak still come from the fit and only the bandwidth prints nan. Where the fit is refused, the loss, the bandwidth, the peak and both rejection figures print nan, since the tones cannot tell the loss at f_LO. signoff counts a nan as no value, so those rows fail and the others are still judged.

### Measured response

From `signoff run signoff/npath4_sky130.toml` on the extracted core with bench phases:

| corner | loss (dB) | bandwidth (MHz) | peak (%) | rejection at +40 / −40 MHz (dB) |
|---|---|---|---|---|
| tt | 1.947 | 17.69 | −0.040 | 12.14 / 13.46 |
| ss_hot | 1.910 | 15.53 | −0.056 | 12.69 / 13.47 |
| ff_cold | 1.978 | 20.21 | −0.020 | 11.26 / 12.97 |
| 30 samples at tt | 1.946 to 1.949 | 17.69 to 17.70 | −0.040 | 12.14 to 12.15 / 13.46 to 13.47 |

The loss, bandwidth and peak rows hold at every corner and sample, and both rejection rows stay out of reach, with the +40 MHz side the smaller everywhere. The bandwidth lies 0.2 to 1.3 MHz below the hand figures of the table above, because the gap between phases and the banks' wiring capacitance both narrow it.

The loss is lower than the 2.4 dB estimate because the bench's gap leaves the node to the source for about 8 % of each period. With ideal switches, the same gap lowers the loss from 1.82 to 1.48 dB (runs/response/ideal.txt). Part of today's margin therefore belongs to the bench phases, and the LO generator's own gap will decide how much of it stays. Over the 30 samples the loss moves by 0.003 dB and the rejection by 0.01 dB.

## Parts to come

The LO generator will make the dead time between adjacent phases from a delay difference in each phase's own path (turn-on slower than turn-off), sized at ff_cold, where overlap costs loss. It will not take it from feedback through the neighbour's driver. runs/interlock shows why: the interlock with the previous switch gate gave gaps of 152 ps at ff_cold to 308 ps at ss_hot, so that all four switches were off together for a quarter to a half of the period. The gap must be simulated at all three corners before the generator is laid out.

The model's prediction, when it comes, must not replace the bench's fit with the model's shape held at the model's width. The fit keeps its free width, and its tests keep a circuit whose banks are 20 % smaller than the others'.
