import os
import re

import pytest

from cistermcells import kit
from cistermcells.build import MIRRORS
from cistermcells.library.mos_mirror import DUMMY, SIDE, STRIP, MosMirror, _balanced, _triples
from cistermcells.library.views import write_views

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# tail unit of the precise-gain amplifier: 85 uA per branch over four units
TAIL_UNIT = {"w": 20.0, "l": 1.0}
TAIL_UNIT_CURRENT = 85e-6 / 4
# input pairs of the bias loops' error amplifiers
SPLIT_PAIRS = [MosMirror(device=device, branches=(("a", 4), ("b", 4)), w=10.0, l=2.0, order="common_centroid",
                         gates="split") for device in ("nmos", "pmos")]


# PARAMETER CHECKS
@pytest.mark.parametrize("kwargs, field", [
    ({"device": "cmos"}, "device"),
    ({"device": "NMOS"}, "device"),
    ({"branches": (("ref", 1),)}, "branches"),
    ({"branches": ()}, "branches"),
    ({"branches": "ref1 out1"}, "branches"),
    ({"branches": (("ref", 1), ("out",))}, "branches"),
    ({"branches": (("ref", 1), ("out", 0))}, "branches"),
    ({"branches": (("ref", 1), ("out", -2))}, "branches"),
    ({"branches": (("ref", 1), ("out", 2.0))}, "branches"),
    ({"branches": (("ref", 1), ("out", True))}, "branches"),
    ({"branches": (("ref", 1), ("Out", 1))}, "branches"),
    ({"branches": (("ref", 1), ("2out", 1))}, "branches"),
    ({"branches": (("ref", 1), ("out2", 1))}, "branches"),
    ({"branches": (("ref", 1), ("out_a", 1))}, "branches"),
    ({"branches": (("ref", 1), ("", 1))}, "branches"),
    ({"branches": (("ref", 1), ("dummy", 1))}, "branches"),
    ({"branches": (("ref", 1), ("ref", 1))}, "branches"),
    ({"branches": (("ref", 1), ("out", 64))}, "branches"),
    ({"w": 0.49}, "w"),
    ({"w": 20.01}, "w"),
    ({"w": 5.005}, "w"),
    ({"w": "5"}, "w"),
    ({"l": 0.49}, "l"),
    ({"l": 10.01}, "l"),
    ({"l": 1.005}, "l"),
    ({"l": -1.0}, "l"),
    ({"order": "random"}, "order"),
    ({"order": "common-centroid"}, "order"),
    ({"cascode": 1}, "cascode"),
    ({"cascode": "yes"}, "cascode"),
    ({"cascode_w": 5.0}, "cascode_w"),
    ({"cascode_l": 1.0}, "cascode_l"),
    ({"cascode": True, "cascode_w": 0.49}, "cascode_w"),
    ({"cascode": True, "cascode_w": 20.01}, "cascode_w"),
    ({"cascode": True, "cascode_l": 0.49}, "cascode_l"),
    ({"cascode": True, "cascode_l": 0.505}, "cascode_l"),
    # Activ out of the ring's reach (LU.a, LU.b), just past the limit
    ({"cascode": True, "w": 15.81, "cascode_w": 15.8}, "w"),
    ({"cascode": True, "w": 0.5, "cascode_w": 20.0, "branches": tuple((c, 1) for c in "abcdefgh")}, "cascode_w"),
    ({"rows": 0}, "rows"),
    ({"rows": 1.0}, "rows"),
    ({"rows": True}, "rows"),
    # 2 units in 3 rows, 5 in 2
    ({"rows": 3}, "rows"),
    ({"branches": (("ref", 1), ("out", 4)), "rows": 2}, "rows"),
    # a common-centroid row of three odd branches is no mirror image
    ({"branches": (("a", 1), ("b", 3), ("c", 5)), "order": "common_centroid", "rows": 3}, "rows"),
    ({"w": 20.0, "branches": tuple((c, 1) for c in "abcdefghijklmnopqrs")}, "w"),
    ({"dummies": 0}, "dummies"),
    ({"dummies": -1}, "dummies"),
    ({"dummies": 1.0}, "dummies"),
    ({"dummies": True}, "dummies"),
    ({"kit": "nokit"}, "kit"),
    ({"gates": "Split"}, "gates"),
    ({"gates": "separate"}, "gates"),
    ({"gates": ""}, "gates"),
    ({"gates": None}, "gates"),
    ({"gates": True}, "gates"),
    # the gate port of a branch named c would be the cascode gate's
    ({"gates": "split", "cascode": True, "branches": (("a", 1), ("c", 1))}, "branches"),
    # the split gate buses below the row move the ring's bottom side down, one track a branch
    ({"gates": "split", "w": 20.0, "branches": tuple((c, 1) for c in "abdefghijk")}, "w"),
])
def test_refuses(kwargs, field):
    with pytest.raises(ValueError, match=rf"^{field}\b"):
        MosMirror(**kwargs)


