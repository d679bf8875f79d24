import io
import math
import re
import shutil
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from sizing import cmfb
from sizing.analysis import StudyError, phase_margin, read_figures
from sizing.bench import DESIGNS
from sizing.budgets import junction_capacitance, junctions, read_netlist
from sizing.cmfb import (LOAD_TOLERANCE, PEAK_LOAD_MA, POINTS, analyse, cmfb_run, extracted_capacitance, judge,
                         loop_figures, main, missed_loads, open_bench, open_cmfb, open_top, peak_load, report,
                         with_capacitance)
from sizing.bench import Run, bench_circuit, corners, design_point, execute

CASES = Path(__file__).parent / "cases" / "cmfb"
LIMIT = design_point()["least_phase_margin"]
FREQUENCY = np.logspace(3, 10, 281)
# the hand product of the stage gains against the simulated loop gain; a factor of 2 in any one stage is 50 % off
HAND_TOLERANCE = 0.25


def run_main(argv):
    out = io.StringIO()
    with redirect_stdout(out):
        status = main(argv)
    return status, out.getvalue()


def result(margin):
    return {"gain": 1000.0, "crossover": 9e6, "margin": margin}


def write_loop(folder, point, loop):
    """wrdata files of a double injection whose loop gain is the given one"""
    ratio = 0.3 + 0.2j
    ratios = {"voltage": loop * (1 + ratio) + ratio, "current": loop * (1 + 1 / ratio) + 1 / ratio}
    for name, values in ratios.items():
        rows = [f" frequency real({name}_ratio) imag({name}_ratio)"]
        rows += [f" {f:.8e} {value.real:.12e} {value.imag:.12e}" for f, value in zip(FREQUENCY, values)]
        (folder / f"{name}_{point}.txt").write_text("\n".join(rows) + "\n")


def two_pole(second):
    return 1000 / ((1 + 1j * FREQUENCY / 10e3) * (1 + 1j * FREQUENCY / second))


# judging

def test_limit_is_the_design_point_figure():
    assert LIMIT == 45


@pytest.mark.parametrize("margin, fails", [(LIMIT - 0.05, True), (LIMIT + 0.05, False)])
def test_margin_just_below_the_limit_fails_and_just_above_passes(tmp_path, margin, fails):
    second = brentq(lambda pole: phase_margin(FREQUENCY, two_pole(pole))[1] - margin, 1e6, 1e8, xtol=1e-3)
    write_loop(tmp_path, "idle", two_pole(second))
    figures = loop_figures(tmp_path, "idle")
    assert figures["margin"] == pytest.approx(margin, abs=1e-4)
    failures = judge({"tt_27C": {"idle": figures}}, LIMIT)
    assert [failure[:2] for failure in failures] == ([("tt_27C", "idle")] if fails else [])


def test_margin_at_the_limit_passes_and_a_hair_below_or_nan_fails():
    assert judge({"ss_0C": {"idle": result(LIMIT), "peak": result(LIMIT + 30)}}, LIMIT) == []
    failures = judge({"ss_0C": {"idle": result(LIMIT - 0.01), "peak": result(math.nan)}}, LIMIT)
    assert [failure[:2] for failure in failures] == [("ss_0C", "idle"), ("ss_0C", "peak")]
    assert failures[0][2] == "phase margin 44.99 degrees, below 45"


@pytest.mark.parametrize("order", [1, -1])
def test_report_picks_the_least_margin_in_either_order(order):
    tables = {"ff_0C": {"idle": result(70.2), "peak": result(61.5)},
              "ss_70C": {"idle": result(58.4), "peak": result(66.0)}}
    text = report(dict(list(tables.items())[::order]))
    assert text.splitlines()[-1] == "least phase margin: 58.4 degrees at ss_70C, idle"
    tables = {"tt_27C": {"idle": result(50.0), "peak": result(49.0)}}
    points = dict(list(tables["tt_27C"].items())[::order])
    assert report({"tt_27C": points}).splitlines()[-1] == "least phase margin: 49.0 degrees at tt_27C, peak"


