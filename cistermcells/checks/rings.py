import argparse
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from .. import kit

FAMILIES = {"hbt_pair_": "npn13G2", "resistor_string_": "rppd", "mos_mirror_": "MOS",
            "switch_pair_": "MOS", "cap_array_": "cap_cmim"}
CONDUCTORS = [kit.CONT, kit.METAL1, kit.VIA1, kit.METAL2, kit.VIA2, kit.METAL3, kit.VIA3, kit.METAL4,
              kit.VIA4, kit.METAL5, kit.TOPVIA1, kit.TOPMETAL1, kit.TOPVIA2, kit.TOPMETAL2]
RINGS = {"ptap": "Activ and pSD with Cont", "ntap": "Activ in NWell without pSD, with Cont"}
# npn13G2 draws its own p+ ring without contacts up to 0.7 um outside TRANS, and rppd its own pSD.
# Activ and pSD this close to such a device are left out of the tap.
FOOTPRINT_MARGIN = 1.0
PROBE_STEP = 0.05  # um beside a gate, where its source and drain are probed


class CheckError(Exception):
    pass


@dataclass
class Device:
    box: object  # db.Box in database units
    kind: str  # npn13G2, rppd, nmos, pmos, cap_cmim
    terminals: list = field(default_factory=list)  # net ids, None where no net was found
    names: list = field(default_factory=list)  # the terminals' roles

    def net(self, role):
        return self.terminals[self.names.index(role)]


def read(path):
    if not os.path.isfile(path):
        raise CheckError("no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read ({str(error).split(' in Layout.read')[0]})") from None
    return layout


class Extraction:
    """Nets of one flat copy of a cell, with the taps and the device footprints of its family."""

    def __init__(self, cell, family):
        # Extracted from a flat copy, because a net inside a subcell is shared by every instance
        # of it and would not tell the instances apart.
        self.layout = db.Layout()
        self.layout.dbu = cell.layout().dbu
        flat = self.layout.create_cell(cell.name)
        flat.copy_tree(cell)
        flat.flatten(True)
        self.family = family
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, flat, []))
        self.layers = {}

        activ = self.layer(kit.ACTIV)
        if family == "npn13G2":
            self.footprints = self.layer(kit.TRANS).interacting(self.layer(kit.EMWIND))
        elif family == "rppd":
            bars = (self.layer(kit.GATPOLY) + self.layer(kit.POLYRES)).merged()
            self.footprints = bars.interacting(self.layer(kit.POLYRES))
        elif family == "MOS":
            self.channels = self.layer(kit.GATPOLY) & activ
            self.footprints = activ.merged().interacting(self.channels)
        else:
            self.footprints = self.layer(kit.MIM)

        # taps: diffusion that is no device's own
        margin = FOOTPRINT_MARGIN if family in ("npn13G2", "rppd") else 0
        taps = activ - self.footprints.sized(round(margin / self.layout.dbu))
        self.taps = {"ptap": taps & self.layer(kit.PSD),
                     "ntap": (taps - self.layer(kit.PSD)) & self.layer(kit.NWELL)}
        for name, region in self.taps.items():
            self.extractor.register(region, name)

        # connectivity
        chain = [self.layer(spec) for spec in CONDUCTORS]
        lowest = list(self.taps.values())
        if family == "MOS":
            self.source_drain = self.footprints - self.layer(kit.GATPOLY)
            self.gates = self.layer(kit.GATPOLY).interacting(self.channels)
            self.extractor.register(self.source_drain, "source_drain")
            self.extractor.register(self.gates, "gates")
            lowest += [self.source_drain, self.gates]
        for region in lowest:
            self.extractor.connect(region)
            self.extractor.connect(region, chain[0])
        for lower, upper in zip(chain, chain[1:]):
            self.extractor.connect(lower)
            self.extractor.connect(lower, upper)
        self.extractor.connect(chain[-1])
        if family == "cap_cmim":
            self.extractor.connect(self.layer(kit.VMIM))
            self.extractor.connect(self.layer(kit.VMIM), self.layer(kit.TOPMETAL1))
        self.extractor.extract_netlist()

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.extractor.make_layer(self.layout.layer(*spec), f"{spec[0]}_{spec[1]}")
        return self.layers[spec]

    def um(self, value):
        return value * self.layout.dbu

    def probe(self, region, point):
        net = self.extractor.probe_net(region, point)
        return None if net is None else net.cluster_id

    def probe_inside(self, region, polygon):
        """Net of the region under a point inside the polygon."""
        points = list(polygon.decompose_trapezoids()[0].each_point())
        x = sum(p.x for p in points) // len(points)
        y = sum(p.y for p in points) // len(points)
        return self.probe(region, db.Point(x, y))

    # DEVICES
    def devices(self):
        if self.family == "MOS":
            return self._transistors()
        if self.family == "cap_cmim":
            return self._capacitors()
        metal1 = self.layer(kit.METAL1)
        found = []
        for footprint in self.footprints.each():
            pieces = (metal1 & db.Region(footprint)).merged()
            nets = [self.probe_inside(metal1, piece) for piece in pieces.each()]
            found.append(Device(footprint.bbox(), self.family, nets, [f"t{i}" for i in range(len(nets))]))
        return found

    def _transistors(self):
        step = round(PROBE_STEP / self.layout.dbu)
        psd = self.layer(kit.PSD)
        found = []
        for channel in self.channels.each():
            box = channel.bbox()
            middle = box.center().y
            kind = "pmos" if not (psd & db.Region(channel)).is_empty() else "nmos"
            nets = [self.probe(self.gates, box.center()),
                    self.probe(self.source_drain, db.Point(box.left - step, middle)),
                    self.probe(self.source_drain, db.Point(box.right + step, middle))]
            found.append(Device(box, kind, nets, ["gate", "left", "right"]))
        return found

    def _capacitors(self):
        top_metal, metal5, vmim = self.layer(kit.TOPMETAL1), self.layer(kit.METAL5), self.layer(kit.VMIM)
        found = []
        for unit in self.footprints.each():
            cuts = vmim & db.Region(unit)
            top = self.probe_inside(top_metal, next(cuts.each())) if not cuts.is_empty() else None
            bottom = self.probe(metal5, unit.bbox().center())
            found.append(Device(unit.bbox(), "cap_cmim", [top, bottom], ["top", "bottom"]))
        return found

    # RINGS
    def ring_around(self, kind, boxes):
        """Net of a closed tap ring of the kind whose hole holds every box, or None."""
        inside_all = db.Region()
        for box in boxes:
            inside_all.insert(box)
        contacts = self.layer(kit.CONT)
        for polygon in self.taps[kind].merged().interacting(contacts).each():
            for hole in range(polygon.holes()):
                inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
                if (inside_all - inside).is_empty():
                    return self.probe_inside(self.taps[kind], polygon)
        return None


