* npath4 response on ihp-sg13g2: written by rhisp bench from views/sg13g2/npath4.sizing.tcl, do not edit
.param f_lo=400meg edge=50p gap=40p rf_dc=0.2 amplitude=5m
.param paths=4 period={1/f_lo} low={(paths - 1)*period/paths + gap - edge}

xdut rf lo0 lo1 lo2 lo3 0 npath4

* phases, all high at t = 0 so that the banks start at rf's DC level
vlo0 lo0 0 pulse({vdd} 0 {1*period/paths - gap/2 - edge/2} {edge} {edge} {low} {period})
vlo1 lo1 0 pulse({vdd} 0 {2*period/paths - gap/2 - edge/2} {edge} {edge} {low} {period})
vlo2 lo2 0 pulse({vdd} 0 {3*period/paths - gap/2 - edge/2} {edge} {edge} {low} {period})
vlo3 lo3 0 pulse({vdd} 0 {4*period/paths - gap/2 - edge/2} {edge} {edge} {low} {period})

* 500 ohm source at rf's DC level, with 10 tones
* The first tone carries the DC level as the sine's offset too, because a
* source's dc value sets only the operating point, not the transient.
vtone0 src tone0 dc {rf_dc} sin({rf_dc} {amplitude} 360meg)
vtone1 tone0 tone1 sin(0 {amplitude} 368meg)
vtone2 tone1 tone2 sin(0 {amplitude} 376meg)
vtone3 tone2 tone3 sin(0 {amplitude} 384meg)
vtone4 tone3 tone4 sin(0 {amplitude} 392meg)
vtone5 tone4 tone5 sin(0 {amplitude} 404meg)
vtone6 tone5 tone6 sin(0 {amplitude} 412meg)
vtone7 tone6 tone7 sin(0 {amplitude} 420meg)
vtone8 tone7 tone8 sin(0 {amplitude} 428meg)
vtone9 tone8 0 sin(0 {amplitude} 440meg)
rsource src rf 500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 500n 250n
echo "window 2.5e-07 5e-07 1e-11" > response.dat

* gap from each phase's fall to the next phase's rise, at half the supply
let half = vecmax(v(lo0))/2
meas tran start0 when v(lo0)=$&half rise=1 td=450n
meas tran fall0 when v(lo0)=$&half fall=1 td=$&start0
meas tran rise1 when v(lo1)=$&half rise=1 td=$&start0
let gap1 = rise1 - fall0
meas tran start1 when v(lo1)=$&half rise=1 td=450n
meas tran fall1 when v(lo1)=$&half fall=1 td=$&start1
meas tran rise2 when v(lo2)=$&half rise=1 td=$&start1
let gap2 = rise2 - fall1
meas tran start2 when v(lo2)=$&half rise=1 td=450n
meas tran fall2 when v(lo2)=$&half fall=1 td=$&start2
meas tran rise3 when v(lo3)=$&half rise=1 td=$&start2
let gap3 = rise3 - fall2
meas tran start3 when v(lo3)=$&half rise=1 td=450n
meas tran fall3 when v(lo3)=$&half fall=1 td=$&start3
meas tran rise0 when v(lo0)=$&half rise=1 td=$&start3
let gap0 = rise0 - fall3
echo "gap 0 $&gap0" >> response.dat
echo "gap 1 $&gap1" >> response.dat
echo "gap 2 $&gap2" >> response.dat
echo "gap 3 $&gap3" >> response.dat

* coherent DFT of rf and of the open-circuit source, one point dropped to close the window
linearize v(rf) v(src) v(lo0) v(lo1) v(lo2) v(lo3)
let points = length(time)
let last = points - 2
let t = time[0,last]
let node = v(rf)[0,last]
let open = v(src)[0,last]
echo "points $&points" >> response.dat
let node_level = mean(node)
let open_level = mean(open)
echo "level 0.2 $&node_level $&open_level" >> response.dat
foreach frequency 360e6 368e6 376e6 384e6 392e6 404e6 412e6 420e6 428e6 440e6
  let wave_cos = cos(2*pi*$frequency*t)
  let wave_sin = sin(2*pi*$frequency*t)
  let node_amplitude = 2*sqrt(mean(node*wave_cos)^2 + mean(node*wave_sin)^2)
  let open_amplitude = 2*sqrt(mean(open*wave_cos)^2 + mean(open*wave_sin)^2)
  echo "tone $frequency $&node_amplitude $&open_amplitude" >> response.dat
end

* the gates over the last 5 LO periods, for the gap at the switch threshold
* wrdata writes the plot's whole scale, so the slices go to a plot of their own
let gate_time = time[23750,25000]
let gate0 = v(lo0)[23750,25000]
let gate1 = v(lo1)[23750,25000]
let gate2 = v(lo2)[23750,25000]
let gate3 = v(lo3)[23750,25000]
set uniform = $curplot
setplot new
let time = {$uniform}.gate_time
let lo0 = {$uniform}.gate0
let lo1 = {$uniform}.gate1
let lo2 = {$uniform}.gate2
let lo3 = {$uniform}.gate3
setscale time
wrdata gates.wave lo0 lo1 lo2 lo3
.endc
.end
