import argparse
import cmath
import json
import math
import os
import sys

from . import paper, parasitics, sizing, zmodel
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


def worst_error(units, gain, cx_ff, cn_ff, unit_ff, frequencies, couplings=()):
    """Largest |(|H|/|H_id| - 1)| over the frequencies, with the frequency where it falls."""
    cell = zmodel.goc_cell(units, gain, cx_ff / unit_ff, cn_ff / unit_ff, couplings)
    return max((abs(cell.magnitude_error(f)), f) for f in frequencies)


def margins(units, cx_ff, cn_ff, unit_ff=UNIT_FF, frequencies=None, couplings=()):
    """Worst error over the gain window for a sizing, and the least of the per-gain worsts."""
    frequencies = frequency_grid() if frequencies is None else frequencies
    worsts = [worst_error(units, gain, cx_ff, cn_ff, unit_ff, frequencies, couplings)[0] for gain in GAINS]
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


# EXTRACTED PARASITICS
COUPLING_GAINS = (92, 100, 108)


def _phase_at_fp(cell):
    f = sizing.phase_frequency()
    return math.degrees(cmath.phase(cell.response(f) / paper.ideal(STANDARD, cmath.exp(2j * math.pi * f / sizing.CLOCK))))


def coupling_figures(units, gain, entries, frequencies=None):
    """Signed worst error with the entries and its frequency, the largest signed shift of the error
    that they add, and the phase at f_p that they add in degrees."""
    frequencies = frequency_grid() if frequencies is None else frequencies
    clean = zmodel.goc_cell(units, gain)
    loaded = zmodel.goc_cell(units, gain, couplings=entries)
    worst = max(frequencies, key=lambda f: abs(loaded.magnitude_error(f)))
    shift = max((loaded.magnitude_error(f) - clean.magnitude_error(f) for f in frequencies), key=abs)
    return loaded.magnitude_error(worst), worst, shift, _phase_at_fp(loaded) - _phase_at_fp(clean)


def _couplings(inputs):
    return {tuple(key.split("~")): value for key, value in inputs["couplings"].items()}


def plate_table():
    rows = [(plate, net, *parasitics.plate_phases()[plate]) for plate, net in parasitics.plate_nets().items()]
    return table(["plate", "goc_term net", "phase 1", "phase 2"], rows)


def coupling_table(inputs):
    couplings = _couplings(inputs)
    phases = parasitics.plate_phases()
    units = sizing.quantize(sizing.pog_goc(STANDARD, NOMINAL_GAIN))
    rows = []
    for group, _ in parasitics.GROUPS:
        chosen = parasitics.grouped(couplings, group)
        entries = parasitics.couplings_entries(chosen, phases, inputs["unit_ff"])
        for gain in COUPLING_GAINS:
            worst, where, shift, phase = coupling_figures(units, gain, entries)
            rows.append((group, f"{sum(chosen.values()):.2f}", gain, f"{100 * worst:+.4f} at {where / 1e6:.3f}",
                         f"{100 * shift:+.4f}", f"{phase:+.5f}"))
    return table(["coupling", "fF", "A", "error with it, % at MHz", "error it adds, %", "phase it adds at f_p, deg"],
                 rows)


def pair_table(inputs, least=0.0005, couplings=None, phases=None):
    """Each coupling on its own at A = 100, where it moves the error by least or more."""
    couplings = _couplings(inputs) if couplings is None else couplings
    phases = parasitics.plate_phases() if phases is None else phases
    units = sizing.quantize(sizing.pog_goc(STANDARD, NOMINAL_GAIN))
    rows = []
    for pair, value in couplings.items():
        entries = parasitics.couplings_entries({pair: value}, phases, inputs["unit_ff"])
        if not entries:
            continue
        _, _, shift, phase = coupling_figures(units, NOMINAL_GAIN, entries)
        if abs(shift) >= least:
            first, second = zip(phases[pair[0]], phases[pair[1]])
            rows.append((abs(shift), (f"{pair[0]} to {pair[1]}", f"{value:.2f}", " and ".join(first),
                                      " and ".join(second), f"{100 * shift:+.4f}", f"{phase:+.5f}")))
    rows = [row for _, row in sorted(rows, key=lambda item: -item[0])]
    return table(["plates", "fF", "phase 1", "phase 2", "error it adds, %", "phase it adds at f_p, deg"], rows)


