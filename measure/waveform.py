"""Waveform files written by ngspice's wrdata."""

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


def read(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames, returning {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file; the simulation wrote none")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: {len(lines)} lines, too short to be a waveform")
    header = [word.lower() for word in lines[0]]
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise WaveformError(f"{path}: no column {name} among {' '.join(lines[0])}")
        columns[name] = header.index(name.lower())
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise WaveformError(f"{path}, line {number}: {len(words)} fields where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}, line {number}: not a number in '{' '.join(words)}'") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: the waveform holds nan or inf")
    # Keep the last of rows whose times print alike, because ngspice takes steps near a breakpoint
    # that are shorter than the printed resolution of time
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise WaveformError(f"{path}: time goes back in line {int(np.argmax(step < 0)) + 3}")
    table = table[np.append(step > 0, True)]
    return {name: table[:, index] for name, index in columns.items()}


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level in one direction, by linear interpolation."""
    above = signal > level
    turn = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    share = (level - signal[turn]) / (signal[turn + 1] - signal[turn])
    return time[turn] + share * (time[turn + 1] - time[turn])


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"{when * 1e9:.3f} ns lies outside the waveform, {time[0] * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns")
    return float(np.interp(when, time, signal))


def mean(time, signal, start, stop):
    """Time average over [start, stop], trapezoidal on the simulator's own steps."""
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveformError(f"window {start * 1e9:.1f} ns to {stop * 1e9:.1f} ns lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    area = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))
    result = area / (stop - start)
    if math.isnan(result):
        raise WaveformError("the average is not a number")
    return result
