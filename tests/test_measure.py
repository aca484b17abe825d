"""Tests of the waveform measurements."""

import numpy as np
import pytest

from measure import density, settling
from measure.waveform import WaveformError, read

VDD = 1.2
PERIOD = 250e-9


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def clock_and_bits(pattern, step=0.5e-9, delay=2e-9):
    """CLK rising at n T, DOUT taking bit n a little after CLK falls in clock n."""
    count = len(pattern) + 1
    time = np.arange(0, count * PERIOD + PERIOD / 4, step)
    phase = (time % PERIOD) / PERIOD
    clock = np.where(phase < 0.5, VDD, 0.0)
    clock[time < 1e-9] = 0.0
    dout = np.zeros_like(time)
    for number, bit in enumerate(pattern):
        change = number * PERIOD + PERIOD / 2 + delay
        dout[time >= change] = VDD * bit
    return time, clock, dout


# Reading

def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform"):
        read(tmp_path / "absent.txt", ["time"])


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 1.2\n2e-9 garbage\n")
    with pytest.raises(WaveformError, match="not a number"):
        read(path, ["time", "v(clk)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 1.2\n2e-9 0\n")
    with pytest.raises(WaveformError, match="no column"):
        read(path, ["time", "v(dout)"])


def test_short_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(clk)\n0 0\n1e-9\n2e-9 0\n")
    with pytest.raises(WaveformError, match="fields"):
        read(path, ["time", "v(clk)"])


# Ones density

def test_density_of_known_pattern():
    pattern = [1, 1, 1, 0] * 20
    time, clock, dout = clock_and_bits(pattern)
    values, _ = density.bits(time, clock, dout, VDD)
    assert list(values[:len(pattern)]) == pattern
    assert density.ones_density(values, 8, 71) == pytest.approx(0.75)


def test_density_window_is_inclusive_and_exact():
    pattern = [0] * 10 + [1] * 10 + [0] * 10
    time, clock, dout = clock_and_bits(pattern)
    values, _ = density.bits(time, clock, dout, VDD)
    assert density.ones_density(values, 10, 19) == 1.0
    assert density.ones_density(values, 9, 19) == pytest.approx(10 / 11)
    assert density.ones_density(values, 10, 20) == pytest.approx(10 / 11)


def test_inverted_output_reads_the_complement():
    pattern = [1, 1, 1, 0] * 10
    time, clock, dout = clock_and_bits(pattern)
    values, _ = density.bits(time, clock, VDD - dout, VDD)
    assert density.ones_density(values, 0, 39) == pytest.approx(0.25)


def test_reading_on_the_falling_edge_would_catch_dout_moving():
    """DOUT changes just after CLK falls, so the read must be on the rising edge; read there, nothing is undefined."""
    pattern = [1, 0] * 10
    time, clock, dout = clock_and_bits(pattern, delay=0.0)
    values, _ = density.bits(time, clock, dout, VDD)
    assert list(values[:len(pattern)]) == pattern
    with pytest.raises(WaveformError, match="neither 0 nor 1"):
        density.bits(time, VDD - clock, dout, VDD)


def test_window_past_the_run_fails():
    time, clock, dout = clock_and_bits([1, 0] * 10)
    values, _ = density.bits(time, clock, dout, VDD)
    with pytest.raises(WaveformError, match="needs clock"):
        density.ones_density(values, 0, 25)


def test_supply_current_average_and_sign():
    time, clock, dout = clock_and_bits([1] * 20)
    current = np.where((time % PERIOD) < PERIOD / 2, -300e-6, -100e-6)
    _, edges = density.bits(time, clock, dout, VDD)
    assert density.supply_current(time, current, edges, 2, 11) == pytest.approx(200e-6, rel=1e-3)


def test_density_command_prints_figures(tmp_path, capsys):
    time, clock, dout = clock_and_bits([1, 1, 1, 0] * 90)
    path = write(tmp_path / "wave.txt", {"time": time, "v(clk)": clock, "v(dout)": dout, "i(vdd)": -np.full_like(time, 150e-6)})
    assert density.main([str(path), "--vdd", str(VDD)]) == 0
    printed = capsys.readouterr().out
    assert "ones_density = 0.750000" in printed
    assert "supply_current_ua = 150.000" in printed


def test_density_command_fails_on_short_run(tmp_path):
    time, clock, dout = clock_and_bits([1, 0] * 50)
    path = write(tmp_path / "wave.txt", {"time": time, "v(clk)": clock, "v(dout)": dout, "i(vdd)": -np.full_like(time, 1e-4)})
    assert density.main([str(path), "--vdd", str(VDD)]) == 1


# Settling

def integrating_phases(taus, steps, step=0.05e-9):
    """P2D rising at n T + 130 ns, P2 falling at (n + 1) T, and x1 settling exponentially in each."""
    count = len(taus)
    time = np.arange(0, (count + 1) * PERIOD, step)
    p2 = np.zeros_like(time)
    p2d = np.zeros_like(time)
    x1 = np.zeros_like(time)
    level = 0.0
    for number, (tau, jump) in enumerate(zip(taus, steps)):
        begin = number * PERIOD + 130e-9
        end = (number + 1) * PERIOD
        window = (time >= begin) & (time < end)
        p2[(time >= begin - 3e-9) & (time < end)] = VDD
        p2d[window] = VDD
        x1[window] = level + jump * (1 - np.exp(-(time[window] - begin) / tau))
        level += jump
        x1[time >= end] = level
    return time, p2d, p2, x1


def test_single_pole_settling_time():
    tau = 10e-9
    time, p2d, p2, x1 = integrating_phases([tau], [30e-3])
    held, begin, end = settling.phases(time, p2d, p2, VDD, 0, 300e-9)[0]
    settle, step = settling.settle_time(time, x1, held, begin, end, 0.005)
    assert step == pytest.approx(30e-3, rel=1e-3)
    assert settle == pytest.approx(tau * np.log(200), rel=0.02)


def test_negative_step_settles_alike():
    time, p2d, p2, x1 = integrating_phases([10e-9], [-30e-3])
    held, begin, end = settling.phases(time, p2d, p2, VDD, 0, 300e-9)[0]
    settle, step = settling.settle_time(time, x1, held, begin, end, 0.005)
    assert step < 0
    assert settle == pytest.approx(10e-9 * np.log(200), rel=0.02)


def test_worst_phase_in_either_order():
    for taus in ([5e-9, 15e-9], [15e-9, 5e-9]):
        time, p2d, p2, x1 = integrating_phases(taus, [30e-3, -30e-3])
        settle, _, _ = settling.worst_case(time, x1, p2d, p2, VDD, 0, 3 * PERIOD, 0.005, 5e-3)
        assert settle == pytest.approx(15e-9 * np.log(200), rel=0.02)


def test_timing_from_the_wrong_edge_would_show():
    """Measured from P2D rising, not from P2 rising 3 ns earlier."""
    time, p2d, p2, x1 = integrating_phases([10e-9], [30e-3])
    held, begin, _ = settling.phases(time, p2d, p2, VDD, 0, 300e-9)[0]
    assert begin == pytest.approx(130e-9, abs=0.1e-9)
    assert held == pytest.approx(127e-9, abs=0.1e-9)


def test_kick_through_the_integrating_capacitor_leaves_the_step_alone():
    """A jump at the DAC edge counts towards the settling time, never towards the step."""
    time, p2d, p2, x1 = integrating_phases([10e-9], [30e-3])
    kick = (time >= 130e-9) & (time < 250e-9)
    x1 = x1 + kick * 26e-3 * np.exp(-(time - 130e-9) / 10e-9)
    held, begin, end = settling.phases(time, p2d, p2, VDD, 0, 300e-9)[0]
    settle, step = settling.settle_time(time, x1, held, begin, end, 0.005)
    assert step == pytest.approx(30e-3, rel=1e-3)
    assert settle == pytest.approx(10e-9 * np.log(4e-3 / 150e-6), rel=0.02)


def test_no_step_fails():
    time, p2d, p2, x1 = integrating_phases([10e-9], [0.1e-3])
    with pytest.raises(WaveformError, match="did not integrate"):
        settling.worst_case(time, x1, p2d, p2, VDD, 0, 300e-9, 0.005, 5e-3)


def test_settling_command(tmp_path, capsys):
    time, p2d, p2, x1 = integrating_phases([10e-9, 12e-9], [30e-3, -60e-3])
    path = write(tmp_path / "wave.txt", {"time": time, "v(p2d)": p2d, "v(p2)": p2, "v(x1p)": 0.6 + x1 / 2, "v(x1n)": 0.6 - x1 / 2})
    assert settling.main([str(path), "--vdd", str(VDD), "--case", "one:0:250n", "--case", "two:250n:500n"]) == 0
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines())
    assert float(figures["settle_one_ns"]) == pytest.approx(10 * np.log(200), rel=0.02)
    assert float(figures["step_two_mv"]) == pytest.approx(-60, rel=1e-3)
    assert printed.count("settle_ns = ") == 2


def test_settling_command_fails_without_phases(tmp_path):
    time, p2d, p2, x1 = integrating_phases([10e-9], [30e-3])
    path = write(tmp_path / "wave.txt", {"time": time, "v(p2d)": 0 * p2d, "v(p2)": p2, "v(x1p)": x1, "v(x1n)": 0 * x1})
    assert settling.main([str(path), "--vdd", str(VDD), "--case", "one:0:250n"]) == 1
