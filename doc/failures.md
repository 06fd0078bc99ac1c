# Design failures

Each entry is a failure met while the first whole circuit was brought up, with its cause and the fix that stands in the design.

## Bias with a zero-current state

The first bias block never started when the whole core was simulated. Every node of its PMOS master sat near VDD and every sink near 0 V. The master's sink was cascoded by a gate (nnc) that was itself fed from the PMOS master, so the zero-current state was a valid operating point. The master sink (xnm0) now has no cascode and takes its current from the reference alone.

## Copier latched high in reset

With the dump node driven by an NMOS source follower, the operating point of the reset state landed with both X nodes at the supply. In that state VA and VB are high, the tail P3 has no headroom, N1 carries nothing and both J sources push 320 uA into vdump, which a follower biased at 50 uA cannot sink. The dump follower is now a PMOS source follower (xsf, 100/0.5) that sinks without limit, biased at 50 uA by PMOS sources, and the dump switches are 8 um wide. Reset also keeps S5 open, so the common mode of X is set by vdump alone and the buffer's source does not close a positive loop through vcsref.

## Common-mode error of the held outputs

The first copier used 20/1 and 40/1 devices for N3 and N1. The held outputs then carried -3.6 uA of common mode each, because N1 sits at about 0.5 V of drain voltage against the 1 V of the N3 diodes and the mirror ratio fell 3% short of k = 2. N1 and N3 are now 2 um long, which brings the common-mode error to about -0.7 uA at tt (function bench, schematic).

## Gain error from the copier output resistance

With 0.5 um cascodes the copier's output resistance was 4.5 Mohm for both sides together, and the held error reached -0.158 uA at +180 uA (function bench at tt, schematic), so the pedestal spread would exceed its limit. P2 and N2 are now 80/2, which gives 12.8 Mohm at tt (operating-point sweep of the copier at 1.2 V, schematic) and -0.114 uA at +180 uA. This term still dominates the pedestal spread and is the first item for the next iteration of the copier.

## Transient stalled on the kit's antenna diode

A transient with a 0.78 um dantenna on the front-end pin never finished: 50 ns of simulated time did not complete in 100 s, while the same deck without the diode ran in 1.3 s. The stall also appeared with a 5 um diode at ss_hot. The bench clamps are now 10 x 10 um dantenna and dpantenna diodes, which ran at all four corners.

## Operating point of the whole circuit

ngspice could not find the operating point of the whole circuit with the supply up, even with the reset state applied, because gmin and source stepping fail on the bias and copier together. The clocked benches therefore ramp the supply and the front-end currents from 0 in 200 ns, so the analysis starts from the unpowered state and the reset holds the circuit in track until rst_n is released at 1125 ns.
