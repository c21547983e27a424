#!/usr/bin/env python3
# ============================================================================
# transfer.py          transfer, DNL, INL and code spread records
# ============================================================================

import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tuned_column import revision  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
EXPOSURE_S = 10e-6
PD_CAP_F = 5e-15
FULL_CODE = 1023

SOURCE = ("# from the real-number model (model/*.sv) with the column logic's RTL, its parameters\n"
          "# fitted by the model bench to block runs on the extracted pixel, trim array and comparator")


class TransferError(ValueError):
    """A record that can't be used."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise TransferError(f"{path}: no such file")
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != columns:
            raise TransferError(f"{path}: header {reader.fieldnames}, expected {columns}")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                values = [float(row[name]) for name in columns]
            except (TypeError, ValueError):
                raise TransferError(f"{path}:{number}: not a row of numbers") from None
            if not all(math.isfinite(value) for value in values):
                raise TransferError(f"{path}:{number}: value is not finite")
            rows.append(values)
    if not rows:
        raise TransferError(f"{path}: no rows")
    return np.array(rows).T


def one(folder, pattern):
    found = sorted(Path(folder).glob(f"**/{pattern}"))
    if len(found) != 1:
        raise TransferError(f"{folder}: {len(found)} files named {pattern}, one expected")
    return found[0]


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------
def code_edges(light, column, code):
    """Lower edge of every code read after the first, as (code, light, column).

    The edge lies midway between the last line below the code and the first
    line at or above it. Codes that are never read get no edge.
    """
    light = np.asarray(light, dtype=float)
    column = np.asarray(column, dtype=float)
    code = np.asarray(code, dtype=int)
    if np.any(np.diff(light) <= 0):
        raise TransferError("light does not rise from line to line")
    if np.any(np.diff(code) < 0):
        raise TransferError("code falls as the light rises")
    edges = []
    for index in range(1, len(code)):
        if code[index] != code[index - 1] and code[index] < FULL_CODE:
            edges.append((int(code[index]),
                          0.5 * (light[index] + light[index - 1]),
                          0.5 * (column[index] + column[index - 1])))
    if len(edges) < 3:
        raise TransferError(f"{len(edges)} code edges in the sweep, too few")
    return edges


def linearity(edges):
    """LSB, DNL and INL of code against light, from the end points.

    A missing code has zero width, so it reads as a DNL of -1.
    """
    codes = np.array([edge[0] for edge in edges])
    light = np.array([edge[1] for edge in edges])
    full = np.arange(codes[0], codes[-1] + 1)
    # a code never read shares its edge with the next one read
    positions = np.searchsorted(codes, full)
    edge_light = light[positions]
    lsb = (edge_light[-1] - edge_light[0]) / (full[-1] - full[0])
    if lsb <= 0:
        raise TransferError("the code edges do not rise with light")
    dnl = np.diff(edge_light) / lsb - 1.0
    inl = (edge_light - (edge_light[0] + (full - full[0]) * lsb)) / lsb
    return lsb, dnl, inl


def top_code(code, over):
    """Highest code that a line of the sweep reads without over."""
    code = np.asarray(code, dtype=int)
    over = np.asarray(over, dtype=float)
    if code.shape != over.shape:
        raise TransferError(f"{code.size} codes against {over.size} over flags")
    if np.any((over != 0) & (over != 1)):
        raise TransferError("an over flag is neither 0 nor 1")
    kept = code[over == 0]
    if kept.size == 0:
        raise TransferError("no line of the sweep ends without over")
    return int(kept.max())


def light_mv(current_a):
    return 1e3 * current_a * EXPOSURE_S / PD_CAP_F


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(runs, record_folder, made_from):
    runs, record_folder = Path(runs), Path(record_folder)
    made = f"# made from revision {revision.checked(made_from)}"
    transfer = ["# generated by tools/transfer.py from the model bench runs of make transfer", SOURCE, made,
                "corner,code,light_mv,column_mv"]
    summary = ["# generated by tools/transfer.py from the model bench runs of make transfer", SOURCE, made,
               "# DNL and INL of code against light from the end points, spread over mismatch samples",
               "# top_code is the highest code that a line of the sweep reads without over",
               "corner,lsb_mv,dnl_min_lsb,dnl_max_lsb,inl_min_lsb,inl_max_lsb,top_code,mid_code,"
               "spread_sigma_lsb,spread_min,spread_max,samples"]
    spread = ["# generated by tools/transfer.py from the model bench runs of make transfer", SOURCE, made,
              "# mid-scale line at the trimmed offset code, readout and reset noise included",
              "corner,sample,code"]

    for corner in CORNERS:
        folder = runs / corner
        current, column, code, over = read_rows(one(folder, "transfer_lines.csv"),
                                                ["photocurrent_a", "column_step_v", "code", "over"])
        top = top_code(code, over)
        edges = code_edges(light_mv(current), 1e3 * column, code)
        for value, light, step in edges:
            transfer.append(f"{corner},{value},{light:.4f},{step:.4f}")
        lsb, dnl, inl = linearity(edges)

        # sample 0 is the nominal run
        found = sorted(folder.glob("**/mid_code.csv"))
        codes = {}
        for path in found:
            number, value = read_rows(path, ["sample", "code"])
            if int(number[0]) in codes:
                raise TransferError(f"{corner}: sample {int(number[0])} is recorded twice")
            codes[int(number[0])] = int(value[0])
        if 0 not in codes:
            raise TransferError(f"{folder}: no nominal mid-scale line")
        mid = codes.pop(0)
        if not codes:
            raise TransferError(f"{folder}: no sample records")
        samples = sorted(codes.items())
        for number, value in samples:
            spread.append(f"{corner},{number},{value}")
        values = np.array([value for _, value in samples], dtype=float)
        summary.append(f"{corner},{lsb:.4f},{dnl.min():.3f},{dnl.max():.3f},{inl.min():.3f},{inl.max():.3f},"
                       f"{top},{mid},{values.std(ddof=1) if len(values) > 1 else 0.0:.3f},"
                       f"{int(values.min())},{int(values.max())},{len(values)}")
        print(f"{corner}: {len(edges)} edges, LSB {lsb:.4f} mV of light, DNL {dnl.min():.2f} to {dnl.max():.2f}, "
              f"INL {inl.min():.2f} to {inl.max():.2f}, top code {top}, mid code {mid}, spread sigma "
              f"{values.std(ddof=1) if len(values) > 1 else 0.0:.2f} over {len(values)} samples")

    record_folder.mkdir(parents=True, exist_ok=True)
    (record_folder / "transfer.csv").write_text("\n".join(transfer) + "\n")
    (record_folder / "transfer_summary.csv").write_text("\n".join(summary) + "\n")
    (record_folder / "code_spread.csv").write_text("\n".join(spread) + "\n")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: tools/transfer.py RUN_FOLDER RECORD_FOLDER REVISION", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(*sys.argv[1:]))
    except (TransferError, revision.RevisionError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        sys.exit(1)