def test_report_rows():
    text = report({"tt_27C": {"idle": {"gain": 1000.0, "crossover": 9.3e6, "margin": 75.94}, "peak": "no data"}})
    lines = text.splitlines()
    assert lines[1].split() == ["tt_27C", "idle", "60.0", "9.30", "75.9"]
    assert lines[2].split() == ["tt_27C", "peak", "no", "figure"]


@pytest.mark.parametrize("factor, missed", [(0.9899, True), (0.9901, False), (1.0099, False), (1.0101, True)])
def test_a_peak_just_off_its_load_current_fails(factor, missed):
    assert LOAD_TOLERANCE == 0.01
    value = PEAK_LOAD_MA * factor
    assert missed_loads({"tt_27C": value}) == ([("tt_27C", value)] if missed else [])


# recorded runs

def recorded(folder, **replaced):
    """a copy of the recorded tt_27C run, every 4th frequency of it, with some files replaced or left out"""
    shutil.copytree(CASES / "good", folder, dirs_exist_ok=True)
    for name, source in replaced.items():
        (folder / f"{name}.txt").unlink()
        if source:
            shutil.copy(CASES / source, folder / f"{name}.txt")
    return folder


def test_figures_of_the_recorded_run():
    results = analyse(CASES / "good")
    assert list(results) == list(POINTS)
    assert results["idle"]["gain"] == pytest.approx(1178.1, rel=1e-4)
    assert results["idle"]["crossover"] == pytest.approx(9.30e6, rel=1e-3)
    assert results["idle"]["margin"] == pytest.approx(75.88, abs=0.01)
    assert results["peak"]["gain"] == pytest.approx(722.16, rel=1e-4)
    assert peak_load(CASES / "good") == 0.501607
    assert judge({"tt_27C": results}, LIMIT) == []


@pytest.mark.parametrize("replaced, message", [
    ({"current_idle": "garbled_current_idle.txt"}, "not a number"),
    ({"current_idle": None}, "no ngspice output"),
    ({"voltage_idle": None}, "no ngspice output"),
    ({"voltage_idle": "uncrossed_voltage_idle.txt", "current_idle": "uncrossed_current_idle.txt"}, "never falls below 1"),
    ({"voltage_idle": "uncrossed_voltage_idle.txt"}, "different frequencies")])
def test_a_broken_or_missing_wrdata_file_fails(tmp_path, replaced, message):
    results = analyse(recorded(tmp_path, **replaced))
    assert isinstance(results["idle"], str) and message in results["idle"]
    assert results["peak"]["margin"] > LIMIT
    failures = judge({"tt_27C": results}, LIMIT)
    assert len(failures) == 1 and failures[0][:2] == ("tt_27C", "idle")
    assert "no figure" in report({"tt_27C": results})


@pytest.mark.parametrize("case, message", [("garbled.log", "load_ma_peak is not a number"),
                                           ("no_load.log", "no load current at the peak"),
                                           ("missing.log", "no ngspice log")])
def test_a_broken_or_missing_log_fails(tmp_path, case, message):
    if (CASES / case).is_file():
        shutil.copy(CASES / case, tmp_path / "ngspice.log")
    with pytest.raises(StudyError, match=message):
        peak_load(tmp_path)


# transforms

def test_open_cmfb_rewires_only_the_pair_gates():
    netlist = (DESIGNS / "cmfb.spice").read_text()
    before, after = netlist.splitlines(), open_cmfb(netlist).splitlines()
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert changed[0] == (before[0], before[0].replace(".subckt cmfb ", ".subckt cmfb_open ") + " VOC VOCG")
    assert changed[-1] == (".ends cmfb", ".ends cmfb_open")
    pair = changed[1:-1]
    assert len(pair) == 4
    assert all(old.startswith("XPA") and new == old.replace(" VOC ", " VOCG ") for old, new in pair)


def test_open_top_instantiates_cmfb_open():
    netlist = (DESIGNS / "transconductor.spice").read_text()
    before, after = netlist.splitlines(), open_top(netlist).splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert [new for _, new in changed] == [
        ".subckt transconductor_open VACP VACN VDCP VDCN OUTP OUTN SNSP SNSN VREF IBIAS VDD VSS VOC VOCG",
        "XCMFB OUTP OUTN VREF CORP CORN PBIAS VDD VSS VOC VOCG cmfb_open", ".ends transconductor_open"]


