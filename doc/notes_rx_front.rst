RX front notes
==============

Design
------

The RX front holds the termination of every pad, the bias of the clock lane, the shared
Vref ladder, one Vref multiplexer per sampler (and one for the clock amplifier) and the
amplifier that restores the forwarded clock. Every block is schematic with junction
areas and estimated wire loads.

- ``rx_term`` is four rppd legs of 200 ohm in parallel (w 8 um, l 5.9 um each). Four
  legs keep the peak pad current of about 11 mA near 0.35 mA per um of resistor width.
  It reads 50.0 ohm at tt, 55.7 ohm at ss (wcs and 125 C) and 45.0 ohm at ff (bcs and
  -40 C).
- ``rx_bias`` takes the 20 uA reference into a diode nmos (4/1 um). ``nbias`` is that gate
  voltage through 10 kohm of rppd and 0.6 pF, so coupling on the line does not reach the
  diode. A matched nmos copies the current into a diode pmos (8/0.26 um), which is one
  unit of the clock amplifier's tail. ``pbias`` carries 1 pF to vdd against the tail's
  1 GHz coupling.
- ``vref_ladder`` is 300 identical rppd units of 41 ohm (w 8 um, l 1 um) from vdd to
  ground: 165 above ``tap127``, one between each pair of taps and eight below ``tap0``.
  Every part of the string is made of the same unit, head resistance included, so the
  taps stay exactly ratiometric (tap k is vdd x (k + 8)/300) at every corner. Each tap
  carries 159 fF for 1.06 mm of tap bus along the 16 data lanes and the spare.
- ``vref_mux`` is a 7-level binary tree, ``sel0`` at the taps and ``sel6`` at the output,
  with the select bits inverted inside. We chose the tree over a one-hot bank because it
  needs only seven inverters instead of a 7-to-128 decoder. The switches are nmos alone.
  Over 0.03 to 0.54 V a pmos of the same width with its bulk on vdd conducts 20 to 60 times
  less than the nmos (22 kohm against 2.5 kohm for 2 um at 0.54 V), so it would add
  capacitance and no conduction. The three levels at the taps use 4 um and the four
  levels near the output 8 um. The hold capacitor is 4.1 pF of cap_cmim (52 x 52 um).
- ``rx_clkamp`` is a pmos pair (32/0.13 um) on a 300 uA tail (15 bias units) with diode
  nmos loads. The two drain currents are mirrored once (nmos) and twice (nmos, then pmos)
  into two push-pull nodes with a ratio of two, so each node is pulled down by one side
  and up by the other. A weak latch across the two nodes (0.3/0.6 um) makes them switch
  on the difference of the currents. Two inverters then drive ``ck`` and ``ckb``, with
  cross-coupled inverters between the middle nodes (half strength) and between the
  outputs (a third). The last inverter (3/6 um) drives the spine's first stage
  (2.2/1.1 um, see Clock spine) and 50 fF of wire.
- ``clock_rx`` (in ``lane/``) is ``pad_esd``, ``rx_term``, 15 fF for 100 um from the pad
  to the amplifier, and ``rx_clkamp``.

The clock's reference ``vrefclk`` comes from its own ``vref_mux``. Its code is trained
like a sampler's, so it follows the TX die's levels. A fixed ratiometric tap would sit
28 mV off the clock's mid level with the TX die at 1.26 V and the RX die at 1.14 V.

Ladder current
~~~~~~~~~~~~~~

The ladder draws 97 uA at tt (86 uA at ss, 110 uA at ff), 116 uW shared by 16 lanes and
33 multiplexers. Its source impedance is 2.2 kohm at the middle taps and 3.1 kohm at
``tap127``. This is of the order of the multiplexer path, so more current would shorten
the settling by less than a third, while a tenth of it would make the ladder the slower
part. The power is well under 1% of a lane's energy budget. The multiplexers draw no DC
current from the taps.

Multiplexer path
~~~~~~~~~~~~~~~~

The on-resistance of the selected path (three 4 um and four 8 um switches in series,
from a DC sweep of single switches) is:

====== =========== =========== ===========
corner at 0.03 V   at 0.3 V    at 0.54 V
====== =========== =========== ===========
tt     0.9 kohm    1.6 kohm    6.1 kohm
ss     1.2 kohm    2.5 kohm    12.6 kohm
ff     0.7 kohm    1.2 kohm    3.2 kohm
====== =========== =========== ===========

The top taps are the slowest because the nmos has the least overdrive there.

Clock spine
~~~~~~~~~~~

``rx_clkdist`` takes ``ck`` and ``ckb`` from the amplifier to the 17 deskew inputs (16 data
lanes and the spare). Each phase is four inverters (2.2/1.1, 6/3, 16/6 and 44/16 um) with
cross-coupled keepers on the second and last stages, and 159 fF of line, 9 fF of it the pitch
past lane 15 to the spare. The driver was sized for 16 lanes, before the spare. The PMOS of the last two stages are drawn in
fingers of at most 8 um (two for 16 um, six for 44 um). In the kit's model a wider single
PMOS finger loses drive, most at ss and -40 °C (42 uA per um for one 44 um finger against
122 uA per um for an 11 um one, at 0.57 V drain to source), which made the spine's rise
slow and cold. Every stage has its rise matched to its fall, so no stage cancels another
and the duty error does not move with temperature.

