import cmath
import math
import subprocess
import sys

import numpy as np
import pytest

from cistermcells.measure import MeasureError
from cistermcells.measure.offset import output_offset
from cistermcells.measure.response import (CLOCK, errors, dc_gain, fit_tones, ideal_ldi, point_error,
                                           tone_response)
from cistermcells.measure.settling import edge_settling, settling_time, worse_edge
from cistermcells.measure.waveform import (column, period_instants, read_wrdata, sample,
                                           whole_run_instants)

ROOT = __file__.rsplit("/tests/", 1)[0]
PERIOD = 1 / CLOCK
OFFSET = 0.75 * PERIOD
TONES = [0.5e6, 2.35e6, 6.105e6]
AMPLITUDES = [0.04 * cmath.exp(0.3j), 0.03 * cmath.exp(-1.1j), 0.03 * cmath.exp(2.0j)]
GAIN = 1.005 * cmath.exp(1j * math.radians(0.1))


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def held_tones(time, amplitudes=AMPLITUDES, gain=GAIN):
    """Input tones around 0.6 V and an output of gain times the ideal response."""
    vin = np.full_like(time, 0.6)
    out = np.full_like(time, 0.6)
    for frequency, amplitude in zip(TONES, amplitudes):
        turn = np.exp(2j * np.pi * frequency * time)
        vin += np.real(amplitude * turn)
        out += np.real(gain * ideal_ldi(frequency) * amplitude * turn)
    return vin, out


