Design review
=============

The plan of npath4 went through a design review before any design work. The table holds each
finding with the case that shows it, how it bears on the specification, what
we did about it, and the test or run that covers it. Where that part is not
built yet, the part that will carry the check is named instead.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Plain AND-gate phases cross at mid-rail, so two adjacent switches
       conduct together on every edge. sky130A ff_cold with 60 ps edges and
       ideal banks gave 3.01 dB of loss.
     - breaks the loss row
     - Dead time at the switch gates, made in the LO generator and used as an
       input of the model.
     - The model's tests sweep the gap from 60 ps of overlap to 40 ps of
       dead time and hold the loss to fall at every step
       (tests/model.test). At ff_cold with the characterised switch,
       runs/prediction/trends.txt gives 3.03 dB with 20 ps of overlap,
       2.08 dB with the phases crossing at mid-rail and 1.63 dB with 40 ps
       of dead time. The LO generator's gap at the switch threshold is
       9.7 ps at ff_cold and at least 5.1 ps over 30 samples there
       (runs/lo_generator/phases.txt), and with it in place of the bench's
       phases the extracted core reads 2.018 dB at ff_cold
       (runs/lo_generator/response.txt). CI fails when any gap is not
       positive. The generator is not laid out yet, so the signed-off core
       still has its gates as ports.
   * - 2
     - Capacitance on rf dominates the loss budget: 2.04 dB at 50 fF and
       2.94 dB at 200 fF in the ideal model.
     - costs margin, can break the loss row
     - Short rf wiring in the core layout (the four switches sit side by
       side beside their bank buses). The tool will set switch width from
       the ff_cold loss with the planned rf capacitance.
     - The predicted_loss row at every corner, which holds the model to
       the extracted core within 0.06 dB. The model's tests hold the loss
       to rise with capacitance on rf at 0.4 to 0.8 dB per 100 fF, and
       runs/prediction/trends.txt gives 0.26 to 0.29 dB per 50 fF at
       ff_cold. The model takes its wiring from the extraction for now
       (case 20), and the sizing search is not built yet.
   * - 3
     - An open bank improves the loss (peak gain -1.75 to -1.38 dB with
       ideal switches), so it cannot fail the loss row.
     - the fault is never caught
     - Three fault entries: open_bank_lvs, open_bank_loss (a listed miss)
       and open_bank_prediction.
     - All three are in the sky130A configuration. lvs catches
       open_bank_lvs. open_bank_loss is a listed miss in the pending list,
       as expected: the sign-off run measured the loss falling from 1.694
       to 1.324 dB at tt with bank 0 open. open_bank_prediction is caught:
       the rejection falls to 6.0 to 6.1 dB while the prediction stays,
       so the difference is 5.3 to 6.0 dB against the 1.5 dB limit.
   * - 4
     - CI does not fit in 60 minutes on 2 cores once rebuilds and extraction
       are counted.
     - breaks the flow
     - Faults patch one generated step, the rival cell is not signed off,
       extraction is capacitance only, and every figure is measured.
     - The CI time report under runs/, measured on a clean clone.
   * - 5
     - The two rejection tones (360 and 440 MHz) are each other's images, and
       the +40 MHz side is about 2 dB worse.
     - misreports a row or doubles the bench cost
     - Both tones in one run, both sides printed, the smaller taken.
     - The response bench reads both tones in one run. Its tests run a
       circuit with bank 0 5 % short (tests/cases) with the tones together
       and apart, and the sides moved 0.023 and 0.030 dB. At the sign-off's
       mismatch sample with the least rejection they moved 0.015 and
       0.006 dB (runs/response/truth.txt).
   * - 6
     - A one-pole fit reads the skewed response 0.37 dB low in loss and 9 %
       off in bandwidth.
     - costs margin on loss and prediction
     - Fit a one-pole band-pass over a floor with every parameter free (see
       case 12 for why not the cubic).
     - The fit's tests on exact one-pole responses, on ideal-switch runs
       against the hand relations and on the time-stepping model
       (tests/stepping.test: loss within 0.02 dB and width within 1 % of
       the hand relations), and the comparison with a dense tone comb in
       runs/response/truth.txt.
   * - 7
     - A response with no peak (or_phases, about 30 dB down) must still print
       a loss, or the fault counts as not caught.
     - breaks the flow
     - The bench prints the loss from the nearest tones and nan for bandwidth
       and peak.
     - Tests of a flat and a falling tone table, and an ideal-switch run
       with 75 % phases, which reads 31.8 dB of loss with nan for bandwidth
       and peak. The or_phases fault is not built yet.
   * - 8
     - rejection_mc is out of reach for the same reason as rejection.
     - breaks the release
     - Both rejection rows stay pending with their best figures until three
       recorded attempts back out_of_reach on both.
     - The pending list holds both rows. The attempt records are not made
       yet.
   * - 9
     - All-MIM banks of 8 pF per path do not fit on ihp-sg13g2: 38,200 µm²
       of banks leave 1,800 µm² for the rest.
     - breaks the area row
     - ihp-sg13g2 banks near 6.4 pF per path.
     - Not built yet. The ihp-sg13g2 configuration's area row will carry it.

Second review
-------------

