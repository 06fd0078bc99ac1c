.subckt csh_copier xf xr d3f d3r pg vbp vbtail vdd vss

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
* regulated cascodes, wide so that n1 and n2 fit under 1.05 v at 260 ua
* a plain cascode gave only 14 meg at 0.6 v of vds, the boost raises it by the gain of xna
xn2f xf g2f n1f vss sg13_hv_nmos w=80u l=2u ng=8
xn2r xr g2r n1r vss sg13_hv_nmos w=80u l=2u ng=8
* boost amplifiers, their vgs sets the drop across n1. 40/1 lowers it by about 40 mv against
* 20/1, which n2 needs at ss_cold to keep 100 mv above vdsat at 260 ua
xnaf g2f n1f vss vss sg13_hv_nmos w=40u l=1u ng=4
xnar g2r n1r vss vss sg13_hv_nmos w=40u l=1u ng=4
* 10 ua loads, 1/16 of the tail at the tail's gate bias
xpaf g2f vbtail vdd vdd sg13_hv_pmos w=5u l=1u
xpar g2r vbtail vdd vdd sg13_hv_pmos w=5u l=1u

.ends csh_copier
