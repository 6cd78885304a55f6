"""The committed corner models against the models that the blocks bench measured in a run."""

import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from electrolane import kit, modelparams

CORNERS = ("tt", "ss", "ff")
CORNER_MODELS = kit.ROOT / "model" / "corners"


def corner_model(corner, models=CORNER_MODELS):
    return Path(models) / f"model_params_{corner}.txt"


def compare(measured, committed):
    """Differences of a measured model table from a committed model file."""
    return modelparams.differences(measured, modelparams.read(committed))


def describe(committed, found, corner):
    key, index, fresh, old = found[0]
    return (f"{Path(committed).name} differs from the blocks bench in {len(found)} values, first {key}[{index}] = "
            f"{old:.6g} against {fresh:.6g} measured; regenerate it with "
            f"lanebench.py blocks --corner {corner} --update")


def check(runs, corners=CORNERS, models=CORNER_MODELS):
    """Messages for every corner whose measured model is missing or differs from the committed one."""
    problems = []
    for corner in corners:
        committed = corner_model(corner, models)
        try:
            found = compare(modelparams.read(Path(runs) / corner / "model_params.txt"), committed)
        except (OSError, modelparams.ParameterError) as error:
            problems.append(f"{corner}: {error}")
            continue
        if found:
            problems.append(f"{corner}: {describe(committed, found, corner)}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="committed corner models against a blocks run")
    parser.add_argument("runs", help="folder holding the blocks bench's run folders, one a corner")
    arguments = parser.parse_args(argv)
    problems = check(arguments.runs)
    for problem in problems:
        print(f"model check: {problem}")
    if problems:
        return 1
    print(f"model check: the corner models match the blocks runs in {arguments.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