@pytest.mark.parametrize("branches", [
    (("a", 1), ("b", 1)),  # even row, odd counts
    (("a", 3), ("b", 5)),
    (("a", 5), ("b", 3)),
    (("a", 2), ("b", 1), ("c", 1)),
    (("a", 1), ("b", 1), ("c", 1)),  # odd row, but two single units for one centre
    (("a", 1), ("b", 3), ("c", 1)),
])
def test_refuses_rows_with_no_common_centroid(branches):
    with pytest.raises(ValueError, match=r"^branches\b"):
        MosMirror(branches=branches, order="common_centroid")
    MosMirror(branches=branches, order="interdigitated")


def test_least_and_greatest_sizes_are_accepted():
    MosMirror(w=0.5, l=0.5, dummies=1)
    MosMirror(w=20.0, l=10.0, cascode=True, cascode_w=0.5, cascode_l=10.0)
    MosMirror(branches=(("ref", 32), ("out", 32)))
    # just within the ring's reach
    MosMirror(cascode=True, w=15.8, cascode_w=15.8)
    MosMirror(cascode=True, w=0.5, cascode_w=20.0, branches=tuple((c, 1) for c in "abcdefg"))
    MosMirror(w=20.0, branches=tuple((c, 1) for c in "abcdefghijklmnopqr"))
    MosMirror(gates="split", w=20.0, branches=tuple((c, 1) for c in "abdefghij"))
    MosMirror(gates="split", cascode=True, branches=(("a", 1), ("b", 1)))
    MosMirror(gates="split", branches=(("a", 1), ("c", 1)))
    MosMirror(gates="common", cascode=True, branches=(("a", 1), ("c", 1)))


# ROW ORDER
BRANCH_LISTS = [
    (("ref", 1), ("out", 1)),
    (("ref", 1), ("out", 2)),
    (("ref", 2), ("out", 1)),
    (("a", 2), ("b", 6)),
    (("a", 6), ("b", 2)),
    (("ref", 1), ("outa", 2), ("outb", 2)),
    (("ref", 4), ("outa", 4), ("outb", 4)),
    (("ref", 2), ("outa", 16), ("outb", 16)),
    (("a", 1), ("b", 3), ("c", 5)),
    (("a", 5), ("b", 3), ("c", 1)),
    (("a", 3), ("b", 3), ("c", 1)),
    (("a", 3), ("b", 3), ("c", 3)),
    (("a", 15), ("b", 3), ("c", 15), ("d", 3), ("e", 15)),
    (("a", 7), ("b", 5), ("c", 3), ("d", 1), ("e", 2)),
]


def _places(row, role):
    return [i for i, r in enumerate(row) if r == role]


def _check_counts(mirror):
    row = mirror.row()
    d = mirror.dummies
    assert row[:d] == row[-d:] == ["dummy"] * d
    assert "dummy" not in row[d:-d]
    assert sorted(row[d:-d]) == sorted(b for b, n in mirror.branches for _ in range(n))
    return row[d:-d]


