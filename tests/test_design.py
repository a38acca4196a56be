import cmath
import json
import math
import os
import re
import subprocess
import sys

import pytest

from cistermcells.design import paper, report, sizing, zmodel
from cistermcells.design.sizing import STANDARD, Capacitors

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONVENTIONAL = sizing.pog_conventional(STANDARD, 100)
GOC = sizing.pog_goc(STANDARD, 100)
FREQUENCIES = (0.0, 1.0e6, 2.35e6, 6.105e6, 13.5e6, 27.0e6)


def _z(frequency):
    return cmath.exp(2j * math.pi * frequency / sizing.CLOCK)


def _error(cell, w):
    """m + j theta = 1 - H_id / H, the form that equation (4) linearises."""
    error = 1 - paper.ideal(STANDARD, cmath.exp(1j * w)) / cell.transfer(cmath.exp(1j * w))
    return error.real, error.imag


# PAPER VALUES
def test_gain_and_phase_frequencies():
    assert round(sizing.gain_frequency() / 1e6, 3) == 6.105
    assert round(sizing.phase_frequency() / 1e6, 2) == 2.35


@pytest.mark.parametrize("computed, printed", [
    (CONVENTIONAL, report.PRINTED_CONVENTIONAL),
    (GOC, report.PRINTED_GOC),
])
def test_pog_sets_match_the_printed_digits(computed, printed):
    for name in ("c1", "c2", "c3", "cq"):
        value, expected = getattr(computed, name), getattr(printed, name)
        digits = len(f"{expected:.8g}".replace(".", "").lstrip("0"))
        assert f"{value:.{digits}g}" == f"{expected:.{digits}g}", name
    assert GOC.ch == GOC.c2


def test_printed_offset_gains():
    assert round(paper.conventional_offset_gain(CONVENTIONAL, 100), 3) == 3.960
    assert round(paper.goc_offset_gain(GOC, 100), 4) == 0.0392


@pytest.mark.parametrize("delta", [8, -8])
def test_equation_13_within_two_percent(delta):
    closed = paper.nyquist_error_difference(STANDARD, GOC, 100, delta)
    assert closed == pytest.approx(report.PRINTED_NYQUIST[delta], rel=0.02)


def test_equation_13_lines_are_for_opposite_deviations():
    # the second printed line only fits dA = -8; read with dA = +8 it would be 15 % off
    assert paper.nyquist_error_difference(STANDARD, GOC, 100, 8) != pytest.approx(report.PRINTED_NYQUIST[-8], rel=0.1)


# SIZING
def test_quantization_grids():
    assert sizing.quantize(GOC) == Capacitors(32, 49, 16, 16, 49)
    assert sizing.quantize(GOC, 27) == Capacitors(54, 83, 27, 27, 83)


@pytest.mark.parametrize("units", [0, -16, 16.0, 2.5, "16"])
def test_quantize_refuses_a_bad_grid(units):
    with pytest.raises(ValueError, match="units_per_cq"):
        sizing.quantize(GOC, units)


@pytest.mark.parametrize("gain", [2, 0, -100, float("nan")])
def test_sizing_refuses_a_bad_gain(gain):
    with pytest.raises(ValueError, match="gain"):
        sizing.pog_goc(STANDARD, gain)
    with pytest.raises(ValueError, match="gain"):
        sizing.pog_conventional(STANDARD, gain)


# MODEL AGAINST THE CLOSED FORMS
@pytest.mark.parametrize("gain", [3.0, 92.0, 100.0, 108.0, 1e4])
@pytest.mark.parametrize("values", [STANDARD, GOC])
def test_goc_model_equals_corrected_equation_7(gain, values):
    cell = zmodel.goc_cell(values, gain)
    for f in FREQUENCIES:
        assert cell.transfer(_z(f)) == pytest.approx(paper.goc(values, gain, _z(f)), rel=1e-12)
    assert cell.offset_gain() == pytest.approx(paper.goc_offset_gain(values, gain), rel=1e-12)


@pytest.mark.parametrize("gain", [3.0, 92.0, 100.0, 108.0, 1e4])
@pytest.mark.parametrize("values", [STANDARD, CONVENTIONAL])
def test_conventional_model_equals_equations_1_and_15(gain, values):
    cell = zmodel.conventional_cell(values, gain)
    for f in FREQUENCIES:
        assert cell.transfer(_z(f)) == pytest.approx(paper.conventional(values, gain, _z(f)), rel=1e-12)
    assert cell.offset_gain() == pytest.approx(paper.conventional_offset_gain(values, gain), rel=1e-12)


