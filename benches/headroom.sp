isocash headroom: vds and vdsat of the core's transistors over the 17 levels

.include clocked.spice
.include ../build/benches/core_devices.spice

* one period a level from -200 to +200 ua, each changing 50 ns into a hold, so that the
* sampling instants at 1750 ns and every 500 ns after take the levels in order
vdiff wd 0 pwl(0 -200
+ 1800n -200 1805n -175 2300n -175 2305n -150 2800n -150 2805n -125 3300n -125 3305n -100
+ 3800n -100 3805n -75 4300n -75 4305n -50 4800n -50 4805n -25 5300n -25 5305n 0
+ 5800n 0 5805n 25 6300n 25 6305n 50 6800n 50 6805n 75 7300n 75 7305n 100
+ 7800n 100 7805n 125 8300n 125 8305n 150 8800n 150 8805n 175 9300n 175 9305n 200)
vcm wc 0 0

.save v(xdut.phi_az) v(xdut.phi_h) v(wp) v(wn)

.control
tran 0.5n 10.05u uic
set wr_singlescale
set wr_vecnames
wrdata headroom.dat all
.endc

.end
