import cmath
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from cistermcells.measure import MeasureError
from cistermcells.measure import term
from cistermcells.measure.response import ideal_ldi
from test_measure import write_wrdata  # noqa: F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = term.PERIOD
AMPLITUDE = 0.025
GAIN = 1.004 * cmath.exp(1j * math.radians(0.05))




def grid(periods, points=20):
    """Time points of a run, with every read instant among them."""
    base = np.arange(periods * points) * PERIOD / points
    reads = np.arange(periods) * PERIOD + term.SAMPLE
    return np.unique(np.concatenate((base, reads, [periods * PERIOD])))


def held(time, value):
    """A level that changes once a period, at a quarter period, and holds through phase 2."""
    start = np.floor((time - PERIOD / 4) / PERIOD) * PERIOD + PERIOD / 4
    return value(np.maximum(start, 0.0))


RUN_PERIODS = term.TONE_PERIODS + 2 * term.DC_PERIODS


def tone_folder(folder, gain=GAIN, dc_gain=None, current=None, periods=RUN_PERIODS, dc_step=0.1, boosted_error=0.05):
    """response.txt of a cell whose response is gain times the ideal one: tones, then the input at
    vcmo + dc_step and vcmo - dc_step, each level for term.DC_PERIODS periods. In the first term.BOOSTED
    periods of each level the input lies 1.5 times as far and the output misses its level by boosted_error."""
    time = grid(periods)
    tones_end = term.TONE_PERIODS * PERIOD
    plus_end = (term.TONE_PERIODS + term.DC_PERIODS) * PERIOD
    dc = abs(gain * ideal_ldi(0.0)) if dc_gain is None else dc_gain

    def boosted(t):
        return ((t >= tones_end) & (t < tones_end + term.BOOSTED * PERIOD)) | \
            ((t >= plus_end) & (t < plus_end + term.BOOSTED * PERIOD))

    def vin_value(t):
        tones = 0.6 + sum(AMPLITUDE * np.cos(2 * np.pi * f * t + k) for k, f in enumerate(term.TONES))
        level = np.where(t < plus_end, dc_step, -dc_step) * np.where(boosted(t), 1.5, 1.0)
        return np.where(t < tones_end, tones, 0.6 + level)

    def out_value(t):
        total = 0.6 + 0.003
        for k, f in enumerate(term.TONES):
            h = gain * ideal_ldi(f)
            total = total + AMPLITUDE * abs(h) * np.cos(2 * np.pi * f * t + k + cmath.phase(h))
        level = 0.603 - dc * np.where(t < plus_end, dc_step, -dc_step) + np.where(boosted(t), boosted_error, 0.0)
        return np.where(t < tones_end, total, level)

    # the output responds to the held input of its own period
    vin = held(time, vin_value)
    out = held(time, out_value)
    supply = np.full_like(time, -0.8e-3) if current is None else current(time)
    write_wrdata(folder / "response.txt", {"time": time, "v(vin)": vin, "v(out)": out, "i(vdd)": supply})
    return folder


def ratio_folder(folder, goc=(0.0, 0.4e-3), conv=(0.0, 40e-3), vamp=(0.0, 10e-3), late_move=0.0, step_at=30,
                 periods=66):
    """ratio.txt: both outputs at their base levels until vamp steps at period step_at, then at their shifted
    levels; late_move is added to the GOC output over the last four periods."""
    time = grid(periods)
    after = time > step_at * PERIOD + PERIOD / 4
    last = time > (periods - 4) * PERIOD
    goc_out = 0.602 + np.where(after, goc[1], goc[0]) + np.where(last, late_move, 0.0)
    write_wrdata(folder / "ratio.txt", {"time": time, "v(out_goc)": goc_out,
                                        "v(out_conv)": 0.61 + np.where(after, conv[1], conv[0]),
                                        "v(vamp)": 1.0 + np.where(after, vamp[1], vamp[0]),
                                        "v(vcmi)": np.full_like(time, 1.0)})
    return folder


# MEAN CURRENT

def test_mean_over_whole_periods_by_hand():
    time = np.linspace(0, 10 * PERIOD, 4001)
    ripple = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * time / PERIOD)
    assert term.mean_over_periods(time, ripple, PERIOD, 2, 5) == pytest.approx(1e-3, rel=1e-5)
    ramp = time / PERIOD
    # mean of t/T from 2 T to 7 T is 4.5
    assert term.mean_over_periods(time, ramp, PERIOD, 2, 5) == pytest.approx(4.5, rel=1e-9)


@pytest.mark.parametrize("first, count", [(8, 3), (-1, 2), (0, 0)])
def test_mean_over_periods_outside_the_run_fails(first, count):
    time = np.linspace(0, 10 * PERIOD, 101)
    with pytest.raises(MeasureError):
        term.mean_over_periods(time, np.ones_like(time), PERIOD, first, count)


