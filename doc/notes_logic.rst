Training logic and its bench
============================

The logic is SystemVerilog in ``rtl/``, one module a file. Both sides hold 17
physical lanes, the 16 data lanes and the spare (lane 16), and the user's words
travel on 16 logical lanes. The TX side shifts the logical lanes' words onto the
physical lanes and feeds each lane's latch-mux tree with 8-bit words at 250 MHz.
The RX side takes each lane's 8-bit words from its demultiplexers, brings them
into the shared RX clock, builds 16-bit words with a bit slip, trains every
lane against PRBS7 and shifts the words back onto the logical lanes. Both sides
read with Yosys ``read_slang`` and synthesise (``make rtl-check``).

TX logic
--------

``el_tx_top`` holds one ``el_tx_lane`` for each of the 17 physical lanes, one
PRBS7 generator (x^7 + x^6 + 1, 16 bits a clock) and a small register block
(``el_tx_regs``). The pattern register chooses each logical lane's word from
the user's data, the shared PRBS7, the framing word ``0xf4c2`` (whose 16
rotations all differ) or the lane's own identity word. All lanes send the same
PRBS7 sequence in step, which the bit slip relies on.

The word shift follows the pattern select. In data and identity modes logical
lane i goes to physical lane i below the repair index and to lane i + 1 from
it up, and the repaired lane and an idle spare send 0. PRBS7 and the framing
word go out unshifted on every physical lane, the spare repeating lane 15's
word, so that every lane can be trained whatever the index. Each lane then
registers its 16-bit word at 125 MHz, and the 16:8 step sends the low byte on
the first 250 MHz edge that sees a new word and the high byte on the next, so
bit 0 of the word is first on the wire.

The TX registers are in the datasheet (Registers, TX die). The repair index is
refused while the pattern is data, because a change then would move the user's
words between lanes in mid-stream.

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
  closer than two entries, whatever the phase. Both synchronisers take
  ``release_n``, which is low during reset and while ``clock_dead`` is set, so
  the buffer starts again four entries apart after every loss of the forwarded
  clock (see "Dead forwarded clock").
- a 64-bit history in the shared 250 MHz domain and the 8:16 step at 125 MHz,
  which takes 16 bits at an offset of the lane slip (0 to 31) plus the common
  slip (0 to 15).
- one self-synchronising PRBS7 checker for each sampler on the unslipped
  stream. Even bits come from sampler 0 and odd bits from sampler 1, and every
  other bit of PRBS7 is again PRBS7, so each checker sees a whole sequence. A
  bit counts as an error when it differs from the XOR of the bits 6 and 7
  before it, and also whenever those 7 bits are all zero, so a lane stuck low
  never passes. The newest 16 bits of the history are registered in
  ``clk_word`` before the checkers, so that the crossing from the 250 MHz
  domain ends at plain flops and the counting logic stays in one domain. The
  error counts reach the sequencer two words after their bits, which the
  16 settling words of every code absorb.

``el_rx_top`` registers the RX word shift after the 17 lanes' 8:16 steps.
Logical lane i takes physical lane i's word below the repair index and lane
i + 1's from it up. The index is the sequencer's own register, so the shift
never waits on the host.

Training sequencer
------------------

``el_train_seq`` runs at 125 MHz and trains one physical lane at a time, lane 0
first and the spare last. Each code is held for 16 word cycles to settle and
then for 128 word cycles (1024 bits of each sampler) while both checkers'
errors are summed. A run tracker (``el_run_tracker``) keeps the widest run of
passing codes and its centre, rounded down.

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
             The reference's own checkers are watched over every compare.
framing      after the last lane, the TX is asked for the framing word, and one common
             slip of 0 to 15 is stepped until more than half of the trained lanes
             deliver it for 16 words. A trained lane that does not deliver it at that
             slip is flagged, the reference among them.
identity     after the repair decision, unless it changed the index, the TX is asked
             for the identity words, and every logical lane on a trained physical lane
             must deliver its own.
===========  ==========================================================================