def piece_table(inputs, key="pieces", node="C_X"):
    rows = [(name, source, f"{value:.2f}") for name, source, value in inputs[key]]
    rows.append(("sum of the pieces read", "", f"{sum(value for _, _, value in inputs[key]):.2f}"))
    return table([f"piece of {node}", "read from", "fF"], rows)


def extraction_margin_table(inputs):
    """Margin rows at the C_X of the pieces: lumped, and with the array's couplings by plate."""
    units = sizing.quantize(sizing.pog_goc(STANDARD, NOMINAL_GAIN))
    unit_ff = inputs["unit_ff"]
    couplings = _couplings(inputs)
    phases = parasitics.plate_phases()
    cx = sum(value for _, _, value in inputs["pieces"])
    devices = sum(value for name, _, value in inputs["pieces"] if not name.startswith("array"))
    devices_n = sum(value for name, _, value in inputs["n_pieces"] if not name.startswith("array"))
    without = {pair: value for pair, value in couplings.items()
               if pair not in parasitics.grouped(couplings, "bottom to bottom")}
    cases = [
        ("C_X of the pieces, C_N left out", cx, 0.0, ()),
        ("C_X of the pieces, lumped", cx, inputs["cn"], ()),
        ("devices as C_X and C_N, every coupling of the array by plate", devices, devices_n,
         parasitics.couplings_entries(couplings, phases, unit_ff)),
        ("the same without the bottom to bottom couplings", devices, devices_n,
         parasitics.couplings_entries(without, phases, unit_ff)),
    ]
    rows = []
    for label, cx_ff, cn_ff, entries in cases:
        nominal, _ = margins(units, cx_ff, cn_ff, unit_ff, couplings=entries)
        fault_most, fault_least = margins(short_c2(units), cx_ff, cn_ff, unit_ff, couplings=entries)
        rows.append((label, f"{cx_ff:.2f}", f"{cn_ff:.2f}", f"{100 * nominal:.3f}", f"{100 * fault_least:.3f}",
                     f"{100 * fault_most:.3f}"))
    return table(["case", "C_X fF", "C_N fF", "nominal worst %", "C2 short, least %", "C2 short, worst %"], rows)


def cell_margins(cx_ff, cn_ff, unit_ff, entries=()):
    """(clean cell's worst, C2 fault's least, C2 fault's worst) over the gain window."""
    units = sizing.quantize(sizing.pog_goc(STANDARD, NOMINAL_GAIN))
    nominal, _ = margins(units, cx_ff, cn_ff, unit_ff, couplings=entries)
    fault_most, fault_least = margins(short_c2(units), cx_ff, cn_ff, unit_ff, couplings=entries)
    return nominal, fault_least, fault_most


def extracted_cell_table(inputs):
    """Margin rows at C_X and C_N of goc_term's own extraction."""
    cell = inputs["goc_term"]
    unit_ff = inputs["unit_ff"]
    entries = parasitics.couplings_entries(
        {tuple(key.split("~")): value for key, value in cell["switched"].items()}, parasitics.phase_nets(), unit_ff)
    cases = [("lumped", cell["cx"], cell["cn"], ()),
             ("devices as C_X and C_N, the wiring by net", cell["cx_devices"], cell["cn_devices"], entries)]
    rows = []
    for label, cx_ff, cn_ff, chosen in cases:
        nominal, fault_least, fault_most = cell_margins(cx_ff, cn_ff, unit_ff, chosen)
        rows.append((label, f"{cx_ff:.2f}", f"{cn_ff:.2f}", f"{100 * nominal:.3f}", f"{100 * fault_least:.3f}",
                     f"{100 * fault_most:.3f}"))
    head = [f"Read from {cell['path']}: {cell['cx_wiring']:.2f} fF of wiring on X and {cell['cn_wiring']:.2f} fF "
            f"on N, with {cell['cx_devices']:.2f} and {cell['cn_devices']:.2f} fF of devices from the pieces' runs.", ""]
    return head + table(["case", "C_X fF", "C_N fF", "nominal worst %", "C2 short, least %", "C2 short, worst %"],
                        rows)


