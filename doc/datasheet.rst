electrolane datasheet
=====================

electrolane is a 2 Gb/s single-ended die-to-die data slice for IHP SG13G2 1.2 V CMOS. Sixteen
data lanes and one forwarded 1 GHz clock lane link a processor chiplet to a companion chiplet
across a 12 mm organic-package microstrip. Each lane takes a 16-bit word at 125 MHz on the TX
die and delivers it at the RX die. A seventeenth data lane, the spare, can take the place of
one lost data lane (see "Lane repair"). There is no equaliser. Training on the RX die sets each
lane's deskew code, each sampler's Vref code, each lane's bit slip and the clock lane's Vref
code. The lane model is also built as an IBIS-AMI receiver, which ships with the .ibs file of
both dies and its corner files (see "IBIS-AMI package").

The TX logic (``el_tx_top``) takes each lane's word, or PRBS7, a framing word or a lane identity
word, moves the words onto the 17 physical lanes by a word shift and passes each through a 16:8
step at 250 MHz into a tree of CMOS latch multiplexers. The last stage sends one bit while the
clock is high and the other while it is low, into a source-series-terminated driver. The clock
lane is the same last stage with its inputs tied to 1 and 0, so the clock leaves edge-aligned
with the data. At the RX die a PMOS-input amplifier restores the clock against its own Vref, a
spine carries it along the lanes, and each lane delays it in a switched-load deskew cell onto
the eye centre. Two PMOS-input StrongARMs sample each lane on CK and CKB, each against its own
tap of a shared Vref ladder, and two steps of 1:2 demultiplexers bring the bits down to 8 at 250
MHz. The RX logic (``el_rx_top``) moves them into the shared RX clock through an elastic buffer,
builds 16-bit words with a bit slip, trains every lane against PRBS7 and shifts the words of the
17 physical lanes back onto the 16 logical lanes.

::

  TX die                                   RX die

  data (16 logical lanes, 125 MHz)         rx_word (16 logical lanes, 125 MHz)
    |                                        ^
  [data, PRBS7, framing or identity word]  [word shift, 17 -> 16, repair index]
    |                                        ^
  [word shift, 16 -> 17, repair index]     [8:16 step, lane slip + common slip]
    |                                        ^
  [16:8 step, 250 MHz]                     [history] -> [PRBS7 checkers] -> [sequencer] <-> [registers] <-> host
    | tx_byte (17 physical lanes)            ^
  [8:4]-[4:2]-[2:1 last]                   [elastic buffer, 8 entries]
    | latch muxes on ck4, ck2, ck            ^ rx_byte (8 bits a lane)
  [SST 50R]                                [1:2]-[1:2] on the lane's ck2, ck4
    |                                        ^
  pad ~~~~ 12 mm ~~~~ pad -> [rppd 50R] -> [2 PMOS StrongARMs] <-- Vref taps (a mux a sampler)
                                             ^ ck, ckb
  1 GHz -> [clock buffer] -> [/2 /4 /8]    [deskew: coarse bit, 7-bit fine] <-- ck, ckb from the spine

  clock lane: [2:1 last, 1/0] -> [SST] -> pad ~~ 12 mm ~~ pad -> [PMOS amplifier vs clock Vref] -> [spine]

  data lanes 0 to 15 and the spare (lane 16, beside lane 15) each have the path drawn above

The sequencer writes each lane's deskew, Vref and slip codes and the clock Vref code into the
RX registers, which drive the deskew cells, the Vref multiplexers and the 8:16 step. It sets
the RX word shift's repair index itself, and the host writes the same index into the TX
repair register.

Operating conditions and corners
--------------------------------

Supply is 1.2 V ±5% and temperature -40 to 125 °C. The electrical results are given at the three
corners of the specification:

======  ===========  ======  ===========  ==============================
corner  transistors  supply  temperature  resistors, capacitors and HBTs
======  ===========  ======  ===========  ==============================
tt      tt           1.2 V   25 °C        typical
ss      ss           1.14 V  125 °C       wcs
ff      ff           1.26 V  -40 °C       bcs
======  ===========  ======  ===========  ==============================

Ports
-----

Both tops hold 17 physical lanes, the 16 data lanes and the spare (lane 16). The user's words
(``data`` and ``rx_word``) travel on the 16 logical lanes, and every port that reaches a
physical lane has 17 entries. A port of width 17 x 8 carries 8 bits for each lane, lane 0 in
the lowest bits. Every register write is one ``clk_word`` cycle with ``reg_write`` asserted, and
``reg_read_data`` is registered, so it shows the addressed register one ``clk_word`` cycle after
the address. ``rst_n`` is asynchronous. It resets the logic at once and is released in
each clock domain on the second edge of that clock.

el_tx_top
~~~~~~~~~

``clk_word`` is ``clk_byte`` divided by two, and the two share their rising edges, as the TX
divider gives them. The 16:8 step sends the low byte of a word on the first 250 MHz edge that
sees it and the high byte on the next.

.. list-table::
   :header-rows: 1
   :widths: 18 9 9 14 50

   * - name
     - direction
     - width
     - clock domain
     - description
   * - ``clk_word``
     - in
     - 1
     - ``clk_word``
     - TX 125 MHz word clock from the TX divider
   * - ``clk_byte``
     - in
     - 1
     - ``clk_byte``
     - TX 250 MHz clock of the 16:8 step
   * - ``rst_n``
     - in
     - 1
     - asynchronous
     - reset, active low
   * - ``reg_write``
     - in
     - 1
     - ``clk_word``
     - register write, one cycle a write
   * - ``reg_address``
     - in
     - 8
     - ``clk_word``
     - register address
   * - ``reg_write_data``
     - in
     - 16
     - ``clk_word``
     - register write data
   * - ``reg_read_data``
     - out
     - 16
     - ``clk_word``
     - contents of the addressed register, 0 for an unknown address
   * - ``data``
     - in
     - 16 x 16
     - ``clk_word``
     - each logical lane's user word, taken on every ``clk_word`` edge while the pattern
       register selects data
   * - ``tx_byte``
     - out
     - 17 x 8
     - ``clk_byte``
     - each physical lane's byte into its 8:4 latch multiplexers, bit 0 first on the wire and
       the low byte of a word first

