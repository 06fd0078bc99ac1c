isocash model_blocks: parameters of the behavioural model from static track and hold states

* Switch gates are held at 0 or vdd by the bench: analysis states, not operating modes. As in
* the noise bench, the blocks are joined here without the clock generator, a servo stands in
* for the copier's cmfb in track, and va, vb, dip and din keep their track values through
* 1 gohm bench resistors in hold. Every figure is taken at nets and sources, so the deck runs
* on the extracted core as well, whose devices are renumbered.
*
* track: 1 a of differential current into the pins gives the loop transconductance from
* v(va,vb), the pins' and x's own differential voltage, and the closed loop's response at the
* gates of the memory pair (d3r - d3f).
* hold: the held current's own x voltage, the static resistance at x from both converters
* together, va - vb against x with the converters moved apart, and the dcfa loop driven by a
* differential current into va and vb.
* both: the capacitance of the phi_s line, whose difference is the channel of s1.
* last, the static transfer at the pedestal's 17 levels, with the track state's response of
* (va - vb) - (dip - din) to phi_t at each level, which the model applies to phi_t's excursion
* from model_clock.sp.

.include ../cells/isocash.spice
.include interfaces.spice

vdd vdd 0 {vdd}
xcore inp inn outp outn dip din dop don
+ phi_az phi_s phi_t phi_h phi_d phi_c_b phi_r_b
+ vbp vbcm vcsref vdump ntail ncas vdd 0 csh_core
xamp dip din dop don vcm_amp ibamp vdd 0 dcfa_amp
xbias iref vbp vbcm ntail ncas vcsref vdump vcm_amp ibamp vdd 0 bias
xref iref vdd 0 reference

* switch gates, track state
vaz phi_az 0 {vdd}
vps phi_s 0 dc {vdd} ac 0
vpt phi_t 0 dc {vdd} ac 0
vph phi_h 0 0
vpd phi_d 0 0
vpc phi_c_b 0 {vdd}
vpr phi_r_b 0 0

* front ends at zero input
vwp wp 0 0
vwn wn 0 0
xfep inp wp vdd 0 frontend
xfen inn wn vdd 0 frontend
* in hold the servo keeps its track current, because vcs then follows va and vb and a live
* servo would load x by a few hundred kohm
vservoon servoon 0 1
vservokeep servokeep 0 0
eerror error 0 value = {v(servoon)*1e3*(v(xcore.vcs) - v(vcsref)) + (1 - v(servoon))*v(servokeep)}
gservop xcore.xf 0 error 0 1u
gservon xcore.xr 0 error 0 1u

* a third front end on a bench source, for its own resistance
vfetest fetest 0 dc 1.2 ac 0
xfetest fetest wzero vdd 0 frontend
vwzero wzero 0 0

* converters as in the column, with their sources reachable by the control
vsensep sensep 0 dc {converter_v} ac 0
rsensep sensep meterp 200
vmeterp meterp outp 0
cinp outp 0 1p
vsensen sensen 0 dc {converter_v} ac 0
rsensen sensen metern 200
vmetern metern outn 0
cinn outn 0 1p

* dc paths of the hold state, open in track
vkeepa keepa 0 0
vkeepb keepb 0 0
vkeepp keepp 0 0
vkeepn keepn 0 0
rkeepa xcore.va keepa 1g
rkeepb xcore.vb keepb 1g
rkeepp dip keepp 1g
rkeepn din keepn 1g

* differential drives, each switched on by the control
iacip 0 inp dc 0 ac 0
iacin 0 inn dc 0 ac 0 180
* a dc differential input of v(sweep) ua, for the track state across full scale
vsweep sweep 0 0
gsweepp 0 inp sweep 0 0.5u
gsweepn inn 0 sweep 0 0.5u
iacp 0 xcore.va dc 0 ac 0
iacn 0 xcore.vb dc 0 ac 0 180

.control
echo "the model's parameters of this bench come from static states with the switch gates held by the bench"
set wr_singlescale
set wr_vecnames
let two_pi = 2*3.141592653589793

