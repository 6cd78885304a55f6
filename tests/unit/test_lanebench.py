import re
import threading

import numpy as np
import pytest

from electrolane import kit, lanebench, measure
from electrolane.stimulus import prbs7


class FakeRun:
    def __init__(self, context, tag):
        self.context = context
        self.tag = tag

    def simulate_from_op(self, deck, params, **options):
        with self.context.lock:
            self.context.calls.append((self.tag, deck, dict(params)))
        return self.context.answer(params)


class FakeContext:
    """Clock path runs whose sampling edges lie delay0 and delay1 ps after a clock pad edge, each
    a function of the RX supply. The clock pad's edge lies pad ps after a data edge at 20 ns, and
    the periodic measures read each sampling edge modulo the 1 ns clock period."""

    def __init__(self, delay0, delay1, pad=lambda supply: 300.0, missing=()):
        self.vdd = 1.2
        self.delay0, self.delay1, self.pad, self.missing = delay0, delay1, pad, missing
        self.calls = []
        self.lock = threading.Lock()

    def run(self, tag):
        return FakeRun(self, tag)

    def answer(self, params):
        supply = params["rx_vdd"]
        pad = self.pad(supply)
        wrapped = [(pad + delay(supply)) % 1000.0 for delay in (self.delay0, self.delay1)]
        values = {"tedge": 20e-9, "tsample": 20e-9 + wrapped[0] * 1e-12, "tnext": 21e-9 + wrapped[0] * 1e-12,
                  "tsample1": 20e-9 + wrapped[1] * 1e-12, "follow_ps_0": self.delay0(supply),
                  "follow_ps_1": self.delay1(supply), "clock_pad_after_edge_ps": pad % 1000.0}
        return {key: value for key, value in values.items() if key not in self.missing}


def linear(at_nominal, ps_per_mv):
    return lambda supply: at_nominal - ps_per_mv * (supply - 1.2) * 1e3


# KNOWN SENSITIVITY

def test_supply_drift_is_the_low_supply_delay_less_the_high_one():
    context = FakeContext(linear(900.0, 2.5), linear(1400.0, 2.0))
    assert lanebench.clock_supply(context, 62, 0.28, 112) == pytest.approx(300.0)


def test_the_more_sensitive_sampler_is_taken_in_either_order_with_its_sign():
    for first, second in ((2.5, 1.0), (1.0, 2.5)):
        context = FakeContext(linear(900.0, first), linear(1400.0, second))
        assert lanebench.clock_supply(context, 62, 0.28, 112) == pytest.approx(300.0)
    faster_when_low = FakeContext(linear(900.0, -1.0), linear(1400.0, 0.5))
    assert lanebench.clock_supply(faster_when_low, 62, 0.28, 112) == pytest.approx(-120.0)


def test_a_move_of_about_half_a_period_is_read_whole():
    # 4.2 ps/mV moves the edge 504 ps, which the periodic measures read as -496 ps
    context = FakeContext(linear(900.0, 4.2), linear(1400.0, 4.0))
    assert lanebench.clock_supply(context, 62, 0.28, 112) == pytest.approx(504.0)


def test_the_clock_pad_term_is_folded_into_half_a_period():
    low = {"follow_ps": (1400.0, 1900.0), "clock_pad_after_edge_ps": 999.0}
    high = {"follow_ps": (1000.0, 1500.0), "clock_pad_after_edge_ps": 1.0}
    assert lanebench.supply_drift(low, high) == pytest.approx(398.0)
    assert lanebench.supply_drift(high, low) == pytest.approx(-398.0)


def test_runs_put_the_rx_die_and_its_register_bits_at_each_supply():
    context = FakeContext(linear(900.0, 2.5), linear(1400.0, 2.0))
    lanebench.clock_supply(context, 62, 0.28, 112)
    assert sorted(params["rx_vdd"] for _, _, params in context.calls) == [1.14, 1.26]
    for tag, deck, params in context.calls:
        supply = params["rx_vdd"]
        assert deck == "benches/clock_path.sp" and tag == f"clock_supply_{supply:.2f}v"
        assert params["vmid"] == 0.28
        # 112 is 0b1110000 and 62 is 0b0111110, bit 0 first
        assert [params[f"bit_code{bit}"] for bit in range(7)] == [0, 0, 0, 0, supply, supply, supply]
        assert [params[f"bit_vclk{bit}"] for bit in range(7)] == [0, supply, supply, supply, supply, supply, 0]


