import copy
import sys
from pathlib import Path

import klayout.db as db
import pytest
from conftest import draw_and_read, drawn_shapes, run_on_garbled_netlist

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "layout"))
import wd_bias  # noqa: E402

PORTS = ["vdd", "vss", "en", "ib", "pd", "pdb"]


# the arrangement against the ip

def test_every_device_has_one_place():
    devices, ports = wd_bias.read_devices()
    wd_bias.check_arrangement(devices)
    assert ports == PORTS


def test_reference_pair_is_a_common_centroid():
    devices, _ = wd_bias.read_devices()
    rows = [tier[0][1] for tier in wd_bias.TIERS[:3]]
    assert rows[1][2] == "xmn1"
    units = [name for row in rows for name in row[1:-1] if name != "xmn1"]
    assert sorted(units) == [f"xmn8{unit}" for unit in "abcdefgh"]
    assert all(row[0] in wd_bias.DUMMIES and row[-1] in wd_bias.DUMMIES for row in rows)
    assert {devices[name].params["w"] for name in units + ["xmn1"]} == {20.0}


def test_unplaced_resistor_and_doubled_device_fail(monkeypatch):
    tiers = copy.deepcopy(wd_bias.TIERS)
    tiers[2][0][1].append("xmn1")
    monkeypatch.setattr(wd_bias, "TIERS", tiers)
    monkeypatch.setattr(wd_bias, "CHAIN", ["xr1", "xr2", "xr3"])
    devices, _ = wd_bias.read_devices()
    with pytest.raises(SystemExit) as error:
        wd_bias.check_arrangement(devices)
    assert "xr4 (" in str(error.value) and "has no place" in str(error.value)
    assert "xmn1 is placed 2 times" in str(error.value)


# the wiring tables against the straps

def channels():
    devices, _ = wd_bias.read_devices()
    bias = wd_bias.Bias(devices)
    return wd_bias.place(bias, [wd_bias.channel_height(channel) for channel in wd_bias.CHANNELS])


def test_wiring_tables_match_the_straps():
    lanes = wd_bias.plan(channels(), PORTS)
    assert [sorted(channel) for channel in lanes] == [sorted(c) for c in wd_bias.CHANNELS]
    for channel in lanes:
        offsets = sorted(offset for offset, _ in channel.values())
        assert all(b - a >= wd_bias.LANE + wd_bias.LANE_SPACE - 1e-9
                   for a, b in zip(offsets, offsets[1:]))


def test_a_net_without_its_lane_fails(monkeypatch):
    tables = copy.deepcopy(wd_bias.CHANNELS)
    tables[0].remove("kick")
    tables[3].append("su")
    monkeypatch.setattr(wd_bias, "CHANNELS", tables)
    with pytest.raises(SystemExit) as error:
        wd_bias.plan(channels(), PORTS)
    assert "kick has straps in channel 1 but no lane there" in str(error.value)
    assert "channel 4 has a lane for su but no strap of it" in str(error.value)


def test_trunks_must_be_needed_and_apart(monkeypatch):
    trunks = dict(wd_bias.TRUNKS)
    del trunks["ib"]
    trunks["kick"] = 60.0
    trunks["pd"] = trunks["su"] - 1.0
    monkeypatch.setattr(wd_bias, "TRUNKS", trunks)
    with pytest.raises(SystemExit) as error:
        wd_bias.plan(channels(), PORTS)
    assert "ib needs a trunk" in str(error.value)
    assert "kick has a trunk but joins no two channels and is no port" in str(error.value)
    assert "the trunks of pd and su are too close" in str(error.value)


def test_drawing_script_refuses_a_garbled_netlist(tmp_path):
    result = run_on_garbled_netlist(tmp_path, "wd_bias.py", "wd_bias", "xmn8c pg ng ns", "xmn8c pg ng")
    assert result.returncode != 0
    assert "xmn8c has 3 nets" in result.stderr


# the ports as the top cell will meet them

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw_and_read(tmp_path_factory, wd_bias.build, "wd_bias")


def test_port_trunks_reach_the_top_edge(drawn):
    layout, cell = drawn
    top = cell.dbbox().top
    metal4 = drawn_shapes(layout, cell, (50, 0))
    assert not drawn_shapes(layout, cell, (67, 0))
    trunks = {}
    for spec in ((50, 0), (50, 25)):
        texts = [shape for shape in cell.shapes(layout.find_layer(*spec)).each() if shape.is_text()]
        assert sorted(text.text_string for text in texts) == sorted(PORTS)
        for text in texts:
            point = text.text_dpos
            assert top - point.y < 1.0
            hits = [box for box in metal4 if box.contains(point) and box.top == top]
            assert len(hits) == 1, text.text_string
            trunks[text.text_string] = hits[0]
    for net, box in trunks.items():
        assert box.width() >= (2.0 if net in ("vdd", "vss") else 0.4) - 1e-9
        assert box.height() >= 3.0
        window = db.DBox(box.left - 1.5, top - 3.0, box.right + 1.5, top)
        others = [other for other in metal4 if other != box and other.overlaps(window)]
        assert not others, net
    tops = sorted(trunks.values(), key=lambda box: box.left)
    assert all(second.left - first.right >= 2.0 - 1e-9 for first, second in zip(tops, tops[1:]))
