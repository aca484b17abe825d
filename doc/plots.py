"""Datasheet plots from the sign-off tables and the recorded model runs."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.waveform import read

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (5.0, 3.2)


class PlotError(Exception):
    pass


def need(path):
    if not Path(path).is_file():
        raise PlotError(f"{path} is missing; run the sign-off or the recorded make target first")
    return Path(path)


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {path}")


def spectrum(signoff, out):
    data = np.loadtxt(need(signoff / "spec" / "model" / "tt" / "spectrum.txt"))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(data[1:, 0], data[1:, 1], linewidth=0.6)
    axis.axvline(5e3, color="grey", linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power per bin (dB)")
    axis.set_title("Model output spectrum, -3 dBFS, tt", fontsize=9)
    axis.set_ylim(-180, 5)
    finish(figure, out / "spectrum.png")


def sndr_level(sweeps, out):
    result = json.loads(need(sweeps / "tt" / "sweeps.json").read_text())
    levels = np.array(result["sndr_by_level"])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(levels[:, 0], levels[:, 1], marker="o")
    axis.axhline(74, color="grey", linestyle=":")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 5 kHz (dB)")
    axis.set_title("Model SNDR against input level, tt", fontsize=9)
    axis.grid(True, linewidth=0.3)
    finish(figure, out / "sndr_level.png")


def dc_sweep(sweeps, out):
    result = json.loads(need(sweeps / "tt" / "sweeps.json").read_text())
    rows = np.array(result["dc_sweep"])
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(rows[:, 0], (rows[:, 2] - rows[:, 0]) * 1e3, marker=".")
    axis.set_xlabel("shunt voltage (mV)")
    axis.set_ylabel("reading less input (uV)")
    axis.set_title("Model DC sweep, 2^14-clock windows, tt", fontsize=9)
    axis.grid(True, linewidth=0.3)
    finish(figure, out / "dc_sweep.png")


def printed(path, name):
    for line in need(path).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise PlotError(f"{path} prints no {name}")


def offsets(signoff, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for place, corner in enumerate(CORNERS):
        runs = sorted((signoff / "spec" / "model").glob(f"{corner}_sample_*"))
        if len(runs) != 10:
            raise PlotError(f"{len(runs)} mismatch samples of the model at {corner}, where 10 were expected")
        before = [printed(run / "command.log", "offset_before_uv") for run in runs]
        after = [printed(run / "command.log", "offset_after_signed_uv") for run in runs]
        axis.scatter(np.full(len(before), place - 0.1), before, marker="x", color="C0", label="before" if place == 0 else None)
        axis.scatter(np.full(len(after), place + 0.1), after, marker="o", color="C1", label="after" if place == 0 else None)
    axis.axhline(60, color="grey", linestyle=":")
    axis.axhline(-60, color="grey", linestyle=":")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("input-referred offset (uV)")
    axis.set_title("Model offset on the window counts, 10 samples a corner", fontsize=9)
    axis.legend(fontsize=8)
    finish(figure, out / "offsets.png")


def settling(signoff, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        wave = read(need(signoff / "spec" / "integrator1_step" / corner / "integrator1_step.txt"),
                    ["time", "v(p2d)", "v(x1p)", "v(x1n)"])
        time = wave["time"]
        x1 = wave["v(x1p)"] - wave["v(x1n)"]
        window = (time > 2.5e-6) & (time < 2.9e-6)
        axis.plot((time[window] - 2.5e-6) * 1e9, x1[window] * 1e3, linewidth=0.8, label=corner)
    axis.set_xlabel("time from 2.5 us (ns)")
    axis.set_ylabel("x1 (mV)")
    axis.set_title("First integrator x1, extracted, 60 mV step (input -FS, bit +FS)", fontsize=9)
    axis.legend(fontsize=8)
    finish(figure, out / "settling.png")


def loop_gain(signoff, out):
    wave = read(need(signoff / "spec" / "ota1_loop" / "tt" / "ota1_loop_gain.txt"), ["frequency", "tidb", "tiph", "thdb", "thph"])
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(SIZE[0], 4.0), sharex=True)
    for name, label in (("ti", "integrating phase"), ("th", "hold phase")):
        gain.semilogx(wave["frequency"], wave[f"{name}db"], label=label)
        phase.semilogx(wave["frequency"], wave[f"{name}ph"], label=label)
    gain.axhline(0, color="grey", linestyle=":")
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("ota1 loop gain, extracted, tt", fontsize=9)
    gain.legend(fontsize=8)
    finish(figure, out / "loop_gain.png")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff/seishuntmod", help="folder of a whole sign-off run")
    parser.add_argument("--model", help="folder of a run of the model bench, if not the sign-off run's")
    parser.add_argument("--sweeps", default="build/model_sweeps/spec/model_sweeps", help="folder of make model-sweeps")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(arguments)
    out = Path(options.out)
    try:
        model = Path(options.model or options.signoff)
        spectrum(model, out)
        offsets(model, out)
        settling(Path(options.signoff), out)
        loop_gain(Path(options.signoff), out)
        sndr_level(Path(options.sweeps), out)
        dc_sweep(Path(options.sweeps), out)
    except Exception as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
