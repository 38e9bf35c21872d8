# npath4 core on ihp-sg13g2: layout

`rhisp layout sg13g2` draws the core alone (switches, banks and dummy ring) with the same plan as on sky130A, from the kit's own rules and layers in rhisp/layout.tcl. The LO generator is not drawn yet, so the sizing drives the gates from the bench (`lo bench`), the switch gates leave downward to the block's lower edge, and the ports are those of `rhisp netlist sg13g2`: rf 1, lo0 to lo3 2 to 5 and vss 6. layout/sg13g2/npath4.tcl is written from hand.sizing.tcl until the search writes views/sg13g2/npath4.sizing.tcl.

## Stack

| part | sky130A | ihp-sg13g2 |
|---|---|---|
| bottom plate, one sheet on vss | met3 | Metal5 |
| top plate contact of a bank unit, under its own strap only | mimcc to met4 | mimcc to TopMetal1, one row of vias, with TopVia2 up to the strap |
| dummy unit | contacted under every track | contacted whole |
| dummy ring, tied to the plate in the top, bottom and right margins | met4, via3 | TopMetal1, TopVia1 |
| straps, four a unit row | met4 | TopMetal2 |
| crossing of the dummy ring | met5 stub, via4 at both ends | the strap itself, which lies above the ring |
| collector bars | met4, via4 from the stub | TopMetal1, TopVia2 from the strap |
| drain stack | met2 to met3, via3 to the bar | met2 to Metal5, TopVia1 to the bar |
| guard ring to the plate | met2, via2 | met2, via2 to via4 |
| switch, guard ring | li and mcon between contacts and met1 | contacts straight to Metal1 |

rf carries the switches' sources and one short Metal2 line, as on sky130A. A finger's contacts are 0.16 µm, 0.12 µm from the gate and 0.08 µm inside the diffusion, 0.01 µm over the kit's least, and the device figures take their source and drain areas from the same rules.

The straps cannot lie on TopMetal1 as they do on met4 on sky130A. Magic's full rules (MIM.e, "MiM cap spacing to unrelated metal6") flag every metal6 tile within 0.6 µm of a bare mimcap, even one that abuts the unit's own mimcc, so TopMetal1 appears over a unit only as its contact. The straps therefore run on TopMetal2 across the row and drop onto each own unit's contact.

Two more rules set the shapes of the contacts and the ring:

- Magic reads a contact back from the GDS as its TopVia1 array grown by 0.36 µm. A contact whose sides are not a whole array (1.14 µm plus 1.26 µm a further via) comes back smaller, and the TopMetal1 left around it is then metal6 next to a bare mimcap. Every contact is such an array: 2.40 µm high under a strap, and as wide as fits 0.8 µm inside the unit. A dummy's contact is the largest array inside its unit (18.78 µm in a 20 µm unit), centred, and the dummy's MIM is that contact alone.
- KLayout's MIM.e ("Min. TopMetal1 space to MIM") flags a TopMetal1 edge that runs on past a MIM's corner. The ring is the plate with one hole whose edges are the inner edges of the dummies, so that TopMetal1 only meets a MIM edge along its whole side.

## Limits

The layout refuses a sizing with an RHISP INPUT error where it cannot be drawn. tests/layout.test holds each limit just inside and just past.

| limit | refused below | from |
|---|---|---|
| unit_l | 15.8 µm | four TopMetal2 straps of 2.1 µm, 2.1 µm apart, over the unit and its 1.0 µm gap |
| finger_w | 3.475 µm | a TopVia1 of 0.64 µm from the drain to its bar, in the drain's half of the finger |
| fingers | 4 | a TopMetal1 bar of 2.0 µm over the switch, for its TopVia2 |
| unit_w | 4.0 µm | a top plate contact of two vias 0.8 µm inside the unit |

No sizing of views/sg13g2/npath4.search.tcl's grid reaches a limit.

## Checks

Each sizing is drawn by the script in Magic, `rhisp drc` reads its GDS back into Magic for the full rules (`drc style drc(full)`, `drc check`, `drc catchup`, `drc listall count total`), and `signoff run --only drc,lvs` judges it with the kit's KLayout decks and netgen against `rhisp netlist sg13g2`. The box is that of the GDS, which is the sign-off's area figure. The script's extent (`::rhisp::layout::extent`) equals it, and Magic's box as drawn and as read back, at every sizing.

    tclsh runs/sg13g2_core/check.tcl        # the sizings below, writes check.txt
    tclsh runs/sg13g2_core/check.tcl grid   # all 252 of the search grid, writes grid.txt

The project's own checks (the design document, The core on ihp-sg13g2, Checks of our own) pass on the hand sizing too: `bin/rhisp drc sg13g2` finds no error and `bin/rhisp lvs sg13g2 --netlist build/sg13g2/npath4.spice` matches.

For the hand sizing alone:

    bin/rhisp layout sg13g2 --sizing runs/sg13g2_core/hand.sizing.tcl
    make build/sg13g2/npath4.gds
    bin/rhisp netlist sg13g2 --sizing runs/sg13g2_core/hand.sizing.tcl --out build/sg13g2/npath4.spice
    signoff run build/sg13g2/npath4_sg13g2.toml --only drc,lvs

where build/sg13g2/npath4_sg13g2.toml names build/sg13g2/{cell}.gds and that netlist, with the ports rf lo0 lo1 lo2 lo3 vss.

From check.txt:

| sizing | switch | bank | Magic DRC | drc, lvs | box (µm) | area (µm²) |
|---|---|---|---|---|---|---|
| hand | 6 × 5.0 µm | 10 × 20 µm | 0 | pass | 276.910 × 129.600 | 35,887.5 |
| smallest | 4 × 4.0 µm | 8 × 16 µm | 0 | pass | 190.670 × 105.600 | 20,134.8 |
| largest | 10 × 6.0 µm | 12 × 22 µm | 0 | pass | 355.390 × 141.600 | 50,323.2 |
| narrow switch | 4 × 6.0 µm | 12 × 18 µm | 0 | pass | 286.670 × 117.600 | 33,712.4 |
| wide switch | 10 × 4.0 µm | 8 × 20 µm | 0 | pass | 243.390 × 129.600 | 31,543.3 |
| strap limit | 6 × 5.0 µm | 10 × 15.8 µm | 0 | pass | 226.510 × 104.400 | 23,647.6 |
| drain via limit | 6 × 3.475 µm | 10 × 20 µm | 0 | pass | 276.910 × 129.600 | 35,887.5 |

grid.txt holds every sizing of the search grid (fingers 4 to 10, finger_w 4.0, 5.0 and 6.0 µm, units of 16 to 22 µm, 8, 10 or 12 units a path). All 252 are drawn, with no error in Magic's rules, drc and lvs passing and the extent equal to the boxes. The run took 11 minutes with 6 sizings side by side on 8 cores.
