isocash release: the function levels with rst_n released at the time release

.include clocked.spice

* the levels of the function bench. a release between 1000 and 1250 ns, outside the flip-flop's
* recovery and removal window, starts the first hold at 1250 ns as the release at 1125 ns does
vdiff wd 0 pwl(0 -180 1800n -180 1805n -90 2800n -90 2805n 0 3800n 0 3805n 90
+ 4800n 90 4805n 180 5800n 180 5805n 90)
vcm wc 0 pwl(0 0 5800n 0 5805n 20)

.control
save v(xdut.phi_az) v(xdut.phi_h) v(wp) v(wn) i(v.xcp.vmeter) i(v.xcn.vmeter) v(clk2x) v(rst_n)
tran 0.5n 7.05u 0 2n uic
let iop = i(v.xcp.vmeter)
let ion = i(v.xcn.vmeter)
let iip = v(wp)*1e-6
let iin = v(wn)*1e-6
let phaz = v(xdut.phi_az)
let phh = v(xdut.phi_h)
let ck = v(clk2x)
let rstn = v(rst_n)
set wr_singlescale
set wr_vecnames
wrdata release.dat iop ion iip iin phaz phh ck rstn
.endc

.end
