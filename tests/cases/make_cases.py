#!/usr/bin/env python3
"""Record cases for the measurement tests"""

# This script generates every record in tests/cases/. Run it from the project's root:
#   python3 tests/cases/make_cases.py

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
FREQUENCY = 1e3


def jittered_time(start, end, step, seed):
    """Time points with uneven steps, as a simulator writes them."""
    generator = np.random.default_rng(seed)
    steps = step * (0.5 + generator.random(int(2 * (end - start) / step) + 10))
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < end]
    return np.append(time, end)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    print(f"wrote {os.path.relpath(path, HERE)} ({len(rows)} rows)")


def distorted_sine(name="thd_known", second=0.005, third=0.0025, ramp=0.0):
    # 0.5 V tone with 1 % second and 0.5 % third harmonic by default (THD 1.1180 %), plus a ramp over the last ten periods
    time = jittered_time(0.0, 0.015, 4e-6, seed=1)
    phase = 2 * np.pi * FREQUENCY * time
    out = 1.2 + 0.5 * np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.cos(3 * phase)
    out += ramp * (time - 0.005) / 0.01
    write(os.path.join(HERE, name, "thd.txt"), {"time": time, "out": out})


def function_run(name, imic=30e-6, drift=0.0, cold_excursions=((0.0, 0.8),)):
    # cold start: decays from each excursion with a 50 ms time constant
    cold_time = jittered_time(0.0, 0.6, 1e-3, seed=2)
    cold_out = np.full_like(cold_time, 1.2 + 0.004)
    for start, height in cold_excursions:
        after = cold_time >= start
        cold_out[after] += height * np.exp(-(cold_time[after] - start) / 0.05)
    write(os.path.join(HERE, name, "cold.txt"), {"time": cold_time, "out": cold_out})

    # warm run: gain of exactly 10 (20 dB) with a phase lag, and a slow ramp in the mean
    time = jittered_time(0.57, 0.6, 1e-5, seed=3)
    phase = 2 * np.pi * FREQUENCY * time
    source = 0.6 + 0.01 * np.sin(phase)
    out = 1.2 - 0.002 + drift * (time - 0.57) / 0.03 + 0.1 * np.sin(phase - 0.2)
    current = np.full_like(time, imic)
    write(os.path.join(HERE, name, "warm.txt"), {"time": time, "out": out, "source": source, "imic": current})


def garbled():
    path = os.path.join(HERE, "garbled", "thd.txt")
    time = np.linspace(0.0, 0.015, 200)
    write(path, {"time": time, "out": np.sin(2 * np.pi * FREQUENCY * time)})
    with open(path) as handle:
        lines = handle.readlines()
    lines[100] = lines[100].replace("e", "#", 1)
    with open(path, "w") as handle:
        handle.writelines(lines)
    print("garbled line 101 of garbled/thd.txt")


def noise_record(name, devices):
    # device totals in V with their thermal and flicker parts, and the total they add up to
    lines = [f"onoise_total = {np.sqrt(sum(value ** 2 for value in devices.values())):.10e}"]
    for device, value in devices.items():
        lines.append(f"onoise_total_{device} = {value:.10e}")
        lines.append(f"onoise_total_{device}_thermal = {value * 0.8:.10e}")
        lines.append(f"onoise_total_{device}_flicker = {value * 0.6:.10e}")
    lines.append("inoise_total = 1.0e-06")
    path = os.path.join(HERE, name, "contributors.txt")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {name}/contributors.txt ({len(lines)} lines)")


if __name__ == "__main__":
    distorted_sine()
    distorted_sine("thd_rising", second=1e-4, third=0.0, ramp=1.9e-3)
    distorted_sine("thd_falling", second=1e-4, third=0.0, ramp=-1.9e-3)
    distorted_sine("thd_drifting", ramp=-4e-3)
    function_run("function_good")
    function_run("function_late", cold_excursions=((0.0, 0.8), (0.3, -0.5)))
    function_run("function_early", cold_excursions=((0.0, -0.5), (0.3, 0.8)))
    function_run("function_drift", drift=0.01)
    function_run("function_bias", imic=30.9e-6)
    garbled()
    noise_record("noise_rising", {"x1.m1": 2e-6, "x1.r2": 5e-6, "x2.m3": 12e-6})
    noise_record("noise_falling", {"x2.m3": 12e-6, "x1.r2": 5e-6, "x1.m1": 2e-6})
