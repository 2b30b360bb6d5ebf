# Blocker transient

A strong blocker at the LNTA's input is rectified by the cells of both banks, so each output gets a
DC current that the cell's own PMOS and NMOS halves no longer balance. outp and outn are
high-impedance nodes at DC, so they move by hundreds of millivolts within tens of nanoseconds. The
output loops (lnta_cmfb) pull them back to vcm through vgpp and vgpn, but they cross near 0.4 MHz
and take microseconds to do it. While the outputs are away from vcm the cells lose headroom and a
weak wanted tone loses gain. We measure that loss, how far the outputs and the loop outputs move,
and how long the outputs and the gain take to come back once the blocker is gone. The run takes
several CPU minutes a corner, so it is a make target outside sign-off, like `make iip3`
(doc/iip3.md).

## How the run is made

`make blocker` copies signoff/goosteer.toml to build/blocker/goosteer.toml with one more bench,
benches/blocker.sp, whose post step is scripts/blocker.py. It runs that bench with `signoff sim` at
code 8 for each corner of `BLOCKER_CORNERS` (tt, ss_hot and ss_cold by default), once with the
blocker at 1.8 GHz and once at 0.9 GHz (`--at blocker_hz=...`). Each run has its own folder, for
example build/blocker/ss_hot_900mhz, with its log beside it, and two runs go side by side
(`JOBS=2`), each on one ngspice thread. lnta_core is simulated from its extracted layout
(build/extracted/lnta_core.merged.spice) and lnta_bias and lnta_cmfb from their schematics, as in
every sign-off bench, with the spice options that signoff passes (gear, reltol 1e-4, seed 1).

The target fails when a run fails, when a run prints no drop_db, range_mv, dc_recovery_us or
gain_recovery_us, or when a run simulated the core's schematic. The script gives no recovery time
when the outputs or the gain are still off at the end of the run, or when the outputs were still
drifting before the blocker, so each of these fails the target as well.

The bench places lnta as the iip3 bench does, with the fixture's source network, output loads and
code pins. Both tones are sources in series with the source's EMF, each multiplied by its own
envelope.

| Setting | Value |
|---|---|
| Blocker | -15 dBm available from 50 ohm (112.5 mV of EMF amplitude), at 1.8 or 0.9 GHz |
| Wanted tone | -50 dBm (2 mV of EMF amplitude), 50 MHz below the blocker (1.75 or 0.85 GHz) |
| Blocker envelope | 3 ns linear ramps, 100 ns fully on |
| Wanted envelope | 2 ns linear ramps, each window preceded by 6 ns of settling |
| Fit window | 20 ns, one period of the 50 MHz spacing, on a 2 ps grid |
| Transient | 24.76 us, gear, reltol 1e-4, largest step 10 ns, one thread |

The wanted tone is weak because it rectifies too. In a trial of an early version of this deck at tt
on the committed circuits (core extracted), a -40 dBm wanted tone alone walked outn 5.5 mV away in
its first 180 ns, which is as large as the recovery limit.

The run opens with a 15 us quiet lead. At one intermediate state of the redesign in circuits/ (tt,
core extracted) the operating point put outp 35.8 mV above vcm, and a run with both tones off then
settled outp to 1.3 mV above vcm with a time constant of about 3 us. The script therefore also
checks that neither output moved by more than 0.2 mV over the microsecond before the reference
window.

| Time (us) | Event |
|---|---|
| 0 to 15.0 | Quiet lead |
| 15.010 to 15.030 | Reference window (the wanted tone is fully on from 15.004) |
| 15.030 to 15.033 | Blocker on-ramp |
| 15.039 to 15.119 | Four windows under the blocker |
| 15.133 to 15.136 | Blocker off-ramp, after which recovery times are counted |
| +0.006 to +0.046 | Two windows right after the blocker |
| +0.4, +1.2, +9.6 | One window each, the wanted tone switched on for it alone |

