import re

import numpy as np
import pytest

from electrolane import measure, txbench
from electrolane.stimulus import prbs7

UNIT = 500e-12
WORD = 4e-9
ORDER = (3, 7, 1, 5, 2, 6, 0, 4)


def nrz(bits, start, edge=100e-12, high=0.5, step=2e-12, jitter=0.0):
    """NRZ whose bit n starts at start + n * UNIT. Its transitions move late and early by jitter in turn."""
    times, values = [0.0], [high * bits[0]]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            middle = start + index * UNIT + (jitter if len(times) % 4 == 1 else -jitter)
            times += [middle - edge / 2, middle + edge / 2]
            values += [high * bits[index - 1], high * bits[index]]
    grid = np.arange(0, start + (len(bits) + 1) * UNIT, step)
    return grid, np.interp(grid, times, values)


def toggles(grid, moves, high=1.2, edge=20e-12):
    """Logic level that starts low and changes state at each of moves, with linear edges."""
    times, values, level = [0.0], [0.0], 0.0
    for move in moves:
        times += [move - edge / 2, move + edge / 2]
        values += [level, high - level]
        level = high - level
    return np.interp(grid, times, values)


def distance(phase, target, unit=UNIT):
    return abs((phase - target + unit / 2) % unit - unit / 2)


def pwl_sources(text):
    """Corner points and series resistance of each PWL source, by node."""
    sources = {}
    for name, body in re.findall(r"^V(\w+) \1_src 0 PWL\(([^)]*)\)$", text, re.M):
        numbers = [float(field) for field in body.split()]
        sources[name] = {"time": np.array(numbers[0::2]), "volts": np.array(numbers[1::2])}
    for name, node, ohms in re.findall(r"^R(\w+) \1_src (\w+) (\S+)$", text, re.M):
        sources[name]["node"] = node
        sources[name]["ohms"] = float(ohms)
    return sources


# SPLIT AND MERGE

def test_split_puts_a_known_bit_on_its_input():
    bits = [0] * 64
    bits[8 * 3 + 5] = 1
    streams = txbench.split(bits, ORDER)
    assert streams[6][3] == 1
    assert sum(map(sum, streams)) == 1
    assert txbench.split(bits)[5] == [0, 0, 0, 1, 0, 0, 0, 0]


def test_split_and_merge_round_trip():
    bits = prbs7(8 * 16)
    for order in (txbench.BIT_ORDER, ORDER):
        streams = txbench.split(bits, order)
        assert len(streams) == 8
        assert {len(stream) for stream in streams} == {16}
        assert txbench.merge(streams, order) == bits


def test_merge_reads_each_input_in_its_order():
    streams = [[0, 0] for _ in range(8)]
    streams[6][1] = 1
    assert txbench.merge(streams, ORDER).index(1) == 8 + 5
    assert txbench.merge(streams).index(1) == 8 + 6


def test_split_rejects_bad_lengths_and_orders():
    with pytest.raises(ValueError):
        txbench.split(prbs7(12))
    with pytest.raises(ValueError):
        txbench.split(prbs7(16), (0, 1, 2, 3, 4, 5, 6, 6))
    with pytest.raises(ValueError):
        txbench.split(prbs7(16), (0, 1, 2, 3, 4, 5, 6))
    with pytest.raises(ValueError):
        txbench.split([0, 1, 2, 0, 1, 0, 1, 0])


def test_merge_rejects_bad_lengths_and_orders():
    streams = txbench.split(prbs7(32))
    with pytest.raises(ValueError):
        txbench.merge(streams[:7])
    with pytest.raises(ValueError):
        txbench.merge(streams[:7] + [streams[7][:3]])
    with pytest.raises(ValueError):
        txbench.merge(streams, (0, 1, 2, 3, 4, 5, 6, 6))
    streams[2][1] = 0.5
    with pytest.raises(ValueError):
        txbench.merge(streams)


# DATA SOURCES

