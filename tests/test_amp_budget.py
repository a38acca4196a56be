import math
import os

import pytest

from cistermcells.blocks.pg_amp import PG_AMP
from cistermcells.design import amp_budget, amp_devices
from cistermcells.design.amp_budget import CORNERS, BudgetError, Budget, Row
from cistermcells.library import ResistorString

TT = CORNERS["tt"]
SS_COLD = CORNERS["ss_cold"]


@pytest.fixture(scope="module")
def tt_values(tmp_path_factory):
    return amp_budget.simulate(TT, str(tmp_path_factory.mktemp("amp_budget_tt")))


def synthetic_values():
    """Every figure that budget() and headroom_rows() read, at levels inside every limit."""
    values = {}
    for name in amp_budget.operating_probes():
        if name.startswith("v_"):
            values[name] = 0.5
        elif name.endswith("_ic"):
            values[name] = 30e-6
        elif name.endswith("_ib"):
            values[name] = 40e-9
        elif name.endswith("_rise"):
            values[name] = 0.2
        elif name.startswith("q") and name.endswith("_gm"):
            values[name] = 1.1e-3
    for key, *_ in amp_budget.MOS_UNITS:
        values.update({f"{key}_vds": 0.3, f"{key}_vdss": 0.1, f"{key}_vgs": 0.5, f"{key}_vth": 0.4,
                       f"{key}_ids": 10e-6, f"{key}_gm": 100e-6, f"{key}_gmb": 20e-6, f"{key}_gds": 1e-6})
    values.update({"tamp_start_vgs": 0.1, "startup_start_vgs": 0.01})
    values.update({"v_inp": 1.0, "v_inn": 1.02, "v_br": 1.02, "v_vcmi": 1.0, "v_vdd": 1.14, "v_ea": 0.2,
                   "v_eb": 0.2, "v_er": 0.2, "v_fa": 0.98, "v_fb": 0.98, "v_out": 0.6, "v_mno": 0.2,
                   "v_gb": 0.7, "v_na": 0.8, "v_pb": 0.75, "v_nr": 0.08})
    values.update({"model_re": 28.52, "model_xre": -0.42, "model_tnom": 27.0, "model_nf": 1.018, "rac_rl": 100e3, "rac_rea": 150.0,
                   "rac_reb": 150.0, "rac_rb": 8000.0, "idc_rb": 1e-5, "idc_rea": 0.0, "idc_reb": 0.0,
                   "idc_rl": 0.0, "impedance": 60e3, "gain": 100.0})
    return values


def misses(values, corner=SS_COLD):
    return [(row.node, row.quantity) for _, rows in amp_budget.headroom_rows(values, corner) for row in rows
            if row.status == "MISS"]


# GAIN AGAINST SIMULATION
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: at tt the plan's expression gives 107.45 against a simulated 100.25 "
                          "(+7.18 %); it leaves out the signal current that the fold PMOS takes at the fold "
                          "nodes (3.73 %), the tail outputs' share at the emitters (1.33 %) and the model's own "
                          "gm, whose 1/gm is 5.4 % above VT/Ic (make doc-amp, doc/generated/pg_amp_budget.rst)")
def test_hand_gain_within_5_percent_of_simulation_at_tt(tt_values):
    result = amp_budget.budget(TT, tt_values)
    assert abs(result.ratio - 1) < 0.05, f"hand {result.hand_gain:.4f}, simulated {result.simulated_gain:.4f}"


def test_gain_with_device_gm_and_losses_within_1_percent_at_tt(tt_values):
    result = amp_budget.budget(TT, tt_values)
    assert 92 < result.simulated_gain < 108
    assert abs(result.loss_gain / result.simulated_gain - 1) < 0.01


def test_tt_run_fills_every_headroom_row(tt_values):
    sections = amp_budget.headroom_rows(tt_values, TT)
    assert [title for title, _ in sections] == ["Rows of the plan", "Rows of the requirements note", "Bias nodes"]
    assert all(math.isfinite(row.level) for _, rows in sections for row in rows)
    assert sum(len(rows) for _, rows in sections) == 49


# EXPRESSION ON FIXED NUMBERS
def test_hand_gain_on_fixed_numbers():
    # 100 kohm / (150 + 20 + 400) ohm x 3 Mohm / 3.1 Mohm
    assert amp_budget.hand_gain(100e3, 150.0, 20.0, 400.0, 3e6) == pytest.approx(169.7792869, rel=1e-9)


def test_output_resistance_on_fixed_numbers():
    assert amp_budget.output_resistance(60e3, 85e3) == pytest.approx(204e3, rel=1e-12)


