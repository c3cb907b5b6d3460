import os
import sys

import klayout.db as db

import netlist
from draw import (METAL1, METAL2, METAL3, METAL4, METAL4_LABEL, METAL4_PIN, METAL5, TOPMETAL1,
                  VIA4, Drawing, snap)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "whisper_drive"
BLOCKS = ["wd_bias", "wd_fc", "wd_ab", "wd_out", "wd_comp", "wd_core", "wd_trim", TOP]

# the reference and the core stand side by side from the left with their top
# edges in line, and the trim lies over both with its trunks of fl and fr
# straight over the core's, joined on two Metal4 bridges of one length. the
# reference's and the core's other ports rise over the trim on Metal5 to a
# channel above it, where the joins run on Metal5 tracks, one track a net,
# and every port of the IP goes up Metal4 to a pin on the top edge
SIDES = {"bias": "wd_bias", "trim": "wd_trim", "core": "wd_core"}
BELOW = ["bias", "core"]
JOINS = ["vdd", "vss", "ib", "pd", "pdb"]
PAIR = ["fl", "fr"]
PAIR_SIDES = ["trim", "core"]
PINS = {"vdd": "core", "vss": "core", "en": "bias", "inp": "core", "inn": "core",
        "out": "core", **{f"trim{bit}": "trim" for bit in range(6)}}
DIRECTIONS = {"vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"), "en": ("INPUT", "SIGNAL"),
              "inp": ("INPUT", "SIGNAL"), "inn": ("INPUT", "SIGNAL"), "out": ("OUTPUT", "SIGNAL"),
              **{f"trim{bit}": ("INPUT", "SIGNAL") for bit in range(6)}}
WIDE_NETS = {"vdd", "vss"}

# own pitches (um)
BLOCK_GAP = 5.0
TRIM_GAP = 0.5
TRACK = 0.6
TRACK_WIDE = 2.0              # the core's 2 um supply trunks, 4 mA at 2 mA/um
TRACK_SPACE = 1.0
CHANNEL_MARGIN = 1.5
PIN_DEPTH = 1.0
RISER_SPACE = 1.0             # Metal4 between two nets' risers over the trim
RISER_MIN = 0.3               # a via4 with its Metal5 enclosure
VIA4_HEIGHT = 0.4
BRIDGE_OVERLAP = 0.5

# layers named as the kit's LEF names them, and those an obstruction covers
LEF_METALS = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4",
              METAL5: "Metal5", TOPMETAL1: "TopMetal1"}


def read_cell(path, name, target):
    """Copy the top cell of a GDS file into target under its own name, and
    return it with the trunk tops that its Metal4 port labels mark."""
    source = db.Layout()
    try:
        source.read(path)
    except RuntimeError as error:
        raise SystemExit(f"whisper_drive.py: cannot read {path}: {error}")
    tops = source.top_cells()
    if len(tops) != 1 or tops[0].name != name:
        raise SystemExit(f"whisper_drive.py: {path} must hold the one top cell {name}")
    cell = target.create_cell(name)
    cell.copy_tree(tops[0])

    metal = source.find_layer(*METAL4)
    ports = {}
    for spec in (METAL4_LABEL, METAL4):
        index = source.find_layer(*spec)
        if index is None:
            continue
        for shape in tops[0].shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.dtext.position()
            probe = db.DBox(point.x - 0.001, point.y - 0.001, point.x + 0.001, point.y + 0.001)
            under = [s.dbox for s in tops[0].shapes(metal).each_overlapping(probe)
                     if not s.is_text()]
            if not under:
                raise SystemExit(f"whisper_drive.py: label {shape.text_string} of {name} "
                                 f"lies on no Metal4")
            trunk = max(under, key=lambda box: box.height())
            ports[shape.text_string.lower()] = (point.x, trunk.width(), point.y)

    # the child's own labels are dropped, so that only the top's pins name nets
    for index in cell.layout().layer_indexes():
        texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(index).erase(shape)
    return cell, ports, tops[0].dbbox()


def schematic_ports():
    try:
        subckts = netlist.read([os.path.join(ROOT, "ip", f"{name}.spice")
                                for name in BLOCKS])
    except (OSError, netlist.NetlistError) as error:
        raise SystemExit(f"whisper_drive.py: {error}")
    subckts_ports = {name: subckt.ports for name, subckt in subckts.items()}
    instances = {device.model: dict(zip(subckts_ports[device.model], device.nets))
                 for device in subckts[TOP].devices}
    return subckts_ports, instances


