import pytest

from electrolane import esdcheck


def measures(**changes):
    values = {"hbm_peak_a": 1.33, "hbm_rise_start": 1.25e-9, "hbm_rise_end": 11.25e-9, "hbm_peak_v": 1.47,
              "ramp_gate_v": 0.14, "step_gate_v": 0.03, "leakage_a": 1.2e-7}
    values.update(changes)
    return values


def test_a_clamp_that_holds_passes():
    figures = esdcheck.judge(measures())
    assert figures["hbm_rise_ns"] == pytest.approx(10.0)
    assert figures["hbm_rail_v"] == pytest.approx(1.47)
    assert figures["leakage_ua"] == pytest.approx(0.12)


def test_a_rail_over_the_limit_fails():
    with pytest.raises(esdcheck.ClampError, match="rail reaches 2.100"):
        esdcheck.judge(measures(hbm_peak_v=2.1))


def test_a_discharge_at_half_current_fails():
    with pytest.raises(esdcheck.ClampError, match="peaks at 0.665"):
        esdcheck.judge(measures(hbm_peak_a=0.665))


def test_a_slow_discharge_fails():
    with pytest.raises(esdcheck.ClampError, match="rises in 20.0 ns"):
        esdcheck.judge(measures(hbm_rise_end=21.25e-9))


@pytest.mark.parametrize("name", ["ramp_gate_v", "step_gate_v"])
def test_a_clamp_that_turns_on_in_operation_fails(name):
    with pytest.raises(esdcheck.ClampError, match="clamp gate reaches 0.600"):
        esdcheck.judge(measures(**{name: 0.6}))


def test_a_current_of_the_wrong_sign_fails():
    with pytest.raises(esdcheck.ClampError, match="not a leakage"):
        esdcheck.judge(measures(leakage_a=-1.2e-7))


def test_a_missing_measure_fails():
    values = measures()
    del values["hbm_peak_v"]
    with pytest.raises(esdcheck.ClampError, match="hbm_peak_v"):
        esdcheck.judge(values)


# PAD DISCHARGE

def discharge(gate=1.2, **changes):
    values = {"data_pos_rise_start": 0.26e-9, "data_pos_rise_end": 0.43e-9}
    for path in esdcheck.PATHS:
        for polarity in esdcheck.POLARITIES:
            values.update({f"{path}_{polarity}_gate_source_v": gate, f"{path}_{polarity}_gate_vdd_v": gate - 0.2,
                           f"{path}_{polarity}_gate_vss_v": gate - 0.4, f"{path}_{polarity}_peak_a": 3.6,
                           f"{path}_{polarity}_pad_v": 9.0, f"{path}_{polarity}_rail_v": 1.8})
    values.update(changes)
    return values


def test_gates_within_the_limit_pass():
    figures = esdcheck.judge_discharge(discharge(), discharge(gate=8.0))
    assert figures["data_gate_v"] == pytest.approx(1.2)
    assert figures["data_bare_gate_v"] == pytest.approx(8.0)
    assert figures["rise_ps"] == pytest.approx(170)
    assert figures["clock_rail_v"] == pytest.approx(1.8)


@pytest.mark.parametrize("first, second", [(1.5, 1.1), (1.1, 1.5)])
def test_the_worst_polarity_and_stress_is_taken(first, second):
    values = discharge(data_pos_gate_vdd_v=first, data_neg_gate_vss_v=second)
    figures = esdcheck.judge_discharge(values, discharge())
    assert figures["data_gate_v"] == pytest.approx(1.5)
    assert figures["data_worst"] == ("pos gate to vdd" if first > second else "neg gate to vss")
    assert figures["clock_gate_v"] == pytest.approx(1.2)


@pytest.mark.parametrize("path", ["data", "clock"])
def test_a_gate_just_over_the_limit_fails(path):
    with pytest.raises(esdcheck.ClampError, match=f"{path} gate behind the secondary sees 2.001 V"):
        esdcheck.judge_discharge(discharge(**{f"{path}_neg_gate_source_v": 2.001}), discharge())


def test_an_unprotected_gate_over_the_limit_does_not_fail():
    figures = esdcheck.judge_discharge(discharge(), discharge(gate=17.0))
    assert figures["clock_bare_gate_v"] == pytest.approx(17.0)


