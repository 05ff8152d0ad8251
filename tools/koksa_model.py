#!/usr/bin/env python3
"""KOKSA model parameters and model runs"""

import math
import os
import subprocess

import numpy as np

import koksa_measure as measure


class ModelError(Exception):
    pass


def _check_response(frequency, magnitude):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 2 or frequency.size != magnitude.size:
        raise ModelError("a response needs at least two points with one magnitude each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise ModelError("non-finite value in a response")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("response frequencies must be positive and increasing")
    if np.any(magnitude <= 0):
        raise ModelError("response magnitudes must be positive")
    return frequency, magnitude


def value_at(frequency, magnitude, at):
    """Magnitude at one frequency, interpolated on log scales."""
    frequency, magnitude = _check_response(frequency, magnitude)
    if not frequency[0] <= at <= frequency[-1]:
        raise ModelError(f"{at:g} Hz lies outside the response ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(magnitude))))


def _crossing(frequency, magnitude, reference, direction):
    frequency, magnitude = _check_response(frequency, magnitude)
    target = value_at(frequency, magnitude, reference) / math.sqrt(2.0)
    start = int(np.searchsorted(frequency, reference))
    indices = range(start - 1, 0, -1) if direction < 0 else range(start, frequency.size - 1)
    for index in indices:
        near, far = (index, index - 1) if direction < 0 else (index, index + 1)
        if magnitude[near] >= target > magnitude[far]:
            # interpolate log magnitude against log frequency
            fraction = (math.log(target) - math.log(magnitude[near])) / (
                math.log(magnitude[far]) - math.log(magnitude[near]))
            return float(math.exp(math.log(frequency[near])
                                  + fraction * (math.log(frequency[far]) - math.log(frequency[near]))))
    side = "below" if direction < 0 else "above"
    raise ModelError(f"the response never falls 3 dB {side} {reference:g} Hz")


def corner_below(frequency, magnitude, reference=1e3):
    """Highest frequency below reference at which the response is 3 dB under its value there."""
    return _crossing(frequency, magnitude, reference, -1)


def corner_above(frequency, magnitude, reference=1e3):
    """Lowest frequency above reference at which the response is 3 dB under its value there."""
    return _crossing(frequency, magnitude, reference, +1)


def filter_gain(frequency, f_low, f_high):
    """Magnitude of the model's first-order high-pass and low-pass at one frequency."""
    high_pass = (frequency / f_low) / math.hypot(1.0, frequency / f_low)
    low_pass = 1.0 / math.hypot(1.0, frequency / f_high)
    return high_pass * low_pass


def clip_curve(linear, swing_pos, swing_neg, order):
    """The model's soft clip: y = x / (1 + |x/swing|^p)^(1/p), with its own swing on each side."""
    linear = np.asarray(linear, dtype=float)
    ratio = np.abs(linear) / np.where(linear >= 0, swing_pos, swing_neg)

    # divide by the larger of 1 and the ratio first, so that a sharp curve cannot overflow
    larger = np.maximum(ratio, 1.0)
    smaller = np.minimum(ratio, 1.0)
    return linear / (larger * (1.0 + (smaller / larger) ** order) ** (1.0 / order))


def step_levels(time, values, frequency, step_periods, steps, periods=2):
    """Output rms and THD of each step of a tone whose level steps every step_periods periods.

    Each step is read on its last periods, after the step before it has settled.
    """
    if not 0 < periods < step_periods:
        raise ModelError(f"{periods} periods do not fit in a step of {step_periods}")
    length = steps * step_periods / frequency
    if abs(time[-1] - length) > 1e-6 * length:
        raise ModelError(f"the record ends at {time[-1]:.6g} s, {steps} steps end at {length:.6g} s")
    levels, thd, peaks = [], [], []
    for step in range(steps):
        end = (step + 1) * step_periods / frequency
        inside = time <= end * (1 + 1e-9)
        step_time, step_values = time[inside], values[inside]
        levels.append(measure.tone_rms(step_time, step_values, frequency, periods))
        thd.append(measure.thd_pct(step_time, step_values, frequency, periods))
        _, samples = measure.window(step_time, step_values, frequency, periods)
        peaks.append((samples.max(), samples.min()))
    return np.array(levels), np.array(thd), peaks


def curve_thd(amplitude, swing_pos, swing_neg, order, harmonics=9, points=4096):
    """THD in percent and output rms of the clip curve driven by a sine of this peak."""
    angle = 2 * math.pi * np.arange(points) / points
    spectrum = np.fft.rfft(clip_curve(amplitude * np.sin(angle), swing_pos, swing_neg, order)) / (points / 2)
    fundamental = abs(spectrum[1])
    power = np.sum(np.abs(spectrum[2:harmonics + 1]) ** 2)
    return 100.0 * math.sqrt(power) / fundamental, fundamental / math.sqrt(2.0)


def _bisect(function, low, high, count=60, geometric=False):
    """Root of an increasing or decreasing function between low and high."""
    value_low, value_high = function(low), function(high)
    if value_low * value_high > 0:
        return None
    for _ in range(count):
        middle = math.sqrt(low * high) if geometric else 0.5 * (low + high)
        value = function(middle)
        if value * value_low > 0:
            low, value_low = middle, value
        else:
            high = middle
    return 0.5 * (low + high)


def curve_level_at_thd(swing_pos, swing_neg, order, target_pct=1.0):
    """Output rms at which the clip curve's THD reaches target_pct."""
    swing = min(swing_pos, swing_neg)
    amplitude = _bisect(lambda peak: curve_thd(peak, swing_pos, swing_neg, order)[0] - target_pct,
                        0.05 * swing, 20.0 * swing, geometric=True)
    if amplitude is None:
        raise ModelError(f"the clip curve never reaches {target_pct:g} % THD")
    return curve_thd(amplitude, swing_pos, swing_neg, order)[1]


def clip_order(level_1pct, swing_pos, swing_neg, lowest=1.0, highest=400.0):
    """Sharpness that puts the clip curve's 1 % THD point at the transistors' level.

    A sharper curve reaches 1 % at a higher level, so the order is found by bisection.
    """
    order = _bisect(lambda value: curve_level_at_thd(swing_pos, swing_neg, value) - level_1pct,
                    lowest, highest, count=40, geometric=True)
    if order is None:
        low = curve_level_at_thd(swing_pos, swing_neg, lowest)
        high = curve_level_at_thd(swing_pos, swing_neg, highest)
        raise ModelError(f"no clip order from {lowest:g} to {highest:g} puts 1 % THD at {level_1pct:.4g} Vrms "
                         f"(it falls between {low:.4g} and {high:.4g} Vrms)")
    return order


class Driver:
    """Compile and run model/koksa_drive.sv with one set of parameters."""

    def __init__(self, model_dir, run_dir, parameters, step, seed=1):
        self.model_dir = model_dir
        self.run_dir = run_dir
        self.parameters = dict(parameters, step_s=step, noise_seed=seed)
        self.count = 0

    def run(self, tone_v, tone_hz, settle_s, record_s):
        """Record the model's output; returns the record's path."""
        self.count += 1
        name = f"model_{self.count:02d}"
        binary = os.path.join(self.run_dir, f"{name}.vvp")
        record = os.path.join(self.run_dir, f"{name}.txt")
        # record a step and a half more, because the driver leaves out the window's end point
        step = self.parameters["step_s"]
        settings = dict(self.parameters, tone_v=tone_v, tone_hz=tone_hz, settle_s=settle_s,
                        record_s=record_s + 1.5 * step)
        command = ["iverilog", "-g2012", "-o", binary]
        for key, value in settings.items():
            text = str(int(value)) if key == "noise_seed" else f"{float(value):.12e}"
            command.append(f"-Pkoksa_drive.{key}={text}")
        command += [os.path.join(self.model_dir, "koksa.sv"), os.path.join(self.model_dir, "koksa_drive.sv")]
        with open(os.path.join(self.run_dir, f"{name}.log"), "w") as log:
            log.write(" ".join(command) + "\n")
            log.flush()
            if subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
                raise ModelError(f"iverilog failed, see {name}.log")
            if subprocess.run(["vvp", "-n", binary, f"+record={record}"], stdout=log,
                              stderr=subprocess.STDOUT).returncode != 0:
                raise ModelError(f"vvp failed, see {name}.log")
        return record

    def tone_amplitude(self, tone_v, tone_hz, settle_s=0.2, periods=10):
        """Peak of the output's fundamental."""
        data = measure.read_record(self.run(tone_v, tone_hz, settle_s, periods / tone_hz), ["out"])
        _, amplitudes = measure.fit_tone(data["time"], data["out"], tone_hz, periods)
        return abs(amplitudes[0])

    def level_sweep(self, tones_v, tone_hz, settle_s=0.2, periods=10):
        """Output rms and THD in percent for each source amplitude."""
        records = [self.run(tone_v, tone_hz, settle_s, periods / tone_hz) for tone_v in tones_v]
        return measure.thd_sweep(records, tone_hz, periods)

    def noise_rms(self, f_low, f_high, settle_s=0.2, record_s=0.5):
        """Output noise in a band, from a record without a tone."""
        data = measure.read_record(self.run(0.0, 1e3, settle_s, record_s), ["out"])
        return measure.record_noise_rms(data["time"], data["out"], f_low, f_high)
