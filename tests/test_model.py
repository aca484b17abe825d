"""Tests of the spectrum measurement, the model's parameter script and its command benches."""

import math
import os
from pathlib import Path

import numpy as np
import pytest

from benches import modulator_dc
from measure.spectrum import sndr
from measure.waveform import WaveformError
from model import bench, params

CASES = Path(__file__).parent / "cases"
RATE = 4.0e6
BAND = 5.0e3


def noisy_tone(amplitude, sigma, length=2 ** 18, tone_bin=37, offset=0.0, seed=3):
    generator = np.random.default_rng(seed)
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * tone_bin * n / length) + sigma * generator.standard_normal(length) + offset


def expected_sndr(amplitude, sigma):
    """Tone power against white noise of variance sigma^2 folded into the band."""
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * BAND / RATE))


# spectrum

@pytest.mark.parametrize("amplitude, sigma", [(0.5, 1e-2), (0.5, 2e-2), (0.1, 1e-3)])
def test_sndr_known_answer(amplitude, sigma):
    print(f"SNDR of a tone of {amplitude} in white noise of {sigma}")
    value, _, _ = sndr(noisy_tone(amplitude, sigma), RATE, BAND, 37)
    assert value == pytest.approx(expected_sndr(amplitude, sigma), abs=0.5)


def test_sndr_removes_offset():
    plain, _, _ = sndr(noisy_tone(0.5, 1e-2), RATE, BAND, 37)
    shifted, _, _ = sndr(noisy_tone(0.5, 1e-2, offset=0.2), RATE, BAND, 37)
    assert shifted == pytest.approx(plain, abs=0.01)


def test_sndr_counts_a_harmonic():
    stream = noisy_tone(0.5, 1e-4)
    n = np.arange(len(stream))
    clean, _, _ = sndr(stream, RATE, BAND, 37)
    # second harmonic 60 dB below the tone
    distorted, _, _ = sndr(stream + 0.5e-3 * np.sin(2 * np.pi * 74 * n / len(stream)), RATE, BAND, 37)
    assert clean > 70
    assert distorted == pytest.approx(60, abs=0.5)


@pytest.mark.parametrize("length, tone_bin", [(1000, 37), (2 ** 18, 2), (2 ** 18, 400)])
def test_sndr_refuses_bad_records(length, tone_bin):
    with pytest.raises(WaveformError):
        sndr(np.ones(length), RATE, BAND, tone_bin)


def test_sndr_refuses_nan():
    stream = noisy_tone(0.5, 1e-2)
    stream[100] = np.nan
    with pytest.raises(WaveformError):
        sndr(stream, RATE, BAND, 37)


# parameter script

def test_white_and_flicker_known_answer():
    white, flicker = 2e-17, 3e-11
    low, high = white + flicker / 1e3, white + flicker / 1e6
    found = params.white_and_flicker(low, high)
    assert found[0] == pytest.approx(white, rel=1e-9)
    assert found[1] == pytest.approx(flicker, rel=1e-9)


def test_noise_shares_split_by_nets(tmp_path):
    devices = params.subcircuits(CASES / "model_ota1.spice")["ota1"]
    nets = {instance: nodes for instance, nodes, _ in devices}
    shares = params.noise_shares(CASES / "model_noise.txt", nets, "xota")
    # xma touches ga (inside), xmc touches only sa and ma (outside); each device once, its sources not again
    assert shares["chopped"] == pytest.approx(3e-8 ** 2)
    assert shares["unchopped"] == pytest.approx(1e-8 ** 2)
    assert shares["gain"] == pytest.approx(2.0)


def test_noise_shares_refuse_unknown_device(tmp_path):
    nets = {"xma": ["fa", "ga", "ps", "ps"]}
    with pytest.raises(params.ParameterError):
        params.noise_shares(CASES / "model_noise.txt", nets, "xota")


def test_noise_shares_refuse_missing_file(tmp_path):
    with pytest.raises(params.ParameterError):
        params.noise_shares(tmp_path / "absent.txt", {}, "xota")


def test_drawn_units():
    counts = params.drawn_units({"SIGNOFF_NETLIST": str(CASES / "model_ota1.spice")})
    assert counts == {"cs1": 3, "cd1": 1, "ci1": 2.5}


def test_figures_refuse_missing_and_garbled():
    assert params.figures("gain = 3.5\nx = 1e-3\n", ["gain", "x"], "case") == {"gain": 3.5, "x": 1e-3}
    with pytest.raises(params.ParameterError):
        params.figures("gain = 3.5\n", ["gain", "x"], "case")
    with pytest.raises(params.ParameterError):
        params.figures("gain = nan\n", ["gain"], "case")


