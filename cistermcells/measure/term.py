import argparse
import os
import sys

import numpy as np

from ..design.sizing import CLOCK
from . import MeasureError
from .response import SMALLEST_DC_STEP, errors, point_error, tone_response
from .waveform import about, column, read_wrdata, sample, whole_run_instants

# CLOCKING OF benches/term
PERIOD = 1 / CLOCK
SAMPLE = PERIOD - 0.5e-9  # 0.05 ns before p2e falls, where the output of phase 2 is read
TONES = (1.0e6, 2.35e6, 4.2e6, 6.105e6)
PHASE_AT = 2.35e6  # f_p
DISCARDED = 28
FITTED = 57
# term_response holds the tones for 85 periods, then vcmo + 0.1 V and vcmo - 0.1 V for 30 periods each
TONE_PERIODS = 85
DC_PERIODS = 30
BOOSTED = 3  # periods at the start of each dc level in which the deck drives the input beyond it
VCMO = 0.6
# A level is the mean of the last AVERAGED reads, and has settled when it differs from the mean of the
# AVERAGED reads before them by at most the bench's tolerance. The simulator's own noise from period to
# period is about 17 uV rms at reltol 1e-4 and 4 uV at 1e-5 (zero-input runs at tt).
AVERAGED = 8
LEVEL_SETTLED = 150e-6  # decks at reltol 1e-4, whose reads also wander by up to 100 uV over ten periods
# The cell's offset gain is about 0.04, so a 10 mV shift of vamp moves its output by 0.4 mV; the ratio
# deck runs at reltol 1e-5 and its levels must settle far below that.
RATIO_SETTLED = {"goc": 15e-6, "conv": 200e-6}  # the peer moves about a hundred times more
SMALLEST_SHIFT = 5 * RATIO_SETTLED["goc"]


