Training logic and its bench
============================

The logic is SystemVerilog in ``rtl/``, one module a file. The TX side feeds the
latch-mux tree with 8-bit words at 250 MHz. The RX side takes each lane's 8-bit
words from its demultiplexers, brings them into the shared RX clock, builds
16-bit words with a bit slip, and trains every lane against PRBS7. Both sides
read with Yosys ``read_slang`` and synthesise (``make rtl-check``).

TX logic
--------

``el_tx_top`` holds one ``el_tx_lane`` for each of the 16 lanes and a small
register block (``el_tx_regs``). Each lane registers a 16-bit word at 125 MHz,
chosen by the pattern register from the user's data, its own PRBS7 generator
(x^7 + x^6 + 1, 16 bits a clock) or the framing word ``0xf4c2``, whose 16
rotations all differ. The 16:8 step sends the low byte on the first 250 MHz
edge that sees a new word and the high byte on the next, so bit 0 of the word
is first on the wire. Every lane's generator leaves reset in the same state,
so all lanes send the same sequence in step, which the bit slip relies on.

=======  ==========  ==========================================================
address  access      contents
=======  ==========  ==========================================================
0x00     read/write  pattern: 0 data, 1 PRBS7, 2 framing word (3 is refused)
0x01     read/write  bit 0 set when a write was refused (sticky). Writing 1 clears
                     it, and any other value is refused
=======  ==========  ==========================================================

RX lane
-------

``el_rx_lane`` contains the following:

- an 8-entry elastic buffer (``el_elastic_buffer``) written by the lane's own
  deskewed 250 MHz clock and read by the shared RX 250 MHz clock. Both clocks
  come from the forwarded clock, so there is no full or empty gating. The write
  pointer leaves reset at 4 and the read pointer at 0, and each is released by
  its own reset synchroniser, so the read side runs three to five entries
  behind. Write edge k always fills the entry that read edge k + 4 empties, so
  a write clock that a deskew code or a supply change moves across the read
  edge changes neither the pairing nor the words. The deskew range and the
  drift together stay well under one 4 ns period, so the two sides never come
  closer than two entries, whatever the phase.
- a 64-bit history in the shared 250 MHz domain and the 8:16 step at 125 MHz,
  which takes 16 bits at an offset of the lane slip (0 to 31) plus the common
  slip (0 to 15).
- one self-synchronising PRBS7 checker for each sampler on the unslipped
  stream. Even bits come from sampler 0 and odd bits from sampler 1, and every
  other bit of PRBS7 is again PRBS7, so each checker sees a whole sequence. A
  bit counts as an error when it differs from the XOR of the bits 6 and 7
  before it, and also whenever those 7 bits are all zero, so a lane stuck low
  never passes.

Training sequencer
------------------

``el_train_seq`` runs at 125 MHz and trains one lane at a time, lane 0 first.
Each code is held for 16 word cycles to settle and then for 128 word cycles
(1024 bits of each sampler) while both checkers' errors are summed. A run
tracker (``el_run_tracker``) keeps the widest run of passing codes and its
centre, rounded down.

In the deskew sweeps a run shorter than 8 fine codes (``MIN_WINDOW``) is
dropped. Jitter scatters the errors near a bit edge, so one or two codes can
pass between failing ones there, and such a run lies on the edge rather than
in an eye. The narrowest windows on the corner files are about 48 codes (ss)
and 87 codes (ff) wide.

===========  ==========================================================================
step         what it does
===========  ==========================================================================
deskew 1     Vref codes at 64, fine codes 0 to 127 at coarse 0 and then at coarse 1. A
             run that touches fine code 0 or 127 is dropped, and so is a run shorter
             than 8 codes. The widest run on which both samplers pass is taken, and if
             there is none, the wider run of either sampler alone, so a sampler with a
             bad threshold does not hide the window.
Vref         at the centre of that run, both samplers' codes swept 0 to 127 side by
             side, each judged on its own errors. A sampler whose widest run touches
             code 0 or 127, or that has no run, is flagged and the lane is given up.
deskew 2     the deskew sweep again with the trained Vref codes, both samplers passing.
clock Vref   on the first lane to train only: the clock's Vref code stepped down from
             its reset code (64) to the first failing code, then up from 65 to the first
             failing code, with both samplers counted. The centre of the passing codes
             is kept, and a search that passes at code 0 or 127, or fails at 64, is
             flagged. The first lane then runs deskew 2 once more with that clock code.
bit slip     the first lane to train is the reference and keeps slip 16. Every other
             lane tries slips 0 to 31 until its words equal the reference's for 64
             words in a row, so it can reach 16 bits either side of the reference.
