"""Record measurements against records with known answers"""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import koksa_measure as measure  # noqa: E402


def case(*parts):
    return os.path.join(CASES, *parts)


def test_thd_of_known_harmonics():
    figures, errors = measure.thd_figures(case("thd_known"))
    assert not errors
    assert figures["thd_pct"] == pytest.approx(math.hypot(1.0, 0.5), abs=0.005)
    assert figures["vout_mvrms"] == pytest.approx(500 / math.sqrt(2), rel=1e-4)


@pytest.mark.parametrize("name, ramp_mv", [("thd_rising", 1.9), ("thd_falling", -1.9)])
def test_thd_of_known_harmonics_on_a_ramp_in_either_sign(name, ramp_mv):
    figures, errors = measure.thd_figures(case(name))
    assert not errors
    assert figures["thd_pct"] == pytest.approx(0.02, abs=0.001)
    assert figures["drift_mv"] == pytest.approx(ramp_mv, abs=0.01)

    # a plain DFT over the same record reads the ramp as distortion
    record = measure.read_record(case(name, "thd.txt"), ["out"])
    plain = [abs(measure.phasor(record["time"], record["out"], 1e3, 10, order)) for order in range(1, 10)]
    plain_pct = 100 * math.sqrt(sum(value ** 2 for value in plain[1:])) / plain[0]
    assert abs(plain_pct - 0.02) > 0.004


def test_drifting_thd_record_voids_the_run():
    figures, errors = measure.thd_figures(case("thd_drifting"))
    assert figures["drift_mv"] == pytest.approx(-4.0, abs=0.01)
    assert any("drifts -4.000 mV" in error for error in errors)


def test_gain_of_known_tone_and_its_swap():
    record = measure.read_record(case("function_good", "warm.txt"), ["out", "source"])
    forward = measure.gain_db(record["time"], record["out"], record["source"], 1e3, 10)
    backward = measure.gain_db(record["time"], record["source"], record["out"], 1e3, 10)
    assert forward == pytest.approx(20.0, abs=0.01)
    assert backward == pytest.approx(-20.0, abs=0.01)


def test_function_figures_of_a_good_run():
    figures, errors = measure.function_figures(case("function_good"), imic=30e-6)
    assert not errors
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["t_settle_ms"] == pytest.approx(50 * math.log(0.8 / 0.096), abs=1.0)
    assert figures["vout_err_mv"][0] == pytest.approx(4.0, abs=0.05)
    assert figures["vout_err_mv"][1] == pytest.approx(2.0, abs=0.05)
    assert figures["imic_ua"] == pytest.approx(30.0, rel=1e-6)


def test_window_figures_of_a_good_run():
    figures, errors = measure.function_figures(case("function_good"), imic=30e-6)
    assert not errors
    assert figures["settle_ms"][0] == pytest.approx(50 * math.log(0.8 / 0.006), abs=1.5)
    assert figures["settle_ms"][1] == pytest.approx(2 * math.log(0.299 / 0.009), abs=0.1)
    assert figures["exit_mv"][0] == pytest.approx(800 * math.exp(-20.2 / 50), abs=5.0)
    assert figures["exit_mv"][1] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("name, second", [("function_late", -0.5), ("function_early", 0.8)])
def test_settle_time_takes_the_last_excursion_in_either_order(name, second):
    figures, errors = measure.function_figures(case(name), imic=30e-6)
    assert not errors
    residue = 0.004 + (0.8 if second < 0 else -0.5) * math.exp(-0.3 / 0.05)
    expected = 300 + 50 * math.log(abs(second) / (0.1 - math.copysign(residue, second)))
    assert figures["t_settle_ms"] == pytest.approx(expected, abs=1.0)


def test_drifting_mean_voids_the_run():
    _, errors = measure.function_figures(case("function_drift"), imic=30e-6)
    assert any("drifts" in error for error in errors)


