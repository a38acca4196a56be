import importlib.util
import os
import re

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("amp_bench", os.path.join(ROOT, "benches", "amp", "amp_bench.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
MICROVOLT = 1e-6


def falling_run(fa_height, fb_height, start=bench.START):
    """Time and vectors of a falling edge whose fold nodes sit the given heights over their bases from
    start on, and 0.2 V under them before it."""
    time = np.linspace(0.0, bench.END, 801)
    base = 1.0 + 0.01 * np.sin(time / 3e-9)
    before = time < start
    values = {"v(inp)": base.copy(), "v(x)": base + 0.002}
    values["v(xdut.fa)"] = np.where(before, values["v(inp)"] - 0.2, values["v(inp)"] + 0.3)
    values["v(xdut.fb)"] = np.where(before, values["v(x)"] - 0.2, values["v(x)"] + 0.3)
    dip = np.flatnonzero(~before)[len(time) // 8]
    values["v(xdut.fa)"][dip] = values["v(inp)"][dip] + fa_height
    values["v(xdut.fb)"][dip + 7] = values["v(x)"][dip + 7] + fb_height
    return time, values


# FOLD MARGIN
@pytest.mark.parametrize("height, below", [(MICROVOLT, False), (-MICROVOLT, True)])
def test_fold_margin_just_past_the_base(height, below):
    margin = bench.fold_margin(*falling_run(height, 0.1), bench.START)
    assert margin == pytest.approx(height, abs=1e-12)
    assert (margin < 0) == below


@pytest.mark.parametrize("fa, fb", [(0.010, 0.020), (0.020, 0.010), (-0.004, 0.003), (0.003, -0.004)])
def test_fold_margin_takes_the_worse_node_in_either_order(fa, fb):
    assert bench.fold_margin(*falling_run(fa, fb), bench.START) == pytest.approx(min(fa, fb), abs=1e-12)


def test_fold_margin_counts_from_the_start_on():
    time, values = falling_run(0.05, 0.05)
    assert bench.fold_margin(time, values, bench.START) == pytest.approx(0.05, abs=1e-12)
    assert bench.fold_margin(time, values, 0.0) == pytest.approx(-0.2, abs=1e-12)


@pytest.mark.parametrize("vector", ["v(xdut.fa)", "v(xdut.fb)", "v(inp)", "v(x)"])
def test_fold_margin_fails_without_a_vector(vector):
    time, values = falling_run(0.01, 0.01)
    del values[vector]
    with pytest.raises(bench.BenchError, match=f"no vector {re.escape(vector)}$"):
        bench.fold_margin(time, values, bench.START)


def test_fold_margin_fails_on_a_garbled_vector():
    time, values = falling_run(0.01, 0.01)
    with pytest.raises(bench.BenchError, match=r"v\(x\) does not hold"):
        bench.fold_margin(time, dict(values, **{"v(x)": values["v(x)"][:-1]}), bench.START)
    nan = values["v(xdut.fb)"].copy()
    nan[-1] = np.nan
    with pytest.raises(bench.BenchError, match=r"v\(xdut\.fb\) does not hold"):
        bench.fold_margin(time, dict(values, **{"v(xdut.fb)": nan}), bench.START)


def test_fold_margin_fails_when_the_run_ends_before_the_start():
    time, values = falling_run(0.01, 0.01)
    with pytest.raises(bench.BenchError, match=r"no time point"):
        bench.fold_margin(time, values, time[-1] + 1e-12)


@pytest.mark.parametrize("fa, fb, lines", [
    (0.0123, 0.02, ["fold_margin_mv = 12.3", "fold_below_base = 0"]),
    (0.02, -MICROVOLT, ["fold_margin_mv = -0.001", "fold_below_base = 1"]),
])
def test_settle_prints_its_figures(monkeypatch, capsys, fa, fb, lines):
    edges = {"rising": (4.5e-9, falling_run(0.5, 0.5)), "falling": (6.25e-9, falling_run(fa, fb))}
    monkeypatch.setattr(bench, "_edge", lambda folder, name, level, sign: edges[name])
    bench.settle("unused")
    assert capsys.readouterr().out.splitlines() == ["# rising 4.5000 ns, falling 6.2500 ns",
                                                    "settle_ns = 6.25"] + lines


# FIGURES
def test_figures_reads_the_named_values():
    log = "noise\ngain = 1.000000e+02\n  ib =  -2.5e-08 \ninet = 3e-9\n"
    assert bench.figures(log, ["gain", "ib"]) == {"gain": 100.0, "ib": -2.5e-08}


@pytest.mark.parametrize("log, missing", [
    ("gain = 1.0e2\n", "inet"),
    ("gain = 1.0e2\ninet = nan\n", "inet"),
    ("gain = inf\ninet = 1\n", "gain"),
    ("gain = 1.0e2 dB\ninet = 1\n", "gain"),
    ("gain =\ninet = 1\n", "gain"),
    ("gain 1.0e2\ninet = 1\n", "gain"),
    ("", "gain inet"),
])
def test_figures_fails_on_a_missing_or_unreadable_value(log, missing):
    with pytest.raises(bench.BenchError, match=rf"^no value printed for {missing}$"):
        bench.figures(log, ["gain", "inet"])


@pytest.mark.parametrize("value", ["1.2.3", "1.0e2,0.0", "abc"])
def test_figures_fails_on_a_garbled_value(value):
    with pytest.raises(bench.BenchError):
        bench.figures(f"gain = {value}\n", ["gain"])


# COMMAND
@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    for name in SIGNOFF:
        monkeypatch.setenv(name, str(tmp_path / name.lower()))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    runs = []
    monkeypatch.setitem(bench.BENCHES, "gain", lambda folder: runs.append(folder))
    return runs


def test_main_runs_the_bench_in_the_signoff_folder(signoff_environment, tmp_path):
    assert bench.main(["gain"]) == 0
    assert signoff_environment == [str(tmp_path / "signoff_dir")]


@pytest.mark.parametrize("empty", [False, True])
@pytest.mark.parametrize("name", SIGNOFF)
def test_main_returns_2_without_a_signoff_variable(signoff_environment, monkeypatch, capsys, name, empty):
    if empty:
        monkeypatch.setenv(name, "")
    else:
        monkeypatch.delenv(name)
    assert bench.main(["gain"]) == 2
    assert signoff_environment == []
    assert f"{name} is not set" in capsys.readouterr().err


def test_main_returns_1_when_the_bench_fails(signoff_environment, monkeypatch, capsys):
    def failing(folder):
        raise bench.BenchError("no value printed for gain")

    monkeypatch.setitem(bench.BENCHES, "gain", failing)
    assert bench.main(["gain"]) == 1
    assert "gain: no value printed for gain" in capsys.readouterr().err


# BASE-CURRENT LOOP
def quiet_run(end=bench.LOOP_RUN, points=20001):
    time = np.linspace(0.0, end, points)
    return time, np.full(time.shape, 1.0)


def test_peak_to_peak_of_a_sine_is_twice_its_amplitude():
    time = np.linspace(0.0, bench.LOOP_RUN, 200001)
    values = 1.0 + 3e-6 * np.sin(2 * np.pi * 600e3 * time)
    assert bench.peak_to_peak(time, values, bench.SWING_FROM, bench.LOOP_RUN) == pytest.approx(6e-6, rel=1e-3)


@pytest.mark.parametrize("first, second", [(2e-6, -1e-6), (-1e-6, 2e-6)])
def test_peak_to_peak_in_either_order(first, second):
    time, values = quiet_run()
    values[np.searchsorted(time, 70e-6)] += first
    values[np.searchsorted(time, 90e-6)] += second
    assert bench.peak_to_peak(time, values, bench.SWING_FROM, bench.LOOP_RUN) == pytest.approx(3e-6, abs=1e-15)


@pytest.mark.parametrize("at, counted", [(bench.SWING_FROM - 10e-9, False), (bench.SWING_FROM + 10e-9, True)])
def test_peak_to_peak_counts_only_the_window(at, counted):
    time, values = quiet_run()
    values[np.searchsorted(time, at)] += 1e-3
    swing = bench.peak_to_peak(time, values, bench.SWING_FROM, bench.LOOP_RUN)
    assert swing == pytest.approx(1e-3 if counted else 0.0, abs=1e-15)


def test_peak_to_peak_fails_when_the_run_ends_early():
    time, values = quiet_run(end=bench.LOOP_RUN - bench.LOOP_STEP)
    with pytest.raises(bench.BenchError, match=r"swing: the run covers"):
        bench.peak_to_peak(time, values, bench.SWING_FROM, bench.LOOP_RUN)


@pytest.mark.parametrize("garble, message", [
    (lambda t, v: (t, v[:-1]), r"time points against"),
    (lambda t, v: (t, np.where(t > 80e-6, np.nan, v)), r"not a number"),
    (lambda t, v: (t[:1], v[:1]), r"time points against"),
    (lambda t, v: (t[(t < 60e-6) | (t > 99.999e-6)], v[(t < 60e-6) | (t > 99.999e-6)]), r"fewer than two time points"),
])
def test_peak_to_peak_fails_on_garbled_input(garble, message):
    time, values = garble(*quiet_run())
    with pytest.raises(bench.BenchError, match=message):
        bench.peak_to_peak(time, values, bench.SWING_FROM, bench.LOOP_RUN)


@pytest.mark.parametrize("move", [3e-3, -3e-3])
def test_kick_move_takes_either_sign_from_the_level_at_the_kick(move):
    time, values = quiet_run()
    values += 0.5
    values[(time > bench.KICK_AT + 10e-9) & (time < bench.KICK_AT + 40e-9)] += move
    values[time > 50e-6] += 0.1  # long after the kick
    assert bench.kick_move(time, values, bench.KICK_AT, bench.KICK_AT + 51e-9) == pytest.approx(abs(move), rel=1e-2)


def write_loop_data(path, kick, swing, vectors=("v(xdut.br)", "v(xdut.gb)")):
    time = np.arange(0.0, bench.LOOP_RUN + bench.LOOP_STEP / 2, 5e-9)
    br = 1.0 + swing / 2 * np.sin(2 * np.pi * 600e3 * time)
    rise = np.clip((time - bench.KICK_AT) / 50e-9, 0.0, 1.0)
    gb = 0.86 + kick * rise * np.exp(-np.clip(time - bench.KICK_AT - 50e-9, 0.0, None) / 5e-6)
    columns = {"v(xdut.br)": br, "v(xdut.gb)": gb}
    with open(path, "w") as target:
        target.write(" ".join(["time"] + list(vectors)) + "\n")
        for row in zip(time, *(columns[name] for name in vectors)):
            target.write(" ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.fixture
def loop_run(monkeypatch, tmp_path):
    """base_loop with ngspice replaced by a written file of the given kick, swing and vectors."""
    def prepare(kick, swing, vectors=("v(xdut.br)", "v(xdut.gb)")):
        monkeypatch.setattr(bench, "power_up", lambda folder, body: None)
        monkeypatch.setattr(bench, "header_lines", lambda: [])

        def fake_run(folder, name, text):
            assert "Ikick 0 xdut.gb pulse(0 1e-07 1e-06 1e-09 1e-09 4.9e-08" in text
            assert "tran 2e-09 0.0001 0 2e-09" in text and "option method=gear" in text
            assert "Cout out 0 2.1e-12" in text and "Cservo sf 0 1" in text
            write_loop_data(os.path.join(folder, "base_loop.txt"), kick, swing, vectors)

        monkeypatch.setattr(bench, "run", fake_run)
        return str(tmp_path)
    return prepare


def test_kick_carries_5_fc():
    assert bench.KICK_CURRENT * (bench.KICK_WIDTH + bench.KICK_EDGE) == pytest.approx(5e-15, rel=1e-9)


def test_base_loop_prints_the_swing_in_mv(loop_run, capsys):
    bench.base_loop(loop_run(3.9e-3, 8e-9))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("# the kick moved gb by 3.")
    assert lines[-1].startswith("br_swing_mv = 8")
    assert float(lines[-1].split("=")[1]) == pytest.approx(8e-6, rel=1e-3)


@pytest.mark.parametrize("kick, passes", [(bench.KICK_FLOOR * 1.02, True), (bench.KICK_FLOOR * 0.98, False)])
def test_base_loop_fails_when_the_kick_misses_gb(loop_run, capsys, kick, passes):
    folder = loop_run(kick, 8e-9)
    if passes:
        bench.base_loop(folder)
        assert capsys.readouterr().out.splitlines()[-1].startswith("br_swing_mv = ")
    else:
        with pytest.raises(bench.BenchError, match=r"the kick moved gb by"):
            bench.base_loop(folder)


@pytest.mark.parametrize("vectors", [("v(xdut.gb)",), ("v(xdut.br)",)])
def test_base_loop_fails_without_a_vector(loop_run, vectors):
    with pytest.raises(bench.BenchError, match=r"base loop: .*no vector"):
        bench.base_loop(loop_run(3.9e-3, 8e-9, vectors))
