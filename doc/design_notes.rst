Design notes
============

Each failure met while bringing up the first lane, with its cause and the fix. The block
notes (``notes_tx.rst``, ``notes_rx_front.rst``, ``notes_rx_back.rst``,
``notes_deskew.rst``) give the designs and their figures.

Transmit side
-------------

- The first last stage sampled ``d1`` on the falling edge of ``ck``. The 4:2 outputs change
  450 ps after the rising edge at tt and about 800 ps at ss, which left no setup at ss. Both
  inputs are now sampled on the rising edge and ``d1`` waits in a second latch.
- ``tx_clkbuf`` with a 2:1 p/n ratio in its last inverters gave ``ck`` 73 ps of duty error
  into the load of 17 lanes. The ratios were set per phase from simulation.
- The SST switches sized from a textbook mobility ratio gave 79 ohm in the high state. The
  PMOS was scaled from its measured on-resistance.
- The clock lane pad showed 16.5 ps of duty error at tt while ``ck`` was within 0.5 ps,
  because the last predriver pulled the output gates down faster than up. A p/n ratio of 3
  fixed tt. At ss the pad still showed 15.8 ps against the 10 ps that the TX may take.
- Probing each node of the clock lane at tt and ss showed that ``ck``, the last stage and the
  predriver keep the same duty cycle at both corners, and the output switches alone cut the
  pad's high time by 14 ps at tt and 28 ps at ss. The common gate ``g`` of the two switches
  had slow edges, so the time the pad takes to cross its mid level followed the ratio of the
  pull-up and pull-down strengths, which moves with the corner. The last two predriver stages
  are now 1.5 times wider, and the pad duty error is 3.6 ps at tt, 5.0 ps at ss and 0.0 ps at
  ff, for 0.2 to 0.27 mA more on the clock lane.
- With ``rstb`` released at 4.29 ns, ``ck`` was still high at ss and ``ck2`` rose from the
  release itself, so the divider phase moved between runs. The release now sits in the
  middle of the low phase at every corner, and the bench prints both margins.

Receive side
------------

- The first sampler latch was a NOR pair driven straight from the StrongARM outputs. Its
  input capacitance followed the stored bit, which showed as 37 mV of hysteresis. Buffer
  inverters now sit between the comparator and a NAND latch (about 1 mV at tt).
- With a 50% evaluation phase a 5 mV decision took 440 ps at tt and up to 680 ps at ss,
  longer than the 500 ps before reset. The reset is now a pulse made from a delayed copy of
  the sampler's own clock, and the retiming moved one clock period later.
- At ss a 5 mV input was not resolved in every case, because the previous decision carried
  over by about 4 to 5 mV. The reset left at ss (about 200 ps) was too short for the output
  that had been high to discharge through its own switch, and 4.5 mV of difference between
  the outputs remained at the next sampling edge, always in favour of the last decision. An
  NMOS that shorts the two outputs during reset removes it. With the input pair widened from
  3 to 3.5 um, so that a small input is decided before the next bit reaches the pad at ss, the
  pair resolves 1.25 mV at tt, 1.75 mV at ss and 2.0 mV at ff (5.75 mV at ss before). A wider
  pair resolves faster at ss but adds kickback, whose offset then costs more at ff.
- The sampler bench now measures that resolution at 2 Gb/s. Each sampler takes a small step
  after its own full-swing decision of the other sign, with a full swing of the other sign as
  the next bit on the pad, and the bench finds the smallest step that both decide by bisection.
  The bits must be centred on the measured sampling edge (146 ps after the clock source edge at
  ss, not the 100 ps assumed first), or the next bit reaches the pad while the sampler is still
  deciding.
- With the plan's 2 pF Vref hold capacitor the StrongARM-like kick gave 3.15 mV of ripple at
  tt. The capacitor is 4.1 pF, which doubles the settling after a large code change (293 ns
  from code 0 to 127 at ss).
- The first clock amplifier had -14 ps of duty error at ss and +23 ps at ff on ``ckb``,
  because each output followed one push-pull node against a fixed threshold. A weak latch
  across the two push-pull nodes and cross-coupled inverters make both phases switch on the
  difference.
- The clock spine had -31.7 ps of duty error at ss-wcs-1.14v-m40c and -16.5 ps at
  ss-bcs-1.14v-125c. Its line driver's PMOS was one 44 um finger and the third stage's one
  16 um finger. In the kit's model a PMOS finger wider than about 12 um loses drive (a 44 um
  finger gives 42 uA per um at ss and -40 °C, an 11 um finger 122 uA per um), so the spine's
  rise was twice as slow as its fall and slowest when cold. The second stage had been skewed
  the other way to cancel it, which held only at one temperature. Both PMOS are now drawn in
  fingers of at most 8 um and every stage has its rise matched to its fall (first stage
  2.2/1.1 um, second 6/3 um). The duty error is within 1 ps at tt, ss, ff and the four
  crossings, and the delay is 248 ps at ss-wcs-1.14v-m40c instead of 336 ps.
- The sampler pair resolved only 14.5 mV at ss-wcs-1.14v-m40c against 5 mV. Its reset
  was not the cause (outputs equal to 0.05 mV at each sampling edge). At -40 °C a small
  decision is still regenerating when the next bit, a full swing of the other sign, turns
  off the input device on the winning side, and the winning output then stalls near its
  latch buffer's threshold until the reset. A 12 um tail switch (4 um before) and a 0.4 um
  PMOS pair from the tail node to the outputs, each gated by the opposite output, let that
  output rise whatever the input does. The cost is 14% more supply current at tt, and
  ``resolve_mv`` moves from 1.25 to 1.75 mV at tt and from 2.0 to 2.75 mV at ff.

Clock amplifier, third attempt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The RX front notes (Open items) give the two earlier attempts on the amplifier's duty error at
ss-wcs-1.14v-m40c. Each push-pull node of ``rx_clkamp`` rises through the NMOS turn and the
PMOS mirror and falls through the diode load's copy, so the third attempt gave both edges the
same path. We tried it and did not keep it.

- The two turns (6/0.13 um each) feed one PMOS diode (24/0.13 um, 6 fingers), which carries
  the whole tail current. Each push-pull node's pull-up (24 um, 6 fingers) is a one to one
  copy of that diode. The pull-downs stay 12 um copies of the opposite diode load. Each node
  then rises and falls on the one NMOS copy, and its pull-up is constant apart from the tail's
  common-mode current. The net current of a node is half of what it was (the left less the
  right drain current).
- The output latch is halved to 0.15/0.3 um against the smaller node current, and the first
  inverters' PMOS is 2.3 um (2 um before) to bring the rise and fall of the inverter chain
  back together.
- The input pair, tail, inverters after the first and the cross-coupling did not change, so
  the input capacitance is the same.

The figures below are from ``benches/clkamp.sp`` run whole, one ngspice run a corner on two
cores, 2026-12-23, transistor schematic with estimated wire loads. The locked corners ran
through ``kit.Run`` with ``kit.header(corner)`` and ``kit.cell_netlist()``, the trial cell
taking the place of ``rx_clkamp``. The documented ``crossed.py --commit HEAD`` stops at once,
because the unpacked source has no ``signoff/electrolane.toml`` for ``kit.cell_netlist``, so
the crossing ran the same way with ``crossed.header("ss-wcs-1.14v-m40c")``. "Before" is the
committed cell on the tree of 0842df1, with the secondary protection in front of the
amplifier. Its crossing figure is -14.3 ps and no longer the -15.3 ps that the Crossed corners
note gives for the cells of 72a7585.

Each entry gives the committed cell's figure before the slash and the trial cell's after it.
Delays are in ps.

=================  ===============  =============  ==============  ==============  ============
corner             ck duty (ps)     ckb duty (ps)  delay rise      delay fall      current (uA)
=================  ===============  =============  ==============  ==============  ============
ss-wcs-1.14v-m40c  -14.3 / -11.7    7.1 / 4.2      431 / 430       416 / 418       1201 / 1280
tt                 3.1 / 6.0        1.2 / 0.2      369 / 360       372 / 366       1495 / 1577
ss                 1.0 / 5.6        -3.8 / -6.6    446 / 440       447 / 445       1405 / 1466
ff                 -1.8 / 0.0       11.6 / 10.9    320 / 308       318 / 308       1651 / 1755
=================  ===============  =============  ==============  ==============  ============

The trial cell has 3.3 ps of margin at the crossing (0.7 ps for the committed one) and its
delay falls at tt, ss and ff, but the worse duty error grows from 3.1 to 6.0 ps at tt and from
3.8 to 6.6 ps at ss. The committed cell therefore stays as it was.