def extraction_sections(inputs):
    sections = [
        f".. Extraction inputs, {inputs['label']}: {json.dumps(inputs, sort_keys=True)}\n",
        f"The tables of the extraction were made at {inputs['label'] or 'a run that gave no label'}.\n",
        "Plates of the array in each phase\n^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^\n", "\n".join(plate_table()),
        "Couplings of the array\n^^^^^^^^^^^^^^^^^^^^^^\n", "\n".join(coupling_table(inputs)),
        "Single couplings at A = 100\n^^^^^^^^^^^^^^^^^^^^^^^^^^^\n", "\n".join(pair_table(inputs)),
    ]
    if inputs["pieces"]:
        sections += [
            "C_X piece by piece\n^^^^^^^^^^^^^^^^^^\n", "\n".join(piece_table(inputs)),
            "C_N piece by piece\n^^^^^^^^^^^^^^^^^^\n", "\n".join(piece_table(inputs, "n_pieces", "C_N")),
            "Margins at the pieces\n^^^^^^^^^^^^^^^^^^^^^\n", "\n".join(extraction_margin_table(inputs))]
    if inputs.get("goc_term"):
        switched = {tuple(key.split("~")): value for key, value in inputs["goc_term"]["switched"].items()}
        phases = parasitics.phase_nets()
        sections += ["Margins at goc_term's extraction\n^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^\n",
                     "\n".join(extracted_cell_table(inputs)),
                     "Single couplings by net in goc_term at A = 100\n"
                     "^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^\n",
                     "\n".join(pair_table(inputs, 0.001, switched, phases))]
    return "\n".join(sections)


def report(cx_values, cn_values, inputs=None):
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
    if inputs is not None:
        sections.append(extraction_sections(inputs))
    return "\n".join(sections)


