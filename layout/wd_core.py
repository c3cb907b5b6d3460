import os
import sys

import klayout.db as db

import netlist
from draw import (LANE, LANE_END_GAP, LANE_SPACE, LANE_WIDE, M1_VIA_PAD, METAL1,
                  METAL2, METAL3, METAL3_LABEL, METAL4, METAL4_LABEL, METAL5, MN_MIN_AREA_PAD,
                  STRAP, TIE_GAP, TIE_WIDTH, TOPMETAL1, TOPMETAL1_TAB, TOPVIA1, TOPVIA1_M5_PAD,
                  TOPVIA1_SIZE, TOPVIA1_TM1_ENCLOSURE, VIA2, VIA3, VIA4, VIA_ENCLOSURE, VIA_PITCH,
                  VIA_SIZE, WELL_MARGIN, Drawing, chain_order, check_places, lane_spans, snap,
                  um)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ["wd_fc", "wd_ab", "wd_out", "wd_comp", "wd_core"]

# dummies: every terminal on one net, one finger of the unit beside them
DUMMIES = {
    "dpin": ("tail", "xm1a"),
    "dsink": ("vss", "xmn3a"),
    "dmirror": ("vdd", "xmp3a"),
    "dloopn": ("vss", "xmabn1"),
    "dcascode": ("vss", "xmabc1"),
    "ddiodep": ("abp1", "xd2a"),
    "dnout": ("vss", "xmnout1"),
    "dpout": ("vdd", "xmpout1"),
}

NOUT = [f"xmnout{index}" for index in range(1, 11)]
POUT = [f"xmpout{index}" for index in range(1, 11)]

# tiers of rows from the bottom, rows from the left, every netlist device
# once. the fold sinks fill a tier with the pull-downs of fl and fr at both
# ends, and the two rows of the input pair lead the middle tiers so that the
# 2 x 4 array stays one column. the output tier holds both output rows with
# their limits' sense units and clamps, since its tallest devices set its height
TIERS = [
    [("n", ["xmncb", "xmnb", "xmpref1", "xmpref2", "xmhr", "xmnkeep", "xmnbp", "xmnab",
            "xmncp", "xmpd1", "xmpd8"]),
     ("p", ["xmpt", "xmpb", "xmpab", "xmpcn", "xmpcb"])],
    [("n", ["xmpd9", "xmn5", "dsink", "xmn3a", "xmn4a", "xmn4b", "xmn3b", "dsink", "xmn6",
            "xmpd10", "xmpd2", "xmpd3"]),
     ("p", ["xmnref1", "xmnref2", "xmhp", "xmpkeep"])],
    [("p", ["dpin", "xm1a", "xm2a", "xm2b", "xm1b", "dpin"]),
     ("p", ["xmp5", "dmirror", "xmp3a", "xmp4a", "xmp4b", "xmp3b", "dmirror", "xmp6"]),
     ("n", ["dloopn", "xd4a", "xmabnr1", "xmabnr2", "xmabn1", "xmabn2", "xmabnr3", "xmabnr4",
            "xd4b", "dloopn"])],
    [("p", ["dpin", "xm2c", "xm1c", "xm1d", "xm2d", "dpin"]),
     ("n", ["dcascode", "xmabcr1", "xmabcr2", "xmabc1", "xmabc2", "xmabcr3", "xmabcr4",
            "dcascode", "xmpd11", "xmpdn", "xmpdg", "xmpdc", "xmpdr", "xmhd", "xmhn",
            "xmpsd", "xmpsm", "xmnld"]),
     ("p", ["xmpd4", "xmpd5", "xmpd6", "xmpd7", "xmpd12", "xmpd13", "xmpdp", "xmhs", "xmpld",
            "xmnsd", "xmnsm", "xd5", "ddiodep", "xd2a", "xmabp", "xd2b", "ddiodep"])],
    [("n", ["xmnsense3", "xmnsense2", "xmnsense1", "dnout", *NOUT[:5], "xd3", *NOUT[5:],
            "dnout", "xmnlc", "xmhb", "xmpdb"]),
     ("p", ["xmpda", "xmha", "xmplc", "dpout", *POUT[:5], "xd1", *POUT[5:], "dpout",
            "xmpsense"])],
]

