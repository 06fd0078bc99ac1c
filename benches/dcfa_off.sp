isocash dcfa_off: the pedestal levels with the auto-zero switches S4A and S4B held closed

* The core's phi_az port is tied to vdd inside the variant isocash_az_closed (make builds it
* from the isocash netlist), so S4A and S4B stay closed through hold and the amplifier never
* holds VA - VB while S1 opens. This is an analysis state and not an operating mode: the clock
* generator is the product's, its phi_az output still runs and marks the sampling instant, and
* every other part is that of the pedestal bench.

.include ../build/benches/isocash_az_closed.spice
.include interfaces.spice

* the transient starts from the unpowered zero state (uic), as in clocked.spice
vdd vdd 0 pwl(0 0 200n {vdd})
xdut inp inn outp outn clk2x rst_n iref vdd 0 isocash_az_closed
.include column.spice

vdiff wd 0 pwl(0 -200 1800n -200 1805n -175 2300n -175 2305n -150 2800n -150 2805n -125
+ 3300n -125 3305n -100 3800n -100 3805n -75 4300n -75 4305n -50 4800n -50 4805n -25
+ 5300n -25 5305n 0 5800n 0 5805n 25 6300n 25 6305n 50 6800n 50 6805n 75 7300n 75
+ 7305n 100 7800n 100 7805n 125 8300n 125 8305n 150 8800n 150 8805n 175 9300n 175
+ 9305n 200)
vcm wc 0 0

.control
save v(xdut.phi_az) v(xdut.phi_h) v(wp) v(wn) i(v.xcp.vmeter) i(v.xcn.vmeter)
tran 0.5n 10.05u 0 2n uic
let iop = i(v.xcp.vmeter)
let ion = i(v.xcn.vmeter)
let iip = v(wp)*1e-6
let iin = v(wn)*1e-6
let phaz = v(xdut.phi_az)
let phh = v(xdut.phi_h)
set wr_singlescale
set wr_vecnames
wrdata dcfa_off.dat iop ion iip iin phaz phh
.endc

.end
