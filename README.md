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

Every figure below comes from one run of `signoff run signoff/electrolane.toml` in CI_RUN.
Transistor figures are from the schematic with estimated wire loads (no extracted layout
yet). Model figures come from the lane model built in the same bench run from that corner's
block benches. CI prints every row, and `signoff/pending` holds each one not met with its
reason.

RESULTS_TABLE

- The transistor lane compares PRBS_BITS bits at each corner, every PRBS7 position on both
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

CI_TIME

## Running it

On a fresh machine of this kind (ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Verilator,
Icarus Verilog and `signoff` installed):

```
bash .ci/run                 # installs the packages, builds, runs the unit tests and signoff
make build                   # the lane model, the AMI receiver and the Verilator logic bench
make blocks CORNER=ss        # block benches, lane model, phase margin and training at one corner
make lane CORNER=tt          # the same, then the whole transistor lane
make sampler CORNER=ff       # sampler threshold at the trained Vref codes
make logic                   # every logic bench case on the committed corner files, and the reset test
make deskew-check            # deskew steps across every code-bit boundary at tt
```

`make test` is the test command: the build, the unit tests, the deskew step check, then
`signoff run` on every configuration in `signoff/`. The project needs `signoff`, the sign-off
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
| `model/` | C++ lane model and IBIS-AMI receiver, its `.ami` file |
| `rtl/` | training logic, PRBS7, elastic buffer, registers |
| `tb/` | Verilator logic bench, Icarus reset test |
| `signoff/` | configurations, copies of the locked limits, the pending list |
| `tests/` | unit tests, test inputs (`cases/`), planted faults (`faults/`) |
| `doc/` | design review, design notes, block notes, crossed corners, plots |

The Python packages come from PyPI through `requirements.txt`. scikit-rf 2.3 gives the
channel's analytic S-parameters and pyibis-ami 10.1 loads the AMI receiver in the tests.
