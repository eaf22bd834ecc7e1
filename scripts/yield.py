#!/usr/bin/env python3
"""Calibration yield on the model"""

import argparse
import csv
import math
import multiprocessing
import os
import random
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = ["ea", "comparator", "output_stage", "divider"]

# corners as in the sign-off configuration
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.0, "temp": 27, "res": "typ", "cap": "typ", "hbt": "typ"},
    "ss_cold": {"process": "ss", "vdd": 0.9, "temp": -20, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "ff_hot": {"process": "ff", "vdd": 1.2, "temp": 85, "res": "wcs", "cap": "bcs", "hbt": "bcs"},
}

# supply and load plateaus after calibration: (start, end, supply, load), times in us
# Each change ramps over 20 us and is measured from 30 us after the ramp, as the model rings for
# about 40 us after a 5 mA release at no load.
PLATEAUS = [(230, 250, None, 0.0), (300, 310, 0.9, 0.0), (360, 370, 0.9, 5e-3),
            (420, 430, 1.2, 5e-3), (480, 490, 1.2, 0.0)]
STOP_US = 490
LIMITS_MV = (585.0, 615.0)


def header(corner):
    c = CORNERS[corner]
    lib = f"{PDK}/ihp-sg13g2/libs.tech/ngspice/models"
    return "\n".join([
        f"* {corner}",
        f".lib {lib}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {lib}/cornerRES.lib res_{c['res']}",
        f".lib {lib}/cornerCAP.lib cap_{c['cap']}",
        ".option method=gear reltol=1e-4",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ])


def draw(statistics, corner, index):
    """One sample's model parameters, from the corner's block statistics."""
    s = statistics[corner]
    rng = random.Random(f"meridian-trim yield {corner} {index}")
    span = rng.gauss(s["span_mean"], s["span_sigma"])
    offset = rng.gauss(s["offset_mean"], s["offset_sigma"])
    # Binary weights from the span, each with its own spread.
    weights = [2 * span / 31 * 2 ** bit * (1 + rng.gauss(0, s["weight_sigma"])) for bit in range(5)]
    ratio = s["ratio"] * (1 + rng.gauss(0, s["ratio_sigma"]))
    return {"offset": offset, "offset0": offset - sum(weights) / 2, "weights": weights, "ratio": ratio}


