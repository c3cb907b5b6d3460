import copy
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "layout"))
import wd_trim  # noqa: E402

PORTS = ["vdd", "vss", "ib", "pd", "pdb", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5",
         "fl", "fr"]

# nmosHV and pmosHV in the kit's PCell technology table (maxW, maxL), and the
# longest resistor, in um
MAX_FINGER = 10.0
MAX_LENGTH = 10.0
MAX_RESISTOR = 1000.0

ACTIV, GATPOLY, POLYRES = (1, 0), (5, 0), (128, 0)
METAL4, METAL4_LABEL, METAL5 = (50, 0), (50, 25), (67, 0)


# the arrangement against the ip

def test_every_device_has_one_place():
    devices, ports = wd_trim.read_devices()
    wd_trim.check_arrangement(devices)
    assert ports == PORTS


def test_unplaced_resistor_and_doubled_device_fail(monkeypatch):
    tiers = copy.deepcopy(wd_trim.TIERS)
    tiers[0][0][1].append("xmup0")
    monkeypatch.setattr(wd_trim, "TIERS", tiers)
    monkeypatch.setattr(wd_trim, "CHAIN", wd_trim.CHAIN[:-1])
    devices, _ = wd_trim.read_devices()
    with pytest.raises(SystemExit) as error:
        wd_trim.check_arrangement(devices)
    assert "xrt15 (" in str(error.value) and "has no place" in str(error.value)
    assert "xmup0 is placed 2 times" in str(error.value)


def test_chain_is_rhigh_in_series():
    devices, _ = wd_trim.read_devices()
    chain, ends = wd_trim.chain_order(devices, wd_trim.CHAIN)
    assert ends == ("ta", "vss")
    assert all(devices[name].kind == "rhigh" for name in chain)


# the arrays

def placed(monkeypatch=None, tiers=None):
    if tiers is not None:
        monkeypatch.setattr(wd_trim, "TIERS", tiers)
    devices, _ = wd_trim.read_devices()
    trim = wd_trim.Trim(devices)
    channels = wd_trim.place(trim, [wd_trim.channel_height(channel)
                                    for channel in wd_trim.CHANNELS])
    return trim, channels


def test_arrays_hold_their_bits_with_end_dummies():
    devices, _ = wd_trim.read_devices()
    for array, tiers in wd_trim.ARRAYS.items():
        names = []
        for index in tiers:
            (_, row), = wd_trim.TIERS[index]
            assert row[0] in wd_trim.DUMMIES and row[-1] in wd_trim.DUMMIES
            names += [name for name in row if name not in wd_trim.DUMMIES]
        assert sorted(names) == sorted(name for group in wd_trim.BITS[array].values()
                                       for name in group)
    units = [name for group in wd_trim.BITS["sources"].values() for name in group
             if name not in ("xmtm", "xmtq")]
    assert {(devices[name].params["w"] / devices[name].fingers, devices[name].params["l"])
            for name in units} == {(4.0, 5.0)}


def test_bits_share_a_centroid():
    trim, _ = placed()
    found = wd_trim.centroids(trim)
    for array in wd_trim.BITS:
        assert found[array, "bit3"] == (0.0, 0.0)
        assert found[array, "bit4"] == (0.0, 0.0)
    wd_trim.check_centroids(trim)


def test_a_bit_off_the_centroid_fails(monkeypatch):
    tiers = copy.deepcopy(wd_trim.TIERS)
    first = tiers[wd_trim.ARRAYS["sources"][1]][0][1]
    last = tiers[wd_trim.ARRAYS["sources"][-1]][0][1]
    first[first.index("xmup2")], last[last.index("xmup3a")] = "xmup3a", "xmup2"
    trim, _ = placed(monkeypatch, tiers)
    with pytest.raises(SystemExit, match="bit3 of the sources sits"):
        wd_trim.check_centroids(trim)


# the wiring tables against the straps

def test_wiring_tables_match_the_straps():
    _, channels = placed()
    lanes = wd_trim.plan(channels, PORTS)
    assert [sorted(channel) for channel in lanes] == [sorted(c) for c in wd_trim.CHANNELS]
    for channel in lanes:
        offsets = sorted(offset for offset, _ in channel.values())
        assert all(b - a >= wd_trim.LANE + wd_trim.LANE_SPACE - 1e-9
                   for a, b in zip(offsets, offsets[1:]))


def test_resistor_ends_reach_their_lanes():
    _, channels = placed()
    ends = {net: index for index, (_, straps) in enumerate(channels)
            for net, x, *_ in straps if x < wd_trim.column_width(wd_trim.read_devices()[0])}
    assert ends == {"ta": len(channels) - 1, "vss": 0}


def test_a_net_without_its_lane_fails(monkeypatch):
    tables = copy.deepcopy(wd_trim.CHANNELS)
    tables[-1].remove("ta")
    tables[0].append("tb")
    monkeypatch.setattr(wd_trim, "CHANNELS", tables)
    _, channels = placed()
    with pytest.raises(SystemExit) as error:
        wd_trim.plan(channels, PORTS)
    assert f"ta has straps in channel {len(tables)} but no lane there" in str(error.value)
    assert "channel 1 has a lane for tb but no strap of it" in str(error.value)


