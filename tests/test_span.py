# ============================================================================
# test_span.py        linear swing and reset leakage measurement
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tuned_column import span

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def write_record(folder, photodiode, column):
    folder.mkdir(parents=True, exist_ok=True)
    time = np.arange(len(photodiode)) * 20e-9
    rows = ["time v(pd) v(col)"]
    rows += [f"{t:.7e} {x:.7e} {y:.7e}" for t, x, y in zip(time, photodiode, column)]
    (folder / "linearity.dat").write_text("\n".join(rows) + "\n")
    (folder / "leak.dat").write_text("v-sweep leak\n-0.5 1e-12\n1.0 1e-12\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_clip_case_from_file():
    # follows 0.8 * pd down to pd = 0.3 V, then flat
    swing, leak = span.measure(CASES / "span_clip")
    assert swing == pytest.approx(0.24, abs=1e-9)
    # leak.dat falls from 4 pA at 0 V to 1 pA at 0.5 V, read at pd = 0.3 V
    assert leak == pytest.approx(2.2, abs=1e-6)


def test_quadratic_bend():
    # y = u + 0.1 u^2 over u from the reset level. A line fitted to u^2 on
    # [0, L] leaves L^2 / 6 at its ends, so 0.1 L^2 / 6 = 0.01 (L + 0.1 L^2)
    # gives L = 0.06 / (0.1 * 0.94) and a span of L + 0.1 L^2.
    distance = np.linspace(0.0, 1.0, 4001)
    photodiode = 0.6 - distance
    column = 0.9 - (distance + 0.1 * distance**2)
    length = 0.06 / (0.1 * 0.94)
    expected = length + 0.1 * length**2
    swing, _ = span.linear_window(photodiode, column)
    assert swing == pytest.approx(expected, rel=0.005)
    assert swing == pytest.approx(0.6787, abs=0.004)


def test_rising_record():
    # column rising from its reset level, clipped 0.32 V up
    photodiode = np.linspace(0.6, 0.0, 601)
    column = 0.2 + 0.8 * np.minimum(0.6 - photodiode, 0.4)
    swing, end = span.linear_window(photodiode, column)
    assert swing == pytest.approx(0.32, abs=1e-9)
    assert photodiode[end] == pytest.approx(0.2, abs=1e-9)


def test_falling_record_is_not_doubled():
    photodiode = np.linspace(0.6, 0.0, 601)
    column = 0.7 - 0.8 * np.minimum(0.6 - photodiode, 0.4)
    swing, _ = span.linear_window(photodiode, column)
    assert swing == pytest.approx(0.32, abs=1e-9)


# ----------------------------------------------------------------------------
# The worst residual decides, whichever bend comes first
# ----------------------------------------------------------------------------

def bumped_record(first_mv, second_mv):
    # a straight 0.4 V line with one-sample bumps at 0.05 V and 0.35 V
    photodiode = np.linspace(0.6, 0.2, 2001)
    column = 0.7 - (0.6 - photodiode)
    column[250] += first_mv * 1e-3
    column[1750] += second_mv * 1e-3
    return photodiode, column


def test_small_bump_then_large():
    # 2 mV passes from 0.2 V of span, the 5 mV bump at 0.35 V never does
    swing, _ = span.linear_window(*bumped_record(2.0, 5.0))
    assert swing == pytest.approx(0.35 - 0.0002, abs=1e-6)


def test_large_bump_then_small():
    # 5 mV at 0.05 V spoils every window that reaches it
    swing, _ = span.linear_window(*bumped_record(5.0, 2.0))
    assert swing == pytest.approx(0.05 - 0.0002, abs=1e-6)


# ----------------------------------------------------------------------------
# Leakage floor
# ----------------------------------------------------------------------------

def test_floor_capped_at_full_scale():
    column = np.linspace(0.8, 0.1, 701)
    assert span.floor_index(column, 700) == 502
    assert span.floor_index(column, 300) == 300


def test_leak_outside_sweep_fails():
    with pytest.raises(span.SpanError, match="outside"):
        span.leak_at(-0.3, np.array([0.0, 0.7]), np.array([1e-12, 1e-13]))


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_folder(tmp_path):
    with pytest.raises(span.SpanError, match="no such file"):
        span.measure(tmp_path / "absent")


def test_empty_record():
    with pytest.raises(span.SpanError, match="too few"):
        span.measure(CASES / "span_empty")


def test_garbled_record():
    with pytest.raises(span.SpanError, match="linearity.dat:5"):
        span.measure(CASES / "span_garbled")


def test_text_in_body(tmp_path):
    write_record(tmp_path, [0.6, 0.5, 0.4, 0.3], [0.7, 0.6, 0.5, 0.4])
    path = tmp_path / "linearity.dat"
    path.write_text(path.read_text() + "Error: timestep too small\n")
    with pytest.raises(span.SpanError, match="not a row of numbers"):
        span.measure(tmp_path)


def test_flat_record_has_no_window():
    with pytest.raises(span.SpanError, match="no window"):
        span.linear_window(np.linspace(0.6, 0.0, 50), np.full(50, 0.7))


def test_command_line_fails_clearly():
    result = subprocess.run(
        [sys.executable, "-m", "tuned_column.span", str(CASES / "span_garbled")],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert "span:" in result.stderr
    assert "swing_v" not in result.stdout


def test_command_line_prints_figures():
    result = subprocess.run(
        [sys.executable, "-m", "tuned_column.span", str(CASES / "span_clip")],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0
    assert "swing_v = 0.2400" in result.stdout
    assert "reset_leak_pa = 2.2000" in result.stdout