A second reading of the plan, with no simulation, raised two more cases. Both
held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 10
     - The response bench's fit was to use the model's shape with free gain
       and centre only. Its width would then be the model's, so a bank 17 %
       smaller than modelled would still read about the predicted bandwidth,
       and both bandwidth rows would pass where they should fail.
     - misreports the bandwidth and predicted_bandwidth rows
     - The fit's width is free (or the cubic in 1/|H|² alone is used). The
       rule stands in the design document under the parts to come.
     - The fit's width is free. Its tests read a one-pole response 25 %
       wider as 25 % wider, and an ideal-switch circuit with banks 20 %
       smaller (6.4 pF) 1.250 times wider than with 8 pF.
   * - 11
     - Dead time taken from the previous switch gate through a sensing
       inverter, the AND gate and the whole driver cannot be near 40 ps. The
       transistor-level run in runs/interlock gave 214 ps at tt, 308 ps at
       ss_hot and 152 ps at ff_cold, with all four switches off together
       for 34 %, 49 % and 24 % of the period.
     - lowers rejection, unseen by any row while the rejection rows are open
     - The gap comes from a delay difference in each phase's own path,
       sized at ff_cold. A skewed AND inverter sized for 41 ps at tt gave
       87 ps at ss_hot and 6 ps at ff_cold in the same run, so the spread
       over corners is the design problem that remains.
     - The LO generator takes its gap from its last driver, whose PMOS is
       narrower than its NMOS. The phase bench reads 19.5 ps at tt,
       36.9 ps at ss_hot and 9.7 ps at ff_cold, and at least 12.6 ps and
       5.1 ps over 30 samples at tt and at ff_cold
       (runs/lo_generator/phases.txt). All four switches are then off
       together for 3 % of the period at tt and 6 % at ss_hot. CI runs the
       bench and fails on a gap that is not positive.

The same run read the switch threshold at the operating point, with rf at
0.3 V, as 1.06 V at tt, 1.01 V at ss_hot and 1.09 V at ff_cold, above mid-rail
at every corner. The plan gives ff_cold as the hard corner for phase overlap
because mid-rail lies far above the threshold there. At this DC level that
reason does not hold as stated, and the response bench at ff_cold with the
real generator will show how much overlap remains. The characterisation
agrees: the switch reaches 1 % of its on conductance at 1.00 V at tt,
0.95 V at ss_hot and 1.05 V at ff_cold. Note that the response bench of the
time held rf at 0 V, not 0.3 V (case 18), where the threshold lies below
mid-rail.

Found while building the response bench
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 12
     - The cubic in 1/|H|² that the plan allows over the bench's eight inner
       tones (±32 MHz) reads the extracted core at ss_hot as 2.47 dB and
       18.9 MHz, where a dense 2 MHz comb gives 1.61 dB and 14.8 MHz. Away
       from the peak 1/|H|² flattens toward the floor that the switch
       resistance sets, and a cubic cannot bend that way.
     - misreports the loss and bandwidth rows
     - The fit is a ratio of quadratics in 1/|H|², the magnitude of a
       one-pole band-pass over a floor with every parameter free. It
       agrees with the dense comb within 0.004 dB and 0.1 % at the three
       corners.
     - runs/response/truth.txt, which prints the bench's fit, the cubic and
       the dense comb at each corner.

Review of the response bench's fit
----------------------------------

The fit of case 12 replaced the one that the plan names, so it went to a
review of its own, given only the specification, the plan and the
measurement as described. The review ran after the bench was built. It
computed exact responses of ideal-switch filters and ran the bench on them
in ngspice, then held each printed figure against a dense reference.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 13
     - With 20 Ω switches, 3 pF banks and 0.3 pF on rf, the upper −3 dB
       point lies at +28.4 MHz, just past the tones. The bench then
       dropped the fit and read the loss on the straight line between the
       nearest tones, 3.126 dB against a true 2.962 dB, and printed no peak
       although the fit had it at −0.30 %.
     - fails the loss and peak rows where they hold
     - A fit with a peak gives the loss and the peak even where an edge
       lies past the tones. Only the bandwidth prints nan.
     - The ideal-switch case wide_band (2.961 dB, −0.30 %, bandwidth nan)
       and the test of an edge just past the span.
   * - 14
     - Nothing held the fit to its tones. With 250 Ω switches, 18 pF
       banks and 1 pF on rf the response is no longer one resonance, and
       the bench read 17.8 MHz against a true 13.1 MHz, missing a tone by
       0.10 dB. Two humps or a flat top were misread by up to 2.9 dB the
       same way.
     - misreads the bandwidth and loss rows
     - The fit is refused where it misses a tone by more than 0.02 dB, and
       the loss, bandwidth, peak and rejection then print nan. In the
       sign-off run the extracted core misses by 0.003 dB at most, the
       open-bank fault included. The bench prints the miss
       as fit_error_db.
     - Tests just inside and just past 0.02 dB, and the ideal-switch case
       high_switch_r.
   * - 15
     - With one bank nearly open, the two rejection tones that share a run
       leak into each other's image bins, and rejection_db read 2.75 dB
       below the true figure (4.80 against 7.55 dB on the worse side).
     - misreports rejection under gross path mismatch
     - None. The shared run is the plan's choice, and on the core the sides
       move by 0.03 dB or less when the tones are run apart. The open-bank
       faults aimed at rejection are caught either way.
     - The separate-run checks with a bank 5 % short and at the worst
       mismatch sample (runs/response/README.md).
   * - 16
     - On a flat response 30 dB down with 0.01 dB of scatter on the tones,
       1 run in 20,000 read a peak 1.7 MHz wide between two tones and 4 dB
       above every one of them.
     - none on today's rows, which fail anyway
     - A fitted peak may stand at most 3 dB above the highest tone.
     - Tests of a peak 2.9 and 3.1 dB above its neighbouring tones.
   * - 17
     - A notch 2 MHz wide at f_LO falls in the 12 MHz gap between the −8
       and +4 MHz tones, and no fit over these tones sees it.
     - none for the core, which has no such notch
     - None. A tone at f_LO would share its bin with the clock
       feedthrough, so the gap stays.
     - Not covered.

