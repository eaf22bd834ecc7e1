#!/usr/bin/env python3
"""Generates doc/offset_trim.png from the yield record (make yield)."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


def main(argv):
    if len(argv) != 3:
        print("usage: plot_offset_trim.py build/yield/yield.csv OUT.png", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            rows = [row for row in csv.DictReader(handle) if row["status"] == "ok"]
        before = [float(row["untrimmed_error_mv"]) for row in rows]
        after = [float(row["trimmed_at_vdd_mv"]) for row in rows]
    except (OSError, KeyError, ValueError) as error:
        print(f"plot_offset_trim.py: {argv[1]}: {error}", file=sys.stderr)
        return 1
    if not rows:
        print(f"plot_offset_trim.py: {argv[1]} holds no settled sample", file=sys.stderr)
        return 1
    print(f"plot_offset_trim.py: {len(rows)} samples from {argv[1]}", file=sys.stderr)

    # share one set of bins so that both histograms read alike
    low = min(min(before), min(after))
    high = max(max(before), max(after))
    bins = [low + (high - low) * k / 60 for k in range(61)]

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.hist(before, bins=bins, color="0.6", alpha=0.8, label="before trim")
    axis.hist(after, bins=bins, color="C0", alpha=0.8, label="after trim, at the corner's supply, no load")
    axis.axvspan(-15, 15, color="C2", alpha=0.12, label="specification, +/-15 mV")
    axis.set_xlabel("output error (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Output error over {len(rows)} model samples, tt, ss_cold and ff_hot")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[2])
    print(f"plot_offset_trim.py: wrote {argv[2]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
