tx_clock: clock lane duty cycle and edge alignment with a data lane sending 1010

.param trelease=4.46n tstop=24n
.include header.spice
.include cells.spice
.include params.spice
.option klu
.include lane/tx_clocks.spice
.include lane/serializer.spice
.include lane/lane_tx.spice
.include lane/clock_tx.spice

* SUPPLIES
Vdd supply 0 {vdd}
Vddclock vddclock 0 {vdd}
Vddlane vddlane 0 {vdd}

* CLOCK AND RESET
Vckin ckin_src 0 PULSE(0 {vdd} 0.475n 50p 50p 450p 1n)
Rckin ckin_src ckin 50
Vrstb rstb_src 0 PWL(0 0 {trelease} 0 {trelease+80p} {vdd})
Rrstb rstb_src rstb 200

* CLOCKS, OTHER LANES AS LOAD
Xclocks ckin rstb ck ckb ck2 ck2b ck4 ck4b ck8 supply 0 tx_clocks
* 15 other data lanes and the spare
Xload ck ckb ck2 ck2b ck4 ck4b ck8 supply 0 tx_clock_load last=16 lanes=16

* CLOCK LANE
Xclock ck ckb pclock vddclock 0 clock_tx
Xesdclock pclock supply 0 pad_esd
XRclock pclock 0 0 rppd w=20u l=3.58u

* DATA LANE SENDING 1010
* Even inputs high and odd inputs low give 1010 on the pad, static inputs behind 200 ohm.
Vone one_src 0 {vdd}
Rd0 one_src d0 200
Rd2 one_src d2 200
Rd4 one_src d4 200
Rd6 one_src d6 200
Rd1 0 d1 200
Rd3 0 d3 200
Rd5 0 d5 200
Rd7 0 d7 200
Xlane d0 d1 d2 d3 d4 d5 d6 d7 ck ckb ck2 ck2b ck4 ck4b pdata vddlane 0 lane_tx
Xesddata pdata supply 0 pad_esd
XRdata pdata 0 0 rppd w=20u l=3.58u

.tran 2p {tstop} 0 2p

.control
run
meas tran clock_top max v(pclock) from=14n to=22n
meas tran clock_bottom min v(pclock) from=14n to=22n
let mid = (clock_top + clock_bottom) / 2

* edges of one period after both lanes have settled
meas tran clock_rise when v(pclock)=$&mid rise=1 td=14.3n
let after_rise = clock_rise + 100p
meas tran clock_fall when v(pclock)=$&mid fall=1 td=$&after_rise
meas tran clock_next when v(pclock)=$&mid rise=1 td=$&after_rise
let before_rise = clock_rise - 250p
meas tran data_rise when v(pdata)=$&mid rise=1 td=$&before_rise
let before_fall = clock_fall - 250p
meas tran data_fall when v(pdata)=$&mid fall=1 td=$&before_fall
let clock_high = clock_fall - clock_rise
let clock_period = clock_next - clock_rise
let data_high = data_fall - data_rise
let clock_duty_error_ps = abs(2 * clock_high - clock_period) / 2 * 1e12
let data_duty_error_ps = abs(2 * data_high - clock_period) / 2 * 1e12
let skew_rise_ps = (data_rise - clock_rise) * 1e12
let skew_fall_ps = (data_fall - clock_fall) * 1e12
let clock_swing_mv = (clock_top - clock_bottom) * 1e3
let clock_high_ps = clock_high * 1e12
print clock_high_ps clock_duty_error_ps data_duty_error_ps skew_rise_ps skew_fall_ps clock_swing_mv

meas tran clock_current avg i(vddclock) from=14n to=22n
meas tran lane_current avg i(vddlane) from=14n to=22n
let clock_tx_idd_ma = -clock_current * 1e3
let lane_tx_1010_idd_ma = -lane_current * 1e3
print clock_tx_idd_ma lane_tx_1010_idd_ma
.endc

.end
