"""Tests of the testbench measurements against signals with known answers."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402


def two_pole(freq, gain, p1, p2):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def exact_margin(gain, p1, p2):
    # solve |T| = 1 by bisection on a log axis
    lo, hi = math.log10(p1), 12.0
    for _ in range(200):
        mid = (lo + hi) / 2
        f = 10 ** mid
        if abs(two_pole(np.array([f]), gain, p1, p2)[0]) > 1:
            lo = mid
        else:
            hi = mid
    fc = 10 ** lo
    phase = -math.degrees(math.atan(fc / p1) + math.atan(fc / p2))
    return fc, 180 + phase


FREQ = np.logspace(-2, 9, 1101)


def write(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


# reading

def test_read_table_real_and_complex(tmp_path):
    path = tmp_path / "a.dat"
    write(path, ["frequency", "v(A)", "v(A)", "i(v1)"], [[1, 2, 3, 4], [10, 5, 6, 7], [100, 8, 9, 10]])
    table = measure.read_table(str(path))
    assert np.allclose(table["frequency"], [1, 10, 100])
    assert np.allclose(table["v(a)"], [2 + 3j, 5 + 6j, 8 + 9j])
    assert np.allclose(table["i(v1)"], [4, 7, 10])


def test_read_table_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "none.dat"))


def test_read_table_garbled(tmp_path):
    path = tmp_path / "g.dat"
    path.write_text("time v(x)\n0 1\n1e-6 abc\n2e-6 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_read_table_ragged(tmp_path):
    path = tmp_path / "r.dat"
    path.write_text("time v(x)\n0 1\n1e-6 2 5\n2e-6 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


# loop gain

@pytest.mark.parametrize("p2", [3e4, 1e5, 1e6])
def test_phase_margin_two_pole(p2):
    gain, p1 = 1000.0, 100.0
    fc, margin = measure.phase_margin(FREQ, two_pole(FREQ, gain, p1, p2))
    fc_exact, margin_exact = exact_margin(gain, p1, p2)
    assert fc == pytest.approx(fc_exact, rel=0.02)
    assert margin == pytest.approx(margin_exact, abs=0.5)


def test_phase_margin_rising_phase_is_negative():
    # a right-half-plane pole makes the phase rise towards +90 degrees
    s = 2j * np.pi * FREQ
    rising = 1000.0 / (1 - s / (2 * np.pi * 100.0))
    fc, margin = measure.phase_margin(FREQ, rising)
    assert margin < 0
    assert fc == pytest.approx(1e5, rel=0.05)


def test_phase_margin_positive_feedback_is_negative():
    fc, margin = measure.phase_margin(FREQ, -two_pole(FREQ, 1000.0, 100.0, 1e6))
    assert margin <= -150


def synthetic(points_mag, points_phase):
    # magnitude (dB) and phase (degrees) at given frequencies, straight lines between
    logf = np.log10(FREQ)
    mag = np.interp(logf, [math.log10(f) for f, _ in points_mag], [m for _, m in points_mag])
    phase = np.interp(logf, [math.log10(f) for f, _ in points_phase], [p for _, p in points_phase])
    return 10 ** (mag / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first,last", [(-100.0, -170.0), (-170.0, -100.0)])
def test_phase_margin_takes_the_worst_crossing_in_either_order(first, last):
    # unity at 1e4 Hz, back above unity near 1e5 Hz, unity again at 1e6 Hz
    mag = [(1e-2, 60), (1e4, 0), (3e4, -6), (1e5, 6), (1e6, 0), (1e9, -60)]
    phase = [(1e-2, 0), (1e2, -90), (1e4, first), (1e6, last), (1e9, -270)]
    fc, margin = measure.phase_margin(FREQ, synthetic(mag, phase))
    assert margin == pytest.approx(10.0, abs=1.0)
    assert fc == pytest.approx(1e6 if last < first else 1e4, rel=0.05)


def test_phase_margin_needs_a_crossing():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQ, np.full(FREQ.shape, 0.5 + 0j))


def test_phase_margin_needs_increasing_frequency():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQ[::-1], two_pole(FREQ[::-1], 1000.0, 100.0, 1e5))


def test_middlebrook_recovers_a_loaded_loop():
    # forward gain a with return-side impedance za into an input impedance zb
    s = 2j * np.pi * FREQ
    a = two_pole(FREQ, 1000.0, 100.0, 1e6)
    za = 1e5 / (1 + s * 1e5 * 1e-12)
    zb = 1 / (s * 2e-12) + 1e3
    true = a * zb / (za + zb)
    # run one: unit series source, return side v_a, injected side v_b = v_a + 1
    v_b = 1 / (1 + a + za / zb)
    v_a = v_b - 1
    # run two: unit current into the injected side
    v = 1 / (1 / zb + (1 + a) / za)
    i_probe = v * (1 + a) / za
    got = measure.loop_gain(v_a, v_b, i_probe)
    assert np.allclose(got, true, rtol=1e-9)
    # voltage injection alone is wrong here, so the test can tell the two apart
    assert not np.allclose(-v_a / v_b, true, rtol=1e-2)


def test_kick_ratio():
    time = np.linspace(0, 80e-6, 8001)
    t = np.clip(time - 20e-6, 0, None)
    ringing = 0.6 + 0.01 * np.exp(-t / 5e-6) * np.sin(2 * np.pi * 1e5 * t)
    steady = 0.6 + 0.01 * np.sin(2 * np.pi * 1e5 * t) * (time > 20e-6)
    assert measure.kick_ratio(time, ringing, 20e-6, 20e-6) < 0.01
    assert measure.kick_ratio(time, steady, 20e-6, 20e-6) == pytest.approx(1.0, rel=0.02)


def test_kick_ratio_needs_a_response():
    time = np.linspace(0, 80e-6, 801)
    with pytest.raises(measure.MeasureError):
        measure.kick_ratio(time, np.full(time.shape, 0.6), 20e-6, 20e-6)


# regulation

STATE_HEADER = "state vout_mv difference_mv s1_mv fall_gate_mv rise_gate_mv\n"


def write_states(path, rows):
    path.write_text(STATE_HEADER + "".join(" ".join(str(x) for x in row) + "\n" for row in rows))
    return str(path)


def test_regulation_in_band(tmp_path):
    path = write_states(tmp_path / "s.txt", [("disabled", 601.7, 0.33, 570.3, 0.0002, -0.00001),
                                             ("enabled", 598.2, -0.35, 570.2, 0.0004, 0.0013)])
    states = measure.read_states(path)
    assert [name for name, _ in states] == ["disabled", "enabled"]
    output, difference = measure.check_regulation(states, ("disabled", "enabled"))
    assert output == pytest.approx(-1.8)
    assert difference == pytest.approx(-0.35)


@pytest.mark.parametrize("first,second", [(0.2, -0.9), (-0.9, 0.2)])
def test_regulation_worst_in_either_order(tmp_path, first, second):
    path = write_states(tmp_path / "s.txt", [("a", 600 + 5 * first, first, 500, 0, 0),
                                             ("b", 600 + 5 * second, second, 500, 0, 0)])
    output, difference = measure.check_regulation(measure.read_states(path))
    assert difference == pytest.approx(-0.9)
    assert output == pytest.approx(-4.5)


@pytest.mark.parametrize("row", [
    ("unsettled", 562.0, -21.0, 900.0, 0.0, 0.0),    # in_ref at 99 mV
    ("detector_on", 555.0, -1.5, 899.0, 0.0, 89.0),  # output low and a detector gate 89 mV off
    ("offset", 611.0, 2.2, 500.0, 0.0, 0.0),          # difference just over 2 mV
    ("gate_only", 600.5, 0.1, 500.0, -6.0, 0.0),      # regulating, but a gate off its bias
])
def test_regulation_fails_out_of_band(tmp_path, row):
    path = write_states(tmp_path / "s.txt", [("good", 601.0, 0.2, 500.0, 0.0, 0.0), row])
    with pytest.raises(measure.MeasureError):
        measure.check_regulation(measure.read_states(path))


def test_regulation_without_detector_columns(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("state vout_mv difference_mv s1_mv\ncode16 602.1 0.42 640.0\n")
    output, difference = measure.check_regulation(measure.read_states(str(path)))
    assert output == pytest.approx(2.1)
    assert difference == pytest.approx(0.42)


def test_regulation_needs_every_state(tmp_path):
    path = write_states(tmp_path / "s.txt", [("disabled", 601.7, 0.33, 570.3, 0, 0)])
    with pytest.raises(measure.MeasureError):
        measure.check_regulation(measure.read_states(path), measure.LOOP_STATES)


@pytest.mark.parametrize("text", [
    "",
    STATE_HEADER,
    "name vout_mv difference_mv s1_mv\na 600 0 500\n",
    STATE_HEADER + "disabled 601.7 0.33 570.3 0.0002\n",
    STATE_HEADER + "disabled 601.7 abc 570.3 0.0002 0\n",
    STATE_HEADER + "disabled 601.7 nan 570.3 0.0002 0\n",
    STATE_HEADER + "enabled\n",
])
def test_read_states_garbled(tmp_path, text):
    path = tmp_path / "s.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_states(str(path))


@pytest.mark.parametrize("bench,name,states", [
    ("loop", "loop_state.txt", measure.LOOP_STATES),
    ("kick", "kick_state.txt", measure.KICK_STATES),
    ("class_b", "class_b_state.txt", measure.CLASS_B_STATES),
    ("error_budget", "error_budget_state.txt", measure.ERROR_BUDGET_STATES),
])
def test_bench_fails_out_of_regulation(monkeypatch, tmp_path, capsys, bench, name, states):
    rows = [(state, 601.0, 0.2, 500.0, 0.0, 0.0) for state in states]
    rows[-1] = (states[-1], 555.0, -1.5, 899.0, 0.0, 89.0)
    write_states(tmp_path / name, rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", bench]) == 1
    assert "out of regulation" in capsys.readouterr().err


def test_kick_bench(tmp_path):
    write_states(tmp_path / "kick_state.txt", [(state, 601.0, 0.2, 500.0, 0.0, 0.0) for state in measure.KICK_STATES])
    time = np.linspace(0, 90e-6, 9001)
    t = np.clip(time - measure.KICK_AT, 0, None)
    vout = 0.6 + 0.01 * np.exp(-t / 5e-6) * np.sin(2 * np.pi * 1e5 * t)
    write(tmp_path / "loop_kick.dat", ["time", "v(vout)"], np.column_stack([time, vout]))
    results = measure.bench_kick(str(tmp_path))
    assert results["kick_ratio"] < 0.01
    assert results["output_error_mv"] == pytest.approx(1.0)


def test_read_states_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_states(str(tmp_path / "none.txt"))


# power-up

def power_up(t_ready, t_settle, final=0.6):
    time = np.linspace(0, 260e-6, 26001)
    ready = np.where(time > t_ready, 1.0, 0.0)
    vout = np.where(time < 140e-6, 0.0, final - 0.1 * np.exp(-(time - 140e-6) / 1e-6))
    vout = np.where((time >= 140e-6) & (time < t_settle), 0.57, vout)
    return time, vout, ready


def test_ready_time_waits_for_the_output():
    time, vout, ready = power_up(170e-6, 186e-6)
    t_ready, t_pin = measure.ready_time(time, vout, ready, 1.0)
    assert t_pin == pytest.approx(170e-6, abs=0.02e-6)
    assert t_ready == pytest.approx(186e-6, abs=0.05e-6)


def test_ready_time_waits_for_the_pin():
    time, vout, ready = power_up(200e-6, 150e-6)
    t_ready, _ = measure.ready_time(time, vout, ready, 1.0)
    assert t_ready == pytest.approx(200e-6, abs=0.02e-6)


def test_ready_time_output_out_of_band():
    time, vout, ready = power_up(170e-6, 150e-6, final=0.62)
    t_ready, _ = measure.ready_time(time, vout, ready, 1.0)
    assert t_ready == pytest.approx(260e-6)


def test_ready_time_without_ready():
    time, vout, _ = power_up(170e-6, 150e-6)
    with pytest.raises(measure.MeasureError):
        measure.ready_time(time, vout, np.zeros(time.shape), 1.0)


def clock(delay):
    time = np.linspace(0, 60e-6, 60001)
    phase = np.mod(time - delay, 10e-6)
    return time, np.where((time >= delay) & (phase < 5e-6), 1.0, 0.0)


def test_clock_lead_takes_the_last_edge_before_release():
    time, signal = clock(0.8e-6)
    assert measure.clock_lead(time, signal, 21.0e-6, 0.5) == pytest.approx(0.2e-6, abs=2e-9)
    time, signal = clock(1.2e-6)
    assert measure.clock_lead(time, signal, 21.0e-6, 0.5) == pytest.approx(9.8e-6, abs=2e-9)


def test_clock_lead_without_an_edge_before_release():
    time, signal = clock(30e-6)
    with pytest.raises(measure.MeasureError):
        measure.clock_lead(time, signal, 21.0e-6, 0.5)


# forced code sweep

def sweep(best, held):
    """Held code on the transient's bits, and a forced sweep listed in scrambled order."""
    time = np.linspace(0, 640e-6, 6401)
    bits = [np.full(time.shape, ((held >> k) & 1) * 1.0) for k in range(5)]
    window = list(range(max(0, held - 3), min(31, held + 3) + 1))
    codes = np.array(window[1::2] + window[0::2], dtype=float)
    difference = 0.6e-3 * (codes - best) + 0.1e-3
    return time, bits, codes, difference


