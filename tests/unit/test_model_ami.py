import re

import numpy as np
import pytest
from pyibisami.ami.model import AMIModel, AMIModelInitializer
from pyibisami.ami.parser import parse_ami_file_contents

from electrolane import kit, modelparams
from electrolane.stimulus import pwl_points, prbs7
from test_model import build
from test_modelparams import case_figures

RECEIVER = kit.ROOT / "build" / "model" / "electrolane_rx.so"
AMI = kit.ROOT / "model" / "electrolane_rx.ami"
STEP_S = 5e-12
UNIT_S = 500e-12


@pytest.fixture(scope="module")
def param_file(tmp_path_factory):
    build()
    path = tmp_path_factory.mktemp("ami") / "tt.params"
    modelparams.write(path, case_figures())
    return path


def nrz(bits, high=0.548, low=0.004):
    points = pwl_points(bits, UNIT_S, 0.0, 60e-12, high, low)
    grid = STEP_S * np.arange(int(round((len(bits) + 2) * UNIT_S / STEP_S)))
    return np.interp(grid, [t for t, _ in points], [v for _, v in points])


def receiver(path, impulse=None, **codes):
    model = AMIModel(str(RECEIVER))
    values = {"root_name": "electrolane_rx", "param_file": str(path), "deskew_coarse": 0, "deskew_fine": 5,
              "vref0": 61, "vref1": 62}
    values.update(codes)
    init = AMIModelInitializer(values)
    init.sample_interval = STEP_S
    init.bit_time = UNIT_S
    if impulse is None:
        impulse = np.zeros(400)
        impulse[0] = 1 / STEP_S
    init.channel_response = list(impulse)
    model.initialize(init)
    return model


def field(parameters, name):
    found = [re.search(name + r' "([01]*)"', text) for text in parameters]
    assert all(found), parameters
    return "".join(match.group(1) for match in found)


def decisions(model, wave, bits_per_call):
    out, clocks, parameters = model.getWave(wave, bits_per_call=bits_per_call)
    model.last_parameters = parameters
    return out, clocks, field(parameters, "decisions")


def test_ami_file_parses_without_warnings():
    errors, warnings, root, _, reserved, specific = parse_ami_file_contents(AMI.read_text())
    assert errors == [] and warnings == []
    assert root == "electrolane_rx"
    assert reserved["GetWave_Exists"].pvalue is True
    assert reserved["Init_Returns_Impulse"].pvalue is True
    assert set(specific) == {"param_file", "deskew_coarse", "deskew_fine", "vref0", "vref1", "decisions", "samplers"}


def test_init_reads_the_parameter_file(param_file):
    model = receiver(param_file)
    assert b"corner tt" in model.msg
    assert "error" not in model.ami_params_out


def test_getwave_returns_the_wave_and_decides_the_bits(param_file):
    bits = prbs7(254)
    wave = nrz(bits)
    model = receiver(param_file)
    out, clocks, decided = decisions(model, wave, len(bits) + 2)
    assert np.array_equal(out, wave)

    # One call returns every clock edge and a -1 after the last
    times = clocks[:list(clocks).index(-1)] if -1 in list(clocks) else clocks
    assert len(decided) >= len(times) >= len(bits) - 2
    instants = np.asarray(times[:len(decided)]) + UNIT_S / 2
    assert np.all(np.diff(instants) > 0)

    # Sampler 0 fires clock_delay + deskew after an edge: 1726 + 26 ps is 252 ps into its bit
    phases = np.mod(instants * 1e12, 500)
    assert np.all((np.abs(phases - 252) < 1) | (np.abs(phases - 247) < 1))
    index = np.floor(instants / UNIT_S).astype(int)
    inside = index < len(bits)
    sent = np.array(bits)[index[inside]]
    assert "".join(map(str, sent)) == decided[:len(sent)]


def test_decisions_do_not_depend_on_the_call_size(param_file):
    bits = prbs7(254)
    wave = nrz(bits)
    _, _, whole = decisions(receiver(param_file), wave, len(bits) + 2)
    _, _, pieces = decisions(receiver(param_file), wave, 16)
    assert whole == pieces


def test_impulse_delay_moves_the_clock(param_file):
    # A channel of 73 samples (365 ps) delays every data edge, and the forwarded clock with them
    bits = prbs7(254)
    delay = 73
    impulse = np.zeros(400)
    impulse[delay] = 1 / STEP_S
    wave = np.concatenate([np.full(delay, 0.004), nrz(bits)])[:len(nrz(bits))]
    model = receiver(param_file, impulse)
    _, clocks, decided = decisions(model, wave, len(bits) + 2)
    times = np.asarray(clocks[:len(decided)])
    times = times[times >= 0]
    instants = times + UNIT_S / 2 - (delay - 0.5) * STEP_S
    phases = np.mod(instants * 1e12, 500)
    assert np.all((np.abs(phases - 252) < 1) | (np.abs(phases - 247) < 1))
    index = np.floor(instants / UNIT_S).astype(int)
    sent = np.array(bits)[index[index < len(bits)]]
    assert "".join(map(str, sent)) == decided[:len(sent)]


def test_vref_codes_reach_their_own_sampler(param_file):
    bits = prbs7(254)
    model = receiver(param_file, vref0=127)
    _, _, decided = decisions(model, nrz(bits, high=0.5), len(bits) + 2)
    samplers = field(model.last_parameters, "samplers")
    assert len(samplers) == len(decided)
    zero = [d for d, s in zip(decided, samplers) if s == "0"]
    one = [d for d, s in zip(decided, samplers) if s == "1"]
    assert set(zero) == {"0"}
    assert set(one) == {"0", "1"}


@pytest.mark.parametrize("change, message", [
    ({"deskew_fine": 128}, "deskew_fine"),
    ({"vref1": -1}, "vref1"),
    ({"param_file": "/nonexistent/tt.params"}, "cannot open"),
    ({"gain": 2}, "unknown parameter gain"),
])
def test_init_refuses_bad_parameters(param_file, change, message):
    model = receiver(param_file, **change)
    assert message in model.msg.decode()
    assert "error" in model.ami_params_out
    out, clocks, parameters = model.getWave(nrz(prbs7(20)), bits_per_call=22)
    assert "decisions" not in "".join(parameters)


def test_init_refuses_a_garbled_parameter_file(param_file, tmp_path):
    path = tmp_path / "garbled.params"
    path.write_text(param_file.read_text().replace("aperture_ps = 30", "aperture_ps = 3O"))
    model = receiver(path)
    assert "aperture_ps" in model.msg.decode()
