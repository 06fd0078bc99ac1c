isocash cmfb_follow: the j source gates follow vcs in track through ccm

.include clocked.spice

* 20 ua of common mode 50 ns into the hold at 2250 ns. in the track from 2500 ns the copier
* takes it from p1, so vcs and the p1 gates must move together
vdiff wd 0 0
vcm wc 0 pwl(0 0 2300n 0 2301n 20)

.control
save v(xdut.phi_az) v(wp) v(wn) v(xdut.xcore.vcs) v(xdut.xcore.pg) v(xdut.xcore.va) v(xdut.xcore.vb)
+ v(xdut.vcsref) v(xdut.vbcm)
tran 0.5n 2.8u uic
let iip = v(wp)*1e-6
let iin = v(wn)*1e-6
let phaz = v(xdut.phi_az)
let vcs = v(xdut.xcore.vcs)
let pg = v(xdut.xcore.pg)
let xcm = (v(xdut.xcore.va) + v(xdut.xcore.vb))/2
let vcsref = v(xdut.vcsref)
let vbcm = v(xdut.vbcm)
set wr_singlescale
set wr_vecnames
wrdata cmfb_follow.dat iip iin phaz vcs pg xcm vcsref vbcm
.endc

.end
