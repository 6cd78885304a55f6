.subckt deskew ck ckb code0 code1 code2 code3 code4 code5 code6 coarse cko ckob vdd vss

* CODE BUFFERS
* A bank is one NMOS with its gate on the select line and source and drain on the clock node. Its
* channel forms while the node is below sel - Vt, so a bank loads the node only when its bit is set.
* Each path has its own select drivers. A select line shared by both paths couples them whenever
* ck and ckb are not exactly complementary, which moved the spacing by up to 22 ps at ss.
* A select line follows the clock edges of its own banks through their channels by the ratio of
* one bank to the whole line, and its bit then weighs less than its width, most at ss. The lines
* of bits 0 to 5 carry a MIM capacitor that brings the line to about 25 banks, as the 29 banks of
* bit 6 do by themselves.
XMPinv0 codeb0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on the logic
XMNinv0 codeb0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPsel0a sel0a codeb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives 1 unit of gate, one driver a path
XMNsel0a sel0a codeb0 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XWsel0a sel0a vss cparasitic c=3f $ 20 um along one path
XCsel0a sel0a vss cap_cmim w=11.5u l=11.5u $ 0.2 pF, the line near 25 of its banks
XMPsel0b sel0b codeb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNsel0b sel0b codeb0 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XWsel0b sel0b vss cparasitic c=3f $ 20 um along one path
XCsel0b sel0b vss cap_cmim w=11.5u l=11.5u

XMPinv1 codeb1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNinv1 codeb1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPsel1a sel1a codeb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives 2 units of gate
XMNsel1a sel1a codeb1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XWsel1a sel1a vss cparasitic c=3f $ 20 um along one path
XCsel1a sel1a vss cap_cmim w=11.5u l=11.5u $ 0.2 pF
XMPsel1b sel1b codeb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNsel1b sel1b codeb1 vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
XWsel1b sel1b vss cparasitic c=3f $ 20 um along one path
XCsel1b sel1b vss cap_cmim w=11.5u l=11.5u

XMPinv2 codeb2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNinv2 codeb2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPsel2a sel2a codeb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ drives 4 units of gate
XMNsel2a sel2a codeb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XWsel2a sel2a vss cparasitic c=3f $ 20 um along one path
XCsel2a sel2a vss cap_cmim w=16u l=16u $ 0.38 pF
XMPsel2b sel2b codeb2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMNsel2b sel2b codeb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XWsel2b sel2b vss cparasitic c=3f $ 20 um along one path
XCsel2b sel2b vss cap_cmim w=16u l=16u

XMPinv3 codeb3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNinv3 codeb3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPsel3a sel3a codeb3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ drives 8 units of gate
XMNsel3a sel3a codeb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWsel3a sel3a vss cparasitic c=19f $ 130 um along one path
XCsel3a sel3a vss cap_cmim w=15u l=15u $ 0.34 pF
XMPsel3b sel3b codeb3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMNsel3b sel3b codeb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWsel3b sel3b vss cparasitic c=19f $ 130 um along one path
XCsel3b sel3b vss cap_cmim w=15u l=15u

XMPinv4 codeb4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNinv4 codeb4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPsel4a sel4a codeb4 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ drives 16 units of gate
XMNsel4a sel4a codeb4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWsel4a sel4a vss cparasitic c=19f $ 130 um along one path
XCsel4a sel4a vss cap_cmim w=16u l=16u $ 0.38 pF
XMPsel4b sel4b codeb4 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMNsel4b sel4b codeb4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWsel4b sel4b vss cparasitic c=19f $ 130 um along one path
XCsel4b sel4b vss cap_cmim w=16u l=16u

XMPinv5 codeb5 code5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNinv5 codeb5 code5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPsel5a sel5a codeb5 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ drives 32 units of gate
XMNsel5a sel5a codeb5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWsel5a sel5a vss cparasitic c=26f $ 175 um along one path
XCsel5a sel5a vss cap_cmim w=11u l=11u $ 0.18 pF
XMPsel5b sel5b codeb5 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMNsel5b sel5b codeb5 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWsel5b sel5b vss cparasitic c=26f $ 175 um along one path
XCsel5b sel5b vss cap_cmim w=11u l=11u