# rppd rows under the capacitors, from the top: short pairs, then the long
# drops, each a chain of segments in series
SHORT_ROWS = [("middle", ["xrm3", "xrm4"]), ("ends", ["xrzp", "xrzn"])]
CHAINS = [[f"xrcb{index}" for index in range(1, 16)], [f"xrpb{index}" for index in range(1, 16)]]
CAPACITOR_PAIR = ["xccp", "xccn"]
SMALL_CAPACITORS = ["xchu", "xchd"]

# the fold nodes' trunks stand together at the nearer one's place, so that
# their lanes run alike and their wire loads stay equal
PAIRED_TRUNKS = [("fl", "fr")]

# the output current's nets, and the terminal that marks an output unit
WIDE_NETS = {"vdd", "vss", "out"}
OUTPUT = "out"

# long rppd segments keep the chains' inner nodes few: with 40 um segments the
# operating point of some mismatch samples stopped on a false solution
RES_SEGMENT = 110.0
RES_PITCH = 1.4
RES_PAIR_GAP = 3.0
RES_ESCAPE = 1.2
RES_ESCAPE_PITCH = 0.7
EXTBLOCK_OVERHANG = 0.2       # the rppd PCell's EXTBlock beside the body
CAP_GAP = 3.0
CAP_SIDE_GAP = 5.0
CAP_STACK_DEPTH = 1.0
CAP_PAD_GAP = 1.0
CHANNEL_MARGIN = 1.0
TRUNK_STEP = 0.05


