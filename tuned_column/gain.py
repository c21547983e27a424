# ============================================================================
# gain.py             column-to-ramp gain of the symmetric clamp
# ============================================================================
"""Code error that the clamp and comparator alone give a mid-scale line.

The gain deck finds the ramp's trip point for a dark line and for a line
whose column has fallen by a mid-scale signal, and records both trip points
with the column level at each decision. A symmetric clamp moves the trip
point by the column step, so

    error = ((trip_dark - trip_mid) - (column_dark - column_mid)) / LSB

is the code error of the mid-scale line against its column step, positive
when the ramp path needs more travel than the column moved (the ramp side
attenuated more than the column side).

The deck also records the gate difference at the trip of the dark and the
full-scale line, whose change is the trip shift over the input range, and
the drain-source voltage of each pair device at every trip, whose smallest
value is the pair's headroom.
"""

import math
import sys
from pathlib import Path

# the ramp's code
LSB_V = 0.5e-3
RECORD_NAME = "gain.dat"
LINES = ("dark", "mid", "full", "dark_code0", "dark_code31")
DRAINS = tuple(f"vds_{device}_{line}" for line in LINES for device in ("m1", "m2"))
NAMES = ("trip_dark", "column_dark", "trip_mid", "column_mid", "gate_dark", "gate_full") + DRAINS


class GainError(ValueError):
    """A record that can't be used."""


def read_record(path):
    """The 'name = value' levels of a gain record, in volts."""
    path = Path(path)
    if not path.is_file():
        raise GainError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        name, equals, value = text.partition("=")
        name = name.strip()
        try:
            level = float(value)
        except ValueError:
            raise GainError(f"{path}:{number}: not 'name = number': {text!r}") from None
        if not equals or name not in NAMES or not math.isfinite(level):
            raise GainError(f"{path}:{number}: not one of the gain record's names: {text!r}")
        if name in found:
            raise GainError(f"{path}:{number}: {name} given twice")
        found[name] = level
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise GainError(f"{path}: {', '.join(missing)} missing")
    return found


def code_error(levels):
    """Signed code error (LSB) of the mid-scale line and its column step (V)."""
    step = levels["column_dark"] - levels["column_mid"]
    if step <= 0:
        raise GainError(f"column step of {step:g} V: the mid-scale line must lie below the dark one")
    travel = levels["trip_dark"] - levels["trip_mid"]
    return (travel - step) / LSB_V, step


def trip_shift(levels):
    """Gate difference at the full-scale trip less that at the dark trip (V)."""
    return levels["gate_full"] - levels["gate_dark"]


def pair_headroom(levels):
    """Smallest drain-source voltage of either pair device (V) and its name."""
    name = min(DRAINS, key=lambda key: levels[key])
    if levels[name] <= 0:
        raise GainError(f"{name} of {levels[name]:g} V: a pair device has no drain-source voltage")
    return levels[name], name


def main(argv=()):
    if len(argv) != 1:
        print("usage: python3 -m tuned_column.gain FOLDER", file=sys.stderr)
        return 2
    try:
        levels = read_record(Path(argv[0]) / RECORD_NAME)
        error, step = code_error(levels)
        shift = trip_shift(levels)
        headroom, where = pair_headroom(levels)
    except GainError as problem:
        print(f"gain failed: {problem}", file=sys.stderr)
        return 1
    print(f"step_mv = {step * 1e3:.3f}")
    print(f"error_signed_lsb = {error:.3f}")
    print(f"error_lsb = {abs(error):.3f}")
    print(f"trip_shift_signed_mv = {shift * 1e3:.4f}")
    print(f"trip_shift_mv = {abs(shift) * 1e3:.4f}")
    print(f"pair_vds_min_v = {headroom:.4f}")
    print(f"note: smallest pair drain-source voltage is {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
