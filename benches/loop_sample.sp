isocash loop_sample: 2 ua differential step at the inputs in the middle of a track

.include clocked.spice

* track runs from 3500 to 3750 ns, the step starts 125 ns into it
vdiff wd 0 pwl(0 0 3625n 0 3626n 2)
vcm wc 0 0

* the response is taken at va and vb, behind the pole of s1. the pins sit ahead of it, so their
* step carries that pole as a zero and is no second-order response: a fit there read 53 degrees
* at ss_hot where the loop gain by double injection gives 66
.control
save v(xdut.xcore.va) v(xdut.xcore.vb) v(wp) v(wn) v(xdut.phi_az)
tran 0.5n 3.8u
let va = v(xdut.xcore.va)
let vb = v(xdut.xcore.vb)
let iip = v(wp)*1e-6
let iin = v(wn)*1e-6
let phaz = v(xdut.phi_az)
set wr_singlescale
set wr_vecnames
wrdata loop_sample.dat va vb iip iin phaz
.endc

.end
