"""First-integrator settling in each integrating phase."""

import argparse
import os
import re
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.waveform import WaveformError, crossings, read, value_at

UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}

# Take the final value this long before P2 falls, ahead of the switch's own injection.
GUARD = 1e-9


def seconds(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([munp]?)s?", text.strip().lower())
    if not match:
        raise WaveformError(f"'{text}' is not a time")
    return float(match[1]) * UNITS[match[2]]


def phases(time, p2d, p2, vdd, start, stop):
    """(P2 rising, P2D rising, P2 falling) of every integrating phase that lies wholly in [start, stop]."""
    rises = crossings(time, p2d, vdd / 2, rising=True)
    opens = crossings(time, p2, vdd / 2, rising=True)
    falls = crossings(time, p2, vdd / 2, rising=False)
    found = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        earlier = opens[opens < rise]
        later = falls[falls > rise]
        if len(earlier) and earlier[-1] >= start and len(later) and later[0] <= stop:
            found.append((float(earlier[-1]), float(rise), float(later[0])))
    if not found:
        raise WaveformError(f"no integrating phase between {start * 1e9:.0f} ns and {stop * 1e9:.0f} ns")
    return found


def settle_time(time, signal, held, begin, end, tolerance):
    """Time from begin to the last exit from the band of +-tolerance times the step around the final value.

    The step is counted from the value held before P2 rises, because the DAC edge at begin also kicks the
    output through C_I1.
    """
    initial = value_at(time, signal, held - GUARD)
    final = value_at(time, signal, end - GUARD)
    step = final - initial
    band = tolerance * abs(step)
    inside = (time > begin) & (time < end - GUARD)
    points = np.concatenate(([begin], time[inside]))
    error = np.abs(np.interp(points, time, signal) - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0, step
    last = outside[-1]
    if last + 1 >= len(points):
        return end - GUARD - begin, step
    share = (error[last] - band) / (error[last] - error[last + 1])
    return float(points[last] + share * (points[last + 1] - points[last]) - begin), step


def worst_case(time, signal, p2d, p2, vdd, start, stop, tolerance, least_step):
    worst = None
    for held, begin, end in phases(time, p2d, p2, vdd, start, stop):
        settle, step = settle_time(time, signal, held, begin, end, tolerance)
        if abs(step) < least_step:
            raise WaveformError(f"the step at {begin * 1e9:.1f} ns is {step * 1e3:.3f} mV, below {least_step * 1e3:.1f} mV: the integrator did not integrate")
        if worst is None or settle > worst[0]:
            worst = (settle, step, begin)
    return worst


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--case", action="append", required=True, help="NAME:START:STOP, for example alternating:10u:12u")
    parser.add_argument("--tolerance", type=float, default=0.005)
    parser.add_argument("--least-step", type=float, default=5e-3, help="smallest differential step, V")
    options = parser.parse_args(arguments)
    print(f"settling: reading {options.waveform}", file=sys.stderr)
    try:
        wave = read(options.waveform, ["time", "v(p2d)", "v(p2)", "v(x1p)", "v(x1n)"])
        signal = wave["v(x1p)"] - wave["v(x1n)"]
        results = []
        for case in options.case:
            parts = case.split(":")
            if len(parts) != 3:
                raise WaveformError(f"case '{case}' is not NAME:START:STOP")
            settle, step, begin = worst_case(wave["time"], signal, wave["v(p2d)"], wave["v(p2)"], options.vdd,
                                             seconds(parts[1]), seconds(parts[2]), options.tolerance, options.least_step)
            results.append((parts[0], settle, step, begin))
    except WaveformError as error:
        print(f"settling: error: {error}", file=sys.stderr)
        return 1
    for name, settle, step, begin in results:
        print(f"settle_{name}_ns = {settle * 1e9:.3f}")
        print(f"step_{name}_mv = {step * 1e3:.3f}")
        print(f"settle_ns = {settle * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
