"""The tran bench's post script against ngspice's own figures of the same transient.

A copy of the bench adds ngspice's `fourier` of the load current (the last period, interpolated) and its own
vector picks, after the transient that the post script's window comes from.
"""
import importlib.util
import re

import pytest

from tests.test_transconductor_cases import ROOT, Simulation, project_copy

CORNER = "tt_27C"
DECK = "designs/transconductor/benches/tran.sp"
CHECKS = '''echo "tran_runs = $runs"
fourier 500k i(vload)
let check_common = (v(outp) + v(outn)) / 2 - v(vref)
let check_common_high_mv = 1000 * vecmax(check_common)
let check_common_low_mv = 1000 * vecmin(check_common)
let check_sense = (i(vsensep) - i(vsensen)) / 2
let check_drive_pp = vecmax(i(vload)) - vecmin(i(vload))
let check_iout_pp_ma = 1000 * check_drive_pp
let check_sense_drive_pct = 100 * ((vecmax(check_sense) - vecmin(check_sense)) / check_drive_pp - 1)
echo "check_common_high_mv = $&check_common_high_mv"
echo "check_common_low_mv = $&check_common_low_mv"
echo "check_iout_pp_ma = $&check_iout_pp_ma"
echo "check_sense_drive_pct = $&check_sense_drive_pct"
meas tran check_supply avg i(vdd) from=4u to=12u
let check_idd_ma = -1000 * check_supply
echo "check_idd_ma = $&check_idd_ma"
'''

spec = importlib.util.spec_from_file_location("tran_post", ROOT / "designs" / "transconductor" / "benches" / "tran.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    folder = project_copy(tmp_path_factory.mktemp("tran_checks"))
    deck = folder / DECK
    text = deck.read_text()
    assert text.count('echo "tran_runs = $runs"\n') == 1
    deck.write_text(text.replace('echo "tran_runs = $runs"\n', CHECKS))
    simulation = Simulation(folder, [CORNER], "tran")
    assert simulation.returncode == 0, simulation.output
    return simulation


def fourier(log):
    """THD and the normalised magnitude of each harmonic from ngspice's fourier table of the load current"""
    text = log.read_text(errors="replace")
    table = re.search(r"Fourier analysis for i\(vload\):\s*\n\s*No\. Harmonics: 10, THD: (\S+) %.*?\n(.*?)\n\s*\n",
                      text, re.S)
    if not table:
        pytest.fail(f"no fourier table of i(vload) in {log}")
    rows = re.findall(r"^\s*(\d+)\s+\S+\s+\S+\s+\S+\s+(\S+)\s+\S+\s*$", table[2], re.M)
    normalised = {int(harmonic): float(magnitude) for harmonic, magnitude in rows}
    if sorted(normalised) != list(range(10)):
        pytest.fail(f"the fourier table in {log} lists harmonics {sorted(normalised)}")
    return float(table[1]), normalised


def test_thd_against_fourier(checked):
    found = checked.figures(CORNER)
    thd, normalised = fourier(checked.run_folder(CORNER) / "run.log")
    samples, periods = post.window(post.read_window(checked.run_folder(CORNER) / "tran_window.txt"), 500e3)
    amplitudes = post.harmonics(samples["drive"], periods)
    print(f"\nthd_pct {found['thd_pct']} against {thd} from fourier; third harmonic "
          f"{amplitudes[2] / amplitudes[0]:.6g} against {normalised[3]:.6g}, fifth "
          f"{amplitudes[4] / amplitudes[0]:.6g} against {normalised[5]:.6g}")
    assert found["thd_pct"] == pytest.approx(thd, rel=0.02)
    # the differential stage leaves the odd harmonics; the third and fifth each in their own bin
    assert amplitudes[2] / amplitudes[0] == pytest.approx(normalised[3], rel=0.02)
    assert amplitudes[4] / amplitudes[0] == pytest.approx(normalised[5], rel=0.05)


def test_picks_against_ngspice(checked):
    found = checked.figures(CORNER)
    high, low = found["check_common_high_mv"], found["check_common_low_mv"]
    print(f"\niout_pp_ma {found['iout_pp_ma']} against {found['check_iout_pp_ma']}; idd_ma {found['idd_ma']} "
          f"against {found['check_idd_ma']}; vcm_err_mv {found['vcm_err_mv']} against {low} to {high}; "
          f"sense_drive_pct {found['sense_drive_pct']} against {found['check_sense_drive_pct']}")
    # ngspice picks from every time point, the post script from the 200-a-period grid
    assert found["iout_pp_ma"] == pytest.approx(found["check_iout_pp_ma"], rel=5e-4)
    assert found["idd_ma"] == pytest.approx(found["check_idd_ma"], rel=1e-4)
    assert found["vcm_err_mv"] == pytest.approx(high if abs(high) > abs(low) else low, abs=0.05)
    assert found["sense_drive_pct"] == pytest.approx(found["check_sense_drive_pct"], abs=0.005)


# The amplitude at tt_27C reads 1.0025 of the target on the first transient. A copy of the deck scales the
# ratio that decides on a second transient, so that it lands 0.0025 inside or past either end of 0.98 to 1.02.
@pytest.mark.parametrize("ratio, runs", [(1.0225, 2), (1.0175, 1), (0.9775, 2), (0.9825, 1)])
def test_second_transient_threshold(tmp_path, ratio, runs):
    folder = project_copy(tmp_path)
    deck = folder / DECK
    text = deck.read_text()
    line = "let amplitude = (vecmax(i(vload)) - vecmin(i(vload))) / $target\n"
    assert text.count(line) == 1
    deck.write_text(text.replace(line, line.replace("= (", f"= {ratio / 1.0025:.6f} * (")))
    simulation = Simulation(folder, [CORNER], "tran")
    found = simulation.figures(CORNER)
    print(f"\nfirst amplitude scaled to {ratio}: {found['tran_runs']:g} transients, iout_pp_ma {found['iout_pp_ma']}")
    assert found["tran_runs"] == runs
