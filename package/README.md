# electrolane package models

This note is for a package or board team that simulates the electrolane link in its own
tools. `make package` (with `PDK_ROOT` set) fills `build/package` with everything needed.

## What is in build/package

- `electrolane.ibs`, the IBIS 7.0 file. It holds two components, `electrolane_tx` (the
  processor chiplet's 17 data pads `D0` to `D16`, where `D16` is the spare lane that
  repair can put in the place of any other, the forwarded clock pad `CK`, `VDD` and `VSS`) and `electrolane_rx` (the companion chiplet's pads, named the same way).
  - `electrolane_tx` is the 50 ohm source-series-terminated driver with its pad
    protection: pull-up, pull-down, GND clamp and POWER clamp tables from -vdd to 2 vdd,
    the 20 to 80% ramp into 50 ohm to ground, and rising and falling waveforms into 50 ohm
    to ground and to the supply.
  - `electrolane_rx` is the data pad: the 50 ohm termination to ground and the protection
    diodes in the clamp tables, and an `[Algorithmic Model]` that points at the receiver's
    IBIS-AMI model. `electrolane_rx_clock` is the clock pad, whose wider secondary and
    clock amplifier give it tables and a C_comp of its own, and no algorithmic model.
- `electrolane_rx.ami` and `electrolane_rx.so`, the IBIS-AMI receiver (Linux, 64 bit).
- `electrolane_tt.params`, `electrolane_ss.params` and `electrolane_ff.params`, the lane
  model's parameters at each corner. The `.ami` file's `param_file` selects one; it
  defaults to `electrolane_tt.params`.

The pins carry no package parasitics, because the 12 mm package line is modelled on its
own.

## Corners

| IBIS column | kit corner | supply | temperature |
|---|---|---|---|
| typ | tt | 1.20 V | 25 C |
| min | ss, wcs passives | 1.14 V | 125 C |
| max | ff, bcs passives | 1.26 V | -40 C |

The min column is the slow corner and the max column the fast one, except for C_comp. Its
min and max are the smallest and largest of the three corners' values, as IBIS orders them,
and here come from ff and ss. A tool that pairs C_comp with the slow or fast tables should
try both. When you simulate a corner, set `param_file` to the matching `.params` file.

## Loading it in pyibis-ami

Keep the four files in one folder, since the IBIS file names the `.ami` and `.so` without
a path.

```python
from pyibisami.ibis.file import IBISModel

ibis = IBISModel("build/package/electrolane.ibs")
driver = ibis.get_model("electrolane_tx")
receiver = ibis.get_model("electrolane_rx")
print(driver.zout, driver.slew, receiver.zin, receiver.ccomp)
print(ibis.resolve_file(receiver.dll_file), ibis.resolve_file(receiver.ami_file))
```


## How the file is made

The IBIS file is generated, not committed. At about 180 kB it would change with every
edit of the driver or pad netlists, and it takes a few CPU seconds a corner to build.
`make ibis` runs the benches `benches/ibis_vi.sp` (DC sweeps of each pad and an AC
measurement of its capacitance) and `benches/ibis_vt.sp` (a 3 ns transient) at tt, ss and
ff, and `python/electrolane/ibis.py` writes the file. `make package` runs `make ibis`
first.

- The pull-up and pull-down tables are the pin current less the current of the protection
  diodes, which the bench reads at their own supply terminals. The clamp tables are those
  diode currents.
- C_comp is taken at 1 GHz with the pad at a quarter of the supply, the middle of the
  swing into 50 ohm to ground. For the driver it is the mean of the driver held low and
  held high. For a receiver pad it includes the termination, 15 fF of wire and the
  secondary protection with the gates behind it: the sampler pair, held once with each
  sampler evaluating, at a data pad and the clock amplifier at the clock pad.
- Vinl and Vinh of the receiver are 75 mV either side of a quarter of the supply, the
  smallest pad eye (150 mV) that the specification allows.
