# =============================================================================
# test_trim.py        code choice of the production trim
# =============================================================================

import math
from pathlib import Path

import pytest

from tuned_column import trim

CASES = Path(__file__).parent / "cases"


def linear_offset(untrimmed_mv, step_mv):
    return lambda code: untrimmed_mv + step_mv * (code - trim.OFFSET_ZERO)


def linear_current(gain):
    return lambda code: gain * trim.BIAS_TARGET_A * (trim.BIAS_MAIN + trim.BIAS_LEG * code)


# -----------------------------------------------------------------------------
# Offset code
# -----------------------------------------------------------------------------
def test_known_offset_and_step_give_the_code():
    result = trim.choose_offset(linear_offset(-6.0, 0.8))
    assert result.code == 23
    assert result.step_mv == pytest.approx(0.8)
    assert result.untrimmed_mv == pytest.approx(-6.0)
    assert abs(result.residual_mv) == pytest.approx(0.4)


def test_negative_step_moves_the_code_the_other_way():
    result = trim.choose_offset(linear_offset(-6.0, -0.8))
    assert result.code == 9


def test_offset_near_a_boundary_ends_on_the_nearer_code():
    # zero crossing 0.9 step above code 20, so code 21 is nearer
    step = 1.0
    result = trim.choose_offset(lambda code: step * (code - 20.9))
    assert result.code == 21
    assert abs(result.residual_mv) == pytest.approx(0.1)


def planted(residuals):
    def measure(code):
        return residuals.get(code, 0.9 * (code - 18))
    return measure


def test_neighbour_with_the_smaller_residual_is_kept():
    first = trim.choose_offset(planted({17: -0.3, 18: 0.6, 19: 0.5}))
    second = trim.choose_offset(planted({17: 0.5, 18: 0.6, 19: -0.3}))
    assert first.code == 17
    assert second.code == 19


def test_flat_step_where_the_largest_bit_turns_is_walked_past():
    # a mismatch sample at ff_hot: 0.63 mV at code 15, 0.68 mV at code 16
    def measure(code):
        return 0.68 + 1.01 * (code - 16) if code >= 16 else 0.63 + 1.0 * (code - 15)
    result = trim.choose_offset(measure)
    assert result.code == 14
    assert abs(result.residual_mv) == pytest.approx(0.37)
    assert not result.beyond_span


def test_flat_middle_is_walked_down_to_the_sign_change():
    # a mismatch sample at ss_cold: flat from code 12 to 17, zero between 10 and 11
    def measure(code):
        if code <= 11:
            return 0.1 + 0.9 * (code - 11)
        if code <= 17:
            return 1.36 + 0.03 * (code - 12)
        return 1.51 + 0.57 * (code - 17)
    result = trim.choose_offset(measure)
    assert result.code == 11
    assert abs(result.residual_mv) == pytest.approx(0.1)


@pytest.mark.parametrize("step", [0.8, -0.8])
def test_estimate_three_codes_short_walks_either_way(step):
    # the probe's step is twice the step near zero, so the estimate falls short
    def measure(code):
        slope = step if abs(code - 16) <= 6 else 3 * step
        return -4.2 + slope * (code - 16) if code <= 22 else -4.2 + step * 6 + 3 * step * (code - 22)
    result = trim.choose_offset(measure)
    expected = min(range(32), key=lambda c: abs(measure(c)))
    assert result.code == expected
    assert abs(result.residual_mv) <= abs(step) / 2 + 1e-9


def test_offset_beyond_the_span_keeps_the_end_code():
    high = trim.choose_offset(linear_offset(-40.0, 0.8))
    low = trim.choose_offset(linear_offset(40.0, 0.8))
    assert (high.code, high.beyond_span) == (31, True)
    assert (low.code, low.beyond_span) == (0, True)


def test_zero_step_stops():
    with pytest.raises(trim.TrimError, match="no effect"):
        trim.choose_offset(lambda code: 2.0)


@pytest.mark.parametrize("bad", [None, math.nan, "garbage"])
def test_missing_offset_stops_without_a_code(bad):
    with pytest.raises(trim.TrimError, match="offset at trim code"):
        trim.choose_offset(lambda code: bad if code == trim.OFFSET_PROBE else 1.0)


# -----------------------------------------------------------------------------
# Step, span and curve
# -----------------------------------------------------------------------------
def test_step_at_zero_from_a_known_curve():
    assert trim.step_at_zero(linear_offset(-3.0, 0.9)) == pytest.approx(0.9)
    assert trim.step_at_zero(linear_offset(-3.0, -0.9)) == pytest.approx(-0.9)


def test_step_at_zero_averages_both_sides():
    offsets = {15: -1.0, 16: 0.0, 17: 0.6}
    assert trim.step_at_zero(offsets.get) == pytest.approx(0.8)


