# =============================================================================
# flow.py             column logic through the stock OpenROAD flow
# =============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "column_logic.sdc"
CORNER_SCRIPT = FLOW / "corner.tcl"

DESIGN = "column_logic"
PLATFORM = "sky130hd"
VARIANT = "base"
NUM_CORES = 2

# (Liberty file, extraction rules, power reported)
CORNERS = {
    "slow":    ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max", False),
    "fast":    ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min", False),
    "typical": ("sky130_fd_sc_hd__tt_025C_1v80.lib", "nom", True),
}
TIMED_CORNERS = ("slow", "fast")


class FlowError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Report reading
# -----------------------------------------------------------------------------
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number ({text!r})") from None
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise FlowError(f"{what} is not finite ({text}), so no path was timed")
    return value


def section(text, name):
    """Lines between 'NAME begin' and 'NAME end', which must both be there once."""
    lines = text.splitlines()
    begins = [index for index, line in enumerate(lines) if line.strip() == f"{name} begin"]
    ends = [index for index, line in enumerate(lines) if line.strip() == f"{name} end"]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise FlowError(f"the {name} section is missing or broken")
    return lines[begins[0] + 1:ends[0]]


def worst_slack(text, side):
    """The value of 'worst slack max|min X' from report_worst_slack."""
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
    return number(found[0], f"worst slack {side}")


def constraint_warnings(text):
    """Lines printed by check_setup, each one a hole in the constraints."""
    return [line.strip() for line in section(text, "check_setup") if line.strip()]


def electrical_violations(text):
    """Slew, capacitance, fanout and pulse-width violators of report_check_types."""
    count = 0
    for line in section(text, "electrical"):
        if line.rstrip().endswith("(VIOLATED)"):
            count += 1
    return count


def antenna_violations(text):
    """Net and pin violations of check_antennas."""
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", text)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError("check_antennas printed no single net and pin count")
    return int(nets[0]), int(pins[0])


