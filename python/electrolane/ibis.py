"""IBIS models of the TX driver and the receiver pads, from the ibis_vi and ibis_vt benches."""

import argparse
from pathlib import Path

import numpy as np

from . import kit

# IBIS columns and the kit corners behind them
CORNERS = {"typ": "tt", "min": "ss", "max": "ff"}
COLUMNS = ("typ", "min", "max")

VI_DECK = kit.ROOT / "benches" / "ibis_vi.sp"
VT_DECK = kit.ROOT / "benches" / "ibis_vt.sp"
CELLS = ("tx_driver", "pad_esd", "rx_term", "esd_secondary", "sampler_pair", "rx_clkamp", "rx_bias")
SWEEPS = {"low": "ibis_vi_low.txt", "high": "ibis_vi_high.txt", "rx": "ibis_vi_rx.txt",
          "clock": "ibis_vi_clock.txt"}
CAPACITANCES = ("tx_low_cap", "tx_high_cap", "rx_low_cap", "rx_high_cap", "clock_cap")
SWEEP_NAMES = ("v-sweep", "pin", "gnd_clamp", "power_clamp")
TRACE = "ibis_vt.txt"
TRACE_NAMES = ("time", "v(pad_gnd)", "v(pad_vdd)")

TABLE_STEP_V = 0.06
WINDOW_S = 1.5e-9  # ibis_vt.sp falls 1.5 ns after it rises
WAVEFORM_STEP_S = 2.5e-12  # a few points on each 20 to 80% edge, within the 1000-row limit
FIXTURE_OHM = 50.0
LINE_LIMIT = 80

FILE_NAME = "electrolane.ibs"
COMMAND = "make ibis"
DATA_PINS = 17  # D16 is the spare lane
TX_MODEL = "electrolane_tx"
RX_MODEL = "electrolane_rx"
RX_CLOCK_MODEL = "electrolane_rx_clock"
AMI_FILE = "electrolane_rx.ami"
AMI_LIBRARY = "electrolane_rx.so"

# The smallest eye the pad specification allows (pad_eye_height, 150 mV) sits around the
# middle of the swing into 50 ohm to ground, a quarter of the supply.
EYE_HEIGHT_V = 0.150


class IbisError(kit.SimulationError):
    pass


# SWEEP OUTPUT

