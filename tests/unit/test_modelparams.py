import dataclasses
import math
import subprocess
import tomllib

import numpy as np
import pytest

from electrolane import channel, kit, modelparams

CASE = kit.ROOT / "tests" / "cases" / "model_figures_tt.toml"
FOLDER = kit.ROOT / "build" / "run" / "modelparams-test"

# TOLERANCES AGAINST THE NGSPICE LADDER
PEAK = 0.005  # peak against the ladder's peak
RMS = 0.002  # RMS difference over the run, of the peak
ARRIVAL_PS = 2.0  # 50% point of the rising edge


def case_figures():
    """The test figures of tests/cases, with the ladder and deskew table laid out."""
    case = tomllib.loads(CASE.read_text())
    figures = {key: value for key, value in case.items() if not isinstance(value, dict)}
    figures["vref_taps_v"] = case["ladder"]["first_v"] + case["ladder"]["step_v"] * np.arange(modelparams.TAPS)
    fine = case["deskew"]["fine_step_ps"] * np.arange(modelparams.TAPS)
    figures["deskew_ps"] = np.concatenate([fine, fine + case["deskew"]["coarse_ps"]])
    return figures


@pytest.fixture(scope="module")
def case_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("params") / "tt.params"
    modelparams.write(path, case_figures())
    return path


@pytest.fixture(scope="module")
def table(case_file):
    return modelparams.read(case_file)


def crossing(times, volts, level):
    index = int(np.argmax(volts >= level))
    assert index > 0
    return float(np.interp(level, volts[index - 1:index + 1], times[index - 1:index + 1]))


# RESPONSES
def test_pulse_starts_at_its_50_percent_point_and_settles_to_the_swing(table):
    swing = table["pad_high_v"] - table["pad_low_v"]
    times = table["pulse_start_ps"] + table["pulse_step_ps"] * np.arange(table["pulse_v"].size)
    assert np.interp(0.0, times, table["pulse_v"]) == pytest.approx(swing / 2, abs=1e-4)
    assert np.interp(-20.0, times, table["pulse_v"]) < swing / 2

    # a long run of ones is the sum of every shifted pulse
    shifts = table["unit_ps"] * np.arange(-1, 40)
    settled = np.interp(250.0 + shifts, times, table["pulse_v"], left=0, right=0).sum()
    assert settled == pytest.approx(swing, abs=1e-3)


def test_fext_is_equal_from_both_sides_and_rises_with_the_neighbour(table):
    assert np.allclose(table["fext_left_v"], table["fext_right_v"], atol=1e-9)
    times = table["pulse_start_ps"] + table["pulse_step_ps"] * np.arange(table["pulse_v"].size)
    rising = (times > -150) & (times < 150)
    assert table["fext_left_v"][rising].max() > 0.02
    assert table["fext_left_v"][rising].max() > 5 * -table["fext_left_v"][rising].min()


def test_pulse_scales_with_the_swing():
    small, origin_small = modelparams.responses(0.25)
    large, origin_large = modelparams.responses(0.5)
    assert origin_small == pytest.approx(origin_large, abs=1e-15)
    for key in modelparams.RESPONSES:
        assert np.allclose(2 * small[key], large[key], atol=1e-9)


def test_lossless_line_without_pads_gives_the_source_pulse():
    parameters = dataclasses.replace(channel.load(), resistance=1e-9, skin_resistance=(1e6,), skin_inductance=(1e-15,),
                                     dielectric_capacitance=1e-30, inductive_coupling=1e-12,
                                     capacitive_coupling=1e-12)
    parameters = dataclasses.replace(parameters, inductance=50.0 ** 2 * parameters.capacitance)
    delay = parameters.length * math.sqrt(parameters.inductance * parameters.capacitance)
    times, volts, gain = modelparams.source_pulses(1e-12, parameters, amplitude=1.0, pad_f=0.0)
    assert gain == pytest.approx(0.5, rel=1e-3)
    assert volts["victim"].max() == pytest.approx(0.5, rel=0.005)
    rise = crossing(times, volts["victim"], 0.25)
    assert rise == pytest.approx(channel.START + modelparams.EDGE_S / 2 + delay, abs=1e-12)
    assert np.abs(volts["left"]).max() < 1e-6


