# ============================================================================
# test_revision.py     revision named by the records
# ============================================================================

import subprocess

import pytest

from tuned_column import revision


def head():
    return subprocess.run(["git", "-C", str(revision.ROOT), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()


def test_a_commit_of_the_history_is_kept():
    assert revision.checked(head()) == head()


@pytest.mark.parametrize("text", ["", "HEAD", "nokit", "5fd990", "5FD9908", "5fd9908 ", None])
def test_garbled_revision_fails(text):
    with pytest.raises(revision.RevisionError, match="not a revision hash"):
        revision.checked(text)


def test_revision_outside_the_history_fails():
    with pytest.raises(revision.RevisionError, match="not a commit"):
        revision.checked("0000000")
