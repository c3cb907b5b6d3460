import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.append(str(ROOT / "layout"))
import netlist  # noqa: E402

# nmosHV and pmosHV in the kit's PCell technology table (maxW, maxL), in um
MAX_FINGER = 10.0
MAX_LENGTH = 10.0

FILES = sorted((ROOT / "ip").glob("*.spice"))


def ports_of_all():
    return netlist.ports(path.read_text() for path in FILES)


def over_limits(text, source="netlist", known=None):
    problems = []
    for subckt in netlist.parse(text, source, known).values():
        for device in subckt.devices:
            if device.kind not in ("nmos", "pmos"):
                continue
            finger = device.params["w"] / device.fingers
            if finger > MAX_FINGER + 1e-9:
                problems.append(f"{device.where} {device.name}: finger of {finger:g} um")
            if device.params["l"] > MAX_LENGTH + 1e-9:
                problems.append(f"{device.where} {device.name}: gate of {device.params['l']:g} um")
    return problems


def deck(*lines):
    return "\n".join([".subckt cell d g s b", *lines, ".ends cell"]) + "\n"


# the ip

def test_every_block_is_read():
    assert {path.stem for path in FILES} >= {"wd_fc", "wd_ab", "wd_out", "wd_comp", "wd_bias"}


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_within_pcell_limits(path):
    problems = over_limits(path.read_text(), path.name, ports_of_all())
    assert not problems, "\n".join(problems)


# known answers

def test_wide_finger_fails():
    problems = over_limits(deck("xm1 d g s b sg13_hv_nmos w=21u l=1u ng=2"))
    assert problems == ["netlist:2 xm1: finger of 10.5 um"]


def test_finger_of_exactly_ten_passes():
    assert over_limits(deck("xm1 d g s b sg13_hv_pmos w=20u l=10u ng=2")) == []
    assert over_limits(deck("xm1 d g s b sg13_hv_pmos w=10u l=1u")) == []


def test_long_gate_fails():
    problems = over_limits(deck("xm1 d g s b sg13_hv_pmos w=0.4u l=910u"))
    assert problems == ["netlist:2 xm1: gate of 910 um"]


def test_continuation_line_is_read():
    problems = over_limits(deck("xm1 d g s b sg13_hv_nmos", "+ w=12u l=1u"))
    assert problems == ["netlist:2 xm1: finger of 12 um"]
    assert over_limits(deck("xm1 d g s b sg13_hv_nmos w=12u", "+ l=1u ng=2")) == []


def test_other_devices_pass():
    assert over_limits(deck("xr1 d s b rppd w=0.5u l=110u b=0",
                            "xc1 d s cap_cmim w=51.6u l=51.6u")) == []


# unread lines fail

@pytest.mark.parametrize("line", [
    "xm1 d g s b sg13_hv_nmos l=1u",
    "xm1 d g s b sg13_hv_nmos w=wide l=1u",
    "xm1 d g s sg13_hv_nmos w=1u l=1u",
    "xm1 d g s b sg13_hv_nmos w=1u l=1u ng=1.5",
    "xm1 d g s b sg13_hv_nmos w=1u l=1u m=2",
    "xm1 d g s b nokit_nmos w=1u l=1u",
    "m1 d g s b sg13_hv_nmos w=1u l=1u",
    ".param w=1u",
])
def test_unread_device_line_fails(line):
    with pytest.raises(netlist.NetlistError):
        over_limits(deck(line))


def test_missing_ends_fails():
    with pytest.raises(netlist.NetlistError):
        over_limits(".subckt cell d\nxm1 d d d d sg13_hv_nmos w=1u l=1u\n")
