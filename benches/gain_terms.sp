isocash gain_terms: the held gain error split into its terms, -200 and +200 ua

.include clocked.spice

* levels change 50 ns into a hold and stay for two periods: the samples at 1750, 2750 and
* 3750 ns are the settled zero and ends of full scale. the zero level gives the track state
* that the noise bench compares with its static one
vdiff wd 0 pwl(0 0 1800n 0 1805n -200 2800n -200 2805n 200)
vcm wc 0 0

* the kit's mos reports the magnitude of ids for either direction, so the post script takes
* the sign of the s3 current from its terminal voltages
.control
save v(xdut.phi_az) v(xdut.phi_h) v(wp) v(wn) i(v.xcp.vmeter) i(v.xcn.vmeter)
+ v(inp) v(inn) v(xdut.xcore.xf) v(xdut.xcore.xr) v(xdut.xcore.va) v(xdut.xcore.vb)
+ v(xdut.xcore.vcs) v(xdut.xcore.pg)
+ @n.xdut.xcore.xswitches.xs3a.nsg13_hv_nmos[ids] @n.xdut.xcore.xswitches.xs3b.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xcopier.xp2f.nsg13_hv_pmos[ids] @n.xdut.xcore.xcopier.xp2r.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xcopier.xn2f.nsg13_hv_nmos[ids] @n.xdut.xcore.xcopier.xn2r.nsg13_hv_nmos[ids]
tran 0.5n 4.05u uic
let iop = i(v.xcp.vmeter)
let ion = i(v.xcn.vmeter)
let iip = v(wp)*1e-6
let iin = v(wn)*1e-6
let phaz = v(xdut.phi_az)
let phh = v(xdut.phi_h)
let vinp = v(inp)
let vinn = v(inn)
let xf = v(xdut.xcore.xf)
let xr = v(xdut.xcore.xr)
let va = v(xdut.xcore.va)
let vb = v(xdut.xcore.vb)
let vcs = v(xdut.xcore.vcs)
let pg = v(xdut.xcore.pg)
let is3a = @n.xdut.xcore.xswitches.xs3a.nsg13_hv_nmos[ids]
let is3b = @n.xdut.xcore.xswitches.xs3b.nsg13_hv_nmos[ids]
let ip2f = @n.xdut.xcore.xcopier.xp2f.nsg13_hv_pmos[ids]
let ip2r = @n.xdut.xcore.xcopier.xp2r.nsg13_hv_pmos[ids]
let in2f = @n.xdut.xcore.xcopier.xn2f.nsg13_hv_nmos[ids]
let in2r = @n.xdut.xcore.xcopier.xn2r.nsg13_hv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata gain_terms.dat iop ion iip iin phaz phh vinp vinn xf xr va vb vcs pg is3a is3b ip2f ip2r in2f in2r
.endc

.end