Each step has a cycle budget of its nominal length plus 64 words, with room
for two clock restores in the clock Vref search and for three reference checks
in the bit slip. The datasheet (Training time) gives every budget. The step
timer restarts whenever the step changes, when a lane starts or is left, at
the repair decision and on an overrun. A step that overruns gives up its lane
with the timed-out flag. An overrun of framing sets the framing-failed status,
and one of the identity check sets identity failed. No sweep reaches its budget
on its own, so the short time-out register divides one lane's budgets by eight
to force an overrun in a testbench. Framing and the identity check keep their
whole budgets, because they cover every lane at once.

The reference lane can still fail after it took the role, in its clock Vref
search or its second deskew sweep with the new clock code. It then hands the
role back (``ref_valid`` clears) and the clock code returns to the one in use
before its search, so the next lane that passes deskew 2 becomes the reference
and runs the clock Vref search again. No other lane has slipped against it by
then.

The slip compare also reads the reference's own two checkers. A marginal
reference (a bit error rate of 1e-4) errs in about one compare in ten, and a
compare that fails for that reason at a lane's right slip moves the search past
it, so healthy lanes would be flagged and then repaired or called unrepairable.
A mismatch while the reference erred therefore sends the sequencer through
``S_QUALIFY``, which watches the reference alone for 128 words, skipping the
first three while the error pipeline drains, and then tries the same slip
again. A lane may ask for three checks. A reference that errs in its check, or
in a failing compare once the three are used, is dropped in ``S_REF_DROP``. It
loses its trained flag and is flagged align failed, and the lowest other lane
with its trained flag set takes the role, or the lane under test with slip 16
when there is none. In a training the trained lanes are exactly those already
aligned to the old reference, so they stay aligned to the new one. Framing
counts most trained lanes for the same reason.

After framing, ``S_REPAIR`` makes the repair decision from the physical lanes'
trained flags (datasheet, Lane repair). A changed index takes effect in the RX
word shift at once, while the TX sends PRBS7 and no user data flows, and the
sequencer ends with the repair request set. It keeps asking the TX for PRBS7
while the request stands, because the TX refuses its repair register during
data. With the index unchanged (and a reference), the identity check follows.
Every logical lane sends its own identity word through the TX shift, so a repair
index that differs between the dies shows as logical lanes delivering their
neighbours' numbers, which PRBS7 and the framing word can't show since every
lane sends the same. The word holds the lane number and its complement, so a
stuck lane never matches. A pass clears the repair request, a mismatch sets
identity failed and the mask of logical lanes, and the request stays.

The sequencer asks for the TX pattern on ``tx_pattern_request`` (PRBS7 while
training, the framing word while framing, the identity word in the identity
check, data afterwards). In the system this request reaches the TX register
block over a sideband, and the bench writes it there in its place.

After training, setting the monitor bit asks for PRBS7 again, and 64 words
later the errors of every trained lane in use are added to its counter. An idle
spare and a repaired lane are left out, so a spare that dies while idle raises
nothing. Any error sets the lane's errors-seen flag and the retrain request (a
status bit and the ``retrain_request`` output). Writing the train bit retrains
all lanes from the start. The align bit repeats only the bit slip, framing, the
repair decision and the identity check, for the lanes that are trained and for
those that failed only their alignment, since both hold trained codes. The
repaired lane is left out and keeps its flag, so only a training can take it
back from the spare. A lane that failed an earlier step keeps its flags until
the next full training. A
train or align request while the sequencer is busy, or an align request before
any lane is the reference, is not acted on and sets the start-refused status
bit.

Dead forwarded clock
~~~~~~~~~~~~~~~~~~~~

All of the RX logic runs on clocks taken from the forwarded clock, so it stops
when that clock dies and can flag nothing itself. ``el_clock_monitor`` toggles
a bit every eight RX words, and a detector clocked by a local reference clock
(any clock from 20 to 500 MHz that runs without the forwarded clock) raises
``clock_dead`` after 32 reference cycles without a toggle. The flag is an
output of ``el_rx_top`` and is also readable in the status register while the
clock runs. It clears on the first toggle after the clock returns.

