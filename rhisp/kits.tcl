# Kits the tool knows

namespace eval ::rhisp::kits {
    # A kit's header is the model header that the sign-off writes for a
    # corner, under the PDK's models folder; rescap names the rescap files
    # after the res and cap levels of the corner, and drain is the vector of
    # the channel current of a transistor instance
    variable table {
        sky130 {
            pdk        sky130A
            views      sky130
            switch     nfet_01v8
            nfet       sky130_fd_pr__nfet_01v8
            mim        sky130_fd_pr__cap_mim_m3_1
            pfet       sky130_fd_pr__pfet_01v8
            labels     {nfet nfet_01v8 pfet pfet_01v8 mim mim_m3_1}
            magicrc    libs.tech/magic/sky130A.magicrc
            models     libs.tech/combined
            rescap     {nom typical high high low low}
            drain      {@m.<instance>.m<device>[id]}
            header {
                .param MC_MM_SWITCH=0
                .param MC_PR_SWITCH=0
                .param corner_factor=1
                .param process_mc_factor=1
                .param mismatch_factor=1
                .include <models>/continuous/parameters_fet_<process>.spice
                .include <models>/continuous/parameters_res_<res>.spice
                .include <models>/continuous/parameters_cap_<cap>.spice
                .include <models>/continuous/models_global.spice
                .include <models>/continuous/models_fet.spice
                .include <models>/continuous/models_bjt.spice
                .include <models>/continuous/models_diodes.spice
                .include <models>/continuous/models_resistors.spice
                .include <models>/continuous/models_capacitors.spice
                .include <models>/corners/<process>.spice
                .include <models>/corners/<process>/specialized_cells.spice
                .include <models>/rescap/res_<rescap_res>__cap_<rescap_cap>.spice
                .include <models>/rescap/res_<rescap_res>__cap_<rescap_cap>__lin.spice
            }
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
