"""Figures of the tran bench from the window that its deck writes.

The deck writes tran_window.txt in its run folder: a header of column names and one row a time point, on a
fixed grid from the start of the window to its end, both included. The window must hold a whole number of
periods of the fundamental, so the transform is coherent and needs no window function. Standard library
only, since signoff runs this with the system's python3.
"""
import argparse
import cmath
import math
import os
import sys
from pathlib import Path

COLUMNS = ("time", "drive", "sense_p", "sense_n", "supply", "outp", "outn", "vref")
HARMONICS = 9
# the ninth harmonic needs more than 18 points a period; a margin of two
POINTS_LEAST = 20
GRID_TOLERANCE = 1e-6
PERIOD_TOLERANCE = 1e-6


class RecordError(ValueError):
    pass


def read_window(path):
    """{column: [values]} of a window record; anything but a clean, finite table is an error"""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no window record at {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{path} is empty")
    if tuple(lines[0]) != COLUMNS:
        raise RecordError(f"{path} has the columns {' '.join(lines[0])}, not {' '.join(COLUMNS)}")
    columns = {name: [] for name in COLUMNS}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise RecordError(f"{path} line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        for name, field in zip(COLUMNS, fields):
            try:
                value = float(field)
            except ValueError:
                raise RecordError(f"{path} line {number}: {name} is not a number: {field}") from None
            if not math.isfinite(value):
                raise RecordError(f"{path} line {number}: {name} is {field}")
            columns[name].append(value)
    return columns


def window(columns, frequency):
    """(samples without the end point, number of periods); the grid must be even and the span whole periods"""
    if not frequency > 0:
        raise RecordError(f"the fundamental must be above 0 Hz, not {frequency}")
    time = columns["time"]
    if len(time) < 3:
        raise RecordError(f"the window holds {len(time)} points")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0:
        raise RecordError("the window's time does not rise")
    for index in range(1, len(time)):
        if abs(time[index] - time[index - 1] - step) > GRID_TOLERANCE * step:
            raise RecordError(f"the grid is uneven at {time[index]:g} s: a step of "
                              f"{time[index] - time[index - 1]:g} s against {step:g} s")
    span = (time[-1] - time[0]) * frequency
    periods = round(span)
    if periods < 1 or abs(span - periods) > PERIOD_TOLERANCE:
        raise RecordError(f"the window spans {span:.9g} periods of {frequency:g} Hz, not a whole number")
    points = (len(time) - 1) / periods
    if points < POINTS_LEAST:
        raise RecordError(f"{points:g} points a period, fewer than {POINTS_LEAST}")
    return {name: values[:-1] for name, values in columns.items()}, periods


def harmonics(values, periods, count=HARMONICS):
    """peak amplitudes of harmonics 1 to count, each the DFT bin at count times periods"""
    size = len(values)
    if count * periods >= size / 2:
        raise RecordError(f"harmonic {count} lies above half the sample rate")
    amplitudes = []
    for harmonic in range(1, count + 1):
        turn = -2j * math.pi * harmonic * periods / size
        total = sum(value * cmath.exp(turn * index) for index, value in enumerate(values))
        amplitudes.append(2 * abs(total) / size)
    return amplitudes


def thd_pct(values, periods):
    """harmonics 2 to 9 against the fundamental, in percent"""
    amplitudes = harmonics(values, periods)
    if not amplitudes[0] > 0:
        raise RecordError("the fundamental is zero")
    return 100 * math.sqrt(sum(amplitude ** 2 for amplitude in amplitudes[1:])) / amplitudes[0]


def peak_to_peak(values):
    return max(values) - min(values)


def largest_deviation(values):
    """the value farthest from zero, with its sign; on a tie the earlier one"""
    return max(values, key=abs)


def figures(columns, frequency):
    samples, periods = window(columns, frequency)
    drive = samples["drive"]
    sense = [(positive - negative) / 2 for positive, negative in zip(samples["sense_p"], samples["sense_n"])]
    common = [(positive + negative) / 2 - reference
              for positive, negative, reference in zip(samples["outp"], samples["outn"], samples["vref"])]
    drive_swing = peak_to_peak(drive)
    if not drive_swing > 0:
        raise RecordError("the load current does not swing")
    # ngspice's source current flows in at the positive terminal, so VDD's reads negative
    supply = -sum(samples["supply"]) / len(samples["supply"])
    return {
        "thd_pct": thd_pct(drive, periods),
        "iout_pp_ma": 1e3 * drive_swing,
        "idd_ma": 1e3 * supply,
        "vcm_err_mv": 1e3 * largest_deviation(common),
        "sense_drive_pct": 100 * (peak_to_peak(sense) / drive_swing - 1),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--frequency", type=float, required=True, help="fundamental, Hz")
    parser.add_argument("--record", help="window record (default: tran_window.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    record = arguments.record
    if record is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("tran post: SIGNOFF_DIR is not set and no --record is given", file=sys.stderr)
            return 1
        record = Path(os.environ["SIGNOFF_DIR"]) / "tran_window.txt"
    try:
        found = figures(read_window(record), arguments.frequency)
    except RecordError as error:
        print(f"tran post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
