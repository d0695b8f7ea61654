Design review
=============

The plan was reviewed by review agents that had only the specification, the plan and
the locked limits, and that worked concrete cases through it and reported faults they could
show. The first review, by reading and arithmetic, covered the whole plan (rows 1 to
11). A second covered the first cut's own changes (the start kick, NB charging and the
open-loop bench, rows A1 to A6). The plan's change to a class-C core was reviewed with
short kit-model cases (rows 12 to 16). Our start scheme for that core was reviewed
twice, each time by a review agent that ran short ngspice cases of a stand-in core at the
corners and crossings: first the tail on from bias_en with a damping switch (rows B1 to
B6), then the one-sided start sink that replaced it (rows C1 to C6). Drawing the core
changed the plan's load budget, f_q and bank, and that change was reviewed with the
specification and the changed plan alone, by arithmetic on the ladder and short
kit-model cases (rows D1 to D6). That review ran while the sign-off run of the changed
core was under way. The fourth locked corner, slow_hot, and a cheaper sign-off
changed the core's sizes, the line and the bank and the way the frequency benches read,
and that change was reviewed the same way, with four short kit-model cases (rows F1 to
F8). Rows G17 to G21 answer the review of the drawn core that came before it.

The tables give each failing case, its severity, what we did and what covers it. A
figure named in the last column comes from the run it names. Rows that say "pending"
are not closed yet and stand in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Bank budget inconsistent: 15 fF empty and 100 fF full puts code 31 at 14.48 GHz
       at fast, and a 120 fF bank makes the step 0.48%.
     - blocks range_low
     - Budget re-derived per corner. The drawn core carries 257 fF of fixed load and
       the bank adds 109 fF at code 31 (shipped model, extracted, typical), so f_q is
       24.93 GHz. Code 0 clears 15.6 GHz by 0.55% at slow and code 31 clears 14.4 GHz
       by 0.54% at fast, and the step near 15 GHz is at most 0.41% (tune, extracted,
       sign-off run).
     - tune at every corner
   * - 2
     - One-point fit that moves only C_fixed picks code 12 instead of 13 at slow.
     - can fail trimmed
     - The fit scales the whole load by one factor, and the reference code is the
       shipped model's pick.
     - trim at every corner and 8 mismatch samples; tests/test_trim.py with the bank
       slope at plus and minus 10%
   * - 3
     - AC-coupled buffer bias recovers at 20.4 ns with 50 kohm and 100 fF.
     - can fail settle
     - Bias resistors are 9 kohm with 600 fF coupling, shorted to their bias by
       switches while bias_hold is high (see 13).
     - wake prints buffer_gate_recovery_ns
   * - 4
     - A 3 fF kick through a 100 ps edge seeds only microvolts, so settle depends on
       solver tolerances.
     - can fail settle
     - A one-sided start sink draws about 0.6 mA from LP until core_en, and a local
       AVDD edge releases it. The seed 1 ns after core_en is 2.2, 26.9 and 18.0 mV at
       slow, typical and fast (wake, extracted, sign-off run).
     - wake prints seed_mv; make wake-reltol
   * - 5
     - IREF in sleep: a reference on AVDD adds 100 uA, and 50 uA alone charges NB in
       about 10 ns.
     - blocks powerdown or settle
     - iref_source is a bandgap voltage over a kit rppd resistor into a kit PMOS
       mirror on its own supply, swo_tail opens IREF in sleep, and NB is boosted by
       charge sharing from a 300 fF capacitor held at AVDD in sleep.
     - sleep at the fast corner; wake prints nb_settle_ns
   * - 6
     - Garbled trim readings of 13.0 and 16.5 GHz clip to an end code with no error.
     - gap in tests
     - The fitted scale must lie in 0.8 to 1.2 and the target within half a step. The
       procedure never clips.
     - tests/test_trim.py
   * - 7
     - CPU time of about 255 long core transients exceeds the 30 minute aim.
     - blocks the CI aim
     - Frequency benches run 14 ns at a 0.5 ps step and the wake 32 ns. The stepped
       model bench is part of the model work.
     - CI wall time in the README
   * - 8
     - Benches on swo_core alone run 1.1% high and leave out the bias resistor noise.
     - costs margin
     - Every core bench runs swo_lo with mixer_load and iref_source.
     - bench decks
   * - 9
     - ladder_q is undefined once the ladder is loaded (1.33 and 1.29 loaded).
     - blocks ladder_q
     - The row is the ratio of the bare ladders at their own quarter wave. Loaded
       ratios are printed for information.
     - ladder (1.462 bare, 1.131 at the reference load, 1.102 at code 31, with the
       extracted loads, sign-off run at tt)
   * - 10
     - A voltage-limited core wastes the taper.
     - stretch taper_gain
     - The class-C core is current-limited at typical and fast but still touches the
       voltage limit at slow (0.90 V of swing at code 31 against about 1 V), see C2.
     - pnoise (pending)
   * - 11
     - Noise factor too low, flicker corner left out.
     - costs stretch margin
     - fc is in the Leeson form of the model.
     - pnoise (pending)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A1
     - The complementary stack leaves the tail in triode. With 20 um a side the loop
       gain at code 31 is 0.51 at slow, 1.46 at typical and 2.08 at fast, and a slow
       transient never starts.
     - blocks startup at slow
     - The pair grew to 32 um (NMOS) and 48 um (PMOS) a side with a 64-finger tail.
       Loop gain at code 31 is 2.57 at typical (openloop, schematic). The slow corner
       is not closed, and the larger pair raised C_fixed to 159 fF, which narrows the
       tuning range.
     - superseded by the class-C core (rows 12 to 16); openloop and wake at every
       corner
   * - A2
     - Two pair copies on one tail carry half their closed-loop current each, so the
       open-loop bench reads 18% low.
     - can fail startup
     - Two swo_tail copies in parallel feed the shared TAIL, each from its own
       reference.
     - openloop
   * - A3
     - On each line end the Cgd of the open pair returns to a stimulus node, so the
       zero-phase point sits about 1.2% high.
     - gap in tests
     - Not fixed. The bench prints f_zero_ghz beside the tune bench's code-31
       frequency (14.43 and 14.06 GHz at typical, extracted, sign-off run).
     - openloop
   * - A4
     - NB is still low at core_en, and the tail gate charging from NB drops the tail
       current when the kick lands.
     - costs margin
     - The tail gate gets its own charge-sharing boost at core_en, now 150 fF with a
       PMOS dump.
     - wake prints seed_mv and nb_settle_ns
   * - A5
     - The single-finger diode gives 6% sigma on the tail and buffer currents.
     - costs margin
     - The diode has two fingers. The slow wake on 8 seeds gives at least 491.5 mV
       of swing (make wake-mismatch, schematic).
     - make wake-mismatch
   * - A6
     - A kick cap on LP alone adds an asymmetric load.
     - costs margin
     - The kick is gone. The start sink on LP now carries the asymmetry (C1).
     - openloop, tune

