#!/usr/bin/env python3
"""KOKSA record measurements"""

import math
import os
import sys

import numpy as np


# a level between vss and the lowest dvdd, 1.08 V
LOGIC_THRESHOLD = 0.5


class RecordError(Exception):
    pass


def read_record(path, columns, min_rows=16):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such record")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise RecordError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise RecordError(f"{path}:{number}: not a number: {line.strip()}") from None
    missing = [name for name in columns if name not in header]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} (has {' '.join(header)})")
    if len(rows) < min_rows:
        raise RecordError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: non-finite value")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return {name: data[:, header.index(name)] for name in header}


def window(time, values, frequency, periods, points_per_period=256):
    """Resample the last whole periods of a record onto a uniform grid."""
    span = periods / frequency
    end = time[-1]
    start = end - span
    if start < time[0] - 1e-12 * span:
        raise RecordError(f"record spans {time[-1] - time[0]:.4g} s, {periods} periods need {span:.4g} s")
    count = periods * points_per_period
    grid = start + span * np.arange(count) / count
    return grid, np.interp(grid, time, values)


def phasor(time, values, frequency, periods, harmonic=1):
    """Complex amplitude of one harmonic over the last whole periods."""
    grid, samples = window(time, values, frequency, periods)
    rotation = np.exp(-2j * math.pi * harmonic * frequency * grid)
    return 2.0 * np.mean(samples * rotation)


def gain_db(time, output, source, frequency, periods):
    """Gain from source to output at the tone, in dB."""
    denominator = abs(phasor(time, source, frequency, periods))
    if denominator == 0.0:
        raise RecordError("source record carries no tone")
    return 20.0 * math.log10(abs(phasor(time, output, frequency, periods)) / denominator)


def fit_tone(time, values, frequency, periods, harmonics=9):
    """Least-squares fit of an offset, a ramp and harmonics 1 to N over the last whole periods.

    Returns the ramp's change across the window and the complex amplitude of each harmonic.
    """
    grid, samples = window(time, values, frequency, periods)
    centred = grid - grid.mean()
    columns = [np.ones_like(grid), centred]
    for order in range(1, harmonics + 1):
        angle = 2 * math.pi * order * frequency * grid
        columns += [np.cos(angle), np.sin(angle)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    ramp = solution[1] * (grid[-1] - grid[0] + (grid[1] - grid[0]))
    amplitudes = [complex(solution[2 * order], -solution[2 * order + 1]) for order in range(1, harmonics + 1)]
    return ramp, amplitudes


def thd_pct(time, values, frequency, periods, harmonics=9):
    """Total harmonic distortion over harmonics 2 to N, in percent of the fundamental, with the ramp removed."""
    _, amplitudes = fit_tone(time, values, frequency, periods, harmonics)
    fundamental = abs(amplitudes[0])
    if fundamental == 0.0:
        raise RecordError("record carries no tone")
    power = sum(abs(amplitude) ** 2 for amplitude in amplitudes[1:])
    return 100.0 * math.sqrt(power) / fundamental


def tone_rms(time, values, frequency, periods):
    """RMS of the fundamental."""
    return abs(phasor(time, values, frequency, periods)) / math.sqrt(2.0)


def mean_between(time, values, start, end):
    """Time average over [start, end] by the trapezoid rule."""
    if start < time[0] or end > time[-1] or end <= start:
        raise RecordError(f"window {start:.4g} to {end:.4g} s lies outside the record")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, values)
    return np.trapezoid(samples, grid) / (end - start)


def settle_time(time, values, target, band):
    """First time after which the record stays within band of target; None if it never does."""
    outside = np.nonzero(np.abs(values - target) > band)[0]
    if outside.size == 0:
        return time[0]
    last = outside[-1]
    if last == time.size - 1:
        return None
    return time[last + 1]


def crossings(time, values, level, rising):
    """Times at which a record crosses level upward (rising) or downward."""
    above = values > level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    return time[edges + 1]


