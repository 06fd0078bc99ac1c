.subckt csh_core inp inn outp outn dip din dop don
+ phi_az phi_s phi_t phi_h phi_d phi_c_b phi_r_b
+ vbp vbcm vcsref vdump vbtail vdd vss

xcopier xf xr d3f d3r pg vbp vbtail vdd vss csh_copier
xbuffer va vb vcs d3f d3r vbtail vdd vss csh_buffer
xswitches inp inn xf xr va vb outp outn dip din dop don vcs cmt pg vbcm vcsref vdump
+ phi_az phi_s phi_t phi_h phi_d phi_c_b phi_r_b vdd vss csh_switches

* dcfa coupling, 2.2 pf each: in auto-zero the amplifier holds their far plates, so they carry
* most of the hold capacitance of va, and the noise of s4 and of the amplifier that stays on va
* falls with their size
xc1 va dip cap_cmim w=37.9u l=37.9u
xc2 vb din cap_cmim w=37.9u l=37.9u
xc3 va don cap_cmim w=37.9u l=37.9u
xc4 vb dop cap_cmim w=37.9u l=37.9u

* hold capacitors to vss, 0.1 pf: va's capacitance is kept at 4.5 pf so that the loop's delay,
* and with it the third harmonic of the held sine, stays as it was
xca va vss cap_cmim w=11.6u l=11.6u
xcb vb vss cap_cmim w=11.6u l=11.6u

* cmfb capacitor, twice the gate load of both j sources
xccm cmt pg cap_cmim w=36.5u l=36.5u

.ends csh_core
