import math
import os
import re
import shutil
import subprocess
import sys

import pytest

from cistermcells.blocks.goc_term import (SWITCH_OUT_16, SWITCH_OUT_32, SWITCH_VCMI_16, SWITCH_VCMI_32,
                                         SWITCH_VCMI_49, SWITCH_X)
from cistermcells.checks import rings
from cistermcells.library.switch_pair import SwitchPair
from cistermcells.library.views import write_views
from cistermcells.measure import MeasureError
from cistermcells.measure.charge import HOLD, MARGIN, held_charge, least_ratio, main as charge_main

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "switch_charge")
BENCH = os.path.join(ROOT, "benches", "library", "switch_charge.cir")
FAULT = os.path.join(ROOT, "tests", "faults", "switch_dummy_same_clock.patch")

# The switch cells of the termination with the levels of their domain: vcmi for the PMOS switches,
# vcmo and the ends of the output range for the CMOS ones.
SWITCHES = {
    "SWITCH_X": (SWITCH_X, [1.0, 1.05]),
    "SWITCH_VCMI_49": (SWITCH_VCMI_49, [1.0, 1.05]),
    "SWITCH_VCMI_32": (SWITCH_VCMI_32, [1.0, 1.05]),
    "SWITCH_VCMI_16": (SWITCH_VCMI_16, [1.0, 1.05]),
    "SWITCH_OUT_32": (SWITCH_OUT_32, [0.4, 0.6, 0.8]),
    "SWITCH_OUT_16": (SWITCH_OUT_16, [0.4, 0.6, 0.8]),
}


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def params(fields):
    return dict(word.split("=") for word in fields[6:])


# PARAMETER CHECKS
@pytest.mark.parametrize("kwargs, field", [
    ({"kind": "bmos", "w": 1.0}, "kind"),
    ({"kind": "pmos"}, "w"),
    ({"kind": "pmos", "w": 0.29}, "w"),
    ({"kind": "pmos", "w": 10.01}, "fingers"),
    ({"kind": "pmos", "w": 20.01, "fingers": 2}, "fingers"),
    ({"kind": "pmos", "w": 0.59, "fingers": 2}, "w"),  # dummies of 0.1475 um
    ({"kind": "nmos", "w": 0.9, "fingers": 2}, "w"),  # dummies of 0.225 um
    ({"kind": "pmos", "w": 2.0, "fingers": 0}, "fingers"),
    ({"kind": "pmos", "w": 2.0, "fingers": 17}, "fingers"),
    ({"kind": "pmos", "w": 2.0, "fingers": 2.0}, "fingers"),
    ({"kind": "pmos", "w": 2.0, "fingers": True}, "fingers"),
    ({"kind": "cmos", "wn": 8.0, "wp": 16.0}, "fingers"),
    ({"kind": "pmos", "w": 0.0}, "w"),
    ({"kind": "pmos", "w": -2.0}, "w"),
    ({"kind": "pmos", "w": "2u"}, "w"),
    ({"kind": "pmos", "w": True}, "w"),
    ({"kind": "nmos", "w": 0.45}, "w"),  # dummies of 0.225 um, no multiple of 10 nm
    ({"kind": "nmos", "w": 0.59}, "w"),  # dummies of 0.295 um
    ({"kind": "nmos", "w": 1.005}, "w"),  # dummies off the 5 nm grid
    ({"kind": "pmos", "w": 2.0, "wn": 1.0}, "wn"),
    ({"kind": "nmos", "w": 2.0, "wp": 1.0}, "wp"),
    ({"kind": "cmos", "w": 2.0, "wn": 1.0, "wp": 2.0}, "w"),
    ({"kind": "cmos", "wp": 2.0}, "wn"),
    ({"kind": "cmos", "wn": 1.0}, "wp"),
    ({"kind": "cmos", "wn": 1.0, "wp": 0.25}, "wp"),
    ({"kind": "pmos", "w": 2.0, "l": 0.12}, "l"),
    ({"kind": "pmos", "w": 2.0, "l": 0.135}, "l"),
    ({"kind": "pmos", "w": 2.0, "l": 10.01}, "l"),
    ({"kind": "pmos", "w": 2.0, "l": None}, "l"),
    ({"kind": "pmos", "w": 2.0, "kit": "nokit"}, "kit"),
])
def test_switch_pair_refuses(kwargs, field):
    with pytest.raises(ValueError, match=rf"^{field}\b"):
        SwitchPair(**kwargs)


