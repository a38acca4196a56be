import argparse
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from cistermcells.design import amp_budget  # noqa: E402
from cistermcells.design.amp_budget import BudgetError  # noqa: E402
from cistermcells.measure import MeasureError  # noqa: E402
from cistermcells.measure.loop import loop_gain, phase_margin  # noqa: E402
from cistermcells.measure.settling import edge_settling, worse_edge  # noqa: E402
from cistermcells.measure.waveform import column, read_wrdata  # noqa: E402

VCMI = 1.0
VCMO = 0.6
UNIT = 20e-15  # capacitor unit of the termination
COUNTS = {"c1": 32, "cq": 16, "c3": 16, "c2": 49, "ch": 49}
NEXT_STAGE = 100e-15
RAMP = 1e-6  # supply ramp of the power-up run
SETTLED = 6e-6  # end of the power-up run
STEP = 10e-12  # time step of the settling run
START = 20e-9  # of the edge
# The run ends 16 ns after the edge, twice the limit and close to two phases at 54 MHz: the cell needs
# the output at the end of phase 2, and a longer run would judge the slow drift that the residue of
# the base-current cancellation gives X.
END = START + 16e-9
EDGE = 200e-12  # of the input steps, near the R_on C of the switches at tt
# Band of 0.1 % of a 0.1 V step is 0.1 mV, so the solver's own error must stay well below it.
RUN_LIMIT = 1200  # seconds for one ngspice run
OPTIONS = "option reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear"
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")
DUT = "Xdut inp inn out vcmo vcmi vdd 0 pg_amp"


class BenchError(Exception):
    pass


# DECKS

def header_lines():
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]


def supplies(ramp=False):
    if ramp:
        return [f"Vdd vdd 0 pwl 0 0 {RAMP} {{vdd}}", f"Vcmi vcmi 0 pwl 0 0 {RAMP} {VCMI}",
                f"Vcmo vcmo 0 pwl 0 0 {RAMP} {VCMO}"]
    return ["Vdd vdd 0 {vdd}", f"Vcmi vcmi 0 {VCMI}", f"Vcmo vcmo 0 {VCMO}"]


def deck(title, body, control, nodeset=None):
    # ngspice lowers the case of what its control commands write to, so those files are named relative
    # to the run folder
    lines = [title] + header_lines()
    if nodeset:
        lines.append(f".include {nodeset}")
    lines += body + [".control", "set num_threads=1"] + control + [".endc", ".end", ""]
    return "\n".join(lines)


def power_up(folder, body, name="power_up"):
    """Runs the bench's circuit from a supply ramp and returns a file of .nodeset lines at its end.

    The kit's npn13G2 heats itself, and from ngspice's usual first guess the operating point at
    -40 C often fails; the state that the ramp reaches is a good guess at every corner.
    """
    states = os.path.join(folder, f"{name}.ic")
    text = deck("power-up of the amplifier bench", body,
                [f"tran 2n {SETTLED} uic", f"wrnodev {os.path.basename(states)}"])
    run(folder, name, text)
    if not os.path.isfile(states):
        raise BenchError("the power-up run wrote no node voltages")
    with open(states) as source:
        lines = [".nodeset " + line[4:] for line in source if line.startswith(".ic ")]
    if not lines:
        raise BenchError(f"the power-up run {name} wrote no .ic line")
    nodeset = os.path.join(folder, f"{name}.nodeset")
    with open(nodeset, "w") as target:
        target.writelines(lines)
    return nodeset


def run(folder, name, text):
    """One deck in folder, by the design package's runner (kit .spiceinit, log file, failure lines)."""
    try:
        return amp_budget.run(folder, name, text, timeout=RUN_LIMIT)
    except BudgetError as error:
        raise BenchError(str(error)) from None


def figures(log, names):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)}: {match.group(2)!r} is not a number") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"no value printed for {' '.join(missing)}")
    return found


# BENCHES

def x_servo(capacitance):
    """Bench-only servo that holds out at vcmo at dc by moving inn about vcmi, a low-pass of 1 Mohm and
    capacitance."""
    return ["Eservo sv 0 vcmo out 1000", "Rservo sv sf 1meg", f"Cservo sf 0 {capacitance}",
            "Einn inn vcmi sf 0 -0.001"]


