.subckt rx_bias iref nbias pbias vdd vss

* NMOS REFERENCE
XMref iref iref vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 20 uA near 0.1 V overdrive, long for matching
XRfilter iref nbias vss rppd w=0.5u l=19.2u $ 10 kohm with the 0.6 pF cap filters coupling on the line
XCnbias nbias vss cap_cmim w=20u l=20u $ 0.6 pF
XWnbias nbias vss cparasitic c=15f $ 100 um to the users

* PMOS BIAS
XMmirror pbias nbias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copies the 20 uA reference
XMdiode pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.26u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one unit of the clock amplifier tail
XCpbias pbias vdd cap_cmim w=26u l=26u $ 1 pF against the tail's 1 GHz coupling
XWpbias pbias vss cparasitic c=15f $ 100 um to the clock amplifier

.ends rx_bias