def window_figures(time, out, reference, fast, supply, trigger, band=10e-3, exit_before=1e-3, exit_after=2e-3):
    """Settling from a trigger through the fast window, and the step of out's mean when it ends."""
    figures = {}
    errors = []

    # judge the window at the level shifter's output
    half = supply / 2
    opens = crossings(time, fast - half, 0.0, True)
    closes = crossings(time, fast - half, 0.0, False)
    opens = opens[opens >= trigger - 1e-3]
    if opens.size == 0 or closes.size == 0 or closes[-1] <= opens[0]:
        errors.append("the fast window does not open and close after the trigger")
        return figures, errors
    if fast[-1] > 0.1:
        errors.append(f"fast ends at {fast[-1]:.3f} V, not at vss")
    end_of_window = closes[-1]
    figures["window_ms"] = (end_of_window - opens[0]) * 1e3

    # time until out stays within the band of vref
    after = time >= trigger
    error = out[after] - reference[after]
    settled = settle_time(time[after], error, 0.0, band)
    if settled is None:
        print(f"koksa_measure: out ends {abs(error[-1]) * 1e3:.2f} mV from vref; settle_ms is the record's length")
        settled = time[-1]
    figures["settle_ms"] = (settled - trigger) * 1e3

    # step of the mean when the window ends, against the mean at the record's end
    before = mean_between(time, out, end_of_window - exit_before, end_of_window)
    final = mean_between(time, out, time[-1] - exit_after, time[-1])
    figures["exit_mv"] = abs(final - before) * 1e3
    figures["end_err_mv"] = abs(out[-1] - reference[-1]) * 1e3
    return figures, errors


def window_record(run_dir):
    """Figures of the window bench from its record, triggered by settle or by pd's release."""
    record = read_record(os.path.join(run_dir, "window.txt"), ["out", "reference", "fast", "pd", "settle", "power", "supply"])
    time = record["time"]
    supply = record["supply"][-1]
    settles = crossings(time, record["settle"], LOGIC_THRESHOLD, True)
    releases = crossings(time, record["power"], LOGIC_THRESHOLD, False)
    triggers = [t for t in np.concatenate((settles, releases)) if t > 2e-6]
    if len(triggers) != 1:
        raise RecordError(f"{len(triggers)} triggers in the record, one expected")

    # With a tone on the microphone, judge the output's mean over each period of the tone.
    out = record["out"]
    tone = os.environ.get("SIGNOFF_TONE_MV")
    if tone and parse_si(tone) > 0:
        out = period_mean(time, out, 1e-3)
    return window_figures(time, out, record["reference"], record["fast"], supply, triggers[0])


def period_mean(time, values, period, points=64):
    """Mean of a record over the period that ends at each of its points."""
    step = period / points
    grid = np.arange(time[0], time[-1] + step / 2, step)
    sampled = np.interp(grid, time, values)
    sums = np.concatenate(([0.0], np.cumsum(sampled)))
    means = np.empty_like(sampled)
    means[:points] = sums[1:points + 1] / np.arange(1, points + 1)
    means[points:] = (sums[points + 1:] - sums[1:-points]) / points
    return np.interp(time, grid, means)


def window_end(time, fast, supply):
    """Time at which the fast window last closes at the level shifter's output, or None."""
    closes = crossings(time, fast - supply / 2, 0.0, False)
    return closes[-1] if closes.size else None


