# Command line

namespace eval ::rhisp::cli {
    variable usage {usage: rhisp COMMAND KIT [--sizing FILE] [--out FILE]

commands:
  netlist KIT   write the SPICE netlist of npath4 (default cells/KIT/npath4.spice)
  layout KIT    write the Magic Tcl layout script of npath4 (default layout/KIT/npath4.tcl)
  bench KIT     write the response bench of npath4 (default benches/KIT/response.sp)
  measure KIT   print the response figures from the bench's tone table
                (default $SIGNOFF_DIR/response.dat)

options:
  --sizing FILE  sizing file (default views/KIT/npath4.sizing.tcl)
  --out FILE     where to write, or - for standard output
  --data FILE    tone table to measure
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
    if {$command ni {netlist layout bench measure}} {
        error "unknown command '$command' (try rhisp --help)" {} {RHISP USAGE}
    }
    if {$kit eq ""} {
        error "$command needs a kit (try rhisp --help)" {} {RHISP USAGE}
    }
    set views [::rhisp::kits::get $kit views]
    if {$command eq "measure"} {
        set options [dict create --data [expr {[info exists ::env(SIGNOFF_DIR)] ?
            [file join $::env(SIGNOFF_DIR) response.dat] : ""}]]
    } else {
        set folder [dict get {netlist cells layout layout bench benches} $command]
        set name [dict get {netlist npath4.spice layout npath4.tcl bench response.sp} $command]
        set options [dict create \
            --sizing [file join $root views $views npath4.sizing.tcl] \
            --out [file join $root $folder $views $name]]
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

    if {$command eq "measure"} {
        set data [dict get $options --data]
        if {$data eq ""} {
            error "measure needs --data or SIGNOFF_DIR" {} {RHISP USAGE}
        }
        puts -nonewline [::rhisp::response::report [::rhisp::response::figures [::rhisp::response::read $data]]]
        return
    }

    set sizing_path [dict get $options --sizing]
    set sizing [::rhisp::sizing::read $sizing_path]
    set pdk [::rhisp::kits::get $kit pdk]
    if {[dict get $sizing kit] ne $pdk} {
        error "$sizing_path: sized for [dict get $sizing kit], not $pdk" {} {RHISP INPUT}
    }
    set switch [::rhisp::kits::get $kit switch]
    if {[dict get $sizing switch_device] ne $switch} {
        error "$sizing_path: switch_device [dict get $sizing switch_device] is not drawn yet (only $switch)" {} {RHISP INPUT}
    }
    set source [relative $root $sizing_path]
    set text [::rhisp::${command}::emit $kit $sizing $source]

    set out [dict get $options --out]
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
