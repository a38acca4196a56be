import re
from dataclasses import dataclass

from .. import kit
from .geometry import CONT_SIZE, CONT_SPACE, PSD_OVER_ACTIV, RING_WIDTH, Canvas, ring_pins, tap_ring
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
LINK_PITCH = 0.8  # Metal3 links outside the ring that join a net's buses of every row
LINK_WIDTH = 0.4
STRIP_GAP = 0.3  # from a tap strip's Activ to the ring's, past Act.b, so that the ring stays one closed tap

NAME = re.compile(r"[a-z]+$")  # no digits, so the count in the cell name reads clearly


@dataclass(frozen=True)
class MosMirror:
    """sg13_lv_nmos or sg13_lv_pmos current mirror, optionally cascoded, end dummies and a tap ring.

    branches: (name, unit count) pairs; w, l: one unit in um; dummies: units at each end of every row;
    gates: one gate net for the lower row ("common"), or one per branch ("split"); rows: rows of equal
    length that the units are folded into, each with its own buses and tap ring.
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
    rows: int = 1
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
        if isinstance(self.rows, bool) or not isinstance(self.rows, int) or self.rows < 1:
            raise ValueError(f"rows: must be a positive whole count, not {self.rows!r}")
        if len(self._order) % self.rows:
            raise ValueError(f"rows: {len(self._order)} units don't fill {self.rows} rows of equal length")
        # Folding a mirror-image row in reading order turns it into an array that half a turn maps onto
        # itself; any other common-centroid row would lose its centroids.
        if self.rows > 1 and self.order == "common_centroid" and self._order != self._order[::-1]:
            raise ValueError(f"rows: the common-centroid row of {self.branches} is not a mirror image, so "
                             f"folding it would move the centroids")

    # NAMING AND ORDER
    @property
    def name(self):
        parts = ["mos_mirror", self.device[0]] + [f"{b}{n}" for b, n in self.branches]
        parts += [f"w{_tag(self.w)}", f"l{_tag(self.l)}", "ic" if self.order == "interdigitated" else "cc"]
        if self.cascode:
            parts += [f"cw{_tag(self.cascode_w)}", f"cl{_tag(self.cascode_l)}"]
        if self.gates == "split":
            parts.append("sg")
        parts.append(f"d{self.dummies}")
        if self.rows > 1:
            parts.append(f"rows{self.rows}")
        return "_".join(parts)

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

    def grid(self):
        """Unit roles of each row, bottom row first, each left to right: a branch name, or 'dummy' at the
        ends."""
        length = len(self._order) // self.rows
        ends = [DUMMY] * self.dummies
        return [ends + list(self._order[k * length:(k + 1) * length]) + ends for k in range(self.rows)]

    def row(self):
        """Unit roles in the order of the schematic's lower instances, the rows of grid() one after another."""
        return [role for line in self.grid() for role in line]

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
        grid = self.grid()
        l_upper = self.cascode_l if self.cascode else self.l
        pitch = max(self.l, l_upper) + 2 * SIDE + UNIT_GAP
        levels, level_tracks, (low, high) = self.levels()
        left = min(0.0, self.l - l_upper) - CLEARANCE
        right = (len(grid[0]) - 1) * pitch + self.l + 2 * SIDE + CLEARANCE
        # Rows of units stand one above the other in one ring, with a tap strip between them that keeps
        # every unit within reach of a tap.
        stack = high - low + RING_WIDTH
        ring = tap_ring(canvas, left, low, right, high + (self.rows - 1) * stack, well=self.device == "pmos")
        for k in range(1, self.rows):
            self._tap_strip(canvas, left, right, low + k * stack - RING_WIDTH)

        pins, labelled, ends = [], set(), {}
        for k, row in enumerate(grid):
            dy = k * stack
            rows = [(bottom + dy, w, l, offset) for bottom, w, l, offset in levels]
            tracks = {net: y + dy for net, y in level_tracks.items()}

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
                            canvas.box(kit.METAL1, right_strip - STRAP / 2, bottom + w, right_strip + STRAP / 2,
                                       top)
                            self._via(canvas, vias, f"m{role}", right_strip, tracks)
                        else:
                            self._strap(canvas, vias, f"d{role}", right_strip, bottom + w, tracks)
                    else:
                        self._strap(canvas, vias, "gc", gate, bottom + GATE_PAD[0], tracks)
                        self._strap(canvas, vias, f"d{role}", left_strip, bottom + w, tracks)

                # dummies tied to the ring by a Metal1 bar at the gate contacts
                first = self.dummies * pitch + offset
                last = (len(row) - self.dummies - 1) * pitch + offset
                y1, y2 = bottom + GATE_PAD[0], bottom + GATE_PAD[1]
                canvas.box(kit.METAL1, left, y1, first - pitch + l + 2 * SIDE - STRIP[0], y2)
                canvas.box(kit.METAL1, last + pitch + STRIP[0], y1, right, y2)

            # buses over the units of their net
            for net in self.ports[:-1]:
                places = vias[net]
                if not places and self.rows > 1:
                    continue  # a branch without a unit in this row
                x1, x2 = min(places) - 0.3, max(places) + 0.3
                y = tracks[net]
                half = (SOURCE_BUS_WIDTH if net == "s" else BUS_WIDTH) / 2
                if self.rows > 1:
                    link = self._link_x(net, left, right)
                    x1, x2 = min(x1, link - LINK_WIDTH / 2), max(x2, link + LINK_WIDTH / 2)
                    for cut in ([y - half + 0.35, y, y + half - 0.35] if net == "s" else [y]):
                        canvas.via("Metal2", "Metal3", link, cut, pad=LINK_WIDTH)
                    low_y, high_y = ends.get(net, (y, y))
                    ends[net] = (min(low_y, y), max(high_y, y))
                canvas.box(kit.METAL2, x1, y - half, x2, y + half)
                if net not in labelled:
                    canvas.label("Metal2", net, x1 + 0.2, y)
                    labelled.add(net)
                pins.append((net, "SIGNAL", kit.METAL2, (x1, y - half, x2, y + half)))

        # links beside the rings
        for net, (y1, y2) in ends.items():
            link = self._link_x(net, left, right)
            reach = SOURCE_BUS_WIDTH / 2 if net == "s" else LINK_WIDTH / 2
            canvas.box(kit.METAL3, link - LINK_WIDTH / 2, y1 - reach, link + LINK_WIDTH / 2, y2 + reach)

        canvas.label("Metal1", self.ring_net, ring[0] + 0.25, (ring[1] + ring[3]) / 2)
        if self.device == "nmos":
            pins += ring_pins(ring)
        else:
            pins += ring_pins(ring, net="well", use="POWER")
        return cell, pins

    def _tap_strip(self, canvas, left, right, y):
        """A tap across the ring from y up, its Activ short of the ring's sides and its Metal1 joined to them."""
        x1, x2, y2 = left + STRIP_GAP, right - STRIP_GAP, y + RING_WIDTH
        canvas.box(kit.ACTIV, x1, y, x2, y2)
        canvas.box(kit.METAL1, left, y, right, y2)
        if self.device == "nmos":
            canvas.box(kit.PSD, left, y - PSD_OVER_ACTIV, right, y2 + PSD_OVER_ACTIV)
        pitch = CONT_SIZE + CONT_SPACE + 0.02
        count = int((x2 - x1 - 0.2 - CONT_SIZE) / pitch) + 1
        step = (x2 - x1 - 0.2 - CONT_SIZE) / max(count - 1, 1)
        half, centre = CONT_SIZE / 2, y + RING_WIDTH / 2
        for i in range(count):
            cx = x1 + 0.1 + half + i * step
            canvas.box(kit.CONT, cx - half, centre - half, cx + half, centre + half)

    def _link_x(self, net, left, right):
        """x of a net's link: the nets take turns left and right of the rings, nearest first."""
        nets = self.ports[:-1]
        rank = nets.index(net)
        place = RING_WIDTH + LINK_PITCH / 2 + (rank // 2) * LINK_PITCH
        return left - place if rank % 2 == 0 else right + place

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
