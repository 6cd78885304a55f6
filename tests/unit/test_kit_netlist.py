import pytest

from electrolane import kit


def test_drawn_cell_comes_from_its_extracted_netlist(monkeypatch, tmp_path):
    extracted = tmp_path / "sampler_pair.spice"
    extracted.write_text(".subckt sampler_pair din vref0 vref1 ck ckb q0 q1 vdd vss\n* extracted by Magic\n.ends\n")
    monkeypatch.setattr(kit, "drawn_cells", lambda: {"sampler_pair": extracted})
    text = kit.cell_netlist(["sampler_pair", "deskew"])
    assert "extracted by Magic" in text
    assert "XMinp0" not in text
    assert ".subckt deskew" in text


def test_missing_extraction_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "drawn_cells", lambda: {"sampler_pair": tmp_path / "none.spice"})
    with pytest.raises(kit.SimulationError, match="make extract"):
        kit.cell_netlist(["sampler_pair"])


def test_configuration_names_the_drawn_pair():
    drawn = kit.drawn_cells()
    assert set(drawn) == {"sampler_pair"}
    assert drawn["sampler_pair"].name == "sampler_pair.spice"


def test_a_missing_or_wrong_kit_folder_is_refused(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.SimulationError, match="PDK_ROOT is not set"):
        kit.spiceinit()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.SimulationError, match="no ngspice models"):
        kit.spiceinit()


def test_cells_that_are_not_asked_for_need_no_extracted_netlist(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "drawn_cells", lambda: {"sampler_pair": tmp_path / "missing.spice"})
    assert ".subckt pad_esd" in kit.cell_netlist(["pad_esd"])
    with pytest.raises(kit.SimulationError, match="no extracted netlist"):
        kit.cell_netlist(["pad_esd", "sampler_pair"])
    with pytest.raises(kit.SimulationError, match="no extracted netlist"):
        kit.cell_netlist()


# OPERATING POINT OF AN EARLIER RUN

def _recording_run(monkeypatch, folder):
    run = kit.Run(folder, "* header\n", "* cells\n")
    modes = []

    def simulate(deck, params=None, extra="", **options):
        modes.append((params["mode"], options.get("name")))
        if params["mode"] == 0:
            (run.folder / "clock_path_op.txt").write_text(".ic v(own) = 0.5\n")
        return {"mode": params["mode"]}

    monkeypatch.setattr(run, "simulate", simulate)
    return run, modes


def test_a_run_started_from_an_earlier_operating_point_skips_its_own(monkeypatch, tmp_path):
    earlier = tmp_path / "clock_path_op.txt"
    earlier.write_text(".ic v(xladder.tap3) = 0.1\n.ic v(vrefclk) = 0.266\n.ic v(lane_ck) = 1.14\n")
    run, modes = _recording_run(monkeypatch, tmp_path / "supply")
    run.simulate_from_op("benches/clock_path.sp", {"rx_vdd": 1.26}, skip=("xladder.",), start=earlier)
    assert modes == [(1, None)]
    assert (run.folder / "nodeset.spice").read_text() == ".nodeset v(vrefclk)=0.266\n.nodeset v(lane_ck)=1.14\n"


def test_a_run_without_a_start_finds_its_own_operating_point(monkeypatch, tmp_path):
    run, modes = _recording_run(monkeypatch, tmp_path / "nominal")
    run.simulate_from_op("benches/clock_path.sp", {"rx_vdd": 1.2})
    assert modes == [(0, "clock_path_op"), (1, None)]
    assert (run.folder / "nodeset.spice").read_text() == ".nodeset v(own)=0.5\n"


def test_a_missing_start_fails_before_any_run(monkeypatch, tmp_path):
    run, modes = _recording_run(monkeypatch, tmp_path / "supply")
    with pytest.raises(kit.SimulationError, match="no operating point file"):
        run.simulate_from_op("benches/clock_path.sp", {}, start=tmp_path / "none_op.txt")
    assert modes == []
