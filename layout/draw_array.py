# Draws lector_cell, ref6t_cell and bitcell_array from the kit's PCells.
# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/draw_array.py -rd out=build/layout
import os

import pya

# device sizes of cells/lector_cell.spice, cells/ref6t_cell.spice and cells/bitcell_array.spice (w, l in um, fingers)
SIZES = {
    "pull_up": ("pmos", 0.15, 1.0, 1),
    "lct_p": ("pmos", 0.3, 0.5, 1),
    "lct_n": ("nmos", 0.3, 0.13, 1),
    "pull_down": ("nmos", 0.3, 0.13, 1),
    "write_access": ("nmos", 0.3, 0.13, 1),
    "read_access": ("nmos", 0.3, 0.13, 1),
    "read_data": ("nmos", 0.3, 0.13, 1),
    "footer": ("nmos", 10.0, 0.13, 10),
    "clamp": ("nmos", 4.0, 0.5, 4),
}

WORDS = 16
BITS = 16
TIE_EVERY = 4  # cell columns between tie columns, so that every N+ area is well within 20 um of a substrate tie

OUT = globals().get("out") or "build/layout"

# layers of the kit's layer table
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
LABEL = 25

GRID = 0.005
RAIL = 0.26          # vdd and vgnd rails on Metal1, shared by mirrored rows
PAIR = 0.41          # Metal2 to Metal4 track pitch

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def centred(cell, layer, x, y, width, height):
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(cell, metal, text, x, y):
    cell.shapes(layout.layer(METAL[metal][0], LABEL)).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))


def via(cell, x, y, bottom, top, horizontal=None, bare=()):
    """Via stack from metal bottom to metal top at (x, y), with pads that meet the minimum areas.
    Metals in bare get no pad, where a wire already encloses the via."""
    for metal in range(bottom, top):
        centred(cell, VIA[metal], x, y, 0.19, 0.19)
    for metal in range(bottom, top + 1):
        if metal in bare:
            continue
        if metal == 1:
            size = (0.31, 0.31)
        else:
            size = (0.5, 0.29) if (horizontal or {}).get(metal, True) else (0.29, 0.5)
        centred(cell, METAL[metal], x, y, *size)


def poly_contact(cell, x, y, along_y=False):
    centred(cell, CONT, x, y, 0.16, 0.16)
    centred(cell, POLY, x, y, 0.3, 0.3)
    centred(cell, METAL[1], x, y, *((0.16, 0.26) if along_y else (0.26, 0.16)))


_pcells = {}


def pcell(role):
    kind, width, length, fingers = SIZES[role]
    key = (kind, width, length, fingers)
    if key not in _pcells:
        _pcells[key] = layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "ng": fingers})
    return _pcells[key]


def shapes_of(cell, layer):
    found = []
    iterator = cell.begin_shapes_rec(layout.layer(*layer))
    while not iterator.at_end():
        if not iterator.shape().is_text():
            found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


class Device:
    """A PCell with its channel along y (upright) or along x, placed by the lower left corner of its activ."""

    def __init__(self, role, x, y, upright=True):
        self.role, self.cell, self.upright = role, pcell(role), upright
        rotation = pya.DTrans(pya.DTrans.R90) if upright else pya.DTrans()
        area = [one.transformed(rotation) for one in shapes_of(self.cell, ACTIV)]
        extent = sum(area[1:], area[0].dup())
        self.trans = pya.DTrans(snap(x - extent.left), snap(y - extent.bottom)) * rotation
        along = (lambda one: one.center().y) if upright else (lambda one: one.center().x)
        rows = {}
        for one in shapes_of(self.cell, CONT):
            placed = one.transformed(self.trans)
            rows.setdefault(round(along(placed), 3), pya.DBox())
            rows[round(along(placed), 3)] += placed
        self.contacts = [rows[key] for key in sorted(rows)]
        self.gates = sorted({str(one): one for one in (one.transformed(self.trans) for one in shapes_of(self.cell, POLY))}.values(), key=along)
        self.activ = pya.DBox(extent.left, extent.bottom, extent.right, extent.top).moved(pya.DVector(snap(x - extent.left), snap(y - extent.bottom)))

    def place(self, parent):
        parent.insert(pya.DCellInstArray(self.cell.cell_index(), self.trans))
        return self