Runt pulses as the clock amplifier stops and starts can reach the shared byte
divider and each lane's clock path in different numbers, so a lane's write
pointer can gain or lose an entry against its read pointer at every
interruption. Every elastic buffer is therefore held while ``clock_dead`` is
set and released again through its two reset synchronisers, as at reset. The
gate is ``rst_n`` and a flop of the reference domain, both free of glitches.
The spare's clocks are never gated for the same reason, since its buffer would
come back out of step when a later repair calls it. A loss outside training
(``busy`` low) sets the retrain request, and an alignment brings the lanes
back. A loss within the clock Vref search needs nothing more, because only the
reference has been trained by then and it runs deskew 2 again afterwards. A
loss in any other step of a training raises no request.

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

The RX registers are in the datasheet (Registers, RX die). The per-lane
registers are pages with the page in address bits 7:5 and the physical lane in
bits 4:0, so that the lane field reaches the spare. The lane masks stay 16 bits
wide and hold the data lanes, and the spare's flags have a register of their
own. The sequencer writes codes through the same write port as the host, never
refused and ahead of the host in the same cycle. Register 0x09 reads the clock
Vref register, which is what drives the clock amplifier except while the
watchdog restores a code.

Bench
-----

``tb/logic_bench.cpp`` drives a Verilator model of ``tb/logic_bench_top.sv``,
which holds ``el_tx_top`` and ``el_rx_top`` and calls the lane model through
DPI (``el_model_word`` at each lane clock edge, ``el_model_set_codes`` whenever
a lane's codes change). The C++ side opens the model for 17 lanes, sets the
package skews (uniform within plus and minus 100 ps from the seed, with the
lowest lane moved to -100 ps and the highest to +100 ps), and schedules the
clocks.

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

Each time the forwarded clock starts again, every lane's write clock gains an
edge, loses one or neither, drawn from a generator seeded from the bench's seed.
A gained edge writes a byte of zeros with no model call, and a lost edge lets
a byte pass that no write edge takes. This stands for the runt pulses that
reach the shared divider and the lane clocks in different numbers, and it is
what makes a buffer that is not released again deliver words out of place.

The model's fault kinds are 0 (none), 1 (closed eye), 2 (sampler 1 offset
beyond the ladder), 3 (pad stuck low), 4 (forwarded clock dead) and 5
(marginal lane, each decision flipped with probability 1e-4).

Where a case trains with a lost lane, the bench does what a host would on the
repair request. It writes the RX's index into the TX repair register, reads
it back, asks for an alignment and then needs the request and identity failed
both clear. It repeats this once if a second request follows. Words are checked
on the logical lanes. Each logical lane sends its own random words, the latency
is found on the lowest checked lane, and every checked lane must deliver its
own words at that latency over 256 words, so a lane that carries its
neighbour's words is caught.

A training may take as many words as the sequencer's time-outs allow, every
lane run to the limit of each step and taking and losing the reference, plus
1%, about 2.65 million words. An alignment may take 200,000. Each is a count
of words, not of seconds.

We took two liberties to keep the run short and simple, and each is a property
of the bench, not of the logic:

- while a lane is swept, the model is called only for that lane, and also for
  the next lane during the second deskew sweep and the bit slip (and for the
  reference lane during bit slip), so that the next lane's model history is
  whole when its turn comes. The other lanes' inputs hold zero, which no step
  reads. Framing, the identity check and mission mode call every lane. With
  ``--all-lanes`` every lane is called on every cycle.
- the pattern request reaches the TX register block one word after it changes.

Cases
~~~~~

Unless stated, "trained" means every physical lane but the lost ones with no
flag on them, and "data" means every logical lane delivering its own words.

==================  =======================================================================
case                what passes
==================  =======================================================================
nominal             17 lanes trained with no flag and no repair status (index 16), clock
                    Vref within one code of the expected one, no error in 2048 monitored
                    words, none while every write clock is moved across the read edge in
                    sixteen steps of 250 ps (counted as what each lane's counter gains
                    during those steps), and data on all 16 logical lanes
