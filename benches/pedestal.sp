isocash pedestal: 17 dc levels across full scale at 2 MS/s

.include clocked.spice

* -200 to +200 ua in 25 ua steps, each held for two periods
vdiff wd 0 pwl(0 -200 1800n -200 1805n -175 2800n -175 2805n -150 3800n -150 3805n -125
+ 4800n -125 4805n -100 5800n -100 5805n -75 6800n -75 6805n -50 7800n -50 7805n -25
+ 8800n -25 8805n 0 9800n 0 9805n 25 10800n 25 10805n 50 11800n 50 11805n 75
+ 12800n 75 12805n 100 13800n 100 13805n 125 14800n 125 14805n 150 15800n 150 15805n 175
+ 16800n 175 16805n 200)
vcm wc 0 0

.control
save v(xdut.phi_az) v(xdut.phi_h) v(wp) v(wn) i(v.xcp.vmeter) i(v.xcn.vmeter)
tran 0.5n 18.05u
let iop = i(v.xcp.vmeter)
let ion = i(v.xcn.vmeter)
let iip = v(wp)*1e-6
let iin = v(wn)*1e-6
let phaz = v(xdut.phi_az)
let phh = v(xdut.phi_h)
set wr_singlescale
set wr_vecnames
wrdata pedestal.dat iop ion iip iin phaz phh
.endc

.end
