# Rejection attempt (b): the widest switch

In this attempt each path's switch is made as wide as the LO power row and the gap between phases allow, and the LO drivers are scaled to match. A lower R_sw was meant to lower the far-out floor of the response and so lift the rejection at f_LO ± 40 MHz toward the 20 dB rows. The sizing search could only place a 54 µm switch, and the extracted block reaches 11.15 dB at ff_cold, its worst corner. That is 0.06 dB above the worst corner of the hand-sized 30 µm block and 8.85 dB short of the row.

## Sizing

`bin/rhisp size sky130 --search runs/rejection/widest/search.tcl --out runs/rejection/widest/sizing.tcl` chose the sizing in sizing.tcl, and size.txt holds its table. The search file fixes the first driver at 1.25/2.5 µm and searches the switches from 54 µm up. Below 54 µm, the main search file already holds the block's choice.

| setting | search's choice when the attempt was made | attempt (b) |
|---|---|---|
| switch, per path | 5 × 6.0 µm = 30 µm | 9 × 6.0 µm = 54 µm |
| bank, per path | 10 units of 20 µm × 20 µm | 10 units of 20 µm × 20 µm |
| last driver, NMOS/PMOS | 6.0/6.0 µm | 7.5/7.5 µm |
| first driver, NMOS/PMOS | 0.84/1.68 µm | 1.25/2.5 µm |
| area of the layout | 38,415 µm² | 39,791 µm² |
| predicted rejection, worst corner | 11.10 dB at ff_cold | 10.81 dB at ff_cold |

The search therefore expected the attempt to lose 0.29 dB against that choice before it was built. The block has since been sized again (6 × 6.0 µm with a 4.0/4.0 µm driver, runs/sizing/README.md), and its model figure of 11.17 dB is higher still.

## What limits the width

The LO power row alone would allow a much wider switch. wider.tcl is search.tcl with its grid opened to 9 to 31 fingers (54 to 186 µm), units of 16 to 20 µm and last drivers from 7.5 to 40 µm. `bin/rhisp size` on it judged 672 candidates and kept the same choice (wider.txt). refusals.tcl prints every candidate with the figures that the search reached and the row that refused it (refusals.txt). The search's windows are the rows less its margins: loss at most 2.8 dB, bandwidth 14.42 to 27.16 MHz, LO power at most 3.6 mW and area at most 40,000 µm². The gap row asks for 1 ps once the samples' spread (12.2 ps at tt, 7.1 ps at ff_cold) is taken off.

Only the drivers with equal NMOS and PMOS finger counts can be drawn, so these are the candidates that matter:

