isocash loop_dcfa_cm: common-mode charge kick into the amplifier outputs early in hold

.include clocked.spice

vdiff wd 0 0
vcm wc 0 0

* hold runs from 2750 to 3000 ns. 10 fc goes into dop and into don 50 ns into it, after
* the switching transients have died away, and the rest of the hold is left for the ringing
vkick kick 0 pwl(0 0 2800n 0 2800.1n 25 2800.4n 25 2800.5n 0)
gkickp 0 xdut.dop kick 0 1u
gkickn 0 xdut.don kick 0 1u

.control
save v(xdut.dop) v(xdut.don) v(kick) v(xdut.phi_az)
tran 0.5n 3.05u
let vdop = v(xdut.dop)
let vdon = v(xdut.don)
let ikp = v(kick)*1e-6
let ikn = v(kick)*1e-6
let phaz = v(xdut.phi_az)
set wr_singlescale
set wr_vecnames
wrdata loop_dcfa_cm.dat vdop vdon ikp ikn phaz
.endc

.end
