import importlib.util
import math
import os

import numpy as np
import pytest

from cistermcells.measure import MeasureError
from cistermcells.measure.settling import held_settling, settling_time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("term_settle", os.path.join(ROOT, "benches", "term", "term_settle.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

START = 2e-9
READ = START + 8.31e-9
END = READ + 30e-9
FIT = 8e-9
TAU = 1.8e-9
KICK = 0.6  # of the step, left at the start


def held(tau=TAU, step=0.095, drift=0.0, initial=0.4, dt=5e-12, kick=KICK):
    """An output that starts kick times the step short of its final value and closes on it with one time
    constant, while the final value itself drifts."""
    time = np.arange(round((END + 1e-9) / dt) + 1) * dt
    final = initial + step + drift * (time - END)
    values = np.where(time > START, final - kick * step * np.exp(-(time - START) / tau), initial)
    return time, values


def expected(tau=TAU, kick=KICK):
    return tau * math.log(kick / 1e-3)


# HELD PHASE
@pytest.mark.parametrize("sign", [1, -1])
def test_settling_by_hand_both_directions(sign):
    initial = 0.6 - sign * 0.2
    time, values = held(step=sign * 0.095, initial=initial)
    settled, step, drift, left = held_settling(time, values, START, initial, READ, END, FIT)
    assert settled == pytest.approx(expected(), rel=5e-3)
    assert step == pytest.approx(sign * 0.095, rel=1e-6)
    assert drift == pytest.approx(0, abs=10)  # V/s
    assert left == pytest.approx(-KICK * math.exp(-8.31e-9 / TAU), rel=1e-4)


def test_settling_agrees_with_the_plain_measure_without_drift():
    time, values = held()
    inside = time <= END
    plain = settling_time(time[inside], values[inside], START)
    assert held_settling(time, values, START, 0.4, READ, END, FIT)[0] == pytest.approx(plain, rel=5e-3)


@pytest.mark.parametrize("drift", [17e3, -17e3])
def test_drift_is_not_read_as_settling(drift):
    time, values = held(drift=drift)
    settled, _, found, _ = held_settling(time, values, START, 0.4, READ, END, FIT)
    assert found == pytest.approx(drift, rel=1e-2)
    assert settled == pytest.approx(expected(), rel=5e-3)
    inside = time <= END
    with pytest.raises(MeasureError):
        settling_time(time[inside], values[inside], START)


@pytest.mark.parametrize("tau, order", [(1.2e-9, "faster"), (2.6e-9, "slower")])
def test_slower_loop_reads_longer(tau, order):
    time, values = held(tau=tau)
    assert held_settling(time, values, START, 0.4, READ, END, FIT)[0] == pytest.approx(expected(tau), rel=5e-3)


@pytest.mark.parametrize("gap, inside", [(0.05e-9, True), (-0.05e-9, False)])
def test_a_late_exit_just_before_and_just_inside_the_fit_window(gap, inside):
    # a bump of twice the band that ends gap before the fit window opens
    time, values = held(tau=1e-9)
    band = 1e-3 * 0.095
    ends = END - FIT - gap
    values = values + 2 * band * np.clip(1 - np.abs(time - (ends - 0.2e-9)) / 0.2e-9, 0, None)
    if inside:
        settled = held_settling(time, values, START, 0.4, READ, END, FIT)[0]
        assert ends - 0.2e-9 < START + settled < ends
    else:
        with pytest.raises(MeasureError):
            held_settling(time, values, START, 0.4, READ, END, FIT)


@pytest.mark.parametrize("share, fails", [(0.2, False), (0.3, True)])
def test_ripple_in_the_fit_window(share, fails):
    time, values = held()
    band = 1e-3 * 0.095
    ripple = share * band * np.sin(2 * np.pi * time / 2e-9) * (time > END - FIT)
    if fails:
        with pytest.raises(MeasureError, match="still settling"):
            held_settling(time, values + ripple, START, 0.4, READ, END, FIT)
    else:
        held_settling(time, values + ripple, START, 0.4, READ, END, FIT)


def test_small_step_garbled_and_out_of_order_inputs_fail():
    time, values = held(step=0.9e-3)
    with pytest.raises(MeasureError, match="nothing to measure"):
        held_settling(time, values, START, 0.4, READ, END, FIT)
    time, values = held()
    with pytest.raises(MeasureError, match="NaN"):
        held_settling(time, np.where(time > 5e-9, np.nan, values), START, 0.4, READ, END, FIT)
    with pytest.raises(MeasureError, match="out of order"):
        held_settling(time, values, READ, 0.4, START, END, FIT)
    with pytest.raises(MeasureError, match="outside the run"):
        held_settling(time, values, START, 0.4, READ, END + 5e-9, FIT)
    with pytest.raises(MeasureError):
        held_settling(time[:5], values[:4], START, 0.4, READ, END, FIT)


# BENCH CLOCKS
def levels(points, instants):
    time, value = zip(*points)
    return np.interp(instants, time, value)


def test_clocks_never_overlap_and_the_held_phase_is_longer():
    vdd = 1.2
    instants = np.arange(0, bench.end_of_run(), 5e-12)
    clocks = {name: levels(bench.clock_points(name, vdd), instants) > vdd / 2 for name in bench.EDGES}
    assert not (clocks["p1"] & clocks["p2"]).any()
    assert not (clocks["p1e"] & clocks["p2e"]).any()
    assert not ((clocks["p1"] | clocks["p1e"]) & (clocks["p2"] | clocks["p2e"])).any()
    rising = np.flatnonzero(np.diff(clocks["p2"].astype(int)) == 1)
    falling = np.flatnonzero(np.diff(clocks["p2"].astype(int)) == -1)
    widths = (instants[falling] - instants[rising[:falling.size]]) * 1e9
    normal = bench.PERIOD / 2 - 0.65e-9
    held = [i for i, width in enumerate(widths) if width > normal * 1e9 + 1]
    assert held == [bench.HELD["rising"]]
    assert widths[held[0]] == pytest.approx((normal + bench.HOLD) * 1e9, abs=0.01)
    assert np.allclose(np.delete(widths, held), normal * 1e9, atol=0.01)
    # the run ends in the second held phase 2, at its read instant
    assert rising.size == falling.size + 1 == bench.HELD["falling"] + 1
    last = instants[rising[-1]]
    assert last == pytest.approx(bench.at(bench.HELD["falling"], bench.P2_RISE), abs=0.1e-9)
    assert bench.end_of_run() - last == pytest.approx(bench.READ_AFTER_RISE + bench.HOLD + bench.EDGE, abs=bench.EDGE)


def test_input_moves_in_phase_1_of_each_held_period():
    points = bench.input_points()
    moves = [t for (t, v), (_, w) in zip(points, points[1:]) if v != w]
    p1 = [bench.at(bench.HELD[name], bench.EDGES["p1"][0]) for name in ("rising", "falling")]
    p1_end = [bench.at(bench.HELD[name], bench.EDGES["p1"][1]) for name in ("rising", "falling")]
    assert len(moves) == 2
    for move, start, end in zip(moves, p1, p1_end):
        assert start < move and move + bench.INPUT_EDGE < end


# BENCH READING
def write(path, time, out):
    lines = ["time v(out) v(xdut.x)"] + [f"{t:.12e} {v:.12e} 1.0" for t, v in zip(time, out)]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def bench_run(rising_tau, falling_tau, dt=10e-12):
    """The bench's output as a two-direction first-order cell would give it."""
    time = np.arange(round((bench.end_of_run() + 0.5e-9) / dt) + 1) * dt
    out = np.full_like(time, 0.4)
    for name, tau, level in (("rising", rising_tau, 0.495), ("falling", falling_tau, 0.400)):
        start = bench.at(bench.HELD[name], bench.P2_RISE)
        before = out[np.searchsorted(time, start) - 1]
        after = time > start
        out[after] = level - KICK * (level - before) * np.exp(-(time[after] - start) / tau)
    return time, out


@pytest.mark.parametrize("rising, falling", [(1.2e-9, 1.9e-9), (1.9e-9, 1.2e-9)])
def test_bench_reads_both_edges(tmp_path, rising, falling):
    time, out = bench_run(rising, falling)
    found = bench.measure(write(tmp_path / "settle.txt", time, out))
    assert found["rising"][0] == pytest.approx(expected(rising), rel=5e-3)
    assert found["falling"][0] == pytest.approx(expected(falling), rel=5e-3)


def test_bench_fails_on_a_missing_garbled_or_wrong_way_run(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.measure(str(tmp_path / "none.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(out) v(xdut.x)\n0 0.4\n1e-9 0.4 1.0\n")
    with pytest.raises(bench.BenchError):
        bench.measure(str(garbled))
    time, out = bench_run(1.2e-9, 1.2e-9)
    with pytest.raises(bench.BenchError, match="moves out"):
        bench.measure(write(tmp_path / "upside.txt", time, 1.0 - out))
