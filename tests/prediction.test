# Prediction file, the differences that rhisp measure prints, and rhisp predict

set known [file join $root tests cases prediction_known.tcl]
set known_text [slurp $known]
set committed [file join $root views sky130 npath4.prediction.tcl]

# A tone table of ideal switches from the time-stepping model
set table [file join [scratch] prediction_table.dat]
::rhisp::stepping::table {switch_r 20 banks {8e-12 8e-12 8e-12 8e-12} gap 40e-12} [::rhisp::bench::tones] $table
set measured [::rhisp::response::figures [::rhisp::response::read $table "" model]]

# The same table as the bench leaves it for rhisp measure: on the bench's
# step, with a power line, and the gate record beside it
set bench_folder [file join [scratch] prediction_bench]
file mkdir $bench_folder
set bench_step [::rhisp::bench::setting step]
set bench_table [regsub -line {^(window \S+ \S+) \S+$} [slurp $table] "\\1 [format %g $bench_step]"]
set bench_table [regsub -line {^points .*$} $bench_table \
    "points [expr {round([::rhisp::bench::setting window] / $bench_step) + 1}]"]
spit [file join $bench_folder response.dat] "${bench_table}power 4.5e-4\n"
gate_record [file join $bench_folder gates.wave]

# The prediction file with TEXT mapped, read back
proc prediction_with {map} {
    global known_text
    set path [file join [scratch] prediction_[incr ::prediction_count].tcl]
    spit $path [string map $map $known_text]
    ::rhisp::prediction::read $path
}

proc refused_prediction {map word} {
    set failed [catch {prediction_with $map} message options]
    list $failed [lindex [dict get $options -errorcode] 1] [string match *$word* $message]
}

case prediction.committed_corners {dict keys [::rhisp::prediction::read $committed]} {tt ss_hot ff_cold}
case prediction.committed_first_line {
    string match "# npath4 prediction on sky130A: written by rhisp predict from *" [lindex [split [slurp $committed] \n] 0]
} 1
case prediction.known {dict get [prediction_with {}] tt rejection_db} 13.2000

foreach {name map word} {
    not_number      {13.2000 13.2x}                          13.2x
    unknown_figure  {bw_mhz bandwidth}                        bandwidth
    missing_figure  {"    loss_db           2.0000\n" ""}    loss_db
    repeated        {"peak_offset_pct   0.0000" "peak_offset_pct 0.0 peak_offset_pct 0.0"} repeated
    corner_twice    {"set ss_hot" "set tt"}                   twice
    substitution    {"2.0000" "[exec true]"}                  {not 'set}
    gain_garbled    {"-16 -9" "-16 -9dB"}                     -9dB
    gain_unpaired   {"-16 -9 " "-16 "}                         pairs
    odd_pairs       {"0.0000\n" "\n"}                        pairs
} {
    case prediction.refused_$name {refused_prediction $map $word} {1 INPUT 1}
}
case prediction.refused_unclosed {
    spit [file join [scratch] prediction_unclosed.tcl] [string range $known_text 0 end-2]
    catch {::rhisp::prediction::read [file join [scratch] prediction_unclosed.tcl]} message
    string match *closed* $message
} 1
case prediction.refused_empty {
    spit [file join [scratch] prediction_empty.tcl] "# nothing\n"
    catch {::rhisp::prediction::read [file join [scratch] prediction_empty.tcl]} message
    string match *corner* $message
} 1
case prediction.refused_missing_file {
    catch {::rhisp::prediction::read [file join [scratch] no_such.tcl]} message options
    lindex [dict get $options -errorcode] 1
} INPUT

# Differences: magnitudes, the width in % of the measured width, nan kept
proc errors_of {loss width rejection predicted_loss predicted_width predicted_rejection} {
    set measured [dict create loss_db $loss bw_mhz $width rejection_db $rejection]
    set predicted [dict create loss_db $predicted_loss bw_mhz $predicted_width rejection_db $predicted_rejection]
    set errors [::rhisp::prediction::errors $measured $predicted]
    lmap name {rejection_error_db loss_error_db bw_error_pct} {
        set value [dict get $errors $name]
        if {$value ne "nan"} {
            set value [format %.3f $value]
        }
        set value
    }
}
case prediction.errors_low {errors_of 2.0 20.0 12.0 1.5 17.0 13.2} {1.200 0.500 15.000}
case prediction.errors_high {errors_of 1.5 17.0 13.2 2.0 20.0 12.0} {1.200 0.500 17.647}
case prediction.errors_nan_measured {errors_of nan nan 12.0 1.5 17.0 13.2} {1.200 nan nan}
case prediction.errors_nan_predicted {errors_of 2.0 20.0 12.0 nan nan nan} {nan nan nan}
case prediction.errors_zero_width {errors_of 2.0 0.0 12.0 1.5 17.0 13.2} {1.200 0.500 nan}

# rhisp measure: the table's figures, then the differences for the corner
proc measure_lines {args} {
    global bench_folder
    lassign [rhisp measure sky130 --data [file join $bench_folder response.dat] {*}$args] status lines output
    set figures [dict create]
    foreach line [split [string trim $output] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list $status $lines $figures
}
lassign [measure_lines --corner tt --prediction $known] status lines figures
case prediction.measure_status {list $status $lines} {0 13}
case prediction.measure_loss {
    near [dict get $figures loss_error_db] [expr {abs(2.0 - [dict get $measured loss_db])}] 1e-4
} 1
case prediction.measure_width {
    set width [dict get $measured bw_mhz]
    near [dict get $figures bw_error_pct] [expr {100.0 * abs(17.0 - $width) / $width}] 1e-4
} 1
case prediction.measure_rejection {
    near [dict get $figures rejection_error_db] [expr {abs(13.2 - [dict get $measured rejection_db])}] 1e-4
} 1
case prediction.measure_nan_corner {
    lassign [measure_lines --corner ss_hot --prediction $known] status lines figures
    list $status [dict get $figures loss_error_db] [dict get $figures bw_error_pct] [dict get $figures loss_db]
} [list 0 nan nan [format %.4f [dict get $measured loss_db]]]
case prediction.measure_no_corner {lrange [measure_lines --prediction $known] 0 1} {0 9}
case prediction.measure_corner_none {lrange [measure_lines --corner none --prediction $known] 0 1} {0 9}
case prediction.measure_unknown_corner {lrange [measure_lines --corner nokit --prediction $known] 0 1} {1 1}
case prediction.measure_missing_prediction {
    lrange [measure_lines --corner tt --prediction [file join [scratch] no_such.tcl]] 0 1
} {1 1}

# rhisp predict: refused kits and inputs
case prediction.predict_nokit {lrange [rhisp predict nokit] 0 1} {2 1}
case prediction.predict_missing_devices {
    lrange [rhisp predict sky130 --devices [file join [scratch] no_such.tcl] --out -] 0 1
} {1 1}
case prediction.predict_garbled_sizing {
    lrange [rhisp predict sky130 --sizing [sizing_with fingers six] --out -] 0 1
} {1 1}
