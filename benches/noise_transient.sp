isocash noise transient: seeded random current into dip and din during auto-zero, zero input

.include clocked.spice

vdiff wd 0 0
vcm wc 0 0

* gaussian steps of 1 v rms, drawn from the run's seed. with steps of 2 ns the held variance
* that v(va,vb) alone predicts comes within 10% of the corrected estimate at ss_hot, so only
* steps of 20 ns (--at noise_step=20.03n), which stay below the amplifier's bandwidth, tell the
* two apart, by a factor of 14. neither step divides the 500 ns period, so the sampling instants
* fall at spread phases of the steps and the held variance is the phase average that the
* spectrum gives
.param noise_sigma = 650n
.param noise_step = 2.003n
.csparam noise_sigma = {noise_sigma}
.csparam noise_step = {noise_step}
vrandom random 0 dc 0 trrandom(2 {noise_step} 0 1)
rrandom random 0 1meg

* the gate is on above 90% of vdd on phi_az and off below 50%, where the held samples are
* taken, so the hold state never sees the injected current. it opens in the hold at 4.3 us,
* after six quiet samples that show the numerical floor
bgate gate 0 v = min(max((v(xdut.phi_az)/{vdd} - 0.5)/0.4, 0), 1)*(time > 4.3u ? 1 : 0)
binjectp 0 xdut.dip i = {noise_sigma}*v(random)*v(gate)
binjectn 0 xdut.din i = -{noise_sigma}*v(random)*v(gate)

.control
echo "sigma $&noise_sigma" > noise_source.txt
echo "step $&noise_step" >> noise_source.txt
save v(xdut.phi_az) v(xdut.phi_h) v(wp) v(wn) i(v.xcp.vmeter) i(v.xcn.vmeter) v(random) v(gate)
tran 0.5n 64.55u 0 2n uic
let iop = i(v.xcp.vmeter)
let ion = i(v.xcn.vmeter)
let iip = v(wp)*1e-6
let iin = v(wn)*1e-6
let phaz = v(xdut.phi_az)
let phh = v(xdut.phi_h)
let random = v(random)
let gate = v(gate)
set wr_singlescale
set wr_vecnames
wrdata noise_transient.dat iop ion iip iin phaz phh random gate
.endc

.end
