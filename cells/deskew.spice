.subckt deskew ck ckb code0 code1 code2 code3 code4 code5 code6 cko ckob vdd vss

* CODE BUFFERS
XMPinv0 selb0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on the logic
XMNinv0 selb0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPsel0 sel0 selb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ width in proportion to its 1 units of switch gate
XMNsel0 sel0 selb0 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XWsel0 sel0 vss cparasitic c=3f $ 20 um along its banks

XMPinv1 selb1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNinv1 selb1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPsel1 sel1 selb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ width in proportion to its 2 units of switch gate
XMNsel1 sel1 selb1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XWsel1 sel1 vss cparasitic c=3f $ 20 um along its banks

XMPinv2 selb2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNinv2 selb2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPsel2 sel2 selb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ width in proportion to its 4 units of switch gate
XMNsel2 sel2 selb2 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XWsel2 sel2 vss cparasitic c=3f $ 20 um along its banks

XMPinv3 selb3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNinv3 selb3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPsel3 sel3 selb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ width in proportion to its 8 units of switch gate
XMNsel3 sel3 selb3 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XWsel3 sel3 vss cparasitic c=4f $ 27 um along its banks

XMPinv4 selb4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNinv4 selb4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPsel4 sel4 selb4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ width in proportion to its 16 units of switch gate
XMNsel4 sel4 selb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XWsel4 sel4 vss cparasitic c=8f $ 53 um along its banks

XMPinv5 selb5 code5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNinv5 selb5 code5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPsel5 sel5 selb5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ width in proportion to its 32 units of switch gate
XMNsel5 sel5 selb5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWsel5 sel5 vss cparasitic c=15f $ 100 um along its banks

XMPinv6 selb6 code6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNinv6 selb6 code6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPsel6 sel6 selb6 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ width in proportion to its 64 units of switch gate
XMNsel6 sel6 selb6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWsel6 sel6 vss cparasitic c=30f $ 200 um along its banks

* INPUT
XWck ck vss cparasitic c=3f $ 20 um pin to input gate
XMPin s0 ck vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ near 10 fF on the spine
XMNin s0 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWs0 s0 vss cparasitic c=2f $ 12 um to the first stage
XWckb ckb vss cparasitic c=3f $ 20 um pin to input gate
XMPdummy dummy ckb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ same load on ckb as on ck
XMNdummy dummy ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWdummy dummy vss cparasitic c=8f $ gate of a first stage and its wire

* LOADED CHAIN
* Every loaded node carries a two-unit bank of bit 6 and a two-unit bank of one lower bit, so a
* code adds exactly one unit a step. Bit 5 sits on 16 nodes, bit 4 on 8, bit 3 on 4 and bit 2 on
* 2, and bits 1 and 0 share s16 and s17 with one unit and a half. A bank between loaded nodes
* weighs up to 60 percent more at ss, through the slower input slew, so bit 6 is spread over all
* nodes to give every lower bank the same neighbours, and the nodes of each lower bit alternate.
* A unit slows a rising node edge about four times as much as a falling one, so every bit is
* split evenly over odd and even nodes.
XMP1 s1 s0 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ four units keep the slowest node near 90 ps at ss
XMN1 s1 s0 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u $ a unit slows rising node edges most, so the PMOS is 2.6 times wider
XW1 s1 vss cparasitic c=3f $ 20 um across the bank
XMS1b6 s1 sel6 unit1b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2 $ switch, its off junction is a small fixed load
XMC1b6 vss unit1b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2 $ unit load, a 4 ps step at ff and 7 ps at ss
XMS1b5 s1 sel5 unit1b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2 $ switch, its off junction is a small fixed load
XMC1b5 vss unit1b5 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2 $ unit load, a 4 ps step at ff and 7 ps at ss

