## Layout checks on ihp-sg13g2

On ihp-sg13g2 the sign-off runs KLayout's DRC deck and netgen's LVS. We run two more checks of our own on the core's GDS: Magic's DRC with every rule of the kit's Magic tech file, and the kit's KLayout LVS deck. `make own-checks-sg13g2` builds `build/sg13g2/npath4.gds` from the committed layout script and runs both, and fails when either fails.

| command | runs | passes when |
|---|---|---|
| `bin/rhisp drc sg13g2` | Magic in batch with the kit's magicrc: reads the GDS, loads the top cell, sets the DRC style `drc(full)`, checks the whole cell and lists every error with its rule | the report is whole and counts exactly zero errors and lists none |
| `bin/rhisp lvs sg13g2` | the kit's `run_lvs.py` (deck `sg13g2.lvs`) in deep mode on the GDS against the committed netlist, top cell npath4, ports compared | the log of a complete deep run in strict port mode has the deck's match statement once and no mismatch or error, and the LVS database marks every circuit matched |

Both take `--gds`, `--top` and `--work` (the run folder, emptied first, `build/sg13g2/drc` and `build/sg13g2/lvs` by default), and `lvs` takes `--netlist` (default `cells/sg13g2/npath4.spice`). A run still going after `--timeout` seconds (900 by default) is stopped and fails.

### Magic DRC

The check writes its own Magic script into the run folder (`drc.tcl`) and runs it as `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc drc.tcl`. The script writes `drc.report`, one line for each fact, and always closes it with `end`:

```
magic drc report
gds /…/build/sg13g2/npath4.gds
top npath4
style drc(full)
error 1.92 -0.18 2.1 -0.175 Metal1 spacing < 0.18 (M1.b)
count 2
end
```

An `error` line gives one area (x0 y0 x1 y1 in µm) and Magic's text for the rule, and `count` is `drc listall count total`. A GDS that Magic cannot read, a missing top cell or an empty one gives a `fault` line instead. The reader fails a report with no `end` line, which is what a crashed Magic leaves, and every line it cannot read. On a failure `rhisp drc` prints each rule with its count of areas and the first three places.

### KLayout LVS

The deck reads a device only from an element line, so the check first writes the netlist in the form it reads, `build/sg13g2/lvs/npath4.cdl`. Each call of a kit device becomes an element line and every other call stays as it is:

```
XM0 bank gate rf body sg13_lv_nmos L=0.13u W=5.0u   ->   MM0 bank gate rf body sg13_lv_nmos L=0.13u W=5.0u
XC1 top bottom cap_cmim W=20.0u L=20.0u           ->   CC1 top bottom cap_cmim W=20.0u L=20.0u
```

The conversion refuses a line it does not know (a statement other than `.subckt`, `.ends` and `.end`, an element line, a call of a model that is neither a subcircuit of the netlist nor sg13_lv_nmos, sg13_lv_pmos or cap_cmim), a device with the wrong number of terminals or without W and L, and a netlist without the top cell.

KLayout extracts no device whose terminals are all on one net, so the layout's netlist has none of the 32 dummy units, whose plates are both on vss. The conversion therefore leaves out, as a comment line, every call of a subcircuit of kit devices alone that has all its pins on one net (`* left out, every pin on vss: Xdummy0 vss vss npath4_unit`). A subcircuit with a net of its own is always kept. Note that this check, as a result, does not count the dummies.

The deck's own simplification joins the parallel fingers and units on both sides before the comparison, so a switch is compared as one device of the summed width (W = 30 µm for 6 fingers of 5 µm) and a bank as one capacitor with the count of its units (m = 10). A width one grid step off (0.005 µm) on the switch or on the unit fails, and so does a bank with one unit fewer. On a failure `rhisp lvs` prints, for each circuit that does not match, the devices and nets that are in the layout alone, in the netlist alone, or in both but unequal, and the messages of the database.

### Drawing MiM units for Magic

