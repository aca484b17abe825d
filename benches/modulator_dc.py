"""Whole modulator on transistors at +15 mV, then the model continued from its state at clock 64."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.density import bits, ones_density, supply_current
from measure.waveform import WaveformError, read, value_at
from model import bench, params

FIRST = 64
LAST = 319
SHUNT = 0.015

# Read the held integrator outputs 15 ns before CLK falls, and CH inside the integrating phase
HOLD_READ = 110e-9
PHASE_READ = 170e-9

COLUMNS = ["time", "v(clk)", "v(dout)", "i(vdd)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)", "v(xdut.ch)"]


def transistor_state(path, vdd, first, last):
    """Bits, supply current, and the integrator states held in every clock from first to last."""
    wave = read(path, COLUMNS)
    moments = wave["time"]
    values, edges = bits(moments, wave["v(clk)"], wave["v(dout)"], vdd)
    density = ones_density(values, first, last)
    current = supply_current(moments, wave["i(vdd)"], edges, first, last)
    x1 = wave["v(xdut.x1p)"] - wave["v(xdut.x1n)"]
    x2 = wave["v(xdut.x2p)"] - wave["v(xdut.x2n)"]
    held = range(first, last + 1)
    states = {
        "x1": np.array([value_at(moments, x1, edges[clock] + HOLD_READ) for clock in held]),
        "x2": np.array([value_at(moments, x2, edges[clock] + HOLD_READ) for clock in held]),
    }
    chopper = value_at(moments, wave["v(xdut.ch)"], edges[first] + PHASE_READ)
    if 0.2 * vdd < chopper < 0.8 * vdd:
        raise WaveformError(f"CH is {chopper:.3f} V in clock {first}, neither 0 nor 1")
    return values, density, current, states, 1 if chopper > vdd / 2 else -1


def orientation(states, model_x1_sign):
    """Sign that turns the transistor's x2 into the model's, from x2's step against x1, and that step's gain."""
    x1 = model_x1_sign * states["x1"][:-1]
    step = np.diff(states["x2"])
    slope = float(np.dot(step, x1) / np.dot(x1, x1))
    return (1.0 if slope > 0 else -1.0), abs(slope)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(arguments)
    try:
        run = params.environment()
        folder = Path(run["SIGNOFF_DIR"])
        vdd = float(run["SIGNOFF_VDD"])

        # whole modulator from a supply ramp
        params.simulate("benches/modulator_dc.sp", run, "modulator_dc", 100 * 60)
        try:
            values, density, current, states, phase = transistor_state(folder / "modulator_dc.txt", vdd, FIRST, LAST)
        except WaveformError as error:
            raise params.ParameterError(f"modulator_dc: {error}") from None
        print(f"modulator_dc: {int(round(density * (LAST - FIRST + 1)))} ones in clocks {FIRST} to {LAST}, "
              f"{current * 1e6:.2f} uA", file=sys.stderr, flush=True)

        # block runs for the model, then the model from the transistors' state at clock 64
        measured, model = params.measure(run)
        sign1 = measured["integrator1"]["orientation"]
        sign2, k2_measured = orientation(states, sign1)
        start = {"x1": sign1 * states["x1"][0], "x2": sign2 * states["x2"][0],
                 "y": 1 if values[FIRST - 1] else -1, "phase": phase}
        clocks = LAST - FIRST + 1
        (model_bits, _), _ = bench.run_model(model, folder, "agreement", clocks, level=SHUNT, low_side=0,
                                             start=start, quiet=True)
    except (params.ParameterError, bench.ModelError) as error:
        print(f"modulator_dc: error: {error}", file=sys.stderr)
        return 1

    model_density = float(np.mean(model_bits))
    matched = float(np.mean(model_bits == values[FIRST:LAST + 1]))
    (folder / "agreement.json").write_text(json.dumps({"start": start, "measured": measured, "model": model}, indent=1))
    params.print_measured(measured)
    print(f"start_x1_mv = {start['x1'] * 1e3:.4f}")
    print(f"start_x2_mv = {start['x2'] * 1e3:.4f}")
    print(f"x2_step_gain = {k2_measured:.4f}")
    print(f"bits_matched = {matched:.4f}")
    print(f"ones = {int(round(density * clocks))}")
    print(f"ones_density = {density:.6f}")
    print(f"supply_current_ua = {current * 1e6:.3f}")
    print(f"model_ones_density = {model_density:.6f}")
    print(f"density_error = {abs(model_density - density):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
