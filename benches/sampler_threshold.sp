sampler threshold at the tap voltages of trained Vref codes
.param mode=0 vmid=0.28 span=16m ramp_start=6n ramp_time=80n
.csparam mode={mode}
.param vref0_level=0.28 vref1_level=0.28 rvref=4k
.include header.spice
.include cells.spice
.include params.spice
.include channel_data.spice
.option klu method=gear maxstep=20p

* Every run of one mismatch sample uses this netlist unchanged, so the pad levels, the
* offsets and the threshold at the trained codes all see the same drawn devices.

* SUPPLIES
vtx supply_tx 0 {vdd}
vrx supply_rx 0 {vdd}
vbench supply_bench 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* SETTLED PAD LEVELS, VICTIM HIGH AND LOW, NEIGHBOURS OPPOSITE
xdrvh high dh_tx supply_tx 0 tx_driver
xleft_h low lh_tx supply_tx 0 tx_driver
xright_h low rh_tx supply_tx 0 tx_driver
xpad_dh_tx dh_tx supply_tx 0 pad_esd
xchan_h dh_tx lh_tx rh_tx dh_rx lh_rx rh_rx 0 channel_data
xpad_dh_rx dh_rx supply_rx 0 pad_esd
xterm_dh dh_rx 0 rx_term
xterm_lh lh_rx 0 rx_term
xterm_rh rh_rx 0 rx_term
xdrvl low dl_tx supply_tx 0 tx_driver
xleft_l high ll_tx supply_tx 0 tx_driver
xright_l high rl_tx supply_tx 0 tx_driver
xpad_dl_tx dl_tx supply_tx 0 pad_esd
xchan_l dl_tx ll_tx rl_tx dl_rx ll_rx rl_rx 0 channel_data
xpad_dl_rx dl_rx supply_rx 0 pad_esd
xterm_dl dl_rx 0 rx_term
xterm_ll ll_rx 0 rx_term
xterm_rl rl_rx 0 rx_term

* VREF LADDER
xladder tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48
+ tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64
+ tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79 tap80
+ tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94 tap95 tap96
+ tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110
+ tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124
+ tap125 tap126 tap127 supply_rx 0 vref_ladder

* VREF OF EACH SAMPLER
* A multiplexer passes its tap's DC level exactly, so each sampler's Vref comes from a source at
* the tap voltage that mode 0 read, through the 4 k of ladder and switch tree (3.3 k at ff to
* 4.7 k at ss) onto the multiplexer's own 4.1 pF hold capacitor.
vvref0 vref0src 0 {vref0_level}
rvref0 vref0src vref0 {rvref}
xchold0 vref0 0 cap_cmim w=52u l=52u
vvref1 vref1src 0 {vref1_level}
rvref1 vref1src vref1 {rvref}
xchold1 vref1 0 cap_cmim w=52u l=52u
xwvref0 vref0 0 cparasitic c=4.5f $ 30 um from the multiplexer
xwvref1 vref1 0 cparasitic c=4.5f

* BENCH CLOCK DRIVER
* Two inverters stand in for the deskew output stage, so ck and ckb reach the pair
* with CMOS edges and drive strength.
.subckt bench_clkbuf in out supply ground
XMap mid in supply supply sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMan mid in ground ground sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbp out mid supply supply sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMbn out mid ground ground sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bench_clkbuf
vck cksrc 0 pulse(0 {vdd} 0.98n 40p 40p 460p 1n)
vckb ckbsrc 0 pulse({vdd} 0 0.98n 40p 40p 460p 1n)
rck cksrc ckin 50
rckb ckbsrc ckbin 50
xckbuf ckin ck supply_bench 0 bench_clkbuf
xckbbuf ckbin ckb supply_bench 0 bench_clkbuf

