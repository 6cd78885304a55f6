import ctypes
import math
import subprocess
import sys
import time

import numpy as np
import pytest

from electrolane import eye, kit, modelparams
from test_modelparams import GARBLES, case_figures

LIBRARY = kit.ROOT / "build" / "model" / "libelectrolane_model.so"
UNIT = 500.0


def build():
    result = subprocess.run(["make", "-f", "model/model.mk", "model"], cwd=kit.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.fixture(scope="module")
def lib():
    build()
    library = ctypes.CDLL(str(LIBRARY))
    library.el_model_open.argtypes = [ctypes.c_char_p, ctypes.c_char_p, ctypes.c_int, ctypes.c_int]
    library.el_model_param.restype = ctypes.c_double
    library.el_model_param.argtypes = [ctypes.c_char_p]
    library.el_model_set_skew.argtypes = [ctypes.c_int, ctypes.c_double]
    library.el_model_set_drift.argtypes = [ctypes.c_double]
    yield library
    library.el_model_close()


@pytest.fixture(scope="module")
def case_table(tmp_path_factory):
    return modelparams.write(tmp_path_factory.mktemp("model") / "tt.params", case_figures())


def rectangular(case_table, **changes):
    """The case table with a full-swing one-UI pulse, no crosstalk, noise, jitter or aperture."""
    table = dict(case_table)
    times = table["pulse_start_ps"] + table["pulse_step_ps"] * np.arange(table["pulse_v"].size)
    swing = table["pad_high_v"] - table["pad_low_v"]
    table["pulse_v"] = np.where((times >= 0) & (times < UNIT), swing, 0.0)
    table["fext_left_v"] = np.zeros(times.size)
    table["fext_right_v"] = np.zeros(times.size)
    table.update(jitter_rms_ps=0.0, noise_rms_mv=0.0, aperture_ps=0.0, clock_delay_ps=1750.0, ckb_spacing_ps=UNIT)
    table.update(changes)
    return table


def open_table(lib, path, table, lanes=4, seed=1):
    modelparams.write_table(path, table)
    assert lib.el_model_open(str(path).encode(), str(path).encode(), lanes, seed) == 0


def bits_of(words):
    return np.array([(word >> bit) & 1 for word in words for bit in range(8)])


def words_of(bits):
    return [int(sum(int(bits[8 * n + bit]) << bit for bit in range(8))) for n in range(len(bits) // 8)]


def run(lib, lane, bits):
    return bits_of([lib.el_model_word(lane, word) for word in words_of(bits)])


def random_bits(count, seed=5):
    return np.random.default_rng(seed).integers(0, 2, count)


def errors_at_lag(received, sent, lag, skip=100):
    return int(np.count_nonzero(received[skip + lag:] != sent[skip:sent.size - lag]))


# KNOWN WAVES
def test_lossless_lane_returns_the_bits_after_a_known_lag(lib, case_table, tmp_path):
    open_table(lib, tmp_path / "rect.params", rectangular(case_table))
    pipeline = lib.el_model_pipeline_words()
    assert pipeline >= 1
    sent = random_bits(4000)

    # Sampler 0 fires 1750 ps after an edge, in the middle of the bit three ahead
    lag = 8 * pipeline - 3
    assert errors_at_lag(run(lib, 0, sent), sent, lag) == 0

    lib.el_model_set_latency(1, 5)
    assert errors_at_lag(run(lib, 1, sent), sent, lag + 5) == 0

    lib.el_model_set_skew(2, 100.0)
    assert errors_at_lag(run(lib, 2, sent), sent, lag) == 0
    lib.el_model_set_skew(3, -300.0)
    assert errors_at_lag(run(lib, 3, sent), sent, lag - 1) == 0


def test_drift_moves_every_lane_later(lib, case_table, tmp_path):
    open_table(lib, tmp_path / "rect.params", rectangular(case_table))
    lag = 8 * lib.el_model_pipeline_words() - 3
    sent = random_bits(2000)
    lib.el_model_set_drift(300.0)
    for lane in (0, 3):
        assert errors_at_lag(run(lib, lane, sent), sent, lag - 1) == 0


def test_deskew_code_moves_the_sampling_point(lib, case_table, tmp_path):
    open_table(lib, tmp_path / "rect.params", rectangular(case_table))
    lag = 8 * lib.el_model_pipeline_words() - 3
    sent = random_bits(2000)

    # coarse 1 adds 250 ps and fine 20 another 104 ps: 2104 ps lies in the bit four ahead
    lib.el_model_set_codes(0, 1, 20, 64, 64)
    assert errors_at_lag(run(lib, 0, sent), sent, lag - 1) == 0
    lib.el_model_set_codes(1, 0, 20, 64, 64)
    assert errors_at_lag(run(lib, 1, sent), sent, lag) == 0


def test_even_bits_come_from_sampler_0_and_odd_bits_from_sampler_1(lib, case_table, tmp_path):
    lag = None
    for offset0, offset1 in ((600.0, 0.0), (0.0, 600.0)):
        open_table(lib, tmp_path / "offset.params", rectangular(case_table, offset0_mv=offset0, offset1_mv=offset1))
        lag = 8 * lib.el_model_pipeline_words() - 3
        sent = random_bits(2000)
        received = run(lib, 0, sent)
        blind = 0 if offset0 else 1
        assert not received[blind::2].any()
        seeing = received.copy()
        seeing[blind::2] = np.roll(sent, lag)[blind::2]
        assert errors_at_lag(seeing, sent, lag) == 0


def test_threshold_is_the_tap_plus_the_offset(lib, case_table, tmp_path):
    # A flat high level between two thresholds: tap 100 plus 10 mV lies below it, tap 110 above it
    table = rectangular(case_table, pad_high_v=0.45, pad_low_v=0.0, offset0_mv=10.0, offset1_mv=10.0)
    times = table["pulse_start_ps"] + table["pulse_step_ps"] * np.arange(table["pulse_v"].size)
    table["pulse_v"] = np.where((times >= 0) & (times < UNIT), 0.45, 0.0)
    level = 0.45
    below, above = 100, 110
    assert table["vref_taps_v"][below] + 0.01 < level < table["vref_taps_v"][above] + 0.01
    open_table(lib, tmp_path / "threshold.params", table)
    ones = np.ones(800, dtype=int)
    lib.el_model_set_codes(0, 0, 0, below, above)
    received = run(lib, 0, ones)[200:]
    assert received[0::2].all() and not received[1::2].any()
    lib.el_model_set_codes(1, 0, 0, above, below)
    received = run(lib, 1, ones)[200:]
    assert not received[0::2].any() and received[1::2].all()


# FAULTS
def test_faults(lib, case_table, tmp_path):
    open_table(lib, tmp_path / "rect.params", rectangular(case_table), lanes=4)
    lag = 8 * lib.el_model_pipeline_words() - 3
    sent = random_bits(4000)

    lib.el_model_set_fault(0, 1)
    rate = errors_at_lag(run(lib, 0, sent), sent, lag) / sent.size
    assert 0.4 < rate < 0.6

    lib.el_model_set_fault(1, 2)
    received = run(lib, 1, sent)
    assert not received[1::2].any()
    assert np.array_equal(received[200::2], np.roll(sent, lag)[200::2])

    lib.el_model_set_fault(2, 3)
    assert not run(lib, 2, sent).any()

    assert lib.el_model_clock_alive() == 1
    lib.el_model_set_fault(3, 4)
    assert lib.el_model_clock_alive() == 0
    frozen = {lib.el_model_word(3, word) for word in words_of(random_bits(400))}
    assert len(frozen) == 1

    # kind 0 clears the lane and revives the clock
    lib.el_model_set_fault(3, 0)
    lib.el_model_set_fault(0, 0)
    assert lib.el_model_clock_alive() == 1
    assert errors_at_lag(run(lib, 0, sent), sent, lag) == 0

    # a marginal lane flips one decision in 10,000: 40 expected in 400,000 bits
    lib.el_model_set_fault(0, 5)
    many = random_bits(400000)
    assert 25 <= errors_at_lag(run(lib, 0, many), many, lag) <= 60


# NOISE AND JITTER AGAINST THE STATISTICAL EYE
def test_error_rates_follow_the_statistical_eye(lib, case_table, tmp_path):
    table = dict(case_table, aperture_ps=0.0)
    open_table(lib, tmp_path / "noisy.params", table, lanes=8, seed=3)
    statistical = eye.StatisticalEye(modelparams.read(tmp_path / "noisy.params"))
    _, phases = eye.sampler_phases(table, 1)
    codes = (61, 62)
    thresholds = [modelparams.tap_threshold(table, codes[s], s) for s in (0, 1)]
    sent = random_bits(8 * 30000, seed=11)
    base_lag = 8 * lib.el_model_pipeline_words()
    for lane, fine in enumerate((3, 10, 14)):
        lib.el_model_set_codes(lane, 1, fine, *codes)
        received = run(lib, lane, sent)
        errors = min(errors_at_lag(received, sent, base_lag - shift) for shift in (3, 4))
        rate = errors / (sent.size - 100)
        expected = 0.5 * sum(float(statistical.ber_at(thresholds[s], phases[s][fine])) for s in (0, 1))
        assert 1e-4 < expected < 0.2
        assert rate == pytest.approx(expected, rel=0.25), f"fine {fine}"


def test_aperture_widens_the_edges_only(lib, case_table, tmp_path):
    sent = random_bits(8 * 10000, seed=13)
    rates = {}
    for aperture in (0.0, 30.0):
        open_table(lib, tmp_path / "aperture.params", dict(case_table, aperture_ps=aperture), lanes=2, seed=3)
        base_lag = 8 * lib.el_model_pipeline_words()
        for lane, fine in enumerate((14, 50)):
            lib.el_model_set_codes(lane, 1, fine, 61, 62)
            received = run(lib, lane, sent)
            rates[aperture, fine] = min(errors_at_lag(received, sent, base_lag - shift) for shift in (3, 4))
    assert rates[30.0, 14] > 3 * rates[0.0, 14] > 0
    assert rates[0.0, 50] == rates[30.0, 50] == 0


def passing_run(lib, coarse, centre, sent):
    """First and last fine code of the error-free run through centre, both samplers, lane 0."""
    base_lag = 8 * lib.el_model_pipeline_words()
    flags = []
    for fine in range(modelparams.TAPS):
        lib.el_model_set_codes(0, coarse, fine, 61, 62)
        received = run(lib, 0, sent)
        flags.append(min(errors_at_lag(received, sent, base_lag - shift) for shift in range(8)) == 0)
    assert flags[centre]
    first = last = centre
    while first > 0 and flags[first - 1]:
        first -= 1
    while last < modelparams.TAPS - 1 and flags[last + 1]:
        last += 1
    return first, last


def test_model_and_eye_take_the_same_aperture_about_the_same_instant(lib, case_table, tmp_path):
    """A one-UI pulse with 100 ps linear edges and no noise or jitter, which a point sampler
    decides right at every phase but the crossings."""
    sent = random_bits(8 * 100, seed=17)
    for aperture in (40.0, 120.0):
        table = rectangular(case_table, aperture_ps=aperture)
        times = table["pulse_start_ps"] + table["pulse_step_ps"] * np.arange(table["pulse_v"].size)
        ramps = np.clip(np.minimum(times + 50.0, UNIT + 50.0 - times) / 100.0, 0.0, 1.0)
        table["pulse_v"] = (table["pad_high_v"] - table["pad_low_v"]) * ramps
        margin = eye.phase_margin(table, vref_codes=(61, 62))
        coarse, centre = margin.choice.coarse, margin.choice.centre
        delays = table["deskew_ps"][coarse * modelparams.TAPS:(coarse + 1) * modelparams.TAPS]
        step = float(np.diff(delays).max())
        open_table(lib, tmp_path / "window.params", table, lanes=1, seed=5)
        first, last = passing_run(lib, coarse, centre, sent)
        width = delays[last] - delays[first]
        assert width == pytest.approx(margin.window_ps, abs=2 * step)
        assert margin.window_ps == pytest.approx(margin.span_ps - aperture)
        if aperture == 40.0:
            open_first, open_last, open_width = delays[first], delays[last], width
    # The aperture closes the window by its width, half from each side
    assert open_width - width == pytest.approx(80.0, abs=2 * step)
    assert delays[first] - open_first == pytest.approx(40.0, abs=step)
    assert open_last - delays[last] == pytest.approx(40.0, abs=step)


def test_same_seed_same_decisions(lib, case_table, tmp_path):
    sent = random_bits(4000)
    runs = []
    for seed in (7, 7, 8):
        open_table(lib, tmp_path / "seed.params", case_table, lanes=2, seed=seed)
        lib.el_model_set_codes(1, 1, 14, 61, 62)
        runs.append(run(lib, 1, sent))
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])


# FILES AND ARGUMENTS
def test_parameters_are_read_from_the_rx_file(lib, case_table, tmp_path):
    rx = dict(case_table, clock_delay_ps=1777.0)
    modelparams.write_table(tmp_path / "tx.params", case_table)
    modelparams.write_table(tmp_path / "rx.params", rx)
    assert lib.el_model_open(str(tmp_path / "tx.params").encode(), str(tmp_path / "rx.params").encode(), 1, 1) == 0
    assert lib.el_model_param(b"clock_delay_ps") == 1777.0
    assert lib.el_model_param(b"ckb_spacing_ps") == case_table["ckb_spacing_ps"]
    assert math.isnan(lib.el_model_param(b"corner"))
    assert math.isnan(lib.el_model_param(b"deskew_ps"))
    assert math.isnan(lib.el_model_param(b"no_such_key"))


def test_unit_must_agree_between_files(lib, case_table, tmp_path, capfd):
    modelparams.write_table(tmp_path / "tx.params", case_table)
    modelparams.write_table(tmp_path / "rx.params", dict(case_table, unit_ps=400.0))
    assert lib.el_model_open(str(tmp_path / "tx.params").encode(), str(tmp_path / "rx.params").encode(), 1, 1) != 0
    assert "unit_ps differs" in capfd.readouterr().err


@pytest.mark.parametrize("case", sorted(GARBLES))
def test_garbled_file_is_refused_by_the_cpp_reader(lib, case_table, tmp_path, capfd, case):
    good = tmp_path / "good.params"
    modelparams.write_table(good, case_table)
    change, message = GARBLES[case]
    path = tmp_path / "garbled.params"
    path.write_text(change(good.read_text()))
    capfd.readouterr()
    assert lib.el_model_open(str(good).encode(), str(path).encode(), 1, 1) != 0
    error = capfd.readouterr().err
    assert "garbled.params" in error
    assert message in error, error


def test_missing_file_is_refused(lib, tmp_path, capfd):
    path = str(tmp_path / "none.params").encode()
    assert lib.el_model_open(path, path, 1, 1) != 0
    assert "cannot open" in capfd.readouterr().err


CALLS = {
    "codes": "lib.el_model_set_codes(0, 2, 0, 64, 64)",
    "vref": "lib.el_model_set_codes(0, 0, 0, 128, 64)",
    "latency": "lib.el_model_set_latency(0, 16)",
    "lane": "lib.el_model_word(4, 0)",
    "word": "lib.el_model_word(0, 256)",
    "fault": "lib.el_model_set_fault(0, 6)",
    "closed": "lib.el_model_close(); lib.el_model_word(0, 0)",
}


@pytest.mark.parametrize("case", sorted(CALLS))
def test_bad_arguments_stop_the_process(lib, case_table, tmp_path, case):
    path = tmp_path / "args.params"
    modelparams.write_table(path, case_table)
    script = (f"import ctypes; lib = ctypes.CDLL({str(LIBRARY)!r}); "
              f"assert lib.el_model_open({str(path)!r}.encode(), {str(path)!r}.encode(), 4, 1) == 0; "
              f"{CALLS[case]}; print('survived')")
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "survived" not in result.stdout
    assert "el_model:" in result.stderr


def test_sixteen_lanes_are_cheap(lib, case_table, tmp_path):
    open_table(lib, tmp_path / "cost.params", case_table, lanes=16)
    words = words_of(random_bits(8 * 5000))
    for lane in range(16):
        lib.el_model_set_codes(lane, 1, 50, 61, 62)
    start = time.process_time()
    for lane in range(16):
        for word in words:
            lib.el_model_word(lane, word)
    per_call = (time.process_time() - start) / (16 * len(words))
    assert per_call < 20e-6
