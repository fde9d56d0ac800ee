import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

from qshift.measure import (MeasureError, crossings, delay, lag_deg, longest_high, pair_edges, pair_lag_deg,
                            period, phase_deg, read_wrdata, settle_time, sign_change, worst, wrap_deg)

CASES = os.path.join(os.path.dirname(__file__), "cases")


def tone(frequency, shift_s, stop=1e-6, points=20001):
    t = np.linspace(0.0, stop, points)
    return t, np.sin(2 * math.pi * frequency * (t - shift_s))


# phase of a delay

def test_quarter_period_at_10mhz_is_90_degrees():
    assert phase_deg(25.000e-9, 100e-9) == pytest.approx(90.0, abs=0.05)


def test_one_degree_is_278_ps_at_10mhz():
    assert phase_deg(25.278e-9, 100e-9) == pytest.approx(91.0, abs=0.05)


def test_phase_catches_a_factor_of_two():
    assert abs(phase_deg(25e-9, 100e-9) - 2 * phase_deg(12.5e-9, 100e-9)) < 1e-9
    assert abs(phase_deg(25e-9, 100e-9) - 180.0) > 45.0


def test_phase_rejects_bad_period():
    with pytest.raises(MeasureError):
        phase_deg(25e-9, 0.0)
    with pytest.raises(MeasureError):
        phase_deg(float("nan"), 100e-9)


# tones of known phase offset

def test_delayed_tone_reads_its_shift():
    t, i = tone(10e6, 0.0)
    _, q = tone(10e6, 25e-9)
    assert period(t, i, 0.0) == pytest.approx(100e-9, rel=1e-4)
    assert lag_deg(t, i, q, 100e-9) == pytest.approx(90.0, abs=0.05)


def test_tone_one_degree_late():
    t, i = tone(10e6, 0.0)
    _, q = tone(10e6, 25.278e-9)
    assert lag_deg(t, i, q, 100e-9) == pytest.approx(91.0, abs=0.05)


def test_swapped_iq_flips_the_sign():
    t, i = tone(10e6, 0.0)
    _, q = tone(10e6, 25e-9)
    assert lag_deg(t, q, i, 100e-9) == pytest.approx(-90.0, abs=0.05)


def test_inverted_q_reads_the_other_quadrature():
    t, i = tone(10e6, 0.0)
    _, q = tone(10e6, 25e-9)
    assert lag_deg(t, i, -q, 100e-9) == pytest.approx(-90.0, abs=0.05)


def test_rising_and_falling_edges_differ():
    t = np.linspace(0.0, 1.0, 1001)
    v = np.where((t > 0.25) & (t < 0.75), 1.0, 0.0)
    assert crossings(t, v, 0.5, "rise")[0] == pytest.approx(0.2505, abs=1e-3)
    assert crossings(t, v, 0.5, "fall")[0] == pytest.approx(0.7505, abs=1e-3)
    assert len(crossings(t, v, 0.5, "both")) == 2


def test_delay_between_square_edges():
    t = np.linspace(0.0, 200e-9, 20001)
    a = np.where((t % 100e-9) < 50e-9, 1.2, 0.0)
    b = np.where(((t - 30e-9) % 100e-9) < 50e-9, 1.2, 0.0)
    assert delay(t, a, b, 0.6, 0.6, "fall") == pytest.approx(30e-9, abs=0.05e-9)


# picking a worst

@pytest.mark.parametrize("values, expected", [
    ([1.5, -3.0, 2.0], -3.0),
    ([2.0, -3.0, 1.5], -3.0),
    ([-0.5, 4.0], 4.0),
    ([4.0, -0.5], 4.0),
])
def test_worst_in_both_orders(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([])


# crossing code of the calibration output

def test_sign_change_interpolates():
    assert sign_change([60, 61, 62], [-2.0, -1.0, 3.0]) == pytest.approx(61.25)


def test_sign_change_in_both_orders():
    assert sign_change([62, 60, 61], [-3.0, 2.0, 1.0]) == pytest.approx(61.25)


def test_sign_change_missing_fails():
    with pytest.raises(MeasureError):
        sign_change([1, 2, 3], [1.0, 2.0, 3.0])


def test_wrap():
    assert wrap_deg(270.0) == pytest.approx(-90.0)
    assert wrap_deg(-190.0) == pytest.approx(170.0)


# missing or garbled waveforms

def test_wrdata_reads_a_file():
    vectors = read_wrdata(os.path.join(CASES, "tone_90deg.txt"))
    period_s = period(vectors["time"], vectors["v(i)"], 0.0)
    assert period_s == pytest.approx(100e-9, rel=1e-3)
    assert lag_deg(vectors["time"], vectors["v(i)"], vectors["v(q)"], period_s) == pytest.approx(90.0, abs=0.5)


def test_missing_file_fails():
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, "no_such_file.txt"))


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, "garbled.txt"))


def test_header_only_fails():
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(CASES, "header_only.txt"))


def test_flat_waveform_has_no_period():
    t = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(MeasureError):
        period(t, np.zeros_like(t), 0.5)


