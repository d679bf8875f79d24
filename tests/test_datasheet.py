import pytest

from sizing import datasheet


def run_folder(path, text, post=None):
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)
    if post is not None:
        (path / "post.log").write_text(post)
    return path


def test_figures_of_deck_and_post(tmp_path):
    folder = run_folder(tmp_path / "tt_27C", "Note: x\ncontrol_v = 0.323\ncheck_supply  =  -2.8e-03 from= 4e-06\n",
                        "thd_pct = 0.12\n")
    assert datasheet.figures(folder) == {"control_v": 0.323, "thd_pct": 0.12}


@pytest.mark.parametrize("text, post, message", [
    ("thd_pct = 0.1\n", "thd_pct = 0.1\n", "twice"),
    ("control_v = 0.3\ncontrol_v = 0.4\n", None, "twice"),
    ("control_v = zero\n", None, "not a number"),
])
def test_figures_refuse_a_garbled_run(tmp_path, text, post, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.figures(run_folder(tmp_path / "run", text, post))


def test_figures_refuse_a_missing_run(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no run log"):
        datasheet.figures(tmp_path / "absent")


def test_pick_names_what_is_missing():
    with pytest.raises(datasheet.DatasheetError, match="printed no thd_pct"):
        datasheet.pick({"idd_ma": 2.9}, "thd_pct", "tran at tt_27C")


def sample_rows(values):
    samples = [{name: 0.0 for name, _ in datasheet.AC_FIGURES} for _ in values]
    for found, value in zip(samples, values):
        found["drive_sense_pct"] = value
    text = datasheet.sample_table(samples, {})
    return text.split("   * - ac.drive_sense_pct\n")[1].split("   * - ")[0].split("\n")


@pytest.mark.parametrize("values", [[0.1, -0.3, 0.2, 0.4], [0.4, 0.2, -0.3, 0.1]])
def test_sample_table_in_either_order(values):
    # least, greatest, mean and sample sigma of -0.3, 0.1, 0.2, 0.4: sigma = sqrt(0.26 / 3) by hand
    rows = sample_rows(values)
    assert rows[0:5] == ["     - %", "     - -0.3", "     - 0.4", "     - 0.1", "     - 0.2944"]


def test_limits_text():
    corners, texts = datasheet.limits()
    assert len(corners) == 11 and corners[0] == "tt_27C"
    assert texts[("thd_pct", "", "tran", False)] == "<= 1"
    assert texts[("thd_pct", "1.8", "tran", False)] == "<= 1 (stretch)"
    assert texts[("drive_sense_pct", "", "ac", True)] == "-1 to 1, 3sigma"
    assert texts[("zout_1meg_kohm", "", "ac", False)] == ">= 100; >= 1000 (stretch)"


def test_main_fails_without_runs(tmp_path, capsys):
    assert datasheet.main(["--ac", str(tmp_path / "ac"), "--tran", str(tmp_path / "tran"),
                           "--doc", str(tmp_path / "doc")]) == 1
    assert "no run log" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "figures.rst").exists()