def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise IbisError(f"no bench output {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise IbisError(f"{path.name} is empty")
    header = lines[0].split()
    if header != list(names):
        raise IbisError(f"{path.name} holds columns {header}, expected {list(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise IbisError(f"{path.name} line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise IbisError(f"{path.name} line {number} is not numeric: {line.strip()[:60]}") from error
    if len(rows) < 2:
        raise IbisError(f"{path.name} holds fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise IbisError(f"{path.name} holds a value that is not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise IbisError(f"{path.name}: {names[0]} does not rise from row to row")
    return {name: data[:, index] for index, name in enumerate(names)}


def table_voltages(vdd_max, step=TABLE_STEP_V):
    """Common voltage column of the V-I tables, -vdd to 2 vdd of the highest supply in whole steps."""
    count = int(np.ceil(vdd_max / step - 1e-9))
    return np.round(np.arange(-count, 2 * count + 1) * step, 9)


def on_grid(pin_voltages, sweep_voltages, currents):
    """Currents at the given pin voltages, which the sweep must cover."""
    low, high = float(np.min(pin_voltages)), float(np.max(pin_voltages))
    if low < sweep_voltages[0] - 1e-9 or high > sweep_voltages[-1] + 1e-9:
        raise IbisError(f"the sweep spans {sweep_voltages[0]:g} to {sweep_voltages[-1]:g} V, "
                        f"the table needs {low:g} to {high:g} V")
    return np.interp(pin_voltages, sweep_voltages, currents)


def without_clamps(sweep):
    """Pin current less the protection's current, as IBIS keeps the clamps out of the pull-up and pull-down."""
    return sweep["pin"] - sweep["gnd_clamp"] - sweep["power_clamp"]


def driver_tables(low, high, vdd, voltages):
    """Pull-down, pull-up and clamp currents into the pin on the table voltages.

    The pull-up and POWER clamp tables are read at the pin voltage vdd minus the table voltage."""
    return {
        "pulldown": on_grid(voltages, low["v-sweep"], without_clamps(low)),
        "pullup": on_grid(vdd - voltages, high["v-sweep"], without_clamps(high)),
        "gnd_clamp": on_grid(voltages, low["v-sweep"], low["gnd_clamp"]),
        "power_clamp": on_grid(vdd - voltages, low["v-sweep"], low["power_clamp"]),
    }


def receiver_tables(sweep, vdd, voltages):
    """Clamp tables of a receiver pad, whose termination to ground joins its GND clamp."""
    return {
        "gnd_clamp": on_grid(voltages, sweep["v-sweep"], sweep["pin"] - sweep["power_clamp"]),
        "power_clamp": on_grid(vdd - voltages, sweep["v-sweep"], sweep["power_clamp"]),
    }


# WAVEFORMS

def waveform_times(window=WINDOW_S, step=WAVEFORM_STEP_S):
    return np.arange(0.0, window + step / 2, step)


def edge_window(trace, edge, fixture, window=WINDOW_S):
    """Time from the window's start and the pad voltage, at the transient's own points."""
    time = trace["time"]
    if time[-1] < 2 * window - 1e-15:
        raise IbisError(f"the transient ends at {time[-1]:g} s, before the falling window ends")
    start = 0.0 if edge == "rising" else window
    inside = (time >= start - 1e-15) & (time <= start + window + 1e-15)
    return time[inside] - start, trace[f"v(pad_{fixture})"][inside]


def waveforms(trace, window=WINDOW_S, step=WAVEFORM_STEP_S):
    """Rising and falling pad voltages of both fixtures, each edge in a window of its own."""
    times = waveform_times(window, step)
    edges = {}
    for edge in ("rising", "falling"):
        for fixture in ("gnd", "vdd"):
            time, volts = edge_window(trace, edge, fixture, window)
            edges[(edge, fixture)] = np.interp(times, time, volts)
    return edges


def crossing(times, volts, level, rising):
    """First time the waveform passes level in its direction."""
    passed = volts >= level if rising else volts <= level
    if passed[0] or not passed.any():
        raise IbisError(f"the waveform does not cross {level:.4g} V once in its direction")
    index = int(np.argmax(passed))
    before, after = volts[index - 1], volts[index]
    return times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])


def ramp(times, volts):
    """dV and dt of the 20 to 80% part of an edge, between the window's first and last levels."""
    start, end = float(volts[0]), float(volts[-1])
    swing = end - start
    if abs(swing) < 1e-3:
        raise IbisError(f"the waveform moves only {swing * 1e3:.3g} mV")
    rising = swing > 0
    early = crossing(times, volts, start + 0.2 * swing, rising)
    late = crossing(times, volts, start + 0.8 * swing, rising)
    return abs(0.6 * swing), late - early


# BENCHES

def measure(corner_name, tag=None):
    """Run both benches at one corner and return its tables, waveforms, ramp and pad capacitances."""
    entry = kit.corner(corner_name)
    folder = kit.run_folder(tag or f"ibis-{corner_name}")
    run = kit.Run(folder, kit.header(corner_name), kit.cell_netlist(CELLS))
    for name in list(SWEEPS.values()) + [TRACE]:
        (run.folder / name).unlink(missing_ok=True)
    capacitances = run.simulate(VI_DECK)
    run.simulate(VT_DECK)
    return read_corner(run.folder, entry, capacitances)


def read_corner(folder, entry, capacitances):
    """One corner's results from the bench outputs in folder."""
    for name in CAPACITANCES:
        if name not in capacitances:
            raise IbisError(f"the V-I bench printed no {name}")
        if not np.isfinite(capacitances[name]) or capacitances[name] <= 0:
            raise IbisError(f"the V-I bench printed {name} = {capacitances[name]}, not a capacitance")
    sweeps = {key: read_columns(Path(folder) / name, SWEEP_NAMES) for key, name in SWEEPS.items()}
    trace = read_columns(Path(folder) / TRACE, TRACE_NAMES)
    return {
        "vdd": float(entry["vdd"]),
        "temp": float(entry["temp"]),
        "sweeps": sweeps,
        "waveforms": waveforms(trace),
        "ramp": {edge: ramp(*edge_window(trace, edge, "gnd")) for edge in ("rising", "falling")},
        # The driver's capacitance changes with its state and the samplers' with the clock's,
        # so C_comp takes the mean of the two.
        "tx_cap": (capacitances["tx_low_cap"] + capacitances["tx_high_cap"]) / 2,
        "rx_cap": (capacitances["rx_low_cap"] + capacitances["rx_high_cap"]) / 2,
        "clock_cap": capacitances["clock_cap"],
    }


# WRITER

def number(value):
    if value is None:
        return "NA"
    if not np.isfinite(value):
        raise IbisError(f"value {value} is not finite")
    return f"{float(value):.6g}"


def c_comp(results, key):
    """C_comp's typ at tt, and min and max as the smallest and largest of the three corners.

    IBIS orders C_comp by value, not by corner, and a corner's capacitance need not follow its
    speed, so the slow corner's value does not stand in min unless it is the smallest."""
    measured = [column for column in COLUMNS if results.get(column)]
    if measured != ["typ"] and measured != list(COLUMNS):
        raise IbisError(f"C_comp needs the typ corner alone or all three, got {', '.join(measured)}")
    values = []
    for column in measured:
        value = results[column].get(key)
        if not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
            raise IbisError(f"{key} of the {column} column is {value!r}, not a capacitance")
        values.append(float(value))
    if len(values) == 1:
        return values[0], None, None
    return values[0], min(values), max(values)


def typ_min_max(results, pick):
    """One value per column; NA for a column that was not measured."""
    values = [pick(results[column]) if results.get(column) else None for column in COLUMNS]
    return " ".join(f"{number(value):>12}" for value in values)


def table_block(keyword, scale, columns, scale_label, value_label):
    """A keyword and its table, the scale first, then the typ, min and max columns."""
    lines = [f"[{keyword}]", f"| {scale_label:<12} " + " ".join(f"{value_label + '(' + c + ')':>14}" for c in COLUMNS)]
    for index, point in enumerate(scale):
        values = [columns[c][index] if columns.get(c) is not None else None for c in COLUMNS]
        lines.append(f"{number(point):>14} " + " ".join(f"{number(value):>14}" for value in values))
    return lines


def corner_tables(results, pick):
    return {column: pick(results[column]) for column in COLUMNS if results.get(column)}


def ramp_text(results, edge):
    parts = []
    for column in COLUMNS:
        if results.get(column):
            dv, dt = results[column]["ramp"][edge]
            parts.append(f"{dv:.4f}/{dt * 1e12:.2f}p")
        else:
            parts.append("NA")
    return f"dV/dt_{edge[0]}  " + " ".join(f"{part:>16}" for part in parts)


def waveform_block(results, edge, fixture):
    keyword = f"{edge.capitalize()} Waveform"
    lines = [f"[{keyword}]", f"R_fixture = {number(FIXTURE_OHM)}"]
    if fixture == "gnd":
        lines.append("V_fixture = 0")
        lines += [f"V_fixture_{column} = 0" for column in ("min", "max") if results.get(column)]
    else:
        lines.append(f"V_fixture = {number(results['typ']['vdd'])}")
        lines += [f"V_fixture_{column} = {number(results[column]['vdd'])}"
                  for column in ("min", "max") if results.get(column)]
    columns = corner_tables(results, lambda corner: corner["waveforms"][(edge, fixture)])
    table = table_block(keyword, waveform_times(), columns, "time", "V")
    return lines + table[1:]


def vi_blocks(results, tables_of, keywords, voltages):
    lines = []
    for keyword, key in keywords:
        columns = corner_tables(results, lambda corner: tables_of(corner)[key])
        lines += table_block(keyword, voltages, columns, "voltage", "I") + [""]
    return lines


def model_head(name, results, model_type, cap_key):
    values = " ".join(f"{number(value):>12}" for value in c_comp(results, cap_key))
    return [f"[Model] {name}", f"Model_type   {model_type}", f"C_comp       {values}"]


def ranges(results):
    return ["[Voltage Range] " + typ_min_max(results, lambda corner: corner["vdd"]),
            "[Temperature Range] " + typ_min_max(results, lambda corner: corner["temp"]), ""]


def tx_model(results, voltages):
    vdd = results["typ"]["vdd"]
    lines = model_head(TX_MODEL, results, "Output", "tx_cap")
    lines += [f"Vmeas = {number(vdd / 4)}", f"Rref = {number(FIXTURE_OHM)}", "Cref = 0", "Vref = 0", ""]
    lines += ranges(results)

    def tables_of(corner):
        sweeps = corner["sweeps"]
        return driver_tables(sweeps["low"], sweeps["high"], corner["vdd"], voltages)

    lines += ["| The clamp currents are taken out of the pull-down and pull-up tables."]
    lines += vi_blocks(results, tables_of, (("Pulldown", "pulldown"), ("Pullup", "pullup"),
                                            ("GND Clamp", "gnd_clamp"), ("POWER Clamp", "power_clamp")), voltages)
    lines += ["| 20 to 80% of each edge into the 50 ohm fixture to ground", "[Ramp]",
              "| variable  " + " ".join(f"{c:>16}" for c in COLUMNS),
              ramp_text(results, "rising"), ramp_text(results, "falling"), f"R_load = {number(FIXTURE_OHM)}", ""]
    for fixture in ("gnd", "vdd"):
        for edge in ("rising", "falling"):
            lines += waveform_block(results, edge, fixture) + [""]
    return lines


def rx_model(results, voltages, name, algorithmic, sweep="rx", cap_key="rx_cap"):
    vdd = results["typ"]["vdd"]
    lines = model_head(name, results, "Input", cap_key)
    lines += [f"Vinl = {number(vdd / 4 - EYE_HEIGHT_V / 2)}", f"Vinh = {number(vdd / 4 + EYE_HEIGHT_V / 2)}", ""]
    lines += ranges(results)
    lines += ["| The 50 ohm termination to ground is part of the GND clamp table."]
    lines += vi_blocks(results, lambda corner: receiver_tables(corner["sweeps"][sweep], corner["vdd"], voltages),
                       (("GND Clamp", "gnd_clamp"), ("POWER Clamp", "power_clamp")), voltages)
    if algorithmic:
        lines += ["[Algorithmic Model]", f"Executable Linux_gcc_64 {AMI_LIBRARY} {AMI_FILE}",
                  "[End Algorithmic Model]", ""]
    return lines


def component(name, pins):
    lines = [f"[Component] {name}", "[Manufacturer] electrolane",
             "| The 12 mm package line is modelled on its own, so the pins carry",
             "| no package parasitics.",
             "[Package]", "| variable       typ          min          max",
             "R_pkg             0           NA           NA",
             "L_pkg             0           NA           NA",
             "C_pkg             0           NA           NA",
             "",
             "[Pin]  signal_name      model_name"]
    lines += [f"{pin:<6} {signal:<16} {model}" for pin, signal, model in pins]
    return lines + [""]


def pins(prefix, data_model, clock_model):
    rows = [(f"D{index}", f"{prefix}_data{index}", data_model) for index in range(DATA_PINS)]
    rows.append(("CK", f"{prefix}_clock", clock_model))
    return rows + [("VDD", "vdd", "POWER"), ("VSS", "vss", "GND")]


def text(results):
    """The whole IBIS file from the results of each column; typ is required."""
    if not results.get("typ"):
        raise IbisError("no typical corner")
    measured = [results[column] for column in COLUMNS if results.get(column)]
    voltages = table_voltages(max(corner["vdd"] for corner in measured))
    corner_note = ", ".join(f"{column} {CORNERS[column]}" for column in COLUMNS if results.get(column))
    lines = [
        f"| Generated by {COMMAND} (python/electrolane/ibis.py) from the benches",
        "| ibis_vi.sp and ibis_vt.sp; edit those, not this file.",
        "[IBIS Ver] 7.0",
        "[Comment Char] |_char",
        f"[File Name] {FILE_NAME}",
        "[File Rev] 1.0",
        "[Source] ngspice benches of the electrolane schematic netlists in IHP SG13G2",
        "[Notes]",
        f"Columns and corners: {corner_note}.",
        "The min column is the slow corner (ss process, low supply, hot) and the",
        "max column the fast one (ff process, high supply, cold), except that the",
        "pad capacitance's min and max are the smallest and largest of the three",
        "corners' values, as IBIS orders them. A receiver pad's capacitance holds",
        "its secondary protection and the input gates behind it. The receiver's",
        "data pads carry the IBIS-AMI model electrolane_rx.",
        "",
    ]
    lines += component("electrolane_tx", pins("tx", TX_MODEL, TX_MODEL))
    lines += component("electrolane_rx", pins("rx", RX_MODEL, RX_CLOCK_MODEL))
    lines += tx_model(results, voltages)
    lines += rx_model(results, voltages, RX_MODEL, algorithmic=True)
    lines += rx_model(results, voltages, RX_CLOCK_MODEL, algorithmic=False, sweep="clock", cap_key="clock_cap")
    lines += ["[End]"]
    body = "\n".join(lines) + "\n"
    check_width(body)
    return body


def check_width(body, limit=LINE_LIMIT):
    for index, line in enumerate(body.splitlines(), 1):
        if len(line) > limit:
            raise IbisError(f"line {index} is {len(line)} characters, over IBIS's {limit}")


def generate(out, corners=None):
    """Measure each column's corner and write the IBIS file to out."""
    corners = corners or CORNERS
    results = {column: measure(corner_name) for column, corner_name in corners.items()}
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text(results))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="IBIS file of the TX driver and receiver pads")
    parser.add_argument("--out", default=str(kit.ROOT / "build" / "package" / FILE_NAME))
    parser.add_argument("--typ-only", action="store_true", help="the tt corner alone, min and max NA")
    arguments = parser.parse_args(argv)
    corners = {"typ": CORNERS["typ"]} if arguments.typ_only else CORNERS
    results = generate(arguments.out, corners)
    typ = results["typ"]
    for edge in ("rising", "falling"):
        dv, dt = typ["ramp"][edge]
        print(f"ramp_{edge} = {dv:.4f} V / {dt * 1e12:.2f} ps")
    print(f"tx_c_comp_ff = {typ['tx_cap'] * 1e15:.1f}")
    print(f"rx_c_comp_ff = {typ['rx_cap'] * 1e15:.1f}")
    print(f"rx_clock_c_comp_ff = {typ['clock_cap'] * 1e15:.1f}")
    print(f"written: {arguments.out}")


if __name__ == "__main__":
    main()
