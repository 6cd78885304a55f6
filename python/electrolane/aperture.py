"""Sampler pair aperture from the full-swing step sweep in benches/sampler_aperture.sp."""

import math

from electrolane import kit

DECK = "benches/sampler_aperture.sp"
FIGURES = ("ts_ps", "th_ps", "aperture_ps")
CASES = tuple(f"{side}{sampler}_{direction}_ps" for sampler in (0, 1) for direction in ("rise", "fall")
              for side in ("ts", "th"))
SWING = 0.56  # din step of the deck, centred on vmid, V
ROUNDING_PS = 0.01  # printed values are rounded


def figures(values):
    """Setup, hold and aperture (ps) from a run's measures, refusing a missing or inconsistent set."""
    missing = [name for name in FIGURES + CASES if name not in values]
    if missing:
        raise kit.SimulationError(f"aperture bench printed no {', '.join(missing)}")
    result = {name: float(values[name]) for name in FIGURES + CASES}
    for name, value in result.items():
        if not math.isfinite(value):
            raise kit.SimulationError(f"aperture bench printed {name} = {value}")

    # The deck takes each sampler's worse setup and worse hold over both step directions
    windows = []
    for sampler in (0, 1):
        setup = max(result[f"ts{sampler}_rise_ps"], result[f"ts{sampler}_fall_ps"])
        hold = max(result[f"th{sampler}_rise_ps"], result[f"th{sampler}_fall_ps"])
        windows.append((setup + hold, setup, hold))
    widest, setup, hold = windows[1] if windows[1][0] > windows[0][0] else windows[0]
    checks = (("aperture_ps", widest), ("ts_ps", setup), ("th_ps", hold))
    for name, expected in checks:
        if abs(result[name] - expected) > ROUNDING_PS:
            raise kit.SimulationError(f"aperture bench printed {name} = {result[name]:g}, its cases give {expected:g}")
    if result["aperture_ps"] < 0:
        raise kit.SimulationError(f"aperture bench printed a negative aperture, {result['aperture_ps']:g} ps")
    return result


def parse(text):
    return figures(kit.parse_measures(text))


def run(context_run, vmid):
    """Aperture figures of the sampler pair with Vref at vmid, in one ngspice run in context_run's folder."""
    if not 0 < vmid < SWING:
        raise ValueError(f"vmid {vmid:g} V is not a pad mid level within the {SWING:g} V swing")
    return figures(context_run.simulate(DECK, {"vmid": vmid}))
