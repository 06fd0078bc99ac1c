# Design failures

Each entry is a failure met while the first whole circuit was brought up, with its cause and the fix that stands in the design.

## Bias with a zero-current state

The first bias block never started when the whole core was simulated. Every node of its PMOS master sat near VDD and every sink near 0 V. The master's sink was cascoded by a gate (nnc) that was itself fed from the PMOS master, so the zero-current state was a valid operating point. The master sink (xnm0) now has no cascode and takes its current from the reference alone.

## Copier latched high in reset

With the dump node driven by an NMOS source follower, the operating point of the reset state landed with both X nodes at the supply. In that state VA and VB are high, the tail P3 has no headroom, N1 carries nothing and both J sources push 320 uA into vdump, which a follower biased at 50 uA cannot sink. The dump follower is now a PMOS source follower (xsf, 100/0.5) that sinks without limit, biased at 50 uA by PMOS sources, and the dump switches are 8 um wide. Reset also keeps S5 open, so the common mode of X is set by vdump alone and the buffer's source does not close a positive loop through vcsref.

## Common-mode error of the held outputs

The first copier used 20/1 and 40/1 devices for N3 and N1. The held outputs then carried -3.6 uA of common mode each, because N1 sits at about 0.5 V of drain voltage against the 1 V of the N3 diodes and the mirror ratio fell 3% short of k = 2. N1 and N3 are now 2 um long. With the later regulated cascodes the common-mode error of the held outputs is -0.1 to -0.5 uA at tt (function bench, schematic).

## Pedestal spread above its limit

The pedestal spread is set by a gain error of the held current. The X nodes move by about 0.14 V per side between track and hold at full scale, and in track the input pins follow X into the front end's 10 Mohm. Four attempts are recorded, each with the schematic and its estimated wire loads.

| Attempt | Change | Figure |
|---|---|---|
| 1 | P2 and N2 80/0.5, 4.5 Mohm of output resistance for both sides at tt | held error -0.158 uA at +180 uA (function bench, tt), about 0.35 uA of spread |
| 2 | P2 and N2 80/2, 12.8 Mohm | -0.114 uA at +180 uA, spread 0.254 uA at tt (pedestal bench) |
| 3 | regulated N cascodes (xnaf, xnar), 290 Mohm at tt | -0.093 uA at +180 uA, spread 0.206 uA at tt |
| 4 | S3 8 um wide, so the pin follows X more closely | spread 0.195 uA at tt and 0.098 uA at ff_cold, but 0.40 uA at ss_hot and 0.29 uA at ss_cold |

Scratch runs at tt showed that the front end's 10 Mohm gives -0.028 uA of the error at +180 uA, and that halving S1 leaves it unchanged, so the charge of S1 is not the cause. The rest (-0.065 uA at +180 uA at tt) is not yet found, and it grows at the slow corners. The row stays unmet in `signoff/pending`.

## Frozen noise above its budget

With 1.2 pF hold capacitors the dynamic range was 60.5 dB at ss_hot (noise bench, schematic, estimate), against 62 dB. The copier, buffer and S1 froze 121 nA at sampling at tt against a budget of 45 nA, and the amplifier 62 nA against 35 nA. CA and CB are now 3 pF. The copier's bandwidth falls with the added capacitance, and C1 and C3 couple less of the amplifier's noise into VA, so the estimate at ss_hot is 62.9 dB (scratch signoff sim of the noise bench). The step still settled to 2e-5 uA at ss_hot, and the sample loop's phase margin at ss_hot is 54 degrees (scratch signoff sim of the step and loop_sample benches). VA now carries about 5 pF, more than the 3.6 pF that the budget allowed, because the loop's transconductance is higher than the budget assumed, so its time constant stays under 10 ns.

## Operating point of the noise bench

The noise bench first measured the loop transconductance from two operating points with +-1 uA of input. ngspice found those points only through its transient fallback, which leaves the result on its capacitors, and the transconductance at tt came out at 1.08 mS with one set of capacitors and 2.09 mS with another. The bench now gives .nodeset values of the track state and uses +-20 uA. At tt the operating points then converge directly and give 1.09 mS. At ss_hot the fallback is still used, which signoff notes.

## Transient stalled on the kit's antenna diode

A transient with a 0.78 um dantenna on the front-end pin never finished: 50 ns of simulated time did not complete in 100 s, while the same deck without the diode ran in 1.3 s. The stall also appeared with a 5 um diode at ss_hot. The bench clamps are now 10 x 10 um dantenna and dpantenna diodes, which ran at all four corners in the clocked benches, where the pins pass the region quickly. In the start-up bench the pins rest near 0.1 V of reverse bias during the 5 us supply ramp, and the runs at tt and ss_hot still stall. Scratch runs traced the stall to the darea diode of the dantenna subcircuit, at any size from 0.78 to 30 um and with every solver option tried (gear or trapezoidal, reltol, gmin, rshunt, itl4, trtol). The start-up row stays pending for those two corners, and its bench now times out after 10 minutes.

## Operating point of the whole circuit

ngspice could not find the operating point of the whole circuit with the supply up, even with the reset state applied, because gmin and source stepping fail on the bias and copier together. The clocked benches therefore ramp the supply and the front-end currents from 0 in 200 ns, so the analysis starts from the unpowered state and the reset holds the circuit in track until rst_n is released at 1125 ns.

## Rows judged at every corner could not run

The first whole run gave no value for any row judged at every corner, because the blocks had only a netlist key and signoff asked for their schematics as well. Each block now names its source files as its schematic beside the netlist with wire loads, which is still the one simulated.

## Capacitor top plates left open

The first capacitor array at 10 um columns extracted with both halves of Ccm unconnected, and LVS reported two cap_cmim top plates on nets of their own. The cmim PCell insets its TopMetal1 from the MIM edge by an amount that grows with the plate size (0.545 um on a 10 x 66.6 um plate, 0.16 um on the smaller ones), and the TopMetal1 tab from the channel stopped 0.5 um above the MIM edge. Each tab now runs 1.5 um over the plate.

## TopMetal1 tab beside a MIM edge

A TopMetal1 tab dropped into the 2 um gap between two columns of the same top plate faced both MIM edges at 0.18 um, and the kit's deck flagged MIM.e (TopMetal1 space to MIM, 0.6 um). A tab between two columns is now 5 um wide, so its edges lie over the plates.

## Wide-plate spacing not seen by the own rule script

The first rule script checked the space between each metal and its wide part with shielding on. Where both neighbours are wide, as between two MIM bottom plates, the coincident edges of the metal and of its wide copy shielded each other, and plates 0.4 um apart passed M5.f. Shielding is now off, and a test with two wide plates at 0.4 and 0.6 um covers it.

## Front end without the antenna diodes

The start-up stall was removed by taking the kit's diodes out of the bench's front end. Its current source now models the compliance of a real output stage: the current folds back smoothly (a tanh over 50 mV) once the pin passes 0.3 V beyond either supply, so the pin stays inside the rails without a junction model. The start-up bench then ran at all four corners (signoff sim of the startup bench, schematic): 0.175 uA at tt, 1.17 uA at ss_hot, 0.58 uA at ss_cold and 0.69 uA at ff_cold, with the pins between -0.42 V and 2.63 V. In normal operation the fold-back is exactly 1, and the held values of the function bench at tt moved by at most 0.0008 uA.

## Amplifier common-mode loop under its margin

The first run of the loop_dcfa_cm bench (10 fC of common-mode charge into dop and don 50 ns into a hold, schematic) showed the outputs' common mode ringing back with about 21% undershoot at tt. The second-order fit gives 46.4 degrees at tt, 49.4 at ss_hot, 47.9 at ss_cold and 42.7 at ff_cold, against the 50 degrees of the specification. The differential hold loop of the same amplifier is nearly first order (84 degrees or more at every corner). A small-signal run of the amplifier alone, with its common-mode loop broken at the gates of the sense pairs and each output loaded by 0.7 pF (a scratch ac analysis, not committed), gave the same 44 degrees at tt and placed the second pole at the sense pairs' common sources and at vcmfb, both near the 20 MHz crossover. The sense tails (xmc1, xmc2) now carry 20 uA instead of 5 uA and the vcmfb diode (xmc7, with xmc8) is four times wider, so the sinks mirror it at 0.88 instead of 3.5 and carry the same current. The crossover falls to 13 MHz while both poles move up, and loop_dcfa_cm reads 74.0 degrees at tt, 75.8 at ss_hot, 74.8 at ss_cold and 71.2 at ff_cold (signoff sim, extracted core). The supply current grows by 30 uA.

## Phase margin of the sample loop read at the pins

The loop_sample bench first fitted its second-order step to the input pins. The pins sit ahead of the pole of S1 against VA, so their response carries that pole as a zero, and at ss_hot it overshot by 9% and then settled slowly. The fit read 52.9 degrees, while the loop gain by double injection between X and S1 (loop_probe bench, static track state, schematic) gave 65.9 degrees. The closed-loop response of the static state, taken from an AC run, matched the clocked transient within 1%, so the difference lay in the fit and not in the state. The bench now fits the response at VA and VB, behind the pole, and reads 67.1 degrees at ss_hot.

## Pedestal term that was the read window

