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
