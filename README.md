# Isocash

Isocash is a fully differential current sample-and-hold for the readout column of an infrared detector chip, on IHP SG13G2 with 3.3 V sg13_hv MOS. It samples a differential current of ±200 uA at 2 MS/s and returns the held current to the column converter during the hold phase. The memory is a class-A dynamic current copier whose gate charge sits on the input of a five-transistor unity-gain buffer. Differential clock feedthrough attenuation (DCFA) keeps the charge of the sampling switches out of the held differential value: a fully differential amplifier, coupled to the buffer inputs VA and VB through C1 to C4, holds VA - VB while the sampling switches open. The technique follows Wu, Chen and Cho, "Precise CMOS Current Sample/Hold Circuits Using Differential Clock Feedthrough Attenuation Techniques", IEEE Journal of Solid-State Circuits, 1995, Sections II and III.

```
 clk2x rst_n                                              iref (10 uA in)
    |    |                                                    |
 +--v----v--+ phi_az phi_s phi_t phi_h phi_r phi_d phi_c  +-----v-----+
 |  clkgen  |---------------------------+                 |   bias    | vbp vbcm ntail ncas vcsref
 +----------+                           |                 +-----+-----+ vdump vcm_amp ibamp
                                        v                       v
 inp ->--+---------------------------------------------------------------+->- outp
 inn ->--|  csh_core: copier (N1 N2 P1 P2, regulated N cascodes, Ccm)    |->- outn
         |            buffer (P3 P4f P4r N3f N3r), hold caps CA CB       |
         |            switches S1 to S6, dump, DCFA caps C1 to C4        |
         +------------+-------------------------------------^------------+
                      | dip din (C1 C2)                     | dop don (C3 C4)
                   +--v-------------------------------------+--+
                   |    dcfa_amp: folded cascode, own CMFB     |
                   +-------------------------------------------+
```

## Results

