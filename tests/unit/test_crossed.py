import pytest

from electrolane import crossed, kit

SECTIONS = {
    "cornerMOSlv.lib": ["mos_tt", "mos_ss", "mos_ff"],
    "cornerMOShv.lib": ["mos_tt", "mos_ss", "mos_ff"],
    "cornerRES.lib": ["res_typ", "res_bcs", "res_wcs"],
    "cornerCAP.lib": ["cap_typ", "cap_bcs", "cap_wcs"],
    "cornerHBT.lib": ["hbt_typ", "hbt_bcs", "hbt_wcs"],
    "cornerDIO.lib": ["dio_tt", "dio_ss", "dio_ff"],
}


@pytest.fixture
def models(tmp_path, monkeypatch):
    """A model folder laid out like the kit's, holding only the section names."""
    folder = tmp_path / kit.KIT / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    for name, sections in SECTIONS.items():
        (folder / name).write_text("".join(f".LIB {section}\n.ENDL {section}\n" for section in sections))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder


# CROSSING NAMES

def test_parse_reads_every_field():
    crossing = crossed.parse("ff-wcs-1.26v-m40c")
    assert crossing["process"] == "ff"
    assert (crossing["res"], crossing["cap"], crossing["hbt"]) == ("wcs", "wcs", "wcs")
    assert crossing["vdd"] == 1.26
    assert crossing["temp"] == -40
    assert crossed.parse("ss-bcs-1.14v-125c")["temp"] == 125


@pytest.mark.parametrize("name", [
    "", "ss", "ss-wcs-1.14v", "ss-wcs-1.14-m40c", "ss-wcs-1.14v--40c", "ss_wcs_1.14v_m40c",
    "xx-wcs-1.14v-m40c", "ss-abc-1.14v-m40c", "SS-WCS-1.14V-M40C", "ss-wcs-1.14v-m40c ", "ss-wcs-1.14v-m40c\n",
    "ss-wcs-1.30v-m40c", "ss-wcs-1.10v-125c", "ss-wcs-1.14v-m55c", "ss-wcs-1.14v-150c", None, 3,
])
def test_garbled_crossing_fails(name):
    with pytest.raises(ValueError):
        crossed.parse(name)


def test_every_listed_crossing_parses():
    assert len({crossed.parse(name)["name"] for name in crossed.CROSSINGS}) == 4


# HEADER

def test_wrong_kit_fails(models):
    with pytest.raises(kit.SimulationError, match="nokit"):
        crossed.header("ss-wcs-1.14v-m40c", kit_name="nokit")


def test_garbled_crossing_writes_no_header(models):
    with pytest.raises(ValueError):
        crossed.header("ss-wcs-1.14v")


def test_header_has_the_form_of_a_locked_corner(models):
    # ss-wcs-1.14v-125c is the locked slow corner, so only the name line may differ
    ours = crossed.header("ss-wcs-1.14v-125c").splitlines()
    locked = kit.header("ss").splitlines()
    assert ours[0] == "* ss-wcs-1.14v-125c"
    assert ours[1:] == locked[1:]


def test_header_crosses_transistors_and_passives(models):
    text = crossed.header("ss-bcs-1.14v-125c")
    assert f"{models}/cornerMOSlv.lib mos_ss\n" in text
    assert f"{models}/cornerRES.lib res_bcs\n" in text
    assert f"{models}/cornerCAP.lib cap_bcs\n" in text
    assert f"{models}/cornerDIO.lib dio_ss\n" in text
    assert ".temp 125\n" in text and ".param vdd=1.14\n" in text
    cold = crossed.header("ff-wcs-1.26v-m40c")
    assert "mos_ff\n" in cold and "res_wcs\n" in cold and ".temp -40\n" in cold and ".param vdd=1.26\n" in cold


def test_header_fails_on_a_section_the_kit_lacks(models):
    # The kit's diode file has no skewed corners, so sf can't be written
    (models / "cornerMOSlv.lib").write_text(".LIB mos_sf\n")
    (models / "cornerMOShv.lib").write_text(".LIB mos_sf\n")
    with pytest.raises(kit.SimulationError, match="dio_sf"):
        crossed.header("sf-typ-1.20v-25c")


def test_header_fails_without_models(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.SimulationError):
        crossed.header("ss-wcs-1.14v-m40c")


# DESKEW FIGURES

def test_deskew_figures_known_answer():
    delays = {0: 1000.0, 1: 1010.0, 2: 1030.0, 3: 1035.0, 124: 1600.0, 125: 1607.0, 126: 1611.0, 127: 1620.0}
    figures = crossed.deskew_figures(delays, delays)
    assert figures["deskew_step_ps"] == pytest.approx(20.0)
    assert figures["deskew_min_step_ps"] == pytest.approx(4.0)
    assert figures["deskew_range_ps"] == pytest.approx(620.0)
    assert figures["deskew_lost_codes"] == 0


