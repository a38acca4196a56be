import os
import re

import pytest

from cistermcells import kit
from cistermcells.build import INPUT_ARRAY, LOAD_STRING
from cistermcells.library import HbtPair, ResistorString
from cistermcells.library.hbt_pair import PITCH
from cistermcells.library.views import write_views

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# PTAT core of the amplifier's bias, in one row and folded into five
PTAT_PAIR = HbtPair(units=1, ratio=24, dummies=1)
FOLDED_PTAT = HbtPair(units=1, ratio=24, dummies=1, rows=5)


# PARAMETER CHECKS
@pytest.mark.parametrize("kwargs, field", [
    ({"units": 0}, "units"),
    ({"units": -2}, "units"),
    ({"units": 3}, "units"),
    ({"units": 2.0}, "units"),
    ({"replica": 1}, "replica"),
    ({"replica": -2}, "replica"),
    ({"dummies": 0}, "dummies"),
    ({"nx": 2}, "nx"),
    ({"le": 0.95}, "le"),
    ({"kit": "nokit"}, "kit"),
    ({"ratio": 0}, "ratio"),
    ({"ratio": -24}, "ratio"),
    ({"ratio": 2.0}, "ratio"),
    ({"ratio": 24.5}, "ratio"),
    ({"ratio": "24"}, "ratio"),
    ({"ratio": True}, "ratio"),
    ({"ratio": None}, "ratio"),
    # odd counts on both sides, which no row can centre
    ({"units": 1, "ratio": 1}, "units"),
    ({"units": 1, "ratio": 3}, "units"),
    ({"units": 3, "ratio": 25}, "units"),
    ({"units": 1, "ratio": 24, "replica": 2}, "replica"),
    ({"units": 2, "ratio": 2, "replica": 2}, "replica"),
    ({"rows": 0}, "rows"),
    ({"rows": 2.0}, "rows"),
    ({"rows": True}, "rows"),
    # 25 active instances in 3 rows, and 4 in 3
    ({"units": 1, "ratio": 24, "rows": 3}, "rows"),
    ({"units": 2, "rows": 3}, "rows"),
])
def test_hbt_pair_refuses(kwargs, field):
    with pytest.raises(ValueError, match=rf"^{field}\b"):
        HbtPair(**kwargs)


@pytest.mark.parametrize("kwargs, field", [
    ({"segments": 0}, "segments"),
    ({"segments": -1}, "segments"),
    ({"dummies": 0}, "dummies"),
    ({"w": 0.49}, "w"),
    ({"w": 1.003}, "w"),
    ({"l": -19.0}, "l"),
    ({"l": 19.005}, "l"),
    ({"connection": "bridge"}, "connection"),
    ({"kit": "nokit"}, "kit"),
])
def test_resistor_string_refuses(kwargs, field):
    with pytest.raises(ValueError, match=rf"^{field}\b"):
        ResistorString(**kwargs)


def test_least_drawable_sizes_are_accepted():
    ResistorString(segments=1, w=0.5, l=0.5, dummies=1)
    HbtPair(units=2, replica=0, dummies=1)
    HbtPair(units=1, ratio=2, dummies=1)
    HbtPair(units=2, ratio=1, replica=2)
    HbtPair(units=2, ratio=3)
    HbtPair(units=3, ratio=2)


def test_names_carry_the_ratio():
    assert PTAT_PAIR.name == "hbt_pair_u1_x24_d1"
    assert HbtPair(units=2, ratio=3, dummies=2).name == "hbt_pair_u2_x3_d2"
    assert HbtPair(units=2, replica=2, ratio=1).name == INPUT_ARRAY.name == "hbt_pair_u2_r2_d1"
    assert FOLDED_PTAT.name == "hbt_pair_u1_x24_d1_rows5"
    assert HbtPair(units=2, replica=2, rows=2).name == "hbt_pair_u2_r2_d1_rows2"
    assert HbtPair(units=2, replica=2, rows=1).name == "hbt_pair_u2_r2_d1"


# ROW ORDER
def _centroid(row, role):
    places = [i for i, r in enumerate(row) if r == role]
    return sum(places) / len(places)


@pytest.mark.parametrize("units, replica, ratio", [(2, 0, 1), (2, 2, 1), (4, 2, 1), (4, 4, 1), (6, 2, 1),
                                                   (1, 0, 24), (1, 0, 2), (2, 0, 24), (3, 0, 2), (2, 0, 3),
                                                   (4, 0, 5), (5, 0, 4)])
