* npath4 with ideal switches and banks, bank 0 5 % short of the others
* The deck that includes it sets switch_threshold (V), switch_r (ohm), bank_c and node_c (F).
.subckt npath4 rf lo0 lo1 lo2 lo3 vss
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
