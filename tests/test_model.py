import json
import os

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from whisper_drive import characterise, model
from whisper_drive.measure import MeasureError

REST = 1.2


def db(value):
    return 20 * np.log10(value)


# a cubic output stage in a one-pole loop

GAIN0 = 1e4
POLE = 10.0
SLOPE = -0.3
CUBIC = 0.6
RESISTANCE = 20e3
SIGNAL = 1e3
AMPLITUDE = 0.5


def one_pole(frequency):
    return GAIN0 / (1 + 1j * frequency / POLE)


def cubic_stage():
    # gate = SLOPE x + CUBIC x^3 along the load line, x the output's swing,
    # with the cubic in the current and the slope split between current and level
    current = np.linspace(-50e-6, 50e-6, 401)
    swing = current * RESISTANCE
    level = np.linspace(0.4, 2.0, 161)
    return model.OutputStage(
        current=current,
        gate_of_current=0.5 + 0.5 * SLOPE * swing + CUBIC * swing ** 3,
        level=level,
        gate_of_level=0.5 * SLOPE * (level - REST),
        rest=REST,
    )


def closed_form_hd3():
    gate3 = CUBIC * AMPLITUDE ** 3 / 4
    return gate3 / (abs(1 - SLOPE) * abs(1 + one_pole(3 * SIGNAL)))


def loop_sweep():
    frequency = np.logspace(-2, 8, 401)
    return frequency, one_pole(frequency)


def time_domain_hd3():
    # y is the gate's drive less the output, which the first stage's current
    # integrates on the Miller capacitors; the output follows from the cubic
    unity = GAIN0 * (1 - SLOPE) * 2 * np.pi * POLE
    pole = 2 * np.pi * POLE

    def swing(y):
        x = y / (SLOPE - 1)
        for _ in range(30):
            x -= ((SLOPE - 1) * x + CUBIC * x ** 3 - y) / ((SLOPE - 1) + 3 * CUBIC * x ** 2)
        return x

    def slope(t, state):
        error = AMPLITUDE * np.sin(2 * np.pi * SIGNAL * t) - swing(state[0])
        return [-unity * error - pole * state[0]]

    periods = 6
    stop = periods / SIGNAL
    solution = solve_ivp(slope, (0, stop), [0.0], method="LSODA", rtol=1e-10, atol=1e-14,
                         dense_output=True, max_step=2e-6)
    assert solution.success
    time = np.linspace(stop - 4 / SIGNAL, stop, 4 * 2048, endpoint=False)
    output = np.array([swing(y) for y in solution.sol(time)[0]])
    spectrum = np.abs(np.fft.rfft(output)) * 2 / time.size
    return spectrum[12], spectrum[4]


def test_cubic_stage_hd3_matches_closed_form():
    frequency, loop = loop_sweep()
    errors = model.distortion(cubic_stage(), frequency, loop, AMPLITUDE, SIGNAL,
                              RESISTANCE, 0.0)
    assert abs(db(abs(errors[1])) - db(closed_form_hd3())) < 0.05
    assert abs(errors[0]) < 1e-6 * abs(errors[1])


def test_closed_form_matches_time_domain_loop():
    hd3, fundamental = time_domain_hd3()
    assert abs(fundamental - AMPLITUDE) < 0.01
    assert abs(db(hd3) - db(closed_form_hd3())) < 0.3


def test_loop_gain_at_the_fundamental_is_not_what_the_model_uses():
    # dividing by the loop gain at 1 kHz would put HD3 9.5 dB low
    wrong = closed_form_hd3() * abs(1 + one_pole(3 * SIGNAL)) / abs(1 + one_pole(SIGNAL))
    frequency, loop = loop_sweep()
    errors = model.distortion(cubic_stage(), frequency, loop, AMPLITUDE, SIGNAL,
                              RESISTANCE, 0.0)
    assert db(abs(errors[1])) - db(wrong) > 9.0


def test_gate_slope_along_the_load_line():
    assert cubic_stage().slope(RESISTANCE) == pytest.approx(SLOPE, abs=1e-6)


