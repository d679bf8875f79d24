import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .dummies import NetlistError, figures

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/transconductor.toml"
TRAN_DECK = ROOT / "designs" / "transconductor" / "benches" / "iamp_tran.sp"
MAGIC = "build/filtered/magic/{cell}.spice"
NETLISTS = {
    "schematic": ["--schematic"],
    "extracted": ["-D", f"filtered={MAGIC}"],
    "extracted, filtered": [],
}
# the configuration's own options last
SOLVERS = {"default": ".option seed=1", "klu": ".option seed=1 klu", "klu, rshunt": ".option seed=1 klu rshunt=1e16"}
SOLVER_LINES = {"default": "Using SPARSE", "klu": "Using KLU", "klu, rshunt": "Using KLU"}
SHOWN = {"ac": ("gain_drive", "drive_sense_pct", "gain_10meg_ratio"), "tran": ("load_pp_ma", "sense_pp_ma", "idd_ma")}
OPTION = re.compile(r"^\.option seed=1 klu rshunt=1e16$", re.M)
BODY = re.compile(r"^\.include cells\.spice\n(.*?^\.endc\n)", re.S | re.M)
# the transconductor's own benches, the base of the projection
BLOCK = {"ac bench": ("ac", []), "tran bench, 1 mA p-p": ("tran", []), "tran bench, 1.8 mA p-p": ("tran", ["--at", "ipp=1.8"])}
BLOCK_SHOWN = {"ac": ("idd_idle_ma", "g_drive_ua_per_v", "gm_f3db_mhz"), "tran": ("control_v", "tran_runs")}
MODELS_ONLY = "rone one 0 1\nvone one 0 1\n.control\nop\nlet one_v = v(one)\necho \"one_v = $&one_v\"\n.endc\n"


class TimingError(RuntimeError):
    pass


def signoff_deck(out, name, bench, options):
    """the run folder of signoff's own run of a bench at tt 27 C, and the start-up file that it ran with"""
    folder = out / "signoff" / re.sub(r"\W+", "_", name)
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt_27C", "--samples", "0", "-j", "1", "--out", str(folder),
               *options]
    # a missed row also ends signoff sim with exit code 1, as the 1.8 mA p-p run must
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode not in (0, 1) or "Not a sign-off." not in result.stdout:
        raise TimingError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    run = folder / "spec" / bench / "tt_27C"
    runs = sorted(run.parent.glob("tt_27C*")) if not run.exists() else [run]
    if len(runs) != 1:
        raise TimingError(f"signoff sim left {len(runs)} run folders of {bench} at tt_27C in {folder}")
    run, start = runs[0], folder / "spice" / ".spiceinit"
    for needed in (run / "run.sp", run / "cells.spice", start):
        if not needed.exists():
            raise TimingError(f"signoff sim left no {needed}")
    if not OPTION.search((run / "run.sp").read_text()):
        raise TimingError(f"{run / 'run.sp'} has no '{SOLVERS['klu, rshunt']}' line, so the configuration's options did not arrive")
    return run, start


def variant(deck, body=None, solver="klu, rshunt"):
    """signoff's deck with another body in place of its own, and the options line of solver"""
    if body is not None:
        found = BODY.search(deck)
        if not found:
            raise TimingError("signoff's deck has no body between '.include cells.spice' and '.endc'")
        deck = deck[:found.start(1)] + body + deck[found.end(1):]
    return OPTION.sub(SOLVERS[solver], deck)


def subcircuits(text):
    """{name: text} of every .subckt ... .ends block"""
    return {found[1].lower(): found[0] for found in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.S | re.M | re.I)}


def with_extracted(cells, extracted, names=("iamp", "mult4q", "rsense")):
    """the block's schematic cells with the extracted subcircuits of names in place of their schematics"""
    schematic, drawn = subcircuits(cells), subcircuits(extracted)
    for name in names:
        if name not in schematic or name not in drawn:
            raise TimingError(f"no subcircuit {name} to replace")
        cells = cells.replace(schematic[name], drawn[name])
    return cells


def tran_body():
    body = TRAN_DECK.read_text().split("\n", 1)[1]
    return body[:body.rindex(".end")].rstrip() + "\n"


