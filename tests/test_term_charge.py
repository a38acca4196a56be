import importlib.util
import os
import re

import numpy as np
import pytest

from cistermcells.design.sizing import CLOCK

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("term_charge", os.path.join(ROOT, "benches", "term", "term_charge.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CASES = os.path.join(ROOT, "tests", "cases", "term_charge")
SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
FEMTO = 1e-15
SMALL_PROBES = (("xs2x", "c2n"), ("xs2x", "x"), ("xs2n", "c2n"), ("xsnr", "n"), ("xamp", "x"))


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def triangle(time, start, width, peak):
    """Current of a triangular pulse from start, width long, peaking at its middle."""
    middle = start + width / 2
    return peak * np.clip(1 - np.abs(time - middle) / (width / 2), 0, None)


# NETLIST
def test_rewrite_adds_probes_and_renames_the_probed_nets():
    lines = bench.probe_netlist(case("goc_term_small.spice"), "goc_term", "goc_term_probed",
                                SMALL_PROBES).splitlines()
    assert lines[0] == ".subckt goc_term_probed out vcmi vamp p1e p1en p2e p2en vdd vss"
    assert lines[-1] == ".ends goc_term_probed"
    assert "Xs2x c2n_s2x x_s2x p1e p1en vdd switch_pair_p_w4_l0p13" in lines
    assert "Xs2n c2n_s2n n p2e p2en vdd switch_pair_p_w4_l0p13" in lines
    assert "Xsnr n_snr vcmi p1e p1en vdd switch_pair_p_w4_l0p13" in lines
    assert "Xamp vamp x_amp out vcmo vcmi vdd vss pg_amp" in lines
    assert lines[lines.index("* PROBES") + 1:-1] == ["vq_s2x_c2n c2n_s2x c2n 0", "vq_s2x_x x_s2x x 0",
                                                     "vq_s2n_c2n c2n_s2n c2n 0", "vq_snr_n n_snr n 0",
                                                     "vq_amp_x x_amp x 0"]


def test_rewrite_leaves_other_lines_alone():
    lines = bench.probe_netlist(case("goc_term_small.spice"), "goc_term", "goc_term_probed",
                                SMALL_PROBES).splitlines()
    untouched = ["Xcaps c2n out x chn vss cap_pair", "Xshn chn n p2e p2en vdd switch_pair_p_w4_l0p13",
                 "Rleak n vcmi 1e12"]
    assert [line for line in lines[1:lines.index("* PROBES")] if not line.startswith(("Xs2", "Xsnr", "Xamp"))] \
        == untouched
    assert not any("sg13_lv_pmos" in line or "pg_amp inp" in line for line in lines)


def test_rewrite_fails_on_a_flat_netlist():
    with pytest.raises(bench.BenchError, match="no instance xs2x; a flat netlist"):
        bench.probe_netlist(case("goc_term_flat.spice"), "goc_term", "goc_term_probed", SMALL_PROBES)


def test_rewrite_fails_without_the_cell_or_the_net():
    with pytest.raises(bench.BenchError, match="no subcircuit conv_term"):
        bench.probe_netlist(case("goc_term_small.spice"), "conv_term", "probed", SMALL_PROBES)
    with pytest.raises(bench.BenchError, match="net chn on 0 of its ports"):
        bench.probe_netlist(case("goc_term_small.spice"), "goc_term", "probed", (("xs2x", "chn"),))


def test_rewrite_fails_when_a_probe_net_exists():
    text = case("goc_term_small.spice").replace("Rleak n vcmi", "Rleak x_s2x vcmi")
    with pytest.raises(bench.BenchError, match="x_s2x is already a net"):
        bench.probe_netlist(text, "goc_term", "probed", SMALL_PROBES)


def test_ports_of_the_cell():
    assert bench.cell_ports(case("goc_term_small.spice"), "goc_term")[:3] == ["out", "vcmi", "vamp"]


# CLOCKS
def test_clock_edges_of_a_pulse_pair():
    text = (".param tclk = {1/50e6}\n.param edge = 50p\n"
            "Va a 0 pulse({vdd} 0 {tclk/2-0.2n} {edge} {edge} {tclk/2+0.4n-edge} {tclk})\n"
            "Vb b 0 pulse(0 {vdd} 1n 100p 100p 5n {tclk})\n")
    period, edges = bench.clock_edges(text)
    assert period == pytest.approx(20e-9)
    assert edges[("a", "fall")] == pytest.approx(9.8e-9)
    assert edges[("a", "rise")] == pytest.approx(0.2e-9)
    assert edges[("b", "rise")] == pytest.approx(1e-9)
    assert edges[("b", "fall")] == pytest.approx(6.1e-9)


def test_clock_edges_of_the_benches():
    with open(bench.CLOCKS) as stream:
        period, edges = bench.clock_edges(stream.read())
    assert period == pytest.approx(1 / CLOCK)
    for phase in ("p1", "p2"):
        assert edges[(f"{phase}e", "fall")] < edges[(phase, "fall")]
        assert edges[(f"{phase}n", "rise")] == edges[(phase, "fall")]


@pytest.mark.parametrize("text, message", [
    ("* no clocks\n", "no pulse source"),
    ("Va a 0 pulse(0 1 1n 1n 1n 5n)\n", "6 fields"),
    ("Va a 0 pulse(0 1 1n {rise} 1n 5n 20n)\n", "rise, which is not defined"),
    ("Va a 0 pulse(0 1 1n 1n 1n 5n 20n)\nVb b 0 pulse(0 1 1n 1n 1n 5n 30n)\n", "2 periods"),
])
def test_clock_edges_fail_on_unreadable_clocks(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.clock_edges(text)


def test_next_edge_skips_the_edges_at_the_start():
    edges = {("p1e", "fall"): 9.5e-9, ("p1en", "rise"): 9.5e-9, ("p1", "fall"): 9.75e-9, ("p2e", "fall"): 19.55e-9}
    assert bench.next_edge(edges, 9.5e-9, PERIOD) == pytest.approx(0.25e-9)
    assert bench.next_edge(edges, 19.55e-9, PERIOD) == pytest.approx(9.95e-9)
    assert bench.next_edge({("p1", "fall"): 1e-9}, 1e-9, PERIOD) == PERIOD


# INTEGRATION
def test_window_charge_of_a_triangular_pulse():
    time = np.concatenate((np.linspace(0, 1e-9, 7), np.linspace(1.1e-9, 5e-9, 40)))
    current = triangle(time, 1e-9, 2e-9, 1e-6)  # area 0.5 * 2 ns * 1 uA
    assert bench.window_charge(time, current, 0.2e-9, 4.5e-9) == pytest.approx(1 * FEMTO, rel=1e-12)
    assert bench.window_charge(time, current, 2e-9, 4.5e-9) == pytest.approx(0.5 * FEMTO, rel=1e-12)


def test_window_charge_of_a_constant_current():
    time = np.sort(np.random.default_rng(3).uniform(0, 5e-9, 300))
    assert bench.window_charge(time, np.full(time.size, -3e-9), 1.3e-9, 2.9e-9) == pytest.approx(-4.8e-18, rel=1e-12)


@pytest.mark.parametrize("start, end, message", [(-1e-9, 2e-9, "outside the run"), (1e-9, 6e-9, "outside the run"),
                                                 (2e-9, 2e-9, "is empty")])
def test_window_charge_fails_outside_the_run(start, end, message):
    time = np.linspace(0, 5e-9, 11)
    with pytest.raises(bench.BenchError, match=message):
        bench.window_charge(time, np.zeros(11), start, end)


def test_window_charge_fails_on_bad_currents():
    time = np.linspace(0, 5e-9, 11)
    current = np.zeros(11)
    current[4] = np.nan
    with pytest.raises(bench.BenchError, match="NaN"):
        bench.window_charge(time, current, 0, 5e-9)
    with pytest.raises(bench.BenchError, match="11 time points against 10"):
        bench.window_charge(time, np.zeros(10), 0, 5e-9)


# SETTLING
@pytest.mark.parametrize("previous", [1.049, 0.951])
def test_settled_just_inside_five_percent(previous):
    bench.check_settled(1.0 * FEMTO, previous * FEMTO)


@pytest.mark.parametrize("previous", [1.051, 0.949])
def test_unsettled_just_past_five_percent(previous):
    with pytest.raises(bench.BenchError, match="s2x at x: unsettled"):
        bench.check_settled(1.0 * FEMTO, previous * FEMTO, "s2x at x")


def test_settled_floor_of_small_charges():
    bench.check_settled(0.010 * FEMTO, 0.0119 * FEMTO)
    with pytest.raises(bench.BenchError, match="unsettled"):
        bench.check_settled(0.010 * FEMTO, 0.0121 * FEMTO)


# RUN
PERIOD = 20e-9
EDGES = {("p1e", "fall"): 9.5e-9, ("p1", "fall"): 9.75e-9, ("p2e", "rise"): 10.3e-9, ("p2e", "fall"): 19.55e-9}
PIECES = {("xs2x", "x"): 0.02, ("xs2n", "c2n"): -0.3, ("xs1r", "c1n"): 0.4, ("xsqr", "cqn"): 0.1,
          ("xs3r", "c3n"): 0.1, ("xs2x", "c2n"): -0.05, ("xsnr", "n"): 0.08, ("xshr", "chn"): -0.2}
CLOCK_OF = {("xs2n", "c2n"): "p2e", ("xshr", "chn"): "p1"}


def run_data(drift=0.0, periods=6, ix=2e-9):
    """Vectors of a run whose probes carry a triangular pulse of their piece's charge in fC at each
    opening edge, growing by drift per period, and the amplifier probe a constant current."""
    time = np.linspace(0, periods * PERIOD + 2e-9, periods * 2000 + 201)
    data = {"time": time}
    for (instance, net), charge in PIECES.items():
        edge = EDGES[(CLOCK_OF.get((instance, net), "p1e"), "fall")]
        current = np.zeros(time.size)
        for k in range(periods):
            # a pulse 0.5 ns wide of peak 2 q / 0.5 ns holds q
            current += triangle(time, k * PERIOD + edge, 0.5e-9, 4e9 * charge * FEMTO * (1 + drift * k))
        data[bench.probe_vector(instance, net)] = current
    data[bench.probe_vector("xamp", "x")] = np.full(time.size, -ix)
    return data


def test_island_charges_of_a_settled_run():
    charges = bench.island_charges(run_data(), PERIOD, EDGES)
    found = {(piece.instance, piece.net): piece.charge / FEMTO for pieces in charges.values() for piece in pieces}
    assert found == pytest.approx(PIECES, rel=1e-6)
    assert [piece.clock for piece in charges["q_n_fc"]] == ["p1e"] * 5 + ["p1"]


def test_island_charges_up_to_the_next_edge():
    data = run_data()
    shr = bench.probe_vector("xshr", "chn")
    # a second pulse 0.6 ns after each fall of p1, which only the whole window holds
    for k in range(6):
        data[shr] = data[shr] + triangle(data["time"], k * PERIOD + 10.35e-9, 0.2e-9, 1e-6)
    piece = bench.island_charges(data, PERIOD, EDGES)["q_n_fc"][-1]
    assert piece.gap == pytest.approx(0.55e-9)
    assert piece.early / FEMTO == pytest.approx(-0.2, rel=1e-6)
    assert piece.charge / FEMTO == pytest.approx(-0.1, rel=1e-6)


def test_island_charges_of_a_drifting_run_fail():
    with pytest.raises(bench.BenchError, match="unsettled"):
        bench.island_charges(run_data(drift=0.1), PERIOD, EDGES)


def test_island_charges_fail_without_a_probe():
    data = run_data()
    del data[bench.probe_vector("xshr", "chn")]
    with pytest.raises(bench.BenchError, match=r"no vector i\(v.xdut.vq_shr_chn\)"):
        bench.island_charges(data, PERIOD, EDGES)


def test_current_out_of_x_over_the_last_periods():
    data = run_data(periods=12, ix=2.5e-9)
    assert bench.current_out_of_x(data, PERIOD) == pytest.approx(2.5e-9, rel=1e-9)
    # one pulse of 0.02 fC into x in each period
    assert bench.current_out_of_x(data, PERIOD, ("xs2x", "x")) == pytest.approx(-0.02e-15 / PERIOD, rel=1e-6)
    with pytest.raises(bench.BenchError, match="fewer than 10"):
        bench.current_out_of_x(run_data(periods=6), PERIOD)


def test_report_of_the_figures():
    charges = bench.island_charges(run_data(), PERIOD, EDGES)
    figures = {}
    lines = bench.report(charges, 2e-9, -1.5e-9)
    assert "# out of X through s2x -1.5 nA, so the net current out of X is +0.5 nA against 0 when settled" in lines
    for line in lines:
        if not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    assert figures["q_x_phase2_fc"] == pytest.approx(0.02, rel=1e-5)
    assert figures["q_x_phase1_fc"] == pytest.approx(-0.3, rel=1e-5)
    assert figures["q_n_fc"] == pytest.approx(0.43, rel=1e-5)
    assert figures["ix_na"] == pytest.approx(2.0, rel=1e-5)
    assert figures["shift_x_phase2_mv"] == pytest.approx(0.2, rel=1e-5)
    assert figures["shift_x_phase1_mv"] == pytest.approx(-0.9, rel=1e-5)
    assert figures["shift_n_mv"] == pytest.approx(1.29, rel=1e-5)
    assert figures["shift_ix_mv"] == pytest.approx(-0.24, rel=1e-5)
    assert figures["shift_mv"] == pytest.approx(0.35, rel=1e-5)


# COMMAND
@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "goc_term_small.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "PROBES", SMALL_PROBES)
    return tmp_path


@pytest.mark.parametrize("empty", [False, True])
@pytest.mark.parametrize("name", SIGNOFF)
def test_main_returns_2_without_a_signoff_variable(signoff_environment, monkeypatch, capsys, name, empty):
    runs = []
    monkeypatch.setattr(bench, "run", lambda *arguments: runs.append(arguments))
    if empty:
        monkeypatch.setenv(name, "")
    else:
        monkeypatch.delenv(name)
    assert bench.main([]) == 2
    assert runs == []
    assert f"{name} is not set" in capsys.readouterr().err


def test_main_writes_the_deck_and_fails_without_a_run_file(signoff_environment, monkeypatch, capsys):
    decks = []
    monkeypatch.setattr(bench, "run", lambda folder, name, text: decks.append(text))
    assert bench.main([]) == 1
    assert "charge.txt: no such file" in capsys.readouterr().err
    lines = decks[0].splitlines()
    assert "xdut out vcmi vamp p1e p1en p2e p2en vdd vss goc_term_probed" in lines
    assert f".include {signoff_environment / 'goc_term_probed.spice'}" in lines
    assert "option method=gear reltol=1e-5" in lines
    assert any(line.startswith("Vp2en p2en 0 pulse(") for line in lines)
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    wrdata = next(line for line in lines if line.startswith("wrdata "))
    assert wrdata.split()[1:] == ["charge.txt"] + [bench.probe_vector(*probe) for probe in SMALL_PROBES]


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("time i(v.xdut.vq_s2x_x)\n0 1e-9\n1e-9 oops\n", "not a number"),
    ("time i(v.xdut.vq_s2x_x)\n0 1e-9\n1e-9\n", "has 1 fields"),
    ("time i(v.xdut.vq_s2x_x)\n0 1e-9\n1e-9 2e-9\n", "before two whole periods"),
])
def test_main_fails_on_a_garbled_run_file(signoff_environment, monkeypatch, capsys, text, message):
    def garbled(folder, name, deck):
        with open(os.path.join(folder, "charge.txt"), "w") as stream:
            stream.write(text)

    monkeypatch.setattr(bench, "run", garbled)
    assert bench.main([]) == 1
    assert re.search(message, capsys.readouterr().err)


def test_main_fails_on_a_flat_netlist(signoff_environment, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "goc_term_flat.spice"))
    monkeypatch.setattr(bench, "run", lambda *arguments: pytest.fail("ran ngspice"))
    assert bench.main([]) == 1
    assert "no instance xs2x" in capsys.readouterr().err
