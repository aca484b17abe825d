"""Ones density and supply current of the modulator's bitstream."""

import argparse
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.waveform import WaveformError, crossings, mean, read, value_at


def clock_edges(time, clock, vdd):
    """Rising CLK edges. Clock n starts at edge n, decides when CLK falls, and is read at edge n + 1."""
    edges = crossings(time, clock, vdd / 2, rising=True)
    if len(edges) < 2:
        raise WaveformError(f"only {len(edges)} rising CLK edges")
    return edges


def bits(time, clock, dout, vdd):
    """The bit of each clock, read on the next rising CLK edge as the logic reads it."""
    edges = clock_edges(time, clock, vdd)
    result = []
    for number, edge in enumerate(edges[1:]):
        level = value_at(time, dout, edge)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise WaveformError(f"DOUT is {level:.3f} V at the edge that reads clock {number}, neither 0 nor 1")
        result.append(1 if level > vdd / 2 else 0)
    return np.array(result), edges


def ones_density(bit_values, first, last):
    if first < 0 or last < first:
        raise WaveformError(f"clocks {first} to {last} make no window")
    if len(bit_values) <= last:
        raise WaveformError(f"the run has {len(bit_values)} clocks, the window needs clock {last}")
    return float(np.mean(bit_values[first:last + 1]))


def supply_current(time, current, edges, first, last):
    """Mean current drawn from the supply source over the same clocks (ngspice's source current is negative when it delivers)."""
    if len(edges) <= last + 1:
        raise WaveformError(f"the run has {len(edges)} CLK edges, the window needs {last + 2}")
    return -mean(time, current, edges[first], edges[last + 1])


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--first", type=int, default=64)
    parser.add_argument("--last", type=int, default=319)
    parser.add_argument("--supply", default="i(vdd)", help="column of the supply source's current")
    options = parser.parse_args(arguments)
    print(f"density: reading {options.waveform}", file=sys.stderr)
    try:
        wave = read(options.waveform, ["time", "v(clk)", "v(dout)", options.supply])
        bit_values, edges = bits(wave["time"], wave["v(clk)"], wave["v(dout)"], options.vdd)
        density = ones_density(bit_values, options.first, options.last)
        current = supply_current(wave["time"], wave[options.supply], edges, options.first, options.last)
    except WaveformError as error:
        print(f"density: error: {error}", file=sys.stderr)
        return 1
    print(f"ones = {int(round(density * (options.last - options.first + 1)))}")
    print(f"ones_density = {density:.6f}")
    print(f"supply_current_ua = {current * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