XMPinv6 codeb6 code6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNinv6 codeb6 code6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPsel6a sel6a codeb6 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ drives 63 units of gate
XMNsel6a sel6a codeb6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWsel6a sel6a vss cparasitic c=26f $ 175 um along one path
XMPsel6b sel6b codeb6 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMNsel6b sel6b codeb6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWsel6b sel6b vss cparasitic c=26f $ 175 um along one path

XWcoarse coarse vss cparasitic c=3f $ 20 um to both paths
XMPcoarseb coarseb coarse vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on the logic
XMNcoarseb coarseb coarse vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XWcoarseb coarseb vss cparasitic c=3f $ 20 um to both selects

* CK PATH
* Nodes a1 to a29 carry 2.17 units of bit 6 each. Nodes a2 to a29 also carry one lower bit each,
* in neighbouring pairs: 2.29 units of bit 5 (14 nodes), 2.67 units of bit 4 (6 nodes), 2 units
* of bit 3 (4 nodes) or bit 2 (2 nodes), 1 unit of bit 1 (2 nodes). Bit 0 sits on a1, whose edge
* follows the slow input stage. A unit slows a rising node edge more than a falling one, so every
* pair holds one odd and one even node. The unloaded a30 gives the coarse select the same edge at
* every code.
* Bit 6 has 63 units instead of 64. With 64 it outweighed bits 0 to 5 together by about one unit
* at every corner, and the step from code 63 to 64 was the largest.
XWain ck vss cparasitic c=3f $ 20 um pin to input gate
XMPa0 a0 ck vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ near 10 fF on the spine
XMNa0 a0 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWa0 a0 vss cparasitic c=2f $ 12 um to the first stage

XMPa1 a1 a0 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ a fully loaded node takes about 120 ps at ss
XMNa1 a1 a0 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u $ rising node edges carry most of the load, so the PMOS is 2.6 times wider
XWa1 a1 vss cparasitic c=3f $ 20 um across the banks
XMCa1b6 a1 sel6a a1 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u $ 2.17 units of bit 6, a unit of 0.44 um about 5.9 ps at ff and 10.6 ps at ss
XMCa1b0 a1 sel0a a1 vss sg13_lv_nmos w=0.44u l=1.44u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u $ 1 unit

XMPa2 a2 a1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa2 a2 a1 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa2 a2 vss cparasitic c=3f $ 20 um across the banks
XMCa2b6 a2 sel6a a2 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa2b5 a2 sel5a a2 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u $ 2.29 units

XMPa3 a3 a2 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa3 a3 a2 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa3 a3 vss cparasitic c=3f $ 20 um across the banks
XMCa3b6 a3 sel6a a3 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa3b5 a3 sel5a a3 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPa4 a4 a3 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa4 a4 a3 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa4 a4 vss cparasitic c=3f $ 20 um across the banks
XMCa4b6 a4 sel6a a4 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa4b4 a4 sel4a a4 vss sg13_lv_nmos w=1.1733u l=1.44u ng=1 as=0.3989p ad=0.3989p ps=3.0267u pd=3.0267u $ 2.67 units

XMPa5 a5 a4 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa5 a5 a4 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa5 a5 vss cparasitic c=3f $ 20 um across the banks
XMCa5b6 a5 sel6a a5 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa5b4 a5 sel4a a5 vss sg13_lv_nmos w=1.1733u l=1.44u ng=1 as=0.3989p ad=0.3989p ps=3.0267u pd=3.0267u

