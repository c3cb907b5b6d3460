import os
import sys

import klayout.db as db

import netlist
from draw import (ACTIV, LANE, LANE_SPACE, METAL2, METAL3, METAL4, METAL4_LABEL, PIECE_GAP, STRAP,
                  TIE_GAP, TIE_WIDTH, VIA2, VIA3, VIA_ENCLOSURE, VIA_SIZE, WELL_MARGIN, Drawing,
                  chain_order, check_places, lane_spans, piece, snap, um)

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

# the binary sinks and sources with their masters, each array a stack of
# one-row tiers from the bottom. bits 3 and 4 fill the outer rows, mirrored
# about the middle, bit 2 stands in the middle of an inner row beside the
# small bits, and the pmos master fills the other inner row
SINKS = [
    [("n", ["dsink", "xmun4c", "xmun3b", "xmun4d", "dsink"])],
    [("n", ["dsink", "xmun1", "xmun0", "xmunx", "xmun2", "xmtn", "dnmaster"])],
    [("n", ["dsink", "xmun4a", "xmun3a", "xmun4b", "dsink"])],
]
SOURCES = [
    [("p", ["dsource", "xmup4c", "xmup3b", "xmup4d", "dsource"])],
    [("p", ["dsource", "xmup1", "xmup0", "xmupx", "xmup2", "xmtq", "dmaster"])],
    [("p", ["dmaster", "xmtm", "dmaster"])],
    [("p", ["dsource", "xmup4a", "xmup3a", "xmup4b", "dsource"])],
]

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

# steering switches, the fold nodes' four at the right end interleaved fl,
# fr, fl, fr, and above them the inverters, clamps and the unit generator,
# whose ta and tb stay in the top channel with the rhigh chain's end
SWITCHES = [("n", ["xssp0", "xssm0", "xssp1", "xssm1", "xssp2", "xssm2", "xssp3", "xssm3",
                   "xssp4", "xssm4", "xssq0", "xssn0", "xssq1", "xssn1", "xssq2", "xssn2",
                   "xssq3", "xssn3", "xssq4", "xssn4", "xsfn", "xsfq", "xsfp", "xsfm"])]
LOGIC = [("n", ["xmtv", "xmtf", "xmtpd2", "xmts", "xmtpd3", "xin5", "xin4", "xin3", "xin2",
                "xin1", "xin0"]),
         ("p", ["xip0", "xip1", "xip2", "xip3", "xip4", "xip5", "xmtpd1", "xmtb"])]

TIERS = [*SINKS, *SOURCES, SWITCHES, LOGIC]
ARRAYS = {"sinks": range(len(SINKS)), "sources": range(len(SINKS), len(SINKS) + len(SOURCES))}
SWITCH_TIER = TIERS.index(SWITCHES)

# the rhigh segments stand upright in one column left of the tiers
CHAIN = [f"xrt{index}" for index in range(1, 16)]

# the lanes of the channel above each tier, from the bottom, one track a net
CHANNELS = [
    ["vss", "tn", "dn4", "dn3"],
    ["vss", "tn", "dn1", "dn0", "mn", "dn2"],
    ["vss", "tn", "dn4", "dn3"],
    ["vdd", "tg", "dp4", "dp3"],
    ["vdd", "tg", "dp1", "dp0", "mp", "dp2", "tn"],
    ["vdd", "tg"],
    ["vdd", "tg", "dp4", "dp3"],
    ["vss", "trim0", "nt0", "trim1", "nt1", "trim2", "nt2", "trim3", "nt3", "trim4", "nt4",
     "dp0", "dp1", "dp2", "dp3", "dp4", "dn0", "dn1", "dn2", "dn3", "dn4", "p", "mp", "q", "mn",
     "fl", "fr", "nt5", "trim5"],
    ["vss", "ta", "tb", "pd", "ib", "tn", "tg", "nt5", "nt4", "nt3", "nt2", "nt1", "nt0",
     "trim5", "trim4", "trim3", "trim2", "trim1", "trim0", "vdd", "pdb"],
]