def stack(parent, roles, x, y):
    """Upright devices in series from y upwards, each sharing its lower contact with the device below.
    With no parent the devices are only planned."""
    devices = [Device(roles[0], x, y)]
    for role in roles[1:]:
        probe, below = Device(role, x, 0), devices[-1].contacts[-1]
        devices.append(Device(role, x + below.left - probe.contacts[0].left, below.bottom - probe.contacts[0].bottom))
    widths = {SIZES[role][1] for role in roles}
    if max(widths) > 0.3 and len(widths) > 1:
        raise SystemExit(f"stacked devices share contacts, so {', '.join(roles)} need equal widths or widths up to 0.3 um")
    for one in devices if parent else []:
        one.place(parent)
    return devices


# Bit cell floor plan, in um from the middle of the vgnd rail at the cell's left edge.
# Each inverter is one upright strip (N stack below, P stack above, q between them), and
# the right half is the left half mirrored. Metal1 and poly wire each half, Metal2 crosses
# q and qb between the halves, Metal3 carries the bitlines and Metal4 the word lines.
BOTTOM = 0.11        # lowest activ, so that mirrored rows keep the activ space
ACCESS_X = 0.67      # left edge of the write access device
STRIP_X = ACCESS_X + 0.85
ACCESS_Y = 0.27      # keeps the bitline via clear of the vgnd rail


class Floorplan:
    def __init__(self, lector=True):
        self.lector = lector
        self.n_roles = ["pull_down", "lct_n"] if lector else ["pull_down"]
        self.p_roles = ["lct_p", "pull_up"] if lector else ["pull_up"]
        self.n_stack = stack(None, self.n_roles, STRIP_X, BOTTOM)
        self.access = Device("write_access", ACCESS_X, ACCESS_Y)
        well_gap = 0.62  # n-well space to N+ plus n-well enclosure of P+
        self.p_bottom = snap(max(self.n_stack[-1].activ.top, self.access.activ.top) + well_gap)
        self.p_stack = stack(None, self.p_roles, STRIP_X, self.p_bottom)
        self.height = snap(max(one.activ.top for one in self.p_stack) + 0.105)
        self.strip_right = max(one.activ.right for one in self.n_stack + self.p_stack)
        if self.strip_right - STRIP_X > 0.305:
            raise SystemExit("the inverter strip is planned for devices up to 0.3 um wide")
        self.qb_route = snap(min(self.p_stack[0].contacts[0].center().y - 0.05, self.p_stack[-1].gates[0].bottom - 0.33))
        self.q_route = snap(self.qb_route - PAIR)
        self.loop = STRIP_X + 0.935
        self.read_x = STRIP_X + 1.425
        self.read = stack(None, ["read_data", "read_access"], self.read_x, BOTTOM) if lector else []
        self.centre = STRIP_X + (1.72 if lector else 1.3)
        self.width = snap(2 * self.centre)
        self.wwl = snap(self.access.gates[0].center().y)
        self.rwl = snap(self.read[1].gates[0].center().y + 0.1) if lector else None


