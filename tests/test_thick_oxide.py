# ============================================================================
# test_thick_oxide.py  spacing of thin diffusion to the thick-oxide marker
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "thick_oxide.py"
PLANTED = ROOT / "tests" / "cases" / "pixel_tap_spacing.patch"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

HVI, HVNTM, DIFF, TAP = (75, 20), (125, 20), (65, 20), (65, 44)


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, timeout=120)


def draw(path, shapes, cell="block"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def marked(tmp_path, *shapes):
    # a 3.3 V device's marker and implant, 2 um square at the origin
    square = (0.0, 0.0, 2.0, 2.0)
    return draw(tmp_path / "block.gds", [(HVI, square), (HVNTM, square), *shapes])


def lines(result, rule):
    return [line for line in result.stdout.splitlines() if f": {rule}: " in line]


def test_diff_too_near_breaks_both_rules(tmp_path):
    result = run(marked(tmp_path, (DIFF, (2.16, 0.5, 2.5, 1.5))))
    assert result.returncode == 1
    assert lines(result, "diff/tap.23") == [
        "block: diff/tap.23: 0.160 um at (2.080, 1.000) against 0.180 um"]
    assert lines(result, "hvntm.4-6a") == [
        "block: hvntm.4-6a: 0.160 um at (2.080, 1.000) against 0.185 um"]
    assert "block: 2 spacings under the thick-oxide rules" in result.stdout


def test_each_rule_keeps_its_own_spacing(tmp_path):
    # 0.18 um meets diff/tap.23 and misses the implant's 0.185 um
    result = run(marked(tmp_path, (DIFF, (2.18, 0.5, 2.5, 1.5))))
    assert result.returncode == 1
    assert lines(result, "diff/tap.23") == []
    assert lines(result, "hvntm.4-6a") == [
        "block: hvntm.4-6a: 0.180 um at (2.090, 1.000) against 0.185 um"]


def test_tap_below_the_marker(tmp_path):
    result = run(marked(tmp_path, (TAP, (0.5, -0.5, 1.5, -0.17))))
    assert result.returncode == 1
    assert lines(result, "diff/tap.23") == [
        "block: diff/tap.23: 0.170 um at (1.000, -0.085) against 0.180 um"]


def test_place_on_the_left(tmp_path):
    result = run(marked(tmp_path, (DIFF, (-0.5, 0.2, -0.1, 0.6))))
    assert lines(result, "diff/tap.23") == [
        "block: diff/tap.23: 0.100 um at (-0.050, 0.400) against 0.180 um"]


def test_clear_spacing_passes(tmp_path):
    result = run(marked(tmp_path, (DIFF, (2.185, 0.5, 2.5, 1.5)),
                        (TAP, (0.5, -0.5, 1.5, -0.185))))
    assert result.returncode == 0, result.stdout
    assert result.stdout.strip() == "block: 0 spacings under the thick-oxide rules"


def test_diffusion_inside_the_marker_is_not_judged(tmp_path):
    result = run(marked(tmp_path, (DIFF, (0.185, 0.185, 1.815, 1.815))))
    assert result.returncode == 0, result.stdout


def test_layout_without_marker_has_nothing_to_judge(tmp_path):
    gds = draw(tmp_path / "thin.gds", [(DIFF, (0.0, 0.0, 1.0, 1.0))])
    result = run(gds)
    assert result.returncode == 0
    assert result.stdout.strip() == "block: no thick-oxide marker, nothing to judge"


def test_every_layout_is_judged(tmp_path):
    good = draw(tmp_path / "good.gds", [(DIFF, (0.0, 0.0, 1.0, 1.0))], cell="good")
    bad = marked(tmp_path, (DIFF, (2.16, 0.5, 2.5, 1.5)))
    for order in ([good, bad], [bad, good]):
        result = run(*order)
        assert result.returncode == 1
        assert "good: no thick-oxide marker" in result.stdout
        assert "block: 2 spacings" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "absent.gds" in result.stderr


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    result = run(gds)
    assert result.returncode == 2
    assert "garbled.gds" in result.stderr


def test_file_without_top_cell_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    db.Layout().write(str(gds))
    result = run(gds)
    assert result.returncode == 2
    assert "top cell" in result.stderr


def test_no_layout_given_fails():
    assert run().returncode == 2


def build_pixel(folder):
    magicrc = Path(PDK_ROOT) / "sky130A/libs.tech/magic/sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc),
                    str(folder / "layout" / "pixel.tcl")],
                   cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                   timeout=300, check=True)
    return folder / "pixel.gds"


def test_planted_tap_spacing_is_found(tmp_path):
    drawn = tmp_path / "drawn"
    planted = tmp_path / "planted"
    for folder in (drawn, planted):
        (folder / "layout").mkdir(parents=True)
        shutil.copy(ROOT / "layout" / "pixel.tcl", folder / "layout")
    subprocess.run(["patch", "-s", "-p1", "-i", str(PLANTED)], cwd=planted, check=True)

    result = run(build_pixel(drawn))
    assert result.returncode == 0, result.stdout
    result = run(build_pixel(planted))
    assert result.returncode == 1
    assert lines(result, "diff/tap.23") == [
        "pixel: diff/tap.23: 0.160 um at (0.110, -0.920) against 0.180 um"]
