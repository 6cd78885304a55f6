import numpy as np
import pytest
from pyibisami.ibis.file import IBISModel

from electrolane import ibis, kit

SWEEP = np.round(np.arange(-1.4, 2.6 + 1e-9, 0.02), 6)


def diode(volts, knee=0.7, slope=0.05):
    return np.maximum(volts - knee, 0.0) * slope


def sweep(pin_without_clamps, vdd):
    gnd_clamp = -diode(-SWEEP)
    power_clamp = diode(SWEEP - vdd)
    return {"v-sweep": SWEEP, "pin": pin_without_clamps + gnd_clamp + power_clamp,
            "gnd_clamp": gnd_clamp, "power_clamp": power_clamp}


def edge(times, start, end, middle=300e-12, length=100e-12):
    return np.interp(times, [middle - length / 2, middle + length / 2], [start, end])


def corner(down_ohm, up_ohm, vdd=1.2, temp=25.0, cap=3e-13):
    """A driver of two resistors and a receiver of one, with diode clamps."""
    times = ibis.waveform_times()
    swing = vdd / 2
    waveforms = {("rising", "gnd"): edge(times, 0, swing), ("falling", "gnd"): edge(times, swing, 0),
                 ("rising", "vdd"): edge(times, swing, vdd), ("falling", "vdd"): edge(times, vdd, swing)}
    return {
        "vdd": vdd, "temp": temp, "tx_cap": cap, "rx_cap": cap / 2, "clock_cap": cap * 0.6,
        "sweeps": {"low": sweep(SWEEP / down_ohm, vdd), "high": sweep((SWEEP - vdd) / up_ohm, vdd),
                   "rx": sweep(SWEEP / 50.0, vdd), "clock": sweep(SWEEP / 40.0, vdd)},
        "waveforms": waveforms,
        "ramp": {"rising": ibis.ramp(times, waveforms[("rising", "gnd")]),
                 "falling": ibis.ramp(times, waveforms[("falling", "gnd")])},
    }


def load(tmp_path, results):
    path = tmp_path / "electrolane.ibs"
    path.write_text(ibis.text(results))
    return IBISModel(str(path))


def slope(curve, column):
    return np.polyfit(curve.v, curve.current(column), 1)[0]


# V-I TABLES

def test_resistors_give_their_slopes():
    voltages = ibis.table_voltages(1.2)
    low, high = corner(40.0, 60.0)["sweeps"]["low"], corner(40.0, 60.0)["sweeps"]["high"]
    tables = ibis.driver_tables(low, high, 1.2, voltages)
    assert np.polyfit(voltages, tables["pulldown"], 1)[0] == pytest.approx(1 / 40.0, rel=1e-6)
    # The pull-up table's voltage is vdd less the pin's, and its current flows into the pin
    assert np.polyfit(voltages, tables["pullup"], 1)[0] == pytest.approx(-1 / 60.0, rel=1e-6)
    assert tables["gnd_clamp"][0] < 0 and tables["power_clamp"][0] > 0


def test_written_tables_keep_the_slopes(tmp_path):
    model = load(tmp_path, {"typ": corner(40.0, 60.0)}).get_model(ibis.TX_MODEL)
    assert 1 / slope(model.iv_data.curves["pulldown"], "typ") == pytest.approx(40.0, rel=1e-3)
    assert 1 / slope(model.iv_data.curves["pullup"], "typ") == pytest.approx(-60.0, rel=1e-3)
    assert model.zout == pytest.approx(50.0, rel=1e-3)


@pytest.mark.parametrize("ohms", [(50.0, 70.0, 35.0), (50.0, 30.0, 80.0)], ids=["min_weak", "min_strong"])
def test_columns_in_typ_min_max_order(tmp_path, ohms):
    vdds = (1.2, 1.14, 1.26) if ohms[1] > ohms[0] else (1.2, 1.26, 1.14)
    results = {column: corner(ohm, ohm, vdd=vdd, cap=ohm * 1e-14)
               for column, ohm, vdd in zip(ibis.COLUMNS, ohms, vdds)}
    model = load(tmp_path, results).get_model(ibis.TX_MODEL)
    for column, ohm in zip(ibis.COLUMNS, ohms):
        assert 1 / slope(model.iv_data.curves["pulldown"], column) == pytest.approx(ohm, rel=1e-3)
    assert model.ccomp == pytest.approx([ohm * 1e-14 for ohm in ohms])
    assert model.vrange == pytest.approx(list(vdds))