def half(plan, name):
    """One inverter with its write access device, drawn as the left half of the cell."""
    cell = layout.create_cell(name)
    n_stack = stack(cell, plan.n_roles, STRIP_X, BOTTOM)
    p_stack = stack(cell, plan.p_roles, STRIP_X, plan.p_bottom)
    vgnd, q_low = n_stack[0].contacts[0], n_stack[-1].contacts[-1]
    q_high, vdd = p_stack[0].contacts[0], p_stack[-1].contacts[-1]
    pull_down, pull_up = n_stack[0].gates[0], p_stack[-1].gates[0]
    left, right = STRIP_X, plan.strip_right

    # rails and the drain between the stacks
    box(cell, METAL[1], left, 0, right, vgnd.center().y)
    box(cell, METAL[1], left, vdd.center().y, right, plan.height)
    box(cell, METAL[1], left, q_low.center().y, right, max(q_high.top + 0.05, plan.qb_route + 0.155))

    if plan.lector:
        lcts(cell, n_stack, p_stack)

    # pull-up and pull-down gates joined by a poly loop on the inner side
    loop = plan.loop
    box(cell, POLY, pull_down.right, pull_down.bottom, loop + 0.13, pull_down.top)
    box(cell, POLY, pull_up.right, pull_up.bottom, loop + 0.13, pull_up.top)
    box(cell, POLY, loop, pull_down.bottom, loop + 0.13, pull_up.top)

    # write access device, gate contact and word-line stack on the outer side
    access = Device("write_access", ACCESS_X, ACCESS_Y).place(cell)
    gate, top = access.gates[0], access.contacts[1]
    box(cell, POLY, ACCESS_X - 0.57, gate.bottom, gate.left, gate.top)
    poly_contact(cell, ACCESS_X - 0.42, gate.center().y)
    via(cell, ACCESS_X - 0.42, gate.center().y, 1, 4, horizontal={2: False, 3: False}, bare=(4,))
    box(cell, METAL[1], top.center().x - 0.15, top.center().y, top.center().x + 0.15, plan.q_route)
    return cell


def lcts(cell, n_stack, p_stack):
    """Gates of the two LECTOR devices, each wired from the node between the other pair."""
    left = STRIP_X
    x2, x1 = n_stack[0].contacts[1], p_stack[0].contacts[1]
    lct_n, lct_p = n_stack[1].gates[0], p_stack[0].gates[0]

    # NMOS LCT gate from x1, on the outer side
    # the contact sits a little above the gate to keep clear of the access gate
    poly_contact(cell, left - 0.26, lct_n.center().y + 0.05, along_y=True)
    box(cell, METAL[1], left - 0.34, lct_n.center().y - 0.08, left - 0.18, x1.top)
    box(cell, METAL[1], left - 0.34, x1.bottom, left + 0.15, x1.top)

    # PMOS LCT gate from x2, on the inner side
    box(cell, POLY, lct_p.right, lct_p.bottom, left + 0.5, lct_p.top)
    poly_contact(cell, left + 0.56, lct_p.center().y, along_y=True)
    box(cell, METAL[1], left + 0.48, x2.bottom, left + 0.64, lct_p.center().y + 0.13)
    box(cell, METAL[1], left + 0.15, x2.bottom, left + 0.64, x2.top)