def test_open_bench_points_xdut_at_the_opened_top():
    circuit = open_bench(bench_circuit(DESIGNS / "benches" / "ac.sp"))
    assert "xdut vacp vacn vdcp vdcn outp outn snsp snsn vref ibias vdd 0 voc vocg transconductor_open" in circuit
    assert circuit.count("transconductor") == 1 and ".control" not in circuit


@pytest.mark.parametrize("transform, case, message", [
    (open_cmfb, "cmfb_no_pair.spice", "no pair unit XPA on VOC"),
    (open_cmfb, "cmfb_no_voc.spice", "has its gate off VOC"),
    (open_cmfb, "cmfb_undriven_voc.spice", "no device on VOC but the pair's gates"),
    (open_cmfb, "cmfb_vocg_taken.spice", "already has a net VOCG"),
    (open_cmfb, "top.spice", "no subcircuit cmfb"),
    (open_top, "top_no_cmfb.spice", "holds 0 cmfb instances"),
    (open_top, "top_two_cmfb.spice", "holds 2 cmfb instances"),
    (open_top, "cmfb.spice", "no subcircuit transconductor"),
    (open_bench, "bench_no_xdut.sp", "0 xdut lines")])
def test_a_transform_on_a_netlist_without_its_pattern_fails(transform, case, message):
    with pytest.raises(StudyError, match=message):
        transform((CASES / case).read_text())


def test_transforms_of_the_small_cases():
    assert open_cmfb((CASES / "cmfb.spice").read_text()).count(" VOCG ") == 2
    assert "XCMFB OUTP OUTN VREF CORP CORN PBIAS VDD VSS VOC VOCG cmfb_open" in open_top((CASES / "top.spice").read_text())


def test_deck_runs_the_committed_netlists():
    run = cmfb_run(corners()[0])
    for cell in ("fvf", "mult4q", "iamp", "rsense"):
        assert run.files[f"{cell}.spice"] == (DESIGNS / f"{cell}.spice").read_text()
        assert f".include {cell}.spice\n" in run.deck
    assert run.files["cmfb_open.spice"] == open_cmfb((DESIGNS / "cmfb.spice").read_text())
    assert run.files["transconductor_open.spice"] == open_top((DESIGNS / "transconductor.spice").read_text())
    assert ".include cmfb.spice" not in run.deck and ".include transconductor.spice" not in run.deck
    assert run.deck.count("ac dec 40 1k 10g") == 2 * len(POINTS)


# corners

def test_unknown_corner_fails(tmp_path, capsys):
    assert main(["--corner", "tt_72C", "--out", str(tmp_path)]) == 1
    assert "no corner named tt_72C" in capsys.readouterr().err


def test_unknown_corner_beside_a_known_one_fails(tmp_path):
    assert main(["--corner", "tt_27C", "tt_72C", "--out", str(tmp_path)]) == 1
    assert not list(tmp_path.iterdir())


# the real check

@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    """main at tt_27C: (exit status, printed text, run folder)"""
    out = tmp_path_factory.mktemp("cmfb")
    status, text = run_main(["--corner", "tt_27C", "--out", str(out)])
    return status, text, out / "tt_27C"


def test_check_at_tt_27C_passes_and_prints_the_table(tt_run):
    status, text, folder = tt_run
    assert status == 0
    lines = text.splitlines()
    rows = [line.split() for line in lines[1:3]]
    assert [row[:2] for row in rows] == [["tt_27C", "idle"], ["tt_27C", "peak"]]
    for row, point in zip(rows, POINTS):
        figures = loop_figures(folder, point)
        assert float(row[2]) == pytest.approx(20 * math.log10(figures["gain"]), abs=0.05)
        assert float(row[3]) == pytest.approx(figures["crossover"] / 1e6, abs=0.005)
        assert float(row[4]) == pytest.approx(figures["margin"], abs=0.05)
        assert figures["margin"] >= LIMIT
    assert lines[3].startswith("least phase margin: ")
    assert peak_load(folder) == pytest.approx(PEAK_LOAD_MA, rel=LOAD_TOLERANCE)


