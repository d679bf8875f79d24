import io
import os
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np
import pytest

from sizing import headroom
from sizing.analysis import StudyError, read_figures
from sizing.bench import DESIGNS, instance_size
from sizing.headroom import (BINDING, LEAST, POINTS, Device, corners, devices, judge, least, main, margins,
                             model_header, report, shortfalls_by_device)
from sizing.study import Run, execute

CASES = Path(__file__).parent / "cases" / "headroom"
LOGGED = ["xxo1", "xpxo1"]
PEAKS = ("up_1p0", "down_1p0", "up_1p8", "down_1p8")
# V_DS where a lone device's current has fallen to this fraction of its current at the operating V_DS; the
# kit's BSIM4 V_DSAT sits near there: calibrated on xxo1 and xpxo1 at tt_27C idle, where the current at V_DSAT
# is 91 % and 89 % of the operating current (95 to 98 % would put the edge 0.07 to 0.22 V above V_DSAT)
EDGE_FRACTION = 0.90
# Near 90 % the edge moves by about 10 mV per 1 % of that fraction, so the 2 % between the two devices' fractions
# (their output conductance between V_DSAT and the operating point differs) is 0.02 V of margin; 0.05 V covers it with
# room and is under a fifth of either device's V_DSAT (0.30 and 0.26 V), so a margin of V_DS - 2 V_DSAT,
# V_DS + V_DSAT or V_DSAT - V_DS is 0.26 V or more away and fails.
EDGE_TOLERANCE = 0.05


def tables_of(corner_values):
    """{corner: {(point, device): margin}} with every point of devices d1 and d2 at 1 V but the given ones"""
    tables = {}
    for corner, values in corner_values.items():
        table = {(point, device): 1.0 for point, _, _ in POINTS for device in ("d1", "d2")}
        table.update(values)
        tables[corner] = table
    return tables


def run_main(argv):
    out = io.StringIO()
    with redirect_stdout(out):
        status = main(argv)
    return status, out.getvalue()


# judging

@pytest.mark.parametrize("point", BINDING)
def test_binding_margin_just_below_the_limit_fails_and_at_it_passes(point):
    failures, listed = judge(tables_of({"tt_27C": {(point, "d1"): 0.0999}}))
    assert failures == [("tt_27C", point, "d1", 0.0999)] and listed == []
    assert judge(tables_of({"tt_27C": {(point, "d1"): LEAST}})) == ([], [])


@pytest.mark.parametrize("point", ["up_1p8", "down_1p8"])
def test_shortfall_at_1p8_is_listed_never_a_failure(point):
    failures, listed = judge(tables_of({"ss_70C": {(point, "d1"): 0.0999}, "fs_70C": {(point, "d2"): -0.4}}))
    assert failures == []
    assert sorted(listed) == [("fs_70C", point, "d2", -0.4), ("ss_70C", point, "d1", 0.0999)]
    assert judge(tables_of({"ss_70C": {(point, "d1"): LEAST}})) == ([], [])


def test_least_picks_the_smaller_value_first_or_last():
    assert least({"a": 0.2, "b": 0.3}) == (0.2, "a")
    assert least({"b": 0.3, "a": 0.2}) == (0.2, "a")
    assert least({"x": 0.5, "y": -0.1, "z": 0.4}) == (-0.1, "y")
    with pytest.raises(StudyError):
        least({})


@pytest.mark.parametrize("order", [1, -1])
def test_report_least_lines_pick_the_right_corner_in_either_order(order):
    # every d1 cell is lower at one corner, ff_0C at some points and ss_70C at others; the overall least at
    # idle and 1 mA p-p is d2 at down_1p0 at ss_70C, at 1.8 mA p-p d1 at up_1p8 at ff_0C
    values = {"ff_0C": {("idle", "d1"): 0.2, ("up_1p0", "d1"): 0.6, ("down_1p0", "d1"): 0.5, ("up_1p8", "d1"): -0.2,
                        ("down_1p8", "d1"): 0.9, ("down_1p0", "d2"): 0.35, ("down_1p8", "d2"): 0.05},
              "ss_70C": {("idle", "d1"): 0.3, ("up_1p0", "d1"): 0.4, ("down_1p0", "d1"): 0.7, ("up_1p8", "d1"): 0.02,
                         ("down_1p8", "d1"): 0.8, ("down_1p0", "d2"): 0.15, ("down_1p8", "d2"): -0.1}}
    text = report(tables_of(dict(list(values.items())[::order])))
    rows = {line.split()[0]: line.split()[1:] for line in text.splitlines()[2:] if line.startswith("d")}
    assert rows["d1"] == ["0.200", "ff_0C", "0.400", "ss_70C", "0.500", "ff_0C", "-0.200", "ff_0C", "0.800", "ss_70C"]
    assert rows["d2"][4:6] == ["0.150", "ss_70C"] and rows["d2"][8:10] == ["-0.100", "ss_70C"]
    assert "least at idle and 1 mA p-p: 0.150 V, d2 at down_1p0, ss_70C" in text
    assert "least at 1.8 mA p-p: -0.200 V, d1 at up_1p8, ff_0C" in text


