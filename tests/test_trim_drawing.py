import copy
import sys
from pathlib import Path

import klayout.db as db
import pytest
from conftest import draw_and_read, drawn_shapes, run_on_garbled_netlist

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

# the whole IP is as wide as it was before the trim, 242.58 um, and the core's
# fl trunk stands 90.97 um from its left edge: the trim, laid over the IP with
# its fl over the core's, must stay inside that width
IP_WIDTH = 242.58
CORE_FL = 90.97

ACTIV, GATPOLY, POLYRES = (1, 0), (5, 0), (128, 0)
METAL4, METAL4_LABEL, METAL5 = (50, 0), (50, 25), (67, 0)


# the arrangement against the ip

def test_every_device_has_one_place():
    devices, ports = wd_trim.read_devices()
    wd_trim.check_arrangement(devices)
    assert ports == PORTS


def test_unplaced_resistor_and_doubled_device_fail(monkeypatch):
    sinks = copy.deepcopy(wd_trim.SINKS)
    sinks["base"].append("xmup0")
    monkeypatch.setattr(wd_trim, "ARRAYS", {**wd_trim.ARRAYS, "sinks": sinks})
    monkeypatch.setattr(wd_trim, "CHAIN", wd_trim.CHAIN[:-1])
    devices, _ = wd_trim.read_devices()
    with pytest.raises(SystemExit) as error:
        wd_trim.check_arrangement(devices)
    assert "xrt10 (" in str(error.value) and "has no place" in str(error.value)
    assert "xmup0 is placed 2 times" in str(error.value)


def test_chain_is_rhigh_in_series():
    devices, _ = wd_trim.read_devices()
    chain, ends = wd_trim.chain_order(devices, wd_trim.CHAIN)
    assert ends == ("ta", "vss")
    assert all(devices[name].kind == "rhigh" for name in chain)
    assert len(chain) == sum(wd_trim.CHAIN_ROWS.values())


# the arrays

def placed(monkeypatch=None, **tables):
    for name, value in tables.items():
        monkeypatch.setattr(wd_trim, name, value)
    devices, _ = wd_trim.read_devices()
    trim = wd_trim.Trim(devices)
    floor = {channel: wd_trim.channel_floor(channel) for channel in wd_trim.CHANNELS}
    level, ends, steering = wd_trim.place(trim, floor)
    return trim, level, ends, steering


def test_arrays_hold_their_bits_with_end_dummies():
    devices, _ = wd_trim.read_devices()
    for array, rows in wd_trim.ARRAYS.items():
        names = []
        for row in rows.values():
            pieces = [item for item in row if isinstance(item, str)]
            assert pieces[0] in wd_trim.DUMMIES and pieces[-1] in wd_trim.DUMMIES
            names += [name for name in pieces if name not in wd_trim.DUMMIES]
        assert sorted(names) == sorted(name for group in wd_trim.BITS[array].values()
                                       for name in group)
    units = [name for group in wd_trim.BITS["sources"].values() for name in group
             if name not in ("xmtm", "xmtq")]
    assert {(devices[name].params["w"] / devices[name].fingers, devices[name].params["l"])
            for name in units} == {(4.0, 5.0)}


def test_bits_share_a_centroid():
    trim, *_ = placed()
    found = wd_trim.centroids(trim)
    for array in wd_trim.BITS:
        assert found[array, "bit3"] == (0.0, 0.0)
        assert found[array, "bit4"] == (0.0, 0.0)
    wd_trim.check_centroids(trim)


def test_a_bit_off_the_centroid_fails(monkeypatch):
    sources = copy.deepcopy(wd_trim.SOURCES)
    upper = sources["upper"]
    first, second = upper.index("xmup1"), upper.index("xmup3b")
    upper[first], upper[second] = upper[second], upper[first]
    trim, *_ = placed(monkeypatch, ARRAYS={**wd_trim.ARRAYS, "sources": sources})
    with pytest.raises(SystemExit, match="bit3 of the sources sits"):
        wd_trim.check_centroids(trim)


# the wiring

@pytest.fixture(scope="module")
def routed():
    trim, level, ends, steering = placed()
    right = max(tie[2] for tie in trim.ties)
    trunks, lanes, tracks = wd_trim.route(trim, ends, PORTS, steering, right)
    return trim, level, ends, trunks, lanes, tracks


