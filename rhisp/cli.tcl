# Command line

namespace eval ::rhisp::cli {
    variable usage {usage: rhisp COMMAND KIT [--sizing FILE] [--out FILE]

commands:
  netlist KIT   write the SPICE netlist of npath4, core and LO generator
                (default cells/KIT/npath4.spice)
  layout KIT    write the Magic Tcl layout script of npath4 (default layout/KIT/npath4.tcl)
  bench KIT     write the response bench of npath4, or its phase bench with
                --name phases (default benches/KIT/NAME.sp)
  measure KIT   print the response figures, and the LO power where the
                block has its generator, from the bench's tone table (default $SIGNOFF_DIR/response.dat), and for the
                corner (default $SIGNOFF_CORNER) the least gap at the switch
                threshold and the differences from the prediction
  characterise KIT
                write the device figures of the kit's corners with ngspice
                for the switch and generator that the search file holds
                (default views/KIT/devices.tcl)
  size KIT      search the grid of the search file for the least-area
                sizing that holds every reachable row at every corner, write
                it (default views/KIT/npath4.sizing.tcl) and print the best
                candidates and the trade of area against rejection
  predict KIT   write the model's figures for the response bench at every
                corner (default views/KIT/npath4.prediction.tcl) and print
                them beside the passive-mixer relations
  phases KIT    run the phase bench of npath4 at every corner and at
                mismatch samples, and print its gaps, widths, duty error
                and power; exit 1 if a gap is not positive
  drc KIT       run Magic's DRC with all of the kit's rules on the layout
                (default build/KIT/npath4.gds) and print the errors by rule;
                exit 1 unless Magic counts none
  lvs KIT       run the kit's KLayout LVS deck on the layout against the
                netlist (default cells/KIT/npath4.spice); exit 1 unless the
                deck reports a match
  corners KIT   extract the layout with Magic at each corner's wiring style
                with wiring resistance, run the response bench there and
                judge loss, bandwidth, peak and LO power against their rows;
                exit 1 unless each holds or is a listed miss of
                signoff/pending that still tells the truth

options:
  --sizing FILE  sizing file (default views/KIT/npath4.sizing.tcl)
  --search FILE  search file: fixed choices, grid, margins and the anchor's
                 measured gaps and power (default views/KIT/npath4.search.tcl)
  --out FILE     where to write, or - for standard output
  --data FILE    tone table to measure
  --limits FILE  corners to characterise, or corners and rows to size for
                 (default signoff/npath4_KIT.limits.toml)
  --jobs N       ngspice runs at once (default 4)
  --devices FILE device figures to predict from or to take the switch
                 threshold from (default views/KIT/devices.tcl)
  --prediction FILE
                 prediction to measure against (default views/KIT/npath4.prediction.tcl)
  --corner NAME  corner of the prediction and the threshold; none prints
                 neither
  --name NAME    response or phases
  --samples N    mismatch samples of the phase bench (default 30)
  --sample-corner NAMES
                 corners of the samples (default the first of the limits)
  --work DIR     run folders of the phase bench (default build/phases/KIT),
                 or the run folder of drc, lvs and corners (default
                 build/KIT/drc, build/KIT/lvs and build/corners/KIT)
  --netlist FILE netlist of the block for the phase bench, such as the
                 extracted layout (default the schematic from the sizing),
                 or the netlist that lvs and corners compare with
  --bench FILE   response bench that corners runs (default
                 benches/KIT/response.sp)
  --pending FILE pending list with the corner check's listed items
                 (default signoff/pending)
  --start-level LEVEL
                 level of the master latch's node x when the phase bench
                 starts, 0 or vdd (default 0)
  --gds FILE     layout to check
  --top NAME     cell to check (default npath4)
  --timeout SECONDS
                 a check or a Magic run still running after this fails
                 (default 900)
  --help         this text

kits: }
}

