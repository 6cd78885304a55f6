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