def rows(devices, dbu):
    """Devices grouped into rows by their overlap in y, bottom to top, each left to right."""
    grouped, top = [], None
    for device in sorted(devices, key=lambda d: (d.box.bottom, d.box.center().x)):
        if grouped and device.box.bottom < top:
            grouped[-1].append(device)
            top = max(top, device.box.top)
        else:
            grouped.append([device])
            top = device.box.top
    return [sorted(row, key=lambda d: d.box.center().x) for row in grouped]


def place(device, dbu):
    centre = device.box.center()
    return f"x = {centre.x * dbu:.2f}, y = {centre.y * dbu:.2f} um"


# RULES OF EACH FAMILY
def end_dummies(devices, ring_net, dbu):
    """Every row ends in devices whose every terminal is on the ring net, and no other touches it."""
    findings, counts = [], []
    for row in rows(devices, dbu):
        tied = [bool(d.terminals) and all(net == ring_net for net in d.terminals) for d in row]
        for end, device, is_tied in (("left", row[0], tied[0]), ("right", row[-1], tied[-1])):
            if not is_tied:
                findings.append(f"{end} end device at {place(device, dbu)} is not a dummy "
                                f"({device.terminals.count(ring_net)} of {len(device.terminals)} "
                                f"terminals on the ring net)")
        active = [i for i, is_tied in enumerate(tied) if not is_tied]
        if not active:
            findings.append(f"all {len(row)} devices of the row at y = {row[0].box.center().y * dbu:.2f} um "
                            f"are tied to the ring, so it has no active device")
            continue
        for device in row[active[0]:active[-1] + 1]:
            if ring_net in device.terminals:
                findings.append(f"active device at {place(device, dbu)} has a terminal on the ring net")
        counts.append((active[0], len(row) - 1 - active[-1]))
    ends = sorted(set(counts))
    text = ", ".join(f"{left} left and {right} right" for left, right in ends)
    row_count = len(rows(devices, dbu))
    summary = f"dummies {text}" + (f" in each of {row_count} rows" if row_count > 1 else "")
    return findings, summary


def flanking_dummies(devices, ring_nets, dbu):
    """Each main switch device sits between two half-size dummies on its own terminals' nets."""
    findings, mains = [], 0
    for row in rows(devices, dbu):
        for i, device in enumerate(row):
            if None in device.terminals:
                findings.append(f"device at {place(device, dbu)} has a terminal with no net")
                continue
            if device.net("left") == device.net("right"):
                continue
            mains += 1
            width = device.box.height()
            for side, j in (("left", i - 1), ("right", i + 1)):
                neighbour = row[j] if 0 <= j < len(row) else None
                terminal = device.net(side)
                problem = None
                if neighbour is None or None in neighbour.terminals:
                    problem = "no device"
                elif neighbour.net("left") != neighbour.net("right"):
                    problem = "a device whose source and drain differ"
                elif neighbour.net("left") != terminal:
                    problem = "a dummy on another net than the switch terminal beside it"
                elif neighbour.net("gate") == device.net("gate"):
                    problem = "a dummy on the switch's own clock"
                elif abs(2 * neighbour.box.height() - width) > 1:
                    problem = (f"a dummy {neighbour.box.height() * dbu:.3f} um wide, not half of "
                               f"{width * dbu:.3f} um")
                elif neighbour.net("left") in ring_nets:
                    problem = "a dummy on the ring net"
                if problem:
                    findings.append(f"main device at {place(device, dbu)} has {problem} on its {side}")
    if not mains:
        findings.append(f"none of the {len(devices)} devices is a switch (source and drain on two nets)")
    return findings, f"{mains} switch device(s), each between two half-size dummies"