The review also found that the guard against a singular fit fires only on a
table that is flat to about 10⁻⁶ dB, and that the weights make the residuals
relative only where the fit's denominator stays near one, as it does on the
core. Neither changes a figure, and the fit's weighting is described as it
is.

Found while building the model
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 18
     - The response bench set rf's 0.3 V only as the dc value of its first
       source, whose sine had a zero offset. In ngspice the dc value sets
       the operating point alone, so rf settled to 0 V before the window
       and every figure was measured with the switches' sources at 0 V.
       The model, at 0.3 V, read the extracted core 0.17 to 0.27 dB low
       in loss and up to 0.68 dB off in rejection, and a behavioural run
       showed that the calculation itself was exact. At 0.3 V the tt loss
       is 1.694 dB, not 1.947 dB, and the ss_hot bandwidth 14.75 MHz, not
       15.53 MHz.
     - misreports every row of the response bench
     - The first source carries rf's level as the sine's offset too. The
       deck writes the mean of rf and of the source over the window, and
       the measurement refuses a table where either is more than 5 mV off
       the level the bench sets. Every measured figure in the documents
       was taken again.
     - Tests of levels just inside and just past 5 mV on either side, of a
       source at 0 V, and of a missing, short, garbled or repeated level
       line. Every sign-off run checks the level (0.30002 V at tt).
   * - 19
     - The hand-sizing scripts ran ngspice outside the compatibility mode
       of the sign-off, so runs/hand_sizing/ron.txt gave 15.9 Ω at ff_cold
       where the sign-off's ngspice gives 19.4 Ω.
     - misstates the hand sizing's ff_cold figures
     - The scripts write a .spiceinit with the sign-off's mode into their
       work folder and run ngspice there. The hand-sizing tables were
       taken again.
     - The characterisation, whose R_on·W gives 32.1, 54.7 and 19.3 Ω for
       30 µm against 32.1, 54.5 and 19.4 Ω in ron.txt.
   * - 20
     - The model takes the wiring capacitance at rf (31 fF) and at each
       bank (460 fF) from the extraction of the present layout. The plan
       asks for the layout plan's own estimate, which a sizing search
       needs before a layout is drawn.
     - the prediction cannot stand for a layout not yet drawn
     - None yet. The estimate comes with the sizing search.
     - Listed in the pending list as project:wiring_estimate. Against the
       schematic, which has none of that wiring and smaller source and
       drain areas, the prediction reads 0.28 dB more loss
       (runs/prediction/compare.txt).

Review of the LO generator
--------------------------

