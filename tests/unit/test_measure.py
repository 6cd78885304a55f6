import numpy as np
import pytest

from electrolane import measure
from electrolane.stimulus import prbs7, pwl_points

UNIT = 500e-12


def nrz(bits, edge=100e-12, high=0.5, start=1e-9, step=2e-12, jitter=0.0):
    """NRZ with linear edges; rising edges move late and falling edges early by jitter."""
    points = pwl_points(bits, UNIT, start, edge, high)
    times = [t for t, _ in points]
    values = [v for _, v in points]
    if jitter:
        shifted = []
        for index, (t, v) in enumerate(points):
            if index == 0:
                shifted.append(t)
                continue
            pair = (index - 1) // 2 * 2 + 1
            rising = points[pair + 1][1] > points[pair][1]
            shifted.append(t + (jitter if rising else -jitter))
        times = shifted
    grid = np.arange(0, start + (len(bits) + 1) * UNIT, step)
    return grid, np.interp(grid, times, values)


# CROSSINGS AND SAMPLING

def test_crossings_find_rising_and_falling_edges_apart():
    time = np.linspace(0, 4e-9, 4001)
    wave = np.sin(2 * np.pi * 1e9 * time)
    rising = measure.crossings(time, wave, 0.0, 1)
    falling = measure.crossings(time, wave, 0.0, -1)
    assert rising[1] == pytest.approx(1e-9, abs=2e-12)
    assert falling[0] == pytest.approx(0.5e-9, abs=2e-12)


def test_crossings_reject_garbled_waveform():
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0, 1, 1], [0, 1, 2], 0.5, 1)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0, 1, 2], [0, np.nan, 2], 0.5, 1)
    with pytest.raises(measure.MeasurementError):
        measure.crossings([0, 1, 2], [0, 1], 0.5, 1)


def test_read_wrdata_rejects_wrong_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    time, columns = measure.read_wrdata(path, ["a", "b"])
    assert columns["b"][1] == 2
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, ["a"])
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(tmp_path / "missing.txt", ["a"])
    path.write_text("0 1 0 two\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_wrdata(path, ["a", "b"])


# BIT RECOVERY

ORDER = [3, 7, 1, 5, 2, 6, 0, 4]


def split(reference, order, phase, words=32):
    width = len(order)
    return [[reference[(word * width + order[output] + phase) % len(reference)] for word in range(words)]
            for output in range(width)]


def test_align_words_clean_stream_has_no_errors_at_any_phase():
    reference = prbs7(127)
    for phase in (0, 5, 126):
        streams = split(reference, ORDER, phase)
        errors, bits, found = measure.align_words(streams, reference, ORDER)
        assert errors == 0
        assert bits == 256
        assert found == phase


def test_align_words_counts_each_flipped_bit():
    reference = prbs7(127)
    streams = split(reference, ORDER, 9)
    streams[2][4] ^= 1
    streams[6][30] ^= 1
    streams[0][7] = -1
    errors, bits, _ = measure.align_words(streams, reference, ORDER)
    assert errors == 3


def test_align_words_catches_swapped_outputs():
    reference = prbs7(127)
    streams = split(reference, ORDER, 0)
    streams[0], streams[1] = streams[1], streams[0]
    errors, _, _ = measure.align_words(streams, reference, ORDER)
    assert errors >= 16


def test_align_words_rejects_garbled_input():
    reference = prbs7(127)
    with pytest.raises(measure.MeasurementError):
        measure.align_words([[0]] * 8, reference, [0, 1, 2, 3, 4, 5, 6, 6])
    with pytest.raises(measure.MeasurementError):
        measure.align_words([[0, 1]] * 7 + [[0]], reference, list(range(8)))
    with pytest.raises(measure.MeasurementError):
        measure.align_words([[]] * 8, reference, list(range(8)))


def test_decide_leaves_middle_levels_undecided():
    assert list(measure.decide([0.0, 1.2, 0.6], 0.3, 0.9)) == [0, 1, -1]


# PAD EYE

def test_eye_of_clean_nrz_is_full_height_and_width():
    bits = prbs7(127)
    time, wave = nrz(bits, edge=100e-12)
    height, width, phase = measure.eye(time, wave, bits, UNIT, 1e-9, 0.25)
    assert height == pytest.approx(0.5, abs=0.005)
    assert width == pytest.approx(0.99, abs=0.011)
    assert 0.1 <= phase <= 0.9


def test_eye_does_not_depend_on_where_the_bits_are_assumed_to_start():
    bits = prbs7(127)
    time, wave = nrz(bits, edge=100e-12, jitter=50e-12)
    first = measure.eye(time, wave, bits, UNIT, 1e-9, 0.25)
    for offset in (-0.3 * UNIT, 0.3 * UNIT, 0.45 * UNIT):
        moved = measure.eye(time, wave, bits, UNIT, 1e-9 + offset, 0.25)
        assert moved[0] == pytest.approx(first[0], abs=0.005)
        assert moved[1] == pytest.approx(first[1], abs=0.02)


def test_eye_width_shrinks_by_edge_spread():
    bits = prbs7(127)
    time, wave = nrz(bits, edge=100e-12, jitter=50e-12)
    _, width, _ = measure.eye(time, wave, bits, UNIT, 1e-9, 0.25)
    assert width == pytest.approx(0.8, abs=0.02)


def test_eye_height_follows_the_worst_one():
    bits = prbs7(127)
    time, wave = nrz(bits, edge=100e-12)
    weak = [index for index in range(1, len(bits)) if bits[index] and not bits[index - 1]][3]
    inside = (time > 1e-9 + weak * UNIT) & (time < 1e-9 + (weak + 1) * UNIT)
    wave = wave.copy()
    wave[inside] = np.minimum(wave[inside], 0.3)
    height, _, _ = measure.eye(time, wave, bits, UNIT, 1e-9, 0.25)
    assert height == pytest.approx(0.3, abs=0.005)


def test_eye_is_closed_for_inverted_labels():
    bits = prbs7(127)
    time, wave = nrz(bits)
    height, width, _ = measure.eye(time, wave, [1 - bit for bit in bits], UNIT, 1e-9, 0.25)
    assert height < 0
    assert width == 0


def test_bit_delay_finds_a_known_shift():
    bits = prbs7(127)
    time, wave = nrz(bits, start=1e-9 + 180e-12)
    delay = measure.bit_delay(time, wave, bits, UNIT, 1e-9, 2e-9)
    assert delay == pytest.approx(180e-12, abs=11e-12)


def test_eye_rejects_single_valued_bits():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(measure.MeasurementError):
        measure.eye(time, np.zeros_like(time), [1] * 12, UNIT, 0, 0.25)


# ENERGY

def test_energy_per_bit_of_a_steady_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, 1e-3)
    energy = measure.energy_per_bit(time, current, 1.2, 200)
    assert energy == pytest.approx(0.6e-12, rel=1e-6)


