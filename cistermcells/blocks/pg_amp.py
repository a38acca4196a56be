from ..library import HbtPair, MosMirror, ResistorString
from .block import Block, Instance

PORTS = ("inp", "inn", "out", "vcmo", "vcmi", "vdd", "vss")

# PTAT CORE
# npn13G2 2:48 sets the bias current, VT ln 24 / R_B, about 10 uA at tt; every current of the amplifier
# is a PMOS copy of it. The kit gives each instance 10 % of area sigma and the gain follows the current, so
# the single side takes two instances, which brought the gain's sigma over 40 samples from 2.7 to 1.8.
PTAT_ARRAY = HbtPair(units=2, ratio=24, dummies=1, rows=5)
PTAT_RESISTOR = ResistorString(segments=4, w=1.0, l=7.66)
PTAT_MIRROR = MosMirror(device="pmos", branches=(("q", 2), ("b", 2), ("tail", 4), ("bias", 1), ("ota", 1),
                                                 ("casc", 4)), w=8.0, l=4.0, order="interdigitated")
# start-up: the sense device holds s low once the core runs, and the start device lets go of pb
STARTUP_RESISTOR = ResistorString(segments=20, w=0.5, l=19.0)
STARTUP = MosMirror(device="nmos", branches=(("sense", 1), ("start", 1)), w=2.0, l=1.0,
                    order="interdigitated", gates="split")

# INPUT PAIR AND SPLIT TAIL
INPUT_ARRAY = HbtPair(units=2, replica=2, dummies=1)
DEGENERATION = ResistorString(segments=1, w=7.0, l=3.58)  # one half of R_E, about 143 ohm
# Tail reference, outputs of 144 uA and the fold reference sink, all on one gate.
TAIL = MosMirror(device="nmos", branches=(("ref", 2), ("outa", 14), ("outb", 14), ("outr", 14), ("fold", 7)),
                 w=20.0, l=2.0, order="common_centroid")
# The reference's drain is held at the emitters' common mode by an error amplifier, so that every tail
# device works at the same drain voltage; the resistor keeps that node's impedance low for the loop.
TAIL_SENSE = ResistorString(segments=2, w=1.0, l=19.08)
TAIL_AMPLIFIER = MosMirror(device="pmos", branches=(("p", 2), ("m", 2), ("start", 1)), w=4.0, l=2.0,
                           order="common_centroid", gates="split")
TAIL_AMPLIFIER_LOAD = MosMirror(device="nmos", branches=(("diode", 1), ("out", 1)), w=5.0, l=1.0,
                                order="interdigitated")

# FOLD, CASCODES AND OUTPUT MIRROR
# The cascodes work at 1.33 times the sources' current density; their smaller gates raise the fold nodes' pole.
FOLD = MosMirror(device="pmos", branches=(("ref", 5), ("outa", 22), ("outb", 22)), w=14.0, l=0.5,
                 order="common_centroid", cascode=True, cascode_w=10.5, cascode_l=0.5)
FOLD_BIAS = ResistorString(segments=1, w=1.0, l=11.47)  # sets the fold sources' Vsd in the reference
# 200 um2 of gate; at 100 um2 the settling at ss_cold and 125 C took 9.1 ns
FOLD_DECOUPLING = MosMirror(device="pmos", branches=(("cap", 1), ("capb", 1)), w=20.0, l=5.0,
                            order="interdigitated")
# short cascodes, for the pole of the mirror's inner nodes
OUTPUT_MIRROR = MosMirror(device="nmos", branches=(("ref", 8), ("out", 8)), w=3.5, l=0.5,
                          order="common_centroid", cascode=True, cascode_w=6.56, cascode_l=0.5)
# The diode has the output cascodes' length and current density, so that their sources sit near I R at every
# corner.
CASCODE_BIAS = MosMirror(device="nmos", branches=(("casc", 1), ("cascb", 1)), w=3.1, l=0.5,
                         order="interdigitated")
CASCODE_RESISTOR = ResistorString(segments=2, w=1.0, l=18.5)  # the output mirror's Vds, I R about 0.2 V
# The output cascodes' gates couple their sources' swing onto gcn, which its bias recovers slowly.
CASCODE_DECOUPLING = MosMirror(device="nmos", branches=(("cap", 1), ("capb", 1)), w=20.0, l=5.0,
                               order="interdigitated")
LOAD = ResistorString(segments=8, w=1.0, l=26.9)  # R_L

# BASE-CURRENT CANCELLATION
BASE_MIRROR = MosMirror(device="pmos", branches=(("input", 2), ("x", 2), ("vamp", 2)), w=4.0, l=2.0,
                        order="interdigitated")
