"""Command benches of the lane: blocks and the whole transistor lane, one corner a run."""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from electrolane import aperture, channel, eye, kit, measure, modelparams, rxbench, training, txbench
from electrolane.stimulus import prbs7, pwl_source

UNIT_S = 500e-12
CLOCK_S = 1e-9
TAPS = 128
CODES = 128
LADDERS = ("xline.", "xclock_line.", "xladder.")  # nodes that KLU can't hold a nodeset on


class Context:
    """Header, cell netlist and folder of this corner, from signoff or from the command line."""

    def __init__(self, corner=None, seed=None):
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if header and netlist:
            self.corner = os.environ.get("SIGNOFF_CORNER", "")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.header = Path(header).read_text()
            self.netlist = Path(netlist).read_text()
            self.folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        else:
            self.corner = corner or "tt"
            self.vdd = float(kit.corner(self.corner)["vdd"])
            self.header = kit.header(self.corner, seed)
            self.netlist = kit.cell_netlist()
            self.folder = kit.ROOT / "build" / "lanebench" / (self.corner + (f"_seed{seed}" if seed else ""))
        self.folder.mkdir(parents=True, exist_ok=True)
        self.figures = {}

    def run(self, tag):
        run = kit.Run(self.folder / tag, self.header, self.netlist)
        channel.write(run.folder)
        return run

    def report(self, name, value):
        self.figures[name] = value
        print(f"{name} = {value:.6g}", flush=True)


