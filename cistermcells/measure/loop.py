import argparse
import sys

import numpy as np

from . import MeasureError
from .waveform import about, column, read_wrdata

LARGEST_START_PHASE = 90.0  # deg, off zero at the lowest frequency


def loop_gain(injected, returned):
    """Loop gain T = -v(returned)/v(injected) of a series voltage injection."""
    injected = np.asarray(injected, dtype=complex)
    returned = np.asarray(returned, dtype=complex)
    if injected.shape != returned.shape:
        raise MeasureError(f"{injected.size} injected points against {returned.size} returned points")
    if not (np.isfinite(injected).all() and np.isfinite(returned).all()):
        raise MeasureError("injected or returned voltage holds NaN or inf")
    if (injected == 0).any():
        raise MeasureError(f"injected voltage is zero at point {np.flatnonzero(injected == 0)[0]}")
    return -returned / injected


def crossings(frequency, gain):
    """Unity-gain frequency and phase margin in degrees of every crossing of |T| = 1."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != gain.shape:
        raise MeasureError(f"{frequency.size} frequencies against {gain.size} loop gains, need at least 2 of each")
    if not (np.isfinite(frequency).all() and np.isfinite(gain).all()):
        raise MeasureError("frequencies or loop gain hold NaN or inf")
    if not frequency[0] > 0 or (np.diff(frequency) <= 0).any():
        raise MeasureError("frequencies are not positive and rising")
    if (gain == 0).any():
        raise MeasureError(f"loop gain is zero at {frequency[gain == 0][0]:.6g} Hz")

    # ends of the sweep
    magnitude = np.abs(gain)
    if not magnitude[0] > 1:
        raise MeasureError(f"|T| is {magnitude[0]:.6g} at the lowest frequency {frequency[0]:.6g} Hz, "
                           f"so there is no loop gain to cross unity")
    if magnitude[-1] > 1:
        raise MeasureError(f"|T| is still {magnitude[-1]:.6g} at the top frequency {frequency[-1]:.6g} Hz, "
                           f"so the sweep ends before the last unity crossing")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > LARGEST_START_PHASE:
        raise MeasureError(f"T has a phase of {phase[0]:+.1f} deg at the lowest frequency, "
                           f"more than {LARGEST_START_PHASE:g} deg off zero, so the loop or the bench "
                           f"has the wrong sense")

    # crossings, interpolated in log frequency
    level = np.log(magnitude)
    log_frequency = np.log(frequency)
    found = []
    for i in np.flatnonzero((level[:-1] > 0) != (level[1:] > 0)):
        share = level[i] / (level[i] - level[i + 1])
        unity = np.exp(log_frequency[i] + share * (log_frequency[i + 1] - log_frequency[i]))
        margin = 180 + phase[i] + share * (phase[i + 1] - phase[i])
        found.append((float(unity), float(margin)))
    return found


def phase_margin(frequency, gain):
    """Least phase margin in degrees over every unity crossing, and the frequency of that crossing."""
    unity, margin = min(crossings(frequency, gain), key=lambda crossing: crossing[1])
    return margin, unity


# CLI

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cistermcells.measure.loop",
                                     description="Phase margin of a loop gain measured by series voltage "
                                                 "injection in an AC run.")
    parser.add_argument("--injected", required=True, help="vector on the amplifier side of the source")
    parser.add_argument("--returned", required=True, help="vector on the network side of the source")
    parser.add_argument("file", help="wrdata file of the AC run, with wr_singlescale and wr_vecnames")
    args = parser.parse_args(argv)

    try:
        data = read_wrdata(args.file, complex_vectors=True)
        frequency = column(data, "frequency", args.file)
        vectors = []
        for name in (args.injected, args.returned):
            values = column(data, name, args.file)
            if not np.iscomplexobj(values):
                raise MeasureError(f"{args.file}: {name} is written as a real vector, not a complex one")
            vectors.append(values)
        with about(args.file):
            gain = loop_gain(*vectors)
            found = crossings(frequency, gain)
            margin, unity = phase_margin(frequency, gain)
    except MeasureError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    print(f"# |T| {abs(gain[0]):.6g} at {frequency[0]:.6g} Hz")
    for crossing, crossing_margin in found:
        print(f"# unity-gain frequency {crossing / 1e6:.6g} MHz, margin {crossing_margin:.4f} deg")
    print(f"phase_margin_deg = {margin:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