The change from the interlock to a delay difference went to a review given
only the specification, the plan and the generator as described. The review
built the generator at transistor level, ran it at the three corners, and
drove a core with 100 fF on rf and 8 pF banks from it and from ideal gate
waveforms. Its figures come from that core, not the extracted one, and its
gaps from its own runs. Where our runs give the same figure, it is quoted
from ours.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 21
     - The rule for the gap (positive, otherwise short) is not what sets
       the loss. At ff_cold the loss falls steadily with the gap, from
       2.45 dB at 0 ps to 2.32 dB at 11 ps and 1.99 dB at 40 ps, with no
       step at zero, so the short gap spends about 0.3 dB of the ff_cold
       margin.
     - costs loss margin at ff_cold
     - None. On the extracted core the generator's phases give 2.018 dB at
       ff_cold, about 1 dB inside the row, and a longer gap would take the
       ss_hot bandwidth below 14 MHz (13.88 MHz with a 3.0 µm last PMOS).
       The sizing weighs loss, bandwidth and rejection at both extreme
       corners, as doc/design.md explains.
     - runs/lo_generator/skew.txt, the response bench with four sizings
       of the last driver at ss_hot and ff_cold.
   * - 22
     - The gap spreads about 3.5 times from ff_cold to ss_hot, and the long
       ss_hot gap lowers rejection.
     - lowers the best rejection figure, which is already out of reach
     - Accepted, because the gap must stay positive at ff_cold. The skew
       sits in the last driver, which spreads it less than a skew in an
       earlier stage.
     - runs/lo_generator/response.txt: ss_hot rejection 11.40 dB with the
       generator against 12.06 dB with the bench's phases. The recorded
       rejection attempts are not made yet.
   * - 23
     - After layout the wiring on the LO lines sets the gap. Each fF on a
       line delays the rise by 1.18 ps and the fall by 0.35 ps at ff_cold,
       so 20 fF on every line stretches the gap from 11 to 26 ps at ff_cold
       and to about 70 ps at ss_hot, and lines of 30, 5, 30 and 5 fF split
       the ff_cold gaps into 44.7 and 6.3 ps. A difference of about 31 fF
       between neighbouring lines makes the gap negative.
     - can break the ss_hot bandwidth and the overlap rule after layout
     - The four drivers sit straight under their switches, and each LO line
       is one met2 run of the same length. The four drivers are one drawing
       moved by the switch pitch, so the lines' mismatch is 0 µm, and after
       extraction they carry 4.91 to 4.99 fF each. The last driver was
       sized on the extracted block, and the phase bench runs there.
     - tests/rows.test (rows.drivers_alike, rows.lo_lines_reach_switches)
       and the phase bench on the extracted block in CI:
       runs/lo_layout/phases.txt, least gap 9.8 ps at ff_cold and 34.9 ps
       at ss_hot.
   * - 24
     - The rising output of each latch leads its complement's fall by 11 to
       24 ps, which comes off the gap, and mismatch checked only at tt
       misses ff_cold, where the gap is least.
     - can hide an overlap under mismatch
     - The phase bench takes 30 samples at ff_cold as well as at tt.
     - runs/lo_layout/phases.txt and CI, on the extracted block: least gap
       2.7 ps over the ff_cold samples and 6.3 ps over the tt samples.
   * - 25
     - The clock's duty cycle goes straight into the phase widths, because
       the master switches on the clk rise and the slave on the fall. A
       45 % clock at tt raised the loss from 2.08 to 2.39 dB and put the
       440 MHz tone at 360 MHz 31.6 dB down, so the shared ±40 MHz run read
       the −40 MHz rejection 1 dB high.
     - misreads rejection and costs loss when clk is not 50 %
     - None in the block. The specification gives no clock duty, and the
       benches drive clk at 50 %. The datasheet must state the duty the
       figures hold for.
     - Not covered. The datasheet is listed in the pending list as
       project:views.
   * - 26
     - A large blocker lowers rf and with it the switch threshold: at
       0 dBm rf swings ±0.42 V and the threshold falls to about 0.52 V at
       ff_cold, where the gates overlap by about 14 ps.
     - none on today's rows
     - None. Charge passes between banks through a switch whose source is a
       bank at 0.3 V, which keeps its threshold, and the gain at f_LO moved
       by 0.02 dB in the review's run.
     - Not covered. The blocker bench will run with the generator
       (project:blocker_bench).
   * - 27
     - The divider has no reset, and in ngspice its balanced state at
       power-up is left only through rounding. i and ib agreed within 1 µV
       until 1.43 ns.
     - can fail start-up in a reordered netlist
     - None in the circuit, since noise settles the pair in silicon. Both
       benches now start with the supply up and the master latch's node x
       held at 0 V through the operating point (.ic), and the layout labels
       x so that the extracted block keeps the node. The phase bench
       refuses a run whose x is not at a rail at t = 0, and one in which
       any gate does not rise and fall in every period of the window.
     - runs/startup/start.txt: on the extracted block at tt, ss_hot and
       ff_cold, x at 0 V and at the supply both give lo0 to lo3 in turn
       from the first clock edge (0.44 to 0.82 ns), with the same gaps
       (9.8 ps least, at ff_cold) and widths within 0.1 ps. The start at
       0 V has lo0 rise first, the start at the supply lo2.
       tests/phases.test holds the .ic in both benches and refuses a
       start level that is missing, garbled or off the rails.

The review also found that the power (0.35 to 0.54 mW, 0.67 mW with 20 fF on
every LO line), 11 mV of supply droop through 10 Ω, and the divider's speed
(it still divides 1.6 GHz at ss_hot) leave wide margins. It measured gate
rising edges of 100 to 150 ps and falling edges of 34 to 53 ps, and found
that the edge speed alone moves the loss by 0.02 dB at a fixed gap.

Findings from the layout of the generator
-----------------------------------------

