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
        # placed geometry for the latch-up reach: (device kind, diffusion box) and (tap kind, contact row box)
        self.diffusions = []
        self.tap_contacts = []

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

    def cuts(self, layer, xs, ys, width, height=None):
        """Cuts of width by height nm with their lower left corners at every x of xs and y of ys, placed as arrays of
        one cut cell, an array for each run of equal steps. Returns the bounding box of all cuts, or None."""
        height = width if height is None else height
        if not xs or not ys:
            return None
        cut = cut_cell(self.layout, layer, width, height)
        for x, x_step, columns in _runs(sorted(xs)):
            for y, y_step, rows in _runs(sorted(ys)):
                if columns == rows == 1:
                    self.cell.insert(db.CellInstArray(cut, db.Trans(x, y)))
                else:
                    self.cell.insert(db.CellInstArray(cut, db.Trans(x, y), db.Vector(x_step or width, 0),
                                                      db.Vector(0, y_step or height), columns, rows))
        return db.Box(min(xs), min(ys), max(xs) + width, max(ys) + height)

    def place(self, child, x=0, y=0):
        shift = db.Vector(x, y)
        self.diffusions += [(kind, box.moved(shift)) for kind, box in child.diffusions]
        self.tap_contacts += [(kind, box.moved(shift)) for kind, box in child.tap_contacts]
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


def cut_cell(layout, layer, width, height):
    """the index of the layout's cell that holds one cut of layer, width by height nm, with its lower left corner
    on the origin"""
    name = f"{layer}_{width}x{height}"
    box = db.Box(0, 0, width, height)
    if layout.has_cell(name):
        cell = layout.cell(name)
        shapes = cell.shapes(layout.layer(*tech.LAYERS[layer]))
        if cell.child_instances() or shapes.size() != 1 or next(shapes.each()).bbox() != box:
            raise ValueError(f"layout: its cell {name} is not the cut cell of that name")
        return cell.cell_index()
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(box)
    return cell.cell_index()


def delete_cell(cell):
    """remove a drawn cell with every cell below it that nothing else places"""
    cell.layout.prune_cell(cell.cell.cell_index(), -1)


def _runs(values):
    """(first, step, count) of each run of equal steps in sorted values"""
    runs, start = [], 0
    while start < len(values):
        end = start + 1
        if end < len(values):
            step = values[end] - values[start]
            while end + 1 < len(values) and values[end + 1] - values[end] == step:
                end += 1
            end += 1
        runs.append((values[start], values[end - 1] - values[end - 2] if end - start > 1 else 0, end - start))
        start = end
    return runs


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
