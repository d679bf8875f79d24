import io
import os
import re
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np
import pytest

from sizing import headroom
from sizing.analysis import StudyError, read_figures
from sizing.bench import (DESIGNS, Run, bench_circuit, chosen_corners, corners, execute, instance_size, least,
                          model_header)
from sizing.headroom import (BINDING, LEAST, POINTS, Device, devices, extracted_margins, headroom_run, judge,
                             largest_change, main, margins, read_extracted, report, shortfalls_by_device)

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
    quad = [Device(f"quad_xq{n}", f"xdut.xmult.xq{n}.msky130_fd_pr__nfet_g5v0d10v5", 1,
                   "xdut.inp" if n % 2 else "xdut.inn", f"xdut.xmult.s{n}") for n in range(1, 5)]
    assert found[:9] == [Device("xa1", "xdut.xamp.xa1.msky130_fd_pr__nfet_g5v0d10v5", 1, "xdut.xamp.a", "0"),
                         Device("xac1", "xdut.xamp.xac1.msky130_fd_pr__nfet_g5v0d10v5", 1, "xdut.xamp.c", "xdut.xamp.a"),
                         Device("xb", "xdut.xamp.xb.msky130_fd_pr__nfet_g5v0d10v5", 1, "xdut.xamp.b", "0"),
                         Device("xp", "xdut.xamp.xp.msky130_fd_pr__pfet_g5v0d10v5", -1, "xdut.xamp.c", "vdd"),
                         Device("xpc1", "xdut.xamp.xpc1.msky130_fd_pr__pfet_g5v0d10v5", -1, "xdut.xamp.b", "vdd")] + quad
    names = [device.name for device in devices()]
    assert len(names) == len(set(names)) == 55 + 4 + 20 + 5
    assert {"xda1", "xdac1", "xxd", "xxo1", "xxoc1", "xpxo1", "xpb", "xpbn1", "xcasn"} <= set(names)
    assert not {"xda2", "xxo2", "xxo10", "xpxo2"} & set(names)
    # cmfb and the top's bias, the Miller capacitors and resistors left out
    assert {"cmfb_xfp1", "cmfb_xpa1", "cmfb_xkp1", "cmfb_xcasp1", "cmfb_xpbiasd", "top_xpbias1", "top_xvbpd"} <= set(names)
    assert not {"cmfb_xmp", "cmfb_xmn", "cmfb_xr1", "cmfb_xfp2", "top_xpbias2"} & set(names)


def test_a_mos_device_with_its_drain_on_its_source_is_left_out():
    cmfb = (DESIGNS / "cmfb.spice").read_text()
    assert "XMP DB OUTP DB DB " in cmfb
    names = [device.name for device in devices(cmfb=cmfb.replace("XMP DB OUTP DB DB ", "XMP DB OUTP TAIL DB "))]
    assert "cmfb_xmp" in names and "cmfb_xmn" not in names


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
    names = [device.name for device in devices()]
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
LONE = {"xxo1": ("nfet", "XXO1 CORN X VSS VSS", "xdut.corn", "xdut.xamp.x", "0"),
        "xpxo1": ("pfet", "XPXO1 PXO PX VDD VDD", "xdut.xamp.pxo", "xdut.xamp.px", "vdd")}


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
        path = f"@m.xdut.xamp.{device}.msky130_fd_pr__{kind}_g5v0d10v5"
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
        bench_circuit(deck)


def test_bench_circuit_drops_title_and_control():
    circuit = bench_circuit()
    assert "xamp inp inn outp outn snsp snsn corp corn ibias vdd 0 iamp" in circuit
    assert "iamp bench" not in circuit and ".control" not in circuit and "echo" not in circuit


# extracted mode

SCHEMATIC = DESIGNS / "iamp.spice"
# the PXS sense leg carries 0.4 mA at idle, so 100 ohm between PXS and the sources of its cascodes lifts PXS by
# 40 mV and takes that off the V_SD of the mirror below
SERIES_OHM = 100.0
SERIES_DROP = 0.4e-3 * SERIES_OHM


def run_both(argv):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = main(argv)
    return status, out.getvalue(), err.getvalue()


def with_series_resistor(ohm):
    """the iamp schematic with one resistor between PXS and the sources of the PXS cascodes"""
    text, count = re.subn(r"^(XPXSC\d+ SNSP PCAS )PXS ", r"\1PXS__1 ", SCHEMATIC.read_text(), flags=re.M)
    assert count == 10
    return text.replace(".ends iamp", f"Rseries PXS__1 PXS {ohm:g}\n.ends iamp")