@pytest.mark.parametrize("impedance", [100e3, 100e3 * (1 + 1e-9), 0.0, -1.0])
def test_output_impedance_not_below_load_fails(impedance):
    with pytest.raises(BudgetError):
        amp_budget.output_resistance(impedance, 100e3)


def test_output_impedance_just_below_load_passes():
    assert amp_budget.output_resistance(100e3 * (1 - 1e-9), 100e3) > 1e12


@pytest.mark.parametrize("term", range(5))
def test_non_positive_term_fails(term):
    values = [100e3, 150.0, 20.0, 400.0, 3e6]
    values[term] = 0.0
    with pytest.raises(BudgetError):
        amp_budget.hand_gain(*values)


def test_emitter_resistance_follows_vbic_temperature_law():
    assert amp_budget.emitter_resistance(28.52, -0.42, 27.0, 27.0) == pytest.approx(14.26, rel=1e-12)
    # 28.52 ohm x (233.15 K / 300.15 K)^-0.42, two in parallel
    assert amp_budget.emitter_resistance(28.52, -0.42, 27.0, -40.0) == pytest.approx(15.85604, rel=1e-6)


def test_budget_on_fixed_figures():
    result = amp_budget.budget(TT, synthetic_values())
    # two devices of 30 uA a side; VT = 25.8649 mV at 27 C
    assert result.collector_current == pytest.approx(60e-6)
    assert result.inverse_gm == pytest.approx(431.0821, rel=1e-6)
    assert result.emitter == pytest.approx(14.26, rel=1e-9)
    assert result.output_resistance == pytest.approx(150e3, rel=1e-12)
    # 100 kohm / (150 + 14.26 + 431.0821) ohm x 150 k / 250 k
    assert result.hand_gain == pytest.approx(100.78239, rel=1e-6)
    assert result.ratio == pytest.approx(1.0078239, rel=1e-6)
    # R_B = 80 mV / 10 uA, k = 60 uA / 10 uA: 8000 / (6 ln 24)
    assert result.ptat_resistor == pytest.approx(8000.0)
    assert result.mirror_ratio == pytest.approx(6.0)
    assert result.inverse_gm_ptat == pytest.approx(419.54397, rel=1e-6)


@pytest.mark.parametrize("name", ["qa1_ic", "qb5_gm", "rac_rl", "rac_rea", "model_xre", "idc_rb", "impedance", "gain",
                                  "fold_outb_cascode_gmb", "tail_outa_gds"])
def test_budget_with_a_missing_figure_fails(name):
    values = synthetic_values()
    del values[name]
    with pytest.raises(BudgetError, match=name):
        amp_budget.budget(TT, values)


def test_budget_with_no_collector_current_fails():
    values = synthetic_values()
    values.update({"qa1_ic": 0.0, "qa6_ic": 0.0})
    with pytest.raises(BudgetError):
        amp_budget.budget(TT, values)


def _budget(corner, simulated_gain):
    return Budget(corner=corner, load=100e3, degeneration_half=150.0, emitter=14.26, collector_current=60e-6,
                  inverse_gm=431.0821, model_inverse_gm=440.0, ptat_resistor=8000.0, ptat_current=1e-5,
                  mirror_ratio=6.0, inverse_gm_ptat=419.5, impedance=60e3, output_resistance=150e3,
                  junction_rise=0.2, simulated_gain=simulated_gain)


@pytest.mark.parametrize("order", [1, -1])
def test_budget_document_names_the_larger_gap_in_either_order(order):
    # hand gain 100.78: 90 is 11.98 % below it, 110 is 8.38 % above
    budgets = [_budget("low", 110.0), _budget("high", 90.0)][::order]
    text = amp_budget.budget_document(budgets, "python -m cistermcells.design.amp_budget")
    assert text.splitlines()[0] == ".. Generated by python -m cistermcells.design.amp_budget; do not edit by hand."
    assert text.rstrip().splitlines()[-1] == "The largest gap between the hand and the simulated gain is +11.98 %, at high."


# NGSPICE OUTPUT
def test_figures_are_read():
    text = "Circuit: x\ngain = 9.9095665169e+01\n v_out = 6.0e-01\nimpedance = 59683.2\n"
    assert amp_budget.parse_figures(text, ["gain", "v_out", "impedance"]) == {"gain": 99.095665169, "v_out": 0.6,
                                                                              "impedance": 59683.2}


