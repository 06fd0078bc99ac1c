isocash logic_edges: phase edges of the transistor clock generator, for the comparison with the RTL

* the clock generator alone, loaded as in clock_gaps. rst_n is released at the falling edge of
* clk2x at 1125 ns, asserted again in the second hold at 1800 ns and released 1 ns after the
* rising edge at 2250 ns, so the next hold starts at 2500 ns

.include ../cells/isocash.spice
.include ../build/benches/csh_core_probe.spice
.include ../build/benches/clock_wires.spice

vdd vdd 0 {vdd}
xclk clk2x rst_n phi_az phi_az_b phi_s phi_s_b phi_t phi_t_b phi_h phi_h_b
+ phi_r phi_r_b phi_d phi_d_b phi_c phi_c_b vdd 0 clkgen
xloads inp inn xf xr va vb outp outn dip din dop don vcs cmt pg vbcm vcsref vdump
+ phi_az phi_s phi_t phi_h phi_d phi_c_b phi_r_b vdd 0 csh_switches

* channel voltages of the switches
vlow xf 0 1.2
rxr xr xf 1
rva va xf 1
rvb vb xf 1
rinp inp xf 1
rinn inn xf 1
routp outp xf 1
routn outn xf 1
rvdump vdump xf 1
vamp dip 0 1.5
rdin din dip 1
rdop dop dip 1
rdon don dip 1
vhigh vcs 0 {vdd - 1.1}
rcmt cmt vcs 1
rpg pg vcs 1
rvbcm vbcm vcs 1
rvcsref vcsref vcs 1

vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clk_src clk2x 100
vrst rst_src 0 pwl(0 0 1125n 0 1126n {vdd} 1800n {vdd} 1801n 0 2251n 0 2252n {vdd})
rrst rst_src rst_n 100

.control
save v(clk2x) v(rst_n) v(xclk.d0) v(xclk.d1) v(xclk.d2) v(xclk.d3) v(xclk.d4)
+ v(phi_az) v(phi_az_b) v(phi_s) v(phi_s_b) v(phi_t) v(phi_t_b) v(phi_h) v(phi_h_b)
+ v(phi_r) v(phi_r_b) v(phi_d) v(phi_d_b) v(phi_c) v(phi_c_b)
tran 0.05n 3.1u
let clk2x = v(clk2x)
let rst_n = v(rst_n)
let d0 = v(xclk.d0)
let d1 = v(xclk.d1)
let d2 = v(xclk.d2)
let d3 = v(xclk.d3)
let d4 = v(xclk.d4)
let phi_az = v(phi_az)
let phi_az_b = v(phi_az_b)
let phi_s = v(phi_s)
let phi_s_b = v(phi_s_b)
let phi_t = v(phi_t)
let phi_t_b = v(phi_t_b)
let phi_h = v(phi_h)
let phi_h_b = v(phi_h_b)
let phi_r = v(phi_r)
let phi_r_b = v(phi_r_b)
let phi_d = v(phi_d)
let phi_d_b = v(phi_d_b)
let phi_c = v(phi_c)
let phi_c_b = v(phi_c_b)
set wr_singlescale
set wr_vecnames
wrdata logic_edges.dat clk2x rst_n d0 d1 d2 d3 d4 phi_az phi_az_b phi_s phi_s_b phi_t phi_t_b
+ phi_h phi_h_b phi_r phi_r_b phi_d phi_d_b phi_c phi_c_b
.endc

.end
