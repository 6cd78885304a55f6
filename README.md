# electrolane

electrolane is a 2 Gb/s single-ended die-to-die data slice for IHP SG13G2 1.2 V CMOS. Sixteen
data lanes and one forwarded 1 GHz clock lane link a processor chiplet to a companion chiplet
across a 12 mm organic-package microstrip. Each lane takes a 16-bit word at 125 MHz and
delivers it at the far die. There is no equaliser. Training sets each lane's deskew code,
each sampler's Vref code and each lane's bit slip.

The transmitter uses the two-stage bit-interleaving multiplexer of the SDH MUX/DEMUX
(A High Speed MUX/DEMUX Chip using ECL Macrocell Array, Lee and Kim, Journal of the
Institute of Electronics Engineers of Korea, 2002): a 16:8 step in RTL at 250 MHz, then a
tree of CMOS latch multiplexers whose last stage sends one bit while the clock is high and
the other while it is low. The receiver mirrors it with master-slave and
master-slave-master 1:2 demultiplexers. The forwarded clock goes through the same last
stage, driver and channel as the data, so it leaves edge-aligned with the data by
construction, and each lane moves its own copy of the clock onto the eye centre with a
switched-load deskew cell whose CK and CKB paths are matched and whose coarse bit sits on a
register pin of its own.

```
 TX die                                                             RX die
 8 x 250 Mb/s -> [8:4]-[4:2]-[2:1 last] -> [SST 50R] -> pad ~ 12 mm ~ pad -> [rppd 50R]
                  latch muxes on ck4, ck2, ck                            |-> [2 PMOS StrongARMs] -> [1:2]-[1:2] -> 8 x 250 Mb/s
 1 GHz -> [clock buffer] -> [/2 /4 /8]                       Vref taps ->^        ^ ck, ckb
 clock lane: [2:1 last, inputs 1/0] -> [SST] -> pad ~ 12 mm ~ pad -> [PMOS amplifier vs trained Vref] -> [spine] -> [deskew] x16
```

The training logic (`rtl/`) sweeps the fine deskew code at both coarse settings, searches each
sampler's Vref, sweeps again, slips every lane against the first that trained and frames the
words. Its Verilator bench (`tb/`) closes the loop around the C++ lane model (`model/`), which
is also built as an IBIS-AMI receiver that pyibis-ami loads.

## Results

