# ============================================================================
# test_records.py      datasheet records and the transfer residual
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tuned_column import records

ROOT   = Path(__file__).resolve().parent.parent
CASES  = Path(__file__).parent / "cases"
SCRIPT = ROOT / "tools" / "datasheet_records.py"
RUN    = CASES / "records_run"


def reversed_corners(source, target):
    """The same record with the corners' rows in the opposite order."""
    lines = source.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if not line.startswith("#")) + 1
    head, rows = lines[:start], lines[start:]
    corners = list(dict.fromkeys(row.split(",")[0] for row in rows))
    ordered = [row for corner in reversed(corners) for row in rows if row.split(",")[0] == corner]
    assert ordered != rows
    target.write_text("\n".join(head + ordered) + "\n")
    return target


def edited(source, target, old, new):
    text = source.read_text()
    assert old in text
    target.write_text(text.replace(old, new, 1))
    return target


# ----------------------------------------------------------------------------
# Transfer residual
# ----------------------------------------------------------------------------

def test_straight_transfer_has_no_residual():
    light = [1.0 + 2.0 * code for code in range(5)]
    assert records.residual(light, list(range(5))) == pytest.approx([0.0] * 5, abs=1e-12)


def test_compressive_bow_peaks_up_at_the_middle():
    error = records.residual([0.0, 1.0, 3.0], [0, 1, 2])
    assert error == pytest.approx([-2 / 14, 3 / 14, -1 / 14])
    assert records.peak(error) == pytest.approx(3 / 14)


def test_expansive_bow_peaks_down_at_the_middle():
    error = records.residual([0.0, 2.0, 3.0], [0, 1, 2])
    assert records.peak(error) == pytest.approx(-3 / 14)


def test_residual_is_in_codes_whatever_the_light_scale():
    small = records.residual([0.0, 1.0, 3.0], [0, 1, 2])
    large = records.residual([0.0, 2.0, 6.0], [0, 1, 2])
    doubled = records.residual([0.0, 1.0, 3.0], [0, 2, 4])
    assert large == pytest.approx(small)
    assert doubled == pytest.approx([2 * value for value in small])


def test_residual_of_constant_light_fails():
    with pytest.raises(records.RecordError, match="does not vary"):
        records.residual([1.0, 1.0, 1.0], [0, 1, 2])


def test_transfer_case_gives_known_peaks():
    curves = records.transfer_record(CASES / "records_transfer.csv")
    peaks = {corner: records.peak(records.residual(light, codes)) for corner, (codes, light, _) in curves.items()}
    assert peaks["tt"] == pytest.approx(0.0, abs=1e-12)
    assert peaks["ss_cold"] == pytest.approx(3 / 14)
    assert peaks["ff_hot"] == pytest.approx(-3 / 14)
    assert curves["ss_cold"][0] == [10, 11, 12]
    assert curves["ff_hot"][2] == pytest.approx([9.0, 18.0, 22.5])


def test_transfer_read_in_either_order_of_corners(tmp_path):
    forward = records.transfer_record(CASES / "records_transfer.csv")
    backward = records.transfer_record(reversed_corners(CASES / "records_transfer.csv", tmp_path / "t.csv"))
    assert backward == forward


@pytest.mark.parametrize("old, new, message", [
    ("ss_cold,11,24.0", "ss_cold,11,2x.0", "not a number"),
    ("ss_cold,11,24.0", "ss_cold,10,24.0", "given twice"),
    ("ff_hot,6,20.0", "ff_hot,6,30.0", "does not rise"),
    ("tt,4,9.0,8.10", "tt,4,9.0", "2 values|3 values"),
    ("corner,code,light_mv,column_mv", "corner,code,light_mv,column", "no column column_mv"),
])
def test_garbled_transfer_fails(tmp_path, old, new, message):
    path = edited(CASES / "records_transfer.csv", tmp_path / "t.csv", old, new)
    with pytest.raises(records.RecordError, match=message):
        records.transfer_record(path)


