# Skewed process corners

Each output loop sets its bank's PMOS gate bias (vgpp for Ap, vgpn for An) so that the NMOS and
PMOS halves of the bank's cascoded-inverter cells carry the same current with the output at vcm.
The locked corners make both device types slow or both fast. At sf (slow NMOS, fast PMOS) and fs
(fast NMOS, slow PMOS) the two halves pull against each other, so the loops must find another
balance point, and the matching stage's Mn1 and Mp1 shift against each other as well. We run
the loops and the output balance there, outside sign-off, with `make skewed`.

| Corner | Process | Passives | VDD | Temperature |
|---|---|---|---|---|
| sf_hot | sf | typical | 1.08 V | 85 C |
| sf_cold | sf | typical | 1.32 V | -40 C |
| fs_hot | fs | typical | 1.08 V | 85 C |
| fs_cold | fs | typical | 1.32 V | -40 C |

The kit's mos_sf and mos_fs sections skew only the MOS devices, so the passives stay typical. The
crossings of process against passives are in doc/crossed_corners.md. Supply and temperature are
paired as in the locked ss_hot and ff_cold corners: the low-supply hot end has the least headroom
and the slowest loops, and the high-supply cold end has the most gm and the fastest loops.

## How the run is made

`make skewed` copies signoff/goosteer.toml to build/skewed/goosteer.toml and adds the four
corners as [[corner]] entries. `signoff validate` accepts such a copy with processes sf and fs,
and signoff's decks then load mos_sf or mos_fs from cornerMOSlv.lib with res_typ and cap_typ.
scripts/skewed.py makes three runs at each corner, two at a time, each on one ngspice thread:

| Run | Command | Figures |
|---|---|---|
| nominal | `signoff sim build/skewed/goosteer.toml stab codes startup --corner C --samples 0 -j 1` | stab.cmfb_pm_deg, stab.match_margin, the codes figures without mismatch, startup.ready_us |
| mismatch | `signoff sim build/skewed/goosteer.toml codes --corner C --samples 5 -j 1` | the codes figures of signoff's fixed-seed samples 1 to 5 |
| loops | `scripts/blocksim benches/blocks/cmfb_dc.sp C` | the range of the loop outputs |

The signoff runs simulate the whole circuit with lnta_core from its extraction
(build/extracted/lnta_core.merged.spice) and lnta_bias and lnta_cmfb as schematics, as sign-off
does. A run fails when signoff stops for any reason other than a missed row, when a figure is
missing or unreadable, when ngspice reports an error or falls back to a transient operating
point, or when signoff simulated the core's schematic. Any failed run fails the target, and so
does an edit to circuits/, the benches or the extraction while the runs are being made, because
every run reads them afresh. A missed limit does not fail the target. It is marked "(missed)" in
build/skewed/table.md. `python3 scripts/skewed.py --samples N` takes another number of samples.

No whole-circuit bench prints vgpp or vgpn, so the range comes from the block bench
benches/blocks/cmfb_dc.sp (schematic). It places lnta_bias, lnta_cmfb and both banks with an
ideal AC ground in place of lnta_match, and prints each loop output at codes 0, 1 and 8. A second
copy of lnta_cmfb with its outputs held 100 mV off vcm drives each loop output to the end of its
swing. The spare is the distance from those ends to the loop outputs that the cells need, and
the design review asks for 100 mV of it at both ends.

## Results

