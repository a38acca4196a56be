import cmath
import importlib.util
import math
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("lag_fit", os.path.join(ROOT, "benches", "checks", "goc_input_lag_fit.py"))
lag_fit = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lag_fit)

F_G = 6.105e6


def _write(path, frequency, held_gain, periods=100, steps=200):
    """Tone and an output that is held_gain times the ideal response; the continuous copy is ideal."""
    period = 1 / lag_fit.CLOCK
    ideal = -lag_fit.C1 / (lag_fit.C2 + lag_fit.C3 - lag_fit.C2 * cmath.exp(-2j * math.pi * frequency * period))
    lines = ["time vin_cont vin_held out_cont out_held"]
    for k in range(periods * steps + 1):
        t = k * period / steps
        tone = 0.1 * math.sin(2 * math.pi * frequency * t)
        shifted = abs(ideal) * 0.1 * math.sin(2 * math.pi * frequency * t + cmath.phase(ideal))
        lines.append(f"{t:.12e} {tone:.12e} {tone:.12e} {shifted:.12e} {held_gain * shifted:.12e}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def _errors(capsys):
    out = {}
    for line in capsys.readouterr().out.splitlines():
        words = line.split()
        out[words[3]] = (float(words[5]), float(words[7]))
    return out


def test_ideal_response_reads_zero(tmp_path, capsys):
    lag_fit.main(_write(tmp_path / "ideal.txt", F_G, 1.0), F_G)
    errors = _errors(capsys)
    assert errors["continuous"] == pytest.approx((0, 0), abs=2e-3)
    assert errors["held"] == pytest.approx((0, 0), abs=2e-3)


@pytest.mark.parametrize("gain, expected", [(1.011, +1.1), (0.989, -1.1)])
def test_gain_error_both_senses(tmp_path, capsys, gain, expected):
    lag_fit.main(_write(tmp_path / "scaled.txt", F_G, gain), F_G)
    magnitude, _ = _errors(capsys)["held"]
    assert magnitude == pytest.approx(expected, abs=2e-3)


def test_short_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        lag_fit.main(_write(tmp_path / "short.txt", F_G, 1.0, periods=90), F_G)


def test_garbled_data_fails(tmp_path):
    path = _write(tmp_path / "garbled.txt", F_G, 1.0)
    text = open(path).read().replace("e-0", "x-0", 3)
    open(path, "w").write(text)
    with pytest.raises(ValueError):
        lag_fit.main(path, F_G)


def test_missing_data_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lag_fit.main(str(tmp_path / "absent.txt"), F_G)
