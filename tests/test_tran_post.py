import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "designs" / "transconductor" / "benches" / "tran.py"
FREQUENCY = 500e3

spec = importlib.util.spec_from_file_location("tran_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def record(periods=4, points=200, start=4e-6, drive=None, **columns):
    """a window on the deck's grid, end point included; drive and the other columns are functions of time"""
    count = round(periods * points)
    step = 1 / (FREQUENCY * points)
    time = [start + index * step for index in range(count + 1)]
    drive = drive or (lambda t: 0.5e-3 * math.sin(2 * math.pi * FREQUENCY * t))
    defaults = {"sense_p": drive, "sense_n": lambda t: -drive(t), "supply": lambda t: -2.9e-3,
                "outp": lambda t: 2.5 + 100 * drive(t), "outn": lambda t: 2.5 - 100 * drive(t),
                "vref": lambda t: 2.5}
    defaults.update(columns)
    table = {"time": time, "drive": [drive(t) for t in time]}
    table.update({name: [function(t) for t in time] for name, function in defaults.items()})
    return {name: table[name] for name in post.COLUMNS}


def sines(*terms):
    """sum of (harmonic, amplitude, phase) terms at the fundamental"""
    return lambda t: sum(amplitude * math.sin(2 * math.pi * harmonic * FREQUENCY * t + phase)
                         for harmonic, amplitude, phase in terms)


def write(path, columns, header=None):
    lines = [" ".join(header or post.COLUMNS)]
    lines += [" ".join(f"{columns[name][index]:.12e}" for name in post.COLUMNS) for index in range(len(columns["time"]))]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), "--frequency", str(FREQUENCY), "--record", str(path)],
                          capture_output=True, text=True)


# hand calculation

def test_thd_of_known_sines():
    # 1 % third and 0.5 % fifth: sqrt(1 + 0.25) = 1.1180 %, with an offset and phases that a coherent window ignores
    drive = sines((1, 0.5e-3, 0.3), (3, 5e-6, 1.1), (5, 2.5e-6, -0.7))
    found = post.figures(record(drive=lambda t: drive(t) + 40e-6), FREQUENCY)
    assert found["thd_pct"] == pytest.approx(math.sqrt(1.25), rel=0.01)


