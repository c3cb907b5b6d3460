import os
import sys

import klayout.db as db

from draw import (ACTIV, CONT, CONT_SIZE, CONT_TO_ACTIV, GATE_END, GATPOLY, LANE, LANE_MIN_RUN,
                  LANE_SPACE, M1_MIN_AREA, M1_MIN_AREA_PAD, M1_VIA_PAD, METAL1, METAL2, METAL3,
                  METAL4, METAL4_LABEL, MN_MIN_AREA_PAD, NWELL, PIECE_GAP, POLY_OVER_CONT, STRAP,
                  THICKGATEOX, TIE_WIDTH, VIA2, VIA3, VIA_ENCLOSURE, VIA_SIZE, Drawing,
                  chain_order, check_places, piece, read_block, snap, um)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "ip", "wd_trim.spice")
CELL = "wd_trim"

# dummies: every terminal on one net, one finger of the unit beside them
DUMMIES = {
    "dsource": ("vdd", "xmup0"),
    "dmaster": ("vdd", "xmtm"),
    "dsink": ("vss", "xmun0"),
    "dnmaster": ("vss", "xmtn"),
}

# rows from the bottom: base stands on tie A, masters hangs from tie B and
# upper stands on it, logic hangs from tie C on the top edge. each row faces
# one of two channels, and the band channel runs over the rhigh chain
ROWS = ["base", "masters", "upper", "logic"]
SIDES = {"base": "up", "masters": "down", "upper": "up", "logic": "down"}
FACES = {"base": "lower", "masters": "lower", "upper": "band", "logic": "band"}
TIES = {"base": "A", "masters": "B", "upper": "B", "logic": "C"}
CHANNELS = ["lower", "band"]

# the arrays of 4/5 um unit fingers, three rows each, bits 3 and 4 in the
# base and upper rows. the sources' upper row is their base row turned half
# round, and a number is extra room before the next piece, which gives the
# slot of bit 2 the width of the slot of bits 1, 0 and the sign
SINKS = {
    "base": ["dsink", "xmun4a", "xmun3a", "xmun4b", "dsink"],
    "masters": ["dsink", "xmun1", "xmun0", "xmunx", "xmun2", "xmtn", "dnmaster"],
    "upper": ["dsink", "xmun4c", "xmun3b", "xmun4d", "dsink"],
}
SOURCES = {
    "base": ["dsource", "xmup4a", "xmup3a", 1.3, "xmup2", 1.3, "xmup4b", "dsource"],
    "masters": ["dmaster", "xmtq", "xmtm", "dmaster"],
    "upper": ["dsource", "xmup4d", "xmup1", "xmup0", "xmupx", "xmup3b", "xmup4c", "dsource"],
}
ARRAYS = {"sinks": SINKS, "sources": SOURCES}
KINDS = {"sinks": "n", "sources": "p"}

# the groups whose centroids the arrays are drawn for. every bit of several
# units must share bit 4's
BITS = {
    "sources": {"bit0": ["xmup0"], "bit1": ["xmup1"], "bit2": ["xmup2"],
                "bit3": ["xmup3a", "xmup3b"], "bit4": ["xmup4a", "xmup4b", "xmup4c", "xmup4d"],
                "sign": ["xmupx"], "master": ["xmtm"], "copy": ["xmtq"]},
    "sinks": {"bit0": ["xmun0"], "bit1": ["xmun1"], "bit2": ["xmun2"],
              "bit3": ["xmun3a", "xmun3b"], "bit4": ["xmun4a", "xmun4b", "xmun4c", "xmun4d"],
              "sign": ["xmunx"], "master": ["xmtn"]},
}

# the steering column between the arrays: the four switches of fl and fr
# at its left end, interleaved fl, fr, fl, fr, with the generator's pmos
# under them and its gate-voltage device and follower over them, then one
# column a bit. an inverter's pmos stands under its nmos, so that their gate
# and drain straps meet across the lower channel
FOLD_SWITCHES = ["xsfn", "xsfq", "xsfp", "xsfm"]
# the pmos offsets put their straps in the gaps between the fold switches'
# straps, which keeps those lanes free of any order in the lower channel
UNDER_FOLD = {"base": [("xmtb", "p", 2.02), ("xmtpd1", "p", 9.28)],
              "upper": [("xmtv", "n", 0.5), ("xmtf", "n", 4.18)]}
COLUMNS = [5, 0, 1, 2, 3, 4]

# the rest of the unit generator, next to the rhigh chain's ends
GENERATOR = [("n", 1.0, ["xmts", "xmtpd2", "xmtpd3"])]

# the rhigh chain, one segment a row: six rows under the band from ta at
# the top, then four under the lower channel down to vss. both ends and the
# Metal2 jumper between the channels are at the left
CHAIN = [f"xrt{index}" for index in range(1, 11)]
CHAIN_ROWS = {"band": 6, "lower": 4}

