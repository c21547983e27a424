# ============================================================================
# test_power.py        power figures from the column and kit-cell logic runs
# ============================================================================

import pytest

from tuned_column import deck, power

COLUMN_OUTPUT = """
convert_rise = 1.4653e-05
convert_fall = 1.17053e-04
line_code = 4.42e+02
line_valid = 1.0
column_uw = 1.0e+01
"""

LOGIC_OUTPUT = """
convert_rise = 4.2518e-06
window_clocks = 41.4
captured = 2.1e+01
over_at = 0.0
logic_charge_fc = 5.0e+01
clock_uw = 0.1
"""


def column():
    return power.figures(COLUMN_OUTPUT, power.COLUMN_FIGURES, "column")


def logic():
    return power.figures(LOGIC_OUTPUT, power.LOGIC_FIGURES, "logic")


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
def test_total_adds_charge_per_clock_at_the_clock_rate():
    # 50 fC a clock at 1.8 V and 10 MHz is 0.9 uW
    total, logic_uw = power.total_uw(column(), logic(), 1.8)
    assert logic_uw == pytest.approx(0.9, rel=1e-9)
    assert total == pytest.approx(10.0 + 0.9 + 0.1, rel=1e-9)


def test_sequences_that_held_pass():
    power.check_column(column())
    power.check_logic(logic(), 20)


# ----------------------------------------------------------------------------
# Broken sequences
# ----------------------------------------------------------------------------
def test_capture_of_another_count_fails():
    with pytest.raises(power.PowerError, match="captured"):
        power.check_logic(logic(), 19)


def test_convert_a_clock_late_fails():
    values = logic()
    values["convert_rise"] += 100e-9
    with pytest.raises(power.PowerError, match="convert rose"):
        power.check_logic(values, 20)


def test_over_on_a_line_in_range_fails():
    values = logic()
    values["over_at"] = 1.8
    with pytest.raises(power.PowerError, match="over"):
        power.check_logic(values, 20)


def test_short_conversion_fails():
    values = column()
    values["convert_fall"] -= 10e-6
    with pytest.raises(power.PowerError, match="clocks"):
        power.check_column(values)


def test_line_without_valid_fails():
    values = column()
    values["line_valid"] = 0.0
    with pytest.raises(power.PowerError, match="valid"):
        power.check_column(values)


def test_code_out_of_mid_scale_fails():
    values = column()
    values["line_code"] = 1023
    with pytest.raises(power.PowerError, match="mid-scale"):
        power.check_column(values)


# ----------------------------------------------------------------------------
# Missing and garbled output
# ----------------------------------------------------------------------------
def test_missing_figure_fails():
    text = COLUMN_OUTPUT.replace("column_uw = 1.0e+01\n", "")
    with pytest.raises(deck.DeckError, match="lacks column_uw"):
        power.figures(text, power.COLUMN_FIGURES, "column")


def test_garbled_figure_fails():
    text = LOGIC_OUTPUT.replace("5.0e+01", "5.0e+0x")
    with pytest.raises(deck.DeckError, match="not a number"):
        power.figures(text, power.LOGIC_FIGURES, "logic")


def test_failed_measure_fails_though_its_old_value_prints():
    text = "meas tran column_current avg i(vdd) from=1e-05 to=2e-05 failed!\n" + COLUMN_OUTPUT
    figures = ["convert_rise", "column_current"]
    with pytest.raises(deck.DeckError, match="column_current failed"):
        power.figures(text + "column_current = 3.0e-06\n", figures, "column")


def test_infinite_figure_fails():
    text = LOGIC_OUTPUT.replace("5.0e+01", "inf")
    with pytest.raises(deck.DeckError, match="not finite"):
        power.figures(text, power.LOGIC_FIGURES, "logic")


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert power.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
