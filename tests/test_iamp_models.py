import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def substrate_fraction(folder, process, length):
    """isub / id of a lone 10 um wide pfet with 3 V across it, at 0 C and 30 uA"""
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    probe = f"@m.xp.m{PFET}"
    deck = "\n".join([
        f"pfet impact ionisation at {process}, l = {length} um",
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_nom.spice",
        f".include {combined}/continuous/parameters_cap_nom.spice",
        f".include {combined}/continuous/models_global.spice",
        f".include {combined}/continuous/models_fet.spice",
        f".include {combined}/corners/{process}.spice",
        ".temp 0",
        "vdd vdd 0 5", "ibias gate 0 30u",
        f"xdiode gate gate vdd vdd {PFET} w=10 l={length}",
        "vdrain drain 0 2",
        f"xp drain gate vdd vdd {PFET} w=10 l={length}",
        ".control", "set num_threads=1", "op",
        f"let fraction = {probe}[isub] / {probe}[id]",
        'echo "fraction = $&fraction"', ".endc", ".end", ""])
    (folder / "pfet.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pfet.sp"], cwd=folder, capture_output=True, text=True)
    found = re.search(r"^fraction = (\S+)$", result.stdout, re.M)
    assert result.returncode == 0 and found, result.stdout + result.stderr
    return float(found.group(1))


@pytest.mark.parametrize("length", [1, 4])
def test_ff_pfet_outside_the_bin_has_no_substrate_current(tmp_path, length):
    assert substrate_fraction(tmp_path, "ff", length) < 1e-3


def test_ff_pfet_at_two_um_has_a_large_substrate_current(tmp_path):
    fraction = substrate_fraction(tmp_path, "ff", 2)
    typical = substrate_fraction(tmp_path, "tt", 2)
    print(f"\nisub / id at 3 V and 0 C, l = 2 um: {fraction:.3g} at ff, {typical:.3g} at tt")
    assert fraction > 0.05
    assert typical < 1e-3


def test_iamp_has_no_pfet_in_the_bin():
    for line in (ROOT / "designs" / "transconductor" / "iamp.spice").read_text().splitlines():
        if PFET in line:
            length = float(re.search(r"\bl=(\S+)", line).group(1))
            assert not 1.5 <= length <= 3, line
