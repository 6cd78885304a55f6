.subckt sampler_pair din vref0 vref1 ck ckb q0 q1 vdd vss

* EVALUATION WINDOWS
* Sampler 0 evaluates from the rising edge of ck until ck has been low for one
* delay line, so it has more than half a period to regenerate at the slow corner.
* Its reset is NOR(ck, delayed ck), and ck alone sets the sampling edge through
* the NOR's NMOS. Sampler 1 is the mirror on ckb.
XMla0ap lag0a ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two stages with their drawn wiring, so the reset lasts about 300 ps at ss
XMla0an lag0a ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half of the PMOS
XMla0dp lag0d lag0a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ last stage drives the NOR
XMla0dn lag0d lag0a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of the PMOS
XMrs0ap rs0p ck vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ stacked pull-up, starts the reset
XMrs0bp reset0 lag0d rs0p vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ late input next to the output
XMrs0cn reset0 ck vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ sampling edge, drives the tail and four reset switches
XMrs0dn reset0 lag0d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ only holds the node while ck is low
XMla1ap lag1a ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of sampler 0
XMla1an lag1a ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of sampler 0
XMla1dp lag1d lag1a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror of sampler 0
XMla1dn lag1d lag1a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of sampler 0
XMrs1ap rs1p ckb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ mirror of sampler 0
XMrs1bp reset1 lag1d rs1p vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ mirror of sampler 0
XMrs1cn reset1 ckb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ mirror of sampler 0
XMrs1dn reset1 lag1d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of sampler 0

* RETIMING CLOCKS
XMpap phasea ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ high while ck is low, five latches
XMpan phasea ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of the PMOS
XMpbp phaseb ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ high while ck is high, five latches
XMpbn phaseb ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half of the PMOS

* SAMPLER 0 STRONGARM
XMtail0 tail0 reset0 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u $ charges the outputs and their drawn wiring within the bit at ss
XMinp0 midp0 din tail0 vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ with the tail, charges the drawn outputs before the next bit arrives at ss
XMinn0 midn0 vref0 tail0 vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ matched to the din device
XMlatp0 outp0 outn0 midp0 vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ PMOS regeneration pair
XMlatn0 outn0 outp0 midn0 vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ PMOS regeneration pair
XMregp0 outp0 outn0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ NMOS regeneration pair, gm at the 0.5 V output common mode against the drawn wiring
XMregn0 outn0 outp0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ NMOS regeneration pair, gm at the 0.5 V output common mode against the drawn wiring
* The next bit turns the winning side's input device off while a small decision is still
* regenerating, and cold transistors then leave that output below the latch buffer's
* threshold. A weak PMOS pair from the tail to the outputs lets it rise all the same.
XMbyp0 outp0 outn0 tail0 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ a ninth of the input device, so the input still sets the decision
XMbyn0 outn0 outp0 tail0 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ a ninth of the input device, so the input still sets the decision
XMrsmp0 midp0 reset0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset discharges the internal nodes
XMrsmn0 midn0 reset0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset discharges the internal nodes
XMrsop0 outp0 reset0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ clears the outputs within the short reset at ss
XMrson0 outn0 reset0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ clears the outputs within the short reset at ss
XMeq0 outp0 reset0 outn0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ equalizes the outputs, whose residual after the ss reset repeats the last decision

* SAMPLER 0 SR LATCH
* Inverters isolate the comparator from the latch, whose gate capacitance
* follows the stored bit and would otherwise give the comparator hysteresis.
XMbfpp0 lowb0 outp0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small load on the regeneration node
XMbfpn0 lowb0 outp0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half of the PMOS
XMbfnp0 highb0 outn0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matched to the din side
XMbfnn0 highb0 outn0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to the din side
XMsrap0 decb0 lowb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND pull-up
XMsrbp0 decb0 dec0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND pull-up
XMsrcn0 decb0 lowb0 srcn0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked NMOS at twice the inverter width
XMsrdn0 srcn0 dec0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked NMOS at twice the inverter width
XMsrep0 dec0 highb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND pull-up
XMsrfp0 dec0 decb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND pull-up
XMsrgn0 dec0 highb0 srgn0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked NMOS at twice the inverter width
XMsrhn0 srgn0 decb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked NMOS at twice the inverter width

* SAMPLER 1 STRONGARM
XMtail1 tail1 reset1 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u $ mirror of sampler 0
XMinp1 midp1 din tail1 vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ mirror of sampler 0
XMinn1 midn1 vref1 tail1 vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ mirror of sampler 0
XMlatp1 outp1 outn1 midp1 vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ mirror of sampler 0
XMlatn1 outn1 outp1 midn1 vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ mirror of sampler 0
XMregp1 outp1 outn1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ mirror of sampler 0
XMregn1 outn1 outp1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ mirror of sampler 0
XMbyp1 outp1 outn1 tail1 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ mirror of sampler 0
XMbyn1 outn1 outp1 tail1 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ mirror of sampler 0
XMrsmp1 midp1 reset1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of sampler 0
XMrsmn1 midn1 reset1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of sampler 0
XMrsop1 outp1 reset1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ mirror of sampler 0
XMrson1 outn1 reset1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ mirror of sampler 0
XMeq1 outp1 reset1 outn1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror of sampler 0