XMP2 s2 s1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN2 s2 s1 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW2 s2 vss cparasitic c=3f $ 20 um across the bank
XMS2b6 s2 sel6 unit2b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC2b6 vss unit2b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS2b4 s2 sel4 unit2b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC2b4 vss unit2b4 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP3 s3 s2 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN3 s3 s2 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW3 s3 vss cparasitic c=3f $ 20 um across the bank
XMS3b6 s3 sel6 unit3b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC3b6 vss unit3b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS3b5 s3 sel5 unit3b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC3b5 vss unit3b5 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP4 s4 s3 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN4 s4 s3 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW4 s4 vss cparasitic c=3f $ 20 um across the bank
XMS4b6 s4 sel6 unit4b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC4b6 vss unit4b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS4b3 s4 sel3 unit4b3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC4b3 vss unit4b3 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP5 s5 s4 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN5 s5 s4 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW5 s5 vss cparasitic c=3f $ 20 um across the bank
XMS5b6 s5 sel6 unit5b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC5b6 vss unit5b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS5b5 s5 sel5 unit5b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC5b5 vss unit5b5 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP6 s6 s5 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN6 s6 s5 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW6 s6 vss cparasitic c=3f $ 20 um across the bank
XMS6b6 s6 sel6 unit6b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC6b6 vss unit6b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS6b4 s6 sel4 unit6b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC6b4 vss unit6b4 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP7 s7 s6 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN7 s7 s6 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW7 s7 vss cparasitic c=3f $ 20 um across the bank
XMS7b6 s7 sel6 unit7b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC7b6 vss unit7b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS7b5 s7 sel5 unit7b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC7b5 vss unit7b5 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP8 s8 s7 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN8 s8 s7 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW8 s8 vss cparasitic c=3f $ 20 um across the bank
XMS8b6 s8 sel6 unit8b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC8b6 vss unit8b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS8b2 s8 sel2 unit8b2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC8b2 vss unit8b2 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP9 s9 s8 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN9 s9 s8 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW9 s9 vss cparasitic c=3f $ 20 um across the bank
XMS9b6 s9 sel6 unit9b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC9b6 vss unit9b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS9b5 s9 sel5 unit9b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC9b5 vss unit9b5 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP10 s10 s9 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN10 s10 s9 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW10 s10 vss cparasitic c=3f $ 20 um across the bank
XMS10b6 s10 sel6 unit10b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC10b6 vss unit10b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS10b4 s10 sel4 unit10b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC10b4 vss unit10b4 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP11 s11 s10 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN11 s11 s10 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW11 s11 vss cparasitic c=3f $ 20 um across the bank
XMS11b6 s11 sel6 unit11b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC11b6 vss unit11b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS11b5 s11 sel5 unit11b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC11b5 vss unit11b5 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP12 s12 s11 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN12 s12 s11 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW12 s12 vss cparasitic c=3f $ 20 um across the bank
XMS12b6 s12 sel6 unit12b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC12b6 vss unit12b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS12b3 s12 sel3 unit12b3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC12b3 vss unit12b3 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP13 s13 s12 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN13 s13 s12 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW13 s13 vss cparasitic c=3f $ 20 um across the bank
XMS13b6 s13 sel6 unit13b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC13b6 vss unit13b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS13b5 s13 sel5 unit13b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC13b5 vss unit13b5 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP14 s14 s13 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN14 s14 s13 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW14 s14 vss cparasitic c=3f $ 20 um across the bank
XMS14b6 s14 sel6 unit14b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC14b6 vss unit14b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS14b4 s14 sel4 unit14b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC14b4 vss unit14b4 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP15 s15 s14 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN15 s15 s14 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW15 s15 vss cparasitic c=3f $ 20 um across the bank
XMS15b6 s15 sel6 unit15b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC15b6 vss unit15b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS15b5 s15 sel5 unit15b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC15b5 vss unit15b5 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP16 s16 s15 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN16 s16 s15 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW16 s16 vss cparasitic c=3f $ 20 um across the bank
XMS16b6 s16 sel6 unit16b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC16b6 vss unit16b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS16b1 s16 sel1 unit16b1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMC16b1 vss unit16b1 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMS16b0 s16 sel0 unit16b0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half unit, one on each parity
XMC16b0 vss unit16b0 vss vss sg13_lv_nmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ half unit load

XMP17 s17 s16 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN17 s17 s16 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW17 s17 vss cparasitic c=3f $ 20 um across the bank
XMS17b6 s17 sel6 unit17b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC17b6 vss unit17b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS17b1 s17 sel1 unit17b1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMC17b1 vss unit17b1 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMS17b0 s17 sel0 unit17b0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half unit, one on each parity
XMC17b0 vss unit17b0 vss vss sg13_lv_nmos w=1.2u l=0.6u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ half unit load

