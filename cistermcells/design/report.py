import argparse
import math
import sys

from . import paper, sizing, zmodel
from .sizing import STANDARD, Capacitors

GAINS = tuple(range(92, 109))
NOMINAL_GAIN = 100
UNIT_FF = 20.0
MEASURED = (0.0, 1.0e6, 2.35e6, 6.105e6)    # dc point and the three tones of the response benches

# printed figures of Radev and Ivanov, section 2
PRINTED_CONVENTIONAL = Capacitors(c1=3.7037038, c2=5.747176, c3=1.7785112, cq=1.8518519)
PRINTED_GOC = Capacitors(c1=3.7037038, c2=5.6745615, c3=1.8511258, cq=1.8518519, ch=5.6745615)
PRINTED_GAIN_FREQUENCY = 6.105e6
PRINTED_PHASE_FREQUENCY = 2.35e6
PRINTED_OFFSET_CONVENTIONAL = 3.960
PRINTED_OFFSET_GOC = 0.0392
PRINTED_NYQUIST = {8: 0.0401e-2, -8: 0.0471e-2}


def short_c2(units):
    return Capacitors(units.c1, units.c2 - 1, units.c3, units.cq, units.ch)


def frequency_grid(points=61):
    top = sizing.gain_frequency()
    return [top * k / (points - 1) for k in range(points)]


def worst_error(units, gain, cx_ff, cn_ff, unit_ff, frequencies):
    """Largest |(|H|/|H_id| - 1)| over the frequencies, with the frequency where it falls."""
    cell = zmodel.goc_cell(units, gain, cx_ff / unit_ff, cn_ff / unit_ff)
    return max((abs(cell.magnitude_error(f)), f) for f in frequencies)


def margins(units, cx_ff, cn_ff, unit_ff=UNIT_FF, frequencies=None):
    """Worst error over the gain window for a sizing, and the least of the per-gain worsts."""
    frequencies = frequency_grid() if frequencies is None else frequencies
    worsts = [worst_error(units, gain, cx_ff, cn_ff, unit_ff, frequencies)[0] for gain in GAINS]
    return max(worsts), min(worsts)


def nyquist_difference(delta):
    """Exact |m_Kp(fs/2)| - |m_Cp(fs/2)| from the model, with m + j theta = 1 - H_id/H."""
    z = -1.0
    gain = NOMINAL_GAIN + delta
    ideal = paper.ideal(STANDARD, z)
    goc = zmodel.goc_cell(sizing.pog_goc(STANDARD, NOMINAL_GAIN), gain).transfer(z)
    conventional = zmodel.conventional_cell(sizing.pog_conventional(STANDARD, NOMINAL_GAIN), gain).transfer(z)
    return abs((1 - ideal / goc).real) - abs((1 - ideal / conventional).real)