@pytest.mark.parametrize("best,held,found_code", [(13, 13, 13), (13, 15, 13), (15, 13, 15), (0, 31, 28), (31, 0, 3), (2, 1, 2)])
def test_code_error(best, held, found_code):
    time, bits, codes, difference = sweep(best, held)
    assert measure.code_at(time, bits, measure.ACCURACY_HELD_AT, 1.0) == held
    found, residual = measure.best_code(codes, difference, held)
    assert found == found_code
    if found == best:
        assert residual == pytest.approx(0.1e-3, rel=1e-3)


def test_sweep_with_a_code_missing():
    _, _, codes, difference = sweep(13, 13)
    with pytest.raises(measure.MeasureError):
        measure.best_code(codes[:-1], difference[:-1], 13)


def test_sweep_with_a_code_twice():
    _, _, codes, difference = sweep(13, 13)
    codes[2] = codes[3]
    with pytest.raises(measure.MeasureError):
        measure.best_code(codes, difference, 13)


def test_sweep_around_another_code():
    _, _, codes, difference = sweep(13, 13)
    with pytest.raises(measure.MeasureError):
        measure.best_code(codes, difference, 20)


# residual at the held code

def rising_sweep(null, held, slope=0.6e-3):
    """Forced sweep around the held code whose difference rises through zero at code null."""
    window = list(range(max(0, held - 3), min(31, held + 3) + 1))
    codes = np.array(window[1::2] + window[0::2], dtype=float)
    return codes, slope * (codes - null)