XMPa6 a6 a5 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa6 a6 a5 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa6 a6 vss cparasitic c=3f $ 20 um across the banks
XMCa6b6 a6 sel6a a6 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa6b5 a6 sel5a a6 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPa7 a7 a6 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa7 a7 a6 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa7 a7 vss cparasitic c=3f $ 20 um across the banks
XMCa7b6 a7 sel6a a7 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa7b5 a7 sel5a a7 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPa8 a8 a7 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa8 a8 a7 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa8 a8 vss cparasitic c=3f $ 20 um across the banks
XMCa8b6 a8 sel6a a8 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa8b3 a8 sel3a a8 vss sg13_lv_nmos w=0.88u l=1.44u ng=1 as=0.2992p ad=0.2992p ps=2.44u pd=2.44u $ 2 units

XMPa9 a9 a8 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa9 a9 a8 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa9 a9 vss cparasitic c=3f $ 20 um across the banks
XMCa9b6 a9 sel6a a9 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa9b3 a9 sel3a a9 vss sg13_lv_nmos w=0.88u l=1.44u ng=1 as=0.2992p ad=0.2992p ps=2.44u pd=2.44u

XMPa10 a10 a9 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa10 a10 a9 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa10 a10 vss cparasitic c=3f $ 20 um across the banks
XMCa10b6 a10 sel6a a10 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa10b5 a10 sel5a a10 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPa11 a11 a10 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa11 a11 a10 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa11 a11 vss cparasitic c=3f $ 20 um across the banks
XMCa11b6 a11 sel6a a11 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa11b5 a11 sel5a a11 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPa12 a12 a11 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa12 a12 a11 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa12 a12 vss cparasitic c=3f $ 20 um across the banks
XMCa12b6 a12 sel6a a12 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa12b4 a12 sel4a a12 vss sg13_lv_nmos w=1.1733u l=1.44u ng=1 as=0.3989p ad=0.3989p ps=3.0267u pd=3.0267u

XMPa13 a13 a12 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa13 a13 a12 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa13 a13 vss cparasitic c=3f $ 20 um across the banks
XMCa13b6 a13 sel6a a13 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa13b4 a13 sel4a a13 vss sg13_lv_nmos w=1.1733u l=1.44u ng=1 as=0.3989p ad=0.3989p ps=3.0267u pd=3.0267u

XMPa14 a14 a13 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa14 a14 a13 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa14 a14 vss cparasitic c=3f $ 20 um across the banks
XMCa14b6 a14 sel6a a14 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa14b5 a14 sel5a a14 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPa15 a15 a14 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa15 a15 a14 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa15 a15 vss cparasitic c=3f $ 20 um across the banks
XMCa15b6 a15 sel6a a15 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa15b5 a15 sel5a a15 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPa16 a16 a15 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa16 a16 a15 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa16 a16 vss cparasitic c=3f $ 20 um across the banks
XMCa16b6 a16 sel6a a16 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa16b2 a16 sel2a a16 vss sg13_lv_nmos w=0.88u l=1.44u ng=1 as=0.2992p ad=0.2992p ps=2.44u pd=2.44u $ 2 units

XMPa17 a17 a16 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa17 a17 a16 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa17 a17 vss cparasitic c=3f $ 20 um across the banks
XMCa17b6 a17 sel6a a17 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa17b2 a17 sel2a a17 vss sg13_lv_nmos w=0.88u l=1.44u ng=1 as=0.2992p ad=0.2992p ps=2.44u pd=2.44u

XMPa18 a18 a17 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa18 a18 a17 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa18 a18 vss cparasitic c=3f $ 20 um across the banks
XMCa18b6 a18 sel6a a18 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa18b1 a18 sel1a a18 vss sg13_lv_nmos w=0.44u l=1.44u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u $ 1 unit

XMPa19 a19 a18 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa19 a19 a18 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa19 a19 vss cparasitic c=3f $ 20 um across the banks
XMCa19b6 a19 sel6a a19 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa19b1 a19 sel1a a19 vss sg13_lv_nmos w=0.44u l=1.44u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u