Review of the core-bias change
------------------------------

The numbers in the first column are those of the plan's review. The fixes were made as
the plan gives them, except where the last two sections changed them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 12
     - At core_en the line's common mode falls by about 0.35 V through Cc onto the NMOS
       gates, which starves the tail until the seed dies.
     - can fail settle, ready_after_settle
     - Transmission gates short each Rb to VBN while bias_hold is high, and a stiff
       copy of the VBN divider holds VBN. The common mode now falls during the bias
       phase (B and C rows). Settle is 12.5 to 13.1 ns (wake, extracted, sign-off
       run).
     - wake prints pair_gate_recovery_ns and seed_mv at every corner
   * - 13
     - Buffer figures contradict each other. 15 kohm and 1.5 ns leave a gain of 0.23.
     - blocks swing as written
     - 64 um followers, 600 fF coupling (twelve times the input, against four in the
       plan), 9 kohm shorted by switches during bias_hold. The gain is 0.567 to 0.575
       in the wake (aim 0.6, open), and the swing 506 to 544 mV (extracted, sign-off
       run).
     - wake prints buffer_gain and swing_mv
   * - 14
     - Stale load table. The fixed load is larger than budgeted and range_high fails at
       fast.
     - blocks range_high
     - The pair kept its first-cut size. On the schematic the fixed load was 175 fF,
       within the 180 fF budget. Drawn, it is 257 fF (D rows), f_q is 24.93 GHz and
       the bank adds 109 fF at code 31.
     - tune at every corner; ladder prints the loaded Q ratio
   * - 15
     - The tail is short of 1 mA at slow (diode at 0.57 V, tail near 0.25 V), and a
       reference that ignores the rppd corner hides another 10%.
     - can fail startup, costs swing
     - A cascode gated by VBN holds the diode's drain at the tail level, and
       iref_source follows rppd. The tail carries 1.084 mA at slow (openloop).
     - openloop prints tail_ma at every corner
   * - 16
     - Sleep leakage with the gates above VSS is 1.49 uA at fast before the bias
       network is counted.
     - can fail powerdown
     - Pair and follower gates sit at VSS in sleep through their bottom divider
       resistors. AVDD draws 0.73 uA at fast on the schematic, and 0.88 uA extracted
       with the bank's sized drivers (sleep, clean-clone CI run of 2026-12-23).
     - sleep at fast; make crossings at hot_low

