.subckt dcfa_amp dip din dop don vcm_amp ibamp vdd vss

* bias from ibamp
xmb1 vbn vbn vss vss sg13_hv_nmos w=6u l=1u ng=2 ; 10 uA reference diode
xmb2 ibamp ibamp vbn vss sg13_hv_nmos w=4u l=2u ; weak stacked diode sets cascode gate
xmb5 bcas vbn vss vss sg13_hv_nmos w=3.1u l=1u ; 5 uA for pmos bias stack, trimmed for its lower vds
xmb6 vcp vcm_amp bcas vss sg13_hv_nmos w=2u l=1u ; cascode on vcm_amp, fits under low vcp
xmb3 vbp vbp vdd vdd sg13_hv_pmos w=8u l=1.5u ; 1/12 of fold source
xmb4 vcp vcp vbp vbp sg13_hv_pmos w=8u l=1u ; stacked diode sets cascode gate

* input pair and tail
xm0 tail vbn vss vss sg13_hv_nmos w=48u l=1u ng=16 ; 80 uA tail, 8x reference
xm1 fold_n dip tail vss sg13_hv_nmos w=64u l=0.5u ng=8 ; gm 0.6 mS at ss_hot
xm2 fold_p din tail vss sg13_hv_nmos w=64u l=0.5u ng=8 ; gm 0.6 mS at ss_hot

* folded cascode
xm3 fold_p vbp vdd vdd sg13_hv_pmos w=96u l=1.5u ng=12 ; 60 uA source, long for noise
xm4 fold_n vbp vdd vdd sg13_hv_pmos w=96u l=1.5u ng=12 ; 60 uA source, long for noise
xm5 dop vcp fold_p vdd sg13_hv_pmos w=40u l=1u ng=4 ; long for noise, sized for fold pole
xm6 don vcp fold_n vdd sg13_hv_pmos w=40u l=1u ng=4 ; long for noise, sized for fold pole
xm7 dop ibamp sink_p vss sg13_hv_nmos w=12u l=1u ng=2 ; nmos cascode
xm8 don ibamp sink_n vss sg13_hv_nmos w=12u l=1u ng=2 ; nmos cascode
xm9 sink_p vcmfb vss vss sg13_hv_nmos w=12u l=2u ng=4 ; long for noise
xm10 sink_n vcmfb vss vss sg13_hv_nmos w=12u l=2u ng=4 ; long for noise

* pull-down boost, off until the fold node collapses in slewing
xm11 boost_p fold_p vdd vdd sg13_hv_pmos w=0.8u l=1u ; nearly off at rest, vsg below vth
xm12 boost_n fold_n vdd vdd sg13_hv_pmos w=0.8u l=1u ; nearly off at rest, vsg below vth
xm13 boost_p boost_p vss vss sg13_hv_nmos w=1u l=1u ; boost mirror input
xm14 boost_n boost_n vss vss sg13_hv_nmos w=1u l=1u ; boost mirror input
xm15 sink_p boost_p vss vss sg13_hv_nmos w=4u l=1u ; 4x boost sink
xm16 sink_n boost_n vss vss sg13_hv_nmos w=4u l=1u ; 4x boost sink
* trickle keeps the boost mirror awake so it releases within a few ns
xm17 boost_p vbp vdd vdd sg13_hv_pmos w=0.8u l=1.5u ; 0.5 uA, 1/10 of bias diode
xm18 boost_n vbp vdd vdd sg13_hv_pmos w=0.8u l=1.5u ; 0.5 uA, 1/10 of bias diode

* common-mode feedback
xmc1 cms1 vbp vdd vdd sg13_hv_pmos w=32u l=1.5u ng=4 ; 20 uA tail, the sense nodes' poles sit well above the cm crossover
xmc2 cms2 vbp vdd vdd sg13_hv_pmos w=32u l=1.5u ng=4 ; 20 uA tail, as xmc1
xmc3 cmx dop cms1 cms1 sg13_hv_pmos w=10u l=1u ng=2 ; sense pair
xmc4 vcmfb vcm_amp cms1 cms1 sg13_hv_pmos w=10u l=1u ng=2 ; sense pair
xmc5 cmx don cms2 cms2 sg13_hv_pmos w=10u l=1u ng=2 ; sense pair
xmc6 vcmfb vcm_amp cms2 cms2 sg13_hv_pmos w=10u l=1u ng=2 ; sense pair
xmc7 vcmfb vcmfb vss vss sg13_hv_nmos w=13.6u l=2u ng=2 ; sinks at 0.88x, low ratio keeps the cm crossover near 13 mhz
xmc8 cmx cmx vss vss sg13_hv_nmos w=13.6u l=2u ng=2 ; balances sense pair vds

.ends dcfa_amp
