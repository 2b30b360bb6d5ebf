# Two-tone IIP3

Sign-off judges the IIP3 of the LNTA at code 8 through the Python model, which builds it from each
block's gm2 and gm3. A memoryless model can't show whether the two third-order products differ, so
we also measure IIP3 on the transistors with two tones, outside sign-off, and record it here. The
run takes a few CPU minutes a corner, which is too long for CI, so it is a make target.

## How the run is made

`make iip3` copies signoff/goosteer.toml to build/iip3/goosteer.toml with one more bench,
benches/iip3.sp, and runs it with `signoff sim` at tt and ss_hot, each corner in its own folder
(build/iip3/tt and build/iip3/ss_hot, side by side with `JOBS=2`, the default). lnta_core is
simulated from its extracted layout (build/extracted/lnta_core.merged.spice) and lnta_bias and
lnta_cmfb from their schematics, as in every sign-off bench. The target fails when a run fails,
prints no iip3_dbm, or simulated the core's schematic.

The bench places lnta as the tran bench does, at code 8 through the fixture's code pins, with the
same source network and output loads. Two series sources sum the tones in the source's EMF.

| Setting | Value |
|---|---|
| Tones | 1.78 and 1.80 GHz |
| Level | -25 dBm available from 50 ohm each, 35.57 mV of EMF amplitude per tone |
| Third-order products | 1.76 GHz (lower, 2 f1 - f2) and 1.82 GHz (upper, 2 f2 - f1) |
| Transient | 62 ns, 5 ps largest step, gear, reltol 1e-4, one thread |
| Grid | linearized to 2 ps |
| Window | 12 to 62 ns, exactly one period of the 20 MHz spacing (25000 samples) |

The deck writes v(outp) - v(outn) and the tone plan into its run folder, and scripts/two_tone.py
reads them there and prints the figures. Every frequency of interest has a whole number of periods
in the window (88, 89, 90 and 91), so each falls on its own bin.

| Figure | Meaning |
|---|---|
| gain_db | Fundamental output amplitude over half the EMF, the lower of the two tones |
| fund_low_dbm, fund_high_dbm | Tone outputs at 1.78 and 1.80 GHz, as power into 100 ohm differential |
| im3_lower_dbm, im3_upper_dbm | Products at 1.76 and 1.82 GHz, same unit |
| im3_lower_dbc, im3_upper_dbc | Lower product against the 1.78 GHz tone, upper against the 1.80 GHz tone |
| iip3_lower_dbm, iip3_upper_dbm | Pin - dBc/2, with Pin = -25 dBm available per tone |
| iip3_dbm | The lower (worse) of the two |
| drift_mv | Change of the differential output's slow baseline across the window |
| power_mw | Supply power over the window |

## Results

The figures come from `make iip3` at commit c6444e2, with lnta_core extracted and lnta_bias and
lnta_cmfb as schematics. The tree held uncommitted work besides this bench. Three block benches in
benches/blocks/ (bias_core.sp, bias_match.sp, bias_startup.sp) were modified and benches/datasheet/
was new, none of which iip3.sp reads, and circuits/ was unchanged.

| Corner | Gain (dB) | Lower product (dBc) | Upper product (dBc) | IIP3, lower (dBm) | IIP3, upper (dBm) | IIP3, worse (dBm) | Model (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 13.80 | -44.49 | -43.95 | -2.76 | -3.02 | -3.02 | +1.76 |
| ss_hot | 11.96 | -41.68 | -41.27 | -4.16 | -4.37 | -4.37 | -1.77 |

The Model column is the model's iip3_dbm at the same corner from `signoff run
signoff/goosteer.toml` at commit a7ddcc8 (model), which is compared with the worse product (the
IIP3, worse column). The model is 4.8 dB (tt) and 2.6 dB (ss_hot) optimistic. Its memoryless
elements leave out the nonlinear capacitances and every product above third order, and at
-25 dBm the higher orders already take about 2 dB off the intercept (see Checks at tt and
doc/model.md).

| Corner | Tone outputs (dBm) | Products (dBm) | drift_mv | power_mw | CPU time | Wall time |
|---|---|---|---|---|---|---|
| tt | -14.18, -14.21 | -58.67, -58.16 | 131.5 | 11.99 | 144.9 s | 144.4 s |
| ss_hot | -16.01, -16.05 | -57.70, -57.32 | 99.8 | 8.08 | 146.1 s | 145.6 s |

Both corners ran side by side, so the whole target took 2.4 minutes of wall time. Both IIP3
figures sit above the -10 dBm of the IIP3 row at both corners, and the two products are within
0.6 dB of each other.

## Output drift and plain correlation

Under the two tones the differential output's DC level moves away from its operating point
(-0.4 mV at tt) and is still moving 160 ns after the tones start. It climbs by 131.5 mV across the
window at tt, and the climb grows with the square of the drive (9.5, 37.9 and 131.5 mV at -37,
-31 and -25 dBm), as rectification does. A ramp does not repeat with the window, so it leaks into
every bin, and at 1.76 and 1.82 GHz that leak is about 45 dB below the tones, the products' own
level. Correlating the window with cos and sin alone therefore adds the leak to each
product with a different phase and makes them look very unequal. scripts/two_tone.py instead fits
the four tones by least squares together with a quadratic baseline, the first four harmonics of
the 20 MHz spacing and the three second-order sums. `scripts/two_tone.py --plain FOLDER` gives the
plain correlation from the same run's data.

| Corner | Plain lower (dBc) | Plain upper (dBc) | Plain IIP3, lower (dBm) | Plain IIP3, upper (dBm) |
|---|---|---|---|---|
| tt | -65.17 | -39.59 | 7.58 | -5.20 |
| ss_hot | -48.19 | -38.01 | -0.91 | -5.99 |

Plain correlation puts the products 25.6 dB apart at tt and 10.2 dB apart at ss_hot. With the
baseline fitted they agree within 0.6 dB, so most of that difference comes from the drift and not
from memory in the circuit.

## Checks at tt

Each check is one `signoff sim build/iip3/goosteer.toml iip3 --corner tt --at NAME=VALUE` run at
the same commit, and its data were evaluated again with scripts/two_tone.py as above.

| Run | IIP3, lower (dBm) | IIP3, upper (dBm) | drift_mv |
|---|---|---|---|
| As recorded (5 ps step, window from 12 ns, -25 dBm) | -2.76 | -3.02 | 131.5 |
| maxstep=2e-12 | -2.76 | -3.02 | 131.3 |
| start=112e-9 (window 112 to 162 ns) | -3.58 | -3.69 | 12.1 |
| pin_dbm=-31 | -1.37 | -1.35 | 37.9 |
| pin_dbm=-37 | -1.04 | -0.82 | 9.5 |

The time step does not move the figures. Against their tones, the products rise by 12.6 and
13.1 dB for the 6 dB from -37 to -31 dBm, close to the 12 dB of a pure third-order term, but by
14.8 and 15.3 dB from -31 to -25 dBm. At -25 dBm higher orders therefore already take 1.7 to
2.2 dB off the intercept measured at -37 dBm. The bias also moves with the drift. Sliding the 50 ns window
across the 162 ns run in 10 ns steps gives a worse IIP3 between -1.35 and -3.92 dBm, with the two
products within 0.9 dB of each other in every window, so the recorded figure depends on where the
window sits by up to 2.6 dB in the first 160 ns after the tones start.

Not run: ss_cold, ff_cold and ff_hot, mismatch samples, other codes, and a run long enough for
the output loops to settle under the drive, which takes microseconds of simulated time.
