import dataclasses
import math
import tomllib

import numpy as np
import pytest

from electrolane import channel, kit

FOLDER = kit.ROOT / "build" / "run" / "channel-test"

# TOLERANCES
FIGURE_DB = 0.2  # 1 GHz insertion loss and FEXT against their targets
PEAK = 0.02  # ladder peak against the analytic peak
RMS = 0.01  # RMS difference over 8 ns, of the analytic peak
AC_DB = 0.05  # ladder S-parameters against the analytic ones, 0.5 to 5 GHz
AC_DEGREES = 1.0


@pytest.fixture(scope="module")
def parameters():
    return channel.load()


@pytest.fixture(scope="module")
def analytic(parameters):
    return channel.analytic_pulses(parameters)


@pytest.fixture(scope="module")
def ladder(parameters):
    return channel.simulate_ladder(FOLDER, parameters)


def crossing(times, volts, level, after=0.0):
    index = int(np.argmax((volts >= level) & (times > after)))
    assert index > 0, f"waveform never reaches {level}"
    return np.interp(level, volts[index - 1:index + 1], times[index - 1:index + 1])


# TARGETS
def test_insertion_loss_and_fext_at_1ghz(parameters):
    values = channel.figures(parameters)
    assert values["insertion_loss_db"] == pytest.approx(channel.INSERTION_LOSS_DB, abs=FIGURE_DB)
    assert values["fext_db"] == pytest.approx(channel.FEXT_DB, abs=FIGURE_DB)


def test_fext_is_far_end_and_equal_from_both_sides(parameters):
    frequencies = [channel.FREQUENCY]
    s = channel.data_network(frequencies, parameters).s[0]
    victim_far = 3 + channel.VICTIM
    assert s[victim_far, channel.LEFT] == pytest.approx(s[victim_far, channel.RIGHT], rel=1e-9)
    values = channel.figures(parameters)
    assert abs(values["next_db"] - values["fext_db"]) > 3


def test_victim_impedance_and_sections(parameters):
    assert channel.characteristic_impedance(parameters)[channel.VICTIM, channel.VICTIM] == pytest.approx(50, rel=0.05)
    slowest = channel.modal_delays(parameters)[-1]
    sections = channel.section_count(parameters)
    assert slowest / sections < channel.SECTION_DELAY
    assert slowest / (sections - 1) >= channel.SECTION_DELAY


# KNOWN ANSWERS
def test_dc_is_the_line_resistance(parameters):
    conductance = 1 / parameters.resistance + sum(1 / value for value in parameters.skin_resistance)
    resistance = parameters.length / conductance
    assert resistance == pytest.approx(8.0, rel=0.01)
    values = channel.responses([0.0], parameters)
    assert values["victim"][0].real == pytest.approx(100 / (100 + resistance), rel=1e-6)
    assert abs(values["fext"][0]) < 1e-9
    assert abs(values["next"][0]) < 1e-9


def test_matched_lossless_line_is_a_delay(parameters):
    lossless = dataclasses.replace(parameters, resistance=1e-9, dielectric_capacitance=1e-30,
                                   inductance=50.0 ** 2 * parameters.capacitance,
                                   inductive_coupling=1e-12, capacitive_coupling=1e-12)
    delay = parameters.length * math.sqrt(lossless.inductance * lossless.capacitance)
    frequencies = np.array([0.3e9, 1e9, 3e9])
    expected = np.exp(-2j * np.pi * frequencies * delay)
    values = channel.responses(frequencies, lossless)
    assert np.allclose(values["victim"], expected, atol=1e-6)
    assert np.all(np.abs(values["fext"]) < 1e-6)
    assert np.allclose(channel.edge_responses(frequencies, lossless)["spare"], expected, atol=1e-6)