The datasheet (`doc/datasheet.md`) gives the ports, the timing, the reset rule, the operating range and every figure with its corner, limit, source and run. The table below summarises it. Every figure comes from one `bash .ci/run` on a clean clone (commit c866d7d, 23.3 minutes and 172 minutes of CPU on 8 cores), simulated in ngspice 45 with the kit's PSP models at a chgtol of 5e-14 C, in Icarus Verilog 13 and in the stock OpenROAD flow. All four leaf blocks are drawn, and every row of the five configurations runs on their extracted layouts (`make extracted`) with the estimated wires between the blocks. `signoff run` gave SIGNOFF PASS for `isocash_core.toml`, `isocash_amp.toml`, `isocash_bias.toml` and `isocash_clkgen.toml`, and SIGNOFF OPEN for `signoff/isocash.toml`, whose two missed rows stand on `signoff/pending`, which CI prints, beside the stretch row dynamic_range_stretch: cm_rejection_mismatch, and model_gain_ratio at ss_hot.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source | Status |
|---|---|---|---|---|---|---|---|
| Held error, DC levels and common-mode step (uA) | 4 | 0.29 | 1.40 | 0.60 | 1.50 | extracted layouts | met |
| Pedestal spread, 17 levels (uA) | 0.2 | 0.011 | 0.011 | 0.044 | 0.014 | extracted layouts | met |
| Pedestal spread, worst of 16 mismatch seeds (uA) | 0.4 | 0.017 |  |  |  | extracted layouts | met |
| Step -180 to +180 uA, error after 200 ns (uA) | 0.36 | 0.0035 | 0.0094 | 0.0037 | 0.0015 | extracted layouts | met |
| THD, 0.8 of full scale (dBc) | -60 | -72.4 | -68.5 | -72.2 | -75.6 | extracted layouts | met |
| Phase margin, sample loop (deg) | 50 | 83.4 | 80.2 | 83.8 | 82.2 | extracted layouts | met |
| Phase margin, copier common-mode loop (deg) | 50 | 67.4 | 67.2 | 67.2 | 68.6 | extracted layouts | met |
| Phase margin, DCFA hold loop (deg) | 50 | 72.5 | 73.5 | 72.8 | 71.4 | extracted layouts | met |
| Phase margin, amplifier common-mode loop (deg) | 50 | 69.7 | 71.5 | 70.4 | 67.2 | extracted layouts | met |
| Start-up, eighth sample after release (uA) | 4 | 0.25 | 1.10 | 0.43 | 1.48 | extracted layouts | met |
| Dynamic range, estimate from .noise (dB) | 62 |  | 62.89 |  |  | extracted layouts | met |
| Power (mW) | 5.5 | 3.18 |  |  |  | extracted layouts | met |
| Input common mode, change of the differential held error over -40 to +40 uA per side, without mismatch (uA), own row | 0.05 | 0.0112 | 0.0265 | 0.0247 | 0.00688 | extracted layouts | met |
| Input common mode under mismatch, worst of 16 seeds (uA), own row | 0.2 | 0.624 |  |  |  | extracted layouts | missed, pending |
| Supply ripple, held error for 10 mV at 1.37 MHz (uA), own row | 0.05 | 0.030 | 0.038 |  |  | extracted layouts | met |
| Model against its own transistor pedestal (uA) | 0.05 | 0.00329 | 0.00345 | 0.00418 | 0.00414 | model and extracted layouts | met |
| Model's straight-line gain error over the transistors', own row | 0.75 to 1.25 | 0.88 | 0.59 | 0.84 | 0.98 | model and extracted layouts | missed at ss_hot, pending |
| Model SNDR over 4096 samples (dB) | stretch | 60.2 | 60.9 | 60.9 | 59.7 | model | printed |
| Clock logic bench, failed checks and unknown outputs | 0 | 0, 0 |  |  |  | RTL and model in Icarus | met |
| Stock flow of the clock logic, violations | 0 | 0 |  |  |  | kit's 1.2 V cells | met |
| Stock flow, setup and hold slack at the slow corner (ns) | 0 | 0.151, 0.395 |  |  |  | kit's 1.2 V cells | met |
| Stock flow, setup and hold slack at the fast corner (ns) | 0 | 0.579, 0.106 |  |  |  | kit's 1.2 V cells | met |
| Core's own configuration, step error after 200 ns (uA) | 0.36 | 0.0035 | 0.0094 | 0.0037 | 0.0015 | extracted layouts | met |
| Amplifier's own configuration, DCFA hold loop margin (deg) | 50 | 72.5 | 73.5 | 72.8 | 71.4 | extracted layouts | met |
| Bias's own configuration, start-up (uA) | 4 | 0.25 | 1.10 | 0.43 | 1.48 | extracted layouts | met |
| Clock generator's own configuration, function (uA) | 4 | 0.29 | 1.40 | 0.60 | 1.50 | extracted layouts | met |

All four planted faults are caught in that run: the input switch that opens first (function_tt, with the clock generator drawn and extracted again in the fault's copy), the input switches drawn at a tenth of their width (pedestal_spread), phi_s falling before phi_az in the RTL (logic_bench), and the capacitor columns drawn too close (the rule script, in the core's configuration).

The stretch rows stand at -68.5 dBc of THD at ss_hot (against -66 dBc, met) and 62.89 dB of dynamic range at ss_hot (against 68 dB, not met). The dynamic range is an estimate from .noise in two static states, because ngspice has no periodic noise analysis: what stays on VA at the opening of S4 is v(va,vb) - (1 + Cp/C1) v(dip,din) of the track state, and the read window's noise comes from the hold state, weighted by the 100 ns mean of a converter that averages each pin's current over the read window. The row holds for such a converter only; one with a wider noise bandwidth, or one that takes the current at an instant, sees more of the hold phase's noise and was not run (datasheet, Operating range).

The checks of the design review are recorded make targets, outside CI, and `doc/design_review.rst` names each run. The clock generator's checks (`make review-gaps`, `make review-reset`, `make review-vbp`, `make logic-edges`, `make review-chgtol`) and the sweeps of the converter's load and the supply ripple ran on the final design, every block drawn and extracted, all but `make review-chgtol` at the chgtol of 1e-13 C that the configurations held before they moved to 5e-14 C. `make review-dcfa` and `make model-frontend` ran on the final design (commit ebfca24) at its chgtol of 5e-14 C, and `make review-supply` with every block drawn on the circuit of commit 37ec2cb. The others below ran on earlier states of the design: before the amplifier, the bias and the clock generator were drawn, before vbp was fed with 80 uA, and except for `make review-cmfb` and `make review-reset`, before Ccm of 1 pF and S5 of 12 um. The main figures are:

