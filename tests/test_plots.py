import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from whisper_drive import plots
from whisper_drive.measure import MeasureError
from wrdata import write_dat

ROOT = Path(__file__).resolve().parents[1]
NAMES = ("loop", "startup", "shift", "thd", "noise", "trim")

GAIN0 = 1e5
POLE_HZ = 10.0
UGF_HZ = POLE_HZ * np.sqrt(GAIN0 ** 2 - 1)
OUTPUT_OHMS = 200.0
TRIM_STEP_MV = 0.333


# synthetic run

def build_runs(runs):
    for index, corner in enumerate(plots.CORNERS):
        loop = runs / "loop" / f"{corner}_cload_10p"
        startup = runs / "startup" / f"{corner}_tramp_1u"
        model = runs / "model" / corner
        trim = runs / "trim" / corner
        for folder in (loop, startup, model, trim):
            folder.mkdir(parents=True)

        frequency = np.logspace(-2, 8, 101)
        gain = GAIN0 / (1 + 1j * frequency / POLE_HZ)
        inn = 2e-3 * np.exp(0.4j) * np.ones_like(gain)
        write_dat(loop / "loop.dat", ["frequency", "v(out)", "v(inn)"], [frequency, -gain * inn, inn])

        time = np.linspace(0, 40e-6, 401)
        inp = 1.2 * np.minimum(time / 1e-6, 1.0)
        out = inp * (1 - np.exp(-time / (2e-6 * (index + 1))))
        rest = np.zeros_like(time)
        write_dat(startup / "startup.dat", ["time", "vout", "vinp", "ib", "bias_supply"],
                  [time, out, inp, rest + 5e-7, rest + 1.54e-6])

        current = np.linspace(-100e-6, 100e-6, 21)
        write_dat(model / "load.dat", ["i-sweep", "v(inp)", "v(out)"],
                  [current, np.full_like(current, 1.2), 1.2 - OUTPUT_OHMS * current])

        rows = ["frequency_hz,amplitude_v,thd_dbc"]
        rows += [f"1000,{amplitude},{-80 + 10 * amplitude}" for amplitude in (1.0, 0.1, 0.5, 0.25)]
        rows += [f"{frequency:g},0.5,{-75 + 5 * np.log10(frequency / 1e3):g}"
                 for frequency in (1e4, 1e3, 100)]
        (model / "thd_sweep.csv").write_text("\n".join(rows) + "\n")

        frequency = np.logspace(0, 6, 25)
        write_dat(model / "noise.dat", ["frequency", "inoise_spectrum"],
                  [frequency, 50e-9 * np.sqrt(1 + 100 / frequency)])

        codes = np.arange(-32, 32)
        write_dat(trim / "sweep.dat", ["code", "offset", "supply"],
                  [codes, TRIM_STEP_MV * codes + 0.5 * index, 13.1 + 0.003 * np.abs(codes)])
    return runs


def input_file(runs, name):
    corner = "ss_3v0_m40c"
    return {
        "loop": runs / "loop" / f"{corner}_cload_10p" / "loop.dat",
        "startup": runs / "startup" / f"{corner}_tramp_1u" / "startup.dat",
        "shift": runs / "model" / corner / "load.dat",
        "thd": runs / "model" / corner / "thd_sweep.csv",
        "noise": runs / "model" / corner / "noise.dat",
        "trim": runs / "trim" / corner / "sweep.dat",
    }[name]


def png_size(path):
    with open(path, "rb") as stream:
        head = stream.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


@pytest.fixture
def runs(tmp_path):
    return build_runs(tmp_path / "spec")


# plots

