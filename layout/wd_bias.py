import os
import sys

import klayout.db as db

from draw import (LANE, LANE_SPACE, METAL1, METAL2, METAL3, METAL4, METAL4_LABEL, STRAP, TIE_GAP,
                  TIE_WIDTH, VIA2, VIA3, VIA_ENCLOSURE, VIA_SIZE, WELL_MARGIN, Drawing,
                  chain_order, check_places, lane_spans, read_block, snap, um)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "ip", "wd_bias.spice")
CELL = "wd_bias"

# dummies: every terminal on one net, one finger of the unit beside them
DUMMIES = {
    "dpair": ("vss", "xmn1"),
    "dmirror": ("vdd", "xmp2a"),
}

# tiers of rows from the bottom, rows from the left, every netlist device
# once. the first rows of the lower three tiers stand in one column and hold
# the 3 x 3 common centroid of the reference pair, xmn1 in the middle. the
# mirror's two rows interleave xmp1, xmp2 and xmpo in mirrored order, so the
# three devices share one centroid
TIERS = [
    [("n", ["dpair", "xmn8a", "xmn8b", "xmn8c", "dpair"]),
     ("n", ["xmsn", "xmst", "xmse"])],
    [("n", ["dpair", "xmn8d", "xmn1", "xmn8e", "dpair"]),
     ("n", ["xmnd", "xmin1", "xmin2"])],
    [("n", ["dpair", "xmn8f", "xmn8g", "xmn8h", "dpair"]),
     ("p", ["xmsp", "xmpd", "xmsd", "xmip1", "xmip2"])],
    [("p", ["dmirror", "xmp1a", "xmp2a", "xmpoa", "dmirror"])],
    [("p", ["dmirror", "xmpob", "xmp2b", "xmp1b", "dmirror"])],
]

# the rppd segments stand upright in one column left of the tiers
CHAIN = ["xr1", "xr2", "xr3", "xr4"]

# the lanes of the channel above each tier, from the bottom, one track a net
CHANNELS = [
    ["vss", "kick", "ns", "su", "pdb", "ng", "pg"],
    ["vss", "pdb", "ns", "pd", "ng", "en", "pg"],
    ["vss", "vdd", "ns", "pd", "ng", "su", "en", "pg", "pdb"],
    ["vdd", "ng", "ib", "pg"],
    ["ns", "ng", "vss", "vdd", "pg", "ib"],
]

# Metal4 trunks for the ports and the nets of more than one channel, each near
# the middle of its straps. x in um as drawn, before the cell is moved to its
# origin, with the rppd column from RES_X
TRUNKS = {"ns": 20.69, "ng": 26.69, "pg": 29.13, "vss": 32.81, "vdd": 40.69, "pd": 48.24,
          "su": 50.67, "pdb": 53.12, "ib": 56.37, "en": 58.92}

WIDE_TRUNKS = {"vdd", "vss"}
TRUNK = 0.4
TRUNK_WIDE = 2.0
# every trunk keeps this much room on each side, which also clears the
# ports' top ends for the top cell's wires
TRUNK_SPACE = 2.0
TRUNK_RISE = 1.0
LABEL_DEPTH = 0.5

RES_PITCH = 1.9               # pSD.b, EXTB.b 0.31 and Sal.b 0.42 between the PCells
RES_X = 0.2
RES_CLEAR = 0.9               # the PCell's EXTBlock reaches 0.61 um past a body end
EXTBLOCK_OVERHANG = 0.2
RES_TO_TIER = 3.7
CHANNEL_MARGIN = 1.0
TIER_LIFT = TIE_GAP + TIE_WIDTH + WELL_MARGIN + 0.5


class Bias(Drawing):
    def __init__(self, devices):
        super().__init__(CELL, devices, DUMMIES)

    # upright rppd segment, body from (x, y) to (x + w, y + length)
    def rppd_upright(self, length, w, x, y):
        cell = self.pcell("rppd", {"w": um(w), "l": um(length), "b": 0})
        trans = db.DTrans(db.DVector(x, y))
        self.place(cell, trans)
        heads = sorted((head.transformed(trans) for head in self.shapes_of(cell, METAL1)),
                       key=lambda b: b.bottom)
        return heads[0], heads[-1]

    # segments joined on Metal1 alternately at the bottom and the top, so that
    # with an even count both chain ends come out at the top
    def resistor_column(self, top):
        chain, (first_net, last_net) = chain_order(self.devices, CHAIN)
        if len(chain) % 2:
            raise SystemExit("wd_bias.py: the rppd column needs an even number of segments")
        heads = []
        first = len(self.straps)
        for index, name in enumerate(chain):
            device = self.devices[name]
            length = device.params["l"]
            heads.append(self.rppd_upright(length, device.params["w"],
                                           RES_X + index * RES_PITCH,
                                           snap(top - RES_CLEAR - length)))
            if index:
                side = (index + 1) % 2
                self.jumper(heads[-2][side], heads[-1][side])
        for net, head in ((first_net, heads[0][1]), (last_net, heads[-1][1])):
            center = head.center()
            self.via1(center.x, center.y)
            self.straps.append((net, center.x, center.y, STRAP, 1))
        return self.straps[first:]


