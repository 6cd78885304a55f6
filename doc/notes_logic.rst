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
0x01     read        bit 0 set when a write was refused (sticky)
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
clock Vref   on the first lane to train only: the clock's Vref code swept 0 to 127 with
             both samplers counted, and the centre of the widest interior run kept.
             The first lane then runs deskew 2 once more with that clock code.
bit slip     the first lane to train is the reference and keeps slip 16. Every other
             lane tries slips 0 to 31 until its words equal the reference's for 64
             words in a row, so it can reach 16 bits either side of the reference.
framing      after the last lane, the TX is asked for the framing word, and one common
             slip of 0 to 15 is stepped until the reference lane delivers it for 16
             words. A trained lane that does not deliver it at that slip is flagged.
===========  ==========================================================================

Each step has a cycle budget of its nominal length plus 64 words (37,696 word
cycles for a deskew sweep). A step that overruns gives up its lane with the
timed-out flag, and an overrun of framing sets the framing-failed status.
The sequencer asks for the TX pattern on ``tx_pattern_request`` (PRBS7 while
training, the framing word while framing, data afterwards). In the system this
request reaches the TX register block over a sideband, and the bench writes it
there in its place.

After training, setting the monitor bit asks for PRBS7 again, and 64 words
later every trained lane's errors are added to its counter. Any error sets the
lane's errors-seen flag and the retrain request (a status bit and the
``retrain_request`` output). Writing the train bit retrains all lanes from
the start. The align bit repeats only the bit slip and framing of the lanes
already trained.

Dead forwarded clock
~~~~~~~~~~~~~~~~~~~~

All of the RX logic runs on clocks taken from the forwarded clock, so it stops
when that clock dies and can flag nothing itself. ``el_clock_monitor`` toggles
a bit every eight RX words, and a detector clocked by a local reference clock
(any clock from 20 to 500 MHz that runs without the forwarded clock) raises
``clock_dead`` after 32 reference cycles without a toggle. The flag is an
output of ``el_rx_top`` and is also readable in the status register while the
clock runs.

Register map
~~~~~~~~~~~~

All registers are 16 bits at 125 MHz. A write to an unknown or read-only
address, a value with bits set outside its field, or a code written while the
sequencer is busy is refused, and the refusal sets a sticky status bit.

============  ==========  ================================================================
address       access      contents
============  ==========  ================================================================
0x00          write       bit 0 train, bit 1 monitor (read back), bit 2 clear the refused
                          write flag, bit 3 align only
0x01          read        bit 0 busy, 1 done, 2 write refused, 3 retrain request, 4 clock
                          Vref search failed, 5 framing failed, 6 clock dead
0x02          read        lanes trained (one bit a lane)
0x03 to 0x08  read        lanes with no window, sampler 0 Vref failed, sampler 1 Vref
                          failed, alignment failed, timed out, errors seen
0x09          read/write  clock Vref code (7 bits, reset 64)
0x0a          read/write  common slip (4 bits)
0x0b          read        reference lane (bits 3:0), bit 4 set once one exists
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
boundary.

We took three liberties to keep the run short and simple, and each is a
property of the bench, not of the logic:

- while a lane is swept, the model is called only for that lane and the next
  one (and the reference lane during bit slip). The other lanes' inputs hold
  zero, which no step reads. With ``--all-lanes`` every lane is called on every
  cycle, and the nominal case then takes about five times as long.
- the model has no clock Vref input, so the bench stands in for the clock
  amplifier: when the clock Vref tap lies in the outer 15% of the TX die's pad
  swing at either end, every decision is inverted, which the checkers count as
  an error on every bit. The expected clock code is the middle of the codes
  inside that range, and the bench prints both.
- the pattern request reaches the TX register block one word after it changes.

Cases
~~~~~

==============  =======================================================================
case            what passes
==============  =======================================================================
nominal         16 lanes trained with no flag, clock Vref within one code of the
                expected one, no error in 2048 monitored words, none while every
                write clock is moved across the read edge in sixteen steps of 250 ps
                (counted as what each lane's counter gains during those steps), and
                random data words delivered by every lane with one latency
word_boundary   after nominal, for each extra lane latency of 0 to 15 bits (the 16
                divider phases), alignment alone restores every lane's words. Then the
                lanes get latencies from 8 bits before to 7 bits after the reference,
                and alignment must give slips on both sides of 16 and the same words
no_window       fault 1 on lane 5: lane 5 flagged for no window and given up within
                the deskew time-out, the other 15 trained
vref_failed     fault 2 on lane 9: sampler 1 flagged, sampler 0 and the window not,
                the other 15 trained
dead_lane       fault 3 on lane 0: flagged for no window within its time-out, another
                lane becomes the reference, the other 15 trained and delivering words
dead_clock      fault 4: clock_dead low while the clock runs and high within 2000
                periods after it stops
straddle        lane 3's eye centred on coarse 0 fine 127 and lane 4's on fine 0: the
                first sweep passes at that end code, neither lane takes an end code, both
                train and the spread of all sampling points stays within 0.1 UI
arrival_phase   skews that put lane n's eye centre at a deskew delay of n/16 UI (modulo
                one UI), so that the arrival phases cover a whole UI: all 16 lanes train
                and their sampling points spread by at most 0.1 UI
