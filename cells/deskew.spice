.subckt deskew ck ckb code0 code1 code2 code3 code4 code5 code6 coarse cko ckob vdd vss

* CODE BUFFERS
* A bank is one NMOS with its gate on the select line and source and drain on the clock node. Its
* channel forms while the node is below sel - Vt, so a bank loads the node only when its bit is set.
* Each path has its own select drivers. A select line shared by both paths couples them whenever
* ck and ckb are not exactly complementary, which moved the spacing by up to 22 ps at ss.
XMPinv0 codeb0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on the logic
XMNinv0 codeb0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPsel0a sel0a codeb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives 1 unit of gate, one driver a path
XMNsel0a sel0a codeb0 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XWsel0a sel0a vss cparasitic c=3f $ 20 um along one path
XMPsel0b sel0b codeb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNsel0b sel0b codeb0 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XWsel0b sel0b vss cparasitic c=3f $ 20 um along one path

XMPinv1 codeb1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNinv1 codeb1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPsel1a sel1a codeb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives 2 units of gate
XMNsel1a sel1a codeb1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XWsel1a sel1a vss cparasitic c=3f $ 20 um along one path
XMPsel1b sel1b codeb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNsel1b sel1b codeb1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XWsel1b sel1b vss cparasitic c=3f $ 20 um along one path

XMPinv2 codeb2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNinv2 codeb2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPsel2a sel2a codeb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ drives 4 units of gate
XMNsel2a sel2a codeb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XWsel2a sel2a vss cparasitic c=3f $ 20 um along one path
XMPsel2b sel2b codeb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNsel2b sel2b codeb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XWsel2b sel2b vss cparasitic c=3f $ 20 um along one path

XMPinv3 codeb3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNinv3 codeb3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPsel3a sel3a codeb3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ drives 8 units of gate
XMNsel3a sel3a codeb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWsel3a sel3a vss cparasitic c=16f $ 110 um along one path
XMPsel3b sel3b codeb3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNsel3b sel3b codeb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWsel3b sel3b vss cparasitic c=16f $ 110 um along one path

XMPinv4 codeb4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNinv4 codeb4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPsel4a sel4a codeb4 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ drives 16 units of gate
XMNsel4a sel4a codeb4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWsel4a sel4a vss cparasitic c=16f $ 110 um along one path
XMPsel4b sel4b codeb4 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMNsel4b sel4b codeb4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWsel4b sel4b vss cparasitic c=16f $ 110 um along one path

XMPinv5 codeb5 code5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNinv5 codeb5 code5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPsel5a sel5a codeb5 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ drives 32 units of gate
XMNsel5a sel5a codeb5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWsel5a sel5a vss cparasitic c=22f $ 150 um along one path
XMPsel5b sel5b codeb5 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMNsel5b sel5b codeb5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWsel5b sel5b vss cparasitic c=22f $ 150 um along one path

XMPinv6 codeb6 code6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNinv6 codeb6 code6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPsel6a sel6a codeb6 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ drives 64 units of gate
XMNsel6a sel6a codeb6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWsel6a sel6a vss cparasitic c=22f $ 150 um along one path
XMPsel6b sel6b codeb6 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMNsel6b sel6b codeb6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWsel6b sel6b vss cparasitic c=22f $ 150 um along one path

XWcoarse coarse vss cparasitic c=3f $ 20 um to both paths
XMPcoarseb coarseb coarse vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on the logic
XMNcoarseb coarseb coarse vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XWcoarseb coarseb vss cparasitic c=3f $ 20 um to both selects

* CK PATH
* Nodes a1 to a25 carry 2.56 units of bit 6 each. Nodes a2 to a25 also carry 2.67 units of bit 5
* (12 nodes) or bit 4 (6 nodes) or 2 units of bit 3 (4 nodes), and a14 and a15 carry bit 2 and bit 1
* between them, so codes 63 and 64, or 31 and 32, load the nodes almost equally. A unit slows
* a rising node edge more than a falling one, so bits 1 to 5 sit on as many odd as even nodes.
* Bit 0 sits on a1, whose edge follows the slow input stage. The unloaded a26 gives the coarse
* select the same edge at every code.
XWain ck vss cparasitic c=3f $ 20 um pin to input gate
XMPa0 a0 ck vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ near 10 fF on the spine
XMNa0 a0 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWa0 a0 vss cparasitic c=2f $ 12 um to the first stage

