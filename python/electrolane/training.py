"""Training of the 16 data lanes and the spare by the RTL on the lane model, through the Verilator logic bench."""

import subprocess
from pathlib import Path

from electrolane import kit

BENCH = kit.ROOT / "build" / "tb" / "logic_bench"
FIELDS = ("trained", "coarse", "fine", "vref0", "vref1", "slip")
VREF_FIELDS = ("searched", "no_window", "vref0_failed", "vref1_failed", "vref0", "vref1")
LANES = 17  # the spare is lane 16


class TrainingError(RuntimeError):
    pass


def read_codes(text):
    """Codes per lane and the clock Vref code from the bench's codes file."""
    lanes, clock = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "lane" and len(words) == 9:
                values = [int(word) for word in words[2:8]]
                lanes[int(words[1])] = dict(zip(FIELDS, values), skew_ps=float(words[8]))
            elif words[0] == "clock_vref" and len(words) == 2:
                clock = int(words[1])
            else:
                raise ValueError
        except ValueError:
            raise TrainingError(f"unreadable codes line: {line.strip()[:80]}") from None
    if sorted(lanes) != list(range(LANES)) or clock is None:
        raise TrainingError(f"the codes file does not hold {LANES} lanes and the clock Vref code")
    for lane, codes in lanes.items():
        if not (0 <= codes["fine"] < 128 and codes["coarse"] in (0, 1) and 0 <= codes["vref0"] < 128
                and 0 <= codes["vref1"] < 128 and codes["trained"] in (0, 1)):
            raise TrainingError(f"lane {lane} holds a code out of range")
    return lanes, clock


def read_vref_codes(text, lane):
    """Flags and Vref codes of one lane from the bench's stop at the end of that lane's Vref search."""
    found = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] != "lane" or len(words) != 2 + len(VREF_FIELDS) or found is not None:
                raise ValueError
            found = dict(zip(("lane",) + VREF_FIELDS, (int(word) for word in words[1:])))
        except ValueError:
            raise TrainingError(f"unreadable Vref codes line: {line.strip()[:80]}") from None
    if found is None or found["lane"] != lane:
        raise TrainingError(f"the Vref codes file does not hold lane {lane}")
    if not (all(found[name] in (0, 1) for name in VREF_FIELDS[:4]) and 0 <= found["vref0"] < 128
            and 0 <= found["vref1"] < 128):
        raise TrainingError(f"lane {lane} holds a flag or a Vref code out of range")
    return found


def run_bench(command, folder):
    """Run the logic bench into a folder and return its output; fails on any exit but 0."""
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired as error:
        raise TrainingError("the logic bench timed out") from error
    (folder / "logic_bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TrainingError(f"the logic bench exited {result.returncode}: {result.stderr.strip()[:200]}")
    return result.stdout


def prepare(bench, folder):
    bench, folder = Path(bench), Path(folder)
    if not bench.is_file():
        raise TrainingError(f"no logic bench at {bench}; build it with make logic-bench")
    folder.mkdir(parents=True, exist_ok=True)
    codes = folder / "codes.txt"
    if codes.exists():
        codes.unlink()
    return bench, folder, codes


def train(params, folder, seed=1, bench=BENCH, aligned_lane=0):
    """Run the nominal case on one parameter file; returns the bench's figures and the codes."""
    bench, folder, codes = prepare(bench, folder)
    command = [str(bench), "--params-tx", str(params), "--params-rx", str(params), "--seed", str(seed),
               "--case", "nominal", "--codes", str(codes), "--trace", str(folder / "training_trace.txt"),
               "--aligned-lane", str(aligned_lane)]
    figures = kit.parse_measures(run_bench(command, folder))
    for name in ("lanes_trained", "spare_trained", "lane_skew_ui", "failures"):
        if name not in figures:
            raise TrainingError(f"the logic bench printed no {name}")
    if not codes.is_file():
        raise TrainingError("the logic bench wrote no codes file")
    lanes, clock = read_codes(codes.read_text())
    return figures, lanes, clock


def train_vref(params, folder, lane=0, seed=1, bench=BENCH, aligned_lane=0):
    """The nominal case's training on one parameter file, stopped once the lane's Vref codes are final."""
    bench, folder, codes = prepare(bench, folder)
    command = [str(bench), "--params-tx", str(params), "--params-rx", str(params), "--seed", str(seed),
               "--stop-after-vref", str(lane), "--codes", str(codes), "--aligned-lane", str(aligned_lane)]
    run_bench(command, folder)
    if not codes.is_file():
        raise TrainingError("the logic bench wrote no codes file")
    found = read_vref_codes(codes.read_text(), lane)
    failed = [name for name in VREF_FIELDS[1:4] if found[name]]
    if not found["searched"] or failed:
        raise TrainingError(f"lane {lane} found no Vref codes on the model ({', '.join(failed) or 'no search'})")
    return found
