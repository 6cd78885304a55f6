import re

import numpy as np
import pytest

from electrolane import kit, rxbench
from electrolane.stimulus import prbs7

SUPPLY = 1.2


def toggles(grid, moves, high=SUPPLY, edge=20e-12):
    """Level that starts low and changes state at each of moves, with linear edges."""
    times, values, level = [0.0], [0.0], 0.0
    for move in moves:
        times += [move - edge / 2, move + edge / 2]
        values += [level, high - level]
        level = high - level
    return list(np.interp(grid, times, values))


def outputs(bits, words):
    return [[bits[8 * word + rxbench.RX_BIT_ORDER[output]] for word in range(words)] for output in range(8)]


# SERIAL BITS

def test_serial_bits_restores_the_serial_order():
    bits = prbs7(8 * 6)
    assert rxbench.serial_bits(outputs(bits, 6)) == bits


def test_serial_bits_places_a_known_output():
    streams = [[0, 0, 0] for _ in range(8)]
    streams[5][2] = 1
    received = rxbench.serial_bits(streams)
    assert len(received) == 24
    assert received.index(1) == 16 + rxbench.RX_BIT_ORDER[5]
    assert sum(received) == 1


def test_serial_bits_follows_a_permuted_order(monkeypatch):
    monkeypatch.setattr(rxbench, "RX_BIT_ORDER", (3, 7, 1, 5, 2, 6, 0, 4))
    streams = [[0, 0, 0] for _ in range(8)]
    streams[5][2] = 1
    assert rxbench.serial_bits(streams).index(1) == 16 + 6
    bits = prbs7(8 * 6)
    assert rxbench.serial_bits(outputs(bits, 6)) == bits


def test_serial_bits_keeps_undecided_samples():
    streams = [[0, 1] for _ in range(8)]
    streams[2][1] = None
    received = rxbench.serial_bits(streams)
    assert received[8 + rxbench.RX_BIT_ORDER[2]] is None
    assert received.count(None) == 1


def test_serial_bits_rejects_garbled_streams():
    streams = outputs(prbs7(32), 4)
    for value in (2, 0.5, -1, "1"):
        garbled = [list(stream) for stream in streams]
        garbled[3][1] = value
        with pytest.raises(ValueError):
            rxbench.serial_bits(garbled)
    with pytest.raises(ValueError):
        rxbench.serial_bits(streams[:7])
    with pytest.raises(ValueError):
        rxbench.serial_bits(streams[:7] + [streams[7][:3]])


# ERROR COUNT

def test_count_errors_finds_errors_and_offset():
    sent = prbs7(127)
    received = sent[20:84]
    for index in (3, 4, 50):
        received[index] ^= 1
    assert rxbench.count_errors(received, sent) == (3, 20)
    assert rxbench.count_errors(sent[:64], sent) == (0, 0)
    assert rxbench.count_errors(sent[63:], sent) == (0, 63)


def test_count_errors_counts_undecided_bits():
    sent = prbs7(127)
    received = sent[10:50]
    received[7] = None
    assert rxbench.count_errors(received, sent) == (1, 10)


@pytest.mark.parametrize("fewer_first", [True, False])
def test_count_errors_keeps_the_alignment_with_fewest_errors(fewer_first):
    received = prbs7(40)
    one, two = list(received), list(received)
    one[5] ^= 1
    two[9] ^= 1
    two[30] ^= 1
    sent = one + two if fewer_first else two + one
    assert rxbench.count_errors(received, sent) == (1, 0 if fewer_first else 40)
    exact = one + received if fewer_first else received + one
    assert rxbench.count_errors(received, exact) == (0, 40 if fewer_first else 0)


def test_count_errors_reports_the_earliest_of_equal_alignments():
    sent = prbs7(254)
    assert rxbench.count_errors(sent[30:70], sent) == (0, 30)


def test_count_errors_rejects_empty_and_long_input():
    with pytest.raises(ValueError):
        rxbench.count_errors([], prbs7(127))
    with pytest.raises(ValueError):
        rxbench.count_errors(prbs7(128), prbs7(127))


