"""Lane measurements: waveform reading, bit recovery, pad eye and energy per bit."""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


# WAVEFORMS

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with one time column per vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read waveform file {path}: {error}") from error
    if table.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path}: {table.shape[1]} columns, expected {2 * len(names)} for {len(names)} vectors")
    if table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: empty or not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time is not monotonic")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and values must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    return time, values


def crossings(time, values, level, direction):
    """Times where values cross level, rising (+1) or falling (-1), by linear interpolation."""
    time, values = _checked(time, values)
    if direction not in (1, -1):
        raise MeasurementError("direction must be +1 or -1")
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, values, instants):
    time, values = _checked(time, values)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("sampling instant outside the waveform")
    return np.interp(instants, time, values)


# BIT RECOVERY

def decide(levels, low, high):
    """Logic decisions from sampled CMOS levels; a level between low and high is no decision."""
    levels = np.asarray(levels, dtype=float)
    bits = np.where(levels >= high, 1, np.where(levels <= low, 0, -1))
    return bits


def align_words(streams, reference, order):
    """Serial bits from parallel output streams, aligned on a periodic reference sequence.

    streams[j][n] is output j at word n; order[j] is the serial position within a word that
    output j carries, so the serial bit is word * width + order[j]. The word boundary is
    found by trying every phase of the reference, and the phase with the fewest mismatches
    is kept. Returns (errors, bits, phase); an undecided bit (-1) counts as an error.
    """
    streams = [np.asarray(stream, dtype=int) for stream in streams]
    width = len(streams)
    if sorted(order) != list(range(width)):
        raise MeasurementError("the output order must be a permutation of the word positions")
    lengths = {len(stream) for stream in streams}
    if len(lengths) != 1:
        raise MeasurementError("output streams differ in length")
    words = lengths.pop()
    if words == 0:
        raise MeasurementError("no words to compare")
    reference = np.asarray(reference, dtype=int)
    period = reference.size
    if period == 0 or not set(np.unique(reference)) <= {0, 1}:
        raise MeasurementError("reference must be a non-empty bit sequence")
    received = np.empty(words * width, dtype=int)
    for output, stream in enumerate(streams):
        received[order[output]::width] = stream
    best = None
    positions = np.arange(received.size)
    for phase in range(period):
        expected = reference[(positions + phase) % period]
        errors = int(np.count_nonzero(received != expected))
        if best is None or errors < best[0]:
            best = (errors, phase)
    return best[0], received.size, best[1]


# PAD EYE

def bit_delay(time, values, bits, unit_s, start_s, search_s):
    """Channel delay that best lines the waveform up with the sent bits (cross-correlation)."""
    time, values = _checked(time, values)
    bits = np.asarray(bits)
    centre = start_s + (np.arange(bits.size) + 0.5) * unit_s
    signs = np.where(bits > 0, 1.0, -1.0)
    mean = values.mean()
    delays = np.arange(-unit_s / 2, search_s, unit_s / 100)
    scores = np.full(delays.size, -np.inf)
    for index, delay in enumerate(delays):
        instants = centre + delay
        inside = (instants <= time[-1]) & (instants >= time[0])
        if inside.sum() < 16:
            continue
        scores[index] = float(np.dot(signs[inside], np.interp(instants[inside], time, values) - mean)) / inside.sum()
    if not np.isfinite(scores).any():
        raise MeasurementError("waveform too short to find the channel delay")

    # Centre of the flat top, since every delay that samples inside the eye scores alike
    peak = int(np.argmax(scores))
    floor = scores[peak] - 0.02 * (scores[peak] - scores[np.isfinite(scores)].min())
    low = high = peak
    while low > 0 and scores[low - 1] >= floor:
        low -= 1
    while high < delays.size - 1 and scores[high + 1] >= floor:
        high += 1
    return float((delays[low] + delays[high]) / 2)


def eye(time, values, bits, unit_s, first_s, threshold, steps=100):
    """Eye height (V) and width (UI) of an NRZ waveform at a decision threshold.

    Bit n of bits is expected near [first_s + n * unit_s, first_s + (n + 1) * unit_s) at
    this node, give or take a unit interval. Phases from one unit before to one unit after
    that span are scanned, so an error in first_s does not cut the eye. Height is the
    largest, over phases, of the lowest one minus the highest zero. Width is the longest
    run of phases at which every one lies above the threshold and every zero below it.
    """
    time, values = _checked(time, values)
    bits = np.asarray(bits)
    if bits.size < 8 or not set(np.unique(bits)) <= {0, 1} or bits.min() == bits.max():
        raise MeasurementError("eye needs at least 8 bits holding both values")
    if unit_s <= 0 or steps < 8:
        raise MeasurementError("bad unit interval or step count")

    # One bit either side is dropped so that every scanned phase stays inside the waveform
    inner = bits[1:-1]
    ones = inner == 1
    phases = np.arange(-steps, 2 * steps) / steps
    heights = np.empty(phases.size)
    open_at = np.empty(phases.size, dtype=bool)
    for index, phase in enumerate(phases):
        instants = first_s + (np.arange(1, bits.size - 1) + phase) * unit_s
        levels = sample(time, values, instants)
        low_one = levels[ones].min()
        high_zero = levels[~ones].max()
        heights[index] = low_one - high_zero
        open_at[index] = low_one > threshold and high_zero < threshold
    run = longest = 0
    for flag in open_at:
        longest = longest + 1 if flag else 0
        run = max(run, longest)
    return float(heights.max()), min(run, steps) / steps, float(phases[int(np.argmax(heights))] % 1.0)


