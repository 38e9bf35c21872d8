# Kits the tool knows

namespace eval ::rhisp::kits {
    # A kit's header is the model header that the sign-off writes for a
    # corner, under the PDK's models folder.  levels maps each corner level
    # (res, cap and hbt, nom where the corner gives none) to the word of the
    # kit's files: <res> is the corner's own word and <level_res> the
    # mapped one.  wiring maps a corner's res or cap level to the letter of
    # Magic's extract style variant (h or l, none for nominal), and
    # extracted gives the parameters that a device of an extracted netlist
    # gets, as the sign-off writes them: IHP's MOS models add their own
    # gate fringe and overlap unless pre_layout=0.  spiceinit names the
    # kit's own ngspice init file, whose lines every deck gets in a
    # .spiceinit beside it, mismatch the regsub pairs that turn a header
    # line into a mismatch sample's, and drain is the vector of the channel
    # current of a transistor instance.
    #
    # extraction holds the parasitic figures of Magic's extract section in
    # libs.tech/magic/<pdk>.tech (on ihp-sg13g2 the ihp-sg13g2-extract.tech
    # that it includes), nominal variants ((),(orig),(si) on sky130A, () on
    # ihp-sg13g2): area and perimeter from defaultareacap and
    # defaultperimeter, sidewall from defaultsidewall (capacitance and
    # offset), overlap from defaultoverlap (upper layer over lower) and
    # sideoverlap from defaultsideoverlap (an edge's fringe onto another
    # layer), in aF/um2 and aF/um.  layers lists the planes bottom up; poly
    # stands for allpolynonres and diff for allactivenonfet (allactive under
    # m3) on sky130A, for allpoly and alldifflvnonfet on ihp-sg13g2.  shields
    # lists the planes that carry no figure and only shield the planes
    # above from those below: mim, the MIM of ihp-sg13g2, whose plane the
    # section's planeorder puts between Metal5 and TopMetal1.  contacts
    # names the contacts that Magic charges apart from their metal, with
    # their metal's figures: mimcc, the MIM's top plate contact, whose edges
    # fringe onto Metal5 through the MIM (the section's defaultsideoverlap
    # of mimcc/m6) and keep their whole fringe to the substrate, and under
    # which a shape above loses its area's substrate figure once more, as
    # Magic 8.3 extracts them.  halo is the
    # section's sidehalo in um.  fringe_multiplier and offset_step are not
    # in the tech file: the first is FRINGE_MULT of Magic's
    # extract/ExtTech.c, which turns an overlap figure into the 1/um of the
    # fringe's arctangent falloff, the second the tech's unit in um, in
    # whole steps of which Magic keeps a sidewall offset, cut toward zero.
    variable table {
        sky130 {
            pdk        sky130A
            views      sky130
            switch     nfet_01v8
            nfet       sky130_fd_pr__nfet_01v8
            mim        sky130_fd_pr__cap_mim_m3_1
            pfet       sky130_fd_pr__pfet_01v8
            labels     {nfet nfet_01v8 pfet pfet_01v8 mim mim_m3_1}
            unit       ""
            magicrc    libs.tech/magic/sky130A.magicrc
            models     libs.tech/combined
            levels     {res {nom typical high high low low} cap {nom typical high high low low}}
            wiring     {nom "" high h low l}
            extracted  {}
            spiceinit  libs.tech/ngspice/spinit
            mismatch   {{MC_MM_SWITCH=0} {MC_MM_SWITCH=1}}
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
                .include <models>/rescap/res_<level_res>__cap_<level_cap>.spice
                .include <models>/rescap/res_<level_res>__cap_<level_cap>__lin.spice
            }
            extraction {
                layers            {{poly diff} li m1 m2 m3 m4 m5}
                halo              8
                fringe_multiplier 0.02
                offset_step       0.01
                area      {li 36.99 m1 25.78 m2 17.5 m3 12.37 m4 8.42 m5 6.32}
                perimeter {li 40.70 m1 40.57 m2 37.76 m3 40.99 m4 36.68 m5 38.85}
                sidewall  {li {25.5 0.14} m1 {44 0.25} m2 {50 0.3} m3 {74.0 0.40} m4 {94.0 0.57} m5 {155 0.5}}
                overlap {
                    li {poly 94.16 diff 55.3}
                    m1 {poly 44.81 diff 33.6 li 114.20}
                    m2 {poly 24.50 diff 20.8 li 37.56 m1 133.86}
                    m3 {poly 16.06 diff 14.2 li 20.79 m1 34.54 m2 86.19}
                    m4 {poly 10.01 diff 9.41 li 11.67 m1 15.03 m2 20.33 m3 84.03}
                    m5 {poly 7.21 diff 6.88 li 8.03 m1 9.48 m2 11.34 m3 19.63 m4 68.33}
                }
                sideoverlap {
                    li {poly 51.85 diff 44.27 m1 34.70 m2 21.74 m3 15.08 m4 10.14 m5 7.64}
                    m1 {poly 46.72 diff 43.10 li 59.50 m2 48.19 m3 26.68 m4 16.42 m5 12.02}
                    m2 {poly 41.22 diff 39.54 li 46.28 m1 67.05 m3 44.43 m4 22.33 m5 15.69}
                    m3 {poly 43.53 diff 42.25 li 46.71 m1 54.81 m2 69.85 m4 42.64 m5 27.84}
                    m4 {poly 38.11 diff 37.57 li 39.71 m1 42.56 m2 46.38 m3 70.52 m5 46.98}
                    m5 {poly 39.91 diff 39.52 li 41.15 m1 43.19 m2 45.59 m3 54.15 m4 82.82}
                }
            }
        }

