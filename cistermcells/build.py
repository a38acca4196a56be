import argparse
import os

from .blocks import conv_term, goc_term
from .blocks.conv_term import CONV_TERM
from .blocks.goc_term import GOC_TERM
from .blocks.pg_amp import PG_AMP
from .library import HbtPair, MosMirror, ResistorString
from .library.views import write_views

# CELLS
# Input array of the precise-gain amplifier: 85 uA per side over two Nx = 1 instances, and a replica
# of one side for the base-current cancellation.
INPUT_ARRAY = HbtPair(units=2, replica=2, dummies=1)
# Gain-setting load of the precise-gain amplifier, about 60 kohm; retuned with the amplifier.
LOAD_STRING = ResistorString(segments=12, w=1.0, l=19.0, connection="series", dummies=1)
# Split tail: a reference and two outputs of 85 uA, 21.25 uA per unit, Vov 0.06 V at ss_cold.
TAIL_MIRROR = MosMirror(device="nmos", branches=(("ref", 4), ("outa", 4), ("outb", 4)), w=20.0, l=1.0,
                        order="common_centroid", dummies=1)
# Fold sources: 200 uA per output at 0.15 V of Vsd, 12.5 uA per unit; the middle nets are the fold nodes.
FOLD_MIRROR = MosMirror(device="pmos", branches=(("ref", 2), ("outa", 16), ("outb", 16)), w=20.0, l=0.5,
                        order="common_centroid", cascode=True, cascode_w=8.0, cascode_l=0.5, dummies=1)
# Low-voltage cascode mirror that turns the folded cascode single-ended, about 115 uA a side.
OUTPUT_MIRROR = MosMirror(device="nmos", branches=(("ref", 6), ("out", 6)), w=15.0, l=0.5,
                          order="common_centroid", cascode=True, cascode_w=15.0, cascode_l=0.5, dummies=1)
# Base-current cancellation: 60 to 210 nA per branch in weak inversion, gates driven by a loop.
BASE_CURRENT_MIRROR = MosMirror(device="pmos", branches=(("input", 2), ("x", 2), ("vamp", 2)), w=4.0,
                                l=2.0, order="common_centroid", dummies=1)

# Switches and capacitor array of the terminations, as goc_term draws them.
SWITCHES = [goc_term.SWITCH_X, goc_term.SWITCH_VCMI_49, goc_term.SWITCH_VCMI_32, goc_term.SWITCH_VCMI_16,
            goc_term.SWITCH_OUT_32, goc_term.SWITCH_OUT_16]
TERM_ARRAY = goc_term.ARRAY
CONV_ARRAY = conv_term.ARRAY

MIRRORS = [TAIL_MIRROR, FOLD_MIRROR, OUTPUT_MIRROR, BASE_CURRENT_MIRROR]
CELLS = [INPUT_ARRAY, LOAD_STRING] + MIRRORS + SWITCHES + [TERM_ARRAY, CONV_ARRAY, PG_AMP, GOC_TERM, CONV_TERM]


def main():
    parser = argparse.ArgumentParser(description="Build every GDS, SPICE and LEF view from source.")
    parser.add_argument("--out", default="build")
    args = parser.parse_args()
    for primitive in CELLS:
        paths = write_views(primitive, os.path.join(args.out, "gds"), os.path.join(args.out, "spice"),
                            os.path.join(args.out, "lef"))
        print(f"{primitive.name}: {paths['gds']} {paths['spice']} {paths['lef']}")


if __name__ == "__main__":
    main()
