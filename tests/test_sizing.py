import math
from pathlib import Path

import numpy as np
import pytest

from sizing.analysis import (Law, StudyError, choose_length, equation7_hd3, fit_law, gain_agrees, harmonic_ratio,
                             harmonic_sign, law_at, middlebrook, mixed_derivative, phase_margin, read_figures,
                             read_table, settled, slope_variation, spectrum, total_distortion, within_factor)
from sizing.bench import instance_size, resize
from sizing.bench import Run, design_point, execute, models
from sizing.study import analyse_bandwidth, analyse_loop, analyse_point, analyse_step, open_loop

CASES = Path(__file__).parent / "cases" / "sizing"
VGS = np.arange(0, 3.0001, 0.005)


# fit

def test_fit_returns_known_law():
    law = Law(k=180e-6, vth=1.05, gamma=0.12)
    fitted = fit_law(VGS, law.current(VGS) + 1e-15, (0.2, 1.1))
    assert fitted.k == pytest.approx(law.k, rel=0.01)
    assert fitted.vth == pytest.approx(law.vth, rel=0.01)
    assert fitted.gamma == pytest.approx(law.gamma, rel=0.01)


def test_fit_rejects_bad_input():
    current = Law(k=1e-4, vth=0.8, gamma=0.1).current(VGS)
    with pytest.raises(StudyError, match="polarity"):
        fit_law(VGS, -current, (0.2, 1.0))
    with pytest.raises(StudyError, match="increasing"):
        fit_law(VGS[::-1], current[::-1], (0.2, 1.0))
    with pytest.raises(StudyError, match="at least 8"):
        fit_law(VGS[:5], current[:5], (0.2, 1.0))
    with pytest.raises(StudyError, match="overdrive range"):
        fit_law(VGS, current, (1.0, 0.2))


def test_law_at_interpolates_and_gives_body_factor():
    sources, vgs, current = [], [], []
    for source, vth in ((0.8, 1.0), (0.9, 1.03)):
        sources.append(np.full(VGS.size, source))
        vgs.append(VGS)
        current.append(Law(k=100e-6, vth=vth, gamma=0.1).current(VGS) + 1e-15)
    law, body = law_at(np.concatenate(vgs), np.concatenate(sources), np.concatenate(current), 0.85, (0.2, 1.0))
    assert law.vth == pytest.approx(1.015, abs=2e-3)
    assert body == pytest.approx(1.3, abs=0.02)
    with pytest.raises(StudyError, match="outside"):
        law_at(np.concatenate(vgs), np.concatenate(sources), np.concatenate(current), 0.95, (0.2, 1.0))


def test_overdrive_inverts_the_law():
    law = Law(k=150e-6, vth=1.0, gamma=0.1)
    assert law.overdrive(law.current(1.6)) == pytest.approx(0.6, rel=1e-9)


def test_k_eff_is_half_the_curvature():
    law = Law(k=150e-6, vth=0.0, gamma=0.13)
    step = 1e-3
    curvature = (law.current(0.47 + step) - 2 * law.current(0.47) + law.current(0.47 - step)) / step**2
    assert law.k_eff(0.47) == pytest.approx(curvature / 2, rel=1e-5)
    assert law.k_eff(0.47) / law.k == pytest.approx(0.837, abs=1e-3)


# length

def test_slope_variation_of_known_laws():
    square = Law(k=1e-4, vth=0.8, gamma=0.0).current(VGS)
    assert slope_variation(VGS, square, 0.8, (0.2, 1.0)) < 1e-9
    gamma = 0.1
    bent = Law(k=1e-4, vth=0.8, gamma=gamma).current(VGS)
    overdrive = np.array([0.2, 1.0])
    slope = (1 + gamma * overdrive / 2) / (1 + gamma * overdrive)**1.5
    expected = (slope[0] - slope[1]) / np.mean(slope)
    assert slope_variation(VGS, bent, 0.8, (0.2, 1.0)) == pytest.approx(expected, rel=0.05)


