"""RX bit order, stimulus and bit checks for the sampler and demultiplexer benches."""

import argparse
import time
from pathlib import Path

from electrolane import kit, stimulus

# At each falling edge of the lane's ck4 the outputs hold eight consecutive
# serial bits. Output qj carries the bit at position RX_BIT_ORDER[j] of that
# word, position 0 being the earliest. Even positions were taken by sampler 0
# on rising edges of ck, odd positions by sampler 1 on the following rising
# edges of ckb.
RX_BIT_ORDER = (0, 1, 2, 3, 4, 5, 6, 7)

UI = 500e-12
PAD_HIGH = 0.55
EDGE = 150e-12
SOURCE_OHMS = 50.0
WAVE_COLUMNS = ("ck4", "q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "pad", "ck", "ckb",
                "reset0", "reset1", "dec0", "dec1", "even", "odd", "ck2", "ck4i",
                "even0", "even1", "odd0", "odd1", "vdd")
LANE_COLUMNS = WAVE_COLUMNS + ("vref0", "vref1")
BENCHES = {
    "rx_demux": ("benches/rx_demux.sp", "rx_demux_waves.txt", WAVE_COLUMNS, "demux"),
    "lane_rx": ("benches/lane_rx.sp", "lane_rx_waves.txt", LANE_COLUMNS, "lane_rx"),
}


def serial_bits(streams):
    """Serial bit list from the eight output streams sampled at successive ck4 edges."""
    if len(streams) != len(RX_BIT_ORDER):
        raise ValueError(f"expected {len(RX_BIT_ORDER)} output streams, got {len(streams)}")
    lengths = {len(stream) for stream in streams}
    if len(lengths) != 1:
        raise ValueError("output streams differ in length")
    bits = []
    for index in range(lengths.pop()):
        word = [None] * len(RX_BIT_ORDER)
        for output, position in enumerate(RX_BIT_ORDER):
            value = streams[output][index]
            if value not in (0, 1, None):
                raise ValueError(f"q{output} sample {index} is {value!r}, not a bit")
            word[position] = value
        bits.extend(word)
    return bits


def count_errors(received, sent):
    """Fewest errors of received against any alignment within sent; (errors, offset)."""
    if not received:
        raise ValueError("no received bits")
    if len(received) > len(sent):
        raise ValueError("more bits received than sent")
    best = None
    for offset in range(len(sent) - len(received) + 1):
        errors = sum(1 for bit, ref in zip(received, sent[offset:]) if bit != ref)
        if best is None or errors < best[0]:
            best = (errors, offset)
    return best


def pad_source(bits, start_s, high=PAD_HIGH):
    """PWL source whose open-circuit level is twice the pad level, into the 50 ohm termination."""
    if not len(bits) or any(bit not in (0, 1) for bit in bits):
        raise ValueError("pad source needs a non-empty sequence of bits 0 or 1")
    return stimulus.pwl_source("pad", "pad", bits, UI, start_s, EDGE, 2 * high, 0.0, SOURCE_OHMS)


