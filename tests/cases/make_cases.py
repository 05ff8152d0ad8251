#!/usr/bin/env python3
"""Record cases for the measurement tests"""

# This script generates every record in tests/cases/. Run it from the project's root:
#   python3 tests/cases/make_cases.py

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
FREQUENCY = 1e3
SUPPLY = 2.8
WINDOW_OPEN = 1.2e-3
WINDOW_CLOSE = 20.7e-3
TONE_START = 0.04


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
    # cold start: decays from each excursion with a 50 ms time constant, window open 1.2 to 20.7 ms
    cold_time = jittered_time(0.0, 0.6, 1e-3, seed=2)
    cold_out = np.full_like(cold_time, 1.2 + 0.004)
    for start, height in cold_excursions:
        after = cold_time >= start
        cold_out[after] += height * np.exp(-(cold_time[after] - start) / 0.05)
    cold_fast = np.where((cold_time > WINDOW_OPEN) & (cold_time < WINDOW_CLOSE), SUPPLY, 0.0)
    write(os.path.join(HERE, name, "cold.txt"), {"time": cold_time, "out": cold_out, "fast": cold_fast,
                                                 "supply": np.full_like(cold_time, SUPPLY)})

    # warm run: 1.5 V decaying to 1.201 V with 2 ms, 3 mV lower after the window with 5 ms, then a
    # tone at 40 ms with a gain of exactly 10 (20 dB), a phase lag, and a slow ramp in the mean
    time = jittered_time(0.0, 0.08, 1e-5, seed=3)
    phase = 2 * np.pi * FREQUENCY * time
    playing = time >= TONE_START
    tone = np.where(playing, 0.01 * np.sin(phase), 0.0)
    source = 0.6 + tone
    out = 1.201 + 0.299 * np.exp(-time / 0.002)
    closed = time >= WINDOW_CLOSE
    out[closed] -= 0.003 * (1.0 - np.exp(-(time[closed] - WINDOW_CLOSE) / 0.005))
    out += np.where(playing, drift * (time - 0.05) / 0.03 + 0.1 * np.sin(phase - 0.2), 0.0)
    fast = np.where((time > WINDOW_OPEN) & (time < WINDOW_CLOSE), SUPPLY, 0.0)
    current = np.full_like(time, imic)
    write(os.path.join(HERE, name, "warm.txt"), {"time": time, "out": out, "fast": fast,
                                                 "supply": np.full_like(time, SUPPLY), "source": source,
                                                 "imic": current, "tone": tone})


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


def sweep_level(level, second, third):
    # tone of the given fundamental rms with second and third harmonics in parts of the fundamental
    time = jittered_time(0.0, 0.006, 8e-6, seed=5)
    phase = 2 * np.pi * FREQUENCY * time
    amplitude = level * np.sqrt(2)
    out = 1.2 + amplitude * (np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.cos(3 * phase))
    write(os.path.join(HERE, "thd_sweep", f"level_{level}", "thd.txt"), {"time": time, "out": out})


def white_noise(name="noise_white", density=20e-9, rate=50e3, count=8000, seed=4):
    # Gaussian noise of a one-sided density in V/rtHz, sampled uniformly on a 1.2 V bias
    generator = np.random.default_rng(seed)
    time = np.arange(count) / rate
    out = 1.2 + generator.normal(0.0, density * np.sqrt(rate / 2), count)
    write(os.path.join(HERE, name, "noise.txt"), {"time": time, "out": out})


def response(name, column, gain, f_low, f_high, start=0.1, stop=1e6):
    # first-order high-pass and low-pass, 40 points a decade as the model bench's .ac writes them
    frequency = np.logspace(np.log10(start), np.log10(stop), int(40 * np.log10(stop / start)) + 1)
    magnitude = gain * (frequency / f_low) / np.hypot(1, frequency / f_low) / np.hypot(1, frequency / f_high)
    write(os.path.join(HERE, name, f"{column}.txt"), {"frequency": frequency, column: magnitude})


def clip_stair(name="clip_stair", levels=(0.75, 0.8, 0.84, 0.88, 0.92, 1.0, 1.3), swing_pos=1.5,
               swing_neg=1.2, order=40.0, step=2e-6):
    # stepped 1 kHz tone through the model's clip curve, three periods a step, around 1.2 V
    time = np.arange(int(round(3e-3 * len(levels) / step)) + 1) * step
    level = np.array(levels)[np.minimum((time * FREQUENCY / 3).astype(int), len(levels) - 1)]
    linear = level * np.sqrt(2) * np.sin(2 * np.pi * FREQUENCY * time)
    ratio = np.abs(linear) / np.where(linear >= 0, swing_pos, swing_neg)
    larger = np.maximum(ratio, 1.0)
    out = 1.2 + linear / (larger * (1 + (np.minimum(ratio, 1.0) / larger) ** order) ** (1 / order))
    write(os.path.join(HERE, name, "clip.txt"), {"time": time, "out": out})


# an operating point with node voltages, an internal node and a branch current
STATE = {"v(vdd)": 2.8, "v(out)": 1.1986043219876543, "v(xdut.ctl)": 1.666481234567891,
         "v(n.xdut.xm1.nsg13_hv_nmos#bi)": 0.3, "vsupply#branch": -4.2e-5}


def raw_state(folder, values=STATE, garble=False):
    # Write the state as ngspice does with filetype=ascii. The tests write it into their own
    # folder, because a raw file is simulator output and is not committed.
    path = os.path.join(folder, "op.raw")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    lines = ["Title: KOKSA state case", "Date: -", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(values)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{node}\t{'current' if '#branch' in node else 'voltage'}"
              for index, node in enumerate(values)]
    lines.append("Values:")
    numbers = [f"{value:.15e}" for value in values.values()]
    if garble:
        numbers[2] = "1.2.3"
    lines.append(f" 0\t{numbers[0]}")
    lines += [f"\t{number}" for number in numbers[1:]]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def run_cost(name):
    # a signoff output folder: two command runs with their passes' CPU lines, one with a transient operating point
    runs = {
        ("dc", "tt_sample_1"): "two_pass: run_first1.sp took 4.5 s of CPU\ntwo_pass: run.sp took 1.5 s of CPU\n",
        ("treble", "tt"): "two_pass: run_first1.sp took 4.0 s of CPU\ntwo_pass: run.sp took 300.0 s of CPU\n",
        ("servo", "ff_hot"): "Note: Transient op started\nNote: Transient op finished successfully\n"
                             "Note: Transient op started\ntwo_pass: run.sp took 90.0 s of CPU\n",
    }
    for (bench, run), text in runs.items():
        folder = os.path.join(HERE, name, "spec", bench, run)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "command.log"), "w") as handle:
            handle.write(text)
        with open(os.path.join(folder, "command.log.cmd"), "w") as handle:
            handle.write("cd . && true\n")
    print(f"wrote {name} ({len(runs)} runs)")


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
    sweep_level(0.3, second=0.001, third=0.0)
    sweep_level(0.6, second=0.003, third=0.004)
    sweep_level(0.9, second=0.012, third=0.016)
    white_noise()
    response("response_servo", "gain", 10.0, 7.5, 21e3)
    response("response_fast", "z_ohm", 2e5, 7.5, 21e3, start=1.0)
    clip_stair()
    run_cost("run_cost")
