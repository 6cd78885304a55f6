receiver pads under a charged-device discharge, peak stress on the protected gates
.include header.spice
.include cells.spice
.param secondary=1 peak=4
.include params.spice
.option klu

* CHARGED DIE
* The die is unpowered and its substrate (vss) is the reference, so the discharge leaves or
* enters through the zapped pad and returns through the primary diodes, the rail and its
* clamp. Nothing on the die is driven, and every node starts at 0 V.
* The rail holds 20 pF of cap_cmim, which stands for the wells, gates and wiring of the
* receiving die with no decoupling drawn yet. We take this low figure so that the clamp
* carries nearly all of the discharge and the rail peak is not understated.
* Each pad is zapped in its own copy of the die, in either polarity.
.subckt rail vdd vss
Xclamp vdd vss esd_clamp
XCrail vdd vss cap_cmim w=115u l=115u $ 20 pF, see above
.ends rail

* DATA PAD PATH
* The clocks come from inverters on the die's own rail, as from the deskew cells, and each Vref
* from a 4 kohm tap with the multiplexer's hold capacitor.
.subckt data_die pad vdd vss
Xrail vdd vss rail
Xesd pad vdd vss pad_esd
Xterm pad vss rx_term
XWdin pad vss cparasitic c=15f $ 100 um from the pad to the samplers
.if (secondary == 1)
Xsecondary pad din vdd vss esd_secondary w=2u
Xvref0_twin vref0 vref0_gate vdd vss esd_secondary w=2u
Xvref1_twin vref1 vref1_gate vdd vss esd_secondary w=2u
Xsampler din vref0_gate vref1_gate ck ckb q0 q1 vdd vss sampler_pair
.else
Xsampler pad vref0 vref1 ck ckb q0 q1 vdd vss sampler_pair
.endif
XRtap0 vref0 vss vss rppd w=0.5u l=7u $ about 4 kohm, a ladder tap
XRtap1 vref1 vss vss rppd w=0.5u l=7u $ about 4 kohm, a ladder tap
XChold0 vref0 vss cap_cmim w=52u l=52u
XChold1 vref1 vss cap_cmim w=52u l=52u
XMckp ck vss vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMckn ck vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMckbp ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMckbn ckb ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWck ck vss cparasitic c=6f $ 40 um from the deskew cell
XWckb ckb vss cparasitic c=6f $ 40 um from the deskew cell
.ends data_die

* CLOCK PAD PATH
* The amplifier's tail takes its bias from a diode-connected PMOS on the rail, and the clock
* Vref sits on its filter capacitor.
.subckt clock_die pad vdd vss
Xrail vdd vss rail
Xesd pad vdd vss pad_esd
Xterm pad vss rx_term
XWinput pad vss cparasitic c=15f $ 100 um from the pad to the amplifier
.if (secondary == 1)
Xsecondary pad amplifier_in vdd vss esd_secondary w=3.5u
Xvref_twin vrefclk vrefclk_gate vdd vss esd_secondary w=3.5u
Xamp amplifier_in vrefclk_gate pbias ck ckb vdd vss rx_clkamp
.else
Xamp pad vrefclk pbias ck ckb vdd vss rx_clkamp
.endif
XRvref vrefclk vss vss rppd w=0.5u l=7u $ about 4 kohm
XCvref vrefclk vss cap_cmim w=52u l=52u
XMbias pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.26u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one bias unit
XRbias pbias vss vss rppd w=0.5u l=14u $ about 8 kohm reference leg
XWck ck vss cparasitic c=50f $ the spine's first stage and wire
XWckb ckb vss cparasitic c=50f
.ends clock_die

