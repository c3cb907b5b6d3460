import pytest

from whisper_drive import datasheet


def test_spread_takes_the_typical_corner_and_the_extremes_in_any_order():
    assert datasheet.spread([2.0, 1.0, 3.0]) == (1.0, 2.0, 3.0)
    assert datasheet.spread([2.0, 3.0, 1.0]) == (1.0, 2.0, 3.0)


def test_largest_load_stops_at_the_first_miss():
    margins = dict(zip(datasheet.LOAD_GRID, [68, 63, 59, 55, 52, 50, 45, 33]))
    assert datasheet.largest_load(margins, 50) == 80.0
    assert datasheet.largest_load(margins, 45) == 100.0
    # a margin that recovers past a miss does not count
    margins["60p"] = 49.0
    assert datasheet.largest_load(margins, 50) == 50.0
    with pytest.raises(datasheet.DatasheetError):
        datasheet.largest_load(margins, 70)


def test_values_table_is_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nthd,tt_3v3_27c,-74.5,dBc,schematic\n"
                    "thd,ss_3v0_m40c,-71.6,dBc,schematic\n")
    table = datasheet.read_values(path)
    assert table["thd"] == {"tt_3v3_27c": -74.5, "ss_3v0_m40c": -71.6}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.per_corner(table["thd"], "thd")


