import math
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# device sizes and nets, typed from ip/wd_fc, wd_ab, wd_out and wd_comp
# name: (kind, drain, gate, source, bulk, w, l, fingers)
MOS = {
    "xmnb": ("n", "ib", "ib", "vss", "vss", 11.2, 7, 1),
    "xmnbp": ("n", "vbp", "ib", "vss", "vss", 11.2, 7, 1),
    "xmpb": ("p", "vbp", "vbp", "vdd", "vdd", 2, 4, 1),
    "xmpcn": ("p", "vcn", "vbp", "vdd", "vdd", 1, 4, 1),
    "xmncb": ("n", "vcn", "vcn", "scn", "vss", 1.6, 1, 1),
    "xmncp": ("n", "vcp", "ib", "vss", "vss", 5.6, 7, 1),
    "xmpcb": ("p", "vcp", "vcp", "scp", "vdd", 4.8, 1, 1),
    "xmpt": ("p", "tail", "vbp", "vdd", "vdd", 8, 4, 4),
    "xm1a": ("p", "fr", "inp", "tail", "tail", 6, 2, 1),
    "xm1b": ("p", "fr", "inp", "tail", "tail", 6, 2, 1),
    "xm1c": ("p", "fr", "inp", "tail", "tail", 6, 2, 1),
    "xm1d": ("p", "fr", "inp", "tail", "tail", 6, 2, 1),
    "xm2a": ("p", "fl", "inn", "tail", "tail", 6, 2, 1),
    "xm2b": ("p", "fl", "inn", "tail", "tail", 6, 2, 1),
    "xm2c": ("p", "fl", "inn", "tail", "tail", 6, 2, 1),
    "xm2d": ("p", "fl", "inn", "tail", "tail", 6, 2, 1),
    "xmn3": ("n", "fl", "ib", "vss", "vss", 52.6, 7, 4),
    "xmn4": ("n", "fr", "ib", "vss", "vss", 52.6, 7, 4),
    "xmn5": ("n", "lb", "vcn", "fl", "vss", 8, 1, 2),
    "xmn6": ("n", "b", "vcn", "fr", "vss", 8, 1, 2),
    "xmp3": ("p", "dm3", "la", "sm3", "vdd", 48, 3, 4),
    "xmp4": ("p", "dm4", "la", "sm4", "vdd", 48, 3, 4),
    "xmp5": ("p", "la", "vcp", "dm3", "vdd", 24, 1, 2),
    "xmp6": ("p", "a", "vcp", "dm4", "vdd", 24, 1, 2),
    "xmnab": ("n", "iabp", "ib", "vss", "vss", 11.2, 7, 1),
    "xmpab": ("p", "iabn", "vbp", "vdd", "vdd", 2, 4, 1),
    "xmpd1": ("n", "ib", "pd", "vss", "vss", 1, 1, 1),
    "xmpd2": ("n", "vcn", "pd", "vss", "vss", 1, 1, 1),
    "xmpd3": ("n", "iabn", "pd", "vss", "vss", 1, 1, 1),
    "xmpd4": ("p", "vbp", "pdb", "vdd", "vdd", 1, 1, 1),
    "xmpd5": ("p", "vcp", "pdb", "vdd", "vdd", 1, 1, 1),
    "xmpd6": ("p", "la", "pdb", "vdd", "vdd", 1, 1, 1),
    "xmpd7": ("p", "iabp", "pdb", "vdd", "vdd", 1, 1, 1),
    "xmpd8": ("n", "tail", "pd", "vss", "vss", 1, 1, 1),
    "xmpd9": ("n", "fl", "pd", "vss", "vss", 1, 1, 1),
    "xmpd10": ("n", "fr", "pd", "vss", "vss", 1, 1, 1),
    "xmpd11": ("n", "lb", "pd", "vss", "vss", 1, 1, 1),
    "xmpd12": ("p", "dm3", "pdb", "vdd", "vdd", 1, 1, 1),
    "xmpd13": ("p", "dm4", "pdb", "vdd", "vdd", 1, 1, 1),
    "xmabp": ("p", "b", "iabp", "a", "a", 5, 2, 1),
    "xmabn": ("n", "a", "iabn", "b", "vss", 2, 2, 1),
    "xmabnr": ("n", "la", "iabn", "lb", "vss", 4, 2, 1),
    "xd1": ("p", "abp1", "abp1", "vdd", "vdd", 8, 1, 1),
    "xd2": ("p", "iabp", "iabp", "abp1", "abp1", 4, 2, 1),
    "xd3": ("n", "abn1", "abn1", "vss", "vss", 4.5, 1.8, 1),
    "xd4": ("n", "iabn", "iabn", "abn1", "vss", 2, 2, 1),
    "xmpdn": ("n", "abn1", "pd", "vss", "vss", 1, 1, 1),
    "xmpdp": ("p", "abp1", "pdb", "vdd", "vdd", 1, 1, 1),
    "xmpout": ("p", "out", "a", "vdd", "vdd", 80, 1, 10),
    "xmnout": ("n", "out", "b", "vss", "vss", 45, 1.8, 10),
    "xmpda": ("p", "a", "pdb", "vdd", "vdd", 1, 1, 1),
    "xmpdb": ("n", "b", "pd", "vss", "vss", 1, 1, 1),
}

