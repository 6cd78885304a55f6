"""Package channel of the data and clock lanes: fitted RLGC values, SPICE ladders and S-parameters."""

import math
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.linalg

from electrolane import kit

PARAMETERS = Path(__file__).with_name("channel.toml")
LIGHT = 299792458.0
REFERENCE = 50.0  # ohm, every port

# TARGETS AT 1 GHZ
FREQUENCY = 1e9
INSERTION_LOSS_DB = 4.0
FEXT_DB = -24.0
SECTION_DELAY = 2e-12

# LINE ORDER
VICTIM, LEFT, RIGHT = 0, 1, 2
NEIGHBOURS = np.array([[0, 1, 1], [1, 0, 0], [1, 0, 0]], dtype=float)

# The spare's wire at the edge of the group, with lane 15 its one neighbour
SPARE, INNER = 0, 1
EDGE_NEIGHBOURS = np.array([[0, 1], [1, 0]], dtype=float)

# PULSE
UNIT = 500e-12
EDGE = 50e-12
START = 100e-12
WINDOW = 32e-9
STEP = 1e-12


@dataclass(frozen=True)
class Parameters:
    length: float  # m
    inductance: float  # H/m, high-frequency self inductance, coupled by K
    capacitance: float  # F/m, to ground and to the neighbours
    resistance: float  # ohm/m, skin network at high frequency
    skin_resistance: tuple  # ohm/m, one per branch
    skin_inductance: tuple  # H/m, one per branch
    dielectric_capacitance: float  # F/m
    dielectric_time: float  # s
    inductive_coupling: float
    capacitive_coupling: float


# FILE FORMAT
# Each key maps to its field and the factor from file units to SI.
SCHEMA = {
    "length_mm": ("length", 1e-3),
    "line": {
        "inductance_nh_per_mm": ("inductance", 1e-6),
        "capacitance_pf_per_mm": ("capacitance", 1e-9),
        "resistance_ohm_per_mm": ("resistance", 1e3),
    },
    "skin": {
        "resistance_ohm_per_mm": ("skin_resistance", 1e3),
        "inductance_nh_per_mm": ("skin_inductance", 1e-6),
    },
    "dielectric": {
        "capacitance_pf_per_mm": ("dielectric_capacitance", 1e-9),
        "time_constant_ps": ("dielectric_time", 1e-12),
    },
    "coupling": {
        "inductive": ("inductive_coupling", 1.0),
        "capacitive": ("capacitive_coupling", 1.0),
    },
}
LISTS = {"skin_resistance", "skin_inductance"}
NOTES = {
    "line.inductance_nh_per_mm": "self, coupled to the neighbours by K",
    "line.capacitance_pf_per_mm": "to ground and the neighbours",
    "line.resistance_ohm_per_mm": "skin network at high frequency",
    "skin.resistance_ohm_per_mm": "series R-L branches across the line resistance",
    "dielectric.time_constant_ps": "corner at 1 GHz",
    "coupling.capacitive": "of the self capacitance, to each neighbour",
}

# With a neighbour on each side the victim keeps a positive ground capacitance only below
# kC = 1/2, and the inductance matrix stays positive definite only below kL = 1/sqrt(2).
# Every line keeps the same self capacitance, so a line with one neighbour has C (1 - kC)
# to ground, since the share that a second neighbour would take ends on ground instead.
COUPLING_LIMIT = {"inductive_coupling": 1 / math.sqrt(2), "capacitive_coupling": 0.5}


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"channel parameter {name} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"channel parameter {name} must be positive and finite, got {value!r}")
    return float(value)