el_rx_top
~~~~~~~~~

The parameter ``DWELL`` (default 128) sets the word cycles for which each training code is held
while errors are counted. Every figure of this datasheet is for the default.

.. list-table::
   :header-rows: 1
   :widths: 18 9 9 14 50

   * - name
     - direction
     - width
     - clock domain
     - description
   * - ``clk_lane``
     - in
     - 17
     - each lane's own
     - each lane's deskewed 250 MHz clock, which writes its elastic buffer
   * - ``clk_byte``
     - in
     - 1
     - ``clk_byte``
     - shared RX 250 MHz, the forwarded clock divided before deskew
   * - ``clk_word``
     - in
     - 1
     - ``clk_word``
     - shared RX 125 MHz of the training logic and the registers
   * - ``clk_ref``
     - in
     - 1
     - ``clk_ref``
     - local reference clock for the clock monitor, any clock from 20 to 500 MHz that runs
       without the forwarded clock
   * - ``rst_n``
     - in
     - 1
     - asynchronous
     - reset, active low
   * - ``rx_byte``
     - in
     - 17 x 8
     - ``clk_lane`` of its lane
     - each lane's 8 bits from its demultiplexers, bit 0 first in time, even bits from
       sampler 0 and odd bits from sampler 1
   * - ``reg_write``
     - in
     - 1
     - ``clk_word``
     - register write, one cycle a write
   * - ``reg_address``
     - in
     - 8
     - ``clk_word``
     - register address
   * - ``reg_write_data``
     - in
     - 16
     - ``clk_word``
     - register write data
   * - ``reg_read_data``
     - out
     - 16
     - ``clk_word``
     - contents of the addressed register, 0 for an unknown address
   * - ``rx_word``
     - out
     - 16 x 16
     - ``clk_word``
     - each logical lane's delivered word, after its slip and the word shift
   * - ``deskew_coarse``
     - out
     - 17
     - ``clk_word``, static
     - coarse bit of each lane's deskew cell
   * - ``deskew_fine``
     - out
     - 17 x 7
     - ``clk_word``, static
     - fine code of each lane's deskew cell
   * - ``vref0``
     - out
     - 17 x 7
     - ``clk_word``, static
     - Vref code of each lane's sampler 0 (clocked on CK)
   * - ``vref1``
     - out
     - 17 x 7
     - ``clk_word``, static
     - Vref code of each lane's sampler 1 (clocked on CKB)
   * - ``clock_vref``
     - out
     - 7
     - ``clk_word``, static
     - Vref code of the clock amplifier. It is the clock Vref register, except while the
       watchdog drives the last passing code from the ``clk_ref`` domain during the clock Vref
       search
   * - ``tx_pattern_request``
     - out
     - 2
     - ``clk_word``
     - pattern that training needs from the TX die (0 data, 1 PRBS7, 2 framing word, 3 lane
       identity word), to be written into the TX pattern register
   * - ``busy``
     - out
     - 1
     - ``clk_word``
     - training or alignment runs
   * - ``done``
     - out
     - 1
     - ``clk_word``
     - training or alignment has finished
   * - ``retrain_request``
     - out
     - 1
     - ``clk_word``
     - a trained lane in use made errors while monitored, or the forwarded clock was lost
       outside training
   * - ``repair_request``
     - out
     - 1
     - ``clk_word``
     - the RX repair index changed, or its identity check has not passed since, so the TX
       repair register must take ``repair`` and an alignment must follow
   * - ``repair``
     - out
     - 5
     - ``clk_word``
     - RX repair index, the first physical lane shifted up (16 for no repair)
   * - ``clock_dead``
     - out
     - 1
     - ``clk_ref``
     - the forwarded clock gave no beat for 32 ``clk_ref`` cycles. It clears on the first
       beat after the clock returns
   * - ``trained``
     - out
     - 17
     - ``clk_word``
     - one bit a lane, set when the lane trained
   * - ``train_step``
     - out
     - 3
     - ``clk_word``
     - step that runs: 0 idle, 1 deskew 1, 2 Vref, 3 deskew 2, 4 clock Vref, 5 bit slip,
       6 framing, 7 identity check
   * - ``train_lane``
     - out
     - 5
     - ``clk_word``
     - physical lane under training
   * - ``ref_lane``
     - out
     - 5
     - ``clk_word``
     - reference lane, valid while register 0x0b bit 5 is set
   * - ``trace_valid``
     - out
     - 1
     - ``clk_word``
     - one cycle for each code evaluated
   * - ``trace_code``
     - out
     - 8
     - ``clk_word``
     - code evaluated (deskew: bit 7 coarse and bits 6:0 fine, Vref and clock Vref: 7 bits)
   * - ``trace_errors0``
     - out
     - 11
     - ``clk_word``
     - sampler 0 errors at that code over 1024 bits, all ones where the forwarded clock
       stopped
   * - ``trace_errors1``
     - out
     - 11
     - ``clk_word``
     - sampler 1 errors, as ``trace_errors0``

Registers
---------

All registers are 16 bits wide in the ``clk_word`` domain of their die. A refused write changes
nothing and sets a sticky status bit.

TX die
~~~~~~

Addresses other than these read 0, and a write to them is refused.

