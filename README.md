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

Every figure below is from the schematic with estimated wire loads, simulated in ngspice 45 with the kit's PSP models. None is from the behavioural model, which is not built yet. The core has since been drawn (see Layout), and every row of `signoff/isocash.toml` now runs on its extraction, but this table has not been rerun on it. Rows that are not met or not built are listed in `signoff/pending`, which CI prints. This section is the datasheet of the first whole circuit.

The figures come from one `signoff run` of this circuit (the run of the commit that brought the 3 pF hold capacitors), except for the start-up at tt and ss_hot, which did not finish.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Held error, DC levels and common-mode step (uA) | 4 | 0.56 | 1.72 | 0.95 | 0.71 | met |
| Pedestal spread, 17 levels (uA) | 0.2 | 0.198 | 0.408 | 0.297 | 0.101 | not met |
| Pedestal spread, worst of 16 mismatch seeds (uA) | 0.4 | 0.204 | | | | met |
| Step -180 to +180 uA, error after 200 ns (uA) | 0.36 | 2e-5 | 2e-5 | 8e-5 | 2e-5 | met |
| THD, 0.8 of full scale (dBc) | -60 | -70.6 | -66.7 | -70.6 | -73.8 | met |
| Phase margin, sample loop (deg) | 50 | 67.7 | 54.5 | 63.6 | 68.8 | met |
| Phase margin, copier common-mode loop (deg) | 50 | 71.9 | 69.1 | 70.3 | 70.5 | met |
| Start-up, eighth sample after release (uA) | 4 | no value | no value | 0.58 | 0.69 | pending |
| Dynamic range, estimate from .noise (dB) | 62 | | 62.9 | | | met |
| Power (mW) | 5.5 | 2.59 | | | | met |

The start-up runs at tt and ss_hot stall in ngspice on the kit's antenna diode that clamps the input pins, and are listed as pending. The DCFA loop benches, the behavioural model, the clock logic with its flow, the drawn core, the planted faults and the runs at the crossings of the ranges are not built yet and are listed there too. The stretch rows stand at -66.7 dBc of THD (met, against -66 dBc) and 62.9 dB of dynamic range (against 68 dB).

The pedestal error is a pure gain error, largest at ss_hot (`doc/pedestal.png`). The held outputs at tt follow half the differential input, common mode removed (`doc/function_tt.png`). Both plots are drawn by `doc/plots.py` from the same run (`make plots`, which needs matplotlib).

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

These figures come from `signoff run signoff/isocash_core.toml` of the extracted layout.

| Item | Figure |
|---|---|
| Size | 129.6 x 166.8 um, 21,629 um2 (csh_core.area_um2) |
| DRC, the kit's KLayout deck | no error |
| LVS, Magic and netgen | match |
| Wiring capacitance, Magic | 1041 fF in all (csh_core.wiring_fF) |
| Wiring capacitance of X (xf, xr) | 43.8 fF, 33.1 fF |
| Wiring capacitance of VA, VB | 127.6 fF, 107.8 fF, of which 28.4 fF between them |
| Step settling, core_step_settling | 0.0013 uA at tt, 0.0009 uA at ss_hot, 0.0012 uA at ss_cold, 0.0018 uA at ff_cold (limit 0.36 uA) |
| Step run time, extracted core | 108 s at tt, 105 s at ss_hot, 115 s at ss_cold, 133 s at ff_cold |

The step bench ran on the extracted core with the other three blocks as schematics, so signoff counts the row as met on the schematic and fails it, which stands in `signoff/pending`. The same bench through `signoff sim signoff/isocash.toml step --corner tt` gives the same 0.0013 uA in 109 s, against 64 s with the schematic core (doc/runtime.md). The extraction holds one MOS instance for each finger, 139 of them (24 in dummies) against 30 in the schematic, which is the most likely reason for the longer runs. This was not measured apart. VA carries about 20 fF more than VB, because its columns take the two outer edges of the array, beside Ccm, and the centre pair.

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

The toggle flip-flop divides clk2x (4 MHz) on its rising edge, so track and hold last 250 ns each. rst_n is asynchronous and active low. It must be released at a falling edge of clk2x, that is 125 ns from either rising edge, and the first rising edge after the release starts the first hold. Samples are valid from the second hold on. During reset the circuit tracks with the Ccm refresh closed, S5 open and the dump switches closed, so vdump sets the X nodes.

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

The tools are those of the machine image: ngspice, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 and the sign-off command `signoff`. The project needs `signoff` as its sign-off tool, and only a run whose last line is SIGNOFF PASS is signed off. Python packages are installed from `requirements.txt`.

Run the tests of the measurement code:

    python3 -m pip install -r requirements.txt && make test

Build the netlists, run the tests, then `signoff run` on each configuration in `signoff/`, and print the pending list (this is what CI runs):

    make check

While designing, one bench runs at one corner with `signoff sim signoff/isocash.toml BENCH --corner tt`.

## Repository

`cells/` holds the blocks, `layout/` the layout script of the core, its picture script and the rule script, `benches/` the ngspice decks and their post scripts (`measure.py` holds the measurements), `signoff/` the configuration, the locked limits and the pending list, `tests/` the tests of the measurement code, and `doc/` the design review, the failure notes and the run times.
