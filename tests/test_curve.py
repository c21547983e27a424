# ============================================================================
# test_curve.py        straightness of the offset against trim code
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

from tuned_column import curve, revision

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("trim_curve", ROOT / "tools" / "trim_curve.py")
trim_curve = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_curve)


def line(step=0.9, start=-14.0):
    return [start + step * code for code in range(32)]


def test_straight_line_has_no_step_error():
    result = curve.straightness(line())
    assert result.mean_step_mv == pytest.approx(0.9)
    assert result.worst_fraction == pytest.approx(0.0, abs=1e-9)
    assert result.straight


def test_bent_step_at_the_largest_bit_is_found():
    offsets = line()
    offsets = offsets[:16] + [value + 0.3 for value in offsets[16:]]
    result = curve.straightness(offsets)
    assert result.worst_step_code == 16
    assert result.worst_step_mv == pytest.approx(1.2)
    assert not result.straight


def test_worst_is_found_in_either_order():
    low = line()
    low[5] -= 0.1
    high = line()
    high[25] += 0.25
    assert curve.straightness(low).worst_step_code in (5, 6)
    assert curve.straightness(high).worst_step_code in (25, 26)
    assert curve.straightness(high).worst_fraction > curve.straightness(low).worst_fraction


def test_curve_that_falls_fails():
    with pytest.raises(curve.CurveError, match="rise"):
        curve.straightness(line(step=-0.9))


def test_short_curve_fails():
    with pytest.raises(curve.CurveError, match="31 offsets"):
        curve.straightness(line()[:31])


def test_read_round_trip(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("code,offset_mv\n" + "".join(f"{c},{v:.4f}\n" for c, v in enumerate(line())))
    assert curve.read(path) == pytest.approx(line(), abs=1e-4)


def test_read_missing_code_fails(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("code,offset_mv\n" + "".join(f"{c},{v:.4f}\n" for c, v in enumerate(line()) if c != 7))
    with pytest.raises(curve.CurveError, match="once each"):
        curve.read(path)


def test_read_garbled_row_fails(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("code,offset_mv\n0,abc\n")
    with pytest.raises(curve.CurveError, match="not a code"):
        curve.read(path)


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(curve.CurveError, match="no such file"):
        curve.read(tmp_path / "absent.csv")


def test_read_two_parts_in_either_order(tmp_path):
    low, high = tmp_path / "curve_00_15.csv", tmp_path / "curve_16_31.csv"
    low.write_text("code,offset_mv\n" + "".join(f"{c},{v:.4f}\n" for c, v in enumerate(line()) if c < 16))
    high.write_text("code,offset_mv\n" + "".join(f"{c},{v:.4f}\n" for c, v in enumerate(line()) if c >= 16))
    assert curve.read(low, high) == pytest.approx(line(), abs=1e-4)
    assert curve.read(high, low) == pytest.approx(line(), abs=1e-4)


def test_read_code_in_two_parts_fails(tmp_path):
    whole, again = tmp_path / "curve_00_31.csv", tmp_path / "curve_05_05.csv"
    whole.write_text("code,offset_mv\n" + "".join(f"{c},{v:.4f}\n" for c, v in enumerate(line())))
    again.write_text("code,offset_mv\n5,0.0\n")
    with pytest.raises(curve.CurveError, match="given twice"):
        curve.read(whole, again)


@pytest.mark.parametrize("named", ["nokit", "0000000"])
def test_curve_record_without_a_known_revision_fails(tmp_path, named):
    record, picture = tmp_path / "curve.csv", tmp_path / "curve.png"
    with pytest.raises(revision.RevisionError):
        trim_curve.main(tmp_path, record, picture, named)
    assert not record.exists() and not picture.exists()