def test_pog_sizing_is_exact_at_the_nominal_gain():
    goc = zmodel.goc_cell(GOC, 100)
    conventional = zmodel.conventional_cell(CONVENTIONAL, 100)
    for f in FREQUENCIES:
        assert goc.transfer(_z(f)) == pytest.approx(paper.ideal(STANDARD, _z(f)), rel=1e-12)
        assert conventional.transfer(_z(f)) == pytest.approx(paper.ideal(STANDARD, _z(f)), rel=1e-12)


def test_printed_bracket_of_equation_7_is_a_misprint():
    for f in FREQUENCIES[1:]:
        printed = paper.goc(GOC, 100, _z(f), printed=True)
        assert abs(printed / paper.ideal(STANDARD, _z(f)) - 1) > 0.003


def test_equation_2_has_c2_on_the_delay():
    high_gain = zmodel.conventional_cell(STANDARD, 1e9)
    for f in FREQUENCIES[1:]:
        with_c3 = -STANDARD.c1 / (STANDARD.c2 + STANDARD.c3 - STANDARD.c3 / _z(f))
        assert high_gain.transfer(_z(f)) == pytest.approx(paper.ideal(STANDARD, _z(f)), rel=1e-7)
        assert abs(high_gain.transfer(_z(f)) / with_c3 - 1) > 0.01


@pytest.mark.parametrize("gain", [92.0, 100.0, 1000.0])
def test_equations_5_and_9_against_the_model(gain):
    # with m + j theta = 1 - H_id/H both forms hold exactly, which bounds them to any order
    for f in FREQUENCIES:
        w = 2 * math.pi * f / sizing.CLOCK
        assert _error(zmodel.conventional_cell(STANDARD, gain), w) == pytest.approx(
            paper.conventional_errors(STANDARD, gain, w), abs=1e-12)
        assert _error(zmodel.goc_cell(STANDARD, gain), w) == pytest.approx(
            paper.goc_errors(STANDARD, gain, w), abs=1e-12)


def _pog_residuals(delta):
    """Largest model-minus-closed-form gap of (6) and (10), and the largest error itself."""
    gaps, sizes = [], []
    for f in FREQUENCIES:
        w = 2 * math.pi * f / sizing.CLOCK
        pairs = ((zmodel.conventional_cell(CONVENTIONAL, 100 + delta),
                  paper.conventional_pog_errors(STANDARD, CONVENTIONAL, 100, delta, w)),
                 (zmodel.goc_cell(GOC, 100 + delta), paper.goc_pog_errors(STANDARD, GOC, 100, delta, w)))
        for cell, closed in pairs:
            exact = _error(cell, w)
            gaps += [abs(a - b) for a, b in zip(exact, closed)]
            sizes += [abs(a) for a in exact]
    return max(gaps), max(sizes)


@pytest.mark.parametrize("delta", [8, -8])
def test_equations_6_and_10_to_second_order_in_the_deviation(delta):
    gap, size = _pog_residuals(delta)
    epsilon = abs(delta) / 100
    assert gap < 2 * epsilon**2 * size
    half_gap, _ = _pog_residuals(delta / 2)
    assert 6 < gap / half_gap < 10    # third-order remainder


# MODEL BEYOND THE PAPER
def _first_order_misfit(cell):
    """Fit -C1/(a - b/z) through two frequencies and return its miss at a third."""
    h1, h2, h3 = (cell.transfer(_z(f)) for f in (1e6, 6e6, 20e6))
    z1, z2 = _z(1e6), _z(6e6)
    b = (-STANDARD.c1 / h1 + STANDARD.c1 / h2) / (1 / z2 - 1 / z1)
    a = -STANDARD.c1 / h1 + b / z1
    return abs(-STANDARD.c1 / (a - b / _z(20e6)) / h3 - 1)


def test_holding_capacitor_apart_from_c2_adds_a_zero():
    units = sizing.quantize(GOC)
    assert _first_order_misfit(zmodel.goc_cell(units, 100)) < 1e-12
    longer = Capacitors(units.c1, units.c2, units.c3, units.cq, units.ch + 1)
    assert _first_order_misfit(zmodel.goc_cell(longer, 100)) > 1e-5


@pytest.mark.xfail(strict=True, reason="listed miss of the note's claim: since goc_term ties N to vcmi in phase "
                                       "1 (snr), C_N of 2 units moves the error at f_g by 0.028 to 0.033 %")
@pytest.mark.parametrize("gain", [92.0, 108.0])
def test_capacitance_at_x_acts_as_lost_gain_and_n_barely_moves_it(gain):
    units = sizing.quantize(GOC)
    clean = zmodel.goc_cell(units, gain).magnitude_error(6.105e6)
    loaded = zmodel.goc_cell(units, gain, cx=4.0).magnitude_error(6.105e6)
    at_n = zmodel.goc_cell(units, gain, cn=2.0).magnitude_error(6.105e6)
    lower_gain = zmodel.goc_cell(units, gain * 0.9).magnitude_error(6.105e6)
    assert loaded < clean - 1e-3
    assert lower_gain < clean
    assert abs(at_n - clean) < 1e-5