XMPa20 a20 a19 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa20 a20 a19 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa20 a20 vss cparasitic c=3f $ 20 um across the banks
XMCa20b6 a20 sel6a a20 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa20b5 a20 sel5a a20 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPa21 a21 a20 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa21 a21 a20 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa21 a21 vss cparasitic c=3f $ 20 um across the banks
XMCa21b6 a21 sel6a a21 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa21b5 a21 sel5a a21 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPa22 a22 a21 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa22 a22 a21 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa22 a22 vss cparasitic c=3f $ 20 um across the banks
XMCa22b6 a22 sel6a a22 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa22b4 a22 sel4a a22 vss sg13_lv_nmos w=1.1733u l=1.44u ng=1 as=0.3989p ad=0.3989p ps=3.0267u pd=3.0267u

XMPa23 a23 a22 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa23 a23 a22 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa23 a23 vss cparasitic c=3f $ 20 um across the banks
XMCa23b6 a23 sel6a a23 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa23b4 a23 sel4a a23 vss sg13_lv_nmos w=1.1733u l=1.44u ng=1 as=0.3989p ad=0.3989p ps=3.0267u pd=3.0267u

XMPa24 a24 a23 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa24 a24 a23 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa24 a24 vss cparasitic c=3f $ 20 um across the banks
XMCa24b6 a24 sel6a a24 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa24b5 a24 sel5a a24 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPa25 a25 a24 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa25 a25 a24 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa25 a25 vss cparasitic c=3f $ 20 um across the banks
XMCa25b6 a25 sel6a a25 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa25b5 a25 sel5a a25 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPa26 a26 a25 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa26 a26 a25 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa26 a26 vss cparasitic c=3f $ 20 um across the banks
XMCa26b6 a26 sel6a a26 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa26b3 a26 sel3a a26 vss sg13_lv_nmos w=0.88u l=1.44u ng=1 as=0.2992p ad=0.2992p ps=2.44u pd=2.44u

XMPa27 a27 a26 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa27 a27 a26 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa27 a27 vss cparasitic c=3f $ 20 um across the banks
XMCa27b6 a27 sel6a a27 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa27b3 a27 sel3a a27 vss sg13_lv_nmos w=0.88u l=1.44u ng=1 as=0.2992p ad=0.2992p ps=2.44u pd=2.44u

XMPa28 a28 a27 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa28 a28 a27 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa28 a28 vss cparasitic c=3f $ 20 um across the banks
XMCa28b6 a28 sel6a a28 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa28b5 a28 sel5a a28 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPa29 a29 a28 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNa29 a29 a28 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa29 a29 vss cparasitic c=3f $ 20 um across the banks
XMCa29b6 a29 sel6a a29 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCa29b5 a29 sel5a a29 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPa30 a30 a29 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ same as a chain stage, drives no banks
XMNa30 a30 a29 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWa30 a30 vss cparasitic c=2f $ 12 um to the coarse select

* CK COARSE SELECT
* The delayed path is gated at its first NAND, so it idles while coarse is low.
XMPadirecta adirect a30 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ direct path, same input load as a chain stage
XMPadirectb adirect coarseb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNadirecta adirect a30 adirectx vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNadirectb adirectx coarseb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMPae1a ae1 a30 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ same input load as the direct NAND
XMPae1b ae1 coarse vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNae1a ae1 a30 ae1x vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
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
XMCb1b6 b1 sel6b b1 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb1b0 b1 sel0b b1 vss sg13_lv_nmos w=0.44u l=1.44u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u

XMPb2 b2 b1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb2 b2 b1 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb2 b2 vss cparasitic c=3f $ 20 um across the banks
XMCb2b6 b2 sel6b b2 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb2b5 b2 sel5b b2 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPb3 b3 b2 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb3 b3 b2 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb3 b3 vss cparasitic c=3f $ 20 um across the banks
XMCb3b6 b3 sel6b b3 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb3b5 b3 sel5b b3 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPb4 b4 b3 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb4 b4 b3 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb4 b4 vss cparasitic c=3f $ 20 um across the banks
XMCb4b6 b4 sel6b b4 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb4b4 b4 sel4b b4 vss sg13_lv_nmos w=1.1733u l=1.44u ng=1 as=0.3989p ad=0.3989p ps=3.0267u pd=3.0267u

