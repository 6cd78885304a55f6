from pathlib import Path

import numpy as np
import pytest

from electrolane import deskewcheck

PARAMS = Path(__file__).resolve().parents[1] / "cases" / "model_params_test.txt"


def rising(step=7.0):
    return {code: 1000.0 + step * code for code in range(128)}


def test_even_steps_pass():
    steps = deskewcheck.judge(rising())
    assert steps == {code: pytest.approx(7.0) for code in deskewcheck.BOUNDARIES}


def test_an_oversized_step_fails():
    delays = rising()
    for code in range(16, 128):
        delays[code] += 30.0
    with pytest.raises(deskewcheck.StepError, match="from code 15 to 16"):
        deskewcheck.judge(delays)


def test_a_falling_boundary_fails():
    delays = rising()
    for code in range(8, 16):
        delays[code] -= 60.0
    with pytest.raises(deskewcheck.StepError, match="falls from code 7 to 8"):
        deskewcheck.judge(delays)


def test_a_missing_code_fails():
    delays = rising()
    del delays[64]
    with pytest.raises(deskewcheck.StepError):
        deskewcheck.judge(delays)


# BIT-WEIGHT TABLE

WEIGHTS = [7.0, 14.5, 29.0, 58.5, 116.0, 233.0, 466.0]


def linear_cell(offset=1000.0, weights=WEIGHTS):
    return {code: offset + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
            for code in range(128)}


def test_bit_weights_rebuild_a_linear_cell():
    table = deskewcheck.bit_weight_table(linear_cell(), {0: 1340.0})
    assert table[:128] == pytest.approx([linear_cell()[code] - 1000.0 for code in range(128)])
    assert table[128] == pytest.approx(340.0)
    assert table[255] == pytest.approx(340.0 + sum(WEIGHTS))


def test_coarse_settings_keep_their_order():
    table = deskewcheck.bit_weight_table(linear_cell(1340.0), {0: 1000.0})
    assert table[128] == pytest.approx(-340.0)
    assert table[129] == pytest.approx(-340.0 + WEIGHTS[0])


def test_a_bit_wired_from_its_neighbour_folds_the_table():
    slipped = {code: linear_cell()[(code & 63) | ((code >> 5 & 1) << 6)] + (WEIGHTS[5] if code >> 5 & 1 else 0)
               for code in range(128)}
    table = deskewcheck.bit_weight_table(slipped, {0: 1340.0})
    assert table[64] == pytest.approx(0.0)
    assert table[32] == pytest.approx(WEIGHTS[5] * 2 + WEIGHTS[6])
    assert np.any(np.diff(table[:128]) < 0)
    assert np.any(np.diff(table[128:]) < 0)


def test_bit_weights_need_every_single_bit_code():
    delays = linear_cell()
    del delays[16]
    with pytest.raises(deskewcheck.StepError, match="code 16"):
        deskewcheck.bit_weight_table(delays, {0: 1340.0})


def test_bit_weights_need_the_coarse_delay():
    with pytest.raises(deskewcheck.StepError, match="coarse bit set"):
        deskewcheck.bit_weight_table(linear_cell(), {64: 1340.0})


def test_margin_falls_on_a_folded_table(tmp_path):
    models = tmp_path / "corners"
    models.mkdir()
    (models / "model_params_tt.txt").write_text(PARAMS.read_text())
    step = 7.4
    even = {code: 1000.0 + step * code for code in range(128)}
    coarse = {code: 1250.0 + step * code for code in range(128)}
    good = deskewcheck.bit_weight_margin("tt", even, coarse, models)
    folded = {code: even[code & 63] for code in range(128)}
    bad = deskewcheck.bit_weight_margin("tt", folded, coarse, models)
    assert good.margin_deg > deskewcheck.MARGIN_LIMIT_DEG
    assert bad.margin_deg < deskewcheck.MARGIN_LIMIT_DEG


def test_margin_refuses_a_missing_model(tmp_path):
    with pytest.raises(OSError):
        deskewcheck.bit_weight_margin("tt", linear_cell(), linear_cell(1340.0), tmp_path)


# RUNS OF CODES

def test_codes_fall_into_runs_of_consecutive_codes():
    assert deskewcheck.spans([64, 0, 1, 2, 8, 7, 2]) == [(0, 3), (7, 2), (64, 1)]


def test_step_pairs_and_bit_codes_are_simulated_once_each():
    runs = [(first, count) for first, count in deskewcheck.spans(deskewcheck.STEP_CODES)]
    codes = [first + offset for first, count in runs for offset in range(count)]
    assert sorted(codes) == [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64]
    assert deskewcheck.spans(deskewcheck.COARSE_CODES) == [(0, 1)]


# BOTH JUDGEMENTS

def run_main(monkeypatch, capsys, coarse0, coarse1, margin_deg):
    class Margin:
        pass

    margin = Margin()
    margin.margin_deg = margin_deg
    monkeypatch.setattr(deskewcheck, "measure", lambda corner: (coarse0, coarse1))
    monkeypatch.setattr(deskewcheck, "bit_weight_margin", lambda corner, first, second: margin)
    status = deskewcheck.main(["--corner", "tt"])
    return status, capsys.readouterr().out


def test_a_clean_cell_passes_both(monkeypatch, capsys):
    status, out = run_main(monkeypatch, capsys, linear_cell(), linear_cell(1340.0), 200.0)
    assert status == 0
    assert "deskew step check: pass" in out and "deskew margin check: pass" in out


def test_a_falling_step_still_prints_the_margin(monkeypatch, capsys):
    delays = rising()
    for code in range(8, 16):
        delays[code] -= 60.0
    status, out = run_main(monkeypatch, capsys, delays, linear_cell(1340.0), 100.0)
    assert status == 1
    assert "deskew step check: deskew delay falls from code 7 to 8" in out
    assert "deskew margin check: phase margin 100.0 deg below 126 deg" in out


def test_a_low_margin_alone_fails(monkeypatch, capsys):
    status, out = run_main(monkeypatch, capsys, linear_cell(), linear_cell(1340.0), 125.9)
    assert status == 1
    assert "deskew step check: pass" in out and "deskew margin check: phase margin" in out
