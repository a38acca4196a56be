import os

from .. import kit

LEF_LAYERS = {kit.METAL1: "Metal1", kit.METAL2: "Metal2", kit.METAL3: "Metal3",
              kit.METAL4: "Metal4"}


def spice_subckt(name, ports, lines, comment):
    body = [f"* {comment}", f".subckt {name} {' '.join(ports)}"]
    body += lines
    body += [f".ends {name}", ""]
    return "\n".join(body)


def _um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def lef_macro(layout, cell, pins):
    """LEF abstract of a cell whose bounding box starts at (0, 0).

    pins: list of (name, use, metal layer spec, (x1, y1, x2, y2)) in um; a name may repeat.
    Every other piece of metal goes under OBS.
    """
    db = kit.load_pcells()
    box = cell.dbbox()
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
        raise ValueError(f"{cell.name}: the LEF writer needs the bounding box at the origin, not {box}")

    out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} 0 0 ;", "  ORIGIN 0 0 ;",
           f"  SIZE {_um(box.width())} BY {_um(box.height())} ;", "  SYMMETRY X Y ;"]

    # pins
    names = []
    for name, *_ in pins:
        if name not in names:
            names.append(name)
    pin_regions = {}
    for name in names:
        use = next(p[1] for p in pins if p[0] == name)
        out += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        for pin_name, _, metal, (x1, y1, x2, y2) in pins:
            if pin_name != name:
                continue
            out += [f"      LAYER {LEF_LAYERS[metal]} ;",
                    f"        RECT {_um(x1)} {_um(y1)} {_um(x2)} {_um(y2)} ;"]
            region = pin_regions.setdefault(metal, db.Region())
            region.insert(db.Box(round(x1 / kit.DBU), round(y1 / kit.DBU), round(x2 / kit.DBU),
                                 round(y2 / kit.DBU)))
        out += ["    END", f"  END {name}"]

    # obstructions
    out.append("  OBS")
    for metal, lef_name in LEF_LAYERS.items():
        index = layout.find_layer(*metal)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        region -= pin_regions.get(metal, db.Region())
        if region.is_empty():
            continue
        out.append(f"    LAYER {lef_name} ;")
        for piece in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            b = piece.bbox()
            out.append(f"      RECT {_um(b.left * kit.DBU)} {_um(b.bottom * kit.DBU)} "
                       f"{_um(b.right * kit.DBU)} {_um(b.top * kit.DBU)} ;")
    out += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(out)


def write_views(primitive, gds_dir, spice_dir, lef_dir):
    """Draw one primitive as a flat cell at the origin and write its GDS, SPICE and LEF."""
    db = kit.load_pcells()
    layout = kit.new_layout()
    cell, pins = primitive.draw(layout)
    box = cell.dbbox()
    shift = db.DTrans(-box.left, -box.bottom)
    cell.flatten(True)
    cell.transform(shift)
    moved = []
    for name, use, metal, (x1, y1, x2, y2) in pins:
        moved.append((name, use, metal, (x1 - box.left, y1 - box.bottom, x2 - box.left, y2 - box.bottom)))

    paths = {}
    for folder in (gds_dir, spice_dir, lef_dir):
        os.makedirs(folder, exist_ok=True)
    paths["gds"] = os.path.join(gds_dir, f"{primitive.name}.gds")
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(paths["gds"], options)
    paths["spice"] = os.path.join(spice_dir, f"{primitive.name}.spice")
    with open(paths["spice"], "w") as out:
        out.write(primitive.spice())
    paths["lef"] = os.path.join(lef_dir, f"{primitive.name}.lef")
    with open(paths["lef"], "w") as out:
        out.write(lef_macro(layout, cell, moved))
    return paths
