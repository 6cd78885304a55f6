tx_lane: PRBS7 through tx_clocks and lane_tx into a terminated far pad

.param trelease=4.46n tstop=100n
.include header.spice
.include cells.spice
.include params.spice
.option klu
.include lane/tx_clocks.spice
.include lane/serializer.spice
.include lane/lane_tx.spice

* SUPPLIES
Vdd supply 0 {vdd}
Vddlane vddlane 0 {vdd}

* CLOCK AND RESET
Vckin ckin_src 0 PULSE(0 {vdd} 0.475n 50p 50p 450p 1n)
Rckin ckin_src ckin 50
Vrstb rstb_src 0 PWL(0 0 {trelease} 0 {trelease+80p} {vdd})
Rrstb rstb_src rstb 200

* CLOCKS, OTHER LANES AS LOAD
Xclocks ckin rstb ck ckb ck2 ck2b ck4 ck4b ck8 supply 0 tx_clocks
* Last stages and serializers of the other 15 data lanes and the spare, and the clock lane's last stage
Xload ck ckb ck2 ck2b ck4 ck4b ck8 supply 0 tx_clock_load last=17 lanes=16

* LANE UNDER TEST
* d0 to d7 come from the PWL sources that txbench appends to params.spice.
Xlane d0 d1 d2 d3 d4 d5 d6 d7 ck ckb ck2 ck2b ck4 ck4b pad vddlane 0 lane_tx

* SHORT LINE AND FAR END
* Four 50 ohm LC sections (20 ps) stand for the bond and package stub of a bench.
L1 pad n1 0.25n
C1 n1 0 0.1p
L2 n1 n2 0.25n
C2 n2 0 0.1p
L3 n2 n3 0.25n
C3 n3 0 0.1p
L4 n3 far 0.25n
C4 far 0 0.1p
Xesdfar far supply 0 pad_esd
XRterm far 0 0 rppd w=20u l=3.58u

.tran 5p {tstop} 0 5p

.control
run
let vmid = v(supply)[0] / 2
meas tran ck4_first when v(ck4)=$&vmid rise=1
let ck4_rise_ns = ck4_first * 1e9
print ck4_rise_ns

* supply current over eight words of PRBS7
let window_start = ck4_first + 16n
let window_stop = ck4_first + 48n
meas tran lane_current avg i(vddlane) from=$&window_start to=$&window_stop
meas tran clock_current avg i(vdd) from=$&window_start to=$&window_stop
let lane_idd_ma = -lane_current * 1e3
let clocks_idd_ma = -clock_current * 1e3
print lane_idd_ma clocks_idd_ma
wrdata tx_lane_pads.txt v(pad) v(far)
wrdata tx_lane_timing.txt v(ck) v(ck2) v(ck4) v(xlane.xserializer.f0) v(xlane.xserializer.f1) v(xlane.xserializer.e0) v(xlane.xserializer.e1) v(xlane.xserializer.e2) v(xlane.xserializer.e3) v(d0) v(d4)
.endc

.end