# port trunks, x in um, and the ports whose trunks stand on a gate strap
PORT_TRUNKS = {"vss": 16.0, "vdd": 222.0, "ib": 4.84, "pd": 11.86}
GATE_PORTS = {"pdb": "xmtpd1", **{f"trim{bit}": f"xip{bit}" for bit in range(6)}}

# fl and fr leave the bottom edge at the pitch and in the order of the
# core's pair, so that the top cell joins them on two straight bridges
PAIR = ("fr", "fl")
PAIR_PITCH = 0.7
PAIR_X = 3.8                  # fr's trunk right of the fold switches' left edge

WIDE_TRUNKS = {"vdd", "vss"}
SUPPLIES = {"vdd", "vss"}
TRUNK = 0.4
TRUNK_WIDE = 2.0
TRUNK_SPACE = 0.8
TRUNK_STEP = 0.05
TRUNK_RISE = 0.2
LABEL_DEPTH = 0.3
CLUSTER_GAP = 30.0            # lower pads farther apart than this get a trunk each

# own pitches (um)
EDGE = 0.5
TIE_GAP = 0.5
TIE_REACH = 0.5
TIE_SPLIT = 1.4               # ptap to ntap, NW.f1 0.62 past the ntap's well
GATE_REACH = 0.49             # gate contact pad past the activ
PAD_MARGIN = 0.35             # channel edge to the nearest lane edge
REGION_GAP = 1.0              # sinks to the fold switches
WELL_GAP = 2.6                # nmos activ to the sources' first activ
FINAL_PITCH = 2.68
COLUMN_GAP = 2.3
COLUMN_PITCH = 5.5
WELL_MARGIN = 0.7             # NWell past an ntap strip
PCELL_WELL = 0.62             # the pmos PCell's NWell past its activ
OXIDE_MARGIN = 0.3
RES_PITCH = 1.4               # 0.9 um of SalBlock a segment, Sal.b 0.42 between
RES_CLEAR = 0.25              # rhigh implants to a row's gate poly
RES_IMPLANT = 0.2             # the PCell's implants and EXTBlock past the body
RES_JUMPER = 2.3              # x of the chain's Metal2 jumper, over the sinks' dummies
END_SHIFT = 1.0
STACK_PAD = MN_MIN_AREA_PAD
STRAP_SPACE = 0.25            # Metal2 between straps of two nets
TRACK = LANE + LANE_SPACE
LANE_GAP = 0.6                # lanes end to end on one track
REACH = VIA_SIZE / 2 + VIA_ENCLOSURE

# where a trunk can end, from the bottom
STOPS = ["bottom", "A", "lower", "B", "band", "C", "top"]


