isocash step: -180 to +180 ua, 200 ns before the sampling instant

.include clocked.spice

* phi_az falls about 5 ns after the clk2x edge at 3250 ns, so a step that starts at 3055 ns
* leaves at most 200 ns of tracking at every corner
vdiff wd 0 pwl(0 -180 3055n -180 3060n 180)
vcm wc 0 0

.control
save v(xdut.phi_az) v(xdut.phi_h) v(wp) v(wn) i(v.xcp.vmeter) i(v.xcn.vmeter)
tran 0.5n 4.55u 0 2n uic
let iop = i(v.xcp.vmeter)
let ion = i(v.xcn.vmeter)
let iip = v(wp)*1e-6
let iin = v(wn)*1e-6
let phaz = v(xdut.phi_az)
let phh = v(xdut.phi_h)
set wr_singlescale
set wr_vecnames
wrdata step.dat iop ion iip iin phaz phh
.endc

.end