def extracted_tables(folder):
    """(margins, changes) at tt_27C from the two run folders of an extracted check"""
    names = [device.name for device in devices()]
    schematic, extracted = (folder / run / "tt_27C" / "ngspice.log" for run in ("schematic", "extracted"))
    return extracted_margins(margins(schematic, names), margins(schematic, names, "vds"),
                             margins(extracted, names, "vds"))


def printed_rows(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()[2:]
            if not line.startswith(("least", "largest", "short", "load current"))}


@pytest.mark.parametrize("point", BINDING)
def test_extracted_margin_just_past_the_limit_fails_and_at_it_passes(point):
    schematic, vds = {(point, "d1"): 0.3}, {(point, "d1"): 2.0}
    for extracted, wanted, failed in ((1.7999, 0.0999, True), (1.8, LEAST, False)):
        table, changes = extracted_margins(schematic, vds, {(point, "d1"): extracted})
        assert table == {(point, "d1"): wanted}
        assert changes[point, "d1"] == pytest.approx(extracted - 2.0, abs=1e-12)
        failures, _ = judge({"tt_27C": table})
        assert failures == ([("tt_27C", point, "d1", wanted)] if failed else [])


def test_lost_v_ds_lowers_the_margin_of_nfet_and_pfet_alike():
    nfet = Device("xxo1", "xdut.xamp.xxo1.msky130_fd_pr__nfet_g5v0d10v5", 1, "xdut.corn", "0")
    pfet = Device("xpxs1", "xdut.xamp.xpxs1.msky130_fd_pr__pfet_g5v0d10v5", -1, "xdut.xamp.pxs", "vdd")
    assert nfet.vds == "1 * (v(xdut.corn) - 0)" and pfet.vds == "-1 * (v(xdut.xamp.pxs) - v(vdd))"
    found = {device.name: device for device in devices()}
    assert found["xxo1"] == nfet and found["xpxs1"] == pfet
    assert (found["xyoc1"].drain, found["xyoc1"].source) == ("outp", "xdut.corp")
    assert (found["quad_xq1"].drain, found["quad_xq1"].source) == ("xdut.inp", "xdut.xmult.s1")
    assert (found["cmfb_xcasp1"].drain, found["cmfb_xcasp1"].source) == ("xdut.corp", "xdut.xcmfb.casp")
    assert (found["top_xvbn"].drain, found["top_xvbn"].source) == ("xdut.vbn", "vdd")


@pytest.mark.parametrize("order", [1, -1])
def test_least_extracted_margin_and_largest_change_in_either_order(order):
    # d1 has the lower schematic margin, d2 the lower extracted one, because it loses 0.15 V at ss_70C
    schematic = {"ff_0C": {("up_1p0", "d1"): 0.2, ("up_1p0", "d2"): 0.3},
                 "ss_70C": {("up_1p0", "d1"): 0.25, ("up_1p0", "d2"): 0.3}}
    moved = {"ff_0C": {("up_1p0", "d1"): 0.1, ("up_1p0", "d2"): 0.0},
             "ss_70C": {("up_1p0", "d1"): 0.0, ("up_1p0", "d2"): -0.15}}
    tables, changes = {}, {}
    for corner in list(schematic)[::order]:
        full = {(point, device): 1.0 for point, _, _ in POINTS for device in ("d1", "d2")}
        vds = dict.fromkeys(full, 2.0)
        tables[corner], changes[corner] = extracted_margins(
            {**full, **schematic[corner]}, vds, {key: 2.0 + moved[corner].get(key, 0.0) for key in full})
    text = report(tables, "least extracted V_DS - V_DSAT")
    assert "least at idle and 1 mA p-p: 0.150 V, d2 at up_1p0, ss_70C" in text
    assert printed_rows(text)["d1"][2:4] == ["0.250", "ss_70C"]
    assert largest_change(changes) == (pytest.approx(-0.15), "ss_70C", "up_1p0", "d2")
    assert largest_change({"a": {("idle", "d1"): 0.2, ("idle", "d2"): -0.15}}) == (0.2, "a", "idle", "d1")
    assert largest_change({"a": {("idle", "d2"): -0.15, ("idle", "d1"): 0.2}}) == (0.2, "a", "idle", "d1")