@pytest.mark.parametrize("kwargs", [
    {"kind": "nmos", "w": 0.3},
    {"kind": "nmos", "w": 0.58},
    {"kind": "pmos", "w": 0.61},
    {"kind": "pmos", "w": 10.0, "l": 10.0},
    {"kind": "pmos", "w": 160.0, "fingers": 16},
    {"kind": "nmos", "w": 0.6, "fingers": 2},
    {"kind": "cmos", "wn": 0.3, "wp": 0.62},
    {"kind": "cmos", "wn": 0.6, "wp": 20.0, "fingers": 2},
])
def test_least_and_greatest_sizes_are_accepted(kwargs):
    SwitchPair(**kwargs)


def test_names_carry_the_parameters():
    assert SwitchPair(kind="pmos", w=2.0).name == "switch_pair_p_w2_l0p13"
    assert SwitchPair(kind="nmos", w=0.5, l=0.2).name == "switch_pair_n_w0p5_l0p2"
    assert SwitchPair(kind="cmos", wn=2.0, wp=4.0).name == "switch_pair_c_wn2_wp4_l0p13"
    assert SwitchPair(kind="pmos", w=27.0, fingers=3).name == "switch_pair_p_w27_f3_l0p13"
    assert SwitchPair(kind="cmos", wn=8.0, wp=16.0, fingers=2).name == "switch_pair_c_wn8_wp16_f2_l0p13"


# SCHEMATIC
@pytest.mark.parametrize("switch", [
    SwitchPair(kind="nmos", w=1.0),
    SwitchPair(kind="pmos", w=0.3, l=0.2),
    SwitchPair(kind="cmos", wn=1.0, wp=2.5),
    SwitchPair(kind="nmos", w=3.0, fingers=3),
] + [switch for switch, _ in SWITCHES.values()], ids=lambda switch: switch.name)
def test_netlist_has_a_dummy_on_each_side(switch):
    text = switch.spice()
    rings = {"nmos": ["sub"], "pmos": ["well"], "cmos": ["sub", "well"]}[switch.kind]
    assert f".subckt {switch.name} a b clk clkn {' '.join(rings)}\n" in text
    assert not re.search(r"\bm=", text)
    found = devices(text)
    assert [d[0] for d in found] == [f"XM{i}" for i in range(len(found))]
    assert len(found) == 3 * len(switch.types) * switch.fingers
    types = [t for t in switch.types for _ in range(switch.fingers)]
    for device_type, group in zip(types, (found[i:i + 3] for i in range(0, len(found), 3))):
        model = f"sg13_lv_{device_type}"
        main_gate, dummy_gate = ("clk", "clkn") if device_type == "nmos" else ("clkn", "clk")
        bulk = "sub" if device_type == "nmos" else "well"
        left, main, right = group
        # d g s b
        assert sorted((main[1], main[3])) == ["a", "b"] and main[2] == main_gate
        assert left[1] == left[3] == "a" and right[1] == right[3] == "b"
        assert left[2] == right[2] == dummy_gate != main_gate
        w = switch.width(device_type) / switch.fingers
        for device, width in ((left, w / 2), (main, w), (right, w / 2)):
            assert device[4] == bulk and device[5] == model
            values = params(device)
            assert float(values["w"].rstrip("u")) == width
            assert float(values["l"].rstrip("u")) == switch.l
            assert values["ng"] == "1"


def test_cmos_is_two_switches_in_parallel():
    text = SwitchPair(kind="cmos", wn=1.0, wp=2.0).spice()
    mains = [d for d in devices(text) if d[1] != d[3]]
    assert [(d[5], d[2]) for d in mains] == [("sg13_lv_nmos", "clk"), ("sg13_lv_pmos", "clkn")]