XMP18 s18 s17 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN18 s18 s17 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW18 s18 vss cparasitic c=3f $ 20 um across the bank
XMS18b6 s18 sel6 unit18b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC18b6 vss unit18b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS18b5 s18 sel5 unit18b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC18b5 vss unit18b5 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP19 s19 s18 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN19 s19 s18 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW19 s19 vss cparasitic c=3f $ 20 um across the bank
XMS19b6 s19 sel6 unit19b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC19b6 vss unit19b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS19b4 s19 sel4 unit19b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC19b4 vss unit19b4 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP20 s20 s19 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN20 s20 s19 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW20 s20 vss cparasitic c=3f $ 20 um across the bank
XMS20b6 s20 sel6 unit20b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC20b6 vss unit20b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS20b5 s20 sel5 unit20b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC20b5 vss unit20b5 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP21 s21 s20 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN21 s21 s20 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW21 s21 vss cparasitic c=3f $ 20 um across the bank
XMS21b6 s21 sel6 unit21b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC21b6 vss unit21b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS21b3 s21 sel3 unit21b3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC21b3 vss unit21b3 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP22 s22 s21 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN22 s22 s21 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW22 s22 vss cparasitic c=3f $ 20 um across the bank
XMS22b6 s22 sel6 unit22b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC22b6 vss unit22b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS22b5 s22 sel5 unit22b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC22b5 vss unit22b5 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP23 s23 s22 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN23 s23 s22 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW23 s23 vss cparasitic c=3f $ 20 um across the bank
XMS23b6 s23 sel6 unit23b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC23b6 vss unit23b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS23b4 s23 sel4 unit23b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC23b4 vss unit23b4 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP24 s24 s23 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN24 s24 s23 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW24 s24 vss cparasitic c=3f $ 20 um across the bank
XMS24b6 s24 sel6 unit24b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC24b6 vss unit24b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS24b5 s24 sel5 unit24b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC24b5 vss unit24b5 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP25 s25 s24 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN25 s25 s24 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW25 s25 vss cparasitic c=3f $ 20 um across the bank
XMS25b6 s25 sel6 unit25b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC25b6 vss unit25b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS25b2 s25 sel2 unit25b2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC25b2 vss unit25b2 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP26 s26 s25 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN26 s26 s25 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW26 s26 vss cparasitic c=3f $ 20 um across the bank
XMS26b6 s26 sel6 unit26b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC26b6 vss unit26b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS26b5 s26 sel5 unit26b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC26b5 vss unit26b5 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP27 s27 s26 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN27 s27 s26 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW27 s27 vss cparasitic c=3f $ 20 um across the bank
XMS27b6 s27 sel6 unit27b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC27b6 vss unit27b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS27b4 s27 sel4 unit27b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC27b4 vss unit27b4 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP28 s28 s27 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN28 s28 s27 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW28 s28 vss cparasitic c=3f $ 20 um across the bank
XMS28b6 s28 sel6 unit28b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC28b6 vss unit28b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS28b5 s28 sel5 unit28b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC28b5 vss unit28b5 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP29 s29 s28 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN29 s29 s28 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW29 s29 vss cparasitic c=3f $ 20 um across the bank
XMS29b6 s29 sel6 unit29b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC29b6 vss unit29b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS29b3 s29 sel3 unit29b3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC29b3 vss unit29b3 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP30 s30 s29 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN30 s30 s29 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW30 s30 vss cparasitic c=3f $ 20 um across the bank
XMS30b6 s30 sel6 unit30b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC30b6 vss unit30b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS30b5 s30 sel5 unit30b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC30b5 vss unit30b5 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP31 s31 s30 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN31 s31 s30 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW31 s31 vss cparasitic c=3f $ 20 um across the bank
XMS31b6 s31 sel6 unit31b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC31b6 vss unit31b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS31b4 s31 sel4 unit31b4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC31b4 vss unit31b4 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

XMP32 s32 s31 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMN32 s32 s31 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XW32 s32 vss cparasitic c=3f $ 20 um across the bank
XMS32b6 s32 sel6 unit32b6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC32b6 vss unit32b6 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2
XMS32b5 s32 sel5 unit32b5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u m=2
XMC32b5 vss unit32b5 vss vss sg13_lv_nmos w=2.4u l=0.6u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m=2

* OUTPUT
* The last loaded node is restored by an unloaded inverter first, so the splitter sees the same
* sharp edges at every code.
XMPrestore restored s32 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ same as a chain stage
XMNrestore restored s32 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWrestored restored vss cparasitic c=2f $ 12 um to the splitter

* PHASE SPLITTER
* The transmission gate stands in for the inverter of the other path, and the cross-coupled
* pair pulls the two output edges together.
XMPa a restored vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the ckob driver
XMNa a restored vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPtg b vss restored vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same delay as the inverter beside it
XMNtg b vdd restored vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPo cko a vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ sampler pair, divider and 20 fF of wire
XMNo cko a vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPob ckob b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ mirror of the cko driver
XMNob ckob b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPk ckob cko vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ keeper, a fifth of the driver
XMNk ckob cko vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPkb cko ckob vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNkb cko ckob vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends deskew
