import dataclasses
import re
from pathlib import Path

import klayout.db as db

from . import tech


@dataclasses.dataclass(frozen=True)
class Port:
    name: str
    layer: str
    box: db.Box

    def line(self):
        left, bottom, right, top = (value / 1000 for value in (self.box.left, self.box.bottom, self.box.right, self.box.top))
        return f"{self.name} {self.layer} {left:.3f} {bottom:.3f} {right:.3f} {top:.3f}"


class Cell:
    """A cell of a klayout.db layout, drawn in nanometres, with its ports and subcircuit."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.ports = {}
        self.subcircuit = None

    @property
    def name(self):
        return self.cell.name

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*tech.LAYERS[layer]))

    def rectangle(self, layer, left, bottom, right, top):
        box = db.Box(left, bottom, right, top)
        self.shapes(layer).insert(box)
        return box

    def region(self, layer, region):
        self.shapes(layer).insert(region)

    def place(self, child, x=0, y=0):
        return self.cell.insert(db.CellInstArray(child.cell.cell_index(), db.Trans(x, y)))

    def bbox(self):
        return self.cell.bbox()

    def port(self, name, layer, box):
        number, _ = tech.LAYERS[layer]
        self.cell.shapes(self.layout.layer(number, tech.PIN)).insert(box)
        self.cell.shapes(self.layout.layer(number, tech.LABEL)).insert(db.Text(name, db.Trans(box.center())))
        self.ports[name] = Port(name, layer, box)

    def write(self, folder):
        """Write build/gds/NAME.gds, build/pins/NAME.pins and, for a primitive, build/spice/NAME.spice under folder."""
        folder = Path(folder)
        files = {"gds": folder / "gds" / f"{self.name}.gds", "pins": folder / "pins" / f"{self.name}.pins"}
        if self.subcircuit is not None:
            files["spice"] = folder / "spice" / f"{self.name}.spice"
        for path in files.values():
            path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        options.select_cell(self.cell.cell_index())
        self.layout.write(str(files["gds"]), options)
        files["pins"].write_text("".join(port.line() + "\n" for port in self.ports.values()))
        if "spice" in files:
            files["spice"].write_text(self.subcircuit)
        return files


def new_cell(layout, name):
    """A fresh cell, after the name is checked; raises ValueError and draws nothing on a bad name."""
    if not isinstance(layout, db.Layout):
        raise ValueError("layout: must be a klayout.db.Layout")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise ValueError(f"layout: the database unit must be 0.001 um, not {layout.dbu}")
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise ValueError(f"name: {name!r} must start with a letter and hold only letters, digits and underscores")
    if layout.has_cell(name):
        raise ValueError(f"name: the layout already has a cell {name}")
    return Cell(layout, name)
