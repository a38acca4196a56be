import math
import os
import re

from ..blocks import goc_term
from ..checks import array_parasitics

UNIT_FF = 20.016    # one cap_cmim unit of goc_term's array
PHASE_CLOCKS = {"p1": 0, "p1e": 0, "p2": 1, "p2e": 1}
# levels that stay fixed through a phase, so that a capacitor to them adds only an offset
FIXED = ("vdd", "vss", "vcmi", "vcmo", "vamp") + tuple(clock for clock in goc_term.PORTS if clock.startswith("p"))
MODEL_LEVEL = {"vcmi": "vcmi", "vcmo": "vcmo", "vamp": "vamp", "vin": "vin", "voq": "voq", "out": "out"}


class ExtractionError(Exception):
    pass


# PHASE NETS
def _groups(joined, nets):
    parent = {net: net for net in nets}

    def root(net):
        while parent[net] != net:
            net = parent[net]
        return net

    for a, b in joined:
        parent[root(a)] = root(b)
    groups = {}
    for net in nets:
        groups.setdefault(root(net), set()).add(net)
    return list(groups.values())


def _label(group):
    """The model net of a group of nets that the closed switches join."""
    driven = sorted({MODEL_LEVEL[net] for net in group if net in MODEL_LEVEL})
    fixed = sorted(net for net in group if net in FIXED and net not in MODEL_LEVEL)
    if len(driven) + len(fixed) > 1:
        raise ExtractionError(f"switches join the fixed nets {driven + fixed}")
    if driven:
        return driven[0]
    if fixed:
        return "vss"
    if {"x", "n"} <= group:
        raise ExtractionError("switches join X and N")
    for net in ("x", "n"):
        if net in group:
            return net
    raise ExtractionError(f"the nets {sorted(group)} float, joined to no fixed net, X or N")


def phase_nets(block=goc_term.GOC_TERM):
    """Model net of each of the block's nets in phase 1 and in phase 2, from its switches."""
    nets = set(block.ports)
    switches = []
    for instance in block.instances:
        connections = dict(instance.nets)
        nets |= set(connections.values())
        if "clk" in connections and "a" in connections:
            clock = connections["clk"]
            if clock not in PHASE_CLOCKS:
                raise ExtractionError(f"switch {instance.name} runs on {clock}, not a phase clock")
            switches.append((PHASE_CLOCKS[clock], connections["a"], connections["b"]))
    result = {net: [None, None] for net in nets}
    for phase in (0, 1):
        for group in _groups([(a, b) for p, a, b in switches if p == phase], nets):
            label = _label(group)
            for net in group:
                result[net][phase] = label
    return {net: tuple(phases) for net, phases in result.items()}


def plate_nets(block=goc_term.GOC_TERM):
    """Block net of each plate of the array, and sub."""
    for instance in block.instances:
        if instance.primitive is goc_term.ARRAY:
            return dict(instance.nets)
    raise ExtractionError(f"{block.name} has no instance of {goc_term.ARRAY.name}")


def plate_phases(block=goc_term.GOC_TERM):
    """Model net of each plate of the array in phase 1 and in phase 2."""
    nets = phase_nets(block)
    plates = plate_nets(block)
    return {plate: nets[net] for plate, net in plates.items()}


# COUPLINGS
def couplings_entries(couplings, phases, unit_ff=UNIT_FF):
    """Model capacitors of couplings {(a, b): fF}, each following its nets' phases, in units.

    Couplings that meet the same nets in both phases act as one capacitor and are summed, and those
    that never meet a net that moves are left out."""
    fixed = {"vss", "vcmi", "vcmo"}
    summed = {}
    for (a, b), value in sorted(couplings.items()):
        for net in (a, b):
            if net not in phases:
                raise ExtractionError(f"coupling {a} to {b}: no phase is known for {net}")
        if not (math.isfinite(value) and value >= 0):
            raise ExtractionError(f"coupling {a} to {b}: {value} fF is not a capacitance")
        first = (phases[a][0], phases[b][0])
        second = (phases[a][1], phases[b][1])
        if set(first + second) <= fixed:
            continue
        if (first[1], first[0]) < first:
            first, second = (first[1], first[0]), (second[1], second[0])
        summed[(first, second)] = summed.get((first, second), 0.0) + value
    return [(f"{'~'.join(first)}/{'~'.join(second)}", first, second, value / unit_ff)
            for (first, second), value in sorted(summed.items())]