def gain(folder):
    # a servo of 100 s, so at 1 kHz the amplifier is open
    servo = x_servo("100u") + ["Vinp inp vcmi dc 0 ac 1", DUT]
    nodeset = power_up(folder, supplies(True) + servo)
    log = run(folder, "gain", deck("open-loop gain at 1 kHz", supplies() + servo,
                                   ["op", "print v(out) v(inn)", "let supply = -i(vdd)", "print supply",
                                    "ac lin 1 1k 1k", "let gain = mag(v(out))/mag(v(inp)-v(inn))", "print gain"],
                                   nodeset))
    found = figures(log, ["gain", "supply"])
    print(f"# supply current {found['supply'] * 1e3:.4g} mA")
    print(f"gain = {found['gain']:.6g}")


def network(x_node="x"):
    """The cell's phase-2 network at 20 fF units: C1, Cq from N to vin and voq, C2, C3 from N to out, Ch
    from N to X."""
    return [f"C1 n vin {COUNTS['c1'] * UNIT}", f"Cq n voq {COUNTS['cq'] * UNIT}",
            f"C3 n out {COUNTS['c3'] * UNIT}", f"C2 n out {COUNTS['c2'] * UNIT}",
            f"Ch n {x_node} {COUNTS['ch'] * UNIT}", f"Cnext out 0 {NEXT_STAGE}", f"Vvoq voq 0 {VCMO}"]


def settle(folder):
    """Each edge runs from its own power-up, with X held where out sits at the edge's start level. The
    bench switch that holds X opens 5 ns before the edge, so X floats on Ch from then on. The edge is a
    step of vin through C1 that moves out by 0.1 V."""
    times, waves = {}, {}
    for name, level, sign in (("rising", 0.4, -1), ("falling", 0.8, 1)):
        times[name], waves[name] = _edge(folder, name, level, sign)
    worse, _ = worse_edge(times["rising"], times["falling"])

    least = fold_margin(*waves["falling"], START)
    print(f"# rising {times['rising'] * 1e9:.4f} ns, falling {times['falling'] * 1e9:.4f} ns")
    print(f"settle_ns = {worse * 1e9:.6g}")
    print(f"fold_margin_mv = {least * 1e3:.6g}")
    print(f"fold_below_base = {1 if least < 0 else 0}")


FOLD_NODES = (("v(xdut.fa)", "v(inp)"), ("v(xdut.fb)", "v(x)"))  # each fold node and its HBT's base


def fold_margin(time, values, start):
    """Least height in volts of a fold node over its HBT's base from start to the end of the run."""
    time = np.asarray(time, dtype=float)
    during = time >= start
    if not during.any():
        raise BenchError(f"fold margin: no time point at or after {start:.4g} s")
    vectors = {}
    for name in (name for pair in FOLD_NODES for name in pair):
        if name not in values:
            raise BenchError(f"fold margin: no vector {name}")
        vectors[name] = np.asarray(values[name], dtype=float)
        if vectors[name].shape != time.shape or not np.isfinite(vectors[name][during]).all():
            raise BenchError(f"fold margin: {name} does not hold one finite value per time point")
    return min(float((vectors[fold] - vectors[base])[during].min()) for fold, base in FOLD_NODES)


