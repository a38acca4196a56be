import functools
import itertools
import math
import os
import re
from dataclasses import dataclass

from .. import kit
from .geometry import Canvas, ring_pins, tap_ring
from .views import spice_subckt

# LAYERS
METAL5 = kit.METAL5
VIA4 = kit.VIA4
TOPVIA1 = kit.TOPVIA1
TOPMETAL1 = kit.TOPMETAL1
TOPVIA2 = kit.TOPVIA2
TOPMETAL2 = kit.TOPMETAL2
TOPMETAL2_LABEL = kit.TOPMETAL2_LABEL

# RULES
VIA = 0.19  # Via1 to Via4
TOPVIA = 0.42
TOPVIA_METAL5 = 0.1  # TV1.c
TOPVIA_TOPMETAL = 0.42  # TV1.d
TOPMETAL_WIDTH = 1.64  # TM1.a
TOPMETAL_SPACE = 1.64  # TM1.b
TOPVIA2_SIZE = 0.9  # TV2.a
TOPMETAL2_WIDTH = 2.0  # TM2.a, also past TV2.d around a TopVia2
TOPMETAL2_SPACE = 2.0  # TM2.b
PLATE_SPACE = 0.3  # Metal5 beside a plate, past Mn_e for wide lines
WIDE_PLATE = 5.0  # M5.f: a Metal5 plate wider than this keeps WIDE_PLATE_SPACE from its neighbours
WIDE_PLATE_SPACE = 0.6
PLATE_MARGIN = 0.6  # Metal5 past the MIM on every side, as cmim draws it (MIM.c)

# PLAN
LEAST_UNIT = 2.4  # the PCell's TopMetal1 pad is narrower than TM1.a below this
LARGEST_UNIT = 25.0
MOST_UNITS = 1000  # keeps the placement search to seconds
BOTTOM_PITCH = 0.6  # least pitch of the Metal4 buses under a row of plates
BOTTOM_WIDTH = 0.3
TOP_PITCH = 0.75  # Metal5 buses in a channel
TOP_WIDTH = 0.3
LANDING = TOPVIA + 2 * TOPVIA_METAL5
SHIELD_WIDTH = 0.28
SHIELD_SPACE = 0.22  # from the shield to the landing pads of the highest channel bus
SPINE_WIDTH = 0.3
BOTTOM_SPINE_PITCH = 0.6  # Metal3, left of the array
TOP_SPINE_PITCH = 0.8  # Metal4, right of the array
SPINE_CLEARANCE = 0.6
RING_CLEARANCE = 1.0
DUMMY_DROP = 0.32  # TopMetal1 of a dummy's tie past the bottom edge of its plate
NAME = re.compile(r"^[a-z][a-z0-9]*$")
DUMMY = None


def _tag(value, point="p"):
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", point)