| switch | what the search found |
|---|---|
| 54 µm | Holds with 18, 19 and 20 µm units and a 7.5/7.5 or 10/10 µm driver. The 20 µm bank with the 7.5/7.5 µm driver is the best (10.81 dB predicted at ff_cold), and it takes 39,791 µm². 16 µm units widen the band to 28.9 MHz at tt. |
| 60 µm | The 20 µm bank needs 40,067 µm². The 18 and 19 µm banks hold only with the 7.5/7.5 µm driver. The 19 µm bank then has a loss of 2.764 dB at ff_cold and 10.00 dB predicted, and the 10/10 µm driver brings its loss to 2.867 dB. |
| 66 µm | Loss 2.883 dB at ff_cold with 19 µm units (search.tcl's own grid), and 40,344 µm² with 20 µm units. |
| 72 µm | Loss 2.91 to 2.98 dB, and 40,621 µm² with 20 µm units. |
| 90 µm | Loss 3.07 to 3.50 dB at tt, and 41,451 µm² with 20 µm units. |
| 120 µm | Loss 3.79 to 4.23 dB at tt. The 7.5/7.5 µm driver no longer settles the gates at ss_hot. |
| 150 µm | Loss 4.63 to 4.83 dB at tt, and 40,720 µm² from 19 µm units up. Drivers under 15/15 µm no longer settle the gates. |
| 180 µm | Only a 15/15 µm driver passes the gap, the settling and the LO power rows (3.585 mW at ff_cold). The loss is 5.18 to 5.21 dB at tt, and 19 µm units need 42,046 µm². |
| 186 µm | LO power 3.68 mW or more at ff_cold with any driver that settles the gates. |

So the LO power row would stop the width near 180 µm, and the gap and settling rows allow every width up to there with a driver between 7.5/7.5 and 15/15 µm. The loss and area rows stop it much earlier. From 66 µm up, every candidate that passes the gap, settling and power rows fails one of the two. At 60 µm, only the 18 and 19 µm banks with the 7.5/7.5 µm driver survive, and the model predicts 0.81 dB less rejection for the better of them than for the chosen 54 µm switch. Note that the measured LO power of the 54 µm block is 1.24 mW at ff_cold where the tool's estimate gives 1.40 mW, so the power row is looser still than the table shows.

## The block on sky130A

The sizing was copied over views/sky130/npath4.sizing.tcl, the views were written again with `rhisp predict`, `netlist`, `layout` and `bench`, and the layout was built with `make -B gds`. `signoff run signoff/npath4_sky130.toml --only spec` then extracted the block and ran the response bench at the three corners and at the 30 samples at tt (456 s). table.tcl gathers the figures into figures.txt.

| corner | loss (dB) | bandwidth (MHz) | rejection +40 / −40 (dB) | LO power (mW) | least gap at threshold (ps) |
|---|---|---|---|---|---|
| tt | 2.434 | 18.64 | 11.95 / 13.37 | 1.016 | 24.6 |
| ss_hot | 2.134 | 15.81 | 11.93 / 12.69 | 0.824 | 37.8 |
| ff_cold | 2.548 | 21.48 | 11.15 / 12.90 | 1.237 | 17.6 |
| 30 samples at tt, least | 2.318 | 18.36 | 11.92 / 13.12 | 1.014 | 10.7 |
| 30 samples at tt, greatest | 2.504 | 18.81 | 12.00 / 13.64 | 1.018 | 27.6 |

Every row except the two rejection rows holds. The peak lies at −0.16 to −0.13 % of f_LO. The prediction rows hold too, the largest difference being 0.50 dB of rejection at ss_hot, where the model expected 12.44 dB. `signoff run signoff/npath4_sky130.toml --only drc,lvs` passed DRC and LVS on the same GDS, and the area row reads 39,791 µm², 209 µm² under the row. The phase bench at ff_cold samples was not run.

Compared with the present block, the gain at +40 MHz falls at every corner, by 0.56 dB at tt, 1.45 dB at ss_hot and 0.24 dB at ff_cold, but the in-band loss rises by 0.58, 0.61 and 0.50 dB. The present figures are those of runs/whole_block, whose block has the same 30 µm switch and bank (as 6 fingers of 5.0 µm with a 5.0/5.0 µm last driver). The gain at +40 MHz is the loss plus the rejection, taken negative.

| corner | loss, present / attempt (dB) | gain at +40 MHz, present / attempt (dB) | rejection +40, present / attempt (dB) |
|---|---|---|---|
| tt | 1.853 / 2.434 | −13.83 / −14.38 | 11.97 / 11.95 |
| ss_hot | 1.526 / 2.134 | −12.61 / −14.06 | 11.09 / 11.93 |
| ff_cold | 2.050 / 2.548 | −13.46 / −13.70 | 11.41 / 11.15 |
| 30 samples at tt | 1.756 to 1.928 / 2.318 to 2.504 | | 11.84 to 12.01 / 11.92 to 12.00 |

The rejection gains 0.85 dB at ss_hot, loses 0.26 dB at ff_cold and stays within 0.02 dB at tt. The worst corner moves from ss_hot to ff_cold, and the worst figure rises by only 0.06 dB.

## Why the wider switch does not help

Two things work against the attempt, and the model shows both. split.tcl runs the model of `rhisp predict` for the present 30 µm switch and for the 54 µm switch, and then for the 54 µm switch with its capacitance scaled back to 30 µm, with the rf wiring of the present floorplan as well, or with its conductance scaled back instead (split.txt). Each cell gives the model's loss and then its rejection at +40 MHz.

| corner | 30 µm | 54 µm | 54 µm, 30 µm capacitance | 54 µm, 30 µm capacitance and rf wiring | 54 µm, 30 µm conductance |
|---|---|---|---|---|---|
| tt | 1.958 dB, 12.01 dB | 2.460 dB, 11.89 dB | 2.063 dB, 12.09 dB | 1.945 dB, 12.14 dB | 2.320 dB, 11.83 dB |
| ss_hot | 1.613 dB, 11.91 dB | 2.074 dB, 12.44 dB | 1.692 dB, 12.44 dB | 1.591 dB, 12.41 dB | 1.901 dB, 11.63 dB |
| ff_cold | 2.153 dB, 11.10 dB | 2.663 dB, 10.81 dB | 2.276 dB, 11.01 dB | 2.150 dB, 11.09 dB | 2.554 dB, 10.81 dB |

First, the lower R_sw buys little at ±40 MHz even on its own. With the switch's own capacitance and the extra rf wiring taken back out, the 54 µm switch gains 0.13 dB at tt, 0.50 dB at ss_hot and nothing at ff_cold. The relation that `rhisp predict` prints shows why. At an offset Δf the node sees Z = R_sw + (2/π²)/(j2πΔf·C) against the 500 Ω source, with C the bank and its wiring (8.59 pF at tt), and at 40 MHz the bank's term is 94 Ω at tt, 84 Ω at ss_hot and 106 Ω at ff_cold. The floor that R_sw sets is reached only where that term falls below R_sw, which for the 54 µm switch (R_sw of 18, 30 and 11 Ω) happens 210, 110 and 400 MHz from f_LO. Near ±40 MHz the node gain |Z|/|R_s + Z| is least where R_sw·(R_s + R_sw) equals the square of the bank's term, at 17, 14 and 21 Ω. The present switch (32, 55 and 19 Ω) lies above that at tt and ss_hot and already below it at ff_cold. The relation gives 14.71, 14.96 and 13.85 dB for 30 µm and 14.82, 15.59 and 13.82 dB for 54 µm, so ss_hot gains 0.63 dB, tt 0.11 dB and ff_cold loses 0.03 dB, in the same order as on the block.

Second, the switch's junction and overlap capacitance loads rf. The extra 24 µm of switch raises the model's loss by 0.46 to 0.51 dB. Of that, 0.38 to 0.40 dB comes from the switches' own capacitance and 0.10 to 0.13 dB from the longer rf wiring (54.8 fF against 32.5 fF in the floorplan's estimate). On the block the loss rose by 0.50 to 0.61 dB. Because the gain at f_LO drops along with the gain at ±40 MHz, the loss cancels most of the lower floor at tt and ff_cold. The loss row also ends the width. At 66 µm and more, no candidate that fits the area and keeps the band under 27.16 MHz holds the loss under 2.8 dB.

