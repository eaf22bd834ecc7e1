#!/usr/bin/env python3
"""Plot the power-up run of the power_up bench."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402


def find_run(folder):
    # the bench's own run at tt, 1 mA and 100 pF, not one of the rows' variants
    path = os.path.join(folder, "spec", "power_up", "tt", "power_up.dat")
    if not os.path.isfile(path):
        raise measure.MeasureError(f"no power_up.dat of the run at tt under {folder}")
    return path


def main(argv):
    if len(argv) != 3:
        print("usage: plot_power_up.py SIGNOFF_OUT_DIR OUT.png", file=sys.stderr)
        return 2
    try:
        path = find_run(argv[1])
        table = measure.read_table(path)
        time = 1e6 * measure.column(table, "time", path)
        supply = measure.column(table, "v(sup)", path)
        vout = measure.column(table, "v(vout)", path)
        ready = measure.column(table, "v(ready)", path)
    except measure.MeasureError as error:
        print(f"plot_power_up.py: {error}", file=sys.stderr)
        return 1
    print(f"plot_power_up.py: plotting {path}", file=sys.stderr)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(time, supply, label="VIN", color="0.6")
    axis.plot(time, vout, label="VOUT", color="C0")
    axis.plot(time, ready, label="READY", color="C3", linewidth=0.8)
    axis.axhspan(0.594, 0.606, color="C2", alpha=0.2, label="600 mV +/- 1%")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Power-up at tt, 1 mA, 100 pF (core extracted)")
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"plot_power_up.py: wrote {argv[2]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
