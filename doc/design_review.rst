Design review
=============

The plan was reviewed before any circuit existed, by reading it against the specification and
working concrete cases through it by arithmetic. Each finding below was worked to a failing
case, the plan was changed, and no limit was eased. A second round of cases (S1 to S3) was
read against the plan after the first lane was started.

"Not covered yet" means that the part which carries the fix (training logic, model, logic
bench) is not built, and the case stands on ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A 64-tap ladder from 0.17 to 0.43 V is narrower than the zero-error run, so at ss every
       code passes and the search returns the ladder's middle (285 mV) against an eye centre of
       265 mV, 20 mV off.
     - blocks threshold_error
     - 128 taps 4 mV apart from 0.03 to 0.54 V, 7-bit ``vref_mux``, and a search whose run
       touches an end code fails.
     - ``vref_ladder`` bench prints all 128 taps at every corner (blocks bench). The
       threshold_error rows and the logic case with a run on an end code are not covered yet.
   * - R2
     - Centring on whole codes rounds both run edges, so the error is one whole step, not half.
       With 5 mV of ripple the sum reached 16 mV.
     - blocks threshold_error
     - Budget one whole 4 mV step and 2 mV of ripple held by a 2 pF ``cap_cmim``, 11 mV in all.
     - The ``vref_mux`` bench, run by hand at every corner, prints 1.4 to 1.8 mV of ripple
       under a StrongARM-like kick with a 4.1 pF capacitor (2 pF gave 3.15 mV). The unit test
       of the centring is not covered yet (the Vref search is logic).
   * - R3
     - At ff a 63-step deskew of 535 ps is barely one UI, so an eye straddling code 0 splits
       and the wider half is centred 65 ps off.
     - blocks lane_skew, phase_margin
     - 7-bit deskew of at least 7.1 ps a step at ff (900 ps), and runs touching an end code are
       ignored.
     - Rows deskew_step and deskew_range at every corner (blocks bench). The logic case with an
       eye straddling code 0 is not covered yet.
   * - R4
     - The kit's delay per unit load moves 1.4 times from tt to ff and 2.15 to 2.6 times from ff
       to ss, so a cell sized at tt reaches only 390 to 460 ps at ff.
     - blocks deskew_range
     - Size the cell at ff with MOS-gate loads (no capacitor corner), one unit load a step.
     - Rows deskew_step and deskew_range at every corner (blocks bench).
   * - R5
     - A model eye carrying 8 ps rms jitter at 1e-12 is compared with a noise-free transistor
       eye, 0.57 against 0.79 UI at ss, 28% apart.
     - blocks model_eye_width_error
     - Compare the model's deterministic eye (same bits, odd-mode aggressors, no jitter or
       noise) with the pad eye.
     - Not covered yet (no model). The lane bench prints the pad eye it will be compared with.
   * - R6
     - A 4-entry Gray-pointer FIFO between equal clocks frees an entry only after three cycles
       and drops a word every fourth.
     - blocks lanes_trained
     - 8-entry mesochronous elastic buffer, read released once four entries behind, no full or
       empty gating.
     - Not covered yet (logic).
   * - R7
     - Bit slip of 0 to 31 against lane 0 only delays, so a lane one bit early is flagged and a
       dead lane 0 fails the other 15.
     - blocks lanes_trained
     - Slip against the first lane that trained, which is set to slip 16.
     - Not covered yet (logic).
   * - R8
     - One self-synchronising checker per lane mixes both samplers, so a sampler with a large
       offset flags the lane for no window instead of a failed Vref search.
     - blocks logic_cases
     - One checker per sampler, since every other bit of PRBS7 is again PRBS7.
     - Not covered yet (logic).
   * - R9
     - A pad held at 0 V gives all zeros, which a self-synchronising checker passes.
     - blocks the time-out and flag
     - Count an error whenever the 7-bit history is all zeros.
     - Not covered yet (logic).
   * - R10
     - The timing budget left out the TX duty error and crosstalk onto an unshielded clock line,
       leaving 173 ps (125 deg).
     - degrades phase_margin
     - Ground shields beside the clock line, 25 ps of duty error budgeted.
     - The channel writes the clock line between two grounded shield lines
       (``channel_clock``). The phase_margin row is not covered yet (model).
   * - R11
     - The CI budget was counted at 89 CPU minutes, not about 208, with faults aimed at long
       benches.
     - misses the 30 minute aim
     - Faults aimed at short benches, flow on 4 threads.
     - CI wall time recorded in the README.
   * - R12
     - The lane holds about 1,450 PSP devices and 300 bits may take 15 to 35 CPU minutes a
       corner.
     - degrades CI time
     - Time one lane at tt first and set the bits and minutes from it.
     - The lane bench prints cpu_s_per_bit, recorded in the README.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The TX and RX dividers start independently, so the RX word may begin at any of 16 bit
       positions. Training aligns lanes to each other only, PRBS7 carries no word marker, and
       every lane then delivers 11 bits of one word joined to 5 of the next.
     - the lane delivers the wrong word
     - After lane alignment, a framing word is sent and one common slip of 0 to 15 is added to
       every lane. The logic bench checks user words from all 16 divider phases.
     - Not built yet (logic), listed on ``signoff/pending``.
   * - S2
     - A lane trained on a window near code 100 at ss carries about 1.8 ns of CMOS delay in its
       clock path and none in its data path. A 10% supply change after training moves the
       sampling point by about 185 ps, against 106 ps of margin each side.
     - errors after a supply or temperature drift
     - Training keeps the lowest-code whole window, and the lane bench picks the lowest deskew
       code that centres the samplers. Periodic tracking, and a bench that trains at one end of
       supply and temperature and runs at the other, come with the logic.
     - Shown by the deskew bench with its drift option, run by hand at tt on the second cut:
       the delay moves by 271 ps at code 0, 308 ps at code 64 and 335 ps at code 127 between
       1.14 and 1.26 V, because the cell carries about 1.3 ns of fixed delay. This is worse
       than the case assumed, and it stays open. Tracking and the cross-condition bench are not
       built yet, listed on ``signoff/pending``.
   * - S3
     - A fixed clock Vref follows the RX supply while the clock's mid level follows the TX die.
       With TX at 1.26 V and RX at 1.14 V the two are 28 mV apart, which moves the clock edges
       by about 19 ps each way, 38 ps of duty error against 15.
     - degrades phase_margin
     - ``vrefclk`` comes from its own ``vref_mux``, and its code is set from the clock pad's own
       mid level. Training that code for the widest common window comes with the logic.
     - The clock amplifier bench prints the duty error with ``vrefclk`` 28 mV off either
       way: about 70 ps at every corner, which confirms the case. The lane bench sets the
       clock's own code from the clock pad's settled levels. A run with TX and RX at opposite
       supply and resistor corners is not built yet, listed on ``signoff/pending``.

