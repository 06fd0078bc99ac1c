.subckt csh_copier xf xr d3f d3r pg vbn vbp vdd vss

* j sources
* 80/1 keeps the gate load on ccm near 1 pF for both sides
xp1f p1f pg vdd vdd sg13_hv_pmos w=80u l=1u ng=8
xp1r p1r pg vdd vdd sg13_hv_pmos w=80u l=1u ng=8
* long cascodes, the hold-to-track swing of x across rout is the main pedestal term
xp2f xf vbp p1f vdd sg13_hv_pmos w=80u l=2u ng=8
xp2r xr vbp p1r vdd sg13_hv_pmos w=80u l=2u ng=8

* memory pair, k = 2 against n3 (40/2), long so that the vds gap to n3 costs little
* n1f mirrors n3r and n1r mirrors n3f so that the sample loop is negative
xn1f n1f d3r vss vss sg13_hv_nmos w=80u l=2u ng=8
xn1r n1r d3f vss vss sg13_hv_nmos w=80u l=2u ng=8
* cascodes, long for rout and wide so that n1 and n2 fit under 1.05 v at 260 ua
xn2f xf vbn n1f vss sg13_hv_nmos w=80u l=2u ng=8
xn2r xr vbn n1r vss sg13_hv_nmos w=80u l=2u ng=8

.ends csh_copier
