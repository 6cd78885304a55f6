Deskew cell and RX clock spine
==============================

Design
------

The deskew cell carries CK and CKB through two identical paths, so the rising edges of cko and
ckob see the same delay at every code and corner, and the CK to CKB spacing at the outputs is
the spacing at the inputs. Each path has an input inverter (2.4/1 um, about 10 fF on the spine),
29 loaded inverters and one unloaded inverter of 4.5/1.7 um, a coarse select and an output
inverter of 6/3 um. Each path has its own select drivers, and the two outputs are not tied
together, because either kind of link moves one path's edges with the other's (see the failures
below).

A bank is a single NMOS with its gate on the select line of its bit and its source and drain on
the clock node (L = 1.44 um). Its channel forms while the node is below sel - Vt, so the bank
loads the node only while its bit is set. The long channel keeps the junctions and overlaps,
which load the node whatever the code, near 13 percent of the switched load. One unit is 0.44 um
of width, about 5.9 ps at ff, 7.7 ps at tt and 10.6 ps at ss. Bit k switches 2^k units in each
path, except bit 6:

- nodes 1 to 29 carry 2.17 units of bit 6 each, 63 units in all;
- nodes 2 to 29 carry one lower bit each, in neighbouring pairs: 2.29 units of bit 5
  (14 nodes), 2.67 units of bit 4 (6 nodes), 2 units of bit 3 (4 nodes) or bit 2 (2 nodes), and
  1 unit of bit 1 (2 nodes);
- bit 0 sits on node 1.

Bit 6 has one unit less than binary because with 64 units it outweighed bits 0 to 5 together by
about one unit at every corner. A unit slows a rising node edge more than a falling one, so
every pair of nodes holds one odd and one even node. Node 30 carries no bank and gives the
coarse select the same edge at every code.

A select line follows the clock edges of its own banks through their channels, by the ratio of
one bank to the whole line. A line with few banks then lets its bit weigh less than its width,
most at ss. The lines of bits 0 to 5 each carry a MIM capacitor, so that every line holds about
25 of its banks, as the 29 banks of bit 6 do alone:

===========  ===========  ==============  ===============
bit          banks        cap_cmim (um)   capacitance
===========  ===========  ==============  ===============
0            1 x 1 unit   11.5 x 11.5     0.2 pF
1            2 x 1 unit   11.5 x 11.5     0.2 pF
2            2 x 2 units  16 x 16         0.38 pF
3            4 x 2 units  15 x 15         0.34 pF
4            6 x 2.67     16 x 16         0.38 pF
5            14 x 2.29    11 x 11         0.18 pF
6            29 x 2.17    none
===========  ===========  ==============  ===============

The table gives one path. The capacitors hold 3.4 pF a cell, about 2250 um2 of MIM.

The coarse bit selects between two NAND paths at the end of each chain. The direct path is one
NAND. The delayed path starts with a NAND gated by coarse, so it idles while coarse is low, and
runs through five small inverters (1/0.4 um), each loaded by a 0.9/0.5 um MOS gate, and one
inverter of 2/0.8 um. A NAND of 4/3 um joins the two paths. The coarse delay sits outside the
7-bit code, so the delay rises with the fine code at either coarse setting.

Each code bit is buffered by one inverter for the logic and then one select driver a path,
sized for its gate load (4.8/2 um for bits 4 to 6). The cell has 346 MOSFET instances (318 in
the third cut), 116 of them banks, and 12 MIM capacitors.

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
a1-a29, b1-b29           3 fF      20 um across the banks
a30, b30                 2 fF      12 um to the coarse select
am, bm                   2 fF      12 um to the output driver
sel6a-sel5b              26 fF     175 um along one path
sel4a-sel3b              19 fF     130 um along one path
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
coarse setting ``coarse``. Each code starts from its own operating point. The rising edge of ck
numbered ``edge`` (the second by default) and the next rising edge of ckb are followed node by
node down their own paths (and through the coarse stages when coarse is set) to cko and ckob,
so a pulse lost on the way fails the code (a stage slower than 400 ps) instead of reading one
period off. Both outputs must also close a full-swing cycle of 1 ns. ``stages`` must equal the
number of chain nodes of a path (30) and ``taps`` the number of coarse stages (6). ``shift``
moves the ckb source against ck (in seconds) to try a spacing other than 500 ps.

The first code of a chunk runs for (``edge`` + 5) ns, 2 ns more with coarse set, and every later
code stops 50 ps after the ckob edge of the code before. Before measuring, the deck counts the
rising edges of cko and ckob in the run. When either output has risen fewer times than its
input had by the traced edge, the code runs again over the first code's window, so a code much
slower than its neighbour is still traced to the end. Only the traced nodes are saved.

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
=========================  ====================================================================

The transient runs with a 10 ps print step. A 2 ps step limits ngspice's largest time step to
2 ps and costs five times the CPU, and it moved delays by under 2 ps and steps by under 0.2 ps
in a check at ff on the second cut of this cell.

The second edge still carries some of the start-up. At ss on this cell it reads delays up to
2.9 ps longer than the fourth edge (codes 0, 31, 32, 63 and 64, and 126 and 127 with coarse
set), steps within 0.3 ps, and spacing errors up to -2.6 ps on those codes where the fourth
edge gives under 0.2 ps. Without the select-line capacitors code 63 read 9 ps long, so a change
to the select lines needs the check again with ``edge=4``.

