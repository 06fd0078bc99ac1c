isocash startup: supply and front end ramp up with clk2x running

.include ../cells/isocash.spice
.include interfaces.spice

* vdd ramps in 5 us. clk2x and rst_n come from gates on the same supply, so their high
* level follows it. rst_n is released at the first falling edge of clk2x 1 us after vdd is
* final, at 6125 ns, so holds start at 6250 ns and the eighth sample is the one at 9750 ns.
* The transient starts from the unpowered zero state (uic), as in clocked.spice
vdd vdd 0 pwl(0 0 5u {vdd})
xdut inp inn outp outn clk2x rst_n iref vdd 0 isocash
xref iref vdd 0 reference_ramp

vclk clk_unit 0 pulse(0 1 0 1n 1n 124n 250n)
bclk clk_src 0 v = v(clk_unit)*v(vdd)
rclk clk_src clk2x 100
vrst rst_unit 0 pwl(0 0 6125n 0 6126n 1)
brst rst_src 0 v = v(rst_unit)*v(vdd)
rrst rst_src rst_n 100

* +100 ua differential, ramping with the supply
bwp wp 0 v = 50*v(vdd)/{vdd}
bwn wn 0 v = -50*v(vdd)/{vdd}
xfep inp wp vdd 0 frontend
xfen inn wn vdd 0 frontend
xcp outp 0 converter
xcn outn 0 converter

.control
save v(xdut.phi_az) v(xdut.phi_h) v(wp) v(wn) v(inp) v(inn) v(rst_n) i(v.xcp.vmeter) i(v.xcn.vmeter)
tran 0.5n 10.05u uic
let iop = i(v.xcp.vmeter)
let ion = i(v.xcn.vmeter)
let iip = v(wp)*1e-6
let iin = v(wn)*1e-6
let phaz = v(xdut.phi_az)
let phh = v(xdut.phi_h)
let vinp = v(inp)
let vinn = v(inn)
let rstn = v(rst_n)
set wr_singlescale
set wr_vecnames
wrdata startup.dat iop ion iip iin phaz phh vinp vinn rstn
.endc

.end