def run(module, *arguments):
    return subprocess.run([sys.executable, "-m", f"cistermcells.measure.{module}", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(stdout):
    lines = [line for line in stdout.splitlines() if not line.startswith("# ")]
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


# WAVEFORM

def test_read_wrdata_keeps_later_of_equal_times(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time  v(out) \n 0 0.1 \n 1e-9 0.2\n 1e-9 0.3\n\n 2e-9 0.4\n")
    data = read_wrdata(str(path))
    assert list(data) == ["time", "v(out)"]
    assert data["time"].tolist() == [0, 1e-9, 2e-9]
    assert data["v(out)"].tolist() == [0.1, 0.3, 0.4]


@pytest.mark.parametrize("text, reason", [
    ("", "empty file"),
    ("time v(out)\n", "0 data rows"),
    ("time v(out)\n0 0.1\n", "1 data rows"),
    ("time v(out)\n0 0.1\n1e-9 0.2 0.3\n", "line 3 has 3 fields"),
    ("time v(out)\n0 0.1\n1e-9 0.2x\n", "line 3 holds a field that is not a number"),
    ("time v(out)\n0 0.1\n1e-9 nan\n", "line 3 holds NaN"),
    ("time v(out)\n0 0.1\n1e-9 -inf\n", "line 3 holds NaN or inf"),
    ("0 0.1\n1e-9 0.2\n2e-9 0.3\n", "not vector names"),
    ("time time\n0 0.1\n1e-9 0.2\n", "names repeat"),
    ("time v(out)\n0 0.1\n2e-9 0.2\n1e-9 0.3\n", "time falls at line 4"),
])
def test_read_wrdata_garbled_fails(tmp_path, text, reason):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=f"garbled.txt: .*{reason}"):
        read_wrdata(str(path))


def test_read_wrdata_missing_or_binary_fails(tmp_path):
    with pytest.raises(MeasureError, match="absent.txt: no such file"):
        read_wrdata(str(tmp_path / "absent.txt"))
    path = tmp_path / "binary.raw"
    path.write_bytes(b"time v(out)\n\xff\xfe\x00\x01\n")
    with pytest.raises(MeasureError, match="binary.raw: cannot read"):
        read_wrdata(str(path))
    assert issubclass(MeasureError, ValueError)


def test_column_names_missing_vector():
    with pytest.raises(MeasureError, match=r"run.txt: no vector v\(out_goc\)"):
        column({"time": np.zeros(2)}, "v(out_goc)", "run.txt")


def test_sample_interpolates_inside_run_only():
    time, values = np.array([0.0, 1.0, 3.0]), np.array([1.0, 3.0, -1.0])
    assert sample(time, values, [0.0, 0.5, 2.0, 3.0]).tolist() == [1.0, 2.0, 1.0, -1.0]
    with pytest.raises(MeasureError, match="before the first time point"):
        sample(time, values, [-1e-12])
    with pytest.raises(MeasureError, match="run ends at 3 s"):
        sample(time, values, [3.0 + 1e-12])


def test_period_instants():
    assert period_instants(1e-9, 0.25e-9, 2, 3) == pytest.approx([2.25e-9, 3.25e-9, 4.25e-9], rel=1e-12)
    with pytest.raises(MeasureError, match="outside the period"):
        period_instants(1e-9, 1e-9, 0, 3)
    assert whole_run_instants(np.array([0, 10.8 * PERIOD]), PERIOD, OFFSET).size == 11
    assert whole_run_instants(np.array([0, 10.7 * PERIOD]), PERIOD, OFFSET).size == 10
    assert whole_run_instants(np.array([0, 10.75 * PERIOD]), PERIOD, OFFSET).size == 11


# RESPONSE

def test_ideal_ldi_by_hand():
    assert ideal_ldi(0) == pytest.approx(-2, rel=1e-7)
    assert ideal_ldi(CLOCK / 2) == pytest.approx(-3.7037038 / (2 * 5.8046478 + 1.8518519), rel=1e-12)

    # z = j at a quarter of the clock, so the denominator is C2 + C3 + j C2
    assert ideal_ldi(CLOCK / 4) == pytest.approx(-0.30717785 + 0.23288177j, abs=1e-8)


def test_fit_tones_recovers_dc_and_phasors():
    instants = period_instants(PERIOD, OFFSET, 36, 64)
    values, _ = held_tones(instants)
    dc, phasors = fit_tones(instants, values, TONES)
    assert dc == pytest.approx(0.6, abs=1e-12)
    for phasor, amplitude in zip(phasors, AMPLITUDES):
        assert abs(phasor - amplitude) < 1e-12


@pytest.mark.parametrize("frequencies, reason", [
    ([2.35e6, 2.35e6], "repeat"),
    ([0.0, 2.35e6], "not all positive"),
    ([2.35e6, CLOCK - 2.35e6], "cannot be told apart"),
])
def test_fit_tones_bad_frequencies_fail(frequencies, reason):
    instants = period_instants(PERIOD, OFFSET, 0, 64)
    with pytest.raises(MeasureError, match=reason):
        fit_tones(instants, np.zeros(64), frequencies)


def test_fit_tones_needs_four_samples_per_parameter():
    instants = period_instants(PERIOD, OFFSET, 0, 28)
    values, _ = held_tones(instants)
    fit_tones(instants, values, TONES)
    with pytest.raises(MeasureError, match="27 samples for 7 fitted parameters"):
        fit_tones(instants[:27], values[:27], TONES)


def test_tone_response_by_hand():
    time = np.arange(401) * PERIOD / 4
    vin, out = held_tones(time)
    points = [(0.0, -2 * 1.005)] + list(zip(TONES, tone_response(time, vin, out, TONES, PERIOD, OFFSET)))
    result = errors(points, 2.35e6)
    assert result.mag_err_pct == pytest.approx(0.5, abs=1e-9)
    assert result.mag_err_signed_pct == pytest.approx(0.5, abs=1e-9)
    assert result.phase_err_deg == pytest.approx(0.1, abs=1e-9)
    assert result.phase_err_frequency == 2.35e6


def test_tone_response_run_ends_just_before_last_instant():
    last = period_instants(PERIOD, OFFSET, 36, 64)[-1]
    grid = np.arange(401) * PERIOD / 4
    for end, fails in ((last + 1e-13, False), (last - 1e-13, True)):
        time = np.append(grid[grid < last - 1e-12], end)
        vin, out = held_tones(time)
        if fails:
            with pytest.raises(MeasureError, match="before the last fitted instant"):
                tone_response(time, vin, out, TONES, PERIOD, OFFSET)
        else:
            tone_response(time, vin, out, TONES, PERIOD, OFFSET)


def test_tone_response_missing_tone_fails():
    time = np.arange(401) * PERIOD / 4
    vin, out = held_tones(time, amplitudes=AMPLITUDES[:2] + [1.1e-4])
    tone_response(time, vin, out, TONES, PERIOD, OFFSET)
    vin, out = held_tones(time, amplitudes=AMPLITUDES[:2] + [0.9e-4])
    with pytest.raises(MeasureError, match="tone at 6.105 MHz has 9e-05 V"):
        tone_response(time, vin, out, TONES, PERIOD, OFFSET)


def test_dc_gain_by_hand_and_offset_cancels():
    gain = dc_gain([0.7, 0.7], [0.399, 0.399], [0.5, 0.5], [0.801, 0.801])
    assert gain == pytest.approx(-2.01, rel=1e-12)
    shifted = dc_gain([0.7, 0.7], [0.404, 0.404], [0.5, 0.5], [0.806, 0.806])
    assert shifted == pytest.approx(gain, abs=1e-12)


@pytest.mark.parametrize("moving", range(4))
def test_dc_gain_unsettled_run_fails(moving):
    runs = [[0.7, 0.7], [0.399, 0.399], [0.5, 0.5], [0.801, 0.801]]
    runs[moving][0] += 0.99e-5
    dc_gain(*runs)
    runs[moving][0] += 0.02e-5
    with pytest.raises(MeasureError, match="not settled"):
        dc_gain(*runs)


def test_dc_gain_input_levels_too_close_fail():
    dc_gain([0.6011, 0.6011], [0.6, 0.6], [0.6, 0.6], [0.6, 0.6])
    with pytest.raises(MeasureError, match="closer than 1 mV"):
        dc_gain([0.6009, 0.6009], [0.6, 0.6], [0.6, 0.6], [0.6, 0.6])


def points_with(errors_pct):
    frequencies = [0.0] + TONES[:len(errors_pct) - 1]
    return [(f, ideal_ldi(f) * (1 + e / 100)) for f, e in zip(frequencies, errors_pct)]


@pytest.mark.parametrize("errors_pct, frequency", [([-0.7, 0.3, 0.5], 0.0), ([0.3, 0.5, -0.7], 2.35e6)])
def test_errors_worst_point_first_or_last(errors_pct, frequency):
    result = errors(points_with(errors_pct), 2.35e6)
    assert result.mag_err_pct == pytest.approx(0.7, abs=1e-9)
    assert result.mag_err_signed_pct == pytest.approx(-0.7, abs=1e-9)
    assert result.mag_err_frequency == frequency


@pytest.mark.parametrize("error_pct", [0.999, 1.001, -0.999, -1.001])
def test_errors_just_either_side_of_one_percent(error_pct):
    result = errors(points_with([0.2, error_pct]), 0.5e6)
    assert result.mag_err_pct == pytest.approx(abs(error_pct), abs=1e-9)
    assert point_error(*points_with([error_pct])[0])[0] == pytest.approx(error_pct, abs=1e-9)


def test_errors_phase_point_within_ten_percent():
    points = points_with([0.1, 0.2, 0.3])
    assert errors(points, 2.35e6 / 1.09).phase_err_frequency == 2.35e6
    with pytest.raises(MeasureError, match="no point within 10 %"):
        errors(points, 2.35e6 / 1.11)
    with pytest.raises(MeasureError, match="no response point"):
        errors([], 2.35e6)


@pytest.mark.parametrize("turn_deg", [89.0, 91.0, -91.0, 180.0])
def test_errors_wrong_sense_fails(turn_deg):
    points = points_with([0.1, 0.2, 0.3])
    points[1] = (points[1][0], points[1][1] * cmath.exp(1j * math.radians(turn_deg)))
    if abs(turn_deg) < 90:
        assert errors(points, 2.35e6).mag_err_pct == pytest.approx(0.3, abs=1e-9)
        return
    with pytest.raises(MeasureError, match="wrong sense"):
        errors(points, 2.35e6)


def test_response_cli(tmp_path):
    time = np.arange(401) * PERIOD / 4
    vin, out = held_tones(time)
    tone = write_wrdata(tmp_path / "tone.txt", {"time": time, "v(vin_held)": vin, "v(out_goc)": out})
    settling = np.exp(-time / 50e-9)
    dc_files = []
    for sign in (1, -1):
        level = 0.6 + sign * 0.1
        output = 0.605 - 2.01 * sign * 0.1 * (1 - settling)
        columns = {"time": time, "v(vin_held)": np.full_like(time, level), "v(out_goc)": output}
        dc_files.append(write_wrdata(tmp_path / f"dc{sign:+d}.txt", columns))
    arguments = ["--period", repr(PERIOD), "--offset", repr(OFFSET), "--tones", "0.5e6,2.35e6,6.105e6",
                 "--phase-at", "2.35e6", "--vin", "v(vin_held)", "--out", "v(out_goc)"]

    result = run("response", *arguments, tone, *dc_files)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"mag_err_pct": 0.5, "phase_err_deg": 0.1}, abs=1e-5)
    assert sum(line.startswith("# ") for line in result.stdout.splitlines()) >= 4

    result = run("response", *arguments, tone, dc_files[0], tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "absent.txt: no such file" in result.stderr


# OFFSET

def test_output_offset_by_hand_and_unsettled():
    assert output_offset([0.61, 0.6032, 0.6032], 0.6) == pytest.approx(3.2e-3, abs=1e-12)
    output_offset([0.6032 - 0.99e-5, 0.6032], 0.6)
    with pytest.raises(MeasureError, match="not settled"):
        output_offset([0.6032 - 1.01e-5, 0.6032], 0.6)
    with pytest.raises(MeasureError, match="1 output samples"):
        output_offset([0.6032], 0.6)


def test_offset_cli(tmp_path):
    time = np.arange(401) * PERIOD / 4
    out = 0.6032 + 0.05 * np.exp(-time / 100e-9)
    path = write_wrdata(tmp_path / "offset.txt", {"time": time, "v(out_goc)": out})
    arguments = ["--period", repr(PERIOD), "--offset", repr(OFFSET), "--out", "v(out_goc)", "--reference", "0.6"]

    result = run("offset", *arguments, path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"offset_mv": 3.2}, abs=1e-3)

    result = run("offset", *arguments, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "absent.txt: no such file" in result.stderr


# SETTLING

def first_order(step_time=2e-9, tau=1e-9, end=22e-9, height=1.0, dt=1e-12):
    time = np.arange(round(end / dt) + 1) * dt
    values = np.where(time > step_time, height * (1 - np.exp(-(time - step_time) / tau)), 0.0)
    return time, values


def test_settling_by_hand_both_directions():
    time, values = first_order()
    expected = 1e-9 * -math.log(1e-3 * (1 - math.exp(-20)) + math.exp(-20))
    assert expected == pytest.approx(1e-9 * math.log(1000), rel=1e-7)
    assert settling_time(time, values, 2e-9) == pytest.approx(expected, rel=1e-5)
    assert settling_time(time, 0.5 - values, 2e-9) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("over, leaves", [(1.01, True), (0.99, False)])
def test_settling_counts_a_later_exit_from_the_band(over, leaves):
    time, values = first_order()
    band = 1e-3 * (1 - math.exp(-20))
    peak = over * band + (math.exp(-12) if leaves else 0)
    values = values + peak * np.clip(1 - np.abs(time - 14e-9) / 0.1e-9, 0, None)
    reported = settling_time(time, values, 2e-9)
    if leaves:
        assert 12e-9 < reported < 12.1e-9
    else:
        assert reported == pytest.approx(1e-9 * math.log(1000), rel=1e-4)


def test_settling_hold_limit():
    time, values = first_order()
    remaining = 22e-9 - 2e-9 - settling_time(time, values, 2e-9)
    settling_time(time, values, 2e-9, hold=0.999 * remaining)
    with pytest.raises(MeasureError, match="still be moving"):
        settling_time(time, values, 2e-9, hold=1.001 * remaining)


def test_settling_still_moving_fails():
    time, values = first_order(end=7e-9)
    with pytest.raises(MeasureError, match="still be moving"):
        settling_time(time, values, 2e-9)


def test_settling_step_size_and_window_limits():
    time, values = first_order(height=1.1e-3)
    settling_time(time, values, 2e-9)
    time, values = first_order(height=0.9e-3)
    with pytest.raises(MeasureError, match="below 1 mV"):
        settling_time(time, values, 2e-9)
    with pytest.raises(MeasureError, match="empty"):
        settling_time(time, values, 22e-9)


@pytest.mark.parametrize("rising, falling, expected", [(3e-9, 5e-9, (5e-9, "falling")),
                                                       (5e-9, 3e-9, (5e-9, "rising"))])
def test_worse_edge_both_orders(rising, falling, expected):
    assert worse_edge(rising, falling) == expected


def test_edge_settling_rejects_swapped_edge():
    time, values = first_order()
    edge_settling(time, values, 2e-9, 20e-9, rising=True)
    with pytest.raises(MeasureError, match="not a falling edge"):
        edge_settling(time, values, 2e-9, 20e-9, rising=False)


def test_settling_cli(tmp_path):
    time = np.arange(7001) * 10e-12
    up = 0.1 * (1 - np.exp(-np.clip(time - 10e-9, 0, None) / 1e-9))
    down = 0.1 * (1 - np.exp(-np.clip(time - 40e-9, 0, None) / 1.5e-9))
    path = write_wrdata(tmp_path / "settle.txt", {"time": time, "v(out)": 0.4 + up - down})
    edges = ["--rising", "10e-9:40e-9", "--falling", "40e-9:70e-9"]

    result = run("settling", "--signal", "v(out)", *edges, path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["settle_ns"] == pytest.approx(1.5 * math.log(1000), rel=1e-3)

    result = run("settling", "--signal", "v(out)", *edges, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "absent.txt: no such file" in result.stderr
