# ============================================================================
# test_model.py       model fit, swing comparison and Icarus runs
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

from tuned_column import deck, model, revision

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
KNOWN = CASES / "model_known" / "params.txt"
GARBLED = CASES / "model_garbled"

sys.path.insert(0, str(ROOT / "tools"))
import transfer  # noqa: E402

# ----------------------------------------------------------------------------
# Fits on signals with a known answer
# ----------------------------------------------------------------------------
def test_transfer_fit_recovers_its_parameters():
    truth = [0.755, 0.86, 0.03, 0.01, 25.0]
    level = np.arange(-0.25, 0.70, 0.005)
    fitted, worst = model.fit_transfer(level, model.transfer(truth, level), reset_level=0.58)
    assert fitted == pytest.approx(truth, rel=1e-3, abs=1e-5)
    assert worst < 1e-6


def test_leakage_fit_recovers_its_parameters():
    level = np.arange(-0.25, 0.70, 0.005)
    current = 2e-13 * np.exp(-level / 0.027) - 7e-16
    fitted = model.fit_leakage(level, current)
    assert fitted["leak_a"] == pytest.approx(2e-13, rel=1e-3)
    assert fitted["leak_slope_mv"] == pytest.approx(27.0, rel=1e-3)
    assert fitted["dark_a"] == pytest.approx(7e-16, rel=0.05)


def test_leakage_that_never_reaches_the_photocurrent_fails():
    level = np.arange(-0.25, 0.70, 0.005)
    with pytest.raises(model.ModelError):
        model.fit_leakage(level, np.full_like(level, 1e-15))


def run(ramp_trip, col_trip, inn_pedestal=1.27, trip_time=10e-6):
    return {"ramp_clamped": 0.9, "col_clamped": 0.7, "inn_clamped": 1.25, "ramp_pedestal": 0.93,
            "inn_pedestal": inn_pedestal, "trip_time": trip_time, "ramp_trip": ramp_trip, "col_trip": col_trip}


def test_comparator_fit_signs_and_scale():
    # offset -1 mV at code 16, 0.8 mV a code, and +2 mV after a 200 mV column step
    zero = run(0.899, 0.7)
    below = run(0.8982, 0.7)
    above = run(0.8998, 0.7)
    common = run(0.701, 0.5)
    fitted = model.comparator_fit(zero, below, above, common)
    assert fitted["offset_mv"] == pytest.approx(-1.0, abs=1e-9)
    assert fitted["trim_step_mv"] == pytest.approx(0.8, abs=1e-9)
    assert fitted["cm_gain"] == pytest.approx((1.0 - -1.0) / -200.0, abs=1e-9)
    assert fitted["clamp_gain"] == pytest.approx(2 / 3, abs=1e-9)


def test_comparator_run_that_trips_at_the_ramp_step_fails():
    early = run(0.899, 0.7, trip_time=5.25e-6)
    with pytest.raises(model.ModelError):
        model.comparator_fit(early, run(0.8982, 0.7), run(0.8998, 0.7), run(0.501, 0.5))


def test_photodiode_capacitance():
    assert model.pd_capacitance(0.016) == pytest.approx(6.25e-15)
    with pytest.raises(model.ModelError):
        model.pd_capacitance(-0.02)


# ----------------------------------------------------------------------------
# Swing comparison
# ----------------------------------------------------------------------------
def test_swing_error_in_both_orders():
    assert model.swing_error_pct(0.51, 0.50) == pytest.approx(2.0)
    assert model.swing_error_pct(0.49, 0.50) == pytest.approx(2.0)
    assert model.swing_error_pct(0.50, 0.51) == pytest.approx(100 * 0.01 / 0.51)
    with pytest.raises(model.ModelError):
        model.swing_error_pct(0.5, 0.0)


def test_swing_of_missing_and_garbled_records(tmp_path):
    with pytest.raises(model.ModelError):
        model.swing_of(tmp_path / "absent.dat")
    (tmp_path / "garbled.dat").write_text("time pd col\n1e-6 0.5 0.7\n2e-6 0.4 x\n")
    with pytest.raises(model.ModelError):
        model.swing_of(tmp_path / "garbled.dat")


# ----------------------------------------------------------------------------
# Parameter and record files
# ----------------------------------------------------------------------------
def test_check_deck_takes_models_and_cells_after_its_title(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("Title of the bench\n* banner\nVdd vdd 0 {vdd}\n.end\n")
    lines = model.check_deck(template, {"HEADER": "h.spice", "NETLIST": "c.spice"}).splitlines()
    assert lines == ["Title of the bench", '.include "h.spice"', '.include "c.spice"',
                     "* banner", "Vdd vdd 0 {vdd}", ".end"]


def test_decision_run_without_its_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "spice", lambda folder, name, text: "error: no fine trip point\n")
    with pytest.raises(deck.DeckError, match="lacks delay_ns"):
        model.decision_delay_ns(tmp_path, {"HEADER": "h.spice", "NETLIST": "c.spice"})


def test_known_parameter_file_reads():
    values = model.read_parameters(KNOWN)
    assert values["gain"] == 0.8
    assert len(values) == 22