XMPa1 a1 a0 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ a fully loaded node takes about 120 ps at ss
XMNa1 a1 a0 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u $ rising node edges carry most of the load, so the PMOS is 2.6 times wider
XWa1 a1 vss cparasitic c=3f $ 20 um across the banks
XMCa1b6 a1 sel6a a1 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u $ 2.56 units of bit 6, a unit about 5 ps at ff and 9 ps at ss
XMCa1b0 a1 sel0a a1 vss sg13_lv_nmos w=0.37u l=1.44u ng=1 as=0.1258p ad=0.1258p ps=1.42u pd=1.42u

XMPa2 a2 a1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa2 a2 a1 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa2 a2 vss cparasitic c=3f $ 20 um across the banks
XMCa2b6 a2 sel6a a2 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa2b5 a2 sel5a a2 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPa3 a3 a2 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa3 a3 a2 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa3 a3 vss cparasitic c=3f $ 20 um across the banks
XMCa3b6 a3 sel6a a3 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa3b5 a3 sel5a a3 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPa4 a4 a3 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa4 a4 a3 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa4 a4 vss cparasitic c=3f $ 20 um across the banks
XMCa4b6 a4 sel6a a4 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa4b4 a4 sel4a a4 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPa5 a5 a4 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa5 a5 a4 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa5 a5 vss cparasitic c=3f $ 20 um across the banks
XMCa5b6 a5 sel6a a5 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa5b4 a5 sel4a a5 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPa6 a6 a5 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa6 a6 a5 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa6 a6 vss cparasitic c=3f $ 20 um across the banks
XMCa6b6 a6 sel6a a6 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa6b5 a6 sel5a a6 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPa7 a7 a6 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa7 a7 a6 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa7 a7 vss cparasitic c=3f $ 20 um across the banks
XMCa7b6 a7 sel6a a7 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa7b5 a7 sel5a a7 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPa8 a8 a7 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa8 a8 a7 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa8 a8 vss cparasitic c=3f $ 20 um across the banks
XMCa8b6 a8 sel6a a8 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa8b3 a8 sel3a a8 vss sg13_lv_nmos w=0.74u l=1.44u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

XMPa9 a9 a8 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa9 a9 a8 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa9 a9 vss cparasitic c=3f $ 20 um across the banks
XMCa9b6 a9 sel6a a9 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa9b3 a9 sel3a a9 vss sg13_lv_nmos w=0.74u l=1.44u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

XMPa10 a10 a9 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa10 a10 a9 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa10 a10 vss cparasitic c=3f $ 20 um across the banks
XMCa10b6 a10 sel6a a10 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa10b5 a10 sel5a a10 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPa11 a11 a10 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa11 a11 a10 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa11 a11 vss cparasitic c=3f $ 20 um across the banks
XMCa11b6 a11 sel6a a11 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa11b5 a11 sel5a a11 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPa12 a12 a11 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa12 a12 a11 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa12 a12 vss cparasitic c=3f $ 20 um across the banks
XMCa12b6 a12 sel6a a12 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa12b4 a12 sel4a a12 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPa13 a13 a12 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa13 a13 a12 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa13 a13 vss cparasitic c=3f $ 20 um across the banks
XMCa13b6 a13 sel6a a13 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa13b4 a13 sel4a a13 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPa14 a14 a13 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa14 a14 a13 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa14 a14 vss cparasitic c=3f $ 20 um across the banks
XMCa14b6 a14 sel6a a14 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa14b2 a14 sel2a a14 vss sg13_lv_nmos w=0.74u l=1.44u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMCa14b1 a14 sel1a a14 vss sg13_lv_nmos w=0.37u l=1.44u ng=1 as=0.1258p ad=0.1258p ps=1.42u pd=1.42u

XMPa15 a15 a14 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa15 a15 a14 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa15 a15 vss cparasitic c=3f $ 20 um across the banks
XMCa15b6 a15 sel6a a15 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa15b2 a15 sel2a a15 vss sg13_lv_nmos w=0.74u l=1.44u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMCa15b1 a15 sel1a a15 vss sg13_lv_nmos w=0.37u l=1.44u ng=1 as=0.1258p ad=0.1258p ps=1.42u pd=1.42u

