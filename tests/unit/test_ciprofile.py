import os
import subprocess
import sys

import pytest

from electrolane import ciprofile, kit


def bench_run(root, relative, log, ledger=None, wall_s=10.0):
    folder = root / relative
    folder.mkdir(parents=True)
    command = folder / "command.log.cmd"
    command.write_text("cd /project && python3 bench.py\n")
    (folder / "command.log").write_text(log)
    os.utime(command, (1000.0, 1000.0))
    os.utime(folder / "command.log", (1000.0 + wall_s, 1000.0 + wall_s))
    if ledger is not None:
        (folder / "deck").mkdir()
        (folder / "deck" / kit.LEDGER).write_text(ledger)
    return folder


def test_runs_are_summed_by_bench_and_corner(tmp_path):
    bench_run(tmp_path, "spec/sampler/tt", "threshold_error_mv = 1\nbench_cpu_s = 80.0\n", "coarse\t30.00\t31.00\n", 90)
    bench_run(tmp_path, "spec/sampler/tt_sample_1", "bench_cpu_s = 40.5\n", "coarse\t20.00\t21.00\nfine\t5.50\t6.00\n", 45)
    bench_run(tmp_path, "spec/lane/tt", "bench_cpu_s = 1000.0\n", "lane\t990.00\t1100.00\n", 1200)
    rows = {row["group"]: row for row in ciprofile.table(ciprofile.runs(tmp_path))}
    sampler = rows["spec/sampler/tt"]
    assert sampler["runs"] == 2
    assert sampler["cpu_s"] == pytest.approx(120.5)
    assert sampler["ngspice_s"] == pytest.approx(55.5)
    assert sampler["longest_s"] == pytest.approx(90)
    assert rows["spec/lane/tt"]["cpu_s"] == pytest.approx(1000)
    assert [row["group"] for row in ciprofile.table(ciprofile.runs(tmp_path))] == ["spec/lane/tt", "spec/sampler/tt"]


def test_the_longest_run_is_taken_whichever_comes_first(tmp_path):
    for order, walls in (("first", (30, 70)), ("second", (70, 30))):
        root = tmp_path / order
        bench_run(root, "spec/sampler/ss", "bench_cpu_s = 1\n", wall_s=walls[0])
        bench_run(root, "spec/sampler/ss_sample_2", "bench_cpu_s = 1\n", wall_s=walls[1])
        (row,) = ciprofile.table(ciprofile.runs(root))
        assert row["longest_s"] == pytest.approx(70)


def test_a_run_that_printed_no_cpu_leaves_its_group_unknown(tmp_path):
    bench_run(tmp_path, "spec/pair/tt", "resolve_mv = 3\n")
    bench_run(tmp_path, "spec/pair/tt_sample_1", "bench_cpu_s = 5\n")
    (row,) = ciprofile.table(ciprofile.runs(tmp_path))
    assert row["cpu_s"] is None
    assert "-" in ciprofile.render([row])


def test_flow_steps_are_read_from_their_logs(tmp_path):
    folder = bench_run(tmp_path, "spec/flow/tt", "bench_cpu_s = 300\n")
    logs = folder / "logs" / "ihp-sg13g2" / "el_rx_top" / "base"
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text("routing\nElapsed time: 13:32.10[h:]min:sec. CPU time: user 2200.50 sys 6.50 (271%). "
                                        "Peak memory: 2212345KB.\n")
    (logs / "1_2_yosys.log").write_text("Elapsed time: 1:02:03.00[h:]min:sec. CPU time: user 55.00 sys 1.00 (90%).\n")
    (entry,) = ciprofile.runs(tmp_path)
    steps = entry["flow_steps"]
    assert steps["el_rx_top", "5_2_route"] == (pytest.approx(2207.0), pytest.approx(812.1))
    assert steps["el_rx_top", "1_2_yosys"][1] == pytest.approx(3723.0)


@pytest.mark.parametrize("line", ["deck\t1.0\n", "deck\tfast\t2.0\n", "deck\t-1.0\t2.0\n", "deck\t1.0\t2.0\textra\n"])
def test_a_garbled_ledger_fails(tmp_path, line):
    bench_run(tmp_path, "spec/lane/tt", "bench_cpu_s = 1\n", line)
    with pytest.raises(ciprofile.ProfileError, match="unreadable ledger line"):
        ciprofile.runs(tmp_path)


def test_a_run_without_its_log_or_an_empty_folder_fails(tmp_path):
    with pytest.raises(ciprofile.ProfileError, match="no bench run"):
        ciprofile.runs(tmp_path)
    folder = bench_run(tmp_path, "spec/lane/tt", "bench_cpu_s = 1\n")
    (folder / "command.log").unlink()
    with pytest.raises(ciprofile.ProfileError, match="did not end"):
        ciprofile.runs(tmp_path)
    assert ciprofile.main([str(tmp_path)]) == 1


def test_counted_run_takes_the_child_cpu_and_writes_the_ledger(tmp_path):
    ledger = tmp_path / kit.LEDGER
    busy = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3: pass\nprint('done')"
    result = kit.counted_run([sys.executable, "-c", busy], ledger=ledger, name="busy")
    idle = kit.counted_run([sys.executable, "-c", "import time; time.sleep(0.3)"], ledger=ledger, name="idle")
    assert result.returncode == 0 and result.stdout == "done\n"
    assert idle.returncode == 0
    (name, cpu, wall), (idle_name, idle_cpu, idle_wall) = [line.split("\t") for line in ledger.read_text().splitlines()]
    assert (name, idle_name) == ("busy", "idle")
    assert 0.3 <= float(cpu) < 0.6
    assert float(idle_cpu) < 0.15 <= 0.3 <= float(idle_wall)


def test_counted_run_keeps_exit_codes_and_time_outs():
    failed = kit.counted_run([sys.executable, "-c", "import sys; print('x', file=sys.stderr); sys.exit(3)"])
    assert failed.returncode == 3 and failed.stderr == "x\n"
    with pytest.raises(subprocess.TimeoutExpired):
        kit.counted_run([sys.executable, "-c", "import time; time.sleep(5)"], timeout=0.3)