# TABLES
def table(header, rows):
    """Lines of a reStructuredText simple table, ending in a blank line."""
    cells = [header] + [[str(value) for value in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    line = lambda row: "  ".join(value.ljust(w) for value, w in zip(row, widths)).rstrip()
    return [rule, line(cells[0]), rule] + [line(row) for row in cells[1:]] + [rule, ""]


def paper_table():
    conventional = sizing.pog_conventional(STANDARD, NOMINAL_GAIN)
    goc = sizing.pog_goc(STANDARD, NOMINAL_GAIN)
    rows = [
        ("f_g, equation (11)", "6.105 MHz", f"{sizing.gain_frequency() / 1e6:.6f} MHz"),
        ("f_p, equation (12)", "2.35 MHz", f"{sizing.phase_frequency() / 1e6:.6f} MHz"),
    ]
    for label, printed, computed in (("equation (3)", PRINTED_CONVENTIONAL, conventional),
                                     ("equation (8)", PRINTED_GOC, goc)):
        for name, symbol in (("c1", "C1p"), ("c2", "C2p"), ("c3", "C3p"), ("cq", "Cqp")):
            rows.append((f"{symbol}, {label}", f"{getattr(printed, name):.8g}", f"{getattr(computed, name):.8g}"))
    rows.append(("V_OSS_C / V_OS, equation (15)", f"{PRINTED_OFFSET_CONVENTIONAL}",
                 f"{paper.conventional_offset_gain(conventional, NOMINAL_GAIN):.6f}"))
    rows.append(("V_OSS_K / V_OS, equation (16)", f"{PRINTED_OFFSET_GOC}",
                 f"{paper.goc_offset_gain(goc, NOMINAL_GAIN):.6f}"))
    for delta, printed in PRINTED_NYQUIST.items():
        closed = paper.nyquist_error_difference(STANDARD, goc, NOMINAL_GAIN, delta)
        rows.append((f"equation (13), A = {NOMINAL_GAIN + delta}", f"{100 * printed:.4f} %",
                     f"{100 * closed:.4f} % (model {100 * nyquist_difference(delta):.4f} %)"))
    return "\n".join(table(["quantity", "printed", "computed"], rows))


def quantization_table(units_per_cq=16):
    goc = sizing.pog_goc(STANDARD, NOMINAL_GAIN)
    units = sizing.quantize(goc, units_per_cq)
    unit = goc.cq / units_per_cq
    rows = []
    for name, symbol in (("c1", "C1"), ("c2", "C2"), ("c3", "C3"), ("cq", "Cq"), ("ch", "Ch")):
        ideal = getattr(goc, name) / unit
        rows.append((symbol, f"{ideal:.3f}", getattr(units, name),
                     f"{100 * (getattr(units, name) / ideal - 1):+.3f} %"))
    return "\n".join(table(["capacitor", "POG value in units", "units", "quantized over POG"], rows))


def margin_table(cx_values, cn_values):
    goc = sizing.pog_goc(STANDARD, NOMINAL_GAIN)
    rows = []
    cases = [(grid, UNIT_FF, cx, cn) for grid in (16, 27) for cn in cn_values for cx in cx_values]
    cases += [(16, 5.0, cx, cn_values[0]) for cx in (0.0, max(cx_values))]
    for grid, unit_ff, cx, cn in cases:
        units = sizing.quantize(goc, grid)
        nominal, _ = margins(units, cx, cn, unit_ff)
        fault_most, fault_least = margins(short_c2(units), cx, cn, unit_ff)
        rows.append((grid, f"{unit_ff:g}", f"{cx:g}", f"{cn:g}", f"{100 * nominal:.3f}",
                     f"{100 * fault_least:.3f}", f"{100 * fault_most:.3f}"))
    return "\n".join(table(["Cq units", "unit fF", "C_X fF", "C_N fF", "nominal worst %",
                   "C2 short, least %", "C2 short, worst %"], rows))


def measured_points_table():
    goc = sizing.pog_goc(STANDARD, NOMINAL_GAIN)
    units = sizing.quantize(goc)
    grid = frequency_grid()
    rows = []
    for label, sized in (("nominal", units), ("C2 one unit short", short_c2(units))):
        for gain in (GAINS[0], NOMINAL_GAIN, GAINS[-1]):
            over_grid, where = worst_error(sized, gain, 0.0, 0.0, UNIT_FF, grid)
            at_points, point = worst_error(sized, gain, 0.0, 0.0, UNIT_FF, MEASURED)
            rows.append((label, gain, f"{100 * over_grid:.4f} at {where / 1e6:.3f} MHz",
                         f"{100 * at_points:.4f} at {point / 1e6:.3f} MHz"))
    return "\n".join(table(["sizing", "A", "worst over 61 points, %", "worst over the measured points, %"], rows))


def offset_table():
    rows = []
    exact = (("conventional, equation (3)", zmodel.conventional_cell, sizing.pog_conventional(STANDARD, NOMINAL_GAIN),
              paper.conventional_offset_gain),
             ("GOC, equation (8)", zmodel.goc_cell, sizing.pog_goc(STANDARD, NOMINAL_GAIN), paper.goc_offset_gain))
    for label, cell, values, closed in exact:
        for sized, grid in ((values, "exact"), (sizing.quantize(values), "16 units")):
            for gain in (GAINS[0], NOMINAL_GAIN, GAINS[-1]):
                rows.append((label, grid, gain, f"{cell(sized, gain).offset_gain():.6f}", f"{closed(sized, gain):.6f}"))
    return "\n".join(table(["cell", "values", "A", "model", "equation (15) or (16)"], rows))


def report(cx_values, cn_values):
    sections = [
        ".. Generated by python -m cistermcells.design.report; do not edit by hand.\n",
        "Paper values\n^^^^^^^^^^^^\n", paper_table(),
        "Quantization at 16 units of Cq\n^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^\n", quantization_table(),
        "Magnitude error from dc to f_g over A = 92 to 108\n"
        "^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^\n", margin_table(cx_values, cn_values),
        "Worst frequency against the measured points\n^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^\n",
        measured_points_table(),
        "Output offset per volt of amplifier offset\n^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^\n", offset_table(),
    ]
    return "\n".join(sections)


def _values(text):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of numbers")
    if not values or any(not math.isfinite(v) or v < 0 for v in values):
        raise argparse.ArgumentTypeError(f"{text!r} holds a negative or non-finite capacitance")
    return values


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m cistermcells.design.report")
    parser.add_argument("--cx", type=_values, default=[0.0, 20.0, 40.0, 60.0, 80.0], help="C_X values, fF")
    parser.add_argument("--cn", type=_values, default=[0.0, 40.0], help="C_N values, fF")
    parser.add_argument("--out", help="file to write, default standard output")
    options = parser.parse_args(arguments)
    text = report(options.cx, options.cn)
    if options.out:
        with open(options.out, "w") as stream:
            stream.write(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