@pytest.mark.parametrize("null,held,expected", [(13.3, 13, -0.3), (12.6, 13, 0.4), (15.0, 15, 0.0), (0.8, 0, -0.8), (30.9, 31, 0.1)])
def test_residual_step_known_answer(null, held, expected):
    codes, difference = rising_sweep(null, held)
    assert measure.residual_step(codes, difference, held) == pytest.approx(expected, abs=1e-9)


def test_residual_step_ignores_the_step_size():
    codes, difference = rising_sweep(13.3, 13, slope=1.3e-3)
    assert measure.residual_step(codes, difference, 13) == pytest.approx(-0.3, abs=1e-9)


def test_residual_step_sign_follows_the_side_of_the_null():
    below = measure.residual_step(*rising_sweep(13.25, 13), 13)
    above = measure.residual_step(*rising_sweep(12.75, 13), 13)
    assert below == pytest.approx(-0.25, abs=1e-9)
    assert above == pytest.approx(0.25, abs=1e-9)


def test_residual_step_falling_sweep_fails():
    codes, difference = rising_sweep(13.3, 13)
    with pytest.raises(measure.MeasureError):
        measure.residual_step(codes, -difference, 13)


def test_residual_step_garbled_neighbour_fails():
    codes, difference = rising_sweep(13.3, 13)
    difference[codes == 14] = difference[codes == 12]
    with pytest.raises(measure.MeasureError):
        measure.residual_step(codes, difference, 13)


