tx_driver V-t waveforms into the IBIS fixtures
.param edge=50p width=1.45n
.include header.spice
.include cells.spice
.include params.spice
.option klu

* SUPPLY
Vdd supply 0 {vdd}

* INPUT
* Each driver sees the source behind 200 ohm, the output of the last mux stage, with its edges.
Vin in_src 0 PULSE(0 {vdd} 100p {edge} {edge} {width} 3n)
Rin_gnd in_src in_gnd 200
Rin_vdd in_src in_vdd 200

* FIXTURE TO GROUND
* The fixtures are the ideal 50 ohm that the waveform tables name as R_fixture, not kit
* resistors, so that a simulator that rebuilds the fixture sees the same load.
Xdriver_gnd in_gnd pad_gnd supply 0 tx_driver
Xesd_gnd pad_gnd supply 0 pad_esd
Rfixture_gnd pad_gnd 0 50

* FIXTURE TO SUPPLY
Xdriver_vdd in_vdd pad_vdd supply 0 tx_driver
Xesd_vdd pad_vdd supply 0 pad_esd
Rfixture_vdd pad_vdd supply 50

.control
set wr_singlescale
set wr_vecnames
set wr_precision=8
tran 2p 3n 0 2p
wrdata ibis_vt.txt v(pad_gnd) v(pad_vdd)
.endc

.end
