.subckt rx_term pad vss

* TERMINATION
* Four 200 ohm legs in parallel keep the peak current near 0.35 mA per um of width.
XRleg1 pad vss vss rppd w=8u l=5.9u $ 200 ohm leg, 4.4 ohm head per end
XRleg2 pad vss vss rppd w=8u l=5.9u $ 200 ohm leg
XRleg3 pad vss vss rppd w=8u l=5.9u $ 200 ohm leg
XRleg4 pad vss vss rppd w=8u l=5.9u $ 200 ohm leg
XWpad pad vss cparasitic c=3f $ 20 um from the pad to the legs

.ends rx_term