def test_a_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\nthd,tt_3v3_27c,-7x4.5,dBc,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(garbled)
    headless = tmp_path / "headless.csv"
    headless.write_text("thd,tt_3v3_27c,-74.5\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(headless)
    printed = tmp_path / "command.log"
    printed.write_text("supply_ua = 13.1\nslew_v_per_us = 0..2\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_printed(printed)


def test_samples_of_one_corner(tmp_path):
    row = {"tt_3v3_27c cload=20p sample 1": 72.0, "tt_3v3_27c cload=20p sample 2": 74.0,
           "ss_3v0_m40c cload=20p sample 1": 60.0}
    assert sorted(datasheet.samples(row, "pm", "tt_3v3_27c", " cload=20p")) == [72.0, 74.0]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.samples(row, "pm", "ff_3v6_125c", " cload=20p")


def test_the_command_fails_without_its_runs(tmp_path):
    assert datasheet.main([str(tmp_path), str(tmp_path), str(tmp_path), str(tmp_path),
                           str(tmp_path), str(tmp_path),
                           str(tmp_path / "rules.txt"), str(tmp_path / "cell.gds"),
                           str(tmp_path / "table.rst"), str(tmp_path / "pins.rst"),
                           str(tmp_path / "trim.rst")]) == 1
    assert not (tmp_path / "table.rst").exists()
    assert not (tmp_path / "pins.rst").exists()
    assert not (tmp_path / "trim.rst").exists()


# integration figures

def test_values_at_a_corner_take_the_parameters_in_any_order():
    row = {"tt_3v3_27c cload=10p temp=-40 vdd=3.96": 101.0,
           "tt_3v3_27c cload=10p vdd=3.96 temp=125": 95.0,
           "tt_3v3_27c cload=10p temp=-40 vdd=3.96 sample 1": 12.0,
           "ss_3v0_m40c tramp=1u": 40.0, "ss_3v0_m40c tramp=1m": 3.0}
    assert datasheet.at_corner(row, "edge", "tt_3v3_27c", cload="10p", vdd="3.96",
                               temp="-40") == 101.0
    assert datasheet.at_corner(row, "edge", "tt_3v3_27c", temp="125", cload="10p",
                               vdd="3.96") == 95.0
    assert datasheet.at_corner(row, "overshoot", "ss_3v0_m40c", tramp="1m") == 3.0
    with pytest.raises(datasheet.DatasheetError):
        datasheet.at_corner(row, "edge", "ff_3v6_125c", cload="10p", vdd="3.96", temp="125")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.at_corner(row, "edge", "tt_3v3_27c", cload="10p")


@pytest.mark.parametrize("values", [(0.41, 0.36, 0.44), (0.44, 0.36, 0.41)])
def test_levels_spread_in_either_order(values):
    row = dict(zip(datasheet.CORNERS, values))
    low, typical, high = datasheet.spread(datasheet.per_corner(row, "en on"))
    assert (low, high) == (0.36, 0.44)
    assert typical == values[0]


def test_rules_figure_is_read_and_a_missing_or_garbled_one_fails(tmp_path):
    path = tmp_path / "rules.txt"
    path.write_text("# build/gds/wd_core.gds, cell wd_core\n"
                    "lu_b_max_um = 9.77  # limit 20.00 um at most, met\n"
                    f"{datasheet.RULES_CURRENT} = 1.60  # at 2 mA/um, Metal3 at (1.0, 2.0)\n"
                    "metal1_wide_space_um: no space under 1.1 um\n")
    figures = datasheet.read_rules(path)
    assert figures[datasheet.RULES_CURRENT] == 1.6
    assert figures["lu_b_max_um"] == 9.77
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_rules(tmp_path / "missing.txt")
    path.write_text(f"{datasheet.RULES_CURRENT} = 1,6  # garbled\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_rules(path)
    path.write_text("lu_b_max_um = 9.77\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.need(datasheet.read_rules(path), datasheet.RULES_CURRENT, "make rules")


def test_limits_come_from_the_configuration(tmp_path):
    locked = tmp_path / "locked.toml"
    locked.write_text('[[spec]]\nname = "thd"\nmax = -55\n')
    path = tmp_path / "config.toml"
    path.write_text(f'include = "{locked}"\n\n[[spec]]\nname = "en_off_level"\nmin = 0.3\n\n'
                    '[[spec]]\nname = "disabled_leakage"\nmax = 100\n\n'
                    '[[spec]]\nname = "window"\nmin = 1\nmax = 2\n')
    limits = datasheet.read_limits(path)
    assert datasheet.limit_text(limits, "en_off_level") == "at least 0.3, own row"
    assert datasheet.limit_text(limits, "disabled_leakage") == "at most 100, own row"
    assert datasheet.limit_text(limits, "window") == "at least 1, at most 2, own row"
    assert datasheet.limit_text(limits, "thd", "binding") == "at most -55, binding"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.limit_text(limits, "nothing")
    # a row without a bound, a garbled file, a missing file or include
    path.write_text(f'include = "{locked}"\n[[spec]]\nname = "bare"\n')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_limits(path)
    path.write_text("[[spec]\nname = ")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_limits(path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_limits(tmp_path / "missing.toml")
    path.write_text(f'include = "{tmp_path / "none.toml"}"\n')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_limits(path)


def test_limits_of_several_configurations_must_not_repeat_a_row(tmp_path):
    first, second = tmp_path / "first.toml", tmp_path / "second.toml"
    first.write_text('[[spec]]\nname = "startup"\nmax = 100\n')
    second.write_text('[[spec]]\nname = "bias_current"\nmin = 0.8\nmax = 1.25\n')
    limits = datasheet.read_all_limits([first, second])
    assert datasheet.limit_text(limits, "bias_current") == "at least 0.8, at most 1.25, own row"
    assert datasheet.limit_text(limits, "startup") == "at most 100, own row"
    second.write_text('[[spec]]\nname = "startup"\nmax = 50\n')
    with pytest.raises(datasheet.DatasheetError, match="startup"):
        datasheet.read_all_limits([first, second])


def write_cell(path, labels, box=(-2.7, -0.2, 132.26, 145.265), tops=1, pin_width=2.0):
    """A cell with one metal box and labels, each over a pin shape of its
    metal pin_width wide (none where pin_width is None)."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    for number in range(tops):
        cell = layout.create_cell("wd_core" if number == 0 else f"other{number}")
        metal = cell.shapes(layout.layer(30, 0))
        metal.insert(db.DBox(*box))
        pins = set()
        for name, (layer, datatype), x, y in labels:
            text = db.DText(name, db.DTrans(db.DVector(x, y)))
            cell.shapes(layout.layer(layer, datatype)).insert(text)
            if pin_width is not None and (layer, x, y) not in pins:
                pins.add((layer, x, y))
                cell.shapes(layout.layer(layer, 2)).insert(
                    db.DBox(x - pin_width / 2, y - 0.5, x + pin_width / 2, y + 0.5))
    layout.write(str(path))


PORTS = ["vdd", "vss", "out"]


def test_pins_are_read_once_per_metal_in_port_order(tmp_path):
    path = tmp_path / "cell.gds"
    write_cell(path, [("out", (30, 0), -0.28, 49.7), ("out", (30, 25), -0.28, 49.7),
                      ("vss", (50, 0), 54.34, 52.1), ("vdd", (30, 25), -1.9, 46.6)],
               pin_width=0.4)
    pins = datasheet.read_pins(path, PORTS)
    assert pins == [("vdd", "Metal3", -1.9, 46.6, 0.4), ("vss", "Metal4", 54.34, 52.1, 0.4),
                    ("out", "Metal3", -0.28, 49.7, 0.4)]
    assert datasheet.cell_box(path) == pytest.approx((-2.7, -0.2, 132.26, 145.265))
    text = datasheet.pin_table(pins, datasheet.cell_box(path))
    assert text.startswith(datasheet.HEADER)
    assert "   * - vss\n     - Metal4\n     - 54.340\n     - 52.100\n     - 0.400\n" in text
    assert "   * - upper right\n     - 132.260\n     - 145.265" in text


@pytest.mark.parametrize("labels", [
    [("vdd", (30, 0), 0, 0), ("vss", (30, 0), 1, 1)],
    [("vdd", (30, 0), 0, 0), ("vss", (30, 0), 1, 1), ("out", (30, 0), 2, 2),
     ("ib", (30, 0), 3, 3)],
    [("vdd", (30, 0), 0, 0), ("vss", (30, 0), 1, 1), ("out", (63, 0), 2, 2)],
])
def test_pins_fail_on_a_missing_stray_or_misplaced_label(tmp_path, labels):
    path = tmp_path / "cell.gds"
    write_cell(path, labels, pin_width=0.4)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_pins(path, PORTS)


def test_a_label_without_its_pin_shape_fails(tmp_path):
    path = tmp_path / "cell.gds"
    write_cell(path, [("vdd", (50, 0), 0, 0), ("vss", (50, 0), 10, 0), ("out", (50, 0), 20, 0)],
               pin_width=None)
    with pytest.raises(datasheet.DatasheetError, match="0 pin shapes"):
        datasheet.read_pins(path, PORTS)


def test_a_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cell_box(tmp_path / "missing.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cell_box(garbled)
    two = tmp_path / "two.gds"
    write_cell(two, [], tops=2)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cell_box(two)


def test_ports_of_the_core_schematic(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("* core\n.subckt wd_fc vdd vss a\n.ends\n"
                    ".subckt wd_core vdd vss inp inn out ib pd pdb\n.ends wd_core\n")
    assert datasheet.subckt_ports(path, "wd_core") == [
        "vdd", "vss", "inp", "inn", "out", "ib", "pd", "pdb"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.subckt_ports(path, "wd_out")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.subckt_ports(tmp_path / "missing.spice", "wd_core")


def test_an_own_row_needs_its_bound():
    figures = {entry[2]: ("1", "2", "3") for entry in datasheet.ROWS if len(entry) > 1}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table(figures)
    limits = {entry[4][4:]: (None, 1.0) for entry in datasheet.ROWS
              if len(entry) > 1 and entry[4].startswith("own_")}
    text = datasheet.table(figures, limits)
    assert "     - at most 1, own row" in text
    assert "own_" not in text
    del limits["disable_time"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table(figures, limits)


# offset trim

def test_value_lists_keep_every_value_at_a_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ntrim_step,tt_3v3_27c,0.334,mV,configured\n"
                    "trim_step,tt_3v3_27c,0.331,mV,configured\n"
                    "trim_range,tt_3v3_27c,10.3,mV,configured\n")
    lists = datasheet.read_value_lists(path)
    assert lists["trim_step"] == {"tt_3v3_27c": [0.334, 0.331]}
    assert datasheet.nominal(lists, "trim_step", "tt_3v3_27c") == [0.334, 0.331]
    assert datasheet.read_values(path)["trim_range"] == {"tt_3v3_27c": 10.3}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.nominal(lists, "trim_step", "ss_3v0_m40c")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.nominal(lists, "trim_residual", "tt_3v3_27c")


def test_drawn_reads_the_layout_key_of_one_cell(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[cell]]\nname = "wd_core"\nlayout = "core.gds"\n\n'
                    '[[cell]]\nname = "wd_trim"\nschematic = ["ip/wd_trim.spice"]\n')
    assert datasheet.drawn(path, "wd_core")
    assert not datasheet.drawn(path, "wd_trim")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.drawn(path, "wd_bias")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.drawn(tmp_path / "missing.toml", "wd_trim")


# model bench at each corner: steps at 27, -40 and 125 C, then the planted
# residuals, cold larger at tt and hot larger at ss and ff
MODEL = {
    "tt_3v3_27c": (0.333, 0.313, 0.318, 0.0066, 0.19, -0.14),
    "ss_3v0_m40c": (0.321, 0.300, 0.306, -0.020, 0.11, -0.26),
    "ff_3v6_125c": (0.340, 0.322, 0.330, 0.0410, 0.05, 0.23),
}
STEPS = {"tt_3v3_27c": (0.3345, 0.3326), "ss_3v0_m40c": (0.2990, 0.3041),
         "ff_3v6_125c": (0.3328, 0.3244)}
RANGES = {"tt_3v3_27c": 10.33, "ss_3v0_m40c": 9.31, "ff_3v6_125c": 10.13}


def build_trim_runs(runs, residuals=(0.08, 0.21, 0.05), ends=(0.4, 0.72, 0.3)):
    runs.mkdir(parents=True)
    rows = ["row,where,value,unit,netlist"]
    for corner in datasheet.CORNERS:
        rows += [f"trim_step,{corner},{value},mV,configured" for value in STEPS[corner]]
        rows.append(f"trim_range,{corner},{RANGES[corner]},mV,configured")
        folder = runs / "model" / corner
        folder.mkdir(parents=True)
        room, cold, hot, residual, residual_cold, residual_hot = MODEL[corner]
        lines = ["dotnoise figures are input-referred noise from ngspice .noise"]
        for prefix in ("model_trim_step", "trim_step"):
            lines += [f"{prefix}_mv = {room}", f"{prefix}_cold_mv = {cold}",
                      f"{prefix}_hot_mv = {hot}"]
        for prefix, scale in (("trim_residual", 1.0), ("model_trim_residual", 1.1)):
            lines += [f"{prefix}_mv = {scale * residual}",
                      f"{prefix}_cold_mv = {scale * residual_cold}",
                      f"{prefix}_hot_mv = {scale * residual_hot}"]
        (folder / "command.log").write_text("\n".join(lines) + "\n")
    for number, value in enumerate(residuals, start=1):
        rows.append(f"trim_residual,tt_3v3_27c sample {number},{value},mV,configured")
    for number, value in enumerate(ends, start=1):
        rows.append(f"trim_residual_temperature,tt_3v3_27c sample {number},{value},mV,configured")
    (runs / "values.csv").write_text("\n".join(rows) + "\n")
    bench = runs / "trim" / "tt_3v3_27c"
    bench.mkdir(parents=True)
    (bench / "command.log").write_text("step_mv = 0.3345\nsupply_ua = 13.2357\n"
                                       "extra_supply_ua = 0.10567\n")
    return runs


def test_trim_figures_of_known_runs(tmp_path):
    figures = datasheet.collect_trim(build_trim_runs(tmp_path / "spec"))
    assert figures["trim_word"] == ("-32", "", "31")
    assert figures["trim_step"] == ("0.299", "", "0.335")
    assert figures["trim_step_model"] == ("0.300", "0.333", "0.340")
    assert figures["trim_step_span"] == ("0.300", "0.333", "0.340")
    assert figures["trim_range"] == ("9.31", "10.33", "")
    assert figures["trim_residual"] == ("", "", "0.210")
    assert figures["trim_residual_temperature"] == ("", "", "0.720")
    assert figures["trim_planted"] == ("0.007", "0.007", "0.041")
    assert figures["trim_planted_ends"] == ("0.190", "0.190", "0.260")
    assert figures["trim_planted_model_ends"] == ("0.209", "0.209", "0.286")
    assert figures["trim_supply"] == ("", "0.106", "")


@pytest.mark.parametrize("residuals, ends", [((0.21, 0.08, 0.05), (0.72, 0.3, 0.4)),
                                             ((0.05, 0.08, 0.21), (0.3, 0.4, 0.72))])
def test_trim_residuals_take_the_largest_sample_in_any_order(tmp_path, residuals, ends):
    figures = datasheet.collect_trim(build_trim_runs(tmp_path / "spec", residuals, ends))
    assert figures["trim_residual"] == ("", "", "0.210")
    assert figures["trim_residual_temperature"] == ("", "", "0.720")


def test_trim_figures_fail_on_a_missing_or_garbled_run(tmp_path):
    runs = build_trim_runs(tmp_path / "spec")
    (runs / "trim" / "tt_3v3_27c" / "command.log").write_text("supply_ua = 13.2\n")
    with pytest.raises(datasheet.DatasheetError, match="extra_supply_ua"):
        datasheet.collect_trim(runs)
    (runs / "trim" / "tt_3v3_27c" / "command.log").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.collect_trim(runs)

    runs = build_trim_runs(tmp_path / "garbled")
    log = runs / "model" / "ff_3v6_125c" / "command.log"
    log.write_text(log.read_text().replace("model_trim_step_hot_mv = 0.33",
                                           "model_trim_step_hot_mv = 0.3.3"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.collect_trim(runs)

    runs = build_trim_runs(tmp_path / "unsampled", residuals=())
    with pytest.raises(datasheet.DatasheetError, match="trim_residual"):
        datasheet.collect_trim(runs)


def test_trim_table_names_its_limits_and_the_trim_pins(tmp_path):
    figures = datasheet.collect_trim(build_trim_runs(tmp_path / "spec"))
    limits = {"trim_step": (0.23, 0.5), "trim_range": (7, None), "trim_residual": (None, 0.25),
              "trim_residual_temperature": (None, 1.0)}
    ports = ["vdd", "vss", "en", "inp", "inn", "out"] + [f"trim{bit}" for bit in range(6)]
    text = datasheet.trim_table(figures, limits, ports, trim_drawn=True)
    assert text.startswith(datasheet.HEADER)
    assert "   * - Trim step\n" in text
    assert "     - at least 0.23, at most 0.5, own row\n     - extracted\n     - S\n" in text
    assert "     - at most 1, own row" in text
    assert "trim schematic" in datasheet.trim_table(figures, limits, ports, trim_drawn=False)
    with pytest.raises(datasheet.DatasheetError, match="trim5"):
        datasheet.trim_table(figures, limits, ports[:-1], trim_drawn=True)
    del limits["trim_range"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.trim_table(figures, limits, ports, trim_drawn=True)
