import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sizing import datasheet

ROOT = Path(__file__).resolve().parent.parent
FAULTS = Path(__file__).parent / "faults"
CONFIG = "signoff/transconductor.toml"
PARTS = ("signoff/transconductor.toml", "signoff/transconductor.limits.toml", "signoff/cmfb.toml",
         "signoff/pending", "designs/transconductor")
CASES = Path(__file__).parent / "cases" / "cmfb"
LIMIT_MV = 50


class Simulation:
    """What one `signoff sim` of a bench on the schematic printed."""

    def __init__(self, folder, corners=(), bench="ac", config=CONFIG):
        command = ["signoff", "sim", config, bench, "--schematic", "--samples", "0"]
        if corners:
            command += ["--corner", ",".join(corners)]
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        self.folder, self.bench, self.config = Path(folder), bench, Path(config).stem
        self.returncode = result.returncode
        self.output = result.stdout + result.stderr

    def run_folder(self, corner):
        return self.folder / "build" / "signoff" / f"{self.config}.sim.{self.bench}" / "spec" / self.bench / corner

    def figures(self, corner):
        """every figure that the deck and its post script printed, since the summary line shortens long lists"""
        if not re.search(rf"^{self.bench} {corner}: ", self.output, re.M):
            pytest.fail(f"signoff sim printed no figures of the {self.bench} bench at {corner}:\n{self.output}")
        try:
            return datasheet.figures(self.run_folder(corner))
        except datasheet.DatasheetError as error:
            pytest.fail(f"the {self.bench} bench at {corner}: {error}")

    def figure(self, corner, name):
        found = self.figures(corner)
        if name not in found:
            pytest.fail(f"the {self.bench} bench printed no {name} at {corner}")
        return found[name]

    def row(self, name):
        """'met' or 'missed' on the schematic, over every corner of the run"""
        line = re.search(rf"^row {name}, (met|missed) on the schematic: ", self.output, re.M)
        if not line:
            pytest.fail(f"signoff sim printed no verdict of the row {name}:\n{self.output}")
        return line[1]


def project_copy(folder):
    """The parts of the project that the transconductor's sign-off reads, copied into folder."""
    for part in PARTS:
        source, target = ROOT / part, folder / part
        if not source.exists():
            pytest.fail(f"{part} is missing from the project")
        if source.is_dir():
            shutil.copytree(source, target)
        else:
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return folder


def apply(folder, patch, patches=FAULTS):
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patches / patch)],
                            cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    """The ac bench on an unpatched copy, at every corner."""
    return Simulation(project_copy(tmp_path_factory.mktemp("clean")))


def test_sense_crossed(tmp_path, clean):
    apply(project_copy(tmp_path), "sense_crossed.patch")
    crossed = Simulation(tmp_path, ["tt_27C"])
    print(f"\ntt_27C: g_sense {clean.figure('tt_27C', 'g_sense_ua_per_v')} uA/V unpatched, "
          f"{crossed.figure('tt_27C', 'g_sense_ua_per_v')} crossed; drive_sense "
          f"{clean.figure('tt_27C', 'drive_sense_pct')} % unpatched, {crossed.figure('tt_27C', 'drive_sense_pct')} crossed")

    assert clean.returncode == 0, clean.output
    assert clean.row("sense_polarity") == "met"
    assert clean.row("drive_sense_corners") == "met"

    assert crossed.returncode != 0, crossed.output
    assert crossed.row("sense_polarity") == "missed"
    assert crossed.row("drive_sense_corners") == "missed"


def test_cmfb_midpoint_open(tmp_path, clean):
    corners = ("tt_27C", "ss_0C")
    apply(project_copy(tmp_path), "cmfb_midpoint_open.patch")
    opened = Simulation(tmp_path, corners)
    figures = {corner: (clean.figure(corner, "vcm_dc_mv"), opened.figure(corner, "vcm_dc_mv")) for corner in corners}
    print("".join(f"\n{corner}: vcm_dc_mv {unpatched} unpatched, {patched} with the midpoint open"
                  for corner, (unpatched, patched) in figures.items()))

    assert clean.row("cm_error_dc") == "met"
    for corner, (unpatched, patched) in figures.items():
        assert abs(unpatched) <= LIMIT_MV, corner
        assert abs(patched) > LIMIT_MV, corner
    assert opened.row("cm_error_dc") == "missed"