Review of the start scheme, first round
---------------------------------------

The first scheme switched the tail on at bias_en and damped the line with a switch
across LP and LN until core_en.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - The damping switch's Vgs equals Vsg_p, so its on-resistance is 6 to 15 kohm um.
       Sized by the 450 ohm um rule it lets the core oscillate in the bias phase at
       every corner, and a width that damps everywhere (66 um) costs 18.5 fF and 2.3%
       of frequency.
     - can fail range_high
     - The damping switch was dropped for the start sink (C rows).
     - wake prints the bias phase; tune
   * - B2
     - The load budget sums to 182 fF before the new devices.
     - blocks the range margin
     - Re-centred on the simulated load (175 fF), see 14.
     - tune
   * - B3
     - A one-cycle EN pulse could leave bias_hold high in sleep, with the stiff divider
       drawing 1 mA.
     - can fail powerdown
     - bias_hold is its own flop, cleared by EN low and RSTN at the next edge. The RTL
       bench checks it on every cycle, one-cycle pulses included.
     - make seq-test
   * - B4
     - A stiff divider switched only at AVDD leaves its bottom resistor on VBN after
       bias_hold, which drops VBN to 0.40 V at slow.
     - would block every row
     - Switched at both ends, with its ratio within 15 mV of the light divider's.
     - wake at every corner
   * - B5
     - The VBN window closes at ss with bcs passives.
     - costs margin
     - Divider ratio 0.775. ss_bcs is one of the crossings.
     - make crossings
   * - B6
     - The reference-branch cascode is in triode at typical and fast, so the mirror
       ratio grows by up to 12% with a 400 um tail.
     - costs margin
     - With the 52 um tail the ratio is 26.7 at fast against 26 drawn (openloop).
     - openloop prints tail_ma

Review of the start scheme, second round
----------------------------------------

