import re

import pytest

from cistermcells import kit
from cistermcells.build import CONV_ARRAY, TERM_ARRAY
from cistermcells.library import views
from cistermcells.library.cap_array import DUMMY, METAL5, TOPMETAL1, CapArray, model_terms

TERM = TERM_ARRAY.capacitors


# PARAMETER CHECKS
@pytest.mark.parametrize("kwargs, field", [
    ({"unit": 2.39}, "unit"),
    ({"unit": 25.01}, "unit"),
    ({"unit": 3.605}, "unit"),
    ({"unit": "3.6"}, "unit"),
    ({"unit": True}, "unit"),
    ({"capacitors": ()}, "capacitors"),
    ({"capacitors": "c1"}, "capacitors"),
    ({"capacitors": (("a", 2, 1),)}, "capacitors"),
    ({"capacitors": (("A", 2),)}, "capacitors"),
    ({"capacitors": (("sub", 2),)}, "capacitors"),
    ({"capacitors": (("1a", 2),)}, "capacitors"),
    ({"capacitors": (("a_b", 2),)}, "capacitors"),
    ({"capacitors": (("a", 2), ("a", 3))}, "capacitors"),
    ({"capacitors": (("a", 0),)}, "capacitors"),
    ({"capacitors": (("a", -4),)}, "capacitors"),
    ({"capacitors": (("a", 2.0),)}, "capacitors"),
    ({"capacitors": (("a", True),)}, "capacitors"),
    ({"capacitors": (("a", 1), ("b", 1))}, "capacitors"),
    ({"capacitors": tuple((f"c{i}", 2) for i in range(7))}, "capacitors"),
    ({"capacitors": (("a", 500), ("b", 501))}, "capacitors"),
    ({"capacitors": (("a", 4), ("b", 4), ("c", 4)), "x_plates": ("a", "b", "c")}, "x_plates"),
    ({"capacitors": (("a", 4), ("b", 4)), "x_plates": ("a", "a")}, "x_plates"),
    ({"capacitors": (("a", 4), ("b", 4)), "x_plates": ("z",)}, "x_plates"),
    ({"capacitors": (("a", 1), ("b", 4)), "x_plates": ("a",)}, "x_plates"),
    ({"capacitors": (("a", 4),), "x_plates": "a"}, "x_plates"),
    ({"kit": "nokit"}, "kit"),
])
def test_refuses(kwargs, field):
    with pytest.raises(ValueError, match=rf"^{field}\b"):
        CapArray(**kwargs)


def test_limits_are_accepted():
    CapArray(unit=2.4, capacitors=(("a", 1),))
    CapArray(unit=25.0, capacitors=(("a", 1),))
    CapArray(capacitors=tuple((f"c{i}", 2) for i in range(6)))


def test_name_carries_parameters():
    assert TERM_ARRAY.name == "cap_array_u3p6_c1x32_cqx16_c3x16_c2x49_chx49_xc2_xch"
    assert CapArray(unit=4.0, capacitors=(("a", 3),)).name == "cap_array_u4_ax3"


def test_plates_name_top_first():
    assert TERM_ARRAY.plates("ch") == ("ch_top", "ch_bot")
    with pytest.raises(ValueError, match=r"^name\b"):
        TERM_ARRAY.plates("c9")


# PLACEMENT
LISTS = [
    (TERM, ()),
    (TERM, ("c2", "ch")),
    (TERM, ("ch", "c2")),
    ((("c1", 32), ("c2", 49), ("c3", 16), ("cq", 16), ("ch", 49)), ("ch", "c2")),
    ((("a", 5), ("b", 12)), ()),
    ((("b", 12), ("a", 5)), ()),
    ((("a", 3), ("b", 5), ("c", 7)), ()),
    ((("a", 3), ("b", 5), ("c", 7), ("d", 9)), ()),
    ((("a", 1), ("b", 2)), ()),
    ((("a", 1),), ()),
    ((("a", 2),), ()),
    ((("p", 9), ("q", 9), ("r", 4)), ("p", "q")),
    ((("p", 9), ("q", 9), ("r", 4)), ("q", "p")),
    ((("p", 4), ("q", 11)), ("q",)),
    ((("a", 499), ("b", 501)), ("a", "b")),
]


