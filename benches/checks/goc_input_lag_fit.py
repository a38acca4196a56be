import bisect
import cmath
import math
import sys

CLOCK = 54e6
SAMPLE_BEFORE_PERIOD_END = 0.16e-9  # p2 opens the switches 0.15 ns before the period ends
DISCARDED = 36
FITTED = 64

# standard capacitor values of the ideal LDI termination
C1, C2, C3 = 3.7037038, 5.8046478, 1.8518519


def read_columns(path):
    with open(path) as stream:
        next(stream)
        rows = [[float(value) for value in line.split()] for line in stream if line.strip()]
    return [list(column) for column in zip(*rows)]


def interpolate(times, values, t):
    k = bisect.bisect_right(times, t)
    t0, t1 = times[k - 1], times[k]
    return values[k - 1] + (values[k] - values[k - 1]) * (t - t0) / (t1 - t0)


def solve(matrix, vector):
    # Gaussian elimination with partial pivoting
    size = len(vector)
    rows = [matrix[i][:] + [vector[i]] for i in range(size)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(rows[r][col]))
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(col + 1, size):
            factor = rows[r][col] / rows[col][col]
            rows[r] = [a - factor * b for a, b in zip(rows[r], rows[col])]
    result = [0.0] * size
    for r in reversed(range(size)):
        result[r] = (rows[r][size] - sum(rows[r][c] * result[c] for c in range(r + 1, size))) / rows[r][r]
    return result


def phasor(times, values, frequency):
    basis = [(1.0, math.cos(2 * math.pi * frequency * t), math.sin(2 * math.pi * frequency * t)) for t in times]
    normal = [[sum(b[i] * b[j] for b in basis) for j in range(3)] for i in range(3)]
    right = [sum(b[i] * v for b, v in zip(basis, values)) for i in range(3)]
    _, a, b = solve(normal, right)
    return complex(a, -b)


def main(path, frequency):
    time, vin_cont, vin_held, out_cont, out_held = read_columns(path)
    period = 1 / CLOCK
    samples = [(n + 1) * period - SAMPLE_BEFORE_PERIOD_END for n in range(DISCARDED, DISCARDED + FITTED)]
    if samples[-1] > time[-1]:
        raise SystemExit(f"{path}: run ends at {time[-1]:.4g} s, before the last sample")

    ideal = -C1 / (C2 + C3 - C2 * cmath.exp(-2j * math.pi * frequency * period))
    for name, vin, out in (("continuous", vin_cont, out_cont), ("held", vin_held, out_held)):
        vin_phasor = phasor(samples, [interpolate(time, vin, t) for t in samples], frequency)
        out_phasor = phasor(samples, [interpolate(time, out, t) for t in samples], frequency)
        ratio = out_phasor / vin_phasor / ideal
        print(f"{path} {frequency / 1e6:.3f} MHz {name:10s} mag_err_pct {100 * (abs(ratio) - 1):+.3f}"
              f" phase_err_deg {math.degrees(cmath.phase(ratio)):+.3f}")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if not arguments or len(arguments) % 2:
        raise SystemExit("usage: goc_input_lag_fit.py DATA FREQUENCY [DATA FREQUENCY ...]")
    for path, frequency in zip(arguments[0::2], arguments[1::2]):
        main(path, float(frequency))
