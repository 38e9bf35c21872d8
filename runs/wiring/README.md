# Wiring estimate against the extraction

`tclsh runs/wiring/compare.tcl` holds the floorplan's wiring estimate (`::rhisp::wiring::estimate`, doc/design.md, Wiring estimate) against `signoff extract` at three sizings, and writes compare.txt. The hand sizing is runs/sizing/hand.sizing.tcl, the chosen one the search's (views/sky130/npath4.sizing.tcl, 6 fingers of 6.0 µm), and wide.sizing.tcl has 8 fingers a switch and 8 units of 24 µm × 24 µm a path. Each script is run by Magic in build/wiring/NAME and extracted through a copy of the configuration that points at its GDS and netlist. The run takes about 10 s.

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
