Deskew cell and RX clock spine
==============================

Design
------

The deskew cell delays CK in one chain of 32 loaded inverters and makes CKB at its end, so the
CKB input drives only a dummy inverter that keeps the spine's two phases equally loaded. The
input inverter (2.4/1 um) puts about 10 fF on the spine. Every chain stage is an inverter of
4.5/1.7 um driving its own node, and an even count keeps every node's rising and falling edges
in the path of both output edges. An unloaded inverter of the same size restores the last node,
and a phase splitter (an inverter of 2/1 um beside a transmission gate of the same size, then
6/3 um drivers and a 1.2/0.6 um cross-coupled keeper) gives cko and ckob.

A unit load is an NMOS switch (0.6/0.13 um) in series with the gate of an NMOS capacitor
(2.4/0.6 um, source, drain and bulk at vss). The switch passes up to about vdd - Vt and the
capacitor inverts above Vt, so the load is felt around mid-swing. Code bit k switches
2^k units in all, so one code step adds exactly one unit to the chain:

- every node carries a two-unit bank of bit 6;
- every node also carries a two-unit bank of one lower bit, bit 5 on 16 nodes, bit 4 on 8,
  bit 3 on 4 and bit 2 on 2;
- bits 1 and 0 share the two middle nodes (s16 and s17) with one unit and a half unit each.

The lower bits alternate along the chain and each bit sits on as many odd as even nodes. Both
rules come from measurements on earlier placements, described under failures below. Each code
bit is buffered by two inverters, the second sized in proportion to the switch gates it drives
(4.8/2 um for bit 6). The cell has 242 MOSFET instances.

At code 127 a node carries four units. The slowest stage then takes 90 ps at ss, and the
clock still passes at full swing at every code.

The spine (rx_clkdist) is a four-stage differential taper (input 2/1.2 um, then 9/2 um, 16/6 um
and a 44/16 um line driver) with cross-coupled keepers on the second and last stages. The line
carries 150 fF of wire per phase, written as two 75 fF halves either side of the clock lane,
and the 16 deskew inputs.

Benches
-------

benches/deskew.sp drives the cell through the real spine from a 50 ohm source with 60 ps
edges. The other 15 lanes are one input inverter a phase at m=15 with the gate load of the
first stage on its output. Each output is loaded by an inverter of 4/2 um at m=2 (sampler pair
clock buffer and rx_clkdiv) and 20 fF of wire. The code bits come from sources through 1 kohm.

The deck sweeps codes ``first`` to ``first + count - 1`` in one ngspice session. Each code
starts from its own operating point and is timed from the fourth rising edge of ck, three
cycles after the start, to the matching rising edge of cko at vdd/2. That edge is followed
node by node down the chain, so a pulse lost on the way fails the code (a stage slower than
400 ps) instead of reading one period off. The cko edge must also close a full-swing cycle of
1 ns. Each code prints delay_<code> and duty_ps_<code> (the change of the high time from ck to
cko), so a script can run chunks of 32 codes in parallel and merge them. With ``first=0`` and
``count=128`` the deck also prints deskew_step_ps, deskew_min_step_ps, deskew_range_ps and
duty_change_ps. The chunk holding code 127 prints stage_delay_max_ps and cko_rise_2080_ps. With
``drift=1`` it prints delay_drift_ps_code0, delay_drift_ps_code64 and delay_drift_ps_code127
(delay at 1.14 V less delay at 1.26 V, clock and code levels following the supply). The
parameter ``stages`` must equal the number of loaded nodes in the cell.

The transient runs with a 10 ps print step. A 2 ps step limits ngspice's largest time step to
2 ps and costs five times the CPU, and it moved delays by under 2 ps and steps by under 0.2 ps
in a check at ff on an earlier version of this cell.

benches/clkdist.sp loads the spine with one real deskew and 15 input equivalents (the m=15 input
stage) and prints clkdist_delay_ps, clkdist_duty_error_ps, clkdist_phase_skew_ps and
deskew_cin_ff. The input capacitance is the charge drawn through 1 kohm by one deskew input stage
over a rising edge, divided by vdd, so it includes the Miller charge. Its 15 input
equivalents still model the first cut's front end (the input inverter and a 4.8/2 um buffer),
which differs from the new one only behind the input inverter.

Figures
-------

All figures are from the schematic with estimated wire loads, over all 128 codes.

==============================  ==========  ==========  ==========
figure                          tt          ss          ff
==============================  ==========  ==========  ==========
delay at code 0 (ps)            1336        1933        956
delay at code 127 (ps)          1997        2840        1458
deskew_range_ps                 661         907         502
mean step (ps)                  5.2         7.1         4.0
deskew_step_ps                  9.9         12.9        8.4
smallest step (ps)              1.6         2.4         -0.8
duty_change_ps                  9.0         32.0        8.3
slowest stage at code 127 (ps)  63          90          45
cko rise 20-80% at 127 (ps)     51          72          37
CPU a code (s)                  12.6-14.9   12.5-13.1   11.4-14.5
==============================  ==========  ==========  ==========

Each corner was swept as four chunks of 32 codes, two at a time. A chunk took 6.7 to 7.9 CPU
minutes, against an aim of 2 minutes at ss. The supply drift at tt is 271 ps at code 0, 308 ps
at code 64 and 335 ps at code 127.

Three rows are missed:

- At ff the range is 502 ps, short of the 520 ps row and of the 830 ps that holds one UI plus
  the widest window. The cause is the slew limit at ss. A node at code 127 already takes
  90 ps there, and the delay a unit adds is 1.8 times larger at ss than at ff, so a larger
  unit loses pulses at ss before it reaches 520 ps at ff. Meeting the row needs more loaded
  nodes at the same load each (six instances a node) or a unit with a smaller ss/ff ratio.
- At ff the step from code 95 to 96 is -0.8 ps, so the delay is not monotonic there. At ss and
  tt the same step is 6.7 and 1.6 ps. Bit 5 alone sits on the end nodes s1 and s32, whose
  neighbours (the weaker input inverter and the unloaded restoring inverter) differ from all
  others, which is the likely cause but has not been tested.
- The duty change at ss is 32 ps, mostly in steps when bits 4 and 5 switch, against 8 to 9 ps
  at tt and ff.

The spine figures below were measured with the first cut of the deskew cell as its load and
have not been rerun. The input inverter that the spine sees is unchanged.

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
