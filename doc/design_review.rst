Design review
=============

Before design work the plan was checked against the requirements alone, by hand calculation from
the kit's model parameters and with no circuit simulation. A second reading of the plan added
cases 12 and 13. Cases 14 to 24 come from measurements of the first cut and a review of the
revised plan, cases 25 to 28 from a review of the drawn core, cases 29 to 32 from a hand review
of the balance revision, and case 33 from a reading of the datasheet against the records of its
runs. Every fix below is in the architecture, except where a row says it is open and in case 33,
whose fix is in the datasheet. No limit of the specification was eased.
The last column names the bench and figure, or the run, that shows each fix. Figures named here
are judged by ``signoff run signoff/goosteer.toml`` at every corner unless the row says
otherwise. The first-cut figures in
cases 3 and 13 are from the schematic block bench benches/blocks/core_ac.sp at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - With the specified DC-coupled source and no DC block, Mp1's 1.5 mA flows through Rf and
       the source, x sits at 75 mV, Mn1 turns off, abs(Av) falls to 2.3 and the outputs differ by
       6.8 dB. A DC block in the fixture hid it.
     - serious
     - Cin (20 pF cap_cmim) between the pad and x, and Rpd (10 kohm rppd) holding the pad at
       0 V. The fixture drives the input DC-coupled.
     - Every bench uses ``source_network`` in benches/fixture.sp, which has no DC block.
       ``band.s11_db`` at 0.6 GHz shows the cost of Cin, ``stab.match_margin`` from 10 MHz
       covers the low-frequency corner.
   * - 2
     - Input capacitance about twice the 800 fF budget, from Miller multiplication of Mn1 and
       Mp1's Cgd and from the Ap gates. S11 reaches -7.7 dB at 2.7 GHz at ss_cold.
     - serious
     - Cascoded Mn1, NMOS-heavy units, a budget of 1.2 pF effective at x.
     - benches/blocks/match_ac.sp (lnta_match with lumped bank loads) before the banks were
       built, then ``band.s11_db`` at every corner.
   * - 3
     - The phase equaliser was sized for the wrong pole. The y pole is set by Rf in parallel with
       ro, and y carries 230 to 250 fF, so the An path lags 31 to 41 degrees at 1.8 GHz and a
       0.4 to 0.6 pF Ceq leaves 7 to 18 degrees.
     - serious
     - Ceq taken from an AC run of the matching stage with the An load (1.63 pF in the first
       cut), gain budget re-derived.
     - ``codes.imbalance_deg`` at every corner with 20 mismatch samples, ``band.gain_db``.
   * - 4
     - Gain balance does not close at code 1 or over corners: abs(Av) moves about 6% over
       corners, code-1 mismatch is sqrt(8) times the code-8 figure, and gate wiring moves the An
       divider after extraction. The stack is 1.3 to 2 dB.
     - serious
     - Mn1 cascode for Rf/ro under 0.1, vbm from a matching-stage replica at the same drain
       voltage, balance centred at tt, unit gm sigma at most 2%, coupling caps sized against
       device and wire capacitance with equal wiring in both banks.
     - ``codes.imbalance_db`` at every corner with 20 samples, schematic now and extracted once
       the core is drawn.
   * - 5
     - The output loops could only source current and did not integrate. Code 1 lost the loop in
       about 1% of samples, a step from code 8 to 1 moved outp by 0.3 to 1.6 V, a proportional
       amplifier left 0.3 V of static error, and code 0 let the outputs drift to the rails.
     - serious
     - Every cell's PMOS biased for its full NMOS current from an 8-unit replica, a two-sided
       trim, an integrating error amplifier with a zero, and sensing through an rppd level shift
       into a PMOS pair.
     - ``stab.cmfb_pm_deg`` over codes 1 to 8 and both loops, ``codes.offset_mv`` (printed),
       ``tran.settle_us_1`` to ``settle_us_3`` after the steps 8 to 1, 1 to 0 and 0 to 8
       (printed).
   * - 6
     - The CPU budget was too low. The codes fault reran 100 runs of eight operating points,
       rfmode=1 adds NQS networks, and extraction was not counted.
     - serious
     - Faults aimed at short benches, codes stepped with alterparam in one session, rfmode=1 on
       the RF input devices only, a maximum step in the start-up transient, a budget of 60 CPU
       minutes single-thread extracted.
     - The README records the minutes of each bench in the first whole run.
   * - 7
     - The NF budget left out the coupling-cap divider and the 358 K device temperature when hot,
       and its terms summed to 2.6 dB, not 3.0 dB.
     - minor
     - Budget rebuilt: 3.0 dB typical, 4.0 dB worst.
     - ``noise.nf_db`` at ss_hot and ff_hot.
   * - 8
     - A coupling cap of 8 times the gate capacitance loses 1.02 dB before wire capacitance.
     - minor
     - At least 10 times device and wire capacitance.
     - Comment on each coupling cap in circuits/lnta_bank.sp, benches/blocks/core_ac.sp.
   * - 9
     - The IIP3 budget rests on a gm3 null that a constant-gm bias does not hold.
     - minor
     - The unit's IIP3 voltage is taken at all five corners before a method is chosen.
     - ``model.iip3_dbm`` at every corner, once the model is built (listed in signoff/pending).
   * - 10
     - A blocker near -15 dBm drives Mp1 out of saturation at ss_cold and rectification shifts
       the An units' current beyond the trim.
     - minor
     - No row covers it. The datasheet will state the compression point and the trim range.
     - A large-tone transient as a make target, not built yet (listed in signoff/pending).
   * - 11
     - The model's gain formula left out the input network and the y and output poles.
     - minor
     - The model carries both.
     - ``model.gain_error_db``, once the model is built (listed in signoff/pending).
   * - 12
     - The start-up row passed a bias that never starts. At ss_cold a weak start-up leaves the
       constant-gm core at zero current, and a bench that compares the end of the ramp with its
       own final value finds both within 2% and 30 mV.
     - serious
     - benches/startup.sp takes the working state from an operating point at full supply in the
       same deck, requires the reference to end within 2% of it and inside its 30 to 150 uA
       design range with both outputs within 50 mV of vcm, and prints no ``ready_us`` otherwise.
       A 250 kohm bleed on the reference gate stands in for leakage, so the start-up circuit is
       exercised.
     - ``startup.ready_us`` at every corner. With the kick device removed the block bench
       benches/blocks/bias_startup.sp printed no ready time at any corner.
   * - 13
     - Ceq balances the signal but spoils the noise cancellation, since the matching devices'
       noise at y leads x while Ceq delays the Ap path. The plan estimated NF near 4.0 dB typical
       and S11 near -8.5 dB at 2.7 GHz.
     - serious
     - The case held. The first cut has 44 degrees of lag at y (about 190 fF of An gates and
       wire) and NF of 4.2 dB at tt. Capacitance at x and y has to be budgeted together (near
       0.7 pF and 120 fF), which needs a smaller unit. Open, and listed in signoff/pending.
     - ``noise.nf_db``, ``band.s11_db`` and ``codes.imbalance_deg`` at every corner.

   * - 14
     - The matching stage has too little gain and too much lag at RF: abs(y/x) 3.39 with 46.5 deg
       of lag at tt and 1.8 GHz, the stage's gm falls to 17.7 mS at ss_hot, S11 -6.89 dB and NF
       5.13 dB at ss_hot.
     - serious
     - A source follower (circuits/lnta_follower.sp) with a resistor sink takes the An bank off
       y, Rf is 400 ohm so that abs(Av) times the follower's gain matches the five-unit ratio,
       and the Mn1 cascode is 48 um to keep y light. The stage runs near 1.8 mA at tt. NF at
       ss_hot is 4.42 dB and S11 -8.77 dB (schematic, sign-off run of 9377b38). Balance over
       corners stays open (case 25).
     - benches/blocks/bias_core.sp prints abs(y/x), the y lag, the follower's gain, balance,
       gain and S11 at each corner; ``band``, ``noise`` and ``codes`` rows.
   * - 15
     - The output loops run out of authority: the Ap bank is 66 uA N-heavy without mismatch and
       110 uA rms with it, mostly from the vbp replica, and the fixed trim does not grow with
       the code.
     - serious
     - The vbp replica is a third of a unit with both cascodes, diode-connected through its PMOS
       cascode. Each loop drives its bank's PMOS gate bias through an integrator hung from vbp,
       with a degenerated amplifier whose Gm follows an rppd, so its authority scales with the
       code. Every output stays within 30 mV of vcm in the whole run (see the README).
     - ``codes.offset_mv`` under the project's row ``output_offset`` (30 mV, every sample and
       corner).
   * - 16
     - Devices leave saturation: the cell PMOS at -18 mV at ss_hot, Mn1 at 26 mV.
     - serious
     - Cell cascodes 10 and 20 um a unit, cell PMOS 6 um, vcm at 0.48 VDD, vcm1 from a copy of
       y, and the cascode gate levels set so that the cell's input devices get 60 to 70 mV over
       Vdsat at ss_hot (xrcn 32 um, xrcp 37 um; they had 42 and 26 mV). headroom.sp (schematic)
       now gives at least 59 mV at tt, ss_cold, ss_hot and ff_cold, but 24 mV at ff_hot for the
       Mn1 cascode: y sits at Mn1's Vgs, since Rf carries no DC, and at ff_hot Mn1 and its
       cascode share 78 mV of margin. Three recorded attempts (doc/failures.md) did not close
       it; open, and listed in signoff/pending.
     - benches/blocks/headroom.sp prints the least margin of every signal-path device and its
       name; bias_core.sp prints the unit's and the stage's margins.
   * - 17
     - The sign-off run took 97 CPU minutes on the schematic, 84% of the codes bench in two DC
       solutions per code.
     - serious
     - codes takes the offset from the AC's own operating point (``option keepopinfo``) and
       steps the pins with alter, and the drawn core is simulated from its extraction with each
       device's fingers merged (finger by finger it ran ten times slower). Every operating point
       of the whole circuit needs gmin stepping from scratch, so codes and stab include
       benches/warm_start.sp, which solves one operating point and hands the nodes outside the
       core on as nodesets; stab steps the pins with alter instead of a reset. The whole run with
       the core extracted went from 125 to about 60 CPU minutes (see the README). Met.
     - The README records the CPU minutes of each bench of the whole run.
   * - 18
     - Code 0 has no stability figure, and the sign guard misread a loop at -90.05 deg.
     - serious
     - stab measures both loops at codes 0 to 8 from the output impedance with the loop killed,
       and checks the sign on the phase at the lowest frequency.
     - ``stab.cmfb_pm_deg``; tests/test_benches.py holds a loop at -90.07 deg that the old
       guard failed.
   * - 19
     - The source's 290 K holds only while TNOM is 27 C.
     - minor
     - The fixture's comment names TNOM.
     - tests/test_benches.py runs the noise bench at -40, 27 and 85 C and checks the source's
       own noise against 4 k 290 K R.
   * - 20
     - The y target could not be met with Mp1 and the An devices on y.
     - serious
     - The follower takes the An load off y. Mp1 stays at 0.13 um, since 0.2 and 0.26 um raised
       the y lag to 36 and 48 deg.
     - bias_core.sp at every corner.
   * - 21
     - A stage gm of 25 mS sets abs(Av) to 5.91 against the unit ratio of 5.
     - serious
     - abs(Av) is now matched against five units times the follower's gain. The outputs still
       move from +1.2 dB (ss_hot) to -1.4 dB (ff_cold) apart, because Mp1's output conductance
       caps abs(Av) hot and cold corners have gm to spare. Three recorded attempts did not close
       it, and it is listed in signoff/pending (case 25).
     - ``codes.imbalance_db`` at every corner.
   * - 22
     - Unit density, supply, the x budget and headroom do not close together.
     - serious
     - The unit stays at 6 um NMOS and now 6 um PMOS at 100 uA, since a denser An cell gave 60%
       of the gm for half the capacitance. Every branch is counted in the supply.
     - ``tran.power_mw`` at tt; headroom.sp.
   * - 23
     - A zero at 300 kHz cannot hold 60 deg over C_acgnd of 10 to 40 pF.
     - serious
     - The gate-bias loops cross at about 0.07 MHz (ss_hot) to 0.9 MHz (ff_cold) over codes
       and corners, with the zero near 85 kHz (Ap) and 115 kHz (An). The least margin in the
       whole run is 63 deg (extracted, CI run of 1d0f415), the Ap loop at code 1 and ff_cold. benches/blocks/cmfb_loop.sp, with
       the banks' sense nodes on an ideal AC ground and C_acgnd of 10 to 40 pF, gives 53 deg at
       tt and 52 deg at ff_cold (schematic, blocksim), both at code 0 (the trim alone) with 40 pF, short of the plan's
       60 deg there.
     - ``stab.cmfb_pm_deg``.
   * - 24
     - At code 0 a bank loop has no plant and its integrator runs to a rail.
     - serious
     - An always-on trim per output, a third of a unit with its PMOS gate on the loop output,
       keeps each loop closed at code 0.
     - ``stab`` at code 0, ``tran.settle_us_3`` after the step 0 to 8.

   * - 25
     - The drawn core misses the gain balance by 2.8 times (2.80 dB at ss_hot, 47 of 100 samples
       over), and the three attempts behind "out of reach" all moved one lever. Without mismatch
       the code-8 balance at 1.8 GHz runs from +1.66 dB (ss_hot) to -1.15 dB (ff_cold), because
       the stage current follows process, supply and the resistor corner (1.09 to 2.56 mA) and
       the stage's abs(y/x) at 100 MHz with it (5.24 to 7.13). Under mismatch every code of a
       sample moves alike.
     - serious
     - Open. The fix is a stage bias that holds abs(y/x) and a bank ratio centred on the held
       value, which is not built yet, so the row stays in signoff/pending and is no longer called
       out of reach. The model now shows the split: its balance is within 0.07 dB of the
       transistors at every corner, and its mismatch breakdown puts 0.24 to 0.37 dB of sigma on
       the stage current from the bias block (6.5 to 11.8% sigma) against about 0.05 dB for the
       cells.
     - ``codes.imbalance_db`` at every corner with 20 samples, extracted; the model bench's
       balance_db_100m and balance_db_1g8 beside the transistors' and its mc_balance_sigma_db
       figures by group (doc/model.md).
   * - 26
     - Three block benches no longer ran. bias_core.sp, bias_match.sp and bias_startup.sp placed
       lnta_bias with nine nodes, so ngspice stopped, ``make blocks`` stopped at its first deck,
       and this table cited two of them.
     - serious
     - The decks place vbp with the loops' integrating caps on it. bias_core.sp had two probes of
       nodes that no longer exist, which ngspice skipped in silence, and bias_match.sp copied Rf
       at 5.6 um instead of 5.8 um and used the balance condition from before the follower.
       scripts/blocksim now fails a deck on any ngspice error or checkvalid warning, on a figure
       that is not a number, and on a deck that prints nothing.
     - ``make blocks CORNER=tt`` in ``make test``, so in CI.
   * - 27
     - With tones at 1.78 and 1.80 GHz the two third-order products seemed 10 to 25 dB apart,
       which a memoryless model cannot show.
     - minor
     - The difference was mostly the measurement. Under two tones the output's DC level drifts
       by about 130 mV across the 50 ns window at tt, and a plain correlation leaks the drift
       into both product bins with different phases. scripts/two_tone.py fits the tones together
       with a slow baseline, after which the products agree within 0.6 dB (-3.02 dBm at tt and
       -4.37 dBm at ss_hot from the worse one). The model's figure (+1.76 and -1.77 dBm) is
       compared with the worse product, and doc/model.md gives what it leaves out.
     - ``make iip3``, recorded in doc/iip3.md beside the model's ``model.iip3_dbm``.
   * - 28
     - The fast corners draw 15.9 mW (ff_cold) and 18.5 mW (ff_hot) at code 8, mostly through the
       stage and the follower.
     - minor
     - No row binds beyond tt. The power is printed at every corner by the tran bench and by the
       model bench from the whole circuit's operating point, and recorded in the README. A
       follower gate on vcm1 was tried in the balance revision and not kept (doc/failures.md).
     - ``tran.power_mw`` and ``model.power_mw`` at every corner.
   * - 29
     - The held abs(y/x) of 5.345 was ss_hot's own peak, where a stage device leaves saturation,
       so a two-tone y peak of about 120 mV or a few mV of supply drop would cut the gain.
     - serious
     - Not closed. abs(y/x) at 100 MHz peaks at 5.25 near 1.6 mA at ss_hot (schematic), limited
       by Mn1's margin, since y sits at Mn1's Vgs. The kept bias runs ss_hot at 1.31 mA, where
       abs(y/x) is 5.13, 2.3% under the peak, with Mn1 at 61 mV, its cascode at 169 mV and Mp1
       at 160 mV over Vdsat. A lower held value starves S11 at ss_cold (doc/failures.md, Balance
       revision), so the 10% margin stays open in signoff/pending. The model already takes the
       stage's 21 by 21 point x-y sweep at every corner, ss_hot included, for IIP3.
     - benches/blocks/stage_hold.sp at ss_hot (``scripts/blocksim``), the model bench's
       ``model.iip3_dbm`` at ss_hot.
   * - 30
     - The balance budget did not add up to the row.
     - serious
     - The budget was recomputed on the kept bias: the stage current's sigma is 3.5 to 3.9%
       (bias_match.sp, eight seeds), which with cells and loops gives 0.15 to 0.25 dB of sigma a
       code, but the corners still spread the code-8 balance from -1.05 dB (ff_cold) to
       +1.57 dB (ss_hot) at 1.8 GHz (schematic, stage_hold.sp), against the 0.3 dB line. Three
       references that hold abs(y/x) were tried and none fits S11 at ss_cold and the ceiling at
       ss_hot together (doc/failures.md). The row stays open in signoff/pending.
     - ``codes.imbalance_db`` at every corner with 20 samples, extracted, and the model bench's
       balance by corner.
   * - 31
     - A copy of Mp1 whose drain sat at its own Vsg saw a Vds that moved 0.24 V between supply
       corners.
     - serious
     - The replica is now Mp1/4 carrying its target exactly, with an NMOS pair holding its drain
       at ycopy, a copy of y at Mn1's density, and driving vbm. Only Mp1r's offset against Mp1
       reaches the stage, 3.5 to 3.9% sigma against 9.6% before. The target still comes from the
       main constant-gm core, so the stage current does not hold abs(y/x) over the corners; the
       references that did are in doc/failures.md.
     - benches/blocks/stage_hold.sp (abs(y/x) at 100 MHz, stage current, least stage margin) at
       each corner through ``scripts/blocksim``, in ``make blocks``; bias_match.sp with seeds.
   * - 32
     - A second self-biased loop for the stage could sit at zero current while the main
       reference and the outputs look normal.
     - serious
     - The kept servo has no zero state of its own: its target and tail come from the main
       core's master. The start-up row now also requires vbm within 10 mV of its operating
       point, about 7% of the stage current, so a stage left off fails it. The weak-inversion
       reference that was tried had its own kick from the main core, and with the kick removed
       the start-up block bench printed no ready time at tt.
     - ``startup.ready_us`` at every corner; benches/blocks/bias_startup.sp.
   * - 33
     - The datasheet's IIP3 was the model's, 2.6 to 4.8 dB above the two-tone run, and its
       start-up times named no code or settling band.
     - minor
     - Both rows name their conditions, with notes beneath the table.
     - doc/iip3.md, benches/startup.sp.

Cases the first review worked through and found to hold: power (6.7 mW typical), the matching
loop's least abs(1 + T) with the bond wire and pad, the start-up time constants, gain at ss_hot,
and the IIP3 factor of 0.28.