def check_nets(cell_ports, instances, found):
    """Every join, pair and pin lands on the block port that the top's
    netlist names for it, and every block port is reached."""
    problems = []
    for block, mapping in instances.items():
        side = next(side for side, name in SIDES.items() if name == block)
        for port, net in mapping.items():
            if port not in found[side]:
                problems.append(f"{block} has no trunk label for its port {port}")
            if port != net:
                problems.append(f"{block} port {port} is on the top's net {net}")
            if net not in JOINS and net not in PAIR and net not in PINS:
                problems.append(f"{block} port {port} is neither joined nor a pin")
    for nets, sides in ((JOINS, SIDES), (PAIR, PAIR_SIDES)):
        for net in nets:
            for side in sides:
                if net not in instances[SIDES[side]].values():
                    problems.append(f"join {net} is no port of {SIDES[side]}")
    for net, side in PINS.items():
        block = SIDES[side]
        if net not in instances[block].values() or net not in cell_ports[TOP]:
            problems.append(f"pin {net} is no port of {block} and {TOP}")
    if problems:
        raise SystemExit("whisper_drive.py: the drawing does not match the netlist\n  "
                         + "\n  ".join(problems))


def check_pair(trunks):
    """The trim's trunks of fl and fr must stand exactly over the core's, so
    that the two bridges are straight and of one length."""
    first, second = PAIR
    for net in PAIR:
        offset = trunks["trim"][net][0] - trunks["core"][net][0]
        if abs(offset) > 1e-6:
            raise SystemExit(f"whisper_drive.py: the trim's {net} stands {offset:.3f} um off the "
                             f"core's, so the bridges of {first} and {second} would not be "
                             f"straight")


def check_risers(stubs):
    """Metal4 over the trim's top edge: every pair of nets keeps its space."""
    stubs = sorted(stubs, key=lambda stub: stub[1])
    for index, (net, x, width) in enumerate(stubs):
        for other, other_x, other_width in stubs[index + 1:]:
            if other != net and other_x - x < (width + other_width) / 2 + RISER_SPACE - 1e-9:
                raise SystemExit(f"whisper_drive.py: the Metal4 of {net} at {x:.3f} and of "
                                 f"{other} at {other_x:.3f} over the trim are too close")


def width(net):
    return TRACK_WIDE if net in WIDE_NETS else TRACK


