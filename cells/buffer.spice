.subckt csh_buffer va vb vcs d3f d3r vbtail ntail ncas vdd vss

* tail, same device and gate bias as the j sources so that k times the tail is 2j
xp3 vcs vbtail vdd vdd sg13_hv_pmos w=80u l=1u ng=8

* tail replica at 1/4, local so that vbtail carries no wire to vss. the tail's gain sets the
* held value, and a gate that lagged the supply by 1.6% moved it by 0.14 ua per 10 mv of ripple
xp3rep vbtail vbtail vdd vdd sg13_hv_pmos w=20u l=1u ng=2
* cascode of the bias block's 40 ua sink, at the density of the j replica's cascode, so that
* both sinks see one vds
xntc vbtail ncas ntail vss sg13_hv_nmos w=16u l=1u ng=4

* input pair in its own well at vcs, 80/1 for gm above 0.35 ms at 80 ua in ss_hot
xp4f d3f va vcs vcs sg13_hv_pmos w=80u l=1u ng=8
xp4r d3r vb vcs vcs sg13_hv_pmos w=80u l=1u ng=8

* diode loads, half of n1
xn3f d3f d3f vss vss sg13_hv_nmos w=40u l=2u ng=4
xn3r d3r d3r vss vss sg13_hv_nmos w=40u l=2u ng=4

.ends csh_buffer
