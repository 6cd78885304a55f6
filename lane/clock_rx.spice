.subckt clock_rx pad vrefclk pbias ck ckb vpwr vss

Xesd pad vpwr vss pad_esd
Xterm pad vss rx_term
XWinput pad vss cparasitic c=15f $ 100 um from the pad to the amplifier
* The secondary in front of the amplifier's input pair, 3.5 um wide (about 190 ohm) for its
* 7 ps pole into the larger gates, and its twin in the Vref input
Xsecondary pad amplifier_in vpwr vss esd_secondary w=3.5u
Xvref_twin vrefclk vrefclk_gate vpwr vss esd_secondary w=3.5u
Xamp amplifier_in vrefclk_gate pbias ck ckb vpwr vss rx_clkamp

.ends clock_rx
