import pytest

from sizing import timing
from sizing.timing import TimingError

DECK = """bench
.option seed=1 klu rshunt=1e16
.include cells.spice
vdeck deck 0 1
.control
op
.endc
.end
"""
RESISTOR = "rone one 0 1\nvone one 0 1\n.control\nop\nlet one_v = v(one)\necho \"one_v = $&one_v\"\n.endc\n"


def test_each_solver_changes_only_the_options_line():
    assert timing.variant(DECK, solver="default") == DECK.replace(".option seed=1 klu rshunt=1e16", ".option seed=1")
    assert timing.variant(DECK, solver="klu") == DECK.replace(".option seed=1 klu rshunt=1e16", ".option seed=1 klu")
    assert timing.variant(DECK) == DECK


def test_a_body_takes_the_place_of_the_deck_s_own():
    deck = timing.variant(DECK, RESISTOR)
    assert "rone one 0 1" in deck and "vdeck" not in deck and deck.endswith(".endc\n.end\n")
    with pytest.raises(TimingError, match="no body"):
        timing.variant(DECK.replace(".include cells.spice\n", ""), RESISTOR)


def test_extracted_subcircuits_replace_the_schematic_s():
    cells = ".subckt iamp A B\nr1 A B 1\n.ends\n.subckt other A\n.ends\n"
    extracted = ".subckt iamp A B\nr1 A n 0.5\nr2 n B 0.5\n.ends\n"
    swapped = timing.with_extracted(cells, extracted, ("iamp",))
    assert "r2 n B 0.5" in swapped and "r1 A B 1" not in swapped and ".subckt other A" in swapped
    with pytest.raises(TimingError, match="no subcircuit mult4q"):
        timing.with_extracted(cells, extracted, ("iamp", "mult4q"))


@pytest.mark.parametrize("solver, fails", [("klu, rshunt", False), ("klu", False), ("default", True)])
def test_a_run_must_name_the_solver_it_was_meant_to_use(tmp_path, solver, fails):
    start = tmp_path / ".spiceinit"
    start.write_text("set num_threads=1\n")
    source = tmp_path / "source"
    source.mkdir()
    (source / "cells.spice").write_text("* no cells\n")
    deck = timing.variant(DECK, RESISTOR)
    if fails:
        with pytest.raises(TimingError, match="does not say 'Using SPARSE'"):
            timing.run(tmp_path, "resistor", source, start, deck, solver, 0, ["one_v"])
    else:
        seconds, values = timing.run(tmp_path, "resistor", source, start, deck, solver, 0, ["one_v"])
        assert values == [1.0] and seconds > 0


def test_a_run_that_prints_no_figure_fails(tmp_path):
    start = tmp_path / ".spiceinit"
    start.write_text("set num_threads=1\n")
    source = tmp_path / "source"
    source.mkdir()
    (source / "cells.spice").write_text("* no cells\n")
    with pytest.raises(TimingError, match="prints no one_v"):
        timing.run(tmp_path, "resistor", source, start, timing.variant(DECK, RESISTOR.replace('echo "one_v', 'echo "two_v')), "klu, rshunt",
                   0, ["one_v"])
