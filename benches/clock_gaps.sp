isocash clock_gaps: gaps and edges of the clock generator's phases

* the clock generator alone, loaded by the switches of the core and the column's wires,
* with the switches' channels at fixed bench voltages near their working points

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

* as in the column: holds start at 1250 and 1750 ns
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clk_src clk2x 100
vrst rst_src 0 pwl(0 0 1125n 0 1126n {vdd})
rrst rst_src rst_n 100

.control
save v(phi_az) v(phi_s) v(phi_t) v(phi_h) v(phi_d) v(phi_c_b) v(phi_r_b) i(vdd)
tran 0.1n 2.1u
let phaz = v(phi_az)
let phs = v(phi_s)
let pht = v(phi_t)
let phh = v(phi_h)
let phd = v(phi_d)
let phcb = v(phi_c_b)
let phrb = v(phi_r_b)
let isup = i(vdd)
set wr_singlescale
set wr_vecnames
wrdata clock_gaps.dat phaz phs pht phh phd phcb phrb isup
.endc

.end
