import functools
import itertools
import math
import os
import re
from dataclasses import dataclass

from .. import kit
from .geometry import RING_WIDTH, Canvas, ring_pins, tap_ring
from .views import spice_subckt

# LAYERS
METAL5 = kit.METAL5
VIA4 = kit.VIA4
TOPVIA1 = kit.TOPVIA1
TOPMETAL1 = kit.TOPMETAL1
TOPVIA2 = kit.TOPVIA2
TOPMETAL2 = kit.TOPMETAL2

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
LANDING = TOPVIA + 2 * TOPVIA_METAL5  # Metal5 under a TopVia1 in a channel
LANE_PITCH = 0.6  # Metal3 lanes under a column, and Metal4 collectors over the tap ring
LANE_WIDTH = 0.3
LANE_SPACE = 0.3  # between the outer lanes of neighbouring columns, past LANE_PITCH
LANE_END = 0.15  # metal past the centre of the last via
TRACK_PITCH = 0.51  # Metal2 tracks of the channel capacitors' top plates in a channel
TRACK_MARGIN = 0.35  # from a plate's edge to the nearest track
PAD_HEIGHT = 0.5  # Metal3 between a jog and its track, past M3.d
SPINE_GAP = 0.6  # from the frame to the first top-plate spine on its left
COLLECTOR_GAP = 0.5  # from the tap ring's outer edge to the first collector
PIN_WIDTH = 0.8
PIN_HEIGHT = 1.3  # also takes the stack from TopMetal2 of an X-facing plate
PIN_SPACE = 0.6
PIN_GAP = 0.4  # Metal4 from the highest collector to the pins
STACK_ENCLOSURE = 0.5  # TV2.c: TopMetal1 round the TopVia2 of a pin's stack
RING_CLEARANCE = 1.0
FINGER_LONGEST = 4.4  # trim Metal5 along a plate, clear of the next column's
NAME = re.compile(r"^[a-z][a-z0-9]*$")
DUMMY = None


# OWN-WIRING TRIMS
# Wiring from a capacitor's top plate to its own bottom plate adds to the capacitor, so it must be the
# same per unit for every capacitor of an array, or the ratios move. The landings of the channel
# capacitors and the neighbours of each unit make it unequal, so every capacitor gets a trim, a length
# of Metal5 on its top plate beside its own plates. The landings of a channel capacitor are drawn this
# long along their plate. An X-facing capacitor is given (bridges, length, count): at the places where
# two of its units are stacked in one column, nearest the centre first, its TopMetal1 sheet crosses the
# channel at the first `bridges` and a Metal5 finger this long lies in the first `count`. The figures
# are set from Magic's extraction of each array (make parasitics); an array that is not listed is drawn
# untrimmed.
OWN_TRIMS = {
    "cap_array_u3p6_c1x32_cqx16_c3x16_c2x49_chx49_xc2_xch": {
        "c1": 0.86, "cq": 0.85, "c3": 0.84, "c2": (16, 1.5, 2), "ch": (20, 0.0, 0)},
    "cap_array_u3p6_c1x32_cqx16_c3x15_c2x50_xc2": {"cq": 0.84, "c3": 0.69, "c2": (0, 3.74, 4)},
}


def _tag(value, point="p"):
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", point)


@dataclass(frozen=True)
class CapArray:
    """cap_cmim unit array: common-centroid capacitors, one ring of dummy units and a ptap ring.

    unit: side of one square MIM in um; capacitors: (name, unit count) pairs; x_plates: up to two
    capacitors whose top plates face X and N, each in rows of its own joined on TopMetal1.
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
        """Capacitors whose top plates drop to landings in the channels and reach Metal3 lanes."""
        return [name for name in self.names if name not in self.x_plates]

    def _reach(self):
        """How far a top plate's TopMetal1 drop reaches past the edge of its plate, to cover its TopVia1."""
        return self._plate_space() + LANDING / 2 + TOPVIA / 2 + TOPVIA_TOPMETAL

    def pitch(self):
        """(x, y) pitch of the unit grid in um."""
        plate = self.unit + 2 * PLATE_MARGIN
        pad = self.unit - 2 * _pad_inset(self.unit)
        space = self._plate_space()
        x = max(plate + space, pad + TOPMETAL_SPACE)
        # a landing beside the plate, its drop TM1.b short of the pad across the channel, and a Metal2
        # track in the channel for each channel capacitor
        tracks = max(len(self.channel_names) - 1, 0) * TRACK_PITCH + 2 * TRACK_MARGIN
        channel = max(2 * space + LANDING, tracks,
                      TOPMETAL_SPACE + self._reach() - PLATE_MARGIN - _pad_inset(self.unit))
        return _ceil(x), _ceil(plate + channel)

    def grid(self):
        """(rows, columns) of the active area, both odd, the ring of dummies not counted."""
        return _plan(self.capacitors, self.x_plates, self.pitch())[0]

    def row_classes(self):
        """Which x_plates capacitor owns each row of the active area, bottom first (None: the others)."""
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
        return _Drawing(self, layout).draw()


