#!/usr/bin/env python3
"""KOKSA model bench"""


import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import koksa_measure as measure  # noqa: E402
import two_pass  # noqa: E402
import koksa_model as model  # noqa: E402

DECKS = ["fast", "servo", "servo_fast", "noise", "clip", "tone"]
SOURCE_RESISTANCE = 20e3
REFERENCE = 1.2
STEP = 1e-6

# the stair of benches/model/clip.spice
CLIP_STEPS = 11
CLIP_STEP_PERIODS = 3
CLIP_ORDERS = (1.0, 400.0)

# output levels of the model's sweep
SWEEP_VRMS = [0.3, 0.5, 0.6, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.2]


BenchError = two_pass.BenchError
environment = two_pass.environment


def simulate(name, run_dir, header, netlist, cells, known):
    """Run one block deck under the corner's header and netlist, from the state of a first pass."""
    top = two_pass.flatten(os.path.join(ROOT, "ip", "koksa.spice"), cells)
    body = top + two_pass.flatten(os.path.join(ROOT, "benches", "model", f"{name}.spice"), cells)
    print(f"model: simulating {name}", flush=True)
    try:
        _, state = two_pass.run(run_dir, name, f"KOKSA model parameters, {name}", body, header, netlist, known)
    except BenchError as error:
        raise BenchError(f"{name}: {error.args[0]}") from error
    return state


def parameters(run_dir):
    """Model parameters from the block simulations."""
    fast = measure.read_record(os.path.join(run_dir, "fast.txt"), ["z_ohm"])
    servo = measure.read_record(os.path.join(run_dir, "servo.txt"), ["gain"])
    servo_fast = measure.read_record(os.path.join(run_dir, "servo_fast.txt"), ["gain"])
    noise = measure.read_record(os.path.join(run_dir, "noise.txt"), ["density"])
    clip = measure.read_record(os.path.join(run_dir, "clip.txt"), ["out"])

    # corners and gain
    f_low = model.corner_below(servo["frequency"], servo["gain"], 1e3)
    f_low_fast = model.corner_below(servo_fast["frequency"], servo_fast["gain"], 1e3)
    f_high = model.corner_above(fast["frequency"], fast["z_ohm"], 1e3)
    z_1k = model.value_at(fast["frequency"], fast["z_ohm"], 1e3)
    rf = z_1k / model.filter_gain(1e3, f_low, f_high)

    # Fit the density's shape, then scale it to the transistors' noise in the band, because the fit
    # weighs every frequency alike while the band's power sits mostly at its top. A servo that
    # rings falls faster than 1/f below 1 kHz and leaves no white part to fit there, so the fit
    # then takes 1 to 10 kHz alone.
    try:
        white, corner = measure.noise_density_fit(noise["frequency"], noise["density"], 100.0, 10e3, f_high)
    except measure.RecordError as error:
        print(f"model: {error}, fitting from 1 kHz", flush=True)
        white, corner = measure.noise_density_fit(noise["frequency"], noise["density"], 1e3, 10e3, f_high)
    grid = np.geomspace(100.0, 10e3, 201)
    fitted = white * np.sqrt((1 + corner / grid) / (1 + (grid / f_high) ** 2))
    transistor_noise = measure.density_rms(noise["frequency"], noise["density"], 100.0, 10e3)
    white *= transistor_noise / measure.density_rms(grid, fitted, 100.0, 10e3)

    # clip curve, from the stair's steps and the rails that its last step reaches
    levels, thd, peaks = model.step_levels(clip["time"], clip["out"], 1e3, CLIP_STEP_PERIODS, CLIP_STEPS)
    write_table(os.path.join(run_dir, "stair.txt"), levels, thd)
    level_1pct = measure.level_at_thd(levels, thd, 1.0)
    swing_pos = peaks[-1][0] - REFERENCE
    swing_neg = REFERENCE - peaks[-1][1]

    # Take the nearest end of the order's range where no curve through these rails reaches 1 % THD
    # at the stair's level, as on a servo fast enough to recentre the output while it clips. The
    # model's own 1 % level is printed beside the transistors', so the difference shows.
    try:
        order = model.clip_order(level_1pct, swing_pos, swing_neg, CLIP_ORDERS[0], CLIP_ORDERS[1])
    except model.ModelError as error:
        hardest = model.curve_level_at_thd(swing_pos, swing_neg, CLIP_ORDERS[1])
        order = CLIP_ORDERS[1] if level_1pct > hardest else CLIP_ORDERS[0]
        print(f"model: {error}; clip order set to {order:g}", flush=True)

    return {
        "rf_ohm": rf,
        "rs_ohm": SOURCE_RESISTANCE,
        "f_low_hz": f_low,
        "f_low_fast_hz": f_low_fast,
        "f_high_hz": f_high,
        "swing_pos_v": swing_pos,
        "swing_neg_v": swing_neg,
        "clip_order": order,
        "noise_white_vrthz": white,
        "noise_corner_hz": corner,
    }, level_1pct, transistor_noise