Unless a hand run is named, every figure below comes from one run of `bash .ci/run` on a clean
clone of commit 559dec4 (2026-12-22, 8 cores), which ran `signoff run` on both configurations
side by side. The sampler pair's configuration ended in SIGNOFF OPEN. The lane configuration
ended in SIGNOFF FAIL on the flow bench alone, whose make inherited the test target's `-j2` and
stopped at the floorplan (fixed in 85bc00b), so the flow figures come from
`signoff sim signoff/electrolane.toml flow` on the same logic (60.6 minutes, 136.5 CPU minutes).
Transistor figures are from the schematic with estimated wire loads, except the sampler pair,
which is drawn and simulated from its extracted netlist (Magic, capacitance only) in every
bench. Model figures come from the lane model of each corner, which the blocks bench measured
in the same run. CI prints every row, and `signoff/pending` holds each one not met with its
reason.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| PRBS7 errors | 0 | 0 of 272 | 0 of 264 | 0 of 272 | extracted pair in the schematic lane, lane bench |
| pad eye height | at least 150 mV | 419 mV | 403 mV | 428 mV | lane bench |
| pad eye width | at least 0.7 UI | 0.95 UI | 0.95 UI | 0.96 UI | lane bench |
| model eye height error | at most 20% | 1.0% | 2.1% | 0.8% | model against the lane, lane bench |
| model eye width error | at most 20% | 2.1% | 2.1% | 0% | model against the lane, lane bench |
| energy per bit (stretch) | at most 8 pJ/bit | 6.56 pJ/bit | 5.40 pJ/bit | 7.55 pJ/bit | lane bench |
| deskew step | at most 25 ps | 10.9 ps | 15.2 ps | 7.4 ps | schematic, blocks bench, both coarse settings |
| deskew range | at least 520 ps | 974 ps | 1347 ps | 748 ps | schematic, blocks bench, worse coarse setting |
| phase margin (estimate) | at least 126 deg | 260 deg | 259 deg | 253 deg | model, blocks bench |
| lanes trained | 16 | 16 | 16 | 16 | RTL on the model, blocks bench |
| lane-to-lane skew | at most 0.1 UI | 0.030 UI | 0.036 UI | 0.028 UI | RTL on the model, blocks bench |
| sampler threshold error | at most 12 mV | 0.4 mV | 3.2 mV | 4.5 mV | extracted pair, sampler bench |
| threshold error, 8 seeds | at most 12 mV | 0.8 to 5.1 mV | 1.2 to 6.1 mV | 0.7 to 3.4 mV | extracted pair, sampler bench |
| pair resolution | at most 5 mV | 0.5 mV | 29 mV | 0.25 mV | extracted pair, pair bench |
| sampler pair area | | 2,564 um2 | | | drawn layout, signoff lvs |
| sampler pair wiring | | 336 fF | | | extracted layout, signoff pex |
| logic bench failures | 0 | 0 | | | RTL on the model, logic bench |
| logic bench cases | at least 3 | 45 | | | logic bench (15 cases on each corner model) |
| unknown outputs after reset | 0 | 0 | | | Icarus reset test |
| route violations | 0 | 0 | | | both logic tops, flow bench |
| setup slack, slow | at least 0 ns | 0.025 ns | | | routed logic, OpenRCX parasitics, 5% derate, flow bench |
| hold slack, slow | at least 0 ns | 0.191 ns | | | as above |
| setup slack, fast | at least 0 ns | 1.160 ns | | | as above |
| hold slack, fast | at least 0 ns | 0.012 ns | | | as above |
| CPU s a simulated bit | | 7.0 | 5.1 | 6.7 | lane bench, one thread |

- The sampler pair is drawn by `layout/sampler_pair.py` (`doc/plots/sampler_pair_layout.png`).
  It measures 135.9 by 18.9 um, 2,564 um2 (`sampler_pair.area_um2`), and carries 336 fF of
  wiring (`sampler_pair.wiring_fF`), 13 fF on each latch output. DRC and LVS are clean, and
  the planted swap of the vref labels was caught by LVS.
- The drawn pair has a systematic offset of -10 to -16 mV (blocks bench), which Vref training
  takes out with the mismatch offsets.
- The pair's resolution is missed at ss and stands on the pending list. The bench centres each
  sampler's steps on its own threshold and places the bits on the pair's decision instant
  (a phase search). The pair's hysteresis at ss is 3.6 mV, but its outputs still integrate
  when the next bit arrives. See "Sampler pair layout" in `doc/design_notes.rst`.
- The lane runs with the codes that the logic trained on the committed corner model (lane 0
  of the bench given no package skew). Each sampler's clock edge falls 171 to 223 ps after the
  pad's data edges. The transistor lane compares 264 to 272 bits at each corner, every PRBS7
  position on both samplers (`prbs_sampler_pairs` = 254). Zero errors over a few hundred
  simulated bits prove no low error rate. At tt the lane now trains at coarse 1 (fine code 69),
  because the repaired clock Vref search takes another number of cycles, so the model's seeded
  noise falls differently and tipped the choice between two whole windows of about equal width.
  Its energy includes the coarse stages.
- The phase margin is an estimate of the lane model at a BER of 1e-12 (Q = 7.03), assuming
  8 ps rms random jitter on the sampling clock and 2 mV rms noise at the sampler input, with
  ISI from the whole pulse response and both neighbours in odd mode. `doc/plots/bathtub_ss.png`
  is the bathtub of the ss corner model (`make bathtub`).
