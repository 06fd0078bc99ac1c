.subckt bias iref vbp vbcm vbtail vcsref vdump vcm_amp ibamp vdd vss

* reference diode, one stage so the pin stays near 0.9 v
xnref iref iref vss vss sg13_hv_nmos w=4u l=2u

* master sink, left without a cascode so that the bias has no zero-current state
xnm0 pm iref vss vss sg13_hv_nmos w=4u l=2u

* nmos sinks, cascoded
xnm1 nm1 iref vss vss sg13_hv_nmos w=4u l=2u
xnm1c vbcm nnc nm1 vss sg13_hv_nmos w=4u l=1u
xnm2 nm2 iref vss vss sg13_hv_nmos w=4u l=2u
xnm2c vbtail nnc nm2 vss sg13_hv_nmos w=4u l=1u
xnm3 nm3 iref vss vss sg13_hv_nmos w=4u l=2u
xnm3c vbp nnc nm3 vss sg13_hv_nmos w=4u l=1u
* sink of the dump follower's replica
xnm5 vgp iref vss vss sg13_hv_nmos w=4u l=2u

* pmos master and sources
xpm pm pm vdd vdd sg13_hv_pmos w=8u l=2u
xpo1 nnc pm vdd vdd sg13_hv_pmos w=8u l=2u
xpo3a vxref pm vdd vdd sg13_hv_pmos w=8u l=2u
xpo3b vxref pm vdd vdd sg13_hv_pmos w=8u l=2u
xpo4 vcsref pm vdd vdd sg13_hv_pmos w=8u l=2u
xpo5 ibamp pm vdd vdd sg13_hv_pmos w=8u l=2u
xpo6 vcm_amp pm vdd vdd sg13_hv_pmos w=8u l=2u

* cascode gate of the sinks, quarter width for one vdsat of headroom
xnnc nnc nnc vss vss sg13_hv_nmos w=1u l=2u

* j source replica at 1/16, its gate taken from below the cascode
xp1rep p1rep vbcm vdd vdd sg13_hv_pmos w=5u l=1u
xp2rep vbcm vbp p1rep vdd sg13_hv_pmos w=5u l=2u
* tail replica, same structure on its own branch to keep switch kicks off vbtail
xp3rep p3rep vbtail vdd vdd sg13_hv_pmos w=5u l=1u
xp3cas vbtail vbp p3rep vdd sg13_hv_pmos w=5u l=2u
* j source cascode gate, sets about 0.7 v across p1
xpbp vbp vbp vdd vdd sg13_hv_pmos w=0.6u l=2u

* x reference, 10 ua of the 20 ua, the rest runs through the follower's replica
xxref vxref vxref vss vss sg13_hv_nmos w=1.2u l=2u
xsfrep vxref vgp vgp vxref sg13_hv_pmos w=20u l=0.5u ng=2

* dump follower, pmos so that it sinks without limit and x cannot latch high in reset
* 5 x the replica at 50 ua, weak inversion keeps its rise small when it sinks j
xsf vss vgp vdump vdump sg13_hv_pmos w=100u l=0.5u ng=10
xpd1 vdump pm vdd vdd sg13_hv_pmos w=8u l=2u
xpd2 vdump pm vdd vdd sg13_hv_pmos w=8u l=2u
xpd3 vdump pm vdd vdd sg13_hv_pmos w=8u l=2u
xpd4 vdump pm vdd vdd sg13_hv_pmos w=8u l=2u
xpd5 vdump pm vdd vdd sg13_hv_pmos w=8u l=2u

* vcs reference, p4 and n3 replicas at 1/8
xp4rep n3rep vxref vcsref vcsref sg13_hv_pmos w=10u l=1u
xn3rep n3rep n3rep vss vss sg13_hv_nmos w=5u l=2u

* amplifier common mode
xvcm vcm_amp vcm_amp vss vss sg13_hv_nmos w=1u l=4u

* decoupling of the references that the switches kick
xcdbcm vbcm vdd cap_cmim w=20u l=20u
xcdtail vbtail vdd cap_cmim w=20u l=20u
xcdcs vcsref vss cap_cmim w=20u l=20u

.ends bias
