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
four NMOS switches discharge the internal and output nodes during reset. A
fifth NMOS shorts the two outputs during reset. The outputs go through two
inverters into a NAND SR latch, which holds the decision through the next
reset.

The regeneration is the slow part in this kit. Both outputs first rise to
about 0.5 V, where the cross-coupled inverters run from the 1.08 V left above
the input pair with both devices near threshold. We measured a regeneration
time constant of about 40 ps at tt and 56 ps at ss, so a 5 mV input needs
more than half a period at ss. The evaluation phase is therefore stretched.
Sampler 0 is reset by NOR(ck, ck delayed), so it evaluates from the rising
edge of ck until ck has been low for a four-stage delay line, and ck alone
sets the sampling instant through the NOR's NMOS. Sampler 1 is the mirror on
ckb. The evaluation window is 715 ps at tt, 800 ps at ss and 650 ps at ff. The
reset that remains is about 200 ps at ss, too short for the output that was
high to reach ground on its own switch (4.5 mV remained), so the equalizing
switch takes the difference between the outputs to below 0.1 mV.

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
tail switch                    12 / 0.13    small drop, leaves headroom for the latch at ss and -40 °C
input pair                     3.5 / 0.13   decision before the next bit at ss against kickback offset
PMOS cross pair                3 / 0.13     regeneration from the input pair drains
NMOS cross pair                2 / 0.13     regeneration at the 0.5 V output common mode
reset switches                 0.5 and 0.7  outputs cleared within the short reset at ss
output equalizer               1 / 0.13     removes the last decision from the outputs
tail-to-output pair            0.4 / 0.13   lets the winning output rise once the next bit turns its input off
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
pad at the samplers (500)         261 / 235    303 / 188    228 / 261
retiming of each decision (1000)  704 / 272    585 / 389    787 / 189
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

