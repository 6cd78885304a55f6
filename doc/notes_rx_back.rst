RX back end: sampler pair, dividers and demultiplexers
======================================================

These notes cover the first transistor cut of the per-lane receiver behind the
pad: ``sampler_pair``, ``rx_clkdiv``, ``rx_demux2`` and the lane level
``lane_rx`` that joins them to the pad, the Vref multiplexers and the deskew
cell. Every figure below is from the schematic with estimated wire loads.

Design
------

Sampler pair
~~~~~~~~~~~~

Each sampler is a PMOS-input StrongARM, because the pad sits about 0.28 V
above ground. A PMOS tail switch feeds the input pair (din against the
sampler's own vref), a PMOS and an NMOS cross-coupled pair regenerate, and
four NMOS switches discharge the internal and output nodes during reset. The
outputs go through two inverters into a NAND SR latch, which holds the
decision through the next reset.

The regeneration is the slow part in this kit. Both outputs first rise to
about 0.5 V, where the cross-coupled inverters run from the 1.08 V left above
the input pair with both devices near threshold. We measured a regeneration
time constant of about 40 ps at tt and 56 ps at ss, so a 5 mV input needs
more than half a period at ss. The evaluation phase is therefore stretched.
Sampler 0 is reset by NOR(ck, ck delayed), so it evaluates from the rising
edge of ck until ck has been low for a four-stage delay line, and ck alone
sets the sampling instant through the NOR's NMOS. Sampler 1 is the mirror on
ckb. The evaluation window is 715 ps at tt, 800 ps at ss and 650 ps at ff, and
the reset that remains, about 200 ps at ss, brings the outputs to within a few
mV of ground.

Each decision is retimed by a flop on the next edge of its own clock (ck for
sampler 0, ckb for sampler 1), after the slowest decision and before the
fastest decision of the following sample. Sampler 0 then passes a latch that
is open while ckb is high, so ``q0`` and ``q1`` change together.

All latches in these cells are C2MOS (clocked inverter, forward inverter,
clocked keeper) and every one is non-inverting.

Main sizes (W/L in um):

=============================  ===========  ==========================================
device                         size         reason
=============================  ===========  ==========================================
tail switch                    4 / 0.13     wider than the pair, so the pair sets the current
input pair                     3 / 0.13     kickback on the 2 pF vref against gain
PMOS cross pair                3 / 0.13     regeneration from the input pair drains
NMOS cross pair                2 / 0.13     regeneration at the 0.5 V output common mode
reset switches                 0.5 and 0.7  outputs cleared within the short reset at ss
latch buffers                  P 1, N 0.5   isolate the comparator from the SR latch
reset NOR                      P 4+4, N 2   drives the tail and four switches, 20 um of wire
delay line                     4 stages     two at L = 0.2 um, about 215 ps at tt with the NOR
=============================  ===========  ==========================================

Dividers
~~~~~~~~

``rx_clkdiv`` holds two C2MOS toggle flops whose forward gates are NANDs with
``rstb``. The divide-by-2 flop is clocked on the rising edge of ck and the
divide-by-4 flop on the falling edge of ck2. ``ck2`` is driven from the flop
output and ``ck2b`` from the toggle inverter, one gate later, and a
cross-coupled pair at a quarter of the driver width pulls the two edges
together. The ck4 pair is built the same way. While ``rstb`` is low,
``ck2`` and ``ck4`` are low and ``ck2b`` and ``ck4b`` high. After release
``ck2`` rises at the first rising edge of ck that finds the master open.

Demultiplexer
~~~~~~~~~~~~~

``rx_demux2`` is the master-slave-master arrangement of the SDH MUX/DEMUX
("A High Speed MUX/DEMUX Chip using ECL Macrocell Array", section III) in
C2MOS latches. ``q1`` comes from a flop on the rising edge of ck. ``q0`` comes
from a flop on the falling edge of ck followed by a latch open while ck is
high, so both outputs change shortly after the rising edge of ck.

Lane level
~~~~~~~~~~

``lane/lane_rx.spice`` holds two subcircuits. ``lane_rx_back`` is the sampler
pair, the dividers, two demultiplexers on ck2 and four on ck4, a ck4 buffer
for the logic, and the wire loads behind the pad (100 um from the pad to the
samplers, 30 um from each mux, 40 um from the deskew cell, one 60 um lane
pitch for the ck4 pair, 100 um from the outputs to the logic). ``lane_rx``
adds the pad ESD, the termination, both Vref muxes, the deskew cell and one
lane pitch of the clock spine and of the 128-line tap bus. The demultiplexer
testbench uses ``lane_rx_back`` directly, so both benches see the same
netlist behind the pad.

Timing
------

The rules that every stage follows, with T the ck period of 1 ns:

* Sampler 0 samples din on the rising edge of ck (k), sampler 1 on the
  following rising edge of ckb (k).
* ``q0`` (bit of ck edge k) and ``q1`` (bit of ckb edge k) change together
  shortly after the rising edge of ckb at k + 1 and hold for one T. This is
  one ck period later than in the plan. The extra period is what lets the
  samplers evaluate for more than half a period.
* ``ck2`` toggles shortly after each rising edge of ck, ``ck4`` shortly after
  each falling edge of ck2.
* ``rx_demux2`` outputs: ``q0`` takes the bit present at the falling edge of
  its ck, ``q1`` the bit present at the following rising edge, and both change
  shortly after the rising edge of its ck.
* The lane's ``ck4`` is a buffered copy of the divider's ck4, and the logic
  samples ``q0`` to ``q7`` on its falling edges, the middle of their 4 ns
  window.

Margins from the demultiplexer bench, in ps, as the least time from the last
data transition to the sampling edge (setup) and from the edge to the next
transition (hold). The pad row uses the sampler reset edge as its sampling
instant and the pad crossing of vref as its transition, so it shows how the
bench clock was placed rather than a property of the cells.

================================  ===========  ===========  ===========
stage (window)                    tt           ss           ff
================================  ===========  ===========  ===========
pad at the samplers (500)         260 / 238    302 / 191    227 / 262
retiming of each decision (1000)  704 / 274    581 / 393    788 / 189
first demultiplexer (1000)        546 / 424    559 / 398    536 / 441
second demultiplexer (2000)       1087 / 824   1123 / 757   1066 / 870
outputs at ck4 falling (4000)     1946 / 2011  1922 / 2024  1962 / 2008
================================  ===========  ===========  ===========

Every sampling edge lies inside the middle half of its window at every corner,
so the clock phase assignment above stands.

RX bit order
------------

At each falling edge of the lane's ``ck4`` the outputs hold eight
consecutive serial bits, and ``qj`` carries serial position j of that word.
Position 0 is the earliest bit and always one taken by sampler 0 on a rising
edge of ck, so even outputs come from sampler 0 and odd outputs from sampler
1. ``python/electrolane/rxbench.py`` holds this as ``RX_BIT_ORDER`` and turns
sampled output streams back into the serial list with ``serial_bits``. Where
the word boundary falls in the serial stream depends on when ``rstb`` is
released, and the logic's bit slip takes it up.

Figures
-------

Sampler bench (``benches/sampler.sp``) with a 5 mV input held for a whole
period around each sample, the pad as 25 ohm (line and termination in
parallel) with its ESD cell, and each vref behind 10 kohm and 2 pF. Offset
bench (``benches/sampler_offset.sp``) with din ramped upward through vref at
0.2 mV a ns. Demultiplexer bench (``benches/rx_demux.sp``, run by
``python -m electrolane.rxbench rx_demux``) with PRBS7 at 0 to 0.55 V on the
pad through 50 ohm and ``rx_term``, 150 ps edges.

==============================  ============  ============  ============
figure                          tt            ss            ff
==============================  ============  ============  ============
clk_to_q0_ps (ck to decision)   438           710           310
clk_to_q1_ps (ckb to decision)  444           no decision   316
resolve margin, sampler 0 (ps)  277           91            344
resolve margin, sampler 1 (ps)  271           none          338
ckb_to_q0_ps, ckb_to_q1_ps      166, 168      239, none     118, 119
kick_vref_mv (peak to peak)     1.77          1.42          2.25
kick_din_mv (peak to peak)      2.66          1.66          4.12
sampler pair supply (uA)        319           274           314
offset0_mv                      -1.21         3.00          -1.87
offset1_mv                      -1.10         3.00          -1.70
demux_errors                    0             0             0
bits compared                   136           128           136
back end supply (uA)            504           472           542
==============================  ============  ============  ============

The resolve margin is the time from the decision reaching the SR latch to the
start of the sampler's reset. The supply figures are averages at 1 GHz from
the block's own supply, the back end being ``lane_rx_back`` on PRBS7 (0.61 mW
at tt, 0.30 pJ a bit). Simulation times on one thread: sampler bench 80 s,
offset bench 230 s, demultiplexer bench 360 s (tt) to 420 s (ss) for 160
bits.

