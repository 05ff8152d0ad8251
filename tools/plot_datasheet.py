#!/usr/bin/env python3
"""KOKSA datasheet plots"""

# Generates doc/plots/*.png from a sign-off run's records.

import os
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

from koksa_measure import RecordError, read_record  # noqa: E402
PLOT_DIR = os.path.join(ROOT, "doc", "plots")
BIAS = "30u"
REFERENCE = 1.2
CORNERS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
LIMIT = {"color": "dimgray", "linestyle": "--", "linewidth": 1.2}


def find_record(roots, bench, corner, name):
    relative = os.path.join("spec", bench, f"{corner}_imic_{BIAS}", name)
    for root in roots:
        path = os.path.join(root, relative)
        if os.path.isfile(path):
            return path
    raise RecordError(f"{relative}: not found under {', '.join(roots)}")


def load(roots, bench, name, columns, positive=()):
    records = {}
    for corner in CORNERS:
        path = find_record(roots, bench, corner, name)
        print(f"reading {path}", flush=True)
        records[corner] = read_record(path, columns, min_rows=2)

        # check the columns that go on a log axis
        for column in positive:
            if np.any(records[corner][column] <= 0):
                raise RecordError(f"{path}: {column} not positive throughout")
    return records


def new_plot(title, xlabel, ylabel):
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    axes.set_title(title)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="major", alpha=0.5)
    axes.grid(True, which="minor", alpha=0.15)
    return figure, axes


def save(figure, name):
    path = os.path.join(PLOT_DIR, name)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"writing {os.path.relpath(path)} ({os.path.getsize(path) / 1024:.0f} kB)", flush=True)


def plot_gain(records):
    figure, axes = new_plot("Gain from the source voltage, 30 uA", "Frequency (Hz)", "Gain (dB)")
    for corner, record in records.items():
        axes.semilogx(record["frequency"], 20 * np.log10(record["gain"]), color=CORNERS[corner], label=corner)
    axes.set_xlim(0.1, 1e6)
    axes.legend(loc="lower center")
    save(figure, "gain.png")


def plot_noise(records):
    figure, axes = new_plot("Output noise density, 30 uA", "Frequency (Hz)", "Density (nV/rtHz)")
    axes.axvspan(100, 10e3, color="gold", alpha=0.15, label="100 Hz to 10 kHz")
    for corner, record in records.items():
        axes.loglog(record["frequency"], record["density"] * 1e9, color=CORNERS[corner], label=corner)
    axes.set_xlim(10, 100e3)
    axes.legend(loc="upper right")
    save(figure, "noise.png")


def plot_thd(model, transistors):
    figure, axes = new_plot("Distortion at 1 kHz, 30 uA", "Output level (Vrms)", "THD (%)")
    axes.axhline(1.0, **LIMIT)
    axes.annotate("1 %", (1.3, 1.0), xytext=(-4, 3), textcoords="offset points",
                  ha="right", fontsize=8, color="dimgray")

    # Drop zero readings, because the log axis cannot show them.
    for corner in CORNERS:
        for record, style in ((model[corner], "-"), (transistors[corner], "o")):
            shown = record["thd_pct"] > 0
            axes.plot(record["level_vrms"][shown], record["thd_pct"][shown], style,
                      color=CORNERS[corner], markerfacecolor="none")
    axes.set_yscale("log")
    axes.set_xlim(0.3, 1.3)

    # name the corners and the two sources
    handles = [plt.Line2D([], [], color=color, label=corner) for corner, color in CORNERS.items()]
    handles.append(plt.Line2D([], [], color="gray", label="model"))
    handles.append(plt.Line2D([], [], color="gray", marker="o", markerfacecolor="none", linestyle="none",
                              label="transistors"))
    axes.legend(handles=handles, loc="upper left")
    save(figure, "thd.png")


