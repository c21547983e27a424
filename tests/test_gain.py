# ============================================================================
# test_gain.py        column-to-ramp gain measurement
# ============================================================================

import pytest

from tuned_column import gain


def write(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gain.dat").write_text(text)
    return folder


def record(trip_dark, column_dark, trip_mid, column_mid, gate_dark=0.0002, gate_full=0.0002, drains=None):
    levels = {name: 0.3 for name in gain.DRAINS}
    levels.update(drains or {})
    lines = ["* gain.sp: ramp trip points and column levels",
             f"trip_dark = {trip_dark}", f"column_dark = {column_dark}",
             f"trip_mid = {trip_mid}", f"column_mid = {column_mid}",
             f"gate_dark = {gate_dark}", f"gate_full = {gate_full}"]
    lines += [f"{name} = {value}" for name, value in levels.items()]
    return "\n".join(lines) + "\n"


def levels_of(tmp_path, text):
    return gain.read_record(write(tmp_path, text) / "gain.dat")


# ----------------------------------------------------------------------------
# Code error
# ----------------------------------------------------------------------------
def test_symmetric_clamp_has_no_error(tmp_path):
    error, step = gain.code_error(levels_of(tmp_path, record(0.905, 0.700, 0.695, 0.490)))
    assert error == pytest.approx(0.0, abs=1e-9)
    assert step == pytest.approx(0.210, abs=1e-12)


def test_ramp_side_attenuated_more_reads_positive(tmp_path):
    # 2 % more ramp travel than the 0.21 V column step: 4.2 mV, 8.4 codes
    error, _ = gain.code_error(levels_of(tmp_path, record(0.905, 0.700, 0.905 - 0.2142, 0.490)))
    assert error == pytest.approx(8.4, abs=1e-6)


def test_column_side_attenuated_more_reads_negative(tmp_path):
    error, _ = gain.code_error(levels_of(tmp_path, record(0.905, 0.700, 0.905 - 0.2058, 0.490)))
    assert error == pytest.approx(-8.4, abs=1e-6)


def test_swapped_lines_fail(tmp_path):
    # the dark line's column below the mid-scale one: lines swapped
    with pytest.raises(gain.GainError, match="below the dark"):
        gain.code_error(levels_of(tmp_path, record(0.695, 0.490, 0.905, 0.700)))


# ----------------------------------------------------------------------------
# Trip shift and headroom
# ----------------------------------------------------------------------------
def test_trip_shift_is_full_less_dark(tmp_path):
    levels = levels_of(tmp_path, record(0.905, 0.700, 0.695, 0.490, gate_dark=0.0002, gate_full=0.0006))
    assert gain.trip_shift(levels) == pytest.approx(0.0004, abs=1e-12)


def test_trip_shift_keeps_its_sign(tmp_path):
    levels = levels_of(tmp_path, record(0.905, 0.700, 0.695, 0.490, gate_dark=0.0006, gate_full=0.0002))
    assert gain.trip_shift(levels) == pytest.approx(-0.0004, abs=1e-12)


@pytest.mark.parametrize("drains, name, value", [
    ({"vds_m1_dark_code0": 0.16, "vds_m2_dark_code31": 0.18}, "vds_m1_dark_code0", 0.16),
    ({"vds_m1_dark_code0": 0.18, "vds_m2_dark_code31": 0.16}, "vds_m2_dark_code31", 0.16),
    ({"vds_m2_dark": 0.09, "vds_m1_full": 0.12}, "vds_m2_dark", 0.09),
])
def test_headroom_is_the_smallest_drain_voltage(tmp_path, drains, name, value):
    levels = levels_of(tmp_path, record(0.905, 0.700, 0.695, 0.490, drains=drains))
    assert gain.pair_headroom(levels) == (pytest.approx(value, abs=1e-12), name)


def test_pair_without_drain_voltage_fails(tmp_path):
    levels = levels_of(tmp_path, record(0.905, 0.700, 0.695, 0.490, drains={"vds_m2_dark": -0.01}))
    with pytest.raises(gain.GainError, match="no drain-source voltage"):
        gain.pair_headroom(levels)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def test_main_prints_magnitudes_and_signs(tmp_path, capsys):
    write(tmp_path, record(0.905, 0.700, 0.905 - 0.2058, 0.490, gate_dark=0.0006, gate_full=0.0002,
                           drains={"vds_m1_dark_code31": 0.155}))
    assert gain.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "error_lsb = 8.400" in printed
    assert "error_signed_lsb = -8.400" in printed
    assert "step_mv = 210.000" in printed
    assert "trip_shift_signed_mv = -0.4000" in printed
    assert "trip_shift_mv = 0.4000" in printed
    assert "pair_vds_min_v = 0.1550" in printed


@pytest.mark.parametrize("text, message", [
    ("trip_dark = 0.9\ncolumn_dark = 0.7\ntrip_mid = 0.69\n", "column_mid"),
    ("trip_dark = 0.9\ncolumn_dark = 0.7\ntrip_mid = abc\ncolumn_mid = 0.49\n", "not 'name = number'"),
    ("trip_dark = 0.9\ncolumn_dark = 0.7\ntrip_mid = 0.69\ncolumn_mid = nan\n", "not one of"),
    ("trip_dark = 0.9\ntrip_dark = 0.9\ncolumn_dark = 0.7\ntrip_mid = 0.69\ncolumn_mid = 0.49\n", "twice"),
    ("trip_dark 0.9\n", "not 'name = number'"),
    ("vds_m3_dark = 0.2\n", "not one of"),
])
def test_garbled_records_fail(tmp_path, text, message):
    write(tmp_path, text)
    with pytest.raises(gain.GainError, match=message):
        gain.read_record(tmp_path / "gain.dat")


def test_record_without_a_drain_voltage_fails(tmp_path):
    text = record(0.905, 0.700, 0.695, 0.490)
    text = "\n".join(line for line in text.splitlines() if not line.startswith("vds_m2_dark_code31"))
    write(tmp_path, text)
    with pytest.raises(gain.GainError, match="vds_m2_dark_code31 missing"):
        gain.read_record(tmp_path / "gain.dat")


def test_missing_record_fails(tmp_path):
    assert gain.main([str(tmp_path)]) == 1