def test_mean_over_periods_nan_fails():
    time = np.linspace(0, 10 * PERIOD, 101)
    values = np.ones_like(time)
    values[50] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        term.mean_over_periods(time, values, PERIOD, 0, 10)


# RESPONSE

def test_response_reads_gain_phase_and_current(tmp_path):
    points, result, idd = term.response(str(tone_folder(tmp_path)))
    assert [f for f, _ in points] == [0.0] + list(term.TONES)
    assert result.mag_err_pct == pytest.approx(0.4, abs=1e-4)
    assert result.phase_err_deg == pytest.approx(0.05, abs=1e-4)
    assert result.phase_err_frequency == term.PHASE_AT
    assert idd == pytest.approx(0.8, rel=1e-9)


@pytest.mark.parametrize("dc_error", [-0.012, 0.012])
def test_response_worst_point_is_the_dc_point_either_way(tmp_path, dc_error):
    dc = abs(ideal_ldi(0.0)) * (1 + dc_error)
    _, result, _ = term.response(str(tone_folder(tmp_path, dc_gain=dc)))
    assert result.mag_err_frequency == 0.0
    assert result.mag_err_signed_pct == pytest.approx(100 * dc_error, abs=1e-6)


def test_response_supply_current_is_taken_over_the_fitted_periods(tmp_path):
    # 1 mA in the discarded periods and 0.5 mA afterwards
    def current(time):
        return np.where(time < term.DISCARDED * PERIOD, -1e-3, -0.5e-3)

    _, _, idd = term.response(str(tone_folder(tmp_path, current=current)))
    assert idd == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("periods, reason", [(term.DISCARDED + term.FITTED - 1, "run ends"),
                                             (RUN_PERIODS - 1, f"must hold {RUN_PERIODS}")])
def test_response_short_run_fails(tmp_path, periods, reason):
    with pytest.raises(MeasureError, match=reason):
        term.response(str(tone_folder(tmp_path, periods=periods)))


def test_response_reads_no_boosted_period(tmp_path):
    # an output 50 mV off in the boosted periods changes nothing
    (tmp_path / "calm").mkdir()
    (tmp_path / "boosted").mkdir()
    _, calm, _ = term.response(str(tone_folder(tmp_path / "calm", boosted_error=0.0)))
    _, boosted, _ = term.response(str(tone_folder(tmp_path / "boosted", boosted_error=0.05)))
    assert boosted.mag_err_pct == pytest.approx(calm.mag_err_pct, abs=1e-9)


def test_response_dc_level_shorter_than_its_boost_and_reads_fails(tmp_path, monkeypatch):
    folder = tone_folder(tmp_path)
    monkeypatch.setattr(term, "BOOSTED", term.DC_PERIODS - 2 * term.AVERAGED + 1)
    with pytest.raises(MeasureError, match="boosted periods"):
        term.response(str(folder))


def test_response_dc_levels_too_close_fail(tmp_path):
    with pytest.raises(MeasureError, match="lie closer than"):
        term.response(str(tone_folder(tmp_path, dc_step=0.4e-3)))


def test_response_missing_file_fails(tmp_path):
    os.remove(tone_folder(tmp_path) / "response.txt")
    with pytest.raises(MeasureError, match="no such file"):
        term.response(str(tmp_path))


def test_response_garbled_file_fails(tmp_path):
    path = tone_folder(tmp_path) / "response.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        term.response(str(tmp_path))


# OFFSET

def test_offset_is_the_mean_of_the_last_reads(tmp_path):
    time = grid(30)
    # noise of +-10 uV that alternates from period to period averages out
    noise = 10e-6 * np.where(np.floor(time / PERIOD) % 2 == 0, 1.0, -1.0)
    write_wrdata(tmp_path / "offset.txt", {"time": time, "v(out)": 0.6032 + noise})
    assert term.offset(str(tmp_path)) == pytest.approx(3.2, abs=1e-6)


def test_offset_unsettled_run_fails(tmp_path):
    time = grid(30)
    write_wrdata(tmp_path / "offset.txt", {"time": time, "v(out)": 0.6 + 1e-3 * time / PERIOD})
    with pytest.raises(MeasureError, match="not settled"):
        term.offset(str(tmp_path))


# SETTLED LEVEL

@pytest.mark.parametrize("rise, fails", [(1.01, True), (0.99, False)])
@pytest.mark.parametrize("sense", [1, -1])
def test_settled_level_just_either_side_of_the_tolerance(rise, fails, sense):
    reads = np.concatenate((np.full(8, 0.6), np.full(8, 0.6 + sense * rise * 40e-6)))
    if fails:
        with pytest.raises(MeasureError, match="not settled"):
            term.settled_level(reads, 40e-6)
    else:
        assert term.settled_level(reads, 40e-6) == pytest.approx(0.6 + sense * rise * 40e-6, abs=1e-12)


