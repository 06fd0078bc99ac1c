isocash x_resistance: resistance at x of the p and n sides in a static hold state

* Switch gates are held at 0 or vdd by the bench, an analysis state and not an operating
* mode. s2, the dump, s6 and the refresh are closed, s1, s3, s4 and s5 open. va, vb, dip and
* din are set through 1 gohm bench resistors, so the buffer fixes the n1 gates as the held
* charge does, and the converter is a bench source that moves x through s2.

.include ../cells/isocash.spice
.include interfaces.spice

vdd vdd 0 {vdd}
xcore inp inn outp outn dip din dop don
+ phi_az phi_s phi_t phi_h phi_d phi_c_b phi_r_b
+ vbp vbcm vcsref vdump ntail ncas vdd 0 csh_core
xamp dip din dop don vcm_amp ibamp vdd 0 dcfa_amp
xbias iref vbp vbcm ntail ncas vcsref vdump vcm_amp ibamp vdd 0 bias
xref iref vdd 0 reference

* hold state
vaz phi_az 0 0
vps phi_s 0 0
vpt phi_t 0 0
vph phi_h 0 {vdd}
vpd phi_d 0 {vdd}
vpc phi_c_b 0 {vdd}
vpr phi_r_b 0 0

* front ends at zero input, dumped to vdump by the hold state
vwp wp 0 0
vwn wn 0 0
xfep inp wp vdd 0 frontend
xfen inn wn vdd 0 frontend

* converters as plain sources, so that x follows them
vsensep outp 0 1.2
esensen outn 0 outp 0 1

* va and vb set the held n1 currents, symmetric about 1.25 v
vkeepa keepa 0 1.25
bkeepb keepb 0 v = 2.5 - v(keepa)
vkeepp keepp 0 1.6
vkeepn keepn 0 1.6
rkeepa xcore.va keepa 1g
rkeepb xcore.vb keepb 1g
rkeepp dip keepp 1g
rkeepn din keepn 1g

.control
* the device currents change by nanoamperes across the sweep, far below the default tolerance
option reltol=1e-6 vntol=1e-9 abstol=1e-14
echo "the resistance figures are from static operating points with the switch gates held by the bench"
save v(keepa) v(xcore.xf) v(xcore.xr)
+ @n.xcore.xcopier.xp2f.nsg13_hv_pmos[ids] @n.xcore.xcopier.xp2r.nsg13_hv_pmos[ids]
+ @n.xcore.xcopier.xn2f.nsg13_hv_nmos[ids] @n.xcore.xcopier.xn2r.nsg13_hv_nmos[ids]

* x across the swing of track and hold, down to 1.05 v at 260 ua, and va - vb across full scale
dc vsensep 1.1 1.45 0.025 vkeepa 1.1 1.4 0.075
let va = v(keepa)
let xf = v(xcore.xf)
let xr = v(xcore.xr)
let ipf = @n.xcore.xcopier.xp2f.nsg13_hv_pmos[ids]
let ipr = @n.xcore.xcopier.xp2r.nsg13_hv_pmos[ids]
let inf = @n.xcore.xcopier.xn2f.nsg13_hv_nmos[ids]
let inr = @n.xcore.xcopier.xn2r.nsg13_hv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata x_resistance.dat va xf xr ipf ipr inf inr
.endc

.end