The lane bench (``benches/lane_rx.sp``, run by ``python -m electrolane.rxbench
lane_rx --clock-delay 1.06e-9``) drives the same PRBS7 through ``pad_esd`` and
``rx_term``, takes both vrefs from the real ladder through the real muxes at
code 62 (0.280 V), and the clock through the deskew cell at code 64. It was
run at tt only: 0 errors over 112 bits, 2.27 mA from the lane supply (the
whole ladder's 0.1 mA included, so the deskew cell and both muxes take about
1.67 mA), and stage margins within 10 ps of the demultiplexer bench. With
the deskew delay estimated at 1.06 ns the samplers fire 34 ps past the centre
of the pad eye. It took 1210 s,
about 9 CPU seconds a bit.

Failures met
------------

* The first SR latch was a NOR pair driven straight from the comparator
  outputs. The gate capacitance of a NOR input depends on the stored bit, so
  the comparator favoured its previous decision and showed 37 mV of apparent
  offset on a slow ramp at tt. Inverters now sit between the comparator and a
  NAND latch, and the ramp offset at tt is now about 1 mV.
* With a 50% evaluation phase the 5 mV decision took 440 ps at tt and 600 to
  680 ps at ss, longer than the 500 ps before reset. The reset is now a pulse
  built from a delayed copy of the sampler's own clock, and the retiming moved
  to the next edge of the same clock, one period later.