def test_trunks_must_be_needed_and_apart(monkeypatch):
    trunks = dict(wd_trim.TRUNKS)
    del trunks["tg"]
    trunks["ta"] = 10.0
    trunks["pd"] = trunks["ib"] - 1.0
    trunks["dp1"] = trunks["dp0"] + 0.6
    monkeypatch.setattr(wd_trim, "TRUNKS", trunks)
    _, channels = placed()
    with pytest.raises(SystemExit) as error:
        wd_trim.plan(channels, PORTS)
    assert "tg needs a trunk" in str(error.value)
    assert "ta has a trunk but joins no two channels and is no port" in str(error.value)
    assert "the trunks of pd and ib are too close" in str(error.value)
    assert "the trunks of dp0 and dp1 are too close" in str(error.value)


def test_fold_pair_must_run_alike(monkeypatch):
    left, right = wd_trim.PAIR
    trunks = dict(wd_trim.TRUNKS)
    trunks[left] -= 1.0
    trunks[right] -= 0.8
    tables = copy.deepcopy(wd_trim.CHANNELS)
    tables[wd_trim.SWITCH_TIER].remove(left)
    tables[wd_trim.SWITCH_TIER].insert(0, left)
    monkeypatch.setattr(wd_trim, "TRUNKS", trunks)
    monkeypatch.setattr(wd_trim, "CHANNELS", tables)
    _, channels = placed()
    with pytest.raises(SystemExit) as error:
        wd_trim.plan(channels, PORTS)
    channel = wd_trim.SWITCH_TIER + 1
    assert f"the trunk of {right} must stand {wd_trim.PAIR_PITCH} um right of {left}'s" \
        in str(error.value)
    assert f"the lanes of {left} and {right} are not neighbours in channel {channel}" \
        in str(error.value)
    assert f"the lanes of {left} and {right} differ in length in channel {channel}" \
        in str(error.value)


def test_drawing_script_refuses_a_garbled_netlist(tmp_path):
    (tmp_path / "layout").mkdir()
    (tmp_path / "ip").mkdir()
    for script in ("wd_trim.py", "netlist.py", "draw.py"):
        (tmp_path / "layout" / script).write_text((ROOT / "layout" / script).read_text())
    text = (ROOT / "ip" / "wd_trim.spice").read_text()
    (tmp_path / "ip" / "wd_trim.spice").write_text(text.replace("xrt7 rt6 rt7 vss", "xrt7 rt6 rt7"))
    result = subprocess.run([sys.executable, str(tmp_path / "layout" / "wd_trim.py"),
                             str(tmp_path / "out.gds")], capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "xrt7 has 2 nets" in result.stderr
    assert not (tmp_path / "out.gds").exists()


# the drawn cell

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("trim") / "wd_trim.gds"
    wd_trim.build(str(path))
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def shapes(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return []
    return [found.shape().dbbox().transformed(found.dtrans())
            for found in cell.begin_shapes_rec(index).each() if not found.shape().is_text()]


def test_fingers_gates_and_resistors_within_kit_limits(drawn):
    layout, cell = drawn
    devices, _ = wd_trim.read_devices()
    gates = 0
    for instance in cell.each_inst():
        child = instance.cell
        if not child.name.startswith(("nmosHV", "pmosHV")):
            continue
        activ = db.Region(child.begin_shapes_rec(layout.find_layer(*ACTIV)))
        poly = db.Region(child.begin_shapes_rec(layout.find_layer(*GATPOLY)))
        for gate in (activ & poly).each():
            box = gate.bbox().to_dtype(layout.dbu)
            assert box.height() <= MAX_FINGER + 1e-9, child.name
            assert box.width() <= MAX_LENGTH + 1e-9, child.name
            gates += 1
    dummies = sum(name in wd_trim.DUMMIES for rows in wd_trim.TIERS for _, names in rows
                  for name in names)
    assert gates == dummies + sum(device.fingers for device in devices.values()
                                  if device.kind in ("nmos", "pmos"))
    bodies = shapes(layout, cell, POLYRES)
    assert len(bodies) == len(wd_trim.CHAIN)
    assert all(body.height() <= MAX_RESISTOR for body in bodies)
    assert sorted(round(body.height(), 3) for body in bodies) \
        == sorted(devices[name].params["l"] for name in wd_trim.CHAIN)


def test_port_trunks_reach_the_top_edge(drawn):
    layout, cell = drawn
    top = cell.dbbox().top
    metal4 = shapes(layout, cell, METAL4)
    assert not shapes(layout, cell, METAL5)
    trunks = {}
    for spec in (METAL4, METAL4_LABEL):
        texts = [shape for shape in cell.shapes(layout.find_layer(*spec)).each() if shape.is_text()]
        assert sorted(text.text_string for text in texts) == sorted(PORTS)
        for text in texts:
            point = text.text_dpos
            assert top - point.y < 1.0
            hits = [box for box in metal4 if box.contains(point) and box.top == top]
            assert len(hits) == 1, text.text_string
            trunks[text.text_string] = hits[0]
    # the pair stands closer than the other ports, at the core's pitch
    first, second = wd_trim.PAIR
    partner = {first: second, second: first}
    for net, box in trunks.items():
        assert box.width() >= (2.0 if net in ("vdd", "vss") else 0.4) - 1e-9
        window = db.DBox(box.left - 1.5, top - 3.0, box.right + 1.5, top)
        others = [other for other in metal4 if other != box and other.overlaps(window)
                  and not (net in partner and other == trunks[partner[net]])]
        assert not others, net
    left, right = trunks[first], trunks[second]
    assert right.center().x - left.center().x == pytest.approx(wd_trim.PAIR_PITCH)
    assert (left.top, left.width()) == (right.top, right.width())
    assert abs(left.bottom - right.bottom) <= wd_trim.LANE + wd_trim.LANE_SPACE + 1e-9
