from ..design.sizing import STANDARD, pog_goc, quantize
from ..library import CapArray, SwitchPair
from .block import Block, Instance
from .pg_amp import PG_AMP

PORTS = ("vin", "voq", "out", "vcmi", "vcmo", "vamp", "p1", "p1n", "p1e", "p1en", "p2", "p2n", "p2e", "p2en",
         "vdd", "vss")
GAIN = 100
UNIT = 3.6  # um, a cap_cmim of about 20 fF

# SWITCH FAMILIES
# X/N domain (vcmi, 1.0 to 1.05 V): PMOS with R_on times the capacitor served near 0.1 ns at tt. The X
# switch (C2 to X in phase 1) is of least useful width, for its charge on X.
SWITCH_X = SwitchPair(kind="pmos", w=4.0)
SWITCH_VCMI_49 = SwitchPair(kind="pmos", w=27.0, fingers=3)  # C2 and Ch plates
SWITCH_VCMI_32 = SwitchPair(kind="pmos", w=18.0, fingers=2)  # C1 plate
SWITCH_VCMI_16 = SwitchPair(kind="pmos", w=9.0)  # Cq and C3 plates, and N
# Output domain (0.4 to 0.8 V): CMOS with R_on times the capacitor served near 0.17 ns at tt.
SWITCH_OUT_32 = SwitchPair(kind="cmos", wn=16.0, wp=32.0, fingers=4)  # C1 plate
SWITCH_OUT_16 = SwitchPair(kind="cmos", wn=8.0, wp=16.0, fingers=2)  # Cq and C3 plates
# C3 to out in phase 2 sits inside the amplifier's loop, where its R_on adds to the settling
SWITCH_OUTPUT = SwitchPair(kind="cmos", wn=8.0, wp=16.0, fingers=2)

# CAPACITORS
# POG values of the GOC structure at A0 = 100 in units of Cq/16, Ch equal to C2 unit for unit
UNITS = quantize(pog_goc(STANDARD, GAIN))
ARRAY = CapArray(unit=UNIT, capacitors=(("c1", UNITS.c1), ("cq", UNITS.cq), ("c3", UNITS.c3), ("c2", UNITS.c2),
                                        ("ch", UNITS.ch)), x_plates=("c2", "ch"))


def _instance(name, primitive, **nets):
    return Instance(name, primitive, tuple(nets.items()))


def vcmi_switch(name, primitive, a, b, phase, early=True):
    """PMOS pair of the X/N domain, on the early phase unless early is false."""
    clock = f"{phase}e" if early else phase
    return _instance(name, primitive, a=a, b=b, clk=clock, clkn=f"{clock}n", well="vdd")


def output_switch(name, primitive, a, b, phase):
    return _instance(name, primitive, a=a, b=b, clk=phase, clkn=f"{phase}n", sub="vss", well="vdd")


# Top plates face N and X; C2's bottom plate is out and Ch's top plate is X in both phases.
INSTANCES = (
    _instance("caps", ARRAY, c1_top="c1n", c1_bot="c1v", cq_top="cqn", cq_bot="cqv", c3_top="c3n",
              c3_bot="c3o", c2_top="c2n", c2_bot="out", ch_top="x", ch_bot="chn", sub="vss"),
    _instance("amp", PG_AMP, inp="vamp", inn="x", out="out", vcmo="vcmo", vcmi="vcmi", vdd="vdd", vss="vss"),
    # input branches
    output_switch("s1v", SWITCH_OUT_32, "c1v", "vcmo", "p1"),
    output_switch("s1i", SWITCH_OUT_32, "c1v", "vin", "p2"),
    vcmi_switch("s1r", SWITCH_VCMI_32, "c1n", "vcmi", "p1"),
    vcmi_switch("s1n", SWITCH_VCMI_32, "c1n", "n", "p2"),
    output_switch("sqv", SWITCH_OUT_16, "cqv", "vcmo", "p1"),
    output_switch("sqi", SWITCH_OUT_16, "cqv", "voq", "p2"),
    vcmi_switch("sqr", SWITCH_VCMI_16, "cqn", "vcmi", "p1"),
    vcmi_switch("sqn", SWITCH_VCMI_16, "cqn", "n", "p2"),
    # damping
    vcmi_switch("s3r", SWITCH_VCMI_16, "c3n", "vcmi", "p1"),
    vcmi_switch("s3n", SWITCH_VCMI_16, "c3n", "n", "p2"),
    output_switch("s3v", SWITCH_OUT_16, "c3o", "vcmo", "p1"),
    output_switch("s3o", SWITCH_OUTPUT, "c3o", "out", "p2"),
    # integrating and holding
    vcmi_switch("s2x", SWITCH_X, "c2n", "x", "p1"),
    vcmi_switch("s2n", SWITCH_VCMI_49, "c2n", "n", "p2"),
    # Ch keeps the error of phase 1 only if X is cut off while Ch's other plate still sits on vcmi, so this
    # switch opens on the main phase, after the X switch.
    vcmi_switch("shr", SWITCH_VCMI_49, "chn", "vcmi", "p1", early=False),
    vcmi_switch("shn", SWITCH_VCMI_49, "chn", "n", "p2"),
    # N alone floats through phase 1. Without this reset its own capacitance kept the charge that the
    # opening of phase 2 left on it, which came back every period as an output offset of about 15 mV.
    vcmi_switch("snr", SWITCH_VCMI_16, "n", "vcmi", "p1"),
)

# FLOORPLAN
# The array and the amplifier stand on the bottom shelf, the array's X plates beside the amplifier's X exit, and
# the switches stand above the channel in stacks of two, outward from it: the output-domain CMOS pairs over the
# array's bottom plates, then the X switch and the X/N-domain PMOS pairs over the X plates and the amplifier's
# left end. A switch of 9 um or less has room for its own drops only, so it stands alone or outermost in a stack.
SHELVES = (("caps", "amp"),
           (("s1i", "s1v"), ("sqi", "sqv"), ("s3o", "s3v"), "s2x", ("s2n", "snr"), ("shn", "sqn"), ("shr", "sqr"),
            ("s1n", "s3n"), ("s1r", "s3r")))
CLOCKS = ("p1", "p1n", "p1e", "p1en", "p2", "p2n", "p2e", "p2en")
QUIET = ("x", "n", "c1n", "cqn", "c3n", "c2n", "chn")
SIGNALS = ("vin", "voq", "vamp", "out", "c1v", "cqv", "c3o")
ORDER = (CLOCKS, SIGNALS, ("vdd", "vss", "vcmo", "vcmi"), QUIET)

# In a stack the drops of the outer cells run side by side over the inner ones, so the drops of X, N and the
# top plates keep their distance from the clocks' drops.
GOC_TERM = Block(name="goc_term", ports=PORTS, shelves=SHELVES, instances=INSTANCES, wide=("vdd", "vss"),
                 order=ORDER, quiet=QUIET, noisy=CLOCKS)
