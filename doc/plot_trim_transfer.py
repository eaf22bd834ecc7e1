#!/usr/bin/env python3
"""Generates doc/trim_transfer_tt.png from the trim_transfer bench's run at tt."""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure  # noqa: E402

TARGET = 0.600


def find_run(build):
    folders = glob.glob(os.path.join(build, "signoff", "*", "spec", "trim_transfer", "tt"))
    if not folders:
        raise measure.MeasureError(f"no trim_transfer run at tt under {build}")
    return max(folders, key=os.path.getmtime)


def main(argv):
    if len(argv) != 3:
        print("usage: plot_trim_transfer.py BUILD_DIR OUT.png", file=sys.stderr)
        return 2

    # read the sweep
    try:
        path = os.path.join(find_run(argv[1]), "trim_transfer.dat")
        print(f"plot_trim_transfer.py: reading {path}", file=sys.stderr)
        table = measure.read_table(path)
        code = measure.column(table, "code", path)
        vout = measure.column(table, "vout", path)
        difference = measure.column(table, "difference", path)
        if code.tolist() != list(range(32)):
            raise measure.MeasureError(f"{path}: the sweep holds codes {code.tolist()}, not 0 to 31 in order")
    except measure.MeasureError as error:
        print(f"plot_trim_transfer.py: {error}", file=sys.stderr)
        return 1

    # summarize steps and the code nearest the target
    steps = 1e3 * np.diff(vout)
    nearest = int(np.argmin(np.abs(vout - TARGET)))
    print(f"plot_trim_transfer.py: output {1e3 * vout[0]:.1f} to {1e3 * vout[-1]:.1f} mV, "
          f"step {steps.min():.2f} to {steps.max():.2f} mV", file=sys.stderr)
    print(f"plot_trim_transfer.py: input difference {1e3 * difference[0]:.2f} to {1e3 * difference[-1]:.2f} mV, "
          f"step {1e3 * np.diff(difference).mean():.3f} mV", file=sys.stderr)
    print(f"plot_trim_transfer.py: code {nearest} is nearest 600 mV ({1e3 * vout[nearest]:.1f} mV)",
          file=sys.stderr)

    # draw the output against code
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(code, 1e3 * vout, "o-", color="C0", markersize=3.5, linewidth=1, label="VOUT")
    axis.axhline(1e3 * TARGET, color="C2", linewidth=1, linestyle="--", label="600 mV target")
    axis.set_xlim(-1, 32)
    axis.set_xticks(list(range(0, 32, 4)) + [31])
    axis.set_xlabel("trim code")
    axis.set_ylabel("VOUT (mV)")
    axis.grid(alpha=0.3)

    # draw the input difference on its own axis
    inputs = axis.twinx()
    inputs.plot(code, 1e3 * difference, "s", color="C1", markersize=6, markerfacecolor="none",
                label="in_fb - in_ref")
    inputs.set_ylabel("input difference (mV)")
    span = 1e3 * np.max(np.abs(difference)) * 1.1
    inputs.set_ylim(-span, span)
    lower, upper = axis.get_ylim()
    middle = 1e3 * np.mean(vout)
    half = max(middle - lower, upper - middle)
    axis.set_ylim(middle - half, middle + half)

    lines = axis.get_legend_handles_labels()
    more = inputs.get_legend_handles_labels()
    axis.legend(lines[0] + more[0], lines[1] + more[1], loc="upper left", fontsize=8)
    axis.set_title("Trim transfer at tt, 1.0 V, 27 C, 1 mA, 5 mV offset (core extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"plot_trim_transfer.py: wrote {argv[2]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
