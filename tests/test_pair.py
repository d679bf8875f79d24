import pytest

import oshmirror
from oshmirror.structure import check_file


@pytest.mark.parametrize("parameter, value, words", [
    ("kind", "xfet", "not one of"),
    ("w", 0.415, "difftap.2"),
    ("l", 0.495, "poly.13"),
    ("fingers", 3, "is odd"),
    ("fingers", 1, "below 2"),
    ("pattern", "AABB", "not one of"),
    ("dummies", -1, "below 0"),
])
def test_bad_parameter_names_itself_and_draws_nothing(layout, parameter, value, words):
    arguments = {"kind": "nfet", "w": 2.0, "l": 1.0, "fingers": 4, "dummies": 1, parameter: value}
    with pytest.raises(ValueError) as error:
        oshmirror.pair(layout, **arguments)
    assert str(error.value).startswith(f"{parameter}: ") and words in str(error.value)
    assert layout.cells() == 0


def owners(cell):
    return "".join(line.split()[1][-1] for line in cell.subcircuit.splitlines() if line.startswith("XM"))


def test_abba_is_centred_and_abab_alternates(layout):
    assert owners(oshmirror.pair(layout, fingers=8, pattern="ABBA", name="centred")) == "AABBBBAAAABBBBAA"
    assert owners(oshmirror.pair(layout, fingers=4, pattern="ABAB", name="alternate")) == "AABBAABB"


@pytest.mark.parametrize("fingers, order", [(2, "ABBA"), (6, "ABBAABBAABBA"), (10, "ABBAABBAABBAABBAABBA")])
def test_abba_splits_one_unit_over_the_ends(layout, fingers, order):
    cell = oshmirror.pair(layout, fingers=fingers, pattern="ABBA", name="split")
    assert owners(cell) == order
    for owner in "AB":
        assert sum(index for index, gate in enumerate(order) if gate == owner) / fingers == (len(order) - 1) / 2
    dummies = [line.split()[1:4] for line in cell.subcircuit.splitlines() if line.startswith("XDUMMY")]
    assert dummies == [["DA", "DA", "DA"]] * 2


def test_ports(layout):
    cell = oshmirror.pair(layout, kind="pfet", name="matched")
    assert list(cell.ports) == ["DA", "DB", "GA", "GB", "S", "B"]
    assert cell.subcircuit.splitlines()[0] == ".subckt matched DA DB GA GB S B"


@pytest.mark.parametrize("kind, fingers, pattern, dummies", [("nfet", 4, "ABBA", 1), ("pfet", 2, "ABAB", 2),
                                                             ("nfet", 2, "ABBA", 1), ("pfet", 6, "ABBA", 1),
                                                             ("pfet", 10, "ABBA", 2)])
def test_drawn_pairs_pass_the_structural_check(layout, tmp_path, kind, fingers, pattern, dummies):
    cell = oshmirror.pair(layout, kind=kind, w=1.0, l=0.5, fingers=fingers, pattern=pattern, dummies=dummies, name="pair")
    lines, passed = check_file(cell.write(tmp_path)["gds"])
    assert passed, lines


# 27.04 um is the widest finger of this pair whose middle stays within LU.3 of the ring
def test_fingers_just_out_of_latch_up_reach_are_refused(layout):
    oshmirror.pair(layout, kind="pfet", w=27.04, l=2.0, fingers=12, dummies=1)
    with pytest.raises(ValueError, match=r"^w: .*LU\.3"):
        oshmirror.pair(layout, kind="pfet", w=27.05, l=2.0, fingers=12, dummies=1, name="wider")
    # cells() still counts the slots of deleted cells
    assert not any(cell.name.startswith("wider") for cell in layout.each_cell())