def function_figures(run_dir, vref=1.2, imic=None, frequency=1e3, periods=10, band=10e-3, window=True):
    """Figures of the function bench from its cold-start and warm records, with or without the window."""
    figures = {}
    errors = []

    # judge the cold start
    cold = read_record(os.path.join(run_dir, "cold.txt"), ["out", "fast", "supply"])
    time = cold["time"]
    end = time[-1]
    cold_mean = mean_between(time, cold["out"], end - 0.02, end)
    figures["vout_err_mv"] = [abs(cold_mean - vref) * 1e3]
    settled = settle_time(time, cold["out"], vref, 0.1)
    if settled is None:
        print("koksa_measure: the output ends more than 100 mV from vref after the cold start", file=sys.stderr)
    else:
        figures["t_settle_ms"] = settled * 1e3

    # time from the supply ramp until out stays within the band, and the window's exit step
    figures["settle_ms"] = []
    figures["exit_mv"] = []
    closed = window_end(time, cold["fast"], cold["supply"][-1])
    if not window:
        if closed is not None:
            errors.append("the fast window opens in a run without it")
    elif closed is None or cold["fast"][-1] > 0.1:
        errors.append("the fast window does not close in the cold start")
    else:
        settled = settle_time(time, cold["out"], vref, band)
        if settled is None:
            print(f"koksa_measure: the cold start ends outside {band * 1e3:g} mV; settle_ms is the record's length")
            settled = end
        figures["settle_ms"].append(settled * 1e3)
        before = mean_between(time, cold["out"], closed - 1e-3, closed)
        after = mean_between(time, cold["out"], end - 2e-3, end)
        figures["exit_mv"].append(abs(after - before) * 1e3)

    # measure the gain on the warm run
    warm = read_record(os.path.join(run_dir, "warm.txt"), ["out", "fast", "supply", "source", "imic", "tone"])
    time = warm["time"]
    end = time[-1]
    period = 1.0 / frequency
    first = mean_between(time, warm["out"], end - 20 * period, end - 10 * period)
    last = mean_between(time, warm["out"], end - 10 * period, end)
    drift_mv = abs(last - first) * 1e3
    figures["drift_mv"] = drift_mv
    figures["vout_err_mv"].append(abs(last - vref) * 1e3)
    figures["gain_db"] = gain_db(time, warm["out"], warm["source"], frequency, periods)
    current = abs(mean_between(time, warm["imic"], end - 10 * period, end))
    figures["imic_ua"] = current * 1e6

    # the warm start settles before the tone, and its exit step shows in the tone's mean
    playing = np.nonzero(np.abs(warm["tone"]) > 1e-6)[0]
    closed = window_end(time, warm["fast"], warm["supply"][-1])
    if not window:
        pass
    elif playing.size == 0 or closed is None or closed >= time[playing[0]] or warm["fast"][-1] > 0.1:
        errors.append("the fast window does not close before the tone in the warm start")
    else:
        quiet = time < time[playing[0]] - 1e-4
        settled = settle_time(time[quiet], warm["out"][quiet], vref, band)
        if settled is None:
            print(f"koksa_measure: the warm start is outside {band * 1e3:g} mV when the tone starts; settle_ms is that time")
            settled = time[playing[0]]
        figures["settle_ms"].append(settled * 1e3)
        before = mean_between(time, warm["out"], closed - 1e-3, closed)
        figures["exit_mv"].append(abs(last - before) * 1e3)

    # void the run on a wrong bias or a moving output
    if imic is not None and abs(current - imic) > 0.02 * imic:
        errors.append(f"microphone current {current * 1e6:.3f} uA is more than 2 % from {imic * 1e6:.3f} uA")
    if drift_mv > 2.0:
        errors.append(f"mean output drifts {drift_mv:.3f} mV over the last 20 periods")
    return figures, errors


def thd_figures(run_dir, frequency=1e3, periods=10, drift_limit=2e-3):
    """Figures of the THD bench from its record; a record whose mean moves more than drift_limit is void."""
    record = read_record(os.path.join(run_dir, "thd.txt"), ["out"])
    ramp, _ = fit_tone(record["time"], record["out"], frequency, periods)
    figures = {
        "thd_pct": thd_pct(record["time"], record["out"], frequency, periods),
        "vout_mvrms": tone_rms(record["time"], record["out"], frequency, periods) * 1e3,
        "drift_mv": ramp * 1e3,
    }
    errors = []
    if abs(ramp) > drift_limit:
        errors.append(f"mean output drifts {ramp * 1e3:.3f} mV over the {periods} periods that THD reads")
    return figures, errors