@pytest.mark.parametrize("name", ["unparsed.txt", "not_a_number.txt"])
def test_garbled_parameter_file_fails(name):
    with pytest.raises(model.ModelError):
        model.read_parameters(GARBLED / name)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "absent.txt")


def test_garbled_transfer_lines_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_lines(GARBLED / "lines.dat")
    with pytest.raises(model.ModelError):
        model.read_lines(tmp_path / "absent.dat")


def test_code_edges_and_linearity():
    # a wide code 12, so DNL +1 there and -0 elsewhere, and an INL step after it
    codes = [10, 10, 11, 11, 12, 12, 12, 12, 13, 13, 14, 14]
    light = np.arange(len(codes), dtype=float)
    edges = transfer.code_edges(light, 2 * light, codes)
    assert [edge[0] for edge in edges] == [11, 12, 13, 14]
    assert [edge[1] for edge in edges] == [1.5, 3.5, 7.5, 9.5]
    lsb, dnl, inl = transfer.linearity(edges)
    assert lsb == pytest.approx(8 / 3)
    assert dnl == pytest.approx([2 / lsb - 1, 4 / lsb - 1, 2 / lsb - 1])
    assert inl[0] == 0 and inl[-1] == pytest.approx(0)
    with pytest.raises(transfer.TransferError):
        transfer.code_edges(light, light, codes[::-1])


def test_top_code_is_the_highest_read_without_over():
    assert transfer.top_code([1000, 1019, 1023, 1023], [0, 0, 1, 1]) == 1019
    # a line that bends back below full scale, in either order
    assert transfer.top_code([1019, 1023, 1004], [0, 1, 0]) == 1019
    assert transfer.top_code([1004, 1023, 1019], [0, 1, 0]) == 1019
    # code 1023 read by a trip on the last count counts, over does not
    assert transfer.top_code([1022, 1023, 1023], [0, 0, 1]) == 1023


@pytest.mark.parametrize("named", ["nokit", "0000000"])
def test_transfer_record_without_a_known_revision_fails(tmp_path, named):
    with pytest.raises(revision.RevisionError):
        transfer.main(tmp_path, tmp_path / "records", named)
    assert not (tmp_path / "records").exists()


@pytest.mark.parametrize("code, over", [([1023, 1023], [1, 1]), ([1000, 1010], [0]),
                                        ([1000, 1010], [0, 0.5]), ([], [])])
def test_top_code_of_a_bad_sweep_fails(code, over):
    with pytest.raises(transfer.TransferError):
        transfer.top_code(code, over)


# ----------------------------------------------------------------------------
# Icarus runs of the model
# ----------------------------------------------------------------------------
def with_values(tmp_path, name, **changes):
    values = model.read_parameters(KNOWN)
    values.update(changes)
    path = tmp_path / name
    model.write_parameters(path, values)
    return values, path


def test_column_follows_the_transfer_equation(tmp_path):
    model.icarus(tmp_path, "swing", [*model.MODEL_SOURCES, model.SWING_BENCH], "swing_tb",
                 [f"+model_params={KNOWN}", "+record=swing.dat"])
    time, photodiode, column = np.loadtxt(tmp_path / "swing.dat", skiprows=1).T
    # reset level 0.65 V less 50 mV, then 100 pA into 5 fF, 20 mV/us
    assert photodiode[0] == pytest.approx(0.60, abs=1e-9)
    index = np.searchsorted(time, 13.25e-6)
    assert photodiode[index] == pytest.approx(0.60 - 0.2, abs=1e-3)
    assert column[index] == pytest.approx(0.75 - 0.8 * (0.65 - photodiode[index]), abs=1e-6)


def test_dark_code_moves_with_the_offset(tmp_path):
    values, _ = with_values(tmp_path, "unused.txt")
    codes = {}
    # offsets between ramp steps, so that no trip depends on a tie
    for offset in (-1.75, 2.25):
        rows = model.transfer_lines(tmp_path, "dark_low" if offset < 0 else "dark_high",
                                    {**values, "offset_mv": offset, "trim_step_mv": 100.0}, 1, 0.0, 0.0)
        codes[offset] = int(rows[2][0])
    # trim code 16 for a step this large, and 0.5 mV a code at the ramp
    assert codes[-1.75] - codes[2.25] == 8
    assert 10 < codes[2.25] < 40


@pytest.mark.parametrize("name", ["unknown.txt", "unparsed.txt"])
def test_model_stops_on_a_bad_parameter_file(tmp_path, name):
    with pytest.raises(model.ModelError):
        model.icarus(tmp_path, "swing", [*model.MODEL_SOURCES, model.SWING_BENCH], "swing_tb",
                     [f"+model_params={GARBLED / name}", "+record=swing.dat"])


def test_model_stops_on_a_missing_parameter_file(tmp_path):
    with pytest.raises(model.ModelError):
        model.icarus(tmp_path, "swing", [*model.MODEL_SOURCES, model.SWING_BENCH], "swing_tb",
                     [f"+model_params={tmp_path / 'absent.txt'}", "+record=swing.dat"])