def test_nominal_clock_path_keeps_the_corner_supply_and_code_zero():
    context = FakeContext(linear(900.0, 2.5), linear(1400.0, 2.0))
    timing = lanebench.clock_path(context, 62, 0.28)
    _, _, params = context.calls[0]
    assert params["rx_vdd"] == 1.2 and all(params[f"bit_code{bit}"] == 0 for bit in range(7))
    assert timing["sample_after_edge_ps"] == pytest.approx(200.0)
    assert timing["follow_ps"] == pytest.approx((900.0, 1400.0))
    assert timing["clock_period_ps"] == pytest.approx(1000.0)


# MISSING OUTPUT

def test_a_run_without_its_sampling_edge_or_followed_delay_fails():
    for key in ("tsample1", "follow_ps_0", "clock_pad_after_edge_ps"):
        context = FakeContext(linear(900.0, 2.5), linear(1400.0, 2.0), missing=(key,))
        with pytest.raises(kit.SimulationError, match=key):
            lanebench.clock_supply(context, 62, 0.28, 112)


# SAMPLING EDGE AFTER THE DATA EDGE

def test_after_edge_keeps_a_delay_inside_the_period():
    assert lanebench.after_edge_ps(20.866e-9, 20e-9) == pytest.approx(866.0)


def test_after_edge_folds_a_sampling_edge_before_the_data_edge():
    # The first sampling edge 134 ps before the first data edge lies 866 ps after the one before
    assert lanebench.after_edge_ps(19.866e-9, 20e-9) == pytest.approx(866.0)


def test_after_edge_folds_a_sampling_edge_a_period_late():
    assert lanebench.after_edge_ps(21.9e-9, 20e-9) == pytest.approx(900.0)


def test_after_edge_is_not_symmetric_in_its_edges():
    assert lanebench.after_edge_ps(20e-9, 20.3e-9) == pytest.approx(700.0)
    assert lanebench.after_edge_ps(20.3e-9, 20e-9) == pytest.approx(300.0)


# SPARE RECEIVER ENERGY
def _receiver(clocked_w, toggle_j, lag, words=40, vdd=1.2):
    """Supply current of a receiver drawing clocked_w steadily and toggle_j for every bit change
    of a word, spread over the word window lag windows before the edge that reads the word."""
    word_s = 8 * lanebench.UNIT_S
    edges = 10e-9 + word_s * np.arange(words)
    sent = np.array(prbs7(8 * words))
    toggles = measure.word_toggles(sent)
    time = np.linspace(edges[0] - word_s, edges[-1] + word_s, 40 * (words + 2) + 1)
    current = np.full_like(time, clocked_w / vdd)
    for word, count in enumerate(toggles, 1):
        start = edges[word] - (lag + 1) * word_s
        inside = (time >= start) & (time < start + word_s)
        current[inside] += count * toggle_j / word_s / vdd
    return time, current, vdd, edges, sent


@pytest.mark.parametrize("lag", [-1, 0, 2])
def test_spare_receiver_energy_is_the_clocked_part(lag):
    time, current, vdd, edges, sent = _receiver(2e-3, 0.2e-12, lag)
    spare, error, own = lanebench.spare_receiver_energy(time, current, vdd, edges, sent)
    assert error < 1e-3 * spare
    assert spare == pytest.approx(2e-3 * lanebench.UNIT_S, rel=0.02)
    assert own == pytest.approx(2e-3 * lanebench.UNIT_S + 0.2e-12 * 4.0 / 8, rel=0.02)
    assert own > spare * 1.05


def test_spare_receiver_energy_rejects_a_wrong_stream():
    time, current, vdd, edges, sent = _receiver(2e-3, 0.2e-12, 0)
    with pytest.raises(measure.MeasurementError):
        lanebench.spare_receiver_energy(time, current, vdd, edges, sent[:-8])
    with pytest.raises(measure.MeasurementError):
        lanebench.spare_receiver_energy(time, current, vdd, edges, np.zeros_like(sent))
    with pytest.raises(measure.MeasurementError):
        lanebench.spare_receiver_energy(time, -current, vdd, edges, sent)


# CLOCK PATH WINDOW

def test_every_clock_path_measure_starts_at_the_settling_time():
    text = (kit.ROOT / "benches" / "clock_path.sp").read_text()
    # The followed stages each start from the stage before
    delays = [delay for delay in re.findall(r"\btd=(\S+)", text) if delay != "$&from"]
    assert delays == ["{settle}"] * 4 + ["$&settle"] * 2
    assert ".tran 5p {settle+window} 0 10p" in text


# COARSE-1 DESKEW ROW