# Metal4 trunks for the ports and the nets of more than one channel. x in um
# as drawn, before the cell is moved to its origin, with the rhigh column from
# RES_X
TRUNKS = {"vss": 24.0, "pd": 27.2, "ib": 29.6,
          "tg": 32.0, "tn": 33.2, "dp0": 34.4, "dp1": 35.6, "dp2": 36.8, "dp3": 38.0,
          "dp4": 39.2, "mp": 40.4,
          "trim0": 42.8, "trim1": 45.2, "trim2": 47.6, "trim3": 50.0, "trim4": 52.4,
          "trim5": 54.8,
          "nt0": 57.2, "nt1": 58.4, "nt2": 59.6, "nt3": 60.8, "nt4": 62.0, "nt5": 63.2,
          "dn0": 64.4, "dn1": 65.6, "dn2": 66.8, "dn3": 68.0, "dn4": 69.2, "mn": 70.4,
          "vdd": 73.6, "pdb": 96.6, "fr": 101.5, "fl": 102.2}

# fl and fr leave at the pitch of the core's pair of trunks, so that the top
# cell joins them on two tracks of one length
PAIR = ("fr", "fl")
PAIR_PITCH = 0.7

WIDE_TRUNKS = {"vdd", "vss"}
TRUNK = 0.4
TRUNK_WIDE = 2.0
# a port's trunk keeps this much room on each side, which also clears its top
# end for the top cell's wires. inner trunks end inside the cell and pack closer
TRUNK_SPACE = 2.0
INNER_SPACE = 0.8
TRUNK_RISE = 1.0
LABEL_DEPTH = 0.5

RES_PITCH = 1.4               # 0.9 um of SalBlock a segment, Sal.b 0.42 between
RES_X = 0.2
RES_CLEAR = 0.9               # the PCell's EXTBlock reaches 0.61 um past a body end
EXTBLOCK_OVERHANG = 0.2
RES_TO_TIER = 3.7
CHANNEL_MARGIN = 1.0
TIER_LIFT = TIE_GAP + TIE_WIDTH + WELL_MARGIN + 0.5


class Trim(Drawing):
    def __init__(self, devices):
        super().__init__(CELL, devices, DUMMIES)
        self.areas = {}

    def mos(self, name, kind, w, l, fingers, x, y, nets):
        width = super().mos(name, kind, w, l, fingers, x, y, nets)
        self.areas[name] = db.DBox(x, y, x + width, y + w / fingers)
        return width

    def row_width(self, kind, names):
        width = PIECE_GAP * (len(names) - 1)
        for name in names:
            *_, w, l, fingers = piece(self.devices, self.dummies, name)
            cell = self.pcell("nmosHV" if kind == "n" else "pmosHV",
                              {"w": um(w), "l": um(l), "ng": fingers})
            activ = db.DBox()
            for box in self.shapes_of(cell, ACTIV):
                activ += box
            width += activ.width()
        return width

    # segments joined on Metal1 alternately at the bottom and the top, from
    # the first one's top end, so that an odd count ends at the bottom
    def resistor_column(self, top):
        chain, (first_net, last_net) = chain_order(self.devices, CHAIN)
        heads = []
        for index, name in enumerate(chain):
            device = self.devices[name]
            length = device.params["l"]
            heads.append(self.rhigh(length, device.params["w"], RES_X + index * RES_PITCH,
                                    snap(top - RES_CLEAR - length)))
            if index:
                side = 1 - index % 2
                self.jumper(heads[-2][side], heads[-1][side])
        ends = [(first_net, heads[0][1]), (last_net, heads[-1][(len(chain) - 1) % 2])]
        straps = []
        for net, head in ends:
            center = head.center()
            self.via1(center.x, center.y)
            straps.append((net, center.x, center.y, STRAP, 1))
        return straps


def column_width(devices):
    return snap(RES_X + (len(CHAIN) - 1) * RES_PITCH
                + max(devices[name].params["w"] for name in CHAIN) + EXTBLOCK_OVERHANG)