# rppd: (end, end, w, l), body on the substrate
RESISTORS = {
    "xrcb": ("scn", "vss", 0.5, 1500),
    "xrpb": ("vdd", "scp", 0.5, 1650),
    "xrm3": ("vdd", "sm3", 0.5, 30),
    "xrm4": ("vdd", "sm4", 0.5, 30),
    "xrzp": ("out", "zp", 0.5, 29),
    "xrzn": ("out", "zn", 0.5, 29),
}

# cmim: (top plate, bottom plate, w, l)
CAPACITORS = {
    "xccp": ("a", "zp", 51.6, 51.6),
    "xccn": ("b", "zn", 51.6, 51.6),
}

# dummies: every terminal on one net, one finger of the array beside them
DUMMIES = {
    "dpin": ("tail", "xm1a"),
    "dsink": ("vss", "xmn3"),
    "dmirror": ("vdd", "xmp3"),
    "dnout": ("vss", "xmnout"),
    "dpout": ("vdd", "xmpout"),
}

# placement rows from the bottom, each name once per drawn piece
ROWS = [
    ("n", ["xmncb", "xmnb", "xmnbp", "xmnab", "xmncp", "xmpd1", "xmpd2", "xmpd3", "xmpd8",
           "xmpd9", "xmpd10", "xmpd11", "xmpdn", "xmpdb"]),
    ("n", ["xmn5", "dsink", "xmn3", "xmn4", "xmn4", "xmn3", "dsink", "xmn6"]),
    ("n", ["xd4", "xmabn", "xmabn", "xd4", "xmabnr"]
          + ["dnout"] + ["xmnout"] * 5 + ["xd3"] + ["xmnout"] * 5 + ["dnout"]),
    ("p", ["xmpda"] + ["dpout"] + ["xmpout"] * 5 + ["xd1"] + ["xmpout"] * 5 + ["dpout"]
          + ["xd2", "xmabp", "xd2"]),
    ("p", ["xmp5", "dmirror", "xmp3", "xmp4", "xmp4", "xmp3", "dmirror", "xmp6",
           "xmpt", "xmpb", "xmpab",
           "xmpcn", "xmpcb", "xmpd4", "xmpd5", "xmpd6", "xmpd7", "xmpd12", "xmpd13", "xmpdp"]),
    ("p", ["dpin", "xm1a", "xm2a", "xm2b", "xm1b", "dpin"]),
    ("p", ["dpin", "xm2c", "xm1c", "xm1d", "xm2d", "dpin"]),
    ("r", ["xrcb", "xrpb", "xrm3", "xrm4", "xrzp", "xrzn"]),
]
CAPACITOR_ROW = ["xccp", "xccn"]

PORTS = ["vdd", "vss", "inp", "inn", "out", "ib", "pd", "pdb"]
WIDE_NETS = {"vdd", "vss", "out"}

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_LABEL = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)

# kit rules (um)
CONT_SIZE = 0.16
CONT_TO_ACTIV = 0.14          # Cnt.e, gate contact
POLY_OVER_CONT = 0.07         # Cnt.d
VIA_SIZE = 0.19               # V1.a, Vn.a
M1_VIA_PAD = 0.29             # V1.c1 on every side
M1_MIN_AREA_PAD = 0.31        # M1.d, a lone pad
TOPVIA1_SIZE = 0.42           # TV1.a
TOPVIA1_M5_PAD = 1.0          # TV1.c 0.1
TOPVIA1_TM1_ENCLOSURE = 0.42  # TV1.d
TOPMETAL1_TAB = 2.0           # TM1.a 1.64
WELL_SPACE_OTHER_NET = 1.8    # NW.b1
WIDE_SPACE = 0.6              # Mn.f beside plates wider than 10 um

