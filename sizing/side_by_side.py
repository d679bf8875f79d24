"""The iamp bench's figures on the extracted iamp beside the schematic's, at every corner and over the samples."""
import argparse
import statistics
import sys
from pathlib import Path

from .datasheet import DatasheetError, figures, limits, pick as value

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
FIGURES = ("gain_drive", "gain_sense", "drive_sense_pct", "gain_10meg_ratio", "idd_ma")
SAMPLES = 40
# drive_sense_pct, extracted less schematic at tt 27 C, in percentage points
SHIFT_LIMIT = 0.2


def read(folder, corners, samples=SAMPLES):
    """{corner: figures} and the figures of each sample at tt 27 C, from one bench's run folders"""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no run folders")
    at_corners = {corner: figures(folder / corner) for corner in corners}
    at_samples = [figures(folder / f"tt_27C_sample_{index}") for index in range(1, samples + 1)]
    return at_corners, at_samples


def spread(values):
    """mean, 3 sigma and the greatest distance of mean plus or minus 3 sigma from zero"""
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return mean, 3 * sigma, max(abs(mean - 3 * sigma), abs(mean + 3 * sigma))


def worst(by_corner, reference=0.0):
    """(corner, value) farthest from reference; the first corner wins a tie"""
    corner = max(by_corner, key=lambda name: abs(by_corner[name] - reference))
    return corner, by_corner[corner]


def table(corners, schematic, extracted):
    header = "| corner | " + " | ".join(f"{name}, schematic | extracted" for name in FIGURES) + " |"
    lines = [header, "|---|" + "---|---|" * len(FIGURES)]
    for corner in corners:
        cells = []
        for name in FIGURES:
            cells += [f"{value(schematic[corner], name, corner):.4g}", f"{value(extracted[corner], name, corner):.4g}"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def report(corners, schematic, extracted):
    (schematic_corners, schematic_samples), (extracted_corners, extracted_samples) = schematic, extracted
    lines = [table(corners, schematic_corners, extracted_corners), ""]
    for label, samples in (("schematic", schematic_samples), ("extracted", extracted_samples)):
        values = [value(found, "drive_sense_pct", f"{label} sample {index}") for index, found in enumerate(samples, 1)]
        mean, three_sigma, reach = spread(values)
        lines.append(f"drive_sense_pct over {len(values)} samples, {label}: mean {mean:.4f} %, 3 sigma {three_sigma:.4f} %, "
                     f"mean plus or minus 3 sigma within {reach:.4f} %")
    for label, found in (("schematic", schematic_corners), ("extracted", extracted_corners)):
        corner, worst_value = worst({corner: value(found[corner], "drive_sense_pct", corner) for corner in corners})
        lines.append(f"drive_sense_pct worst corner, {label}: {worst_value:.4f} % at {corner}")
    shift = value(extracted_corners["tt_27C"], "drive_sense_pct", "tt_27C") - \
        value(schematic_corners["tt_27C"], "drive_sense_pct", "tt_27C")
    verdict = "met" if abs(shift) <= SHIFT_LIMIT else "missed"
    lines.append(f"drive_sense_pct, extracted less schematic at tt_27C: {shift:+.4f} points, "
                 f"limit {SHIFT_LIMIT} points, {verdict}")
    return "\n".join(lines), verdict == "met"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", type=Path, default=RUNS / "transconductor.sim.iamp" / "spec" / "iamp",
                        help="run folders of signoff sim signoff/transconductor.toml iamp --schematic")
    parser.add_argument("--extracted", type=Path, default=RUNS / "transconductor" / "spec" / "iamp",
                        help="run folders of signoff run signoff/transconductor.toml")
    arguments = parser.parse_args(argv)
    try:
        corners, _ = limits()
        text, met = report(corners, read(arguments.schematic, corners), read(arguments.extracted, corners))
    except (DatasheetError, OSError, ValueError) as error:
        print(f"side_by_side: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