def test_output_stage_outside_its_sweep_fails():
    frequency, loop = loop_sweep()
    with pytest.raises(model.ModelError):
        model.distortion(cubic_stage(), frequency, loop, 2.0, SIGNAL, RESISTANCE, 0.0)
    with pytest.raises(model.ModelError):
        model.distortion(cubic_stage(), frequency, loop, AMPLITUDE, SIGNAL, 5e3, 0.0)


def test_harmonics_outside_the_loop_sweep_fail():
    frequency, loop = loop_sweep()
    with pytest.raises(model.ModelError):
        model.distortion(cubic_stage(), frequency[:200], loop[:200], AMPLITUDE, 1e6,
                         RESISTANCE, 0.0)


def test_thd_of_known_harmonics():
    assert model.thd_dbc([3e-4, 4e-4], 0.5) == pytest.approx(db(5e-4 / 0.5))
    with pytest.raises(model.ModelError):
        model.thd_dbc([0.0, 0.0], 0.5)


def test_follower_range_at_both_ends():
    vin = np.linspace(0, 3.3, 331)
    # gain error 2e-3 (0.3 - vin) below 0.3 V passes 1e-4 at 0.25 V, and
    # 2e-3 (vin - 2.5) above 2.5 V passes it at 2.55 V
    error = 1e-3 * (np.maximum(0.3 - vin, 0) ** 2 + np.maximum(vin - 2.5, 0) ** 2) + 1e-7 * vin
    low, high = model.follower_range(vin, vin - error, 1.2, 1e-4)
    assert vin[low] == pytest.approx(0.25, abs=0.011)
    assert vin[high] == pytest.approx(2.55, abs=0.011)
    steep = 1e-2 * (np.maximum(0.3 - vin, 0) ** 2 + np.maximum(vin - 2.5, 0) ** 2)
    low, high = model.follower_range(vin, vin + steep, 1.2, 1e-4)
    assert vin[low] == pytest.approx(0.3, abs=0.011)
    assert vin[high] == pytest.approx(2.5, abs=0.011)


def test_follower_range_fails_off_its_rest_or_on_a_garbled_sweep():
    vin = np.linspace(0, 3.3, 331)
    with pytest.raises(model.ModelError):
        model.follower_range(vin, 0.99 * vin, 1.2, 1e-4)
    with pytest.raises(model.ModelError):
        model.follower_range(vin[::-1], vin[::-1], 1.2, 1e-4)
    with pytest.raises(model.ModelError):
        model.follower_range(vin, vin, 3.5, 1e-4)


# agreement

def test_thd_error_with_the_model_above_and_below():
    assert model.thd_error_db(-70.0, -74.0, -200.0) == pytest.approx(4.0)
    assert model.thd_error_db(-78.0, -74.0, -200.0) == pytest.approx(4.0)
    assert model.thd_error_db(-74.5, -71.0, -200.0) == pytest.approx(3.5)


def test_thd_error_needs_a_floor_20_db_under_the_transistors():
    assert model.thd_error_db(-70.0, -74.0, -94.0) == pytest.approx(4.0)
    with pytest.raises(model.ModelError):
        model.thd_error_db(-70.0, -74.0, -93.0)
    with pytest.raises(model.ModelError):
        model.thd_error_db(float("nan"), -74.0, -200.0)


# loop gain

def test_loop_gain_between_sweep_points():
    frequency = np.logspace(-2, 8, 101)
    at = np.array([3.3, 47.0, 2.2e3, 7.7e5])
    value = model.loop_gain_at(frequency, one_pole(frequency), at)
    assert np.allclose(db(np.abs(value)), db(np.abs(one_pole(at))), atol=0.01)
    assert np.allclose(np.angle(value), np.angle(one_pole(at)), atol=2e-3)


def test_open_loop_figures():
    figures = model.open_loop_figures([0.01, 1.0], [1e5, 1e3], 1.2)
    assert figures["gain_db"] == pytest.approx(100.0)
    assert figures["gain_error_v"] == pytest.approx(1.2 / (1 + 1e5))


# offset