The term that the pedestal attempts above could not find was the opening of S2. The gain_terms bench splits the held error at -200 and +200 uA into the front end's 10 Mohm, the change of the P2 and N2 currents between track and read, the change of VA - VB that DCFA leaves, and the rest. Its first run (wire loads, ss_hot, read window ending at the 50% fall of phi_h) gave -0.410 uA between the two ends, of which -0.331 uA was the read window itself: the ammeter mean over the window ending at the 50% fall of phi_h minus the mean over the window ending where phi_h leaves 90%. S2 starts to open at about 87% of phi_h's fall on the side that sources current, X must then move to push the current through its rising resistance, and the current collapses within the last 0.4 ns of the window. The front end gave -0.069 uA, the P side -0.003 uA, the N side -0.002 uA and DCFA -0.002 uA. The static resistance at X in hold (x_resistance bench, schematic) is at least 90 Mohm on the P side and 92 Mohm on the N side at ss_hot, and 289 and 212 Mohm at tt.

Scratch runs of the core alone could not remove the window term. With S2 4 um or 16 um wide instead of 8 um it stayed at -0.16 uA per end at ss_hot, and a phi_h pull-down four times wider cut it only to -0.055 uA, while the front end alone gives about -0.035 uA per end. The read window of the measurement now ends where phi_h leaves 90% of the supply.

A further attempt to shrink the front-end term made S3 16 um wide. It cut the front-end term from -0.070 to -0.058 uA at ss_hot (gain_terms, schematic), but the sample loop's fit fell from 54.5 to 45.4 degrees at ss_hot (loop_sample with the fit at the pins, wire loads), because the drop across S3 had been a stabilising zero with the pin's 2 pF. S3 stays 8 um wide.

With the 90% window and the DCFA capacitors of the next section, the pedestal spread on the schematic is 0.053 uA at tt, 0.074 uA at ss_hot, 0.048 uA at ss_cold and 0.038 uA at ff_cold (signoff sim of the pedestal bench, --schematic). The split at ss_hot is -0.070 uA front end, -0.003 P side, -0.005 N side, -0.0002 DCFA and 0.002 rest (gain_terms, --schematic).

## Noise estimate taken in a latched state

The noise bench's track operating point at ss_hot came out of ngspice's transient fallback with X at 2.97 V and VCS at 2.98 V, a latched copier whose X had risen above the gate of S3, which cut the bench servo off from X. The 62.9 dB of the first whole run came from that state. The servo now draws its current from the X nodes directly and senses VCS against vcsref, as the CMFB does in track. It has no filter, because it senses and drives the common mode only and leaves the differential noise alone. The loop transconductance comes from an AC run of the track state at 1 kHz instead of two operating points at +-20 uA, and the .nodeset values of tt are gone. The operating points then converge without the fallback at all four corners. The static track state at ss_hot has X at 1.2890 V, VCS at 2.1818 V and the P1 gates at 1.9794 V (noise bench, --schematic), against 1.2876, 2.1803 and 1.9809 V at the end of a track at zero input in the clocked circuit (gain_terms bench, --schematic).

## Frozen noise with the charge that stays on VA

The track .noise first integrated v(va,vb). In hold the amplifier returns dip and din to their auto-zero level, so what stays on VA is v(va,vb) - (1 + Cp/C1)*v(dip,din) at the opening of S4, which the bench now forms with noiseless controlled sources, with 1 + Cp/C1 from an AC run of the hold state. In the live state at ss_hot the corrected estimate of the 3 pF design was 59.3 dB (s4 78 nA, amplifier 88 nA and copier 91 nA frozen). S4 and the amplifier are frozen through the charge on dip and don, which falls with C1 and C3, so the capacitance of VA was moved from CA into C1 and C3 at about the same total, because the delay of the sample loop, and with it the third harmonic of the held sine, grows with that total. Attempts 1 to 7 are scratch runs of the noise and thd benches at ss_hot on the netlists with wire loads, before the core was drawn; attempts 8 and 9 are signoff sim runs on the extracted core. The noise figures are estimates from .noise.

| Attempt | C1 and C2, C3 and C4, CA and CB (pF) | Noise | Other figures |
|---|---|---|---|
| 1 | 0.8, 0.8, 3.0 (first design) | 59.3 dB, 154 nA | THD -66.69 dBc |
| 2 | 1.6, 1.6, 1.8 | 62.0 dB | |
| 3 | 2.4, 2.4, 1.0 | 63.4 dB | THD -65.32 dBc, step error 0.0076 uA |
| 4 | 2.4, 2.4, 1.0, amplifier currents doubled | | THD -65.27 dBc |
| 5 | 2.3, 2.3, 0.1 | 63.2 dB | THD -66.60 dBc, sample loop 68.9 deg |
| 6 | 2.2, 2.2, 0.1 | 63.0 dB | THD -66.87 dBc |
| 7 | 2.2, 2.2, 0.1, P4 100/1 | 62.6 dB | THD -66.93 dBc |
| 8 | 2.15, 2.15, 0.2 (CA of 0.1 pF broke TopMetal1 width in the drawn array) | 62.9 dB extracted | THD -66.85 dBc, DCFA hold loop 63.4 deg extracted |
| 9 | 2.8, 0.9, 0.8 | 63.1 dB extracted | THD -67.12 dBc, DCFA hold loop 74.9 deg, extracted |

Doubling the amplifier's currents did not help the harmonic, which is the third and comes from the delay of the sample loop, not from the amplifier's slewing. With CA small, the hold loop's feedback from don through C3 and C1 back to dip approaches unity, and its phase margin fell from 84.8 to 63.4 degrees at ss_hot (attempt 8). It grows as C3 shrinks and CA grows, while the noise depends mostly on C1, so attempt 9 splits them. Output capacitors of 1 pF on dop and don gave the hold loop 78.5 degrees as well, but they slowed the auto-zero so much that the sample loop's step became a slow doublet, and they were not kept.

## Regulated cascodes short of headroom at ss_cold

The headroom bench (schematic, 17 levels in track and in hold) found N2f and N2r 97.8 mV above their Vdsat at ss_cold and 107 mV at ss_hot, against 100 mV, while N1 kept 494 mV at ss_cold. The boost transistors NA set the drain of N1 at their own Vgs, so they were made 40/1 instead of 20/1 at the same 10 uA. N2 then keeps 134.8 mV at ss_cold and 155.9 mV at ss_hot, N1 458 and 301 mV, and the pedestal spread at ss_hot moved from 0.074 to 0.073 uA (pedestal bench, --schematic, --samples 0).

## Planted clock fault that the function row did not see

The first planted circuit fault swapped the taps of phi_s and phi_t in the clock generator, so S3 opened before S1. The function bench at tt held every level within 0.60 uA of its input against 4 uA, because S4 has already opened then and DCFA freezes VA - VB from that instant on, while the copier keeps the current that it had. The fault was not a slip that the row could see. The planted fault now gives the auto-zero and input phases each other's taps, so S3 opens first and S4 last, and the copier samples with no input current. The function figure at tt is then 83.4 uA against 0.555 uA without the fault (signoff sim of the function bench on each netlist).

## Second-order fit of a sample loop that is no longer second order

After the DCFA capacitors were split (C1 2.8 pF, CA 0.8 pF), the loop_sample bench's fit at VA and VB read 89.8 degrees at ss_hot on the extracted core, while the double injection between X and S1 (loop_probe, schematic) gave 80.3 degrees. The response of VA - VB to the 2 uA step rose to two thirds of its step within 7 ns and crept to the rest over 25 ns with 1.7% overshoot, a shape that a second-order model does not have. The fit had two minima, and with its start moved from 2 to 4, 6, 8 and 10 ns it read 89.9, 66.6, 64.8, 65.3 and 66.3 degrees at ss_hot. A conversion of the VA response by L = H/(1 - H) gave 91.2 degrees, because VA leads the loop's own current by the lag of the buffer and the mirror. The bench now reads the gates of the memory pair (d3r - d3f), which carry the loop's current, takes the closed-loop gain H as the transform of that response over the transform of the input step, and reads the margin from H/(1 - H): 82.8 degrees at tt and 79.3 at ss_hot on the extracted core, 83.7 and 79.5 on the schematic, against 81.6 and 80.3 from the probe, with the crossovers within 1 MHz of the probe's.

## Copier's common-mode loop after the DCFA capacitors were split

The first whole CI run with the split DCFA capacitors and the drawn core failed pm_copier_cm: 47.8 degrees at tt, 52.1 at ss_hot, 48.9 at ss_cold and 44.0 at ff_cold (fit at the pins, extracted core), where the first whole circuit had 69 to 72. In common mode the amplifier holds dip and dop only slowly, so VA's common mode carries CA alone at the loop's crossover. CA had shrunk from 3 pF to 0.8 pF, and the crossover rose to 34 to 40 MHz, where the pole of S5 against Ccm in series with the J gates costs phase. The P1 gates (pg), which carry the loop's own current in common mode while the memory gates stay within 0.2 mV, gave 55.1 degrees at tt and 54.4 at ff_cold by the closed-loop method of loop_sample, so the fit at the pins read about 8 degrees low, as it had for the differential loop. Scratch runs of loop_copier_cm at tt and ff_cold on the extracted core:

