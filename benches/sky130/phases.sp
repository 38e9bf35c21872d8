* npath4 phases on sky130A: written by rhisp bench from views/sky130/npath4.sizing.tcl, do not edit
.param f_lo=400meg edge=50p rf_dc=0.3

* supply, and the clock at 2 f_LO with 50 % duty
vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 {edge} {edge} {1/(4*f_lo) - edge} {1/(2*f_lo)})
xdut rf clk vdd 0 npath4
* the master latch's node x starts at 0 V, so that the divider does not start balanced
.ic v(xdut.xlo.xmaster.x)=0

* rf held at its DC level; the banks reach it through their switches
vrf rf 0 {rf_dc}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 21.25n
echo "period 2.5e-09" > phases.dat
echo "window 1e-08 2e-08" >> phases.dat
let start_level = v(xdut.xlo.xmaster.x)[0]
echo "start $&start_level" >> phases.dat
wrdata phases.wave v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(vdd) i(vsupply)
.endc
.end