.. list-table::
   :header-rows: 1
   :widths: 9 10 24 12 8 37

   * - address
     - name
     - fields
     - access
     - reset
     - description
   * - 0x00
     - pattern
     - 1:0 pattern (0 data, 1 PRBS7, 2 framing word 0xf4c2, 3 lane identity word)
     - read/write
     - 0
     - What every lane sends. A value above 3 is refused. One PRBS7 generator feeds every
       lane, so all lanes send the same sequence in step. The identity word of logical lane
       i is {0x9, i, 0x6, ~i}, one hexadecimal digit each (0x9768 for lane 7).
   * - 0x01
     - status
     - 0 write refused
     - read/write
     - 0
     - Set by any refused write. Writing 1 clears it, and any other value is refused.
   * - 0x02
     - repair index
     - 4:0 index (0 to 16)
     - read/write
     - 16
     - Logical lane i leaves on physical lane i below the index and on lane i + 1 from it up,
       and 16 leaves the spare idle. A write is refused while the pattern is data, and so is
       a value above 16.

RX die
~~~~~~

Registers 0x20 to 0x9f form four pages of one register a lane. Address bits 7:5 select the
page and bits 4:0 the physical lane (0 to 16). Lanes 17 to 31 read 0, and a write to them is refused.
A write is also refused when it goes to an unknown or read-only address, when it sets bits
outside its fields, or when it writes anything but the control register while the sequencer
is busy. The sequencer writes the code registers itself during training, and its write wins
over the host's in the same cycle. The lane masks (0x02 to 0x08) hold physical lanes 0 to 15,
and the spare's flags are in register 0x0d. All lane flags are cleared when a training starts.
Register 0x09 reads the clock Vref register, not the watchdog's code.

.. list-table::
   :header-rows: 1
   :widths: 9 12 26 11 8 34

   * - address
     - name
     - fields
     - access
     - reset
     - description
   * - 0x00
     - control
     - 0 train, 1 monitor, 2 clear flags, 3 align
     - write, bit 1 reads back
     - 0
     - Train starts a full training. Align repeats only bit slip, framing, the repair
       decision and the identity check. Clear flags clears the write-refused and
       start-refused bits. Every write sets monitor to its bit 1.
       With monitor set after training, the TX is asked for PRBS7 and every trained lane's
       errors are counted. A write with bits 15:4 set is refused.
   * - 0x01
     - status
     - 0 busy, 1 done, 2 write refused, 3 retrain request, 4 clock Vref search failed,
       5 framing failed, 6 clock dead, 7 start refused, 8 repair request, 9 unrepairable,
       10 identity failed, 15:11 repair index
     - read
     - 0x8000
     - Bits 2 and 7 are sticky. A train or align request while busy, or an align request
       before any reference lane exists, is not acted on and sets bit 7. Bit 6 is
       ``clock_dead`` brought into ``clk_word``, so it reads only while the clock runs.
       Bit 3 is set by any errors-seen bit and by a forwarded clock lost outside training,
       and clears when a training or an alignment starts. Bits 8 to 15 are described in
       "Lane repair".
   * - 0x02
     - trained
     - 15:0 one bit a physical lane
     - read
     - 0
     - Lanes trained.
   * - 0x03
     - no window
     - 15:0 one bit a physical lane
     - read
     - 0
     - Lanes with no passing deskew run.
   * - 0x04
     - Vref 0 failed
     - 15:0 one bit a physical lane
     - read
     - 0
     - Lanes whose sampler 0 found no Vref run, or one that touches code 0 or 127.
   * - 0x05
     - Vref 1 failed
     - 15:0 one bit a physical lane
     - read
     - 0
     - The same for sampler 1.
   * - 0x06
     - align failed
     - 15:0 one bit a physical lane
     - read
     - 0
     - Lanes that found no bit slip, or did not deliver the framing word at the common slip.
   * - 0x07
     - timed out
     - 15:0 one bit a physical lane
     - read
     - 0
     - Lanes given up because a step overran its budget.
   * - 0x08
     - errors seen
     - 15:0 one bit a physical lane
     - read
     - 0
     - Trained lanes in use that made errors while monitored. Any bit set, the spare's
       included, raises the retrain request.
   * - 0x09
     - clock Vref
     - 6:0 code
     - read/write
     - 64
     - Vref code of the clock amplifier.
   * - 0x0a
     - common slip
     - 3:0 slip
     - read/write
     - 0
     - Slip added to every lane, set by framing.
   * - 0x0b
     - reference lane
     - 4:0 lane, 5 valid
     - read
     - 0
     - The physical lane that the others slip against.
   * - 0x0c
     - short time-out
     - 4:0 lane, 8 on
     - read/write
     - 0
     - Divides one lane's step budgets by eight, for testbenches only. A lane above 16 is
       refused.
   * - 0x0d
     - spare
     - 0 trained, 1 no window, 2 Vref 0 failed, 3 Vref 1 failed, 4 align failed, 5 timed
       out, 6 errors seen, 7 in use
     - read
     - 0
     - The spare's flags, as bit 16 of the lane masks would be. Bit 7 is set while the
       repair index is below 16.
   * - 0x0e
     - identity failed
     - 15:0 one bit a logical lane
     - read
     - 0
     - Logical lanes that delivered another word than their own identity word in the last
       identity check. Cleared when a training, an alignment or an identity check starts.
   * - 0x20 + lane
     - deskew
     - 6:0 fine, 7 coarse
     - read/write
     - 0
     - The lane's deskew code.
   * - 0x40 + lane
     - Vref
     - 6:0 sampler 0, 14:8 sampler 1
     - read/write
     - 0x4040
     - The lane's two Vref codes (64 each at reset).
   * - 0x60 + lane
     - slip
     - 4:0 slip
     - read/write
     - 0
     - The lane's bit slip (0 to 31). The reference keeps 16, unless the role passed to a
       lane already aligned.
   * - 0x80 + lane
     - errors
     - 15:0 count
     - read
     - 0
     - Errors of both samplers while monitored, saturating at 0xffff. An idle spare and a
       repaired lane count none. Cleared when a training or an alignment starts.

