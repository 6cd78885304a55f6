import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

STEPS = ("deskew1", "vref", "deskew2", "clock_vref")
CHOSEN = {"lane": 1, "deskew": 2, "vref": 2, "clock_vref": 1}


class TraceError(ValueError):
    pass


def read_trace(path):
    """Sweeps and chosen codes of one lane's training trace, as the logic bench writes it.

    Returns (sweeps, chosen): sweeps maps a step to a list of passes, each a list of
    (code, errors0, errors1); a step that ran twice (the reference lane's second deskew
    sweep) has two passes. The clock Vref search steps down and then up from its start
    code, so its codes are one pass, sorted. chosen maps lane, deskew, vref and clock_vref
    to integer lists.
    """
    sweeps = {}
    chosen = {}
    previous = None
    text = Path(path).read_text()
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        try:
            if words[0] == "chosen":
                key, values = words[1], [int(word) for word in words[2:]]
                if key not in CHOSEN or len(values) != CHOSEN[key]:
                    raise TraceError(f"{path}:{number}: bad chosen line")
                chosen[key] = values
                continue
            if words[0] not in STEPS or len(words) != 4:
                raise TraceError(f"{path}:{number}: unknown step or wrong field count")
            code, errors0, errors1 = (int(word) for word in words[1:])
        except ValueError as error:
            if isinstance(error, TraceError):
                raise
            raise TraceError(f"{path}:{number}: {error}") from None
        passes = sweeps.setdefault(words[0], [])
        sweeping = words[0] != "clock_vref"
        if previous != words[0] or (sweeping and passes and passes[-1] and code <= passes[-1][-1][0]):
            passes.append([])
        passes[-1].append((code, errors0, errors1))
        previous = words[0]
    for passes in sweeps.get("clock_vref", []):
        passes.sort()
    missing = [key for key in CHOSEN if key not in chosen]
    if missing:
        raise TraceError(f"{path}: no chosen {', '.join(missing)}")
    if "deskew1" not in sweeps:
        raise TraceError(f"{path}: no deskew sweep")
    return sweeps, chosen


def plot(trace_path, png_path):
    sweeps, chosen = read_trace(trace_path)
    panels = [step for step in ("deskew1", "vref", "clock_vref") if step in sweeps]
    figure, axes = plt.subplots(len(panels), 1, figsize=(7.5, 2.6 * len(panels)), squeeze=False)
    axes = axes[:, 0]
    lane = chosen["lane"][0]
    coarse, fine = chosen["deskew"]

    for axis, step in zip(axes, panels):
        if step == "deskew1":
            runs = [("first sweep", sweeps["deskew1"][0])]
            runs += [(f"sweep with trained Vref ({index + 1})", run) for index, run in enumerate(sweeps.get("deskew2", []))]
            for label, run in runs:
                axis.step([code for code, _, _ in run], [a + b for _, a, b in run], where="mid", label=label)
            axis.axvline(128 * coarse + fine, color="k", linestyle="--", label=f"chosen coarse {coarse} fine {fine}")
            axis.axvline(127.5, color="grey", linewidth=0.5)
            axis.set_xlabel("deskew code (coarse x 128 + fine)")
            axis.set_ylabel("errors, both samplers")
        elif step == "vref":
            run = sweeps["vref"][0]
            for sampler in (0, 1):
                axis.step([code for code, _, _ in run], [point[1 + sampler] for point in run], where="mid",
                          label=f"sampler {sampler}")
                axis.axvline(chosen["vref"][sampler], color=f"C{sampler}", linestyle="--",
                             label=f"chosen {chosen['vref'][sampler]}")
            axis.set_xlabel("Vref code")
            axis.set_ylabel("errors")
        else:
            run = sweeps["clock_vref"][0]
            axis.step([code for code, _, _ in run], [a + b for _, a, b in run], where="mid", label="both samplers")
            axis.axvline(chosen["clock_vref"][0], color="k", linestyle="--", label=f"chosen {chosen['clock_vref'][0]}")
            axis.set_xlabel("clock Vref code")
            axis.set_ylabel("errors")
        axis.legend(fontsize=7, loc="upper right")
        axis.grid(alpha=0.3)

    axes[0].set_title(f"Training of lane {lane}, errors over 1024 bits of each sampler a code")
    figure.tight_layout()
    figure.savefig(png_path, dpi=120)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot one lane's training trace from the logic bench")
    parser.add_argument("trace")
    parser.add_argument("png")
    arguments = parser.parse_args(argv)
    try:
        plot(arguments.trace, arguments.png)
    except (OSError, TraceError) as error:
        print(f"training_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
