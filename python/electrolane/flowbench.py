import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from electrolane import kit

ROOT = Path(__file__).resolve().parents[2]
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
TOPS = ("el_tx_top", "el_rx_top")
CORNERS = ("slow", "fast")
DERATE = 0.05
STEP_TIMEOUT = 5400  # seconds for one top's flow


class FlowError(RuntimeError):
    pass


# REPORT PARSING

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")
POINT = rf"\(({NUMBER})um, ({NUMBER})um\)"
GRID_CONNECTED = re.compile(r"^\[INFO PSM-0040\] All shapes on net (\S+) are connected\.$")
GRID_SHAPE = re.compile(rf"^\[WARNING PSM-0038\] Unconnected shape on net (\S+) at {POINT} - {POINT}, layer: (\S+)\.$")
GRID_INSTANCE = re.compile(rf"^\[WARNING PSM-0039\] Unconnected instance (\S+) at location {POINT}\.$")
GRID_FAILED = re.compile(r"^\[ERROR PSM-0069\] Check connectivity failed on (\S+)\.$")


def route_violations(drc_report, route_log):
    """Violations left by detailed routing: the report's entries, checked against the router's own count."""
    counts = [int(match.group(1)) for line in route_log.splitlines() if (match := VIOLATIONS.match(line))]
    if not counts:
        raise FlowError("the route log holds no count of violations")
    entries = 0
    for line in drc_report.splitlines():
        if line.startswith("violation type:"):
            entries += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise FlowError(f"unparsed line in the DRC report: {line!r}")
    if entries != counts[-1]:
        raise FlowError(f"the DRC report lists {entries} violations and the router counted {counts[-1]}")
    return entries


def worst_slack(report, path_type, corner):
    """Worst slack in ns of a report_checks report, one path per group."""
    if "No paths found" in report:
        raise FlowError(f"no {path_type} paths at {corner}")
    slacks = []
    paths = 0
    for line in report.splitlines():
        stripped = line.strip()
        if stripped.startswith("Startpoint:"):
            paths += 1
        elif stripped.startswith("Path Type:"):
            if stripped != f"Path Type: {path_type}":
                raise FlowError(f"a {stripped.split(':', 1)[1].strip()} path in the {path_type} report")
        elif stripped.startswith("Corner:"):
            if stripped != f"Corner: {corner}":
                raise FlowError(f"a path at {stripped.split(':', 1)[1].strip()} in the {corner} report")
        elif "slack (" in stripped:
            match = SLACK.match(line)
            if not match:
                raise FlowError(f"unparsed slack line: {line!r}")
            slacks.append(float(match.group(1)))
    if not slacks or len(slacks) != paths:
        raise FlowError(f"the {path_type} report at {corner} has {paths} paths and {len(slacks)} slacks")
    return min(slacks)


def total_power(report):
    """Total power in W from report_power."""
    totals = [match for line in report.splitlines() if (match := POWER_TOTAL.match(line.strip()))]
    if len(totals) != 1:
        raise FlowError(f"the power report has {len(totals)} total lines")
    return float(totals[0].group(4))


def grid_unconnected(log, net):
    """Unconnected shapes and instances that check_power_grid listed for one supply net."""
    shapes, instances, verdicts = [], [], []
    for line in log.splitlines():
        line = line.strip()
        if not line:
            continue
        if match := GRID_SHAPE.match(line):
            shapes.append(f"{match.group(6)} at ({match.group(2)}, {match.group(3)}) um")
        elif match := GRID_INSTANCE.match(line):
            instances.append(f"{match.group(1)} at ({match.group(2)}, {match.group(3)}) um")
            continue
        elif match := GRID_CONNECTED.match(line):
            verdicts.append("connected")
        elif match := GRID_FAILED.match(line):
            verdicts.append("failed")
        else:
            raise FlowError(f"unparsed line in the grid check of {net}: {line!r}")
        if match.group(1) != net:
            raise FlowError(f"the grid check of {net} reports on {match.group(1)}")
    if len(verdicts) != 1:
        raise FlowError(f"the grid check of {net} gave {len(verdicts)} verdicts")
    if verdicts[0] == "connected" and (shapes or instances):
        raise FlowError(f"the grid check of {net} lists unconnected shapes and calls them connected")
    if verdicts[0] == "failed" and not (shapes or instances):
        raise FlowError(f"the grid check of {net} failed with nothing unconnected listed")
    return shapes, instances


