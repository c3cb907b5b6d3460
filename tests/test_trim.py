import math

import numpy as np
import pytest

from whisper_drive import trim
from whisper_drive.measure import MeasureError, read_wrdata, vector


def test_bits_are_twos_complement_with_trim0_first():
    assert trim.bits(0) == [0, 0, 0, 0, 0, 0]
    assert trim.bits(1) == [1, 0, 0, 0, 0, 0]
    assert trim.bits(-1) == [1, 1, 1, 1, 1, 1]
    assert trim.bits(31) == [1, 1, 1, 1, 1, 0]
    assert trim.bits(-32) == [0, 0, 0, 0, 0, 1]
    assert trim.bits(12) == [0, 0, 1, 1, 0, 0]


@pytest.mark.parametrize("code", [32, -33, 2.5])
def test_bits_refuse_codes_outside_the_word(code):
    with pytest.raises(MeasureError):
        trim.bits(code)


def test_bit_sources_give_the_bits_of_every_code():
    # the b sources' expression, evaluated as ngspice does for a node at the code
    for code in trim.CODES:
        level = code + 64.5
        levels = [math.floor(level / 2 ** bit) - 2 * math.floor(level / 2 ** (bit + 1))
                  for bit in range(6)]
        assert levels == trim.bits(int(code))
    lines = trim.bit_sources()
    assert [line.split()[1] for line in lines] == [f"trim{bit}" for bit in range(6)]
    assert "/1)-2*floor" in lines[0] and "/32)-2*floor" in lines[5]


def linear_sweep(step=0.3, zero=0.01):
    return trim.CODES, step * trim.CODES + zero


def test_sweep_figures_of_a_known_line():
    codes, offset = linear_sweep()
    supply = 13.0 + 0.001 * np.abs(codes)
    supply[-1], supply[0] = 13.5, 13.25
    figures = trim.sweep_figures(codes, offset, supply)
    assert np.allclose(figures["steps_mv"], 0.3)
    assert len(figures["steps_mv"]) == 63
    assert figures["range_mv"] == pytest.approx(0.3 * 31)
    assert figures["supply_ua"] == (13.5, 13.25)
    assert figures["supply0_ua"] == pytest.approx(13.0)
    assert figures["best_code"] == 0
    assert figures["best_mv"] == pytest.approx(0.01)


def test_sweep_figures_keep_the_sign_of_a_step_against_the_code():
    codes, offset = linear_sweep()
    offset[40] -= 0.5
    steps = trim.sweep_figures(codes, offset, np.ones(64))["steps_mv"]
    assert steps[39] == pytest.approx(-0.2)
    assert steps[40] == pytest.approx(0.8)
    reversed_steps = trim.sweep_figures(codes, -offset, np.ones(64))["steps_mv"]
    assert reversed_steps[0] == pytest.approx(-0.3)


def test_sweep_range_is_the_smaller_direction_in_either_order():
    codes = trim.CODES
    wide_up = np.where(codes > 0, 0.4 * codes, 0.25 * codes)
    wide_down = np.where(codes > 0, 0.25 * codes, 0.4 * codes)
    assert trim.sweep_figures(codes, wide_up, np.ones(64))["range_mv"] == pytest.approx(8.0)
    assert trim.sweep_figures(codes, wide_down, np.ones(64))["range_mv"] == pytest.approx(7.75)


def test_sweep_refuses_missing_or_unordered_codes():
    codes, offset = linear_sweep()
    with pytest.raises(MeasureError):
        trim.sweep_figures(codes[1:], offset[1:], np.ones(63))
    with pytest.raises(MeasureError):
        trim.sweep_figures(codes[::-1], offset, np.ones(64))
    with pytest.raises(MeasureError):
        trim.sweep_figures(codes, offset[:-1], np.ones(64))


def test_best_code_takes_the_least_magnitude():
    assert trim.best_code({3: 0.4, 4: -0.05, 5: 0.3, 6: 0.6, 7: 0.9}) == 4
    assert trim.best_code({3: 0.4, 4: 0.3, 5: -0.05, 6: 0.6, 7: 0.9}) == 5


def test_best_code_refuses_a_least_on_the_window_edge():
    with pytest.raises(MeasureError):
        trim.best_code({3: 0.01, 4: 0.3, 5: 0.6, 6: 0.9, 7: 1.2})
    with pytest.raises(MeasureError):
        trim.best_code({3: 1.2, 4: 0.9, 5: 0.6, 6: 0.3, 7: 0.01})
    with pytest.raises(MeasureError):
        trim.best_code({3: 0.4, 5: 0.1, 6: 0.3, 7: 0.6, 8: 0.9})


def test_best_code_accepts_the_end_of_the_code_range():
    assert trim.best_code({-32: 0.8, -31: 1.1, -30: 1.4, -29: 1.7, -28: 2.0}) == -32
    assert trim.best_code({27: -2.0, 28: -1.7, 29: -1.4, 30: -1.1, 31: -0.8}) == 31


