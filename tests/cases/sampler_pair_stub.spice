* Behavioural stand-in for sampler_pair with a known offset and a known carry-over
* of the last decision, for the tests of the sampler benches' measurements. Sampler k
* decides 1 when din - vrefk - offsetk + memoryk * (last decision, +1 or -1) > 0 at the
* rising edge of its clock, with the pair's port timing (q0 2.2 ns and q1 1.7 ns
* after the sampling edge). A band of width bandk from din - vrefk = relapsek up also decides
* 1, so a rising din flips the sampler, lets go and flips again at its offset.
.subckt sampler_pair din vref0 vref1 ck ckb q0 q1 vdd vss offset0=0 offset1=0 memory0=0 memory1=0
+ relapse0=0 relapse1=0 band0=0 band1=0

* RESETS, HIGH WHILE THE CLOCK IS LOW
Breset0 reset0 vss v = v(vdd) / 2 * (1 - tanh(40 * (v(ck) - v(vdd) / 2)))
Breset1 reset1 vss v = v(vdd) / 2 * (1 - tanh(40 * (v(ckb) - v(vdd) / 2)))
Bphase0 phase0 vss v = v(vdd) - v(reset0)
Bphase1 phase1 vss v = v(vdd) - v(reset1)

* DECISIONS, +1 OR -1
Babove0 above0 vss v = tanh(1e5 * (v(din) - v(vref0) - offset0 + memory0 * v(held0c)))
Babove1 above1 vss v = tanh(1e5 * (v(din) - v(vref1) - offset1 + memory1 * v(held1c)))
Bwithin0 within0 vss v = (tanh(1e5 * (v(din) - v(vref0) - relapse0)) - tanh(1e5 * (v(din) - v(vref0) - relapse0 - band0))) / 2
Bwithin1 within1 vss v = (tanh(1e5 * (v(din) - v(vref1) - relapse1)) - tanh(1e5 * (v(din) - v(vref1) - relapse1 - band1))) / 2
Bdecide0 in0 vss v = v(above0) + (1 - v(above0)) * v(within0)
Bdecide1 in1 vss v = v(above1) + (1 - v(above1)) * v(within1)

* TRACK AND HOLD CHAINS, HALF A PERIOD A STAGE
* Each stage samples a buffered copy of the one before, so no charge is shared.
Sa0 in0 held0a reset0 vss track
Ca0 held0a vss 10f
Eb0 buffer0b vss held0a vss 1
Sb0 buffer0b held0b phase0 vss track
Cb0 held0b vss 10f
Ec0 buffer0c vss held0b vss 1
Sc0 buffer0c held0c reset0 vss track
Cc0 held0c vss 10f
Ed0 buffer0d vss held0c vss 1
Sd0 buffer0d held0d phase0 vss track
Cd0 held0d vss 10f
Ee0 buffer0e vss held0d vss 1
Se0 buffer0e held0e reset0 vss track
Ce0 held0e vss 10f
Sa1 in1 held1a reset1 vss track
Ca1 held1a vss 10f
Eb1 buffer1b vss held1a vss 1
Sb1 buffer1b held1b phase1 vss track
Cb1 held1b vss 10f
Ec1 buffer1c vss held1b vss 1
Sc1 buffer1c held1c reset1 vss track
Cc1 held1c vss 10f
Ed1 buffer1d vss held1c vss 1
Sd1 buffer1d held1d phase1 vss track
Cd1 held1d vss 10f
.model track sw vt=0.6 vh=0 ron=100 roff=1e12

* OUTPUTS
* The decisions reach dec0 and dec1 about 50 ps after the sampling edge, as the
* benches count the sampling edge before a decision.
Bdec0 dec0drive vss v = v(vdd) * (1 + v(held0b)) / 2
Rdec0 dec0drive dec0 1k
Cdec0 dec0 vss 50f
Bdec1 dec1drive vss v = v(vdd) * (1 + v(held1b)) / 2
Rdec1 dec1drive dec1 1k
Cdec1 dec1 vss 50f
Bq0 q0 vss v = v(vdd) * (1 + v(held0e)) / 2
Bq1 q1 vss v = v(vdd) * (1 + v(held1d)) / 2

.ends sampler_pair
