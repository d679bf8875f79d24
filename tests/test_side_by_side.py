import statistics

import pytest

from sizing import side_by_side
from sizing.datasheet import DatasheetError

CORNERS = ["tt_27C", "ss_0C"]
NOMINAL = {"gain_drive": 9.96, "gain_sense": 9.95, "drive_sense_pct": 0.04, "gain_10meg_ratio": 0.92, "idd_ma": 2.35}


def runs(folder, corners=None, samples=()):
    for corner, changes in (corners or {}).items():
        write(folder / corner, NOMINAL | changes)
    for index, drive_sense in enumerate(samples, start=1):
        write(folder / f"tt_27C_sample_{index}", NOMINAL | {"drive_sense_pct": drive_sense})
    return folder


def write(folder, values):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def test_report_against_hand_figures(tmp_path):
    samples = [0.1, -0.2, 0.3, 0.0]
    schematic = runs(tmp_path / "schematic", {"tt_27C": {}, "ss_0C": {"drive_sense_pct": -0.05}}, samples)
    extracted = runs(tmp_path / "extracted", {"tt_27C": {"drive_sense_pct": 0.24}, "ss_0C": {"drive_sense_pct": 0.03}},
                     samples)
    text, met = side_by_side.report(CORNERS, side_by_side.read(schematic, CORNERS, 4),
                                    side_by_side.read(extracted, CORNERS, 4))
    mean, sigma = statistics.fmean(samples), statistics.stdev(samples)
    assert f"mean {mean:.4f} %, 3 sigma {3 * sigma:.4f} %" in text
    assert f"within {abs(mean) + 3 * sigma:.4f} %" in text
    # 0.24 - 0.04 is exactly at the limit
    assert "+0.2000 points" in text and met
    assert "worst corner, schematic: -0.0500 % at ss_0C" in text
    assert "worst corner, extracted: 0.2400 % at tt_27C" in text
    assert "| ss_0C | 9.96 | 9.96 | 9.95 | 9.95 | -0.05 | 0.03 |" in text


def test_shift_just_past_the_limit(tmp_path):
    schematic = runs(tmp_path / "schematic", {"tt_27C": {}, "ss_0C": {}}, [0.0, 0.1])
    extracted = runs(tmp_path / "extracted", {"tt_27C": {"drive_sense_pct": 0.2401}, "ss_0C": {}}, [0.0, 0.1])
    text, met = side_by_side.report(CORNERS, side_by_side.read(schematic, CORNERS, 2),
                                    side_by_side.read(extracted, CORNERS, 2))
    assert not met and "missed" in text


@pytest.mark.parametrize("order", [("tt_27C", "ss_0C"), ("ss_0C", "tt_27C")])
def test_worst_in_both_orders(order):
    values = dict(zip(order, (0.1, -0.3) if order[0] == "tt_27C" else (-0.3, 0.1)))
    assert side_by_side.worst(values) == ("ss_0C", -0.3)


def test_missing_figure_and_missing_runs_fail(tmp_path):
    schematic = runs(tmp_path / "schematic", {"tt_27C": {}, "ss_0C": {}}, [0.0, 0.1])
    (schematic / "ss_0C" / "run.log").write_text("gain_drive = 9.9\n")
    with pytest.raises(DatasheetError, match="printed no gain_sense"):
        side_by_side.report(CORNERS, side_by_side.read(schematic, CORNERS, 2), side_by_side.read(schematic, CORNERS, 2))
    with pytest.raises(DatasheetError, match="no run log"):
        side_by_side.read(schematic, CORNERS, 3)
    with pytest.raises(DatasheetError, match="no run folders"):
        side_by_side.read(tmp_path / "nothing", CORNERS)
    (schematic / "tt_27C" / "run.log").write_text("gain_drive = 9.9x\n")
    with pytest.raises(DatasheetError, match="not a number"):
        side_by_side.read(schematic, CORNERS, 2)
