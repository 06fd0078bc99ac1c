isocash n1_step: the memory transistors follow a 1 ua step at each input

.include clocked.spice

* 1 ua into inp and out of inn 50 ns into the hold at 2250 ns, so the track from 2500 ns
* takes it up. the device currents need the schematic
vdiff wd 0 pwl(0 0 2300n 0 2301n 2)
vcm wc 0 0

.control
save v(xdut.phi_az) v(xdut.phi_h) v(wp) v(wn) i(v.xcp.vmeter) i(v.xcn.vmeter)
+ @n.xdut.xcore.xcopier.xn1f.nsg13_hv_nmos[ids] @n.xdut.xcore.xcopier.xn1r.nsg13_hv_nmos[ids]
tran 0.5n 3.05u uic
let iop = i(v.xcp.vmeter)
let ion = i(v.xcn.vmeter)
let iip = v(wp)*1e-6
let iin = v(wn)*1e-6
let phaz = v(xdut.phi_az)
let phh = v(xdut.phi_h)
let in1f = @n.xdut.xcore.xcopier.xn1f.nsg13_hv_nmos[ids]
let in1r = @n.xdut.xcore.xcopier.xn1r.nsg13_hv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata n1_step.dat iop ion iip iin phaz phh in1f in1r
.endc

.end
