import argparse
import math
import os
import sys
from dataclasses import dataclass

from ..blocks.pg_amp import PG_AMP
from ..library import HbtPair
from . import amp_budget
from .amp_budget import BudgetError, Corner
from .report import table

# worst crossing of the cancellation
CROSSING = Corner("ff_hbt_wcs_hot", "mos_ff", "res_bcs", "cap_bcs", "hbt_wcs", "dio_ff", 1.14, 125.0)

X_NET = "inn"
BODY = ["Vinp inp vcmi 0", "Vinn inn vcmi 0", "Vout out vcmo 0", amp_budget.DUT]
SUPPLIES = ("Vdd", "Vcmi", "Vcmo")
PAIR_SIDES = ("a", "b", "r")
MIRROR_BRANCHES = ("input", "x")
QUANTITIES = (
    ("base", "X side base current"),
    ("supplied", "supplied by the input device"),
    ("returned", "returned into X"),
    ("net", "net current into X"),
)
TOLERANCES = {"base": 0.02, "supplied": None, "returned": 0.01, "net": 0.5}  # of the simulated figure


class CancellationError(BudgetError):
    pass


# DEVICES OF THE SCHEMATIC
def side_count(instance_name, side):
    return len(amp_budget.hbt_units(instance_name, side))


def branch_units(instance_name, branch):
    branches = dict(amp_budget.INSTANCES[instance_name].primitive.branches)
    if branch not in branches:
        raise CancellationError(f"{instance_name} has no branch {branch}")
    return branches[branch]


def base_probes(net=X_NET):
    """Base current probes of every npn13G2 of the schematic whose base is net."""
    probes = []
    for instance in PG_AMP.instances:
        primitive = instance.primitive
        if not isinstance(primitive, HbtPair):
            if "npn13g2" in primitive.spice().lower():
                raise CancellationError(f"{instance.name} holds npn13G2 outside an HbtPair")
            continue
        for index, role in enumerate(primitive.row()):
            if role != "d" and instance.net(f"b{role}") == net:
                probes.append(f"@{amp_budget.hbt_device(instance.name, index)}[ib]")
    if not probes:
        raise CancellationError(f"no npn13G2 of pg_amp has its base on {net}")
    return probes


def probes():
    """Name and ngspice expression of every figure of the operating-point run."""
    found = {f"v_{net}": amp_budget.node(net) for net in ("vdd", X_NET, "br")}
    devices = [("pair", side) for side in PAIR_SIDES] + [("bpair", "b")]
    for instance_name, side in devices:
        device = amp_budget.hbt_device(instance_name, amp_budget.hbt_units(instance_name, side)[0])
        for quantity in ("ic", "ib"):
            found[f"{instance_name}_{side}_{quantity}"] = f"@{device}[{quantity}]"
    for branch in MIRROR_BRANCHES:
        device = amp_budget.mos_device("bmirror", branch)
        for quantity in ("ids", "vds", "gds"):
            found[f"{branch}_{quantity}"] = f"@{device}[{quantity}]"
    found["ib_total"] = " + ".join(base_probes())
    found["inet"] = f"-i(v{X_NET})"
    return found


# RUNS
def supplies(ramp=False):
    lines = [line for line in amp_budget.amplifier(ramp) if line.split()[0] in SUPPLIES]
    if len(lines) != len(SUPPLIES):
        raise CancellationError(f"amp_budget's bench gives {len(lines)} of the supplies {' '.join(SUPPLIES)}")
    return lines


