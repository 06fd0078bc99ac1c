isocash function: dc levels and a common-mode step at 2 MS/s

.include clocked.spice

* levels change 50 ns into a hold and stay for two periods
vdiff wd 0 pwl(0 -180 1800n -180 1805n -90 2800n -90 2805n 0 3800n 0 3805n 90
+ 4800n 90 4805n 180 5800n 180 5805n 90)
vcm wc 0 pwl(0 0 5800n 0 5805n 20)

.control
save v(xdut.phi_az) v(xdut.phi_h) v(wp) v(wn) i(v.xcp.vmeter) i(v.xcn.vmeter)
tran 0.5n 7.05u 0 2n uic
let iop = i(v.xcp.vmeter)
let ion = i(v.xcn.vmeter)
let iip = v(wp)*1e-6
let iin = v(wn)*1e-6
let phaz = v(xdut.phi_az)
let phh = v(xdut.phi_h)
set wr_singlescale
set wr_vecnames
wrdata function.dat iop ion iip iin phaz phh
.endc

.end