Laying the generator out beside the core and signing the whole block off on
its extracted netlist showed the following. They come from our own runs, not
from a review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 28
     - With a clock buffer of two inverters in series, ckb switches one
       inverter delay before ck, and the wiring of ck lengthens that delay.
       The master's pass gates then open on the PMOS and the slave's on the
       NMOS, so the latches' outputs cross early in opposite directions and
       the gaps alternate between long and short. With the extracted wiring
       added to the schematic the least gap at ff_cold is 0.8 ps.
     - can overlap the phases and costs ss_hot rejection
     - A clock splitter: ck through two inverters, ckb through an always-on
       pass gate and one inverter of the same subcircuit as ck's, so both
       edges leave together. The least gap at ff_cold becomes 10.7 ps on the
       same circuit.
     - runs/lo_layout/splitter.txt, and the phase bench on the extracted
       block in CI.
   * - 29
     - The schematic no longer tells the gap. The layout's drains and
       wiring slow the rising edges more than the falling ones, so the
       committed sizing leaves 1.3 ps at ff_cold on the schematic and
       9.8 ps on the extracted block. A phase bench on the schematic would
       fail a sizing that is sound, or pass one sized on the schematic
       that the layout then stretches.
     - misjudges the gap and the ss_hot bandwidth
     - The last driver was sized on the extracted block (PMOS 5.0 µm), and
       the phase bench in CI runs on the extracted block. The schematic
       path stays for tests and studies.
     - runs/lo_layout/schematic.txt, runs/lo_layout/phases.txt,
       runs/lo_layout/skew.txt, and tests/generator.test, which runs the
       phase bench on the extracted block at ff_cold.
   * - 30
     - Wiring resistance lengthens the least gap by 6 to 7 ps at every
       corner. With it the loss moves by 0.13 to 0.14 dB, the ss_hot
       rejection by 0.62 dB and the ss_hot bandwidth from 14.52 to
       14.11 MHz, which fails the plan's condition for capacitance-only
       extraction. The rails' resistance takes 3.8 to 5.0 ps of the gap, the LO
       lines and the switches' poly gates about 1 ps.
     - costs most of the ss_hot bandwidth margin, and the sign-off does not
       see it
     - None yet. The sign-off keeps "c" extraction, because a response run
       on the resistive extraction takes 18 to 21 minutes of a core. Wider
       rails or decoupling by the drivers are the mend, and the pending
       list holds both items (project:wire_resistance,
       project:supply_rails).
     - runs/lo_layout/resistance.txt and runs/lo_layout/rails.txt. Not
       covered in CI.
   * - 31
     - With bank 0 left open the response is no longer one resonance at
       ss_hot and ff_cold, and the fit misses its tones by 0.026 and
       0.244 dB, so the loss prints nan there and the loss row fails. At tt
       the fit stands, and the loss improves from 1.85 to 1.50 dB as the
       plan's review expected.
     - none on the rows, but the fault open_bank_loss is caught for
       another reason than the one it names
     - The catch rested on the fit refusing the response, not on the loss
       passing 3 dB, and it turned back into a miss once the response
       window opened at 250 ns (case 65): the settled open-bank response
       fits within 0.007 dB and reads 1.56, 1.31 and 1.70 dB at tt, ss_hot
       and ff_cold. open_bank_loss is a listed miss in signoff/pending
       again, as the plan's review expected, and open_bank_lvs and
       open_bank_prediction catch the same patch.
     - The faults check of signoff run signoff/npath4_sky130.toml.
   * - 32
     - On the extracted block the widths of the phases alternate between
       the phases that start on the master and those that start on the
       slave, by 41 ps at tt and 62 ps at ss_hot, where the schematic
       alternates by 6 and 16 ps. A stronger matching PMOS and weaker clock
       inverters each moved it by less than 10 ps.
     - none on today's rows
     - None yet. The cause is not found.
     - Printed by the phase bench (duty error 1.29 % at tt, 2.15 % at
       ss_hot, runs/lo_layout/phases.txt), not gated.
   * - 33
     - The characterisation cannot run at process ss and −40 °C, a
       crossing of the specification's ranges: the PMOS finger conducts so
       little that its two readings of the on conductance differ by 3 %,
       against the 0.1 % that it allows.
     - none on the specification's corners
     - None. The crossing study takes the switch threshold from the
       switch finger's deck alone.
     - runs/crossings/README.md. Not covered in CI.


Review of the sizing search
---------------------------

