isocash loop_sample: 2 ua differential step at the inputs in the middle of a track

.include clocked.spice

* track runs from 3500 to 3750 ns, the step starts 125 ns into it
vdiff wd 0 pwl(0 0 3625n 0 3626n 2)
vcm wc 0 0

* the loop's own current is read at the gates of the memory pair, and its closed-loop answer
* H gives the loop gain as H/(1 - H). a second-order fit at va and vb read 65 to 90 degrees at
* ss_hot by where it started, because that response is not second order, while the loop gain
* by double injection gives 80
.control
save v(xdut.xcore.d3f) v(xdut.xcore.d3r) v(wp) v(wn) v(xdut.phi_az)
tran 0.5n 3.8u uic
let d3f = v(xdut.xcore.d3f)
let d3r = v(xdut.xcore.d3r)
let iip = v(wp)*1e-6
let iin = v(wn)*1e-6
let phaz = v(xdut.phi_az)
set wr_singlescale
set wr_vecnames
wrdata loop_sample.dat d3f d3r iip iin phaz
.endc

.end
