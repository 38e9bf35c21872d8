# ngspice runs: the model header of a corner, run folders, and decks run side by side

namespace eval ::rhisp::ngspice {
    variable waiting {}
    variable running 0
    variable failures {}
    variable done 0
}

# Model header of a corner, exactly as the sign-off writes it; with a seed,
# the header of that mismatch sample
proc ::rhisp::ngspice::header {kit corner {seed ""}} {
    set name [dict get $corner name]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT must name the process kits" {} {RHISP INPUT}
    }
    set pdk [file join $::env(PDK_ROOT) [::rhisp::kits::get $kit pdk]]
    set models [file join $pdk [::rhisp::kits::get $kit models]]
    set map [list <models> $models <process> [dict get $corner process]]
    dict for {key words} [::rhisp::kits::get $kit levels] {
        set level [expr {[dict exists $corner $key] ? [dict get $corner $key] : "nom"}]
        if {![dict exists $words $level]} {
            error "corner $name: $key '$level' is none of [join [dict keys $words] {, }]" {} {RHISP INPUT}
        }
        lappend map <$key> $level <level_$key> [dict get $words $level]
    }
    set lines [list]
    foreach line [split [string trim [::rhisp::kits::get $kit header]] \n] {
        set line [string map $map [string trim $line]]
        if {[regexp {^\.(include|lib)\s+(\S+)} $line -> - path] && ![file isfile $path]} {
            error "corner $name: no model file $path" {} {RHISP INPUT}
        }
        lappend lines $line
    }
    if {$seed ne ""} {
        set rules [::rhisp::kits::get $kit mismatch]
        set lines [lmap line $lines {
            foreach {pattern replacement} $rules {
                regsub $pattern $line $replacement line
            }
            set line
        }]
        lappend lines ".option seed=$seed"
    } else {
        lappend lines ".option seed=1"
    }
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    return $lines
}

# Run ngspice in every folder, at most jobs at once; every exit status is checked
proc ::rhisp::ngspice::simulate {folders jobs} {
    variable waiting $folders
    variable running 0
    variable failures [list]
    launch $jobs
    while {$running > 0} {
        vwait ::rhisp::ngspice::done
    }
    if {[llength $failures]} {
        lassign [lindex $failures 0] folder message
        set more [expr {[llength $failures] > 1 ? " ([llength $failures] decks failed)" : ""}]
        error "[file join {*}[lrange [file split $folder] end-1 end]]: ngspice failed ($message), see [file join $folder run.log]$more" {} {RHISP RUN}
    }
}

proc ::rhisp::ngspice::launch {jobs} {
    variable waiting
    variable running
    while {$running < $jobs && [llength $waiting]} {
        set waiting [lassign $waiting folder]
        set channel [open |[list sh -c {cd "$1" && exec ngspice -b run.sp </dev/null >run.log 2>&1} sh $folder] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list ::rhisp::ngspice::finished $channel $folder $jobs]
        incr running
    }
}

proc ::rhisp::ngspice::finished {channel folder jobs} {
    variable running
    variable failures
    variable done
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set message "exit [lindex $code 2]"
        }
        lappend failures [list $folder $message]
    }
    incr running -1
    launch $jobs
    set done 1
}

# Lines of the .spiceinit beside every deck: the kit's own init file with
# its comments dropped and $PDK_ROOT and $PDK written out, and the lines
# that the sign-off's decks add on every kit.  Without ng_nomodcheck,
# ngspice clamps model parameters out of its range (A1 and A2 of sky130A's
# short PMOS at ff), so the deck would simulate another device than the
# sign-off.
namespace eval ::rhisp::ngspice {
    variable signoff_init {{set ng_nomodcheck}}
}

proc ::rhisp::ngspice::init_lines {kit} {
    variable signoff_init
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT must name the process kits" {} {RHISP INPUT}
    }
    set pdk [::rhisp::kits::get $kit pdk]
    set path [file join $::env(PDK_ROOT) $pdk [::rhisp::kits::get $kit spiceinit]]
    if {![file isfile $path]} {
        error "no ngspice init file $path in the kit" {} {RHISP INPUT}
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set map [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} $pdk]
    set lines [list]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        lappend lines [string map $map $line]
    }
    if {[llength $lines] == 0} {
        error "$path holds no init line" {} {RHISP INPUT}
    }
    foreach line $signoff_init {
        if {$line ni $lines} {
            lappend lines $line
        }
    }
    return $lines
}

# Write a deck into a fresh folder of its own, with the kit's .spiceinit
proc ::rhisp::ngspice::prepare {folder text {kit sky130}} {
    set init [init_lines $kit]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $init \n]
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $text
    close $channel
}