def test_data_sources_apply_word_n_after_ck4_edge_n():
    streams = txbench.split(prbs7(8 * 12))
    ck4_rise = 1.37e-9
    vdd = 1.2
    sources = pwl_sources(txbench.data_sources(streams, ck4_rise, vdd))
    assert sorted(sources) == [f"d{index}" for index in range(8)]
    for index, stream in enumerate(streams):
        source = sources[f"d{index}"]
        assert source["node"] == f"d{index}"
        assert source["ohms"] == 200.0
        assert source["volts"][0] == vdd * stream[0]

        # Held levels mid-word, and the mid-level crossings on the word boundaries
        changes = ck4_rise + txbench.DATA_DELAY_S + np.arange(len(stream)) * WORD
        levels = np.interp(changes + WORD / 2, source["time"], source["volts"])
        assert list(levels) == [vdd * bit for bit in stream]
        moved = [changes[n] for n in range(1, len(stream)) if stream[n] != stream[n - 1]]
        edges = np.sort(np.concatenate([measure.crossings(source["time"], source["volts"], vdd / 2, 1),
                                        measure.crossings(source["time"], source["volts"], vdd / 2, -1)]))
        assert edges == pytest.approx(moved, abs=1e-13)


def test_data_sources_rise_on_ones():
    streams = [[0, 1, 1, 0] for _ in range(8)]
    sources = pwl_sources(txbench.data_sources(streams, 1e-9, 1.2))
    source = sources["d3"]
    rising = measure.crossings(source["time"], source["volts"], 0.6, 1)
    falling = measure.crossings(source["time"], source["volts"], 0.6, -1)
    assert rising == pytest.approx([1.5e-9 + WORD], abs=1e-13)
    assert falling == pytest.approx([1.5e-9 + 3 * WORD], abs=1e-13)


def test_data_sources_reject_garbled_streams():
    streams = txbench.split(prbs7(32))
    with pytest.raises(ValueError):
        txbench.data_sources(streams[:7], 1e-9, 1.2)
    with pytest.raises(ValueError):
        txbench.data_sources(streams[:7] + [streams[7][:2]], 1e-9, 1.2)
    with pytest.raises(ValueError):
        txbench.data_sources([[] for _ in range(8)], 1e-9, 1.2)
    streams[4][2] = 2
    with pytest.raises(ValueError):
        txbench.data_sources(streams, 1e-9, 1.2)


# BIT PHASE

def test_bit_phase_of_clean_nrz():
    time, wave = nrz(prbs7(64), start=1e-9 + 130e-12)
    assert txbench.bit_phase(time, wave, 0.25) == pytest.approx(130e-12, abs=1e-12)


def test_bit_phase_across_the_wrap():
    bits = prbs7(64)
    for boundary in (497e-12, 3e-12):
        time, wave = nrz(bits, start=1e-9 + boundary, jitter=6e-12)
        phase = txbench.bit_phase(time, wave, 0.25)
        assert 0 <= phase < UNIT
        assert distance(phase, boundary) < 2e-12


