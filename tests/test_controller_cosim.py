# Controller cosimulation

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "controller_seq.sp"
LIBRARY = ROOT / "build" / "cosim" / "cal_ctrl_cosim.so"
SOURCES = [ROOT / "rtl" / "cal_ctrl.sv", ROOT / "rtl" / "cal_ctrl_cosim.sv"]
PDK = "ihp-sg13g2"

HEADER = [
    ".lib cornerMOSlv.lib mos_tt",
    ".lib cornerCAP.lib cap_typ",
    ".include sg13g2_stdcell.spice",
    ".option method=gear reltol=1e-4",
    ".temp 27",
]

SIGNALS = ["clk", "rst_n", "cmp", "cal", "az", "cmp_en", "drv_en", "pass_en",
           "t0", "t1", "t2", "t3", "t4", "ready"]
MEASURES = ["t_rst_n", "t_drv_en", "t_pass_en", "t_ready"]

TARGETS = [0b00000, 0b01101, 0b10110, 0b11111]
PERIOD = 10e-6
STOP = 250e-6
RESET_RELEASE = 20e-6

# Sequence table, in clock periods from the first controller edge
SETTLE_CYCLES = 1
SEARCH_CYCLES = 5
ENABLE_CYCLES = 1
SOFT_START_CYCLES = 7

# The two-flop synchroniser releases the sequencer on the second rising edge
# after rst_n, at most 20 us after it.
SYNC_EDGES = 2
READY_EDGES = SYNC_EDGES + SETTLE_CYCLES + SEARCH_CYCLES + ENABLE_CYCLES + SOFT_START_CYCLES
READY_BUDGET = 20e-6 + (READY_EDGES - SYNC_EDGES) * PERIOD
EDGE_SLACK = 0.2e-6


def report(capsys, message):
    with capsys.disabled():
        print(f"[controller_cosim] {message}", flush=True)


def localise(text, run_dir, written):
    # substitute $ROOT and copy included project files into the run folder
    text = text.replace("$ROOT", str(ROOT))
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            path = Path(match.group(1).strip("'\""))
            if path.is_absolute() and ROOT in path.parents:
                if not path.is_file():
                    pytest.fail(f"included file {path} is missing")
                local = run_dir / path.name
                if path.name not in written:
                    written.add(path.name)
                    local.write_text(localise(path.read_text(), run_dir, written) + "\n")
                line = f".include {local}"
        lines.append(line)
    return "\n".join(lines)