@pytest.mark.parametrize("branches", BRANCH_LISTS)
@pytest.mark.parametrize("dummies", [1, 2])
def test_interdigitated_spreads_every_branch(branches, dummies):
    active = _check_counts(MosMirror(branches=branches, dummies=dummies))
    total = len(active)
    # each unit lies within (branches - 1) / 2 places of its even share
    slack = (len(branches) - 1) / 2
    for name, count in branches:
        for k, place in enumerate(_places(active, name)):
            assert abs(place - ((k + 0.5) * total / count - 0.5)) <= slack + 1e-9


def test_interdigitated_two_equal_branches_alternate():
    active = _check_counts(MosMirror(branches=(("a", 4), ("b", 4))))
    assert active == ["a", "b"] * 4


# the lists above but the first and the last, which have no common-centroid row
CENTRED_LISTS = BRANCH_LISTS[1:-1] + [
    # too few places for disjoint triples, so these take the search
    (("a", 3), ("b", 3), ("c", 3), ("d", 3), ("e", 1)),
    (("a", 3), ("b", 3), ("c", 3), ("d", 3), ("e", 3), ("f", 3), ("g", 3)),
]


@pytest.mark.parametrize("branches", CENTRED_LISTS)
@pytest.mark.parametrize("dummies", [1, 3])
def test_common_centroid_centres_every_branch(branches, dummies):
    mirror = MosMirror(branches=branches, order="common_centroid", dummies=dummies)
    row = mirror.row()
    _check_counts(mirror)
    centre = (len(row) - 1) / 2
    for name, count in branches:
        assert sum(_places(row, name)) / count == pytest.approx(centre, abs=1e-12)


@pytest.mark.parametrize("branches", CENTRED_LISTS)
@pytest.mark.parametrize("order", ["interdigitated", "common_centroid"])
def test_split_gates_keep_the_order(branches, order):
    common = MosMirror(branches=branches, order=order)
    split = MosMirror(branches=branches, order=order, gates="split")
    assert split.row() == common.row()


def test_search_that_runs_out_of_steps_refuses():
    branches = (("a", 3), ("b", 3), ("c", 3), ("d", 3), ("e", 1))
    assert _triples(branches) is None
    with pytest.raises(ValueError, match=r"^branches\b.*gave up"):
        _balanced(branches, budget=3)


def test_both_rows_of_a_cascode_share_one_order():
    mirror = MosMirror(branches=(("ref", 2), ("out", 4)), cascode=True, order="common_centroid")
    lines = [line.split() for line in mirror.spice().splitlines() if line.startswith("XM")]
    count = len(mirror.row())
    lower = [line[1] for line in lines[:count]]
    upper = [line[3] for line in lines[count:]]  # the cascode's source is the middle net
    assert lower == upper


# SCHEMATIC
def _devices(mirror):
    return [line.split() for line in mirror.spice().splitlines() if line.startswith("XM")]


@pytest.mark.parametrize("device, cascode", [("nmos", False), ("pmos", False), ("nmos", True), ("pmos", True)])
def test_netlist_has_one_instance_per_unit(device, cascode):
    mirror = MosMirror(device=device, branches=(("ref", 1), ("outa", 2), ("outb", 3)), w=2.5, l=0.8,
                       cascode=cascode, cascode_w=1.5 if cascode else None, dummies=2)
    text = mirror.spice()
    devices = _devices(mirror)
    rows = 2 if cascode else 1
    assert len(devices) == rows * (6 + 4)
    assert [d[0] for d in devices] == [f"XM{i}" for i in range(len(devices))]
    assert not re.search(r"\bm=", text)
    model = f"sg13_lv_{device}"
    assert all(d[5:] == [model, "w=2.5u", "l=0.8u", "ng=1"] for d in devices[:10])
    if cascode:
        assert all(d[5:] == [model, "w=1.5u", "l=0.8u", "ng=1"] for d in devices[10:])
    ring = "sub" if device == "nmos" else "well"
    header = f".subckt {mirror.name} g s dref douta doutb"
    header += " gc mref mouta moutb" if cascode else ""
    assert f"{header} {ring}\n" in text


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_dummies_are_tied_to_the_ring_net(device):
    mirror = MosMirror(device=device, branches=(("ref", 2), ("out", 4)), cascode=True, dummies=2)
    ring = mirror.ring_net
    row = mirror.row()
    for i, d in enumerate(_devices(mirror)):
        role = row[i % len(row)]
        if role == "dummy":
            assert d[1:5] == [ring] * 4
        else:
            assert d[4] == ring and ring not in d[1:4]


