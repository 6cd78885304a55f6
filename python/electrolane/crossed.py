"""Block benches at crossed corners of transistors, passives, supply and temperature."""

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from electrolane import kit, measure, rxbench, stimulus, txbench

FOLDER = kit.ROOT / "build" / "crossed"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
SUPPLY_RANGE = (1.14, 1.26)  # 1.2 V +-5%
TEMPERATURE_RANGE = (-40, 125)
NAME = re.compile(r"(?P<process>[a-z]{2})-(?P<passives>[a-z]{3})-(?P<vdd>\d\.\d{2})v-(?P<temp>m?\d{1,3})c")

CROSSINGS = (
    "ss-wcs-1.14v-m40c",  # slow and cold
    "ff-bcs-1.14v-125c",  # fast and hot at low supply
    "ss-bcs-1.14v-125c",  # slow transistors, fast passives
    "ff-wcs-1.26v-m40c",  # fast transistors, slow passives
)


# CROSSINGS

def parse(name):
    """Crossing from a name such as ss-wcs-1.14v-m40c (transistors, passives, supply, temperature)."""
    match = NAME.fullmatch(name) if isinstance(name, str) else None
    if not match:
        raise ValueError(f"crossing {name!r} is not PROCESS-PASSIVES-SUPPLYv-TEMPc, for example ss-wcs-1.14v-m40c")
    process, passives = match["process"], match["passives"]
    if process not in PROCESSES:
        raise ValueError(f"crossing {name}: transistor corner {process!r} is not one of {', '.join(PROCESSES)}")
    if passives not in PASSIVES:
        raise ValueError(f"crossing {name}: passive corner {passives!r} is not one of {', '.join(PASSIVES)}")
    vdd = float(match["vdd"])
    temp = int(match["temp"].replace("m", "-"))
    if not SUPPLY_RANGE[0] <= vdd <= SUPPLY_RANGE[1]:
        raise ValueError(f"crossing {name}: supply {vdd} V outside {SUPPLY_RANGE[0]} to {SUPPLY_RANGE[1]} V")
    if not TEMPERATURE_RANGE[0] <= temp <= TEMPERATURE_RANGE[1]:
        raise ValueError(f"crossing {name}: {temp} C outside {TEMPERATURE_RANGE[0]} to {TEMPERATURE_RANGE[1]} C")
    return {"name": name, "process": process, "res": passives, "cap": passives, "hbt": passives,
            "vdd": vdd, "temp": temp}


def models(kit_name):
    if kit_name != kit.KIT:
        raise kit.SimulationError(f"kit {kit_name!r} is not the project's kit {kit.KIT}")
    return kit.pdk_models()


def has_section(path, section):
    if not path.is_file():
        raise kit.SimulationError(f"no model file {path}")
    pattern = re.compile(rf"^\s*\.lib\s+{re.escape(section)}\s*$", re.IGNORECASE | re.MULTILINE)
    return bool(pattern.search(path.read_text(errors="replace")))


def header(name, kit_name=kit.KIT, seed=None):
    """Model header of a crossing, in the form that kit.header writes for a locked corner."""
    crossing = parse(name)
    folder = models(kit_name)
    process = crossing["process"]
    suffix = "_mismatch" if seed is not None else ""
    libraries = [
        ("cornerMOSlv.lib", f"mos_{process}{suffix}"),
        ("cornerMOShv.lib", f"mos_{process}{suffix}"),
        ("cornerRES.lib", f"res_{crossing['res']}{suffix}"),
        ("cornerCAP.lib", f"cap_{crossing['cap']}{suffix}"),
        ("cornerHBT.lib", f"hbt_{crossing['hbt']}{suffix}"),
        ("cornerDIO.lib", f"dio_{process}"),
    ]
    for file_name, section in libraries:
        if not has_section(folder / file_name, section):
            raise kit.SimulationError(f"{file_name} of {kit_name} has no section {section}")
    lines = [f"* {name}" + (f" sample {seed}" if seed is not None else "")]
    lines += [f".lib {folder}/{file_name} {section}" for file_name, section in libraries]
    lines += [
        f".include {folder}/sg13g2_bondpad.lib",
        f".option seed={seed if seed is not None else 1}",
        f".temp {crossing['temp']}",
        f".param vdd={crossing['vdd']}",
    ]
    return "\n".join(lines) + "\n"


