# ============================================================================
# records.py          datasheet records, from run folders and back
# ============================================================================

import csv
import math
import re
import tomllib
from pathlib import Path

from tuned_column.trim import BIAS_CODES, OFFSET_CODES

CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = 30

OFFSET_FIELDS   = ("corner", "sample", "untrimmed_mv", "trimmed_mv", "offset_code", "bias_code", "bias_error_pct")
NOISE_FIELDS    = ("corner", "column_uv", "clamp_uv", "comparator_uv", "readout_uv", "reset_uv")
TRANSFER_FIELDS = ("corner", "code", "light_mv", "column_mv")

# record field        printed by the trim bench
TRIM_FIGURES = {
    "untrimmed_mv":   "offset_untrimmed_mv",
    "trimmed_mv":     "offset_trimmed_mv",
    "offset_code":    "offset_code",
    "bias_code":      "bias_code",
    "bias_error_pct": "bias_error_pct",
}

CONVERTER_CODES = 1024

# The readout figure is the root sum of squares of its three parts, printed
# to six digits, so a larger gap means a swapped or garbled column.
NOISE_TOLERANCE = 1e-3

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")


class RecordError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RecordError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: not finite: {text!r}")
    return value


def whole(text, where, count):
    try:
        value = int(text)
    except (TypeError, ValueError):
        raise RecordError(f"{where}: not a whole number: {text!r}") from None
    if not 0 <= value < count:
        raise RecordError(f"{where}: {value} outside 0 to {count - 1}")
    return value


def magnitude(text, where):
    value = number(text, where)
    if value < 0:
        raise RecordError(f"{where}: negative magnitude {value}")
    return value


def positive(text, where):
    value = number(text, where)
    if value <= 0:
        raise RecordError(f"{where}: {value} is not positive")
    return value


def check_offset(row, where):
    return {
        "untrimmed_mv":   number(row["untrimmed_mv"], f"{where}: untrimmed_mv"),
        "trimmed_mv":     magnitude(row["trimmed_mv"], f"{where}: trimmed_mv"),
        "offset_code":    whole(row["offset_code"], f"{where}: offset_code", OFFSET_CODES),
        "bias_code":      whole(row["bias_code"], f"{where}: bias_code", BIAS_CODES),
        "bias_error_pct": magnitude(row["bias_error_pct"], f"{where}: bias_error_pct"),
    }


def check_noise(row, where):
    values = {name: positive(row[name], f"{where}: {name}") for name in NOISE_FIELDS[1:]}
    parts = math.sqrt(sum(values[name] ** 2 for name in ("column_uv", "clamp_uv", "comparator_uv")))
    if abs(parts - values["readout_uv"]) > NOISE_TOLERANCE * values["readout_uv"]:
        raise RecordError(f"{where}: readout_uv {values['readout_uv']} is not the root sum of squares "
                          f"of its parts ({parts:.6g})")
    return values


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def figures(path, names):
    """The named figures of a 'name = value' log, each given exactly once."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise RecordError(f"{path}: {name} given twice")
        found[name] = match.group(2)
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return found


def trim_run(folder):
    printed = figures(Path(folder) / "command.log", list(TRIM_FIGURES.values()))
    row = {field: printed[name] for field, name in TRIM_FIGURES.items()}
    return check_offset(row, Path(folder) / "command.log")


def sample_folders(trim, corner):
    """Sample number and folder of every mismatch run of a corner."""
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = {}
    for folder in trim.iterdir() if trim.is_dir() else ():
        match = pattern.match(folder.name)
        if match and folder.is_dir():
            found[int(match.group(1))] = folder
    return found


def offset_rows(out, corners=CORNERS, samples=SAMPLES):
    """Rows of the offset record from the trim runs under a signoff output folder."""
    trim = Path(out) / "spec" / "trim"
    if not trim.is_dir():
        raise RecordError(f"{trim}: no trim runs")
    rows = []
    for corner in corners:
        nominal = trim / corner
        if not nominal.is_dir():
            raise RecordError(f"{nominal}: no nominal run of corner {corner}")
        found = sample_folders(trim, corner)
        expected = set(range(1, samples + 1))
        missing, extra = sorted(expected - set(found)), sorted(set(found) - expected)
        if missing or extra:
            raise RecordError(f"{trim}: {len(found)} sample folders of {corner}, {samples} expected"
                              + (f", missing {corner}_sample_{missing[0]}" if missing else "")
                              + (f", extra {corner}_sample_{extra[0]}" if extra else ""))
        folders = [(0, nominal)] + sorted(found.items())
        for sample, folder in folders:
            rows.append({"corner": corner, "sample": sample, **trim_run(folder)})
    return rows


def noise_rows(out, corners=CORNERS):
    """Rows of the noise record from the noise runs' post output, nominal devices."""
    rows = []
    for corner in corners:
        log = Path(out) / "spec" / "noise" / corner / "post.log"
        printed = figures(log, NOISE_FIELDS[1:])
        rows.append({"corner": corner, **check_noise(printed, log)})
    return rows