@dataclass(frozen=True)
class CapArray:
    """cap_cmim unit array: common-centroid capacitors, one ring of dummy units and a ptap ring.

    unit: side of one square MIM in um; capacitors: (name, unit count) pairs; x_plates: up to two
    capacitors whose top plates are joined on TopMetal2, each in rows of its own.
    """

    unit: float = 3.6
    capacitors: tuple = (("c1", 32), ("cq", 16), ("c3", 16), ("c2", 49), ("ch", 49))
    x_plates: tuple = ()
    kit: str = kit.KIT

    def __post_init__(self):
        kit.check_kit(self.kit)
        unit = self.unit
        if isinstance(unit, bool) or not isinstance(unit, (int, float)):
            raise ValueError(f"unit: must be a size in um, not {unit!r}")
        if not LEAST_UNIT <= unit <= LARGEST_UNIT:
            raise ValueError(f"unit: the array draws {LEAST_UNIT} to {LARGEST_UNIT} um units, not {unit}")
        if not kit.on_grid(unit, 2 * kit.GRID):
            raise ValueError(f"unit: {unit} um is off the {2 * kit.GRID:.2f} um grid")
        object.__setattr__(self, "unit", float(unit))

        capacitors = self.capacitors
        if not isinstance(capacitors, (tuple, list)) or not capacitors:
            raise ValueError(f"capacitors: must be a non-empty list of (name, count) pairs, not {capacitors!r}")
        names = []
        for entry in capacitors:
            if not isinstance(entry, (tuple, list)) or len(entry) != 2:
                raise ValueError(f"capacitors: {entry!r} is not a (name, count) pair")
            name, count = entry
            if not isinstance(name, str) or not NAME.match(name) or name == "sub":
                raise ValueError(f"capacitors: {name!r} is not a usable name (lower case letters and digits, "
                                 f"a letter first, not 'sub')")
            if name in names:
                raise ValueError(f"capacitors: {name!r} appears twice")
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise ValueError(f"capacitors: the count of {name!r} must be a positive whole number, "
                                 f"not {count!r}")
            names.append(name)
        object.__setattr__(self, "capacitors", tuple((name, count) for name, count in capacitors))
        total = sum(count for _, count in capacitors)
        if total > MOST_UNITS:
            raise ValueError(f"capacitors: {total} units are more than the {MOST_UNITS} that the array draws")
        if len(names) + 1 > self._bottom_slots():
            raise ValueError(f"capacitors: {len(names)} capacitors do not fit the buses under a "
                             f"{self.unit} um unit; at most {self._bottom_slots() - 1}")
        if sum(1 for _, count in capacitors if count == 1) > 1:
            raise ValueError("capacitors: only one capacitor can be a single unit, because only the centre "
                             "cell is its own mirror image")

        x_plates = self.x_plates
        if not isinstance(x_plates, (tuple, list)) or len(x_plates) > 2 or len(set(x_plates)) != len(x_plates):
            raise ValueError(f"x_plates: must name at most two different capacitors, not {x_plates!r}")
        for name in x_plates:
            if name not in names:
                raise ValueError(f"x_plates: {name!r} is not one of the capacitors")
            if dict(capacitors)[name] == 1:
                raise ValueError(f"x_plates: {name!r} is a single unit, which needs no rows of its own")
        object.__setattr__(self, "x_plates", tuple(x_plates))

    # NAMING AND PORTS
    @property
    def name(self):
        parts = "_".join(f"{name}x{count}" for name, count in self.capacitors)
        tail = "".join(f"_x{name}" for name in self.x_plates)
        return f"cap_array_u{_tag(self.unit)}_{parts}{tail}"

    @property
    def names(self):
        return [name for name, _ in self.capacitors]

    @property
    def ports(self):
        return [port for name in self.names for port in self.plates(name)] + ["sub"]

    def plates(self, name):
        """(top-plate port, bottom-plate port) of one capacitor.

        The top plate is the TopMetal1 side. Its capacitance to the substrate is far lower than the
        bottom plate's, so it is the plate meant to face the amplifier's input X and the node N.
        """
        if name not in self.names:
            raise ValueError(f"name: {name!r} is not a capacitor of {self.name}")
        return f"{name}_top", f"{name}_bot"

    # CAPACITANCE
    def unit_farads(self, corner="cap_typ"):
        """Nominal unit capacitance from the area and perimeter terms of cmim_core."""
        area, perimeter = model_terms(corner)
        return area * self.unit ** 2 + perimeter * 4 * self.unit

    def farads(self, name, corner="cap_typ"):
        counts = dict(self.capacitors)
        if name not in counts:
            raise ValueError(f"name: {name!r} is not a capacitor of {self.name}")
        return counts[name] * self.unit_farads(corner)

    # GRID
    def _bottom_slots(self):
        plate = self.unit + 2 * PLATE_MARGIN
        return int((plate - 2 * PLATE_SPACE - BOTTOM_WIDTH) / BOTTOM_PITCH + 1e-9) + 1

    def _plate_space(self):
        plate = self.unit + 2 * PLATE_MARGIN
        return WIDE_PLATE_SPACE if plate > WIDE_PLATE - 1e-9 else PLATE_SPACE

    @property
    def channel_names(self):
        """Capacitors whose top plates reach Metal5 buses in the channel under their row."""
        return [name for name in self.names if name not in self.x_plates]

    def pitch(self):
        """(x, y) pitch of the unit grid in um."""
        plate = self.unit + 2 * PLATE_MARGIN
        pad = self.unit - 2 * _pad_inset(self.unit)
        space = self._plate_space()
        x = max(plate + space, pad + TOPMETAL_SPACE)
        slots = len(self.channel_names)
        channel = max(space, TOPMETAL_SPACE + DUMMY_DROP - PLATE_MARGIN - _pad_inset(self.unit))
        if slots:
            clearance = space + SHIELD_WIDTH + SHIELD_SPACE
            channel = max(channel, self._lowest_top_bus() + (slots - 1) * TOP_PITCH + LANDING / 2 + clearance)
        y = max(plate + channel, TOPMETAL2_WIDTH + TOPMETAL2_SPACE)
        return _ceil(x), _ceil(y)

    def _lowest_top_bus(self):
        """Height of the lowest channel bus over the plate below, so that a TopMetal1 drop ending
        under its via stays TM1.b away from the pad of the unit below."""
        inset = PLATE_MARGIN + _pad_inset(self.unit)
        return TOPMETAL_SPACE + TOPVIA / 2 + TOPVIA_TOPMETAL - inset

    def grid(self):
        """(rows, columns) of the active area, both odd, the ring of dummies not counted."""
        return _plan(self.capacitors, self.x_plates, self.pitch())[0]

    def row_classes(self):
        """Which x_plates capacitor may use each row of the active area, bottom first (None: neither)."""
        (rows, _), classes, _ = _plan(self.capacitors, self.x_plates, self.pitch())
        return [classes[abs(dy)] for dy in range(-(rows // 2), rows // 2 + 1)]

    def placement(self):
        """Capacitor name (or None for a dummy) of every unit, rows from the bottom, ring included."""
        (rows, columns), _, cells = _plan(self.capacitors, self.x_plates, self.pitch())
        layout = [[DUMMY] * (columns + 2) for _ in range(rows + 2)]
        for (dx, dy), name in cells.items():
            layout[dy + rows // 2 + 1][dx + columns // 2 + 1] = name
        return layout

    def centroids(self):
        """Offset of each capacitor's centroid from the array's centre, (dx, dy) in um."""
        layout = self.placement()
        px, py = self.pitch()
        centre = ((len(layout[0]) - 1) / 2, (len(layout) - 1) / 2)
        offsets = {}
        for name in self.names:
            places = [(c, r) for r, row in enumerate(layout) for c, who in enumerate(row) if who == name]
            offsets[name] = ((sum(c for c, _ in places) / len(places) - centre[0]) * px,
                             (sum(r for _, r in places) / len(places) - centre[1]) * py)
        return offsets

    def spread(self):
        """Each capacitor's RMS distance from the centre over that of every active unit.

        1.0 means the capacitor is spread like the array as a whole; under 1 it gathers at the
        centre, over 1 towards the edge.
        """
        layout = self.placement()
        px, py = self.pitch()
        centre = ((len(layout[0]) - 1) / 2, (len(layout) - 1) / 2)

        def rms(names):
            squares = [((c - centre[0]) * px) ** 2 + ((r - centre[1]) * py) ** 2
                       for r, row in enumerate(layout) for c, who in enumerate(row) if who in names]
            return math.sqrt(sum(squares) / len(squares))

        whole = rms(set(self.names))
        return {name: (rms({name}) / whole if whole else 1.0) for name in self.names}

    def report(self):
        """name = value lines of the placement."""
        rows, columns = self.grid()
        px, py = self.pitch()
        lines = [f"grid = {rows + 2} x {columns + 2}", f"pitch_um = {px:.3f} x {py:.3f}",
                 f"inner_dummies = {rows * columns - sum(c for _, c in self.capacitors)}",
                 f"unit_fF = {self.unit_farads() * 1e15:.3f}"]
        spread = self.spread()
        for name, (dx, dy) in self.centroids().items():
            lines.append(f"{name}: units = {dict(self.capacitors)[name]}, C_fF = {self.farads(name) * 1e15:.2f}, "
                         f"centroid_um = ({dx:+.4f}, {dy:+.4f}), spread = {spread[name]:.3f}")
        return lines

    # SCHEMATIC
    def spice(self):
        size = _tag(self.unit, ".")
        device = f"cap_cmim w={size}u l={size}u"
        lines = []
        i = 0
        for row in self.placement():
            for who in row:
                if who is DUMMY:
                    lines.append(f"XC{i} sub sub {device}")
                else:
                    top, bottom = self.plates(who)
                    lines.append(f"XC{i} {top} {bottom} {device}")
                i += 1
        return spice_subckt(self.name, self.ports, lines, "generated by cistermcells.library.cap_array")

    # LAYOUT
    def draw(self, layout):
        cell = layout.create_cell(self.name)
        canvas = Canvas(layout, cell)
        grid = self.placement()
        rows, columns = len(grid), len(grid[0])
        px, py = self.pitch()
        u = self.unit
        margin = PLATE_MARGIN
        inset = _pad_inset(u)
        names = self.names
        channel = self.channel_names
        size = f"{_tag(u, '.')}u"

        def plate(c, r):
            x, y = c * px, r * py
            return x - margin, y - margin, x + u + margin, y + u + margin

        def centre_x(c):
            return c * px + u / 2

        # units
        for r in range(rows):
            for c in range(columns):
                canvas.place("cmim", {"w": size, "l": size}, c * px, r * py)

        # dummy frame: the ring rows and the left column share one Metal5 piece
        for r in (0, rows - 1):
            x1, y1, _, y2 = plate(0, r)
            x2 = plate(columns - 1, r)[2]
            canvas.box(METAL5, x1, y1, x2, y2)
        x1, y1, x2, _ = plate(0, 0)
        canvas.box(METAL5, x1, y1, x2, plate(0, rows - 1)[3])

        # right column: dummy top plates joined by one TopMetal1 strap
        cx = centre_x(columns - 1)
        canvas.box(TOPMETAL1, cx - TOPMETAL_WIDTH / 2, inset, cx + TOPMETAL_WIDTH / 2,
                   (rows - 1) * py + u - inset)

        # every dummy's top plate to its own bottom plate, beside the MIM
        for r in range(rows):
            for c in range(columns):
                if grid[r][c] is not DUMMY:
                    continue
                x, y = centre_x(c), r * py
                via_bottom = y - margin + TOPVIA_METAL5
                canvas.box(TOPVIA1, x - TOPVIA / 2, via_bottom, x + TOPVIA / 2, via_bottom + TOPVIA)
                canvas.box(TOPMETAL1, x - TOPMETAL_WIDTH / 2, via_bottom - TOPVIA_TOPMETAL,
                           x + TOPMETAL_WIDTH / 2, y + u / 2)

        # bottom plates to Metal4 buses under their row, spread over the plate's height
        bottom_rows = {}
        for r in range(1, rows - 1):
            present = [n for n in names if n in grid[r]] + (["sub"] if DUMMY in grid[r][1:-1] else [])
            low = r * py - margin + PLATE_SPACE + BOTTOM_WIDTH / 2
            high = r * py + u + margin - PLATE_SPACE - BOTTOM_WIDTH / 2
            step = (high - low) / (len(present) - 1) if len(present) > 1 else 0
            start = low if len(present) > 1 else (low + high) / 2
            bottom_rows[r] = {net: _ceil(start + i * step) for i, net in enumerate(present)}

        def top_y(r, name):
            return (r - 1) * py + u + margin + self._lowest_top_bus() + channel.index(name) * TOP_PITCH

        # spines
        frame_left = plate(0, 0)[0]
        frame_right = plate(columns - 1, 0)[2]
        bottom_spine = {net: frame_left - SPINE_CLEARANCE - SPINE_WIDTH / 2 - i * BOTTOM_SPINE_PITCH
                        for i, net in enumerate(names)}
        top_spine = {name: frame_right + SPINE_CLEARANCE + SPINE_WIDTH / 2 + i * TOP_SPINE_PITCH
                     for i, name in enumerate(channel)}
        left_edge = min(bottom_spine.values()) - SPINE_WIDTH / 2
        right_edge = max(top_spine.values()) + SPINE_WIDTH / 2 if top_spine else frame_right
        x_spine = {}
        for i, name in enumerate(self.x_plates):
            if i == 0:
                x_spine[name] = left_edge - SPINE_CLEARANCE - TOPMETAL2_WIDTH / 2
            else:
                x_spine[name] = right_edge + SPINE_CLEARANCE + TOPMETAL2_WIDTH / 2

        bottom_ends = {}
        for r in range(1, rows - 1):
            for c in range(1, columns - 1):
                who = grid[r][c]
                net = "sub" if who is DUMMY else who
                y = bottom_rows[r][net]
                for dx in (-0.3, 0.3):
                    _square(canvas, VIA4, centre_x(c) + dx, y, VIA)
                ends = bottom_ends.setdefault((r, net), [centre_x(c)] * 2)
                ends[0], ends[1] = min(ends[0], centre_x(c)), max(ends[1], centre_x(c))
        for (r, net), (left, right) in bottom_ends.items():
            y = bottom_rows[r][net]
            if net == "sub":
                start = centre_x(0) - 0.45
                for dx in (-0.3, 0.3):
                    _square(canvas, VIA4, centre_x(0) + dx, y, VIA)
            else:
                start = bottom_spine[net] - SPINE_WIDTH / 2
                _square(canvas, kit.VIA3, bottom_spine[net], y, VIA)
            canvas.box(kit.METAL4, start, y - BOTTOM_WIDTH / 2, right + 0.45, y + BOTTOM_WIDTH / 2)

        # a shield on sub between every channel's buses and the plates above them. Without it the highest
        # bus couples to its own capacitor's plates in the row above, which adds about 0.15 fF to each of
        # that capacitor's units and moves the ratios.
        if channel:
            for r in range(1, rows - 1):
                y1 = plate(0, r)[1] - self._plate_space() - SHIELD_WIDTH
                canvas.box(METAL5, frame_left, y1, frame_right, y1 + SHIELD_WIDTH)

        # top plates: TopMetal1 drops to Metal5 buses in the channel under their row, or TopMetal2
        top_ends = {}
        x_ends = {}
        for r in range(1, rows - 1):
            for c in range(1, columns - 1):
                who = grid[r][c]
                if who is DUMMY:
                    continue
                x = centre_x(c)
                if who in self.x_plates:
                    _square(canvas, TOPVIA2, x, r * py + u / 2, TOPVIA2_SIZE)
                    # the same TopMetal1 over the plate's edge as a channel unit's drop, so that every unit
                    # carries about the same wiring in parallel
                    canvas.box(TOPMETAL1, x - TOPMETAL_WIDTH / 2, r * py - margin - DUMMY_DROP,
                               x + TOPMETAL_WIDTH / 2, r * py + u / 2)
                    x_ends.setdefault((r, who), []).append(x)
                    continue
                y = top_y(r, who)
                _square(canvas, TOPVIA1, x, y, TOPVIA)
                _square(canvas, METAL5, x, y, LANDING)
                canvas.box(TOPMETAL1, x - TOPMETAL_WIDTH / 2, y - TOPVIA / 2 - TOPVIA_TOPMETAL,
                           x + TOPMETAL_WIDTH / 2, r * py + u / 2)
                top_ends.setdefault((r, who), []).append(x)
        for (r, name), places in top_ends.items():
            y = top_y(r, name)
            spine = top_spine[name]
            canvas.box(METAL5, min(places), y - TOP_WIDTH / 2, spine + SPINE_WIDTH / 2, y + TOP_WIDTH / 2)
            _square(canvas, VIA4, spine, y, VIA)
        for (r, name), places in x_ends.items():
            y = r * py + u / 2
            spine = x_spine[name]
            far = max(places) + TOPMETAL2_WIDTH / 2 if spine < places[0] else min(places) - TOPMETAL2_WIDTH / 2
            canvas.box(TOPMETAL2, spine, y - TOPMETAL2_WIDTH / 2, far, y + TOPMETAL2_WIDTH / 2)

        # spine bodies and ports
        pins = []
        for name in names:
            top, bottom = self.plates(name)
            ys = [bottom_rows[r][name] for (r, net) in bottom_ends if net == name]
            x = bottom_spine[name]
            box = (x - SPINE_WIDTH / 2, min(ys) - 0.3, x + SPINE_WIDTH / 2, max(ys) + 0.3)
            canvas.box(kit.METAL3, *box)
            canvas.label("Metal3", bottom, x, box[1] + 0.15)
            pins.append((bottom, "SIGNAL", kit.METAL3, box))

            if name in self.x_plates:
                ys = [r * py + u / 2 for (r, who) in x_ends if who == name]
                x = x_spine[name]
                half = TOPMETAL2_WIDTH / 2
                box = (x - half, min(ys) - half, x + half, max(ys) + half)
                canvas.box(TOPMETAL2, *box)
                trans = canvas.db.DTrans(round(x / kit.GRID) * kit.GRID, round((box[1] + half) / kit.GRID) * kit.GRID)
                cell.shapes(canvas.layer(TOPMETAL2_LABEL)).insert(canvas.db.DText(top, trans))
                pins.append((top, "SIGNAL", TOPMETAL2, box))
                continue
            ys = [top_y(r, name) for (r, who) in top_ends if who == name]
            x = top_spine[name]
            box = (x - SPINE_WIDTH / 2, min(ys) - 0.3, x + SPINE_WIDTH / 2, max(ys) + 0.3)
            canvas.box(kit.METAL4, *box)
            canvas.label("Metal4", top, x, box[1] + 0.15)
            pins.append((top, "SIGNAL", kit.METAL4, box))

        # tap ring, tied to the frame at the top and bottom rows
        lefts = [left_edge] + [x - TOPMETAL2_WIDTH / 2 for x in x_spine.values()]
        rights = [right_edge] + [x + TOPMETAL2_WIDTH / 2 for x in x_spine.values()]
        inner = (min(lefts) - RING_CLEARANCE, plate(0, 0)[1] - RING_CLEARANCE,
                 max(rights) + RING_CLEARANCE, plate(0, rows - 1)[3] + RING_CLEARANCE)
        ring = tap_ring(canvas, *inner)
        for y_ring, y_frame in ((ring[1] + 0.25, plate(0, 0)[1]), (ring[3] - 0.25, plate(0, rows - 1)[3])):
            for c in sorted({1, columns // 2, columns - 2}):
                x = centre_x(c)
                canvas.box(METAL5, x - 0.3, min(y_ring, y_frame) - 0.2, x + 0.3, max(y_ring, y_frame) + 0.2)
                _stack(canvas, x, y_ring)
        canvas.label("Metal1", "sub", ring[0] + 0.25, (ring[1] + ring[3]) / 2)
        pins += ring_pins(ring)
        return cell, pins


def _ceil(value):
    return math.ceil(round(value / kit.GRID, 6)) * kit.GRID


def _square(canvas, spec, x, y, side):
    canvas.box(spec, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def _stack(canvas, x, y):
    """Vias from Metal1 up to Metal5 at one point."""
    canvas.via("Metal1", "Metal2", x, y)
    canvas.via("Metal2", "Metal3", x, y)
    canvas.via("Metal3", "Metal4", x, y)
    _square(canvas, VIA4, x, y, VIA)


def _pad_inset(unit):
    """Distance from the MIM edge to the edge of the TopMetal1 pad that cmim draws."""
    mim_via, via, space = 0.36, 0.42, 0.84
    count = int((unit - 2 * mim_via + space) / (via + space) + 1e-9)
    used = count * (via + space) - space + 2 * mim_via
    offset = round((unit - used) / 2 / kit.GRID) * kit.GRID
    return offset + mim_via - via


# MODEL
def model_terms(corner="cap_typ"):
    """(area term in F/um2, perimeter term in F/um) of cap_cmim at a cap corner, from the kit's files."""
    models = os.path.join(kit.pdk_root(), "libs.tech", "ngspice", "models")
    with open(os.path.join(models, "cornerCAP.lib")) as handle:
        corners = handle.read()
    block = re.search(rf"^\.LIB\s+{re.escape(corner)}\s*$(.*?)^\.ENDL", corners, re.M | re.S | re.I)
    if block is None:
        raise ValueError(f"corner: {corner!r} is not a section of cornerCAP.lib")
    params = {m.group(1).lower(): _number(m.group(2))
              for m in re.finditer(r"^\.param\s+(\w+)\s*=\s*(\S+)", block.group(1), re.M | re.I)}
    with open(os.path.join(models, "capacitors_mod.lib")) as handle:
        library = handle.read()
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", library, re.M | re.I)
    if model is None:
        raise RuntimeError("capacitors_mod.lib has no cmim_core model")
    fields = {key.upper(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", model.group(1))}
    terms = []
    for key in ("CJ", "CJSW"):
        text = fields[key]
        terms.append(params[text.lower()] if text.lower() in params else _number(text))
    return tuple(terms)


def _number(text):
    if not re.fullmatch(r"[0-9eE.+\-*/]+", text):
        raise ValueError(f"model: cannot read the value {text!r}")
    return float(eval(text, {"__builtins__": {}}))  # plain arithmetic, checked above


# PLACEMENT
@functools.lru_cache(maxsize=64)
def _plan(capacitors, x_plates, pitch):
    """((rows, columns), row classes by |dy|, cells) of the smallest grid that takes the list."""
    px, py = pitch
    total = sum(count for _, count in capacitors)
    candidates = []
    for rows in range(1, 2 * total + 2, 2):
        for columns in range(1, 2 * total + 2, 2):
            if rows * columns < total or rows * columns > 4 * total + 16:
                continue
            width, height = (columns + 2) * px, (rows + 2) * py
            candidates.append((round(width * height, 3), abs(math.log(width / height)), rows, columns))
    for _, _, rows, columns in sorted(candidates):
        for classes in _row_classes(capacitors, x_plates, rows, columns):
            cells = _assign(capacitors, rows, columns, pitch, classes)
            if cells is not None:
                return (rows, columns), classes, cells
    raise ValueError(f"capacitors: no grid takes {capacitors!r}")


def _row_classes(capacitors, x_plates, rows, columns):
    """Symmetric row colourings by |dy|: the x_plates capacitor each row may hold, best first.

    The fewest rows go to x_plates capacitors, because their TopMetal2 runs the length of every row
    they hold; among those, the colouring with the fewest neighbouring rows of one kind comes first.
    """
    half = rows // 2
    if not x_plates:
        yield tuple([None] * (half + 1))
        return
    counts = dict(capacitors)
    options = list(x_plates) + [None]
    if len(options) ** (half + 1) <= 20000:
        candidates = itertools.product(options, repeat=half + 1)
    else:
        candidates = _spread_colourings(counts, x_plates, half, columns)
    scored = []
    for colouring in candidates:
        capacity = {name: 0 for name in x_plates}
        for dy in range(-half, half + 1):
            if colouring[abs(dy)] is not None:
                capacity[colouring[abs(dy)]] += columns
        if any(capacity[name] < counts[name] for name in x_plates):
            continue
        used = sum(1 for dy in range(-half, half + 1) if colouring[abs(dy)] is not None)
        same = sum(1 for dy in range(-half, half) if colouring[abs(dy)] == colouring[abs(dy + 1)])
        scored.append((used, same, colouring))
    for _, _, colouring in sorted(scored, key=lambda item: item[:2]):
        yield colouring


def _spread_colourings(counts, x_plates, half, columns):
    """Colourings for grids too tall to try every one: each x_plates capacitor gets a few more row
    levels than it needs, dealt out among the levels in a proportional round-robin."""
    for centre in list(x_plates) + [None]:
        for extra in itertools.product(range(3), repeat=len(x_plates)):
            levels = {}
            for name, more in zip(x_plates, extra):
                rows_needed = -(-counts[name] // columns) - (1 if centre == name else 0)
                levels[name] = max(0, -(-rows_needed // 2)) + more
            spare = half - sum(levels.values())
            if spare < 0:
                continue
            shares = dict(levels)
            shares[None] = spare
            given = {key: 0 for key in shares}
            colouring = [centre]
            for step in range(half):
                key = max((k for k in shares if given[k] < shares[k]),
                          key=lambda k: (shares[k] * (step + 1) / half - given[k], str(k)))
                colouring.append(key)
                given[key] += 1
            yield tuple(colouring)


def _assign(capacitors, rows, columns, pitch, classes):
    """Cell (dx, dy) about the centre of every active unit, or None when the list does not fit.

    classes[|dy|] names the only x_plates capacitor allowed in that row; the others may go anywhere.
    """
    px, py = pitch
    half_c, half_r = columns // 2, rows // 2
    special = {name for name in classes if name is not None}

    def allowed(name, p):
        return name not in special or classes[abs(p[1])] == name

    def inside(p):
        return abs(p[0]) <= half_c and abs(p[1]) <= half_r

    def distance(p):
        return (math.hypot(p[0] * px, p[1] * py), math.atan2(p[1], p[0]) % (2 * math.pi))

    free = sorted(((dx, dy) for dy in range(0, half_r + 1) for dx in range(-half_c, half_c + 1)
                   if dy > 0 or dx > 0), key=distance)
    cells = {}
    odd = sorted((i for i, (_, count) in enumerate(capacitors) if count % 2),
                 key=lambda i: (capacitors[i][1], i))
    centre = next((i for i in odd if allowed(capacitors[i][0], (0, 0))), None)
    if centre is not None:
        cells[(0, 0)] = capacitors[centre][0]

    # zero-sum triples for the other odd capacitors, a triple and its mirror at a time; a mirror that no
    # capacitor takes is left to dummies, so that one is sought among the outermost pairs
    rest = [capacitors[i][0] for i in odd if i != centre]
    while rest:
        first = rest.pop(0)
        partner = next((n for n in rest if n not in special or first not in special), None)
        if partner is not None:
            rest.remove(partner)
        owner = first if first in special else partner

        def fits(p):
            return owner is None or allowed(owner, p)

        found = _triple(free, inside, distance, fits, outermost=partner is None)
        if found is None:
            return None
        for p in found:
            free.remove(_representative(p))
            cells[p] = first
        if partner is not None:
            for p in found:
                cells[(-p[0], -p[1])] = partner

    # pairs from the centre outward, proportional round-robin
    need = {}
    for name, count in capacitors:
        used = sum(1 for who in cells.values() if who == name)
        need[name] = (count - used) // 2
    total = sum(need.values())
    if total > len(free):
        return None
    given = {name: 0 for name in need}
    order = {name: i for i, (name, _) in enumerate(capacitors)}
    for step in range(total):
        waiting = [n for n in need if given[n] < need[n]]
        name = max(waiting, key=lambda n: (need[n] * (step + 1) / total - given[n], need[n], -order[n]))
        # an unrestricted capacitor leaves enough free pairs in every x_plates row
        spare = {}
        for n in special:
            spare[n] = sum(1 for p in free if allowed(n, p)) - (need[n] - given[n])
        choice = None
        for p in free:
            if not allowed(name, p):
                continue
            if name not in special and any(allowed(n, p) and spare[n] <= 0 for n in special):
                continue
            choice = p
            break
        if choice is None:
            return None
        free.remove(choice)
        cells[choice] = name
        cells[(-choice[0], -choice[1])] = name
        given[name] += 1
    return cells


def _representative(p):
    return p if p[1] > 0 or (p[1] == 0 and p[0] > 0) else (-p[0], -p[1])


def _triple(free, inside, distance, fits, outermost):
    """Three cells of distinct free pairs whose offsets add up to zero, nearest the centre or furthest."""
    cells = [p for q in free for p in (q, (-q[0], -q[1])) if fits(p)]
    taken = set(free)
    best = None
    for i, a in enumerate(cells):
        for b in cells[i + 1:]:
            c = (-a[0] - b[0], -a[1] - b[1])
            if not inside(c) or not fits(c) or c == (0, 0):
                continue
            reps = {_representative(p) for p in (a, b, c)}
            if len(reps) != 3 or not reps <= taken:
                continue
            radii = [distance(p)[0] for p in (a, b, c)]
            key = -min(radii) if outermost else max(radii)
            if best is None or key < best[0]:
                best = (key, (a, b, c))
    return None if best is None else best[1]