The area then takes what is left. The bank is the only thing that narrows the band, and beside a 54 µm switch the 20 µm bank fills the block to 39,791 µm². From 60 µm the same bank no longer fits, and the 19 µm bank (90 % of the capacitance) widens the band and loses 0.76 to 0.81 dB of predicted rejection (10.05 dB at 54 µm and 10.00 dB at 60 µm, against 10.81 dB). No candidate that holds the other rows is predicted to beat the present block.

## Result

The widest drawable switch that holds every reachable row, 54 µm with 10 units of 20 µm × 20 µm, reached 11.95 dB at tt, 11.93 dB at ss_hot, 11.15 dB at ff_cold and 11.92 to 12.00 dB over the 30 samples. Its worst corner is 0.06 dB better than the present block's and 8.85 dB short of the 20 dB rows. The best figure anywhere is 12.00 dB, on one tt sample. The attempt stops because a lower R_sw hardly moves the node at ±40 MHz, where the bank's reactance and not R_sw sets the gain, while the switch's capacitance on rf costs 0.5 dB of loss and the loss and area rows end the width at 60 µm. The LO power row, which was meant to set the limit, would have allowed about 180 µm.

## Running it

    bin/rhisp size sky130 --search runs/rejection/widest/wider.tcl --out build/wider.sizing.tcl > runs/rejection/widest/wider.txt   (about 1 min)
    tclsh runs/rejection/widest/refusals.tcl runs/rejection/widest/wider.tcl > runs/rejection/widest/refusals.txt                  (about 1 min)
    tclsh runs/rejection/widest/split.tcl > runs/rejection/widest/split.txt                                                         (about 1 min)

split.tcl takes the present sizing from views/sky130, so it must run on the committed views. For the block, copy sizing.tcl over views/sky130/npath4.sizing.tcl, write the views again as above, then run

    make -B gds
    signoff run signoff/npath4_sky130.toml --only spec        (about 8 min)
    tclsh runs/rejection/widest/table.tcl
    signoff run signoff/npath4_sky130.toml --only drc,lvs

and put the committed views back with `git checkout -- views cells layout benches`. Each sign-off run empties build/signoff/npath4_sky130 first, so table.tcl must run before the DRC and LVS run. CI runs none of these.