Training
--------

A write of the train bit starts the sequencer. It asks the TX for PRBS7, waits 64 word cycles
for the pattern, and trains the 17 physical lanes one at a time from lane 0, the spare last.
The TX sends the training patterns on every physical lane with no word shift, so every lane
trains whatever the repair index. Each code is held for 16 word cycles to settle and then for
128 word cycles (1024 bits of each sampler), while the errors of both samplers' own PRBS7
checkers are summed. Each lane runs these steps in order:

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - step
     - what it does and what it sets
   * - deskew 1
     - With both Vref codes at 64, the fine code is swept from 0 to 127 at coarse 0 and then at
       coarse 1. Runs that touch fine code 0 or 127, and runs shorter than 8 codes, are
       dropped. The widest run on which both samplers pass is kept, or else the wider run of
       either sampler alone. Its centre is written to the lane's deskew register. With no run
       the lane is flagged for no window and given up.
   * - Vref
     - At that deskew code, both samplers' Vref codes are swept from 0 to 127 side by side,
       each judged on its own errors. Each Vref code is set to the centre of its sampler's
       zero-error run. A sampler with no run, or with a run that touches code 0 or 127, is
       flagged, its code returns to 64 and the lane is given up.
   * - deskew 2
     - The deskew sweep again with the trained Vref codes, both samplers passing. It sets the
       lane's deskew register, or flags no window.
   * - clock Vref
     - Only on the first lane that passes deskew 2, which becomes the reference lane with
       slip 16. The clock Vref code steps down from 64 to the first failing code and then up
       from 65 to the first failing code, and the centre of the passing codes is written to the
       clock Vref register. A search that passes at code 0 or 127, or fails at 64, is flagged
       and keeps the last passing code. A code off the clock pad's swing stops the forwarded
       clock, and a watchdog on ``clk_ref`` puts the last passing code back. The reference lane
       then runs deskew 2 once more with the new clock code. If it fails there, it gives up the
       role and the clock code returns to the one in use before the search.
   * - bit slip
     - Every other lane tries slips 0 to 31 until its words equal the reference lane's for
       64 words in a row, while the reference's own checkers are watched (see below). It sets
       the lane's slip register, or flags the lane as align failed.
   * - framing
     - After the last lane the TX is asked for the framing word, and the common slip is
       stepped from 0 to 15 until more than half of the trained lanes deliver it for 16 words.
       A trained lane that does not deliver it at that slip, the reference included, is
       flagged as align failed. If no slip works, framing failed is set and no lane stays
       trained.
   * - identity
     - After the repair decision (see "Lane repair"), unless it changed the repair index, the
       TX is asked for the lane identity word. After 64 words to settle, every logical lane
       whose physical lane is trained must deliver its own identity word for 16 words. A
       mismatch sets identity failed and the lane's bit in register 0x0e.

The sequencer then reports done and asks the TX for data, or for PRBS7 while the monitor bit is
set or a repair request is pending. Writing the align bit repeats only bit slip, framing, the
repair decision and the identity check, for the lanes that are trained and for those that
failed only their alignment. The repaired lane is the exception. It keeps its flag and stays on
the spare until a training, so that a marginal lane does not move in and out of the spare.

During every slip compare the reference lane's own two PRBS7 checkers are watched as well. A
mismatch while the reference erred says nothing of the lane under test, so the reference is
checked over 128 words first and the same slip is tried again. A lane may ask for three such
checks. A reference that errs during its check, or errs in a failing compare once the three
checks are used, gives up the role and is flagged as align failed. The lowest other lane
already aligned to it in this pass becomes the reference. With none, the lane under test becomes
the reference with slip 16. Framing is judged by
most trained lanes for the same reason, so that one marginal lane neither sets the common slip
nor fails the framing.

The forwarded clock can stop, for instance at a clock Vref code off the clock pad's swing. Each
lane's elastic buffer is held while ``clock_dead`` is set and released again as at reset, because
runt edges as the clock stops and starts reach the lane clocks and the shared clock in different
numbers. A stop outside training sets the retrain request, and an alignment brings the lanes
back. A stop too short for the clock monitor (32 ``clk_ref`` cycles without a beat) is not
seen, and then the buffers are not released again.

Training time
~~~~~~~~~~~~~

No run has measured the time of a whole training. The figures below are computed from the RTL's
loop bounds at 8 ns a word cycle, for a training in which no lane is flagged.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - part
     - ``clk_word`` cycles
     - time
   * - one code (write, 16 to settle, 128 to count, evaluate)
     - 146
     - 1.17 us
   * - deskew sweep, 256 codes
     - 37,376
     - 299 us
   * - Vref sweep, 128 codes
     - 18,688
     - 150 us
   * - one lane through deskew 1, Vref and deskew 2
     - 93,446
     - 748 us
   * - clock Vref search, a run of w passing codes
     - 146 (w + 2), at most 18,688
     - at most 150 us
   * - bit slip of one lane, a try
     - 82, at most 2,624
     - at most 21 us
   * - reference check and the slip tried again
     - 210, at most 3 a lane
     - 1.7 us each
   * - framing, 64 to settle and 34 a try
     - at most 608
     - at most 4.9 us
   * - repair decision and identity check, 64 to settle and 16 to compare
     - 82
     - 0.66 us
   * - whole training of 17 lanes
     - 1.63 to 1.69 million
     - 13.0 to 13.5 ms
   * - alignment of 17 lanes
     - 1,609 to 42,791
     - 13 to 342 us

The whole training is the three sweeps of 17 lanes, the reference lane's clock Vref search and
its second deskew 2, 16 slip searches, framing and the identity check, with no reference check.
The range covers the width of the clock's passing run and the slip tries. An alignment is the
16 slip searches, framing and the identity check. A repair adds one alignment to the training
that asked for it, besides the host's write of the TX repair register. Each stop of the
forwarded clock during the clock Vref search adds time but no word cycles, because
``clk_word`` stops with it. The watchdog ends a stop after a little over 32 ``clk_ref``
cycles.