def read_devices():
    try:
        subckts = netlist.read([NETLIST])
    except (OSError, netlist.NetlistError) as error:
        raise SystemExit(f"wd_trim.py: {error}")
    if CELL not in subckts:
        raise SystemExit(f"wd_trim.py: {NETLIST} has no subcircuit {CELL}")
    devices = {}
    for device in subckts[CELL].devices:
        if device.name in devices:
            raise SystemExit(f"wd_trim.py: {device.where}: {device.name} is defined twice")
        devices[device.name] = device
    return devices, list(subckts[CELL].ports)


def check_arrangement(devices):
    """Every netlist device drawn exactly once, and nothing else drawn."""
    placed = [(name, kind + "mos") for rows in TIERS for kind, names in rows for name in names]
    placed += [(name, "rhigh") for name in CHAIN]
    check_places(devices, placed, DUMMIES, "wd_trim.py")


def trunk_width(net):
    return TRUNK_WIDE if net in WIDE_TRUNKS else TRUNK


def tier_x(trim, index, x0):
    """The arrays' rows are centred on the widest of them, the switches end
    at its right edge, and the rest start at x0."""
    widths = {}
    for tiers in ARRAYS.values():
        for number in tiers:
            (kind, names), = TIERS[number]
            widths[number] = trim.row_width(kind, names)
    widest = max(widths.values())
    if index in widths:
        return snap(x0 + (widest - widths[index]) / 2)
    if index == SWITCH_TIER:
        (kind, names), = TIERS[index]
        return snap(x0 + widest - trim.row_width(kind, names))
    return x0


# tiers from the bottom, each with its channel above it, and the rhigh column
# beside them with its first end in the top channel and its last in the
# nearest channel under its foot
def place(trim, heights):
    channels = []
    x0 = snap(column_width(trim.devices) + RES_TO_TIER)
    y = 0.0
    for index, rows in enumerate(TIERS):
        first = len(trim.straps)
        y += TIER_LIFT
        top = trim.tier(rows, y, tier_x(trim, index, x0))
        channels.append((top + 0.5, trim.straps[first:]))
        y = top + 0.5 + heights[index]
    first_end, last_end = trim.resistor_column(channels[-1][0])
    bottom, straps = channels[-1]
    channels[-1] = (bottom, straps + [first_end])
    # the foot may reach under the lowest tier, and then its strap runs up
    # over its own segment to the lowest channel
    foot = last_end[2]
    under = [index for index, (bottom, _) in enumerate(channels)
             if bottom + heights[index] < foot]
    nearest = max(under) if under else 0
    bottom, straps = channels[nearest]
    channels[nearest] = (bottom, straps + [last_end])
    return channels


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


def channel_height(channel):
    return CHANNEL_MARGIN * 2 + len(channel) * LANE + (len(channel) - 1) * LANE_SPACE


def spacing(net, other, ports):
    if {net, other} == set(PAIR):
        return PAIR_PITCH
    space = TRUNK_SPACE if net in ports or other in ports else INNER_SPACE
    return (trunk_width(net) + trunk_width(other)) / 2 + space


