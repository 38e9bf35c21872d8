# Rhisp

Rhisp sizes, draws and signs off shunt N-path band-pass filters on the open PDKs. The tool (`bin/rhisp`, Tcl) characterises the kit's devices with ngspice, searches a grid of switch, bank and driver sizes for the least-area filter that holds the specification, predicts the filter's response from the device figures and from the wiring that it estimates on the floorplan, and writes the filter's SPICE netlist, its benches and a Magic Tcl layout script from the chosen sizing. Magic turns the script into GDS, and the project's sign-off command judges the result against the locked specification.

The first block is `npath4`, a 4-path filter that shunts a 500 Ω node at f_LO = 400 MHz, on sky130A. It has the ports rf, clk, vdd and vss, and holds the filter core (four NMOS switches and four interleaved MIM banks) and its LO generator `npath4_lo` (clock splitter, divide-by-two, AND gates and drivers, with dead time between the phases), which makes the four switch phases from an 800 MHz clock. The whole block is laid out, the generator in two rows below the switches, and `signoff run` judges it on its extracted netlist. A multi-tone response bench clocks the whole block and reads its response, its LO power and the gaps between phases, and a phase bench runs the extracted block at every corner and at mismatch samples. Every figure holds with rf driven through the 500 Ω source and no other load on it; capacitance added on rf raises the loss (the design document, the port table). On ihp-sg13g2 the core alone (ports rf, lo0 to lo3 and vss) is sized by the tool, laid out and judged by `signoff run`, with the response bench driving its switch gates; its generator and the whole block are still to come. The design is explained in doc/design.md.

## Commands

| command | what it does |
|---|---|
| `make` | the main job on sky130A (the default kit): characterises the devices, sizes the block, predicts the response and builds the netlists, layout and benches from source, runs `signoff run signoff/npath4_sky130.toml`, runs the response bench at tt and prints its figures, runs the phase bench on the extracted block, then the corner wiring check |
| `make check` | what CI runs: the tests, then every build, a whole `signoff run` on every configuration (sky130A and ihp-sg13g2), the phase bench on sky130A, the corner wiring check on both kits and the project's own layout checks on ihp-sg13g2 |
| `make test` | the tool's tests alone (`tclsh tests/run.tcl`) |

`make views` rewrites the committed device figures, sizing (`rhisp size`, from views/KIT/npath4.search.tcl), prediction, netlists, layout script and benches, and `bin/rhisp --help` lists the tool's commands. `make phases-sky130` extracts the layout with `signoff extract` and runs the phase bench (`rhisp phases`) on it at the three corners and 30 mismatch samples at tt and at ff_cold, and fails when two phases overlap at the switch threshold. `make signoff-sg13g2` runs the sign-off on the ihp-sg13g2 configuration alone. On that kit `signoff run` checks the layout with KLayout's DRC deck and netgen's LVS only, so `make own-checks-sg13g2` runs the two layout checks that the specification also asks for there: Magic's DRC with the kit's full rules (`rhisp drc sg13g2`) and the kit's KLayout LVS deck (`rhisp lvs sg13g2`).

The sign-off extracts the layout once, with the kit's nominal wiring rules and capacitance only. `make corners-KIT` (`rhisp corners KIT`) extracts it again with Magic in each corner's wiring style (ngspice(hrhc) at ss_hot, ngspice(lrlc) at ff_cold, nominal at tt) with wiring resistance, runs the response bench there and fails unless loss, bandwidth, peak and LO power hold their rows at every corner. An item that is known to miss stands in `signoff/pending` as `project:corner_wiring:KIT:CORNER:ROW` with its measured figure, and the check fails when the figure moves away from it or the row starts to hold.

## Sign-off

The project needs the `signoff` command on the machine, besides Magic, Netgen, KLayout, ngspice, Tcl with tcllib, and the kits under `$PDK_ROOT`. `signoff run` ends with one verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason. That list also holds every row, cell and fault of the specification that is not built yet, so it is empty only when the block is finished.

The specifications are `signoff/npath4_sky130.limits.toml` and `signoff/npath4_sg13g2.limits.toml`, exact copies of the locked limits. It is never edited here.

## Layout of the repository

| folder | holds |
|---|---|
| bin/, rhisp/ | the tool and its Tcl package |
| views/KIT/ | the search file, the chosen sizing, the characterised device figures and the prediction |
| cells/KIT/, layout/KIT/, benches/KIT/ | the netlists, the Magic script and the benches, written by the tool and committed |
| signoff/ | configurations, locked limits and the pending list |
| tests/ | the tool's tests (`tclsh tests/run.tcl`), cases, fixtures and fault patches |
| doc/ | the design and the project's review table |
| runs/ | short reports of measured runs, with the scripts that made them |
