import pytest

from electrolane import training

CODES = "# lane trained coarse fine vref0 vref1 slip skew_ps\n" + "".join(
    f"lane {lane} 1 {lane % 2} {10 + lane} 60 {61 + lane % 3} 16 {lane * 3.5 - 20}\n" for lane in range(17)
) + "clock_vref 62\n"


def test_codes_are_read_per_lane():
    lanes, clock = training.read_codes(CODES)
    assert clock == 62
    assert lanes[5] == {"trained": 1, "coarse": 1, "fine": 15, "vref0": 60, "vref1": 63, "slip": 16, "skew_ps": -2.5}
    assert lanes[0]["coarse"] == 0 and lanes[0]["vref1"] == 61


def test_a_missing_lane_fails():
    text = "\n".join(line for line in CODES.splitlines() if not line.startswith("lane 7 "))
    with pytest.raises(training.TrainingError):
        training.read_codes(text)


def test_a_missing_spare_fails():
    text = "\n".join(line for line in CODES.splitlines() if not line.startswith("lane 16 "))
    with pytest.raises(training.TrainingError):
        training.read_codes(text)


def test_a_garbled_line_fails():
    with pytest.raises(training.TrainingError):
        training.read_codes(CODES.replace("lane 3 1", "lane 3 x"))


def test_a_code_out_of_range_fails():
    with pytest.raises(training.TrainingError):
        training.read_codes(CODES.replace("lane 2 1 0 12 60", "lane 2 1 0 128 60"))


def test_a_missing_bench_fails(tmp_path):
    with pytest.raises(training.TrainingError):
        training.train(tmp_path / "params.txt", tmp_path, bench=tmp_path / "no_bench")


# VREF STOP

VREF = "# lane searched no_window vref0_failed vref1_failed vref0 vref1\nlane 0 1 0 0 0 66 59\n"


def test_vref_codes_are_read_in_order():
    found = training.read_vref_codes(VREF, 0)
    assert (found["vref0"], found["vref1"]) == (66, 59)
    assert (found["searched"], found["no_window"], found["vref0_failed"], found["vref1_failed"]) == (1, 0, 0, 0)


@pytest.mark.parametrize("text", [
    "",
    "# lane searched no_window vref0_failed vref1_failed vref0 vref1\n",
    VREF.replace("66 59", "66"),
    VREF.replace("66 59", "66 x"),
    VREF.replace("lane 0", "lane 3"),
    VREF.replace("66 59", "128 59"),
    VREF.replace("1 0 0 0", "2 0 0 0"),
    VREF + "lane 0 1 0 0 0 66 59\n",
    VREF.replace("lane 0", "codes 0"),
])
def test_garbled_vref_codes_fail(text):
    with pytest.raises(training.TrainingError):
        training.read_vref_codes(text, 0)


def vref_bench(tmp_path, codes, status=0):
    """A stand-in bench that writes the given text to its --codes file and logs its arguments."""
    script = tmp_path / "bench"
    write = "" if codes is None else f"cat > \"$codes\" <<'END'\n{codes}END\n"
    script.write_text("#!/bin/sh\necho \"$@\" > \"$(dirname \"$0\")/arguments\"\n"
                      "while [ $# -gt 0 ]; do [ \"$1\" = --codes ] && codes=$2; shift; done\n"
                      f"{write}exit {status}\n")
    script.chmod(0o755)
    return script


def test_the_stop_returns_its_lane_codes(tmp_path):
    bench = vref_bench(tmp_path, VREF)
    found = training.train_vref(tmp_path / "params.txt", tmp_path / "run", bench=bench)
    assert (found["vref0"], found["vref1"]) == (66, 59)
    arguments = (tmp_path / "arguments").read_text().split()
    assert arguments[arguments.index("--stop-after-vref") + 1] == "0"
    assert arguments[arguments.index("--aligned-lane") + 1] == "0"
    assert "--case" not in arguments


@pytest.mark.parametrize("flags", ["0 0 0 0", "0 1 0 0", "1 0 1 0", "1 0 0 1"])
def test_a_lane_without_vref_codes_fails(tmp_path, flags):
    bench = vref_bench(tmp_path, VREF.replace("1 0 0 0", flags))
    with pytest.raises(training.TrainingError):
        training.train_vref(tmp_path / "params.txt", tmp_path / "run", bench=bench)


def test_a_stop_without_codes_fails(tmp_path):
    with pytest.raises(training.TrainingError):
        training.train_vref(tmp_path / "params.txt", tmp_path / "run", bench=vref_bench(tmp_path, None))


def test_a_stop_that_exits_badly_fails(tmp_path):
    with pytest.raises(training.TrainingError):
        training.train_vref(tmp_path / "params.txt", tmp_path / "run", bench=vref_bench(tmp_path, VREF, status=2))


def test_an_old_codes_file_is_not_read_again(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "codes.txt").write_text(VREF)
    with pytest.raises(training.TrainingError):
        training.train_vref(tmp_path / "params.txt", tmp_path / "run", bench=vref_bench(tmp_path, None))
