import os

import pytest

from sizing.analysis import choose_length, gain_agrees, within_factor
from sizing.bench import CORNERS, cell_netlists, design_point, execute_all, instance_size
from sizing.study import (PROOF_CORNERS, analyse_bandwidth, analyse_gain, analyse_loop, analyse_step, device_rows,
                          device_run, hd3_proof, loop_run, multiplier_run, proof_points, step_run)

POINT = design_point()
# the chosen length at every corner and the provisional one at three, the raw K at those three for both
CASES = [("chosen", corner) for corner in CORNERS] + [("provisional", corner) for corner in PROOF_CORNERS]
RAW_CASES = [(variant, corner) for variant in ("chosen", "provisional") for corner in PROOF_CORNERS]
# tt 0 C holds the least phase margin of the eleven corners in the sizing study
LOOP_CORNERS = ("tt_27C", "tt_0C")
BANDWIDTH_CONTROL = 0.32


def case_id(case):
    variant, corner = case
    length = instance_size(cell_netlists()["mult4q.spice"], "XQ1")["l"] if variant == "chosen" else POINT["provisional"]["length"]
    return f"L{length:g}-{corner}"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """every deck of this module, run once in parallel"""
    folder = tmp_path_factory.mktemp("sizing")
    netlists = {"chosen": cell_netlists(), "provisional": cell_netlists(POINT["provisional"]["length"])}
    decks = [multiplier_run(f"gain_{variant}_{corner}", corner, netlists[variant], POINT,
                            points=proof_points(POINT) if (variant, corner) == ("chosen", "tt_27C") else ())
             for variant, corner in CASES]
    decks.append(device_run("nfet", "tt_27C", POINT))
    decks += [loop_run(f"loop_{corner}", corner, netlists["chosen"], POINT) for corner in LOOP_CORNERS]
    decks.append(step_run("step", "tt_27C", netlists["chosen"], POINT))
    uncompensated = dict(netlists["chosen"], **{"fvf.spice": without_compensation(netlists["chosen"]["fvf.spice"])})
    decks.append(loop_run("loop_uncompensated", "tt_27C", uncompensated, POINT))
    decks.append(step_run("step_uncompensated", "tt_27C", uncompensated, POINT))
    decks.append(multiplier_run("bandwidth", "tt_27C", netlists["chosen"], POINT, probe=False, bandwidth=BANDWIDTH_CONTROL))
    return execute_all(decks, folder, os.cpu_count() or 1)


def without_compensation(netlist):
    """the fvf without its compensation capacitor M6"""
    lines = [line for line in netlist.splitlines() if not line.upper().startswith("XM6 ")]
    assert len(lines) == len(netlist.splitlines()) - 1
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def gains(runs):
    return {case: analyse_gain(runs[f"gain_{case[0]}_{case[1]}"], POINT) for case in CASES}


@pytest.mark.parametrize("case", CASES, ids=case_id)
def test_gain_keff(gains, case):
    gain = gains[case]
    assert gain_agrees(gain.simulated, gain.keff_prediction), \
        f"K_eff prediction {gain.keff_prediction:.1f} against {gain.simulated:.1f} uA/V^2"


@pytest.mark.parametrize("case", RAW_CASES, ids=case_id)
def test_gain_raw(gains, case):
    gain = gains[case]
    assert gain_agrees(gain.simulated, gain.raw_prediction), \
        f"raw K prediction {gain.raw_prediction:.1f} against {gain.simulated:.1f} uA/V^2"


def proof(runs, gains, name):
    entry = next(entry for entry in proof_points(POINT) if entry["name"] == name)
    return hd3_proof(runs["gain_chosen_tt_27C"], name, entry["control"], gains[("chosen", "tt_27C")], POINT)


def test_hd3_proof(runs, gains):
    result, predicted, strong = proof(runs, gains, "proof")
    assert strong, f"weakest quad device at {result['least_overdrive']:.3f} V, so the point is not in strong inversion"
    assert within_factor(result["hd3"], predicted), f"FFT {result['hd3']:.3e} against equation (7) {predicted:.3e}"


@pytest.mark.parametrize("name", [entry["name"] for entry in proof_points(POINT)[1:]])
def test_hd3_strong_inversion(runs, gains, name):
    result, predicted, strong = proof(runs, gains, name)
    assert strong, f"weakest quad device at {result['least_overdrive']:.3f} V, so the point is not in strong inversion"
    assert within_factor(result["hd3"], predicted), f"FFT {result['hd3']:.3e} against equation (7) {predicted:.3e}"


def test_drawn_length_meets_the_slope_criterion(runs, gains):
    gain = gains[("chosen", "tt_27C")]
    rows = device_rows(runs["nfet_tt_27C"], "nfet", POINT, gain.source, gain.overdrive, gain.window)
    variations = {row["length"]: row["slope_variation"] for row in rows}
    assert choose_length(variations, max(variations)) == instance_size(cell_netlists()["mult4q.spice"], "XQ1")["l"]


@pytest.mark.parametrize("corner", LOOP_CORNERS)
def test_fvf_loop_is_stable(runs, corner):
    for load, result in analyse_loop(runs[f"loop_{corner}"], POINT).items():
        assert result["margin"] >= POINT["least_phase_margin"], f"{load}: {result['margin']:.1f} degrees"


def test_step_settles(runs):
    assert analyse_step(runs["step"])["settled"]


def test_loop_and_step_see_the_uncompensated_fvf(runs):
    """without M6 the fvf oscillates (the design review, F1), and both checks must say so"""
    margins = analyse_loop(runs["loop_uncompensated"], POINT)
    assert min(result["margin"] for result in margins.values()) < 0
    assert not analyse_step(runs["step_uncompensated"])["settled"]


def test_small_signal_gain_matches_the_dc_sweep(runs, gains):
    """I_out / V_AC at low frequency against the mixed derivative times V_DC"""
    low = analyse_bandwidth(runs["bandwidth"])["low_ua_per_v"]
    assert low == pytest.approx(gains[("chosen", "tt_27C")].simulated * BANDWIDTH_CONTROL, rel=0.03)
