"""Tests of the clock coupling balance check."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "coupling_clocks.spice"
GARBLED = ROOT / "tests" / "cases" / "coupling_garbled.spice"

spec = importlib.util.spec_from_file_location("coupling", ROOT / "layout" / "coupling.py")
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)


def run(*args):
    return coupling.main([str(CASE), "--pair", "CH", "CHB", *args])


def figures(victim):
    (row,) = coupling.check(str(CASE), [("CH", "CHB")], [victim])
    return row[3:]


def test_balanced_victim_passes(capsys):
    assert run("--victims", "bias") == 0
    first, second, difference = figures("bias")
    assert first == pytest.approx(2.0)
    assert second == pytest.approx(2.2)
    assert difference == pytest.approx(0.2)
    assert "within 0.50 fF" in capsys.readouterr().out


def test_unbalanced_victim_fails(capsys):
    assert run("--victims", "bias", "out") == 1
    first, second, difference = figures("out")
    assert (first, second) == (pytest.approx(3.0), pytest.approx(1.0))
    assert difference == pytest.approx(2.0)
    assert "FAIL" in capsys.readouterr().err


def test_wider_bound_passes():
    assert run("--victims", "out", "--bound", "2.5") == 0


def test_swapped_order_and_split_capacitors_sum():
    first, second, difference = figures("split")
    assert first == pytest.approx(2.0)
    assert second == pytest.approx(2.1)
    assert difference == pytest.approx(0.1)


def test_net_names_ignore_case():
    assert figures("OUT")[:2] == (pytest.approx(3.0), pytest.approx(1.0))


def test_victim_without_coupling_reads_zero():
    assert figures("quiet") == (0.0, 0.0, 0.0)
    assert run("--victims", "quiet") == 0


def test_missing_victim_fails(capsys):
    assert run("--victims", "bias", "cmfb") == 1
    assert "net cmfb is not in" in capsys.readouterr().err


def test_missing_aggressor_fails(capsys):
    assert coupling.main([str(CASE), "--pair", "CH", "P1", "--victims", "bias"]) == 1
    assert "net P1 is not in" in capsys.readouterr().err


def test_garbled_capacitor_fails(capsys):
    assert coupling.main([str(GARBLED), "--pair", "CH", "CHB", "--victims", "OUT"]) == 1
    assert "cannot read the capacitance '2.0e-1S'" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert coupling.main([str(tmp_path / "none.spice"), "--pair", "CH", "CHB", "--victims", "OUT"]) == 1
    assert "cannot read" in capsys.readouterr().err