# pfd pulses

def pulses(widths, gap=100e-9, points_per_ns=100):
    stop = gap * (len(widths) + 1)
    t = np.linspace(0.0, stop, int(stop * 1e9 * points_per_ns) + 1)
    v = np.zeros_like(t)
    for index, width in enumerate(widths):
        begin = gap * (index + 1)
        v[(t >= begin) & (t < begin + width)] = 1.2
    return t, v


def test_longest_pulse_is_found():
    t, v = pulses([0.5e-9, 3.0e-9, 1.0e-9])
    assert longest_high(t, v, 0.6, 0.0, t[-1]) == pytest.approx(3.0e-9, abs=0.02e-9)


def test_pulse_outside_window_is_ignored():
    t, v = pulses([0.5e-9, 3.0e-9, 1.0e-9])
    assert longest_high(t, v, 0.6, 250e-9, t[-1]) == pytest.approx(1.0e-9, abs=0.02e-9)


def test_pulse_cut_by_the_window_counts_to_its_edge():
    t, v = pulses([20e-9])
    assert longest_high(t, v, 0.6, 110e-9, t[-1]) == pytest.approx(10e-9, abs=0.02e-9)


def test_signal_high_throughout_counts_the_window():
    t = np.linspace(0.0, 1e-6, 1001)
    assert longest_high(t, np.full_like(t, 1.2), 0.6, 0.2e-6, 0.7e-6) == pytest.approx(0.5e-6)


def test_window_outside_waveform_fails():
    t, v = pulses([1e-9])
    with pytest.raises(MeasureError):
        longest_high(t, v, 0.6, 0.0, 2 * t[-1])


# skewed pseudo-differential pairs

def square(t, frequency, shift_s, vdd=1.2):
    return np.where(np.sin(2 * math.pi * frequency * (t - shift_s)) >= 0.0, vdd, 0.0)


def test_pair_edge_is_the_midpoint_of_both_sides():
    t = np.linspace(0.0, 1e-6, 200001)
    p = square(t, 10e6, 25.0e-9)
    n = 1.2 - square(t, 10e6, 26.4e-9)
    edges = pair_edges(t, p, n, 0.6, "rise")
    assert edges[0] == pytest.approx(25.7e-9, abs=0.02e-9)


def test_pair_lag_ignores_the_overlap():
    # both sides high for 1.4 ns: their difference is zero there, the midpoint is not moved
    t = np.linspace(0.0, 1e-6, 200001)
    tone = np.sin(2 * math.pi * 10e6 * t)
    p = square(t, 10e6, 25.0e-9)
    n = 1.2 - square(t, 10e6, 26.4e-9)
    assert pair_lag_deg(t, tone, p, n, 100e-9, 0.0, 0.6) == pytest.approx(92.52, abs=0.05)


def test_pair_with_a_dead_side_fails():
    t = np.linspace(0.0, 1e-6, 20001)
    with pytest.raises(MeasureError):
        pair_edges(t, square(t, 10e6, 0.0), np.zeros_like(t), 0.6)


# settling to a fraction of the final value

def charging(tau, start=20e-6, stop=300e-6, final=-4e-7, points=30001):
    t = np.linspace(0.0, stop, points)
    v = final * (1.0 - np.exp(-np.clip(t - start, 0.0, None) / tau))
    return t, v


def test_exponential_settles_in_its_log_of_the_band():
    t, v = charging(8e-6)
    # half an LSB at code 64 is 1/128 of the current
    assert settle_time(t, v, 20e-6, 1 / 128, 30e-6) == pytest.approx(8e-6 * math.log(128), rel=2e-3)


def test_settling_catches_a_factor_of_two():
    t, slow = charging(16e-6)
    _, fast = charging(8e-6)
    ratio = settle_time(t, slow, 20e-6, 1 / 128, 30e-6) / settle_time(t, fast, 20e-6, 1 / 128, 30e-6)
    assert ratio == pytest.approx(2.0, rel=2e-3)


def test_overshoot_counts_until_its_last_exit():
    t = np.linspace(0.0, 100e-6, 10001)
    v = np.where(t <= 10e-6, 0.0, np.where(t < 30e-6, 1.5, 1.0))
    assert settle_time(t, v, 0.0, 0.01, 20e-6) == pytest.approx(30e-6, abs=2e-8)


def test_run_too_short_fails():
    t, v = charging(60e-6)
    with pytest.raises(MeasureError):
        settle_time(t, v, 20e-6, 1 / 128, 30e-6)


def test_settling_of_nothing_fails():
    t = np.linspace(0.0, 100e-6, 101)
    with pytest.raises(MeasureError):
        settle_time(t, np.zeros_like(t), 0.0, 1 / 128, 10e-6)
    with pytest.raises(MeasureError):
        settle_time(t, np.ones(50), 0.0, 1 / 128, 10e-6)
    with pytest.raises(MeasureError):
        settle_time(t, np.ones_like(t), 95e-6, 1 / 128, 10e-6)
