import pytest

from electrolane import aperture, kit

# Figures in the form that the deck prints them, sampler 0's window the wider
PRINTED = """tsample             =  3.020661e-08
ts0_rise_ps = -4.90700e+01
th0_rise_ps = 4.957000e+01
ts0_fall_ps = -4.44230e+01
th0_fall_ps = 4.491900e+01
ts1_rise_ps = -4.90700e+01
th1_rise_ps = 4.957000e+01
ts1_fall_ps = -4.39380e+01
th1_fall_ps = 4.443600e+01
ts_ps = -4.39380e+01
th_ps = 4.957000e+01
aperture_ps = 5.632000e+00
"""


def values_with(**changes):
    values = kit.parse_measures(PRINTED)
    values.update(changes)
    return values


class FakeRun:
    def __init__(self, values):
        self.values = values
        self.calls = []

    def simulate(self, deck, params=None, **options):
        self.calls.append((deck, params))
        return dict(self.values)


# PARSING

def test_parse_reads_the_printed_figures():
    result = aperture.parse(PRINTED)
    assert result["ts_ps"] == pytest.approx(-43.938)
    assert result["th_ps"] == pytest.approx(49.57)
    assert result["aperture_ps"] == pytest.approx(5.632)
    assert result["ts0_fall_ps"] == pytest.approx(-44.423)
    assert "tsample" not in result


def test_worst_sampler_is_taken_in_either_order():
    # Sampler 0 wider: 6.0 against 4.0
    wide_first = values_with(ts0_rise_ps=-40.0, th0_rise_ps=45.0, ts0_fall_ps=-41.0, th0_fall_ps=46.0,
                             ts1_rise_ps=-42.0, th1_rise_ps=45.0, ts1_fall_ps=-43.0, th1_fall_ps=46.0,
                             ts_ps=-40.0, th_ps=46.0, aperture_ps=6.0)
    assert aperture.figures(wide_first)["aperture_ps"] == 6.0
    # The same windows with the samplers swapped
    wide_second = values_with(ts1_rise_ps=-40.0, th1_rise_ps=45.0, ts1_fall_ps=-41.0, th1_fall_ps=46.0,
                              ts0_rise_ps=-42.0, th0_rise_ps=45.0, ts0_fall_ps=-43.0, th0_fall_ps=46.0,
                              ts_ps=-40.0, th_ps=46.0, aperture_ps=6.0)
    assert aperture.figures(wide_second)["aperture_ps"] == 6.0
    # Printing the narrower sampler's window is refused in both orders
    for values in (wide_first, wide_second):
        values.update(ts_ps=-42.0, aperture_ps=4.0)
        with pytest.raises(kit.SimulationError, match="aperture_ps"):
            aperture.figures(values)


def test_aperture_takes_setup_and_hold_over_both_directions():
    # Rising and falling boundaries 5 ps apart widen the window to 5.5 ps, not 0.5
    values = values_with(ts0_rise_ps=-50.0, th0_rise_ps=50.5, ts0_fall_ps=-45.0, th0_fall_ps=45.5,
                         ts1_rise_ps=-50.0, th1_rise_ps=50.5, ts1_fall_ps=-45.0, th1_fall_ps=45.5,
                         ts_ps=-45.0, th_ps=50.5, aperture_ps=5.5)
    assert aperture.figures(values)["aperture_ps"] == 5.5
    values.update(ts_ps=-50.0, aperture_ps=0.5)
    with pytest.raises(kit.SimulationError):
        aperture.figures(values)


# REFUSALS

def test_missing_figure_is_refused():
    text = "\n".join(line for line in PRINTED.splitlines() if not line.startswith("aperture_ps"))
    with pytest.raises(kit.SimulationError, match="aperture_ps"):
        aperture.parse(text)


def test_missing_case_is_refused():
    text = "\n".join(line for line in PRINTED.splitlines() if not line.startswith("th1_fall_ps"))
    with pytest.raises(kit.SimulationError, match="th1_fall_ps"):
        aperture.parse(text)


def test_failed_sweep_is_refused():
    with pytest.raises(kit.SimulationError, match="aperture_ps"):
        aperture.parse("aperture_ps failed\n")


def test_garbled_figure_is_refused():
    with pytest.raises(kit.SimulationError, match="aperture_ps"):
        aperture.parse(PRINTED.replace("aperture_ps = 5.632000e+00", "aperture_ps = 5.6.32"))
    with pytest.raises(kit.SimulationError, match="th_ps"):
        aperture.parse(PRINTED.replace("th_ps = 4.957000e+01", "th_ps = 9.914000e+01"))
    with pytest.raises(kit.SimulationError):
        aperture.figures(values_with(aperture_ps=float("nan")))


def test_negative_aperture_is_refused():
    values = values_with(ts0_rise_ps=-50.0, th0_rise_ps=49.0, ts0_fall_ps=-50.0, th0_fall_ps=49.0,
                         ts1_rise_ps=-50.0, th1_rise_ps=49.0, ts1_fall_ps=-50.0, th1_fall_ps=49.0,
                         ts_ps=-50.0, th_ps=49.0, aperture_ps=-1.0)
    with pytest.raises(kit.SimulationError, match="negative"):
        aperture.figures(values)


# RUN

def test_run_passes_vmid_to_the_deck():
    fake = FakeRun(kit.parse_measures(PRINTED))
    result = aperture.run(fake, 0.266)
    assert fake.calls == [(aperture.DECK, {"vmid": 0.266})]
    assert result["aperture_ps"] == pytest.approx(5.632)


def test_run_refuses_vmid_outside_the_step():
    fake = FakeRun(kit.parse_measures(PRINTED))
    for vmid in (0.0, 0.6, -0.28):
        with pytest.raises(ValueError):
            aperture.run(fake, vmid)
    assert fake.calls == []


def test_run_refuses_a_run_without_figures():
    with pytest.raises(kit.SimulationError):
        aperture.run(FakeRun({"tsample": 3e-8}), 0.28)