* track state
op
let supply = v(vdd)
set supply = "$&supply"
alter vkeepa dc = v(xcore.va)
alter vkeepb dc = v(xcore.vb)
alter vkeepp dc = v(dip)
alter vkeepn dc = v(din)
alter vservokeep dc = v(error)
let xcm = (v(xcore.xf) + v(xcore.xr))/2
echo "track state, x common mode $&xcm, vcs $&v(xcore.vcs)"

alter iacip acmag = 0.5
alter iacin acmag = 0.5
ac lin 1 1k 1k
let gm_loop = 1/real(v(xcore.va) - v(xcore.vb))
let pin_track = real(v(inp) - v(inn))
let x_track = real(v(xcore.xf) - v(xcore.xr))
echo "gm_loop_s $&gm_loop" > model_blocks.txt
echo "pin_track_v_per_a $&pin_track" >> model_blocks.txt
echo "x_track_v_per_a $&x_track" >> model_blocks.txt
ac dec 20 100k 1g
let loop_re = real(v(xcore.d3r) - v(xcore.d3f))
let loop_im = imag(v(xcore.d3r) - v(xcore.d3f))
wrdata model_loop.dat loop_re loop_im
alter iacip acmag = 0
alter iacin acmag = 0

alter vfetest acmag = 1
ac lin 1 1k 1k
let r_frontend = -1/real(i(vfetest))
echo "r_frontend_ohm $&r_frontend" >> model_blocks.txt
alter vfetest acmag = 0

alter vps acmag = 1
ac lin 1 1meg 1meg
let c_on = abs(imag(i(vps)))/(two_pi*1meg)
echo "c_phi_s_track_f $&c_on" >> model_blocks.txt
alter vps acmag = 0

* hold state
alter vservoon dc = 0
alter vaz dc = 0
alter vps dc = 0
alter vpt dc = 0
alter vph dc = $supply
alter vpd dc = $supply
op
echo "hold state, va $&v(xcore.va), x $&v(xcore.xf), outp $&v(outp)"
let sense_dc = v(sensep)
set sense_dc = "$&sense_dc"

* x's move from track to the read couples through the wiring onto dip and din, where dcfa does
* not attenuate it: the amplifier holds dip - din, so va - vb takes that charge over c1. both
* converters move x in opposite directions at a frequency where the amplifier holds dip - din
alter vsensep acmag = 0.5
alter vsensen acmag = 0.5
alter vsensen acphase = 180
ac lin 1 10k 10k
let x_coupling = real((v(xcore.va) - v(xcore.vb))/(v(xcore.xf) - v(xcore.xr)))
echo "x_coupling $&x_coupling" >> model_blocks.txt
alter vsensep acmag = 0
alter vsensen acmag = 0

alter iacp acmag = 1
alter iacn acmag = 1
ac lin 1 1k 1k
let x_read = real(v(xcore.xf) - v(xcore.xr))/real(i(vmeterp) - i(vmetern))
echo "x_read_v_per_a $&x_read" >> model_blocks.txt
ac dec 10 10k 100meg
let v_re = real(v(xcore.va) - v(xcore.vb))
let v_im = imag(v(xcore.va) - v(xcore.vb))
let d_re = real(v(dip) - v(din))
let d_im = imag(v(dip) - v(din))
let o_re = real(v(dop) - v(don))
let o_im = imag(v(dop) - v(don))
wrdata model_dcfa.dat v_re v_im d_re d_im o_re o_im
alter iacp acmag = 0
alter iacn acmag = 0

* static resistance at x, from two operating points with both converters moved together by
* 50 mv in opposite directions, so that what one side does to the other is in the figure.
* va, vb, dip and din keep their track values through the bench resistors, as the held charge
* keeps them; at 1 hz to 1 mhz the same drive reads about -20 mohm at tt, because x's wiring
* couples to va and vb and the dcfa loop, and that path is not taken as a resistance
* each operating point is a plot of its own, so the figures pass between them as variables
let sense_up = $sense_dc + 0.025
let sense_down = $sense_dc - 0.025
set sense_up = "$&sense_up"
set sense_down = "$&sense_down"
alter vsensep dc = $sense_up
alter vsensen dc = $sense_down
op
let x_up = v(xcore.xf) - v(xcore.xr)
let i_up = i(vmeterp) - i(vmetern)
set x_up = "$&x_up"
set i_up = "$&i_up"
alter vsensep dc = $sense_down
alter vsensen dc = $sense_up
op
let r_x = ($x_up - (v(xcore.xf) - v(xcore.xr)))/($i_up - (i(vmeterp) - i(vmetern)))
echo "r_x_ohm $&r_x" >> model_blocks.txt
alter vsensep dc = $sense_dc
alter vsensen dc = $sense_dc
op

