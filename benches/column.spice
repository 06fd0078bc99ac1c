* the column around the circuit, after its supply and its instance xdut
* rst_n starts to rise at release, which a run can move with signoff sim --at release=...

.param release = 1125n

xref iref vdd 0 reference

vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clk_src clk2x 100
vrst rst_src 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
rrst rst_src rst_n 100

bwp wp 0 v = (v(wc) + v(wd)/2)*v(vdd)/{vdd}
bwn wn 0 v = (v(wc) - v(wd)/2)*v(vdd)/{vdd}
xfep inp wp vdd 0 frontend
xfen inn wn vdd 0 frontend
xcp outp 0 converter
xcn outn 0 converter
