Crossed corners
===============

The locked corners move transistors, passives, supply and temperature together. The
specification's ranges (1.2 V ±5%, -40 to 125 °C) also allow the corners to cross, so
before the corners count as closed we ran each block's shortest bench once, outside CI,
at four crossings:

=================== ============ ======== ======= ======= ==================================
crossing            transistors  passives supply  temp    case
=================== ============ ======== ======= ======= ==================================
ss-wcs-1.14v-m40c   ss           wcs      1.14 V  -40 °C  slow and cold
ff-bcs-1.14v-125c   ff           bcs      1.14 V  125 °C  fast and hot at low supply
ss-bcs-1.14v-125c   ss           bcs      1.14 V  125 °C  slow transistors, fast passives
ff-wcs-1.26v-m40c   ff           wcs      1.26 V  -40 °C  fast transistors, slow passives
=================== ============ ======== ======= ======= ==================================

"Passives" sets the resistor, capacitor and HBT corners together. The diodes follow the
transistors, as in the locked corners.

How the runs were made
----------------------

``python/electrolane/crossed.py`` writes the model header of a crossing in the form that
``kit.header`` writes for a locked corner and runs a bench deck through ``kit.Run`` in
``build/crossed/<crossing>/<bench>``, one ngspice run at a time under ``nice -n 5``. Each
folder keeps the header, the cell netlist, the logs and a ``result.json`` with the figures,
the checks and the commit. The cells changed in the working tree while the runs went on, so
every run reads the cells, lane levels and decks of one commit (``--commit``), unpacked
into ``build/crossed/source``.

Since the sampler pair was drawn, ``kit.cell_netlist`` reads the signoff configuration to
find the drawn cells and takes each one's extracted netlist from ``build/extracted``. The
unpacked source therefore also holds the commit's ``signoff/electrolane.toml`` and
``layout/``, and ``crossed.py`` copies the working tree's extraction of each drawn cell into
it. A drawn cell's extraction is of the working tree's drawing, so the run stops when the
layout script or that cell's schematic differs from the commit's, and it needs ``make
extract`` first. Before this, a run on any commit after the drawing stopped at once on the
missing configuration.

::

    PYTHONPATH=python python3 python/electrolane/crossed.py --commit HEAD
    PYTHONPATH=python python3 python/electrolane/crossed.py --commit HEAD --bench deskew --crossing ss-wcs-1.14v-m40c
    PYTHONPATH=python python3 python/electrolane/crossed.py --summary

The whole set ran on commit 72a7585. The deskew cell (third cut), ``sampler_pair`` and
``tx_driver`` changed after it, so the benches of those blocks and of the spine were run
again on commit b3f3273. The earlier runs of those benches are kept in folders named
``<bench>-72a758524c82``. ``tx_lane`` and ``rx_demux`` (which hold ``tx_driver`` and
``sampler_pair``) were not run again on b3f3273. After that the spine and the sampler pair
were mended for the failures below, and their benches were run again on the cells of
7a0701f (spine) and 426b71d (sampler pair). The sampler runs of b3f3273 are kept as
``sampler-b3f327392b3e``. The spine runs of b3f3273 were overwritten by the new ones, so
their rows below give no folder.

The shortest bench of each block, and its length here:

- ``tx_lane`` ran with 10 words instead of 20, which compares 53 bits at the short line's
  two pads.
- ``rx_demux`` ran with 96 bits instead of 160, which compares 64 to 72 bits.
- ``deskew`` ran two chunks, codes 0 to 3 and 124 to 127 (the third cut at its deck's
  default coarse setting of 0). The step is
  the largest one inside the chunks and the range is code 127 less code 0.
- ``sampler`` is ``benches/sampler.sp``, a 5 mV input of both signs at each sampler. On
  b3f3273 the same deck also searches for the smallest step that both samplers decide
  after an opposite full-swing decision (``resolve_mv``).
- Every other bench ran as it stands.

Budgets
-------

Each figure was held to the budget that the plan or the block notes give its block, and
to the specification's row where the bench prints one:

- ``tx_clkbuf``: duty error of ``ck`` and ``ckb`` at most 10 ps, and the reset release
  inside the low phase of ``ck`` (both margins positive).
- ``tx_clock``: duty error at the clock lane's pad and at a data lane sending 1010 at most
  10 ps, the transmitter's share of the duty budget.
