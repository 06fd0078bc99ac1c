isocash loop_copier_cm: 2 ua common-mode step at the inputs in the middle of a track

.include clocked.spice

* track runs from 3500 to 3750 ns, the step starts 125 ns into it
vdiff wd 0 0
vcm wc 0 pwl(0 0 3625n 0 3626n 2)

.control
save v(inp) v(inn) v(wp) v(wn) v(xdut.phi_az)
tran 0.5n 3.8u uic
let vinp = v(inp)
let vinn = v(inn)
let iip = v(wp)*1e-6
let iin = v(wn)*1e-6
let phaz = v(xdut.phi_az)
set wr_singlescale
set wr_vecnames
wrdata loop_copier_cm.dat vinp vinn iip iin phaz
.endc

.end