@pytest.mark.parametrize("steps", [(5.0, 30.0, 8.0), (30.0, 5.0, 8.0), (8.0, 5.0, 30.0)])
def test_deskew_step_is_the_largest_in_any_order(steps):
    delays = {0: 1000.0}
    for code, step in enumerate(steps, start=1):
        delays[code] = delays[code - 1] + step
    figures = crossed.deskew_figures(delays, range(4))
    assert figures["deskew_step_ps"] == pytest.approx(30.0)
    assert figures["deskew_min_step_ps"] == pytest.approx(5.0)


def test_deskew_step_never_spans_the_gap_between_chunks():
    delays = {0: 0.0, 1: 10.0, 126: 900.0, 127: 910.0}
    assert crossed.deskew_figures(delays, delays)["deskew_step_ps"] == pytest.approx(10.0)


def test_lost_deskew_codes_are_counted_and_leave_no_range():
    delays = {0: 1000.0, 1: 1010.0, 2: 1020.0}
    figures = crossed.deskew_figures(delays, [0, 1, 2, 3])
    assert figures["deskew_lost_codes"] == 1
    assert "deskew_range_ps" not in figures
    assert figures["deskew_step_ps"] == pytest.approx(10.0)
    nothing = crossed.deskew_figures({}, [0, 1])
    assert nothing["deskew_lost_codes"] == 2 and "deskew_step_ps" not in nothing


def test_deskew_figures_need_two_codes():
    with pytest.raises(ValueError):
        crossed.deskew_figures({0: 1.0}, [0])


# JUDGEMENT

SLOW = crossed.parse("ss-wcs-1.14v-m40c")
FAST = crossed.parse("ff-bcs-1.14v-125c")


def test_judge_limits_in_both_directions():
    limits = [("a", "max", 10, None, ""), ("b", "min", 0, None, ""), ("c", "absmax", 15, None, "")]
    good = crossed.judge({"a": 9.9, "b": 0.1, "c": -14.9}, limits, SLOW)
    assert [check["passed"] for check in good] == [True, True, True]
    bad = crossed.judge({"a": 10.1, "b": -0.1, "c": -15.1}, limits, SLOW)
    assert [check["passed"] for check in bad] == [False, False, False]
    assert crossed.verdict(good) == "pass" and crossed.verdict(bad) == "fail"


def test_missing_or_garbled_figure_fails():
    limits = [("a", "max", 10, None, ""), ("b", "min", 0, None, "")]
    checks = crossed.judge({"b": float("nan")}, limits, SLOW)
    assert [check["passed"] for check in checks] == [False, False]
    assert crossed.verdict(checks) == "fail"


def test_a_failed_run_fails_whatever_its_figures():
    checks = crossed.judge({"a": 1.0}, [("a", "max", 10, None, "")], SLOW)
    assert crossed.verdict(checks, error="ngspice exited 1") == "fail"


def test_range_is_judged_at_fast_transistors_only():
    limits = crossed.limits_of("deskew", FAST)
    figures = {"deskew_lost_codes": 0, "deskew_step_ps": 9.0, "deskew_range_ps": 500.0, "spacing_error_ps": -3.0}
    at_fast = crossed.judge(figures, limits, FAST)
    at_slow = crossed.judge(figures, limits, SLOW)
    assert "deskew_range_ps" in {check["figure"] for check in at_fast if check["passed"] is False}
    assert "deskew_range_ps" not in {check["figure"] for check in at_slow}
    assert crossed.verdict(at_slow) == "pass"


def test_figures_without_a_budget_give_no_pass():
    checks = crossed.judge({"term_ohm": 50.0}, crossed.limits_of("rx_term", SLOW), SLOW)
    assert crossed.verdict(checks) == "figure only"


def test_ladder_limits_follow_the_supply():
    low = dict(crossed.parse("ss-wcs-1.14v-m40c"))
    high = dict(crossed.parse("ff-wcs-1.26v-m40c"))
    assert crossed.limits_of("vref_ladder", low)[0][2] == pytest.approx(1.14 * 50 / 216 - 0.205)
    assert crossed.limits_of("vref_ladder", high)[1][2] == pytest.approx(1.26 * 50 / 216 + 0.205)


def test_unknown_bench_fails():
    with pytest.raises(KeyError):
        crossed.limits_of("nobench", SLOW)