def test_missing_columns_are_na(tmp_path):
    model = load(tmp_path, {"typ": corner(50.0, 50.0)}).get_model(ibis.TX_MODEL)
    curve = model.iv_data.curves["pulldown"]
    assert np.array_equal(curve.i_min, curve.i_typ) and np.array_equal(curve.i_max, curve.i_typ)


def test_sweep_short_of_the_table_fails():
    voltages = ibis.table_voltages(1.5)
    low = corner(50.0, 50.0)["sweeps"]["low"]
    with pytest.raises(ibis.IbisError, match="sweep spans"):
        ibis.driver_tables(low, low, 1.5, voltages)


# FILE FORMAT

def test_lines_fit_80_columns():
    body = ibis.text({column: corner(50.0, 50.0) for column in ibis.COLUMNS})
    assert max(len(line) for line in body.splitlines()) <= 80
    with pytest.raises(ibis.IbisError, match="over IBIS's 80"):
        ibis.check_width(body + "|" + "x" * 80 + "\n")


def test_receiver_points_at_its_ami_model(tmp_path):
    model = load(tmp_path, {"typ": corner(50.0, 50.0)})
    rx = model.get_model(ibis.RX_MODEL)
    assert rx.mtype == "Input" and rx.ami_file == ibis.AMI_FILE and rx.dll_file == ibis.AMI_LIBRARY
    assert rx.zin == pytest.approx(50.0, rel=1e-3)
    assert not model.get_model(ibis.RX_CLOCK_MODEL).is_ami


def test_no_typical_corner_fails():
    with pytest.raises(ibis.IbisError):
        ibis.text({"min": corner(50.0, 50.0)})


# RAMP

def test_ramp_of_a_linear_edge():
    times = ibis.waveform_times()
    dv, dt = ibis.ramp(times, edge(times, 1.2, 0.6))
    assert dv == pytest.approx(0.36)
    assert dt == pytest.approx(60e-12, rel=1e-6)


def test_flat_waveform_fails():
    times = ibis.waveform_times()
    with pytest.raises(ibis.IbisError, match="moves only"):
        ibis.ramp(times, np.full_like(times, 0.6))


# BENCH OUTPUT

def write_sweep(path, rows, header=" v-sweep pin gnd_clamp power_clamp"):
    path.write_text(header + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


def test_sweep_output_is_read(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", [[0.0, 1e-3, 0, 0], [0.02, 2e-3, 0, 0]])
    columns = ibis.read_columns(path, ibis.SWEEP_NAMES)
    assert columns["pin"].tolist() == [1e-3, 2e-3]


@pytest.mark.parametrize("rows, header", [
    ([[0.0, 1e-3, 0, 0], [0.02, "nan(", 0, 0]], None),
    ([[0.0, 1e-3, 0, 0], [0.02, 2e-3, 0]], None),
    ([[0.0, 1e-3, 0, 0], [0.0, 2e-3, 0, 0]], None),
    ([[0.0, 1e-3, 0, 0]], None),
    ([[0.0, 1e-3, 0, 0], [0.02, 2e-3, 0, 0]], " v-sweep pin power_clamp gnd_clamp"),
], ids=["not_numeric", "short_row", "scale_not_rising", "one_row", "swapped_columns"])
def test_garbled_sweep_output_fails(tmp_path, rows, header):
    path = write_sweep(tmp_path / "sweep.txt", rows, *([header] if header else []))
    with pytest.raises(ibis.IbisError):
        ibis.read_columns(path, ibis.SWEEP_NAMES)


def test_missing_sweep_output_fails(tmp_path):
    with pytest.raises(ibis.IbisError, match="no bench output"):
        ibis.read_columns(tmp_path / "absent.txt", ibis.SWEEP_NAMES)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ibis.IbisError, match="empty"):
        ibis.read_columns(tmp_path / "empty.txt", ibis.SWEEP_NAMES)


BENCH_CAPS = {"tx_low_cap": 3e-13, "tx_high_cap": 2.6e-13, "rx_low_cap": 2.4e-13, "rx_high_cap": 2.5e-13,
              "clock_cap": 2.7e-13}


@pytest.mark.parametrize("name", ibis.CAPACITANCES)
def test_bench_without_capacitance_fails(tmp_path, name):
    printed = {key: value for key, value in BENCH_CAPS.items() if key != name}
    with pytest.raises(ibis.IbisError, match=name):
        ibis.read_corner(tmp_path, kit.corner("tt"), printed)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -2e-13, 0.0])