def deck(corner, sample, folder):
    c = CORNERS[corner]
    vdd = c["vdd"]
    supply = [(0, 0), (10, vdd), (250, vdd)]
    load = [(0, 0)]
    for start, end, level, current in PLATEAUS[1:]:
        supply += [(start - 30, level), (end, level)]
        load += [(start - 30, current), (end, current)]
    supply_text = " ".join(f"{t}u {v}" for t, v in supply)
    load_text = " ".join(f"{t}u {i}" for t, i in load)
    weights = " ".join(f"weight{bit}={w:.6g}" for bit, w in enumerate(sample["weights"]))
    with open(os.path.join(ROOT, "ip/controller.spice")) as handle:
        controller = handle.read().replace("$ROOT", ROOT)
    with open(os.path.join(folder, "controller.spice"), "w") as handle:
        handle.write(controller)
    lines = [
        "regulator model, yield sample",
        header(corner),
        f".include {PDK}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".include {folder}/controller.spice",
        f".include {ROOT}/model/meridian_trim_model.spice",
        f".model ea_fit ea_model offset0={sample['offset0']:.6g} {weights}",
        ".model comparator_fit comparator_model",
        ".model output_fit output_stage_model",
        f".model divider_fit divider_model ratio={sample['ratio']:.6g}",
        f"vsup sup 0 pwl({supply_text})",
        "rsup sup VIN 0.5",
        "vref refs 0 0.12",
        "rref refs VREF 10k",
        f"vclk clks 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)",
        "rclk clks CLK 1k",
        f"vrst rst_n 0 pwl(0 0 20u 0 20.02u {vdd})",
        "xdut VIN 0 VOUT VREF CLK rst_n READY meridian_trim_model",
        f"iload VOUT 0 pwl({load_text})",
        "cl VOUT 0 100p",
        ".control",
        "save v(VOUT)" + "".join(f" v(xdut.t{bit})" for bit in range(5)),
        f"tran 250n {STOP_US}u 0 250n",
    ]
    for index, (start, end, _, _) in enumerate(PLATEAUS):
        lines += [f"meas tran v{index} avg v(VOUT) from={start}u to={end}u",
                  f"let x = 1e3*v{index}", f'echo "plateau_{index}_mv = $&x"']
    lines += [f"meas tran b{bit} find v(xdut.t{bit}) at=240u" for bit in range(5)]
    lines += [
        f"let code = (b0 gt {vdd / 2}) + 2*(b1 gt {vdd / 2}) + 4*(b2 gt {vdd / 2})"
        f" + 8*(b3 gt {vdd / 2}) + 16*(b4 gt {vdd / 2})",
        'echo "code = $&code"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_sample(job):
    corner, index, statistics, work = job
    folder = os.path.join(work, corner, str(index))
    os.makedirs(folder, exist_ok=True)
    sample = draw(statistics, corner, index)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck(corner, sample, folder))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
        for lib in ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]:
            handle.write(f"osdi {PDK}/ihp-sg13g2/libs.tech/ngspice/osdi/{lib}.osdi\n")
        for name in MODELS:
            handle.write(f"osdi {ROOT}/build/model/{name}.osdi\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    row = {"corner": corner, "sample": index, "offset_mv": 1e3 * sample["offset"],
           "ratio": sample["ratio"], "status": "ok"}
    found = dict(re.findall(r"^(plateau_\d_mv|code) = (\S+)", output, re.M))
    if result.returncode != 0 or len(found) != len(PLATEAUS) + 1:
        row["status"] = "failed"
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(output)
        return row
    row["code"] = int(float(found["code"]))
    plateaus = [float(found[f"plateau_{k}_mv"]) for k in range(len(PLATEAUS))]
    row["vout_min_mv"] = min(plateaus)
    row["vout_max_mv"] = max(plateaus)
    # output before trim: the loop equation at the untrimmed offset, not simulated
    untrimmed = sample["offset"]
    row["untrimmed_error_mv"] = 1e3 * ((0.12 + untrimmed) / sample["ratio"] - 0.6)
    row["trimmed_error_mv"] = max(abs(v - 600) for v in plateaus)
    row["trimmed_at_vdd_mv"] = plateaus[0] - 600
    row["passed"] = int(LIMITS_MV[0] <= row["vout_min_mv"] and row["vout_max_mv"] <= LIMITS_MV[1])
    for name in os.listdir(folder):
        os.remove(os.path.join(folder, name))
    os.rmdir(folder)
    return row


def block_statistics(blocks):
    """Mean and spread of the offset, span and divider ratio over a sign-off run's samples."""
    statistics = {}
    for corner in CORNERS:
        offset, span, ratio = [], [], []
        for bench, names in [("offset", ["offset_mv", "span_mv"]), ("divider", ["error_mv"])]:
            folder = os.path.join(blocks, bench)
            runs = [name for name in os.listdir(folder) if name.startswith(f"{corner}_sample_")]
            if len(runs) < 100:
                raise ValueError(f"{folder}: {len(runs)} samples at {corner}, fewer than 100")
            for name in runs:
                with open(os.path.join(folder, name, "run.log")) as handle:
                    text = handle.read()
                found = dict(re.findall(r"^(\w+) = (\S+)", text, re.M))
                if any(key not in found for key in names):
                    raise ValueError(f"{folder}/{name}: no {' or '.join(names)}")
                if bench == "offset":
                    offset.append(float(found["offset_mv"]) * 1e-3)
                    span.append(float(found["span_mv"]) * 1e-3)
                else:
                    ratio.append(0.12 / (0.6 + float(found["error_mv"]) * 1e-3))
        mean = lambda values: sum(values) / len(values)
        sigma = lambda values: math.sqrt(sum((v - mean(values)) ** 2 for v in values) / (len(values) - 1))
        statistics[corner] = {
            "offset_mean": mean(offset), "offset_sigma": sigma(offset),
            "span_mean": mean(span), "span_sigma": sigma(span),
            # Each bit is given the span's relative spread, independently.
            "weight_sigma": sigma(span) / mean(span),
            "ratio": mean(ratio), "ratio_sigma": sigma(ratio) / mean(ratio),
            "samples": len(offset),
        }
    return statistics