def tile(plan, halves, name, replica=False):
    """One bit cell: two mirrored halves, the read port between them and the wiring across.
    The replica row's cells leave the bitline vias off."""
    cell = layout.create_cell(name)
    width, height = plan.width, plan.height
    cell.insert(pya.DCellInstArray(halves.cell_index(), pya.DTrans()))
    cell.insert(pya.DCellInstArray(halves.cell_index(), pya.DTrans(pya.DTrans.M90, width, 0)))

    def mirrored(x):
        return width - x

    access = plan.access
    bitline_x = access.contacts[0].center().x
    bitline_y = access.contacts[0].center().y
    access_top_x = access.contacts[1].center().x
    strip_x = STRIP_X + 0.15
    loop_x = plan.loop + 0.115  # contacts sit off the loop's centre, clear of the PMOS LCT gate contact

    # rails and the n-well
    box(cell, METAL[1], 0, -RAIL / 2, width, RAIL / 2)
    box(cell, METAL[1], 0, height - RAIL / 2, width, height + RAIL / 2)
    box(cell, NWELL, 0, plan.p_bottom - 0.31, width, height)

    # q from the left strip to the right loop, passing the bl access device
    y = plan.q_route
    via(cell, access_top_x, y, 1, 2, bare=(2,))
    via(cell, strip_x, y, 1, 2, bare=(1, 2))
    poly_contact(cell, mirrored(loop_x), y)
    via(cell, mirrored(loop_x), y, 1, 2, bare=(2,))
    box(cell, METAL[2], access_top_x - 0.15, y - 0.1, mirrored(loop_x) + 0.15, y + 0.1)

    # qb from the right strip to the left loop and the blb access device
    y = plan.qb_route
    x = mirrored(access_top_x)
    box(cell, METAL[1], x - 0.15, plan.q_route, x + 0.15, y)
    via(cell, x, y, 1, 2, bare=(2,))
    via(cell, mirrored(strip_x), y, 1, 2, bare=(1, 2))
    poly_contact(cell, loop_x, y)
    via(cell, loop_x, y, 1, 2, bare=(2,))
    box(cell, METAL[2], loop_x - 0.15, y - 0.1, x + 0.15, y + 0.1)

    box(cell, METAL[4], 0, plan.wwl - 0.1, width, plan.wwl + 0.1)
    for x in (bitline_x, mirrored(bitline_x)):
        box(cell, METAL[1], x - 0.15, bitline_y - 0.105, x + 0.15, bitline_y + 0.21)
        if not replica:
            via(cell, x, bitline_y, 1, 3, horizontal={2: False, 3: False}, bare=(1, 3))
    if plan.lector:
        read_port(plan, cell, replica)
    return cell


def read_port(plan, cell, replica):
    """Read stack between the halves, its data gate straight from the left loop."""
    read_data, read_access = stack(cell, ["read_data", "read_access"], plan.read_x, BOTTOM)
    vgnd, rx, rbl = read_data.contacts[0], read_data.contacts[1], read_access.contacts[1]
    data_gate, access_gate = read_data.gates[0], read_access.gates[0]
    box(cell, METAL[1], plan.read_x, 0, read_data.activ.right, vgnd.center().y)
    box(cell, POLY, plan.loop, data_gate.bottom, data_gate.left, data_gate.top)
    box(cell, METAL[1], plan.read_x, rx.center().y - 0.155, read_data.activ.right, rx.center().y + 0.155)

    contact_x = read_access.activ.right + 0.315
    poly_contact(cell, contact_x, access_gate.center().y)
    box(cell, METAL[1], contact_x - 0.13, access_gate.center().y - 0.08, plan.read_x + 1.05, access_gate.center().y + 0.08)
    via(cell, plan.read_x + 0.9, plan.rwl, 1, 4, horizontal={2: False, 3: False}, bare=(4,))
    box(cell, METAL[4], 0, plan.rwl - 0.1, plan.width, plan.rwl + 0.1)
    centred(cell, METAL[1], rbl.center().x, rbl.center().y, 0.31, 0.31)
    if not replica:
        via(cell, rbl.center().x, rbl.center().y, 1, 3, bare=(1, 3))


def bitline_xs(plan):
    bitline = plan.access.contacts[0].center().x
    found = {"bl": bitline, "blb": plan.width - bitline}
    if plan.lector:
        found["rbl"] = plan.read[1].contacts[1].center().x
    return found


TIE_WIDTH = 1.9


def tie(plan, name):
    """A tie column's piece of one row: substrate tie, n-well tie on the vdd rail, and straps
    for vss, vgnd and vdd on Metal2 that join the rows."""
    cell = layout.create_cell(name)
    height = plan.height
    box(cell, METAL[1], 0, -RAIL / 2, TIE_WIDTH, RAIL / 2)
    box(cell, METAL[1], 0, height - RAIL / 2, TIE_WIDTH, height + RAIL / 2)
    box(cell, NWELL, 0, plan.p_bottom - 0.31, TIE_WIDTH, height)
    box(cell, METAL[4], 0, plan.wwl - 0.1, TIE_WIDTH, plan.wwl + 0.1)
    if plan.rwl:
        box(cell, METAL[4], 0, plan.rwl - 0.1, TIE_WIDTH, plan.rwl + 0.1)

    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.3u", "l": "0.78u"})
    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "0.78u", "l": "1.0u"})
    cell.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(0.25, 0.25)))
    cell.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(1.11, snap(height - 0.5))))

    for x, y in ((0.4, 0.64), (0.95, 0), (1.5, height)):
        via(cell, x, y, 1, 2, bare=(1, 2) if y != 0.64 else (2,))
        box(cell, METAL[2], x - 0.15, -0.15, x + 0.15, height + 0.15)
    return cell


