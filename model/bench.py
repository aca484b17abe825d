"""SNDR and calibrated offset of the real-number model, with parameters from this run's transistors."""

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.spectrum import sndr
from measure.waveform import WaveformError
from model import params

BINARY = ROOT / "build" / "model" / "Vmodel_tb"
RATE = 4.0e6
BAND = 5.0e3
FULL_SCALE = 0.03

# The model's plusargs, in the order of model/modulator.sv
PLUSARGS = ("k1", "dac", "leak1", "k2", "leak2", "b0", "c1", "c2", "offset_normal", "offset_cal",
            "chopper_normal", "chopper_cal", "transition", "cm_cal", "comparator_offset",
            "x1_limit", "x2_limit", "sigma1", "flicker1_chopped", "flicker1_unchopped", "sigma2", "flicker2")

# Spectrum: 2^17 clocks after 2048 to settle, a -3 dBFS tone in bin 37 (1.13 kHz)
SPECTRUM_CLOCKS = 2 ** 17
SETTLE_CLOCKS = 2048
TONE_BIN = 37

# Calibration: reset, the logic's discards and its offset window, then four windows
WINDOW = 2 ** 14
CALIBRATION_CLOCKS = 8 + 256 + WINDOW + 256 + 4 * WINDOW + 64


class ModelError(Exception):
    pass


def run_model(model, folder, name, clocks, calibrate=0, amplitude=0.0, frequency=0.0, level=0.0,
              low_side=1, start=None, seed=1, chop=1, quiet=False, step_clock=None):
    """One Verilator run; returns (bits as 0/1, CAL per clock, window counts, offset word)."""
    if not BINARY.is_file():
        raise ModelError(f"{BINARY} is missing; build it with 'make model-build' before sign-off")
    start = start or {"x1": 0.0, "x2": 0.0, "y": 1, "phase": 1}
    values = dict(model)
    if quiet:
        for noise in ("sigma1", "flicker1_chopped", "flicker1_unchopped", "sigma2", "flicker2"):
            values[noise] = 0.0
    bits_path = Path(folder) / f"{name}_bits.txt"
    counts_path = Path(folder) / f"{name}_counts.txt"
    command = [str(BINARY)] + [f"+{key}={values[key]:.12g}" for key in PLUSARGS]
    command += [f"+chop={chop}", f"+x1={start['x1']:.12g}", f"+x2={start['x2']:.12g}", f"+y={int(start['y'])}",
                f"+phase={int(start['phase'])}", f"+seed={seed}", f"+clocks={clocks}", f"+calibrate={calibrate}",
                f"+amplitude={amplitude:.12g}", f"+frequency={frequency:.12g}", f"+level={level:.12g}",
                f"+low_side={low_side}", f"+step_clock={clocks + 1 if step_clock is None else step_clock}", f"+bits={bits_path}", f"+counts={counts_path}"]
    (Path(folder) / f"{name}.cmd").write_text(" ".join(command) + "\n")
    print(f"model: {name}, {clocks} clocks", file=sys.stderr, flush=True)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: the model did not finish in 600 s") from None
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"{name}: the model exited with {result.returncode}: {(result.stdout + result.stderr).strip()[-300:]}")
    return read_bits(bits_path, clocks), read_counts(counts_path)


def read_bits(path, clocks):
    if not Path(path).is_file():
        raise ModelError(f"{path}: the model wrote no bits")
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 2 or any(word not in ("0", "1") for word in words):
            raise ModelError(f"{path}, line {number}: '{line}' is not a bit and a CAL level")
        rows.append((int(words[0]), int(words[1])))
    if len(rows) != clocks:
        raise ModelError(f"{path}: {len(rows)} bits where the run had {clocks} clocks")
    table = np.array(rows)
    return table[:, 0], table[:, 1]


