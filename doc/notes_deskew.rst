Deskew cell and RX clock spine
==============================

Design
------

The deskew cell carries CK and CKB through two identical paths, so the rising edges of cko and
ckob see the same delay at every code and corner, and the CK to CKB spacing at the outputs is
the spacing at the inputs. Each path has an input inverter (2.4/1 um, about 10 fF on the spine),
25 loaded inverters and one unloaded inverter of 4.5/1.7 um, a coarse select and an output
inverter of 6/3 um. Each path has its own select drivers, and the two outputs are not tied
together, because either kind of link moves one path's edges with the other's (see the failures
below).

A bank is a single NMOS with its gate on the select line of its bit and its source and drain on
the clock node (L = 1.44 um). Its channel forms while the node is below sel - Vt, so the bank
loads the node only while its bit is set. The long channel keeps the junctions and overlaps,
which load the node whatever the code, near 13 percent of the switched load. One unit is 0.37 um
of width, about 5 ps at ff and 9 ps at ss, and bit k switches 2^k units in each path:

- nodes 1 to 25 carry 2.56 units of bit 6 each;
- nodes 2 to 25 carry 2.67 units of bit 5 (12 nodes) or bit 4 (6 nodes), or 2 units of bit 3
  (4 nodes), except nodes 14 and 15, which carry bit 2 and bit 1 between them;
- bit 0 sits on node 1.

So codes 63 and 64 (or 31 and 32) load the chain almost equally, and a code step adds one unit.
A unit slows a rising node edge more than a falling one, so bits 1 to 5 sit on as many odd as
even nodes. Node 26 carries no bank and gives the coarse select the same edge at every code.

The coarse bit selects between two NAND paths at the end of each chain. The direct path is one
NAND. The delayed path starts with a NAND gated by coarse, so it idles while coarse is low, and
runs through five small inverters (1/0.4 um), each loaded by a 0.9/0.5 um MOS gate, and one
inverter of 2/0.8 um. A NAND of 4/3 um joins the two paths. The coarse delay sits outside the
7-bit code, so the delay rises with the fine code at either coarse setting.

Each code bit is buffered by one inverter for the logic and then one select driver a path,
sized for its gate load (4.8/2 um for bits 4 to 6). The cell has 318 MOSFET instances (242
before), 104 of them banks.

Ports
-----

==========  =========  ==========================================================
port        direction  use
==========  =========  ==========================================================
ck, ckb     in         the two spine phases
code0-6     in         fine code, code6 the most significant bit
coarse      in         coarse delay, a register bit of its own
cko, ckob   out        deskewed phases to the sampler pair and rx_clkdiv
vdd, vss    supply
==========  =========  ==========================================================

Estimated wire loads
--------------------

=======================  ========  ===============================
net                      load      length
=======================  ========  ===============================
ck, ckb pin              3 fF      20 um to the input gate
a0, b0                   2 fF      12 um to the first stage
a1-a25, b1-b25           3 fF      20 um across the banks
a26, b26                 2 fF      12 um to the coarse select
am, bm                   2 fF      12 um to the output driver
sel6a-sel5b              22 fF     150 um along one path
sel4a-sel3b              16 fF     110 um along one path
sel2a-sel0b              3 fF      20 um
coarse, coarseb          3 fF      20 um
=======================  ========  ===============================

Benches
-------

benches/deskew.sp drives the cell through the real spine from a 50 ohm source with 60 ps
edges. The other 15 lanes are one input inverter a phase at m=15 with the gate load of a
first stage on its output. Each output is loaded by an inverter of 4/2 um at m=2 (sampler pair
clock buffer and rx_clkdiv) and 20 fF of wire. The code and coarse bits come from sources
through 1 kohm, and the supply net is vdda.

The deck sweeps fine codes ``first`` to ``first + count - 1`` in one ngspice session, at the
coarse setting ``coarse``. Each code starts from its own operating point. The fourth rising edge
of ck and the next rising edge of ckb are followed node by node down their own paths (and
through the coarse stages when coarse is set) to cko and ckob, so a pulse lost on the way
fails the code (a stage slower than 400 ps) instead of reading one period off. Both outputs
must also close a full-swing cycle of 1 ns. ``stages`` must equal the number of chain nodes of
a path (26) and ``taps`` the number of coarse stages (6). ``shift`` moves the ckb source
against ck (in seconds) to try a spacing other than 500 ps.

