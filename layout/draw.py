import os
import shutil
import sys
import tempfile

import klayout.db as db

import netlist

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "python")

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_LABEL = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_LABEL = (50, 25)
VIA4 = (66, 0)
METAL4_PIN = (50, 2)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
THICKGATEOX = (44, 0)

# kit rules (um)
CONT_SIZE = 0.16
CONT_TO_ACTIV = 0.14          # Cnt.e, gate contact
POLY_OVER_CONT = 0.07         # Cnt.d
VIA_SIZE = 0.19               # V1.a, Vn.a
M1_VIA_PAD = 0.29             # V1.c1 on every side
M1_MIN_AREA = 0.09            # M1.d
M1_MIN_AREA_PAD = 0.31        # M1.d, a lone pad
MN_MIN_AREA_PAD = 0.4         # Mn.d, a lone pad on Metal2 to Metal4
TOPVIA1_SIZE = 0.42           # TV1.a
TOPVIA1_M5_PAD = 1.0          # TV1.c 0.1
TOPVIA1_TM1_ENCLOSURE = 0.42  # TV1.d
TOPMETAL1_TAB = 2.0           # TM1.a 1.64
WELL_SPACE_OTHER_NET = 1.8    # NW.b1
WIDE_SPACE = 0.6              # Mn.f beside plates wider than 10 um

# own pitches (um)
STRAP = 0.3
LANE = 0.3
LANE_WIDE = 2.0               # 4 mA at 2 mA/um on Metal3 and Metal4
STRAP_OUTPUT = 0.5
VIA_PITCH = 0.41              # V1.b, Vn.b 0.22
VIA_ARRAY_PITCH = 0.48        # Vn.b1 0.29 in arrays over 3 x 3
VIA_ENCLOSURE = 0.05          # Vn.c1 on one pair of sides
LANE_SPACE = 0.4
LANE_END_GAP = 1.0
LANE_MIN_RUN = 0.3            # Mn.d with the strap ends
PIECE_GAP = 1.0
TIE_WIDTH = 1.0               # ntap1 below 1 um fails NBL.a
TIE_GAP = 1.0
TIE_OVERHANG = 1.2
TIE_END = 0.2
TIE_STRAP_OFFSET = 0.9
GATE_END = 0.18               # the PCell's poly end past Activ
WELL_MARGIN = 1.0
GROUP_GAP = WELL_SPACE_OTHER_NET + TIE_OVERHANG + 2 * WELL_MARGIN + 0.2
ROW_GAP = GROUP_GAP


# poly resistors, whose third net is the substrate
RESISTORS = ("rppd", "rhigh")


def load_kit():
    """Register the kit's PCell library SG13_dev, once."""
    if "sg13g2_pycell_lib" in sys.modules:
        return
    if not os.path.isdir(KIT):
        raise SystemExit(f"no kit PCell library at {KIT} (is PDK_ROOT set?)")
    sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
    # the library writes and deletes fixed file names in the temp folder while
    # it loads, so two drawings started at once break each other. each load
    # gets a folder of its own
    private = tempfile.mkdtemp(prefix="sg13g2_pycells_")
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = None
        shutil.rmtree(private, ignore_errors=True)


def um(value):
    return f"{value:g}u"


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def piece(devices, dummies, name):
    """(name, kind, drain, gate, source, bulk, w, l, fingers) of one drawn piece.
    A dummy has every terminal on its net and one finger of the unit it copies."""
    if name in dummies:
        net, like = dummies[name]
        unit = devices[like]
        return (name, unit.kind[0], net, net, net, net, snap(unit.params["w"] / unit.fingers),
                unit.params["l"], 1)
    device = devices[name]
    return (name, device.kind[0], *device.nets, device.params["w"], device.params["l"],
            device.fingers)