def alone(plan, cell_tile, name):
    """A cell on its own for DRC, LVS and its area: one tile, its bitline pieces, labels and a tie strip."""
    cell = layout.create_cell(name)
    cell.insert(pya.DCellInstArray(cell_tile.cell_index(), pya.DTrans()))
    for port, x in bitline_xs(plan).items():
        box(cell, METAL[3], x - 0.12, 0, x + 0.12, plan.height)
        label(cell, 3, port, x, plan.height / 2)
    label(cell, 4, "wwl", plan.width / 2, plan.wwl)
    if plan.rwl:
        label(cell, 4, "rwl", plan.width / 2, plan.rwl)
    label(cell, 1, "vss", plan.width / 2, 0)
    label(cell, 1, "vdd", plan.width / 2, plan.height)
    cell.insert(pya.DCellInstArray(tie(plan, name + "_tie").cell_index(), pya.DTrans(plan.width, 0)))

    # One n-well rectangle over the cell and its strip that reaches 1 um past the n-well
    # tie's buried layer, as the array's shared wells do. The lector cell's own wells are
    # just over 3 um tall, so the kit's deck grows a buried layer under them, which met the
    # tie's own in a notch (NBL.b) or a neck under 1 um (NBL.a).
    margin = round(1.0 / layout.dbu)
    well = pya.Region(cell.begin_shapes_rec(layout.layer(*NWELL))).bbox()
    well += pya.Region(cell.begin_shapes_rec(layout.layer(*NBULAY))).bbox().enlarged(margin, margin)
    cell.shapes(layout.layer(*NWELL)).insert(well)

    if plan.lector:
        label(cell, 1, "sub", plan.width + 0.4, 0.64)
    else:
        # the 6T cell's bodies are its vss
        box(cell, METAL[1], plan.width + 0.32, 0, plan.width + 0.48, 0.64)
    return cell


def column_xs(plan):
    """Left edges of the cell columns and of the tie columns, from the array's left edge."""
    cells, ties, x = [], [], 0.0
    for column in range(BITS):
        if column % TIE_EVERY == 0:
            ties.append(x)
            x += TIE_WIDTH
        cells.append(x)
        x += plan.width
    ties.append(x)
    return cells, ties, x + TIE_WIDTH


def row_trans(plan, row):
    """Odd rows are mirrored, so that neighbours share the vdd and vgnd rails."""
    if row % 2:
        return pya.DTrans(pya.DTrans.M0, 0, snap((row + 1) * plan.height))
    return pya.DTrans(0, snap(row * plan.height))


def footer(plan, cell, x, bus_y):
    """Footer and clamp under row 0: drains up to the vgnd rail, sources down to the vss bus, gates joined by a poly bar."""
    top = -0.5
    for role, name in (("footer", "foot"), ("clamp", None)):
        device = Device(role, x, 0, upright=False)
        device = Device(role, x, top - device.activ.height(), upright=False).place(cell)
        for index, contact in enumerate(device.contacts):
            if index % 2:
                box(cell, METAL[1], contact.left, contact.top, contact.right, 0)
            else:
                box(cell, METAL[1], contact.left, bus_y, contact.right, contact.bottom)
        bar_top = min(gate.bottom for gate in device.gates)
        box(cell, POLY, x - 0.6, bar_top - 0.2, device.activ.right, bar_top)
        poly_contact(cell, x - 0.45, bar_top - 0.1)
        if name:
            box(cell, METAL[1], x - 0.58, bar_top - 0.18, x - 0.32, bar_top + 0.3)
            label(cell, 1, name, x - 0.45, bar_top + 0.2)
        else:
            # the clamp is diode connected: gate to vgnd
            box(cell, METAL[1], x - 0.53, bar_top - 0.18, x - 0.37, 0)
        x = device.activ.right + 2.0
    return x


