import os
import re
import shutil
import subprocess
import sys

import pytest

from cistermcells.build import CONV_ARRAY, TERM_ARRAY
from cistermcells.checks import array_parasitics
from cistermcells.library import views
from cistermcells.library.cap_array import PLATE_MARGIN, CapArray

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "array_parasitics")
CELL = "cap_array_u3p6_ax1_bx2"
ONE_UNIT = CapArray(unit=3.6, capacitors=(("a", 1),))


def _run(*args):
    result = subprocess.run([sys.executable, "-m", "cistermcells.checks.array_parasitics", *args],
                            capture_output=True, text=True, cwd=ROOT, timeout=60)
    return result.returncode, result.stdout + result.stderr


def _figure(text, name):
    found = re.search(rf"^{name} = ([-+0-9.eE]+)$", text, re.M)
    assert found, text
    return float(found.group(1))


# HAND-WRITTEN EXTRACTIONS
def test_clean_case_figures():
    status, text = _run(os.path.join(CASES, "clean.spice"), "--cell", CELL, "--x", "b")
    assert status == 0, text
    assert _figure(text, "units") == 3 and _figure(text, "dummy_units") == 6
    assert _figure(text, "wiring_fF") == pytest.approx(0.5 + 2.0 + 1.5 + 2.5 + 1.0 + 4.0 + 0.25 + 0.5)
    assert _figure(text, "x_to_sub_fF") == pytest.approx(1.0)
    assert _figure(text, "x_to_own_bottom_fF") == pytest.approx(0.0)
    assert _figure(text, "x_to_other_plates_fF") == pytest.approx(1.75)
    assert _figure(text, "x_wiring_fF") == pytest.approx(2.75)
    assert _figure(text, "own_a_fF_per_unit") == pytest.approx(0.5)
    assert _figure(text, "own_b_fF_per_unit") == pytest.approx(0.0)
    assert re.search(r"^PASS ", text, re.M)


def test_other_x_plate_and_both_orders_of_a_coupling():
    # a_top to sub is written once as (a_top, sub) and once as (sub, a_top)
    status, text = _run(os.path.join(CASES, "clean.spice"), "--cell", CELL, "--x", "a")
    assert status == 0, text
    assert _figure(text, "x_to_sub_fF") == pytest.approx(3.0)
    assert _figure(text, "x_to_own_bottom_fF") == pytest.approx(0.5)
    assert _figure(text, "x_to_other_plates_fF") == pytest.approx(1.5)
    assert _figure(text, "x_wiring_fF") == pytest.approx(4.5)


def test_table_lists_every_plate_net():
    status, text = _run(os.path.join(CASES, "clean.spice"), "--cell", CELL, "--x", "a,b")
    assert status == 0, text
    header = next(line for line in text.splitlines() if line.startswith("plate net"))
    assert header.split()[2:] == ["sub", "a_top", "a_bot", "b_top", "b_bot"]
    row = next(line for line in text.splitlines() if line.startswith("a_top "))
    assert row.split()[1:] == ["3.00", "-", "0.50", "1.50", "0.00"]
    # the coupling between the two X plates is inside X
    assert _figure(text, "x_between_fF") == pytest.approx(1.5)
    assert _figure(text, "x_wiring_fF") == pytest.approx(3.0 + 1.0 + 0.25)


@pytest.mark.parametrize("budget, verdict", [("2.75", "PASS"), ("2.74", "MISS")])
def test_budget_edge(budget, verdict):
    code, text = _run(os.path.join(CASES, "clean.spice"), "--cell", CELL, "--x", "b", "--budget", budget)
    assert code == 0, text
    assert re.search(rf"^{verdict} {CELL}: x_wiring_fF", text, re.M)


def test_out_file(tmp_path):
    out = tmp_path / "report.txt"
    status, text = _run(os.path.join(CASES, "clean.spice"), "--cell", CELL, "--x", "b", "--out", str(out))
    assert status == 0 and out.read_text() == text


# OWN WIRING PER UNIT
@pytest.mark.parametrize("case, most, least", [("own_edge.spice", "a", "b"), ("own_swapped.spice", "b", "a")])
def test_own_spread_in_both_orders(case, most, least):
    status, text = _run(os.path.join(CASES, case), "--cell", CELL, "--x", "b")
    assert status == 0, text
    assert _figure(text, "own_spread_fF_per_unit") == pytest.approx(0.01)
    unit_ff = ONE_UNIT.unit_farads() * 1e15
    assert _figure(text, "own_spread_percent_of_unit") == pytest.approx(0.01 / unit_ff * 100, abs=1e-4)
    assert re.search(rf"^own_spread_between = {most} {least}$", text, re.M), text
    assert re.search(rf"^PASS {CELL}: own_spread_fF_per_unit = 0.0100 is within", text, re.M), text