def chain_order(devices, chain):
    """The nets at the two ends of a chain of segments in series. Each inner
    node is only jumpered, so it must join exactly its two segments."""
    uses = {}
    for device in devices.values():
        for net in device.nets[:2] if device.kind in RESISTORS else device.nets:
            uses[net] = uses.get(net, 0) + 1
    ends = [devices[name].nets[:2] for name in chain]
    if len(chain) == 1:
        return chain, ends[0]
    joints = []
    for (first, second), pair in zip(zip(chain, chain[1:]), zip(ends, ends[1:])):
        shared = set(pair[0]) & set(pair[1])
        if len(shared) != 1:
            raise SystemExit(f"{first} and {second} are not in series")
        joint = shared.pop()
        if uses[joint] != 2:
            raise SystemExit(f"the joint {joint} of {first} and {second} reaches other devices")
        joints.append(joint)
    first_net = next(net for net in ends[0] if net != joints[0])
    last_net = next(net for net in ends[-1] if net != joints[-1])
    return chain, (first_net, last_net)


def lane_spans(straps, trunks):
    """The run of each net's lane in one channel, from its first strap to its
    last and over its trunk (net: (x, width)) where it has one, at least
    LANE_MIN_RUN long."""
    spans = {}
    for net, x, *_ in straps:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        if net in trunks:
            x, width = trunks[net]
            reach = max(0.0, width / 2 - STRAP / 2)
            low, high = min(low, x - reach), max(high, x + reach)
        spans[net] = (low, max(high, low + LANE_MIN_RUN))
    return spans


def read_block(path, cell, script):
    """The devices of one block's subcircuit by name, and its ports."""
    try:
        subckts = netlist.read([path])
    except (OSError, netlist.NetlistError) as error:
        raise SystemExit(f"{script}: {error}")
    if cell not in subckts:
        raise SystemExit(f"{script}: {path} has no subcircuit {cell}")
    devices = {}
    for device in subckts[cell].devices:
        if device.name in devices:
            raise SystemExit(f"{script}: {device.where}: {device.name} is defined twice")
        devices[device.name] = device
    return devices, list(subckts[cell].ports)


def check_places(devices, placed, dummies, script):
    """placed lists (name, kind) for every piece of a drawing, dummies too.
    Every netlist device must be drawn exactly once as its own kind, every
    dummy must copy a netlist unit of the kind of its row, and nothing else
    may be drawn."""
    wanted = {}
    problems = []
    for name, kind in placed:
        if name in dummies:
            like = dummies[name][1]
            if like not in devices or devices[like].kind != kind:
                problems.append(f"dummy {name} copies {like}, not a {kind} of the netlist")
        else:
            wanted.setdefault(name, []).append(kind)
    for name, kinds in sorted(wanted.items()):
        if name not in devices:
            problems.append(f"{name} is placed but is not in the netlist")
        elif len(kinds) > 1:
            problems.append(f"{name} is placed {len(kinds)} times")
        elif devices[name].kind != kinds[0]:
            problems.append(f"{name} is a {devices[name].kind} placed as a {kinds[0]}")
    for name in sorted(set(devices) - set(wanted)):
        problems.append(f"{name} ({devices[name].where}) has no place in the drawing")
    for name, device in devices.items():
        if device.kind in RESISTORS and (device.nets[2] != "vss" or device.params.get("b", 0)):
            problems.append(f"{name} must be a straight {device.kind} on vss")
    if problems:
        raise SystemExit(f"{script}: the drawing does not match the netlist\n  "
                         + "\n  ".join(problems))