def checked_array(values, name):
    """One-dimensional float array of finite values."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise RecordError(f"{name} values are not numbers") from None
    if array.ndim != 1:
        raise RecordError(f"{name} values are not a list")
    if not np.all(np.isfinite(array)):
        raise RecordError(f"non-finite {name} value")
    return array


def thd_sweep(records, frequency=1e3, periods=10, harmonics=9):
    """Fundamental in Vrms and THD in percent of each record in a level sweep, one record per level.

    A record is a run folder holding thd.txt or the path of a record file, with columns time and out.
    """
    if isinstance(records, str):
        records = [records]
    if not records:
        raise RecordError("the THD sweep holds no record")
    levels = []
    distortion = []
    for record in records:
        path = os.path.join(record, "thd.txt") if os.path.isdir(record) else record
        data = read_record(path, ["out"])
        levels.append(tone_rms(data["time"], data["out"], frequency, periods))
        distortion.append(thd_pct(data["time"], data["out"], frequency, periods, harmonics))
    return np.array(levels), np.array(distortion)


def level_at_thd(levels_vrms, thd_pct, target_pct=1.0):
    """Output level in Vrms at which THD first reaches target_pct, with log THD interpolated against level."""
    levels = checked_array(levels_vrms, "level")
    distortion = checked_array(thd_pct, "THD")
    if levels.size != distortion.size:
        raise RecordError(f"{levels.size} levels but {distortion.size} THD values")
    if levels.size < 2:
        raise RecordError(f"a THD sweep needs two levels, it has {levels.size}")
    if not (math.isfinite(target_pct) and target_pct > 0):
        raise RecordError(f"THD target {target_pct} % is not positive")
    if np.any(levels <= 0) or np.any(distortion <= 0):
        raise RecordError("every level and THD of the sweep must be positive")

    # sort the sweep by level
    order = np.argsort(levels, kind="stable")
    levels = levels[order]
    distortion = distortion[order]
    repeated = levels[1:][np.diff(levels) == 0]
    if repeated.size:
        raise RecordError(f"level {repeated[0]:.6g} Vrms appears twice in the sweep")

    # bracket the first crossing
    if distortion[0] >= target_pct:
        raise RecordError(f"THD is {distortion[0]:.4g} % at the lowest level {levels[0]:.4g} Vrms, "
                          f"already at or above {target_pct:.4g} %")
    reached = np.nonzero(distortion >= target_pct)[0]
    if reached.size == 0:
        raise RecordError(f"THD stays below {target_pct:.4g} % up to {levels[-1]:.4g} Vrms")
    upper = reached[0]
    lower = upper - 1

    # interpolate log THD between the bracketing levels
    fraction = math.log(target_pct / distortion[lower]) / math.log(distortion[upper] / distortion[lower])
    return float(levels[lower] + fraction * (levels[upper] - levels[lower]))


def read_assignments(path):
    """Read the name = value lines that ngspice's print writes."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such record")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, equals, text = line.partition("=")
            try:
                if not equals:
                    raise ValueError
                values[name.strip()] = float(text)
            except ValueError:
                raise RecordError(f"{path}:{number}: not a name = number line: {line.strip()}") from None
    return values


def noise_contributors(values, count=10):
    """Largest output noise generators, one total for each device, in uVrms."""
    if "onoise_total" not in values:
        raise RecordError("no onoise_total in the noise record")
    prefix = "onoise_total_"
    names = [name for name in values if name.startswith(prefix)]

    # keep device totals, whose names head their mechanisms' names
    devices = [name for name in names if any(other.startswith(name + "_") for other in names)]
    if not devices:
        raise RecordError("the noise record names no device")
    ranked = sorted(devices, key=lambda name: values[name], reverse=True)
    summed = math.sqrt(sum(values[name] ** 2 for name in devices))
    total = values["onoise_total"]
    if abs(summed - total) > 0.05 * total:
        raise RecordError(f"device totals add up to {summed:.4g} V, onoise_total is {total:.4g} V")
    return [(name[len(prefix):], values[name] * 1e6) for name in ranked[:count]], total * 1e6


def device_shares(values, part):
    """Output noise of each device whose name contains part, in uVrms, with its mechanisms."""
    prefix = "onoise_total_"
    names = [name[len(prefix):] for name in values if name.startswith(prefix)]
    devices = [name for name in names if part in name and any(other.startswith(name + "_") for other in names)]
    if not devices:
        raise RecordError(f"the noise record names no device with {part} in its name")
    shares = []
    for device in sorted(devices):
        mechanisms = {
            name[len(device) + 1:]: values[prefix + name] * 1e6
            for name in names if name.startswith(device + "_")
        }
        shares.append((device, values[prefix + device] * 1e6, mechanisms))
    return shares


def checked_density(frequency, density, f_low, f_high):
    """Frequency in Hz and density in V/rtHz as .noise prints them, and a band inside them."""
    frequency = checked_array(frequency, "frequency")
    density = checked_array(density, "density")
    if frequency.size != density.size:
        raise RecordError(f"{frequency.size} frequencies but {density.size} densities")
    if frequency.size < 2:
        raise RecordError(f"a noise density needs two points, it has {frequency.size}")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise RecordError("frequencies must be positive and increase")
    if np.any(density < 0):
        raise RecordError("negative noise density")
    if not (math.isfinite(f_low) and math.isfinite(f_high) and 0 < f_low < f_high):
        raise RecordError(f"band {f_low} to {f_high} Hz is empty")
    return frequency, density