XMPa16 a16 a15 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa16 a16 a15 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa16 a16 vss cparasitic c=3f $ 20 um across the banks
XMCa16b6 a16 sel6a a16 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa16b5 a16 sel5a a16 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPa17 a17 a16 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa17 a17 a16 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa17 a17 vss cparasitic c=3f $ 20 um across the banks
XMCa17b6 a17 sel6a a17 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa17b5 a17 sel5a a17 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPa18 a18 a17 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa18 a18 a17 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa18 a18 vss cparasitic c=3f $ 20 um across the banks
XMCa18b6 a18 sel6a a18 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa18b4 a18 sel4a a18 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPa19 a19 a18 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa19 a19 a18 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa19 a19 vss cparasitic c=3f $ 20 um across the banks
XMCa19b6 a19 sel6a a19 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa19b4 a19 sel4a a19 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPa20 a20 a19 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa20 a20 a19 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa20 a20 vss cparasitic c=3f $ 20 um across the banks
XMCa20b6 a20 sel6a a20 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa20b5 a20 sel5a a20 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPa21 a21 a20 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa21 a21 a20 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa21 a21 vss cparasitic c=3f $ 20 um across the banks
XMCa21b6 a21 sel6a a21 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa21b5 a21 sel5a a21 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPa22 a22 a21 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa22 a22 a21 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa22 a22 vss cparasitic c=3f $ 20 um across the banks
XMCa22b6 a22 sel6a a22 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa22b3 a22 sel3a a22 vss sg13_lv_nmos w=0.74u l=1.44u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

XMPa23 a23 a22 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa23 a23 a22 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa23 a23 vss cparasitic c=3f $ 20 um across the banks
XMCa23b6 a23 sel6a a23 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa23b3 a23 sel3a a23 vss sg13_lv_nmos w=0.74u l=1.44u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

XMPa24 a24 a23 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa24 a24 a23 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa24 a24 vss cparasitic c=3f $ 20 um across the banks
XMCa24b6 a24 sel6a a24 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa24b5 a24 sel5a a24 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPa25 a25 a24 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa25 a25 a24 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa25 a25 vss cparasitic c=3f $ 20 um across the banks
XMCa25b6 a25 sel6a a25 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCa25b5 a25 sel5a a25 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPa26 a26 a25 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ same as a chain stage, drives no banks
XMNa26 a26 a25 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa26 a26 vss cparasitic c=2f $ 12 um to the coarse select

* CK COARSE SELECT
* The delayed path is gated at its first NAND, so it idles while coarse is low.
XMPadirecta adirect a26 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ direct path, same input load as a chain stage
XMPadirectb adirect coarseb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNadirecta adirect a26 adirectx vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNadirectb adirectx coarseb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMPae1a ae1 a26 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same input load as the direct NAND
XMPae1b ae1 coarse vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNae1a ae1 a26 ae1x vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNae1b ae1x coarse vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMPae2 ae2 ae1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small stage, five with their loads make about 250 ps at ff
XMNae2 ae2 ae1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMLae2 vss ae2 vss vss sg13_lv_nmos w=0.9u l=0.5u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ fixed gate load of a coarse stage
XMPae3 ae3 ae2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNae3 ae3 ae2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMLae3 vss ae3 vss vss sg13_lv_nmos w=0.9u l=0.5u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMPae4 ae4 ae3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNae4 ae4 ae3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMLae4 vss ae4 vss vss sg13_lv_nmos w=0.9u l=0.5u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMPae5 ae5 ae4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNae5 ae5 ae4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMLae5 vss ae5 vss vss sg13_lv_nmos w=0.9u l=0.5u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMPae6 ae6 ae5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNae6 ae6 ae5 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMLae6 vss ae6 vss vss sg13_lv_nmos w=0.9u l=0.5u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMPadelayed adelayed ae6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sharp edge into the output NAND
XMNadelayed adelayed ae6 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPama am adelayed vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the output inverter
XMPamb am adirect vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNama am adelayed amx vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNamb amx adirect vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XWam am vss cparasitic c=2f $ 12 um to the output driver
XMPaout cko am vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ sampler pair, divider and 40 um of wire
XMNaout cko am vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* CKB PATH
* Same as the CK path, so the rising edges of both outputs see the same delay at every code.
XWbin ckb vss cparasitic c=3f $ 20 um pin to input gate
XMPb0 b0 ckb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNb0 b0 ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWb0 b0 vss cparasitic c=2f $ 12 um to the first stage

