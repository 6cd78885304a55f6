.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 ck ckb ck2 ck2b ck4 ck4b q vpwr vss

* 8:4 ON CK4
* The first input of a mux closes on the rising edge of its clock and the second on the
* falling edge, so d0 to d3 of a word are taken at ck4 fall and d4 to d7 at the next ck4 rise.
Xmux84a d6 d2 ck4 ck4b e0 vpwr vss tx_mux2
Xmux84b d4 d0 ck4 ck4b e1 vpwr vss tx_mux2
Xmux84c d7 d3 ck4 ck4b e2 vpwr vss tx_mux2
Xmux84d d5 d1 ck4 ck4b e3 vpwr vss tx_mux2

* 4:2 ON CK2
Xmux42a e0 e1 ck2 ck2b f0 vpwr vss tx_mux2
Xmux42b e2 e3 ck2 ck2b f1 vpwr vss tx_mux2

* 2:1 ON CK
Xmux21 f0 f1 ck ckb q vpwr vss tx_mux2_last

* WIRES
XWd0 d0 vss cparasitic c=7.5f $ 50 um from the 16:8 flops
XWd1 d1 vss cparasitic c=7.5f
XWd2 d2 vss cparasitic c=7.5f
XWd3 d3 vss cparasitic c=7.5f
XWd4 d4 vss cparasitic c=7.5f
XWd5 d5 vss cparasitic c=7.5f
XWd6 d6 vss cparasitic c=7.5f
XWd7 d7 vss cparasitic c=7.5f
XWe0 e0 vss cparasitic c=4.5f $ 30 um between stages
XWe1 e1 vss cparasitic c=4.5f
XWe2 e2 vss cparasitic c=4.5f
XWe3 e3 vss cparasitic c=4.5f
XWf0 f0 vss cparasitic c=4.5f
XWf1 f1 vss cparasitic c=4.5f
XWck4 ck4 vss cparasitic c=9f $ 60 um along the 8:4 stage
XWck4b ck4b vss cparasitic c=9f
XWck2 ck2 vss cparasitic c=4.5f $ 30 um along the 4:2 stage
XWck2b ck2b vss cparasitic c=4.5f

.ends serializer
