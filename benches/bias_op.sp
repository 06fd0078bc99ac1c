isocash bias_op: operating point of the bias block after a supply ramp

* the bias with its reference, loaded by the amplifier whose inputs the bench holds at 1.5 v.
* the supply ramps from 0 so that the start-up is part of the run
.include ../cells/isocash.spice
.include interfaces.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vsense vdd supply 0
xbias iref vbp vbcm ntail ncas vcsref vdump vcm_amp ibamp supply 0 bias
xref iref vdd 0 reference
xamp dip din dop don vcm_amp ibamp supply 0 dcfa_amp
vin dip 0 1.5
rin din dip 1
* the tail's cascode and replica, which sit in the core, as the load of ntail
xntc vbtail ncas ntail 0 sg13_hv_nmos w=16u l=1u ng=4
xp3rep vbtail vbtail supply supply sg13_hv_pmos w=20u l=1u ng=2

.control
save v(iref) v(vbp) v(vbcm) v(ntail) v(ncas) v(vbtail) v(vcsref) v(vdump) v(vcm_amp) v(ibamp) i(vsense)
tran 1n 3u
let iref = v(iref)
let vbp = v(vbp)
let vbcm = v(vbcm)
let ntail = v(ntail)
let ncas = v(ncas)
let vbtail = v(vbtail)
let vcsref = v(vcsref)
let vdump = v(vdump)
let vcm_amp = v(vcm_amp)
let ibamp = v(ibamp)
let supply = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata bias_op.dat iref vbp vbcm ntail ncas vbtail vcsref vdump vcm_amp ibamp supply
.endc

.end
