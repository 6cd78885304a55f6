# electrolane

electrolane is a 2 Gb/s single-ended die-to-die data slice for IHP SG13G2 1.2 V CMOS. Sixteen
data lanes and one forwarded 1 GHz clock lane link a processor chiplet to a companion chiplet
across a 12 mm organic-package microstrip. Each lane takes a 16-bit word at 125 MHz and
delivers it at the far die. A seventeenth data lane, the spare, can take the place of one lost
lane. There is no equaliser. Training sets each lane's deskew code, each sampler's Vref code
and each lane's bit slip.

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
 clock lane: [2:1 last, inputs 1/0] -> [SST] -> pad ~ 12 mm ~ pad -> [PMOS amplifier vs trained Vref] -> [spine] -> [deskew] x17
```

The training logic (`rtl/`) sweeps the fine deskew code at both coarse settings, searches each
sampler's Vref, sweeps again, slips every lane against the first that trained and frames the
words. Its Verilator bench (`tb/`) closes the loop around the C++ lane model (`model/`), which
is also built as an IBIS-AMI receiver that pyibis-ami loads.

Lane repair runs in the logic of both dies. Training runs on all 17 physical lanes, and when
exactly one data lane fails while the spare trains, the logical lanes from the failed one up
move one physical lane up. The RX sets its own repair index and asks the host to write the
same index into the TX. An alignment then checks that every logical lane delivers its own
identity word. Two lost lanes
are flagged as unrepairable and the others keep running. The electrolane datasheet, section
"Lane repair", gives the scheme, its registers and the host's sequence.

## Results

Every figure below comes from one run of `bash .ci/run` on a clean clone of commit 6867746
(2026-12-24, all eight cores, empty HOME). Transistor figures are from the
schematic lane with the extracted sampler pair, model figures from the lane model that the
blocks bench measured in the same run. The electrolane datasheet (sections "Electrical results"
and "Logic results") has the rest, and `signoff/pending` holds every row not met with its reason.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| PRBS7 errors | 0 over at least 254 bits | 0 of 264 | 0 of 272 | 0 of 272 | schematic lane, extracted pair |
| pad eye height | at least 150 mV | 420 mV | 403 mV | 428 mV | schematic lane, extracted pair |
| pad eye width | at least 0.7 UI | 0.95 UI | 0.95 UI | 0.96 UI | schematic lane, extracted pair |
| sampler threshold error, nominal and 8 seeds | at most 12 mV | 0.4 to 5.0 mV | 1.0 to 6.9 mV | 0.6 to 4.9 mV | extracted pair |
| deskew step | at most 25 ps | 10.8 ps | 15.2 ps | 7.5 ps | schematic |
| deskew range | at least 520 ps | 974 ps | 1347 ps | 748 ps | schematic |
| lanes trained | 16 | 16 and the spare | 16 and the spare | 16 and the spare | RTL on the model |
| lane-to-lane skew | at most 0.1 UI | 0.025 UI | 0.033 UI | 0.026 UI | RTL on the model |
| phase margin (estimate at 1e-12) | at least 126 deg | 221 deg | 212 deg | 225 deg | model |
| model eye height, width error | at most 20% (tt, ss) | 0.8%, 2.1% | 2.1%, 2.1% | 0.8%, 0.0% | model against schematic lane |
| energy per bit (stretch) | at most 8 pJ/bit (tt) | 6.47 | 5.54 | 7.72 | schematic lane, extracted pair |
| pair resolution | at most 5 mV | 0.5 mV | 29 mV (pending) | 0.25 mV | extracted pair |
| logic bench failures, cases | 0, at least 3 | 0 of 48 | | | RTL on the three corner models |
| flow setup / hold slack, slow and fast | at least 0 ns | 0.060 / 0.165 ns slow, 1.137 / 0.023 ns fast | | | routed logic, OpenRCX |

The lane runs its forwarded clock on a line of the coupled channel whose neighbours send the
victim's own PRBS7 (datasheet, Transistor lane).

That run passed in 32.1 minutes and 232.1 CPU minutes (user 13,814 s, system 111 s, from
`/usr/bin/time`). The lane configuration ended in SIGNOFF PASS (24 of 24 spec rows and the
three planted faults caught), the sampler pair's in SIGNOFF OPEN (its resolution at ss), and
the model and clamp checks after sign-off passed. It misses the specification's 30 minutes on
eight cores. It was not run on two pinned cores, where the clean clone of 8e33abb took 112.2
minutes and 221.0 CPU minutes against the 100 aimed at, and 31.0 minutes and 223.9 CPU minutes
on eight. `.ci/run` prints the CPU time of every bench and corner (design notes, CI cost), and
`signoff/pending` (`ci_time`) holds the miss.

`signoff run --release` is a bar that nothing open may pass. Run on the sampler pair's
configuration (2026-12-22, 2.7 minutes) it ends in SIGNOFF FAIL on its resolution at ss, the
row on the pending list, with its lock, DRC, LVS, extraction and planted fault passing. Run on
the lane configuration at 1d15917 (2026-12-22, 40.6 minutes) it ends in SIGNOFF PASS, with 24
of 24 spec rows and the three planted faults. The stretch rows and the parts on the pending list
without a row (the supply noise margin, the crossed corners not run, the secondary protection,
supply tracking and the CI's CPU time) do not enter that verdict.

## Running it

On a fresh machine of this kind (ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Verilator,
Icarus Verilog and `signoff` installed). `PDK_ROOT` must name the folder that holds
`ihp-sg13g2`, and make stops without it. `python3 -m pytest tests/unit` runs the unit tests from
the root without further set-up.

```
bash .ci/run                 # installs the packages, builds, runs the unit tests and signoff
make build                   # the lane model, the AMI package and the Verilator logic bench
make package                 # build/package: the .ibs at tt, ss and ff, the AMI receiver and its corner files
make eye CORNER=tt           # the tt lane, then its pad eye (doc/plots/eye_tt.png)
make blocks CORNER=ss        # block benches, lane model, phase margin and training at one corner
make model-corners           # the same at tt, ss and ff, writing model/corners
make lane CORNER=tt          # training on the committed corner model, then the whole transistor lane
make sampler CORNER=ff       # sampler threshold at the trained Vref codes
make logic                   # the reset test, then every logic bench case on the committed corner files
make deskew-check            # deskew steps across every code-bit boundary, and the margin on bit weights
make flow                    # both logic tops through the stock OpenROAD flow, slack at slow and fast
make extract                 # draws the sampler pair and extracts it, for hand runs of the benches
make esd-check               # supply clamp under HBM, power-up and a supply step, and the pad to gate poles, tt, ss, ff
make pad-discharge          # a charged-device pulse at each receiver pad, gate stress with and without the secondary
```

`make logic` runs the Icarus reset test and then every logic bench case on the committed corner
files in `model/corners`: RX tt with TX ss, RX ss with TX ff, and RX ff with TX ss, the pairs
that CI runs. It exits non-zero on any missed case or unknown output bit. CI runs the 15 cases
that no corner figure can change on the first pair alone (logic notes, Cases on one corner
file).

`make test` is the test command: the build, then the unit tests and `signoff run` on every
configuration in `signoff/` side by side, and last `make model-check`, which fails while a
committed corner model differs from the one that the blocks bench measured in that signoff run,
and `make esd-check`. `make pad-discharge` fails today (its gate stress limit is unmet, pending
`esd_protection`), so the test command does not run it.
The deskew step check and the bit-weight margin check are one command, which runs inside
signoff's planted-fault runs on one clean copy and on each planted one. The project needs `signoff`, the sign-off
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
| `rtl/` | training logic, lane repair, PRBS7, elastic buffer, registers |
| `tb/` | Verilator logic bench, Icarus reset test |
| `signoff/` | configurations, copies of the locked limits, the pending list |
| `tests/` | unit tests, test inputs (`cases/`), planted faults (`faults/`) |
| `doc/` | datasheet, design review, design notes, block notes, crossed corners, plots |

The Python packages come from PyPI through `requirements.txt`. scikit-rf 2.3 gives the
channel's analytic S-parameters and pyibis-ami 10.1 loads the AMI receiver in the tests.