def test_opened_loop_keeps_the_operating_points(tt_run, tmp_path):
    """The same deck on the committed transconductor, with the loop closed and no injection, prints the same common
    mode, control setting and load current."""
    folder = tt_run[2]
    deck = (folder / "deck.sp").read_text()
    xdut = "xdut vacp vacn vdcp vdcn outp outn snsp snsn vref ibias vdd 0 voc vocg transconductor_open"
    assert deck.count(xdut) == 1
    deck = deck.replace(xdut, "xdut vacp vacn vdcp vdcn outp outn snsp snsn vref ibias vdd 0 transconductor")
    deck = deck.replace(".include cmfb_open.spice", ".include cmfb.spice")
    deck = deck.replace(".include transconductor_open.spice", ".include transconductor.spice")
    injection = re.compile(r"vinject|iinject|_ratio|forward|ac dec 40 1k 10g")
    deck = "\n".join(line for line in deck.splitlines() if not injection.search(line)) + "\n"
    files = {name: (DESIGNS / name).read_text() for name in ("cmfb.spice", "transconductor.spice")}
    files |= {name: (folder / name).read_text() for name in cmfb.CELLS + (".spiceinit",)}
    closed = read_figures(execute(Run("closed", deck, files), tmp_path) / "ngspice.log")
    opened = read_figures(folder / "ngspice.log")
    assert sorted(closed) == sorted(opened) == ["control_v", "load_ma_peak", "vcm_mv_idle", "vcm_mv_peak"]
    for name, value in opened.items():
        assert closed[name] == pytest.approx(value, rel=1e-5, abs=1e-4), name


# the loop gain against its stages

PROBES = ("gm", "gmbs", "gds", "cgg")
# the first unit of the follower on OUTP, its sink, the pair's two sides, the diode DB, a correction sink, and the
# two Miller capacitors
STAGES = ("xfp1", "xsp1", "xpa1", "xpb1", "xlb", "xkp1", "xmp", "xmn")


def units(netlist, prefix):
    return sum(1 for line in netlist.splitlines() if re.match(rf"{prefix}\d+\s", line, re.I))


def probe(netlist, device):
    line = next(line for line in netlist.splitlines() if line.split()[:1] and line.split()[0].lower() == device)
    kind = re.search(r"sky130_fd_pr__([np]fet)_g5v0d10v5", line)[1]
    return f"@m.xdut.xcmfb.{device}.msky130_fd_pr__{kind}_g5v0d10v5"


@pytest.fixture(scope="module")
def stages(tt_run, tmp_path_factory):
    """Device values at tt_27C idle, and the common-mode output impedance at 1 kHz with the loop open: VOCG is
    held at the closed loop's VOC, and 1 A of common-mode current goes into each output."""
    folder = tt_run[2]
    netlist = (DESIGNS / "cmfb.spice").read_text()
    deck = (folder / "deck.sp").read_text()
    injection = "vinject vocg voc dc 0 ac 0\niinject 0 voc dc 0 ac 0\n"
    assert deck.count(injection) == 1
    # the loop closes through rclose for the first operating point; then rhold holds VOCG at its VOC
    hold = ["rclose vocg voc 1m", "rhold vocg hold 1T", "vhold hold 0 0", "icmp 0 outp dc 0 ac 0",
            "icmn 0 outn dc 0 ac 0"]
    circuit = deck.replace(injection, "\n".join(hold) + "\n").split("\n.control", 1)[0]
    control = [".control", "set num_threads=1", "alter vac ac=0", "op", "let held = v(voc)",
               "let closed_outp = v(outp)", "alter vhold dc = held", "alter rclose 1T", "alter rhold 1m", "op",
               "let drift_uv = 1e6 * (v(outp) - op1.closed_outp)", 'echo "drift_uv = $&drift_uv"']
    control += [f"print {' '.join(f'{probe(netlist, device)}[{name}]' for name in PROBES)}" for device in STAGES]
    control += ["alter icmp ac=1", "alter icmn ac=1", "ac lin 1 1k 1k",
                "let zcm_ohm = abs(v(outp))", "let follower_ac = abs(v(voc) / v(outp))",
                'echo "zcm_ohm = $&zcm_ohm"', 'echo "follower_ac = $&follower_ac"', ".endc", ".end", ""]
    files = {path.name: path.read_text() for path in folder.iterdir() if path.suffix == ".spice" or path.name == ".spiceinit"}
    log = (execute(Run("stages", circuit + "\n".join(control), files), tmp_path_factory.mktemp("stages"))
           / "ngspice.log").read_text()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    values = {}
    for device in STAGES:
        for name in PROBES:
            found = re.search(rf"^{re.escape(probe(netlist, device))}\[{name}\] = (\S+)$", log, re.M)
            assert found, f"no {name} of {device}"
            values[device, name] = float(found[1])
    return figures, values, netlist