def test_own_spread_just_past_the_bound():
    status, text = _run(os.path.join(CASES, "own_over.spice"), "--cell", CELL, "--x", "b")
    assert status == 0, text
    assert _figure(text, "own_spread_fF_per_unit") == pytest.approx(0.0101)
    assert re.search(rf"^MISS {CELL}: own_spread_fF_per_unit = 0.0101 is over the 0.01 fF", text, re.M), text
    status, text = _run(os.path.join(CASES, "own_over.spice"), "--cell", CELL, "--x", "b", "--own-bound", "0.0101")
    assert re.search(rf"^PASS {CELL}: own_spread_fF_per_unit", text, re.M), text


def test_own_spread_is_not_given_without_a_plate():
    status, text = _run(os.path.join(CASES, "plate_missing.spice"), "--cell", CELL, "--x", "a")
    assert status == 1 and "plate net(s) missing: b_top" in text, text
    assert "own_spread" not in text, text


@pytest.mark.parametrize("case, args, message", [
    ("plate_missing.spice", ["--x", "a"], "plate net(s) missing: b_top"),
    ("garbled.spice", ["--x", "a"], "unparsed capacitor"),
    ("bad_value.spice", ["--x", "a"], "unparsed value"),
    ("no_such_file.spice", ["--x", "a"], "cannot read"),
    ("clean.spice", [], "the X capacitor 'c2' is not in"),
])
def test_fails(case, args, message):
    status, text = _run(os.path.join(CASES, case), "--cell", CELL, *args)
    assert status == 1, text
    assert re.search(r"^FAIL ", text, re.M) and message in text, text


@pytest.mark.parametrize("case, cell, message", [
    ("unit_short.spice", CELL, "b has 1 units in the netlist, the cell name says 2"),
    ("clean.spice", "cap_array_u3p6_ax1", "unexpected subcircuit"),
    ("clean.spice", "hbt_pair_u2_r2_d1", "is not a cap_array_ cell name"),
    ("clean.spice", "cap_array_uq_ax1_bx2", "cannot read the unit size"),
])
def test_fails_on_a_cell_that_does_not_match(case, cell, message):
    status, text = _run(os.path.join(CASES, case), "--cell", cell, "--x", "a")
    assert status == 1 and message in text, text


# REAL EXTRACTION
@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    out = tmp_path_factory.mktemp("array_views")
    arrays = (TERM_ARRAY, CONV_ARRAY, ONE_UNIT)
    for array in arrays:
        views.write_views(array, out / "gds", out / "spice", out / "lef")
    config = out / "test_array_parasitics.toml"
    config.write_text("\n".join([
        'kind = "analog"', 'kit = "ihp-sg13g2"', "", "[library]",
        "cells = [" + ", ".join(f'"{array.name}"' for array in arrays) + "]",
        f'layout = "{out}/gds/{{cell}}.gds"', f'schematic = "{out}/spice/{{cell}}.spice"', ""]))
    result = subprocess.run(["signoff", "run", str(config), "--only", "lvs,pex"], capture_output=True, text=True,
                            cwd=ROOT, timeout=1800)
    assert "PASS  pex" in result.stdout, result.stdout + result.stderr
    netlists = os.path.join(ROOT, "build", "signoff", "test_array_parasitics", "netlists")
    return {array.name: (os.path.join(netlists, f"{array.name}.spice"), out / "gds" / f"{array.name}.gds")
            for array in arrays}


def test_real_extraction_is_read(extracted):
    status, text = _run(extracted[TERM_ARRAY.name][0], "--cell", TERM_ARRAY.name)
    assert "unparsed" not in text and "missing" not in text, text
    assert _figure(text, "units") == 162
    rows, columns = TERM_ARRAY.grid()
    assert _figure(text, "dummy_units") == (rows + 2) * (columns + 2) - 162
    assert _figure(text, "x_wiring_fF") > 0


@pytest.mark.xfail(strict=True, reason="listed miss: the extracted top plates of C2 and Ch carry about 44 fF "
                                       "of wiring against the 20 fF allowed at X")
def test_term_array_x_wiring_within_budget(extracted):
    status, text = _run(extracted[TERM_ARRAY.name][0], "--cell", TERM_ARRAY.name)
    assert status == 0, text
    assert _figure(text, "x_wiring_fF") <= array_parasitics.X_BUDGET_FF, text


@pytest.mark.xfail(strict=True, reason="listed miss: the extracted top plate of C2 in conv_term's array carries "
                                       "about 20.7 fF of wiring against the 20 fF allowed at X")
def test_conv_array_x_wiring_within_budget(extracted):
    status, text = _run(extracted[CONV_ARRAY.name][0], "--cell", CONV_ARRAY.name, "--x", ",".join(CONV_ARRAY.x_plates))
    assert status == 0, text
    assert _figure(text, "units") == 113
    assert _figure(text, "x_wiring_fF") <= array_parasitics.X_BUDGET_FF, text