def test_pulse_response_of_a_through_and_a_delay():
    frequencies = channel.pulse_frequencies()
    times, volts = channel.pulse_response(np.ones(len(frequencies)), amplitude=0.8)
    assert volts.max() == pytest.approx(0.4, rel=0.005)
    rise = crossing(times, volts, 0.2)
    fall = crossing(times, -volts, -0.2, after=rise + channel.EDGE)
    assert rise == pytest.approx(channel.START + channel.EDGE / 2, abs=1e-12)
    assert fall - rise == pytest.approx(channel.UNIT, abs=1e-12)

    delay = 123e-12
    times, delayed = channel.pulse_response(np.exp(-2j * np.pi * frequencies * delay), amplitude=0.8)
    assert crossing(times, delayed, 0.2) - rise == pytest.approx(delay, abs=1e-12)


def test_pulse_response_rejects_a_wrong_grid():
    with pytest.raises(ValueError, match="shape"):
        channel.pulse_response(np.ones(100))
    frequencies = channel.pulse_frequencies()
    transfer = np.ones(len(frequencies), dtype=complex)
    transfer[5] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        channel.pulse_response(transfer)


# SIGN AND PORT OF THE CROSSTALK
def test_fext_rises_with_the_neighbour_at_the_victim_edge(analytic):
    times, volts = analytic
    first = (times > channel.START) & (times < channel.START + channel.UNIT)
    fext = volts["fext"][first]
    assert fext.max() > 0.02
    assert fext.max() > 5 * -fext.min()

    # FEXT peaks with the victim's own edge, NEXT right at launch
    arrival = crossing(times, volts["victim"], 0.5 * volts["victim"].max())
    assert times[first][np.argmax(fext)] == pytest.approx(arrival, abs=40e-12)
    launch = channel.START + channel.EDGE
    assert times[first][np.argmax(volts["next"][first])] == pytest.approx(launch, abs=10e-12)


# LADDER AGAINST THE ANALYTIC MODEL
@pytest.mark.parametrize("key", ["victim", "fext", "next"])
def test_ladder_pulse_matches_analytic(ladder, analytic, key):
    times, volts = ladder.times, ladder.pulses
    expected = np.interp(times, analytic[0], analytic[1][key])
    peak = expected[np.argmax(np.abs(expected))]
    measured = volts[key][np.argmax(np.abs(volts[key]))]
    assert measured == pytest.approx(peak, rel=PEAK)
    rms = math.sqrt(np.trapezoid((volts[key] - expected) ** 2, times) / (times[-1] - times[0]))
    assert rms < RMS * abs(peak)


@pytest.mark.parametrize("key", ["victim", "fext", "next"])
def test_ladder_ac_matches_analytic(ladder, parameters, key):
    assert ladder.frequencies[1] == pytest.approx(channel.FREQUENCY)
    ratio = ladder.transfers[key] / channel.responses(ladder.frequencies, parameters)[key]
    assert np.all(np.abs(20 * np.log10(np.abs(ratio))) < AC_DB)
    assert np.all(np.abs(np.angle(ratio, deg=True)) < AC_DEGREES)


def test_netlists_have_the_stated_ports(tmp_path, parameters):
    data, edge = channel.write(tmp_path, parameters)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["channel_data.spice", "channel_edge.spice"]
    data_text, edge_text = data.read_text(), edge.read_text()
    assert ".subckt channel_data victim_near left_near right_near victim_far left_far right_far ref\n" in data_text
    assert ".subckt channel_edge spare_near inner_near spare_far inner_far ref\n" in edge_text
    for text in (data_text, edge_text):
        elements = [line.split() for line in text.splitlines() if line[:1] in "RLCK"]
        names = [fields[0].lower() for fields in elements]
        assert len(names) == len(set(names))
        assert all(float(fields[-1]) >= 0 for fields in elements)
        assert f"{len(elements)} elements" in text.splitlines()[0]


# SPARE LINE AT THE EDGE
EDGE_LOSS_DB = 0.3  # spare through loss against a middle line's, 1 GHz
EDGE_FEXT_DB = 0.5  # spare FEXT from lane 15 against a middle line's from one neighbour