# ENERGY

def energy_per_bit(time, current, supply_v, bits):
    """Mean supply energy per bit in joules; current flows out of the source into the circuit."""
    time, current = _checked(time, current)
    if not (supply_v > 0 and bits > 0):
        raise MeasurementError("supply and bit count must be positive")
    charge = np.trapezoid(current, time)
    energy = charge * supply_v / bits
    if not math.isfinite(energy):
        raise MeasurementError("energy is not finite")
    return energy


def window_energies(time, current, supply_v, edges):
    """Supply energy in each window between successive edges, in joules."""
    time, current = _checked(time, current)
    edges = np.asarray(edges, dtype=float)
    if not supply_v > 0:
        raise MeasurementError("supply must be positive")
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0) or not np.all(np.isfinite(edges)):
        raise MeasurementError("window edges must be at least two rising instants")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("window edge outside the waveform")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    return np.diff(np.interp(edges, time, charge)) * supply_v


def word_toggles(bits, width=8):
    """Bit changes into each word of a serial stream, from the last bit of the word before.

    The first word has no word before it, so the result starts at the second word.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 * width or bits.size % width:
        raise MeasurementError(f"the stream must hold at least two whole words of {width} bits")
    if not set(np.unique(bits)) <= {0, 1}:
        raise MeasurementError("the stream holds values other than 0 and 1")
    changes = np.concatenate([[0], (np.diff(bits) != 0).astype(int)])
    return changes.reshape(-1, width).sum(axis=1)[1:]


def clocked_energy(energies, activity):
    """Energy per window that does not follow the data, its standard error and the mean
    energy per window.

    Each window's energy is fitted by least squares as a constant plus a weight times each
    column of activity (one row a window, for example the bit changes of the words whose
    decisions fall in or near it). The constant is the clocked part: what the window costs
    when no bit changes. A constant above the mean by more than three standard errors, or
    not above zero, fails.
    """
    energies = np.asarray(energies, dtype=float)
    activity = np.asarray(activity, dtype=float)
    if activity.ndim == 1:
        activity = activity[:, None]
    if energies.ndim != 1 or activity.ndim != 2 or activity.shape[0] != energies.size:
        raise MeasurementError("one row of activity is needed for each window energy")
    if not (np.all(np.isfinite(energies)) and np.all(np.isfinite(activity))):
        raise MeasurementError("window energies or activity are not finite")
    if energies.size < 3 * (activity.shape[1] + 1):
        raise MeasurementError(f"{energies.size} windows are too few to fit {activity.shape[1] + 1} terms")
    design = np.column_stack([np.ones(energies.size), activity])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise MeasurementError("the activity does not vary independently across the windows")
    solution = np.linalg.lstsq(design, energies, rcond=None)[0]
    residual = energies - design @ solution
    variance = residual @ residual / (energies.size - design.shape[1])
    error = float(math.sqrt(variance * np.linalg.inv(design.T @ design)[0, 0]))
    clocked, mean = float(solution[0]), float(energies.mean())
    if not 0 < clocked <= mean + 3 * error:
        raise MeasurementError(f"clocked energy {clocked:.3e} J lies outside 0 to the mean {mean:.3e} J "
                               f"and three standard errors of {error:.1e} J")
    return clocked, error, mean


# SAMPLING POSITION

def _circular_phase(instants, unit_s):
    angle = 2 * np.pi * (np.asarray(instants, dtype=float) % unit_s) / unit_s
    vector = np.exp(1j * angle).mean()
    if abs(vector) < 0.5:
        raise MeasurementError("instants hold no common phase within a unit")
    return (np.angle(vector) % (2 * np.pi)) / (2 * np.pi) * unit_s


def sampling_position(time, pad, threshold, instants, unit_s):
    """Sampling edge against the data edges at the pad: time after the mean edge (s).

    Returns the mean position of the instants after the edges, and the earliest and latest
    single instant, all folded into one unit. A centred sampler reads half a unit.
    """
    time, pad = _checked(time, pad)
    instants = np.asarray(instants, dtype=float)
    if instants.size < 4:
        raise MeasurementError("too few sampling instants")
    edges = np.concatenate([crossings(time, pad, threshold, 1), crossings(time, pad, threshold, -1)])
    if edges.size < 8:
        raise MeasurementError("too few data edges at the pad")
    edge = _circular_phase(edges, unit_s)
    offsets = (instants - edge) % unit_s
    mean = (_circular_phase(instants, unit_s) - edge) % unit_s
    # Fold single instants about the mean so that a spread across the unit's end reads true
    spread = (offsets - mean + unit_s / 2) % unit_s - unit_s / 2
    return mean, mean + spread.min(), mean + spread.max()


def sampler_coverage(segments, period=127, samplers=2):
    """(sequence position, sampler) pairs met by compared runs of consecutive bits.

    Each segment is (phase, count): its compared bit i sits at position (phase + i) of the
    periodic sequence and meets sampler i modulo the number of samplers, counted from the
    segment's first compared bit, which must fall on sampler 0.
    """
    pairs = set()
    for phase, count in segments:
        if count < 0 or not 0 <= phase < period:
            raise MeasurementError(f"segment ({phase}, {count}) is not a phase and a count")
        pairs.update(((phase + index) % period, index % samplers) for index in range(count))
    return pairs