| Check | Figure | Source and run |
|---|---|---|
| Sample loop gain by double injection between X and S1 | 81.6 deg at 25.7 MHz at tt, 80.3 deg at 17.9 MHz at ss_hot | schematic, `make loop-probe` |
| Vds - Vdsat over the 17 levels, in track and in hold | at least 155.9 mV at ss_hot and 134.8 mV at ss_cold (N2f, N2r) | schematic, `make review-headroom` |
| +1 uA input step into N1f and N1r | +0.99987 and -0.99989 uA | schematic, tt, `make review-n1` |
| P1 gates against VCS in track | 0.62 to 0.67 of VCS's step at the four corners | extracted core, `make review-cmfb` |
| Step 177.9 and 157.9 ns before the sampling instant | 0.0090 and 0.0128 uA at ss_hot | extracted core, `make review-step` |
| Recovery and removal of the toggle flip-flop | recovery 0.30, 0.42, 0.35 and 0.22 ns, removal -0.12, -0.17, -0.15 and -0.10 ns at tt, ss_hot, ss_cold and ff_cold | extracted clock generator, `make review-reset` |
| Edge comparison of the transistor clock generator with the RTL | no differing edge of 111 at tt, ss_hot, ss_cold and ff_cold | extracted layouts, `make logic-edges` at tt and `signoff sim ... logic_edges` at the other corners |
| Release of rst_n 1 ns after a rising edge of clk2x | first hold sampled at 1252.2 ns, worst level error 1.50 uA at ff_cold; 1252.8 and 1253.8 ns, 1.17 and 2.40 uA at tt and ss_hot on the circuit of commit 37ec2cb | extracted layouts, `signoff sim ... release --corner ff_cold --at release=1001n` |
| Gaps between the phases, least of each corner | 2.00, 2.83, 2.14 and 1.41 ns at tt, ss_hot, ss_cold and ff_cold (phi_t to phi_h), phi_az to phi_s 2.28 ns at ff_cold and 4.64 ns at ss_hot | extracted clock generator, `make review-gaps` |
| vbp in the gap between phi_t and phi_h | 16.6, 54.4, 24.5 and 5.1 mV in the gap, at most 0.15 mV in the read window, at tt, ss_hot, ss_cold and ff_cold | extracted layouts, `make review-vbp` |
| Figures against ngspice's chgtol of 1e-14, 5e-14 and 1e-13 C | no run stopped; pedestal at ss_hot 0.0125, 0.0113 and 0.0102 uA, step and cm_rejection at ss_hot within 0.0002 uA | extracted layouts, `make review-chgtol` |
| Pedestal spread against the converter input's time constant | within 0.1 uA at ss_hot up to 20 ns (0.057 uA), 0.33 uA at 25 ns | extracted layouts, `make review-converter` |
| Held error per volt of supply ripple | 0.28, 0.81, 3.0, 5.0 and 6.7 uA/V at 0.1, 0.3, 1.37, 3.3 and 10.3 MHz, tt | extracted layouts, `make review-ripple` |
| Pedestal spread on the schematic | 0.052, 0.073, 0.047 and 0.038 uA at tt, ss_hot, ss_cold and ff_cold | schematic without wire loads, `signoff sim ... pedestal --schematic --samples 0` |
| Held noise by a seeded trrandom current against .noise | measured over predicted variance 0.942 with 2 ns steps and 0.953 with 20 ns steps at ss_hot, limit 30% | schematic, `make review-noise` |

The six crossings of the specification's ranges are in `doc/crossings.md`, and the effect of DCFA against the reference paper's Table I and the supply rejection are in the datasheet (`make review-dcfa`, `make review-supply`). The pedestal error is a gain error, largest at ss_hot (`doc/pedestal.png`). The held outputs at tt follow half the differential input, common mode removed (`doc/function_tt.png`). These plots and those of the datasheet are drawn by `doc/plots.py` from the run folders of the CI run named above, on the extracted layouts (`make plots`, which needs matplotlib).

## Design notes

