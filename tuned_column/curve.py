# =============================================================================
# curve.py            offset against trim code, steps and straightness
# =============================================================================

import csv
import math
from dataclasses import dataclass
from pathlib import Path

CODES = 32
LIMIT = 0.20


class CurveError(ValueError):
    pass


@dataclass
class Straightness:
    mean_step_mv: float
    worst_step_mv: float
    worst_step_code: int
    worst_fraction: float

    @property
    def straight(self):
        return self.worst_fraction <= LIMIT


def read(*paths):
    """Offsets (mV) at codes 0 to 31 from the curve files of the trim bench's parts."""
    if not paths:
        raise CurveError("no curve file")
    offsets = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise CurveError(f"{path}: no such file")
        with path.open(newline="") as handle:
            rows = list(csv.reader(handle))
        if not rows or rows[0] != ["code", "offset_mv"]:
            raise CurveError(f"{path}: header 'code,offset_mv' expected")
        for number, row in enumerate(rows[1:], 2):
            try:
                code, value = int(row[0]), float(row[1])
            except (IndexError, ValueError):
                raise CurveError(f"{path}:{number}: not a code and an offset: {row!r}") from None
            if not math.isfinite(value):
                raise CurveError(f"{path}:{number}: offset not finite")
            if code in offsets:
                raise CurveError(f"{path}:{number}: code {code} given twice")
            offsets[code] = value
    if sorted(offsets) != list(range(CODES)):
        raise CurveError(f"{', '.join(map(str, paths))}: codes 0 to {CODES - 1} expected once each")
    return [offsets[code] for code in range(CODES)]


def straightness(offsets):
    """Each step against the mean step. A step of the wrong sign counts as a full miss."""
    if len(offsets) != CODES:
        raise CurveError(f"{len(offsets)} offsets, {CODES} expected")
    steps = [later - earlier for earlier, later in zip(offsets, offsets[1:])]
    mean = (offsets[-1] - offsets[0]) / (CODES - 1)
    if mean <= 0:
        raise CurveError(f"mean step {mean:.4f} mV: the offset must rise with the code")
    fractions = [abs(step - mean) / mean for step in steps]
    worst = max(range(len(steps)), key=lambda index: fractions[index])
    return Straightness(mean, steps[worst], worst + 1, fractions[worst])