Each step has a budget of one word cycle more than its nominal length for every code or try,
plus 64 word cycles. The clock Vref search also has room for two restores, and the bit slip for
three reference checks of 214 word cycles each. The step timer restarts whenever the step or the
lane changes and at the repair decision. A step that overruns gives up its lane with the
timed-out flag. An overrun of framing sets framing failed and flags every trained lane as timed
out, and an overrun of the identity check sets identity failed. No sweep reaches its budget on
its own.

==============================  =============================
step                            budget (``clk_word`` cycles)
==============================  =============================
deskew 1, deskew 2              37,696
Vref                            18,880
clock Vref                      19,008
bit slip                        3,362
framing                         688
identity check                  144
==============================  =============================

Lane repair
-----------

The spare (physical lane 16) is a copy of a data lane on both dies, with its own wire at the
edge of the group beside lane 15. Repair shifts words, not wires. With a repair index r,
logical lane i travels on physical lane i below r and on physical lane i + 1 from r up, so the
spare carries logical lane 15 and lane r carries none. An index of 16 leaves the spare idle.
The shift is a 2:1 word multiplexer a lane in the logic, before the TX's 16:8 step and after
the RX's 8:16 step, so no analog path changes. The clock lane has no spare.

============  =======================================  ==================
repair index  physical lanes of logical lanes 0 to 15  idle physical lane
============  =======================================  ==================
16            0 to 15                                  16 (spare)
r (0 to 15)   0 to r - 1, then r + 1 to 16             r
============  =======================================  ==================

The RX sets its own index. After framing, every training and alignment makes the repair
decision on the physical lanes' trained flags:

- With every data lane trained, the index is 16.
- With exactly one data lane untrained (no window, Vref failed, align failed or timed out) and
  the spare trained, the index is that lane's.
- Otherwise the index is 16 and the unrepairable bit (status bit 9) is set.

When the decision changes the index, the RX shows the new one in status bits 15:11, raises the
repair request (status bit 8 and ``repair_request``) and ends at once. The TX is kept on PRBS7,
because its repair register refuses writes while it sends data. The alignment that follows ends
with the identity check. Every lane sends the same PRBS7 and framing word, so an index that
differs between the dies would pass slip and framing. The identity word is put in before the TX
shift and checked after the RX shift, so it catches that. A pass clears the request and lets the
TX send data. A mismatch sets identity failed (status bit 10) and the logical lanes' bits in
register 0x0e, and a pending request stays. With the index unchanged, the identity check runs at
the end of every training and alignment.

The host answers a repair request as follows:

1. Read the RX status register. With bit 8 set, take the index from bits 15:11.
2. Write that index into the TX repair register (0x02) over the TX register port and read it
   back. The TX takes it only while its pattern is not data, which the pending request ensures.
3. Write the align bit into the RX control register and wait for done.
4. Read the RX status again. With bits 8 and 10 clear the repair is in place and the TX sends
   data. With bit 10 set, register 0x0e names the logical lanes that delivered another lane's
   word, and the host writes the TX index again and repeats the alignment.

A request can come from a training, from an alignment (a lane that fails its slip search) or from
a training in which the repaired lane trains again, whose words then move back from the spare. The
same sequence serves every case.

Two lost data lanes, or one lost data lane and a lost spare, cannot be repaired. The RX then sets
the unrepairable bit and an index of 16, and the other lanes run. The logical lanes of the lost
physical lanes deliver no useful words, and their physical lanes' flags say why. A framing
failure leaves no lane trained and so also reads as unrepairable. Training never waits on a
repair.

In mission mode the spare behaves as follows:

- The TX of an idle spare, and that of a repaired lane, sends a static 0, which draws no
  current into the grounded termination.
- The spare's RX clocks keep running, so that its elastic buffer stays in step for a later
  repair. It is trained at every training like any other lane, and register 0x0d shows whether
  it could take over.
- The error monitor and the error counters leave out an idle spare and a repaired lane, so a
  dead idle spare raises no retrain request.

Electrical results
------------------

Unless a hand run is named, every figure below comes from one run of ``bash .ci/run`` on a clean
clone of commit 6867746 (2026-12-24, all eight cores, empty HOME), which ran ``signoff run`` on
both configurations side by side. The README (Results) gives its verdicts and time. Transistor figures are from the schematic with estimated wire loads, except the
sampler pair, which is drawn and simulated from its extracted netlist (Magic, capacitance only)
in every bench. Model figures come from the lane model of each corner, which the blocks bench
measured in the same run. CI prints every row, and ``signoff/pending`` holds each one not met
with its reason.