def test_length_is_the_shortest_within_twice_the_longest():
    variations = {0.5: 0.71, 1: 0.29, 2: 0.11, 4: 0.077, 8: 0.045, 16: 0.034}
    assert choose_length(variations, 16) == 8
    assert choose_length(dict(reversed(list(variations.items()))), 16) == 8


def test_length_just_past_the_limit():
    assert choose_length({4: 0.0681, 8: 0.05, 16: 0.034}, 16) == 8
    assert choose_length({4: 0.0679, 8: 0.05, 16: 0.034}, 16) == 4
    with pytest.raises(StudyError, match="reference"):
        choose_length({4: 0.07, 8: 0.05}, 16)


# gain

def grid_of(function, span=0.02, step=0.01):
    axis = np.arange(-span, span + step / 2, step)
    a, d = np.meshgrid(axis, axis, indexing="ij")
    return axis, axis, function(a, d)


def test_mixed_derivative_of_a_known_surface():
    a, d, grid = grid_of(lambda a, d: 1 + 2 * a - 3 * d + 7 * a * d + 0.5 * a**2 + 0.2 * d**2 + 0.3 * a**2 * d + 0.1 * a * d**2)
    assert mixed_derivative(a, d, grid) == pytest.approx(7, rel=1e-9)


def test_mixed_derivative_matches_four_point_difference():
    a, d, grid = grid_of(lambda a, d: 311e-6 * a * d + 5e-6 * a)
    four_point = (grid[-1, -1] - grid[-1, 0] - grid[0, -1] + grid[0, 0]) / ((a[-1] - a[0]) * (d[-1] - d[0]))
    assert mixed_derivative(a, d, grid) == pytest.approx(four_point, rel=1e-9)


def test_mixed_derivative_rejects_bad_grids():
    a, d, grid = grid_of(lambda a, d: a * d)
    with pytest.raises(StudyError, match="shape"):
        mixed_derivative(a, d[:-1], grid)
    with pytest.raises(StudyError, match="odd count"):
        mixed_derivative(a[:-1], d, grid[:-1])
    uneven = a.copy()
    uneven[1] += 0.001
    with pytest.raises(StudyError, match="uniform"):
        mixed_derivative(uneven, d, grid)


def test_gain_limit_in_both_directions():
    assert gain_agrees(100, 104.9)
    assert not gain_agrees(100, 105.1)
    assert gain_agrees(100, 95.1)
    assert not gain_agrees(100, 94.9)
    with pytest.raises(StudyError):
        gain_agrees(0, 100)


# spectrum

PHASE = np.arange(64) * 2 * math.pi / 64


def test_hd3_of_known_sines():
    signal = 50 * np.sin(PHASE) + 0.5 * np.sin(3 * PHASE) + 3
    assert harmonic_ratio(PHASE, signal, 3) == pytest.approx(0.01, rel=1e-9)
    assert spectrum(PHASE, signal, 3)[1] == pytest.approx(50, rel=1e-9)
    assert spectrum(PHASE, signal, 3)[0] == pytest.approx(3, rel=1e-9)
    assert harmonic_sign(PHASE, signal, 3) == 1
    assert harmonic_sign(PHASE, 50 * np.sin(PHASE) - 0.5 * np.sin(3 * PHASE), 3) == -1


def test_thd_sums_harmonics():
    signal = np.sin(PHASE) + 0.03 * np.sin(2 * PHASE) + 0.04 * np.cos(3 * PHASE)
    assert total_distortion(PHASE, signal, 9) == pytest.approx(0.05, rel=1e-9)


def test_spectrum_rejects_partial_periods():
    phase = np.arange(64) * 2 * math.pi * 1.5 / 64
    with pytest.raises(StudyError, match="whole number"):
        harmonic_ratio(phase, np.sin(phase), 3)
    uneven = PHASE.copy()
    uneven[10] += 0.01
    with pytest.raises(StudyError, match="uniform"):
        harmonic_ratio(uneven, np.sin(uneven), 3)
    coarse = np.arange(6) * 2 * math.pi / 6
    with pytest.raises(StudyError, match="resolve"):
        harmonic_ratio(coarse, np.sin(coarse), 3)