def test_transfer_without_a_corner_fails(tmp_path):
    text = "\n".join(line for line in (CASES / "records_transfer.csv").read_text().splitlines()
                     if not line.startswith("ff_hot"))
    (tmp_path / "t.csv").write_text(text + "\n")
    with pytest.raises(records.RecordError, match="no rows of ff_hot"):
        records.transfer_record(tmp_path / "t.csv")


def test_missing_record_fails(tmp_path):
    for reader in (records.transfer_record, records.offset_record, records.noise_record):
        with pytest.raises(records.RecordError, match="no such file"):
            reader(tmp_path / "absent.csv")


# ----------------------------------------------------------------------------
# Offset and noise records
# ----------------------------------------------------------------------------

def test_offset_record_leaves_the_nominal_run_out():
    samples = records.offset_record(CASES / "records_offset_samples.csv")
    assert [sample for sample, _ in samples["ss_cold"]] == [1, 2, 3]
    assert samples["ff_hot"][0][1]["untrimmed_mv"] == pytest.approx(6.0)
    assert samples["tt"][1][1]["offset_code"] == 20
    assert max(values["trimmed_mv"] for _, values in samples["ff_hot"]) == pytest.approx(0.57)


def test_offset_record_read_in_either_order_of_corners(tmp_path):
    forward = records.offset_record(CASES / "records_offset_samples.csv")
    path = reversed_corners(CASES / "records_offset_samples.csv", tmp_path / "o.csv")
    assert records.offset_record(path) == forward


@pytest.mark.parametrize("old, new, message", [
    ("tt,2,-3.1000,0.5200", "tt,2,-3.1000,nan", "not finite"),
    ("tt,2,-3.1000,0.5200", "tt,2,-3.1000,-0.5200", "negative"),
    ("ss_cold,1,-5.0000,0.4400,22", "ss_cold,1,-5.0000,0.4400,32", "outside 0 to 31"),
    ("ss_cold,1,-5.0000,0.4400,22,8", "ss_cold,1,-5.0000,0.4400,22,16", "outside 0 to 15"),
    ("ff_hot,3,", "ff_hot,4,", "from 0"),
    ("ff_hot,3,", "ff_hot,2,", "given twice"),
    ("ff_hot,0,", "ss_hot,0,", "not expected"),
])
def test_garbled_offset_record_fails(tmp_path, old, new, message):
    path = edited(CASES / "records_offset_samples.csv", tmp_path / "o.csv", old, new)
    with pytest.raises(records.RecordError, match=message):
        records.offset_record(path)


def test_offset_record_with_unequal_counts_fails(tmp_path):
    text = "\n".join(line for line in (CASES / "records_offset_samples.csv").read_text().splitlines()
                     if not line.startswith("tt,3,"))
    (tmp_path / "o.csv").write_text(text + "\n")
    with pytest.raises(records.RecordError, match="different counts"):
        records.offset_record(tmp_path / "o.csv")


def test_noise_record_in_either_order_of_corners(tmp_path):
    forward = records.noise_record(CASES / "records_noise.csv")
    assert forward["ss_cold"]["comparator_uv"] == pytest.approx(60)
    assert forward["ff_hot"]["reset_uv"] == pytest.approx(660)
    path = reversed_corners(CASES / "records_noise.csv", tmp_path / "n.csv")
    assert records.noise_record(path) == forward


@pytest.mark.parametrize("old, new, message", [
    ("tt,240,180,100,316.228,620", "tt,240,180,100,620,316.228", "root sum of squares"),
    ("ss_cold,200,180,60,", "ss_cold,200,180,120,", "root sum of squares"),
    ("ff_hot,300", "ff_hot,-300", "not positive"),
    ("ff_hot,300", "ff_hot,3e", "not a number"),
    ("ff_hot,300,200,120,380.000,660", "ff_hot,300,200,120,380.000,660\nff_hot,1,1,1,1.732,1", "2 rows of ff_hot"),
    (",reset_uv", ",reset", "no column reset_uv"),
])
def test_garbled_noise_record_fails(tmp_path, old, new, message):
    path = edited(CASES / "records_noise.csv", tmp_path / "n.csv", old, new)
    with pytest.raises(records.RecordError, match=message):
        records.noise_record(path)