proc ::rhisp::cli::main {root arguments} {
    variable usage
    if {[llength $arguments] == 0 || [lindex $arguments 0] in {--help -h help}} {
        puts "$usage[join [::rhisp::kits::names] {, }]"
        return 0
    }
    try {
        run $root $arguments
    } trap {RHISP} message {
        puts stderr "rhisp: $message"
        return [expr {[lindex $::errorCode 1] eq "USAGE" ? 2 : 1}]
    }
    return 0
}

proc ::rhisp::cli::run {root arguments} {
    set arguments [lassign $arguments command kit]
    if {$command ni {netlist layout bench measure characterise size predict phases drc lvs corners}} {
        error "unknown command '$command' (try rhisp --help)" {} {RHISP USAGE}
    }
    if {$kit eq ""} {
        error "$command needs a kit (try rhisp --help)" {} {RHISP USAGE}
    }
    set views [::rhisp::kits::get $kit views]
    if {$command in {drc lvs}} {
        ::rhisp::checks::fact $kit style
        set options [dict create \
            --gds [file join $root build $views npath4.gds] \
            --top npath4 \
            --work [file join $root build $views $command] \
            --timeout $::rhisp::checks::timeout]
        if {$command eq "lvs"} {
            dict set options --netlist [file join $root cells $views npath4.spice]
        }
    } elseif {$command eq "corners"} {
        set options [dict create \
            --limits [file join $root signoff npath4_$kit.limits.toml] \
            --sizing [file join $root views $views npath4.sizing.tcl] \
            --devices [file join $root views $views devices.tcl] \
            --gds [file join $root build $views npath4.gds] \
            --netlist [file join $root cells $views npath4.spice] \
            --bench [file join $root benches $views response.sp] \
            --pending [file join $root signoff pending] \
            --work [file join $root build corners $views] \
            --timeout $::rhisp::corners::timeout \
            --jobs 3]
    } elseif {$command eq "measure"} {
        set options [dict create \
            --data [expr {[info exists ::env(SIGNOFF_DIR)] ? [file join $::env(SIGNOFF_DIR) response.dat] : ""}] \
            --sizing [file join $root views $views npath4.sizing.tcl] \
            --prediction [file join $root views $views npath4.prediction.tcl] \
            --devices [file join $root views $views devices.tcl] \
            --corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : ""}]]
    } elseif {$command eq "predict"} {
        set options [dict create \
            --sizing [file join $root views $views npath4.sizing.tcl] \
            --search [file join $root views $views npath4.search.tcl] \
            --devices [file join $root views $views devices.tcl] \
            --out [file join $root views $views npath4.prediction.tcl]]
    } elseif {$command eq "characterise"} {
        set options [dict create \
            --search [file join $root views $views npath4.search.tcl] \
            --limits [file join $root signoff npath4_$kit.limits.toml] \
            --out [file join $root views $views devices.tcl] \
            --jobs 4]
    } elseif {$command eq "size"} {
        set options [dict create \
            --search [file join $root views $views npath4.search.tcl] \
            --devices [file join $root views $views devices.tcl] \
            --limits [file join $root signoff npath4_$kit.limits.toml] \
            --out [file join $root views $views npath4.sizing.tcl]]
    } elseif {$command eq "phases"} {
        set options [dict create \
            --sizing [file join $root views $views npath4.sizing.tcl] \
            --limits [file join $root signoff npath4_$kit.limits.toml] \
            --devices [file join $root views $views devices.tcl] \
            --samples 30 \
            --sample-corner "" \
            --work [file join $root build phases $views] \
            --netlist "" \
            --start-level [::rhisp::bench::setting start_level] \
            --jobs 4]
    } else {
        set options [dict create \
            --sizing [file join $root views $views npath4.sizing.tcl] \
            --out ""]
        if {$command eq "bench"} {
            dict set options --name response
        }
    }
    if {[llength $arguments] % 2} {
        error "option '[lindex $arguments end]' needs a value" {} {RHISP USAGE}
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option '$name'" {} {RHISP USAGE}
        }
        dict set options $name $value
    }
    if {$command in {characterise size predict} && [dict get $options --out] eq ""} {
        error "--out needs a file, or - for standard output" {} {RHISP USAGE}
    }
    if {[dict exists $options --limits]} {
        ::rhisp::limits::operating_point [dict get $options --limits]
    }

    if {$command eq "drc"} {
        set result [::rhisp::checks::drc $kit [dict get $options --gds] [dict get $options --top] \
            [dict get $options --work] [dict get $options --timeout]]
        puts -nonewline [::rhisp::checks::drc_text $result]
        if {[dict get $result status] ne "pass"} {
            error "Magic's DRC of [dict get $options --top] does not pass" {} {RHISP CHECK}
        }
        return
    } elseif {$command eq "lvs"} {
        set netlist [dict get $options --netlist]
        set result [::rhisp::checks::lvs $kit [dict get $options --gds] $netlist [dict get $options --top] \
            [dict get $options --work] [dict get $options --timeout] [relative $root $netlist]]
        puts -nonewline [::rhisp::checks::lvs_text $result]
        if {[dict get $result status] ne "pass"} {
            error "the LVS of [dict get $options --top] does not pass" {} {RHISP CHECK}
        }
        return
    }

    if {$command eq "corners"} {
        set jobs [dict get $options --jobs]
        if {![string is entier -strict $jobs] || $jobs < 1 || $jobs > 64} {
            error "--jobs must be a whole number from 1 to 64, not '$jobs'" {} {RHISP USAGE}
        }
        set run [::rhisp::corners::run $kit $options]
        lassign [::rhisp::corners::table $run] text bad
        puts -nonewline $text
        set channel [open [file join [dict get $options --work] figures.txt] w]
        puts -nonewline $channel $text
        close $channel
        if {$bad} {
            error "the corner wiring check does not pass" {} {RHISP CHECK}
        }
        return
    }

    if {$command eq "measure"} {
        set data [dict get $options --data]
        if {$data eq ""} {
            error "measure needs --data or SIGNOFF_DIR" {} {RHISP USAGE}
        }
        set figures [::rhisp::response::measure $data [dict get $options --sizing] [dict get $options --corner] \
            [dict get $options --devices] [dict get $options --prediction]]
        puts -nonewline [::rhisp::response::report $figures]
        return
    }

    if {$command in {characterise size}} {
        set search_path [dict get $options --search]
        set setup [::rhisp::search::read $search_path]
        set sizing_path $search_path
        set sizing [::rhisp::search::characterised $setup]
    } else {
        set sizing_path [dict get $options --sizing]
        set sizing [::rhisp::sizing::read $sizing_path]
    }
    foreach key {kit switch_device} {
        if {![dict exists $sizing $key]} {
            error "$sizing_path: '$key' is not set" {} {RHISP INPUT}
        }
    }
    set pdk [::rhisp::kits::get $kit pdk]
    if {[dict get $sizing kit] ne $pdk} {
        error "$sizing_path: sized for [dict get $sizing kit], not $pdk" {} {RHISP INPUT}
    }
    set switch [::rhisp::kits::get $kit switch]
    if {[dict get $sizing switch_device] ne $switch} {
        error "$sizing_path: switch_device [dict get $sizing switch_device] is not drawn yet (only $switch)" {} {RHISP INPUT}
    }
    set source [relative $root $sizing_path]
    if {[dict exists $options --jobs]} {
        set jobs [dict get $options --jobs]
        if {![string is entier -strict $jobs] || $jobs < 1 || $jobs > 64} {
            error "--jobs must be a whole number from 1 to 64, not '$jobs'" {} {RHISP USAGE}
        }
    }
    if {$command eq "phases"} {
        set samples [dict get $options --samples]
        if {![string is entier -strict $samples] || $samples < 0 || $samples > 300} {
            error "--samples must be a whole number from 0 to 300, not '$samples'" {} {RHISP USAGE}
        }
        if {[dict get $options --start-level] ni {0 vdd}} {
            error "--start-level must be 0 or vdd, not '[dict get $options --start-level]'" {} {RHISP USAGE}
        }
        set corners [::rhisp::limits::corners [dict get $options --limits]]
        set devices [::rhisp::devices::read [dict get $options --devices]]
        set sampled [dict get $options --sample-corner]
        if {![string is list $sampled]} {
            error "--sample-corner must be a list of corner names, not '$sampled'" {} {RHISP USAGE}
        }
        if {[llength $sampled] == 0} {
            set sampled [dict get [lindex $corners 0] name]
        }
        set results [::rhisp::generator::run $kit $sizing $source $corners $samples $sampled $devices \
            $jobs [dict get $options --work] [dict get $options --netlist] [dict get $options --start-level]]
        puts -nonewline [::rhisp::generator::table $results]
        set overlaps [::rhisp::generator::overlaps $results]
        if {[llength $overlaps]} {
            error "the phases overlap at the switch threshold in [join $overlaps {, }]" {} {RHISP CHECK}
        }
        return
    }
    if {$command eq "size"} {
        set devices_path [dict get $options --devices]
        set devices [::rhisp::devices::read $devices_path]
        set limits [dict get $options --limits]
        set search [::rhisp::search::run $kit $setup $devices $limits]
        set text [::rhisp::search::emit $kit $search \
            [list $source [relative $root $devices_path] [relative $root $limits]]]
        if {[dict get $options --out] ne "-"} {
            puts -nonewline [::rhisp::search::table $search]
        }
    } elseif {$command eq "characterise"} {
        set limits [dict get $options --limits]
        set text [::rhisp::characterise::emit $kit $sizing $source $limits [relative $root $limits] \
            $jobs [file join $root build characterise $kit]]
    } elseif {$command eq "predict"} {
        set devices_path [dict get $options --devices]
        set devices [::rhisp::devices::read $devices_path]
        set search_path [dict get $options --search]
        set anchor [dict get [::rhisp::search::read $search_path] anchor]
        set results [::rhisp::prediction::run $sizing $devices $anchor]
        set text [::rhisp::prediction::emit $kit $results \
            [list $source [relative $root $devices_path] [relative $root $search_path]]]
        if {[dict get $options --out] ne "-"} {
            puts -nonewline [::rhisp::prediction::table $results]
        }
    } else {
        # view, option that picks it, emitter and committed file of each choice
        set choices [dict get {
            netlist {"" {npath4 {netlist::emit cells .spice}}}
            bench {--name {response {bench::emit benches .sp} phases {bench::emit_phases benches .sp}}}
            layout {"" {npath4 {layout::emit layout .tcl}}}
        } $command]
        lassign $choices option views_of
        set choice npath4
        if {$option ne ""} {
            set choice [dict get $options $option]
        }
        if {![dict exists $views_of $choice]} {
            error "$option must be [join [dict keys $views_of] { or }], not '$choice'" {} {RHISP USAGE}
        }
        lassign [dict get $views_of $choice] emitter folder suffix
        set text [::rhisp::${emitter} $kit $sizing $source]
        set default [file join $root $folder $views $choice$suffix]
    }

    set out [dict get $options --out]
    if {$out eq ""} {
        set out $default
    }
    if {$out eq "-"} {
        puts -nonewline $text
        return
    }
    file mkdir [file dirname $out]
    set channel [open $out.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.new $out
}

# A path inside the project as the project names it, so that generated files
# do not depend on where the clone lies
proc ::rhisp::cli::relative {root path} {
    set root [file split [file normalize $root]]
    set full [file split [file normalize $path]]
    if {[lrange $full 0 [llength $root]-1] eq $root} {
        return [file join {*}[lrange $full [llength $root] end]]
    }
    return [file tail $path]
}
