Design review
=============

The findings below came in rounds, each working concrete cases through the plan or the tree
until they failed. The first rounds read the plan before any circuit existed (R1 to R12) and
after the first lane was started (S1 to S3). Later rounds read the first landed lane (L1 to
L11), then the trained lane, the drawn sampler pair and the plan's revision after them (T1 to
T5, D1 to D4, A1 and M1 to M5), a round read the tree with lane repair and the plan's revision
after it (P1 to P4, W1 to W4, Q1, Q2 and R1 to R5), and the last round read the tree with the
protection and the CI cuts and the plan's revision after it (E1 to E4, C1 to C6 and V1 to V5).

The table gives each finding with its failing case, its severity, the fix and what covers it
today. What covers a finding is a unit test (file and function), a logic bench case, a row of
the specification, a planted fault or an entry of the pending list (``signoff/pending``). "Not
built yet" means that the part which carries the fix does not exist, and "not covered yet"
means that nothing checks the failing case. Logic bench cases run on the three RX and TX corner
pairs of ``make logic`` and sign-off. The known-answer tests of ``tb/unit_test.sv`` run in
``test_logic.py::test_tracker_and_checkers_give_known_answers``, called the tracker test below.

.. list-table::
   :header-rows: 1
   :widths: 12 30 11 23 24

   * - finding
     - failing case
     - severity
     - fix
     - test or run
   * - R1, Vref ladder too narrow
     - A 64-tap ladder from 0.17 to 0.43 V is narrower than the zero-error run, so at ss every
       code passes and the search lands 20 mV off the eye centre.
     - blocks threshold_error
     - 128 taps 4 mV apart from 0.03 to 0.54 V, a 7-bit ``vref_mux``, and a run that touches an
       end code fails the search.
     - Rows threshold_error and threshold_error_mismatch. The tracker test marks a Vref run at
       code 0 or 127. Not covered yet in the sequencer, since no logic bench case puts a
       sampler's run on an end code.
   * - R2, centring costs a whole step
     - Centring on whole codes rounds both run edges, so the error is one whole step, not half.
       With 5 mV of ripple the sum reached 16 mV.
     - blocks threshold_error
     - Budget one whole 4 mV step and 2 mV of ripple, 11 mV in all.
     - Rows threshold_error and threshold_error_mismatch. The tracker test centres runs whose
       edges round both ways, and ``test_logic.py::test_unit_test_sees_planted_bugs`` plants a
       centring slip that it must catch.
   * - R3, deskew range at ff
     - At ff a 63-step deskew of 535 ps is barely one UI, so an eye straddling code 0 splits and
       the wider half is centred 65 ps off.
     - blocks lane_skew and phase_margin at ff
     - 7-bit deskew of at least 7.1 ps a step at ff, and runs that touch an end code are
       ignored.
     - Rows deskew_range and lane_skew. Logic bench case straddle. The tracker test drops deskew
       runs at code 0 and 127.
   * - R4, delay ratio over corners
     - The kit's delay per unit load moves 1.4 times from tt to ff and 2.15 to 2.6 times from ff
       to ss, so a cell sized at tt reaches only 390 to 460 ps at ff.
     - blocks deskew_range
     - Size the cell at ff with MOS-gate loads, one unit load a step.
     - Rows deskew_step and deskew_range at every corner, and the deskew runs of "Crossed
       corners" (hand runs). Planted faults deskew_bit3_from_bit4 and deskew_bit6_from_bit5.
   * - R5, model eye with jitter
     - A model eye carrying 8 ps rms jitter at 1e-12 was compared with a noise-free transistor
       eye, 28% apart at ss.
     - blocks model_eye_width_error
     - Compare the model's deterministic eye (same bits, odd-mode aggressors, no jitter or
       noise) with the pad eye.
     - Rows model_eye_height_error and model_eye_width_error at tt and ss.
       ``test_eye.py::test_superposed_wave_of_one_bit_is_the_odd_mode_pulse``.
   * - R6, FIFO drops words
     - A 4-entry Gray-pointer FIFO between equal clocks frees an entry only after three cycles
       and drops a word every fourth.
     - blocks lanes_trained
     - 8-entry mesochronous elastic buffer, read four entries behind, with no full or empty
       gating.
     - Logic bench case nominal, which moves every write edge across the read edge.
   * - R7, slip against lane 0
     - Bit slip of 0 to 31 against lane 0 only delays, so a lane one bit early is flagged and a
       dead lane 0 fails the other 15.
     - blocks lanes_trained
     - Slip against the first lane that trained, which is set to slip 16.
     - Logic bench cases word_boundary (slips on both sides of the reference) and dead_lane
       (lane 0 dead). Planted fault reference_slip_zero.
   * - R8, one checker a lane
     - One self-synchronising checker per lane mixes both samplers, so a sampler with a large
       offset flags the lane for no window instead of a failed Vref search.
     - blocks logic_cases
     - One checker per sampler, since every other bit of PRBS7 is again PRBS7.
     - Logic bench case vref_failed (sampler 1 flagged, the no-window flag clear). The tracker
       test runs both checkers on the even and odd bits.
   * - R9, all zeros pass
     - A pad held at 0 V gives all zeros, which a self-synchronising checker passes.
     - blocks the time-out and flag
     - Count an error whenever the 7-bit history is all zeros.
     - The tracker test's stuck-low case, which fails with the rule removed
       (``test_logic.py::test_unit_test_sees_planted_bugs``). The dead_lane case would flag the
       lane through the end-code rule alone.
   * - R10, timing budget
     - The budget left out TX duty error and crosstalk moving the unshielded clock's crossings
       up to 69 ps.
     - errs at ss
     - 25 ps duty budgeted, ck2 delayed to centre the demultiplexer.
     - Row prbs_errors, clock on coupled line.
   * - R11, CI budget
     - The CI budget was counted at 89 CPU minutes, not about 208, with faults aimed at long
       benches.
     - misses the CI aim
     - Faults aimed at short benches, flow on several threads.
     - CI time recorded in the README. Not met (pending ``ci_time``).
   * - R12, lane cost
     - The lane holds about 1,450 PSP devices, and 300 bits may take 15 to 35 CPU minutes a
       corner.
     - degrades CI time
     - Time one lane at tt first and set the bits and minutes from it.
     - The lane bench prints ``cpu_s_per_bit`` at every corner.
   * - S1, word boundary
     - The TX and RX dividers start independently and PRBS7 carries no word marker, so a lane
       can deliver 11 bits of one word joined to 5 of the next.
     - the lane delivers the wrong word
     - After lane alignment a framing word is sent, and one common slip of 0 to 15 is added to
       every lane.
     - Logic bench case word_boundary, which checks user words from all 16 divider phases.
   * - S2, supply drift
     - A lane trained at ss carries about 1.8 ns of CMOS delay in its clock path and none in its
       data path, so a 10% supply change moves the sampling point past its margin.
     - errors after a supply or temperature drift
     - The logic counts the errors, flags the lane and asks for a retrain. Periodic tracking
       follows.
     - Logic bench case drift. Tracking is not built yet (pending ``supply_tracking``). D2
       carries the supply noise.
   * - S3, clock Vref
     - A fixed clock Vref follows the RX supply while the clock's mid level follows the TX die.
       With TX at 1.26 V and RX at 1.14 V they are 28 mV apart, about 38 ps of duty error.
     - degrades phase_margin
     - ``vrefclk`` comes from its own ``vref_mux``, and training sets its code at the middle of
       the clock pad's swing.
     - Logic bench cases clock_vref_search (code within one of the swing's middle) and
       cross_corner (TX file of the opposite corner). The clock amplifier bench prints the duty
       error 28 mV off either way (RX front notes).
   * - L1, supply named like a parameter
     - The expanded lane deck held a node named ``{vdd}``, because the supply of ``lane_rx``
       shared its name with a parameter, so both Vref multiplexers floated with no error.
     - breaks every lane row
     - The lane levels' supply is ``vpwr``, and no bench net shares a name with a parameter.
     - ``test_decks.py::test_no_node_holds_a_brace`` on every deck, with
       ``test_planted_brace_node_is_found``. Row prbs_errors at every corner.
   * - L2, solver cost
     - With Sparse 1.3 the lane cost 8.6 CPU s a bit and ss did not finish.
     - misses the CI limit
     - KLU in every transient deck, started from an operating point of the default solver
       where KLU alone does not converge.
     - ``test_decks.py::test_transient_decks_use_klu``. ``cpu_s_per_bit`` at every corner. CI
       time stands on pending ``ci_time``.
   * - L3, CK to CKB error
     - At ss sampler 1 sampled 72 ps after the data edge, because the deskew cell added 74 ps of
       CK to CKB error.
     - breaks prbs_errors at ss
     - CK and CKB go through two matched paths with their own select drivers.
     - Row prbs_errors at ss. The blocks bench prints ``deskew_spacing_error_ps`` over every code
       (no row), and the lane bench prints each sampler's edge after the data edges.
   * - L4, fine range at ff
     - The cell reached 502 ps at ff, so most arrival phases had no whole window in reach.
     - breaks deskew_range, lanes_trained and lane_skew at ff
     - A coarse delay on its own register pin, training that sweeps the fine code at each
       setting, and a longer fine chain.
     - Rows deskew_step, deskew_range, lanes_trained and lane_skew at every corner. Logic bench
       cases straddle and arrival_phase.
   * - L5, codes from the bench
     - The lane's codes came from the bench, not from the logic.
     - costs margin
     - The lane bench takes the codes that the logic trains on the committed corner model, for
       the lane with no package skew.
     - The lane bench prints the trained codes. ``test_training.py`` reads them per lane and
       refuses a missing or garbled one.
   * - L6, offset bench levels
     - The offset bench used a fixed 0.278 V reference and 2 pF.
     - costs threshold accuracy
     - The offset bench takes the pad mid level of its run and 4.1 pF.
     - Rows threshold_error and threshold_error_mismatch.
       ``test_rxbench.py::test_offset_bench_needs_the_pad_mid_level``.
   * - L7, split runs
     - Split runs could leave every PRBS7 position on one sampler while counting 254 bits.
     - breaks the meaning of prbs_bits
     - The lane is not split. A split would use consecutive segments of one stream.
     - ``test_measure.py::test_split_runs_on_one_sampler_phase_miss_half_the_pairs`` and
       ``test_consecutive_segments_cover_every_pair``. The lane bench prints
       ``prbs_sampler_pairs``.
   * - L8, drift after training
     - A lane trained at 1.14 V and run at 1.26 V moves by about 300 ps.
     - errors after drift
     - The logic counts the errors, flags the lane and retrains on request.
     - Logic bench case drift, with ``deskew_supply_ps`` from the blocks bench.
   * - L9, work order
     - The sampler, logic and model waited on each other through the deskew code map.
     - costs time
     - The code map (coarse pin and 7-bit fine code) was settled first.
     - Work order only.
   * - L10, carry-over
     - At ss the previous decision carried over by 4 to 5 mV.
     - costs threshold margin
     - Outputs equalised during reset and a wider input pair. The drawn pair must hold 5 mV.
     - Row resolution of the sampler pair (``pair.resolve_mv``) on the extracted pair at every
       corner. Missed at ss, see D1.
   * - L11, CI count
     - The CI count left out the blocks rerun inside the lane bench and the faults on model
       rows.
     - misses the 60-minute keep
     - The lane bench trains on the committed corner models, held to the blocks bench by ``make
       model-check``, and faults are aimed at short checks.
     - ``test_modelcheck.py``. CI time recorded in the README. Not met (pending ``ci_time``).
   * - T1, clock Vref search hangs
     - The search started at code 0, off the clock pad's swing, so the forwarded clock stopped
       and training halted until a reset. The bench's stand-in kept the clocks running.
     - training hangs on silicon
     - Search down and then up from the reset code. A watchdog on the reference clock restores
       the last passing code, and the bench stops every forwarded clock off the swing.
     - Logic bench case clock_vref_search. The tracker test's watchdog cases, with two planted
       clock monitor bugs in ``test_logic.py::test_unit_test_sees_planted_bugs``.
   * - T2, reference lost
     - The reference lane failed its second deskew sweep but kept its role, so every other lane
       slipped and framed against a dead stream.
     - one lane takes the link down
     - A reference that fails a later step hands the role back, and the next lane that passes
       becomes the reference.
     - Logic bench case reference_lost (lane 0 dies at its clock Vref search, the other 16
       lanes train, and after the repair every logical lane delivers words).
   * - T3, step timer
     - An overrun moved to S_LANE_NEXT without restarting the step timer, so training never
       ended.
     - training hangs
     - The timer restarts on every step change. A short time-out register lets a bench force an
       overrun.
     - Logic bench case timeout (lane 6 flagged timed out, the other 16 train).
   * - T4, align-only clears flags
     - Align-only cleared align_failed and timed_out and skipped untrained lanes, so a lane that
       had failed read clean.
     - a failed lane unflagged
     - Align-only retries lanes that hold trained codes. Every other lane keeps its flags.
     - Logic bench case align_retry.
   * - T5, AMI receiver in a host
     - The receiver does not load with its .ami defaults, and it compares the wave with the
       ladder's absolute voltage while host tools drive bits centred on zero.
     - the package is unusable as shipped
     - Parameter files beside the model, found from its own location. The receiver trains on
       the first 512 bits of GetWave (Ignore_Bits) by the RTL's rules, returns the wave less its
       trained threshold, and keeps its starting codes with a message when a search fails.
     - ``test_model_ami.py``: the package loads from ``build/package`` with the .ami defaults
       and decides the bits sent at channel gains of 1 and 0.5 through a low-pass channel and
       through the project's channel, a bare file name resolves beside the library from another
       folder, and the trained Vref follows a shift of the wave. At gain 1 pyibis-ami's 1 V
       stimulus is wider than the ladder, so the Vref runs touch both ends and the codes stay
       at 64, as the silicon's search would, while every bit is still decided right.
   * - D1, drawn pair resolution
     - The drawn pair misses its 5 mV row at ss. The latch and buffers, sized before the drawing
       loaded their nodes, bring a small decision to the retiming latch after it closes.
     - misses pair.resolve_mv at ss
     - Size the latch and buffers for the drawn load, then raise the core's gain before
       regeneration and drop the bypass pair.
     - Row resolution (``pair.resolve_mv``) at every corner on the extracted pair. The fix is
       not built yet (pending ``sampler_pair:spec:resolution``).
   * - D2, clock path supply sensitivity
     - The RX clock path holds about 1.3 ns of delay that the data path does not, so 6 to 7 mV
       rms of RX supply noise uses up the ss margin. The phase margin row leaves it out.
     - hidden timing risk
     - The model takes the sensitivity from the blocks bench and prints the margin with 10 mV
       rms of supply noise, and the datasheet states the tolerated noise.
     - Stretch row phase_margin_supply, printed by the blocks bench at every corner from the
       whole RX clock path, clock amplifier included, and unmet (pending
       ``phase_margin_supply``), 0, 0 and 16.9 deg at tt, ss and ff in the CI run of bb8195e.
       The blocks bench also prints phase_margin_random_deg, with the neighbours
       sending their own data.
   * - D3, CDM protection
     - ``pad_esd`` holds only the two primary diodes, no netlist has a supply clamp, and the
       receiver gates see the pad with no series resistor or secondary diodes.
     - CDM exposure
     - An RC-triggered supply clamp, and a series resistor with secondary diodes before every
       receiver gate, within the pad's capacitance budget.
     - The supply clamp is built and checked by ``make esd-check`` at every corner. The
       secondary stands in front of every receiver gate with a twin in each Vref input, and
       the lanes and sampler bench run with it. ``make pad-discharge`` finds the gates behind
       it at 3.4 to 4.8 V against 2.0 V (design notes, Protection; pending ``esd_protection``).
   * - D4, aperture from full swing
     - The lane model takes the sampler's aperture from full-swing decisions, while a small
       input is weighed from about 60 to 175 ps after the clock edge.
     - optimistic model at small margins
     - Take the aperture from a small-step bench.
     - ``benches/sampler_small_step.sp`` gives the blocks bench the aperture and decision
       instant of 20 mV steps, and the committed corner models hold them (62.3, 77.5 and
       45.7 ps at tt, ss and ff). The model eye error rows run in the lane bench.
   * - A1, documents against the tree
     - This table marked covered findings "not covered yet" and named pending entries that did
       not exist. The block notes kept old sizes and figures, the ss bathtub plot predated its
       model, and ``python3 -m pytest`` failed from the root.
     - documents contradict the tree
     - Each figure stated once where it belongs, plots redrawn by their make targets
       (``make bathtub``), this table kept short, and ``pytest.ini`` puts ``python/`` on the
       path.
     - Not covered yet, since no check reads the documents against the tree.
   * - M1, repair index differs between dies
     - Every lane sends the same PRBS7 and framing word, so a repair index that differs between
       the dies passes slip and framing while lanes deliver their neighbours' words.
     - silent data misrouting
     - A lane identity word per logical lane, put in before the TX shift and checked after the
       RX shift at the end of every training and alignment. The repair request stays until it
       passes, and TX repair writes are refused while data flows.
     - Logic bench case repair_unwritten, which missed with the identity comparison taken out
       (design notes, Lane repair logic), and case register for the refused write.
       Cases repair_0, repair_7 and repair_15 give row repair_lanes_delivered, 16 at every
       corner file in the CI run of 1d15917.
   * - M2, gated spare
     - Gating the spare's RX clocks leaves its elastic buffer out of step, so the spare often
       cannot align when a later repair calls it.
     - repair fails half the time
     - The spare's clocks keep running. Every elastic buffer is held while ``clock_dead`` is
       set and released again as at reset, and a loss outside training raises the retrain
       request.
     - Logic bench cases repair_after_drift and clock_gap, the latter with runt edges at every
       restart and missed with the release taken out.
   * - M3, marginal reference
     - Slip compare reads only the lane under test, so a reference with a BER of 1e-4 gets
       healthy lanes flagged and repaired.
     - false repairs
     - Count the reference's own errors during every compare, check the reference before a
       lane is flagged and hand its role on when it errs, and frame by most trained lanes.
     - Logic bench case noisy_reference (model fault 5 on the first reference), which missed
       with the reference's errors not counted.
   * - M4, AMI self-training cost
     - Training the AMI receiver in real time needs about 1.5 Mbit of host waveform, and
       Ignore_Bits is 0.
     - self-training unusable in a host
     - Evaluate every code on the first 512 bits of GetWave, declared as Ignore_Bits.
     - ``test_model_ami.py::test_training_does_not_depend_on_the_call_size`` and the host
       tests of T5.
   * - M5, supply noise margin
     - With 10 mV rms of RX supply noise the margin falls well below the 126 deg row.
     - budget
     - A stretch row, the tolerated noise in the datasheet, and the clock path as the next
       design step.
     - Stretch row phase_margin_supply, printed and unmet as under D2 (pending
       ``phase_margin_supply``). The clock path change is not made.
   * - Minor items of the same round
     - The register map's 4-bit lane field could not reach a seventeenth lane, the error
       monitor would count an idle spare, and the bench's fixed limit of 2 million words was
       near a 17-lane training.
     - repair unusable or untested
     - A 5-bit lane field with pages at 0x20 to 0x80 and the spare's flags in a register of
       their own, the monitor limited to lanes in use, and a word limit derived from the
       sequencer's time-outs.
     - Logic bench cases register (lane 16 taken, lane 17 refused), spare_idle and
       spare_dead, and every case that trains. The targets that passed whatever they printed
       are in the table below.
   * - P1, protection taken out
     - The secondary left the lane because the offset deck's 20 mV coarse window refused both
       samplers, while the shift is the StrongARM's kick into the resistor on din alone.
     - no CDM protection on silicon
     - The secondary on din and on the clock amplifier's input, a twin of it in every Vref
       input, and the offset deck's coarse ramp 64 mV either side.
     - Rows threshold_error and threshold_error_mismatch (sampler bench with the protection
       at every corner and seed) and every lane row. ``make pad-discharge`` checks the gates
       and fails (pending ``esd_protection``).
   * - P2, RX clock supply
     - The RX clock path moved 418 ps between 1.14 and 1.26 V at tt (493 ps behind the secondary), most of it in the deskew
       line, so 10 mV rms of supply noise leaves no margin at tt and ss.
     - jitter the margin leaves out
     - A regulated rail for the spine and deskew cells.
     - Stretch row phase_margin_supply, unmet. Not built yet (pending
       ``rx_clock_regulator``).
   * - P3, sampler output stage
     - The set/reset latch completes 7 ps before reset returns at tt and not at all at ss, so
       the drawn pair resolves 29 mV at ss.
     - binding row missed at ss
     - An output stage sized for its drawn load and a one-delay symmetric latch.
     - Row pair.resolve_mv, unmet at ss (pending ``sampler_pair:spec:resolution``). Not
       built yet.
   * - P4, clock amplifier mirrors
     - The push-pull nodes rise through two mirrors and fall through one, -15.3 ps of duty
       error at ss, 1.14 V, -40 °C.
     - crossed-corner miss
     - Equal mirror depth on both edges.
     - The crossed clkamp run, -14.34 ps behind the secondary (Crossed corners). An equal
       depth cell was tried and not kept (design notes, Clock amplifier, third attempt).
   * - W1, clock loss in a step
     - A clock loss inside an alignment put a healthy lane on the spare with no retrain
       request.
     - wrong words, no flag
     - A loss in any state ends the step and raises the retrain request.
     - Not built yet (pending ``repair_clock_loss``).
   * - W2, TX reset after repair
     - A TX repair register put back to 16 passes the PRBS monitor while logical lanes 7 to
       15 deliver other lanes' words.
     - silent misrouting
     - TX status of a rewritten register and an identity check between monitor windows.
     - Not built yet (pending ``tx_repair_identity``).
   * - W3, clock Vref write
     - A host write of 0 to the clock Vref register stops the clock that its port runs on.
     - lock-up until reset
     - The watchdog guards every write to that register.
     - Not built yet (pending ``clock_vref_write_guard``).
   * - W4, clock gaps at one phase
     - The clock_gap case releases the buffers at one reference phase, so it cannot move a
       lane's slip.
     - check that cannot fail
     - A drawn sub-period phase of the reference clock and per-lane skew in bytes.
     - Not built yet (pending ``clock_gap_phase``).
   * - Q1, documents against the tree
     - The datasheet's opening, the README's CI figures and the pending list contradicted
       the tree.
     - documents contradict the tree
     - One results table in the README from one named CI run.
     - Not covered yet. The README (Results) names the run that made each of its figures, but
       the datasheet's opening still denied the package after this fix (C6), and no check or
       run reads the documents against the tree.
   * - Q2, C_comp and the crossed command
     - The .ibs put the slow corner's C_comp in the min column and left the samplers' gates out
       of the RX figure, and the documented crossed-corner command stopped at once.
     - tools warn, a documented command fails
     - C_comp's min and max by value with the gates behind the secondary, and the commit's
       configuration and layout unpacked with its source.
     - ``test_ibis.py`` (min and max by value in both orders) and ``test_crossed.py``. The
       pads exceed 200 fF once the termination, wire and gates count (datasheet).
   * - R1 to R4 of the last round, regulator plan
     - A rail set through an rppd follows the resistor corner, DC supply runs read near zero
       through a loop, a data ladder on a 1.0 V rail tops out below the eye at ff, and the
       clock Vref search would end every training under a rule that a loss ends each step.
     - plan faults
     - A setpoint off the resistor corner, the PSRR from DC to 1 GHz in the model, the ladder
       on the 1.2 V supply, and the watchdog's own losses exempt.
     - Not built yet (pending ``rx_clock_regulator`` and ``repair_clock_loss``).
   * - R5 of the last round, CI on two cores
     - The CI runs took 269 to 301 CPU minutes, more than two cores can finish in 120.
     - nothing lands on a two-core machine
     - Cut the CPU first, measured on two pinned cores.
     - The two-core runs in the README (Results). Unmet (pending ``ci_time``).
   * - E1 to E4, protection targets
     - The pad-discharge pulse has no stated charged-device or human-body level, its gate limit
       is a DC breakdown, the clamp's trigger is too slow for a charged-device edge, and no
       human-body pulse goes into a pad.
     - protection unchecked on silicon
     - Stated levels from cited documents, pulse gate limits, a faster trigger driver and
       human-body pulses into each receiver pad.
     - Not built yet (pending ``protection_targets`` and ``esd_protection``).
   * - C1 to C3, V3 and V4, codes the lane uses
     - The threshold row is judged at a Vref code a tap away from the lane's, the clock path's
       supply pair runs at a deskew code about one UI from the trained one on lane 0 alone, and
       training can settle a UI later than it needs to.
     - rows judge codes the lane never uses
     - One offset procedure from the threshold deck's passes, the supply pair at the largest
       trained deskew delay of the 17 lanes, and the passing window with the least delay.
     - Not built yet (pending ``offset_procedure``, ``supply_pair_code`` and
       ``earliest_window``).
   * - C4, work done twice in CI
     - Coarse 1 of the deskew sweep repeats coarse 0 plus a constant, the sampler bench trains
       17 lanes for lane 0's two codes, and the deskew faults run two clean copies.
     - nothing lands on a two-core machine
     - Coarse 0 swept in full and coarse 1 at six codes, the sampler training stopped at lane
       0's codes, one command and one clean copy for both deskew faults.
     - ``test_lanebench.py`` (the coarse row, the spread bound in both orders, a missing code),
       ``test_deskewcheck.py`` (both judgements printed), the blocks bench and the fault runs
       at every corner, and the two-core runs in the README (Results).
   * - C5, unchecked grid
     - No step of the flow checks the power grid since the stock final report left it.
     - an unconnected grid shape unseen
     - ``check_power_grid`` on every supply net in the flow bench's own timing session.
     - Flow bench on both tops, and ``test_flowbench.py`` with logs of a floating stripe and of a
       cell moved off its rails.
   * - C6, documents against the tree
     - The datasheet's opening denied the package, its ``ci_time`` entry and this table's D4
       row quoted older figures, and Q1 named the documents as their own cover.
     - documents contradict the tree
     - The opening, the entry and D4 brought to the tree, and Q1 marked not covered.
     - Not covered yet, as Q1.
   * - V1, spread bound inside the scatter
     - A 0.5 ps bound on the coarse offsets' spread would fail the clean tree, whose full tables
       spread up to 1.34 ps.
     - a bench that fails the clean tree
     - A 2 ps bound, and the derived row's worst error stated at each corner.
     - The blocks bench at every corner (0.24 to 0.30 ps of spread on the corner models'
       runs) and ``test_lanebench.py``. The errors (0.24 to 0.77 ps) are in the design notes
       (CI cost).
   * - V2, no headroom
     - The first cuts alone bring a two-core run near 107 minutes, with no room for the run-to-
       run spread or the planned benches.
     - nothing lands after the next addition
     - An aim of 95 minutes, the planned benches priced first, corner-independent logic cases
       on one corner file and shorter unit-test simulations.
     - The two-core run in the README (Results), and the prices in the design notes (CI cost).
   * - V5, a fault missed through its command
     - With one clean copy for both deskew faults, a command that stops at its first failure
       never prints the margin judgement that the bit 6 fault needs.
     - a planted fault missed
     - The shared command prints both judgements before it exits.
     - The fault runs of ``deskew_bit3_from_bit4`` and ``deskew_bit6_from_bit5``, and
       ``test_deskewcheck.py::test_a_falling_step_still_prints_the_margin``.

Checks that could not fail
--------------------------

The round of T1 to T5 also found checks in the logic bench and its make targets that passed whatever
the logic did. Each now has a way to fail.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - check
     - why it could not fail
     - now
   * - time of cases no_window and dead_lane
     - It compared the words spent with the deskew time-out, which one sweep never reaches.
     - The lane must be given up after exactly one sweep. Case timeout reaches a real time-out.
   * - case straddle
     - It required a chosen code other than 0 or 127, which the centre of a run never is.
     - The code must be the centre of a run of the last sweep that touches neither end.
   * - case dead_clock
     - It never started a training.
     - It stops the clock during a training, and clock_dead must rise and clear and the
       training finish with 17 lanes.
   * - refused start requests
     - A train request while busy and an align request before any reference left no trace.
     - Both set the start-refused bit, which case register checks.
   * - TX refused-write flag
     - The flag could not be cleared, so no check saw it set twice.
     - Writing 1 clears it, and case register sets it again.
   * - ``make logic`` and ``make reset-test``
     - They passed whenever a figure was printed.
     - They fail unless ``failures = 0`` and ``reset_unknown_outputs = 0`` are printed. No test
       covers the targets themselves.
