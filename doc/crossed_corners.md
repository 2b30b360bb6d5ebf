# Crossed corners

The locked corners pair slow transistors with slow passives and fast with fast. The
specification's ranges also allow the crossings below, so each block's shortest bench and the
whole circuit's short benches were run once at each of them, outside sign-off, on 2026-12-20 at
commit 9bc96d0 with the bias_dc.sp fix that followed. The block benches ran through `make
crossed` (scripts/crossed.py), the whole-circuit benches through `scripts/blocksim
benches/BENCH.sp CORNER`. Both use the schematics, and the core's schematic has no wire loads
since the core is drawn, so these figures are a little optimistic against the extracted core.

| Corner | Process | Passives | VDD | Temperature |
|---|---|---|---|---|
| ss_fastpass_cold | ss | fast | 1.08 V | -40 C |
| ss_fastpass_hot | ss | fast | 1.08 V | 85 C |
| ff_slowpass_cold | ff | slow | 1.32 V | -40 C |
| ff_slowpass_hot | ff | slow | 1.32 V | 85 C |
| ff_hot_lowv | ff | fast | 1.08 V | 85 C |

## Whole circuit

Every crossing starts up and meets the gain, S11 and NF rows. The tightest figure is the gain at
ss_fastpass_hot, 0.04 dB above its row, where the fast rppd load and Rf give less gain than the
locked ss_hot corner.

| Figure | Row | ss_fastpass_cold | ss_fastpass_hot | ff_slowpass_cold | ff_slowpass_hot | ff_hot_lowv |
|---|---|---|---|---|---|---|
| band.gain_db | at least 9 | 10.20 | 9.04 | 14.41 | 13.58 | 10.77 |
| band.s11_db | at most -8 | -12.13 | -11.38 | -13.91 | -13.18 | -12.45 |
| noise.nf_db | at most 4.5 | 3.11 | 4.36 | 3.03 | 4.13 | 4.16 |
| startup.ready_us | at most 10 | 0.47 | 1.32 | 0.41 | 0.72 | 0.69 |

## Blocks

| Block | Bench | Figure | ss_fastpass_cold | ss_fastpass_hot | ff_slowpass_cold | ff_slowpass_hot | ff_hot_lowv |
|---|---|---|---|---|---|---|---|
| lnta_bias | bias_dc.sp | iref_ua | 57.0 | 62.5 | 65.7 | 75.3 | 76.2 |
| lnta_bias | bias_dc.sp | imatch_ma | 1.38 | 1.61 | 1.83 | 2.10 | 2.08 |
| lnta_core | core_ac.sp | gain_db (2.7 GHz) | 11.58 | 9.75 | 14.54 | 12.75 | 10.34 |
| lnta_core | core_ac.sp | s11_db | -12.22 | -11.51 | -13.95 | -12.76 | -12.58 |
| lnta_core | core_ac.sp | imbalance_db | 2.10 | 3.48 | 3.45 | 1.93 | 1.94 |
| lnta_cmfb | cmfb_dc.sp | cmfb_offset_mv | 4.9 | 2.9 | 3.8 | 7.3 | 3.0 |
| lnta_cmfb | cmfb_dc.sp | spare swing, low and high (mV) | 321, 701 | 341, 640 | 674, 545 | 675, 475 | 446, 492 |
| signal path | headroom.sp | least_margin_mv (target 50) | 22.8 | 4.8 | 82.0 | 14.2 | 8.7 |
| signal path | headroom.sp, at 34cbf8f | least_margin_mv (target 50) | 66.2 | 37.4 | 82.0 | 14.2 | 8.7 |

core_ac.sp stands ideal replicas in for lnta_bias and lnta_cmfb, so its imbalance is not the
codes row's figure. match_ac.sp still holds lumped An loads on y from before the follower, so its
figures are not repeated here; it passed its S11 check at every crossing.

## What failed

- **bias_dc.sp did not run.** It still instantiated lnta_bias without the vbp port. It was
  mended, and the table above is from the mended bench.
- **Headroom under 50 mV.** At ss_fastpass_hot the cell and trim PMOS kept only 4.8 mV over
  Vdsat and at ss_fastpass_cold 22.8 mV, at ff_slowpass_hot the Mn1 cascode 14.2 mV, and at
  ff_hot_lowv Mn1 8.7 mV. Every device is still in saturation and the whole circuit meets its
  rows at each crossing, but the 50 mV target of the design review is not met. Commit 34cbf8f
  moved the cell cascode gate levels toward the cascodes (for the locked ss_hot corner); run
  again there (`scripts/blocksim benches/blocks/headroom.sp CORNER`), the cell and trim devices
  keep at least 39.7 mV at every crossing but ff_hot_lowv, where the PMOS cascodes have 22.5 mV
  (they gave the input PMOS the margin that ss_hot needed). The least margins are Mn1's and its
  cascode's: 37.4 mV at ss_fastpass_hot (Mn1), 14.2 at ff_slowpass_hot (the cascode) and 8.7 at
  ff_hot_lowv (Mn1). The band gain at ss_fastpass_hot (`scripts/blocksim benches/band.sp`,
  schematic) rose from 9.04 to 9.58 dB with it. Mn1 and its cascode share what Mn1's Vgs leaves
  them, so the target stays open as headroom_margin in signoff/pending.