def test_offset_of_the_pair_alone():
    gm, current, area = 20e-6, 1e-6, 48.0
    threshold, mobility = model.PELGROM["pmos"]
    expected = np.sqrt(2 * (threshold ** 2 + (current / gm * mobility) ** 2) / area)
    assert model.offset_sigma(gm, [("pmos", gm, current, area)]) == pytest.approx(expected)
    assert expected == pytest.approx(0.92e-3, rel=0.01)


def test_offset_of_a_load_scales_with_its_gm():
    pair = ("pmos", 20e-6, 1e-6, 48.0)
    alone = model.offset_sigma(20e-6, [pair])
    sink = model.offset_sigma(20e-6, [pair, ("nmos", 40e-6, 2e-6, 368.0)])
    threshold = model.PELGROM["nmos"][0]
    share = np.sqrt(2 / 368.0) * 2 * threshold
    assert sink ** 2 - alone ** 2 == pytest.approx(share ** 2, rel=0.01)
    with pytest.raises(model.ModelError):
        model.offset_sigma(20e-6, [("nokit", 1e-6, 1e-6, 1.0)])


def test_offset_samples_follow_the_sigma():
    groups = [("pmos", 20e-6, 1e-6, 48.0), ("nmos", 40e-6, 2e-6, 368.0)]
    samples = model.offset_samples(20e-6, groups, 40000, seed=1)
    assert np.std(samples) == pytest.approx(model.offset_sigma(20e-6, groups), rel=0.02)
    assert abs(np.mean(samples)) < 0.02e-3
    assert np.array_equal(samples, model.offset_samples(20e-6, groups, 40000, seed=1))


def test_degenerated_gm():
    assert model.degenerated_gm(20e-6, 50e3) == pytest.approx(10e-6)


# slew and noise

def test_slew_limits():
    first, output = model.slew_limits(2e-6, 8e-12, 0.0, 100e-6, 10e-12)
    assert first == pytest.approx(0.25e6)
    assert output == pytest.approx(10e6)
    # gates ramping against the output take a fifth of the tail current
    first, _ = model.slew_limits(2e-6, 8e-12, -0.25, 100e-6, 10e-12)
    assert first == pytest.approx(0.2e6)
    with pytest.raises(model.ModelError):
        model.slew_limits(2e-6, 0.0, 0.0, 100e-6, 10e-12)
    with pytest.raises(model.ModelError):
        model.slew_limits(2e-6, 8e-12, 1.0, 100e-6, 10e-12)


def test_white_noise_integral():
    frequency = np.logspace(-1, 5, 25)
    density = np.full(frequency.size, 100e-9)
    rms = model.integrated_noise(frequency, density, 0.1, 100e3)
    assert rms == pytest.approx(100e-9 * np.sqrt(100e3 - 0.1), rel=1e-6)


def test_flicker_noise_integral():
    frequency = np.logspace(-1, 5, 13)
    density = np.sqrt(1e-12 / frequency)
    rms = model.integrated_noise(frequency, density, 0.1, 100e3)
    assert rms == pytest.approx(np.sqrt(1e-12 * np.log(1e6)), rel=1e-6)
    assert model.density_at(frequency, density, 1e3) == pytest.approx(np.sqrt(1e-15))


def test_noise_outside_its_sweep_or_negative_fails():
    frequency = np.logspace(-1, 5, 13)
    density = np.full(frequency.size, 1e-7)
    with pytest.raises(model.ModelError):
        model.integrated_noise(frequency, density, 0.01, 100e3)
    density[3] = -1e-7
    with pytest.raises(model.ModelError):
        model.integrated_noise(frequency, density, 0.1, 100e3)


# characterisation outputs

def test_printed_values_are_read():
    text = "Note: something\nsupply = 1.3e-05\noffset = -2e-08\n"
    assert characterise.parse_values(text, ["supply", "offset"], "op") == {
        "supply": 1.3e-05, "offset": -2e-08}


