import pytest

from whisper_drive import results


def write_config(tmp_path):
    locked = tmp_path / "locked.toml"
    locked.write_text('[[spec]]\nname = "gain"\nfigure = "loop.gain_db"\nmin = 80\nunit = "dB"\n'
                      '[[spec]]\nname = "thd_typical"\nfigure = "thd.thd_dbc"\nmax = -65\n'
                      'stretch = true\nunit = "dBc"\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{locked}"\n[[spec]]\nname = "shift"\n'
                      'figure = "drive.shift_mv"\nmax = 20\nunit = "mV"\n')
    return config


def test_rows_come_in_order_with_the_included_ones_first(tmp_path):
    rows = results.read_rows(write_config(tmp_path))
    assert [row["name"] for row in rows] == ["gain", "thd_typical", "shift"]


def test_the_worst_value_of_a_corner_in_either_order():
    low = {"name": "gain", "min": 80}
    high = {"name": "shift", "max": 20}
    for values in ([("tt_3v3_27c cload=10p", 120.0), ("tt_3v3_27c cload=20p", 90.0)],
                   [("tt_3v3_27c cload=20p", 90.0), ("tt_3v3_27c cload=10p", 120.0)]):
        assert results.worst_at(low, values, "tt_3v3_27c") == 90.0
        assert results.worst_at(high, values, "tt_3v3_27c") == 120.0
    samples = [("ss_3v0_m40c sample 1", 0.2), ("ss_3v0_m40c sample 2", 0.4),
               ("tt_3v3_27c", 9.0)]
    assert results.worst_at(high, samples, "ss_3v0_m40c") == 0.4
    assert results.worst_at(high, samples, "ff_3v6_125c") is None
    band = {"name": "step", "min": 0.23, "max": 0.5}
    assert results.worst_at(band, [("tt_3v3_27c", 0.3), ("tt_3v3_27c", 0.48)],
                            "tt_3v3_27c") == 0.48
    assert results.worst_at(band, [("tt_3v3_27c", 0.24), ("tt_3v3_27c", 0.4)],
                            "tt_3v3_27c") == 0.24


def test_a_sigma_row_keeps_its_corner():
    row = {"name": "offset_sigma", "max": 2}
    assert results.worst_at(row, [("tt_3v3_27c, sigma of 30 samples", 1.5)], "tt_3v3_27c") == 1.5


def test_the_table_and_the_readme(tmp_path):
    config = write_config(tmp_path)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "gain,tt_3v3_27c cload=10p,131.2,dB,schematic\n"
                      "gain,ss_3v0_m40c cload=10p,130.1,dB,schematic\n"
                      "gain,ff_3v6_125c cload=10p,124.7,dB,schematic\n"
                      "thd_typical,tt_3v3_27c,-74.5,dBc,schematic\n"
                      "shift,tt_3v3_27c,0.0123,mV,schematic\n"
                      "shift,ss_3v0_m40c,0.2,mV,schematic\n"
                      "shift,ff_3v6_125c,0.13,mV,schematic\n")
    readme = tmp_path / "README.md"
    readme.write_text(f"# title\n\n{results.BEGIN}\nold\n{results.END}\n\ntail\n")
    assert results.main([str(readme), f"{config}={values}"]) == 0
    text = readme.read_text()
    assert "old" not in text and text.endswith("tail\n")
    assert "| gain | dB | at least 80 | locked | 131.2 | 130.1 | 124.7 |" in text
    assert "| thd_typical | dBc | at most -65 | stretch | -74.5 |  |  |" in text
    assert "| shift | mV | at most 20 | own | 0.0123 | 0.2 | 0.13 |" in text


def test_missing_or_garbled_inputs_fail(tmp_path):
    config = write_config(tmp_path)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,tt_3v3_27c,1x3,dB,schematic\n")
    readme = tmp_path / "README.md"
    readme.write_text(f"{results.BEGIN}\n{results.END}\n")
    assert results.main([str(readme), f"{config}={values}"]) == 1
    values.write_text("row,where,value,unit,netlist\ngain,tt_3v3_27c,131,dB,schematic\n")
    # thd_typical and shift have no value
    assert results.main([str(readme), f"{config}={values}"]) == 1
    assert results.main([str(readme), f"{config}={tmp_path / 'none.csv'}"]) == 1
    assert results.main([str(readme), str(config)]) == 1
    readme.write_text("no markers\n")
    values.write_text("row,where,value,unit,netlist\ngain,tt_3v3_27c,131,dB,schematic\n"
                      "thd_typical,tt_3v3_27c,-74.5,dBc,schematic\n"
                      "shift,tt_3v3_27c,0.1,mV,schematic\n")
    assert results.main([str(readme), f"{config}={values}"]) == 1
    assert readme.read_text() == "no markers\n"
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "README.md")
