# ============================================================================
# span.py             linear swing and reset leakage of the pixel
# ============================================================================
"""Linear swing of the column line against the photodiode voltage.

The swing is the largest reset-minus-signal span, starting at the reset
level, whose worst residual from its own best-fit line stays within 1 % of
the span. The reset device's off current is read at the photodiode level
where that window ends, or where the converter's full scale ends if that
comes first.
"""

import math
import sys
from pathlib import Path

import numpy as np

TOLERANCE = 0.01

# 0.512 V ramp less its 10 mV pedestal, at 0.5 mV per code on the column
FULL_SCALE_V = 0.502
RECORD_NAME = "linearity.dat"
LEAK_NAME = "leak.dat"


class SpanError(ValueError):
    """A record that can't be used."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_table(path, columns):
    """Read an ngspice wrdata table (one scale column) into float columns."""
    path = Path(path)
    if not path.is_file():
        raise SpanError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1 and not rows:
                continue
            raise SpanError(f"{path}:{number}: not a row of numbers: {line.strip()!r}")
        if len(values) != columns:
            raise SpanError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        if not all(math.isfinite(value) for value in values):
            raise SpanError(f"{path}:{number}: value is not finite")
        rows.append(values)

    if len(rows) < 3:
        raise SpanError(f"{path}: {len(rows)} rows of data, too few to fit")
    return np.array(rows).T


# ----------------------------------------------------------------------------
# Linear window
# ----------------------------------------------------------------------------

def linear_window(photodiode, column, tolerance=TOLERANCE):
    """Return (span, end index) of the largest linear window from sample 0.

    Every window starts at the first sample (the reset level) and ends at
    sample k. The span is |column[k] - column[0]|, and the window holds when
    the worst residual of a least-squares line through it is within
    tolerance times the span.
    """
    x = np.asarray(photodiode, dtype=float)
    y = np.asarray(column, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise SpanError("photodiode and column records differ in shape")
    if len(x) < 3:
        raise SpanError("too few samples to fit")

    # running sums give every window's fit in one pass
    count = np.arange(1, len(x) + 1, dtype=float)
    x0 = x - x[0]
    y0 = y - y[0]
    sum_x = np.cumsum(x0)
    sum_y = np.cumsum(y0)
    sum_xx = np.cumsum(x0 * x0)
    sum_xy = np.cumsum(x0 * y0)

    best_span = 0.0
    best_end = 0
    for end in range(2, len(x)):
        span = abs(y0[end])
        if span <= best_span:
            continue
        n = count[end]
        denominator = n * sum_xx[end] - sum_x[end] ** 2
        if denominator <= 0.0:
            continue
        slope = (n * sum_xy[end] - sum_x[end] * sum_y[end]) / denominator
        offset = (sum_y[end] - slope * sum_x[end]) / n
        residual = np.max(np.abs(y0[: end + 1] - (slope * x0[: end + 1] + offset)))
        if residual <= tolerance * span:
            best_span = span
            best_end = end

    if best_end == 0:
        raise SpanError("no window from the reset level is linear")
    return best_span, best_end


def floor_index(column, end, full_scale=FULL_SCALE_V):
    """Index of the window floor, capped at the converter's full scale."""
    step = np.abs(np.asarray(column, dtype=float)[: end + 1] - column[0])
    beyond = np.nonzero(step >= full_scale)[0]
    return int(beyond[0]) if len(beyond) else end


def leak_at(level, photodiode, current):
    """Off current magnitude at a photodiode level, interpolated."""
    order = np.argsort(photodiode)
    x = np.asarray(photodiode)[order]
    y = np.abs(np.asarray(current)[order])
    if not x[0] <= level <= x[-1]:
        raise SpanError(f"photodiode level {level:.3f} V is outside the leakage sweep")
    return float(np.interp(level, x, y))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def measure(folder):
    """Return (swing in V, reset leakage in pA) from a linearity run folder."""
    folder = Path(folder)
    _, photodiode, column = read_table(folder / RECORD_NAME, 3)
    swing, end = linear_window(photodiode, column)
    sweep, current = read_table(folder / LEAK_NAME, 2)
    leak = leak_at(photodiode[floor_index(column, end)], sweep, current)
    return swing, leak * 1e12


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m tuned_column.span RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        swing, leak = measure(argv[0])
    except SpanError as error:
        print(f"span: {error}", file=sys.stderr)
        return 1
    print(f"swing_v = {swing:.4f}")
    print(f"reset_leak_pa = {leak:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
