# electrolane

electrolane is a 2 Gb/s single-ended die-to-die data slice for IHP SG13G2 1.2 V CMOS. Sixteen
data lanes and one forwarded 1 GHz clock lane link a processor chiplet to a companion chiplet
across a 12 mm organic-package microstrip. Each lane takes a 16-bit word at 125 MHz and
delivers it at the far die. There is no equaliser. Training sets each lane's deskew code, each
sampler's Vref code and each lane's bit slip.

The transmitter uses the two-stage bit-interleaving multiplexer of the SDH MUX/DEMUX
(A High Speed MUX/DEMUX Chip using ECL Macrocell Array, Lee and Kim, Journal of the
Institute of Electronics Engineers of Korea, 2002): a 16:8 step in RTL at 250 MHz, then a
tree of CMOS latch multiplexers whose last stage sends one bit while the clock is high and
the other while it is low. The receiver mirrors it with master-slave and
master-slave-master 1:2 demultiplexers. The forwarded clock goes through the same last
stage, driver and channel as the data, so it leaves edge-aligned with the data by
construction, and each lane moves its own copy of the clock onto the eye centre with a
switched-load deskew cell.

```
 TX die                                                             RX die
 8 x 250 Mb/s -> [8:4]-[4:2]-[2:1 last] -> [SST 50R] -> pad ~ 12 mm ~ pad -> [rppd 50R]
                  latch muxes on ck4, ck2, ck                            |-> [2 PMOS StrongARMs] -> [1:2]-[1:2] -> 8 x 250 Mb/s
 1 GHz -> [clock buffer] -> [/2 /4 /8]                       Vref taps ->^        ^ ck, ckb
 clock lane: [2:1 last, inputs 1/0] -> [SST] -> pad ~ 12 mm ~ pad -> [PMOS amplifier vs trained Vref] -> [spine] -> [deskew] x16
```

## Results

Every figure below comes from the transistor schematic with estimated wire loads (no
extracted layout yet), from the run named beside it. The full list of rows and what is
still open is printed by CI from `signoff/pending`.

The lane figures come from one run of the lane bench at tt and one at ff
(`python3 python/electrolane/lanebench.py lane --corner C`), each comparing 264 bits from
36 ns after the first word, on the transistor schematic with estimated wire loads. The ss run
had not finished when this table was written, and the bench now compares from 22 ns. The
deskew figures come from the deskew bench over all 128 codes at each corner. The eye widths
were read again from the runs' waveforms after the eye measurement was corrected (it had cut
the eye at a misjudged bit boundary and read 0.72 UI). Zero errors over a few hundred
simulated bits prove no low error rate.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| PRBS7 errors | 0 | 66 of 264 (not met) | run not finished | 0 of 264 | schematic, lane bench |
| pad eye height | at least 150 mV | 415 mV | run not finished | 426 mV | schematic, lane bench |
| pad eye width | at least 0.7 UI | 0.96 UI | run not finished | 0.96 UI | schematic, lane bench |
| deskew step | at most 25 ps | 9.9 ps | 12.9 ps | 8.4 ps | schematic, deskew bench |
| deskew range | at least 520 ps | 661 ps | 907 ps | 502 ps (not met) | schematic, deskew bench |
| energy per bit (stretch) | at most 8 pJ/bit | 5.36 pJ/bit | | | schematic, lane bench |

The 66 errors at tt are all on sampler 0, whose Vref multiplexer loses its supply in the lane
deck (see `doc/design_notes.rst`). The model, logic and layout rows are not in this table yet; CI
prints every row with its figure, and `signoff/pending` holds each one not met with its
reason. At tt the lane costs 8.6 CPU seconds for each simulated bit (about 360 bits in 51
minutes of one core), so a corner of the lane bench takes about an hour. What dominates is written
in `doc/design_notes.rst`. The ss lane run needs more than 100 CPU minutes, past the lane
bench's 80-minute limit, so CI prints no ss lane figure and those rows stand on the pending
list. No whole CI run has been timed yet. With the limit we expect about 85 minutes on
8 cores, above the 60 minutes aimed at.

## Running it

On a fresh machine of this kind (ngspice, the IHP SG13G2 kit under `$PDK_ROOT` and
`signoff` installed):

```
bash .ci/run                       # installs the Python packages, runs the unit tests and signoff
make eye CORNER=tt                 # the transistor lane at typical, and its pad eye in doc/plots/eye_tt.png
```

`make test` is the test command: the unit tests, then `signoff run` on every configuration
in `signoff/`. The project needs `signoff`, the sign-off tool installed on the machine. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands on `signoff/pending` with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | leaf blocks, one SPICE subcircuit a file |
| `lane/` | levels above the leaf blocks (serializer, lane TX and RX, clock lane) |
| `benches/` | ngspice decks of the block benches and the lane |
| `python/electrolane/` | channel model, lane benches, measurements, stimulus |
| `signoff/` | configuration, the copy of the locked limits, the pending list |
| `tests/` | unit tests, test inputs (`cases/`), files from elsewhere (`fixtures/`) |
| `doc/` | design review, design notes, block notes, plots |

The Python packages come from PyPI through `requirements.txt`. scikit-rf 2.3 gives the
channel's analytic S-parameters.