* SAMPLER 1 SR LATCH
XMbfpp1 lowb1 outp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of sampler 0
XMbfpn1 lowb1 outp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of sampler 0
XMbfnp1 highb1 outn1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of sampler 0
XMbfnn1 highb1 outn1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of sampler 0
XMsrap1 decb1 lowb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of sampler 0
XMsrbp1 decb1 dec1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of sampler 0
XMsrcn1 decb1 lowb1 srcn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of sampler 0
XMsrdn1 srcn1 dec1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of sampler 0
XMsrep1 dec1 highb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of sampler 0
XMsrfp1 dec1 decb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of sampler 0
XMsrgn1 dec1 highb1 srgn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of sampler 0
XMsrhn1 srgn1 decb1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of sampler 0

* RETIMING
* Each decision is taken over by a flop on the next edge of its own clock, after
* the slowest decision and before the fastest one of the following sample. Sampler
* 0 then passes a latch open while ckb is high, so q0 and q1 move together.
* SAMPLER 0 MASTER, OPEN WHILE CK IS LOW
XMra0ap ra0p dec0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked inverter, data PMOS
XMra0bp ra0x phaseb ra0p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked inverter, clock PMOS
XMra0cn ra0x phasea ra0n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, clock NMOS
XMra0dn ra0n dec0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, data NMOS
XMra0ep ra0 ra0x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ forward inverter
XMra0en ra0 ra0x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ forward inverter
XMra0fp ra0keepp ra0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper, minimum drive
XMra0gp ra0x phasea ra0keepp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper on while the latch holds
XMra0hn ra0x phaseb ra0keepn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper on while the latch holds
XMra0in ra0keepn ra0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, minimum drive
* SAMPLER 0 SLAVE, OPEN WHILE CK IS HIGH
XMrb0ap rb0p ra0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked inverter, data PMOS
XMrb0bp rb0x phasea rb0p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked inverter, clock PMOS
XMrb0cn rb0x phaseb rb0n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, clock NMOS
XMrb0dn rb0n ra0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, data NMOS
XMrb0ep rb0 rb0x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ forward inverter
XMrb0en rb0 rb0x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ forward inverter
XMrb0fp rb0keepp rb0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper, minimum drive
XMrb0gp rb0x phaseb rb0keepp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper on while the latch holds
XMrb0hn rb0x phasea rb0keepn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper on while the latch holds
XMrb0in rb0keepn rb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, minimum drive
* SAMPLER 0 OUTPUT LATCH, OPEN WHILE CKB IS HIGH
XMrc0ap rc0p rb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked inverter, data PMOS
XMrc0bp rc0x phaseb rc0p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked inverter, clock PMOS
XMrc0cn rc0x phasea rc0n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, clock NMOS
XMrc0dn rc0n rb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, data NMOS
XMrc0ep q0 rc0x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ output driver for a demultiplexer input and 20 um
XMrc0en q0 rc0x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output driver
XMrc0fp rc0keepp q0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper, minimum drive
XMrc0gp rc0x phasea rc0keepp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper on while the latch holds
XMrc0hn rc0x phaseb rc0keepn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper on while the latch holds
XMrc0in rc0keepn q0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, minimum drive
* SAMPLER 1 MASTER, OPEN WHILE CKB IS LOW
XMra1ap ra1p dec1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked inverter, data PMOS
XMra1bp ra1x phasea ra1p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked inverter, clock PMOS
XMra1cn ra1x phaseb ra1n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, clock NMOS
XMra1dn ra1n dec1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, data NMOS
XMra1ep ra1 ra1x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ forward inverter
XMra1en ra1 ra1x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ forward inverter
XMra1fp ra1keepp ra1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper, minimum drive
XMra1gp ra1x phaseb ra1keepp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper on while the latch holds
XMra1hn ra1x phasea ra1keepn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper on while the latch holds
XMra1in ra1keepn ra1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, minimum drive
* SAMPLER 1 SLAVE, OPEN WHILE CKB IS HIGH
XMrb1ap rb1p ra1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked inverter, data PMOS
XMrb1bp rb1x phaseb rb1p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clocked inverter, clock PMOS
XMrb1cn rb1x phasea rb1n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, clock NMOS
XMrb1dn rb1n ra1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clocked inverter, data NMOS
XMrb1ep q1 rb1x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ output driver for a demultiplexer input and 20 um
XMrb1en q1 rb1x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output driver
XMrb1fp rb1keepp q1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper, minimum drive
XMrb1gp rb1x phasea rb1keepp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper on while the latch holds
XMrb1hn rb1x phaseb rb1keepn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper on while the latch holds
XMrb1in rb1keepn q1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, minimum drive
.ends sampler_pair