.. list-table::
   :header-rows: 1
   :widths: 19 15 11 11 11 33

   * - row
     - limit
     - tt
     - ss
     - ff
     - source
   * - PRBS7 errors
     - 0, over at least 254 bits
     - 0 of 264
     - 0 of 272
     - 0 of 272
     - extracted pair in the schematic lane, lane bench
   * - pad eye height
     - at least 150 mV
     - 420 mV
     - 403 mV
     - 428 mV
     - schematic lane with the extracted pair, lane bench
   * - pad eye width
     - at least 0.7 UI
     - 0.95 UI
     - 0.95 UI
     - 0.96 UI
     - schematic lane with the extracted pair, lane bench
   * - model eye height error
     - at most 20% (tt, ss)
     - 0.8%
     - 2.1%
     - 0.8%
     - model against the schematic lane, lane bench
   * - model eye width error
     - at most 20% (tt, ss)
     - 2.1%
     - 2.1%
     - 0.0%
     - model against the schematic lane, lane bench
   * - energy per bit (stretch)
     - at most 8 pJ/bit (tt)
     - 6.47 pJ/bit
     - 5.54 pJ/bit
     - 7.72 pJ/bit
     - schematic lane with the extracted pair, lane bench
   * - deskew step
     - at most 25 ps
     - 10.8 ps
     - 15.2 ps
     - 7.5 ps
     - schematic, blocks bench, both coarse settings
   * - deskew range
     - at least 520 ps
     - 974 ps
     - 1347 ps
     - 748 ps
     - schematic, blocks bench, worse coarse setting
   * - phase margin (estimate)
     - at least 126 deg (stretch 180 deg)
     - 221 deg
     - 212 deg
     - 225 deg
     - model, blocks bench
   * - phase margin with RX supply noise (stretch)
     - at least 126 deg
     - 0 deg
     - 0 deg
     - 17 deg
     - model, blocks bench (unmet, pending ``phase_margin_supply``)
   * - lanes trained
     - 16
     - 16 and the spare
     - 16 and the spare
     - 16 and the spare
     - RTL on the model, blocks bench (17 lanes)
   * - lane-to-lane skew
     - at most 0.1 UI
     - 0.025 UI
     - 0.033 UI
     - 0.026 UI
     - RTL on the model, blocks bench, over the 17 lanes
   * - sampler threshold error
     - at most 12 mV
     - 0.5 mV
     - 1.0 mV
     - 4.0 mV
     - extracted pair, sampler bench
   * - threshold error, 8 seeds
     - at most 12 mV
     - 0.4 to 5.0 mV
     - 1.3 to 6.9 mV
     - 0.6 to 4.9 mV
     - extracted pair, sampler bench
   * - pair resolution
     - at most 5 mV
     - 0.5 mV
     - 29 mV
     - 0.25 mV
     - extracted pair, pair bench
   * - sampler pair area
     -
     - 2,564 um2
     -
     -
     - drawn layout, signoff lvs
   * - sampler pair wiring
     -
     - 336 fF
     -
     -
     - extracted layout, signoff pex

Transistor lane
~~~~~~~~~~~~~~~

The lane runs with the codes that the logic trained on the committed corner model (lane 0 of
the bench given no package skew). Its forwarded clock runs on a line of the coupled channel
whose two neighbours send the victim's own PRBS7, as every lane does in training. Their
crosstalk moves the clock pad's crossings by up to 57 ps (rising) and 69 ps (falling) peak to
peak at ss, and the first demultiplexers take the sampler outputs with at least 420 ps of setup
and 413 ps of hold there (design notes, Forwarded clock on the coupled line). Each sampler's
clock edge falls 181 to 221 ps after the pad's data edges on average, and 145 to 246 ps after
them edge by edge. The training picks coarse 0 at every corner (fine codes 48, 58 and 61 at tt,
ss and ff).