def test_coarse_row_follows_coarse_zero_and_the_offsets():
    fine = 7.0 * np.arange(128)
    offsets = {0: 340.0, 1: 340.0, 63: 341.0, 64: 341.0, 126: 340.0, 127: 340.0}
    row, spread = lanebench.coarse_table(fine, offsets)
    assert spread == pytest.approx(1.0)
    assert row[0] == pytest.approx(340.0)
    assert row[32] == pytest.approx(7.0 * 32 + 340.0 + 31 / 62)
    assert row[95] == pytest.approx(7.0 * 95 + 341.0 - 31 / 62)
    assert row[127] == pytest.approx(7.0 * 127 + 340.0)


@pytest.mark.parametrize("low, high", [(340.0, 342.5), (342.5, 340.0)])
def test_coarse_offsets_spread_past_the_bound_fail(low, high):
    offsets = {0: low, 1: low, 63: low, 64: high, 126: low, 127: low}
    with pytest.raises(kit.SimulationError, match="spread 2.50 ps"):
        lanebench.coarse_table(np.zeros(128), offsets)


def test_coarse_offsets_must_reach_both_ends():
    with pytest.raises(kit.SimulationError, match="not across the fine range"):
        lanebench.coarse_table(np.zeros(128), {0: 340.0, 64: 340.0})


def test_the_sweep_measures_coarse_one_at_its_six_codes():
    coarse_one = [(first, count) for coarse, first, count in lanebench.DESKEW_SPANS if coarse == 1]
    codes = [first + offset for first, count in coarse_one for offset in range(count)]
    assert codes == list(lanebench.COARSE_CODES) == [0, 1, 63, 64, 126, 127]
    fine = [code for coarse, first, count in lanebench.DESKEW_SPANS if coarse == 0 for code in range(first, first + count)]
    assert fine == list(range(128))


class Figures:
    def __init__(self):
        self.figures = {}

    def report(self, name, value):
        self.figures[name] = value


def sweep_results(coarse_shift=340.0, spacing=-2.0):
    results = []
    for coarse, first, count in lanebench.DESKEW_SPANS:
        values = {}
        for code in range(first, first + count):
            values[f"delay_{code}"] = 1000.0 + 7.0 * code + coarse_shift * coarse
            values[f"spacing_error_ps_{code}"] = spacing * (1 + coarse) if code == 64 else 0.5
        results.append((coarse, values))
    return results


def test_deskew_table_reports_the_rows_and_the_coarse_boundary():
    figures = Figures()
    table = lanebench.deskew_table(figures, sweep_results())
    assert len(table) == 256
    assert table[0] == 0.0 and table[128] == pytest.approx(340.0) and table[255] == pytest.approx(340.0 + 7.0 * 127)
    assert figures.figures["deskew_step_ps"] == pytest.approx(7.0)
    assert figures.figures["deskew_range_ps"] == pytest.approx(7.0 * 127)
    assert figures.figures["deskew_coarse_ps"] == pytest.approx(340.0)
    assert figures.figures["deskew_coarse_boundary_ps"] == pytest.approx(340.0 - 7.0 * 127)
    assert figures.figures["deskew_coarse_spread_ps"] == pytest.approx(0.0)
    assert figures.figures["deskew_spacing_error_ps"] == pytest.approx(-4.0)


def test_deskew_table_refuses_a_missing_coarse_code():
    results = sweep_results()
    coarse, values = results[-1]
    del values["delay_127"]
    with pytest.raises(kit.SimulationError, match="no delay or spacing"):
        lanebench.deskew_table(Figures(), results)


def _first_levels(text, name):
    """Levels of a PWL source at time zero and at its last point."""
    points = re.search(rf"^V{name} \S+ 0 PWL\(([^)]*)\)", text, re.M).group(1).split()
    return float(points[1]), float(points[-1])


@pytest.mark.parametrize("invert, expected", [(True, (1.2, 0.0)), (False, (0.0, 1.2))])
def test_aggressor_sources_send_the_bits_inverted_or_not(invert, expected):
    # f0 takes the even serial bits (0, 1 here) and f1 the odd ones (0, 0)
    text = lanebench.aggressor_sources([0, 0, 1, 0], 5e-9, 1.2, "e", invert=invert)
    assert _first_levels(text, "e0") == expected
    assert _first_levels(text, "e1") == (expected[0], expected[0])


def test_aggressor_sources_refuse_an_odd_bit_count():
    with pytest.raises(ValueError):
        lanebench.aggressor_sources([0, 1, 1], 5e-9, 1.2, "e", invert=False)
