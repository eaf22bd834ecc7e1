#!/usr/bin/env python3
"""Generates doc/load_step_tt.png from the load_step bench's run at tt."""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure  # noqa: E402

# load of benches/load_step.sp, time (s) and current (A)
LOAD_PWL = [(0, 0), (200e-6, 0), (202e-6, 0.1e-3), (230e-6, 0.1e-3), (232e-6, 5e-3),
            (270e-6, 5e-3), (272e-6, 0.1e-3)]

# windows of the bench's measurements
LIGHT = (220e-6, 230e-6)
HEAVY = (260e-6, 270e-6)
STEP_UP = (230e-6, 270e-6)
STEP_DOWN = (270e-6, 310e-6)

SHOWN = (220e-6, 310e-6)
LIMIT = 0.150


def find_run(build):
    folders = glob.glob(os.path.join(build, "signoff", "*", "spec", "load_step", "tt"))
    if not folders:
        raise measure.MeasureError(f"no load_step run at tt under {build}")
    return max(folders, key=os.path.getmtime)


def window(time, signal, span):
    inside = (time >= span[0]) & (time <= span[1])
    if inside.sum() < 3:
        raise measure.MeasureError(f"too few points from {1e6 * span[0]:g} to {1e6 * span[1]:g} us")
    return time[inside], signal[inside]


def average(time, signal, span):
    t, v = window(time, signal, span)
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def main(argv):
    if len(argv) != 3:
        print("usage: plot_load_step.py BUILD_DIR OUT.png", file=sys.stderr)
        return 2

    # read the run
    try:
        folder = find_run(argv[1])
        path = os.path.join(folder, "load_step.dat")
        print(f"plot_load_step.py: reading {path}", file=sys.stderr)
        table = measure.read_table(path)
        time = measure.column(table, "time", path)
        vout = measure.column(table, "v(vout)", path)
        if time[0] > SHOWN[0] or time[-1] < SHOWN[1]:
            raise measure.MeasureError(f"{path}: the run does not cover 220 to 310 us")
        v_light = average(time, vout, LIGHT)
        v_heavy = average(time, vout, HEAVY)
        t_low, v_low = window(time, vout, STEP_UP)
        t_high, v_high = window(time, vout, STEP_DOWN)
    except measure.MeasureError as error:
        print(f"plot_load_step.py: {error}", file=sys.stderr)
        return 1

    # measure both edges as the bench does
    undershoot = v_light - v_low.min()
    overshoot = v_high.max() - v_heavy
    t_min = t_low[np.argmin(v_low)]
    t_max = t_high[np.argmax(v_high)]
    print(f"plot_load_step.py: undershoot {1e3 * undershoot:.1f} mV, overshoot {1e3 * overshoot:.1f} mV",
          file=sys.stderr)

    # draw the output with its limits
    shown = (time >= SHOWN[0]) & (time <= SHOWN[1])
    us = 1e6 * time[shown]
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    bottom, top = 0.40, 0.80
    axis.fill_between([230, 270], bottom, v_light - LIMIT, color="C3", alpha=0.12, linewidth=0,
                      label="150 mV limits")
    axis.fill_between([270, 310], v_heavy + LIMIT, top, color="C3", alpha=0.12, linewidth=0)
    axis.plot(us, vout[shown], color="C0", label="VOUT")
    axis.plot(1e6 * t_min, v_low.min(), "v", color="C0", markersize=5)
    axis.plot(1e6 * t_max, v_high.max(), "^", color="C0", markersize=5)
    axis.annotate(f"-{1e3 * undershoot:.1f} mV", (1e6 * t_min, v_low.min()), xytext=(6, -3),
                  textcoords="offset points", fontsize=8, va="top")
    axis.annotate(f"+{1e3 * overshoot:.1f} mV", (1e6 * t_max, v_high.max()), xytext=(6, 3),
                  textcoords="offset points", fontsize=8)
    axis.set_xlim(1e6 * SHOWN[0], 1e6 * SHOWN[1])
    axis.set_ylim(bottom, top)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.grid(alpha=0.3)

    # draw the load current on its own axis
    t_pwl, i_pwl = zip(*LOAD_PWL)
    current = axis.twinx()
    current.plot(us, 1e3 * np.interp(time[shown], t_pwl, i_pwl), color="0.55", linewidth=1,
                 linestyle="--", label="load current")
    current.set_ylim(0, 12)
    current.set_ylabel("load current (mA)")

    lines = axis.get_legend_handles_labels()
    more = current.get_legend_handles_labels()
    axis.legend(lines[0] + more[0], lines[1] + more[1], loc="upper left", fontsize=8)
    axis.set_title("Load step 0.1 to 5 mA at tt, 1.0 V, 27 C, 100 pF (core extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"plot_load_step.py: wrote {argv[2]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