def build(core_gds, bias_gds, trim_gds, gds_path, lef_path):
    cell_ports, instances = schematic_ports()
    ip = Drawing(TOP, {})
    paths = {"bias": bias_gds, "trim": trim_gds, "core": core_gds}
    cells, found, boxes = {}, {}, {}
    for side, block in SIDES.items():
        cells[side], found[side], boxes[side] = read_cell(paths[side], block, ip.layout)
    check_nets(cell_ports, instances, found)

    # placement: the reference and the core from the left, tops in line, the
    # trim over them with its fl over the core's, and the whole IP from (0, 0)
    core_x = boxes["bias"].width() + BLOCK_GAP - boxes["core"].left
    moves = {"bias": [-boxes["bias"].left, boxes["core"].top - boxes["bias"].top],
             "core": [core_x, 0.0],
             "trim": [found["core"]["fl"][0] + core_x - found["trim"]["fl"][0],
                      boxes["core"].top + TRIM_GAP - boxes["trim"].bottom]}
    left = min(boxes[side].left + moves[side][0] for side in SIDES)
    bottom = min(boxes[side].bottom + moves[side][1] for side in SIDES)
    shifts = {}
    for side in SIDES:
        shifts[side] = (snap(moves[side][0] - left), snap(moves[side][1] - bottom))
        ip.place(cells[side], db.DTrans(db.DVector(*shifts[side])))
    below = snap(boxes["core"].top + shifts["core"][1])
    edge = snap(boxes["trim"].top + shifts["trim"][1])
    trunks = {side: {net: (snap(x + shifts[side][0]), w)
                     for net, (x, w, _) in found[side].items()}
              for side in SIDES}
    check_pair(trunks)

    # fl and fr: straight bridges from the core's trunk tops to the trim's
    # trunk bottoms, as wide as the core's trunks
    for net in PAIR:
        x, trunk = trunks["core"][net]
        ip.box(METAL4, x - trunk / 2, below - BRIDGE_OVERLAP, x + trunk / 2,
               below + TRIM_GAP + BRIDGE_OVERLAP)

    # the other ports of the reference and the core rise over the trim on
    # Metal5, from a via4 on their trunk's top to one over the trim's top edge
    starts = {}
    for side in BELOW:
        for net, (x, trunk) in trunks[side].items():
            if net in PAIR:
                continue
            riser = max(trunk, RISER_MIN)
            low, high = below - VIA4_HEIGHT, edge + VIA4_HEIGHT
            ip.via_array(VIA4, x, low + VIA4_HEIGHT / 2, trunk, VIA4_HEIGHT)
            ip.box(METAL5, x - riser / 2, low, x + riser / 2, high)
            ip.box(METAL4, x - riser / 2, high - VIA4_HEIGHT, x + riser / 2, high)
            ip.via_array(VIA4, x, high - VIA4_HEIGHT / 2, riser, VIA4_HEIGHT)
            starts[side, net] = high - VIA4_HEIGHT
    for net, (x, trunk) in trunks["trim"].items():
        if net not in PAIR:
            starts["trim", net] = edge
    check_risers([(net, trunks[side][net][0], max(trunks[side][net][1], RISER_MIN))
                  for side, net in starts])

    # channel tracks, widest first at the bottom
    tracks = {}
    y = edge + CHANNEL_MARGIN
    for net in sorted(JOINS, key=lambda n: (-width(n), JOINS.index(n))):
        tracks[net] = snap(y + width(net) / 2)
        y += width(net) + TRACK_SPACE
    top = snap(y - TRACK_SPACE + CHANNEL_MARGIN + PIN_DEPTH)

    risers = []
    for net in JOINS:
        ends = [trunks[side][net][0] for side in SIDES]
        ip.box(METAL5, min(ends) - width(net) / 2, tracks[net] - width(net) / 2,
               max(ends) + width(net) / 2, tracks[net] + width(net) / 2)
        for side in SIDES:
            x, trunk = trunks[side][net]
            ip.via_array(VIA4, x, tracks[net], trunk, width(net))
            if PINS.get(net) != side:
                risers.append((side, net, tracks[net] + width(net) / 2))
    pins = {}
    for net, side in PINS.items():
        x, trunk = trunks[side][net]
        risers.append((side, net, top))
        pins[net] = (x - trunk / 2, top - PIN_DEPTH, x + trunk / 2, top)
        ip.box(METAL4_PIN, *pins[net])
        ip.label((METAL4, METAL4_LABEL), net, x, top - PIN_DEPTH / 2)
    for side, net, high in risers:
        x, trunk = trunks[side][net]
        half = max(trunk, RISER_MIN) / 2 if side in BELOW else trunk / 2
        ip.box(METAL4, x - half, starts[side, net], x + half, high)

    ip.layout.write(gds_path)
    write_lef(ip, cell_ports[TOP], pins, lef_path)


def write_lef(ip, ports, pins, path):
    """Size, the pins on their Metal4 and every metal layer under an
    obstruction, Metal4 short of the pins' strip along the top edge."""
    box = ip.top.dbbox()
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
        raise SystemExit(f"whisper_drive.py: the cell does not start at (0, 0): {box}")
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {TOP}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {TOP} 0 0 ;",
             f"  SIZE {box.width():.3f} BY {box.height():.3f} ;", "  SYMMETRY X Y ;"]
    for net in ports:
        direction, use = DIRECTIONS[net]
        x0, y0, x1, y1 = pins[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;",
                  "    PORT", "      LAYER Metal4 ;",
                  f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;",
                  "    END", f"  END {net}"]
    lines.append("  OBS")
    for spec, name in LEF_METALS.items():
        index = ip.layout.find_layer(*spec)
        if index is None:
            continue
        used = ip.top.dbbox_per_layer(index)
        if used.empty():
            continue
        high = min(used.top, box.top - PIN_DEPTH) if spec == METAL4 else used.top
        lines += [f"    LAYER {name} ;",
                  f"      RECT {used.left:.3f} {used.bottom:.3f} {used.right:.3f} {high:.3f} ;"]
    lines += ["  END", f"END {TOP}", "", "END LIBRARY", ""]
    with open(path, "w") as stream:
        stream.write("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 6:
        raise SystemExit("usage: whisper_drive.py WD_CORE.gds WD_BIAS.gds WD_TRIM.gds OUTPUT.gds "
                         "OUTPUT.lef")
    build(*sys.argv[1:])