def test_bench_with_garbled_capacitance_fails(tmp_path, value):
    with pytest.raises(ibis.IbisError, match="rx_high_cap"):
        ibis.read_corner(tmp_path, kit.corner("tt"), dict(BENCH_CAPS, rx_high_cap=value))


# C_COMP BY VALUE

def three_corners(typ_cap, min_cap, max_cap):
    return {"typ": corner(50.0, 50.0, cap=typ_cap), "min": corner(55.0, 55.0, 1.14, 125.0, cap=min_cap),
            "max": corner(45.0, 45.0, 1.26, -40.0, cap=max_cap)}


@pytest.mark.parametrize("slow, fast", [(3.3e-13, 2.8e-13), (2.8e-13, 3.3e-13)])
def test_c_comp_min_and_max_are_picked_by_value(tmp_path, slow, fast):
    results = three_corners(3.0e-13, slow, fast)
    assert ibis.c_comp(results, "tx_cap") == (3.0e-13, 2.8e-13, 3.3e-13)
    model = load(tmp_path, results)
    assert model.get_model(ibis.TX_MODEL).ccomp == pytest.approx([3.0e-13, 2.8e-13, 3.3e-13])
    # The receivers' values are the driver's scaled, so they follow the same order
    assert model.get_model(ibis.RX_MODEL).ccomp == pytest.approx([1.5e-13, 1.4e-13, 1.65e-13])
    assert model.get_model(ibis.RX_CLOCK_MODEL).ccomp == pytest.approx([1.8e-13, 1.68e-13, 1.98e-13])


def test_c_comp_keeps_typ_at_tt_even_when_it_is_the_largest():
    assert ibis.c_comp(three_corners(3.5e-13, 3.1e-13, 2.9e-13), "tx_cap") == (3.5e-13, 2.9e-13, 3.5e-13)


def test_c_comp_of_tt_alone_leaves_min_and_max_out(tmp_path):
    results = {"typ": corner(50.0, 50.0, cap=3e-13)}
    assert ibis.c_comp(results, "tx_cap") == (3e-13, None, None)
    lines = [line.split() for line in ibis.text(results).splitlines() if line.startswith("C_comp ")]
    assert lines[0] == ["C_comp", "3e-13", "NA", "NA"] and len(lines) == 3


@pytest.mark.parametrize("missing", ["min", "max"])
def test_c_comp_with_a_missing_corner_fails(missing):
    results = three_corners(3.0e-13, 3.3e-13, 2.8e-13)
    del results[missing]
    with pytest.raises(ibis.IbisError, match="typ corner alone or all three"):
        ibis.c_comp(results, "tx_cap")
    with pytest.raises(ibis.IbisError, match="typ corner alone or all three"):
        ibis.text(results)


@pytest.mark.parametrize("value", [None, "2.8e-13", float("nan"), -2.8e-13, 0.0])
def test_c_comp_with_a_garbled_value_fails(value):
    results = three_corners(3.0e-13, 3.3e-13, 2.8e-13)
    results["max"]["clock_cap"] = value
    with pytest.raises(ibis.IbisError, match="clock_cap of the max column"):
        ibis.c_comp(results, "clock_cap")


