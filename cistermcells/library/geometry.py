from .. import kit

VIA_SIZE = 0.19
CONT_SIZE = 0.16
CONT_SPACE = 0.18
RING_WIDTH = 0.5
PSD_OVER_ACTIV = 0.1
NWELL_OVER_ACTIV = 0.31  # as the kit's pmos draws it, past NW.c for an n+ tap


def snap(value):
    return round(value / kit.GRID) * kit.GRID


class Canvas:
    """One cell of a layout, drawn in um."""

    def __init__(self, layout, cell):
        self.db = kit.load_pcells()
        self.layout = layout
        self.cell = cell

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layer(spec)).insert(self.db.DBox(x1, y1, x2, y2))

    def label(self, metal, text, x, y):
        trans = self.db.DTrans(snap(x), snap(y))
        self.cell.shapes(self.layer(kit.LABELS[metal])).insert(self.db.DText(text, trans))

    def via(self, lower, upper, x, y, pad=0.4):
        """A single via with square pads of both metals, centred on (x, y)."""
        half = VIA_SIZE / 2
        self.box(kit.VIAS[(lower, upper)], x - half, y - half, x + half, y + half)
        for metal in (lower, upper):
            self.box(kit.METALS[metal], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def place(self, pcell, params, x, y):
        """Place a kit PCell variant at (x, y); returns the instance."""
        device = self.layout.create_cell(pcell, "SG13_dev", params)
        if device is None:
            raise RuntimeError(f"the kit has no PCell {pcell}")
        return self.cell.insert(self.db.DCellInstArray(device.cell_index(), self.db.DTrans(snap(x), snap(y))))


def tap_ring(canvas, x1, y1, x2, y2, width=RING_WIDTH, well=False):
    """Closed tap ring whose inner edge is the box (x1, y1, x2, y2); returns its outer box.

    A ptap ring by default; with well=True an ntap ring in one NWell that also covers the inside.
    """
    ox1, oy1, ox2, oy2 = x1 - width, y1 - width, x2 + width, y2 + width
    frame = [(ox1, oy1, ox2, y1), (ox1, y2, ox2, oy2), (ox1, y1, x1, y2), (x2, y1, ox2, y2)]

    # diffusion and metal
    for spec in (kit.ACTIV, kit.METAL1):
        for bx in frame:
            canvas.box(spec, *bx)
    if well:
        g = NWELL_OVER_ACTIV
        canvas.box(kit.NWELL, ox1 - g, oy1 - g, ox2 + g, oy2 + g)
    else:
        g = PSD_OVER_ACTIV
        for bx1, by1, bx2, by2 in frame:
            canvas.box(kit.PSD, bx1 - g, by1 - g, bx2 + g, by2 + g)

    # contacts along the centre line of each side
    pitch = CONT_SIZE + CONT_SPACE + 0.02
    centre = width / 2
    sides = [
        ((ox1 + 0.1, oy1 + centre), (ox2 - 0.1, oy1 + centre)),
        ((ox1 + 0.1, oy2 - centre), (ox2 - 0.1, oy2 - centre)),
        ((ox1 + centre, y1 + 0.2), (ox1 + centre, y2 - 0.2)),
        ((ox2 - centre, y1 + 0.2), (ox2 - centre, y2 - 0.2)),
    ]
    half = CONT_SIZE / 2
    for (ax, ay), (bx, by) in sides:
        length = max(bx - ax, by - ay)
        count = int((length - CONT_SIZE) / pitch) + 1
        step = (length - CONT_SIZE) / max(count - 1, 1)
        for i in range(count):
            # the even step falls off the grid for some lengths, so each contact's lower edges are snapped
            # and the contact keeps its size
            if bx > ax:
                x, y = snap(ax + i * step), snap(ay - half)
            else:
                x, y = snap(ax - half), snap(ay + i * step)
            canvas.box(kit.CONT, x, y, x + CONT_SIZE, y + CONT_SIZE)
    return ox1, oy1, ox2, oy2


def ring_pins(ring, net="sub", width=RING_WIDTH, use="GROUND"):
    """The four sides of a tap ring as LEF pin rectangles on Metal1."""
    x1, y1, x2, y2 = ring
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2),
             (x2 - width, y1, x2, y2)]
    return [(net, use, kit.METAL1, side) for side in sides]
