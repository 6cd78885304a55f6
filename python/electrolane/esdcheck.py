"""Supply clamp and pad to gate poles at one corner, or the receiver pads under a charged-device discharge."""

import argparse
import math
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from electrolane import kit

# The kit's process specification (section 2) gives the thin-oxide devices for |VGS| up to
# 1.65 V at 125 C and a drain-source breakdown of 2.0 V at least for the NMOS, the lowest
# breakdown it lists for them, so the rail and every gate on it stay below 2.0 V.
RAIL_LIMIT_V = 2.0
HBM_PEAK_A = 1.33  # 2 kV through the tester's 1.5 kohm
HBM_RISE_LIMIT_S = 10e-9
OFF_GATE_LIMIT_V = 0.3  # below the NMOS threshold of 0.43 V at least
DECK = "benches/esd_clamp.sp"
DISCHARGE_DECK = "benches/pad_discharge.sp"
INPUT_RC_DECK = "benches/esd_input_rc.sp"
# The kit gives no transient limit for the 2.45 nm gate oxide, only the 1.65 V rating of the
# thin-oxide devices at 125 C and their 2.0 V drain-source breakdown, so a gate behind the
# secondary is held to the same 2.0 V as the rail for the nanosecond of a charged-device event.
GATE_LIMIT_V = 2.0
DISCHARGE_PEAK_A = 4.0
DISCHARGE_RISE_LIMIT_S = 200e-12
PATHS = ("data", "clock")
POLARITIES = ("pos", "neg")
STRESSES = ("gate_source_v", "gate_vdd_v", "gate_vss_v")
INPUT_RC_LIMIT_S = 10e-12
CLOCK_SECONDARY_WIDTH = "3.5u"  # as in the clock receiver
MEASURES = ("hbm_peak_a", "hbm_rise_start", "hbm_rise_end", "hbm_peak_v", "ramp_gate_v", "step_gate_v",
            "leakage_a")


class ClampError(ValueError):
    pass


def judge(values):
    """Clamp figures from the deck's measures; raises on a missing measure or a failed check."""
    missing = [name for name in MEASURES if name not in values]
    if missing:
        raise ClampError(f"no measure {', '.join(missing)}")
    figures = {
        "hbm_peak_a": values["hbm_peak_a"],
        "hbm_rise_ns": (values["hbm_rise_end"] - values["hbm_rise_start"]) * 1e9,
        "hbm_rail_v": values["hbm_peak_v"],
        "ramp_gate_v": values["ramp_gate_v"],
        "step_gate_v": values["step_gate_v"],
        "leakage_ua": values["leakage_a"] * 1e6,
    }
    if figures["hbm_peak_a"] < 0.95 * HBM_PEAK_A:
        raise ClampError(f"the discharge peaks at {figures['hbm_peak_a']:.3f} A, under {HBM_PEAK_A} A")
    if figures["hbm_rise_ns"] > HBM_RISE_LIMIT_S * 1e9 * 1.2:
        raise ClampError(f"the discharge rises in {figures['hbm_rise_ns']:.1f} ns, slower than 10 ns")
    if figures["hbm_rail_v"] >= RAIL_LIMIT_V:
        raise ClampError(f"the rail reaches {figures['hbm_rail_v']:.3f} V, limit {RAIL_LIMIT_V} V")
    for name, event in (("ramp_gate_v", "power-up ramp"), ("step_gate_v", "supply step")):
        if figures[name] >= OFF_GATE_LIMIT_V:
            raise ClampError(f"the clamp gate reaches {figures[name]:.3f} V in the {event}, "
                             f"limit {OFF_GATE_LIMIT_V} V")
    if figures["leakage_ua"] <= 0:
        raise ClampError(f"the clamp draws {figures['leakage_ua']:.4g} uA at rest, not a leakage")
    return figures


def discharge_figures(values):
    """Worst gate stress of each receiver path over both polarities, with where it was seen."""
    wanted = [f"{path}_{polarity}_{name}" for path in PATHS for polarity in POLARITIES
              for name in STRESSES + ("peak_a", "pad_v", "rail_v")]
    wanted += ["data_pos_rise_start", "data_pos_rise_end"]
    missing = [name for name in wanted if not isinstance(values.get(name), (int, float))]
    if missing:
        raise ClampError(f"no measure {', '.join(missing)}")
    garbled = [name for name in wanted if values[name] != values[name] or abs(values[name]) == float("inf")]
    if garbled:
        raise ClampError(f"measure {', '.join(garbled)} is not a number")
    figures = {}
    for path in PATHS:
        stresses = [(values[f"{path}_{polarity}_{name}"], f"{polarity} {name[:-2].replace('_', ' to ')}")
                    for polarity in POLARITIES for name in STRESSES]
        worst, where = max(stresses, key=lambda item: item[0])
        figures[f"{path}_gate_v"] = worst
        figures[f"{path}_worst"] = where
        figures[f"{path}_pad_v"] = max(values[f"{path}_{polarity}_pad_v"] for polarity in POLARITIES)
        figures[f"{path}_rail_v"] = max(values[f"{path}_{polarity}_rail_v"] for polarity in POLARITIES)
        figures[f"{path}_peak_a"] = min(values[f"{path}_{polarity}_peak_a"] for polarity in POLARITIES)
    figures["rise_ps"] = (values["data_pos_rise_end"] - values["data_pos_rise_start"]) * 1e12
    return figures