The second scheme keeps the tail off until core_en and draws a start current from LP
alone during the bias phase.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - The off sink puts about 18 fF on LP alone, not in the load budget.
     - can fail range_high after extraction
     - Counted in the shipped model and re-centred (175 fF fixed). The review agent's
       alternative, most of the sink at the shorted end of the line, would need a
       third line port and a bias wire along the line, so it was not taken.
     - tune; the range margins stay above 1%
   * - C2
     - At ss and 1.08 V the tail sits below its vdss knee, and the core is
       voltage-limited (84% of (4/pi) I Rp at Rp 800 ohm).
     - costs phase-noise margin
     - Not fixed. The rows are met, and the phase-noise work will decide whether a
       replica VBN is needed.
     - openloop prints tail_vds_margin_v and pair_vds_margin_v
   * - C3
     - The bias phase's gain margin is thin at cold corners, and the tail node
       charges through the NMOS pair in the bias phase.
     - costs margin
     - Left as is. The wake bench prints the seed and the crossings include
       cold_high.
     - make crossings
   * - C4
     - The 2 um pass gate for the sink's gate is weak at slow, so the seed falls.
     - costs seed margin
     - Its PMOS is 8 um, and an 8 um pull-down driven by a local AVDD edge stops the
       sink at core_en.
     - wake prints seed_mv
   * - C5
     - The sink adds 0.33 uA of sleep leakage at fast.
     - costs powerdown margin
     - Left as is. AVDD draws 0.73 uA at fast in all.
     - sleep at fast
   * - C6
     - The stiff divider draws 0.75 to 1.13 mA, not 0.8 to 1.0 mA.
     - budget text
     - Taken as measured. It runs only while bias_hold is high.
     - none needed

Review of the drawn core's budgets
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - A unit drawn as cap, switch, cap has no DC path on its side nodes. Gate
       leakage lifts them to 1.10 V at tt, and an on unit then adds 2.3 fF instead of
       6 fF.
     - would block range_low and trimmed
     - The changed plan's text left out the bias, which the cell has always had: rhigh
       24 kohm from each side node to the bit's complement, so an on unit's side nodes
       sit at VSS. Every bit adds its share at every corner (bit 0 is 3.11, 3.56 and
       4.00 fF at fast, typical and slow).
     - bank_ac prints every bit at every corner (swo_bank.toml)
   * - D2
     - At 54 degrees the taper hardly beats a uniform line. The loaded Q ratio is
       1.13 at the reference code and 1.10 at code 31 against configuration 3.
       Loaded at the oscillation frequency, uniform configurations 4 and 5 have a
       higher Q than the tapered ladder.
     - stretch taper_gain out of reach, no binding row
     - Not fixed in this part. The fixed load comes from the drawn pair and bank, and
       only a smaller load brings the line back towards 65 degrees.
     - ladder prints the loaded ratios; pnoise (pending)
   * - D3
     - The buffer's gain stays below 0.6 at slow at any current in the budget (0.58 to
       0.60 with a coupling divider of 0.8), and the core swing at code 31 at slow
       comes to about 0.49 V, which leaves 0.29 V at the mixer.
     - costs swing margin
     - Taken as measured. At the reference code the core swings 879 mV and the mixer
       506 mV at slow (gain 0.575), against 300 mV. The swing row is judged at the
       reference code, and the buffer gain stays open (three attempts).
     - wake prints buffer_gain, core_swing_mv and swing_mv
   * - D4
     - The one-factor fit misses by about 0.1% at slow and fast, not 0.05%, which
       leaves about 0.02% of the trim budget.
     - costs margin on trimmed
     - Taken as measured. The worst trimmed error is 0.16% (mismatch sample at tt)
       and 0.11% at fast, against 0.5% (trim, extracted, sign-off run).
     - trim at every corner and 8 samples; tests/test_trim.py
   * - D5
     - The range is off centre. Code 0 at slow was estimated at 0.45% above 15.6 GHz.
     - costs margin on range_high
     - The tune bench gives 0.55% at slow and 0.54% for code 31 at fast. Raising f_q
       by 0.4%, as suggested, would leave code 31 at fast with about 0.15%, so f_q
       stays.
     - tune at every corner
   * - D6
     - The longest runs need more steps than the plan counts, 6 to 9 minutes a corner
       for the wake on a reduced core.
     - costs the CI aim
     - In the clean-clone CI run the extracted wake took 12 minutes a corner and the
       tune bench 15, each corner as its own job, and CI 1744 s on 8 cores.
     - .ci/run's own print

