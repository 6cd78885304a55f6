rx clock spine with seventeen lanes of load
.include header.spice
.include cells.spice
.include params.spice
.option klu

* DESKEW FRONT END
.subckt deskew_inputs ck ckb supply vss lanes=1
XWin ck vss cparasitic c={3f*lanes} $ 20 um pin to input gate per lane
XWinb ckb vss cparasitic c={3f*lanes} $ 20 um pin to input gate per lane
XMPin f ck supply supply sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m={lanes}
XMNin f ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m={lanes}
XMPinb fb ckb supply supply sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u m={lanes}
XMNinb fb ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m={lanes}
XMPbf s f supply supply sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u m={lanes}
XMNbf s f vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m={lanes}
XMPbfb sb fb supply supply sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u m={lanes}
XMNbfb sb fb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m={lanes}
XWs s vss cparasitic c={20f*lanes} $ first loaded stage gate per lane
XWsb sb vss cparasitic c={20f*lanes} $ first loaded stage gate per lane
.ends deskew_inputs

* SAMPLER PAIR AND DIVIDER INPUTS
.subckt clock_loads ck supply vss
XW ck vss cparasitic c=20f $ 130 um to the sampler pair and divider
XMPs q1 ck supply supply sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNs q1 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPd q2 ck supply supply sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNd q2 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWq1 q1 vss cparasitic c=5f
XWq2 q2 vss cparasitic c=5f
.ends clock_loads

* SUPPLY
Vsupply supply 0 {vdd}

* CLOCK AMPLIFIER OUTPUT
Vck src 0 pulse(0 {vdd} 0.1n 60p 60p 440p 1n)
Vckb srcb 0 pulse({vdd} 0 0.1n 60p 60p 440p 1n)
Rck src in 50
Rckb srcb inb 50

* SPINE, ONE LANE AND SIXTEEN EQUIVALENTS
* The sixteen are fifteen data lanes and the spare.
Xspine in inb out outb supply 0 rx_clkdist
Xdeskew out outb 0 0 0 0 0 0 0 0 cko ckob supply 0 deskew
Xothers out outb supply 0 deskew_inputs lanes=16
Xloadp cko supply 0 clock_loads
Xloadn ckob supply 0 clock_loads

* INPUT CHARGE OF ONE DESKEW
* The front end alone is driven through 1 kohm, and the charge through that resistor over one
* rising edge gives the effective input capacitance including the Miller charge.
Vprobe psrc 0 pulse(0 {vdd} 0.1n 60p 60p 440p 1n)
Rprobe psrc pin 1k
Xprobe pin pinb supply 0 deskew_inputs lanes=1
Vprobeb psrcb 0 pulse({vdd} 0 0.1n 60p 60p 440p 1n)
Rprobeb psrcb pinb 1k

.tran 2p 4n
.meas tran tin when v(in)={vdd/2} rise=3
.meas tran tinf when v(in)={vdd/2} fall=3
.meas tran tout when v(out)={vdd/2} rise=3
.meas tran toutf when v(out)={vdd/2} fall=3
.meas tran toutbf when v(outb)={vdd/2} fall=3
.meas tran clkdist_delay_ps param='1e12*(tout-tin)'
.meas tran clkdist_duty_error_ps param='1e12*((toutf-tout)-(tinf-tin))'
.meas tran clkdist_phase_skew_ps param='1e12*(tout-toutbf)'
.meas tran tr20 when v(out)={0.2*vdd} rise=3
.meas tran tr80 when v(out)={0.8*vdd} rise=3
.meas tran clkdist_rise_ps param='1e12*(tr80-tr20)'
.meas tran charge integ par('(v(psrc)-v(pin))/1k') from=2.1n to=2.55n
.meas tran deskew_cin_ff param='1e15*charge/vdd'
.end
