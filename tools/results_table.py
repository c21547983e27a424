#!/usr/bin/env python3
# ============================================================================
# results_table.py    row figures of signoff runs side by side
# ============================================================================

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tuned_column import revision  # noqa: E402

AGGREGATE = re.compile(r"^(?P<corner>[\w-]+), (?P<what>.+)$")
SAMPLE    = re.compile(r"^(?P<corner>[\w-]+) sample (?P<number>\d+)$")
CORNER    = re.compile(r"^[\w-]+$")


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Configuration rows
# ----------------------------------------------------------------------------
def config_rows(path, root):
    """Rows of a configuration and its includes, by name, in order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    rows = {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows.update(config_rows(Path(root) / include, root))
    for spec in data.get("spec", []):
        if "name" not in spec:
            raise TableError(f"{path}: a spec row has no name")
        rows[spec["name"]] = spec
    return rows


def own_rows(path):
    """Names of the rows that one file defines, without its includes."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    return {spec.get("name") for spec in data.get("spec", [])}


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = ", ".join(parts) if parts else "reported"
    if spec.get("statistic"):
        text = f"{spec['statistic']} {text}"
    if spec.get("stretch"):
        text += " (stretch)"
    return text


# ----------------------------------------------------------------------------
# Run figures
# ----------------------------------------------------------------------------
def spec_folder(folder):
    folder = Path(folder)
    return folder if (folder / "values.csv").is_file() else folder / "spec"


def run_values(folder):
    """{row: {corner: text}} from one run's values.csv."""
    path = spec_folder(folder) / "values.csv"
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    if not records or set(records[0]) < {"row", "where", "value"}:
        raise TableError(f"{path}: no row, where and value columns")

    singles, samples = {}, {}
    for record in records:
        row, where, text = record["row"], record["where"], record["value"]
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise TableError(f"{path}: {row} at {where}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: {row} at {where} is not finite")
        if match := SAMPLE.match(where):
            samples.setdefault(row, {}).setdefault(match["corner"], []).append(value)
        elif match := AGGREGATE.match(where):
            singles.setdefault(row, {})[match["corner"]] = value
        elif CORNER.match(where):
            singles.setdefault(row, {})[where] = value
        else:
            raise TableError(f"{path}: {row}: unread place {where!r}")

    values = {}
    for row, corners in singles.items():
        values.setdefault(row, {}).update({corner: figure(value) for corner, value in corners.items()})
    for row, corners in samples.items():
        for corner, numbers in corners.items():
            values.setdefault(row, {})[corner] = f"{figure(min(numbers))} to {figure(max(numbers))}"
    return values


def figure(value):
    return f"{value:.4g}"


def merged_values(folders):
    values = {}
    for folder in folders:
        for row, corners in run_values(folder).items():
            values.setdefault(row, {}).update(corners)
    return values


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
def table_rows(rows, runs, corners, about=False):
    """Head and one list of cells a row, each run's figure at each corner."""
    names = [name for name in rows if any(name in values for _, values in runs)]
    if not names:
        raise TableError("no row of the configuration has a figure in these runs")
    heads = [f"{corner} ({label})" if len(runs) > 1 else corner for label, _ in runs for corner in corners]
    lines = [["Row", *(["Meaning"] if about else []), "Limit", "Unit", *heads]]
    for name in names:
        spec = rows[name]
        cells = [values.get(name, {}).get(corner, "not run") for _, values in runs for corner in corners]
        meaning = [spec.get("about", "")] if about else []
        lines.append([name, *meaning, limit_text(spec), spec.get("unit", ""), *cells])
    return lines


def table(rows, runs, corners):
    """Markdown table: one line a row, each run's figure at each corner."""
    lines = table_rows(rows, runs, corners)
    text = ["| " + " | ".join(lines[0]) + " |", "|" + "---|" * len(lines[0])]
    text += ["| " + " | ".join(line) + " |" for line in lines[1:]]
    return "\n".join(text) + "\n"


def write_csv(path, rows, runs, corners, generator):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by tools/results_table.py from {generator}. Do not edit.\n")
        csv.writer(handle, lineterminator="\n").writerows(table_rows(rows, runs, corners))


def write_rst(path, rows, runs, corners, generator):
    """List-table for a datasheet's include directive, with each row's meaning."""
    lines = table_rows(rows, runs, corners, about=True)
    text = [f".. Generated by tools/results_table.py from {generator}. Do not edit.", "",
            ".. list-table::", "   :header-rows: 1", ""]
    for line in lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    Path(path).write_text("\n".join(text) + "\n")


def run_argument(text):
    label, _, folders = text.partition("=")
    if not label or not folders:
        raise argparse.ArgumentTypeError(f"{text!r}: LABEL=FOLDER[,FOLDER...] expected")
    return label, folders.split(",")


def main(argv):
    parser = argparse.ArgumentParser(prog="results_table.py")
    parser.add_argument("config", help="configuration whose rows are listed")
    parser.add_argument("--run", type=run_argument, action="append", required=True,
                        help="LABEL=FOLDER[,FOLDER...], signoff output folders")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--root", default=".", help="project root for includes")
    parser.add_argument("--out", help="markdown file to write (default: standard output)")
    parser.add_argument("--csv", help="CSV file to write as well, for a datasheet table")
    parser.add_argument("--rst", help="reStructuredText list-table to write as well")
    parser.add_argument("--only-from", help="list only the rows that this file defines")
    parser.add_argument("--except-from", help="leave out the rows that this file defines")
    parser.add_argument("--revision", action="append", required=True,
                        help="revision that the runs were made from, once for each run")
    arguments = parser.parse_args(argv)
    corners = [corner for corner in arguments.corners.split(",") if corner]
    try:
        if len(arguments.revision) != len(arguments.run):
            raise TableError(f"{len(arguments.revision)} revisions for {len(arguments.run)} runs")
        made = ", ".join(f"{label} at revision {revision.checked(named)}"
                         for (label, _), named in zip(arguments.run, arguments.revision))
        rows = config_rows(arguments.config, arguments.root)
        if arguments.only_from:
            names = own_rows(arguments.only_from)
            rows = {name: spec for name, spec in rows.items() if name in names}
        if arguments.except_from:
            names = own_rows(arguments.except_from)
            rows = {name: spec for name, spec in rows.items() if name not in names}
        runs = [(label, merged_values(folders)) for label, folders in arguments.run]
        text = table(rows, runs, corners)
        folders = ", ".join(folder for _, group in arguments.run for folder in group) + f" ({made})"
        if arguments.csv:
            write_csv(arguments.csv, rows, runs, corners, folders)
        if arguments.rst:
            write_rst(arguments.rst, rows, runs, corners, folders)
    except (OSError, TableError, revision.RevisionError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    if arguments.out:
        Path(arguments.out).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