ngspice keeps one largest step for the whole run, and 5 ps steps over the 9.6 us of recovery would
take hours. The deck therefore drives two capacitors on their own nodes in quadrature at 2.5 GHz
whenever either tone is on. Their truncation error holds the step at about 12 ps or below in the RF
stretches, while between them the step grows to 10 ns. They are connected to no net of the circuit.

The script fits the wanted tone in v(outp) - v(outn) by least squares, together with a cubic
baseline and every mixing product of the two tones up to fifth order, as scripts/two_tone.py does
for the IIP3. The DC levels are means over one 20 ns window, in which every tone has whole periods.
The levels under the blocker and after it only come from windows that lie wholly inside those
stretches, because a window across a ramp keeps up to a millivolt of the blocker.

| Figure | Meaning |
|---|---|
| reference_gain_db | Gain of the wanted tone in the window before the blocker, output amplitude over half the EMF |
| blocked_gain_db | The lowest gain of the four windows under the blocker |
| drop_db | reference_gain_db - blocked_gain_db |
| outp_vcm_mv, outn_vcm_mv | Each output's DC level minus vcm's under the blocker, the value of largest magnitude |
| vgpp_shift_mv, vgpn_shift_mv | Largest move of each loop output from its level before the blocker, from the blocker on to the end |
| vgpp_range_mv, vgpn_range_mv | Least distance of each loop output's DC level from vss or vdd, from the blocker on to the end |
| range_mv | The lesser of the two ranges |
| drift_mv | Largest move of either output over the microsecond before the reference window |
| dc_recovery_us | Time until both outputs' DC levels stay within 5 mV of their levels before the blocker |
| gain_recovery_us | Centre of the first window after which every window is within 0.1 dB of reference_gain_db |

The DC levels are taken every nanosecond, and the first one after the blocker is centred 10 ns
after the off-ramp. The gain is only known in the windows, so gain_recovery_us is an upper bound
that can only take the values 0.016, 0.036, 0.410, 1.210 and 9.610 us. The post log of each run
(post.log in its folder under spec/blocker/) lists the gain of every window.

## Results

The figures come from `make blocker` in the working tree on 2026-12-20, on the whole circuit
with lnta_core extracted and lnta_bias and lnta_cmfb as schematics. The circuit files were those
of commit ff84260, the balance revision's replica servo (the run started from 22267aa with that
lnta_bias.sp uncommitted, the same file in all six runs' cells.spice), and the core and its layout
were as committed. The make took 24.1 minutes of wall time and
47.0 CPU minutes.

| Run | Reference gain (dB) | Lowest gain under the blocker (dB) | Drop (dB) | outp - vcm (mV) | outn - vcm (mV) | DC recovery (us) | Gain recovery (us) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 GHz | 13.98 | 12.37 | 1.61 | +79.6 | -317.2 | 2.00 | 0.036 |
| tt, 0.9 GHz | 14.97 | 13.45 | 1.52 | +83.5 | -314.9 | 2.05 | 0.036 |
| ss_hot, 1.8 GHz | 12.23 | 10.57 | 1.66 | +156.6 | -287.0 | 1.91 | 0.410 |
| ss_hot, 0.9 GHz | 13.52 | 11.83 | 1.68 | +161.1 | -289.0 | 1.96 | 0.036 |
| ss_cold, 1.8 GHz | 13.12 | 10.65 | 2.48 | +241.8 | -327.5 | 8.04 | 0.410 |
| ss_cold, 0.9 GHz | 14.33 | 11.85 | 2.48 | +238.7 | -326.0 | 8.17 | 0.036 |

| Run | vgpp shift (mV) | vgpn shift (mV) | vgpp range (mV) | vgpn range (mV) | drift_mv | CPU time (s) |
|---|---|---|---|---|---|---|
| tt, 1.8 GHz | -1.98 | -3.19 | 552.9 | 551.7 | -0.09 | 507 |
| tt, 0.9 GHz | -2.06 | -3.17 | 552.8 | 551.7 | -0.10 | 454 |
| ss_hot, 1.8 GHz | -3.72 | -2.42 | 410.6 | 411.9 | -0.05 | 459 |
| ss_hot, 0.9 GHz | -4.17 | -2.44 | 410.2 | 411.9 | -0.06 | 408 |
| ss_cold, 1.8 GHz | -4.71 | -5.45 | 368.8 | 368.1 | -0.08 | 528 |
| ss_cold, 0.9 GHz | -5.24 | -5.55 | 368.3 | 368.0 | -0.09 | 466 |