def dummy_ring(devices, ring_net, dbu):
    """Units on a regular grid, whose outer ring of positions are all dummies on the ring net."""
    xs = sorted({d.box.center().x for d in devices})
    ys = sorted({d.box.center().y for d in devices})
    at = {(d.box.center().x, d.box.center().y): d for d in devices}
    findings = []
    edge = [(x, y) for x in xs for y in ys if x in (xs[0], xs[-1]) or y in (ys[0], ys[-1])]
    for x, y in edge:
        device = at.get((x, y))
        if device is None:
            findings.append(f"dummy ring has no unit at x = {x * dbu:.2f}, y = {y * dbu:.2f} um")
        elif not all(net == ring_net for net in device.terminals):
            findings.append(f"ring unit at {place(device, dbu)} is not a dummy "
                            f"({device.terminals.count(ring_net)} of 2 plates on the ring net)")
    inner = [d for d in devices if d.box.center().x not in (xs[0], xs[-1])
             and d.box.center().y not in (ys[0], ys[-1])]
    spare = 0
    for device in inner:
        on_ring = [net == ring_net for net in device.terminals]
        if all(on_ring):
            spare += 1
        elif any(on_ring) or None in device.terminals:
            findings.append(f"unit at {place(device, dbu)} has "
                            f"{'a plate with no net' if None in device.terminals else 'one plate on the ring net'}")
    active = len(inner) - spare
    if len(xs) < 3 or len(ys) < 3 or not active:
        findings.append(f"no active unit inside a ring of dummies ({len(xs)} columns, {len(ys)} rows)")
    return findings, (f"dummy ring of {len(edge)} units around {active} active units"
                      f" and {spare} inner dummies on a {len(xs)} x {len(ys)} grid")


def check_cell(cell):
    """Findings for one library cell, and a summary for when there are none."""
    prefix = next(prefix for prefix in FAMILIES if cell.name.startswith(prefix))
    family = FAMILIES[prefix]
    extraction = Extraction(cell, family)
    devices = extraction.devices()
    dbu = extraction.layout.dbu
    if not devices:
        return [f"no {family} device found"], ""

    # rings
    needs = {}
    for device in devices:
        needs.setdefault("ntap" if device.kind == "pmos" else "ptap", []).append(device)
    ring_nets = {}
    for kind, group in sorted(needs.items()):
        net = extraction.ring_around(kind, [d.box for d in group])
        if net is None:
            return [f"no tap ring ({RINGS[kind]}) is closed around the {len(group)} {group[0].kind} devices"], ""
        ring_nets[kind] = net
    rings = " and ".join(f"{kind} ring" for kind in sorted(ring_nets))
    kinds = sorted({d.kind for d in devices})
    counted = " and ".join(f"{sum(d.kind == kind for d in devices)} {kind}" for kind in kinds)
    summary = f"{rings} closed around {counted} devices"

    # dummies
    if prefix == "switch_pair_":
        findings, dummies = flanking_dummies(devices, set(ring_nets.values()), dbu)
    elif prefix == "cap_array_":
        findings, dummies = dummy_ring(devices, ring_nets["ptap"], dbu)
    else:
        (kind, net), = ring_nets.items()
        findings, dummies = end_dummies(devices, net, dbu)
    return findings, f"{summary}, {dummies}"


def check_file(path):
    """Whether every library cell in the GDS passes, and the report lines."""
    try:
        layout = read(path)
    except CheckError as error:
        return False, [f"FAIL {path}: {error}"]
    cells = [cell for cell in layout.each_cell() if cell.name.startswith(tuple(FAMILIES))]
    if not cells:
        return False, [f"FAIL {path}: no cell whose name starts with {', '.join(FAMILIES)}"]

    passed, lines = True, []
    for cell in sorted(cells, key=lambda cell: cell.name):
        findings, summary = check_cell(cell)
        if findings:
            passed = False
            lines.append(f"FAIL {path} {cell.name}: {len(findings)} finding(s)")
            lines += [f"  {path} {cell.name}: {finding}" for finding in findings]
        else:
            lines.append(f"PASS {path} {cell.name}: {summary}")
    return passed, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the tap rings and dummies of library cells.")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    status = 0
    for path in args.gds:
        passed, lines = check_file(path)
        print("\n".join(lines))
        if not passed:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