@pytest.mark.parametrize("device, cascode", [("nmos", False), ("pmos", False), ("nmos", True)])
def test_split_gates_netlist(device, cascode):
    mirror = MosMirror(device=device, branches=(("ref", 1), ("outa", 2), ("outb", 3)), cascode=cascode,
                       gates="split", dummies=2)
    ring = mirror.ring_net
    header = f".subckt {mirror.name} gref gouta goutb s dref douta doutb"
    header += " gc mref mouta moutb" if cascode else ""
    assert f"{header} {ring}\n" in mirror.spice()
    devices = _devices(mirror)
    row = mirror.row()
    assert len(devices) == len(row) * (2 if cascode else 1)
    for i, role in enumerate(row):
        if role == "dummy":
            assert devices[i][1:5] == [ring] * 4
        else:
            assert devices[i][1:5] == [f"m{role}" if cascode else f"d{role}", f"g{role}", "s", ring]
        if cascode:
            upper = devices[len(row) + i][1:5]
            assert upper == ([ring] * 4 if role == "dummy" else [f"d{role}", "gc", f"m{role}", ring])


def test_split_pair_ports():
    nmos, pmos = SPLIT_PAIRS
    assert nmos.ports == ["ga", "gb", "s", "da", "db", "sub"]
    assert pmos.ports == ["ga", "gb", "s", "da", "db", "well"]
    assert nmos.gate_nets == ["ga", "gb"] and MosMirror().gate_nets == ["g"]


def test_netlist_nets_of_each_branch():
    mirror = MosMirror(branches=(("ref", 1), ("out", 2)), cascode=True, order="common_centroid")
    devices = _devices(mirror)
    row = mirror.row()
    count = len(row)
    for i, role in enumerate(row):
        if role == "dummy":
            continue
        assert devices[i][1:4] == [f"m{role}", "g", "s"]
        assert devices[count + i][1:4] == [f"d{role}", "gc", f"m{role}"]


def test_names_carry_the_parameters():
    assert MosMirror(branches=(("ref", 1), ("outa", 2), ("outb", 2)), w=5.0, l=1.0).name == \
        "mos_mirror_n_ref1_outa2_outb2_w5_l1_ic_d1"
    assert MosMirror(device="pmos", branches=(("ref", 2), ("out", 2)), w=2.5, l=0.5, order="common_centroid",
                     cascode=True, cascode_w=1.0, cascode_l=0.75, dummies=2).name == \
        "mos_mirror_p_ref2_out2_w2p5_l0p5_cc_cw1_cl0p75_d2"
    assert re.fullmatch(r"[A-Za-z0-9_]+", MosMirror(w=1.25, l=0.55).name)
    assert [m.name for m in SPLIT_PAIRS] == ["mos_mirror_n_a4_b4_w10_l2_cc_sg_d1", "mos_mirror_p_a4_b4_w10_l2_cc_sg_d1"]
    assert MosMirror(branches=(("a", 2), ("b", 2)), cascode=True, gates="split", dummies=2).name == \
        "mos_mirror_n_a2_b2_w5_l1_ic_cw5_cl1_sg_d2"
    assert MosMirror(gates="common").name == MosMirror().name == "mos_mirror_n_ref1_out1_w5_l1_ic_d1"
    assert MosMirror(rows=1).name == MosMirror().name
    assert MosMirror(branches=(("ref", 2), ("out", 2)), order="common_centroid", rows=2).name == \
        "mos_mirror_n_ref2_out2_w5_l1_cc_d1_rows2"


