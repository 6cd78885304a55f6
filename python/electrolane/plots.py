"""Plots of the lane runs for the documentation."""

import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from electrolane import lanebench, measure

UNIT_S = 500e-12


def eye(folder, path, title=None):
    """Pad eye of a lane run, folded on two unit intervals from the run's own bit timing."""
    folder = Path(folder)
    time, columns = measure.read_wrdata(folder / "lane.txt", lanebench.LANE_COLUMNS)
    timing = np.loadtxt(folder / "eye_timing.txt", ndmin=1)
    if timing.size != 3:
        raise measure.MeasurementError(f"{folder / 'eye_timing.txt'} must hold start, stop and threshold")
    start, stop, threshold = timing
    keep = (time >= start) & (time <= stop)
    phase = ((time[keep] - start) % (2 * UNIT_S)) / UNIT_S
    voltage = columns["pad"][keep] * 1e3

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
    for piece_phase, piece_voltage in zip(np.split(phase, breaks), np.split(voltage, breaks)):
        axes.plot(piece_phase, piece_voltage, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.axhline(threshold * 1e3, color="tab:red", linewidth=0.8, linestyle="--", label="threshold")
    axes.set_xlim(0, 2)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("receiver pad (mV)")
    axes.set_title(title or f"receiver pad eye, {folder.parent.name}")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="documentation plots")
    parser.add_argument("kind", choices=["eye"])
    parser.add_argument("folder")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    eye(arguments.folder, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
