import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from cistermcells.design import amp_budget  # noqa: E402
from cistermcells.design.amp_budget import BudgetError  # noqa: E402
from cistermcells.measure import MeasureError  # noqa: E402
from cistermcells.measure.settling import held_settling, worse_edge  # noqa: E402
from cistermcells.measure.term import PERIOD, SAMPLE  # noqa: E402
from cistermcells.measure.waveform import column, read_wrdata, sample  # noqa: E402

VCMI = 1.0
VCMO = 0.6
LEVEL = 0.1  # of vin about vcmo
NEXT_STAGE = "100f"
# references as a ladder would feed them
REFERENCE_RESISTANCE = "100"
REFERENCE_DECOUPLING = "20p"
STDCELLS = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
EDGE = 50e-12
INPUT_EDGE = 0.2e-9

# EDGES
# Starts of each clock's edges within a period, as in benches/term/clocks.inc: (rise, fall).
EDGES = {"p1e": (0.20e-9, PERIOD / 2 - 0.45e-9), "p1": (0.45e-9, PERIOD / 2 - 0.20e-9),
         "p2e": (PERIOD / 2 + 0.20e-9, PERIOD - 0.45e-9), "p2": (PERIOD / 2 + 0.45e-9, PERIOD - 0.20e-9)}
P2_RISE = EDGES["p2"][0]
READ_AFTER_RISE = SAMPLE - P2_RISE  # 8.31 ns

# RUN
# vin at vcmo + 0.1 V for 16 periods, then at vcmo - 0.1 V from the 17th, whose phase 2 is held HOLD
# longer; 16 more periods, then back to vcmo + 0.1 V in a second held period. out rises from about 0.4 V
# at the first step and falls from about 0.8 V at the second.
PERIODS_BEFORE = 16
HOLD = 30e-9  # the loop's own tail at ss_cold lies well before the fit window
FIT = 8e-9  # the drift line, over the last part of the held phase 2
HELD = {"rising": PERIODS_BEFORE, "falling": 2 * PERIODS_BEFORE + 1}
STEPS_PER_PERIOD = 200
OPTIONS = "option method=gear reltol=1e-4"
RUN_LIMIT = 1500  # seconds for the ngspice run
DATA = "settle.txt"


class BenchError(Exception):
    pass


def shift(period, offset):
    """Delay that the held phases before this point of this period add to it."""
    return HOLD * sum(1 for held in HELD.values() if period > held or (period == held and offset > P2_RISE))


def at(period, offset):
    return period * PERIOD + offset + shift(period, offset)


def end_of_run():
    return at(HELD["falling"], SAMPLE) + EDGE


def clock_points(name, vdd):
    """PWL points of one clock over the run; p1 and p1e start high, inside phase 1."""
    rise, fall = EDGES[name]
    high = name.startswith("p1")
    points = [(0.0, vdd if high else 0.0)]
    for period in range(HELD["falling"] + 2):
        for offset, level in sorted(((rise, vdd), (fall, 0.0))):
            start = at(period, offset)
            if start > end_of_run():
                return points
            before = points[-1][1]
            if before != level:
                points += [(start, before), (start + EDGE, level)]
    return points


def input_points():
    """vin moves a quarter period into phase 1 of each held period and holds."""
    level = VCMO + LEVEL
    points = [(0.0, level)]
    for name in ("rising", "falling"):
        start = at(HELD[name], PERIOD / 4)
        target = VCMO - LEVEL if name == "rising" else VCMO + LEVEL
        points += [(start, level), (start + INPUT_EDGE, target)]
        level = target
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def deck(vdd, header, netlist, pdk_root):
    lines = ["settling of goc_term in phase 2 after a step of its input",
             f".include {header}", f".include {netlist}", f".include {os.path.join(pdk_root, STDCELLS)}",
             f".include {os.path.join(ROOT, 'benches', 'term', 'nodeset_dut.inc')}",
             "* SUPPLY AND REFERENCES", f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vcmi vcmi_source 0 {VCMI}", f"Rcmi vcmi_source vcmi {REFERENCE_RESISTANCE}",
             f"Ccmi vcmi 0 {REFERENCE_DECOUPLING}",
             f"Vcmo vcmo_source 0 {VCMO}", f"Rcmo vcmo_source vcmo {REFERENCE_RESISTANCE}",
             f"Ccmo vcmo 0 {REFERENCE_DECOUPLING}", "Vamp vamp vcmi 0",
             "* CLOCKS", "* each phase drives a kit buffer for itself and a kit inverter for its complement"]
    for name in EDGES:
        lines += [f"V{name} {name}_drive 0 {pwl(clock_points(name, vdd))}",
                  f"Xbuffer_{name} {name} {name}_drive vdd vss sg13g2_buf_8",
                  f"Xinverter_{name} {name}n {name}_drive vdd vss sg13g2_inv_8"]
    lines += ["* INPUT", f"Vvin vin 0 {pwl(input_points())}",
              "* CELL AND NEXT-STAGE LOAD", f"Cnext out 0 {NEXT_STAGE}",
              "xdut vin vcmo out vcmi vcmo vamp p1 p1n p1e p1en p2 p2n p2e p2en vdd vss goc_term",
              f".ic v(xdut.x)={VCMI} v(xdut.n)={VCMI}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", OPTIONS,
              f"let step = {PERIOD / STEPS_PER_PERIOD:.6e}", f"tran $&step {end_of_run() + 1e-9:.6e} 0 $&step",
              f"wrdata {DATA} v(out) v(xdut.x)", ".endc", ".end", ""]
    return "\n".join(lines)


def measure(path):
    """Settling of each held period's phase 2, by direction: (time, step, drift, left at the read)."""
    try:
        data = read_wrdata(path)
        time = column(data, "time", path)
        out = column(data, "v(out)", path)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    found = {}
    for name, period in HELD.items():
        start = at(period, P2_RISE)
        try:
            initial = sample(time, out, at(period - 1, SAMPLE))[0]
            found[name] = held_settling(time, out, start, initial, start + READ_AFTER_RISE,
                                        start + READ_AFTER_RISE + HOLD, FIT)
        except MeasureError as error:
            raise BenchError(f"{path}: {name} step: {error}") from None
        if (found[name][1] > 0) != (name == "rising"):
            raise BenchError(f"{path}: the {name} step moves out by {found[name][1] * 1e3:+.4g} mV")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/term/term_settle.py",
                                     description="Settling of goc_term's phase 2, run by signoff per corner.")
    parser.parse_args(argv)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            print(f"{parser.prog}: {name} is not set; signoff runs this bench", file=sys.stderr)
            return 2
    folder = os.environ["SIGNOFF_DIR"]
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    try:
        if not os.path.isfile(os.path.join(pdk_root, STDCELLS)):
            raise BenchError(f"the kit's standard cells are not at {os.path.join(pdk_root, STDCELLS)}")
        text = deck(float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                    pdk_root)
        amp_budget.run(folder, "settle", text, timeout=RUN_LIMIT)
        found = measure(os.path.join(folder, DATA))
    except (BenchError, BudgetError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    for name, (settled, step, drift, left) in found.items():
        print(f"# {name}: step {step * 1e3:+.4g} mV, settles in {settled * 1e9:.4f} ns, "
              f"{left * 100:+.4f} % of the step left at the read, drift {drift * 1e-3:+.4g} mV/us")
    worse, edge = worse_edge(found["rising"][0], found["falling"][0])
    print(f"# worse edge {edge}")
    print(f"settle_ns = {worse * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
