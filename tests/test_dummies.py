import subprocess
import sys
from pathlib import Path

import pytest

from sizing.dummies import NetlistError, compare, on_supply, without_dummies

ROOT = Path(__file__).resolve().parent.parent
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def netlist(*lines):
    return "\n".join(["* cell, extracted by Magic", ".subckt cell A B VDD VSS", *lines, ".ends cell", ""])


def run_filter(*arguments):
    return subprocess.run([sys.executable, "-m", "sizing.dummies", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def device_names(text):
    return [line.split()[0] for line in text.splitlines() if line[:1] in "XMRC"]


def test_supply_pieces():
    assert on_supply("VDD") and on_supply("VSS") and on_supply("vss")
    assert on_supply("VDD__label1xt565") and on_supply("VSS__a_100_n20t3")
    for name in ("VDDA", "VDD2", "VSSA", "VDD_", "XVDD", "A__VDD", "0"):
        assert not on_supply(name), name


def test_only_dummies_on_supplies_go():
    text = netlist(
        f"X0 VDD__p1 VDD__p2 VDD__p1 VDD {PFET} w=10 l=1",
        f"X1 VSS VSS VSS__q4 VSS {NFET} w=5 l=2",
        f"X2 VDD VDD VDD VSS {NFET} w=10 l=1",
        f"X3 A VSS VSS VSS {NFET} w=5 l=2",
        f"X4 VSS__q1 B VSS VSS {NFET} w=5 l=2",
        f"X5 A A A A {PFET} w=10 l=10",
        f"M6 VDD VDD VDD VDD {PFET} w=10 l=1",
        "Rw0 VDD__p1 VDD 12.5",
        "Rw1 VSS__q4 VSS 3",
        "Rw2 VSS__q1 VSS 3",
        "Cw0 VDD__p2 VSS 1e-15",
        "Rw3 VDD__p2 VDD 2",
        "Cw1 A B 2e-15")
    filtered, removed, kept = without_dummies(text)

    assert removed == ["X0", "X1", "X2", "M6"]
    assert device_names(filtered) == ["X3", "X4", "X5", "Rw0", "Rw1", "Rw2", "Cw0", "Rw3", "Cw1"]
    assert kept == {"devices": 3, "resistors": 4, "capacitors": 2, "other": 0}
    assert filtered.startswith("* cell, extracted by Magic\n* less 4 MOS devices")
    assert ".subckt cell A B VDD VSS" in filtered and ".ends cell" in filtered


def test_one_terminal_off_the_supplies_keeps_a_dummy():
    for position in range(4):
        nodes = ["VDD__p1"] * 4
        nodes[position] = "A"
        _, removed, kept = without_dummies(netlist(f"X0 {' '.join(nodes)} {PFET} w=10 l=1", "Rw0 VDD__p1 VDD 1"))
        assert removed == [] and kept["devices"] == 1, nodes


def test_names_that_only_begin_with_a_supply_are_not_supplies():
    text = netlist(f"X0 VDDA VDDA VDDA VDDA {PFET} w=10 l=1",
                   f"X1 VDD2 VDD2 VDD VDD {PFET} w=10 l=1",
                   f"X2 VSS VSSA VSS VSS {NFET} w=5 l=2")
    _, removed, kept = without_dummies(text)
    assert removed == [] and kept["devices"] == 3


def test_other_devices_and_passives_stay():
    text = netlist("X0 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=7.52",
                   "X1 VDD VSS sky130_fd_pr__diode_pw2nd_05v5 area=1",
                   f"X2 A VSS VSS VSS {NFET} w=5 l=2",
                   "Rw0 VDD VSS 1e9",
                   "Cw0 VDD VSS 1e-15")
    filtered, removed, kept = without_dummies(text)
    assert removed == []
    assert device_names(filtered) == ["X0", "X1", "X2", "Rw0", "Cw0"]
    assert kept == {"devices": 1, "resistors": 1, "capacitors": 1, "other": 2}


def test_continuation_lines_go_with_their_device():
    text = netlist(f"X0 VDD__p1 VDD__p1", f"+ VDD VDD {PFET}", "+ w=10 l=1",
                   f"X1 A VSS", f"+ VSS VSS {NFET} w = 5 l = 2",
                   "Rw0 VDD__p1 VDD 1")
    filtered, removed, _ = without_dummies(text)
    assert removed == ["X0"]
    assert "+ VSS VSS" in filtered and "+ VDD VDD" not in filtered and "+ w=10" not in filtered


@pytest.mark.parametrize("line", [f"X0 VDD VDD VDD {PFET} w=10 l=1", f"X0 VDD VDD VDD VDD VDD {PFET} w=10 l=1",
                                  f"M0 VDD VDD VDD {PFET} w=10 l=1", f"X0 {NFET} w=5 l=2", "Rw0 A", "Cw0 A B"])
def test_a_device_line_with_too_few_or_many_terminals_fails(line):
    with pytest.raises(NetlistError, match=":3: "):
        without_dummies(netlist(line))


@pytest.mark.parametrize("text", ["+ VDD VDD\n" + netlist(f"X0 A B VSS VSS {NFET} w=5 l=2"),
                                  netlist("* a comment", f"+ VDD VDD {PFET} w=10 l=1"),
                                  netlist(f"X0 A B VSS VSS {NFET}", "", "+ w=10 l=1")])
def test_a_continuation_that_cannot_be_joined_fails(text):
    with pytest.raises(NetlistError, match="a continuation line with no statement above it"):
        without_dummies(text)


def test_a_continuation_of_the_port_list_is_joined():
    _, removed, _ = without_dummies(netlist("+ C", f"X0 VDD VDD VDD VDD {PFET} w=10 l=1", f"X1 C B VSS VSS {NFET} w=5 l=2"))
    assert removed == ["X0"]


def test_a_supply_piece_left_on_capacitors_alone_fails():
    text = netlist(f"X0 VDD__p1 VDD VDD VDD {PFET} w=10 l=1", "Cw0 VDD__p1 A 1e-15", f"X1 A B VSS VSS {NFET} w=5 l=2")
    with pytest.raises(NetlistError, match="no DC path, such as VDD__p1"):
        without_dummies(text)


def test_a_supply_piece_left_on_a_gate_alone_fails():
    text = netlist(f"X0 VDD__p1 VDD VDD VDD {PFET} w=10 l=1", f"X1 A VDD__p1 VSS VSS {NFET} w=5 l=2")
    with pytest.raises(NetlistError, match="no DC path, such as VDD__p1"):
        without_dummies(text)


def test_a_netlist_without_mos_devices_fails():
    with pytest.raises(NetlistError, match="holds no MOS device"):
        without_dummies(netlist("Rw0 A B 1", "Cw0 A VSS 1e-15"))


def test_command_line_prints_the_counts(tmp_path):
    source, target = tmp_path / "cell.spice", tmp_path / "filtered" / "cell.spice"
    source.write_text(netlist(f"X0 VDD VDD VDD VDD {PFET} w=10 l=1", f"X1 VSS VSS VSS VSS {NFET} w=5 l=2",
                              f"X2 A B VSS VSS {NFET} w=5 l=2", "Rw0 A B 10", "Cw0 A VSS 1e-15"))
    result = run_filter(source, target)
    print(result.stdout)

    assert result.returncode == 0, result.stderr
    assert "removed 2 MOS devices with every terminal on VDD or VSS" in result.stdout
    assert "kept 1 MOS devices, 1 resistors, 1 capacitors and 0 other devices" in result.stdout
    assert device_names(target.read_text()) == ["X2", "Rw0", "Cw0"]


def test_command_line_fails_on_a_missing_file(tmp_path):
    result = run_filter(tmp_path / "absent.spice", tmp_path / "out.spice")
    assert result.returncode == 1
    assert "cannot read" in result.stderr and "absent.spice" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_line_fails_on_a_garbled_line_and_writes_nothing(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(netlist(f"X0 VDD VDD {PFET} w=10 l=1"))
    result = run_filter(source, tmp_path / "out.spice")
    assert result.returncode == 1
    assert "needs drain, gate, source and body, not 2 nodes" in result.stderr
    assert not (tmp_path / "out.spice").exists()


# comparison of one run on each netlist

def run_folder(folder, **figures):
    folder.mkdir()
    (folder / "run.log").write_text("Circuit: * run at tt\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))
    return folder


def test_figures_agree_to_four_digits(tmp_path):
    magic = run_folder(tmp_path / "magic", gain_drive=9.93297, drive_sense_pct=0.0388134, idd_ma=2.34879)
    filtered = run_folder(tmp_path / "filtered", gain_drive=9.93301, drive_sense_pct=0.0388131, idd_ma=2.34881)
    assert len(compare(magic, filtered)) == 4


@pytest.mark.parametrize("figures, message", [
    ({"gain_drive": 9.93397, "drive_sense_pct": 0.0388134}, "not the same to 4 digits: gain_drive"),
    ({"gain_drive": 9.93297, "drive_sense_pct": 0.0389134}, "not the same to 4 digits: drive_sense_pct"),
    ({"gain_drive": 9.93297}, "different figures: drive_sense_pct"),
])
def test_figures_that_differ_fail(tmp_path, figures, message):
    magic = run_folder(tmp_path / "magic", gain_drive=9.93297, drive_sense_pct=0.0388134)
    with pytest.raises(NetlistError, match=message):
        compare(magic, run_folder(tmp_path / "filtered", **figures))


def test_a_run_that_failed_or_is_missing_fails(tmp_path):
    magic = run_folder(tmp_path / "magic", gain_drive=9.93297)
    failed = run_folder(tmp_path / "failed", gain_drive=9.93297)
    (failed / "run.log").write_text("Error: no such vector i(vload)\ngain_drive = 9.93297\n")
    with pytest.raises(NetlistError, match="ngspice failed"):
        compare(magic, failed)
    with pytest.raises(NetlistError, match="no run log"):
        compare(magic, tmp_path / "absent")
    result = run_filter("--compare", magic, tmp_path / "absent")
    assert result.returncode == 1 and "no run log" in result.stderr
