.subckt tx_clkbuf ckin ck ckb vdd vss

* SPLIT
* The pass gate stands in for the inverter of the other phase so both leave the split together.
XMsplitbN b1 ckin vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small input load on the 50 ohm source
XMsplitbP b1 ckin vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMsplitaN a1 vdd ckin vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ delay matched to the split inverter
XMsplitaP a1 vss ckin vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CHAINS
XMa2N a2 a1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fanout 2 from the split
XMa2P a2 a1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMb2N b2 b1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fanout 2 from the split
XMb2P b2 b1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMa3N a3 a2 vss vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u $ fanout 3.5
XMa3P a3 a2 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XMb3N b3 b2 vss vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u $ fanout 3.5
XMb3P b3 b2 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XMa4N ckb a3 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=14.12u pd=1.52u $ sized for 17 last stages, the divider and 1 mm of spine, before the spare added an 18th
XMa4P ckb a3 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=22.12u pd=1.52u $ p/n 1.7, the ckb load has less pmos gate
XMb4N ck b3 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=14.12u pd=1.52u $ same as the other phase
XMb4P ck b3 vdd vdd sg13_lv_pmos w=54u l=0.13u ng=6 as=12.96p ad=10.26p ps=20.88u pd=2.28u $ p/n 2.25 sets the duty cycle of ck

* CROSS COUPLING
XMxa2N b2 a2 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ a third of the chain, pulls the crossings together
XMxa2P b2 a2 vdd vdd sg13_lv_pmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XMxb2N a2 b2 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ a third of the chain
XMxb2P a2 b2 vdd vdd sg13_lv_pmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u
XMxa3N b3 a3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ a third of the chain
XMxa3P b3 a3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMxb3N a3 b3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ a third of the chain
XMxb3P a3 b3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

.ends tx_clkbuf
