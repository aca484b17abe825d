"""Tests of the extracted-netlist reduction."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "reduce_fingers.spice"

spec = importlib.util.spec_from_file_location("reduce", ROOT / "layout" / "reduce.py")
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)


def devices(lines):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = fields
    return found


def params(fields):
    return {key: value for key, value in (field.split("=", 1) for field in fields if "=" in field)}


def test_parallel_fingers_merge_with_summed_areas():
    lines, counts = reduce.reduce(str(CASE))
    found = devices(lines)
    merged = params(found["X0"])
    assert found["X0"][1:6] == ["A", "G", "B", "VSS", "sg13_lv_nmos"]
    assert float(merged["w"]) == pytest.approx(4e-6)
    assert merged["ng"] == "2"
    assert float(merged["ad"]) == pytest.approx(1.0e-12)
    assert float(merged["as"]) == pytest.approx(0.8e-12)
    assert float(merged["pd"]) == pytest.approx(6e-6)
    assert counts["mos_in"] == 5 and counts["mos_out"] == 3


def test_other_length_stays_apart():
    found = devices(reduce.reduce(str(CASE))[0])
    assert params(found["X2"])["l"] == "1u"
    assert "X1" not in found


def test_device_with_drain_on_source_splits_its_area():
    found = devices(reduce.reduce(str(CASE))[0])
    shorted = params(found["X6"])
    assert float(shorted["ad"]) + float(shorted["as"]) == pytest.approx(1.2e-12)
    assert shorted["ng"] == "2"


def test_shorted_dummies_dropped_and_wiring_kept():
    lines, counts = reduce.reduce(str(CASE))
    found = devices(lines)
    assert "X3" not in found and "X5" not in found
    assert "X4" in found
    assert counts["dummies"] == 1 and counts["caps_dropped"] == 1
    assert sum(line.startswith("Cw") for line in lines) == 2


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        reduce.reduce(str(tmp_path / "none.spice"))


def test_unreadable_width_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt bad A B G VSS\nX0 A G B VSS sg13_lv_nmos w=two l=0.5u\n.ends bad\n")
    with pytest.raises(SystemExit, match="cannot read the value"):
        reduce.reduce(str(path))


def test_missing_ends_fails(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".subckt open A B G VSS\nX0 A G B VSS sg13_lv_nmos w=1u l=0.5u\n")
    with pytest.raises(SystemExit, match="without .ends"):
        reduce.reduce(str(path))


def test_transistor_without_four_nodes_fails(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text(".subckt short A G VSS\nX0 A G VSS sg13_lv_nmos w=1u l=0.5u\n.ends short\n")
    with pytest.raises(SystemExit, match="four nodes"):
        reduce.reduce(str(path))
