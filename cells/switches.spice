.subckt csh_switches inp inn xf xr va vb outp outn dip din dop don vcs cmt pg vbcm vcsref vdump
+ phi_az phi_s phi_t phi_h phi_d phi_c_b phi_r_b vdd vss

* sampling, ron under 1 k at ss_hot keeps its pole six times above the crossover
xs1a xf phi_s va vss sg13_hv_nmos w=4u l=0.45u
xs1b xr phi_s vb vss sg13_hv_nmos w=4u l=0.45u

* input and dump, wide: the pin follows x through s3 into the front end's 10 meg, and the dump holds x in reset
xs3a inp phi_t xf vss sg13_hv_nmos w=8u l=0.45u
xs3b inn phi_t xr vss sg13_hv_nmos w=8u l=0.45u
xsda inp phi_d vdump vss sg13_hv_nmos w=8u l=0.45u
xsdb inn phi_d vdump vss sg13_hv_nmos w=8u l=0.45u

* output, wide to keep the hold swing of x small
xs2a xf phi_h outp vss sg13_hv_nmos w=8u l=0.45u
xs2b xr phi_h outn vss sg13_hv_nmos w=8u l=0.45u

* dcfa auto-zero
xs4a don phi_az dip vss sg13_hv_nmos w=2u l=0.45u
xs4b dop phi_az din vss sg13_hv_nmos w=2u l=0.45u

* cmfb, pmos because vcs and vbcm sit 0.6 to 1.1 v below vdd. s5 is wide because its ron
* against ccm is a pole of the common-mode loop
xs5 cmt phi_c_b vcs vdd sg13_hv_pmos w=12u l=0.4u
xsrf cmt phi_r_b vcsref vdd sg13_hv_pmos w=4u l=0.4u
xs6 pg phi_r_b vbcm vdd sg13_hv_pmos w=4u l=0.4u

.ends csh_switches
