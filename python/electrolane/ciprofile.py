"""CPU and wall time of one sign-off run, summed by bench and corner, from the folders it leaves."""

import argparse
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from electrolane import kit

BENCH_CPU = re.compile(r"^bench_cpu_s = ([0-9.]+)\s*$", re.MULTILINE)
FLOW_STEP = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):([0-9.]+)\[h:\]min:sec\. CPU time: user ([0-9.]+) sys ([0-9.]+)")
SAMPLE = re.compile(r"_sample_\d+$")


class ProfileError(ValueError):
    pass


def ledger_cpu(folder):
    """CPU seconds and count of the ngspice runs recorded under folder."""
    total, count = 0.0, 0
    for path in sorted(Path(folder).rglob(kit.LEDGER)):
        for number, line in enumerate(path.read_text().splitlines(), 1):
            fields = line.split("\t")
            try:
                cpu, wall = float(fields[1]), float(fields[2])
            except (IndexError, ValueError):
                raise ProfileError(f"{path}:{number}: unreadable ledger line {line[:60]!r}") from None
            if len(fields) != 3 or cpu < 0 or wall < 0:
                raise ProfileError(f"{path}:{number}: unreadable ledger line {line[:60]!r}")
            total += cpu
            count += 1
    return total, count


def flow_steps(folder):
    """{(top, step): (cpu_s, wall_s)} from the flow's own step logs under folder."""
    steps = {}
    for path in sorted(Path(folder).rglob("logs/*/*/base/*.log")):
        found = FLOW_STEP.findall(path.read_text(errors="replace"))
        if not found:
            continue
        hours, minutes, seconds, user, system = found[-1]
        wall = 3600 * float(hours or 0) + 60 * float(minutes) + float(seconds)
        steps[path.parent.parent.name, path.stem] = (float(user) + float(system), wall)
    return steps


def runs(root):
    """One entry a command or deck run that signoff left under root: its group, CPU, ngspice CPU and wall."""
    root = Path(root)
    found = []
    for command in sorted(root.rglob("*.log.cmd")):
        log = command.with_suffix("")
        if not log.is_file():
            raise ProfileError(f"{command} has no log beside it; the run did not end")
        folder = command.parent
        relative = folder.relative_to(root)
        group = SAMPLE.sub("", str(relative))
        printed = BENCH_CPU.findall(log.read_text(errors="replace"))
        ngspice, count = ledger_cpu(folder)
        entry = {"group": group, "run": str(relative), "wall_s": log.stat().st_mtime - command.stat().st_mtime,
                 "ngspice_s": ngspice, "ngspice_runs": count,
                 "cpu_s": float(printed[-1]) if printed else None}
        steps = flow_steps(folder)
        if steps:
            entry["flow_steps"] = steps
        found.append(entry)
    if not found:
        raise ProfileError(f"no bench run under {root}")
    return found


def table(entries):
    """Rows summed by group: runs, CPU s (None where a run printed none), ngspice CPU s, longest wall s."""
    groups = {}
    for entry in entries:
        row = groups.setdefault(entry["group"], {"group": entry["group"], "runs": 0, "cpu_s": 0.0,
                                                 "ngspice_s": 0.0, "longest_s": 0.0})
        row["runs"] += 1
        row["ngspice_s"] += entry["ngspice_s"]
        row["longest_s"] = max(row["longest_s"], entry["wall_s"])
        if entry["cpu_s"] is None or row["cpu_s"] is None:
            row["cpu_s"] = None
        else:
            row["cpu_s"] += entry["cpu_s"]
    return sorted(groups.values(), key=lambda row: -(row["cpu_s"] if row["cpu_s"] is not None else row["ngspice_s"]))


def render(rows, steps=None):
    lines = [f"{'bench and corner':48s} {'runs':>5s} {'CPU s':>9s} {'ngspice s':>10s} {'longest s':>10s}"]
    for row in rows:
        cpu = "-" if row["cpu_s"] is None else f"{row['cpu_s']:.0f}"
        lines.append(f"{row['group']:48s} {row['runs']:5d} {cpu:>9s} {row['ngspice_s']:10.0f} {row['longest_s']:10.0f}")
    known = sum(row["cpu_s"] for row in rows if row["cpu_s"] is not None)
    lines.append(f"{'total of the benches that print their CPU':48s} {'':5s} {known:9.0f}")
    for (top, step), (cpu, wall) in sorted((steps or {}).items(), key=lambda item: -item[1][0])[:12]:
        lines.append(f"flow {top} {step:38s} {'':5s} {cpu:9.0f} {'':10s} {wall:10.0f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU and wall time of a sign-off run by bench and corner")
    parser.add_argument("folder", nargs="?", default=str(kit.ROOT / "build" / "signoff"))
    arguments = parser.parse_args(argv)
    try:
        entries = runs(arguments.folder)
    except (ProfileError, OSError) as error:
        print(f"ciprofile: {error}", file=sys.stderr)
        return 1
    steps = {}
    for entry in entries:
        steps.update(entry.get("flow_steps", {}))
    print(render(table(entries), steps))
    return 0


if __name__ == "__main__":
    sys.exit(main())
