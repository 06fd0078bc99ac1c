isocash model_clock: the phase lines of the clock generator before the sampling instant

* the clock generator alone, loaded as in clock_gaps by the core's switches with their channels
* at fixed voltages near their working points. the model takes phi_t's excursion from its rail
* in the last 100 ns before phi_az falls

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

* released at the falling edge at 125 ns, so the first hold starts at 250 ns. the column's
* release at 1125 ns gives the same excursion to 1e-9 of it, since the block has no bias to settle
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clk_src clk2x 100
vrst rst_src 0 pwl(0 0 125n 0 126n {vdd})
rrst rst_src rst_n 100

.control
save v(phi_az) v(phi_t) v(vdd)
tran 0.05n 0.26u 0.14u
let phaz = v(phi_az)
let pht = v(phi_t)
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata model_clock.dat phaz pht supply
.endc

.end
