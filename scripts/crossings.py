#!/usr/bin/env python3
"""Run the benches at each corner crossing and tabulate the rows."""

import os
import subprocess
import sys
import tomllib

BENCHES = ["loop", "trim", "bias_start", "power_up", "offset"]
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def read_config(config):
    """Corner names, and the names under which each row appears in table.md."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    corners = [corner["name"] for corner in data.get("corner", [])]
    rows = {spec["name"]: {spec["name"], spec.get("about", spec["name"])} for spec in data.get("spec", [])}
    if not corners or not rows:
        raise SystemExit(f"{config}: no [[corner]] or no [[spec]] entries")
    return corners, rows


def read_table(path):
    """Read the rows of the table.md that signoff sim leaves in spec/."""
    if not os.path.isfile(path):
        return None
    rows = []
    with open(path) as handle:
        for line in handle:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) != len(COLUMNS) or cells[0] == "Row" or set(cells[0]) <= {"-"}:
                continue
            rows.append(dict(zip(COLUMNS, cells)))
    return rows


def run_corner(config, corner, out):
    folder = os.path.join(out, corner)
    log = os.path.join(out, f"{corner}.log")
    command = ["signoff", "sim", config, *BENCHES, "--corner", corner, "-j", "2", "--out", folder]
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    return status, read_table(os.path.join(folder, "spec", "table.md"))


def main(argv):
    if len(argv) not in (3, 4) or (len(argv) == 4 and argv[3] != "--collect"):
        print("usage: crossings.py CONFIG OUT_DIR [--collect]", file=sys.stderr)
        return 2
    config, out = argv[1], argv[2]
    collect_only = len(argv) == 4
    corners, expected = read_config(config)
    os.makedirs(out, exist_ok=True)

    # run or read each corner
    lines = ["| Crossing | " + " | ".join(COLUMNS) + " |", "|" + "---|" * (len(COLUMNS) + 1)]
    misses = []
    for corner in corners:
        if collect_only:
            rows = read_table(os.path.join(out, corner, "spec", "table.md"))
        else:
            print(f"crossing {corner}: running {', '.join(BENCHES)}", flush=True)
            _, rows = run_corner(config, corner, out)
        if rows is None:
            print(f"crossing {corner}: no table, see {out}/{corner}.log", flush=True)
            misses.append(f"{corner}: no table")
            continue
        shown = {row["Row"] for row in rows}
        for name, labels in expected.items():
            if not labels & shown:
                misses.append(f"{corner}: {name} has no value")
        for row in rows:
            lines.append(f"| {corner} | " + " | ".join(row[name] for name in COLUMNS) + " |")
            if not row["Status"].startswith("met"):
                misses.append(f"{corner}: {row['Row']} {row['Worst']} {row['Unit']} ({row['Limit']}), {row['Status']}")
        print(f"crossing {corner}: {len(rows)} rows, "
              f"{sum(not row['Status'].startswith('met') for row in rows)} not met", flush=True)

    # write the table and the misses
    table = os.path.join(out, "table.md")
    with open(table, "w") as handle:
        handle.write("\n".join(lines) + "\n")
        if misses:
            handle.write("\nNot met:\n\n" + "".join(f"- {miss}\n" for miss in misses))
    print(f"table written to {table}")
    for miss in misses:
        print(f"not met: {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
