import stat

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
    figures, misses = logicbench.run_cases(*files, tmp_path, bench=bench)
    assert figures["cases"] == 2 and figures["failures"] == 0 and misses == []


def test_misses_are_listed_with_their_checks(tmp_path, files):
    bench = fake_bench(tmp_path, "case nominal: pass\ncase drift: miss not flagged; not recovered\n"
                                 "cases = 2\nfailures = 2\nrepair_lanes_delivered = 16\n")
    figures, misses = logicbench.run_cases(*files, tmp_path, bench=bench)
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


def test_no_run_gives_no_repair_figure():
    with pytest.raises(logicbench.LogicError):
        logicbench.worst_repair([])
