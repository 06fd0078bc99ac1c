isocash vbp_kick: vbp while x floats between phi_t falling and phi_h rising, at -200 and +200 ua

.include clocked.spice

* -200 ua, then +200 ua from 50 ns into the hold at 1750 ns, so that the holds at 1750 and
* 2750 ns hold each level settled
vdiff wd 0 pwl(0 -200 1800n -200 1805n 200)
vcm wc 0 0

.control
save v(xdut.phi_az) v(xdut.phi_t) v(xdut.phi_h) v(wp) v(wn) v(xdut.vbp)
tran 0.5n 3.05u 0 0.5n uic
let iip = v(wp)*1e-6
let iin = v(wn)*1e-6
let phaz = v(xdut.phi_az)
let pht = v(xdut.phi_t)
let phh = v(xdut.phi_h)
let vbp = v(xdut.vbp)
set wr_singlescale
set wr_vecnames
wrdata vbp_kick.dat iip iin phaz pht phh vbp
.endc

.end
