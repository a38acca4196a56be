import argparse
import ast
import operator
import os
import re
import sys
from collections import namedtuple

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from cistermcells.design import amp_budget  # noqa: E402
from cistermcells.design.amp_budget import BudgetError  # noqa: E402
from cistermcells.measure import MeasureError  # noqa: E402
from cistermcells.measure.term import integral, mean_over_periods  # noqa: E402
from cistermcells.measure.waveform import column, read_wrdata  # noqa: E402

CELL = "goc_term"
PROBED_CELL = "goc_term_probed"
CLOCKS = os.path.join(ROOT, "benches", "term", "clocks.inc")
VCMI = 1.0
VCMO = 0.6
NEXT_STAGE = "100f"
PERIODS = 30
# The run goes on 2 ns past its last whole period, because the window of p2e's fall ends after the period.
TAIL = 2e-9
STEPS_PER_PERIOD = 200
BEFORE_EDGE = 0.1e-9
AFTER_EDGE = 1.5e-9
SETTLED_FRACTION = 0.05
SETTLED_FLOOR = 0.002e-15  # coulombs
MEAN_PERIODS = 10
RUN_LIMIT = 1500  # seconds for the ngspice run
DATA = "charge.txt"
FEMTO = 1e-15
NANO = 1e-9

# cell ports in the bench, as term_offset.cir connects them
CONNECTIONS = {"vin": "vcmo", "voq": "vcmo", "out": "out", "vcmi": "vcmi", "vcmo": "vcmo", "vamp": "vamp",
               "p1": "p1", "p1n": "p1n", "p1e": "p1e", "p1en": "p1en", "p2": "p2", "p2n": "p2n", "p2e": "p2e",
               "p2en": "p2en", "vdd": "vdd", "vss": "vss"}

# PROBES
# Each probe is a 0 V source from the instance's side to the island net, so its current flows from
# the instance into the island.
PROBES = (("xs1r", "c1n"), ("xsqr", "cqn"), ("xs3r", "c3n"), ("xs2x", "c2n"), ("xs2x", "x"), ("xsnr", "n"),
          ("xshr", "chn"), ("xs2n", "c2n"), ("xamp", "x"))
AMPLIFIER_PROBE = ("xamp", "x")
SWITCH_PROBE = ("xs2x", "x")

# ISLANDS
# (figure, mV per fC, pieces of (instance, net, clock that opens the switch by falling))
ISLANDS = (
    ("q_x_phase2_fc", 10.0, (("xs2x", "x", "p1e"),)),
    ("q_x_phase1_fc", 3.0, (("xs2n", "c2n", "p2e"),)),
    ("q_n_fc", 3.0, (("xs1r", "c1n", "p1e"), ("xsqr", "cqn", "p1e"), ("xs3r", "c3n", "p1e"),
                     ("xs2x", "c2n", "p1e"), ("xsnr", "n", "p1e"), ("xshr", "chn", "p1"))),
)
CURRENT_SENSITIVITY = 0.12  # mV per nA out of X
# A shift counts a positive charge left on an island positive, and so a current out of X negative.


Piece = namedtuple("Piece", "instance net clock charge early gap")


class BenchError(Exception):
    pass


# NETLIST

def logical_lines(lines):
    """SPICE lines with their continuation lines joined on."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] = f"{joined[-1]} {line[1:].strip()}"
        else:
            joined.append(line.rstrip("\n"))
    return joined


def subcircuit(text, cell):
    """Lines of the subcircuit cell from its .subckt line to its .ends line."""
    lines = logical_lines(text.splitlines())
    starts = [i for i, line in enumerate(lines)
              if [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]]
    if not starts:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    if len(starts) > 1:
        raise BenchError(f"the netlist holds the subcircuit {cell} {len(starts)} times")
    for end in range(starts[0] + 1, len(lines)):
        words = lines[end].split()
        if words and words[0].lower() == ".ends":
            return lines[starts[0]:end + 1]
        if words and words[0].lower() == ".subckt":
            break
    raise BenchError(f"the subcircuit {cell} has no .ends line")


def instance_nets(words):
    """Indices in words of an X line's nets, between its name and its subcircuit."""
    positional = [i for i, word in enumerate(words) if "=" not in word]
    return positional[1:-1]


