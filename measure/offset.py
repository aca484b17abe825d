"""First-integrator drift per clock under a forced bit pattern."""

import argparse
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.waveform import WaveformError, crossings, read, value_at

# Read x1 this long before P1D falls, as the settling measurement does.
HOLD_LEAD = 10e-9

# Read the bit and the chopper phase this long after P1D falls, inside the integrating phase.
PHASE_READ = 40e-9

TERMS = ("transition", "mean", "chopper")


def clocks(time, clock, p1d, vdd):
    """(hold instant, phase instant) of every clock: CLK rising starts a clock, whose P1D falls in it."""
    edges = crossings(time, clock, vdd / 2, rising=True)
    falls = crossings(time, p1d, vdd / 2, rising=False)
    found = []
    for number, edge in enumerate(edges):
        following = falls[falls > edge]
        limit = edges[number + 1] if number + 1 < len(edges) else time[-1]
        if not len(following) or following[0] >= limit or following[0] + PHASE_READ > time[-1]:
            break
        found.append((following[0] - HOLD_LEAD, following[0] + PHASE_READ))
    if len(found) < 3:
        raise WaveformError(f"only {len(found)} whole clocks with a P1D falling edge")
    return np.array(found)


def logic(time, signal, instants, vdd, name):
    """+1 or -1 for a high or low level at each instant; a level between 20 % and 80 % fails."""
    values = []
    for when in instants:
        level = value_at(time, signal, when)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise WaveformError(f"{name} is {level:.3f} V at {when * 1e9:.1f} ns, neither 0 nor 1")
        values.append(1 if level > vdd / 2 else -1)
    return np.array(values)


def read_clocks(path, vdd):
    """x1 held in every whole clock, with the bit and the chopper phase (+1 or -1) of its integrating phase."""
    wave = read(path, ["time", "v(clk)", "v(p1d)", "v(ch)", "v(y)", "v(x1p)", "v(x1n)"])
    time = wave["time"]
    instants = clocks(time, wave["v(clk)"], wave["v(p1d)"], vdd)
    x1 = wave["v(x1p)"] - wave["v(x1n)"]
    holds = np.array([value_at(time, x1, when) for when in instants[:, 0]])
    bits = logic(time, wave["v(y)"], instants[:, 1], vdd, "Y")
    chopper = logic(time, wave["v(ch)"], instants[:, 1], vdd, "CH")
    return holds, bits, chopper


def common_mode(path, vdd):
    """Output common mode of x1 less VCMO at every hold, split by the chopper phase of its clock:
    {"low": errors, "high": errors} in volts. A run that never holds in one of the phases fails."""
    wave = read(path, ["time", "v(clk)", "v(p1d)", "v(ch)", "v(x1p)", "v(x1n)", "v(vcmo)"])
    time = wave["time"]
    instants = clocks(time, wave["v(clk)"], wave["v(p1d)"], vdd)
    error = 0.5 * (wave["v(x1p)"] + wave["v(x1n)"]) - wave["v(vcmo)"]
    held = np.array([value_at(time, error, when) for when in instants[:, 0]])
    chopper = logic(time, wave["v(ch)"], instants[:, 1], vdd, "CH")
    states = {"low": held[chopper < 0], "high": held[chopper > 0]}
    for state, values in states.items():
        if not len(values):
            raise WaveformError(f"no hold with CH {state}, so the common mode of that chopper phase is unknown")
    return states


def common_mode_figures(states):
    """(name, millivolts) of each chopper phase's extremes and the error of largest magnitude of both."""
    printed = []
    for state, values in states.items():
        printed.append((f"out_cm_{state}_min_mv", float(np.min(values)) * 1e3))
        printed.append((f"out_cm_{state}_max_mv", float(np.max(values)) * 1e3))
    every = np.concatenate(list(states.values()))
    printed.append(("out_cm_error_mv", float(every[np.argmax(np.abs(every))]) * 1e3))
    return printed


def segment(holds, bits, chopper, first, last, name):
    """Drift per clock over clocks first to last - 1, with the pattern's transition rate, mean bit and
    correlation with the chopper phase. The segment is one or more whole periods of its pattern, so the
    bit before it must equal its last bit."""
    if not 1 <= first < last < len(holds):
        raise WaveformError(f"segment {name}: clocks {first} to {last} lie outside the {len(holds)} clocks of the run")
    pattern = bits[first:last]
    if bits[first - 1] != bits[last - 1]:
        raise WaveformError(f"segment {name}: the bit before clock {first} breaks the pattern, so the segment does not start in its steady state")
    previous = bits[first - 1:last - 1]
    return {
        "drift": (holds[last] - holds[first]) / (last - first),
        "clock": (first + last) / 2,
        "level": float(np.mean(0.5 * (holds[first:last] + holds[first + 1:last + 1]))),
        "transition": float(np.mean(pattern != previous)),
        "mean": float(np.mean(pattern)),
        "chopper": float(np.mean(pattern * chopper[first:last])),
    }