def test_wrong_bias_voids_the_run():
    _, errors = measure.function_figures(case("function_bias"), imic=30e-6)
    assert any("microphone current" in error for error in errors)


def test_garbled_record_fails():
    with pytest.raises(measure.RecordError, match="not a number"):
        measure.thd_figures(case("garbled"))


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.RecordError, match="no such record"):
        measure.thd_figures(str(tmp_path))


def test_missing_column_fails():
    with pytest.raises(measure.RecordError, match="no column imic"):
        measure.read_record(case("thd_known", "thd.txt"), ["out", "imic"])


def test_short_record_fails():
    time = np.linspace(0, 1e-3, 100)
    with pytest.raises(measure.RecordError, match="periods need"):
        measure.phasor(time, np.sin(2 * np.pi * 1e3 * time), 1e3, 10)


@pytest.mark.parametrize("name, code", [("function_good", 0), ("function_drift", 1), ("garbled", 1),
                                        ("thd_drifting", 1)])
def test_command_line_exit_codes(name, code):
    mode = "function" if name.startswith("function") else "thd"
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "koksa_measure.py"), mode, case(name)],
                            capture_output=True, text=True, env={**os.environ, "SIGNOFF_IMIC": "30u"})
    print(result.stdout, result.stderr)
    assert result.returncode == code
    if code == 0:
        assert "gain_db = 20" in result.stdout
        assert result.stdout.count("vout_err_mv = ") == 2
    else:
        assert result.stdout == ""


def test_spice_numbers():
    assert measure.parse_si("30u") == pytest.approx(30e-6)
    assert measure.parse_si("1.5meg") == pytest.approx(1.5e6)
    assert measure.parse_si("15") == 15.0


@pytest.mark.parametrize("name", ["noise_rising", "noise_falling"])
def test_noise_contributors_rank_devices_in_either_order(name):
    values = measure.read_assignments(case(name, "contributors.txt"))
    ranked, total = measure.noise_contributors(values)
    assert [device for device, _ in ranked] == ["x2.m3", "x1.r2", "x1.m1"]
    assert ranked[0][1] == pytest.approx(12.0)
    assert total == pytest.approx(math.sqrt(12.0 ** 2 + 5.0 ** 2 + 2.0 ** 2))


def test_noise_contributors_that_do_not_add_up_fail():
    values = measure.read_assignments(case("noise_rising", "contributors.txt"))
    values["onoise_total"] *= 2
    with pytest.raises(measure.RecordError, match="add up"):
        measure.noise_contributors(values)


@pytest.mark.parametrize("name", ["noise_rising", "noise_falling"])
def test_device_shares_name_each_mechanism(name):
    values = measure.read_assignments(case(name, "contributors.txt"))
    shares = measure.device_shares(values, ".r")
    assert [device for device, _, _ in shares] == ["x1.r2"]
    device, total, mechanisms = shares[0]
    assert total == pytest.approx(5.0)
    assert mechanisms == {"thermal": pytest.approx(4.0), "flicker": pytest.approx(3.0)}


def test_device_shares_of_an_absent_device_fail():
    values = measure.read_assignments(case("noise_rising", "contributors.txt"))
    with pytest.raises(measure.RecordError, match="no device with xr_sink"):
        measure.device_shares(values, "xr_sink")


def test_noise_record_without_total_fails():
    values = measure.read_assignments(case("noise_rising", "contributors.txt"))
    del values["onoise_total"]
    with pytest.raises(measure.RecordError, match="no onoise_total"):
        measure.noise_contributors(values)


def test_garbled_noise_record_fails(tmp_path):
    path = tmp_path / "contributors.txt"
    path.write_text("onoise_total = 1e-6\nonoise_total_x1.m1 = one\n")
    with pytest.raises(measure.RecordError, match="not a name = number"):
        measure.read_assignments(str(path))


def power_law_sweep():
    # THD of exactly 1 % at 0.85 Vrms, rising as the sixth power of level
    levels = np.round(np.arange(0.3, 1.25, 0.1), 3)
    return levels, (levels / 0.85) ** 6


