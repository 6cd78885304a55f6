"""Deskew steps across every code-bit boundary and the margin on bit weights at one corner, a short check of the cell's wiring."""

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

    A bit's weight is the delay of the code holding that bit alone less that of code 0 at coarse
    0. The loaded nodes add their delays nearly linearly (within 15 ps of the full sweep on the
    committed corner models), so a slip in a bit's wiring shows as it would in the sweep. Coarse 1
    is coarse 0 plus its delay at code 0, as the blocks bench finds it within 1.5 ps over the codes.
    """
    for code in [0] + BOUNDARIES:
        if code not in coarse0:
            raise StepError(f"no delay for code {code}")
    if 0 not in coarse1:
        raise StepError("no delay for code 0 with the coarse bit set")
    weights = [coarse0[1 << bit] - coarse0[0] for bit in range(BITS)]
    codes = np.arange(CODES)
    fine = sum(weights[bit] * ((codes >> bit) & 1) for bit in range(BITS))
    return np.concatenate([fine, fine + coarse1[0] - coarse0[0]])


def bit_weight_margin(corner, coarse0, coarse1, models=modelcheck.CORNER_MODELS):
    """Phase margin of the committed corner model with its deskew table rebuilt from bit weights."""
    table = dict(modelparams.read(modelcheck.corner_model(corner, models)))
    table["deskew_ps"] = bit_weight_table(coarse0, coarse1)
    return eye.phase_margin(table)


# Step pairs at coarse 0, which hold every single-bit code, and code 0 at coarse 1
STEP_CODES = sorted({code for boundary in BOUNDARIES for code in (boundary - 1, boundary)})
COARSE_CODES = [0]


def spans(codes):
    """Runs (first, count) of consecutive codes that cover codes."""
    runs = []
    for code in sorted(set(codes)):
        if runs and runs[-1][0] + runs[-1][1] == code:
            runs[-1][1] += 1
        else:
            runs.append([code, 1])
    return [tuple(run) for run in runs]


def measure(corner, folder=None):
    """Delays {code: ps} at coarse 0 (the step pairs) and at coarse 1 (code 0)."""
    folder = Path(folder or kit.ROOT / "build" / "deskewcheck" / corner)
    runs = [(0, first, count) for first, count in spans(STEP_CODES)]
    runs += [(1, first, count) for first, count in spans(COARSE_CODES)]

    def one(run):
        coarse, first, count = run
        simulation = kit.Run(folder / f"c{coarse}_{first}", kit.header(corner), kit.cell_netlist())
        return coarse, simulation.simulate("benches/deskew.sp", {"first": first, "count": count, "coarse": coarse})

    delays = ({}, {})
    with ThreadPoolExecutor(max_workers=min(4, len(os.sched_getaffinity(0)))) as pool:
        for coarse, values in pool.map(one, runs):
            for key, value in values.items():
                if key.startswith("delay_") and key[6:].isdigit():
                    delays[coarse][int(key[6:])] = value
    return delays


def main(argv=None):
    parser = argparse.ArgumentParser(description="deskew steps across every code-bit boundary, and the phase margin "
                                                 "of the committed model on a table rebuilt from bit weights")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    try:
        coarse0, coarse1 = measure(arguments.corner)
    except (kit.SimulationError, OSError) as error:
        print(f"deskew check: {error}")
        return 1

    # Both judgements are printed before the exit, so a slip that fails the steps still shows its margin
    failed = False
    try:
        steps = judge(coarse0)
        for code, step in steps.items():
            print(f"step_{code - 1}_{code}_ps = {step:.2f}")
        print("deskew step check: pass")
    except StepError as error:
        print(f"deskew step check: {error}")
        failed = True
    try:
        margin = bit_weight_margin(arguments.corner, coarse0, coarse1)
        print(f"phase_margin_bit_weights_deg = {margin.margin_deg:.2f}")
        if margin.margin_deg < MARGIN_LIMIT_DEG:
            print(f"deskew margin check: phase margin {margin.margin_deg:.1f} deg below {MARGIN_LIMIT_DEG:g} deg")
            failed = True
        else:
            print("deskew margin check: pass")
    except (StepError, modelparams.ParameterError, OSError) as error:
        print(f"deskew margin check: {error}")
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
