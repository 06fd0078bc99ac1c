isocash loop_dcfa_cm: common-mode charge kick into the amplifier outputs early in hold

.include clocked.spice

vdiff wd 0 0
vcm wc 0 0

* hold runs from 2750 to 3000 ns. 10 fc goes into dop and into don 50 ns into it, after
* the switching transients have died away, and the rest of the hold is left for the ringing.
* the fit ends where phi_h falls. the record runs to 3150 ns, past the next rise of phi_az,
* which the drawn clock generator puts at about 3073 ns at ss_hot
vkick kick 0 pwl(0 0 2800n 0 2800.1n 25 2800.4n 25 2800.5n 0)
gkickp 0 xdut.dop kick 0 1u
gkickn 0 xdut.don kick 0 1u

.control
save v(xdut.dop) v(xdut.don) v(kick) v(xdut.phi_az) v(xdut.phi_h)
tran 0.5n 3.15u uic
let vdop = v(xdut.dop)
let vdon = v(xdut.don)
let ikp = v(kick)*1e-6
let ikn = v(kick)*1e-6
let phaz = v(xdut.phi_az)
let phh = v(xdut.phi_h)
set wr_singlescale
set wr_vecnames
wrdata loop_dcfa_cm.dat vdop vdon ikp ikn phaz phh
.endc

.end
