import os
import subprocess
import sys

import klayout.db as db
import pytest

from cistermcells import kit
from cistermcells.blocks.goc_term import SWITCH_OUT_16, SWITCH_X
from cistermcells.build import BASE_CURRENT_MIRROR, INPUT_ARRAY, LOAD_STRING, OUTPUT_MIRROR, TERM_ARRAY
from cistermcells.checks import rings
from cistermcells.library import HbtPair, MosMirror, ResistorString
from cistermcells.library.cap_array import DUMMY, PLATE_MARGIN, TOPMETAL_WIDTH
from cistermcells.library.geometry import PSD_OVER_ACTIV, RING_WIDTH
from cistermcells.library.resistor_string import PAD
from cistermcells.library.views import write_views

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "ring_check")
KINDS = ["hbt", "resistor", "ptat"]
# the 1:24 PTAT pair and the split-gate input pairs of the bias loops
SPLIT_PAIRS = {kind: MosMirror(device=device, branches=(("a", 4), ("b", 4)), w=10.0, l=2.0, order="common_centroid",
                               gates="split") for kind, device in (("split", "nmos"), ("psplit", "pmos"))}
PRIMITIVES = {"hbt": INPUT_ARRAY, "resistor": LOAD_STRING, "mirror": OUTPUT_MIRROR, "pmirror": BASE_CURRENT_MIRROR,
              "switch": SWITCH_X, "cmos": SWITCH_OUT_16, "array": TERM_ARRAY,
              "ptat": HbtPair(units=1, ratio=24, dummies=1), **SPLIT_PAIRS}
MOS = ["mirror", "pmirror", "split", "psplit"]
DEVICE_MARGIN = 0.8  # um around TRANS, enough to take the npn13G2's own ring


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("views")
    paths = {}
    for kind, primitive in PRIMITIVES.items():
        paths[kind] = str(write_views(primitive, out / "gds", out / "spice", out / "lef")["gds"])
    return paths


def _check(path):
    passed, lines = rings.check_file(str(path))
    return passed, "\n".join(lines)


def _edited_copy(source, target, edit):
    layout = db.Layout()
    layout.read(source)
    edit(layout, layout.top_cell())
    layout.write(str(target))
    return target


def _row(layout, cell):
    """Device areas left to right: TRANS, or the rppd body with its contact heads."""
    hbt = cell.name.startswith("hbt_pair_")
    bodies = db.Region(cell.shapes(layout.layer(*(kit.TRANS if hbt else kit.POLYRES))))
    heads = 0 if hbt else round(PAD[1] / layout.dbu)
    return sorted((body.bbox().enlarged(0, heads) for body in bodies.each()), key=lambda box: box.center().x)


def _lowest_terminal(layout, cell, device):
    metal1 = db.Region(cell.shapes(layout.layer(*kit.METAL1))) & db.Region(device)
    return min((piece.bbox() for piece in metal1.each()), key=lambda box: box.bottom)


def _inside(layout, cell, area):
    """(shapes, shape) for every shape whose box lies inside the area."""
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        for shape in [s for s in shapes.each_overlapping(area) if s.bbox().inside(area)]:
            yield shapes, shape


def _cut(layout, cell, specs, slab):
    for spec in specs:
        shapes = cell.shapes(layout.layer(*spec))
        kept = db.Region(shapes) - slab
        shapes.clear()
        shapes.insert(kept)


# CLEAN CELLS
@pytest.mark.parametrize("kind", KINDS + MOS)
def test_clean_cell_passes(built, kind):
    passed, text = _check(built[kind])
    assert passed, text
    assert text.startswith("PASS ") and "dummies 1 left and 1 right" in text


def test_mirror_rows_are_counted(built):
    assert _check(built["mirror"])[1].endswith(
        "ptap ring closed around 28 nmos devices, dummies 1 left and 1 right in each of 2 rows")
    assert _check(built["pmirror"])[1].endswith("ntap ring closed around 8 pmos devices, dummies 1 left and 1 right")
    assert _check(built["split"])[1].endswith("ptap ring closed around 10 nmos devices, dummies 1 left and 1 right")
    assert _check(built["psplit"])[1].endswith("ntap ring closed around 10 pmos devices, dummies 1 left and 1 right")
    assert _check(built["ptat"])[1].endswith("ptap ring closed around 27 npn13G2 devices, dummies 1 left and 1 right")


