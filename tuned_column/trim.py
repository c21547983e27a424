# =============================================================================
# trim.py             production trim of column bias and offset
# =============================================================================

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from tuned_column import deck
from tuned_column.deck import environment

# -----------------------------------------------------------------------------
# Trim ranges
# -----------------------------------------------------------------------------
BIAS_TARGET_A = 2e-6
BIAS_MAIN = 0.85
BIAS_LEG = 0.02
BIAS_CODES = 16
BIAS_START = 8

OFFSET_CODES = 32
OFFSET_ZERO = 16
OFFSET_PROBE = 24

DECK = Path(__file__).resolve().parent.parent / "benches" / "trim_column.sp"


class TrimError(deck.DeckError):
    pass


def checked(value, what):
    if value is None:
        raise TrimError(f"{what}: no value")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{what}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise TrimError(f"{what}: not finite ({number})")
    return number


# -----------------------------------------------------------------------------
# Bias code
# -----------------------------------------------------------------------------
@dataclass
class BiasResult:
    code: int
    current_a: float
    error_pct: float
    measured: dict = field(default_factory=dict)


def bias_error_pct(current_a):
    return 100.0 * (current_a - BIAS_TARGET_A) / BIAS_TARGET_A


def choose_bias(measure_current):
    measured = {}

    def current(code):
        if code not in measured:
            measured[code] = checked(measure_current(code), f"column current at bias code {code}")
            if measured[code] <= 0:
                raise TrimError(f"column current at bias code {code} is {measured[code]:g} A")
        return measured[code]

    # scale of the mirror from one reading at the middle code
    gain = current(BIAS_START) / (BIAS_TARGET_A * (BIAS_MAIN + BIAS_LEG * BIAS_START))
    ideal = (1.0 / gain - BIAS_MAIN) / BIAS_LEG
    code = min(max(round(ideal), 0), BIAS_CODES - 1)

    # confirm, and try the neighbour on the far side of the target
    error = bias_error_pct(current(code))
    neighbour = code - 1 if error > 0 else code + 1
    if abs(error) > 100 * BIAS_LEG / 2 and 0 <= neighbour < BIAS_CODES:
        current(neighbour)

    best = min(measured, key=lambda c: (abs(bias_error_pct(measured[c])), c))
    return BiasResult(best, measured[best], bias_error_pct(measured[best]), measured)


# -----------------------------------------------------------------------------
# Offset code
# -----------------------------------------------------------------------------
@dataclass
class OffsetResult:
    code: int
    residual_mv: float
    untrimmed_mv: float
    step_mv: float
    beyond_span: bool
    measured: dict = field(default_factory=dict)


def _estimate(code, offset_mv, step_mv):
    ideal = code - offset_mv / step_mv
    return min(max(round(ideal), 0), OFFSET_CODES - 1)


def choose_offset(measure_offset):
    measured = {}

    def offset(code):
        if code not in measured:
            measured[code] = checked(measure_offset(code), f"offset at trim code {code}")
        return measured[code]

    # untrimmed offset and the step from a probe code
    untrimmed = offset(OFFSET_ZERO)
    step = (offset(OFFSET_PROBE) - untrimmed) / (OFFSET_PROBE - OFFSET_ZERO)
    if abs(step) < 1e-6:
        raise TrimError(f"offset step of {step:g} mV per code: trim has no effect")

    # The estimate comes from the step over eight codes. Mismatch can leave a
    # step of almost nothing where the largest bit turns, so the local slope
    # is never trusted. The search walks from the estimate to the sign
    # change instead, at most once across the range.
    code = _estimate(OFFSET_ZERO, untrimmed, step)
    direction = -1 if offset(code) * step > 0 else 1
    here = code
    while 0 <= here + direction < OFFSET_CODES and offset(here) * offset(here + direction) > 0:
        here += direction
    bracket = [here, here + direction] if 0 <= here + direction < OFFSET_CODES else [here]
    beyond = len(bracket) == 1

    # both sides of the sign change and the estimate's neighbours, smallest kept
    for candidate in (code - 1, code + 1):
        if 0 <= candidate < OFFSET_CODES:
            offset(candidate)
    finalists = sorted(set(bracket) | {c for c in (code - 1, code, code + 1) if c in measured})
    best = min(finalists, key=lambda c: (abs(measured[c]), abs(c - code), c))
    return OffsetResult(best, measured[best], untrimmed, step, beyond, measured)