def lower_bound(passed, total, confidence=0.95):
    """One-sided Clopper-Pearson lower bound of a yield."""
    if passed == 0:
        return 0.0
    low, high = 0.0, passed / total
    for _ in range(100):
        middle = (low + high) / 2
        if passing_tail(passed, total, middle) < 1 - confidence:
            low = middle
        else:
            high = middle
    return low


def passing_tail(passed, total, p):
    """Probability of at least `passed` passes in `total` at yield p, summed over the failures."""
    if p >= 1:
        return 1.0
    return sum(math.exp(math.lgamma(total + 1) - math.lgamma(failures + 1) - math.lgamma(total - failures + 1)
                        + failures * math.log(1 - p) + (total - failures) * math.log(p))
               for failures in range(total - passed + 1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("blocks", help="a sign-off run's spec folder with offset and divider runs")
    parser.add_argument("work", help="folder for the runs and the record")
    parser.add_argument("--samples", type=int, default=3334, help="samples at each corner")
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    args = parser.parse_args()

    try:
        statistics = block_statistics(args.blocks)
    except (OSError, ValueError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    for corner, s in statistics.items():
        print(f"yield: {corner}: offset {1e3 * s['offset_mean']:.3f} +/- {1e3 * s['offset_sigma']:.3f} mV, "
              f"span {1e3 * s['span_mean']:.3f} +/- {1e3 * s['span_sigma']:.3f} mV, "
              f"ratio {s['ratio']:.5f} +/- {100 * s['ratio_sigma']:.3f}% ({s['samples']:.0f} samples)")
    for name in MODELS:
        if not os.path.exists(os.path.join(ROOT, "build/model", f"{name}.osdi")):
            print(f"yield: build/model/{name}.osdi is missing: run make model", file=sys.stderr)
            return 1

    args.work = os.path.abspath(args.work)
    os.makedirs(args.work, exist_ok=True)
    jobs = [(corner, index, statistics, args.work) for corner in CORNERS for index in range(args.samples)]
    rows = []
    with multiprocessing.Pool(args.jobs) as pool:
        for count, row in enumerate(pool.imap_unordered(run_sample, jobs), 1):
            rows.append(row)
            if count % 100 == 0 or count == len(jobs):
                print(f"yield: {count} of {len(jobs)} samples", flush=True)

    fields = ["corner", "sample", "status", "offset_mv", "ratio", "code", "untrimmed_error_mv",
              "trimmed_error_mv", "trimmed_at_vdd_mv", "vout_min_mv", "vout_max_mv", "passed"]
    rows.sort(key=lambda r: (r["corner"], r["sample"]))
    with open(os.path.join(args.work, "yield.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)

    failed = sum(row["status"] != "ok" for row in rows)
    passed = sum(row.get("passed", 0) for row in rows)
    total = len(rows)
    print(f"yield: {total} samples, {failed} runs failed, {passed} within "
          f"{LIMITS_MV[0]:.0f} to {LIMITS_MV[1]:.0f} mV")
    print(f"yield: {passed / total:.5f}, at least {lower_bound(passed, total):.5f} at 95% confidence")
    for corner in CORNERS:
        ok = [r for r in rows if r["corner"] == corner and r["status"] == "ok"]
        if ok:
            worst = max(r["trimmed_error_mv"] for r in ok)
            print(f"yield: {corner}: {len(ok)} runs, {sum(r['passed'] for r in ok)} passed, "
                  f"worst error after trim {worst:.2f} mV")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