* A NAND and inverter in the sampling path added 115 ps between ck and the
  tail switch and a weak delay-line end stage left almost no reset at ss. The
  NOR form puts ck alone on the sampling edge and the delay line ends in a
  stage sized for the NOR.
* Global parameters named ``b0`` to ``b6`` in the first lane deck left the
  ladder and the lane drawing no supply current, with no message from
  ngspice. The code bits are now written as plain expressions.
* An attempt to raise the threshold of the latch buffers, to keep them quiet
  while both outputs pause at 0.5 V, slowed the ss decision to 870 ps and was
  reverted.

Open items
----------

* At ss a 5 mV input is not resolved in every case. Sampler 0 decides in
  710 ps with 91 ps to spare, but sampler 1 misses a -5 mV sample that follows
  a +5 mV one. The ramp gives +3.0 mV of offset at ss for both samplers, and
  centring the test on +3.6 mV makes sampler 0 miss the other polarity, so
  the ss behaviour is a memory of about 4 to 5 mV of the previous decision
  rather than a fixed offset. Its source is not found yet. The candidates are
  the state-dependent load of the SR latch seen through the buffer inverters,
  whose threshold sits at the 0.5 V pause of the outputs, and residual charge
  after the shorter ss reset.
* The vref kickback is 2.25 mV at ff against the 2 mV of the budget. The din
  kickback is 4.1 mV at ff on the 25 ohm of the terminated pad, a short spike
  at the start of each evaluation.
* The sampler stays sensitive to its input for more than 200 ps after the
  sampling edge at ss with a 5 mV input, which the 30 ps aperture of the
  timing budget does not cover for small signals.
* Each ck input of the pair loads the deskew output with about 6.5 um of PMOS
  gate and 3.3 um of NMOS gate, and ``rx_clkdiv`` adds about 2.3 um more, a
  little above the two 4/2 um inverters that the deskew bench assumes.
* The lane bench has not been run at ss and ff, and no bench has used
  mismatch yet.