def judge_discharge(protected, bare):
    """Pad discharge figures with and without the secondary; fails on a protected gate over the limit."""
    figures = discharge_figures(protected)
    unprotected = discharge_figures(bare)
    for path in PATHS:
        if figures[f"{path}_peak_a"] < 0.8 * DISCHARGE_PEAK_A:
            raise ClampError(f"the {path} pad discharge peaks at {figures[f'{path}_peak_a']:.3f} A, "
                             f"under {DISCHARGE_PEAK_A} A")
    if not 0 < figures["rise_ps"] <= DISCHARGE_RISE_LIMIT_S * 1e12:
        raise ClampError(f"the pad discharge rises in {figures['rise_ps']:.0f} ps, not within 200 ps")
    for path in PATHS:
        figures[f"{path}_bare_gate_v"] = unprotected[f"{path}_gate_v"]
        figures[f"{path}_bare_worst"] = unprotected[f"{path}_worst"]
    over = [f"the {path} gate behind the secondary sees {figures[f'{path}_gate_v']:.3f} V ({figures[f'{path}_worst']})"
            for path in PATHS if figures[f"{path}_gate_v"] >= GATE_LIMIT_V]
    if over:
        raise ClampError(f"{' and '.join(over)}, limit {GATE_LIMIT_V} V", figures)
    return figures


def judge_input_rc(values):
    """Pad to gate time constants from the -3 dB frequencies; fails over 10 ps."""
    figures = {}
    for path in ("sampler", "clock"):
        name = f"{path}_pole_hz"
        pole = values.get(name)
        if not isinstance(pole, (int, float)) or not pole > 0 or pole == float("inf"):
            raise ClampError(f"no usable measure {name} ({pole!r})")
        figures[f"{path}_tau_ps"] = 1e12 / (2 * math.pi * pole)
        if figures[f"{path}_tau_ps"] > INPUT_RC_LIMIT_S * 1e12:
            raise ClampError(f"the {path} input's time constant is {figures[f'{path}_tau_ps']:.2f} ps, "
                             f"limit {INPUT_RC_LIMIT_S * 1e12:.0f} ps")
    return figures


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def reported(label, measure):
    """Shows the figures that measure returns; 1 with the reason on a failed run or check."""
    try:
        show(measure())
    except (kit.SimulationError, ClampError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    return 0


def check_clamp(corner):
    def measure():
        run = kit.Run(kit.run_folder(f"esd_clamp-{corner}"), kit.header(corner), kit.cell_netlist(["esd_clamp"]))
        return judge(run.simulate(DECK))
    return reported("esd clamp check", measure)


def check_discharge(corner):
    try:
        run = kit.Run(kit.run_folder(f"pad_discharge-{corner}"), kit.header(corner), kit.cell_netlist())
        protected = run.simulate(DISCHARGE_DECK, {"secondary": 1, "peak": DISCHARGE_PEAK_A}, name="pad_discharge")
        bare = run.simulate(DISCHARGE_DECK, {"secondary": 0, "peak": DISCHARGE_PEAK_A}, name="pad_discharge_bare")
        show(judge_discharge(protected, bare))
    except ClampError as error:
        if len(error.args) > 1:
            show(error.args[1])
        print(f"pad discharge check: {error.args[0]}", file=sys.stderr)
        return 1
    except kit.SimulationError as error:
        print(f"pad discharge check: {error}", file=sys.stderr)
        return 1
    return 0


def check_input_rc(corner):
    def measure():
        run = kit.Run(kit.run_folder(f"esd_input_rc-{corner}"), kit.header(corner), kit.cell_netlist())
        return judge_input_rc(run.simulate(INPUT_RC_DECK, {"wclock": CLOCK_SECONDARY_WIDTH}))
    return reported("input rc check", measure)


def checks(discharge):
    """The pad discharge alone with --discharge, else the clamp and the pad to gate poles."""
    return (check_discharge,) if discharge else (check_clamp, check_input_rc)


def main(argv=None):
    parser = argparse.ArgumentParser(description="supply clamp and receiver pad checks at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--discharge", action="store_true",
                        help="only the charged-device discharge into the receiver pads")
    arguments = parser.parse_args(argv)
    status = 0
    for check in checks(arguments.discharge):
        status |= check(arguments.corner)
    return status


if __name__ == "__main__":
    sys.exit(main())