# ----------------------------------------------------------------------------
# Record files
# ----------------------------------------------------------------------------

def text(comments, fields, rows, formats):
    lines = [f"# {comment}" for comment in comments]
    lines.append(",".join(fields))
    for row in rows:
        lines.append(",".join(format(row[field], formats.get(field, "")) for field in fields))
    return "\n".join(lines) + "\n"


def read(path, fields):
    """Rows of a record as dicts of strings, after its '#' lines and its header."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    table = list(csv.reader(lines))
    if not table:
        raise RecordError(f"{path}: no header")
    header = [name.strip() for name in table[0]]
    missing = [name for name in fields if name not in header]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, row in enumerate(table[1:], 2):
        if not row:
            continue
        if len(row) != len(header):
            raise RecordError(f"{path}: row {number} has {len(row)} values, {len(header)} expected")
        rows.append(dict(zip(header, (value.strip() for value in row)), where=f"{path}: row {number}"))
    return rows


def by_corner(path, rows, corners):
    grouped = {corner: [] for corner in corners}
    for row in rows:
        if row["corner"] not in grouped:
            raise RecordError(f"{row['where']}: corner {row['corner']!r} not expected")
        grouped[row["corner"]].append(row)
    missing = [corner for corner in corners if not grouped[corner]]
    if missing:
        raise RecordError(f"{path}: no rows of {', '.join(missing)}")
    return grouped


def offset_record(path, corners=CORNERS):
    """Per corner, the mismatch samples as (sample, values) sorted by sample, nominal left out."""
    grouped = by_corner(path, read(path, OFFSET_FIELDS), corners)
    result, counts = {}, set()
    for corner, rows in grouped.items():
        samples = {}
        for row in rows:
            sample = whole(row["sample"], f"{row['where']}: sample", 10 ** 6)
            if sample in samples:
                raise RecordError(f"{row['where']}: sample {sample} of {corner} given twice")
            samples[sample] = check_offset(row, row["where"])
        if sorted(samples) != list(range(len(samples))) or len(samples) < 2:
            raise RecordError(f"{path}: samples of {corner} must run from 0 (nominal) to the count")
        counts.add(len(samples) - 1)
        result[corner] = [(sample, samples[sample]) for sample in sorted(samples) if sample > 0]
    if len(counts) != 1:
        raise RecordError(f"{path}: corners hold different counts of samples {sorted(counts)}")
    return result


def noise_record(path, corners=CORNERS):
    grouped = by_corner(path, read(path, NOISE_FIELDS), corners)
    result = {}
    for corner, rows in grouped.items():
        if len(rows) != 1:
            raise RecordError(f"{path}: {len(rows)} rows of {corner}, one expected")
        result[corner] = check_noise(rows[0], rows[0]["where"])
    return result


def transfer_record(path, corners=CORNERS):
    """Per corner, (codes, light_mv, column_mv) lists sorted by code."""
    grouped = by_corner(path, read(path, TRANSFER_FIELDS), corners)
    result = {}
    for corner, rows in grouped.items():
        points = {}
        for row in rows:
            code = whole(row["code"], f"{row['where']}: code", CONVERTER_CODES)
            if code in points:
                raise RecordError(f"{row['where']}: code {code} of {corner} given twice")
            points[code] = (number(row["light_mv"], f"{row['where']}: light_mv"),
                            number(row["column_mv"], f"{row['where']}: column_mv"))
        if len(points) < 3:
            raise RecordError(f"{path}: {len(points)} codes of {corner}, at least 3 expected")
        codes = sorted(points)
        light = [points[code][0] for code in codes]
        if any(later <= earlier for earlier, later in zip(light, light[1:])):
            raise RecordError(f"{path}: light of {corner} does not rise with the code")
        result[corner] = (codes, light, [points[code][1] for code in codes])
    return result


def limit(path, name):
    """The max of a locked row of the specification."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1 or not isinstance(found[0].get("max"), (int, float)):
        raise RecordError(f"{path}: no single row {name} with a max")
    return float(found[0]["max"])


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

def residual(light, codes):
    """Code minus the least-squares straight line of code against light, in LSB."""
    if len(light) != len(codes) or len(light) < 3:
        raise RecordError(f"{len(light)} light values and {len(codes)} codes, at least 3 pairs expected")
    count = len(light)
    light_mean = sum(light) / count
    code_mean = sum(codes) / count
    spread = sum((value - light_mean) ** 2 for value in light)
    if spread <= 0:
        raise RecordError("light does not vary")
    slope = sum((x - light_mean) * (y - code_mean) for x, y in zip(light, codes)) / spread
    return [y - code_mean - slope * (x - light_mean) for x, y in zip(light, codes)]


def peak(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)
