"""Stimulus and bit recovery for the transmit benches (tx_clkbuf, tx_lane, tx_clock)."""

import argparse
import time as clock
from pathlib import Path

import numpy as np

from . import kit, measure, stimulus

# BIT ORDER
# Serial bit 8n + k leaves on input BIT_ORDER[k] of lane_tx, word n.
BIT_ORDER = (0, 1, 2, 3, 4, 5, 6, 7)
WIDTH = len(BIT_ORDER)

UNIT_S = 500e-12  # serial bit
WORD_S = WIDTH * UNIT_S  # one ck4 period
DATA_DELAY_S = 500e-12  # inputs change this long after a ck4 rising edge
DATA_EDGE_S = 80e-12
DATA_SOURCE_OHM = 200.0
RELEASE_S = 4.46e-9  # rstb crosses mid level at 4.5 ns, mid-way between the ck edges at every corner
PHASE_TOLERANCE_S = 20e-12


def split(bits, order=BIT_ORDER):
    """Input streams of one lane: streams[j][n] is serial bit 8n + k where order[k] == j."""
    if sorted(order) != list(range(WIDTH)):
        raise ValueError("bit order must be a permutation of the inputs")
    if not len(bits) or len(bits) % WIDTH:
        raise ValueError(f"bit count {len(bits)} is not a whole number of {WIDTH}-bit words")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    streams = [[] for _ in range(WIDTH)]
    for index, bit in enumerate(bits):
        streams[order[index % WIDTH]].append(int(bit))
    return streams


def _check_streams(streams):
    if len(streams) != WIDTH or len({len(stream) for stream in streams}) != 1 or not len(streams[0]):
        raise ValueError("need eight non-empty streams of equal length")
    if any(bit not in (0, 1) for stream in streams for bit in stream):
        raise ValueError("streams must hold bits 0 or 1")