def gather(folder=None, run_folder=None, array=None, given=(), extracted=None, label="", corner="tt"):
    """Inputs of the extraction sections: couplings of the array, pieces of C_X and C_N, and goc_term's
    own extraction when it is given."""
    extraction = parasitics.goc_term_wiring(extracted) if extracted else None
    if folder and not array:
        array = parasitics.array_netlist(folder)
    couplings = parasitics.array_couplings(array) if array else {}
    couplings.update(dict(given))
    plates = set(parasitics.plate_nets())
    for a, b in couplings:
        if not {a, b} <= plates:
            raise parasitics.ExtractionError(f"coupling {a} to {b}: not two plates of {sorted(plates)}")
    inputs = {"label": label, "unit_ff": parasitics.UNIT_FF, "corner": corner,
              "couplings": {f"{a}~{b}": round(value, 5) for (a, b), value in sorted(couplings.items())},
              "pieces": [], "n_pieces": [], "cn": 0.0, "goc_term": None}
    if folder is None:
        if extracted:
            raise parasitics.ExtractionError("goc_term's extraction needs the pieces' folder (--pieces)")
        return inputs

    run_folder = run_folder or os.path.join("build", "pieces")
    os.makedirs(run_folder, exist_ok=True)
    at = f"{corner}, {parasitics.FREQUENCY / 1e6:g} MHz"
    holding = sum(value for (a, b), value in couplings.items() if "ch_top" in (a, b) and "ch_bot" not in (a, b))
    pieces = [["array wiring, Ch top plate", "array extraction, ch_top to sub and to the other plates", holding]]
    devices_x = []
    for name, cell, side, value, own in parasitics.device_pieces(folder, run_folder, "x", corner):
        pieces.append([f"{name}, side {side}, open", f"ac run of the extracted {cell} at {at}, with its "
                       f"{own:.2f} fF of wiring", value])
        devices_x.append(value - own)
    amp, amp_wiring, amp_out = parasitics.amplifier_piece(folder, run_folder, corner)
    pieces.append(["amplifier input", f"ac run of the extracted pg_amp at {at}, out held, with its {amp_wiring:.2f} "
                   f"fF of wiring on inn ({amp_out:.2f} fF to out)", amp])
    devices_x.append(amp - amp_wiring)
    reset = [plate for plate, phases in parasitics.plate_phases().items() if phases == ("vcmi", "n")]
    n_array = sum(value for (a, b), value in couplings.items() if "sub" in (a, b) and {a, b} & set(reset))
    n_pieces = [["array wiring, plates on N in phase 2 to sub", f"array extraction, {' '.join(reset)} to sub",
                 n_array]]
    devices_n = []
    for name, cell, side, value, own in parasitics.device_pieces(folder, run_folder, "n", corner):
        state = "closed" if side == "ab" else "open"
        n_pieces.append([f"{name}, side {side}, {state}", f"ac run of the extracted {cell} at {at}, with its "
                         f"{own:.2f} fF of wiring", value])
        devices_n.append(value - own)
    inputs.update(pieces=[[a, b, round(c, 4)] for a, b, c in pieces],
                  n_pieces=[[a, b, round(c, 4)] for a, b, c in n_pieces],
                  cn=round(sum(value for _, _, value in n_pieces), 4))
    if extraction:
        wiring = extraction
        inputs["goc_term"] = {
            "path": extracted, "cx": round(wiring["cx"] + sum(devices_x), 4),
            "cn": round(wiring["cn"] + sum(devices_n), 4), "cx_wiring": round(wiring["cx"], 4),
            "cn_wiring": round(wiring["cn"], 4), "cx_devices": round(sum(devices_x), 4),
            "cn_devices": round(sum(devices_n), 4), "taken_fixed": wiring["taken_fixed"],
            "switched": {f"{a}~{b}": round(value, 5) for (a, b), value in sorted(wiring["switched"].items())}}
    return inputs


def _coupling(text):
    try:
        return parasitics.coupling_text(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error))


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
    parser.add_argument("--pieces", metavar="FOLDER", help="signoff's netlists: C_X and C_N piece by piece from "
                        "the array's, the switches' and pg_amp's extractions, by ngspice runs")
    parser.add_argument("--extracted", metavar="NETLIST", help="goc_term's flat extracted netlist; needs --pieces")
    parser.add_argument("--array", metavar="NETLIST", help="the array's extracted netlist, for the couplings")
    parser.add_argument("--coupling", type=_coupling, action="append", default=[], metavar="PLATE:PLATE=FF",
                        help="a coupling of the array, over the netlist's value; repeatable")
    parser.add_argument("--run-dir", default=os.path.join("build", "pieces"), help="folder of the ngspice runs")
    parser.add_argument("--corner", default="tt", choices=parasitics.CORNERS)
    parser.add_argument("--label", default="", help="run that made the inputs, printed with them")
    parser.add_argument("--out", help="file to write, default standard output")
    options = parser.parse_args(arguments)
    inputs = None
    if options.pieces or options.extracted or options.array or options.coupling:
        try:
            inputs = gather(options.pieces, options.run_dir, options.array, options.coupling, options.extracted,
                            options.label, options.corner)
        except parasitics.ExtractionError as error:
            print(f"{parser.prog}: {error}", file=sys.stderr)
            return 1
    text = report(options.cx, options.cn, inputs)
    if options.out:
        with open(options.out, "w") as stream:
            stream.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
