import pytest

from electrolane import deskewcheck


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
