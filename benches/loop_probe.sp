isocash loop_probe: loop gain of the sample loop, double injection between x and s1

* static track state as in the noise bench: the switch gates are held at 0 or vdd by the
* bench, an analysis state and not an operating mode. s1, s3 and s4 are closed, the dump
* and s5 open, the refresh and s6 closed. nothing else sets the common mode of x in this
* state, so the bench feeds the pins a common-mode current that holds vcs at vcsref, where
* the copier's own feedback holds it in a clocked track. the servo is a plain 1 ms with no
* capacitor: a slow one was left unsettled where ngspice falls back to a transient for the
* operating point (ss_cold). it carries no differential signal.
* the core comes from the build: the netlist of csh_core with the switches cut off x.
* both sides are driven in antiphase, so the figures are those of the differential loop.

.include ../cells/isocash.spice
.include interfaces.spice
.include ../build/benches/csh_core_probe.spice

vdd vdd 0 {vdd}
xcore sf sr inp inn outp outn dip din dop don
+ phi_az phi_s phi_t phi_h phi_d phi_c_b phi_r_b
+ vbp vbcm vcsref vdump ntail ncas vdd 0 csh_core_probe
xamp dip din dop don vcm_amp ibamp vdd 0 dcfa_amp
xbias iref vbp vbcm ntail ncas vcsref vdump vcm_amp ibamp vdd 0 bias
xref iref vdd 0 reference

* wires between the blocks, as in the column
cw_dip dip 0 25f
cw_din din 0 25f
cw_dop dop 0 25f
cw_don don 0 25f

* switch gates, track state
vaz phi_az 0 {vdd}
vps phi_s 0 {vdd}
vpt phi_t 0 {vdd}
vph phi_h 0 0
vpd phi_d 0 0
vpc phi_c_b 0 {vdd}
vpr phi_r_b 0 0

* probes: x is the copier side, s the switch side. the voltage source sets v(s) - v(x),
* the current source feeds the switch side
vprobef sf xcore.xf dc 0 ac 1
vprober sr xcore.xr dc 0 ac 1 180
iinjf 0 sf dc 0 ac 0
iinjr 0 sr dc 0 ac 0 180

* front ends at zero input, the common mode from the servo
vwave wave 0 0
xfep inp wave vdd 0 frontend
xfen inn wave vdd 0 frontend
gservop inp 0 xcore.vcs vcsref 1m
gservon inn 0 xcore.vcs vcsref 1m

xcp outp 0 converter
xcn outn 0 converter

* starting values from the track state at tt, without which ngspice falls back to a
* transient that leaves the result on its capacitors
.nodeset v(xcore.xf)=1.2 v(xcore.xr)=1.2 v(sf)=1.2 v(sr)=1.2 v(xcore.va)=1.2 v(xcore.vb)=1.2
+ v(xcore.vcs)=2.08 v(xcore.pg)=2.31 v(dip)=1.53 v(din)=1.53 v(dop)=1.53 v(don)=1.53
+ v(vbcm)=2.31 v(ntail)=0.86 v(vbp)=1.51 v(vcsref)=2.09 v(vdump)=1.2 v(vcm_amp)=1.52
+ v(xbias.pm)=2.3 v(ncas)=1.9 v(xbias.vgp)=0.49 v(xbias.vxref)=1.2 v(iref)=0.92

.control
set wr_singlescale
set wr_vecnames

op
let xcm = (v(xcore.xf) + v(xcore.xr))/2
echo "track state, x common mode $&xcm, vdump $&v(vdump), vcs $&v(xcore.vcs), vcsref $&v(vcsref), p1 gates $&v(xcore.pg), vbcm $&v(vbcm), dop $&v(dop)"

* voltage injection
ac dec 40 10k 10g
let vx_re = real(v(xcore.xf))
let vx_im = imag(v(xcore.xf))
let vs_re = real(v(sf))
let vs_im = imag(v(sf))
set voltage_run = $curplot

* current injection
alter @vprobef[acmag] = 0
alter @vprober[acmag] = 0
alter @iinjf[acmag] = 1
alter @iinjr[acmag] = 1
ac dec 40 10k 10g
let ix_re = real(i(vprobef))
let ix_im = imag(i(vprobef))
let vx_re = {$voltage_run}.vx_re
let vx_im = {$voltage_run}.vx_im
let vs_re = {$voltage_run}.vs_re
let vs_im = {$voltage_run}.vs_im
wrdata loop_probe.dat vx_re vx_im vs_re vs_im ix_re ix_im
.endc

.end