def write_table(path, levels, thd):
    """Keep a THD sweep for the datasheet's plot."""
    with open(path, "w") as handle:
        handle.write("level_vrms thd_pct\n")
        for level, distortion in zip(levels, thd):
            handle.write(f"{level:.9e} {distortion:.9e}\n")


def transistor_tone(run_dir):
    """Source and output amplitudes of the transistors' 1 kHz tone."""
    record = measure.read_record(os.path.join(run_dir, "tone.txt"), ["out", "source"])
    _, out = measure.fit_tone(record["time"], record["out"], 1e3, 10)
    _, source = measure.fit_tone(record["time"], record["source"], 1e3, 10)
    return abs(source[0]), abs(out[0])


def main():
    try:
        run_dir = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        # the block decks share one bias, so each starts from the state of the one before
        cells = two_pass.netlist_cells(netlist)
        state = None
        for name in DECKS:
            state = simulate(name, run_dir, header, netlist, cells, state)
        values, transistor_1pct, transistor_noise = parameters(run_dir)
        source_v, out_v = transistor_tone(run_dir)
        driver = model.Driver(os.path.join(ROOT, "model"), run_dir, values, STEP)

        # model against the transistors at 1 kHz
        print(f"model: running the 1 kHz tone at {source_v * 1e3:.4f} mV on the source", flush=True)
        out_model = driver.tone_amplitude(source_v, 1e3)
        err_db = abs(20 * math.log10(out_model / out_v))

        # dynamic range from a level sweep and a noise record
        print("model: sweeping the level", flush=True)
        levels, thd = driver.level_sweep([level * math.sqrt(2) / (values["rf_ohm"] / SOURCE_RESISTANCE)
                                          for level in SWEEP_VRMS], 1e3)
        write_table(os.path.join(run_dir, "sweep.txt"), levels, thd)
        level_1pct = measure.level_at_thd(levels, thd, 1.0)
        print("model: recording noise", flush=True)
        noise_v = driver.noise_rms(100.0, 10e3)
        dr_db = measure.dynamic_range_db(level_1pct, noise_v)
    except (BenchError, measure.RecordError, model.ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # figures
    figures = {
        "err_db": err_db,
        "dr_db": dr_db,
        "out_transistors_mv": out_v * 1e3,
        "out_model_mv": out_model * 1e3,
        "rf_kohm": values["rf_ohm"] / 1e3,
        "f_low_hz": values["f_low_hz"],
        "f_low_fast_hz": values["f_low_fast_hz"],
        "f_high_khz": values["f_high_hz"] / 1e3,
        "swing_pos_mv": values["swing_pos_v"] * 1e3,
        "swing_neg_mv": values["swing_neg_v"] * 1e3,
        "clip_order": values["clip_order"],
        "noise_white_nvrthz": values["noise_white_vrthz"] * 1e9,
        "noise_corner_hz": values["noise_corner_hz"],
        "level_1pct_mvrms": level_1pct * 1e3,
        "level_1pct_transistors_mvrms": transistor_1pct * 1e3,
        "vn_model_uvrms": noise_v * 1e6,
        "vn_transistors_uvrms": transistor_noise * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
