import re

import pytest

from electrolane import kit

DECK = kit.ROOT / "benches" / "sampler_threshold.sp"
HOLD = int(re.search(r"^\.param .*\bhold=(\d+)", DECK.read_text(), re.M).group(1))

# Sources in place of the pair: din ramps from 6 ns by 1 mV/ns, and each output is a PWL of
# (time ns, level) corners whose 50 ps edges cross the mid level 25 ps in. Sampler 0 moves
# 0.8 ns and sampler 1 0.3 ns after its decision.
STAND_IN = """sampler threshold control block on sources
.param vdd=1.2 vmid=0.28 span=24m ramp_start=6n ramp_time=48n hold={hold}
.param ramp_end={{ramp_start+ramp_time}}
vdin din 0 pwl(0 {{vmid-span}} {{ramp_start}} {{vmid-span}} {{ramp_end}} {{vmid+span}})
vvref0 vref0 0 0.285
vvref1 vref1 0 0.283
vq0 q0 0 pwl({q0})
vq1 q1 0 pwl({q1})
"""


def analysis():
    text = DECK.read_text()
    return text[text.index(".tran"):]


def output(*corners):
    return " ".join(f"{time}n {level}" for time, level in corners)


def step_up(at_ns, start=1.2):
    return output((0, start), (1, start), (1.05, 0), (at_ns, 0), (at_ns + 0.05, 1.2))


def run(tmp_path, q0, q1, hold=HOLD):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(STAND_IN.format(q0=q0, q1=q1, hold=hold) + analysis())
    result = kit.counted_run(["ngspice", "-b", "deck.sp"], cwd=folder, timeout=120)
    text = result.stdout + result.stderr
    failure = kit.run_failure(text)
    if failure:
        raise kit.SimulationError(failure)
    return kit.parse_measures(text)


def ramp_at(time_ns):
    return 0.28 - 0.024 + 1e-3 * (time_ns - 6)


def test_thresholds_are_the_ramp_at_each_decision(tmp_path):
    values = run(tmp_path, step_up(24.95), step_up(21.95))
    assert values["threshold0_v"] == pytest.approx(ramp_at(24.175), abs=20e-6)
    assert values["threshold1_v"] == pytest.approx(ramp_at(21.675), abs=20e-6)
    assert values["vref0_v"] == pytest.approx(0.285, abs=1e-6)
    assert values["vref1_v"] == pytest.approx(0.283, abs=1e-6)


def test_the_run_stops_once_the_later_decision_has_repeated(tmp_path):
    values = run(tmp_path, step_up(15.95), step_up(20.95))
    assert 20.95e-9 + (HOLD - 1) * 1e-9 < values["tstop_s"] < 20.95e-9 + (HOLD + 1) * 1e-9


def test_a_sampler_that_lets_go_again_is_followed_to_its_last_rise(tmp_path):
    toggling = output((0, 0), (20.95, 0), (21, 1.2), (21.95, 1.2), (22, 0), (25.95, 0), (26, 1.2))
    values = run(tmp_path, step_up(18.95), toggling)
    assert values["threshold1_v"] == pytest.approx(ramp_at(25.675), abs=20e-6)


def test_a_sampler_holding_a_one_from_the_start_must_let_go_first(tmp_path):
    held = output((0, 1.2), (12.95, 1.2), (13, 0), (30.95, 0), (31, 1.2))
    values = run(tmp_path, held, step_up(16.95, start=0))
    assert values["threshold0_v"] == pytest.approx(ramp_at(30.175), abs=20e-6)


def test_a_sampler_that_never_flips_fails_the_run(tmp_path):
    with pytest.raises(kit.SimulationError, match="tflip1"):
        run(tmp_path, step_up(20.95), output((0, 0), (60, 0)))


# EARLY STOP
# Checks fall at 6.5 ns and every ns after it, and a relapse rises at 20 ns. Held for 2 ns it is
# high at the checks of 20.5 and 21.5 ns, which the deck's own hold must outlast. Held for 1 ns it
# ends the wait for both outputs high while the other sampler has held its flip since 13 ns.
DELAY_NS = (0.8, 0.3)


def relapse(held_ns, later_ns=None):
    corners = [(0, 0), (19.95, 0), (20, 1.2), (19.95 + held_ns, 1.2), (20 + held_ns, 0)]
    if later_ns is None:
        return output(*corners, (60, 0))
    return output(*corners, (later_ns, 0), (later_ns + 0.05, 1.2))


@pytest.mark.parametrize("sampler", [0, 1])
def test_a_flip_held_for_two_checks_and_let_go_is_followed_to_its_last_rise(tmp_path, sampler):
    outputs = [step_up(14.95), step_up(14.95)]
    outputs[sampler] = relapse(2, 29.95)
    values = run(tmp_path, *outputs)
    other = 1 - sampler
    assert values[f"threshold{sampler}_v"] == pytest.approx(ramp_at(29.975 - DELAY_NS[sampler]), abs=20e-6)
    assert values[f"threshold{other}_v"] == pytest.approx(ramp_at(14.975 - DELAY_NS[other]), abs=20e-6)
    assert 30e-9 + (HOLD - 1) * 1e-9 < values["tstop_s"] < 30e-9 + (HOLD + 1) * 1e-9


def test_the_deck_holds_longer_than_a_two_check_relapse():
    assert HOLD > 2


@pytest.mark.parametrize("sampler", [0, 1])
def test_a_sampler_holding_its_flip_waits_for_the_other_to_the_ramp_end(tmp_path, sampler):
    outputs = [step_up(12.95), step_up(12.95)]
    outputs[sampler] = relapse(1, 52.95)
    values = run(tmp_path, *outputs)
    other = 1 - sampler
    assert values[f"threshold{sampler}_v"] == pytest.approx(ramp_at(52.975 - DELAY_NS[sampler]), abs=20e-6)
    assert values[f"threshold{other}_v"] == pytest.approx(ramp_at(12.975 - DELAY_NS[other]), abs=20e-6)


def test_a_sampler_that_never_flips_again_runs_the_ramp_to_its_end(tmp_path):
    values = run(tmp_path, step_up(12.95), relapse(1))
    assert values["tstop_s"] >= 54e-9 + 1e-9


def test_a_pause_of_the_decks_own_stop_passes():
    text = "7 : condition met: stop  when time > 6.5e-09\ndoAnalyses: pause requested\nsimulation interrupted\n"
    assert kit.run_failure(text) is None


def test_an_interruption_beyond_the_stops_fails():
    text = "condition met: stop  when time > 6.5e-09\nsimulation interrupted\nrun simulation interrupted\n"
    assert kit.run_failure(text) == "run simulation interrupted"
    assert kit.run_failure("simulation interrupted\n") == "simulation interrupted"


def test_errors_and_a_small_timestep_fail():
    assert kit.run_failure("Error: measure tflip0 when(WHEN) : out of interval\n").startswith("Error")
    assert kit.run_failure("doAnalyses: TRAN:  Timestep too small\n") is not None
    assert kit.run_failure("tflip0 = 2.4e-08\n") is None
