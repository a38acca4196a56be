import dataclasses
import os
import re
import sys
from dataclasses import dataclass

import klayout.db as db
import pytest

from cistermcells import build, kit
from cistermcells.blocks import Block, Instance
from cistermcells.blocks import block as blocks
from cistermcells.blocks.pg_amp import PG_AMP
from cistermcells.library import CapArray, HbtPair, MosMirror, ResistorString
from cistermcells.library.geometry import Canvas
from cistermcells.library.views import write_views

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "block"))
from toy import TOY  # noqa: E402

OUTLINE = (189, 0)  # prBoundary, only to give a stub cell its size
STRING = ResistorString(segments=2, w=1.0, l=5.0)
PAIR = HbtPair(units=2)
MIRROR = MosMirror(device="pmos")


# STUB CELLS
@dataclass(frozen=True)
class Stub:
    """A cell of bare metal: pins as (port, metal, box), other metal as (metal, box), an outline box."""

    name: str
    pins: tuple
    metal: tuple = ()
    outline: tuple = (0.0, 0.0, 10.0, 5.0)

    @property
    def ports(self):
        found = []
        for port, _, _ in self.pins:
            if port not in found:
                found.append(port)
        return found

    def spice(self):
        return f".subckt {self.name} {' '.join(self.ports)}\n.ends {self.name}\n"

    def draw(self, layout):
        cell = layout.create_cell(self.name)
        canvas = Canvas(layout, cell)
        canvas.box(OUTLINE, *self.outline)
        pins = []
        for port, metal, box in self.pins:
            canvas.box(metal, *box)
            pins.append((port, "SIGNAL", metal, box))
        for metal, box in self.metal:
            canvas.box(metal, *box)
        return cell, pins


def _stub_block(bottom, top=None, ports=None):
    """A block of one stub on the bottom shelf and optionally one on top; every port is a block port."""
    instances = [Instance("low", bottom, tuple((p, p) for p in bottom.ports))]
    if top is not None:
        instances.append(Instance("high", top, tuple((p, p) for p in top.ports)))
    nets = ports or sorted({p for i in instances for p in i.ordered_nets()})
    return Block("stub_block", tuple(nets), (("low",), ("high",) if top else ()), tuple(instances))


def _narrow(port, x, y=2.0, metal=kit.METAL2):
    """A pin that admits one access place only, at (x, y)."""
    half = blocks.INSET
    return (port, metal, (x - half, y - half, x + half, y + half))


# INSTANCE AND BLOCK CHECKS
def _string(name="r1", **nets):
    pairs = {"a": "na", "b": "nb", "sub": "vss"}
    pairs.update(nets)
    return Instance(name, STRING, tuple(pairs.items()))


@pytest.mark.parametrize("nets, message", [
    ((("a", "x"), ("b", "y")), r"port\(s\) sub .* not mapped"),
    ((("a", "x"), ("b", "y"), ("sub", "vss"), ("c", "z")), r"'c' is no port"),
    ((("a", "x"), ("a", "y"), ("b", "y"), ("sub", "vss")), r"port a is mapped twice"),
    ((("a", "x"), ("b",), ("sub", "vss")), r".* is not a \(port, net\) pair"),
    ((("a", "x"), ("b", "two words"), ("sub", "vss")), r".* on port b is not a net name"),
    ({"a": "x"}, r"must be \(port, net\) pairs"),
])
def test_instance_refuses(nets, message):
    with pytest.raises(ValueError, match=rf"^nets: r1: {message}"):
        Instance("r1", STRING, nets)


def test_instance_refuses_a_bad_name():
    with pytest.raises(ValueError, match=r"^name: '1r'"):
        Instance("1r", STRING, (("a", "x"), ("b", "y"), ("sub", "vss")))


def test_instance_keeps_the_port_order():
    instance = Instance("r1", STRING, (("sub", "vss"), ("b", "y"), ("a", "x")))
    assert instance.ordered_nets() == ["x", "y", "vss"]


def _two_strings(**changes):
    fields = {"name": "pair_of_strings", "ports": ("na", "nc", "vss"),
              "shelves": (("r1",), ("r2",)),
              "instances": (_string("r1", b="nb"), _string("r2", a="nb", b="nc")),
              "wide": ("vss",)}
    fields.update(changes)
    return Block(**fields)


def test_two_strings_are_a_block():
    assert _two_strings().nets() == ["na", "nc", "vss", "nb"]


