# =============================================================================
# power.py            column power with the logic on kit cells
# =============================================================================
"""Power of the column during conversion.

The column runs one mid-scale line with its logic in d_cosim, which draws
nothing, and the logic runs alone as kit cells over a window of the
conversion that holds the capture. The logic's supply charge per clock and
its clock-pin drive over that window are added to the column's power.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tuned_column import deck
from tuned_column.deck import environment, figures

ROOT = Path(__file__).resolve().parent.parent
COLUMN_DECK = ROOT / "benches" / "power_column.sp"
LOGIC_DECK = ROOT / "benches" / "power_logic.sp"
KIT_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

CLOCK_HZ = 10e6
CONVERT_RISE_S = 4.25e-6
CONVERSION_CLOCKS = 1024

# (clocks of the conversion before the comparator fires, end of the run)
WINDOW = (20, "8.4u")
WHOLE = (600, "107.2u")


class PowerError(deck.DeckError):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
COLUMN_FIGURES = ["convert_rise", "convert_fall", "line_code", "line_valid", "column_uw"]
LOGIC_FIGURES = ["convert_rise", "window_clocks", "captured", "over_at", "logic_charge_fc", "clock_uw"]


def check_column(values):
    """The column's line must have converted: valid set and a mid-scale code."""
    clocks = (values["convert_fall"] - values["convert_rise"]) * CLOCK_HZ
    if abs(clocks - CONVERSION_CLOCKS) > 2:
        raise PowerError(f"column: conversion of {clocks:.1f} clocks, {CONVERSION_CLOCKS} expected")
    if values["line_valid"] < 0.5:
        raise PowerError("column: the line ended without valid")
    if not 100 <= values["line_code"] <= 900:
        raise PowerError(f"column: code {values['line_code']:.0f} is not mid-scale")
    if values["column_uw"] <= 0:
        raise PowerError("column: no supply power")


def check_logic(values, fire):
    """The kit-cell logic must follow the RTL's sequence and capture its count."""
    if abs(values["convert_rise"] - CONVERT_RISE_S) > 0.5 / CLOCK_HZ:
        raise PowerError(f"logic: convert rose at {values['convert_rise']:.4g} s, "
                         f"{CONVERT_RISE_S:.4g} s expected")
    if abs(values["captured"] - (fire + 1)) > 0.5:
        raise PowerError(f"logic: captured {values['captured']:.1f}, {fire + 1} expected")
    if values["over_at"] > 0.9:
        raise PowerError("logic: over set on a line in range")
    if values["logic_charge_fc"] <= 0:
        raise PowerError("logic: no supply charge")


def total_uw(column, logic, vdd):
    logic_uw = logic["logic_charge_fc"] * 1e-15 * vdd * CLOCK_HZ * 1e6
    return column["column_uw"] + logic_uw + logic["clock_uw"], logic_uw


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def project_files(root=ROOT):
    """Files of the project that the two decks read."""
    root = Path(root)
    return {"COLUMN": root / "cells" / "column.spice",
            "COSIM": root / "build" / "logic" / "column_logic_cosim.vvp",
            "LOGIC": root / "build" / "logic" / "column_logic.spice"}


def compose(folder, header, netlist, kit_cells, fire, stop, root=ROOT):
    """Texts of the column and logic decks, every file linked into folder.

    The Icarus image goes to d_cosim as ./NAME, as signoff links it, because
    sim_args is lowercased with the rest of the deck.
    """
    files = project_files(root)
    names = {"HEADER": deck.local_name(folder, header, "power_header.spice"),
             "NETLIST": deck.local_name(folder, netlist, "power_cells.spice"),
             "COLUMN": deck.local_name(folder, files["COLUMN"], "power_column_top.spice"),
             "COSIM": "./" + deck.local_name(folder, files["COSIM"], "power_cosim.vvp"),
             "CELLS": deck.local_name(folder, kit_cells, "power_kit_cells.spice"),
             "LOGIC": deck.local_name(folder, files["LOGIC"], "power_logic_cells.spice")}
    column = deck.fill(COLUMN_DECK, {key: names[key] for key in ("HEADER", "NETLIST", "COLUMN", "COSIM")})
    logic = deck.fill(LOGIC_DECK, {"HEADER": names["HEADER"], "CELLS": names["CELLS"],
                                   "LOGIC": names["LOGIC"], "FIRE": fire, "STOP": stop})
    return column, logic


def main(argv=()):
    parser = argparse.ArgumentParser(prog="python3 -m tuned_column.power")
    parser.add_argument("--whole", action="store_true",
                        help="run the kit-cell logic over the whole conversion (also when "
                             "TUNED_COLUMN_WHOLE_CONVERSION is set)")
    arguments = parser.parse_args(list(argv))
    whole = arguments.whole or bool(os.environ.get("TUNED_COLUMN_WHOLE_CONVERSION"))
    fire, stop = WHOLE if whole else WINDOW
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        kit_cells = pdk / KIT_CELLS
        for path in (header, netlist, *project_files().values(), kit_cells):
            if not path.is_file():
                raise PowerError(f"{path} is missing")
        vdd = deck.environment_number("SIGNOFF_VDD")
        folder.mkdir(parents=True, exist_ok=True)

        column_text, logic_text = compose(folder, header, netlist, kit_cells, fire, stop)
        with ThreadPoolExecutor(max_workers=2) as pool:
            column_job = pool.submit(deck.spice, folder, "power_column", column_text)
            logic_job = pool.submit(deck.spice, folder, "power_logic", logic_text)
            column = figures(column_job.result(), COLUMN_FIGURES, "column")
            logic = figures(logic_job.result(), LOGIC_FIGURES, "logic")
        check_column(column)
        check_logic(logic, fire)
        power_uw, logic_uw = total_uw(column, logic, vdd)
    except deck.DeckError as error:
        print(f"power failed: {error}", file=sys.stderr)
        return 1

    print(f"column_uw = {column['column_uw']:.4f}")
    print(f"logic_charge_fc = {logic['logic_charge_fc']:.4f}")
    print(f"logic_window_clocks = {logic['window_clocks']:.1f}")
    print(f"logic_uw = {logic_uw:.4f}")
    print(f"clock_uw = {logic['clock_uw']:.4f}")
    print(f"power_uw = {power_uw:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