@pytest.mark.parametrize("text", [
    "gain = 9.9e+01\n",  # impedance missing
    "gain = 9.9e+01\nimpedance = nan\n",
    "gain = 9.9e+01\nimpedance = 5.96.8e+04\n",
    "gain = 9.9e+01\nimpedance = 59683\nimpedance = 59683\n",
    "gain = 9.9e+01\nimpedance 59683\n",
    "",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(BudgetError):
        amp_budget.parse_figures(text, ["gain", "impedance"])


SHOWMOD = """ VBIC models (Vertical Bipolar Inter-Company Model)
      model xdut.xpair.xq1:npn13g

         re                 28.52
        xre                 -0.42
       tnom                    27
         nf                 1.018

gain = 9.9e+01
"""


def test_model_parameters_are_read():
    assert amp_budget.parse_model(SHOWMOD, amp_budget.MODEL_PARAMETERS) == {"re": 28.52, "xre": -0.42,
                                                                          "tnom": 27.0, "nf": 1.018}


@pytest.mark.parametrize("text", [
    SHOWMOD.replace("        xre                 -0.42\n", ""),
    SHOWMOD.replace("28.52", "28,52"),
    SHOWMOD.replace("VBIC models", "BJT models"),
    SHOWMOD.replace("         nf                 1.018\n", "         nf                 1.018\n         re   1\n"),
])
def test_missing_or_garbled_model_parameter_fails(text):
    with pytest.raises(BudgetError):
        amp_budget.parse_model(text, amp_budget.MODEL_PARAMETERS)


@pytest.mark.parametrize("returncode, log", [
    (1, "Circuit: x\n"),
    (0, "Error: no such device or model name r9\n"),
    (0, "Warning from checkvalid: vector @r9[i] is not available or has zero length.\n"),
    (0, "op simulation(s) aborted\n"),
    (0, "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n"),
])
def test_failed_run_is_detected(returncode, log):
    with pytest.raises(BudgetError):
        amp_budget.check_log(returncode, log, "operating_point")


def test_clean_log_passes():
    amp_budget.check_log(0, "Circuit: x\nNo. of Data Rows : 1\ngain = 9.9e+01\n", "operating_point")


def test_missing_vector_in_a_real_run_fails(tmp_path):
    text = "missing vector\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet current = @r9[i]\nprint current\n.endc\n.end\n"
    with pytest.raises(BudgetError, match="no such device"):
        amp_budget.run(str(tmp_path), "missing", text)


def test_garbled_deck_fails(tmp_path):
    text = "garbled\nV1 a 0 1\nQ5 a b\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(BudgetError):
        amp_budget.run(str(tmp_path), "garbled", text)


def test_time_out_fails(tmp_path):
    text = "long\nV1 a 0 sin(0 1 1k)\nR1 a 0 1k\n.control\ntran 1n 10m\n.endc\n.end\n"
    with pytest.raises(BudgetError, match="ran past"):
        amp_budget.run(str(tmp_path), "long", text, timeout=0.5)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BudgetError, match="not on PATH"):
        amp_budget.run(str(tmp_path), "any", "title\n.end\n")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BudgetError):
        amp_budget.header(TT)
    with pytest.raises(BudgetError):
        amp_budget.run(str(tmp_path), "any", "title\n.end\n")


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(BudgetError, match="cornerMOSlv.lib"):
        amp_budget.header(TT, models=str(tmp_path))


# HEADROOM
def test_synthetic_levels_inside_every_limit_give_no_miss():
    assert misses(synthetic_values()) == []


@pytest.mark.parametrize("name, inside, outside, row", [
    ("v_ea", 0.1501, 0.1499, ("ea", "emitter of side a")),
    ("v_inn", 1.0001, 0.9999, ("inn (X)", "base")),
    ("v_br", 1.0499, 1.0501, ("br", "replica base")),
    ("v_fb", 0.9899, 0.9901, ("fb", "fold node of side b")),
    ("v_out", 0.3501, 0.3499, ("out", "output level")),
    ("v_out", 0.8499, 0.8501, ("out", "output level")),
    ("v_gb", 0.7699, 0.7701, ("gb", "mirror gates")),
    ("tail_outa_vds", 0.1001, 0.0999, ("ea", "tail NMOS outa Vds against vdsat")),
    ("omirror_ref_vds", 0.1001, 0.0999, ("mnr", "output NMOS mirror reference Vds against vdsat")),
    ("startup_start_vgs", 0.3999, 0.4001, ("su", "start-up device Vgs below vth")),
])
def test_margin_just_past_zero_is_flagged(name, inside, outside, row):
    values = synthetic_values()
    values[name] = inside
    assert misses(values) == []
    values[name] = outside
    assert misses(values) == [row]


def test_fold_node_below_its_base_past_the_allowance_is_flagged():
    values = synthetic_values()
    values.update({"v_inp": 1.04, "v_fa": 0.9801})
    assert misses(values) == []
    values["v_fa"] = 0.9799
    assert misses(values) == [("fa", "fold node less its base (inp)")]