| Attempt | Ccm, S5 | Fit at the pins (deg) | From pg (deg) |
|---|---|---|---|
| 1 | 2.0 pF, 4 um | 47.8, 44.0 | 55.1, 54.4 |
| 2 | 1.0 pF, 4 um | 62.8, 62.3 | 64.7, 65.2 |
| 3 | 2.0 pF, 12 um | 59.0, 56.8 | 61.2, 61.3 |
| 4 | 1.0 pF, 12 um | 69.9, 70.4 | 69.8, 70.8 |

Attempt 4 was kept. It reads 70.1 degrees at ss_hot and 68.2 at ss_cold, and at tt and ss_hot the function figure moved from 1.27 and 2.48 uA to 1.05 and 2.26 uA and the pedestal spread from 0.031 and 0.047 uA to 0.031 and 0.044 uA (signoff sim, extracted core, --samples 0). With Ccm about equal to the gate load, the P1 gates follow 0.62 to 0.67 of a step of VCS instead of 0.75 to 0.79 (make review-cmfb, extracted core).

## Supply step scored against the level before it

The first post script of the supply step asked the held values to return within 0.1 uA of their level before the step, and failed at tt and ss_hot. The output common mode moves by 1.4 to 2.1 uA/V of supply and keeps that shift while the supply stays 100 mV higher, so it never returns to the old level. The script now counts the samples until the values settle at their new level and prints the shift in uA/V beside it.

## Behavioural model short of the transistors' gain error

The model's pedestal slope was about half the transistors' at tt, ss_hot and ss_cold and a tenth of it at ff_cold, although model_agreement was met at every corner, because that row removes both curves' offsets and a model without a pedestal scores at most the transistors' spread. The model bench now prints model.gain_ratio, the model's straight-line gain error over the transistors', judged by the row model_gain_ratio (0.75 to 1.25 at every corner). No parameter is fitted to the transistors' pedestal. Attempts, each a `signoff sim` of the model bench at one corner with every leaf drawn and extracted:

| Attempt | Change | gain_ratio at tt, ss_hot, ss_cold, ff_cold |
|---|---|---|
| 1 | r_x from both converters moved together in opposite directions, at 1 kHz | 0.24 at tt: r_x reads -20 Mohm, so the x term is +70 ppm |
| 2 | r_x from two operating points, both converters moved by 25 mV in opposite directions | 0.86, 0.61, 1.18, 1.21; after vbp was made stiffer (cm_rejection, attempt 3) 1.12, 0.79, 1.41, 1.42 |
| 3 | the block bench's static transfer at the pedestal's 17 levels: the front end's term from the straight line of the pins' voltage, and the copier's own track-to-hold error in place of the x term | 0.89, 0.77, 1.10, 1.00 |

Attempt 3 stands. With the front end's resistance at 1 Gohm (`signoff sim` of the pedestal bench, `--at frontend_r=1g`, tt, before the vbp change) the transistors' slope was +3.9 ppm, so the front end's 10 Mohm gave nearly all of it. The small-signal resistance at x reads +245 Mohm from two operating points and about -20 Mohm from 1 Hz to 1 MHz at tt, also with x driven directly and S2 open, because x's wiring couples to VA and VB (5.8 and 7.0 fF crossed, against 2.2 and 0.5 fF) and acts through the DCFA loop; the transistors' transient does not show that term, which is not understood, and the model does not use it. The make target `model-frontend` runs the model and the transistors with the front end at 1 Mohm: -1223 ppm against -1235 ppm at tt, a ratio of 0.99.

## Phases overlap when rst_n is asserted in hold

Asserting rst_n while a hold runs forces the taps high at the same moment as the track signal, so phi_t rises about 17 ps before phi_h falls at tt and S3 and S2 conduct together for that time (`make logic-edges`, schematic with wire loads). The sample of that hold is dropped in any case. The datasheet tells the converter to ignore that period, and the logic is unchanged.

## Dump that only sank

At -40 uA of common mode per side vdump and the pins fell to -0.28 V in hold at tt, because vdump was fed by five 10 uA sources and its PMOS follower only sinks. The dump is now a push-pull pair of followers: an NMOS follower (40/0.5) from VDD with its replica at 10 uA sources the pins, the PMOS follower sinks them, and each replica's 10 uA ends in the x reference. On the cm_rejection bench (whole circuit, every leaf extracted) the pins stay within 0.46 to 2.04 V and vdump within 1.14 to 1.32 V at tt, and 0.29 to 2.38 V and 1.20 to 1.42 V at ss_hot.

## Input common mode coupled onto dip only

On the first drawn core +40 uA of common mode per side gave +0.48 uA of differential held error at zero differential input and tt, where the schematic gave nil. Ccm sat in one column beside C1, so cmt coupled 12.4 fF to dip and 0.06 fF to din, and pg 4.7 and 0.14 fF, and charge on dip or din is not attenuated by DCFA. The capacitor array's right half is now its left half mirrored with f and r exchanged, Ccm is split into a column at each end, and the channel under the array holds its tracks in the order pg, cmt, vss, dop, va, dip, din, vb, don, so that the common-mode nets lie beyond vss. cmt now couples 0.31 and 0.28 fF to dip and din and pg 2.53 and 2.30 fF (`make coupling`), and the change at zero differential input is 0.0054 uA at tt.

## Held error that moved with the differential level times the common mode

After the array was mirrored, cm_rejection still read 0.055 uA at tt and 0.110 uA at ss_hot (the latter with the blocks around the core still schematics), almost all of it at +-180 uA differential, with opposite signs at +40 and -40 uA of common mode. The held differential current was still settling in the read window: at -180 uA and -40 uA of common mode at tt it read 203, 84 and 71 nA of error at 120, 200 and 230 ns after the sample. Between S3 opening and S2 closing X floats for about 10 ns with the input's current, up to 2.8 V on one side and down to 0.12 V on the other at ss_hot. The swing kicked vbp, the P2 cascodes' gate, by up to +0.38 V, and vbp, fed by a 0.6/2 um diode at 10 uA, recovered with a time constant of about 40 ns. vbp is also the cascode gate of the tail replica, so vbtail and with it the buffer's tail and the common mode of the N1 gates moved by tens of uV at the read, and the two N1 devices, at J - 90 and J + 90 uA, turned that into a differential error. The kick depends on the common mode, hence the product. Attempts, `signoff sim` of the cm_rejection bench with every leaf drawn and extracted:

| Attempt | Change | tt (uA) | ss_hot (uA) |
|---|---|---|---|
| 1 | the array mirrored and the dump push-pull (above) | 0.055 | 0.110 (core extracted, other blocks schematic) |
| 2 | vbp fed with 40 uA through a 2.4/2 um diode, and 1 pF from vbp to VDD | 0.024 | 0.080 |
| 3 | vbp fed with 80 uA through a 4.8/2 um diode, with the 1 pF | 0.011 | 0.033 |

Attempt 3 stands.

## Kick benches cut off before the hold ended

With the clock generator drawn and extracted, phi_az rises again at about 3073 ns at ss_hot, after the 3050 ns at which loop_dcfa and loop_dcfa_cm stopped, so their post scripts found no end of the hold and amp_dcfa_margin gave no value at ss_hot in the first whole CI run. With the record run to 3150 ns, the common-mode fit at ss_hot then took in the track's switching between phi_h's fall and phi_az's rise and failed on its residual (17.9% of the kick). The benches now write phi_h, and the fit ends 5 ns before phi_h falls, where S2 opens; a test puts a jump after phi_h's fall and fails on a window that runs to phi_az's rise. After the change loop_dcfa reads 71.1 and 71.0 degrees at tt and ss_hot and loop_dcfa_cm 68.9 and 66.8 degrees (`signoff sim`, every leaf extracted).

## Clock gaps that grew with the drawn delay taps

