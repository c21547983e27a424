# =============================================================================
# deck.py             deck templates filled and run in a folder
# =============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

PLACEHOLDER = re.compile(r"@[A-Z0-9]+@")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class DeckError(RuntimeError):
    """A deck that can't be composed or run."""


# -----------------------------------------------------------------------------
# Files a deck reads
# -----------------------------------------------------------------------------
def local_name(folder, path, name):
    """Name by which a deck in folder reads path, in lower case and relative.

    ngspice lowercases the whole deck, quoted paths too, so a file outside the
    folder, or one whose name holds a capital, is linked in under name.
    """
    if name != name.lower() or "/" in name:
        raise DeckError(f"link name {name!r} must be one lower-case file name")
    folder = Path(folder)
    path = Path(path).resolve()
    if not path.is_file():
        raise DeckError(f"{path} is missing")
    try:
        relative = str(path.relative_to(folder.resolve()))
        if relative == relative.lower():
            return relative
    except ValueError:
        pass
    link = folder / name
    if link.is_symlink():
        link.unlink()
    elif link.exists():
        raise DeckError(f"{link} is a file of its own, so {path} can't be linked there")
    link.symlink_to(path)
    return name


# -----------------------------------------------------------------------------
# Templates and runs
# -----------------------------------------------------------------------------
def fill(template, values):
    text = Path(template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if PLACEHOLDER.search(text):
        raise DeckError(f"{Path(template).name}: a placeholder is left unfilled")
    return text


def spice(folder, name, text):
    """Batch ngspice run of one deck in folder; its output, or DeckError."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise DeckError(f"{name}: ngspice exited with {done.returncode}, see {folder / name}.log")
    return done.stdout


def figures(text, names, what):
    """Values that a run printed as 'name = number', for each of names."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        key = name.lower()

        # a failed meas keeps the value that its name held before
        failed = rf"^\s*(meas\s+\w+\s+)?{re.escape(key)}\b.*failed"
        if re.search(failed, text, re.MULTILINE | re.IGNORECASE):
            raise DeckError(f"{what}: measure {name} failed")
        if key not in found:
            raise DeckError(f"{what}: ngspice output lacks {name}")
        try:
            value = float(found[key])
        except ValueError:
            raise DeckError(f"{what}: {name} is not a number ({found[key]!r})") from None
        if not math.isfinite(value):
            raise DeckError(f"{what}: {name} is not finite")
        values[name] = value
    return values


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"{name} is not set")
    return value


def environment_number(name):
    text = environment(name)
    try:
        value = float(text)
    except ValueError:
        raise DeckError(f"{name} is not a number") from None
    if not math.isfinite(value):
        raise DeckError(f"{name} is not finite")
    return value