def test_a_missing_or_garbled_value_fails():
    with pytest.raises(characterise.CharacteriseError):
        characterise.parse_values("supply = 1.3e-05\n", ["supply", "offset"], "op")
    with pytest.raises(characterise.CharacteriseError):
        characterise.parse_values("supply = 1.3e-0x5\noffset = 0\n", ["supply", "offset"], "op")
    with pytest.raises(characterise.CharacteriseError):
        characterise.parse_values("supply = nan\noffset = 0\n", ["supply", "offset"], "op")


def drive_table(current, error):
    return {"i-sweep": np.asarray(current), "inp": np.full(len(current), 1.2),
            "out": 1.2 + np.asarray(error)}


def test_drive_limit_sourcing_and_sinking():
    current = np.linspace(0, 10e-3, 501)
    # the shift reaches 20 mV at 6 mA sourcing and 3 mA sinking
    sourcing = drive_table(current, -0.02 * (current / 6e-3) ** 3)
    sinking = drive_table(-current, 0.02 * (current / 3e-3) ** 2)
    assert characterise.drive_limit(sourcing) == pytest.approx(6e-3, rel=2e-3)
    assert characterise.drive_limit(sinking) == pytest.approx(3e-3, rel=2e-3)


def test_drive_limit_never_reached_or_garbled_fails():
    current = np.linspace(0, 10e-3, 501)
    with pytest.raises(model.ModelError):
        characterise.drive_limit(drive_table(current, 1e-3 * current / 10e-3))
    with pytest.raises(model.ModelError):
        characterise.drive_limit(drive_table(current[::-1], 0.03 * current / 10e-3))
    with pytest.raises(MeasureError):
        characterise.drive_limit({"i-sweep": current, "out": current})


def test_a_run_folder_without_its_files_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError):
        characterise.load_run(tmp_path)
    (tmp_path / "parameters.json").write_text(json.dumps({"op": {}, "transfer": {}}))
    with pytest.raises(MeasureError):
        characterise.load_run(tmp_path)


def test_a_garbled_parameter_file_fails(tmp_path):
    (tmp_path / "parameters.json").write_text("{op: 1")
    with pytest.raises(characterise.CharacteriseError):
        characterise.load_run(tmp_path)


def test_the_bench_fails_without_its_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert characterise.main([]) == 1


# offset trim

STEP = 0.333e-3


def test_trim_step_is_the_unit_current_over_gm1():
    assert model.trim_step(5.8e-9, 17.4e-6) == pytest.approx(5.8e-9 / 17.4e-6, rel=1e-12)
    assert model.trim_step(5.8e-9, 17.4e-6) == pytest.approx(0.3333e-3, rel=1e-3)
    for unit, gm in ((-5.8e-9, 17.4e-6), (5.8e-9, 0.0), (float("nan"), 17.4e-6)):
        with pytest.raises(model.ModelError):
            model.trim_step(unit, gm)


def test_trim_code_goes_against_the_offset_to_the_nearest_code():
    assert model.trim_code(3e-3, STEP) == -9
    assert model.trim_code(-3e-3, STEP) == 9
    assert model.trim_code(0.4 * STEP, STEP) == 0
    assert model.trim_code(0.6 * STEP, STEP) == -1
    assert model.trim_code(-2.6 * STEP, STEP) == 3


def test_trim_code_is_clamped_to_the_word_at_both_ends():
    assert model.trim_code(20e-3, STEP) == -32
    assert model.trim_code(-20e-3, STEP) == 31
    assert model.trim_code(-31.4 * STEP, STEP) == 31
    assert model.trim_code(31.6 * STEP, STEP) == -32


def test_trim_code_refuses_a_step_that_is_not_positive():
    for step in (0.0, -STEP, float("nan")):
        with pytest.raises(model.ModelError):
            model.trim_code(3e-3, step)
    with pytest.raises(model.ModelError):
        model.trim_code(float("inf"), STEP)


def test_trim_residual_adds_the_code_times_the_step():
    # the code found at 27 C, taken to -40 C where the step is 0.313 mV
    assert model.trim_residual(3e-3, -9, STEP) == pytest.approx(3e-6, abs=1e-12)
    assert model.trim_residual(3e-3, -9, 0.313e-3) == pytest.approx(0.183e-3, rel=1e-9)
    assert model.trim_residual(-3e-3, 9, 0.318e-3) == pytest.approx(-0.138e-3, rel=1e-9)