# GENERATOR AT TT

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    out = tmp_path_factory.mktemp("package") / ibis.FILE_NAME
    results = ibis.generate(out, {"typ": "tt"})
    return IBISModel(str(out)), results, kit.run_folder("ibis-tt")


def test_generated_file_parses_clean(typical):
    model, _, _ = typical
    assert model.ibis_parsing_errors == "Success!"
    assert model.ibis_ver == pytest.approx(7.0)
    assert model.comps == ["electrolane_tx", "electrolane_rx"]
    assert len(model.get_pins_qualified(True, "electrolane_tx")) == ibis.DATA_PINS + 1
    assert len(model.get_pins_qualified(False, "electrolane_rx")) == ibis.DATA_PINS + 1


def test_pulldown_at_600_mv_matches_the_bench(typical):
    model, _, folder = typical
    low = ibis.read_columns(folder / ibis.SWEEPS["low"], ibis.SWEEP_NAMES)
    bench = np.interp(0.6, low["v-sweep"], low["pin"] - low["gnd_clamp"] - low["power_clamp"])
    curve = model.get_model(ibis.TX_MODEL).iv_data.curves["pulldown"]
    assert np.interp(0.6, curve.v, curve.i_typ) == pytest.approx(bench, rel=1e-4)
    # About 0.6 V over the 50 ohm driver
    assert 0.010 < bench < 0.014


def crossing_time(times, volts, level):
    index = np.argmax(volts >= level) if volts[-1] > volts[0] else np.argmax(volts <= level)
    fraction = (level - volts[index - 1]) / (volts[index] - volts[index - 1])
    return times[index - 1] + fraction * (times[index] - times[index - 1])


def test_ramp_matches_the_bench(typical):
    model, _, folder = typical
    trace = ibis.read_columns(folder / ibis.TRACE, ibis.TRACE_NAMES)
    slews = []
    for start in (0.0, ibis.WINDOW_S):
        window = (trace["time"] >= start) & (trace["time"] <= start + ibis.WINDOW_S)
        times, volts = trace["time"][window], trace["v(pad_gnd)"][window]
        swing = volts[-1] - volts[0]
        late = crossing_time(times, volts, volts[0] + 0.8 * swing)
        early = crossing_time(times, volts, volts[0] + 0.2 * swing)
        slews.append(abs(0.6 * swing) / (late - early))
        assert 0.5 < abs(swing) / 0.6 < 1.1
    # pyibis-ami gives the mean of the rising and falling ramps in V/ns
    assert model.get_model(ibis.TX_MODEL).slew == pytest.approx(np.mean(slews) / 1e9, rel=0.01)


def test_driver_and_receiver_are_50_ohm(typical):
    model, results, _ = typical
    assert model.get_model(ibis.TX_MODEL).zout == pytest.approx(50.0, rel=0.1)
    assert model.get_model(ibis.RX_MODEL).zin == pytest.approx(50.0, rel=0.1)
    assert model.get_model(ibis.TX_MODEL).ccomp[0] == pytest.approx(results["typ"]["tx_cap"], rel=1e-4)
    assert 150e-15 < results["typ"]["rx_cap"] < results["typ"]["tx_cap"] < 600e-15


def test_receiver_c_comp_holds_the_gates_behind_the_secondary(typical):
    model, results, folder = typical
    typ = results["typ"]
    # The pad and its wiring give about 221 fF at tt, the secondary about 7 fF, the sampler pair
    # about 17 fF and the clock amplifier's larger input pair about 39 fF.
    assert 235e-15 < typ["rx_cap"] < 255e-15
    assert 255e-15 < typ["clock_cap"] < 280e-15
    assert 10e-15 < typ["clock_cap"] - typ["rx_cap"] < 35e-15
    assert model.get_model(ibis.RX_MODEL).ccomp[0] == pytest.approx(typ["rx_cap"], rel=1e-4)
    assert model.get_model(ibis.RX_CLOCK_MODEL).ccomp[0] == pytest.approx(typ["clock_cap"], rel=1e-4)
    assert (folder / ibis.SWEEPS["clock"]).is_file()
