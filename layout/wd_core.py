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
    "xmabn": ("n", "a", "iabn", "b", "vss", 0.7, 5, 1),
    "xmabnr": ("n", "la", "iabn", "lb", "vss", 1.5, 5, 1),
    "xd1": ("p", "abp1", "abp1", "vdd", "vdd", 8, 1, 1),
    "xd2": ("p", "iabp", "iabp", "abp1", "abp1", 4, 2, 1),
    "xd3": ("n", "abn1", "abn1", "vss", "vss", 4.5, 1.8, 1),
    "xd4": ("n", "iabn", "iabn", "abn1", "vss", 0.7, 5.5, 1),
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

# tiers of rows from the bottom, rows from the left; each name once per drawn
# piece, and the two rows of the input pair lead their tiers so that the
# 2 x 4 array stays one column
TIERS = [
    [("n", ["xmncb", "xmnb", "xmnbp", "xmnab", "xmncp", "xmpd1", "xmpd2", "xmpd3", "xmpd8",
            "xmpd9"]),
     ("p", ["xmpt", "xmpb", "xmpab", "xmpcn", "xmpcb", "xmpd4", "xmpd5", "xmpd6", "xmpd7",
            "xmpd12", "xmpd13", "xmpdp"])],
    [("p", ["dpin", "xm1a", "xm2a", "xm2b", "xm1b", "dpin"]),
     ("n", ["xmn5", "dsink", "xmn3", "xmn4", "xmn4", "xmn3", "dsink", "xmn6"])],
    [("p", ["dpin", "xm2c", "xm1c", "xm1d", "xm2d", "dpin"]),
     ("p", ["xmp5", "dmirror", "xmp3", "xmp4", "xmp4", "xmp3", "dmirror", "xmp6"]),
     ("n", ["xd4", "xmabn", "xmabn", "xd4", "xmabnr", "xmpd10", "xmpd11", "xmpdn", "xmpdb"])],
    [("n", ["dnout"] + ["xmnout"] * 5 + ["xd3"] + ["xmnout"] * 5 + ["dnout"]),
     ("p", ["xmpda", "dpout"] + ["xmpout"] * 5 + ["xd1"] + ["xmpout"] * 5
           + ["dpout", "xd2", "xmabp", "xd2"])],
]

# rppd rows under the capacitors, from the top: short pairs, then long chains
SHORT_ROWS = [("middle", ["xrm3", "xrm4"]), ("ends", ["xrzp", "xrzn"])]
CHAINS = ["xrcb", "xrpb"]
CAPACITOR_PAIR = ["xccp", "xccn"]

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
LANE_WIDE = 0.8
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
# long rppd segments keep the chains' inner nodes few: with 40 um segments the
# operating point of some mismatch samples stopped on a false solution
RES_SEGMENT = 110.0
RES_PITCH = 1.4
RES_PAIR_GAP = 3.0
RES_ESCAPE = 1.2
RES_ESCAPE_PITCH = 0.7
EXTBLOCK_OVERHANG = 0.2       # the rppd PCell's EXTBlock beside the body
CAP_GAP = 3.0
CAP_PAD_GAP = 1.0
CHANNEL_MARGIN = 1.0
TRUNK_STEP = 0.05


