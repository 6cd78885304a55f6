.subckt rx_clkdist in inb out outb vdd vss

* INPUT STAGE
XWin in vss cparasitic c=3f $ 20 um from the clock amplifier
XWinb inb vss cparasitic c=3f $ 20 um from the clock amplifier
XMP1 a1 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ light load on the clock amplifier
XMN1 a1 in vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP1b a1b inb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1b a1b inb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* TAPER
XMP2 a2 a1 vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u $ wide so that a2 rises as fast as it falls
XMN2 a2 a1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2b a2b a1b vdd vdd sg13_lv_pmos w=9u l=0.13u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
XMN2b a2b a1b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPk2 a2b a2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ cross-coupled keeper, a quarter of the stage
XMNk2 a2b a2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPk2b a2 a2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNk2b a2 a2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMP3 a3 a2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ fanout of 3
XMN3 a3 a2 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMP3b a3b a2b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMN3b a3b a2b vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XWa3 a3 vss cparasitic c=3f $ 20 um to the line driver
XWa3b a3b vss cparasitic c=3f $ 20 um to the line driver

* LINE DRIVER
XMP4 out a3 vdd vdd sg13_lv_pmos w=44u l=0.13u ng=1 as=14.96p ad=14.96p ps=88.68u pd=88.68u $ 400 fF of line and 16 lanes, wide to match the fall
XMN4 out a3 vss vss sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMP4b outb a3b vdd vdd sg13_lv_pmos w=44u l=0.13u ng=1 as=14.96p ad=14.96p ps=88.68u pd=88.68u
XMN4b outb a3b vss vss sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMPk4 outb out vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ cross-coupled keeper, a sixth of the driver
XMNk4 outb out vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPk4b out outb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMNk4b out outb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SPINE WIRE
XWnorth out vss cparasitic c=75f $ 500 um towards lane 0
XWsouth out vss cparasitic c=75f $ 500 um towards lane 15
XWnorthb outb vss cparasitic c=75f $ 500 um towards lane 0
XWsouthb outb vss cparasitic c=75f $ 500 um towards lane 15
.ends rx_clkdist
