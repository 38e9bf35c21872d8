# Response bench of npath4: a 500 ohm source with small tones, the block clocked at 2 f_LO

namespace eval ::rhisp::bench {
    # Times in seconds, frequencies in hertz.  The deck no longer draws its
    # own phases, but the prediction still models the bench phases of edge
    # and gap.  The window opens 250 ns in, because at ss_hot under the
    # high-capacitance wiring rules a start-up residue of about 10 uV, the
    # same at any tone amplitude, was still on the tones at 150 ns and made
    # the fit miss them by 0.018 to 0.025 dB.
    variable settings {
        f_lo       400e6
        source     500
        amplitude  5e-3
        edge       50e-12
        gap        40e-12
        settle     250e-9
        window     250e-9
        step       10e-12
        rejection  40e6
        gate_periods 5
        start_node xlo.xmaster.x
        start_level 0
    }

    # Tone offsets from f_LO in MHz, on the 4 MHz grid of the window.  A tone
    # at f_LO + d leaves a mismatch image at f_LO - d, so no offset has its
    # negative in the set, except the two rejection tones, which share a run.
    variable offsets {-40 -32 -24 -16 -8 4 12 20 28 40}
}

# A value with its SPICE suffix, such as 150n or 400meg
proc ::rhisp::bench::spice {value} {
    foreach {scale suffix} {1e9 g 1e6 meg 1e3 k 1.0 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p 1e-15 f} {
        if {abs($value) >= $scale * 0.999999} {
            return [format %.6g%s [expr {$value / $scale}] $suffix]
        }
    }
    return [format %.6g $value]
}

proc ::rhisp::bench::setting {name} {
    variable settings
    return [dict get $settings $name]
}

# Tone frequencies in Hz, lowest first
proc ::rhisp::bench::tones {{offsets ""}} {
    if {$offsets eq ""} {
        set offsets $::rhisp::bench::offsets
    }
    set f_lo [setting f_lo]
    set tones [list]
    foreach offset [lsort -real $offsets] {
        lappend tones [format %.6g [expr {$f_lo + $offset * 1e6}]]
    }
    return $tones
}

# Start of the whole LO period at the beginning of the run's last tenth, from
# which the four gaps at half the supply are measured
proc ::rhisp::bench::gap_period {} {
    set period [expr {1.0 / [setting f_lo]}]
    set stop [expr {[setting settle] + [setting window]}]
    return [expr {floor(0.9 * $stop / $period) * $period}]
}

# The divider has no reset and powers up balanced.  Both benches hold the
# master's node x at a rail through the operating point, so that the start
# does not rest on ngspice's rounding.
proc ::rhisp::bench::start {{level ""}} {
    if {$level eq ""} {
        set level [setting start_level]
    }
    if {$level ni {0 vdd}} {
        error "the divider's start level must be 0 or vdd, not '$level'" {} {RHISP INPUT}
    }
    set volts [expr {$level eq "vdd" ? "{vdd}" : "0"}]
    set words [expr {$level eq "vdd" ? "at the supply" : "at 0 V"}]
    return [list \
        "* the master latch's node x starts $words, so that the divider does not start balanced" \
        ".ic v(xdut.[setting start_node])=$volts"]
}

# xdut.xlo.xmaster.x as the extracted netlist spells it, xdut.xlo_xmaster_x:
# every instance level below xdut is joined to the next by an underscore
proc ::rhisp::bench::flat {text} {
    while {[regsub -all {(\mxdut\.x\w*)\.} $text {\1_} text]} {}
    return $text
}