@pytest.mark.parametrize("reads, reason", [(np.full(15, 0.6), "need at least 16"),
                                           (np.append(np.full(15, 0.6), np.nan), "NaN")])
def test_settled_level_short_or_garbled_fails(reads, reason):
    with pytest.raises(MeasureError, match=reason):
        term.settled_level(reads, 40e-6)


# RATIO

def test_ratio_by_hand(tmp_path):
    value, shifts, step = term.ratio(str(ratio_folder(tmp_path)))
    assert value == pytest.approx(100.0, rel=1e-9)
    assert shifts["goc"] == pytest.approx(0.4e-3, rel=1e-9)
    assert step == pytest.approx(10e-3, rel=1e-9)


@pytest.mark.parametrize("goc, conv, expected", [((0.0, 0.4e-3), (0.0, 40e-3), 100.0),
                                                  ((0.4e-3, 0.0), (40e-3, 0.0), 100.0),
                                                  ((0.0, 0.8e-3), (0.0, 40e-3), 50.0)])
def test_ratio_either_order_of_levels(tmp_path, goc, conv, expected):
    value, _, _ = term.ratio(str(ratio_folder(tmp_path, goc=goc, conv=conv)))
    assert value == pytest.approx(expected, rel=1e-9)


def test_ratio_opposite_shifts_read_negative(tmp_path):
    value, _, _ = term.ratio(str(ratio_folder(tmp_path, goc=(0.0, -0.4e-3))))
    assert value == pytest.approx(-100.0, rel=1e-9)


@pytest.mark.parametrize("shift, fails", [(0.99 * term.SMALLEST_SHIFT, True), (1.01 * term.SMALLEST_SHIFT, False)])
def test_ratio_undecided_when_the_cell_hardly_moves(tmp_path, shift, fails):
    folder = str(ratio_folder(tmp_path, goc=(0.0, shift)))
    if fails:
        with pytest.raises(MeasureError, match="undecided"):
            term.ratio(folder)
    else:
            assert term.ratio(folder)[0] == pytest.approx(40e-3 / shift, rel=1e-6)


@pytest.mark.parametrize("move, fails", [(2.02 * term.RATIO_SETTLED["goc"], True),
                                         (1.98 * term.RATIO_SETTLED["goc"], False)])
def test_ratio_needs_the_cell_settled_to_microvolts(tmp_path, move, fails):
    # a move over the last four of eight reads shifts their mean by half of it
    folder = str(ratio_folder(tmp_path, late_move=move))
    if fails:
        with pytest.raises(MeasureError, match="not settled"):
            term.ratio(folder)
    else:
        term.ratio(folder)


def test_ratio_without_a_shift_of_vamp_fails(tmp_path):
    with pytest.raises(MeasureError, match="no shift"):
        term.ratio(str(ratio_folder(tmp_path, vamp=(0.0, 0.5e-3))))


@pytest.mark.parametrize("step_at, reason", [(5, "need at least 16"), (56, "need at least 16")])
def test_ratio_needs_both_levels_long_enough(tmp_path, step_at, reason):
    with pytest.raises(MeasureError, match=reason):
        term.ratio(str(ratio_folder(tmp_path, step_at=step_at)))


def test_ratio_missing_file_fails(tmp_path):
    os.remove(ratio_folder(tmp_path) / "ratio.txt")
    with pytest.raises(MeasureError, match="no such file"):
        term.ratio(str(tmp_path))


# CLI

def run(*arguments, folder=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "cistermcells.measure.term", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_cli_prints_figures_from_signoff_dir(tmp_path):
    result = run("response", folder=tone_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if not line.startswith("#")]
    figures = dict(line.split(" = ") for line in lines)
    assert set(figures) == {"mag_err_pct", "phase_err_deg", "idd_ma"}
    assert float(figures["mag_err_pct"]) == pytest.approx(0.4, abs=1e-4)


def test_cli_without_folder_fails():
    result = run("offset")
    assert result.returncode == 2
    assert "no run folder" in result.stderr


def test_cli_failure_exits_non_zero(tmp_path):
    result = run("ratio", folder=tmp_path)
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_response_deck_holds_the_segments_that_the_measure_reads():
    deck = open(os.path.join(ROOT, "benches", "term", "term_response.cir")).read()
    tones, dc = term.TONE_PERIODS, term.DC_PERIODS
    assert f"time < {{{tones}*tclk}}" in deck
    assert f"time < {{{tones + dc}*tclk}}" in deck
    # each dc level opens with its boosted periods
    assert f"time < {{{tones + term.BOOSTED}*tclk}}" in deck
    assert f"time < {{{tones + dc + term.BOOSTED}*tclk}}" in deck
    assert f"let stop = {tones + 2 * dc}*period + 1n" in deck
    written = [float(word) for word in re.findall(r"sin\(2\*pi\*([0-9.e]+)\*time\)", deck)]
    assert written == list(term.TONES)