# FOLDED ROWS
FOLDED = [
    MosMirror(device="nmos", branches=(("ref", 2), ("outa", 8), ("outb", 8), ("outr", 8), ("fold", 4)), w=20.0, l=2.0,
              order="common_centroid", rows=2),
    MosMirror(device="pmos", branches=(("ref", 2), ("outa", 4), ("outb", 4)), w=4.0, l=0.5, order="common_centroid",
              cascode=True, cascode_w=3.0, cascode_l=0.6, rows=2),
    MosMirror(device="pmos", branches=(("a", 3), ("b", 4), ("t", 2)), w=2.0, l=0.5, gates="split", rows=3, dummies=2),
]


@pytest.mark.parametrize("mirror", FOLDED, ids=lambda m: m.name)
def test_folded_rows_keep_every_centroid(mirror):
    grid = mirror.grid()
    assert len(grid) == mirror.rows and len({len(line) for line in grid}) == 1
    ends = [DUMMY] * mirror.dummies
    assert all(line[:mirror.dummies] == line[-mirror.dummies:] == ends for line in grid)
    assert mirror.row() == [role for line in grid for role in line]
    counts = dict(mirror.branches)
    for name, count in counts.items():
        assert sum(line.count(name) for line in grid) == count
    if mirror.order == "common_centroid":
        assert [line[::-1] for line in grid[::-1]] == grid
        centre = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
        for name in counts:
            places = [(k, i) for k, line in enumerate(grid) for i, role in enumerate(line) if role == name]
            assert (sum(k for k, _ in places) / len(places), sum(i for _, i in places) / len(places)) == \
                pytest.approx(centre)


def test_one_row_grid_is_the_row():
    mirror = MosMirror(branches=(("ref", 2), ("out", 4)), order="common_centroid")
    assert mirror.grid() == [mirror.row()]


@pytest.mark.parametrize("mirror", MIRRORS, ids=lambda m: m.name)
def test_built_mirror_views_equal_the_committed_ones(mirror, tmp_path):
    paths = write_views(mirror, tmp_path / "gds", tmp_path / "spice", tmp_path / "lef")
    for view in ("spice", "lef"):
        committed = os.path.join(ROOT, "views", view, f"{mirror.name}.{view}")
        assert open(paths[view]).read() == open(committed).read(), view


# VIEWS
VIEW_CELLS = [
    MosMirror(device="nmos", branches=(("ref", 1), ("outa", 2), ("outb", 2)), w=2.0, l=0.5),
    MosMirror(device="pmos", branches=(("ref", 2), ("out", 4)), w=3.0, l=1.0, order="common_centroid",
              cascode=True, cascode_w=2.0, cascode_l=0.6, dummies=2),
    *SPLIT_PAIRS,
    MosMirror(device="nmos", branches=(("a", 2), ("b", 2)), w=4.0, l=1.0, order="common_centroid", cascode=True,
              gates="split"),
    MosMirror(device="pmos", branches=(("a", 3), ("b", 4), ("t", 1)), w=2.0, l=0.5, gates="split", dummies=2),
    *FOLDED,
]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("mirror_views")
    return [(m, write_views(m, out / "gds", out / "spice", out / "lef")) for m in VIEW_CELLS]


def _labels(layout, cell):
    labels = []
    for metal in (8, 10, 30):
        index = layout.find_layer(metal, 25)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text_string, metal, shape.text_dpos.x, shape.text_dpos.y))
    return labels


def _lef_pins(text):
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1", text, re.M | re.S):
        rects = []
        layer = None
        for line in body.splitlines():
            found = re.match(r"\s+LAYER (\S+) ;", line)
            if found:
                layer = found.group(1)
            found = re.match(r"\s+RECT (\S+) (\S+) (\S+) (\S+) ;", line)
            if found:
                rects.append((layer, *map(float, found.groups())))
        pins[name] = rects
    return pins


