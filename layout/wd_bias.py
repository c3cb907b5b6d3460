import os
import sys

import klayout.db as db

import netlist
from draw import (LANE, LANE_END_GAP, LANE_MIN_RUN, LANE_SPACE, METAL1, METAL2, METAL3, METAL4,
                  METAL4_LABEL, STRAP, TIE_GAP, TIE_WIDTH, VIA2, VIA3, VIA_ENCLOSURE, VIA_SIZE,
                  WELL_MARGIN, Drawing, chain_order, snap, um)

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

WIDE_TRUNKS = {"vdd", "vss"}
TRUNK = 0.4
TRUNK_WIDE = 2.0
# every trunk keeps this much room on each side, which also clears the
# ports' top ends for the top cell's wires
TRUNK_SPACE = 2.0
TRUNK_STEP = 0.05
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
    try:
        subckts = netlist.read([NETLIST])
    except (OSError, netlist.NetlistError) as error:
        raise SystemExit(f"wd_bias.py: {error}")
    if CELL not in subckts:
        raise SystemExit(f"wd_bias.py: {NETLIST} has no subcircuit {CELL}")
    devices = {}
    for device in subckts[CELL].devices:
        if device.name in devices:
            raise SystemExit(f"wd_bias.py: {device.where}: {device.name} is defined twice")
        devices[device.name] = device
    return devices, list(subckts[CELL].ports)


def check_arrangement(devices):
    """Every netlist device drawn exactly once, and nothing else drawn."""
    wanted = {}
    for rows in TIERS:
        for kind, names in rows:
            for name in names:
                if name not in DUMMIES:
                    wanted.setdefault(name, []).append(kind + "mos")
    for name in CHAIN:
        wanted.setdefault(name, []).append("rppd")

    problems = []
    for name, kinds in sorted(wanted.items()):
        if name not in devices:
            problems.append(f"{name} is placed but is not in the netlist")
        elif len(kinds) > 1:
            problems.append(f"{name} is placed {len(kinds)} times")
        elif devices[name].kind != kinds[0]:
            problems.append(f"{name} is a {devices[name].kind} placed as a {kinds[0]}")
    for name in sorted(set(devices) - set(wanted)):
        problems.append(f"{name} ({devices[name].where}) has no place in the drawing")
    for rows in TIERS:
        for kind, names in rows:
            for name in names:
                if name in DUMMIES:
                    like = DUMMIES[name][1]
                    if like not in devices or devices[like].kind != kind + "mos":
                        problems.append(f"dummy {name} copies {like}, not a {kind}mos "
                                        f"of the netlist")
    for name, device in devices.items():
        if device.kind == "rppd" and (device.nets[2] != "vss" or device.params.get("b", 0)):
            problems.append(f"{name} must be a straight rppd on vss")
    if problems:
        raise SystemExit("wd_bias.py: the drawing does not match the netlist\n  "
                         + "\n  ".join(problems))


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