# VIEWS
VIEW_CELLS = [SwitchPair(kind="nmos", w=1.0), SwitchPair(kind="pmos", w=0.3),
              SwitchPair(kind="cmos", wn=1.0, wp=2.0, l=0.2), SwitchPair(kind="cmos", wn=0.6, wp=2.0, fingers=2)]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("switch_views")
    return {p.name: (p, write_views(p, out / "gds", out / "spice", out / "lef")) for p in VIEW_CELLS}


def _labels(layout, name):
    labels = {}
    for layer in (8, 10, 30):
        index = layout.find_layer(layer, 25)
        if index is None:
            continue
        for shape in layout.cell(name).shapes(index).each():
            if shape.is_text():
                labels[shape.text_string] = (layer, shape.text_dpos if hasattr(shape, "text_dpos")
                                             else shape.dtext.position())
    return labels


def test_lef_pins_match_labels(built):
    import klayout.db as db

    for name, (switch, paths) in built.items():
        layout = db.Layout()
        layout.read(str(paths["gds"]))
        box = layout.cell(name).dbbox()
        lef = open(paths["lef"]).read()
        size = re.search(r"SIZE (\S+) BY (\S+) ;", lef)
        assert (float(size.group(1)), float(size.group(2))) == pytest.approx((box.width(), box.height()))
        assert (box.left, box.bottom) == (0, 0)
        labels = _labels(layout, name)
        assert sorted(re.findall(r"^  PIN (\S+)", lef, re.M)) == sorted(labels) == sorted(switch.ports)

        # each label lies on one of its pin's rectangles, on the same metal
        uses = {}
        for net, body in re.findall(r"^  PIN (\S+)$(.*?)^  END \1$", lef, re.M | re.S):
            uses[net] = re.search(r"USE (\S+) ;", body).group(1)
            layer, position = labels[net]
            metal = {8: "Metal1", 10: "Metal2", 30: "Metal3"}[layer]
            rects = re.findall(rf"LAYER {metal} ;\s+RECT (\S+) (\S+) (\S+) (\S+) ;", body)
            assert any(float(x1) <= position.x <= float(x2) and float(y1) <= position.y <= float(y2)
                       for x1, y1, x2, y2 in rects), net
        rings = {"sub": "GROUND", "well": "POWER"}
        assert uses == {net: rings.get(net, "SIGNAL") for net in switch.ports}


def test_row_is_dummy_main_dummy(built):
    """Gate widths of the drawn devices, left to right, are half, whole and half of each main device."""
    import klayout.db as db

    for name, (switch, paths) in built.items():
        layout = db.Layout()
        layout.read(str(paths["gds"]))
        cell = layout.cell(name)
        poly = db.Region(cell.begin_shapes_rec(layout.find_layer(5, 0)))
        active = db.Region(cell.begin_shapes_rec(layout.find_layer(1, 0)))
        gates = sorted((poly & active).merged().each(), key=lambda gate: gate.bbox().center().x)
        widths = [round(gate.bbox().height() * layout.dbu, 3) for gate in gates]
        expected = []
        for device_type in switch.types:
            w = switch.width(device_type) / switch.fingers
            expected += [w / 2, w, w / 2] * switch.fingers
        assert widths == pytest.approx(expected)
        rows = {round(gate.bbox().bottom * layout.dbu, 3) for gate in gates}
        assert len(rows) <= 2  # one row, with the narrow dummies' gates lifted to the PCell's contact pads


def test_layout_passes_the_ring_check(built):
    for name, (switch, paths) in built.items():
        passed, lines = rings.check_file(str(paths["gds"]))
        assert passed, lines
        assert lines[0].endswith(f"{len(switch.types) * switch.fingers} switch device(s), each between two "
                                 "half-size dummies")


# CHARGE MEASUREMENT
def bench_output(dv_open, dv_late, closed=1.0, source=1.0):
    return (f"No. of Data Rows : 12557\nRESULT v_source {source}\nRESULT v_closed {closed}\n"
            f"RESULT dv_open {dv_open}\nRESULT dv_late {dv_late}\n")


def test_held_charge_reads_the_step():
    assert held_charge(bench_output(-8.12e-05, -8.22e-05)) == pytest.approx(-8.12e-05 * HOLD)