def test_bit_phase_rejects_too_few_transitions():
    time, wave = nrz([0, 0, 1, 1, 0, 0, 1, 1, 1, 1], start=1e-9)
    with pytest.raises(measure.MeasurementError):
        txbench.bit_phase(time, wave, 0.25)
    time, wave = nrz(prbs7(64), start=1e-9)
    wave[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        txbench.bit_phase(time, wave, 0.25)


# BIT RECOVERY

START = 1e-9 + 180e-12  # boundary of sent bit n at START + n * UNIT
FIRST = 3e-9  # first boundary after it belongs to sent bit 4


def test_recover_clean_nrz_with_known_latency():
    sent = prbs7(100)
    time, wave = nrz(sent, start=START)
    result = txbench.recover(time, wave, sent, FIRST, 40e-9)
    assert result["errors"] == 0
    assert result["latency"] == 4
    assert result["bits"] == 72
    assert result["first"] == pytest.approx(START + 4 * UNIT, abs=1e-12)
    assert list(result["expected"]) == sent[4:76]
    assert result["threshold"] == pytest.approx(0.25, abs=1e-3)
    assert result["centre_height"] == pytest.approx(0.5, abs=1e-3)


def test_recover_counts_flipped_bits():
    sent = prbs7(100)
    carried = list(sent)
    for index in (10, 11, 40):
        carried[index] ^= 1
    time, wave = nrz(carried, start=START)
    result = txbench.recover(time, wave, sent, FIRST, 40e-9)
    assert result["errors"] == 3
    assert result["latency"] == 4
    assert result["centre_height"] == pytest.approx(-0.5, abs=1e-3)


def test_recover_inverted_pad_is_not_clean():
    sent = prbs7(100)
    time, wave = nrz([1 - bit for bit in sent], start=START)
    result = txbench.recover(time, wave, sent, FIRST, 40e-9)
    assert result["errors"] > 10


@pytest.mark.parametrize("exact_first", [True, False])
def test_recover_keeps_the_alignment_with_fewest_errors(exact_first):
    carried = prbs7(60)
    near = list(carried)
    near[10] ^= 1
    near[30] ^= 1
    sent = carried + near if exact_first else near + carried
    time, wave = nrz(carried, start=START)
    result = txbench.recover(time, wave, sent, FIRST, 25e-9)
    assert result["errors"] == 0
    assert result["latency"] == (4 if exact_first else 64)


@pytest.mark.parametrize("fewer_first", [True, False])
def test_recover_picks_the_lesser_of_two_imperfect_alignments(fewer_first):
    carried = prbs7(60)
    one, two = list(carried), list(carried)
    one[20] ^= 1
    two[12] ^= 1
    two[33] ^= 1
    sent = one + two if fewer_first else two + one
    time, wave = nrz(carried, start=START)
    result = txbench.recover(time, wave, sent, FIRST, 25e-9)
    assert result["errors"] == 1
    assert result["latency"] == (4 if fewer_first else 64)


def test_recover_rejects_a_pad_that_does_not_switch():
    time = np.arange(0, 40e-9, 2e-12)
    with pytest.raises(measure.MeasurementError):
        txbench.recover(time, np.full_like(time, 0.3), prbs7(100), FIRST, 30e-9)
    step = np.where(time > 10e-9, 0.5, 0.0)
    with pytest.raises(measure.MeasurementError):
        txbench.recover(time, step, prbs7(100), FIRST, 30e-9)


def test_recover_rejects_more_bits_than_sent_and_an_empty_window():
    sent = prbs7(100)
    time, wave = nrz(sent, start=START)
    with pytest.raises(measure.MeasurementError):
        txbench.recover(time, wave, sent[:50], FIRST, 40e-9)
    with pytest.raises(measure.MeasurementError):
        txbench.recover(time, wave, sent, FIRST, FIRST)
    with pytest.raises(measure.MeasurementError):
        txbench.recover(time, wave, sent, FIRST, FIRST - 5e-9)


# TIMING MARGINS

GRID = np.arange(0, 3e-9, 1e-12)
CLOCK = toggles(GRID, [0.5e-9, 1e-9, 1.5e-9, 2e-9, 2.5e-9])  # rising at 0.5, 1.5, 2.5 ns


@pytest.mark.parametrize("moves", [(0.3e-9, 0.65e-9, 1.38e-9, 1.72e-9), (0.38e-9, 0.72e-9, 1.3e-9, 1.65e-9)])
def test_margins_keep_the_worst_edge(moves):
    data = toggles(GRID, moves)
    setup, hold = txbench.margins(GRID, data, CLOCK, 0.6, 1, 0.2e-9)
    assert setup == pytest.approx(120e-12, abs=0.5e-12)
    assert hold == pytest.approx(150e-12, abs=0.5e-12)


def test_margins_follow_the_closing_edge():
    data = toggles(GRID, (0.3e-9, 0.65e-9, 1.38e-9, 1.72e-9))
    setup, hold = txbench.margins(GRID, data, CLOCK, 0.6, -1, 0.2e-9)
    assert setup == pytest.approx(350e-12, abs=0.5e-12)
    assert hold == pytest.approx(380e-12, abs=0.5e-12)
    setup, hold = txbench.margins(GRID, data, CLOCK, 0.6, 1, 0.4e-9)
    assert setup == pytest.approx(120e-12, abs=0.5e-12)
    assert hold == pytest.approx(220e-12, abs=0.5e-12)


def test_margins_reject_data_that_does_not_move():
    with pytest.raises(measure.MeasurementError):
        txbench.margins(GRID, np.zeros_like(GRID), CLOCK, 0.6, 1, 0.2e-9)
    with pytest.raises(measure.MeasurementError):
        txbench.margins(GRID, toggles(GRID, (0.3e-9,)), CLOCK, 0.6, 1, 0.2e-9)
