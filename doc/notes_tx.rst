Transmit side notes
===================

Design
------

The transmit side takes the eight outputs of the RTL 16:8 step at 250 MHz and sends them
at 2 Gb/s through a source-series-terminated driver. One ``tx_clocks`` block serves all
17 lanes. It turns the 1 GHz bench clock into CMOS ``ck``/``ckb`` and divides it to
500, 250 and 125 MHz.

- ``tx_clkbuf`` splits ``ckin`` into two phases with an inverter and an always-on pass
  gate of matched delay, then runs two inverter chains with cross-coupled inverters at
  the second and third stages. The last stage is sized for 17 last stages, the divider
  and 1 mm of spine. Its p/n ratio was tuned for the duty cycle of ``ck``.
- ``tx_clkdiv`` is three ripple toggle flops (pass-gate master-slave with NAND reset) on
  ``ck``, ``ck2`` and ``ck4``. Each output pair is buffered for 16 serializers and
  1 mm of wire. With ``rstb`` low every output is low, and after release ``ck2`` rises on
  the first rising edge of ``ck``, ``ck4`` on the first rising edge of ``ck2``.
- ``tx_mux2`` (8:4 and 4:2 stages) holds ``d0`` in a latch open while its clock is low
  and ``d1`` in one open while it is high, and selects each latch only while it holds.
- ``tx_mux2_last`` takes both inputs in latches open while ``ck`` is low, so both are
  sampled on the rising edge of ``ck``. ``d0`` is sent while ``ck`` is high. ``d1`` passes
  a second latch open while ``ck`` is high and is sent while ``ck`` is low. This is the
  master-slave / master-slave-master arrangement of "A High Speed MUX/DEMUX Chip using
  ECL Macrocell Array", and the bit edges follow ``ck`` and ``ckb`` alone.
- ``tx_driver`` has a three-stage predriver and one pull-up and one pull-down switch,
  each with four rppd segments of 165 ohm in parallel (41 ohm, 83% of the output
  resistance). The switches are 288 um of pmos and 72 um of nmos because the lv pmos
  needs about 2.2 kohm um and the nmos 0.62 kohm um at low drain voltage. The last
  predriver (90 um pmos, 30 um nmos) drives the common gate of both switches at a fanout
  of 3, and its p/n ratio of 3 sets the duty cycle at the pad.
- ``pad_esd`` is the kit's ``diodevdd_2kv`` and ``diodevss_2kv`` and 139.7 fF of
  ``cparasitic`` for the pad metal, about 192.7 fF in all at 0.28 V. A receiver pad adds the
  secondary's 7.0 fF (design notes, Secondary in the lane).
- ``clock_tx`` is ``tx_mux2_last`` with ``d0`` on vdd and ``d1`` on vss, then the same
  driver and pad. The inputs reach only pass-gate diffusions, so the rails stand in for
  tie cells and the selector sees the same loads as in a data lane.

Ports
-----

============== ===========================================================
block          ports
============== ===========================================================
tx_clkbuf      ckin ck ckb vdd vss
tx_clkdiv      ck ckb rstb ck2 ck2b ck4 ck4b ck8 vdd vss
tx_mux2        d0 d1 ck ckb q vdd vss
tx_mux2_last   d0 d1 ck ckb q vdd vss
tx_driver      in pad vdd vss
pad_esd        pad vdd vss
tx_clocks      ckin rstb ck ckb ck2 ck2b ck4 ck4b ck8 vdd vss
serializer     d0 d1 d2 d3 d4 d5 d6 d7 ck ckb ck2 ck2b ck4 ck4b q vdd vss
lane_tx        d0 d1 d2 d3 d4 d5 d6 d7 ck ckb ck2 ck2b ck4 ck4b pad vdd vss
clock_tx       ck ckb pad vdd vss
============== ===========================================================

``lane/tx_clocks.spice`` also holds ``tx_clock_load``, the clock load of the lanes that a
bench does not build. It has the gate widths of the pass gates on each clock phase of
``tx_mux2`` and ``tx_mux2_last`` as MOS gates, and 15 fF of spine and stub per lane.

Timing
------

All dividers count rising edges, so every clock edge of the tree follows a rising edge of
``ck``. In words, for one ``ck`` period starting at a rising edge:

- ``tx_mux2_last`` closes both input latches and starts sending ``d0``. Half a period
  later it switches to ``d1``.