        sg13g2 {
            pdk        ihp-sg13g2
            views      sg13g2
            switch     sg13_lv_nmos
            nfet       sg13_lv_nmos
            mim        cap_cmim
            pfet       sg13_lv_pmos
            labels     {nfet sg13_lv_nmos pfet sg13_lv_pmos mim cap_cmim}
            unit       u
            magicrc    libs.tech/magic/ihp-sg13g2.magicrc
            models     libs.tech/ngspice/models
            levels     {res {nom typ wcs wcs bcs bcs} cap {nom typ wcs wcs bcs bcs} hbt {nom typ wcs wcs bcs bcs}}
            wiring     {nom "" wcs h bcs l}
            extracted  {sg13_lv_nmos pre_layout=0 sg13_lv_pmos pre_layout=0}
            spiceinit  libs.tech/ngspice/.spiceinit
            mismatch   {{^(\.lib \S+/corner(MOSlv|MOShv|RES|CAP|HBT)\.lib \S+)$} {\1_mismatch}}
            drain      {@n.<instance>.n<device>[ids]}
            header {
                .lib <models>/cornerMOSlv.lib mos_<process>
                .lib <models>/cornerMOShv.lib mos_<process>
                .lib <models>/cornerRES.lib res_<level_res>
                .lib <models>/cornerCAP.lib cap_<level_cap>
                .lib <models>/cornerHBT.lib hbt_<level_hbt>
                .lib <models>/cornerDIO.lib dio_<process>
                .include <models>/sg13g2_bondpad.lib
            }
            extraction {
                layers            {{poly diff} m1 m2 m3 m4 m5 mim {m6 mimcc} m7}
                shields           {mim}
                contacts          {mimcc {metal m6 onto m5}}
                halo              8
                fringe_multiplier 0.02
                offset_step       0.01
                area      {m1 35.015 m2 18.180 m3 11.994 m4 8.948 m5 7.136 m6 5.649 m7 3.233}
                perimeter {m1 39.585 m2 34.798 m3 31.352 m4 29.083 m5 27.527 m6 37.383 m7 31.175}
                sidewall {
                    m1 {28.735 -0.057} m2 {40.981 -0.033} m3 {37.679 -0.045} m4 {49.526 0.004}
                    m5 {53.129 0.021} m6 {162.172 0.343} m7 {227.323 1.893}
                }
                overlap {
                    m1 {poly 78.653 diff 58.168}
                    m2 {poly 25.537 diff 22.916 m1 67.225}
                    m3 {poly 14.808 diff 13.887 m1 23.122 m2 67.225}
                    m4 {poly 10.427 diff 9.962 m1 13.962 m2 23.122 m3 67.225}
                    m5 {poly 8.046 diff 7.766 m1 10.000 m2 13.962 m3 23.122 m4 67.225}
                    m6 {poly 6.204 diff 6.036 m1 7.304 m2 9.214 m3 12.475 m4 19.309 m5 42.708}
                    m7 {poly 3.408 diff 3.357 m1 3.716 m2 4.154 m3 4.708 m4 5.434 m5 6.425 m6 12.965}
                }
                sideoverlap {
                    m1 {poly 49.378 diff 44.749 m2 31.073 m3 17.349 m4 12.398 m5 9.725 m6 7.669 m7 4.344}
                    m2 {poly 37.616 diff 36.950 m1 49.543 m3 36.907 m4 22.327 m5 16.534 m6 12.649 m7 6.975}
                    m3 {poly 32.795 diff 32.271 m1 37.009 m2 49.537 m4 40.019 m5 24.785 m6 17.848 m7 9.381}
                    m4 {poly 30.101 diff 29.755 m1 32.162 m2 36.335 m3 49.537 m5 41.956 m6 24.526 m7 11.825}
                    m5 {poly 28.414 diff 28.227 m1 29.935 m2 32.116 m3 36.971 m4 49.517 m6 36.377 m7 14.415}
                    m6 {poly 38.376 diff 38.084 m1 39.678 m2 42.268 m3 46.611 m4 52.657 m5 65.859 m7 33.071}
                    m7 {poly 30.971 diff 31.484 m1 32.318 m2 33.245 m3 34.339 m4 35.630 m5 37.206 m6 44.735}
                }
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

# The kit that draws on a PDK, such as sky130 for sky130A
proc ::rhisp::kits::of_pdk {pdk} {
    variable table
    dict for {kit facts} $table {
        if {[dict get $facts pdk] eq $pdk} {
            return $kit
        }
    }
    error "no kit draws on '$pdk'" {} {RHISP INPUT}
}