def array_couplings(path, cell=None):
    """Every wiring capacitance of the array's extracted netlist, {(plate, plate): fF}, sub included."""
    cell = cell or goc_term.ARRAY.name
    try:
        plates, between, _, _ = array_parasitics.analyse(path, cell, ("c2", "ch"))
    except array_parasitics.CheckError as error:
        raise ExtractionError(f"{path}: {error}") from None
    names = ["sub"] + plates
    found = {}
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            found[(a, b)] = between(a, b) * 1e15
    return found


def coupling_text(text):
    """A coupling given as plate:plate=fF."""
    match = re.fullmatch(r"([a-z0-9_]+):([a-z0-9_]+)=([-+0-9.eE]+)", text.strip())
    if match is None:
        raise ValueError(f"{text!r} is not plate:plate=fF")
    a, b, value = match.group(1), match.group(2), float(match.group(3))
    if a == b or not (math.isfinite(value) and value >= 0):
        raise ValueError(f"{text!r} does not join two plates by a capacitance of zero or more")
    return tuple(sorted((a, b))), value


# FLAT NETLIST OF GOC_TERM
def number(text):
    try:
        return array_parasitics.number(text)
    except ValueError:
        raise ExtractionError(f"unparsed value {text!r}") from None


def read_flat(path, cell="goc_term"):
    """Ports and capacitors {(a, b): fF} of an extracted flat subcircuit; other elements are passed over."""
    if not os.path.isfile(path):
        raise ExtractionError(f"no extracted netlist {path}; goc_term's layout and a signoff run must come first")
    with open(path) as stream:
        raw = stream.read().splitlines()
    lines = []
    for where, line in enumerate(raw, 1):
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((where, line))

    ports, capacitors, nets, inside, seen = None, {}, set(), False, False
    for where, line in lines:
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2 or words[1] != cell or seen:
                raise ExtractionError(f"{path} line {where}: unexpected subcircuit {' '.join(words[:2])}")
            ports, inside, seen = words[2:], True, True
        elif head == ".ends":
            inside = False
        elif not inside:
            raise ExtractionError(f"{path} line {where}: unparsed line outside the subcircuit: {line[:60]}")
        elif head[0] == "c":
            if len(words) != 4:
                raise ExtractionError(f"{path} line {where}: unparsed capacitor: {line[:60]}")
            value = number(words[3]) * 1e15
            a, b = words[1], words[2]
            nets |= {a, b}
            if a != b:
                key = tuple(sorted((a, b)))
                capacitors[key] = capacitors.get(key, 0.0) + value
        elif head[0] in "xmrqd":
            nets |= {w for w in words[1:] if "=" not in w}
        else:
            raise ExtractionError(f"{path} line {where}: unparsed line: {line[:60]}")
    if not seen:
        raise ExtractionError(f"{path}: no subcircuit {cell}")
    if inside:
        raise ExtractionError(f"{path}: subcircuit {cell} has no .ends")
    return ports, capacitors, nets


def node_capacitance(capacitors, net, leave_out=()):
    """fF between net and every other net, and the part to each other net, leaving out nets by prefix."""
    parts = {}
    for (a, b), value in capacitors.items():
        if net not in (a, b):
            continue
        other = b if a == net else a
        if any(other.startswith(prefix) for prefix in leave_out):
            continue
        parts[other] = parts.get(other, 0.0) + value
    return sum(parts.values()), parts


def goc_term_wiring(path, cell="goc_term"):
    """Wiring of the flat extraction: fF on X and on N, and every capacitor on a switched net by net pair.

    A net that no switch or port sets (inside the amplifier or a switch) is taken as a fixed level."""
    _, capacitors, nets = read_flat(path, cell)
    phases = phase_nets()
    inner = sorted(set(phases) - set(goc_term.PORTS))
    missing = [net for net in ["x", "n"] + inner if net not in nets]
    if missing:
        raise ExtractionError(f"{path}: net(s) missing: {', '.join(missing)}")
    cx, _ = node_capacitance(capacitors, "x")
    # N's share is every net that is on N in phase 2 and on vcmi in phase 1, as the array's plates are
    reset = {net for net, phases in phases.items() if phases == ("vcmi", "n")}
    cn = sum(value for (a, b), value in capacitors.items() if (a in reset) != (b in reset))
    switched, taken_fixed = {}, set()
    for (a, b), value in capacitors.items():
        if not ({a, b} & set(inner) or {a, b} & {"out"}):
            continue
        ends = []
        for net in (a, b):
            if net not in phases:
                taken_fixed.add(net)
            ends.append(net if net in phases else "vss")
        key = tuple(sorted(ends))
        if key[0] != key[1]:
            switched[key] = switched.get(key, 0.0) + value
    return {"cx": cx, "cn": cn, "switched": switched, "taken_fixed": sorted(taken_fixed)}


