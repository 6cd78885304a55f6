import re
import subprocess
from dataclasses import dataclass

import numpy as np
import pytest
from pyibisami.ami.model import AMIModel, AMIModelInitializer
from pyibisami.ami.parser import parse_ami_file_contents

from electrolane import channel, kit, modelparams
from electrolane.stimulus import pwl_points, prbs7
from test_model import build
from test_modelparams import case_figures

RECEIVER = kit.ROOT / "build" / "model" / "electrolane_rx.so"
AMI = kit.ROOT / "model" / "electrolane_rx.ami"
PACKAGE = kit.ROOT / "build" / "package"
CORNERS = kit.ROOT / "model" / "corners"
STEP_S = 5e-12
UNIT_S = 500e-12
SAMPLES_PER_UNIT = int(round(UNIT_S / STEP_S))
CHECKED_BITS = 400


def parsed_ami():
    errors, warnings, root, _, reserved, specific = parse_ami_file_contents(AMI.read_text())
    assert errors == [] and warnings == []
    return root, reserved, specific


ROOT, RESERVED, SPECIFIC = parsed_ami()
IGNORE_BITS = RESERVED["Ignore_Bits"].pvalue


@pytest.fixture(scope="module")
def param_file(tmp_path_factory):
    build()
    path = tmp_path_factory.mktemp("ami") / "tt.params"
    modelparams.write(path, case_figures())
    return path


