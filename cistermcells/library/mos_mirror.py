import re
from dataclasses import dataclass

from .. import kit
from .geometry import CONT_SIZE, Canvas, ring_pins, tap_ring
from .views import spice_subckt

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
ORDERS = ("interdigitated", "common_centroid")
GATES = ("common", "split")
DUMMY = "dummy"
MOST_UNITS = 64  # active units in one row

# unit geometry from the SG13_dev PCell at ng = 1, relative to its origin, in um
SIDE = 0.34  # Activ from its edge to the gate
STRIP = (0.07, 0.23)  # Metal1 of the left diffusion; the right one sits at l + 0.38 further
GATE_CONTACT = (-0.30, -0.14)  # Cont on the gate's poly below Activ (Cnt.e)
GATE_PAD = (-0.35, -0.09)  # Metal1 over that contact, with its end caps
POLY_END = -0.37

UNIT_GAP = 1.0  # between the Activ of neighbouring units, past the PMOS pSD spacing
CLEARANCE = 1.0  # from the outer Activ to the ring
TRACK = 0.8  # bus pitch
BUS_WIDTH = 0.3
# The source bus carries the whole current, and its drop along the row shifts the units' currents
# apart (about 1.5 mV end to end in the tail at 0.3 um), so it is drawn wide.
SOURCE_BUS_WIDTH = 2.0
VIA_PAD = 0.29
STRAP = 0.16
FIRST_TRACK = 0.7  # from a row's Activ to its nearest bus
SOURCE_TRACK = -1.6
GATE_TRACK = -3.0
ROW_GAP = 1.0  # from the cascode gate bus up to the cascode row
MARGIN = 0.7  # from the outer buses to the ring
TIE_REACH = 19.5  # from any Activ to the ring, inside the 20 um of LU.a and LU.b

NAME = re.compile(r"[a-z]+$")  # no digits, so the count in the cell name reads clearly


