# Rejection attempt (c): a two-section RC bank

In this attempt each path's bank is split in two. The switch's bank node carries C1 to vss as before, and a series poly resistor R leads from it to a second capacitor C2 to vss. The total MIM area stays at the present 10 units of 20 µm × 20 µm per path, so the area row is unchanged. The hope was that the extra section would steepen the skirt and lift the rejection at f_LO ± 40 MHz toward the 20 dB row. It does not, and the best figure it reached is 11.86 dB at tt, 0.11 dB below the present bank.

## Why the bank cannot steepen the skirt

The switches translate the baseband impedance of a bank at Δf to the rf node at f_LO ± Δf. Any RC one-port has poles and zeros that alternate on the negative real axis, so the magnitude of its driving-point impedance is monotone in frequency and falls no faster than 1/f. For our network

    Z(jω) = 1/(jωC1) ∥ (R + 1/(jωC2))

which is 1/(jω(C1 + C2)) well below 1/(2πRC2) and 1/(jωC1) well above it. In between it flattens. Far from f_LO the rf node is a divider between the 500 Ω source and this impedance, so the skirt can never be steeper than that of a single capacitor, which is first order. With the bandwidth held at 14 MHz or more, a first-order response gives at most

    10·log10(1 + (80/14)²) = 15.3 dB

at ±40 MHz. At the measured widths of the present block the bound is 13.5 dB (tt), 15.0 dB (ss_hot) and 12.2 dB (ff_cold). The 20 dB row needs a response of at least second order at rf, and a maximally flat second-order band-pass of 14 MHz would give 10·log10(1 + (80/14)⁴) = 30.3 dB.

The split is in fact worse than a single capacitor of the same area, for two reasons. Above 1/(2πRC2) the resistor cuts C2 off, so less capacitance shunts the node at 40 MHz. Near the band edge the C2 branch adds a conductance ω²RC2²/(1 + (ωRC2)²), which damps the edge and narrows the band slightly without doing anything for the skirt. Note also that within each switch window C1 alone takes the fast charge sharing, so even an R whose corner lies far above the band costs a little.

## Sweep in the model

`sweep.tcl` runs the tool's own LPTV model (the characterised 30 µm switch, the bench's former phases with a 40 ps gap, 31 fF on rf and 460 fF of wiring on each bank node) with the state equations extended by the C2 plates. With n2 = 0 it is the model of `rhisp predict` unchanged. The 10 units are split into n1 units at the switch and n2 behind R.

Rejection at tt with the present area (the present bank gives 11.98 dB):

| n1 / n2 | R = 100 Ω | 300 Ω | 1 kΩ | 3 kΩ | 10 kΩ |
|---|---|---|---|---|---|
| 8 / 2 | 11.90 | 11.78 | 11.57 | 11.03 | 10.64 |
| 6 / 4 | 11.64 | 11.32 | 10.56 | 9.36 | 8.88 |
| 4 / 6 | 11.22 | 10.58 | 9.19 | 7.38 | 6.61 |
| 2 / 8 | 10.58 | 9.32 | 7.53 | 5.14 | 3.75 |

Up to 3 kΩ the split narrows the bandwidth (17.28 MHz at tt for the present bank, down to 14.99 MHz for 2 / 8 at 1 kΩ), and three cases fall below 14 MHz at ss_hot (4 / 6 at 1 kΩ, 2 / 8 at 300 Ω and 1 kΩ). At 10 kΩ the C2 plates are nearly cut off and the band widens instead.

To compare the networks at the bandwidth that meets the row, the sweep also scales both capacitors until the ss_hot width is exactly 14.00 MHz and reads the ss_hot rejection there (the present bank gives 12.31 dB with 7.3 % more area):

| n1 / n2 | R = 100 Ω | 300 Ω | 1 kΩ | 3 kΩ | 10 kΩ |
|---|---|---|---|---|---|
| 8 / 2 | 12.17 | 12.04 | 11.79 | 11.31 | 11.31 |
| 6 / 4 | 11.82 | 11.48 | 10.64 | 9.73 | 10.94 |
| 4 / 6 | 11.27 | 10.61 | 9.15 | 7.82 | 11.00 |
| 2 / 8 | 10.43 | 9.20 | 7.40 | 5.52 | 11.12 |

Every split loses to the single capacitor, and the loss grows with the share of C2 and with R. The best split is the smallest C2 behind the smallest R, which tends to the present bank as R goes to zero. The whole table is in sweep.txt.

## The best network on the extracted block

We took the sweep's best split, 8 units at the switch and 2 behind the resistor, with the shortest practical high-resistance poly strip: sky130_fd_pr__res_high_po, w = 5.73 µm, l = 1.0 µm. As a check on the intent of the attempt we also ran a "skirt" network with the same split and a 1.41 µm × 9.6 µm strip of about 2.5 kΩ, which puts the C2 corner 1/(2πRC2) at 39 MHz.

