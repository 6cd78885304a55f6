.subckt lane_tx d0 d1 d2 d3 d4 d5 d6 d7 ck ckb ck2 ck2b ck4 ck4b pad vpwr vss

Xserializer d0 d1 d2 d3 d4 d5 d6 d7 ck ckb ck2 ck2b ck4 ck4b q vpwr vss serializer
Xdriver q pad vpwr vss tx_driver
Xesd pad vpwr vss pad_esd

* WIRES
XWq q vss cparasitic c=3f $ 20 um into the predriver
XWck ck vss cparasitic c=6f $ 40 um stub from the spine
XWckb ckb vss cparasitic c=6f

.ends lane_tx

.subckt aggressor_tx f0 f1 ck ckb pad vpwr vss

* The neighbour lanes keep only the last stage and the driver, because the crosstalk that
* reaches the victim depends on the pad edges alone. f0 and f1 come from the bench as the
* 4:2 outputs would, and the 16:8 to 4:2 stages of these lanes stand in tx_clock_load.
Xmux21 f0 f1 ck ckb q vpwr vss tx_mux2_last
Xdriver q pad vpwr vss tx_driver
Xesd pad vpwr vss pad_esd

* WIRES
XWf0 f0 vss cparasitic c=4.5f $ 30 um from the 4:2 stage
XWf1 f1 vss cparasitic c=4.5f
XWq q vss cparasitic c=3f $ 20 um into the predriver
XWck ck vss cparasitic c=6f $ 40 um stub from the spine
XWckb ckb vss cparasitic c=6f

.ends aggressor_tx
