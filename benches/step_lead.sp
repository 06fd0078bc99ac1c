isocash step_lead: -180 to +180 ua, a set time before the sampling instant

.include clocked.spice

* phi_az falls about 5 ns after the clk2x edge at 3250 ns, so the step leaves at most lead
* of tracking. the step bench has 200 ns, this one runs at 180 and 160 ns as well
.param lead = 180n
vdiff wd 0 pwl(0 -180 {3255n - lead} -180 {3260n - lead} 180)
vcm wc 0 0

.control
save v(xdut.phi_az) v(xdut.phi_h) v(wp) v(wn) i(v.xcp.vmeter) i(v.xcn.vmeter)
tran 0.5n 4.55u uic
let iop = i(v.xcp.vmeter)
let ion = i(v.xcn.vmeter)
let iip = v(wp)*1e-6
let iin = v(wn)*1e-6
let phaz = v(xdut.phi_az)
let phh = v(xdut.phi_h)
set wr_singlescale
set wr_vecnames
wrdata step_lead.dat iop ion iip iin phaz phh
.endc

.end
