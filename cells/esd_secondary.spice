.subckt esd_secondary pad gate vdd vss w=2u
* w sets the series resistor for the gates behind it: 2 um (319 ohm at tt) in front of the
* sampler pair, wider in front of the clock amplifier's larger input pair. A Vref input takes a
* copy of the cell of its own signal input, so both gates of a comparator see the same
* resistor and the same shunt capacitance.

* SERIES RESISTOR
XRseries pad gate vss rppd w={w} l=2.2u $ limits the CDM current into the shunt; 319 ohm at 2 um, a 7 ps pole into the samplers

* SECONDARY DIODES
XMdown gate vss vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ gate-grounded, its drain junction takes the CDM current the resistor passes
XMup gate vdd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u $ gate tied high, its drain clamps to vdd; the kit's dpantenna stalled the lane's operating point
XWgate gate vss cparasitic c=1.5f $ 10 um to the input gates

.ends esd_secondary
