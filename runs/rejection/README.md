# Rejection attempts

The rejection rows ask for 20 dB at f_LO ± 40 MHz at every corner and over 30 samples at tt. With the bandwidth row at 14 MHz or more, a first-order response gives at most 10·log10(1 + (80/14)²) = 15.3 dB there, and any RC network behind a switch keeps the response first order (see Rejection in the design document). These three attempts each tried one way of getting closer. Every figure is from the response bench on the extracted block, at the three corners and 30 samples at tt.

| attempt | sizing | worst corner (dB) | 30 samples at tt (dB) | why it stops | record |
|---|---|---|---|---|---|
| (a) the search's own choice, its bandwidth held at the ss_hot floor | 6 × 6.0 µm switch, 10 units of 20 µm, 4.0/4.0 µm last driver | 11.17 at ss_hot | 11.86 to 12.02 | the bank cannot grow, because the area row and the ss_hot bandwidth stop it together | narrow/, runs/sizing/chosen.txt |
| (b) the widest switch that the LO power row and the gap allow | 9 × 6.0 µm switch, 10 units of 20 µm, 7.5/7.5 µm last driver | 11.15 at ff_cold | 11.92 to 12.00 | R_sw hardly moves ±40 MHz, and the switch's capacitance on rf costs loss until the loss and area rows end the width | widest/ |
| (c) a two-section RC bank | 8 + 2 units behind a 129 Ω poly resistor | 10.94 at ss_hot | 11.72 to 11.90 | an RC one-port falls no faster than one capacitor, and the split lets C2 go at the skirt | rc_bank/ |

The best worst-corner figure is that of attempt (a), 11.17 dB, and the best sample 12.02 dB, both from the sign-off block. Each is 8 to 9 dB short of the rows.

## Attempt (a): the search's own choice

The block follows the search (views/sky130/npath4.sizing.tcl). The search holds the model's ss_hot bandwidth at 14.43 MHz, its 3 % margin above the row, and the extracted block reads 14.62 MHz there (runs/sizing/chosen.txt). To bring the bandwidth nearer to 14 MHz the bank would have to grow. narrow/search.tcl is the search file with the bandwidth margin removed and the unit grown in 0.5 µm steps. Its choice (narrow/size.txt, narrow/sizing.tcl) keeps the same bank of 10 units of 20 µm, because a larger unit breaks the area row first (narrow/area.txt):

| unit (µm) | units | bank at tt (pF) | area (µm²) |
|---|---|---|---|
| 20.0 | 10 | 8.12 | 38,415 |
| 20.5 | 10 | 8.53 | 40,097 |
| 18.0 | 12 | 7.91 | 37,004 |
| 19.0 | 12 | 8.80 | 40,617 |

A bank 5 % larger would also put the model's ss_hot bandwidth at about 13.7 MHz, under the row. So the bank of the signed-off block is the largest that either row allows, and its figures are attempt (a):

| corner | loss (dB) | bandwidth (MHz) | rejection +40 / −40 (dB) |
|---|---|---|---|
| tt | 1.893 | 17.43 | 11.98 / 13.24 |
| ss_hot | 1.575 | 14.62 | 11.17 / 11.80 |
| ff_cold | 2.087 | 20.42 | 11.42 / 13.15 |
| 30 samples at tt | 1.805 to 1.948 | 17.21 to 17.56 | 11.86 to 12.02 / 12.86 to 13.43 |

`tclsh runs/rejection/narrow/area.tcl` writes area.txt from narrow/sizing.tcl.