def test_dc_loop_gain_against_the_stage_gains(tt_run, stages):
    """T = follower gain * pair current per volt * diode-to-sink current ratio * common-mode output impedance"""
    figures, values, netlist = stages
    # opening the loop leaves the operating point where it was
    assert abs(figures["drift_uv"]) < 100

    follower = values["xfp1", "gm"] / (values["xfp1", "gm"] + values["xfp1", "gmbs"] + values["xfp1", "gds"]
                                       + values["xsp1", "gds"])
    side_a = units(netlist, "XPA") * values["xpa1", "gm"]
    side_b = units(netlist, "XPB") * values["xpb1", "gm"]
    pair = side_a * side_b / (side_a + side_b)
    diode = values["xlb", "gm"] + values["xlb", "gds"] + units(netlist, "XPB") * values["xpb1", "gds"]
    sinks = units(netlist, "XKP") * values["xkp1", "gm"]
    assert units(netlist, "XPA") == units(netlist, "XPB") == 4 and units(netlist, "XKP") == 8
    hand = follower * pair * (sinks / diode) * figures["zcm_ohm"]
    simulated = loop_figures(tt_run[2], "idle")["gain"]
    print(f"\nfollower {follower:.4f} (ac {figures['follower_ac']:.4f}), pair {pair * 1e6:.2f} uS (sides "
          f"{side_a * 1e6:.2f} and {side_b * 1e6:.2f} uS), diode DB {diode * 1e6:.2f} uS, sinks {sinks * 1e6:.1f} uS "
          f"(ratio {sinks / diode:.3f}), common-mode output impedance {figures['zcm_ohm'] / 1e6:.4f} Mohm; "
          f"hand {hand:.1f}, simulated {simulated:.1f} at 1 kHz ({hand / simulated - 1:+.2%})")
    assert follower == pytest.approx(figures["follower_ac"], rel=0.01)
    assert hand == pytest.approx(simulated, rel=HAND_TOLERANCE)
    for factor in (0.5, 2):
        assert hand * factor != pytest.approx(simulated, rel=HAND_TOLERANCE)


def test_crossover_against_the_miller_integrator(tt_run, stages):
    """f_c = follower gain * pair current per volt / (2 pi C_miller), with both Miller capacitors on DB"""
    _, values, netlist = stages
    follower = values["xfp1", "gm"] / (values["xfp1", "gm"] + values["xfp1", "gmbs"] + values["xfp1", "gds"]
                                       + values["xsp1", "gds"])
    side_a = units(netlist, "XPA") * values["xpa1", "gm"]
    side_b = units(netlist, "XPB") * values["xpb1", "gm"]
    front = follower * side_a * side_b / (side_a + side_b)
    miller = values["xmp", "cgg"] + values["xmn", "cgg"]
    hand = front / (2 * math.pi * miller)
    simulated = loop_figures(tt_run[2], "idle")["crossover"]
    print(f"\ngm_front {front * 1e6:.2f} uS, C_miller {miller * 1e12:.3f} pF (the two cgg); hand {hand / 1e6:.2f} MHz, "
          f"simulated {simulated / 1e6:.2f} MHz ({hand / simulated - 1:+.2%})")
    # The integrator leaves out the capacitance on the outputs and on DB, which takes part of the pair's current
    # near the crossover, and the overlap capacitances of XMP and XMN, for which BSIM4 has no probe.
    assert hand == pytest.approx(simulated, rel=HAND_TOLERANCE)
    for factor in (0.5, 2):
        assert hand * factor != pytest.approx(simulated, rel=HAND_TOLERANCE)


EXTRACTED = {"iamp": CASES / "extracted_iamp.spice", "cmfb": CASES / "extracted_cmfb.spice"}


