Design review
=============

The plan was reviewed twice by reviewers who had only the specification, the plan and
the locked limits. They worked concrete cases through it and reported faults they could
show. The first review, by reading and arithmetic, covered the whole plan. The second
covered our later changes (the start kick on the pair, NB charging and the open-loop
bench) and ran short ngspice cases of its own at the typical, slow and fast corners.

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
     - Budget re-derived per corner. The drawn bank is 29.8 fF empty and adds 82.4 fF
       at code 31 (bank_ac deck, typical). The pair is larger than budgeted, so f_q
       moved to 20.7 GHz.
     - tune at every corner (pending at slow and fast)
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
     - Bias resistors are 9 kohm with 150 fF coupling, near 1.5 ns.
     - wake prints gate_bias_settle_ns
   * - 4
     - A 3 fF kick through a 100 ps edge seeds only microvolts, so settle depends on
       solver tolerances.
     - can fail settle
     - Two AVDD inverters in swo_pair drive 8 fF into LP and LN in antiphase at
       core_en. The seed is 6.1 mV 1 ns after core_en at typical (wake, schematic).
     - wake prints seed_mv; the reltol comparison run is pending
   * - 5
     - IREF in sleep: a reference on AVDD adds 100 uA, and 50 uA alone charges NB in
       about 10 ns.
     - blocks powerdown or settle
     - iref_source is a kit PMOS mirror on its own supply, swo_tail opens IREF in
       sleep, and NB is boosted by charge sharing from a 150 fF capacitor held at AVDD
       in sleep.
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
     - Frequency benches run 13 ns at a 0.5 ps step. The stepped model bench is part
       of the model work.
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
     - ladder (1.462 bare, 1.335 at the reference load, 1.283 at code 31)
   * - 10
     - A voltage-limited core wastes the taper.
     - stretch taper_gain
     - Open. The first-cut core is limited by the supply stack, not by its tail
       (second review, fault 1).
     - pnoise (pending)
   * - 11
     - Noise factor too low, flicker corner left out.
     - costs stretch margin
     - fc is in the Leeson form of the model.
     - pnoise (pending)

Review of the changes
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 12
     - The complementary stack leaves the tail in triode. With 20 um a side the loop
       gain at code 31 is 0.51 at slow, 1.46 at typical and 2.08 at fast, and a slow
       transient never starts.
     - blocks startup at slow
     - The pair grew to 32 um (NMOS) and 48 um (PMOS) a side with a 64-finger tail.
       Loop gain at code 31 is 2.57 at typical (openloop, schematic). The slow corner
       is not closed, and the larger pair raised C_fixed to 159 fF, which narrows the
       tuning range.
     - openloop and wake at every corner (pending at slow)
   * - 13
     - Two pair copies on one tail carry half their closed-loop current each, so the
       open-loop bench reads 18% low.
     - can fail startup
     - Two swo_tail copies in parallel feed the shared TAIL, each from its own
       reference.
     - openloop
   * - 14
     - On each line end the Cgd of the open pair returns to a stimulus node, so the
       zero-phase point sits about 1.2% high.
     - gap in tests
     - Not fixed. The bench prints f_zero_ghz beside the tune bench's code-31
       frequency (13.24 and 12.94 GHz at typical before the f_q change).
     - openloop
   * - 15
     - NB is still low at core_en, and the tail gate charging from NB drops the tail
       current when the kick lands.
     - costs margin
     - The tail gate gets its own charge-sharing boost at core_en (75 fF held at
       AVDD).
     - wake prints seed_mv and nb_settle_ns
   * - 16
     - The single-finger diode gives 6% sigma on the tail and buffer currents.
     - costs margin
     - The diode has two fingers. A mismatch run of the wake bench is pending.
     - pending
   * - 17
     - A kick cap on LP alone adds an asymmetric load.
     - costs margin
     - The kick drives LP and LN in antiphase through matched 8 fF capacitors.
     - openloop, tune
