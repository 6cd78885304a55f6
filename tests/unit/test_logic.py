import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "build" / "tb" / "logic_bench"
PARAMS = ROOT / "tests" / "cases" / "model_params_test.txt"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

sys.path.insert(0, str(ROOT / "tb"))
import training_plot  # noqa: E402

from electrolane import training  # noqa: E402


@pytest.fixture(scope="module")
def bench():
    subprocess.run(["make", "-f", "tb/tb.mk", "logic-bench"], cwd=ROOT, check=True, capture_output=True)
    assert BENCH.exists()
    return BENCH


def run_bench(bench, *arguments):
    return subprocess.run([str(bench), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True, timeout=600)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


# BENCH

def test_measurement_self_test(bench):
    result = run_bench(bench, "--self-test")
    assert result.returncode == 0, result.stdout
    assert "self_test_failures = 0" in result.stdout


@pytest.fixture(scope="module")
def nominal(bench, tmp_path_factory):
    codes = tmp_path_factory.mktemp("nominal") / "codes.txt"
    result = run_bench(bench, "--params-tx", PARAMS, "--params-rx", PARAMS, "--seed", 1,
                       "--case", "nominal", "--case", "register", "--codes", codes)
    return result, codes


def test_nominal_and_register_cases(nominal):
    result, _ = nominal
    assert result.returncode == 0, result.stderr
    assert "case nominal: pass" in result.stdout
    assert "case register: pass" in result.stdout
    values = figures(result.stdout)
    assert values["cases"] == 2
    assert values["failures"] == 0
    assert values["lanes_trained"] == 16
    # one fine step is 7.5 ps here, so a spread below a few steps is expected
    assert 0 < values["lane_skew_ui"] <= 0.1
    assert abs(values["clock_vref_code"] - values["clock_vref_expected"]) <= 1


@pytest.mark.parametrize("lane", [0, 2])
def test_the_vref_stop_gives_the_codes_of_the_whole_training(bench, nominal, tmp_path, lane):
    result, codes = nominal
    assert result.returncode == 0, result.stderr
    lanes, _ = training.read_codes(codes.read_text())
    stop = tmp_path / "vref.txt"
    result = run_bench(bench, "--params-tx", PARAMS, "--params-rx", PARAMS, "--seed", 1,
                       "--stop-after-vref", lane, "--codes", stop)
    assert result.returncode == 0, result.stderr
    found = training.read_vref_codes(stop.read_text(), lane)
    assert (found["vref0"], found["vref1"]) == (lanes[lane]["vref0"], lanes[lane]["vref1"])
    assert found["searched"] and not (found["no_window"] or found["vref0_failed"] or found["vref1_failed"])


@pytest.mark.parametrize("arguments", [
    ("--stop-after-vref", 17, "--codes", "vref.txt"),
    ("--stop-after-vref", "x", "--codes", "vref.txt"),
    ("--stop-after-vref", 0),
    ("--stop-after-vref", 0, "--codes", "vref.txt", "--case", "nominal"),
])
def test_a_bad_vref_stop_fails(bench, tmp_path, arguments):
    arguments = [tmp_path / word if word == "vref.txt" else word for word in arguments]
    result = run_bench(bench, "--params-tx", PARAMS, "--params-rx", PARAMS, *arguments)
    assert result.returncode != 0
    assert not (tmp_path / "vref.txt").exists()


def test_fault_case_flags_lane(bench):
    result = run_bench(bench, "--params-tx", PARAMS, "--params-rx", PARAMS, "--case", "vref_failed")
    assert result.returncode == 0, result.stderr
    assert "case vref_failed: pass" in result.stdout
    assert figures(result.stdout)["failures"] == 0


def test_missing_parameter_file_fails(bench, tmp_path):
    missing = tmp_path / "absent.txt"
    for arguments in (("--params-tx", missing, "--params-rx", PARAMS), ("--params-tx", PARAMS, "--params-rx", missing)):
        result = run_bench(bench, *arguments, "--case", "register")
        assert result.returncode != 0
        assert "failures" not in result.stdout


@pytest.mark.parametrize("change", ["garble", "drop"])
def test_bad_parameter_file_fails(bench, tmp_path, change):
    lines = PARAMS.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("deskew_ps"))
    if change == "garble":
        lines[index] = lines[index].replace(" 0 ", " zero ", 1) if " 0 " in lines[index] else lines[index] + " x"
    else:
        del lines[index]
    broken = tmp_path / "broken.txt"
    broken.write_text("\n".join(lines) + "\n")
    result = run_bench(bench, "--params-tx", broken, "--params-rx", broken, "--case", "register")
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_unknown_case_fails(bench):
    result = run_bench(bench, "--params-tx", PARAMS, "--params-rx", PARAMS, "--case", "nocase")
    assert result.returncode != 0


# RESET TEST