def column_width(devices):
    return snap(RES_X + (len(CHAIN) - 1) * RES_PITCH
                + max(devices[name].params["w"] for name in CHAIN) + EXTBLOCK_OVERHANG)


def read_devices():
    return read_block(NETLIST, CELL, "wd_bias.py")


def check_arrangement(devices):
    """Every netlist device drawn exactly once, and nothing else drawn."""
    placed = [(name, kind + "mos") for rows in TIERS for kind, names in rows for name in names]
    placed += [(name, "rppd") for name in CHAIN]
    check_places(devices, placed, DUMMIES, "wd_bias.py")


def trunk_width(net):
    return TRUNK_WIDE if net in WIDE_TRUNKS else TRUNK


# tiers from the bottom, each with its channel above it, and the rppd column
# beside them with its ends under the top channel
def place(bias, heights):
    channels = []
    x0 = snap(column_width(bias.devices) + RES_TO_TIER)
    y = 0.0
    for index, rows in enumerate(TIERS):
        first = len(bias.straps)
        y += TIER_LIFT
        top = bias.tier(rows, y, x0)
        channels.append((top + 0.5, bias.straps[first:]))
        y = top + 0.5 + heights[index]
    bottom, straps = channels[-1]
    channels[-1] = (bottom, straps + bias.resistor_column(bottom))
    return channels


def channel_height(channel):
    return CHANNEL_MARGIN * 2 + len(channel) * LANE + (len(channel) - 1) * LANE_SPACE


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
        if other_x - x < (trunk_width(net) + trunk_width(other)) / 2 + TRUNK_SPACE:
            problems.append(f"the trunks of {net} and {other} are too close")
    if problems:
        raise SystemExit("wd_bias.py: the wiring does not match the netlist\n  "
                         + "\n  ".join(problems))

    lanes = []
    for index, (_, straps) in enumerate(channels):
        spans = lane_spans(straps, {net: (x, trunk_width(net)) for net, x in TRUNKS.items()})
        lanes.append({net: (CHANNEL_MARGIN + LANE / 2 + number * (LANE + LANE_SPACE), spans[net])
                      for number, net in enumerate(CHANNELS[index])})
    return lanes


def build(path):
    devices, ports = read_devices()
    check_arrangement(devices)
    if len(CHANNELS) != len(TIERS):
        raise SystemExit("wd_bias.py: CHANNELS must list one channel a tier")

    bias = Bias(devices)
    channels = place(bias, [channel_height(channel) for channel in CHANNELS])
    lanes = plan(channels, ports)

    # straps to their lanes
    levels = {}
    for (bottom, straps), channel in zip(channels, lanes):
        for net, x, y_from, width, _ in straps:
            center = bottom + channel[net][0]
            reach = VIA_SIZE / 2 + VIA_ENCLOSURE
            bias.box(METAL2, x - width / 2, min(y_from - STRAP / 2, center - reach),
                     x + width / 2, max(y_from + STRAP / 2, center + reach))
            bias.square(VIA2, x, center, VIA_SIZE)
        for net, (offset, (low, high)) in channel.items():
            center = bottom + offset
            bias.box(METAL3, low - STRAP / 2, center - LANE / 2, high + STRAP / 2,
                     center + LANE / 2)
            levels.setdefault(net, []).append(center)
            if net in TRUNKS:
                bias.via_array(VIA3, TRUNKS[net], center, trunk_width(net), LANE)

    # trunks, the ports' up to the top edge of the cell with their labels there
    top = snap(bias.top.dbbox().top + TRUNK_RISE)
    reach = STRAP / 2
    for net, x in sorted(TRUNKS.items()):
        width = trunk_width(net)
        high = top if net in ports else max(levels[net]) + reach
        bias.box(METAL4, x - width / 2, min(levels[net]) - reach, x + width / 2, high)
    for net in ports:
        bias.label((METAL4, METAL4_LABEL), net, TRUNKS[net], top - LABEL_DEPTH)

    # origin at the lower left corner of the cell
    box = bias.top.dbbox()
    shift = db.DVector(-snap(box.left), -snap(box.bottom))
    bias.top.transform(db.DTrans(shift))
    bias.layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: wd_bias.py OUTPUT.gds")
    build(sys.argv[1])
