* the front end's output resistance, the converter's voltage and its input capacitance, which a
* run can move with signoff sim --at frontend_r=..., converter_v=... or converter_c=...
.param frontend_r = 10meg
.param converter_v = 1.2
.param converter_c = 1p

* front end, one side: 1 v on wave is 1 ua into the pin
* its output stage has a compliance of 0.3 v beyond either supply, outside which the current
* folds back smoothly. the kit's antenna diodes first clamped the pin and stalled ngspice's
* transient while a pin rested near 0.1 v of reverse bias in the supply ramp
.subckt frontend pin wave vdd vss
bsig vss pin i = 1u*v(wave)*(v(wave) > 0
+ ? 0.5*(1 + tanh((v(vdd) + 0.3 - v(pin))/0.05))
+ : 0.5*(1 + tanh((v(pin) - v(vss) + 0.3)/0.05)))
rout pin vss {frontend_r}
cout pin vss 2p
.ends frontend

* column converter input, one side
.subckt converter pin vss
vsense sense vss {converter_v}
rsense sense meter 200
vmeter meter pin 0
cin pin vss {converter_c}
.ends converter

* reference current from vdd
.subckt reference pin vdd vss
iout vdd pin 10u
rout pin vss 10meg
cout pin vss 1p
.ends reference

* reference current that ramps with vdd, as the front end does in start-up, so the bias
* starts from no current at all
.subckt reference_ramp pin vdd vss
bout vdd pin i = 10u*v(vdd, vss)/{vdd}
rout pin vss 10meg
cout pin vss 1p
.ends reference_ramp