class Trim(Drawing):
    def __init__(self, devices):
        super().__init__(CELL, devices, DUMMIES)
        self.areas = {}
        self.gates = {}
        self.pads = []
        self.ties = []

    def activ_of(self, name):
        _, kind, *_, w, l, fingers = piece(self.devices, self.dummies, name)
        cell = self.pcell("nmosHV" if kind == "n" else "pmosHV",
                          {"w": um(w), "l": um(l), "ng": fingers})
        activ = db.DBox()
        for box in self.shapes_of(cell, ACTIV):
            activ += box
        return activ

    def row_width(self, names):
        width = 0.0
        for item in names:
            if isinstance(item, float):
                width += item
            else:
                width += self.activ_of(item).width() + PIECE_GAP
        return snap(width - PIECE_GAP)

    # one piece, activ's left edge at x and its tie side (align "tie") or
    # pad side at y. the gate contact and the pads face the channel, and the
    # strips on the bulk's supply run on Metal1 to the tie at reach
    def device(self, name, x, y, side, channel, reach, align="tie"):
        name, kind, drain, gate, source, bulk, w, l, fingers = piece(self.devices, self.dummies,
                                                                     name)
        cell, activ, gates, strips, finger = self.mos_cell(name, kind, w, l, fingers)
        up = side == "up"
        if (align == "tie") == up:
            bottom = y
        else:
            bottom = y - finger
        top = bottom + finger
        dx, dy = x - activ.left, bottom - activ.bottom
        self.place(cell, db.DTrans(db.DVector(dx, dy)))
        self.areas[name] = db.DBox(x, bottom, x + activ.width(), top)

        sign = 1 if up else -1
        pad_edge = top if up else bottom
        gy = pad_edge + sign * (max(CONT_TO_ACTIV, GATE_END + POLY_OVER_CONT) + CONT_SIZE / 2)
        gx = gates[0].center().x + dx
        self.gates[name] = (snap(gx), channel)
        dummy = gate == bulk
        for index, strip in enumerate(strips):
            cx = strip.center().x + dx
            net = source if index % 2 == 0 else drain
            if net == bulk:
                far = gy if dummy and index == 0 else pad_edge
                self.box(METAL1, strip.left + dx, reach, strip.right + dx, far)
                continue
            pad = M1_VIA_PAD
            if pad * pad + max(0.0, finger - pad) * strip.width() < M1_MIN_AREA:
                pad = M1_MIN_AREA_PAD
            py = pad_edge - sign * M1_VIA_PAD / 2
            self.via1(cx, py, pad)
            self.pads.append((net, snap(cx), py, side, channel))
        self.box(GATPOLY, gates[0].left + dx, pad_edge + sign * GATE_END, gates[-1].right + dx,
                 gy + sign * (CONT_SIZE / 2 + POLY_OVER_CONT))
        self.square(CONT, gx, gy, CONT_SIZE)
        if dummy:
            # the dummy's gate joins its first strip on Metal1
            first = strips[0].left + dx
            self.box(METAL1, first, gy - M1_MIN_AREA_PAD / 2, gx + M1_MIN_AREA_PAD / 2,
                     gy + M1_MIN_AREA_PAD / 2)
        else:
            self.via1(gx, gy, M1_MIN_AREA_PAD)
            self.pads.append((gate, snap(gx), gy, side, channel))
        return activ.width()

    def tie_strip(self, kind, x0, x1, y, net, level):
        cell = self.pcell("ptap1" if kind == "n" else "ntap1",
                          {"w": um(snap(x1 - x0)), "l": um(TIE_WIDTH)})
        self.place(cell, db.DTrans(db.DVector(x0, y)))
        self.ties.append((net, x0, x1, y, level))
        if kind == "p":
            self.box(NWELL, x0 - WELL_MARGIN, y - WELL_MARGIN, x1 + WELL_MARGIN,
                     y + TIE_WIDTH + WELL_MARGIN)

    # one horizontal rhigh segment, body from x to x + length over y to y + w
    def rhigh_row(self, length, w, x, y):
        cell = self.pcell("rhigh", {"w": um(w), "l": um(length), "b": 0})
        self.place(cell, db.DTrans(db.DTrans.R270, db.DVector(x, y + w)))
        return tuple(head.moved(db.DVector(x, y)) for head in self.rhigh_heads(length, w))

    def rhigh_heads(self, length, w):
        """The Metal1 heads of a segment with its body from the origin."""
        cell = self.pcell("rhigh", {"w": um(w), "l": um(length), "b": 0})
        trans = db.DTrans(db.DTrans.R270, db.DVector(0, w))
        heads = sorted((head.transformed(trans) for head in self.shapes_of(cell, METAL1)),
                       key=lambda b: b.left)
        return heads[0], heads[-1]

    def stack(self, x, y):
        """Via1 to Via3 from a tie's Metal1 up to the trunk over it."""
        self.via1(x, y)
        for metal, via in ((METAL2, VIA2), (METAL3, VIA3)):
            self.square(metal, x, y, STACK_PAD)
            self.square(via, x, y, VIA_SIZE)


def read_devices():
    return read_block(NETLIST, CELL, "wd_trim.py")


def steering_rows():
    """The steering column's pieces by row: (name, kind, offset from the
    column's left edge)."""
    rows = {row: list(UNDER_FOLD.get(row, [])) for row in ROWS}
    for index, name in enumerate(FOLD_SWITCHES):
        rows["masters"].append((name, "n", index * FINAL_PITCH))
    start = len(FOLD_SWITCHES) * FINAL_PITCH - PIECE_GAP + COLUMN_GAP
    for place, bit in enumerate(COLUMNS):
        x = snap(start + place * COLUMN_PITCH)
        rows["base"].append((f"xip{bit}", "p", x))
        rows["masters"].append((f"xin{bit}", "n", x))
        if bit < 5:
            rows["upper"] += [(f"xssq{bit}", "n", x), (f"xssp{bit}", "n", snap(x + FINAL_PITCH))]
            rows["logic"] += [(f"xssn{bit}", "n", x), (f"xssm{bit}", "n", snap(x + FINAL_PITCH))]
    return rows


def drawn_pieces():
    """(name, kind) of every piece in the tables, dummies too."""
    placed = []
    for array, rows in ARRAYS.items():
        for names in rows.values():
            placed += [(name, KINDS[array] + "mos") for name in names if isinstance(name, str)]
    for entries in steering_rows().values():
        placed += [(name, kind + "mos") for name, kind, _ in entries]
    for kind, _, names in GENERATOR:
        placed += [(name, kind + "mos") for name in names]
    return placed


def check_arrangement(devices):
    """Every netlist device drawn exactly once, and nothing else drawn."""
    placed = drawn_pieces() + [(name, "rhigh") for name in CHAIN]
    check_places(devices, placed, DUMMIES, "wd_trim.py")


def trunk_width(net):
    return TRUNK_WIDE if net in WIDE_TRUNKS else TRUNK


