import itertools
import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from cistermcells.blocks import goc_term
from cistermcells.design import parasitics, report, sizing, zmodel
from cistermcells.design.sizing import STANDARD

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "goc_term_extraction")
UNITS = sizing.quantize(sizing.pog_goc(STANDARD, 100))
U = parasitics.UNIT_FF


def _run(*args):
    result = subprocess.run([sys.executable, "-m", "cistermcells.design.report", *args], capture_output=True,
                            text=True, cwd=ROOT, timeout=120)
    return result.returncode, result.stdout, result.stderr


def _shift_at_dc(pair, value, gain):
    entries = parasitics.couplings_entries({pair: value}, parasitics.plate_phases())
    clean = zmodel.goc_cell(UNITS, gain).transfer(1.0).real
    return zmodel.goc_cell(UNITS, gain, couplings=entries).transfer(1.0).real / clean - 1


# PHASES
def test_plate_phases_from_the_switches_follow_the_model_table():
    phases = parasitics.plate_phases()
    # (top, bottom) positions of each capacitor's pair in the model's switch table
    sides = {"c1": (1, 0), "cq": (1, 0), "c3": (0, 1), "c2": (0, 1), "ch": (0, 1)}
    for name, (top, bottom) in sides.items():
        for phase in (0, 1):
            pair = zmodel.GOC_TABLE[name][phase]
            assert phases[f"{name}_top"][phase] == pair[top], (name, phase)
            assert phases[f"{name}_bot"][phase] == pair[bottom], (name, phase)
    assert phases["sub"] == ("vss", "vss")


def test_n_is_tied_to_vcmi_in_phase_1_in_the_cell_and_in_the_model():
    assert parasitics.phase_nets()["n"] == ("vcmi", "n")
    assert zmodel.GOC_TABLE["cn"] == (("vcmi", "vss"), ("n", "vss"))


def test_every_coupling_falls_in_exactly_one_group():
    plates = ["sub"] + [f"{c}_{s}" for c in ("c1", "cq", "c3", "c2", "ch") for s in ("top", "bot")]
    couplings = {tuple(sorted(pair)): 1.0 for pair in itertools.combinations(plates, 2)}
    groups = [name for name, _ in parasitics.GROUPS if name != "every coupling"]
    for pair in couplings:
        assert sum(pair in parasitics.grouped(couplings, name) for name in groups) == 1, pair
    assert len(parasitics.grouped(couplings, "every coupling")) == len(couplings) == 55


# SECOND CALCULATIONS AT DC
@pytest.mark.parametrize("gain", [92.0, 100.0, 108.0])
def test_c2_top_to_ch_top_at_dc_against_a_charge_balance_by_hand(gain):
    # The coupling k is shorted on X in phase 1 and joins X to N in phase 2. The balances of X and N in
    # phase 2 give N = -(k / (Ch + k)) out / A, and to first order in 1/A the dc gain becomes
    # -C1 / (C3 + (k / A) (C1 + Cq + C3 + C2) / (Ch + k)).
    k = 15.22 / U
    c = UNITS
    hand = -(k / gain) * (c.c1 + c.cq + c.c3 + c.c2) / ((c.ch + k) * c.c3)
    model = _shift_at_dc(("c2_top", "ch_top"), 15.22, gain)
    assert hand == pytest.approx(-0.00108, rel=0.1)
    assert model == pytest.approx(hand, rel=0.03)


def test_c3_bottom_to_ch_bottom_acts_as_c3_at_dc():
    # vcmo and vcmi in phase 1, out and N in phase 2: the switching of C3, so -C1 / (C3 + k) at a high gain
    k = 24.5 / U
    model = _shift_at_dc(("c3_bot", "ch_bot"), 24.5, 1e7)
    assert model == pytest.approx(UNITS.c3 / (UNITS.c3 + k) - 1, rel=1e-4)


def test_switches_that_join_x_and_n_fail():
    with pytest.raises(parasitics.ExtractionError, match="X and N"):
        parasitics._label({"x", "n", "c2n"})


