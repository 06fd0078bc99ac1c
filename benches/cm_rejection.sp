isocash cm_rejection: the input common mode stepped across its range at three differential levels

.include clocked.spice

* -180, 0 and +180 ua differential, each with 0, +40 and -40 ua of common mode per side,
* one period each. every change falls 50 ns into a hold, so each level is sampled once
vdiff wd 0 pwl(0 -180 2800n -180 2805n 0 4300n 0 4305n 180)
vcm wc 0 pwl(0 0 1800n 0 1805n 40 2300n 40 2305n -40 3300n -40 3305n 0 3800n 0
+ 3805n 40 4800n 40 4805n 0 5300n 0 5305n -40)

.control
save v(xdut.phi_az) v(xdut.phi_h) v(wp) v(wn) v(inp) v(inn) v(xdut.vdump)
+ i(v.xcp.vmeter) i(v.xcn.vmeter)
tran 0.5n 6.05u 0 2n uic
let iop = i(v.xcp.vmeter)
let ion = i(v.xcn.vmeter)
let iip = v(wp)*1e-6
let iin = v(wn)*1e-6
let phaz = v(xdut.phi_az)
let phh = v(xdut.phi_h)
let vinp = v(inp)
let vinn = v(inn)
let vdump = v(xdut.vdump)
set wr_singlescale
set wr_vecnames
wrdata cm_rejection.dat iop ion iip iin phaz phh vinp vinn vdump
.endc

.end