@pytest.mark.parametrize("capacitors, x_plates", LISTS)
def test_placement(capacitors, x_plates):
    array = CapArray(capacitors=capacitors, x_plates=x_plates)
    grid = array.placement()
    rows, columns = array.grid()
    assert len(grid) == rows + 2 and all(len(row) == columns + 2 for row in grid)
    assert rows % 2 == 1 and columns % 2 == 1

    # counts exact
    for name, count in capacitors:
        assert sum(row.count(name) for row in grid) == count
    inner = [who for row in grid[1:-1] for who in row[1:-1]]
    assert inner.count(DUMMY) == rows * columns - sum(count for _, count in capacitors)

    # exactly one complete ring of dummies
    ring = grid[0] + grid[-1] + [row[0] for row in grid] + [row[-1] for row in grid]
    assert all(who is DUMMY for who in ring)
    if rows > 1 and columns > 1:
        sides = [grid[1][1:-1], grid[-2][1:-1], [row[1] for row in grid[1:-1]], [row[-2] for row in grid[1:-1]]]
        assert all(any(who is not DUMMY for who in side) for side in sides)

    # common centroid, exact
    for dx, dy in array.centroids().values():
        assert abs(dx) < 1e-9 and abs(dy) < 1e-9

    # rows of their own for the X-facing capacitors, which no other capacitor shares
    for row in grid:
        assert sum(1 for name in x_plates if name in row) <= 1
        if any(name in row for name in x_plates):
            assert all(who is DUMMY or who in x_plates for who in row)


@pytest.mark.parametrize("array", [TERM_ARRAY, CONV_ARRAY], ids=lambda a: a.name)
def test_termination_arrays_are_spread(array):
    spread = array.spread()
    assert all(0.9 < value < 1.1 for value in spread.values()), spread


def test_term_array_grid():
    assert TERM_ARRAY.grid() == (17, 11)
    assert CONV_ARRAY.grid() == (9, 13)


