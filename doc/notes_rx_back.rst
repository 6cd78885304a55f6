RX back end: sampler pair, dividers and demultiplexers
======================================================

These notes cover the per-lane receiver behind the pad: ``sampler_pair``,
``rx_clkdiv``, ``rx_demux2`` and the lane level ``lane_rx`` that joins them to
the pad, the Vref multiplexers and the deskew cell. The sampler pair is now
drawn, and every bench simulates its extracted netlist. Unless a figure names
the extracted pair, the figures below are from the schematic with estimated
wire loads, before the pair was drawn. The
drawn pair's figures are in the electrolane datasheet (Electrical results) and the design notes
(Sampler pair layout).

Design
------

Sampler pair
~~~~~~~~~~~~

Each sampler is a PMOS-input StrongARM, because the pad sits about 0.28 V
above ground. A PMOS tail switch feeds the input pair (din against the
sampler's own vref), a PMOS and an NMOS cross-coupled pair regenerate, and
four NMOS switches discharge the internal and output nodes during reset. A
fifth NMOS shorts the two outputs during reset. A weak PMOS pair from the
tail to the outputs, each gated by the opposite output, lets the winning
output rise once the next bit turns its input device off. The outputs go
through two inverters into a NAND SR latch, which holds the decision through
the next reset.

The regeneration is the slow part in this kit. Both outputs first rise to
about 0.5 V, where the cross-coupled inverters run from the 1.08 V left above
the input pair with both devices near threshold. On the schematic we measured
a regeneration time constant of about 40 ps at tt and 56 ps at ss, so a 5 mV
input needs more than half a period at ss. The evaluation phase is therefore
stretched. Sampler 0 is reset by NOR(ck, ck delayed), so it evaluates from the
rising edge of ck until ck has been low for a two-stage delay line, and ck
alone sets the sampling instant through the NOR's NMOS. Sampler 1 is the
mirror on ckb. The line is sized so that the reset lasts about 300 ps at ss
with the drawn wiring. The schematic before the drawing had a four-stage
line, an evaluation window of 715 ps at tt, 800 ps at ss and 650 ps at ff,
and a reset of about 200 ps at ss, too short for the output that was high to
reach ground on its own switch. The equalizing switch takes the difference
between the outputs to below 0.1 mV.

Each decision is retimed by a flop on the next edge of its own clock (ck for
sampler 0, ckb for sampler 1), after the slowest decision and before the
fastest decision of the following sample. Sampler 0 then passes a latch that
is open while ckb is high, so ``q0`` and ``q1`` change together.

All latches in these cells are C2MOS (clocked inverter, forward inverter,
clocked keeper) and every one is non-inverting.

The device sizes are those of ``cells/sampler_pair.spice``, each with its
reason in a comment. The design notes (Sampler pair layout) give the devices
that grew for the drawn wiring, and why.

Dividers
~~~~~~~~

``rx_clkdiv`` holds two C2MOS toggle flops whose forward gates are NANDs with
``rstb``. The divide-by-2 flop is clocked on the rising edge of ck and the
divide-by-4 flop on the falling edge of ck2. ``ck2`` is driven from the flop
output and ``ck2b`` from the toggle inverter, one gate later, each through four
inverters, and a cross-coupled pair at a quarter of the driver width pulls the
two edges together. The four inverters hold ck2 back so that the first
demultiplexers take the sampler outputs near the middle of their window (see
Timing). The ck4 pair is built the same way without the delay. While ``rstb`` is low,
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
* ``ck2`` toggles after each rising edge of ck, later than the sampler outputs
  move by about half their 1 ns window, and ``ck4`` shortly after each falling
  edge of ck2.
* ``rx_demux2`` outputs: ``q0`` takes the bit present at the falling edge of
  its ck, ``q1`` the bit present at the following rising edge, and both change
  shortly after the rising edge of its ck.
* The lane's ``ck4`` is a buffered copy of the divider's ck4, and the logic
  samples ``q0`` to ``q7`` on its falling edges, the middle of their 4 ns
  window.

Margins from the demultiplexer bench (``python3 -m electrolane.rxbench rx_demux``,
2026-12-24, schematic with the extracted pair, 160 bits a corner, no errors), in ps,
as the least time from the last data transition to the sampling edge (setup) and
from the edge to the next transition (hold), the worse sampler of each pair. The
pad row uses the sampler reset edge as its sampling instant and the pad crossing
of vref as its transition, so it shows how the bench clock was placed rather
than a property of the cells.

================================  ===========  ===========  ===========
stage (window)                    tt           ss           ff
================================  ===========  ===========  ===========
pad at the samplers (500)         276 / 221    323 / 168    239 / 250
retiming of each decision (1000)  545 / 383    323 / 558    679 / 265
first demultiplexer (1000)        501 / 465    490 / 459    503 / 468
second demultiplexer (2000)       1096 / 842   1135 / 782   1074 / 883
outputs at ck4 falling (4000)     1931 / 2027  1908 / 2038  1952 / 2019
================================  ===========  ===========  ===========

Before the ck2 delay the first demultiplexer had 322 / 641, 224 / 714 and
379 / 590 ps in the same bench. In the lane at ss, with the forwarded clock on
the coupled line, its least setup was 153 ps before the delay, where 5 of 136
bits were wrong, and 420 ps with a least hold of 413 ps after it (design notes,
Forwarded clock on the coupled line).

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

These runs were made on the schematic before the pair was drawn, with the
benches as they were then. The schematic's resolution is in the design notes
(Receive side). Sampler bench (``benches/sampler.sp``), the pad as 25 ohm
(line and termination in parallel) with its ESD cell, and each vref behind
4 kohm and 4.1 pF (the ladder and multiplexer at mid code, 3.3 kohm at ff to
4.7 kohm at ss, and the multiplexer's hold capacitor). The delays come from a
5 mV input held for a whole period around each sample. Offset bench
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
on the schematic with those changes gave:

==============================  ============  ============  ============
figure                          tt            ss            ff
==============================  ============  ============  ============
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
``--param pad_mid=V``).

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

The RX lane bench (``benches/lane_rx.sp``, run by ``python -m electrolane.rxbench
lane_rx --clock-delay 1.06e-9``) drives the same PRBS7 through ``pad_esd`` and
``rx_term``, takes both vrefs from the real ladder through the real muxes at
code 62 (0.280 V), and the clock through the deskew cell at code 64. This
RX-only bench was run at tt only, on the schematic pair, with 0 errors over
112 bits, 2.27 mA from the lane supply (the whole ladder's 0.1 mA included,
so the deskew cell and both muxes take about 1.67 mA), and stage margins
within 10 ps of the demultiplexer bench. With the deskew delay estimated at
1.06 ns the samplers fire 34 ps past the centre of the pad eye. It took
1210 s, about 9 CPU seconds a bit. The whole lane has since run at tt, ss and
ff on the extracted pair (electrolane datasheet, Electrical results).

Failures met
------------

The failures that set the SR latch, the stretched evaluation, the output
equalizer and the tail-to-output pair are in the design notes (Receive side).
The others, and the trials that were not kept, are these.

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
* An equalizer on the internal nodes, in place of the one between the
  outputs, changed nothing and was not kept.
* With the next bit a full swing of the other sign, a 4 um input pair reached
  1.5 mV at ss but 2.25 mV at ff, because its larger kick on the 25 ohm pad
  moved the systematic offset to -2.3 mV there. A 6 um tail with the 3 um pair
  gave 1.75 mV at ss. The schematic kept a 3.5 um pair.
* At ss-wcs-1.14v-m40c a 12 um tail switch alone gave 10.5 mV, and 4.0 mV with
  the tail-to-output pair. That pair at 0.5 um with a 4 um tail gave 7 mV but
  held a 5 mV input past the start of reset, a 3 um NMOS regeneration pair made
  it worse, and a longer delay line (L = 0.3 um) gained only 0.75 mV. The
  heavier tail gate shortened the reset at ss by about 20 ps.
* With the reset rising later, the sampler bench found the previous cycle's reset as the
  end of evaluation and printed a margin of -757 ps at ss. The bench now looks for it from
  the clock source edge on.

Open items
----------

* The drawn pair misses its resolution row at ss and stands on the pending list.
  The design review (D1) gives the fix.
* On the schematic the din kickback was 5.0 mV at ff on the 25 ohm of the terminated
  pad, a short spike at the start of each evaluation. The design notes (Sampler pair
  layout) give the drawn pair's kick at tt only.
* The sampler stays sensitive to its input for more than 200 ps after the
  sampling edge at ss with a small input, which the 30 ps aperture of the
  timing budget does not cover for small signals. The resolution figure
  includes this, because the next bit always moves the pad the wrong way. The
  blocks bench takes the lane model's aperture from 20 mV steps (design notes,
  Small-step aperture and clock supply sensitivity).
* Each ck input of the drawn pair loads the deskew output with 9 um of PMOS
  gate and 4.5 um of NMOS gate, and ``rx_clkdiv`` adds about 2.3 um more,
  above the two 4/2 um inverters that the deskew bench assumes.
