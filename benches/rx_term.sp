RX termination at the pad
.include header.spice
.include cells.spice
.include params.spice

Vpad pad 0 0.28
Xterm pad 0 rx_term

.control
op
let term_ohm = -0.28 / i(Vpad)
echo term_ohm = $&term_ohm
.endc

.end
