import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from whisper_drive import measure
from whisper_drive.measure import GateError, MeasureError
from wrdata import write_dat

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


# helpers

def run_cli(bench, folder, *arguments, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder)
    env.update(environment)
    return subprocess.run(
        [sys.executable, "-m", "whisper_drive.measure", bench, *arguments],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=60,
    )


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split("=")
        result[name.strip()] = float(value)
    return result


def run_ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / deck, folder / deck)
    result = subprocess.run(
        ["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def simulator_time(stop, points, seed=1):
    rng = np.random.default_rng(seed)
    return np.concatenate(([0.0], np.sort(rng.uniform(0.0, stop, points)), [stop]))


def sine(time, harmonics_dbc=(), amplitude=0.5, offset=1.2, frequency=1e3):
    phase = 2 * np.pi * frequency * time
    signal = offset + amplitude * np.sin(phase)
    for order, level in harmonics_dbc:
        signal += amplitude * 10 ** (level / 20) * np.sin(order * phase + 0.3 * order)
    return signal


def dbc_sum(*levels):
    return 10 * np.log10(sum(10 ** (level / 10) for level in levels))


# distortion

def test_thd_known_harmonics_on_simulator_steps():
    time = simulator_time(7e-3, 2800)
    signal = sine(time, [(2, -60), (3, -70)])
    assert dbc_sum(-60, -70) == pytest.approx(-59.586, abs=0.001)
    assert measure.thd_dbc(time, signal) == pytest.approx(dbc_sum(-60, -70), abs=0.1)


def test_thd_uses_last_five_periods():
    time = simulator_time(7e-3, 2800)
    signal = sine(time, [(2, -60)])
    early = time < 2e-3
    signal[early] += 0.2 * np.sin(2 * np.pi * 2.5e3 * time[early])
    assert measure.thd_dbc(time, signal) == pytest.approx(-60, abs=0.1)


def test_thd_matches_ngspice_fourier(tmp_path):
    log = run_ngspice("four.cir", tmp_path)
    found = re.search(r"No\. Harmonics:\s*(\d+),\s*THD:\s*([-+\d.eE]+)\s*%", log)
    assert found, log
    harmonics = int(found.group(1)) - 1
    fourier_dbc = 20 * np.log10(float(found.group(2)) / 100)

    table = measure.read_wrdata(tmp_path / "four.dat")
    time = measure.time_scale(table)
    result = measure.thd_dbc(time, measure.vector(table, "vout"), harmonics=harmonics)
    assert harmonics == 10
    assert -45 < fourier_dbc < -30
    assert result == pytest.approx(fourier_dbc, abs=0.5)

    (tmp_path / "four.dat").rename(tmp_path / "thd.dat")
    cli = run_cli("thd", tmp_path)
    assert cli.returncode == 0, cli.stderr
    found = figures(cli.stdout)
    assert found["thd_dbc"] == pytest.approx(fourier_dbc, abs=0.5)
    assert found["floor_dbc"] < -100


def test_floor_value_and_gate():
    time = simulator_time(7e-3, 2800)
    vout = sine(time, [(2, -60)])
    vlin = sine(time, [(2, -90), (3, -95), (7, -110)])
    result = measure.thd_figures(time, vout, vlin)
    assert result["floor_dbc"] == pytest.approx(dbc_sum(-90, -95, -110), abs=0.1)
    assert result["thd_dbc"] == pytest.approx(-60, abs=0.1)

    with pytest.raises(GateError):
        measure.thd_figures(time, vout, sine(time, [(2, -70)]))


def test_thd_rejects_short_or_coarse_data():
    time = simulator_time(4e-3, 2000)
    with pytest.raises(MeasureError):
        measure.thd_dbc(time, sine(time))
    time = np.linspace(0, 7e-3, 60)
    with pytest.raises(MeasureError):
        measure.thd_dbc(time, sine(time))


# slew

def pulse_response(rise, fall):
    time = np.linspace(0, 60e-6, 6001)
    vin = np.interp(time, [0, 10e-6, 10.001e-6, 30e-6, 30.001e-6, 60e-6],
                    [0.7, 0.7, 1.7, 1.7, 0.7, 0.7])
    rise_end = 10e-6 + 1.0 / rise * 1e-6
    fall_end = 30e-6 + 1.0 / fall * 1e-6
    vout = np.interp(time, [0, 10e-6, rise_end, 30e-6, fall_end, 60e-6],
                     [0.7, 0.7, 1.7, 1.7, 0.7, 0.7])
    return time, vin, vout


@pytest.mark.parametrize("rise, fall", [(0.25, 0.125), (0.125, 0.25)])
def test_slew_rates_both_orders(rise, fall):
    time, vin, vout = pulse_response(rise, fall)
    measured_rise, measured_fall = measure.slew_rates(time, vin, vout)
    assert measured_rise == pytest.approx(rise, rel=0.01)
    assert measured_fall == pytest.approx(fall, rel=0.01)


def test_slew_fails_when_edge_is_incomplete():
    time, vin, vout = pulse_response(0.25, 0.125)
    with pytest.raises(MeasureError):
        measure.slew_rates(time, vin, np.minimum(vout, 1.4))
    with pytest.raises(MeasureError):
        measure.slew_rates(time, vin, np.maximum(vout, 1.0))
    with pytest.raises(MeasureError):
        measure.slew_rates(time, vin, np.full_like(vout, 0.7))


# loop

FREQUENCY = np.logspace(-2, 8, 201)


def two_pole(margin_deg, ugf=1e6, first_pole=10.0, frequency=FREQUENCY):
    second_pole = ugf * np.tan(np.radians(margin_deg) - np.arctan(first_pole / ugf))
    gain0 = np.hypot(1, ugf / first_pole) * np.hypot(1, ugf / second_pole)
    s = 1j * frequency
    return gain0 / ((1 + s / first_pole) * (1 + s / second_pole)), second_pole


def as_bench(loop_gain):
    inn = 2e-3 * np.exp(0.4j) * np.ones_like(loop_gain)
    return -loop_gain * inn, inn


@pytest.mark.parametrize("margin", [30.0, 70.0])
def test_phase_margin_two_pole(margin):
    gain, _ = two_pole(margin)
    out, inn = as_bench(gain)
    result = measure.loop_figures(FREQUENCY, out, inn)
    assert result["pm_deg"] == pytest.approx(margin, abs=1.0)
    assert result["ugf_hz"] == pytest.approx(1e6, rel=0.03)
    assert result["gain_db"] == pytest.approx(20 * np.log10(abs(gain[0])), abs=0.01)


def test_gain_at_first_point():
    gain, _ = two_pole(60.0)
    out, inn = as_bench(gain)
    expected = 20 * np.log10(abs(gain[0]))
    assert expected > 100
    assert measure.loop_figures(FREQUENCY, out, inn)["gain_db"] == pytest.approx(expected, abs=0.01)


def test_loop_sign_is_checked():
    gain, _ = two_pole(60.0)
    out, inn = as_bench(gain)
    with pytest.raises(GateError):
        measure.loop_figures(FREQUENCY, -out, inn)


def test_loop_with_a_negative_dc_gain_fails():
    # an open-loop right-half-plane pole at 0.3 Hz: past a few hertz the
    # response equals a normal dominant pole's, with 73 deg of margin
    s = 1j * FREQUENCY
    inverted = -1e6 / ((1 - s / 0.3) * (1 + s / 1e6))
    normal = 1e6 / ((1 + s / 0.3) * (1 + s / 1e6))
    out, inn = as_bench(normal)
    assert measure.loop_figures(FREQUENCY, out, inn)["pm_deg"] == pytest.approx(73.3, abs=1.0)
    out, inn = as_bench(inverted)
    with pytest.raises(GateError):
        measure.loop_figures(FREQUENCY, out, inn)


def test_loop_with_its_pole_below_the_sweep_passes():
    s = 1j * FREQUENCY
    gain = 1e9 / ((1 + s / 1e-3) * (1 + s / 1e7))
    out, inn = as_bench(gain)
    assert np.degrees(np.angle(gain[0])) < -80
    assert measure.loop_figures(FREQUENCY, out, inn)["gain_db"] == pytest.approx(160, abs=0.1)


def test_loop_with_two_crossings_fails():
    gain, _ = two_pole(60.0)
    bump = 1 + 300 * np.exp(-((np.log10(FREQUENCY) - 7.0) / 0.15) ** 2)
    out, inn = as_bench(gain * bump)
    with pytest.raises(GateError):
        measure.loop_figures(FREQUENCY, out, inn)


def test_loop_with_negative_margin_fails():
    s = 1j * FREQUENCY
    gain = 1e5 / ((1 + s / 10.0) * (1 + s / 1e5) ** 2)
    out, inn = as_bench(gain)
    with pytest.raises(GateError):
        measure.loop_figures(FREQUENCY, out, inn)


def test_loop_matches_ngspice_two_pole(tmp_path):
    run_ngspice("loop.cir", tmp_path)
    table = measure.read_wrdata(tmp_path / "loop.dat")
    assert np.iscomplexobj(table["out"]) and np.iscomplexobj(table["inn"])

    poles = 2 * np.pi * np.array([100.0, 1e6])

    def loop_gain(frequency):
        s = 2j * np.pi * frequency
        return 1e4 / ((1 + s / poles[0]) * (1 + s / poles[1]))

    ugf = brentq(lambda frequency: abs(loop_gain(frequency)) - 1, 1e3, 1e8)
    margin = 180 + np.degrees(np.angle(loop_gain(ugf)))
    result = measure.loop_figures(table["frequency"], table["out"], table["inn"])
    assert result["gain_db"] == pytest.approx(80.0, abs=0.01)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert result["ugf_hz"] == pytest.approx(ugf, rel=0.02)


# start-up

def startup_case(error_points, ib=0.5e-6, overhead=0.04e-6):
    time = np.linspace(0, 300e-6, 3001)
    vinp = np.full_like(time, 1.2)
    vout = vinp + np.interp(time, *zip(*error_points))
    # the supply source's current is negative, as ngspice gives it
    return (time, vout, vinp, np.full_like(time, ib),
            np.full_like(time, -(3 * abs(ib) + overhead)))


def test_settle_never_settles():
    case = startup_case([(0, 0.5), (300e-6, 0.05)], ib=0.0, overhead=0.0)
    result = measure.startup_figures(*case, tramp=1e-6, temp_c=27)
    assert result["settled"] == 0.0
    assert result["settle_us"] == pytest.approx(299.0)
    assert result["settle_us"] > 100

    # an output that leaves the band in its last step is not settled either
    case = startup_case([(0, 0.0), (299.9e-6, 0.0), (300e-6, -0.03)])
    result = measure.startup_figures(*case, tramp=1e-6, temp_c=27)
    assert result["settled"] == 0.0
    assert result["settle_us"] == pytest.approx(299.0)


def test_settle_needs_a_long_run():
    case = startup_case([(0, 0.5), (300e-6, 0.05)])
    keep = case[0] <= 150e-6
    with pytest.raises(MeasureError):
        measure.startup_figures(*(column[keep] for column in case), tramp=1e-6, temp_c=27)


def test_settle_during_ramp_is_zero():
    case = startup_case([(0, 0.5), (5e-6, 0.0), (300e-6, 0.0)])
    result = measure.startup_figures(*case, tramp=10e-6, temp_c=27)
    assert result["settle_us"] == 0.0


def test_settle_takes_the_last_exit():
    case = startup_case([(0, 0.1), (20e-6, 0.0), (50e-6, 0.0), (60e-6, -0.04),
                         (80e-6, 0.0), (300e-6, 0.0)])
    result = measure.startup_figures(*case, tramp=10e-6, temp_c=27)
    assert result["settle_us"] == pytest.approx(60.0, abs=0.1)


def test_startup_current_gates():
    settled = [(0, 0.1), (20e-6, 0.0), (300e-6, 0.0)]
    result = measure.startup_figures(*startup_case(settled), tramp=1e-6, temp_c=27)
    assert result["ib_ua"] == pytest.approx(0.5)
    assert result["overhead_ua"] == pytest.approx(0.04)

    with pytest.raises(GateError, match="reference current"):
        measure.startup_figures(*startup_case(settled, ib=-0.2e-6), tramp=1e-6, temp_c=27)
    with pytest.raises(GateError, match="reference current"):
        measure.startup_figures(*startup_case(settled, ib=1.2e-6), tramp=1e-6, temp_c=27)


def test_startup_sense_current_gate():
    settled = [(0, 0.1), (20e-6, 0.0), (300e-6, 0.0)]
    with pytest.raises(GateError, match="sense"):
        measure.startup_figures(*startup_case(settled, overhead=0.12e-6), tramp=1e-6, temp_c=27)

    # three times ib comes off the supply, not ib once or twice
    result = measure.startup_figures(*startup_case(settled, ib=0.6e-6, overhead=0.06e-6),
                                     tramp=1e-6, temp_c=27)
    assert result["overhead_ua"] == pytest.approx(0.06)
    assert result["ib_ua"] == pytest.approx(0.6)


def test_startup_reference_window_follows_temperature():
    settled = [(0, 0.1), (20e-6, 0.0), (300e-6, 0.0)]
    hot = measure.startup_figures(*startup_case(settled, ib=1.2e-6), tramp=1e-6, temp_c=125)
    assert hot["ib_ua"] == pytest.approx(1.2)
    with pytest.raises(GateError):
        measure.startup_figures(*startup_case(settled, ib=0.3e-6), tramp=1e-6, temp_c=125)


def ramp_case(vout_points, tramp=1e-6, stop=300e-6):
    time = np.linspace(0, stop, 30001)
    vinp = np.minimum(time / tramp, 1.0) * 1.2
    vout = np.interp(time, *zip(*vout_points))
    return time, vout, vinp


def test_overshoot_of_a_known_peak():
    time, vout, vinp = ramp_case([(0, 0), (5e-6, 1.2), (6e-6, 1.235), (8e-6, 1.2), (300e-6, 1.2)])
    assert measure.overshoot_mv(vout, vinp) == pytest.approx(35.0, abs=0.01)


def test_overshoot_is_zero_below_the_input():
    time, vout, vinp = ramp_case([(0, 0), (5e-6, 0.0), (20e-6, 1.19), (300e-6, 1.2)])
    assert measure.overshoot_mv(vout, vinp) == 0.0
    assert measure.overshoot_mv(vout - 0.3, vinp) == 0.0


def test_overshoot_during_the_ramp():
    # out runs ahead of the input while the input still rises
    time, vout, vinp = ramp_case([(0, 0), (0.4e-6, 0.6), (1e-6, 1.2), (300e-6, 1.2)])
    expected = np.max(np.interp(time, [0, 0.4e-6, 1e-6], [0, 0.6, 1.2]) - vinp) * 1e3
    assert expected == pytest.approx(120.0, abs=1.0)
    assert measure.overshoot_mv(vout, vinp) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("early, late", [(0.025, 0.06), (0.06, 0.025)])
def test_overshoot_takes_the_larger_peak(early, late):
    time, vout, vinp = ramp_case([(0, 0), (2e-6, 1.2), (3e-6, 1.2 + early), (4e-6, 1.2),
                                  (100e-6, 1.2), (120e-6, 1.2 + late), (140e-6, 1.2),
                                  (300e-6, 1.2)])
    assert measure.overshoot_mv(vout, vinp) == pytest.approx(60.0, abs=0.01)
    # with the sign swapped it reads the lag behind the ramp instead
    assert measure.overshoot_mv(vinp, vout) == pytest.approx(600.0, abs=1.0)


def test_overshoot_needs_paired_vectors():
    with pytest.raises(MeasureError):
        measure.overshoot_mv(np.ones(5), np.ones(4))
    with pytest.raises(MeasureError):
        measure.overshoot_mv(np.array([]), np.array([]))


def test_startup_figures_carry_the_overshoot():
    result = measure.startup_figures(*startup_case([(0, 0.0), (10e-6, 0.07), (20e-6, 0.0),
                                                    (300e-6, 0.0)]), tramp=1e-6, temp_c=27)
    assert result["overshoot_mv"] == pytest.approx(70.0, abs=0.01)
    assert result["settle_us"] == pytest.approx(10 + 10 * 5 / 7 - 1, abs=0.01)


def test_settle_figures():
    time, vout, vinp, *_ = startup_case([(0, 0.1), (20e-6, 0.0), (30e-6, 0.03), (40e-6, 0.0),
                                         (300e-6, 0.0)])
    result = measure.settle_figures(time, vout, vinp, tramp=1e-6)
    assert result["settle_us"] == pytest.approx(40 - 10 * 2 / 3 - 1, abs=0.1)
    assert result["settled"] == 1.0
    assert result["overshoot_mv"] == pytest.approx(100.0, abs=0.01)

    # out below its input to the end, never settled
    time, vout, vinp, *_ = startup_case([(0, -0.5), (300e-6, -0.05)])
    result = measure.settle_figures(time, vout, vinp, tramp=1e-6)
    assert result["settled"] == 0.0
    assert result["settle_us"] == pytest.approx(299.0)
    assert result["overshoot_mv"] == 0.0


def test_cli_ip_startup(tmp_path):
    time = np.linspace(0, 301e-6, 3011)
    vout = 1.2 + np.interp(time, [0, 50e-6, 301e-6], [0.1, 0.0, 0.0])
    write_dat(tmp_path / "ip_startup.dat", ["time", "vout", "vinp"],
              [time, vout, np.full_like(time, 1.2)])
    result = run_cli("ip_startup", tmp_path, SIGNOFF_TRAMP="1u")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["settle_us"] == pytest.approx(39.0, abs=0.1)
    assert found["overshoot_mv"] == pytest.approx(100.0, abs=0.01)


def test_cli_ip_startup_needs_its_vectors(tmp_path):
    time = np.linspace(0, 301e-6, 302)
    write_dat(tmp_path / "ip_startup.dat", ["time", "vout"], [time, np.full_like(time, 1.2)])
    result = run_cli("ip_startup", tmp_path, SIGNOFF_TRAMP="1u")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "vinp" in result.stderr

    (tmp_path / "ip_startup.dat").write_text("time vout vinp\n0 1.2 garbled\n")
    result = run_cli("ip_startup", tmp_path, SIGNOFF_TRAMP="1u")
    assert result.returncode != 0
    assert result.stdout == ""


# second enable

def reenable_case(error_points, edges=(20e-6, 200e-6, 300e-6), stop=550e-6):
    time = np.linspace(0, stop, int(round(stop / 0.1e-6)) + 1)
    level = np.zeros_like(time)
    for index, edge in enumerate(edges):
        level = np.where(time >= edge, 3.3 if index % 2 == 0 else 0.0, level)
    vinp = np.full_like(time, 1.2)
    vout = vinp + np.interp(time, *zip(*error_points))
    return time, vout, vinp, level


# disabled from 200 to 300 us, then back within 40 us of the second edge
SECOND_ENABLE = [(0, -1.2), (60e-6, 0.0), (200e-6, 0.0), (201e-6, -1.2), (300e-6, -1.2),
                 (340e-6, -0.02), (345e-6, 0.0), (550e-6, 0.0)]


def test_reenable_settles_after_second_edge():
    result = measure.reenable_figures(*reenable_case(SECOND_ENABLE))
    assert result == {"settle_us": pytest.approx(40.0, abs=0.1)}


def test_reenable_uses_the_second_rising_edge():
    # a later second edge shortens the figure by the same amount
    case = reenable_case(SECOND_ENABLE, edges=(20e-6, 200e-6, 310e-6))
    assert measure.reenable_figures(*case)["settle_us"] == pytest.approx(30.0, abs=0.1)

    # an output that comes back before the edge reads zero
    early = [(0, -1.2), (60e-6, 0.0), (550e-6, 0.0)]
    assert measure.reenable_figures(*reenable_case(early))["settle_us"] == 0.0

    # a glitch after the edge counts, one before it does not
    glitch = [(0, -1.2), (60e-6, 0.0), (250e-6, 0.0), (260e-6, 0.05), (270e-6, 0.0),
              (370e-6, 0.0), (380e-6, -0.05), (390e-6, 0.0), (550e-6, 0.0)]
    result = measure.reenable_figures(*reenable_case(glitch))
    assert result["settle_us"] == pytest.approx(86.0, abs=0.1)


def test_reenable_gives_no_value_unless_settled():
    unsettled = [(0, -1.2), (60e-6, 0.0), (200e-6, 0.0), (201e-6, -1.2), (550e-6, -1.2)]
    with pytest.raises(GateError):
        measure.reenable_figures(*reenable_case(unsettled))

    leaves = SECOND_ENABLE[:-1] + [(549.9e-6, 0.0), (550e-6, 0.03)]
    with pytest.raises(GateError):
        measure.reenable_figures(*reenable_case(leaves))


def test_reenable_needs_two_edges_and_a_long_run():
    with pytest.raises(MeasureError):
        measure.reenable_figures(*reenable_case(SECOND_ENABLE, edges=(20e-6,)))
    with pytest.raises(MeasureError):
        measure.reenable_figures(*reenable_case(SECOND_ENABLE, edges=()))
    with pytest.raises(MeasureError):
        measure.reenable_figures(*reenable_case(SECOND_ENABLE, edges=(20e-6, 200e-6, 400e-6)))


# function and supply

def function_case(errors, disabled=-0.02e-6):
    time = np.arange(0, 1301) * 1e-6
    vinp = np.select([time < 320e-6, time < 620e-6, time < 920e-6], [1.2, 0.7, 1.7], 1.2)
    error = np.zeros_like(time)
    for (start, stop), value in zip([(0, 320e-6), (320e-6, 620e-6), (620e-6, 920e-6),
                                     (920e-6, 1220e-6)], errors):
        error[(time >= start) & (time < stop)] = value
    isupply = np.where(time < 1230e-6, -11e-6, disabled)
    ven = np.interp(time, [0, 19e-6, 21e-6, 1219e-6, 1221e-6], [0, 0, 3.3, 3.3, 0])
    return time, vinp + error, vinp, isupply, ven


@pytest.mark.parametrize("errors", [
    (0.003, -0.045, 0.0, 0.0),
    (-0.045, 0.003, 0.0, 0.0),
    (0.045, -0.003, 0.0, 0.0),
    (0.0, 0.0, -0.003, 0.045),
])
def test_settled_error_takes_largest_magnitude(errors):
    result = measure.function_figures(*function_case(errors))
    assert result["error_mv"] == pytest.approx(45.0, abs=1e-6)
    assert result["disabled_ua"] == pytest.approx(0.02, rel=1e-6)


def test_disabled_current_gate():
    with pytest.raises(GateError) as failure:
        measure.function_figures(*function_case((0.003, 0, 0, 0), disabled=-0.5e-6))
    assert failure.value.figures == {"disabled_ua": pytest.approx(0.5),
                                     "disable_us": pytest.approx(80.0)}


def test_supply_average_and_end_gate():
    time = np.linspace(0, 300e-6, 1201)
    vinp = np.full_like(time, 1.2)
    isupply = -12e-6 + 1e-6 * np.sin(2 * np.pi * time / 10e-6)
    result = measure.iq_figures(time, vinp + 0.001, vinp, isupply)
    assert result["supply_ua"] == pytest.approx(12.0, rel=1e-3)
    with pytest.raises(GateError):
        measure.iq_figures(time, vinp + 0.03, vinp, isupply)


def test_window_average_on_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    values = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    assert measure.window_average(time, values, 2.0, 6.0) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        measure.window_average(time, values, 2.0, 12.0)


# reader

def test_spice_numbers():
    assert measure.spice_number("1u") == pytest.approx(1e-6)
    assert measure.spice_number("1m") == pytest.approx(1e-3)
    assert measure.spice_number("1meg") == pytest.approx(1e6)
    assert measure.spice_number("2.5k") == pytest.approx(2.5e3)
    assert measure.spice_number("10p") == pytest.approx(1e-11)
    assert measure.spice_number("-40") == -40
    assert measure.spice_number("3f") == pytest.approx(3e-15)
    with pytest.raises(MeasureError):
        measure.spice_number("fast")


def test_reader_names_and_complex_pairs(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(
        " frequency  V(OUT)  V(OUT)  inn  inn  g\n"
        + "".join(f" {f:e} {f:e} -1.0 1.0 0.0 3.0\n" for f in (1.0, 2.0, 3.0, 4.0))
    )
    table = measure.read_wrdata(path)
    assert table["out"][1] == 2.0 - 1.0j
    assert table["inn"][0] == 1.0
    assert table["g"][0] == 3.0

    path.write_text(
        "frequency v(out) inn\n"
        + "".join(f"{f:e} {f:e} -1.0 1.0 0.0\n" for f in (1.0, 2.0, 3.0, 4.0))
    )
    table = measure.read_wrdata(path)
    assert table["out"][3] == 4.0 - 1.0j
    assert measure.vector(table, "v(out)", real=False)[0] == 1.0 - 1.0j


@pytest.mark.parametrize("text", [
    "",
    "time vout vinp isupply\n",
    "time vout vinp isupply\n0 1 1 1\n1 1 1 1\n",
    "time vout vinp isupply\n" + "0 1 1 1\n" * 3 + "1 1 x 1\n",
    "time vout vinp isupply\n" + "0 1 1 1\n" * 3 + "1 1 1\n",
    "time vout vinp isupply\n" + "0 1 1 1\n" * 3 + "1 1 nan 1\n",
    "time vout vinp\n" + "0 1 1\n" * 6,
    "0 1 1 1\n" * 6,
])
def test_reader_rejects_bad_files(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        table = measure.read_wrdata(path)
        measure.vector(table, "isupply")


# command line

def thd_bench(folder, floor_level):
    time = simulator_time(7e-3, 2800)
    write_dat(folder / "thd.dat", ["time", "v(vout)", "vlin"],
              [time, sine(time, [(2, -60), (3, -70)]), sine(time, [(2, floor_level)])])


def test_cli_thd(tmp_path):
    thd_bench(tmp_path, -90)
    result = run_cli("thd", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert set(found) == {"thd_dbc", "floor_dbc"}
    assert found["thd_dbc"] == pytest.approx(-59.586, abs=0.1)
    assert found["floor_dbc"] == pytest.approx(-90, abs=0.1)


def test_cli_thd_floor_gate(tmp_path):
    thd_bench(tmp_path, -70)
    result = run_cli("thd", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "floor" in result.stderr


def test_cli_slew(tmp_path):
    time, vin, vout = pulse_response(0.25, 0.125)
    write_dat(tmp_path / "slew.dat", ["time", "vout", "vin"], [time, vout, vin])
    result = run_cli("slew", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["rise_v_per_us"] == pytest.approx(0.25, rel=0.01)
    assert found["fall_v_per_us"] == pytest.approx(0.125, rel=0.01)


def write_split(folder, split, supply=3.3):
    write_dat(folder / "loop_op.dat", ["supply", "split"],
              [np.atleast_1d(supply), np.atleast_1d(split)])


def test_cli_loop(tmp_path):
    gain, _ = two_pole(70.0)
    out, inn = as_bench(gain)
    write_dat(tmp_path / "loop.dat", ["frequency", "out", "inn"], [FREQUENCY, out, inn])
    write_split(tmp_path, 1.3e-6)
    result = run_cli("loop", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert set(found) == {"gain_db", "pm_deg", "ugf_hz"}
    assert found["pm_deg"] == pytest.approx(70.0, abs=1.0)
    assert found["ugf_hz"] == pytest.approx(1e6, rel=0.03)


def test_cli_loop_gate(tmp_path):
    s = 1j * FREQUENCY
    out, inn = as_bench(1e5 / ((1 + s / 10.0) * (1 + s / 1e5) ** 2))
    write_dat(tmp_path / "loop.dat", ["frequency", "out", "inn"], [FREQUENCY, out, inn])
    write_split(tmp_path, 1.3e-6)
    result = run_cli("loop", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("split", [0.025, -0.025, 0.33])
def test_cli_loop_refuses_an_unsettled_operating_point(tmp_path, split):
    gain, _ = two_pole(70.0)
    out, inn = as_bench(gain)
    write_dat(tmp_path / "loop.dat", ["frequency", "out", "inn"], [FREQUENCY, out, inn])
    write_split(tmp_path, split)
    result = run_cli("loop", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "from its input at the operating point" in result.stderr

    # just inside the band, either sign
    write_split(tmp_path, -0.019)
    assert run_cli("loop", tmp_path).returncode == 0


def test_split_check_takes_the_magnitude():
    measure.check_split(0.019)
    measure.check_split(-0.019)
    for split in (0.021, -0.021):
        with pytest.raises(GateError):
            measure.check_split(split)
    with pytest.raises(MeasureError):
        measure.check_split(float("nan"))


def test_cli_loop_needs_its_operating_point(tmp_path):
    gain, _ = two_pole(70.0)
    out, inn = as_bench(gain)
    write_dat(tmp_path / "loop.dat", ["frequency", "out", "inn"], [FREQUENCY, out, inn])
    result = run_cli("loop", tmp_path)
    assert result.returncode != 0
    assert "loop_op.dat" in result.stderr

    # two rows, a garbled value, no split column
    write_split(tmp_path, [1e-6, 2e-6], [3.3, 3.3])
    assert run_cli("loop", tmp_path).returncode != 0
    (tmp_path / "loop_op.dat").write_text(" supply split\n 3.3 garbled\n")
    assert run_cli("loop", tmp_path).returncode != 0
    write_dat(tmp_path / "loop_op.dat", ["supply"], [np.atleast_1d(3.3)])
    result = run_cli("loop", tmp_path)
    assert result.returncode != 0
    assert "split" in result.stderr


@pytest.mark.parametrize("tramp, settle", [("1u", 39.0), ("30u", 10.0), ("1m", 0.0)])
def test_cli_startup(tmp_path, tramp, settle):
    time = np.linspace(0, 1.3e-3, 2601)
    vout = 1.2 + np.interp(time, [0, 50e-6, 1.3e-3], [0.1, 0.0, 0.0])
    write_dat(tmp_path / "startup.dat", ["time", "vout", "vinp", "ib", "bias_supply"],
              [time, vout, np.full_like(time, 1.2), np.full_like(time, 0.6e-6),
               np.full_like(time, 1.85e-6)])
    result = run_cli("startup", tmp_path, SIGNOFF_TRAMP=tramp, SIGNOFF_TEMP="27")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["settle_us"] == pytest.approx(settle, abs=0.1)
    assert found["overshoot_mv"] == pytest.approx(100.0, abs=0.01)
    assert found["ib_ua"] == pytest.approx(0.6)
    assert found["overhead_ua"] == pytest.approx(0.05)


def test_cli_startup_sense_gate(tmp_path):
    time = np.linspace(0, 301e-6, 302)
    write_dat(tmp_path / "startup.dat", ["time", "vout", "vinp", "ib", "bias_supply"],
              [time, np.full_like(time, 1.2), np.full_like(time, 1.2),
               np.full_like(time, 0.5e-6), np.full_like(time, 1.61e-6)])
    result = run_cli("startup", tmp_path, SIGNOFF_TRAMP="1u", SIGNOFF_TEMP="27")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sense" in result.stderr


def test_cli_startup_needs_the_reference_supply(tmp_path):
    time = np.linspace(0, 301e-6, 302)
    write_dat(tmp_path / "startup.dat", ["time", "vout", "vinp", "ib"],
              [time, np.full_like(time, 1.2), np.full_like(time, 1.2),
               np.full_like(time, 0.5e-6)])
    result = run_cli("startup", tmp_path, SIGNOFF_TRAMP="1u", SIGNOFF_TEMP="27")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "bias_supply" in result.stderr


def test_cli_startup_needs_input_vector(tmp_path):
    time = np.linspace(0, 301e-6, 302)
    write_dat(tmp_path / "startup.dat", ["time", "vout", "ib", "bias_supply"],
              [time, np.full_like(time, 1.2), np.full_like(time, 0.5e-6),
               np.full_like(time, 1.55e-6)])
    result = run_cli("startup", tmp_path, SIGNOFF_TRAMP="1u", SIGNOFF_TEMP="27")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "vinp" in result.stderr


def test_cli_startup_not_settled(tmp_path):
    time = np.linspace(0, 301e-6, 302)
    write_dat(tmp_path / "startup.dat", ["time", "vout", "vinp", "ib", "bias_supply"],
              [time, np.zeros_like(time), np.full_like(time, 1.2), np.zeros_like(time),
               np.zeros_like(time)])
    result = run_cli("startup", tmp_path, SIGNOFF_TRAMP="1u", SIGNOFF_TEMP="-40")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["settle_us"] == pytest.approx(300.0)
    assert found["settled"] == 0
    assert found["overshoot_mv"] == 0
    assert "outside the band" in result.stderr


def test_cli_startup_needs_ramp(tmp_path):
    time = np.linspace(0, 300e-6, 301)
    write_dat(tmp_path / "startup.dat", ["time", "vout", "vinp", "ib", "bias_supply"],
              [time, np.full_like(time, 1.2), np.full_like(time, 1.2),
               np.full_like(time, 0.5e-6), np.full_like(time, 1.55e-6)])
    result = run_cli("startup", tmp_path, SIGNOFF_TEMP="27")
    assert result.returncode != 0
    assert result.stdout == ""


def test_cli_reenable(tmp_path):
    write_dat(tmp_path / "reenable.dat", ["time", "vout", "vinp", "ven"],
              reenable_case(SECOND_ENABLE))
    result = run_cli("reenable", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"settle_us": pytest.approx(40.0, abs=0.1)}


def test_cli_reenable_not_settled_prints_nothing(tmp_path):
    time, vout, vinp, ven = reenable_case(SECOND_ENABLE)
    write_dat(tmp_path / "reenable.dat", ["time", "vout", "vinp", "ven"],
              [time, np.minimum(vout, 1.15), vinp, ven])
    result = run_cli("reenable", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not settled" in result.stderr


def test_cli_reenable_needs_enable(tmp_path):
    time, vout, vinp, _ = reenable_case(SECOND_ENABLE)
    write_dat(tmp_path / "reenable.dat", ["time", "vout", "vinp"], [time, vout, vinp])
    result = run_cli("reenable", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ven" in result.stderr


def test_cli_function(tmp_path):
    write_dat(tmp_path / "function.dat", ["time", "vout", "vinp", "isupply", "ven"],
              function_case((0.003, -0.012, 0.0, 0.0)))
    result = run_cli("function", tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["error_mv"] == pytest.approx(12.0, abs=1e-3)
    assert found["disabled_ua"] == pytest.approx(0.02, rel=1e-3)
    # the current steps down 10 us after en falls, on a 1 us grid
    assert found["disable_us"] == pytest.approx(9.99, abs=0.01)


def test_cli_function_needs_the_enable(tmp_path):
    write_dat(tmp_path / "function.dat", ["time", "vout", "vinp", "isupply"],
              function_case((0.003, -0.012, 0.0, 0.0))[:4])
    result = run_cli("function", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ven" in result.stderr


def test_cli_function_gate_prints_only_disabled_current(tmp_path):
    write_dat(tmp_path / "function.dat", ["time", "vout", "vinp", "isupply", "ven"],
              function_case((0.003, -0.012, 0.0, 0.0), disabled=-0.3e-6))
    result = run_cli("function", tmp_path)
    assert result.returncode != 0
    assert figures(result.stdout) == {"disabled_ua": pytest.approx(0.3, rel=1e-3),
                                      "disable_us": pytest.approx(80.0, rel=1e-3)}


def test_cli_iq(tmp_path):
    time = np.linspace(0, 300e-6, 601)
    isupply = np.where(time < 100e-6, -30e-6, -12e-6)
    write_dat(tmp_path / "iq.dat", ["time", "v(vout)", "v(vinp)", "isupply"],
              [time, np.full_like(time, 1.201), np.full_like(time, 1.2), isupply])
    result = run_cli("iq", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"supply_ua": pytest.approx(12.0, rel=1e-6)}


@pytest.mark.parametrize("text", [
    None,
    "",
    "time vout vinp isupply\n" + "0 1.2 1.2 -1e-5\n" * 3 + "1e-4 1.2 abc -1e-5\n",
    "time vout vinp isupply\n" + "0 1.2 1.2 -1e-5\n" * 3 + "1e-4 1.2 -1e-5\n",
    "time vout vinp isupply\n" + "0 1.2 1.2 -1e-5\n" * 3 + "1e-4 1.2 NaN -1e-5\n",
    "time vout vinp isupply\n0 1.2 1.2 -1e-5\n",
    "time vout isupply\n" + "".join(f"{t}e-5 1.2 -1e-5\n" for t in range(30)),
])
def test_cli_rejects_bad_input(tmp_path, text):
    if text is not None:
        (tmp_path / "iq.dat").write_text(text)
    result = run_cli("iq", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_cli_needs_run_folder():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(
        [sys.executable, "-m", "whisper_drive.measure", "iq"],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert result.stdout == ""


# enable input and disabled output

def inverter_sweep(vdd, threshold, width=0.05, descending=False, step=0.002):
    fraction = np.round(np.arange(0.0, 1.0 + step / 2, step), 6)
    vpd = vdd / (1.0 + np.exp((fraction - threshold) / (width / 8)))
    error = np.where(vpd <= 0.5 * vdd, 0.001, -1.2)
    isupply = -1e-6 * np.exp(-((fraction - threshold) / width) ** 2) - 13e-6 * (vpd < 0.5 * vdd)
    if descending:
        return fraction[::-1], vpd[::-1], error[::-1], isupply[::-1]
    return fraction, vpd, error, isupply


def test_enable_levels_of_a_known_inverter():
    fraction, vpd, error, _ = inverter_sweep(3.3, 0.4)
    # pd = vdd / (1 + exp(x / (w / 8))) crosses 0.9 and 0.1 of vdd at x = -+ ln(9) w / 8
    swing = np.log(9) * 0.05 / 8
    off, on = measure.enable_levels(fraction, vpd, error, 3.3)
    assert off == pytest.approx(0.4 - swing, abs=0.002)
    assert on == pytest.approx(0.4 + swing, abs=0.002)
    assert off < 0.4 - swing <= off + 0.002
    assert on - 0.002 <= 0.4 + swing < on
    assert measure.enable_levels(*inverter_sweep(3.3, 0.4, descending=True)[:3], 3.3) == (off, on)


def test_enable_on_needs_the_output_to_follow():
    fraction, vpd, error, _ = inverter_sweep(3.0, 0.4)
    error = np.where(fraction < 0.6, -1.2, error)
    _, on = measure.enable_levels(fraction, vpd, error, 3.0)
    assert on == pytest.approx(0.6, abs=1e-9)


def test_enable_levels_need_a_whole_sweep_and_both_states():
    fraction, vpd, error, _ = inverter_sweep(3.3, 0.4)
    with pytest.raises(MeasureError):
        measure.enable_levels(fraction[:300], vpd[:300], error[:300], 3.3)
    with pytest.raises(GateError):
        measure.enable_levels(fraction, vpd, np.full_like(error, -1.2), 3.3)
    with pytest.raises(GateError):
        measure.enable_levels(fraction, np.zeros_like(vpd), error, 3.3)
    # the supply of another corner reads pd at en = 0 as not off
    with pytest.raises(GateError):
        measure.enable_levels(fraction, vpd, error, 3.9)


@pytest.mark.parametrize("first, second", [(0.35, 0.42), (0.42, 0.35)])
def test_enable_figures_take_the_worst_sweep(first, second):
    sweeps = [inverter_sweep(3.3, first), inverter_sweep(3.3, second, descending=True)]
    result = measure.enable_figures(sweeps, 3.3)
    low = measure.enable_levels(*inverter_sweep(3.3, 0.35)[:3], 3.3)
    high = measure.enable_levels(*inverter_sweep(3.3, 0.42)[:3], 3.3)
    assert result["en_off_frac"] == low[0]
    assert result["en_on_frac"] == high[1]
    assert result["en_peak_supply_ua"] == pytest.approx(
        max(np.max(np.abs(sweep[3])) for sweep in sweeps) * 1e6)


def leakage_case(levels=(-2e-9, 0.5e-9, 3e-9), tail=None):
    time = np.linspace(0, 600e-6, 6001)
    ileak = np.select([time <= 200e-6, time <= 400e-6], levels[:2], levels[2])
    if tail is not None:
        ileak = ileak + tail(time)
    return time, ileak


def test_leakage_is_read_at_each_step_as_a_magnitude():
    result = measure.leakage_figures(*leakage_case())
    assert result["leak_vss_na"] == pytest.approx(2.0, rel=1e-3)
    assert result["leak_1v2_na"] == pytest.approx(0.5, rel=1e-3)
    assert result["leak_vdd_na"] == pytest.approx(3.0, rel=1e-3)
    assert result["leak_na"] == pytest.approx(3.0, rel=1e-3)
    swapped = measure.leakage_figures(*leakage_case((-5e-9, 0.5e-9, 3e-9)))
    assert swapped["leak_na"] == pytest.approx(5.0, rel=1e-3)


def test_leakage_that_still_moves_fails():
    # 20 nA decaying with 100 us after each step has not settled in 200 us
    def tail(time):
        return 20e-9 * np.exp(-np.mod(time, 200e-6) / 100e-6)
    with pytest.raises(MeasureError):
        measure.leakage_figures(*leakage_case(tail=tail))
    with pytest.raises(MeasureError):
        measure.leakage_figures(*[array[:5000] for array in leakage_case()])


def disable_case(fall=1220e-6, decay=2e-6, stop=1300e-6):
    time = np.linspace(0, stop, int(round(stop / 0.1e-6)) + 1)
    ven = np.interp(time, [0, 19.9e-6, 20.1e-6, fall - 0.1e-6, fall + 0.1e-6],
                    [0, 0, 3.3, 3.3, 0])
    isupply = np.where(time < fall, -13e-6, -13e-6 * np.exp(-(time - fall) / decay) - 5e-9)
    return time, isupply, ven


def test_disable_time_of_a_known_decay():
    # 13 uA decaying with 2 us falls under 0.1 uA after 2 us ln(13 / 0.095)
    expected = 2e-6 * np.log(13e-6 / 0.095e-6)
    assert measure.disable_time(*disable_case()) == pytest.approx(expected, rel=1e-3)
    assert measure.disable_time(*disable_case(fall=1000e-6)) == pytest.approx(expected, rel=1e-3)


def test_disable_time_reads_the_falling_edge():
    time, isupply, ven = disable_case()
    # an enable that rises late instead of falling gives no edge after it
    with pytest.raises(MeasureError):
        measure.disable_time(time, isupply, np.where(time < 20e-6, 0.0, 3.3))
    with pytest.raises(MeasureError):
        measure.disable_time(time, isupply, np.zeros_like(time))


def test_disable_time_of_a_current_that_never_falls_is_the_run():
    time, isupply, ven = disable_case(decay=1e-3)
    assert measure.disable_time(time, isupply, ven) == pytest.approx(80e-6, rel=1e-6)


def pins_files(folder, vdd=3.3):
    fraction, vpd, error, isupply = inverter_sweep(vdd, 0.4)
    vinp = np.full_like(fraction, 1.2)
    for name, order in (("pins_up", slice(None)), ("pins_down", slice(None, None, -1))):
        write_dat(folder / f"{name}.dat", ["v-sweep", "fraction", "vpd", "vout", "vinp", "isupply"],
                  [fraction[order], fraction[order], vpd[order], (vinp + error)[order],
                   vinp[order], isupply[order]])
    write_dat(folder / "pins_leak.dat", ["time", "ileak"], leakage_case())


def test_cli_pins(tmp_path):
    pins_files(tmp_path)
    result = run_cli("pins", tmp_path, SIGNOFF_VDD="3.3")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    off, on = measure.enable_levels(*inverter_sweep(3.3, 0.4)[:3], 3.3)
    assert found["en_off_frac"] == pytest.approx(off, abs=1e-6)
    assert found["en_on_frac"] == pytest.approx(on, abs=1e-6)
    assert found["leak_na"] == pytest.approx(3.0, rel=1e-3)


def test_cli_pins_needs_every_file_and_vdd(tmp_path):
    pins_files(tmp_path)
    assert run_cli("pins", tmp_path).returncode != 0
    (tmp_path / "pins_down.dat").unlink()
    result = run_cli("pins", tmp_path, SIGNOFF_VDD="3.3")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "pins_down.dat" in result.stderr