def test_slow_corner_uses_the_slow_resistors(tmp_path):
    figures = dict(case_figures(), corner="ss")
    slow = modelparams.write(tmp_path / "ss.params", figures)
    typical = modelparams.write(tmp_path / "tt.params", dict(figures, corner="tt"))
    assert slow["corner"] == "ss"
    assert not np.allclose(slow["pulse_v"], typical["pulse_v"], atol=1e-4)
    assert slow["pulse_v"].sum() == pytest.approx(typical["pulse_v"].sum(), rel=0.01)
    with pytest.raises(modelparams.ParameterError, match="not a kit corner"):
        modelparams.write(tmp_path / "x.params", dict(figures, corner="tt_hot"))
    crossed = modelparams.write(tmp_path / "x.params", dict(figures, corner="tt_hot"), res="typ")
    assert np.allclose(crossed["pulse_v"], typical["pulse_v"])


def test_driver_edge_is_60ps_between_20_and_80_percent():
    edge = modelparams.EDGE_S
    assert 0.6 * edge == pytest.approx(60e-12)


# AGAINST THE LADDER IN NGSPICE
DECK = """terminated channel with pads
.include channel_data.spice
Vdrive drive 0 PULSE(0 1 {start} {edge} {edge} {flat} 1)
* victim driven
Rthrough drive a_vn 50
Xthrough a_vn a_ln a_rn a_vf a_lf a_rf 0 channel_data
* left neighbour driven
Rcross drive b_ln 50
Xcross b_vn b_ln b_rn b_vf b_lf b_rf 0 channel_data
{loads}
.control
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
wrdata pads.txt v(a_vf) v(b_vf)
.endc
.end
"""