@pytest.mark.parametrize("changes, message", [
    ({"shelves": (("r1",), ())}, r"^shelves: no shelf holds r2"),
    ({"shelves": (("r1", "r2"), ("r2",))}, r"^shelves: more than one place holds r2"),
    ({"shelves": (("r1", "r1"), ("r2",))}, r"^shelves: more than one place holds r1"),
    ({"shelves": (("r1", "r3"), ("r2",))}, r"^shelves: 'r3' is not an instance"),
    ({"shelves": (("r1",), ("r2",), ())}, r"^shelves: must be two tuples"),
    ({"ports": ("na", "nc", "vss", "vdd")}, r"^ports: no instance port is on vdd"),
    ({"ports": ("na", "nc", "vss", "na")}, r"^ports: more than one place holds na"),
    ({"ports": ("na", "vss")}, r"^nets: nc is no block port and reaches only r2\.b"),
    ({"wide": ("vdd",)}, r"^wide: 'vdd' is no net"),
    ({"instances": (_string("r1", b="nb"), _string("r1", a="nb", b="nc"))}, r"^instances: r1 appears twice"),
    ({"instances": ()}, r"^instances: a block needs at least one"),
    ({"name": "resistor_string_series2_w1_l5_d1"}, r"^name: .* also the name of the cell of r1"),
    ({"name": "two words"}, r"^name: 'two words'"),
])
def test_block_refuses(changes, message):
    with pytest.raises(ValueError, match=message):
        _two_strings(**changes)


def test_internal_net_on_two_ports_of_one_instance_is_accepted():
    tied = Instance("r1", STRING, (("a", "tie"), ("b", "tie"), ("sub", "vss")))
    Block("tied", ("vss",), (("r1",), ()), (tied,))


# INNER NETS
CASCODE = MosMirror(device="nmos", branches=(("ref", 1), ("out", 1)), w=2.0, l=1.0, cascode=True)


def _cascode_block(inner=("middle_ref", "middle_out"), **nets):
    pairs = {"g": "bias", "s": "vss", "dref": "bias", "dout": "out", "gc": "vcasc", "mref": "middle_ref",
             "mout": "middle_out", "sub": "vss"}
    pairs.update(nets)
    sink = Instance("sink", CASCODE, tuple(pairs.items()))
    return Block("inner_block", ("bias", "out", "vcasc", "vss"), (("sink",), ()), (sink,), inner=inner)


@pytest.mark.parametrize("changes, net", [
    ({"inner": ("nb",)}, "nb"),  # r1.b and r2.a
    ({"inner": ("na",)}, "na"),  # a block port
    ({"inner": ("ghost",)}, "ghost"),  # on no port
])
def test_inner_net_must_reach_exactly_one_port_and_be_no_block_port(changes, net):
    with pytest.raises(ValueError, match=rf"^inner: '{net}' must be no port and reach exactly one instance port"):
        _two_strings(**changes)


def test_inner_net_on_two_ports_of_one_instance_is_refused():
    with pytest.raises(ValueError, match=r"^inner: 'middle_ref' must be no port .*sink\.mref.*sink\.mout"):
        _cascode_block(mout="middle_ref", inner=("middle_ref",))


def test_unlisted_net_on_one_port_still_raises_beside_an_inner_net():
    with pytest.raises(ValueError, match=r"^nets: middle_out is no block port and reaches only sink\.mout"):
        _cascode_block(inner=("middle_ref",))


def test_inner_nets_get_no_access_place_and_no_track():
    block = _cascode_block()
    routing = block.route(kit.new_layout())
    assert sorted(a.port for a in routing.accesses) == sorted(set(CASCODE.ports) - {"mref", "mout"})
    assert not {a.net for a in routing.accesses} & set(block.inner)
    assert sorted(routing.tracks) == sorted(block.ports)
    assert not {net for row in routing.rows for net in row} & set(block.inner)
    assert "Xsink bias vss bias out vcasc middle_ref middle_out vss " in block.spice()


# SCHEMATIC
def test_spice_of_a_small_block():
    block = Block("amp_slice", ("inp", "out", "vss", "vdd"), (("r1", "r2", "q1"), ("m1",)), (
        _string("r1", a="inp", b="mid"),
        _string("r2", a="mid", b="out"),
        Instance("q1", PAIR, (("ca", "out"), ("ba", "inp"), ("ea", "vss"), ("cb", "vdd"), ("bb", "mid"),
                              ("eb", "vss"), ("sub", "vss"))),
        Instance("m1", MIRROR, (("g", "mid"), ("s", "vdd"), ("dref", "mid"), ("dout", "out"), ("well", "vdd"))),
    ))
    text = block.spice()
    lines = text.splitlines()
    assert lines[0] == "* generated by cistermcells.blocks.block"
    for primitive in (STRING, PAIR, MIRROR):
        assert len(re.findall(rf"^\.subckt {primitive.name} ", text, re.M)) == 1
        assert primitive.spice().strip() in text
    start = lines.index(".subckt amp_slice inp out vss vdd")
    assert lines[start + 1:] == [
        f"Xr1 inp mid vss {STRING.name}",
        f"Xr2 mid out vss {STRING.name}",
        f"Xq1 out inp vss vdd mid vss vss {PAIR.name}",
        f"Xm1 mid vdd mid out vdd {MIRROR.name}",
        ".ends amp_slice",
    ]
    assert text.index(f".ends {MIRROR.name}") < text.index(".subckt amp_slice")
    assert not re.search(r"\bm=", text)