Third round
-----------

The third round was held on the first landed lane and on the plan's revision after it. The
lanes were rerun with the supply net of ``lane_rx`` renamed and KLU in the deck.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - The expanded lane deck held 14 lines with a node named ``{vdd}``, because the supply of
       ``lane_rx`` shared its name with the ``vdd`` parameter far down a long call. Both Vref
       multiplexers floated with no error.
     - breaks every lane row
     - The supplies of the lane levels are ``vpwr`` and the bench supplies are named apart from
       every parameter.
     - ``tests/unit/test_decks.py`` expands every deck with ngspice and refuses a node name with a
       brace, and finds the 14 lines when the old ``lane_rx`` is put back (checked by hand once).
       The lane rows at three corners.
   * - L2
     - With Sparse 1.3 the lane cost 8.6 CPU s a bit and ss did not finish.
     - misses the CI limit
     - KLU in every transient deck. KLU's own start-up does not converge on the lane and clock
       path decks, so those find their operating point with the default solver first and run
       KLU from it. The neighbours are last stages and drivers.
     - ``test_transient_decks_use_klu``; ``cpu_s_per_bit`` printed at every corner; CI time in
       the README.
   * - L3
     - At ss sampler 1 sampled 72 ps after the data edge, because the deskew cell added 74 ps of
       CK to CKB error.
     - breaks prbs_errors at ss
     - CK and CKB go through two matched paths with their own select drivers.
     - The blocks bench prints ``deskew_spacing_error_ps`` over both coarse settings and all
       codes. The lane bench prints each sampler's edge against the pad's data edges.
   * - L4
     - The cell reached 502 ps at ff, so most arrival phases had no whole window in range.
     - breaks deskew_range, lanes_trained, lane_skew at ff
     - A coarse bit on its own register pin, and training sweeps the fine code at each setting.
       The fourth cut gives 748 ps of fine range at ff, enough for the 435 ps window there.
     - Rows deskew_step and deskew_range over both settings at every corner; lanes_trained at
       every corner; the logic bench's straddle and arrival phase cases.
   * - L5
     - The lane's codes came from the bench, not from the logic.
     - costs margin
     - The lane bench runs the logic's training on the model at its corner and uses the codes
       of the lane with no package skew.
     - The lane bench prints the trained codes.
   * - L6
     - The offset bench used 0.278 V and 2 pF.
     - costs threshold accuracy
     - The offset bench takes the pad mid level of its run and 4.1 pF. The sampler bench reads
       offsets and thresholds on one netlist per seed, and the pad levels and taps from their
       own decks at the same seed.
     - Rows threshold_error and threshold_error_mismatch.
   * - L7
     - Split runs could leave every PRBS7 position on one sampler while counting 254 bits.
     - breaks prbs_bits' meaning
     - The lane is not split. A split would use consecutive segments of one stream.
     - ``measure.sampler_coverage`` with its unit tests; the lane bench prints
       ``prbs_sampler_pairs``.
   * - L8
     - A lane trained at 1.14 V and run at 1.26 V moves by about 300 ps.
     - errors after drift
     - The logic counts the errors, flags the lane and retrains on request.
     - The logic bench's drift case, with ``deskew_supply_ps`` from the blocks bench.
   * - L9
     - The sampler, logic and model waited on each other through the deskew code map.
     - costs time
     - The code map (coarse pin plus 7-bit fine code) was settled first.
     - Work order only.
   * - L10
     - At ss the previous decision carried over by 4 to 5 mV.
     - costs threshold margin
     - Outputs equalised during reset and a wider input pair.
     - ``pair.resolve_mv`` of ``benches/pair.sp`` on the extracted pair at every corner
       (``signoff/sampler_pair.toml``), each sampler's steps centred on its own threshold and
       placed on its decision instant by a phase search.
   * - L11
     - The CI count left out the blocks rerun inside the lane bench and faults on model rows.
     - misses the 60-minute keep
     - The deskew sweep is timed on the second clock edge with KLU, faults are aimed at a
       short deskew check, the logic bench and one blocks row. The lane bench trains on the
       committed corner models, which ``make model-check`` holds to the blocks bench's run,
       and the sampler bench's threshold deck carries only the pair.
     - CI wall time recorded in the README.