``benches/clkdist.sp`` (one real deskew and 15 input equivalents as load) gives:

=================== ============ ================ =============
corner              duty (ps)    delay (ps)       before (ps)
=================== ============ ================ =============
tt                  0.8          189              -9.0
ss                  0.8          262              -21.8
ff                  -0.3         142              -3.7
ss-wcs-1.14v-m40c   0.7          248              -31.7
ss-bcs-1.14v-125c   0.0          257              -16.5
ff-bcs-1.14v-125c   -0.3         176              -4.9
ff-wcs-1.26v-m40c   0.2          144              -5.8
=================== ============ ================ =============

The locked corners are ``build/run/mend-clkdist-{tt,ss,ff}`` and the crossings
``build/crossed/<crossing>/clkdist``. The gate width of a phase went from 105 to 103 um, so
the spine's power and area are unchanged to within a few percent. The design notes (Receive
side) give the slow crossing's delay before the change.

Ports
-----

============ ==================================================================
block        ports
============ ==================================================================
rx_term      pad vss
rx_bias      iref nbias pbias vdd vss
vref_ladder  tap0 ... tap127 vdd vss
vref_mux     tap0 ... tap127 sel0 sel1 sel2 sel3 sel4 sel5 sel6 vref vdd vss
rx_clkamp    in vrefclk pbias ck ckb vdd vss
clock_rx     pad vrefclk pbias ck ckb vdd vss
rx_clkdist   in inb out outb vdd vss
============ ==================================================================

Benches
-------

- ``rx_term.sp`` holds the pad at 0.28 V and prints ``term_ohm``.
- ``vref_ladder.sp`` is an operating point. It prints all 128 taps as ``tap_0`` to
  ``tap_127`` in volts, ``ladder_current_ua``, ``tap_step_max_mv`` and
  ``tap_step_min_mv``. The multiplexers are left out, as they take no DC current.
- ``vref_mux.sp`` drives the select bits through 1 kohm with 100 ps edges: code 0, then
  127 at 5 ns, 64 at 705 ns and 65 at 1005 ns. ``settle_0_127_ns`` and
  ``settle_64_65_ns`` are the last time that ``vref`` is 1 mV from its own tap, and
  ``settle_ns`` is the larger one. From 1100 ns a kit inverter drives a 1 GHz square wave
  into 5 fF on ``vref``, which stands for the kick of a StrongARM pmos input.
  ``vref_ripple_mv`` (peak to peak) and ``vref_error_mv`` (mean of ``vref`` minus
  ``tap65``) are taken over 1400 to 1500 ns.
- ``clkamp.sp`` feeds a 1 GHz sine through 50 ohm into ``clock_rx``, 350 mV peak to peak
  at the pad around the mid level (the open-circuit wave is twice that, around
  vdd x 50/108). ``pbias`` comes from ``rx_bias`` with 20 uA in parallel with 1 Mohm,
  and ``vrefclk`` from the ladder and a ``vref_mux``. The deck first finds the pad's
  mid level in an operating point and sets the nearest code, as training would, then
  runs 9 ns. ``ck`` and ``ckb`` each drive an 8u/4u inverter, 50 fF of wire, and 50 fF on
  that inverter's output. The delay runs from the pad crossing its mid level to ``ck``
  crossing vdd/2, and the duty error is the high time of ``ck`` minus half the period
  (negative when ``ck`` is high for less than 500 ps). Two more runs move the clock's mid
  level to 28 mV below and above ``vrefclk`` (``duty_error_vref_p28_ps`` and
  ``duty_error_vref_m28_ps``), and the bench prints the offset that it reached.

Results
-------

Schematic, estimated wire loads, no mismatch.

========================== ======== ======== ======== ==========
figure                     tt       ss       ff       target
========================== ======== ======== ======== ==========
term_ohm                   50.0     55.7     45.0     50
ladder_current_ua          97.1     85.7     109.9
tap_0 (V)                  0.0320   0.0304   0.0336   about 0.03
tap_127 (V)                0.540    0.513    0.567    about 0.54
tap_step_max_mv            4.00     3.80     4.20     4
tap_step_min_mv            4.00     3.80     4.20     4
vref_ripple_mv             1.58     1.41     1.84     under 2
vref_error_mv              0.001    -0.001   0.002
settle_64_65_ns            3.0      4.1      2.4
settle_0_127_ns            215      293      159
clkamp_delay_ps            358      435      310
clkamp_delay_fall_ps       360      435      307
clkamp_duty_error_ps       2.3      0.1      -2.4     under 15
clkamp_duty_error_ckb_ps   2.0      -2.9     12.1     under 15
clkamp_current_ua          1493     1403     1649
duty_error_vref_p28_ps     -70.7    -71.9    -69.3
duty_error_vref_m28_ps     66.8     68.9     69.7
========================== ======== ======== ======== ==========