def test_lef_pins_match_labels_and_ports(built):
    import klayout.db as db

    lef_layers = {"Metal1": 8, "Metal2": 10, "Metal3": 30}
    for mirror, paths in built:
        layout = db.Layout()
        layout.read(str(paths["gds"]))
        cell = layout.cell(mirror.name)
        lef = open(paths["lef"]).read()
        pins = _lef_pins(lef)
        labels = _labels(layout, cell)
        assert sorted(pins) == sorted(mirror.ports)
        assert sorted({text for text, *_ in labels}) == sorted(mirror.ports)
        # every label sits on a pin rectangle of its own name and metal
        for text, metal, x, y in labels:
            assert any(lef_layers[layer] == metal and x1 <= x <= x2 and y1 <= y <= y2
                       for layer, x1, y1, x2, y2 in pins[text]), (mirror.name, text)
        ring = [p for p in re.findall(r"PIN (\S+)\n\s+DIRECTION INOUT ;\n\s+USE (\S+) ;", lef)]
        expected_use = "GROUND" if mirror.device == "nmos" else "POWER"
        assert (mirror.ring_net, expected_use) in ring
        size = re.search(r"SIZE (\S+) BY (\S+) ;", lef)
        box = cell.dbbox()
        assert (float(size.group(1)), float(size.group(2))) == pytest.approx((box.width(), box.height()))


def test_units_stand_in_horizontal_rows(built):
    import klayout.db as db

    for mirror, paths in built:
        layout = db.Layout()
        layout.read(str(paths["gds"]))
        cell = layout.cell(mirror.name)
        poly = db.Region(cell.begin_shapes_rec(layout.find_layer(5, 0)))
        activ = db.Region(cell.begin_shapes_rec(layout.find_layer(1, 0)))
        gates = (poly & activ).merged()
        rows = {}
        for gate in gates.each():
            rows.setdefault(gate.bbox().bottom, []).append(gate.bbox())
        assert len(rows) == (2 if mirror.cascode else 1) * mirror.rows
        for boxes in rows.values():
            assert len(boxes) == len(mirror.grid()[0])
        if mirror.cascode:
            # every cascode unit stands straight above its lower unit
            levels = [sorted(rows[y], key=lambda b: b.left) for y in sorted(rows)]
            for lower, upper in zip(levels[0::2], levels[1::2]):
                for a, b in zip(lower, upper):
                    assert a.right == b.right


# SECOND SIMULATION: 1:2 MIRROR AT MATCHED DRAIN VOLTAGES
def test_copy_is_twice_the_reference_in_ngspice(tmp_path, ngspice):
    models = ngspice.models
    mirror = MosMirror(device="nmos", branches=(("ref", 1), ("copy", 2)), **TAIL_UNIT)
    assert mirror.ports == ["g", "s", "dref", "dcopy", "sub"]
    deck = tmp_path / "mirror.sp"
    deck.write_text("\n".join([
        "1:2 mirror of the tail unit at tt, 27 C",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        ".temp 27",
        mirror.spice(),
        "* BENCH",
        f"X1 dref 0 dref dcopy 0 {mirror.name}",
        f"Iref 0 dref {TAIL_UNIT_CURRENT}",
        "Ecopy dcopy 0 dref 0 1",
        ".control",
        "set num_threads=1",
        "op",
        "let copy = -i(Ecopy)",
        "print v(dref)",
        "print copy",
        ".endc",
        ".end",
    ]))
    result = ngspice.run(deck)
    drain = re.search(r"^v\(dref\) = ([-+0-9.eE]+)", result.stdout, re.M)
    copy = re.search(r"^copy = ([-+0-9.eE]+)", result.stdout, re.M)
    assert drain and copy, result.stdout + result.stderr
    ratio = float(copy.group(1)) / TAIL_UNIT_CURRENT
    print(f"reference {TAIL_UNIT_CURRENT * 1e6:.2f} uA at {float(drain.group(1)):.4f} V, copy "
          f"{float(copy.group(1)) * 1e6:.3f} uA, ratio {ratio:.4f}")
    assert 0.2 < float(drain.group(1)) < 0.6
    assert ratio == pytest.approx(2.0, rel=0.03)