@pytest.mark.parametrize("dv_late, settled", [
    (1.0e-3 * 1.049, True),
    (1.0e-3 * 1.051, False),
    (1.0e-3 * 0.951, True),
    (1.0e-3 * 0.949, False),
    (1.0e-5 + 4.9e-6, True),  # small steps are held to 5 uV
    (1.0e-5 + 5.1e-6, False),
])
def test_held_charge_needs_a_settled_step(dv_late, settled):
    dv_open = 1.0e-3 if dv_late > 1e-4 else 1.0e-5
    text = bench_output(dv_open, dv_late)
    if settled:
        assert held_charge(text) == pytest.approx(dv_open * HOLD)
    else:
        with pytest.raises(MeasureError, match="not settled"):
            held_charge(text)


@pytest.mark.parametrize("closed, source, closed_enough", [
    (1.0009, 1.0, True),
    (1.0011, 1.0, False),
    (1.0, 1.0011, False),
    (0.6, 0.6009, True),
])
def test_held_charge_needs_a_closed_switch(closed, source, closed_enough):
    text = bench_output(1e-4, 1e-4, closed=closed, source=source)
    if closed_enough:
        assert held_charge(text) == pytest.approx(1e-4 * HOLD)
    else:
        with pytest.raises(MeasureError, match="not closed"):
            held_charge(text)


@pytest.mark.parametrize("text, message", [
    ("", "no v_source or v_closed or dv_open or dv_late"),
    ("RESULT v_source 1\nRESULT v_closed 1\nRESULT dv_open 1e-4\n", "no dv_late"),
    ("RESULT v_source 1\nRESULT v_closed 1\nRESULT dv_open 1e-4\nRESULT dv_late\n", "unparsed"),
    ("RESULT dv_open 1e-4\nRESULT dv_late 1e-4x\n", "no number"),
    ("RESULT dv_open nan\nRESULT dv_late 1e-4\n", "not finite"),
    ("RESULT dv_open 1e-4\nRESULT dv_open 1e-4\nRESULT dv_late 1e-4\n", "twice"),
])
def test_held_charge_refuses_missing_or_garbled_output(text, message):
    with pytest.raises(MeasureError, match=message):
        held_charge(text)


def test_held_charge_refuses_an_aborted_run():
    # ngspice's own output of an earlier version of the bench whose transient aborted (timestep too small)
    with open(os.path.join(CASES, "failed_run.txt")) as handle:
        text = handle.read()
    with pytest.raises(MeasureError):
        held_charge(text)


@pytest.mark.parametrize("worse, passes", [
    (1.99e-15, False),
    (2.01e-15, True),
    (-1.99e-15, False),
    (-2.01e-15, True),
])
def test_least_ratio_against_the_margin(worse, passes):
    ratio, _ = least_ratio(-1e-15, {"worse": worse})
    assert (ratio >= MARGIN) == passes


@pytest.mark.parametrize("order", [("without", "bug"), ("bug", "without")])
def test_least_ratio_picks_the_closer_case(order):
    charges = {"without": 3e-15, "bug": 2.5e-15}
    ratio, name = least_ratio(1e-15, {key: charges[key] for key in order})
    assert (ratio, name) == (pytest.approx(2.5), "bug")


def test_least_ratio_edges():
    assert least_ratio(0.0, {"without": 1e-15}) == (math.inf, "without")
    assert least_ratio(0.0, {"without": 0.0}) == (0.0, "without")
    with pytest.raises(MeasureError):
        least_ratio(1e-15, {})


def test_charge_cli(tmp_path, capsys):
    good = tmp_path / "with.txt"
    good.write_text(bench_output(1e-4, 1e-4))
    worse = tmp_path / "without.txt"
    worse.write_text(bench_output(1.99e-4, 1.99e-4))
    assert charge_main([str(good), str(worse)]) == 1
    worse.write_text(bench_output(2.01e-4, 2.01e-4))
    assert charge_main([str(good), str(worse)]) == 0
    assert "charge_fC = 0.02" in capsys.readouterr().out
    assert charge_main([str(good), str(tmp_path / "missing.txt")]) == 1


