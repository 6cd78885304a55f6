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

Every figure below comes from one run of `bash .ci/run` on a clean clone of commit 9f56196
(2026-12-21, 8 cores), which ran `signoff run signoff/electrolane.toml`, except where a row
names hand runs of the sampler bench as changed after that run.
Transistor figures are from the schematic with estimated wire loads (no extracted layout
yet). Model figures come from the lane model built in the same bench run from that corner's
block benches. CI prints every row, and `signoff/pending` holds each one not met with its
reason.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| PRBS7 errors | 0 | 0 of 264 | 0 of 272 | 0 of 272 | schematic, lane bench |
| pad eye height | at least 150 mV | 419 mV | 403 mV | 428 mV | schematic, lane bench |
| pad eye width | at least 0.7 UI | 0.95 UI | 0.94 UI | 0.96 UI | schematic, lane bench |
| model eye height error | at most 20% | 1.2% | 2.1% | 0.9% | model against schematic, lane bench |
| model eye width error | at most 20% | 2.1% | 3.2% | 0% | model against schematic, lane bench |
| energy per bit (stretch) | at most 8 pJ/bit | 6.12 pJ/bit | 5.22 pJ/bit | 6.99 pJ/bit | schematic, lane bench |
| deskew step | at most 25 ps | 16.5 ps | 23.3 ps | 10.3 ps | schematic, blocks bench, both coarse settings |
| deskew range | at least 520 ps | 822 ps | 1144 ps | 633 ps | schematic, blocks bench, worse coarse setting |
| phase margin (estimate) | at least 126 deg | 265 deg | 261 deg | 262 deg | model, blocks bench |
| lanes trained | 16 | 16 | 16 | 10 (not met) | RTL on the model, blocks bench |
| lane-to-lane skew | at most 0.1 UI | 0.043 UI | 0.052 UI | 0.025 UI | RTL on the model, blocks bench |
| sampler threshold error | at most 12 mV | 6.4 mV (2.8 mV) | 0.4 mV | 5.0 mV | schematic, sampler bench |
| threshold error, 8 seeds | at most 12 mV | see below | see below | see below | schematic, sampler bench |
| logic bench failures | 0 | 60 (not met, all on the ff file) | | | RTL on the model, logic bench |
| logic bench cases | at least 3 | 33 | | | logic bench (11 cases on each corner file) |
| unknown outputs after reset | 0 | 0 | | | Icarus reset test |
| CPU s a simulated bit | | 4.9 | 3.9 | 5.5 | lane bench, one thread |

- In that run the sampler bench's first offset pass (a 30 mV ramp) missed the offset of 10 of
  the 24 mismatch samples, which reach 35 mV, and printed nothing for them. The bench now
  finds each offset in a 64 mV pass and a slow pass around it. The 14 samples that printed in
  the CI run gave 0.8 to 5.0 mV with the first bench. Run by hand with the changed bench
  (`python3 python/electrolane/lanebench.py sampler --corner C --seed N`), tt, ss and ff gave
  2.8, 3.7 and 3.2 mV (the figure in brackets is tt), and all 24 samples (1 to 8 at each corner)
  gave 0.8 to 4.9 mV. `signoff sim signoff/electrolane.toml sampler --corner ff` on the final
  commit agreed (3.2 mV, eight samples 1.7 to 4.9 mV, offsets from -37 to +41 mV).
- The lanes compare from 22 ns after the first word. Each sampler's clock edge falls 189 to
  221 ps after the pad's data edges, and the sampler decides about 45 ps after its edge, so
  both decide near the bit centre at every corner.
- The transistor lane compares 264 to 272 bits at each corner, every PRBS7 position on both
  samplers (`prbs_sampler_pairs` = 254). Zero errors over a few hundred simulated bits prove no
  low error rate.
- The phase margin is an estimate of the lane model at a BER of 1e-12 (Q = 7.03), assuming
  8 ps rms random jitter on the sampling clock and 2 mV rms noise at the sampler input, with
  ISI from the whole pulse response and both neighbours in odd mode. The window is the span
  of deskew codes that pass on both samplers, read through the deskew table, less the
  sampler aperture.
- The lane runs with the codes that the logic trained on the lane model at its own corner
  (lane 0 of the bench given no package skew).
- The sampler bench measures each sampler's threshold at the Vref codes that the logic's
  search chose on the model, against the mid level of the settled pad levels, all on one
  netlist per mismatch sample.

The whole `.ci/run` of that commit took 90 minutes (5,428 s) on 8 cores, above the 60
minutes aimed at and within CI's 120: the build and unit tests about 4 minutes, the signoff
benches 57 minutes, of which the three lanes (21 to 30 minutes of transistor simulation each,
after their own block runs) are the longest chain, and the planted faults 30 minutes, most of
it the phase-margin fault's three blocks runs. That run ended in SIGNOFF FAIL for two reasons
mended since and not yet seen in a whole CI run: the sampler bench's missed offsets (above),
and a planted checker fault aimed at a row that already failed on the ff corner file, which is
replaced by the reference-slip fault caught by the word boundary case on the tt file.
No whole `.ci/run` of the final commit was timed before this was written, because one takes
about 90 minutes.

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
make logic                   # every logic bench case on the committed corner files, and the reset test
make deskew-check            # deskew steps across every code-bit boundary at tt
```

`make test` is the test command: the build, then the unit tests, the deskew step check and
`signoff run` on every configuration in `signoff/` side by side, and last `make model-check`,
which fails while a committed corner model differs from the one that the blocks bench measured
in that signoff run. The project needs `signoff`, the sign-off
tool installed on the machine. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending` with its
reason.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | leaf blocks, one SPICE subcircuit a file |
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
