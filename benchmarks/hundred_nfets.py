import sys
import time
from pathlib import Path

import klayout.db as db

from oshmirror import mos_finger

COUNT = 100
COLUMNS = 10
GAP = 20000


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("hundred_nfets")
    x = y = row_height = 0
    for index in range(COUNT):
        device = mos_finger(layout, "nfet", w=4.0, l=1.0, fingers=index % 10 + 1, dummies=0,
                            name=f"nfet_{index}")
        box = device.bbox()
        top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(x - box.left, y - box.bottom)))
        x += box.width() + GAP
        row_height = max(row_height, box.height())
        if index % COLUMNS == COLUMNS - 1:
            x, y, row_height = 0, y + row_height + GAP, 0
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(str(path), options)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python benchmarks/hundred_nfets.py OUT.gds")
    start = time.perf_counter()
    draw(Path(sys.argv[1]))
    print(f"drawn and written in {time.perf_counter() - start:.3f} s")
