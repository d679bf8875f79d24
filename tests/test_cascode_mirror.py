import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest
from conftest import load_script, run_command_line as run, statements, without_child

import oshmirror
from oshmirror.structure import check_file

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "mirror"
CASCODE_CASES = dict(load_script("designs/primitives/samples.py").CASCODE_CASES)

# the mirrors of iamp.spice: arguments of oshmirror.mirror, with the largest unit current at the 1 mA p-p
# peaks, and the nets of iamp that its ports and middle nodes stand for
PFET_UNIT = dict(kind="pfet", w=10.0, l=1.0, cascode=(10.0, 1.0))
NFET_UNIT = dict(kind="nfet", w=5.0, l=2.0, cascode=(5.0, 2.0), cascoded=(1, 2, 3), middles=(1,))
BIAS_UNIT = dict(kind="pfet", w=10.0, l=4.0, cascode=(10.0, 1.0), cascoded=(2, 3))
IAMP = {
    "INP": (dict(PFET_UNIT, ratio=(4, 2, 2), current=40),
            dict(IN="INP", OUT1="X", OUT2="NA", CAS="PCASI", S="VDD", B="VDD", MID0="DA", MID1="CAX", MID2="CAN")),
    "INN": (dict(PFET_UNIT, ratio=(4, 2, 2), current=40),
            dict(IN="INN", OUT1="Y", OUT2="NB", CAS="PCASI", S="VDD", B="VDD", MID0="DB", MID1="CBY", MID2="CBN")),
    "PX": (dict(PFET_UNIT, ratio=(2, 10, 10), current=65),
           dict(IN="PX", OUT1="OUTP", OUT2="SNSP", CAS="PCAS", S="VDD", B="VDD", MID0="PXD", MID1="PXO", MID2="PXS")),
    "PY": (dict(PFET_UNIT, ratio=(2, 10, 10), current=65),
           dict(IN="PY", OUT1="OUTN", OUT2="SNSN", CAS="PCAS", S="VDD", B="VDD", MID0="PYD", MID1="PYO", MID2="PYS")),
    "X": (dict(NFET_UNIT, ratio=(1, 10, 10, 2), current=65),
          dict(IN="X", OUT1="CORN_DRAIN", OUT2="SNSN", OUT3="PX", CAS="NCAS", S="VSS", B="VSS", MID1="CORN",
               MID2="XS", MID3="XP")),
    "Y": (dict(NFET_UNIT, ratio=(1, 10, 10, 2), current=65),
          dict(IN="Y", OUT1="CORP_DRAIN", OUT2="SNSP", OUT3="PY", CAS="NCAS", S="VSS", B="VSS", MID1="CORP",
               MID2="YS", MID3="YP")),
    "PB": (dict(BIAS_UNIT, ratio=(1, 2, 2, 2), current=20),
           dict(IN="PB", OUT1="NCAS", OUT2="X", OUT3="Y", CAS="PCASI", S="VDD", B="VDD", MID2="FX", MID3="FY")),
}
# the drive legs' cascode drains, which iamp names by the output they reach
OUTPUTS = {"CORN_DRAIN": "OUTN", "CORP_DRAIN": "OUTP"}


def groups(lines, nets=None):
    """{(drain, gate, source, l): (devices, total w)} of the active devices of a netlist"""
    found = {}
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or fields[0].upper().startswith("XDUMMY"):
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        drain, gate, source = (nets.get(name, name) if nets else name for name in fields[1:4])
        key = (OUTPUTS.get(drain, drain), gate, source, float(values["l"]))
        count, width = found.get(key, (0, 0.0))
        found[key] = (count + 1, width + float(values["w"]))
    return found


def iamp_devices():
    text = (ROOT / "designs" / "transconductor" / "iamp.spice").read_text()
    return [line for line in text.splitlines() if re.match(r"X\S+ ", line)]


@pytest.mark.parametrize("name", ["cascode_legs", "cascode_bias"])
def test_cascoded_shapes_write_the_expected_subcircuit(layout, name):
    cell = oshmirror.mirror(layout, name=name, **CASCODE_CASES[name])
    assert statements(cell.subcircuit) == statements((CASES / f"{name}.spice").read_text())


@pytest.mark.parametrize("mirror", list(IAMP))
def test_every_mirror_of_iamp_as_its_schematic_writes_it(layout, mirror):
    arguments, nets = IAMP[mirror]
    cell = oshmirror.mirror(layout, name=f"iamp_{mirror.lower()}", **arguments)
    drawn = groups(cell.subcircuit.splitlines(), nets)
    wanted = {net for net in nets.values()} | set(OUTPUTS.values())
    mids = {nets[port] for port in nets if port.startswith("MID")}
    gate = nets["IN"]
    schematic = {key: value for key, value in groups(iamp_devices()).items()
                 if (key[1] == gate and key[2] == nets["S"]) or (key[1] == nets["CAS"] and key[2] in mids)}
    assert set(drawn) == set(schematic), (mirror, sorted(set(drawn) ^ set(schematic)))
    for key, (fingers, width) in drawn.items():
        units, total = schematic[key]
        # each unit of the schematic is drawn as two fingers of half its width
        assert fingers == 2 * units and width == pytest.approx(total), (mirror, key)
        assert set(key[:3]) <= wanted
    box = cell.bbox()
    print(f"\n{mirror}: {box.width() / 1000:.2f} by {box.height() / 1000:.2f} um, "
          f"{sum(units for units, _ in schematic.values())} devices of iamp.spice")


