# Response at the corner crossings

The specification's three corners pair slow devices with heat, low supply and high passives, and fast devices with cold, high supply and low passives. Its ranges (−40 to 125 °C, 1.8 V ± 10 %, the kit's process corners and its res and cap corners) allow other pairings as well. We ran the response bench of the whole extracted npath4 once at five of them, beside the three corners of the specification, from one layout build and one extraction. CI does not run any of this.

| corner | process | temperature (°C) | supply (V) | res and cap |
|---|---|---|---|---|
| ss_cold | ss | −40 | 1.62 | nominal |
| ss_cold_high_supply | ss | −40 | 1.98 | nominal |
| ff_hot | ff | 125 | 1.62 | nominal |
| ss_hot_low_rc | ss | 125 | 1.62 | low |
| ff_cold_high_rc | ff | −40 | 1.98 | high |

## Running it

After `make gds`, `tclsh runs/crossings/crossings.tcl` writes crossings.txt in about 100 s. It runs

    signoff sim runs/crossings/npath4_crossings.toml response --corner ALL_EIGHT --samples 0 -j 3 --out build/crossings/sim

so the layout is extracted and simulated as in sign-off, with one folder for each ngspice run, one thread for each run (the deck sets it), three runs at a time and the fixed seed that signoff gives a run without mismatch. The script then reads each run's figures from its post log, takes the least gap at the switch threshold from its gates.wave as `rhisp measure` does, and writes the margin of every row against the locked limits beside the rows as `signoff sim` judged them.

npath4_crossings.toml includes signoff/npath4_sky130.limits.toml and adds the five corners as [[corner]] tables. `signoff validate` accepts it, because included corners add up, so every row of the specification is judged at all eight corners in this file and no limit is written twice.

The bench's post is `bin/rhisp measure sky130 --corner ''`. The tool predicts only the three corners of the specification, so no corner is given and the three predicted rows have no figure here. They do not apply at a crossing. At the three corners of the specification they are judged by `signoff run signoff/npath4_sky130.toml`, not by this file. When this ran, `--corner none` did not work, although `rhisp --help` said that none prints neither: `rhisp measure` took "none" as a corner's name and stopped, so every row went unmeasured in a first run at tt. The tool now takes none as no corner, as its help says (tests/prediction.test, prediction.measure_corner_none).

The switch threshold of a crossing is not in views/sky130/devices.tcl. `rhisp characterise sky130` with this file as its limits stops at ss_cold, where the PMOS finger conducts so little (about 5.6 fS/µm) that its two readings of the on conductance differ by 3 %, against the 0.1 % that the characterisation allows. The script therefore runs only the characterisation's switch-finger deck at each crossing and takes the threshold from its conductance table as `rhisp phases` does.

## Results

From crossings.txt. The gaps are the least of the four transitions, at half the supply (`gap_ps`) and at the corner's switch threshold.

| corner | loss (dB) | bandwidth (MHz) | peak (%) | rejection +40 / −40 (dB) | LO power (mW) | least gap, half supply / threshold (ps) |
|---|---|---|---|---|---|---|
| tt | 1.853 | 17.35 | −0.038 | 11.97 / 13.30 | 0.777 | 12.5 / 20.3 |
| ss_hot | 1.526 | 14.53 | −0.033 | 11.09 / 11.78 | 0.633 | 21.8 / 36.8 |
| ff_cold | 2.050 | 20.34 | −0.036 | 11.41 / 13.17 | 0.942 | 9.3 / 11.5 |
| ss_cold | 1.491 | 16.35 | −0.023 | 11.00 / 11.86 | 0.606 | 17.5 / 53.8 |
| ss_cold_high_supply | 2.009 | 17.82 | −0.049 | 12.12 / 13.69 | 0.930 | 8.3 / 15.2 |
| ff_hot | 1.584 | 16.42 | −0.030 | 11.20 / 11.99 | 0.650 | 20.0 / 27.5 |
| ss_hot_low_rc | 1.500 | 18.18 | −0.036 | 10.13 / 10.97 | 0.633 | 21.8 / 36.8 |
| ff_cold_high_rc | 2.054 | 16.20 | −0.042 | 13.14 / 14.83 | 0.942 | 9.3 / 11.5 |

The loss, bandwidth, peak and lo_power rows hold at every crossing. The rejection rows miss at all eight corners, as they do in sign-off, where they stand in signoff/pending as out of reach. Every run finished, rf sat at 0.3000 V over the window, and the fit missed its tones by 0.005 dB at most at the crossings (0.014 dB at ss_hot, against its 0.02 dB limit). No gap is negative, so no what-if run was needed.

| row | thinnest margin over the eight corners | at | thinnest at the specification's corners |
|---|---|---|---|
| bandwidth | 0.525 MHz (14.525 MHz against 14) | ss_hot | the same |
| loss | 0.946 dB (2.054 dB against 3) | ff_cold_high_rc | 0.950 dB at ff_cold |
| peak | 0.951 % (−0.049 %) | ss_cold_high_supply | 0.962 % at tt |
| lo_power | 3.058 mW (0.942 mW against 4) | ff_cold and ff_cold_high_rc | the same |
| rejection | −9.87 dB (10.13 dB against 20) | ss_hot_low_rc | −8.91 dB at ss_hot |

The ss_hot bandwidth stays the thinnest margin of the block. The crossings pair a high switch resistance with small banks or a low one with large banks, so their bandwidths fall between the specification's corners, the least being 16.20 MHz at ff_cold_high_rc.

The loss follows the supply more than the process. Every 1.98 V corner reads 2.01 to 2.05 dB and every 1.62 V corner 1.49 to 1.58 dB. This fits the gaps at half the supply, 8.3 to 9.3 ps at 1.98 V and 17.5 to 21.8 ps at 1.62 V, because the node follows the source while every switch is off. ff_cold_high_rc reads 0.005 dB more than ff_cold and so now holds the thinnest loss margin, by that much.

The res and cap corner does not reach the LO generator, which has no resistor or MIM, and the extracted wiring is one netlist for every corner. ss_hot_low_rc and ff_cold_high_rc therefore repeat the gaps and the LO power of ss_hot and ff_cold. The least gap at half the supply, 8.3 ps, is at ss_cold_high_supply, 1 ps under ff_cold. Its switch threshold there is 1.071 V, so the gap through it is 15.2 ps, and of the eight corners run here ff_cold keeps the least gap at the threshold (11.5 ps). None of them pairs 1.98 V with 125 °C. A measurement made outside these runs shows the gap there shorter than at ff_cold, because the switch threshold falls with temperature towards half the supply, where the phases cross with little gap.

The least rejection is at ss_hot_low_rc, 10.13 dB on the +40 MHz side, 0.96 dB under the least of the specification's corners. Its banks are small and its switches slow (54.7 Ω), so the band is wide (18.2 MHz) and the floor that the switches set is high. If this crossing becomes a row, the rejection rows' out-of-reach records will need this figure.

## What these runs leave out

- One run at each crossing, without mismatch samples.
- The res and cap corner moves the MIM banks only. The extracted wiring is a set of fixed capacitors (about 4 % of each bank, and all of the LO lines' wiring), so it stays at its typical value at every corner.
- The first three crossings keep nominal passives.
- No prediction, so the predicted rows are not judged at any of the eight corners here.
