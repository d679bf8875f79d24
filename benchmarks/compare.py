import argparse
import os
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent


class BenchmarkError(Exception):
    pass


def library_command(gds):
    return [sys.executable, str(HERE / "hundred_nfets.py"), str(gds)]


def magic_command(gds):
    if not os.environ.get("PDK_ROOT"):
        raise BenchmarkError("PDK_ROOT is not set, so Magic's sky130A start-up file cannot be found")
    if shutil.which("magic") is None:
        raise BenchmarkError("magic is not on PATH")
    start = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not start.is_file():
        raise BenchmarkError(f"{start} does not exist")
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(start), str(HERE / "hundred_nfets.tcl"), str(gds)]


def run(command, gds, folder):
    """seconds that the whole process took, after it wrote gds"""
    gds.unlink(missing_ok=True)
    start = time.perf_counter()
    result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    seconds = time.perf_counter() - start
    if result.returncode != 0:
        raise BenchmarkError(f"{command[0]} exited with {result.returncode}: {(result.stderr or result.stdout).strip()[-400:]}")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise BenchmarkError(f"{command[0]} wrote no {gds.name}")
    return seconds


def paired(rounds, library, magic):
    """rounds of one library run and one Magic run, in turn first, as (library seconds, Magic seconds)"""
    if rounds < 1:
        raise BenchmarkError(f"rounds: {rounds} is below 1")
    pairs = []
    for index in range(rounds):
        if index % 2:
            magic_seconds = magic()
            library_seconds = library()
        else:
            library_seconds = library()
            magic_seconds = magic()
        pairs.append((library_seconds, magic_seconds))
    return pairs


def summary(pairs, library_bytes, magic_bytes):
    """the figures of the table: medians, the median of the paired ratios and the ratio of the file sizes"""
    if not pairs:
        raise BenchmarkError("no paired runs")
    if min(library_bytes, magic_bytes) <= 0 or min(min(pair) for pair in pairs) <= 0:
        raise BenchmarkError("a time or a file size is not above zero")
    return {"library_seconds": statistics.median(pair[0] for pair in pairs),
            "magic_seconds": statistics.median(pair[1] for pair in pairs),
            "time_ratio": statistics.median(pair[0] / pair[1] for pair in pairs),
            "library_bytes": library_bytes, "magic_bytes": magic_bytes,
            "size_ratio": library_bytes / magic_bytes}


def table(figures, rounds):
    return "\n".join([
        f"| figure | library | Magic | library / Magic |",
        f"|---|---|---|---|",
        f"| whole-process time, median of {rounds} | {figures['library_seconds']:.3f} s | "
        f"{figures['magic_seconds']:.3f} s | {figures['time_ratio']:.3f} |",
        f"| GDS size | {figures['library_bytes']} bytes | {figures['magic_bytes']} bytes | {figures['size_ratio']:.3f} |",
        ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="the library against Magic's device generator on 100 nfets")
    parser.add_argument("--rounds", type=int, default=5)
    parser.add_argument("--out", type=Path, default=Path("build/benchmark"))
    arguments = parser.parse_args(argv)
    folder = arguments.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    library_gds, magic_gds = folder / "library.gds", folder / "magic.gds"
    try:
        library, magic = library_command(library_gds), magic_command(magic_gds)
        pairs = paired(arguments.rounds, lambda: run(library, library_gds, folder), lambda: run(magic, magic_gds, folder))
        figures = summary(pairs, library_gds.stat().st_size, magic_gds.stat().st_size)
    except BenchmarkError as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 1
    text = table(figures, arguments.rounds)
    (folder / "hundred_nfets.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