@pytest.mark.parametrize("errors", [(-12.0, 3.0), (3.0, -12.0)])
def test_merge_keeps_the_spacing_error_of_largest_size(errors):
    chunks = [{"delay_0": 1000.0, "spacing_error_ps": errors[0]},
              {"delay_127": 1600.0, "spacing_error_ps": errors[1], "stage_delay_max_ps": 61.0}]
    delays, extra = crossed.merge_chunks(chunks)
    assert delays == {0: 1000.0, 127: 1600.0}
    assert extra["spacing_error_ps"] == -12.0
    assert extra["stage_delay_max_ps"] == 61.0


def test_merge_ignores_other_figures():
    delays, extra = crossed.merge_chunks([{"duty_ps_3": 4.0, "spacing_ps_3": 500.0, "delay_drift": 1.0}])
    assert delays == {} and extra == {}


def test_rejudge_applies_present_budgets_to_a_stored_run(tmp_path):
    folder = tmp_path / "ss-wcs-1.14v-m40c" / "sampler"
    folder.mkdir(parents=True)
    stored = {"figures": {"resolve_mv": 14.5, "resolve_margin0_ps": 59.6, "resolve_margin1_ps": 54.4},
              "error": None, "checks": [], "verdict": "pass"}
    (folder / "result.json").write_text(crossed.json.dumps(stored))
    records = crossed.rejudge(["ss-wcs-1.14v-m40c"], ["sampler"], root=tmp_path)
    assert records[0]["verdict"] == "fail"
    failed = [check["figure"] for check in records[0]["checks"] if check["passed"] is False]
    assert failed == ["resolve_mv"]


# SNAPSHOT OF A COMMIT

CONFIG = '[library]\ncells = ["tx_term", "pair"]\n\n[[cell]]\nname = "pair"\nlayout = "build/layout/pair.gds"\n'


def git(root, *arguments):
    crossed.subprocess.run(["git", "-c", "user.name=electrolane", "-c", "user.email=electrolane@example.invalid",
                            *arguments], cwd=root, check=True, capture_output=True)


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A repository of one commit laid out as the project's, with one drawn cell extracted."""
    root = tmp_path / "tree"
    for path, text in {"cells/tx_term.spice": ".subckt tx_term a\n.ends tx_term\n",
                       "cells/pair.spice": ".subckt pair a\n* schematic\n.ends pair\n",
                       "lane/lane.spice": "* lane\n", "benches/bench.sp": "bench\n.end\n",
                       "layout/pair.py": "# drawing\n", "signoff/electrolane.toml": CONFIG}.items():
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(text)
    git(root, "init", "-q")
    git(root, "add", ".")
    git(root, "commit", "-q", "-m", "cells")
    (root / "build" / "extracted").mkdir(parents=True)
    (root / "build" / "extracted" / "pair.spice").write_text(".subckt pair a\n* extracted\n.ends pair\n")
    monkeypatch.setattr(kit, "ROOT", root)
    return root


def test_snapshot_holds_what_the_cell_netlist_reads(tree, tmp_path, monkeypatch):
    folder = crossed.snapshot("HEAD", root=tmp_path / "crossed")
    assert (folder / "signoff" / "electrolane.toml").read_text() == CONFIG
    assert (folder / "benches" / "bench.sp").is_file() and (folder / "lane" / "lane.spice").is_file()
    monkeypatch.setattr(kit, "ROOT", folder)
    netlist = kit.cell_netlist()
    assert "* extracted" in netlist and "* schematic" not in netlist and "tx_term" in netlist


def test_snapshot_left_without_its_configuration_is_filled_again(tree, tmp_path):
    folder = crossed.snapshot("HEAD", root=tmp_path / "crossed")
    crossed.shutil.rmtree(folder / "signoff")
    assert crossed.snapshot("HEAD", root=tmp_path / "crossed") == folder
    assert (folder / "signoff" / "electrolane.toml").is_file()


@pytest.mark.parametrize("changed", ["layout/pair.py", "cells/pair.spice"])
def test_drawing_changed_since_the_commit_fails(tree, tmp_path, changed):
    (tree / changed).write_text((tree / changed).read_text() + "* moved\n")
    with pytest.raises(kit.SimulationError, match=changed):
        crossed.snapshot("HEAD", root=tmp_path / "crossed")


def test_snapshot_without_an_extraction_fails(tree, tmp_path):
    (tree / "build" / "extracted" / "pair.spice").unlink()
    with pytest.raises(kit.SimulationError, match="make extract"):
        crossed.snapshot("HEAD", root=tmp_path / "crossed")


def test_undrawn_cell_changed_since_the_commit_still_runs(tree, tmp_path):
    (tree / "cells" / "tx_term.spice").write_text("* edited\n")
    folder = crossed.snapshot("HEAD", root=tmp_path / "crossed")
    assert "edited" not in (folder / "cells" / "tx_term.spice").read_text()