While the blocker is on, outn falls to between 287 and 328 mV below vcm and outp rises to between
80 and 242 mV above it, the most at ss_cold. The gain falls with them. At tt and 1.8 GHz it is 0.46
dB down in the first window under the blocker and 1.61 dB down in the fourth, and it was still
falling when the blocker went off, so a longer blocker would give a larger drop. At ss_cold the
gain first rises by 0.75 dB (1.8 GHz) and 0.47 dB (0.9 GHz) in the second window and then falls, so
the drop comes from where the outputs sit and not from the blocker's swing alone. The two blocker
frequencies give drops within 0.1 dB of each other at every corner.

The loop outputs move by at most 5.6 mV and stay 368 mV or more from vss, their nearer rail at
every corner. The loops therefore have range to spare. What they lack under a 100 ns blocker is
speed, since the outputs are pushed away long before a 0.4 MHz loop can answer. Whether the loops
hold the outputs near vcm under a blocker that stays on was not simulated, because it takes
microseconds of 12 ps steps.

Once the blocker is off, the gain is 0.11 to 0.35 dB low in the window centred 16 ns later and
within 0.1 dB in the next one (36 ns) in four of the six runs. At ss_hot and ss_cold at 1.8 GHz the
36 ns window is still 0.11 and 0.13 dB down, and the next window, at 0.41 us, is within 0.01 dB.
The outputs overshoot (outp by -67 mV at 200 ns, outn by +62 mV at 300 ns, at tt and 1.8 GHz) and
then settle with a slow tail on outn. At tt and ss_hot they are back within 5 mV in about 2 us. At
ss_cold the tail is slower (outn still 19.8 mV off at 4 us and 5.1 mV off at 8 us, with a time
constant of about 3 us), so the recovery takes 8.0 to 8.2 us.

## Checks

The pacing was checked against fixed 2.5 ps steps at tt and 1.8 GHz, in two runs of this deck at
the same tree with the lead cut to 20 ns and the run stopped 100 ns after the blocker's start
(`signoff sim build/blocker/goosteer.toml blocker --corner tt --at lead=20n --at stop=130n`, the
second with `--at pace_hz=0 --at maxstep=2.5p` as well). The windows were fitted with the script's
own functions, since such a short run has no recovery windows.

| Run | Points | Reference gain (dB) | Drops in the windows under the blocker (dB) | outp - vcm, outn - vcm (mV) | CPU time (s) |
|---|---|---|---|---|---|
| Paced, 10 ns largest step | 9856 | 13.978 | 0.456, 0.393, 1.367 | +73.3, -313.7 | 242 |
| Fixed 2.5 ps steps | 52038 | 14.009 | 0.478, 0.414, 1.394 | +73.1, -313.8 | 849 |

The paced run reads the gain 0.03 dB low before the blocker and 0.01 dB low under it, so its drops
are 0.02 to 0.03 dB small. The DC levels agree within 0.2 mV.

An earlier `make blocker` at the same commit, with another uncommitted state of lnta_core,
lnta_match, lnta_bias and the layout and with only 4.6 us after the blocker, failed at ss_cold at
both frequencies. outn was still 15.5 mV (1.8 GHz) and 16.0 mV (0.9 GHz) from its level before the
blocker at the end of the run, so the last window was moved to 9.6 us. The next attempt failed at
ss_cold because the core's layout was being rebuilt while it ran, and signoff refused the
extraction as not matching the schematic.

Not run: ff_cold and ff_hot, mismatch samples, codes other than 8, other blocker levels and
offsets, and a blocker that stays on until the loops have settled.