def probe_netlist(text, cell, renamed, probes):
    """Copy of the subcircuit cell, named renamed, with a 0 V source in series with each probed
    terminal: (instance, net) cuts net at instance into net_<instance> and adds vq_<instance>_<net>."""
    lines = subcircuit(text, cell)
    header = lines[0].split()
    lines[0] = " ".join([header[0], renamed] + header[2:])
    ends = lines[-1].split()
    lines[-1] = f"{ends[0]} {renamed}" if len(ends) > 1 else ends[0]
    names = {line.split()[0].lower(): i for i, line in enumerate(lines[1:-1], 1) if line.split()}
    nets = {word.lower() for line in lines for word in line.split()[1:] if "=" not in word}

    sources = []
    for instance, net in probes:
        if instance.lower() not in names:
            raise BenchError(f"the subcircuit {cell} has no instance {instance}; a flat netlist has no "
                             f"instance names, so this bench needs the schematic")
        index = names[instance.lower()]
        words = lines[index].split()
        places = [i for i in instance_nets(words) if words[i].lower() == net.lower()]
        if len(places) != 1:
            raise BenchError(f"{instance} of {cell} has the net {net} on {len(places)} of its ports, not one")
        inner = f"{net}_{instance[1:]}".lower()
        if inner in nets:
            raise BenchError(f"the probe's net {inner} is already a net of {cell}")
        nets.add(inner)
        words[places[0]] = inner
        lines[index] = " ".join(words)
        sources.append(f"{probe_source(instance, net)} {inner} {net} 0")
    return "\n".join(lines[:-1] + ["* PROBES"] + sources + [lines[-1]]) + "\n"


def probe_source(instance, net):
    return f"Vq_{instance[1:]}_{net}".lower()


def probe_vector(instance, net, top="xdut"):
    return f"i(v.{top}.{probe_source(instance, net)})"


def cell_ports(text, cell):
    return subcircuit(text, cell)[0].split()[2:]


# CLOCKS

SUFFIXES = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("k", 1e3),
            ("g", 1e9), ("t", 1e12))
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<suffix>[a-z]*)"
                   r"|(?P<name>[a-z_][a-z0-9_]*)|(?P<operator>[-+*/()]))")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}
PULSE = re.compile(r"^v\S*\s+(\S+)\s+0\s+pulse\s*\((.*)\)\s*$", re.IGNORECASE)
PARAMETER = re.compile(r"^\.param\s+([a-z_][a-z0-9_]*)\s*=\s*(.+?)\s*$", re.IGNORECASE)


def spice_value(text, names):
    """Value of a SPICE number or a braced expression of +, -, *, / over numbers and names."""
    text = text.strip().lower()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    python, position = [], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise BenchError(f"cannot read {text!r} at {text[position:]!r}")
        position = match.end()
        if match.group("number"):
            scale = next((factor for suffix, factor in SUFFIXES if match.group("suffix").startswith(suffix)), 1.0)
            python.append(repr(float(match.group("number")) * scale))
        elif match.group("name"):
            if match.group("name") not in names:
                raise BenchError(f"{text!r} uses {match.group('name')}, which is not defined before it")
            python.append(repr(names[match.group("name")]))
        else:
            python.append(match.group("operator"))
    try:
        return _evaluate(ast.parse(" ".join(python), mode="eval").body)
    except (SyntaxError, ZeroDivisionError):
        raise BenchError(f"cannot read {text!r}") from None


def _evaluate(node):
    if isinstance(node, ast.Constant) and isinstance(node.value, float):
        return node.value
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_evaluate(node.left), _evaluate(node.right))
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_evaluate(node.operand))
    raise BenchError("an expression holds more than numbers, names and + - * /")