# RUNS

class Bench:
    """One bench of one crossing in build/crossed/<crossing>/<bench>."""

    def __init__(self, crossing, name, root=FOLDER):
        self.crossing = parse(crossing)
        self.name = name
        self.folder = Path(root) / crossing / name
        self.header = header(crossing)
        self.netlist = kit.cell_netlist()

    def run(self, tag=None):
        folder = self.folder if tag is None else self.folder / tag
        return kit.Run(folder, self.header, self.netlist)

    def simulate(self, deck, params=None, extra="", may_fail=(), tag=None):
        return self.run(tag).simulate(deck, params, extra=extra, may_fail=may_fail, niceness=5)


def git(*arguments, root=None):
    result = subprocess.run(["git", *arguments], cwd=root or kit.ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise kit.SimulationError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout.strip()


def provenance():
    """Commit of the cells, lane levels and decks that a run used, and any of them changed since."""
    stamp = kit.ROOT / "COMMIT"
    if stamp.is_file():
        return {"commit": stamp.read_text().strip(), "changed": []}
    return {"commit": git("rev-parse", "HEAD"),
            "changed": git("status", "--porcelain", "cells", "lane", "benches").splitlines()}


SNAPSHOT_PATHS = ("cells", "lane", "benches", "layout", "signoff/electrolane.toml")


def snapshot(revision, root=FOLDER):
    """Cells, lane levels and decks of one commit in a folder of their own.

    Cells and decks change in the working tree while the crossings run, so every bench of one
    invocation reads the same committed netlists instead. The folder also takes the commit's
    configuration, which names the drawn cells, and their extracted netlists.
    """
    commit = git("rev-parse", "--verify", f"{revision}^{{commit}}")
    folder = Path(root) / "source" / commit[:12]
    present = [path for path in SNAPSHOT_PATHS if git("ls-tree", "--name-only", commit, path)]
    if not (folder / "COMMIT").is_file() or not all((folder / path).exists() for path in present):
        folder.mkdir(parents=True, exist_ok=True)
        archive = subprocess.run(["git", "archive", commit, *present], cwd=kit.ROOT,
                                 capture_output=True, check=True)
        subprocess.run(["tar", "-x", "-C", str(folder)], input=archive.stdout, check=True)
        (folder / "COMMIT").write_text(commit + "\n")
    extracted(commit, folder)
    return folder


def drawn_in(folder):
    """Names of the cells that the configuration in folder gives a layout."""
    config = Path(folder) / "signoff" / "electrolane.toml"
    if not config.is_file():
        return []
    with open(config, "rb") as handle:
        table = tomllib.load(handle)
    return [entry["name"] for entry in table.get("cell", []) if entry.get("layout")]


def extracted(commit, folder, source=None):
    """Copy the working tree's extracted netlist of each drawn cell into the snapshot.

    The extraction in build/extracted is of the working tree's drawing, so it stands for the
    commit's cell only while the layout script and that cell's schematic match the commit's.
    """
    source = Path(source or kit.ROOT)
    for name in drawn_in(folder):
        netlist = source / "build" / "extracted" / f"{name}.spice"
        changed = git("diff", "--name-only", commit, "--", "layout", f"cells/{name}.spice", root=source)
        if changed:
            raise kit.SimulationError(f"{name} is drawn, and {', '.join(changed.split())} differ from "
                                      f"{commit[:12]}, so build/extracted is not that commit's extraction")
        if not netlist.is_file():
            raise kit.SimulationError(f"no extracted netlist {netlist}; run make extract")
        target = Path(folder) / "build" / "extracted" / netlist.name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(netlist, target)


def run_plain(deck, params=None):
    def figures(bench):
        return bench.simulate(deck, params)
    return figures


def run_deskew(bench, ranges=((0, 4), (124, 4))):
    """Delays of a few codes at both ends of the code range, one chunk a run."""
    chunks = []
    for first, count in ranges:
        codes = range(first, first + count)
        chunks.append(bench.simulate("benches/deskew.sp", {"first": first, "count": count},
                                     may_fail=[f"delay_{code}" for code in codes], tag=f"chunk_{first}_{count}"))
    delays, extra = merge_chunks(chunks)
    figures = deskew_figures(delays, [code for first, count in ranges for code in range(first, first + count)])
    figures.update(extra)
    return figures


def merge_chunks(chunks):
    """Delays by code over the chunks' printouts, the slowest stage and the CK to CKB spacing error of largest size."""
    delays, extra = {}, {}
    for values in chunks:
        for key, value in values.items():
            if key.startswith("delay_") and key[6:].isdigit():
                delays[int(key[6:])] = value
            elif key == "stage_delay_max_ps":
                extra[key] = max(extra.get(key, value), value)
            elif key == "spacing_error_ps":
                extra[key] = max(extra.get(key, value), value, key=abs)
    return delays, extra


def deskew_figures(delays, codes):
    """Largest step between adjacent measured codes, range from the lowest to the highest code, lost codes."""
    codes = sorted(set(codes))
    if len(codes) < 2:
        raise measure.MeasurementError("need at least two deskew codes")
    missing = [code for code in codes if code not in delays or not math.isfinite(delays[code])]
    steps = [delays[code] - delays[code - 1] for code in codes
             if code - 1 in codes and code not in missing and code - 1 not in missing]
    figures = {"deskew_lost_codes": len(missing)}
    if steps:
        figures["deskew_step_ps"] = max(steps)
        figures["deskew_min_step_ps"] = min(steps)
    if codes[0] not in missing and codes[-1] not in missing:
        figures["deskew_range_ps"] = delays[codes[-1]] - delays[codes[0]]
    return figures


def ck4_rise(bench):
    values = bench.simulate("benches/tx_clkbuf.sp", {"trelease": txbench.RELEASE_S, "tstop": 12e-9}, tag="phase")
    if "ck4_rise_ns" not in values:
        raise kit.SimulationError("TX clock bench printed no ck4_rise_ns")
    return values["ck4_rise_ns"] * 1e-9


def run_tx_lane(bench, words=10):
    """txbench.lane with the crossing's header: PRBS7 through the serializer and driver."""
    ck4_rise_s = ck4_rise(bench)
    vdd = bench.crossing["vdd"]
    bits = stimulus.prbs7(txbench.WIDTH * words)
    stop_s = ck4_rise_s + txbench.DATA_DELAY_S + (words + 1) * txbench.WORD_S
    run = bench.run()
    values = run.simulate("benches/tx_lane.sp", {"trelease": txbench.RELEASE_S, "tstop": stop_s},
                          extra=txbench.data_sources(txbench.split(bits), ck4_rise_s, vdd), niceness=5)
    moved = values["ck4_rise_ns"] * 1e-9 - ck4_rise_s
    if abs(moved) > txbench.PHASE_TOLERANCE_S:
        raise measure.MeasurementError(f"ck4 moved {moved * 1e12:.1f} ps from the short run")
    figures = txbench.analyse(run.folder, values, bits, ck4_rise_s, words, vdd)
    figures["ck4_phase_error_ps"] = moved * 1e12
    return figures


def run_rx_demux(bench, bits=96):
    """rxbench.run_bench of the demultiplexer deck with the crossing's header."""
    deck, waves_name, names, prefix = rxbench.BENCHES["rx_demux"]
    tck = 2.1e-9
    settle_s = 16e-9
    start_s = tck + 100e-12 - rxbench.UI / 2
    sent = stimulus.prbs7(bits)
    params = {"tstop": f"{start_s + bits * rxbench.UI:.4e}", "vref_level": 0.278}
    run = bench.run()
    values = run.simulate(deck, params, extra=rxbench.pad_source(sent, start_s), niceness=5)
    waves = rxbench.read_waves(run.folder / waves_name, names)
    supply = waves["vdd"][0]
    streams, _ = rxbench.sample_outputs(waves, settle_s, supply)
    received = rxbench.serial_bits(streams)
    undecided = sum(1 for bit in received if bit is None)
    errors, offset = rxbench.count_errors(received, sent)
    figures = {f"{prefix}_errors": errors, f"{prefix}_bits": len(received), f"{prefix}_undecided": undecided,
               f"{prefix}_latency_bits": offset}
    figures.update(values)
    figures.update(rxbench.margins(waves, supply, 0.278, settle_s))
    return figures


# BUDGETS
# (figure, kind, limit, transistor corners where it applies or None for all, source of the limit)

def ladder_limits(crossing):
    # The search reaches both edges of a 330 mV zero-error run shifted by 40 mV of offset.
    mid = crossing["vdd"] * 50 / 108 / 2
    return [("tap_0", "max", mid - 0.205, None, "mid level less 205 mV"),
            ("tap_127", "min", mid + 0.205, None, "mid level plus 205 mV")]


BENCHES = {
    "rx_term": (("rx_term",), run_plain("benches/rx_term.sp"), [("term_ohm", "report", None, None, "no budget")]),
    "vref_ladder": (("vref_ladder",), run_plain("benches/vref_ladder.sp"), ladder_limits),
    "tx_driver": (("tx_driver", "pad_esd"), run_plain("benches/tx_driver.sp"), [
        ("pad_high_v", "min", 0.530, None, "swing of the voltage budget at ss"),
        ("rout_high_ohm", "report", None, None, "no budget"),
        ("rout_low_ohm", "report", None, None, "no budget"),
        ("pad_cap_ff", "report", None, None, "no budget")]),
    "clkdist": (("rx_clkdist",), run_plain("benches/clkdist.sp"), [
        ("clkdist_duty_error_ps", "absmax", 15, None, "RX duty share"),
        ("clkdist_delay_ps", "report", None, None, "no budget")]),
    "tx_clkbuf": (("tx_clkbuf", "tx_clkdiv"), run_plain("benches/tx_clkbuf.sp"), [
        ("duty_error_ps", "max", 10, None, "tx_clkbuf duty error"),
        ("ckb_duty_error_ps", "max", 10, None, "tx_clkbuf duty error"),
        ("release_after_fall_ps", "min", 0, None, "reset released in ck low"),
        ("release_before_rise_ps", "min", 0, None, "reset released in ck low")]),
    "deskew": (("deskew",), run_deskew, [
        ("deskew_lost_codes", "max", 0, None, "every code passes 1 GHz"),
        ("deskew_step_ps", "max", 25, None, "specification, deskew step"),
        ("deskew_range_ps", "min", 520, ("ff",), "specification, deskew range at fast"),
        ("spacing_error_ps", "absmax", 15, None, "RX duty share"),
        ("stage_delay_max_ps", "report", None, None, "no budget")]),
    "sampler": (("sampler_pair",), run_plain("benches/sampler.sp"), [
        ("resolve_mv", "max", 5, None, "sampler pair's resolution row"),
        ("resolve_margin0_ps", "min", 0, None, "5 mV resolved before reset"),
        ("resolve_margin1_ps", "min", 0, None, "5 mV resolved before reset"),
        ("clk_to_q0_ps", "report", None, None, "no budget"),
        ("clk_to_q1_ps", "report", None, None, "no budget")]),
    "tx_clock": (("tx_mux2_last", "tx_driver"), run_plain("benches/tx_clock.sp"), [
        ("clock_duty_error_ps", "max", 10, None, "TX duty error"),
        ("data_duty_error_ps", "max", 10, None, "TX duty error"),
        ("skew_rise_ps", "report", None, None, "no budget")]),
    "tx_lane": (("tx_mux2", "tx_mux2_last"), run_tx_lane, [
        ("tx_errors", "max", 0, None, "no bit errors"),
        ("far_errors", "max", 0, None, "no bit errors"),
        ("last_d0_setup_ps", "min", 0, None, "window open"),
        ("last_d1_setup_ps", "min", 0, None, "window open"),
        ("last_d0_hold_ps", "min", 0, None, "window open"),
        ("last_d1_hold_ps", "min", 0, None, "window open"),
        ("mux42_rise_setup_ps", "min", 0, None, "window open"),
        ("mux42_fall_setup_ps", "min", 0, None, "window open"),
        ("mux84_rise_setup_ps", "min", 0, None, "window open"),
        ("mux84_fall_setup_ps", "min", 0, None, "window open"),
        ("tx_bits", "report", None, None, "no budget")]),
    "rx_demux": (("rx_clkdiv", "rx_demux2"), run_rx_demux, [
        ("demux_errors", "max", 0, None, "no bit errors"),
        ("demux_undecided", "max", 0, None, "no bit errors"),
        ("retime_s0_setup_ps", "min", 0, None, "window open"),
        ("retime_s1_setup_ps", "min", 0, None, "window open"),
        ("first_setup_ps", "min", 0, None, "window open"),
        ("first_hold_ps", "min", 0, None, "window open"),
        ("second_setup_ps", "min", 0, None, "window open"),
        ("second_hold_ps", "min", 0, None, "window open"),
        ("demux_bits", "report", None, None, "no budget")]),
    "clkamp": (("rx_clkamp", "rx_bias"), run_plain("benches/clkamp.sp"), [
        ("clkamp_duty_error_ps", "absmax", 15, None, "rx_clkamp duty error"),
        ("clkamp_duty_error_ckb_ps", "absmax", 15, None, "rx_clkamp duty error"),
        ("clkamp_delay_ps", "report", None, None, "no budget")]),
    "vref_mux": (("vref_mux",), run_plain("benches/vref_mux.sp"), [
        ("vref_ripple_mv", "max", 2, None, "vref_mux kickback"),
        ("settle_ns", "report", None, None, "no budget")]),
}
ORDER = tuple(BENCHES)


def limits_of(bench, crossing):
    limits = BENCHES[bench][2]
    return limits(crossing) if callable(limits) else limits


def judge(figures, limits, crossing):
    """One check a limit that applies at this crossing; a missing or non-finite figure fails."""
    checks = []
    for figure, kind, limit, processes, source in limits:
        if processes is not None and crossing["process"] not in processes:
            continue
        value = figures.get(figure)
        if kind == "report":
            passed = None
        elif value is None or not math.isfinite(value):
            passed = False
        elif kind == "max":
            passed = value <= limit
        elif kind == "min":
            passed = value >= limit
        elif kind == "absmax":
            passed = abs(value) <= limit
        else:
            raise ValueError(f"unknown limit kind {kind!r}")
        checks.append({"figure": figure, "value": value, "kind": kind, "limit": limit, "passed": passed,
                       "source": source})
    return checks


def verdict(checks, error=None):
    if error is not None or any(check["passed"] is False for check in checks):
        return "fail"
    if not any(check["passed"] for check in checks):
        return "figure only"
    return "pass"


def partial_figures(folder):
    """Figures that a failed run printed before it stopped, read leniently from its logs."""
    figures = {}
    for log in sorted(Path(folder).rglob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            found = kit.MEASURE.match(line)
            if found:
                try:
                    figures.setdefault(found.group(1).lower(), float(found.group(2)))
                except ValueError:
                    continue
    return figures


def run_one(crossing, bench_name, root=FOLDER):
    blocks, runner, _ = BENCHES[bench_name]
    bench = Bench(crossing, bench_name, root)
    bench.folder.mkdir(parents=True, exist_ok=True)
    record = {"crossing": crossing, "bench": bench_name, "blocks": list(blocks), "folder": str(bench.folder),
              "provenance": provenance()}
    began = time.monotonic()
    error = None
    try:
        figures = runner(bench)
    except (kit.SimulationError, measure.MeasurementError, KeyError, ValueError) as failure:
        error = f"{type(failure).__name__}: {failure}"
        figures = partial_figures(bench.folder)
    record["seconds"] = time.monotonic() - began
    record["figures"] = {key: value for key, value in figures.items() if isinstance(value, (int, float))}
    record["checks"] = judge(record["figures"], limits_of(bench_name, bench.crossing), bench.crossing)
    record["error"] = error
    record["verdict"] = verdict(record["checks"], error)
    (bench.folder / "result.json").write_text(json.dumps(record, indent=1, default=float))
    return record


def summary(record):
    lines = [f"{record['crossing']} {record['bench']}: {record['verdict']} ({record['seconds']:.0f} s)"]
    for check in record["checks"]:
        value = "none" if check["value"] is None else f"{check['value']:.4g}"
        limit = "" if check["limit"] is None else f" {check['kind']} {check['limit']:.4g}"
        state = {True: "pass", False: "FAIL", None: "figure"}[check["passed"]]
        lines.append(f"  {check['figure']} = {value}{limit} {state}")
    if record["error"]:
        lines.append(f"  error: {record['error']}")
    return "\n".join(lines)


def collected(root=FOLDER):
    return [json.loads(path.read_text()) for path in sorted(Path(root).glob("*/*/result.json"))]


def rejudge(crossings, benches, root=FOLDER):
    """Checks of stored runs under the present budgets, without simulating again."""
    records = []
    for crossing in crossings:
        for bench_name in benches:
            path = Path(root) / crossing / bench_name / "result.json"
            if not path.is_file():
                continue
            record = json.loads(path.read_text())
            record["checks"] = judge(record["figures"], limits_of(bench_name, parse(crossing)), parse(crossing))
            record["verdict"] = verdict(record["checks"], record["error"])
            path.write_text(json.dumps(record, indent=1, default=float))
            records.append(record)
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(description="block benches at crossed corners, one ngspice run at a time")
    parser.add_argument("--crossing", action="append", help="for example ss-wcs-1.14v-m40c; default all four")
    parser.add_argument("--bench", action="append", choices=ORDER, help="default every block bench")
    parser.add_argument("--header", metavar="CROSSING", help="print the model header of a crossing and stop")
    parser.add_argument("--summary", action="store_true", help="print the results already in build/crossed")
    parser.add_argument("--rejudge", action="store_true", help="judge stored runs again under the present budgets")
    parser.add_argument("--commit", help="run the cells, lane levels and decks of this commit, not the working tree")
    arguments = parser.parse_args(argv)
    try:
        if arguments.commit:
            kit.ROOT = snapshot(arguments.commit)
        if arguments.header:
            print(header(arguments.header), end="")
            return 0
        if arguments.summary:
            for record in collected():
                print(summary(record))
            return 0
        crossings = arguments.crossing or list(CROSSINGS)
        if arguments.rejudge:
            for record in rejudge(crossings, arguments.bench or ORDER):
                print(summary(record))
            return 0
        for crossing in crossings:
            parse(crossing)
        failed = False
        for bench_name in arguments.bench or ORDER:
            for crossing in crossings:
                record = run_one(crossing, bench_name)
                print(summary(record), flush=True)
                failed |= record["verdict"] == "fail"
    except (kit.SimulationError, ValueError) as error:
        print(f"crossed: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