def test_edge_capacitance_matrix_has_one_neighbour(parameters):
    own, coupling = parameters.capacitance, parameters.capacitive_coupling
    expected = own * np.array([[1, -coupling], [-coupling, 1]])
    matrix = channel.capacitance_matrix(parameters, channel.EDGE_NEIGHBOURS)
    assert np.allclose(matrix, expected, rtol=1e-12)
    assert matrix[channel.SPARE].sum() == pytest.approx(own * (1 - coupling), rel=1e-12)
    middle = channel.capacitance_matrix(parameters)
    assert middle[channel.VICTIM].sum() == pytest.approx(own * (1 - 2 * coupling), rel=1e-12)
    assert matrix[channel.SPARE].sum() > middle[channel.VICTIM].sum() + 0.3 * own


def test_edge_netlist_totals(tmp_path, parameters):
    text = channel.write_edge(tmp_path / "channel_edge.spice", parameters).read_text()
    elements = [line.split() for line in text.splitlines() if line[:1] in "CLK"]
    ground = sum(float(fields[3]) for fields in elements
                 if fields[0].startswith("Cs") and not fields[0].endswith(("d", "m")))
    mutual = [fields for fields in elements if fields[0].endswith("m")]
    length = parameters.length
    assert ground == pytest.approx(parameters.capacitance * (1 - parameters.capacitive_coupling) * length, rel=1e-4)
    assert {(fields[1][0], fields[2][0]) for fields in mutual} == {("s", "i")}
    assert sum(float(fields[3]) for fields in mutual) == pytest.approx(
        parameters.capacitance * parameters.capacitive_coupling * length, rel=1e-4)
    own = [fields for fields in elements if fields[0].startswith("Ls") and "b" not in fields[0]]
    assert sum(float(fields[3]) for fields in own) == pytest.approx(parameters.inductance * length, rel=1e-4)
    couplings = [float(fields[3]) for fields in elements if fields[0].startswith("K")]
    assert len(couplings) == channel.section_count(parameters)
    assert couplings == pytest.approx([parameters.inductive_coupling] * len(couplings), rel=1e-5)


def test_edge_through_and_fext_match_a_middle_line(parameters):
    middle, edge = channel.figures(parameters), channel.edge_figures(parameters)
    assert edge["spare_insertion_loss_db"] == pytest.approx(middle["insertion_loss_db"], abs=EDGE_LOSS_DB)
    assert edge["spare_fext_db"] == pytest.approx(middle["fext_db"], abs=EDGE_FEXT_DB)

    # Both neighbours of a middle line in odd mode give twice one neighbour's FEXT, the spare's
    # one neighbour about half of that
    values = channel.responses([channel.FREQUENCY], parameters)
    s = channel.data_network([channel.FREQUENCY], parameters).s[0]
    both = abs(s[3 + channel.VICTIM, channel.LEFT] + s[3 + channel.VICTIM, channel.RIGHT])
    assert both == pytest.approx(2 * abs(values["fext"][0]), rel=1e-9)
    spare = abs(channel.edge_responses([channel.FREQUENCY], parameters)["fext"][0])
    assert 20 * math.log10(both / spare) == pytest.approx(6.0, abs=EDGE_FEXT_DB)


def test_edge_without_coupling_has_no_fext(parameters):
    apart = dataclasses.replace(parameters, inductive_coupling=1e-12, capacitive_coupling=1e-12)
    values = channel.edge_responses([0.3e9, 1e9, 3e9], apart)
    assert np.all(np.abs(values["fext"]) < 1e-9)
    middle = channel.responses([0.3e9, 1e9, 3e9], apart)["victim"]
    assert np.allclose(values["spare"], middle, rtol=1e-9)


# PARAMETER FILE
def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