With the clock generator drawn and extracted, the gaps between its phases are 2.5 to 4 times those of its schematic with the estimated wires: phi_az to phi_s 14.5 ns against 5.1 ns at tt, phi_t to phi_h 11.9 ns against 2.8 ns, and phi_h rises 37 ns into hold at tt and 54 ns at ss_hot (`make review-gaps`, the extracted clock generator with the core's switches as loads). Cause: each delay tap is a long-channel inverter (0.3/5 um NMOS) whose delay is set by its load, and the drawn block's wiring gives the slow stages' inner nodes 17 to 33 fF, where the estimated wires (`cells/clkgen.wires`) gave them none, and the tap outputs 16 to 41 fF against 10 fF. The order of the phases holds at every corner and every row is met with these gaps, but X floats for the longer phi_t to phi_h gap and the hold loses up to 54 ns before the read window. Not fixed yet: the taps' channels are to be shortened, or their wiring drawn shorter, so that the drawn gaps return to the schematic's; the datasheet gives the drawn gaps.

## Time step that collapses at d3r

With ngspice's chgtol raised from 1e-14 C, some runs stop on too small a time step with d3r, the buffer's diode node that drives the gate of N1f, named as the trouble node. With 1e-13 C the release analysis at ff_cold (`make review-release`, release 1001 ns) stopped at 2022.6 ns, and with 5e-14 C a whole CI run lost one run each of pedestal_mismatch (tt, seed 14, at 1272.8 ns), thd (ff_cold, at 25759.8 ns) and cm_rejection (tt, at 4772.8 ns). The tt failures fall 22.8 ns after the clk2x edge that starts a hold, between phi_s and phi_t falling, with d3r at 0.95 V and moving smoothly in the record up to the stop. The same decks ran with 1e-14 C, and the release analysis ran with 3e-14 and 5e-14 C and with 1e-13 C without uic. Raising itl4 to 100 did not help, so the step is refused by its truncation error, not by Newton's iterations. Cause not found; a charge of the PSP model that is not smooth at that bias would behave so. The CI run at 1e-13 C ran every row at every corner and every fault to the end, and ngspice repeats a run exactly, so that state stands; chgtol is 1e-13 C for the CI time (Run times), and the release analysis at ff_cold was run with the default chgtol. A deck that stops fails its row, so a change that trips this shows in CI.

## X coupled onto dip after the capacitor array was redrawn common-centroid

C1 and C2, C3 and C4, and CA and CB now fill a row each in the order ABBA BAAB, so that each pair's centroids meet in both axes, and the bottom plates of the upper rows reach the channel by Metal3 lines up the gaps between the columns, mirrored about the axis. On the first such drawing the extracted totals were 97.98 fF on dip against 93.10 fF on din and 79.88 against 70.89 fF on dop and don (`make coupling`). The columns of dop and don had been placed about the mean of all their loads, so dop ran beside the columns of d3f, d3r and xf and don beside none, and only dop's channel track had a vss track beside it. dip, din, dop and don now leave as one bundle of columns about S4A and S4B, with a vss column at each side, a free pitch between the amplifier's outputs and inputs (side by side, dip and dop coupled 13.2 fF) and no other column within three pitches, and a second vss track runs over don.

With the totals balanced, cm_rejection read 0.1045 uA at tt, against 0.011 uA before. A scratch copy of the deck that saved dip, din, VA, VB, xf and xr showed the held error at zero differential input at -0.034, -0.095 and -0.138 uA for -40, 0 and +40 uA of common mode, and VA - VB at the read at -0.031, -0.088 and -0.127 mV. In hold the amplifier keeps dip equal to din, so charge that lands on either shows up in VA - VB. The X nodes move between the sampling instant and the read by an amount that depends on the common mode (up to 2.7 V while X floats at -40 uA), and din's track in the switch band ran 8 um beside xr's, so xf and xr together coupled 1.75 fF to din and 0.12 fF to dip. With S4A and S4B moved to the middle of the switch band the error fell to 0.0197 uA. Scratch runs of that deck with some of the core's wiring capacitors removed found the rest: without the capacitors of dip and din to xf and xr (0.32 fF in all, 0.29 of it from xf to dip, where the drain strip of S1A faced the source strip of S4A) the error at zero differential input fell from 0.0197 to 0.0051 uA, while those to VA and VB, to the supplies, to dop and don and to pg, or from VA and VB to X, changed nothing. The unit cells put the source strip on the left, so the switch band was mirrored by device but not by contact. It is now a mirror segment, in which the units right of the middle take source and drain exchanged, and xf and xr couple 0.29 and 0.22 fF to dip and din.

| Attempt | Change | dip, din (fF) | dop, don (fF) | cm_rejection (uA) | Pedestal spread (uA) |
|---|---|---|---|---|---|
| 1 | array in rows, columns placed as before | 97.98, 93.10 | 79.88, 70.89 | not run | not run |
| 2 | shielded bundle of dip, din, dop and don, vss track over don | 101.86, 101.01 | 85.77, 85.75 | 0.1045 | 0.083 |
| 3 | S4A and S4B in the middle of the switch band | 99.02, 98.27 | 83.46, 82.88 | 0.0197 | 0.040 |
| 4 | switch band mirrored at its contacts | 99.10, 98.48 | 83.37, 82.94 | 0.0094 | 0.024 |

The totals come from `make coupling` on the extracted core. The figures are `signoff sim` of the cm_rejection and pedestal benches (`--samples 0`) at tt, with every leaf drawn and extracted. Attempt 4 stands.

## Input common mode through the mismatch of the J sources

With the 16 fixed mismatch seeds at tt (`signoff sim signoff/isocash.toml cm_rejection --corner tt --samples 16 -j 2`, every leaf extracted) the held differential error moves by up to 0.934 uA over -40 to +40 uA of input common mode per side (seed 5), and the median of the 15 seeds that ran is 0.204 uA, against 0.2 uA for cm_rejection_mismatch and 0.011 uA without mismatch. Seed 9 stopped on too small a time step at 4272.4 ns, 22.4 ns after the clk2x edge that starts a hold, with phi_s fallen, phi_t still high and every saved node smooth up to the stop. That is the event of "Time step that collapses at d3r", so the row has no figure on this design. At ss_hot without mismatch the row cm_rejection reads 0.032 uA.

The waveforms of a scratch copy of seed 5's run, with an ammeter in series with each J source, show the mechanism. In track the CMFB moves pg with the common mode, and S6 returns it to vbcm in hold, so each J source changes by about 40 uA between track and hold and the two changes differ by the sources' mismatch.

| Common mode | pg in track | VCS in track | P1f, track and hold (uA) | P1r, track and hold (uA) | Difference of the changes (uA) |
|---|---|---|---|---|---|
| +40 uA | +54 mV | +83 mV | 109.05, 146.30 | 110.63, 148.33 | +0.452 |
| -40 uA | -46 mV | -70 mV | 188.32, 146.11 | 190.82, 148.13 | -0.476 |

Seed 5 was run again with one mismatch term of the hv PMOS at a negligible sigma, in a copy of the kit's mismatch file, so that every other draw stays in place. The kit draws each device's channel length with 3 nm of sigma whatever its width, so this term moves a source's current by 3 nm over L and falls only with a longer channel. At 1 um its sigma is 0.42% of the current between the two sources, twice that of the threshold term. Seeds 1 and 7 without the length term read 0.113 and 0.105 uA, against 0.845 and 0.336 uA.

| Seed 5, scratch | cm_rejection (uA) |
|---|---|
| every term | 0.934 |
| without the length and width terms | 0.182 |
| without the threshold term | 0.790 |
| without the current-factor term | 0.889 |

Longer J sources were tried in scratch copies of the extracted runs at tt, with their sizes edited in the netlist and no new drawing, Ccm, S5, S6 and the refresh switch widened with the gate load, and the vbcm replica at the sources' length. Attempt 5 was drawn and extracted and run with `signoff sim` (tt with 16 seeds, ss_hot with `--samples 0`). Its extraction numbers the devices in another order, so its seeds fall on other devices than those of the scratch runs. Settling, loop margin and power were not run for the attempts, because each failed cm_rejection or gained too little first.

| Attempt | P1 | Ccm (pF) | S5, S6 and refresh (um) | tt, no mismatch (uA) | Seed 5 (uA) | Other |
|---|---|---|---|---|---|---|
| 0 | 80/1 | 1 | 12, 4, 4 | 0.011 | 0.934 | ss_hot 0.032 |
| 1 | 80/2 | 2 | 24, 8, 8 | 0.029 | 0.454 | |
| 2 | 80/3 | 3 | 36, 12, 12 | 0.068 | 0.314 | vbcm held ideal 0.071, vbp and vbtail held ideal 0.047 |
| 3 | 80/4 | 4.4 | 48, 16, 16 | 0.125 | 0.261 | |
| 4 | 160/2 | 4 | 48, 12, 12 | 0.028 | 0.467 | ss_hot 0.086, with vbcm held ideal 0.068 |
| 5 | 160/2, drawn | 4 | 48, 12, 12 | 0.040 | | 16 seeds: worst 0.498 (seed 10), median 0.105, seed 14 stopped on the time step at 3273.3 ns; ss_hot 0.110 |
| 6 | 120/6 | 10 | 100, 24, 24 | 121 | | vbp and vbtail held ideal; at zero common mode P1 carries 110 to 118 uA against 149 uA, and the held output common mode reaches +29 uA |

The copier's CMFB has no gain, so X's common mode moves by the input common mode over the J sources' transconductance times the divider of Ccm and the gate load. A longer source at the same width (attempts 1 to 3) moves X further, and the error without mismatch grows, most of it at -180 uA differential after the step from +40 to -40 uA of common mode. A longer source with the width to keep its transconductance (attempts 4 and 5) has four times the gate load, Ccm grows with it, and pg returns to vbcm more slowly in hold, because the replica of vbcm runs at 10 uA. The held output common mode then depends on the input common mode before it, -5.51 to -1.26 uA at tt and -6.54 to -1.85 uA at ss_hot against -1.33 to -0.66 and -2.71 to -1.49 uA on the design as it stands, and cm_rejection fails at ss_hot. With vbcm held ideal the ss_hot figure of attempt 4 falls only to 0.068 uA, so the slower return is one part of the added error. At 6 um (attempt 6) pg does not settle within a phase and the copier fails outright. The mismatch figure falls about as 1/L, so the row needs an estimated 6 um of channel at a transconductance near today's, which this CMFB cannot drive.

Not fixed: the copier, its switches and Ccm are left as they were, and cm_rejection_mismatch is not met. A J pair long enough for the row needs a common-mode loop with gain, so that the pair may be narrow, and a refresh of its gates that does not rest on the 10 uA replica of vbcm.

## Held value that followed a ripple on the supply

A sine ripple of 50 mV at 1.37 MHz on the IP's own supply pin, with the front end, the reference, the clock and the converter on a clean supply (`supply_ripple` bench), moved the held error by up to 0.79 uA at +-180 uA and by 0.07 uA at zero, 0.157 uA for 10 mV at tt on the design before this change (`signoff sim` of `supply_ripple`, every leaf extracted). The held error followed the buffer's tail current one for one: with a 0 V meter in series with P3 in a scratch copy of the run, the change of the held error between the sampling instant and the read matched the change of the tail current within 0.03 uA at +180 uA. The buffer's pair then splits a different tail at the held VA - VB, and N1 turns the change of the diode nodes' common mode into a differential error that grows with the level. The tail current moved because vbtail lagged the supply by 1.6% at 1.37 MHz. vbtail was a 10 uA diode in the bias block with about 150 fF of load referred to vss (the 50 fF wire estimate between the blocks, the bias block's own wiring beside vcsref and vss, and the sink's cascode), and a scratch run with P3's gate held ideally on its supply cut the change at +180 uA from 0.705 to 0.073 uA for 50 mV. The vcs swing across P3's output conductance is most of the rest. Tying CA and CB to vdd had not shown the path, because the held common mode of VA is set in track by the copier's common-mode loop, not by CA. Attempts (extracted, ripple of 50 mV scaled to 10 mV; from attempt 3 on with chgtol 1e-14 in a scratch copy of the configuration, because the clock generator's tap edge stopped some runs at 1e-13):