* PAD
* The line and the termination in parallel give 25 ohm. din ramps slowly through the mid level.
vdin dinsrc 0 pwl(0 {vmid-span} {ramp_start} {vmid-span} {ramp_start+ramp_time} {vmid+span})
rdin dinsrc din 25
xpad din supply_rx 0 pad_esd
xwdin din 0 cparasitic c=15f $ 100 um from the pad

* SAMPLERS AND THEIR LOADS
xdut din vref0 vref1 ck ckb q0 q1 supply_rx 0 sampler_pair
xwq0 q0 0 cparasitic c=3f
xwq1 q1 0 cparasitic c=3f
* Gate equivalents of a demultiplexer input, two clocked inverter data pairs.
xmload0p supply_bench q0 supply_bench supply_bench sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmload0n 0 q0 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmload1p supply_bench q1 supply_bench supply_bench sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xmload1n 0 q1 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

.tran 5p {ramp_start+ramp_time+2n}

.control
* Mode 0 reads the settled pad levels and every tap at the operating point, mode 1 ramps din.
if mode = 0
  op
  echo data_high_v = $&v(dh_rx)
  echo data_low_v = $&v(dl_rx)
  echo tap_0 = $&v(tap0)
  echo tap_1 = $&v(tap1)
  echo tap_2 = $&v(tap2)
  echo tap_3 = $&v(tap3)
  echo tap_4 = $&v(tap4)
  echo tap_5 = $&v(tap5)
  echo tap_6 = $&v(tap6)
  echo tap_7 = $&v(tap7)
  echo tap_8 = $&v(tap8)
  echo tap_9 = $&v(tap9)
  echo tap_10 = $&v(tap10)
  echo tap_11 = $&v(tap11)
  echo tap_12 = $&v(tap12)
  echo tap_13 = $&v(tap13)
  echo tap_14 = $&v(tap14)
  echo tap_15 = $&v(tap15)
  echo tap_16 = $&v(tap16)
  echo tap_17 = $&v(tap17)
  echo tap_18 = $&v(tap18)
  echo tap_19 = $&v(tap19)
  echo tap_20 = $&v(tap20)
  echo tap_21 = $&v(tap21)
  echo tap_22 = $&v(tap22)
  echo tap_23 = $&v(tap23)
  echo tap_24 = $&v(tap24)
  echo tap_25 = $&v(tap25)
  echo tap_26 = $&v(tap26)
  echo tap_27 = $&v(tap27)
  echo tap_28 = $&v(tap28)
  echo tap_29 = $&v(tap29)
  echo tap_30 = $&v(tap30)
  echo tap_31 = $&v(tap31)
  echo tap_32 = $&v(tap32)
  echo tap_33 = $&v(tap33)
  echo tap_34 = $&v(tap34)
  echo tap_35 = $&v(tap35)
  echo tap_36 = $&v(tap36)
  echo tap_37 = $&v(tap37)
  echo tap_38 = $&v(tap38)
  echo tap_39 = $&v(tap39)
  echo tap_40 = $&v(tap40)
  echo tap_41 = $&v(tap41)
  echo tap_42 = $&v(tap42)
  echo tap_43 = $&v(tap43)
  echo tap_44 = $&v(tap44)
  echo tap_45 = $&v(tap45)
  echo tap_46 = $&v(tap46)
  echo tap_47 = $&v(tap47)
  echo tap_48 = $&v(tap48)
  echo tap_49 = $&v(tap49)
  echo tap_50 = $&v(tap50)
  echo tap_51 = $&v(tap51)
  echo tap_52 = $&v(tap52)
  echo tap_53 = $&v(tap53)
  echo tap_54 = $&v(tap54)
  echo tap_55 = $&v(tap55)
  echo tap_56 = $&v(tap56)
  echo tap_57 = $&v(tap57)
  echo tap_58 = $&v(tap58)
  echo tap_59 = $&v(tap59)
  echo tap_60 = $&v(tap60)
  echo tap_61 = $&v(tap61)
  echo tap_62 = $&v(tap62)
  echo tap_63 = $&v(tap63)
  echo tap_64 = $&v(tap64)
  echo tap_65 = $&v(tap65)
  echo tap_66 = $&v(tap66)
  echo tap_67 = $&v(tap67)
  echo tap_68 = $&v(tap68)
  echo tap_69 = $&v(tap69)
  echo tap_70 = $&v(tap70)
  echo tap_71 = $&v(tap71)
  echo tap_72 = $&v(tap72)
  echo tap_73 = $&v(tap73)
  echo tap_74 = $&v(tap74)
  echo tap_75 = $&v(tap75)
  echo tap_76 = $&v(tap76)
  echo tap_77 = $&v(tap77)
  echo tap_78 = $&v(tap78)
  echo tap_79 = $&v(tap79)
  echo tap_80 = $&v(tap80)
  echo tap_81 = $&v(tap81)
  echo tap_82 = $&v(tap82)
  echo tap_83 = $&v(tap83)
  echo tap_84 = $&v(tap84)
  echo tap_85 = $&v(tap85)
  echo tap_86 = $&v(tap86)
  echo tap_87 = $&v(tap87)
  echo tap_88 = $&v(tap88)
  echo tap_89 = $&v(tap89)
  echo tap_90 = $&v(tap90)
  echo tap_91 = $&v(tap91)
  echo tap_92 = $&v(tap92)
  echo tap_93 = $&v(tap93)
  echo tap_94 = $&v(tap94)
  echo tap_95 = $&v(tap95)
  echo tap_96 = $&v(tap96)
  echo tap_97 = $&v(tap97)
  echo tap_98 = $&v(tap98)
  echo tap_99 = $&v(tap99)
  echo tap_100 = $&v(tap100)
  echo tap_101 = $&v(tap101)
  echo tap_102 = $&v(tap102)
  echo tap_103 = $&v(tap103)
  echo tap_104 = $&v(tap104)
  echo tap_105 = $&v(tap105)
  echo tap_106 = $&v(tap106)
  echo tap_107 = $&v(tap107)
  echo tap_108 = $&v(tap108)
  echo tap_109 = $&v(tap109)
  echo tap_110 = $&v(tap110)
  echo tap_111 = $&v(tap111)
  echo tap_112 = $&v(tap112)
  echo tap_113 = $&v(tap113)
  echo tap_114 = $&v(tap114)
  echo tap_115 = $&v(tap115)
  echo tap_116 = $&v(tap116)
  echo tap_117 = $&v(tap117)
  echo tap_118 = $&v(tap118)
  echo tap_119 = $&v(tap119)
  echo tap_120 = $&v(tap120)
  echo tap_121 = $&v(tap121)
  echo tap_122 = $&v(tap122)
  echo tap_123 = $&v(tap123)
  echo tap_124 = $&v(tap124)
  echo tap_125 = $&v(tap125)
  echo tap_126 = $&v(tap126)
  echo tap_127 = $&v(tap127)
  quit
end
run
let vhalf = v(supply_rx)[0] / 2
meas tran tflip0 when v(q0)=$&vhalf rise=last
meas tran tflip1 when v(q1)=$&vhalf rise=last

* Sampler 0 decides on the ck edge before the ckb edge that moves q0, sampler 1 on the
* ckb edge just before q1 moves. Vref is its mean over the 10 ns before the decision.
let tsample0 = tflip0 - 0.8n
let tsample1 = tflip1 - 0.3n
meas tran threshold0_v find v(din) at=$&tsample0
meas tran threshold1_v find v(din) at=$&tsample1
let tbefore0 = tsample0 - 10n
let tbefore1 = tsample1 - 10n
meas tran vref0_v avg v(vref0) from=$&tbefore0 to=$&tsample0
meas tran vref1_v avg v(vref1) from=$&tbefore1 to=$&tsample1
.endc
.end