* DISCHARGE
* A Norton source behind 50 ohm, the return path of the discharge head. Its peak is set by
* peak (A), with a 150 ps rise (10 to 90%), 0.5 ns at half height and a small undershoot, over
* by 1.5 ns.
.param t0=0.2n
idata_pos 0 data_pos_source pwl(0 0 {t0} 0 {t0+50p} {0.06*peak} {t0+100p} {0.3*peak} {t0+150p} {0.7*peak}
+ {t0+200p} {0.93*peak} {t0+250p} {peak} {t0+350p} {0.92*peak} {t0+500p} {0.65*peak} {t0+700p} {0.35*peak}
+ {t0+900p} {0.12*peak} {t0+1.1n} {-0.05*peak} {t0+1.3n} {-0.03*peak} {t0+1.5n} 0)
rdata_pos data_pos_source 0 50
vdata_pos data_pos_source data_pos_pad 0 $ current sense
xdata_pos data_pos_pad data_pos_vdd 0 data_die

idata_neg data_neg_source 0 pwl(0 0 {t0} 0 {t0+50p} {0.06*peak} {t0+100p} {0.3*peak} {t0+150p} {0.7*peak}
+ {t0+200p} {0.93*peak} {t0+250p} {peak} {t0+350p} {0.92*peak} {t0+500p} {0.65*peak} {t0+700p} {0.35*peak}
+ {t0+900p} {0.12*peak} {t0+1.1n} {-0.05*peak} {t0+1.3n} {-0.03*peak} {t0+1.5n} 0)
rdata_neg data_neg_source 0 50
vdata_neg data_neg_source data_neg_pad 0
xdata_neg data_neg_pad data_neg_vdd 0 data_die

iclock_pos 0 clock_pos_source pwl(0 0 {t0} 0 {t0+50p} {0.06*peak} {t0+100p} {0.3*peak} {t0+150p} {0.7*peak}
+ {t0+200p} {0.93*peak} {t0+250p} {peak} {t0+350p} {0.92*peak} {t0+500p} {0.65*peak} {t0+700p} {0.35*peak}
+ {t0+900p} {0.12*peak} {t0+1.1n} {-0.05*peak} {t0+1.3n} {-0.03*peak} {t0+1.5n} 0)
rclock_pos clock_pos_source 0 50
vclock_pos clock_pos_source clock_pos_pad 0
xclock_pos clock_pos_pad clock_pos_vdd 0 clock_die

iclock_neg clock_neg_source 0 pwl(0 0 {t0} 0 {t0+50p} {0.06*peak} {t0+100p} {0.3*peak} {t0+150p} {0.7*peak}
+ {t0+200p} {0.93*peak} {t0+250p} {peak} {t0+350p} {0.92*peak} {t0+500p} {0.65*peak} {t0+700p} {0.35*peak}
+ {t0+900p} {0.12*peak} {t0+1.1n} {-0.05*peak} {t0+1.3n} {-0.03*peak} {t0+1.5n} 0)
rclock_neg clock_neg_source 0 50
vclock_neg clock_neg_source clock_neg_pad 0
xclock_neg clock_neg_pad clock_neg_vdd 0 clock_die

.tran 2p 4n 0 2p