The held error is a gain error. Its terms are printed by the `gain_terms` bench (`make gain-terms`, schematic): at ss_hot the front end's 10 Mohm gives -0.070 uA between the ends of the range, the P and the N side at X -0.0035 uA each and the DCFA residual -0.0002 uA. The static resistance at X in hold is at least 90 Mohm on the P side and 181 Mohm on the N side at ss_hot (`x_resistance`, schematic).

C1 and C2 are 2.8 pF, because the noise of S4 and of the amplifier that stays on VA falls with them. C3 and C4 are 0.9 pF, because the hold loop's margin falls as C3 grows against CA, and CA and CB are 0.8 pF, so that VA carries about 4.5 pF and the loop's delay, which sets the third harmonic of a held sine, stays as it was. Ccm is about 1 pF, near the gate load of the two J sources, and S5 is 12 um wide, because in common mode the amplifier holds dip and dop only slowly, so VA carries only CA at the copier's common-mode crossover and that loop is faster than the differential one. The boost transistors of the regulated N cascodes are 40/1, so that N2 keeps 100 mV above Vdsat at ss_cold with N1 at 260 uA.

The sample loop's margin is measured on the clocked circuit. The `loop_sample` bench steps the input by 2 uA in the middle of a track, reads the loop's own current at the gates of the memory pair (d3r - d3f), takes the closed-loop gain H as the transform of that response over the transform of the input step, and reads the margin of H/(1 - H). A second-order fit of the step at VA and VB is not used, because the split DCFA capacitors made that response other than second order (doc/failures.md). The two DCFA loops are measured from a charge kick into dop and don in hold, with a second-order fit. The benches' front end is a current source with 10 Mohm and 2 pF whose current folds back smoothly once its pin passes 0.3 V beyond either supply, as the detector's output stage would. It has no junction diode, which stalled ngspice at start-up. The pedestal row holds with that front end of 10 Mohm and not with one of 1 Mohm, whose spread is 0.446 uA at tt against 0.2 uA (`make model-frontend` on commit ebfca24, every block drawn and extracted), so the datasheet asks for at least 10 Mohm.

## Blocks

| Block | File | Contents |
|---|---|---|
| csh_core | `cells/csh_core.spice` with `cells/copier.spice`, `cells/buffer.spice`, `cells/switches.spice` | copier, buffer with its tail replica and cascode, every switch, CA, CB, C1 to C4 and Ccm |
| dcfa_amp | `cells/dcfa_amp.spice` | fully differential folded cascode with a continuous-time CMFB and a slew boost |
| bias | `cells/bias.spice` | cascoded mirrors from the 10 uA reference, the buffer tail's sink (ntail) and the cascode gate of the J and tail sinks (ncas), replicas for vbcm and vcsref, the push-pull dump followers, vcm_amp and the amplifier's bias current |
| clkgen | `cells/clkgen.spice` | 3.3 V static CMOS gates: input buffers, toggle flip-flop with asynchronous reset, delay taps, phase gates and matched true and complement drivers |
| isocash | `cells/isocash.spice` | the four blocks and the estimated wire loads between them, included by the benches |

Each block also has its estimated wire loads in `cells/NAME.wires`, from before it was drawn, which make inserts into `build/cells/NAME.spice`. Of those netlists only the core's is still used, by the loop probe's cut core and the headroom bench's device list. A schematic run (`signoff sim ... --schematic`) takes the plain netlists in `cells/`, and every row of the five configurations runs on the extracted layouts.

## Layout

Every leaf block is drawn by its own script, `layout/csh_core.py`, `layout/dcfa_amp.py`, `layout/bias.py` and `layout/clkgen.py` (`make layout`, which writes `build/layout/NAME.gds`). Each script is a placement table on the shared drawing module `layout/block.py`, which reads every device and its size from the block's netlists in `cells/`, draws each transistor from the kit's nmosHV and pmosHV PCells and each capacitor from unit cmim PCells, and stops on a device that has no place in the table. The pictures are drawn from the GDS files by `layout/picture.py` (`make picture`).

| csh_core | dcfa_amp | bias | clkgen |
|---|---|---|---|
| ![csh_core](doc/layout_csh_core.png) | ![dcfa_amp](doc/layout_dcfa_amp.png) | ![bias](doc/layout_bias.png) | ![clkgen](doc/layout_clkgen.png) |

