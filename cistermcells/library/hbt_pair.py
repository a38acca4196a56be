from dataclasses import dataclass

from .. import kit
from .geometry import Canvas, ring_pins, tap_ring
from .views import spice_subckt

# npn13G2 terminals (Nx = 1) relative to the PCell origin, in um
COLLECTOR_Y = 1.13
BASE_Y = -1.14
EMITTER_TOP = 0.77
DEVICE_BOX = (-3.35, -3.33, 3.35, 3.78)

PITCH = 7.0  # outer Activ 6.3 um wide, spaced well past Act.b
TRACK = 1.2  # bus pitch, wide to keep the base buses' coupling off X
BUS_WIDTH = 0.3
STRAP = 0.4
COLLECTOR_X = -0.6
EMITTER_X = 0.6
ROW_GAP = 1.2  # between the outermost buses of two rows, besides their 0.6 um to the devices
LINK_PITCH = 0.8  # Metal2 links at the array's sides that join a net's buses of every row
DUMMY_BAR = 0.8  # half width of the Metal2 bar that ties a column of dummies to the ring


@dataclass(frozen=True)
class HbtPair:
    """npn13G2 common-centroid pair, optional replica, end dummies and a ptap ring.

    units: npn13G2 instances of side a; replica: instances of the replica (0 or an even count);
    dummies: instances at each end of every row; ratio: side b holds units * ratio instances;
    rows: rows of equal length that the active instances are folded into, point-symmetric about the
    array's centre.
    """

    units: int = 2
    replica: int = 0
    dummies: int = 1
    nx: int = 1
    le: float = 0.9
    we: float = 0.07
    ratio: int = 1
    rows: int = 1
    kit: str = kit.KIT

    def __post_init__(self):
        kit.check_kit(self.kit)
        for field in ("units", "dummies", "nx"):
            value = getattr(self, field)
            if not isinstance(value, int) or value < 1:
                raise ValueError(f"{field}: must be a positive whole count, not {value!r}")
        if isinstance(self.ratio, bool) or not isinstance(self.ratio, int) or self.ratio < 1:
            raise ValueError(f"ratio: must be a whole count of at least 1, not {self.ratio!r}")
        # An odd count is centred only by the middle place of an odd row, so one side at most may be odd.
        if self.units % 2 and (self.units * self.ratio) % 2:
            raise ValueError(f"units: side a has {self.units} and side b {self.units * self.ratio} instances, "
                             f"both odd, so no row gives them one centroid")
        if not isinstance(self.replica, int) or self.replica < 0 or self.replica % 2:
            raise ValueError(f"replica: must be zero or an even count, not {self.replica!r}")
        if self.replica and self.ratio > 1:
            raise ValueError(f"replica: copies one side of an equal pair, so it is drawn only at ratio 1, "
                             f"not {self.ratio}")
        if isinstance(self.rows, bool) or not isinstance(self.rows, int) or self.rows < 1:
            raise ValueError(f"rows: must be a positive whole count, not {self.rows!r}")
        if self._active_count() % self.rows:
            raise ValueError(f"rows: {self._active_count()} active instances don't fill {self.rows} rows "
                             f"of equal length")
        if self.nx != 1:
            raise ValueError(f"nx: only Nx = 1 instances are drawn (LVS extracts larger Nx wrongly), not {self.nx}")
        if (self.le, self.we) != (0.9, 0.07):
            raise ValueError(f"le, we: npn13G2 is drawn only at le = 0.9 um, we = 0.07 um, not {self.le}, {self.we}")

    # NAMING AND ORDER
    @property
    def name(self):
        if self.ratio > 1:
            name = f"hbt_pair_u{self.units}_x{self.ratio}_d{self.dummies}"
        else:
            name = f"hbt_pair_u{self.units}_r{self.replica}_d{self.dummies}"
        return name + (f"_rows{self.rows}" if self.rows > 1 else "")

    @property
    def sides(self):
        return ["a", "b", "r"] if self.replica else ["a", "b"]

    @property
    def ports(self):
        return [f"{t}{s}" for s in self.sides for t in ("c", "b", "e")] + ["sub"]

    def _active_count(self):
        return self.units * (1 + self.ratio) + self.replica

    def grid(self):
        """Device roles of each row, bottom row first, each left to right: 'd' for a dummy, else the side.

        The active places in reading order mirror about their middle, so that turning the array by half
        a turn about its centre maps every side onto itself and puts each centroid at the centre.
        """
        half = _spread(self.units // 2, self.units * self.ratio // 2)
        half += ["r"] * (self.replica // 2)
        centre = ["a"] if self.units % 2 else []
        active = half + centre + half[::-1]
        length = len(active) // self.rows
        ends = ["d"] * self.dummies
        return [ends + active[k * length:(k + 1) * length] + ends for k in range(self.rows)]

    def row(self):
        """Device roles in the order of the schematic's instances, the rows of grid() one after another."""
        return [role for line in self.grid() for role in line]

    # SCHEMATIC
    def spice(self):
        device = f"npn13G2 Nx={self.nx} le={self.le}u we={self.we}u"
        lines = []
        for i, role in enumerate(self.row()):
            if role == "d":
                lines.append(f"XQ{i} sub sub sub sub {device}")
            else:
                lines.append(f"XQ{i} c{role} b{role} e{role} sub {device}")
        return spice_subckt(self.name, self.ports, lines, "generated by cistermcells.library.hbt_pair")

    # LAYOUT
    def draw(self, layout):
        cell = layout.create_cell(self.name)
        canvas = Canvas(layout, cell)
        grid = self.grid()
        x0, y0, x1, y1 = DEVICE_BOX
        columns = len(grid[0])

        # bus tracks of each row: collectors and emitters above it, bases below
        rows = []  # (y of the row, {net: y of its bus})
        for line in grid:
            present = [s for s in self.sides if s in line]
            above = [f"c{s}" for s in present] + [f"e{s}" for s in present]
            below = [f"b{s}" for s in present]
            if rows:
                y = rows[-1][0] + y1 - y0 + 1.2 + ROW_GAP + (above_count + len(below) - 2) * TRACK
            else:
                y = 0.0
            track_y = {net: y + y1 + 0.6 + i * TRACK for i, net in enumerate(above)}
            track_y.update({net: y + y0 - 0.6 - i * TRACK for i, net in enumerate(below)})
            if not rows:
                lowest = y0 - 0.6 - len(below) * TRACK
            rows.append((y, track_y))
            above_count = len(above)
        highest = rows[-1][0] + y1 + 0.6 + above_count * TRACK

        # With several rows each net's buses meet on a Metal2 link beside the array, half of the nets on
        # either side.
        links = {}
        if self.rows > 1:
            nets = [f"{t}{s}" for s in self.sides for t in ("c", "b", "e")]
            for i, net in enumerate(nets[0::2]):
                links[net] = x0 - 0.6 - (i + 0.5) * LINK_PITCH
            for i, net in enumerate(nets[1::2]):
                links[net] = (columns - 1) * PITCH + x1 + 0.6 + (i + 0.5) * LINK_PITCH
        left_links = len(links) - len(links) // 2 if links else 0
        right_links = len(links) // 2
        inner = (x0 - 0.6 - left_links * LINK_PITCH, lowest,
                 (columns - 1) * PITCH + x1 + 0.6 + right_links * LINK_PITCH, highest)
        ring = tap_ring(canvas, *inner)
        top_ring = ring[3] - 0.25
        bottom_ring = ring[1] + 0.25

        # each bus spans only the devices of its net, and its link
        pins = []
        labelled = set()
        for (y, track_y), line in zip(rows, grid):
            for net, bus_y in track_y.items():
                places = [i * PITCH for i, role in enumerate(line) if role == net[1]]
                left = min(places) + COLLECTOR_X - 0.5
                right = max(places) + EMITTER_X + 0.5
                if net in links:
                    left = min(left, links[net] - STRAP / 2)
                    right = max(right, links[net] + STRAP / 2)
                    canvas.via("Metal2", "Metal3", links[net], bus_y)
                canvas.box(kit.METAL3, left, bus_y - BUS_WIDTH / 2, right, bus_y + BUS_WIDTH / 2)
                if net not in labelled:
                    canvas.label("Metal3", net, left + 0.3, bus_y)
                    labelled.add(net)
                pins.append((net, "SIGNAL", kit.METAL3, (left, bus_y - BUS_WIDTH / 2, right, bus_y + BUS_WIDTH / 2)))
        for net, x in links.items():
            ys = [track_y[net] for _, track_y in rows if net in track_y]
            canvas.box(kit.METAL2, x - STRAP / 2, min(ys) - STRAP / 2, x + STRAP / 2, max(ys) + STRAP / 2)

        # devices and straps
        for (y, track_y), line in zip(rows, grid):
            for i, role in enumerate(line):
                x = i * PITCH
                canvas.place("npn13G2", {"Nx": self.nx, "le": f"{self.le}u", "we": f"{self.we}u"}, x, y)
                if i:
                    # the devices' pSD rings lie 0.3 um apart (pSD.b), so the gap is filled; never their inside
                    canvas.box(kit.PSD, x - PITCH + x1, y + y0, x + x0, y + y1)
                canvas.via("Metal1", "Metal2", x + COLLECTOR_X, y + COLLECTOR_Y, pad=0.24)
                canvas.via("Metal1", "Metal2", x, y + BASE_Y, pad=0.24)
                if role == "d" and self.rows > 1:
                    continue
                if role == "d":
                    ends = {"c": top_ring, "e": top_ring, "b": bottom_ring}
                else:
                    ends = {t: track_y[f"{t}{role}"] for t in ("c", "e", "b")}
                self._strap(canvas, x + COLLECTOR_X, y + COLLECTOR_Y - 0.12, ends["c"], role == "d")
                self._strap(canvas, x + EMITTER_X, y + EMITTER_TOP - 0.2, ends["e"], role == "d")
                self._strap(canvas, x, y + BASE_Y + 0.12, ends["b"], role == "d")

        # A column of dummies shares one Metal2 bar from the bottom of the ring to its top, because the
        # three straps of each dummy would lie closer than M2.b where they pass the next row.
        if self.rows > 1:
            for i in [i for i, role in enumerate(grid[0]) if role == "d"]:
                x = i * PITCH
                canvas.box(kit.METAL2, x - DUMMY_BAR, bottom_ring - 0.2, x + DUMMY_BAR, top_ring + 0.2)
                for dx in (COLLECTOR_X, 0.0, EMITTER_X):
                    canvas.via("Metal1", "Metal2", x + dx, top_ring)
                    canvas.via("Metal1", "Metal2", x + dx, bottom_ring)

        canvas.label("Metal1", "sub", ring[0] + 0.25, (ring[1] + ring[3]) / 2)
        pins += ring_pins(ring)
        return cell, pins

    @staticmethod
    def _strap(canvas, x, y_start, y_to, to_ring):
        """Vertical Metal2 strap from a terminal to a Metal3 bus, or for a dummy to the ring's Metal1."""
        reach = STRAP / 2 if y_to > y_start else -STRAP / 2
        canvas.box(kit.METAL2, x - STRAP / 2, y_start, x + STRAP / 2, y_to + reach)
        if to_ring:
            canvas.via("Metal1", "Metal2", x, y_to)
        else:
            canvas.via("Metal2", "Metal3", x, y_to)


def _spread(a_count, b_count):
    """Sides a and b of one half row, each spread evenly; a goes first where they tie, so equal
    counts alternate from a."""
    total = a_count + b_count
    places = [((k + 0.5) * total / a_count, 0, "a") for k in range(a_count)]
    places += [((k + 0.5) * total / b_count, 1, "b") for k in range(b_count)]
    return [side for _, _, side in sorted(places)]