def test_residual_step_neighbour_off_regulation_fails():
    codes, difference = rising_sweep(18.0, 18)
    difference[codes == 17] = -0.497
    with pytest.raises(measure.MeasureError):
        measure.residual_step(codes, difference, 18)


def test_residual_step_short_sweep_fails():
    codes, difference = rising_sweep(13.3, 13)
    keep = codes != 14
    with pytest.raises(measure.MeasureError):
        measure.residual_step(codes[keep], difference[keep], 13)


def test_residual_step_unequal_columns_fail():
    codes, difference = rising_sweep(13.3, 13)
    with pytest.raises(measure.MeasureError):
        measure.residual_step(codes, difference[:-1], 13)


def accuracy_run(folder, held, codes, difference):
    """An accuracy run that holds one code at 1.2 V, with its forced sweep."""
    time = np.linspace(0, 640e-6, 641)
    bits = [np.full(time.shape, ((held >> k) & 1) * 1.2) for k in range(5)]
    write(folder / "accuracy.dat", ["time", "v(sup)"] + [f"v(t{k})" for k in range(5)],
          np.column_stack([time, np.full(time.shape, 1.2)] + bits))
    with open(folder / "sweep.dat", "w") as handle:
        handle.write("code difference\n")
        for code, value in zip(codes, difference):
            handle.write(f"{code:.0f} {value:.6e}\n")


def test_accuracy_bench_reports_the_residual(monkeypatch, tmp_path):
    held = 17
    codes, difference = rising_sweep(17.4, held)
    accuracy_run(tmp_path, held, codes, difference)
    results = measure.bench_accuracy(str(tmp_path))
    assert results["code"] == held
    assert results["code_error_lsb"] == 0
    assert results["residual_step"] == pytest.approx(-0.4, abs=1e-6)


def test_accuracy_bench_leaves_out_a_garbled_residual(monkeypatch, tmp_path, capsys):
    held = 17
    codes, _ = rising_sweep(17.4, held)
    accuracy_run(tmp_path, held, codes, np.full(len(codes), -0.484))
    results = measure.bench_accuracy(str(tmp_path))
    assert "residual_step" not in results
    assert results["code"] == held
    assert "residual_step left out" in capsys.readouterr().err


def test_main_without_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["measure.py", "loop"]) == 2


def test_main_with_empty_run_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bench in ("loop", "kick", "class_b", "error_budget", "power_up", "accuracy"):
        assert measure.main(["measure.py", bench]) == 1
