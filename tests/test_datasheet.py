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
                           str(tmp_path / "table.rst")]) == 1
    assert not (tmp_path / "table.rst").exists()