@pytest.mark.parametrize("level, margin", [(0.36, 0.01), (0.84, 0.01), (0.5, 0.15), (0.3, -0.05), (0.9, -0.05)])
def test_range_margin_is_the_nearer_end_from_either_side(level, margin):
    row = Row("out", "output level", level, 0.35, 0.85)
    assert row.margin == pytest.approx(margin)
    assert row.status == ("MISS" if margin < 0 else "ok")


def test_row_without_limit_has_no_margin():
    row = Row("pb", "collector less base", -0.27)
    assert row.margin is None and row.status == "no limit" and row.limit() == "none stated"


def test_non_finite_level_fails():
    with pytest.raises(BudgetError):
        Row("ea", "emitter", float("nan"), low=0.15)


@pytest.mark.parametrize("name", ["v_ea", "tail_outa_vdss", "bmirror_x_vds", "startup_start_vth", "v_mno"])
def test_headroom_with_a_missing_figure_fails(name):
    values = synthetic_values()
    del values[name]
    with pytest.raises(BudgetError, match=name):
        amp_budget.headroom_rows(values, SS_COLD)


def test_headroom_document_lists_each_miss():
    values = synthetic_values()
    values["v_ea"] = 0.1499
    text = amp_budget.headroom_document(amp_budget.headroom_rows(values, SS_COLD), SS_COLD, "command")
    assert text.splitlines()[0] == ".. Generated by command; do not edit by hand."
    assert "1 row is marked MISS:" in text
    assert "- ea, emitter of side a (-0.1 mV)" in text
    assert "No row is marked MISS." in amp_budget.headroom_document(
        amp_budget.headroom_rows(synthetic_values(), SS_COLD), SS_COLD, "command")


# PROBES
def test_pair_sides_follow_the_hbt_pair_netlist():
    lines = PG_AMP.instances[5].primitive.spice().splitlines()
    assert PG_AMP.instances[5].name == "pair"
    for side, net in (("a", "ca ba ea"), ("b", "cb bb eb")):
        for index in amp_budget.hbt_units("pair", side):
            assert f"XQ{index} {net} sub " in "\n".join(lines)
    assert amp_budget.hbt_units("pair", "a") == [1, 6] and amp_budget.hbt_units("pair", "b") == [2, 5]


def test_mos_probe_names_point_at_the_branch():
    assert amp_budget.mos_device("tail", "outa") == "n.xdut.xtail.xm1.nsg13_lv_nmos"
    # the cascode row follows the lower row, so the first outa cascode is XM<row length + its place>
    fold = next(i for i in PG_AMP.instances if i.name == "fold").primitive
    index = len(fold.row()) + fold.row().index("outa")
    assert amp_budget.mos_device("fold", "outa", cascode=True) == f"n.xdut.xfold.xm{index}.nsg13_lv_pmos"
    assert f"XM{index} douta gc mouta well sg13_lv_pmos" in fold.spice()
    with pytest.raises(BudgetError):
        amp_budget.mos_device("tail", "outc")
    with pytest.raises(BudgetError):
        amp_budget.mos_device("tail", "outa", cascode=True)


# DEVICE TABLE
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: amp_devices counts 2 x dummies per cell, but the folded PTAT array "
                          "(rows = 5) has end dummies on each of its five rows, 10 in all, so its table row "
                          "reads 2")
def test_device_table_holds_every_instance_and_unit():
    text = amp_devices.device_document()
    assert text.splitlines()[0].startswith(".. Generated by python -m cistermcells.design.amp_devices")
    lines = [line.split() for line in text.splitlines()]
    for instance in PG_AMP.instances:
        primitive = instance.primitive
        if isinstance(primitive, ResistorString):
            rows = [amp_devices.resistor_row(instance)]
            assert rows[0][7] == f"{primitive.ohms():.1f}"
        else:
            rows = amp_devices.transistor_rows(instance)
            branch_units = sum(int(row[5]) for row in rows if row[4] != "dummies")
            assert branch_units + 2 * primitive.dummies == len(primitive.row())
        assert sum(line[:2] == [instance.name, primitive.name] for line in lines) == len(rows)


def test_device_table_nets_of_the_fold():
    rows = amp_devices.transistor_rows(next(i for i in PG_AMP.instances if i.name == "fold"))
    assert rows[1][4:] == ["outa", "22", "g dref, s vdd, mouta fa, gc pc, douta ta"]
    assert rows[-1][4:6] == ["dummies", "4"]


def test_device_table_refuses_a_resistor_as_a_transistor_cell():
    with pytest.raises(ValueError):
        amp_devices.transistor_rows(next(i for i in PG_AMP.instances if i.name == "rl"))