def test_figures_of_a_plain_sine():
    found = post.figures(record(), FREQUENCY)
    print(f"\n{found}")
    # 200 points a period sample the crest within 1 - cos(pi / 200), 1.2e-4 of the swing
    assert found["iout_pp_ma"] == pytest.approx(1.0, rel=2e-4)
    assert found["idd_ma"] == pytest.approx(2.9, rel=1e-9)
    assert found["thd_pct"] < 1e-6
    assert found["sense_drive_pct"] == pytest.approx(0, abs=1e-9)
    assert found["vcm_err_mv"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("harmonic, counted", [(2, True), (9, True), (10, False)])
def test_harmonics_counted(harmonic, counted):
    drive = sines((1, 0.5e-3, 0), (harmonic, 5e-6, 0))
    found = post.figures(record(drive=drive), FREQUENCY)["thd_pct"]
    assert found == pytest.approx(1.0, rel=1e-6) if counted else found < 1e-6


# picks, in both orders

@pytest.mark.parametrize("first, second, expected", [(30e-3, -40e-3, -40), (-30e-3, 40e-3, 40),
                                                      (40e-3, -30e-3, 40), (-40e-3, 30e-3, -40)])
def test_common_mode_keeps_the_sign_of_the_larger_excursion(first, second, expected):
    # the common mode rises to first in the first half period and to second in the second
    def common(t):
        phase = math.sin(2 * math.pi * FREQUENCY * t)
        return 2.5 + (first * phase if phase > 0 else -second * phase)
    found = post.figures(record(outp=common, outn=common), FREQUENCY)
    assert found["vcm_err_mv"] == pytest.approx(expected, rel=1e-3)


def test_largest_deviation_in_either_order():
    assert post.largest_deviation([1.0, -3.0, 2.0]) == -3.0
    assert post.largest_deviation([-1.0, 3.0, -2.0]) == 3.0
    assert post.largest_deviation([3.0, -1.0]) == post.largest_deviation([-1.0, 3.0]) == 3.0


@pytest.mark.parametrize("sense_gain, sign", [(1.02, 1), (0.98, -1)])
def test_sense_drive_sense(sense_gain, sign):
    drive = sines((1, 0.5e-3, 0))
    found = post.figures(record(drive=drive, sense_p=lambda t: sense_gain * drive(t),
                                sense_n=lambda t: -sense_gain * drive(t)), FREQUENCY)
    assert found["sense_drive_pct"] == pytest.approx(sign * 2, rel=1e-6)


def test_peak_to_peak_in_either_order():
    # a positive and a negative half of unequal height
    drive = lambda t: max(0.6e-3 * math.sin(2 * math.pi * FREQUENCY * t), 0.4e-3 * math.sin(2 * math.pi * FREQUENCY * t))
    flipped = lambda t: -drive(t)
    for function in (drive, flipped):
        assert post.figures(record(drive=function), FREQUENCY)["iout_pp_ma"] == pytest.approx(1.0, rel=2e-4)


def test_supply_sign():
    assert post.figures(record(supply=lambda t: -2.9e-3), FREQUENCY)["idd_ma"] > 0
    assert post.figures(record(supply=lambda t: 2.9e-3), FREQUENCY)["idd_ma"] < 0


# limits of the window, each just inside and just past

@pytest.mark.parametrize("periods", [3.5, 4.01, 3.99])
def test_window_not_whole_periods(periods):
    with pytest.raises(post.RecordError, match="whole number"):
        post.figures(record(periods=periods, points=200), FREQUENCY)


@pytest.mark.parametrize("error, fails", [(0.5e-6, False), (2e-6, True)])
def test_window_span_tolerance(error, fails):
    # an even grid whose span is 4 + error periods
    columns = record()
    start = columns["time"][0]
    columns["time"] = [start + (time - start) * (1 + error / 4) for time in columns["time"]]
    if fails:
        with pytest.raises(post.RecordError, match="whole number"):
            post.window(columns, FREQUENCY)
    else:
        post.window(columns, FREQUENCY)


@pytest.mark.parametrize("error, fails", [(0.5e-6, False), (2e-6, True)])
def test_grid_tolerance(error, fails):
    columns = record()
    step = columns["time"][1] - columns["time"][0]
    columns["time"][100] += error * step
    if fails:
        with pytest.raises(post.RecordError, match="uneven"):
            post.window(columns, FREQUENCY)
    else:
        post.window(columns, FREQUENCY)


@pytest.mark.parametrize("points, fails", [(20, False), (19, True)])
def test_points_a_period(points, fails):
    columns = record(points=points)
    if fails:
        with pytest.raises(post.RecordError, match="points a period"):
            post.window(columns, FREQUENCY)
    else:
        post.window(columns, FREQUENCY)


def test_flat_drive_fails():
    with pytest.raises(post.RecordError):
        post.figures(record(drive=lambda t: 1e-4), FREQUENCY)


# the script on files

def test_script_prints_every_figure(tmp_path):
    result = run(write(tmp_path / "tran_window.txt", record()))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["thd_pct", "iout_pp_ma", "idd_ma", "vcm_err_mv", "sense_drive_pct"]


def test_script_reads_signoff_dir(tmp_path):
    write(tmp_path / "tran_window.txt", record())
    result = subprocess.run([sys.executable, str(SCRIPT), "--frequency", str(FREQUENCY)], capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert "thd_pct = " in result.stdout


def garbled(tmp_path, kind):
    path = write(tmp_path / "tran_window.txt", record())
    lines = path.read_text().splitlines()
    if kind == "missing":
        path.unlink()
    elif kind == "empty":
        path.write_text("")
    elif kind == "header":
        path.write_text("\n".join([lines[0].replace("sense_n", "sense_m")] + lines[1:]))
    elif kind == "short line":
        path.write_text("\n".join(lines[:50] + [" ".join(lines[50].split()[:-1])] + lines[51:]))
    elif kind == "word":
        path.write_text("\n".join(lines[:50] + [lines[50].replace(lines[50].split()[1], "nan", 1)] + lines[51:]))
    elif kind == "text":
        path.write_text("\n".join(lines[:50] + ["Error: no such vector drive"] + lines[51:]))
    elif kind == "cut":
        path.write_text("\n".join(lines[:300]))
    return path


@pytest.mark.parametrize("kind", ["missing", "empty", "header", "short line", "word", "text", "cut"])
def test_script_fails_on_a_bad_record(tmp_path, kind):
    result = run(garbled(tmp_path, kind))
    print(f"\n{kind}: {result.stderr.strip()}")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("tran post: ")


def test_script_fails_without_a_folder():
    result = subprocess.run([sys.executable, str(SCRIPT), "--frequency", str(FREQUENCY)], capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert result.stdout == ""