def simulate(corner, folder):
    """Operating point of the schematic with inp and inn at vcmi and out at vcmo, as in amp_xcurrent."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "header.spice"), "w") as stream:
        stream.write(amp_budget.header(corner))
    with open(os.path.join(folder, "pg_amp.spice"), "w") as stream:
        stream.write(PG_AMP.spice())
    nodeset = amp_budget.power_up(folder, supplies(True) + BODY, "power-up of pg_amp with X held")

    figures = probes()
    control = ["op"]
    for name, expression in figures.items():
        control += [f"let {name} = {expression}", f"print {name}"]
    output = amp_budget.run(folder, "cancellation",
                            amp_budget.deck("base-current cancellation of pg_amp", supplies() + BODY, control,
                                            nodeset))
    return amp_budget.parse_figures(output, list(figures))


# HAND CALCULATION
def _reader(values):
    def value(name):
        if name not in values:
            raise CancellationError(f"no value for {name}")
        number = values[name]
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise CancellationError(f"{name} = {number!r} is not a finite number")
        return number
    return value


def _beta(value, prefix):
    collector, base = value(f"{prefix}_ic"), value(f"{prefix}_ib")
    if base <= 0:
        raise CancellationError(f"{prefix}: base current {base:.4g} A is not positive")
    if collector <= 0:
        raise CancellationError(f"{prefix}: collector current {collector:.4g} A is not positive")
    return collector, collector / base


def hand(values):
    """Currents of the cancellation in A from one instance of each side and the mirror's input device."""
    value = _reader(values)

    # base currents by beta
    collector, beta = _beta(value, "pair_b")
    base = side_count("pair", "b") * collector / beta
    collector, beta = _beta(value, "pair_r")
    replica = side_count("pair", "r") * collector / beta
    _beta(value, "bpair_b")  # both currents positive
    sense = side_count("bpair", "b") * value("bpair_b_ib")
    supplied = replica + sense

    # mirror copy
    ratio = branch_units("bmirror", "x") / branch_units("bmirror", "input")
    vdd = value("v_vdd")
    vds_step = (vdd - value(f"v_{X_NET}")) - (vdd - value("v_br"))
    vds_error = value("input_gds") * vds_step
    returned = ratio * (supplied + vds_error)
    return {"base": base, "replica": replica, "sense": sense, "supplied": supplied, "ratio": ratio,
            "vds_step": vds_step, "vds_error": vds_error, "returned": returned, "net": base - returned}


def simulated(values):
    """The same currents from the run: the probes at X and the input device's drain current."""
    value = _reader(values)
    base, net = value("ib_total"), value("inet")  # inet is what Vinn delivers into X
    if base <= 0:
        raise CancellationError(f"base current of {base:.4g} A at X is not positive")
    # ids is the channel current alone, so it leaves out the drain junction's leakage that KCL at br holds
    supplied = value("input_ids") * branch_units("bmirror", "input")
    return {"base": base, "supplied": supplied, "returned": base - net, "net": net}


# COMPARISON
@dataclass(frozen=True)
class Comparison:
    quantity: str
    label: str
    hand: float
    simulated: float
    tolerance: float  # fraction of the simulated figure, or None

    @property
    def difference(self):
        return self.hand - self.simulated

    @property
    def passed(self):
        if self.tolerance is None:
            return None
        return abs(self.difference) <= self.tolerance * abs(self.simulated)

    @property
    def status(self):
        return {None: "no limit", True: "ok", False: "MISS"}[self.passed]


def compare(hand_figures, simulated_figures):
    rows = []
    for quantity, label in QUANTITIES:
        figures = []
        for source, found in (("hand", hand_figures), ("simulated", simulated_figures)):
            if quantity not in found:
                raise CancellationError(f"no {source} figure for {quantity}")
            if not math.isfinite(found[quantity]):
                raise CancellationError(f"{source} {quantity} = {found[quantity]!r} is not finite")
            figures.append(found[quantity])
        rows.append(Comparison(quantity, label, *figures, TOLERANCES[quantity]))
    return rows


def report(rows, figures):
    lines = table(["quantity", "hand, nA", "simulated, nA", "difference, nA", "limit", "status"],
                  [[row.label, f"{row.hand * 1e9:.3f}", f"{row.simulated * 1e9:.3f}",
                    f"{row.difference * 1e9:+.3f}",
                    "" if row.tolerance is None else f"{row.tolerance * 100:g} %", row.status] for row in rows])
    terms = [("pair side b less the returned replica base current",
              figures["base"] - figures["ratio"] * figures["replica"]),
             ("returned sense base current of bpair side b", -figures["ratio"] * figures["sense"]),
             (f"Vds term, gds of the input device at {figures['vds_step'] * 1e3:+.3f} mV",
              -figures["ratio"] * figures["vds_error"])]
    lines += table(["term of the hand net", "nA"], [[label, f"{term * 1e9:+.3f}"] for label, term in terms])
    return "\n".join(lines)


# COMMAND
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m cistermcells.design.cancellation",
                                     description="Hand calculation of pg_amp's base-current cancellation at "
                                                 f"{CROSSING.name} against the simulated currents at X.")
    parser.add_argument("--run-dir", default="/tmp/cancellation", help="run folder, one per corner")
    options = parser.parse_args(arguments)
    try:
        values = simulate(CROSSING, os.path.join(options.run_dir, CROSSING.name))
        figures = hand(values)
        rows = compare(figures, simulated(values))
    except BudgetError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 2
    print(f"{CROSSING.name} ({CROSSING.vdd:g} V, {CROSSING.temp:g} C)")
    print(report(rows, figures))
    return 1 if any(row.passed is False for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
