* npath4 with ideal phases, switches and banks, bank 0 5 % short of the others
* The deck that includes it sets switch_threshold (V), switch_r (ohm), bank_c and node_c (F),
* the phases' phase_delay, phase_period, phase_gap, phase_edge and phase_low (s),
* and supply_r (ohm).
.subckt npath4 rf clk vdd vss
* The phases come from sources of their own, all high at t = 0 so that the
* banks start at rf's DC level, and clk is left open.  vdd feeds only supply_r.
vlo0 lo0 vss pulse({vdd} 0 {phase_delay + 1*phase_period/4 - phase_gap/2 - phase_edge/2} {phase_edge} {phase_edge} {phase_low} {phase_period})
vlo1 lo1 vss pulse({vdd} 0 {phase_delay + 2*phase_period/4 - phase_gap/2 - phase_edge/2} {phase_edge} {phase_edge} {phase_low} {phase_period})
vlo2 lo2 vss pulse({vdd} 0 {phase_delay + 3*phase_period/4 - phase_gap/2 - phase_edge/2} {phase_edge} {phase_edge} {phase_low} {phase_period})
vlo3 lo3 vss pulse({vdd} 0 {phase_delay + 4*phase_period/4 - phase_gap/2 - phase_edge/2} {phase_edge} {phase_edge} {phase_low} {phase_period})
rsupply vdd vss {supply_r}
s0 rf bank0 lo0 vss ideal_switch
s1 rf bank1 lo1 vss ideal_switch
s2 rf bank2 lo2 vss ideal_switch
s3 rf bank3 lo3 vss ideal_switch
c0 bank0 vss {0.95*bank_c}
c1 bank1 vss {bank_c}
c2 bank2 vss {bank_c}
c3 bank3 vss {bank_c}
cnode rf vss {node_c}
.ends npath4

.model ideal_switch sw vt={switch_threshold} vh=0 ron={switch_r} roff=1e12