word_boundary       after nominal, for each extra lane latency of 0 to 15 bits (the 16
                    divider phases), alignment alone restores every lane and the data.
                    Then the lanes get latencies from 8 bits before to 7 bits after the
                    reference, and alignment must give slips on both sides of 16 and data
clock_vref_search   after nominal (or its own training when run alone): every stop of the
                    forwarded clock came at a code off the clock pad's swing and ended
                    within 400 periods, with exactly one stop below the swing and one above.
                    The clock runs at the end, within one code of the expected one, and no
                    search failure is flagged
clock_gap           after word_boundary (or its own training): the forwarded clock stopped
                    four times in mission mode for 2000 periods, each raising
                    ``clock_dead``, with runt edges at every restart. The retrain request is
                    set, and one alignment ends with no identity, framing or retrain status,
                    no lane failing alignment, and data
spare_idle          after clock_gap (or its own training): the spare not in use, then stuck
                    low (fault 3). In 1024 monitored words no error is counted, no lane
                    flagged and no retrain request raised
no_window           fault 1 on lane 5: lane 5 flagged for no window and given up after one
                    deskew sweep (37,376 to 37,392 words from the start of its first sweep to
                    the next lane), the others trained, a repair request for lane 5 and no
                    unrepairable flag
vref_failed         fault 2 on lane 9: sampler 1 flagged, sampler 0 and the window not, the
                    others trained, a repair request for lane 9
dead_lane           fault 3 on lane 0: flagged for no window after one deskew sweep (as
                    above), another lane the reference, a repair request for lane 0, and
                    after the repair data
reference_lost      fault 3 on lane 0 from the start of its clock Vref search, after it has
                    become the reference: lane 0 flagged for no window, another lane the
                    reference, no framing or clock Vref failure, the clock code within one
                    of the expected one, a repair request for lane 0, and after the repair
                    data
timeout             short time-out on lane 6: lane 6 flagged timed out 4,712 to 4,728 words
                    after its first sweep started and flagged for nothing else, training
                    ends, a repair request for lane 6, and after the repair data
align_retry         fault 1 on lane 7 from the start of its bit slip: lane 7 untrained with
                    its alignment-failed flag and repaired. Alignment alone with lane 7
                    still noisy keeps that flag and index 7 with no request, and the data
                    follow. After fault 0 an alignment still leaves lane 7 on the spare
                    with its flag, and a training trains all 17 lanes, the words move back
                    from the spare (index 16) and the data follow
dead_clock          fault 4 16 words after a train request: clock_dead high within 2000
                    periods while the sequencer waits, and low (with its status bit) within
                    400 periods after fault 0. The training then finishes with 17 lanes
                    trained, and data
straddle            lane 3's eye centred on coarse 0 fine 127 and lane 4's on fine 0: the
                    first sweep passes at that end code, and each lane's code is the centre
                    of a passing run of its last deskew sweep that touches neither end of its
                    coarse setting. Both train and the spread of all sampling points stays
                    within 0.1 UI
arrival_phase       skews that put lane n's eye centre at a deskew delay of n/17 UI (modulo
                    one UI), so that the arrival phases cover a whole UI: all 17 lanes train
                    and their sampling points spread by at most 0.1 UI