# own pitches (um)
STRAP = 0.3
LANE = 0.3
LANE_WIDE = 0.8
LANE_SPACE = 0.4
PIECE_GAP = 1.0
TIE_WIDTH = 1.0               # ntap1 below 1 um fails NBL.a
TIE_GAP = 1.0
TIE_OVERHANG = 1.2
TIE_END = 0.2
TIE_STRAP_OFFSET = 0.9
GATE_END = 0.18               # the PCell's poly end past Activ
WELL_MARGIN = 1.0
GROUP_GAP = WELL_SPACE_OTHER_NET + TIE_OVERHANG + 2 * WELL_MARGIN + 0.2
# long rppd segments keep the chains' inner nodes few: with 40 um segments the
# operating point of some mismatch samples stopped on a false solution
RES_SEGMENT = 150.0
RES_PITCH = 1.4
RES_CHAIN_GAP = 3.0
CAP_GAP = 3.0
CHANNEL_MARGIN = 1.0
TRUNK_GAP = 3.0


def um(value):
    return f"{value:g}u"


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("wd_core")
        self.cells = {}
        self.layers = {}
        self.straps = []  # (net, x, y from), Metal2 up to the channel above
        self.stubs = []   # (net, x, y from), Metal4 down to the top channel
        self.extent_x = 0.0

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x0, y0, x1, y1):
        self.top.shapes(self.layer(spec)).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, spec, x, y, size):
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"no PCell {name} in SG13_dev")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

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

    # transistors
    def mos(self, kind, w, l, fingers, x, y, nets):
        cell = self.pcell("nmosHV" if kind == "n" else "pmosHV",
                          {"w": um(w), "l": um(l), "ng": fingers})
        activ = db.DBox()
        for shape in self.shapes_of(cell, ACTIV):
            activ += shape
        gates = self.shapes_of(cell, GATPOLY)
        strips = [s for s in self.shapes_of(cell, METAL1) if s.height() > 0.5 * activ.height()]
        finger = w / fingers
        if (abs(activ.height() - finger) > 0.005 or len(gates) != fingers
                or len(strips) != fingers + 1):
            raise SystemExit(f"unexpected {kind}mos PCell for w={w} l={l} ng={fingers}")
        dx, dy = x - activ.left, y - activ.bottom
        self.place(cell, dx, dy)

        drain, gate, source = nets
        top = y + finger
        for index, strip in enumerate(strips):
            cx = strip.center().x + dx
            self.via1(cx, top - M1_VIA_PAD / 2)
            self.straps.append((source if index % 2 == 0 else drain, cx, top - M1_VIA_PAD / 2))
        gy = top + max(CONT_TO_ACTIV, GATE_END + POLY_OVER_CONT) + CONT_SIZE / 2
        self.box(GATPOLY, gates[0].left + dx, top + GATE_END, gates[-1].right + dx,
                 gy + CONT_SIZE / 2 + POLY_OVER_CONT)
        gx = gates[0].center().x + dx
        self.gate_contact(gx, gy)
        self.straps.append((gate, gx, gy))
        return activ.width()

    def tie(self, kind, x0, x1, y, net):
        cell = self.pcell("ptap1" if kind == "n" else "ntap1",
                          {"w": um(x1 - x0), "l": um(TIE_WIDTH)})
        self.place(cell, x0, y)
        sx = x0 + TIE_OVERHANG - TIE_STRAP_OFFSET
        self.via1(sx, y + TIE_WIDTH / 2)
        self.straps.append((net, sx, y + TIE_WIDTH / 2))

    def mos_row(self, kind, names, y):
        pieces = expand(names)
        tallest = max(piece[5] / piece[7] for piece in pieces)
        x = 0.0
        groups = []
        for piece in pieces:
            bulk = piece[4]
            if groups and (kind == "n" or groups[-1][0] == bulk):
                x += PIECE_GAP
            elif groups:
                x += GROUP_GAP
            if not groups or (kind == "p" and groups[-1][0] != bulk):
                groups.append([bulk, x, x])
            _, drain, gate, source, _, w, l, fingers = piece
            width = self.mos(kind, w, l, fingers, x, y, (drain, gate, source))
            x += width
            groups[-1][2] = x

        tie_y = y - TIE_GAP - TIE_WIDTH
        if kind == "n":
            self.tie("n", groups[0][1] - TIE_OVERHANG, x + TIE_END, tie_y, "vss")
        else:
            for bulk, x0, x1 in groups:
                self.tie("p", x0 - TIE_OVERHANG, x1 + TIE_END, tie_y, bulk)
                self.box(NWELL, x0 - TIE_OVERHANG - WELL_MARGIN, tie_y - WELL_MARGIN,
                         x1 + WELL_MARGIN, y + tallest + WELL_MARGIN)
        self.box(THICKGATEOX, -TIE_OVERHANG - WELL_MARGIN - 0.5, tie_y - WELL_MARGIN - 0.5,
                 x + WELL_MARGIN + 0.5, y + tallest + WELL_MARGIN + 0.5)
        self.extent_x = max(self.extent_x, x + WELL_MARGIN + 0.5)
        return y + tallest + WELL_MARGIN

    # rppd chains, straight segments in series
    def resistor_row(self, names, y):
        x = 0.0
        top = y
        for name in names:
            end_a, end_b, w, l = RESISTORS[name]
            # two segments at least, so that no strap runs over its own far end
            count = max(2, math.ceil(l / RES_SEGMENT - 1e-9))
            cell = self.pcell("rppd", {"w": um(w), "l": um(round(l / count, 2)), "b": 0})
            heads = self.shapes_of(cell, METAL1)
            low, high = heads[0], heads[-1]
            for index in range(count):
                xi = x + index * RES_PITCH
                self.place(cell, xi, y)
                if index + 1 < count:
                    head = high if index % 2 == 0 else low
                    self.box(METAL1, xi + head.left, y + head.bottom,
                             xi + RES_PITCH + head.right, y + head.top)
            self.via1(x + low.center().x, y + low.center().y)
            self.straps.append((end_a, x + low.center().x, y + low.center().y))
            last = x + (count - 1) * RES_PITCH
            head = high if (count - 1) % 2 == 0 else low
            self.via1(last + head.center().x, y + head.center().y)
            self.straps.append((end_b, last + head.center().x, y + head.center().y))
            top = max(top, y + high.top)
            x = last + RES_PITCH + RES_CHAIN_GAP
        self.extent_x = max(self.extent_x, x)
        return top

    # mim pair, plates reached by Metal4 stubs from below
    def capacitor_row(self, names, y):
        x = 0.0
        for name in names:
            top_net, bottom_net, w, l = CAPACITORS[name]
            cell = self.pcell("cmim", {"w": um(w), "l": um(l)})
            plate = db.DBox()
            for shape in self.shapes_of(cell, METAL5):
                plate += shape
            margin = -plate.bottom
            cap_y = y + TOPVIA1_M5_PAD + WIDE_SPACE + 0.4 + margin
            self.place(cell, x + margin, cap_y)
            plate_bottom = cap_y - margin

            # bottom plate
            bx = x + margin + w * 0.6
            by = plate_bottom + margin / 2
            self.square(VIA4, bx, by, VIA_SIZE)
            self.stubs.append((bottom_net, bx, by))

            # top plate through a TopMetal1 tab beside the plate edge
            tx = x + margin + w * 0.2
            ty = y + TOPVIA1_M5_PAD / 2
            self.square(METAL5, tx, ty, TOPVIA1_M5_PAD)
            self.square(TOPVIA1, tx, ty, TOPVIA1_SIZE)
            reach = TOPVIA1_SIZE / 2 + TOPVIA1_TM1_ENCLOSURE + 0.2
            self.box(TOPMETAL1, tx - TOPMETAL1_TAB / 2, ty - reach, tx + TOPMETAL1_TAB / 2,
                     cap_y + TOPMETAL1_TAB)
            self.square(VIA4, tx, ty, VIA_SIZE)
            self.stubs.append((top_net, tx, ty))
            x += w + 2 * margin + CAP_GAP
        self.extent_x = max(self.extent_x, x)

    # one channel of Metal3 lanes above each row, Metal4 trunks at the right
    def channel(self, straps, y):
        nets = []
        for net, *_ in straps:
            if net not in nets:
                nets.append(net)
        lanes = {}
        cursor = y + CHANNEL_MARGIN
        for net in nets:
            width = LANE_WIDE if net in WIDE_NETS else LANE
            lanes[net] = (cursor + width / 2, width)
            cursor += width + LANE_SPACE
        return lanes, cursor - LANE_SPACE + CHANNEL_MARGIN


