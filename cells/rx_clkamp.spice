.subckt rx_clkamp in vrefclk pbias ck ckb vdd vss

* INPUT PAIR
XMtail tail pbias vdd vdd sg13_lv_pmos w=120u l=0.26u ng=15 as=21.76p ad=21.76p ps=133.44u pd=133.44u $ 15 bias units, 300 uA
XMinp left in tail vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u $ low overdrive, steered fully by about 150 mV
XMinn right vrefclk tail vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u $ matched to the input side
XMloadl left left vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ diode load, low gain and a fast pole
XMloadr right right vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* PMOS MIRRORS
XMturnl upl left vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ one to one copy
XMturnr upr right vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMupl upl upl vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ diode of the pull-up mirror
XMupr upr upr vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* PUSH-PULL OUTPUTS
XMpullupx outx upl vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.44p ad=4.08p ps=34.72u pd=26.04u $ twice the mirror
XMpulldnx outx right vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ twice the load
XMpullupy outy upr vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.44p ad=4.08p ps=34.72u pd=26.04u
XMpulldny outy left vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* OUTPUT LATCH
XMlatchxN outy outx vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak against the push-pull, so the output switches on the difference
XMlatchxP outy outx vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlatchyN outx outy vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMlatchyP outx outy vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* INVERTERS
XMfirstxN midx outx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on the push-pull node
XMfirstxP midx outx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfirstyN midy outy vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfirstyP midy outy vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlastxN ckb midx vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ drives the spine's 2.2/1.1 um first stage and 50 fF of wire
XMlastxP ckb midx vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMlastyN ck midy vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMlastyP ck midy vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* CROSS COUPLING
XMcrossxN midy midx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the first inverter, pulls the crossings together
XMcrossxP midy midx vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcrossyN midx midy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcrossyP midx midy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfinalxN ck ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a third of the last inverter
XMfinalxP ck ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfinalyN ckb ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfinalyP ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends rx_clkamp