def bits_of(code, width=7):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} outside {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


def code_params(prefix, code, vdd):
    return {f"bit_{prefix}{bit}": vdd * value for bit, value in enumerate(bits_of(code))}


# BLOCK BENCHES

WORKERS = 4
WARMUP_BITS = 16  # reset, divider start and Vref settling before any bit counts
LATENCY_S = 14e-9  # after the warm-up, so outputs are compared from 22 ns after the first word
CHUNK = 32


def _deskew_runs(context, spans, niceness=0):
    """Deskew delays and CK to CKB spacing errors (ps) over (coarse, first, count) spans."""
    def one(span):
        coarse, first, count = span
        run = context.run(f"deskew_c{coarse}_{first}_{count}")
        return coarse, run.simulate("benches/deskew.sp", {"first": first, "count": count, "coarse": coarse},
                                    niceness=niceness)

    delays, spacing = {}, {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for coarse, values in pool.map(one, spans):
            for key, value in values.items():
                if key.startswith("delay_") and key[6:].isdigit():
                    delays[coarse, int(key[6:])] = value
                elif key.startswith("spacing_error_ps_") and key[17:].isdigit():
                    spacing[coarse, int(key[17:])] = value
    wanted = {(coarse, code) for coarse, first, count in spans for code in range(first, first + count)}
    missing = sorted(wanted - set(delays))
    if missing or wanted - set(spacing):
        raise kit.SimulationError(f"deskew bench printed no delay or spacing for {(missing or sorted(wanted - set(spacing)))[:4]}")
    return delays, spacing


def deskew_table(context):
    """Delay of every fine code at both coarse settings, relative to coarse 0 code 0, and the rows.

    Step and range read adjacent fine codes at each coarse setting, the worst of the two.
    """
    # The full sweep yields the processor to the lane runs, which are the longest benches
    spans = [(coarse, first, CHUNK) for coarse in (0, 1) for first in range(0, CODES, CHUNK)]
    delays, spacing = _deskew_runs(context, spans, niceness=10)
    table = np.array([[delays[coarse, code] for code in range(CODES)] for coarse in (0, 1)])
    steps = np.diff(table, axis=1)
    errors = np.array([[spacing[coarse, code] for code in range(CODES)] for coarse in (0, 1)])
    context.report("deskew_step_ps", float(steps.max()))
    context.report("deskew_range_ps", float((table[:, -1] - table[:, 0]).min()))
    context.report("deskew_min_step_ps", float(steps.min()))
    context.report("deskew_coarse_ps", float(table[1, 0] - table[0, 0]))
    context.report("deskew_spacing_error_ps", float(errors[np.unravel_index(np.abs(errors).argmax(), errors.shape)]))
    return (table - table[0, 0]).ravel()


def deskew_ends(context):
    """Delay of the end codes at both coarse settings, filled in linearly between them.

    The sampler bench reads the deskew only through the sampling phase that training puts at
    the eye centre, so it takes four codes instead of the whole sweep.
    """
    spans = [(coarse, code, 1) for coarse in (0, 1) for code in (0, CODES - 1)]
    delays, _ = _deskew_runs(context, spans)
    table = np.array([np.interp(np.arange(CODES), [0, CODES - 1], [delays[coarse, 0], delays[coarse, CODES - 1]])
                      for coarse in (0, 1)])
    return (table - table[0, 0]).ravel()


def deskew_supply(context, coarse, code):
    """Delay change of one code between 1.14 and 1.26 V at this corner's process and temperature."""
    run = context.run(f"deskew_drift_c{coarse}_{code}")
    values = run.simulate("benches/deskew.sp", {"first": code, "count": 1, "coarse": coarse, "drift": 1})
    if "deskew_supply_ps" not in values:
        raise kit.SimulationError("deskew drift run printed no deskew_supply_ps")
    return values["deskew_supply_ps"]


def ladder_taps(context):
    values = context.run("vref_ladder").simulate("benches/vref_ladder.sp")
    taps = np.array([values[f"tap_{index}"] for index in range(TAPS)])
    if np.any(np.diff(taps) <= 0):
        raise kit.SimulationError("ladder taps are not rising")
    return taps


def sampler_offsets(context, data_mid):
    values = context.run("sampler_offset").simulate("benches/sampler_offset.sp", {"pad_mid": data_mid})
    for key in ("offset0_mv", "offset1_mv"):
        if key not in values:
            raise kit.SimulationError(f"offset bench printed no {key}")
    return values["offset0_mv"] * 1e-3, values["offset1_mv"] * 1e-3


def nearest_code(taps, level):
    code = int(np.argmin(np.abs(taps - level)))
    if code in (0, TAPS - 1):
        raise kit.SimulationError(f"threshold {level * 1e3:.1f} mV lies at the end of the ladder")
    return code


def pad_levels(context):
    """Settled high and low levels at the data and clock pads, driver through channel into the termination."""
    values = context.run("pad_levels").simulate("benches/pad_levels.sp")
    for key in ("data_high_v", "data_low_v", "clock_high_v", "clock_low_v"):
        if key not in values:
            raise kit.SimulationError(f"pad level bench printed no {key}")
    return values


def clock_path(context, clock_code, data_mid):
    """Sampler clocks against the data edges at the pad, deskew at coarse 0 code 0."""
    params = code_params("vclk", clock_code, context.vdd)
    params["vmid"] = data_mid
    values = context.run("clock_path").simulate_from_op("benches/clock_path.sp", params, skip=LADDERS)
    for key in ("tedge", "tsample", "tnext", "tsample1"):
        if key not in values:
            raise kit.SimulationError(f"clock path bench printed no {key}")
    return {"sample_after_edge_ps": (values["tsample"] - values["tedge"]) * 1e12,
            "sample1_after_edge_ps": (values["tsample1"] - values["tedge"]) * 1e12,
            "clock_period_ps": (values["tnext"] - values["tsample"]) * 1e12}


def choose_deskew(table, sample_after_edge_ps):
    """Code that puts both samplers' clocks nearest the centre of their bits.

    CK and CKB each land half a UI after a data edge when the delay from a data edge at
    the pad to the sampler's clock is a quarter of the clock period modulo half of it.
    """
    unit = UNIT_S * 1e12
    phase = (sample_after_edge_ps + np.asarray(table) - unit / 2) % unit
    error = np.minimum(phase, unit - phase)
    code = int(np.argmin(error))
    return code, float(error[code])


def model_figures(context, table, whole=True):
    """Block benches for the lane model at this corner; returns the figures and the pad levels."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        taps = pool.submit(ladder_taps, context)
        levels = pool.submit(pad_levels, context)
        taps, levels = taps.result(), levels.result()
    data_mid = (levels["data_high_v"] + levels["data_low_v"]) / 2
    clock_mid = (levels["clock_high_v"] + levels["clock_low_v"]) / 2
    clock_code = nearest_code(taps, clock_mid)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        offsets = pool.submit(sampler_offsets, context, data_mid)
        window = pool.submit(aperture.run, context.run("sampler_aperture"), data_mid)
        timing = pool.submit(clock_path, context, clock_code, data_mid)
        offsets, window, timing = offsets.result(), window.result(), timing.result()

    # The sampler decides inside its aperture, later than the reset edge that the clock bench times
    decision_ps = (window["th_ps"] - window["ts_ps"]) / 2
    clock_delay = timing["sample_after_edge_ps"] + decision_ps
    spacing = (timing["sample1_after_edge_ps"] - timing["sample_after_edge_ps"]) % (2 * UNIT_S * 1e12)
    own_code, _ = choose_deskew(table[:CODES], clock_delay)
    supply = deskew_supply(context, 0, own_code)
    figures = {
        "corner": context.corner, "pad_high_v": levels["data_high_v"], "pad_low_v": levels["data_low_v"],
        "vref_taps_v": taps, "offset0_mv": offsets[0] * 1e3, "offset1_mv": offsets[1] * 1e3,
        "aperture_ps": window["aperture_ps"], "deskew_ps": table, "clock_delay_ps": clock_delay,
        "ckb_spacing_ps": spacing, "deskew_supply_ps": supply,
    }
    context.report("pad_mid_mv", data_mid * 1e3)
    context.report("sampler_offset0_mv", offsets[0] * 1e3)
    context.report("sampler_offset1_mv", offsets[1] * 1e3)
    context.report("aperture_ps", window["aperture_ps"])
    context.report("clock_delay_ps", clock_delay)
    context.report("ckb_spacing_ps", spacing)
    context.report("deskew_supply_ps", supply)
    return figures, levels, clock_code


def blocks(context):
    """Block benches, the lane model at this corner, its phase margin and the logic's training."""
    table = deskew_table(context)
    figures, levels, clock_code = model_figures(context, table)
    params_path = context.folder / "model_params.txt"
    params = modelparams.write(params_path, figures)

    margin = eye.phase_margin(params)
    (context.folder / "phase_margin.txt").write_text(margin.text() + "\n")
    context.report("phase_margin_deg", margin.margin_deg)

    results, lanes, clock = training.train(params_path, context.folder / "training")
    context.report("lanes_trained", results["lanes_trained"])
    context.report("lane_skew_ui", results["lane_skew_ui"])
    context.report("training_failures", results["failures"])
    lane = lanes[0]
    if not lane["trained"]:
        raise kit.SimulationError("the lane with no package skew did not train on the model")
    codes = {"coarse": lane["coarse"], "deskew": lane["fine"], "sampler0": lane["vref0"],
             "sampler1": lane["vref1"], "clock": clock}
    for name, value in codes.items():
        context.report(f"trained_{name}", value)
    context.report("clock_vref_bench_code", clock_code)
    return codes, levels, params


# SAMPLER THRESHOLD

# The Vref search depends on the timing only through the eye centre that training finds, so the
# sampler bench's model takes nominal timing in place of the deskew, clock and aperture benches.
NOMINAL_TIMING = {"aperture_ps": 5.0, "clock_delay_ps": 0.0, "ckb_spacing_ps": 500.0, "deskew_supply_ps": 0.0}
NOMINAL_FINE_PS = 6.5
NOMINAL_COARSE_PS = 250.0
COARSE_SPAN_V = 64e-3  # mismatch samples reach 35 mV of offset
COARSE_RAMP_S = 32e-9
FINE_SPAN_V = 12e-3  # wider than the coarse pass's 4 mV a decision and its timing
FINE_RAMP_S = 24e-9
THRESHOLD_SPAN_V = 12e-3  # as wide as the threshold error row
THRESHOLD_RAMP_S = 32e-9


def nominal_deskew():
    fine = NOMINAL_FINE_PS * np.arange(CODES)
    return np.concatenate([fine, fine + NOMINAL_COARSE_PS])


def sampler(context):
    """Threshold of both samplers at the Vref codes that the logic trains on the model.

    Every run uses the same deck, so one mismatch sample draws the same devices throughout:
    pad levels and taps at the operating point, the offsets at the tap nearest the mid level,
    then the thresholds at the tap voltages of the trained codes.
    """
    deck = "benches/sampler_threshold.sp"
    run = context.run("sampler_threshold")
    levels = run.simulate(deck, {"mode": 0}, name="sampler_levels")
    for key in ["data_high_v", "data_low_v"] + [f"tap_{index}" for index in range(TAPS)]:
        if key not in levels:
            raise kit.SimulationError(f"sampler threshold bench printed no {key}")
    taps = np.array([levels[f"tap_{index}"] for index in range(TAPS)])
    mid = (levels["data_high_v"] + levels["data_low_v"]) / 2

    def thresholds(levels, centre, span, ramp, name):
        params = {"mode": 1, "vmid": centre, "span": span, "ramp_time": ramp,
                  "vref0_level": levels[0], "vref1_level": levels[1]}
        values = run.simulate(deck, params, name=name)
        for key in ("threshold0_v", "threshold1_v", "vref0_v", "vref1_v"):
            if key not in values:
                raise kit.SimulationError(f"sampler threshold bench printed no {key}")
        return values

    # Offsets in two passes: a fast ramp over any mismatch, then each Vref moved by its coarse
    # offset so that both thresholds sit in one slow ramp around the tap nearest the mid level
    start = taps[nearest_code(taps, mid)]
    coarse = thresholds((start, start), start, COARSE_SPAN_V, COARSE_RAMP_S, "sampler_offsets_coarse")
    moved = [start - (coarse[f"threshold{index}_v"] - coarse[f"vref{index}_v"]) for index in (0, 1)]
    fine = thresholds(moved, start, FINE_SPAN_V, FINE_RAMP_S, "sampler_offsets")
    offsets = [fine[f"threshold{index}_v"] - fine[f"vref{index}_v"] for index in (0, 1)]

    figures = dict(NOMINAL_TIMING, corner=context.corner, pad_high_v=levels["data_high_v"],
                   pad_low_v=levels["data_low_v"], vref_taps_v=taps, offset0_mv=offsets[0] * 1e3,
                   offset1_mv=offsets[1] * 1e3, deskew_ps=nominal_deskew())
    params_path = context.folder / "sampler_model_params.txt"
    modelparams.write(params_path, figures)
    _, lanes, _ = training.train(params_path, context.folder / "sampler_training")
    lane = lanes[0]
    if not lane["trained"]:
        raise kit.SimulationError("the lane with no package skew did not train on the model")

    second = thresholds((taps[lane["vref0"]], taps[lane["vref1"]]), mid, THRESHOLD_SPAN_V, THRESHOLD_RAMP_S,
                        "sampler_trained")
    errors = [second[f"threshold{index}_v"] - mid for index in (0, 1)]
    context.report("pad_mid_mv", mid * 1e3)
    context.report("offset0_mv", offsets[0] * 1e3)
    context.report("offset1_mv", offsets[1] * 1e3)
    context.report("vref_code_sampler0", lane["vref0"])
    context.report("vref_code_sampler1", lane["vref1"])
    context.report("threshold0_error_mv", errors[0] * 1e3)
    context.report("threshold1_error_mv", errors[1] * 1e3)
    context.report("threshold_error_mv", max(abs(error) for error in errors) * 1e3)


# TRANSISTOR LANE

def ck4_rise(context):
    """First rising edge of the TX ck4 after reset, from tx_clocks alone under its full load."""
    values = context.run("tx_phase").simulate("benches/tx_clkbuf.sp",
                                              {"trelease": txbench.RELEASE_S, "tstop": 12e-9})
    if "ck4_rise_ns" not in values:
        raise kit.SimulationError("TX clock bench printed no ck4_rise_ns")
    return values["ck4_rise_ns"] * 1e-9


# The 4:2 outputs that the last stage takes at a ck rising edge change half a clock before
# it. Serial bits 0 and 1 are taken at the ck rising edge this long after the ck4 rising edge
# that first applies the words, from a tx_lane run at tt (f0 and f1 against ck).
FIRST_PAIR_S = 3.405e-9
AGGRESSOR_EDGE_S = 80e-12
AGGRESSOR_SOURCE_OHM = 200.0


def aggressor_sources(serial, ck4_rise_s, vdd, prefix):
    """1 Gb/s f0 and f1 sources of a neighbour's last stage, sending the inverted serial bits."""
    if len(serial) < 2 or len(serial) % 2:
        raise ValueError("the neighbour needs an even, non-zero count of serial bits")
    inverted = [1 - int(bit) for bit in serial]
    start = ck4_rise_s + FIRST_PAIR_S - CLOCK_S / 2
    return "".join(pwl_source(f"{prefix}{index}", f"{prefix}{index}", inverted[index::2], CLOCK_S, start,
                              AGGRESSOR_EDGE_S, vdd, 0.0, AGGRESSOR_SOURCE_OHM)
                   for index in range(2))


def lane_stimulus(context, serial, ck4_rise_s):
    """Eight 250 Mb/s streams of the victim and the odd-mode last-stage inputs of both neighbours."""
    return (txbench.data_sources(txbench.split(serial), ck4_rise_s, context.vdd, "d")
            + aggressor_sources(serial, ck4_rise_s, context.vdd, "a")
            + aggressor_sources(serial, ck4_rise_s, context.vdd, "b"))


def lane(context, bits):
    codes, levels, model = blocks(context)
    ck4_rise_s = ck4_rise(context)
    first_word_s = ck4_rise_s + txbench.DATA_DELAY_S
    compare_from_s = first_word_s + WARMUP_BITS * UNIT_S + LATENCY_S
    stop_s = compare_from_s + (bits / 8 + 1.5) * 4 * CLOCK_S
    words = int((stop_s - first_word_s) / (8 * UNIT_S)) + 2
    serial = prbs7(8 * words)

    params = {"tstop": stop_s, "trelease": txbench.RELEASE_S}
    params.update(code_params("sela", codes["sampler0"], context.vdd))
    params.update(code_params("selb", codes["sampler1"], context.vdd))
    params.update(code_params("vclk", codes["clock"], context.vdd))
    params.update(code_params("code", codes["deskew"], context.vdd))
    params["bit_coarse"] = context.vdd * codes["coarse"]
    run = context.run("lane")
    before = os.times()
    wall = time.time()
    run.simulate_from_op("benches/lane.sp", params, extra=lane_stimulus(context, serial, ck4_rise_s),
                         skip=LADDERS, timeout=6 * 3600)
    after = os.times()
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)

    names = [f"q{index}" for index in range(8)] + ["ck4", "pad", "ilane", "ishared", "reset0", "reset1"]
    sampled, columns = measure.read_wrdata(run.folder / "lane.txt", names)
    vdd = context.vdd
    edges = measure.crossings(sampled, columns["ck4"], vdd / 2, -1)
    edges = edges[edges > compare_from_s]
    edges = edges[edges < sampled[-1] - 1e-9]
    streams = []
    for index in range(8):
        levels_at = measure.sample(sampled, columns[f"q{index}"], edges)
        streams.append(measure.decide(levels_at, 0.3 * vdd, 0.7 * vdd))
    errors, compared, phase = measure.align_words(streams, prbs7(127), rxbench.RX_BIT_ORDER)
    if compared < bits:
        raise kit.SimulationError(f"only {compared} bits compared, {bits} asked")
    pairs = len(measure.sampler_coverage([(phase, compared)]))

    # Pad eye over the compared span
    pad_start = first_word_s + WARMUP_BITS * UNIT_S
    delay = measure.bit_delay(sampled, columns["pad"], serial, UNIT_S, first_word_s, 12e-9)
    eye_bits = serial[WARMUP_BITS:WARMUP_BITS + bits]
    threshold = (levels["data_high_v"] + levels["data_low_v"]) / 2
    height, width, _ = measure.eye(sampled, columns["pad"], eye_bits, UNIT_S, pad_start + delay, threshold)
    np.savetxt(run.folder / "eye_timing.txt", [pad_start + delay, pad_start + delay + bits * UNIT_S, threshold])

    # Energy over the same span, shared blocks split over 16 lanes
    span = (sampled >= pad_start) & (sampled <= pad_start + bits * UNIT_S)
    lane_energy = measure.energy_per_bit(sampled[span], columns["ilane"][span], vdd, bits)
    shared_energy = measure.energy_per_bit(sampled[span], columns["ishared"][span], vdd, bits)

    # Sampling edges against the data edges at the pad
    compared_span = (pad_start + delay, pad_start + delay + bits * UNIT_S)
    for index in range(2):
        instants = measure.crossings(sampled, columns[f"reset{index}"], vdd / 2, -1)
        instants = instants[(instants > compared_span[0]) & (instants < compared_span[1])]
        mean, earliest, latest = measure.sampling_position(sampled, columns["pad"], threshold, instants, UNIT_S)
        context.report(f"sampler{index}_after_edge_ps", mean * 1e12)
        context.report(f"sampler{index}_after_edge_min_ps", earliest * 1e12)
        context.report(f"sampler{index}_after_edge_max_ps", latest * 1e12)

    # Deterministic model eye on the same bits, against the pad eye
    model_height, model_width = eye.deterministic_eye(model, serial, first=WARMUP_BITS, count=bits,
                                                      threshold_v=threshold)
    context.report("model_eye_height_mv", model_height * 1e3)
    context.report("model_eye_width_ui", model_width)
    context.report("model_eye_height_error_pct", eye.eye_error_pct(model_height, height))
    context.report("model_eye_width_error_pct", eye.eye_error_pct(model_width, width))

    context.report("prbs_errors", errors)
    context.report("prbs_bits", compared)
    context.report("prbs_sampler_pairs", pairs)
    context.report("pad_eye_height_mv", height * 1e3)
    context.report("pad_eye_width_ui", width)
    context.report("energy_pj_per_bit", (lane_energy + shared_energy / 16) * 1e12)
    context.report("cpu_s_per_bit", cpu / (len(serial)))
    context.report("lane_wall_s", time.time() - wall)
    return run


def main(argv=None):
    parser = argparse.ArgumentParser(description="lane command benches")
    parser.add_argument("bench", choices=["blocks", "lane", "sampler"])
    parser.add_argument("--seed", type=int, help="mismatch sample when run by hand")
    parser.add_argument("--corner", help="corner when run by hand (signoff sets its own)")
    parser.add_argument("--bits", type=int, default=256)
    arguments = parser.parse_args(argv)
    try:
        context = Context(arguments.corner, arguments.seed)
        if arguments.bench == "blocks":
            blocks(context)
        elif arguments.bench == "sampler":
            sampler(context)
        else:
            lane(context, arguments.bits)
    except (kit.SimulationError, measure.MeasurementError, training.TrainingError, KeyError, ValueError) as error:
        print(f"lanebench {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
