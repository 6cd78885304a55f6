.subckt rx_clkdist in inb out outb vdd vss

* INPUT STAGE
XWin in vss cparasitic c=3f $ 20 um from the clock amplifier
XWinb inb vss cparasitic c=3f $ 20 um from the clock amplifier
XMP1 a1 in vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u $ light load on the clock amplifier, rise matched to fall
XMN1 a1 in vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XMP1b a1b inb vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XMN1b a1b inb vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u

* TAPER
* Every stage is sized so that its own rise and fall match. A stage that is skewed on
* purpose to cancel another stops cancelling it when temperature moves the P/N ratio.
XMP2 a2 a1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice the NMOS, rise matched to fall
XMN2 a2 a1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMP2b a2b a1b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMN2b a2b a1b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPk2 a2b a2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ cross-coupled keeper, a fifth of the stage
XMNk2 a2b a2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPk2b a2 a2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNk2b a2 a2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Wide PMOS are drawn with fingers of at most 8 um. In the kit's model a single finger
* wider than about 12 um loses drive (44 um gives a third of the current per um of an
* 11 um finger at ss and -40 C), so a wide single finger makes the rise slow and cold.
XMP3 a3 a2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ fanout of 3, two 8 um fingers
XMN3 a3 a2 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMP3b a3b a2b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMN3b a3b a2b vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XWa3 a3 vss cparasitic c=3f $ 20 um to the line driver
XWa3b a3b vss cparasitic c=3f $ 20 um to the line driver

* LINE DRIVER
XMP4 out a3 vdd vdd sg13_lv_pmos w=44u l=0.13u ng=6 as=10.56p ad=8.36p ps=61.55u pd=46.28u $ sized for 400 fF of line and 16 lanes before the spare added 19 fF, six fingers
XMN4 out a3 vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMP4b outb a3b vdd vdd sg13_lv_pmos w=44u l=0.13u ng=6 as=10.56p ad=8.36p ps=61.55u pd=46.28u
XMN4b outb a3b vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMPk4 outb out vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ cross-coupled keeper, a sixth of the driver
XMNk4 outb out vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPk4b out outb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMNk4b out outb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SPINE WIRE
XWnorth out vss cparasitic c=75f $ 500 um towards lane 0
XWsouth out vss cparasitic c=84f $ 560 um past lane 15 to the spare
XWnorthb outb vss cparasitic c=75f $ 500 um towards lane 0
XWsouthb outb vss cparasitic c=84f $ 560 um past lane 15 to the spare
.ends rx_clkdist
