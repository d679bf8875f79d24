import os
import re
import subprocess

import klayout.db as db
import pytest

import oshmirror

BENCH = os.path.join(os.path.dirname(__file__), "..", "designs", "primitives", "benches", "match.sp")


def run_bench(folder, ratio=(1, 10), swapped=False, cascode_ratio=(2, 10, 10)):
    """The match deck on schematic netlists from the library, at tt 27 C, with the kit's models from PDK_ROOT."""
    layout = db.Layout()
    mirror = oshmirror.mirror(layout, kind="nfet", w=5.0, l=2.0, ratio=ratio, name="sample_mirror")
    cascoded = oshmirror.mirror(layout, kind="pfet", w=10.0, l=1.0, ratio=cascode_ratio, cascode=(10.0, 1.0),
                                current=65, name="sample_cascode_mirror")
    pair = oshmirror.pair(layout, kind="pfet", w=4.0, l=1.0, fingers=4, name="sample_pair")
    resistors = oshmirror.resistor_array(layout, width=2.85, length=7.52, count=2, dummies=1, name="sample_resistors")
    deck = open(BENCH).read().replace("{vdd}", "5.0")
    if swapped:
        deck = deck.replace("xmirror in out 0 0 sample_mirror", "xmirror out in 0 0 sample_mirror")
    title, body = deck.split("\n", 1)
    models = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    text = "\n".join([title, f".lib {models} tt", mirror.subcircuit, cascoded.subcircuit, pair.subcircuit,
                      resistors.subcircuit, body])
    (folder / "match.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "match.sp"], cwd=folder, capture_output=True, text=True)
    errors = re.findall(r"^Error.*$", result.stdout + result.stderr, re.M)
    assert result.returncode == 0 and not errors, errors
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """the figures of the samples as drawn"""
    return run_bench(tmp_path_factory.mktemp("match"))


def test_samples_as_drawn_against_hand_calculation(drawn):
    assert drawn["mirror_ratio_pct"] == pytest.approx(0.0, abs=0.2)
    assert drawn["cascode_ratio_pct"] == pytest.approx(0.0, abs=0.2)


@pytest.mark.parametrize("ratio, swapped, expected", [
    ((2, 18), False, 100 * (9 / 10 - 1)),
    ((1, 10), True, 100 * (1 / 100 - 1)),
], ids=["drawn_1_9", "input_and_output_swapped"])
def test_mirror_ratio_figure_against_hand_calculation(tmp_path, ratio, swapped, expected):
    figures = run_bench(tmp_path, ratio, swapped)
    assert figures["mirror_ratio_pct"] == pytest.approx(expected, abs=0.2)


# OUT1 at the diode's voltage copies ratio[1] / ratio[0] of the input, so a unit drawn on the wrong copy shows
@pytest.mark.parametrize("cascode_ratio, expected", [
    ((2, 8, 12), 100 * (8 / 10 - 1)),
    ((2, 12, 8), 100 * (12 / 10 - 1)),
], ids=["units_moved_to_out2", "units_moved_to_out1"])
def test_cascode_ratio_figure_against_hand_calculation(tmp_path, cascode_ratio, expected):
    figures = run_bench(tmp_path, cascode_ratio=cascode_ratio)
    assert figures["cascode_ratio_pct"] == pytest.approx(expected, abs=0.2)


def test_cascode_holds_the_ratio_where_the_plain_units_do_not(drawn):
    figures = drawn
    print(f"\n1 V from the diode: cascoded {figures['cascode_ratio_1v_pct']:.3f} %, cascodes shorted "
          f"{figures['shorted_ratio_1v_pct']:.3f} %, plain nfet sample {figures['mirror_ratio_1v_pct']:.3f} %")
    assert abs(figures["cascode_ratio_1v_pct"]) < 0.5 < figures["shorted_ratio_1v_pct"]
    assert figures["shorted_ratio_pct"] == pytest.approx(0.0, abs=0.2)