Transistors sit in bands. Each band holds segments of one well or one substrate strip, with a contacted tie along the bottom and the top of each segment and a dummy unit at each end, tied to the bulk. A device is split into units of one or two fingers of its own finger width (W/ng), and a common-centroid segment mirrors its units about the segment centre. Wiring runs on Metal2 tracks beside each band and Metal3 columns across the bands, one column for each net. The columns of f and r nets (X, VA and VB among them) and of a and b and p and n pairs are mirrored about the middle of their loads. In the core dip, din, dop and don leave side by side between two vss columns, above S4A and S4B. Every port is a labelled Metal3 column end on the bottom edge, vdd and vss are two columns at each side. The four blocks are drawn and signed off one by one; the wires between them are the estimates in `cells/isocash.spice`.

| Block | Bands and segments, from the bottom | Capacitors |
|---|---|---|
| csh_core | P1f, P1r, P3 and the tail replica, and P2f and P2r, common-centroid; S5, the Ccm refresh, S6 and the PA loads, S1 to S4 and the dump switches (f left, r right, S4 in the middle, mirrored at the contacts), and N2f, N2r, NAf and NAr common-centroid; N1f with N3r and N1r with N3f common-centroid, the tail replica's cascode, and P4f and P4r common-centroid in their own well at vcs | C1 and C2, C3 and C4, and CA and CB each in a row of their own from the bottom, ordered ABBA BAAB, so each pair is common-centroid in both axes; Ccm in a column at each end |
| dcfa_amp | input pair, tail, sinks and NMOS cascodes, each pair common-centroid; the bias diodes and slew-boost devices, and the CMFB sinks common-centroid; the fold sources, the PMOS cascodes and the CMFB tails common-centroid; the PMOS bias and boost devices, and the two CMFB sense pairs common-centroid in their wells at cms1 and cms2 | none |
| bias | the master sink in a segment of its own, so that its drain, which follows the supply, runs apart from iref, then the NMOS sinks with the reference diode, and their cascodes, each one common-centroid group; the cascode gates, the replicas and the dump's NMOS follower; the PMOS master with its sources common-centroid, and the J source replicas; the dump's PMOS follower and its replica | decoupling of vbcm, ncas, vcsref and vbp |
| clkgen | the seven output drivers' NMOS, then their PMOS, in the core's order of its phase inputs (phi_az, phi_s, phi_t, phi_h, phi_d, phi_c, phi_r), the true and complement drivers of a phase side by side between the inverter and the pass gate that feed them; the delay taps and phase gates; the input buffers, the toggle flip-flop and the first taps | none |

The clock generator's script checks that each phase's pair of port columns leaves the bottom edge left of the next pair, in the core's order.

These figures come from the CI run named under Results (`signoff run` of the four analog configurations), on the extracted layouts.

| Block | Size (um) | Area (um2) | Devices |
|---|---|---|---|
| csh_core | 147.7 x 171.5 | 25,333 | 39 |
| dcfa_amp | 132.4 x 85.0 | 11,256 | 33 |
| bias | 174.3 x 126.8 | 22,096 | 33 |
| clkgen | 102.4 x 109.6 | 11,223 | 188 |
| the four together | | 69,908 | |

Each block passes the kit's KLayout DRC deck with no error and matches its schematic in Magic and netgen. Magic extracts one MOS instance for each finger. `layout/merge_fingers.py` joins the parallel fingers of each device into one instance with its summed width and its finger count, and leaves out the dummies, whose terminals are all tied to the bulk (`make extracted` runs the extraction and the merge). The merged netlists hold the schematics' devices and every wiring capacitor of the extractions.

### Couplings to the nodes that DCFA does not attenuate

Charge on dip or din is not attenuated by DCFA, and VA and VB hold the sample, so a net that couples more to one side than to its mirror turns its swing into a differential held error. `layout/coupling.py` (`make coupling`) sums the extracted capacitors between each of these four nodes and every other net, and sets each against the mirror pair (f and r, p and n, and a and b exchanged). The table is its output on the extracted core, largest difference first; the common-mode nets cmt, pg and vcs couple nearly equally to both sides.