def clock_edges(text):
    """Period of the clocks file and the start of each edge in it: {(clock, "rise" or "fall"): seconds
    into the period}."""
    # vdd only orders a pulse's two levels here
    names = {"vdd": 1.0}
    edges, periods = {}, set()
    for line in logical_lines(text.splitlines()):
        line = line.split(";")[0].strip()
        parameter = PARAMETER.match(line)
        pulse = PULSE.match(line)
        if parameter:
            names[parameter.group(1).lower()] = spice_value(parameter.group(2), names)
        elif pulse:
            fields = re.findall(r"\{[^}]*\}|[^\s{}]+", pulse.group(2))
            if len(fields) != 7:
                raise BenchError(f"the pulse of {pulse.group(1)} has {len(fields)} fields, not 7")
            low, high, delay, rise, _, width, period = (spice_value(field, names) for field in fields)
            first, second = ("rise", "fall") if high > low else ("fall", "rise")
            clock = pulse.group(1).lower()
            edges[(clock, first)] = delay % period
            edges[(clock, second)] = (delay + rise + width) % period
            periods.add(period)
    if not edges:
        raise BenchError("the clocks file holds no pulse source")
    if len(periods) != 1:
        raise BenchError(f"the clocks run at {len(periods)} periods, not one")
    return periods.pop(), edges


# MEASUREMENT

def window_charge(time, current, start, end):
    """Charge that current carries from start to end."""
    try:
        return integral(time, current, start, end)
    except MeasureError as error:
        raise BenchError(str(error)) from None


def check_settled(last, previous, label="", fraction=SETTLED_FRACTION, floor=SETTLED_FLOOR):
    """Fails unless the charges of two periods agree within fraction of the last or within floor."""
    if abs(last - previous) > max(fraction * abs(last), floor):
        raise BenchError(f"{label + ': ' if label else ''}unsettled, {last / FEMTO:.6g} fC in the last period "
                         f"against {previous / FEMTO:.6g} fC in the one before")


def last_whole_period(time, period):
    whole = int(np.floor(time[-1] / period * (1 + 1e-12))) - 1
    if whole < 1:
        raise BenchError(f"the run ends at {time[-1]:.6g} s, before two whole periods of {period:.6g} s")
    return whole


def edge_charge(time, current, period, edge, whole, label=""):
    """Charge in the window of an edge in period whole, checked against the period before."""
    charges = [window_charge(time, current, k * period + edge - BEFORE_EDGE, k * period + edge + AFTER_EDGE)
               for k in (whole, whole - 1)]
    check_settled(*charges, label=label)
    return charges[0]


def next_edge(edges, start, period):
    """Time from start to the next start of an edge of the clocks, other than those at start."""
    return min((gap for gap in ((other - start) % period for other in edges.values()) if gap > 1e-15),
               default=period)


def island_charges(data, period, edges, path=DATA):
    """Pieces of each island by figure: the charge of each opening edge's window, and for comparison
    the charge from the window's start to the next clock edge."""
    try:
        time = column(data, "time", path)
        whole = last_whole_period(time, period)
        charges = {}
        for figure, _, pieces in ISLANDS:
            charges[figure] = []
            for instance, net, clock in pieces:
                if (clock, "fall") not in edges:
                    raise BenchError(f"the clocks have no falling edge of {clock}")
                current = column(data, probe_vector(instance, net), path)
                edge = edges[(clock, "fall")]
                charge = edge_charge(time, current, period, edge, whole, f"{instance[1:]} at {net}")
                gap = next_edge(edges, edge, period)
                start = whole * period + edge
                early = window_charge(time, current, start - BEFORE_EDGE, start + min(gap, AFTER_EDGE))
                charges[figure].append(Piece(instance, net, clock, charge, early, gap))
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return charges


def current_out_of_x(data, period, probe=AMPLIFIER_PROBE, path=DATA):
    """Mean current out of X through one probe over the last whole periods."""
    try:
        time = column(data, "time", path)
        whole = last_whole_period(time, period)
        if whole + 1 < MEAN_PERIODS:
            raise BenchError(f"the run holds {whole + 1} whole periods, fewer than {MEAN_PERIODS}")
        into_x = column(data, probe_vector(*probe), path)
        return -mean_over_periods(time, into_x, period, whole + 1 - MEAN_PERIODS, MEAN_PERIODS)
    except MeasureError as error:
        raise BenchError(str(error)) from None


def read_run(path):
    try:
        return read_wrdata(path)
    except MeasureError as error:
        raise BenchError(str(error)) from None


# DECK