@pytest.mark.parametrize("gain", [92.0, 108.0])
def test_capacitance_at_x_acts_as_lost_gain(gain):
    units = sizing.quantize(GOC)
    clean = zmodel.goc_cell(units, gain).magnitude_error(6.105e6)
    loaded = zmodel.goc_cell(units, gain, cx=4.0).magnitude_error(6.105e6)
    lower_gain = zmodel.goc_cell(units, gain * 0.9).magnitude_error(6.105e6)
    assert loaded < clean - 1e-3
    assert lower_gain < clean


def test_conventional_cell_with_the_offset_ratio_of_the_paper():
    ratio = zmodel.conventional_cell(CONVENTIONAL, 100).offset_gain() / zmodel.goc_cell(GOC, 100).offset_gain()
    assert ratio == pytest.approx(3.960 / 0.0392, rel=0.01)


@pytest.mark.parametrize("change, match", [
    (dict(gain=float("nan")), "gain"),
    (dict(gain=-1.0), "gain"),
    (dict(capacitors={"c1": 32, "c2": 49, "c3": 16, "cq": 16, "ch": 49, "cx": 0}), "not given"),
    (dict(capacitors={"c1": 32, "c2": 49, "c3": 16, "cq": 16, "ch": 49, "cx": 0, "cn": 0, "cz": 1}), "not in"),
    (dict(capacitors={"c1": 32, "c2": 49, "c3": -16, "cq": 16, "ch": 49, "cx": 0, "cn": 0}), "c3"),
    (dict(capacitors={"c1": 32, "c2": 49, "c3": 16, "cq": 16, "ch": 0, "cx": 0, "cn": 0}), "floats"),
])
def test_model_refuses_what_it_cannot_solve(change, match):
    arguments = dict(table=zmodel.GOC_TABLE, gain=100.0,
                     capacitors={"c1": 32, "c2": 49, "c3": 16, "cq": 16, "ch": 49, "cx": 0, "cn": 0})
    arguments.update(change)
    with pytest.raises(ValueError, match=match):
        zmodel.Cell(**arguments)


def test_conventional_cell_has_no_holding_capacitor():
    with pytest.raises(ValueError, match="holding"):
        zmodel.conventional_cell(GOC, 100)


# REPORT
def test_planted_c2_fault_margins():
    units16, units27 = sizing.quantize(GOC), sizing.quantize(GOC, 27)
    for cx in (0.0, 80.0):
        nominal, _ = report.margins(units16, cx, 0.0)
        _, fault_least = report.margins(report.short_c2(units16), cx, 0.0)
        assert nominal < 0.01 < fault_least
    _, hidden = report.margins(report.short_c2(units27), 0.0, 0.0)
    assert hidden < 0.01


def test_margins_pick_the_same_worst_and_least_in_either_order(monkeypatch):
    units = report.short_c2(sizing.quantize(GOC))
    grid = report.frequency_grid(13)
    forward = report.margins(units, 40.0, 0.0, frequencies=grid)
    assert report.worst_error(units, 108, 40.0, 0.0, report.UNIT_FF, grid)[1] == grid[-1]
    assert report.worst_error(units, 108, 40.0, 0.0, report.UNIT_FF, grid[::-1])[1] == grid[-1]
    monkeypatch.setattr(report, "GAINS", report.GAINS[::-1])
    backward = report.margins(units, 40.0, 0.0, frequencies=grid[::-1])
    assert backward == forward
    assert forward[0] > forward[1]


def test_committed_report_is_current():
    # the extraction sections are made again from the inputs that the committed copy records
    with open(os.path.join(ROOT, "doc", "generated", "termination_model.rst")) as stream:
        committed = stream.read()
    recorded = re.search(r"^\.\. Extraction inputs, (commit [0-9a-f]{7,}[^:]*): (\{.*\})$", committed, re.M)
    assert recorded, "the committed report records no extraction inputs with the commit that made them"
    inputs = json.loads(recorded.group(2))
    assert inputs["label"] == recorded.group(1)
    assert committed == report.report([0.0, 20.0, 40.0, 60.0, 80.0], [0.0, 40.0], inputs)


@pytest.mark.parametrize("option", ["--cx=20,x", "--cx=-5", "--cn=nan", "--cx="])
def test_report_refuses_a_garbled_list(option):
    result = subprocess.run([sys.executable, "-m", "cistermcells.design.report", option],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "cx" in result.stderr or "cn" in result.stderr
