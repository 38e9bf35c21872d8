#!/usr/bin/env tclsh
# Figures of rejection attempt (b) from the sign-off's response runs at the corners and over the samples; writes figures.txt beside this script
#
# signoff run signoff/npath4_sky130.toml --only spec && tclsh runs/rejection/widest/table.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
exec tclsh [file join $root runs whole_block table.tcl] [file join $here figures.txt] >@stdout
