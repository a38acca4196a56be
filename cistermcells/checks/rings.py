import argparse
import os
import sys

import klayout.db as db

from .. import kit

DEVICES = {"hbt_pair_": "npn13G2", "resistor_string_": "rppd"}
CONDUCTORS = [kit.CONT, kit.METAL1, kit.VIA1, kit.METAL2, kit.VIA2, kit.METAL3, kit.VIA3, kit.METAL4]
# npn13G2 draws its own p+ ring without contacts up to 0.7 um outside TRANS. That ring is no tap,
# so Activ and pSD this close to a device are left out of the tap.
FOOTPRINT_MARGIN = 1.0


class CheckError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise CheckError("no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read ({str(error).split(' in Layout.read')[0]})") from None
    return layout


def footprints(kind, layer):
    """Device footprints: TRANS with an emitter window, or the rppd poly bar."""
    if kind == "hbt_pair_":
        return layer(kit.TRANS).interacting(layer(kit.EMWIND))
    bars = (layer(kit.GATPOLY) + layer(kit.POLYRES)).merged()
    return bars.interacting(layer(kit.POLYRES))


def probe(extractor, region, polygon):
    """Cluster id of the net under a point inside the polygon."""
    points = list(polygon.decompose_trapezoids()[0].each_point())
    x = sum(p.x for p in points) // len(points)
    y = sum(p.y for p in points) // len(points)
    net = extractor.probe_net(region, db.Point(x, y))
    return None if net is None else net.cluster_id


def check_cell(cell):
    """Findings for one library cell, and a summary for when there are none."""
    # Extracted from a flat copy, because a net inside a subcell is shared by every instance of it and
    # would not tell the instances apart.
    layout = db.Layout()
    layout.dbu = cell.layout().dbu
    flat = layout.create_cell(cell.name)
    flat.copy_tree(cell)
    flat.flatten(True)

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, flat, []))
    layers = {}

    def layer(spec):
        if spec not in layers:
            layers[spec] = extractor.make_layer(layout.layer(*spec), f"{spec[0]}_{spec[1]}")
        return layers[spec]

    kind = next(prefix for prefix in DEVICES if cell.name.startswith(prefix))
    devices = footprints(kind, layer)
    if devices.is_empty():
        return [f"no {DEVICES[kind]} device found"], ""

    # connectivity
    margin = round(FOOTPRINT_MARGIN / layout.dbu)
    tap = (layer(kit.ACTIV) & layer(kit.PSD)) - devices.sized(margin)
    extractor.register(tap, "tap")
    chain = [tap] + [layer(spec) for spec in CONDUCTORS]
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(lower)
        extractor.connect(lower, upper)
    extractor.connect(chain[-1])
    extractor.extract_netlist()

    # ring
    ring = None
    for polygon in tap.merged().interacting(layer(kit.CONT)).each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if ring is None and (devices - inside).is_empty():
                ring = polygon
    count = devices.count()
    if ring is None:
        return [f"no tap ring (Activ and pSD with Cont) is closed around the {count} {DEVICES[kind]} devices"], ""
    ring_net = probe(extractor, tap, ring)

    # dummies
    metal1 = layer(kit.METAL1)
    row = sorted(devices.each(), key=lambda device: device.bbox().center().x)
    places = [f"{device.bbox().center().x * layout.dbu:.2f}" for device in row]
    terminals = []
    for device in row:
        pieces = (metal1 & db.Region(device)).merged()
        terminals.append([probe(extractor, metal1, piece) for piece in pieces.each()])
    tied = [bool(nets) and all(net == ring_net for net in nets) for nets in terminals]

    findings = []
    for end, i in (("left", 0), ("right", count - 1)):
        if not tied[i]:
            findings.append(f"{end} end device at x = {places[i]} um is not a dummy "
                            f"({terminals[i].count(ring_net)} of {len(terminals[i])} terminals on the ring net)")
    active = [i for i in range(count) if not tied[i]]
    if not active:
        return findings + [f"all {count} devices are tied to the ring, so there is no active device"], ""
    for i in range(active[0], active[-1] + 1):
        if ring_net in terminals[i]:
            findings.append(f"active device at x = {places[i]} um has a terminal on the ring net")
    dummies = f"dummies {active[0]} left and {count - 1 - active[-1]} right"
    return findings, f"ring closed around {count} {DEVICES[kind]} devices, {dummies}"


def check_file(path):
    """Whether every library cell in the GDS passes, and the report lines."""
    try:
        layout = read(path)
    except CheckError as error:
        return False, [f"FAIL {path}: {error}"]
    cells = [cell for cell in layout.each_cell() if cell.name.startswith(tuple(DEVICES))]
    if not cells:
        return False, [f"FAIL {path}: no cell whose name starts with {' or '.join(DEVICES)}"]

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
    parser = argparse.ArgumentParser(description="Check the tap ring and end dummies of library cells.")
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