framing      after the last lane, the TX is asked for the framing word, and one common
             slip of 0 to 15 is stepped until the reference lane delivers it for 16
             words. A trained lane that does not deliver it at that slip is flagged.
===========  ==========================================================================

Each step has a cycle budget of its nominal length plus 64 words (37,696 word
cycles for a deskew sweep, whose 256 codes take 37,376). The clock Vref search
also has room for two clock restores. The step timer restarts whenever the step
changes, when a lane starts or is left, and on an overrun. A step that overruns
gives up its lane with the timed-out flag, and an overrun of framing sets the
framing-failed status. No sweep reaches its budget on its own, so the short
time-out register divides one lane's budgets by eight to force an overrun in a
testbench.

The reference lane can still fail after it took the role, in its clock Vref
search or its second deskew sweep with the new clock code. It then hands the
role back (``ref_valid`` clears) and the clock code returns to the one in use
before its search, so the next lane that passes deskew 2 becomes the reference
and runs the clock Vref search again. No other lane has slipped against it by
then.

The sequencer asks for the TX pattern on ``tx_pattern_request`` (PRBS7 while
training, the framing word while framing, data afterwards). In the system this
request reaches the TX register block over a sideband, and the bench writes it
there in its place.

After training, setting the monitor bit asks for PRBS7 again, and 64 words
later every trained lane's errors are added to its counter. Any error sets the
lane's errors-seen flag and the retrain request (a status bit and the
``retrain_request`` output). Writing the train bit retrains all lanes from
the start. The align bit repeats only the bit slip and framing, for the lanes
that are trained and for those that failed only their alignment, since both
hold trained codes. A lane that failed an earlier step keeps its flags until
the next full training. A train or align request while the sequencer is busy,
or an align request before any lane is the reference, is not acted on and sets
the start-refused status bit.

Dead forwarded clock
~~~~~~~~~~~~~~~~~~~~

All of the RX logic runs on clocks taken from the forwarded clock, so it stops
when that clock dies and can flag nothing itself. ``el_clock_monitor`` toggles
a bit every eight RX words, and a detector clocked by a local reference clock
(any clock from 20 to 500 MHz that runs without the forwarded clock) raises
``clock_dead`` after 32 reference cycles without a toggle. The flag is an
output of ``el_rx_top`` and is also readable in the status register while the
clock runs. It clears on the first toggle after the clock returns.

The clock Vref search can stop the clock itself, because the clock amplifier
compares the clock pad with that Vref and does not toggle once the tap leaves
the pad's swing. The search therefore starts inside the swing and never steps
past the first failing code, and ``el_clock_monitor`` also holds a watchdog.
While the search runs (``guard``) and ``clock_dead`` rises, it sets ``restore``,
which drives the sequencer's last passing code onto ``clock_vref`` in place of
the register. The clock starts again, the sequencer sees ``restore``, writes
that code into the register, counts the code under test as failing and
acknowledges. ``restore`` then clears, and the sequencer waits for
``clock_dead`` to clear before the next code, so that a second stop raises it
afresh. In the bench each stop lasted about 175 periods of 4 ns, nearly all of
it the monitor's 32 cycles of the 50 MHz reference clock.

The multiplexer on ``clock_vref`` switches between two clock domains. This is
safe only because it feeds a static ladder tap and both of its inputs hold
still while it switches, and the flow must treat that path as false.

Register map
~~~~~~~~~~~~

All registers are 16 bits at 125 MHz. A write to an unknown or read-only
address, a value with bits set outside its field, or a code written while the
sequencer is busy is refused, and the refusal sets a sticky status bit.
Register 0x09 reads the clock Vref register, which is what drives the clock
amplifier except while the watchdog restores a code.

============  ==========  ================================================================
address       access      contents
============  ==========  ================================================================
0x00          write       bit 0 train, bit 1 monitor (read back), bit 2 clear the refused
                          write and refused start flags, bit 3 align only
0x01          read        bit 0 busy, 1 done, 2 write refused, 3 retrain request, 4 clock
                          Vref search failed, 5 framing failed, 6 clock dead, 7 start
                          refused (sticky)
0x02          read        lanes trained (one bit a lane)
0x03 to 0x08  read        lanes with no window, sampler 0 Vref failed, sampler 1 Vref
                          failed, alignment failed, timed out, errors seen
0x09          read/write  clock Vref code (7 bits, reset 64)
0x0a          read/write  common slip (4 bits)
0x0b          read        reference lane (bits 3:0), bit 4 set once one exists
0x0c          read/write  short time-out: bit 8 on, bits 4:0 the lane (a lane past the
                          last is refused), for testbenches only
