## Characterisation on ihp-sg13g2

`rhisp characterise sg13g2` runs the same decks as on sky130A and writes `views/sg13g2/devices.tcl`. The corners are those of the ihp-sg13g2 specification: tt at 1.2 V and 27 °C, ss_hot at 1.08 V and 125 °C with the worst-case resistor, capacitor and HBT sections, and ff_cold at 1.32 V and -40 °C with the best-case ones. Every deck carries the sign-off's model header for its corner and gets the kit's `.spiceinit` beside it, which loads the PSP transistor, varactor and resistor models as OSDI libraries. The IHP models take metres, so the decks give lengths with a `u` suffix and diffusion areas with `p` (`l=0.13u w=5.0u ad=0.95p pd=5.38u`). The diffusions follow the layout rules, a shared one 0.38 µm long and an end one 0.34 µm, which are also the lengths that the model's own defaults assume.

The switch is characterised as one 5 µm sg13_lv_nmos finger at L = 0.13 µm with its source at rf's DC level of 0.2 V. The FO4 inverter has a 1 µm NMOS and a 2 µm PMOS at L = 0.13 µm, the kit's least length. We kept the widths of the sky130A inverter because at this ratio the two output edges of the stage under test come within 5 % of each other at tt (80.8 ps falling, 84.6 ps rising), which is what the gate timing model assumes.

The figures below are from `bin/rhisp characterise sg13g2 --jobs 3`.

| figure | how | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| R_on·W (Ω·µm) | channel conductance with the gate at the corner's supply | 886 | 1494 | 641 |
| R_on of the 30 µm switch (Ω) | | 29.5 | 49.8 | 21.4 |
| conductance against gate voltage | 1 mV across the channel, gate from 0 V to the supply in 50 mV steps | table | table | table |
| C at source and drain tied (fF/µm), off / on | AC at 400 MHz, every gate voltage | 1.59 / 2.43 | 1.61 / 2.36 | 1.59 / 2.49 |
| C_junction (fF/µm) | AC at the source of an off finger, overlap included | 0.80 | 0.81 | 0.79 |
| C_gate (fF/µm) | gate charge from 0 V to the supply, over the supply | 1.56 | 1.45 | 1.67 |
| switch threshold (V) | gate voltage at 1 % of the on conductance | 0.61 | 0.58 | 0.61 |
| FO4 inverter delay / 20–80 % edge (ps) | 1 µm NMOS, 2 µm PMOS, driving four copies | 76.7 / 82.7 | 119.0 / 126.3 | 51.9 / 57.8 |
| inverter energy (fJ per cycle and µm of NMOS) | supply charge over one cycle, load included | 40.0 | 31.1 | 50.7 |
| cap_cmim area term (fF/µm²) | area, perimeter and fixed terms solved from three sizes, checked at a fourth | 1.500 | 1.651 | 1.350 |
| cap_cmim unit, 20 µm × 20 µm (fF) | from the three terms | 603 | 663 | 543 |

The capacitor spreads by ±10 % across the corners. The worst-case and best-case sections scale the area term by 1.1 and 0.9, and the temperature coefficient adds less than 0.05 % at either end. The perimeter term is 40 aF/µm at every corner and the fixed term is below 0.1 aF, so a unit is its area term times its area plus 3.2 fF. These figures are the CMIMA (1.35, 1.5 and 1.65 fF/µm²) and CMIMP (40 aF/µm) of the SG13G2 Process Specification (Rev. 1.2), section 2.12 MIM Capacitor. Note that the density is three quarters of the 2 fF/µm² of sky130A's MIM, so a bank of ten 20 µm units holds 6.03 pF at tt instead of 8.12 pF.

With its source at 0.2 V the PMOS reaches only 1e8 to 4e9 Ω·µm, so the core again uses NMOS switches. Four off switches of 30 µm put 4 × 30 µm × 0.80 fF/µm = 96 fF on rf at tt, against 76 fF on sky130A.

The switch threshold lies near mid-rail, not above it as on sky130A. It is 0.04 V above half the supply at ss_hot, 0.01 V above it at tt and 0.05 V below it at ff_cold. Phases that cross at half the supply therefore overlap at the switches at ff_cold, and the generator on this kit will need a gap at the threshold that the sky130A generator got for free.

The tests hold the tt finger against a plain deck of its own: R_on·W, the conductance at 0.6 V, C_gate from the AC gate capacitance integrated over the supply and C_junction from the charge of a 10 mV step, each within 1 or 2 %. The capacitor terms are held against the process specification. The FO4 delay, edge and energy have no independent check yet.

### rf DC level

The lower rf sits, the more overdrive the switch has, and on a 1.2 V supply there is little to spare. The table gives the on-resistance of a 30 µm switch (6 fingers of 5 µm, L = 0.13 µm, gate at the corner's supply) against rf's DC level, from runs/sg13g2_core/ron.tcl.

| rf DC level (V) | tt (Ω) | ss_hot (Ω) | ff_cold (Ω) |
|---|---|---|---|
| 0.0 | 20.7 | 30.9 | 16.7 |
| 0.1 | 24.2 | 37.9 | 18.6 |
| 0.2 | 29.5 | 49.8 | 21.4 |
| 0.3 | 38.8 | 72.7 | 25.7 |
| 0.4 | 56.8 | 127.0 | 33.0 |

We set rf at 0.2 V. ss_hot is the corner that decides, because its 1.08 V supply and its high threshold leave the least overdrive. At 0.2 V its R_sw is 50 Ω, a tenth of R_s, the same share that set rf at 0.3 V on sky130A. Above 0.2 V the ss_hot resistance climbs steeply, by 46 % at 0.3 V and to 2.5 times at 0.4 V, while tt and ff_cold change far less. Going lower buys little resistance and leaves the node less room to swing below its level before the source of an off switch falls below ground.