def integral(time, values, start, end):
    """Integral of values from start to end by the trapezoid rule over the run's points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.shape != values.shape:
        raise MeasureError(f"{time.size} time points against {values.size} values, need at least 2 of each")
    if not np.isfinite(values).all():
        raise MeasureError("values hold NaN or inf")
    if not start < end:
        raise MeasureError(f"window from {start:.6g} s to {end:.6g} s is empty")
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"window from {start:.6g} s to {end:.6g} s lies outside the run "
                           f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate((np.interp([start], time, values), values[inside], np.interp([end], time, values)))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def mean_over_periods(time, values, period, first, count):
    """Mean of values over count whole periods from period number first."""
    time = np.asarray(time, dtype=float)
    if not period > 0 or first < 0 or count < 1:
        raise MeasureError(f"no window for period {period}, first period {first} and count {count}")
    start, end = first * period, (first + count) * period
    # the simulator's own sum of periods may end a hair before the product
    if time.size and time[-1] < end <= time[-1] + 1e-6 * period:
        end = time[-1]
    return integral(time, values, start, end) / (end - start)


def settled_level(reads, tolerance, count=AVERAGED):
    """Mean of the last count reads, once it agrees with the mean of the count reads before them."""
    reads = np.asarray(reads, dtype=float)
    if reads.size < 2 * count:
        raise MeasureError(f"{reads.size} reads, need at least {2 * count}")
    if not np.isfinite(reads[-2 * count:]).all():
        raise MeasureError("the last reads hold NaN or inf")
    last, before = reads[-count:].mean(), reads[-2 * count:-count].mean()
    if abs(last - before) > tolerance:
        raise MeasureError(f"not settled: the mean of the last {count} reads differs from the {count} before "
                           f"by {abs(last - before) * 1e6:.3g} uV, more than {tolerance * 1e6:.3g} uV")
    return float(last)


def _ends(path, name, data=None):
    data = read_wrdata(path) if data is None else data
    time = column(data, "time", path)
    with about(path):
        return sample(time, column(data, name, path), whole_run_instants(time, PERIOD, SAMPLE))


# FIGURES
def response(folder):
    """Points of the response, worst magnitude and phase errors, and the mean supply current in mA, from
    the one run of term_response: tones, then the two dc levels."""
    path = os.path.join(folder, "response.txt")
    data = read_wrdata(path)
    time = column(data, "time", path)
    with about(path):
        if DISCARDED + FITTED > TONE_PERIODS:
            raise MeasureError(f"{DISCARDED + FITTED} periods of tones to read, the run holds {TONE_PERIODS}")
        if DC_PERIODS < BOOSTED + 2 * AVERAGED:
            raise MeasureError(f"{DC_PERIODS} periods of each dc level leave fewer than {2 * AVERAGED} reads "
                               f"after its {BOOSTED} boosted periods")
        measured = tone_response(time, column(data, "v(vin)", path), column(data, "v(out)", path), TONES,
                                 PERIOD, SAMPLE, DISCARDED, FITTED)
        # ngspice's source current flows into the positive node, so the current that vdd gives is -i
        idd = -mean_over_periods(time, column(data, "i(vdd)", path), PERIOD, DISCARDED, FITTED)

        reads = {vector: _ends(path, vector, data) for vector in ("v(vin)", "v(out)")}
        end = TONE_PERIODS + 2 * DC_PERIODS
        if reads["v(out)"].size < end:
            raise MeasureError(f"{reads['v(out)'].size} reads, the run must hold {end} periods")
        levels = []
        for first in (TONE_PERIODS, TONE_PERIODS + DC_PERIODS):
            levels.append([settled_level(reads[vector][first:first + DC_PERIODS], LEVEL_SETTLED)
                           for vector in ("v(vin)", "v(out)")])
    step = levels[0][0] - levels[1][0]
    if abs(step) < SMALLEST_DC_STEP:
        raise MeasureError(f"dc input levels {levels[0][0]:.6g} V and {levels[1][0]:.6g} V lie closer than "
                           f"{SMALLEST_DC_STEP * 1e3:g} mV")
    gain = (levels[0][1] - levels[1][1]) / step
    points = [(0.0, gain)] + list(zip(TONES, measured))
    return points, errors(points, PHASE_AT), idd * 1e3


def offset(folder):
    """Output at the end of phase 2 against vcmo, in mV."""
    path = os.path.join(folder, "offset.txt")
    with about(path):
        return (settled_level(_ends(path, "v(out)"), LEVEL_SETTLED) - VCMO) * 1e3


def ratio(folder):
    """Output shift of the conventional cell over that of the GOC cell for one step of vamp, with both
    shifts in volts and the step. The run holds vamp at vcmi, steps it once in a phase 1, and holds it."""
    path = os.path.join(folder, "ratio.txt")
    data = read_wrdata(path)
    with about(path):
        vamp = _ends(path, "v(vamp)", data) - _ends(path, "v(vcmi)", data)
        moved = np.flatnonzero(np.abs(vamp - vamp[0]) > 1e-3)
        if moved.size == 0:
            raise MeasureError("vamp never moves more than 1 mV from its first level, so there is no shift")
        first = moved[0]
        if np.abs(vamp[first:] - vamp[-1]).max() > 1e-6 or np.abs(vamp[:first] - vamp[0]).max() > 1e-6:
            raise MeasureError("vamp moves more than once")
        shifts = {}
        for cell in ("goc", "conv"):
            reads = _ends(path, f"v(out_{cell})", data)
            base = settled_level(reads[:first], RATIO_SETTLED[cell])
            shifted = settled_level(reads[first:], RATIO_SETTLED[cell])
            shifts[cell] = shifted - base
    if abs(shifts["goc"]) < SMALLEST_SHIFT:
        raise MeasureError(f"the GOC cell's output moves by {shifts['goc'] * 1e6:.3g} uV, within "
                           f"{SMALLEST_SHIFT * 1e6:g} uV of nothing, so the ratio is undecided")
    return shifts["conv"] / shifts["goc"], shifts, float(vamp[-1] - vamp[0])


# CLI
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cistermcells.measure.term",
                                     description="Figures of the termination benches from their run folder.")
    parser.add_argument("bench", choices=("response", "offset", "ratio"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, by default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    if not args.dir:
        print(f"{parser.prog}: no run folder (give --dir or set SIGNOFF_DIR)", file=sys.stderr)
        return 2

    try:
        if args.bench == "response":
            points, result, idd = response(args.dir)
            for frequency, value in points:
                magnitude, phase = point_error(frequency, value)
                print(f"# {frequency / 1e6:.6g} MHz: |H|/|H_id| - 1 {magnitude:+.4f} %, phase error {phase:+.4f} deg")
            print(f"mag_err_pct = {result.mag_err_pct:.6g}")
            print(f"phase_err_deg = {result.phase_err_deg:.6g}")
            print(f"idd_ma = {idd:.6g}")
        elif args.bench == "offset":
            print(f"offset_mv = {offset(args.dir):.6g}")
        else:
            value, shifts, step = ratio(args.dir)
            print(f"# vamp moved {step * 1e3:.4g} mV: conv_term output {shifts['conv'] * 1e3:+.5g} mV, "
                  f"goc_term output {shifts['goc'] * 1e3:+.5g} mV")
            print(f"offset_ratio = {value:.6g}")
    except MeasureError as error:
        print(f"{parser.prog} {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
