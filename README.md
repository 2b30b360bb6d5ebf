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
 lnta_cmfb: one integrating DC loop per output, driving its bank's PMOS gate bias <-> outp, outn
```

Code k (0 to 8) drives the thermometer pins t0 to t(k-1) high and enables k cells in each bank.
Code 0 turns both banks off while the matching stage, the bias and the loops stay on.

## Results

The schematic column comes from `signoff run signoff/goosteer.toml` on 2026-12-20 at commit
9377b38, with every block as schematic, Ceq at 0.95 pF and the earlier cascode gate levels. The
extracted column and the tt column come from `signoff run signoff/goosteer.toml` on 2026-12-20
with the circuit and bench files of commit ff84260 (run before they were committed), with
lnta_core extracted from its layout (see Layout below) and lnta_bias and lnta_cmfb as
schematics. Each figure is the worst over the five corners and, for
the codes rows, over 20 mismatch samples at each corner; the tt column is the worst of the 20
samples at tt.

| Row | Limit | tt | Worst, schematic | Worst, extracted | Where (extracted) | Status |
|---|---|---|---|---|---|---|
| Gain, code 8, 0.6 to 2.7 GHz | at least 9 dB | 12.68 | 9.42 | 10.54 | ss_hot | met |
| S11, codes 0 to 8 | at most -8 dB | -12.04 | -8.77 | -9.23 | ss_hot | met |
| Step error, 1.8 GHz | at most 1 dB | 0.78 | 0.77 | 0.82 | ss_cold, sample 10 | met |
| Gain range G(8) - G(1) | at least 17 dB | 17.28 | 17.29 | 17.24 | ss_cold, sample 10 | met |
| Output gain imbalance | at most 1 dB | 0.91 | 2.52 | 2.52 | ss_hot, sample 3 | missed, open |
| Output phase imbalance | at most 10 deg | 4.32 | 9.63 | 5.59 | ss_hot, sample 3 | met |
| NF, code 8, 1.8 GHz | at most 4.5 dB | 3.48 | 4.42 | 4.23 | ss_hot | met |
| NF stretch, typical | at most 3.5 dB | 3.48 | 3.62 | 3.48 | tt | met (stretch) |
| Transient gain, code 8, -30 dBm tone | at least 9 dB | 13.92 | 11.33 | 12.15 | ss_hot | met |
| Supply power, code 8 | at most 14 mW | 12.15 | 11.91 | 12.15 | tt | met |
| Output loop phase margin, codes 0 to 8 | at least 45 deg | 69.2 | 63.0 | 62.7 | ff_cold | met |
| Input loop least abs(1 + T) | at least 0.5 | 1.011 | 1.010 | 1.010 | ff_cold | met |
| Start-up after a 100 us ramp, code 8 (reference current within 2%, both outputs within 30 mV and vbm within 10 mV of their final levels) | at most 10 us | 0.51 | 2.94 | 2.54 | ss_hot | met |
| Output offset from vcm (project row) | at most 30 mV | 18.1 | 17.5 | 24.2 | ff_cold, sample 5 | met |
| IIP3, code 8 (model) | at least -10 dBm | +1.83 | | -1.73 | ss_hot | met |
| Model against transistors, code-8 gain | at most 0.5 dB | 0.007 | | 0.010 | ff_hot | met |

Each output loop drives its bank's PMOS gate bias, so the loops hold every output within 25 mV
of vcm under mismatch, and the step error, range and phase rows close. The output gain balance is
the one transistor row still missed. Without mismatch the code-8 outputs stand from -1.02 dB
(ff_cold) to +1.68 dB (ss_hot) apart at 1.8 GHz, because abs(Av) times the follower's gain moves
with the corner, and at ss_hot the stage's abs(y/x) sits within 2.3% of its ceiling, so more
stage current cannot lift the An side there. The balance revision replaced the 1/16 replica and
its copied current by a replica of Mp1 at a quarter size that carries a long target from the
master exactly, while an NMOS pair holds its drain at a copy of y and drives vbm. That took the
stage current's sigma from 6.5 to 11.8% down to 4.9 to 7.2% (model bench) and the worst sample
from 2.80 to 2.52 dB. Three references that hold abs(y/x), and three re-centrings of the bank
ratio, were tried and not kept, because each cost S11, NF or the phase row at another corner
(doc/failures.md, Balance revision). The planted An-from-x fault (schematic and layout patched
together) fails the gain row at 2.84 dB, at ss_hot.

The IIP3 and agreement rows come from the Python model (model/, described in doc/model.md). Its
model and transistor columns are the same run's model bench: the model is built from block
simulations of the extracted core at each corner, and it agrees with the whole extracted circuit
within 0.01 dB on gain and 0.07 dB on the output balance at every corner. A two-tone run on the
transistors (`make iip3`, doc/iip3.md, before the balance revision) gives -3.0 dBm at tt and
-4.4 dBm at ss_hot, 2.6 to 4.8 dB below the model and 5.6 dB above the row. The planted
unit-replica fault fails the IIP3 row at -10.89 dBm, at ss_cold.

The start-up row is taken with a 250 kohm bleed on the reference gate standing for leakage. Its
schematic column was run before vbm joined the settling conditions. At code 0 only the two
one-third trim cells close the output loops, so the outputs settle more slowly, and that case was
not measured.

Supply power at code 8 from the tran bench of the same run (the row binds at tt only):

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Power (mW) | 12.15 | 7.30 | 8.21 | 17.08 | 18.82 |

## Layout

The core is drawn by layout/lnta_core.tcl, one Magic script that places the kit's device
generators and wires them (`make layout` writes build/layout/lnta_core.gds). The 48 units stand in
an array of eight columns by six rows with dummies at the row ends. Each column is one cell, five
Ap units and one An unit, with the An units in the two middle rows alternating between columns,
so both banks are centred on the array in both directions and the cells switched on first sit in
the middle. The coupling caps stand beside the array with their bottom plates on the gates, the
matching stage and follower sit over Cin, and outp and outn leave the array on metal 5 at the far
edge. The core is 564 by 257 um.

![lnta_core layout](doc/lnta_core.png)

`signoff run signoff/lnta_core.toml` gives zero DRC errors, an LVS match (245 devices, 20 ports)
and the planted layout fault (a column typed as the wrong cell) caught by LVS. Its gain row reads
10.54 dB at ss_hot on the extracted core (`signoff run signoff/lnta_core.toml` at 34cbf8f), but signoff holds it open while
lnta_bias and lnta_cmfb have no layout. Extracted wiring adds up to about 5.0 pF; per net, x carries 88 fF, y 40 fF, yf
32 fF, each Ap gate net about 123 fF, each An gate net about 47 fF, outp 193 fF and outn 45 fF.

Magic extracts every finger of a multi-finger transistor as its own device, which made each
bench about ten times slower and gave each lone RF finger the model's single-finger terms. `make
extract` therefore merges each device's fingers back into one instance with ng fingers
(layout/merge_fingers.py, tested in tests/test_merge_fingers.py) and keeps every wiring
capacitance. Both configurations simulate that netlist through the cell's extracted key, and
signoff checks it against the schematic. Only capacitance is extracted, so the resistance of the
long gate and output straps is not in the figures.

## Using it

Two commands do all the set-up on a fresh machine of the project's kind:

| Command | What it does |
|---|---|
| `make main` | The whole circuit in the time domain at tt: a -30 dBm tone at 1.8 GHz at code 8, then the code steps. Prints gain_db and power_mw. |
| `make test` | Installs numpy and pytest, runs the tests of the benches' measurements (on ideal stand-ins), of the model and of the datasheet script, then `signoff run` on each configuration in signoff/, prints signoff/pending, and runs the block benches at tt. CI (`.ci/run`) calls it. |

While designing, `make sim BENCH=codes CORNER=ss_cold` runs one bench at one corner, and
`make blocks CORNER=tt` runs the block benches in benches/blocks/ through scripts/blocksim, which
fails a deck on any ngspice error or when it prints no figure (`make test` runs it at tt).
`make iip3` runs the two-tone IIP3 of the whole circuit at tt and ss_hot, `make blocker` a -15 dBm
blocker at 1.8 and 0.9 GHz at tt, ss_hot and ss_cold (doc/blocker.md), `make skewed` the loops,
balance and start-up at the skewed process corners sf and fs (doc/skewed_corners.md), and
`make datasheet` remakes doc/datasheet.md and its plots from the last sign-off run, sweeps and the
model. `make crossed` runs each block's shortest bench at the crossings of fast and slow
transistors and passives outside sign-off and writes build/crossed/table.md. `make layout` draws the
core, `make extract` writes its merged extracted netlist, and `make picture` redraws doc/lnta_core.png.

The project needs these tools of the machine image: `signoff` (the sign-off command), ngspice 45,
Magic, the IHP SG13G2 kit under $PDK_ROOT, GNU make, Python 3.11 and the klayout Python module
(in $PYTHON_EXE). The Python packages come from PyPI: numpy for the model (requirements.txt),
pytest for the tests and matplotlib for `make datasheet` only. Only a last line of SIGNOFF PASS
from `signoff run` is a sign-off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | One block a file: lnta (top), lnta_core, lnta_match, lnta_follower, lnta_bank, lnta_gm_cell, lnta_bias, lnta_cmfb |
| benches/ | The sign-off benches (band, codes, noise, tran, stab, startup), fixture.sp (source, bond wire, pad, loads, code pins) and warm_start.sp (one operating point solved from scratch, then handed on as nodesets) |
| benches/blocks/ | Block benches with ideal neighbours, run by scripts/blocksim; headroom.sp prints every signal-path device's margin over Vdsat, stage_hold.sp the matching stage's abs(y/x), current and margins on its bias |
| benches/iip3.sp, benches/blocker.sp, benches/datasheet/ | The two-tone deck of `make iip3`, the blocker deck of `make blocker` and the sweep decks of `make datasheet`, outside sign-off |
| model/ | The Python model and its command bench (`python3 -m model.bench`), numpy only |
| layout/ | lnta_core.tcl (the Magic script of the core), merge_fingers.py, extblock.py (EXTBlock on rppd) and picture.py |
| signoff/ | goosteer.toml and lnta_core.toml, the locked limits files they include, and pending |
| tests/ | Known-answer tests of the benches' measurements and of the model (tests/model/), with the stand-in circuits and cases in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet.md, model.md (the model and its agreement), iip3.md (the two-tone record), blocker.md and skewed_corners.md (the blocker and skewed-process records), design_review.rst (the review table), failures.md (design failures, cause and fix), crossed_corners.md and lnta_core.png |

## Bench run times

Minutes of the extracted run at commit a7ddcc8 (one ngspice thread a run), from the file times
of each run folder. signoff runs the corners and samples side by side, so the spec check took
417 s on 8 cores, and the whole run took 9.9 minutes of wall time and 60 CPU minutes (the `time`
of the command), the two faults' five runs each (176 s of wall time) included. The core's own
configuration, signoff/lnta_core.toml, adds about 4 CPU minutes (DRC, LVS, extraction, five band
runs and the layout fault). That is inside the 100 CPU minutes that the design review set for a
run with the core extracted. The codes and stab benches solve one operating point from scratch
and start every later one from it (benches/warm_start.sp); before that every operating point
stepped gmin and the whole run took 125 CPU minutes (commit 9bc96d0), codes 76 and stab 20 of
them. `make test` also runs the block benches at tt, about 7 minutes, most of it
benches/blocks/cmfb_loop.sp. The clean-clone CI run (`bash .ci/run` with an empty HOME) of
commit 82da06d took 20.7 minutes of wall time on 8 cores and 78 CPU minutes, with 188 tests
passed, both configurations SIGNOFF OPEN on the items of signoff/pending, every planted fault
caught, and the ten block benches run. On a 2-core machine that is about 50 minutes, inside
CI's 120. The sign-off run of the balance revision (the files of ff84260) took about 20 minutes
of wall time, its spec check 652 s and its faults 247 s, on 8 cores that two other simulations
shared; its CPU time was not taken.

| Bench | Runs | Minutes | Longest run |
|---|---|---|---|
| band | 5 | 2.9 | 0.7 |
| codes | 100 | 12.3 | 0.5 |
| noise | 5 | 0.4 | 0.1 |
| tran | 5 | 11.4 | 3.0 |
| stab | 5 | 2.8 | 0.6 |
| startup | 5 | 11.1 | 2.3 |
| model | 5 | 9.7 | 2.2 |