def test_shortfalls_are_grouped_by_device_and_point():
    listed = [("tt_27C", "up_1p8", "xnas1", 0.046), ("ss_70C", "up_1p8", "xnas1", 0.04),
              ("ss_70C", "down_1p8", "xnas1", 0.09), ("ss_70C", "up_1p8", "xpxd1", -0.01),
              ("fs_70C", "up_1p8", "xnas1", 0.05)]
    grouped = shortfalls_by_device(listed)
    assert grouped == {("xnas1", "up_1p8"): {"tt_27C": 0.046, "ss_70C": 0.04, "fs_70C": 0.05},
                       ("xnas1", "down_1p8"): {"ss_70C": 0.09}, ("xpxd1", "up_1p8"): {"ss_70C": -0.01}}
    assert least(grouped["xnas1", "up_1p8"]) == (0.04, "ss_70C")


# missing or garbled input

def test_margins_of_a_good_log():
    table = margins(CASES / "good.log", LOGGED)
    assert len(table) == len(POINTS) * len(LOGGED)
    assert table["idle", "xxo1"] == 0.849793 and table["down_1p8", "xpxo1"] == 0.981


def test_margins_without_a_log(tmp_path):
    with pytest.raises(StudyError, match="no ngspice log"):
        margins(tmp_path / "ngspice.log", LOGGED)


@pytest.mark.parametrize("case, message", [("missing_line.log", "no margin_down_1p0_xpxo1"),
                                           ("nan.log", "margin_up_1p0_xxo1 is not a number"),
                                           ("garbled.log", "margin_up_1p0_xpxo1 is not a number")])
def test_margins_of_a_broken_log(case, message):
    with pytest.raises(StudyError, match=message):
        margins(CASES / case, LOGGED)


def test_execute_raises_on_an_ngspice_error(tmp_path):
    deck = "unknown model\nv1 d 0 1\nm1 d d 0 0 no_such_model w=1u l=1u\n.control\nop\n.endc\n.end\n"
    with pytest.raises(StudyError, match="ngspice failed"):
        execute(Run("unknown_model", deck), tmp_path)


def test_corners_of_the_locked_file_and_of_a_file_without_one():
    found = corners()
    assert len(found) == 11 and found[0] == ("tt_27C", "tt", 27, "nom")
    assert {name: passives for name, _, _, passives in found if passives != "nom"} == {
        "ss_0C": "high", "ss_70C": "high", "ff_0C": "low", "ff_70C": "low"}
    with pytest.raises(StudyError, match="names no corner"):
        corners(CASES / "no_corner.toml")


def fake_kit(root, section):
    library = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text(f"* a kit library\n.lib ss\n{section}.endl ss\n")


def test_model_header_without_the_tt_section(tmp_path, monkeypatch):
    fake_kit(tmp_path, ".include continuous/parameters_fet_ss.spice\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(StudyError, match="no tt section"):
        model_header("ss", "high")


def test_model_header_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(StudyError, match="PDK_ROOT"):
        model_header("tt", "nom")


def test_model_header_of_ss_with_high_passives():
    header = model_header("ss", "high")
    included = [line.split()[1] for line in header.splitlines() if line.startswith(".include")]
    names = [Path(path).name for path in included]
    for wanted in ("parameters_fet_ss.spice", "parameters_res_high.spice", "parameters_cap_high.spice",
                   "res_high__cap_high.spice", "ss.spice"):
        assert wanted in names
    assert not [path for path in included if any(word in path for word in ("tt", "nom", "typical"))]
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in included)


