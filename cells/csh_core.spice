.subckt csh_core inp inn outp outn dip din dop don
+ phi_az phi_s phi_t phi_h phi_d phi_c_b phi_r_b
+ vbp vbcm vcsref vdump ntail ncas vdd vss

xcopier xf xr d3f d3r pg vbp vbtail vdd vss csh_copier
xbuffer va vb vcs d3f d3r vbtail ntail ncas vdd vss csh_buffer
xswitches inp inn xf xr va vb outp outn dip din dop don vcs cmt pg vbcm vcsref vdump
+ phi_az phi_s phi_t phi_h phi_d phi_c_b phi_r_b vdd vss csh_switches

* dcfa coupling. c1 and c2, 2.8 pf: in auto-zero the amplifier holds their far plates, so the
* noise of s4 and of the amplifier that stays on va falls with their size. c3 and c4, 0.9 pf:
* with c1 they set the feedback of the hold loop, whose phase margin falls as c3 grows
xc1 va dip cap_cmim w=43.2u l=43.2u
xc2 vb din cap_cmim w=43.2u l=43.2u
xc3 va don cap_cmim w=24.5u l=24.5u
xc4 vb dop cap_cmim w=24.5u l=24.5u

* hold capacitors to vss, 0.8 pf: va carries 4.5 pf in all, so that the loop's delay, and with
* it the third harmonic of the held sine, stays as it was
xca va vss cap_cmim w=23.1u l=23.1u
xcb vb vss cap_cmim w=23.1u l=23.1u

* cmfb capacitor, about the gate load of both j sources. twice that load gave the common-mode
* loop 55 degrees once ca shrank, because only ca then adds to x in common mode at its crossover
xccm cmt pg cap_cmim w=25.8u l=25.8u

.ends csh_core