def test_span_is_the_smaller_shift():
    low_short = {0: -10.0, 16: 0.0, 31: 14.0}
    high_short = {0: -14.0, 16: 0.0, 31: 10.0}
    assert trim.span(low_short.get) == pytest.approx(10.0)
    assert trim.span(high_short.get) == pytest.approx(10.0)
    assert trim.span(linear_offset(1.0, 0.85)) == pytest.approx(15 * 0.85)


def test_span_of_a_reversed_trim_is_negative():
    assert trim.span(linear_offset(0.0, -0.9)) < 0


def test_curve_is_written_code_by_code(tmp_path):
    offsets = trim.curve(linear_offset(-2.0, 0.5), tmp_path / "curve.csv")
    lines = (tmp_path / "curve.csv").read_text().splitlines()
    assert lines[0] == "code,offset_mv"
    assert len(lines) == trim.OFFSET_CODES + 1
    assert lines[1] == "0,-10.0000" and lines[-1] == "31,5.5000"
    assert offsets[16] == pytest.approx(-2.0)


def test_curve_part_writes_its_codes_only(tmp_path):
    codes = trim.curve_codes("16-31")
    trim.curve(linear_offset(-2.0, 0.5), tmp_path / "part.csv", codes)
    lines = (tmp_path / "part.csv").read_text().splitlines()
    assert len(lines) == 17
    assert lines[1] == "16,-2.0000" and lines[-1] == "31,5.5000"


def test_curve_codes():
    assert list(trim.curve_codes("all")) == list(range(32))
    assert list(trim.curve_codes("3-5")) == [3, 4, 5]


@pytest.mark.parametrize("bad", ["1", "5-3", "0-32", "a-b", ""])
def test_curve_codes_garbled_fail(bad):
    with pytest.raises(trim.TrimError, match="curve codes"):
        trim.curve_codes(bad)


@pytest.mark.parametrize("bad", [None, math.nan, "garbage"])
def test_missing_offset_stops_the_span(bad):
    with pytest.raises(trim.TrimError, match="trim code 31"):
        trim.span(lambda code: bad if code == 31 else 1.0)


# -----------------------------------------------------------------------------
# Bias code
# -----------------------------------------------------------------------------
def test_bias_code_from_a_known_current_error():
    # mirror 6 % low: 0.85 + 0.02 c = 1 / 0.94 gives c = 10.7
    result = trim.choose_bias(linear_current(0.94))
    assert result.code == 11
    assert abs(result.error_pct) < 1.0


def test_bias_code_for_a_high_mirror():
    result = trim.choose_bias(linear_current(1.08))
    assert result.code == 4
    assert abs(result.error_pct) < 1.0


def test_bias_neighbour_is_tried_when_the_confirmation_misses():
    currents = {8: 2.02e-6, 7: 2.03e-6, 6: 1.99e-6}
    result = trim.choose_bias(lambda code: currents[code] * 1.0)
    assert result.code == 6


@pytest.mark.parametrize("bad", [None, math.nan, -1e-6])
def test_missing_current_stops_without_a_code(bad):
    with pytest.raises(trim.TrimError, match="column current"):
        trim.choose_bias(lambda code: bad)


# -----------------------------------------------------------------------------
# ngspice output
# -----------------------------------------------------------------------------
def test_run_output_is_read():
    values = trim.parse_figures((CASES / "trim_run_code16.log").read_text(), trim.MEASURES)
    assert values["column_a"] == pytest.approx(2.008282e-6)
    assert values["ramp_trip"] == pytest.approx(0.8949223)


def test_garbled_output_stops():
    with pytest.raises(trim.TrimError, match="ramp_trip"):
        trim.parse_figures((CASES / "trim_run_garbled.log").read_text(), trim.MEASURES)


def test_failed_trip_stops_with_its_cause(tmp_path):
    sample = trim.Sample(tmp_path, "header", "netlist", 1.8)
    with pytest.raises(trim.TrimError, match="high before the ramp"):
        sample.read((CASES / "trim_run_no_trip.log").read_text(), "case")


def test_changed_draw_stops(tmp_path):
    sample = trim.Sample(tmp_path, "header", "netlist", 1.8)
    text = (CASES / "trim_run_code16.log").read_text()
    sample.read(text, "first")
    with pytest.raises(trim.TrimError, match="mismatch draw differs"):
        sample.read(text.replace("1.7324671414e-03", "1.7324671415e-03"), "second")


def test_missing_file_stops(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent_netlist.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert trim.main() == 1
    output = capsys.readouterr()
    assert "missing" in output.err
    assert "offset_trimmed_mv" not in output.out
