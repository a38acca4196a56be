import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn in the pictures: wells, diffusion, poly, the metals and the MIM, over the kit's colours.
SHOWN = ["NWell", "Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1",
         "TopMetal2"]
WIDTH = 1600  # pixels across the longer side


def render(gds, png, layers):
    """PNG of the top cell of a GDS with every level of hierarchy, drawn with the kit's layer colours."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    shown = 0
    for node in view.each_layer():
        visible = any(node.name.startswith(layer + ".") or node.name == layer for layer in SHOWN)
        node.visible = visible
        shown += visible
    if not shown:
        raise RuntimeError(f"{layers}: none of the layers {' '.join(SHOWN)} is named in the layer properties")
    view.zoom_fit()
    cell = view.active_cellview().cell
    box = cell.dbbox()
    if box.empty():
        raise RuntimeError(f"{gds}: the top cell {cell.name} is empty")
    scale = WIDTH / max(box.width(), box.height())
    width, height = max(1, round(box.width() * scale)), max(1, round(box.height() * scale))
    view.save_image(png, width, height)
    return cell.name, box, (width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render each layout as a PNG picture for the documents.")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", required=True, help="folder of the pictures, one CELL.png for each GDS")
    parser.add_argument("--layers", default=os.path.join(os.environ.get("PDK_ROOT", ""),
                                                         "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    args = parser.parse_args(argv)
    if not os.path.isfile(args.layers):
        print(f"FAIL: no layer properties at {args.layers}")
        return 1
    os.makedirs(args.out, exist_ok=True)
    for gds in args.gds:
        if not os.path.isfile(gds):
            print(f"FAIL: no such file {gds}")
            return 1
        png = os.path.join(args.out, os.path.splitext(os.path.basename(gds))[0] + ".png")
        name, box, size = render(gds, png, args.layers)
        print(f"{png}: {name}, {box.width():.2f} x {box.height():.2f} um, {size[0]} x {size[1]} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
