import os
import shutil
import subprocess
import sys

import pytest

from cistermcells.design import behavioural, sizing
from cistermcells.design.sizing import STANDARD
from cistermcells.measure import MeasureError
from cistermcells.measure import response

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = str(tmp_path_factory.mktemp("behavioural"))
    behavioural.simulate(path)
    return path


def _units(values, cell, names):
    unit = values[f"c.x{cell}.cq"] / 16
    return tuple(round(values[f"c.x{cell}.{name}"] / unit, 9) for name in names)


# DECK
def test_deck_holds_the_quantized_sizing_and_the_planned_runs(folder):
    goc = sizing.quantize(sizing.pog_goc(STANDARD, 100))
    conventional = sizing.quantize(sizing.pog_conventional(STANDARD, 100))
    gains = {}
    for run in behavioural.TONE_RUNS:
        values = behavioural.element_values(os.path.join(folder, run + ".values"))
        assert values["c.xgoc.cq"] == pytest.approx(16 * 20e-15, rel=1e-12)
        gains[run] = (values["e.xgoc.eamp"], values["e.xconv.eamp"])
        goc_units = _units(values, "goc", ("c1", "c2", "c3", "cq", "ch"))
        conventional_units = _units(values, "conv", ("c1", "c2", "c3", "cq"))
        if run == "tones_parasitic":
            assert goc_units == (goc.c1, goc.c2 - 1, goc.c3, goc.cq, goc.ch)
            assert conventional_units == (conventional.c1, conventional.c2 - 1, conventional.c3, conventional.cq)
            assert values["c.xgoc.cx"] == pytest.approx(80e-15) and values["c.xgoc.cn"] == pytest.approx(40e-15)
        else:
            assert goc_units == goc.values()
            assert conventional_units == conventional.values()[:4]
        if run == "tones_coupled":
            assert values["c.xgoc.ckt"] == pytest.approx(15.22e-15) and values["c.xgoc.ckb"] == pytest.approx(24.5e-15)
        else:
            assert values["c.xgoc.ckt"] == 0 and values["c.xgoc.ckb"] == 0
    assert gains == {"tones_a92": (92, 92), "tones_a108": (108, 108), "tones_parasitic": (100, 100),
                     "tones_coupled": (100, 100)}


# RESPONSE
def test_sampled_response_agrees_with_the_model(folder):
    points = behavioural.tone_points(folder)
    assert len(points) == 4 * 2 * 3
    for point in points:
        assert point.gap < 1e-4, point


def test_measured_errors_agree_with_the_model(folder):
    for (run, cell), (bench, model) in behavioural.magnitude_agreement(behavioural.tone_points(folder)).items():
        assert abs(bench.mag_err_pct - model.mag_err_pct) < 0.02, (run, cell)
        assert abs(bench.phase_err_deg - model.phase_err_deg) < 0.005, (run, cell)


def test_response_command_on_the_bench(folder):
    arguments = ["--period", repr(behavioural.PERIOD), "--offset", repr(behavioural.PHASE2_END),
                 "--tones", ",".join(str(f) for f in behavioural.TONES), "--phase-at", "2.35e6",
                 "--vin", "v(vin_held)", "--out", "v(out_goc)"]
    files = [os.path.join(folder, name + ".txt") for name in ("tones_a108", "dc_plus", "dc_minus")]
    result = subprocess.run([sys.executable, "-m", "cistermcells.measure.response", *arguments, *files],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if not line.startswith("#"))

    # model at the gains that the runs used
    tones = behavioural.model_cells(behavioural.element_values(files[0].replace(".txt", ".values")), files[0])
    dc = behavioural.model_cells(behavioural.element_values(files[1].replace(".txt", ".values")), files[1])
    points = [(0.0, dc["goc"].transfer(1.0).real)]
    points += [(f, tones["goc"].response(f)) for f in behavioural.TONES]
    model = response.errors(points, 2.35e6)
    assert abs(float(printed["mag_err_pct"]) - model.mag_err_pct) < 0.02
    assert abs(float(printed["phase_err_deg"]) - model.phase_err_deg) < 0.005


# DC POINT AND OFFSET
def test_dc_gain_ignores_the_amplifier_offset(folder):
    gains = behavioural.dc_gains(folder)
    for cell in behavioural.CELLS:
        plain, model = gains[("dc_plus", cell)]
        shifted, _ = gains[("dc_plus_shifted", cell)]
        assert plain == pytest.approx(model, rel=1e-5)
        assert shifted == pytest.approx(plain, rel=1e-6)


def test_offset_of_each_cell_agrees_with_equations_15_and_16(folder):
    result = behavioural.offsets(folder)
    for cell, (bench, model, closed) in result.items():
        assert model == pytest.approx(closed, rel=1e-12)
        assert bench == pytest.approx(closed, rel=1e-4), cell
    assert result["conv"][0] / result["goc"][0] > 50


def test_offset_command_on_the_bench(folder):
    arguments = ["--period", repr(behavioural.PERIOD), "--offset", repr(behavioural.PHASE2_END),
                 "--out", "v(out_conv)", "--reference", "0.6"]
    result = subprocess.run([sys.executable, "-m", "cistermcells.measure.offset", *arguments,
                             os.path.join(folder, "offset_shifted.txt")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if not line.startswith("#"))
    closed = behavioural.offsets(folder)["conv"][2]
    assert float(printed["offset_mv"]) == pytest.approx(10 * closed, rel=1e-4)


# FAILURES
def test_a_missing_run_fails(folder, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(folder, copy)
    os.remove(copy / "tones_a108.txt")
    with pytest.raises(MeasureError, match="no such file"):
        behavioural.tone_points(str(copy))


@pytest.mark.parametrize("text, match", [
    ("@e.xgoc.eamp[gain] = 1.0e2\n@c.xgoc.c1[capacitance] 6.4e-13\n", "unparsed"),
    ("@e.xgoc.eamp[gain] = 1.0e2\n", "no value"),
])
def test_garbled_element_values_fail(tmp_path, text, match):
    path = tmp_path / "run.values"
    path.write_text(text)
    with pytest.raises(behavioural.BenchError, match=match):
        behavioural.model_cells(behavioural.element_values(str(path)), str(path))


def test_no_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(behavioural.BenchError, match="ngspice is not on PATH"):
        behavioural.simulate(str(tmp_path / "run"))


def test_a_failed_simulation_fails(tmp_path, monkeypatch):
    deck = tmp_path / "broken.cir"
    deck.write_text("broken deck\nv1 a 0 1\nr1 a 0 {undefined_parameter}\n.control\ntran 1n 10n\n.endc\n.end\n")
    monkeypatch.setattr(behavioural, "DECK", str(deck))
    with pytest.raises(behavioural.BenchError):
        behavioural.simulate(str(tmp_path / "run"))
