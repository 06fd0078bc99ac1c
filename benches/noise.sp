isocash noise: static track and hold states, estimate of the held noise

* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* held noise is estimated from .noise in two static states. Their switch gates are held at
* 0 or vdd by the bench: analysis states, not operating modes. The clock generator is left
* out for that reason and the blocks are joined here as in the column.
*
* track, frozen at the opening of s4: s1, s3, s4 closed, the dump open, the refresh and s6
* closed and s5 open, so every node has a dc path. the copier's common mode then has no
* feedback of its own, and a bench servo does what the cmfb does in track: it draws the same
* current from both x nodes until vcs equals vcsref. the servo senses and drives the common
* mode only, so it leaves the differential noise alone, and it acts on x and not on the pins,
* because from a poor starting point x rises above the gate of s3, which would cut it off.
* in hold the amplifier returns dip and din to their auto-zero level, which moves va by
* (1 + cp/c1) times that step, so what stays on va is v(va,vb) - (1 + cp/c1)*v(dip,din) at
* the opening of s4. that difference, formed by noiseless controlled sources, is integrated
* to 1 ghz and multiplied by the differential transconductance of the loop, from an ac
* analysis of the track state at 1 khz. 1 + cp/c1 is the ratio of va to dip in an ac
* analysis of the hold state at 10 mhz, where dip sees only c1 and its own parasitics.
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
+ vbp vbcm vcsref vdump ntail ncas vdd 0 csh_core
xamp dip din dop don vcm_amp ibamp vdd 0 dcfa_amp
xbias iref vbp vbcm ntail ncas vcsref vdump vcm_amp ibamp vdd 0 bias
xref iref vdd 0 reference

* switch gates, track state
vaz phi_az 0 {vdd}
vps phi_s 0 {vdd}
vpt phi_t 0 {vdd}
vph phi_h 0 0
vpd phi_d 0 0
vpc phi_c_b 0 {vdd}
vpr phi_r_b 0 0

* front ends at zero input
vdiff wd 0 0
bwp wp 0 v = v(wd)/2
bwn wn 0 v = -v(wd)/2
xfep inp wp vdd 0 frontend
xfen inn wn vdd 0 frontend
eerror error 0 value = {1e3*(v(xcore.vcs) - v(vcsref))}
gservop xcore.xf 0 error 0 1u
gservon xcore.xr 0 error 0 1u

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

* frozen quantity of the track state, the gain of efb is set to 1 + cp/c1 by the control
efa fa 0 xcore.va xcore.vb 1
efb fb 0 dip din 1

* differential drive of the pins for the loop transconductance, and of va and vb for
* 1 + cp/c1, each switched on by the control in its own state
iacip 0 inp dc 0 ac 0
iacin 0 inn dc 0 ac 0 180
iacp 0 xcore.va dc 0 ac 0
iacn 0 xcore.vb dc 0 ac 0 180

* input of the noise analysis, an unconnected dummy
vnoise dummy 0 dc 0 ac 1
rnoise dummy 0 1k noisy=0

.control
echo "the noise figures of this bench are an estimate from .noise in static states"
set wr_singlescale
set wr_vecnames

* track state and its loop transconductance, 1 a differential into the pins
op
let xcm = (v(xcore.xf) + v(xcore.xr))/2
echo "track state, x common mode $&xcm, vcs $&v(xcore.vcs), p1 gates $&v(xcore.pg)"
echo "xcm_v $&xcm" > noise_state.txt
echo "vcs_v $&v(xcore.vcs)" >> noise_state.txt
echo "pg_v $&v(xcore.pg)" >> noise_state.txt
let supply = v(vdd)
set supply = "$&supply"
alter vkeepa dc = v(xcore.va)
alter vkeepb dc = v(xcore.vb)
alter vkeepp dc = v(dip)
alter vkeepn dc = v(din)
alter iacip acmag = 0.5
alter iacin acmag = 0.5
ac lin 1 1k 1k
let gm_loop = 1/real(v(xcore.va) - v(xcore.vb))
echo "gm_loop $&gm_loop" > noise_gm.txt
alter iacip acmag = 0
alter iacin acmag = 0

* hold state
alter vaz dc = 0
alter vps dc = 0
alter vpt dc = 0
alter vph dc = $supply
alter vpd dc = $supply
op
echo "hold state, va $&v(xcore.va), x $&v(xcore.xf), outp $&v(outp)"
alter iacp acmag = 1
alter iacn acmag = 1
ac lin 1 10meg 10meg
let ratio = (v(xcore.va) - v(xcore.vb))/(v(dip) - v(din))
let k_dip = real(ratio)
let k_phase = imag(ratio)/real(ratio)
echo "hold state, va - vb over dip - din $&k_dip, quadrature part $&k_phase"
echo "k_dip $&k_dip" >> noise_gm.txt
alter iacp acmag = 0
alter iacn acmag = 0
alter efb gain = k_dip
noise v(iout) vnoise dec 20 1 1g 1
setplot previous
wrdata noise_hold.dat all

* track state
alter vaz dc = $supply
alter vps dc = $supply
alter vpt dc = $supply
alter vph dc = 0
alter vpd dc = 0
noise v(fa, fb) vnoise dec 20 1 1g 1
echo "track state, frozen quantity rms $&onoise_total"
setplot previous
wrdata noise_track.dat all
.endc

.end