proc ::rhisp::bench::emit {kit sizing source {offsets ""}} {
    set facts [::rhisp::kits::get $kit]
    set paths [dict get $sizing paths]
    set f_lo [setting f_lo]
    set period [expr {1.0 / $f_lo}]
    set settle [setting settle]
    set stop [expr {$settle + [setting window]}]
    set step [setting step]
    set tones [tones $offsets]
    set core [expr {[::rhisp::sizing::drive $sizing] eq "bench"}]
    set gates [lmap path [::rhisp::numeric::range $paths] {
        format [expr {$core ? "v(lo%d)" : "v(xdut.lo%d)"}] $path
    }]

    # The window must hold whole periods of f_LO and of every tone, and the
    # gate record whole steps
    foreach frequency [list $f_lo {*}$tones] {
        set cycles [expr {$frequency * [setting window]}]
        if {abs($cycles - round($cycles)) > 1e-6} {
            error "$frequency Hz does not lie on the window's grid" {} {RHISP INPUT}
        }
    }
    set points [expr {round(($stop - $settle) / $step)}]
    set record [expr {round([setting gate_periods] * $period / $step)}]
    if {abs([setting gate_periods] * $period / $step - $record) > 1e-6 || $record > $points} {
        error "[setting gate_periods] LO periods are no whole number of steps inside the window" {} {RHISP INPUT}
    }

    set out [list]
    lappend out "* npath4 response on [dict get $facts pdk]: written by rhisp bench from $source, do not edit"
    if {$core} {
        lappend out [format ".param f_lo=%s edge=%s gap=%s rf_dc=%s amplitude=%s" [spice $f_lo] \
            [spice [setting edge]] [spice [setting gap]] [dict get $sizing rf_dc] [spice [setting amplitude]]]
        lappend out ".param paths=$paths period={1/f_lo} low={(paths - 1)*period/paths + gap - edge}"
        lappend out ""
        lappend out "xdut rf [join [::rhisp::netlist::gates $sizing]] 0 npath4"
        lappend out ""
        lappend out "* phases, all high at t = 0 so that the banks start at rf's DC level"
        for {set path 0} {$path < $paths} {incr path} {
            lappend out [format "vlo%d lo%d 0 pulse({vdd} 0 {%d*period/paths - gap/2 - edge/2} {edge} {edge} {low} {period})" \
                $path $path [expr {$path + 1}]]
        }
    } else {
        lappend out [format ".param f_lo=%s edge=%s rf_dc=%s amplitude=%s" [spice $f_lo] \
            [spice [setting edge]] [dict get $sizing rf_dc] [spice [setting amplitude]]]
        lappend out ""
        lappend out "xdut rf clk vdd 0 npath4"
        lappend out {*}[start]
        lappend out ""
        lappend out "* supply, and the clock at 2 f_LO with 50 % duty"
        lappend out "vsupply vdd 0 {vdd}"
        lappend out "vclk clk 0 pulse(0 {vdd} 0 {edge} {edge} {1/(4*f_lo) - edge} {1/(2*f_lo)})"
    }
    lappend out ""
    lappend out "* [setting source] ohm source at rf's DC level, with [llength $tones] tones"
    lappend out "* The first tone carries the DC level as the sine's offset too, because a"
    lappend out "* source's dc value sets only the operating point, not the transient."
    set node src
    foreach frequency $tones index [::rhisp::numeric::range [llength $tones]] {
        set next [expr {$index == [llength $tones] - 1 ? "0" : "tone$index"}]
        set level [expr {$index == 0 ? "{rf_dc}" : "0"}]
        set dc [expr {$index == 0 ? " dc {rf_dc}" : ""}]
        lappend out "vtone$index $node $next$dc sin($level {amplitude} [spice $frequency])"
        set node $next
    }
    lappend out "rsource src rf [setting source]"
    lappend out ""
    lappend out ".control"
    lappend out "set num_threads=1"
    lappend out "set wr_singlescale"
    lappend out "set wr_vecnames"
    lappend out "tran [spice $step] [spice $stop] [spice $settle]"
    lappend out "echo \"window [format %g $settle] [format %g $stop] [format %g $step]\" > response.dat"
    if {!$core} {
        lappend out ""
        lappend out "* LO power over the window, positive when drawn from vdd"
        lappend out "let drawn = -v(vdd)*i(vsupply)"
        lappend out "meas tran drawn_power avg drawn from=[spice $settle] to=[spice $stop]"
        lappend out "echo \"power \$&drawn_power\" >> response.dat"
    }
    lappend out ""
    lappend out "* gap from each phase's fall to the next phase's rise, at half the supply"
    lappend out [expr {$core ? "let half = vecmax(v(lo0))/2" : "let half = vecmax(v(vdd))/2"}]
    set start [spice [gap_period]]
    for {set path 1} {$path <= $paths} {incr path} {
        set previous [expr {$path - 1}]
        set next [expr {$path % $paths}]
        set from [lindex $gates $previous]
        set to [lindex $gates $next]
        lappend out "meas tran start$previous when $from=\$&half rise=1 td=$start"
        lappend out "meas tran fall$previous when $from=\$&half fall=1 td=\$&start$previous"
        lappend out "meas tran rise$next when $to=\$&half rise=1 td=\$&start$previous"
        lappend out "let gap$next = rise$next - fall$previous"
    }
    foreach path [::rhisp::numeric::range $paths] {
        lappend out "echo \"gap $path \$&gap$path\" >> response.dat"
    }
    lappend out ""
    lappend out "* coherent DFT of rf and of the open-circuit source, one point dropped to close the window"
    lappend out "linearize v(rf) v(src) [join $gates]"
    lappend out "let points = length(time)"
    lappend out "let last = points - 2"
    lappend out "let t = time\[0,last\]"
    lappend out "let node = v(rf)\[0,last\]"
    lappend out "let open = v(src)\[0,last\]"
    lappend out "echo \"points \$&points\" >> response.dat"
    lappend out "let node_level = mean(node)"
    lappend out "let open_level = mean(open)"
    lappend out "echo \"level [dict get $sizing rf_dc] \$&node_level \$&open_level\" >> response.dat"
    lappend out "foreach frequency [lmap frequency $tones {format %ge6 [expr {$frequency / 1e6}]}]"
    lappend out "  let wave_cos = cos(2*pi*\$frequency*t)"
    lappend out "  let wave_sin = sin(2*pi*\$frequency*t)"
    lappend out "  let node_amplitude = 2*sqrt(mean(node*wave_cos)^2 + mean(node*wave_sin)^2)"
    lappend out "  let open_amplitude = 2*sqrt(mean(open*wave_cos)^2 + mean(open*wave_sin)^2)"
    lappend out "  echo \"tone \$frequency \$&node_amplitude \$&open_amplitude\" >> response.dat"
    lappend out "end"
    lappend out ""
    lappend out "* the gates over the last [setting gate_periods] LO periods, for the gap at the switch threshold"
    lappend out "* wrdata writes the plot's whole scale, so the slices go to a plot of their own"
    set first [expr {$points - $record}]
    lappend out "let gate_time = time\[$first,$points\]"
    foreach gate $gates path [::rhisp::numeric::range $paths] {
        lappend out "let gate$path = $gate\[$first,$points\]"
    }
    lappend out "set uniform = \$curplot"
    lappend out "setplot new"
    lappend out "let time = {\$uniform}.gate_time"
    foreach path [::rhisp::numeric::range $paths] {
        lappend out "let lo$path = {\$uniform}.gate$path"
    }
    lappend out "setscale time"
    lappend out "wrdata gates.wave [join [lmap path [::rhisp::numeric::range $paths] {format lo%d $path}]]"
    lappend out ".endc"
    lappend out ".end"
    return [join $out \n]\n
}