| Attempt | Change | tt (uA) | ss_hot (uA) |
|---|---|---|---|
| 1 | the design before, tail replica 10 uA in the bias block | 0.157 | |
| 2 | replica at 40 uA in the bias block (scratch copy of the extracted netlists) | 0.052 at +180 uA | |
| 3 | replica at 40 uA in the core beside P3, fed by the bias block's sink through a cascode in the core, so that vbtail has no wire to the bias block | 0.054 | 0.066 |
| 4 | replica at 80 uA with a narrow cascode | 0.114 | 0.139 |
| 5 | as 3, with the sinks' cascode gate nnc at 40 uA | 0.052 | 0.063 |
| 6 | as 3, with a cascode gate of its own for the J and tail sinks (ncas, 1.9 V at tt) | stopped on the time step | 0.058 |
| 7 | 6 with the capacitor array drawn common-centroid (the level-independent part fell from 0.02 to 0.005 uA) | 0.038 | 0.047 |
| 8 | 7 with P3 and its replica 160/2 and 40/2 | 0.036 | 0.044 |
| 9 | 7 with the bias block's master sink apart from the sinks' gate line | 0.030 | 0.039 |

Attempt 4 made it worse because the narrow cascode left the sink 30 mV of drain voltage, so the sink's current followed its cascode gate, which carries the supply's ripple through the PMOS source that feeds it. In attempt 5 the sinks still sat at the edge of saturation (0.3 V of drain voltage, 10 to 40 uS of output conductance). The J and tail sinks now have their own cascode gate at 1.9 V (0.86 V of drain voltage at tt), both at one density so that the tail stays at 2J/k, while vbp's sink keeps nnc, because vbp falls to 0.6 V at ss_hot. Attempt 8 cost 27 um of core width for 0.003 uA and was not kept. In attempt 9 the bias block's master sink xnm0 left the sinks' common-centroid group for a segment of its own, so that its drain pm, which follows the supply, no longer runs beside iref (7.2 fF before, under 1.8 fF after): 0.030 uA at tt and 0.039 uA at ss_hot, with the clock generator of its own repair (`signoff sim` of `supply_ripple`, chgtol 1e-13). The bias block grew from 160.4 to 174.3 um in width. Attempt 9 stands. An ac run of the extracted bias block with the core's replica and tail at ss_hot and 1.37 MHz (a scratch deck with vcs held) put the tail current's change at 3.9 uA/V for attempt 7, about 2.5 uA/V of it from P3's output conductance against the held vcs and about 1.2 uA/V from the sinks' gate lines, and at 3.3 uA/V for attempt 9.

## Tap edge behind the time step that collapsed at d3r

The stops on too small a time step named d3r only because it is the first node of the matrix after vdd; every one fell at an edge of a delay tap. In the drawn clock generator at tt (clock_gaps deck, extracted, a scratch copy that saved the tap nodes), the slow node of tap d2 (xclk.xd2_s2) rose from 3.30 to 3.50 V while the node ahead of it ramped up at about 0.6 V/ns, then fell at about 0.8 V/ns through the threshold of the minimum inverter behind it, 23 ns into the hold, where phi_t and phi_d switch. Each slow stage was one 0.3/5 um inverter, so its large gate coupled the slow input ramp into its output, which only the other long device held. The fall of d1 likewise pulled the first slow node of that tap to -0.13 V.

A slow stage now has, on each side, a long device with its gate on its own rail at the output and the switch that takes the input behind it at the rail, so an input edge reaches the slow node only through the switch's channel. Once the slow node passes the threshold of the inverter that it drives, that inverter's output turns on a keeper beside the long device, so the node snaps to its rail and is held there. The old side's keeper is cut off by its own switch at the first move of the input, so nothing fights the long device. A tap is two such stages with an inverter between them, so that every edge passes one slow pull-up and one slow pull-down, and its reset gate. Attempts, each a scratch ngspice run with the tap nodes saved unless said otherwise:

| Attempt | Tap | Result |
|---|---|---|
| 1 | long devices at the rails with their gates on the rails, short switches at the output, a six-transistor Schmitt inverter behind | the operating point of the clock generator's own benches failed (gmin and source stepping), schematic |
| 2 | as 1 with the long devices' gates on the input | the long gates' charge reached the slow node through the switch: 4.1 V on a slow node of tap d1 at tt, schematic without internal wires |
| 3 | long device at the output with its gate on the rail, switch behind it, a buffer with a weak latch behind | the drawn tap d4 had 37 to 45 fF on its slow nodes, its columns placed far from its devices, and its neighbours pushed a slow node 0.2 V above the supply, extracted |
| 4 | a keeper on the slow node in place of the latch, switches 1 and 2 um wide, keepers 1 and 2 um wide, each tap a layout segment of its own | slow nodes within 71 mV of the rails at every corner, extracted; but whole-circuit runs at chgtol 1e-14 (review-chgtol, extracted) stopped on too small a time step at d3r in the pedestal's mismatch seeds 4 and 15 at tt (2005.5 and 3755.4 ns) and in thd at ff_cold (18753.8 ns), each 4 to 6 ns after the clock edge, as the second slow node of tap d1 passed its inverter's threshold and the keeper began to snap |
| 5 | as 4 with keepers 0.5 um wide and the long devices lengthened to keep the gaps at ff_cold | kept; copies of the three stopped runs with only the keepers narrowed ran to the end (scratch, extracted). With the weaker keepers the neighbours' edges push a slow node of tap d1 up to 0.10 V above the supply at tt, and the edges of d3 and d4 push the tap lines d0 and d1, which run beside them with 5 fF each, 0.11 V beyond the rails (clock_gaps deck, extracted, scratch); no slow ramp follows either |

The long devices are now 0.3/1.4 um (NMOS) and 0.3/0.6 um (PMOS), and 0.3/2.4 and 0.3/1 um in the first tap, where they were 0.3/5 and 0.3/2.4 um (0.3/6.5 and 0.3/3.4 um in the first tap). Each tap is a layout segment of its own, so the gaps between the segments leave room for its columns beside its devices, and the slow nodes carry 7 to 21 fF of wiring. The block has 204 devices and measures 99.1 x 101.6 um.

## Clock gaps repaired on the drawn block