@dataclass(frozen=True)
class MosMirror:
    """sg13_lv_nmos or sg13_lv_pmos current mirror, optionally cascoded, end dummies and a tap ring.

    branches: (name, unit count) pairs; w, l: one unit in um; dummies: units at each end of every row;
    gates: one gate net for the lower row ("common"), or one per branch ("split").
    """

    device: str = "nmos"
    branches: tuple = (("ref", 1), ("out", 1))
    w: float = 5.0
    l: float = 1.0
    order: str = "interdigitated"
    cascode: bool = False
    cascode_w: float = None
    cascode_l: float = None
    dummies: int = 1
    gates: str = "common"
    kit: str = kit.KIT

    def __post_init__(self):
        kit.check_kit(self.kit)
        if self.device not in DEVICES:
            raise ValueError(f"device: must be one of {tuple(DEVICES)}, not {self.device!r}")
        object.__setattr__(self, "branches", _branches(self.branches))
        _size("w", self.w, 0.5, 20.0)
        # from 0.5 um the gate contact's strap clears the source strap beside it (M1.b)
        _size("l", self.l, 0.5, 10.0)
        if self.order not in ORDERS:
            raise ValueError(f"order: must be one of {ORDERS}, not {self.order!r}")
        if not isinstance(self.cascode, bool):
            raise ValueError(f"cascode: must be True or False, not {self.cascode!r}")
        for field, size, least, most in (("cascode_w", self.w, 0.5, 20.0), ("cascode_l", self.l, 0.5, 10.0)):
            value = getattr(self, field)
            if not self.cascode:
                if value is not None:
                    raise ValueError(f"{field}: given for a mirror without cascode")
                continue
            if value is None:
                object.__setattr__(self, field, size)
            else:
                _size(field, value, least, most)
        if isinstance(self.dummies, bool) or not isinstance(self.dummies, int) or self.dummies < 1:
            raise ValueError(f"dummies: must be a positive whole count, not {self.dummies!r}")
        if self.gates not in GATES:
            raise ValueError(f"gates: must be one of {GATES}, not {self.gates!r}")
        if self.gates == "split" and self.cascode and "c" in dict(self.branches):
            raise ValueError("branches: with split gates a branch named 'c' would take the cascode gate's "
                             "port gc")
        self._check_tie_distance()
        object.__setattr__(self, "_order", tuple(self._arrange()))

    # NAMING AND ORDER
    @property
    def name(self):
        parts = ["mos_mirror", self.device[0]] + [f"{b}{n}" for b, n in self.branches]
        parts += [f"w{_tag(self.w)}", f"l{_tag(self.l)}", "ic" if self.order == "interdigitated" else "cc"]
        if self.cascode:
            parts += [f"cw{_tag(self.cascode_w)}", f"cl{_tag(self.cascode_l)}"]
        if self.gates == "split":
            parts.append("sg")
        return "_".join(parts + [f"d{self.dummies}"])

    @property
    def ring_net(self):
        return "sub" if self.device == "nmos" else "well"

    @property
    def gate_nets(self):
        """Gate nets of the lower row, one per branch with split gates."""
        if self.gates == "split":
            return [f"g{b}" for b, _ in self.branches]
        return ["g"]

    @property
    def ports(self):
        names = [b for b, _ in self.branches]
        ports = self.gate_nets + ["s"] + [f"d{b}" for b in names]
        if self.cascode:
            ports += ["gc"] + [f"m{b}" for b in names]
        return ports + [self.ring_net]

    def gate_net(self, branch):
        """Gate net of a branch's lower units."""
        return f"g{branch}" if self.gates == "split" else "g"

    def row(self):
        """Unit roles from left to right: a branch name, or 'dummy' at the ends."""
        return [DUMMY] * self.dummies + list(self._order) + [DUMMY] * self.dummies

    def _arrange(self):
        counts = dict(self.branches)
        if self.order == "interdigitated":
            return _spread(self.branches)
        total = sum(counts.values())
        odd = [b for b, n in self.branches if n % 2]
        if total % 2 == 0 and odd:
            raise ValueError(f"branches: {odd} have odd counts in a row of {total} units, so their centroids "
                             f"can't lie at the row's centre")
        if len(odd) <= 1:
            # a mirror-image row puts every centroid at the centre
            half = _spread(tuple((b, n // 2) for b, n in self.branches if n // 2))
            return half + odd + half[::-1]
        single = [b for b, n in self.branches if n == 1]
        if len(single) > 1:
            raise ValueError(f"branches: {single} have one unit each, and only one unit can sit at the "
                             f"row's centre")
        found = _triples(self.branches) or _balanced(self.branches)
        if found is None:
            raise ValueError(f"branches: no row of {total} units puts the centroid of every branch of "
                             f"{self.branches} at the centre")
        return found

    # SCHEMATIC
    def spice(self):
        ring = self.ring_net
        lower = f"{DEVICES[self.device]} w={_tag(self.w, '.')}u l={_tag(self.l, '.')}u ng=1"
        row = self.row()
        lines = []
        for i, role in enumerate(row):
            if role == DUMMY:
                lines.append(f"XM{i} {ring} {ring} {ring} {ring} {lower}")
            elif self.cascode:
                lines.append(f"XM{i} m{role} {self.gate_net(role)} s {ring} {lower}")
            else:
                lines.append(f"XM{i} d{role} {self.gate_net(role)} s {ring} {lower}")
        if self.cascode:
            upper = f"{DEVICES[self.device]} w={_tag(self.cascode_w, '.')}u l={_tag(self.cascode_l, '.')}u ng=1"
            for i, role in enumerate(row):
                if role == DUMMY:
                    lines.append(f"XM{len(row) + i} {ring} {ring} {ring} {ring} {upper}")
                else:
                    lines.append(f"XM{len(row) + i} d{role} gc m{role} {ring} {upper}")
        return spice_subckt(self.name, self.ports, lines, "generated by cistermcells.library.mos_mirror")

    # LAYOUT
    def levels(self):
        """Rows as (bottom, w, l, x offset of the unit), bus tracks and the ring's inner bottom and top."""
        names = [b for b, _ in self.branches]
        tracks = {"s": SOURCE_TRACK}
        for i, net in enumerate(self.gate_nets):
            tracks[net] = GATE_TRACK - i * TRACK
        y = self.w + FIRST_TRACK
        rows = [(0.0, self.w, self.l, 0.0)]
        if self.cascode:
            for b in names:
                tracks[f"m{b}"] = y
                y += TRACK
            tracks["gc"] = y
            bottom = y + ROW_GAP
            rows.append((bottom, self.cascode_w, self.cascode_l, self.l - self.cascode_l))
            y = bottom + self.cascode_w + FIRST_TRACK
        for b in names:
            tracks[f"d{b}"] = y
            y += TRACK
        return rows, tracks, (GATE_TRACK - (len(self.gate_nets) - 1) * TRACK - MARGIN, y - TRACK + MARGIN)

    def _check_tie_distance(self):
        # Only the ring ties the wells and the substrate, and a long row is far from its left and right
        # sides, so every unit must lie within reach of the ring's top or bottom side (LU.a, LU.b).
        rows, _, (low, high) = self.levels()
        for (bottom, w, _, _), field in zip(rows, ("w", "cascode_w")):
            y = min(max((low + high) / 2, bottom), bottom + w)
            if min(y - low, high - y) > TIE_REACH:
                raise ValueError(f"{field}: a row {w} um high puts Activ {min(y - low, high - y):.2f} um from "
                                 f"the ring, past the {TIE_REACH} um that the latch-up rules allow")

    def draw(self, layout):
        cell = layout.create_cell(self.name)
        canvas = Canvas(layout, cell)
        row = self.row()
        l_upper = self.cascode_l if self.cascode else self.l
        pitch = max(self.l, l_upper) + 2 * SIDE + UNIT_GAP
        rows, tracks, (low, high) = self.levels()
        left = min(0.0, self.l - l_upper) - CLEARANCE
        right = (len(row) - 1) * pitch + self.l + 2 * SIDE + CLEARANCE
        ring = tap_ring(canvas, left, low, right, high, well=self.device == "pmos")

        # units
        vias = {net: [] for net in tracks}
        for level, (bottom, w, l, offset) in enumerate(rows):
            params = {"w": f"{_tag(w, '.')}u", "l": f"{_tag(l, '.')}u", "ng": 1}
            for i, role in enumerate(row):
                x = i * pitch + offset
                canvas.place(self.device, params, x, bottom)
                gate = x + SIDE + l / 2
                left_strip = x + sum(STRIP) / 2
                right_strip = x + l + 2 * SIDE - sum(STRIP) / 2
                self._gate_contact(canvas, gate, bottom, l)
                if role == DUMMY:
                    for strip in (left_strip, right_strip):
                        canvas.box(kit.METAL1, strip - STRAP / 2, bottom + GATE_PAD[0], strip + STRAP / 2,
                                   bottom)
                    continue
                if level == 0:
                    self._strap(canvas, vias, self.gate_net(role), gate, bottom + GATE_PAD[0], tracks)
                    self._strap(canvas, vias, "s", left_strip, bottom, tracks)
                    if self.cascode:
                        top = rows[1][0]
                        canvas.box(kit.METAL1, right_strip - STRAP / 2, bottom + w, right_strip + STRAP / 2, top)
                        self._via(canvas, vias, f"m{role}", right_strip, tracks)
                    else:
                        self._strap(canvas, vias, f"d{role}", right_strip, bottom + w, tracks)
                else:
                    self._strap(canvas, vias, "gc", gate, bottom + GATE_PAD[0], tracks)
                    self._strap(canvas, vias, f"d{role}", left_strip, bottom + w, tracks)

            # dummies tied to the ring by a Metal1 bar at the gate contacts
            first = self.dummies * pitch + offset
            last = (self.dummies + len(self._order) - 1) * pitch + offset
            y1, y2 = bottom + GATE_PAD[0], bottom + GATE_PAD[1]
            canvas.box(kit.METAL1, left, y1, first - pitch + l + 2 * SIDE - STRIP[0], y2)
            canvas.box(kit.METAL1, last + pitch + STRIP[0], y1, right, y2)

        # buses over the units of their net
        pins = []
        for net in self.ports[:-1]:
            places = vias[net]
            x1, x2 = min(places) - 0.3, max(places) + 0.3
            y = tracks[net]
            half = (SOURCE_BUS_WIDTH if net == "s" else BUS_WIDTH) / 2
            canvas.box(kit.METAL2, x1, y - half, x2, y + half)
            canvas.label("Metal2", net, x1 + 0.2, y)
            pins.append((net, "SIGNAL", kit.METAL2, (x1, y - half, x2, y + half)))

        canvas.label("Metal1", self.ring_net, ring[0] + 0.25, (ring[1] + ring[3]) / 2)
        if self.device == "nmos":
            pins += ring_pins(ring)
        else:
            pins += ring_pins(ring, net="well", use="POWER")
        return cell, pins

    @staticmethod
    def _gate_contact(canvas, x, bottom, l):
        """Poly extension, Cont and Metal1 pad below the unit's Activ."""
        canvas.box(kit.GATPOLY, x - l / 2, bottom + POLY_END, x + l / 2, bottom)
        half = CONT_SIZE / 2
        canvas.box(kit.CONT, x - half, bottom + GATE_CONTACT[0], x + half, bottom + GATE_CONTACT[1])
        canvas.box(kit.METAL1, x - STRAP / 2, bottom + GATE_PAD[0], x + STRAP / 2, bottom + GATE_PAD[1])

    @staticmethod
    def _via(canvas, vias, net, x, tracks):
        canvas.via("Metal1", "Metal2", x, tracks[net], pad=VIA_PAD)
        vias[net].append(x)

    @staticmethod
    def _strap(canvas, vias, net, x, y_start, tracks):
        """Vertical Metal1 strap from a terminal to its bus."""
        canvas.box(kit.METAL1, x - STRAP / 2, y_start, x + STRAP / 2, tracks[net])
        MosMirror._via(canvas, vias, net, x, tracks)


# ORDER OF THE UNITS
def _spread(branches):
    """Units sorted by their ideal places when each branch is spread evenly along the row."""
    total = sum(n for _, n in branches)
    places = []
    for rank, (b, n) in enumerate(branches):
        for k in range(n):
            places.append(((k + 0.5) * total / n, rank, b))
    return [b for _, _, b in sorted(places)]


def _triples(branches):
    """A row of odd length for three or more odd counts, or None when no set of triples fits.

    Offsets from the centre: one odd branch takes the centre, every other pair of odd branches takes
    the triples (-(a + b), a, b) and (a + b, -a, -b), and the rest is placed as mirror-image pairs.
    """
    total = sum(n for _, n in branches)
    half = (total - 1) // 2
    odd = sorted((b for b, n in branches if n % 2), key=lambda b: dict(branches)[b])
    places = {0: odd[0]}
    free = set(range(1, half + 1))
    for first, second in zip(odd[1::2], odd[2::2]):
        triple = next(((a, b) for a in sorted(free) for b in sorted(free)
                       if b > a and a + b in free), None)
        if triple is None:
            return None
        a, b = triple
        free -= {a, b, a + b}
        places.update({-(a + b): first, a: first, b: first, a + b: second, -a: second, -b: second})
    used = {name: 0 for name, _ in branches}
    for name in places.values():
        used[name] += 1
    rest = tuple((name, (n - used[name]) // 2) for name, n in branches if n > used[name])
    for magnitude, name in zip(sorted(free, reverse=True), _spread(rest)):
        places[-magnitude] = places[magnitude] = name
    return [places[offset] for offset in range(-half, half + 1)]


def _balanced(branches, budget=200000):
    """A row whose every branch has its centroid at the centre, by a bounded search, or None."""
    total = sum(n for _, n in branches)
    names = [b for b, _ in branches]
    counts = dict(branches)
    left = dict(branches)
    # sum of places still owed by each branch, doubled to stay in integers
    owed = {b: n * (total - 1) for b, n in branches}
    chosen = []
    steps = [0]

    def feasible(p):
        for b in names:
            r = left[b]
            least = 2 * (r * p + r * (r - 1) // 2)
            most = 2 * (r * (total - 1) - r * (r - 1) // 2)
            if not least <= owed[b] <= most:
                return False
        return True

    def search(p):
        if p == total:
            return True
        steps[0] += 1
        if steps[0] > budget:
            return False
        # the branch furthest behind its even share goes first
        behind = sorted((b for b in names if left[b]),
                        key=lambda b: (counts[b] - left[b] - counts[b] * (p + 0.5) / total, names.index(b)))
        for b in behind:
            left[b] -= 1
            owed[b] -= 2 * p
            chosen.append(b)
            if feasible(p + 1) and search(p + 1):
                return True
            chosen.pop()
            owed[b] += 2 * p
            left[b] += 1
        return False

    if feasible(0) and search(0):
        return chosen
    if steps[0] > budget:
        raise ValueError(f"branches: the search for a common-centroid row of {branches} gave up after "
                         f"{budget} steps")
    return None


# PARAMETERS
def _branches(value):
    if not isinstance(value, (tuple, list)) or len(value) < 2:
        raise ValueError(f"branches: a mirror needs at least two (name, unit count) pairs, not {value!r}")
    pairs = []
    for pair in value:
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise ValueError(f"branches: each entry must be a (name, unit count) pair, not {pair!r}")
        name, count = pair
        if not isinstance(name, str) or not NAME.match(name) or name == DUMMY:
            raise ValueError(f"branches: name {name!r} must be lower-case letters only, and not {DUMMY!r}")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"branches: unit count of {name!r} must be a positive whole count, not {count!r}")
        pairs.append((name, count))
    names = [name for name, _ in pairs]
    if len(set(names)) != len(names):
        raise ValueError(f"branches: names must differ, not {names}")
    if sum(n for _, n in pairs) > MOST_UNITS:
        raise ValueError(f"branches: at most {MOST_UNITS} active units in a row, not {sum(n for _, n in pairs)}")
    return tuple(pairs)


def _size(field, value, least, most):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not least <= value <= most:
        raise ValueError(f"{field}: must lie from {least} to {most} um, not {value!r}")
    if not kit.on_grid(value, 0.01):
        raise ValueError(f"{field}: {value} um is off the 0.01 um grid of the unit")


def _tag(value, point="p"):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", point)