def test_every_pad_joins_one_lane_of_its_net(routed):
    trim, _, ends, trunks, lanes, _ = routed
    found = {}
    for channel, channel_lanes in lanes.items():
        for net, _, _, group, joined in channel_lanes:
            for pad_net, x, y, _, pad_channel in group:
                assert (pad_net, pad_channel) == (net, channel)
                found[pad_net, x, y] = found.get((pad_net, x, y), 0) + 1
            assert all(trunk in trunks and trunk[0] == net for trunk in joined)
    pads = [(net, x, y) for net, x, y, *_ in trim.pads]
    pads += [(net, x, y) for net, x, y, _ in ends if net != "jumper"]
    assert sorted(found) == sorted(pads)
    assert set(found.values()) == {1}


def test_lanes_and_straps_never_meet_another_net(routed):
    _, level, _, _, lanes, tracks = routed
    clearance = wd_trim.STRAP + wd_trim.STRAP_SPACE
    for channel, channel_lanes in lanes.items():
        by_track = {}
        straps = []
        for index, (net, low, high, group, _) in enumerate(channel_lanes):
            by_track.setdefault(tracks[channel][index], []).append((low, high, net))
            y = wd_trim.track_y(channel, tracks[channel][index], level)
            straps += [(x, min(y, pad_y), max(y, pad_y), net) for _, x, pad_y, *_ in group]
        for spans in by_track.values():
            spans.sort()
            for (_, high, _), (low, _, _) in zip(spans, spans[1:]):
                assert low - high >= wd_trim.LANE_GAP - 1e-9
        for index, (x, low, high, net) in enumerate(straps):
            for other_x, other_low, other_high, other in straps[index + 1:]:
                if other != net and abs(x - other_x) < clearance - 1e-9:
                    assert high + 2 * wd_trim.REACH <= other_low or \
                        other_high + 2 * wd_trim.REACH <= low, (net, other, x)


def test_rising_strap_ends_under_a_falling_one():
    lanes = [("up", 0.0, 2.0, [("up", 1.0, 0.0, "up", "lower")], []),
             ("down", 0.5, 3.0, [("down", 1.1, 9.0, "down", "lower")], [])]
    tracks = wd_trim.assign_tracks("lower", lanes)
    assert tracks[0] < tracks[1]


def test_straps_that_cross_in_a_loop_fail():
    first = [("a", 1.0, 0.0, "up", "lower"), ("a", 5.0, 9.0, "down", "lower")]
    second = [("b", 1.1, 9.0, "down", "lower"), ("b", 5.1, 0.0, "up", "lower")]
    lanes = [("a", 0.0, 6.0, first, []), ("b", 0.0, 6.0, second, [])]
    with pytest.raises(SystemExit, match="cross in a loop"):
        wd_trim.assign_tracks("lower", lanes)


def test_straps_of_two_nets_from_one_side_fail():
    lanes = [("a", 0.0, 2.0, [("a", 1.0, 0.0, "up", "lower")], []),
             ("b", 0.0, 2.0, [("b", 1.2, 0.0, "up", "lower")], [])]
    with pytest.raises(SystemExit, match="straps of a and b from one side meet"):
        wd_trim.assign_tracks("lower", lanes)


def test_resistor_ends_reach_their_lanes(routed):
    _, _, ends, _, lanes, _ = routed
    assert [(net, channel) for net, _, _, channel in ends if net != "jumper"] \
        == [("ta", "band"), ("vss", "lower")]
    for net, x, _, channel in ends:
        if net == "jumper":
            continue
        lane = next(lane for lane in lanes[channel] if any(pad[1] == x for pad in lane[3]))
        assert lane[0] == net


def test_ports_and_nets_of_two_channels_have_trunks(routed):
    _, _, _, trunks, lanes, _ = routed
    nets = {net for net, *_ in trunks}
    assert set(PORTS) <= nets
    for net in {lane[0] for lane in lanes["lower"]} & {lane[0] for lane in lanes["band"]}:
        assert net in nets, net
    pair = {net: x for net, x, _, stops in trunks if net in wd_trim.PAIR}
    left, right = wd_trim.PAIR
    assert pair[right] - pair[left] == pytest.approx(wd_trim.PAIR_PITCH)


