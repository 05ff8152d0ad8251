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
