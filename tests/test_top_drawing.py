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

# the top's script shares its name with the python package, so it is loaded by path
SPEC = importlib.util.spec_from_file_location("top_drawing", ROOT / "layout" / "whisper_drive.py")
top_drawing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(top_drawing)

PINS = ["vdd", "vss", "en", "inp", "inn", "out"]


def found_ports():
    found = {"core": {net: (1.0, 0.4) for net in ("vdd", "vss", "inp", "inn", "out", "ib", "pd",
                                                  "pdb")},
             "bias": {net: (1.0, 0.4) for net in ("vdd", "vss", "en", "ib", "pd", "pdb")}}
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


# the drawn ip and its lef

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ip")
    core, bias = folder / "wd_core.gds", folder / "wd_bias.gds"
    wd_core.build(str(core))
    wd_bias.build(str(bias))
    gds, lef = folder / "whisper_drive.gds", folder / "whisper_drive.lef"
    top_drawing.build(str(core), str(bias), str(gds), str(lef))
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell(), lef.read_text()


def test_pins_on_the_top_edge(drawn):
    layout, cell, _ = drawn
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


def test_children_carry_no_labels(drawn):
    layout, cell, _ = drawn
    for child in cell.each_child_cell():
        for index in layout.layer_indexes():
            assert not any(shape.is_text() for shape in layout.cell(child).shapes(index).each())


def test_lef_matches_the_drawing(drawn):
    layout, cell, lef = drawn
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
                          str(tmp_path / "out.gds"), str(tmp_path / "out.lef"))
    assert not (tmp_path / "out.gds").exists()