def test_devices_are_the_first_unit_of_each_group_and_the_quad():
    found = devices((CASES / "repeated.spice").read_text())
    quad = [Device(f"quad_xq{n}", f"xmult.xq{n}.msky130_fd_pr__nfet_g5v0d10v5") for n in range(1, 5)]
    assert found == [Device("xa1", "xamp.xa1.msky130_fd_pr__nfet_g5v0d10v5"),
                     Device("xac1", "xamp.xac1.msky130_fd_pr__nfet_g5v0d10v5"),
                     Device("xb", "xamp.xb.msky130_fd_pr__nfet_g5v0d10v5"),
                     Device("xp", "xamp.xp.msky130_fd_pr__pfet_g5v0d10v5"),
                     Device("xpc1", "xamp.xpc1.msky130_fd_pr__pfet_g5v0d10v5")] + quad
    names = [device.name for device in devices((DESIGNS / "iamp.spice").read_text())]
    assert len(names) == len(set(names)) == 55 + 4
    assert {"xda1", "xdac1", "xxd", "xxo1", "xxoc1", "xpxo1", "xpb", "xpbn1", "xcasn"} <= set(names)
    assert not {"xda2", "xxo2", "xxo10", "xpxo2"} & set(names)


# the real check

@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    """main at tt_27C: (exit status, printed text, run folder)"""
    out = tmp_path_factory.mktemp("headroom")
    status, text = run_main(["--corner", "tt_27C", "--out", str(out)])
    return status, text, out / "tt_27C"


def test_check_at_tt_27C_passes_and_prints_the_table(tt_run):
    status, text, folder = tt_run
    assert status == 0
    lines = text.splitlines()
    assert lines[0].startswith("least V_DS - V_DSAT")
    rows = {line.split()[0]: line.split()[1:] for line in lines[2:]
            if not line.startswith(("least", "short", "load current"))}
    names = [device.name for device in devices((DESIGNS / "iamp.spice").read_text())]
    assert list(rows) == names and all(len(row) == 2 * len(POINTS) for row in rows.values())
    assert all(row[1::2] == ["tt_27C"] * len(POINTS) for row in rows.values())
    table = margins(folder / "ngspice.log", names)
    assert float(rows["xxo1"][0]) == pytest.approx(table["idle", "xxo1"], abs=5e-4)
    binding = [line for line in lines if line.startswith("least at idle and 1 mA p-p")]
    assert len(binding) == 1 and float(binding[0].split(":")[1].split()[0]) >= LEAST
    # shortfalls at 1.8 mA p-p are listed, and the check still passes
    assert any(line.startswith("short at 1.8 mA p-p: ") for line in lines)


@pytest.mark.parametrize("point", PEAKS)
def test_peaks_carry_their_load_current(tt_run, point):
    """the load current of each peak is half the named p-p current (design_point's load_peaks), within 1 %"""
    figures = read_figures(tt_run[2] / "ngspice.log")
    amplitude, sign = next((amplitude, sign) for name, amplitude, sign in POINTS if name == point)
    wanted = sign * headroom.AMPLITUDES[amplitude] * headroom.PEAK * 1e3
    assert figures[f"load_ma_{point}"] == pytest.approx(wanted, rel=0.01)


@pytest.mark.parametrize("point, wanted", [("up_1p0", 0.5), ("down_1p0", -0.5), ("up_1p8", 0.9), ("down_1p8", -0.9)])
def test_a_peak_just_off_its_load_current_fails(point, wanted):
    exact = {name: 0.0 if amplitude is None else sign * headroom.AMPLITUDES[amplitude] * headroom.PEAK * 1e3
             for name, amplitude, sign in POINTS}
    for factor, missed in ((0.9899, True), (0.9901, False), (1.0099, False), (1.0101, True)):
        values = dict(exact, **{point: wanted * factor})
        found = headroom.missed_loads({"tt_27C": values})
        assert found == ([("tt_27C", point, wanted * factor)] if missed else []), factor


def test_unknown_corner_fails(tmp_path, capsys):
    assert main(["--corner", "tt_72C", "--out", str(tmp_path)]) == 1
    assert "no corner named tt_72C" in capsys.readouterr().err


def test_unknown_corner_beside_a_known_one_fails(tmp_path):
    # a misspelt corner must not be dropped silently because another name is right
    assert main(["--corner", "tt_27C", "--corner", "tt_72C", "--out", str(tmp_path)]) == 1


# the reported margin against a lone device

# device: (model, iamp line's drain and gate, drain, gate and source node at the top of the bench)
LONE = {"xxo1": ("nfet", "XXO1 CORN X VSS VSS", "corn", "xamp.x", "0"),
        "xpxo1": ("pfet", "XPXO1 PXO PX VDD VDD", "xamp.pxo", "xamp.px", "vdd")}


