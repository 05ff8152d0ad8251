"""Model parameters against records with known answers"""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import koksa_measure as measure  # noqa: E402
import koksa_model as model  # noqa: E402


def response(name, column):
    record = measure.read_record(os.path.join(CASES, name, f"{column}.txt"), [column])
    return record["frequency"], record[column]


def test_corners_of_a_known_response():
    frequency, gain = response("response_servo", "gain")
    f_low = model.corner_below(frequency, gain, 1e3)
    f_high = model.corner_above(frequency, gain, 1e3)

    # the record's poles are 7.5 Hz and 21 kHz, and each -3 dB point sits a little inside its pole
    gain_1k = model.filter_gain(1e3, 7.5, 21e3)
    assert model.filter_gain(f_low, 7.5, 21e3) == pytest.approx(gain_1k / math.sqrt(2), rel=2e-3)
    assert model.filter_gain(f_high, 7.5, 21e3) == pytest.approx(gain_1k / math.sqrt(2), rel=2e-3)
    assert f_low == pytest.approx(7.5, rel=0.01)
    assert f_high == pytest.approx(21e3, rel=0.01)


def test_corners_are_not_swapped():
    frequency, gain = response("response_servo", "gain")
    assert model.corner_below(frequency, gain, 1e3) < 1e3 < model.corner_above(frequency, gain, 1e3)


def test_transimpedance_at_1k_and_its_midband_value():
    frequency, impedance = response("response_fast", "z_ohm")
    at_1k = model.value_at(frequency, impedance, 1e3)
    assert at_1k == pytest.approx(2e5 * model.filter_gain(1e3, 7.5, 21e3), rel=1e-4)
    assert at_1k / model.filter_gain(1e3, 7.5, 21e3) == pytest.approx(2e5, rel=1e-4)


def test_a_response_that_never_falls_3_db_fails():
    frequency = np.logspace(0, 6, 241)
    flat = np.full_like(frequency, 2e5)
    with pytest.raises(model.ModelError, match="never falls 3 dB below"):
        model.corner_below(frequency, flat, 1e3)
    with pytest.raises(model.ModelError, match="never falls 3 dB above"):
        model.corner_above(frequency, flat, 1e3)


@pytest.mark.parametrize("frequency, magnitude", [
    ([10, 100, 1000], [1, 2]),
    ([10, 1000, 100], [1, 2, 3]),
    ([10, 100, 1000], [1, float("nan"), 3]),
    ([10, 100, 1000], [1, 0, 3]),
])
def test_a_garbled_response_fails(frequency, magnitude):
    with pytest.raises(model.ModelError):
        model.value_at(frequency, magnitude, 50)


def test_a_frequency_outside_the_response_fails():
    frequency, impedance = response("response_fast", "z_ohm")
    with pytest.raises(model.ModelError, match="outside"):
        model.value_at(frequency, impedance, 0.5)


def test_missing_response_record_fails(tmp_path):
    with pytest.raises(measure.RecordError, match="no such record"):
        measure.read_record(str(tmp_path / "gain.txt"), ["gain"])


def test_clip_curve_is_linear_small_and_bounded_large():
    small = np.array([-1e-3, 1e-3])
    assert model.clip_curve(small, 1.5, 1.2, 40.0) == pytest.approx(small, rel=1e-9)
    large = np.array([-100.0, 100.0])
    assert model.clip_curve(large, 1.5, 1.2, 400.0) == pytest.approx([-1.2, 1.5], rel=1e-6)
    assert np.all(np.isfinite(model.clip_curve(np.linspace(-1e3, 1e3, 101), 1.5, 1.2, 400.0)))


def test_clip_curve_uses_each_side_its_own_swing():
    # the lower side clips first: swapping the swings mirrors the curve
    x = np.array([1.3, -1.3])
    y = model.clip_curve(x, 1.5, 1.2, 40.0)
    mirrored = model.clip_curve(-x, 1.2, 1.5, 40.0)
    assert y == pytest.approx(-mirrored)
    assert abs(y[1]) < abs(y[0])


def test_stair_gives_each_step_its_level_and_the_order_back():
    record = measure.read_record(os.path.join(CASES, "clip_stair", "clip.txt"), ["out"])
    levels, thd, peaks = model.step_levels(record["time"], record["out"], 1e3, 3, 7)

    # the lowest steps do not clip, so their levels are the stair's
    assert levels[:2] == pytest.approx([0.75, 0.8], rel=1e-3)
    for drive, level, distortion in zip((0.75, 0.8, 0.84, 0.88, 0.92, 1.0, 1.3), levels, thd):
        expected = model.curve_thd(drive * math.sqrt(2), 1.5, 1.2, 40.0)
        assert distortion == pytest.approx(expected[0], rel=0.02, abs=1e-4)
        assert level == pytest.approx(expected[1], rel=1e-3)

    # the last step reaches both rails, and the order comes back from the 1 % point
    assert peaks[-1][0] - 1.2 == pytest.approx(1.5, rel=0.02)
    assert 1.2 - peaks[-1][1] == pytest.approx(1.2, rel=0.02)
    level_1pct = measure.level_at_thd(levels, thd, 1.0)
    assert level_1pct == pytest.approx(model.curve_level_at_thd(1.5, 1.2, 40.0), rel=0.01)
    assert model.clip_order(level_1pct, 1.5, 1.2) == pytest.approx(40.0, rel=0.15)


def test_sharper_curve_reaches_1_percent_higher():
    assert model.curve_level_at_thd(1.5, 1.2, 10.0) < model.curve_level_at_thd(1.5, 1.2, 40.0)
    assert model.curve_level_at_thd(1.5, 1.2, 40.0) < model.curve_level_at_thd(1.5, 1.2, 160.0)


def test_stair_of_the_wrong_length_fails():
    record = measure.read_record(os.path.join(CASES, "clip_stair", "clip.txt"), ["out"])
    with pytest.raises(model.ModelError, match="steps end at"):
        model.step_levels(record["time"], record["out"], 1e3, 3, 8)
    with pytest.raises(model.ModelError, match="steps end at"):
        model.step_levels(record["time"], record["out"], 1e3, 3, 6)


def test_no_order_reaches_an_impossible_level():
    with pytest.raises(model.ModelError, match="no clip order"):
        model.clip_order(1.5, 1.5, 1.2)


def test_garbled_stair_fails():
    with pytest.raises(measure.RecordError, match="not a number"):
        measure.read_record(os.path.join(CASES, "garbled", "thd.txt"), ["out"])