def um(value):
    return f"{value:g}u"


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("wd_core")
        self.cells = {}
        self.layers = {}
        self.straps = []  # (net, x, y from), Metal2 up to the channel above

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
        self.place(cell, db.DTrans(db.DVector(dx, dy)))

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
        self.place(cell, db.DTrans(db.DVector(x0, y)))
        sx = x0 + TIE_OVERHANG - TIE_STRAP_OFFSET
        self.via1(sx, y + TIE_WIDTH / 2)
        self.straps.append((net, sx, y + TIE_WIDTH / 2))

    def mos_row(self, kind, names, x0, y):
        pieces = expand(names)
        tallest = max(piece[5] / piece[7] for piece in pieces)
        x = x0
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
            for bulk, start, end in groups:
                self.tie("p", start - TIE_OVERHANG, end + TIE_END, tie_y, bulk)
                self.box(NWELL, start - TIE_OVERHANG - WELL_MARGIN, tie_y - WELL_MARGIN,
                         end + WELL_MARGIN, y + tallest + WELL_MARGIN)
        return x, y + tallest + WELL_MARGIN

    # rows side by side under one thick-oxide box
    def tier(self, rows, y):
        x = 0.0
        top = y
        for index, (kind, names) in enumerate(rows):
            if index:
                x += ROW_GAP
            x, row_top = self.mos_row(kind, names, x, y)
            top = max(top, row_top)
        tie_y = y - TIE_GAP - TIE_WIDTH
        self.box(THICKGATEOX, -TIE_OVERHANG - WELL_MARGIN - 0.5, tie_y - WELL_MARGIN - 0.5,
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

    def resistor_end(self, net, head):
        center = head.center()
        if net in (CAPACITORS[name][1] for name in CAPACITOR_PAIR):
            self.stack_to_metal5(center.x, center.y)
        else:
            self.via1(center.x, center.y)
            self.straps.append((net, center.x, center.y))

    # rppd block: straight horizontal segments in rows, chain ends led out at the sides
    def resistor_block(self, y0):
        counts = {name: math.ceil(RESISTORS[name][3] / RES_SEGMENT - 1e-9) for name in CHAINS}
        width = max(RESISTORS[name][3] / counts[name] for name in CHAINS)
        rows = len(SHORT_ROWS) + sum(counts.values())

        def row_y(index):
            return y0 + (rows - 1 - index) * RES_PITCH

        for index, (arrangement, names) in enumerate(SHORT_ROWS):
            first, second = (RESISTORS[name] for name in names)
            if arrangement == "ends":
                starts = (0.0, snap(width - second[3]))
            else:
                starts = (snap(width / 2 - RES_PAIR_GAP / 2 - first[3]),
                          snap(width / 2 + RES_PAIR_GAP / 2))
            for (end_a, end_b, w, l), start, mirrored in zip((first, second), starts, (False, True)):
                left, right = self.rppd(l, w, start, row_y(index))
                if mirrored:
                    left, right = right, left
                self.resistor_end(end_a, left)
                self.resistor_end(end_b, right)

        escapes = {"left": 0, "right": 0}

        def escape(net, head, side):
            step = escapes[side]
            escapes[side] += 1
            if side == "left":
                x = snap(-RES_ESCAPE - step * RES_ESCAPE_PITCH)
                self.box(METAL1, x - M1_VIA_PAD / 2, head.bottom, head.right, head.top)
            else:
                x = snap(width + RES_ESCAPE + step * RES_ESCAPE_PITCH)
                self.box(METAL1, head.left, head.bottom, x + M1_VIA_PAD / 2, head.top)
            y = head.center().y
            self.via1(x, y)
            self.straps.append((net, x, y))

        index = len(SHORT_ROWS)
        for name in CHAINS:
            end_a, end_b, w, l = RESISTORS[name]
            count = counts[name]
            heads = []
            for segment in range(count):
                heads.append(self.rppd(round(l / count, 2), w, 0.0, row_y(index + segment)))
                if segment:
                    side = segment % 2
                    self.jumper(heads[-2][side], heads[-1][side])
            escape(end_a, heads[0][0], "left")
            last_side = count % 2
            escape(end_b, heads[-1][last_side], "right" if last_side else "left")
            index += count
        return row_y(0) + max(r[2] for r in RESISTORS.values()) + EXTBLOCK_OVERHANG, width

    # mim pair over the rppd block, top plates tabbed up to pads on their trunks
    def capacitor_frames(self, x_center, y0):
        cells = [self.pcell("cmim", {"w": um(CAPACITORS[name][2]), "l": um(CAPACITORS[name][3])})
                 for name in CAPACITOR_PAIR]
        widths = [cell.dbbox().width() for cell in cells]
        x = snap(x_center - (sum(widths) + CAP_GAP) / 2)
        frames = []
        for name, cell, width in zip(CAPACITOR_PAIR, cells, widths):
            frames.append((name, cell, x, -cell.dbbox().left))
            x += width + CAP_GAP
        pad_y = y0 + max(cell.dbbox().height() for cell in cells) + CAP_PAD_GAP + TOPVIA1_M5_PAD / 2
        return frames, snap(pad_y)

    def capacitor_windows(self, x_center, y0):
        frames, pad_y = self.capacitor_frames(x_center, y0)
        margin = TOPMETAL1_TAB / 2 + 0.5
        windows = {}
        for name, _, x, rim in frames:
            windows[CAPACITORS[name][0]] = (x + rim + margin, x + rim + CAPACITORS[name][2] - margin)
        return windows, pad_y

    def capacitor_pair(self, x_center, y0, pads):
        frames, _ = self.capacitor_frames(x_center, y0)
        for name, cell, x, rim in frames:
            top_net, _, _, l = CAPACITORS[name]
            self.place(cell, db.DTrans(db.DVector(x + rim, y0 + rim)))
            tx, ty = pads[top_net]
            self.square(METAL5, tx, ty, TOPVIA1_M5_PAD)
            self.square(TOPVIA1, tx, ty, TOPVIA1_SIZE)
            self.square(VIA4, tx, ty, VIA_SIZE)
            reach = TOPVIA1_SIZE / 2 + TOPVIA1_TM1_ENCLOSURE + 0.2
            self.box(TOPMETAL1, tx - TOPMETAL1_TAB / 2, y0 + rim + l - TOPMETAL1_TAB,
                     tx + TOPMETAL1_TAB / 2, ty + reach)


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


def lane_width(net):
    return LANE_WIDE if net in WIDE_NETS else LANE


# block, then tiers; each followed by its channel of the given height
def place(core, heights):
    channels = []
    first = len(core.straps)
    top, block_width = core.resistor_block(0.0)
    channels.append((top + 0.5, core.straps[first:]))
    y = top + 0.5 + heights[0]
    for index, rows in enumerate(TIERS, 1):
        first = len(core.straps)
        y += TIE_GAP + TIE_WIDTH + WELL_MARGIN + 0.5
        top = core.tier(rows, y)
        channels.append((top + 0.5, core.straps[first:]))
        y = top + 0.5 + heights[index]
    return channels, block_width


# trunks near the middle of their straps, lanes packed left-edge first
def route(channels, windows):
    spread = {}
    where = {}
    for index, (_, straps) in enumerate(channels):
        for net, x, _ in straps:
            spread.setdefault(net, []).append(x)
            where.setdefault(net, set()).add(index)
    left = min(x for xs in spread.values() for x in xs)
    right = max(x for xs in spread.values() for x in xs)

    needed = [net for net in where if len(where[net]) > 1 or net in windows]
    needed.sort(key=lambda n: (n not in windows, n not in WIDE_NETS, -len(spread[n]), n))
    trunks = {}
    for net in needed:
        width = lane_width(net)
        low, high = windows.get(net, (left, right))
        xs = sorted(spread[net])
        want = min(max(xs[len(xs) // 2], low), high)
        for step in range(int((right - left) / TRUNK_STEP) * 2 + 2):
            offset = (step + 1) // 2 * TRUNK_STEP * (1 if step % 2 else -1)
            x = snap(want + offset, 0.01)
            if not low <= x <= high:
                continue
            if all(abs(x - other) >= (width + other_width) / 2 + LANE_SPACE
                   for other, other_width in trunks.values()):
                trunks[net] = (x, width)
                break
        else:
            raise SystemExit(f"no room for the trunk of {net}")

    plans = []
    for index, (_, straps) in enumerate(channels):
        spans = {}
        for net, x, _ in straps:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, (x, _) in trunks.items():
            if net in spans:
                low, high = spans[net]
                spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            spans[net] = (low, max(high, low + LANE_MIN_RUN))
        tracks = []
        assigned = {}
        for net in sorted(spans, key=lambda n: (spans[n][0], n)):
            width = lane_width(net)
            for number, track in enumerate(tracks):
                if track[0] == width and track[1] + LANE_END_GAP <= spans[net][0]:
                    track[1] = spans[net][1]
                    assigned[net] = number
                    break
            else:
                tracks.append([width, spans[net][1]])
                assigned[net] = len(tracks) - 1
        centers = []
        cursor = CHANNEL_MARGIN
        for width, _ in tracks:
            centers.append(cursor + width / 2)
            cursor += width + LANE_SPACE
        height = cursor - LANE_SPACE + CHANNEL_MARGIN
        lanes = {net: (centers[assigned[net]], lane_width(net), spans[net]) for net in spans}
        plans.append((lanes, height))
    return trunks, plans


def build(path):
    drawn = [n for _, names in SHORT_ROWS for n in names] + CHAINS
    drawn += [n for rows in TIERS for _, names in rows for n in names]
    missing = (set(MOS) | set(RESISTORS)) - set(drawn)
    if missing:
        raise SystemExit(f"not placed: {sorted(missing)}")

    # a dry run finds where every strap lands across the rows
    dry = Core()
    channels, block_width = place(dry, [0.0] * (len(TIERS) + 1))
    windows, pad_y = dry.capacitor_windows(block_width / 2, -EXTBLOCK_OVERHANG)
    trunks, plans = route(channels, windows)

    core = Core()
    channels, _ = place(core, [height for _, height in plans])
    pads = {net: (trunks[net][0], pad_y) for net in windows}
    core.capacitor_pair(block_width / 2, -EXTBLOCK_OVERHANG, pads)

    # straps into their lanes
    levels = {}
    for (bottom, straps), (lanes, _) in zip(channels, plans):
        for net, x, y_from in straps:
            center = bottom + lanes[net][0]
            core.box(METAL2, x - STRAP / 2, y_from - STRAP / 2, x + STRAP / 2, center + STRAP / 2)
            core.square(VIA2, x, center, VIA_SIZE)
        for net, (offset, width, (low, high)) in lanes.items():
            center = bottom + offset
            core.box(METAL3, low - STRAP / 2, center - width / 2, high + STRAP / 2,
                     center + width / 2)
            levels.setdefault(net, []).append(center)
            if net in trunks:
                core.square(VIA3, trunks[net][0], center, VIA_SIZE)

    # trunks, down to the capacitor pads where a top plate hangs on them
    for net, (x, width) in trunks.items():
        ends = levels[net] + [pads[net][1]] if net in pads else levels[net]
        core.box(METAL4, x - width / 2, min(ends) - STRAP / 2, x + width / 2,
                 max(ends) + STRAP / 2)

    # port labels on the lowest lane of each port
    for net in PORTS:
        for (bottom, _), (lanes, _) in zip(channels, plans):
            if net in lanes:
                offset, _, (low, _) = lanes[net]
                text = db.DText(net, db.DTrans(db.DVector(low, bottom + offset)))
                core.top.shapes(core.layer(METAL3_LABEL)).insert(text)
                core.top.shapes(core.layer(METAL3)).insert(text)
                break
        else:
            raise SystemExit(f"port {net} has no lane")

    core.layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: wd_core.py OUTPUT.gds")
    build(sys.argv[1])
