"""Lane model parameter files: channel responses at the RX pad and the block benches' figures."""

import math
import re
from pathlib import Path

import numpy as np

from electrolane import channel, kit

UNIT_PS = 500.0
TAPS = 128
DESKEW_CODES = 256  # coarse 0 fine 0..127, then coarse 1 fine 0..127
JITTER_FLOOR_PS = 8.0
NOISE_FLOOR_MV = 2.0

# PAD AND DRIVER
PAD_F = 200e-15  # pad and ESD at each end
SOURCE_OHM = 50.0  # SST driver
TERMINATION_OHM = 50.0
EDGE_2080_S = 60e-12  # driver edge, like the transistor TX

# A linear ramp spends 60% of its time between 20% and 80%
EDGE_S = EDGE_2080_S / 0.6

# rppd sheet resistance over typical, by resistor corner
RESISTOR_RATIO = {"typ": 1.0, "wcs": 286.0 / 260.0, "bcs": 234.0 / 260.0}

# RESPONSE WINDOW
STEP_PS = 2.0
START_PS = -250.0  # the rising edge starts well inside half a UI before its 50% point
SPAN_UI = 32  # the skin-effect tail is still 1.4 mV a cursor at 12 UI

# FILE LAYOUT
# Key, value count (None for a response of any length), kind
KEYS = [
    ("corner", 1, "word"),
    ("unit_ps", 1, "number"),
    ("pulse_step_ps", 1, "number"),
    ("pulse_start_ps", 1, "number"),
    ("pulse_v", None, "number"),
    ("fext_left_v", None, "number"),
    ("fext_right_v", None, "number"),
    ("pad_high_v", 1, "number"),
    ("pad_low_v", 1, "number"),
    ("vref_taps_v", TAPS, "number"),
    ("offset0_mv", 1, "number"),
    ("offset1_mv", 1, "number"),
    ("aperture_ps", 1, "number"),
    ("deskew_ps", DESKEW_CODES, "number"),
    ("clock_delay_ps", 1, "number"),
    ("ckb_spacing_ps", 1, "number"),
    ("jitter_rms_ps", 1, "number"),
    ("noise_rms_mv", 1, "number"),
    ("deskew_supply_ps", 1, "number"),
]
COUNTS = {key: count for key, count, _ in KEYS}
RESPONSES = ("pulse_v", "fext_left_v", "fext_right_v")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
WORD = re.compile(r"[A-Za-z0-9_.+-]+")

# Figures that write() takes from the block benches
FIGURES = {
    "corner": 1, "pad_high_v": 1, "pad_low_v": 1, "vref_taps_v": TAPS, "offset0_mv": 1, "offset1_mv": 1,
    "aperture_ps": 1, "deskew_ps": DESKEW_CODES, "clock_delay_ps": 1, "ckb_spacing_ps": 1, "deskew_supply_ps": 1,
}
OPTIONAL_FIGURES = {"jitter_rms_ps": JITTER_FLOOR_PS, "noise_rms_mv": NOISE_FLOOR_MV}


class ParameterError(ValueError):
    pass


# CHANNEL RESPONSES

def terminated_transfers(frequencies, parameters=None, resistor_ratio=1.0, pad_f=PAD_F):
    """RX pad voltage of the victim per volt of open-circuit source on the victim, left and right lines.

    Every line has the SST source resistance and a pad at its near end, and a pad and the
    termination at its far end. The lines' admittance matrix is the one behind channel.py's
    scikit-rf S-parameters, so the same RLGC values give both.
    """
    parameters = parameters or channel.load()
    frequencies = np.asarray(frequencies, dtype=float)
    omega = 2 * np.pi * frequencies
    source = SOURCE_OHM * resistor_ratio
    termination = TERMINATION_OHM * resistor_ratio
    admittance = channel.line_admittance(parameters, frequencies)
    near = 1 / source + 1j * omega * pad_f
    far = 1 / termination + 1j * omega * pad_f
    loads = np.concatenate([np.repeat(near[:, None], 3, 1), np.repeat(far[:, None], 3, 1)], axis=1)
    total = admittance + loads[:, :, None] * np.eye(6)[None]
    currents = np.zeros((frequencies.size, 6, 3), dtype=complex)
    for line in (channel.VICTIM, channel.LEFT, channel.RIGHT):
        currents[:, line, line] = 1 / source
    volts = np.linalg.solve(total, currents)
    far_victim = 3 + channel.VICTIM
    return {"victim": volts[:, far_victim, channel.VICTIM], "left": volts[:, far_victim, channel.LEFT],
            "right": volts[:, far_victim, channel.RIGHT]}