def prepare_run(run_dir, target):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        pytest.fail(f"kit .spiceinit not found at {spiceinit}")
    shutil.copy(spiceinit, run_dir / ".spiceinit")
    with open(run_dir / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")

    title, _, body = DECK.read_text().partition("\n")
    body, count = re.subn(r"^\.param target=\S+$", f".param target={target}", body, flags=re.MULTILINE)
    if count != 1:
        pytest.fail(f"expected one '.param target' line in {DECK.name}, found {count}")
    deck = "\n".join([title] + HEADER + [localise(body, run_dir, set())]) + "\n"
    (run_dir / "deck.sp").write_text(deck)

    vdd = re.findall(r"^\.param vdd=(\S+)$", body, flags=re.MULTILINE)
    if len(vdd) != 1:
        pytest.fail(f"expected one '.param vdd' line in {DECK.name}, found {len(vdd)}")
    return float(vdd[0])


def read_log(log):
    for line in log.splitlines():
        if re.search(r"error|warning|abort|fatal|cannot|failed", line, re.IGNORECASE):
            pytest.fail(f"ngspice log reports: {line.strip()}")
    if not re.search(r"^ngspice-\S+ done$", log, re.MULTILINE):
        pytest.fail("ngspice log does not end with its 'done' line")
    measures = {}
    for name in MEASURES:
        found = re.findall(rf"^{name}\s+=\s+(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            pytest.fail(f"expected one '{name} = number' line in the log, found {len(found)}")
        try:
            measures[name] = float(found[0])
        except ValueError:
            pytest.fail(f"'{name}' is not a number: {found[0]}")
    return measures


def read_waves(path):
    if not path.is_file():
        pytest.fail(f"waveform file {path.name} was not written")
    columns = 2 * len(SIGNALS)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != columns:
            pytest.fail(f"{path.name} line {number} has {len(fields)} fields, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            pytest.fail(f"{path.name} line {number} is not numeric: {line}")
    data = np.array(rows)
    if len(data) < 100:
        pytest.fail(f"{path.name} holds only {len(data)} rows")
    time_axis = data[:, 0]
    for index in range(len(SIGNALS)):
        if not np.array_equal(data[:, 2 * index], time_axis):
            pytest.fail(f"{path.name} has a time column that differs for {SIGNALS[index]}")
    if time_axis[0] != 0.0 or np.any(np.diff(time_axis) < 0) or time_axis[-1] < STOP * (1 - 1e-6):
        pytest.fail(f"{path.name} does not run from 0 to {STOP * 1e6:.0f} us in order")
    return time_axis, {name: data[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}


def crossings(time_axis, wave, level, rising):
    above = wave > level
    if rising:
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for index in indices:
        fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
        times.append(time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index]))
    return np.array(times)


def sar_codes(target):
    code = 0b10000
    codes = []
    for bit in range(4, -1, -1):
        if code > target:
            code &= ~(1 << bit)
        if bit > 0:
            code |= 1 << (bit - 1)
        codes.append(code)
    return codes


def simulate(tmp_path, capsys, target):
    stale = [source.name for source in SOURCES if LIBRARY.is_file() and source.stat().st_mtime > LIBRARY.stat().st_mtime]
    if not LIBRARY.is_file() or stale:
        pytest.fail(f"{LIBRARY.relative_to(ROOT)} is missing or older than its RTL; run make cosim")
    vdd = prepare_run(tmp_path, target)
    environment = dict(os.environ, PDK=PDK)

    report(capsys, f"target {target:05b}: running ngspice in {tmp_path}")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment,
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    elapsed = time.monotonic() - start
    (tmp_path / "ngspice.log").write_text(result.stdout)
    report(capsys, f"target {target:05b}: ngspice finished in {elapsed:.1f} s with status {result.returncode}")
    if result.returncode != 0:
        pytest.fail(f"ngspice exited with status {result.returncode}, log in {tmp_path / 'ngspice.log'}")

    measures = read_log(result.stdout)
    time_axis, waves = read_waves(tmp_path / "controller_seq.dat")
    return vdd, measures, time_axis, waves


@pytest.mark.parametrize("target", TARGETS, ids=[f"target_{target:05b}" for target in TARGETS])
def test_calibration_sequence(tmp_path, capsys, target):
    vdd, measures, time_axis, waves = simulate(tmp_path, capsys, target)
    level = vdd / 2

    def rises(name):
        return crossings(time_axis, waves[name], level, True)

    def falls(name):
        return crossings(time_axis, waves[name], level, False)

    def high(name, start, stop):
        window = (time_axis >= start) & (time_axis <= stop)
        if not np.any(window):
            pytest.fail(f"no samples of {name} between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
        return bool(np.all(waves[name][window] > level))

    def low(name, start, stop):
        window = (time_axis >= start) & (time_axis <= stop)
        if not np.any(window):
            pytest.fail(f"no samples of {name} between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
        return bool(np.all(waves[name][window] < level))

    def code_at(moment):
        index = min(np.searchsorted(time_axis, moment), len(time_axis) - 1)
        return sum(1 << bit for bit in range(5) if waves[f"t{bit}"][index] > level)

    # find reset release and the clock edges after it
    reset_rises = rises("rst_n")
    assert len(reset_rises) == 1, f"rst_n rises {len(reset_rises)} times"
    released = reset_rises[0]
    assert abs(released - RESET_RELEASE) < EDGE_SLACK, f"rst_n rises at {released * 1e6:.3f} us"
    assert abs(measures["t_rst_n"] - released) < 1e-8, "deck and waveform disagree on rst_n"
    edges = [edge for edge in rises("clk") if edge > released]
    assert len(edges) >= READY_EDGES + 2, f"only {len(edges)} clock edges after rst_n"

    def edge(number):
        return edges[number - 1]

    first_edge = SYNC_EDGES
    settle_end = first_edge + SETTLE_CYCLES
    enable_edge = settle_end + SEARCH_CYCLES
    report(capsys, f"target {target:05b}: rst_n at {released * 1e6:.2f} us, "
           f"synchroniser released at {edge(first_edge) * 1e6:.2f} us")

    # check the reset state before the search
    for name in ["cal", "cmp_en"]:
        assert high(name, 0.1e-6, edge(enable_edge) - EDGE_SLACK), f"{name} is not high before enable"
    for name in ["drv_en", "ready"]:
        assert low(name, 0.1e-6, edge(enable_edge) - EDGE_SLACK), f"{name} is not low before enable"
    assert low("pass_en", 0.1e-6, edge(enable_edge) - PERIOD / 2 - EDGE_SLACK), "pass_en is not low before enable"
    for moment in np.arange(1e-6, edge(settle_end + 1) - EDGE_SLACK, PERIOD / 2):
        assert code_at(moment) == 0b10000, f"trim is {code_at(moment):05b} at {moment * 1e6:.2f} us"

    # check auto-zero and every decision of the search
    expected = sar_codes(target)
    for step in range(SEARCH_CYCLES):
        start, stop = edge(settle_end + step), edge(settle_end + step + 1)
        middle = start + PERIOD / 2
        assert high("az", start + EDGE_SLACK, middle - EDGE_SLACK), \
            f"az is not high in the first half of search period {step + 1}"
        assert low("az", middle + EDGE_SLACK, stop - EDGE_SLACK), \
            f"az is not low in the second half of search period {step + 1}"
        decided = code_at(stop + PERIOD / 2)
        assert decided == expected[step], \
            f"after decision {step + 1} trim is {decided:05b}, expected {expected[step]:05b}"
    report(capsys, f"target {target:05b}: search codes "
           + " ".join(f"{code:05b}" for code in expected))

    # check the enable step
    drv_rises, pass_rises, ready_rises = rises("drv_en"), rises("pass_en"), rises("ready")
    assert len(drv_rises) == 1 and len(falls("drv_en")) == 0, "drv_en does not rise exactly once"
    assert len(pass_rises) == 1 and len(falls("pass_en")) == 0, "pass_en does not rise exactly once"
    assert len(ready_rises) == 1 and len(falls("ready")) == 0, "ready does not rise exactly once"
    drv_time, pass_time, ready_time = drv_rises[0], pass_rises[0], ready_rises[0]
    assert 0 < drv_time - edge(enable_edge) < EDGE_SLACK, \
        f"drv_en rises at {drv_time * 1e6:.3f} us, not at the enable edge {edge(enable_edge) * 1e6:.3f} us"
    assert 0 < pass_time - (edge(enable_edge) - PERIOD / 2) < EDGE_SLACK, \
        "pass_en does not rise half a clock period ahead of drv_en"
    for name in ["cal", "cmp_en"]:
        edges_down = falls(name)
        assert len(edges_down) == 1 and 0 < edges_down[0] - edge(enable_edge) < EDGE_SLACK, \
            f"{name} does not fall once at the enable edge"
    assert low("az", edge(enable_edge) - PERIOD / 2 + EDGE_SLACK, STOP), "az is not low from enable on"

    # check the held code and the time of ready
    assert code_at(STOP) == target, f"trim ends at {code_at(STOP):05b}, expected {target:05b}"
    for moment in np.arange(edge(enable_edge) + EDGE_SLACK, STOP, PERIOD / 2):
        assert code_at(moment) == target, f"trim is not held at {moment * 1e6:.2f} us"
    edges_to_ready = sum(1 for moment in edges if moment <= ready_time)
    assert edges_to_ready == READY_EDGES, \
        f"ready rises at clock edge {edges_to_ready} after rst_n, expected {READY_EDGES}"
    assert 0 < ready_time - edge(READY_EDGES) < EDGE_SLACK, "ready does not rise at its clock edge"
    assert ready_time - released <= READY_BUDGET, \
        f"ready {(ready_time - released) * 1e6:.1f} us after rst_n, budget {READY_BUDGET * 1e6:.0f} us"
    for name, moment in [("t_drv_en", drv_time), ("t_pass_en", pass_time), ("t_ready", ready_time)]:
        assert abs(measures[name] - moment) < 1e-8, f"deck and waveform disagree on {name}"

    report(capsys, f"target {target:05b}: from rst_n, drv_en {(drv_time - released) * 1e6:.2f} us, "
           f"pass_en {(pass_time - released) * 1e6:.2f} us, ready {(ready_time - released) * 1e6:.2f} us "
           f"(clock edge {edges_to_ready}), trim {code_at(STOP):05b}")