def run(out, name, source, start, deck, solver, cpu, shown, cells=None):
    """(wall seconds, figures) of one ngspice run on one core, in a folder of its own"""
    folder = out / "runs" / re.sub(r"\W+", "_", name)
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "init").mkdir(parents=True)
    (folder / "cells.spice").write_text(cells if cells is not None else (source / "cells.spice").read_text())
    shutil.copy(start, folder / "init")
    (folder / "run.sp").write_text(deck)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder / "init"), "OMP_NUM_THREADS": "1"}

    begin = time.perf_counter()
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment, preexec_fn=lambda: os.sched_setaffinity(0, {cpu}))
    seconds = time.perf_counter() - begin

    text = (folder / "run.log").read_text(errors="replace")
    if result.returncode != 0:
        raise TimingError(f"ngspice failed in {folder} with exit code {result.returncode}")
    if SOLVER_LINES[solver] not in text:
        raise TimingError(f"{folder / 'run.log'} does not say '{SOLVER_LINES[solver]}'")
    found = figures(folder)
    if missing := [figure for figure in shown if figure not in found]:
        raise TimingError(f"{folder / 'run.log'} prints no {' '.join(missing)}")
    print(f"{name}: {seconds:.1f} s", flush=True)
    return seconds, [found[figure] for figure in shown]


def measure(out, cpu):
    iamp, block, extracted = [], [], {}
    for netlist, options in NETLISTS.items():
        source, start = signoff_deck(out, f"iamp {netlist}", "iamp", options)
        deck, extracted[netlist] = (source / "run.sp").read_text(), (source / "cells.spice").read_text()
        for analysis, body in (("ac", None), ("tran", tran_body())):
            for solver in SOLVERS:
                seconds, values = run(out, f"iamp {analysis} {netlist} {solver}", source, start,
                                      variant(deck, body, solver), solver, cpu, SHOWN[analysis])
                iamp.append((analysis, netlist, solver, seconds, values))
        if netlist == "schematic":
            seconds, _ = run(out, "models only", source, start, variant(deck, MODELS_ONLY), "klu, rshunt", cpu, ["one_v"])
            block.append(("the kit's models and one resistor, op", seconds, []))

    # the cmfb and the top stay on the schematic
    for name, (bench, options) in BLOCK.items():
        source, start = signoff_deck(out, f"block {name}", bench, ["--schematic", *options])
        deck, cells = (source / "run.sp").read_text(), (source / "cells.spice").read_text()
        for netlist in NETLISTS:
            label = f"{name}, {netlist}"
            swapped = cells if netlist == "schematic" else with_extracted(cells, extracted[netlist])
            seconds, values = run(out, f"block {label}", source, start, deck, "klu, rshunt", cpu, BLOCK_SHOWN[bench], swapped)
            block.append((label, seconds, list(zip(BLOCK_SHOWN[bench], values))))
    return iamp, block


def tables(iamp, block):
    lines = []
    for analysis in SHOWN:
        chosen = [row for row in iamp if row[0] == analysis]
        base = next(row[3] for row in chosen if row[1:3] == ("schematic", "default"))
        lines += [f"| iamp bench, {analysis} | solver | seconds | against the schematic, default solver | " + " | ".join(SHOWN[analysis]) + " |",
                  "|---|---|---|---|" + "---|" * len(SHOWN[analysis])]
        lines += [f"| {netlist} | {solver} | {seconds:.1f} | {seconds / base:.2f} | "
                  + " | ".join(f"{value:.6g}" for value in values) + " |" for _, netlist, solver, seconds, values in chosen]
        lines.append("")
    lines += ["| run with KLU and rshunt, on the iamp and mult4q netlist named | seconds | figures |", "|---|---|---|"]
    lines += [f"| {name} | {seconds:.1f} | " + ", ".join(f"{figure} {value:.6g}" for figure, value in values) + " |"
              for name, seconds, values in block]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.timing",
                                     description="Time one ac and one tran run of the iamp bench at tt 27 C on one core, "
                                                 "on each netlist with each solver, and the transconductor's benches "
                                                 "with the schematic or the extracted iamp and mult4q.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "timing")
    parser.add_argument("--cpu", type=int, default=min(os.sched_getaffinity(0)), help="the core for every run")
    args = parser.parse_args(argv)
    out = args.out.resolve()
    for cell in ("iamp", "mult4q"):
        for path in (ROOT / MAGIC.format(cell=cell), ROOT / "build" / "filtered" / f"{cell}.spice"):
            if not path.exists():
                print(f"sizing.timing: {path.relative_to(ROOT)} is missing (make filtered writes it)", file=sys.stderr)
                return 1
    try:
        text = tables(*measure(out, args.cpu))
    except (TimingError, NetlistError, subprocess.TimeoutExpired) as error:
        print(f"sizing.timing: {error}", file=sys.stderr)
        return 1
    (out / "timing.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
