# Goosteer

Goosteer is a wideband (0.6 to 2.7 GHz) single-ended-to-differential variable-gain LNTA on IHP
SG13G2, made to drive a current-mode passive mixer in a multi-band cellular receiver. A
noise-cancelling shunt-feedback inverter matches the 50 ohm source and never changes. Gain steps
by enabling cells of two transconductance banks together: the Ap bank senses the input node x
and drives outp, the An bank senses the matching stage's output y through a source follower and
drives outn. Since both banks are built from one unit cell (five units an Ap cell, one an An
cell), the Gmp/Gmn ratio that balances the outputs and cancels the matching stage's noise holds
at every code, and so does S11. The follower keeps the An gates off y, whose lag would otherwise
spoil the match and the noise cancellation.

```
 source 50 ohm -- 1 nH -- pad --||-- x ---------------------------------> Ap bank, 8 cells x 5 units --+-- outp (Ceq)
 (DC-coupled)             |    Cin    |                                        t0..t7                 |
                         Rpd        +-+-----------+                                                 +-- 50 ohm -- AC ground
                                    | lnta_match  |
                                +Rf-+ Mn1 + casc  +-- y -- lnta_follower -- yf --> An bank, 8 cells x 1 unit --+-- outn
                                |   | Mp1         |                                  t0..t7                    +-- 50 ohm -- AC ground
                                +---+-------------+
 lnta_bias: constant-gm reference with start-up, unit and matching-stage replicas -> vbn vbp vcn vcp vcm1 vbm vcm vtail
 lnta_cmfb: one integrating DC loop per output with a two-sided trim <-> outp, outn
```

Code k (0 to 8) drives the thermometer pins t0 to t(k-1) high and enables k cells in each bank.
Code 0 turns both banks off while the matching stage, the bias and the loops stay on.

## Results

All figures below are from the schematic (no layout is drawn yet), simulated by
`signoff run signoff/goosteer.toml` (from `.ci/run` on a clean clone) on 2026-12-20 at commit
13e3114, worst over the five corners and, for the codes rows, over 20 mismatch samples at each
corner. The first cut works at
the typical corner and misses seven rows elsewhere, which stand in signoff/pending.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| Gain, code 8, 0.6 to 2.7 GHz | at least 9 dB | 11.29 | 8.59 | ss_hot | missed |
| S11, codes 0 to 8 | at most -8 dB | -9.61 | -6.89 | ss_hot | missed |
| Step error, 1.8 GHz | at most 1 dB | 1.31 | 1.44 | ff_cold, sample 16 | missed |
| Gain range G(8) - G(1) | at least 17 dB | 16.75 | 16.63 | ff_cold, sample 16 | missed |
| Output gain imbalance | at most 1 dB | 1.34 | 2.47 | ff_cold, sample 16 | missed |
| Output phase imbalance | at most 10 deg | 8.18 | 10.24 | ss_cold, sample 12 | missed |
| NF, code 8, 1.8 GHz | at most 4.5 dB | 4.19 | 5.13 | ss_hot | missed |
| NF stretch, typical | at most 3.5 dB | 4.19 | | tt | missed (stretch) |
| Transient gain, code 8, -30 dBm tone | at least 9 dB | 12.90 | 10.68 | ss_hot | met |
| Supply power, code 8 | at most 14 mW | 9.75 | | tt | met |
| Output loop phase margin, codes 1 to 8 | at least 45 deg | 67.2 | 59.5 | ff_cold | met |
| Input loop least abs(1 + T) | at least 0.5 | 1.011 | 1.010 | ff_cold | met |
| Start-up after a 100 us ramp | at most 10 us | 0 | 0 | every corner | met |
| IIP3, code 8 (model) | at least -10 dBm | | | | model not built |
| Model against transistors | at most 0.5 dB | | | | model not built |

The tt column of the codes rows is the worst of the 20 samples at tt. The transient bench also
prints the time both outputs take to settle within 30 mV after the code steps 8 to 1, 1 to 0 and
0 to 8. In the same run these were at most 0.68, 0.16 and 2.28 us (ss_hot, ss_hot and ss_cold).

## Using it

Two commands do all the set-up on a fresh machine of the project's kind:

| Command | What it does |
|---|---|
| `make main` | The whole circuit in the time domain at tt: a -30 dBm tone at 1.8 GHz at code 8, then the code steps. Prints gain_db and power_mw. |
| `make test` | Installs pytest, runs the benches' own tests on ideal stand-ins, then `signoff run` on each configuration in signoff/, and prints signoff/pending. CI (`.ci/run`) calls it. |

While designing, `make sim BENCH=codes CORNER=ss_cold` runs one bench at one corner, and
`make blocks CORNER=tt` runs the block benches in benches/blocks/ through scripts/blocksim.

The project needs these tools of the machine image: `signoff` (the sign-off command), ngspice 45,
the IHP SG13G2 kit under $PDK_ROOT, GNU make and Python 3.11. Only a last line of SIGNOFF PASS
from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | One block a file: lnta (top), lnta_core, lnta_match, lnta_follower, lnta_bank, lnta_gm_cell, lnta_bias, lnta_cmfb |
| benches/ | The sign-off benches (band, codes, noise, tran, stab, startup) and fixture.sp (source, bond wire, pad, loads, code pins) |
| benches/blocks/ | Block benches with ideal neighbours, run by scripts/blocksim; headroom.sp prints every signal-path device's margin over Vdsat |
| signoff/ | goosteer.toml, the locked goosteer.limits.toml it includes, and pending |
| tests/ | Known-answer tests of the benches' measurements, with the stand-in circuits in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design_review.rst (the review table) and failures.md (design failures, cause and fix) |

## Bench run times

CPU minutes of the whole run on the schematic (one ngspice thread a run), from the file times of
each run folder. signoff runs the corners and samples side by side, so the spec check of that
run took 11 minutes on 8 cores.

| Bench | Runs | CPU minutes | Longest run |
|---|---|---|---|
| band | 5 | 2.1 | 0.6 |
| codes | 100 | 68.0 | 1.1 |
| noise | 5 | 0.2 | 0.1 |
| tran | 5 | 8.5 | 1.9 |
| stab | 5 | 6.1 | 1.7 |
| startup | 5 | 5.4 | 1.3 |