def test_energy_rejects_bad_input():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(time, np.ones(10), 1.2, 2)
    with pytest.raises(measure.MeasurementError):
        measure.energy_per_bit(time, np.ones(11), 1.2, 0)


def test_window_energies_of_a_steady_and_a_stepped_current():
    time = np.linspace(0, 8e-9, 8001)
    current = np.where(time < 4e-9, 1e-3, 3e-3)
    energies = measure.window_energies(time, current, 1.2, [0, 2e-9, 4e-9, 8e-9])
    assert energies == pytest.approx([2.4e-12, 2.4e-12, 14.4e-12], rel=1e-3)


def test_window_energies_reject_bad_edges():
    time = np.linspace(0, 8e-9, 81)
    current = np.ones_like(time)
    for edges in ([1e-9], [2e-9, 1e-9], [0, 9e-9], [0, np.nan]):
        with pytest.raises(measure.MeasurementError):
            measure.window_energies(time, current, 1.2, edges)


def test_word_toggles_count_changes_into_each_word():
    bits = [0, 0, 0, 0, 1, 1, 1, 1] + [0, 1, 0, 1, 0, 1, 0, 1] + [1] * 8
    assert list(measure.word_toggles(bits)) == [8, 0]
    assert list(measure.word_toggles([0, 0, 1, 1, 1, 0], width=2)) == [1, 1]
    for garbled in ([0, 1, 0, 1, 0, 1, 0, 1], [0, 1] * 7, [0, 2] * 8, [0, -1] * 8):
        with pytest.raises(measure.MeasurementError):
            measure.word_toggles(garbled)


def _windows(clocked, weights, seed=0):
    """Window energies of a PRBS7 stream: clocked plus each weight times the toggles of the word
    at its lag, as the lane bench builds them."""
    toggles = measure.word_toggles(prbs7(8 * 40))
    lags = sorted(weights)
    rows = range(-min(lags + [0]), len(toggles) - max(lags + [0]))
    activity = np.array([[toggles[row + lag] for lag in lags] for row in rows])
    energies = clocked + activity @ np.array([weights[lag] for lag in lags])
    return energies, activity


def test_clocked_energy_is_the_part_without_data():
    energies, activity = _windows(10e-12, {0: 0.3e-12})
    clocked, error, mean = measure.clocked_energy(energies, activity)
    assert clocked == pytest.approx(10e-12, rel=1e-9)
    assert error < 1e-18
    assert mean == pytest.approx(10e-12 + 0.3e-12 * activity.mean(), rel=1e-9)

    # seeded noise on every window gives a standard error that covers the miss
    noise = np.random.default_rng(1).normal(0, 0.1e-12, energies.size)
    clocked, error, _ = measure.clocked_energy(energies + noise, activity)
    assert 0.01e-12 < error < 0.2e-12
    assert abs(clocked - 10e-12) < 3 * error

    # the data's energy in a window after its word or before it
    for lag in (-1, 2):
        energies, activity = _windows(10e-12, {-1: 0.0, 0: 0.0, 1: 0.0, 2: 0.0} | {lag: 0.5e-12})
        assert measure.clocked_energy(energies, activity)[0] == pytest.approx(10e-12, rel=1e-9)