def test_level_at_thd_of_a_power_law_sweep():
    levels, thd = power_law_sweep()
    level = measure.level_at_thd(levels, thd)
    print(f"1 % THD at {level:.5f} Vrms")
    assert level == pytest.approx(0.85, rel=0.005)
    assert measure.level_at_thd(levels, thd, target_pct=0.1) == pytest.approx(0.85 * 0.1 ** (1 / 6), rel=0.005)


def test_level_at_thd_ignores_the_order_of_the_points():
    levels, thd = power_law_sweep()
    expected = measure.level_at_thd(levels, thd)
    assert measure.level_at_thd(levels[::-1], thd[::-1]) == expected
    shuffle = np.random.default_rng(7).permutation(levels.size)
    assert measure.level_at_thd(levels[shuffle], thd[shuffle]) == expected
    assert measure.level_at_thd(list(levels[shuffle]), list(thd[shuffle])) == expected


@pytest.mark.parametrize("reverse", [False, True])
def test_level_at_thd_takes_the_lower_of_two_crossings(reverse):
    levels = np.array([0.2, 0.3, 0.4, 0.5, 0.6, 0.7])
    thd = np.array([0.5, 2.0, 0.4, 0.3, 0.5, 4.0])
    if reverse:
        levels, thd = levels[::-1], thd[::-1]
    expected = 0.2 + 0.1 * math.log(1 / 0.5) / math.log(2.0 / 0.5)
    assert measure.level_at_thd(levels, thd) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("levels, thd, message", [
    ([0.3, 0.6, 0.9], [0.1, 0.3, 0.9], "stays below"),
    ([0.3, 0.6, 0.9], [1.0, 2.0, 4.0], "already at or above"),
    ([0.3, 0.6, 0.6, 0.9], [0.1, 0.5, 0.6, 2.0], "appears twice"),
    ([0.3, 0.6, 0.9], [0.1, float("nan"), 2.0], "non-finite"),
    ([0.3, float("inf"), 0.9], [0.1, 0.5, 2.0], "non-finite"),
    ([0.3, 0.6, 0.9], [0.1, 0.0, 2.0], "positive"),
    ([-0.3, 0.6, 0.9], [0.1, 0.5, 2.0], "positive"),
    ([0.6], [2.0], "two levels"),
    ([0.3, 0.6, 0.9], [0.1, 2.0], "levels but"),
])
def test_level_at_thd_rejects_a_bad_sweep(levels, thd, message):
    with pytest.raises(measure.RecordError, match=message):
        measure.level_at_thd(levels, thd)


SWEEP = {0.3: 0.1, 0.6: 0.5, 0.9: 2.0}


def test_thd_sweep_of_known_records():
    names = [case("thd_sweep", f"level_{level}") for level in SWEEP]
    levels, thd = measure.thd_sweep(names, 1e3, 5)
    for level, distortion, (known_level, known_thd) in zip(levels, thd, SWEEP.items()):
        print(f"{level:.5f} Vrms at {distortion:.5f} %")
        assert level == pytest.approx(known_level, rel=1e-3)
        assert distortion == pytest.approx(known_thd, rel=0.01)

    # feed the sweep, files in reverse order, to the level at 1 %
    files = [os.path.join(name, "thd.txt") for name in reversed(names)]
    levels, thd = measure.thd_sweep(files, 1e3, 5)
    assert measure.level_at_thd(levels, thd) == pytest.approx(0.6 + 0.3 * math.log(2) / math.log(4), rel=0.002)


def test_thd_sweep_with_a_missing_or_garbled_record_fails(tmp_path):
    good = case("thd_sweep", "level_0.3")
    with pytest.raises(measure.RecordError, match="no such record"):
        measure.thd_sweep([good, str(tmp_path)], 1e3, 5)
    with pytest.raises(measure.RecordError, match="not a number"):
        measure.thd_sweep([good, case("garbled")], 1e3, 5)
    with pytest.raises(measure.RecordError, match="no record"):
        measure.thd_sweep([], 1e3, 5)