The transistor lane compares 264 to 272 bits at each corner, every PRBS7 position on both
samplers (``prbs_sampler_pairs`` = 254). Zero errors over a few hundred simulated bits prove no
low error rate. The devices of ngspice add no noise in a transient run, so the transistor lane
shows a noise-free eye, and a rate can only come from the model as an estimate (see "Phase
margin").

Energy per bit is one lane with a sixteenth of the clock lane and of the spare, on transistors.
It is a stretch row judged at tt only. It includes a sixteenth of each die's supply clamp
(0.009 fJ a bit at tt). The spare's TX holds a static 0, so only its leakage counts, and its
receiver keeps its clocks running. The receiver's share is estimated from the victim's receiver
as the part of its energy that does not follow the data (2.16, 1.99 and 2.57 pJ a bit time at
tt, ss and ff, against 2.23, 2.03 and 2.64 for the victim's receiver), so the spare adds about
0.13 pJ/bit to each data lane (design notes, Spare lane, analog side).

Pad discharge
~~~~~~~~~~~~~

A run of ``taskset -c 6 make pad-discharge`` (2026-12-23, schematic with the gate-tied PMOS
in the secondary and the extracted sampler pair) zaps each receiver pad of an unpowered die
with 4 A in 185 ps (design notes, Protection). The time constants are from
``taskset -c 6 make esd-check`` on the same day and netlists. The limit is the one we chose in
the absence of a transient oxide figure in the kit.

==============================================  ========  ========  ========  ========
row                                             limit     tt        ss        ff
==============================================  ========  ========  ========  ========
gate stress behind the secondary, worst (V)     < 2.0     4.06      4.75      3.55
gate stress without the secondary, worst (V)              19.23     19.90     18.91
pad to gate time constant, worst (ps)           <= 10     7.69      8.36      7.02
==============================================  ========  ========  ========  ========

The discharge limit is unmet with the secondary at its present sizes, on both receiver pads
in a positive zap at every corner. ``make pad-discharge`` checks it and fails. It is not part
of ``make esd-check`` or ``make test``, and ``make esd-check`` passes on the clamp and the
time constants.

Phase margin
~~~~~~~~~~~~

The phase margin is an estimate of the lane model at a BER of 1e-12 (Q = 7.03), assuming 8 ps
rms random jitter on the sampling clock and 2 mV rms noise at the sampler input, with ISI from
the whole pulse response and both neighbours in odd mode. It follows equation (1) of A High
Speed MUX/DEMUX Chip using ECL Macrocell Array (section III), [1 - (ts + th)/T] x 360 deg, where the passing window T - ts - th is the span of deskew codes
that pass on both samplers, read through the deskew table, less the sampler aperture.

The sampler aperture comes from 20 mV steps on the extracted pair, the width that holds 10 to
90% of the input's weight (62.3, 77.5 and 45.7 ps at tt, ss and ff, behind the secondary), and the decision instant
from the centre of that window (design notes, Small-step aperture and clock supply sensitivity).

The blocks bench prints two more estimates at every corner. With the neighbours sending their
own random data the margin is 181.9, 172.2 and 191.3 deg at tt, ss and ff. With 10 mV rms of RX
supply noise it is 0, 0 and 16.8 deg, against the stretch row's 126 deg. There the noise
reaches the sampling clock through the delay sensitivity of the whole RX clock path (clock
amplifier, spine and deskew cell at the lane's code), 3.5, 4.2 and 2.9 ps/mV from the clock
path runs at 1.14 and 1.26 V, while nothing in the data path follows it. The lane tolerates
far less RX supply noise on its clock path than 10 mV rms (pending ``phase_margin_supply``).

Sampler pair
~~~~~~~~~~~~

The sampler pair is drawn by ``layout/sampler_pair.py``. It measures 135.9 by 18.9 um. Its area
(``sampler_pair.area_um2``) and its wiring (``sampler_pair.wiring_fF``) are in the table, and
13 fF of that wiring sits on each latch output. DRC and LVS are clean, and the planted swap of
the vref labels was caught by LVS.

The drawn pair has a systematic offset of -10 to -16 mV (blocks bench), which Vref training
takes out with the mismatch offsets.

The pair's resolution is missed at ss and stands on the pending list. The bench centres each
sampler's steps on its own threshold and places the bits on the pair's decision instant (a phase
search). The pair's hysteresis at ss is 3.6 mV, but its outputs still integrate when the next bit
arrives. The design notes (Sampler pair layout) give the attempts and the next step.

Deskew
~~~~~~

The deskew cell gives 340, 481 and 251 ps of coarse delay at tt, ss and ff, and a CK to CKB
spacing error within 4.8 ps over every fine code at coarse 0 and the six codes measured at
coarse 1 (0, 1, 63, 64, 126 and 127). The blocks bench builds the rest of the coarse-1 row
from coarse 0 and those six offsets (design notes, CI cost). The RX clock path from the clock pad to the
samplers, the deskew cell at its trained code included, moves by 419 ps between 1.14 and 1.26 V
at tt (``deskew_supply_ps``, used by the logic bench's drift case). The logic counts
the errors that such a drift causes, flags the lane and asks for a retrain.

Logic results
-------------

The logic bench, reset test and flow rows come from the CI run of 6867746 named under
"Electrical results", with lane repair in both tops. The flow rows
give the worse of the two tops, each routed by the kit's stock OpenROAD flow. The design notes
(Logic flow) give each top's figures.

.. list-table::
   :header-rows: 1
   :widths: 25 20 12 43

   * - row
     - limit
     - figure
     - source
   * - logic bench failures
     - 0
     - 0
     - RTL on the model, logic bench
   * - logic bench cases
     - at least 3
     - 48
     - logic bench (26 cases on the first pair of corner models, the 11 that read corner
       figures on the other two)
   * - unknown outputs after reset
     - 0
     - 0
     - Icarus reset test
   * - route violations
     - 0
     - 0
     - both logic tops, flow bench
   * - setup slack, slow
     - at least 0 ns
     - 0.060 ns
     - routed logic, OpenRCX parasitics, 5% derate, flow bench
   * - hold slack, slow
     - at least 0 ns
     - 0.165 ns
     - as above
   * - setup slack, fast
     - at least 0 ns
     - 1.137 ns
     - as above
   * - hold slack, fast
     - at least 0 ns
     - 0.023 ns
     - as above
   * - lanes delivered after repair
     - 16
     - 16
     - logic bench, the fewest over lost lanes 0, 7 and 15 and the three corner models

Plots
-----

Each plot is drawn by its make target and committed under ``doc/plots``.

The channel's analytic S-parameters (the victim S21 and the far-end crosstalk from one
neighbour) against the 1 GHz targets of 4 dB loss and -24 dB crosstalk, without pads, drawn by
``make channel-plot``.

.. image:: plots/channel.png
   :width: 70%

The receiver pad eye at tt over the 264 compared bits of the lane in the table above, drawn by
``python3 -m electrolane.plots eye`` from the lane bench's run folder of the CI run of 1d15917.
``make eye`` draws the same picture after running the lane at tt itself.

.. image:: plots/eye_tt.png
   :width: 70%

The bathtub of the ss corner model, both samplers' estimated BER against sampling phase with the
assumptions of "Phase margin", drawn by ``make bathtub`` from the committed ss corner model.

.. image:: plots/bathtub_ss.png
   :width: 70%

The training trace of lane 0, drawn by ``make training-plot`` (in ``tb/tb.mk``) from the logic
bench's nominal case on the bench's own test parameter files in ``tests/cases``, not on a corner
model. It shows the errors at each deskew code of the first sweep and of the reference lane's
two sweeps with trained Vref codes, the Vref sweep of both samplers and the clock Vref search.

.. image:: plots/training_trace.png
   :width: 80%

The layout of the sampler pair, drawn by ``make layout-plot``.

.. image:: plots/sampler_pair_layout.png
   :width: 100%

IBIS-AMI package
----------------

``make package`` builds ``build/package``: the IBIS file of both dies at tt, ss and ff (typ, min
and max), the receiver's .ami file, its shared library and its three corner parameter files.
The package's own README says how a package or board team loads it. The receiver trains its
deskew and Vref codes on the first 512 bits of GetWave by the logic's rules, then decides with
those codes, its corner's offsets and aperture, and returns the wave referred to its trained
threshold, so that a host slicing at zero sees the sampler's decisions. With pyibis-ami's
stimulus at a channel gain of 1 the eye is wider than the Vref ladder, so both Vref runs touch
the ladder's ends and the receiver keeps code 64, as the silicon's search would. The bits are
still decided correctly. A run of ``taskset -c 7 make -s ibis`` on beaa910 (2026-12-23,
schematic netlists with the extracted sampler pair) gave the following at tt.

=====================================  ===============================
figure                                 tt
=====================================  ===============================
pull-down current at 0.6 V             11.85 mA
ramp into 50 ohm, rising and falling   0.365 V in 23.2 and 24.4 ps
=====================================  ===============================

C_comp is taken at 1 GHz with the pad at a quarter of the supply. A receiver pad's C_comp
holds everything on it: the primary diodes, the pad metal, the termination, the 100 um wire,
the secondary and the gates behind it (the sampler pair at a data pad, the clock amplifier's
input pair at the clock pad). The driver's and the samplers' figures are the mean of their
two states. C_comp's min and max are the smallest and largest of the three corners, as IBIS
orders them, so here they come from ff and ss. The other tables keep min at ss and max at ff.
The same run gave these against the 200 fF of pad and ESD that the channel model carries at
each end.

==========================  ===============  ======  ===============  ======
pad                         min              typ     max              budget
==========================  ===============  ======  ===============  ======
TX, data and clock          279 fF (ff)      301 fF  327 fF (ss)      200 fF
RX data                     226 fF (ff)      245 fF  264 fF (ss)      200 fF
RX clock                    251 fF (ff)      267 fF  283 fF (ss)      200 fF
==========================  ===============  ======  ===============  ======

Every pad is over the budget at every corner, so the channel model understates the load at
both ends. Hand runs of the same bench at tt with parts taken out (2026-12-23) split the RX
data pad's 245 fF into 192 fF of ``pad_esd``, 29 fF of termination and wire, 7 fF of the
secondary and 17 fF of the sampler pair. The clock amplifier's input pair adds 39 fF at the
clock pad, and the driver adds about 109 fF to its pad. The pad metal of ``pad_esd`` was
sized for 200 fF with the secondary alone, leaving out the termination, the wire and the
gates.

Not covered
-----------

Each entry of the pending list (``signoff/pending``) is given here with its state.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - entry
     - state
     - what stands
   * - ``sampler_pair:spec:resolution``
     - unmet
     - The drawn pair resolves 29 mV at ss against 5 mV, because of the drawn wiring on its
       outputs. Three attempts are recorded in the design notes (Sampler pair layout), and a
       compact core wired locally is next.
   * - ``phase_margin_supply``
     - unmet
     - With 10 mV rms of RX supply noise through the RX clock path the margin falls far below
       the stretch row.
   * - ``crossed_sampler_drawn``
     - not run
     - The crossed corners of the sampler pair ran on the schematic before it was drawn and
       resized, and not again on the drawn pair.
   * - ``ci_time``
     - unmet
     - A clean clone of 6867746 ran CI in 32.1 minutes on eight cores against 30. The last run
       on two cores (8e33abb) took 112.2 minutes against the 100 aimed at. The README (Results)
       gives the runs.
   * - ``esd_protection``
     - unmet
     - Every receiver gate sits behind its secondary and every Vref input behind its twin,
       but in ``make pad-discharge`` the gates behind the secondary reach 3.4 to 4.8 V
       against 2.0 V (Pad discharge above).
   * - ``supply_tracking``
     - not built
     - The logic counts errors after a supply or temperature drift, flags the lane and asks for
       a retrain, but does not track the drift.
   * - ``rx_clock_regulator``
     - not built
     - The regulated rail of the RX clock spine and deskew cells, and the clock amplifier
       referenced to the clock pad's own average.
   * - ``repair_clock_loss``, ``tx_repair_identity``, ``clock_vref_write_guard``, ``clock_gap_phase``
     - not built
     - A clock loss inside an alignment or a training, a TX reset after a repair, a host write
       that stops the forwarded clock, and clock gaps at one reference phase are not handled
       or not cased in the logic bench.
   * - ``protection_targets``
     - not built
     - No charged-device or human-body level is stated for the pads, the pad-discharge gate
       limit is a DC figure, and no human-body pulse goes into a receiver pad.
   * - ``offset_procedure``, ``supply_pair_code``, ``earliest_window``
     - not built
     - The threshold row is judged at the sampler bench's own Vref codes, the clock path's
       supply pair at a deskew code the lanes do not use, and training takes the widest
       window rather than the earliest.

These checks were not run:

- No transistor bench runs the spare lane or its edge wire. The spare's channel line is written
  (one neighbour, 3.86 dB loss and -23.8 dB crosstalk at 1 GHz) but the lane model and the AMI
  receiver treat every lane as a middle line. No case forces a hand-over of the reference
  during an alignment.
- The routed logic was not streamed to GDS, and neither DRC nor LVS was run on it (the flow's
  ``make lvs`` fails as installed). The routed logic was not timed by signoff's own timing.
- Mismatch is drawn only in the sampler bench (8 fixed seeds a corner). No mismatch run was
  made of the deskew cell, the Vref ladder, the clock amplifier or the spine, and none at the
  crossed corners.
- Only the sampler pair is drawn. The deskew cell, the whole clock path (clock buffer, clock
  amplifier and spine) and every other block are simulated on the schematic with estimated wire
  loads.
- The lane bench and the model were not run at the crossed corners, and the two dies were never
  at opposite corners on transistors. Only the logic bench's cross_corner case pairs the TX
  figures of one corner with the RX figures of another, on the model.
- The AMI receiver was loaded only through pyibis-ami in the unit tests, which drive it with the
  host's own stimulus centred on zero at channel gains of 1 and 0.5, and by no other host tool.
- The TX latches' own setup and hold times were not characterised, and no bench measures the RX
  divider's margin against the gap in which both deskew outputs are low at ss.
- The lane model's phase margin does not carry the forwarded clock's crosstalk. Its clock
  delay comes from a clock line whose neighbours hold still, and its estimate assumes 8 ps rms
  of random jitter alone, while the neighbours' data moves the clock pad's crossings by up to
  69 ps peak to peak at ss. Only the transistor lane runs the clock with switching neighbours.
- The channel is the project's own model, and no compliance with a standard is claimed.