def test_clocked_energy_rejects_bad_fits():
    energies, activity = _windows(10e-12, {0: 0.3e-12, 1: 0.1e-12})
    with pytest.raises(measure.MeasurementError, match="one row"):
        measure.clocked_energy(energies[:-1], activity)
    with pytest.raises(measure.MeasurementError, match="too few"):
        measure.clocked_energy(energies[:8], activity[:8])
    with pytest.raises(measure.MeasurementError, match="independently"):
        measure.clocked_energy(energies, np.column_stack([activity[:, 0], activity[:, 0]]))
    with pytest.raises(measure.MeasurementError, match="not finite"):
        measure.clocked_energy(np.where(np.arange(energies.size) == 3, np.nan, energies), activity)
    with pytest.raises(measure.MeasurementError, match="outside"):
        measure.clocked_energy(-energies, activity)
    with pytest.raises(measure.MeasurementError, match="outside"):
        measure.clocked_energy(5e-12 - 1e-12 * activity[:, 0], activity)

    # a constant a little above the mean stays within its error, far above it fails
    noise = np.random.default_rng(2).normal(0, 0.1e-12, energies.size)
    steady = 10e-12 + noise
    clocked, error, mean = measure.clocked_energy(steady, activity)
    assert abs(clocked - mean) < 3 * error
    with pytest.raises(measure.MeasurementError, match="outside"):
        measure.clocked_energy(steady - 0.1e-12 * activity[:, 0], activity)


# SAMPLING POSITION

def _nrz(bits, unit, start):
    grid = np.arange(0, start + (len(bits) + 1) * unit, 2e-12)
    points = pwl_points(bits, unit, start, 40e-12, 0.5)
    return grid, np.interp(grid, [t for t, _ in points], [v for _, v in points])


def test_sampling_position_reads_a_centred_sampler():
    unit = 500e-12
    time, pad = _nrz(prbs7(64), unit, 100e-12)
    instants = 100e-12 + 250e-12 + np.arange(4, 60, 2) * unit
    mean, earliest, latest = measure.sampling_position(time, pad, 0.25, instants, unit)
    assert mean == pytest.approx(250e-12, abs=3e-12)
    assert earliest == pytest.approx(mean, abs=1e-12) and latest == pytest.approx(mean, abs=1e-12)


def test_sampling_position_tells_early_from_late():
    unit = 500e-12
    time, pad = _nrz(prbs7(64), unit, 100e-12)
    early = 100e-12 + 70e-12 + np.arange(4, 60, 2) * unit
    late = 100e-12 + 430e-12 + np.arange(4, 60, 2) * unit
    assert measure.sampling_position(time, pad, 0.25, early, unit)[0] == pytest.approx(70e-12, abs=3e-12)
    assert measure.sampling_position(time, pad, 0.25, late, unit)[0] == pytest.approx(430e-12, abs=3e-12)


def test_sampling_position_spread_in_both_orders():
    unit = 500e-12
    time, pad = _nrz(prbs7(64), unit, 100e-12)
    base = 100e-12 + np.arange(4, 60, 2) * unit
    for first, second in ((200e-12, 300e-12), (300e-12, 200e-12)):
        instants = base + np.where(np.arange(base.size) % 2, first, second)
        mean, earliest, latest = measure.sampling_position(time, pad, 0.25, instants, unit)
        assert earliest == pytest.approx(200e-12, abs=3e-12)
        assert latest == pytest.approx(300e-12, abs=3e-12)
        assert mean == pytest.approx(250e-12, abs=3e-12)


def test_sampling_position_refuses_a_flat_pad():
    time = np.arange(0, 20e-9, 2e-12)
    with pytest.raises(measure.MeasurementError):
        measure.sampling_position(time, np.zeros_like(time), 0.25, np.arange(1, 30) * 500e-12, 500e-12)


def test_sampling_position_refuses_scattered_instants():
    unit = 500e-12
    time, pad = _nrz(prbs7(64), unit, 100e-12)
    instants = np.arange(4, 60) * unit + np.tile([0, 125e-12, 250e-12, 375e-12], 14)
    with pytest.raises(measure.MeasurementError):
        measure.sampling_position(time, pad, 0.25, instants, unit)


# SEQUENCE COVERAGE

def test_two_periods_meet_both_samplers_everywhere():
    assert len(measure.sampler_coverage([(5, 254)])) == 254


def test_split_runs_on_one_sampler_phase_miss_half_the_pairs():
    # Two runs of 127 that each start at the same sequence position and sampler
    pairs = measure.sampler_coverage([(0, 127), (0, 127)])
    assert len(pairs) == 127


def test_consecutive_segments_cover_every_pair():
    pairs = measure.sampler_coverage([(0, 128), (128 % 127, 126)])
    assert len(pairs) == 254


def test_coverage_refuses_a_garbled_segment():
    with pytest.raises(measure.MeasurementError):
        measure.sampler_coverage([(200, 10)])
    with pytest.raises(measure.MeasurementError):
        measure.sampler_coverage([(0, -1)])