@pytest.mark.parametrize("changes, words", [
    (dict(cascoded=(0, 4)), "cascoded: branch 4 does not exist"),
    (dict(cascoded=(-1,)), "cascoded: branch -1 does not exist"),
    (dict(cascoded=(1, 1)), "cascoded: (1, 1) names a branch twice"),
    (dict(cascoded=()), "cascoded: names no branch"),
    (dict(cascoded="1,2"), "cascoded: '1,2' is not a tuple"),
    (dict(cascode=(5.0, 0.495)), "cascode: 0.495 um is below 0.5 um (poly.13)"),
    (dict(cascode=(4.995, 2.0)), "cascode: w 4.995 um is not the unit's 5 um"),
    (dict(cascode=5.0), "cascode: 5.0 is not (w, l)"),
    (dict(middles=(0,)), "middles: branch 0 has no cascode"),
    (dict(middles=(4,)), "middles: branch 4 does not exist"),
    (dict(cascode=None, cascoded=(1,)), "cascoded: names branches, but the mirror has no cascode"),
    (dict(cascode=None, cascoded=None, middles=(1,)), "middles: names branches, but the mirror has no cascode"),
    (dict(current=0), "current: 0 is not a unit current"),
    (dict(current=-65.0), "current: -65.0 is not a unit current"),
    (dict(current="65"), "current: '65' is not a unit current"),
])
def test_bad_cascode_parameter_names_itself_and_draws_nothing(layout, changes, words):
    arguments = dict(CASCODE_CASES["cascode_legs"], **changes)
    with pytest.raises(ValueError) as error:
        oshmirror.mirror(layout, **arguments)
    assert str(error.value).startswith(words.split(":")[0] + ": ") and words in str(error.value)
    assert layout.cells() == 0


def test_cascode_just_inside_its_rules(layout):
    cell = oshmirror.mirror(layout, **dict(CASCODE_CASES["cascode_legs"], cascode=(5.0, 0.5), cascoded=(3,),
                                           middles=(3,)))
    assert list(cell.ports) == ["IN", "OUT1", "OUT2", "OUT3", "CAS", "MID3", "S", "B"]
    lengths = Counter(re.search(r"l=(\S+)", line)[1] for line in cell.subcircuit.splitlines() if line.startswith("XM") and " CAS " in line)
    assert lengths == {"0.5": 4}


def test_input_under_a_cascode_has_its_gate_on_the_cascode_drain(layout):
    cell = oshmirror.mirror(layout, name="unit", **dict(PFET_UNIT, ratio=(2, 2)))
    lines = [line.split() for line in cell.subcircuit.splitlines() if line.startswith("XM")]
    assert {tuple(fields[1:4]) for fields in lines} == {("MID0", "IN", "S"), ("IN", "CAS", "MID0"),
                                                        ("MID1", "IN", "S"), ("OUT1", "CAS", "MID1")}


def test_command_line_draws_a_cascoded_mirror(tmp_path):
    result = run("mirror", "--kind", "nfet", "--w", "5", "--l", "2", "--ratio", "1:10:10:2", "--cascode", "5", "2",
                 "--cascoded", "1,2,3", "--middles", "1", "--current", "65", "--name", "cli_cascode",
                 "--out", str(tmp_path), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    written = (tmp_path / "spice" / "cli_cascode.spice").read_text()
    assert statements(written) == statements((CASES / "cascode_legs.spice").read_text().replace("cascode_legs", "cli_cascode"))
    lines, passed = check_file(tmp_path / "gds" / "cli_cascode.gds")
    assert passed, lines


@pytest.mark.parametrize("arguments, words", [
    (["--cascode", "5", "2", "--cascoded", "1,x"], "--cascoded"),
    (["--cascode", "5", "2", "--cascoded", "1,2", "--middles", "3"], "middles: branch 3 has no cascode"),
    (["--cascode", "5"], "--cascode"),
    (["--cascoded", "1"], "cascoded: names branches, but the mirror has no cascode"),
    (["--current", "0"], "current: 0.0 is not a unit current"),
])
def test_command_line_refuses_bad_cascode_options(tmp_path, arguments, words):
    result = run("mirror", "--w", "5", "--l", "2", "--ratio", "1:10:10:2", *arguments, "--out", str(tmp_path), cwd=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and words in result.stderr
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("name", list(CASCODE_CASES) + ["sample_cascode_mirror"])
@pytest.mark.parametrize("orientation", range(8))
def test_cascoded_mirrors_pass_the_structural_check_in_every_orientation(tmp_path, name, orientation):
    layout = db.Layout()
    arguments = CASCODE_CASES.get(name, dict(PFET_UNIT, ratio=(2, 10, 10), current=65))
    cell = oshmirror.mirror(layout, name=name, **arguments)
    top = layout.create_cell("turned")
    top.insert(db.CellInstArray(cell.cell.cell_index(), db.Trans(orientation)))
    path = tmp_path / "turned.gds"
    layout.write(str(path))
    lines, passed = check_file(path)
    assert passed, lines


@pytest.mark.parametrize("child, words", [
    ("unit_row0", "mirror dummy rows: lowest row"),
    ("unit_row3", "mirror dummy rows: highest row"),
    ("unit_ring", "guard ring: row at"),
])
def test_cascoded_mirror_without_a_dummy_row_or_its_ring_fails(layout, tmp_path, child, words):
    cell = oshmirror.mirror(layout, name="unit", **dict(PFET_UNIT, ratio=(2, 10, 10), current=65))
    lines, passed = check_file(without_child(cell, child).write(tmp_path)["gds"])
    assert not passed and any(words in line for line in lines), lines