# SECOND SIMULATION: CHARGE LEFT BY AN OPENING SWITCH
def without_dummies(text):
    return "\n".join(line for line in text.splitlines()
                     if not (line.startswith("XM") and line.split()[1] == line.split()[3])) + "\n"


def dut(text, switch, level):
    """The switch's netlist, a subcircuit dut around it with the bench's ports, and the source level."""
    rings = {"nmos": "sub", "pmos": "well", "cmos": "sub well"}[switch.kind]
    return (text + f".subckt dut a b clk clkn sub well\nX1 a b clk clkn {rings} {switch.name}\n.ends dut\n"
            f".param level={level}\n")


def simulate(ngspice, folder, netlist):
    folder.mkdir()
    shutil.copy(BENCH, folder / "switch_charge.cir")
    (folder / "dut.spice").write_text(netlist)
    result = ngspice.run(folder / "switch_charge.cir", timeout=300)
    (folder / "ngspice.out").write_text(result.stdout + result.stderr)
    return held_charge(result.stdout)


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    """A copy of the package with the planted bug; runs code with that copy's SwitchPair."""
    copy = tmp_path_factory.mktemp("fault")
    shutil.copytree(os.path.join(ROOT, "cistermcells"), copy / "cistermcells",
                    ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", FAULT], cwd=copy,
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    def run(switch, statement):
        code = ("import sys\nfrom cistermcells.library.switch_pair import SwitchPair\n"
                "from cistermcells.library.views import write_views\n"
                f"switch = SwitchPair(kind={switch.kind!r}, w={switch.w!r}, wn={switch.wn!r}, wp={switch.wp!r}, "
                f"l={switch.l!r}, fingers={switch.fingers!r})\n{statement}\n")
        result = subprocess.run([sys.executable, "-c", code], cwd=copy, capture_output=True, text=True,
                                timeout=120, env=dict(os.environ, PYTHONPATH=str(copy)))
        assert result.returncode == 0, result.stderr
        return result.stdout

    return run


def test_planted_bug_puts_the_dummies_on_the_main_clock(patched, tmp_path):
    switch = SwitchPair(kind="cmos", wn=1.0, wp=2.0)
    text = patched(switch, "sys.stdout.write(switch.spice())")
    assert text != switch.spice()
    for group in (devices(text)[:3], devices(text)[3:]):
        assert len({d[2] for d in group}) == 1

    # the layout of the copy fails the ring check
    patched(switch, f"write_views(switch, {str(tmp_path)!r}, {str(tmp_path)!r}, {str(tmp_path)!r})")
    passed, lines = rings.check_file(str(tmp_path / f"{switch.name}.gds"))
    assert not passed
    assert sum("on the switch's own clock" in line for line in lines) == 4


# one NMOS switch as well, though the termination uses none
CHARGED = dict(SWITCHES, nmos=(SwitchPair(kind="nmos", w=4.0), [0.4]))
CHARGE_CASES = [(name, level) for name, (_, levels) in CHARGED.items() for level in levels]


@pytest.mark.parametrize("name, level", CHARGE_CASES, ids=[f"{n}-{v}" for n, v in CHARGE_CASES])
def test_dummies_cut_the_held_charge(name, level, tmp_path, patched, ngspice):
    switch = CHARGED[name][0]
    text = switch.spice()
    charges = {
        "with dummies": simulate(ngspice, tmp_path / "with", dut(text, switch, level)),
        "without dummies": simulate(ngspice, tmp_path / "without", dut(without_dummies(text), switch, level)),
        "dummies on the same clock": simulate(ngspice, tmp_path / "same_clock",
                                              dut(patched(switch, "sys.stdout.write(switch.spice())"), switch, level)),
    }
    print(f"{switch.name} at {level} V: " + ", ".join(f"{k} {q * 1e15:+.4f} fC" for k, q in charges.items()))
    ratio, worst = least_ratio(charges["with dummies"], {k: q for k, q in charges.items() if k != "with dummies"})
    assert ratio >= MARGIN, f"{worst} leaves only {ratio:.3g} times the charge of {switch.name} at {level} V"
