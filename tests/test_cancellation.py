import shutil

import pytest

from cistermcells.design import amp_budget, cancellation
from cistermcells.design.cancellation import CROSSING, TOLERANCES, CancellationError, compare, hand, simulated

CHECKED = [quantity for quantity, tolerance in TOLERANCES.items() if tolerance is not None]


@pytest.fixture(scope="module")
def crossing_values(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return cancellation.simulate(CROSSING, str(tmp_path_factory.mktemp("cancellation")))


def synthetic_values(**changes):
    """Figures near the crossing's, with the probes at X made to agree with the hand calculation."""
    values = {"v_vdd": 1.14, "v_inn": 1.0, "v_br": 0.9999,
              "pair_a_ic": 61.5e-6, "pair_a_ib": 229.1e-9, "pair_b_ic": 61.5e-6, "pair_b_ib": 229.1e-9,
              "pair_r_ic": 61.46e-6, "pair_r_ib": 228.9e-9, "bpair_b_ic": 196e-9, "bpair_b_ib": 0.86e-9,
              "input_ids": 459.5e-9, "input_vds": 0.1401, "input_gds": 0.38e-6,
              "x_ids": 459.46e-9, "x_vds": 0.14, "x_gds": 0.38e-6}
    figures = hand(values)
    values.update(ib_total=figures["base"], inet=figures["net"], input_ids=figures["supplied"])
    values.update(changes)
    return values


def failed(rows):
    return [row.quantity for row in rows if row.passed is False]


# RUN AT THE CROSSING
def test_hand_matches_simulation_at_the_crossing(crossing_values):
    figures = hand(crossing_values)
    rows = compare(figures, simulated(crossing_values))
    print()
    print(cancellation.report(rows, figures))
    assert failed(rows) == []
    assert [row.quantity for row in rows if row.passed] == CHECKED


# HAND CALCULATION
def test_hand_sums_the_base_currents_at_x_and_br():
    values = synthetic_values()
    figures = hand(values)
    assert figures["base"] == pytest.approx(cancellation.side_count("pair", "b") * values["pair_b_ib"], rel=1e-12)
    assert figures["supplied"] == pytest.approx(cancellation.side_count("pair", "r") * values["pair_r_ib"]
                                                + cancellation.side_count("bpair", "b") * values["bpair_b_ib"],
                                                rel=1e-12)
    assert figures["vds_step"] == pytest.approx(values["v_br"] - values["v_inn"])
    assert figures["returned"] == pytest.approx(figures["ratio"] * (figures["supplied"] + figures["vds_error"]))
    assert figures["net"] == pytest.approx(figures["base"] - figures["returned"])


def test_larger_vsd_of_the_x_copy_returns_more():
    figures = hand(synthetic_values(v_inn=0.99, v_br=1.0))
    assert figures["vds_error"] == pytest.approx(0.38e-6 * 0.01)
    assert figures["returned"] > figures["ratio"] * figures["supplied"]


def test_under_cancellation_gives_a_positive_net():
    figures = hand(synthetic_values(bpair_b_ib=0.0001e-9, pair_r_ib=200e-9))
    assert figures["net"] > 0


def test_counts_come_from_the_primitives():
    pair = amp_budget.INSTANCES["pair"].primitive
    sense = amp_budget.INSTANCES["bpair"].primitive
    assert cancellation.side_count("pair", "b") == pair.units
    assert cancellation.side_count("pair", "r") == pair.replica
    assert cancellation.side_count("bpair", "b") == sense.units * sense.ratio
    assert len(cancellation.base_probes()) == pair.units


def test_synthetic_values_pass():
    values = synthetic_values()
    assert failed(compare(hand(values), simulated(values))) == []


@pytest.mark.parametrize("name, caught", [("pair_b_ib", "base"), ("pair_r_ib", "returned")])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_of_two_in_beta_is_caught(name, caught, factor):
    values = synthetic_values()
    measured = simulated(values)
    values[name] /= factor  # beta times factor
    assert caught in failed(compare(hand(values), measured))


def test_swapped_sign_of_the_net_is_caught():
    values = synthetic_values()
    figures = hand(values)
    figures["net"] = -figures["net"]
    assert failed(compare(figures, simulated(values))) == ["net"]


@pytest.mark.parametrize("name", ["pair_b_ic", "pair_b_ib", "pair_r_ic", "pair_r_ib", "bpair_b_ic",
                                  "bpair_b_ib", "input_gds", "v_vdd", "v_inn", "v_br"])
def test_missing_value_raises(name):
    values = synthetic_values()
    del values[name]
    with pytest.raises(CancellationError, match=name):
        hand(values)


@pytest.mark.parametrize("name", ["ib_total", "inet", "input_ids"])
def test_missing_simulated_value_raises(name):
    values = synthetic_values()
    del values[name]
    with pytest.raises(CancellationError, match=name):
        simulated(values)


@pytest.mark.parametrize("name", ["pair_b_ib", "pair_r_ib", "bpair_b_ib"])
@pytest.mark.parametrize("level", [0.0, -1e-9])
def test_non_positive_ib_raises(name, level):
    with pytest.raises(CancellationError, match="not positive"):
        hand(synthetic_values(**{name: level}))


def test_non_positive_base_current_at_x_raises():
    with pytest.raises(CancellationError, match="not positive"):
        simulated(synthetic_values(ib_total=0.0))


def test_non_finite_value_raises():
    with pytest.raises(CancellationError, match="finite"):
        hand(synthetic_values(input_gds=float("nan")))


# TOLERANCES
@pytest.mark.parametrize("quantity", CHECKED)
@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_tolerance_edges(quantity, direction, share, passes):
    values = synthetic_values()
    measured = simulated(values)
    figures = dict(measured)
    figures[quantity] = measured[quantity] + direction * share * TOLERANCES[quantity] * abs(measured[quantity])
    rows = {row.quantity: row for row in compare(figures, measured)}
    assert rows[quantity].passed is passes
    assert failed(rows.values()) == ([] if passes else [quantity])


def test_supplied_row_has_no_limit():
    values = synthetic_values()
    figures = hand(values)
    figures["supplied"] *= 2
    rows = {row.quantity: row for row in compare(figures, simulated(values))}
    assert rows["supplied"].passed is None and rows["supplied"].status == "no limit"


def test_missing_figure_in_compare_raises():
    values = synthetic_values()
    figures = hand(values)
    del figures["returned"]
    with pytest.raises(CancellationError, match="returned"):
        compare(figures, simulated(values))


# COMMAND
def test_command_exits_2_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cancellation.main(["--run-dir", str(tmp_path)]) == 2


def test_command_exits_1_on_a_miss(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cancellation, "simulate", lambda corner, folder: synthetic_values(pair_b_ib=100e-9))
    assert cancellation.main(["--run-dir", str(tmp_path)]) == 1
    assert "MISS" in capsys.readouterr().out


def test_command_exits_0_when_every_row_holds(tmp_path, monkeypatch):
    monkeypatch.setattr(cancellation, "simulate", lambda corner, folder: synthetic_values())
    assert cancellation.main(["--run-dir", str(tmp_path)]) == 0
