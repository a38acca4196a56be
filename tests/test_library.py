import re

import pytest

from cistermcells.build import INPUT_ARRAY, LOAD_STRING
from cistermcells.library import HbtPair, ResistorString
from cistermcells.library.views import write_views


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


# ROW ORDER
def _centroid(row, role):
    places = [i for i, r in enumerate(row) if r == role]
    return sum(places) / len(places)


@pytest.mark.parametrize("units, replica", [(2, 0), (2, 2), (4, 2), (4, 4), (6, 2)])
def test_row_is_common_centroid(units, replica):
    row = HbtPair(units=units, replica=replica, dummies=1).row()
    assert row[0] == row[-1] == "d"
    assert row.count("a") == row.count("b") == units
    assert row.count("r") == replica
    centre = (len(row) - 1) / 2
    for role in ("a", "b", "r")[: 3 if replica else 2]:
        assert _centroid(row, role) == pytest.approx(centre)


# SCHEMATIC
def test_input_array_netlist():
    text = INPUT_ARRAY.spice()
    assert f".subckt {INPUT_ARRAY.name} ca ba ea cb bb eb cr br er sub" in text
    devices = [line for line in text.splitlines() if line.startswith("XQ")]
    assert len(devices) == 2 * INPUT_ARRAY.units + INPUT_ARRAY.replica + 2 * INPUT_ARRAY.dummies
    assert sum(line.startswith(f"XQ{i} sub sub sub sub") for i, line in enumerate(devices)) == 2
    assert all("Nx=1 le=0.9u we=0.07u" in line for line in devices)
    assert not re.search(r"\bm=", text)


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
    return {p.name: write_views(p, out / "gds", out / "spice", out / "lef") for p in (INPUT_ARRAY, LOAD_STRING)}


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
