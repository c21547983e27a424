# ============================================================================
# test_layout_png.py   layout pictures and their failures
# ============================================================================

import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "layout_png.py"


def run(gds, picture):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), str(picture)],
                          capture_output=True, text=True)


def png_size(picture):
    data = picture.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds", tmp_path / "absent.png")
    assert result.returncode != 0
    assert "absent.gds" in result.stderr
    assert not (tmp_path / "absent.png").exists()


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    result = run(gds, tmp_path / "garbled.png")
    assert result.returncode != 0
    assert "garbled.gds" in result.stderr


def test_file_without_top_cell_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    db.Layout().write(str(gds))
    result = run(gds, tmp_path / "empty.png")
    assert result.returncode != 0
    assert "top cell" in result.stderr


def test_small_block_renders_at_long_side(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    shapes = [
        ((65, 20), db.DBox(0.0, 0.0, 10.0, 5.0)),
        ((66, 20), db.DBox(4.0, -0.5, 4.5, 5.5)),
        ((67, 20), db.DBox(1.0, 1.0, 3.0, 4.0)),
        ((68, 20), db.DBox(0.0, 2.0, 10.0, 3.0)),
    ]
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(box)
    gds = tmp_path / "block.gds"
    layout.write(str(gds))

    picture = tmp_path / "block.png"
    result = run(gds, picture)
    assert result.returncode == 0, result.stderr
    assert "10.00 x 6.00 um" in result.stdout

    # 10 x 6 um plus a 0.2 um margin on every side
    assert png_size(picture) == (800, 492)
