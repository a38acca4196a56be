import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

from ..measure import MeasureError
from ..measure import offset as offset_measure
from ..measure import response as response_measure
from ..measure.waveform import column, read_wrdata, sample, whole_run_instants
from . import paper, parasitics, zmodel
from .report import table
from .sizing import CLOCK, Capacitors

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECK = os.path.join(ROOT, "benches", "behavioural", "term_cells.cir")

PERIOD = 1 / CLOCK
PHASE2_END = PERIOD - 0.16e-9    # p2 opens 0.15 ns before the period ends
TONES = (1.0e6, 2.35e6, 6.105e6)
TONE_RUNS = ("tones_a92", "tones_a108", "tones_parasitic", "tones_coupled")
DC_RUNS = (("dc_plus", "dc_minus"), ("dc_plus_shifted", "dc_minus_shifted"))
OFFSET_RUNS = ("offset", "offset_shifted")
CELLS = {"goc": "v(out_goc)", "conv": "v(out_conv)"}
VCMO = 0.6
SIMULATION_LIMIT = 600    # seconds; the deck takes about one


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    run: str
    cell: str
    frequency: float
    bench: complex
    model: complex

    @property
    def gap(self):
        return abs(self.bench / self.model - 1)


def simulate(folder):
    """Run the behavioural deck in folder and return the names of the runs it wrote."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    os.makedirs(folder, exist_ok=True)
    try:
        result = subprocess.run([ngspice, "-b", DECK], cwd=folder, capture_output=True, text=True,
                                timeout=SIMULATION_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {SIMULATION_LIMIT} s on {DECK}")
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as stream:
        stream.write(log)
    if result.returncode != 0 or re.search(r"aborted|^Error|fatal", log, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {DECK}, see {folder}/ngspice.log")
    runs = TONE_RUNS + sum(DC_RUNS, ()) + OFFSET_RUNS
    for run in runs:
        for suffix in (".txt", ".values"):
            if not os.path.isfile(os.path.join(folder, run + suffix)):
                raise BenchError(f"the deck wrote no {run}{suffix}")
    return runs


def element_values(path):
    """The element values that ngspice printed after a run, by name."""
    values = {}
    with open(path) as stream:
        for line in stream:
            if not line.strip():
                continue
            match = re.fullmatch(r"\s*@([\w.]+)\[(\w+)\]\s*=\s*(\S+)\s*", line)
            if match is None:
                raise BenchError(f"{path}: unparsed line {line.rstrip()!r}")
            values[match.group(1)] = float(match.group(3))
    return values


def model_cells(values, path):
    """GOC and conventional models built from the values that the simulator used."""
    try:
        unit = values["c.xgoc.cq"] / 16
        goc = Capacitors(*(values[f"c.xgoc.{name}"] / unit for name in ("c1", "c2", "c3", "cq", "ch")))
        conv = Capacitors(*(values[f"c.xconv.{name}"] / unit for name in ("c1", "c2", "c3", "cq")))
        couplings = {("c2_top", "ch_top"): values["c.xgoc.ckt"] * 1e15, ("c3_bot", "ch_bot"): values["c.xgoc.ckb"] * 1e15}
        entries = parasitics.couplings_entries(couplings, parasitics.plate_phases(), unit * 1e15)
        return {
            "goc": zmodel.goc_cell(goc, values["e.xgoc.eamp"], values["c.xgoc.cx"] / unit,
                                   values["c.xgoc.cn"] / unit, entries),
            "conv": zmodel.conventional_cell(conv, values["e.xconv.eamp"], values["c.xconv.cx"] / unit),
        }
    except KeyError as missing:
        raise BenchError(f"{path}: no value for {missing}")


def _load(folder, run):
    path = os.path.join(folder, run + ".txt")
    data = read_wrdata(path)
    values = element_values(os.path.join(folder, run + ".values"))
    return path, data, values


def _ends(path, data, name):
    time = column(data, "time", path)
    return sample(time, column(data, name, path), whole_run_instants(time, PERIOD, PHASE2_END))


# COMPARISONS
def tone_points(folder):
    points = []
    for run in TONE_RUNS:
        path, data, values = _load(folder, run)
        models = model_cells(values, path)
        time, vin = column(data, "time", path), column(data, "v(vin_held)", path)
        for cell, name in CELLS.items():
            measured = response_measure.tone_response(time, vin, column(data, name, path), TONES, PERIOD, PHASE2_END)
            for frequency, bench in zip(TONES, measured):
                points.append(Point(run, cell, frequency, bench, models[cell].response(frequency)))
    return points


def dc_gains(folder):
    """Measured dc gain for vamp at vcmi and 10 mV above, with the model's, per cell."""
    gains = {}
    for plus, minus in DC_RUNS:
        loaded = [_load(folder, run) for run in (plus, minus)]
        models = model_cells(loaded[0][2], loaded[0][0])
        for cell, name in CELLS.items():
            ends = [(_ends(path, data, "v(vin_held)"), _ends(path, data, name)) for path, data, _ in loaded]
            measured = response_measure.dc_gain(ends[0][0], ends[0][1], ends[1][0], ends[1][1])
            gains[(plus, cell)] = (measured, models[cell].transfer(1.0).real)
    return gains


