import argparse
import os

from .library import HbtPair, ResistorString
from .library.views import write_views

# CELLS
# Input array of the precise-gain amplifier: 85 uA per side over two Nx = 1 instances, and a replica
# of one side for the base-current cancellation.
INPUT_ARRAY = HbtPair(units=2, replica=2, dummies=1)
# Gain-setting load of the precise-gain amplifier, about 60 kohm; retuned with the amplifier.
LOAD_STRING = ResistorString(segments=12, w=1.0, l=19.0, connection="series", dummies=1)

CELLS = [INPUT_ARRAY, LOAD_STRING]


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