0x10 + lane   read/write  deskew: bit 7 coarse, bits 6:0 fine
0x20 + lane   read/write  Vref: bits 6:0 sampler 0, bits 14:8 sampler 1 (reset 64)
0x30 + lane   read/write  lane slip (5 bits)
0x40 + lane   read        error counter, cleared when training starts, saturating
============  ==========  ================================================================

Bench
-----

``tb/logic_bench.cpp`` drives a Verilator model of ``tb/logic_bench_top.sv``,
which holds ``el_tx_top`` and ``el_rx_top`` and calls the lane model through
DPI (``el_model_word`` at each lane clock edge, ``el_model_set_codes`` whenever
a lane's codes change). The C++ side opens the model, sets the package skews
(uniform within plus and minus 100 ps from the seed, with the lowest lane moved
to -100 ps and the highest to +100 ps), and schedules the clocks.

The shared clocks rise at the start of every 4 ns period. Each lane's write
clock rises at the clock delay plus its deskew delay, read from the parameter
file's table for the codes that the RTL drives, so a deskew sweep moves the
lane clock against the read clock as in the chip. A TX byte queue for each lane
keeps one model call for every TX word when a lane clock moves across a period
boundary. Only rising edges clock the RTL, so each falling edge is evaluated
together with the next rising one.

The model has no clock Vref input, so the bench stands in for the clock
amplifier. While the clock Vref tap lies in the outer 15% of the TX die's pad
swing at either end, the amplifier is taken not to toggle, and the bench stops
every clock taken from the forwarded clock: the RX byte and word clocks and
every lane clock. The TX keeps sending and the model is still called for the
active lanes, so the bits that pass while the RX stands still are lost, as in
the chip. The RX word clock is divided from the RX byte clock that actually
ran, so its phase follows the gaps. The local reference clock (50 MHz) never
stops. The expected clock code is the middle of the codes inside that range,
and the bench prints both. The clock Vref register's asynchronous reset holds
code 64 from power-up, and the bench takes that code while reset is asserted,
because an edge-triggered reset in Verilator only acts once a clock has run.

We took two liberties to keep the run short and simple, and each is a property
of the bench, not of the logic:

- while a lane is swept, the model is called only for that lane, and also for
  the next lane during the second deskew sweep and the bit slip (and for the
  reference lane during bit slip), so that the next lane's model history is
  whole when its turn comes. The other lanes' inputs hold zero, which no step
  reads. With ``--all-lanes`` every lane is called on every cycle.
- the pattern request reaches the TX register block one word after it changes.

Cases
~~~~~

=================  =======================================================================
case               what passes
=================  =======================================================================
nominal            16 lanes trained with no flag, clock Vref within one code of the
                   expected one, no error in 2048 monitored words, none while every
                   write clock is moved across the read edge in sixteen steps of 250 ps
                   (counted as what each lane's counter gains during those steps), and
                   random data words delivered by every lane with one latency
word_boundary      after nominal, for each extra lane latency of 0 to 15 bits (the 16
                   divider phases), alignment alone restores every lane's words. Then the
                   lanes get latencies from 8 bits before to 7 bits after the reference,
                   and alignment must give slips on both sides of 16 and the same words
clock_vref_search  after nominal (or its own training when run alone): every stop of the
                   forwarded clock came at a code off the clock pad's swing and ended
                   within 400 periods, with exactly one stop below the swing and one above.
                   The clock runs at the end, within one code of the expected one, and no
                   search failure is flagged
no_window          fault 1 on lane 5: lane 5 flagged for no window and given up after one
                   deskew sweep (37,376 to 37,392 words from the start of its first sweep to
                   the next lane), the other 15 trained
vref_failed        fault 2 on lane 9: sampler 1 flagged, sampler 0 and the window not,
                   the other 15 trained
dead_lane          fault 3 on lane 0: flagged for no window after one deskew sweep (as
                   above), another lane becomes the reference, the other 15 trained and
                   delivering words
reference_lost     fault 3 on lane 0 from the start of its clock Vref search, after it has
                   become the reference: lane 0 flagged for no window, another lane the
                   reference, no framing or clock Vref failure, the clock code within one
                   of the expected one, and the other 15 trained and delivering words
timeout            short time-out on lane 6: lane 6 flagged timed out 4,712 to 4,728 words
                   after its first sweep started and flagged for nothing else, training
                   ends, and the other 15 trained and delivering words
align_retry        fault 1 on lane 7 from the start of its bit slip: lane 7 untrained with
                   its alignment-failed flag. Alignment alone with lane 7 still noisy keeps
                   that flag, and after fault 0 alignment alone trains all 16 lanes, which
                   deliver words
dead_clock         fault 4 16 words after a train request: clock_dead high within 2000
                   periods while the sequencer waits, and low (with its status bit) within
                   400 periods after fault 0. The training then finishes with 16 lanes
                   trained and delivering words
straddle           lane 3's eye centred on coarse 0 fine 127 and lane 4's on fine 0: the
                   first sweep passes at that end code, and each lane's code is the centre
                   of a passing run of its last deskew sweep that touches neither end of its
                   coarse setting. Both train and the spread of all sampling points stays
                   within 0.1 UI
arrival_phase      skews that put lane n's eye centre at a deskew delay of n/16 UI (modulo
                   one UI), so that the arrival phases cover a whole UI: all 16 lanes train
                   and their sampling points spread by at most 0.1 UI
cross_corner       TX figures from ``--params-tx`` and RX figures from ``--params-rx``
                   (every other case takes both dies' figures from the RX file): 16 lanes
                   trained, no monitored error, words delivered
drift              trained, then run with the sampling point moved earlier by
                   ``deskew_supply_ps`` (1.14 V to 1.26 V): errors counted, lanes flagged,
                   retrain request set. A retrain clears it with 16 lanes and no error
register           an align request before any reference flagged as a refused start without
                   starting the sequencer, and the flag cleared. The short time-out register
                   taken, and a lane beyond the last refused. Valid writes taken, and a
                   deskew value above its field, an unknown address, a read-only register,
                   an oversized clock code and a code written during training refused and
                   flagged. A train request during training flagged as a refused start. TX
                   pattern 3 refused and flagged, the TX flag cleared by writing 1, and a
                   write of 2 to the TX status refused
=================  =======================================================================

A case that misses prints its misses on its line and stays counted. Every
sweep, slip search and framing search ends on its own after a fixed number of
tries, so only the timeout case reaches a step's time-out, through the short
time-out register.

Figures
~~~~~~~

The bench prints a line for each case (``case NAME: pass`` or ``case NAME:
miss`` with the misses) and then ``cases``, ``failures`` (failed checks over
all cases), and from the nominal case ``lanes_trained``, ``lane_skew_ui``,
``clock_vref_code`` and ``clock_vref_expected``. ``lane_skew_ui`` is the spread
of the trained lanes' sampling points within their own bits, which is where
each lane's sampler 0 clock edge (clock delay plus deskew delay) falls after its
package skew, taken modulo one UI. The spread is the UI less the widest gap
between those phases, so lanes on either side of a bit boundary count
correctly. ``--self-test`` checks that measurement on known phases.

``--trace FILE`` writes one lane's training trace (``--trace-lane``, lane 0
by default) and ``--codes FILE`` writes every lane's trained codes, slip and
package skew, both from the nominal case. The lane bench can take its codes
from the latter. The trace lists the clock Vref codes in the order searched,
and a code at which the clock stopped shows 2047 errors on each sampler.

A missing or garbled parameter file, one that the model refuses, or an unknown
case ends the bench with exit code 2 before any figure is printed.

Results
-------

We ran ``python3 python/electrolane/logicbench.py``. It runs the Icarus reset
test and then the whole bench on the committed corner files
(``model/corners``), each RX file with the TX file of the opposite corner,
seed 1, one run at a time on one core.

=======  =======  =====  ========  =============  ============  ================
RX file  TX file  cases  failures  lanes_trained  lane_skew_ui  clock Vref code
=======  =======  =====  ========  =============  ============  ================
tt       ss       15     0         16             0.0297        62 (62 expected)
ss       ff       15     0         16             0.0356        61 (61 expected)
ff       ss       15     0         16             0.0278        63 (63 expected)
=======  =======  =====  ========  =============  ============  ================

The reset test printed 0 unknown output bits. The three runs took 970 CPU
seconds in all (16 min 12 s of wall time on a machine shared with other runs).
The 11 cases that the bench held before the repairs below took 889 CPU seconds
on the same files. Nearly
all of the time goes to the 13 trainings of each run, about 22 CPU seconds
each for 3 million periods, and it is split about evenly between the lane model
and the Verilated RTL. With ``--all-lanes`` the nominal case passed on the tt
file (16 lanes, lane_skew_ui 0.0183) in 116 CPU seconds.

Cases before the repairs
~~~~~~~~~~~~~~~~~~~~~~~~

Each case that came with a repair was first run on the logic as it stood before
(rows T1 to T4 of the design review), with this bench, the tt RX file and the ss
TX file. Now that the stand-in stops the clock, that logic halts at clock Vref
code 0 in every training. The clock Vref search case printed the same on the ss
and ff RX files, with 61 and 63 expected:

.. code-block:: text

   case clock_vref_search: miss training did not finish; clock stop at code 0 never
   restarted; clock stopped 1 times below the swing and 0 times above, once each
   expected; clock not running after training; clock Vref code 0, expected 62

The whole bench printed 113 failures in 15 cases there, every case that trains
among them. To show each of the other faults on its own, we also ran the cases
on that logic with the earlier stand-in, which inverted the decisions off the
swing and kept the clocks running. It printed these misses:

.. code-block:: text

   case clock_vref_search: miss clock stopped 0 times below the swing and 0 times
   above, once each expected
   case reference_lost: miss trained lanes none, expected 1,2,3,4,5,6,7,8,9,10,11,12,
   13,14,15; alignment failed on lanes 1,2,3,4,5,6,7,8,9,10,11,12,13,14,15; framing
   failed; clock Vref search failed; reference lane 0; clock Vref code 64, expected
   62; data: lane 1 delivers no sent word sequence
   case timeout: miss short time-out register not taken; trained lanes 0,1,2,3,4,5,
   6,7,8,9,10,11,12,13,14,15, expected 0,1,2,3,4,5,7,8,9,10,11,12,13,14,15; timed-out
   flags on lanes none; lane given up after 94757 words, short time-out 4712
   case align_retry: miss noisy: trained 0,1,2,3,4,5,6,8,9,10,11,12,13,14,15,
   alignment failed none; trained lanes 0,1,2,3,4,5,6,8,9,10,11,12,13,14,15, expected
   0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15; data: lanes 7 deliver other words than lane 0
   case register: miss align request before any reference started the sequencer;
   align request before any reference not flagged; short time-out register not taken;
   short time-out for a lane beyond the last taken; valid deskew write not taken;
   valid write flagged; deskew value above its field taken; train request during
   training not flagged; TX flag not cleared

The misses of the register case after the first four follow from the align
request, which started a full training, so the writes after it met a busy
sequencer. With that stand-in the no_window, dead_lane, dead_clock and straddle
cases passed on the old logic, which is expected, since their checks were made
able to fail but the logic they check did not change. The logic before the
repairs had no way to force an overrun, so the time-out hang (T3) was not run
on it in this bench.

Short deskew runs
~~~~~~~~~~~~~~~~~

Before the 8-code minimum, lane 10 of the ff nominal case trained at coarse 0
fine 31. No whole window lay in either coarse setting at its arrival phase,
and the tracker kept the only interior runs left, a single code at coarse 1
fine 81 in the first sweep and codes 31 and 32 in the second, with 3 and 12
errors at the codes beside them. Sampling about 10 ps from a bit edge, the
lane counted 33 errors in 2048 monitored words and 21 more while the write
clocks crossed the read edge, failed its bit slip, and delivered other words
than lane 0 in every word_boundary phase. The same RTL gave 56 failures on the
ff file, among them monitored errors in the cross_corner and drift cases from
lanes trained the same way. The crossing was not at fault, because the other
ten lanes crossed with no error. A copy of the ff file with its fine range
stretched to 746 ps trained all 16 lanes (lane 10 at coarse 0 fine 74) and
passed the nominal and word_boundary cases with either RTL.

Running it
----------

========================  ==================================================================
target                    what it does
========================  ==================================================================
``make logic-bench``      builds ``build/tb/logic_bench`` against the model's static library
``make reset-test``       Icarus reset test, prints ``reset_unknown_outputs`` and fails
                          unless it is 0
``make logic``            the reset test, then every case on the RX corner files tt, ss
                          and ff in ``model/corners``, each with the TX file of the
                          opposite corner (ss, ff and ss), failing on any miss
``make logic-unit``       Icarus known-answer tests of the run tracker (centring, ties, end
                          codes, two coarse settings, short runs), of the PRBS7 checkers
                          (both samplers in step, stuck low, inverted, one flipped bit) and
                          of the clock watchdog (no restore outside the search, restore held
                          until acknowledged)
``make rtl-check``        Yosys ``read_slang``, hierarchy check and synth of both tops
``make training-plot``    trains on the nominal case and redraws
                          ``doc/plots/training_trace.png`` from lane 0's trace
========================  ==================================================================

The reset test holds reset for 50 ns with every clock running, counts output
bits of both tops that are not 0 or 1, releases reset, and counts again 2 us
later.