def parse(table):
    """Parameters from a table as read from channel.toml, with every key checked."""
    fields = {}

    def walk(schema, node, prefix):
        if not isinstance(node, dict):
            raise ValueError(f"channel parameter {prefix.rstrip('.')} must be a table, got {node!r}")
        for key in node:
            if key not in schema:
                raise ValueError(f"unknown channel parameter {prefix}{key}")
        for key, entry in schema.items():
            name = prefix + key
            if key not in node:
                raise ValueError(f"channel parameter {name} is missing")
            if isinstance(entry, dict):
                walk(entry, node[key], name + ".")
                continue
            field, scale = entry
            value = node[key]
            if field in LISTS:
                if not isinstance(value, list) or not value:
                    raise ValueError(f"channel parameter {name} must be a non-empty list of numbers, got {value!r}")
                fields[field] = tuple(_number(f"{name}[{index}]", item) * scale for index, item in enumerate(value))
            else:
                fields[field] = _number(name, value) * scale

    walk(SCHEMA, table, "")
    if len(fields["skin_resistance"]) != len(fields["skin_inductance"]):
        raise ValueError("channel parameters skin.resistance_ohm_per_mm and skin.inductance_nh_per_mm "
                         "must have the same length")
    for field, limit in COUPLING_LIMIT.items():
        if fields[field] >= limit:
            key = "coupling." + field.split("_")[0]
            raise ValueError(f"channel parameter {key} must be below {limit:.3f}, got {fields[field]}")
    return Parameters(**fields)


def load(path=PARAMETERS):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"channel parameters {path} are not valid TOML: {error}") from error
    return parse(table)


def dump(parameters):
    """channel.toml text for a set of parameters."""
    values = {}
    for table, entries in SCHEMA.items():
        if not isinstance(entries, dict):
            field, scale = entries
            values[table] = getattr(parameters, field) / scale
            continue
        for key, (field, scale) in entries.items():
            value = getattr(parameters, field)
            values[f"{table}.{key}"] = [item / scale for item in value] if field in LISTS else value / scale

    def text(value):
        if isinstance(value, list):
            return "[" + ", ".join(f"{item:.6g}" for item in value) + "]"
        return f"{value:.6g}"

    def line(name, key):
        note = f"  # {NOTES[name]}" if name in NOTES else ""
        return f"{key} = {text(values[name])}{note}"

    lines = [line("length_mm", "length_mm")]
    for table, entries in SCHEMA.items():
        if isinstance(entries, dict):
            lines += ["", f"[{table}]"]
            lines += [line(f"{table}.{key}", key) for key in entries]
    return "\n".join(lines) + "\n"


# PER-UNIT-LENGTH MATRICES
def skin_impedance(parameters, frequencies):
    """Series impedance of the skin network in ohm/m: R in parallel with series R-L branches."""
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    admittance = np.full(omega.shape, 1 / parameters.resistance, dtype=complex)
    for resistance, inductance in zip(parameters.skin_resistance, parameters.skin_inductance):
        admittance += 1 / (resistance + 1j * omega * inductance)
    return 1 / admittance


def inductance_matrix(parameters, neighbours=NEIGHBOURS):
    return parameters.inductance * (np.eye(len(neighbours)) + parameters.inductive_coupling * neighbours)


def capacitance_matrix(parameters, neighbours=NEIGHBOURS):
    return parameters.capacitance * (np.eye(len(neighbours)) - parameters.capacitive_coupling * neighbours)


def impedance_matrix(parameters, frequencies, neighbours=NEIGHBOURS):
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    skin = skin_impedance(parameters, frequencies)
    inductance = inductance_matrix(parameters, neighbours)
    return skin[:, None, None] * np.eye(len(neighbours)) + 1j * omega[:, None, None] * inductance


def admittance_matrix(parameters, frequencies, neighbours=NEIGHBOURS):
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    dielectric = 1j * omega * parameters.dielectric_capacitance / (1 + 1j * omega * parameters.dielectric_time)
    capacitance = capacitance_matrix(parameters, neighbours)
    return dielectric[:, None, None] * np.eye(len(neighbours)) + 1j * omega[:, None, None] * capacitance


def characteristic_impedance(parameters):
    """Lossless characteristic impedance matrix at high frequency, ohm."""
    inductance = inductance_matrix(parameters)
    root = scipy.linalg.sqrtm(inductance @ capacitance_matrix(parameters)).real
    return np.linalg.solve(root, inductance)


def modal_delays(parameters):
    """Delay of each propagation mode at high frequency, slowest last."""
    capacitance = capacitance_matrix(parameters) + parameters.dielectric_capacitance * np.eye(3)
    squares = np.linalg.eigvals(inductance_matrix(parameters) @ capacitance).real
    return np.sort(np.sqrt(squares)) * parameters.length