@pytest.fixture(scope="module")
def package():
    result = subprocess.run(["make", "-f", "model/model.mk", "package"], cwd=kit.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return PACKAGE


# WAVES AND CHANNELS

def nrz(bits, high=0.272, low=-0.272):
    points = pwl_points(bits, UNIT_S, 0.0, 60e-12, high, low)
    grid = STEP_S * np.arange(int(round((len(bits) + 2) * UNIT_S / STEP_S)))
    return np.interp(grid, [t for t, _ in points], [v for _, v in points])


def low_pass(delay_s=300e-12, tau_s=120e-12, span_bits=30):
    """Impulse response in 1/s of two equal poles behind a delay, unit DC gain."""
    times = STEP_S * np.arange(span_bits * SAMPLES_PER_UNIT)
    late = np.clip(times - delay_s, 0.0, None)
    return late / tau_s ** 2 * np.exp(-late / tau_s)


def project_channel(span_bits=40):
    """Impulse response in 1/s of the package line's victim, from its S-parameters."""
    frequencies = channel.pulse_frequencies(STEP_S)
    transfer = channel.responses(frequencies)["victim"]
    impulse = np.fft.irfft(transfer, int(round(channel.WINDOW / STEP_S))) / STEP_S
    return impulse[:span_bits * SAMPLES_PER_UNIT]


def half_step_s(impulse):
    step = np.cumsum(impulse)
    return STEP_S * float(np.argmax(step >= step[-1] / 2))


# HOST RUNS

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


def packaged(impulse, **changes):
    """The packaged receiver with the .ami file's defaults, as a host tool loads it."""
    model = AMIModel(str(PACKAGE / "electrolane_rx.so"))
    values = {"root_name": ROOT}
    values.update({name: parameter.pvalue for name, parameter in SPECIFIC.items() if parameter.pusage == "In"})
    values.update(changes)
    init = AMIModelInitializer(values)
    init.sample_interval = STEP_S
    init.bit_time = UNIT_S
    init.channel_response = list(impulse)
    model.initialize(init)
    return model


def field(parameters, name):
    found = [re.search(name + r' "([^"]*)"', text) for text in parameters]
    assert all(found), parameters
    return "".join(match.group(1) for match in found)


def decisions(model, wave, bits_per_call):
    out, clocks, parameters = model.getWave(wave, bits_per_call=bits_per_call)
    model.last_parameters = parameters
    return out, clocks, field(parameters, "decisions")


@dataclass
class HostRun:
    bits: np.ndarray
    out: np.ndarray
    instants: np.ndarray
    decided: str
    training: str

    def codes(self):
        found = re.search(r"vref0 (\d+) vref1 (\d+)", self.training)
        assert found, self.training
        return int(found.group(1)), int(found.group(2))


def host_run(model, impulse, gain, shift_v=0.0, bits_per_call=None):
    """pyibis-ami's stimulus, the bits less 0.5 V, through the channel at a gain."""
    bits = np.array(prbs7(IGNORE_BITS + CHECKED_BITS))
    stimulus = np.repeat(bits, SAMPLES_PER_UNIT) - 0.5
    wave = gain * np.convolve(stimulus, impulse * STEP_S)[:stimulus.size] + shift_v
    out, clocks, parameters = model.getWave(wave, bits_per_call=bits_per_call or bits.size)
    clocks = list(clocks)
    count = next((index for index, time in enumerate(clocks) if time < 0), len(clocks))
    return HostRun(bits, out, np.asarray(clocks[:count]) + UNIT_S / 2, field(parameters, "decisions"),
                   re.search(r'training "([^"]*)"', parameters[-1]).group(1))


def host_errors(run, delay_s):
    """Errors of a host slicing the returned wave at zero at the returned clock times, after Ignore_Bits."""
    sliced = np.interp(run.instants, STEP_S * np.arange(run.out.size), run.out) > 0
    assert "".join("1" if bit else "0" for bit in sliced) == run.decided[:sliced.size]
    index = np.floor((run.instants - delay_s) / UNIT_S).astype(int)
    checked = (run.instants >= delay_s + IGNORE_BITS * UNIT_S) & (index < run.bits.size)
    assert checked.sum() >= CHECKED_BITS - 2
    return int(np.sum(sliced[checked] != run.bits[index[checked]]))


# FILE AND PACKAGE

def test_ami_file_parses_without_warnings():
    assert ROOT == "electrolane_rx"
    assert RESERVED["AMI_Version"].pvalue == "7.0"
    assert RESERVED["GetWave_Exists"].pvalue is True
    assert RESERVED["Init_Returns_Impulse"].pvalue is True
    assert IGNORE_BITS == 512
    assert set(SPECIFIC) == {"param_file", "deskew_coarse", "deskew_fine", "vref0", "vref1", "decisions", "samplers",
                             "training"}
    assert SPECIFIC["param_file"].pvalue == "electrolane_tt.params"
    assert all(SPECIFIC[name].pvalue == "train" for name in ("deskew_coarse", "deskew_fine", "vref0", "vref1"))


def test_package_holds_the_model_and_the_corners(package):
    assert (package / "electrolane_rx.ami").read_text() == AMI.read_text()
    assert (package / "electrolane_rx.so").stat().st_size > 0
    for corner in ("tt", "ss", "ff"):
        copied = package / f"electrolane_{corner}.params"
        assert copied.read_text() == (CORNERS / f"model_params_{corner}.txt").read_text()
        assert modelparams.read(copied)["corner"] == corner


# TRAINED RECEIVER THROUGH A HOST

@pytest.mark.parametrize("gain", [1.0, 0.5])
def test_host_decides_the_bits_through_a_low_pass_channel(package, gain):
    impulse = low_pass()
    model = packaged(gain * impulse)
    assert str(package / "electrolane_tt.params") in model.msg.decode()
    run = host_run(model, impulse, gain)
    assert host_errors(run, half_step_s(impulse)) == 0

    # A full 1 V swing covers the whole ladder, so the Vref runs reach its ends and the start codes stay
    if gain == 1.0:
        assert "reaches the end of the ladder" in run.training
        assert run.codes() == (64, 64)
    else:
        assert run.training.startswith("trained:")


def test_host_decides_the_bits_through_the_project_channel(package):
    impulse = project_channel()
    table = modelparams.read(CORNERS / "model_params_tt.txt")
    swing = table["pad_high_v"] - table["pad_low_v"]
    run = host_run(packaged(swing * impulse), impulse, swing)
    assert run.training.startswith("trained:")
    assert host_errors(run, half_step_s(impulse)) == 0


def test_trained_vref_follows_the_wave_levels(package):
    impulse = low_pass()
    delay = half_step_s(impulse)
    codes = {}
    for shift in (0.0, 0.04, -0.04):
        run = host_run(packaged(0.5 * impulse), impulse, 0.5, shift_v=shift)
        assert run.training.startswith("trained:")
        assert host_errors(run, delay) == 0
        codes[shift] = np.array(run.codes())

    # 40 mV is ten ladder steps
    assert np.all(np.abs(codes[0.04] - codes[0.0] - 10) <= 1)
    assert np.all(np.abs(codes[-0.04] - codes[0.0] + 10) <= 1)


def test_halving_the_gain_keeps_the_decisions(package):
    impulse = low_pass()
    runs = [host_run(packaged(gain * impulse), impulse, gain) for gain in (0.5, 0.25)]
    for run in runs:
        assert run.training.startswith("trained:")
        assert host_errors(run, half_step_s(impulse)) == 0

    # Bits centred on zero keep the eye's centre at zero whatever the gain
    assert np.all(np.abs(np.array(runs[0].codes()) - runs[1].codes()) <= 1)


def test_training_does_not_depend_on_the_call_size(package):
    impulse = low_pass()
    whole = host_run(packaged(0.5 * impulse), impulse, 0.5)
    pieces = host_run(packaged(0.5 * impulse), impulse, 0.5, bits_per_call=16)
    assert pieces.training == whole.training
    assert pieces.decided == whole.decided
    assert np.array_equal(pieces.out, whole.out)


def test_a_bare_file_name_resolves_beside_the_library(package, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    model = packaged(low_pass())
    assert str(package / "electrolane_tt.params") in model.msg.decode()
    assert "error" not in model.ami_params_out


def test_a_missing_corner_file_is_refused(package):
    model = packaged(low_pass(), param_file="electrolane_xx.params")
    message = model.msg.decode()
    assert str(package / "electrolane_xx.params") + ": cannot open the parameter file" in message
    assert "error" in model.ami_params_out
    _, _, parameters = model.getWave(nrz(prbs7(20)), bits_per_call=22)
    assert "decisions" not in "".join(parameters)


def test_a_garbled_corner_file_is_refused(package, tmp_path):
    text = (package / "electrolane_tt.params").read_text()
    garbled = re.sub(r"^aperture_ps = .*$", "aperture_ps = 7.4x2", text, flags=re.M)
    assert garbled != text
    path = tmp_path / "electrolane_tt.params"
    path.write_text(garbled)
    model = packaged(low_pass(), param_file=str(path))
    assert "aperture_ps" in model.msg.decode()
    assert "error" in model.ami_params_out


# GIVEN CODES

def test_init_reads_the_parameter_file(param_file):
    model = receiver(param_file)
    assert b"corner tt" in model.msg
    assert "error" not in model.ami_params_out


def test_getwave_refers_the_wave_to_the_thresholds_and_decides_the_bits(param_file):
    bits = prbs7(254)
    wave = nrz(bits)
    model = receiver(param_file)
    out, clocks, decided = decisions(model, wave, len(bits) + 2)
    assert field(model.last_parameters, "training").startswith("codes given")

    # The returned wave is the wave less the threshold of one sampler or the other
    table = modelparams.read(param_file)
    middle = (table["pad_high_v"] + table["pad_low_v"]) / 2
    thresholds = [modelparams.tap_threshold(table, code, sampler) - middle for sampler, code in ((0, 61), (1, 62))]
    shift = wave - out
    assert np.all(np.isclose(shift, thresholds[0], atol=1e-12) | np.isclose(shift, thresholds[1], atol=1e-12))
    assert np.any(np.isclose(shift, thresholds[0], atol=1e-12)) and np.any(np.isclose(shift, thresholds[1], atol=1e-12))

    # One call returns every clock edge and a -1 after the last
    times = clocks[:list(clocks).index(-1)] if -1 in list(clocks) else clocks
    assert len(decided) >= len(times) >= len(bits) - 2
    instants = np.asarray(times[:len(decided)]) + UNIT_S / 2
    assert np.all(np.diff(instants) > 0)
    sliced = np.interp(instants, STEP_S * np.arange(out.size), out) > 0
    assert "".join("1" if bit else "0" for bit in sliced) == decided[:len(sliced)]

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
    wave = np.concatenate([np.full(delay, -0.272), nrz(bits)])[:len(nrz(bits))]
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
    _, _, decided = decisions(model, nrz(bits, high=0.25), len(bits) + 2)
    samplers = field(model.last_parameters, "samplers")
    assert len(samplers) == len(decided)
    zero = [d for d, s in zip(decided, samplers) if s == "0"]
    one = [d for d, s in zip(decided, samplers) if s == "1"]
    assert set(zero) == {"0"}
    assert set(one) == {"0", "1"}


@pytest.mark.parametrize("change, message", [
    ({"deskew_fine": 128}, "deskew_fine"),
    ({"vref1": -1}, "vref1"),
    ({"vref0": "trained"}, "vref0"),
    ({"deskew_fine": "train"}, "both trained or both given"),
    ({"param_file": "/nonexistent/tt.params"}, "/nonexistent/tt.params: cannot open the parameter file"),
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