def _edge(folder, name, level, sign):
    share = (COUNTS["c2"] + COUNTS["c3"]) / COUNTS["c1"]
    common = network() + ["Rn n vcmi 1e12", "Eservo xs vcmi out target 1", "Shold x xs hold 0 holdswitch",
                          ".model holdswitch sw vt=0.5 vh=0.1 ron=100 roff=1e15", "Vinp inp vcmi 0",
                          f"Vtarget target 0 {level}", DUT.replace(" inn ", " x ")]
    # N floats on capacitors; 1 Tohm gives it a dc level for the operating point and nothing in a run
    nodeset = power_up(folder, supplies(True) + [f"Vvin vin 0 {VCMO}", "Vhold hold 0 1"] + common, name)
    step = VCMO + sign * 0.1 * share
    body = [f"Vvin vin 0 pwl 0 {VCMO} {START} {VCMO} {START + EDGE} {step}",
            f"Vhold hold 0 pwl 0 1 {START - 5e-9} 1 {START - 5e-9 + 10e-12} 0"] + common
    data = os.path.join(folder, f"settle_{name}.txt")
    control = [OPTIONS, f"tran {STEP} {END + 1e-9}", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {os.path.basename(data)} v(out) v(x) v(inp) v(xdut.fa) v(xdut.fb)"]
    run(folder, f"settle_{name}", deck(f"settling of the {name} edge in the phase-2 network",
                                       supplies() + body, control, nodeset))
    try:
        found = read_wrdata(data)
        time = column(found, "time", data)
        settled = edge_settling(time, column(found, "v(out)", data), START + EDGE, END, name == "rising")
        values = {vector: column(found, vector, data) for vector in ("v(x)", "v(inp)", "v(xdut.fa)", "v(xdut.fb)")}
    except MeasureError as error:
        raise BenchError(f"{name} edge: {error}") from None
    return settled, (time, values)


def loop(folder):
    # loop gain of the phase-2 network broken at X by a series source; bench-only paths give N and X
    # their dc levels through inductors that are open at the loop's frequencies
    body = network("xr") + [f"Vvin vin 0 {VCMO}", "Vinj xi xr dc 0 ac 1", "Ln n vcmi 1k", "Lx xr xs 1k",
                            "Eservo xs vcmi out vcmo 0.1", "Vinp inp vcmi 0", DUT.replace(" inn ", " xi ")]
    nodeset = power_up(folder, supplies(True) + body)
    data = os.path.join(folder, "loop.txt")
    control = ["op", "ac dec 50 100k 10g", "set wr_singlescale", "set wr_vecnames", f"wrdata {os.path.basename(data)} v(xi) v(xr)"]
    run(folder, "loop", deck("loop gain of the phase-2 network", supplies() + body, control, nodeset))
    try:
        waves = read_wrdata(data, complex_vectors=True)
        freq = column(waves, "frequency", data)
        margin, unity = phase_margin(freq, loop_gain(column(waves, "v(xi)", data), column(waves, "v(xr)", data)))
    except MeasureError as error:
        raise BenchError(str(error)) from None
    print(f"# unity-gain frequency {unity / 1e6:.4g} MHz")
    print(f"phase_margin_deg = {margin:.6g}")


def xcurrent(folder):
    # X and vamp held at vcmi and out at vcmo by sources; the net current into X against the base
    # current of the pair's side at X
    body = ["Vinp inp vcmi 0", "Vinn inn vcmi 0", "Vout out vcmo 0", DUT]
    nodeset = power_up(folder, supplies(True) + body)
    with open(os.environ["SIGNOFF_NETLIST"]) as netlist:
        probes = base_probes(netlist.read(), "pg_amp", "inn")
    log = run(folder, "xcurrent", deck("net current into X", supplies() + body,
                                       ["op", f"let ib = {' + '.join(probes)}", "let inet = -i(vinn)",
                                        "print ib inet"], nodeset))
    found = figures(log, ["ib", "inet"])
    if found["ib"] <= 0:
        raise BenchError(f"base current of {found['ib']:.4g} A at X is not positive")
    print(f"x_base_na = {found['ib'] * 1e9:.6g}")
    print(f"x_net_na = {found['inet'] * 1e9:.6g}")
    print(f"x_residual_pct = {100 * found['inet'] / found['ib']:.6g}")


def base_probes(text, top, net):
    """ngspice probes of the base current of every npn13G2 whose base is net of subcircuit top, found
    through the hierarchy of the schematic or in the flat extracted netlist alike."""
    cells, current = {}, None
    for line in text.lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = {"ports": words[2:], "calls": []}
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            cells[current]["calls"].append((words[0], nets[:-1], nets[-1]))
    if top not in cells:
        raise BenchError(f"the netlist holds no subcircuit {top}")

    found = []

    def walk(cell, path, names):
        for instance, nets, model in cells[cell]["calls"]:
            outer = [names.get(n, f"{path}.{n}") for n in nets]
            if model == "npn13g2":
                if len(outer) >= 2 and outer[1] == net:
                    found.append(f"@q.xdut{path}.{instance}.qnpn13g2[ib]")
            elif model in cells:
                walk(model, f"{path}.{instance}", dict(zip(cells[model]["ports"], outer)))

    walk(top, "", {port: port for port in cells[top]["ports"]})
    if not found:
        raise BenchError(f"no npn13G2 of {top} has its base on {net}")
    return found


def startup(folder):
    # from a supply ramp the bias must reach the PTAT point: v(nr) equals VT ln 24 but for the base
    # currents and the mirror's Vds
    body = ["Vinp inp vcmi 0", "Vinn inn vcmi 0", DUT]
    temp = float(os.environ["SIGNOFF_TEMP"])
    log = run(folder, "startup", deck("start-up from a supply ramp", supplies(True) + body,
                                      [f"tran 2n {SETTLED} uic", f"meas tran vnr find v(xdut.nr) at={SETTLED}",
                                       f"meas tran vem find v(xdut.em) at={SETTLED}"]))
    found = figures(log, ["vnr", "vem"])
    expected = (amp_budget.BOLTZMANN * (temp + amp_budget.KELVIN) / amp_budget.CHARGE
                * math.log(amp_budget.PTAT_RATIO))
    print(f"# v(nr) {found['vnr'] * 1e3:.4g} mV against VT ln 24 = {expected * 1e3:.4g} mV, "
          f"emitters {found['vem'] * 1e3:.4g} mV")
    print(f"startup_ptat_ratio = {found['vnr'] / expected:.6g}")


# BASE-CURRENT LOOP
KICK_AT = 1e-6
KICK_CURRENT = 100e-9
KICK_WIDTH = 49e-9  # with edges of 1 ns, 5 fC in all
KICK_EDGE = 1e-9
LOOP_RUN = 100e-6
LOOP_STEP = 2e-9
SWING_FROM = 60e-6  # the last 40 us
OUT_LOAD = 2.1e-12
# least move of gb over the kick, a quarter of what 100 nA makes across rz (about 20 kohm) alone, so that
# a kick that misses gb fails the run rather than reading quiet
KICK_FLOOR = 0.5e-3


def base_loop(folder):
    """The replica's base loop left to itself after a kick of charge into the mirror's gate. X is held
    at its operating point by a source, through a servo of 1e6 s that keeps out at vcmo at dc and takes
    no part in the run."""
    body = x_servo("1") + ["Vinp inp vcmi 0", f"Cout out 0 {OUT_LOAD}", DUT]
    nodeset = power_up(folder, supplies(True) + body)
    kick = (f"Ikick 0 xdut.gb pulse(0 {KICK_CURRENT} {KICK_AT} {KICK_EDGE} {KICK_EDGE} {KICK_WIDTH} "
            f"{2 * LOOP_RUN})")
    data = os.path.join(folder, "base_loop.txt")
    # the swing sits near 10 nV on a base at 1 V, at the last of wrdata's usual nine digits
    control = ["option method=gear", f"tran {LOOP_STEP} {LOOP_RUN} 0 {LOOP_STEP}", "set wr_singlescale",
               "set wr_vecnames", "set numdgt=12", f"wrdata {os.path.basename(data)} v(xdut.br) v(xdut.gb)"]
    run(folder, "base_loop", deck("the base-current loop after a kick into gb", supplies() + body + [kick],
                                  control, nodeset))
    try:
        found = read_wrdata(data)
        time = column(found, "time", data)
        br = column(found, "v(xdut.br)", data)
        gb = column(found, "v(xdut.gb)", data)
    except MeasureError as error:
        raise BenchError(f"base loop: {error}") from None
    moved = kick_move(time, gb, KICK_AT, KICK_AT + 2 * KICK_EDGE + KICK_WIDTH)
    if moved < KICK_FLOOR:
        raise BenchError(f"base loop: the kick moved gb by {moved * 1e3:.4g} mV, under {KICK_FLOOR * 1e3:.4g} mV")
    swing = peak_to_peak(time, br, SWING_FROM, LOOP_RUN)
    print(f"# the kick moved gb by {moved * 1e3:.4g} mV")
    print(f"br_swing_mv = {swing * 1e3:.6g}")


def _window(time, values, start, end, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or values.shape != time.shape:
        raise BenchError(f"{name}: {time.size} time points against {values.size} values")
    if not np.isfinite(time).all() or not np.isfinite(values).all():
        raise BenchError(f"{name}: the run holds a value that is not a number")
    if time[0] > start or time[-1] < end:
        raise BenchError(f"{name}: the run covers {time[0]:.6g} to {time[-1]:.6g} s, not {start:.6g} to {end:.6g} s")
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise BenchError(f"{name}: fewer than two time points from {start:.6g} to {end:.6g} s")
    return time, values, inside


def peak_to_peak(time, values, start, end):
    """Highest less lowest value from start to end, which the run must cover."""
    time, values, inside = _window(time, values, start, end, "swing")
    return float(values[inside].max() - values[inside].min())


def kick_move(time, values, start, end):
    """Largest distance of values from their level at start, from start to end."""
    time, values, inside = _window(time, values, start, end, "kick")
    level = float(np.interp(start, time, values))
    return float(np.abs(values[inside] - level).max())


BENCHES = {"gain": gain, "settle": settle, "loop": loop, "xcurrent": xcurrent, "startup": startup,
           "base_loop": base_loop}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/amp/amp_bench.py",
                                     description="Benches of pg_amp, run by signoff once per corner and sample.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            print(f"{parser.prog}: {name} is not set; signoff runs this bench", file=sys.stderr)
            return 2
    try:
        BENCHES[args.bench](os.environ["SIGNOFF_DIR"])
    except BenchError as error:
        print(f"{parser.prog} {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