GARBLES = {
    "missing": (lambda text: garble(text, "inductive =", "# inductive ="), "coupling.inductive is missing"),
    "unknown": (lambda text: text + "\n[extra]\nwidth_um = 5\n", "unknown channel parameter extra"),
    "unknown_key": (lambda text: garble(text, "[line]\n", "[line]\nwidth_um = 5\n"), "line.width_um"),
    "string": (lambda text: garble(text, "length_mm = 12", 'length_mm = "12"'), "length_mm must be a number"),
    "negative": (lambda text: garble(text, "time_constant_ps = ", "time_constant_ps = -"),
                 "dielectric.time_constant_ps must be positive"),
    "boolean": (lambda text: garble(text, "inductive = ", "inductive = true #"),
                "coupling.inductive must be a number"),
    "short_list": (lambda text: garble(text, "inductance_nh_per_mm = [", "inductance_nh_per_mm = [1, "),
                   "same length"),
    "list_item": (lambda text: garble(text, "resistance_ohm_per_mm = [", "resistance_ohm_per_mm = [-1, "),
                  r"skin.resistance_ohm_per_mm\[0\]"),
    "coupling": (lambda text: garble(text, "capacitive = ", "capacitive = 0.6 #"), "coupling.capacitive must be below"),
    "syntax": (lambda text: text + "\nlength_mm = = 3\n", "not valid TOML"),
}


@pytest.mark.parametrize("case", sorted(GARBLES))
def test_garbled_parameters_raise(tmp_path, case):
    change, message = GARBLES[case]
    path = tmp_path / "channel.toml"
    path.write_text(change(channel.PARAMETERS.read_text()))
    with pytest.raises(ValueError, match=message):
        channel.load(path)


def test_value_in_place_of_a_table_raises(parameters):
    table = tomllib.loads(channel.PARAMETERS.read_text())
    table["coupling"] = 0.4
    with pytest.raises(ValueError, match="channel parameter coupling must be a table"):
        channel.parse(table)


def test_missing_parameter_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.load(tmp_path / "channel.toml")


def test_stored_parameters_are_the_fit(parameters):
    fitted = channel.fit()
    for field in dataclasses.fields(channel.Parameters):
        stored, refitted = getattr(parameters, field.name), getattr(fitted, field.name)
        assert np.allclose(stored, refitted, rtol=1e-4), field.name


# NGSPICE OUTPUT FILES
def test_read_pulses_rejects_bad_files(tmp_path):
    with pytest.raises(kit.SimulationError, match="no waveforms"):
        channel.read_pulses(tmp_path / "pulses.txt")
    header = " ".join(["time"] + list(channel.COLUMNS.values()))
    lines = [f"{index * 1e-12:e} 0 0 0" for index in range(200)]
    rows = "\n".join(lines)
    cases = {
        "empty.txt": ("", "empty"),
        "columns.txt": ("time v(a)\n" + rows, "columns"),
        "garbled.txt": (header + "\n" + rows + "\n1e-9 0 zero 0", "not numbers"),
        "ragged.txt": (header + "\n" + rows.replace(" 0 0 0", " 0 0", 3), "not numbers"),
        "order.txt": (header + "\n" + rows + "\n0 0 0 0", "out of order"),
        "few.txt": (header + "\n" + "\n".join(lines[:50]), "only"),
    }
    for name, (text, message) in cases.items():
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(kit.SimulationError, match=message):
            channel.read_pulses(path)


def test_read_transfers_gives_twice_the_load_voltage(tmp_path):
    names = [name for name in channel.COLUMNS.values() for _ in range(2)]
    header = " ".join(["frequency"] + names)
    rows = [f"{(index + 1) * 0.5e9:e} 0.25 -0.125 0.01 0.02 0.3 -0.05" for index in range(channel.AC_POINTS)]
    path = tmp_path / "transfers.txt"
    path.write_text(header + "\n" + "\n".join(rows))
    frequencies, transfers = channel.read_transfers(path)
    assert frequencies[1] == pytest.approx(1e9)
    assert transfers["victim"][0] == pytest.approx(0.5 - 0.25j)
    assert transfers["fext"][0] == pytest.approx(0.02 + 0.04j)
    assert transfers["next"][0] == pytest.approx(0.6 - 0.1j)

    path.write_text(header + "\n" + "\n".join(rows[:-1]))
    with pytest.raises(kit.SimulationError, match="frequencies"):
        channel.read_transfers(path)


def test_plot_is_a_small_png(tmp_path, parameters):
    path = channel.plot(tmp_path / "channel.png", parameters)
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 100_000
