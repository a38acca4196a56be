import argparse
import cmath
import dataclasses
import math
import sys

import numpy as np

from ..design import paper
from ..design.sizing import CLOCK, STANDARD
from . import MeasureError
from .waveform import about, column, period_instants, read_wrdata, sample, whole_run_instants

SAMPLES_PER_PARAMETER = 4
LARGEST_CONDITION = 1e6
SMALLEST_TONE = 1e-4
SMALLEST_DC_STEP = 1e-3
PHASE_POINT_REACH = 0.1
LARGEST_PHASE_ERROR = 90.0


def ideal_ldi(frequency, clock=CLOCK):
    return paper.ideal(STANDARD, np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / clock))


def fit_tones(instants, values, frequencies):
    """Dc level and the phasor P of each tone, with values = dc + sum of Re(P exp(j 2 pi f t))."""
    instants = np.asarray(instants, dtype=float)
    values = np.asarray(values, dtype=float)
    frequencies = [float(frequency) for frequency in frequencies]
    if not frequencies:
        raise MeasureError("no tone to fit")
    if not min(frequencies) > 0:
        raise MeasureError(f"tone frequencies {frequencies} are not all positive")
    if len(set(frequencies)) != len(frequencies):
        raise MeasureError(f"tone frequencies {frequencies} repeat")
    if instants.shape != values.shape:
        raise MeasureError(f"{instants.size} instants against {values.size} values")
    parameters = 1 + 2 * len(frequencies)
    if instants.size < SAMPLES_PER_PARAMETER * parameters:
        raise MeasureError(f"{instants.size} samples for {parameters} fitted parameters, "
                           f"need at least {SAMPLES_PER_PARAMETER * parameters}")
    if not np.isfinite(values).all():
        raise MeasureError("samples hold NaN or inf")

    # design matrix
    columns = [np.ones_like(instants)]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * instants
        columns += [np.cos(angle), np.sin(angle)]
    design = np.column_stack(columns)
    condition = np.linalg.cond(design)
    if not condition <= LARGEST_CONDITION:
        raise MeasureError(f"tones {frequencies} cannot be told apart at these instants "
                           f"(condition number {condition:.3g})")

    # fit
    solution = np.linalg.lstsq(design, values, rcond=None)[0]
    phasors = [complex(a, -b) for a, b in zip(solution[1::2], solution[2::2])]
    return float(solution[0]), phasors


def tone_response(time, vin, out, frequencies, period, offset, discarded=36, fitted=64):
    """Response out/vin at each tone, from both sampled at the end of phase 2."""
    instants = period_instants(period, offset, discarded, fitted)
    if instants[-1] > time[-1]:
        raise MeasureError(f"run ends at {time[-1]:.6g} s, before the last fitted instant {instants[-1]:.6g} s")
    _, inputs = fit_tones(instants, sample(time, vin, instants), frequencies)
    _, outputs = fit_tones(instants, sample(time, out, instants), frequencies)
    for frequency, phasor in zip(frequencies, inputs):
        if abs(phasor) < SMALLEST_TONE:
            raise MeasureError(f"input tone at {frequency / 1e6:.6g} MHz has {abs(phasor):.3g} V, "
                               f"below {SMALLEST_TONE:g} V, so it is missing")
    return [output / phasor for output, phasor in zip(outputs, inputs)]


def dc_gain(plus_in, plus_out, minus_in, minus_out, tolerance=1e-5):
    """Gain between the settled ends of the +Vdc and -Vdc runs, in which the output offset cancels."""
    ends = []
    for name, samples in (("+Vdc input", plus_in), ("+Vdc output", plus_out),
                          ("-Vdc input", minus_in), ("-Vdc output", minus_out)):
        samples = np.asarray(samples, dtype=float)
        if samples.size < 2:
            raise MeasureError(f"{name}: {samples.size} samples, need at least 2")
        if not np.isfinite(samples[-2:]).all():
            raise MeasureError(f"{name}: last samples hold NaN or inf")
        change = abs(samples[-1] - samples[-2])
        if change > tolerance:
            raise MeasureError(f"{name} not settled: last two samples differ by {change:.3g} V, "
                               f"more than {tolerance:.3g} V")
        ends.append(samples[-1])
    plus_in_end, plus_out_end, minus_in_end, minus_out_end = ends

    step = plus_in_end - minus_in_end
    if abs(step) < SMALLEST_DC_STEP:
        raise MeasureError(f"dc input levels {plus_in_end:.6g} V and {minus_in_end:.6g} V lie closer than "
                           f"{SMALLEST_DC_STEP * 1e3:g} mV")
    return float((plus_out_end - minus_out_end) / step)


@dataclasses.dataclass(frozen=True)
class Errors:
    mag_err_pct: float
    mag_err_signed_pct: float
    mag_err_frequency: float
    phase_err_deg: float
    phase_err_frequency: float