- ``tx_lane``: no bit errors at either pad and every latch window of the serializer open.
- ``tx_driver``: settled high level into the 50 ohm termination at least 530 mV, the swing
  that the voltage budget starts from at the slow corner. The output resistance and the
  pad capacitance have no tolerance in the plan and are given as figures.
- ``rx_term``: no tolerance in the plan, given as a figure.
- ``vref_ladder``: the taps must reach the signal mid level (vdd x 50/108/2) less and plus
  205 mV, which is half of the widest zero-error run (330 mV) and 40 mV of offset.
- ``vref_mux``: ripple under the 5 fF kick at most 2 mV.
- ``rx_clkamp``: duty error of ``ck`` and ``ckb`` within ±15 ps.
- ``rx_clkdist``: the spine has no budget of its own. Its duty error is held to the
  receiver's 15 ps share, which it shares with the amplifier.
- ``deskew``: every code passes the 1 GHz clock at full swing, the step at most 25 ps
  (the specification's row, held at every crossing), the range at least 520 ps where the
  transistors are ff (the specification's row), and the CK to CKB spacing error within
  the receiver's 15 ps share.
- ``sampler_pair``: a 5 mV input of either sign decided before the sampler's reset starts
  (resolve margin positive) on both samplers, and ``resolve_mv`` at most 5 mV, the row of
  the drawn pair. The sampler figures below are from the schematic before it was drawn and
  resized for its wiring (see "Sampler pair layout" in the design notes). The crossings were
  not run again on the drawn pair.
- ``rx_clkdiv`` and ``rx_demux2``: no bit errors and no undecided output in the
  demultiplexer bench, and every retiming and demultiplexer window open.

Results
-------

Figures are from the transistor schematic with estimated wire loads. The cells column
gives the commit whose cells the run used, and the run folders are under ``build/crossed``.
Two figures separated by a slash are ``ck`` and ``ckb`` (or the clock lane and the data
lane, or sampler 0 and sampler 1). A figure only row has no budget to be held to.

======================= =========== ================= ======= ================================================ =========== =======================================
block                   bench       crossing          cells   figure                                           result      run folder
======================= =========== ================= ======= ================================================ =========== =======================================
tx_clkbuf, tx_clkdiv    tx_clkbuf   ss-wcs-1.14v-m40c 72a7585 duty 0.4 / 0.5 ps, release 211 / 288 ps          pass        ss-wcs-1.14v-m40c/tx_clkbuf
tx_clkbuf, tx_clkdiv    tx_clkbuf   ff-bcs-1.14v-125c 72a7585 duty 0.4 / 1.8 ps, release 295 / 205 ps          pass        ff-bcs-1.14v-125c/tx_clkbuf
tx_clkbuf, tx_clkdiv    tx_clkbuf   ss-bcs-1.14v-125c 72a7585 duty 0.8 / 1.8 ps, release 196 / 304 ps          pass        ss-bcs-1.14v-125c/tx_clkbuf
tx_clkbuf, tx_clkdiv    tx_clkbuf   ff-wcs-1.26v-m40c 72a7585 duty 0.2 / 0.5 ps, release 337 / 163 ps          pass        ff-wcs-1.26v-m40c/tx_clkbuf
tx_driver, pad_esd      tx_driver   ss-wcs-1.14v-m40c b3f3273 high 575 mV, 54 / 54 ohm, 212 fF                 pass        ss-wcs-1.14v-m40c/tx_driver
tx_driver, pad_esd      tx_driver   ff-bcs-1.14v-125c b3f3273 high 578 mV, 45 / 49 ohm, 188 fF                 pass        ff-bcs-1.14v-125c/tx_driver
tx_driver, pad_esd      tx_driver   ss-bcs-1.14v-125c b3f3273 high 555 mV, 50 / 50 ohm, 188 fF                 pass        ss-bcs-1.14v-125c/tx_driver
tx_driver, pad_esd      tx_driver   ff-wcs-1.26v-m40c b3f3273 high 657 mV, 50 / 52 ohm, 211 fF                 pass        ff-wcs-1.26v-m40c/tx_driver
tx_mux2_last, tx_driver tx_clock    ss-wcs-1.14v-m40c b3f3273 duty 1.4 / 2.1 ps                                pass        ss-wcs-1.14v-m40c/tx_clock
tx_mux2_last, tx_driver tx_clock    ff-bcs-1.14v-125c b3f3273 duty 8.4 / 8.0 ps                                pass        ff-bcs-1.14v-125c/tx_clock
tx_mux2_last, tx_driver tx_clock    ss-bcs-1.14v-125c b3f3273 duty 8.3 / 7.7 ps                                pass        ss-bcs-1.14v-125c/tx_clock
tx_mux2_last, tx_driver tx_clock    ff-wcs-1.26v-m40c b3f3273 duty 1.9 / 2.2 ps                                pass        ff-wcs-1.26v-m40c/tx_clock
tx_mux2_last, tx_driver tx_clock    ss-wcs-1.14v-m40c 72a7585 duty 11.3 / 10.6 ps                              fail        ss-wcs-1.14v-m40c/tx_clock-72a758524c82
tx_mux2_last, tx_driver tx_clock    ff-bcs-1.14v-125c 72a7585 duty 12.4 / 12.0 ps                              fail        ff-bcs-1.14v-125c/tx_clock-72a758524c82
tx_mux2_last, tx_driver tx_clock    ss-bcs-1.14v-125c 72a7585 duty 19.9 / 19.2 ps                              fail        ss-bcs-1.14v-125c/tx_clock-72a758524c82
tx_mux2_last, tx_driver tx_clock    ff-wcs-1.26v-m40c 72a7585 duty 2.3 / 2.0 ps                                pass        ff-wcs-1.26v-m40c/tx_clock-72a758524c82
tx_mux2, tx_mux2_last   tx_lane     ss-wcs-1.14v-m40c 72a7585 0 + 0 errors in 53 bits, last stage setup 225 ps pass        ss-wcs-1.14v-m40c/tx_lane
tx_mux2, tx_mux2_last   tx_lane     ff-bcs-1.14v-125c 72a7585 0 + 0 errors in 53 bits, last stage setup 517 ps pass        ff-bcs-1.14v-125c/tx_lane
tx_mux2, tx_mux2_last   tx_lane     ss-bcs-1.14v-125c 72a7585 0 + 0 errors in 53 bits, last stage setup 232 ps pass        ss-bcs-1.14v-125c/tx_lane
tx_mux2, tx_mux2_last   tx_lane     ff-wcs-1.26v-m40c 72a7585 0 + 0 errors in 53 bits, last stage setup 605 ps pass        ff-wcs-1.26v-m40c/tx_lane
rx_term                 rx_term     ss-wcs-1.14v-m40c 72a7585 54.5 ohm                                         figure only ss-wcs-1.14v-m40c/rx_term
rx_term                 rx_term     ff-bcs-1.14v-125c 72a7585 45.9 ohm                                         figure only ff-bcs-1.14v-125c/rx_term
rx_term                 rx_term     ss-bcs-1.14v-125c 72a7585 45.9 ohm                                         figure only ss-bcs-1.14v-125c/rx_term
rx_term                 rx_term     ff-wcs-1.26v-m40c 72a7585 54.5 ohm                                         figure only ff-wcs-1.26v-m40c/rx_term
vref_ladder             vref_ladder ss-wcs-1.14v-m40c 72a7585 taps 30.4 to 513 mV                              pass        ss-wcs-1.14v-m40c/vref_ladder
vref_ladder             vref_ladder ff-bcs-1.14v-125c 72a7585 taps 30.4 to 513 mV                              pass        ff-bcs-1.14v-125c/vref_ladder
vref_ladder             vref_ladder ss-bcs-1.14v-125c 72a7585 taps 30.4 to 513 mV                              pass        ss-bcs-1.14v-125c/vref_ladder
vref_ladder             vref_ladder ff-wcs-1.26v-m40c 72a7585 taps 33.6 to 567 mV                              pass        ff-wcs-1.26v-m40c/vref_ladder
vref_mux                vref_mux    ss-wcs-1.14v-m40c 72a7585 ripple 1.44 mV, settle 404 ns                    pass        ss-wcs-1.14v-m40c/vref_mux
vref_mux                vref_mux    ff-bcs-1.14v-125c 72a7585 ripple 1.63 mV, settle 165 ns                    pass        ff-bcs-1.14v-125c/vref_mux
vref_mux                vref_mux    ss-bcs-1.14v-125c 72a7585 ripple 1.71 mV, settle 224 ns                    pass        ss-bcs-1.14v-125c/vref_mux
vref_mux                vref_mux    ff-wcs-1.26v-m40c 72a7585 ripple 1.50 mV, settle 211 ns                    pass        ff-wcs-1.26v-m40c/vref_mux
rx_clkamp, rx_bias      clkamp      ss-wcs-1.14v-m40c 72a7585 duty -15.3 / 8.1 ps                              fail        ss-wcs-1.14v-m40c/clkamp
rx_clkamp, rx_bias      clkamp      ff-bcs-1.14v-125c 72a7585 duty 11.8 / 3.1 ps                               pass        ff-bcs-1.14v-125c/clkamp
rx_clkamp, rx_bias      clkamp      ss-bcs-1.14v-125c 72a7585 duty -0.6 / -1.1 ps                              pass        ss-bcs-1.14v-125c/clkamp
rx_clkamp, rx_bias      clkamp      ff-wcs-1.26v-m40c 72a7585 duty 0.5 / 8.4 ps                                pass        ff-wcs-1.26v-m40c/clkamp
rx_clkdist              clkdist     ss-wcs-1.14v-m40c 7a0701f duty 0.7 ps                                      pass        ss-wcs-1.14v-m40c/clkdist
rx_clkdist              clkdist     ff-bcs-1.14v-125c 7a0701f duty -0.3 ps                                     pass        ff-bcs-1.14v-125c/clkdist
rx_clkdist              clkdist     ss-bcs-1.14v-125c 7a0701f duty 0.0 ps                                      pass        ss-bcs-1.14v-125c/clkdist
rx_clkdist              clkdist     ff-wcs-1.26v-m40c 7a0701f duty 0.2 ps                                      pass        ff-wcs-1.26v-m40c/clkdist
rx_clkdist              clkdist     ss-wcs-1.14v-m40c b3f3273 duty -31.7 ps                                    fail        overwritten
rx_clkdist              clkdist     ff-bcs-1.14v-125c b3f3273 duty -4.9 ps                                     pass        overwritten
rx_clkdist              clkdist     ss-bcs-1.14v-125c b3f3273 duty -16.5 ps                                    fail        overwritten
rx_clkdist              clkdist     ff-wcs-1.26v-m40c b3f3273 duty -5.8 ps                                     pass        overwritten
rx_clkdist              clkdist     ss-wcs-1.14v-m40c 72a7585 no operating point                               fail        ss-wcs-1.14v-m40c/clkdist-72a758524c82
rx_clkdist              clkdist     ff-bcs-1.14v-125c 72a7585 duty -4.9 ps                                     pass        ff-bcs-1.14v-125c/clkdist-72a758524c82
rx_clkdist              clkdist     ss-bcs-1.14v-125c 72a7585 duty -16.5 ps                                    fail        ss-bcs-1.14v-125c/clkdist-72a758524c82
rx_clkdist              clkdist     ff-wcs-1.26v-m40c 72a7585 duty -5.8 ps                                     pass        ff-wcs-1.26v-m40c/clkdist-72a758524c82
deskew                  deskew      ss-wcs-1.14v-m40c 1e595e3 step 9.6 ps, range 1140 ps, spacing -1.0 ps      pass        ss-wcs-1.14v-m40c/deskew
deskew                  deskew      ff-bcs-1.14v-125c 1e595e3 step 8.1 ps, range 1000 ps, spacing -1.2 ps      pass        ff-bcs-1.14v-125c/deskew
deskew                  deskew      ss-bcs-1.14v-125c 1e595e3 step 12.0 ps, range 1344 ps, spacing -4.4 ps     pass        ss-bcs-1.14v-125c/deskew
deskew                  deskew      ff-wcs-1.26v-m40c 1e595e3 step 6.3 ps, range 748 ps, spacing -1.3 ps       pass        ff-wcs-1.26v-m40c/deskew
deskew                  deskew      ss-wcs-1.14v-m40c b3f3273 step 8.3 ps, range 962 ps, spacing 0.0 ps        pass        overwritten
deskew                  deskew      ff-bcs-1.14v-125c b3f3273 step 6.9 ps, range 853 ps, spacing 0.0 ps        pass        overwritten
deskew                  deskew      ss-bcs-1.14v-125c b3f3273 step 9.5 ps, range 1137 ps, spacing -0.1 ps      pass        overwritten
deskew                  deskew      ff-wcs-1.26v-m40c b3f3273 step 5.5 ps, range 635 ps, spacing 0.0 ps        pass        overwritten
deskew                  deskew      ss-wcs-1.14v-m40c 72a7585 no operating point                               fail        ss-wcs-1.14v-m40c/deskew-72a758524c82
deskew                  deskew      ff-bcs-1.14v-125c 72a7585 step 7.5 ps, range 718 ps                        pass        ff-bcs-1.14v-125c/deskew-72a758524c82
deskew                  deskew      ss-bcs-1.14v-125c 72a7585 step 9.2 ps, range 896 ps                        pass        ss-bcs-1.14v-125c/deskew-72a758524c82
deskew                  deskew      ff-wcs-1.26v-m40c 72a7585 step 4.8 ps, range 507 ps                        fail        ff-wcs-1.26v-m40c/deskew-72a758524c82
sampler_pair            sampler     ss-wcs-1.14v-m40c 426b71d resolve 4.0 mV, margin 62 / 56 ps                pass        ss-wcs-1.14v-m40c/sampler
sampler_pair            sampler     ff-bcs-1.14v-125c 426b71d resolve 1.75 mV, margin 359 / 357 ps             pass        ff-bcs-1.14v-125c/sampler
sampler_pair            sampler     ss-bcs-1.14v-125c 426b71d resolve 1.5 mV, margin 242 / 239 ps              pass        ss-bcs-1.14v-125c/sampler
sampler_pair            sampler     ff-wcs-1.26v-m40c 426b71d resolve 2.5 mV, margin 367 / 364 ps              pass        ff-wcs-1.26v-m40c/sampler
sampler_pair            sampler     ss-wcs-1.14v-m40c b3f3273 resolve 14.5 mV, margin 60 / 54 ps               fail        ss-wcs-1.14v-m40c/sampler-b3f327392b3e
sampler_pair            sampler     ff-bcs-1.14v-125c b3f3273 resolve 1.5 mV, margin 321 / 319 ps              pass        ff-bcs-1.14v-125c/sampler-b3f327392b3e
sampler_pair            sampler     ss-bcs-1.14v-125c b3f3273 resolve 1.8 mV, margin 186 / 183 ps              pass        ss-bcs-1.14v-125c/sampler-b3f327392b3e
sampler_pair            sampler     ff-wcs-1.26v-m40c b3f3273 resolve 2.0 mV, margin 343 / 340 ps              pass        ff-wcs-1.26v-m40c/sampler-b3f327392b3e
rx_clkdiv, rx_demux2    rx_demux    ss-wcs-1.14v-m40c 72a7585 0 errors in 64 bits, least window 402 ps         pass        ss-wcs-1.14v-m40c/rx_demux
rx_clkdiv, rx_demux2    rx_demux    ff-bcs-1.14v-125c 72a7585 0 errors in 72 bits, least window 231 ps         pass        ff-bcs-1.14v-125c/rx_demux
rx_clkdiv, rx_demux2    rx_demux    ss-bcs-1.14v-125c 72a7585 0 errors in 64 bits, least window 390 ps         pass        ss-bcs-1.14v-125c/rx_demux
rx_clkdiv, rx_demux2    rx_demux    ff-wcs-1.26v-m40c 72a7585 0 errors in 72 bits, least window 190 ps         pass        ff-wcs-1.26v-m40c/rx_demux
======================= =========== ================= ======= ================================================ =========== =======================================

What failed
-----------

With the cells of b3f3273, three blocks miss a budget:

- ``sampler_pair`` at ss-wcs-1.14v-m40c. The resolution search of ``benches/sampler.sp``
  needs 14.5 mV, against the 5 mV of the pair's resolution row. It failed at every trial
  from 8 to 14.25 mV and passed at 14.5 mV. The other three crossings need 1.5 to 2 mV,
  and the 5 mV check of the same bench, with the level held for a whole period, passes
  with 54 ps of margin. Probing the pair showed its outputs equal to 0.05 mV at every
  sampling edge, so this was not carry-over from the reset. The next bit, a full swing of
  the other sign, turns off the winning side's input device while a small decision is
  still regenerating, and at -40 °C the winning output then stalls near its latch
  buffer's threshold until the reset begins. With a 12 um tail switch and a 0.4 um PMOS
  pair from the tail to the outputs (426b71d) the pair needs 4.0 mV at this crossing and
  1.5 to 2.5 mV at the other three. The row is written for the extracted pair, so this
  schematic figure is an early warning for it.
- ``rx_clkdist`` at both ss crossings. The spine's duty error is -31.7 ps at
  ss-wcs-1.14v-m40c and -16.5 ps at ss-bcs-1.14v-125c, against the receiver's 15 ps
  share. The block notes already give -21.8 ps at the locked slow corner, so the spine
  misses the share with slow transistors at either end of temperature, and by most at
  -40 °C. The cause was the kit's PMOS model, which gives a single finger wider than
  about 12 um much less drive per um, most when cold. The line driver's PMOS was one 44 um
  finger. With every wide PMOS in fingers of at most 8 um and each stage's rise matched to
  its fall (7a0701f), the duty error is within 1 ps at all four crossings and at tt, ss
  and ff.
- ``rx_clkamp`` at ss-wcs-1.14v-m40c. ``ck`` has -15.3 ps of duty error, 0.3 ps past the
  15 ps budget, and ``ckb`` has 8.1 ps. The amplifier did not change after 72a7585. It is
  still open. With the mended spine, the amplifier and the spine together stay within the
  receiver's 15 ps share at every crossing (-14.6 ps at ss-wcs-1.14v-m40c).
  On the cells of 0842df1, where the amplifier sits behind its 3.5 um secondary, the
  second command above with ``--bench clkamp`` at this crossing alone (2026-12-23, one
  core, 89 s, schematic) gave -14.3 ps on ``ck`` and 7.1 ps on ``ckb``, a pass. With the
  gate-tied PMOS in place of the secondary's dpantenna (53f46b0, the same command, 76 s) it
  gave -14.34 and 7.15 ps. The secondary's 7 ps pole slows the pad's edges into the amplifier,
  which is the only change to its bench since 72a7585. The other crossings were not run on
  these cells.

Two failures of 72a7585 are gone with the cells of b3f3273:

- ``tx_driver``. The clock lane and the 1010 data lane had 11.3 and 10.6 ps of duty error
  at ss-wcs-1.14v-m40c, 12.4 and 12.0 ps at ff-bcs-1.14v-125c and 19.9 and 19.2 ps at
  ss-bcs-1.14v-125c, against 10 ps. With the driver of b3f3273 the worst is 8.4 ps
  (ff-bcs-1.14v-125c).
- ``deskew`` (second cut). The range was 507 ps at ff-wcs-1.26v-m40c, short of 520 ps,
  and at ss-wcs-1.14v-m40c neither ``deskew.sp`` nor ``clkdist.sp`` found an operating
  point. Both decks hold the spine and a deskew cell, and ngspice's gmin and source
  stepping failed at the spine input. With the third cut both decks converge at that
  crossing, and the cell meets every deskew budget at all four: range 853 and 635 ps at
  the two ff crossings, steps of at most 9.5 ps, and a CK to CKB spacing error under
  0.1 ps.

Figures that have no budget but need a look:

- The Vref multiplexer takes 404 ns to settle from code 0 to code 127 at
  ss-wcs-1.14v-m40c, against 293 ns at the locked slow corner and the 300 ns that the
  RX front notes ask training to wait after a large code change. A step of one code
  settles in 3.9 ns there.
- The slowest loaded stage of the third-cut deskew at code 127 takes 118 ps at
  ss-wcs-1.14v-m40c and 120 ps at ss-bcs-1.14v-125c. Every code still passed the
  full-swing check of the bench.
- The termination reads 45.9 ohm with bcs resistors and 54.5 ohm with wcs resistors.

What was not run
----------------

- ``tx_lane`` and ``rx_demux`` were not run again with the ``tx_driver`` and
  ``sampler_pair`` of commit b3f3273, nor ``rx_demux`` with the ``sampler_pair`` of 426b71d.
- The sampler and TX decks moved to KLU in 9d609c5 and were not run again at the crossings.
  The fourth-cut deskew cell of 1e595e3 (29 loaded nodes a path, MIM capacitors on the lower
  select lines) was run at all four crossings from the working tree with that cell, codes 0
  to 3 and 124 to 127 (``crossed.py --bench deskew``). It passed every deskew budget there:
  steps of at most 12.0 ps, ranges of 748 to 1344 ps and a CK to CKB spacing error within
  4.4 ps.
- No mismatch sample was run at any crossing.
- The lane bench and the model were not run at the crossings. A lane trained at one end
  of supply and temperature and run at the other stays on the pending list.
- The TX and RX dies were always at the same crossing. Dies at opposite supply and
  resistor corners were not simulated here.
