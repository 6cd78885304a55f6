.subckt clock_tx ck ckb pad vdd vss

* The inputs reach the last stage only through its pass gates, never a gate, so rails
* stand in for tie cells and the selector and driver see the same loads as in a data lane.
Xmux21 vdd vss ck ckb q vdd vss tx_mux2_last
Xdriver q pad vdd vss tx_driver
Xesd pad vdd vss pad_esd

* WIRES
XWq q vss cparasitic c=3f $ 20 um into the predriver
XWck ck vss cparasitic c=6f $ 40 um stub from the spine
XWckb ckb vss cparasitic c=6f

.ends clock_tx