def test_extracted_netlist_without_a_net_of_the_schematic_fails(tmp_path):
    with pytest.raises(StudyError, match=r"lacks the schematic's net PXS, .*only the pieces PXS__\*"):
        read_extracted(CASES / "missing_net.spice")
    status, _, err = run_both(["--extracted", str(CASES / "missing_net.spice"), "--out", str(tmp_path / "out")])
    assert status == 1 and "lacks the schematic's net PXS" in err
    assert not (tmp_path / "out").exists()


def garbled(text):
    ports = "INP INN OUTP OUTN SNSP SNSN CORP CORN IBIAS VDD VSS"
    return {"a resistor without its value": text.replace("Rw0 PXS__1 PXS__2 1.52", "Rw0 PXS__1 1.52"),
            "a line of noise": text.replace("Rw1 PX PX__1 2.07", "\x00\x17 ~~ PX PX__1"),
            "a cut-off file": text.split("Cw20")[0],
            "a source card": text.replace("Rw3 VDD VDD__1 0.12", "Vw3 VDD VDD__1 0"),
            "ports in another order": text.replace(ports, ports.replace("OUTP OUTN", "OUTN OUTP")),
            "another subcircuit's name": text.replace(".subckt iamp", ".subckt iamp_copy"),
            "nothing": ""}


@pytest.mark.parametrize("case", list(garbled("")))
def test_garbled_extracted_netlist_fails(tmp_path, case):
    netlist = tmp_path / "iamp.spice"
    netlist.write_text(garbled((CASES / "missing_net.spice").read_text())[case])
    with pytest.raises(StudyError, match="unparsed line|no complete subcircuit iamp|not the schematic's"):
        read_extracted(netlist)
    status, _, err = run_both(["--extracted", str(netlist), "--out", str(tmp_path / "out")])
    assert status == 1 and err.startswith("headroom: ")
    assert not (tmp_path / "out").exists()


def test_missing_extracted_netlist_fails(tmp_path):
    status, _, err = run_both(["--extracted", str(tmp_path / "iamp.spice"), "--out", str(tmp_path / "out")])
    assert status == 1 and "no extracted netlist" in err


def test_log_without_v_ds_lines_fails():
    with pytest.raises(StudyError, match="no vds_idle_xxo1"):
        margins(CASES / "good.log", LOGGED, "vds")


def test_missing_node_in_the_deck_fails_in_ngspice(tmp_path):
    # past the netlist check, a node that is not there must still void the run and never read as zero
    text = re.sub(r"\bPXS\b", "PXS__1", SCHEMATIC.read_text())
    run = headroom_run(chosen_corners(["tt_27C"])[0], {"iamp": text}, "extracted")
    with pytest.raises(StudyError, match="ngspice failed"):
        execute(run, tmp_path)


@pytest.fixture(scope="module")
def self_run(tmp_path_factory):
    """the extracted check at tt_27C with the schematic given as the extracted netlist"""
    out = tmp_path_factory.mktemp("self")
    status, text, err = run_both(["--extracted", str(SCHEMATIC), "--corner", "tt_27C", "--out", str(out),
                                  "--jobs", "2"])
    return status, text, err, out


def test_schematic_as_its_own_extraction_changes_no_v_ds(self_run):
    status, text, err, out = self_run
    assert status == 0, err
    extracted_deck = (out / "extracted" / "tt_27C" / "deck.sp").read_text()
    assert ".options klu rshunt=1e16" in extracted_deck and "@m." not in extracted_deck
    assert "@m.xdut.xamp.xpxs1" in (out / "schematic" / "tt_27C" / "deck.sp").read_text()
    # the extracted run solves with KLU and finds its own settings, so only solver tolerance is left
    table, changes = extracted_tables(out)
    assert len(changes) == len(POINTS) * len(printed_rows(text))
    assert max(abs(change) for change in changes.values()) < 1e-3
    names = list(printed_rows(text))
    schematic = margins(out / "schematic" / "tt_27C" / "ngspice.log", names)
    assert all(table[key] == pytest.approx(schematic[key], abs=1e-3) for key in schematic)
    largest = next(line for line in text.splitlines() if line.startswith("largest change of V_DS: "))
    assert abs(float(largest.split()[4])) < 1e-3
    figures = read_figures(out / "extracted" / "tt_27C" / "ngspice.log")
    for point, amplitude, sign in POINTS[1:]:
        wanted = sign * headroom.AMPLITUDES[amplitude] * headroom.PEAK * 1e3
        assert figures[f"load_ma_{point}"] == pytest.approx(wanted, rel=0.01)


