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

Every figure below is from the schematic with estimated wire loads, simulated in ngspice 45 with the kit's PSP models. None is from an extracted layout yet, because the core is not drawn, and none is from the behavioural model, which is not built yet. Rows that are not met or not built are listed in `signoff/pending`, which CI prints. This section is the datasheet of the first whole circuit.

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

`cells/` holds the blocks, `benches/` the ngspice decks and their post scripts (`measure.py` holds the measurements), `signoff/` the configuration, the locked limits and the pending list, `tests/` the tests of the measurement code, and `doc/` the design review, the failure notes and the run times.