def test_odd_capacitor_takes_the_centre():
    array = CapArray(capacitors=(("a", 4), ("b", 3)))
    grid = array.placement()
    assert grid[len(grid) // 2][len(grid[0]) // 2] == "b"


# CAPACITANCE
def test_unit_capacitance_from_the_model():
    area, perimeter = model_terms("cap_typ")
    assert area == pytest.approx(1.5e-15) and perimeter == pytest.approx(40e-18)
    assert TERM_ARRAY.unit_farads() == pytest.approx(1.5e-15 * 3.6 ** 2 + 40e-18 * 4 * 3.6)
    assert model_terms("cap_wcs")[0] == pytest.approx(1.1 * 1.5e-15)
    assert model_terms("cap_bcs")[0] == pytest.approx(0.9 * 1.5e-15)
    assert TERM_ARRAY.farads("c2") == pytest.approx(49 * TERM_ARRAY.unit_farads())
    with pytest.raises(ValueError, match=r"^corner\b"):
        model_terms("cap_nominal")


# SCHEMATIC
def test_every_unit_is_its_own_instance():
    text = TERM_ARRAY.spice()
    rows, columns = TERM_ARRAY.grid()
    assert f".subckt {TERM_ARRAY.name} c1_top c1_bot cq_top cq_bot c3_top c3_bot c2_top c2_bot ch_top ch_bot sub" in text
    devices = [line.split() for line in text.splitlines() if line.startswith("XC")]
    assert len(devices) == (rows + 2) * (columns + 2)
    assert [d[0] for d in devices] == [f"XC{i}" for i in range(len(devices))]
    assert all(d[3:] == ["cap_cmim", "w=3.6u", "l=3.6u"] for d in devices)
    assert not re.search(r"\bm=", text)
    for name, count in TERM:
        assert sum(d[1:3] == [f"{name}_top", f"{name}_bot"] for d in devices) == count
    dummies = [d for d in devices if "sub" in d[1:3]]
    assert all(d[1:3] == ["sub", "sub"] for d in dummies)
    assert len(dummies) == len(devices) - 162


# VIEWS
BUILT = [TERM_ARRAY, CONV_ARRAY, CapArray(capacitors=(("a", 2), ("b", 3))),
         CapArray(capacitors=(("a", 4), ("b", 3)), x_plates=("a",))]


@pytest.fixture
def built(tmp_path):
    return {a.name: views.write_views(a, tmp_path / "gds", tmp_path / "spice", tmp_path / "lef") for a in BUILT}


# PINS ON THE TOP EDGE
@pytest.mark.parametrize("array", BUILT, ids=lambda a: a.name)
def test_every_port_has_a_metal4_pin_on_the_top_edge(array):
    layout = kit.new_layout()
    cell, pins = array.draw(layout)
    top = cell.dbbox().top
    metal4 = [(port, use, box) for port, use, spec, box in pins if spec == kit.METAL4]
    assert sorted(port for port, _, _ in metal4) == sorted(array.ports)
    uses = {}
    for port, use, spec, box in pins:
        uses.setdefault(port, set()).add(use)
    assert all(len(found) == 1 for found in uses.values()), uses
    for port, use, (x1, y1, x2, y2) in metal4:
        assert y2 == pytest.approx(top, abs=1e-9), port
        assert round(y2 / kit.GRID, 6) == round(y2 / kit.GRID) and round(x1 / kit.GRID, 6) == round(x1 / kit.GRID)
        assert x2 - x1 >= 0.6 - 1e-9 and y2 - y1 >= 0.6 - 1e-9, port
    lefts = sorted(box[0] for _, _, box in metal4)
    rights = sorted(box[2] for _, _, box in metal4)
    assert all(b - a >= 0.6 - 1e-9 for a, b in zip(rights, lefts[1:]))


@pytest.mark.parametrize("array", [TERM_ARRAY, CONV_ARRAY], ids=lambda a: a.name)
def test_x_facing_pins_at_the_right_end(array):
    _, pins = array.draw(kit.new_layout())
    order = [port for port, _, spec, box in sorted(pins, key=lambda p: p[3][0]) if spec == kit.METAL4]
    x_ports = [f"{name}_top" for name in array.x_plates]
    assert sorted(order[-len(x_ports):]) == sorted(x_ports), order
    driven = [order.index(f"{name}_bot") for name in array.names]
    assert driven == sorted(driven), order


def test_term_array_pin_order():
    _, pins = TERM_ARRAY.draw(kit.new_layout())
    order = [port for port, _, spec, box in sorted(pins, key=lambda p: p[3][0]) if spec == kit.METAL4]
    assert order == ["c1_bot", "c1_top", "cq_bot", "cq_top", "c3_bot", "c3_top", "sub", "c2_bot", "ch_bot", "c2_top",
                     "ch_top"]


def test_lef_pins_match_labels(built):
    import klayout.db as db

    for name, paths in built.items():
        layout = db.Layout()
        layout.read(str(paths["gds"]))
        cell = layout.cell(name)
        box = cell.dbbox()
        assert (box.left, box.bottom) == (0, 0)
        lef = open(paths["lef"]).read()
        size = re.search(r"SIZE (\S+) BY (\S+) ;", lef)
        assert (float(size.group(1)), float(size.group(2))) == pytest.approx((box.width(), box.height()))
        ports = re.search(r"\.subckt \S+ (.*)", open(paths["spice"]).read()).group(1).split()
        assert sorted(re.findall(r"^  PIN (\S+)", lef, re.M)) == sorted(ports)

        # every label sits on a rectangle of its own pin, on the pin's layer
        layers = {"Metal1": 8, "Metal3": 30, "Metal4": 50, "TopMetal2": 134}
        pins = {}
        for pin, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1", lef, re.M | re.S):
            pins[pin] = [(layer, tuple(map(float, rect.split())))
                         for layer, rect in re.findall(r"LAYER (\S+) ;\s+RECT ([^;]+);", body)]
        labels = {}
        for layer_name, number in layers.items():
            index = layout.find_layer(number, 25)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    labels[shape.text_string] = (layer_name, shape.text_dpos.x, shape.text_dpos.y)
        assert set(labels) == set(ports)
        for port, (layer_name, x, y) in labels.items():
            assert any(layer == layer_name and r[0] - 1e-6 <= x <= r[2] + 1e-6 and r[1] - 1e-6 <= y <= r[3] + 1e-6
                       for layer, r in pins[port]), port


# SECOND SIMULATION OF THE CAPACITANCES
def test_capacitances_against_ngspice(tmp_path, ngspice):
    models = ngspice.models
    ports = TERM_ARRAY.ports
    frequency = 1e6

    # every top plate driven at once; the plates of one capacitor are no other's
    sources = []
    for port in ports:
        drive = "ac 1" if port.endswith("_top") else "ac 0"
        sources.append(f"V{port} {port} 0 dc 0 {drive}")
    prints = " ".join(f"mag(i(V{name}_top))" for name in TERM_ARRAY.names)
    deck = tmp_path / "array.sp"
    deck.write_text("\n".join([
        "capacitance of each capacitor of the termination array at cap typ, 27 C",
        f".lib {models}/cornerCAP.lib cap_typ",
        TERM_ARRAY.spice(),
        f"X1 {' '.join(ports)} {TERM_ARRAY.name}",
        *sources,
        ".control",
        "set num_threads=1",
        f"ac lin 1 {frequency:g} {frequency:g}",
        f"print {prints}",
        ".endc",
        ".end",
    ]))
    result = ngspice.run(deck)
    unit = TERM_ARRAY.unit_farads()
    for name, count in TERM:
        found = re.search(rf"mag\(i\(v{name}_top\)\)\s*=\s*([-+0-9.eE]+)", result.stdout)
        assert found, result.stdout + result.stderr
        simulated = float(found.group(1)) / (2 * 3.141592653589793 * frequency)
        assert simulated == pytest.approx(count * unit, rel=0.01), name


def test_units_on_a_regular_grid_and_dummies_on_the_ring(built):
    import klayout.db as db

    paths = built[TERM_ARRAY.name]
    layout = db.Layout()
    layout.read(str(paths["gds"]))
    cell = layout.cell(TERM_ARRAY.name)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(spec):
        return extractor.make_layer(layout.layer(*spec), f"l{spec[0]}_{spec[1]}")

    # conductors from Metal1 up, with the MIM itself as the top plate under Vmim
    m1, v1, m2, v2, m3, v3, m4, v4, m5 = (layer(s) for s in ((8, 0), (19, 0), (10, 0), (29, 0), (30, 0),
                                                              (49, 0), (50, 0), (66, 0), (67, 0)))
    tv1, tm1, tv2, tm2, mim, vmim = (layer(s) for s in ((125, 0), (126, 0), (133, 0), (134, 0), (36, 0), (129, 0)))
    chain = [m1, v1, m2, v2, m3, v3, m4, v4, m5, tv1, tm1, tv2, tm2]
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(lower)
        extractor.connect(lower, upper)
    extractor.connect(tm2)
    for piece in (mim, vmim):
        extractor.connect(piece)
    extractor.connect(mim, vmim)
    extractor.connect(vmim, tm1)
    extractor.extract_netlist()

    def net(region, x, y):
        found = extractor.probe_net(region, db.DPoint(x, y))
        return None if found is None else found.cluster_id

    # MIM units on the pitch grid, in the placement's order
    grid = TERM_ARRAY.placement()
    px, py = TERM_ARRAY.pitch()
    mims = sorted((b.left * layout.dbu, b.bottom * layout.dbu)
                  for b in (p.bbox() for p in db.Region(cell.begin_shapes_rec(layout.layer(36, 0))).each()))
    expected = sorted((c * px, r * py) for r in range(len(grid)) for c in range(len(grid[0])))
    assert len(mims) == len(expected)
    for (x, y), (ex, ey) in zip(mims, expected):
        assert (x - mims[0][0], y - mims[0][1]) == pytest.approx((ex, ey))

    ring_net = net(m1, 0.25, cell.dbbox().height() / 2)
    assert ring_net is not None
    unit = TERM_ARRAY.unit
    x0, y0 = mims[0]
    plates = {}
    for r, row in enumerate(grid):
        for c, who in enumerate(row):
            x, y = x0 + c * px + unit / 2, y0 + r * py + unit / 2
            plates[(r, c)] = (who, net(mim, x, y), net(m5, x, y))
    for (r, c), (who, top, bottom) in plates.items():
        assert top is not None and bottom is not None
        if who is DUMMY:
            assert top == bottom == ring_net, (r, c)
        else:
            assert ring_net not in (top, bottom) and top != bottom, (r, c)
    # one net per plate of each capacitor
    for name, _ in TERM:
        tops = {t for who, t, _ in plates.values() if who == name}
        bottoms = {b for who, _, b in plates.values() if who == name}
        assert len(tops) == 1 and len(bottoms) == 1, name


@pytest.mark.parametrize("unit", [2.4, 2.5, 3.6, 5.03, 7.77, 25.0])
def test_pad_inset_matches_the_pcell(unit):
    from cistermcells import kit
    from cistermcells.library.cap_array import _pad_inset

    layout = kit.new_layout()
    size = f"{unit}u"
    device = layout.create_cell("cmim", "SG13_dev", {"w": size, "l": size})
    pad = device.dbbox_per_layer(layout.layer(*TOPMETAL1))
    metal5 = device.dbbox_per_layer(layout.layer(*METAL5))
    assert pad.left == pytest.approx(_pad_inset(unit)) and pad.bottom == pytest.approx(_pad_inset(unit))
    assert pad.right == pytest.approx(unit - _pad_inset(unit))
    assert metal5.left == pytest.approx(-0.6) and metal5.right == pytest.approx(unit + 0.6)


# TAP RING CONTACTS
def _ring_contacts(width, height):
    import klayout.db as db

    from cistermcells.library.geometry import Canvas, tap_ring

    layout = kit.new_layout()
    cell = layout.create_cell("ring")
    tap_ring(Canvas(layout, cell), 0.0, 0.0, width, height)
    contacts = db.Region(cell.shapes(layout.layer(*kit.CONT)))
    return contacts, layout.dbu


@pytest.mark.parametrize("width", [round(4.0 + 0.005 * i, 3) for i in range(0, 73)])
def test_tap_ring_contacts_keep_their_size(width):
    # sides of 4 um to 4.36 um, one contact pitch, take every step of the 0.005 um grid
    from cistermcells.library.geometry import CONT_SIZE, CONT_SPACE

    contacts, dbu = _ring_contacts(width, width + 0.12)
    size = round(CONT_SIZE / dbu)
    assert contacts.count() > 0
    for box in (polygon.bbox() for polygon in contacts.each()):
        assert (box.width(), box.height()) == (size, size), box
    assert contacts.space_check(round(CONT_SPACE / dbu)).count() == 0


def test_tap_ring_spacing_check_sees_a_contact_just_too_near():
    import klayout.db as db

    from cistermcells.library.geometry import CONT_SPACE

    contacts, dbu = _ring_contacts(4.0, 4.0)
    box = next(iter(contacts.each())).bbox()
    near = db.Box(box.right + round(CONT_SPACE / dbu) - 1, box.bottom, box.right + round(CONT_SPACE / dbu) - 1
                  + box.width(), box.top)
    assert (contacts + db.Region(near)).space_check(round(CONT_SPACE / dbu)).count() > 0


# OWN-WIRING TRIMS
@pytest.mark.parametrize("trims", [
    {"c1": 0.61},  # shorter than a landing
    {"c1": 4.41},  # past the longest
    {"c2": (16, 0.61, 2)},  # a finger too short for its TopVia1
    {"c2": (16, 4.41, 2)},
    {"c2": (-1, 1.0, 2)},
    {"c2": (17, 1.0, 2)},  # more bridges than stacked places
    {"c2": (16, 1.0, 17)},  # more fingers than stacked places
])
def test_unusable_trims_are_refused(monkeypatch, trims):
    from cistermcells.library import cap_array

    monkeypatch.setitem(cap_array.OWN_TRIMS, TERM_ARRAY.name, trims)
    with pytest.raises(RuntimeError, match=r"trim of|places between stacked units"):
        TERM_ARRAY.draw(kit.new_layout())


def test_trims_at_their_limits_are_drawn(monkeypatch):
    from cistermcells.library import cap_array

    monkeypatch.setitem(cap_array.OWN_TRIMS, TERM_ARRAY.name, {"c1": 0.62, "cq": 4.4, "c2": (16, 4.4, 16),
                                                               "ch": (0, 0.62, 1)})
    cell, _ = TERM_ARRAY.draw(kit.new_layout())
    assert cell is not None