XMPb5 b5 b4 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb5 b5 b4 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb5 b5 vss cparasitic c=3f $ 20 um across the banks
XMCb5b6 b5 sel6b b5 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb5b4 b5 sel4b b5 vss sg13_lv_nmos w=1.1733u l=1.44u ng=1 as=0.3989p ad=0.3989p ps=3.0267u pd=3.0267u

XMPb6 b6 b5 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb6 b6 b5 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb6 b6 vss cparasitic c=3f $ 20 um across the banks
XMCb6b6 b6 sel6b b6 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb6b5 b6 sel5b b6 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPb7 b7 b6 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb7 b7 b6 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb7 b7 vss cparasitic c=3f $ 20 um across the banks
XMCb7b6 b7 sel6b b7 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb7b5 b7 sel5b b7 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPb8 b8 b7 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb8 b8 b7 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb8 b8 vss cparasitic c=3f $ 20 um across the banks
XMCb8b6 b8 sel6b b8 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb8b3 b8 sel3b b8 vss sg13_lv_nmos w=0.88u l=1.44u ng=1 as=0.2992p ad=0.2992p ps=2.44u pd=2.44u

XMPb9 b9 b8 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb9 b9 b8 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb9 b9 vss cparasitic c=3f $ 20 um across the banks
XMCb9b6 b9 sel6b b9 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb9b3 b9 sel3b b9 vss sg13_lv_nmos w=0.88u l=1.44u ng=1 as=0.2992p ad=0.2992p ps=2.44u pd=2.44u

XMPb10 b10 b9 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb10 b10 b9 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb10 b10 vss cparasitic c=3f $ 20 um across the banks
XMCb10b6 b10 sel6b b10 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb10b5 b10 sel5b b10 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPb11 b11 b10 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb11 b11 b10 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb11 b11 vss cparasitic c=3f $ 20 um across the banks
XMCb11b6 b11 sel6b b11 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb11b5 b11 sel5b b11 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPb12 b12 b11 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb12 b12 b11 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb12 b12 vss cparasitic c=3f $ 20 um across the banks
XMCb12b6 b12 sel6b b12 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb12b4 b12 sel4b b12 vss sg13_lv_nmos w=1.1733u l=1.44u ng=1 as=0.3989p ad=0.3989p ps=3.0267u pd=3.0267u

XMPb13 b13 b12 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb13 b13 b12 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb13 b13 vss cparasitic c=3f $ 20 um across the banks
XMCb13b6 b13 sel6b b13 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb13b4 b13 sel4b b13 vss sg13_lv_nmos w=1.1733u l=1.44u ng=1 as=0.3989p ad=0.3989p ps=3.0267u pd=3.0267u

XMPb14 b14 b13 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb14 b14 b13 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb14 b14 vss cparasitic c=3f $ 20 um across the banks
XMCb14b6 b14 sel6b b14 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb14b5 b14 sel5b b14 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPb15 b15 b14 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb15 b15 b14 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb15 b15 vss cparasitic c=3f $ 20 um across the banks
XMCb15b6 b15 sel6b b15 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb15b5 b15 sel5b b15 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPb16 b16 b15 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb16 b16 b15 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb16 b16 vss cparasitic c=3f $ 20 um across the banks
XMCb16b6 b16 sel6b b16 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb16b2 b16 sel2b b16 vss sg13_lv_nmos w=0.88u l=1.44u ng=1 as=0.2992p ad=0.2992p ps=2.44u pd=2.44u

XMPb17 b17 b16 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb17 b17 b16 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb17 b17 vss cparasitic c=3f $ 20 um across the banks
XMCb17b6 b17 sel6b b17 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb17b2 b17 sel2b b17 vss sg13_lv_nmos w=0.88u l=1.44u ng=1 as=0.2992p ad=0.2992p ps=2.44u pd=2.44u

XMPb18 b18 b17 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb18 b18 b17 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb18 b18 vss cparasitic c=3f $ 20 um across the banks
XMCb18b6 b18 sel6b b18 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb18b1 b18 sel1b b18 vss sg13_lv_nmos w=0.44u l=1.44u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u

