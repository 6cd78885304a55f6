tx_driver output resistance, pad levels and pad capacitance

.param level=0
.include header.spice
.include cells.spice
.include params.spice

* SUPPLY
Vdd supply 0 {vdd}

* DRIVER UNDER TEST
* The input is held by a source behind 200 ohm, the settled output of the last mux stage.
Vin in_src 0 {level*vdd}
Rin in_src in 200
Xdriver in pad supply 0 tx_driver
Xesd pad supply 0 pad_esd
XRterm pad term 0 rppd w=20u l=3.58u
Vterm term 0 0

* PAD CAPACITANCE, SEPARATE PAD
Vbias padc_src 0 0.28 ac 1
Rbias padc_src padc 1
Xesdc padc supply 0 pad_esd

.control
* settled levels and output resistance, far end stepped by 0.1 V
alterparam level=1
reset
dc vterm 0 0.1 0.1
let pad_high_v = v(pad)[0]
let term_ohm = v(pad)[0] / i(vterm)[0]
let rout_high_ohm = -(v(pad)[1] - v(pad)[0]) / (i(vterm)[1] - i(vterm)[0])
set pad_high_v = "$&pad_high_v"
set term_ohm = "$&term_ohm"
set rout_high_ohm = "$&rout_high_ohm"
alterparam level=0
reset
dc vterm 0 0.1 0.1
let pad_low_v = v(pad)[0]
let rout_low_ohm = -(v(pad)[1] - v(pad)[0]) / (i(vterm)[1] - i(vterm)[0])
echo "pad_high_v = $pad_high_v"
print pad_low_v
echo "term_ohm = $term_ohm"
echo "rout_high_ohm = $rout_high_ohm"
print rout_low_ohm

* pad_esd alone at the mid level
ac lin 1 1e9 1e9
let pad_cap_ff = -imag(i(vbias)) / (2 * pi * 1e9) * 1e15
print pad_cap_ff
.endc

.end