def point_error(frequency, response, clock=CLOCK):
    """|H|/|H_id| - 1 in percent and the phase of H/H_id in degrees."""
    ratio = complex(response) / complex(ideal_ldi(frequency, clock))
    return 100 * (abs(ratio) - 1), math.degrees(cmath.phase(ratio))


def errors(points, phase_frequency, clock=CLOCK):
    """Largest magnitude error over the points, and the phase error at the point nearest phase_frequency."""
    if not points:
        raise MeasureError("no response point")
    for frequency, response in points:
        if not frequency >= 0:
            raise MeasureError(f"point frequency {frequency} is not a frequency")
        if not cmath.isfinite(complex(response)) or response == 0:
            raise MeasureError(f"response {response} at {frequency / 1e6:.6g} MHz is not a measured response")
    point_errors = [point_error(frequency, response, clock) for frequency, response in points]

    # the magnitude error alone can't see a response of the wrong sense
    for (frequency, _), (_, phase) in zip(points, point_errors):
        if abs(phase) > LARGEST_PHASE_ERROR:
            raise MeasureError(f"response at {frequency / 1e6:.6g} MHz is {phase:+.1f} deg off the ideal, "
                               f"so the cell or the bench has the wrong sense")

    worst = max(range(len(points)), key=lambda i: abs(point_errors[i][0]))
    nearest = min(range(len(points)), key=lambda i: abs(points[i][0] - phase_frequency))
    if abs(points[nearest][0] - phase_frequency) > PHASE_POINT_REACH * phase_frequency:
        raise MeasureError(f"no point within {PHASE_POINT_REACH * 100:g} % of {phase_frequency / 1e6:.6g} MHz "
                           f"for the phase error")
    return Errors(mag_err_pct=abs(point_errors[worst][0]),
                  mag_err_signed_pct=point_errors[worst][0],
                  mag_err_frequency=points[worst][0],
                  phase_err_deg=point_errors[nearest][1],
                  phase_err_frequency=points[nearest][0])


# CLI

def tone_list(text):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of frequencies") from None


def measure(args):
    """Response points from the tone run and the two dc runs."""
    data = read_wrdata(args.tone_file)
    time = column(data, "time", args.tone_file)
    vin = column(data, args.vin, args.tone_file)
    out = column(data, args.out, args.tone_file)
    with about(args.tone_file):
        responses = tone_response(time, vin, out, args.tones, args.period, args.offset,
                                  args.discarded, args.fitted)

    runs = []
    for path in (args.dc_plus_file, args.dc_minus_file):
        data = read_wrdata(path)
        time = column(data, "time", path)
        vin = column(data, args.vin, path)
        out = column(data, args.out, path)
        with about(path):
            instants = whole_run_instants(time, args.period, args.offset)
            runs.append((sample(time, vin, instants), sample(time, out, instants)))
    with about(f"{args.dc_plus_file} and {args.dc_minus_file}"):
        gain = dc_gain(runs[0][0], runs[0][1], runs[1][0], runs[1][1])
    return [(0.0, gain)] + list(zip(args.tones, responses))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cistermcells.measure.response",
                                     description="Magnitude and phase error of the termination against the "
                                                 "ideal LDI response.")
    parser.add_argument("--period", type=float, required=True, help="clock period in seconds")
    parser.add_argument("--offset", type=float, required=True,
                        help="time into each period at which phase 2 ends, in seconds")
    parser.add_argument("--tones", type=tone_list, required=True, help="tone frequencies in Hz, comma-separated")
    parser.add_argument("--phase-at", type=float, required=True, help="frequency of the phase error in Hz")
    parser.add_argument("--vin", required=True, help="input vector name")
    parser.add_argument("--out", required=True, help="output vector name")
    parser.add_argument("--discarded", type=int, default=36, help="periods left out at the start")
    parser.add_argument("--fitted", type=int, default=64, help="periods fitted")
    parser.add_argument("tone_file")
    parser.add_argument("dc_plus_file")
    parser.add_argument("dc_minus_file")
    args = parser.parse_args(argv)

    try:
        points = measure(args)
        result = errors(points, args.phase_at, clock=1 / args.period)
    except MeasureError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    for frequency, response in points:
        magnitude, phase = point_error(frequency, response, 1 / args.period)
        print(f"# {frequency / 1e6:.6g} MHz: |H|/|H_id| - 1 {magnitude:+.4f} %, phase error {phase:+.4f} deg")
    worst = f"{result.mag_err_signed_pct:+.4f} % at {result.mag_err_frequency / 1e6:.6g} MHz"
    print(f"# worst magnitude error {worst}")
    print(f"mag_err_pct = {result.mag_err_pct:.6g}")
    print(f"phase_err_deg = {result.phase_err_deg:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