def test_worst_magnitude_in_both_orders():
    assert trim.worst_magnitude(-0.3, 0.2) == pytest.approx(0.3)
    assert trim.worst_magnitude(0.2, -0.3) == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        trim.worst_magnitude()


SEARCH = """\
point zero 0 0 -1.25 13.1
point up 16 0 4.05 13.1
point down -16 0 -6.55 13.1
point window 2 0 -0.59 13.1
point window 2 1 -0.26 13.1
point window 2 2 0.07 13.1
point window 2 3 0.40 13.1
point window 2 4 0.73 13.1
point cold 2 0 -0.40 13.1
point cold 2 1 -0.07 13.1
point cold 2 2 0.30 13.1
point cold 2 3 0.61 13.1
point cold 2 4 0.95 13.1
point hot 2 0 -0.75 13.1
point hot 2 1 -0.45 13.1
point hot 2 2 -0.12 13.1
point hot 2 3 0.21 13.1
point hot 2 4 0.55 13.1
"""


def test_search_figures_of_known_points():
    figures = trim.search_figures(trim.read_points(SEARCH))
    assert figures["code"] == 4
    assert figures["offset0_mv"] == pytest.approx(-1.25)
    assert figures["residual_mv"] == pytest.approx(0.07)
    assert figures["residual_cold_mv"] == pytest.approx(0.30)
    assert figures["residual_hot_mv"] == pytest.approx(0.12)
    assert figures["residual_temperature_mv"] == pytest.approx(0.30)


def test_read_points_refuses_garbled_or_repeated_points():
    with pytest.raises(MeasureError):
        trim.read_points(SEARCH.replace("point hot 2 4 0.55 13.1", "point hot 2 4 x0.55 13.1"))
    with pytest.raises(MeasureError):
        trim.read_points(SEARCH.replace("point window 2 2 0.07 13.1", "point window 2 2 nan 13.1"))
    with pytest.raises(MeasureError):
        trim.read_points(SEARCH + "point hot 2 4 0.55 13.1\n")


def test_search_figures_refuse_missing_points():
    with pytest.raises(MeasureError):
        trim.search_figures(trim.read_points(SEARCH.replace("point hot 2 4 0.55 13.1\n", "")))
    with pytest.raises(MeasureError):
        trim.search_figures(trim.read_points(SEARCH.replace("point zero 0 0 -1.25 13.1\n", "")))
    with pytest.raises(MeasureError):
        trim.search_figures(trim.read_points(SEARCH.replace("point window 2 0 -0.59 13.1\n", "")))


def test_sweep_points_keep_offset_and_supply_apart(tmp_path):
    sweep = "".join(f"point sweep {code} 0 {0.3 * code:.4f} {13.0 + 0.01 * abs(code):.4f}\n"
                    for code in trim.CODES)
    points = trim.read_points(sweep + SEARCH)
    assert points["sweep"][31] == pytest.approx(9.3)
    assert points["supply"][-32] == pytest.approx(13.32)
    assert points["zero"][0] == pytest.approx(-1.25)
    codes = sorted(points["sweep"])
    trim.write_sweep(tmp_path / "sweep.dat", codes, [points["sweep"][c] for c in codes],
                     [points["supply"][c] for c in codes])
    table = read_wrdata(tmp_path / "sweep.dat")
    assert np.array_equal(vector(table, "code"), trim.CODES)
    assert vector(table, "offset")[-1] == pytest.approx(9.3)


def test_sweep_chunks_cover_every_code_once():
    chunks = trim.sweep_chunks(4)
    assert len(chunks) == 4
    assert sorted(code for chunk in chunks for code in chunk) == list(trim.CODES)


def test_decks_hold_their_codes_and_temperatures():
    sweep = trim.sweep_deck("header.spice", "cells.spice", [-32, 5, 31])
    assert "foreach code -32 5 31" in sweep
    assert "set temp" not in sweep
    ends = trim.ends_deck("header.spice", "cells.spice", -7)
    assert "alter vcode dc = -7" in ends
    assert ends.index("set temp = -40") < ends.index("point cold") < ends.index("set temp = 125")
    search = trim.search_deck("header.spice", "cells.spice")
    assert "alter vcode dc = 16" in search and "alter vcode dc = -16" in search
    assert "foreach code" not in search
    for text in (sweep, ends, search):
        assert text.splitlines()[0].startswith("whisper_drive")
        assert trim.FALLBACK in text


def test_follower_plants_its_offset_in_series_with_inp():
    lines = trim.follower(0.003)
    assert "vplant inp ext dc 0.003" in lines
    assert "rsource source ext 1k" in lines
    assert sum(line.startswith("btrim") for line in lines) == 6
    assert "vplant inp ext dc 0" in trim.follower()