cross_corner    TX figures from ``--params-tx`` and RX figures from ``--params-rx``
                (every other case takes both dies' figures from the RX file): 16 lanes
                trained, no monitored error, words delivered
drift           trained, then run with the sampling point moved earlier by
                ``deskew_supply_ps`` (1.14 V to 1.26 V): errors counted, lanes flagged,
                retrain request set. A retrain clears it with 16 lanes and no error
register        valid writes taken, a deskew value above its field, an unknown address,
                a read-only register, an oversized clock code and a code written during
                training refused and flagged, and TX pattern 3 refused and flagged
==============  =======================================================================

A case that misses prints its misses on its line and stays counted. No case
reaches a step's time-out, because every sweep, slip search and framing search
ends on its own after a fixed number of tries. The time-outs guard against a
step that hangs.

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
from the latter.

A missing or garbled parameter file, one that the model refuses, or an unknown
case ends the bench with exit code 2 before any figure is printed.

Results
-------

The whole bench ran with ``make logic`` against the project's lane model, with
TX figures from the hand-written slow-die test file and RX figures from the
hand-written tt test file, seed 1, on one core in 2 min 48 s to 3 min 25 s. Both
files are test inputs typed in for the logic, not figures from the block
benches, so these results say that the logic trains as intended. They say
nothing yet about the lane at any real corner.

=================  ======
figure             value
=================  ======
cases              11
failures           0
lanes_trained      16
lane_skew_ui       0.0134
clock Vref code    61 (61 expected)
reset test         0 unknown output bits
=================  ======

With ``--all-lanes`` the nominal case also passed (16 lanes, lane_skew_ui
0.0207) in 91 seconds.

On the tt test file a zero-error run over 1024 bits of each sampler is about
410 to 450 ps wide, wider than the 310 to 330 ps passing window that the
deskew range was planned around. A whole run fits in one of the two coarse
settings only when the fine range less the run is at least max(c, 500 ps - c).
With a 660 ps fine range and a 262 ps coarse step that is 210 to 250 ps against
262 ps, so a few arrival phases would find no whole run. A copy of the test file
with 5.2 ps fine steps (660 ps range) still trained all 16 arrival phases of
the ``arrival_phase`` case, so the gap is narrower than 1/16 UI there. The case
is meant to be run on every corner's own file once the block benches write them.

Corner files
~~~~~~~~~~~~

We ran the whole bench on the committed corner files (``model/corners``), each
RX file with the TX file of the opposite corner, seed 1, one core a run.

=======  =======  =====  ========  =============  ============  ==========
RX file  TX file  cases  failures  lanes_trained  lane_skew_ui  time
=======  =======  =====  ========  =============  ============  ==========
tt       ss       11     0         16             0.0427        3 min 5 s
ss       ff       11     0         16             0.0302        3 min 4 s
ff       ss       11     17        10             0.0256        2 min 8 s
=======  =======  =====  ========  =============  ============  ==========

Every miss on the ff file comes from lanes with no whole window in reach (4,
5, 6, 10, 12 and 13 in the nominal case), which is the deskew cell's fine
range at ff and not the logic. The trained lanes count no monitored error in
any case, cross the read edge with no error, and deliver the reference lane's
words in all 16 word_boundary phases and with mixed phases.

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
``make reset-test``       Icarus reset test, prints ``reset_unknown_outputs``
``make logic``            both, on ``PARAMS_TX`` and ``PARAMS_RX`` (by default the
                          hand-written slow-die and tt test files in ``tests/cases``),
                          failing only when a run stops early or prints no figure
``make logic-unit``       Icarus known-answer tests of the run tracker (centring, ties, end
                          codes, two coarse settings, short runs) and of the PRBS7 checkers
                          (both samplers in step, stuck low, inverted, one flipped bit)
``make rtl-check``        Yosys ``read_slang``, hierarchy check and synth of both tops
``make training-plot``    trains on the nominal case and redraws
                          ``doc/plots/training_trace.png`` from lane 0's trace
========================  ==================================================================

The reset test holds reset for 50 ns with every clock running, counts output
bits of both tops that are not 0 or 1, releases reset, and counts again 2 us
later.