The figures come from `make skewed` in the working tree on 2026-12-20, with the circuit and
bench files of commit ff84260 (the balance revision's replica servo), which the run's own table
names as 22267aa with those files uncommitted. The stab, codes and startup rows come from the
whole circuit with lnta_core extracted, and the cmfb_dc.sp rows from the schematic block bench.

| Figure | Limit | sf_hot | sf_cold | fs_hot | fs_cold | Worst |
|---|---|---|---|---|---|---|
| Output loop phase margin, codes 0 to 8 (deg) | at least 45 | 74.80 | 59.93 | 76.27 | 63.61 | 59.93 at sf_cold (Ap loop, code 1) |
| Input loop least abs(1 + T) | at least 0.5 | 1.01 | 1.01 | 1.01 | 1.01 | 1.01 |
| Gain imbalance (dB) | at most 1 | 2.11 | 1.20 | 1.97 | 1.27 | 2.11 at sf_hot, missed |
| Phase imbalance (deg) | at most 10 | 3.86 | 2.32 | 4.32 | 2.42 | 4.32 at fs_hot |
| Step error (dB) | at most 1 | 0.48 | 0.39 | 0.49 | 0.40 | 0.49 at fs_hot |
| Gain range G(8) - G(1) (dB) | at least 17 | 17.58 | 17.67 | 17.57 | 17.66 | 17.57 at fs_hot |
| Output offset from vcm (mV) | at most 30 | 1.75 | 2.15 | 0.48 | 1.03 | 2.15 at sf_cold |
| Start-up after a 100 us ramp (us) | at most 10 | 1.02 | 0.32 | 1.71 | 0.35 | 1.71 at fs_hot |
| Gain imbalance, 5 samples (dB) | at most 1 | 2.53 | 1.67 | 2.44 | 1.72 | 2.53 at sf_hot sample 3, missed |
| Phase imbalance, 5 samples (deg) | at most 10 | 5.19 | 3.18 | 5.46 | 3.27 | 5.46 at fs_hot sample 3 |
| Step error, 5 samples (dB) | at most 1 | 0.61 | 0.61 | 0.63 | 0.64 | 0.64 at fs_cold sample 2 |
| Gain range, 5 samples (dB) | at least 17 | 17.45 | 17.45 | 17.43 | 17.42 | 17.42 at fs_cold sample 2 |
| Output offset, 5 samples (mV) | at most 30 | 15.75 | 21.80 | 14.47 | 21.18 | 21.80 at sf_cold sample 5 |
| Loop outputs needed, codes 0, 1, 8 (V) | | 0.504 to 0.506 | 0.682 | 0.428 to 0.429 | 0.614 | |
| Ends of the loop output swing (V) | | 0.052, 1.018 | 0.039, 1.268 | 0.051, 1.017 | 0.038, 1.265 | |
| Spare at the low end (mV) | at least 100 (review) | 451.7 | 643.2 | 376.7 | 575.8 | 376.7 at fs_hot |
| Spare at the high end (mV) | at least 100 (review) | 511.7 | 585.3 | 587.7 | 651.4 | 511.7 at sf_hot |

The loops hold at every skewed corner. The least phase margin is the Ap loop's at code 1 and
sf_cold, 59.9 deg, below the 62.7 deg of the locked corners (ff_cold) but 14.9 deg above the row.
The loop outputs sit between 0.43 V (fs_hot) and 0.68 V (sf_cold) and keep at least 377 mV to
each end of their swing, so the skew costs the loops none of the range that the review asks for.
The outputs stay within 22 mV of vcm under mismatch, and the circuit starts within 1.71 us with
the start-up bench's vbm check in place.

The gain imbalance misses its row at all four corners, from 1.20 dB (sf_cold) to 2.11 dB
(sf_hot) without mismatch and up to 2.53 dB with it. That row is open at the locked corners as
well (2.52 dB at ss_hot), and the hot skewed corners miss it by about as much, because there the
stage's abs(y/x) is near its ceiling as at ss_hot. An earlier run of this target, with the bias
before the balance revision (commit 22267aa), gave 2.06 and 2.66 dB at sf_hot; the replica servo
mostly narrowed the spread under mismatch.

## Run time

Each run is one ngspice thread, two at a time. The run above took 18.2 CPU minutes (1094 s, as
the table of build/skewed/table.md adds them up). The earlier run at 22267aa took 18.3 CPU
minutes and 9.2 minutes of wall time, with these runs:

| Corner | Nominal (s) | Mismatch, 5 samples (s) | Loops (s) | Total (s) |
|---|---|---|---|---|
| sf_hot | 201 | 41 | 15 | 257 |
| sf_cold | 198 | 37 | 24 | 259 |
| fs_hot | 192 | 119 | 15 | 326 |
| fs_cold | 191 | 43 | 23 | 257 |

At fs_hot the operating points of mismatch samples 2 to 4 need gmin stepping, which is why that
run takes three times as long as the others.

## What failed

- **Gain imbalance.** Every skewed corner misses the 1 dB row, with and without mismatch (see
  Results). No run failed.
- **A run that mixed two designs.** An earlier run of the target in the working tree, at commit
  22267aa, overlapped the edit of circuits/lnta_bias.sp. Its nominal runs read the committed
  circuits and agree with the table above to the last digit. Its mismatch and loop runs read the
  bias being edited. With that bias, the operating points of cmfb_dc.sp at sf_cold and fs_cold
  failed gmin and source stepping, and ngspice fell back to a transient operating point, which
  left the outputs 478 to 551 mV from vcm. The block bench still printed a spare swing (-33 mV at
  sf_cold) that meant nothing. The target now fails such a run, and it fails when circuits/
  changes during the run.