Magic checks the GDS as it reads it back. On reading, it rebuilds the MiM contact (`mimcc`) from the TopVia1 cut array alone, 0.36 µm beyond the outer cuts, and rule MIM.e then flags TopMetal1 within 0.6 µm of any part of the MIM that the contact leaves uncovered, even TopMetal1 of the same plate. The kit's own `cap_cmim` cell fails in this way once it is written and read back. Two drawings pass. On the bank units the contact is exactly as large as its cut array, 1.26·n − 0.12 µm for n cuts (17.52 µm by 2.40 µm under each TopMetal2 strap), and the plate is taken up through TopVia2 to TopMetal2 with no TopMetal1 beyond the contact. On the dummies the contact covers the whole MIM, so the rule has nothing to flag under their TopMetal1 ring.

### Tests

`tests/checks.test` holds the checks' tests. The tool runs use a small layout of our own, `tests/cases/pair.tcl` (one sg13_lv_nmos finger of W = 2.0 µm, L = 0.13 µm and one 5 µm by 5 µm cap_cmim, ports `rf lo bank vss`), and its netlist `tests/cases/pair.spice`.

| case | input | expected |
|---|---|---|
| checks.drc.pair_clean | pair layout | pass |
| checks.drc.pair_spacing | tests/faults/pair_spacing.patch: a metal1 strip 0.175 µm from a pad | fail, M1.b listed |
| checks.drc.pair_spacing_at_rule | the same strip at 0.18 µm | pass |
| checks.drc.no_gds, no_top_cell, empty_top_cell, garbled_gds | no file, top cell npath4 absent, an empty cell, a file that is no GDS | fail |
| checks.drc.magic_crash, magic_exit, magic_hangs, no_magic, no_pdk | a stand-in magic that dies on SIGSEGV, exits 3 or sleeps past a 1 s time-out, no magic on PATH, no PDK_ROOT | fail |
| checks.drc_read.* | report texts in tests/cases: clean, one error, no end line, an unreadable line, a count that is a word or negative, no count, errors listed under a zero count, a count without errors, another style, another cell, a fault, a repeated line, a line after the end, no report, an empty one | only the clean one passes |
| checks.deck_netlist.* | the pair netlist, the block's netlist (its dummies left out), a call with its pins on one net of a subcircuit with a net of its own (kept), and the pair netlist with an unknown model, three terminals, no W, a W that is a word, a garbled parameter, no top cell, a `.param`, an element line, no `.ends`, a call outside a subcircuit, a leading continuation | the expected deck netlist, or refused |
| checks.lvs.pair_clean | pair layout and netlist | pass |
| checks.lvs.no_unit | netlist without the capacitor | fail, one device in the layout alone |
| checks.lvs.wide, narrow | switch W of 2.005 µm and 1.995 µm | fail |
| checks.lvs.unit_wide | unit W of 5.005 µm | fail, one device unequal |
| checks.lvs.no_gds, no_netlist, no_python | missing inputs or tool | fail |
| checks.lvs.deck_exit, deck_crash, deck_hangs | a stand-in deck runner that exits 3, dies on SIGSEGV or sleeps past a 1 s time-out | fail |
| checks.lvs_read.* | log and database texts in tests/cases: match, mismatch, a log that stops early, flat mode, no strict port mode, both statements, two match statements, an error line, a mismatched or foreign circuit in the database, no comparison, a database without its header, no log, no database, an empty log | only the match passes |
| checks.block.drc_clean, lvs_clean | the committed script drawn by the Makefile's GDS rule in a copy of the project, against the netlist of the sizing that the script names | pass |
| checks.block.spacing | tests/faults/sg13g2_spacing.patch: a metal1 island 0.175 µm left of the guard ring | fail, M1.b listed |
| checks.block.missing_unit | tests/faults/sg13g2_missing_unit.patch: the first unit of unit row 1 removed | fail, one device unequal (a bank of 9 units against 10) |
| checks.block.sg13g2_*.current, first_line | each generator run again on the committed script | the committed patch, whose first line names a deliberate test bug |

Each block patch is written by the generator beside it (`tclsh tests/faults/sg13g2_spacing.tcl`, `tclsh tests/faults/sg13g2_missing_unit.tcl`), so a new layout script needs only the generators run again. The spacing generator refuses a script where the island would come near any other metal1, and the unit generator one without a bank unit.

### Run time

| run | time |
|---|---|
| `rhisp drc sg13g2` on the block | about 1 s |
| `rhisp lvs sg13g2` on the block | about 4.5 s |
| tests/checks.test | about 35 s |
