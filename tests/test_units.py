# ============================================================================
# test_units.py       merging of parallel unit devices
# ============================================================================

from pathlib import Path

import pytest

from tuned_column import units

CASES = Path(__file__).parent / "cases"

UNIT = "sky130_fd_pr__nfet_01v8"


def unit_lines(count, drain="tail", source="vss", start=0, ad=0.0609, as_=0.0609):
    return [f"X{start + k} {drain} vbn {source} vss {UNIT} ad={ad} pd=0.71 as={as_} ps=0.71 w=0.42 l=4"
            for k in range(count)]


def netlist(*groups):
    lines = [".subckt comparator vdd vss vbn tail", "C0 tail vss 1.5e-15"]
    for group in groups:
        lines += group
    return "\n".join(lines + [".ends"]) + "\n"


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_two_hundred_units_become_one_device():
    text, removed = units.merge(netlist(unit_lines(200)))
    assert removed == 199
    (line,) = devices(text)
    assert line.startswith("X0 tail vbn vss vss " + UNIT)
    assert line.endswith(" mult=200 m=200")
    assert "w=0.42 l=4" in line
    assert "C0 tail vss 1.5e-15" in text


def test_merged_bias_units_keep_their_mismatch_area(tmp_path):
    # The kit draws threshold mismatch over sqrt(l w mult), so the merged tail
    # must present the area of all its units and the pair's fingers none extra.
    target = tmp_path / "merged.spice"
    assert units.main([str(CASES / "units_bias.spice"), str(target)]) == 0
    lines = {line.split()[0]: line for line in devices(target.read_text())}
    assert set(lines) == {"X0", "X1", "X2", "X14", "XR1"}
    for name, count in (("X2", 12), ("X14", 10)):
        words = dict(word.split("=") for word in lines[name].split()[6:])
        assert words["mult"] == words["m"] == str(count)
        area = float(words["w"]) * float(words["l"]) * float(words["mult"])
        assert area == pytest.approx(count * 0.42 * 4)
    assert "mult" not in lines["X0"] and "mult" not in lines["X1"]
    assert "mult" not in lines["XR1"]


def test_either_orientation_merges_with_its_junctions_swapped():
    forward = unit_lines(10, ad=0.1, as_=0.3)
    backward = unit_lines(10, drain="vss", source="tail", start=10, ad=0.3, as_=0.1)
    for order in ((forward, backward), (backward, forward)):
        (line,) = devices(units.merge(netlist(*order))[0])
        assert " m=20" in line
        drain, source = line.split()[1], line.split()[3]
        assert {drain, source} == {"tail", "vss"}
        expected_ad = 0.1 if drain == "tail" else 0.3
        assert f"ad={expected_ad:g}" in line


def test_junction_areas_are_averaged():
    group = unit_lines(5, ad=0.1) + unit_lines(5, start=5, ad=0.3)
    (line,) = devices(units.merge(netlist(group))[0])
    assert "ad=0.2 " in line and " m=10" in line


def test_fingers_below_the_minimum_keep_their_own_draw():
    pair = [f"X{k} outa inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3.8 as=0.5 ps=3.8 w=3.5 l=2"
            for k in range(2)]
    text, removed = units.merge(netlist(pair, unit_lines(12, start=2)))
    assert removed == 11
    assert len(devices(text)) == 3


def test_different_sizes_do_not_merge():
    longer = [line.replace("l=4", "l=8") for line in unit_lines(10, start=10)]
    text, removed = units.merge(netlist(unit_lines(10), longer))
    assert removed == 18
    assert len(devices(text)) == 2


def test_no_devices_fails():
    with pytest.raises(units.UnitsError, match="no device"):
        units.merge(".subckt empty a b\n.ends\n")


def test_garbled_parameter_fails():
    bad = unit_lines(1)[0].replace("w=0.42", "w=abc")
    with pytest.raises(units.UnitsError, match="not a number"):
        units.merge(netlist([bad]))


def test_missing_file_fails(tmp_path):
    assert units.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
