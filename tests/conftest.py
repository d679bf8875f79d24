import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def listed_misses():
    """{node id: reason} for each tests:miss row of signoff/pending."""
    rows = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        found = re.match(r"tests:miss:(\S+)\s+(.*)", line.strip())
        if found:
            rows[found[1]] = found[2]
    return rows


def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=misses[item.nodeid], strict=True))


@pytest.fixture
def layout():
    import klayout.db as db
    return db.Layout()


def load_script(script):
    """a design script such as designs/primitives/samples.py, as a module"""
    spec = importlib.util.spec_from_file_location(Path(script).stem, ROOT / script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_script(script, folder):
    """main(folder) of a design script"""
    load_script(script).main(folder)


def strict_run(folder, name, text):
    """stdout of one ngspice run; any line that names an error, a missing vector or an unknown name fails"""
    from sizing.bench import Run, execute
    folder = execute(Run(name, text), folder)
    output = "".join((folder / item).read_text(errors="replace") for item in ("ngspice.log", "ngspice.err"))
    errors = re.findall(r"^.*(?:error|no such|not found|unknown).*$", output, re.M | re.I)
    assert not errors, errors
    return (folder / "ngspice.log").read_text()


def statements(text):
    """the lines of a netlist that are not comments, with white space folded"""
    return [" ".join(line.split()) for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def run_command_line(*arguments, cwd):
    """python -m oshmirror with arguments"""
    return subprocess.run([sys.executable, "-m", "oshmirror", *arguments], cwd=cwd, capture_output=True, text=True)


def without_child(cell, name):
    """the cell with its instances of the child cell name deleted"""
    child = cell.layout.cell(name)
    for instance in list(cell.cell.each_inst()):
        if instance.cell_index == child.cell_index():
            instance.delete()
    return cell
