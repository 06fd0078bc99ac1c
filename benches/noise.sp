isocash noise: static track and hold states, estimate of the held noise

* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* held noise is estimated from .noise in two static states. Their switch gates are held at
* 0 or vdd by the bench: analysis states, not operating modes. The clock generator is left
* out for that reason and the blocks are joined here as in the column.
*
* track, frozen at the opening of s4: s1, s3, s4 closed, the dump open, the refresh and s6
* closed and s5 open, so every node has a dc path. the copier's common mode then has no
* feedback, and a bench servo that acts only below a microhertz sets i_cm to hold x at vdump.
* the frozen noise is v(va,vb) integrated to 1 ghz times the differential transconductance
* of the loop, found from two operating points with +-20 ua of input, large enough
* against the tolerance of the operating point.
*
* hold, in the read window: s2 and the dump closed, s1, s3, s4 open. va, vb, dip and din keep
* their track values through 1 gohm bench resistors, so the amplifier and c1 to c4 still
* act on va and vb above 100 hz. the output is the differential converter current,
* weighted by the 100 ns mean of the read window.

.include ../cells/isocash.spice
.include interfaces.spice

vdd vdd 0 {vdd}
xcore inp inn outp outn dip din dop don
+ phi_az phi_s phi_t phi_h phi_d phi_c_b phi_r_b
+ vbp vbcm vcsref vdump vbtail vdd 0 csh_core
xamp dip din dop don vcm_amp ibamp vdd 0 dcfa_amp
xbias iref vbp vbcm vbtail vcsref vdump vcm_amp ibamp vdd 0 bias
xref iref vdd 0 reference

* switch gates, track state
vaz phi_az 0 {vdd}
vps phi_s 0 {vdd}
vpt phi_t 0 {vdd}
vph phi_h 0 0
vpd phi_d 0 0
vpc phi_c_b 0 {vdd}
vpr phi_r_b 0 0

* front ends at zero input, the common mode from the servo
vdiff wd 0 0
bwp wp 0 v = v(wd)/2
bwn wn 0 v = -v(wd)/2
xfep inp wp vdd 0 frontend
xfen inn wn vdd 0 frontend
eerror error 0 value = {1e3*((v(xcore.xf) + v(xcore.xr))/2 - v(vdump))}
rservo error servo 1meg noisy=0
cservo servo 0 1
gservop inp 0 servo 0 1u
gservon inn 0 servo 0 1u

* converters without their resistor noise, which belongs to the next stage
vsensep sensep 0 1.2
vsensen sensen 0 1.2
rsensep sensep outp 200 noisy=0
rsensen sensen outn 200 noisy=0
cinp outp 0 1p
cinn outn 0 1p
bout iout 0 v = (v(sensep, outp) - v(sensen, outn))/200

* dc paths of the hold state, open in track
vkeepa keepa 0 0
vkeepb keepb 0 0
vkeepp keepp 0 0
vkeepn keepn 0 0
rkeepa xcore.va keepa 1g noisy=0
rkeepb xcore.vb keepb 1g noisy=0
rkeepp dip keepp 1g noisy=0
rkeepn din keepn 1g noisy=0

* input of the noise analysis, an unconnected dummy
vnoise dummy 0 dc 0 ac 1
rnoise dummy 0 1k noisy=0

* starting values for the operating point, from the track state at tt, without which ngspice
* falls back to a transient that leaves the result on its capacitors
.nodeset v(xcore.xf)=1.2 v(xcore.xr)=1.2 v(xcore.va)=1.2 v(xcore.vb)=1.2 v(xcore.vcs)=2.08
+ v(xcore.pg)=2.31 v(dip)=1.53 v(din)=1.53 v(dop)=1.53 v(don)=1.53
+ v(vbcm)=2.31 v(vbtail)=2.31 v(vbp)=1.51 v(vcsref)=2.09 v(vdump)=1.2 v(vcm_amp)=1.52
+ v(xbias.pm)=2.3 v(xbias.nnc)=1.23 v(xbias.vgp)=0.49 v(xbias.vxref)=1.2 v(iref)=0.92

.control
echo "the noise figures of this bench are an estimate from .noise in static states"
set wr_singlescale
set wr_vecnames

* loop transconductance in track
alter vdiff dc = 20
op
let vd = v(xcore.va) - v(xcore.vb)
set vd_plus = "$&vd"
alter vdiff dc = -20
op
let vd = v(xcore.va) - v(xcore.vb)
set vd_minus = "$&vd"
alter vdiff dc = 0
op
let gm_loop = 40e-6/($vd_plus - $vd_minus)
echo "gm_loop $&gm_loop" > noise_gm.txt
let xcm = (v(xcore.xf) + v(xcore.xr))/2
echo "track state, x common mode $&xcm, vcs $&v(xcore.vcs), p1 gates $&v(xcore.pg)"
let supply = v(vdd)
set supply = "$&supply"
alter vkeepa dc = v(xcore.va)
alter vkeepb dc = v(xcore.vb)
alter vkeepp dc = v(dip)
alter vkeepn dc = v(din)

noise v(xcore.va, xcore.vb) vnoise dec 20 1 1g 1
echo "track state, v(va,vb) rms $&onoise_total"
setplot previous
wrdata noise_track.dat all

* hold state
alter vaz dc = 0
alter vps dc = 0
alter vpt dc = 0
alter vph dc = $supply
alter vpd dc = $supply
op
echo "hold state, va $&v(xcore.va), x $&v(xcore.xf), outp $&v(outp)"
noise v(iout) vnoise dec 20 1 1g 1
setplot previous
wrdata noise_hold.dat all
.endc

.end