Fourth round
------------

The fourth round was held on the trained lane, the drawn sampler pair and the plan's second
revision. The logic bench was run with forced cases (a stand-in that stops the clock, a lane
killed during training, a forced time-out). The rows below are the round's findings on the
training logic. Each case was first run on the logic before its fix and printed a miss, which
is kept in the logic notes.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - The clock Vref search started at code 0 (32 mV) and swept up, but the RX logic runs on
       the clock amplifier's output, which compares the clock pad (about 0.10 to 0.46 V) with
       that Vref. The forwarded clock stopped at code 0 and training halted until a reset. The
       bench inverted the decisions for codes off the swing and kept the clocks running, so no
       case saw it.
     - training hangs on silicon
     - The search steps down from the reset code and then up from the code above it, stopping
       at the first failing code on each side. A watchdog on the local reference clock drives
       the last passing code when the clock stops during the search, and the code under test
       counts as failing. The bench stops every clock taken from the forwarded clock while the
       code lies off the pad's swing.
     - ``clock_vref_search`` on every corner pair: one stop below and one above the swing,
       each restarted within 400 periods, and a running clock within one code of the middle.
   * - T2
     - The reference lane fails its second deskew sweep after the clock Vref step. Its
       no-window flag is set, but the reference stays, so every other lane slips and frames
       against a dead stream (lane 0 stuck low from the clock Vref step: trained 0000,
       align_failed fffe).
     - one lane takes the link down
     - A reference that fails a later step, or overruns one, hands the role back, and the clock
       code returns to the one in use before its search. The next lane that passes deskew 2
       becomes the reference and searches the clock Vref again.
     - ``reference_lost``: lane 0 sticks low from its clock Vref search on, and 15 lanes train,
       frame and deliver words.
   * - T3
     - An overrun moved to S_LANE_NEXT, which did not restart the step timer. The timer stayed
       at its limit and the overrun branch won on every later cycle, so training never ended.
     - training hangs
     - The timer restarts on every step change, in S_LANE_NEXT and on the overrun itself. A
       short time-out register divides one lane's budgets by eight, so a testbench can force
       an overrun.
     - ``timeout``: lane 6 with the short time-out is flagged timed out 4,712 words into its
       first sweep, the other 15 train and training ends.
   * - T4
     - Align-only cleared align_failed and timed_out and skipped untrained lanes, so a lane
       that failed its alignment earlier read clean (lane 7 noisy, then aligned again: trained
       ff7f, every flag 0000, status done).
     - a failed lane unflagged
     - Align-only retries the lanes that are trained or failed only their alignment, since both
       hold trained codes. Every other lane keeps its flags until the next full training.
     - ``align_retry``: with lane 7 still noisy its flag stays, and once it heals alignment
       alone trains all 16 lanes.

Checks that could not fail
~~~~~~~~~~~~~~~~~~~~~~~~~~

The same round found checks in the logic bench and its make targets that passed whatever the
logic did. Each now has a way to fail:

- The no_window and dead_lane cases compared the words spent on the lane with the deskew
  time-out (37,696 words), which one sweep (37,376 words) never reaches. They now require the
  lane to be given up after exactly one sweep, no sooner and at most 16 words later, and the
  ``timeout`` case reaches a real time-out.
- The straddle case checked that the chosen fine code was not 0 or 127, which the centre of
  any run with at least one code on each side can never be. It now finds the passing run of the
  last deskew sweep that holds the chosen code, and requires that run to touch neither end of its
  coarse setting and the code to be its centre.
- The dead_clock case checked that no lane trained without a clock, but never started a
  training. It now stops the clock during a training, requires clock_dead to rise and then to
  clear once the clock returns, and requires the training to finish with 16 lanes.
- A train request while busy was ignored, and an align request before any reference turned
  into a full training, with no trace either way. Both now set the start-refused status bit,
  which the register case checks.
- The TX refused-write flag could not be cleared, so no check could see it set a second time.
  Writing 1 to the TX status register clears it now, and the register case clears it and sets
  it again.
- ``make logic`` and ``make reset-test`` passed whenever a figure was printed. They now exit
  non-zero on any failed case or any unknown output bit.