| Node, net | Mirror node, net | First (fF) | Mirror (fF) | Difference (fF) |
|---|---|---|---|---|
| va, xf | vb, xr | 7.27 | 0.64 | +6.63 |
| va, ncas | vb, ncas | 1.43 | 0.32 | +1.10 |
| va, vss | vb, vss | 19.62 | 20.36 | -0.74 |
| va, ntail | vb, ntail | 0.10 | 0.50 | -0.40 |
| dip, va | din, vb | 22.14 | 21.76 | +0.38 |
| va, dip | vb, din | 22.14 | 21.76 | +0.38 |
| dip, dop | din, don | 5.96 | 6.33 | -0.37 |
| va, xcopier_g2f | vb, xcopier_g2r | 0.16 | 0.50 | -0.34 |
| va, inp | vb, inn | 0.38 | 0.71 | -0.33 |
| va, pg | vb, pg | 0.37 | 0.66 | -0.29 |
| va, vcs | vb, vcs | 12.48 | 12.77 | -0.29 |
| dip, don | din, dop | 7.40 | 7.12 | +0.27 |
| va, don | vb, dop | 7.36 | 7.12 | +0.23 |
| va, xcopier_g2r | vb, xcopier_g2f | 0.56 | 0.36 | +0.20 |
| va, xcopier_n1f | vb, xcopier_n1r | 0.22 | 0.41 | -0.18 |
| va, xr | vb, xf | 0.22 | 0.39 | -0.17 |
| va, d3f | vb, d3r | 2.59 | 2.46 | +0.12 |
| va, dop | vb, don | 9.17 | 9.05 | +0.12 |
| dip, vss | din, vss | 22.43 | 22.31 | +0.11 |
| dip, xf | din, xr | 0.29 | 0.18 | +0.10 |
| dip, d3r | din, d3f | 0.07 | 0.16 | -0.09 |
| va, d3r | vb, d3f | 0.08 | 0.17 | -0.09 |
| dip, vdd | din, vdd | 0.29 | 0.21 | +0.08 |
| dip, vb | din, va | 1.88 | 1.82 | +0.06 |
| va, din | vb, dip | 1.82 | 1.88 | -0.06 |
| dip, d3f | din, d3r | 0.13 | 0.07 | +0.06 |
| va, xcopier_n1r | vb, xcopier_n1f | 0.26 | 0.31 | -0.06 |
| va, vbtail | vb, vbtail | 0.11 | 0.06 | +0.05 |
| dip, vcs | din, vcs | 0.08 | 0.13 | -0.05 |
| dip, vbtail | din, vbtail | 0.21 | 0.26 | -0.04 |
| va, cmt | vb, cmt | 2.45 | 2.46 | -0.01 |
| dip, phi_az | din, phi_az | 0.17 | 0.17 | -0.00 |
| dip, cmt | din, cmt | 0.29 | 0.29 | +0.00 |
| dip, pg | din, pg | 2.35 | 2.35 | +0.00 |

| Node | Mirror node | Total (fF) | Mirror total (fF) | Apart | Limit |
|---|---|---|---|---|---|
| dip | din | 99.25 | 98.78 | 0.48% | 1%, pass |
| dop | don | 83.52 | 83.24 | 0.34% | 1%, pass |

The totals are checked in CI (`make coupling`, within 1%). The largest difference, va to xf against vb to xr, changed the held gain by about 2 ppm when balanced in a scratch copy of the extracted netlist (Design failures, "Model short of the X nodes' coupling onto dip and din").

### Rule script

`layout/rules.py` (`make rules`, run by `make check`) measures two of the kit's rules on each block's GDS, with the layer numbers read from the kit's `sg13g2.lyp`. It fails when it cannot read the GDS or the layer table, or when the table lacks a layer.

| Rule | Measured as |
|---|---|
| LU.b | every point of N+ Activ outside an NWell (Activ not under pSD, gate areas included) lies within 20 um of a contacted P+ substrate tie |
| M1.e, M2.e to M5.e | 0.22 um beside Metal1 wider than 0.3 um, 0.24 um beside Metal2 to Metal5 wider than 0.39 um, over a parallel run above 1 um |
| M1.f to M5.f | 0.6 um beside a line wider than 10 um over a run above 10 um |
| TM2.bR | 5 um beside TopMetal2 wider than 5 um over a run above 50 um |

The kit's own LU.b check flags only an N+ area that lies wholly beyond 20 um, so the script is the stricter of the two. It passes every rule on every block. Its tests (`tests/test_rules.py`) draw small layouts with known answers, on both sides of each limit.

