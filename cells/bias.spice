.subckt bias iref vbp vbcm ntail ncas vcsref vdump vcm_amp ibamp vdd vss

* mirrors in two fingers each, so that every ratio is drawn as a common-centroid group

* reference diode, one stage so the pin stays near 0.9 v
xnref iref iref vss vss sg13_hv_nmos w=4u l=2u ng=2

* master sink, left without a cascode so that the bias has no zero-current state
xnm0 pm iref vss vss sg13_hv_nmos w=4u l=2u ng=2

* nmos sinks, cascoded
xnm1 nm1 iref vss vss sg13_hv_nmos w=4u l=2u ng=2
xnm1c vbcm ncas nm1 vss sg13_hv_nmos w=4u l=1u ng=2
* the buffer tail's sink, 40 ua, whose cascode and pmos replica sit in the core beside the
* tail, so that the line to the core is the cascode's source and carries no supply ripple
xnm2 ntail iref vss vss sg13_hv_nmos w=16u l=2u ng=8
* 80 ua into the j source cascode gate, so that vbp recovers from the kick of x within the hold
xnm3 nm3 iref vss vss sg13_hv_nmos w=32u l=2u ng=16
xnm3c vbp nnc nm3 vss sg13_hv_nmos w=32u l=1u ng=16
* sink of the dump follower's replica
xnm5 vgp iref vss vss sg13_hv_nmos w=4u l=2u ng=2

* pmos master and sources
xpm pm pm vdd vdd sg13_hv_pmos w=8u l=2u ng=2
xpo1 nnc pm vdd vdd sg13_hv_pmos w=8u l=2u ng=2
xpo3 vxref pm vdd vdd sg13_hv_pmos w=8u l=2u ng=2
* source of the push side's replica, whose 10 ua also ends in vxref
xpo7 vgn pm vdd vdd sg13_hv_pmos w=8u l=2u ng=2
xpo4 vcsref pm vdd vdd sg13_hv_pmos w=8u l=2u ng=2
xpo5 ibamp pm vdd vdd sg13_hv_pmos w=8u l=2u ng=2
xpo6 vcm_amp pm vdd vdd sg13_hv_pmos w=8u l=2u ng=2

* cascode gate of the sinks, quarter width for one vdsat of headroom
xnnc nnc nnc vss vss sg13_hv_nmos w=1u l=2u
* cascode gate of the j and tail sinks, higher, so that their sinks sit 0.3 v deeper in
* saturation where a move of the gate hardly changes their current. vbp's sink keeps nnc,
* because vbp falls to 0.6 v at ss_hot
xpo8 ncas pm vdd vdd sg13_hv_pmos w=8u l=2u ng=2
xnncas ncas ncas vss vss sg13_hv_nmos w=0.5u l=4u

* j source replica at 1/16, its gate taken from below the cascode
xp1rep p1rep vbcm vdd vdd sg13_hv_pmos w=5u l=1u
xp2rep vbcm vbp p1rep vdd sg13_hv_pmos w=5u l=2u
* j source cascode gate, sets about 0.7 v across p1; eight times the width at eight times the
* current keeps vbp and lowers its resistance eightfold
xpbp vbp vbp vdd vdd sg13_hv_pmos w=4.8u l=2u

* x reference, 10 ua of the 20 ua, the rest runs through the pull side's replica
xxref vxref vxref vss vss sg13_hv_nmos w=1.2u l=2u
xsfrep vxref vgp vgp vxref sg13_hv_pmos w=20u l=0.5u ng=2
* replica of the push side, its 10 ua flows into vxref from its own source
xnfrep vgn vgn vxref vss sg13_hv_nmos w=8u l=0.5u

* dump, a push-pull pair of followers at 5 x their replicas, 50 ua through both at rest.
* the pmos side sinks without limit, so x cannot latch high in reset, and the nmos side
* sources the pins' current when the input common mode is negative
xsf vss vgp vdump vdump sg13_hv_pmos w=100u l=0.5u ng=10
xnf vdd vgn vdump vss sg13_hv_nmos w=40u l=0.5u ng=4

* vcs reference, p4 and n3 replicas at 1/8
xp4rep n3rep vxref vcsref vcsref sg13_hv_pmos w=10u l=1u
xn3rep n3rep n3rep vss vss sg13_hv_nmos w=5u l=2u

* amplifier common mode
xvcm vcm_amp vcm_amp vss vss sg13_hv_nmos w=1u l=4u

* decoupling of the references that the switches kick
xcdbcm vbcm vdd cap_cmim w=20u l=20u
* the core's tail cascode couples its drain onto ncas
xcdncas ncas vss cap_cmim w=20u l=20u
xcdcs vcsref vss cap_cmim w=20u l=20u
* 1 pf on vbp, where x's free swing between s3 and s2 couples through the p2 gates
xcdbp vbp vdd cap_cmim w=25.8u l=25.8u

.ends bias
