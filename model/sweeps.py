"""Model runs outside CI: without chopping, DC sweep, overload recovery and SNDR against input level."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import bench, params

# DC sweep: 2^14 clocks a point after 1024 to settle, as one window of the logic
SWEEP_CLOCKS = 1024 + bench.WINDOW
SWEEP_LEVELS_MV = np.arange(-35.0, 35.5, 1.0)

# Overload: +35 mV for 4096 clocks, then 0 V
OVERLOAD_CLOCKS = 4096
RECOVERY_CLOCKS = 4096

LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -10, -6, -3, -2, -1)


def sweep(model, folder, seed):
    """Input-referred mean of each DC point from its ones density, with the model's DAC level."""
    rows = []
    for level in SWEEP_LEVELS_MV:
        (bits, _), _ = bench.run_model(model, folder, "sweep", SWEEP_CLOCKS, level=level * 1e-3, seed=seed)
        density = float(np.mean(bits[1024:]))
        rows.append((level, density, (2 * density - 1) * model["dac"] * 1e3))
    return rows


def recovery(model, folder, seed):
    """Clocks after the overload ends until a 256-clock running density stays within 0.02 of one half."""
    (high, _), _ = bench.run_model(model, folder, "overload", OVERLOAD_CLOCKS, level=0.035, seed=seed)
    (bits, _), _ = bench.run_model(model, folder, "recovery", OVERLOAD_CLOCKS + RECOVERY_CLOCKS, level=0.035,
                                   seed=seed, step_clock=OVERLOAD_CLOCKS)
    running = np.convolve(bits[OVERLOAD_CLOCKS:], np.ones(256) / 256, mode="valid")
    settled = np.abs(running - 0.5) <= 0.02
    if not settled[-1]:
        raise bench.ModelError("recovery: the density has not returned to one half by the end of the run")
    last_bad = np.where(~settled)[0]
    first_good = int(last_bad[-1] + 1) if len(last_bad) else 0
    return {"overload_density": float(np.mean(high[1024:])), "recovery_clocks": first_good}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(arguments)
    try:
        run = params.environment()
        folder = Path(run["SIGNOFF_DIR"])
        measured, model = params.measure(run, full=True)
        seed = 1
        unchopped = bench.spectrum_figures(model, folder, seed, chop=0)
        chopped = bench.spectrum_figures(model, folder, seed, chop=1)
        levels = []
        for dbfs in LEVELS_DBFS:
            levels.append((dbfs, bench.spectrum_figures(model, folder, seed, chop=1, dbfs=dbfs)))
        rows = sweep(model, folder, seed)
        recovered = recovery(model, folder, seed)
    except (params.ParameterError, bench.ModelError) as error:
        print(f"sweeps: error: {error}", file=sys.stderr)
        return 1
    result = {"corner": run["SIGNOFF_CORNER"], "sndr_db": chopped, "sndr_unchopped_db": unchopped,
              "sndr_by_level": levels, "dc_sweep": rows, "recovery": recovered, "model": model}
    (folder / "sweeps.json").write_text(json.dumps(result, indent=1))
    print(f"sndr_db = {chopped:.3f}")
    print(f"sndr_unchopped_db = {unchopped:.3f}")
    for dbfs, value in levels:
        print(f"sndr_{abs(dbfs)}dbfs_db = {value:.3f}")
    for level, density, mean in rows:
        print(f"sweep {level:+.1f} mV: density {density:.5f}, reads {mean:+.4f} mV, error {mean - level:+.4f} mV")
    print(f"overload_density = {recovered['overload_density']:.5f}")
    print(f"recovery_clocks = {recovered['recovery_clocks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