def source_pulses(step_s=1e-12, parameters=None, resistor_ratio=1.0, amplitude=1.0, edge_s=EDGE_S,
                  start_s=channel.START, pad_f=PAD_F):
    """RX pad responses to a one-UI trapezoid of the given open-circuit amplitude that starts
    rising at start_s, on the FFT grid of channel.WINDOW. Returns times and a dict of volts
    keyed victim, left and right, and the victim's DC gain."""
    frequencies = channel.pulse_frequencies(step_s)
    transfers = terminated_transfers(frequencies, parameters, resistor_ratio, pad_f)
    spectrum = channel.pulse_spectrum(frequencies, amplitude, UNIT_PS * 1e-12, edge_s, start_s)
    samples = int(round(channel.WINDOW / step_s))
    volts = {key: np.fft.irfft(transfer * spectrum, samples) / step_s for key, transfer in transfers.items()}
    return np.arange(samples) * step_s, volts, float(transfers["victim"][0].real)


def rising_crossing(times, volts, level):
    index = int(np.argmax(volts >= level))
    if index == 0:
        raise ParameterError("the pulse never reaches half the settled swing")
    return float(np.interp(level, volts[index - 1:index + 1], times[index - 1:index + 1]))


def responses(swing_v, resistor_ratio=1.0, step_ps=STEP_PS, start_ps=START_PS, span_ui=SPAN_UI, parameters=None):
    """pulse_v, fext_left_v and fext_right_v for a settled pad swing, on the file's time grid.

    t = 0 is the 50% point of the victim's rising edge, where the pulse first reaches half of
    the settled swing (the step response and the pulse coincide there).
    """
    if not swing_v > 0:
        raise ParameterError(f"pad swing must be positive, got {swing_v}")
    fine = 1e-12
    times, volts, gain = source_pulses(fine, parameters, resistor_ratio)
    scale = swing_v / gain
    origin = rising_crossing(times, volts["victim"] * scale, swing_v / 2)
    count = int(round(span_ui * UNIT_PS / step_ps))
    grid = origin + (start_ps + step_ps * np.arange(count)) * 1e-12
    result = {name: np.interp(grid, times, volts[key] * scale)
              for name, key in zip(RESPONSES, ("victim", "left", "right"))}
    return result, origin


# FILE

def _format(values):
    return " ".join(f"{value:.7g}" for value in values)


def write(path, figures, step_ps=STEP_PS, res=None, parameters=None):
    """Parameter file of one corner from the block benches' figures; returns the written dict.

    The responses come from the project's channel with 200 fF pads, a 50 ohm SST source and a
    50 ohm termination, both scaled by the corner's rppd ratio, and a linear driver edge of
    60 ps 20-80, scaled to the bench's settled pad swing.
    """
    figures = dict(figures)
    for key in figures:
        if key not in FIGURES and key not in OPTIONAL_FIGURES:
            raise ParameterError(f"unknown model figure {key}")
    for key, count in FIGURES.items():
        if key not in figures:
            raise ParameterError(f"model figure {key} is missing")
    values = {}
    for key, count in list(FIGURES.items()) + [(key, 1) for key in OPTIONAL_FIGURES]:
        if key not in figures or key == "corner":
            continue
        array = np.atleast_1d(np.asarray(figures[key], dtype=float))
        if array.size != count:
            raise ParameterError(f"model figure {key} holds {array.size} values, expected {count}")
        if not np.all(np.isfinite(array)):
            raise ParameterError(f"model figure {key} holds values that are not finite")
        values[key] = array if count > 1 else float(array[0])
    corner = str(figures["corner"])
    if not WORD.fullmatch(corner):
        raise ParameterError(f"model figure corner must be one word, got {corner!r}")
    if res is None:
        res = kit.corner(corner).get("res", "typ") if corner in kit.corners() else None
        if res is None:
            raise ParameterError(f"corner {corner} is not a kit corner; name its resistor corner")
    if res not in RESISTOR_RATIO:
        raise ParameterError(f"unknown resistor corner {res}")

    swing = values["pad_high_v"] - values["pad_low_v"]
    shapes, _ = responses(swing, RESISTOR_RATIO[res], step_ps, parameters=parameters)
    table = {
        "corner": corner,
        "unit_ps": UNIT_PS,
        "pulse_step_ps": step_ps,
        "pulse_start_ps": START_PS,
        **shapes,
        **{key: values[key] for key in FIGURES if key != "corner"},
        "jitter_rms_ps": max(JITTER_FLOOR_PS, values.get("jitter_rms_ps", 0.0)),
        "noise_rms_mv": max(NOISE_FLOOR_MV, values.get("noise_rms_mv", 0.0)),
    }
    notes = [f"lane model parameters at {corner}, written by electrolane.modelparams",
             f"responses: channel.toml with {PAD_F * 1e15:g} fF pads, {SOURCE_OHM * RESISTOR_RATIO[res]:.1f} ohm "
             f"source and termination ({res} rppd), {EDGE_2080_S * 1e12:g} ps 20-80 linear driver edge"]
    return write_table(path, table, notes)