def offsets(folder):
    """Output shift for vamp moved from vcmi, from two zero-input runs, with the model and the paper."""
    loaded = {run: _load(folder, run) for run in OFFSET_RUNS}
    shift = loaded["offset_shifted"][2]["vamp"] - loaded["offset"][2]["vamp"]
    models = model_cells(loaded["offset"][2], loaded["offset"][0])
    closed = {"goc": paper.goc_offset_gain, "conv": paper.conventional_offset_gain}
    result = {}
    for cell, name in CELLS.items():
        levels = [offset_measure.output_offset(_ends(path, data, name), VCMO) for path, data, _ in
                  (loaded[run] for run in OFFSET_RUNS)]
        model = models[cell]
        values = Capacitors(*(model.capacitors[k] for k in ("c1", "c2", "c3", "cq")))
        result[cell] = ((levels[1] - levels[0]) / shift, model.offset_gain(), closed[cell](values, model.gain))
    return result


def magnitude_agreement(points):
    """Errors of the three tones against the ideal LDI response, bench and model, per run and cell."""
    rows = {}
    for run in TONE_RUNS:
        for cell in CELLS:
            chosen = [p for p in points if p.run == run and p.cell == cell]
            bench = response_measure.errors([(p.frequency, p.bench) for p in chosen], 2.35e6)
            model = response_measure.errors([(p.frequency, p.model) for p in chosen], 2.35e6)
            rows[(run, cell)] = (bench, model)
    return rows


# REPORT
def _complex(value):
    return f"{value.real:+.6f} {value.imag:+.6f}j"


def report(folder):
    points = tone_points(folder)
    lines = [f".. Generated by python -m cistermcells.design.behavioural from a run of "
             f"{os.path.relpath(DECK, ROOT)}; do not edit by hand.", ""]

    lines += ["Sampled response against the model", "^" * 34, ""]
    lines += table(["run", "cell", "f, MHz", "bench H", "model H", "gap"],
                    [(p.run, p.cell, f"{p.frequency / 1e6:g}", _complex(p.bench), _complex(p.model), f"{p.gap:.1e}")
                     for p in points])

    lines += ["Magnitude and phase error of the three tones", "^" * 44, ""]
    rows = []
    for (run, cell), (bench, model) in magnitude_agreement(points).items():
        rows.append((run, cell, f"{bench.mag_err_signed_pct:+.4f}", f"{model.mag_err_signed_pct:+.4f}",
                     f"{bench.phase_err_deg:+.5f}", f"{model.phase_err_deg:+.5f}"))
    lines += table(["run", "cell", "bench mag, %", "model mag, %", "bench phase at f_p, deg",
                     "model phase at f_p, deg"], rows)

    lines += ["Dc gain from the +50 mV and -50 mV runs", "^" * 39, ""]
    lines += table(["vamp", "cell", "bench", "model"],
                    [("vcmi" if run == "dc_plus" else "vcmi + 10 mV", cell, f"{bench:.8f}", f"{model:.8f}")
                     for (run, cell), (bench, model) in dc_gains(folder).items()])

    lines += ["Output shift per volt of vamp over vcmi", "^" * 39, ""]
    lines += table(["cell", "bench", "model", "equation (15) or (16)"],
                    [(cell, f"{bench:.6f}", f"{model:.6f}", f"{closed:.6f}")
                     for cell, (bench, model, closed) in offsets(folder).items()])
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m cistermcells.design.behavioural")
    parser.add_argument("folder", help="run folder, emptied first")
    parser.add_argument("--out", help="report file, default standard output")
    options = parser.parse_args(arguments)
    shutil.rmtree(options.folder, ignore_errors=True)
    try:
        simulate(options.folder)
        text = report(options.folder)
    except (BenchError, MeasureError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    if options.out:
        with open(options.out, "w") as stream:
            stream.write(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
