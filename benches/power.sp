isocash power: supply power with the thd input

.include clocked.spice

vdiff wd 0 sin(0 160 218.75k 1800n)
vcm wc 0 0

* four periods of the input after the first valid sample, the mean is taken over the last two
.control
save i(vdd) v(vdd)
tran 0.5n 20.04u 0 2n uic
let supply = -v(vdd)*i(vdd)
meas tran power_w avg supply from=10.897u to=20.04u
let power_mw = power_w*1e3
print power_mw
.endc

.end