XMPb19 b19 b18 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb19 b19 b18 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb19 b19 vss cparasitic c=3f $ 20 um across the banks
XMCb19b6 b19 sel6b b19 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb19b1 b19 sel1b b19 vss sg13_lv_nmos w=0.44u l=1.44u ng=1 as=0.1496p ad=0.1496p ps=1.56u pd=1.56u

XMPb20 b20 b19 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb20 b20 b19 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb20 b20 vss cparasitic c=3f $ 20 um across the banks
XMCb20b6 b20 sel6b b20 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb20b5 b20 sel5b b20 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPb21 b21 b20 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb21 b21 b20 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb21 b21 vss cparasitic c=3f $ 20 um across the banks
XMCb21b6 b21 sel6b b21 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb21b5 b21 sel5b b21 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPb22 b22 b21 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb22 b22 b21 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb22 b22 vss cparasitic c=3f $ 20 um across the banks
XMCb22b6 b22 sel6b b22 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb22b4 b22 sel4b b22 vss sg13_lv_nmos w=1.1733u l=1.44u ng=1 as=0.3989p ad=0.3989p ps=3.0267u pd=3.0267u

XMPb23 b23 b22 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb23 b23 b22 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb23 b23 vss cparasitic c=3f $ 20 um across the banks
XMCb23b6 b23 sel6b b23 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb23b4 b23 sel4b b23 vss sg13_lv_nmos w=1.1733u l=1.44u ng=1 as=0.3989p ad=0.3989p ps=3.0267u pd=3.0267u

XMPb24 b24 b23 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb24 b24 b23 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb24 b24 vss cparasitic c=3f $ 20 um across the banks
XMCb24b6 b24 sel6b b24 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb24b5 b24 sel5b b24 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPb25 b25 b24 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb25 b25 b24 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb25 b25 vss cparasitic c=3f $ 20 um across the banks
XMCb25b6 b25 sel6b b25 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb25b5 b25 sel5b b25 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPb26 b26 b25 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb26 b26 b25 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb26 b26 vss cparasitic c=3f $ 20 um across the banks
XMCb26b6 b26 sel6b b26 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb26b3 b26 sel3b b26 vss sg13_lv_nmos w=0.88u l=1.44u ng=1 as=0.2992p ad=0.2992p ps=2.44u pd=2.44u

XMPb27 b27 b26 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb27 b27 b26 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb27 b27 vss cparasitic c=3f $ 20 um across the banks
XMCb27b6 b27 sel6b b27 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb27b3 b27 sel3b b27 vss sg13_lv_nmos w=0.88u l=1.44u ng=1 as=0.2992p ad=0.2992p ps=2.44u pd=2.44u

XMPb28 b28 b27 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb28 b28 b27 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb28 b28 vss cparasitic c=3f $ 20 um across the banks
XMCb28b6 b28 sel6b b28 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb28b5 b28 sel5b b28 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPb29 b29 b28 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb29 b29 b28 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb29 b29 vss cparasitic c=3f $ 20 um across the banks
XMCb29b6 b29 sel6b b29 vss sg13_lv_nmos w=0.9559u l=1.44u ng=1 as=0.325p ad=0.325p ps=2.5917u pd=2.5917u
XMCb29b5 b29 sel5b b29 vss sg13_lv_nmos w=1.0057u l=1.44u ng=1 as=0.3419p ad=0.3419p ps=2.6914u pd=2.6914u

XMPb30 b30 b29 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMNb30 b30 b29 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XWb30 b30 vss cparasitic c=2f $ 12 um to the coarse select

* CKB COARSE SELECT
XMPbdirecta bdirect b30 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPbdirectb bdirect coarseb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNbdirecta bdirect b30 bdirectx vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMNbdirectb bdirectx coarseb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMPbe1a be1 b30 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPbe1b be1 coarse vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNbe1a be1 b30 be1x vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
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