Splitting each phase's high time into three shares shows why the mirror path is the smaller
part. The shares are the pad against ``vrefclk`` (the trained code's error), the crossing of
the two push-pull nodes against the pad, and the inverter stage from that crossing to ``ck``
and ``ckb``. The first share is the same for both cells (+3.0, +3.6, +1.5 and -1.6 ps at the
crossing, tt, ss and ff). The inverter share is given as the part that moves ``ck`` and
``ckb`` apart, which acts like an input offset. The rest of it moves both phases together and
spans -3.6 to +4.9 ps before and -3.8 to +5.4 ps after.

=====================================  ======  ======  ======  ======
share (ps)                             cross   tt      ss      ff
=====================================  ======  ======  ======  ======
push-pull crossing, committed cell     -9.8    -4.3    -4.2    -4.7
push-pull crossing, trial cell         -7.1    -3.3    -3.3    -3.5
inverter stage split, committed cell   -3.9    +1.6    +5.2    -0.4
inverter stage split, trial cell       -3.9    +2.6    +8.0    -0.3
=====================================  ======  ======  ======  ======

The even path takes 2.7 ps off the push-pull share at the crossing and makes that stage about
30 ps faster. The crossing still differs from ss, which is the same corner at 125 °C, by 3.8 ps
in the push-pull share (5.6 ps before). The inverter share swings from -3.9 ps at -40 °C to +8.0 ps at 125 °C,
more than before. At ss the two push-pull nodes reach vdd/2 11 ps either side of their
crossing at the pad's rising edge and 5 ps either side at its falling edge. Their common level
differs between the two edges, and the first inverters turn that into the split between
``ck`` and ``ckb``. The source we suspect is the tail node, which follows the pad while the
pad is below ``vrefclk`` (0.85 to 0.97 V at the crossing). Its charging current is common to
both drain currents and reaches the two pull-ups later than the pull-downs. We did not test
this.

Shorter runs of the trained part of the deck alone, which gave the trial cell's figures to
0.1 ps, tried these cuts:

- The even path alone, with the latch and first inverters as before, gave -5.2 / 11.4 ps at
  the crossing and 2.5 / 14.0 ps at ff.
- Twice the node current (a 48 um pull-up and a 24 um pull-down) was 10 ps slower at the
  crossing than the even path alone, because the drains double the node capacitance. That
  run kept the junction areas of the smaller devices, so it flatters the wider ones.
- A 12 um diode and 12 um pull-ups (with the trial's latch and first inverters) gave -19.1 / -5.1 ps at the crossing and -8.1 / -17.6 ps
  at ss.
- The tail drives 7 mV of ripple onto the amplifier's ``vrefclk`` input behind its twin. A
  1 pF cap_cmim there on the committed cell brought it to 3.1 mV and moved the crossing's
  ``ck`` by -0.5 ps, so this ripple is not the cause.

Deskew
------

- The first cut (two chains of 14 loaded stages, 500 MOSFETs) stopped passing the 1 GHz
  clock at ss above code 50. A loaded node slower than about 110 ps cannot swing fully in the
  500 ps half period, so pulses were swallowed and the delay jumped by a whole period. Its
  sweep also cost 25 to 33 CPU seconds a code.
- The second cut carries one chain of 32 lightly loaded stages and makes ``ckb`` with a phase
  splitter. Every code passes at every corner (slowest stage 90 ps at ss) and the cell has
  242 MOSFETs. It misses the range row at ff (502 ps against 520), is not monotonic at ff
  (-0.8 ps from code 95 to 96) and moves the duty cycle by 32 ps across codes at ss. The unit
  load adds 1.8 times more delay at ss than at ff, so more range at ff means slower stages at
  ss. These stay open on ``signoff/pending``.
- The plan assumed the kit's delay per unit load moves 2.2 to 2.6 times from ff to ss. The
  loaded chain measured 1.2 to 1.8 times, which helps the step row and hurts the range row.

Benches
-------

- A net named like a ``.param`` (the header's ``vdd``) on a long subcircuit call with
  continuation lines was silently cut off from its net: the Vref ladder drew no current in the
  first clock-path deck, and inside ``lane_rx`` the two Vref multiplexers lost their supply,
  so the inverted top select bit sat at 0.2 V and the multiplexer output floated (0.566 V for
  sampler 0 at tt, which kept all its decisions at 0). Short calls and the same cells on a net
  of another name were not affected. Bench nets never share a name with a parameter
  (``vdda``, ``vdd_lane``, ``bit_code0``), and an operating point of the whole lane with the
  supply of ``lane_rx`` renamed gives both multiplexers their tap (284 mV at code 63). That
  rename is now in the lane (``vpwr`` inside the lane levels), and every deck is expanded by a
  unit test that refuses a node name with a brace.
- The first clock-path deck failed its operating point with the ``vdd`` node and converged at
  once after the rename.
- The sampler offset bench used a fixed 0.278 V reference and a 2 pF hold capacitor, while the
  pad mid level in the lane runs from 0.266 V (ss) to 0.297 V (ff) and the multiplexer holds
  4.1 pF. It now takes the pad mid level from its caller and drives each vref through 4 kohm
  into 4.1 pF. The hold capacitor starts from an operating point with sampler 1 evaluating and
  takes about 60 ns to settle, which moved the vref seen by the samplers by up to 0.9 mV during
  a short run, so offsets and small steps are taken against the mean of the sampler's own vref
  over the clock periods before the decision. The same pair with a 25 ohm source and a pad on
  both inputs shows under 0.2 mV of offset at tt, so its systematic offset (-1.3 mV) comes from
  the different source impedances of din and vref, which training removes.
- The first eye measurement scanned one unit interval from an assumed bit start and joined its
  two ends. The assumed start came from a correlation whose flat top ISI tilts, so the eye was
  cut at a misjudged boundary and the tt lane read 0.72 UI. The scan now covers a unit either
  side and takes the longest open run without joining the ends, and the same waveform reads
  0.96 UI. A unit test moves the assumed start by up to 0.45 UI.

- With the supplies fixed, KLU could not find the operating point of the lane or the clock
  path deck (gmin and source stepping both failed), while Sparse 1.3 found it with source
  stepping. Those decks now run in two steps: an operating point with the default solver,
  written by ``wrnodev``, then the KLU transient with it as a nodeset. KLU refuses a nodeset on
  a node whose matrix row holds no element of its own, which the inductor-only nodes of the
  channel ladders, the Vref ladder's rppd-only nodes and the rppd thermal nodes lack, so those
  are left out.
- A ``.meas`` with ``param=`` on other measures reads "failed" when the analysis runs from a
  ``.control`` block, so the clock-path deck prints the raw edge times and Python takes their
  differences.
- The sampler threshold bench first drove each Vref through a full multiplexer. The two
  254-switch trees made one mismatch sample cost about nine CPU minutes, and the row needs 27
  samples. A multiplexer passes its tap's DC level exactly, so each Vref now comes from a
  source at the tap voltage read in the same netlist, through the 4 kohm of ladder and tree onto
  the real 4.1 pF hold capacitor, about 3.5 CPU minutes a sample.
- The first offset pass of the sampler bench ramped din over 30 mV either side of the tap. With
  the kit's mismatch models the pair's offsets reach 35 mV, so 10 of the 24 samples of the CI
  run found no flip and printed nothing. The offset is now found by a 64 mV pass at 4 mV a
  decision, then a slow 12 mV pass with each Vref moved by its coarse offset so that both
  thresholds sit in one ramp.
- The small-step deck first wrote each run's din wave with ``alter`` and then called
  ``reset``, which reloads the netlist and dropped the new wave, so din sat at vmid and every
  decision was a 1. The deck now alters the source and runs without ``reset``.
- Its threshold search then failed at tt on candidates 0.12 mV apart. Kickback moves each Vref
  by about 0.5 mV along a 43 ns run, so slots later in the run saw another threshold. Each
  slot's levels now follow the Vref that the same slot saw in the previous run, which moves
  by under 0.01 mV from run to run, and the deck prints that move.
- At ss the same search found sampler 1's falling-step decisions out of order on candidates
  0.12 mV apart, within the 1.75 mV that the pair resolves there. Candidates 1 mV apart or
  more must still be decided in order, and closer ones in mixed order widen the threshold's
  bracket, which the bench refuses beyond 1 mV.
- The first supply runs of the clock path read each sampling edge against the nearest data
  edge at the pad. At tt with deskew code 112 the edges moved by 437 and 489 ps between 1.14
  and 1.26 V, which periodic edges cannot tell from -563 and -511 ps. The deck now follows one
  clock pad edge node by node to each sampler, as the deskew deck follows its stages.

Simulation cost
---------------

- PSP evaluation dominates. The clock-path bench (about 1,300 devices) costs about 6.5 CPU
  seconds a simulated ns at tt, and KLU made no difference. About 1,100 of the lane's devices
  are static during a lane run (three 254-switch Vref multiplexers and the 300-unit ladder),
  but ngspice evaluates them at every step.
- The ss lane run had not finished after 100 CPU minutes (tt took 51 and ff 62 for the same
  bits), so the lane bench stops at 80 minutes and the ss lane rows stand on the pending list.
  Cutting the static devices (a ladder of fewer, longer resistors) and the deskew cell's fixed
  delay are the next steps.
- A whole CI run of the first trained lane took 103 minutes on 8 cores. The lane bench ran
  the whole blocks bench (the full deskew sweep among it, about 40 CPU minutes a corner) before
  its transistor lane, and the planted deskew fault ran the blocks bench again at every corner.
  The lane bench now trains on the committed model of its corner (``model/corners``). The
  blocks bench prints how many values of that file differ from the model it has just measured
  (by more than 0.05 ps, 0.01 mV or 20 uV), and ``make test`` ends with ``make model-check``,
  which fails while any corner differs. Its first run found the committed tt file behind the
  cells in 251 values (aperture 5.2 against 1.2 ps, clock delay 807 against 733 ps), so the
  logic bench had been training on stale corner files. ``make model-corners`` regenerates them.
- The comparison first failed the blocks bench itself. Under the planted deskew fault the
  bench then exited with an error after printing a phase margin of 0 at tt and ff, and the CI
  run of 47ab29f counted that as no value, so the fault was not caught. The bench now only
  prints the count, and the check runs once after sign-off on the spec runs' models.
- In the CI run of a13dc04 the same fault made the ss blocks run exit with an error, because
  the lane with no package skew did not train on the faulty model there (10 lanes trained,
  lane skew 0.71 UI), and signoff again found the fault not caught although the phase margin
  fell to 0 at tt and ff. The blocks bench now reports that lane's codes only when it trains;
  only the lane bench, which needs them, fails without them. Replayed on that run's ss model
  by hand, the bench's tail prints a phase margin of 229 deg and lane skew of 0.71 UI and exits
  normally. No whole CI run followed this change.
- The deskew sweep runs on six workers, because signoff counts a bench as one core and ran
  the planted fault's ff blocks run alone on an otherwise idle machine. Chunks of 16 codes
  were tried and left at 32: in the CI run of 8af0c8d the chunk from code 112 stopped after
  code 125 at every corner with no error (after 126 in a rerun by hand), so the blocks bench
  printed no delay for code 127. The chunks of 32 codes have given every code in every run so
  far. The cause in the deck's control loop is not found yet.
- The sampler bench's threshold deck carried the six drivers, both channel ladders and the Vref
  ladder through every transient, only to read settled levels; they were 60 percent of its
  time. The levels and taps now come from their own operating-point decks, and a nominal
  sample takes 1.8 minutes at tt against about 5 before, with the same 2.8 mV threshold error.
- With the levels and taps in decks of their own, each mismatch sample's threshold netlist
  holds fewer devices, so the same seed draws other values for the sampler pair. Sampler 0 of
  ff sample 4 then had an offset of -65 mV, beyond the coarse pass's 64 mV ramp, and the CI run
  of 47ab29f printed no threshold for it. The coarse pass now ramps 128 mV either side at the
  same slope (64 ns), well inside the ladder's reach, and that sample gives 0.6 mV after
  training.
- The blocks bench starts the clock-path run beside the deskew sweep, which brings it from
  15 to 11 minutes at tt on four workers (36 CPU minutes).
- The small-step aperture run costs about 400 CPU seconds a corner against about 50 for the
  full-swing run it replaces, and it runs beside the deskew sweep. The two supply runs of the
  clock path need the trained code, so they start after the sweep, side by side, and add
  about four minutes of wall time (475 CPU seconds at tt with the level and tap decks, by hand
  on 2026-12-22). The whole blocks bench was not run after this change.

Deskew, third cut
-----------------

- The second cut made ``ckb`` from the delayed ``ck`` with a phase splitter, so the CK to CKB
  spacing at its outputs was the high time of one path. At ss the path shortened the high
  phase, and in the lane ``ckb`` rose 407 ps after ``ck`` against 481 ps at the cell's inputs.
  The third cut carries CK and CKB through two identical paths and uses only rising edges, so
  the spacing follows the inputs (under 0.2 ps of error over all codes and corners, with 500 ps
  at the inputs).
- With a bank of an NMOS switch and an NMOS capacitor, a test chain at ss with six units a
  node (stages of 100 ps) no longer gave regular 20 to 80 percent edges. A single NMOS with its
  gate on the select line and its source and drain on the node gave regular edges up to stages
  of 138 ps at ss, and for the same slowest stage at ss it gives about as much range at ff.
  With a 1.44 um channel its fixed load is about 13 percent of its switched load. The third
  cut uses it, one device a bank.
- The coarse stages were first loaded by 2/1 um MOS gates and gave 646 ps at ff against the
  250 ps aimed at. Gates of 0.9/0.5 um give 249 ps.
- With the coarse select driven by the last loaded node, the coarse delay moved by up to 4 ps
  over the codes at tt, and the step from code 95 to 96, where bit 5 switches on that node,
  fell to -0.2 ps with coarse set (1.5 ps with coarse clear). An unloaded inverter now drives
  the select, and the coarse delay moves by under 1 ps over all codes at every corner.
- The first edge trace of the new bench reused its time variable for the previous output cycle
  before checking the last stage, so every code read as a stage of over 1 ns and failed. The
  trace now checks each stage before the variable is reused.
- The first coarse runs at ss stopped with a measure out of interval, because the first code's
  transient (9 ns) was shorter than the coarse delay needed. Runs with coarse set now start
  2 ns longer.
- The first third-cut cell drove both paths from one select line a bit and joined cko and ckob
  with a weak cross-coupled pair. With 481 ps between the inputs (the ckb source moved by
  -38 ps at ss), the pair added about 5 ps of spacing error at code 127 (13 ps with it, 7.8 ps
  without). Without the pair the error still grew with the lower code bits, to 22 ps at codes
  56 to 63 with coarse set. One select driver a path brought the same case under 6 ps at every
  code, so the paths had been coupled through the shared select lines. The pair is gone and
  each path has its own select drivers.

Training at ff
--------------

- The logic's training on the ff lane model left five of 16 lanes with no window. At ff the
  zero-error run over 1024 bits is about 435 ps (87 fine codes), wider than the 330 ps that
  sized the cell, and the fine range is 633 ps with a 250 ps coarse delay. A whole window lies
  in one of the two sweeps only when the fine range less the window reaches max(c, 500 ps - c),
  here 250 ps against 198 ps, so arrival phases about 50 ps early find runs that touch an end
  code in both sweeps. The fix is about 700 ps of fine range at ff, which the fourth cut gives
  (748 ps, see "Deskew, fine range at ff").
- On the same file lane 10 trained at coarse 0 fine 31 and then delivered other words than
  the reference lane, with errors counted while its write edge crossed the elastic buffer's
  read edge. The cause was a window of one or two codes inside a bit edge (see "Elastic buffer
  crossing at ff").

Planted faults
--------------

- The first logic fault removed the checker's all-zero rule, aiming at the dead-lane case. The
  bench still flagged the stuck lane, because an all-zero stream passes every deskew code and
  its run touches both end codes, so the end-code rule reports no window. The fault now leaves
  the reference lane's slip at 0, which the word boundary case catches with lanes arriving on
  both sides of the reference.
- The deskew slips are aimed at a short check of every code-bit boundary at tt (about a
  minute) and at the model's phase margin, which falls from 262 to 76 degrees at ff when the
  CK path's bit 6 follows bit 5 (blocks bench run by hand on the patched copy).
- Aimed at the phase margin row, the bit 6 slip reran the whole blocks bench at tt, ss and ff,
  three full deskew sweeps of 256 codes. One code costs 11 to 14 CPU seconds at tt on this
  machine (a 32-code chunk 395 to 486 s while other work shared it), so the fault alone took
  more CPU than the lane bench. It is now judged by the model's phase margin at tt on a deskew
  table rebuilt from the seven bit weights of each coarse setting. On the committed corner
  models such a table lies within 9, 15 and 4 ps of the full sweep at tt, ss and ff and moves
  the margin by at most 4 degrees. Run by hand, the clean tree gave 259.8 degrees and the
  planted copy 0 degrees.
- Both deskew slips now share one command (``deskewcheck.py --corner tt``), so signoff runs one
  clean copy for them. It simulates the step pairs at coarse 0, which hold every single-bit
  code, and code 0 at coarse 1 (14 codes in 6 runs). The coarse-1 row of the margin's table is
  the coarse-0 row plus the coarse delay at code 0, as the blocks bench finds it within 1.5 ps
  over the codes. The command prints the step judgement and the margin judgement before it
  exits. A command that stopped at its first failure would never print the margin
  of the bit 6 slip, whose steps fail first (CI cost, Cuts by the sweep's structure).

Deskew, fine range at ff
------------------------

- The third cut gave 633 ps of fine range at ff, short of the 685 ps that a 435 ps window needs
  with the 250 ps coarse delay. Each path now has 29 loaded nodes (25 before) and a 0.44 um
  unit (0.37 um before), so a node carries about the load it had and the slowest stage at ss
  stays near 120 ps. The fine range is now 748 ps at ff, and the blocks bench trains all 16
  lanes on the ff model.
- The first cell of this kind, with bit 6 cut to 63 units, gave 746 ps at ff but 29.7 ps from
  code 63 to 64 at ss (8.0 ps at ff). Bits 0 to 5 together weighed 61.1 mean steps at ss and
  62.5 at ff. A select line with few banks follows the clock edges of its own banks through
  their channels, because one bank is a large part of the line's capacitance, and its bit then
  weighs less than its width, most at ss. A trial with 1 pF on every select line moved code 63
  by 32 ps at ss and code 64 by under 1 ps. The lines of bits 0 to 5 now carry MIM capacitors of
  0.18 to 0.38 pF, so each holds about 25 of its banks, as the 29 banks of bit 6 do alone. The
  step from code 63 to 64 became 15.1 ps at ss, 4.4 ps at tt and 5.0 ps at ff.
- Without the MIM capacitors the bench's second clock edge read code 63 at ss 9 ps slower than
  the fourth and sixth edges, which agreed within 0.2 ps, and gave 9.7 ps of CK to CKB spacing error
  against 0.2 ps at the fourth edge. The select lines were still settling from the operating
  point. With the MIM capacitors the second and fourth edges read codes 63 and 64 within 2.6 ps
  of each other and their step within 0.3 ps, so the bench keeps the second edge.

Elastic buffer crossing at ff
-----------------------------

- Lane 10 of the ff nominal case trained at coarse 0 fine 31 and then counted errors, also
  while its write clock crossed the elastic buffer's read edge. It had trained on a gap in a
  bit edge, not in an eye. Its arrival phase leaves no whole window in either coarse setting,
  as for lanes 4, 5, 6, 12 and 13, and the run tracker kept the only interior runs left, one
  code (coarse 1 fine 81) in the first sweep and codes 31 and 32 in the second, with 3 and 12
  errors at the codes beside them. About 10 ps from a bit edge, with 8 ps rms of jitter, the
  lane made errors, failed its bit slip and delivered other words in every word_boundary phase.
- The crossing was not at fault. Write edge k fills the entry that read edge k + 4 empties at
  any phase, and the ten lanes trained on real windows crossed with no error. The bench's
  crossing check had also counted the errors of the monitored words before it, and now counts
  only what each lane's counter gains during the crossing.
- The deskew sweeps now drop runs shorter than 8 fine codes, against real windows of about 48
  codes at ss and 87 at ff. Lane 10 is flagged for no window, and the ff file gives 10 trained
  lanes and 17 failures (56 before), all from the lanes with no window. A copy of the ff file
  with 746 ps of fine range trained all 16 lanes (lane 10 at coarse 0 fine 74), with no error
  while crossing and in every word_boundary phase.

Sampler pair resolution bench
-----------------------------

- The pair's own resolution bench is a deck that signoff runs itself, so it includes nothing.
  signoff refuses an include of a file that is not there, such as the model header that the
  command benches write. The pad ESD and the demultiplexer inputs are written in the deck as
  bench subcircuits because this configuration's library holds the pair alone.
- Its first run stopped with ngspice errors after the first trial. The search state (trial
  step, bounds, expected bits) had been made after the run that finds the sampling instants, so
  it lived in that run's plot, which the later runs could not see. The state is now made before
  the first run, in the constant plot, as in the sampler bench.

Small-step aperture and clock supply sensitivity
------------------------------------------------

The lane model took the sampler's aperture from full-swing din steps, which the pair decides
almost at once, and the supply sensitivity of the RX clock from the spine and one deskew code
alone. Two benches now give both figures to the blocks bench.

``benches/sampler_small_step.sp`` runs the extracted pair with the loads, clock drivers and
Vref hold capacitors of the other sampler decks. Each of its 20 slots first gives one sampler a
full-swing decision on the old side, then holds din on that side of the sampler's threshold
and steps it by 20 mV to the other side at a swept time. With the pre-step level (1 - f) x
20 mV from the threshold, the decision flips where a fraction f of the sampler's weight on din
lies before the step, so the flip times at f = 0.1, 0.25, 0.5, 0.75 and 0.9 map the
cumulative weight of each sampler and step direction.

- Four runs first find each case's static threshold as an offset from the slot's own Vref, to
  0.12 mV (0.69 mV for sampler 1's falling steps at ss, where closer levels are decided in
  mixed order). Twelve runs then bisect the step times between -250 and +400 ps about the
  clock source edge, to about 0.6 ps.
- The step rises in 20 ps through 25 ohm into the pad and its ESD diodes. A slower edge would
  add its own width to the window, while the model applies the window to the pad wave, which
  already carries the channel's edges.
- 20 mV is the inner margin of the eye at the BER target, about seven times the model's
  2 mV rms noise. With a 10 mV step the 10% and 90% points would rest on 1 mV, below the
  1.75 mV that the pair resolves at ss.
- The aperture runs from a sampler's earlier 10% point to its later 90% point over both step
  directions, for the wider of the two samplers. The decision instant is the centre of that
  window. Both are in ps after the fall of the sampler's reset, the edge that the clock-path
  deck times.

The figures below come from the extracted pair with Vref at the pad mid level of the
committed corner model, run by hand on 2026-12-22 through ``aperture.run`` from a
``lanebench.Context`` at each corner. The full-swing figures are from
``benches/sampler_aperture.sp`` as it stood before this change, run the same way on the same
day.

============================================  ============  =============
figure (extracted pair)                       tt            ss
============================================  ============  =============
full-swing aperture (ps)                      7.4           7.9
full-swing decision instant (ps)              44.1          63.1
small-step 10% to 90% window, sampler 0 (ps)  17.2 to 67.1  22.5 to 102.7
small-step 10% to 90% window, sampler 1 (ps)  16.6 to 67.7  21.9 to 97.7
small-step aperture (ps)                      51.1          80.2
small-step decision instant (ps)              42.2          62.6
50% points, rising steps (ps)                 39.2          56.6 to 57.2
50% points, falling steps (ps)                43.4 to 44.0  59.3 to 60.6
static thresholds, rising steps (mV)          -12.8, -12.9  -10.0, -10.0
static thresholds, falling steps (mV)         -13.0, -13.0  -19.5, -19.1
CPU seconds of the small-step run             383           397
============================================  ============  =============

The window of one case is 45 to 46 ps wide at tt and 68 to 71 ps at ss. Rising and falling
steps place it about 5 ps apart at tt and 8 to 11 ps apart at ss, which widens each sampler's
window. After a full-swing decision the pair's threshold moves 9.5 mV in favour of that
decision at ss and 0.2 mV at tt.

The model keeps its use of the aperture. The statistical eye samples at a point, the decision
instant, and ``eye.py`` takes the aperture off the span of passing deskew codes. The C++ model
decides at random when the pad crosses the threshold within half the aperture either side of
the same instant, and the AMI receiver widens each sampling instant by the same half. The
blocks bench now places the decision instant in ``clock_delay_ps`` from the small-step window's
centre, where it took (th - ts)/2 from the full-swing steps. ``tests/unit/test_model.py``
checks that the C++ model's error-free window matches ``eye.py``'s for apertures of 40 and
120 ps and closes by half the aperture from each side.

The RX clock's supply sensitivity now comes from ``benches/clock_path.sp`` itself, with the
RX die on a supply of its own (``rx_vdd``) and the TX die at the corner's. The blocks bench
runs it at 1.14 and 1.26 V with the deskew cell at the code that the model's clock delay
trains, the register bits and the clock Vref code at the RX supply. The runs below took the
pad levels, taps and clock Vref code from their decks and the trained code from the committed
model's deskew table with the new decision instant, by hand on 2026-12-22. The deck follows the first
rise of the clock pad after 18 ns node by node through the clock amplifier, the spine and the
deskew cell to the fall of each sampler's reset, and the bench adds the change of the clock
pad's edge against the data pad's. ``deskew_supply_ps`` keeps its name and now holds the
larger of the two samplers' changes. ``eye.supply_margin`` turns it into clock jitter as
before. The Vref ladder follows the RX supply, so the clock amplifier's threshold moves with it
(0.28 V moves by 14 mV at 1.14 V), and that share is in the figure.

===========================================  ======  ======
figure (clock path, extracted pair)          tt      ss
===========================================  ======  ======
trained deskew code (coarse 0)               112     57
clock pad to sampler 0 reset, 1.14 V (ps)    2941.6  3172.2
clock pad to sampler 0 reset, 1.26 V (ps)    2504.5  2725.8
clock pad to sampler 1 reset, 1.14 V (ps)    3467.2  3664.8
clock pad to sampler 1 reset, 1.26 V (ps)    2978.5  3159.1
clock pad against data pad, change (ps)      0.2     0.1
``deskew_supply_ps``, whole path (ps)        488.9   505.8
``deskew_supply_ps``, spine and deskew (ps)  320.4   394.3
sensitivity, whole path (ps/mV)              4.07    4.21
CPU seconds of both runs and the levels      475     471
===========================================  ======  ======

The spine and deskew figures are the committed models' drift runs. Sampler 1's path moves
50 to 60 ps more than sampler 0's over the span, so the CK to CKB spacing also follows the
supply, which the model does not carry.

The phase margins below are ``eye.phase_margin`` and ``eye.supply_margin`` on the committed
corner models with the new aperture, the clock delay moved by the change of the decision
instant, and the new supply sensitivity substituted, run by hand on 2026-12-22.

=====================================  ======  ======  ======  ======
figure (deg)                           tt      tt      ss      ss
                                       before  after   before  after
=====================================  ======  ======  ======  ======
phase margin                           260.1   228.6   259.5   207.4
phase margin, neighbours random        227.5   190.1   221.5   169.4
phase margin, 10 mV rms RX supply      68.7    0.0     2.1     0.0
=====================================  ======  ======  ======  ======

The aperture alone takes 31.5 deg at tt and 52.1 deg at ss. The decision instant moves by
1.9 ps at tt and 0.6 ps at ss, which changes no passing span. Both phase margins stay above
the 126 deg row. With the whole clock path, 10 mV rms of RX supply noise becomes 41.5 ps rms
of clock jitter at tt and 42.9 ps at ss, and the margin with it is 0. The same functions hold
126 deg up to about 4 mV rms at tt and 3 mV at ss.

A 10 mV step at ss (same deck, ``amplitude`` 10 mV, 369 CPU seconds) gives a 108 ps aperture
centred 77 ps after the reset, as its 90% point rests on 1 mV. The blocks bench keeps 20 mV.

The corner models were then regenerated with both benches (``lanebench.py blocks --corner
CORNER --update`` at tt, ss and ff, 2026-12-22, about 45 CPU minutes a corner), and the CI run
of ec26266 measured the same models again (no model difference). Its figures at ff, which the
hand runs above left out, are an aperture of 39.1 ps, 344.4 ps of supply change (2.9 ps/mV), a
phase margin of 230.0 deg, 195.9 deg with random neighbours and 16.4 deg with supply noise.
The datasheet gives the three corners.

Sampler pair layout
-------------------

The pair is drawn by ``layout/sampler_pair.py`` (``make layout``, picture by ``make
layout-plot``). Each device is a kit PCell at the schematic's size with its source and drain
strips tied by first-metal straps and a poly strap with one or more contacts. Every terminal
rises on second metal in a column of its own (NMOS on even columns, PMOS on odd ones, 420 nm
apart) to a third-metal track of its net in the channel between the two rows. Sampler 1 is the
mirror of sampler 0 about the din column, and each StrongARM is itself mirrored about the
middle of its tail. The figures below are hand runs on the extracted netlist
(``signoff extract``, Magic with capacitance only) unless a CI run is named.

- The first drawing put the phase clocks in the channel beside the latch outputs. Each phase
  line carried 68 fF, 28 fF of it to the other phase, and 4.2 fF coupled from ``phasea`` into
  ``outn0`` alone. The phase lines now run below the NMOS rail with a grounded track between
  them, away from the latch nodes.
- In the same drawing the delay line's long-channel stages drove about 4 fF of wiring each, so
  ``reset0`` rose 388 ps after the fall of ``ck`` at tt (232 ps on the schematic) and the reset
  lasted 157 ps. The outputs were not cleared and no 16 mV step resolved. The line is now two
  stages at minimum length (1/0.5 um, then 2/1 um).
- Track order set the offset. With ``midn0`` beside ``outp0`` and nothing beside ``outn0`` the
  pair had a -19 mV offset at tt. Every coupling to one side needs its twin on the other, so
  the core is mirrored about its tail, the two outputs and the two internal nodes run on
  tracks of equal length mirrored about an empty track, and the tail, whose level before a
  decision follows the bits before it, runs over the PMOS row rather than in the channel.
  Grounded tracks beside the latch nodes were tried and removed, because each added as much
  load as a signal (7 fF on ``outp0``). A systematic offset of -11 to -16 mV remains (two
  risers of a side reach tracks at different heights), which training takes out with the
  mismatch offsets.
- Aligning every gate pad of a row with the channel's edge, and moving din and vref over the
  PMOS row between tracks tied to vdd, cut the wiring from 402 to 336 fF and ``outp0`` from
  17.6 to 13.0 fF.
- With 13 fF of wiring on each output against about 10 fF of devices, the schematic's sizes
  neither cleared the outputs within the reset at ss (0.19 V left on the last winner) nor
  decided small inputs within the bit. The reset switches grew (outputs 1.5 um, equaliser
  2 um, internal nodes 1 um, NOR 6/3 um), and so did the regeneration pair (4 um), the tail
  (24 um) and the input pair (5 um). The pair's hysteresis at ss fell from 19.5 to 3.5 mV
  (pair bench, ``hysteresis0_mv``).
- At tt the drawn pair decides a 5 mV input 614 ps after ``ck`` (412 ps on the schematic with
  its wire estimates), 63 ps before its reset rises (324 ps before), and kicks vref by 1.2 mV
  and din by 3.1 mV (1.1 and 3.2 mV). It draws 779 uA against 378 uA (``benches/sampler.sp``
  at tt, centred on each pair's offset, both runs by hand).
- Short risers next to their own track fell under the second metal's least area (0.144 um2)
  in the kit's DRC deck, and the first lengthening was off the 5 nm grid. Risers are now at
  least 760 nm long in whole grid steps.
- The pair bench first stepped about ``vref_level`` itself, and the drawn pair's offset made
  every step of 16 mV fail. It now centres each sampler's steps on that sampler's static
  threshold, the mean of an up and a down ramp, as a trained Vref is, and places the bits on
  the pair's decision instant, the middle of the widest run of data phases that pass an 8 mV
  step (32 mV where none does), as the deskew training places the clock.
- The lane model's aperture came from full-swing decisions, about 65 ps after the reset's
  fall at ss, while a small step decides best about 175 ps after it. The lane at ss made no
  error, but the model may place the clock early for small margins there. The blocks bench
  now takes the aperture and the decision instant from 20 mV steps (Small-step aperture and
  clock supply sensitivity).
- The row of the drawn pair is met at tt and ff and missed at ss. Recorded attempts on the
  extracted pair at ss (pair bench, hand runs):

  1. Reset path and delay line resized for the wiring (reset switches, NOR, two-stage delay):
     hysteresis 19.5 mV, no 16 mV step resolved.
  2. A longer evaluation (first delay stage 0.6/0.3 um at 0.25 um length, 810 ps window):
     hysteresis 20.7 mV, no 16 mV step resolved, so the change was reverted.
  3. Tail 24 um, input pair 5 um and regeneration pair 4 um: hysteresis 3.5 mV, but steps
     under 52.5 mV still failed with the bits centred on the reset's fall. At ss the outputs
     are 50 mV apart 200 ps after that fall, while the next bit's opposite full swing reaches
     din from 175 ps. With the bits placed on the pair's own decision instant (found by a phase
     search, 175 ps after the reset's fall) the pair resolves 29 mV.

  The cause is the 13 fF of drawn wiring on each output, about as much as its devices, with
  the channel style of this layout (every terminal rises through the channel). A compact
  core, wired locally in first and second metal, is the next step.
- In the CI run of c780b09 two ss mismatch samples of the sampler bench (4 and 6) printed no
  threshold: the slow pass, 12 mV either side of the coarse threshold, saw no rise of q0. On
  sample 4 the coarse pass read sampler 0 at -23 mV and the slow pass, rerun by hand at 24 mV
  either side and the same slope, at -30 mV. The slow pass now spans 24 mV, and samples 4 and
  6 give 3.3 and 2.3 mV of threshold error (hand runs of the lane bench's sampler at ss).
- The offset bench of the blocks bench had the same fault at ss on the first drawn pair
  (sampler 1 held a 1 through its whole 1.5 mV slow ramp), and its slow ramps now start 5 mV
  below the coarse threshold.

Protection
----------

Each die's supply has an RC-triggered clamp (``esd_clamp``). We took its topology and sizes
from the kit's IO library (its RC clamp) and built it from rppd, cap_cmim and thin-oxide
MOSFETs: a 146 kohm rppd and a 4.9 pF cap_cmim (0.7 us), an inverter of 40/10 um and a
2000/0.13 um NMOS clamp in 200 fingers. The pads keep their two primary diodes
(``pad_esd``). The secondary protection (``esd_secondary``) stands in front of the samplers and
the clock amplifier, with a twin in each Vref input, after the faults described below.

We size the clamp for a 2 kV HBM discharge, 1.33 A through the tester's 1.5 kohm, which the
primary diodes route into the rail. The kit's process specification (section 2) gives the
thin-oxide devices for |VGS| up to 1.65 V at 125 °C and a drain-source breakdown of 2.0 V at
least for the NMOS, the lowest breakdown it lists for them, and no transient limit of the
2.45 nm gate oxide. We hold the rail below 2.0 V. ``make esd-check`` runs
``benches/esd_clamp.sp`` at each corner (schematic): a 1.33 A discharge with a 10 ns rise
into an unpowered rail, a 10 us power-up ramp and a 100 mV supply step in 50 ps, and it fails
when the rail reaches 2.0 V or the clamp gate reaches 0.3 V in the ramp or the step.

====================================  ========  ========  ========
figure (``esdcheck.py``, 2026-12-22)  tt        ss        ff
====================================  ========  ========  ========
rail at 1.33 A (V)                    1.470     1.668     1.734
clamp gate in the power-up ramp (V)   0.136     0.139     0.137
clamp gate after the supply step (V)  0.030     0.032     0.029
clamp leakage at vdd (uA)             0.116     0.904     0.031
====================================  ========  ========  ========

The lane bench holds one clamp for each die on the shared supply, so energy per bit counts a
sixteenth of each, as for the other shared blocks. At tt the two clamps draw 0.28 uW, 0.009
fJ a bit for the lane's share (0.07 fJ at ss).

The clamp deck first ran on ngspice's default solver, which the deck test refuses for a
transient deck. With ``.option klu`` it gives the figures of the table at tt to their last digit.

The secondary (``esd_secondary``, after the kit's secondary protection cell) was a 319 ohm
rppd (2/2.2 um) with a gate-grounded 4/0.13 um NMOS to vss and a 0.64 x 4.98 um dpantenna to
vdd, at the sampler end of the 100 um data wire and in front of the clock amplifier. It
added 7.3 fF at the pad, taken from the pad metal so that a receiver pad stayed at 200 fF,
and put the pole from the pad to the gates at 7.1 ps for the samplers and 12.8 ps for the
clock amplifier (tt). Two faults met with it:

- The first version used the kit's dantenna (3.1 x 0.64 um) to vss, as the kit's cell does.
  The clock path bench with it (tt) stopped at its 3,600 s time-out in its KLU transient, and
  a tt lane run was stopped after 88 CPU minutes. Cut to 5 ns, the clock path deck took 43 s
  without the secondary, 37 s with its resistor alone and more than 240 s with its diodes,
  also written as plain junctions. The dantenna's area model has a 700 ns transit time and
  the low pads sit at 0 V, so ringing below ground forward-biases it. Its diffusion charge is
  the likely cause, which we did not trace further. The gate-grounded NMOS took 41 s.
- With the NMOS version in the sampler decks, the blocks bench's offset deck
  (``lanebench.py blocks --update``, 2026-12-22) found both samplers already deciding 1 at the
  start of its coarse ramp, 20 mV below the pad mid level, at tt and ff, where the pair
  without the secondary reads -13.6 and -15.4 mV. The secondary's resistor therefore moves each
  sampler's threshold by more than 6 mV, most likely through the StrongARM's kickback into
  319 ohm instead of the 25 ohm of the line and termination. It was not traced further. A
  shift that size eats the Vref training's reach and, at ss, where the pair already resolves
  only 29 mV, may add memory between bits, so the secondary was taken out of the lane until a
  lane run with it is made. A smaller resistor with the diodes close to the gates, or a
  resistor split around the wire, are the next candidates.

The secondary in the lane now keeps the 319 ohm rppd (2/2.2 um, 3.5 um wide in front of the
clock amplifier) and the gate-grounded 4/0.13 um NMOS to vss. To vdd it has a 4/0.13 um PMOS
whose gate, source and n-well sit on vdd, so that its drain junction and, above a threshold,
its channel clamp the gates to the rail. The PMOS took the dpantenna's place for two reasons.
The dpantenna stalled the operating points of the clock path and lane decks, and its area
model has about 54 kohm of series resistance at the kit's size, so it carried almost none of
a positive zap's current.

Secondary in the lane
~~~~~~~~~~~~~~~~~~~~~

Each receiver's secondary sits at the sampler end of the 100 um data wire, and a copy of the
same cell stands in each Vref input at the gate, with the multiplexer's hold capacitor on its
far side. Both inputs of each StrongARM then meet the same resistor and shunt, so its
common-mode kick moves din and Vref alike. The clock amplifier has the same pair of cells at
3.5 um, about 190 ohm, which puts its input pole at 7.5 ps at tt (12.9 ps at 2 um). The
neighbours' pads in the lane and clock path decks carry a secondary as well, so that the
coupled line sees alike loads. The cell adds 7.0 fF at a pad at tt (6.8 to 7.2 fF over the
corners, an AC run of the cell alone), taken from the pad metal.

The blocks bench's offset deck now ramps 64 mV either side of the pad mid level and stops once
both samplers have held their flip for four clock periods. At tt the old deck without the
secondary and the new one with it, side by side on the same cells (2026-12-23, hand runs of
``sampler_offset.sp``), read -13.62 and -13.57 mV against -13.49 and -13.30 mV, in 104 and
119 s. The corner models rebuilt with the protection (``lanebench.py blocks --corner X
--update``, 2026-12-23, schematic with the extracted pair) moved as follows.

=================================  ==================  ==================  ==================
figure                             tt                  ss                  ff
=================================  ==================  ==================  ==================
sampler offsets (mV)               -13.96, -13.59      -10.44, -9.98       -14.36, -14.48
  before                           -13.63, -13.27      -9.99, -10.51       -15.36, -15.35
small-step aperture (ps)           62.3 (51.4)         77.5 (79.6)         45.7 (39.2)
clock delay (ps)                   901.2 (895.7)       659.4 (656.4)       410.7 (405.3)
deskew supply change (ps)          492.7 (418.4)       450.2 (449.7)       342.3 (344.9)
phase margin (deg)                 220.6 (223)         203.9 (210)         225.7 (230)
=================================  ==================  ==================  ==================

The figures in brackets are the corner models before. The aperture grows by 11 ps at tt and
6 ps at ff as the 7 ps pole slows a small step at the gates, and the phase margin falls by 2 to
6 deg with it. The supply change at tt grew by 74 ps while ss and ff stayed, which was not
traced. The sampler bench with the protection (``signoff sim signoff/electrolane.toml sampler
--samples 8``, 2026-12-23) gave a threshold error of 0.54, 1.04 and 4.04 mV at tt, ss and ff
nominal, and at most 4.96, 6.85 and 4.89 mV over the eight seeds, against 12 mV.

The lane with the protection (``lanebench.py lane``, 2026-12-23, schematic with the extracted
pair, 264 bits at tt and 272 at ss and ff) made no errors. At tt the pad eye is 418.8 mV and 0.96 UI
against 419 mV and 0.96 UI in the CI run of 302882a, the samplers' mean edges sit 204.4 and
203.4 ps after the data edge, and the energy per bit is 6.45 pJ against 6.46. At ff the eye is
428.2 mV and 0.96 UI, at ss 402.3 mV and 0.95 UI, with the model's eye within 2.2% of it.
At ss the training now picks fine code 58 where it picked 105, one UI of deskew earlier, so
the victim's receiver draws 2.02 pJ a bit time against 2.34 and the energy per bit falls from
5.87 to 5.53 pJ.
The protection costs CPU time in the blocks bench: its clock path runs
find their operating point in about 45 s against 13 to 31, and the wider offset ramp and the
slower aperture searches add about 70 s more. At tt the bench took 2,177 CPU s on two cores.

Pad discharge
~~~~~~~~~~~~~

``benches/pad_discharge.sp`` zaps a receiver pad of an unpowered die with a charged-device
pulse, a Norton source of 4 A behind 50 ohm with a 185 ps rise (10 to 90%), 0.5 ns at half
height and over by 1.5 ns. The die's substrate is the reference, and the discharge returns
through the pad's primary diodes, the rail with its clamp and 20 pF of cap_cmim, a low figure
for the wells, gates and wiring of a die with no decoupling drawn. The data pad runs through
``pad_esd``, ``rx_term``, the 15 fF wire and the 2 um secondary into the sampler pair, and the
clock pad through the 3.5 um secondary into ``rx_clkamp``. Each pad is zapped in either
polarity in a die of its own. The deck takes the largest voltage from the gate to the input
devices' tails, to vdd (their n-well) and to vss, and ``secondary=0`` wires the gates to the pad
as the lane had them before.

The kit gives no transient limit for the thin gate oxide. Its process specification gives the
oxide as 2.45 nm (section 2.16, Layer Thickness Values), rates the thin-oxide devices for
|VGS| up to 1.65 V at 125 °C (sections 2.1 and 2.2) and lists a drain-source breakdown of
2.0 V at least for the NMOS. The IO library's documentation and its secondary protection cell
state no voltage or current rating. We take 2.0 V as the limit, the same as for the rail,
because a charged-device event lasts a nanosecond while the 1.65 V is a rating for continuous
operation at 125 °C.

``make pad-discharge`` runs the deck with and without the secondary at tt, ss and ff
(``esdcheck.py --discharge``). It fails when a gate behind the secondary reaches 2.0 V or a
measure is missing. The limit is unmet with the secondary at its present sizes, so the target
stays out of ``make esd-check`` and ``make test``, and the limit is kept as it is.

The figures are the worst gate stress of each pad and polarity, from
``taskset -c 6 make pad-discharge`` on 2026-12-23 (schematic with the gate-tied PMOS in the
secondary, the extracted sampler pair).

=======================================  ========  ========  ========
gate stress (V)                          tt        ss        ff
=======================================  ========  ========  ========
data, positive, with the secondary       3.85      4.46      3.42
data, positive, without                  19.23     19.90     18.91
data, negative, with the secondary       1.46      1.43      1.50
data, negative, without                  17.42     17.44     17.23
clock, positive, with the secondary      4.06      4.75      3.55
clock, positive, without                 19.23     19.89     18.91
clock, negative, with the secondary      1.61      1.46      1.58
clock, negative, without                 17.42     17.44     17.23
rail, positive zap, with the secondary   2.61      3.22      2.25
=======================================  ========  ========  ========

The discharge limit is unmet at every corner, in the positive zap alone. The gate-tied PMOS
brings the worst stress down from 18.0 V (the dpantenna's cell, clock pad, tt) to 4.1 V, but not
under 2.0 V. The worst stress is from the gate to vss, and from the gate to the tails it is
2.8 V (data) and 3.1 V (clock) at tt. The causes in the kit's models are these:

- The primary diodes drop 16 to 17 V at 3.6 A. Their models carry about 8 ohm of series
  resistance for the 2 kV size and a high-injection knee near 0.35 A, so the pad reaches
  19.1 V in a positive zap and -17.3 V in a negative one (tt). The rail reaches 2.6 V, above
  the 2.0 V that the clamp holds at the HBM current.
- In a positive zap the PMOS carries the current that the resistor passes into the rail and
  holds the gate 1.3 V (data) and 1.6 V (clock) above it at tt, so the gate sits at the rail's
  2.6 V plus about that drop. The gate-grounded NMOS has no snapback in the kit's model and takes
  no part.
- In a negative zap the NMOS conducts through its drain junction and holds the gates within
  1.6 V of vss at every corner.

Whether silicon behaves so is not known from the kit. Both the rail and the drop across the
PMOS have to come down to meet the limit. The candidates are the die's decoupling once it is
drawn, a wider clamp and a wider PMOS, none of them tried yet, and a check of the primary
diodes against their rating at a CDM current. The pulse's peak is a deck parameter (``peak``).

``benches/esd_input_rc.sp`` gives the pole from the pad to the gates, with the clock secondary
at 3.5 um as in the clock receiver (the deck's default). ``make esd-check`` runs it after the
clamp deck at each corner and fails above 10 ps. The figures are from
``taskset -c 6 make esd-check`` on 2026-12-23 (schematic with the gate-tied PMOS in the
secondary, the extracted sampler pair). Each time constant is 0.3 to 0.7 ps longer than with
the dpantenna's cell.

=================================  ========  ========  ========
pad to gate time constant (ps)     tt        ss        ff
=================================  ========  ========  ========
samplers, 2 um secondary           7.69      8.36      7.02
clock amplifier, 3.5 um secondary  7.47      7.94      7.02
=================================  ========  ========  ========

Lane repair logic
-----------------

On 2026-12-22 three of the new cases were run on a copy of the repaired logic
with one fix taken out, with the files and seed of ``make logic``'s first run
(RX tt, TX ss, seed 1). Each missed as follows, and each passed with the fix in
place.

- clock_gap, with each buffer released by reset alone (``release_n`` tied to
  ``rst_n``). Alignment failed on lanes 2, 3, 5, 6, 8, 12, 13, 15 and 16, and
  logical lanes 2, 3, 5, 6, 8, 12, 13 and 15 delivered other words than
  logical lane 0 (2 misses). Without a release, the byte that a runt edge adds
  or drops at each restart stays in the lane's buffer pointers, and over four
  gaps the offsets add up. The buffers are now held while ``clock_dead`` is set
  and released again as at reset.
- noisy_reference, with the reference's own errors not counted in the slip
  compare. Healthy lanes 2 and 14 were flagged and left untrained, and logical
  lanes 2 and 14 delivered other words (4 misses). An error of the marginal
  reference during the compare at their right slip moved their searches past
  it. The reference's errors are now counted, and the reference is checked
  before a lane is flagged.
- repair_unwritten, with the identity comparison taken out. The check flagged
  no logical lane where lanes 7 to 15 were expected, the repair request cleared
  with the TX index unwritten, and logical lanes 7 to 15 delivered other words
  than logical lane 0. Slip and framing pass with the two dies' indices apart,
  because every lane sends the same PRBS7 and framing word.

These failures came up while the repair was brought up:

- reference_lost did not finish its training within the bench's word limit.
  The first limit taken from the sequencer's time-outs allowed one clock Vref
  search and two deskew sweeps a lane, about 1.70 million words, while this
  case's training with its second clock Vref search took 1,699,333 words (a
  hand run with a word counter in a copy of the bench). The limit now allows
  every lane three deskew sweeps and a clock Vref search (see Bench), so that it
  can't fall below a training that the sequencer allows.
- noisy_reference missed in its second alignment: the marginal lane, dropped as
  reference and repaired, was aligned again as a lane that had failed only its
  alignment. It passed, the index went back to 16, failed in the host's next
  alignment and went to 0 again, and after two rounds the request was still set
  and logical lane 1 delivered no word sequence. An alignment now leaves the
  repaired lane on the spare, and only a training takes it back.
- word_boundary missed at the ss corner file (slips not on both sides of the
  reference): its mixed phases added 5 x 17 to keep the latency positive, which
  is no longer a multiple of 16, so the reference sat at 13 bits instead of 8
  and the others could fall on one side. It now adds 16 x 17.
- A reading of the hand-over found that during an alignment the lowest other
  trained lane could take the reference before its own realignment, with the
  slip of the last pass. Candidates now leave out the lanes still to be
  aligned in that pass. No case forces a hand-over during an alignment, and
  noisy_reference only aligns once more with the marginal lane.
- The first identity check overran its budget at once. The step timer restarts
  one cycle after the step changes, because it compares the step with its value
  a cycle earlier, while the new step's limit applies at once. The timer still
  held the framing count, which was above the identity check's budget.
  ``S_REPAIR`` now restarts the timer before the step changes.

Logic flow
----------

``make flow`` (and the ``flow`` bench of ``signoff/electrolane.toml``, the same script)
takes ``el_tx_top`` and ``el_rx_top`` through the kit's stock OpenROAD-flow-scripts flow
for ihp-sg13g2, one design each, with ``flow/el_tx_top`` and ``flow/el_rx_top`` holding
their ``config.mk`` and SDC and ``flow/common.mk`` the shared settings. The two tops sit on
different dies and share no clock, so a wrapper would only have mixed their ports and
trees. Yosys reads whatever ``rtl/*.sv`` holds through ``read_slang``, the package first.
``python/electrolane/flowbench.py`` runs each top through routing and filling, then times the
filled layout in an OpenROAD session of its own. That session extracts the layout with
OpenRCX, loads the slow and fast Liberty corners with a 5% derate, early and late, and
writes the reports that the script reads. The kit ships one set of extraction rules, so
both corners take the nominal parasitics. The session also fails the run when any net
that drives a load lacks parasitics. Its ``check_setup`` report lists only the ports that
carry a bound in place of a port delay (``rst_n``, ``clock_dead`` and the analog codes).

The same session checks the power grid, which the stock final report did through
``analyze_power_grid`` before the flow stopped short of it. It runs ``check_power_grid`` on
every supply net of each filled layout, ``VDD`` and ``VSS`` as the platform's
``PWR_NETS_VOLTAGES`` and ``GND_NETS_VOLTAGES`` name them. The script fails the bench, naming
the top and the net, when a check lists an unconnected shape or instance, when the checked
nets differ from the platform's, and when a check's messages are missing or cannot be read.
We ran the flow bench by hand on 6c312c6 and on the commit before it (3042017) on
2026-12-24, held to three cores with ``taskset`` beside other runs. The two runs gave
bit-identical filled layouts, so both routed with no violation and gave the same worst
slacks (setup 0.060 and 1.137 ns, hold 0.165 and 0.023 ns at slow and fast), and with the
check both tops passed on both nets. On that layout the RX's timing session took 52.5 and
55.6 CPU seconds without the check and 75.3 and 72.1 with it, and the TX's check alone takes
under one. The check thus adds about 20 CPU seconds to a bench of about 2,280, which the
spread between runs hides (the run with the check took 21.7 CPU seconds less).

==========================  ==================  ==================
figure                      3042017, 03:18 UTC  6c312c6, 03:41 UTC
==========================  ==================  ==================
bench, CPU (s)              2,291.6             2,269.9
bench, wall (min)           20.0                18.7
unconnected grid shapes     not checked         0
==========================  ==================  ==================

The constraints are as follows.

- ``clk_byte`` (4 ns) and ``clk_word`` (8 ns) on each top. The 125 MHz is the divider
  stage after the 250 MHz, so it carries 0.2 ns of source latency and 0.15 ns of
  uncertainty on the crossings between the two.
- Each of the 17 RX lane clocks (16 data lanes and the spare) is a 4 ns clock of its own.
  Its only path into ``clk_byte`` is an elastic buffer entry read through the read
  pointer's multiplexer four entries after it was written, so the crossing is bounded to
  one period of data path, clock latency left out, with no hold check.
- ``clk_ref`` is timed at 2 ns, the fastest reference allowed. Its crossings with
  ``clk_word`` (beat, guard and restore synchronisers) are bounded to 2 ns with no hold
  check, and so is ``rst_n`` into the reset synchronisers.
- Each RX lane's elastic buffer is also held while the forwarded clock is lost, through
  ``clock_dead``, a ``clk_ref`` register, into the reset synchronisers of its lane clock
  and of ``clk_byte``. That release is bounded to 2 ns from the register, clock latency
  left out, with no hold check. As with ``rst_n``, the bound keeps the releases within
  half a byte period of each other.
- The serializer latches need ``tx_byte`` settled within 1.7 ns of the 250 MHz edge at the
  port and still for 0.1 ns after it. ``rx_byte`` arrives from the demultiplexers 1.92 ns
  before the lane clock edge and holds 2.0 ns after it, less 0.1 ns each for wiring.
- Ports to the core count from the mean clock arrival at the registers once the tree is
  built (the SDC is read again after clock tree synthesis). Deskew and Vref codes are
  bounded to 8 ns from their registers, the ``clock_vref`` multiplexer included.

The flow bench's run of the 17-lane logic on 2026-12-22, started at 21:31 UTC (``signoff
sim signoff/electrolane.toml flow``, held to three cores with ``taskset``), routed both tops
with no violation in 31.4 minutes wall and 69.7 CPU minutes, measured with
``/usr/bin/time``. Slack and power come from the extracted layout with the 5% derate.

==================================  ==============  ==============
figure                              ``el_tx_top``   ``el_rx_top``
==================================  ==============  ==============
die (um)                            318 x 318       951 x 951
cells, fill left out                2,454           29,634
cell area (um2)                     47,985          573,153
power at slow, 1.08 V, 125 C (mW)   7.3             132
power at fast, 1.32 V, -40 C (mW)   11.4            209
worst setup slack, slow (ns)        0.475           0.003
worst setup slack, fast (ns)        1.144           1.224
worst hold slack, slow (ns)         0.203           0.199
worst hold slack, fast (ns)         0.053           0.020
wall time (min)                     3.7             31.2
==================================  ==============  ==============

The 16-lane logic had given 3,121 TX cells and 25,126 RX cells in the run before. The TX
shrank by a fifth since its lanes now share one PRBS7 generator, and the RX grew by 18%
with the spare lane, the word shift and the repair logic. The RX's setup slack at slow
fell from 0.025 to 0.003 ns and its hold slack at fast rose from 0.012 to 0.020 ns, both
on the crossing from ``clk_byte`` into ``clk_word``. The RX flow steps took 65.3 CPU
minutes, 47.8 of them in detailed routing, and the TX's 3.0.

With 0.003 ns left on that crossing we registered the newest history bits in ``clk_word``
ahead of the PRBS7 checkers, so that the crossing ends at plain flops. The flow bench's next
run on 2026-12-22, started at 22:09 UTC (``signoff sim signoff/electrolane.toml flow``, beside
other runs), gave the RX 0.066 ns of setup slack at slow, 1.227 ns at fast, and 0.175 and
0.021 ns of hold slack at slow and fast, with 30,260 cells (593,015 um2) and 130 and 205 mW,
while the TX figures stayed as in the table. It took 22.9 minutes wall for the RX, and the
whole bench 52.7 CPU minutes. That run's logic lacked the last change to training (the
repaired lane kept out of an alignment, a few gates), which the CI run's flow includes. We did
not read out its worst paths, so the list below is the run before the register.

In the CI run of 1d15917, on the final logic, the RX gave 0.020 ns of setup slack at slow and
0.024 ns of hold slack at fast (29,197 cells, 27.1 minutes). Its worst setup path at slow is now
inside ``clk_word``, from the sequencer's ``lane`` register to ``seq_address[5]`` through about
twenty gates of the repair and hand-over logic (lane counts and reference candidates), and its
worst hold path at fast is ``history[19]`` into ``word[10]`` of lane 13, the 8:16 step's
crossing. Registering the reference candidates and the repair decision a cycle ahead of their
use would take the first off the sequencer's address path. It is not done.

Power is OpenSTA's figure with its default switching activity (no activity file) and the
clocks at their SDC rates, ``clk_ref`` at 500 MHz. Registers and the clock tree take about
two thirds of the RX's power and nearly all of the TX's.
The worst paths of that run are these.

- TX setup at both corners: ``tx_byte[64]`` from its register in lane 8 to the port,
  against the 1.7 ns that the serializer leaves.
- TX hold at both corners: ``data[247]`` into the word register of lane 16, the spare, a
  core-side input padded by hold buffers.
- RX setup at slow: ``history[49]`` of lane 10 into ``checker1.errors[2]``, a 4 ns
  crossing from ``clk_byte`` into ``clk_word`` through the PRBS7 checker's error count.
  At fast the worst is the bounded release from ``clock_dead`` into lane 8's lane clock
  synchroniser. An OpenSTA session of our own on the same routed layout and extraction,
  with the same libraries and derate, gave that release 0.308 ns of slack at slow.
- RX hold at slow: ``history[30]`` into ``history[22]`` of lane 0, within ``clk_byte``, and
  at fast ``history[53]`` of lane 1 into ``checker1.errors[3]``, the same crossing into
  ``clk_word`` as the setup path.

The same run checked neither the GDS (no KLayout stream or DRC, and the flow's ``make lvs``
fails as installed) nor the layout against signoff's own timing, since the logic has no
block configuration.

Failures met on the way, with their causes and fixes:

- The first TX run stopped in clock tree synthesis with RSZ-0060 (buffer limit) after 587
  hold buffers. The core-side inputs had a zero minimum delay counted from the clock port,
  so each needed the whole tree latency as padding. They now count from the mean clock
  arrival at the registers after the tree is built, and the stage inserts 176.
- The 125 MHz source latency was first an early and late range of 0.1 to 0.3 ns. Paths
  within ``clk_word`` then saw the 0.2 ns spread of a latency that both of their edges
  share, and the TX's tree stage inserted 269 hold buffers. The latency is now 0.2 ns with
  the spread as uncertainty on the crossings alone.
- The first RX run spent 17.5 CPU minutes in the global router's pin access (three access
  points a pin, 13,147 groups) and about 14 CPU minutes in each detailed-routing pass, and
  was stopped. Pin access now asks for one access point a pin, in both routers, which cut
  it on the TX from 101 to 21 CPU seconds, and the TX's router still reached 0 violations
  in its fourth pass. ABC's buffers, a third of the RX cells, are removed before
  placement, and placement is no longer timing driven.
- With the platform's own tracks the TX took 8 CPU minutes in pin access and kept 11
  violations after 27 passes. The tracks on the cells' grid (0.48 um across, 0.42 um up)
  stay.
- ABC's area script gave the RX 36,049 cells against 29,117 with the speed script, so the
  speed script stays.
- The first timing of the RX read the flow's own SPEF, and the reader found none of the
  lane clock trees' buffers (over 2,000 warnings, 288 drivers partly annotated). Clock tree
  synthesis names them after the clock net, so they carry bare brackets
  (``clkbuf_0_clk_lane[3]``), which the reader takes for bus bits. The timing session now
  renames them, extracts the layout itself and stops on any unannotated net. The worst
  slacks of that layout did not move.
- The RX router left violations between ``clk_lane`` pins on Metal3 at the die edge and
  ``VDD``, which took until its 26th pass to clear, and the antenna repair after it
  routed again (15 CPU minutes). Detailed routing took 97 of the RX's 125 CPU minutes, and
  the whole TX took 8. The platform's power grid causes it. Its Metal1 rails run on into
  the ring, which starts 1.26 um inside the die edge, and every rail drops a via stack from
  Metal1 to TopMetal1 under its ring, so the east and west edges carry a stack every 3.78
  um. Those edges hold 682 of the RX's 868 pins, on Metal3, and a pin on a track beside a
  stack's Metal3 pad has no straight way in. Stopping the rails at the core edge (the
  platform's grid given as ``PDN_TCL`` without ``-extend_to_core_ring`` on its Metal1
  followpins) clears it, but no layout routed that way has kept the RX's timing yet
  (below), so the grid stays as the platform draws it.
- In the first CI run with the flow bench (of 559dec4) the TX stopped at once with "no rule
  to make target 2_1_floorplan.sdc". The test target runs sign-off under ``make -j2``, and
  the flow's make inherited ``MAKEFLAGS`` with its job server and built the flow's stages
  in parallel, which its makefile does not allow. The script now drops ``MAKEFLAGS``,
  ``MFLAGS`` and ``MAKELEVEL`` before it calls the flow. With ``MAKEFLAGS=-j2`` set by hand
  the old script failed the same way, and the new one took the TX through its final timing.

We ran the flow bench three times with the rails stopped at the core edge
(``signoff sim signoff/electrolane.toml flow``, 2026-12-22, runs started at 15:09, 15:33 and
16:01 UTC, slack from the extracted layout with OpenRCX and the 5% derate). The CPU
minutes of the bench come from ``/usr/bin/time`` and cover both tops and their timing
sessions. Those of the RX flow add up the CPU times that the flow logs for each step.

==================================  =============  =============  =============
figure                              run 1          run 2          run 3
==================================  =============  =============  =============
hold margin of the flow's repair    0.05 ns        0.1 ns         0.08 ns
antenna ratio margin, global route  none           20%            none
RX passes, first detailed route     5              5              5
RX passes after the antenna repair  4              4              4
RX detailed routing (CPU min)       33.6           37.2           35.9
RX flow steps (CPU min)             46.5           51.6           50.3
TX flow steps (CPU min)             2.3            2.9            2.9
bench, wall (min)                   22.3           27.3           23.1
bench, CPU (min)                    50.3           56.2           54.8
RX setup slack, slow / fast (ns)    0.004/1.253    -0.155/1.254   -0.143/1.257
RX hold slack, slow / fast (ns)     0.198/-0.008   0.259/0.042    -0.098/-0.260
==================================  =============  =============  =============

All three routed both tops with no violation, and the TX met its slack in each. Every
miss sits on the RX's crossing from ``clk_byte`` into ``clk_word``, where the two trees are
built apart and 0.15 ns of inter-clock uncertainty applies.

- Run 1 missed hold at fast on the path that had held 0.012 ns, ``history[23]`` of lane 15
  into ``word[10]``. The repair after global routing had left no hold slack below 0.051 ns,
  so the detailed routes took at least 0.059 ns from that path.
- In run 2 the repair put a 0.64 ns delay cell on a ``history`` bit's fanout that also feeds
  the PRBS7 checker's error count, and setup at slow failed on that count.
- In run 3 the repair after global routing stopped after one buffer (RSZ-0064), with the
  checker's ``history`` capture 0.255 ns short, and hold failed at both corners.
- The antenna ratio margin of run 2 let global routing fix 18 nets with layer jumpers and
  leave none by its own count, yet detailed routing still found 6 and routed again. In run
  1 the 7 such nets were internal, one of them a checker count, and none was a pin's net.
  The margin is not kept.

The flow therefore stays as it was. The crossing itself has to be made robust (its trees
balanced, or the checker's capture of ``history`` taken from registers that no
setup-critical path shares) before the grid change can come back.

The flow costs well over the 40 CPU minutes that CI set aside for it. Its routing
cost follows the cell count, 30 to 35 CPU seconds a thousand cells in each full pass, and
the RX's 4,604 registers (a 64-bit history and an 8-entry buffer in each lane) set that
count. A flow that hardens one RX lane and places it 17 times would route about a
seventeenth of the lane logic, and it was not tried.

CI cost
-------

A whole CI run must end within 100 minutes on a machine of two cores, where CI stops at 120,
and the specification aims at 30 minutes on eight. The two-core wall time decides, since the
CPU time of a run on a loaded 8-core machine here moves by up to two or three times. The
earlier attempts below aimed at 200 CPU minutes and 60 minutes on 8 cores. The CI run of
559dec4 took 62 minutes and 408 CPU minutes with the flow bench stopping at its start, and
the run of 934cd0c, the first with the whole flow in it, failed after 5,230 s (87 minutes). The
part of that run's output that was kept ends with the lane configuration's spec check failing
and does not name the row. Three causes were checked by hand on clean clones of 934cd0c:

- The flow bench under ``signoff sim`` with ``MAKEFLAGS=-j2`` set, as the test target sets
  it, gave exactly the figures of its earlier runs (0.025 and 1.160 ns of setup slack, 0.191 and
  0.012 ns of hold slack, no violation), so the flow repeats itself on this machine.
- The TX top with an empty HOME and no TERM, as CI runs it, gave the same figures again.
- Two time-outs were close. In the run of 559dec4 the logic bench (16 CPU minutes on one
  thread) took 14 minutes wall against its 30, and the blocks bench, six workers a corner,
  took 30 minutes against its 45. The flow's three router threads ran beside both in the later
  run, and either could have passed its time-out there. The logic bench now has 60 minutes
  and the blocks bench 75. Which row failed in that run is not known.

The CPU time goes to the blocks bench's deskew sweeps (256 codes at 11 to 14 CPU s a code,
about 50 CPU minutes a corner), the lanes (about 40 CPU minutes a corner), the RX logic's
routing (97 CPU minutes) and the 27 sampler runs (about 4 CPU minutes each). The attempts
to cut it, with what each gave:

- The planted deskew bit 6 fault is judged by the model's phase margin on a deskew table
  rebuilt from bit weights at tt (6.3 CPU minutes a copy) instead of the whole blocks bench
  at three corners, and the deskew step check left the test target, since sign-off runs it
  on a clean copy for the bit 3 fault. Both are kept.
- The flow runs its two tops side by side, so the bench takes the RX's time alone (the TX
  took 3.5 to 4.7 minutes). Kept.
- With the Metal1 rails stopped at the core edge, the RX's detailed routing took about a
  third of its CPU time and the whole flow bench well under half, but none of the three
  layouts kept the RX's timing at the ``clk_byte`` to ``clk_word`` crossing (Logic flow).
  Not kept.
- The RX at 50% utilization and a placement density of 0.60, with 0.2 ns of setup margin and
  0.1 ns of hold margin in the flow's repair, routed in 52 CPU minutes against 73 and gave
  0.179 ns of setup slack at slow. Its hold slack fell to -0.180 ns at slow and -0.296 ns at
  fast, on the crossing from ``history`` (``clk_byte``) into the PRBS7 checkers'
  ``history`` (``clk_word``). In the larger die the ``clk_word`` tree reached its leaves 0.83
  ns after its port against 0.51 ns for ``clk_byte``, and with the 0.15 ns inter-clock
  uncertainty the repair could not add the padding without breaking setup on the same
  register outputs (RSZ-0064). Not kept, so the RX stays at 65% with its thin 0.012 ns of hold
  slack at fast. The crossing itself is the weak point: the two trees are built apart and
  nothing balances them.
- The sampler bench's coarse offset pass ramped 128 mV either side in 24 ns instead of 64
  (5.3 mV a decision), which saved 63 CPU s of 228 a sample at tt. At ss the drawn pair's
  decisions lag a fast ramp (its resolution at ss is 29 mV, on the pending list), so the coarse
  pass of ss sample 1 read offsets of 35 and 20 mV where the fine pass had read 9.2 and -3.0,
  and three of the nine ss samples (1, 4 and 5) then found no decision inside the fine pass's
  24 mV. The tt samples all passed, and the fine offsets of ss sample 3 and ff sample 8 moved
  by up to 2.9 mV, which shows that the fine pass depends on where the coarse pass leaves the
  Vref. Not kept.
- The deskew deck saving only the traced nodes took 41.5 CPU s for four codes against 44.9,
  too little to change the deck. Of a code's cost about 0.6 s is the operating point (each
  one ends in gmin stepping) and 1.2 s a simulated ns the transient. From these two figures
  about a third of the deck's time is left for the control loop and its stage-by-stage
  measures, which was not profiled further.
- The deskew deck now stops each code 50 ps after the ckob edge of the code before instead of
  1.2 ns after its cko edge, saves only the traced nodes, starts the clock at 0 instead of
  0.1 ns and finds each operating point by source stepping. A code whose outputs have not risen
  often enough by then runs again over the first code's window. Old and new decks ran side by
  side on chunks of the blocks bench (deskew_c<coarse>_<first>_32, schematic, 2026-12-22, with
  other runs loading the machine). All 256 codes at tt agree with the old deck within 0.01 ps
  in delay and 0.002 ps in spacing error, so the five deskew rows are unchanged (step 10.85,
  smallest step 3.64, range 973.80, coarse delay 340.15 and spacing error -2.651 ps). The ss
  and ff chunks agree within 0.01 ps. Kept, although it saves only a fifth to a quarter.

  ======================================  ================  ================
  chunk                                   old (CPU s/code)  new (CPU s/code)
  ======================================  ================  ================
  tt, coarse clear, codes 0 to 31         3.95              3.02
  tt, coarse set, codes 96 to 127         5.35              4.31
  ss, coarse set, codes 96 to 127         6.31              5.21
  ff, coarse set, codes 96 to 127         5.48              3.95
  ======================================  ================  ================

  Profiled at tt with ngspice's rusage, a code cost 0.2 CPU s of operating point (312 Newton
  iterations of gmin stepping against 114 to 190 of source stepping), 0.72 CPU s a simulated ns
  (almost every time point at the 10 ps largest step) and 0.2 s of control loop and measures,
  0.03 s with only the traced nodes saved. Every code but the first of a chunk already stopped
  1.2 ns after its cko edge, so the long first window was never the cost. A run can't end before
  the traced ckb edge has left the cell, which leaves in every code its own delay (1.3 to 2.6 ns
  at tt) and 1.7 ns of clock before it, the cycle that both outputs must close and the half
  period to the ckb edge. This is why the sweep cost does not halve.
- Stepping the code sources inside one transient would cost more than a run a code. In a step
  from code 0 to 127 at tt through the 1 kohm sources, the delays of the edges entering 1.3,
  2.3, 3.3, 4.3 and 5.3 ns after the change read 11.6, 2.8, 0.6, 0.13 and 0.02 ps short of
  the settled value, because the select lines are slow to settle. A code would need about 4 ns
  of settling besides its own delay, against 1.2 ns of clock and 0.2 s of operating point in
  a run of its own. Not built. The settled delay of code 127 there was 2274.66 ps against
  2276.35 ps from the second edge, since the clock pumps the select lines over several cycles.
- A 20 ps largest time step instead of 10 ps ran about 30% cheaper but moved code 0 by
  +12.8 ps and the tt range by -6.0 ps, and a 5 ps step moved them by -3.8 and +1.7 ps (codes 0
  and 127 alone, tt, 2026-12-22). The step stays at 10 ps.

The CI run of ec26266 (clean clone, empty HOME, 2026-12-22) took 44 minutes and 322 CPU
minutes. The lanes started first and ended after 23 to 27 minutes, at 3.5 to 4.2 CPU s a
simulated bit against 5.1 to 7.7 in the run of eeec088. The sampler runs ended 12 minutes in,
the blocks bench ran 28 to 30 minutes a corner from then (about 45 CPU minutes each, the
small-step aperture and the two clock-path supply runs included), and the logic bench (11.5
minutes) and the flow (29.3 minutes for the RX) started 12 minutes in and ended beside it. The
lane decks had changed only by two supply clamps and their trained codes, so the faster lanes
show a less loaded machine more than a cheaper tree, and the 322 CPU minutes would likely be
more on the machine of the earlier run. In that run the deskew sweep took 11 to 14 CPU s a
code, while the side-by-side runs above took 3.0 to 6.3 s, so a loaded machine here charges
a run two to three times the CPU time of a quiet one.

The CI run of 1d15917 (clean clone, empty HOME, 2026-12-22), the first with lane repair, took
40.5 minutes and 293.5 CPU minutes. The flow now costs about half of what it did: the RX top
routed in 27.1 minutes, after the checkers' input register took the counting logic off the
``clk_byte`` to ``clk_word`` crossing (Logic flow above), and the flow bench took 52.7 CPU
minutes in a hand run of the same logic against 136.5 before. The lanes ended 18 to 23
minutes in at 2.7 to 3.7 CPU s a simulated bit, the logic bench (26 cases on each of three
corner files) ended 28 minutes in, about 17 minutes of its own, and the blocks bench 34 to 37
minutes in, its training now of 17 lanes.

The clean clone of bb8195e, the first with the secondary protection, passed ``taskset -c 0,1
bash .ci/run`` with an empty HOME (2026-12-23) in 124.7 minutes and 245.6 CPU minutes. Its
profile (CPU s, longest run in s): flow 1,994 (1,268), blocks tt / ss / ff 1,877 / 1,893 /
1,709 (2,050 / 1,631 / 1,708), lanes tt / ss / ff 1,109 / 914 / 1,215 (1,477 / 1,320 /
1,219), logic 947 (987), the 27 sampler runs 1,750 (78 at the longest), the faults 250 s wall.

Profile
~~~~~~~

Every ngspice run of a command bench now writes its own CPU and wall time (from ``wait4``) into
``cpu.tsv`` of its folder, and the lane benches, the logic bench and the flow bench print their
whole CPU time as ``bench_cpu_s``. ``python3 python/electrolane/ciprofile.py build/signoff``
sums them by bench and corner and lists the flow's steps from its own logs. The decks that
signoff runs itself (the pair bench) and the fault runs print no CPU time, so only their wall
time is known.

The table is from a clean clone of f22ac61 (the tree before the cuts below, with the
profiling added) run by ``bash .ci/run`` with an empty HOME on 8 cores, 2026-12-23: 38.0
minutes wall and 271.6 CPU minutes (user 16,160 s, system 135 s). Its benches ran side by side
at a load of up to 24.

==================================  =====  ========  ================
bench and corner                    runs   CPU s     longest run (s)
==================================  =====  ========  ================
flow (both tops)                    1      3,151     1,518
blocks tt / ss / ff                 3      5,697     1,424 / 1,461 / 1,366
lane tt / ss / ff                   3      3,048     1,164 / 1,041 / 1,285
sampler, 9 runs a corner            27     2,456     144
logic (78 cases)                    1      907       999
pair tt / ss / ff                   3      not read  174 / 201 / 183
faults, clean and planted copies    6      not read  83 in all
unit tests                          1      not read  174
==================================  =====  ========  ================

The blocks bench at tt spent 891 CPU s on the deskew sweep (8 chunks of 32 codes), 563 on
the three clock-path runs, 339 on the small-step aperture deck, 95 on the offset deck and
about 20 on training and the margins. The flow's RX top spent 2,207 CPU s in detailed routing,
207 in global routing, 114 in CTS, about 190 in placement, 103 in the final report and 56 in
synthesis. The TX top took 158.

Cuts, 2026-12-23
~~~~~~~~~~~~~~~~

Each was run against the deck before it at the same corner on the same machine.

- The sampler bench stops each of its three passes once both samplers have repeated their
  flip, with the same ramps, time step and netlist. All 27 runs (tt, ss and ff, nominal and
  seeds 1 to 8) give the old figures and codes, within 0.008 mV. Side by side it took 64.7,
  58.5 and 57.1 CPU s at tt, ss and ff against 110.7, 106.3 and 96.2. A later ramp start, or a
  10 ps step in any pass, moved offsets by about 1 mV or changed Vref codes, because the
  16 ns settling of Vref and the fine pass's 1 mV decision grid carry the coarse pass's
  result through. Not kept.
- The small-step aperture deck bisects over a span placed at each slot's own sampling edge
  (60 ps before to 240 ps after it) with 9 bisection runs, and drops the two end runs. A slot
  never decided both ways over the bisections fails the run. At tt it took 316 CPU s against
  366, with aperture and decision instant 51.42 and 41.99 ps against 51.10 and 42.18. At ss
  the new deck gives 79.64 and 62.76 ps (80.18 and 62.57 in the profiled run), at ff 39.24
  and 28.96 ps (39.07 and 28.94). Three threshold runs instead of four moved the aperture by
  1.4 ps, and a 10 ps step by 1.1 ps. Neither was kept.
- The clock-path deck measures from 14 ns in a 20 ns run instead of from 18 ns in 24 ns and
  saves only what it measures. At tt the three runs took 477 CPU s against 561, and every
  sampling edge, followed delay and deskew_supply_ps moved by at most 0.8 ps at tt, ss and ff
  (deskew_supply_ps 418.41, 449.72 and 344.87 ps against 418.26, 449.80 and 344.54). The edges
  still move by about 0.7 ps between 14 and 18 ns as the clock Vref settles, and they differ
  by about 1.3 ps between odd and even ns, so the start stays an even count of ns. A 12 ns
  start moved them by 1.3 to 1.6 ps. One run that steps the RX supply was tried on a small
  deck and does not serve: the clock Vref behind its 4.1 pF hold capacitor settles with a
  time constant of about 45 ns, so a 1 ps match would need about 200 ns. Starting the supply
  runs from the nominal run's operating point moved a followed delay by 1.2 ps at ss, because
  KLU then settles some latches in other states. A 20 ps largest step moved the edges by 9 ps.
- The flow derates Metal2 by 0.6 and Metal3 by 0.5 in global routing (Metal4 and Metal5 stay
  at 0.3), stops the Metal1 rails at the core edge, skips the stock metric reports, and times
  the filled layout in its own session in place of the stock final report, which made its own
  extraction, IR analysis and images. The RX's first detailed-routing pass now leaves 7,481
  violations against 14,180, and the router converges in 5 passes instead of 20. The bench took
  2,331 CPU s against 3,151 in the profile, with 0 violations, setup slack 0.060 and 1.137 ns
  and hold slack 0.165 and 0.023 ns at slow and fast (0.020, 1.144, 0.184 and 0.024 before).
  The clk_byte to clk_word crossing that broke timing with the same grid change before now ends
  at plain flops. Detailed routing still takes about 26 CPU minutes, of which the antenna
  repair's second routing of 4 nets takes about 6. Diodes with a 20% ratio margin in global
  routing did not remove that second routing. Not kept.
- The lane deck keeps only the vectors it writes. At tt the written data are identical and the
  run holds 0.2 GB instead of 1.5 GB, but its CPU time moved by only 1% (938 against 947 s).
  Its first ``.save`` card ran on to a ``+`` line, which the deck expansion test could not read,
  since that test drops the analysis cards and left the continuation line behind. The cards are
  now one line each, as in the clock-path deck.
- A looser ``reltol`` (2e-3 against the default 1e-3) in the lane deck's KLU run saved 20% of
  the first 30 ns at tt but only about 10% of the whole tt lane (848 against 947 CPU s, under
  different loads). It kept 0 errors in 264 bits and the pad eye within 0.6 mV, but moved both
  samplers' edges by 3.5 to 4.2 ps (204.6 against 201.1 ps after the data edge). Not kept.
- The blocks bench and the deskew check take no more workers than the cores they may run on.
  The time-outs of the blocks, logic and pair benches allow for about three times their CPU
  time, which two cores shared with the lanes and the flow can take.

Tried on the deskew sweep and the logic bench and not kept, with nothing changed:

- In the deskew deck the cell holds 346 of the 382 MOSFETs and device evaluation takes 12.9
  of 13.8 CPU s of a three-code transient, so the stand-ins around it cannot save much. A
  looser ``reltol`` or ``abstol`` saved 2 to 6% of the iterations but moved spacing errors by
  0.02 to 0.05 ps, Gear integration moved delays by 8.5 ps, and clock sources without
  breakpoints saved about 17% but moved delays by 0.4 ps. Fixed source stepping failed every
  operating point, and reusing the code before's operating point needs a nodeset that only a
  reread deck can take. A shorter first window a chunk would save 3 to 5%.
- In the logic bench half the time is the lane model (a fifth of it the normal draws) and 38%
  the Verilated RTL. The draws must follow the same generator stream for the cases' outputs
  to stay as they are. A packed bit history, ring buffers in the bench and -O3 gave identical
  output and no measurable gain (318 against 312 CPU s on the ff file), and were not kept.
  That work found that Verilator's make did not relink the bench after a change of the model
  library alone. The build now removes the old link first.

The clean clone of 38add62, with these cuts and the regenerated corner models, ran ``taskset
-c 0,1 bash .ci/run`` with an empty HOME (2026-12-23) and passed in 113.0 minutes and 223.5
CPU minutes. Its profile (CPU s, longest run in s): flow 1,780 (1,156), blocks tt / ss / ff
1,667 / 1,729 / 1,561 (1,554 / 1,789 / 1,611), lanes tt / ss / ff 1,157 / 936 / 1,049
(1,507 / 1,258 / 1,051), logic 888 (916), the 27 sampler runs 1,474 (64 at the longest), the
faults 98 s wall. The flow started 95 minutes in, last in sign-off's order, so its own wall
time is the run's tail. The 8-core wall time of this tree was not measured.

After that run, 2026-12-23
~~~~~~~~~~~~~~~~~~~~~~~~~~

The two-core run needs about 26 CPU minutes less to end within 100 minutes. Each item below
was run against the bench before it.

- The lane deck's operating point run goes straight to source stepping (``gminsteps=0``). At
  tt and ss both gmin steppings failed after most of the run's time and source stepping then
  found the point, so the point is the same: in hand runs on the folders of the two-core CI
  run of 38add62 (2026-12-23) the written nodes agree within 0.6 nV at tt and exactly at ss,
  at 13.5 CPU s against 129 at tt and 9.2 against 69 at ss. At ff dynamic gmin stepping had
  found a point in 29 CPU s, and source stepping (14 s) leaves some latches in other states.
  The ff lane run through ``signoff sim`` then moved the samplers' mean edges by +0.07 and
  -0.29 ps, the pad eye by +0.05 mV and from 0.95 to 0.96 UI, and the energy per bit by
  0.0001 pJ, with 0 errors in 264 bits as before. Run side by side from their own
  points on one machine, the old and new ff transients took 1,157 and 1,146 CPU s. Kept.
- The clock-path deck's operating point run by source stepping alone took 4 to 8 CPU s in
  place of 13 to 31 (190 CPU s over the nine runs of the three corners). In the five runs
  where both gmin steppings had failed, the figures stayed within 0.1 ps. In the four where
  dynamic gmin stepping had found a point (ss nominal, tt at 1.14 V, ss at 1.26 V and ff at
  1.14 V) the followed delays moved by up to 1.73 ps and a sampling edge by 0.6 ps, which
  would change every committed corner model for about 145 CPU s. Not kept.
- The lane's data and neighbour inputs from behavioural sources without breakpoints in
  place of PWL sources saved 7% of the first 50 ns at tt (312 against 335 CPU s) but moved
  the TX's ck4 edges by 1.5 ps and the samplers' resets by up to 2.2 ps. Not kept.
- The pair bench's three threshold passes stopping once both samplers had repeated their
  flip gave every figure unchanged at tt, ss and ff but shortened the simulated time by only
  3 to 4%, within the spread of the CPU times side by side (139 to 144 s at tt). The offset
  deck's coarse ramp stopping 4 mV past the flip saved about 9 CPU s a corner (77.7 against
  86.8 at ss) with the offsets unchanged. Stopping its fine ramps as well moved the ss offsets
  by 1.4 mV, because sampler 0 flipped, let go and flipped again 9 ns later. Neither is in the
  tree, as together they save well under a minute of the two-core run.
- The logic bench trained once and forked a child for each case that starts on a freshly
  trained bench. Only nominal, drift and repair_after_drift (with the four cases that follow
  nominal) start that way, since every other case sets a fault, a skew or a register before
  its first training. The output of all three corner files was identical byte for byte, for
  21 CPU s less a file (283.2 against 304.5 side by side). Not kept, for a process model
  that the bench does not otherwise need.
- Antenna repair in global routing with a 50% ratio margin, diodes only, still left 4
  antenna violations after detailed routing and a second routing, and added a pass to the
  first. The four nets (two outputs of lane_word and two nets of repair_design's fanout
  buffers) are estimated by global routing at a cumulative ratio of 27 to 144 against the
  limit of 200 and end at 201 to 205 once routed, as the detailed router moves their long
  runs from Metal4 to Metal3. A margin acts only on nets that already fail, so it cannot
  catch them. Not kept.

The clean clone of 302882a, with the lane's operating point by source stepping and nothing
else changed in the benches, ran ``taskset -c 0,1 bash .ci/run`` with an empty HOME
(2026-12-23) and passed in 120.9 minutes and 239.2 CPU minutes, past CI's 120 on two cores.
Its profile (CPU s, longest run in s): flow 2,158 (1,509), blocks tt / ss / ff 1,892 / 1,994 /
2,017 (1,795 / 2,044 / 2,145), lanes tt / ss / ff 918 / 783 / 1,013 (1,239 / 997 / 1,016),
logic 1,032 (1,048), the 27 sampler runs 1,461 (67 at the longest), the faults 110 s wall. The
lanes took 429 CPU s less than in the run of 38add62, but the unchanged blocks, logic and flow
benches took 14 to 29% more, and the RX's detailed routing 1,590 CPU s against 1,306 with the
same passes. This machine is a virtual one, and the CPU time
of the same work moved by more between the two runs than the cut saves. Every figure but the ff
lane's (above) was the same as in the run of 38add62.

The CPU time of the whole run and its wall time are in the README. The ``ci_time`` entry of
the pending list holds what is still missed.

Cuts by the sweep's structure, 2026-12-24
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean clone of 3042017 took 122.1 minutes and 240.6 CPU minutes on two pinned cores, and
the clean clone of bb8195e 124.7 minutes. The cuts above were local and saved less than the
spread between two runs of the same benches, so these cuts remove work that was done twice.

- The coarse select of the deskew cell sits behind an unloaded last stage, so coarse 1 is
  coarse 0 plus a constant. The blocks bench now sweeps coarse 0 in full (four runs of 32
  codes) and measures coarse 1 at codes 0, 1, 63, 64, 126 and 127 (three runs of two codes).
  The coarse-1 row is coarse 0 plus the offset measured at those codes, interpolated between
  them, and the bench fails when the six offsets spread by more than 2 ps. That bound lies
  above the full tables' own spread (0.73, 0.46 and 1.34 ps at tt, ss and ff, the scatter of
  the deck's 10 ps time step) and far below the smallest step of 3.4 ps and the step row of
  25 ps. The boundary from coarse 0 code 127 to coarse 1 code 0 joins two measured codes, and
  the bench prints it as ``deskew_coarse_boundary_ps``.
- The corner models were regenerated once with the new bench (``lanebench.py blocks
  --update`` at tt, ss and ff on c585697, 2026-12-24, schematic with the extracted pair).
  Against the models of the full sweep that they replace, coarse 0 is unchanged to the last
  digit and every other value of the models is the same, the trained codes included (fine
  codes 47, 58 and 61 at coarse 0). The derived coarse-1 row differs from the full sweep by
  at most:

  ======  ===================  =================  ===================================
  corner  six offsets' spread  full row's spread  derived row's worst error (code)
  ======  ===================  =================  ===================================
  tt      0.24 ps              0.73 ps            0.47 ps (coarse 1, code 84)
  ss      0.28 ps              0.46 ps            0.24 ps (coarse 1, code 46)
  ff      0.30 ps              1.34 ps            0.77 ps (coarse 1, code 120)
  ======  ===================  =================  ===================================

  The step and range rows read the same figures (10.75, 15.23 and 7.50 ps of step, 973.87,
  1,346.67 and 747.75 ps of range), since both take the worse coarse setting. The printed
  smallest step rose from 3.79 to 3.83 ps at tt, since it came from coarse 1's own row, and
  the spacing error now reads coarse 1 at its six codes (-2.547 ps at tt either way).
- Old and new blocks benches ran side by side at tt (2026-12-24, 3042017 against c585697, each
  pinned to two cores of the 8-core machine while other work loaded it to about 12). The four
  coarse-1 chunks took 516.6 CPU s and the three new runs 35.0 s, and the ss and ff benches gave
  the same 35 to 44 s. The new bench took 1,577 CPU s in all at tt.
- Both planted deskew slips now share one command, so signoff makes one clean copy for them.
  Side by side at tt (2026-12-24, quiet machine) the old step check took 78.2 CPU s and the old
  margin check 145.9 s, so the two clean copies and the two planted ones took about 448 s. The
  shared command took 70 to 71 CPU s on each of its three copies, 211 s in all, and the clean
  copy reads the same steps (within 0.01 ps at code 3, which now starts mid-run) and the same
  margin of 220.16 degrees. The planted bit 3 copy prints "deskew delay falls from code 7 to 8
  by 54.3 ps" with a margin of 215.47 degrees, the bit 6 copy "steps 498.8 ps from code 31 to
  32" and a margin of 0 degrees.
- The shared command first simulated the single-bit codes at coarse 1 as the old margin check
  did, 21 codes in 11 runs. It took 153 CPU s a copy, so its three copies cost more than the
  old four (about 459 against 448 s), because a run's first code simulates a 7 to 9 ns window
  and single-code runs pay it every time. The margin's coarse-1 row now follows coarse 0 plus
  the coarse delay at code 0, which brought the command to 14 codes in 6 runs.

Runs of 8e33abb, 2026-12-24
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the cuts above, those of the logic bench and sampler training and the shorter unit
tests below, a clean clone of 8e33abb with an empty HOME passed ``taskset -c 0,1 bash .ci/run``
in 112.2 minutes and 221.0 CPU minutes, and ``bash .ci/run`` on all eight cores in 31.0
minutes and 223.9 CPU minutes. Every row, corner, seed, compared bit and planted fault was
there, with the same figures as the corner models' runs above. Profile of the two-core run
(CPU s, longest run in s):

=====================  ================  ==================
bench                  CPU s             longest run (s)
=====================  ================  ==================
flow                   2,160             1,457
blocks tt / ss / ff    1,550 / 1,557 /   1,652 / 1,414 /
                       1,473             1,510
lanes tt / ss / ff     1,108 / 890 /     1,453 / 1,237 /
                       1,273             1,276
sampler, 27 runs       1,566             69
logic, 48 cases        605               664
faults                 not read          75 wall
=====================  ================  ==================

Against the clone of 3042017 (122.1 minutes, 240.6 CPU minutes) the run saved 9.9 minutes and
19.6 CPU minutes, about half of the 40 CPU minutes that the side-by-side runs promised. The
blocks bench took about 300 CPU s a corner less than in the run of bb8195e, not the 480 s of
the coarse-1 runs, and the flow 166 s more. On eight cores signoff started the flow and the
logic bench only after the 27 sampler runs, eight minutes in, and the blocks benches ended last,
their sweeps at a niceness of 10. Both aims are missed, and ``ci_time`` stays on the pending
list. The largest items left are the lanes (55 CPU minutes, about 29% of a lane's device load
in its three static Vref multiplexers), the blocks' three clock-path runs a corner (about 27),
the coarse-0 sweeps (about 25), the small-step aperture deck (about 17) and the flow's RX
detailed routing (26). The blocks bench taking its offsets from the threshold deck's passes, as
the design review asks (C1), would also drop the offset deck, about 6 CPU minutes.

Planned benches, priced
~~~~~~~~~~~~~~~~~~~~~~~

Every bench below runs at three corners once built, so it is priced before it is added. The
prices are estimates from the costs of today's decks, not runs of the new benches.

===================================  =============================================  ============
bench                                estimate from                                   CPU minutes
===================================  =============================================  ============
regulator PSRR and loop, AC runs     an operating point (13 to 31 CPU s in the       2
                                     clock-path deck) and about 100 frequency
                                     points on a deck of the regulator, spine and
                                     one deskew cell, twice a corner
regulator load step, one transient   about 100 ns with every clock starting, at      5 to 8
a corner                             the deskew deck's 0.72 CPU s a simulated ns,
                                     the 16 other cells as one instance at m=16
crossed corners of the redrawn pair  the pair bench, about 3 CPU minutes a corner    12
                                     (174 to 201 s wall in the profile), at the
                                     four crossings
power-grid check in the flow         measured, about 18 CPU s on the RX top and      0.3
                                     under 1 s on the TX top
===================================  =============================================  ============

Together they add about 20 CPU minutes, about 10 minutes of a two-core run. The regulator's
start-up can share the load-step transient (the supply ramps before the clocks start). If the
16 other deskew cells must stay transistors in the load step, the transient costs about 17
times the cell's own, about 20 CPU minutes a corner, which no two-core run can carry, so that
bench would run as a make target outside CI with its results recorded.

Unit tests, 2026-12-24
~~~~~~~~~~~~~~~~~~~~~~

The unit tests run beside sign-off in the test target. Half of their time went to eight tests
that drive the offset deck and the pair bench with the behavioural stand-in of the sampler
pair. The offset tests now set the deck's span and fine span, and the coarse rate for the wide
offsets, to what the stand-in's offsets need, at the deck's own time step. The resolution tests
run the pair bench up to the end of its resolution search, as they read nothing after it. Each
test keeps its figures and tolerances, and copies of the decks with a planted change (the sign
of the offset or of its half step, the bisection's bounds swapped) still fail them.

New tests cover the early stop of the offset deck's coarse ramp and of the threshold deck's
passes. The stand-in can also decide 1 over a band below its offset, so a rising din flips a
sampler, lets it go and flips it again. At the offset deck's hold of four checks, a flip held
for two checks and let go is followed to the later flip for either sampler, and the coarse ramp
runs to its end while one sampler holds and the other never flips. The threshold deck's control
block runs the same cases on sources. Its passes stopped after two held checks, so a flip held
for two checks there ended the pass at the first flip while the other sampler held. The relapse
seen at ss spanned about 1.4 mV of din, which the sampler bench's fine and threshold passes (1
and 0.75 mV/ns) cross in about 1.4 and 1.9 ns, one or two checks. The threshold deck now holds
for four checks, as the offset deck does, and the test runs at the deck's own hold. The sampler
bench with the longer hold gave the same offsets, codes and threshold errors to the last digit
at tt and ss (nominal, 2026-12-24), for 1 to 3 CPU s more a run. Copies of both decks with
``or`` in place of ``and`` in the stop, a held count not cleared when its sampler lets go, one
sampler's count tested twice, or a hold of two each fail at least one of the new tests.

We ran ``taskset -c 0,1 python3 -m pytest -q tests/unit`` on the tree before and after in turn,
on one build, while other benches loaded the machine (a load of 7 to 18 on its 8 cores).

==========  ======  =====  ========  =======  ===================================
run (UTC)   tree    tests  wall (s)  CPU (s)  offset and resolution tests (s)
==========  ======  =====  ========  =======  ===================================
03:39       before  562    189.4     200.0    103.7
03:45       before  562    188.3     196.7    99.4
03:56       before  562    228.2     217.2    114.6
03:53       after   569    168.6     166.2    52.0, and 11.8 for the new ones
04:00       after   569    176.9     167.9    56.2, and 11.1 for the new ones
==========  ======  =====  ========  =======  ===================================

The suite's CPU time fell by about 37 s, 18%, with the new tests in it. What is left is mostly
the deck listings of the brace check (about 24 CPU s), the logic bench's three cases (about
22 s) and the IBIS benches at tt (about 6 s), which the build runs as well.

Logic bench and sampler training, 2026-12-24
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Neither cut drops a row, corner, seed or case check. Each was run side by side with the tree
before it on this machine, one thread a run, first on 3042017 beside other work (a load of 2
to 14) and again on 576e4c9, with the regenerated corner models, at a load of about 1 to 3.

The sampler bench trained all 17 lanes and ran the monitor, the elastic-buffer sweep and the
data check only to read lane 0's two Vref codes. The logic bench now stops once lane 0's Vref
search has ended (``--stop-after-vref 0``, Training logic and its bench, Figures), and the
sampler bench fails when lane 0 found no window or either search failed, where before it
failed when lane 0 ended untrained. We ran the sampler bench at tt, ss and ff, nominal and
seeds 1 to 8, and then both the whole training and the stop on each of the 27 model files it
wrote. Lane 0's codes were the same on all 27, and lane 0 trained in every whole training.
Both trees wrote the same 27 files byte for byte.

======  ======================================  ============================
corner  whole training, loaded / quiet (CPU s)  stop, loaded / quiet (CPU s)
======  ======================================  ============================
tt      13.1 / 10.2                             0.39 / 0.40
ss      11.4 / 10.4                             0.38 / 0.31
ff      12.1 / 10.1                             0.34 / 0.32
======  ======================================  ============================

Over the 27 files the whole training took 10.8 to 15.3 CPU s and the stop 0.33 to 0.49 under
load. The whole tt sampler bench, run three times side by side on each tree, took 71.6, 59.8
and 65.2 CPU s before and 62.4, 52.2 and 53.7 after on 3042017, and 63.9, 63.7 and 71.5 before
and 57.5, 49.4 and 60.4 after on 576e4c9, with the same codes and threshold error (0.544 mV)
in every run. Over CI's 27 sampler runs the cut is about 5 CPU minutes.

The logic bench ran its 26 cases on each of its three pairs of corner files, on both sets of
corner models. Every case printed the same line on all three (each passed), so the choice
rests on reading the checks. The 15 cases whose checks no corner figure can change now run on
the first pair (RX tt, TX ss) alone, and the other 11 on all three. Training logic and its
bench (Cases on one corner file) gives the list and a reason for each. The split run printed,
for every case it ran, exactly the line of the run with all cases on that file, and the same
``lanes_trained``, ``lane_skew_ui`` and clock Vref figures.

=======  ======================  ======================  ======================
tree     cases before / after    bench_cpu_s before      bench_cpu_s after
=======  ======================  ======================  ======================
3042017  78 / 48                 1,012.0                 623.4
576e4c9  78 / 48                 1,000.1                 610.2
=======  ======================  ======================  ======================

Every run ended with no failure and ``repair_lanes_delivered`` 16. Timed case by case on
576e4c9's corner models, the one-file cases took 189 to 224 CPU s a file and the others 132
to 162.

Spare lane, analog side
-----------------------

The spare (lane 16) is a copy of a data lane with its own wire at the edge of the group,
beside lane 15. Its analog side adds the following.

- ``channel.py`` also writes ``channel_edge.spice``, the spare's line coupled to lane 15
  alone. Every line keeps the same self capacitance, so the spare has C (1 - kC) to ground
  where a middle line has C (1 - 2 kC). At 1 GHz the spare loses 3.86 dB against 4.00 dB for
  a middle line, and its FEXT from lane 15 is -23.8 dB against -24.0 dB from one neighbour of
  a middle line. Its crosstalk is therefore about 6 dB below that of a middle line with both
  neighbours in odd mode. A hand AC run of the written ladder in ngspice (2026-12-22) gives
  the same two figures. No bench uses the edge line yet.
- The RX spine drives 17 deskew cells. ``rx_clkdist`` gets 60 um more line past lane 15
  (84 fF in place of 75 fF on that side of each phase), ``benches/clkdist.sp`` and
  ``benches/deskew.sp`` load the spine with 16 input equivalents, and ``spine_load`` grows by
  a sixteenth in the lane and clock path decks (145 to 155 fF and 150 to 160 fF).
- The TX clocks serve 16 data lanes, the spare and the clock lane, so ``tx_clock_load``
  counts one more last stage and one more serializer in every deck that uses it.
- The Vref tap bus runs one lane pitch further, 159 fF a tap in place of 150 fF.
- The spine driver and the TX clock buffer keep the sizes they were given before the spare.

In mission mode the spare's TX holds a static 0, so its serializer and driver draw only
leakage, which we leave out. The clock gates of its serializer and last stage, and its deskew
input on the spine, sit in the shared load of the lane bench. Its receiver keeps running with
both samplers deciding 0. We do not simulate that receiver. The victim's receiver now draws
from a source of its own, and ``lanebench.spare_receiver_energy`` fits the energy of each 4 ns
word window against the bit changes of the word read at its end, the word before and the two
after. The fit's constant, the receiver's cost with no bit change, stands for the spare's
receiver, and a sixteenth of it goes into the energy per bit. The data part is small at tt
(0.05 of 2.22 pJ a bit), and fits over other sets of words give 2.16 to 2.23 pJ a bit, which
moves the energy per bit by at most 0.004 pJ. The lane deck gains no device for this.

The figures below are at tt, from the schematic with the extracted sampler pair. The "after"
column comes from ``signoff sim signoff/electrolane.toml blocks --corner tt`` and ``signoff sim
signoff/electrolane.toml lane --corner tt`` at 65de16b on 2026-12-22, and from hand runs of
``benches/clkdist.sp`` and ``benches/tx_clkbuf.sp`` (``python3 python/electrolane/kit.py``) and
of ``lanebench.clock_supply`` at code 112 on the same day. The "before" column takes the same
hand runs on 5b04859, the committed tt model for the clock delay, the table of "Small-step
aperture and clock supply sensitivity" above for code 112, and the CI run of ec26266 for the
block rows and the energy.

==================================================  ==============  ==============
figure (tt)                                         before          after
==================================================  ==============  ==============
spine delay, ``clkdist.sp`` (ps)                    189.1           190.5
spine duty error, ``clkdist.sp`` (ps)               0.77            0.93
spine rise 20-80%, ``clkdist.sp`` (ps)              43.2            45.0
TX ck and ckb duty error, ``tx_clkbuf.sp`` (ps)     0.31, 2.56      0.47, 3.29
``clock_delay_ps``, code 0 (ps)                     892.7           895.3
clock pad to sampler 0 reset, code 112, 1.14 V      2941.6          2944.1
clock pad to sampler 0 reset, code 112, 1.26 V      2504.5          2506.9
``deskew_supply_ps`` at code 112 (ps)               488.9           489.1
``deskew_supply_ps`` at the trained code (ps)       488.9 (112)     418.3 (46)
deskew step and range (ps)                          10.9, 974       10.8, 974
phase margin (deg)                                  229             229
victim receiver (pJ/bit)                            not split       2.22
spare receiver, fitted (pJ/bit)                     none            2.17
energy per bit (pJ/bit)                             6.33            6.47
lane run (CPU s a simulated bit)                    3.5 to 4.2 (*)  3.64
==================================================  ==============  ==============

(*) all three corners of that run. The fit's standard error on the spare receiver is
0.015 pJ a bit. The lane bench now prints it as ``spare_rx_error_pj_per_bit``. The run at
65de16b did not, so we computed it from that run's waveforms, where the same fit gives the
same 2.17 pJ a bit.

The spare adds 1.4 ps to the spine and 2.6 ps to the clock delay at tt. The blocks bench's
code for the supply runs moved from 112 to 46, half a clock period of deskew less, because
``choose_deskew`` takes the code nearest the bit centre modulo half a period and the longer
clock delay tipped it to the lower of the two candidates. The smaller ``deskew_supply_ps``
comes from that code alone. At code 112 the spare's load changes it by 0.2 ps. The energy
per bit grows by 0.14 pJ, nearly all of it the spare's receiver. The committed corner models
are not regenerated here, so the blocks bench reports 174 values that differ from the tt
model, and ``make model-check`` fails until they are.

Forwarded clock on the coupled line
-----------------------------------

The lane bench, the clock-path deck and the pad-level deck ran the forwarded clock on a line
between two grounded shields (``channel_clock``). The package channel that the lane must work
over has no shields, so the clock now runs on the victim line of a second ``channel_data``.
Its two neighbours are data lanes, each a last stage and driver with its pad, sending the
victim's own PRBS7 (in training one generator feeds every lane), and each is loaded at the
far end by ``pad_esd``, ``rx_term``, 15 fF of wire and ``esd_secondary``. The shielded ladder
and its conductor scale are gone from ``channel.py``.

With that bench the lane (``lanebench.py lane``, 2026-12-24, schematic with the extracted
pair, the codes trained on the committed models of 8e33abb) made 11 errors in 272 bits at ss
and none at tt (264 bits) and ff (272 bits). Every error was a 0 read as 1 after a 1.

- The neighbours' edges leave the same last stages on the same ck as the clock's, so their
  far-end crosstalk reaches the clock pad with its edges. It moves the pad's crossings of the
  clock Vref in three steps about 27 ps apart (neighbours rising, holding or falling), 57 ps
  peak to peak on the rising crossings and 69 ps on the falling ones. The clock amplifier adds
  15 to 25 ps to that: in a clock-path deck with the coupled line and switching neighbours
  (ss, clock Vref code 61, 80 ns) the amplifier's ``ck`` edges spread over 72 ps (rising)
  and 82 ps (falling), and the lane clocks' low phases over 466 to 556 ps.
- A 136-bit run at ss with the sampler's inner nodes saved found 5 errors. At every sampling
  edge the pad stood at least 140 mV from its Vref, the SR latch of each StrongARM held the
  right decision after all 133 sampling edges, and the two latch outputs were equal to within
  0.5 mV at each sampling edge after resets of 291 to 389 ps. The reset and the comparator
  were therefore not the cause, and the retimed outputs ``even`` and ``odd`` were right as well.
- Each error came from the first 1:2 demultiplexer. The failing bits had moved 153 to 167 ps
  before the ck2 edge that took them, the ones that moved 184 ps or more before it were taken
  correctly, so its C2MOS latch needs about 180 ps of setup for a falling input at ss. The
  demultiplexer bench with a clean clock gave that stage 322, 224 and 379 ps of setup at tt,
  ss and ff (hold 641, 714 and 590 ps). The timing table of the RX back-end notes still gave
  the schematic pair's 546 to 559 ps, because the drawn pair's retiming (its phase inverters
  and latches into the drawn wiring) moves its outputs later while ck2 follows ck by the
  divider's delay alone. The clock's crosstalk took the last 70 ps.

We delayed ck2 and ck2b in ``rx_clkdiv`` by a chain of inverters in front of each driver,
since a gate chain follows the corners as the sampler's retiming does. The candidates ran in
the demultiplexer bench (``rxbench.py rx_demux``, 2026-12-24, extracted pair), first stage
setup / hold in ps:

=====================================  ===========  ===========  ===========
ck2 delay (PMOS widths, NMOS half)     tt           ss           ff
=====================================  ===========  ===========  ===========
none                                   322 / 641    224 / 714    379 / 590
1, 1 um                                398 / 568    337 / 608    432 / 541
1, 0.6 um                              427 / 539    383 / 567    451 / 520
1, 0.6, 1, 0.6 um                      509 / 457    504 / 447    508 / 464
1, 1, 1, 0.6 um (kept)                 501 / 465    490 / 459    503 / 468
=====================================  ===========  ===========  ===========

The kept chain centres the stage within 36 ps at every corner. The second stage and the
outputs move with ck2 and keep their margins. In the same 136-bit run at ss the lane then made
no error, and the first stage's least setup and hold were 420 and 413 ps. The lane with the
chain made no error at ss (272 bits), tt (264) or ff (272) on the models of 8e33abb.

The blocks bench's clock-path deck runs the clock on the coupled line with its neighbours held
still, so that the followed edge carries no crosstalk, the middle of the three steps. The pad
levels of the clock line are those of a data line, so the pad-level deck no longer runs a clock
line and the clock's Vref code comes from the data pad's mid level. The corner models rebuilt
with it (``lanebench.py blocks --corner X --update``, 2026-12-24) moved as follows, the figures
in brackets being the models before.

=================================  ==================  ==================  ==================
figure                             tt                  ss                  ff
=================================  ==================  ==================  ==================
clock delay (ps)                   895.7 (901.2)       654.0 (659.4)       409.0 (410.7)
CK to CKB spacing (ps)             501.4 (498.4)       496.4 (494.9)       489.5 (492.2)
deskew supply change (ps)          419.1 (492.7)       509.4 (450.2)       344.3 (342.3)
phase margin (deg)                 220.6 (220.6)       211.5 (203.9)       225.3 (225.7)
=================================  ==================  ==================  ==================

The supply runs' deskew code moved from 111 to 46 at tt and from 9 to 57 at ss, because the
bench picks it by the clock delay from two near-equal candidates half a clock period apart
(pending ``supply_pair_code``), and the deskew supply change follows the code. The model keeps
the 8 ps rms random jitter of its estimate and does not carry the clock's crosstalk steps, which
only the transistor lane shows.

We did not change the clock amplifier or the samplers' reset. The amplifier's share of the
spread is a quarter of the pad's own, and no receiver can take the pad's share out, since the
crosstalk moves the crossing itself.

The coupled clock line costs no CPU time that we could measure. The old and new clock-path
decks, side by side at tt on an idle machine (``lanebench.clock_path`` at clock Vref code 62),
took 171.9 and 168.6 CPU s, and the sampling edge moved by -5.4 ps. In the clean-clone CI run
of 6867746 on eight cores (32.1 minutes, 232.1 CPU minutes) the lanes took 1,049, 891 and
1,284 CPU s at tt, ss and ff, against 1,108, 890 and 1,273 s in the two-core run of 8e33abb.
The blocks bench took 1,680, 1,777 and 1,656 CPU s against 1,550, 1,557 and 1,473 s there,
which we put down to its six workers sharing a loaded machine, since its clock-path deck did
not grow.