# x of every piece, each array's rows centred on the array
def floorplan(trim):
    places = []
    sinks_width = max(trim.row_width(names) for names in ARRAYS["sinks"].values())
    middle = EDGE + TIE_REACH + sinks_width / 2
    for row, names in ARRAYS["sinks"].items():
        places += row_places(trim, row, "sinks", KINDS["sinks"], names, middle)
    steering = snap(middle + sinks_width / 2 + REGION_GAP)
    end = steering
    for row, entries in steering_rows().items():
        for name, kind, offset in entries:
            x = snap(steering + offset)
            places.append((row, "steering", name, kind, x))
            end = max(end, x + trim.activ_of(name).width())
    sources_width = max(trim.row_width(names) for names in ARRAYS["sources"].values())
    middle = snap(end + WELL_GAP + sources_width / 2)
    for row, names in ARRAYS["sources"].items():
        places += row_places(trim, row, "sources", KINDS["sources"], names, middle)
    for kind, x, names in GENERATOR:
        for name in names:
            places.append(("logic", "generator", name, kind, snap(x)))
            x += trim.activ_of(name).width() + PIECE_GAP
    return places, steering


def row_places(trim, row, region, kind, names, middle):
    x = snap(middle - trim.row_width(names) / 2)
    places = []
    for item in names:
        if isinstance(item, float):
            x += item
            continue
        places.append((row, region, item, kind, snap(x)))
        x += trim.activ_of(item).width() + PIECE_GAP
    return places


def tallest(trim, places, row):
    return max(snap(trim.activ_of(name).height()) for r, _, name, *_ in places if r == row)


# heights of rows, ties and channels from the bottom
def levels(trim, places, heights):
    level = {}
    y = WELL_MARGIN
    level["A"] = y
    level["base"] = y + TIE_WIDTH + TIE_GAP
    y = level["base"] + tallest(trim, places, "base") + GATE_REACH
    lower = max(heights["lower"], channel_floor("lower"))
    level["lower"] = (y, snap(y + lower))
    level["masters"] = snap(y + lower + GATE_REACH)
    level["B"] = snap(level["masters"] + tallest(trim, places, "masters") + TIE_GAP)
    level["upper"] = snap(level["B"] + TIE_WIDTH + TIE_GAP)
    y = snap(level["upper"] + tallest(trim, places, "upper") + GATE_REACH)
    band = max(heights["band"], channel_floor("band"))
    level["band"] = (y, snap(y + band))
    level["logic"] = snap(y + band + GATE_REACH + tallest(trim, places, "logic"))
    level["C"] = snap(level["logic"] + TIE_GAP)
    wells = any(row == "logic" and kind == "p" for row, _, _, kind, _ in places)
    level["top"] = snap(level["C"] + TIE_WIDTH + (WELL_MARGIN if wells else OXIDE_MARGIN))
    return level


def channel_floor(channel):
    return snap(2 * RES_CLEAR + 2 * RES_IMPLANT + (CHAIN_ROWS[channel] - 1) * RES_PITCH + 0.5)


def channel_height(tracks):
    return snap(2 * PAD_MARGIN + tracks * LANE + max(0, tracks - 1) * LANE_SPACE)


def place(trim, heights):
    places, steering = floorplan(trim)
    level = levels(trim, places, heights)
    reach = {tie: snap(level[tie] + TIE_WIDTH / 2) for tie in ("A", "B", "C")}
    extents, wells, oxide = {}, {}, {}
    for row, region, name, kind, x in places:
        align = "pads" if row == "masters" else "tie"
        trim.device(name, x, level[row], SIDES[row], FACES[row], reach[TIES[row]], align)
        area = trim.areas[name]
        for table, key in ((extents, (TIES[row], kind)), (oxide, row == "logic")):
            table[key] = table.get(key, db.DBox()) + area
        if kind == "p":
            wells[row, region] = wells.get((row, region), db.DBox()) + area

    # ties, each reaching its supply trunk
    for tie in ("A", "B", "C"):
        strips = []
        if (tie, "n") in extents:
            box = extents[tie, "n"]
            strips.append(("n", min(box.left - TIE_REACH, PORT_TRUNKS["vss"] - TRUNK_WIDE),
                           box.right + TIE_REACH, "vss"))
        if (tie, "p") in extents:
            box = extents[tie, "p"]
            strips.append(("p", box.left - TIE_REACH,
                           max(box.right + TIE_REACH, PORT_TRUNKS["vdd"] + TRUNK_WIDE), "vdd"))
        if len(strips) == 2 and strips[1][1] - strips[0][2] < TIE_SPLIT:
            raise SystemExit(f"wd_trim.py: the ptap and ntap strips of tie {tie} are too close")
        for kind, low, high, net in strips:
            trim.tie_strip(kind, snap(low), snap(high), level[tie], net, tie)

    for (row, _), box in wells.items():
        tie = level[TIES[row]]
        trim.box(NWELL, box.left - PCELL_WELL, min(box.bottom - PCELL_WELL, tie - WELL_MARGIN),
                 box.right + PCELL_WELL, max(box.top + PCELL_WELL, tie + TIE_WIDTH + WELL_MARGIN))
    # thick oxide, one box under the band and one over it
    left = min(tie[1] for tie in trim.ties) - OXIDE_MARGIN
    right = max(tie[2] for tie in trim.ties) + OXIDE_MARGIN
    for logic, box in oxide.items():
        margin = PCELL_WELL + OXIDE_MARGIN
        if logic:
            low, high = box.bottom - margin, level["C"] + TIE_WIDTH + OXIDE_MARGIN
        else:
            low, high = level["A"] - OXIDE_MARGIN, box.top + margin
        trim.box(THICKGATEOX, min(left, box.left - margin), low, max(right, box.right + margin),
                 high)

    ends = resistor_chain(trim, level)
    return level, ends, steering


