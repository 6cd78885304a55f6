.subckt lane_tx d0 d1 d2 d3 d4 d5 d6 d7 ck ckb ck2 ck2b ck4 ck4b pad vpwr vss

Xserializer d0 d1 d2 d3 d4 d5 d6 d7 ck ckb ck2 ck2b ck4 ck4b q vpwr vss serializer
Xdriver q pad vpwr vss tx_driver
Xesd pad vpwr vss pad_esd

* WIRES
XWq q vss cparasitic c=3f $ 20 um into the predriver
XWck ck vss cparasitic c=6f $ 40 um stub from the spine
XWckb ckb vss cparasitic c=6f

.ends lane_tx
