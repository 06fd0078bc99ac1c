isocash noise transfer: from a differential current into dip and din to the frozen quantity

* the static track and hold states of the noise bench, netlisted exactly as there. the gain of
* efb is again 1 + cp/c1 from the hold state, and the loop transconductance comes from the
* same 1 khz analysis, so the transfer below is the one that the frozen noise estimate uses.
* the current into dip and din is 1 a each side, opposite in sign, as the transient injects it.
* v(va,vb) alone, the frozen quantity before the correction for dip, is written beside it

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

* differential drive of the pins for the loop transconductance, of va and vb for 1 + cp/c1,
* and of dip and din for the transfer of the transient's current, each switched on in turn
iacip 0 inp dc 0 ac 0
iacin 0 inn dc 0 ac 0 180
iacp 0 xcore.va dc 0 ac 0
iacn 0 xcore.vb dc 0 ac 0 180
iinjp 0 dip dc 0 ac 0
iinjn 0 din dc 0 ac 0 180

.control
set wr_singlescale
set wr_vecnames

* track state and its loop transconductance
op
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
echo "gm_loop $&gm_loop" > transfer_gm.txt
alter iacip acmag = 0
alter iacin acmag = 0

* hold state, 1 + cp/c1
alter vaz dc = 0
alter vps dc = 0
alter vpt dc = 0
alter vph dc = $supply
alter vpd dc = $supply
op
alter iacp acmag = 1
alter iacn acmag = 1
ac lin 1 10meg 10meg
let ratio = (v(xcore.va) - v(xcore.vb))/(v(dip) - v(din))
let k_dip = real(ratio)
echo "k_dip $&k_dip" >> transfer_gm.txt
alter iacp acmag = 0
alter iacn acmag = 0
alter efb gain = k_dip

* track state, transfer to the frozen quantity
alter vaz dc = $supply
alter vps dc = $supply
alter vpt dc = $supply
alter vph dc = 0
alter vpd dc = 0
alter iinjp acmag = 1
alter iinjn acmag = 1
ac dec 50 1k 20g
let h_re = real(v(fa, fb))
let h_im = imag(v(fa, fb))
let va_re = real(v(fa))
let va_im = imag(v(fa))
wrdata transfer.dat h_re h_im va_re va_im
.endc

.end
