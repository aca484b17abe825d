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

# Read each held value this long before P1D falls, clear of the bottom-plate switch's own transient.
HOLD_LEAD = 10e-9

# End the search this long before P2 falls, ahead of the top-plate switch's own injection.
GUARD = 1e-9


def seconds(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([munp]?)s?", text.strip().lower())
    if not match:
        raise WaveformError(f"'{text}' is not a time")
    return float(match[1]) * UNITS[match[2]]


def phases(time, p1d, p2d, p2, vdd, start, stop):
    """(hold before, P2D rising, P2 falling, hold after) of every integrating phase inside [start, stop].

    The holds are the instants HOLD_LEAD before P1D falls in the clock of the phase and in the next clock,
    so the step runs from hold to hold.
    """
    holds = crossings(time, p1d, vdd / 2, rising=False) - HOLD_LEAD
    rises = crossings(time, p2d, vdd / 2, rising=True)
    falls = crossings(time, p2, vdd / 2, rising=False)
    found = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        before = holds[holds < rise]
        end = falls[falls > rise]
        if not len(before) or before[-1] < start or not len(end):
            continue
        after = holds[holds > end[0]]
        if len(after) and after[0] <= stop:
            found.append((float(before[-1]), float(rise), float(end[0]), float(after[0])))
    if not found:
        raise WaveformError(f"no integrating phase with a hold on either side between {start * 1e9:.0f} ns and {stop * 1e9:.0f} ns")
    return found


def settle_time(time, signal, before, begin, end, after, band, ripple=0.0):
    """Time from begin to the last exit from the band of +-band volts around the held value after.

    The step runs from the value held before the phase to the value held in the next P1, because the DAC
    edge at begin also kicks the output through C_I1, and because an error still present when P2 ends is
    integrated. A phase that ends outside the band reads the whole phase, up to GUARD before end.
    The part of the jump into the next P1 that is not settling, ripple (see chopper_ripple), is taken
    off the held value.
    """
    initial = value_at(time, signal, before)
    final = value_at(time, signal, after) - ripple
    step = final - initial
    stop = end - GUARD
    inside = (time > begin) & (time < stop)
    points = np.concatenate(([begin], time[inside], [stop]))
    error = np.abs(np.interp(points, time, signal) - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0, step
    last = outside[-1]
    if last + 1 >= len(points):
        return stop - begin, step
    share = (error[last] - band) / (error[last] - error[last + 1])
    return float(points[last] + share * (points[last + 1] - points[last]) - begin), step


def chopper_ripple(time, signal, chopper, vdd, found):
    """Jump of x1 from the end of P2 to the next hold that is not settling, one value a phase.

    The jump is fitted as k + r c + g s, with c the chopper phase (+1 or -1) in the next P1 and s the sign
    of the step. r c is the OTA's offset turning over with the chopper, and k the same shift in every
    phase, from the offset that the choppers leave and the switch charge as P2 opens, which x1 shows
    differently in P2 and in P1. Both are taken off. g s is the step still settling, and stays in. The
    bit pattern must give steps of both signs and must not tie their sign to the chopper phase.
    """
    jumps, phases_of_chopper, signs = [], [], []
    for before, begin, end, after in found:
        jumps.append(value_at(time, signal, after) - value_at(time, signal, end - GUARD))
        level = value_at(time, chopper, after)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise WaveformError(f"CH is {level:.3f} V at {after * 1e9:.1f} ns, neither 0 nor 1")
        phases_of_chopper.append(1.0 if level > vdd / 2 else -1.0)
        signs.append(np.sign(value_at(time, signal, after) - value_at(time, signal, before)))
    matrix = np.column_stack([np.ones(len(jumps)), phases_of_chopper, signs])
    if np.linalg.matrix_rank(matrix) < 3:
        raise WaveformError("the bit pattern ties the sign of each step to the chopper phase, or gives steps of one sign only, so the chopper's jump cannot be told from settling")
    (shift, ripple, _), *_ = np.linalg.lstsq(matrix, np.array(jumps), rcond=None)
    return [shift + ripple * phase for phase in phases_of_chopper], float(ripple), float(shift)


def held_steps(time, signal, found, ripples):
    """Step of each phase from hold to hold, less the part of the jump that is not settling."""
    return [value_at(time, signal, after) - ripple - value_at(time, signal, before)
            for (before, _, _, after), ripple in zip(found, ripples)]


def dac_step(time, signal, chopper, p1d, p2d, p2, vdd, start, stop, least_step):
    """Mean size of the steps inside [start, stop], which at zero input is the full-scale DAC step."""
    found = phases(time, p1d, p2d, p2, vdd, start, stop)
    ripples, _, _ = chopper_ripple(time, signal, chopper, vdd, found)
    size = float(np.mean(np.abs(held_steps(time, signal, found, ripples))))
    if size < least_step:
        raise WaveformError(f"the mean step between {start * 1e9:.0f} ns and {stop * 1e9:.0f} ns is {size * 1e3:.3f} mV, below {least_step * 1e3:.1f} mV: the integrator did not integrate")
    return size


def worst_case(time, signal, chopper, p1d, p2d, p2, vdd, start, stop, band, least_step):
    found = phases(time, p1d, p2d, p2, vdd, start, stop)
    ripples, chopper_share, shift = chopper_ripple(time, signal, chopper, vdd, found)
    worst = None
    for (before, begin, end, after), ripple in zip(found, ripples):
        settle, step = settle_time(time, signal, before, begin, end, after, band, ripple)
        if abs(step) < least_step:
            raise WaveformError(f"the step at {begin * 1e9:.1f} ns is {step * 1e3:.3f} mV, below {least_step * 1e3:.1f} mV: the integrator did not integrate")
        if worst is None or settle > worst[0]:
            worst = (settle, step, begin, abs(chopper_share), shift)
    return worst


def window(case):
    parts = case.split(":")
    if len(parts) != 3:
        raise WaveformError(f"case '{case}' is not NAME:START:STOP")
    return parts[0], seconds(parts[1]), seconds(parts[2])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--case", action="append", required=True, help="NAME:START:STOP, for example alternating:10u:12u")
    parser.add_argument("--reference", required=True, help="case at zero input, whose mean step is the full-scale DAC step")
    parser.add_argument("--tolerance", type=float, default=0.005, help="band as a share of the full-scale DAC step")
    parser.add_argument("--least-step", type=float, default=5e-3, help="smallest differential step, V")
    options = parser.parse_args(arguments)
    print(f"settling: reading {options.waveform}", file=sys.stderr)
    try:
        cases = [window(case) for case in options.case]
        references = [case for case in cases if case[0] == options.reference]
        if not references:
            raise WaveformError(f"no case is named '{options.reference}', the reference for the DAC step")
        wave = read(options.waveform, ["time", "v(ch)", "v(p1d)", "v(p2d)", "v(p2)", "v(x1p)", "v(x1n)"])
        signal = wave["v(x1p)"] - wave["v(x1n)"]
        clocks = (wave["v(ch)"], wave["v(p1d)"], wave["v(p2d)"], wave["v(p2)"], options.vdd)

        # Set one absolute band for every case from the DAC step at zero input
        _, start, stop = references[0]
        full_scale = dac_step(wave["time"], signal, *clocks, start, stop, options.least_step)
        band = options.tolerance * full_scale
        print(f"settling: band {band * 1e3:.4f} mV, {options.tolerance * 100:g} % of the {full_scale * 1e3:.3f} mV DAC step", file=sys.stderr)

        results = []
        for name, start, stop in cases:
            settle, step, begin, ripple, shift = worst_case(wave["time"], signal, *clocks, start, stop, band, options.least_step)
            results.append((name, settle, step, begin, ripple, shift))
    except WaveformError as error:
        print(f"settling: error: {error}", file=sys.stderr)
        return 1
    print(f"dac_step_mv = {full_scale * 1e3:.3f}")
    print(f"band_mv = {band * 1e3:.4f}")
    for name, settle, step, begin, ripple, shift in results:
        print(f"settle_{name}_ns = {settle * 1e9:.3f}")
        print(f"step_{name}_mv = {step * 1e3:.3f}")
        print(f"chopper_jump_{name}_uv = {ripple * 1e6:.1f}")
        print(f"hold_shift_{name}_uv = {shift * 1e6:.1f}")
        print(f"settle_ns = {settle * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
