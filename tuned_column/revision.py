# =============================================================================
# revision.py         revision that a record is made from
# =============================================================================

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HASH = re.compile(r"[0-9a-f]{7,40}")


class RevisionError(ValueError):
    pass


def checked(revision, root=ROOT):
    """The revision, once git finds it as a commit of the project's history."""
    if not isinstance(revision, str) or not HASH.fullmatch(revision):
        raise RevisionError(f"{revision!r} is not a revision hash")
    found = subprocess.run(["git", "-C", str(root), "cat-file", "-e", f"{revision}^{{commit}}"],
                           capture_output=True)
    if found.returncode != 0:
        raise RevisionError(f"{revision} is not a commit in the history of {root}")
    return revision