class Core(Drawing):
    def __init__(self, devices):
        super().__init__("wd_core", devices, DUMMIES, {OUTPUT})

    def resistor_end(self, net, head):
        center = head.center()
        if net in (self.devices[name].nets[1] for name in CAPACITOR_PAIR):
            self.stack_to_metal5(center.x, center.y)
        else:
            self.via1(center.x, center.y)
            self.straps.append((net, center.x, center.y, STRAP, 1))

    # rppd block: straight horizontal segments in rows, chain ends led out at the sides
    def resistor_block(self, y0):
        chains = [chain_order(self.devices, chain) for chain in CHAINS]
        width = max(self.devices[name].params["l"] for chain in CHAINS for name in chain)
        rows = len(SHORT_ROWS) + sum(len(chain) for chain in CHAINS)

        def row_y(index):
            return y0 + (rows - 1 - index) * RES_PITCH

        for index, (arrangement, names) in enumerate(SHORT_ROWS):
            first, second = (self.devices[name] for name in names)
            if arrangement == "ends":
                starts = (0.0, snap(width - second.params["l"]))
            else:
                starts = (snap(width / 2 - RES_PAIR_GAP / 2 - first.params["l"]),
                          snap(width / 2 + RES_PAIR_GAP / 2))
            for device, start, mirrored in zip((first, second), starts, (False, True)):
                left, right = self.rppd(device.params["l"], device.params["w"], start,
                                        row_y(index))
                if mirrored:
                    left, right = right, left
                self.resistor_end(device.nets[0], left)
                self.resistor_end(device.nets[1], right)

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
            self.straps.append((net, x, y, STRAP, 1))

        # segments run alternately from the left and from the right, joined on Metal1
        index = len(SHORT_ROWS)
        for chain, (first_net, last_net) in chains:
            heads = []
            for segment, name in enumerate(chain):
                device = self.devices[name]
                heads.append(self.rppd(device.params["l"], device.params["w"], 0.0,
                                       row_y(index + segment)))
                if segment:
                    side = segment % 2
                    self.jumper(heads[-2][side], heads[-1][side])
            escape(first_net, heads[0][0], "left")
            last_side = len(chain) % 2
            escape(last_net, heads[-1][last_side], "right" if last_side else "left")
            index += len(chain)
        tallest = max(self.devices[name].params["w"] for name in self.devices
                      if self.devices[name].kind == "rppd")
        return row_y(0) + tallest + EXTBLOCK_OVERHANG, width

    # mim pair over the rppd block, the small mims beside it with their tops in
    # line, every top plate tabbed up to a pad on its trunk
    def capacitor_frames(self, block_width, y0):
        cells = {name: self.pcell("cmim", {"w": um(self.devices[name].params["w"]),
                                           "l": um(self.devices[name].params["l"])})
                 for name in CAPACITOR_PAIR + SMALL_CAPACITORS}
        tallest = max(cell.dbbox().height() for cell in cells.values())
        widths = [cells[name].dbbox().width() for name in CAPACITOR_PAIR]
        x = snap(block_width / 2 - (sum(widths) + CAP_GAP) / 2)
        frames = []
        for name in CAPACITOR_PAIR:
            cell = cells[name]
            frames.append((name, cell, x, y0, -cell.dbbox().left))
            x += cell.dbbox().width() + CAP_GAP
        x = snap(max(x - CAP_GAP + CAP_SIDE_GAP, block_width + CAP_SIDE_GAP))
        for name in SMALL_CAPACITORS:
            cell = cells[name]
            frames.append((name, cell, x, snap(y0 + tallest - cell.dbbox().height()),
                           -cell.dbbox().left))
            x += cell.dbbox().width() + CAP_GAP
        pad_y = y0 + tallest + CAP_PAD_GAP + TOPVIA1_M5_PAD / 2
        return frames, snap(pad_y)

    def capacitor_windows(self, block_width, y0):
        frames, pad_y = self.capacitor_frames(block_width, y0)
        margin = TOPMETAL1_TAB / 2 + 0.5
        windows = {}
        for name, _, x, _, rim in frames:
            device = self.devices[name]
            windows[device.nets[0]] = (x + rim + margin, x + rim + device.params["w"] - margin)
        return windows, pad_y

    # small mims' bottom plates, each through a stack to a strap up to the
    # channel above the block. the stack sits low under the plate, because the
    # plate's top reaches into that channel and its lanes
    def capacitor_plates(self, block_width, y0):
        frames, _ = self.capacitor_frames(block_width, y0)
        for name, _, x, y, rim in frames:
            if name not in SMALL_CAPACITORS:
                continue
            device = self.devices[name]
            sx = snap(x + rim + device.params["w"] / 2)
            sy = snap(y + rim + CAP_STACK_DEPTH)
            self.square(VIA2, sx, sy, VIA_SIZE)
            for metal, via in ((METAL3, VIA3), (METAL4, VIA4)):
                self.square(metal, sx, sy, MN_MIN_AREA_PAD)
                self.square(via, sx, sy, VIA_SIZE)
            self.straps.append((device.nets[1], sx, sy, STRAP, 1))

    def capacitors(self, block_width, y0, pads):
        frames, _ = self.capacitor_frames(block_width, y0)
        for name, cell, x, y, rim in frames:
            top_net = self.devices[name].nets[0]
            l = self.devices[name].params["l"]
            self.place(cell, db.DTrans(db.DVector(x + rim, y + rim)))
            tx, ty = pads[top_net]
            self.square(METAL5, tx, ty, TOPVIA1_M5_PAD)
            self.square(TOPVIA1, tx, ty, TOPVIA1_SIZE)
            self.square(VIA4, tx, ty, VIA_SIZE)
            reach = TOPVIA1_SIZE / 2 + TOPVIA1_TM1_ENCLOSURE + 0.2
            self.box(TOPMETAL1, tx - TOPMETAL1_TAB / 2, y + rim + l - TOPMETAL1_TAB,
                     tx + TOPMETAL1_TAB / 2, ty + reach)


def read_devices():
    paths = [os.path.join(ROOT, "ip", f"{block}.spice") for block in BLOCKS]
    try:
        subckts = netlist.read(paths)
        devices = netlist.flatten(subckts, "wd_core")
    except (OSError, netlist.NetlistError) as error:
        raise SystemExit(f"wd_core.py: {error}")
    return devices, list(subckts["wd_core"].ports)


def check_arrangement(devices):
    """Every netlist device drawn exactly once, and nothing else drawn."""
    placed = [(name, kind + "mos") for rows in TIERS for kind, names in rows for name in names]
    placed += [(name, "rppd") for _, names in SHORT_ROWS for name in names]
    placed += [(name, "rppd") for chain in CHAINS for name in chain]
    placed += [(name, "cmim") for name in CAPACITOR_PAIR + SMALL_CAPACITORS]
    check_places(devices, placed, DUMMIES, "wd_core.py")


def lane_width(net):
    return LANE_WIDE if net in WIDE_NETS else LANE


