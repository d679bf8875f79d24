import klayout.db as db

from . import tech
from .cell import new_cell
from .parameters import nanometres
from .rows import cut_array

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
    _check_pins(cells, connections)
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


def _check_pins(cells, connections):
    """every pin on exactly one net, and every port of every cell on one"""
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
    for instance, child in cells.items():
        loose = [port for port in child.ports if (instance, port) not in pinned]
        if loose:
            raise ValueError(f"connections: {instance} leaves {', '.join(loose)} unconnected")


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


# two rows facing one channel
RAIL = 12000
TIE = 1800
TIE_CLEARANCE = 600
PAD = 750
VIA3 = R["via3.1"]
M4_STUB = VIA3 + 2 * R["m4.3"]
M3_PAD = VIA2 + 2 * R["m3.4"]
PAD_PITCH = max(M3_PAD + R["m3.2"], M4_STUB + R["m4.2"])
PORT_LENGTH = 1000
SIDES = ("left", "right")


def channel_block(layout, name, lower, upper, connections, ports, widths=None, pairs=(), rail=12.0):
    """Two rows of cells facing one routing channel, with VSS and VDD rails on metal 4.

    lower and upper list (instance, Cell) or (instance, Cell, "mirrored") left to right. The lower row holds the
    nfet cells with their ports on the channel; the upper row's cells are turned over so that their ports face
    it. A mirrored cell is also flipped left to right. Both rows are packed with the least gap and centred on one
    line, x = 0 or half a grid step right of it, so a row whose cells read the same from both ends, mirrored on
    the right, is a mirror image about that line.

    connections maps each net to its (instance, port) pins. The pins on VSS (lower row) and VDD (upper row) are
    tied at the pin, through via 2 and via 3 arrays, to a rail of rail um on metal 4 that runs over the row's
    edge on the channel, so no supply current flows in a track; both rails are ports, labelled at x = 0. A VDD
    pin of the lower row (the drain of an nfet follower) runs on metal 2 of its own width straight across the
    channel to the VDD rail, and a VSS pin of the upper row (the body of an nfet there) likewise down to the VSS
    rail, so no pin of the other row may stand within reach of such a strap's x. Every other net gets a metal 3
    track in the channel, its own width from widths (um, 0.4 by default), with metal 2 stubs from the lower
    row's pins and metal 4 stubs from the upper row's. An upper pin closer to another upper signal pin than a
    pad's pitch (a port of a channel row, such as the fvf's) drops to its track on metal 2 instead, under the
    straps' rule. Nets that share no x share a track level, and the two nets of each of pairs take one level
    where both fit. ports maps each signal net that is a port of the block to the side, "left" or "right", where
    its track ends on the block's edge.
    """
    rail = nanometres("rail", rail, 10000, "the least supply rail")
    rows = {"lower": _row_list("lower", lower), "upper": _row_list("upper", upper)}
    cells = {}
    for row in rows.values():
        for instance, child, _ in row:
            if instance in cells:
                raise ValueError(f"lower, upper: two instances are named {instance}")
            cells[instance] = child
    row_of = {instance: side for side, row in rows.items() for instance, _, _ in row}
    _check_pins(cells, connections)
    for supply in ("VSS", "VDD"):
        if supply not in connections:
            raise ValueError(f"connections: no pin is on {supply}")
    # supply pins that cross the channel to the other row's rail
    straps = {"VDD": [(instance, port) for instance, port in connections["VDD"] if row_of[instance] == "lower"],
              "VSS": [(instance, port) for instance, port in connections["VSS"] if row_of[instance] == "upper"]}
    signals = [net for net in connections if net not in ("VSS", "VDD")]
    for net, side in ports.items():
        if net not in signals:
            raise ValueError(f"ports: {net} is not a signal net of connections")
        if side not in SIDES:
            raise ValueError(f"ports: {net} ends on {side!r}, not on left or right")
    sizes = {}
    for net, value in (widths or {}).items():
        if net not in signals:
            raise ValueError(f"widths: {net} is not a signal net of connections")
        sizes[net] = nanometres(f"widths[{net}]", value, TRACK, "the least track")
    sizes = {net: sizes.get(net, TRACK) for net in signals}
    for first, second in pairs:
        for net in (first, second):
            if net not in signals:
                raise ValueError(f"pairs: {net} is not a signal net of connections")

    # placement in x, each row centred on one centre line
    gaps = {}
    for side, row in rows.items():
        gap = WELL_GAP if any(_well_box(child) for _, child, _ in row) else GAP
        gaps[side] = [gap] * (len(row) - 1)
    totals = {side: sum(child.bbox().width() for _, child, _ in row) + sum(gaps[side]) for side, row in rows.items()}
    # A row's centre lies half a grid step off x = 0 where its width is an odd number of grid steps; a row with
    # an even count of cells widens its middle gap by one step so that both centres coincide.
    if totals["lower"] % (2 * tech.GRID) != totals["upper"] % (2 * tech.GRID):
        side = next((side for side in ("lower", "upper") if len(rows[side]) % 2 == 0), None)
        if side is not None:
            gaps[side][len(rows[side]) // 2 - 1] += tech.GRID
            totals[side] += tech.GRID
    transforms, extents = {}, {}
    for side, row in rows.items():
        x = -((totals[side] - totals[side] % (2 * tech.GRID)) // 2)
        start = x
        for index, (instance, child, mirrored) in enumerate(row):
            transforms[instance] = (x, mirrored)
            x += child.bbox().width() + (gaps[side][index] if index < len(gaps[side]) else 0)
        extents[side] = (start, x)
    left = min(extent[0] for extent in extents.values())
    right = max(extent[1] for extent in extents.values())

    def place(instance, bottom_of_upper=None):
        x, mirrored = transforms[instance]
        box = cells[instance].bbox()
        if bottom_of_upper is None:
            if mirrored:
                return db.Trans(db.Trans.M90, x + box.right, -box.top)
            return db.Trans(x - box.left, -box.top)
        if mirrored:
            return db.Trans(db.Trans.R180, x + box.right, bottom_of_upper + box.top)
        return db.Trans(db.Trans.M0, x - box.left, bottom_of_upper + box.top)

    def pin_x(instance, port):
        box = cells[instance].ports[port].box.transformed(place(instance, 0 if row_of[instance] == "upper" else None))
        return box.center().x

    def reach(instance, port):
        box = cells[instance].ports[port].box.transformed(place(instance, 0 if row_of[instance] == "upper" else None))
        half = max(box.width(), STUB, M3_PAD) // 2 + max(R["m2.2"], R["m3.2"])
        return box.center().x - half, box.center().x + half

    # upper pins too close together for a pad each
    upper_signal = {(instance, port): pin_x(instance, port) for net in signals for instance, port in connections[net]
                    if row_of[instance] == "upper"}
    drops = {pin for pin, x in upper_signal.items()
             if any(other != pin and abs(other_x - x) < PAD_PITCH for other, other_x in upper_signal.items())}

    # metal 2 across the channel, clear of the other row's pins
    crossings = [("the VDD strap of", pin, "upper") for pin in straps["VDD"]]
    crossings += [("the VSS strap of", pin, "lower") for pin in straps["VSS"]]
    crossings += [("the metal 2 stub of", pin, "lower") for pin in upper_signal if pin in drops]
    for what, (instance, port), facing in crossings:
        low, high = reach(instance, port)
        for other, other_port in [pin for pins in connections.values() for pin in pins if row_of[pin[0]] == facing]:
            other_low, other_high = reach(other, other_port)
            if low < other_high and other_low < high:
                raise ValueError(f"connections: {what} {instance}.{port} would cross the channel within reach of "
                                 f"{other}.{other_port} in the {facing} row; move one of the cells")

    # track levels, pairs first where both fit on one
    spans = {}
    for net in signals:
        xs = [pin_x(instance, port) for instance, port in connections[net]]
        if net in ports:
            xs.append(left if ports[net] == "left" else right)
        spans[net] = (max(left, min(xs) - sizes[net] // 2), min(right, max(xs) + sizes[net] // 2))
    levels = []

    def fits(level, net):
        low, high = spans[net]
        return all(high + R["m3.3cd"] <= spans[other][0] or spans[other][1] + R["m3.3cd"] <= low for other in level)

    paired = {net: partner for first, second in pairs for net, partner in ((first, second), (second, first))}
    done = set()
    for net in sorted(signals, key=lambda item: spans[item][0]):
        if net in done:
            continue
        group = [net]
        partner = paired.get(net)
        if partner is not None and partner not in done and fits([net], partner):
            group.append(partner)
        for level in levels:
            if all(fits(level, member) for member in group):
                level.extend(group)
                break
        else:
            levels.append(list(group))
        done.update(group)

    # heights in the channel, bottom up
    y = TIE + TIE_CLEARANCE
    centres = {}
    for level in levels:
        height = max(sizes[net] for net in level)
        for net in level:
            centres[net] = y + height // 2
        y += height + (R["m3.3cd"] if height >= R["HugeM"] else R["m3.2"])
    pad_bottom = y - R["m3.2"] + TIE_CLEARANCE
    tie_bottom = pad_bottom + PAD + TIE_CLEARANCE
    channel_top = tie_bottom + TIE

    block = new_cell(layout, name)
    for instance in cells:
        trans = place(instance, channel_top if row_of[instance] == "upper" else None)
        block.cell.insert(db.CellInstArray(cells[instance].cell.cell_index(), trans))
        transforms[instance] = trans
    for side, row in rows.items():
        boxes = [cells[instance].bbox().transformed(transforms[instance]) for instance, _, _ in row]
        block.rectangle("hvi", min(box.left for box in boxes), min(box.bottom for box in boxes),
                        max(box.right for box in boxes), max(box.top for box in boxes))

    def pin(instance, port):
        return cells[instance].ports[port].box.transformed(transforms[instance])

    # supply ties and rails
    for supply, band in (("VSS", (0, TIE)), ("VDD", (tie_bottom, channel_top))):
        for instance, port in connections[supply]:
            _tie(block, pin(instance, port), band, row_of[instance] == "upper")
    lower_rail = block.rectangle("met4", left, TIE - rail, right, TIE)
    upper_rail = block.rectangle("met4", left, tie_bottom, right, tie_bottom + rail)
    for supply, rail_box in (("VSS", lower_rail), ("VDD", upper_rail)):
        block.port(supply, "met4", db.Box(-rail // 2, rail_box.bottom, rail // 2, rail_box.top))

    # tracks and stubs
    tracks = {}
    for net in signals:
        low, high = spans[net]
        centre = centres[net]
        tracks[net] = block.rectangle("met3", low, centre - sizes[net] // 2, high, centre + sizes[net] - sizes[net] // 2)
        for instance, port in connections[net]:
            box = pin(instance, port)
            if row_of[instance] == "lower":
                _lower_stub(block, box, tracks[net])
            elif (instance, port) in drops:
                _drop_stub(block, box, tracks[net])
            else:
                _upper_stub(block, box, tracks[net], pad_bottom)
        if net in ports:
            track = tracks[net]
            end = track.left if ports[net] == "left" else track.right - PORT_LENGTH
            block.port(net, "met3", db.Box(end, track.bottom, end + PORT_LENGTH, track.top))
    rows_box = db.Box(left, min(cells[instance].bbox().transformed(transforms[instance]).bottom for instance in cells),
                      right, max(cells[instance].bbox().transformed(transforms[instance]).top for instance in cells))
    block.rectangle("boundary", rows_box.left, rows_box.bottom, rows_box.right, rows_box.top)
    block.tracks = tracks
    block.rails = {"VSS": lower_rail, "VDD": upper_rail}
    return block


def _row_list(name, row):
    if isinstance(row, (str, bytes)) or not isinstance(row, (list, tuple)) or not row:
        raise ValueError(f"{name}: give a list of (instance, Cell) or (instance, Cell, 'mirrored')")
    found = []
    for entry in row:
        if not isinstance(entry, (list, tuple)) or len(entry) not in (2, 3):
            raise ValueError(f"{name}: {entry!r} is not (instance, Cell) or (instance, Cell, 'mirrored')")
        if len(entry) == 3 and entry[2] != "mirrored":
            raise ValueError(f"{name}: {entry[0]} is marked {entry[2]!r}, not 'mirrored'")
        found.append((entry[0], entry[1], len(entry) == 3))
    return found


def _tie(block, pin, band, upper):
    """via 2 and via 3 arrays from a supply pin to its rail, in the rail's band, and metal 2 from the pin to the
    band, across the channel for a strap; the via 2 cuts stand in the half that the metal 2 enters and the via 3
    cuts in the other, never stacked"""
    bottom, top = band
    middle = (bottom + top) // 2
    if upper:
        block.rectangle("met2", pin.left, middle, pin.right, pin.top)
        near, far = db.Box(pin.left, middle, pin.right, top), db.Box(pin.left, bottom, pin.right, middle)
    else:
        block.rectangle("met2", pin.left, pin.bottom, pin.right, middle)
        near, far = db.Box(pin.left, bottom, pin.right, middle), db.Box(pin.left, middle, pin.right, top)
    widen = max(0, M3_PAD - pin.width())
    metal = block.rectangle("met3", pin.left - widen // 2, bottom, pin.right + widen - widen // 2, top)
    cut_array(block, "via2", near, VIA2, R["via2.2"], (R["via2.4"], R["via2.4a"]))
    far = db.Box(metal.left, far.bottom, metal.right, far.top)
    cut_array(block, "via3", far, VIA3, R["via3.2"], (R["m4.3"], R["via3.5"]))


def _lower_stub(block, pin, track):
    x = pin.center().x
    cuts = _cut_box(x, track)
    block.rectangle("met2", x - STUB // 2, pin.bottom, x + STUB - STUB // 2, cuts.top + R["via2.4a"])
    cut_array(block, "via2", cuts, VIA2, R["via2.2"], 0)


def _drop_stub(block, pin, track):
    x = pin.center().x
    cuts = _cut_box(x, track)
    block.rectangle("met2", x - STUB // 2, cuts.bottom - R["via2.4a"], x + STUB - STUB // 2, pin.top)
    cut_array(block, "via2", cuts, VIA2, R["via2.2"], 0)


def _upper_stub(block, pin, track, pad_bottom):
    x = pin.center().x
    pad = block.rectangle("met3", x - M3_PAD // 2, pad_bottom, x + M3_PAD - M3_PAD // 2, pad_bottom + PAD)
    upper_cut = pad.top - R["via2.4a"] - VIA2
    block.rectangle("met2", x - STUB // 2, upper_cut - R["via2.4a"], x + STUB - STUB // 2, pin.top)
    block.rectangle("via2", x - VIA2 // 2, upper_cut, x + VIA2 - VIA2 // 2, upper_cut + VIA2)
    lower_cut = pad.bottom + R["via3.5"]
    block.rectangle("via3", x - VIA3 // 2, lower_cut, x + VIA3 - VIA3 // 2, lower_cut + VIA3)
    cuts = _cut_box(x, track, R["via3.5"])
    block.rectangle("met4", x - M4_STUB // 2, cuts.bottom - R["m4.3"], x + M4_STUB - M4_STUB // 2, lower_cut + VIA3 + R["m4.3"])
    cut_array(block, "via3", cuts, VIA3, R["via3.2"], 0)


def _cut_box(x, track, along=None):
    """where the cuts from a stub centred on x land on a track, inside every enclosure"""
    along = R["via2.4a"] if along is None else along
    return db.Box(x - VIA2 // 2, track.bottom + along, x + VIA2 - VIA2 // 2, track.top - along)


# blocks stacked over one another
TIER_GAP = 4000
COLUMN_CLEARANCE = 2000
STRAP = 10000
VIA4 = R["via4.1"]


def stack(layout, name, tiers, connections, ports, widths=None):
    """Blocks stacked bottom to top on one centre line, their side ports joined by metal 2 columns beside them and
    their rails by metal 5 straps over them.

    tiers lists (instance, Cell) from the bottom up, each a block as channel_block draws it, with its signal ports
    on metal 3 at its left or right edge and its VDD and VSS rails on metal 4 (Cell.rails). connections maps each
    signal net to its (instance, port) pins, which must all end on one side of the stack; each net gets a metal 2
    column on that side, its own width from widths (um, 0.4 by default), and a metal 3 stub from each pin out to it.
    ports maps each signal net that is a port of the stack to the side of its column, where a metal 2 pin is
    labelled at the column's lowest end, so that no column runs past the tiers below its own. VDD gets three 10 um
    metal 5 straps, one on the centre line and two mirrored about it, and VSS two, halfway in from VDD's outer
    ones; each is joined by via 4 arrays to every rail of its net, widened on metal 4 to the widest tier, and
    labelled at the bottom.
    """
    cells = dict(tiers)
    if len(cells) != len(tiers):
        raise ValueError("tiers: two instances share a name")
    for instance, child in tiers:
        if not getattr(child, "rails", None) or set(child.rails) != {"VDD", "VSS"}:
            raise ValueError(f"tiers: {instance} has no VDD and VSS rails")
    for net in ("VDD", "VSS"):
        if net in connections:
            raise ValueError(f"connections: {net} joins through the straps, not through a column")
    _check_pins(cells, connections | {net: [(instance, net) for instance in cells] for net in ("VDD", "VSS")})
    for net, side in ports.items():
        if net not in connections:
            raise ValueError(f"ports: {net} is not a net of connections")
    sizes = {net: nanometres(f"widths[{net}]", value, TRACK, "the least track") for net, value in (widths or {}).items()}
    for net in sizes:
        if net not in connections:
            raise ValueError(f"widths: {net} is not a net of connections")
    sizes = {net: sizes.get(net, TRACK) for net in connections}

    # tiers one above the other
    offsets, y = {}, 0
    for instance, child in tiers:
        box = child.bbox()
        offsets[instance] = db.Vector(0, y - box.bottom)
        y += box.height() + TIER_GAP
    top = y - TIER_GAP

    def pin(instance, port):
        return cells[instance].ports[port].box.moved(offsets[instance])

    def edge(instance):
        return cells[instance].bbox().moved(offsets[instance])

    # the side of every net, from where its pins end
    sides = {}
    for net, pins in connections.items():
        found = set()
        for instance, port in pins:
            box, outline = pin(instance, port), edge(instance)
            if box.left == outline.left:
                found.add("left")
            elif box.right == outline.right:
                found.add("right")
            else:
                raise ValueError(f"connections: {instance}.{port} of {net} ends on neither side of its block")
        if net in ports:
            if ports[net] not in SIDES:
                raise ValueError(f"ports: {net} ends on {ports[net]!r}, not on left or right")
            found.add(ports[net])
        if len(found) != 1:
            raise ValueError(f"connections: {net} has pins on both sides of the stack")
        sides[net] = found.pop()

    # columns outwards from the widest tier, nets with the lowest pins nearest
    left = min(edge(instance).left for instance in cells)
    right = max(edge(instance).right for instance in cells)
    lows = {net: min(pin(instance, port).bottom for instance, port in connections[net]) for net in connections}
    columns = {}
    for side, sign, start in (("left", -1, left), ("right", 1, right)):
        x = start + sign * COLUMN_CLEARANCE
        for net in sorted((net for net in connections if sides[net] == side), key=lambda item: lows[item]):
            width = max(sizes[net], VIA2 + 2 * R["via2.4a"])
            centre = x + sign * (width // 2)
            columns[net] = (centre - width // 2, centre + width - width // 2)
            x += sign * (width + R["m2.2"] + 100)
    reach = min(-left, right)
    outer = reach - STRAP // 2 - COLUMN_CLEARANCE
    inner = outer // 2 - (outer // 2) % tech.GRID
    if inner - STRAP // 2 < STRAP // 2 + R["m5.2"] or outer - inner < STRAP + R["m5.2"]:
        raise ValueError(f"tiers: the widest tier reaches {reach} nm from the centre line, too little for two straps a side")
    straps = {"VDD": [-outer, 0, outer], "VSS": [-inner, inner]}

    block = new_cell(layout, name)
    for instance, child in tiers:
        block.cell.insert(db.CellInstArray(child.cell.cell_index(), db.Trans(offsets[instance])))

    # columns and stubs
    for net, pins in connections.items():
        low, high = columns[net]
        boxes = [pin(instance, port) for instance, port in pins]
        bottom = min(box.bottom for box in boxes)
        column = block.rectangle("met2", low, bottom, high, max([box.top for box in boxes] + [bottom + PORT_LENGTH]))
        for box in boxes:
            if sides[net] == "left":
                stub = block.rectangle("met3", column.left, box.bottom, box.left + box.height(), box.top)
            else:
                stub = block.rectangle("met3", box.right - box.height(), box.bottom, column.right, box.top)
            cut_array(block, "via2", db.Box(column.left, stub.bottom, column.right, stub.top), VIA2, R["via2.2"],
                      (R["via2.4a"], R["via2.4a"]))
        if net in ports:
            block.port(net, "met2", db.Box(low, bottom, high, bottom + PORT_LENGTH))

    # every rail widened to the widest tier, and supply straps over them
    rails = {}
    for instance, child in tiers:
        for net, rail in child.rails.items():
            rail = rail.moved(offsets[instance])
            rails[instance, net] = block.rectangle("met4", left, rail.bottom, right, rail.top)
    for net, xs in straps.items():
        for x in xs:
            strap = block.rectangle("met5", x - STRAP // 2, 0, x + STRAP // 2, top)
            for instance, _ in tiers:
                overlap = rails[instance, net] & strap
                cut_array(block, "via4", overlap, VIA4, R["via4.2"], max(R["via4.4"], R["m5.3"]))
        block.port(net, "met5", db.Box(xs[0] - STRAP // 2, 0, xs[0] + STRAP // 2, PORT_LENGTH))
    outline = block.bbox()
    block.rectangle("hvi", left, 0, right, top)
    block.rectangle("boundary", outline.left, outline.bottom, outline.right, outline.top)
    block.rails = {net: db.Box(xs[0] - STRAP // 2, 0, xs[0] + STRAP // 2, top) for net, xs in straps.items()}
    return block