def test_row_is_common_centroid(units, replica, ratio):
    row = HbtPair(units=units, replica=replica, ratio=ratio, dummies=1).row()
    assert row[0] == row[-1] == "d" and "d" not in row[1:-1]
    assert row.count("a") == units
    assert row.count("b") == units * ratio
    assert row.count("r") == replica
    assert row == row[::-1]
    centre = (len(row) - 1) / 2
    for role in ("a", "b", "r")[: 3 if replica else 2]:
        assert _centroid(row, role) == pytest.approx(centre)


def test_equal_rows_are_unchanged():
    assert "".join(HbtPair(units=2, replica=2).row()) == "dabrrbad"
    assert "".join(HbtPair(units=4, dummies=2).row()) == "ddababbabadd"


def test_ptat_row_has_side_a_in_the_middle():
    assert PTAT_PAIR.row() == ["d"] + ["b"] * 12 + ["a"] + ["b"] * 12 + ["d"]
    assert "".join(HbtPair(units=1, ratio=2, dummies=2).row()) == "ddbabdd"


def _grid_centroid(grid, role):
    places = [(k, i) for k, line in enumerate(grid) for i, r in enumerate(line) if r == role]
    return (sum(k for k, _ in places) / len(places), sum(i for _, i in places) / len(places))


@pytest.mark.parametrize("units, replica, ratio, rows", [(1, 0, 24, 5), (1, 0, 24, 25), (2, 2, 1, 2), (2, 2, 1, 3),
                                                         (4, 0, 5, 4), (5, 0, 4, 5), (2, 0, 3, 4), (1, 0, 2, 3)])
def test_folded_grid_is_common_centroid(units, replica, ratio, rows):
    pair = HbtPair(units=units, replica=replica, ratio=ratio, dummies=1, rows=rows)
    grid = pair.grid()
    assert len(grid) == rows and len({len(line) for line in grid}) == 1
    assert all(line[0] == line[-1] == "d" and "d" not in line[1:-1] for line in grid)
    assert pair.row() == [role for line in grid for role in line]
    # half a turn about the centre maps the array onto itself
    assert [line[::-1] for line in grid[::-1]] == grid
    centre = ((rows - 1) / 2, (len(grid[0]) - 1) / 2)
    for role, count in (("a", units), ("b", units * ratio), ("r", replica)):
        assert sum(line.count(role) for line in grid) == count
        if count:
            assert _grid_centroid(grid, role) == pytest.approx(centre)


def test_folded_ptat_is_five_by_five_with_side_a_in_the_middle():
    grid = FOLDED_PTAT.grid()
    assert ["".join(line) for line in grid] == ["dbbbbbd"] * 2 + ["dbbabbd"] + ["dbbbbbd"] * 2
    assert HbtPair(units=1, ratio=24, rows=1).grid() == [PTAT_PAIR.row()]


# SCHEMATIC
def test_input_array_netlist():
    text = INPUT_ARRAY.spice()
    assert f".subckt {INPUT_ARRAY.name} ca ba ea cb bb eb cr br er sub" in text
    devices = [line for line in text.splitlines() if line.startswith("XQ")]
    assert len(devices) == 2 * INPUT_ARRAY.units + INPUT_ARRAY.replica + 2 * INPUT_ARRAY.dummies
    assert sum(line.startswith(f"XQ{i} sub sub sub sub") for i, line in enumerate(devices)) == 2
    assert all("Nx=1 le=0.9u we=0.07u" in line for line in devices)
    assert not re.search(r"\bm=", text)


def test_ptat_pair_netlist():
    text = PTAT_PAIR.spice()
    assert f".subckt {PTAT_PAIR.name} ca ba ea cb bb eb sub\n" in text
    devices = [line.split() for line in text.splitlines() if line.startswith("XQ")]
    assert [d[0] for d in devices] == [f"XQ{i}" for i in range(27)]
    nets = [" ".join(d[1:5]) for d in devices]
    assert nets.count("ca ba ea sub") == 1 and nets[13] == "ca ba ea sub"
    assert nets.count("cb bb eb sub") == 24
    assert nets[0] == nets[-1] == "sub sub sub sub"
    assert all(d[5:] == ["npn13G2", "Nx=1", "le=0.9u", "we=0.07u"] for d in devices)
    assert not re.search(r"\bm=", text)