def test_a_weak_discharge_fails():
    with pytest.raises(esdcheck.ClampError, match="peaks at 1.800 A"):
        esdcheck.judge_discharge(discharge(clock_neg_peak_a=1.8), discharge())


def test_a_slow_discharge_edge_fails():
    with pytest.raises(esdcheck.ClampError, match="rises in 440 ps"):
        esdcheck.judge_discharge(discharge(data_pos_rise_end=0.7e-9), discharge())


@pytest.mark.parametrize("side", [0, 1])
def test_a_missing_discharge_measure_fails(side):
    runs = [discharge(), discharge()]
    del runs[side]["data_neg_gate_vdd_v"]
    with pytest.raises(esdcheck.ClampError, match="data_neg_gate_vdd_v"):
        esdcheck.judge_discharge(*runs)


@pytest.mark.parametrize("garbled", ["1.2 V", float("nan"), None])
def test_a_garbled_discharge_measure_fails(garbled):
    with pytest.raises(esdcheck.ClampError, match="clock_pos_gate_source_v"):
        esdcheck.judge_discharge(discharge(clock_pos_gate_source_v=garbled), discharge())


# PAD TO GATE TIME CONSTANT

def test_input_time_constants_from_the_poles():
    figures = esdcheck.judge_input_rc({"sampler_pole_hz": 22.4e9, "clock_pole_hz": 15.9155e9})
    assert figures["sampler_tau_ps"] == pytest.approx(7.105, abs=0.01)
    assert figures["clock_tau_ps"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("path", ["sampler", "clock"])
def test_a_time_constant_just_over_10_ps_fails(path):
    values = {"sampler_pole_hz": 22.4e9, "clock_pole_hz": 22.4e9, f"{path}_pole_hz": 15.8e9}
    with pytest.raises(esdcheck.ClampError, match=f"{path} input's time constant is 10.07 ps"):
        esdcheck.judge_input_rc(values)


@pytest.mark.parametrize("pole", [None, "fast", -22.4e9, 0.0, float("nan")])
def test_a_missing_or_garbled_pole_fails(pole):
    values = {"sampler_pole_hz": 22.4e9}
    if pole is not None:
        values["clock_pole_hz"] = pole
    with pytest.raises(esdcheck.ClampError, match="clock_pole_hz"):
        esdcheck.judge_input_rc(values)


def test_a_gate_at_the_limit_fails():
    with pytest.raises(esdcheck.ClampError, match="sees 2.000 V"):
        esdcheck.judge_discharge(discharge(data_pos_gate_vss_v=esdcheck.GATE_LIMIT_V), discharge())


# CHECK SELECTION

@pytest.fixture
def calls(monkeypatch):
    seen = []
    outcome = {"clamp": 0, "discharge": 0, "input_rc": 0}
    for name in outcome:
        def check(corner, name=name):
            seen.append((name, corner))
            return outcome[name]
        monkeypatch.setattr(esdcheck, f"check_{name}", check)
    return seen, outcome


def test_the_default_run_leaves_the_discharge_out(calls):
    seen, _ = calls
    assert esdcheck.main(["--corner", "ff"]) == 0
    assert seen == [("clamp", "ff"), ("input_rc", "ff")]


def test_the_discharge_flag_runs_the_discharge_alone(calls):
    seen, outcome = calls
    outcome["discharge"] = 1
    assert esdcheck.main(["--corner", "ss", "--discharge"]) == 1
    assert seen == [("discharge", "ss")]


@pytest.mark.parametrize("failing", ["clamp", "input_rc"])
def test_either_default_check_failing_fails_the_run(calls, failing):
    seen, outcome = calls
    outcome[failing] = 1
    assert esdcheck.main([]) == 1
    assert seen == [("clamp", "tt"), ("input_rc", "tt")]


def test_both_gates_over_the_limit_are_named():
    values = discharge(data_pos_gate_vss_v=3.85, clock_pos_gate_vss_v=4.06)
    with pytest.raises(esdcheck.ClampError, match="data gate .* 3.850 V .* and the clock gate .* 4.060 V"):
        esdcheck.judge_discharge(values, discharge())
