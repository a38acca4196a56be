import argparse
import sys

import numpy as np

from . import MeasureError
from .waveform import about, column, read_wrdata, sample

SMALLEST_STEP = 1e-3
HOLD_SHARE = 0.2


def settling_time(time, values, step_time, fraction=1e-3, hold=None):
    """Time from step_time to the last exit from the band of fraction times the step around the last value."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not 0 < fraction < 1:
        raise MeasureError(f"band fraction {fraction} lies outside 0 to 1")
    if time.size < 2 or time.shape != values.shape:
        raise MeasureError(f"{time.size} time points against {values.size} values, need at least 2 of each")
    if not np.isfinite(values).all():
        raise MeasureError("waveform holds NaN or inf")
    if step_time < time[0]:
        raise MeasureError(f"step at {step_time:.6g} s lies before the waveform starts at {time[0]:.6g} s")
    if step_time >= time[-1]:
        raise MeasureError(f"window after the step at {step_time:.6g} s is empty, "
                           f"the waveform ends at {time[-1]:.6g} s")
    window = time[-1] - step_time
    hold = HOLD_SHARE * window if hold is None else hold

    # band
    initial = sample(time, values, step_time)[0]
    final = values[-1]
    step = abs(final - initial)
    if step < SMALLEST_STEP:
        raise MeasureError(f"step of {step * 1e3:.3g} mV is below {SMALLEST_STEP * 1e3:g} mV, nothing to measure")
    band = fraction * step

    # last exit
    after = time > step_time
    t = np.concatenate(([step_time], time[after]))
    v = np.concatenate(([initial], values[after]))
    i = np.flatnonzero(np.abs(v - final) > band)[-1]
    edge = final + np.copysign(band, v[i] - final)
    settled = t[i] + (t[i + 1] - t[i]) * (v[i] - edge) / (v[i] - v[i + 1])

    if time[-1] - settled < hold:
        raise MeasureError(f"inside the band for only {(time[-1] - settled) * 1e9:.4g} ns before the window ends, "
                           f"need {hold * 1e9:.4g} ns, so the waveform may still be moving")
    return float(settled - step_time)


def edge_settling(time, values, start, end, rising):
    """Settling time of the step at start, judged on the window up to end, which must move the stated way."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not start < end:
        raise MeasureError(f"window {start:g}:{end:g} does not end after it starts")
    inside = time < end
    clipped_time = np.append(time[inside], end)
    clipped_values = np.append(values[inside], sample(time, values, end))
    change = clipped_values[-1] - sample(time, values, start)[0]
    if (change > 0) != rising:
        moved = "falls" if rising else "rises"
        raise MeasureError(f"window {start:g}:{end:g} {moved} by {abs(change) * 1e3:.4g} mV, "
                           f"not a {'rising' if rising else 'falling'} edge")
    return settling_time(clipped_time, clipped_values, start)


def worse_edge(rising, falling):
    if rising >= falling:
        return rising, "rising"
    return falling, "falling"


# HELD PHASE
# A phase held long gives the settled value, but X floats on Ch there and its net current drifts the
# output. The drift is a line fitted over the last fit seconds of the held phase, and settling is judged
# against that line.
FIT_RESIDUE = 0.25  # of the band, the largest distance of a point in the fit window from its line


def held_settling(time, values, start, initial, read, end, fit, fraction=1e-3):
    """Settling of a step that starts at start from initial, in a phase held until end.

    Returns the time from start to the last exit from the band of fraction times the step around the
    drift line, the step to the line at read, the drift in V/s and what is left at read, all in the
    step's own sense, as a share of the step.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.shape != values.shape:
        raise MeasureError(f"{time.size} time points against {values.size} values, need at least 2 of each")
    if not np.isfinite(values).all():
        raise MeasureError("waveform holds NaN or inf")
    if not 0 < fraction < 1:
        raise MeasureError(f"band fraction {fraction} lies outside 0 to 1")
    if not start < read <= end - fit or not fit > 0:
        raise MeasureError(f"step at {start:.6g} s, read at {read:.6g} s and a fit of {fit:.6g} s "
                           f"before the end at {end:.6g} s are out of order")
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"held phase from {start:.6g} s to {end:.6g} s lies outside the run "
                           f"({time[0]:.6g} s to {time[-1]:.6g} s)")

    # drift line
    window = (time >= end - fit) & (time <= end)
    if window.sum() < 10:
        raise MeasureError(f"{window.sum()} time points in the last {fit * 1e9:.4g} ns of the held phase, need 10")
    slope, level = np.polyfit(time[window] - end, values[window], 1)
    step = level + slope * (read - end) - initial
    if abs(step) < SMALLEST_STEP:
        raise MeasureError(f"step of {step * 1e3:.3g} mV is below {SMALLEST_STEP * 1e3:g} mV, nothing to measure")
    band = fraction * abs(step)
    residue = np.abs(values[window] - (level + slope * (time[window] - end))).max()
    if residue > FIT_RESIDUE * band:
        raise MeasureError(f"the last {fit * 1e9:.4g} ns lie up to {residue * 1e6:.3g} uV from their line, more than "
                           f"{FIT_RESIDUE * band * 1e6:.3g} uV, so the output is still settling there")

    # last exit
    inside = (time > start) & (time <= end)
    t = np.concatenate(([start], time[inside]))
    v = np.concatenate((sample(time, values, start), values[inside]))
    error = v - (level + slope * (t - end))
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        settled = start
    else:
        i = outside[-1]
        if t[i] >= end - fit:
            raise MeasureError(f"leaves the band at {(t[i] - start) * 1e9:.4g} ns, inside the fit window, so the "
                               f"settling is undecided")
        edge = np.copysign(band, error[i])
        settled = t[i] + (t[i + 1] - t[i]) * (error[i] - edge) / (error[i] - error[i + 1])
    left = float(sample(t, error, read)[0] / step)
    return float(settled - start), float(step), float(slope), left


# CLI

def window(text):
    try:
        start, end = (float(word) for word in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not START:END in seconds") from None
    return start, end


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cistermcells.measure.settling",
                                     description="Settling time to 0.1 % of the step, worse of two edges.")
    parser.add_argument("--signal", required=True, help="vector name")
    parser.add_argument("--rising", type=window, required=True, help="step instant and window end, START:END")
    parser.add_argument("--falling", type=window, required=True, help="step instant and window end, START:END")
    parser.add_argument("file")
    args = parser.parse_args(argv)

    try:
        data = read_wrdata(args.file)
        time = column(data, "time", args.file)
        values = column(data, args.signal, args.file)
        times = {}
        for name, (start, end) in (("rising", args.rising), ("falling", args.falling)):
            with about(f"{args.file} {name} edge"):
                times[name] = edge_settling(time, values, start, end, name == "rising")
    except MeasureError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    for name, (start, end) in (("rising", args.rising), ("falling", args.falling)):
        print(f"# {name} edge {start * 1e9:.6g} to {end * 1e9:.6g} ns: settles in {times[name] * 1e9:.4f} ns")
    worse, _ = worse_edge(times["rising"], times["falling"])
    print(f"settle_ns = {worse * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