@pytest.mark.parametrize("primitive", [INPUT_ARRAY])
def test_equal_pair_views_equal_the_committed_ones(primitive, tmp_path):
    paths = write_views(primitive, tmp_path / "gds", tmp_path / "spice", tmp_path / "lef")
    for view in ("spice", "lef"):
        committed = os.path.join(ROOT, "views", view, f"{primitive.name}.{view}")
        assert open(paths[view]).read() == open(committed).read(), view


@pytest.mark.parametrize("connection, segments", [("series", 3), ("series", 4), ("parallel", 3)])
def test_string_netlist_connects_ends(connection, segments):
    string = ResistorString(segments=segments, w=1.0, l=5.0, connection=connection, dummies=2)
    devices = [line.split() for line in string.spice().splitlines() if line.startswith("XR")]
    active = [d for d in devices if d[1:3] != ["sub", "sub"]]
    assert len(devices) == segments + 4 and len(active) == segments
    if connection == "parallel":
        assert all(sorted(d[1:3]) == ["a", "b"] for d in active)
    else:
        # a chain from a to b through every segment
        ends = [n for d in active for n in d[1:3]]
        assert ends.count("a") == ends.count("b") == 1
        assert all(ends.count(n) == 2 for n in ends if n not in ("a", "b"))


# VIEWS
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    return {p.name: write_views(p, out / "gds", out / "spice", out / "lef")
            for p in (INPUT_ARRAY, LOAD_STRING, PTAT_PAIR, FOLDED_PTAT)}


def test_lef_matches_layout(built):
    import klayout.db as db

    for name, paths in built.items():
        layout = db.Layout()
        layout.read(str(paths["gds"]))
        box = layout.cell(name).dbbox()
        lef = open(paths["lef"]).read()
        size = re.search(r"SIZE (\S+) BY (\S+) ;", lef)
        assert (float(size.group(1)), float(size.group(2))) == pytest.approx((box.width(), box.height()))
        assert (box.left, box.bottom) == (0, 0)
        ports = re.search(r"\.subckt \S+ (.*)", open(paths["spice"]).read()).group(1).split()
        assert sorted(re.findall(r"^  PIN (\S+)", lef, re.M)) == sorted(ports)


def test_every_port_is_labelled_on_metal(built):
    import klayout.db as db

    for name, paths in built.items():
        layout = db.Layout()
        layout.read(str(paths["gds"]))
        labels = set()
        for layer in (8, 10, 30):
            index = layout.find_layer(layer, 25)
            if index is not None:
                labels |= {s.text_string for s in layout.cell(name).shapes(index).each() if s.is_text()}
        ports = re.search(r"\.subckt \S+ (.*)", open(paths["spice"]).read()).group(1).split()
        assert labels == set(ports)


def _bus_sides(layout, cell):
    """Side of each device left to right, from the Metal3 bus that its collector strap reaches."""
    import klayout.db as db

    metal3 = db.Region(cell.shapes(layout.layer(*kit.METAL3))).merged()
    vias = db.Region(cell.shapes(layout.layer(*kit.VIA2)))
    trans = db.Region(cell.shapes(layout.layer(*kit.TRANS))).merged()
    devices = sorted((box.bbox() for box in trans.each()), key=lambda box: box.left)
    pitch = round(PITCH / layout.dbu)
    assert all(b.left - a.left == pitch for a, b in zip(devices, devices[1:]))
    sides = ["d"] * len(devices)
    for label in cell.shapes(layout.layer(*kit.METAL3_LABEL)).each():
        net = label.text_string
        if not net.startswith("c"):
            continue
        bus = metal3.interacting(db.Region(db.Box(label.text_pos, label.text_pos).enlarged(1, 1)))
        for via in vias.interacting(bus).each():
            x = via.bbox().center().x
            place = next(i for i, box in enumerate(devices) if box.left <= x <= box.right)
            assert sides[place] == "d"
            sides[place] = net[1:]
    return sides


@pytest.mark.parametrize("primitive", [INPUT_ARRAY, PTAT_PAIR])
def test_layout_row_is_the_common_centroid_row(built, primitive):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(built[primitive.name]["gds"]))
    assert _bus_sides(layout, layout.cell(primitive.name)) == primitive.row()


