# Isocash

Isocash is a fully differential current sample-and-hold for the readout column of an infrared detector chip, on IHP SG13G2 with 3.3 V sg13_hv MOS. It samples a differential current of ±200 uA at 2 MS/s and returns the held current to the column converter during the hold phase. The memory is a class-A dynamic current copier whose gate charge sits on the input of a five-transistor unity-gain buffer. Differential clock feedthrough attenuation (DCFA) keeps the charge of the sampling switches out of the held differential value: a fully differential amplifier, coupled to the buffer inputs VA and VB through C1 to C4, holds VA - VB while the sampling switches open. The technique follows Wu, Chen and Cho, "Precise CMOS Current Sample/Hold Circuits Using Differential Clock Feedthrough Attenuation Techniques", IEEE Journal of Solid-State Circuits, 1995, Sections II and III.

```
 clk2x rst_n                                              iref (10 uA in)
    |    |                                                    |
 +--v----v--+ phi_az phi_s phi_t phi_h phi_r phi_d phi_c  +-----v-----+
 |  clkgen  |---------------------------+                 |   bias    | vbp vbcm vbtail vcsref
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

The datasheet (`doc/datasheet.md`) gives the ports, the timing, the reset rule, the operating range and every figure with its corner, limit, source and run. The table below summarises it. Every figure comes from one `bash .ci/run` on a clean clone (commit ab5d26c, 21.1 minutes on 8 cores), simulated in ngspice 45 with the kit's PSP models, in Icarus Verilog 13 and in the stock OpenROAD flow. The rows of `signoff/isocash.toml` run on the extracted core (`make extracted`), with the amplifier, the bias and the clock generator as schematics with their estimated wire loads. Both configurations end as signed off except for the row listed in `signoff/pending`, which CI prints: `signoff run signoff/isocash.toml` gave SIGNOFF PASS, and `signoff/isocash_core.toml` SIGNOFF OPEN for the one row that signoff misjudges (see Layout).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source | Status |
|---|---|---|---|---|---|---|---|
| Held error, DC levels and common-mode step (uA) | 4 | 1.05 | 2.26 | 1.36 | 0.22 | extracted core | met |
| Pedestal spread, 17 levels (uA) | 0.2 | 0.031 | 0.044 | 0.027 | 0.016 | extracted core | met |
| Pedestal spread, worst of 16 mismatch seeds (uA) | 0.4 | 0.055 |  |  |  | extracted core | met |
| Step -180 to +180 uA, error after 200 ns (uA) | 0.36 | 0.0006 | 0.0038 | 0.0003 | 0.0014 | extracted core | met |
| THD, 0.8 of full scale (dBc) | -60 | -71.0 | -67.0 | -70.9 | -74.1 | extracted core | met |
| Phase margin, sample loop (deg) | 50 | 82.8 | 79.3 | 83.1 | 81.8 | extracted core | met |
| Phase margin, copier common-mode loop (deg) | 50 | 69.9 | 70.1 | 68.2 | 70.4 | extracted core | met |
| Phase margin, DCFA hold loop (deg) | 50 | 73.7 | 74.7 | 74.2 | 72.4 | extracted core | met |
| Phase margin, amplifier common-mode loop (deg) | 50 | 70.8 | 72.5 | 71.3 | 68.0 | extracted core | met |
| Start-up, eighth sample after release (uA) | 4 | 0.74 | 1.81 | 1.06 | 0.19 | extracted core | met |
| Dynamic range, estimate from .noise (dB) | 62 |  | 63.16 |  |  | extracted core | met |
| Power (mW) | 5.5 | 2.70 |  |  |  | extracted core | met |
| Model against its own transistor pedestal (uA) | 0.05 | 0.012 | 0.010 | 0.012 | 0.011 | model and extracted core | met |
| Model SNDR over 4096 samples (dB) | stretch | 60.5 | 61.1 | 61.2 | 59.9 | model | printed |
| Clock logic bench, failed checks and unknown outputs | 0 | 0, 0 |  |  |  | RTL and model in Icarus | met |
| Stock flow of the clock logic, violations | 0 | 0 |  |  |  | kit's 1.2 V cells | met |
| Stock flow, setup and hold slack at the slow corner (ns) | 0 | 0.151, 0.395 |  |  |  | kit's 1.2 V cells | met |
| Stock flow, setup and hold slack at the fast corner (ns) | 0 | 0.579, 0.106 |  |  |  | kit's 1.2 V cells | met |
| Core alone, step error after 200 ns (uA) | 0.36 | 0.0006 | 0.0038 | 0.0003 | 0.0014 | extracted core | met, open in signoff (see Layout) |

All four planted faults are caught in that run: the input switch that opens first (function_tt), the input switches drawn at a tenth of their width (pedestal_spread, 0.23 uA at tt and far beyond at the slow corners, a fault that also moves the model's pin swing from 1.21 to 3.96 mV/uA and its pedestal spread from 0.015 to 0.125 uA at tt, in a `signoff sim` of the model on a patched copy), phi_s falling before phi_az in the RTL (logic_bench), and the capacitor columns drawn too close (the rule script, in the core's configuration).

The stretch rows stand at -67.0 dBc of THD at ss_hot (against -66 dBc, met) and 63.16 dB of dynamic range at ss_hot (against 68 dB, not met). The dynamic range is an estimate from .noise in two static states, because ngspice has no periodic noise analysis: what stays on VA at the opening of S4 is v(va,vb) - (1 + Cp/C1) v(dip,din) of the track state, and the read window's noise comes from the hold state.

The checks of the design review are recorded make targets, outside CI, and `doc/design_review.rst` names each run. Except for `make review-cmfb`, `make review-reset` and the datasheet's analyses, they ran before the last change of the design (Ccm of 1 pF and S5 of 12 um), which touches only the copier's common-mode loop. The main figures are:

| Check | Figure | Source and run |
|---|---|---|
| Sample loop gain by double injection between X and S1 | 81.6 deg at 25.7 MHz at tt, 80.3 deg at 17.9 MHz at ss_hot | schematic, `make loop-probe` |
| Vds - Vdsat over the 17 levels, in track and in hold | at least 155.9 mV at ss_hot and 134.8 mV at ss_cold (N2f, N2r) | schematic, `make review-headroom` |
| +1 uA input step into N1f and N1r | +0.99987 and -0.99989 uA | schematic, tt, `make review-n1` |
| P1 gates against VCS in track | 0.62 to 0.67 of VCS's step at the four corners | extracted core, `make review-cmfb` |
| Step 177.9 and 157.9 ns before the sampling instant | 0.0090 and 0.0128 uA at ss_hot | extracted core, `make review-step` |
| Recovery and removal of the toggle flip-flop | recovery 0.35, 0.475, 0.375 and 0.25 ns, removal 0, 0.025, 0 and 0 ns at tt, ss_hot, ss_cold and ff_cold | schematic with wire loads, `make review-reset` |
| Edge comparison of the transistor clock generator with the RTL | no differing edge of 111 at tt, none at ss_hot, ss_cold and ff_cold | schematic with wire loads, `make logic-edges` |
| Release of rst_n 1 ns after a rising edge of clk2x | first hold sampled at 1252 ns, worst level error 1.05, 2.26 and 0.22 uA at tt, ss_hot and ff_cold | extracted core, `make review-release` |
| Pedestal spread on the schematic | 0.052, 0.073, 0.047 and 0.038 uA at tt, ss_hot, ss_cold and ff_cold | schematic without wire loads, `signoff sim ... pedestal --schematic --samples 0` |
| Held noise by a seeded trrandom current against .noise | measured over predicted variance 0.942 with 2 ns steps and 0.953 with 20 ns steps at ss_hot, limit 30% | schematic, `make review-noise` |

The six crossings of the specification's ranges are in `doc/crossings.md`, and the effect of DCFA against the reference paper's Table I and the supply rejection are in the datasheet (`make review-dcfa`, `make review-supply`). The pedestal error is a gain error, largest at ss_hot (`doc/pedestal.png`). The held outputs at tt follow half the differential input, common mode removed (`doc/function_tt.png`). These plots and those of the datasheet are drawn by `doc/plots.py` from the run folders of the CI run named above, on the extracted core (`make plots`, which needs matplotlib).

## Design notes

The held error is a gain error. Its terms are printed by the `gain_terms` bench (`make gain-terms`, schematic): at ss_hot the front end's 10 Mohm gives -0.070 uA between the ends of the range, the P and the N side at X -0.0035 uA each and the DCFA residual -0.0002 uA. The static resistance at X in hold is at least 90 Mohm on the P side and 181 Mohm on the N side at ss_hot (`x_resistance`, schematic).

C1 and C2 are 2.8 pF, because the noise of S4 and of the amplifier that stays on VA falls with them. C3 and C4 are 0.9 pF, because the hold loop's margin falls as C3 grows against CA, and CA and CB are 0.8 pF, so that VA carries about 4.5 pF and the loop's delay, which sets the third harmonic of a held sine, stays as it was. Ccm is about 1 pF, near the gate load of the two J sources, and S5 is 12 um wide, because in common mode the amplifier holds dip and dop only slowly, so VA carries only CA at the copier's common-mode crossover and that loop is faster than the differential one. The boost transistors of the regulated N cascodes are 40/1, so that N2 keeps 100 mV above Vdsat at ss_cold with N1 at 260 uA.

The sample loop's margin is measured on the clocked circuit. The `loop_sample` bench steps the input by 2 uA in the middle of a track, reads the loop's own current at the gates of the memory pair (d3r - d3f), takes the closed-loop gain H as the transform of that response over the transform of the input step, and reads the margin of H/(1 - H). A second-order fit of the step at VA and VB is not used, because the split DCFA capacitors made that response other than second order (doc/failures.md). The two DCFA loops are measured from a charge kick into dop and don in hold, with a second-order fit. The benches' front end is a current source with 10 Mohm and 2 pF whose current folds back smoothly once its pin passes 0.3 V beyond either supply, as the detector's output stage would. It has no junction diode, which stalled ngspice at start-up.

## Blocks

| Block | File | Contents |
|---|---|---|
| csh_core | `cells/csh_core.spice` with `cells/copier.spice`, `cells/buffer.spice`, `cells/switches.spice` | copier, buffer, every switch, CA, CB, C1 to C4 and Ccm |
| dcfa_amp | `cells/dcfa_amp.spice` | fully differential folded cascode with a continuous-time CMFB and a slew boost |
| bias | `cells/bias.spice` | cascoded mirrors from the 10 uA reference, replicas for vbcm, vbtail and vcsref, the PMOS dump follower, vcm_amp and the amplifier's bias current |
| clkgen | `cells/clkgen.spice` | 3.3 V static CMOS gates: input buffers, toggle flip-flop with asynchronous reset, delay taps, phase gates and matched true and complement drivers |
| isocash | `cells/isocash.spice` | the four blocks and the estimated wire loads between them, included by the benches |

Each block has its estimated wire loads in `cells/NAME.wires`, which make inserts into the netlist that is simulated (`build/cells/NAME.spice`).

## Layout

The core is drawn by `layout/csh_core.py` (`make layout`, which writes `build/layout/csh_core.gds`). The script reads every device and its size from the four netlists of csh_core, draws each transistor from the kit's nmosHV and pmosHV PCells and each capacitor from unit cmim PCells, and stops on a device that has no place in its placement table. `doc/layout.png` is drawn from the GDS by `layout/picture.py` (`make picture`).

![csh_core](doc/layout.png)

Transistors sit in three bands below the capacitor array. Each band holds segments of one well or one substrate strip, with a contacted tie along the bottom and the top of each segment and a dummy unit at each end, tied to the bulk. A device is split into units of one or two fingers of its own finger width (W/ng), and a common-centroid segment mirrors its units about the segment centre. Wiring runs on Metal2 tracks beside each band and Metal3 columns across the bands, one column for each net. The columns of f and r nets (X, VA and VB among them) are mirrored about the middle of their loads. Every port is a labelled Metal3 column end on the bottom edge, vdd and vss are two columns at each side.

| Band, from the bottom | Segments |
|---|---|
| J sources and cascodes | P1f, P1r and P3 common-centroid; P2f and P2r common-centroid |
| switches and N cascodes | S5, the Ccm refresh, S6 and the PA loads (vdd well); S1 to S4 and the dump switches, f left and r right; N2f, N2r, NAf and NAr common-centroid |
| mirrors and buffer pair | N1f with N3r and N1r with N3f, one common-centroid segment; P4f and P4r common-centroid in their own well at vcs |

The capacitor array has eight columns of 10 um wide unit plates, mirrored about its centre. The lower row holds C1, C2, C4, C3 and their mirror (two units each), the upper row CA, CB, CB, CA and their mirror (four units each), so every capacitor's centroid is the array centre. Each column has one top plate net, VA or VB, on a TopMetal1 sheet over both rows. The bottom plates of CA and CB form one vss sheet on Metal5. Ccm is split into two units in a column at each end. Plates reach the wiring through a channel below the array, by TopMetal1 tabs and Metal5 to Metal3 stacks.

These figures come from the `signoff run signoff/isocash_core.toml` of the CI run named under Results, on the extracted layout.

| Item | Figure |
|---|---|
| Size | 129.6 x 199.8 um, 25,901 um2 (csh_core.area_um2) |
| DRC, the kit's KLayout deck | no error |
| LVS, Magic and netgen | 37 devices and 22 ports match |
| Wiring capacitance, Magic | 1118 fF in all (csh_core.wiring_fF) |
| Wiring capacitance of X (xf, xr) | 42.5 fF, 34.5 fF |
| Wiring capacitance of VA, VB | 139.9 fF, 125.2 fF, of which 35.4 fF between them |
| Step settling, core_step_settling | 0.0006 uA at tt, 0.0038 uA at ss_hot, 0.0003 uA at ss_cold, 0.0014 uA at ff_cold (limit 0.36 uA) |

The step bench runs on the extracted core with the other three blocks as schematics, so signoff counts the row as met on the schematic only and fails it, which stands in `signoff/pending` with its figures. Magic extracts one MOS instance for each finger, 143 of them with the dummies, which slowed every bench to about twice its time on the schematic. `layout/merge_fingers.py` joins the parallel fingers of each device into one instance with its summed width and its finger count, and leaves out the dummies, whose terminals are all tied to the bulk. `make extracted` runs the extraction and the merge. The merged netlist holds the same 30 devices as the schematic and every wiring capacitor of the extraction, and the step at tt ran in 54 s on it against 109 s on Magic's netlist, with the same error of 0.0013 uA. VA carries about 15 fF more than VB, because its columns take the two outer edges of the array, beside Ccm, and the centre pair.

### Rule script

`layout/rules.py` (`make rules`, run by `make check`) measures two of the kit's rules on the core's GDS, with the layer numbers read from the kit's `sg13g2.lyp`. It fails when it cannot read the GDS or the layer table, or when the table lacks a layer.

| Rule | Measured as |
|---|---|
| LU.b | every point of N+ Activ outside an NWell (Activ not under pSD, gate areas included) lies within 20 um of a contacted P+ substrate tie |
| M1.e, M2.e to M5.e | 0.22 um beside Metal1 wider than 0.3 um, 0.24 um beside Metal2 to Metal5 wider than 0.39 um, over a parallel run above 1 um |
| M1.f to M5.f | 0.6 um beside a line wider than 10 um over a run above 10 um |
| TM2.bR | 5 um beside TopMetal2 wider than 5 um over a run above 50 um |

The kit's own LU.b check flags only an N+ area that lies wholly beyond 20 um, so the script is the stricter of the two. On the core it passes every rule, and the farthest N+ point lies 13.1 um from a tie. Its tests (`tests/test_rules.py`) draw small layouts with known answers, on both sides of each limit.

The planted layout fault (`tests/faults/narrow_cap_gap.patch`) draws the capacitor columns 1.6 um apart, which leaves 0.4 um between Metal5 bottom plates. The rule script reports M5.f, and so does the kit's deck.

## Timing

The toggle flip-flop divides clk2x (4 MHz) on its rising edge, so track and hold last 250 ns each. rst_n is asynchronous and active low. Its release may fall at any phase of clk2x outside the toggle flip-flop's recovery and removal window about a rising edge (at most 0.475 ns before and 0.025 ns after it, `make review-reset`), and the first rising edge after the release starts the first hold. Samples are valid from the second hold on. The benches release it at the falling edge at 1125 ns, and their post scripts fail when a level has no settled sample or the step is sampled more than 200 ns after it starts, which is what a shifted first hold would do. The datasheet (`doc/datasheet.md`) gives the window at each corner. The converter must finish its read before phi_h starts to fall, because S2 starts to open at about 87% of that fall and the held current collapses in the last 0.4 ns. The benches take the held value as the mean over the 100 ns before phi_h leaves 90% of VDD. During reset the circuit tracks with the Ccm refresh closed, S5 open and the dump switches closed, so vdump sets the X nodes.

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

While designing, one bench runs at one corner with `signoff sim signoff/isocash.toml BENCH --corner tt`. A bench that probes a device or a net that the extracted core no longer has runs with `--schematic`, which takes the blocks without their wire loads. The checks of the design review, the loop-gain probe, the gain terms and the crossings are make targets outside CI (`make review`, `make loop-probe`, `make gain-terms`, `make crossings`), and so are the datasheet's analyses (`make review-dcfa`, `make review-supply`, `make review-release`) and the edge comparison of the clock generator with its RTL (`make logic-edges`). `make model`, `make logic` and `make flow` run the model, the logic bench and the flow alone. After a whole run, `make datasheet RUN='...'` writes the datasheet's table of figures and `make plots` its plots.

## Repository

`cells/` holds the blocks, `model/` the behavioural model and its testbench, `rtl/` the clock logic, `tb/` its testbench and reset test around the model, `flow/` the stock flow's configuration, constraints and script, `layout/` the layout script of the core, the merge of its extracted fingers, its picture script and the rule script, `benches/` the ngspice decks and their post scripts (`measure.py` holds the measurements), `signoff/` the configurations, the locked limits and the pending list, `tests/` the tests of the measurement code and the planted faults, and `doc/` the datasheet, the design review, the failure notes, the crossings, the run times and the plots.