# segments joined at alternate ends, the first row running to the right.
# the ends' vias move along their rows, clear of the jumper's strap
def resistor_chain(trim, level):
    chain, (first_net, last_net) = chain_order(trim.devices, CHAIN)
    lengths = {trim.devices[name].params["l"] for name in chain}
    if len(lengths) != 1 or len(chain) != sum(CHAIN_ROWS.values()):
        raise SystemExit(f"wd_trim.py: the rhigh chain needs {sum(CHAIN_ROWS.values())} "
                         f"equal segments")
    if CHAIN_ROWS["band"] % 2 or len(chain) % 2:
        raise SystemExit("wd_trim.py: the rhigh chain must turn at the left between the "
                         "channels and end there")
    length = lengths.pop()
    rows = []
    for channel in ("band", "lower"):
        top = level[channel][1] - RES_CLEAR - RES_IMPLANT - 0.5
        rows += [snap(top - index * RES_PITCH) for index in range(CHAIN_ROWS[channel])]
    width = trim.devices[chain[0]].params["w"]
    x = snap(RES_JUMPER - trim.rhigh_heads(length, width)[0].center().x)
    heads = []
    for index, (name, y) in enumerate(zip(chain, rows)):
        heads.append(trim.rhigh_row(length, trim.devices[name].params["w"], x, y))
        if not index:
            continue
        side = index % 2
        if index == CHAIN_ROWS["band"]:
            # the jumper between the channels runs on Metal2
            for head in (heads[-2][side], heads[-1][side]):
                trim.via1(head.center().x, head.center().y)
            trim.box(METAL2, RES_JUMPER - STRAP / 2, heads[-1][side].center().y - REACH,
                     RES_JUMPER + STRAP / 2, heads[-2][side].center().y + REACH)
        else:
            trim.jumper(heads[-2][side], heads[-1][side])
    ends = []
    for net, head, channel in ((first_net, heads[0][0], "band"),
                               (last_net, heads[-1][0], "lower")):
        center = head.center()
        trim.box(METAL1, head.left, head.bottom, head.right + END_SHIFT, head.top)
        trim.via1(center.x + END_SHIFT, center.y)
        ends.append((net, snap(center.x + END_SHIFT), center.y, channel))
    ends += [("jumper", RES_JUMPER, None, channel) for channel in CHANNELS]
    return ends


def centroids(trim):
    """Each group's centroid of gate area from its array's bit 4, in um."""
    found = {}
    for array, groups in BITS.items():
        for label, names in groups.items():
            boxes = [trim.areas[name] for name in names]
            area = sum(box.area() for box in boxes)
            found[array, label] = (sum(box.center().x * box.area() for box in boxes) / area,
                                   sum(box.center().y * box.area() for box in boxes) / area)
        anchor_x, anchor_y = found[array, "bit4"]
        for label in groups:
            x, y = found[array, label]
            found[array, label] = (snap(x - anchor_x, 0.001), snap(y - anchor_y, 0.001))
    return found


def check_centroids(trim):
    problems = []
    for (array, label), (x, y) in centroids(trim).items():
        if len(BITS[array][label]) > 1 and abs(x) + abs(y) > 0.01:
            problems.append(f"{label} of the {array} sits {x:g}, {y:g} um off bit 4")
    if problems:
        raise SystemExit("wd_trim.py: the arrays lose their common centroid\n  "
                         + "\n  ".join(problems))


# routing: Metal2 straps from the pads to Metal3 lanes in the channel their
# row faces, and Metal4 trunks between the channels, the ties and the ports

def stop_range(stops):
    return STOPS.index(stops[0]), STOPS.index(stops[-1])


def touches(stops, channel):
    low, high = stop_range(stops)
    return low <= STOPS.index(channel) <= high


def clusters(xs):
    groups = []
    for x in sorted(xs):
        if groups and x - groups[-1][-1] <= CLUSTER_GAP:
            groups[-1].append(x)
        else:
            groups.append([x])
    return groups


def free_x(wanted, width, stops, placed, low, high):
    """The x nearest wanted where a trunk keeps its space from every placed
    trunk whose run overlaps its own."""
    first, last = stop_range(stops)
    for step in range(int((high - low) / TRUNK_STEP) * 2 + 2):
        offset = (step + 1) // 2 * TRUNK_STEP * (1 if step % 2 else -1)
        x = snap(wanted + offset)
        if not low <= x <= high:
            continue
        clear = True
        for _, other_x, other_width, other_stops in placed:
            other_first, other_last = stop_range(other_stops)
            if first > other_last or other_first > last:
                continue
            if abs(x - other_x) < (width + other_width) / 2 + TRUNK_SPACE - 1e-9:
                clear = False
                break
        if clear:
            return x
    raise SystemExit(f"wd_trim.py: no room for a trunk near {wanted:g} um")


