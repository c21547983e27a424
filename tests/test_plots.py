# ============================================================================
# test_plots.py        datasheet pictures from their records
# ============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

from tuned_column import records

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

script_spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "tools" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(script_spec)
script_spec.loader.exec_module(plots)

# plot name           function            record
PLOTS = [
    ("transfer",       plots.transfer_plot, "transfer.csv"),
    ("offset_samples", plots.offset_plot,   "offset_samples.csv"),
    ("noise",          plots.noise_plot,    "noise.csv"),
]


@pytest.fixture
def folder(tmp_path):
    folder = tmp_path / "records"
    folder.mkdir()
    for _, _, record in PLOTS:
        shutil.copy(CASES / f"records_{record}", folder / record)
    return folder


def is_png(path):
    return path.is_file() and path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("name, plot, record", PLOTS)
def test_plot_writes_a_png(folder, tmp_path, name, plot, record):
    plot(folder, tmp_path / f"{name}.png")
    assert is_png(tmp_path / f"{name}.png")


@pytest.mark.parametrize("name, plot, record", PLOTS)
def test_plot_of_a_missing_record_fails(folder, tmp_path, name, plot, record):
    (folder / record).unlink()
    with pytest.raises(records.RecordError, match="no such file"):
        plot(folder, tmp_path / f"{name}.png")
    assert not (tmp_path / f"{name}.png").exists()


@pytest.mark.parametrize("name, plot, record", PLOTS)
def test_plot_without_a_corner_fails(folder, tmp_path, name, plot, record):
    lines = (folder / record).read_text().splitlines()
    (folder / record).write_text("\n".join(line for line in lines if not line.startswith("ss_cold")) + "\n")
    with pytest.raises(records.RecordError, match="no rows of ss_cold"):
        plot(folder, tmp_path / f"{name}.png")
    assert not (tmp_path / f"{name}.png").exists()


@pytest.mark.parametrize("name, plot, record", PLOTS)
def test_plot_without_a_column_fails(folder, tmp_path, name, plot, record):
    lines = (folder / record).read_text().splitlines()
    header = next(index for index, line in enumerate(lines) if not line.startswith("#"))
    lines[header] = lines[header].replace("corner", "place")
    (folder / record).write_text("\n".join(lines) + "\n")
    with pytest.raises(records.RecordError, match="no column corner"):
        plot(folder, tmp_path / f"{name}.png")


@pytest.mark.parametrize("name, plot, record", PLOTS)
def test_plot_of_a_garbled_value_fails(folder, tmp_path, name, plot, record):
    lines = (folder / record).read_text().splitlines()
    lines[-1] = lines[-1].rsplit(",", 1)[0] + ",x0.5"
    (folder / record).write_text("\n".join(lines) + "\n")
    with pytest.raises(records.RecordError, match="not a number"):
        plot(folder, tmp_path / f"{name}.png")


def test_script_writes_every_picture(folder, tmp_path):
    out = tmp_path / "plots"
    assert plots.main(["--records", str(folder), "--out", str(out)]) == 0
    assert all(is_png(out / f"{name}.png") for name, _, _ in PLOTS)


def test_script_with_one_bad_record_draws_nothing(folder, tmp_path, capsys):
    (folder / "noise.csv").unlink()
    out = tmp_path / "plots"
    assert plots.main(["--records", str(folder), "--out", str(out)]) == 1
    assert "noise.csv: no such file" in capsys.readouterr().err
    assert not out.exists()