At tt the clock lane's RX front draws 1493 uA in the amplifier (with its inverters),
43.6 uA in ``rx_bias`` (20 uA of reference, 20 uA mirrored and the 1 Mohm's share) and
97 uA in the ladder. The spine's first stage in the bench takes 153 uA.

The trained ``vrefclk`` lands within half a step of the pad's mid level (codes 61, 65 and
58 at tt, ss and ff, -1.9, -0.8 and +0.9 mV). Its own ripple from the amplifier's input
pair is about 1 mV.

CPU time of one run, single-threaded: ``rx_term`` and ``vref_ladder`` about 1 s,
``vref_mux`` 200 s at tt, 330 s at ss and 250 s at ff, ``clkamp``
270 s at tt, 267 s at ss and 252 s at ff.

Problems met
------------

- With the first plan's 2 pF hold capacitor, the 5 fF kick gave the ripple that 6 fC on
  2 pF predicts (design notes, Receive side). We raised the capacitor to 4.1 pF so that
  ff (1.26 V and bcs capacitance) stays under 2 mV. This doubles the settling time
  (``settle_0_127_ns`` in Results, against 127 ns at tt with 2 pF), so the training must
  wait about 300 ns after a large code change at ss. The capacitor scales with the
  sampler's true kick charge, which the design notes (Sampler pair layout) give for the
  drawn pair at tt.
- The first amplifier (16 um pair, 200 uA tail) had -19 ps of duty error at ``ckb`` at ss
  (``ck`` in the design notes, Receive side). Its pair needs about 250 mV to steer the
  tail fully at ss, and each push-pull node rises through two mirrors but falls through
  one, so both phases rose late. A wider pair and a 300 uA tail fixed ss but left a
  large duty error on ``ckb`` at ff, because ``ck`` and ``ckb`` each followed one
  push-pull node against a fixed threshold. The weak latch across the push-pull nodes,
  together with the cross-coupled inverters at the middle nodes and at the outputs,
  makes both phases switch on the difference of the two nodes.
- Smaller mirror devices and larger inverters (for a faster amplifier) made the duty
  error worse (-75 ps at ``ckb`` at ss), and a half-strength latch at the middle nodes
  without the output latch added hysteresis (+67 ps at ``ck`` and -129 ps at ``ckb``
  at ss). Both were dropped.
- In a bench, a top-level node named ``vdd`` next to any ``.param`` line of the deck
  left the whole ladder without current in ngspice, although the ``.param vdd`` of the
  header alone does not. The benches name the supply node ``supply`` (or ``vdda`` and
  the like).

Open items
----------

- The amplifier's delay is long (``clkamp_delay_ps`` in Results). It comes mostly from
  the slope of the 350 mV sine and the mirror poles, and is common to all lanes, so
  deskew training takes it out. Its spread over corners goes into the model's clock path delay.
- The multiplexer's settling after a jump from code 0 to 127 (``settle_0_127_ns`` in
  Results) is longest at ss. The training sequencer must allow for it.
- The termination's own capacitance (about 20 fF of rppd) adds to the pad's 200 fF and
  is not yet in the channel budget.
- No mismatch run has been made of the ladder or the amplifier.
- Behind its secondary the amplifier's ``ck`` has -14.34 ps of duty error at ss-wcs-1.14v-m40c
  (``ckb`` 7.15 ps, 53f46b0, Crossed corners), within its 15 ps. Before the secondary it had
  -15.3 ps (``ckb`` 8.1 ps)
  and +11.8 ps at ff-bcs-1.14v-125c. With the spine now within 1 ps, the clock path of the
  receiver stays inside its 15 ps share at every crossing, but the amplifier alone is 0.3 ps
  past its own budget there. The wave of that run shows two parts. The difference of the
  push-pull nodes crosses zero with a high time 10 ps shorter than the pad's, and the two
  inverters after it take 10 ps more at -40 °C while they add 6 ps at 125 °C, because the
  push-pull nodes swing slowly through the first inverter's threshold. The trained
  ``vrefclk`` sits 1.6 mV below the pad mid level at that crossing, which is worth about
  +4 ps, so the amplifier itself is near -20 ps there. Two changes were tried at
  ss-wcs-1.14v-m40c and ff-bcs-1.14v-125c and not kept. A first inverter with a 2.6 um PMOS
  moved both corners by -6 to -10 ps (-25.9 and +5.7 ps), and output cross-coupling at two
  thirds of the last inverter gave -17.3 ps. The spread between cold slow and hot fast needs
  faster push-pull nodes or a threshold that follows the two nodes' crossing. A third
  attempt gave both edges of each push-pull node the same mirror path. It met the crossing
  but made the duty error worse at tt and ss, and was not kept (design notes, Clock
  amplifier, third attempt). The miss stands on the pending list.
- ``clkamp.sp`` loads ``ck`` and ``ckb`` with an 8/4 um inverter, while the spine's first
  stage is 2.2/1.1 um. The bench load is the heavier one.
