"""IHP SG13G2 corners, model headers and ngspice runs for the electrolane benches."""

import os
import re
import resource
import shutil
import subprocess
import tempfile
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "electrolane.limits.toml"
KIT = "ihp-sg13g2"


class SimulationError(RuntimeError):
    pass


def pdk_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    models = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise SimulationError(f"no ngspice models for {KIT} under {pdk_root}")
    return models


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    if table.get("kit") != KIT:
        raise SimulationError(f"limits name kit {table.get('kit')!r}, expected {KIT}")
    return {corner["name"]: corner for corner in table["corner"]}


def corner(name):
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner {name!r}; known: {', '.join(table)}")
    return table[name]


def header(name, seed=None):
    """Model header in the same form as the one that signoff writes for a corner."""
    entry = corner(name)
    process = entry.get("process", "tt")
    passive = {"tt": "typ"}.get(process, None)
    res = entry.get("res", passive or "typ")
    cap = entry.get("cap", passive or "typ")
    hbt = entry.get("hbt", passive or "typ")
    suffix = "_mismatch" if seed is not None else ""
    models = pdk_models()
    lines = [
        f"* {name}" + (f" sample {seed}" if seed is not None else ""),
        f".lib {models}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {models}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {models}/cornerRES.lib res_{res}{suffix}",
        f".lib {models}/cornerCAP.lib cap_{cap}{suffix}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}{suffix}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={seed if seed is not None else 1}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def drawn_cells():
    """Extracted netlist of each cell that signoff/electrolane.toml gives a layout."""
    with open(ROOT / "signoff" / "electrolane.toml", "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: ROOT / "build" / "extracted" / f"{entry['name']}.spice"
            for entry in table.get("cell", []) if entry.get("layout")}


def cell_netlist(names=None):
    """Concatenated leaf cells, as signoff hands them to a command bench.

    A drawn cell comes from its extracted netlist (make extract), as in signoff's runs."""
    drawn = drawn_cells()
    wanted = None if names is None else set(names)
    paths = []
    for path in sorted((ROOT / "cells").glob("*.spice")):
        if wanted is not None and path.stem not in wanted:
            continue
        if path.stem in drawn:
            path = drawn[path.stem]
            if not path.is_file():
                raise SimulationError(f"no extracted netlist {path}; run make extract")
        paths.append(path)
    if wanted is not None:
        missing = wanted - {path.stem for path in paths}
        if missing:
            raise SimulationError(f"cells not found: {', '.join(sorted(missing))}")
    return "".join(f"* {path.stem}\n{path.read_text()}\n" for path in paths)


def spiceinit():
    osdi = pdk_models().parent / "osdi"
    lines = [f"osdi '{osdi / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    lines += ["set num_threads=1"]
    return "\n".join(lines) + "\n"


MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
FAILED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=?\s*failed", re.IGNORECASE)


def parse_measures(text, may_fail=()):
    values = {}
    for line in text.splitlines():
        failed = FAILED.match(line)
        if failed:
            if failed.group(1).lower() not in {name.lower() for name in may_fail}:
                raise SimulationError(f"measure {failed.group(1)} found no event")
            continue
        match = MEASURE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


class Run:
    """One ngspice run in a folder of its own."""

    def __init__(self, folder, header_text, netlist_text):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "header.spice").write_text(header_text)
        (self.folder / "cells.spice").write_text(netlist_text)
        (self.folder / ".spiceinit").write_text(spiceinit())
        lane = self.folder / "lane"
        if lane.exists():
            shutil.rmtree(lane)
        shutil.copytree(ROOT / "lane", lane)

    def simulate_from_op(self, deck, params=None, extra="", skip=(), **options):
        """Operating point with the default solver (mode 0), then the deck's KLU run from it (mode 1).

        KLU's own start-up (gmin and source stepping) does not converge on decks that hold the
        channel ladders and the Vref ladder, so the deck writes its operating point with wrnodev
        in mode 0 and includes nodeset.spice in mode 1.
        """
        (self.folder / "nodeset.spice").write_text("* operating point not found yet\n")
        name = Path(deck).stem
        self.simulate(deck, dict(params or {}, mode=0), extra, name=f"{name}_op",
                      timeout=options.get("timeout", 3600), niceness=options.get("niceness", 0))
        found = self.folder / f"{name}_op.txt"
        if not found.is_file():
            raise SimulationError(f"{name}: the operating point run wrote no {found.name}")
        (self.folder / "nodeset.spice").write_text(nodeset(found.read_text(), skip))
        return self.simulate(deck, dict(params or {}, mode=1), extra, **options)

    def simulate(self, deck, params=None, extra="", may_fail=(), timeout=3600, name=None, niceness=0):
        """Run a deck from benches/ with params.spice written from params; return its measures."""
        deck = Path(deck)
        if not deck.is_absolute():
            deck = ROOT / deck
        if not deck.is_file():
            raise SimulationError(f"no deck {deck}")
        name = name or deck.stem
        params = params or {}
        lines = [f".param {key}={value}" for key, value in params.items()]
        (self.folder / "params.spice").write_text("\n".join(lines) + "\n" + extra)
        local = self.folder / f"{name}.sp"
        shutil.copyfile(deck, local)
        log = self.folder / f"{name}.log"
        environment = dict(os.environ, PDK=KIT)
        try:
            command = ["nice", "-n", str(niceness)] if niceness else []
            result = counted_run(command + ["ngspice", "-b", local.name], cwd=self.folder, env=environment,
                                 timeout=timeout, ledger=self.folder / LEDGER, name=name)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from error
        except FileNotFoundError as error:
            raise SimulationError("ngspice is not installed") from error
        text = result.stdout + result.stderr
        log.write_text(text)
        if result.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {log}")
        failure = run_failure(text)
        if failure:
            raise SimulationError(f"{name}: {failure} (see {log})")
        return parse_measures(text, may_fail)


def run_failure(text):
    """First line of an ngspice log that fails the run, or None.

    A deck's own stop command pauses the run with an interruption note, so as many interruptions
    pass as stop conditions were met, and any beyond them fail.
    """
    lines = [line.strip() for line in text.splitlines()]
    pauses = sum(1 for line in lines if "condition met: stop" in line.lower())
    for line in lines:
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered:
            return line
        if "simulation interrupted" in lowered:
            if pauses == 0:
                return line
            pauses -= 1
    return None


# COST

LEDGER = "cpu.tsv"  # name, CPU s and wall s of each run in a folder, for the CI profile


def counted_run(command, cwd=None, env=None, timeout=None, ledger=None, name=None):
    """subprocess.run with captured text, which also takes the child's own CPU time from wait4.

    With ledger set, a line of name, CPU seconds and wall seconds is added to that file.
    """
    started = time.monotonic()
    with open(os.devnull) as nothing, tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdin=nothing, stdout=out, stderr=err, text=True)
        expired = threading.Event()

        def expire():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout, expire) if timeout else None
        if timer:
            timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            if timer:
                timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        if expired.is_set():
            raise subprocess.TimeoutExpired(command, timeout)
        out.seek(0)
        err.seek(0)
        result = subprocess.CompletedProcess(command, process.returncode, out.read(), err.read())
    cpu = usage.ru_utime + usage.ru_stime
    if ledger is not None:
        with open(ledger, "a") as handle:
            handle.write(f"{name or Path(command[0]).name}\t{cpu:.2f}\t{time.monotonic() - started:.2f}\n")
    return result


