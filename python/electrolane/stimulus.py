"""Bench stimulus: PRBS7 bits and piecewise-linear sources with real edges."""


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits, period 127."""
    if not 0 < state < 128:
        raise ValueError("PRBS7 state must be a non-zero 7-bit value")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pwl_points(bits, unit_s, start_s, edge_s, high, low=0.0):
    """Corner points of an NRZ waveform whose bit n starts at start_s + n * unit_s."""
    if edge_s <= 0 or edge_s >= unit_s:
        raise ValueError("edge time must be positive and shorter than a bit")
    level = lambda bit: high if bit else low
    points = [(0.0, level(bits[0]))]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            begin = start_s + index * unit_s - edge_s / 2
            points.append((begin, level(bits[index - 1])))
            points.append((begin + edge_s, level(bits[index])))
    return points


def pwl_source(name, node, bits, unit_s, start_s, edge_s, high, low=0.0, resistance=50.0):
    """A PWL source behind its source resistance, driving node."""
    points = pwl_points(bits, unit_s, start_s, edge_s, high, low)
    body = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return (f"V{name} {name}_src 0 PWL({body})\n"
            f"R{name} {name}_src {node} {resistance}\n")