alter vps acmag = 1
ac lin 1 1meg 1meg
let c_off = abs(imag(i(vps)))/(two_pi*1meg)
echo "c_phi_s_hold_f $&c_off" >> model_blocks.txt
alter vps acmag = 0

* static transfer: at each of the pedestal's 17 levels the track state's operating point, with
* the pins' differential voltage and x, then the hold state's with va, vb, dip and din kept at
* their track values. it holds the front end's loss and the currents that x's move from track
* to hold takes, both sides at full size, but no charge of a switch and no settling. two more
* hold states with va - vb moved by 1 mv about its track value give the held current's
* transconductance at that level
* the held error is 1e-5 of the held current, so the newton tolerance is tightened here, at the
* end of the deck, and the keeping resistors are lowered in hold: a few fa of leakage on va
* across 1 gohm moved the straight line by about 10 ppm
option reltol=1e-6
echo "level_ua error_na pin_v x_swing_v gm_read_s" > model_static.txt
unset appendwrite
foreach level -200 -175 -150 -125 -100 -75 -50 -25 0 25 50 75 100 125 150 175 200
  alter vsweep dc = $level
  alter vservoon dc = 1
  alter vaz dc = $supply
  alter vps dc = $supply
  alter vpt dc = $supply
  alter vph dc = 0
  alter vpd dc = 0
  alter rkeepa = 1g
  alter rkeepb = 1g
  alter rkeepp = 1g
  alter rkeepn = 1g
  op
  let pin_v = v(inp) - v(inn)
  let x_track = v(xcore.xf) - v(xcore.xr)
  set pin_v = "$&pin_v"
  set x_track = "$&x_track"
  alter vkeepa dc = v(xcore.va)
  alter vkeepb dc = v(xcore.vb)
  alter vkeepp dc = v(dip)
  alter vkeepn dc = v(din)
  alter vservokeep dc = v(error)
* what phi_t's excursion moves here before s4 opens stays on c1. the grid is linear from
* one step, so the model can sum it against the excursion's spectrum. up to 2 ghz the term
* moved by at most 0.2 ppm at the four corners
  alter vpt acmag = 1
  ac lin 200 5meg 1g
  let kick_re = real(v(xcore.va) - v(xcore.vb) - v(dip) + v(din))
  let kick_im = imag(v(xcore.va) - v(xcore.vb) - v(dip) + v(din))
  wrdata model_kick.dat kick_re kick_im
  set appendwrite
  alter vpt acmag = 0
  alter vservoon dc = 0
  alter vaz dc = 0
  alter vps dc = 0
  alter vpt dc = 0
  alter vph dc = $supply
  alter vpd dc = $supply
  alter rkeepa = 1k
  alter rkeepb = 1k
  alter rkeepp = 1k
  alter rkeepn = 1k
  op
  let error_na = (i(vmeterp) - i(vmetern))*1e9 - 1e3*($level)
  let x_swing = v(xcore.xf) - v(xcore.xr) - $x_track
  set error_na = "$&error_na"
  set x_swing = "$&x_swing"
  alter vkeepa dc = v(keepa) + 0.25e-3
  alter vkeepb dc = v(keepb) - 0.25e-3
  op
  let up_na = (i(vmeterp) - i(vmetern))*1e9 - 1e3*($level)
  set up_na = "$&up_na"
  alter vkeepa dc = v(keepa) - 0.5e-3
  alter vkeepb dc = v(keepb) + 0.5e-3
  op
  let gm_read = ($up_na - ((i(vmeterp) - i(vmetern))*1e9 - 1e3*($level)))*1e-6
  echo "$level $error_na $pin_v $x_swing $&gm_read" >> model_static.txt
end
.endc

.end