- The deskew cell gives 340, 481 and 251 ps of coarse delay, a CK to CKB spacing error within
  4.8 ps over all codes, and moves by 320 ps at its trained code between 1.14 and 1.26 V at tt
  (`deskew_supply_ps`, the logic bench's drift case).

That run took 3,743 s (62 minutes) on 8 cores and 408 CPU minutes (user 24,324 s, system
153 s, 653% CPU, from `/usr/bin/time`), with the flow bench stopping at its start: the build
about a minute, the unit tests 11 minutes beside sign-off, the spec benches of the lane
configuration 58 minutes (the sampler pair's configuration beside them), and the planted faults
3.3 minutes. The flow bench adds about 136 CPU minutes and, starting about 30 minutes into the
spec benches, should end near 90 minutes into the run. This machine simulates about half as
fast as the one of the earlier runs (7.0 CPU s a simulated bit of the tt lane against 3.6), and
the same tree there would take about half the CPU time. The aim of 60 minutes and 200 CPU
minutes for a run is not met here, and `signoff/pending` says so. The deskew sweeps of the
blocks bench (256 codes at 11 to 14 CPU s a code, about 50 CPU minutes a corner), the 27
sampler runs (about 4 CPU minutes each) and the RX logic's detailed routing (97 CPU minutes)
take most of it.

## Running it

On a fresh machine of this kind (ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Verilator,
Icarus Verilog and `signoff` installed):

```
bash .ci/run                 # installs the packages, builds, runs the unit tests and signoff
make build                   # the lane model, the AMI receiver and the Verilator logic bench
make blocks CORNER=ss        # block benches, lane model, phase margin and training at one corner
make model-corners           # the same at tt, ss and ff, writing model/corners
make lane CORNER=tt          # training on the committed corner model, then the whole transistor lane
make sampler CORNER=ff       # sampler threshold at the trained Vref codes
make logic                   # the reset test, then every logic bench case on the committed corner files
make deskew-check            # deskew steps across every code-bit boundary at tt
make deskew-margin           # the model's phase margin on a deskew table rebuilt from bit weights
make flow                    # both logic tops through the stock OpenROAD flow, slack at slow and fast
make extract                 # draws the sampler pair and extracts it, for hand runs of the benches
```

`make logic` runs the Icarus reset test and then every logic bench case on the committed corner
files in `model/corners`: RX tt with TX ss, RX ss with TX ff, and RX ff with TX ss, the pairs
that CI runs. It exits non-zero on any missed case or unknown output bit.

`make test` is the test command: the build, then the unit tests and `signoff run` on every
configuration in `signoff/` side by side, and last `make model-check`, which fails while a
committed corner model differs from the one that the blocks bench measured in that signoff run.
The deskew step check and the bit-weight margin check run inside signoff's planted-fault runs,
on a clean copy and on the planted one. The project needs `signoff`, the sign-off
tool installed on the machine. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending` with its
reason.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | leaf blocks, one SPICE subcircuit a file |
| `layout/` | klayout.db script of the drawn sampler pair (`make layout`, `make layout-plot`) |
| `flow/` | OpenROAD-flow-scripts settings and SDC of the TX and RX logic tops |
| `lane/` | levels above the leaf blocks (serializer, lane TX and RX, clock lane, neighbour drivers) |
| `benches/` | ngspice decks of the block benches and the lane |
| `python/electrolane/` | channel, lane benches, measurements, lane model parameters, statistical eye |
| `model/` | C++ lane model and IBIS-AMI receiver, its `.ami` file, the corner models (`corners/`) |
| `rtl/` | training logic, PRBS7, elastic buffer, registers |
| `tb/` | Verilator logic bench, Icarus reset test |
| `signoff/` | configurations, copies of the locked limits, the pending list |
| `tests/` | unit tests, test inputs (`cases/`), planted faults (`faults/`) |
| `doc/` | design review, design notes, block notes, crossed corners, plots |

The Python packages come from PyPI through `requirements.txt`. scikit-rf 2.3 gives the
channel's analytic S-parameters and pyibis-ami 10.1 loads the AMI receiver in the tests.