def plan_trunks(trim, pads, ports, steering, right):
    """(net, x, width, stops) of every trunk: the ports' first, then one for
    each cluster of lower pads of a net that the band needs too."""
    by_channel = {channel: {} for channel in CHANNELS}
    for net, x, _, _, channel in pads:
        by_channel[channel].setdefault(net, []).append(x)
    trunks = []
    for net in ports:
        width = trunk_width(net)
        if net in SUPPLIES:
            trunks.append((net, PORT_TRUNKS[net], width, ("A", "top")))
        elif net in PAIR:
            x = steering + PAIR_X + PAIR.index(net) * PAIR_PITCH
            trunks.append((net, snap(x), width, ("bottom", "lower")))
        elif net in PORT_TRUNKS:
            trunks.append((net, PORT_TRUNKS[net], width, ("band", "top")))
        elif net in GATE_PORTS:
            x, channel = trim.gates[GATE_PORTS[net]]
            trunks.append((net, x, width, (channel, "top")))
        else:
            raise SystemExit(f"wd_trim.py: the port {net} has no trunk")
    problems = []
    for index, (net, x, width, stops) in enumerate(trunks):
        for other, other_x, other_width, other_stops in trunks[index + 1:]:
            first, last = stop_range(stops)
            other_first, other_last = stop_range(other_stops)
            space = (PAIR_PITCH if {net, other} == set(PAIR)
                     else (width + other_width) / 2 + TRUNK_SPACE)
            if first <= other_last and other_first <= last and abs(x - other_x) < space - 1e-9:
                problems.append(f"the trunks of {net} and {other} are too close")
    if problems:
        raise SystemExit("wd_trim.py: the wiring does not fit\n  " + "\n  ".join(problems))
    for net in sorted(set(by_channel["lower"]) & set(by_channel["band"]) - set(ports)):
        for group in clusters(by_channel["lower"][net]):
            wanted = group[len(group) // 2]
            x = free_x(wanted, TRUNK, ("lower", "band"), trunks, EDGE, right)
            trunks.append((net, x, TRUNK, ("lower", "band")))
    return trunks


def plan_lanes(pads, trunks):
    """Lanes by channel: (net, low, high, pads, trunks). The band's lane of
    a net joins all its pads and trunks there; in the lower channel, and for
    the supplies everywhere, each pad joins the nearest trunk."""
    lanes = {channel: [] for channel in CHANNELS}
    for channel in CHANNELS:
        nets = {}
        for pad in pads:
            if pad[4] == channel:
                nets.setdefault(pad[0], []).append(pad)
        for net, _, _, stops in trunks:
            if touches(stops, channel):
                nets.setdefault(net, [])
        for net, own in sorted(nets.items()):
            near = [trunk for trunk in trunks if trunk[0] == net and touches(trunk[3], channel)]
            if not own and len(near) < 2:
                continue
            if near and (channel == "lower" or net in SUPPLIES):
                # each cluster of lower pads keeps the trunk that was placed
                # for it, and any other pad joins its nearest trunk
                groups = {}
                found = clusters(x for _, x, *_ in own)
                order = sorted(near, key=lambda trunk: trunk[1])
                for pad in own:
                    if net not in SUPPLIES and len(found) == len(order) > 1:
                        nearest = order[next(index for index, group in enumerate(found)
                                             if pad[1] in group)]
                    else:
                        nearest = min(near, key=lambda trunk: abs(trunk[1] - pad[1]))
                    groups.setdefault(nearest, []).append(pad)
                parts = [(group, [trunk]) for trunk, group in groups.items()]
            else:
                parts = [(own, near)]
            for group, joined in parts:
                low = min([x - STRAP / 2 for _, x, *_ in group]
                          + [x - width / 2 for _, x, width, _ in joined])
                high = max([x + STRAP / 2 for _, x, *_ in group]
                           + [x + width / 2 for _, x, width, _ in joined])
                shortest = LANE_MIN_RUN + STRAP
                if high - low < shortest:
                    middle = (low + high) / 2
                    low, high = middle - shortest / 2, middle + shortest / 2
                lanes[channel].append((net, snap(low), snap(high), group, joined))
    return lanes


def assign_tracks(channel, lanes):
    """Tracks from the bottom, the lowest free one a lane, in the order its
    straps allow. A strap that rises from under the channel must end below
    any strap of another net that comes down at its x, and fl and fr take
    two neighbouring tracks."""
    clearance = STRAP + STRAP_SPACE
    ups = [(index, x, net) for index, (net, _, _, group, _) in enumerate(lanes)
           for _, x, _, side, _ in group if side == "up"]
    downs = [(index, x, net) for index, (net, _, _, group, _) in enumerate(lanes)
             for _, x, _, side, _ in group if side == "down"]
    problems = []
    for side, found in (("up", ups), ("down", downs)):
        for first in range(len(found)):
            for second in range(first + 1, len(found)):
                a, b = found[first], found[second]
                if a[2] != b[2] and abs(a[1] - b[1]) < clearance - 1e-9:
                    problems.append(f"straps of {a[2]} and {b[2]} from one side meet at "
                                    f"x={a[1]:g} in the {channel} channel")
    if problems:
        raise SystemExit("wd_trim.py: the wiring does not fit\n  " + "\n  ".join(problems))
    ends = [(x, net) for net, _, _, group, _ in lanes for _, x, _, side, _ in group
            if side == "end"]
    for x, net in ends:
        for _, other_x, other_net in ups + downs:
            if other_net != net and abs(other_x - x) < clearance - 1e-9:
                problems.append(f"the strap of the chain's end {net} meets {other_net}'s at "
                                f"x={x:g}")
    for (x, net), (other_x, other_net) in zip(sorted(ends), sorted(ends)[1:]):
        if net != other_net and other_x - x < clearance - 1e-9:
            problems.append(f"the straps of the chain's ends {net} and {other_net} meet")
    if problems:
        raise SystemExit("wd_trim.py: the wiring does not fit\n  " + "\n  ".join(problems))
    below = {index: set() for index in range(len(lanes))}
    for up_index, up_x, up_net in ups:
        for down_index, down_x, down_net in downs:
            if up_net != down_net and abs(up_x - down_x) < clearance - 1e-9:
                below[down_index].add(up_index)

    partner = {}
    pair = [index for index, lane in enumerate(lanes) if lane[0] in PAIR]
    if pair:
        if len(pair) != 2:
            raise SystemExit(f"wd_trim.py: {' and '.join(PAIR)} need one lane each in the "
                             f"{channel} channel")
        first, second = sorted(pair, key=lambda index: PAIR.index(lanes[index][0]))
        partner[first] = second
        below[first] |= below.pop(second) - {first}
        for others in below.values():
            if second in others:
                others.discard(second)
                others.add(first)

    tracks, used = {}, {}
    track = 0
    while len(tracks) + len(partner) < len(lanes):
        if track > 4 * len(lanes):
            waiting = sorted({lanes[index][0] for index in below if index not in tracks})
            raise SystemExit(f"wd_trim.py: the straps of {', '.join(waiting)} cross in a loop "
                             f"in the {channel} channel")
        ready = sorted((index for index in below if index not in tracks
                        and all(other in tracks and top_track(other, tracks, partner) < track
                                for other in below[index])),
                       key=lambda index: lanes[index][1])
        for index in ready:
            rows = [(track, lanes[index][1:3])]
            if index in partner:
                # the pair's outer neighbours stay empty along it, so that
                # fl and fr see alike surroundings
                second = lanes[partner[index]][1:3]
                both = (min(rows[0][1][0], second[0]), max(rows[0][1][1], second[1]))
                rows += [(track + 1, second), (track - 1, both), (track + 2, both)]
            if all(row < 0 or fits(used.get(row, []), span) for row, span in rows):
                tracks[index] = track
                for row, span in rows:
                    used.setdefault(row, []).append(span)
        track += 1
    for first, second in partner.items():
        tracks[second] = tracks[first] + 1
    return tracks


def top_track(index, tracks, partner):
    return tracks[index] + (1 if index in partner else 0)


def fits(spans, span):
    low, high = span
    return all(high + LANE_GAP <= other_low or other_high + LANE_GAP <= low
               for other_low, other_high in spans)


def check_pair(lanes, tracks):
    """fl and fr: neighbouring lanes of one length wherever they run."""
    problems = []
    for channel, found in lanes.items():
        pair = {lane[0]: (index, lane) for index, lane in enumerate(found) if lane[0] in PAIR}
        if not pair:
            continue
        if len(pair) != 2:
            problems.append(f"the {channel} channel holds only one of {' and '.join(PAIR)}")
            continue
        (first, one), (second, other) = (pair[net] for net in PAIR)
        if abs(tracks[channel][first] - tracks[channel][second]) != 1:
            problems.append(f"the lanes of {' and '.join(PAIR)} are not neighbours in the "
                            f"{channel} channel")
        if abs((one[2] - one[1]) - (other[2] - other[1])) > 1e-6:
            problems.append(f"the lanes of {' and '.join(PAIR)} differ in length in the "
                            f"{channel} channel")
    return problems


def route(trim, ends, ports, steering, right):
    pads = trim.pads + [(net, x, y, "end", channel) for net, x, y, channel in ends
                        if net != "jumper"]
    for _, x, _, channel in (end for end in ends if end[0] == "jumper"):
        near = sorted({net for net, pad_x, _, _, pad_channel in pads
                       if pad_channel == channel and abs(pad_x - x) < STRAP + STRAP_SPACE})
        if near:
            raise SystemExit(f"wd_trim.py: the rhigh chain's jumper meets the straps of "
                             f"{', '.join(near)} in the {channel} channel")
    trunks = plan_trunks(trim, pads, ports, steering, right)
    lanes = plan_lanes(pads, trunks)
    tracks = {channel: assign_tracks(channel, lanes[channel]) for channel in CHANNELS}
    problems = check_pair(lanes, tracks)
    if problems:
        raise SystemExit("wd_trim.py: the wiring does not match the netlist\n  "
                         + "\n  ".join(problems))
    return trunks, lanes, tracks


def track_y(channel, track, level):
    return snap(level[channel][0] + PAD_MARGIN + LANE / 2 + track * TRACK)


def draw_routes(trim, level, trunks, lanes, tracks, ports):
    lane_ys = {}
    for channel in CHANNELS:
        for index, (net, low, high, group, joined) in enumerate(lanes[channel]):
            y = track_y(channel, tracks[channel][index], level)
            if y + LANE / 2 + PAD_MARGIN > level[channel][1] + 1e-9:
                raise SystemExit(f"wd_trim.py: the {channel} channel is too low for its lanes")
            trim.box(METAL3, low, y - LANE / 2, high, y + LANE / 2)
            last = None
            for _, x, pad_y, _, _ in sorted(group, key=lambda pad: pad[1]):
                trim.box(METAL2, x - STRAP / 2, min(pad_y, y) - REACH, x + STRAP / 2,
                         max(pad_y, y) + REACH)
                # straps of one net closer than a via pitch share one via2
                if last is not None and x - last < STRAP + STRAP_SPACE:
                    trim.box(METAL2, last, y - REACH, x, y + REACH)
                    continue
                trim.square(VIA2, x, y, VIA_SIZE)
                last = x
            for trunk in joined:
                trim.via_array(VIA3, trunk[1], y, trunk[2], LANE)
                lane_ys.setdefault(trunk, []).append(y)

    # the trunks of fl and fr both reach the higher of their two lanes, so
    # that they are alike
    bottom = level["A"] - WELL_MARGIN - TRUNK_RISE
    top = level["top"] + TRUNK_RISE
    pair = [y for trunk in trunks if trunk[0] in PAIR for y in lane_ys.get(trunk, [])]
    stacked = set()
    for trunk in trunks:
        net, x, width, stops = trunk
        ys = list(lane_ys.get(trunk, []))
        if net in PAIR:
            ys += pair
        if net in SUPPLIES:
            for tie in trim.ties:
                tie_net, low, high, tie_y, _ = tie
                if tie_net == net and low + TIE_REACH <= x - width / 2 <= x + width / 2 <= \
                        high - TIE_REACH:
                    middle = tie_y + TIE_WIDTH / 2
                    for offset in (-width / 4, width / 4):
                        trim.stack(x + offset, middle)
                    ys.append(middle)
                    stacked.add(tie)
        if stops[0] == "bottom":
            ys.append(bottom)
        if stops[-1] == "top":
            ys.append(top)
        if len(ys) < 2:
            raise SystemExit(f"wd_trim.py: the trunk of {net} at x={x:g} joins nothing")
        trim.box(METAL4, x - width / 2, min(ys) - REACH, x + width / 2, max(ys) + REACH)
        if net in ports:
            label_y = bottom + LABEL_DEPTH if stops[0] == "bottom" else top - LABEL_DEPTH
            trim.label((METAL4, METAL4_LABEL), net, x, label_y)
    for tie in set(trim.ties) - stacked:
        raise SystemExit(f"wd_trim.py: no {tie[0]} trunk crosses the tie strip of tie {tie[4]} "
                         f"from x={tie[1]:g}")


def build(path):
    devices, ports = read_devices()
    check_arrangement(devices)

    # the first drawing only finds the pads, whose x do not depend on the
    # channels' heights, and from them the tracks
    sketch = Trim(devices)
    floor = {channel: channel_floor(channel) for channel in CHANNELS}
    _, ends, steering = place(sketch, floor)
    right = max(tie[2] for tie in sketch.ties)
    trunks, lanes, tracks = route(sketch, ends, ports, steering, right)
    heights = {channel: max(floor[channel],
                            channel_height(max(tracks[channel].values(), default=0) + 1))
               for channel in CHANNELS}

    trim = Trim(devices)
    level, ends, steering = place(trim, heights)
    check_centroids(trim)
    trunks, lanes, tracks = route(trim, ends, ports, steering, right)
    draw_routes(trim, level, trunks, lanes, tracks, ports)

    # origin at the lower left corner of the cell
    box = trim.top.dbbox()
    shift = db.DVector(-snap(box.left), -snap(box.bottom))
    trim.top.transform(db.DTrans(shift))
    trim.layout.write(path)
    return trim, shift


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: wd_trim.py OUTPUT.gds")
    build(sys.argv[1])