Review items of the class-C work
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 44 38

   * - Item
     - Result
     - Run
   * - Seed
     - 2.2, 26.9 and 18.0 mV 1 ns after core_en at slow, typical and fast (at least
       1 mV). The schematic gave 15, 89 and 41 mV.
     - wake, extracted, sign-off run
   * - Gate recovery
     - Not met. The pair's gate mean is back within 10 mV 7.4 to 11.4 ns after
       bias_hold falls, the buffer's 7.3 to 11.2 ns (aim 1.5 ns). See the design notes.
     - wake, extracted, sign-off run
   * - Reference at slow
     - The tail carries 1.084 mA at slow from 45 uA.
     - openloop, extracted, sign-off run
   * - Leakage
     - 0.88 uA on AVDD at fast with the bank's sized drivers, 0.77 uA before them
       (0.73 uA on the schematic). Item by item, schematic, in the design notes.
     - sleep, extracted, sign-off run
   * - Buffer gain
     - 0.575, 0.567 and 0.570 at slow, typical and fast (aim 0.6, open).
     - wake, extracted, sign-off run
   * - CI wall time
     - 1744 s on 8 cores on a clean clone with an empty HOME (aim 20 minutes, open).
       The README quotes it.
     - .ci/run
   * - Stale figures
     - Row 9 now quotes 1.131 and 1.102, and rows 1, 14, 16 and A3 the extracted
       core, from the sign-off run.
     - ladder, tune, sleep, openloop


Findings of the model, phase-noise and sequencer work
-----------------------------------------------------

These were not found by a review agent. They came up while the model, pnoise, seqtb and
seqflow benches were built and run, and each is written as the case that showed it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - With the bank's bit drivers at minimum size, the extracted bank settled slowly
       in the stepped transient: bit 4 took about 16 ns to switch on and 9 ns to switch
       off. The model bench read 6.33% worst error at tt, and the codes were not
       monotonic.
     - would block model_agreement, and slows a trim that steps codes
     - Each bit's drivers are sized with the switch gates they drive. Bit 4 now
       settles in 1.4 ns on and 1.7 ns off, bit 0 in 1.9 ns on (extracted bank alone).
       In the oscillating core a bit that turns on still moves the frequency only 1.5
       ns after its edge at tt and 2.5 to 3 ns at slow, so each code holds 4.5 ns and
       the datasheet asks for a 4 ns wait after a code change. All 32 codes are then
       monotonic at every corner.
     - model at every corner
   * - E2
     - The model's bits were taken from the whole core's load at each code. With the
       bank's bits wired in reverse at swo_core, that load reverses too, so the fitted
       model follows the slip and model_agreement would not catch it.
     - would hide the fault bank_bits_reversed
     - C_fixed still comes from the core's load at code 0, and the bits now come from
       the bank alone (bank_ac), so a slip in swo_core shows as an error.
     - model; the planted fault bank_bits_reversed
   * - E3
     - The plan expected about -108 dBc/Hz at 1 MHz. The pair's flicker corner against
       the white noise at the carrier is 16 to 18 MHz, so 1 MHz lies in the 1/f^3
       region, and the estimate is about -100 dBc/Hz.
     - phase_noise met, its -100 stretch missed at fast
     - Taken as measured. No change to the pair was tried for phase noise in this
       part. See the design notes.
     - pnoise at every corner
   * - E4
     - The taper gains about 0.3 dB against uniform configuration 3 at the same core
       and current, not the 2 dB the plan expected (D2 foresaw most of this). The core
       is voltage limited, so a higher Rp raises the swing only 3.4%, and F rises with
       Rp.
     - stretch taper_gain missed
     - Taken as measured, for the reasons of D2.
     - pnoise prints taper_gain_db
   * - E5
     - The open-loop core resonates 4.7 to 5% above the oscillation, because the broken
       loop holds the cross-coupled gates at AC ground and the pair's Cgd loses its
       Miller doubling. f0 taken from the open loop would be wrong by that much.
     - would shift the estimate by about 0.4 dB
     - pnoise takes f0 and the swing from a transient of swo_lo, and Q, Rp, F and fc
       from the open loop.
     - pnoise
   * - E6
     - .noise takes no current output, so the line current's flicker noise could not
       be read directly.
     - the fc fit could not run
     - A 0 V source and a CCVS onto a probe node, which change nothing in the circuit.
     - pnoise
   * - E7
     - The flow's stock power grid refused cores of 40 to 55 um (PDN-0185), because its
       top-metal straps need about 54 um of core.
     - the flow stops
     - The die is 100 um square with a 60 um core, for about 350 um2 of cells.
     - seqflow
   * - E8
     - Without extra hold margin in the flow, the judged hold slack at fast was only 26
       to 40 ps, because the judge's parasitics are the nominal ones and the 5% derate
       comes after the flow's repair.
     - thin margin on seq_hold_fast
     - The flow repairs with 0.1 ns of extra hold margin and adds one delay gate on en.
     - seqflow prints hold_slack_fast_ns
   * - E9
     - With settled codes, the one-point fit still leaves a slope, with the model
       0.227% high at code 0 and 0.220% low at code 31 at tt (0.292% worst at slow).
       The oscillating core carries 2 to 4 fF more load at code 0 than at code 31
       beyond its .ac load, and the excess falls with the swing.
     - model_agreement missed (0.2%), open with four attempts
     - Not fixed. A scale on the whole load can't follow it. Trim is not affected,
       because the model is within 0.076% over codes 9 to 16 at every corner.
     - model at every corner; signoff/pending
   * - E10
     - With trapezoidal steps of 1 ps the model bench took 27 minutes a corner (161.5 ns
       of transient on the extracted core). It starts last in the sign-off, and its
       planted fault reruns it on two cores, so the clean-clone CI run took 103
       minutes to the macro's verdict, against the two hours it is allowed.
     - would risk CI's time limit
     - The committed bench steps at 1.5 ps, which runs in about 19 minutes a corner and
       reads the worst error 0.013 to 0.014% higher. A whole CI run is then estimated
       at about 85 minutes (not run). Gear at 0.5 ps would take twice as long as
       trapezoidal at 1 ps.
     - .ci/run's own print
   * - E11
     - The sign-off refused the planted fault bank_bits_reversed, because the row it
       fails, model_agreement, already fails at tt and slow without it, so it can
       catch nothing. With the bits reversed the bench reads 8.35%, 9.21% and 7.47%
       at tt, slow and fast.
     - the fault can't be shown caught while the row is open
     - Listed as open (laotaperosc:faults:bank_bits_reversed), as the sign-off asks,
       until model_agreement passes.
     - signoff/pending


