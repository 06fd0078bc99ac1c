.subckt csh_core inp inn outp outn dip din dop don
+ phi_az phi_s phi_t phi_h phi_d phi_c_b phi_r_b
+ vbp vbcm vcsref vdump vbtail vdd vss

xcopier xf xr d3f d3r pg vbp vbtail vdd vss csh_copier
xbuffer va vb vcs d3f d3r vbtail vdd vss csh_buffer
xswitches inp inn xf xr va vb outp outn dip din dop don vcs cmt pg vbcm vcsref vdump
+ phi_az phi_s phi_t phi_h phi_d phi_c_b phi_r_b vdd vss csh_switches

* hold capacitors, 3 pf: the frozen noise of the copier and the amplifier falls with the
* bandwidth and with c1 and c3 against va, and the step still settles in 23 time constants
xca va vss cap_cmim w=44.7u l=44.7u
xcb vb vss cap_cmim w=44.7u l=44.7u

* dcfa coupling, 0.8 pf each
xc1 va dip cap_cmim w=23u l=23u
xc2 vb din cap_cmim w=23u l=23u
xc3 va don cap_cmim w=23u l=23u
xc4 vb dop cap_cmim w=23u l=23u

* cmfb capacitor, twice the gate load of both j sources
xccm cmt pg cap_cmim w=36.5u l=36.5u

.ends csh_core