def log_frequencies():
    # ten points a decade from 3 Hz to 300 kHz, so that no point falls on a band edge
    return np.logspace(math.log10(3), math.log10(3e5), 51)


def test_density_rms_of_a_flat_density():
    frequency = log_frequencies()
    rms = measure.density_rms(frequency, np.full_like(frequency, 20e-9), 100.0, 10e3)
    assert rms == pytest.approx(20e-9 * math.sqrt(9900), rel=0.005)


def test_density_rms_of_a_flicker_density():
    frequency = log_frequencies()
    power = 4e-12 / frequency
    rms = measure.density_rms(frequency, np.sqrt(power), 100.0, 10e3)
    assert rms == pytest.approx(math.sqrt(4e-12 * math.log(100)), rel=0.005)

    # check with one point a decade, where only a log-log interpolation stays exact
    decades = np.logspace(0, 6, 7)
    rms = measure.density_rms(decades, np.sqrt(4e-12 / decades), 30.0, 3e3)
    assert rms == pytest.approx(math.sqrt(4e-12 * math.log(100)), rel=1e-9)


def test_density_rms_scales_with_the_density():
    frequency = log_frequencies()
    density = 20e-9 * np.sqrt(1 + 300 / frequency)
    single = measure.density_rms(frequency, density, 100.0, 10e3)
    double = measure.density_rms(frequency, 2 * density, 100.0, 10e3)
    exact = 20e-9 * math.sqrt(9900 + 300 * math.log(100))
    assert single == pytest.approx(exact, rel=0.005)
    assert double == pytest.approx(2 * exact, rel=0.005)
    assert measure.density_rms(frequency, density, 10e3, 20e3) < single


@pytest.mark.parametrize("f_low, f_high, message", [
    (1.0, 10e3, "not covered"),
    (100.0, 1e6, "not covered"),
    (10e3, 100.0, "empty"),
])
def test_density_rms_rejects_a_band_outside_the_points(f_low, f_high, message):
    frequency = log_frequencies()
    with pytest.raises(measure.RecordError, match=message):
        measure.density_rms(frequency, np.full_like(frequency, 20e-9), f_low, f_high)


def test_density_rms_rejects_bad_points():
    frequency = log_frequencies()
    density = np.full_like(frequency, 20e-9)
    with pytest.raises(measure.RecordError, match="increase"):
        measure.density_rms(frequency[::-1], density, 100.0, 10e3)
    with pytest.raises(measure.RecordError, match="negative"):
        measure.density_rms(frequency, np.where(frequency > 1e3, -density, density), 100.0, 10e3)
    density[20] = np.nan
    with pytest.raises(measure.RecordError, match="non-finite"):
        measure.density_rms(frequency, density, 100.0, 10e3)


NOISE_DENSITY = 20e-9


def noise_case():
    return measure.read_record(case("noise_white", "noise.txt"), ["out"])


@pytest.mark.parametrize("f_low, f_high", [(100.0, 10e3), (1e3, 20e3)])
def test_record_noise_rms_of_white_noise(f_low, f_high):
    record = noise_case()
    rms = measure.record_noise_rms(record["time"], record["out"], f_low, f_high)
    expected = NOISE_DENSITY * math.sqrt(f_high - f_low)
    print(f"{rms * 1e6:.4f} uVrms against {expected * 1e6:.4f} uVrms")
    assert rms == pytest.approx(expected, rel=0.05)