def own_cpu_s():
    """CPU seconds of this process and of every child that it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


ANALYSES = re.compile(r"(?im)^\s*\.(tran|dc|ac|op|noise|pz|sens|tf|disto|four|meas|measure|print|plot|save|probe)\b.*$")
CONTROL = re.compile(r"(?ims)^\s*\.control\b.*?^\s*\.endc\b[^\n]*$")
DEVICE = re.compile(r"^\s*\d+\s*:\s*([a-z][^\s]*)\s+(.*)$", re.IGNORECASE)


def expansion_deck(text):
    """The deck with its analyses and control blocks replaced by an expanded listing."""
    body = CONTROL.sub("", text)
    body = ANALYSES.sub("", body)
    lines = body.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise SimulationError("deck does not close with .end")
    return "\n".join(lines[:-1] + [".control", "listing e", ".endc", ".end"]) + "\n"


def brace_nodes(listing):
    """Device lines of an expanded listing whose node names still hold a brace."""
    found = []
    devices = 0
    for line in listing.splitlines():
        match = DEVICE.match(line)
        if not match or match.group(1).startswith("."):
            continue
        devices += 1
        nodes = [token for token in match.group(2).split() if "=" not in token]
        if any("{" in token or "}" in token for token in nodes):
            found.append(line.strip()[:200])
    if devices == 0:
        raise SimulationError("the listing holds no device line")
    return found


def expand(run, deck):
    """Expanded listing of a bench deck in a run folder, with no analysis."""
    deck = Path(deck)
    if not deck.is_absolute():
        deck = ROOT / deck
    if not deck.is_file():
        raise SimulationError(f"no deck {deck}")
    local = run.folder / f"{deck.stem}_listing.sp"
    local.write_text(expansion_deck(deck.read_text()))
    for name in ("params.spice", "nodeset.spice"):
        if not (run.folder / name).exists():
            (run.folder / name).write_text("\n")
    result = subprocess.run(["ngspice", "-b", local.name], cwd=run.folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK=KIT), timeout=600)
    # With no analysis ngspice -b ends on an empty-netlist error after the listing, so other
    # errors are read from the text and the listing must hold device lines
    text = result.stdout + result.stderr
    for line in text.splitlines():
        lowered = line.lower().strip()
        if lowered.startswith("error") and "incomplete or empty netlist" not in lowered:
            raise SimulationError(f"{deck.name}: {line.strip()}")
    return result.stdout


NODE_VOLTAGE = re.compile(r"^\s*\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
# KLU places a nodeset only on a node whose matrix row already holds an element of its own,
# which the inductor-only nodes of the channel ladders, the ladder's rppd-only nodes and the
# rppd thermal nodes lack.
KLU_SKIP_SUFFIX = (".dt",)


def nodeset(text, skip=()):
    """.nodeset lines from a wrnodev file, without the nodes that KLU can't hold."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = NODE_VOLTAGE.match(line)
        if not match:
            raise SimulationError(f"unreadable operating point line: {line.strip()[:80]}")
        node, value = match.group(1).lower(), float(match.group(2))
        if node.endswith(KLU_SKIP_SUFFIX) or any(node.startswith(prefix) for prefix in skip):
            continue
        lines.append(f".nodeset v({node})={value:.9g}")
    if not lines:
        raise SimulationError("the operating point file holds no node")
    return "\n".join(lines) + "\n"


def run_folder(tag):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run") / tag
    return folder


def local_run(deck, corner_name="tt", params=None, tag=None, seed=None, extra=""):
    """Hand run of one bench deck at one corner, with every cell in cells/."""
    tag = tag or f"{Path(deck).stem}-{corner_name}"
    run = Run(run_folder(tag), header(corner_name, seed), cell_netlist())
    return run, run.simulate(deck, params, extra=extra)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="run one bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--tag")
    parser.add_argument("--include", action="append", default=[], help="SPICE file appended to params.spice")
    arguments = parser.parse_args(argv)
    params = dict(item.split("=", 1) for item in arguments.param)
    extra = "".join(Path(path).read_text() for path in arguments.include)
    run, values = local_run(arguments.deck, arguments.corner, params, arguments.tag, extra=extra)
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    print(f"folder: {run.folder}")


if __name__ == "__main__":
    main()