# loop that holds br at vcmi: active load, and a series zero on gb
BASE_LOAD = MosMirror(device="pmos", branches=(("diode", 1), ("out", 1)), w=4.0, l=2.0, order="interdigitated")
BASE_ZERO = ResistorString(segments=2, w=0.5, l=19.0)
# A PMOS with its channel at vdd sees only a mirror's Vsg; an NMOS to vss leaked up to 0.26 uA through its gate
# when hot, which unbalanced the loop.
# At 1 + 1 units of 10/5 um the loop rang at about 1 mV for some twenty periods after the termination's dc steps.
BASE_CAP = MosMirror(device="pmos", branches=(("cap", 2), ("capb", 2)), w=20.0, l=5.0, order="common_centroid")
# The sense side's base current comes from br and goes back into X, so the loop's tail is kept small.
BASE_BIAS = MosMirror(device="nmos", branches=(("ref", 12), ("ota", 1)), w=2.0, l=2.0, order="common_centroid")
BASE_PAIR = HbtPair(units=2, replica=0, dummies=1)


def _instance(name, primitive, **nets):
    return Instance(name, primitive, tuple(nets.items()))


INSTANCES = (
    # ptat core
    _instance("ptat", PTAT_ARRAY, ca="na", ba="na", ea="vss", cb="pb", bb="na", eb="nr", sub="vss"),
    _instance("rb", PTAT_RESISTOR, a="nr", b="vss", sub="vss"),
    _instance("pbias", PTAT_MIRROR, g="pb", s="vdd", dq="na", db="pb", dtail="d", dbias="nbias", dota="otp",
              dcasc="gcn", well="vdd"),
    _instance("rsu", STARTUP_RESISTOR, a="vdd", b="su", sub="vss"),
    _instance("startup", STARTUP, gsense="na", gstart="su", s="vss", dsense="su", dstart="pb", sub="vss"),
    # pair, tail and tail loop
    _instance("pair", INPUT_ARRAY, ca="fa", ba="inp", ea="ea", cb="fb", bb="inn", eb="eb", cr="vdd", br="br",
              er="er", sub="vss"),
    _instance("rea", DEGENERATION, a="ea", b="em", sub="vss"),
    _instance("reb", DEGENERATION, a="em", b="eb", sub="vss"),
    _instance("tail", TAIL, g="vtail", s="vss", dref="d", douta="ea", doutb="eb", doutr="er", dfold="pc",
              sub="vss"),
    _instance("rd", TAIL_SENSE, a="d", b="em", sub="vss"),
    _instance("tamp", TAIL_AMPLIFIER, gp="d", gm="em", gstart="pb", s="otp", dp="n1", dm="vtail",
              dstart="vtail", well="vdd"),
    _instance("tload", TAIL_AMPLIFIER_LOAD, g="n1", s="vss", ddiode="n1", dout="vtail", sub="vss"),
    # fold and output
    _instance("fold", FOLD, g="dref", s="vdd", dref="dref", douta="ta", doutb="out", gc="pc", mref="mref",
              mouta="fa", moutb="fb", well="vdd"),
    _instance("rfc", FOLD_BIAS, a="dref", b="pc", sub="vss"),
    _instance("pdec", FOLD_DECOUPLING, g="pc", s="vdd", dcap="vdd", dcapb="vdd", well="vdd"),
    _instance("omirror", OUTPUT_MIRROR, g="ta", s="vss", dref="ta", dout="out", gc="gcn", mref="mnr",
              mout="mno", sub="vss"),
    _instance("cbias", CASCODE_BIAS, g="gcn", s="sbn", dcasc="gcn", dcascb="gcn", sub="vss"),
    _instance("rbn", CASCODE_RESISTOR, a="sbn", b="vss", sub="vss"),
    _instance("cdec", CASCODE_DECOUPLING, g="gcn", s="vss", dcap="vss", dcapb="vss", sub="vss"),
    _instance("rl", LOAD, a="out", b="vcmo", sub="vss"),
    # base-current cancellation
    _instance("bmirror", BASE_MIRROR, g="gb", s="vdd", dinput="br", dx="inn", dvamp="inp", well="vdd"),
    _instance("bload", BASE_LOAD, g="gl", s="vdd", ddiode="gl", dout="gb", well="vdd"),
    _instance("rz", BASE_ZERO, a="gb", b="gz", sub="vss"),
    _instance("bcap", BASE_CAP, g="gz", s="vdd", dcap="vdd", dcapb="vdd", well="vdd"),
    _instance("bbias", BASE_BIAS, g="nbias", s="vss", dref="nbias", dota="ot", sub="vss"),
    _instance("bpair", BASE_PAIR, ca="gb", ba="vcmi", ea="ot", cb="gl", bb="br", eb="ot", sub="vss"),
)

# Cells stack outward from the channel. The pair stands at the left end of the top shelf, beside the
# base-current mirror, so that X and vamp run short and X leaves the box near the capacitor array that stands
# left of the amplifier in the terminations; every port also leaves at the top of the box, where their
# channel runs.
SHELVES = ((("tail", "fold"), "ptat", ("pbias", "bbias", "bpair"), ("rd", "rz"), ("cbias", "rb")),
           (("pair", "rl", "tload"), ("rsu", "bmirror"), ("omirror", "pdec"), ("rfc", "rea", "reb"), "cdec", "bcap",
            "tamp", "bload", "startup", "rbn"))

PG_AMP = Block(name="pg_amp", ports=PORTS, shelves=SHELVES, instances=INSTANCES, wide=("vdd", "vss"),
               inner=("mref", "mnr", "mno"), exits="top", exit_ends=(("inn", "left"),))