def grid_logs(folder):
    """The grid check's messages of each supply net that the timing session checked."""
    return {path.name[len("grid_"):-len(".log")]: read(path) for path in sorted(Path(folder).glob("grid_*.log"))}


def check_grid(logs, top, nets):
    """Number of unconnected grid shapes of one top, failing on any, or on a net checked or left out."""
    if sorted(logs) != sorted(nets):
        raise FlowError(f"{top}: the grid check covered {', '.join(sorted(logs)) or 'no net'} "
                        f"where the platform's supply nets are {', '.join(sorted(nets))}")
    unconnected = 0
    for net in nets:
        try:
            shapes, instances = grid_unconnected(logs[net], net)
        except FlowError as error:
            raise FlowError(f"{top}: {error}")
        if shapes or instances:
            first = (shapes or instances)[0]
            raise FlowError(f"{top}: {len(shapes)} unconnected shapes and {len(instances)} unconnected "
                            f"instances on {net}, the first {first}")
        unconnected += len(shapes)
    return unconnected


def supply_nets(*settings):
    """Net names of the platform's PWR_NETS_VOLTAGES and GND_NETS_VOLTAGES, pairs of net and voltage."""
    nets = []
    for setting in settings:
        words = setting.split()
        if not words or len(words) % 2:
            raise FlowError(f"the supply setting {setting!r} is not pairs of net and voltage")
        for net, voltage in zip(words[::2], words[1::2]):
            try:
                float(voltage)
            except ValueError:
                raise FlowError(f"the supply setting {setting!r} gives {net} no voltage")
            nets.append(net)
    return nets


def figures(text, names):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise FlowError(f"unparsed line: {line!r}")
        values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise FlowError(f"missing {', '.join(missing)}")
    return values


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


# RUNS

def flow_environment(**extra):
    """This process's environment without an outer make's flags.

    Run from make -j (the test target), the flow's make inherits MAKEFLAGS and builds its
    stages in parallel, and the floorplan step then finds no rule for 2_1_floorplan.sdc.
    """
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.update(extra)
    return env


def flow_variables(top, work, names):
    command = ["make", "-s", "-C", os.environ.get("FLOW_HOME", ""), f"DESIGN_CONFIG={FLOW / top / 'config.mk'}",
               f"WORK_HOME={work}"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120, env=flow_environment())
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if result.returncode != 0 or missing:
        raise FlowError(f"the flow's makefile gave no {', '.join(missing) or 'variables'} for {top}: {result.stderr.strip()[:200]}")
    return values


def run_logged(command, log, env, what):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, timeout=STEP_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{what} ran past {STEP_TIMEOUT} s, log in {log}")
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-5:]
        raise FlowError(f"{what} exited {result.returncode}, log in {log}: " + " | ".join(tail))


def run_top(top, work):
    if not os.environ.get("FLOW_HOME") or not (Path(os.environ["FLOW_HOME"]) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    names = ["LOG_DIR", "RESULTS_DIR", "REPORTS_DIR", "OBJECTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE",
             "RCX_RULES", "PWR_NETS_VOLTAGES", "GND_NETS_VOLTAGES"]
    folders = flow_variables(top, work, names)
    for name in ("LOG_DIR", "RESULTS_DIR", "REPORTS_DIR", "OBJECTS_DIR"):
        shutil.rmtree(folders[name], ignore_errors=True)

    # The flow stops at the filled layout. Its final report would extract and time the layout
    # again, which the session below does with the bench's own corners and derate.
    env = flow_environment(TMPDIR="/tmp")
    target = f"{folders['RESULTS_DIR']}/6_1_fill.odb"
    run_logged(["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / top / 'config.mk'}", f"WORK_HOME={work}",
                target], work / f"{top}.flow.log", env, f"the flow of {top}")

    timing = work / top
    shutil.rmtree(timing, ignore_errors=True)
    timing.mkdir(parents=True)
    env.update(FLOW_RESULTS=folders["RESULTS_DIR"], FLOW_SDC=folders["SDC_FILE"], FLOW_TIMING=str(timing),
               FLOW_DERATE=str(DERATE), SLOW_LIB_FILES=folders["SLOW_LIB_FILES"],
               FAST_LIB_FILES=folders["FAST_LIB_FILES"], FLOW_RCX_RULES=folders["RCX_RULES"])
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "final_sta.tcl")],
               work / f"{top}.sta.log", env, f"the final timing of {top}")
    return folders, timing