def array(plan, cell_tile, replica_tile, tie_cell):
    cell = layout.create_cell("bitcell_array")
    cells, ties, width = column_xs(plan)
    rows = WORDS + 1
    for row in range(rows):
        trans = row_trans(plan, row)
        for x in cells:
            cell.insert(pya.DCellInstArray((replica_tile if row == WORDS else cell_tile).cell_index(), pya.DTrans(x, 0) * trans))
        for x in ties:
            cell.insert(pya.DCellInstArray(tie_cell.cell_index(), pya.DTrans(x, 0) * trans))
    # The top row's n-well is extended as far as a mirrored row would take it, so that the buried
    # layer that the deck derives from the well covers the edge row's well ties as it does inside.
    top = rows * plan.height
    box(cell, NWELL, 0, top, width, top + plan.height - plan.p_bottom + 0.31)

    # vss bus under the footer, with its own substrate ties
    bus_y = -3.2
    box(cell, METAL[1], 0, bus_y - 0.5, width, bus_y)
    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})
    for x in ties:
        cell.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(snap(x + 0.5), bus_y - 0.64)))
    for x in ties:
        box(cell, METAL[2], x + 0.25, bus_y - 0.45, x + 0.55, 0)
        via(cell, x + 0.4, bus_y - 0.25, 1, 2, bare=(1, 2))
    footer(plan, cell, cells[1], bus_y)

    # bitlines on Metal3, from the bottom edge up to the last addressed row
    for column, x in enumerate(cells):
        for port, offset in bitline_xs(plan).items():
            box(cell, METAL[3], x + offset - 0.12, bus_y - 0.5, x + offset + 0.12, WORDS * plan.height)
            label(cell, 3, f"{port}{column}", x + offset, bus_y - 0.4)

    # ports
    for row in range(rows):
        trans = row_trans(plan, row)
        prefix, suffix = ("rep_", "") if row == WORDS else ("", str(row))
        for port, y in (("wwl", plan.wwl), ("rwl", plan.rwl)):
            label(cell, 4, f"{prefix}{port}{suffix}", 0.2, trans.trans(pya.DPoint(0, y)).y)
    label(cell, 1, "vdd", 0.2, top)
    label(cell, 1, "vss", 0.2, bus_y - 0.25)

    # The replica cells touch no port of their own, so their latch nodes are named here to let
    # benches set their state. Otherwise any replica cell matches any other and the nodes go unnamed.
    y = WORDS * plan.height + (plan.n_stack[-1].contacts[-1].center().y + plan.q_route) / 2
    for column, x in enumerate(cells):
        label(cell, 1, f"xrep_{column}_q", x + STRIP_X + 0.15, y)
        label(cell, 1, f"xrep_{column}_qb", x + plan.width - STRIP_X - 0.15, y)
    return cell


os.makedirs(OUT, exist_ok=True)
for lector, name in ((True, "lector_cell"), (False, "ref6t_cell")):
    plan = Floorplan(lector)
    halves = half(plan, name + "_half")
    cell_tile = tile(plan, halves, name + "_tile")
    alone(plan, cell_tile, name).write(os.path.join(OUT, name + ".gds"))
    print(f"{name} pitch {plan.width:.3f} x {plan.height:.3f} um")
    if lector:
        whole = array(plan, cell_tile, tile(plan, halves, "lector_replica", replica=True), tie(plan, "array_tie"))
        whole.write(os.path.join(OUT, "bitcell_array.gds"))
        print(f"bitcell_array {whole.dbbox().width():.3f} x {whole.dbbox().height():.3f} um")
