settled pad levels through the package line
.include header.spice
.include cells.spice
.include params.spice
.include channel_data.spice

vdda vdda 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* DATA LINE, VICTIM HIGH
xdrvh high dh_tx vdda 0 tx_driver
xleft_h low lh_tx vdda 0 tx_driver
xright_h low rh_tx vdda 0 tx_driver
xpad_dh_tx dh_tx vdda 0 pad_esd
xchan_h dh_tx lh_tx rh_tx dh_rx lh_rx rh_rx 0 channel_data
xpad_dh_rx dh_rx vdda 0 pad_esd
xterm_dh dh_rx 0 rx_term
xterm_lh lh_rx 0 rx_term
xterm_rh rh_rx 0 rx_term

* DATA LINE, VICTIM LOW
xdrvl low dl_tx vdda 0 tx_driver
xleft_l high ll_tx vdda 0 tx_driver
xright_l high rl_tx vdda 0 tx_driver
xpad_dl_tx dl_tx vdda 0 pad_esd
xchan_l dl_tx ll_tx rl_tx dl_rx ll_rx rl_rx 0 channel_data
xpad_dl_rx dl_rx vdda 0 pad_esd
xterm_dl dl_rx 0 rx_term
xterm_ll ll_rx 0 rx_term
xterm_rl rl_rx 0 rx_term

.control
op
let data_high_v = v(dh_rx)
let data_low_v = v(dl_rx)
echo "data_high_v = $&data_high_v"
echo "data_low_v = $&data_low_v"
.endc
.end
