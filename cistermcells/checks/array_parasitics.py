import argparse
import re
import sys

SUBSTRATE = ("sub", "0")  # the ptap ring's net, and ground if a netlist names it
X_BUDGET_FF = 20.0  # all of X's capacitance to other nodes that the sizing leaves out
OWN_SPREAD_FF = 0.01  # own wiring per unit, most between two capacitors: 0.05 % of a 20 fF unit
PART = re.compile(r"([a-z][a-z0-9]*)x(\d+)")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3, "meg": 1e6, "g": 1e9}


class CheckError(Exception):
    pass


def unit_of(cell):
    """Side of the unit in um, read from a CapArray cell name."""
    match = re.fullmatch(r"u(\d+)(?:p(\d+))?", cell[len("cap_array_"):].split("_")[0])
    if not cell.startswith("cap_array_u") or match is None:
        raise CheckError(f"cannot read the unit size in the cell name {cell}")
    return float(f"{match.group(1)}.{match.group(2) or 0}")


def unit_farads(cell, counts):
    """The unit's capacitance as CapArray gives it, from the kit's cmim model."""
    from ..library.cap_array import CapArray

    try:
        return CapArray(unit=unit_of(cell), capacitors=tuple(counts.items())).unit_farads()
    except (OSError, ValueError, RuntimeError) as error:
        raise CheckError(f"cannot compute the unit capacitance of {cell} ({error})") from None


