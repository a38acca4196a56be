import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from cistermcells.measure import MeasureError
from cistermcells.measure.loop import crossings, loop_gain, phase_margin
from cistermcells.measure.waveform import read_wrdata

ROOT = __file__.rsplit("/tests/", 1)[0]
DECK = f"{ROOT}/tests/cases/loop/two_pole_loop.cir"
SWEEP = np.logspace(3, 9, 121)  # 20 points a decade


def two_pole(frequency, a0, f1, f2):
    return a0 / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))


def exact_margin(a0, f1, f2):
    """Margin and unity-gain frequency from (1 + u/f1^2)(1 + u/f2^2) = a0^2 with u = f^2."""
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2, 1 - a0 ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(unity / f1) + math.atan(unity / f2)), unity


def write_ac(path, frequency, vectors):
    """A wrdata file as ngspice writes complex vectors, a real and an imaginary column under one name."""
    names = ["frequency"]
    columns = [frequency]
    for name, values in vectors.items():
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    rows = np.column_stack(columns)
    path.write_text("\n".join([" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]) + "\n")
    return str(path)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "cistermcells.measure.loop", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# READING

# first rows of wrdata from ngspice-45 on an RC low-pass, ac dec 2 1e3 1e6
NGSPICE_AC = """\
 frequency       v(out)          v(out)          v(in)           v(in)          
 1.00000000e+03  9.99960523e-01 -6.28293727e-03  1.00000000e+00  0.00000000e+00 
 3.16227766e+03  9.99605372e-01 -1.98613356e-02  1.00000000e+00  0.00000000e+00 
"""


def test_read_wrdata_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(NGSPICE_AC)
    data = read_wrdata(str(path), complex_vectors=True)
    assert list(data) == ["frequency", "v(out)", "v(in)"]
    assert data["frequency"].tolist() == [1e3, 3.16227766e3]
    assert data["v(out)"].tolist() == [0.999960523 - 6.28293727e-3j, 0.999605372 - 1.98613356e-2j]
    assert data["v(in)"].tolist() == [1, 1]


def test_read_wrdata_mixed_real_and_complex(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency vm(out) v(out) v(out) vp(out)\n1e3 1 1 -0.1 -0.1\n1e4 0.9 0.8 -0.5 -0.5\n")
    data = read_wrdata(str(path), complex_vectors=True)
    assert not np.iscomplexobj(data["vm(out)"]) and not np.iscomplexobj(data["vp(out)"])
    assert data["v(out)"].tolist() == [1 - 0.1j, 0.8 - 0.5j]


@pytest.mark.parametrize("header, fields, reason", [
    ("frequency v(out) v(out) frequency v(in) v(in)", 6, "names repeat"),  # wr_singlescale not set
    ("frequency v(out) v(out) v(out)", 4, "names repeat"),
    ("frequency frequency v(out) v(out)", 4, "names repeat"),
])
def test_read_wrdata_complex_bad_header_fails(tmp_path, header, fields, reason):
    path = tmp_path / "ac.txt"
    path.write_text(header + "\n" + "\n".join(" ".join([str(frequency)] * fields) for frequency in (1e3, 1e4)) + "\n")
    with pytest.raises(MeasureError, match=reason):
        read_wrdata(str(path), complex_vectors=True)


def test_read_wrdata_pairs_only_when_asked(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(NGSPICE_AC)
    with pytest.raises(MeasureError, match="names repeat"):
        read_wrdata(str(path))


# LOOP GAIN

def test_loop_gain_sign():
    assert loop_gain([0.01, 0.01j], [-1.0, 1.0]).tolist() == [100, 100j]
    with pytest.raises(MeasureError, match="injected voltage is zero at point 1"):
        loop_gain([0.01, 0], [-1.0, -1.0])
    with pytest.raises(MeasureError, match="2 injected points against 3"):
        loop_gain([0.01, 0.01], [-1.0, -1.0, -1.0])
    with pytest.raises(MeasureError, match="NaN or inf"):
        loop_gain([0.01, 0.01], [-1.0, np.nan])


# PHASE MARGIN

@pytest.mark.parametrize("f2, expected", [(14.36e6, 59.8), (14.65e6, 60.2)])
def test_two_pole_margin_by_hand(f2, expected):
    exact, unity = exact_margin(100, 1e5, f2)
    assert exact == pytest.approx(expected, abs=0.01)
    margin, measured_unity = phase_margin(SWEEP, two_pole(SWEEP, 100, 1e5, f2))
    assert margin == pytest.approx(exact, abs=0.1)
    assert (margin > 60) == (expected > 60)
    assert measured_unity == pytest.approx(unity, rel=1e-3)


def three_crossings(first, last):
    """|T| falls through unity at 10^4.625 Hz, rises at 10^5.375 Hz and falls again at 10^6.625 Hz.

    |T| in dB and the phase are linear in log frequency between sweep points, so the interpolation
    is exact. The margin is first and last at the falling crossings, 70 deg at the rising one.
    """
    decades = 3 + np.arange(61) / 10
    level = np.interp(decades, [3, 4, 5, 6, 7, 9], [30, 10, -6, 10, -6, -40])
    phase = np.interp(decades, [3, 4.5, 4.7, 5.3, 5.5, 6.5, 6.7, 9],
                      [-10, first - 180, first - 180, -110, -110, last - 180, last - 180, -200])
    return 10 ** decades, 10 ** (level / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, last, decade", [(50, 40, 6.625), (40, 50, 4.625)])
def test_least_margin_of_two_falling_crossings_both_orders(first, last, decade):
    frequency, gain = three_crossings(first, last)
    found = crossings(frequency, gain)
    assert [unity for unity, _ in found] == pytest.approx(10 ** np.array([4.625, 5.375, 6.625]), rel=1e-9)
    assert [margin for _, margin in found] == pytest.approx([first, 70, last], abs=1e-9)
    margin, unity = phase_margin(frequency, gain)
    assert margin == pytest.approx(40, abs=1e-9)
    assert unity == pytest.approx(10 ** decade, rel=1e-9)


def test_phase_unwrapped_from_lowest_frequency():
    poles = [1e3, 1e4, 1e5, 1e5]
    gain = 1e4 / np.prod([1 + 1j * SWEEP / pole for pole in poles], axis=0)
    margin, unity = phase_margin(SWEEP, gain)
    exact = 180 - sum(math.degrees(math.atan(unity / pole)) for pole in poles)
    assert exact < -90
    assert margin == pytest.approx(exact, abs=0.1)


@pytest.mark.parametrize("start, fails", [(1.001, False), (0.999, True)])
def test_no_loop_gain_at_lowest_frequency(start, fails):
    gain = two_pole(SWEEP, 1, 1e5, 1e7)
    gain *= start / abs(gain[0])
    if fails:
        with pytest.raises(MeasureError, match="lowest frequency 1000 Hz, so there is no loop gain"):
            phase_margin(SWEEP, gain)
    else:
        assert phase_margin(SWEEP, gain)[1] < 1e4


def test_unity_exactly_at_either_end():
    with pytest.raises(MeasureError, match="no loop gain"):
        phase_margin([1e3, 1e4], [1.0, 0.5])
    assert phase_margin([1e3, 1e4], [2.0, -1j]) == pytest.approx((90, 1e4), rel=1e-12)


@pytest.mark.parametrize("top, fails", [(0.999, False), (1.001, True)])
def test_no_crossing_inside_sweep(top, fails):
    gain = two_pole(SWEEP, 100, 1e5, 14.36e6)
    gain *= top / abs(gain[-1])
    if fails:
        with pytest.raises(MeasureError, match="still 1.001 at the top frequency"):
            phase_margin(SWEEP, gain)
    else:
        assert phase_margin(SWEEP, gain)[1] > 0.5e9


@pytest.mark.parametrize("turn, fails", [(89.9, False), (-89.9, False), (90.1, True), (-90.1, True),
                                         (180, True)])
def test_wrong_sense_at_lowest_frequency(turn, fails):
    gain = two_pole(SWEEP, 100, 1e5, 14.36e6)
    gain *= np.exp(1j * (math.radians(turn) - np.angle(gain[0])))
    if fails:
        with pytest.raises(MeasureError, match="wrong sense"):
            phase_margin(SWEEP, gain)
    else:
        phase_margin(SWEEP, gain)


def test_bad_sweeps_fail():
    gain = two_pole(SWEEP, 100, 1e5, 14.36e6)
    with pytest.raises(MeasureError, match="1 frequencies against 1 loop gains, need at least 2"):
        phase_margin(SWEEP[:1], gain[:1])
    with pytest.raises(MeasureError, match="121 frequencies against 120"):
        phase_margin(SWEEP, gain[1:])
    for broken in (np.append(SWEEP[:60], SWEEP[59:-1]), SWEEP[::-1], np.append(0, SWEEP[1:])):
        with pytest.raises(MeasureError, match="not positive and rising"):
            phase_margin(broken, gain)
    for bad in (np.nan, np.inf):
        spoilt = gain.copy()
        spoilt[50] = bad
        with pytest.raises(MeasureError, match="NaN or inf"):
            phase_margin(SWEEP, spoilt)
        spoilt = SWEEP.copy()
        spoilt[50] = bad
        with pytest.raises(MeasureError, match="NaN or inf"):
            phase_margin(spoilt, gain)
    spoilt = gain.copy()
    spoilt[50] = 0
    with pytest.raises(MeasureError, match="loop gain is zero"):
        phase_margin(SWEEP, spoilt)


# CLI

def bench_vectors(gain):
    """Node voltages of a series injection of 1 V that give the loop gain."""
    injected = 1 / (1 + gain)
    return {"v(injected)": injected, "v(returned)": injected - 1}


def test_loop_cli(tmp_path):
    exact, unity = exact_margin(100, 1e5, 14.65e6)
    path = write_ac(tmp_path / "loop.txt", SWEEP, bench_vectors(two_pole(SWEEP, 100, 1e5, 14.65e6)))
    result = run("--injected", "v(injected)", "--returned", "v(returned)", path)
    assert result.returncode == 0, result.stderr
    comments = [line for line in result.stdout.splitlines() if line.startswith("# ")]
    assert len(comments) == 2 and comments[1].startswith("# unity-gain frequency")
    figure = result.stdout.splitlines()[-1]
    assert figure.startswith("phase_margin_deg = ")
    assert float(figure.split("=")[1]) == pytest.approx(exact, abs=0.1)
    assert float(comments[1].split()[3]) == pytest.approx(unity / 1e6, rel=1e-3)


def test_loop_cli_failures(tmp_path):
    vectors = bench_vectors(two_pole(SWEEP, 100, 1e5, 14.65e6))
    arguments = ["--injected", "v(injected)", "--returned", "v(returned)"]

    # missing file
    result = run(*arguments, tmp_path / "absent.txt")
    assert result.returncode == 1
    assert "absent.txt: no such file" in result.stderr

    # text line among the data
    path = write_ac(tmp_path / "garbled.txt", SWEEP, vectors)
    lines = open(path).read().splitlines()
    lines.insert(40, "Warning: singular matrix at step 39")
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    result = run(*arguments, path)
    assert result.returncode == 1
    assert "garbled.txt: line 41 has 6 fields, the header names 5" in result.stderr

    # missing vector, real vector
    path = write_ac(tmp_path / "other.txt", SWEEP, {"v(injected)": vectors["v(injected)"],
                                                     "vm(returned)": np.abs(vectors["v(returned)"])})
    result = run(*arguments, path)
    assert result.returncode == 1
    assert r"other.txt: no vector v(returned)" in result.stderr
    result = run("--injected", "v(injected)", "--returned", "vm(returned)", path)
    assert result.returncode == 1
    assert "vm(returned) is written as a real vector" in result.stderr

    # falling frequency
    path = write_ac(tmp_path / "falling.txt", SWEEP[::-1], vectors)
    result = run(*arguments, path)
    assert result.returncode == 1
    assert "falling.txt: frequency falls at line 3" in result.stderr

    # measurement failure carries the file name
    path = write_ac(tmp_path / "short.txt", SWEEP[:40], {name: values[:40] for name, values in vectors.items()})
    result = run(*arguments, path)
    assert result.returncode == 1
    assert "short.txt: |T| is still" in result.stderr
    assert "phase_margin_deg" not in result.stdout


# SECOND SIMULATION

def deck_margin():
    """Margin of the deck's loop by hand; the divider loads the second stage."""
    gm1, r1, c1 = 1e-3, 100e3, 15.9e-12
    gm2, r2, c2 = 1e-3, 20e3, 1.1e-12
    feedback, ground = 18e3, 2e3
    loaded = 1 / (1 / r2 + 1 / (feedback + ground))
    a0 = gm1 * r1 * gm2 * loaded * ground / (feedback + ground)
    return exact_margin(a0, 1 / (2 * math.pi * r1 * c1), 1 / (2 * math.pi * loaded * c2))


def test_two_pole_deck_in_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(DECK, tmp_path)
    simulation = subprocess.run(["ngspice", "-b", "two_pole_loop.cir"], cwd=tmp_path, capture_output=True,
                                text=True, timeout=60)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr

    result = run("--injected", "v(injected)", "--returned", "v(returned)", tmp_path / "loop.txt")
    assert result.returncode == 0, result.stderr
    exact, unity = deck_margin()
    assert float(result.stdout.splitlines()[-1].split("=")[1]) == pytest.approx(exact, abs=0.5)

    data = read_wrdata(str(tmp_path / "loop.txt"), complex_vectors=True)
    margin, measured_unity = phase_margin(data["frequency"], loop_gain(data["v(injected)"], data["v(returned)"]))
    assert margin == pytest.approx(exact, abs=0.5)
    assert measured_unity == pytest.approx(unity, rel=1e-2)
