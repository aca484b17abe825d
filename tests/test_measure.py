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


def test_time_going_back_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(clk)\n0 0\n2e-9 1.2\n1e-9 1.2\n3e-9 0\n")
    with pytest.raises(WaveformError, match="time goes back in line 4"):
        read(path, ["time", "v(clk)"])


def test_rows_printed_at_one_time_keep_the_last(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 0.3\n1e-9 0.6\n1e-9 0.9\n2e-9 1.2\n")
    wave = read(path, ["time", "v(clk)"])
    assert list(wave["time"]) == [0, 1e-9, 2e-9]
    assert list(wave["v(clk)"]) == [0, 0.9, 1.2]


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

def integrating_phases(taus, steps, step=0.05e-9, reach=1.0, ripple=0.0, hold_shift=0.0):
    """Clocks of period T: P1D falling at n T + 124 ns, P2 rising at n T + 127 ns, P2D rising at n T + 130 ns,
    P2 falling at (n + 1) T, and x1 settling exponentially in each P2. Of each step, the share reach is
    reached by the end of P2, and the rest arrives in the next P1. The chopper phase flips at each clock
    and moves x1 by ripple times its sign, as an OTA offset does. Outside P2, x1 also sits hold_shift higher,
    as an offset that x1 shows differently in the two phases does."""
    count = len(taus)
    time = np.arange(0, (count + 1) * PERIOD, step)
    phase = time % PERIOD
    p1d = np.where((phase >= 3e-9) & (phase < 124e-9), VDD, 0.0)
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
        x1[window] = level + reach * jump * (1 - np.exp(-(time[window] - begin) / tau))
        level += jump
        x1[time >= end] = level
    x1 = x1 + ripple * np.where(chopper(time) > VDD / 2, 1.0, -1.0)
    x1 = x1 + hold_shift * (p2 == 0)
    return time, p1d, p2d, p2, x1


def chopper(time):
    return np.where((time // PERIOD) % 2 == 0, VDD, 0.0)


def first_phase(time, p1d, p2d, p2):
    return settling.phases(time, p1d, p2d, p2, VDD, 0, 2 * PERIOD)[0]


# Steps whose signs run against the chopper phase, as the bit pattern 1001 gives
UNTIED = [30e-3, -30e-3, -30e-3, 30e-3]

# 0.5 % of a 30 mV full-scale DAC step
BAND = 0.005 * 30e-3


def test_single_pole_settling_time():
    tau = 10e-9
    time, p1d, p2d, p2, x1 = integrating_phases([tau], [30e-3])
    settle, step = settling.settle_time(time, x1, *first_phase(time, p1d, p2d, p2), BAND)
    assert step == pytest.approx(30e-3, rel=1e-3)
    assert settle == pytest.approx(tau * np.log(200), rel=0.02)


def test_negative_step_settles_alike():
    time, p1d, p2d, p2, x1 = integrating_phases([10e-9], [-30e-3])
    settle, step = settling.settle_time(time, x1, *first_phase(time, p1d, p2d, p2), BAND)
    assert step < 0
    assert settle == pytest.approx(10e-9 * np.log(200), rel=0.02)


def test_worst_phase_in_either_order():
    for taus in ([5e-9, 15e-9, 5e-9, 5e-9], [5e-9, 5e-9, 15e-9, 5e-9]):
        time, p1d, p2d, p2, x1 = integrating_phases(taus, UNTIED)
        settle, _, _, _, _ = settling.worst_case(time, x1, chopper(time), p1d, p2d, p2, VDD, 0, 5 * PERIOD, BAND, 5e-3)
        assert settle == pytest.approx(15e-9 * np.log(200), rel=0.02)


def test_band_is_a_share_of_the_dac_step_not_of_the_case_step():
    """A 60 mV full-scale step with tau = 17 ns is inside 0.5 % of itself by 90 ns but inside 0.5 % of the
    30 mV DAC step only by 102 ns, so a relative band passes the 100 ns row and the absolute one fails."""
    tau = 17e-9
    time, p1d, p2d, p2, x1 = integrating_phases([tau], [60e-3])
    held = first_phase(time, p1d, p2d, p2)
    relative, step = settling.settle_time(time, x1, *held, 0.005 * 60e-3)
    absolute, _ = settling.settle_time(time, x1, *held, BAND)
    assert step == pytest.approx(60e-3, rel=1e-3)
    assert relative == pytest.approx(tau * np.log(200), rel=0.02)
    assert absolute == pytest.approx(tau * np.log(400), rel=0.02)
    assert relative < 100e-9 < absolute


def test_dac_step_is_the_mean_step_at_zero_input():
    time, p1d, p2d, p2, x1 = integrating_phases([10e-9] * 4, [30.4e-3, -30.0e-3, -29.8e-3, 30.2e-3])
    size = settling.dac_step(time, x1, chopper(time), p1d, p2d, p2, VDD, 0, 5 * PERIOD, 5e-3)
    assert size == pytest.approx(30.1e-3, rel=1e-3)


def test_dac_step_without_steps_fails():
    time, p1d, p2d, p2, x1 = integrating_phases([10e-9] * 4, [step / 300 for step in UNTIED])
    with pytest.raises(WaveformError, match="did not integrate"):
        settling.dac_step(time, x1, chopper(time), p1d, p2d, p2, VDD, 0, 5 * PERIOD, 5e-3)


def test_timing_from_the_right_edges():
    """Settling counts from P2D rising, not from P2 rising 3 ns earlier, and the holds sit 10 ns before P1D falls."""
    time, p1d, p2d, p2, x1 = integrating_phases([10e-9], [30e-3])
    before, begin, end, after = first_phase(time, p1d, p2d, p2)
    assert begin == pytest.approx(130e-9, abs=0.1e-9)
    assert end == pytest.approx(250e-9, abs=0.1e-9)
    assert before == pytest.approx(114e-9, abs=0.1e-9)
    assert after == pytest.approx(364e-9, abs=0.1e-9)


def test_kick_through_the_integrating_capacitor_leaves_the_step_alone():
    """A jump at the DAC edge counts towards the settling time, never towards the step."""
    time, p1d, p2d, p2, x1 = integrating_phases([10e-9], [30e-3])
    kick = (time >= 130e-9) & (time < 250e-9)
    x1 = x1 + kick * 26e-3 * np.exp(-(time - 130e-9) / 10e-9)
    settle, step = settling.settle_time(time, x1, *first_phase(time, p1d, p2d, p2), BAND)
    assert step == pytest.approx(30e-3, rel=1e-3)
    assert settle == pytest.approx(10e-9 * np.log(4e-3 / 150e-6), rel=0.02)


def test_kick_at_the_bottom_plate_edge_leaves_the_step_alone():
    """A 5 mV kick from P1D falling until P2D rises lies after the held value, so the step stays 30 mV."""
    time, p1d, p2d, p2, x1 = integrating_phases([10e-9], [30e-3])
    x1 = x1 + ((time >= 124e-9) & (time < 130e-9)) * 5e-3
    settle, step = settling.settle_time(time, x1, *first_phase(time, p1d, p2d, p2), BAND)
    assert step == pytest.approx(30e-3, rel=1e-3)
    assert settle == pytest.approx(10e-9 * np.log(200), rel=0.02)


def test_step_short_of_its_hold_value_reads_the_whole_phase():
    """A step that is 1 % short when P2 ends, and completed only in the next P1, has not settled to 0.5 %."""
    time, p1d, p2d, p2, x1 = integrating_phases([10e-9], [30e-3], reach=0.99)
    before, begin, end, after = first_phase(time, p1d, p2d, p2)
    settle, step = settling.settle_time(time, x1, before, begin, end, after, BAND)
    assert step == pytest.approx(30e-3, rel=1e-3)
    assert settle == pytest.approx(end - settling.GUARD - begin, rel=1e-3)


def test_injection_as_p2_falls_is_not_settling():
    """The top-plate switch kicks x1 by 0.3 mV as P2 falls; the search ends 1 ns before that edge."""
    time, p1d, p2d, p2, x1 = integrating_phases([10e-9], [30e-3])
    x1 = x1 + ((time >= 249.5e-9) & (time < 260e-9)) * 0.3e-3
    settle, _ = settling.settle_time(time, x1, *first_phase(time, p1d, p2d, p2), BAND)
    assert settle == pytest.approx(10e-9 * np.log(200), rel=0.02)


def test_step_short_by_less_than_the_band_still_settles():
    time, p1d, p2d, p2, x1 = integrating_phases([10e-9], [30e-3], reach=0.998)
    settle, _ = settling.settle_time(time, x1, *first_phase(time, p1d, p2d, p2), BAND)
    assert 10e-9 * np.log(200) < settle < 70e-9


def test_chopper_jump_is_not_settling():
    """An OTA offset of 0.2 mV flips with the chopper at each P1 and moves the held x1 by 0.4 mV."""
    time, p1d, p2d, p2, x1 = integrating_phases([10e-9] * 4, UNTIED, ripple=0.2e-3)
    settle, _, _, jump, _ = settling.worst_case(time, x1, chopper(time), p1d, p2d, p2, VDD, 0, 5 * PERIOD, BAND, 5e-3)
    assert jump == pytest.approx(0.4e-3, rel=0.01)
    assert settle == pytest.approx(10e-9 * np.log(200), rel=0.02)


def test_chopper_jump_does_not_hide_a_short_step():
    time, p1d, p2d, p2, x1 = integrating_phases([10e-9] * 4, UNTIED, reach=0.99, ripple=0.2e-3)
    settle, _, _, _, _ = settling.worst_case(time, x1, chopper(time), p1d, p2d, p2, VDD, 0, 5 * PERIOD, BAND, 5e-3)
    assert settle > 110e-9


def test_shift_in_every_hold_is_not_settling():
    """x1 sits 0.2 mV higher in every P1 than at the end of P2, whatever the step, which is an offset."""
    time, p1d, p2d, p2, x1 = integrating_phases([10e-9] * 4, UNTIED, ripple=0.2e-3, hold_shift=0.2e-3)
    settle, _, _, jump, shift = settling.worst_case(time, x1, chopper(time), p1d, p2d, p2, VDD, 0, 5 * PERIOD, BAND, 5e-3)
    assert shift == pytest.approx(0.2e-3, rel=0.01)
    assert jump == pytest.approx(0.4e-3, rel=0.01)
    assert settle == pytest.approx(10e-9 * np.log(200), rel=0.02)


def test_hold_shift_does_not_hide_a_short_step():
    time, p1d, p2d, p2, x1 = integrating_phases([10e-9] * 4, UNTIED, reach=0.99, ripple=0.2e-3, hold_shift=0.2e-3)
    settle, _, _, _, _ = settling.worst_case(time, x1, chopper(time), p1d, p2d, p2, VDD, 0, 5 * PERIOD, BAND, 5e-3)
    assert settle > 110e-9


def test_steps_of_one_sign_fail():
    time, p1d, p2d, p2, x1 = integrating_phases([10e-9] * 4, [30e-3] * 4, ripple=0.2e-3)
    with pytest.raises(WaveformError, match="one sign only"):
        settling.worst_case(time, x1, chopper(time), p1d, p2d, p2, VDD, 0, 5 * PERIOD, BAND, 5e-3)


def test_steps_tied_to_the_chopper_fail():
    time, p1d, p2d, p2, x1 = integrating_phases([10e-9] * 4, [30e-3, -30e-3] * 2, ripple=0.2e-3)
    with pytest.raises(WaveformError, match="ties the sign"):
        settling.worst_case(time, x1, chopper(time), p1d, p2d, p2, VDD, 0, 5 * PERIOD, BAND, 5e-3)


def test_no_step_fails():
    time, p1d, p2d, p2, x1 = integrating_phases([10e-9] * 4, [step / 300 for step in UNTIED])
    with pytest.raises(WaveformError, match="did not integrate"):
        settling.worst_case(time, x1, chopper(time), p1d, p2d, p2, VDD, 0, 5 * PERIOD, BAND, 5e-3)


def test_phase_without_next_hold_is_not_measured():
    time, p1d, p2d, p2, x1 = integrating_phases([10e-9], [30e-3])
    with pytest.raises(WaveformError, match="no integrating phase"):
        settling.phases(time, p1d, p2d, p2, VDD, 0, 300e-9)


def settling_columns(time, p1d, p2d, p2, x1):
    return {"time": time, "v(ch)": chopper(time), "v(p1d)": p1d, "v(p2d)": p2d, "v(p2)": p2,
            "v(x1p)": 0.6 + x1 / 2, "v(x1n)": 0.6 - x1 / 2}


def test_settling_command(tmp_path, capsys):
    taus = [10e-9] * 4 + [12e-9] * 4
    steps = UNTIED + [2 * step for step in UNTIED]
    time, p1d, p2d, p2, x1 = integrating_phases(taus, steps)
    path = write(tmp_path / "wave.txt", settling_columns(time, p1d, p2d, p2, x1))
    assert settling.main([str(path), "--vdd", str(VDD), "--case", "one:0:1130n", "--case", "two:1000n:2130n", "--reference", "one"]) == 0
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines())
    assert float(figures["dac_step_mv"]) == pytest.approx(30, rel=1e-3)
    assert float(figures["band_mv"]) == pytest.approx(0.15, rel=1e-3)
    assert float(figures["settle_one_ns"]) == pytest.approx(10 * np.log(200), rel=0.02)
    assert abs(float(figures["step_two_mv"])) == pytest.approx(60, rel=1e-3)
    assert float(figures["settle_two_ns"]) == pytest.approx(12 * np.log(400), rel=0.02)
    assert printed.count("settle_ns = ") == 2


def test_settling_command_fails_without_its_reference_case(tmp_path):
    time, p1d, p2d, p2, x1 = integrating_phases([10e-9] * 4, UNTIED)
    path = write(tmp_path / "wave.txt", settling_columns(time, p1d, p2d, p2, x1))
    assert settling.main([str(path), "--vdd", str(VDD), "--case", "one:0:1130n", "--reference", "zero"]) == 1


def test_settling_command_fails_without_phases(tmp_path):
    time, p1d, p2d, p2, x1 = integrating_phases([10e-9] * 4, UNTIED)
    path = write(tmp_path / "wave.txt", settling_columns(time, p1d, 0 * p2d, p2, x1))
    assert settling.main([str(path), "--vdd", str(VDD), "--case", "one:0:1130n", "--reference", "one"]) == 1


def test_settling_command_fails_without_the_chopper_phase(tmp_path):
    time, p1d, p2d, p2, x1 = integrating_phases([10e-9] * 4, UNTIED)
    columns = settling_columns(time, p1d, p2d, p2, x1)
    del columns["v(ch)"]
    path = write(tmp_path / "wave.txt", columns)
    assert settling.main([str(path), "--vdd", str(VDD), "--case", "one:0:1130n", "--reference", "one"]) == 1


# Drift per clock under a forced bit pattern

def forced_pattern(bits, step_of, chopper_start=1, step=1e-9):
    """Clocks of period T: CLK high for the first half, P1D falling 3 ns after CLK, the bit and CH changing
    2 ns after CLK falls, and x1 taking in each integrating phase the step that step_of(n, bit, previous bit,
    chopper) gives."""
    count = len(bits)
    time = np.arange(0, (count + 1) * PERIOD, step)
    phase = time % PERIOD
    clock = np.where(phase < PERIOD / 2, VDD, 0.0)
    clock[time < 1e-9] = 0.0
    p1d = np.where((phase >= 2e-9) & (phase < PERIOD / 2 + 3e-9), VDD, 0.0)
    y = np.zeros_like(time)
    ch = np.zeros_like(time)
    x1 = np.zeros_like(time)
    level = 0.0
    chopper = chopper_start
    for number, bit in enumerate(bits):
        start = number * PERIOD
        chopper = -chopper if number else chopper
        later = time >= start + PERIOD / 2 + 2e-9
        y[later] = VDD if bit > 0 else 0.0
        ch[time >= start] = VDD if chopper > 0 else 0.0
        previous = bits[number - 1] if number else bits[0]
        level += step_of(number, bit, previous, chopper)
        x1[time >= start + PERIOD / 2 + 20e-9] = level
    return {"time": time, "v(clk)": clock, "v(p1d)": p1d, "v(ch)": ch, "v(y)": y, "v(x1p)": 0.6 + x1 / 2, "v(x1n)": 0.6 - x1 / 2}


def loop_step(offset=0.0, transition=0.0, chopper_term=0.0, dac=30e-3, inputs=None):
    """x1 step of an integrator with an input, an offset, a charge per bit transition and a bit-chopper term."""
    def step_of(number, bit, previous, chopper):
        u = inputs[number] if inputs else 0.0
        return u - bit * dac + offset + transition * (bit != previous) + chopper_term * bit * chopper
    return step_of


def run_offset(tmp_path, capsys, columns, arguments):
    from measure import offset
    path = write(tmp_path / "wave.txt", columns)
    status = offset.main([str(path), "--vdd", str(VDD)] + arguments)
    out = capsys.readouterr().out
    return status, dict((name, float(value)) for name, value in (line.split(" = ") for line in out.splitlines()))


ALTERNATING = [1, 0] * 3 + [0] + [1, 0] * 4 + [1, 1] + [0, 1] * 3
ALTERNATING = [1 if bit else -1 for bit in ALTERNATING]


def test_offset_of_both_chopper_phases(tmp_path, capsys):
    columns = forced_pattern(ALTERNATING, loop_step(offset=7e-6, chopper_term=3e-6))
    status, figures = run_offset(tmp_path, capsys, columns, ["--segment", "normal:a:2:6", "--segment", "normal:b:7:11"])
    assert status == 0
    assert figures["offset_normal_uv"] == pytest.approx(7.0, abs=1e-3)
    assert abs(figures["chopper_normal_uv"]) == pytest.approx(3.0, abs=1e-3)
    assert figures["drift_a_uv"] != pytest.approx(figures["drift_b_uv"], abs=1)


def test_negative_offset_and_difference_in_both_orders(tmp_path, capsys):
    def step_of(number, bit, previous, chopper):
        return -bit * 30e-3 + (-5e-6 if number < 11 else 4e-6)
    columns = forced_pattern(ALTERNATING, step_of)
    segments = ["--segment", "normal:a:2:6", "--segment", "normal:b:7:11", "--segment", "cal:c:11:15", "--segment", "cal:d:17:21"]
    status, figures = run_offset(tmp_path, capsys, columns, segments + ["--difference", "cal_error=cal-normal"])
    assert status == 0
    assert figures["offset_normal_uv"] == pytest.approx(-5.0, abs=1e-3)
    assert figures["offset_cal_uv"] == pytest.approx(4.0, abs=1e-3)
    assert figures["cal_error_signed_uv"] == pytest.approx(9.0, abs=1e-3)
    assert figures["cal_error_uv"] == pytest.approx(9.0, abs=1e-3)
    status, figures = run_offset(tmp_path, capsys, columns, segments + ["--difference", "cal_error=normal-cal"])
    assert figures["cal_error_signed_uv"] == pytest.approx(-9.0, abs=1e-3)
    assert figures["cal_error_uv"] == pytest.approx(9.0, abs=1e-3)


PATTERNS = ([1, 0] * 4 + [0] + [1, 0] * 4 + [1] + [1, 1, 0, 1] * 2 + [0] + [1, 1, 1, 0] * 2
            + [0] + [0, 0, 1, 0] * 2 + [1] + [0, 0, 0, 1] * 2 + [0])
PATTERNS = [1 if bit else -1 for bit in PATTERNS]
PATTERN_SEGMENTS = ["--segment", "pattern:a:2:8", "--segment", "pattern:b:9:17", "--segment", "pattern:c:18:26",
                    "--segment", "pattern:d:27:35", "--segment", "pattern:e:36:44", "--segment", "pattern:f:45:53"]


def pattern_inputs(bits, gain_error=0.0):
    """Input that balances each pattern's mean bit: 0 for 10, +FS/2 for 1101 and 1110, -FS/2 for 0010 and 0001."""
    inputs = []
    for number in range(len(bits)):
        if number < 18:
            inputs.append(0.0)
        elif number < 36:
            inputs.append(15e-3 * (1 + gain_error))
        else:
            inputs.append(-15e-3 * (1 + gain_error))
    return inputs


def test_charge_per_transition_separated_from_offset_and_gain(tmp_path, capsys):
    for transition in (-3e-6, 4e-6):
        step_of = loop_step(offset=2e-6, transition=transition, chopper_term=1e-6, inputs=pattern_inputs(PATTERNS, 4e-4))
        status, figures = run_offset(tmp_path, capsys, forced_pattern(PATTERNS, step_of), PATTERN_SEGMENTS)
        assert status == 0
        assert figures["transition_pattern_uv"] == pytest.approx(transition * 1e6, abs=1e-3)
        assert figures["transition_error_uv"] == pytest.approx(abs(transition) * 1e6, abs=1e-3)
        assert figures["offset_pattern_uv"] == pytest.approx(2.0, abs=1e-3)
        assert figures["residual_pattern_uv"] < 1e-3


def test_transition_error_is_the_worst_group_in_either_order(tmp_path, capsys):
    bits = PATTERNS + PATTERNS
    half = len(PATTERNS)
    second = []
    for text in PATTERN_SEGMENTS[1::2]:
        _, name, first, last = text.split(":")
        second += ["--segment", f"late:{name}2:{int(first) + half}:{int(last) + half}"]
    for early, late in ((2e-6, 5e-6), (5e-6, 2e-6)):
        def step_of(number, bit, previous, chopper):
            transition = early if number < half else late
            return (pattern_inputs(PATTERNS) * 2)[number] - bit * 30e-3 + transition * (bit != previous)
        status, figures = run_offset(tmp_path, capsys, forced_pattern(bits, step_of), PATTERN_SEGMENTS + second)
        assert status == 0
        assert figures["transition_pattern_uv"] == pytest.approx(early * 1e6, abs=1e-3)
        assert figures["transition_late_uv"] == pytest.approx(late * 1e6, abs=1e-3)
        assert figures["transition_error_uv"] == pytest.approx(5.0, abs=1e-3)


def test_pattern_and_complement_needed_to_separate_transition_from_gain(tmp_path, capsys):
    step_of = loop_step(transition=4e-6, inputs=pattern_inputs(PATTERNS))
    status, _ = run_offset(tmp_path, capsys, forced_pattern(PATTERNS, step_of), PATTERN_SEGMENTS[:8])
    assert status == 1


def test_segment_not_in_its_steady_state_fails(tmp_path, capsys):
    columns = forced_pattern(ALTERNATING, loop_step())
    status, _ = run_offset(tmp_path, capsys, columns, ["--segment", "normal:a:6:10", "--segment", "normal:b:11:15"])
    assert status == 1


def test_segment_past_the_run_fails(tmp_path, capsys):
    columns = forced_pattern(ALTERNATING, loop_step())
    status, _ = run_offset(tmp_path, capsys, columns, ["--segment", "normal:a:2:6", "--segment", "normal:b:20:40"])
    assert status == 1


def test_undecided_bit_fails(tmp_path, capsys):
    columns = forced_pattern(ALTERNATING, loop_step())
    columns["v(y)"] = np.full_like(columns["v(y)"], VDD / 2)
    status, _ = run_offset(tmp_path, capsys, columns, ["--segment", "normal:a:2:6", "--segment", "normal:b:7:11"])
    assert status == 1


def test_garbled_segment_fails(tmp_path, capsys):
    columns = forced_pattern(ALTERNATING, loop_step())
    status, _ = run_offset(tmp_path, capsys, columns, ["--segment", "normal:a:2"])
    assert status == 1


def shunt_steps(values):
    """Alternating bit, with each group of four clocks drifting by its own offset."""
    def step_of(number, bit, previous, chopper):
        return -bit * 30e-3 + values[min(number // 4, len(values) - 1)]
    return step_of


SHUNT_SEGMENTS = ["--segment", "zero:zero:4:8", "--segment", "plus:plus:8:12", "--segment", "minus:minus:12:16"]


def test_worst_shift_in_either_order(tmp_path, capsys):
    for plus, minus in ((3e-6, -7e-6), (-7e-6, 3e-6)):
        columns = forced_pattern([1, -1] * 9, shunt_steps([0, 1e-6, plus, minus]))
        status, figures = run_offset(tmp_path, capsys, columns, SHUNT_SEGMENTS + ["--difference", "shift=plus-zero,minus-zero"])
        assert status == 0
        assert figures["shift_uv"] == pytest.approx(8.0, abs=1e-3)
        assert "shift_signed_uv" not in figures


def test_difference_per_millivolt(tmp_path, capsys):
    columns = forced_pattern([1, -1] * 9, shunt_steps([0, 1e-6, 4e-6, -2e-6]))
    status, figures = run_offset(tmp_path, capsys, columns, SHUNT_SEGMENTS + ["--difference", "slope=minus-plus/30"])
    assert status == 0
    assert figures["slope_signed_uv"] == pytest.approx(-0.2, abs=1e-4)


def test_difference_of_an_unknown_group_fails(tmp_path, capsys):
    columns = forced_pattern([1, -1] * 9, shunt_steps([0, 1e-6, 4e-6, -2e-6]))
    for text in ("shift=plus-absent", "shift=plus-zero/zero", "=plus-zero"):
        status, _ = run_offset(tmp_path, capsys, columns, SHUNT_SEGMENTS + ["--difference", text])
        assert status == 1


SYMMETRIC = ([1, 0] * 3 + [1] + [1, 1, 0, 1] + [0, 0] + [0, 0, 1, 0] + [1, 1, 1, 0] + [1, 1] + [0, 0, 0, 1]
             + [0, 0] + [1, 0, 1, 0] + [0])
SYMMETRIC = [1 if bit else -1 for bit in SYMMETRIC]
SYMMETRIC_SEGMENTS = ["--segment", "pattern:a:2:6", "--segment", "pattern:c:7:11", "--segment", "pattern:e:13:17",
                      "--segment", "pattern:d:17:21", "--segment", "pattern:f:23:27", "--segment", "pattern:b:29:33"]


def symmetric_inputs():
    levels = [0.0] * 6 + [15e-3] * 6 + [-15e-3] * 5 + [15e-3] * 5 + [-15e-3] * 5 + [0.0] * 7
    return levels


def test_linear_drift_of_the_bias_does_not_read_as_transition_error(tmp_path, capsys):
    def step_of(number, bit, previous, chopper):
        return symmetric_inputs()[number] - bit * 30e-3 + 1e-6 + 0.2e-6 * number + 3e-6 * (bit != previous)
    columns = forced_pattern(SYMMETRIC, step_of)
    status, figures = run_offset(tmp_path, capsys, columns, SYMMETRIC_SEGMENTS + ["--trend"])
    assert status == 0
    assert figures["transition_error_uv"] == pytest.approx(3.0, abs=1e-3)
    assert figures["trend_pattern_uv"] == pytest.approx(0.2, abs=1e-4)
    status, figures = run_offset(tmp_path, capsys, columns, SYMMETRIC_SEGMENTS)
    assert figures["transition_error_uv"] != pytest.approx(3.0, abs=0.1)


def test_leak_of_a_finite_gain_does_not_read_as_transition_error(tmp_path, capsys):
    """The integrator leaks 2e-4 of x1 each clock; fitted, the transition error comes out as planted."""
    state = {"x1": 0.0}

    def step_of(number, bit, previous, chopper):
        step = (symmetric_inputs() + [0.0] * 5)[number] - bit * 30e-3 + 1e-6 + 0.1e-6 * number + 3e-6 * (bit != previous) - 2e-4 * state["x1"]
        state["x1"] += step
        return step
    columns = forced_pattern(SYMMETRIC + [1, 1, -1, -1, 1], step_of)
    segments = SYMMETRIC_SEGMENTS + ["--segment", "pattern:g:34:38", "--trend", "--level"]
    status, figures = run_offset(tmp_path, capsys, columns, segments)
    assert status == 0
    assert figures["leak_pattern_ppm"] == pytest.approx(-200, rel=0.05)
    assert figures["transition_error_uv"] == pytest.approx(3.0, abs=0.2)


# Output common mode in each chopper phase

def common_mode_columns(low, high, vcmo=0.59):
    """The forced pattern with VCMO at vcmo and the output common mode off it by low or high volts in each
    chopper phase, as a CMFB node coupled to one chopper line gives."""
    columns = forced_pattern(ALTERNATING, loop_step())
    shift = np.where(columns["v(ch)"] > VDD / 2, high, low) + vcmo - 0.6
    columns["v(x1p)"] = columns["v(x1p)"] + shift
    columns["v(x1n)"] = columns["v(x1n)"] + shift
    columns["v(vcmo)"] = np.full_like(columns["time"], vcmo)
    return columns


def test_common_mode_of_each_chopper_phase(tmp_path, capsys):
    columns = common_mode_columns(-3e-3, 8e-3)
    status, figures = run_offset(tmp_path, capsys, columns, ["--segment", "normal:a:2:6", "--common-mode"])
    assert status == 0
    assert figures["out_cm_low_min_mv"] == pytest.approx(-3.0, abs=1e-3)
    assert figures["out_cm_low_max_mv"] == pytest.approx(-3.0, abs=1e-3)
    assert figures["out_cm_high_max_mv"] == pytest.approx(8.0, abs=1e-3)
    assert figures["out_cm_error_mv"] == pytest.approx(8.0, abs=1e-3)


def test_common_mode_worst_phase_in_either_order(tmp_path, capsys):
    for low, high, worst in ((-12e-3, 5e-3, -12.0), (5e-3, -12e-3, -12.0), (2e-3, 11e-3, 11.0)):
        status, figures = run_offset(tmp_path, capsys, common_mode_columns(low, high), ["--segment", "normal:a:2:6", "--common-mode"])
        assert status == 0
        assert figures["out_cm_error_mv"] == pytest.approx(worst, abs=1e-3)


def test_common_mode_without_vcmo_fails(tmp_path, capsys):
    columns = common_mode_columns(0.0, 0.0)
    del columns["v(vcmo)"]
    status, _ = run_offset(tmp_path, capsys, columns, ["--segment", "normal:a:2:6", "--common-mode"])
    assert status == 1


def test_common_mode_needs_both_chopper_phases(tmp_path):
    from measure import offset
    columns = common_mode_columns(0.0, 0.0)
    columns["v(ch)"] = np.zeros_like(columns["time"])
    path = write(tmp_path / "wave.txt", columns)
    with pytest.raises(WaveformError, match="CH high"):
        offset.common_mode(path, VDD)
