import argparse
import os

from .blocks.pg_amp import PG_AMP
from .library import CapArray, HbtPair, MosMirror, ResistorString, SwitchPair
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

# Switches of the X/N domain (vcmi, 1.0 to 1.05 V), PMOS with R_on times the capacitor served near
# 0.1 ns at tt. The X switch (C2 to X in phase 1) is of least useful width, for its charge on X.
SWITCH_X = SwitchPair(kind="pmos", w=4.0)
SWITCH_VCMI_49 = SwitchPair(kind="pmos", w=27.0, fingers=3)  # C2 and Ch plates
SWITCH_VCMI_32 = SwitchPair(kind="pmos", w=18.0, fingers=2)  # C1 plate
SWITCH_VCMI_16 = SwitchPair(kind="pmos", w=9.0)  # Cq and C3 plates
# Switches of the output domain (0.4 to 0.8 V), CMOS with R_on times the capacitor served near
# 0.17 ns at tt; at ss_cold it is 1.3 ns.
SWITCH_OUT_32 = SwitchPair(kind="cmos", wn=16.0, wp=32.0, fingers=4)  # C1 plate
SWITCH_OUT_16 = SwitchPair(kind="cmos", wn=8.0, wp=16.0, fingers=2)  # Cq and C3 plates

# Capacitor array of the termination, about 20 fF a unit (architecture, capacitor sizing); the top
# plates of C2 and Ch face X and N.
TERM_ARRAY = CapArray(unit=3.6, capacitors=(("c1", 32), ("cq", 16), ("c3", 16), ("c2", 49), ("ch", 49)),
                      x_plates=("c2", "ch"))

MIRRORS = [TAIL_MIRROR, FOLD_MIRROR, OUTPUT_MIRROR, BASE_CURRENT_MIRROR]
SWITCHES = [SWITCH_X, SWITCH_VCMI_49, SWITCH_VCMI_32, SWITCH_VCMI_16, SWITCH_OUT_32, SWITCH_OUT_16]
CELLS = [INPUT_ARRAY, LOAD_STRING] + MIRRORS + SWITCHES + [TERM_ARRAY, PG_AMP]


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