# DEVICE PIECES
def _deck(title, header, netlist, body, control):
    return "\n".join([title, f".include {header}", f".include {os.path.abspath(netlist)}"] + body +
                     [".control", "set num_threads=1"] + control + [".endc", ".end", ""])


def _figure(log, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise ExtractionError(f"ngspice printed {len(found)} values of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise ExtractionError(f"{name}: {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise ExtractionError(f"{name} = {value}")
    return value


def _run(folder, name, text):
    from . import amp_budget

    try:
        return amp_budget.run(folder, name, text)
    except amp_budget.BudgetError as error:
        raise ExtractionError(str(error)) from None


CORNERS = ("tt", "ss_cold", "ff_hot")


def _corner_header(folder, corner):
    os.makedirs(folder, exist_ok=True)
    from . import amp_budget

    path = os.path.join(os.path.abspath(folder), f"header_{corner}.inc")
    try:
        text = amp_budget.header(amp_budget.CORNERS[corner])
    except (amp_budget.BudgetError, RuntimeError) as error:
        raise ExtractionError(str(error)) from None
    with open(path, "w") as stream:
        stream.write(text)
    return path


# Above 10 MHz the amplifier's input reads a flat capacitance; below about 3 MHz one of its internal
# loops adds to it, over many clock periods.
FREQUENCY = 100e6


def switch_capacitance(folder, netlist, cell, side, on, corner="tt", level=1.0):
    """fF from one side of a PMOS switch pair of the vcmi domain to fixed nets, the other side held.

    side is "a", "b" or "ab" (both driven together, the switch's whole node when it is on)."""
    if not os.path.isfile(netlist):
        raise ExtractionError(f"no extracted netlist {netlist}")
    header = _corner_header(folder, corner)
    clock, clockn = ("{vdd}", "0") if on else ("0", "{vdd}")
    drive = {"a": "ac 1" if "a" in side else "", "b": "ac 1" if "b" in side else ""}
    body = ["Vwell well 0 {vdd}", f"Vclk clk 0 {clock}", f"Vclkn clkn 0 {clockn}",
            f"Va a 0 dc {level} {drive['a']}", f"Vb b 0 dc {level} {drive['b']}", f"Xs a b clk clkn well {cell}"]
    current = " + ".join(f"i(v{s})" for s in side)
    control = ["op", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
               f"let cside = real(-imag({current}) / (2 * pi * {FREQUENCY:g}))", "print cside"]
    name = f"{cell}_{side}_{'on' if on else 'off'}_{corner}"
    log = _run(folder, name, _deck(f"capacitance of {cell} side {side}", header, netlist, body, control))
    value = _figure(log, "cside") * 1e15
    if not value > 0:
        raise ExtractionError(f"{name}: {value:.4g} fF is not a capacitance")
    return value


def amplifier_input(folder, netlist, corner="tt"):
    """fF seen at pg_amp's inn with inp and inn at vcmi and out held at vcmo by sources."""
    if not os.path.isfile(netlist):
        raise ExtractionError(f"no extracted netlist {netlist}; run signoff first")
    header = _corner_header(folder, corner)
    dut = ["Vinp inp vcmi 0", "Vinn inn vcmi dc 0 ac 1", "Vout out vcmo 0", "Xdut inp inn out vcmo vcmi vdd 0 pg_amp"]
    ramp = ["Vdd vdd 0 pwl 0 0 1u {vdd}", "Vcmi vcmi 0 pwl 0 0 1u 1.0", "Vcmo vcmo 0 pwl 0 0 1u 0.6"]
    fixed = ["Vdd vdd 0 {vdd}", "Vcmi vcmi 0 1.0", "Vcmo vcmo 0 0.6"]
    # the operating point starts from the end of a supply ramp, as the amplifier benches do
    _run(folder, f"amp_power_up_{corner}", _deck("power-up of pg_amp", header, netlist, ramp + dut,
                                                 ["tran 2n 6u uic", f"wrnodev amp_power_up_{corner}.ic"]))
    states = os.path.join(folder, f"amp_power_up_{corner}.ic")
    if not os.path.isfile(states):
        raise ExtractionError("the power-up run wrote no node voltages")
    with open(states) as stream:
        nodeset = [".nodeset " + line[4:] for line in stream if line.startswith(".ic ")]
    if not nodeset:
        raise ExtractionError("the power-up run wrote no .ic line")
    control = ["op", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
               f"let cinn = real(-imag(i(vinn)) / (2 * pi * {FREQUENCY:g}))", "print cinn"]
    log = _run(folder, f"amp_input_{corner}", _deck("capacitance at pg_amp's inn", header, netlist,
                                                      fixed + dut + nodeset, control))
    value = _figure(log, "cinn") * 1e15
    if not value > 0:
        raise ExtractionError(f"amp_input_{corner}: {value:.4g} fF is not a capacitance")
    return value


def subcircuit_wiring(netlist, cell, net):
    """fF of wiring from one port of an extracted cell to each other net."""
    _, capacitors, nets = read_flat(netlist, cell)
    if net not in nets:
        raise ExtractionError(f"{netlist}: net {net} missing")
    return node_capacitance(capacitors, net)


# COUPLING GROUPS
def _top(net):
    return net.endswith("_top")


def _bottom(net):
    return net.endswith("_bot")


def _own(a, b):
    return a != "sub" and a[:-4] == b[:-4]


GROUPS = (
    ("C2 top to Ch top", lambda a, b: {a, b} == {"c2_top", "ch_top"}),
    ("C1 top to Cq top", lambda a, b: {a, b} == {"c1_top", "cq_top"}),
    ("C3 top to Cq top", lambda a, b: {a, b} == {"c3_top", "cq_top"}),
    ("other top to top", lambda a, b: _top(a) and _top(b) and
     {a, b} not in ({"c2_top", "ch_top"}, {"c1_top", "cq_top"}, {"c3_top", "cq_top"})),
    ("bottom to bottom", lambda a, b: _bottom(a) and _bottom(b)),
    ("top to another bottom", lambda a, b: _top(a) != _top(b) and "sub" not in (a, b) and not _own(a, b)),
    ("top to its own bottom", lambda a, b: "sub" not in (a, b) and _own(a, b)),
    ("plate to sub", lambda a, b: "sub" in (a, b)),
    ("every coupling", lambda a, b: True),
)


def grouped(couplings, group):
    chosen = dict(GROUPS)[group]
    return {pair: value for pair, value in couplings.items() if chosen(*pair)}


def array_netlist(folder):
    wanted = os.path.join(folder, f"{goc_term.ARRAY.name}.spice")
    if not os.path.isfile(wanted):
        raise ExtractionError(f"no extracted netlist {wanted}; run signoff first")
    return wanted


def switch_netlist(folder, instance):
    path = os.path.join(folder, f"{instance.primitive.name}.spice")
    if not os.path.isfile(path):
        raise ExtractionError(f"no extracted netlist {path}; run signoff first")
    return path


def switches_on(net, block=goc_term.GOC_TERM):
    """Switches with a side on net: (instance, side or "ab" when it is closed in phase 2)."""
    found = []
    for instance in block.instances:
        connections = dict(instance.nets)
        if "clk" not in connections or net not in (connections.get("a"), connections.get("b")):
            continue
        closed = PHASE_CLOCKS[connections["clk"]] == 1
        found.append((instance, "ab" if closed else ("a" if connections["a"] == net else "b")))
    if not found:
        raise ExtractionError(f"{block.name} has no switch on {net}")
    return found


def side_wiring(netlist, cell, side):
    """fF of the switch's own wiring that its side's capacitance holds (a to b is inside when both are
    driven)."""
    _, capacitors, nets = read_flat(netlist, cell)
    total = 0.0
    for (a, b), value in capacitors.items():
        touched = [net for net in (a, b) if net in side]
        if len(touched) == 1:
            total += value
    return total


def device_pieces(folder, run_folder, net, corner="tt"):
    """[(switch name, cell, side, fF with its own wiring, fF of that wiring)] of the switches on net in
    phase 2, each from an ac run of its extracted cell at the vcmi level."""
    pieces = []
    cache = {}
    for instance, side in switches_on(net):
        netlist = switch_netlist(folder, instance)
        key = (instance.primitive.name, side)
        if key not in cache:
            value = switch_capacitance(run_folder, netlist, instance.primitive.name, side, side == "ab", corner)
            cache[key] = (value, side_wiring(netlist, instance.primitive.name, side))
        pieces.append((instance.name, instance.primitive.name, side) + cache[key])
    return pieces


def amplifier_piece(folder, run_folder, corner="tt"):
    """(fF at inn with pg_amp's wiring, fF of that wiring, fF of the wiring from inn to out)."""
    netlist = os.path.join(folder, "pg_amp.spice")
    total = amplifier_input(run_folder, netlist, corner)
    wiring, parts = subcircuit_wiring(netlist, "pg_amp", "inn")
    return total, wiring, parts.get("out", 0.0)
