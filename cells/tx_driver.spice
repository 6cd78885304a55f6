.subckt tx_driver in pad vdd vss

* PREDRIVER
XMpre1N p1 in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ light load on the last mux stage
XMpre1P p1 in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpre2N p2 p1 vss vss sg13_lv_nmos w=10.5u l=0.13u ng=2 as=3.57p ad=1.995p ps=11.86u pd=0.76u $ fanout 5, scaled with the last stage
XMpre2P p2 p1 vdd vdd sg13_lv_pmos w=21u l=0.13u ng=2 as=7.14p ad=3.99p ps=22.36u pd=0.76u
XMpre3N g p2 vss vss sg13_lv_nmos w=30u l=0.13u ng=4 as=7.95p ad=5.7p ps=17.12u pd=1.52u $ fanout 3 into the switches, fast g edges keep the pad duty within 5 ps at every corner
XMpre3P g p2 vdd vdd sg13_lv_pmos w=90u l=0.13u ng=6 as=21.6p ad=17.1p ps=32.88u pd=2.28u $ p/n 3 evens the pad edges, the pull-up has four times the gate
XWg g vss cparasitic c=6f $ 40 um gate strap

* OUTPUT SWITCHES
XMupP hi g vdd vdd sg13_lv_pmos w=288u l=0.13u ng=24 as=58.32p ad=54.72p ps=33.72u pd=9.12u $ 8 ohm on at tt, 2.2 kohm um for the lv pmos
XMdnN lo g vss vss sg13_lv_nmos w=72u l=0.13u ng=12 as=15.48p ad=13.68p ps=17.16u pd=4.56u $ 8.6 ohm on at tt, 0.62 kohm um for the lv nmos

* SERIES RESISTORS
* Four rppd segments each side carry 41 of the 50 ohm.
XRup0 hi pad vss rppd w=5u l=2.9u $ 151 ohm body plus 14 ohm heads, 2.9 mA each in the high state
XRup1 hi pad vss rppd w=5u l=2.9u
XRup2 hi pad vss rppd w=5u l=2.9u
XRup3 hi pad vss rppd w=5u l=2.9u
XRdn0 lo pad vss rppd w=5u l=2.9u $ same as the pull-up
XRdn1 lo pad vss rppd w=5u l=2.9u
XRdn2 lo pad vss rppd w=5u l=2.9u
XRdn3 lo pad vss rppd w=5u l=2.9u

.ends tx_driver