def test_a_searched_code_leaves_at_most_half_a_step_inside_the_range():
    for offset in np.linspace(-10e-3, 10e-3, 101):
        code = model.trim_code(offset, STEP)
        assert abs(model.trim_residual(offset, code, STEP)) <= STEP / 2 + 1e-15


def test_trim_residual_refuses_a_code_outside_the_word_or_a_bad_step():
    for code in (32, -33, 2.5):
        with pytest.raises(model.ModelError):
            model.trim_residual(3e-3, code, STEP)
    with pytest.raises(model.ModelError):
        model.trim_residual(3e-3, -9, 0.0)
    with pytest.raises(model.ModelError):
        model.trim_residual(float("nan"), -9, STEP)


# the model bench's trim

def test_unit_current_is_both_sides_over_the_code():
    unit = characterise.unit_current(91.9e-9, 87.2e-9)
    assert unit == pytest.approx((91.9e-9 + 87.2e-9) / 31, rel=1e-12)
    assert characterise.unit_current(62e-9, 62e-9, code=16) == pytest.approx(7.75e-9)
    for into_fl, from_fr in ((-91.9e-9, 87.2e-9), (91.9e-9, -87.2e-9), (0.0, 87.2e-9)):
        with pytest.raises(characterise.CharacteriseError):
            characterise.unit_current(into_fl, from_fr)


def test_transistor_step_keeps_its_sign_along_the_code():
    assert characterise.transistor_step(5.324e-3, -5.324e-3) == pytest.approx(0.33275e-3)
    assert characterise.transistor_step(-5.324e-3, 5.324e-3) == pytest.approx(-0.33275e-3)
    assert characterise.transistor_step(8.0e-3, -2.0e-3) == pytest.approx(10e-3 / 32)


def test_trim_window_stays_inside_the_word():
    assert characterise.trim_window(-9) == [-11, -10, -9, -8, -7]
    assert characterise.trim_window(-32) == [-32, -31, -30, -29, -28]
    assert characterise.trim_window(30) == [27, 28, 29, 30, 31]
    for code in (32, -33, 1.5):
        with pytest.raises(characterise.CharacteriseError):
            characterise.trim_window(code)


def trim_run(unit=5.8e-9, gm=17.4e-6, planted=3.0e-3):
    # a trim whose transistors follow the model exactly, with the step
    # 6 % lower cold and 5 % lower hot
    scale = {"cold": 0.94, "room": 1.0, "hot": 0.95}
    gm_values, steps = {}, {}
    for name, factor in scale.items():
        gm_values[f"pair_gm_{name}"] = gm
        steps[f"unit_fl_{name}"] = 16 * factor * unit
        steps[f"unit_fr_{name}"] = 15 * factor * unit
        step = factor * unit / gm
        steps[f"offset_up_{name}"] = planted + 16 * step
        steps[f"offset_down_{name}"] = planted - 16 * step
    steps["planted_offset"] = planted
    room = unit / gm
    window = {str(code): planted + code * room for code in range(-11, -6)}
    ends = {f"residual_{name}": planted - 9 * scale[name] * room for name in ("cold", "hot")}
    return {"gm": gm_values, "steps": steps, "window": window, "ends": ends}


def test_trim_figures_of_a_trim_that_follows_the_model():
    figures = characterise.trim_figures(trim_run())
    step = 5.8e-9 / 17.4e-6
    assert figures["trim_unit_na"] == pytest.approx(5.8)
    assert figures["trim_unit_cold_na"] == pytest.approx(0.94 * 5.8)
    assert figures["pair_gm_hot_us"] == pytest.approx(17.4)
    assert figures["model_trim_step_mv"] == pytest.approx(1e3 * step)
    assert figures["trim_step_mv"] == pytest.approx(1e3 * step)
    assert figures["model_trim_step_hot_mv"] == pytest.approx(0.95e3 * step)
    assert figures["trim_step_cold_mv"] == pytest.approx(0.94e3 * step)
    assert figures["trim_planted_offset_mv"] == pytest.approx(3.0)
    assert figures["model_trim_code"] == -9
    assert figures["trim_code"] == -9
    assert figures["trim_residual_mv"] == pytest.approx(3.0 - 9e3 * step)
    assert figures["model_trim_residual_cold_mv"] == pytest.approx(3.0 - 9 * 0.94e3 * step)
    assert figures["trim_residual_cold_mv"] == pytest.approx(3.0 - 9 * 0.94e3 * step)
    assert figures["trim_residual_hot_mv"] == pytest.approx(3.0 - 9 * 0.95e3 * step)
    assert figures["model_trim_residual_cold_mv"] > 0.15


