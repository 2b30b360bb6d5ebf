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
`signoff run signoff/goosteer.toml` on 2026-12-20 at commit 8572b6f, worst over the five corners
and, for the codes rows, over 20 mismatch samples at each corner. The tt column of the codes rows
is the worst of the 20 samples at tt. The extracted column waits for the drawn core.

| Row | Limit | tt | Worst (schematic) | Where | Extracted | Status |
|---|---|---|---|---|---|---|
| Gain, code 8, 0.6 to 2.7 GHz | at least 9 dB | 11.78 | 9.36 | ss_hot | not drawn | met |
| S11, codes 0 to 8 | at most -8 dB | -12.61 | -9.44 | ss_hot | not drawn | met |
| Step error, 1.8 GHz | at most 1 dB | 2.00 | 2.64 | ss_cold, sample 4 | not drawn | missed |
| Gain range G(8) - G(1) | at least 17 dB | 16.1 | 15.42 | ss_cold, sample 4 | not drawn | missed |
| Output gain imbalance | at most 1 dB | 2.59 | 3.73 | ff_cold, sample 17 | not drawn | missed |
| Output phase imbalance | at most 10 deg | 10.8 | 15.07 | ss_hot, sample 9 | not drawn | missed |
| NF, code 8, 1.8 GHz | at most 4.5 dB | 3.91 | 4.77 | ss_hot | not drawn | missed |
| NF stretch, typical | at most 3.5 dB | 3.91 | | tt | not drawn | missed (stretch) |
| Transient gain, code 8, -30 dBm tone | at least 9 dB | 13.32 | 11.38 | ss_hot | not drawn | met |
| Supply power, code 8 | at most 14 mW | 11.71 | | tt | | met |
| Output loop phase margin, codes 0 to 8 | at least 45 deg | 64.7 | 57.7 | ff_cold | not drawn | met |
| Input loop least abs(1 + T) | at least 0.5 | 1.011 | 1.010 | ff_cold | not drawn | met |
| Start-up after a 100 us ramp | at most 10 us | 0 | 0 | every corner | not drawn | met (see below) |
| Output offset from vcm (project row) | at most 30 mV | 352 | 397.5 | ff_cold, sample 17 | not drawn | missed |
| IIP3, code 8 (model) | at least -10 dBm | | | | | model not built |
| Model against transistors | at most 0.5 dB | | | | | model not built |

The source follower and the matched Rf closed gain and S11 at every corner and brought NF at
ss_hot from 5.13 to 4.77 dB. The codes rows are missed mostly through the output loops: the
first cut's trim loops cannot hold the reworked cells under mismatch (67 of 100 samples more
than 30 mV off vcm), and loops that drive each bank's PMOS gate bias, built and measured at tt,
left the whole circuit without an operating point at ss_cold (doc/failures.md). In that run the
start-up bench stopped at ss_cold with a timestep error 89 us into the ramp. Its maximum step
went from 20 to 10 ns, and `scripts/blocksim benches/startup.sp` then printed ready_us = 0 at all
five corners (run by hand after the sign-off run, not in it).

## Using it

Two commands do all the set-up on a fresh machine of the project's kind:

| Command | What it does |
|---|---|
| `make main` | The whole circuit in the time domain at tt: a -30 dBm tone at 1.8 GHz at code 8, then the code steps. Prints gain_db and power_mw. |
| `make test` | Installs pytest, runs the benches' own tests on ideal stand-ins, then `signoff run` on each configuration in signoff/, and prints signoff/pending. CI (`.ci/run`) calls it. |

While designing, `make sim BENCH=codes CORNER=ss_cold` runs one bench at one corner, and
`make blocks CORNER=tt` runs the block benches in benches/blocks/ through scripts/blocksim. `make crossed` runs each block's shortest bench at the crossings of fast and slow
transistors and passives outside sign-off and writes build/crossed/table.md.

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

Minutes of the whole run on the schematic at commit 8572b6f (one ngspice thread a run), from the
file times of each run folder. signoff runs the corners and samples side by side, so the spec
check of that run took 693 s on 8 cores. The whole run took 84 CPU minutes. Every operating
point still falls back to gmin stepping, which is most of the codes bench's time, and the budget
of 100 CPU minutes with the core extracted is not shown yet. The clean-clone CI run
(`bash .ci/run` with an empty HOME) of commit b164f83 took about 15 minutes of wall time on 8
cores, its spec check 515 s.

| Bench | Runs | CPU minutes | Longest run |
|---|---|---|---|
| band | 5 | 2.4 | 0.6 |
| codes | 100 | 44.4 | 0.7 |
| noise | 5 | 0.5 | 0.1 |
| tran | 5 | 15.0 | 3.2 |
| stab | 5 | 13.6 | 3.1 |
| startup | 5 | 8.3 | 1.8 (at a 20 ns step; the 10 ns step now in the bench costs more) |
