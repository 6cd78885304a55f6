import numpy as np

from electrolane import modelcheck, modelparams
from test_modelparams import case_figures


def write_models(folder, corners, change=None):
    for corner in corners:
        figures = dict(case_figures(), corner=corner)
        if change and corner == change[0]:
            figures[change[1]] = np.array(figures[change[1]], dtype=float) + change[2]
        (folder / corner).mkdir(parents=True, exist_ok=True)
        modelparams.write(folder / corner / "model_params.txt", figures, res="typ")


def committed(tmp_path, corners=modelcheck.CORNERS):
    models = tmp_path / "models"
    models.mkdir()
    for corner in corners:
        text = (tmp_path / "runs" / corner / "model_params.txt").read_text()
        (models / f"model_params_{corner}.txt").write_text("# committed\n" + text)
    return models


def test_matching_models_pass(tmp_path):
    write_models(tmp_path / "runs", modelcheck.CORNERS)
    assert modelcheck.check(tmp_path / "runs", models=committed(tmp_path)) == []


def test_a_moved_deskew_table_fails_at_its_corner_only(tmp_path):
    write_models(tmp_path / "runs", modelcheck.CORNERS)
    models = committed(tmp_path)
    write_models(tmp_path / "runs", ["ss"], change=("ss", "deskew_ps", np.r_[0.0, np.full(255, 0.5)]))
    problems = modelcheck.check(tmp_path / "runs", models=models)
    assert len(problems) == 1 and problems[0].startswith("ss:")
    assert "255 values" in problems[0] and "deskew_ps[1]" in problems[0]


def test_a_missing_run_or_garbled_model_fails(tmp_path):
    write_models(tmp_path / "runs", ["tt", "ss"])
    models = committed(tmp_path, ["tt", "ss"])
    (models / "model_params_ff.txt").write_text("corner = ff\n")
    problems = modelcheck.check(tmp_path / "runs", models=models)
    assert [problem[:3] for problem in problems] == ["ff:"]
    (tmp_path / "runs" / "ff").mkdir()
    (tmp_path / "runs" / "ff" / "model_params.txt").write_text("corner = ff\nunit_ps = 500\n")
    assert len(modelcheck.check(tmp_path / "runs", models=models)) == 1
