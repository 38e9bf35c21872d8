# Rhisp

Rhisp sizes, draws and signs off shunt N-path band-pass filters on the open PDKs. The tool (`bin/rhisp`, Tcl) characterises the kit's devices with ngspice, searches a grid of switch, bank and driver sizes for the least-area filter that holds the specification, predicts the filter's response from the device figures and from the wiring that it estimates on the floorplan, and writes the filter's SPICE netlist, its benches and a Magic Tcl layout script from the chosen sizing. Magic turns the script into GDS, and the project's sign-off command judges the result against the locked specification.

The first block is `npath4`, a 4-path filter that shunts a 500 Ω node at f_LO = 400 MHz, on sky130A. It has the ports rf, clk, vdd and vss, and holds the filter core (four NMOS switches and four interleaved MIM banks) and its LO generator `npath4_lo` (clock splitter, divide-by-two, AND gates and drivers, with dead time between the phases), which makes the four switch phases from an 800 MHz clock. The whole block is laid out, the generator in two rows below the switches, and `signoff run` judges it on its extracted netlist. A multi-tone response bench clocks the whole block and reads its response, its LO power and the gaps between phases, and a phase bench runs the extracted block at every corner and at mismatch samples. The design is explained in doc/design.md.

## Commands

| command | what it does |
|---|---|
| `make` | the main job on sky130A (the default kit): characterises the devices, sizes the block, predicts the response and builds the netlists, layout and benches from source, runs `signoff run signoff/npath4_sky130.toml`, runs the response bench at tt and prints its figures, then runs the phase bench on the extracted block |
| `make check` | what CI runs: the tests, then every build, a whole `signoff run` and the phase bench on every configuration |

`make views` rewrites the committed device figures, sizing (`rhisp size`, from views/KIT/npath4.search.tcl), prediction, netlists, layout script and benches, and `bin/rhisp --help` lists the tool's commands. `make phases-sky130` extracts the layout with `signoff extract` and runs the phase bench (`rhisp phases`) on it at the three corners and 30 mismatch samples at tt and at ff_cold, and fails when two phases overlap at the switch threshold.

## Sign-off

The project needs the `signoff` command on the machine, besides Magic, Netgen, KLayout, ngspice, Tcl with tcllib, and the kits under `$PDK_ROOT`. `signoff run` ends with one verdict line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason. That list also holds every row, cell and fault of the specification that is not built yet, so it is empty only when the block is finished.

The specification is `signoff/npath4_sky130.limits.toml` (and `signoff/npath4_sg13g2.limits.toml` for the later port), an exact copy of the locked limits. It is never edited here.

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
