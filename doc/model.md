# Model

The Python model in model/ predicts gain, S11, noise figure, output balance, step error and IIP3 of
Goosteer for every code. It is a set of node equations over the core's signal nets, and every
element in them comes from a block simulation at the same corner. The drawn core's blocks are
cut from its extracted netlist, so their devices and wiring are the layout's. `python3 -m
model.bench` runs all of it through signoff at each corner (the `model` bench of
signoff/goosteer.toml) and prints the model's figures beside the whole circuit's.

## How the model is built

At each corner the bench runs five kinds of deck in its own folder.

| Deck | What runs | What the model takes from it |
|---|---|---|
| circuit | The whole circuit at code 8 in the bench fixture: lnta_core extracted, lnta_bias and lnta_cmfb as schematics | The DC level of every bias line and signal node, the supply power, the outputs at 20 MHz and 0.1 to 3.6 GHz for the agreement figures, and the noise density of vbn, vgpp, vgpn, vbm and vcm1 at 1.8 GHz |
| admittance | Every block of the core with each port held at its level from the circuit deck, driven in turn by 1 V AC | The admittance matrix of the stage (x, y), the follower (y, yf), all sixteen cells enabled and disabled (gn, gp, out), the output loops (outp, outn), and every passive of the core and the load |
| noise | One stage, one follower, cell 3 of each bank enabled and disabled, and the loops, with their ports held | The short-circuit noise current of each at 1.8 GHz, and for the stage the whole correlation of its currents at x and y |
| sweeps | The same blocks on a 21 by 21 DC grid | The second- and third-order terms of each nonlinear current |
| mismatch | The stage (on the bias block's own vbm and vcm1, and on ideal levels), the follower and the sixteen cells, each at its own operating point, once without mismatch and with seeds 1 to 20 | Each block's admittance in every sample over its nominal value |

The blocks come from the extracted lnta_core by net name. A device that touches one of Mn1's, Mp1's
or the follower's inner nets, or a cell's, belongs to that block, and Rf and the follower's sink
are placed by the signal nets they join. The passives left over (Cin, Rpd, the coupling caps, the
gate bias resistors and Ceq) are simulated one by one. A device that fits no block stops the
bench. Wiring that couples two signal nets stays in the node equations, and pieces of metal that
touch no device are folded in by Kron reduction, so a floating piece between two nets becomes a
series capacitance rather than a load to ground.

## Node equations

The signal nets are in (the pad), x, y, yf, the four bank gate nets, outp and outn. At each
frequency the model stamps every block's admittance matrix and the extracted wiring into one
matrix Y, with the source as its Norton equivalent at the pad, 2 V of EMF behind 50 ohm and the
fixture's bond wire (1 nH, 0.57 ohm) and 150 fF pad. Code k stamps the enabled matrices of cells 0
to k-1 and the disabled ones of the rest. Solving Y V = I gives every node voltage, and

| Figure | Expression |
|---|---|
| Gain | 20 log10 abs(V(outp) - V(outn)), since half the EMF is 1 |
| S11 | 2 v(port)/E - 1, with v(port) the node between the source resistor and the bond wire, as the band bench reads it |
| Balance | 20 log10 abs(V(outp)/V(outn)) and the phase of -V(outp)/V(outn) |

Because each block is measured with all its ports held, its matrix keeps the couplings through it
(Rf, Cgd, the follower's gate-source capacitance), so Av, Af, the y pole and Ceq's lag are not
separate parameters but come out of the solution as V(y)/V(x), V(yf)/V(y) and the phase of
V(outp).

## Noise

Each noise source is a current injected at the node where the block meets the node equations,
and the model sums its share of the differential output noise. With Z = inverse of Y (source
included) and zd the row Z(outp) - Z(outn), a current i at node n gives abs(zd(n))^2 S_i at the
output. The noise factor is one plus the sum of the shares against the source's own (50 ohm at
290 K).

| Term | Source of the figure |
|---|---|
| Input network | The bond wire's 0.57 ohm and Rpd, thermal at the corner's temperature |
| Rf | Its current between x and y, read from the stage's noise run |
| Matching devices | The stage's short-circuit currents at x and y with Rf's share removed. The run reads abs(ix), abs(iy), abs(ix + iy) and abs(ix + j iy), which give the whole complex correlation, so the cancellation between the two outputs comes out of the node equations |
| Follower | Its short-circuit current at yf |
| Ap and An banks | Each enabled and each disabled cell's output current, and the gate bias resistors' thermal current on the gate nets |
| Loops | The loop block's currents at outp and outn |
| Bias | The noise of vbn, vgpp and vgpn through the gate bias resistors, and of vbm and vcm1 through the stage's own transfer from those pins |

The loads' own noise is not counted, as in the noise bench.

## IIP3

Each nonlinear element is a current drawn from a node and controlled by node voltages, with its
second- and third-order terms fitted to its DC sweep (a polynomial of degree 6 along one axis, or
a two-variable polynomial of degree 5 on the grid).

| Element | Control | Drawn from | Sweep |
|---|---|---|---|
| Cell NMOS, PMOS, output | its gate net, or the output | outp or outn, times 8 | 60 mV, 150 mV at the output |
| Stage | x and y together | y | 30 mV on x, 150 mV on y |
| Mp1 | its gate, which the stage's own transfer gives from x and y | y | 30 mV |
| Follower | its gate (from y and yf through the follower's transfer) and yf together | yf | 60 mV each |

Two tones at 1.80 and 1.78 GHz drive the source. Second-order currents at the tones' sum,
difference and harmonics are solved through the node equations at their own frequencies (20 MHz,
3.56 to 3.6 GHz, read at the nearest point of the grid), mix again in every element with the
fundamentals, and give the products at 2f1 - f2 and 2f2 - f1. The stage's distortion thereby
reaches the Ap bank through Rf and x as well as the An bank through the follower. IIP3 is the
available power per tone at which each product's extrapolation meets its tone, and the row takes
the worse of the two.

What the model leaves out: the nonlinearity of capacitances (junctions and gate charge), the
cross terms between the cells' gates and output and between Mp1's gate and y, the DC shift of the
operating point under a large signal, and every product above third order.

## Results at the five corners

Figures from the model bench of `signoff run signoff/goosteer.toml` of the balance revision
(the run recorded in the README), with
lnta_core extracted from its layout and lnta_bias and lnta_cmfb as schematics. The transistor
columns are the circuit deck of the same bench, code 8, without mismatch.

| Corner | Gain at 1.8 GHz, model / transistors (dB) | Balance at 0.1 GHz, model / transistors (dB) | Balance at 1.8 GHz, model / transistors (dB) | Largest balance error (dB) |
|---|---|---|---|---|
| tt | 13.956 / 13.949 | +1.00 / +1.05 | +0.02 / +0.05 | 0.04 |
| ss_cold | 13.086 / 13.083 | +2.13 / +2.15 | +0.77 / +0.80 | 0.03 |
| ss_hot | 12.186 / 12.183 | +2.96 / +2.99 | +1.65 / +1.68 | 0.03 |
| ff_cold | 15.183 / 15.175 | -0.36 / -0.30 | -1.06 / -1.02 | 0.06 |
| ff_hot | 14.348 / 14.339 | +0.63 / +0.70 | +0.01 / +0.05 | 0.07 |

The model agrees with the extracted transistors within 0.01 dB on code-8 gain and within 0.07 dB
on the balance at every corner. The model bench takes about 2 CPU minutes a corner, half of it
the twenty mismatch samples. The balance moves 3.3 dB at 0.1 GHz and 2.7 dB at 1.8 GHz from
ff_cold to ss_hot in both, so the model shows the same split over corners as the transistors.

| Corner | NF at code 8, model / noise bench (dB) | Rf | Matching devices | Follower | Ap bank | An bank | Loops | Input network |
|---|---|---|---|---|---|---|---|---|
| tt | 3.52 / 3.48 | 0.208 | 0.410 | 0.075 | 0.398 | 0.129 | 0.009 | 0.017 |
| ss_cold | 3.06 / 3.03 | 0.164 | 0.329 | 0.063 | 0.327 | 0.119 | 0.009 | 0.013 |
| ss_hot | 4.27 / 4.23 | 0.254 | 0.500 | 0.106 | 0.568 | 0.212 | 0.016 | 0.020 |
| ff_cold | 2.79 / 2.76 | 0.160 | 0.301 | 0.053 | 0.287 | 0.081 | 0.006 | 0.014 |
| ff_hot | 3.89 / 3.85 | 0.245 | 0.442 | 0.088 | 0.501 | 0.144 | 0.011 | 0.021 |

The shares are each term's addition to the noise factor. The bias term is under 4e-5 at every
corner. The model's NF stands 0.03 to 0.05 dB above the noise bench of the same run. A per-device noise
summary of the whole circuit at tt, grouped by the same blocks, gives the stage 0.615 against the
model's 0.618, the Ap bank 0.382 against 0.398, the An bank 0.126 against 0.129 and the follower
0.076 against 0.075 (a probe deck run once at tt, not part of the bench). We expect the Ap bank's
excess to come from measuring a cell's noise with its gates held, which leaves out the part of
its noise that returns through the gate net, but that was not checked.

| Corner | IIP3, model (dBm) | IIP3, transistors, worse product (dBm) |
|---|---|---|
| tt | +1.83 | -3.02 |
| ss_cold | -1.28 | |
| ss_hot | -1.73 | -4.37 |
| ff_cold | +5.34 | |
| ff_hot | -0.16 | |

The transistor figures are the two-tone runs of doc/iip3.md at -25 dBm a tone, made before the
balance revision changed the replica servo (the stage current moved by under 2% at tt and ss_hot). There the intercept
measured at -37 dBm is 2 dB higher at tt (-0.8 dBm), because higher orders already act at
-25 dBm, which the model leaves out. The rest of the difference, about 2.6 dB at tt, is what the
model leaves out above. Both products of the model are within 0.15 dB of each other, and the
transistor run gives them within 0.6 dB once its output drift is fitted, so the model's figure is
compared with the worse product. The model's IIP3 is optimistic by 3 to 5 dB against the
transistors, and the row's margin (8 dB at ss_hot) is larger than that.

## Mismatch

The model's Monte Carlo takes twenty seeded samples of the blocks that set the balance, each
simulated at its own operating point with the kit's mismatch models. Every sample scales each
block's admittance by its sample-over-nominal ratio, and the node equations give every code's gain
and balance. A group is varied alone to see what it adds.

| Corner | Worst balance, codes 1 to 8 (dB) | Worst phase (deg) | Worst step error (dB) | Least range (dB) | Stage current sigma (%) |
|---|---|---|---|---|---|
| tt | 0.69 | 3.75 | 0.63 | 17.43 | 5.0 |
| ss_cold | 1.65 | 3.98 | 0.59 | 17.47 | 7.2 |
| ss_hot | 2.32 | 4.67 | 0.61 | 17.45 | 4.9 |
| ff_cold | 1.86 | 3.67 | 0.63 | 17.44 | 5.2 |
| ff_hot | 0.79 | 4.75 | 0.69 | 17.38 | 5.0 |

Sigma of the code-8 balance at 1.8 GHz over the twenty samples, in dB:

| Corner | All | Stage current (bias block) | Stage devices | Follower | Cells | Unit bias (vbn) |
|---|---|---|---|---|---|---|
| tt | 0.24 | 0.27 | 0.19 | 0.06 | 0.06 | 0.03 |
| ss_cold | 0.26 | 0.24 | 0.10 | 0.04 | 0.06 | 0.04 |
| ss_hot | 0.20 | 0.20 | 0.13 | 0.07 | 0.05 | 0.03 |
| ff_cold | 0.26 | 0.32 | 0.22 | 0.04 | 0.06 | 0.03 |
| ff_hot | 0.26 | 0.32 | 0.23 | 0.08 | 0.07 | 0.02 |

The stage current's own spread from the bias block is still the largest shared source, 0.20 to
0.32 dB. The replica servo of the balance revision (Mp1/4 carrying a long target, its drain held
at ycopy) brought its sigma from 6.5 to 11.8% down to 4.9 to 7.2%, still far above the 1.5% the
balance budget allows, since what is left is the main core's own spread and Mp1r's offset
against Mp1. With ideal levels on vbm and vcm1 the stage current spreads by 0.7 to 2.9%.
The cells and the unit bias add about 0.05 dB, because every code of a sample moves alike, as the
transistors show. "Stage current" is the sample with its bias over the same sample on ideal
levels, so it and "stage devices" overlap and the groups do not add as squares to "All". The
model's samples are its own draws, so their worst figures are compared with the codes bench's only
in spread, not sample by sample.

## Planted fault

tests/faults/unit_replica_tenth.patch types the unit replica's current source in lnta_bias 1.2 um
wide instead of 12 um, so vbn sets a tenth of the unit current and the cells run near weak
inversion. The sign-off run above reports it caught by the IIP3 row at ss_cold (-10.89 dBm), with
up to -6.5 dBm at the other corners. Slips of a third gave -3.5 to -5.5 dBm and were not kept
(doc/failures.md).

## Tests

tests/model/ holds the model's known-answer tests. An ideal LNTA of textbook blocks checks the stage
gain (gm Rf - 1)/(1 + Rf/ro), the input match, both paths alone (Gmp = 0, Gmn = 0, Af = 0.5), the
antiphase of the outputs and a sign slip, Ceq's lag on outp alone, and the steps of 20 log10(k/8).
The noise tests check the bond wire's share, the cancellation of the matching devices' noise on
the balance condition and its closed form without the An path, Rf's noise reaching only the An
path, and the correlation read from the four stage readings. The IIP3 tests check the textbook
intercept of a cubic transconductor, 3 dB for twice the cubic term, no third order from a square
law that does not feed back, cancellation between the paths, second-order mixing downstream and
through Rf, and the fits. The mismatch tests pick the worst sample in either order. Garbled,
missing or short simulator output and a netlist with a stray device fail.
