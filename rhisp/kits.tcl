# Kits the tool knows

namespace eval ::rhisp::kits {
    variable table {
        sky130 {
            pdk        sky130A
            views      sky130
            switch     nfet_01v8
            nfet       sky130_fd_pr__nfet_01v8
            mim        sky130_fd_pr__cap_mim_m3_1
            magicrc    libs.tech/magic/sky130A.magicrc
        }
    }
}

proc ::rhisp::kits::names {} {
    variable table
    return [dict keys $table]
}

proc ::rhisp::kits::get {kit {key ""}} {
    variable table
    if {![dict exists $table $kit]} {
        error "unknown kit '$kit' (known: [join [names] {, }])" {} {RHISP USAGE}
    }
    if {$key eq ""} {
        return [dict get $table $kit]
    }
    return [dict get $table $kit $key]
}