# -----------------------------------------------------------------------------
# ngspice runs of one sample
# -----------------------------------------------------------------------------
FIGURE = re.compile(r"^\s*([A-Za-z_@][\w.\[\]@]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def parse_figures(text, names):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = match.group(2)
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise TrimError(f"ngspice output lacks {', '.join(missing)}")
    return {name: checked(values[name.lower()], name) for name in names}


def bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def trim_deck(header, netlist, bias, offset):
    levels = {f"BT{i}": b for i, b in enumerate(bits(bias, 4))}
    levels.update({f"OT{i}": b for i, b in enumerate(bits(offset, 5))})
    return deck.fill(DECK, {"HEADER": header, "NETLIST": netlist, **levels})


def linked(folder, header, netlist):
    """Header and cells under the names by which the trim decks read them."""
    return (deck.local_name(folder, header, "trim_header.spice"),
            deck.local_name(folder, netlist, "trim_cells.spice"))


MEASURES = ["column_a", "column_v", "ramp_clamped", "out_start", "ramp_trip"]


class Sample:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.runs = {}
        self.fingerprint = None

    def run(self, bias, offset):
        key = (bias, offset)
        if key in self.runs:
            return self.runs[key]
        name = f"trim_b{bias:02d}_o{offset:02d}"
        text = deck.spice(self.folder, name, trim_deck(self.header, self.netlist, bias, offset))
        figures = self.read(text, f"{name}.sp")
        self.runs[key] = figures
        return figures

    def read(self, text, name):
        # a trip that was never found leaves ramp_trip unprinted
        if re.search(r"ramp_trip .*failed", text):
            values = parse_figures(text, MEASURES[:4])
            if values["out_start"] > self.vdd / 2:
                raise TrimError(f"{name}: comparator high before the ramp, offset above the test window")
            raise TrimError(f"{name}: comparator never tripped, offset below the test window")
        values = parse_figures(text, MEASURES)
        fingerprint = sorted((k, v) for k, v in parse_delvto(text).items())
        if not fingerprint:
            raise TrimError(f"{name}: no device draw printed")
        if self.fingerprint is None:
            self.fingerprint = fingerprint
        elif fingerprint != self.fingerprint:
            raise TrimError(f"{name}: mismatch draw differs from the first run of this sample")
        return values

    def offset_mv(self, bias, offset):
        values = self.run(bias, offset)
        if values["out_start"] > self.vdd / 2:
            raise TrimError(f"code {offset}: comparator high before the ramp")
        return 1e3 * (values["ramp_trip"] - values["ramp_clamped"])


def parse_delvto(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(@m\.\S+\[delvto\])\s*=\s*(\S+)", line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------
def step_at_zero(measure_offset):
    """Mean offset step either side of code 16, where the largest bit turns."""
    below = checked(measure_offset(OFFSET_ZERO - 1), f"offset at trim code {OFFSET_ZERO - 1}")
    above = checked(measure_offset(OFFSET_ZERO + 1), f"offset at trim code {OFFSET_ZERO + 1}")
    return (above - below) / 2


def span(measure_offset):
    """Smaller of the offset shifts from code 16 to either end code."""
    zero = checked(measure_offset(OFFSET_ZERO), f"offset at trim code {OFFSET_ZERO}")
    low = checked(measure_offset(0), "offset at trim code 0")
    high = checked(measure_offset(OFFSET_CODES - 1), f"offset at trim code {OFFSET_CODES - 1}")
    return min(zero - low, high - zero)


def curve_codes(text):
    """Codes of a curve request: 'all', or 'FIRST-LAST' inclusive."""
    if text == "all":
        return range(OFFSET_CODES)
    match = re.fullmatch(r"(\d+)-(\d+)", text)
    if not match:
        raise TrimError(f"curve codes {text!r}: 'all' or 'FIRST-LAST' expected")
    first, last = int(match.group(1)), int(match.group(2))
    if not 0 <= first <= last < OFFSET_CODES:
        raise TrimError(f"curve codes {text!r}: outside 0 to {OFFSET_CODES - 1}")
    return range(first, last + 1)


def curve(measure_offset, path, codes=range(OFFSET_CODES)):
    offsets = [checked(measure_offset(code), f"offset at trim code {code}") for code in codes]
    lines = ["code,offset_mv"] + [f"{code},{value:.4f}" for code, value in zip(codes, offsets)]
    Path(path).write_text("\n".join(lines) + "\n")
    return offsets


def main(argv=()):
    parser = argparse.ArgumentParser(prog="python3 -m tuned_column.trim")
    parser.add_argument("--span", action="store_true", help="measure the trim span only")
    arguments = parser.parse_args(list(argv))
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        for path in (header, netlist):
            if not Path(path).is_file():
                raise TrimError(f"{path} is missing")
        vdd = checked(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
        folder.mkdir(parents=True, exist_ok=True)
        sample = Sample(folder, *linked(folder, header, netlist), vdd)

        bias = choose_bias(lambda code: sample.run(code, OFFSET_ZERO)["column_a"])
        measure = lambda code: sample.offset_mv(bias.code, code)  # noqa: E731

        if arguments.span:
            span_mv = span(measure)
            print(f"bias_code = {bias.code}")
            print(f"span_mv = {span_mv:.4f}")
            print(f"runs = {len(sample.runs)}")
            return 0

        offset = choose_offset(measure)
        step_mv = step_at_zero(measure)

        # The curve is taken only on request, for the datasheet record, in
        # parts so that each run stays within the bench's minutes.
        request = os.environ.get("TUNED_COLUMN_CURVE")
        if request:
            codes = curve_codes(request)
            curve(measure, folder / f"curve_{codes[0]:02d}_{codes[-1]:02d}.csv", codes)
    except deck.DeckError as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1

    if offset.beyond_span:
        print(f"note: offset of {offset.untrimmed_mv:.3f} mV lies beyond the trim span, end code kept")
    print(f"bias_code = {bias.code}")
    print(f"bias_error_pct = {abs(bias.error_pct):.4f}")
    print(f"offset_code = {offset.code}")
    print(f"offset_step_mv = {offset.step_mv:.4f}")
    print(f"step_at_zero_mv = {step_mv:.4f}")
    print(f"offset_untrimmed_mv = {offset.untrimmed_mv:.4f}")
    print(f"offset_trimmed_mv = {abs(offset.residual_mv):.4f}")
    print(f"runs = {len(sample.runs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
