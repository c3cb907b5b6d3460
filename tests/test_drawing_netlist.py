import copy
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "layout"))
import netlist  # noqa: E402
import wd_core  # noqa: E402

CORE = """
.subckt top p q
xa p n blk
xb q n blk2
.ends top
.subckt blk p n
xr1 p inner vss_ rppd w=0.5u l=100u b=0
xr2 inner n vss_ rppd w=0.5u l=100u b=0
.ends blk
.subckt blk2 q n
xm1 q n q q sg13_hv_nmos w=1u l=1u
.ends blk2
"""


def flat(text):
    return netlist.flatten(netlist.parse(text, "test"), "top")


# flattening

def test_flatten_maps_ports_and_keeps_inner_nets():
    devices = flat(CORE)
    assert devices["xr1"].nets == ("p", "inner", "vss_")
    assert devices["xm1"].nets == ("q", "n", "q", "q")
    assert devices["xm1"].params == {"w": 1.0, "l": 1.0}


def test_inner_net_shared_by_two_blocks_fails():
    text = CORE.replace("xm1 q n q q", "xm1 q inner q q")
    with pytest.raises(netlist.NetlistError, match="inner net inner"):
        flat(text)


def test_device_name_in_two_blocks_fails():
    with pytest.raises(netlist.NetlistError, match="xr1 is in two blocks"):
        flat(CORE.replace("xm1 q n q q", "xr1 q n q q"))


# series chains

def test_chain_ends():
    assert wd_core.chain_order(flat(CORE), ["xr1", "xr2"])[1] == ("p", "n")


def test_chain_out_of_series_fails():
    devices = flat(CORE.replace("xr2 inner n", "xr2 other n"))
    with pytest.raises(SystemExit, match="not in series"):
        wd_core.chain_order(devices, ["xr1", "xr2"])


def test_chain_joint_with_a_tap_fails():
    devices = flat(CORE)
    devices["xm2"] = netlist.Device("xm2", "nmos", "sg13_hv_nmos", ("inner", "q", "q", "q"),
                                    {"w": 1.0, "l": 1.0}, "test")
    with pytest.raises(SystemExit, match="reaches other devices"):
        wd_core.chain_order(devices, ["xr1", "xr2"])


# the arrangement against the ip

def test_every_device_has_one_place():
    devices, ports = wd_core.read_devices()
    wd_core.check_arrangement(devices)
    assert ports == ["vdd", "vss", "inp", "inn", "out", "ib", "pd", "pdb", "fl", "fr"]


def test_unplaced_device_fails(monkeypatch):
    tiers = copy.deepcopy(wd_core.TIERS)
    tiers[1][0][1].remove("xmn5")
    monkeypatch.setattr(wd_core, "TIERS", tiers)
    devices, _ = wd_core.read_devices()
    with pytest.raises(SystemExit, match="xmn5 .* has no place"):
        wd_core.check_arrangement(devices)


def test_name_outside_the_netlist_fails(monkeypatch):
    tiers = copy.deepcopy(wd_core.TIERS)
    tiers[1][0][1].append("xmn7")
    monkeypatch.setattr(wd_core, "TIERS", tiers)
    devices, _ = wd_core.read_devices()
    with pytest.raises(SystemExit, match="xmn7 is placed but is not in the netlist"):
        wd_core.check_arrangement(devices)


def test_device_placed_twice_or_in_the_wrong_row_fails(monkeypatch):
    tiers = copy.deepcopy(wd_core.TIERS)
    tiers[1][0][1].append("xmn5")
    tiers[0][1][1].append("xmpd1")
    tiers[0][0][1].remove("xmpd1")
    monkeypatch.setattr(wd_core, "TIERS", tiers)
    devices, _ = wd_core.read_devices()
    with pytest.raises(SystemExit) as error:
        wd_core.check_arrangement(devices)
    assert "xmn5 is placed 2 times" in str(error.value)
    assert "xmpd1 is a nmos placed as a pmos" in str(error.value)


def test_missing_block_netlist_fails(monkeypatch):
    monkeypatch.setattr(wd_core, "BLOCKS", wd_core.BLOCKS + ["wd_none"])
    with pytest.raises(SystemExit, match="wd_none"):
        wd_core.read_devices()


def test_drawing_script_refuses_a_garbled_netlist(tmp_path):
    script = tmp_path / "layout" / "wd_core.py"
    (tmp_path / "layout").mkdir()
    (tmp_path / "ip").mkdir()
    script.write_text((ROOT / "layout" / "wd_core.py").read_text())
    for helper in ("netlist.py", "draw.py"):
        (tmp_path / "layout" / helper).write_text((ROOT / "layout" / helper).read_text())
    for block in wd_core.BLOCKS:
        text = (ROOT / "ip" / f"{block}.spice").read_text()
        if block == "wd_fc":
            text = text.replace("xmn5 lb vcn fl vss sg13_hv_nmos w=8u", "xmn5 lb vcn fl vss sg13_hv_nmos w=8q")
        (tmp_path / "ip" / f"{block}.spice").write_text(text)
    result = subprocess.run([sys.executable, str(script), str(tmp_path / "out.gds")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "cannot read the value '8q'" in result.stderr
    assert not (tmp_path / "out.gds").exists()