Review of the slow-hot and sign-off-cost change
-----------------------------------------------

The change as reviewed raised the tail ratio to 39 and the coupling capacitors to 16 um.
We built the wider PMOS pair with a ratio of 34 instead (see F2), and the re-centring
that followed added a 16 um bank switch and a ratio of 36.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - Loop gain at code 31 stays under the plan's 2.3 at slow_hot (2.22 predicted), and
       near 2.15 at the ss, bcs, 1.08 V, 85 C crossing.
     - the plan's aim, not the row (at least 2)
     - Not met. The re-centring for the crossings took gain back, and the core ends at
       2.08 at slow_hot. The aim stays open in signoff/pending as loop_gain_aim with its
       attempts. The lowest crossing is ff MOS with wcs passives at 1.08 V and 0 C (2.66).
     - openloop at every corner and crossing
   * - F2
     - The core is voltage limited, so a 46% larger current adds device noise and no
       swing, and costs 0.6 to 1.4 dB of phase noise.
     - risks phase_noise
     - Shown in scratch pnoise runs: ratio 39 with 16 um capacitors lost 1.2 dB at fast,
       and a 56 um PMOS with ratio 34 lost 0.35 dB. We built the second. See the
       phase_noise row for the final figure.
     - pnoise at every corner
   * - F3
     - The (w h)^2/12 correction left hundreds of ppm on a stand-in LC oscillator at large
       swing, so a check at tt alone may not carry.
     - accuracy
     - On the macro's own core the corrected reading moves by 17 ppm a ps squared at tt
       (0.5 to 2 ps). The step was halved at tt, slow_hot and fast at codes 0 and 31 on
       the final core (design notes, Reading the frequency).
     - tune at 1.5 and 0.75 ps
   * - F4
     - The drift limit of 0.005% has little margin at slow if read at 24 to 32 ns.
     - could fail a frequency reading
     - The benches read over 32 to 35 ns against 27 to 30 ns. The largest drift on the
       final core is 0.0034% (cold_high crossing) and 0.0021% at the corners.
     - tune, trim and pnoise print drift_*_pct
   * - F5
     - The frequency benches release bias_hold 1 ns after core_en, before the common
       mode has settled, which would explain the 5.4 ns drift.
     - accuracy and cost
     - Measured otherwise: releasing at 8.25 ns (4 ns after core_en) settles later, and
       no hold at all settles like a 1 ns hold. The drift is the buffer gates' Rb Cc.
     - design notes, Settling
   * - F6
     - The CPU budget rests on a per-point cost taken at 0.5 ps.
     - risks the 100 CPU-minute budget
     - Measured at each step (design notes, Integration step). Two clean-clone CI runs of
       the same work took 82.7 and 110.2 CPU-minutes, so the budget is not met with
       margin (see G21).
     - .ci/run prints user and system time
   * - F7
     - The model bench holds each code 4.5 ns, under the 5.4 ns settling time.
     - accuracy of model_agreement
     - Left to the model's own work, where the holds are set by a settled reading. The
       row stays open.
     - model at every corner; signoff/pending
   * - F8
     - The open-loop zero-phase frequency cannot show that the larger capacitors move
       the oscillation by under 0.1%.
     - accuracy
     - Agreed. The range is judged by tune, not by openloop, and was re-centred on tune.
     - tune at every corner and crossing


