# ============================================================================
# test_logic.py        column logic in Icarus, d_cosim and kit cells
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
BUILD = REPO / "build" / "logic"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_CELLS = Path(PDK_ROOT) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_VERILOG = Path(PDK_ROOT) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
RTL = ["rtl/clock_gate.sv", "rtl/column_logic.sv"]

sys.path.insert(0, str(REPO / "tools"))
import logic_spice  # noqa: E402

CLOCK_PERIOD = 100e-9
FIRST_EDGE = 50.5e-9
MEASURE = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)")


def run(command, timeout, **options):
    return subprocess.run(command, cwd=REPO, capture_output=True, text=True,
                          timeout=timeout, **options)


def measurements(output):
    values = {}
    for line in output.splitlines():
        match = MEASURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def edge_index(time, largest_delay=10e-9):
    """Rising clock edge that an output change follows."""
    index = round((time - FIRST_EDGE) / CLOCK_PERIOD)
    delay = time - FIRST_EDGE - index * CLOCK_PERIOD
    assert 0 < delay < largest_delay, f"change at {time:.4e} s is {delay:.2e} s after an edge"
    return index


# ----------------------------------------------------------------------------
# Build, then start the kit-cell run
# ----------------------------------------------------------------------------
# The transistor run spends about a minute expanding the kit's device
# subcircuits, so it starts first and runs beside the other tests.
@pytest.fixture(scope="session")
def built():
    result = run(["make", "-s", "logic", f"PDK_ROOT={PDK_ROOT}"], timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return BUILD


@pytest.fixture(scope="session", autouse=True)
def cells_run(built):
    environment = dict(os.environ, PDK_ROOT=PDK_ROOT)
    process = subprocess.Popen(["ngspice", "-b", "tests/cases/logic_cells.sp"], cwd=REPO,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               env=environment)
    yield process
    if process.poll() is None:
        process.kill()
        process.communicate()


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------
def icarus(bench, tmp_path):
    image = tmp_path / "bench.vvp"
    compiled = run(["iverilog", "-g2012", "-Wall", "-o", str(image), *RTL, bench], timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    assert "warning" not in compiled.stderr.lower(), compiled.stderr
    return run(["vvp", "-n", str(image)], timeout=120)


def icarus_cells(bench, tmp_path):
    image = tmp_path / "cells.vvp"
    sources = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v",
               BUILD / "column_logic.v", bench]
    compiled = run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(image),
                    *map(str, sources)], timeout=60)
    assert compiled.returncode == 0, compiled.stderr
    return run(["vvp", "-n", str(image)], timeout=120)


def test_line_sequence_and_capture(tmp_path):
    result = icarus("tests/logic/column_logic_tb.sv", tmp_path)
    assert result.returncode == 0, result.stdout
    assert "lines 11 failures 0" in result.stdout.splitlines()


def test_synthesised_netlist(built, tmp_path):
    result = icarus_cells("tests/logic/column_logic_tb.sv", tmp_path)
    assert result.returncode == 0, result.stdout
    assert "lines 11 failures 0" in result.stdout.splitlines()


# ----------------------------------------------------------------------------
# d_cosim
# ----------------------------------------------------------------------------
def test_cosim_lines(built):
    result = run(["ngspice", "-b", "tests/cases/logic_cosim.sp"], timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    values = measurements(result.stdout)

    starts = {1: 3, 2: 1100, 3: 2200}
    offsets = {"rst_fall": 10, "clamp_fall": 30, "strobe_rise": 30, "strobe_fall": 40,
               "park_fall": 40, "probe_rise": 43, "probe_fall": 47, "convert_rise": 49,
               "convert_fall": 1073, "sel_fall": 1073, "valid_rise": 1073}
    for line, start in starts.items():
        assert edge_index(values[f"sel_rise_{line}"]) == start
        for name, offset in offsets.items():
            assert edge_index(values[f"{name}_{line}"]) - start == offset, (line, name)

    assert values["code_1"] == 501 and values["over_1"] < 0.1
    assert values["code_2"] == 1023 and values["over_2"] > 1.7
    assert values["code_3"] == 301 and values["over_3"] < 0.1


# ----------------------------------------------------------------------------
# Synthesis and kit cells
# ----------------------------------------------------------------------------
def test_flip_flop_budget(built):
    counts = {}
    for line in (built / "column_logic.counts").read_text().splitlines()[1:]:
        name, value = line.split()
        counts[name] = int(value)
    netlist = (built / "column_logic.v").read_text()
    flip_flops = len(re.findall(r"^\s*sky130_fd_sc_hd__df\w+\s", netlist, re.MULTILINE))
    assert flip_flops == counts["flip_flops"]
    assert 0 < counts["flip_flops"] <= 40
    assert counts["clock_gates"] >= 1


def test_netlist_ports(built):
    header = (built / "column_logic.spice").read_text().splitlines()
    assert header[0].startswith("* generated by tools/logic_spice.py")
    ports = header[1].split()[2:]
    expected = (["clk", "rst_n", "start"] + [f"exposure_{i}" for i in range(8)] + ["cmp_s1"]
                + [f"count_{i}" for i in range(10)]
                + ["sel", "rst", "clamp", "park", "probe", "convert", "strobe"]
                + [f"code_{i}" for i in range(10)]
                + ["valid", "over", "vdd", "vss"])
    assert ports == expected


def test_spice_writer_pin_order(tmp_path):
    result = logic_spice.main(["tests/cases/logic_small.json", str(KIT_CELLS),
                               str(tmp_path / "small.spice"), "--top", "small"])
    assert result == 0
    lines = (tmp_path / "small.spice").read_text().splitlines()
    assert lines[1] == ".subckt column_logic_cells a b_0 b_1 y vdd vss"
    assert "x1 b_0 b_1 vss vss vdd vdd y sky130_fd_sc_hd__nand2_1" in lines
    assert "x2 a vdd vss vss vdd vdd inner sky130_fd_sc_hd__nand2_1" in lines


@pytest.mark.parametrize("case", ["logic_unknown_cell.json", "logic_undriven.json", "missing.json"])
def test_spice_writer_rejects(case, tmp_path):
    result = logic_spice.main([f"tests/cases/{case}", str(KIT_CELLS),
                               str(tmp_path / "bad.spice"), "--top", "small"])
    assert result != 0
    assert not (tmp_path / "bad.spice").exists()


def test_cells_simulate(cells_run):
    output, _ = cells_run.communicate(timeout=600)
    assert cells_run.returncode == 0, output[-2000:]
    values = measurements(output)
    for name in ("sel_rise", "rst_rise", "clamp_rise", "park_rise"):
        assert edge_index(values[name], largest_delay=5e-9) == 3, name
    for name in ("probe_level", "convert_level", "strobe_level", "valid_level", "over_level",
                 "code_0_level", "code_9_level"):
        assert abs(values[name]) < 0.1, name
    assert abs(values["idle_current"]) < 5e-6
