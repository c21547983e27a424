# =============================================================================
# logic.py            logic bench and reset test in Icarus
# =============================================================================
"""Self-checking bench of the column logic around the column model, and the
reset test, each on the RTL and on the synthesised kit-cell netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

from tuned_column.deck import DeckError, environment

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "clock_gate.sv", ROOT / "rtl" / "column_logic.sv"]
CELLS = ROOT / "build" / "logic" / "column_logic.v"
MODEL = ROOT / "model"
LOGIC_BENCH = ROOT / "benches" / "logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic_reset_tb.sv"

FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")


class LogicError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def counts(text, names, what):
    """Whole-number figures printed as 'name = N'; each must appear once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError(f"{what}: {name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{what}: {name} is not a count ({value!r})")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"{what}: no {', '.join(missing)} printed, the run did not finish")
    return found


def judged(text, returncode, figure, what):
    """The run's figure, from a run that either passed or failed on that figure."""
    values = counts(text, [figure], what)
    if returncode != 0 and values[figure] == 0:
        raise LogicError(f"{what}: vvp exited with {returncode} but reported no {figure}")
    return values


# -----------------------------------------------------------------------------
# Icarus runs
# -----------------------------------------------------------------------------
def sources(view, kit_verilog):
    if view == "rtl":
        return [*RTL]
    if view == "cells":
        return [kit_verilog / "primitives.v", kit_verilog / "sky130_fd_sc_hd.v", CELLS]
    raise LogicError(f"unknown view {view!r}")


def simulate(folder, name, files, defines=()):
    for path in files:
        if not Path(path).is_file():
            raise LogicError(f"{path} is missing")
    image = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(image), *map(str, files)],
                              capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"{name}: iverilog exited with {compiled.returncode}, "
                         f"see {folder / name}.compile.log")
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    return done.stdout, done.returncode


def run_view(folder, view, kit_verilog):
    defines = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"] if view == "cells" else []
    logic_files = sources(view, kit_verilog)
    model_files = sorted(MODEL.glob("*.sv"))
    if not model_files:
        raise LogicError(f"{MODEL}: no model source")

    text, code = simulate(folder, f"logic_{view}", [*logic_files, *model_files, LOGIC_BENCH], defines)
    bench = judged(text, code, "failures", f"logic bench on the {view}")
    bench.update(counts(text, ["lines"], f"logic bench on the {view}"))
    text, code = simulate(folder, f"reset_{view}", [*logic_files, RESET_BENCH], defines)
    reset = judged(text, code, "unknown_outputs", f"reset test on the {view}")
    return bench["failures"], bench["lines"], reset["unknown_outputs"]


def main(argv=()):
    if argv:
        print("usage: python3 -m tuned_column.logic", file=sys.stderr)
        return 2
    try:
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        kit_verilog = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
        folder.mkdir(parents=True, exist_ok=True)
        results = {view: run_view(folder, view, kit_verilog) for view in ("rtl", "cells")}
    except (LogicError, DeckError) as error:
        print(f"logic failed: {error}", file=sys.stderr)
        return 1

    for view, (failures, lines, unknown) in results.items():
        print(f"failures_{view} = {failures}")
        print(f"lines_{view} = {lines}")
        print(f"unknown_outputs_{view} = {unknown}")
    print(f"failures = {sum(result[0] for result in results.values())}")
    print(f"unknown_outputs = {sum(result[2] for result in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
