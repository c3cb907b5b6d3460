import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


# helpers

def write_gds(path, shapes, cell_name="top", child=None):
    """shapes: (layer, left, bottom, right, top) in um. child: (shapes, dx, dy)
    places a second cell holding those shapes once, moved by dx, dy."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, left, bottom, right, top in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))
    if child is not None:
        child_shapes, dx, dy = child
        inner = layout.create_cell("inner")
        for layer, left, bottom, right, top in child_shapes:
            inner.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))
        cell.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(db.DVector(dx, dy))))
    layout.write(str(path))
    return path


def tie(left, bottom, right, top):
    return [(ACTIV, left, bottom, right, top), (PSD, left - 0.18, bottom - 0.18, right + 0.18, top + 0.18)]


# an N+ strip 1 um from a tie, for layouts that test the metal
BASE = tie(0, 0, 1, 1) + [(ACTIV, 2, 0, 3, 1)]


def run(path, *arguments, output_path=False):
    options = [] if output_path else ["--no-path"]
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *arguments, *options],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def measured(path, *arguments, output_path=False):
    result = run(path, *arguments, output_path=output_path)
    assert result.returncode == 0, result.stderr
    figures, plain = {}, {}
    for line in result.stdout.splitlines():
        if line.startswith("#"):
            continue
        if " = " in line:
            name, rest = line.split(" = ", 1)
            figures[name] = (float(rest.split()[0]), rest)
        else:
            name, text = line.split(":", 1)
            plain[name] = text
    return figures, plain


def located(rest):
    inside = rest[rest.rindex("(") + 1:rest.rindex(")")]
    return tuple(float(value) for value in inside.split(","))


# lu.b

def test_far_end_of_strip(tmp_path):
    path = write_gds(tmp_path / "far.gds", tie(0, 0, 1, 1) + [(ACTIV, 1.5, 0, 26, 1)])
    figures, _ = measured(path)
    value, rest = figures["lu_b_max_um"]
    assert value == pytest.approx(25.0, abs=0.02)
    assert "not met" in rest
    x, y = located(rest)
    assert x == pytest.approx(26.0, abs=0.02)


def test_ties_on_both_sides_give_midpoint(tmp_path):
    shapes = tie(0, 0, 1, 1) + tie(29, 0, 30, 1) + [(ACTIV, 1.5, 0, 28.5, 1)]
    figures, _ = measured(write_gds(tmp_path / "mid.gds", shapes))
    value, rest = figures["lu_b_max_um"]
    assert value == pytest.approx(14.0, abs=0.02)
    assert "met" in rest and "not met" not in rest
    assert located(rest)[0] == pytest.approx(15.0, abs=0.05)


def test_ridge_between_offset_ties(tmp_path):
    shapes = tie(0, 0, 1, 1) + tie(29, 0, 30, 1) + [(ACTIV, 1.5, 3, 28.5, 4)]
    figures, _ = measured(write_gds(tmp_path / "ridge.gds", shapes))
    value, rest = figures["lu_b_max_um"]
    assert value == pytest.approx((14**2 + 3**2) ** 0.5, abs=0.02)
    assert located(rest) == pytest.approx((15.0, 4.0), abs=0.05)


def test_diagonal_corner(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, 4, 5, 7, 9)]
    figures, _ = measured(write_gds(tmp_path / "corner.gds", shapes))
    assert figures["lu_b_max_um"][0] == pytest.approx((6**2 + 8**2) ** 0.5, abs=0.02)


@pytest.mark.parametrize("order", [(12, 18), (18, 12)])
def test_farther_strip_wins_in_either_order(tmp_path, order):
    shapes = tie(0, 0, 1, 40)
    for y, reach in zip((5, 30), order):
        shapes.append((ACTIV, 2, y, 1 + reach, y + 1))
    figures, _ = measured(write_gds(tmp_path / "two.gds", shapes))
    value, rest = figures["lu_b_max_um"]
    assert value == pytest.approx(18.0, abs=0.02)
    assert located(rest)[1] == pytest.approx(5.0 if order[0] == 18 else 30.0, abs=1.0)


def test_well_hides_far_active_and_tie(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, 2, 0, 5, 1), (ACTIV, 2, 10, 40, 11), (NWELL, 1.5, 9, 41, 12)]
    shapes += tie(50, 0, 51, 1) + [(NWELL, 49, -1, 52, 2)]
    figures, _ = measured(write_gds(tmp_path / "well.gds", shapes))
    assert figures["lu_b_max_um"][0] == pytest.approx(4.0, abs=0.02)


def test_cell_hierarchy_is_flattened(tmp_path):
    path = write_gds(tmp_path / "child.gds", tie(0, 0, 1, 1), child=([(ACTIV, 0, 0, 3, 1)], 10, 0))
    figures, _ = measured(path)
    assert figures["lu_b_max_um"][0] == pytest.approx(12.0, abs=0.02)


# wide-line spacing

def pair(layer, space, run, width=0.5):
    return [(layer, 0, 5, 10, 5 + width), (layer, 4, 5 + width + space, 4 + run, 5.2 + width + space)]


def test_wide_metal2_space(tmp_path):
    figures, plain = measured(write_gds(tmp_path / "m2.gds", BASE + pair(METAL2, 0.23, 2.0)))
    value, rest = figures["metal2_wide_space_um"]
    assert value == pytest.approx(0.23, abs=0.001)
    assert "not met" in rest
    x, y = located(rest)
    assert 4 <= x <= 6 and y == pytest.approx(5.5, abs=0.001)
    assert "metal2_wide10_space_um" in plain
    assert "metal1_wide_space_um" in plain


def test_space_between_two_wide_lines(tmp_path):
    shapes = BASE + [(METAL2, 0, 5, 10, 5.5), (METAL2, 0, 5.72, 10, 6.22)]
    figures, _ = measured(write_gds(tmp_path / "twowide.gds", shapes))
    value, rest = figures["metal2_wide_space_um"]
    assert value == pytest.approx(0.22, abs=0.001)
    assert "not met" in rest


def test_short_run_is_not_counted(tmp_path):
    figures, plain = measured(write_gds(tmp_path / "short.gds", BASE + pair(METAL2, 0.23, 0.8)))
    assert "metal2_wide_space_um" not in figures
    assert "no space" in plain["metal2_wide_space_um"]


def test_line_at_width_limit_is_not_wide(tmp_path):
    figures, plain = measured(write_gds(tmp_path / "narrow.gds", BASE + pair(METAL2, 0.23, 2.0, width=0.39)))
    assert "metal2_wide_space_um" not in figures
    assert "no Metal2 line" in plain["metal2_wide_space_um"]


def test_metal1_is_not_read_as_metal2(tmp_path):
    figures, plain = measured(write_gds(tmp_path / "m1.gds", BASE + pair(METAL1, 0.23, 2.0)))
    value, rest = figures["metal1_wide_space_um"]
    assert value == pytest.approx(0.23, abs=0.001)
    assert "not met" not in rest
    for name in ("metal2_wide_space_um", "metal3_wide_space_um", "topmetal2_wide_space_um"):
        assert name not in figures
        assert "no " in plain[name]


@pytest.mark.parametrize("above, below", [(0.25, 0.3), (0.3, 0.25)])
def test_smaller_of_two_sides(tmp_path, above, below):
    shapes = BASE + [(METAL2, 0, 5, 10, 5.5),
                     (METAL2, 2, 5.5 + above, 6, 5.7 + above),
                     (METAL2, 3, 4.8 - below, 8, 5 - below)]
    figures, _ = measured(write_gds(tmp_path / "sides.gds", shapes))
    value, rest = figures["metal2_wide_space_um"]
    assert value == pytest.approx(0.25, abs=0.001)
    assert located(rest)[1] == pytest.approx(5.5 if above < below else 5.0, abs=0.001)


@pytest.mark.parametrize("left, right", [(0.25, 0.3), (0.3, 0.25)])
def test_smaller_of_two_along_one_side(tmp_path, left, right):
    shapes = BASE + [(METAL2, 0, 5, 20, 5.5),
                     (METAL2, 2, 5.5 + left, 5, 5.7 + left),
                     (METAL2, 10, 5.5 + right, 13, 5.7 + right)]
    figures, _ = measured(write_gds(tmp_path / "along.gds", shapes))
    value, rest = figures["metal2_wide_space_um"]
    assert value == pytest.approx(0.25, abs=0.001)
    x = located(rest)[0]
    assert (2 <= x <= 5) if left < right else (10 <= x <= 13)


@pytest.mark.parametrize("first, second", [(0.26, 0.3), (0.3, 0.26)])
def test_jogged_neighbour_is_held_to_its_far_part(tmp_path, first, second):
    # two 0.8 um steps of one neighbour: the run above 1 um sees the larger space
    shapes = BASE + [(METAL2, 0, 5, 10, 5.5),
                     (METAL2, 3, 5.5 + first, 3.8, 6),
                     (METAL2, 3.8, 5.5 + second, 4.6, 6)]
    figures, _ = measured(write_gds(tmp_path / "jog.gds", shapes))
    assert figures["metal2_wide_space_um"][0] == pytest.approx(0.3, abs=0.001)


def test_very_wide_metal3(tmp_path):
    shapes = BASE + [(METAL3, 0, 0, 20, 12), (METAL3, 2, 12.5, 17, 13)]
    figures, _ = measured(write_gds(tmp_path / "m3.gds", shapes))
    value, rest = figures["metal3_wide10_space_um"]
    assert value == pytest.approx(0.5, abs=0.001)
    assert "not met" in rest
    assert figures["metal3_wide_space_um"][0] == pytest.approx(0.5, abs=0.001)
    assert "not met" not in figures["metal3_wide_space_um"][1]


def test_very_wide_run_below_ten_is_not_counted(tmp_path):
    shapes = BASE + [(METAL3, 0, 0, 20, 12), (METAL3, 2, 12.5, 11, 13)]
    figures, plain = measured(write_gds(tmp_path / "m3short.gds", shapes))
    assert "metal3_wide10_space_um" not in figures
    assert figures["metal3_wide_space_um"][0] == pytest.approx(0.5, abs=0.001)


@pytest.mark.parametrize("run, expected", [(55, 4.0), (45, None)])
def test_topmetal2(tmp_path, run, expected):
    shapes = BASE + [(TOPMETAL2, 0, 0, 60, 6), (TOPMETAL2, 2, 10, 2 + run, 12)]
    figures, plain = measured(write_gds(tmp_path / "tm2.gds", shapes))
    if expected is None:
        assert "topmetal2_wide_space_um" not in figures
        assert "no space" in plain["topmetal2_wide_space_um"]
    else:
        value, rest = figures["topmetal2_wide_space_um"]
        assert value == pytest.approx(expected, abs=0.001)
        assert "not met" in rest


# inputs that must fail

def failed(result, text):
    assert result.returncode != 0
    assert text in result.stderr
    assert " = " not in result.stdout


def test_no_active_layer_fails(tmp_path):
    failed(run(write_gds(tmp_path / "metal.gds", pair(METAL2, 0.3, 2.0))), "no N+ active")


def test_no_tie_fails(tmp_path):
    failed(run(write_gds(tmp_path / "untied.gds", [(ACTIV, 0, 0, 5, 1)])), "no substrate tie")


def test_tie_inside_well_is_no_tie(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(NWELL, -1, -1, 2, 2), (ACTIV, 3, 0, 5, 1)]
    failed(run(write_gds(tmp_path / "welltie.gds", shapes)), "no substrate tie")


def test_empty_gds_fails(tmp_path):
    layout = db.Layout()
    layout.write(str(tmp_path / "empty.gds"))
    failed(run(tmp_path / "empty.gds"), "no cell")


def test_empty_cell_fails(tmp_path):
    failed(run(write_gds(tmp_path / "blank.gds", [])), "empty")


def test_missing_cell_fails(tmp_path):
    failed(run(write_gds(tmp_path / "named.gds", BASE), "wd_core"), "no cell wd_core")


def test_named_cell_is_read(tmp_path):
    figures, _ = measured(write_gds(tmp_path / "named.gds", BASE, cell_name="wd_core"), "wd_core")
    assert figures["lu_b_max_um"][0] == pytest.approx(2.0, abs=0.02)


def test_several_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "two.gds"))
    failed(run(tmp_path / "two.gds"), "several top cells")


def test_missing_and_garbled_files_fail(tmp_path):
    failed(run(tmp_path / "absent.gds"), "no file")
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02garbled" * 10)
    result = run(tmp_path / "garbled.gds")
    assert result.returncode != 0 and "rules:" in result.stderr


# output path current

GATPOLY, CONT, VIA1, VIA2, VIA3, METAL4 = (5, 0), (6, 0), (19, 0), (29, 0), (49, 0), (50, 0)
METAL3_LABEL = (30, 25)


def strip(x, y, width, contacts, vias, lane_y):
    """A unit's Metal1 strip over its contacts, Via1 on a pad at its top, and
    a Metal2 strap to the lane at lane_y, 0.3 um wide with one Via1 and wider
    with more, with one Via2 per Via1."""
    shapes = [(METAL1, x - width / 2, y, x + width / 2, y + 4.4)]
    for index in range(contacts):
        cy = y + 0.3 + 0.5 * index
        shapes.append((CONT, x - 0.08, cy, x + 0.08, cy + 0.16))
    top = y + 4.4
    pad = max(width, 0.5 * (vias - 1) + 0.29)
    shapes.append((METAL1, x - pad / 2, top, x + pad / 2, top + 0.29))
    for index in range(vias):
        vx = x + 0.5 * (index - (vias - 1) / 2)
        shapes += [
                   (VIA1, vx - 0.095, top + 0.05, vx + 0.095, top + 0.24),
                   (VIA2, vx - 0.095, lane_y - 0.095, vx + 0.095, lane_y + 0.095)]
    low, high = sorted((top + 0.145, lane_y))
    half = 0.25 * (vias - 1) + 0.15
    shapes.append((METAL2, x - half, low - 0.15, x + half, high + 0.15))
    return shapes


def stage(strips=(0.16, 0.16), contacts=(3, 3), vias=1, lanes=None, via3=2, trunk=1.0,
          labels=("out", "vdd", "vss")):
    """Pmos units above nmos units, each an Activ island under a gate, with a
    supply strip on the left and an out strip on the right. Lanes (Metal3):
    vdd at y 8, out at 10, vss at -8, out again at -10, the two out lanes
    joined by a Metal4 trunk at x 20 with via3 cuts at each."""
    lanes = {"vdd": 0.8, "out": 0.8, "vss": 0.8, **(lanes or {})}
    shapes = tie(-6, -1, -5, 1)
    for row, (y, supply_y, out_y) in enumerate(((0.0, 8.0, 10.0), (-5.0, -8.0, -10.0))):
        for index, (width, count) in enumerate(zip(strips, contacts)):
            x = 3.0 * index
            shapes += [(ACTIV, x, y, x + 2.0, y + 4.0),
                       (GATPOLY, x + 0.8, y - 0.3, x + 1.2, y + 4.3)]
            shapes += strip(x + 0.35, y, width, count, vias, supply_y)
            shapes += strip(x + 1.65, y, width, count, vias, out_y)
    for net, y in (("vdd", 8.0), ("out", 10.0), ("vss", -8.0), ("out", -10.0)):
        half = lanes[net] / 2
        shapes.append((METAL3, -1.0, y - half, 22.0, y + half))
    shapes.append((METAL4, 20.0 - trunk / 2, -10.5, 20.0 + trunk / 2, 10.5))
    # up to two cuts a column across the lane, columns along it
    columns = (via3 + 1) // 2
    for y in (10.0, -10.0):
        for index in range(via3):
            column, row = divmod(index, 2)
            vx = 20.0 + 0.41 * (column - (columns - 1) / 2)
            vy = y if via3 == 1 else y + (0.205 if row else -0.205)
            shapes.append((VIA3, vx - 0.095, vy - 0.095, vx + 0.095, vy + 0.095))
    return shapes, [(net, y) for net, y in (("out", 10.0), ("vdd", 8.0), ("vss", -8.0))
                    if net in labels]


def write_stage(path, shapes, labels):
    write_gds(path, shapes)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    for net, y in labels:
        cell.shapes(layout.layer(*METAL3_LABEL)).insert(db.DText(net, db.DTrans(db.DVector(-0.5, y))))
    layout.write(str(path))
    return path


def path_figures(tmp_path, name="stage.gds", **options):
    shapes, labels = stage(**options)
    figures, _ = measured(write_stage(tmp_path / name, shapes, labels), output_path=True)
    return {key: value for key, value in figures.items() if key.endswith("_path_ma")}


def test_path_limited_by_metal1_strips(tmp_path):
    figures = path_figures(tmp_path)
    # two units of 0.16 um Metal1 at 1 mA/um
    for net in ("out", "vdd", "vss", "output"):
        assert figures[f"{net}_path_ma"][0] == pytest.approx(0.32, abs=0.005)
    assert "Metal1" in figures["out_path_ma"][1]
    assert "2 pmos and 2 nmos" in figures["output_path_ma"][1]


def test_path_limited_by_vias(tmp_path):
    figures = path_figures(tmp_path, strips=(1.0, 1.0), via3=1)
    # out crosses to its second lane through one Via3; the supplies have one
    # lane each, so two units of one Via1 and one Via2 limit them
    assert figures["out_path_ma"][0] == pytest.approx(0.4, abs=0.005)
    assert "Via3" in figures["out_path_ma"][1]
    assert figures["vdd_path_ma"][0] == pytest.approx(0.8, abs=0.005)
    assert figures["vss_path_ma"][0] == pytest.approx(0.8, abs=0.005)
    assert figures["output_path_ma"][0] == pytest.approx(0.4, abs=0.005)


def test_two_vias_a_strap_double_the_cut_figure(tmp_path):
    figures = path_figures(tmp_path, strips=(1.0, 1.0), vias=2, via3=4)
    # Metal1 2 mA, Via1 and Via2 1.6 mA, Metal2 0.8 um straps 3.2 mA, lanes 1.6 mA
    assert figures["vdd_path_ma"][0] == pytest.approx(1.6, abs=0.005)
    assert figures["out_path_ma"][0] == pytest.approx(1.6, abs=0.005)


def test_path_limited_by_a_narrow_lane(tmp_path):
    figures = path_figures(tmp_path, strips=(1.0, 1.0), lanes={"vss": 0.3})
    assert figures["vss_path_ma"][0] == pytest.approx(0.6, abs=0.005)
    assert "Metal3" in figures["vss_path_ma"][1]
    assert figures["output_path_ma"][0] == pytest.approx(0.6, abs=0.005)


def test_path_limited_by_the_trunk(tmp_path):
    figures = path_figures(tmp_path, strips=(1.0, 1.0), vias=2, via3=2, trunk=0.3)
    assert figures["out_path_ma"][0] == pytest.approx(0.6, abs=0.005)
    assert "Metal4" in figures["out_path_ma"][1]
    assert figures["vdd_path_ma"][0] == pytest.approx(1.6, abs=0.005)


@pytest.mark.parametrize("strips", [(0.2, 0.4), (0.4, 0.2)])
def test_path_takes_the_worst_unit(tmp_path, strips):
    figures = path_figures(tmp_path, strips=strips)
    assert figures["vdd_path_ma"][0] == pytest.approx(0.4, abs=0.005)


@pytest.mark.parametrize("contacts", [(1, 6), (6, 1)])
def test_path_counts_contacts_of_the_worst_unit(tmp_path, contacts):
    figures = path_figures(tmp_path, strips=(1.0, 1.0), vias=2, via3=4, contacts=contacts)
    # 2 units x 1 contact x 0.3 mA
    assert figures["vdd_path_ma"][0] == pytest.approx(0.6, abs=0.005)
    assert "contacts" in figures["vdd_path_ma"][1]


def test_path_needs_every_label(tmp_path):
    shapes, labels = stage(labels=("out", "vdd"))
    result = run(write_stage(tmp_path / "nolabel.gds", shapes, labels), output_path=True)
    failed(result, "no Metal3 label vss")


def test_path_needs_via2(tmp_path):
    shapes, labels = stage()
    shapes = [shape for shape in shapes if shape[0] != VIA2]
    result = run(write_stage(tmp_path / "novia2.gds", shapes, labels), output_path=True)
    failed(result, "no pmos output unit between out and vdd")


def test_path_needs_the_trunk(tmp_path):
    shapes, labels = stage()
    shapes = [shape for shape in shapes if shape[0] != METAL4]
    result = run(write_stage(tmp_path / "notrunk.gds", shapes, labels), output_path=True)
    # the nmos units hang on the lower out lane, which only the trunk reaches
    failed(result, "no nmos output unit between out and vss")


def test_path_needs_metal3(tmp_path):
    shapes, labels = stage()
    shapes = [shape for shape in shapes if shape[0] != METAL3]
    result = run(write_stage(tmp_path / "nometal3.gds", shapes, labels), output_path=True)
    failed(result, "lies on no Metal3")


def test_path_needs_output_units(tmp_path):
    shapes, labels = stage()
    shapes = [shape for shape in shapes if shape[0] != GATPOLY]
    result = run(write_stage(tmp_path / "nogate.gds", shapes, labels), output_path=True)
    failed(result, "output unit")