def capacitors_of(cell):
    """Capacitor names and unit counts, read from a CapArray cell name."""
    if not cell.startswith("cap_array_u"):
        raise CheckError(f"{cell} is not a cap_array_ cell name")
    tokens = cell[len("cap_array_"):].split("_")[1:]
    if not re.fullmatch(r"u\d+(p\d+)?", cell[len("cap_array_"):].split("_")[0]):
        raise CheckError(f"cannot read the unit size in the cell name {cell}")
    counts = {}
    for token in tokens:
        part = PART.fullmatch(token)
        if part and not (token.startswith("x") and token[1:] in counts):
            counts[part.group(1)] = int(part.group(2))
        elif not (token.startswith("x") and token[1:] in counts):
            raise CheckError(f"cannot read the capacitor {token!r} in the cell name {cell}")
    if not counts:
        raise CheckError(f"the cell name {cell} names no capacitor")
    return counts


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumakg])?", text.lower())
    if match is None:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read(path, cell):
    """(devices as (model, nets), couplings {(a, b): farads}) of the cell's extracted subcircuit."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CheckError(f"cannot read {path} ({error.strerror})") from None

    # continuation lines
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number_, line))

    inside, seen, ports = False, False, []
    devices, couplings = [], {}
    for where, line in lines:
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2 or words[1] != cell or seen:
                raise CheckError(f"line {where}: unexpected subcircuit {' '.join(words[:2])}")
            inside, seen, ports = True, True, words[2:]
        elif head == ".ends":
            if not inside:
                raise CheckError(f"line {where}: .ends outside the subcircuit")
            inside = False
        elif not inside:
            raise CheckError(f"line {where}: unparsed line outside the subcircuit: {line[:60]}")
        elif head.startswith("x"):
            nets = [w for w in words[1:] if "=" not in w]
            if len(nets) < 3:
                raise CheckError(f"line {where}: unparsed instance: {line[:60]}")
            devices.append((nets[-1], nets[:-1]))
        elif head.startswith("c"):
            if len(words) != 4:
                raise CheckError(f"line {where}: unparsed capacitor: {line[:60]}")
            try:
                value = number(words[3])
            except ValueError:
                raise CheckError(f"line {where}: unparsed value {words[3]!r}") from None
            a, b = (_substrate(w) for w in words[1:3])
            if a != b:
                key = tuple(sorted((a, b)))
                couplings[key] = couplings.get(key, 0.0) + value
        else:
            raise CheckError(f"line {where}: unparsed line: {line[:60]}")
    if not seen:
        raise CheckError(f"no subcircuit {cell}")
    if inside:
        raise CheckError(f"subcircuit {cell} has no .ends")
    return ports, devices, couplings


def _substrate(net):
    return "sub" if net in SUBSTRATE else net


def analyse(path, cell, x_caps):
    counts = capacitors_of(cell)
    ports, devices, couplings = read(path, cell)
    plates = [f"{name}_{side}" for name in counts for side in ("top", "bot")]
    nets = set(ports) | {n for _, ns in devices for n in ns} | {n for pair in couplings for n in pair}
    missing = [p for p in plates if p not in nets]
    if missing:
        raise CheckError(f"plate net(s) missing: {', '.join(missing)}")
    for name in x_caps:
        if name not in counts:
            raise CheckError(f"the X capacitor {name!r} is not in {cell}")

    units = {name: 0 for name in counts}
    dummies = 0
    for model, ns in devices:
        if model != "cap_cmim" or len(ns) != 2:
            raise CheckError(f"unexpected device {model} on {' '.join(ns)}")
        top, bottom = ns
        if top == bottom == "sub":
            dummies += 1
            continue
        name = top[:-4]
        if not (top.endswith("_top") and bottom == f"{name}_bot" and name in units):
            raise CheckError(f"a cap_cmim joins {top} and {bottom}, which are not one capacitor's plates")
        units[name] += 1
    for name, count in counts.items():
        if units[name] != count:
            raise CheckError(f"{name} has {units[name]} units in the netlist, the cell name says {count}")

    def between(a, b):
        return couplings.get(tuple(sorted((a, b))), 0.0)

    x_nets = [f"{name}_top" for name in x_caps]
    to_sub = sum(between(n, "sub") for n in x_nets)
    to_own = sum(between(n, f"{n[:-4]}_bot") for n in x_nets)
    to_other = 0.0
    for (a, b), value in couplings.items():
        if (a in x_nets) == (b in x_nets) or "sub" in (a, b):
            continue
        inner, outer = (a, b) if a in x_nets else (b, a)
        if outer != f"{inner[:-4]}_bot":
            to_other += value
    figures = {"units": sum(units.values()), "dummy_units": dummies,
               "wiring_fF": sum(couplings.values()) * 1e15,
               "x_to_sub_fF": to_sub * 1e15, "x_to_own_bottom_fF": to_own * 1e15,
               "x_to_other_plates_fF": to_other * 1e15}
    # wiring from a top plate to its own bottom plate lies in parallel with the capacitor, so it is kept
    # out of X's share
    figures["x_wiring_fF"] = figures["x_to_sub_fF"] + figures["x_to_other_plates_fF"]
    # wiring in parallel with each unit, which moves the capacitor ratios when it differs between them
    own = {}
    for name, count in counts.items():
        own[name] = between(f"{name}_top", f"{name}_bot") * 1e15 / count
        figures[f"own_{name}_fF_per_unit"] = own[name]
    most, least = max(own, key=own.get), min(own, key=own.get)
    spread = own[most] - own[least]
    figures["own_spread_fF_per_unit"] = spread
    figures["own_spread_percent_of_unit"] = spread / (unit_farads(cell, counts) * 1e15) * 100
    figures["own_spread_between"] = f"{most} {least}" if spread > 0 else "none"
    figures["x_between_fF"] = sum(between(a, b) for i, a in enumerate(x_nets) for b in x_nets[i + 1:]) * 1e15
    return plates, between, figures, x_nets


def table(plates, between):
    columns = ["sub"] + plates
    width = max(len(c) for c in columns) + 2
    out = ["plate net".ljust(width) + "".join(c.rjust(width) for c in columns)]
    for net in plates:
        cells = []
        for other in columns:
            cells.append("-".rjust(width) if other == net else f"{between(net, other) * 1e15:.2f}".rjust(width))
        out.append(net.ljust(width) + "".join(cells))
    return out


def run(path, cell, x_caps, budget=X_BUDGET_FF, own_bound=OWN_SPREAD_FF):
    """(passed, report lines)."""
    try:
        plates, between, figures, x_nets = analyse(path, cell, x_caps)
    except CheckError as error:
        return False, [f"FAIL {cell}: {error}"]
    lines = [f"capacitance between nets in fF, wiring only ({path})"] + table(plates, between) + [""]
    lines.append(f"x_nets = {' '.join(x_nets)}")
    for key, value in figures.items():
        if isinstance(value, float):
            lines.append(f"{key} = {value:.4f}" if key.startswith("own_") else f"{key} = {value:.3f}")
        else:
            lines.append(f"{key} = {value}")
    lines.append(f"x_budget_fF = {budget:.3f}")
    # The budget is the plan's, not a row of the specification: a figure over it is reported as a
    # miss, and only a report that can't be read fails.
    within = figures["x_wiring_fF"] <= budget
    verdict = "within" if within else "over"
    lines.append(f"{'PASS' if within else 'MISS'} {cell}: x_wiring_fF = {figures['x_wiring_fF']:.2f} is {verdict} "
                 f"the {budget:g} fF allowed at X")
    # compared in aF, so that the printed figure and the verdict agree at the bound
    matched = round(figures["own_spread_fF_per_unit"] * 1000, 6) <= round(own_bound * 1000, 6)
    lines.append(f"{'PASS' if matched else 'MISS'} {cell}: own_spread_fF_per_unit = "
                 f"{figures['own_spread_fF_per_unit']:.4f} is {'within' if matched else 'over'} the {own_bound:g} fF "
                 f"allowed between two capacitors")
    return True, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance of a CapArray's plates from its extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--x", default="c2,ch", help="capacitors whose top plates become X (default c2,ch)")
    parser.add_argument("--budget", type=float, default=X_BUDGET_FF, help="fF allowed at X")
    parser.add_argument("--own-bound", type=float, default=OWN_SPREAD_FF,
                        help="fF per unit allowed between the own wiring of two capacitors")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    x_caps = [name for name in args.x.split(",") if name]
    passed, lines = run(args.netlist, args.cell, x_caps, args.budget, args.own_bound)
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        with open(args.out, "w") as handle:
            handle.write(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