# GEOMETRIC CHECKS OF THE ROUTING
def islands(layout, routing):
    """Nets met in each connected piece of the block's own Metal4, Via4 and Metal5, and pieces per net."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, routing.cell, []))
    layers = [extractor.make_layer(layout.layer(*spec), f"{spec[0]}_{spec[1]}")
              for spec in (kit.METAL4, kit.VIA4, kit.METAL5)]
    for lower, upper in zip(layers, layers[1:]):
        extractor.connect(lower)
        extractor.connect(lower, upper)
    extractor.connect(layers[-1])
    extractor.extract_netlist()

    def probe(layer, x, y):
        net = extractor.probe_net(layer, db.DPoint(x, y))
        assert net is not None, f"no routing at x = {x}, y = {y} um"
        return net.cluster_id

    found = []
    for access in routing.accesses:
        found.append((probe(layers[0], access.x, access.y), access.net))
    for net, (x1, x2, y, _) in routing.tracks.items():
        found.append((probe(layers[2], (x1 + x2) / 2, y), net))
    nets, pieces = {}, {}
    for piece, net in found:
        nets.setdefault(piece, set()).add(net)
        pieces.setdefault(net, set()).add(piece)
    return nets, pieces


def own_region(layout, cell, spec):
    return db.Region(cell.shapes(layout.layer(*spec))).merged()


def too_close(layout, cell, spec, space=blocks.METAL_SPACE):
    return own_region(layout, cell, spec).space_check(round(space / layout.dbu)).count()


@pytest.fixture(scope="module")
def toy():
    layout = kit.new_layout()
    return layout, TOY.route(layout)


def test_toy_routing_has_one_net_per_island(toy):
    layout, routing = toy
    nets, pieces = islands(layout, routing)
    assert all(len(found) == 1 for found in nets.values()), nets
    assert all(len(found) == 1 for found in pieces.values()), pieces
    assert set(pieces) == set(TOY.nets())


def test_toy_drops_and_tracks_keep_their_spaces(toy):
    layout, routing = toy
    for spec in (kit.METAL4, kit.METAL5):
        assert too_close(layout, routing.cell, spec) == 0
    assert own_region(layout, routing.cell, kit.VIA4).space_check(round(blocks.VIA_SPACE / layout.dbu)).count() == 0


def test_toy_drops_never_overlap(toy):
    layout, routing = toy
    drops = []
    for shape in routing.cell.shapes(layout.layer(*kit.METAL4)).each():
        drops.append(shape.dbbox())
    assert len(drops) == len(routing.accesses)
    for i, first in enumerate(drops):
        for second in drops[i + 1:]:
            assert not first.enlarged(blocks.METAL_SPACE, blocks.METAL_SPACE).overlaps(second)


def test_toy_has_one_access_per_port_and_distinct_places_per_cell(toy):
    _, routing = toy
    wanted = sorted((i.name, port) for i in TOY.instances for port, _ in i.nets)
    assert sorted((a.instance, a.port) for a in routing.accesses) == wanted
    for instance in TOY.instances:
        places = sorted(a.x for a in routing.accesses if a.instance == instance.name)
        assert all(b - a >= blocks.DROP_PITCH - 1e-6 for a, b in zip(places, places[1:]))


def test_toy_shelves_face_the_channel(toy):
    layout, routing = toy
    low, high = routing.channel
    children = {layout.cell(i.cell_index).name: i.dbbox() for i in routing.cell.each_inst()}
    for side, names in enumerate(TOY.shelves):
        boxes = sorted((children[TOY.instance(n).primitive.name] for n in names), key=lambda b: b.left)
        for box in boxes:
            edge = box.top if side == 0 else box.bottom
            assert edge == pytest.approx(low if side == 0 else high, abs=kit.GRID)
        for left, right in zip(boxes, boxes[1:]):
            assert right.left - left.right == pytest.approx(blocks.CELL_GAP, abs=kit.GRID)
    for _, _, y, width in routing.tracks.values():
        assert y - width / 2 >= low + blocks.CHANNEL_MARGIN - 1e-6
        assert y + width / 2 <= high - blocks.CHANNEL_MARGIN + 1e-6


def test_toy_ring_access_faces_the_channel(toy):
    _, routing = toy
    for access in routing.accesses:
        if access.port in ("sub", "well"):
            assert abs(access.y - routing.channel[access.shelf]) < 0.5, access


def test_island_check_finds_a_short_and_a_crowded_drop():
    layout = kit.new_layout()
    routing = TOY.route(layout)
    canvas = Canvas(layout, routing.cell)
    tracks = routing.tracks
    first, second = next((a, b) for a in tracks for b in tracks
                         if a != b and max(tracks[a][0], tracks[b][0]) + 0.5 < min(tracks[a][1], tracks[b][1]))
    x = max(tracks[first][0], tracks[second][0]) + 0.1
    canvas.box(kit.METAL5, x, tracks[first][2], x + 0.3, tracks[second][2])
    nets, _ = islands(layout, routing)
    assert any({first, second} <= found for found in nets.values())

    access = routing.accesses[0]
    canvas.box(kit.METAL4, access.x + 0.3, access.y - 1.0, access.x + 0.6, access.y + 1.0)
    assert too_close(layout, routing.cell, kit.METAL4) > 0


# VIEWS
def test_toy_views(tmp_path):
    paths = write_views(TOY, tmp_path / "gds", tmp_path / "spice", tmp_path / "lef")
    layout = db.Layout()
    layout.read(paths["gds"])
    top = layout.top_cell()
    # the block keeps each library cell as one flat child cell, which the ring check reads
    assert top.name == TOY.name
    children = {layout.cell(index).name for index in top.each_child_cell()}
    assert children == {i.primitive.name for i in TOY.instances}
    assert {c.name for c in layout.each_cell()} == children | {TOY.name}
    assert all(layout.cell(index).child_cells() == 0 for index in top.each_child_cell())
    labels = {}
    for spec in kit.LABELS.values():
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(spec, []).append(shape.text.string)
    assert sorted(labels) == [kit.METAL5_LABEL]
    assert sorted(labels[kit.METAL5_LABEL]) == sorted(TOY.ports)

    lef = open(paths["lef"]).read()
    pins = re.findall(r"PIN (\w+)\n.*?USE (\w+) ;\n    PORT\n      LAYER (\w+) ;", lef, re.S)
    assert [name for name, _, _ in pins] == list(TOY.ports)
    assert {layer for _, _, layer in pins} == {"Metal5"}
    uses = {name: use for name, use, _ in pins}
    assert (uses["vdd"], uses["vss"], uses["inp"]) == ("POWER", "GROUND", "SIGNAL")
    assert "OBS" in lef and "LAYER Metal4 ;" in lef
    assert open(paths["spice"]).read() == TOY.spice()


# ACCESS PLACES
def test_no_clear_access_raises():
    # a Metal2 sheet of another port lies over the whole Metal1 pin, so no Metal2 pad can clear it
    stub = Stub("covered", pins=(("a", kit.METAL1, (1.0, 1.0, 9.0, 1.5)),
                                 ("b", kit.METAL2, (0.5, 0.5, 9.5, 2.5))))
    with pytest.raises(RuntimeError, match=r"^low\.a: no clear access place on its 1 pin shape"):
        _stub_block(stub).route(kit.new_layout())


@pytest.mark.parametrize("spacing, fits", [(blocks.DROP_PITCH, True), (blocks.DROP_PITCH - kit.GRID, False)])
def test_access_places_keep_a_drop_pitch(spacing, fits):
    stub = Stub("close", pins=(_narrow("a", 3.0), _narrow("b", 3.0 + spacing)))
    block = _stub_block(stub)
    if fits:
        block.route(kit.new_layout())
    else:
        with pytest.raises(RuntimeError, match=r"^low\.b: no clear access place"):
            block.route(kit.new_layout())


@pytest.mark.parametrize("extra, fits", [(kit.GRID, True), (0.0, False)])
def test_pad_keeps_its_clearance(extra, fits):
    # a Metal1 pin's Metal2 pad (PAD_LENGTH tall) against a Metal2 bar above it
    top_of_pad = 2.0 + blocks.PAD_LENGTH / 2
    bar = (0.5, top_of_pad + blocks.CLEARANCE + extra, 9.5, top_of_pad + blocks.CLEARANCE + extra + 0.3)
    stub = Stub("crowded", pins=(_narrow("a", 3.0, metal=kit.METAL1),), metal=((kit.METAL2, bar),))
    block = _stub_block(stub)
    if fits:
        block.route(kit.new_layout())
    else:
        with pytest.raises(RuntimeError, match=r"^low\.a: no clear access place"):
            block.route(kit.new_layout())


def test_search_moves_along_the_pin_past_other_metal():
    stub = Stub("partly_covered", pins=(("a", kit.METAL1, (1.0, 1.0, 9.0, 1.5)),),
                metal=((kit.METAL2, (0.5, 0.5, 6.0, 2.5)),))
    routing = _stub_block(stub).route(kit.new_layout())
    (access,) = routing.accesses
    assert access.x - blocks.PAD_WIDTH / 2 > 6.0 + blocks.CLEARANCE


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("side", [0, 1])
def test_the_pin_shape_nearest_the_channel_is_taken(side, reverse):
    near_y, far_y = (4.0, 1.0) if side == 0 else (1.0, 4.0)
    shapes = [("a", kit.METAL2, (1.0, near_y - 0.15, 9.0, near_y + 0.15)),
              ("a", kit.METAL2, (1.0, far_y - 0.15, 9.0, far_y + 0.15))]
    stub = Stub("two_shapes", pins=tuple(shapes[::-1] if reverse else shapes))
    filler = Stub("filler", pins=(_narrow("a", 5.0),))
    block = _stub_block(stub, filler) if side == 0 else _stub_block(filler, stub)
    routing = block.route(kit.new_layout())
    own = next(a for a in routing.accesses if a.instance == ("low" if side == 0 else "high"))
    dy = routing.offsets[own.instance][1]
    assert own.y - dy == pytest.approx(near_y, abs=0.2)


def test_the_shortest_pin_chooses_its_access_place_first():
    # the long pin comes first in port order, and on its own it would take x = 3, the short pin's only place
    stub = Stub("short_and_long", pins=(("b", kit.METAL2, (1.0, 0.85, 5.0, 1.15)), _narrow("a", 3.0, y=3.0)))
    block = _stub_block(stub)
    routing = block.route(kit.new_layout())
    places = {a.port: a.x for a in routing.accesses}
    assert places["a"] == pytest.approx(3.0)
    assert abs(places["b"] - places["a"]) >= blocks.DROP_PITCH - 1e-6

    layout = kit.new_layout()
    instance = block.instance("low")
    footprint = blocks._Footprint.draw(layout, instance)
    long_first = footprint.access(instance, "b", "b", blocks.BOTTOM, 0.0, [], [], None)
    assert long_first.x == pytest.approx(3.0)
    with pytest.raises(RuntimeError, match=r"^low\.a: no clear access place"):
        footprint.access(instance, "a", "a", blocks.BOTTOM, 0.0, [long_first.x], [], None)


@pytest.mark.parametrize("metal", [kit.METAL4, kit.METAL5, kit.TOPMETAL1])
def test_cells_with_the_block_metals_are_refused(metal):
    stub = Stub("high_pin", pins=(("a", metal, (1.0, 1.0, 9.0, 1.5)),))
    with pytest.raises(ValueError, match=r"^shelves: low \(high_pin\) draws (Metal4|Metal5|TopMetal1), which"):
        _stub_block(stub).route(kit.new_layout())


def _alone(primitive, side):
    instance = Instance("cell", primitive, tuple((p, p) for p in primitive.ports))
    shelves = (("cell",), ()) if side == 0 else ((), ("cell",))
    return Block("alone", tuple(primitive.ports), shelves, (instance,))


@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("primitive", [c for c in build.CELLS if not isinstance(c, (CapArray, Block))],
                         ids=lambda c: c.name)
def test_every_library_cell_but_the_array_can_stand_on_a_shelf(primitive, side):
    layout = kit.new_layout()
    routing = _alone(primitive, side).route(layout)
    assert len(routing.accesses) == len(primitive.ports)
    for spec in (kit.METAL4, kit.METAL5):
        assert too_close(layout, routing.cell, spec) == 0


def test_a_block_with_top_exits_stands_only_on_the_bottom_shelf():
    amplifier = PG_AMP
    assert amplifier.exits == "top"
    with pytest.raises(ValueError, match=rf"^shelves: cell \({amplifier.name}\) draws the block's own metals and "
                                         rf"has no Metal4 pin for inp inn"):
        _alone(amplifier, 1).route(kit.new_layout())
    layout = kit.new_layout()
    routing = _alone(amplifier, 0).route(layout)
    assert len(routing.accesses) == len(amplifier.ports)
    assert all(access.level == 4 for access in routing.accesses)


def test_a_block_without_exits_is_refused_on_a_shelf():
    amplifier = PG_AMP
    closed = dataclasses.replace(amplifier, exits=None)
    with pytest.raises(ValueError, match=rf"^shelves: cell \({amplifier.name}\) draws (Via3|Metal4|Via4|Metal5).* "
                                         rf"no Metal4 pin on the top or bottom side"):
        _alone(closed, 0).route(kit.new_layout())


def test_termination_arrays_stand_only_on_the_bottom_shelf():
    for array in (build.TERM_ARRAY, build.CONV_ARRAY):
        with pytest.raises(ValueError, match=r"^shelves: cell \(cap_array_.*\) draws the block's own metals and has "
                                             r"no Metal4 pin for"):
            _alone(array, 1).route(kit.new_layout())
        layout = kit.new_layout()
        routing = _alone(array, 0).route(layout)
        assert len(routing.accesses) == len(array.ports)
        assert too_close(layout, routing.cell, kit.METAL4) == 0


# TRACKS
def test_nets_with_apart_spans_share_a_row():
    bottom = Stub("left_right", pins=(_narrow("a", 1.0), _narrow("b", 8.0)))
    top = Stub("left_right_top", pins=(_narrow("a", 2.0), _narrow("b", 9.0)))
    routing = _stub_block(bottom, top).route(kit.new_layout())
    assert routing.rows == [["a", "b"]]


def test_crossing_drops_order_the_tracks():
    # a top drop of b lies over the bottom drop of a, so b's track must lie above a's
    bottom = Stub("under", pins=(_narrow("a", 3.0), _narrow("b", 6.0)))
    top = Stub("over", pins=(_narrow("b", 3.0), _narrow("c", 8.0)))
    routing = _stub_block(bottom, top).route(kit.new_layout())
    assert routing.tracks["b"][2] > routing.tracks["a"][2]
    layout = kit.new_layout()
    routing = _stub_block(bottom, top).route(layout)
    assert too_close(layout, routing.cell, kit.METAL4) == 0


def test_crossing_cycle_raises():
    bottom = Stub("under", pins=(_narrow("a", 3.0), _narrow("b", 6.0)))
    top = Stub("over", pins=(_narrow("b", 3.0), _narrow("a", 6.0)))
    with pytest.raises(RuntimeError, match=r"drops of nets a b cross each other in a cycle"):
        _stub_block(bottom, top).route(kit.new_layout())


def test_wide_nets_get_wide_tracks():
    bottom = Stub("supplies", pins=(_narrow("vss", 2.0), _narrow("sig", 6.0)))
    top = Stub("supplies_top", pins=(_narrow("vss", 3.0), _narrow("sig", 7.0)))
    block = Block("wide_block", ("vss", "sig"), (("low",), ("high",)),
                  (Instance("low", bottom, (("vss", "vss"), ("sig", "sig"))),
                   Instance("high", top, (("vss", "vss"), ("sig", "sig")))), wide=("vss",))
    routing = block.route(kit.new_layout())
    assert routing.tracks["vss"][3] == blocks.WIDE_TRACK_WIDTH
    assert routing.tracks["sig"][3] == blocks.TRACK_WIDTH


# PLAN AGAINST THE RULES
def test_plan_keeps_the_rules_with_margin():
    assert min(blocks.DROP_WIDTH, blocks.TRACK_WIDTH, blocks.PAD_WIDTH) > blocks.METAL_WIDTH
    assert blocks.DROP_PITCH - blocks.DROP_WIDTH > blocks.METAL_SPACE
    assert blocks.DROP_WIDTH - blocks.VIA_SIZE >= 2 * blocks.VIA_ENCLOSURE
    assert blocks.TRACK_WIDTH - blocks.VIA_SIZE >= 2 * blocks.VIA_ENCLOSURE
    assert blocks.TRACK_SPACE > blocks.WIDE_METAL_SPACE
    assert blocks.WIDE_TRACK_WIDTH > blocks.WIDE_METAL and blocks.WIDE_TRACK_WIDTH < 10.0  # short of M5.f
    assert blocks.TRACK_END - blocks.VIA_SIZE / 2 > blocks.VIA_ENDCAP
    assert blocks.PAD_WIDTH * blocks.PAD_LENGTH > blocks.METAL_AREA
    assert blocks.PAD_WIDTH - blocks.VIA_SIZE >= 2 * blocks.VIA_ENCLOSURE
    assert blocks.PAD_LENGTH - blocks.VIA_SIZE > 2 * blocks.VIA_ENDCAP
    assert blocks.DROP_PITCH - blocks.PAD_WIDTH > blocks.METAL_SPACE
    assert blocks.CLEARANCE > blocks.METAL_SPACE and blocks.CUT_CLEARANCE > blocks.VIA_SPACE
    # a bottom drop's end and a top drop's end on neighbouring rows
    assert blocks.TRACK_WIDTH + blocks.TRACK_SPACE - blocks.DROP_WIDTH > blocks.METAL_SPACE
    for value in (blocks.DROP_WIDTH, blocks.TRACK_WIDTH, blocks.WIDE_TRACK_WIDTH, blocks.PAD_WIDTH,
                  blocks.PAD_LENGTH, blocks.INSET, blocks.SEARCH_STEP):
        assert kit.on_grid(value)


@pytest.mark.parametrize("offset", [0.0, 0.3, 0.4, blocks.DROP_PITCH - kit.GRID])
def test_near_drops_of_one_net_are_joined(offset):
    bottom = Stub("joined_low", pins=(_narrow("a", 3.0),))
    top = Stub("joined_high", pins=(_narrow("a", 3.0 + offset),))
    layout = kit.new_layout()
    routing = _stub_block(bottom, top).route(layout)
    assert too_close(layout, routing.cell, kit.METAL4) == 0
    assert own_region(layout, routing.cell, kit.VIA4).count() == 1
    _, pieces = islands(layout, routing)
    assert len(pieces["a"]) == 1


def test_near_drops_of_one_net_at_a_pitch_keep_two_vias():
    bottom = Stub("apart_low", pins=(_narrow("a", 3.0),))
    top = Stub("apart_high", pins=(_narrow("a", 3.0 + blocks.DROP_PITCH),))
    layout = kit.new_layout()
    routing = _stub_block(bottom, top).route(layout)
    assert own_region(layout, routing.cell, kit.VIA4).count() == 2
    assert too_close(layout, routing.cell, kit.METAL4) == 0


@dataclass(frozen=True)
class MislabelledStub(Stub):
    """Draws its pins on Metal1 but reports them on Metal4."""

    def draw(self, layout):
        cell, pins = Stub.draw(self, layout)
        return cell, [(port, use, kit.METAL4, box) for port, use, _, box in pins]


def test_a_pin_reported_above_metal3_is_refused():
    stub = MislabelledStub("mislabelled", pins=(("a", kit.METAL1, (1.0, 1.0, 9.0, 1.5)),))
    with pytest.raises(RuntimeError, match=r"^low\.a: a pin on Metal4 lies off Metal1 to Metal3"):
        _stub_block(stub).route(kit.new_layout())


@pytest.mark.parametrize("extra, fits", [(kit.GRID, True), (0.0, False)])
def test_via_keeps_its_clearance_from_the_cells_own_vias(extra, fits):
    half = blocks.VIA_SIZE / 2
    left = 3.0 + half + blocks.CUT_CLEARANCE + extra
    stub = Stub("near_via", pins=(_narrow("a", 3.0, metal=kit.METAL1),),
                metal=((kit.VIA1, (left, 2.0 - half, left + blocks.VIA_SIZE, 2.0 + half)),))
    block = _stub_block(stub)
    if fits:
        block.route(kit.new_layout())
    else:
        with pytest.raises(RuntimeError, match=r"^low\.a: no clear access place"):
            block.route(kit.new_layout())


@pytest.mark.parametrize("gap, rows", [(blocks.TRACK_SPACE, 1), (blocks.TRACK_SPACE - kit.GRID, 2)])
def test_tracks_share_a_row_only_a_track_space_apart(gap, rows):
    apart = 2 * blocks.TRACK_END + gap
    stub = Stub("two_ends", pins=(_narrow("a", 3.0), _narrow("b", 3.0 + apart)))
    routing = _stub_block(stub).route(kit.new_layout())
    assert len(routing.rows) == rows


@pytest.mark.parametrize("width, place", [(4.0, 2.0), (16.0, 8.0)])
def test_access_place_lies_nearest_the_other_cells_of_its_net(width, place):
    bottom = Stub("long_pin", pins=(("a", kit.METAL2, (1.0, 1.0, 9.0, 1.3)),))
    top = Stub(f"other_{width:g}", pins=(_narrow("a", width / 2),), outline=(0.0, 0.0, width, 5.0))
    routing = _stub_block(bottom, top).route(kit.new_layout())
    low = next(a for a in routing.accesses if a.instance == "low")
    assert low.x == pytest.approx(place)


# STACKS, MACROS, EXITS AND TRACK ORDER
def _stacked(order=()):
    """Two strings stacked on the bottom shelf beside a third, and a mirror on top."""
    instances = (_string("r1", a="na", b="nb"), _string("r2", a="nb", b="nc"), _string("r3", a="nc", b="na"),
                 Instance("m1", MIRROR, (("g", "na"), ("s", "vdd"), ("dref", "na"), ("dout", "nc"), ("well", "vdd"))))
    return Block("stacked", ("na", "nb", "nc", "vdd", "vss"), ((("r1", "r2"), "r3"), ("m1",)), instances,
                 order=order)


def test_a_stack_places_its_cells_outward_from_the_channel():
    layout = kit.new_layout()
    routing = _stacked().route(layout)
    (dx1, dy1), (dx2, dy2) = routing.offsets["r1"], routing.offsets["r2"]
    string = layout.cell(layout.cell_by_name(STRING.name)).dbbox()
    assert dx1 == dx2
    assert dy1 + string.top == pytest.approx(0.0, abs=kit.GRID)
    assert dy1 - dy2 == pytest.approx(string.height() + blocks.CELL_GAP, abs=kit.GRID)
    # the place beside the stack starts past the stack's width
    assert routing.offsets["r3"][0] - dx1 == pytest.approx(string.width() + blocks.CELL_GAP, abs=kit.GRID)


def test_drops_of_a_stack_keep_a_pitch_and_never_overlap():
    layout = kit.new_layout()
    routing = _stacked().route(layout)
    places = sorted(a.x for a in routing.accesses if a.instance in ("r1", "r2"))
    assert all(b - a >= blocks.DROP_PITCH - 1e-6 for a, b in zip(places, places[1:]))
    assert too_close(layout, routing.cell, kit.METAL4) == 0
    nets, pieces = islands(layout, routing)
    assert all(len(found) == 1 for found in nets.values()), nets
    assert all(len(found) == 1 for found in pieces.values()), pieces


def test_a_stack_must_hold_names():
    with pytest.raises(ValueError, match=r"^shelves: a stack must be a tuple of instance names"):
        dataclasses.replace(_stacked(), shelves=(((),), ("m1",)))


def test_order_puts_groups_of_tracks_in_turn_from_the_top():
    for order in ((("vdd",), ("nc",)), (("nc",), ("vdd",))):
        routing = _stacked(order=order).route(kit.new_layout())
        upper, lower = order[0][0], order[1][0]
        assert routing.tracks[upper][2] > routing.tracks[lower][2]


def test_order_that_crosses_the_drops_raises():
    with pytest.raises(RuntimeError, match=r"^stacked: the drops of nets"):
        _stacked(order=(("nc",), ("na",))).route(kit.new_layout())


def test_order_refuses_an_unknown_net_and_a_net_twice():
    with pytest.raises(ValueError, match=r"^order: \('nz',\) is not a tuple of nets"):
        _stacked(order=(("nz",),))
    with pytest.raises(ValueError, match=r"^order: more than one group holds na"):
        _stacked(order=(("na",), ("na", "nb")))


def test_exits_reach_the_side_of_the_box_on_metal4():
    for side in ("bottom", "top"):
        layout = kit.new_layout()
        block = dataclasses.replace(_stacked(), exits=side)
        cell, pins = block.draw(layout)
        box = cell.dbbox()
        exits = [p for p in pins if p[2] == kit.METAL4]
        assert sorted(p[0] for p in exits) == sorted(block.ports)
        for _, _, _, (x1, y1, x2, y2) in exits:
            if side == "bottom":
                assert y1 == pytest.approx(box.bottom, abs=kit.GRID)
            else:
                assert y2 == pytest.approx(box.top, abs=kit.GRID)
            assert x2 - x1 >= blocks.DROP_WIDTH - 1e-6
        layout = kit.new_layout()
        routing = block.route(layout)
        assert too_close(layout, routing.cell, kit.METAL4) == 0


def test_exits_refuse_a_side_that_is_none_of_the_two():
    with pytest.raises(ValueError, match=r"^exits: must be one of bottom, top or None"):
        dataclasses.replace(_stacked(), exits="left")


def test_a_block_with_exits_stands_on_the_top_shelf_of_another():
    inner = dataclasses.replace(_stacked(), exits="bottom")
    outer = Block("outer", ("na", "nb", "nc", "vdd", "vss"), (("r9",), ("inner",)),
                  (_string("r9", a="na", b="nc"), Instance("inner", inner, tuple((p, p) for p in inner.ports))))
    layout = kit.new_layout()
    routing = outer.route(layout)
    assert {a.net for a in routing.accesses if a.instance == "inner"} == set(inner.ports)
    assert too_close(layout, routing.cell, kit.METAL4) == 0
    assert outer.blocks() == ["stacked"]


def test_a_macro_stands_alone_in_its_place():
    inner = dataclasses.replace(_stacked(), exits="bottom")
    outer = Block("outer", ("na", "nb", "nc", "vdd", "vss"), ((), (("inner", "r9"),)),
                  (_string("r9", a="na", b="nc"), Instance("inner", inner, tuple((p, p) for p in inner.ports))))
    with pytest.raises(ValueError, match=r"^shelves: inner \(stacked\) draws the block's own metals, so it stands "
                                         r"alone"):
        outer.route(kit.new_layout())


def test_quiet_and_noisy_drops_keep_apart_past_the_innermost_cell():
    from cistermcells.blocks.goc_term import GOC_TERM
    layout = kit.new_layout()
    routing = GOC_TERM.route(layout)
    checked = 0
    for stack in GOC_TERM.stacks():
        outer = [a for a in routing.accesses if a.instance in stack[1:]]
        for quiet in (a for a in outer if a.net in GOC_TERM.quiet):
            for noisy in (a for a in outer if a.net in GOC_TERM.noisy):
                assert abs(quiet.x - noisy.x) >= blocks.QUIET_CLEARANCE - 1e-6, (quiet, noisy)
                checked += 1
    assert checked > 10
    assert too_close(layout, routing.cell, kit.METAL4) == 0


def test_quiet_and_noisy_refuse_unknown_and_shared_nets():
    with pytest.raises(ValueError, match=r"^quiet: 'nz' is no net of the block"):
        dataclasses.replace(_stacked(), quiet=("nz",))
    with pytest.raises(ValueError, match=r"^quiet: na is also noisy"):
        dataclasses.replace(_stacked(), quiet=("na",), noisy=("na", "nb"))


def test_exit_ends_move_an_exit_toward_that_end_of_its_track():
    layout = kit.new_layout()
    base = dataclasses.replace(_stacked(), exits="bottom")
    xs = {}
    for end in ("left", "right", None):
        block = dataclasses.replace(base, exit_ends=(("na", end),) if end else ())
        _, pins = block.draw(kit.new_layout())
        (pin,) = [p for p in pins if p[0] == "na" and p[2] == kit.METAL4]
        xs[end] = (pin[3][0] + pin[3][2]) / 2
    assert xs["left"] < xs[None] < xs["right"]


def test_exit_ends_refuse_a_bad_pair():
    with pytest.raises(ValueError, match=r"^exit_ends: \('na', 'up'\) is not"):
        dataclasses.replace(_stacked(), exit_ends=(("na", "up"),))
