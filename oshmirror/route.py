import klayout.db as db

from . import tech
from .cell import new_cell

R = tech.RULES
STUB = 300
TRACK = 400
TRACK_PITCH = TRACK + R["m3.2"] + 100
VIA2 = R["via2.1a"]
STUB_PITCH = STUB + R["m2.2"] + 10
CLEARANCE = 500
GAP = 700
WELL_GAP = R["nwell.8"]


def _well_box(cell):
    layer = cell.layout.find_layer(*tech.LAYERS["nwell"])
    if layer is None:
        return None
    region = db.Region(cell.cell.begin_shapes_rec(layer))
    return None if region.is_empty() else region.bbox()


def channel_row(layout, name, children, connections, ports):
    """Place children left to right and join their metal 2 pins in a channel above them.

    children is a list of (instance, Cell); connections maps each net to its (instance, port) pins; ports lists
    the nets, in order, that become the block's own pins on its top edge. Each net gets one metal 3 track and each
    pin a metal 2 stub up to it, so no two nets can cross on one layer.
    """
    cells = dict(children)
    if len(cells) != len(children):
        raise ValueError("children: two instances share a name")
    pinned = {}
    for net, pins in connections.items():
        for instance, port in pins:
            if instance not in cells:
                raise ValueError(f"connections: {net} names no instance {instance}")
            if port not in cells[instance].ports:
                raise ValueError(f"connections: {instance} has no port {port}")
            if (instance, port) in pinned:
                raise ValueError(f"connections: {instance}.{port} is on {pinned[instance, port]} and {net}")
            pinned[instance, port] = net
    for instance, child in children:
        loose = [port for port in child.ports if (instance, port) not in pinned]
        if loose:
            raise ValueError(f"connections: {instance} leaves {', '.join(loose)} unconnected")
    missing = [net for net in ports if net not in connections]
    if missing:
        raise ValueError(f"ports: {', '.join(missing)} join nothing")

    block = new_cell(layout, name)

    # placement
    x, offsets, previous = 0, {}, None
    for instance, child in children:
        box = child.bbox()
        if previous is not None:
            x += WELL_GAP if _well_box(previous) or _well_box(child) else GAP
        offsets[instance] = db.Vector(x - box.left, -box.bottom)
        block.cell.insert(db.CellInstArray(child.cell.cell_index(), db.Trans(offsets[instance])))
        x += box.width()
        previous = child
    row = block.bbox()
    block.rectangle("hvi", row.left, row.bottom, row.right, row.top)

    # tracks and stubs
    bottom = row.top + CLEARANCE
    tracks = {net: bottom + index * TRACK_PITCH for index, net in enumerate(connections)}
    stubs = []
    for net, pins in connections.items():
        middle = tracks[net] + TRACK // 2
        for instance, port in pins:
            pin = cells[instance].ports[port].box.moved(offsets[instance])
            centre = pin.center().x
            stubs.append(centre)
            block.rectangle("met2", centre - STUB // 2, pin.bottom, centre + STUB // 2, middle + VIA2 // 2 + R["via2.4a"])
            block.rectangle("via2", centre - VIA2 // 2, middle - VIA2 // 2, centre + VIA2 // 2, middle + VIA2 // 2)
    top = bottom + len(tracks) * TRACK_PITCH + CLEARANCE
    spans = {net: [cells[instance].ports[port].box.moved(offsets[instance]).center().x for instance, port in pins]
             for net, pins in connections.items()}
    for net in ports:
        centre = _free(stubs, row.left + STUB, row.right - STUB)
        stubs.append(centre)
        spans[net].append(centre)
        middle = tracks[net] + TRACK // 2
        block.rectangle("met2", centre - STUB // 2, middle - VIA2 // 2 - R["via2.4a"], centre + STUB // 2, top)
        block.rectangle("via2", centre - VIA2 // 2, middle - VIA2 // 2, centre + VIA2 // 2, middle + VIA2 // 2)
        block.port(net, "met2", db.Box(centre - STUB // 2, top - CLEARANCE, centre + STUB // 2, top))
    for net, xs in spans.items():
        block.rectangle("met3", min(xs) - TRACK // 2, tracks[net], max(xs) + TRACK // 2, tracks[net] + TRACK)
    block.rectangle("boundary", row.left, row.bottom, row.right, top)
    return block


def _free(taken, left, right):
    """The leftmost x on the 5 nm grid at least one stub pitch from every taken x."""
    x = left
    for other in sorted(taken):
        if x + STUB_PITCH <= other:
            break
        x = max(x, other + STUB_PITCH)
    if x > right:
        raise ValueError("the row is too narrow for its port stubs")
    return x - x % tech.GRID
