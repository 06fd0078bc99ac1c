isocash reset_window: recovery and removal of the clock generator's toggle flip-flop

* the clock generator alone, loaded by the switches of the core and the column's wires.
* the switches' channels sit at fixed bench voltages near their working points, an analysis
* state. rst_n is released at a sweep of offsets around the clk2x edge at 20.5 ns and each
* run records whether the flip-flop output t toggles on that edge.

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

vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 124n 250n)
rclk clk_src clk2x 100
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
rrst rst_src rst_n 100

.control
set wr_singlescale
set wr_vecnames
set appendwrite
op
let supply = v(vdd)
set supply = "$&supply"

* release from 1 ns after the edge to 1.5 ns before it, 25 ps apart
set index = 0
while $index < 101
  let offset = -1e-9 + 25e-12*$index
  let start = 20e-9 - offset
  let stop = start + 1e-9
  alter @vrst[pwl] = [ 0 0 $&start 0 $&stop $supply ]
  tran 50p 32n
  let ck = v(clk2x)
  let rstn = v(rst_n)
  let t = v(xclk.t)
  wrdata reset_window.dat ck rstn t
  let next = $index + 1
  set index = "$&next"
end
.endc

.end