def test_cmfb_midpoint_open_tran(tmp_path_factory):
    # R4: the instantaneous common mode swings with the load voltage once the pair gate follows OUTP alone
    clean_tran = Simulation(project_copy(tmp_path_factory.mktemp("clean_tran")), ["tt_27C"], "tran")
    folder = project_copy(tmp_path_factory.mktemp("midpoint_open_tran"))
    apply(folder, "cmfb_midpoint_open.patch")
    opened = Simulation(folder, ["tt_27C"], "tran")
    unpatched, patched = clean_tran.figure("tt_27C", "vcm_err_mv"), opened.figure("tt_27C", "vcm_err_mv")
    print(f"\ntt_27C: vcm_err_mv {unpatched} unpatched, {patched} with the midpoint open")

    assert clean_tran.row("cm_error") == "met"
    assert abs(unpatched) <= LIMIT_MV
    assert abs(patched) > LIMIT_MV
    assert opened.row("cm_error") == "missed"


# cmfb bench and the stand-in

@pytest.fixture(scope="module")
def unpatched(tmp_path_factory):
    """The cmfb bench at tt_27C and the iamp bench at every corner, on an unpatched copy."""
    folder = project_copy(tmp_path_factory.mktemp("unpatched"))
    return {"cmfb": Simulation(folder, ["tt_27C"], "cmfb", "signoff/cmfb.toml"),
            "iamp": Simulation(folder, (), "iamp")}


@pytest.mark.parametrize("short, other", [("p", "n"), ("n", "p")])
def test_range_is_the_lesser_side(tmp_path, unpatched, short, other):
    apply(project_copy(tmp_path), f"fixed_source_short_{short}.patch", CASES)
    patched = Simulation(tmp_path, ["tt_27C"], "cmfb", "signoff/cmfb.toml")
    clean = unpatched["cmfb"]
    print(f"\nCOR{short.upper()} source 60 uA: range_source_ua {patched.figure('tt_27C', 'range_source_ua')}, "
          f"range_sink_ua {patched.figure('tt_27C', 'range_sink_ua')}; unpatched "
          f"{clean.figure('tt_27C', 'range_source_ua')} and {clean.figure('tt_27C', 'range_sink_ua')}")

    # the short side sources 60 uA at most and sinks about 100 uA, the other side 80 and 85 uA, and the
    # 20 uA that the short side lacks splits between the two corrections
    assert 55 < patched.figure("tt_27C", "range_source_ua") < 65
    assert patched.figure("tt_27C", "range_sink_ua") == pytest.approx(clean.figure("tt_27C", "range_sink_ua"), abs=2)
    assert patched.figure("tt_27C", f"correction_{short}_ua") > 5
    assert patched.figure("tt_27C", f"correction_{other}_ua") < -5


def test_correction_against_the_stand_in(unpatched):
    stand_in = unpatched["iamp"].figure("tt_27C", "correction_ua")
    for side in ("p", "n"):
        correction = unpatched["cmfb"].figure("tt_27C", f"correction_{side}_ua")
        print(f"\ncorrection_{side}_ua {correction} against {stand_in} from the iamp bench's stand-in")
        assert correction == pytest.approx(stand_in, abs=0.25)


def test_cmfb_leaves_drive_sense_alone(clean, unpatched):
    corners = re.findall(r"^iamp (\w+): ", unpatched["iamp"].output, re.M)
    assert len(corners) == 11, unpatched["iamp"].output
    for corner in corners:
        shift = clean.figure(corner, "drive_sense_pct") - unpatched["iamp"].figure(corner, "drive_sense_pct")
        print(f"\n{corner}: drive_sense_pct moves by {shift:+.4f} % with the cmfb in place of the stand-in")
        assert abs(shift) < 0.05, corner


def test_supply_branches_add_up(tmp_path):
    supply = Simulation(project_copy(tmp_path), ["tt_27C"], "supply")
    figures = supply.figures("tt_27C")
    branches = [name for name in figures if name.endswith("_ua") and name not in ("idd_ua", "uncounted_ua")]
    idd, uncounted = figures["idd_ua"], figures["uncounted_ua"]
    print(f"\n{len(branches)} branches and {uncounted} uA left over, of {idd} uA")

    assert len(branches) == 32
    assert sum(figures[name] for name in branches) + uncounted == pytest.approx(idd, rel=1e-4)
    assert abs(uncounted) < 0.001 * idd

    # every leg idles at 10 I0, and I0 is the two-unit source into X
    for leg in ("iamp_xpxo_ua", "iamp_xpyo_ua", "iamp_xpxs_ua", "iamp_xpys_ua"):
        assert figures[leg] == pytest.approx(10 * figures["iamp_xfx_ua"], rel=0.01)