def plot_psrr(records):
    figure, axes = new_plot("Supply-to-output attenuation, 30 uA", "Frequency (Hz)", "Attenuation (dB)")
    for corner, record in records.items():
        axes.semilogx(record["frequency"], record["atten_db"], color=CORNERS[corner], label=corner)

    # mark the limits
    axes.hlines(50, 500, 2e3, label="limits", **LIMIT)
    axes.hlines(40, 2e6, 25e6, **LIMIT)
    axes.annotate("50 dB at 1 kHz", (1e3, 50), xytext=(0, -14), textcoords="offset points",
                  ha="center", fontsize=8, color="dimgray")
    axes.annotate("40 dB, 2 to 25 MHz", (7e6, 40), xytext=(0, -14), textcoords="offset points",
                  ha="center", fontsize=8, color="dimgray")
    axes.set_xlim(100, 25e6)
    bottom, top = axes.get_ylim()
    axes.set_ylim(min(bottom, 35), top)
    axes.legend(loc="upper left")
    save(figure, "psrr.png")


def plot_startup(records):
    figure, axes = new_plot("Start-up from a supply ramp with the window, 30 uA", "Time (ms)", "Output (V)")
    axes.axhspan(REFERENCE - 0.1, REFERENCE + 0.1, color="gold", alpha=0.2, label="reference +/-100 mV")
    axes.axhline(REFERENCE, **LIMIT)
    for corner, record in records.items():
        axes.plot(1e3 * record["time"], record["out"], color=CORNERS[corner], label=corner)
    axes.set_xlim(0, 1e3 * max(record["time"][-1] for record in records.values()))
    axes.legend(loc="lower right")
    save(figure, "startup.png")


def load_without(root):
    """Cold starts without the window, from the runs of make modes."""
    records = {}
    for corner in CORNERS:
        path = os.path.join(root, f"no_window_{corner}", "spec", "function",
                            f"{corner}_imic_{BIAS}_t_stop_0.35_t_tone_0.3_window_0.0", "cold.txt")
        if not os.path.isfile(path):
            raise RecordError(f"{path}: not found, run make modes")
        print(f"reading {path}", flush=True)
        records[corner] = read_record(path, ["time", "out"])
    return records


def plot_window(with_window, without_window):
    figure, axes = new_plot("Start-up from a supply ramp, cold microphone, 30 uA", "Time (ms)", "Output (V)")
    axes.axhline(REFERENCE, **LIMIT)
    for corner, record in without_window.items():
        axes.plot(1e3 * record["time"], record["out"], color=CORNERS[corner], linestyle=":",
                  label=f"{corner}, window held closed")
    for corner, record in with_window.items():
        axes.plot(1e3 * record["time"], record["out"], color=CORNERS[corner], label=f"{corner}, with the window")
    axes.set_xlim(0, 350)
    axes.legend(loc="upper right", fontsize="small")
    save(figure, "window.png")


def main():
    arguments = sys.argv[1:]
    modes_root = None
    if len(arguments) > 1 and arguments[0] == "--modes":
        modes_root, arguments = arguments[1], arguments[2:]
    roots = arguments
    if not roots:
        print("usage: plot_datasheet.py [--modes MODES_ROOT] RUN_ROOT [RUN_ROOT ...]", file=sys.stderr)
        return 2
    for root in roots:
        if not os.path.isdir(root):
            print(f"plot_datasheet: {root}: no such folder", file=sys.stderr)
            return 2

    # Read every record before drawing, so that a missing one leaves no plot half made.
    try:
        gain = load(roots, "model", "servo.txt", ["frequency", "gain"], ["frequency", "gain"])
        noise = load(roots, "model", "noise.txt", ["frequency", "density"], ["frequency", "density"])
        sweep = load(roots, "model", "sweep.txt", ["level_vrms", "thd_pct"])
        stair = load(roots, "model", "stair.txt", ["level_vrms", "thd_pct"])
        psrr = load(roots, "psrr", "psrr.txt", ["frequency", "atten_db"], ["frequency"])
        startup = load(roots, "function", "cold.txt", ["time", "out"])
        without_window = load_without(modes_root) if modes_root else None
    except RecordError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    # draw the plots
    os.makedirs(PLOT_DIR, exist_ok=True)
    plot_gain(gain)
    plot_noise(noise)
    plot_thd(sweep, stair)
    plot_psrr(psrr)
    plot_startup(startup)
    if without_window:
        plot_window(startup, without_window)
    return 0


if __name__ == "__main__":
    sys.exit(main())
