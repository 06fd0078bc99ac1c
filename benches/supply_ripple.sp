isocash supply_ripple: a sine ripple on the ip's own supply pin at three held levels

.include ../cells/isocash.spice
.include interfaces.spice

* the front end, the reference, clk2x and the converter stay on the clean supply vdd, and only
* the ip's own pin vddip carries the ripple, which starts before the release. the deck runs
* twice: first without ripple and one period a level, then with the ripple and ripple_periods
* periods a level, so that the samples of each level meet the ripple at as many phases.
* ripple_freq is not a multiple of the 2 ms/s clock; a run can move it, the amplitude and the
* periods with --at
.param ripple_amplitude = 50m
.param ripple_freq = 1.37meg
.param ripple_periods = 8
.param ripple_on = 0
.param periods = {ripple_on*ripple_periods + 1 - ripple_on}
.param first_end = {1800n + (periods - 1)*500n}
.param level_time = {periods*500n}
.csparam tstop = {first_end + 2*level_time + 1250n}

vdd vdd 0 pwl(0 0 200n {vdd})
vripple vddip vdd sin(0 {ripple_on*ripple_amplitude} {ripple_freq} 500n)
xdut inp inn outp outn clk2x rst_n iref vddip 0 isocash
.include column.spice

* -180, 0 and +180 ua differential, each change 50 ns into a hold
vdiff wd 0 pwl(0 -180 {first_end} -180 {first_end + 5n} 0 {first_end + level_time} 0
+ {first_end + level_time + 5n} 180)
vcm wc 0 0

.control
set wr_singlescale
set wr_vecnames
save v(xdut.phi_az) v(xdut.phi_h) v(wp) v(wn) i(v.xcp.vmeter) i(v.xcn.vmeter) v(vddip) v(vdd)
tran 0.5n $&tstop 0 2n uic
let iop = i(v.xcp.vmeter)
let ion = i(v.xcn.vmeter)
let iip = v(wp)*1e-6
let iin = v(wn)*1e-6
let phaz = v(xdut.phi_az)
let phh = v(xdut.phi_h)
let ripple = v(vddip) - v(vdd)
wrdata supply_clean.dat iop ion iip iin phaz phh ripple

alterparam ripple_on = 1
reset
save v(xdut.phi_az) v(xdut.phi_h) v(wp) v(wn) i(v.xcp.vmeter) i(v.xcn.vmeter) v(vddip) v(vdd)
tran 0.5n $&tstop 0 2n uic
let iop = i(v.xcp.vmeter)
let ion = i(v.xcn.vmeter)
let iip = v(wp)*1e-6
let iin = v(wn)*1e-6
let phaz = v(xdut.phi_az)
let phh = v(xdut.phi_h)
let ripple = v(vddip) - v(vdd)
wrdata supply_ripple.dat iop ion iip iin phaz phh ripple
.endc

.end