def test_limits_come_from_the_locked_rows():
    limits = ROOT / "signoff" / "column.limits.toml"
    assert records.limit(limits, "offset_trimmed") == pytest.approx(1.0)
    assert records.limit(limits, "readout_noise") == pytest.approx(600)
    with pytest.raises(records.RecordError, match="no single row"):
        records.limit(limits, "nokit_row")


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def test_offset_rows_from_a_run():
    rows = records.offset_rows(RUN, ["tt"], samples=2)
    assert [row["sample"] for row in rows] == [0, 1, 2]
    assert rows[0]["untrimmed_mv"] == pytest.approx(-0.7692)
    assert rows[1]["offset_code"] == 0
    assert rows[1]["trimmed_mv"] == pytest.approx(0.9)
    assert rows[2]["bias_code"] == 7
    assert rows[2]["bias_error_pct"] == pytest.approx(0.0733)


def test_noise_rows_from_a_run():
    (row,) = records.noise_rows(RUN, ["tt"])
    assert row["column_uv"] == pytest.approx(253.946)
    assert row["reset_uv"] == pytest.approx(620.434)


@pytest.mark.parametrize("samples, message", [(3, "missing tt_sample_3"), (1, "extra tt_sample_2")])
def test_wrong_count_of_samples_fails(samples, message):
    with pytest.raises(records.RecordError, match=message):
        records.offset_rows(RUN, ["tt"], samples=samples)


def test_missing_corner_fails():
    with pytest.raises(records.RecordError, match="ss_cold"):
        records.offset_rows(RUN, ["tt", "ss_cold"], samples=2)
    with pytest.raises(records.RecordError, match="no such file"):
        records.noise_rows(RUN, ["tt", "ff_hot"])


@pytest.mark.parametrize("log, old, new, message", [
    ("trim/tt_sample_2/command.log", "offset_trimmed_mv = 0.0332", "offset_trimmed_mv = 0.03.32", "not a number"),
    ("trim/tt_sample_2/command.log", "offset_code = 20\n", "", "no offset_code"),
    ("trim/tt_sample_2/command.log", "bias_code = 7\n", "bias_code = 7\nbias_code = 8\n", "given twice"),
    ("trim/tt/command.log", "offset_code = 17", "offset_code = 17.5", "not a whole number"),
    ("noise/tt/post.log", "readout_uv = 344.753", "readout_uv = 620.434", "root sum of squares"),
])
def test_garbled_run_fails(tmp_path, log, old, new, message):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    edited(RUN / "spec" / log, run / "spec" / log, old, new)
    with pytest.raises(records.RecordError, match=message):
        records.offset_rows(run, ["tt"], samples=2)
        records.noise_rows(run, ["tt"])


# ----------------------------------------------------------------------------
# Script
# ----------------------------------------------------------------------------

def script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_script_writes_both_records(tmp_path):
    result = script(RUN, "--run", "case run", "--samples", 2, "--corners", "tt", "--records", tmp_path)
    assert result.returncode == 0, result.stderr
    offsets = (tmp_path / "offset_samples.csv").read_text().splitlines()
    assert offsets[0].startswith("# generated by tools/datasheet_records.py")
    assert "# run: case run" in offsets
    assert records.offset_record(tmp_path / "offset_samples.csv", ["tt"])["tt"][1][1]["untrimmed_mv"] == -3.3
    assert records.noise_record(tmp_path / "noise.csv", ["tt"])["tt"]["readout_uv"] == pytest.approx(344.753)


def test_script_on_a_bad_run_writes_nothing(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "spec" / "noise" / "tt" / "post.log").unlink()
    result = script(run, "--run", "case run", "--samples", 2, "--corners", "tt", "--records", tmp_path / "out")
    assert result.returncode != 0
    assert "post.log: no such file" in result.stderr
    assert not (tmp_path / "out").exists()


def test_script_needs_the_run_text(tmp_path):
    result = script(RUN, "--samples", 2, "--corners", "tt", "--records", tmp_path / "out")
    assert result.returncode != 0
    assert not (tmp_path / "out").exists()