def segment_power(f_start, f_end, power_start, power_end, low, high):
    """Integral over [low, high] of a power density that follows a power law from one point to the next."""
    # interpolate linearly next to a zero, which has no logarithm
    if power_start == 0.0 or power_end == 0.0:
        edges = np.interp([low, high], [f_start, f_end], [power_start, power_end])
        return 0.5 * (edges[0] + edges[1]) * (high - low)
    slope = math.log(power_end / power_start) / math.log(f_end / f_start)
    at_low = power_start * (low / f_start) ** slope
    span = math.log(high / low)
    exponent = (slope + 1.0) * span
    if abs(exponent) < 1e-12:
        return at_low * low * span
    return at_low * low * span * math.expm1(exponent) / exponent


def density_rms(frequency, density, f_low, f_high):
    """RMS in V of a noise density in V/rtHz over [f_low, f_high], with the power density interpolated log-log."""
    frequency, density = checked_density(frequency, density, f_low, f_high)

    # accept band edges that differ from the end points by rounding only
    slack = 1e-9
    if f_low < frequency[0] * (1 - slack) or f_high > frequency[-1] * (1 + slack):
        raise RecordError(f"band {f_low:.4g} to {f_high:.4g} Hz is not covered by the points "
                          f"from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    low = max(f_low, frequency[0])
    high = min(f_high, frequency[-1])

    # integrate segment by segment
    power = density ** 2
    total = 0.0
    for index in range(frequency.size - 1):
        start = max(frequency[index], low)
        end = min(frequency[index + 1], high)
        if end > start:
            total += segment_power(frequency[index], frequency[index + 1], power[index], power[index + 1], start, end)
    return math.sqrt(total)


def record_noise_rms(time, values, f_low, f_high, bins=4):
    """RMS in V of a uniformly sampled record inside [f_low, f_high], from its Hann-windowed spectrum.

    The record must be long enough for f_low to lie at least bins spectral lines above zero.
    """
    time = checked_array(time, "time")
    values = checked_array(values, "record")
    if time.size != values.size:
        raise RecordError(f"{time.size} time points but {values.size} values")
    if time.size < 16:
        raise RecordError(f"only {time.size} samples")
    if not (math.isfinite(f_low) and math.isfinite(f_high) and 0 < f_low < f_high):
        raise RecordError(f"band {f_low} to {f_high} Hz is empty")

    # check the time step
    # Allow 0.1 % of the step because the printed time carries ten digits only.
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.max(np.abs(np.diff(time) - step)) > 1e-3 * step:
        raise RecordError("time step is not uniform, resample the record first")
    rate = 1.0 / step
    resolution = rate / time.size
    if f_high > rate / 2 * (1 + 1e-9):
        raise RecordError(f"band edge {f_high:.4g} Hz lies above the Nyquist frequency {rate / 2:.4g} Hz")
    if f_low < bins * resolution:
        raise RecordError(f"a record of {time[-1] - time[0]:.4g} s resolves {resolution:.4g} Hz, "
                          f"too coarse for a band from {f_low:.4g} Hz")

    # take the one-sided power density of the windowed record
    taper = np.hanning(time.size)
    spectrum = np.fft.rfft((values - values.mean()) * taper)
    power = 2.0 * np.abs(spectrum) ** 2 / (rate * np.sum(taper ** 2))
    power[0] /= 2.0
    if time.size % 2 == 0:
        power[-1] /= 2.0

    # weight each line by the part of its bin inside the band
    centres = np.arange(power.size) * resolution
    overlap = np.minimum(centres + resolution / 2, f_high) - np.maximum(centres - resolution / 2, f_low)
    return math.sqrt(np.sum(power * np.clip(overlap, 0.0, resolution)))


def noise_density_fit(frequency, density, f_low, f_high, f_high_corner):
    """White density in V/rtHz and flicker corner in Hz of a density in V/rtHz over [f_low, f_high].

    The model is density^2 = white^2 * (1 + corner / f) / (1 + (f / f_high_corner)^2).
    """
    frequency, density = checked_density(frequency, density, f_low, f_high)
    if not (math.isfinite(f_high_corner) and f_high_corner > 0):
        raise RecordError(f"low-pass corner {f_high_corner} Hz is not positive")
    inside = (frequency >= f_low) & (frequency <= f_high)
    if np.count_nonzero(inside) < 3:
        raise RecordError(f"only {np.count_nonzero(inside)} points between {f_low:.4g} and {f_high:.4g} Hz")
    frequency = frequency[inside]
    power = density[inside] ** 2
    if np.any(power == 0):
        raise RecordError("zero noise density inside the band")

    # divide out the low-pass and solve for white^2 and white^2 * corner
    # Each row is scaled by its own power so that every point counts alike in relative terms.
    flat = power * (1 + (frequency / f_high_corner) ** 2)
    matrix = np.column_stack((np.ones_like(frequency), 1 / frequency)) / flat[:, None]
    (white_power, flicker_power), *_ = np.linalg.lstsq(matrix, np.ones_like(frequency), rcond=None)
    if white_power <= 0:
        raise RecordError(f"the fit gives a white power of {white_power:.4g} V^2/Hz")
    return math.sqrt(white_power), max(flicker_power / white_power, 0.0)


def dynamic_range_db(level_vrms, noise_vrms):
    """Ratio of a level to a noise, both in Vrms, in dB."""
    for name, value in (("level", level_vrms), ("noise", noise_vrms)):
        if not (math.isfinite(value) and value > 0):
            raise RecordError(f"{name} of {value} Vrms is not positive")
    return 20.0 * math.log10(level_vrms / noise_vrms)


def print_figures(figures):
    for name, value in figures.items():
        for item in (value if isinstance(value, list) else [value]):
            print(f"{name} = {item:.6g}")


def main(argv):
    share = None
    if len(argv) > 3 and argv[1] == "contributors" and argv[2] == "--share":
        share = argv[3]
        argv = argv[:2] + argv[4:]
    if len(argv) < 2 or argv[1] not in ("function", "thd", "level", "contributors", "window"):
        print("usage: koksa_measure.py function|thd|level|contributors|window [--share PART] [RUN_DIR]", file=sys.stderr)
        return 2
    run_dir = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv[1] == "contributors":
            values = read_assignments(os.path.join(run_dir, "contributors.txt"))
            ranked, total = noise_contributors(values)
            for rank, (name, microvolts) in enumerate(ranked, start=1):
                print(f"contributor {rank}: {name} {microvolts:.3f} uVrms")
            figures, errors = {"largest_uvrms": ranked[0][1], "devices_uvrms": total}, []
            if share:
                shares = device_shares(values, share)
                for name, microvolts, mechanisms in shares:
                    parts = ", ".join(f"{mechanism} {value:.3f}" for mechanism, value in sorted(mechanisms.items()))
                    print(f"share {name}: {microvolts:.3f} uVrms ({parts})")
                figures["share_uvrms"] = math.sqrt(sum(microvolts ** 2 for _, microvolts, _ in shares))
        elif argv[1] == "window":
            figures, errors = window_record(run_dir)
        elif argv[1] == "function":
            imic = os.environ.get("SIGNOFF_IMIC")
            window = os.environ.get("SIGNOFF_WINDOW", "1")
            figures, errors = function_figures(run_dir, imic=parse_si(imic) if imic else None,
                                               window=parse_si(window) > 0)
        elif argv[1] == "level" and parse_si(os.environ.get("SIGNOFF_BURST", "0")) > 0:
            print("koksa_measure: a burst run records no tone to measure")
            figures, errors = {}, []
        else:
            frequency = os.environ.get("SIGNOFF_FREQ")
            figures, errors = thd_figures(run_dir, frequency=parse_si(frequency) if frequency else 1e3)
    except RecordError as error:
        print(f"koksa_measure: {error}", file=sys.stderr)
        return 1
    if errors:
        for error in errors:
            print(f"koksa_measure: void run: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def parse_si(text):
    """Read a SPICE number such as 30u."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    lowered = text.strip().lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if lowered.endswith(suffix):
            return float(lowered[: -len(suffix)]) * scale[suffix]
    return float(lowered)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