def test_fft_of_the_law_matches_the_taylor_term():
    law = Law(k=180e-6, vth=0.0, gamma=0.06)
    overdrive, amplitude, control = 0.8, 0.5, 0.3
    ac = amplitude * np.sin(PHASE)
    u, v = (ac + control) / 2, (ac - control) / 2
    output = (law.current(overdrive + u) + law.current(overdrive - u)
              - law.current(overdrive + v) - law.current(overdrive - v))
    leading = law.gamma**2 * amplitude**2 / (8 * (1 + law.gamma * overdrive)**2)
    assert harmonic_ratio(PHASE, output, 3) == pytest.approx(leading, rel=0.05)
    assert harmonic_sign(PHASE, output, 3) == -1


def test_equation7_by_hand():
    # K 100 uA/V^2, gamma 0.1 /V, I_b 25 uA, A 0.5 V, V_DC 0.3 V
    assert equation7_hd3(100e-6, 0.1, 25e-6, 0.5, 0.3) == pytest.approx(9.375e-9 / 25.908375e-6, rel=1e-9)
    assert equation7_hd3(100e-6, 0.1, 25e-6, 0.5, 0.3, sign=1) == pytest.approx(9.375e-9 / 34.008375e-6, rel=1e-9)


def test_factor_limit_in_both_orders():
    assert within_factor(1.0, 1.99)
    assert within_factor(1.99, 1.0)
    assert not within_factor(1.0, 2.01)
    assert not within_factor(2.01, 1.0)
    with pytest.raises(StudyError):
        within_factor(0.0, 1.0)


# stability

FREQUENCY = np.logspace(3, 10, 281)


def two_pole(gain, first, second):
    return gain / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))


def test_middlebrook_recovers_the_loop_gain():
    loop = two_pole(300, 1e5, 2e8)
    ratio = 0.3 + 0.2j
    voltage = loop * (1 + ratio) + ratio
    current = loop * (1 + 1 / ratio) + 1 / ratio
    assert np.allclose(middlebrook(voltage, current), loop, rtol=1e-12)


def test_phase_margin_of_a_two_pole_loop():
    # the second pole at the crossover, so the margin is 135 degrees less the first pole's phase there
    gain, first = 1000.0, 1e3
    second = first * math.sqrt(gain**2 / 2 - 1)
    crossover, margin = phase_margin(FREQUENCY, two_pole(gain, first, second))
    assert crossover == pytest.approx(second, rel=0.02)
    assert margin == pytest.approx(135 - math.degrees(math.atan(second / first)), abs=0.5)


def test_phase_margin_goes_negative_past_180_degrees():
    loop = two_pole(1000.0, 1e3, 1e5) * np.exp(-1j * 2 * math.pi * FREQUENCY * 1e-6)
    _, margin = phase_margin(FREQUENCY, loop)
    assert margin < 0


def test_phase_margin_rejects_loops_it_cannot_judge():
    with pytest.raises(StudyError, match="not negative"):
        phase_margin(FREQUENCY, -two_pole(1000.0, 1e3, 1e6))
    with pytest.raises(StudyError, match="lowest frequency"):
        phase_margin(FREQUENCY, two_pole(0.5, 1e3, 1e6))
    with pytest.raises(StudyError, match="never falls"):
        phase_margin(FREQUENCY, np.full(FREQUENCY.size, 10.0 + 0j))
    with pytest.raises(StudyError, match="rising"):
        phase_margin(FREQUENCY[::-1], two_pole(1000.0, 1e3, 1e6))


def test_settled_reads_the_swing_after_the_window():
    time = np.linspace(0, 300e-9, 3001)
    decaying = 1e-3 * np.exp(-time / 20e-9) * np.sin(2 * math.pi * 50e6 * time)
    growing = 1e-6 * np.exp(time / 50e-9) * np.sin(2 * math.pi * 30e6 * time)
    assert settled(time, decaying, 160e-9, 1e-5)
    assert not settled(time, growing, 160e-9, 1e-5)
    assert not settled(time, decaying, 10e-9, 1e-5)
    with pytest.raises(StudyError, match="fewer than 10"):
        settled(time, decaying, 299.5e-9, 1e-5)