def test_record_noise_rms_of_a_tone_in_and_out_of_the_band():
    record = noise_case()
    time = record["time"]
    noise = measure.record_noise_rms(time, record["out"], 100.0, 10e3)
    inside = record["out"] + 0.1 * np.sin(2 * np.pi * 1e3 * time + 0.4)
    assert measure.record_noise_rms(time, inside, 100.0, 10e3) == pytest.approx(0.1 / math.sqrt(2), rel=1e-3)
    outside = record["out"] + 0.1 * np.sin(2 * np.pi * 20e3 * time + 0.4)
    assert measure.record_noise_rms(time, outside, 100.0, 10e3) == pytest.approx(noise, rel=0.01)


def test_record_noise_rms_rejects_a_bad_record():
    record = noise_case()
    time = record["time"].copy()
    values = record["out"]
    with pytest.raises(measure.RecordError, match="Nyquist"):
        measure.record_noise_rms(time, values, 100.0, 30e3)
    with pytest.raises(measure.RecordError, match="too coarse"):
        measure.record_noise_rms(time[:1000], values[:1000], 100.0, 10e3)
    time[4000] += 0.3 * (time[1] - time[0])
    with pytest.raises(measure.RecordError, match="not uniform"):
        measure.record_noise_rms(time, values, 100.0, 10e3)
    with pytest.raises(measure.RecordError, match="non-finite"):
        measure.record_noise_rms(record["time"], np.where(time > 0.1, np.nan, values), 100.0, 10e3)


def fitted_density(frequency, white, corner, low_pass):
    return white * np.sqrt((1 + corner / frequency) / (1 + (frequency / low_pass) ** 2))


@pytest.mark.parametrize("corner", [300.0, 0.0])
def test_noise_density_fit_recovers_white_level_and_corner(corner):
    frequency = log_frequencies()
    density = fitted_density(frequency, 0.2e-6, corner, 20e3)
    white, fitted = measure.noise_density_fit(frequency, density, 100.0, 10e3, 20e3)
    print(f"white {white * 1e9:.4f} nV/rtHz, corner {fitted:.4f} Hz")
    assert white == pytest.approx(0.2e-6, rel=0.01)
    assert fitted == pytest.approx(corner, rel=0.01, abs=0.1)


def test_noise_density_fit_clips_a_negative_corner():
    frequency = np.logspace(2, 4, 21)
    density = fitted_density(frequency, 0.2e-6, -20.0, 20e3)
    white, corner = measure.noise_density_fit(frequency, density, 100.0, 10e3, 20e3)
    assert white == pytest.approx(0.2e-6, rel=0.01)
    assert corner == 0.0


def test_noise_density_fit_rejects_negative_white_power():
    frequency = np.logspace(2, 3.7, 18)
    power = (1e-12 / frequency - 1e-16) / (1 + (frequency / 20e3) ** 2)
    with pytest.raises(measure.RecordError, match="white power"):
        measure.noise_density_fit(frequency, np.sqrt(power), 100.0, 5e3, 20e3)
    with pytest.raises(measure.RecordError, match="points between"):
        measure.noise_density_fit(frequency, np.sqrt(power), 100.0, 150.0, 20e3)


def test_dynamic_range_and_its_swap():
    assert measure.dynamic_range_db(0.85, 20e-6) == pytest.approx(92.57, abs=0.01)
    assert measure.dynamic_range_db(20e-6, 0.85) == pytest.approx(-92.57, abs=0.01)
    with pytest.raises(measure.RecordError, match="not positive"):
        measure.dynamic_range_db(0.85, 0.0)
    with pytest.raises(measure.RecordError, match="not positive"):
        measure.dynamic_range_db(-0.85, 20e-6)


def test_short_table_reads_with_a_lower_row_bound(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("level_vrms thd_pct\n0.8 0.01\n0.9 2.0\n")
    with pytest.raises(measure.RecordError, match="only 2 rows"):
        measure.read_record(str(path), ["thd_pct"])
    table = measure.read_record(str(path), ["thd_pct"], min_rows=2)
    assert list(table["level_vrms"]) == [0.8, 0.9]
    assert list(table["thd_pct"]) == [0.01, 2.0]