=========================  ====================================================================
printed name               meaning
=========================  ====================================================================
delay_N                    ck rising to cko rising at vdd/2 at fine code N (ps), or ``failed``
spacing_ps_N               cko rising to the next ckob rising (ps)
spacing_error_ps_N         spacing_ps_N less the ck to ckb spacing at the cell's inputs (ps)
duty_ps_N                  high time of cko less the high time of ck (ps)
spacing_error_ps           the largest spacing error of the chunk, with its sign
stage_delay_max_ps         slowest loaded chain stage at code 127 (chunk holding 127)
deskew_step_ps             largest adjacent step (first=0, count=128)
deskew_min_step_ps         smallest adjacent step (first=0, count=128)
deskew_range_ps            delay_127 less delay_0 (first=0, count=128)
deskew_supply_ps           with drift=1, delay at code ``first`` at 1.14 V less that at 1.26 V
=========================  ====================================================================

With ``drift=1`` the deck times code ``first`` at 1.14 V and then at 1.26 V, with the clock and
code levels following the supply, and prints only deskew_supply_ps (``failed`` if a pulse is
lost). It is meant for the tt models.

The transient runs with a 10 ps print step. A 2 ps step limits ngspice's largest time step to
2 ps and costs five times the CPU, and it moved delays by under 2 ps and steps by under 0.2 ps
in a check at ff on the second cut of this cell.

benches/clkdist.sp loads the spine with one real deskew and 15 input equivalents (the m=15 input
stage) and prints clkdist_delay_ps, clkdist_duty_error_ps, clkdist_phase_skew_ps and
deskew_cin_ff. The input capacitance is the charge drawn through 1 kohm by one deskew input stage
over a rising edge, divided by vdd, so it includes the Miller charge. Its 15 input
equivalents still model the first cut's front end (the input inverter and a 4.8/2 um buffer).
The input inverter of a path is unchanged, so each spine phase still sees one inverter of
2.4/1 um a lane.

Figures
-------

All figures are from the schematic with estimated wire loads. Each sweep covers all 128 fine
codes in chunks of 32 (runs v5_<corner>_<setting>_<first> under build/dsk/runs). At ss and at
ff with coarse set, the ckb source was moved by -38 ps (``shift=-38p``), which puts 481 to
482 ps between ck and ckb at the cell's inputs, as in the lane at ss. The other sweeps have
500 ps there.

====================================  ============  ============  ============  ============
figure                                tt, clear     ss, set       ff, clear     ff, set
====================================  ============  ============  ============  ============
input spacing (ps)                    500           481           500           482
delay at code 0 (ps)                  1173          2176          838           1086
delay at code 127 (ps)                1992          3314          1471          1719
deskew_range_ps                       820           1138          633           633
mean step (ps)                        6.5           9.0           5.0           5.0
deskew_step_ps                        14.7 (64)     21.7 (64)     8.8 (64)      9.0 (64)
smallest step (ps)                    4.2           6.1           3.4           3.3
worst spacing error (ps)              0.04          5.7           0.03          6.6
slowest loaded stage (ps)             84            120           61            61
====================================  ============  ============  ============  ============

The step column gives the code where the largest step ends. Every code passes the 1 GHz clock,
and the delay rises with the fine code in every sweep. The largest step is always the one
from code 63 to 64. It is 1.8 mean steps at ff and 2.4 at ss where one is ideal, so bit 6
weighs 0.8 to 1.4 units more than it should, and at ss the step leaves 3.3 ps to the 25 ps
row. Trimming bit 6 by one unit would even the margins (about 13 ps at ss and 4 ps at ff from
code 63 to 64), but it has not been tried.

The coarse delay is 248 ps at ff, 340 ps at tt and 479 ps at ss (fine code 0). It moves by
under 1 ps over the fine codes. With the window taken as 330 ps at ff and tt and 290 ps at ss,
the fine range less the window against max(c, 500 ps - c) is:

========  ==========  ===========  ==================  ======
corner    range (ps)  range - W    max(c, 500 - c)     margin
========  ==========  ===========  ==================  ======
tt        820         490          340                 150
ss        1138        848          479                 369
ff        633         303          252                 51
========  ==========  ===========  ==================  ======

With 500 ps at the inputs the spacing error stays under 0.1 ps. With 481 ps it is 4 to 7 ps at
every code. The two paths are identical, so the likely cause is that the spine's two output
edges differ in shape when they are not complementary, but this has not been traced.

Each path shortens its high phase, by 15 to 32 ps at ff and by 54 to 88 ps at ss with coarse
set, so cko falls before ckob rises and both are low for up to about 75 ps at ss. The sampler
pair times its decisions from rising edges. The clocked inverters of rx_clkdiv have the PMOS
halves of both latches on while both clocks are low, so the divider must be checked with this
gap in the lane.

