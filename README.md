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

Every figure below comes from one run of `bash .ci/run` on a clean clone of commit a13dc04
(2026-12-21, 8 cores), which ran `signoff run` on both configurations. The model check did not
run after it, because signoff failed (below), but the blocks bench printed no difference from
the committed corner model at any corner. Transistor figures are from the schematic with
estimated wire loads (no extracted layout yet). Model figures come from the lane model of each
corner, which the blocks bench measured in the same run. CI prints every row, and
`signoff/pending` holds each one not met with its reason.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| PRBS7 errors | 0 | 0 of 264 | 0 of 272 | 0 of 272 | schematic, lane bench |
| pad eye height | at least 150 mV | 419 mV | 403 mV | 428 mV | schematic, lane bench |
| pad eye width | at least 0.7 UI | 0.95 UI | 0.94 UI | 0.96 UI | schematic, lane bench |
| model eye height error | at most 20% | 1.1% | 2.1% | 0.9% | model against schematic, lane bench |
| model eye width error | at most 20% | 2.1% | 3.2% | 0% | model against schematic, lane bench |
| energy per bit (stretch) | at most 8 pJ/bit | 6.11 pJ/bit | 5.30 pJ/bit | 7.30 pJ/bit | schematic, lane bench |
| deskew step | at most 25 ps | 10.9 ps | 15.2 ps | 7.4 ps | schematic, blocks bench, both coarse settings |
| deskew range | at least 520 ps | 974 ps | 1347 ps | 748 ps | schematic, blocks bench, worse coarse setting |
| phase margin (estimate) | at least 126 deg | 265 deg | 265 deg | 263 deg | model, blocks bench |
| lanes trained | 16 | 16 | 16 | 16 | RTL on the model, blocks bench |
| lane-to-lane skew | at most 0.1 UI | 0.031 UI | 0.036 UI | 0.026 UI | RTL on the model, blocks bench |
| sampler threshold error | at most 12 mV | 2.8 mV | 0.4 mV | 0.5 mV | schematic, sampler bench |
| threshold error, 8 seeds | at most 12 mV | 0.6 to 5.6 mV | 0.7 to 3.5 mV | 0.6 to 3.1 mV | schematic, sampler bench |
| logic bench failures | 0 | 0 | | | RTL on the model, logic bench |
| logic bench cases | at least 3 | 33 | | | logic bench (11 cases on each corner model) |
| unknown outputs after reset | 0 | 0 | | | Icarus reset test |
| CPU s a simulated bit | | 5.0 | 4.3 | 5.3 | lane bench, one thread, on a loaded machine |

- The lane runs with the codes that the logic trained on the committed corner model (lane 0
  of the bench given no package skew). Each sampler's clock edge falls 189 to 217 ps after the
  pad's data edges, and the sampler decides near the bit centre at every corner.
- The transistor lane compares 264 to 272 bits at each corner, every PRBS7 position on both
  samplers (`prbs_sampler_pairs` = 254). Zero errors over a few hundred simulated bits prove no
  low error rate.
- The phase margin is an estimate of the lane model at a BER of 1e-12 (Q = 7.03), assuming
  8 ps rms random jitter on the sampling clock and 2 mV rms noise at the sampler input, with
  ISI from the whole pulse response and both neighbours in odd mode. The window is the span
  of deskew codes that pass on both samplers, read through the deskew table, less the
  sampler aperture. `doc/plots/bathtub_ss.png` is the bathtub of the ss corner model
  (`make bathtub`).
- The sampler bench measures each sampler's threshold at the Vref codes that the logic's
  search chose on the model, against the mid level of the settled pad levels. The mismatch
  samples' offsets reach -65 mV (ff sample 4), which training takes out.
- The deskew cell gives 340, 481 and 251 ps of coarse delay, a CK to CKB spacing error within
  4.8 ps over all codes, and moves by 393 ps at its trained code between 1.14 and 1.26 V at tt
  (`deskew_supply_ps`, the logic bench's drift case).
- Planted faults: the deskew bit 3 slip was caught by the deskew step check (the delay falls
  54 ps from code 7 to 8) and the reference lane's slip left at 0 by the word boundary case.
  The deskew bit 6 slip took the phase margin to 0 deg at tt and ff, but at ss the blocks bench
  exited with an error because the lane with no package skew did not train on the faulty
  model, and signoff counted the fault as not caught. That run therefore ended in SIGNOFF FAIL
  on the faults alone. The blocks bench now reports a lane that does not train as a figure;
  the change was replayed by hand on that run's ss model and not in a whole CI run.

The whole `.ci/run` of a13dc04 took 3,443 s (57 minutes) on 8 cores, against 103 minutes for
the first trained lane: the build about 1 minute, the signoff benches 37 minutes (the unit
tests and the deskew check beside them), of which the three lanes (21 to 27 minutes of
transistor simulation each) and the three blocks runs are the longest, and the planted faults
20 minutes, most of it the bit 6 fault's blocks runs, which signoff ran two corners at a time.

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
make extract                 # draws the sampler pair and extracts it, for hand runs of the benches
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
| `layout/` | klayout.db script of the drawn sampler pair (`make layout`, `make layout-plot`) |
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