cross_corner        TX figures from ``--params-tx`` and RX figures from ``--params-rx``
                    (every other case takes both dies' figures from the RX file): 17 lanes
                    trained, no monitored error, and data
drift               trained, then run with the sampling point moved earlier by
                    ``deskew_supply_ps`` (1.14 V to 1.26 V): errors counted, lanes flagged,
                    retrain request set. A retrain clears it with 17 lanes and no error
register            an align request before any reference flagged as a refused start without
                    starting the sequencer, and the flag cleared. The short time-out register
                    taken, and lane 17 refused. Valid writes taken (the spare's deskew
                    register among them), and a deskew value above its field, a write to
                    lane 17 (which reads 0), an unknown address, a read-only register, an
                    oversized clock code and a code written during training refused and
                    flagged. A train request during training flagged as a refused start.
                    TX pattern 4 refused and flagged, the TX repair index refused while the
                    pattern is data and taken with PRBS7, index 17 refused, the TX flag
                    cleared by writing 1, and a write of 2 to the TX status refused
repair_0            fault 3 on lane 0 from the start: lane 0 flagged for no window, a repair
                    request for lane 0, and after the repair index 0, the spare in use and
                    a reference other than lane 0. Then an alignment at each of the 16
                    word phases, each ending with no identity failure or request, index 0
                    kept, and data on all 16 logical lanes
repair_7            the same with lane 7 lost
repair_15           the same with lane 15 lost, whose words the spare then carries
spare_dead          fault 3 on the spare: the 16 data lanes trained, the spare flagged for
                    no window, no repair status (index 16), no error or retrain request in
                    1024 monitored words, and data
two_dead            fault 3 on lanes 3 and 11: the other 15 lanes trained, unrepairable with
                    no request or identity failure and index 16, and data on the other 14
                    logical lanes
dead_and_spare      fault 3 on lane 5 and the spare: the other 15 lanes trained,
                    unrepairable as above, and data on the other 15 logical lanes
repair_unwritten    fault 3 on lane 7 and the repair request for it left unanswered at the
                    TX: the alignment's identity check flags exactly logical lanes 7 to 15
                    and keeps the request. Once the TX takes the index, the repair ends and
                    data follow
repair_after_drift  trained and monitored, then the supply drift of case drift, and lane 9
                    stuck low before the retrain: the others trained, a repair request for
                    lane 9, and after the repair no error in 2048 monitored words, and data
noisy_reference     fault 5 on lane 0, which must be the first reference: no other lane
                    flagged or untrained, neither unrepairable nor framing failed, index 16
                    or 0 after the host's answer, and data on every logical lane but lane
                    0's when it is not repaired
==================  =======================================================================

A case that misses prints its misses on its line and stays counted. Every
sweep, slip search, framing search and identity check ends on its own after a
fixed number of tries, so only the timeout case reaches a step's time-out,
through the short time-out register.

Figures
~~~~~~~

The bench prints a line for each case (``case NAME: pass`` or ``case NAME:
miss`` with the misses) and then ``cases``, ``failures`` (failed checks over
all cases), and from the nominal case ``lanes_trained`` (logical lanes whose
physical lane trained), ``spare_trained``, ``lane_skew_ui``,
``clock_vref_code`` and ``clock_vref_expected``. Once repair_0, repair_7 and
repair_15 have all run, it prints ``repair_lanes_delivered``, the fewest
logical lanes of the three that passed their identity check and delivered
their own words at all 16 word phases. ``logicbench.py`` prints the worst of
the runs that included all three and fails on such a run that printed none.

``lane_skew_ui`` is the spread of every trained physical lane's sampling point
within its own bit, the spare's included, which is where
each lane's sampler 0 clock edge (clock delay plus deskew delay) falls after its
package skew, taken modulo one UI. The spread is the UI less the widest gap
between those phases, so lanes on either side of a bit boundary count
correctly. ``--self-test`` checks that measurement on known phases.

``--trace FILE`` writes one lane's training trace (``--trace-lane``, lane 0
by default) and ``--codes FILE`` writes every lane's trained codes, slip and
package skew, both from the nominal case. The lane bench can take its codes
from the latter. With ``--stop-after-vref N`` and ``--codes FILE`` the bench
runs no case. It trains as the nominal case does until lane N's Vref search
ends and writes that lane's two Vref codes with its search, no-window and Vref
flags. The sequencer writes a lane's Vref page only as the lane starts and
during its own search, so these are the codes that the whole training leaves.
The sampler bench reads lane 0's codes this way. The trace lists the clock Vref codes in the order searched,
and a code at which the clock stopped shows 2047 errors on each sampler.

A missing or garbled parameter file, one that the model refuses, or an unknown
case ends the bench with exit code 2 before any figure is printed.

Cases on one corner file
~~~~~~~~~~~~~~~~~~~~~~~~

