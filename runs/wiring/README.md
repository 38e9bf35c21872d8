# Wiring estimate against the extraction

`tclsh runs/wiring/compare.tcl` holds the floorplan's wiring estimate on sky130A (`::rhisp::wiring::estimate`, doc/design.md, Wiring estimate) against `signoff extract` at three sizings, and writes compare.txt. The hand sizing is runs/sizing/hand.sizing.tcl, the chosen one the search's (views/sky130/npath4.sizing.tcl, 6 fingers of 6.0 µm), and wide.sizing.tcl has 8 fingers a switch and 8 units of 24 µm × 24 µm a path. Each script is run by Magic in build/wiring/NAME and extracted through a copy of the configuration that points at its GDS and netlist. The run takes about 10 s.

Each figure is the sum of the net's capacitors in the extracted netlist, a coupling capacitor counted on both of its nets.

| sizing | net | estimate (fF) | extracted (fF) | difference |
|---|---|---|---|---|
| hand | rf | 30.55 | 30.69 | −0.46 % |
| hand | bank0 | 454.53 | 454.50 | +0.01 % |
| hand | bank1 | 464.90 | 464.85 | +0.01 % |
| hand | bank2 | 462.78 | 462.73 | +0.01 % |
| hand | bank3 | 452.70 | 452.66 | +0.01 % |
| chosen | rf | 36.03 | 36.22 | −0.51 % |
| chosen | bank0 | 456.07 | 456.03 | +0.01 % |
| chosen | bank1 | 466.39 | 466.34 | +0.01 % |
| chosen | bank2 | 464.27 | 464.22 | +0.01 % |
| chosen | bank3 | 454.22 | 454.18 | +0.01 % |
| wide | rf | 40.01 | 40.20 | −0.46 % |
| wide | bank0 | 535.73 | 535.69 | +0.01 % |
| wide | bank1 | 547.36 | 547.32 | +0.01 % |
| wide | bank2 | 544.74 | 544.69 | +0.01 % |
| wide | bank3 | 533.51 | 533.47 | +0.01 % |

The split by the other net agrees as closely (compare.txt). rf falls short by 0.07 fF of coupling to the gates at the hand sizing, because the estimate leaves out the poly gates' own fringe outside the diffusion.

## ihp-sg13g2

`tclsh runs/wiring/compare.tcl sg13g2` does the same for the ihp-sg13g2 core and writes compare_sg13g2.txt, at the hand sizing (runs/sg13g2_core/hand.sizing.tcl), at sg13g2_narrow.sizing.tcl (4 fingers of 4.0 µm, 8 units of 16 µm a path) and at sg13g2_wide.sizing.tcl (10 fingers of 6.0 µm, 12 units of 22 µm a path), through a copy of signoff/npath4_sg13g2.toml.

| sizing | net | estimate (fF) | extracted (fF) | difference |
|---|---|---|---|---|
| hand | rf | 23.19 | 23.25 | −0.24 % |
| hand | bank0 | 192.07 | 192.01 | +0.03 % |
| hand | bank1 | 197.21 | 197.15 | +0.03 % |
| hand | bank2 | 194.93 | 194.87 | +0.03 % |
| hand | bank3 | 191.49 | 191.43 | +0.03 % |
| narrow | rf | 13.28 | 13.32 | −0.26 % |
| narrow | bank0 | 129.01 | 128.98 | +0.03 % |
| narrow | bank1 | 132.80 | 132.76 | +0.03 % |
| narrow | bank2 | 131.04 | 131.01 | +0.03 % |
| narrow | bank3 | 128.60 | 128.56 | +0.03 % |
| wide | rf | 43.97 | 44.07 | −0.23 % |
| wide | bank0 | 254.90 | 254.80 | +0.04 % |
| wide | bank1 | 260.53 | 260.42 | +0.04 % |
| wide | bank2 | 257.20 | 257.10 | +0.04 % |
| wide | bank3 | 252.95 | 252.85 | +0.04 % |

The couplings between banks and from rf to the banks agree to 0.01 fF. rf falls short by 0.04 to 0.13 fF of coupling to the gates, as on sky130A. Each bank's coupling to vss is 0.04 to 0.14 fF high and to its gate 0.02 to 0.04 fF low.

`tclsh runs/wiring/magic_cases.tcl` draws six small cases, writes each to GDS, reads it back and extracts it as the sign-off does, and puts Magic's figures beside the estimate's in magic_cases.txt. They show the three ways in which Magic charges the ihp-sg13g2 stack apart from the plain rules, which the estimate follows:

- The MIM only shields. It lies on its own plane between Metal5 and TopMetal1, so a metal above it sees no plate there, and the fringe that it stops still goes to the substrate.
- A top plate contact (mimcc) fringes onto the plate through its own MIM, and keeps its whole fringe to the substrate where the MIM lies below it.
- A strap over a contact loses the area's substrate figure a second time.

A sidewall offset is kept in whole steps of 10 nm, cut toward zero, so Metal1's −0.057 µm counts as −0.05 µm. The same rule leaves the offsets of sky130A as they are.
