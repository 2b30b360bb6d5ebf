# Design failures

Each note gives what failed, the cause and the fix. Every figure is from the schematic. Notes of
the first cut name benches/blocks/core_ac.sp, match_ac.sp, bias_dc.sp, bias_startup.sp and the
first cut's loop benches, and whole-circuit figures of that cut come from `signoff run
signoff/goosteer.toml` at commit 13e3114. Notes of the second cut name their bench and corner;
"ideal bias" means a copy of core_ac.sp with its replica stand-ins and a fixed stage current.

## Signal path

- **Cells lost gm at high frequency.** The cascode gates were fed only through the pass gates, so
  the cell lost gm and the output conductance of 40 units reached 4.4 mS at 1.4 GHz. Each cell
  now bypasses both cascode gates with its own cap_cmim (about 90 fF per unit).
- **Bench bias added noise.** The ideal replica loops standing in for lnta_bias in core_ac.sp
  put their noise on the gates. Every bias net in that bench now goes through a noiseless
  1 kohm, 1 F low-pass.
- **Gain 9.7 dB instead of 14 dB.** Units at 70 uA gave 1.31 mS each and abs(Av) was only 3.8.
  The unit current was raised to 100 uA and the unit PMOS widened from 3 to 4 um (12.7 dB at
  1.8 GHz, core_ac.sp at tt).
- **vcp near 0 V at ss_cold.** The PMOS cascode gate level came within 30 mV of vss. The PMOS
  cascode was widened from 4 to 6 um.
- **Ceq left outp 1.6 dB low.** Phase-balancing Ceq loads the Ap output. Mn1 was cut from 96 to
  64 um to lower abs(Av), and Ceq was set between phase and gain balance (1.63 pF).
- **Noise cancellation spoiled by the y pole.** y lags x by 44 degrees because the An
  gates and wire put about 190 fF on y. With Ceq matching that lag, NF is 4.2 dB at tt and
  4.9 dB at ss_hot in core_ac.sp. A smaller unit does not help, because a half-width An cell at
  the same current gave only 60% of the gm for half the capacitance. A source follower now
  drives the An bank, which takes 205 fF off y: with the ideal bias at ss_hot the y lag fell
  from 49 to 29 degrees, S11 from -7.7 to -11.6 dB, and the matching devices' share of F from
  0.61 to 0.19.
- **The follower made the An path noisy and short of gain.** An NMOS follower with its sink at
  the unit bias gains only 0.72 (body effect and the coupling divider), and its noise refers to
  the input through that gain, so with Rf at 300 ohm it added 0.25 to F and left the outputs
  2 dB apart. Rf went to 365 ohm, so abs(Av) times the follower's gain again matches the
  five-unit ratio, and the follower runs at 2 mA with a 1 pF coupling cap. A PMOS follower in
  its own well was tried and gained no more (0.64 to 0.72 at 2 mA), as its own lag and well
  capacitance cost what the body effect had.
- **Cell PMOS in triode at ss_hot.** The 4 um PMOS ran at a Vdsat of 0.30 V and the 6 um PMOS
  cascode at 0.26 V, more than half of 1.08 V with both NMOS. The cascodes went to 10 and 20 um
  a unit, the input PMOS to 6 um, and vcm to 0.48 VDD, which left 33 to 46 mV at ss_hot
  (bias_core.sp) and cut the Ap bank's share of F from 0.49 to 0.39 (ideal bias, ss_hot).
- **Output balance moves 2 dB over corners (out of reach).** abs(y/x) at 1.8 GHz is 4.3 at ss_hot
  and 5.7 at ff_cold (bias_core.sp, stage current scaled by 0.7), which puts the outputs from
  +0.3 to -1.5 dB apart. Mp1's output conductance caps abs(Av) at ss_hot (it stops rising with
  current above about 1.6 mA), while cold corners have gm to spare. Three changes were tried:
  the stage current from the constant-gm core (spread 2.2 dB), the same current scaled by 0.7
  and 0.85 (1.9 to 2.0 dB), and Mp1 at l = 0.2 and 0.26 um to raise its resistance (y lag grew
  from 30 to 36 to 48 degrees and abs(Av) fell, spread 1.8 dB). A fixed 1.6 mA (ideal bias)
  gives 1.6 dB, almost all of it between -40 and 85 C.
- **Follower sink noise and lag.** The follower's 2 mA NMOS sink at vbn put 0.13 on F at
  ss_hot (noise breakdown of the whole circuit, 4.76 dB) and about 100 fF of drain on yf. It is
  now a 175 ohm rppd, whose noise current is about a fifth of the transistor's, and the follower
  is 48 um at 2.6 mA (tt). The resistor's lower follower gain moved the balance toward outp, so
  Rf went from 365 to 400 ohm. With the Mn1 cascode cut from 72 to 48 um, which took 4 deg off
  the y lag at ss_hot, NF at ss_hot fell to 4.42 dB at S11 -8.77 dB (schematic, sign-off
  run of 9377b38).
- **Ceq cannot buy phase balance.** At ss_hot, Ceq of 1.0, 1.15 and 1.3 pF gave a phase lead of
  12.4, 10.3 and 8.4 deg on outp, but NF of 4.75, 4.87 and 4.98 dB and gain of 9.41, 9.20 and
  8.99 dB, because the noise wants less delay on outp than the signal. The lead was cut at the
  An path instead (follower and Mn1 cascode above), and Ceq went down to 0.95 pF.
- **Trim unit noise.** A whole always-on unit per output put 0.05 on F at ss_hot. The trims are
  a third of a unit.
  In the third cut (resistor sink, Rf 400 ohm) the code-8 outputs stand +1.2 dB apart at ss_hot
  and -1.4 dB at ff_cold without mismatch, and the codes row reads 2.55 dB with mismatch. With
  three recorded attempts and no lever that holds abs(Av) against both temperature and process,
  the row was listed as out of reach. The review of the drawn core withdrew that, because all
  three attempts moved the stage current or Mp1, and the row now stands open for a stage bias
  that holds abs(y/x) (doc/design_review.rst, case 25).
- **Shunt resistance at y did not pay.** An AC-coupled resistor from y cut the y lag from 29 to
  19 degrees, but abs(Av) fell with it, and restoring it with more current cost S11 (-8.4 dB at
  1.5 kohm, ss_hot) for 0.05 dB of NF.

- **Headroom short of 50 mV (open).** headroom.sp gave 33 mV at ss_cold and 25 mV at ss_hot for
  the cell and trim PMOS, and 24 mV at ff_hot for the Mn1 cascode (schematic, blocksim at
  1d0f415), down to 4.8 mV at the crossed corners. Three attempts (schematic, blocksim):
  1. The cascode gate levels moved toward the cascodes, which had 118 to 126 mV to spare at
     ss_hot: xrcn 26 to 32 um raises vcn, xrcp 30 to 37 um lowers vcp. The cell devices now
     have 63 to 99 mV at ss_hot and 87 to 122 mV at ff_hot, and the least margin is 59 mV at
     ss_hot (Mn1), 77 at ss_cold, 84 at ff_cold and 89 at tt. Kept. At ff_hot the Mn1 cascode
     still has 24 mV.
  2. vcm1 lowered (divider top 21.3 to 22.5 um): Mn1 49.7 and its cascode 29.0 mV at ff_hot,
     Mn1 55.8 mV at ss_hot. Not kept: y sits at Mn1's Vgs, since Rf carries no DC, so at
     ff_hot Mn1 and its cascode share about 78 mV and no split gives both 50.
  3. Mn1 and its replicas at l = 0.16 um for a larger Vgs: the cascode fell to 6.7 mV at ff_hot
     and Mn1 to 47 mV at ss_hot, since the longer device's Vdsat grew more than its Vgs. Not
     kept.
  Closing it needs a larger Vgs of Mn1 at ff_hot (more current, or a smaller device with the
  matching stage redrawn), which moves S11 and the noise balance. Every device stays in
  saturation and every row is met.

## Bias

- **Cascode levels off over corners.** A plain IR drop for vcn and vcp gave the input devices
  0.16 V of Vds at ss_cold and 0.33 V at ff_hot. A long-L diode now sits beside each rppd.
- **Start-up never fired at 1.08 V.** Its sense node was charged from vpg and never rose far
  enough to turn the kick on. The sense node is now pulled up from vdd through a long PMOS gated
  by vcm1, which is 0 V while the core is dead.
- **Latching start-up held the core dead.** A start-up latch set itself at about 0.6 V of supply
  and then held the core off at ss_cold. It was replaced by a start-up with no memory.
- **Start-up bench passed without a start-up.** The core left its zero state by itself in
  simulation. A 250 kohm bleed on the reference gate now stands in for leakage, and with the kick
  device removed the bench prints no ready time at any corner.
- **Reference spread 11% under mismatch.** One-finger core devices at a 1:4 ratio. Two fingers
  and 1:8 bring the unit current to 3.9% sigma (12 seeds at tt).
- **Matching-stage current spread 10% under mismatch.** A one-finger copy of the replica current.
  Two fingers bring it to 7.5%.
- **Start-up bench offset of 0.5%.** It compared two different branch currents. Both readings now
  come from the resistor branch.
- **ngspice read < and > in a control script as redirections.** The benches use lt and gt.
- **Matching-stage gm read 8% high.** The op gm leaves out Mp1's coupling divider and the
  cascode's share. bias_match.sp reads gm and ro from AC runs at 100 MHz, which agree with the
  measured abs(y/x) within 0.02%.
- **Constant-gm core moved 16% with supply.** xmcn2's drain follows VDD through vpg. A cascoded
  core cut it to 6 to 8%, but the whole circuit then had no DC solution at ss_cold (gmin and
  source stepping failed at most codes), so the core is plain again and the drift stays.
- **vcm1 starved at 1.08 V.** A fixed stack left Mn1 26 mV over Vdsat at ss_hot. vcm1 now sits on
  0.45 of a copy of y, and the Mn1 cascode went from 48 to 72 um so that vcm1 stays below VDD
  at ss_cold.

## Balance revision

These notes come from the balance revision of the bias, after the core was drawn. Figures marked
schematic are from `scripts/blocksim` runs of benches/blocks/stage_hold.sp and bias_match.sp
(mismatch over seeds 1 to 8), figures marked extracted from `signoff sim` of one bench at one
corner on the drawn core. Each attempt below changed a different lever, and none of them is kept.

- **Stage reference from copies of Mn1 (attempt 1, bias topology).** A constant-gm loop inside
  the replica servo: the replica's Mn1 copy against a copy K times wider over rppd of Rf's type,
  so that gm Rf holds. With K = 2, Ap at four units and Rf at 440 ohm, the code-8 balance at
  1.8 GHz stayed within -0.26 to +0.33 dB over the five corners and abs(y/x) at 100 MHz within
  5.07 to 5.35 (schematic), a third of the spread before. Under mismatch the stage current ran
  from 0.62 to 1.55 mA over eight seeds at tt (about 30% sigma, schematic), and 15.8% with
  K = 4. With K = 1.5 the loop had no working point at ff_hot (8.3 mA). The loop's error is the
  copies' offset over a few tens of mV (1/gm less the share of the degenerated copy), and
  copies at the stage's density and 0.13 um have 4 to 7 mV of offset. Not kept.
- **Weak-inversion reference (attempt 2, bias topology).** A beta multiplier on 2 um devices in
  weak inversion over rppd, whose current follows T/R, held to 0.6% sigma. With it the stage
  current ran at 0.63, 1.03, 0.92 and 1.47 of tt's at ss_cold, ss_hot, ff_cold and ff_hot, where
  a held balance needs about 0.79, 1.1, 1.0 and 1.4, so the code-8 balance spread 1.1 to 1.4 dB
  (schematic), and ss_cold, starved of gm, lost S11: -7.64 dB extracted with Rf at 500 ohm
  (band, ss_cold) and -8.16 dB schematic with Rf at 400 ohm and a larger An unit, against
  -10.79 dB schematic before. Blends of it with the main core cannot help, since both give
  ss_cold about 0.63 of tt. Not kept.
- **Re-centring the bank ratio (attempt 3, ratio and gain).** Ap at four units a cell (drawn,
  DRC clean and LVS matched) with Rf at 440 ohm gave NF 4.66 dB at ss_hot extracted, and 4.48 dB
  with Ceq back at its old value, where the phase balance reached 9.3 deg at tt before
  mismatch. Ap at five units with Rf at 500 ohm cost S11 at ss_cold (-7.64 dB above). An An unit
  of four input and five cascode fingers needs less abs(Av), and so a higher input resistance
  at the same gm, which is S11 at ss_cold again. The follower's gate on vcm1 instead of vdd took
  the supply out of Af (0.619 at ss_cold, 0.621 at ff_cold) and 1.5 mA out of the fast corners,
  but Af still fell 0.3 dB at 85 C and the corner spread stayed at 0.56 dB. Not kept.
- **What bounds the balance.** S11 at ss_cold needs the stage's gm near its old value there
  (about 1.1 mA), and at ss_hot abs(y/x) peaks at 5.25 near 1.6 mA (schematic), where Mn1
  leaves saturation. With five Ap units the ss_hot balance cannot fall below about +1.3 dB,
  and a larger An unit needs less gain from the stage, which the S11 row does not allow at
  ss_cold. The held value at ss_hot now sits 2.3% under the ceiling (5.13 at 1.31 mA), not
  the 10% that the review asked for.
- **Replica servo spread 9.6% under mismatch.** The stage current came from a 1/16 replica,
  whose current was copied out by a half-size Mn1 copy, both 0.13 um. The replica is now Mp1/4
  and carries a long-L target from the master (12 branches) exactly, while an NMOS pair holds
  its drain at ycopy and drives vbm. The stage current's sigma fell to 3.9% at tt and 3.5% at
  ss_hot (schematic, bias_match.sp, eight seeds) and to 4.9 to 7.2% over the corners in the model
  bench (twenty samples), at about 0.2 mW more supply power at tt. The worst sample of the codes
  row went from 2.80 to 2.52 dB (extracted, sign-off run of the files of ff84260). The servo's
  impedance at vbm peaks 0.77 dB over its low-frequency value at ff_cold, 0.23 dB at ff_hot and
  none at tt and ss_cold (bias_dc.sp, schematic), so its loop keeps a healthy phase margin. Kept.
- **Stage reference started without its kick.** The weak-inversion reference left its zero
  state by itself on the supply ramp, pulled out by its large PMOS gates, so the start-up bench
  with the kick removed still printed a ready time. A 1 pF cap from vdd to its PMOS gate and
  1 Mohm bleeds in the bench held it off, and without the kick the bench then printed no ready
  time at tt. It went with attempt 2; the kept servo has no zero state of its own.

## Output loops

- **Tian's method read T = 0 at the loop's port.** The loop senses and drives the same wire, so
  both sides of the break are one-ports and the double injection reduces to zero. The benches
  take T as the ratio of the loop's admittance to the node's from one current injection and a
  0 V probe, which matches a closed-form answer in tests/test_benches.py.
- **PMOS-driven trim out of range.** The driven PMOS gate level moved from 0.23 to 0.62 V over
  corners, outside the amplifier's swing, giving -15 mV of offset and no negative range at
  ss_hot. The driven device is now the NMOS sink, a multiple of the amplifier's load device, and
  the PMOS is fixed from vtail.
- **Amplifier load too narrow.** At w = 0.5 um the output stood at 0.645 V and the pair went into
  triode, leaving +40 uA of range. Widened to 1 um.
- **Phase margin fell to 51 degrees.** The sink's 1 pF gate with a 13 kohm zero resistor made a
  pole near 12 MHz. The resistor was cut to 7.8 kohm and the cap raised to 18 pF.
- **Static error of 6 mV.** The load at l = 2 um limited the gain to about 30. The load was
  lengthened.
- **Level-shift sinks 10% off.** At l = 1 um the Vds difference to the diode mattered. Moved to
  l = 4 um.
- **Supply ripple on the trim gate.** The integrating cap was referred to vdd. It now goes to vss.
- **Trim range short under mismatch.** In the whole circuit at tt, 8 of 20 mismatch samples of
  the first cut left an output more than 50 mV from vcm (up to 309 mV, codes.offset_mv), so the
  trim saturated. This note first blamed the one-unit vbn replica, which was wrong: a breakdown
  by mismatch source gave 80 uA rms from the 8-unit vbp replica, 56 uA from the cells and only
  10 uA from the vbn replica, and the replica's drains at vbp rather than at the outputs added
  66 uA of systematic error. The vbp replica is now a third of a unit with both cascodes,
  diode-connected through its PMOS cascode.
- **Code 0 with a 40 pF AC ground short of 60 deg (open).** cmfb_loop.sp, with the banks' sense
  nodes on an ideal AC ground, gives 53 deg at tt and 52 deg at ff_cold at code 0 (the third-of-
  a-unit trim alone) with 40 pF (schematic, blocksim at 1d0f415). The trim's small gm puts the
  crossover near the zero. The row of 45 deg is met; the plan's 60 deg is not.
- **Loops that drive the bank gate bias left no DC solution at ss_cold.** The weak-inversion
  loops (0.3 uS, 1/32 mirrors) were blamed, but the cascoded constant-gm core changed in the same
  commit. With the plain core back, the same loops solve at every corner, and the integrators now
  hang from the bias block's vbp replica instead of a private copy.
- **Loop gain six times higher at ff_cold than at ss_hot.** The weak-inversion amplifier's Gm
  goes as its tail current over T, and the tail follows the core, which also moves with supply.
  The An loop at code 8 fell to 36 deg at ff_cold. The pair is now degenerated by one rppd with a
  tail on each side, so Gm follows 1/R like the zero resistor, and the spread is about 3 times.
- **Start-up at ss_cold left outp 455 mV low.** The core starts near 0.96 V at ss_cold, and vbp
  then falls about 0.43 V within 2 us. The integrator follows, but the Ap bank's 5 pF of gate
  coupling takes its share of the step, which left vgpp 0.24 V above vbp, and the amplifier
  slewed at 0.6 mV/us. A bleed that held vbp low before the core started (11.3 us) and a
  stronger linear amplifier (7 us, but 45 mV of offset and 43 deg at ff_cold) were tried. The
  amplifier now has a one-way boost that pulls the integrating cap down while the reference side
  carries less than half its current, which gives 3.0 us at ss_cold.
- **Amplifier offset of 40 mV.** Mirrors built from devices of different finger widths and
  lengths (1u/8u against 4u fingers of 8u) gave a 7% systematic error, which the degenerated
  pair turns into tens of mV at the input. Every mirror is now built from fingers of one size.
  The boost switch leaked 21 nA into the integrating cap at ff_hot (30 mV of offset), so it is
  two narrow switches in series.
- **Slow turn-round pole.** Long PMOS turn-round devices at 62 nA put a pole near 340 kHz in the
  reference half of the amplifier, and the Ap loop lost about 20 deg at ff_cold. The turn-round
  now runs at a quarter of the reference current and divides by 8 at the output.
- **False operating point with fewer gmin steps.** `gminsteps=3` with `noopiter` made codes run
  faster but found outp at 55 mV at ss_cold (sample 5), with the internal NQS nodes of the
  rfmode=1 devices far from the true solution, and band read 6.8 dB. The benches keep ngspice's
  default stepping.

## Layout

- **One row of 48 units carried too much wiring.** The first drawn core is one device row over
  one routing channel, about 680 by 200 um. Extracted, outp carries about 380 fF, the Ap gate
  nets 130 and 174 fF and x 160 fF (ground and coupling), against the 20 to 50 fF that the
  schematic estimated. A redraw as a two-dimensional array is the next step.
- **Ceq set for the schematic's outp.** The extracted outp carries about 190 fF of wiring,
  which acts as more Ceq, so the extracted core's phase lead at ss_hot fell from 9.6 to about
  0 deg while NF and gain paid for the extra delay. Ceq went from 0.95 to 0.73 pF, which gave
  10.39 dB of gain and 4.27 dB of NF at ss_hot (extracted, CI run of 1d0f415), with the phase at
  most 6.5 deg over 20 samples at ss_hot. The gain balance at ss_hot moved from about 2.1 to
  2.8 dB, on a row then called out of reach.
- **Finger-by-finger extraction ran ten times slower.** Magic extracts every finger of a
  multi-finger device as a device of its own (940 instead of 196 transistors in the core), so a
  band run took 280 to 980 s and a codes sample about 450 s, and each lone rfmode=1 finger
  takes the model's single-finger terms (the kit's notes give up to 20% more gate capacitance).
  layout/merge_fingers.py merges the fingers of each device back into one instance with ng
  fingers, as the schematic has it, and keeps every wiring capacitance. With the first layout
  the band bench read 10.12 dB and -7.29 dB finger by finger and 11.15 dB and -9.52 dB merged,
  at tt.

## Benches

- **Noise figure read 0.2 dB low.** ngspice 45 takes a resistor's temp parameter 27 degrees high
  in .noise, so the source resistor at temp = 16.85 sat at 317 K. The fixture uses temp = -10.15,
  which gives 290 K at -40, 27 and 85 C, and test_noise_figure_excludes_the_loads holds it.
- **Input loop measured nothing.** The stab bench set the input injection before the code loop,
  and reset clears alter. The injection is now set after each reset.
- **Start-up bench stopped at ss_cold.** With the reworked circuit, ngspice stopped 89 us into
  the ramp with timestep too small at a 20 ns maximum step. A 10 ns step runs at every corner.
- **Offset read zero.** codes printed offset_mv = 0 when reset followed `option keepopinfo`,
  because reset drops the option. The pins are stepped with alter, and the offset is guarded so
  that a missing operating point gives no figure.
- **Every operating point falls back to gmin stepping.** Direct Newton does not converge on the
  whole circuit at any corner, even with 1000 iterations (it runs into NaN). Node sets taken
  from the tt solution made the codes bench ten times faster at tt but did nothing at the other
  corners, and a transient operating point left the loops unsettled (offsets of 350 mV).
  `gminsteps=3` halved the time with the same figures at four corners but lost the start-up
  bench's operating point, so it is not used. The NQS nodes of the rfmode=1 devices, once the
  suspect, are not the cause: with rfmode=0 the codes bench still stepped gmin at every code.
  Cut apart at tt (schematic), the core with ideal bias lines solves in 39 iterations, the bias
  block alone in 78, the core with the bias block driving only vbn in 77, or everything but vbn
  in 91; the core with the whole bias block needs gmin stepping. Fix, in the benches that solve
  many operating points (codes, stab): benches/warm_start.sp solves one operating point from
  scratch and hands every node outside the core on as nodesets at the values found, to six
  digits (rounded to a millivolt they fell back to gmin stepping at ss_cold). Later operating
  points converge in 15 to 70 iterations. A codes sample at ss_cold went from about 40 to 11 s
  and a stab run from 4 min to under 1 min, with the same figures (the codes rows over 100
  samples agree to within 0.0003 dB; stab agrees to the last printed digit at tt and ss_cold).
  The first set of 34 loop nodes left 4 of 20 samples at ss_cold stepping gmin; the bias
  block's own nodes were needed too.
- **A second operating point.** With source stepping instead of gmin stepping, the codes bench
  at ss_cold (sample 3) found the outputs 30 to 50 mV above vcm at every code, with the gate
  biases within a millivolt of the usual solution. The start-up transient does not end there
  and the benches keep gmin stepping, so it is only recorded; its cause was not looked for.
- **The An-from-x fault stopped running once the core was drawn.** Its patch rewired the An bank
  in circuits/lnta_core.sp only, but the benches simulate the core's extraction, and signoff
  refuses an extraction that no longer matches the patched schematic, so every faulted run
  errored. The patch now also ends the follower's TopMetal1 strap after Rs and joins the An
  coupling caps' top plates to the Ap caps' (x) on TopMetal1, and the fault's build remakes the
  extraction. Patched, the layout is DRC clean and matches the patched schematic, and the band
  bench reads 4.17 dB at tt.
- **bias_dc.sp errored at every corner.** It still instantiated lnta_bias without its vbp port.
  Found by the crossed-corner run and mended.

- **Three more bias block benches errored.** bias_core.sp, bias_match.sp and bias_startup.sp
  still placed lnta_bias without vbp, which the bias_dc.sp fix above missed, and `make blocks`
  stopped at its first deck. bias_core.sp also printed two nodes of the cascoded reference core
  that was taken out, which ngspice skips in silence, and bias_match.sp copied Rf at 5.6 um
  instead of 5.8 um. Cause: the block benches were not run after circuit changes, and blocksim
  passed a deck whose probes failed or that printed nothing. Fix: the decks were mended,
  blocksim fails on any ngspice error, checkvalid warning, non-numeric figure or silent deck,
  and `make test` runs `make blocks CORNER=tt`.
- **The two third-order products looked 10 to 25 dB apart.** The two-tone window was correlated
  with cos and sin alone while the differential output's DC level drifted by about 130 mV across
  it (rectification, still settling 160 ns after the tones start). The drift leaks into every
  bin at about the products' own level and with a different phase in each. Fix:
  scripts/two_tone.py fits the four tones together with a slow baseline, after which the
  products agree within 0.6 dB (doc/iip3.md).

## Model

Figures in these notes come from the model bench at one corner through `signoff sim` on the
extracted core, while the model was being written.

- **NF 0.04 high from the stage's noise.** The first model read the stage's noise currents at x
  and y and their sum, which gives only the real part of their correlation, and put the
  matching devices at 0.448 of F against 0.411 at tt. Fix: the noise deck also reads
  abs(ix + j iy) through a capacitor of 1 ohm reactance, which gives the imaginary part. The
  stage then agrees with a per-device noise summary of the whole circuit within 0.004 of F.
- **IIP3 0.7 dB optimistic without cross terms.** The stage and the follower were first fitted
  along one control each with the other ports held, which leaves out the terms in x times y and
  in gate times source. They are now fitted on a 21 by 21 grid, which took the model's IIP3 at
  tt from +2.46 to +1.76 dBm. The transistors' two-tone figure is still 2.6 dB lower
  (doc/model.md).
- **Odd terms of the two-axis fits came out with the wrong sign.** The sweep's coordinate vectors
  were negated along with the currents when read. Found because the stage's third-order term
  changed sign against the one-axis fit; only the currents are negated now.
- **Slips that did not fail the IIP3 row.** A planted fault must move the model's IIP3 below
  -10 dBm. The unit replica's current source at a third of its width gave -3.5 dBm (ss_hot) and
  -5.5 dBm (ff_cold), the replica NMOS at a third of its width -5.2 and -5.4 dBm, and the replica
  NMOS at l = 1 um -1.6 and -1.4 dBm (+10.7 dBm at tt). The current source at a tenth of its
  width (1.2 um for 12 um) gives -9.1 dBm at tt and -10.8 dBm at ss_cold, so it is the planted
  fault, caught at ss_cold by 0.8 dB. All from the model bench through `signoff sim` with the
  patched lnta_bias, the first three with the one-axis fits of the stage and the follower.