def fit(segments, group, trend=False, level=False):
    """Least-squares drift = offset + sum of term times coefficient, over the terms that vary in the group,
    with trend a drift that grows linearly with the clock, and with level a leak in proportion to the
    mean x1 of the segment (the integrator's finite gain).

    A term that is the same in every segment folds into the offset. Terms that the segments cannot
    tell apart fail."""
    terms = [term for term in TERMS if np.ptp([item[term] for item in segments]) > 1e-9]
    if trend:
        terms.append("clock")
    if level:
        terms.append("level")
    matrix = np.column_stack([np.ones(len(segments))] + [[item[term] for item in segments] for term in terms])
    drift = np.array([item["drift"] for item in segments])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise WaveformError(f"group {group}: the segments cannot separate the offset from {', '.join(terms)}")
    solution, *_ = np.linalg.lstsq(matrix, drift, rcond=None)
    residual = float(np.max(np.abs(matrix @ solution - drift))) if len(segments) > matrix.shape[1] else 0.0
    return dict(zip(["offset"] + terms, solution)), residual


def difference(text, offsets):
    """NAME=A-B[,C-D ...][/DIVISOR]: the offset of group A less that of group B, divided by DIVISOR.

    With one pair it prints the signed value and its magnitude, with several the worst magnitude."""
    name, _, rest = text.partition("=")
    pairs, _, divisor = rest.partition("/")
    try:
        scale = float(divisor) if divisor else 1.0
    except ValueError:
        raise WaveformError(f"difference '{text}': '{divisor}' is not a number") from None
    values = []
    for pair in pairs.split(","):
        first, _, second = pair.partition("-")
        if not name or first not in offsets or second not in offsets or scale == 0:
            raise WaveformError(f"difference '{text}' does not name two groups of segments")
        values.append((offsets[first] - offsets[second]) / scale * 1e6)
    if len(values) == 1:
        return [(f"{name}_signed_uv", values[0]), (f"{name}_uv", abs(values[0]))]
    return [(f"{name}_uv", max(abs(value) for value in values))]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--segment", action="append", required=True, help="GROUP:NAME:FIRST:LAST, holds of clocks FIRST and LAST")
    parser.add_argument("--trend", action="store_true", help="fit a drift that changes linearly with the clock")
    parser.add_argument("--level", action="store_true", help="fit a leak in proportion to the mean x1 of each segment")
    parser.add_argument("--difference", action="append", default=[], help="NAME=A-B[,C-D ...][/DIVISOR], the offset of group A less that of group B, the worst of several")
    parser.add_argument("--common-mode", action="store_true", help="also print the output common mode against VCMO in each chopper phase")
    options = parser.parse_args(arguments)
    print(f"offset: reading {options.waveform}", file=sys.stderr)
    printed = []
    try:
        holds, bits, chopper = read_clocks(options.waveform, options.vdd)
        groups = {}
        for text in options.segment:
            parts = text.split(":")
            if len(parts) != 4 or not parts[2].isdigit() or not parts[3].isdigit():
                raise WaveformError(f"segment '{text}' is not GROUP:NAME:FIRST:LAST")
            item = segment(holds, bits, chopper, int(parts[2]), int(parts[3]), parts[1])
            groups.setdefault(parts[0], []).append(item)
            print(f"offset: {parts[1]}: drift {item['drift'] * 1e6:.3f} uV a clock, transitions {item['transition']:.2f}, "
                  f"mean bit {item['mean']:+.2f}, chopper correlation {item['chopper']:+.2f}, "
                  f"mean x1 {item['level'] * 1e3:+.2f} mV", file=sys.stderr)
            printed.append((f"drift_{parts[1]}_uv", item["drift"] * 1e6))
        offsets = {}
        transitions = []
        for group, items in groups.items():
            solution, residual = fit(items, group, options.trend, options.level)
            offsets[group] = solution["offset"]
            printed.append((f"offset_{group}_uv", solution["offset"] * 1e6))
            if "clock" in solution:
                printed.append((f"trend_{group}_uv", solution["clock"] * 1e6))
            if "level" in solution:
                printed.append((f"leak_{group}_ppm", solution["level"] * 1e6))
            for term in TERMS:
                if term in solution:
                    printed.append((f"{term}_{group}_uv", solution[term] * 1e6))
            if "transition" in solution:
                transitions.append(abs(solution["transition"]))
            printed.append((f"residual_{group}_uv", residual * 1e6))
        if transitions:
            printed.append(("transition_error_uv", max(transitions) * 1e6))
        for text in options.difference:
            printed.extend(difference(text, offsets))
        if options.common_mode:
            printed.extend(common_mode_figures(common_mode(options.waveform, options.vdd)))
    except WaveformError as error:
        print(f"offset: error: {error}", file=sys.stderr)
        return 1
    for name, value in printed:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