def merge(streams, order=BIT_ORDER):
    """Serial bits from the input streams, the inverse of split."""
    if sorted(order) != list(range(WIDTH)):
        raise ValueError("bit order must be a permutation of the inputs")
    _check_streams(streams)
    words = {len(stream) for stream in streams}
    return [int(streams[order[index % WIDTH]][index // WIDTH]) for index in range(WIDTH * words.pop())]


def data_sources(streams, ck4_rise_s, vdd, prefix="d"):
    """PWL sources for the lane inputs; word n is applied DATA_DELAY_S after ck4 rising edge n."""
    _check_streams(streams)
    start = ck4_rise_s + DATA_DELAY_S - WORD_S
    return "".join(stimulus.pwl_source(f"{prefix}{index}", f"{prefix}{index}", [stream[0]] + list(stream),
                                       WORD_S, start, DATA_EDGE_S, vdd, 0.0, DATA_SOURCE_OHM)
                   for index, stream in enumerate(streams))


def bit_phase(time, values, threshold, unit_s=UNIT_S):
    """Phase (s, within one unit) of the bit boundaries, from the mean of the crossing phases."""
    edges = np.concatenate([measure.crossings(time, values, threshold, 1),
                            measure.crossings(time, values, threshold, -1)])
    if edges.size < 8:
        raise measure.MeasurementError("too few transitions to find the bit boundaries")
    angle = 2 * np.pi * (edges % unit_s) / unit_s
    mean = np.angle(np.exp(1j * angle).mean())
    return (mean % (2 * np.pi)) / (2 * np.pi) * unit_s


def recover(time, values, sent, first_s, last_s, unit_s=UNIT_S):
    """Bits at the bit centres between first_s and last_s, aligned on the sent sequence.

    Returns a dict with errors, bits, latency (bits), eye height at the centres (V), the
    boundary time of the first compared bit and the aligned sent bits.
    """
    sent = np.asarray(sent, dtype=int)
    settled = time >= first_s
    high, low = np.percentile(values[settled], 95), np.percentile(values[settled], 5)
    if high - low <= 0:
        raise measure.MeasurementError("pad does not switch")
    threshold = (high + low) / 2
    phase = bit_phase(time[settled], values[settled], threshold, unit_s)
    first = first_s + ((phase - first_s) % unit_s)
    count = int((last_s - first) / unit_s) - 1
    if count < 1:
        raise measure.MeasurementError("no whole bit between first_s and last_s")
    centres = first + (np.arange(count) + 0.5) * unit_s
    levels = measure.sample(time, values, centres)
    received = (levels > threshold).astype(int)
    best = None
    for shift in range(0, sent.size - count + 1):
        expected = sent[shift:shift + count]
        errors = int(np.count_nonzero(expected != received))
        if best is None or errors < best[0]:
            best = (errors, shift)
    if best is None:
        raise measure.MeasurementError("more bits received than sent")
    errors, shift = best
    expected = sent[shift:shift + count]
    ones = levels[expected == 1]
    zeros = levels[expected == 0]
    if ones.size == 0 or zeros.size == 0:
        raise measure.MeasurementError("compared bits hold a single value")
    return {"errors": errors, "bits": count, "latency": shift, "first": first,
            "centre_height": float(ones.min() - zeros.max()), "threshold": threshold,
            "expected": expected}


# Latch inputs and the clock edge that closes each, for the timing margins
LATCHES = (
    ("last_d0", "f0", "ck", 1), ("last_d1", "f1", "ck", 1),
    ("mux42_rise", "e0", "ck2", 1), ("mux42_rise", "e2", "ck2", 1),
    ("mux42_fall", "e1", "ck2", -1), ("mux42_fall", "e3", "ck2", -1),
    ("mux84_rise", "d4", "ck4", 1), ("mux84_fall", "d0", "ck4", -1),
)
TIMING_NODES = ("ck", "ck2", "ck4", "f0", "f1", "e0", "e1", "e2", "e3", "d0", "d4")


def margins(time, data, clock, threshold, direction, first_s):
    """Shortest time from a data crossing to the next closing clock edge (setup) and from that edge to the following crossing (hold)."""
    edges = measure.crossings(time, clock, threshold, direction)
    changes = np.sort(np.concatenate([measure.crossings(time, data, threshold, 1),
                                      measure.crossings(time, data, threshold, -1)]))
    changes = changes[changes >= first_s]
    setup = hold = np.inf
    for edge in edges[edges >= first_s]:
        before = changes[changes < edge]
        after = changes[changes >= edge]
        if before.size and after.size:
            setup = min(setup, edge - before[-1])
            hold = min(hold, after[0] - edge)
    if not (np.isfinite(setup) and np.isfinite(hold)):
        raise measure.MeasurementError("no data transitions on both sides of a clock edge")
    return setup, hold


def ck4_phase(corner, tag):
    """First rising edge of ck4 after reset, from a short run of tx_clocks under its full load."""
    run = kit.Run(kit.run_folder(tag), kit.header(corner), kit.cell_netlist())
    values = run.simulate("benches/tx_clkbuf.sp", {"trelease": RELEASE_S, "tstop": 12e-9})
    return values["ck4_rise_ns"] * 1e-9, values


def analyse(folder, values, bits, ck4_rise_s, words, vdd):
    """Figures of a tx_lane run from its waveform files."""
    # Compare from the third word to the end of the last, which leaves the pad within 3 ns
    first_s = ck4_rise_s + 3 * WORD_S
    last_s = ck4_rise_s + DATA_DELAY_S + (words - 1) * WORD_S + 3e-9
    time, waves = measure.read_wrdata(Path(folder) / "tx_lane_pads.txt", ["pad", "far"])
    figures = dict(values)
    for node in ("pad", "far"):
        result = recover(time, waves[node], bits, first_s, last_s)
        first = result["first"]
        height, width, _ = measure.eye(time, waves[node], result["expected"], UNIT_S, first, result["threshold"])
        prefix = "tx" if node == "pad" else "far"
        figures[f"{prefix}_errors"] = result["errors"]
        figures[f"{prefix}_bits"] = result["bits"]
        figures[f"{prefix}_latency_bits"] = result["latency"]
        figures[f"{prefix}_eye_height_mv"] = height * 1e3
        figures[f"{prefix}_centre_height_mv"] = result["centre_height"] * 1e3
        figures[f"{prefix}_eye_width_ui"] = width
    time, waves = measure.read_wrdata(Path(folder) / "tx_lane_timing.txt", TIMING_NODES)
    for name, node, clock_node, direction in LATCHES:
        setup, hold = margins(time, waves[node], waves[clock_node], vdd / 2, direction, first_s)
        for key, value in ((f"{name}_setup_ps", setup), (f"{name}_hold_ps", hold)):
            figures[key] = min(figures.get(key, np.inf), value * 1e12)
    return figures


def lane(corner="tt", words=20, tag=None):
    """PRBS7 through tx_clocks and lane_tx into the far-end termination; returns the figures."""
    tag = tag or f"tx_lane-{corner}"
    ck4_rise_s, _ = ck4_phase(corner, f"{tag}-phase")
    vdd = kit.corner(corner)["vdd"]
    bits = stimulus.prbs7(WIDTH * words)
    streams = split(bits)
    stop_s = ck4_rise_s + DATA_DELAY_S + (words + 1) * WORD_S
    run = kit.Run(kit.run_folder(tag), kit.header(corner), kit.cell_netlist())
    wall = clock.time()
    values = run.simulate("benches/tx_lane.sp", {"trelease": RELEASE_S, "tstop": stop_s},
                          extra=data_sources(streams, ck4_rise_s, vdd))
    seconds = clock.time() - wall

    # The data timing holds only if the lane run reproduces the phase of the short run
    moved = values["ck4_rise_ns"] * 1e-9 - ck4_rise_s
    if abs(moved) > PHASE_TOLERANCE_S:
        raise measure.MeasurementError(f"ck4 moved {moved * 1e12:.1f} ps from the short run")
    figures = analyse(run.folder, values, bits, ck4_rise_s, words, vdd)
    figures["ck4_phase_error_ps"] = moved * 1e12
    figures["sim_seconds"] = seconds
    return figures, run.folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="transmit lane bench: PRBS7 through lane_tx")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--words", type=int, default=20)
    parser.add_argument("--tag")
    arguments = parser.parse_args(argv)
    figures, folder = lane(arguments.corner, arguments.words, arguments.tag)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    print(f"folder: {folder}")


if __name__ == "__main__":
    main()