- ``ck2`` toggles 390 ps later (typical), and the 4:2 outputs ``f0``/``f1`` change about
  450 ps after the edge, in the middle of the period that the last stage gives them.
- ``ck4`` toggles about 200 ps after a rising edge of ``ck2``. The 4:2 latches close on
  the edges of ``ck2``, so the 8:4 outputs change 200 to 400 ps after the edge that
  closes one latch and about 1.6 ns before the other.
- The lane inputs change 500 ps after a rising edge of ``ck4`` and are taken at the next
  falling edge (``d0`` to ``d3``) and the rising edge after it (``d4`` to ``d7``).

The tight stage is the last one. Its inputs change once a period, so the window between
a change and the closing edge is the whole period less the ``ck`` to ``ck2`` delay, and
that delay grows by 1.4 times from typical to slow. The table gives the time from a data
crossing to the closing clock edge (setup) and from the edge to the next crossing (hold),
measured at mid supply in the lane bench. The latches' own setup and hold times were not
characterized, so these windows are upper bounds on the margin.

========================== ====== ====== ======
window (ps)                tt     ss     ff
========================== ====== ====== ======
last stage, setup          450    206    617
last stage, hold           506    736    363
4:2 on ck2 rise, setup     1637   1480   1742
4:2 on ck2 rise, hold      283    392    208
4:2 on ck2 fall, setup     613    446    727
4:2 on ck2 fall, hold      1306   1425   1222
8:4 on ck4 rise, setup     3494   3492   3495
8:4 on ck4 rise, hold      504    505    503
8:4 on ck4 fall, setup     1441   1414   1463
8:4 on ck4 fall, hold      2559   2586   2537
========================== ====== ====== ======

With 500 ps of hold and at least 1.41 ns of setup measured, the lane inputs may change
from shortly after a rising edge of ``ck4`` to about 1.9 ns after it, and the bit order
below holds. A change after the falling edge of ``ck4`` moves the
word boundary by four bits.

Bit order
---------

Serial bit 8n + k leaves on input ``dk`` of word n, so the first bit sent is ``d0``.
``python/electrolane/txbench.py`` holds it as ``BIT_ORDER`` with ``split`` and ``merge``.
The serializer wires the 8:4 muxes to give this order:

===== ========= =========================
bit   input     path
===== ========= =========================
8n+0  d0        mux84b, ck4 fall, f0
8n+1  d1        mux84d, ck4 fall, f1
8n+2  d2        mux84a, ck4 fall, f0
8n+3  d3        mux84c, ck4 fall, f1
8n+4  d4        mux84b, ck4 rise, f0
8n+5  d5        mux84d, ck4 rise, f1
8n+6  d6        mux84a, ck4 rise, f0
8n+7  d7        mux84c, ck4 rise, f1
===== ========= =========================

Testbenches
-----------

The 1 GHz input is a pulse source behind 50 ohm with 50 ps edges, crossing mid supply
rising at n + 0.5 ns. ``rstb`` is released through 200 ohm with an 80 ps edge and crosses
mid supply at 4.5 ns, which falls between a falling and a rising edge of ``ck`` at every
corner (192 ps after the fall at slow, 161 ps before the rise at fast). The lane inputs
are PWL sources behind 200 ohm with 80 ps edges that change 500 ps after each rising edge
of ``ck4``.

The phase of ``ck4`` is measured, not assumed. ``txbench`` first runs
``benches/tx_clkbuf.sp`` for 12 ns at the same corner, with ``tx_clocks`` under the load
of 17 lanes, and reads the first rising edge of ``ck4`` (``ck4_rise_ns``). The lane run
measures the same edge again and is refused if it moved by more than 20 ps (it moved
3 to 5 ps).

- ``benches/tx_driver.sp`` prints the settled pad levels into a 50 ohm rppd termination,
  the output resistance in each state from a 0.1 V step at the far end, and the AC
  capacitance of a lone ``pad_esd`` biased at 0.28 V.
- ``benches/tx_clkbuf.sp`` runs ``tx_clocks`` with ``tx_clock_load`` for 17 last stages
  and 16 serializers and prints the duty error of ``ck`` and ``ckb``, the divider delays
  and the reset release margins.