Review items of the slow-hot work
---------------------------------

The numbers are those of the review of the drawn core and the model.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Item
     - Result
     - Run
   * - G17
     - slow_hot start-up. The tail's triode state was not the cause: taking it out of
       triode gave 1.80 to 1.82. A 56 um PMOS pair, 16 um coupling capacitors, a tail
       ratio of 36 and a 16 um bank switch give 2.08 at slow_hot after re-centring.
     - openloop, merged extraction (design notes, Start-up at slow_hot)
   * - G18
     - Settled reading. tune, trim and pnoise start from the operating point, read over
       the last 3 ns of 35 and print the drift against 5 ns earlier. The design notes no
       longer say that no row depends on the gate recovery.
     - tune, trim and pnoise print drift_*_pct
   * - G20
     - Crossing margins. With f_q 26.79 GHz and a 3.07 um unit, code 0 clears 15.6 GHz by
       0.45% and code 31 clears 14.4 GHz by 0.49% at the worst crossings, and both clear
       by at least 0.94% at the locked corners.
     - make crossings; tune at every corner
   * - G21
     - Cost. The drawn cells are simulated from the merged extraction, which gives the
       per-finger frequency to 3e-5 ppm in 53 CPU s against 161 s. The frequency benches
       and the wake take trapezoidal steps of 1.5 ps (the model bench 2 ps) with the
       step's error taken out.
       The clean-clone .ci/run of commit a0bd585 took 1178 s on 8 cores and 82.7
       CPU-minutes, and a second one, of commit 96f19b1 with equal figures, 1587 s and
       110.2 CPU-minutes. The budget is open in signoff/pending as ci_cpu_time.
     - .ci/run prints user and system time; design notes, Simulation cost
   * - Documents
     - The datasheet and README say that the phase-noise estimate leaves out the tail's
       low-frequency noise, that the loaded Q ratios are against configuration 3, that
       IREF must settle before EN, and at which code the sleep current is given.
     - make_datasheet.py; README
   * - Figures
     - The README's tables, doc/datasheet.md and its plots were taken again from the
       clean-clone .ci/run of commit a0bd585, each naming its run and view.
     - make datasheet, make plots

