# ============================================================================
# test_schematic_config.py  schematic variant of the column configuration
# ============================================================================

import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("schematic_config", ROOT / "tools" / "schematic_config.py")
schematic_config = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(schematic_config)

CONFIG = """\
include = "signoff/column.limits.toml"

[library]
cells = ["pixel", "comparator"]

[[cell]]
name = "column_line"
schematic = "cells/column_line.spice"

# drawn blocks
[[cell]]
name = "pixel"
layout = "build/layout/pixel.gds"

[[cell]]
name = "comparator"
layout = "build/layout/comparator.gds"
extracted = "build/merged/comparator.spice"

[[bench]]
name = "decision"
deck = "benches/decision.sp"
"""


def test_drawn_blocks_leave_and_the_rest_stays():
    parsed = tomllib.loads(schematic_config.schematic(CONFIG, "column.toml"))
    assert parsed["name"] == "column-schematic"
    assert [cell["name"] for cell in parsed["cell"]] == ["column_line"]
    assert parsed["bench"] == [{"name": "decision", "deck": "benches/decision.sp"}]
    assert parsed["include"] == "signoff/column.limits.toml"


def test_comment_of_a_dropped_table_goes_with_it():
    text = schematic_config.schematic(CONFIG, "column.toml")
    assert "# drawn blocks" not in text
    assert "layout" not in text.replace("schematic_config", "")


def test_the_check_configuration_converts():
    text = (ROOT / "signoff" / "column.toml").read_text()
    parsed = tomllib.loads(schematic_config.schematic(text, "signoff/column.toml"))
    assert all("layout" not in cell and "extracted" not in cell for cell in parsed.get("cell", []))
    assert len(parsed["spec"]) == len(tomllib.loads(text)["spec"])


@pytest.mark.parametrize("text", [
    "",
    "[[cell]]\nname = \"pixel\"\nlayout = \"x.gds\"\n",
    "include = \"a.toml\"\n\n[[cell]]\nname = \"column_line\"\nschematic = \"c.spice\"\n",
    "include = \"a.toml\"\nname = \"other\"\n\n[[cell]]\nname = \"pixel\"\nlayout = \"x.gds\"\n",
])
def test_unusable_configuration_fails(text):
    with pytest.raises(schematic_config.ConfigError):
        schematic_config.schematic(text, "column.toml")


def test_missing_file_fails(tmp_path):
    assert schematic_config.main([str(tmp_path / "absent.toml"), str(tmp_path / "out.toml")]) == 1
    assert not (tmp_path / "out.toml").exists()
