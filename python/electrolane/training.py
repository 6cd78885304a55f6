"""Training of the 16 data lanes and the spare by the RTL on the lane model, through the Verilator logic bench."""

import subprocess
from pathlib import Path

from electrolane import kit

BENCH = kit.ROOT / "build" / "tb" / "logic_bench"
FIELDS = ("trained", "coarse", "fine", "vref0", "vref1", "slip")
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


def train(params, folder, seed=1, bench=BENCH, aligned_lane=0):
    """Run the nominal case on one parameter file; returns the bench's figures and the codes."""
    bench, folder = Path(bench), Path(folder)
    if not bench.is_file():
        raise TrainingError(f"no logic bench at {bench}; build it with make logic-bench")
    folder.mkdir(parents=True, exist_ok=True)
    codes = folder / "codes.txt"
    if codes.exists():
        codes.unlink()
    command = [str(bench), "--params-tx", str(params), "--params-rx", str(params), "--seed", str(seed),
               "--case", "nominal", "--codes", str(codes), "--trace", str(folder / "training_trace.txt"),
               "--aligned-lane", str(aligned_lane)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired as error:
        raise TrainingError("the logic bench timed out") from error
    (folder / "logic_bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TrainingError(f"the logic bench exited {result.returncode}: {result.stderr.strip()[:200]}")
    figures = kit.parse_measures(result.stdout)
    for name in ("lanes_trained", "spare_trained", "lane_skew_ui", "failures"):
        if name not in figures:
            raise TrainingError(f"the logic bench printed no {name}")
    if not codes.is_file():
        raise TrainingError("the logic bench wrote no codes file")
    lanes, clock = read_codes(codes.read_text())
    return figures, lanes, clock
