import argparse
import sys

import numpy as np

from . import MeasureError
from .waveform import about, column, read_wrdata, sample, whole_run_instants


def output_offset(samples, reference, tolerance=1e-5):
    """Settled output less the reference level, in volts."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 2:
        raise MeasureError(f"{samples.size} output samples, need at least 2")
    if not np.isfinite(samples[-2:]).all():
        raise MeasureError("last output samples hold NaN or inf")
    change = abs(samples[-1] - samples[-2])
    if change > tolerance:
        raise MeasureError(f"output not settled: last two samples differ by {change:.3g} V, "
                           f"more than {tolerance:.3g} V")
    return float(samples[-1] - reference)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cistermcells.measure.offset",
                                     description="Output offset of a run with zero input.")
    parser.add_argument("--period", type=float, required=True, help="clock period in seconds")
    parser.add_argument("--offset", type=float, required=True,
                        help="time into each period at which phase 2 ends, in seconds")
    parser.add_argument("--out", required=True, help="output vector name")
    parser.add_argument("--reference", type=float, required=True, help="output reference level in volts")
    parser.add_argument("file")
    args = parser.parse_args(argv)

    try:
        data = read_wrdata(args.file)
        time = column(data, "time", args.file)
        out = column(data, args.out, args.file)
        with about(args.file):
            instants = whole_run_instants(time, args.period, args.offset)
            samples = sample(time, out, instants)
            offset = output_offset(samples, args.reference)
    except MeasureError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    print(f"# {len(samples)} periods, last sample {samples[-1]:.6f} V against {args.reference:g} V")
    print(f"offset_mv = {offset * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
