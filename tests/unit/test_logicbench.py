import json
import stat
import sys

import pytest

from electrolane import logicbench


def fake_bench(tmp_path, output, status=0):
    script = tmp_path / "bench"
    script.write_text("#!/bin/sh\ncat <<'END'\n" + output + "END\nexit " + str(status) + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


@pytest.fixture
def files(tmp_path):
    rx, tx = tmp_path / "rx.txt", tmp_path / "tx.txt"
    rx.write_text("corner = tt\n")
    tx.write_text("corner = ss\n")
    return rx, tx


def test_passing_cases_are_counted(tmp_path, files):
    bench = fake_bench(tmp_path, "case nominal: pass\ncase drift: pass\ncases = 2\nfailures = 0\nrepair_lanes_delivered = 16\n")
    figures, misses, names = logicbench.run_cases(*files, tmp_path, bench=bench)
    assert figures["cases"] == 2 and figures["failures"] == 0 and misses == []
    assert names == ["nominal", "drift"]


def test_misses_are_listed_with_their_checks(tmp_path, files):
    bench = fake_bench(tmp_path, "case nominal: pass\ncase drift: miss not flagged; not recovered\n"
                                 "cases = 2\nfailures = 2\nrepair_lanes_delivered = 16\n")
    figures, misses, _ = logicbench.run_cases(*files, tmp_path, bench=bench)
    assert figures["failures"] == 2 and len(misses) == 1


def test_a_count_that_disagrees_with_the_list_fails(tmp_path, files):
    bench = fake_bench(tmp_path, "case drift: miss not flagged\ncases = 1\nfailures = 0\nrepair_lanes_delivered = 16\n")
    with pytest.raises(logicbench.LogicError):
        logicbench.run_cases(*files, tmp_path, bench=bench)


def test_a_bench_that_stops_fails(tmp_path, files):
    bench = fake_bench(tmp_path, "case nominal: pass\n", status=2)
    with pytest.raises(logicbench.LogicError):
        logicbench.run_cases(*files, tmp_path, bench=bench)


def test_missing_figures_fail(tmp_path, files):
    bench = fake_bench(tmp_path, "case nominal: pass\ncases = 1\n")
    with pytest.raises(logicbench.LogicError):
        logicbench.run_cases(*files, tmp_path, bench=bench)


def test_a_missing_parameter_file_fails(tmp_path, files):
    bench = fake_bench(tmp_path, "cases = 1\nfailures = 0\n")
    with pytest.raises(logicbench.LogicError):
        logicbench.run_cases(tmp_path / "none.txt", files[1], tmp_path, bench=bench)


def test_a_run_without_the_repair_figure_fails(tmp_path, files):
    bench = fake_bench(tmp_path, "case nominal: pass\ncases = 1\nfailures = 0\n")
    with pytest.raises(logicbench.LogicError):
        logicbench.run_cases(*files, tmp_path, bench=bench)


def test_the_repair_figure_is_the_worst_run():
    assert logicbench.worst_repair([{"repair_lanes_delivered": 16}, {"repair_lanes_delivered": 8}]) == 8
    assert logicbench.worst_repair([{"repair_lanes_delivered": 8}, {"repair_lanes_delivered": 16}]) == 8
    assert logicbench.worst_repair([{"cases": 2}, {"repair_lanes_delivered": 12}]) == 12


def test_no_run_gives_no_repair_figure():
    with pytest.raises(logicbench.LogicError):
        logicbench.worst_repair([])
    with pytest.raises(logicbench.LogicError):
        logicbench.worst_repair([{"cases": 2}])


# CASES ON ONE FILE

ALL_CASES = ["nominal", "drift", "register", "repair_0", "repair_7", "repair_15"]
ONE_FILE = ("register", "repair_0", "repair_7", "repair_15")


def listing_bench(tmp_path, obey=True):
    """A stand-in bench that runs the cases asked for, or all of them, and logs each call's cases."""
    script = tmp_path / "listing_bench"
    script.write_text(f"""#!{sys.executable}
import json, sys
arguments = sys.argv[1:]
asked = [arguments[i + 1] for i, word in enumerate(arguments) if word == "--case"]
known = {ALL_CASES!r}
if any(case not in known for case in asked):
    sys.exit(2)
cases = asked if asked and {obey!r} else known
with open({str(tmp_path / "calls")!r}, "a") as calls:
    calls.write(json.dumps(asked) + "\\n")
for case in cases:
    print(f"case {{case}}: pass")
print(f"cases = {{len(cases)}}")
print("failures = 0")
if all(case in cases for case in ("repair_0", "repair_7", "repair_15")):
    print("repair_lanes_delivered = 16")
""")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


@pytest.fixture
def pairs(tmp_path):
    paths = []
    for rx, tx in (("tt", "ss"), ("ss", "ff"), ("ff", "ss")):
        folder = tmp_path / rx
        folder.mkdir()
        paths.append((folder / f"model_params_{rx}.txt", folder / f"model_params_{tx}.txt"))
        for path in paths[-1]:
            path.write_text(f"corner = {path.stem[-2:]}\n")
    return paths


def test_a_case_listed_for_one_file_runs_only_on_the_first(tmp_path, pairs):
    runs = logicbench.run_pairs(pairs, tmp_path, bench=listing_bench(tmp_path), one_file=ONE_FILE)
    calls = [json.loads(line) for line in (tmp_path / "calls").read_text().splitlines()]
    assert calls == [[], ["nominal", "drift"], ["nominal", "drift"]]
    assert [figures["cases"] for _, figures, _ in runs] == [6, 2, 2]
    assert logicbench.worst_repair([figures for _, figures, _ in runs]) == 16


def test_an_unknown_one_file_case_fails(tmp_path, pairs):
    with pytest.raises(logicbench.LogicError, match="unknown case"):
        logicbench.run_pairs(pairs, tmp_path, bench=listing_bench(tmp_path), one_file=ONE_FILE + ("nocase",))


def test_a_case_the_bench_does_not_know_fails(tmp_path, files):
    with pytest.raises(logicbench.LogicError):
        logicbench.run_cases(*files, tmp_path, bench=listing_bench(tmp_path), cases=["nominal", "nocase"])


def test_a_run_of_other_cases_than_asked_fails(tmp_path, files):
    with pytest.raises(logicbench.LogicError, match="not those asked for"):
        logicbench.run_cases(*files, tmp_path, bench=listing_bench(tmp_path, obey=False), cases=["nominal", "drift"])


def test_a_run_of_the_repair_cases_needs_the_repair_figure(tmp_path, files):
    bench = fake_bench(tmp_path, "case repair_0: pass\ncase repair_7: pass\ncase repair_15: pass\ncases = 3\nfailures = 0\n")
    with pytest.raises(logicbench.LogicError, match="repair_lanes_delivered"):
        logicbench.run_cases(*files, tmp_path, bench=bench, cases=["repair_0", "repair_7", "repair_15"])


def test_an_empty_case_list_fails(tmp_path, files):
    with pytest.raises(logicbench.LogicError):
        logicbench.run_cases(*files, tmp_path, bench=listing_bench(tmp_path), cases=[])


def test_a_count_that_disagrees_with_the_case_lines_fails(tmp_path, files):
    bench = fake_bench(tmp_path, "case nominal: pass\ncases = 2\nfailures = 0\nrepair_lanes_delivered = 16\n")
    with pytest.raises(logicbench.LogicError):
        logicbench.run_cases(*files, tmp_path, bench=bench)


def test_cases_that_use_the_corner_figures_run_on_every_file():
    for case in ("nominal", "clock_vref_search", "word_boundary", "clock_gap", "straddle", "arrival_phase",
                 "cross_corner", "drift", "reference_lost", "repair_after_drift", "noisy_reference"):
        assert case not in logicbench.ONE_FILE


def test_one_file_cases_end_the_nominal_chain():
    # These cases reuse the nominal case's bench in this order, so a case dropped from the chain
    # would change the starting state of every later one.
    chain = ["nominal", "clock_vref_search", "word_boundary", "clock_gap", "spare_idle"]
    dropped = [case in logicbench.ONE_FILE for case in chain]
    assert dropped == sorted(dropped)