def test_trim_figures_take_the_transistors_own_code_in_the_window():
    run = trim_run()
    # the transistors' least offset one code above the model's
    run["window"] = {str(code): 1e-3 * (code + 8) ** 2 + 1e-6 for code in range(-11, -6)}
    figures = characterise.trim_figures(run)
    assert figures["model_trim_code"] == -9
    assert figures["trim_code"] == -8
    assert figures["trim_residual_mv"] == pytest.approx(1e-3)
    assert figures["model_trim_residual_mv"] == pytest.approx(3.0 - 8e3 * 5.8e-9 / 17.4e-6)


def test_trim_figures_fail_on_a_missing_or_garbled_run():
    run = trim_run()
    del run["ends"]["residual_hot"]
    with pytest.raises(characterise.CharacteriseError):
        characterise.trim_figures(run)
    run = trim_run()
    run["window"] = {str(code): 1e-3 * (code + 11) ** 2 for code in range(-11, -6)}
    with pytest.raises(MeasureError):
        characterise.trim_figures(run)
    run = trim_run()
    run["steps"]["unit_fr_room"] *= -1
    with pytest.raises(characterise.CharacteriseError):
        characterise.trim_figures(run)


def test_trim_decks_print_what_the_bench_reads():
    decks = [characterise.deck_trim_gm("header.spice"),
             characterise.deck_trim_step("header.spice", "cells.spice"),
             characterise.deck_trim_window("header.spice", "cells.spice", [-11, -10, -9, -8, -7]),
             characterise.deck_trim_ends("header.spice", "cells.spice", -9)]
    for text, expected in decks:
        for name in expected:
            assert text.count(f'echo "{name} = $&{name}"') == 1
    step = decks[1][0]
    word = "xdut.ib xdut.pd xdut.pdb vdd vdd vdd vdd vdd 0 unit_fl unit_fr wd_trim"
    assert f"xunit vdd 0 {word}" in step
    assert "alter vplant dc = 0.003" in step
    assert "vplant inp ext dc 0.003" in decks[2][0]
    assert [line for line in decks[2][0].splitlines() if line.startswith("alter vcode")] == [
        f"alter vcode dc = {code}" for code in (-11, -10, -9, -8, -7)]
    assert "set temp = -40" in decks[3][0] and "set temp = 125" in decks[3][0]
    assert "set temp = 27" not in decks[3][0]


def fake_ngspice(folder, monkeypatch, output, status=0):
    script = folder / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(f"#!/bin/sh\nprintf '{output}'\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}:{os.environ['PATH']}")


@pytest.mark.parametrize("output, status", [
    ("pair_gm_cold = 1.8e-05\\npair_gm_room = 1.7e-05\\n", 0),
    ("pair_gm_cold = 1.8e-05\\npair_gm_room = 1.7e-05\\npair_gm_hot = 1.6e-05\\n"
     "Error: no such vector\\n", 0),
    ("pair_gm_cold = 1.8e-05\\npair_gm_room = 1.7e-05\\npair_gm_hot = 1.6e-05\\n", 1),
])
def test_a_failed_trim_simulation_fails_the_bench(tmp_path, monkeypatch, output, status):
    fake_ngspice(tmp_path, monkeypatch, output, status)
    with pytest.raises(characterise.CharacteriseError, match="trim_gm"):
        characterise.simulate_trim(tmp_path, "header.spice", "cells.spice")
    assert not (tmp_path / "trim.json").exists()