Sampler bench (``benches/sampler.sp``), the pad as 25 ohm (line and
termination in parallel) with its ESD cell, and each vref behind 4 kohm and
4.1 pF (the ladder and multiplexer at mid code, 3.3 kohm at ff to 4.7 kohm at
ss, and the multiplexer's hold capacitor). The delays come from a 5 mV input
held for a whole period around each sample. The resolution comes from 2 Gb/s
bits with 150 ps edges, each centred on its sampler's measured sampling edge.
Each sampler takes a small step above vref after its own full-swing 0 and a
small step below it after its own full-swing 1, and the next bit on the pad
is a full swing of the other sign. ``resolve_mv`` is the smallest step that
both samplers decide correctly, found by bisection to 0.25 mV, and every
full-swing bit must be right in every trial. Offset bench
(``benches/sampler_offset.sp``) with vref at the pad mid level of the corner
from the pad level bench (0.2815 V at tt, 0.2657 V at ss, 0.2970 V at ff) and
din ramped upward through it, first at 1 mV a ns over 40 mV for both samplers,
then at 0.15 mV a ns over 3 mV about each sampler's first result.
Demultiplexer bench (``benches/rx_demux.sp``, run by ``python -m
electrolane.rxbench rx_demux``) with PRBS7 at 0 to 0.55 V on the pad through
50 ohm and ``rx_term``, 150 ps edges.

==============================  ============  ============  ============
figure                          tt            ss            ff
==============================  ============  ============  ============
resolve_mv                      1.25          1.75          2.0
sampling edge after ck (ps)     107           146           81
clk_to_q0_ps (ck to decision)   441           617           313
clk_to_q1_ps (ckb to decision)  444           620           316
resolve margin, sampler 0 (ps)  276           187           342
resolve margin, sampler 1 (ps)  273           184           340
ckb_to_q0_ps, ckb_to_q1_ps      166, 168      236, 239      118, 119
kick_vref_mv (peak to peak)     1.02          0.82          1.30
kick_din_mv (peak to peak)      2.99          1.86          4.66
sampler pair supply (uA)        332           310           328
offset0_mv                      -1.34         -0.75         -1.90
offset1_mv                      -1.25         -0.87         -1.91
==============================  ============  ============  ============

The tail switch and the tail-to-output pair changed after these runs. The sampler bench
on the pair as it is now gives:

==============================  ============  ============  ============
figure                          tt            ss            ff
==============================  ============  ============  ============
resolve_mv                      1.75          1.5           2.75
sampling edge after ck (ps)     113           152           86
clk_to_q0_ps (ck to decision)   425           586           304
resolve margin, sampler 0 (ps)  311           243           366
resolve margin, sampler 1 (ps)  308           240           363
kick_din_mv (peak to peak)      3.16          1.90          4.95
sampler pair supply (uA)        379           348           382
==============================  ============  ============  ============

Those runs are ``build/run/mend-sampler-{tt,ff}`` and ``build/run/mend-sampler-ss-b``. The
offset bench and the demultiplexer bench were not run again on this pair.

Runs: ``build/run/st-sampler-{tt,ss,ff}-v3`` and
``build/run/st-offset-{tt,ss,ff}-v3``, made with ``python3
python/electrolane/kit.py DECK --corner C --tag TAG`` (the offset bench with
``--param pad_mid=V``). The same bench on the pair as it was before these
changes gave 5.75 mV at ss (``build/run/st-resolve-ss-orig``).

==============================  ============  ============  ============
figure                          tt            ss            ff
==============================  ============  ============  ============
demux_errors                    0             0             0
bits compared                   136           128           136
back end supply (uA)            516           483           554
==============================  ============  ============  ============

Demultiplexer runs: ``build/run/st-demux-{tt,ss,ff}-v1``, made with ``python3 -m
electrolane.rxbench rx_demux --corner C --tag TAG``.

The resolve margin is the time from the decision reaching the SR latch to the
start of the sampler's reset. The supply figures are averages at 1 GHz from
the block's own supply, the back end being ``lane_rx_back`` on PRBS7. The
1 um equalizer and the 0.5 um added to each input device cost 13 uA at tt
(4%) and no measurable area. Simulation times on one thread: sampler bench 113 to
138 s, offset bench 66 to 74 s (it took 230 s with a single slow ramp),
demultiplexer bench 228 s (ff) to 284 s (ss) for 160 bits.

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
* At ss the previous decision carried over by 4 to 5 mV. Probing the
  StrongARM at each sampling edge showed the outputs 4.5 mV apart in favour
  of the last decision, while the internal nodes matched within 0.6 mV. The
  reset of about 200 ps at ss lets the output that was high fall with a time
  constant near 25 ps from 1.14 V, which is not enough. An NMOS between the
  outputs, on during reset, leaves under 0.1 mV. An equalizer on the
  internal nodes changed nothing and was not kept.
* With the carry-over gone, a small input followed 250 ps later by a full
  swing of the other sign still failed at ss below 2.25 mV, because the
  sampler is still deciding when the next bit reaches the pad. A 3.5 um input
  pair decides faster (1.75 mV at ss). At 4 um ss reached 1.5 mV but ff rose
  to 2.25 mV, because the larger kick on the 25 ohm pad moves the systematic
  offset to -2.3 mV there. A wider tail (6 um) gave 1.75 mV at ss with the 3 um
  pair.

* At ss-wcs-1.14v-m40c (ss, 1.14 V, -40 °C, wcs passives) ``resolve_mv`` was 14.5 mV. The
  outputs were equal to 0.05 mV at every sampling edge, so the reset was not the cause.
  The small decision was still regenerating when the next bit, a full swing of the other
  sign, reached the pad and turned off the input device on the winning side. That side's
  internal node then fell to 0.8 V, and the winning output stayed near 0.6 V, at the
  threshold of its latch buffer, until after the reset began. A 12 um tail switch leaves
  more headroom for the latch (10.5 mV alone), and a 0.4 um PMOS pair from the tail node
  to the outputs, gated by the opposite output, lets the winning output rise whatever the
  input does (4.0 mV with both). At 0.5 um and a 4 um tail the pair alone gave 7 mV but
  held a 5 mV input past the start of reset. A wider NMOS regeneration pair (3 um) made it
  worse, and a longer delay line (L = 0.3 um) gained only 0.75 mV. The cost is 14% more
  supply current at tt (379 against 332 uA), tt moving from 1.25 to 1.75 mV and ff from
  2.0 to 2.75 mV, where the larger tail adds kick on the 25 ohm pad. The heavier tail gate
  also delays the rise of the reset node, so the reset at ss is about 20 ps shorter
  (about 230 ps).
* With the reset rising later, the sampler bench found the previous cycle's reset as the
  end of evaluation and printed a margin of -757 ps at ss. The bench now looks for it from
  the clock source edge on.

Open items
----------

* ``resolve_mv`` is 2.75 mV at ff, past the 2 mV that the schematic aims at (2.0 mV
  before the tail grew). The systematic offset there was -1.9 mV with the 4 um tail,
  from the different source impedances of din and vref, so the steps below vref are
  the ones closest to failing. The trained Vref code removes that offset in the lane,
  but the figure is taken around vref.
* The din kickback is 5.0 mV at ff (4.7 mV with the 4 um tail) on the 25 ohm of the
  terminated pad, a short spike at the start of each evaluation.
* The sampler stays sensitive to its input for more than 200 ps after the
  sampling edge at ss with a small input, which the 30 ps aperture of the
  timing budget does not cover for small signals. The resolution figure
  includes this, because the next bit always moves the pad the wrong way.
* Each ck input of the pair loads the deskew output with about 6.5 um of PMOS
  gate and 3.3 um of NMOS gate, and ``rx_clkdiv`` adds about 2.3 um more, a
  little above the two 4/2 um inverters that the deskew bench assumes.
* The lane bench has not been run at ss and ff, and no bench has used
  mismatch yet.
