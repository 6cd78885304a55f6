.subckt pad_esd pad vdd vss

XDup vdd pad vss diodevdd_2kv $ about 23 fF at 0.28 V
XDdn vdd pad vss diodevss_2kv $ about 30 fF at 0.28 V
XWpad pad vss cparasitic c=139.7f $ pad metal and ESD wiring

* PAD CAPACITANCE
* At 0.28 V a receiver pad holds 23 fF + 30 fF of primary diodes, 139.7 fF of metal and 7.0 fF
* of esd_secondary seen through its resistor, 199.7 fF in all against the channel model's 200. A driver
* pad has no secondary and stays at 192.7 fF.

.ends pad_esd