The sizing search and the wiring estimate went to a review given only the
specification, the plan and a short plan of the two. The review worked its
cases with the kit's ngspice models, Magic and an LPTV stand-in of its own.
The review ran while the first version of the search was being written, so
its findings were taken into that version before the block was sized with it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 34
     - The search puts every candidate on the ss_hot bandwidth floor, and a
       3 % margin set at the hand sizing does not cover the model's error
       elsewhere. The review put a candidate predicted at 14.42 MHz at about
       13.8 MHz after extraction, through a bank estimate 150 fF short, the
       kit's high-capacitance wiring rules and coupling taken to ground.
     - can break the bandwidth row at ss_hot
     - The wiring estimate follows Magic's own rules (finding 36), which
       removes the largest term. The sign-off extracts once with the
       nominal rules and simulates every corner on that netlist, and the
       model does the same (finding 35). The screen's bias is removed by the
       full-resolution recheck (finding 39). The margin stays at 3 %.
     - The chosen block's ss_hot bandwidth against its prediction, in
       runs/sizing/README.md. In CI only the predicted_bandwidth row (15 %).
   * - 35
     - The kit's extraction rules have high and low capacitance variants,
       and with them a bank carries about 1.9 times its nominal wiring at
       ss_hot, which would take about 3 % off the ss_hot bandwidth.
     - would break the bandwidth row at ss_hot on silicon, not in the
       sign-off
     - None in the search. The sign-off's extraction uses the nominal rules
       at every corner, and the model follows the sign-off.
     - Open as project:corner_wiring in the pending list.
   * - 36
     - The planned bank estimate leaves out a strap over its own path's
       units and the sidewall between straps, and misses Magic by 30 to
       33 % at every floorplan.
     - costs bandwidth margin
     - The estimate is built on the layout's own shapes with Magic's rules:
       every strap over the plate, sidewall and fringe with Magic's halo.
     - runs/wiring/compare.txt: every bank within 0.02 % and rf within
       0.52 % of the extraction at the hand sizing, the chosen sizing and
       8 fingers with 8 units of 24 µm. tests/wiring.test.
   * - 37
     - The delay model of the last stage holds the earlier stages fixed and
       misses the gap's change by up to 35 ps for a 60 µm switch with an
       8/8 µm driver, and a 3 µm PMOS on a 60 µm switch never lets the gate
       settle.
     - can break the loss row through overlap
     - The model's time constants are scaled to fit the anchor's measured
       gaps. A settling row asks that each gate reaches 98 % of the supply
       before its phase ends. The grid keeps to 16 to 48 µm switches and
       4 to 6 µm drivers.
     - runs/sizing/gaps.txt holds the model against the phase bench at
       seven sizings: within 1.5 ps of the extracted block at ff_cold for
       four of five, but overstating the change at ss_hot by 2.2 to 8.2 ps.
       tests/search.test (timing cases).
   * - 38
     - The measured gaps put the switch threshold above mid-rail at every
       corner, which the plan's remark on ff_cold contradicts, and no
       dead-time tap from the previous gate exists to match the plan.
     - none on the rows
     - The threshold is the characterised one (1 % of the on conductance,
       rf at 0.3 V), the same as the response bench's, and the dead time
       comes from the last driver's skew (see Dead time in the design
       document). The plan's remark predates rf at 0.3 V (second review).
     - tests/search.test: timing.anchor_tt and timing.anchor_ff_cold give
       the anchor's gaps back.
   * - 39
     - The 4-piece screen overstates the ss_hot bandwidth by 0.5 to 1.2 %
       and the rejection by about the 0.1 dB window, and the plan does not
       say what happens when a finalist fails the recheck.
     - can choose a candidate under the bandwidth margin
     - Every finalist and every point of the trade table is judged again at
       full resolution, and a finalist that fails is passed over. Figures
       are printed from the full model only.
     - tests/search.test: search.recheck_passes_over, search.recheck_none.
   * - 40
     - The anchor, the margins and the wiring come from the hand-sized
       layout, and the plan does not say whether they are measured again
       once the block follows the search.
     - can make the choice drift
     - The anchor is frozen in the search file with the run that made it.
       CI rebuilds the sizing from the committed device figures and
       compares it exactly. The chosen block's own figures are recorded
       beside it.
     - The rebuilt check of signoff run; runs/sizing/README.md.
   * - 41
     - The grid has no bank type, so the all-MIM rival is the block itself
       and area_saving cannot be measured.
     - stretch row only
     - None yet. The bank is MIM only.
     - Open as project:area_bench in the pending list.
   * - 42
     - The planned grid of 6,825 candidates would take about an hour, and
       the plan gives no bound and no error when every candidate is
       refused.
     - CI time
     - The grid holds 810 candidates under a bound of 1,000 that fails
       loudly, and a search with no survivor names the rows that refused
       the candidates and writes nothing. A search takes about 3 to 5 min
       of one core.
     - tests/search.test: search.count_exceeded, search.size_bandwidth_window,
       search.size_lo_power, search.size_area.
   * - 43
     - The area is read from the script's rectangles, proven against Magic
       at the hand sizing only.
     - can break the area row
     - Held against Magic at five sizings.
     - runs/sizing/area.txt: equal to Magic's box as drawn at every
       sizing.
   * - 44
     - The gap row of 8 ps does not equal its stated sum (7.1 + 1 ps), and
       takes the spread from ff_cold only.
     - narrows the search
     - The row takes each corner's own spread off the phase bench's gap and
       keeps 1 ps.
     - tests/search.test: search.gap_inside, search.gap_past.

Findings from the sized block
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 45
     - The search's first choice, 5 fingers of 6.0 µm with a 6.0/6.0 µm
       last driver, overlapped in 4 of 30 ff_cold samples of the phase
       bench (worst −4.8 ps), because the samples took 10.7 ps off its gap
       where they took 7.1 ps at the hand sizing, and because its anchor
       was the response bench's 11.5 ps where the phase bench reads 9.8 ps.
     - breaks the phase bench's gate in CI
     - The gap row now starts from the phase bench's own gap and takes the
       larger of the two measured spreads.
     - runs/sizing/gaps.txt; the phase bench of CI on the chosen block.
   * - 46
     - Every layout with 4 switch fingers failed LVS: the first driver sat
       left of the generator's rails, its PMOS outside the well, read as a
       tap. The first choice also failed DRC, because three-finger drivers
       at a 3.69 µm switch pitch came 120 nm apart.
     - breaks LVS and DRC
     - The layout refuses both, so the search counts them as layout
       refusals.
     - tests/rows.test: rows.narrow_switch_row, rows.drivers_collide and
       their drawn neighbours.


Findings of the ihp-sg13g2 core
-------------------------------

The port of the core to ihp-sg13g2 follows the plan's architecture and had
no review of its own. These cases came up while it was characterised, drawn
and checked, and stand here with what covers them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 47
     - Magic reads a MIM contact back from the GDS as its TopVia1 array
       grown by 0.36 µm. A contact drawn larger, or TopMetal1 of the plate
       beyond it, then sits within 0.6 µm of a bare MIM and fails MIM.e in
       Magic's full rules. The kit's own cap_cmim cell fails so once
       written and read back.
     - breaks the project's Magic DRC
     - Every contact is a whole via array, the straps run on TopMetal2,
       and a dummy's MIM is its contact alone.
     - tests/layout.test: layout.sg13g2.units; the Magic DRC of
       `make own-checks-sg13g2` on the block; runs/sg13g2_core/grid.txt
       (all 252 sizings of the grid, run outside CI).
   * - 48
     - KLayout extracts no device whose terminals are all on one net, so
       the kit's LVS deck sees none of the 32 dummy units and cannot
       match a netlist that holds them.
     - the KLayout LVS check cannot run on the block
     - The check's netlist leaves out, as a comment line, each call of a
       subcircuit of kit devices with every pin on one net. The KLayout
       check therefore does not count the dummies; netgen's LVS in the
       sign-off does.
     - tests/checks.test: checks.deck_netlist.block and the case that
       keeps a subcircuit with a net of its own.
   * - 49
     - The switch threshold, 1 % of the on conductance, lies at 0.61,
       0.58 and 0.61 V, near mid-rail of the 1.2, 1.08 and 1.32 V
       supplies. Phases that cross at half the supply overlap at the
       switches at ff_cold, where sky130A's threshold above mid-rail gave
       a gap for free.
     - overlap of two paths, loss
     - The response bench drives the core with 40 ps from each fall to
       the next rise at half the supply, which leaves 36.4 ps at the
       threshold at ff_cold. The generator on this kit must make its own
       gap at the threshold; it is still to be built.
     - tests/characterise.test: characterise.sg13g2.threshold; the gap
       at the threshold printed by the response bench in the sign-off.