def deck(header, netlist, probed, clocks, ports, period):
    connections = []
    for port in ports:
        if port.lower() not in CONNECTIONS:
            raise BenchError(f"the bench has no net for the port {port} of {CELL}")
        connections.append(CONNECTIONS[port.lower()])
    step = period / STEPS_PER_PERIOD
    stop = PERIODS * period + TAIL
    vectors = " ".join(probe_vector(instance, net) for instance, net in PROBES)
    lines = ["charge that the switches of goc_term leave on its islands",
             f".include {header}", f".include {netlist}", f".include {probed}",
             "", "* CLOCKS"] + clocks.rstrip("\n").splitlines() + [
             "", "* SUPPLY AND REFERENCES", "Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vcmi vcmi 0 {VCMI}",
             f"Vcmo vcmo 0 {VCMO}", "Vamp vamp vcmi 0",
             "", "* CELL AND NEXT-STAGE LOAD", f"Cnext out 0 {NEXT_STAGE}",
             f"xdut {' '.join(connections)} {PROBED_CELL}",
             f".ic v(xdut.x)={VCMI} v(xdut.n)={VCMI} v(out)={VCMO}",
             "", ".control", "set num_threads=1", "option method=gear reltol=1e-5",
             f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=12", f"wrdata {DATA} {vectors}",
             ".endc", ".end", ""]
    return "\n".join(lines)


def run(folder, name, text):
    try:
        return amp_budget.run(folder, name, text, timeout=RUN_LIMIT)
    except BudgetError as error:
        raise BenchError(str(error)) from None


# REPORT

def report(charges, current, switch_current):
    """Lines of the figures, with each island's pieces and X's charge balance as comments."""
    lines, shifts = [], {}
    for figure, sensitivity, _ in ISLANDS:
        total = sum(piece.charge for piece in charges[figure])
        for piece in charges[figure]:
            lines.append(f"# {figure}: {piece.instance[1:]} into {piece.net} at the fall of {piece.clock} "
                         f"{piece.charge / FEMTO:+.6g} fC, {piece.early / FEMTO:+.6g} fC up to the next clock "
                         f"edge {piece.gap / NANO:.3g} ns after")
        lines.append(f"{figure} = {total / FEMTO:.6g}")
        shifts[figure.replace("q_", "shift_").replace("_fc", "_mv")] = sensitivity * total / FEMTO
    # Over whole periods of a settled run, what leaves X through the amplifier returns through s2x. The
    # solver's charge error at the amplifier's input can break that balance, and then ix misleads.
    lines.append(f"# out of X through s2x {switch_current / NANO:+.6g} nA, so the net current out of X "
                 f"is {(current + switch_current) / NANO:+.6g} nA against 0 when settled")
    lines.append(f"ix_na = {current / NANO:.6g}")
    shifts["shift_ix_mv"] = -CURRENT_SENSITIVITY * current / NANO
    for name, value in shifts.items():
        lines.append(f"{name} = {value:.6g}")
    lines.append(f"shift_mv = {sum(shifts.values()):.6g}")
    return lines


def bench(folder):
    with open(os.environ["SIGNOFF_NETLIST"]) as stream:
        netlist = stream.read()
    with open(CLOCKS) as stream:
        clocks = stream.read()
    period, edges = clock_edges(clocks)
    probed = os.path.join(folder, f"{PROBED_CELL}.spice")
    with open(probed, "w") as stream:
        stream.write(probe_netlist(netlist, CELL, PROBED_CELL, PROBES))

    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], probed, clocks,
                cell_ports(netlist, CELL), period)
    run(folder, "term_charge", text)
    data = read_run(os.path.join(folder, DATA))
    currents = (current_out_of_x(data, period), current_out_of_x(data, period, SWITCH_PROBE))
    for line in report(island_charges(data, period, edges), *currents):
        print(line)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/term/term_charge.py",
                                     description="Charge that the switches of goc_term leave on X and N, "
                                                 "run by signoff once per corner.")
    parser.parse_args(argv)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            print(f"{parser.prog}: {name} is not set; signoff runs this bench", file=sys.stderr)
            return 2
    try:
        bench(os.environ["SIGNOFF_DIR"])
    except (BenchError, OSError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