@pytest.mark.parametrize("pair", [("c1_top", "cq_top"), ("c3_top", "cq_top"), ("c1_top", "ch_bot")])
def test_plates_on_one_net_in_both_phases_add_nothing(pair):
    entries = parasitics.couplings_entries({pair: 50.0}, parasitics.plate_phases())
    for gain in (92.0, 108.0):
        figures = report.coupling_figures(UNITS, gain, entries)
        assert figures[2] == pytest.approx(0.0, abs=1e-12) and figures[3] == pytest.approx(0.0, abs=1e-9)


def test_n_reset_costs_a_dc_error_that_a_floating_n_does_not():
    # with N emptied in phase 1 its capacitance takes charge every period; floating, it keeps it
    floating = dict(zmodel.GOC_TABLE, cn=(("n", "vss"), ("n", "vss")))
    values = {"c1": 32, "cq": 16, "c3": 16, "c2": 49, "ch": 49, "cx": 0.0, "cn": 20.0}
    reset = zmodel.Cell(zmodel.GOC_TABLE, values, 100.0).transfer(1.0).real
    kept = zmodel.Cell(floating, values, 100.0).transfer(1.0).real
    clean = zmodel.goc_cell(UNITS, 100.0).transfer(1.0).real
    assert kept == pytest.approx(clean, rel=1e-9)
    assert abs(reset / clean - 1) > 1e-4


# COUPLINGS AS INPUTS
def test_a_coupling_given_on_the_command_line_sets_the_figure():
    rows = {}
    for value in ("15.22", "30.44"):
        status, text, error = _run("--coupling", f"c2_top:ch_top={value}")
        assert status == 0, error
        row = next(line for line in text.splitlines() if line.startswith("C2 top to Ch top") and " 100 " in line)
        rows[value] = float(row.split()[-2])
    assert rows["15.22"] == pytest.approx(-0.1067, abs=1e-4)
    assert rows["30.44"] == pytest.approx(2 * rows["15.22"], rel=0.05)


@pytest.mark.parametrize("text", ["c2_top:ch_top", "c2_top:ch_top=x", "c2_top:c2_top=1", "c2_top:ch_top=-1"])
def test_a_garbled_coupling_fails(text):
    status, _, error = _run("--coupling", text)
    assert status != 0 and "coupling" in error


def test_a_coupling_to_no_plate_fails():
    status, text, error = _run("--coupling", "c2_top:x=1")
    assert status == 1 and "not two plates" in error and text == ""


# GOC_TERM'S EXTRACTION
def test_extraction_reads_x_and_n_and_takes_the_amplifier_nets_as_fixed():
    wiring = parasitics.goc_term_wiring(os.path.join(CASES, "within.spice"))
    assert wiring["cx"] == pytest.approx(134.0)
    assert wiring["cn"] == pytest.approx(42.5)
    assert wiring["taken_fixed"] == ["amp_c1"]
    assert wiring["switched"][("vss", "x")] == pytest.approx(130.0)
    assert wiring["switched"][("c2n", "x")] == pytest.approx(4.0)
    assert wiring["switched"][("c3n", "chn")] == pytest.approx(1.0)


@pytest.mark.parametrize("case, caught", [("within.spice", True), ("past_margin.spice", False)])
def test_c2_fault_margin_either_side_of_the_limit(case, caught):
    # 134.81 fF at X with 42.5 fF at N leaves the C2 fault's least error at the 1 % row
    wiring = parasitics.goc_term_wiring(os.path.join(CASES, case))
    nominal, fault_least, _ = report.cell_margins(wiring["cx"], wiring["cn"], U)
    assert nominal < 0.01
    assert bool(fault_least > 0.01) is caught


@pytest.mark.parametrize("case, message", [
    ("missing_net.spice", "net(s) missing: chn"),
    ("garbled.spice", "unparsed capacitor"),
    ("bad_value.spice", "unparsed value"),
    ("no_such.spice", "no extracted netlist"),
])
def test_extraction_fails_plainly(case, message):
    with pytest.raises(parasitics.ExtractionError, match=re.escape(message)):
        parasitics.goc_term_wiring(os.path.join(CASES, case))


