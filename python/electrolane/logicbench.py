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


class LogicError(RuntimeError):
    pass


def run_cases(rx, tx, folder, seed=1, bench=training.BENCH):
    if not Path(bench).is_file():
        raise LogicError(f"no logic bench at {bench}; build it with make logic-bench")
    for path in (rx, tx):
        if not Path(path).is_file():
            raise LogicError(f"no parameter file {path}")
    command = [str(bench), "--params-tx", str(tx), "--params-rx", str(rx), "--seed", str(seed)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=3600)
    log = Path(folder) / f"logic_{Path(rx).stem}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"logic bench on {Path(rx).name} exited {result.returncode}: {result.stderr.strip()[:200]}")
    figures = kit.parse_measures(result.stdout)
    for name in ("failures", "cases", "repair_lanes_delivered"):
        if name not in figures:
            raise LogicError(f"logic bench on {Path(rx).name} printed no {name}")
    misses = [line for line in result.stdout.splitlines() if line.startswith("case ") and ": miss" in line]
    listed = sum(miss.split(": miss", 1)[1].count(";") + 1 for miss in misses)
    if figures["failures"] != listed:
        raise LogicError(f"logic bench on {Path(rx).name} counts {figures['failures']:g} failures but lists {listed}")
    return figures, misses


def worst_repair(runs):
    """Fewest logical lanes delivered after a repair, over the corner runs."""
    if not runs:
        raise LogicError("no logic bench run to take the repair figure from")
    return min(figures["repair_lanes_delivered"] for figures in runs)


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
        failures = cases = 0
        runs = []
        for rx, tx in RUNS:
            figures, misses = run_cases(CORNERS / rx, CORNERS / tx, folder)
            runs.append(figures)
            failures += figures["failures"]
            cases += figures["cases"]
            for miss in misses:
                print(f"{Path(rx).stem} {miss}")
    except (LogicError, kit.SimulationError, subprocess.TimeoutExpired) as error:
        print(f"logicbench: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknown_outputs = {unknown:g}")
    print(f"failures = {failures:g}")
    print(f"cases = {cases:g}")
    print(f"repair_lanes_delivered = {worst_repair(runs):g}")
    print(f"bench_cpu_s = {kit.own_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
