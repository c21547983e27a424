# ============================================================================
# test_gain.py        column-to-ramp gain measurement
# ============================================================================

import pytest

from tuned_column import gain


def write(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "gain.dat").write_text(text)
    return folder


def record(trip_dark, column_dark, trip_mid, column_mid):
    return (f"* gain.sp: ramp trip points and column levels\n"
            f"trip_dark = {trip_dark}\ncolumn_dark = {column_dark}\n"
            f"trip_mid = {trip_mid}\ncolumn_mid = {column_mid}\n")


def test_symmetric_clamp_has_no_error(tmp_path):
    folder = write(tmp_path, record(0.905, 0.700, 0.695, 0.490))
    error, step = gain.code_error(gain.read_record(folder / "gain.dat"))
    assert error == pytest.approx(0.0, abs=1e-9)
    assert step == pytest.approx(0.210, abs=1e-12)


def test_ramp_side_attenuated_more_reads_positive(tmp_path):
    # 2 % more ramp travel than the 0.21 V column step: 4.2 mV, 8.4 codes
    folder = write(tmp_path, record(0.905, 0.700, 0.905 - 0.2142, 0.490))
    error, _ = gain.code_error(gain.read_record(folder / "gain.dat"))
    assert error == pytest.approx(8.4, abs=1e-6)


def test_column_side_attenuated_more_reads_negative(tmp_path):
    folder = write(tmp_path, record(0.905, 0.700, 0.905 - 0.2058, 0.490))
    error, _ = gain.code_error(gain.read_record(folder / "gain.dat"))
    assert error == pytest.approx(-8.4, abs=1e-6)


def test_main_prints_magnitude_and_sign(tmp_path, capsys):
    write(tmp_path, record(0.905, 0.700, 0.905 - 0.2058, 0.490))
    assert gain.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "error_lsb = 8.400" in printed
    assert "error_signed_lsb = -8.400" in printed
    assert "step_mv = 210.000" in printed


def test_swapped_lines_fail(tmp_path):
    # the dark line's column below the mid-scale one: lines swapped
    folder = write(tmp_path, record(0.695, 0.490, 0.905, 0.700))
    with pytest.raises(gain.GainError, match="below the dark"):
        gain.code_error(gain.read_record(folder / "gain.dat"))


@pytest.mark.parametrize("text, message", [
    ("trip_dark = 0.9\ncolumn_dark = 0.7\ntrip_mid = 0.69\n", "column_mid missing"),
    ("trip_dark = 0.9\ncolumn_dark = 0.7\ntrip_mid = abc\ncolumn_mid = 0.49\n", "not 'name = number'"),
    ("trip_dark = 0.9\ncolumn_dark = 0.7\ntrip_mid = 0.69\ncolumn_mid = nan\n", "not one of"),
    ("trip_dark = 0.9\ntrip_dark = 0.9\ncolumn_dark = 0.7\ntrip_mid = 0.69\ncolumn_mid = 0.49\n", "twice"),
    ("trip_dark 0.9\n", "not 'name = number'"),
])
def test_garbled_records_fail(tmp_path, text, message):
    write(tmp_path, text)
    with pytest.raises(gain.GainError, match=message):
        gain.read_record(tmp_path / "gain.dat")


def test_missing_record_fails(tmp_path):
    assert gain.main([str(tmp_path)]) == 1