def test_writes_every_plot(runs, tmp_path):
    outdir = tmp_path / "doc"
    outdir.mkdir()
    result = subprocess.run(
        [sys.executable, "-m", "whisper_drive.plots", str(runs), str(outdir)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stderr
    for name in NAMES:
        path = outdir / f"{name}.png"
        assert png_size(path) == (640, 420)
        assert path.stat().st_size < 80_000


def test_loop_unity_gain(runs):
    curve = plots.read_loop(input_file(runs, "loop"))
    assert UGF_HZ == pytest.approx(1e6, rel=1e-6)
    assert curve["ugf_hz"] == pytest.approx(UGF_HZ, rel=0.01)
    assert curve["pm_deg"] == pytest.approx(90.0, abs=0.5)
    assert curve["gain_db"][0] == pytest.approx(100.0, abs=0.01)
    assert curve["phase_deg"][-1] == pytest.approx(-90.0, abs=0.5)


def test_shift_sign_and_units(runs):
    curve = plots.read_load(input_file(runs, "shift"))
    assert curve["current_ua"][[0, -1]] == pytest.approx([-100.0, 100.0])
    assert curve["shift_mv"][[0, -1]] == pytest.approx([20.0, -20.0])


def test_thd_sweeps_share_the_middle_row(runs):
    sweeps = plots.read_thd(input_file(runs, "thd"))
    amplitude, thd = sweeps["amplitude"]
    assert amplitude == pytest.approx([0.1, 0.25, 0.5, 1.0])
    assert thd == pytest.approx([-79.0, -77.5, -75.0, -70.0])
    frequency, thd = sweeps["frequency"]
    assert frequency == pytest.approx([100, 1000, 1e4])
    assert thd == pytest.approx([-80.0, -75.0, -70.0])


def test_thd_conflicting_rows_fail(runs):
    path = input_file(runs, "thd")
    path.write_text(path.read_text() + "1000,0.5,-74\n")
    with pytest.raises(MeasureError, match="two THD values"):
        plots.read_thd(path)


def test_startup_window(runs):
    curve = plots.read_startup(input_file(runs, "startup"))
    assert curve["time"][-1] == pytest.approx(30e-6)
    assert curve["inp"][-1] == pytest.approx(1.2)


def test_trim_sweep_in_code_order(runs):
    curve = plots.read_trim(input_file(runs, "trim"))
    assert curve["code"][[0, -1]] == pytest.approx([-32, 31])
    # ss_3v0_m40c is the second corner, 0.5 mV off at code 0
    assert curve["offset_mv"][32] == pytest.approx(0.5)
    assert curve["offset_mv"][-1] - curve["offset_mv"][0] == pytest.approx(63 * TRIM_STEP_MV)


def test_trim_sweep_of_other_codes_fails(runs):
    path = input_file(runs, "trim")
    codes = np.arange(-32, 32)
    for wrong in (codes[::-1], codes[1:], codes * 2):
        write_dat(path, ["code", "offset", "supply"], [wrong, 0.3 * wrong, 0 * wrong + 13])
        with pytest.raises(MeasureError, match="not -32 to 31"):
            plots.read_trim(path)
    write_dat(path, ["code", "supply"], [codes, 0 * codes + 13])
    with pytest.raises(MeasureError, match="offset"):
        plots.read_trim(path)


# bad runs

@pytest.mark.parametrize("name", NAMES)
def test_missing_file_fails(runs, tmp_path, capsys, name):
    path = input_file(runs, name)
    path.unlink()
    assert plots.main([str(runs), str(tmp_path)]) == 1
    assert str(path) in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


@pytest.mark.parametrize("name", NAMES)
def test_garbled_line_fails(runs, tmp_path, capsys, name):
    path = input_file(runs, name)
    lines = path.read_text().splitlines()
    separator = "," if path.suffix == ".csv" else None
    fields = lines[2].split(separator)
    fields[1] = "1.5O"
    lines[2] = (separator or " ").join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert plots.main([str(runs), str(tmp_path)]) == 1
    assert f"{path}:3" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_missing_folder_fails(runs, tmp_path, capsys):
    folder = input_file(runs, "shift").parent
    for path in folder.iterdir():
        path.unlink()
    folder.rmdir()
    assert plots.main([str(runs), str(tmp_path)]) == 1
    assert f"{folder}: no such folder" in capsys.readouterr().err
    assert plots.main([str(runs), str(tmp_path / "nowhere")]) == 1


def test_short_sweeps_fail(runs):
    path = input_file(runs, "shift")
    current = np.linspace(-100e-6, 50e-6, 16)
    write_dat(path, ["i-sweep", "v(inp)", "v(out)"], [current, 1.2 + 0 * current, 1.2 + 0 * current])
    with pytest.raises(MeasureError, match="i-sweep"):
        plots.read_load(path)

    path = input_file(runs, "startup")
    time = np.linspace(0, 20e-6, 201)
    write_dat(path, ["time", "vout", "vinp"], [time, time, time])
    with pytest.raises(MeasureError, match="time"):
        plots.read_startup(path)