def test_trunks_must_be_apart(monkeypatch):
    trunks = dict(wd_trim.PORT_TRUNKS)
    trunks["pd"] = trunks["vss"] - 1.5
    monkeypatch.setattr(wd_trim, "PORT_TRUNKS", trunks)
    trim, _, ends, steering = placed()
    with pytest.raises(SystemExit, match="the trunks of (pd and vss|vss and pd) are too close"):
        wd_trim.route(trim, ends, PORTS, steering, max(tie[2] for tie in trim.ties))


def test_fold_pair_must_run_alike(routed):
    _, _, _, _, lanes, tracks = routed
    assert wd_trim.check_pair(lanes, tracks) == []
    left, right = wd_trim.PAIR
    broken = copy.deepcopy(lanes)
    bent = copy.deepcopy(tracks)
    index = next(i for i, lane in enumerate(broken["lower"]) if lane[0] == right)
    net, low, high, group, joined = broken["lower"][index]
    broken["lower"][index] = (net, low, high + 1.0, group, joined)
    bent["lower"][index] += 2
    problems = wd_trim.check_pair(broken, bent)
    assert f"the lanes of {left} and {right} are not neighbours in the lower channel" in problems
    assert f"the lanes of {left} and {right} differ in length in the lower channel" in problems


def test_drawing_script_refuses_a_garbled_netlist(tmp_path):
    result = run_on_garbled_netlist(tmp_path, "wd_trim.py", "wd_trim", "xrt7 rt6 rt7 vss", "xrt7 rt6 rt7")
    assert result.returncode != 0
    assert "xrt7 has 2 nets" in result.stderr


# the drawn cell

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw_and_read(tmp_path_factory, wd_trim.build, "wd_trim")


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
    dummies = sum(name in wd_trim.DUMMIES for name, _ in wd_trim.drawn_pieces())
    assert gates == dummies + sum(device.fingers for device in devices.values()
                                  if device.kind in ("nmos", "pmos"))
    bodies = drawn_shapes(layout, cell, POLYRES)
    assert len(bodies) == len(wd_trim.CHAIN)
    assert all(max(body.width(), body.height()) <= MAX_RESISTOR for body in bodies)
    assert sorted(round(body.width(), 3) for body in bodies) \
        == sorted(devices[name].params["l"] for name in wd_trim.CHAIN)


def test_port_trunks_reach_their_edges(drawn):
    layout, cell = drawn
    box = cell.dbbox()
    metal4 = drawn_shapes(layout, cell, METAL4)
    assert not drawn_shapes(layout, cell, METAL5)
    trunks = {}
    for spec in (METAL4, METAL4_LABEL):
        texts = [shape for shape in cell.shapes(layout.find_layer(*spec)).each() if shape.is_text()]
        assert sorted(text.text_string for text in texts) == sorted(PORTS)
        for text in texts:
            point = text.text_dpos
            edge = box.bottom if text.text_string in wd_trim.PAIR else box.top
            assert abs(edge - point.y) < 1.0
            hits = [found for found in metal4 if found.contains(point)
                    and edge in (found.top, found.bottom)]
            assert len(hits) == 1, text.text_string
            trunks[text.text_string] = hits[0]
    # each port's end has the edge to itself, the pair standing closer at
    # the core's pitch
    first, second = wd_trim.PAIR
    partner = {first: second, second: first}
    for net, trunk in trunks.items():
        assert trunk.width() >= (2.0 if net in ("vdd", "vss") else 0.4) - 1e-9
        edge = box.bottom if net in wd_trim.PAIR else box.top
        window = db.DBox(trunk.left - 1.0, edge - 0.5, trunk.right + 1.0, edge + 0.5)
        others = [other for other in metal4 if other != trunk and other.overlaps(window)
                  and not (net in partner and other == trunks[partner[net]])]
        assert not others, net
    left, right = trunks[first], trunks[second]
    assert right.center().x - left.center().x == pytest.approx(wd_trim.PAIR_PITCH)
    assert (left.bottom, left.top, left.width()) == (right.bottom, right.top, right.width())


def test_cell_fits_over_the_ip(drawn):
    layout, cell = drawn
    box = cell.dbbox()
    texts = {shape.text_string: shape.text_dpos
             for shape in cell.shapes(layout.find_layer(*METAL4_LABEL)).each() if shape.is_text()}
    fl = texts["fl"].x - box.left
    assert fl <= CORE_FL
    assert box.width() - fl <= IP_WIDTH - CORE_FL
