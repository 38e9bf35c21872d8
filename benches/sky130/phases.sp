* npath4 phases on sky130A: written by rhisp bench from views/sky130/npath4.sizing.tcl, do not edit
.param f_lo=400meg edge=50p ramp=1n rf_dc=0.3

* supply ramp from 0 V; no node has an initial condition
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
* clock at 2 f_LO, 50 % duty, from after the ramp
vclk clk 0 pulse(0 {vdd} 1.5n {edge} {edge} {1/(4*f_lo) - edge} {1/(2*f_lo)})
xdut rf clk vdd 0 npath4

* rf held at its DC level; the banks reach it through their switches
vrf rf 0 {rf_dc}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 21.25n
echo "period 2.5e-09" > phases.dat
echo "window 1e-08 2e-08" >> phases.dat
wrdata phases.wave v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(vdd) i(vsupply)
.endc
.end