# block, then tiers; each followed by its channel of the given height
def place(core, heights):
    channels = []
    first = len(core.straps)
    top, block_width = core.resistor_block(0.0)
    core.capacitor_plates(block_width, -EXTBLOCK_OVERHANG)
    channels.append((top + 0.5, core.straps[first:]))
    y = top + 0.5 + heights[0]
    for index, rows in enumerate(TIERS, 1):
        first = len(core.straps)
        y += TIE_GAP + TIE_WIDTH + WELL_MARGIN + 0.5
        top = core.tier(rows, y)
        channels.append((top + 0.5, core.straps[first:]))
        y = top + 0.5 + heights[index]
    return channels, block_width


# trunks near the middle of their straps, lanes packed left-edge first. every
# port gets a trunk, which the whole IP's wires meet at the top edge
def route(channels, windows, ports=()):
    spread = {}
    where = {}
    for index, (_, straps) in enumerate(channels):
        for net, x, *_ in straps:
            spread.setdefault(net, []).append(x)
            where.setdefault(net, set()).add(index)
    left = min(x for xs in spread.values() for x in xs)
    right = max(x for xs in spread.values() for x in xs)

    needed = [net for net in where if len(where[net]) > 1 or net in windows or net in ports]
    needed.sort(key=lambda n: (n not in windows, n not in WIDE_NETS, -len(spread[n]), n))
    middles = {net: sorted(xs)[len(xs) // 2] for net, xs in spread.items()}
    for group in PAIRED_TRUNKS:
        for net in group:
            middles[net] = min(middles[other] for other in group)
    trunks = {}
    for net in needed:
        width = lane_width(net)
        low, high = windows.get(net, (left, right))
        want = min(max(middles[net], low), high)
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
        spans = lane_spans(straps, trunks)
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
    devices, ports = read_devices()
    check_arrangement(devices)

    # a dry run finds where every strap lands across the rows
    dry = Core(devices)
    channels, block_width = place(dry, [0.0] * (len(TIERS) + 1))
    windows, pad_y = dry.capacitor_windows(block_width, -EXTBLOCK_OVERHANG)
    trunks, plans = route(channels, windows, ports)

    core = Core(devices)
    channels, _ = place(core, [height for _, height in plans])
    pads = {net: (trunks[net][0], pad_y) for net in windows}
    core.capacitors(block_width, -EXTBLOCK_OVERHANG, pads)

    # straps into their lanes
    levels = {}
    for (bottom, straps), (lanes, _) in zip(channels, plans):
        for net, x, y_from, width, vias in straps:
            center = bottom + lanes[net][0]
            ys = [center + (step - (vias - 1) / 2) * VIA_PITCH for step in range(vias)]
            core.box(METAL2, x - width / 2, y_from - STRAP / 2, x + width / 2,
                     max(ys) + VIA_SIZE / 2 + VIA_ENCLOSURE)
            for y in ys:
                core.square(VIA2, x, y, VIA_SIZE)
        for net, (offset, width, (low, high)) in lanes.items():
            center = bottom + offset
            core.box(METAL3, low - STRAP / 2, center - width / 2, high + STRAP / 2,
                     center + width / 2)
            levels.setdefault(net, []).append(center)
            if net in trunks:
                core.via_array(VIA3, trunks[net][0], center, trunks[net][1], width)

    # trunks, down to the capacitor pads where a top plate hangs on them, and
    # the ports' up to the top edge
    edge = channels[-1][0] + plans[-1][1]
    for net, (x, width) in trunks.items():
        ends = levels[net] + [pads[net][1]] if net in pads else levels[net]
        reach = max(STRAP, lane_width(net)) / 2
        high = edge if net in ports else max(ends) + reach
        core.box(METAL4, x - width / 2, min(ends) - reach, x + width / 2, high)
        if net in ports:
            core.label((METAL4, METAL4_LABEL), net, x, edge)

    # port labels on the lowest lane of each port
    for net in ports:
        for (bottom, _), (lanes, _) in zip(channels, plans):
            if net in lanes:
                offset, _, (low, _) = lanes[net]
                text = db.DText(net, db.DTrans(db.DVector(low, bottom + offset)))
                core.top.shapes(core.layer(METAL3_LABEL)).insert(text)
                core.top.shapes(core.layer(METAL3)).insert(text)
                break
        else:
            raise SystemExit(f"wd_core.py: port {net} has no lane")

    core.layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: wd_core.py OUTPUT.gds")
    build(sys.argv[1])