def run_icarus(rtl_dir, work, bench, figure):
    """Compile the RTL with one Icarus bench from tb/ and return the figure it prints."""
    sources = [rtl_dir / "el_pkg.sv"] + sorted(path for path in rtl_dir.glob("*.sv") if path.name != "el_pkg.sv")
    binary = work / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources), str(ROOT / "tb" / f"{bench}.sv")],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    return figures(result.stdout)[figure]


def run_reset_test(rtl_dir, work):
    return run_icarus(rtl_dir, work, "reset_test", "reset_unknown_outputs")


def test_reset_leaves_no_unknown_output(tmp_path):
    assert run_reset_test(ROOT / "rtl", tmp_path) == 0


def test_reset_test_sees_an_unreset_register(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    lane = rtl / "el_tx_lane.sv"
    text = lane.read_text()
    planted = text.replace("      word_toggle <= 1'b0;\n", "", 1)
    assert planted != text
    lane.write_text(planted)
    assert run_reset_test(rtl, tmp_path) >= 16


# RUN TRACKER AND CHECKERS

def run_unit_test(rtl_dir, work):
    return run_icarus(rtl_dir, work, "unit_test", "unit_test_failures")


def test_tracker_and_checkers_give_known_answers(tmp_path):
    assert run_unit_test(ROOT / "rtl", tmp_path) == 0


@pytest.mark.parametrize("name, old, new", [
    ("el_run_tracker.sv", "7'((best_length - 8'd1) >> 1)", "7'(best_length >> 1)"),
    ("el_run_tracker.sv", "length > best_length", "length >= best_length"),
    ("el_prbs7_check.sv", " || (stream[i +: 7] == 7'd0)", ""),
    ("el_prbs7_check.sv", "(stream[i + 1] ^ stream[i])", "(stream[i + 2] ^ stream[i])"),
    ("el_clock_monitor.sv", "if (restored_sync[1])", "if (restored_sync[1] || !clock_dead)"),
    ("el_clock_monitor.sv", "else if (clock_dead && guard_sync[1])", "else if (clock_dead)"),
])
def test_unit_test_sees_planted_bugs(tmp_path, name, old, new):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    path = rtl / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    assert run_unit_test(rtl, tmp_path) > 0


# TRAINING TRACE

TRACE = """# step code errors0 errors1
deskew1 0 5 7
deskew1 1 0 0
deskew1 2 0 0
vref 0 9 9
vref 1 0 0
deskew2 0 1 0
deskew2 1 0 0
clock_vref 0 0 0
deskew2 0 3 0
deskew2 1 0 0
chosen lane 4
chosen deskew 0 1
chosen vref 1 1
chosen clock_vref 0
"""


def test_trace_reads_known_sweeps(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(TRACE)
    sweeps, chosen = training_plot.read_trace(path)
    assert [len(run) for run in sweeps["deskew1"]] == [3]
    assert [len(run) for run in sweeps["deskew2"]] == [2, 2]
    assert sweeps["deskew1"][0][0] == (0, 5, 7)
    assert sweeps["deskew2"][1][0] == (0, 3, 0)
    assert chosen == {"lane": [4], "deskew": [0, 1], "vref": [1, 1], "clock_vref": [0]}
    png = tmp_path / "trace.png"
    training_plot.plot(path, png)
    assert png.stat().st_size > 1000


def test_clock_search_down_then_up_is_one_sorted_pass(tmp_path):
    trace = TRACE.replace("clock_vref 0 0 0\n", "clock_vref 64 0 0\nclock_vref 63 0 0\nclock_vref 62 2047 2047\n"
                                                "clock_vref 65 0 0\nclock_vref 66 2047 2047\n")
    path = tmp_path / "trace.txt"
    path.write_text(trace)
    sweeps, _ = training_plot.read_trace(path)
    assert sweeps["clock_vref"] == [[(62, 2047, 2047), (63, 0, 0), (64, 0, 0), (65, 0, 0), (66, 2047, 2047)]]
    assert [len(run) for run in sweeps["deskew2"]] == [2, 2]


@pytest.mark.parametrize("bad", [
    TRACE.replace("deskew1 1 0 0", "deskew1 1 zero 0"),
    TRACE.replace("vref 1 0 0", "vref 1 0"),
    TRACE.replace("deskew1 2 0 0", "sweep 2 0 0"),
    TRACE.replace("chosen vref 1 1\n", ""),
    "",
])
def test_trace_refuses_garbled_input(tmp_path, bad):
    path = tmp_path / "trace.txt"
    path.write_text(bad)
    with pytest.raises(training_plot.TraceError):
        training_plot.read_trace(path)


def test_trace_plot_fails_on_missing_file(tmp_path):
    assert training_plot.main([str(tmp_path / "absent.txt"), str(tmp_path / "out.png")]) != 0