def logic_cells(text):
    found = re.findall(r"^logic cells (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("the logic cell count is missing")
    return int(found[0])


def design_area(text):
    found = re.findall(rf"^Design area ({NUMBER}) um\^2", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("report_design_area printed no single area")
    return number(found[0], "design area")


def power_uw(text, group):
    """One group's row of report_power (Total, Clock and so on), in uW."""
    rows = re.findall(rf"^{group}\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%\s*$",
                      text, re.MULTILINE)
    if len(rows) != 1:
        raise FlowError(f"expected one {group} row from report_power, found {len(rows)}")
    internal, switching, leakage, total = (number(value, "power") for value in rows[0])
    if total < 0 or abs(internal + switching + leakage - total) > 0.01 * total + 1e-12:
        raise FlowError(f"report_power's {group} row does not add up ({', '.join(rows[0])})")
    return total * 1e6


def router_violations(report, log):
    """Violations in the detailed router's report, checked against its last count in the log."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"unparsed line in the router's report: {line.strip()!r}")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the router's log holds no violation count")
    if int(counts[-1]) != count:
        raise FlowError(f"the router's report lists {count} violations and its log {counts[-1]}")
    return count


def corner_figures(text, power=False):
    figures = {
        "setup_slack_ns": worst_slack(text, "max"),
        "hold_slack_ns": worst_slack(text, "min"),
        "electrical": electrical_violations(text),
        "cells": logic_cells(text),
        "area_um2": design_area(text),
    }
    figures["antenna_nets"], figures["antenna_pins"] = antenna_violations(text)
    warnings = constraint_warnings(text)
    if warnings:
        raise FlowError("check_setup found holes in the constraints: " + "; ".join(warnings[:5]))
    if power:
        figures["power_uw"] = power_uw(text, "Total")
        figures["clock_power_uw"] = power_uw(text, "Clock")
        if figures["power_uw"] <= 0:
            raise FlowError("report_power gives no power")
    return figures


def worst(corners, name):
    """The least of a figure over the timed corners, which must all be there."""
    missing = [corner for corner in TIMED_CORNERS if corner not in corners]
    if missing:
        raise FlowError(f"no timing at the {', '.join(missing)} corner")
    return min(corners[corner][name] for corner in TIMED_CORNERS)


def violations(corners, drc):
    """Router DRC, antenna nets, and the electrical violators at the worse corner."""
    missing = [corner for corner in TIMED_CORNERS if corner not in corners]
    if missing:
        raise FlowError(f"no checks at the {', '.join(missing)} corner")
    electrical = max(corners[corner]["electrical"] for corner in TIMED_CORNERS)
    antenna = max(corners[corner]["antenna_nets"] for corner in TIMED_CORNERS)
    return drc + antenna + electrical


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def run_flow(work, log):
    flow_home = Path(environment("FLOW_HOME"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"{flow_home} holds no ORFS Makefile")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={NUM_CORES}", "finish"]
    # Yosys's abc can hang under a long TMPDIR.
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT,
                              env={**os.environ, "TMPDIR": "/tmp"})
    if done.returncode != 0:
        raise FlowError(f"the flow exited with {done.returncode}, see {log}")


def run_corner(folder, corner, odb, pdk):
    liberty, extraction, power = CORNERS[corner]
    path = pdk / "libs.ref/sky130_fd_sc_hd/lib" / liberty
    rules = pdk / f"libs.tech/openlane/rules.openrcx.sky130A.{extraction}.calibre"
    for needed in (path, rules):
        if not needed.is_file():
            raise FlowError(f"{needed} is missing")
    settings = {"COLUMN_LIBERTY": str(path), "COLUMN_ODB": str(odb), "COLUMN_RCX": str(rules),
                "COLUMN_SPEF": str(folder / f"corner_{corner}.spef"),
                "COLUMN_SDC": str(SDC), "COLUMN_POWER": "1" if power else "0"}
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(CORNER_SCRIPT)],
                          cwd=folder, capture_output=True, text=True, env={**os.environ, **settings})
    log = folder / f"corner_{corner}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"openroad at the {corner} corner exited with {done.returncode}, see {log}")
    return corner_figures(done.stdout, power)


def main(argv=()):
    parser = argparse.ArgumentParser(prog="python3 -m tuned_column.flow")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(list(argv))
    try:
        folder = Path(arguments.folder or environment("SIGNOFF_DIR")).resolve()
        pdk = Path(environment("PDK_ROOT")) / "sky130A"
        for tool in ("make", "yosys", "openroad", "klayout"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on the path")
        folder.mkdir(parents=True, exist_ok=True)

        work = folder / "orfs"
        run_flow(work, folder / "orfs.log")
        results = work / "results" / PLATFORM / DESIGN / VARIANT
        reports = work / "reports" / PLATFORM / DESIGN / VARIANT
        logs = work / "logs" / PLATFORM / DESIGN / VARIANT
        odb = results / "6_final.odb"
        drc_report, route_log = reports / "5_route_drc.rpt", logs / "5_2_route.log"
        for path in (odb, drc_report, route_log):
            if not path.is_file():
                raise FlowError(f"the flow left no {path}")

        drc = router_violations(drc_report.read_text(), route_log.read_text())
        corners = {corner: run_corner(folder, corner, odb, pdk) for corner in CORNERS}
        setup = worst(corners, "setup_slack_ns")
        hold = worst(corners, "hold_slack_ns")
        total = violations(corners, drc)
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {total}")
    for corner in TIMED_CORNERS:
        print(f"setup_slack_{corner}_ns = {corners[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {corners[corner]['hold_slack_ns']:.4f}")
        print(f"electrical_{corner} = {corners[corner]['electrical']}")
    print(f"drc_violations = {drc}")
    print(f"antenna_nets = {max(corners[corner]['antenna_nets'] for corner in TIMED_CORNERS)}")
    print(f"antenna_pins = {max(corners[corner]['antenna_pins'] for corner in TIMED_CORNERS)}")
    print(f"cells = {corners['typical']['cells']}")
    print(f"area_um2 = {corners['typical']['area_um2']:.1f}")
    print(f"power_uw = {corners['typical']['power_uw']:.4f}")
    print(f"clock_power_uw = {corners['typical']['clock_power_uw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
