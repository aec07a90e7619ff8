# ------------------------------------------------------------------------------
# test_measure.py    known answers for the bench measurements
# ------------------------------------------------------------------------------

import cmath
import math

import numpy as np
import pytest

from atavist import measure
from atavist.measure import Bound, MeasureError


def uneven_grid(stop, step, seed=5):
    generator = np.random.default_rng(seed)
    steps = step * (0.5 + generator.random(int(stop / step * 1.6)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------

def test_tone_amplitude_and_phase_on_uneven_grid():
    time = uneven_grid(3e-9, 0.1e-12)
    signal = 0.02 + 0.3 * np.cos(2 * np.pi * 1e9 * time + math.radians(40)) + 0.1 * np.cos(2 * np.pi * 3e9 * time)
    value = measure.tone(time, signal, 1e9, window=2e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert math.degrees(cmath.phase(value)) == pytest.approx(40, abs=0.2)


def test_tone_sign_flip_moves_phase_by_half_a_turn():
    time = uneven_grid(2e-9, 0.1e-12)
    plain = measure.tone(time, np.cos(2 * np.pi * 1e9 * time), 1e9)
    flipped = measure.tone(time, -np.cos(2 * np.pi * 1e9 * time), 1e9)
    assert abs(measure.phase_difference_deg(plain, flipped)) == pytest.approx(180, abs=0.5)


def test_rf_component_rejects_the_lo_ripple():
    # 4 mA standing, 2.2 mA at 241 GHz, 3 mA of ripple at 480 GHz, read over whole IF periods
    time = uneven_grid(2e-9, 0.05e-12)
    current = 4e-3 + 2.2e-3 * np.cos(2 * np.pi * 241e9 * time) + 3e-3 * np.cos(2 * np.pi * 480e9 * time + 1)
    component = measure.tone(time, current, 241e9, window=1e-9)
    assert abs(component) == pytest.approx(2.2e-3, rel=2e-3)
    assert measure.tone(time, current, 1e9, window=1e-9) == pytest.approx(0, abs=5e-6)


def test_quadrature_phase_sign():
    time = uneven_grid(2e-9, 0.1e-12)
    channel_i = measure.tone(time, np.cos(2 * np.pi * 1e9 * time), 1e9)
    channel_q = measure.tone(time, np.cos(2 * np.pi * 1e9 * time + math.pi / 2), 1e9)
    assert measure.phase_difference_deg(channel_i, channel_q) == pytest.approx(90, abs=0.5)
    assert measure.phase_difference_deg(channel_q, channel_i) == pytest.approx(-90, abs=0.5)


def test_tone_rejects_bad_input():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.tone(time, np.ones(99), 1e9)
    with pytest.raises(MeasureError):
        measure.tone(time[::-1], np.ones(100), 1e9)
    with pytest.raises(MeasureError):
        measure.tone(time, np.ones(100), 1e9, window=0.75e-9)
    with pytest.raises(MeasureError):
        measure.tone(time, np.ones(100), 0.5e9)


def test_dbm_known_answer():
    assert measure.dbm(math.sqrt(2 * 50 * 1e-3), 50) == pytest.approx(0, abs=1e-9)
    assert measure.dbm(math.sqrt(2 * 100 * 2e-3), 100) == pytest.approx(3.0103, abs=1e-3)


# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------

def test_corner_of_one_pole():
    frequency = np.arange(1, 49) * 1e9
    gain = 20 - 10 * np.log10(1 + (frequency / 12e9) ** 2)
    corner = measure.corner_frequency(frequency, gain)
    assert corner == pytest.approx(12e9, rel=0.03)


def test_corner_not_reached_is_a_bound():
    frequency = np.arange(1, 49) * 1e9
    gain = 10 - 10 * np.log10(1 + (frequency / 200e9) ** 2)
    result = measure.corner_frequency(frequency, gain)
    assert isinstance(result, Bound) and result.value == 48e9 and result.sense == "above"


def test_corner_rejects_garbled_response():
    with pytest.raises(MeasureError):
        measure.corner_frequency([1e9], [0])
    with pytest.raises(MeasureError):
        measure.corner_frequency([2e9, 1e9], [0, -5])


def test_compression_of_cubic_nonlinearity():
    # y = a1 x - a3 x^3 gives a fundamental a1 A - 0.75 a3 A^3
    a1, a3 = 10.0, 400.0
    amplitude = np.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * a1 / a3)
    expected = measure.dbm(amplitude, 50)
    powers = np.arange(-40, -5, 0.5)
    amplitudes = np.sqrt(2 * 50 * 1e-3 * 10 ** (powers / 10))
    outputs = [measure.dbm(a1 * a - 0.75 * a3 * a ** 3, 50) for a in amplitudes]
    assert measure.compression_point(powers, outputs) == pytest.approx(expected, abs=0.1)


def test_compression_on_sparse_steps_interpolates_in_milliwatts():
    # the cubic of the test above, read at -30 dBm and two steps 5 dB apart around its P1dB
    a1, a3 = 10.0, 400.0
    expected = measure.dbm(np.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * a1 / a3), 50)
    for powers in ([-30.0, expected - 3, expected + 2], [-30.0, expected - 1, expected + 4]):
        amplitudes = np.sqrt(2 * 50 * 1e-3 * 10 ** (np.array(powers) / 10))
        outputs = [measure.dbm(a1 * a - 0.75 * a3 * a ** 3, 50) for a in amplitudes]
        assert measure.compression_point(powers, outputs, linear=True) == pytest.approx(expected, abs=0.1)
        assert abs(measure.compression_point(powers, outputs) - expected) > 0.1


def test_compression_not_reached_is_a_bound():
    powers = np.arange(-30, -10, 1.0)
    result = measure.compression_point(powers, powers + 8)
    assert isinstance(result, Bound) and result.value == -11


def loop_two_pole(frequency, dc_gain, first, second):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(3, 12, 2000)
    dc_gain, first = 1000.0, 1e6
    second = 1.7e9
    loop = loop_two_pole(frequency, dc_gain, first, second)
    low, high = 1e6, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_two_pole(middle, dc_gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    expected = 180 - math.degrees(math.atan(low / first)) - math.degrees(math.atan(low / second))
    margin, peak = measure.phase_margin(frequency, loop)
    assert 55 < expected < 65
    assert margin == pytest.approx(expected, abs=0.3)
    assert peak == pytest.approx(1000, rel=1e-3)


def test_phase_margin_without_crossing_is_180():
    frequency = np.logspace(6, 12, 200)
    margin, peak = measure.phase_margin(frequency, loop_two_pole(frequency, 0.3, 1e8, 1e10))
    assert margin == 180 and peak == pytest.approx(0.3, rel=1e-3)


def test_phase_margin_refuses_undecided_and_positive_feedback():
    frequency = np.logspace(6, 12, 200)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, np.full(200, 10 + 0j))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, -loop_two_pole(frequency, 100, 1e6, 1e9))