def write_table(path, table, notes=()):
    """Write a complete table as a parameter file and return it as read back, so that a table
    the reader refuses is never left behind unnoticed."""
    lines = [f"# {note}" for note in notes]
    for key, _, kind in KEYS:
        if key not in table:
            raise ParameterError(f"key {key} is missing")
        value = table[key]
        text = str(value) if kind == "word" else _format(np.atleast_1d(np.asarray(value, dtype=float)))
        lines.append(f"{key} = {text}")
    unknown = set(table) - set(COUNTS)
    if unknown:
        raise ParameterError(f"unknown key {sorted(unknown)[0]}")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return read(path)


def parse(text, source="parameters"):
    """Dict of a parameter file's text, every key checked as the C++ reader checks it."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise ParameterError(f"{source}:{number}: no '=' in line")
        key, _, rest = line.partition("=")
        key = key.strip()
        if key not in COUNTS:
            raise ParameterError(f"{source}:{number}: unknown key {key}")
        if key in found:
            raise ParameterError(f"{source}:{number}: key {key} given twice")
        found[key] = (number, rest.split())
    table = {}
    for key, count, kind in KEYS:
        if key not in found:
            raise ParameterError(f"{source}: key {key} is missing")
        number, words = found[key]
        if count is not None and len(words) != count:
            raise ParameterError(f"{source}:{number}: key {key} holds {len(words)} values, expected {count}")
        if not words:
            raise ParameterError(f"{source}:{number}: key {key} holds no value")
        if kind == "word":
            if not WORD.fullmatch(words[0]):
                raise ParameterError(f"{source}:{number}: key {key} must be one word, got {words[0]!r}")
            table[key] = words[0]
            continue
        for word in words:
            if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
                raise ParameterError(f"{source}:{number}: key {key} holds {word!r}, which is not a number")
        array = np.array([float(word) for word in words])
        table[key] = array if count != 1 else float(array[0])
    _check(table, source)
    return table


def _check(table, source):
    lengths = {key: table[key].size for key in RESPONSES}
    if len(set(lengths.values())) != 1:
        raise ParameterError(f"{source}: pulse_v, fext_left_v and fext_right_v differ in length ({lengths})")
    if table["unit_ps"] <= 0 or table["pulse_step_ps"] <= 0:
        raise ParameterError(f"{source}: unit_ps and pulse_step_ps must be positive")
    if lengths["pulse_v"] < 2 or lengths["pulse_v"] * table["pulse_step_ps"] < table["unit_ps"]:
        raise ParameterError(f"{source}: the responses span less than one unit")
    if table["pad_high_v"] <= table["pad_low_v"]:
        raise ParameterError(f"{source}: pad_high_v must be above pad_low_v")
    if np.any(np.diff(table["vref_taps_v"]) <= 0):
        raise ParameterError(f"{source}: vref_taps_v must rise with the code")
    if abs(table["deskew_ps"][0]) > 1e-6:
        raise ParameterError(f"{source}: deskew_ps must start at 0 (coarse 0 fine 0)")
    for key in ("aperture_ps", "jitter_rms_ps", "noise_rms_mv"):
        if table[key] < 0:
            raise ParameterError(f"{source}: {key} must not be negative")
    if table["ckb_spacing_ps"] <= 0:
        raise ParameterError(f"{source}: ckb_spacing_ps must be positive")


def read(path):
    path = Path(path)
    return parse(path.read_text(), str(path))


def tap_threshold(table, code, sampler):
    """Pad voltage at which a sampler on a Vref code turns from 0 to 1."""
    if not 0 <= code < TAPS:
        raise ParameterError(f"Vref code {code} outside 0..{TAPS - 1}")
    return float(table["vref_taps_v"][code]) + table[f"offset{sampler}_mv"] * 1e-3


def deskew_delay(table, coarse, fine):
    if coarse not in (0, 1) or not 0 <= fine < TAPS:
        raise ParameterError(f"deskew code {coarse}/{fine} outside coarse 0..1, fine 0..127")
    return float(table["deskew_ps"][coarse * TAPS + fine])


# COMPARISON

# Differences that a rerun of the same benches may show on another machine
TOLERANCES = {"_ps": 0.05, "_mv": 0.01, "_v": 2e-5}


def tolerance(key):
    for suffix, limit in TOLERANCES.items():
        if key.endswith(suffix):
            return limit
    return 0.0


def differences(fresh, committed):
    """(key, index, fresh, committed) for every value of two tables that differs beyond its tolerance."""
    found = []
    for key, _, kind in KEYS:
        if kind == "word":
            if fresh[key] != committed[key]:
                found.append((key, 0, fresh[key], committed[key]))
            continue
        new = np.atleast_1d(fresh[key])
        old = np.atleast_1d(committed[key])
        if new.size != old.size:
            found.append((key, min(new.size, old.size), float(new.size), float(old.size)))
            continue
        for index in np.flatnonzero(np.abs(new - old) > tolerance(key)):
            found.append((key, int(index), float(new[index]), float(old[index])))
    return found