@pytest.fixture(scope="module")
def series_runs(tmp_path_factory):
    """{ohm: (status, stdout, stderr, folder)} of the extracted check on the schematic with a series resistor"""
    found = {}
    for ohm in (SERIES_OHM, 1000.0):
        out = tmp_path_factory.mktemp(f"series_{ohm:g}")
        netlist = out / "iamp.spice"
        netlist.write_text(with_series_resistor(ohm))
        found[ohm] = run_both(["--extracted", str(netlist), "--corner", "tt_27C", "--out", str(out / "run"),
                               "--jobs", "2"]) + (out / "run",)
    return found


def test_series_resistor_takes_its_drop_off_the_margin_below(series_runs):
    status, text, err, out = series_runs[SERIES_OHM]
    table, changes = extracted_tables(out)
    schematic = margins(out / "schematic" / "tt_27C" / "ngspice.log", ["xpxs1"])
    # the mirror's current falls by about 1 % with its V_SD, and the cascode's source moves with it
    assert schematic["idle", "xpxs1"] - table["idle", "xpxs1"] == pytest.approx(SERIES_DROP, abs=0.002)
    assert changes["idle", "xpxsc1"] == pytest.approx(SERIES_DROP, abs=0.004)
    assert float(printed_rows(text)["xpxs1"][0]) == pytest.approx(table["idle", "xpxs1"], abs=5e-4)
    failures = [(point, device) for (point, device), value in table.items() if point in BINDING and value < LEAST]
    assert status == (1 if failures else 0)
    assert sorted(re.findall(r"^FAIL: (\S+) at (\S+), tt_27C", err, re.M)) == sorted(
        (device, point) for point, device in failures)


def test_large_series_resistor_fails_the_check(series_runs):
    status, _, err, _ = series_runs[1000.0]
    assert status == 1 and re.search(r"^FAIL: xpxs1 at idle, tt_27C: ", err, re.M)


def test_settings_come_from_the_schematic_run_and_a_missing_one_fails(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("control_v = 0.32496\nsetting_v_1p0 = 0.3251\nsetting_v_1p8 = 0.6502\n")
    assert headroom.found_settings(log) == {"control": 0.32496, "1p0": 0.3251, "1p8": 0.6502}
    log.write_text("control_v = 0.32496\nsetting_v_1p0 = 0.3251\n")
    with pytest.raises(StudyError, match="no setting_v_1p8"):
        headroom.found_settings(log)


# extracted cmfb

def test_an_extracted_netlist_is_named_by_its_subcircuit(tmp_path):
    cmfb = tmp_path / "cmfb.spice"
    cmfb.write_text((DESIGNS / "cmfb.spice").read_text())
    assert headroom.extracted_cell(cmfb) == "cmfb" and headroom.extracted_cell(SCHEMATIC) == "iamp"
    other = tmp_path / "other.spice"
    other.write_text((DESIGNS / "mult4q.spice").read_text())
    with pytest.raises(StudyError, match="no complete subcircuit iamp or cmfb"):
        headroom.extracted_cell(other)
    both = tmp_path / "both.spice"
    both.write_text(SCHEMATIC.read_text() + (DESIGNS / "cmfb.spice").read_text())
    with pytest.raises(StudyError, match="no complete subcircuit iamp or cmfb"):
        headroom.extracted_cell(both)


def test_two_netlists_of_one_cell_fail(tmp_path):
    status, _, err = run_both(["--extracted", str(SCHEMATIC), str(SCHEMATIC), "--out", str(tmp_path / "out")])
    assert status == 1 and "two extracted netlists of iamp" in err
    assert not (tmp_path / "out").exists()


def test_extracted_cmfb_without_a_net_of_the_schematic_fails(tmp_path):
    netlist = tmp_path / "cmfb.spice"
    netlist.write_text(re.sub(r"\bCASP\b", "CASP__1", (DESIGNS / "cmfb.spice").read_text()))
    with pytest.raises(StudyError, match=r"lacks the schematic's net CASP, .*only the pieces CASP__\*"):
        read_extracted(netlist, "cmfb")


def test_only_iamp_and_cmfb_can_stand_in_extracted():
    with pytest.raises(StudyError, match="no extracted mult4q can stand in"):
        headroom_run(chosen_corners(["tt_27C"])[0], {"mult4q": (DESIGNS / "mult4q.spice").read_text()}, "extracted")
