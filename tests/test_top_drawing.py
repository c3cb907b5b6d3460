import importlib.util
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "layout"))
import wd_bias  # noqa: E402
import wd_core  # noqa: E402
import wd_trim  # noqa: E402

# the top's script shares its name with the python package, so it is loaded by path
SPEC = importlib.util.spec_from_file_location("top_drawing", ROOT / "layout" / "whisper_drive.py")
top_drawing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(top_drawing)

PINS = ["vdd", "vss", "en", "inp", "inn", "out", "trim0", "trim1", "trim2", "trim3", "trim4",
        "trim5"]


def found_ports():
    found = {"core": {net: (1.0, 0.4) for net in ("vdd", "vss", "inp", "inn", "out", "ib", "pd",
                                                  "pdb", "fl", "fr")},
             "bias": {net: (1.0, 0.4) for net in ("vdd", "vss", "en", "ib", "pd", "pdb")},
             "trim": {net: (1.0, 0.4) for net in ("vdd", "vss", "ib", "pd", "pdb", "fl", "fr",
                                                  *PINS[6:])}}
    return found


# the joins and pins against the top's netlist

def test_netlist_joins_and_pins_agree():
    cell_ports, instances = top_drawing.schematic_ports()
    assert list(cell_ports["whisper_drive"]) == PINS
    top_drawing.check_nets(cell_ports, instances, found_ports())


def test_missing_trunk_label_fails():
    cell_ports, instances = top_drawing.schematic_ports()
    found = found_ports()
    del found["bias"]["pdb"]
    with pytest.raises(SystemExit, match="wd_bias has no trunk label for its port pdb"):
        top_drawing.check_nets(cell_ports, instances, found)


def test_block_port_on_another_net_fails():
    cell_ports, instances = top_drawing.schematic_ports()
    instances["wd_core"]["pd"] = "pdb"
    with pytest.raises(SystemExit, match="wd_core port pd is on the top's net pdb"):
        top_drawing.check_nets(cell_ports, instances, found_ports())


def test_pin_missing_from_the_top_fails():
    cell_ports, instances = top_drawing.schematic_ports()
    cell_ports["whisper_drive"] = tuple(net for net in cell_ports["whisper_drive"] if net != "en")
    with pytest.raises(SystemExit, match="pin en"):
        top_drawing.check_nets(cell_ports, instances, found_ports())


def test_fold_pair_missing_from_the_trim_fails():
    cell_ports, instances = top_drawing.schematic_ports()
    del instances["wd_trim"]["fr"]
    with pytest.raises(SystemExit, match="join fr is no port of wd_trim"):
        top_drawing.check_nets(cell_ports, instances, found_ports())


def test_fold_pair_off_the_core_fails():
    trunks = {"core": {"fl": (20.7, 0.3), "fr": (20.0, 0.3)},
              "trim": {"fl": (20.7, 0.4), "fr": (20.1, 0.4)}}
    with pytest.raises(SystemExit, match="the trim's fr stands 0.100 um off the core's"):
        top_drawing.check_pair(trunks)
    trunks["trim"]["fr"] = (20.0, 0.4)
    top_drawing.check_pair(trunks)


def test_risers_over_the_trim_keep_apart():
    top_drawing.check_risers([("inn", 10.0, 0.3), ("trim0", 11.7, 0.4), ("inn", 10.2, 0.3)])
    with pytest.raises(SystemExit, match="the Metal4 of inn at 10.000 and of trim0 at 11.000"):
        top_drawing.check_risers([("trim0", 11.0, 0.4), ("inn", 10.0, 0.3)])


# the drawn ip and its lef

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ip")
    core, bias, trim = folder / "wd_core.gds", folder / "wd_bias.gds", folder / "wd_trim.gds"
    wd_core.build(str(core))
    wd_bias.build(str(bias))
    wd_trim.build(str(trim))
    gds, lef = folder / "whisper_drive.gds", folder / "whisper_drive.lef"
    top_drawing.build(str(core), str(bias), str(trim), str(gds), str(lef))
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell(), lef.read_text(), folder