# each channel's lanes as CHANNELS lists them, each from its first strap or
# trunk to its last, and the trunks where TRUNKS puts them
def plan(channels, ports):
    where = {}
    for index, (_, straps) in enumerate(channels):
        for net, *_ in straps:
            where.setdefault(net, set()).add(index)
    problems = []
    for index, (_, straps) in enumerate(channels):
        found = {net for net, *_ in straps}
        listed = CHANNELS[index]
        if len(set(listed)) != len(listed):
            problems.append(f"channel {index + 1} lists a net twice")
        for net in sorted(found - set(listed)):
            problems.append(f"{net} has straps in channel {index + 1} but no lane there")
        for net in sorted(set(listed) - found):
            problems.append(f"channel {index + 1} has a lane for {net} but no strap of it")
    needed = {net for net in where if len(where[net]) > 1 or net in ports}
    for net in sorted(needed - set(TRUNKS)):
        problems.append(f"{net} needs a trunk")
    for net in sorted(set(TRUNKS) - needed):
        problems.append(f"{net} has a trunk but joins no two channels and is no port")
    placed = sorted((x, net) for net, x in TRUNKS.items())
    for (x, net), (other_x, other) in zip(placed, placed[1:]):
        if other_x - x < spacing(net, other, ports) - 1e-9:
            problems.append(f"the trunks of {net} and {other} are too close")
    if problems:
        raise SystemExit("wd_trim.py: the wiring does not match the netlist\n  "
                         + "\n  ".join(problems))

    lanes = []
    for index, (_, straps) in enumerate(channels):
        spans = lane_spans(straps, {net: (x, trunk_width(net)) for net, x in TRUNKS.items()})
        lanes.append({net: (CHANNEL_MARGIN + LANE / 2 + number * (LANE + LANE_SPACE), spans[net])
                      for number, net in enumerate(CHANNELS[index])})

    # the pair runs alike: neighbouring lanes of one length in every channel,
    # and its trunks at the core's pitch
    left, right = PAIR
    if abs(TRUNKS[right] - TRUNKS[left] - PAIR_PITCH) > 1e-9:
        problems.append(f"the trunk of {right} must stand {PAIR_PITCH} um right of {left}'s")
    for index, channel in enumerate(lanes):
        if left not in channel and right not in channel:
            continue
        listed = CHANNELS[index]
        if left not in channel or right not in channel:
            problems.append(f"channel {index + 1} holds only one of {left} and {right}")
            continue
        if abs(listed.index(left) - listed.index(right)) != 1:
            problems.append(f"the lanes of {left} and {right} are not neighbours in "
                            f"channel {index + 1}")
        (low, high), (other_low, other_high) = channel[left][1], channel[right][1]
        if abs((high - low) - (other_high - other_low)) > 1e-6:
            problems.append(f"the lanes of {left} and {right} differ in length in "
                            f"channel {index + 1}")
    if problems:
        raise SystemExit("wd_trim.py: the wiring does not match the netlist\n  "
                         + "\n  ".join(problems))
    return lanes


def build(path):
    devices, ports = read_devices()
    check_arrangement(devices)
    if len(CHANNELS) != len(TIERS):
        raise SystemExit("wd_trim.py: CHANNELS must list one channel a tier")

    trim = Trim(devices)
    channels = place(trim, [channel_height(channel) for channel in CHANNELS])
    check_centroids(trim)
    lanes = plan(channels, ports)

    # straps to their lanes
    levels = {}
    for (bottom, straps), channel in zip(channels, lanes):
        for net, x, y_from, width, _ in straps:
            center = bottom + channel[net][0]
            reach = VIA_SIZE / 2 + VIA_ENCLOSURE
            trim.box(METAL2, x - width / 2, min(y_from - STRAP / 2, center - reach),
                     x + width / 2, max(y_from + STRAP / 2, center + reach))
            trim.square(VIA2, x, center, VIA_SIZE)
        for net, (offset, (low, high)) in channel.items():
            center = bottom + offset
            trim.box(METAL3, low - STRAP / 2, center - LANE / 2, high + STRAP / 2,
                     center + LANE / 2)
            levels.setdefault(net, []).append(center)
            if net in TRUNKS:
                trim.via_array(VIA3, TRUNKS[net], center, trunk_width(net), LANE)

    # trunks, the ports' up to the top edge of the cell with their labels there
    top = snap(trim.top.dbbox().top + TRUNK_RISE)
    reach = STRAP / 2
    for net, x in sorted(TRUNKS.items()):
        width = trunk_width(net)
        high = top if net in ports else max(levels[net]) + reach
        trim.box(METAL4, x - width / 2, min(levels[net]) - reach, x + width / 2, high)
    for net in ports:
        trim.label((METAL4, METAL4_LABEL), net, TRUNKS[net], top - LABEL_DEPTH)

    # origin at the lower left corner of the cell
    box = trim.top.dbbox()
    shift = db.DVector(-snap(box.left), -snap(box.bottom))
    trim.top.transform(db.DTrans(shift))
    trim.layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: wd_trim.py OUTPUT.gds")
    build(sys.argv[1])