# a trunk for every port and every net in more than one channel, each near
# the middle of its straps, and lanes packed from the left
def route(channels, ports):
    spread = {}
    where = {}
    for index, (_, straps) in enumerate(channels):
        for net, x, *_ in straps:
            spread.setdefault(net, []).append(x)
            where.setdefault(net, set()).add(index)
    missing = [net for net in ports if net not in spread]
    if missing:
        raise SystemExit(f"wd_bias.py: no terminal on the ports {', '.join(missing)}")
    left = min(x for xs in spread.values() for x in xs)
    right = max(x for xs in spread.values() for x in xs)

    needed = [net for net in where if len(where[net]) > 1 or net in ports]
    needed.sort(key=lambda n: (n not in WIDE_TRUNKS, n not in ports, -len(spread[n]), n))
    trunks = {}
    for net in needed:
        width = trunk_width(net)
        xs = sorted(spread[net])
        want = xs[len(xs) // 2]
        for step in range(int((right - left) / TRUNK_STEP) * 2 + 2):
            offset = (step + 1) // 2 * TRUNK_STEP * (1 if step % 2 else -1)
            x = snap(want + offset, 0.01)
            if not left <= x <= right:
                continue
            if all(abs(x - other) >= (width + other_width) / 2 + TRUNK_SPACE
                   for other, other_width in trunks.values()):
                trunks[net] = (x, width)
                break
        else:
            raise SystemExit(f"wd_bias.py: no room for the trunk of {net}")

    plans = []
    for _, straps in channels:
        spans = {}
        for net, x, *_ in straps:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, (x, width) in trunks.items():
            if net in spans:
                low, high = spans[net]
                reach = max(0.0, width / 2 - STRAP / 2)
                spans[net] = (min(low, x - reach), max(high, x + reach))
        for net, (low, high) in spans.items():
            spans[net] = (low, max(high, low + LANE_MIN_RUN))
        tracks = []
        assigned = {}
        for net in sorted(spans, key=lambda n: (spans[n][0], n)):
            for number, end in enumerate(tracks):
                if end + LANE_END_GAP <= spans[net][0]:
                    tracks[number] = spans[net][1]
                    assigned[net] = number
                    break
            else:
                tracks.append(spans[net][1])
                assigned[net] = len(tracks) - 1
        centers = [CHANNEL_MARGIN + LANE / 2 + number * (LANE + LANE_SPACE)
                   for number in range(len(tracks))]
        height = CHANNEL_MARGIN * 2 + len(tracks) * LANE + (len(tracks) - 1) * LANE_SPACE
        plans.append(({net: (centers[assigned[net]], spans[net]) for net in spans}, height))
    return trunks, plans


def build(path):
    devices, ports = read_devices()
    check_arrangement(devices)

    # a dry run finds where every strap lands
    dry = Bias(devices)
    trunks, plans = route(place(dry, [0.0] * len(TIERS)), ports)

    bias = Bias(devices)
    channels = place(bias, [height for _, height in plans])

    # straps to their lanes
    levels = {}
    for (bottom, straps), (lanes, _) in zip(channels, plans):
        for net, x, y_from, width, _ in straps:
            center = bottom + lanes[net][0]
            reach = VIA_SIZE / 2 + VIA_ENCLOSURE
            bias.box(METAL2, x - width / 2, min(y_from - STRAP / 2, center - reach),
                     x + width / 2, max(y_from + STRAP / 2, center + reach))
            bias.square(VIA2, x, center, VIA_SIZE)
        for net, (offset, (low, high)) in lanes.items():
            center = bottom + offset
            bias.box(METAL3, low - STRAP / 2, center - LANE / 2, high + STRAP / 2,
                     center + LANE / 2)
            levels.setdefault(net, []).append(center)
            if net in trunks:
                bias.via_array(VIA3, trunks[net][0], center, trunks[net][1], LANE)

    # trunks, the ports' up to the top edge of the cell with their labels there
    top = snap(bias.top.dbbox().top + TRUNK_RISE)
    reach = STRAP / 2
    for net, (x, width) in sorted(trunks.items()):
        high = top if net in ports else max(levels[net]) + reach
        bias.box(METAL4, x - width / 2, min(levels[net]) - reach, x + width / 2, high)
    for net in ports:
        bias.label((METAL4, METAL4_LABEL), net, trunks[net][0], top - LABEL_DEPTH)

    # origin at the lower left corner of the cell
    box = bias.top.dbbox()
    shift = db.DVector(-snap(box.left), -snap(box.bottom))
    bias.top.transform(db.DTrans(shift))
    bias.layout.write(path)
    tops = {net: (snap(x + shift.x), width) for net, (x, width) in trunks.items() if net in ports}
    return tops, bias.top.dbbox()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: wd_bias.py OUTPUT.gds")
    build(sys.argv[1])
