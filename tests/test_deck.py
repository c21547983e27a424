# ============================================================================
# test_deck.py        composed decks under a project path with capitals
# ============================================================================

import re
from pathlib import Path

import pytest

from tuned_column import deck, model, power, trim

READS = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?|sim_args\s*=\s*\[\s*"([^"]+)"', re.MULTILINE)


def read_paths(folder, text):
    """Every file that ngspice, run in folder, opens for the deck text."""
    paths = []
    for match in READS.finditer(text.lower()):
        name = Path(match.group(1) or match.group(2))
        paths.append(name if name.is_absolute() else Path(folder) / name)
    return paths


def assert_readable(folder, text, count):
    paths = read_paths(folder, text)
    assert len(paths) == count
    for path in paths:
        assert path.is_file(), f"{path} does not exist"


def touch(path, text="* stand-in\n"):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.fixture
def project(tmp_path):
    """A project root and a run folder with capitals, and the files the decks read."""
    root = tmp_path / "Root" / "Main"
    folder = root / "build" / "Runs" / "TT_sample_1"
    folder.mkdir(parents=True)
    for name in power.project_files(root).values():
        touch(name)
    return {"root": root, "folder": folder,
            "header": touch(folder / "header.spice"),
            "netlist": touch(root / "build" / "Cells" / "Column.spice"),
            "kit": touch(tmp_path / "PDK" / power.KIT_CELLS)}


# ----------------------------------------------------------------------------
# Composed decks
# ----------------------------------------------------------------------------
def test_power_decks_read_existing_files(project):
    folder = project["folder"]
    column, logic = power.compose(folder, project["header"], project["netlist"], project["kit"],
                                  20, "8.1u", root=project["root"])
    assert_readable(folder, column, 4)
    assert_readable(folder, logic, 3)
    assert 'sim_args=["./power_cosim.vvp"]' in column


def test_trim_deck_reads_existing_files(project):
    folder = project["folder"]
    header, netlist = trim.linked(folder, project["header"], project["netlist"])
    assert header == "header.spice"
    assert_readable(folder, trim.trim_deck(header, netlist, 8, 16), 2)


def test_model_decks_read_existing_files(project):
    folder = project["folder"]
    files = model.deck_files(folder, project["header"], project["netlist"])
    decks = [model.pixel_deck(files), model.comparator_deck(files, 16, 2e-9, 0.12),
             model.check_deck(model.NOISE_DECK, files), model.check_deck(model.DECISION_DECK, files)]
    for text in decks:
        assert_readable(folder, text, 2)


def test_absolute_path_with_capitals_is_caught(project):
    text = f'.include "{project["netlist"]}"\n'
    with pytest.raises(AssertionError):
        assert_readable(project["folder"], text, 1)


# ----------------------------------------------------------------------------
# Local names
# ----------------------------------------------------------------------------
def test_lower_case_file_in_the_folder_keeps_its_name(tmp_path):
    folder = tmp_path / "Run"
    touch(folder / "sub" / "header.spice")
    assert deck.local_name(folder, folder / "sub" / "header.spice", "other.spice") == "sub/header.spice"
    assert not (folder / "other.spice").exists()


def test_file_elsewhere_is_linked(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    source = touch(tmp_path / "Cells" / "Top.spice")
    assert deck.local_name(folder, source, "top.spice") == "top.spice"
    assert (folder / "top.spice").resolve() == source.resolve()

    # a second call replaces its own link
    other = touch(tmp_path / "Cells" / "Next.spice")
    assert deck.local_name(folder, other, "top.spice") == "top.spice"
    assert (folder / "top.spice").resolve() == other.resolve()


def test_capital_inside_the_folder_is_linked(tmp_path):
    folder = tmp_path / "run"
    source = touch(folder / "Header.spice")
    assert deck.local_name(folder, source, "header_link.spice") == "header_link.spice"


def test_file_of_its_own_under_the_name_fails(tmp_path):
    folder = tmp_path / "run"
    touch(folder / "cells.spice", "* the bench's own\n")
    source = touch(tmp_path / "Other.spice")
    with pytest.raises(deck.DeckError, match="of its own"):
        deck.local_name(folder, source, "cells.spice")
    assert (folder / "cells.spice").read_text() == "* the bench's own\n"


def test_missing_file_fails(tmp_path):
    with pytest.raises(deck.DeckError, match="missing"):
        deck.local_name(tmp_path, tmp_path / "absent.spice", "absent.spice")


def test_link_name_with_capital_fails(tmp_path):
    source = touch(tmp_path / "a.spice")
    with pytest.raises(deck.DeckError, match="lower-case"):
        deck.local_name(tmp_path / "run", source, "A.spice")


# ----------------------------------------------------------------------------
# Templates
# ----------------------------------------------------------------------------
def test_placeholders_are_filled(tmp_path):
    template = touch(tmp_path / "deck.sp", 'title\n.include "@HEADER@"\n.param fire=@FIRE@ ot0=@OT0@\n')
    text = deck.fill(template, {"HEADER": "h.spice", "FIRE": 20, "OT0": 1})
    assert text == 'title\n.include "h.spice"\n.param fire=20 ot0=1\n'


def test_unfilled_placeholder_fails(tmp_path):
    template = touch(tmp_path / "deck.sp", 'title\n.include "@HEADER@"\n.include "@CELLS@"\n')
    with pytest.raises(deck.DeckError, match="unfilled"):
        deck.fill(template, {"HEADER": "h.spice"})


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(deck.DeckError, match="SIGNOFF_HEADER"):
        deck.environment("SIGNOFF_HEADER")


@pytest.mark.parametrize("text", ["1.8x", "nan"])
def test_garbled_number_in_the_environment_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(deck.DeckError, match="SIGNOFF_VDD"):
        deck.environment_number("SIGNOFF_VDD")


def test_number_in_the_environment_reads(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert deck.environment_number("SIGNOFF_TEMP") == -40.0