def _gate_sides(layout, cell, mirror):
    """Gate net of each lower unit left to right, from the Metal2 bus that its gate strap reaches."""
    import klayout.db as db

    activ = db.Region(cell.shapes(layout.layer(*kit.ACTIV)))
    channels = (db.Region(cell.shapes(layout.layer(*kit.GATPOLY))) & activ).merged()
    lowest = min(box.bbox().bottom for box in channels.each())
    units = sorted((box.bbox() for box in channels.each() if box.bbox().bottom == lowest), key=lambda b: b.left)
    metal2 = db.Region(cell.shapes(layout.layer(*kit.METAL2))).merged()
    vias = db.Region(cell.shapes(layout.layer(*kit.VIA1)))
    nets = ["dummy"] * len(units)
    for label in cell.shapes(layout.layer(*kit.METAL2_LABEL)).each():
        net = label.text_string
        if net not in mirror.gate_nets:
            continue
        bus = metal2.interacting(db.Region(db.Box(label.text_pos, label.text_pos).enlarged(1, 1)))
        for via in vias.interacting(bus).each():
            x = via.bbox().center().x
            place = next(i for i, box in enumerate(units) if box.left <= x <= box.right)
            assert nets[place] == "dummy"
            nets[place] = net
    return nets


def test_each_gate_bus_reaches_its_branch(built):
    import klayout.db as db

    for mirror, paths in built:
        layout = db.Layout()
        layout.read(str(paths["gds"]))
        expected = [role if role == "dummy" else mirror.gate_net(role) for role in mirror.grid()[0]]
        assert _gate_sides(layout, layout.cell(mirror.name), mirror) == expected, mirror.name


def _drain_nets(layout, cell, mirror):
    """Branch of every unit, rows bottom to top and each left to right, from the net of the strap above its
    drain (the upper unit's with a cascode), through the buses and the links between the rows."""
    import klayout.db as db

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    names = ("m1", "v1", "m2", "v2", "m3")
    layers = [l2n.make_layer(layout.layer(*spec), name)
              for name, spec in zip(names, (kit.METAL1, kit.VIA1, kit.METAL2, kit.VIA2, kit.METAL3))]
    labels = l2n.make_text_layer(layout.layer(*kit.METAL2_LABEL), "m2_labels")
    for layer in layers:
        l2n.connect(layer)
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers[2], labels)
    l2n.extract_netlist()

    activ = db.Region(cell.shapes(layout.layer(*kit.ACTIV)))
    channels = (db.Region(cell.begin_shapes_rec(layout.layer(*kit.GATPOLY))) & activ).merged()
    lines = {}
    for box in (c.bbox() for c in channels.each()):
        lines.setdefault(box.bottom, []).append(box)
    levels = sorted(lines)[1::2] if mirror.cascode else sorted(lines)
    grid = []
    for bottom in levels:
        line = []
        for gate in sorted(lines[bottom], key=lambda b: b.left):
            l = (gate.right - gate.left) * layout.dbu
            # the drain strap rises from the right strip, or from the left one in a cascode row
            side = sum(STRIP) / 2 - SIDE if mirror.cascode else l + SIDE - sum(STRIP) / 2
            x = gate.left + round(side / layout.dbu)
            net = l2n.probe_net(layers[0], db.Point(x, gate.top + round(0.3 / layout.dbu)))
            name = net.expanded_name() if net is not None else ""
            line.append(name[1:] if name.startswith("d") else DUMMY)
        grid.append(line)
    return grid


@pytest.mark.parametrize("mirror", FOLDED, ids=lambda m: m.name)
def test_folded_layout_is_the_grid(built, mirror):
    import klayout.db as db

    paths = dict((m.name, p) for m, p in built)[mirror.name]
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    assert _drain_nets(layout, layout.cell(mirror.name), mirror) == mirror.grid()


def test_split_pair_sizes(built):
    sizes = {mirror.name: re.search(r"SIZE (\S+) BY (\S+) ;", open(paths["lef"]).read()).groups()
             for mirror, paths in built}
    assert sizes["mos_mirror_n_a4_b4_w10_l2_cc_sg_d1"] == ("39", "17.9")
    assert sizes["mos_mirror_p_a4_b4_w10_l2_cc_sg_d1"] == ("39.42", "18.32")