def _drawn_in_parent(primitive, path):
    """The primitive as drawn, kit PCells unflattened, placed in another cell."""
    layout = kit.new_layout()
    cell, _ = primitive.draw(layout)
    parent = layout.create_cell("chip_top")
    parent.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(100.0, 50.0)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("kind", KINDS)
def test_cell_is_checked_through_its_hierarchy(kind, tmp_path):
    passed, text = _check(_drawn_in_parent(PRIMITIVES[kind], tmp_path / "hierarchy.gds"))
    assert passed, text
    assert len(text.splitlines()) == 1 and PRIMITIVES[kind].name in text


@pytest.mark.parametrize("primitive", [HbtPair(units=2, replica=0, dummies=2),
                                       ResistorString(segments=3, w=1.0, l=5.0, dummies=2)])
def test_two_dummies_at_each_end_pass(primitive, tmp_path):
    passed, text = _check(_drawn_in_parent(primitive, tmp_path / "two.gds"))
    assert passed, text
    assert "dummies 2 left and 2 right" in text


def test_command_line(built, tmp_path):
    command = [sys.executable, "-m", "cistermcells.checks.rings"]
    result = subprocess.run(command + list(built.values()), cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(result.stdout.splitlines()) == len(built)

    missing = str(tmp_path / "absent.gds")
    result = subprocess.run(command + [built["hbt"], missing], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout.splitlines()[0].startswith("PASS ")
    assert result.stdout.splitlines()[1] == f"FAIL {missing}: no such file"


# RING
def _cut_left_side(layout, cell):
    box = cell.dbbox()
    middle = box.center().y
    slab = db.DBox(box.left - 0.1, middle - 1.0, box.left + RING_WIDTH + 2 * PSD_OVER_ACTIV + 0.05, middle + 1.0)
    _cut(layout, cell, (kit.ACTIV, kit.PSD, kit.METAL1, kit.CONT), db.Region(slab.to_itype(layout.dbu)))


@pytest.mark.parametrize("kind", KINDS)
def test_open_ring_fails(built, kind, tmp_path):
    passed, text = _check(_edited_copy(built[kind], tmp_path / "open.gds", _cut_left_side))
    assert not passed
    assert "no tap ring" in text


def _copy_device_outside(layout, cell):
    area = _row(layout, cell)[-1].enlarged(round(DEVICE_MARGIN / layout.dbu))
    shift = db.Trans(cell.bbox().width() + round(2.0 / layout.dbu), 0)
    for shapes, shape in list(_inside(layout, cell, area)):
        shapes.insert(shape, shift)


@pytest.mark.parametrize("kind, devices", [("hbt", "9 npn13G2"), ("resistor", "15 rppd"), ("ptat", "28 npn13G2")])
def test_device_outside_ring_fails(built, kind, devices, tmp_path):
    passed, text = _check(_edited_copy(built[kind], tmp_path / "outside.gds", _copy_device_outside))
    assert not passed
    assert f"no tap ring (Activ and pSD with Cont) is closed around the {devices} devices" in text


# DUMMIES
def _remove_end_device(end):
    def edit(layout, cell):
        row = _row(layout, cell)
        area = (row[0] if end == "left" else row[-1]).enlarged(round(DEVICE_MARGIN / layout.dbu))
        for shapes, shape in list(_inside(layout, cell, area)):
            shapes.erase(shape)
    return edit


def _cut_left_dummy_below(layout, cell):
    device = _row(layout, cell)[0]
    slab = db.Region(db.Box(device.left, round(0.7 / layout.dbu), device.right,
                            _lowest_terminal(layout, cell, device).bottom - round(0.1 / layout.dbu)))
    _cut(layout, cell, (kit.METAL1, kit.METAL2), slab)


def _short_second_device_to_ring(layout, cell):
    terminal = _lowest_terminal(layout, cell, _row(layout, cell)[1])
    x, step = terminal.center().x, round(0.1 / layout.dbu)
    cell.shapes(layout.layer(*kit.METAL1)).insert(db.Box(x - step, step, x + step, terminal.bottom + step))


@pytest.mark.parametrize("end, other", [("left", "right"), ("right", "left")])
@pytest.mark.parametrize("kind", KINDS)
def test_missing_dummy_fails(built, kind, end, other, tmp_path):
    copy = _edited_copy(built[kind], tmp_path / f"no_{end}_dummy.gds", _remove_end_device(end))
    counts = []
    for path in (built[kind], copy):
        layout = db.Layout()
        layout.read(str(path))
        counts.append(len(_row(layout, layout.top_cell())))
    assert counts[0] - counts[1] == 1

    passed, text = _check(copy)
    assert not passed
    assert f"{end} end device" in text and "is not a dummy" in text
    assert f"{other} end device" not in text
    assert "no tap ring" not in text


@pytest.mark.parametrize("kind, tied", [("hbt", "2 of 3"), ("resistor", "1 of 2"), ("ptat", "2 of 3")])
def test_partly_tied_dummy_fails(built, kind, tied, tmp_path):
    passed, text = _check(_edited_copy(built[kind], tmp_path / "loose.gds", _cut_left_dummy_below))
    assert not passed
    assert "left end device at x = " in text and f"is not a dummy ({tied} terminals on the ring net)" in text


@pytest.mark.parametrize("end", ["left", "right"])
def test_ptat_row_without_end_dummy_fails(built, end, tmp_path):
    copy = _edited_copy(built["ptat"], tmp_path / "ptat_short.gds", _remove_end_device(end))
    layout = db.Layout()
    layout.read(str(copy))
    row = _row(layout, layout.top_cell())
    assert len(row) == 26
    centre = (row[0] if end == "left" else row[-1]).center()

    passed, text = _check(copy)
    assert not passed
    findings = text.splitlines()[1:]
    assert len(findings) == 1, text
    assert findings[0].endswith(f"{end} end device at x = {centre.x * layout.dbu:.2f}, "
                                f"y = {centre.y * layout.dbu:.2f} um is not a dummy "
                                f"(0 of 3 terminals on the ring net)"), text


@pytest.mark.parametrize("kind", KINDS)
def test_active_device_on_ring_fails(built, kind, tmp_path):
    passed, text = _check(_edited_copy(built[kind], tmp_path / "short.gds", _short_second_device_to_ring))
    assert not passed
    assert "active device at x = " in text and "has a terminal on the ring net" in text
    assert "end device" not in text


# CHECKS THAT CANNOT RUN
def test_missing_file_fails(tmp_path):
    passed, text = _check(tmp_path / "absent.gds")
    assert not passed
    assert text == f"FAIL {tmp_path / 'absent.gds'}: no such file"


def _truncated(source, target):
    data = open(source, "rb").read()
    target.write_bytes(data[: len(data) // 2])
    return target


@pytest.mark.parametrize("case", ["text", "truncated"])
def test_garbled_file_fails(built, case, tmp_path):
    path = os.path.join(CASES, "garbled.gds") if case == "text" else _truncated(built["hbt"], tmp_path / "cut.gds")
    passed, text = _check(path)
    assert not passed
    assert text.startswith(f"FAIL {path}: cannot read")


def test_no_library_cell_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("bandgap_core")
    cell.shapes(layout.layer(*kit.METAL1)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "other.gds"
    layout.write(str(path))
    passed, text = _check(path)
    assert not passed
    assert "no cell whose name starts with hbt_pair_, resistor_string_, mos_mirror_" in text


@pytest.mark.parametrize("kind", KINDS)
def test_cell_without_devices_fails(built, kind, tmp_path):
    def strip(layout, cell):
        for spec in (kit.TRANS, kit.POLYRES):
            cell.shapes(layout.layer(*spec)).clear()

    passed, text = _check(_edited_copy(built[kind], tmp_path / "empty.gds", strip))
    assert not passed
    assert "device found" in text


# FOOTPRINT MARGIN
def test_ring_inside_the_footprint_margin_fails(tmp_path, monkeypatch):
    """A string whose ring lies 0.4 to 0.9 um from its bars, inside the 1.0 um margin, fails on that alone."""
    from cistermcells.library import resistor_string

    monkeypatch.setattr(resistor_string, "CLEARANCE", 0.2)
    primitive = ResistorString(segments=3, w=1.0, l=5.0, dummies=1)
    path = _drawn_in_parent(primitive, tmp_path / "tight.gds")
    passed, text = _check(path)
    assert not passed
    assert text.endswith("no tap ring (Activ and pSD with Cont) is closed around the 5 rppd devices")

    monkeypatch.setattr(rings, "FOOTPRINT_MARGIN", 0.3)
    passed, text = _check(path)
    assert passed, text


# MIRROR ROWS
def _mos_rows(layout, cell):
    """Transistor diffusions (Activ under a gate), grouped into rows bottom to top, each left to right."""
    activ = db.Region(cell.shapes(layout.layer(*kit.ACTIV))).merged()
    gates = db.Region(cell.shapes(layout.layer(*kit.GATPOLY)))
    islands = sorted((island.bbox() for island in activ.interacting(gates & activ).each()),
                     key=lambda box: (box.bottom, box.left))
    grouped = []
    for box in islands:
        if grouped and box.bottom < grouped[-1][0].top:
            grouped[-1].append(box)
        else:
            grouped.append([box])
    return [sorted(row, key=lambda box: box.left) for row in grouped]


def _remove_unit(row, end):
    """Remove a unit with its gate contact and straps, but not the buses or the ring."""
    def edit(layout, cell):
        unit = _mos_rows(layout, cell)[row][0 if end == "left" else -1]
        area = unit.enlarged(round(0.3 / layout.dbu), round(0.6 / layout.dbu))
        for shapes, shape in list(_inside(layout, cell, area)):
            shapes.erase(shape)
    return edit


@pytest.mark.parametrize("kind, row, end", [("mirror", 1, "right"), ("mirror", 0, "left"),
                                            ("pmirror", 0, "right"), ("split", 0, "left"), ("split", 0, "right"),
                                            ("psplit", 0, "left")])
def test_mirror_row_without_end_dummy_fails(built, kind, row, end, tmp_path):
    copy = _edited_copy(built[kind], tmp_path / "short_row.gds", _remove_unit(row, end))
    layout = db.Layout()
    layout.read(str(copy))
    after = _mos_rows(layout, layout.top_cell())
    layout = db.Layout()
    layout.read(built[kind])
    before = _mos_rows(layout, layout.top_cell())
    assert [len(r) for r in before][row] - [len(r) for r in after][row] == 1
    assert sum(map(len, before)) - sum(map(len, after)) == 1

    passed, text = _check(copy)
    assert not passed
    findings = [line for line in text.splitlines()[1:]]
    assert len(findings) == 1, text
    assert f"{end} end device at " in findings[0] and "is not a dummy (0 of 3 terminals on the ring net)" in findings[0]


def _tie_second_unit_gate_to_ring(layout, cell):
    """A Metal1 strap from the gate pad of the second unit in the lower row down into the ring."""
    unit = _mos_rows(layout, cell)[0][1]
    metal1 = db.Region(cell.shapes(layout.layer(*kit.METAL1)))
    below = db.Box(unit.left, unit.bottom - round(0.6 / layout.dbu), unit.right, unit.bottom)
    pad = min((piece.bbox() for piece in (metal1 & db.Region(below)).each()), key=lambda box: box.bottom)
    x, step = pad.center().x, round(0.08 / layout.dbu)
    cell.shapes(layout.layer(*kit.METAL1)).insert(db.Box(x - step, round(0.1 / layout.dbu), x + step, pad.top))


@pytest.mark.parametrize("kind", MOS)
def test_mirror_unit_on_ring_fails(built, kind, tmp_path):
    passed, text = _check(_edited_copy(built[kind], tmp_path / "tied.gds", _tie_second_unit_gate_to_ring))
    assert not passed
    assert "active device at " in text and "has a terminal on the ring net" in text


# SWITCH DUMMIES
def test_clean_switches_pass(built):
    assert _check(built["switch"])[1].endswith(
        "ntap ring closed around 3 pmos devices, 1 switch device(s), each between two half-size dummies")
    assert _check(built["cmos"])[1].endswith("ntap ring and ptap ring closed around 6 nmos and 6 pmos devices, "
                                             "4 switch device(s), each between two half-size dummies")


@pytest.mark.parametrize("kind, end, side", [("switch", "left", "left"), ("switch", "right", "right"),
                                             ("cmos", "left", "left")])
def test_switch_without_one_dummy_fails(built, kind, end, side, tmp_path):
    copy = _edited_copy(built[kind], tmp_path / "one_dummy.gds", _remove_unit(0, end))
    passed, text = _check(copy)
    assert not passed
    findings = text.splitlines()[1:]
    assert len(findings) == 1, text
    assert findings[0].endswith(f"has no device on its {side}")


# ARRAY DUMMY RING
def _units(layout, cell):
    """MIM boxes of the flat array by (column, row)."""
    boxes = [shape.dbbox() for shape in cell.shapes(layout.layer(*kit.MIM)).each()]
    xs = sorted({round(box.center().x, 3) for box in boxes})
    ys = sorted({round(box.center().y, 3) for box in boxes})
    return {(xs.index(round(box.center().x, 3)), ys.index(round(box.center().y, 3))): box for box in boxes}


def _term_grid():
    """(rows, columns, ring units, inner dummies) of the termination's array, ring included."""
    rows, columns = TERM_ARRAY.grid()
    active = sum(count for _, count in TERM_ARRAY.capacitors)
    return rows + 2, columns + 2, 2 * (rows + 2) + 2 * columns, rows * columns - active


def test_clean_array_passes(built):
    passed, text = _check(built["array"])
    assert passed, text
    rows, columns, ring, inner = _term_grid()
    assert text.endswith(f"ptap ring closed around {rows * columns} cap_cmim devices, dummy ring of {ring} units "
                         f"around 162 active units and {inner} inner dummies on a {columns} x {rows} grid")


def _remove_ring_unit(layout, cell):
    """Delete the MIM, its Vmim and its pad of the middle unit in the bottom row, and leave its wiring."""
    units = _units(layout, cell)
    columns = max(c for c, _ in units) + 1
    box = units[(columns // 2, 0)]
    area = box.to_itype(layout.dbu)
    for shapes, shape in list(_inside(layout, cell, area)):
        shapes.erase(shape)
    return box


def test_array_without_one_ring_unit_fails(built, tmp_path):
    layout = db.Layout()
    layout.read(built["array"])
    units = _units(layout, layout.top_cell())
    rows, columns, _, _ = _term_grid()
    assert len(units) == rows * columns
    gone = units[(columns // 2, 0)]
    copy = _edited_copy(built["array"], tmp_path / "open_ring.gds", _remove_ring_unit)
    layout = db.Layout()
    layout.read(str(copy))
    assert len(_units(layout, layout.top_cell())) == rows * columns - 1
    passed, text = _check(copy)
    assert not passed
    findings = text.splitlines()[1:]
    assert len(findings) == 1, text
    x, y = gone.center().x, gone.center().y
    assert findings[0].endswith(f"dummy ring has no unit at x = {x:.2f}, y = {y:.2f} um"), text


def _dummy_to_signal(layout, cell):
    """Cut a left-column dummy's top plate from its bottom plate, and strap it to the active unit beside it."""
    grid = TERM_ARRAY.placement()
    row = next(r for r in range(1, len(grid) - 1) if grid[r][1] is not DUMMY)
    units = _units(layout, cell)
    dummy, active = units[(0, row)], units[(1, row)]
    vias = cell.shapes(layout.layer(*kit.TOPVIA1))
    cut = [shape for shape in vias.each() if shape.dbbox().inside(dummy.enlarged(PLATE_MARGIN, PLATE_MARGIN))]
    assert len(cut) == 1
    vias.erase(cut[0])
    y = dummy.center().y
    cell.shapes(layout.layer(*kit.TOPMETAL1)).insert(
        db.DBox(dummy.center().x, y - TOPMETAL_WIDTH / 2, active.center().x, y + TOPMETAL_WIDTH / 2))


def test_array_dummy_on_signal_net_fails(built, tmp_path):
    passed, text = _check(_edited_copy(built["array"], tmp_path / "dummy_on_signal.gds", _dummy_to_signal))
    assert not passed
    findings = text.splitlines()[1:]
    assert len(findings) == 1, text
    assert "ring unit at " in findings[0] and findings[0].endswith(
        "is not a dummy (1 of 2 plates on the ring net)"), text
