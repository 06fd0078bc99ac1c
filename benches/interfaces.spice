* front end, one side: 1 v on wave is 1 ua into the pin
.subckt frontend pin wave vdd vss
gsig vss pin wave vss 1u
rout pin vss 10meg
cout pin vss 2p
* 10 x 10 um clamps: the kit's default 0.78 um dantenna stalled ngspice's transient near
* zero bias, and 5 um still stalled at ss_hot
xclamp_n vss pin dantenna l=10u w=10u
xclamp_p pin vdd dpantenna l=10u w=10u
.ends frontend

* column converter input, one side
.subckt converter pin vss
vsense sense vss 1.2
rsense sense meter 200
vmeter meter pin 0
cin pin vss 1p
.ends converter

* reference current from vdd
.subckt reference pin vdd vss
iout vdd pin 10u
rout pin vss 10meg
cout pin vss 1p
.ends reference
