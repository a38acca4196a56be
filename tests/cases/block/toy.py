import argparse
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from cistermcells.blocks import Block, Instance  # noqa: E402
from cistermcells.build import (BASE_CURRENT_MIRROR, INPUT_ARRAY, LOAD_STRING, OUTPUT_MIRROR,  # noqa: E402
                                TAIL_MIRROR)
from cistermcells.library.views import write_views  # noqa: E402

# A degenerated HBT pair on a split tail with a PMOS mirror load; its replica side is sunk by the NMOS
# cascode mirror, whose two middle nodes are brought out because each reaches only that cell.
TOY = Block(
    name="toy_block",
    ports=("vdd", "vss", "inp", "inn", "out", "bias_tail", "bias_replica", "vcasc", "cascode_ref",
           "cascode_out"),
    shelves=(("tail", "replica_sink", "load"), ("pair", "degeneration")),
    instances=(
        Instance("pair", INPUT_ARRAY, (("ca", "collector_a"), ("ba", "inp"), ("ea", "emitter_a"),
                                       ("cb", "out"), ("bb", "inn"), ("eb", "emitter_b"),
                                       ("cr", "replica_collector"), ("br", "inp"), ("er", "emitter_replica"),
                                       ("sub", "vss"))),
        Instance("degeneration", LOAD_STRING, (("a", "emitter_a"), ("b", "emitter_b"), ("sub", "vss"))),
        Instance("tail", TAIL_MIRROR, (("g", "bias_tail"), ("s", "vss"), ("dref", "bias_tail"),
                                       ("douta", "emitter_a"), ("doutb", "emitter_b"), ("sub", "vss"))),
        Instance("load", BASE_CURRENT_MIRROR, (("g", "collector_a"), ("s", "vdd"), ("dinput", "collector_a"),
                                               ("dx", "out"), ("dvamp", "replica_collector"), ("well", "vdd"))),
        Instance("replica_sink", OUTPUT_MIRROR, (("g", "bias_replica"), ("s", "vss"), ("dref", "bias_replica"),
                                                 ("dout", "emitter_replica"), ("gc", "vcasc"),
                                                 ("mref", "cascode_ref"), ("mout", "cascode_out"), ("sub", "vss"))),
    ),
    wide=("vdd", "vss"),
)

CONFIGURATION = """kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["{cell}"]
layout = "build/gds/{{cell}}.gds"
schematic = "build/spice/{{cell}}.spice"
lef = ["build/lef/{{cell}}.lef"]
"""


def main():
    parser = argparse.ArgumentParser(description="Write the toy block's views and a scratch signoff configuration.")
    parser.add_argument("run", help="run folder, the project root of the scratch signoff run")
    args = parser.parse_args()
    start = time.time()
    build = os.path.join(args.run, "build")
    paths = write_views(TOY, os.path.join(build, "gds"), os.path.join(build, "spice"), os.path.join(build, "lef"))
    os.makedirs(os.path.join(args.run, "signoff"), exist_ok=True)
    with open(os.path.join(args.run, "signoff", "toy_block.toml"), "w") as out:
        out.write(CONFIGURATION.format(cell=TOY.name))
    print(f"{TOY.name}: {paths['gds']} {paths['spice']} {paths['lef']} in {time.time() - start:.1f} s")


if __name__ == "__main__":
    main()
