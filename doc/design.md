# npath4

npath4 is a 4-path filter that shunts a 500 Ω node. Four NMOS switches connect the node `rf` to four capacitor banks, one at a time, each for a quarter of the LO period. Seen from the node, the banks hold the window averages of the signal at f_LO, so the node keeps the in-band signal and the banks short everything else. The result is a band-pass response centred on f_LO = 400 MHz whose width is set by the source resistance and the bank capacitance, not by any inductor.

This document covers the block on sky130A first: the core (switches and banks), the 25 % phase generator `npath4_lo` that drives the switch gates from a clock at 2·f_LO, the layout of the whole block, and the response bench that measures it. The whole block is laid out and signed off on its extracted netlist. The core alone is also sized, laid out and signed off on ihp-sg13g2, with its gates driven by the bench (see The core on ihp-sg13g2).

| port | direction | function |
|---|---|---|
| rf | inout | the filtered node, DC-coupled at 0.3 V and driven through 500 Ω. The figures hold with no other load on rf; each 100 fF added there costs about 0.6 dB of loss (see Switch width), which the loss row allows up to about 150 fF at ff_cold, where the block reads 2.086 dB with capacitance-only wiring (runs/lo_layout/resistance.txt, see Wire resistance) |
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

The gates keep the names lo0 to lo3 in the top cell, and the layout labels them there, so that the benches can probe them as v(xdut.lo0) to v(xdut.lo3). The layout also labels the master latch's node x, on which the benches set the divider's start state (see Start-up).

The block follows the sizing that `rhisp size sky130` chose (see Sizing search): a switch of 6 fingers of 6.0 µm, banks of 10 units of 20 µm × 20 µm and a last driver of 4.0/4.0 µm. The hand sizing below came first. It is the search's anchor, and the figures of the later sections that name runs of the hand-sized block were measured on it.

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

## Sizing search