@pytest.fixture(scope="module")
def operating(tt_run, tmp_path_factory):
    """node voltages, and the device's own V_DSAT and drain current, at idle, from a copy of the run's deck
    with print lines added after the idle operating point"""
    folder = tt_run[2]
    deck = (folder / "deck.sp").read_text()
    marker = 'echo "load_ma_idle = $&load_ma"\n'
    assert deck.count(marker) == 1
    prints = []
    for device, (kind, _, drain, gate, source) in LONE.items():
        path = f"@m.xamp.{device}.msky130_fd_pr__{kind}_g5v0d10v5"
        below = "" if source == "0" else f" - v({source})"
        for name, value in (("vds", f"v({drain}){below}"), ("vgs", f"v({gate}){below}"),
                            ("vdsat", f"abs({path}[vdsat])"), ("id", f"abs({path}[id])")):
            prints += [f"let probe = {value}", f'echo "probe_{device}_{name} = $&probe"']
    files = {path.name: path.read_text() for path in folder.glob("*.spice")}
    run = Run("probe", deck.replace(marker, marker + "\n".join(prints) + "\n"), files)
    figures = read_figures(execute(run, tmp_path_factory.mktemp("probe")) / "ngspice.log")
    # the copy is the same circuit: it prints the same margins
    assert {key: value for key, value in figures.items() if key.startswith("margin_")} == {
        key: value for key, value in read_figures(folder / "ngspice.log").items() if key.startswith("margin_")}
    return figures


@pytest.fixture(scope="module")
def lone_sweeps(operating, tmp_path_factory):
    """|I_D| against |V_DS| of each lone device, swept from its operating V_DS down to 0 at its operating V_GS"""
    iamp = (DESIGNS / "iamp.spice").read_text()
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = ["lone devices at the operating points of iamp at tt_27C idle", f".lib {models} tt", ".temp 27"]
    control = [".control", "set num_threads=1"]
    for device, (kind, line, _, _, _) in LONE.items():
        assert any(text.upper().startswith(line + " ") for text in iamp.splitlines()), line
        size = instance_size(iamp, device)
        vds, vgs = operating[f"probe_{device}_vds"], operating[f"probe_{device}_vgs"]
        lines += [f"vg_{device} g_{device} 0 {vgs!r}", f"vd_{device} d_{device} 0 {vds!r}",
                  f"x{device} d_{device} g_{device} 0 0 sky130_fd_pr__{kind}_g5v0d10v5 w={size['w']} l={size['l']}"]
        step = 0.001 if vds > 0 else -0.001
        control += [f"dc vd_{device} {vds!r} 0 {-step}", f"wrdata {device}.txt i(vd_{device})"]
    run = Run("lone", "\n".join(lines + control + [".endc", ".end", ""]))
    folder = execute(run, tmp_path_factory.mktemp("lone"))
    sweeps = {}
    for device in LONE:
        data = np.loadtxt(folder / f"{device}.txt")
        order = np.argsort(np.abs(data[:, 0]))
        sweeps[device] = np.abs(data[order, 0]), np.abs(data[order, 1])
    return sweeps


@pytest.mark.parametrize("device", list(LONE))
def test_margin_agrees_with_a_lone_device_sweep(tt_run, operating, lone_sweeps, device):
    reported = read_figures(tt_run[2] / "ngspice.log")[f"margin_idle_{device}"]
    vds, current = lone_sweeps[device]
    operating_vds = abs(operating[f"probe_{device}_vds"])
    assert vds[-1] == pytest.approx(operating_vds, abs=1e-9)
    # the lone device is the bench's device: same current at the same V_GS and V_DS
    assert current[-1] == pytest.approx(operating[f"probe_{device}_id"], rel=0.01)
    assert np.all(np.diff(current) > 0)
    edge = np.interp(EDGE_FRACTION * current[-1], current, vds)
    vdsat = operating[f"probe_{device}_vdsat"]
    assert EDGE_TOLERANCE < vdsat / 2
    print(f"\n{device}: reported margin {reported:.4f} V, V_DS {operating_vds:.4f} V, edge at "
          f"{EDGE_FRACTION:.0%} {edge:.4f} V, V_DS - edge {operating_vds - edge:.4f} V, V_DSAT {vdsat:.4f} V")
    assert operating_vds - edge == pytest.approx(reported, abs=EDGE_TOLERANCE)


def test_bench_circuit_without_a_control_section_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("a bench\nvdd vdd 0 {vdd}\n.end\n")
    with pytest.raises(StudyError, match="no control section"):
        headroom.bench_circuit(deck)


def test_bench_circuit_drops_title_and_control():
    circuit = headroom.bench_circuit()
    assert "xamp inp inn outp outn snsp snsn corp corn ibias vdd 0 iamp" in circuit
    assert "iamp bench" not in circuit and ".control" not in circuit and "echo" not in circuit