``logicbench.py`` runs every case on the first pair of files (RX tt, TX ss)
and, on the other two pairs, only the cases that a corner figure can change.
A case runs on the first pair alone when its checks read the logic's flags,
counters, registers and repair, and the corner model enters only through the
training of the healthy lanes, which the nominal case checks on every file.
Each of these cases builds its own bench, except spare_idle, which is the last
of the cases that reuse the nominal case's bench. Every case therefore starts
from the same state as when all cases run.

================  ===========================================================
case              why one file is enough
================  ===========================================================
spare_idle        the idle spare's fault, the monitor's counters and the
                  retrain request are logic alone
no_window         fault 1 makes every decision random, and the lane is given
                  up after one sweep, a fixed count of words
vref_failed       fault 2 puts sampler 1's threshold 1 V above its tap, beyond
                  the pad swing at every corner
dead_lane         fault 3 holds the lane at the pad's low level, and the
                  reference, repair and data checks are logic alone
timeout           the short time-out is a fixed count of words
align_retry       fault 1 from lane 7's bit slip on, then flags and repair
dead_clock        the watchdog counts the reference clock, and the clock
                  stops by the model's fault, not by a Vref code
register          register writes and reads, with no training
repair_0          fault 3 on one lane, and every lane then gets the same extra
                  latency, so the lanes keep the order that training's own bit
                  slip found
repair_7          as repair_0
repair_15         as repair_0
spare_dead        fault 3 on the spare
two_dead          fault 3 on two lanes and the unrepairable flag
dead_and_spare    as two_dead
repair_unwritten  fault 3 and the identity check of a TX repair index not
                  written yet
================  ===========================================================

The other 11 cases run on all three pairs. nominal, clock_vref_search and
reference_lost check the clock Vref code against the corner's taps. straddle
and arrival_phase place lanes from the corner's deskew table, cross_corner
needs the TX file of another corner, and drift and repair_after_drift move the
sampling point by the corner's supply figure. word_boundary gives the lanes
latencies from 8 bits before to 7 bits after the reference on top of the
deskew delays that the corner's training picked, so those delays take part in
the slip range it checks. clock_gap releases every elastic buffer again with
its write clock at those trained delays. noisy_reference flips decisions at
random on top of the corner's eye, so which lane ends as the reference can
differ between files. The bench then runs 48 cases in place of 78.
``make logic`` still runs every case on all three pairs.

Results
-------

The figures below come from the logic bench of the CI run of commit 1d15917
(2026-12-22, clean clone, 8 cores), which ran ``python3
python/electrolane/logicbench.py``. It runs the Icarus reset test and then the
whole bench on the committed corner files (``model/corners``), each RX file
with the TX file of the opposite corner, seed 1, one run at a time on one core.

=======  =======  =====  ========  =============  ============  ================  ======================
RX file  TX file  cases  failures  lanes_trained  lane_skew_ui  clock Vref code   repair_lanes_delivered
=======  =======  =====  ========  =============  ============  ================  ======================
tt       ss       26     0         16 and spare   0.0209        62 (62 expected)  16
ss       ff       26     0         16 and spare   0.0427        61 (61 expected)  16
ff       ss       26     0         16 and spare   0.0293        63 (63 expected)  16
=======  =======  =====  ========  =============  ============  ================  ======================

The reset test printed 0 unknown output bits. The three runs ended 5.8, 6.0
and 5.1 minutes apart, about 17 minutes of wall time on a machine shared with
the rest of sign-off. lane_skew_ui here is over all 17 trained lanes with every
lane's package skew drawn, while the blocks bench gives lane 0 no skew.

On the logic with lane repair we ran one case by hand on 2026-12-22,
``build/tb/logic_bench --params-tx model/corners/model_params_ss.txt
--params-rx model/corners/model_params_tt.txt --seed 1 --case
noisy_reference``. It passed in 13.0 CPU seconds (one training of 17 lanes,
the host's answer to any repair request and one check of the data).

Failures met in lane repair
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The failures met while lane repair was built, each with its cause and fix, are
in the design notes (Lane repair logic).

Cases before the fixes of T1 to T4
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each case that came with a fix was first run on the logic as it stood before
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
fixes had no way to force an overrun, so the time-out hang (T3) was not run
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