def expand(names):
    counts = {}
    for name in names:
        counts[name] = counts.get(name, 0) + 1

    def piece(name):
        kind, drain, gate, source, bulk, w, l, fingers = MOS[name]
        split = counts.get(name, 1)
        each = fingers // split if fingers % split == 0 else 1
        return (kind, drain, gate, source, bulk, round(w / split, 3), l, each)

    pieces = []
    for name in names:
        if name in DUMMIES:
            net, like = DUMMIES[name]
            kind, *_, w, l, fingers = piece(like)
            pieces.append((kind, net, net, net, net, round(w / fingers, 3), l, 1))
        else:
            pieces.append(piece(name))
    return pieces


def build(path):
    core = Core()
    drawn = [n for _, names in ROWS for n in names]
    missing = (set(MOS) | set(RESISTORS)) - set(drawn)
    if missing:
        raise SystemExit(f"not placed: {sorted(missing)}")

    channels = []
    y = 0.0
    for kind, names in ROWS:
        first = len(core.straps)
        y += TIE_GAP + TIE_WIDTH + WELL_MARGIN + 0.5
        if kind == "r":
            top = core.resistor_row(names, y)
        else:
            top = core.mos_row(kind, names, y)
        straps = core.straps[first:]
        if kind == "r":
            straps = straps + [(CAPACITORS[c][i], 0, 0) for c in CAPACITOR_ROW for i in (0, 1)]
        lanes, y = core.channel(straps, top + 0.5)
        channels.append((lanes, core.straps[first:]))

    core.capacitor_row(CAPACITOR_ROW, y + 1.0)
    channels[-1][1].extend(core.stubs)

    # straps and stubs into their lanes
    spans = {}
    for index, (lanes, straps) in enumerate(channels):
        for net, x, y_from in straps:
            center, width = lanes[net]
            if (net, x, y_from) in core.stubs:
                core.box(METAL4, x - STRAP / 2, center - STRAP / 2, x + STRAP / 2, y_from + STRAP / 2)
                core.square(VIA3, x, center, VIA_SIZE)
            else:
                core.box(METAL2, x - STRAP / 2, y_from - STRAP / 2, x + STRAP / 2, center + STRAP / 2)
                core.square(VIA2, x, center, VIA_SIZE)
            low, high = spans.get((index, net), (x, x))
            spans[(index, net)] = (min(low, x), max(high, x))

    # trunks for nets in more than one channel
    seen = {}
    for index, net in spans:
        seen.setdefault(net, []).append(index)
    trunk_x = core.extent_x + TRUNK_GAP
    trunks = {}
    for net in sorted(seen, key=lambda n: (PORTS + sorted(seen)).index(n)):
        if len(seen[net]) < 2:
            continue
        width = LANE_WIDE if net in WIDE_NETS else LANE
        trunks[net] = (trunk_x + width / 2, width)
        trunk_x += width + LANE_SPACE

    for (index, net), (low, high) in spans.items():
        center, width = channels[index][0][net]
        if net in trunks:
            tx, _ = trunks[net]
            high = tx
            core.square(VIA3, tx, center, VIA_SIZE)
        core.box(METAL3, low - STRAP / 2, center - width / 2, high + STRAP / 2, center + width / 2)

    for net, (tx, width) in trunks.items():
        centers = [channels[i][0][net][0] for i in seen[net]]
        core.box(METAL4, tx - width / 2, min(centers) - STRAP / 2, tx + width / 2, max(centers) + STRAP / 2)

    # port labels on the lowest lane of each port
    for net in PORTS:
        index = min(seen[net])
        center, _ = channels[index][0][net]
        low, _ = spans[(index, net)]
        text = db.DText(net, db.DTrans(db.DVector(low, center)))
        core.top.shapes(core.layer(METAL3_LABEL)).insert(text)
        core.top.shapes(core.layer(METAL3)).insert(text)

    core.layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: wd_core.py OUTPUT.gds")
    build(sys.argv[1])
