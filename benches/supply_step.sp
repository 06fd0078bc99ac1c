isocash supply_step: a constant input while vdd steps by supply_step and back

.include ../cells/isocash.spice
.include interfaces.spice

* vdd steps in 10 ns, 100 ns into the track of the sample at 3750 ns, and back 5 us later.
* clk2x and rst_n keep their swing of the nominal supply
.param supply_step = 0.1
.param input_ua = 100
* the transient starts from the unpowered zero state (uic), as in clocked.spice
vdd vdd 0 pwl(0 0 200n {vdd} 3600n {vdd} 3610n {vdd + supply_step} 8600n {vdd + supply_step}
+ 8610n {vdd})
xdut inp inn outp outn clk2x rst_n iref vdd 0 isocash
.include column.spice

* the front end's current scales with vdd, for the start-up, so the bench divides that out
* once the supply is up and the input stays at input_ua through the steps
bdiff wd 0 v = {input_ua}*{vdd}/max(v(vdd), {vdd/2})
vcm wc 0 0

.control
save v(xdut.phi_az) v(xdut.phi_h) v(wp) v(wn) i(v.xcp.vmeter) i(v.xcn.vmeter) v(vdd)
tran 0.5n 13.55u 0 2n uic
let iop = i(v.xcp.vmeter)
let ion = i(v.xcn.vmeter)
let iip = v(wp)*1e-6
let iin = v(wn)*1e-6
let phaz = v(xdut.phi_az)
let phh = v(xdut.phi_h)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata supply_step.dat iop ion iip iin phaz phh supply
.endc

.end