def test_open_loop_rewires_only_the_level_shift_gate():
    netlist = ".subckt fvf IN OUT VBP VBN VDD VSS\nXM1 X IN OUT VSS n w=7 l=8\nXM4 VDD X G VSS n w=10 l=1\n.ends fvf\n"
    opened = open_loop(netlist).splitlines()
    assert opened[0] == ".subckt fvf_open IN OUT VBP VBN VDD VSS X XG"
    assert opened[1] == "XM1 X IN OUT VSS n w=7 l=8"
    assert opened[2] == "XM4 VDD XG G VSS n w=10 l=1"
    assert opened[3] == ".ends fvf_open"
    with pytest.raises(StudyError, match="not driven from X"):
        open_loop(netlist.replace("XM4 VDD X G", "XM4 VDD Y G"))
    with pytest.raises(StudyError, match="no fvf subcircuit"):
        open_loop(netlist.replace("XM4", "XM9"))


@pytest.mark.parametrize("analyse", [lambda folder: analyse_loop(folder, design_point()), analyse_step,
                                     analyse_bandwidth])
def test_stability_outputs_missing_fail(tmp_path, analyse):
    (tmp_path / "ngspice.log").write_text("quad_ua_idle = 50\n")
    with pytest.raises(StudyError, match="no ngspice output"):
        analyse(tmp_path)


# ngspice output

def test_table_reads_a_good_file():
    table = read_table(CASES / "good.txt")
    assert list(table) == ["v-sweep", "v(s)", "i(vd1)"]
    assert table["i(vd1)"][1] == pytest.approx(-9.8014e-12)


@pytest.mark.parametrize("name, message", [("missing.txt", "no ngspice output"), ("garbled.txt", "not a number"),
                                           ("short_row.txt", "fields"), ("headerless.txt", "vector names")])
def test_table_fails_on_bad_files(name, message):
    with pytest.raises(StudyError, match=message):
        read_table(CASES / name)


def test_figures_fail_on_bad_logs():
    assert read_figures(CASES / "good.log") == {"quad_idle_ua": 204.1, "source_idle_v": 0.873}
    with pytest.raises(StudyError, match="fvf_idle_ua is not a number"):
        read_figures(CASES / "garbled.log")
    with pytest.raises(StudyError, match="no ngspice log"):
        read_figures(CASES / "missing.log")


def test_point_without_output_fails(tmp_path):
    (tmp_path / "ngspice.log").write_text("idle_ua_p = 1\n")
    with pytest.raises(StudyError, match="no ngspice output"):
        analyse_point(tmp_path, "p")


def test_failed_ngspice_run_raises(tmp_path):
    deck = "bad deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nwrdata out.txt v(nosuch)\n.endc\n.end\n"
    with pytest.raises(StudyError, match="no such vector"):
        execute(Run("bad", deck), tmp_path)


def test_runs_start_with_the_kits_startup_lines(tmp_path):
    deck = "startup\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho \"behavior = $ngbehavior\"\n.endc\n.end\n"
    folder = execute(Run("startup", deck), tmp_path)
    assert (folder / ".spiceinit").read_text() == (models().parent.parent / "ngspice" / "spinit").read_text()
    assert "behavior = hsa" in (folder / "ngspice.log").read_text()


def test_missing_startup_file_fails(tmp_path, monkeypatch):
    kit = tmp_path / "kit" / "sky130A" / "libs.tech" / "combined"
    kit.mkdir(parents=True)
    (kit / "sky130.lib.spice").write_text(".lib tt\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    with pytest.raises(StudyError, match="no ngspice start-up file"):
        execute(Run("startup", "startup\n.end\n"), tmp_path / "runs")


# netlists

def test_resize_keeps_w_over_l():
    netlist = "XQ1 I1 G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=28 l=8\n"
    assert instance_size(resize(netlist, ["XQ1"], 4), "XQ1") == {"w": 14.0, "l": 4.0}
    with pytest.raises(StudyError, match="XQ2"):
        resize(netlist, ["XQ1", "XQ2"], 4)
    with pytest.raises(StudyError, match="no instance"):
        instance_size(netlist, "XM9")
