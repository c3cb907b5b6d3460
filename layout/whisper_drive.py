import os
import sys

import klayout.db as db

import netlist
from draw import (METAL1, METAL2, METAL3, METAL4, METAL4_LABEL, METAL4_PIN, METAL5, TOPMETAL1,
                  VIA4, Drawing, snap)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = "whisper_drive"
BLOCKS = ["wd_bias", "wd_fc", "wd_ab", "wd_out", "wd_comp", "wd_core", "wd_trim", TOP]

# the reference, the trim and the core stand side by side from the left with
# their top edges in line, and the joins run on Metal5 tracks in a channel
# above all three, one track a net. the fold nodes run from the core's pair
# of trunks to the trim's on two neighbouring tracks of one length
SIDES = {"bias": "wd_bias", "trim": "wd_trim", "core": "wd_core"}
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
TRACK = 0.6
TRACK_WIDE = 2.0              # the core's 2 um supply trunks, 4 mA at 2 mA/um
TRACK_SPACE = 1.0
CHANNEL_MARGIN = 1.5
PIN_DEPTH = 1.0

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
            ports[shape.text_string.lower()] = (point.x, trunk.width())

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
    """The pair's two tracks must be of one length, so the trim's trunks of
    fl and fr must stand as far apart, and in the same order, as the core's."""
    first, second = PAIR
    spans = [abs(trunks["core"][net][0] - trunks["trim"][net][0]) for net in PAIR]
    if abs(spans[0] - spans[1]) > 1e-6:
        raise SystemExit(f"whisper_drive.py: the tracks of {first} and {second} would differ "
                         f"in length ({spans[0]:.3f} and {spans[1]:.3f} um)")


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

    # placement: the whole IP from (0, 0), tops in line
    shifts = {}
    left = 0.0
    top_edge = boxes["core"].top
    for side, box in boxes.items():
        shifts[side] = [left - box.left, top_edge - box.top]
        left += box.width() + BLOCK_GAP
    bottom = min(boxes[side].bottom + shifts[side][1] for side in SIDES)
    for side in SIDES:
        shifts[side][1] -= bottom
        dx, dy = (snap(value) for value in shifts[side])
        shifts[side] = (dx, dy)
        ip.place(cells[side], db.DTrans(db.DVector(dx, dy)))
    edge = snap(top_edge + shifts["core"][1])
    trunks = {side: {net: (snap(x + shifts[side][0]), w) for net, (x, w) in found[side].items()}
              for side in SIDES}
    check_pair(trunks)

    # channel tracks, widest first at the bottom, the pair last
    nets = JOINS + PAIR
    tracks = {}
    y = edge + CHANNEL_MARGIN
    for net in sorted(nets, key=lambda n: (-width(n), nets.index(n))):
        tracks[net] = snap(y + width(net) / 2)
        y += width(net) + TRACK_SPACE
    top = snap(y - TRACK_SPACE + CHANNEL_MARGIN + PIN_DEPTH)

    risers = []
    for net in nets:
        sides = SIDES if net in JOINS else PAIR_SIDES
        ends = [trunks[side][net][0] for side in sides]
        ip.box(METAL5, min(ends) - width(net) / 2, tracks[net] - width(net) / 2,
               max(ends) + width(net) / 2, tracks[net] + width(net) / 2)
        for side in sides:
            x, trunk = trunks[side][net]
            ip.via_array(VIA4, x, tracks[net], trunk, width(net))
            if PINS.get(net) != side:
                risers.append((x, trunk, tracks[net] + width(net) / 2))
    pins = {}
    for net, side in PINS.items():
        x, trunk = trunks[side][net]
        risers.append((x, trunk, top))
        pins[net] = (x - trunk / 2, top - PIN_DEPTH, x + trunk / 2, top)
        ip.box(METAL4_PIN, *pins[net])
        ip.label((METAL4, METAL4_LABEL), net, x, top - PIN_DEPTH / 2)
    for x, trunk, high in risers:
        ip.box(METAL4, x - trunk / 2, edge, x + trunk / 2, high)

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
