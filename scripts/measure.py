#!/usr/bin/env python3
"""Measurements of the meridian-trim testbenches."""

import os
import sys

import numpy as np

READY_BAND = (0.594, 0.606)


class MeasureError(RuntimeError):
    pass


def split_lines(path, least, empty):
    """Words of each non-blank line of a file that must hold at least that many lines."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < least:
        raise MeasureError(f"{path}: {empty}")
    return lines


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    A vector that appears in two neighbouring columns under one name is
    complex (real, imaginary).
    """
    lines = split_lines(path, 3, "no data")
    names = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(x) for x in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite values")
    table = {names[0]: rows[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name] = rows[:, column]
            column += 1
    return table


def column(table, name, path="table"):
    if name not in table:
        raise MeasureError(f"{path}: no column {name}")
    return table[name]


# loop gain

def middlebrook(voltage_gain, current_ratio):
    """Loop gain from Middlebrook's voltage and current injection ratios."""
    return (voltage_gain * current_ratio - 1) / (current_ratio + voltage_gain + 2)


def loop_gain(v_return, v_inject, i_probe):
    """Loop gain at a break from its two AC runs.

    Run one drives the series source: v_return and v_inject are the voltages
    on the return and the injected side. Run two drives a unit current into
    the injected side: i_probe is the current that then flows from there
    through the series source into the return side.
    """
    voltage_gain = -v_return / v_inject
    current_ratio = i_probe / (1 - i_probe)
    return middlebrook(voltage_gain, current_ratio)


def crossings(freq, gain):
    """Frequencies where |gain| crosses 1, interpolated on log axes."""
    magnitude = np.log10(np.abs(gain))
    found = []
    for index in np.nonzero(np.diff(np.sign(magnitude)) != 0)[0]:
        m0, m1 = magnitude[index], magnitude[index + 1]
        f0, f1 = np.log10(freq[index]), np.log10(freq[index + 1])
        found.append((index, 10 ** (f0 + (f1 - f0) * m0 / (m0 - m1))))
    return found


def phase_margin(freq, gain):
    """Unity-gain frequency and phase margin of a loop gain.

    The phase is unwrapped from the lowest frequency, where a negative
    feedback loop reads about 0 degrees. At every crossing of unity the
    phase must have fallen from there; a phase that has risen is reported as
    a negative margin, and so is a loop that starts near 180 degrees. The
    worst crossing is returned.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency axis is not increasing")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase0 = phase[0]
    if abs(phase0) > 30:
        return float("nan"), -abs(phase0)
    found = crossings(freq, gain)
    if not found:
        raise MeasureError("loop gain never crosses unity in the swept range")
    worst = None
    for index, fc in found:
        f0, f1 = np.log10(freq[index]), np.log10(freq[index + 1])
        share = (np.log10(fc) - f0) / (f1 - f0)
        phase_c = phase[index] + share * (phase[index + 1] - phase[index])
        rise = phase_c - phase0
        margin = -rise if rise > 0 else 180 + rise
        if worst is None or margin < worst[1]:
            worst = (fc, margin)
    return worst


def kick_ratio(time, vout, t_kick, window):
    """Peak-to-peak of the output in a late window against an early one."""
    early = (time >= t_kick) & (time < t_kick + window)
    late = (time >= t_kick + 2 * window) & (time < t_kick + 3 * window)
    if early.sum() < 3 or late.sum() < 3:
        raise MeasureError("kick windows hold too few points")
    span_early = np.ptp(vout[early])
    if span_early <= 0:
        raise MeasureError("the kick moved nothing")
    return np.ptp(vout[late]) / span_early


# regulation at an operating point

# The benches hold nominal devices near code 10000, where the input difference in regulation is the
# systematic offset and the gain error over the load, a few tenths of a millivolt. An unsettled
# transient operating point at ss_cold left in_ref at 99 mV and VOUT at 562 mV, and one with the
# detectors on VOUT at 555 mV. 2 mV at the input is 10 mV at the output through the divider.
REGULATION_DIFFERENCE_MV = 2.0
REGULATION_OUTPUT_MV = 10.0
# Nothing carries current through the detectors' gate resistors at rest, so a settled gate sits
# within microvolts of its bias. The state with a detector on had it 89 mV off.
DETECTOR_GATE_MV = 5.0

STATE_COLUMNS = ("vout_mv", "difference_mv", "s1_mv")
DETECTOR_COLUMNS = ("fall_gate_mv", "rise_gate_mv")


def read_states(path):
    """Operating points that a bench wrote: a header, then a name and its numbers on each line."""
    lines = split_lines(path, 2, "no operating point")
    header = lines[0]
    if header[0] != "state" or any(name not in header for name in STATE_COLUMNS):
        raise MeasureError(f"{path}: header {' '.join(header)} lacks {', '.join(STATE_COLUMNS)}")
    states = []
    for line in lines[1:]:
        if len(line) != len(header):
            raise MeasureError(f"{path}: state {line[0]} has {len(line) - 1} of {len(header) - 1} values")
        try:
            values = {name: float(value) for name, value in zip(header[1:], line[1:])}
        except ValueError as error:
            raise MeasureError(f"{path}: state {line[0]}: unreadable number ({error})") from None
        if not all(np.isfinite(list(values.values()))):
            raise MeasureError(f"{path}: state {line[0]}: non-finite values")
        states.append((line[0], values))
    return states


def check_regulation(states, expected=None):
    """Output error and input difference of largest magnitude over the states, each of which must
    regulate.

    Every state must have VOUT within REGULATION_OUTPUT_MV of 600 mV, the amplifier's input
    difference within REGULATION_DIFFERENCE_MV, and any detector gate within DETECTOR_GATE_MV of
    its bias. expected, where given, lists the state names in the order that the bench writes them.
    """
    names = [name for name, _ in states]
    if expected is not None and names != list(expected):
        raise MeasureError(f"states {names}, expected {list(expected)}")
    worst_output, worst_difference = 0.0, 0.0
    for name, values in states:
        output = values["vout_mv"] - 600.0
        difference = values["difference_mv"]
        print(f"measure.py: {name}: VOUT {values['vout_mv']:.3f} mV, input difference {difference:.4f} mV, "
              f"s1 {values['s1_mv']:.1f} mV", file=sys.stderr)
        if abs(output) > REGULATION_OUTPUT_MV or abs(difference) > REGULATION_DIFFERENCE_MV:
            raise MeasureError(f"{name}: out of regulation (VOUT {values['vout_mv']:.3f} mV, "
                               f"input difference {difference:.4f} mV)")
        for gate in DETECTOR_COLUMNS:
            if gate in values and abs(values[gate]) > DETECTOR_GATE_MV:
                raise MeasureError(f"{name}: {gate} {values[gate]:.3f} mV off its bias")
        worst_output = max(worst_output, output, key=abs)
        worst_difference = max(worst_difference, difference, key=abs)
    return worst_output, worst_difference


# power-up

def rising_edges(time, signal, level):
    above = signal > level
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    return [time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i]) for i in edges]


def rising_edge(time, signal, level):
    edges = rising_edges(time, signal, level)
    if not edges:
        raise MeasureError("no rising edge")
    return edges[0]


def clock_lead(time, clock, t_reset, level):
    """Time from the last rising clock edge before reset release to the release.

    A lead just above zero is the worst phase: the synchroniser then waits
    almost a whole period for its first edge.
    """
    before = [edge for edge in rising_edges(time, clock, level) if edge <= t_reset]
    if not before:
        raise MeasureError("no clock edge before reset release")
    return t_reset - before[-1]


def value_at(time, signal, t):
    if t < time[0] or t > time[-1]:
        raise MeasureError("time outside the run")
    return float(np.interp(t, time, signal))


def ready_time(time, vout, ready, vdd, band=READY_BAND):
    """Later of READY rising and the output entering the band for good."""
    t_pin = rising_edge(time, ready, vdd / 2)
    outside = (vout < band[0]) | (vout > band[1])
    if outside[-1]:
        return float(time[-1]), t_pin
    last = np.nonzero(outside)[0]
    t_band = time[last[-1] + 1] if last.size else time[0]
    return float(max(t_pin, t_band)), t_pin


def code_at(time, bits, t, vdd):
    """Trim code from its bit waveforms, least significant bit first."""
    return sum((value_at(time, bit, t) > vdd / 2) << k for k, bit in enumerate(bits))


# the accuracy bench sweeps the held code and this many codes either side
SWEEP_REACH = 3


def best_code(codes, difference, held):
    """Code of a forced sweep around the held code that leaves the least input difference.

    The sweep must hold each code from held - SWEEP_REACH to held + SWEEP_REACH, clipped
    to 0 and 31, once. The difference rises monotonically with the code, so a best code
    at an inner edge of the window means that the true best lies at least that far off.
    """
    codes = np.asarray(codes)
    expected = list(range(max(0, held - SWEEP_REACH), min(31, held + SWEEP_REACH) + 1))
    if sorted(codes.tolist()) != expected:
        raise MeasureError(f"the sweep holds codes {codes.tolist()}, not each of {expected[0]} to {expected[-1]} once")
    magnitude = np.abs(np.asarray(difference))
    return int(codes[np.argmin(magnitude)]), float(np.min(magnitude))


def residual_step(codes, difference, held):
    """Input difference at the held code over the step of the same sweep, signed.

    The step is the slope between the held code's neighbours (one side at code 0 or 31). The
    difference must rise through the held code in steps within a factor of two of the sweep's
    median step, which rejects a sweep point that settled off regulation. A result of -0.3
    means that the null lies 0.3 of a step above the held code.
    """
    codes = np.asarray(codes)
    difference = np.asarray(difference, dtype=float)
    if codes.shape != difference.shape:
        raise MeasureError("the sweep has unequal code and difference columns")
    expected = list(range(max(0, held - SWEEP_REACH), min(31, held + SWEEP_REACH) + 1))
    if sorted(codes.tolist()) != expected:
        raise MeasureError(f"the sweep holds codes {codes.tolist()}, not each of {expected[0]} to {expected[-1]} once")
    at = dict(zip(codes.astype(int).tolist(), difference.tolist()))

    # take the slope from the neighbours, each side like the sweep's typical step
    typical = float(np.median(np.diff([at[c] for c in expected])))
    lower, upper = max(0, held - 1), min(31, held + 1)
    sides = [at[held] - at[lower]] if lower < held else []
    sides += [at[upper] - at[held]] if upper > held else []
    if typical <= 0 or any(not typical / 2 <= side <= 2 * typical for side in sides):
        raise MeasureError(f"the difference does not rise through the held code {held} in steps like the sweep's")
    step = (at[upper] - at[lower]) / (upper - lower)
    return at[held] / step


# benches

# benches/loop.sp: the operating point with the transient path disabled, then the one that each AC
# run linearises about, with the path enabled
LOOP_STATES = ("disabled", "outer_voltage", "outer_current", "inner_voltage", "inner_current")


def bench_loop(folder):
    output, difference = check_regulation(read_states(os.path.join(folder, "loop_state.txt")), LOOP_STATES)
    results = {"output_error_mv": output, "input_difference_mv": difference}
    for name, label in (("fb", ""), ("s1", "inner_")):
        path_v = os.path.join(folder, f"loop_{name}_v.dat")
        path_i = os.path.join(folder, f"loop_{name}_i.dat")
        voltage, current = read_table(path_v), read_table(path_i)
        freq = column(voltage, "frequency", path_v)
        if not np.allclose(freq, column(current, "frequency", path_i)):
            raise MeasureError(f"{name}: the two runs have different frequencies")
        names = [n for n in voltage if n != "frequency"]
        if len(names) != 2:
            raise MeasureError(f"{path_v}: expected the return and the injected voltage")
        gain = loop_gain(voltage[names[0]], voltage[names[1]], current[[n for n in current if n != "frequency"][0]])
        fc, margin = phase_margin(freq, gain)
        results[f"{label}ugf_khz"] = fc / 1e3
        results[f"{label}pm_deg"] = margin
    return results


# benches/kick.sp: the operating point with the transient path disabled, the state with it enabled
# just before the kick, and the kick itself
KICK_STATES = ("at_0", "at_29.9u")
KICK_AT = 30e-6


def bench_kick(folder):
    output, difference = check_regulation(read_states(os.path.join(folder, "kick_state.txt")), KICK_STATES)
    path = os.path.join(folder, "loop_kick.dat")
    kick = read_table(path)
    ratio = kick_ratio(column(kick, "time", path), column(kick, "v(vout)", path), KICK_AT, 20e-6)
    return {"output_error_mv": output, "input_difference_mv": difference, "kick_ratio": ratio}


# benches/class_b.sp: at each load, the operating point with the transient path disabled and the
# state 60 us after it is enabled, where the rest currents are read
CLASS_B_STATES = tuple(f"load/{load}/at/{at}" for load in ("1e12", "60k", "6k", "600", "120") for at in ("0", "62u"))


def bench_class_b(folder):
    path = os.path.join(folder, "class_b_state.txt")
    output, difference = check_regulation(read_states(path), CLASS_B_STATES)
    return {"output_error_mv": output, "input_difference_mv": difference}


# benches/error_budget.sp: regulation at 1 mA at codes 10000 and 10001, then at both supply ends
# with no load and 5 mA
ERROR_BUDGET_STATES = ("code16", "code17") + tuple(
    f"supply/{supply}/load/{load}" for supply in ("0.9", "1.2") for load in ("1e12", "120"))


def bench_error_budget(folder):
    path = os.path.join(folder, "error_budget_state.txt")
    output, difference = check_regulation(read_states(path), ERROR_BUDGET_STATES)
    return {"output_error_mv": output, "input_difference_mv": difference}


def bench_power_up(folder):
    path = os.path.join(folder, "power_up.dat")
    table = read_table(path)
    time = column(table, "time", path)
    vdd = float(np.max(column(table, "v(sup)", path)))
    vout = column(table, "v(vout)", path)
    t_ready, t_pin = ready_time(time, vout, column(table, "v(ready)", path), vdd)
    t_pass = rising_edge(time, column(table, "v(xdut.pass_en)", path), vdd / 2)
    t_reset = rising_edge(time, column(table, "v(xdut.rst_n)", path), vdd / 2)
    lead = clock_lead(time, column(table, "v(clk)", path), t_reset, vdd / 2)
    after = time >= t_pass
    return {
        "t_ready_us": 1e6 * t_ready,
        "t_rst_n_us": 1e6 * t_reset,
        "clock_lead_us": 1e6 * lead,
        "vout_at_ready_mv": 1e3 * value_at(time, vout, t_pin),
        "vout_peak_mv": 1e3 * float(np.max(vout[after])),
    }


# benches/accuracy.sp: the held code is read on the last plateau of the transient
ACCURACY_HELD_AT = 630e-6


def bench_accuracy(folder):
    path = os.path.join(folder, "accuracy.dat")
    table = read_table(path)
    time = column(table, "time", path)
    supply = value_at(time, column(table, "v(sup)", path), ACCURACY_HELD_AT)
    bits = [column(table, f"v(t{k})", path) for k in range(5)]
    code = code_at(time, bits, ACCURACY_HELD_AT, supply)
    sweep_path = os.path.join(folder, "sweep.dat")
    sweep = read_table(sweep_path)
    codes, difference = column(sweep, "code", sweep_path), column(sweep, "difference", sweep_path)
    best, residual = best_code(codes, difference, code)
    results = {
        "code": code,
        "best_code": best,
        "best_residual_mv": 1e3 * residual,
        "code_error_lsb": abs(code - best),
    }

    # Leave the residual out of a sweep that does not rise through the held code, rather than
    # fail the run. At ss_cold some of the sweep's operating points fall back to a transient
    # operating point that ends off regulation, and the output rows of the same run still hold.
    # A row that asks for the residual then fails for want of it.
    try:
        results["residual_step"] = residual_step(codes, difference, code)
    except MeasureError as error:
        print(f"measure.py: residual_step left out: {error}", file=sys.stderr)
    return results


BENCHES = {
    "loop": bench_loop,
    "kick": bench_kick,
    "class_b": bench_class_b,
    "error_budget": bench_error_budget,
    "power_up": bench_power_up,
    "accuracy": bench_accuracy,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}  (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    print(f"measure.py: {argv[1]} in {folder}", file=sys.stderr)
    try:
        results = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
