import argparse
import math
import sys

from . import MeasureError

HOLD = 200e-15  # F, the bench's hold capacitor
MARGIN = 2.0  # least ratio of a worse case's charge to the real cell's
SETTLED_SHARE = 0.05
SETTLED_FLOOR = 5e-6  # V
CLOSED = 1e-3  # V, the most the hold capacitor may differ from the source before the opening


def read_results(text):
    """The bench's 'RESULT name value' lines as a dict."""
    values = {}
    for line in text.splitlines():
        if not line.startswith("RESULT"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"unparsed result line {line.strip()!r}")
        name, word = fields[1], fields[2]
        if name in values:
            raise MeasureError(f"{name} is given twice")
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{name} = {word!r} is no number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {word} is not finite")
        values[name] = value
    return values


def held_charge(text, hold=HOLD):
    """Charge that the opening leaves on the hold capacitor, from the step read once settled.

    dv_open and dv_late are the hold capacitor's voltage at two times after the opening, less
    its voltage v_closed just before it. The two must agree, or the node is still moving, and
    v_closed must equal the source's v_source, or the switch never conducted.
    """
    values = read_results(text)
    missing = [name for name in ("v_source", "v_closed", "dv_open", "dv_late") if name not in values]
    if missing:
        raise MeasureError(f"no {' or '.join(missing)} in the bench output")
    if abs(values["v_closed"] - values["v_source"]) > CLOSED:
        raise MeasureError(f"the hold capacitor sits at {values['v_closed']:.6g} V against the source's "
                           f"{values['v_source']:.6g} V before the opening, so the switch was not closed")
    step, late = values["dv_open"], values["dv_late"]
    band = max(SETTLED_SHARE * abs(step), SETTLED_FLOOR)
    if abs(late - step) > band:
        raise MeasureError(f"the hold capacitor moves by {(late - step) * 1e6:.4g} uV after the first reading, "
                           f"more than {band * 1e6:.4g} uV, so it has not settled")
    return hold * step


def least_ratio(compensated, worse):
    """Least ratio of a worse case's charge to the compensated cell's, and that case's name."""
    if not worse:
        raise MeasureError("no worse case to compare against")
    ratios = {}
    for name, charge in worse.items():
        if charge == 0:
            ratios[name] = 0.0
        elif compensated == 0:
            ratios[name] = math.inf
        else:
            ratios[name] = abs(charge) / abs(compensated)
    name = min(ratios, key=ratios.get)
    return ratios[name], name


# CLI

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cistermcells.measure.charge",
                                     description="Charge left on the hold capacitor of the switch charge bench.")
    parser.add_argument("compensated", help="ngspice output of the cell as drawn")
    parser.add_argument("worse", nargs="+", help="ngspice output of each worse case")
    args = parser.parse_args(argv)

    try:
        charges = {}
        for path in [args.compensated] + args.worse:
            with open(path) as handle:
                charges[path] = held_charge(handle.read())
        ratio, name = least_ratio(charges[args.compensated], {p: charges[p] for p in args.worse})
    except (OSError, MeasureError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    for path, charge in charges.items():
        print(f"# {path}: {charge * 1e15:+.4f} fC")
    print(f"charge_fC = {charges[args.compensated] * 1e15:.6g}")
    print(f"least_ratio = {ratio:.6g}")
    if ratio < MARGIN:
        print(f"{parser.prog}: {name} leaves only {ratio:.3g} times the charge of the cell, "
              f"below {MARGIN:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