def test_extracted_capacitance_against_the_hand_sums():
    found = extracted_capacitance(EXTRACTED)
    # capacitors from a piece of the net to another net, in fF; OUTP__t1 to OUTP holds no charge between nets
    assert found["OUTP"] == pytest.approx(10 + 5 + 0.5 + 20)
    assert found["OUTN"] == pytest.approx(7 + 0.5 + 30)
    assert found["VOC"] == pytest.approx(2 + 1.5)
    assert found["FR"] == pytest.approx(1.5 + 6)
    # the pair unit's drain on DB counts its junction, the Miller capacitor with its body on DB none
    netlist = read_netlist(EXTRACTED["cmfb"], "cmfb")
    table = junctions(netlist.devices)[0]
    unit = next(device for device in netlist.devices if device.name == "X2")
    assert found["DB"] == pytest.approx(4 + 1e15 * junction_capacitance(unit, "d", table))


def test_a_miller_capacitor_with_its_body_off_db_counts_both_junctions(tmp_path):
    moved = tmp_path / "cmfb.spice"
    moved.write_text(EXTRACTED["cmfb"].read_text().replace("X3 DB OUTN DB__t2 DB ", "X3 DB OUTN DB__t2 VSS "))
    before = extracted_capacitance(EXTRACTED)["DB"]
    after = extracted_capacitance(EXTRACTED | {"cmfb": moved})["DB"]
    netlist = read_netlist(moved, "cmfb")
    table = junctions(netlist.devices)[0]
    miller = next(device for device in netlist.devices if device.name == "X3")
    both = sum(junction_capacitance(miller, side, table) for side in ("d", "s"))
    assert after - before == pytest.approx(1e15 * both) and both > 0


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("FR__t1", "FQ__t1").replace("VOC FR 1.5f", "VOC VSS 1.5f").replace("Rw3 FR FQ__t1", "Rw3 FQ FQ__t1"),
     "no net FR"),
    (lambda text: text.replace("Cw3 OUTN VSS 7f", "Cw3 OUTN VSS seven"), "cannot read Cw3"),
    (lambda text: text.replace(".ends\n", ""), "has no .ends"),
])
def test_a_broken_extracted_netlist_fails(tmp_path, change, message):
    broken = tmp_path / "cmfb.spice"
    broken.write_text(change(EXTRACTED["cmfb"].read_text()))
    with pytest.raises(StudyError, match=message):
        extracted_capacitance(EXTRACTED | {"cmfb": broken})


def test_extracted_capacitance_needs_both_netlists():
    with pytest.raises(StudyError, match="no extracted netlist of iamp for OUTP"):
        extracted_capacitance({"cmfb": EXTRACTED["cmfb"]})


def test_capacitors_join_the_opened_cmfb():
    opened = open_cmfb((DESIGNS / "cmfb.spice").read_text())
    added = with_capacitance(opened, {"OUTP": 35.5, "DB": 0.25})
    lines = added.splitlines()
    end = lines.index(".ends cmfb_open")
    assert lines[end - 2:end] == ["CEXTRACTED_OUTP OUTP VSS 35.5000f", "CEXTRACTED_DB DB VSS 0.2500f"]
    assert added.replace("CEXTRACTED_OUTP OUTP VSS 35.5000f\nCEXTRACTED_DB DB VSS 0.2500f\n", "") == opened


@pytest.mark.parametrize("capacitance, message", [
    ({"NOWHERE": 1.0}, "no net NOWHERE"),
    ({"DB": 0.0}, "capacitance of DB is 0.0 fF"),
    ({"DB": float("nan")}, "capacitance of DB is nan fF"),
])
def test_capacitance_on_a_missing_net_or_not_positive_fails(capacitance, message):
    with pytest.raises(StudyError, match=message):
        with_capacitance(open_cmfb((DESIGNS / "cmfb.spice").read_text()), capacitance)


def test_a_missing_extracted_netlist_fails_on_the_command_line(tmp_path, capsys):
    status = main(["--out", str(tmp_path), "--corner", "tt_27C", "--extracted", str(tmp_path / "none.spice"),
                   str(EXTRACTED["cmfb"])])
    assert status == 1 and "cannot read" in capsys.readouterr().err