XMPb1 b1 b0 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb1 b1 b0 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb1 b1 vss cparasitic c=3f $ 20 um across the banks
XMCb1b6 b1 sel6b b1 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb1b0 b1 sel0b b1 vss sg13_lv_nmos w=0.37u l=1.44u ng=1 as=0.1258p ad=0.1258p ps=1.42u pd=1.42u

XMPb2 b2 b1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb2 b2 b1 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb2 b2 vss cparasitic c=3f $ 20 um across the banks
XMCb2b6 b2 sel6b b2 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb2b5 b2 sel5b b2 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPb3 b3 b2 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb3 b3 b2 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb3 b3 vss cparasitic c=3f $ 20 um across the banks
XMCb3b6 b3 sel6b b3 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb3b5 b3 sel5b b3 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPb4 b4 b3 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb4 b4 b3 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb4 b4 vss cparasitic c=3f $ 20 um across the banks
XMCb4b6 b4 sel6b b4 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb4b4 b4 sel4b b4 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPb5 b5 b4 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb5 b5 b4 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb5 b5 vss cparasitic c=3f $ 20 um across the banks
XMCb5b6 b5 sel6b b5 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb5b4 b5 sel4b b5 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPb6 b6 b5 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb6 b6 b5 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb6 b6 vss cparasitic c=3f $ 20 um across the banks
XMCb6b6 b6 sel6b b6 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb6b5 b6 sel5b b6 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPb7 b7 b6 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb7 b7 b6 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb7 b7 vss cparasitic c=3f $ 20 um across the banks
XMCb7b6 b7 sel6b b7 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb7b5 b7 sel5b b7 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPb8 b8 b7 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb8 b8 b7 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb8 b8 vss cparasitic c=3f $ 20 um across the banks
XMCb8b6 b8 sel6b b8 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb8b3 b8 sel3b b8 vss sg13_lv_nmos w=0.74u l=1.44u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

XMPb9 b9 b8 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb9 b9 b8 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb9 b9 vss cparasitic c=3f $ 20 um across the banks
XMCb9b6 b9 sel6b b9 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb9b3 b9 sel3b b9 vss sg13_lv_nmos w=0.74u l=1.44u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

XMPb10 b10 b9 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb10 b10 b9 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb10 b10 vss cparasitic c=3f $ 20 um across the banks
XMCb10b6 b10 sel6b b10 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb10b5 b10 sel5b b10 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPb11 b11 b10 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb11 b11 b10 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb11 b11 vss cparasitic c=3f $ 20 um across the banks
XMCb11b6 b11 sel6b b11 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb11b5 b11 sel5b b11 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPb12 b12 b11 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb12 b12 b11 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb12 b12 vss cparasitic c=3f $ 20 um across the banks
XMCb12b6 b12 sel6b b12 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb12b4 b12 sel4b b12 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPb13 b13 b12 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb13 b13 b12 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb13 b13 vss cparasitic c=3f $ 20 um across the banks
XMCb13b6 b13 sel6b b13 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb13b4 b13 sel4b b13 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPb14 b14 b13 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb14 b14 b13 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb14 b14 vss cparasitic c=3f $ 20 um across the banks
XMCb14b6 b14 sel6b b14 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb14b2 b14 sel2b b14 vss sg13_lv_nmos w=0.74u l=1.44u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMCb14b1 b14 sel1b b14 vss sg13_lv_nmos w=0.37u l=1.44u ng=1 as=0.1258p ad=0.1258p ps=1.42u pd=1.42u

XMPb15 b15 b14 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb15 b15 b14 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb15 b15 vss cparasitic c=3f $ 20 um across the banks
XMCb15b6 b15 sel6b b15 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb15b2 b15 sel2b b15 vss sg13_lv_nmos w=0.74u l=1.44u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMCb15b1 b15 sel1b b15 vss sg13_lv_nmos w=0.37u l=1.44u ng=1 as=0.1258p ad=0.1258p ps=1.42u pd=1.42u