def section_count(parameters):
    # The skin branches' inductance is left out, because it acts only below the branch
    # corners, where a section is electrically tiny.
    return int(modal_delays(parameters)[-1] // SECTION_DELAY) + 1


# ANALYTIC S-PARAMETERS
def line_admittance(parameters, frequencies, neighbours=NEIGHBOURS):
    """Admittance matrix of the coupled lines, near ends then far ends, each in the order of
    neighbours (victim, left, right by default)."""
    impedance = impedance_matrix(parameters, frequencies, neighbours)
    admittance = admittance_matrix(parameters, frequencies, neighbours)

    # Chain matrix through the modes of ZY. cosh(g l) and sinh(g l) / g are even in g,
    # so the branch of the square root does not matter, and both stay finite at DC.
    squares, modes = np.linalg.eig(impedance @ admittance)
    inverse = np.linalg.inv(modes)
    root = np.sqrt(squares)
    length = parameters.length
    ratio = np.where(root == 0, length, np.sinh(root * length) / np.where(root == 0, 1, root))
    cosh = np.cosh(root * length)

    # YZ is the transpose of ZY, so its modes are the transposed inverse
    current_modes, current_inverse = np.swapaxes(inverse, 1, 2), np.swapaxes(modes, 1, 2)
    a = modes @ (cosh[:, :, None] * inverse)
    b = -modes @ (ratio[:, :, None] * inverse) @ impedance
    c = -current_modes @ (ratio[:, :, None] * current_inverse) @ admittance
    d = current_modes @ (cosh[:, :, None] * current_inverse)
    inverse_b = np.linalg.inv(b)
    near = -inverse_b @ a
    return np.block([[near, inverse_b], [-(c + d @ near), -d @ inverse_b]])


def _network(frequencies, admittance, name):
    import skrf

    frequency = skrf.Frequency.from_f(np.asarray(frequencies, dtype=float), unit="hz")
    return skrf.Network(frequency=frequency, s=skrf.network.y2s(admittance, REFERENCE), z0=REFERENCE, name=name)


def data_network(frequencies, parameters=None):
    """Six-port of the data lines, ports victim, left, right at the near end, then the same at the far end."""
    parameters = parameters or load()
    return _network(frequencies, line_admittance(parameters, frequencies), "channel_data")


def edge_network(frequencies, parameters=None):
    """Four-port of the spare's wire and lane 15, ports spare and lane 15 at the near end, then at the far end."""
    parameters = parameters or load()
    admittance = line_admittance(parameters, frequencies, EDGE_NEIGHBOURS)
    return _network(frequencies, admittance, "channel_edge")


def responses(frequencies, parameters=None):
    """Victim through, and FEXT and NEXT from the left neighbour, as complex S."""
    data = data_network(frequencies, parameters).s
    return {
        "victim": data[:, 3 + VICTIM, VICTIM],
        "fext": data[:, 3 + VICTIM, LEFT],
        "next": data[:, VICTIM, LEFT],
    }


def figures(parameters=None):
    """Insertion loss of the victim, FEXT and NEXT at 1 GHz, in dB."""
    values = responses([FREQUENCY], parameters)
    return {
        "insertion_loss_db": -20 * math.log10(abs(values["victim"][0])),
        "fext_db": 20 * math.log10(abs(values["fext"][0])),
        "next_db": 20 * math.log10(abs(values["next"][0])),
    }


def edge_responses(frequencies, parameters=None):
    """Spare through, and FEXT and NEXT on the spare from lane 15, as complex S."""
    s = edge_network(frequencies, parameters).s
    return {"spare": s[:, 2 + SPARE, SPARE], "fext": s[:, 2 + SPARE, INNER], "next": s[:, SPARE, INNER]}


def edge_figures(parameters=None):
    """Insertion loss of the spare and its FEXT and NEXT from lane 15 at 1 GHz, in dB."""
    values = edge_responses([FREQUENCY], parameters)
    return {
        "spare_insertion_loss_db": -20 * math.log10(abs(values["spare"][0])),
        "spare_fext_db": 20 * math.log10(abs(values["fext"][0])),
        "spare_next_db": 20 * math.log10(abs(values["next"][0])),
    }


# PULSE RESPONSE
def pulse_spectrum(frequencies, amplitude=1.0, width=UNIT, edge=EDGE, start=START):
    """Fourier transform of a trapezoid that starts rising at start and is width wide at half height."""
    frequencies = np.asarray(frequencies, dtype=float)
    centre = start + edge / 2 + width / 2
    return (amplitude * width * np.sinc(frequencies * width) * np.sinc(frequencies * edge)
            * np.exp(-2j * np.pi * frequencies * centre))


def pulse_frequencies(step=STEP):
    """Frequencies at which pulse_response wants S21, the FFT grid of WINDOW sampled at step."""
    return np.fft.rfftfreq(int(round(WINDOW / step)), step)


def pulse_response(transfer, step=STEP, amplitude=1.0, width=UNIT, edge=EDGE, start=START):
    """Load voltage of a trapezoidal source pulse behind 50 ohm into 50 ohm, with S21 given at
    pulse_frequencies(step). Returns times and volts."""
    transfer = np.asarray(transfer, dtype=complex)
    frequencies = pulse_frequencies(step)
    if transfer.shape != frequencies.shape:
        raise ValueError(f"transfer has shape {transfer.shape}, expected {frequencies.shape} "
                         f"from pulse_frequencies({step:g})")
    if not np.all(np.isfinite(transfer)):
        raise ValueError("transfer holds values that are not finite")
    samples = int(round(WINDOW / step))
    spectrum = transfer * pulse_spectrum(frequencies, amplitude, width, edge, start)

    # Source and load are both 50 ohm, so the launched wave is half the open-circuit voltage.
    volts = np.fft.irfft(spectrum / 2, samples) / step
    return np.arange(samples) * step, volts


def analytic_pulses(parameters=None, step=STEP):
    """Pulse responses from the analytic S-parameters, keyed as in responses()."""
    values = responses(pulse_frequencies(step), parameters)
    result = {}
    for key, transfer in values.items():
        times, result[key] = pulse_response(transfer, step)
    return times, result


# SPICE LADDERS
def _value(number):
    return f"{number:.6g}"


def _ladder(parameters, name, ports, neighbours=NEIGHBOURS, symbols="vlr"):
    """Coupled ladder of the lines in neighbours, named by symbols, with ports {line: (near, far)}."""
    sections = section_count(parameters)
    piece = parameters.length / sections
    lines_in = range(len(neighbours))
    pairs = [(first, second) for first in lines_in for second in lines_in if first < second]

    def node(line, index):
        if index == 0:
            return ports[line][0]
        if index == sections:
            return ports[line][1]
        return f"{symbols[line]}{index}"

    names = [ports[line][0] for line in ports] + [ports[line][1] for line in ports]
    lines = [f".subckt {name} {' '.join(names)} ref"]
    count = 0
    for index in range(sections + 1):
        weight = 0.5 if index in (0, sections) else 1.0

        # shunt at each node
        for line in lines_in:
            symbol, here = symbols[line], node(line, index)
            ground = parameters.capacitance * (1 - parameters.capacitive_coupling * neighbours[line].sum()) * piece * weight
            dielectric = parameters.dielectric_capacitance * piece * weight
            lines.append(f"C{symbol}{index} {here} ref {_value(ground)}")
            lines.append(f"C{symbol}{index}d {here} {symbol}{index}d {_value(dielectric)}")
            lines.append(f"R{symbol}{index}d {symbol}{index}d ref {_value(parameters.dielectric_time / dielectric)}")
            count += 3
        mutual = parameters.capacitance * parameters.capacitive_coupling * piece * weight
        for first, second in pairs:
            if neighbours[first, second]:
                pair = symbols[first] + symbols[second]
                lines.append(f"C{pair}{index}m {node(first, index)} {node(second, index)} {_value(mutual)}")
                count += 1
        if index == sections:
            break

        # series into the next node
        for line in lines_in:
            symbol = symbols[line]
            here, there, middle = node(line, index), node(line, index + 1), f"{symbol}{index}s"
            lines.append(f"R{symbol}{index} {here} {middle} {_value(parameters.resistance * piece)}")
            branches = zip(parameters.skin_resistance, parameters.skin_inductance)
            for branch, (resistance, inductance) in enumerate(branches, 1):
                inner = f"{symbol}{index}b{branch}"
                lines.append(f"R{inner} {here} {inner} {_value(resistance * piece)}")
                lines.append(f"L{inner} {inner} {middle} {_value(inductance * piece)}")
            lines.append(f"L{symbol}{index} {middle} {there} {_value(parameters.inductance * piece)}")
            count += 2 + 2 * len(parameters.skin_resistance)

        # Lines that are not neighbours get an explicit zero coupling, because ngspice reports
        # every section's group of inductors as an incomplete set of couplings otherwise.
        for first, second in pairs:
            coupling = parameters.inductive_coupling if neighbours[first, second] else 0
            pair = symbols[first] + symbols[second]
            lines.append(f"K{pair}{index} L{symbols[first]}{index} L{symbols[second]}{index} {_value(coupling)}")
            count += 1
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", count, sections


def data_subckt(parameters=None):
    """SPICE text of channel_data with its element and section counts."""
    ports = {VICTIM: ("victim_near", "victim_far"), LEFT: ("left_near", "left_far"), RIGHT: ("right_near", "right_far")}
    return _ladder(parameters or load(), "channel_data", ports)


def edge_subckt(parameters=None):
    """SPICE text of channel_edge, the spare's wire at the edge of the group beside lane 15."""
    ports = {SPARE: ("spare_near", "spare_far"), INNER: ("inner_near", "inner_far")}
    return _ladder(parameters or load(), "channel_edge", ports, EDGE_NEIGHBOURS, "si")


def write_data(path, parameters=None):
    text, count, sections = data_subckt(parameters)
    Path(path).write_text(f"* package channel, three coupled data lines, {sections} sections, {count} elements\n" + text)
    return Path(path)


def write_edge(path, parameters=None):
    text, count, sections = edge_subckt(parameters)
    Path(path).write_text(f"* package channel, spare line and lane 15 at the edge, {sections} sections, "
                          f"{count} elements\n" + text)
    return Path(path)


def write(folder, parameters=None):
    """channel_data.spice and channel_edge.spice in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameters = parameters or load()
    return write_data(folder / "channel_data.spice", parameters), write_edge(folder / "channel_edge.spice", parameters)


# LADDER IN NGSPICE
LADDER_DECK = """channel pulse and AC responses
.include channel_data.spice

* victim driven
Vthrough through_source 0 PULSE(0 1 {start} {edge} {edge} {flat} 1) AC 1
Rthrough through_source through_victim_near 50
Xthrough through_victim_near through_left_near through_right_near through_victim_far through_left_far through_right_far 0 channel_data
Rthrough_left_near through_left_near 0 50
Rthrough_right_near through_right_near 0 50
Rthrough_victim_far through_victim_far 0 50
Rthrough_left_far through_left_far 0 50
Rthrough_right_far through_right_far 0 50

* left neighbour driven
Vcross cross_source 0 PULSE(0 1 {start} {edge} {edge} {flat} 1) AC 1
Rcross cross_source cross_left_near 50
Xcross cross_victim_near cross_left_near cross_right_near cross_victim_far cross_left_far cross_right_far 0 channel_data
Rcross_victim_near cross_victim_near 0 50
Rcross_right_near cross_right_near 0 50
Rcross_victim_far cross_victim_far 0 50
Rcross_left_far cross_left_far 0 50
Rcross_right_far cross_right_far 0 50

.control
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
wrdata pulses.txt {vectors}
ac lin {points} {low} {high}
wrdata transfers.txt {vectors}
.endc
.end
"""
COLUMNS = {"victim": "v(through_victim_far)", "fext": "v(cross_victim_far)", "next": "v(cross_victim_near)"}
AC_POINTS = 10
AC_BAND = (0.5e9, 5e9)


@dataclass
class LadderRun:
    times: np.ndarray
    pulses: dict  # load volts for a 1 V source pulse, keyed as in responses()
    frequencies: np.ndarray
    transfers: dict  # S-parameters, twice the load voltage of a 1 V source


def read_table(path, scale, names):
    """Columns of an ngspice wrdata file, checked against its header."""
    path = Path(path)
    if not path.is_file():
        raise kit.SimulationError(f"ngspice wrote no waveforms at {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise kit.SimulationError(f"{path} is empty")
    header = [name.lower() for name in lines[0].split()]
    if header != [scale] + list(names):
        raise kit.SimulationError(f"{path} has columns {header}, expected {[scale] + list(names)}")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise kit.SimulationError(f"{path} holds a line that is not numbers: {error}") from error
    if table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise kit.SimulationError(f"{path} holds {table.shape[1]} columns or values that are not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise kit.SimulationError(f"{path} has {scale} points out of order")
    return table


def read_pulses(path):
    """Times and waveforms written by the ladder deck, keyed as in responses()."""
    table = read_table(path, "time", COLUMNS.values())
    if table.shape[0] < 100:
        raise kit.SimulationError(f"{path} holds only {table.shape[0]} time points")
    return table[:, 0], {key: table[:, 1 + index] for index, key in enumerate(COLUMNS)}


def read_transfers(path):
    """Frequencies and S-parameters from the ladder deck's AC run, keyed as in responses()."""
    names = [name for name in COLUMNS.values() for _ in range(2)]
    table = read_table(path, "frequency", names)
    if table.shape[0] != AC_POINTS:
        raise kit.SimulationError(f"{path} holds {table.shape[0]} frequencies, expected {AC_POINTS}")
    transfers = {key: 2 * (table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]) for index, key in enumerate(COLUMNS)}
    return table[:, 0], transfers