* MEASURES
* The stress on a gate is taken across its input device's oxide to the source (the tail) and to
* the n-well on vdd, and from the gate to vss, each at its largest over the discharge.
* With the secondary the worst is from the gate to vss in a positive zap and from the gate to
* vdd in a negative one, and without it from the gate to vss in either.
.meas tran data_pos_peak_a max par('abs(i(vdata_pos))') from=0 to=4n
.meas tran data_pos_pad_v max par('abs(v(data_pos_pad))') from=0 to=4n
.meas tran data_pos_rail_v max par('abs(v(data_pos_vdd))') from=0 to=4n
.meas tran data_neg_peak_a max par('abs(i(vdata_neg))') from=0 to=4n
.meas tran data_neg_pad_v max par('abs(v(data_neg_pad))') from=0 to=4n
.meas tran data_neg_rail_v max par('abs(v(data_neg_vdd))') from=0 to=4n
.meas tran clock_pos_peak_a max par('abs(i(vclock_pos))') from=0 to=4n
.meas tran clock_pos_pad_v max par('abs(v(clock_pos_pad))') from=0 to=4n
.meas tran clock_pos_rail_v max par('abs(v(clock_pos_vdd))') from=0 to=4n
.meas tran clock_neg_peak_a max par('abs(i(vclock_neg))') from=0 to=4n
.meas tran clock_neg_pad_v max par('abs(v(clock_neg_pad))') from=0 to=4n
.meas tran clock_neg_rail_v max par('abs(v(clock_neg_vdd))') from=0 to=4n
.meas tran data_pos_rise_start when i(vdata_pos)={0.1*peak} rise=1
.meas tran data_pos_rise_end when i(vdata_pos)={0.9*peak} rise=1
.if (secondary == 1)
.meas tran data_pos_gate_source_v max par('max(abs(v(xdata_pos.din)-v(xdata_pos.xsampler.tail0)),abs(v(xdata_pos.din)-v(xdata_pos.xsampler.tail1)))') from=0 to=4n
.meas tran data_pos_gate_vdd_v max par('abs(v(xdata_pos.din)-v(data_pos_vdd))') from=0 to=4n
.meas tran data_pos_gate_vss_v max par('abs(v(xdata_pos.din))') from=0 to=4n
.meas tran data_neg_gate_source_v max par('max(abs(v(xdata_neg.din)-v(xdata_neg.xsampler.tail0)),abs(v(xdata_neg.din)-v(xdata_neg.xsampler.tail1)))') from=0 to=4n
.meas tran data_neg_gate_vdd_v max par('abs(v(xdata_neg.din)-v(data_neg_vdd))') from=0 to=4n
.meas tran data_neg_gate_vss_v max par('abs(v(xdata_neg.din))') from=0 to=4n
.meas tran clock_pos_gate_source_v max par('abs(v(xclock_pos.amplifier_in)-v(xclock_pos.xamp.tail))') from=0 to=4n
.meas tran clock_pos_gate_vdd_v max par('abs(v(xclock_pos.amplifier_in)-v(clock_pos_vdd))') from=0 to=4n
.meas tran clock_pos_gate_vss_v max par('abs(v(xclock_pos.amplifier_in))') from=0 to=4n
.meas tran clock_neg_gate_source_v max par('abs(v(xclock_neg.amplifier_in)-v(xclock_neg.xamp.tail))') from=0 to=4n
.meas tran clock_neg_gate_vdd_v max par('abs(v(xclock_neg.amplifier_in)-v(clock_neg_vdd))') from=0 to=4n
.meas tran clock_neg_gate_vss_v max par('abs(v(xclock_neg.amplifier_in))') from=0 to=4n
.else
.meas tran data_pos_gate_source_v max par('max(abs(v(data_pos_pad)-v(xdata_pos.xsampler.tail0)),abs(v(data_pos_pad)-v(xdata_pos.xsampler.tail1)))') from=0 to=4n
.meas tran data_pos_gate_vdd_v max par('abs(v(data_pos_pad)-v(data_pos_vdd))') from=0 to=4n
.meas tran data_pos_gate_vss_v max par('abs(v(data_pos_pad))') from=0 to=4n
.meas tran data_neg_gate_source_v max par('max(abs(v(data_neg_pad)-v(xdata_neg.xsampler.tail0)),abs(v(data_neg_pad)-v(xdata_neg.xsampler.tail1)))') from=0 to=4n
.meas tran data_neg_gate_vdd_v max par('abs(v(data_neg_pad)-v(data_neg_vdd))') from=0 to=4n
.meas tran data_neg_gate_vss_v max par('abs(v(data_neg_pad))') from=0 to=4n
.meas tran clock_pos_gate_source_v max par('abs(v(clock_pos_pad)-v(xclock_pos.xamp.tail))') from=0 to=4n
.meas tran clock_pos_gate_vdd_v max par('abs(v(clock_pos_pad)-v(clock_pos_vdd))') from=0 to=4n
.meas tran clock_pos_gate_vss_v max par('abs(v(clock_pos_pad))') from=0 to=4n
.meas tran clock_neg_gate_source_v max par('abs(v(clock_neg_pad)-v(xclock_neg.xamp.tail))') from=0 to=4n
.meas tran clock_neg_gate_vdd_v max par('abs(v(clock_neg_pad)-v(clock_neg_vdd))') from=0 to=4n
.meas tran clock_neg_gate_vss_v max par('abs(v(clock_neg_pad))') from=0 to=4n
.endif
.end
