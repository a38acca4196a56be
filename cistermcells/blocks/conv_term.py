from ..design.sizing import STANDARD, pog_conventional, quantize
from ..library import CapArray
from .block import Block, Instance
from .goc_term import (CLOCKS, GAIN, PORTS, SIGNALS, SWITCH_OUT_16, SWITCH_OUT_32, SWITCH_OUTPUT, SWITCH_VCMI_16, SWITCH_VCMI_32,
                       UNIT, output_switch, vcmi_switch)
from .pg_amp import PG_AMP

# CAPACITORS
# POG values of the conventional structure at A0 = 100 in units of Cq/16; C3 rounds to 15 units
UNITS = quantize(pog_conventional(STANDARD, GAIN))
ARRAY = CapArray(unit=UNIT, capacitors=(("c1", UNITS.c1), ("cq", UNITS.cq), ("c3", UNITS.c3), ("c2", UNITS.c2)),
                 x_plates=("c2",))

# The C2 top plate is X in both phases, and the input branches meet X in phase 2.
INSTANCES = (
    Instance("caps", ARRAY, (("c1_top", "c1n"), ("c1_bot", "c1v"), ("cq_top", "cqn"), ("cq_bot", "cqv"),
                             ("c3_top", "c3n"), ("c3_bot", "c3o"), ("c2_top", "x"), ("c2_bot", "out"),
                             ("sub", "vss"))),
    Instance("amp", PG_AMP, (("inp", "vamp"), ("inn", "x"), ("out", "out"), ("vcmo", "vcmo"), ("vcmi", "vcmi"),
                             ("vdd", "vdd"), ("vss", "vss"))),
    # input branches
    output_switch("s1v", SWITCH_OUT_32, "c1v", "vcmo", "p1"),
    output_switch("s1i", SWITCH_OUT_32, "c1v", "vin", "p2"),
    vcmi_switch("s1r", SWITCH_VCMI_32, "c1n", "vcmi", "p1"),
    vcmi_switch("s1x", SWITCH_VCMI_32, "c1n", "x", "p2"),
    output_switch("sqv", SWITCH_OUT_16, "cqv", "vcmo", "p1"),
    output_switch("sqi", SWITCH_OUT_16, "cqv", "voq", "p2"),
    vcmi_switch("sqr", SWITCH_VCMI_16, "cqn", "vcmi", "p1"),
    vcmi_switch("sqx", SWITCH_VCMI_16, "cqn", "x", "p2"),
    # damping
    vcmi_switch("s3r", SWITCH_VCMI_16, "c3n", "vcmi", "p1"),
    vcmi_switch("s3x", SWITCH_VCMI_16, "c3n", "x", "p2"),
    output_switch("s3v", SWITCH_OUT_16, "c3o", "vcmo", "p1"),
    output_switch("s3o", SWITCH_OUTPUT, "c3o", "out", "p2"),
)

# the floorplan of goc_term, with the X switches of the input branches over the array's X plate
SHELVES = (("caps", "amp"),
           (("s1i", "s1v"), ("sqi", "sqv"), ("s3o", "s3v"), ("s1x", "sqx"), ("s1r", "sqr"), "s3x", "s3r"))
QUIET = ("x", "c1n", "cqn", "c3n")
ORDER = (CLOCKS, SIGNALS, ("vdd", "vss", "vcmo", "vcmi"), QUIET)

CONV_TERM = Block(name="conv_term", ports=PORTS, shelves=SHELVES, instances=INSTANCES, wide=("vdd", "vss"),
                  order=ORDER, quiet=QUIET, noisy=CLOCKS)
