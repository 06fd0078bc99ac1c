* the whole circuit in its column, clocked at 2 MS/s
* clk2x rises at 0 and every 250 ns and rst_n is released at the falling edge at 1125 ns,
* so holds start at 1250 ns and every 500 ns, and samples are valid from the one at 1750 ns
* wd and wc are the differential and common-mode input in ua, set by the deck

.include ../cells/isocash.spice
.include interfaces.spice

* the supply and the front end ramp up in 200 ns, so the operating point is the unpowered one
* and every deck's tran starts from it with uic: the operating-point search at the cold corners
* fails gmin and source stepping and falls back to a transient op that took up to 100 s a run
vdd vdd 0 pwl(0 0 200n {vdd})
xdut inp inn outp outn clk2x rst_n iref vdd 0 isocash
.include column.spice