class _Drawing:
    """One drawing of a CapArray: units, plate wiring, lanes to the pins on the top edge, and the tap ring."""

    def __init__(self, array, layout):
        self.array = array
        self.cell = layout.create_cell(array.name)
        self.canvas = Canvas(layout, self.cell)
        self.grid = array.placement()
        self.rows, self.columns = len(self.grid), len(self.grid[0])
        self.px, self.py = array.pitch()
        self.u = array.unit
        self.space = array._plate_space()
        self.trims = dict(OWN_TRIMS.get(array.name, {}))
        for name, trim in self.trims.items():
            if name in array.x_plates:
                bridges, length, count = trim
                usable = bridges >= 0 and count >= 0 and (count == 0 or LANDING - 1e-9 <= length <= FINGER_LONGEST)
            else:
                usable = name in array.names and LANDING - 1e-9 <= trim <= FINGER_LONGEST
            if not usable:
                raise RuntimeError(f"{array.name}: the trim of {name!r} ({trim}) can't be drawn")
        self.special = set(array.x_plates)
        self.channel = array.channel_names
        self.lane_slots = int((self.px - LANE_WIDTH - LANE_SPACE) / LANE_PITCH + 1e-9) + 1
        # the centre of a column keeps clear for the Metal4 jog and Metal3 pad of each landing
        self.lanes = [slot for slot in range(self.lane_slots)
                      if abs(slot - (self.lane_slots - 1) / 2) * LANE_PITCH > LANE_PITCH - 1e-9]

    # geometry of one unit
    def plate(self, c, r):
        x, y = c * self.px, r * self.py
        m = PLATE_MARGIN
        return x - m, y - m, x + self.u + m, y + self.u + m

    def cx(self, c):
        return c * self.px + self.u / 2

    def cy(self, r):
        return r * self.py + self.u / 2

    def lane_x(self, c, slot):
        return self.cx(c) + (slot - (self.lane_slots - 1) / 2) * LANE_PITCH

    def landing_y(self, r, up):
        if up:
            return self.plate(0, r)[3] + self.space + LANDING / 2
        return self.plate(0, r)[1] - self.space - LANDING / 2

    def who(self, c, r):
        return self.grid[r][c]

    def is_x(self, c, r):
        return self.who(c, r) in self.special

    def draw(self):
        canvas, u = self.canvas, self.u
        size = f"{_tag(u, '.')}u"
        for r in range(self.rows):
            for c in range(self.columns):
                canvas.place("cmim", {"w": size, "l": size}, c * self.px, r * self.py)

        # dummy frame: the ring's bottom plates joined on Metal5 all round
        left, bottom = self.plate(0, 0)[:2]
        right, top = self.plate(self.columns - 1, self.rows - 1)[2:]
        for r in (0, self.rows - 1):
            y1, y2 = self.plate(0, r)[1], self.plate(0, r)[3]
            canvas.box(METAL5, left, y1, right, y2)
        for c in (0, self.columns - 1):
            x1, x2 = self.plate(c, 0)[0], self.plate(c, 0)[2]
            canvas.box(METAL5, x1, bottom, x2, top)
        self.frame = (left, bottom, right, top)

        self.pins_x = self._place_pins()
        self.directions = self._directions()
        self._dummy_ties()
        self._channel_tops()
        self._x_tops()
        self._x_sheets()
        self._bottoms()
        ring = self._tap_ring()
        pins = self._pins(ring)
        return self.cell, pins

    # PINS ALONG THE TOP EDGE
    def _place_pins(self):
        """x of every port's pin and, for the ports with lanes, the (column, slot) of the lane.

        The X-facing top plates take the right end, each over the column of a unit of its own; the other
        ports are spread over the rest in port order, bottom plates beside their top plates.
        """
        array = self.array
        taken = set()
        placed = {}

        def fits(x):
            return all(abs(x - other) >= PIN_WIDTH + PIN_SPACE - 1e-9 for other in placed.values())

        def clear(x):
            # the TopMetal2 of an X-facing pin keeps TM2.b from the other one
            return all(abs(x - other) >= TOPMETAL2_WIDTH + TOPMETAL2_SPACE - 1e-9
                       for port, other in placed.items() if port in x_ports)

        x_ports = [f"{name}_top" for name in array.x_plates]
        self.x_pin = {}
        for name in reversed(array.x_plates):
            for c in range(self.columns - 2, 0, -1):
                units = [r for r in range(1, self.rows - 1) if self.who(c, r) == name]
                x = self.cx(c)
                if units and fits(x) and clear(x):
                    placed[f"{name}_top"] = x
                    self.x_pin[name] = (c, max(units))
                    break
            else:
                raise RuntimeError(f"{array.name}: no column takes the pin of {name}_top")

        order = []
        for name in array.names:
            if name not in self.special:
                order += [f"{name}_bot", f"{name}_top"]
        order.append("sub")
        order += [f"{name}_bot" for name in array.names if name in self.special]
        limit = min(placed.values()) - (TOPMETAL2_WIDTH / 2 + PIN_SPACE) if placed else self.frame[2]
        start = self.cx(0)
        self.single = {}
        for i, port in enumerate(order):
            target = start + (limit - start) * i / max(len(order) - 1, 1)
            options = []
            for c in range(self.columns):
                for slot in self.lanes:
                    x = self.lane_x(c, slot)
                    if (c, slot) in taken or x > limit + 1e-9 or not fits(x):
                        continue
                    done = [v for k, v in placed.items() if k in order]
                    if done and x <= max(done):
                        continue
                    options.append((abs(x - target), x, c, slot))
            if not options:
                raise RuntimeError(f"{array.name}: no place on the top edge for the pin of {port}")
            _, x, c, slot = min(options)
            taken.add((c, slot))
            placed[port] = x
            self.single[port] = (c, slot)
        return placed

    # CHANNEL USE
    def _directions(self):
        """Whether each unit that reaches into a channel does so upwards (True) or downwards.

        In a column, a unit that reaches up and the unit above it that reaches down would meet in one
        channel, so every run of such units reaches down below some row and up above it; the row is
        chosen so that the fewest reach towards an X-facing plate. The ring rows reach outwards.
        """
        directions = {}
        for c in range(self.columns):
            run = []
            for r in range(self.rows + 1):
                user = r < self.rows and not self.is_x(c, r)
                if user:
                    run.append(r)
                    continue
                if run:
                    directions.update(self._split(c, run))
                run = []
        return directions

    def _split(self, c, run):
        def faces_x(r, up):
            other = r + 1 if up else r - 1
            return 0 <= other < self.rows and self.is_x(c, other)

        best = None
        for k in range(len(run) + 1):
            choice = {r: i >= k for i, r in enumerate(run)}
            if choice.get(0) is True or choice.get(self.rows - 1) is False:
                continue
            cost = sum(faces_x(r, up) for r, up in choice.items())
            # mirrored columns take mirrored choices, so a tie goes down on the left and up on the right
            lean = sum(1 for up in choice.values() if up == (c < self.columns // 2))
            key = (cost, lean, k)
            if best is None or key < best[0]:
                best = (key, choice)
        if best is None:
            raise RuntimeError(f"{self.array.name}: column {c} has no order of channel drops")
        return {(c, r): up for r, up in best[1].items()}

    def _drop(self, c, r, up):
        """TopMetal1 from the pad's centre over its TopVia1 on a Metal5 landing in the channel; the landing's y.

        The landing's length along the plate is the capacitor's trim.
        """
        canvas = self.canvas
        y = self.landing_y(r, up)
        x = self.cx(c)
        end = y + (1 if up else -1) * (TOPVIA / 2 + TOPVIA_TOPMETAL)
        canvas.box(TOPMETAL1, x - TOPMETAL_WIDTH / 2, self.cy(r), x + TOPMETAL_WIDTH / 2, end)
        _square(canvas, TOPVIA1, x, y, TOPVIA)
        length = self.trims.get(self.who(c, r), LANDING)
        canvas.box(METAL5, x - length / 2, y - LANDING / 2, x + length / 2, y + LANDING / 2)
        return y

    def _dummy_ties(self):
        """Every dummy's top plate to its own bottom plate, beside the MIM towards its channel."""
        canvas = self.canvas
        for r in range(self.rows):
            for c in range(self.columns):
                if self.who(c, r) is not DUMMY:
                    continue
                up = self.directions[(c, r)]
                _, y1, _, y2 = self.plate(c, r)
                x = self.cx(c)
                if up:
                    via = y2 - TOPVIA_METAL5 - TOPVIA
                    canvas.box(TOPVIA1, x - TOPVIA / 2, via, x + TOPVIA / 2, via + TOPVIA)
                    canvas.box(TOPMETAL1, x - TOPMETAL_WIDTH / 2, self.cy(r), x + TOPMETAL_WIDTH / 2,
                               via + TOPVIA + TOPVIA_TOPMETAL)
                else:
                    via = y1 + TOPVIA_METAL5
                    canvas.box(TOPVIA1, x - TOPVIA / 2, via, x + TOPVIA / 2, via + TOPVIA)
                    canvas.box(TOPMETAL1, x - TOPMETAL_WIDTH / 2, via - TOPVIA_TOPMETAL, x + TOPMETAL_WIDTH / 2,
                               self.cy(r))

    def _lane(self, x, y1, y2):
        self.canvas.box(kit.METAL3, x - LANE_WIDTH / 2, min(y1, y2) - LANE_END, x + LANE_WIDTH / 2,
                        max(y1, y2) + LANE_END)

    # TOP PLATES BEHIND THE CHANNELS
    def _channel_tops(self):
        """Each channel capacitor's units drop to landings; a Metal4 jog from each landing reaches the
        capacitor's own Metal2 track in that channel, and the tracks run left to a Metal3 spine."""
        canvas = self.canvas
        frame_left = self.frame[0]
        # the first capacitor's bottom-plate lane lies leftmost in the array, so its top-plate spine goes
        # outermost, away from it
        self.spine_order = list(reversed(self.channel))
        self.top_spine = {name: _ceil(frame_left - SPINE_GAP - LANE_WIDTH / 2 - i * LANE_PITCH)
                          for i, name in enumerate(self.spine_order)}
        self.tracks = {name: [] for name in self.channel}
        # the capacitor with the most units takes the middle track, which lies furthest from both plates,
        # and the others go outwards in turn
        counts = dict(self.array.capacitors)
        ranked = sorted(self.channel, key=lambda name: (-counts[name], self.channel.index(name)))
        slots = sorted(range(len(ranked)), key=lambda slot: (abs(slot - (len(ranked) - 1) / 2), slot))
        self.track_slot = dict(zip(ranked, slots))
        runs = {}
        for r in range(1, self.rows - 1):
            for c in range(1, self.columns - 1):
                name = self.who(c, r)
                if name not in self.channel:
                    continue
                up = self.directions[(c, r)]
                # channel k lies between rows k - 1 and k
                k = r + 1 if up else r
                y_track = _ceil(self.plate(0, k - 1)[3] + TRACK_MARGIN + self.track_slot[name] * TRACK_PITCH)
                y = self._drop(c, r, up)
                x = self.cx(c)
                _square(canvas, VIA4, x, y, VIA)
                canvas.box(kit.METAL4, x - LANE_WIDTH / 2, min(y, y_track) - LANE_END, x + LANE_WIDTH / 2,
                           max(y, y_track) + LANE_END)
                _square(canvas, kit.VIA3, x, y_track, VIA)
                canvas.box(kit.METAL3, x - LANE_WIDTH / 2, y_track - PAD_HEIGHT / 2, x + LANE_WIDTH / 2,
                           y_track + PAD_HEIGHT / 2)
                _square(canvas, kit.VIA2, x, y_track, VIA)
                runs.setdefault((name, y_track), []).append(x)
        for (name, y), xs in runs.items():
            spine = self.top_spine[name]
            canvas.box(kit.METAL2, spine - LANE_END, y - LANE_WIDTH / 2, max(xs) + LANE_END, y + LANE_WIDTH / 2)
            _square(canvas, kit.VIA2, spine, y, VIA)
            self.tracks[name].append(y)

    # X-FACING TOP PLATES
    def _x_tops(self):
        """TopMetal1 along each row's run of units and across channels to the same capacitor's row beside
        it; TopMetal2 jumpers between the pieces that remain apart."""
        canvas = self.canvas
        half = TOPMETAL_WIDTH / 2
        self.x_straps = {}
        # the TopMetal2 from each pin's unit to the top edge, before any jumper
        used = {}
        for name, (c, r) in self.x_pin.items():
            used.setdefault(c, []).append((self.cy(r) - TOPMETAL2_WIDTH / 2, math.inf))
        for name in self.array.x_plates:
            cells = {(c, r) for r in range(1, self.rows - 1) for c in range(1, self.columns - 1)
                     if self.who(c, r) == name}
            parent = {p: p for p in cells}

            def find(p):
                while parent[p] != p:
                    parent[p] = parent[parent[p]]
                    p = parent[p]
                return p

            def join(a, b):
                parent[find(a)] = find(b)

            # runs along the rows
            for (c, r) in sorted(cells):
                if (c + 1, r) in cells:
                    canvas.box(TOPMETAL1, self.cx(c), self.cy(r) - half, self.cx(c + 1), self.cy(r) + half)
                    join((c, r), (c + 1, r))
            # one bridge between the runs of neighbouring rows, nearest the middle column
            middle = self.columns // 2
            for r in range(1, self.rows - 2):
                shared = sorted((abs(c - middle), c) for c in range(self.columns) if (c, r) in cells
                                and (c, r + 1) in cells)
                done = set()
                for _, c in shared:
                    key = (find((c, r)), find((c, r + 1)))
                    if key[0] == key[1] or key in done:
                        continue
                    canvas.box(TOPMETAL1, self.cx(c) - half, self.cy(r), self.cx(c) + half, self.cy(r + 1))
                    join((c, r), (c, r + 1))
                    done.add(key)
            # jumpers, cheapest first, over the rows between
            options = []
            for c in range(1, self.columns - 1):
                column = sorted(r for (cc, r) in cells if cc == c)
                for a, b in zip(column, column[1:]):
                    if b == a + 1:
                        continue
                    between = range(a + 1, b)
                    cost = (b - a) + sum(2 for rr in between if not self.is_x(c, rr))
                    options.append((cost, abs(c - middle), c, a, b))
            for _, _, c, a, b in sorted(options):
                if find((c, a)) == find((c, b)):
                    continue
                y1, y2 = self.cy(a) - TOPMETAL2_WIDTH / 2, self.cy(b) + TOPMETAL2_WIDTH / 2
                if any(y1 < o2 + TOPMETAL2_SPACE and o1 < y2 + TOPMETAL2_SPACE for o1, o2 in used.get(c, [])):
                    continue
                used.setdefault(c, []).append((y1, y2))
                for rr in (a, b):
                    _square(canvas, TOPVIA2, self.cx(c), self.cy(rr), TOPVIA2_SIZE)
                canvas.box(TOPMETAL2, self.cx(c) - TOPMETAL2_WIDTH / 2, y1, self.cx(c) + TOPMETAL2_WIDTH / 2, y2)
                join((c, a), (c, b))
            if len({find(p) for p in cells}) > 1:
                raise RuntimeError(f"{self.array.name}: the top plates of {name} do not join up")

            # to the pin: TopMetal2 from the topmost unit of the pin's column
            c, r = self.x_pin[name]
            _square(canvas, TOPVIA2, self.cx(c), self.cy(r), TOPVIA2_SIZE)
            self.x_straps[name] = (self.cx(c), self.cy(r))

    def _x_sheets(self):
        """TopMetal1 over the X-facing units: across the gap to a neighbour of the same capacitor in the row,
        the pads' height, and at the trim's bridged places across the channel to the unit above; then the
        trim's Metal5 fingers under the bridges."""
        canvas = self.canvas
        pad = self.u / 2 - _pad_inset(self.u)
        bridged, fingers = set(), []
        for name in self.array.x_plates:
            bridges, length, count = self.trims.get(name, (0, 0.0, 0))
            sites = self._trim_sites(name)
            if max(bridges, count) > len(sites):
                raise RuntimeError(f"{self.array.name}: {name} has {len(sites)} places between stacked units, "
                                   f"not {max(bridges, count)}")
            bridged.update(sites[:bridges])
            fingers += [(c, r, length) for c, r in sites[:count]]

        # each unit's piece reaches halfway to a neighbour it joins, so the pieces meet and no TopMetal1
        # edge comes nearer another net than the pads do
        for r in range(1, self.rows - 1):
            for c in range(1, self.columns - 1):
                name = self.who(c, r)
                if name not in self.special:
                    continue
                left = self.px / 2 if self.who(c - 1, r) == name else pad
                right = self.px / 2 if self.who(c + 1, r) == name else pad
                down = self.py / 2 if (c, r - 1) in bridged else pad
                up = self.py / 2 if (c, r) in bridged else pad
                x, y = self.cx(c), self.cy(r)
                canvas.box(TOPMETAL1, x - left, y - down, x + right, y + up)
        for c, r, length in fingers:
            x = self.cx(c)
            canvas.box(TOPMETAL1, x - TOPMETAL_WIDTH / 2, self.cy(r), x + TOPMETAL_WIDTH / 2, self.cy(r + 1))
            y1 = self.plate(c, r)[3] + self.space
            y2 = self.plate(c, r + 1)[1] - self.space
            canvas.box(METAL5, x - length / 2, y1, x + length / 2, y2)
            _square(canvas, TOPVIA1, x, (y1 + y2) / 2, TOPVIA)

    def _trim_sites(self, name):
        """(column, row) of every unit of the capacitor with another of its units above, nearest the centre first."""
        sites = [(c, r) for r in range(1, self.rows - 2) for c in range(1, self.columns - 1)
                 if self.who(c, r) == name and self.who(c, r + 1) == name]
        middle = ((self.columns - 1) / 2, (self.rows - 2) / 2)
        return sorted(sites, key=lambda p: (round(math.hypot((p[0] - middle[0]) * self.px,
                                                             (p[1] - middle[1]) * self.py), 6), p[1], p[0]))

    # BOTTOM PLATES
    def _bottoms(self):
        """Metal4 buses under each row, spread over the plate's height, and a Metal3 spine for each capacitor
        in the column of its pin."""
        canvas = self.canvas
        names = self.array.names
        margin = PLATE_MARGIN
        u, py = self.u, self.py
        spine = {name: self.lane_x(*self.single[f"{name}_bot"]) for name in names}
        self.spines = {name: [] for name in names}
        for r in range(1, self.rows - 1):
            inner = self.grid[r][1:-1]
            present = [n for n in names if n in inner] + (["sub"] if DUMMY in inner else [])
            low = r * py - margin + PLATE_SPACE + BOTTOM_WIDTH / 2
            high = r * py + u + margin - PLATE_SPACE - BOTTOM_WIDTH / 2
            step = (high - low) / (len(present) - 1) if len(present) > 1 else 0
            begin = low if len(present) > 1 else (low + high) / 2
            for i, net in enumerate(present):
                y = _ceil(begin + i * step)
                xs = [self.cx(c) for c in range(1, self.columns - 1)
                      if (self.who(c, r) is DUMMY and net == "sub") or self.who(c, r) == net]
                for x in xs:
                    for dx in (-0.3, 0.3):
                        _square(canvas, VIA4, x + dx, y, VIA)
                if net == "sub":
                    # to the frame in the left column
                    for dx in (-0.3, 0.3):
                        _square(canvas, VIA4, self.cx(0) + dx, y, VIA)
                    canvas.box(kit.METAL4, self.cx(0) - 0.45, y - BOTTOM_WIDTH / 2, max(xs) + 0.45,
                               y + BOTTOM_WIDTH / 2)
                    continue
                x = spine[net]
                _square(canvas, kit.VIA3, x, y, VIA)
                canvas.box(kit.METAL4, min(min(xs) - 0.45, x - LANE_END), y - BOTTOM_WIDTH / 2,
                           max(max(xs) + 0.45, x + LANE_END), y + BOTTOM_WIDTH / 2)
                self.spines[net].append((x, y))

    # TAP RING, COLLECTORS AND PINS
    def _tap_ring(self):
        canvas = self.canvas
        left, bottom, right, top = self.frame
        if self.channel:
            left = min(self.top_spine.values()) - LANE_WIDTH / 2
        ring = tap_ring(canvas, left - RING_CLEARANCE, bottom - RING_CLEARANCE, right + RING_CLEARANCE,
                        top + RING_CLEARANCE)
        # tied to the frame along the bottom row, away from the lanes
        y_ring = ring[1] + 0.25
        for c in sorted({1, self.columns // 2, self.columns - 2}):
            x = self.cx(c)
            canvas.box(METAL5, x - 0.3, y_ring - 0.2, x + 0.3, bottom + 0.2)
            _stack(canvas, x, y_ring)
        return ring

    def _pins(self, ring):
        canvas = self.canvas
        y_ring = ring[3]
        collector = {name: _ceil(y_ring + COLLECTOR_GAP + i * LANE_PITCH) for i, name in enumerate(self.spine_order)}
        highest = max(collector.values()) + LANE_WIDTH / 2 if self.channel else y_ring
        pin_bottom = _ceil(highest + PIN_GAP)
        pin_top = pin_bottom + PIN_HEIGHT
        pin_y = pin_top - PIN_HEIGHT / 2
        pins = []

        def pin(port, x, use="SIGNAL"):
            box = (_snap(x - PIN_WIDTH / 2), pin_bottom, _snap(x + PIN_WIDTH / 2), pin_top)
            canvas.box(kit.METAL4, *box)
            canvas.label("Metal4", port, x, pin_y)
            pins.append((port, use, kit.METAL4, box))

        # channel capacitors: spines left of the frame, collectors over the tap ring
        for name in self.channel:
            y = collector[name]
            x_spine = self.top_spine[name]
            x_pin = self.pins_x[f"{name}_top"]
            self._lane(x_spine, min(self.tracks[name]), y)
            _square(canvas, kit.VIA3, x_spine, y, VIA)
            _square(canvas, kit.VIA3, x_pin, y, VIA)
            canvas.box(kit.METAL4, min(x_spine, x_pin) - LANE_END, y - LANE_WIDTH / 2, max(x_spine, x_pin) + LANE_END,
                       y + LANE_WIDTH / 2)
            self._lane(x_pin, y, pin_y)
            _square(canvas, kit.VIA3, x_pin, pin_y, VIA)
            pin(f"{name}_top", x_pin)

        # X-facing plates: TopMetal2 up to a stack down to the pin
        for name, (x, y) in self.x_straps.items():
            via2 = pin_top - TOPMETAL2_WIDTH / 2
            canvas.box(TOPMETAL2, x - TOPMETAL2_WIDTH / 2, y - TOPMETAL2_WIDTH / 2, x + TOPMETAL2_WIDTH / 2, pin_top)
            _square(canvas, TOPVIA2, x, via2, TOPVIA2_SIZE)
            half = TOPVIA2_SIZE / 2 + STACK_ENCLOSURE
            canvas.box(TOPMETAL1, x - half, via2 - half, x + half, pin_y + TOPVIA / 2 + TOPVIA_TOPMETAL)
            _square(canvas, TOPVIA1, x, pin_y, TOPVIA)
            _square(canvas, METAL5, x, pin_y, LANDING)
            _square(canvas, VIA4, x, pin_y, VIA)
            pin(f"{name}_top", x)

        # bottom plates: the spines in the array rise to their pins
        for name in self.array.names:
            port = f"{name}_bot"
            x = self.pins_x[port]
            ys = [y for _, y in self.spines[name]]
            self._lane(x, min(ys), pin_y)
            _square(canvas, kit.VIA3, x, pin_y, VIA)
            pin(port, x)

        # substrate: up from the tap ring
        x = self.pins_x["sub"]
        y = ring[3] - RING_WIDTH / 2
        canvas.via("Metal1", "Metal2", x, y)
        canvas.via("Metal2", "Metal3", x, y)
        self._lane(x, y, pin_y)
        _square(canvas, kit.VIA3, x, pin_y, VIA)
        pin("sub", x, "GROUND")
        pins += ring_pins(ring)
        order = {port: i for i, port in enumerate(self.array.ports)}
        return sorted(pins, key=lambda p: (order[p[0]], p[3][0]))


def _snap(value):
    return round(value / kit.GRID) * kit.GRID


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
# Estimated wiring on the X-facing plates, fF, for choosing among row colourings: per unit of boundary
# between an X-facing row and another row or the ring, per row end, per um of TopMetal2 or lane, and per
# unit of another capacitor that a jumper or lane passes over.
BOUNDARY_FF = 0.18
SIDE_FF = 0.15
ROW_END_FF = 0.15
JUMPER_FF = 0.5
WIRE_FF_PER_UM = 0.07
CROSSING_FF = 0.15
AREA_SLACK = 1.15  # grids up to this much larger than the smallest are weighed by their wiring
AREA_FF_PER_UM2 = 0.002  # the worth of area against wiring on X
SPREAD_LIMIT = 0.08  # row colourings that keep every spread this near 1 come first
COLOURINGS_TRIED = 60  # per grid, best estimate first


@functools.lru_cache(maxsize=64)
def _plan(capacitors, x_plates, pitch):
    """((rows, columns), row classes by |dy|, cells) of the grid and colouring that take the list.

    Without x_plates the smallest grid wins. With them, each x_plates capacitor has rows of its own, and
    among the grids up to AREA_SLACK larger than the smallest that takes the list, the one with the
    least estimated wiring on those plates wins.
    """
    px, py = pitch
    total = sum(count for _, count in capacitors)
    candidates = []
    for rows in range(1, 2 * total + 2, 2):
        for columns in range(1, 2 * total + 2, 2):
            if rows * columns < total or rows * columns > 4 * total + 16:
                continue
            width, height = (columns + 2) * px, (rows + 2) * py
            candidates.append((round(width * height, 3), abs(math.log(width / height)), rows, columns))
    best, smallest = None, None
    for area, _, rows, columns in sorted(candidates):
        if smallest is not None and (not x_plates or area > smallest * AREA_SLACK):
            break
        for tried, classes in enumerate(_row_classes(capacitors, x_plates, rows, columns, pitch)):
            if tried >= COLOURINGS_TRIED:
                break
            cells = _assign(capacitors, rows, columns, pitch, classes)
            if cells is None:
                continue
            if smallest is None:
                smallest = area
            worst = max(abs(value - 1) for value in _spreads(capacitors, cells, pitch).values())
            key = (worst > SPREAD_LIMIT, _cost(x_plates, rows, columns, pitch, classes, cells, area))
            if best is None or key < best[0]:
                best = (key, ((rows, columns), classes, cells))
            if worst <= SPREAD_LIMIT:
                break
    if best is None:
        raise ValueError(f"capacitors: no grid takes {capacitors!r}")
    return best[1]


def _spreads(capacitors, cells, pitch):
    """Each capacitor's RMS distance from the centre over that of every active unit."""
    px, py = pitch

    def rms(names):
        squares = [(dx * px) ** 2 + (dy * py) ** 2 for (dx, dy), who in cells.items() if who in names]
        return math.sqrt(sum(squares) / len(squares))

    whole = rms({name for name, _ in capacitors})
    return {name: (rms({name}) / whole if whole else 1.0) for name, _ in capacitors}


def _cost(x_plates, rows, columns, pitch, classes, cells, area):
    """Estimated wiring on the X-facing plates, fF, plus the area at AREA_FF_PER_UM2."""
    if not x_plates:
        return area * AREA_FF_PER_UM2
    px, py = pitch
    half_c, half_r = columns // 2, rows // 2
    estimate = area * AREA_FF_PER_UM2
    for (dx, dy), who in cells.items():
        if who not in x_plates:
            continue
        for (ex, ey), weight in (((1, 0), SIDE_FF), ((-1, 0), SIDE_FF), ((0, 1), BOUNDARY_FF), ((0, -1), BOUNDARY_FF)):
            if cells.get((dx + ex, dy + ey)) not in x_plates:
                estimate += weight
    for name in x_plates:
        ys = sorted({dy for (dx, dy), who in cells.items() if who == name})
        for y in ys:
            xs = sorted(dx for (dx, dy), who in cells.items() if who == name and dy == y)
            estimate += sum(JUMPER_FF for a, b in zip(xs, xs[1:]) if b - a > 1)
        for a, b in zip(ys, ys[1:]):
            if b - a > 1:
                crossed = sum(1 for dy in range(a + 1, b) if classes[abs(dy)] is None)
                estimate += (b - a) * py * WIRE_FF_PER_UM + crossed * CROSSING_FF
        crossed = sum(1 for dy in range(max(ys) + 1, half_r + 1) if classes[abs(dy)] is None)
        estimate += (half_r + 1 - max(ys)) * py * WIRE_FF_PER_UM + crossed * CROSSING_FF
    return round(estimate, 6)


def _wiring_estimate(x_plates, rows, columns, pitch, classes):
    """Rough wiring on the X-facing plates of one colouring, fF."""
    if not x_plates:
        return 0.0
    px, py = pitch
    half = rows // 2
    kinds = [classes[abs(dy)] for dy in range(-half, half + 1)]
    bounded = [None] + kinds + [None]
    boundaries = sum(1 for a, b in zip(bounded, bounded[1:]) if (a is None) != (b is None))
    estimate = boundaries * columns * BOUNDARY_FF + 2 * sum(k is not None for k in kinds) * ROW_END_FF
    for name in x_plates:
        ys = [dy for dy in range(-half, half + 1) if classes[abs(dy)] == name]
        for a, b in zip(ys, ys[1:]):
            if b - a > 1:
                crossed = sum(1 for dy in range(a + 1, b) if classes[abs(dy)] is None)
                estimate += (b - a) * py * WIRE_FF_PER_UM + crossed * CROSSING_FF
        crossed = sum(1 for dy in range(max(ys) + 1, half + 1) if classes[abs(dy)] is None)
        estimate += (half + 1 - max(ys)) * py * WIRE_FF_PER_UM + crossed * CROSSING_FF
    return round(estimate, 6)


def _row_classes(capacitors, x_plates, rows, columns, pitch):
    """Symmetric row colourings by |dy|: the x_plates capacitor that owns each row, or None for the rows
    of the others; the colourings whose rows keep every spread near 1 first, then by estimated wiring.
    """
    half = rows // 2
    if not x_plates:
        yield tuple([None] * (half + 1))
        return
    counts = dict(capacitors)
    others = sum(count for name, count in capacitors if name not in x_plates)
    options = list(x_plates) + [None]
    if len(options) ** (half + 1) <= 20000:
        candidates = itertools.product(options, repeat=half + 1)
    else:
        candidates = _spread_colourings(counts, x_plates, half, columns)
    px, py = pitch

    def across(count, rows_held):
        # units fill their rows from the middle outward
        width = min(columns, max(1, -(-count // max(rows_held, 1))))
        xs = sorted(range(-(columns // 2), columns // 2 + 1), key=abs)[:width]
        return sum(dx * dx for dx in xs) / len(xs) * px * px

    def square(dys, count):
        return across(count, len(dys)) + sum(d * d for d in dys) / len(dys) * py * py

    every = list(range(-half, half + 1))
    whole = square(every, sum(counts.values()))
    scored = []
    for colouring in set(candidates):
        owned = {key: [dy for dy in every if colouring[abs(dy)] == key] for key in options}
        if others and not owned[None]:
            continue
        if len(owned[None]) * columns < others:
            continue
        fits = True
        for name in x_plates:
            ys = owned[name]
            capacity = len(ys) * columns
            if counts[name] % 2 and 0 not in ys:
                # a zero-sum triple of the capacitor's own rows, its mirror left to dummies
                if not any(a + b + c == 0 for a in ys for b in ys for c in ys):
                    fits = False
                    break
                capacity -= 3
            if capacity < counts[name]:
                fits = False
                break
        if not fits:
            continue
        held = {key: (counts[key] if key is not None else others) for key in options}
        worst = max(abs(math.sqrt(square(owned[key], held[key]) / whole) - 1) for key in options
                    if owned[key] and held[key])
        scored.append((worst > SPREAD_LIMIT, _wiring_estimate(x_plates, rows, columns, pitch, colouring),
                       worst, colouring))
    for *_, colouring in sorted(scored, key=lambda item: (item[0], item[1], item[2], str(item[3]))):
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

    classes[|dy|] names the x_plates capacitor that owns that row; None rows take the others.
    """
    px, py = pitch
    half_c, half_r = columns // 2, rows // 2
    special = {name for name in classes if name is not None}

    def allowed(name, p):
        owner = classes[abs(p[1])]
        return owner == name if name in special else owner is None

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
    # capacitor takes is left to dummies, so that one is sought among the outermost pairs. The mirror of
    # an x_plates capacitor's triple lies in its own rows, so it never has a partner.
    rest = [capacitors[i][0] for i in odd if i != centre]
    while rest:
        first = rest.pop(0)
        partner = None if first in special else next((n for n in rest if n not in special), None)
        if partner is not None:
            rest.remove(partner)

        def fits(p):
            return allowed(first, p)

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
        choice = next((p for p in free if allowed(name, p)), None)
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
