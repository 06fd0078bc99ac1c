isocash thd: coherent sine at 0.8 of full scale, 7 cycles in 64 samples

.include clocked.spice

* 160 ua peak at 7/64 of 2 MS/s, four periods to settle before the 64 samples
vdiff wd 0 sin(0 160 218.75k 1800n)
vcm wc 0 0

.control
save v(xdut.phi_az) v(xdut.phi_h) v(wp) v(wn) i(v.xcp.vmeter) i(v.xcn.vmeter)
tran 0.5n 35.55u 0 2n uic
let iop = i(v.xcp.vmeter)
let ion = i(v.xcn.vmeter)
let iip = v(wp)*1e-6
let iin = v(wn)*1e-6
let phaz = v(xdut.phi_az)
let phh = v(xdut.phi_h)
set wr_singlescale
set wr_vecnames
wrdata thd.dat iop ion iip iin phaz phh
.endc

.end