Review of the corner wiring check
---------------------------------

The corner wiring check (`rhisp corners KIT`) went to a review given only
the specification, the plan and the check's own plan, before it was built.
The reviewer worked the cases with an exact switched-filter model (within
0.001 dB of an ngspice transient), short ngspice runs and Magic extractions
of cells of its own. A probe of the extraction on the block ran beside it.
Cases 50 to 64 are the review's, 65 to 68 came up while building.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 50
     - Style and resistance move the bandwidth in opposite directions. At
       an ihp-sg13g2-like ff_cold the low style widens the band by
       0.36 MHz and wiring resistance narrows it by 0.55 MHz, so a check
       with only one of them misjudges a corner near 28 MHz. Nothing in
       the plan showed that both effects reached the netlist.
     - misjudges
     - Both in one run, and two guards: rf and every bank must carry
       resistors of their own, and the banks' wiring must rise from the
       low style through nominal to the high style.
     - tests/corners.test: corners.resistance.*, corners.ordered.* (both
       orders, a style not applied, low above nominal).
   * - 51
     - Magic keeps the style it had when asked for one it does not know
       (`ngspice(hrch)`, or the bare `ngspice`), prints a line and
       returns nothing, so the netlist is the nominal one.
     - lets a broken extraction pass
     - The check reads the style back from the .ext file and fails unless
       it is the one asked for.
     - corners.magic.misspelt_style runs Magic on the ihp-sg13g2 core;
       corners.ext_style.*.
   * - 52
     - extresist's capacitors are wrong. It keeps a net's coupling
       capacitance only and drops the substrate part of every unlabelled
       net (a sky130A bank read 96 fF against 456 fF), and on a MIM unit
       it counts part of the plate twice (+36.7 fF on one unit in the
       review's cell).
     - breaks a row, both ways
     - The resistors come from extresist and every capacitor from the
       lumped extraction of the same Magic run, each split over four
       pieces of its net in proportion to what extresist had put on them.
       The banks then carry 454 to 466, 778 to 788 and 320 to 326 fF at
       nominal, hrhc and lrlc, the lumped figures.
     - corners.assemble.* (ports, totals kept, shares); the ss_hot run at
       nominal rules with resistance against the sign-off's own rc
       extraction in runs/corner_wiring/figures.txt.
   * - 53
     - The capacitance-only extraction reports 36 fF of metal4 over metal3
       inside each MIM unit, which the unit's model may already hold. That
       would be about 4 % counted twice, in the sign-off and the check
       alike.
     - costs margin at ss_hot, kind at ff_cold
     - Not settled. The extraction of one unit ran in the review, but
       whether the model holds that part was reasoned from the kit's
       figures only, not run.
     - Open, as project:mim_wiring in signoff/pending.
   * - 54
     - The plan of the check described the fit as weighting each equation
       by 1/\|H\|⁴. So weighted, the fit refused 129 of 318 clean responses
       of the review's grid, all narrower than about 16 MHz.
     - misjudges, as described
     - The description was wrong, not the fit: rhisp/response.tcl weights
       each equation by \|H\|², the relative form that the review
       proposed, which refused none of the 318 and still refuses an open
       bank (0.057 dB). The refusals seen on the extracted block had
       another cause (case 65).
     - tests/response.test and tests/stepping.test fit cases;
       runs/corner_wiring/settle.txt.
   * - 55
     - Other fit shapes: a seven-coefficient fit passes an open bank
       (0.004 dB), two fewer tones refuse one only just (0.0205 dB), and a
       2 MHz tone grid makes every run 62 % longer.
     - none taken
     - Kept the five-coefficient fit and the 0.02 dB limit.
     - The open_bank faults of both configurations.
   * - 56
     - A refused fit gives nan, and with ss_hot bandwidth listed as a miss a
       broken extraction there (an open bank misses by 0.71 dB) would pass
       as listed.
     - lets a broken extraction pass
     - A listed miss carries its measured figure, and holds only while the
       figure is a number that misses its row by no more than listed, with
       1 % of the figure as slack. nan, a figure that now holds and a
       larger miss all fail.
     - corners.listed.* (same, better, within and past the slack, holds,
       refused fit, not built).
   * - 57
     - At tt both the sign-off and the check extract at nominal rules, the
       check with resistance. They may differ by what resistance explains;
       a larger difference points to a broken extraction.
     - misjudges
     - The check judges its own rows and prints its figures; the sign-off
       keeps the spec rows. The check's tt and ss_hot runs at nominal
       rules were held once against the sign-off's own extraction with
       resistance.
     - runs/corner_wiring/figures.txt (RC nominal against RC in the
       corner's style at tt).
   * - 58
     - The review counted 67 to 70 minutes on two cores with 2 to 3 minutes
       of extraction a corner and 3.5 minutes a run.
     - breaks the flow
     - Measured instead: Magic extracts the block with resistance in under
       2 s a style, and the three resistive runs of sky130A take about
       25 core-minutes at the 250 ns settle.
     - runs/ci_budget.md, section on the corner wiring check.
   * - 59
     - KLU is not shown on ihp-sg13g2, whose .spiceinit warns that it does
       not work for every simulation.
     - breaks the flow if KLU fails
     - Compared once a kit on the ss_hot resistive run.
     - runs/corner_wiring/solver.txt.
   * - 60
     - The ss section of sky130A's library has nominal passives, so a
       header built from it would pair the high style with nominal MIMs
       (16.02 against 14.51 MHz).
     - breaks a row
     - None needed: the tool builds its header from the continuous model
       files with the corner's res and cap levels.
     - corners.header.ss_hot; characterise.header.*.
   * - 61
     - tt gives no res or cap, and the mixed styles hrlc and lrhc exist.
     - breaks the flow
     - An absent level is nominal, res and cap map apart, and only an
       unknown level or a nominal one beside another fails.
     - corners.style.*.
   * - 62
     - A count of every element fails on the resistive netlist, which adds
       resistors and renames nodes.
     - breaks the flow
     - The kit devices are counted by model against the schematic's,
       dummies included, and the banks as the nets of the MIM top plates.
     - corners.schematic.*, corners.devices.*, corners.banks.
   * - 63
     - The ihp-sg13g2 core has no vdd, so lo_power gives no figure there.
     - breaks the flow
     - Listed as not built, as in the sign-off's pending rows; a figure
       that appears fails the item.
     - corners.listed.not_built and not_built_measured.
   * - 64
     - The plan's pending keys and the 'tool:' row disagreed.
     - breaks the flow
     - project:corner_wiring is the 'tool:' row; the check's listed items
       are project:corner_wiring:KIT:CORNER:ROW with a reason that starts
       'measured VALUE' or 'not built'.
     - corners.pending.*.
   * - 65
     - At ss_hot under ngspice(hrhc) the fit refused the response by
       0.025 dB with resistance and missed by 0.0175 dB without. The miss
       halves when the tones double and doubles when they halve, so it is
       a residue of about 10 µV from the start-up still on the tones at
       150 ns, not the response's shape. It sat at 0.018 dB in the
       sign-off's own ss_hot run with resistance too.
     - misjudges (nan on three rows)
     - The response window opens at 250 ns instead of 150 ns, where the
       miss is 0.0012 dB, as at 300 ns. Every response run is 25 % longer.
       Two faults had been caught through such refusals. open_bank_loss is
       a listed miss again (case 31), and quarter_switch_bandwidth is now
       caught on its ss_hot bandwidth, 12.96 MHz.
     - runs/corner_wiring/settle.txt; fit_error_db in every run.
   * - 66
     - The tool's .spiceinit on sky130A lacked `set ng_nomodcheck`, which
       the kit's spinit and the sign-off's decks set, so ngspice clamped
       A1 and A2 of the short PMOS at ff in every deck the tool ran.
     - misjudges ff_cold in the tool's own runs
     - Every deck the tool writes gets the kit's own init file and
       ng_nomodcheck. The ff_cold inverter figures and the ff_cold
       prediction moved (0.001 dB, 0.003 MHz); the chosen block stayed.
     - characterise.init.* (the lines against the kit's files).
   * - 67
     - The bench's `.ic v(xdut.xlo.xmaster.x)` names no node of a flat
       netlist, and ngspice drops it with a warning, so the divider may
       start balanced.
     - misjudges start-up
     - The check and runs/lo_layout/resistance.tcl rename the bench's
       probes as the flat netlist names them.
     - corners.deck.
   * - 68
     - A resistive run with ngspice's default solver took 18 to 21 minutes
       of a core, because the supply networks join most devices and the
       matrix fills in.
     - breaks the flow
     - `.options klu` in the check's decks and in both sign-off
       configurations.
     - runs/corner_wiring/solver.txt.
   * - 69
     - Magic writes the IHP transistors of an extracted netlist as the
       schematic's, with the model's pre_layout left at 1, so the model
       adds its own gate fringe and overlap to the extracted wiring. The
       sign-off writes pre_layout=0. At tt on the ihp-sg13g2 core the check
       read 0.037 dB more loss than the sign-off on the same capacitors.
     - misjudges, by a small margin
     - The kit entry names the parameters that an extracted device gets,
       and the check appends them: pre_layout=0 on ihp-sg13g2.
     - corners.assemble.extracted, corners.magic.pre_layout;
       runs/corner_wiring/figures.txt, where the check's tt run at
       nominal rules now reads the sign-off's rc figures.
   * - 70
     - Documents put the least dead time at ff_cold (1.98 V and 125 °C
       give less) and left unsaid that rf carried the source alone.
     - misleads users
     - Corrected in the port tables, Dead time and crossings report.
     - Words only.