def read_waves(path, names=WAVE_COLUMNS):
    """Columns of an ngspice wrdata file, by name."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path} holds no data")
    width = 2 * len(names)
    if any(len(row) != width for row in rows):
        raise ValueError(f"{path} does not hold {len(names)} signals")
    waves = {"time": [row[0] for row in rows]}
    for index, name in enumerate(names):
        waves[name] = [row[2 * index + 1] for row in rows]
    return waves


def crossings(time, values, level, direction=0):
    """Times where values cross level; direction +1 rising, -1 falling, 0 both."""
    if len(time) != len(values):
        raise ValueError(f"{len(time)} times for {len(values)} values")
    if direction not in (-1, 0, 1):
        raise ValueError(f"direction {direction!r} is not +1, -1 or 0")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after and direction >= 0 or before >= 0 > after and direction <= 0:
            fraction = before / (before - after)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def value_at(time, values, instant):
    if len(time) != len(values):
        raise ValueError(f"{len(time)} times for {len(values)} values")
    low, high = 0, len(time) - 1
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"instant {instant} outside the waveform")
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    fraction = 0.0 if span == 0 else (instant - time[low]) / span
    return values[low] + fraction * (values[high] - values[low])


def sample_outputs(waves, after_s, supply):
    """Bits of q0..q7 at each falling ck4 edge after after_s; a level within 30% of mid supply is None."""
    edges = [edge for edge in crossings(waves["time"], waves["ck4"], supply / 2, -1) if edge > after_s]
    if not edges:
        raise ValueError("no falling ck4 edge to sample the outputs")
    streams = [[] for _ in range(8)]
    for edge in edges:
        for output in range(8):
            level = value_at(waves["time"], waves[f"q{output}"], edge)
            if abs(level - supply / 2) < 0.3 * supply:
                streams[output].append(None)
            else:
                streams[output].append(1 if level > supply / 2 else 0)
    return streams, edges


def _worst_window(edges, moves, setup, hold):
    """Shortest setup and hold of the moves around each edge, joined with those given."""
    for edge in edges:
        before = [move for move in moves if move <= edge]
        after = [move for move in moves if move > edge]
        if before and after:
            setup = edge - before[-1] if setup is None else min(setup, edge - before[-1])
            hold = after[0] - edge if hold is None else min(hold, after[0] - edge)
    return setup, hold


def window_margins(waves, clock, data, level, direction, after_s):
    """Least time from a data transition to a clock edge (setup) and from the edge to the next one (hold)."""
    edges = [edge for edge in crossings(waves["time"], waves[clock], level, direction) if edge > after_s]
    setup = hold = None
    for name in data:
        moves = crossings(waves["time"], waves[name], level)
        setup, hold = _worst_window(edges, moves, setup, hold)
    if setup is None:
        raise ValueError(f"no {clock} edge with {', '.join(data)} moving on both sides")
    return setup, hold


def margins(waves, supply, vref, after_s):
    """Setup and hold at each stage, in ps."""
    half = supply / 2
    stages = {
        "pad_s0": ("reset0", ["pad"], half, -1),
        "pad_s1": ("reset1", ["pad"], half, -1),
        "retime_s0": ("ck", ["dec0"], half, +1),
        "retime_s1": ("ckb", ["dec1"], half, +1),
        "first": ("ck2", ["even", "odd"], half, 0),
        "second": ("ck4i", ["even0", "even1", "odd0", "odd1"], half, 0),
        "output": ("ck4", [f"q{index}" for index in range(8)], half, -1),
    }
    figures = {}
    for stage, (clock, data, level, direction) in stages.items():
        if data == ["pad"]:
            setup, hold = _pad_margins(waves, clock, level, vref, after_s)
        else:
            setup, hold = window_margins(waves, clock, data, level, direction, after_s)
        figures[f"{stage}_setup_ps"] = setup * 1e12
        figures[f"{stage}_hold_ps"] = hold * 1e12
    return figures


def _pad_margins(waves, clock, clock_level, pad_level, after_s):
    """Margins of the sampling edges (reset falling) against pad crossings of vref."""
    edges = [edge for edge in crossings(waves["time"], waves[clock], clock_level, -1) if edge > after_s]
    moves = crossings(waves["time"], waves["pad"], pad_level)
    setup, hold = _worst_window(edges, moves, None, None)
    if setup is None:
        raise ValueError(f"no sampling edge of {clock} between pad transitions")
    return setup, hold


def run_bench(bench, corner, tag=None, bits=160, params=None, clock_delay_s=0.0, vref=0.278,
              settle_s=16e-9):
    """Run the demultiplexer or lane bench on a PRBS7 and return its figures."""
    deck, waves_name, names, prefix = BENCHES[bench]
    params = dict(params or {})
    tck = float(params.get("tck", 2.1e-9))
    # Bit 0 is centred on the ck source edge plus the clock path into the
    # samplers, about 100 ps and, in the lane, the deskew delay.
    start_s = tck + clock_delay_s + 100e-12 - UI / 2
    sent = stimulus.prbs7(bits)
    stop = start_s + bits * UI
    params.setdefault("tstop", f"{stop:.4e}")
    if bench == "rx_demux":
        params.setdefault("vref_level", vref)
    tag = tag or f"{bench}-{corner}"
    folder = kit.run_folder(tag)
    run = kit.Run(folder, kit.header(corner), kit.cell_netlist())
    began = time.monotonic()
    values = run.simulate(deck, params, extra=pad_source(sent, start_s))
    seconds = time.monotonic() - began
    waves = read_waves(folder / waves_name, names)
    supply = waves["vdd"][0]
    if "vref0" in waves:
        vref = sum(waves["vref0"]) / len(waves["vref0"])
    streams, _ = sample_outputs(waves, settle_s, supply)
    received = serial_bits(streams)
    errors, offset = count_errors(received, sent)
    figures = {f"{prefix}_errors": errors, f"{prefix}_bits": len(received),
               f"{prefix}_latency_bits": offset, "sim_seconds": seconds}
    figures.update(values)
    figures.update(margins(waves, supply, vref, settle_s))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="run an RX PRBS bench at one corner")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tag")
    parser.add_argument("--bits", type=int, default=160)
    parser.add_argument("--clock-delay", type=float, default=0.0, help="deskew delay in s")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    arguments = parser.parse_args(argv)
    params = dict(item.split("=", 1) for item in arguments.param)
    figures = run_bench(arguments.bench, arguments.corner, arguments.tag, arguments.bits, params=params,
                        clock_delay_s=arguments.clock_delay)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
