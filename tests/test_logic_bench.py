# ============================================================================
# test_logic_bench.py        figures of the logic bench and reset test
# ============================================================================

import pytest

from tuned_column import logic

BENCH_PASS = """line 1 dark: code 28 over 0, model 28 0
lines = 17
failures = 0
"""

BENCH_FAIL = """FAIL dark trim 31: code 1 over 0, the model expects 1023 1
lines = 17
failures = 1
"""


def test_counts_read_exactly():
    assert logic.counts(BENCH_FAIL, ["failures", "lines"], "bench") == {"failures": 1, "lines": 17}


@pytest.mark.parametrize("text", [
    "lines = 17\n",
    "failures = one\nlines = 17\n",
    "failures = -1\nlines = 17\n",
    "failures = 2.5\nlines = 17\n",
    "failures = 0\nfailures = 0\nlines = 17\n",
    "",
])
def test_counts_reject_missing_or_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.counts(text, ["failures", "lines"], "bench")


def test_failing_run_keeps_its_figure():
    assert logic.judged(BENCH_FAIL, 1, "failures", "bench") == {"failures": 1}
    assert logic.judged(BENCH_PASS, 0, "failures", "bench") == {"failures": 0}


def test_crash_with_clean_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.judged(BENCH_PASS, 1, "failures", "bench")


@pytest.mark.parametrize("rtl, cells", [((2, 17, 0), (0, 17, 1)), ((0, 17, 1), (2, 17, 0))])
def test_views_add_up(rtl, cells, monkeypatch, tmp_path, capsys):
    results = {"rtl": rtl, "cells": cells}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "run_view", lambda folder, view, kit: results[view])
    assert logic.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert "failures = 2" in printed
    assert "unknown_outputs = 1" in printed


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() == 1


def test_unknown_view_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.sources("nokit", tmp_path)