XMPb16 b16 b15 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb16 b16 b15 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb16 b16 vss cparasitic c=3f $ 20 um across the banks
XMCb16b6 b16 sel6b b16 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb16b5 b16 sel5b b16 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPb17 b17 b16 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb17 b17 b16 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb17 b17 vss cparasitic c=3f $ 20 um across the banks
XMCb17b6 b17 sel6b b17 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb17b5 b17 sel5b b17 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPb18 b18 b17 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb18 b18 b17 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb18 b18 vss cparasitic c=3f $ 20 um across the banks
XMCb18b6 b18 sel6b b18 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb18b4 b18 sel4b b18 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPb19 b19 b18 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb19 b19 b18 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb19 b19 vss cparasitic c=3f $ 20 um across the banks
XMCb19b6 b19 sel6b b19 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb19b4 b19 sel4b b19 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPb20 b20 b19 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb20 b20 b19 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb20 b20 vss cparasitic c=3f $ 20 um across the banks
XMCb20b6 b20 sel6b b20 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb20b5 b20 sel5b b20 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPb21 b21 b20 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb21 b21 b20 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb21 b21 vss cparasitic c=3f $ 20 um across the banks
XMCb21b6 b21 sel6b b21 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb21b5 b21 sel5b b21 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPb22 b22 b21 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb22 b22 b21 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb22 b22 vss cparasitic c=3f $ 20 um across the banks
XMCb22b6 b22 sel6b b22 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb22b3 b22 sel3b b22 vss sg13_lv_nmos w=0.74u l=1.44u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

XMPb23 b23 b22 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb23 b23 b22 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb23 b23 vss cparasitic c=3f $ 20 um across the banks
XMCb23b6 b23 sel6b b23 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb23b3 b23 sel3b b23 vss sg13_lv_nmos w=0.74u l=1.44u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u

XMPb24 b24 b23 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb24 b24 b23 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb24 b24 vss cparasitic c=3f $ 20 um across the banks
XMCb24b6 b24 sel6b b24 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb24b5 b24 sel5b b24 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPb25 b25 b24 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb25 b25 b24 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb25 b25 vss cparasitic c=3f $ 20 um across the banks
XMCb25b6 b25 sel6b b25 vss sg13_lv_nmos w=0.9472u l=1.44u ng=1 as=0.322p ad=0.322p ps=2.574u pd=2.574u
XMCb25b5 b25 sel5b b25 vss sg13_lv_nmos w=0.9867u l=1.44u ng=1 as=0.3355p ad=0.3355p ps=2.653u pd=2.653u

XMPb26 b26 b25 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb26 b26 b25 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb26 b26 vss cparasitic c=2f $ 12 um to the coarse select

* CKB COARSE SELECT
XMPbdirecta bdirect b26 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPbdirectb bdirect coarseb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNbdirecta bdirect b26 bdirectx vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNbdirectb bdirectx coarseb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMPbe1a be1 b26 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPbe1b be1 coarse vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNbe1a be1 b26 be1x vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNbe1b be1x coarse vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMPbe2 be2 be1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNbe2 be2 be1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMLbe2 vss be2 vss vss sg13_lv_nmos w=0.9u l=0.5u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMPbe3 be3 be2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNbe3 be3 be2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMLbe3 vss be3 vss vss sg13_lv_nmos w=0.9u l=0.5u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMPbe4 be4 be3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNbe4 be4 be3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMLbe4 vss be4 vss vss sg13_lv_nmos w=0.9u l=0.5u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMPbe5 be5 be4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNbe5 be5 be4 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMLbe5 vss be5 vss vss sg13_lv_nmos w=0.9u l=0.5u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMPbe6 be6 be5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNbe6 be6 be5 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMLbe6 vss be6 vss vss sg13_lv_nmos w=0.9u l=0.5u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
XMPbdelayed bdelayed be6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNbdelayed bdelayed be6 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPbma bm bdelayed vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPbmb bm bdirect vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNbma bm bdelayed bmx vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNbmb bmx bdirect vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XWbm bm vss cparasitic c=2f $ 12 um to the output driver
XMPbout ckob bm vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMNbout ckob bm vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends deskew