def test_environment_refuses_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(params.ParameterError):
        params.environment()


def test_expand_drops_cell_includes(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* title\n.include {params.ROOT / 'circuits' / 'ota1.sp'}\nv1 a 0 1\n.end\n")
    lines = params.expand(deck, {"ota1"})
    assert lines == ["v1 a 0 1", ".end"]
    broken = tmp_path / "broken.sp"
    broken.write_text("* title\n.include nowhere.sp\n")
    with pytest.raises(params.ParameterError):
        params.expand(broken, set())


# model runner

def test_run_model_without_binary(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "BINARY", tmp_path / "absent")
    with pytest.raises(bench.ModelError, match="model-build"):
        bench.run_model({}, tmp_path, "case", 10)


def test_read_bits_refuses_garbled(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1 0\n0 0\n2 0\n")
    with pytest.raises(bench.ModelError):
        bench.read_bits(path, 3)
    path.write_text("1 0\n0 0\n")
    with pytest.raises(bench.ModelError):
        bench.read_bits(path, 3)


def test_read_counts(tmp_path):
    path = tmp_path / "counts.txt"
    path.write_text("count -4\ncount 2\noffset_word 68 1\n")
    assert bench.read_counts(path) == ([-4, 2], (68, 1))
    path.write_text("count -4\ncount x\noffset_word 68 1\n")
    with pytest.raises(bench.ModelError):
        bench.read_counts(path)
    path.write_text("count -4\n")
    with pytest.raises(bench.ModelError):
        bench.read_counts(path)


# whole-modulator command's failure paths, on a short case

def short_run(path, clocks=8):
    """Whole-modulator waveform of a few clocks, bits alternating, in the bench's columns."""
    period, step = 250e-9, 1e-9
    time = np.arange(0, (clocks + 1) * period, step)
    phase = (time % period) / period
    clock = np.where(phase < 0.5, 1.2, 0.0)
    number = (time // period).astype(int)
    dout = np.where((number % 2 == 0) == (phase > 0.55), 1.2, 0.0)
    columns = [time, clock, dout, -2e-4 * np.ones_like(time), 0.6 + 0.01 * np.sin(time * 1e7), 0.6 * np.ones_like(time),
               0.6 * np.ones_like(time), 0.6 * np.ones_like(time), np.where(number % 2 == 0, 1.2, 0.0)]
    with open(path, "w") as handle:
        handle.write(" ".join(modulator_dc.COLUMNS) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def fake_environment(folder):
    header = folder / "header.spice"
    header.write_text("* case\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(CASES / "model_ota1.spice"),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt",
            "SIGNOFF_SEED": ""}


def test_modulator_dc_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(params, "environment", lambda: fake_environment(tmp_path))

    def failing(deck, run, name, timeout):
        raise params.ParameterError(f"{name}: ngspice failed (timestep too small)")

    monkeypatch.setattr(params, "simulate", failing)
    assert modulator_dc.main([]) == 1
    assert "timestep too small" in capsys.readouterr().err


def test_modulator_dc_fails_on_a_short_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(params, "environment", lambda: fake_environment(tmp_path))

    def short(deck, run, name, timeout):
        short_run(tmp_path / "modulator_dc.txt")
        return "", 1.0

    monkeypatch.setattr(params, "simulate", short)
    assert modulator_dc.main([]) == 1
    assert "window needs clock" in capsys.readouterr().err


def test_modulator_dc_fails_on_a_garbled_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(params, "environment", lambda: fake_environment(tmp_path))

    def garbled(deck, run, name, timeout):
        short_run(tmp_path / "modulator_dc.txt")
        text = (tmp_path / "modulator_dc.txt").read_text().splitlines()
        text[5] = text[5].replace("e", "x", 1)
        (tmp_path / "modulator_dc.txt").write_text("\n".join(text) + "\n")
        return "", 1.0

    monkeypatch.setattr(params, "simulate", garbled)
    assert modulator_dc.main([]) == 1
    assert "not a number" in capsys.readouterr().err


def test_modulator_dc_fails_when_a_block_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(params, "environment", lambda: fake_environment(tmp_path))
    monkeypatch.setattr(modulator_dc, "FIRST", 2)
    monkeypatch.setattr(modulator_dc, "LAST", 5)

    def short(deck, run, name, timeout):
        if name != "modulator_dc":
            raise params.ParameterError(f"{name}: ngspice failed (exit status 1)")
        short_run(tmp_path / "modulator_dc.txt")
        return "", 1.0

    monkeypatch.setattr(params, "simulate", short)
    assert modulator_dc.main([]) == 1
    assert "ota1_params: ngspice failed" in capsys.readouterr().err