The planted layout fault (`tests/faults/narrow_cap_gap.patch`) draws the capacitor columns 1.6 um apart, which leaves 0.4 um between Metal5 bottom plates. The rule script reports M5.f, and the kit's deck reports TM1.b, because the TopMetal1 tabs of neighbouring columns come closer than 1.64 um as well.

## Timing

The toggle flip-flop divides clk2x (4 MHz) on its rising edge, so track and hold last 250 ns each. rst_n is asynchronous and active low. Its release may fall at any phase of clk2x outside the toggle flip-flop's recovery and removal window, which lies between 0.42 ns and 0.10 ns before a rising edge at every corner (`make review-reset`), and the first rising edge after the release starts the first hold. Samples are valid from the second hold on. The benches release it at the falling edge at 1125 ns, and their post scripts fail when a level has no settled sample or the step is sampled more than 200 ns after it starts, which is what a shifted first hold would do. The datasheet (`doc/datasheet.md`) gives the window at each corner. The converter must finish its read before phi_h starts to fall, because S2 starts to open at about 87% of that fall and the held current collapses in the last 0.4 ns. The benches take the held value as the mean over the 100 ns before phi_h leaves 90% of VDD. During reset the circuit tracks with the Ccm refresh closed, S5 open and the dump switches closed, so vdump sets the X nodes.

| Phase | Drives | High in |
|---|---|---|
| phi_az | S4A S4B (DCFA auto-zero) | track, falls first and rises last |
| phi_s | S1A S1B (sampling) | track, falls after phi_az |
| phi_t | S3 (input) | track, falls after phi_s |
| phi_h | S2 (output) | hold, rises after phi_t falls |
| phi_r, phi_r_b | S6 and the Ccm refresh | hold and reset |
| phi_d | dump switches | hold and reset |
| phi_c, phi_c_b | S5 (Ccm to VCS) | track, not in reset |

## Use

The tools are those of the machine image: ngspice, the IHP SG13G2 kit under `PDK_ROOT`, Python 3, Icarus Verilog, Yosys and OpenROAD with the stock OpenROAD flow under `FLOW_HOME` (`/opt/orfs/flow` when unset), and the sign-off command `signoff`. The project needs `signoff` as its sign-off tool, and only a run whose last line is SIGNOFF PASS is signed off. Python packages are installed from `requirements.txt`.

Run the tests of the measurement code:

    python3 -m pip install -r requirements.txt && make test

Build the netlists, run the tests, then `signoff run` on each configuration in `signoff/`, and print the pending list (this is what CI runs):

    make check

While designing, one bench runs at one corner with `signoff sim signoff/isocash.toml BENCH --corner tt`. A bench that probes a device or a net that the extracted core no longer has runs with `--schematic`, which takes the blocks without their wire loads. The checks of the design review, the loop-gain probe, the gain terms and the crossings are make targets outside CI (`make review`, `make loop-probe`, `make gain-terms`, `make crossings`), and so are the datasheet's analyses (`make review-dcfa`, `make review-supply`, `make review-release`, `make review-ripple`, `make review-converter`), the clock generator's gaps and vbp in the gap before phi_h (`make review-gaps`, `make review-vbp`), the comparison of figures across three values of ngspice's chgtol (`make review-chgtol`) and the edge comparison of the clock generator with its RTL (`make logic-edges`). `make model`, `make logic` and `make flow` run the model, the logic bench and the flow alone. After a whole run, `make datasheet RUN='...'` writes the datasheet's table of figures and `make plots` its plots, and after `make review-ripple` and `make review-converter`, `make plots-sweeps` draws their curves.

## Repository

`cells/` holds the blocks, `model/` the behavioural model and its testbench, `rtl/` the clock logic, `tb/` its testbench and reset test around the model, `flow/` the stock flow's configuration, constraints and script, `layout/` the layout script of the core, the merge of its extracted fingers, its picture script and the rule script, `benches/` the ngspice decks and their post scripts (`measure.py` holds the measurements), `signoff/` the configurations, the locked limits and the pending list, `tests/` the tests of the measurement code and the planted faults, and `doc/` the datasheet, the design review, the failure notes, the crossings, the run times and the plots.