class Drawing:
    """One cell drawn from kit PCells. Every terminal leaves a strap record
    (net, x, y from, width, vias), which the cell's script carries up to its lanes."""

    def __init__(self, name, devices, dummies=None, heavy_nets=()):
        load_kit()
        self.devices = devices
        self.dummies = dummies or {}
        self.heavy_nets = set(heavy_nets)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.cells = {}
        self.layers = {}
        self.straps = []

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x0, y0, x1, y1):
        self.top.shapes(self.layer(spec)).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, spec, x, y, size):
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, specs, text, x, y):
        for spec in specs:
            self.top.shapes(self.layer(spec)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"no PCell {name} in SG13_dev")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, trans):
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def shapes_of(self, cell, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return []
        return sorted((s.dbox for s in cell.shapes(index).each() if not s.is_text()),
                      key=lambda b: (b.left, b.bottom))

    # contacts
    def via1(self, x, y, pad=M1_VIA_PAD):
        self.square(METAL1, x, y, pad)
        self.square(VIA1, x, y, VIA_SIZE)

    def gate_contact(self, x, y):
        self.square(CONT, x, y, CONT_SIZE)
        self.via1(x, y, M1_MIN_AREA_PAD)

    def stack_to_metal5(self, x, y):
        self.via1(x, y)
        for metal, via in ((METAL2, VIA2), (METAL3, VIA3), (METAL4, VIA4)):
            self.square(metal, x, y, MN_MIN_AREA_PAD)
            self.square(via, x, y, VIA_SIZE)

    def via_array(self, spec, x, y, width, height):
        across = max(1, int((width - 2 * VIA_ENCLOSURE - VIA_SIZE) / VIA_ARRAY_PITCH) + 1)
        up = max(1, int((height - 2 * VIA_ENCLOSURE - VIA_SIZE) / VIA_ARRAY_PITCH) + 1)
        for column in range(across):
            for row in range(up):
                self.square(spec, x + (column - (across - 1) / 2) * VIA_ARRAY_PITCH,
                            y + (row - (up - 1) / 2) * VIA_ARRAY_PITCH, VIA_SIZE)

    # transistors
    def mos_cell(self, name, kind, w, l, fingers):
        """The kit's MOS PCell with its Activ box, gates, source and drain
        strips and finger width, refused unless it drew what the netlist names."""
        cell = self.pcell("nmosHV" if kind == "n" else "pmosHV",
                          {"w": um(w), "l": um(l), "ng": fingers})
        activ = db.DBox()
        for shape in self.shapes_of(cell, ACTIV):
            activ += shape
        gates = self.shapes_of(cell, GATPOLY)
        strips = [s for s in self.shapes_of(cell, METAL1) if s.height() > 0.5 * activ.height()]
        finger = snap(activ.height())
        if (abs(finger - w / fingers) > 0.005 or len(gates) != fingers
                or len(strips) != fingers + 1):
            raise SystemExit(f"unexpected {kind}mos PCell for {name} w={w} l={l} ng={fingers}")
        return cell, activ, gates, strips, finger

    def mos(self, name, kind, w, l, fingers, x, y, nets):
        cell, activ, gates, strips, finger = self.mos_cell(name, kind, w, l, fingers)
        dx, dy = x - activ.left, y - activ.bottom
        self.place(cell, db.DTrans(db.DVector(dx, dy)))

        drain, gate, source = nets
        top = y + finger
        heavy = bool(self.heavy_nets & {drain, source})
        for index, strip in enumerate(strips):
            cx = strip.center().x + dx
            net = source if index % 2 == 0 else drain
            if heavy:
                # a column of vias runs the whole strip, so Metal1 carries no more
                # than a contact's share, and the via pads widen the strip end to end
                count = max(2, int((finger - M1_VIA_PAD) / VIA_PITCH) + 1)
                lowest = top - M1_VIA_PAD / 2 - (count - 1) * VIA_PITCH
                self.box(METAL1, cx - M1_VIA_PAD / 2,
                         min(strip.bottom + dy, lowest - M1_VIA_PAD / 2),
                         cx + M1_VIA_PAD / 2, max(strip.top + dy, top))
                for step in range(count):
                    self.square(VIA1, cx, lowest + step * VIA_PITCH, VIA_SIZE)
                self.straps.append((net, cx, lowest, STRAP_OUTPUT, 2))
            else:
                # a strip shorter than about 0.33 um leaves its via pad under M1.d
                pad = M1_VIA_PAD
                if pad * pad + max(0.0, finger - pad) * strip.width() < M1_MIN_AREA:
                    pad = M1_MIN_AREA_PAD
                self.via1(cx, top - M1_VIA_PAD / 2, pad)
                self.straps.append((net, cx, top - M1_VIA_PAD / 2, STRAP, 1))
        gy = top + max(CONT_TO_ACTIV, GATE_END + POLY_OVER_CONT) + CONT_SIZE / 2
        self.box(GATPOLY, gates[0].left + dx, top + GATE_END, gates[-1].right + dx,
                 gy + CONT_SIZE / 2 + POLY_OVER_CONT)
        gx = gates[0].center().x + dx
        self.gate_contact(gx, gy)
        self.straps.append((gate, gx, gy, STRAP, 1))
        return activ.width()

    def tie(self, kind, x0, x1, y, net):
        cell = self.pcell("ptap1" if kind == "n" else "ntap1",
                          {"w": um(x1 - x0), "l": um(TIE_WIDTH)})
        self.place(cell, db.DTrans(db.DVector(x0, y)))
        sx = x0 + TIE_OVERHANG - TIE_STRAP_OFFSET
        self.via1(sx, y + TIE_WIDTH / 2)
        self.straps.append((net, sx, y + TIE_WIDTH / 2, STRAP, 1))

    # one row of one kind over its tie strip, pmos groups of one bulk in a well each
    def mos_row(self, kind, names, x0, y):
        pieces = [piece(self.devices, self.dummies, name) for name in names]
        tallest = max(snap(w / fingers) for *_, w, _, fingers in pieces)
        x = x0
        groups = []
        for part in pieces:
            bulk = part[5]
            if groups and (kind == "n" or groups[-1][0] == bulk):
                x += PIECE_GAP
            elif groups:
                x += GROUP_GAP
            if not groups or (kind == "p" and groups[-1][0] != bulk):
                groups.append([bulk, x, x])
            name, _, drain, gate, source, _, w, l, fingers = part
            width = self.mos(name, kind, w, l, fingers, x, y, (drain, gate, source))
            x += width
            groups[-1][2] = x

        tie_y = y - TIE_GAP - TIE_WIDTH
        if kind == "n":
            self.tie("n", groups[0][1] - TIE_OVERHANG, x + TIE_END, tie_y, "vss")
        else:
            for bulk, start, end in groups:
                self.tie("p", start - TIE_OVERHANG, end + TIE_END, tie_y, bulk)
                self.box(NWELL, start - TIE_OVERHANG - WELL_MARGIN, tie_y - WELL_MARGIN,
                         end + WELL_MARGIN, y + tallest + WELL_MARGIN)
        return x, y + tallest + WELL_MARGIN

    # rows side by side under one thick-oxide box
    def tier(self, rows, y, x=0.0):
        left = x
        top = y
        for index, (kind, names) in enumerate(rows):
            if index:
                x += ROW_GAP
            x, row_top = self.mos_row(kind, names, x, y)
            top = max(top, row_top)
        tie_y = y - TIE_GAP - TIE_WIDTH
        self.box(THICKGATEOX, left - TIE_OVERHANG - WELL_MARGIN - 0.5, tie_y - WELL_MARGIN - 0.5,
                 x + WELL_MARGIN + 0.5, top + 0.5)
        return top

    # one horizontal rppd segment, body from x to x + length over y to y + w
    def rppd(self, length, w, x, y):
        cell = self.pcell("rppd", {"w": um(w), "l": um(length), "b": 0})
        trans = db.DTrans(db.DTrans.R270, db.DVector(x, y + w))
        self.place(cell, trans)
        heads = sorted((head.transformed(trans) for head in self.shapes_of(cell, METAL1)),
                       key=lambda b: b.left)
        return heads[0], heads[-1]

    def jumper(self, first, second):
        self.box(METAL1, min(first.left, second.left), min(first.bottom, second.bottom),
                 max(first.right, second.right), max(first.top, second.top))