def _grid_sides(layout, cell):
    """Side of each device, rows bottom to top and each left to right, from the net that its collector
    strap reaches through the buses and links."""
    import klayout.db as db

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name, spec in (("m2", kit.METAL2), ("v2", kit.VIA2), ("m3", kit.METAL3)):
        layers[name] = l2n.make_layer(layout.layer(*spec), name)
    labels = l2n.make_text_layer(layout.layer(*kit.METAL3_LABEL), "m3_labels")
    l2n.connect(layers["m2"])
    l2n.connect(layers["m3"])
    l2n.connect(layers["m2"], layers["v2"])
    l2n.connect(layers["v2"], layers["m3"])
    l2n.connect(layers["m3"], labels)
    l2n.extract_netlist()

    trans = db.Region(cell.begin_shapes_rec(layout.layer(*kit.TRANS))).merged()
    boxes = [box.bbox() for box in trans.each()]
    lines = {}
    for box in boxes:
        lines.setdefault(box.center().y, []).append(box)
    sides = []
    for y in sorted(lines):
        line = []
        for box in sorted(lines[y], key=lambda b: b.left):
            centre = box.center()
            # on the collector strap, past the via of the collector
            probe = db.Point(centre.x + round(-0.6 / layout.dbu), box.top + round(0.5 / layout.dbu))
            net = l2n.probe_net(layers["m2"], probe)
            name = net.expanded_name() if net is not None else ""
            line.append(name[1:] if name.startswith("c") else "d")
        sides.append(line)
    return sides


def test_folded_layout_is_the_common_centroid_grid(built):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(built[FOLDED_PTAT.name]["gds"]))
    assert _grid_sides(layout, layout.cell(FOLDED_PTAT.name)) == FOLDED_PTAT.grid()


def test_ptat_pair_size(built):
    lef = open(built[PTAT_PAIR.name]["lef"]).read()
    assert "SIZE 191.1 BY 16.71 ;" in lef
    lef = open(built[FOLDED_PTAT.name]["lef"]).read()
    assert "SIZE 55.9 BY 59.55 ;" in lef


# SECOND SIMULATION OF THE NOMINAL RESISTANCE
def test_string_resistance_against_ngspice(tmp_path, ngspice):
    models = ngspice.models
    deck = tmp_path / "string.sp"
    deck.write_text("\n".join([
        "resistance of the load string at tt, 27 C",
        f".lib {models}/cornerRES.lib res_typ",
        LOAD_STRING.spice(),
        f"X1 a 0 0 {LOAD_STRING.name}",
        "V1 a 0 1",
        ".control",
        "set num_threads=1",
        "op",
        "print -1/i(V1)",
        ".endc",
        ".end",
    ]))
    result = ngspice.run(deck)
    found = re.search(r"-1/i\(v1\) = ([-+0-9.eE]+)", result.stdout)
    assert found, result.stdout + result.stderr
    simulated = float(found.group(1))
    assert simulated == pytest.approx(LOAD_STRING.ohms(), rel=0.02)
    assert 55e3 < simulated < 65e3


# SECOND SIMULATION OF THE PTAT PAIR
def _delta_vbe(pair, folder, ngspice):
    folder.mkdir()
    deck = folder / "pair.sp"
    deck.write_text("\n".join([
        "delta VBE of an unequal pair at 1 uA a side, hbt typ, 27 C",
        f".lib {ngspice.models}/cornerHBT.lib hbt_typ",
        ".temp 27",
        pair.spice(),
        "* BENCH",
        f"X1 ca ca 0 cb cb 0 0 {pair.name}",
        "Ia 0 ca 1u",
        "Ib 0 cb 1u",
        ".control",
        "set num_threads=1",
        "op",
        "print v(ca) - v(cb)",
        ".endc",
        ".end",
    ]))
    result = ngspice.run(deck)
    found = re.search(r"^v\(ca\) - v\(cb\) = ([-+0-9.eE]+)", result.stdout, re.M)
    assert found, result.stdout + result.stderr
    return float(found.group(1))


def test_ptat_delta_vbe_against_ngspice(tmp_path, ngspice):
    """The ratio of the two pairs' delta VBE is ln 24 / ln 2 whatever the model's ideality factor, and that
    of a 1:22 or a 1:26 pair would be 2.5 % off or more."""
    import math

    ptat = _delta_vbe(PTAT_PAIR, tmp_path / "x24", ngspice)
    small = _delta_vbe(HbtPair(units=1, ratio=2, dummies=1), tmp_path / "x2", ngspice)
    ratio = ptat / small
    print(f"delta VBE 1:24 {ptat * 1e3:.3f} mV, 1:2 {small * 1e3:.3f} mV, ratio {ratio:.4f} "
          f"against ln 24 / ln 2 = {math.log(24) / math.log(2):.4f}")
    assert 0.080 < ptat < 0.088
    assert ratio == pytest.approx(math.log(24) / math.log(2), rel=0.005)