`rhisp size sky130` reads the corners and rows of the specification, the device figures and views/sky130/npath4.search.tcl, which holds what the search keeps fixed (switch type and length, rf level, the generator's stages before the last), the grid, the margins and the anchor. The grid covers the switch's fingers (4 to 8) and finger width (4, 5 and 6 µm), the unit capacitor (18, 20 and 22 µm square) and units per path (8, 10 and 12), and the last driver's NMOS and PMOS (4, 5 and 6 µm, the PMOS never the wider). That is 810 candidates, under the file's bound of 1,000. The search takes 3 to 5 min of one core.

Each candidate is judged cheapest first and refused at its first failing row:

| step | figure | refused when |
|---|---|---|
| gap | the phase bench's least gap at the switch threshold, from the delay model, less the spread that 30 samples take off it | under 1 ps at any corner |
| settling | time left in the phase once the gate has risen to 98 % | negative at any corner |
| LO power | the hand power estimate, scaled by the anchor's measured over its estimated power | over 4 mW less 10 % |
| layout | the layout script that `rhisp layout` would write | the layout refuses to draw it |
| area | the box of the script's shapes, equal to Magic's (runs/sizing/area.txt) | over 40,000 µm² |
| model | loss, bandwidth and peak of the LPTV model at every corner, with the delay model's phases and the floorplan's wiring | loss over 2.8 dB, bandwidth outside 14.42 to 27.16 MHz, peak outside ±0.5 % |

The delay model takes the last driver as an RC into the switch gate, with its resistance per µm from the characterised FO4 inverter and its load from the switch's gate, its own drains and the LO line. A switch turns off on its driver's NMOS and the next turns on on its PMOS, so at a level θ of the supply the gap grows by τ_r·ln(1/(1−θ)) and shrinks by τ_f·ln(1/θ). The model moves the anchor's measured gaps by the change of these two terms, with the time constants scaled by 0.65 to fit the anchor's measured difference between the gap at the threshold and at half supply. Against the phase bench at seven sizings it comes within 1.5 ps of the extracted block's change at ff_cold for four of five, and overstates the change at ss_hot by 2 to 8 ps (runs/sizing/gaps.txt). The same model gives the LPTV model its gap at half supply and a linear edge, which brings the prediction at the hand sizing within 0.04 dB of the extracted loss and 1.2 % of its bandwidth at every corner (runs/sizing/hand_prediction.txt), where the bench's former phases missed the loss by 0.11 to 0.24 dB.

The margins come from the model against the extracted hand-sized block (runs/sizing/hand_prediction.txt) and from the spread of its 30 samples at tt: 0.04 dB of model error and 0.08 dB of spread for the loss, 1.2 % and 1.4 % for the bandwidth. The 0.2 dB and 3 % leave room for the model's error at sizings away from the anchor. The gap's spread is 12.5 ps at tt and 10.7 ps at ff_cold, the larger of what the samples took at the hand sizing and at the search's first choice. ss_hot has no samples and takes the tt figure.

Rejection cannot reach its row (see Rejection), so it is the objective. Among the candidates that hold every other row the search takes the largest worst-case rejection over the corners, and among those within 0.1 dB of it the least area, then the better rejection, then the narrower switch. The screen runs the model with 4 pieces an edge, and the best 5 and the trade table are judged again with 12 pieces, passing over any that fail. The trade table prints the least area for each worst-case rejection, from the best candidate down to the least-area one that holds the other rows:

| switch | bank | last driver | area (µm²) | worst rejection, model (dB) | binding row |
|---|---|---|---|---|---|
| 7 × 5.0 µm | 10 × 20 µm | 4.0/4.0 | 38,965 | 11.17 | bandwidth at ss_hot |
| 6 × 6.0 µm (chosen) | 10 × 20 µm | 4.0/4.0 | 38,690 | 11.17 | bandwidth at ss_hot |
| 6 × 5.0 µm | 12 × 18 µm | 5.0/4.0 | 37,398 | 11.01 | bandwidth at ss_hot |
| 5 × 6.0 µm | 12 × 18 µm | 4.0/4.0 | 37,004 | 10.98 | bandwidth at ss_hot |
| 5 × 6.0 µm | 10 × 18 µm | 4.0/4.0 | 32,048 | 9.64 | bandwidth at ff_cold |

So the last 1.5 dB of rejection costs about 6,600 µm², and the bank is held by the ss_hot bandwidth and the area together. runs/sizing/README.md puts the chosen block beside the hand sizing, each from its sign-off run. The chosen block holds every reachable row in 271 µm² less, with its worst rejection 0.08 dB better.

The search's first choice (5 × 6.0 µm with a 6.0/6.0 µm driver) taught us three things (design review cases 45 and 46). Its drivers came 120 nm apart at the narrower switch pitch and failed DRC, every 4-finger layout put its first driver outside the generator's well and failed LVS, and 4 of its 30 ff_cold samples overlapped in the phase bench. The layout now refuses the first two, and the gap row starts from the phase bench's own gap with the larger spread.

### Rejection

The rejection rows cannot be met. With the bandwidth at 14 MHz or more, a first-order response gives at most 10·log10(1 + (80/14)²) = 15.3 dB at f_LO ± 40 MHz, and the measured bandwidths allow 13.5 dB at tt, 15.0 dB at ss_hot and 12.2 dB at ff_cold. An RC network behind a switch cannot fall faster than a single capacitor, because the impedance of any RC one-port falls no faster than 1/f, so no bank makes the response steeper. A 20 dB row at this width needs a response of second order at rf. The three attempts of runs/rejection/README.md reach 11.17 dB (the search's own choice, whose bank is held by the ss_hot bandwidth and the area), 11.15 dB (the widest switch, 54 µm, where the loss and area rows end the width) and 10.94 dB (a two-section RC bank) at their worst corners.

## Layout

The layout is a Magic script that `rhisp layout` writes from the sizing file. Magic draws it in batch into build/sky130/npath4.gds. The banks fill the block's upper right, the switches sit in its lower left corner, and the LO generator lies below the switches, so that no clock line crosses a bank.

The regions below are those of the hand-sized block. The chosen sizing moves them by the switch pitch only.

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
| bounding box, chosen sizing | 38,690 µm² | `signoff run signoff/npath4_sky130.toml` at c85b123, area row |
| bounding box, hand sizing | 270.3 µm × 144.1 µm = 38,961 µm² | the sign-off run of f94b9a3, area row; the rows below are of the same run |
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

### Wiring estimate

The tool works out the wiring of rf and of each bank from the sizing alone (`::rhisp::wiring::estimate`, rhisp/wiring.tcl), so that the model, and later the sizing search, can predict a layout before it is drawn. The estimate takes the core's coordinates from `::rhisp::layout::plan`, the same proc that the layout script is drawn from, and turns them into rectangles with their nets: the plate, the dummy ring, the straps, stubs and bars, the switches with their diffusion cut at the gates, the rf line and the guard ring. Contacts and vias lie inside the metal they join and are left out. Each rectangle is then charged with the kit's extraction figures the way Magic charges them.

| part | how it is charged |
|---|---|
| area | overlap figure for the part over the nearest conductor below that no layer in between covers, area figure to the substrate where nothing lies below |
| sidewall | C·L/(s + offset) to the nearest shape beside an edge on the same layer within the 8 µm halo, half from each of the two edges |
| fringe | sideoverlap figure times the share 2/π·(atan(m·far) − atan(m·near)) that falls on a shape of another layer between the edge and that neighbour, or the halo, less what the layers in between cover, with m = 0.02/µm times the overlap figure of the two layers (Magic's FRINGE_MULT) |
| fringe to the substrate | perimeter figure, less the share that lands on a lower layer or beyond the neighbour |

The figures are copied into the kit's entry in rhisp/kits.tcl from the extract section of sky130A.tech (defaultareacap, defaultperimeter, defaultsidewall, defaultoverlap and defaultsideoverlap of the nominal variants), and tests/wiring.test holds them to the file. The gates and the diffusion only receive charge, because Magic gives a gate no fringe inside the diffusion and the diffusion none at all. The estimate takes about 0.5 s.

Magic sees nothing of a MIM top plate when it charges wiring. A strap therefore couples to the plate at 84.03 aF/µm² over the whole of its length, and that includes the 600 µm² of each bank that lie over the bank's own units, where the top plate sits in between on the bank's own net. That part is about 50 fF a bank. We count it as Magic does, because the sign-off simulates Magic's netlist.

Where the wiring of a bank lies at the hand sizing, for an outer bank and an inner one (the outer straps face the dummy ring on one side):

| part | bank 0 (fF) | bank 1 (fF) |
|---|---|---|
| straps over the plate, 2,497 µm² | 209.8 | 209.8 |
| strap edges, fringe onto the plate | 99.2 | 96.9 |
| strap sidewalls to other banks' straps | 47.4 | 60.9 |
| strap sidewalls to the dummy ring | 9.5 | 1.5 |
| met5 stubs, over the dummy ring and the other paths' bars | 62.3 | 64.2 |
| collector bar | 17.5 | 22.8 |
| switch drain, to rf, its gate, vss and the next switch | 8.9 | 8.8 |
| sum | 454.5 | 464.9 |

rf carries 30.6 fF. Of this, 18.5 fF is the sidewall between the source and drain columns of the switches on met1 and li, 7.2 fF the other coupling to the drains (the met2 straps over the columns and their fringe), 3.3 fF the coupling to the gates and 1.5 fF to vss. runs/wiring/compare.txt holds the estimate against `signoff extract` at the hand sizing, at the chosen sizing and at a sizing with 8 fingers and 8 units of 24 µm × 24 µm a path. Every bank lies within 0.02 % and rf within 0.52 % of the extraction, at all three.

| sizing | rf, estimate / extracted (fF) | banks, estimate (fF) | banks, extracted (fF) |
|---|---|---|---|
| hand | 30.55 / 30.69 | 454.53, 464.90, 462.78, 452.70 | 454.50, 464.85, 462.73, 452.66 |
| 8 fingers, 8 units of 24 µm | 40.01 / 40.20 | 535.73, 547.36, 544.74, 533.51 | 535.69, 547.32, 544.69, 533.47 |

On ihp-sg13g2 the same estimate takes the kit's layers and its figures from ihp-sg13g2-extract.tech. Magic puts the MIM on a plane of its own between Metal5 and TopMetal1, where it only shields, so a TopMetal2 strap couples to the plate only in the gaps between units. Each top plate contact is charged as TopMetal1 with two exceptions, which small cases show (runs/wiring/magic_cases.txt): its edges fringe onto the plate through the MIM, and a strap over it loses that area's substrate figure once more. At the hand sizing and two more, every bank lies within 0.04 % and rf within 0.26 % of `signoff extract` (runs/wiring/compare_sg13g2.txt).

The estimate covers the core alone. It leaves out the generator's shapes below the switches and the poly gates' own fringe outside the diffusion, which is where rf's last 0.14 fF goes. A sizing that brings the generator's lines nearer rf would need those shapes too.

### LO generator

The generator is drawn by the tool in rows of its own devices (rhisp/rows.tcl), with no kit cell. A row has an NMOS band and a PMOS band with a gap of routing between them, the vss rail and its p+ taps beyond the NMOS band and the vdd rail and its n+ taps beyond the PMOS band. A cell is a run of islands, and an island is a strip of diffusion whose columns alternate between contacts and gates, 0.34 µm apart, with one device width in each band. A gate column either carries one poly across the gap, for an inverter pair, or ends two polys on their own contacts, for the two clocks of a transmission gate. Every net that joins more than one column has its own met1 track in the gap, and li stubs from the contacts reach up or down to it. A pin leaves its track on met2, up or down out of the row, and the rows meet through met1 channels. The compiler refuses a cell whose stubs, polys, tracks or pins would meet, and tests/rows.test holds each of those rules just inside and just past its limit.

Row A holds the last two stages of each phase, the first driver and the skewed last driver, straight below its switch. Its NMOS band faces the switches, and the guard ring's lower side is its vss rail. Each driver's output column is strapped in metal from band to band, and its met2 continues straight up to the switch's gate strap. The four drivers are one drawing moved by the switch pitch of 4.17 µm, so the four LO lines are the same length on the same layers, and their mismatch is 0 µm. tests/rows.test holds the four drivers and the four AND gates to be exact copies moved along x. After extraction the lines carry 4.91 to 4.99 fF of wiring. At the 1.2 ps per fF of the review (design review case 23) the 0.08 fF difference is worth about 0.1 ps of gap.

Row B shares row A's vdd rail and n-well. It holds each phase's NAND2 and AND inverter under that phase's driver, mirrored so that the AND output rises on one met2 line into the driver above. To the right of the switches it holds the master latch, the slave latch and the clock splitter. The latches' NMOS clock gates and outputs leave downward into channel 2, their PMOS clock gates upward into channel 1. The four divider outputs run equally long tracks in channel 2, each beside quadrature neighbours only, between row B's vss rail and a vss shield. They therefore load their latches alike, within 0.3 fF. The matched pass gate of the splitter ties its gates to the rails on met2.

The vss rail of row B is tied to the guard ring at the left end and to the bank plate at the right end. vdd enters on met1 at the left end of the shared rail, and clk on met2 at the block's lower edge below the splitter. The bench feeds vdd from an ideal source at the port. With capacitance-only extraction the rails carry no resistance, so the sign-off cannot show supply bounce. The run with resistance extracted does (see Wire resistance): the rails' resistance moves the least gap by 3.8 to 5.0 ps. The block has no decoupling yet, and stronger rails or decoupling stand in the pending list.

### Wire resistance

runs/lo_layout/resistance.tcl extracts the block a second time with the sign-off's own resistance extraction (`parasitics = "rc"`, 3,311 resistors) and runs the phase bench at the three corners and the response bench at ss_hot and ff_cold on both extractions. The response decks use KLU and name the divider's node as the flat netlist does, so that its start state holds (runs/lo_layout/resistance.txt, run at commit b4f99de):

| figure | capacitance only | with resistance |
|---|---|---|
| least gap at threshold, tt / ss_hot / ff_cold (ps) | 26.7 / 42.3 / 16.9 | 34.7 / 50.1 / 24.0 |
| ss_hot loss (dB) | 1.555 | 1.437 |
| ss_hot bandwidth (MHz) | 14.58 | 14.19 |
| ss_hot rejection (dB) | 11.20 | 10.70 |
| ff_cold loss (dB) | 2.086 | 1.974 |
| ff_cold bandwidth (MHz) | 20.42 | 19.88 |
| LO power, ss_hot / ff_cold (mW) | 0.641 / 0.960 | 0.639 / 0.959 |

Resistance lengthens every gap by 7 to 8 ps and moves the loss by 0.11 to 0.12 dB and the ss_hot rejection by 0.50 dB, so it fails the plan's condition for capacitance-only extraction (0.1 dB). runs/lo_layout/rails.tcl finds where the resistance sits, by setting some of its resistors to 0.01 Ω (runs/lo_layout/rails.txt, on the hand-sized block). With the vdd and vss rails ideal the gaps came back by 3.8 to 5.0 ps, and with the four LO lines ideal by about 1 ps. The rails' resistance therefore takes most of it, through the drop that the drivers' edges draw along the rails. The sign-off stays capacitance-only, and the corner wiring check carries the resistance (see Corner wiring).

## Corner wiring

The sign-off extracts the layout once, with the kit's nominal wiring rules and capacitance only, and simulates every corner on that netlist. At 400 MHz that is kinder than the silicon. A bank carries 454 to 466 fF of wiring at nominal rules, 778 to 788 fF under the kit's high-capacitance rules (Magic's ngspice(hrhc) style) and 320 to 326 fF under the low ones, mostly metal3 over metal2, and the rf, switch and bank path has resistance of its own. So we check the block as each corner would build it. `rhisp corners KIT` extracts the GDS with Magic in the style of each corner's passive levels, with a resistor network on every net, runs the committed response bench on that netlist at the corner with `.options klu`, and judges loss, bandwidth, peak and LO power against their rows. CI runs it on both kits (`make corners-KIT`).

| corner | passive levels | Magic style |
|---|---|---|
| tt | nominal | ngspice() |
| ss_hot | res and cap high (wcs on ihp-sg13g2) | ngspice(hrhc) |
| ff_cold | res and cap low (bcs on ihp-sg13g2) | ngspice(lrlc) |

Magic's resistive netlist cannot be simulated as it stands. extresist keeps only the coupling part of a net's capacitance and drops the substrate part of every unlabelled net, so a bank read 96 fF instead of 456 fF (design review case 52). The check therefore takes the resistors and devices from the resistive netlist and every capacitor from the lumped netlist of the same Magic run, and splits each capacitor into four parts between pieces of its two nets, drawn in proportion to what extresist had put on each piece. It fails when Magic wrote another style than the one asked for (it keeps its old style on a name it does not know), when the kit devices differ in number from the schematic's, when rf or a bank carries no resistor, or when the banks' wiring does not rise from the low style through nominal to the high style. IHP's transistors get pre_layout=0, as the sign-off writes them, so that the model does not add its own gate fringe to the extracted one.

The four extractions of each corner, one response run each (runs/corner_wiring/figures.txt, made by runs/corner_wiring/table.tcl after `make corners-sky130 corners-sg13g2` at commit b4f99de):

| sky130A | loss (dB) | bandwidth (MHz) | rejection (dB) | LO power (mW) | gap at threshold (ps) |
|---|---|---|---|---|---|
| tt, capacitance, nominal (the sign-off's) | 1.890 | 17.42 | 11.98 | 0.789 | 28.9 |
| tt, resistance, nominal (the check) | 1.756 | 16.91 | 11.50 | 0.788 | 37.0 |
| ss_hot, capacitance, nominal (the sign-off's) | 1.555 | 14.58 | 11.20 | 0.641 | 43.9 |
| ss_hot, capacitance, hrhc | 1.585 | 14.14 | 11.30 | 0.697 | 45.5 |
| ss_hot, resistance, nominal | 1.437 | 14.19 | 10.71 | 0.639 | 51.5 |
| ss_hot, resistance, hrhc (the check) | 1.421 | 13.63 | 10.19 | 0.692 | 55.9 |
| ff_cold, capacitance, nominal (the sign-off's) | 2.086 | 20.42 | 11.42 | 0.960 | 19.3 |
| ff_cold, resistance, lrlc (the check) | 2.000 | 20.43 | 11.29 | 0.942 | 23.8 |

The high style and the resistance both narrow the ss_hot band, by 0.43 and 0.39 MHz, and together they take it to 13.63 MHz, under the 14 MHz row. That miss stands in signoff/pending with its figure until the block is mended. At ff_cold they pull opposite ways: the low style widens the band by 0.43 MHz and the resistance narrows it by 0.53 MHz. At nominal rules resistance takes 0.11 to 0.13 dB off the loss and lengthens the gap at the threshold by 7 to 8 ps, most of it through the rails (see Wire resistance). At tt the check, which extracts at nominal rules there, and the sign-off's own extraction with resistance (`parasitics = "rc"`) agree within 0.002 dB and 0.02 %. The check's nominal extraction run at ss_hot reads 1.435 dB, 14.18 MHz and 10.71 dB against the sign-off's 1.437 dB, 14.19 MHz and 10.71 dB. That holds the check's extraction against a second one made another way, and leaves the style as what moves ss_hot under the row. The ihp-sg13g2 core moves less: the check reads 1.432, 1.306 and 1.517 dB and 22.30, 19.44 and 25.35 MHz at tt, ss_hot and ff_cold, and loss, bandwidth and peak hold there.

The sign-off stays capacitance-only, at the 30 samples and the faults. A whole `signoff run` of sky130A with `parasitics = "rc"` and KLU took 3,394 s on four cores (spec 1,812 s, faults 1,581 s), about 226 core-minutes, twice CI's hour on two cores. The check carries the resistance at the three corners instead, in CI, with about 25 core-minutes for its three sky130A runs. On the resistive ss_hot extraction KLU took 393 s against 1,355 s with ngspice's default solver on sky130A, and 14 against 17 s on the smaller ihp-sg13g2 network, with the same tones to the last printed digit on both kits (runs/corner_wiring/solver.txt, made by runs/corner_wiring/solver.tcl at commit b8bb636). On a capacitance-only run it saves little: the sign-off's tt deck, taken from the clean-clone CI run of commit 7b8747a and run twice each way on one core, took 28.5 and 28.8 s with KLU and 30.2 and 28.3 s without, and wrote the same tone table as the sign-off (runs/corner_wiring/README.md, Solver). Both sign-off configurations keep it, since it changes no figure.

## Response bench

Every row of the specification except area is read from one bench, `benches/sky130/response.sp`, which `rhisp bench` writes from the sizing file. It instantiates the whole block as `xdut rf clk vdd 0 npath4`, so the generator makes the phases from the clock. Its only ideal elements are the supply, the clock, the tone sources and the 500 Ω source resistor. signoff runs it at the three corners and over the 30 mismatch samples.

| element | setting |
|---|---|
| supply | vdd, DC at the corner's supply |
| clock | clk, 0 V to vdd at 800 MHz, 50 ps edges, 50 % duty, from t = 0 |
| source | 500 Ω to rf, 0.3 V DC plus ten tones of 5 mV each |
| tones | f_LO − 40, −32, −24, −16, −8, +4, +12, +20, +28 and +40 MHz |
| transient | 500 ns in 10 ps steps; the first 250 ns settle, the last 250 ns are measured |

The 250 ns window holds 100 LO periods and puts every tone on its 4 MHz grid, so a DFT at each tone frequency reads it without leakage. The control script takes the DFT of rf and of the open-circuit source at every tone, drops the window's last sample so that it closes on whole periods, and writes a tone table (`response.dat`) into its run folder, with the gate waveforms beside it (`gates.wave`). The bench's post script, `rhisp measure`, reads both and prints the figures.

| line of the tone table | holds |
|---|---|
| window | start and end of the window, and the step |
| power | mean of vdd times the current that vdd delivers, over the window, in W |
| gap k | the gap into phase k at half the supply |
| points | samples of the window on the step grid |
| level | rf's DC level, and the means of rf and of the source over the window |
| tone | a tone's frequency and its amplitudes at rf and at the open-circuit source |

`rhisp measure` refuses a table whose window, step, point count, tones or gaps are not the bench's, whose power line is missing, unreadable or not positive, whose source does not read back within 1 % of 5 mV, or whose rf and source do not sit within 5 mV of rf's DC level on average over the window. A run that was cut short, lost a vector or lost its bias therefore fails instead of printing a figure. A block that switches always draws power from vdd, so a reading of zero or less means a sign or a probe gone wrong.

The first tone's source carries rf's DC level both as its dc value and as the sine's offset. In ngspice the dc value sets only the operating point, so with a zero offset the node starts at 0.3 V and then settles to 0 V, which is what the bench did until the model exposed it (design review case 18).

When the paths differ, a tone at f_LO + d leaves an image at f_LO − d. No offset in the set therefore has its negative in the set, except the two rejection tones, which share one run as the plan asks.

The block starts from the DC operating point with vdd at the corner's supply and the master latch's node x held at 0 V (see Start-up), and the clock runs from t = 0. The divider runs its sequence from the first clock edge, and the banks then charge to rf's level through the switches. The settle was 150 ns, about 7 time constants of the banks at ss_hot on the schematic, where a 300 ns settle moved no tone by more than 0.004 dB (runs/response/step.txt). On the extracted block at ss_hot under the high-capacitance wiring rules that was not enough. A residue of the start-up, about 10 µV and the same at any tone amplitude, was still on the tones, and the fit missed them by 0.0175 dB, 0.025 dB with wiring resistance, against its 0.02 dB limit. The window now opens at 250 ns, where the miss is 0.0012 dB, as at 300 ns (runs/corner_wiring/settle.txt). Every response run is a quarter longer for it.

The switch gates are inner nets of the block. The deck measures the four gaps at half the supply in one LO period from 450 ns, and writes the four gates over the last five LO periods (487.5 to 500 ns) into gates.wave. Given a corner (SIGNOFF_CORNER under signoff), `rhisp measure` takes that corner's switch threshold from views/sky130/devices.tcl as the phase bench does (see Dead time), and prints the least gap through it over the first four of those periods. Each gap runs from a gate's fall to the next gate's first rise after the first gate rose. The 75 % phases that OR gates make therefore read as an overlap of half a period less the gap, and the run still prints every figure.

The step is 10 ps. Against runs at 2.5 ps at tt and ff_cold, 5 ps moves no tone by more than 0.005 dB and 10 ps moves them by up to 0.036 dB. At 10 ps the loss moves by up to 0.025 dB, the bandwidth by 0.6 %, the rejection by 0.054 dB and the power by 0.2 %, all at ff_cold. Against 5 ps, the ss_hot bandwidth, the thinnest margin, moves by 0.007 %. A run on the whole-block schematic takes 28 to 30 s at 10 ps against 48 to 51 s at 5 ps (runs/response/step.txt). At 5 ps the response runs of two kits would take most of the CI hour on two cores (runs/ci_budget.md).

| figure | read as |
|---|---|
| loss_db | −20·log10\|H\| at f_LO from the fit, with H the rf tone over the open-circuit source tone |
| bw_mhz | distance between the fit's −3 dB points |
| peak_offset_pct | the fit's highest point minus f_LO, in % of f_LO |
| rejection_p40_db, rejection_m40_db | the fit's gain at f_LO minus the gain of the tone at f_LO + 40 MHz, or − 40 MHz |
| rejection_db | the smaller of the two |
| gap_ps | the least of the four gaps between adjacent phases at half the supply, in one LO period from 360 ns |
| fit_error_db | the fit's largest miss at any of its tones |
| lo_power_mw | mean of vdd times the current that it delivers over the window, in mW |
| threshold_gap_ps | the least gap at the corner's switch threshold over four LO periods at the end of the run, printed with a corner |

The fit runs over the eight tones inside ±40 MHz and has the form

    1/|H|² = (p0 + p1·x + p2·x²) / (1 + q1·x + q2·x²)

with x the offset from f_LO. This is the magnitude of a one-pole band-pass over a floor, with its centre, width, gain, floor and lean all free. Multiplied out, it is linear in the five coefficients, and we solve it by least squares with each equation weighted by 1/|H|² at its tone. Because the width is free, a change in the banks shows in the bandwidth (design review case 10).

We first planned a cubic in 1/|H|². On the extracted core it reads the loss at ss_hot 0.86 dB high and the width 28 % wide, because 1/|H|² flattens away from the peak toward the floor that the switch resistance sets, and a cubic cannot follow that over ±32 MHz. The fitted form agrees with a dense 2 MHz comb within 0.004 dB of loss and 0.1 % of width at all three corners (runs/response/truth.txt).

The fit stands only where it misses none of its tones by more than 0.02 dB. In `signoff run` the extracted block misses by 0.014 dB at most (at ss_hot) and by 0.004 dB over the samples (runs/whole_block/figures.txt). In the review of the fit (design review cases 13 to 17), responses that were not one resonance, such as two humps, a flat top, or 250 Ω switches against 1 pF on rf, missed by 0.05 to 2.3 dB, so they are now refused rather than misread. The peak is the fit's lowest 1/|H|² inside the span of the tones, and it must stand no more than 3 dB above the highest tone, because a narrower peak would fall between tones that cannot place it. The bandwidth also needs both −3 dB points inside the span.

A response with no peak, such as the flat one that OR-gate phases give, must not void the run. Where the fit stands but has no lowest point inside the span, `bw_mhz` and `peak_offset_pct` print nan and the loss is read on a straight line in dB between the nearest tone on each side of f_LO. That line would cut across a peak and read the loss high, so it serves only for a response without one. Where the fit has a peak but an edge lies past the span, the loss and the peak still come from the fit and only the bandwidth prints nan. Where the fit is refused, the loss, the bandwidth, the peak and both rejection figures print nan, since the tones cannot tell the loss at f_LO. signoff counts a nan as no value, so those rows fail and the others are still judged.

### Measured response

From `signoff run signoff/npath4_sky130.toml` on the extracted block, gathered by runs/whole_block/table.tcl into runs/whole_block/figures.txt:

| corner | loss (dB) | bandwidth (MHz) | peak (%) | rejection at +40 / −40 MHz (dB) | gap at half supply / at threshold (ps) | LO power (mW) |
|---|---|---|---|---|---|---|
| tt | 1.853 | 17.35 | −0.038 | 11.97 / 13.30 | 12.5 / 20.3 | 0.777 |
| ss_hot | 1.526 | 14.52 | −0.033 | 11.09 / 11.78 | 21.8 / 36.8 | 0.633 |
| ff_cold | 2.050 | 20.34 | −0.036 | 11.41 / 13.17 | 9.3 / 11.5 | 0.942 |
| 30 samples at tt | 1.756 to 1.928 | 17.12 to 17.53 | −0.046 to −0.030 | 11.84 to 12.01 / 12.85 to 13.55 | −0.6 to 18.1 / 8.1 to 26.4 | 0.775 to 0.778 |

The loss, bandwidth, peak, lo_power and prediction rows hold at every corner and sample, and both rejection rows stay out of reach, with the +40 MHz side the smaller everywhere. The thinnest margins are the ss_hot bandwidth, 0.52 MHz above its 14 MHz limit, and the ff_cold loss, 0.95 dB inside its 3 dB limit. The samples spread the loss by 0.17 dB, where the bench's own phases spread it by 0.003 dB, because mismatch in the generator moves each sample's gaps. At half the supply one sample's gates overlap by 0.6 ps, but at the switch threshold every sample keeps at least 8.1 ps. The block also holds every reachable row at five crossings of the specification's ranges, with the least bandwidth margin still at ss_hot (runs/crossings/README.md).

Before the generator was laid out, the bench drove the extracted core's gates with its own phases, 0 V to the supply at 400 MHz with 50 ps edges and 40 ps from each falling phase to the next rising one at half the supply. All four started high, so the operating point charged every bank to rf's level. From `signoff run signoff/npath4_sky130.toml` at commit 0b489bc with those phases:

| corner | loss (dB) | bandwidth (MHz) | peak (%) | rejection at +40 / −40 MHz (dB) |
|---|---|---|---|---|
| tt | 1.694 | 17.00 | −0.017 | 12.06 / 12.96 |
| ss_hot | 1.608 | 14.75 | −0.035 | 12.06 / 12.33 |
| ff_cold | 1.754 | 19.54 | +0.002 | 11.37 / 12.79 |
| 30 samples at tt | 1.692 to 1.695 | 16.99 to 17.00 | −0.018 to −0.017 | 12.05 to 12.06 / 12.95 to 12.97 |

The bandwidth there lay 1.0 to 1.9 MHz below the hand figures of the table above, because the gap between phases and the banks' wiring capacitance both narrow it. The bench's gap left the node to the source for about 8 % of each period, and with ideal switches the same gap lowers the loss from 1.82 to 1.48 dB (runs/response/ideal.txt). The generator's gap is shorter at tt and ff_cold, so the whole block reads 0.16 dB more loss at tt and 0.30 dB more at ff_cold than the core did with the bench's phases. At ss_hot its gap is about as long, and the loss is 0.08 dB lower.

## Characterisation

`rhisp characterise sky130` runs the kit's devices in ngspice at the three corners of the specification and writes `views/sky130/devices.tcl`. Every deck carries the model header that the sign-off writes for its corner and runs in its own folder under build/characterise, on one thread, four at a time. The switch is characterised as one 5 µm finger with the source and drain areas of the layout, at rf's DC level of 0.3 V, and every figure is kept per µm of width.

| figure | how | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| R_on·W (Ω·µm) | channel conductance with the gate at the corner's supply | 962 | 1642 | 580 |
| R_on of the 30 µm switch (Ω) | | 32.1 | 54.7 | 19.3 |
| conductance against gate voltage | 1 mV across the channel, gate from 0 V to the supply in 50 mV steps | table | table | table |
| C at source and drain tied (fF/µm), off / on | AC at 400 MHz, every gate voltage | 1.26 / 2.44 | 1.39 / 2.55 | 1.14 / 2.31 |
| C_junction (fF/µm) | AC at the source of an off finger, overlap included | 0.63 | 0.69 | 0.57 |
| C_gate (fF/µm) | gate charge from 0 V to the supply, over the supply | 1.14 | 1.09 | 1.19 |
| FO4 inverter delay / 20–80 % edge (ps) | 1 µm NMOS, 2 µm PMOS, driving four copies | 69.8 / 68.0 | 98.2 / 94.3 | 53.1 / 55.0 |
| inverter energy (fJ per cycle and µm of NMOS) | supply charge over one cycle, load included | 57.9 | 47.4 | 70.2 |
| MIM unit, 20 µm × 20 µm (fF) | area, perimeter and fixed terms solved from three sizes, checked at a fourth | 812 | 914 | 716 |

The PMOS figures are in the file too. With its source at 0.3 V the PMOS barely conducts at any gate voltage, which is why the core uses NMOS switches. Four off switches put 4 × 30 µm × 0.63 fF/µm = 76 fF on rf at tt, and the extracted 106 fF (Layout) leaves 31 fF for the wiring.

The gate voltage at which the switch reaches 1 % of its on conductance is 1.00 V at tt, 0.95 V at ss_hot and 1.05 V at ff_cold. It lies above mid-rail at every corner, so phases that cross at half the supply do not yet overlap at the switches. The LO generator's phase bench and the response bench read their gaps at this level (see LO generator).

## Model and prediction

`rhisp predict sky130` reads the devices file and the sizing file and writes `views/sky130/npath4.prediction.tcl`, the figures that the response bench should read at each corner. The response bench's post script compares its own figures with that file for the corner it runs at and prints the differences, which the three predicted rows hold to 1.5 dB, 1.5 dB and 15 %.

The model is the circuit of the core taken as linear and periodically time-varying. Over one LO period every switch has a conductance and a capacitance that follow its gate voltage, read from the characterised tables, and the period is cut into segments at every edge, with each 50 ps edge cut into 12 pieces. Within a segment the circuit is linear with constant elements, so a tone at f gives a state X(t)·e^(j2πft) whose periodic part maps exactly from the start of the segment to its end through the matrix exponential. Requiring X to repeat after one period gives the steady state, and the mean of rf's X over the period is the node's response at f. Charges are the states, so charge is kept where a switch's channel appears or vanishes. Half of each switch's capacitance sits on rf and half on its bank. The model adds the wiring of the floorplan's estimate (see Wiring estimate under Layout): 30.5 fF at rf and 458.7 fF at each bank for the hand sizing, the mean of the four banks, all of it taken as if to ground. It then reads its own response the way the bench does: the gain at f_LO, the peak within ±20 MHz, the −3 dB points about the peak and the two sides at ±40 MHz.

A second calculation checks the model. `rhisp/stepping.tcl` integrates the same circuit with ideal switches in time, with every tone at once, and takes the bench's DFT of the result. The two agree within 0.005 dB at every bench tone for exact quarters, for a 40 ps gap, for overlapping phases, with capacitance on rf and with one bank 5 % short (tests/model.test). With ideal switches the model gives 1.819 dB against the hand 1.820 dB (the 1.82 dB harmonic loss with 1 Ω switches), and a bandwidth 0.27 % below 1/(π·4·(R_s + R_sw)·C). The response bench in ngspice on a behavioural core, whose switches follow the characterised conductance table at tt, reads the same loss, bandwidth and rejection as the model within 0.001 dB, 0.02 % and 0.002 dB (runs/prediction/behavioural.txt).

| corner | predicted loss (dB) | bandwidth (MHz) | rejection +40 / −40 (dB) | loss difference (dB) | bandwidth difference (%) | rejection difference (dB) |
|---|---|---|---|---|---|---|
| tt | 1.741 | 17.28 | 11.98 / 12.77 | 0.05 | 1.7 | 0.07 |
| ss_hot | 1.642 | 14.97 | 12.01 / 12.19 | 0.03 | 1.4 | 0.05 |
| ff_cold | 1.811 | 19.88 | 11.29 / 12.59 | 0.06 | 1.7 | 0.08 |

The differences are against the extracted core in `signoff run signoff/npath4_sky130.toml`, driven by the bench's former phases, so all three predicted rows hold with wide margin. The predictions in the table took 31 fF and 460 fF of wiring from the extraction. With the estimate's 30.5 fF and 458.7 fF the loss falls by 0.002 dB, the bandwidth by 0.002 MHz and the rejection by at most 0.0014 dB at every corner. Against the schematic, which lacks the wiring and the source and drain areas, the loss differs by 0.28 dB at every corner (runs/prediction/compare.txt). The model reads the −40 MHz side 0.14 to 0.20 dB low.

The model now takes the generator's phases from the delay model of the sizing search (see Sizing search): the anchor's measured gap at half supply, moved by the sizing's last driver, and a linear edge of the same 20 to 80 % time. At the chosen sizing it misses the extracted block by at most 0.15 dB of loss (ss_hot), 1.3 % of bandwidth and 0.26 dB of rejection (runs/sizing/README.md).

`rhisp predict` also prints the passive-mixer relations (4-1) to (4-3) of "Advances in Integrated Circuit Design and Implementation for New Generation of Wireless Transceivers", section IV.2, beside the model. The core has no baseband resistor, so Z(f_LO) and the blocker attenuation of (4-3) are unbounded. With the bank's impedance for Z_IN(Δω) in (4-2) and the 500 Ω source in front, the relations give no loss, the same rejection on both sides (14.7 dB at tt) and 14.2 MHz of bandwidth at tt. The model gives 1.74 dB, 12.0 and 12.8 dB, and 17.3 MHz, because the relations leave out the harmonic loss and the source's share of the width and assume a current drive.

The model also shows the trends of design review findings 1 and 2 (runs/prediction/trends.txt). At ff_cold with 60 ps edges and ideal 8 pF banks, the loss is 2.08 dB with the phases crossing at mid-rail, 3.03 dB with 20 ps of overlap and 6.20 dB with 40 ps, and it falls to 1.63 dB with a 40 ps gap. Every 50 fF added on rf costs 0.26 to 0.29 dB there.

## LO generator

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

The dead time comes from the last driver, whose PMOS is no wider than its NMOS (5.0 µm each), where a balanced inverter would have a PMOS about twice as wide. A switch therefore turns on more slowly than its neighbour turns off, and the gate's rising edge crosses the threshold later. With a PMOS of 10 µm the phases overlap by 16 to 27 ps at the threshold, and the ff_cold loss rises to 4.13 dB (runs/lo_generator/skew.txt, on the schematic generator). Of the specification's three corners ff_cold gives the least gap, so we size it there. At the top of the supply range and 125 °C the gap is shorter than at ff_cold, because the switch threshold falls with temperature towards half the supply. That was measured outside the project's runs, none of which pairs 1.98 V with 125 °C. Placing the skew in the last stage spreads it a little less than placing it early.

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

The gap trades the loss at ff_cold against the bandwidth and rejection at ss_hot. While every switch is off, the node follows the source. That lowers the loss, lets out-of-band signals through, and leaves each bank connected for less of the period, which narrows the bandwidth. runs/lo_layout/skew.tcl builds the block with four PMOS widths of the last driver, extracts each, and runs the phase bench and the response bench on it (runs/lo_layout/skew.txt):

| last driver PMOS (µm) | least gap at threshold, tt / ss_hot / ff_cold (ps) | least over 30 ff_cold samples (ps) | ss_hot loss (dB) | ss_hot bandwidth (MHz) | ss_hot rejection (dB) | ff_cold loss (dB) |
|---|---|---|---|---|---|---|
| 4.0 | 32.3 / 51.7 / 21.4 | 11.5 | 1.382 | 14.20 | 10.63 | 1.921 |
| 4.5 | 25.0 / 42.5 / 15.1 | 5.5 | 1.459 | 14.37 | 10.89 | 1.976 |
| 5.0 (chosen) | 18.8 / 34.9 / 9.8 | 2.7 | 1.526 | 14.52 | 11.09 | 2.050 |
| 5.5 (2.75 µm fingers) | 13.6 / 28.4 / 5.3 | −5.1 | 1.587 | 14.66 | 11.24 | 2.127 |

Once the phases do not overlap, the loss row holds with about 1 dB to spare, so it does not set the dead time. The ss_hot bandwidth does: every picosecond of gap there narrows it, and at 4.0 µm it is only 0.20 MHz above the 14 MHz limit. Each picosecond also costs rejection, which is already out of reach. At 5.5 µm a sample at ff_cold overlaps. The chosen 5.0 µm is the widest of these PMOS widths, and so the shortest gap, that keeps every ff_cold sample positive (2.7 ps least), and it leaves the ss_hot bandwidth 0.52 MHz above its limit, the thinnest margin of the block. Wiring resistance, which the sign-off does not extract, lengthens every gap by about 6 to 8 ps and takes 0.41 MHz off that margin (see Wire resistance under Layout).

### Start-up

The divider has no reset, and at power-up its two sides are alike. Left to itself, ngspice holds the storage pairs near mid-rail until rounding tips them, so the start would rest on the order of the netlist (design review case 27). Both benches therefore set the start state. The supply and the clock run from t = 0, and `.ic v(xdut.xlo.xmaster.x)=0` holds the master latch's node x at 0 V while ngspice solves the operating point. The transient then starts from that point with x released, since the benches do not use `uic`. The phase bench used to ramp vdd from 0 V, and we dropped the ramp, because with the supply at 0 V in the operating point a node held at 0 V is no asymmetry at all.

The clock is low at t = 0, so the slave is open and follows the master. x at 0 V gives i = q = 0 and ib = qb = 1, so lo3 is high, and the first rising clock edge flips the master and starts lo0. x at the supply gives the opposite state, with lo1 high and lo2 first. `rhisp phases --start-level vdd` runs the phase bench that way. runs/startup/start.tcl runs both starts on the extracted block at the three corners (runs/startup/start.txt):

| node x at t = 0 | gate high at t = 0 | first gate to rise | regular sequence from, tt / ss_hot / ff_cold (ns) | least gap, tt / ss_hot / ff_cold (ps) |
|---|---|---|---|---|
| 0 V, as the benches | lo3 | lo0 | 0.58 / 0.82 / 0.44 | 18.8 / 34.9 / 9.8 |
| the supply | lo1 | lo2 | 0.58 / 0.82 / 0.44 | 18.8 / 35.0 / 9.8 |

Both starts give lo0, lo1, lo2 and lo3 in turn from the first clock edge, each gate above the threshold for 557 to 628 ps of its 625 ps quarter. They are the same sequence half an LO period apart, and every gate keeps its own width and gaps within 0.1 ps, so the start state renames no path. With x at 0 V the 30 samples at tt and the 30 at ff_cold also run the regular sequence from 0.43 to 0.82 ns, with the gaps they had before within 0.1 ps (runs/lo_layout/phases.txt). In silicon, noise settles the pair at once and either side can win, which the two starts cover. The response bench at tt on the extracted block, started with x at 0 V, reads the loss, bandwidth and rejection of runs/whole_block/figures.txt within 0.001 dB and 0.003 MHz. Its gaps, which it reads over the last few periods only, move by up to 0.4 ps (12.2 against 12.5 ps at half the supply).

The extracted netlist is flat, and the sign-off names only the nets that it can match to the schematic one for one. The divider's two sides are alike, so x would come out with a made-up name. The layout therefore labels x as xlo_xmaster_x, which is how the extraction spells the schematic's xlo.xmaster.x. `signoff sim` rewrites the response bench's node to that spelling, and `rhisp phases` does the same when its netlist holds no npath4_lo subcircuit. Note that ngspice only warns of an initial condition on a node that does not exist, and then runs on with a balanced divider. The phase bench therefore writes the level of x at t = 0 into phases.dat, and `rhisp phases` refuses a run in which it lies more than 10 % of the supply from both rails. The sign-off fails the response bench on the same warning.

### Phase bench

`benches/sky130/phases.sp`, written by `rhisp bench sky130 --name phases`, instantiates the whole block as `xdut rf clk vdd 0 npath4`, starts it as the response bench does (see Start-up), holds rf at 0.3 V so that the banks settle there through their switches, and runs 21.25 ns at a 1 ps step, about 12 s on one thread. `rhisp phases` includes the block's netlist in each deck: the schematic written from the sizing, or with `--netlist` another one. CI builds the layout, extracts it with `signoff extract signoff/npath4_sky130.toml npath4` and runs the bench on build/extracted/npath4.spice, because on the schematic the gap at ff_cold is too short to be a check (1.3 ps against 9.8 ps). The deck writes the four gates v(xdut.lo0) to v(xdut.lo3), vdd and the supply current with `wrdata`, and `rhisp phases` reads them (rhisp/phases.tcl), prints a row for each run and leaves the run's figures as `name = value` lines in its folder (figures.txt).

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

## The core on ihp-sg13g2

On ihp-sg13g2 the core stands alone so far: switches, banks and dummy ring, with the switch gates as ports that the response bench drives with its own phases. The generator and the whole block follow (see Parts to come). `rhisp netlist sg13g2` writes `cells/sg13g2/npath4.spice`, whose top cell is the core under the block's name:

| port | direction | function |
|---|---|---|
| rf | inout | the filtered node, DC-coupled at 0.2 V and driven through 500 Ω. The figures hold with no other load on rf |
| lo0 to lo3 | input | the four switch gates, 25 % phases from 0 V to the corner's supply |
| vss | supply | ground, bottom plate of every bank and body of every NMOS |

The kit's supply is 1.2 V (1.08 V at ss_hot, 1.32 V at ff_cold), against 1.8 V on sky130A. Three choices follow from it:

- **rf at 0.2 V, NMOS switches.** With its source at 0.2 V the PMOS conducts at most 1e8 to 4e9 Ω·µm, so the switch is again sg13_lv_nmos, at the kit's least length of 0.13 µm. The lower rf sits, the more overdrive the switch has. ss_hot decides, having the least supply and the highest threshold (table below, from runs/sg13g2_core/ron.tcl). At 0.2 V its R_sw is a tenth of R_s, the share that set rf at 0.3 V on sky130A. Above 0.2 V the ss_hot resistance climbs steeply (46 % more at 0.3 V, 2.5 times at 0.4 V). Below it little is gained, and the node has less room to swing under its level before the source of an off switch falls below ground.
- **Banks of 6 pF, not 8 pF.** The kit's MIM holds 1.5 fF/µm², three quarters of sky130A's 2 fF/µm², so the 8 pF of sky130A would fill the area row with the core alone. The bank is set by the bandwidth row at ff_cold and by the area row, and the search picks it (below).
- **Room for the generator.** The search takes 4,000 µm² off the area row for the generator still to be drawn. That is a band about 14 µm high under the switches across the core's width; on sky130A the generator's rows and channels take 17.4 µm.

R_on of a 30 µm switch (6 fingers of 5 µm, gate at the corner's supply) against rf's DC level, from runs/sg13g2_core/ron.txt:

| rf DC level (V) | tt (Ω) | ss_hot (Ω) | ff_cold (Ω) |
|---|---|---|---|
| 0.0 | 20.7 | 30.9 | 16.7 |
| 0.1 | 24.2 | 37.9 | 18.6 |
| 0.2 | 29.5 | 49.8 | 21.4 |
| 0.3 | 38.8 | 72.7 | 25.7 |
| 0.4 | 56.8 | 127.0 | 33.0 |

### Characterisation on ihp-sg13g2

`rhisp characterise sg13g2` runs the decks of sky130A (see Characterisation) and writes `views/sg13g2/devices.tcl`. The corners are the specification's: tt at 1.2 V and 27 °C, ss_hot at 1.08 V and 125 °C with the slow MOS and the worst-case resistor, capacitor and HBT sections, and ff_cold at 1.32 V and −40 °C with the fast MOS and the best-case ones. Every deck carries the sign-off's model header for its corner and gets the kit's `.spiceinit` beside it, which loads the PSP transistor, varactor and resistor models as OSDI libraries. The IHP models take metres, so the decks give lengths with a `u` suffix and diffusion areas with `p`. The diffusions follow the layout's rules: 0.40 µm long where two fingers share one, 0.36 µm at an end, so a shared one of a 5 µm finger is `ad=1p pd=5.4u`. The switch finger is 5 µm at L = 0.13 µm with its source at 0.2 V. The FO4 inverter keeps sky130A's 1 µm NMOS and 2 µm PMOS at L = 0.13 µm, where its two output edges come within 5 % of each other at tt.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| R_on·W (Ω·µm) | 886 | 1494 | 641 |
| R_on of a 20 µm switch (Ω), the chosen 4 × 5 µm | 44.3 | 74.7 | 32.0 |
| C at source and drain tied (fF/µm), off / on | 1.61 / 2.44 | 1.64 / 2.39 | 1.61 / 2.51 |
| C_junction (fF/µm) | 0.81 | 0.82 | 0.80 |
| C_gate (fF/µm) | 1.56 | 1.45 | 1.67 |
| switch threshold (V), gate at 1 % of the on conductance | 0.61 | 0.58 | 0.61 |
| FO4 inverter delay / 20–80 % edge (ps) | 76.8 / 83.0 | 119.2 / 126.8 | 52.0 / 58.0 |
| inverter energy (fJ per cycle and µm of NMOS) | 40.1 | 31.1 | 50.8 |
| cap_cmim area term (fF/µm²) | 1.500 | 1.651 | 1.350 |
| cap_cmim unit, 20 µm × 20 µm (fF) | 603 | 663 | 543 |

The figures are those of views/sg13g2/devices.tcl as written by `bin/rhisp characterise sg13g2` at commit 1007e22, rounded. The capacitor's perimeter term is 40 aF/µm at every corner and its fixed term below 0.1 aF, so a unit is the area term times its area plus 3.2 fF. The area terms and the perimeter term are the CMIMA and CMIMP of the SG13G2 Process Specification (Rev. 1.2), section 2.12 MIM Capacitor, and the corners spread them by ±10 %. The tests hold the tt finger's R_on·W, its conductance at a 0.6 V gate, C_gate and C_junction against a plain deck of their own within 1 or 2 %, and the capacitor's terms against the process specification. The FO4 figures have no such check yet on this kit.

The switch threshold lies near mid-rail, not above it as on sky130A: 0.04 V above half the supply at ss_hot, 0.01 V above at tt and 0.05 V below at ff_cold. Phases that cross at half the supply would overlap at the switches at ff_cold, so the generator on this kit must make its gap at the threshold itself. The bench's own phases leave 40 ps from each fall to the next rise at half the supply, and 36.4 to 43.5 ps at the threshold.

### Sizing

`rhisp size sg13g2` reads views/sg13g2/npath4.search.tcl, which sets `lo bench`: no generator keys, and the model takes the bench's phases. The search then has no gap, settling or LO power step, and judges the layout, the area and the model's loss, bandwidth and peak. The grid holds fingers 4 to 10 of 4.0, 5.0 and 6.0 µm, square units of 16 to 22 µm and 8, 10 or 12 units a path, 252 candidates, all of which the layout draws without a DRC or LVS error (runs/sg13g2_core/grid.txt). The margins are those of sky130A (0.2 dB of loss, 3 % of bandwidth, 0.5 % of peak) and the generator's 4,000 µm². The search takes 2.5 min of one core.

| switch | bank | area (µm²) | worst rejection, model (dB) | binding row |
|---|---|---|---|---|
| 5 × 4.0 µm | 10 × 20 µm | 35,613 | 9.19 | area |
| 4 × 5.0 µm (chosen) | 10 × 20 µm | 35,338 | 9.19 | area |
| 4 × 4.0 µm | 12 × 18 µm | 33,712 | 9.02 | bandwidth at ff_cold |

Of the 252 candidates, 90 are refused by the area row and 145 of the rest by the model's bandwidth, and 17 hold every row (`rhisp size sg13g2` at commit dab0413, which writes the committed sizing unchanged). The worst rejection is at ff_cold for every one of them. The trade table above prints the least area for each worst-case rejection, as on sky130A.

The chosen core has 4 fingers of 5.0 µm and 10 units of 20 µm a path, 6.03 pF at tt, in 35,338 µm². Area is the binding row. The bandwidth row at ff_cold wants about 5.9 pF a path, and an array of that holds no less than about 35,300 µm², so with the generator's share no larger bank is left. The switch barely matters here: with 4 fingers of 4.0, 5.0 or 6.0 µm the box is the same, because the bank array sets the width, and the worst rejection moves by 0.03 dB (9.16 to 9.19 dB), so the better rejection picks 5.0 µm. At 0.2 V the switch is under a sixth of the source's resistance at every corner, and a wider one mostly adds capacitance on rf.

### Layout on ihp-sg13g2

`rhisp layout sg13g2` draws the core with the plan of sky130A (see Core under Layout): the switches in a row above the banks, the units interleaved in common centroid, a ring of dummy units, and the switch gates taken down to the block's lower edge as ports. The layers follow the kit's stack:

| part | sky130A | ihp-sg13g2 |
|---|---|---|
| bottom plate, one sheet on vss | met3 | Metal5 |
| top plate contact of a bank unit | mimcc to met4 | mimcc to TopMetal1 under its own strap only, with TopVia2 up to the strap |
| dummy unit | contacted under every track | contacted whole |
| dummy ring, tied to the plate | met4, via3 | TopMetal1, TopVia1 |
| straps, four a unit row | met4 | TopMetal2 |
| crossing of the dummy ring | met5 stub, via4 at both ends | the strap itself, above the ring |
| collector bars | met4 | TopMetal1, TopVia2 from the strap |
| drain stack | met2 to met3, via3 to the bar | met2 to Metal5, TopVia1 to the bar |
| switch and guard ring contacts | li and mcon to met1 | contacts straight to Metal1 |

The straps cannot lie on TopMetal1 as on met4. Magic's MIM.e rule flags any TopMetal1 within 0.6 µm of a MIM that its contact leaves bare, even TopMetal1 of the same plate, so TopMetal1 appears over a unit only as its contact, and the straps run on TopMetal2. Magic rebuilds a contact from its TopVia1 array when it reads the GDS back, 0.36 µm beyond the outer cuts, so every contact is drawn as exactly such an array (1.26·n − 0.12 µm for n cuts). A dummy's MIM is its contact alone, the largest array inside its 20 µm unit (18.78 µm), so that no part of it is bare. KLayout's MIM.e flags TopMetal1 that runs on past a MIM's corner, so the dummy ring is one sheet whose hole follows the dummies' inner edges.

The layout refuses, as an input error, a unit under 15.8 µm (four 2.1 µm straps), a finger under 3.475 µm (its drain via), fewer than 4 fingers (a 2.0 µm bar for the TopVia2) and a unit under 4.0 µm wide. runs/sg13g2_core/layout.md holds the sizings drawn and checked. The wiring estimate of the floorplan (see Wiring estimate) takes the kit's extraction figures; it puts 16.0 fF on rf and 189.3 fF on a bank at the chosen sizing, within 0.26 % and 0.04 % of `signoff extract` at three sizings (runs/wiring/compare_sg13g2.txt).

### Checks of our own

On this kit `signoff run` judges the layout with KLayout's DRC deck and netgen's LVS. The specification asks for Magic's DRC and KLayout's LVS too, so `make check` runs them as the project's own checks (`make own-checks-sg13g2`) on the GDS that the Makefile builds from the committed script.

| command | runs | passes when |
|---|---|---|
| `bin/rhisp drc sg13g2` | Magic in batch with the kit's magicrc, the GDS read back, DRC style `drc(full)` on the whole top cell, every error listed with its rule into a report that ends with `end` | the report is whole, counts zero errors and lists none |
| `bin/rhisp lvs sg13g2` | the kit's `run_lvs.py` (deck `sg13g2.lvs`) in deep mode, strict port mode, against the committed netlist | the log of a complete run has the deck's match statement once and no mismatch or error, and the LVS database marks every circuit matched |

A run still going after `--timeout` (900 s) is stopped and fails, and so does a missing GDS, netlist, tool or kit, a crash, and a report or log line that the reader cannot parse. The deck reads devices only from element lines, so `rhisp lvs` first writes the netlist in that form (`XM0 … sg13_lv_nmos` becomes `MM0 …`, `XC1 … cap_cmim` becomes `CC1 …`) and refuses a line that it does not know. KLayout extracts no device whose terminals are all on one net, so the deck's netlist leaves out, as a comment, the 32 dummy units whose plates are both on vss. This check does not count the dummies; netgen's LVS in the sign-off does. The deck joins parallel fingers and units, so a switch is compared as one device of the summed width and a bank as one capacitor with its count of units. A width one grid step off, or a bank with one unit fewer, fails.

tests/checks.test holds 86 cases: a small layout of one finger and one unit (tests/cases/pair.tcl) clean and with a planted metal1 spacing error 0.175 µm from a pad (and one at the rule's 0.18 µm, which passes), the block's layout clean, with a deliberate test bug that plants a spacing error (tests/faults/sg13g2_spacing.patch) and with one that removes a bank unit (tests/faults/sg13g2_missing_unit.patch), each of which must fail, stand-in tools that crash, exit with an error or hang past the time-out, and report, log and netlist texts that are whole, cut short or garbled. Both patches are written by a generator beside them, run again by the tests on the committed script. On the block the Magic check takes about 1 s and the LVS check about 4.5 s.

### Measured response on ihp-sg13g2

`signoff run signoff/npath4_sg13g2.toml` extracts the core with `parasitics = "c"` and runs the response bench at the three corners and at 30 mismatch samples at tt. drc, lvs and pex pass and the area row holds at 35,338 µm². The figures below are from the run at commit dab0413 (runs/sg13g2_core/README.md, which sets them beside the sky130A core):

| run | loss (dB) | bandwidth (MHz) | peak (%) | rejection +40 / −40 MHz (dB) | predicted loss / bandwidth |
|---|---|---|---|---|---|
| tt | 1.452 | 22.50 | +0.042 | 9.81 / 10.87 | 1.516 / 22.82 |
| ss_hot | 1.330 | 19.75 | +0.015 | 9.84 / 10.35 | 1.383 / 20.01 |
| ff_cold | 1.537 | 25.44 | +0.068 | 9.21 / 10.64 | 1.613 / 25.85 |
| 30 samples at tt | 1.450 to 1.454 | 22.49 to 22.51 | +0.042 | 9.80 to 9.83 / 10.85 to 10.89 | |
| row | at most 3 | 14 to 28 | ±1 | at least 20 | |

The prediction misses by at most 0.077 dB of loss, 1.60 % of bandwidth and 0.043 dB of rejection. The rejection rows are out of reach here as on sky130A (see Rejection): with the measured bandwidths a first-order response gives at most 11.3 dB at tt, 12.4 dB at ss_hot and 10.4 dB at ff_cold, and the banks cannot grow under the area row. The LO power rows wait for the generator. Both stand in the pending list with these figures.

The open_bank faults and quarter_switch are carried over from sky130A. An open bank fails lvs and the predicted rejection row (5.0 to 5.2 dB against the predicted 9.2 to 9.9 dB). It lowers the loss to 1.01 to 1.16 dB, so the loss row cannot catch it, which stays a listed miss. A quarter switch fails the predicted rejection row at tt and ss_hot (2.67 and 4.39 dB from the prediction), but its bandwidth of 17.86 to 22.61 MHz stays inside the row, because the 500 Ω source still sets most of the width with a switch of about 300 Ω at ss_hot. quarter_switch, which names the rejection row that the clean core already fails, and quarter_switch_bandwidth are listed misses.

## Parts to come

The bench's fit keeps its own free width rather than the model's shape held at the model's width, so a bank error shows in the bandwidth rows. Its tests keep a circuit whose banks are 20 % smaller than the others', and it is tested on the time-stepping model (tests/stepping.test).

The widths of the phases alternate by about 40 ps at tt on the extracted block, and the cause is not found yet (see Dead time). The datasheet must state the clock duty that the figures hold for (design review case 25).

On ihp-sg13g2 the LO generator, the whole block (rf, clk, vdd, vss) and its LO power rows are still to come. The generator must make a positive gap at the switch threshold itself, because the threshold there lies near mid-rail (see Characterisation on ihp-sg13g2), and fit in the 4,000 µm² that the core leaves it.