# Phase bench of the whole block: the supply and the clock from t = 0, the
# divider's start state set, rf held at its DC level, and the measuring
# window after start-up.  The run goes on for half a period past the
# window, so that every edge in the window has its partner on the next gate.
namespace eval ::rhisp::bench {
    variable phase_settings {
        stop        20e-9
        window      10e-9
        tail        1.25e-9
        step        1e-12
    }
}

proc ::rhisp::bench::phase_setting {name} {
    variable phase_settings
    return [dict get $phase_settings $name]
}

proc ::rhisp::bench::emit_phases {kit sizing source {level ""}} {
    set facts [::rhisp::kits::get $kit]
    set paths [dict get $sizing paths]
    set f_lo [setting f_lo]
    set period [expr {1.0 / $f_lo}]
    set stop [phase_setting stop]
    set start [expr {$stop - [phase_setting window]}]
    foreach {name time} [list window [phase_setting window] start $start] {
        set count [expr {$time / $period}]
        if {abs($count - round($count)) > 1e-6} {
            error "the phase bench's $name is not a whole number of LO periods" {} {RHISP INPUT}
        }
    }
    set lo [list]
    for {set path 0} {$path < $paths} {incr path} {
        lappend lo lo$path
    }

    set out [list]
    lappend out "* npath4 phases on [dict get $facts pdk]: written by rhisp bench from $source, do not edit"
    lappend out [format ".param f_lo=%s edge=%s rf_dc=%s" [spice $f_lo] [spice [setting edge]] \
        [dict get $sizing rf_dc]]
    lappend out ""
    lappend out "* supply, and the clock at 2 f_LO with 50 % duty"
    lappend out "vsupply vdd 0 {vdd}"
    lappend out "vclk clk 0 pulse(0 {vdd} 0 {edge} {edge} {1/(4*f_lo) - edge} {1/(2*f_lo)})"
    lappend out "xdut rf clk vdd 0 npath4"
    lappend out {*}[start $level]
    lappend out ""
    lappend out "* rf held at its DC level; the banks reach it through their switches"
    lappend out "vrf rf 0 {rf_dc}"
    lappend out ""
    lappend out ".control"
    lappend out "set num_threads=1"
    lappend out "set wr_singlescale"
    lappend out "set wr_vecnames"
    lappend out "tran [spice [phase_setting step]] [spice [expr {$stop + [phase_setting tail]}]]"
    lappend out "echo \"period [format %g $period]\" > phases.dat"
    lappend out "echo \"window [format %g $start] [format %g $stop]\" >> phases.dat"
    lappend out "let start_level = v(xdut.[setting start_node])\[0\]"
    lappend out "echo \"start \$&start_level\" >> phases.dat"
    lappend out "wrdata phases.wave [join [lmap gate $lo {format v(xdut.%s) $gate}]] v(vdd) i(vsupply)"
    lappend out ".endc"
    lappend out ".end"
    return [join $out \n]\n
}