@pytest.mark.parametrize("array", [TERM_ARRAY, CONV_ARRAY], ids=["goc_term", "conv_term"])
def test_own_wiring_per_unit_matched(extracted, array):
    status, text = _run(extracted[array.name][0], "--cell", array.name, "--x", ",".join(array.x_plates))
    assert status == 0, text
    own = [_figure(text, f"own_{name}_fF_per_unit") for name in array.names]
    assert max(own) - min(own) <= array_parasitics.OWN_SPREAD_FF, text
    assert re.search(rf"^PASS {array.name}: own_spread_fF_per_unit", text, re.M), text


def _magic_coefficients():
    """Default-style coefficients of Magic's IHP extraction deck, aF/um2 and aF/um."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic",
                        "ihp-sg13g2-extract.tech")
    text = open(path).read()

    def first(pattern):
        return [float(v) for v in re.search(pattern, text, re.M).groups()]

    return {
        "m5_sidewall": first(r"^\s*defaultsidewall\s+allm5 metal5\s+(\S+)\s+(\S+)"),
        "m5_area": first(r"^\s*defaultareacap\s+allm5 metal5\s+(\S+)")[0],
        "m5_perimeter": first(r"^\s*defaultperimeter\s+allm5 metal5\s+(\S+)")[0],
        "m4_area": first(r"^\s*defaultareacap\s+allm4 metal4\s+(\S+)")[0],
        "m4_perimeter": first(r"^\s*defaultperimeter\s+allm4 metal4\s+(\S+)")[0],
        "m3_area": first(r"^\s*defaultareacap\s+allm3 metal3\s+(\S+)")[0],
        "m3_perimeter": first(r"^\s*defaultperimeter\s+allm3 metal3\s+(\S+)")[0],
        "m5_over_m4": first(r"^\s*defaultoverlap\s+allm5 metal5 allm4 metal4\s+(\S+)")[0],
        "m5_over_m3": first(r"^\s*defaultoverlap\s+allm5 metal5 allm3 metal3\s+(\S+)")[0],
    }


def test_bottom_plate_to_substrate_against_hand_calculation(extracted):
    import klayout.db as db

    # one unit inside eight dummies, every neighbour on sub
    path, gds = extracted[ONE_UNIT.name]
    status, text = _run(path, "--cell", ONE_UNIT.name, "--x", "a")
    found = re.search(r"^a_bot\s+(\S+)", text, re.M)
    assert found, text
    measured = float(found.group(1))

    k = _magic_coefficients()
    side = ONE_UNIT.unit + 2 * PLATE_MARGIN
    px, py = ONE_UNIT.pitch()
    gaps = (px - side, px - side, py - side, py - side)
    coefficient, offset = k["m5_sidewall"]
    sidewall = sum(coefficient * side / (gap + offset) for gap in gaps)
    plate = k["m5_area"] * side ** 2 + k["m5_perimeter"] * 4 * side

    # the plate's own Metal4 bus and pin and the Metal3 spine between them, each over the substrate and
    # under the dummies' Metal5 where it passes beneath them
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    m3, v3, m4, v4, m5 = (extractor.make_layer(layout.layer(*spec), f"l{spec[0]}") for spec in
                          ((30, 0), (49, 0), (50, 0), (66, 0), (67, 0)))
    for lower, upper in ((m3, v3), (v3, m4), (m4, v4), (v4, m5)):
        extractor.connect(lower)
        extractor.connect(lower, upper)
    extractor.connect(m5)
    extractor.extract_netlist()
    mims = [shape.dbbox() for shape in cell.shapes(layout.layer(36, 0)).each()]
    middle = sorted(mims, key=lambda b: (b.center().x, b.center().y))[len(mims) // 2].center()
    net = extractor.probe_net(m5, middle)
    assert net is not None

    def own(region):
        return extractor.shapes_of_net(net, region, True).merged()

    others = db.Region(cell.begin_shapes_rec(layout.layer(67, 0))).merged() - own(m5)
    wire = 0.0
    for region, area, perimeter, under in ((m4, "m4_area", "m4_perimeter", "m5_over_m4"),
                                           (m3, "m3_area", "m3_perimeter", "m5_over_m3")):
        pieces = own(region)
        assert not pieces.is_empty()
        um2 = layout.dbu ** 2
        wire += (k[area] * pieces.area() * um2 + k[perimeter] * pieces.perimeter() * layout.dbu
                 + k[under] * (pieces & others).area() * um2)
    hand = (sidewall + plate + wire) * 1e-3  # fF
    assert 0.85 < measured / hand < 1.15, (measured, hand)
