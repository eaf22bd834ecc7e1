#!/usr/bin/env python3
"""Generates doc/loop_gain_ff_hot.png from the loop bench's worst load point at ff_hot."""

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure  # noqa: E402

CORNER = "ff_hot"
SHOWN = (1.0, 1e9)
BREAKS = (("fb", "outer, break at fb", "C0"), ("s1", "inner, break at s1", "C3"))


def find_points(build):
    folders = glob.glob(os.path.join(build, "signoff", "*", "spec", "loop", f"{CORNER}_*"))
    if not folders:
        raise measure.MeasureError(f"no loop run at {CORNER} under {build}")
    newest = max(folders, key=os.path.getmtime)
    return sorted(glob.glob(os.path.join(os.path.dirname(newest), f"{CORNER}_*")), key=load_point)


def load_point(folder):
    match = re.search(r"cload_([^_]+)_iload_([^_]+)$", os.path.basename(folder))
    if not match:
        raise measure.MeasureError(f"{folder}: no load point in the folder name")
    return float(match.group(1)), float(match.group(2))


def describe(folder):
    cload, iload = load_point(folder)
    current = f"{1e3 * iload:g} mA" if iload >= 1e-3 or iload == 0 else f"{1e6 * iload:g} uA"
    return f"{1e12 * cload:g} pF, {current}"


def hertz(freq):
    if freq >= 1e6:
        return f"{freq / 1e6:.1f} MHz"
    return f"{freq / 1e3:.1f} kHz"


def read_break(folder, name):
    """Frequency and loop gain at one break, with the columns as bench_loop takes them."""
    path_v = os.path.join(folder, f"loop_{name}_v.dat")
    path_i = os.path.join(folder, f"loop_{name}_i.dat")
    voltage, current = measure.read_table(path_v), measure.read_table(path_i)
    freq = measure.column(voltage, "frequency", path_v)
    other = measure.column(current, "frequency", path_i)
    if freq.shape != other.shape or not np.allclose(freq, other):
        raise measure.MeasureError(f"{folder}: {name}: the two runs have different frequencies")
    voltages = [n for n in voltage if n != "frequency"]
    currents = [n for n in current if n != "frequency"]
    if len(voltages) != 2 or len(currents) != 1:
        raise measure.MeasureError(f"{path_v}: expected the return and the injected voltage and one current")
    return freq, measure.loop_gain(voltage[voltages[0]], voltage[voltages[1]], current[currents[0]])


def main(argv):
    if len(argv) != 3:
        print("usage: plot_loop_gain.py BUILD_DIR OUT.png", file=sys.stderr)
        return 2

    # pick the load point with the least inner margin
    try:
        points = find_points(argv[1])
        print(f"plot_loop_gain.py: {len(points)} load points in {os.path.dirname(points[0])}", file=sys.stderr)
        margins = {}
        for folder in points:
            for name, _, _ in BREAKS:
                read_break(folder, name)
            margins[folder] = measure.bench_loop(folder)
            print(f"plot_loop_gain.py: {describe(folder)}: outer {margins[folder]['pm_deg']:.1f} deg, "
                  f"inner {margins[folder]['inner_pm_deg']:.1f} deg", file=sys.stderr)
        worst = min(points, key=lambda folder: margins[folder]["inner_pm_deg"])
        label = describe(worst)
        loops = [read_break(worst, name) for name, _, _ in BREAKS]
    except measure.MeasureError as error:
        print(f"plot_loop_gain.py: {error}", file=sys.stderr)
        return 1
    print(f"plot_loop_gain.py: plotting {worst}", file=sys.stderr)

    # draw magnitude and phase of both loops
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 3.6), dpi=100)
    for (name, text, color), (freq, gain) in zip(BREAKS, loops):
        prefix = "" if name == "fb" else "inner_"
        unity = margins[worst][f"{prefix}ugf_khz"] * 1e3
        margin = margins[worst][f"{prefix}pm_deg"]
        shown = (freq >= SHOWN[0]) & (freq <= SHOWN[1])
        degrees = np.degrees(np.unwrap(np.angle(gain)))
        at_unity = np.interp(np.log10(unity), np.log10(freq), degrees)
        magnitude.semilogx(freq[shown], 20 * np.log10(np.abs(gain[shown])), color=color,
                           label=f"{text}: {hertz(unity)}, PM {margin:.1f} deg")
        magnitude.plot(unity, 0, "o", color=color, markersize=4)
        phase.semilogx(freq[shown], degrees[shown], color=color)
        phase.plot(unity, at_unity, "o", color=color, markersize=4)
        phase.vlines(unity, -180, at_unity, color=color, linewidth=0.8, linestyle=":")
        print(f"plot_loop_gain.py: {text}: unity at {hertz(unity)}, margin {margin:.2f} deg",
              file=sys.stderr)

    magnitude.axhline(0, color="0.4", linewidth=0.8)
    magnitude.set_ylabel("gain (dB)", fontsize=9)
    magnitude.set_ylim(-100, 80)
    magnitude.legend(loc="lower left", fontsize=7)
    magnitude.grid(alpha=0.3)
    phase.axhline(-180, color="0.4", linewidth=0.8)
    phase.set_ylim(-360, 30)
    phase.set_yticks([-360, -270, -180, -90, 0])
    phase.set_ylabel("phase (deg)", fontsize=9)
    phase.set_xlabel("frequency (Hz)")
    phase.set_xlim(*SHOWN)
    phase.grid(alpha=0.3)
    magnitude.set_title(f"Loop gain at {CORNER}, 1.2 V, 85 C, {label} (core extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"plot_loop_gain.py: wrote {argv[2]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
