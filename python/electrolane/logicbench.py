"""Logic bench: the RTL trained on the lane model over every case, and the Icarus reset test."""

import os
import subprocess
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from electrolane import kit, training

CORNERS = kit.ROOT / "model" / "corners"
# RX die's parameters, and the TX die's at the opposite supply and resistor corner
RUNS = [
    ("model_params_tt.txt", "model_params_ss.txt"),
    ("model_params_ss.txt", "model_params_ff.txt"),
    ("model_params_ff.txt", "model_params_ss.txt"),
]
RTL = kit.ROOT / "rtl"
# Cases whose checks no corner figure can change run on the first pair alone. They are the last
# of the nominal bench's chain or stand alone, so every case keeps its starting state.
ONE_FILE = ("spare_idle", "no_window", "vref_failed", "dead_lane", "timeout", "align_retry", "dead_clock",
            "register", "repair_0", "repair_7", "repair_15", "spare_dead", "two_dead", "dead_and_spare",
            "repair_unwritten")
REPAIR_CASES = ("repair_0", "repair_7", "repair_15")


class LogicError(RuntimeError):
    pass


def run_cases(rx, tx, folder, seed=1, bench=training.BENCH, cases=None):
    """One bench run on a pair of files, every case or the listed ones; returns its figures, misses and case names."""
    if not Path(bench).is_file():
        raise LogicError(f"no logic bench at {bench}; build it with make logic-bench")
    for path in (rx, tx):
        if not Path(path).is_file():
            raise LogicError(f"no parameter file {path}")
    if cases is not None and not cases:
        raise LogicError(f"no case to run on {Path(rx).name}")
    command = [str(bench), "--params-tx", str(tx), "--params-rx", str(rx), "--seed", str(seed)]
    for case in cases or ():
        command += ["--case", case]
    result = subprocess.run(command, capture_output=True, text=True, timeout=3600)
    log = Path(folder) / f"logic_{Path(rx).stem}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"logic bench on {Path(rx).name} exited {result.returncode}: {result.stderr.strip()[:200]}")
    figures = kit.parse_measures(result.stdout)
    names = [line[5:].split(":", 1)[0] for line in result.stdout.splitlines() if line.startswith("case ")]
    required = ["failures", "cases"]
    if cases is None or all(case in cases for case in REPAIR_CASES):
        required.append("repair_lanes_delivered")
    for name in required:
        if name not in figures:
            raise LogicError(f"logic bench on {Path(rx).name} printed no {name}")
    if figures["cases"] != len(names) or (cases is not None and names != list(cases)):
        raise LogicError(f"logic bench on {Path(rx).name} ran cases {', '.join(names) or 'none'}, not those asked for")
    misses = [line for line in result.stdout.splitlines() if line.startswith("case ") and ": miss" in line]
    listed = sum(miss.split(": miss", 1)[1].count(";") + 1 for miss in misses)
    if figures["failures"] != listed:
        raise LogicError(f"logic bench on {Path(rx).name} counts {figures['failures']:g} failures but lists {listed}")
    return figures, misses, names


def other_cases(names, one_file=ONE_FILE):
    """Cases for the pairs after the first: those that the first ran, less the one-file cases."""
    unknown = [case for case in one_file if case not in names]
    if unknown:
        raise LogicError(f"unknown case {', '.join(unknown)} listed for one file")
    return [case for case in names if case not in one_file]


def run_pairs(pairs, folder, bench=training.BENCH, one_file=ONE_FILE):
    """Every case on the first pair and the rest on the others, printing each run's misses."""
    runs, cases = [], None
    for rx, tx in pairs:
        figures, misses, names = run_cases(rx, tx, folder, bench=bench, cases=cases)
        runs.append((Path(rx).stem, figures, misses))
        for miss in misses:
            print(f"{Path(rx).stem} {miss}")
        if cases is None:
            cases = other_cases(names, one_file)
    return runs


def worst_repair(runs):
    """Fewest logical lanes delivered after a repair, over the corner runs that ran the repair cases."""
    delivered = [figures["repair_lanes_delivered"] for figures in runs if "repair_lanes_delivered" in figures]
    if not delivered:
        raise LogicError("no logic bench run to take the repair figure from")
    return min(delivered)


def reset_test(folder):
    sources = sorted(RTL.glob("*.sv"))
    package = [path for path in sources if path.name == "el_pkg.sv"]
    if not package:
        raise LogicError("rtl/el_pkg.sv is missing")
    ordered = package + [path for path in sources if path.name != "el_pkg.sv"]
    image = Path(folder) / "reset_test.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in ordered]
                           + [str(kit.ROOT / "tb" / "reset_test.sv")], capture_output=True, text=True)
    if built.returncode != 0:
        raise LogicError(f"iverilog failed: {built.stderr.strip()[:300]}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (Path(folder) / "reset_test.log").write_text(result.stdout + result.stderr)
    figures = kit.parse_measures(result.stdout)
    if result.returncode != 0 or "reset_unknown_outputs" not in figures:
        raise LogicError("the reset test printed no reset_unknown_outputs")
    return figures["reset_unknown_outputs"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or kit.ROOT / "build" / "logicbench")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        unknown = reset_test(folder)
        runs = run_pairs([(CORNERS / rx, CORNERS / tx) for rx, tx in RUNS], folder)
        repair = worst_repair([figures for _, figures, _ in runs])
    except (LogicError, kit.SimulationError, subprocess.TimeoutExpired) as error:
        print(f"logicbench: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknown_outputs = {unknown:g}")
    print(f"failures = {sum(figures['failures'] for _, figures, _ in runs):g}")
    print(f"cases = {sum(figures['cases'] for _, figures, _ in runs):g}")
    print(f"repair_lanes_delivered = {repair:g}")
    print(f"bench_cpu_s = {kit.own_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