With the taps above, the gaps of the drawn block meet their budgets at every corner (`make review-gaps`, clock_gaps, the extracted clock generator with the core's switches as loads). phi_t falls 9.3, 13.3, 9.6 and 6.5 ns into the hold at tt, ss_hot, ss_cold and ff_cold, where it fell 25.1, 36.3, 24.5 and 16.9 ns into it, and phi_h rises 11.1, 15.9, 11.5 and 7.7 ns into it, where it rose 36.9, 53.8, 35.8 and 24.5 ns into it. The figures in parentheses are those of the earlier drawn block.

| Gap (ns) | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---|---|---|
| phi_az to phi_s | 3.85 (14.50) | 5.78 (21.23) | 3.81 (13.91) | 2.47 (9.52) | at least 2 at ff_cold, at most 10 |
| phi_s to phi_t | 1.89 (6.71) | 2.78 (9.86) | 1.95 (6.36) | 1.27 (4.37) | at least 1 |
| phi_t to phi_h | 1.80 (11.86) | 2.62 (17.55) | 1.86 (11.33) | 1.20 (7.64) | 1 to about 3 |
| phi_h to phi_t, into track | 6.22 (20.37) | 9.30 (30.15) | 6.40 (19.21) | 4.06 (13.10) | at least 1 |
| phi_c_b to phi_r_b, into hold | 1.68 | 2.49 | 1.70 | 1.11 | at least 1 |
| phi_r_b to phi_c_b, into track | 6.53 | 9.70 | 6.72 | 4.32 | at least 1 |

The gaps of phi_c_b and phi_r_b, which drive PMOS switches, run from the rising one reaching 90% of VDD to the falling one leaving 90%. phi_t and the dump's phi_d still overlap by 0.16 to 0.31 ns into hold and by 0.35 to 0.63 ns into track, as intended. Into track, phi_t rises 2.10, 3.09, 2.14 and 1.40 ns before phi_s, and phi_s 1.93, 2.81, 2.01 and 1.30 ns before phi_az (half-supply crossings). The clock generator draws 13.7, 11.8, 11.5 and 15.9 uA over a period. The edge comparison with the RTL finds no differing edge of 111 at any of the four corners (logic_edges, extracted), and the RTL testbenches and the flow's tap arrivals take the new tap delays.

## Recovery and removal window of the drawn flip-flop

With the clock generator drawn and extracted, the window about a rising edge of clk2x in which a release of rst_n must not fall is wider than the schematic's: recovery 0.475, 0.725, 0.575 and 0.325 ns and removal 0.200, 0.275, 0.225 and 0.150 ns at tt, ss_hot, ss_cold and ff_cold (`make review-reset`, extracted), against at most 0.475 and 0.025 ns with the estimated wires. The flip-flop is unchanged; its drawn nets carry more than the estimates (rst_b 87 fF against 20 fF, ck and ck_b 17 and 22 fF against 10 fF), and the waveforms were not examined. The RTL testbench now plans no release within 0.75 ns before or 0.3 ns after an edge, and releases just outside that window. The benches release rst_n at a falling edge of clk2x, and the release analysis 1 ns after a rising one, both outside it.

## vbp while X floats, and the pedestal at ss_hot

Between phi_t falling and phi_h rising X floats with the input's current and kicks vbp, the P2 cascodes' gate, through the P1 drain. With the repaired clock generator that gap lasts 1.76, 2.58, 1.85 and 1.19 ns at tt, ss_hot, ss_cold and ff_cold, and vbp moves by at most 23.9, 59.6, 30.0 and 2.7 mV in it from its value at the end of the track, and by at most 0.10, 0.16, 0.08 and 0.04 mV in the mean over the read window (`make review-vbp`, vbp_kick bench, the whole circuit extracted, -200 and +200 uA; this run used one job). The pedestal spread at ss_hot is 0.0550 uA and at tt 0.0312 uA, and the worst of the 16 mismatch seeds at tt 0.0448 uA (pedestal bench, every leaf extracted, chgtol 1e-14, from `make review-chgtol`).

## Planted clock fault with the new taps

The planted fault that gives the auto-zero and input phases each other's taps was rewritten for the new netlist. The function figure at tt on the patched copy, with the clock generator drawn and extracted again, is 32.0 uA against 4 uA (`signoff sim` of the function bench), where it was 83.4 uA with the earlier taps: the slip lasts two of the shorter tap delays.

## Time step that still collapses at the first tap's snap

`make review-chgtol` runs the decks that once stopped (cm_rejection and the pedestal's 16 mismatch seeds at tt, thd and the release analysis at ff_cold) and the pedestal, step and cm_rejection at ss_hot, each at chgtol 1e-14, 5e-14 and 1e-13 C, every leaf extracted. With the final clock generator every run at 1e-14 C ended, but four runs stopped on too small a time step at d3r: at 5e-14 C the pedestal's seed 15 at tt (1255.36 ns) and thd at ff_cold (5125.79 ns, 0.8 ns after a falling edge of clk2x), at 1e-13 C the pedestal's seed 7 at tt (4505.07 ns) and thd at ff_cold (5253.70 ns). So the committed configuration, at 1e-13 C, now loses the rows thd and pedestal_mismatch. A scratch copy of that run that saved the tap nodes shows the same event as in attempt 4 above: 5.4 ns into the hold the second slow node of tap d1 falls through 1.5 V at about 1.3 V/ns, the output of its inverter has just started to rise, and the keeper begins to snap the node. The other stops fall at the same moment after the clock edge (5.1 ns into a track at tt, 3.7 ns into a hold at ff_cold), except the one of thd at 5e-14 C, which falls 0.8 ns after a falling edge of clk2x and was not examined. The snap of tap d1, the slowest stage, is driven by the slowest ramp that a minimum inverter sees. Not fixed: the inverter behind each slow node is the next suspect, with a larger or Schmitt input in its place, or a keeper that acts later and more weakly.

| Run | 1e-14 C | 5e-14 C | 1e-13 C |
|---|---|---|---|
| cm_rejection at tt (uA) | 0.00696 | 0.00696 | 0.00694 |
| pedestal at tt (uA) | 0.03121 | 0.03137 | 0.03150 |
| pedestal at tt, seed 14 (uA) | 0.02906 | 0.02918 | 0.02935 |
| pedestal at tt, worst of 16 seeds (uA) | 0.04482 | seed 15 stopped | seed 7 stopped |
| thd at ff_cold (dBc) | -73.936 | stopped | stopped |
| release at ff_cold, 1001 ns (uA) | 0.19250 | 0.19238 | 0.19198 |
| pedestal at ss_hot (uA) | 0.05498 | 0.05566 | 0.05731 |
| step at ss_hot (uA) | 0.01281 | 0.01288 | 0.01294 |
| cm_rejection at ss_hot (uA) | 0.01417 | 0.01417 | 0.01416 |

The pedestal at ss_hot also moves by 0.0023 uA across the three values, beyond the 0.002 uA that the comparison allows.

## Model short of the X nodes' coupling onto dip and din

After the core was redrawn with the capacitor array common-centroid, the switch band mirrored at its contacts and S4 in the middle, the model's straight-line gain error no longer followed the transistors': gain_ratio read 2.20, 1.28, 2.06 and -3.39 at tt, ss_hot, ss_cold and ff_cold, with 0.906 at tt and ff_cold on the schematic. Scratch copies of the model bench's tt pedestal run, with va, vb, dip, din, dop, don, xf and xr saved, showed va - vb moving by +0.107 uV per uA of input between the end of track and the read on the extracted layouts and by 0.0001 uV per uA on the schematic, while dip - din returned to its track value on both. Between the same instants xf - xr moves by -1.43 mV per uA. The extracted core couples xf to dip by 0.29 fF and xr to din by 0.18 fF, with 0.03 fF crossed, so a differential swing of X pushes dip and din apart. DCFA does not attenuate charge on dip and din: the amplifier holds dip - din, and va - vb takes the charge over C1, about -7.5e-5 of X's swing. With those three capacitors removed from a scratch copy of the extracted netlist the transistors' slope fell from -29.8 to -134.4 ppm at tt and from -99.6 to -202.9 ppm at ss_hot. Balancing the 7.27 fF from va to xf against the 0.64 fF from vb to xr, which moves only the common mode of va and vb, changed the slope by +2.2 ppm at tt and +1.6 ppm at ss_hot, and the amplifier, bias and clock generator extracted around the schematic core gave -125.4 against -119.6 ppm at tt.

Two of the model's own terms were wrong as well. The static transfer read -88.0 ppm on the extracted netlists and -127.8 ppm on the schematic at tt, although the two are the same circuit at DC but for the junction areas. The operating points converged only to ngspice's reltol of 1e-4, the held current was echoed to six digits, and a few fA of leakage on va across the 1 Gohm keeping resistors moved va - vb by 1.5 uV at 200 uA. In a scratch copy of the deck at reltol 1e-6 the two read -120.7 and -132.0 ppm. The S1 term took the DCFA attenuation at 1/(2 pi 200 ns), about 90, and gave +22 ppm at tt, while on the schematic the S1 kick of 0.5 mV at 200 uA is gone within 20 ns, because the hold loop settles and leaves a residue that is set by the amplifier's low-frequency gain.

The block bench now moves X through both converters in opposite directions in hold at 10 kHz and reads x_coupling, the change of va - vb over that of xf - xr (-75.3 ppm at tt, 1.4e-12 on the schematic). Its static transfer runs at reltol 1e-6 at the end of the deck, keeps va, vb, dip and din through 1 kohm in hold, prints the held error in nA, and adds X's move from track to hold and the held current's transconductance against va - vb at each level (1.12 mS at zero and 0.86 mS at 200 uA at tt). The model's new parameter x_coupling_gain is the straight line through that transconductance times x_coupling times X's move, +102.2 ppm at tt against +104.6 ppm from the transistors with and without the three capacitors. The DCFA attenuation is the capacitance ratio at the sweep's lowest frequency, 10 kHz (1530 at tt), so the S1 term is 1.3 ppm. The static transfer reads -128.4 ppm at tt on both the extracted netlists and the schematic.

| Corner | gain_ratio before | gain_ratio | model (ppm) | transistors (ppm) | static (ppm) | hold_gain (ppm) | x_coupling_gain (ppm) | model_agreement (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.20 | 0.834 | -24.9 | -29.8 | -128.4 | -5.0 | +102.2 | 0.0043 |
| ss_hot | 1.28 | 0.772 | -76.9 | -99.6 | -179.0 | -11.1 | +101.1 | 0.0082 |
| ss_cold | 2.06 | 0.798 | -24.3 | -30.5 | -124.1 | -5.7 | +98.6 | 0.0045 |
| ff_cold | -3.39 | 1.003 | +11.5 | +11.4 | -99.9 | -3.1 | +109.7 | 0.0038 |

The figures come from `signoff sim signoff/isocash.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2` with every leaf drawn and extracted, before and after the change. On the schematic (`--schematic`, with chgtol 1e-14 in a scratch copy of the configuration, because the schematic clock generator stops at 1e-13) the ratio is now 1.071 at tt and 1.088 at ff_cold. A scratch copy of the tt pedestal at reltol 1e-5 moved the transistors' slope by 1.2 ppm, and the pedestal at ss_hot read -101.5 ppm with its levels in the reverse order and -99.8 ppm with every level 10 us later, against -99.6 ppm, so neither the transient's tolerance nor a slow drift after the release stands behind the figures.

Two terms are left out of the model, and they partly cancel, which is why ss_hot and ss_cold sit near the lower limit. In the extracted runs phi_h dips by about 14 mV about 0.5 ns before its fall, and at ss_hot and 200 uA the held current moves by about 0.3 uA in the last 1.2 ns of the read window and by 2.6 uA in its last 0.1 ns. The window's mean then carries -11.0, -35.6, -20.9 and -4.0 ppm at tt, ss_hot, ss_cold and ff_cold (the same runs with the window ended 3 ns earlier). The common mode of va and vb at the read lies 2.3 to 3.1 mV below that of track at ss_hot, from S1's charge and X's common-mode move through the wiring to va, and the tail turns that into +11.7 ppm (a scratch static hold with the transient's read values of va, vb, dip and din, ss_hot). Without the transistors' window term the ratio would be 1.32, 1.20, 2.5 and 0.75. Neither term was measured by a block bench, so neither is in the model.

## Taps without keepers, after the keepers' snap stopped ngspice

With every leaf extracted and chgtol at 1e-13 C, whole-circuit runs still stopped on too small a time step, with vcs or d3r named: loop_sample, loop_dcfa and function at ff_cold at 2503.5 and 2625.8 ns, thd at tt at 22505.1 ns, among others. A scratch copy of the thd run at ff_cold on that block, with every node saved and the record written at the stop, stopped at 17003.9 ns, 3.4 ns after a rising edge of clk2x. There the second slow node of tap d1 (xd1_xs2_s) rose through 1.68 V at 1.48 V/ns, its keeper's source node followed at 1.43 V/ns, and the output of its inverter (xd1_k3) had begun to fall at 1.15 V/ns. No node outside the tap moved faster than 0.61 V/ns. The keeper closes a loop with a gain above one around the slow node while that node passes the inverter's threshold, and the step was refused at the start of that snap.

Each slow stage is now an RC delay with nothing fed back onto its node: a transmission gate with its gates on the rails, into two MOS capacitors (2/4 um, one to each rail) and the gate of a wide inverter (1.5 and 3 um). A tap is its two slow stages in series, an inverter and its reset gate, so every edge rises on one slow node and falls on the other. The slow nodes now move at 1.4 to 1.9 V/ns at tt and at most 2.7 V/ns at ff_cold, and the inverters after them at up to 15 V/ns. Without the keepers a slow node rests only on the switch's channel, so the capacitors are there to hold it against its neighbours' edges, with the switch shortened to keep the delay. Attempts, each on the drawn and extracted block in the clock_gaps deck at tt (a scratch copy that saved every node of the block) unless said otherwise:

| Attempt | Tap | Result |
|---|---|---|
| 1 | long switches (0.3/3 and 0.3/1.2 um, 0.3/6 and 0.3/2.4 um in the first tap) straight into the wide inverter, no capacitor | every gap met at the four corners; loop_sample and thd at ff_cold ran to the end (82.19 deg, -75.61 dBc, `signoff sim`); but the second slow node of tap d2 reached 213 mV above vdd and 217 mV below vss, from 1.7 fF to d1 and 0.6 fF to the first slow node, and the first slow node of d1 125 mV below vss |
| 2 | capacitors 2/2 um, switches 0.3/1 and 0.3/0.4 um; d0 and rst_b from an inverter four times the logic inverter | 155 mV on that node, whose column the redrawn block placed beside d1's (3.9 fF) |
| 3 | each slow node's column in a bundle of its own in the layout script, with and without vss shield columns | the other columns were pushed past the bands onto the supply columns (LVS short) or out of the ports' order; not kept |
| 4 | capacitors 2/4 um, switches 0.3/0.5 and 0.6/0.4 um (0.3/1 and 0.3/0.4 um in the first tap) | slow nodes within 60 mV and the tap lines within 45 mV of the rails, but the pass-gate node of phi_s's driver (xos_pb) 254 mV above vdd, its column beside phi_t_b's (2.0 fF) |
| 5 | as 4, with each driver's input inverter and pass gate four times wider and the gates of l_az and l_s twice the logic nand | kept |

About twenty other orders and orientations of the taps' devices and of the drivers' columns in the layout script moved the worst node of the block between 145 and 250 mV with no pattern, because each one moves most columns. The block has 188 devices and measures 102.4 x 109.6 um, where it had 204 devices and 99.1 x 101.6 um.

With attempt 5 every gap meets its budget at every corner (`make review-gaps`, the extracted block with the core's switches as loads). The figures in parentheses are those of the block with keepers.

| Gap (ns) | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---|---|---|
| phi_az to phi_s | 3.28 (3.85) | 4.64 (5.78) | 3.28 (3.81) | 2.28 (2.47) | at least 2 at ff_cold, at most 10 |
| phi_s to phi_t | 2.27 (1.89) | 3.23 (2.78) | 2.42 (1.95) | 1.60 (1.27) | at least 1 |
| phi_t to phi_h | 2.00 (1.80) | 2.83 (2.62) | 2.14 (1.86) | 1.41 (1.20) | 1 to about 3 |
| phi_h to phi_t, into track | 6.11 (6.22) | 8.86 (9.30) | 6.59 (6.40) | 4.21 (4.06) | at least 1 |
| phi_c_b to phi_r_b, into hold | 2.19 (1.68) | 3.11 (2.49) | 2.34 (1.70) | 1.55 (1.11) | at least 1 |
| phi_r_b to phi_c_b, into track | 6.22 (6.53) | 8.93 (9.70) | 6.66 (6.72) | 4.34 (4.32) | at least 1 |
| Supply current (uA) | 22.7 (13.7) | 18.9 (11.8) | 18.0 (11.5) | 27.2 (15.9) | about 30 |

The current grew with the wide inverters, which conduct while their slow inputs ramp, and with the drivers' wider inputs. The order of the phases holds at every corner. In the clock_gaps deck (scratch copies of the same runs that saved every node of the block) the slow nodes stay within 52 to 60 mV of the rails and the tap lines within 52 to 66 mV, where the block with keepers reached 101 and 112 mV at tt. Other nodes still pass a rail by more than 50 mV, 17 to 20 of them at each corner (24 at tt with keepers). The worst is the pass-gate node of phi_s's driver, 150 to 175 mV above vdd from phi_t_b's column beside it, then t (119 to 139 mV), l_s (112 to 130 mV), m1, rst and ck (up to 118 mV).

| Corner | Slow nodes (mV) | d0 to d4 (mV) | Worst other node (mV) | Nodes beyond 50 mV |
|---|---|---|---|---|
| tt | 58 | 56 | 160, xos_pb | 20 |
| ss_hot | 55 | 52 | 150, xos_pb | 17 |
| ss_cold | 52 | 55 | 153, xos_pb | 19 |
| ff_cold | 60 | 66 | 175, xos_pb | 19 |

Every run below ended, on the drawn and extracted blocks at the committed chgtol of 1e-13 C (`signoff sim`). The figures of the block with keepers are from the CI run and the review-chgtol run named in the sections above.

| Run | Taps without keepers | Taps with keepers |
|---|---|---|
| loop_sample, ff_cold | 82.20 deg | stopped at 2503.5 ns |
| loop_dcfa, ff_cold | 71.39 deg | stopped at 2503.5 ns |
| loop_dcfa_cm, ff_cold | 67.16 deg | stopped at 2503.5 ns |
| loop_copier_cm, ff_cold | 68.58 deg | stopped at 2503.5 ns |
| function, ff_cold | 1.502 uA | stopped at 2625.8 ns; 1.507 uA at chgtol 1e-14 C |
| function, tt | 0.287 uA | 0.290 uA at chgtol 1e-14 C |
| function, ss_hot and ss_cold | 1.399 and 0.602 uA | not run |
| thd, tt | -72.35 dBc | stopped at 22505.1 ns |
| thd, ff_cold | -75.63 dBc | stopped at 5253.7 ns |
| thd, ss_hot and ss_cold | -68.52 and -72.28 dBc | not run |
| supply_ripple, tt, 300 kHz | 0.0081 uA | stopped in an earlier run |
| release, ff_cold, 1001 ns | 1.502 uA, first hold sampled at 1252.2 ns | 0.192 uA in the review-chgtol run |
| cm_rejection, tt | 0.0112 uA | 0.0069 uA in the review-chgtol run |
| cm_rejection, 16 seeds, tt | worst 0.624 uA (seed 5), 12 seeds above 0.2 uA | a seed stopped |
| pedestal, tt | 0.0109 uA | 0.0152 uA at chgtol 1e-14 C |
| pedestal, 16 seeds, tt | worst 0.0166 uA (seed 10) | seed 7 stopped |

The figures at chgtol 1e-14 C come from scratch copies of this block's runs with the clock generator with keepers, drawn and extracted from its own netlist, in place of the new one. The mismatch row of cm_rejection stays missed, as in "Input common mode through the mismatch of the J sources". The held error of function is now an offset that hardly depends on the level, +1.39 to +1.50 uA at ff_cold and +0.09 to +0.29 uA at tt, against 0.22 and 1.17 uA in the datasheet's run. The clock generator with keepers gives the same in the scratch copies, so the change came with the other blocks' changes since that run, not with the taps.

The edge comparison with the RTL finds no differing edge of 111 at tt, ss_hot, ss_cold and ff_cold (logic_edges, extracted). The mean tap delays are now 3.52, 2.58, 2.58 and 2.47 ns at tt and 2.46, 1.85, 1.84 and 1.76 ns at ff_cold, and the RTL testbenches and the flow's tap arrivals take them. The flow's settling time of d0 is 3.0 ns, because d0 now follows the clock by up to 2.89 ns at ss_hot behind its wider inverter. The logic bench has no failed check and no unknown output, and the flow no violation, with the same slack. The toggle flip-flop's window about a rising edge of clk2x is now recovery 0.30, 0.42, 0.35 and 0.22 ns and removal -0.12, -0.17, -0.15 and -0.10 ns at tt, ss_hot, ss_cold and ff_cold (`make review-reset`), narrower than before because rst_b is driven harder. The planted fault that gives the auto-zero and input phases each other's taps was rewritten for the new phase gates, and the function figure at tt on the patched copy, drawn and extracted again, is 28.5 uA against 4 uA.

`make review-chgtol` then ran on the final block, every leaf drawn and extracted. Its runs at tt with 16 seeds, thd and the release at 1e-13 C are the acceptance runs above, and its runs at 1e-14 C at tt are those of the first attempt at it, on the same netlists. No run stopped at any of the three values.

| Run | 1e-14 C | 5e-14 C | 1e-13 C |
|---|---|---|---|
| cm_rejection at tt (uA) | 0.01120 | 0.01122 | 0.01117 |
| pedestal at tt (uA) | 0.01174 | 0.01138 | 0.01094 |
| pedestal at tt, seed 14 (uA) | 0.01384 | 0.01348 | 0.01301 |
| pedestal at tt, worst of 16 seeds (uA) | 0.01743 | 0.01712 | 0.01655 |
| thd at ff_cold (dBc) | -75.596 | -75.580 | -75.630 |
| release at ff_cold, 1001 ns (uA) | 1.5014 | 1.5019 | 1.5023 |
| pedestal at ss_hot (uA) | 0.01249 | 0.01129 | 0.01020 |
| step at ss_hot (uA) | 0.00929 | 0.00936 | 0.00938 |
| cm_rejection at ss_hot (uA) | 0.02654 | 0.02647 | 0.02637 |

The comparison failed on the pedestal at ss_hot, which moves by 0.0023 uA between 1e-14 and 1e-13 C, beyond its 0.002 uA, as it did with the keepers. At 5e-14 C it lies 0.0012 uA from 1e-14 C, and step and cm_rejection within 0.0001 uA, so the five configurations now run at 5e-14 C.

## Model short of phi_t's excursion before S4 opens

With the taps without keepers, the transistors' straight-line gain error moved by +62, +130, +158 and +27 ppm at tt, ss_hot, ss_cold and ff_cold, while the model's figures stayed the same, so model_gain_ratio read -0.77, -2.51, -0.19 and +0.30 in the clean-clone CI run (every leaf extracted, chgtol 5e-14 C). Most of the move, 78 to 93%, is in the held value itself and the rest is in the read window. Against the runs of "Model short of the X nodes' coupling onto dip and din" (chgtol 1e-13 C), the steady part of the transistors' figure (the read window ended 3 ns early) moved from -18.8, -64.0, -9.6 and +15.4 ppm to +35.7, +37.0, +130.4 and +40.4 ppm. The window's last 3 ns now carry -3.5, -6.4, -3.1 and -2.1 ppm, against -11.0, -35.6, -20.9 and -4.0 ppm before.

Scratch copies of the CI pedestal runs at tt, ss_hot and ss_cold saved va, vb, dip, din, dop, don, xf, xr and the phases, once with the new clock generator and once with the one with keepers, both at chgtol 5e-14 C. At the read, dip - din returns to its track value in both, while va - vb lies higher by 0.057 uV per uA at tt and 0.133 uV per uA at ss_cold with the new taps. The difference is already there before S4 opens. About 2.4 ns (tt) and 2.7 ns (ss_cold) before phi_az falls, phi_t rises 9.1 and 10.6 mV above vdd for about 1 ns, where the taps with keepers moved it by 0.1 mV. S3 conducts the input current, so its gate's bump moves the sample loop in proportion to the level, and va - vb follows by up to 0.56 and 1.31 uV per uA of input. The loop has not settled that move when S4 opens. C1 keeps (va - vb) - (dip - din) of that instant, +0.044 and +0.099 uV per uA 0.45 ns before phi_az's 50% crossing (0.000 with the keepers), and in hold the amplifier returns dip - din to its track value, so va - vb keeps the difference. The clock generator alone, loaded by the switches as in the clock_gaps deck, gives the same excursion (8.97 mV, above half its height from 2.9 to 1.9 ns before phi_az falls at tt, and 10.24 mV at ss_cold, in the model bench's runs below), so it comes from within the block. The node that couples onto phi_t was not looked for.

A scratch copy in which the core's phi_t was taken through a behavioural source clamped at vdd (with 30 fF on the generator's phi_t in place of the gates) puts the transistors' figure back where the taps with keepers had it, with the new gaps. So neither the shorter gap from phi_az to phi_s nor the longer ones from phi_s to phi_t and phi_t to phi_h, nor X's float between phi_t and phi_h, contribute a measurable part.

| Corner | Taps with keepers (ppm) | New taps (ppm) | New taps, core's phi_t clamped (ppm) |
|---|---|---|---|
| tt | -29.5 (steady -18.8) | +32.2 (steady +35.7) | -21.9 (steady -18.3) |
| ss_hot | -95.2 (steady -64.0) | +30.6 (steady +37.0) | -69.9 (steady -63.5) |
| ss_cold | -29.5 (steady -9.6) | +127.3 (steady +130.4) | -12.5 (steady -9.4) |

The scratch copy with the keepers at ff_cold stopped on too small a time step at 6754.0 ns at chgtol 5e-14 C, as recorded above for that block, and ff_cold was not clamped.

The model's new parameter track_kick_gain is taken from two block benches. `benches/model_clock.sp` runs the clock generator alone, loaded as in clock_gaps, up to the first hold, and gives phi_t's excursion from its rail u(s) over the 100 ns before phi_az falls. At each of the 17 levels of the static transfer, `benches/model_blocks.sp` gives the track state's response H(f) of (va - vb) - (dip - din) to phi_t from 5 MHz to 2 GHz in 5 MHz steps. The value that C1 keeps is the integral of h(s) u(s), summed as 2 Re(H conj U) over that grid, and track_kick_gain is the straight line through that value times the held current's transconductance at each level. At tt the grid up to 5 GHz gave 53.42 ppm and the one up to 2 GHz 53.44 ppm. The clamp experiment attributes +54.1, +100.5 and +139.8 ppm to the excursion at tt, ss_hot and ss_cold, against the term's +53.4, +95.1 and +131.8 ppm. The figures below come from `signoff sim signoff/isocash.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 4` with every leaf drawn and extracted, at the committed chgtol of 5e-14 C.

| Corner | phi_t excursion (mV) | track_kick_gain (ppm) | Model (ppm) | Transistors (ppm) | gain_ratio | model_agreement (uA) |
|---|---|---|---|---|---|---|
| tt | 8.97 | +53.4 | +28.6 | +32.2 | 0.889 | 0.0033 |
| ss_hot | 12.54 | +95.1 | +18.2 | +30.6 | 0.595, missed | 0.0034 |
| ss_cold | 10.24 | +131.8 | +107.5 | +127.3 | 0.844 | 0.0042 |
| ff_cold | 6.46 | +26.3 | +37.8 | +38.3 | 0.985 | 0.0041 |

So model_gain_ratio is still missed at ss_hot. Two terms that no block bench measures now no longer cancel there. The read window's term fell from -35.6 to -6.4 ppm at ss_hot with the new drivers (the clamp leaves it as it is, so it comes with phi_h's edge, not with phi_t). The common mode of va and vb at the read lies 4.1, 2.8, 3.0 and 5.5 mV below that of track at tt, ss_hot, ss_cold and ff_cold with both clock generators. A scratch static hold that moved va and vb together by 1 mV at each level gives a held-current sensitivity that goes from +0.84 to -1.0 uS at tt and from +1.5 to -1.7 uS at ss_hot across the levels, so that shift carries +13.0, +18.5, +16.1 and +12.0 ppm. With both terms the ratio would be about 1.18, 0.99, 0.95 and 1.25, so neither can be added alone, and the shift of the common mode would need a block bench of S1's charge and of X's common-mode move onto va. Neither term is in the model.

Not fixed in the clock generator: phi_t's excursion is a fault of the block, because phi_t is driven high in track and should sit on vdd, and it sets most of the pedestal at ss_cold, where +127 ppm over the 400 uA between the end levels is 0.051 uA and the row reads 0.044 uA. The node inside the drawn block that couples onto phi_t about 2.5 ns before phi_az falls was not looked for. The model carries the term, so model and transistors agree while it stands. The recorded waveforms of the clock bench and of the kick sweep are not kept as test cases: the tests write synthetic ones with a known answer.
