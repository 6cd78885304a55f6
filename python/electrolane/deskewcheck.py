"""Deskew steps across every code-bit boundary at one corner, a short check of the cell's wiring."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from electrolane import eye, kit, modelcheck, modelparams

STEP_LIMIT_PS = 25.0  # the specification's deskew step
MARGIN_LIMIT_DEG = 126.0  # the specification's phase margin
BITS = 7
CODES = 1 << BITS
BOUNDARIES = [1 << bit for bit in range(BITS)]


class StepError(ValueError):
    pass


def judge(delays, limit=STEP_LIMIT_PS):
    """Steps (ps) across each boundary from {code: delay}; raises on a fall or an oversized step."""
    steps = {}
    for code in BOUNDARIES:
        if code - 1 not in delays or code not in delays:
            raise StepError(f"no delay for codes {code - 1} and {code}")
        step = delays[code] - delays[code - 1]
        steps[code] = step
        if step <= 0:
            raise StepError(f"deskew delay falls from code {code - 1} to {code} by {-step:.1f} ps")
        if step > limit:
            raise StepError(f"deskew steps {step:.1f} ps from code {code - 1} to {code}, limit {limit:g} ps")
    return steps


def bit_weight_table(coarse0, coarse1):
    """Deskew table of both coarse settings (ps from coarse 0 code 0), each code the sum of its bits' weights.

    A bit's weight is the delay of the code holding that bit alone less that of code 0, at each
    coarse setting. The loaded nodes add their delays nearly linearly (within 15 ps of the full
    sweep on the committed corner models), so a slip in a bit's wiring shows as it would in the sweep.
    """
    rows = []
    for delays in (coarse0, coarse1):
        for code in [0] + BOUNDARIES:
            if code not in delays:
                raise StepError(f"no delay for code {code}")
        weights = [delays[1 << bit] - delays[0] for bit in range(BITS)]
        codes = np.arange(CODES)
        rows.append(delays[0] + sum(weights[bit] * ((codes >> bit) & 1) for bit in range(BITS)))
    table = np.concatenate(rows)
    return table - table[0]


def bit_weight_margin(corner, coarse0, coarse1, models=modelcheck.CORNER_MODELS):
    """Phase margin of the committed corner model with its deskew table rebuilt from bit weights."""
    table = dict(modelparams.read(modelcheck.corner_model(corner, models)))
    table["deskew_ps"] = bit_weight_table(coarse0, coarse1)
    return eye.phase_margin(table)


def measure(corner, coarse=0, folder=None):
    folder = Path(folder or kit.ROOT / "build" / "deskewcheck" / corner)

    def one(code):
        run = kit.Run(folder / f"c{coarse}_{code}", kit.header(corner), kit.cell_netlist())
        return run.simulate("benches/deskew.sp", {"first": code - 1, "count": 2, "coarse": coarse})

    delays = {}
    with ThreadPoolExecutor(max_workers=min(4, len(os.sched_getaffinity(0)))) as pool:
        for values in pool.map(one, BOUNDARIES):
            for key, value in values.items():
                if key.startswith("delay_") and key[6:].isdigit():
                    delays[int(key[6:])] = value
    return delays


def main(argv=None):
    parser = argparse.ArgumentParser(description="deskew steps across every code-bit boundary")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--margin", action="store_true",
                        help="judge the committed model's phase margin on a table rebuilt from bit weights, not the steps")
    arguments = parser.parse_args(argv)
    if arguments.margin:
        try:
            delays = [measure(arguments.corner, coarse) for coarse in (0, 1)]
            margin = bit_weight_margin(arguments.corner, *delays)
        except (StepError, kit.SimulationError, modelparams.ParameterError, OSError) as error:
            print(f"deskew margin check: {error}")
            return 1
        print(f"phase_margin_bit_weights_deg = {margin.margin_deg:.2f}")
        if margin.margin_deg < MARGIN_LIMIT_DEG:
            print(f"deskew margin check: phase margin {margin.margin_deg:.1f} deg below {MARGIN_LIMIT_DEG:g} deg")
            return 1
        print("deskew margin check: pass")
        return 0
    try:
        steps = judge(measure(arguments.corner))
    except (StepError, kit.SimulationError) as error:
        print(f"deskew step check: {error}")
        return 1
    for code, step in steps.items():
        print(f"step_{code - 1}_{code}_ps = {step:.2f}")
    print("deskew step check: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