- ``benches/tx_lane.sp`` is run by ``python3 -m electrolane.txbench --corner C``. It
  builds ``tx_clocks``, the clock load of the other 16 lanes and one ``lane_tx`` with 160
  PRBS7 bits. The pad drives four 50 ohm LC sections (20 ps), a far ``pad_esd`` and a
  50 ohm rppd termination. The script samples both pads at the bit centres, aligns the
  bits on the sent sequence and prints errors, eye height and width, and the latch
  windows above. Bits from the third word to the last are compared (133 bits).
- ``benches/tx_clock.sp`` runs ``clock_tx`` and a ``lane_tx`` with even inputs high and
  odd inputs low (1010 on the pad), each into a far ``pad_esd`` and 50 ohm, and prints
  the duty error of both pads and the skew of the data edges against the clock edges.

Results
-------

Schematic with estimated wire loads. The eye is at the pads of the bench's short line,
not after the 12 mm channel.

=============================== ======== ======== ========
figure                          tt       ss       ff
=============================== ======== ======== ========
tx_errors (133 bits)            0        0        0
pad eye height (mV)             608      567      649
pad eye width (UI)              0.97     0.95     0.99
rout_high_ohm                   49.2     57.1     42.7
rout_low_ohm                    49.7     57.2     44.5
pad_high_v (into 50 ohm rppd)   0.608    0.568    0.650
pad_low_v                       0.000    0.000    0.000
pad_cap_ff                      199.5    217.3    182.1
ck duty_error_ps                0.3      0.7      0.3
ckb duty error (ps)             2.6      3.3      0.2
ck to ck2 delay (ps)            390      555      280
ck2 to ck4 delay (ps)           207      288      150
clock lane pad duty error (ps)  3.6      5.0      0.0
1010 lane pad duty error (ps)   4.0      4.4      0.3
clock to data skew (ps)         -0.4     -0.6     -0.3
=============================== ======== ======== ========

The pad rows (errors, eye, duty, skew) and the driver rows come from runs after the
predriver was widened: ``build/run/st-txlane-{tt,ss,ff}-v1`` (``python3 -m
electrolane.txbench --corner C --tag TAG``), ``build/run/st-txclock-{tt,ss,ff}-v1`` and
``build/run/st-txdriver-{tt,ss,ff}-v1`` (``python3 python/electrolane/kit.py DECK --corner
C --tag TAG``). The clock buffer and divider rows come from the earlier
``tx_clkbuf.sp`` runs, whose deck holds no driver. Before the change the clock lane pad
showed 3.9 ps of duty error at typical and 4.2 ps at fast.

The termination in ``tx_driver.sp`` is itself rppd, so the pad levels move with the
resistor corner at both ends (55 ohm at slow, 45 ohm at fast).

Supply current at typical: ``lane_tx`` 7.4 mA with PRBS7 (4.4 pJ/bit, most of it the
termination), ``clock_tx`` 7.5 mA, and ``tx_clocks`` 3.4 mA with the load of 17 lanes. The
wider predriver added 0.2 mA at typical and 0.23 to 0.27 mA at fast and slow to the clock
lane, which sends a transition every bit.
The lane bench simulates 86 ns (160 bits) in 260 s at typical and slow and 370 s at fast,
plus about 30 s for the short ``tx_clocks`` run, on one thread of a shared machine.

Open items
----------

- The latches' own setup and hold times were not characterized.

Failures met
------------

The failures of the first last stage, the clock buffer's p/n ratio, the output switches, the
clock lane's pad duty error and the reset release are in the design notes (Transmit side).
The details that those notes leave out are these.

- The first last stage left ``d1`` 50 ps of setup at typical.
- The last inverters of ``tx_clkbuf`` now have a p/n ratio of 2.25 for ``ck`` and 1.7 for
  ``ckb``, whose load carries less pmos gate.
- The pad duty cycle moves by several ps for a few um in the last predriver, so that stage was
  tuned in ``tx_clock.sp`` rather than estimated. Before the predriver was widened, a data
  lane sending 1010 showed 15.2 ps of pad duty error at the slow corner.
- With the first reset release, ``ck4`` came 34 ps away from the short run and the lane run
  was refused.
- ngspice takes steps of up to 30 ps between edges unless a maximum step is given. The
  clock benches limit it to 2 ps and the lane bench to 5 ps. Repeating the typical clock
  lane run at 2 ps moved its duty error by 0.1 ps.