benches/clkdist.sp loads the spine with one real deskew and 16 input equivalents (the m=16 input
stage, 15 data lanes and the spare) and prints clkdist_delay_ps, clkdist_duty_error_ps, clkdist_phase_skew_ps and
deskew_cin_ff. The input capacitance is the charge drawn through 1 kohm by one deskew input stage
over a rising edge, divided by vdd, so it includes the Miller charge. Its 16 input
equivalents still model the first cut's front end (the input inverter and a 4.8/2 um buffer).
The input inverter of a path is unchanged, so each spine phase still sees one inverter of
2.4/1 um a lane.

Figures
-------

All figures are from the schematic with estimated wire loads, with 500 ps between ck and ckb
at the cell's inputs. The sweeps behind the table below covered all 128 fine codes at both
coarse settings in chunks of 32. The blocks bench now sweeps coarse 0 in full and measures
coarse 1 at codes 0, 1, 63, 64, 126 and 127 (``lanebench.py blocks``, runs
deskew_c0_<first>_32 and deskew_c1_<first>_2 under build/lanebench/<corner>). Coarse 1 is
coarse 0 plus an offset that moves by under 1.5 ps over the fine codes, because the coarse
select sits behind an unloaded last stage. The bench builds the coarse-1 row from coarse 0 and
the six offsets, interpolated between them, and fails when they spread by more than 2 ps
(design notes, CI cost). The fine range, the largest step, the coarse delay and the CK to CKB
spacing error are in the electrolane datasheet (Electrical results), as the worse of the two
coarse settings, which differ by under 0.4 ps in range and step. The step from code 63 to 64 is in the design
notes (Deskew, fine range at ff).

====================================  ============  ============  ============
figure                                tt            ss            ff
====================================  ============  ============  ============
delay at code 0, coarse clear (ps)    1303          1883          932
delay at code 127, coarse clear (ps)  2276          3230          1680
code ending the largest step          56            104           34
smallest step (ps)                    3.6           3.5           3.7
duty_ps, coarse clear (ps)            -20 to -8     -29 to -12    -17 to -5
duty_ps, coarse set (ps)              -28 to -16    -44 to -26    -24 to -12
slowest loaded stage (ps)             87            122           63
====================================  ============  ============  ============

Every code passes the 1 GHz clock, and the delay rises with the fine code in every sweep. The
coarse delay moves by under 1.5 ps over the fine codes.

With the window W taken as 435 ps at ff, 380 ps at tt and 400 ps at ss, the fine range less the
window against max(c, 500 ps - c), with c the coarse delay, is:

========  ===========  ==================  ======
corner    range - W    max(c, 500 - c)     margin
========  ===========  ==================  ======
tt        594          340                 254
ss        947          481                 466
ff        313          251                 62
========  ===========  ==================  ======

Each path shortens its high phase, by 5 to 24 ps at ff and by 12 to 44 ps at ss, so cko falls
before ckob rises and both are low for up to about 44 ps at ss. The sampler pair times its
decisions from rising edges. The clocked inverters of rx_clkdiv have the PMOS halves of both
latches on while both clocks are low, so the divider sees this gap in the lane.

The blocks bench builds the lane model from these sweeps at each corner and trains 16 lanes on
it (the logic's training on the model, with the package skew of the bench). Its lanes trained,
lane skew, phase margin and deskew_supply_ps (the delay change of the whole RX clock path
between 1.14 and 1.26 V, from the clock path deck at the trained code) are in the electrolane datasheet (Electrical results). The cost of the sweeps
is in the design notes (Simulation cost and CI cost).

Open items
----------

- No mismatch run has been made on the cell. The smallest step (see Figures) is the margin that
  mismatch has before the delay falls.
- The supply drift of the delay is left to the logic, which counts the errors and retrains (the
  logic bench's drift case). The design review (D2) gives its cost under supply noise.
- Both outputs are low together at ss (see Figures). The lane runs the divider behind this cell
  at every corner with no error (electrolane datasheet, Electrical results), but no bench measures the divider's margin
  against the gap.
- The MIM capacitors of the select lines have not been placed in a floor plan.

Spine
-----

The spine (rx_clkdist), its sizes and its figures are in the RX front notes (Clock spine). The
figures that stood here were taken on the first spine (input 2/1.2 um, then 9/2 um), with the
first cut of the deskew cell as its load.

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
  ss and an output that had not settled to a 1 ns period after three cycles, so the second cut
  stayed short of 520 ps of range at ff.
- Timing the n-th edge of cko against the n-th edge of ck is wrong whenever a pulse is lost,
  and at ss near code 127 the first pulse after start-up from an operating point can be lost
  while the chain runs correctly afterwards. The bench follows the timed edge down the chain
  instead of counting cko edges.
- The first spine had a duty error of -33 ps at tt (-53 ps at ss), because the thin input NMOS
  and the second-stage PMOS were slow. Widening them (1.2 um and 9 um) brought it to the
  "before" column of the RX front notes (Clock spine). The present spine replaced it.
- The third cut carries CK and CKB through matched paths of 25 loaded nodes with one-device
  banks, each path with its own select drivers, and a coarse bit of its own. Its failures on
  the way are in the design notes under "Deskew, third cut".
- The third cut gave 633 ps of fine range at ff, too little for a 435 ps window with 250 ps of
  coarse delay. The present cell has 29 loaded nodes a path, a 0.44 um unit, bit 6 at 63 units
  and MIM capacitors on the select lines of bits 0 to 5. Its failures on the way are in the
  design notes under "Deskew, fine range at ff".