def test_command_fails_without_goc_term_netlist_and_prints_no_figure(tmp_path):
    status, text, error = _run("--pieces", str(tmp_path), "--extracted", str(tmp_path / "goc_term.spice"))
    assert status == 1 and text == ""
    assert "no extracted netlist" in error and "goc_term.spice" in error


def test_command_fails_without_the_array_netlist(tmp_path):
    status, text, error = _run("--pieces", str(tmp_path))
    assert status == 1 and text == "" and "cap_array_" in error


def test_extraction_without_the_pieces_fails():
    status, text, error = _run("--extracted", os.path.join(CASES, "within.spice"))
    assert status == 1 and text == "" and "--pieces" in error


# REAL EXTRACTIONS
@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    cells = sorted({goc_term.ARRAY.name, "pg_amp", "goc_term"} |
                   {instance.primitive.name for net in ("x", "n") for instance, _ in parasitics.switches_on(net)})
    for cell in cells:
        if not os.path.isfile(os.path.join(ROOT, "build", "gds", f"{cell}.gds")):
            pytest.fail(f"build/gds/{cell}.gds is missing; make views first")
    config = tmp_path_factory.mktemp("pieces") / "test_design_parasitics.toml"
    config.write_text("\n".join([
        'kind = "analog"', 'kit = "ihp-sg13g2"', "", "[library]", f"cells = {json.dumps(cells)}",
        f'layout = "{ROOT}/build/gds/{{cell}}.gds"', f'schematic = "{ROOT}/build/spice/{{cell}}.spice"', ""]))
    result = subprocess.run(["signoff", "run", str(config), "--only", "lvs,pex"], capture_output=True, text=True,
                            cwd=ROOT, timeout=1800)
    assert "PASS  pex" in result.stdout, result.stdout + result.stderr
    return os.path.join(ROOT, "build", "signoff", "test_design_parasitics", "netlists")


def test_committed_extraction_figures_are_those_of_the_present_layouts(netlists, tmp_path):
    with open(os.path.join(ROOT, "doc", "generated", "termination_model.rst")) as stream:
        recorded = re.search(r"^\.\. Extraction inputs, [^:]*: (\{.*\})$", stream.read(), re.M)
    assert recorded, "the committed report records no extraction inputs"
    committed = json.loads(recorded.group(1))
    fresh = report.gather(netlists, str(tmp_path), extracted=os.path.join(netlists, "goc_term.spice"),
                          corner=committed["corner"])
    cell, old = fresh["goc_term"], committed["goc_term"]
    for key in ("cx", "cn", "cx_wiring", "cn_wiring", "cx_devices", "cn_devices"):
        assert cell[key] == pytest.approx(old[key], rel=0.01), key
    assert cell["switched"].keys() == old["switched"].keys()
    assert cell["cx"] == pytest.approx(cell["cx_wiring"] + cell["cx_devices"])
    text = report.extraction_sections(fresh)
    rows = [line for line in text.split("Margins at goc_term's extraction")[1].splitlines()
            if line.startswith(("lumped", "devices as C_X"))]
    assert len(rows) == 2
    nominal, fault_least, _ = report.cell_margins(cell["cx"], cell["cn"], U)
    assert rows[0].split()[-3:-1] == [f"{100 * nominal:.3f}", f"{100 * fault_least:.3f}"]
    assert fresh["couplings"].keys() == committed["couplings"].keys()
    for key, value in committed["couplings"].items():
        assert fresh["couplings"][key] == pytest.approx(value, rel=1e-3, abs=1e-3), key
    for kind in ("pieces", "n_pieces"):
        assert [piece[0] for piece in fresh[kind]] == [piece[0] for piece in committed[kind]]
        for new, old in zip(fresh[kind], committed[kind]):
            assert new[2] == pytest.approx(old[2], rel=0.01), new[0]