def read_counts(path):
    if not Path(path).is_file():
        raise ModelError(f"{path}: the model wrote no counts")
    counts, word = [], None
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        try:
            if words[0] == "count" and len(words) == 2:
                counts.append(int(words[1]))
                continue
            if words[0] == "offset_word" and len(words) == 3:
                word = (int(words[1]), int(words[2]))
                continue
        except (IndexError, ValueError):
            pass
        raise ModelError(f"{path}, line {number}: '{line}' is neither a count nor the offset word")
    if word is None:
        raise ModelError(f"{path}: no offset word at the end of the run")
    return counts, word


def spectrum_figures(model, folder, seed, chop=1, dbfs=-3):
    """SNDR for a tone at dbfs, low-side connection, CAL low."""
    clocks = SETTLE_CLOCKS + SPECTRUM_CLOCKS
    frequency = TONE_BIN * RATE / SPECTRUM_CLOCKS
    amplitude = FULL_SCALE * 10 ** (dbfs / 20)
    name = ("spectrum" if chop else "spectrum_unchopped") + ("" if dbfs == -3 else f"_{abs(dbfs)}dbfs")
    (bits, _), _ = run_model(model, folder, name, clocks, amplitude=amplitude, frequency=frequency, seed=seed, chop=chop)
    stream = 2.0 * bits[SETTLE_CLOCKS:] - 1.0
    try:
        value, frequencies, power = sndr(stream, RATE, BAND, TONE_BIN)
    except WaveformError as error:
        raise ModelError(f"spectrum: {error}") from None
    np.savetxt(Path(folder) / f"{name}.txt",
               np.column_stack([frequencies, power])[: int(2 * BAND * SPECTRUM_CLOCKS / RATE)],
               header="frequency_hz power_db", fmt="%.6g")
    return value


def offset_figures(model, folder, seed):
    """Offset before and after calibration on the window counts, input shorted, the logic in the loop."""
    _, (counts, (word, stored)) = run_model(model, folder, "calibration", CALIBRATION_CLOCKS, calibrate=1, seed=seed)
    if not stored:
        raise ModelError("calibration: the logic stored no offset word")
    if len(counts) < 4:
        raise ModelError(f"calibration: {len(counts)} window counts where four were expected")
    counts = np.array(counts[:4], dtype=float)
    step = model["dac"] / WINDOW
    after = float(np.mean(counts)) * step
    before = float(np.mean(counts + word)) * step
    return {"offset_word": word, "window_counts": counts.tolist(), "offset_before": before, "offset_after": after}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--chop", type=int, default=1, help="0 runs the model without chopping")
    options = parser.parse_args(arguments)
    try:
        run = params.environment()
        folder = Path(run["SIGNOFF_DIR"])
        measured, model = params.measure(run)
        seed = int(run["SIGNOFF_SEED"] or 0) + 1
        value = spectrum_figures(model, folder, seed, chop=options.chop)
        offsets = offset_figures(model, folder, seed)
    except (params.ParameterError, ModelError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    (folder / "model.json").write_text(json.dumps({"measured": measured, "model": model, "offsets": offsets}, indent=1))
    params.print_measured(measured)
    for name in PLUSARGS:
        print(f"model_{name} = {model[name]:.6g}")
    print(f"ktc_noise_uv = {model['ktc_uv']:.4f}")
    print(f"ota1_thermal_noise_uv = {model['ota1_thermal_uv']:.4f}")
    print(f"sndr_db = {value:.3f}")
    print(f"offset_before_uv = {offsets['offset_before'] * 1e6:.3f}")
    print(f"offset_after_signed_uv = {offsets['offset_after'] * 1e6:.3f}")
    print(f"offset_after_uv = {abs(offsets['offset_after']) * 1e6:.3f}")
    print(f"cal_error_uv = {abs(measured['integrator1']['cal_error']) * 1e6:.4f}")
    print(f"out_cm_error_mv = {measured['integrator1']['out_cm_error_mv']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