def simulate_ladder(folder, parameters=None, stop=8e-9, step=2e-12, timeout=600):
    """Pulse and AC responses of the written ladders from one ngspice run in folder."""
    folder = Path(folder)
    write(folder, parameters)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = LADDER_DECK.format(start=_value(START), edge=_value(EDGE), flat=_value(UNIT - EDGE), step=_value(step),
                              stop=_value(stop), vectors=" ".join(COLUMNS.values()), points=AC_POINTS,
                              low=_value(AC_BAND[0]), high=_value(AC_BAND[1]))
    (folder / "ladder.sp").write_text(deck)
    for name in ("pulses.txt", "transfers.txt"):
        (folder / name).unlink(missing_ok=True)
    try:
        result = subprocess.run(["ngspice", "-b", "ladder.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except FileNotFoundError as error:
        raise kit.SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise kit.SimulationError(f"ngspice timed out after {timeout} s in {folder}") from error
    text = result.stdout + result.stderr
    log = folder / "ladder.log"
    log.write_text(text)
    if result.returncode != 0:
        raise kit.SimulationError(f"ngspice exited {result.returncode}, see {log}")
    for line in text.splitlines():
        if line.lower().startswith("error") or "timestep too small" in line.lower():
            raise kit.SimulationError(f"{line.strip()} (see {log})")
    times, pulses = read_pulses(folder / "pulses.txt")
    frequencies, transfers = read_transfers(folder / "transfers.txt")
    return LadderRun(times, pulses, frequencies, transfers)


# FIT
def fit(length=12e-3, impedance=50.0, permittivity=3.0, dc_resistance=8.0, loss_tangent=0.02,
        coupling_ratio=0.9, branches=3, band=(10e6, 10e9)):
    """Per-unit-length values that meet the 1 GHz insertion loss and FEXT targets.

    The victim's own entry of the characteristic impedance matrix is held at impedance, and
    permittivity sets the delay of the self inductance and capacitance. The conductor follows
    R_dc * sqrt(1 + j f / f_skin), fitted by the skin branches over band. The self impedance,
    f_skin and kL are then solved for with kC = coupling_ratio * kL.
    """
    from scipy.optimize import fsolve, least_squares

    resistance_dc = dc_resistance / length
    grid = np.concatenate([[0.0], np.geomspace(*band, 200)])

    def skin(corner):
        target = resistance_dc * np.sqrt(1 + 1j * grid / corner)

        def unpack(x):
            values = np.exp(x)
            return values[0], values[1:1 + branches], values[1 + branches:]

        def error(x):
            high, resistances, times = unpack(x)
            admittance = 1 / high + np.sum(1 / (resistances[:, None] * (1 + 2j * np.pi * grid * times[:, None])), 0)
            relative = (1 / admittance - target) / np.abs(target)

            # The DC point weighs 30 times more, so that the lane's DC levels see dc_resistance.
            relative[0] *= 30
            return np.concatenate([relative.real, relative.imag])

        corners = np.geomspace(max(corner, band[0]), band[1] / 3, branches)
        start = np.concatenate([[math.log(abs(target[-1]) * 2)],
                                np.full(branches, math.log(resistance_dc * (branches + 1))),
                                np.log(1 / (2 * np.pi * corners))])
        high, resistances, times = unpack(least_squares(error, start).x)
        return dict(resistance=high, skin_resistance=tuple(resistances), skin_inductance=tuple(resistances * times))

    def build(x):
        own_impedance, corner, coupling = math.exp(x[0]), math.exp(x[1]), x[2]
        capacitance = math.sqrt(permittivity) / (LIGHT * own_impedance)

        # loss tangent met exactly at 1 GHz by one Debye branch
        return Parameters(length=length, inductance=own_impedance * math.sqrt(permittivity) / LIGHT, capacitance=capacitance,
                          **skin(corner), dielectric_capacitance=2 * loss_tangent * capacitance,
                          dielectric_time=1 / (2 * math.pi * FREQUENCY), inductive_coupling=coupling,
                          capacitive_coupling=coupling_ratio * coupling)

    def miss(x):
        parameters = build(x)
        values = figures(parameters)
        return [characteristic_impedance(parameters)[VICTIM, VICTIM] / impedance - 1,
                values["insertion_loss_db"] - INSERTION_LOSS_DB, values["fext_db"] - FEXT_DB]

    solution = fsolve(miss, [math.log(impedance), math.log(20e6), 0.4])
    return build(solution)


# PLOT
def plot(path, parameters=None):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    parameters = parameters or load()
    frequencies = np.linspace(10e6, 5e9, 250)
    values = responses(frequencies, parameters)
    gigahertz = frequencies / 1e9
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=100)
    axes.plot(gigahertz, 20 * np.log10(np.abs(values["victim"])), label="victim S21")
    axes.plot(gigahertz, 20 * np.log10(np.abs(values["fext"])), label="FEXT, one neighbour")
    axes.plot([1, 1], [-INSERTION_LOSS_DB, FEXT_DB], "kx", markersize=9, label="1 GHz targets")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_xlim(0, 5)
    axes.set_ylim(-40, 2)
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower left", fontsize=8)
    title = f"{parameters.length * 1e3:g} mm package channel, {section_count(parameters)} sections"
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return Path(path)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="package channel netlists, figures, plot and fit")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("write", help="write channel_data.spice and channel_edge.spice").add_argument("folder")
    commands.add_parser("plot", help="draw the channel plot").add_argument("path")
    commands.add_parser("figures", help="print the 1 GHz figures of the stored parameters")
    commands.add_parser("fit", help="print channel.toml text fitted afresh")
    arguments = parser.parse_args(argv)

    if arguments.command == "write":
        for path in write(arguments.folder):
            print(path)
    elif arguments.command == "plot":
        print(plot(arguments.path))
    elif arguments.command == "figures":
        parameters = load()
        for key, value in (figures(parameters) | edge_figures(parameters)).items():
            print(f"{key} = {value:.3f}")
        print(f"sections = {section_count(parameters)}")
        print(f"mode_delays_ps = {', '.join(f'{delay * 1e12:.2f}' for delay in modal_delays(parameters))}")
    else:
        sys.stdout.write(dump(fit()))


if __name__ == "__main__":
    main()
