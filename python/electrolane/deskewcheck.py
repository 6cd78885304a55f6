"""Deskew steps across every code-bit boundary at one corner, a short check of the cell's wiring."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from electrolane import kit

STEP_LIMIT_PS = 25.0  # the specification's deskew step
BOUNDARIES = [1 << bit for bit in range(7)]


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


def measure(corner, coarse=0, folder=None):
    folder = Path(folder or kit.ROOT / "build" / "deskewcheck" / corner)

    def one(code):
        run = kit.Run(folder / f"c{coarse}_{code}", kit.header(corner), kit.cell_netlist())
        return run.simulate("benches/deskew.sp", {"first": code - 1, "count": 2, "coarse": coarse})

    delays = {}
    with ThreadPoolExecutor(max_workers=4) as pool:
        for values in pool.map(one, BOUNDARIES):
            for key, value in values.items():
                if key.startswith("delay_") and key[6:].isdigit():
                    delays[int(key[6:])] = value
    return delays


def main(argv=None):
    parser = argparse.ArgumentParser(description="deskew steps across every code-bit boundary")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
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