def test_pins_on_the_top_edge(drawn):
    layout, cell, *_ = drawn
    box = cell.dbbox()
    assert (box.left, box.bottom) == (0.0, 0.0)
    pins = [shape.dbox for shape in cell.shapes(layout.find_layer(50, 2)).each()]
    texts = {shape.text_string: shape.text_dpos
             for shape in cell.shapes(layout.find_layer(50, 25)).each() if shape.is_text()}
    assert sorted(texts) == sorted(PINS)
    assert len(pins) == len(PINS)
    for pin in pins:
        assert pin.top == pytest.approx(box.top)
        assert sum(pin.contains(point) for point in texts.values()) == 1


def test_trim_keeps_the_width_of_the_reference_and_the_core(drawn):
    layout, cell, _, folder = drawn
    widths = {}
    for name in ("wd_bias", "wd_core"):
        leaf = db.Layout()
        leaf.read(str(folder / f"{name}.gds"))
        widths[name] = leaf.top_cell().dbbox().width()
    assert cell.dbbox().width() == pytest.approx(widths["wd_bias"] + top_drawing.BLOCK_GAP
                                                 + widths["wd_core"])


def test_children_carry_no_labels(drawn):
    layout, cell, *_ = drawn
    for child in cell.each_child_cell():
        for index in layout.layer_indexes():
            assert not any(shape.is_text() for shape in layout.cell(child).shapes(index).each())


def test_joins_run_on_one_track_a_net(drawn):
    layout, cell, *_ = drawn
    tracks = [shape.dbox for shape in cell.shapes(layout.find_layer(67, 0)).each()
              if shape.dbox.width() > shape.dbox.height()]
    assert len(tracks) == len(top_drawing.JOINS)


def test_fold_pair_joins_on_straight_bridges_of_one_length(drawn):
    layout, cell, *_ = drawn
    length = top_drawing.TRIM_GAP + 2 * top_drawing.BRIDGE_OVERLAP
    bridges = sorted((shape.dbox for shape in cell.shapes(layout.find_layer(50, 0)).each()
                      if not shape.is_text() and shape.dbox.height() == pytest.approx(length)),
                     key=lambda box: box.left)
    assert len(bridges) == len(top_drawing.PAIR)
    left, right = bridges
    assert (left.bottom, left.top, left.width()) == (right.bottom, right.top, right.width())
    assert right.center().x - left.center().x == pytest.approx(wd_trim.PAIR_PITCH)


def test_core_pair_stands_at_the_trim_pitch(drawn):
    target = db.Layout()
    _, core_ports, _ = top_drawing.read_cell(str(drawn[3] / "wd_core.gds"), "wd_core", target)
    _, trim_ports, _ = top_drawing.read_cell(str(drawn[3] / "wd_trim.gds"), "wd_trim", target)
    for ports in (core_ports, trim_ports):
        assert ports["fl"][0] - ports["fr"][0] == pytest.approx(wd_trim.PAIR_PITCH)


def test_lef_matches_the_drawing(drawn):
    layout, cell, lef, _ = drawn
    box = cell.dbbox()
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", lef)
    assert float(size.group(1)) == pytest.approx(box.width(), abs=1e-3)
    assert float(size.group(2)) == pytest.approx(box.height(), abs=1e-3)
    found = {}
    for name, body in re.findall(r"PIN (\w+)\n(.*?)END \1\n", lef, re.S):
        rect = [float(value) for value in re.search(r"RECT ([\d. ]+) ;", body).group(1).split()]
        assert "LAYER Metal4" in body
        found[name] = db.DBox(*rect)
    assert sorted(found) == sorted(PINS)
    pins = [shape.dbox for shape in cell.shapes(layout.find_layer(50, 2)).each()]
    for rect in found.values():
        assert any(abs(rect.left - pin.left) < 1e-3 and abs(rect.top - pin.top) < 1e-3
                   and abs(rect.right - pin.right) < 1e-3 for pin in pins)
    obstructions = lef[lef.index("  OBS"):]
    metal4 = re.search(r"LAYER Metal4 ;\n\s+RECT ([\d. ]+) ;", obstructions).group(1).split()
    assert float(metal4[3]) == pytest.approx(box.top - top_drawing.PIN_DEPTH)


def test_unreadable_leaf_fails(tmp_path):
    (tmp_path / "broken.gds").write_text("not a layout")
    with pytest.raises(SystemExit, match="cannot read"):
        top_drawing.build(str(tmp_path / "broken.gds"), str(tmp_path / "broken.gds"),
                          str(tmp_path / "broken.gds"), str(tmp_path / "out.gds"),
                          str(tmp_path / "out.lef"))
    assert not (tmp_path / "out.gds").exists()