# ------------------------------------------------------------------------------
# Worst of, steps and files
# ------------------------------------------------------------------------------

def test_least_and_greatest_in_both_orders():
    assert measure.least({"i": 7.2, "q": 6.9}) == ("q", 6.9)
    assert measure.least({"q": 6.9, "i": 7.2}) == ("q", 6.9)
    assert measure.greatest({"i": 1.1, "q": 1.4}) == ("q", 1.4)
    assert measure.greatest({"q": 1.4, "i": 1.1}) == ("q", 1.4)
    with pytest.raises(MeasureError):
        measure.least({})


def test_largest_step_in_both_orders():
    gains = [100, 101.4, 102.0, 105.0]
    expected = 20 * math.log10(105 / 102)
    assert measure.largest_step_db(gains) == pytest.approx(expected)
    assert measure.largest_step_db(gains[::-1]) == pytest.approx(expected)
    with pytest.raises(MeasureError):
        measure.largest_step_db([100, 0])


def test_dac_steps_known_answer_and_sign():
    codes = np.arange(-16, 16)
    volts = 3.6e-3 * (2 * codes + 1) / 2
    volts[20] += 0.5e-3
    mean, largest, smallest = measure.dac_steps(codes[::-1], volts[::-1])
    assert mean == pytest.approx(3.6e-3, rel=1e-9)
    assert largest == pytest.approx(4.1e-3) and smallest == pytest.approx(3.1e-3)
    assert measure.dac_steps(codes, -volts)[0] == pytest.approx(-3.6e-3)
    with pytest.raises(MeasureError):
        measure.dac_steps([0, 2], [0, 1])


def test_read_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("1e9 0.5 -0.1\n2e9 0.4 -0.2\n")
    assert measure.read_columns(good, 3).shape == (2, 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e9 0.5 -0.1\n2e9 nope -0.2\n")
    with pytest.raises(MeasureError):
        measure.read_columns(garbled, 3)
    short = tmp_path / "short.txt"
    short.write_text("1e9 0.5\n")
    with pytest.raises(MeasureError):
        measure.read_columns(short, 3)
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "missing.txt", 3)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError):
        measure.read_columns(empty, 3)


