import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import oshmirror
from oshmirror import tech
from oshmirror.rows import pitch
from conftest import load_script
from sizing.analysis import StudyError, read_figures
from sizing.drop import (AIMS, BRANCH_AIM, POINTS, Terminal, drops, judge, measure, source_terminals, summary)

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "drop" / "mirror.spice"


def extract(cell):
    result = subprocess.run(["signoff", "extract", "signoff/primitives.toml", cell], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / "build" / "extracted" / f"{cell}.spice"


def result(largest, drive=1.0, sense=1.0):
    return {"largest": largest, "device": "X1", "node": "S__t1", "branches": {0: 1.0, 1: drive, 2: sense}}


def test_every_unit_source_and_its_branch():
    kind, terminals = source_terminals(CASE.read_text(), "mirror")
    assert kind == "pfet"
    assert terminals == [Terminal("X1", "S__t3", 0), Terminal("X2", "S__t4", 1), Terminal("X3", "S", 2)]


@pytest.mark.parametrize("old, new, words", [
    ("X2 MID1 IN S__t4 B", "X2 MID1 IN S__t4", "not a 5 V device line"),
    ("sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1\nX3", "sky130_fd_pr__pfet_01v8 w=10 l=1\nX3", "not a 5 V device line"),
    ("X2 MID1 IN S__t4", "X2 NODE9 IN S__t4", "NODE9 is on no branch"),
    (".subckt mirror IN OUT1 OUT2 CAS S B", ".subckt mirror IN OUT1 OUT2 CAS VDD B", "no port S"),
    (".subckt mirror", ".subckt other", "no subcircuit mirror"),
])
def test_garbled_netlist_fails(old, new, words):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(StudyError, match=words):
        source_terminals(text.replace(old, new, 1), "mirror")


def test_a_netlist_with_no_unit_on_the_source_net_fails():
    text = CASE.read_text().replace("S__t3 IN", "MID9 IN").replace("S__t4 B", "MID8 B").replace("IN S B", "IN MID7 B")
    with pytest.raises(StudyError, match="no device has a terminal on S"):
        source_terminals(text, "mirror")


def test_a_source_that_the_run_did_not_print_fails():
    terminals = [Terminal("X1", "S__t3", 0), Terminal("X2", "S__t4", 1)]
    with pytest.raises(StudyError, match="no source_1, the source of X2"):
        drops({"source_0": 0.002}, terminals)
    assert drops({"source_0": 0.002, "source_1": 0.0031}, terminals) == pytest.approx([2.0, 3.1])


@pytest.mark.parametrize("values, device", [([1.0, 2.0], "X2"), ([2.0, 1.0], "X1")])
def test_the_largest_drop_is_picked_in_either_order(values, device):
    terminals = [Terminal("X1", "S__t3", 1), Terminal("X2", "S__t4", 2)]
    found = summary(terminals, values)
    assert found["largest"] == 2.0 and found["device"] == device
    assert found["branches"] == {1: values[0], 2: values[1]}


@pytest.mark.parametrize("point", list(AIMS))
@pytest.mark.parametrize("margin, missed", [(-0.001, False), (0.001, True)])
def test_each_aim_just_inside_and_just_past(point, margin, missed):
    faults = judge({point: result(AIMS[point] + margin)})
    assert bool(faults) == missed
    assert all(f"above {AIMS[point]:g} mV" in fault for fault in faults)


@pytest.mark.parametrize("apart, missed", [(BRANCH_AIM - 0.001, False), (BRANCH_AIM + 0.001, True)])
@pytest.mark.parametrize("order", [1, -1])
def test_drive_and_sense_apart_in_both_orders(apart, missed, order):
    faults = judge({"idle": result(2.0, 1.0 + order * apart, 1.0)})
    assert bool(faults) == missed


def test_the_command_fails_on_a_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, "-m", "sizing.drop", str(tmp_path / "none.spice"), "none"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1 and "none.spice" in result.stderr


def test_one_row_strap_against_a_hand_calculation(tmp_path):
    """cascode_input stands in one row of eight units, so the spread of the drop over its interior source columns
    is the drop along its strap, metal 1 and metal 2 side by side, which each column loads with two fingers"""
    arguments = dict(load_script("designs/primitives/samples.py").CASCODE_CASES)["cascode_input"]
    cell = oshmirror.mirror(db.Layout(), name="cascode_input", **arguments)
    strap = cell.source_straps[1]
    assert len(cell.source_straps) == 3 and sum(arguments["ratio"]) == 8
    unit = 2 * pitch(1000) + 2 * pitch(1000)
    sheet = 1 / (1 / tech.RESISTANCE["met1"] + 1 / tech.RESISTANCE["met2"])
    segment = sheet * unit / strap.height()
    finger = POINTS["peak"] * 1e-6 / 2
    # segments between interior columns 1 to 7, each carrying the end column's finger and two for each column
    # farther out
    hand = 1000 * sum(segment * (finger + 2 * finger * columns) for columns in range(1, 7))

    netlist = extract("cascode_input")
    kind, terminals = source_terminals(netlist.read_text(), "cascode_input")
    run = measure(netlist, "cascode_input", tmp_path)
    values = drops(read_figures(tmp_path / "peak" / "ngspice.log"), terminals)
    # the two fingers on one column sit microvolts apart, the columns tens of microvolts and more
    columns = [[]]
    for value in sorted(values):
        if columns[-1] and value - columns[-1][-1] > 0.002:
            columns.append([])
        columns[-1].append(value)
    interior = [found[0] for found in columns if len(found) == 2]
    assert len(interior) == 7 and len(terminals) == 16 and run[0] == kind
    measured = max(interior) - min(interior)
    print(f"\nstrap of cascode_input at {POINTS['peak']:g} uA a unit: {measured:.3f} mV extracted, {hand:.3f} mV "
          f"from the sheet resistance ({segment:.3f} ohm a unit)")
    assert measured == pytest.approx(hand, rel=0.3)