def ladder_run(folder, step=1e-12, stop=6e-9):
    folder.mkdir(parents=True, exist_ok=True)
    channel.write(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    loads = []
    for prefix in ("a", "b"):
        for line in ("v", "l", "r"):
            for end in ("n", "f"):
                node = f"{prefix}_{line}{end}"
                loads.append(f"C{node} {node} 0 {modelparams.PAD_F:.6g}")
                driven = (prefix, line, end) in (("a", "v", "n"), ("b", "l", "n"))
                if not driven:
                    loads.append(f"R{node} {node} 0 50")
    deck = DECK.format(start=channel.START, edge=modelparams.EDGE_S, flat=channel.UNIT - modelparams.EDGE_S,
                       step=step, stop=stop, loads="\n".join(loads))
    (folder / "deck.sp").write_text(deck)
    (folder / "pads.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    table = channel.read_table(folder / "pads.txt", "time", ["v(a_vf)", "v(b_vf)"])
    return table[:, 0], {"victim": table[:, 1], "left": table[:, 2]}


@pytest.fixture(scope="module")
def ladder():
    return ladder_run(FOLDER)


@pytest.mark.parametrize("key", ["victim", "left"])
def test_pulse_matches_the_ladder_in_ngspice(ladder, key):
    times, volts = ladder
    model_times, model, _ = modelparams.source_pulses(1e-12, amplitude=1.0)
    expected = np.interp(times, model_times, model[key])
    peak = expected[np.argmax(np.abs(expected))]
    measured = volts[key][np.argmax(np.abs(volts[key]))]
    assert measured == pytest.approx(peak, rel=PEAK)
    rms = math.sqrt(np.trapezoid((volts[key] - expected) ** 2, times) / (times[-1] - times[0]))
    assert rms < RMS * abs(peak)
    if key == "victim":
        half = peak / 2
        assert crossing(times, volts[key], half) == pytest.approx(crossing(times, expected, half),
                                                                   abs=ARRIVAL_PS * 1e-12)


# FILE
def test_written_file_reads_back(table):
    figures = case_figures()
    assert table["corner"] == "tt"
    assert table["unit_ps"] == 500
    assert np.allclose(table["vref_taps_v"], figures["vref_taps_v"])
    assert np.allclose(table["deskew_ps"], figures["deskew_ps"])
    for key in ("pad_high_v", "pad_low_v", "offset0_mv", "offset1_mv", "aperture_ps", "clock_delay_ps",
                "ckb_spacing_ps", "deskew_supply_ps"):
        assert table[key] == pytest.approx(figures[key])
    assert table["pulse_v"].size == table["fext_left_v"].size == modelparams.SPAN_UI * 500 / modelparams.STEP_PS


@pytest.mark.parametrize("bench, expected", [(5.0, 8.0), (11.0, 11.0)])
def test_jitter_is_the_larger_of_8ps_and_the_bench(tmp_path, bench, expected):
    figures = case_figures()
    figures["jitter_rms_ps"] = bench
    figures["noise_rms_mv"] = 4.0 if bench < 8 else 1.0
    table = modelparams.write(tmp_path / "p.params", figures)
    assert table["jitter_rms_ps"] == expected
    assert table["noise_rms_mv"] == (4.0 if bench < 8 else 2.0)


def test_write_refuses_bad_figures(tmp_path):
    cases = {
        "missing": (lambda f: f.pop("clock_delay_ps"), "clock_delay_ps is missing"),
        "unknown": (lambda f: f.update(swing_v=0.5), "unknown model figure swing_v"),
        "count": (lambda f: f.update(vref_taps_v=f["vref_taps_v"][:-1]), "vref_taps_v holds 127 values"),
        "nan": (lambda f: f.update(aperture_ps=float("nan")), "aperture_ps holds values that are not finite"),
        "corner": (lambda f: f.update(corner="t t"), "one word"),
        "swing": (lambda f: f.update(pad_high_v=0.0), "swing must be positive"),
    }
    for name, (change, message) in cases.items():
        figures = case_figures()
        change(figures)
        with pytest.raises(modelparams.ParameterError, match=message):
            modelparams.write(tmp_path / f"{name}.params", figures)


def replace_line(text, key, new):
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(key + " =")]
    assert len(found) == 1
    if new is None:
        del lines[found[0]]
    else:
        lines[found[0]] = new
    return "\n".join(lines) + "\n"


# Each garble, the text it makes and what the message must name; shared with the C++ reader's test
GARBLES = {
    "missing": (lambda t: replace_line(t, "aperture_ps", None), "aperture_ps is missing"),
    "unknown": (lambda t: t + "extra_ps = 3\n", "unknown key extra_ps"),
    "twice": (lambda t: t + "offset0_mv = 1\n", "offset0_mv given twice"),
    "count": (lambda t: replace_line(t, "offset1_mv", "offset1_mv = 1 2"), "offset1_mv holds 2 values"),
    "taps": (lambda t: replace_line(t, "vref_taps_v", "vref_taps_v = " + " ".join(["0.1"] * 127)),
             "vref_taps_v holds 127 values"),
    "letters": (lambda t: replace_line(t, "clock_delay_ps", "clock_delay_ps = 17x6"), "clock_delay_ps holds '17x6'"),
    "two_points": (lambda t: replace_line(t, "ckb_spacing_ps", "ckb_spacing_ps = 4.9.5"), "ckb_spacing_ps holds"),
    "nan": (lambda t: replace_line(t, "noise_rms_mv", "noise_rms_mv = nan"), "noise_rms_mv holds 'nan'"),
    "infinite": (lambda t: replace_line(t, "jitter_rms_ps", "jitter_rms_ps = inf"), "jitter_rms_ps holds 'inf'"),
    "hex": (lambda t: replace_line(t, "unit_ps", "unit_ps = 0x1f4"), "unit_ps holds '0x1f4'"),
    "underscore": (lambda t: replace_line(t, "unit_ps", "unit_ps = 5_00"), "unit_ps holds '5_00'"),
    "overflow": (lambda t: replace_line(t, "unit_ps", "unit_ps = 1e999"), "unit_ps holds '1e999'"),
    "empty": (lambda t: replace_line(t, "pad_low_v", "pad_low_v ="), "pad_low_v holds"),
    "no_equals": (lambda t: t + "deskew_supply_ps 300\n", "no '='"),
    "corner": (lambda t: replace_line(t, "corner", "corner = t t"), "corner holds 2 values"),
    "short_fext": (lambda t: replace_line(t, "fext_right_v", "fext_right_v = 0 0 0"), "differ in length"),
    "levels": (lambda t: replace_line(t, "pad_high_v", "pad_high_v = -0.1"), "pad_high_v must be above"),
}


@pytest.mark.parametrize("case", sorted(GARBLES))
def test_garbled_file_is_refused(case_file, tmp_path, case):
    change, message = GARBLES[case]
    path = tmp_path / "garbled.params"
    path.write_text(change(case_file.read_text()))
    with pytest.raises(modelparams.ParameterError, match=message):
        modelparams.read(path)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        modelparams.read(tmp_path / "none.params")


def test_comments_and_blank_lines_are_ignored(case_file, tmp_path):
    text = case_file.read_text().replace("unit_ps = 500", "\n# bit period\nunit_ps = 500  # ps\n")
    path = tmp_path / "commented.params"
    path.write_text(text)
    assert modelparams.read(path)["unit_ps"] == 500


def test_code_lookups(table):
    assert modelparams.tap_threshold(table, 10, 0) == pytest.approx(0.070 - 1.21e-3)
    assert modelparams.tap_threshold(table, 10, 1) == pytest.approx(0.070 - 1.10e-3)
    assert modelparams.deskew_delay(table, 1, 2) == pytest.approx(250 + 10.4)
    with pytest.raises(modelparams.ParameterError):
        modelparams.tap_threshold(table, 128, 0)
    with pytest.raises(modelparams.ParameterError):
        modelparams.deskew_delay(table, 2, 0)


# COMPARISON WITH THE COMMITTED MODEL
def test_same_table_has_no_differences(table):
    assert modelparams.differences(table, dict(table)) == []


@pytest.mark.parametrize("key, index, change, found", [
    ("deskew_ps", 200, 0.04, False),  # inside 0.05 ps
    ("deskew_ps", 200, 0.5, True),
    ("deskew_ps", 5, -0.5, True),
    ("offset1_mv", 0, 0.02, True),
    ("vref_taps_v", 64, 1e-5, False),
    ("vref_taps_v", 64, -1e-4, True),
    ("clock_delay_ps", 0, 3.0, True),
])
def test_a_changed_value_is_found_in_both_orders(table, key, index, change, found):
    changed = {name: (np.array(value, dtype=float) if isinstance(value, np.ndarray) else value)
               for name, value in table.items()}
    if isinstance(changed[key], np.ndarray):
        changed[key][index] += change
    else:
        changed[key] += change
    for fresh, committed in ((changed, table), (table, changed)):
        result = modelparams.differences(fresh, committed)
        assert bool(result) == found
        if found:
            assert [(entry[0], entry[1]) for entry in result] == [(key, index)]
            assert result[0][2] == pytest.approx(float(np.atleast_1d(fresh[key])[index]))


def test_another_corner_or_table_length_differs(table):
    other = dict(table, corner="ss")
    assert modelparams.differences(other, table)[0][0] == "corner"
    shorter = dict(table, pulse_v=table["pulse_v"][:-1])
    assert modelparams.differences(shorter, table)[0][0] == "pulse_v"