`block.tcl` builds the GDS, extracts it with `signoff extract`, and finds the four bank nets as the MIM top plates that are not vss. In a copy of build/extracted/npath4.spice it moves 2 of the 10 units of each bank to a new far plate and joins the plate to the bank node with the resistor, its body on vss. The bank's extracted wiring stays on the bank node. The layout of the split is not drawn. Each run gets the sign-off's model header for its corner (with the sign-off's seeds 1 to 30 for the samples), includes the variant netlist and the body of benches/sky130/response.sp, and runs in its own folder under build/rejection/rc_bank with one ngspice thread, three runs at a time. `bin/rhisp measure sky130 --corner none` reads each run. The present netlist goes through the same steps as the reference.

| network | corner | C1 / C2 per path (pF) | R (Ω) | loss (dB) | bandwidth (MHz) | rejection +40 / −40 (dB) |
|---|---|---|---|---|---|---|
| present | tt | 8.12 / – | – | 1.853 | 17.35 | 11.97 / 13.30 |
| present | ss_hot | 9.14 / – | – | 1.526 | 14.52 | 11.09 / 11.78 |
| present | ff_cold | 7.16 / – | – | 2.056 | 20.37 | 11.40 / 13.14 |
| present | 30 samples at tt (sign-off) | | | 1.756 to 1.928 | 17.12 to 17.53 | 11.84 to 12.01 / 12.85 to 13.55 |
| best | tt | 6.50 / 1.62 | 129 | 1.845 | 17.26 | 11.86 / 13.23 |
| best | ss_hot | 7.31 / 1.83 | 151 | 1.523 | 14.47 | 10.94 / 11.66 |
| best | ff_cold | 5.73 / 1.43 | 110 | 2.047 | 20.26 | 11.35 / 13.13 |
| best | 30 samples at tt | | | 1.749 to 1.920 | 17.03 to 17.44 | 11.72 to 11.90 / 12.78 to 13.48 |
| skirt | tt | 6.50 / 1.62 | 2489 | fit refused | | (10.24 / 11.65 by the tones) |
| skirt | ss_hot | 7.31 / 1.83 | 2966 | fit refused | | (9.01 / 9.75 by the tones) |
| skirt | ff_cold | 5.73 / 1.43 | 2087 | 2.063 | 19.94 | 10.80 / 12.74 |

The capacitances are the MIM units alone at the corner's cap setting (812, 914 and 716 fF a unit), and R is the resistor's own reading at 0.1 V in each corner's model. The smaller side is +40 MHz everywhere. Loss, bandwidth, peak and LO power of the best network hold their rows at every corner and sample, and the ss_hot bandwidth loses 0.06 MHz of its 0.52 MHz margin.

For the skirt network at tt and ss_hot the bench's fit misses its tones by 0.034 and 0.053 dB, over the 0.02 dB at which it stands, because the response is no longer one resonance. Those runs print nan. The figures in parentheses are the highest tone's gain less the tones at 440 and 360 MHz. On every run where the fit stands these read 0.89 dB (tt), 1.25 dB (ss_hot) and 0.66 dB (ff_cold) below the fit's rejection, so the skirt network lies near 11.1 dB at tt and 10.3 dB at ss_hot.

Our present reference reads ff_cold 11.40 dB and a 9.7 ps gap at half the supply, where the sign-off's own run of the same netlist reads 11.41 dB and 9.3 ps. The decks differ only in comments, and we take the difference to be the divider's start-up, which ngspice's rounding decides (doc/design.md, Start-up). tt and ss_hot agree to every printed digit, so the variants are compared with our own present rows.

## Result

The best two-section bank reached 11.86 dB at tt, 10.94 dB at ss_hot, 11.35 dB at ff_cold and 11.72 to 11.90 dB over the 30 samples, 0.05 to 0.14 dB below the present bank and 8.1 to 9.1 dB short of the 20 dB rows. The attempt stops because an RC network in the banks keeps the rf response first order. Its impedance falls no faster than 1/f, so with the bandwidth at 14 MHz or more no bank reaches more than 15.3 dB at ±40 MHz, and at a fixed MIM area the series resistor only removes capacitance from the skirt and damps the band edge. The best split is the limit R → 0, which is the present bank.

## Running it

After `make gds`:

    tclsh runs/rejection/rc_bank/sweep.tcl > runs/rejection/rc_bank/sweep.txt   (about 16 min on one core)
    tclsh runs/rejection/rc_bank/block.tcl                                       (about 8 min, writes block.txt)

The committed cells, layout script and benches are not touched, and CI runs neither script.