def test_average_over_whole_periods_rejects_the_tone():
    time = uneven_grid(0.3e-9, 0.1e-12)
    signal = -4.5e-3 + 0.2 * np.cos(2 * np.pi * 480e9 * time)
    assert measure.average(time, signal, 0.1e-9) == pytest.approx(-4.5e-3, abs=2e-5)
    assert measure.average(time, -signal, 0.1e-9) == pytest.approx(4.5e-3, abs=2e-5)
    with pytest.raises(MeasureError):
        measure.average(time, signal, 1e-9)


# ------------------------------------------------------------------------------
# Least-squares fit over part of a period
# ------------------------------------------------------------------------------

LO_HARMONICS = (240e9, 480e9)


def if_output(time, dc=-6.5e-3, amplitude=28e-3, phase=40.0):
    """An IF pair's voltage: offset, the 1 GHz tone and LO leakage at 240 and 480 GHz."""
    return (dc + amplitude * np.cos(2 * np.pi * 1e9 * time + math.radians(phase))
            + 4e-3 * np.cos(2 * np.pi * 240e9 * time + 0.3) + 9e-3 * np.cos(2 * np.pi * 480e9 * time - 1.1))


def test_fit_reads_dc_and_tone_from_less_than_half_a_period():
    time = uneven_grid(1.2e-9, 0.1e-12)
    found = measure.fit_tones(time, if_output(time), (1e9,) + LO_HARMONICS, 0.75e-9, 1.15e-9)
    assert found.dc == pytest.approx(-6.5e-3, abs=1e-7)
    assert abs(found.tones[1e9]) == pytest.approx(28e-3, rel=1e-5)
    assert math.degrees(cmath.phase(found.tones[1e9])) == pytest.approx(40, abs=0.01)
    assert abs(found.tones[480e9]) == pytest.approx(9e-3, rel=1e-4)
    assert found.residual < 1e-5


def test_fit_sign_and_phase_agree_with_the_whole_period_tone():
    time = uneven_grid(2e-9, 0.1e-12)
    signal = -if_output(time, dc=3e-3, phase=-75)
    found = measure.fit_tones(time, signal, (1e9,) + LO_HARMONICS, 1.3e-9, 1.7e-9)
    whole = measure.tone(time, signal, 1e9, window=1e-9)
    assert found.dc == pytest.approx(-3e-3, abs=1e-7)
    assert found.tones[1e9] == pytest.approx(whole, abs=2e-5)
    assert math.degrees(cmath.phase(found.tones[1e9])) == pytest.approx(105, abs=0.01)


def test_fit_shows_a_component_left_out_in_its_residual():
    time = uneven_grid(1e-9, 0.1e-12)
    found = measure.fit_tones(time, if_output(time), (1e9,), 0.5e-9, 0.9e-9)
    assert found.residual > 1e-3


def test_fit_refuses_bad_stretch_and_input():
    time = uneven_grid(1e-9, 0.1e-12)
    signal = if_output(time)
    with pytest.raises(MeasureError):
        measure.fit_tones(time, signal, (1e9,), 0.8e-9, 1.4e-9)
    with pytest.raises(MeasureError):
        measure.fit_tones(time, signal, (1e9,), 0.6e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        measure.fit_tones(time, signal, (1e9, 1.001e9), 0.5e-9, 0.9e-9)
    with pytest.raises(MeasureError):
        measure.fit_tones(time[::-1], signal, (1e9,), 0.5e-9, 0.9e-9)
    garbled = signal.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        measure.fit_tones(time, garbled, (1e9,), 0.5e-9, 0.9e-9)
    with pytest.raises(MeasureError):
        measure.fit_tones(time, signal[:-1], (1e9,), 0.5e-9, 0.9e-9)
    with pytest.raises(MeasureError):
        measure.fit_tones(time, signal, (1e9,), 0.5e-9, 0.5005e-9)


def test_headroom_interpolates_in_db_and_keeps_sides():
    from atavist.post import headroom_at
    powers = [-12.0, -10.0, -8.0]
    ratios = [{"e_ip": 4.0, "e_in": 5.0}, {"e_ip": 3.17, "e_in": 4.0}, {"e_ip": 2.52, "e_in": 3.2}]
    found = headroom_at(powers, ratios, -9.0)
    assert found["e_ip"] == pytest.approx(math.sqrt(3.17 * 2.52), rel=1e-6)
    assert measure.least(found)[0] == "e_ip"
    assert headroom_at(powers, ratios, -20.0) == ratios[0]
    with pytest.raises(MeasureError):
        headroom_at(powers, ratios[:2], -9.0)