def check_annotation(text):
    counts = figures(text, ["unannotated_nets", "partially_annotated_drivers"])
    if counts["unannotated_nets"] or counts["partially_annotated_drivers"]:
        raise FlowError(f"{counts['unannotated_nets']:g} nets without parasitics and "
                        f"{counts['partially_annotated_drivers']:g} drivers with some")


def measure_top(top, folders, timing):
    # A cell off its rails also leaves a net unannotated, and the grid names the cause
    nets = supply_nets(folders["PWR_NETS_VOLTAGES"], folders["GND_NETS_VOLTAGES"])
    unconnected = check_grid(grid_logs(timing), top, nets)
    check_annotation(read(timing / "annotation.txt"))
    figures_of_top = {
        "route_violations": route_violations(read(Path(folders["REPORTS_DIR"]) / "5_route_drc.rpt"),
                                             read(Path(folders["LOG_DIR"]) / "5_2_route.log")),
        "grid_unconnected_shapes": unconnected,
    }
    for corner in CORNERS:
        figures_of_top[f"setup_slack_{corner}_ns"] = worst_slack(read(timing / f"setup_{corner}.rpt"), "max", corner)
        figures_of_top[f"hold_slack_{corner}_ns"] = worst_slack(read(timing / f"hold_{corner}.rpt"), "min", corner)
        figures_of_top[f"power_{corner}_mw"] = 1e3 * total_power(read(timing / f"power_{corner}.rpt"))
    area = figures(read(timing / "area.rpt"), ["die_width_um", "die_height_um", "cells", "cell_area_um2"])
    figures_of_top["die_area_um2"] = area["die_width_um"] * area["die_height_um"]
    figures_of_top["cells"] = area["cells"]
    figures_of_top["cell_area_um2"] = area["cell_area_um2"]
    return figures_of_top


def combine(per_top):
    """The bench's figures over both tops: violations and unconnected shapes added, the worst slack of each kind."""
    combined = {name: sum(top[name] for top in per_top.values())
                for name in ("route_violations", "grid_unconnected_shapes")}
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            name = f"{kind}_slack_{corner}_ns"
            combined[name] = min(top[name] for top in per_top.values())
    combined["derate_pct"] = 100 * DERATE
    return combined


def timed_top(top, work):
    start = time.monotonic()
    values = measure_top(top, *run_top(top, work))
    values["minutes"] = (time.monotonic() - start) / 60
    return values


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    # Both tops run at once, each in its own folders, so the bench takes the RX's time alone
    with ThreadPoolExecutor(max_workers=len(TOPS)) as pool:
        runs = {top: pool.submit(timed_top, top, work) for top in TOPS}
        per_top, errors = {}, []
        for top, run in runs.items():
            try:
                per_top[top] = run.result()
            except (FlowError, subprocess.TimeoutExpired, OSError) as error:
                errors.append(str(error))
    if errors:
        for error in errors:
            print(f"flowbench: {error}", file=sys.stderr)
        return 1

    lines = []
    for top, values in per_top.items():
        lines.append(f"{top}: " + ", ".join(f"{name} {value:.6g}" for name, value in values.items()))
    (work / "flow_summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines), file=sys.stderr)

    combined = combine(per_top)
    print(f"route_violations = {combined['route_violations']:d}")
    print(f"grid_unconnected_shapes = {combined['grid_unconnected_shapes']:d}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {combined[f'setup_slack_{corner}_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {combined[f'hold_slack_{corner}_ns']:.3f}")
    print(f"derate_pct = {combined['derate_pct']:g}")
    print(f"bench_cpu_s = {kit.own_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