The delay at code 0 with coarse clear is 1697 ps at ss. The supply drift at tt (``drift=1``,
code 64, coarse clear) is 305 ps between 1.14 and 1.26 V.

A chunk of 32 codes took 268 to 373 s at ff, 362 to 422 s at ss and 309 to 454 s at tt, with
three runs side by side on a busy shared machine (8 to 14 s a code). A full sweep of 2 x 128
codes on 4 runs of 64 codes each would take about 12 minutes at ff, 14 at ss and 15 at tt,
estimated from those chunk times. It was not timed on 4 runs.

Open items
----------

- The lane has not been run with this cell. lane/lane_rx.spice and benches/clkdist.sp still
  call the cell with the second cut's port list and need the coarse pin.
- The step from code 63 to 64 is 21.7 ps at ss, 3.3 ps inside the row. No mismatch run has been
  made on the cell.
- Only one coarse setting was swept in full at each corner (clear at tt, set at ss, both at ff).
- The supply drift at tt (305 ps between 1.14 and 1.26 V) comes from the fixed delay and is
  left to the logic, which counts the errors and retrains.
- Both outputs are low together for up to about 75 ps at ss. The divider has not been run with it.

Spine
-----

The spine (rx_clkdist) is a four-stage differential taper (input 2/1.2 um, then 9/2 um, 16/6 um
and a 44/16 um line driver) with cross-coupled keepers on the second and last stages. The line
carries 150 fF of wire per phase, written as two 75 fF halves either side of the clock lane,
and the 16 deskew inputs. The figures below were measured with the first cut of the deskew cell
as its load and have not been rerun. The input inverter that the spine sees is unchanged.

============================  ==========  ==========  ==========
figure                        tt          ss          ff
============================  ==========  ==========  ==========
clkdist_delay_ps              240         343         174
clkdist_duty_error_ps         -9.0        -21.8       -3.7
clkdist_phase_skew_ps         9.0         21.9        3.7
spine rise 20-80% (ps)        92          140         61
deskew_cin_ff                 9.7         9.7         9.8
============================  ==========  ==========  ==========

History and failures met
------------------------

- The first cut used two matched chains of 14 stages, each node carrying all seven binary
  banks (500 MOSFETs). It reached 807 ps of range at ff but at ss stopped passing the clock
  above about code 50, where a loaded stage slower than about 110 ps no longer swung fully in
  the half period. It cost 25 to 33 CPU seconds a code.
- Loading every node with all seven banks needs about 30 stages to keep each node fast enough
  at ss, and so about 500 instances. Spreading the bits over nodes keeps the units but cuts
  the banks to two a node.
- A single MOS capacitor a bank (gate on the code line, source and drain on the clock node)
  needs one device, but its two junctions put a fixed load comparable to the switched one on
  the node, and code 0 took 1.9 ns at ss with 16 stages. It was dropped.
- A unit slows a rising node edge about four times as much as a falling one. With bit 2 on one
  even node and bits 1 and 0 on one odd node, code 4 was 9 ps faster than code 3 at ff and
  the duty moved by 15 ps with bit 2. Every bit is now split over both parities.
- A loaded node slows its neighbours through their input slew. With bit 6 alone on 16 of 32
  nodes, the lower bits gained 50 to 65 percent of their weight once bit 6 was on, and the
  nodes with fewer loaded neighbours gained less, so the step from code 95 to 96 was 31 ps at
  ss. With bit 6 on every node, every lower bank has the same neighbours, and the largest ss
  step fell to 13 ps.
- Without the restoring inverter the slow last node drove the splitter directly, cko rose in
  104 ps at ss and the duty moved by 42 ps over codes 64 to 127 (26 ps with it).
- Four units a node with a 2.7/0.6 um capacitor (12 percent more unit load) gave a 99 ps stage at
  ss and an output that had not settled to a 1 ns period after three cycles, so the range at
  ff stays short of 520 ps (see Figures).
- Timing the n-th edge of cko against the n-th edge of ck is wrong whenever a pulse is lost,
  and at ss near code 127 the first pulse after start-up from an operating point can be lost
  while the chain runs correctly afterwards. The bench follows the timed edge down the chain
  instead of counting cko edges.
- The spine first had a duty error of -33 ps at tt (-53 ps at ss), because the thin input NMOS
  and the second-stage PMOS were slow. Widening them (1.2 um and 9 um) brought it to -9 ps at
  tt, still -22 ps at ss.
- The third cut carries CK and CKB through matched paths of 25 loaded nodes with one-device
  banks, each path with its own select drivers, and a coarse bit of its own. Its failures on
  the way are in the design notes under "Deskew, third cut".