# STIMULUS

def test_pad_source_drives_twice_the_pad_level_on_bit_boundaries():
    text = rxbench.pad_source([0, 1, 1, 0, 1, 0, 0, 1], 1e-9)
    source = re.search(r"^Vpad pad_src 0 PWL\(([^)]*)\)$", text, re.M)
    assert re.search(r"^Rpad pad_src pad 50(\.0)?$", text, re.M)
    numbers = [float(field) for field in source.group(1).split()]
    time, volts = numbers[0::2], numbers[1::2]
    assert max(volts) == pytest.approx(1.1)
    assert volts[0] == 0.0
    assert rxbench.crossings(time, volts, 0.55, 1) == pytest.approx([1.5e-9, 3e-9, 4.5e-9], abs=1e-13)
    assert rxbench.crossings(time, volts, 0.55, -1) == pytest.approx([2.5e-9, 3.5e-9], abs=1e-13)


def test_pad_source_rejects_garbled_bits():
    with pytest.raises(ValueError):
        rxbench.pad_source([], 1e-9)
    with pytest.raises(ValueError):
        rxbench.pad_source([0, 1, 2, 0], 1e-9)


# WAVEFORM FILES

def test_read_waves_takes_every_second_column(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0.1 0 0.2\n1e-9 1.1 1e-9 1.2\n\n")
    waves = rxbench.read_waves(path, ("a", "b"))
    assert waves["time"] == [0.0, 1e-9]
    assert waves["a"] == [0.1, 1.1]
    assert waves["b"] == [0.2, 1.2]


def test_read_waves_rejects_garbled_files(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0.1 0 0.2\n1e-9 1.1 1e-9\n")
    with pytest.raises(ValueError):
        rxbench.read_waves(path, ("a", "b"))
    path.write_text("0 0.1 0 0.2\n")
    with pytest.raises(ValueError):
        rxbench.read_waves(path, ("a",))
    path.write_text("0 0.1 0 high\n")
    with pytest.raises(ValueError):
        rxbench.read_waves(path, ("a", "b"))
    path.write_text("\n")
    with pytest.raises(ValueError):
        rxbench.read_waves(path, ("a", "b"))
    with pytest.raises(OSError):
        rxbench.read_waves(tmp_path / "missing.txt", ("a", "b"))


# CROSSINGS AND SAMPLING

TIME = np.linspace(0, 3e-9, 3001)
SINE = np.sin(2 * np.pi * 1e9 * TIME)  # crosses 0.5 rising at 1/12 ns and falling at 5/12 ns, each period


def test_crossings_of_a_sine_by_direction():
    rising = [(k + 1 / 12) * 1e-9 for k in range(3)]
    falling = [(k + 5 / 12) * 1e-9 for k in range(3)]
    assert rxbench.crossings(TIME, SINE, 0.5, 1) == pytest.approx(rising, abs=0.5e-12)
    assert rxbench.crossings(TIME, SINE, 0.5, -1) == pytest.approx(falling, abs=0.5e-12)
    assert rxbench.crossings(TIME, SINE, 0.5) == pytest.approx(sorted(rising + falling), abs=0.5e-12)
    assert rxbench.crossings(TIME, SINE, 2.0) == []


def test_crossings_reject_garbled_input():
    with pytest.raises(ValueError):
        rxbench.crossings(TIME, SINE[:-5], 0.5, 1)
    with pytest.raises(ValueError):
        rxbench.crossings(TIME[:-5], SINE, 0.5, 1)
    with pytest.raises(ValueError):
        rxbench.crossings(TIME, SINE, 0.5, 2)


def test_value_at_interpolates_between_samples():
    assert rxbench.value_at([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 1.5) == pytest.approx(20.0)
    assert rxbench.value_at([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 1.0) == pytest.approx(10.0)
    assert rxbench.value_at([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 2.0) == pytest.approx(30.0)
    for instant in (0.3e-9, 1.7e-9, 2.95e-9):
        assert rxbench.value_at(TIME, SINE, instant) == pytest.approx(np.sin(2 * np.pi * 1e9 * instant), abs=2e-5)


def test_value_at_rejects_garbled_input():
    with pytest.raises(ValueError):
        rxbench.value_at(TIME, SINE, 3.1e-9)
    with pytest.raises(ValueError):
        rxbench.value_at(TIME, SINE, -1e-12)
    with pytest.raises(ValueError):
        rxbench.value_at(TIME, SINE[:100], 1e-9)


# OUTPUT SAMPLING

def output_waves(bits, levels=(0.15, 1.05)):
    """ck4 falls at 2 + 4w ns and rises at 4 + 4w ns. Word w is held from 4w - 1 to 4w + 3 ns."""
    grid = np.arange(0, 20e-9, 10e-12)
    waves = {"time": list(grid), "ck4": toggles(grid, [0.01e-9] + [k * 2e-9 for k in range(1, 10)])}
    word = np.floor((grid + 1e-9) / 4e-9).astype(int)
    for output in range(8):
        waves[f"q{output}"] = [levels[bits[8 * w + rxbench.RX_BIT_ORDER[output]]] for w in word]
    return waves


def test_sample_outputs_on_falling_ck4():
    bits = prbs7(8 * 6)
    streams, edges = rxbench.sample_outputs(output_waves(bits), 5e-9, SUPPLY)
    assert edges == pytest.approx([6e-9, 10e-9, 14e-9, 18e-9], abs=1e-12)
    assert streams == [stream[1:5] for stream in outputs(bits, 6)]
    assert rxbench.serial_bits(streams) == bits[8:40]


def test_sample_outputs_leaves_mid_levels_undecided():
    bits = prbs7(8 * 6)
    waves = output_waves(bits)
    grid = np.array(waves["time"])
    held = (grid > 9e-9) & (grid < 11e-9)
    waves["q3"] = [0.5 if inside else level for inside, level in zip(held, waves["q3"])]
    streams, _ = rxbench.sample_outputs(waves, 3e-9, SUPPLY)
    assert streams[3][1] is None
    assert sum(stream.count(None) for stream in streams) == 1


def test_sample_outputs_rejects_a_missing_clock_or_output():
    waves = output_waves(prbs7(8 * 6))
    with pytest.raises(ValueError):
        rxbench.sample_outputs(dict(waves, ck4=[0.0] * len(waves["time"])), 3e-9, SUPPLY)
    with pytest.raises(ValueError):
        rxbench.sample_outputs(waves, 19e-9, SUPPLY)
    del waves["q6"]
    with pytest.raises(KeyError):
        rxbench.sample_outputs(waves, 3e-9, SUPPLY)


# TIMING MARGINS

GRID = np.arange(0, 6e-9, 1e-12)
CLOCK = toggles(GRID, [k * 1e-9 for k in range(1, 6)])  # rising at 1, 3, 5 ns
DATA_A = toggles(GRID, [0.7e-9, 1.9e-9, 2.8e-9, 3.5e-9])
DATA_B = toggles(GRID, [0.85e-9, 1.7e-9, 2.9e-9, 3.8e-9])


def clocked(**data):
    return dict({"time": list(GRID), "ck": CLOCK}, **data)


def test_window_margins_by_clock_edge():
    waves = clocked(a=DATA_A)
    assert rxbench.window_margins(waves, "ck", ["a"], 0.6, 1, 0.5e-9) == pytest.approx((200e-12, 500e-12), abs=0.5e-12)
    assert rxbench.window_margins(waves, "ck", ["a"], 0.6, -1, 0.5e-9) == pytest.approx((100e-12, 800e-12), abs=0.5e-12)
    assert rxbench.window_margins(waves, "ck", ["a"], 0.6, 0, 0.5e-9) == pytest.approx((100e-12, 500e-12), abs=0.5e-12)
    assert rxbench.window_margins(waves, "ck", ["a"], 0.6, 0, 2.5e-9) == pytest.approx((200e-12, 500e-12), abs=0.5e-12)


@pytest.mark.parametrize("names", [["a", "b"], ["b", "a"]])
def test_window_margins_keep_the_worst_signal(names):
    waves = clocked(a=DATA_A, b=DATA_B)
    setup, hold = rxbench.window_margins(waves, "ck", names, 0.6, 1, 0.5e-9)
    assert setup == pytest.approx(100e-12, abs=0.5e-12)
    assert hold == pytest.approx(500e-12, abs=0.5e-12)


def test_window_margins_reject_data_that_does_not_move():
    waves = clocked(a=[0.0] * GRID.size)
    with pytest.raises(ValueError):
        rxbench.window_margins(waves, "ck", ["a"], 0.6, 1, 0.5e-9)


def stage_waves(pad_high=0.55):
    """Every clock rises at 1 + 2k ns and every data node moves 300 ps before and 600 ps after."""
    grid = np.arange(0, 9.5e-9, 1e-12)
    clock = toggles(grid, [k * 1e-9 for k in range(1, 10)])
    moves = [move for k in range(4) for move in (0.7e-9 + 2e-9 * k, 1.6e-9 + 2e-9 * k)]
    data = toggles(grid, moves)
    waves = {"time": list(grid), "pad": toggles(grid, moves, pad_high)}
    for name in ("reset0", "reset1", "ck", "ckb", "ck2", "ck4i", "ck4"):
        waves[name] = clock
    for name in ("dec0", "dec1", "even", "odd", "even0", "even1", "odd0", "odd1") + tuple(f"q{k}" for k in range(8)):
        waves[name] = data
    return waves


def test_margins_of_each_stage_on_its_own_edge():
    figures = rxbench.margins(stage_waves(), SUPPLY, 0.275, 0.5e-9)
    falling = {"pad_s0", "pad_s1", "output"}
    assert len(figures) == 14
    for stage in ("pad_s0", "pad_s1", "retime_s0", "retime_s1", "first", "second", "output"):
        setup, hold = (400, 700) if stage in falling else (300, 600)
        assert figures[f"{stage}_setup_ps"] == pytest.approx(setup, abs=0.5), stage
        assert figures[f"{stage}_hold_ps"] == pytest.approx(hold, abs=0.5), stage


def test_margins_reject_a_pad_that_does_not_cross_vref():
    with pytest.raises(ValueError):
        rxbench.margins(stage_waves(pad_high=0.2), SUPPLY, 0.275, 0.5e-9)


# SAMPLER BENCHES ON A PAIR OF KNOWN BEHAVIOUR
STUB = kit.ROOT / "tests" / "cases" / "sampler_pair_stub.spice"


def stub_run(tag, **values):
    text = STUB.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=0\b", f"{name}={value}", text, count=1)
        assert count == 1, name
    names = [path.stem for path in (kit.ROOT / "cells").glob("*.spice") if path.stem != "sampler_pair"]
    folder = kit.ROOT / "build" / "run" / "tests" / tag
    return kit.Run(folder, kit.header("tt"), kit.cell_netlist(names) + text)


# The stand-in's offsets need no more than a few mV of coarse ramp and 2 mV of fine ramp either
# side, at the deck's own rates and time step
SHORT_RAMPS = {"pad_mid": 0.28, "span": "8m", "fine_span": "2m"}


def last_check_s(run):
    """Time of the coarse ramp's last pause, from the run's log."""
    pauses = re.findall(r"condition met: stop\s+when time > (\S+)", (run.folder / "sampler_offset.log").read_text())
    assert pauses
    return float(pauses[-1])


@pytest.mark.parametrize("first,second", [(3.0, -2.0), (-2.0, 3.0)])
def test_offset_bench_reads_each_sampler_offset(first, second):
    run = stub_run(f"offset_{first}_{second}", offset0=f"{first}m", offset1=f"{second}m")
    values = run.simulate("benches/sampler_offset.sp", SHORT_RAMPS)
    assert values["offset0_mv"] == pytest.approx(first, abs=0.1)
    assert values["offset1_mv"] == pytest.approx(second, abs=0.1)


def test_offset_bench_reads_offsets_past_the_protection_kick():
    run = stub_run("offset_wide", offset0="-40m", offset1="52m")
    # whole span at twice the coarse rate
    values = run.simulate("benches/sampler_offset.sp", {"pad_mid": 0.28, "coarse_rate": "2m", "fine_span": "2m"})
    assert values["offset0_mv"] == pytest.approx(-40.0, abs=0.1)
    assert values["offset1_mv"] == pytest.approx(52.0, abs=0.1)


def test_offset_bench_needs_the_pad_mid_level():
    run = stub_run("offset_no_mid")
    with pytest.raises(kit.SimulationError):
        run.simulate("benches/sampler_offset.sp")


def test_offset_bench_refuses_an_offset_beyond_its_ramp():
    run = stub_run("offset_beyond", offset0="12m")
    with pytest.raises(kit.SimulationError):
        run.simulate("benches/sampler_offset.sp", SHORT_RAMPS)
    # sampler 1 has held its flip since 0 mV, and the ramp still pauses up to its end at 22 ns
    assert last_check_s(run) == pytest.approx(21.78e-9, abs=0.05e-9)


# EARLY STOP OF THE COARSE RAMP
# The coarse ramp pauses at 4.78 ns and every ns after it. On a 16 mV ramp sampler 0 decides
# about 0.1 mV above each whole mV and sampler 1 about 0.6 mV above, so a 2 mV band from 0.5 or
# 1.0 mV holds a relapse for two decisions and two checks, while the other sampler has held its
# flip from -2 mV for more than the deck's four checks. The flip for good at 9 mV is seen at the
# check of 29.78 ns and held four times by 32.78 ns.
BAND_START_MV = (0.5, 1.0)


@pytest.mark.parametrize("sampler", [0, 1])
def test_offset_bench_follows_a_flip_held_for_two_checks_and_let_go(sampler):
    other = 1 - sampler
    stand_in = {f"offset{sampler}": "9m", f"offset{other}": "-2m", f"relapse{sampler}": f"{BAND_START_MV[sampler]}m",
                f"band{sampler}": "2m"}
    run = stub_run(f"offset_relapse{sampler}", **stand_in)
    values = run.simulate("benches/sampler_offset.sp", dict(SHORT_RAMPS, span="16m"))
    assert values[f"offset{sampler}_mv"] == pytest.approx(9.0, abs=0.1)
    assert values[f"offset{other}_mv"] == pytest.approx(-2.0, abs=0.1)
    assert last_check_s(run) == pytest.approx(32.78e-9, abs=0.05e-9)


# The kickback, delay and supply runs after the resolution search are left out, as these tests
# read the resolution alone
RESOLUTION_END = "* SAMPLER 0 RUN"


def resolution_deck(folder):
    text = (kit.ROOT / "benches" / "sampler.sp").read_text()
    assert text.count(RESOLUTION_END) == 1
    deck = folder / "sampler_resolution.sp"
    deck.write_text(text[:text.index(RESOLUTION_END)] + ".endc\n.end\n")
    return deck


@pytest.mark.parametrize("first,second", [(2.9, 1.1), (1.1, 2.9)])
def test_resolution_is_set_by_the_larger_carry_over(tmp_path, first, second):
    run = stub_run(f"resolve_{first}_{second}", memory0=f"{first}m", memory1=f"{second}m")
    values = run.simulate(resolution_deck(tmp_path))
    assert 2.9 < values["resolve_mv"] <= 2.9 + 0.25


def test_resolution_counts_an_offset_of_either_sign(tmp_path):
    run = stub_run("resolve_offset", offset1="-1.3m")
    values = run.simulate(resolution_deck(tmp_path))
    assert 1.3 < values["resolve_mv"] <= 1.3 + 0.25


def test_resolution_refuses_a_pair_that_never_resolves(tmp_path):
    run = stub_run("resolve_never", memory0="20m")
    with pytest.raises(kit.SimulationError):
        run.simulate(resolution_deck(tmp_path))
