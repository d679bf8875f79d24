import klayout.db as db
import pytest

import oshmirror
from oshmirror import tech


@pytest.mark.parametrize("arguments, parameter", [
    ({"box": (0, 0, 0.425, 2)}, "box"),
    ({"box": (0, 0, 2, 0.425)}, "box"),
    ({"box": (0, 0, 2)}, "box"),
    ({"box": (0, 0, 2, 2.001)}, "box[3]"),
    ({"kind": "deepwell"}, "kind"),
])
def test_bad_parameter_names_itself_and_draws_nothing(layout, arguments, parameter):
    with pytest.raises(ValueError) as error:
        oshmirror.guard_ring(layout, **({"kind": "ptap", "box": (0, 0, 2, 2)} | arguments))
    assert str(error.value).startswith(f"{parameter}: ")
    assert layout.cells() == 0


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_smallest_box_is_contacted_on_every_side(layout, kind):
    ring = oshmirror.guard_ring(layout, kind=kind, box=(0, 0, 0.43, 0.43))
    index = layout.layer(*tech.LAYERS["licon"])
    contacts = [shape.bbox() for shape in ring.cell.shapes(index).each()]
    assert any(box.right <= 0 for box in contacts) and any(box.left >= 430 for box in contacts)
    assert any(box.top <= 0 for box in contacts) and any(box.bottom >= 430 for box in contacts)
    index = layout.layer(*tech.LAYERS["mcon"])
    contacts = [shape.bbox() for shape in ring.cell.shapes(index).each()]
    assert any(box.right <= 0 and 0 < box.center().y < 430 for box in contacts)


@pytest.mark.parametrize("kind, implant", [("ptap", (94, 20)), ("nwell", (93, 44))])
def test_ring_is_closed(layout, kind, implant):
    ring = oshmirror.guard_ring(layout, kind=kind, box=(0, 0, 3, 2))
    tap = db.Region(ring.cell.shapes(layout.layer(*tech.LAYERS["tap"]))).merged()
    assert tap.count() == 1 and tap.holes().count() == 1
    assert tap.holes().bbox() == db.Box(0, 0, 3000, 2000)
    assert (tap - db.Region(ring.cell.shapes(layout.layer(*implant)))).is_empty()
    assert ring.subcircuit.split()[:3] == [".subckt", ring.name, "B"]
