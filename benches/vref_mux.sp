Vref multiplexer settling and kickback
.include header.spice
.include cells.spice
.param kick_cap=5f
.include params.spice
.option klu

Vsupply supply 0 {vdd}

* CODE SEQUENCE
* Code 0, then 127 at 5 ns, 64 at 705 ns and 65 at 1005 ns.
Vsel0 selsource0 0 PWL(0 {0*vdd} 5n {0*vdd} 5.1n {1*vdd} 705n {1*vdd} 705.1n {0*vdd} 1005n {0*vdd} 1005.1n {1*vdd})
Vsel1 selsource1 0 PWL(0 {0*vdd} 5n {0*vdd} 5.1n {1*vdd} 705n {1*vdd} 705.1n {0*vdd})
Vsel2 selsource2 0 PWL(0 {0*vdd} 5n {0*vdd} 5.1n {1*vdd} 705n {1*vdd} 705.1n {0*vdd})
Vsel3 selsource3 0 PWL(0 {0*vdd} 5n {0*vdd} 5.1n {1*vdd} 705n {1*vdd} 705.1n {0*vdd})
Vsel4 selsource4 0 PWL(0 {0*vdd} 5n {0*vdd} 5.1n {1*vdd} 705n {1*vdd} 705.1n {0*vdd})
Vsel5 selsource5 0 PWL(0 {0*vdd} 5n {0*vdd} 5.1n {1*vdd} 705n {1*vdd} 705.1n {0*vdd})
Vsel6 selsource6 0 PWL(0 {0*vdd} 5n {0*vdd} 5.1n {1*vdd})
Rsel0 selsource0 sel0 1k
Rsel1 selsource1 sel1 1k
Rsel2 selsource2 sel2 1k
Rsel3 selsource3 sel3 1k
Rsel4 selsource4 sel4 1k
Rsel5 selsource5 sel5 1k
Rsel6 selsource6 sel6 1k

Xladder tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127 supply 0 vref_ladder
Xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92 tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110 tap111 tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126 tap127 sel0 sel1 sel2 sel3 sel4 sel5 sel6 vref supply 0 vref_mux

* SAMPLER KICK
* A 1 GHz CMOS edge through the input gate's capacitance, from 1100 ns on.
Vclock clocksource 0 PULSE(0 {vdd} 1100n 30p 30p 470p 1n)
Rclock clocksource clockin 100
XMkickN kickdrive clockin 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMkickP kickdrive clockin supply supply sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Ckick kickdrive vref {kick_cap}

.control
option noinit
tran 0.5n 1500n
let error_high = v(vref) - v(tap127)
let error_step = v(vref) - v(tap65)
meas tran settle_high when error_high=-0.001 cross=last from=5n to=700n
meas tran settle_step when error_step=-0.001 cross=last from=1005n to=1100n
meas tran vref_max max v(vref) from=1400n to=1500n
meas tran vref_min min v(vref) from=1400n to=1500n
meas tran vref_mean avg v(vref) from=1400n to=1500n
meas tran tap_mean avg v(tap65) from=1400n to=1500n
let settle_64_65_ns = (settle_step - 1005n) * 1e9
let settle_0_127_ns = (settle_high - 5n) * 1e9
let settle_ns = max(settle_64_65_ns, settle_0_127_ns)
let vref_ripple_mv = (vref_max - vref_min) * 1e3
let vref_error_mv = (vref_mean - tap_mean) * 1e3
echo settle_64_65_ns = $&settle_64_65_ns
echo settle_0_127_ns = $&settle_0_127_ns
echo settle_ns = $&settle_ns
echo vref_ripple_mv = $&vref_ripple_mv
echo vref_error_mv = $&vref_error_mv
wrdata vref_mux_wave v(vref) v(tap65) v(tap127)
.endc

.end
