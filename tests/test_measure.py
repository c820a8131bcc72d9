import numpy as np
import pytest

from lestap.measure import (MeasureError, compare_words, crossings, eye_height_width,
                            fit_pulse_response, largest, last_rise, mean_shortfall_pct, prbs7, response_drift, sample, shortfall_pct, window_shortfall_pct,
                            worst)

UI = 100e-12


def nrz(symbols, amplitude, isi=0.0, edge_shift=None, points=20, noise=0.0):
    """Staircase NRZ with instantaneous edges: v[n] = A*a[n] + isi*a[n-1] + noise[n]."""
    signed = 2.0 * np.asarray(symbols) - 1.0
    level = amplitude * signed + isi * np.concatenate(([signed[0]], signed[:-1]))
    level = level + np.random.default_rng(7).uniform(-noise, noise, level.size)
    shifts = np.zeros(len(symbols) + 1) if edge_shift is None else edge_shift
    time, value = [], []
    for n, v in enumerate(level):
        start = (n - 0.5) * UI + shifts[n]
        stop = (n + 0.5) * UI + shifts[n + 1]
        grid = np.linspace(start, stop, points)[:-1]
        time.extend(grid)
        value.extend([v] * len(grid))
    return np.array(time), np.array(value)


# PRBS

def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert not any(np.array_equal(bits[:127], np.roll(bits[:127], s)) for s in range(1, 127))


def test_prbs7_rejects_zero_state():
    with pytest.raises(MeasureError):
        prbs7(10, state=0)


# BIT COMPARISON

def split_words(serial, offset, width, words):
    return [serial[offset + place:offset + place + width * words:width].copy() for place in range(width)]


def test_compare_finds_latency_without_errors():
    sent = prbs7(300)
    outputs = split_words(sent, 13, 8, 20)
    errors, latency, bits = compare_words(sent, outputs, list(range(8)), 40)
    assert (errors, latency, bits) == (0, 13, 160)


def test_compare_counts_a_single_flip():
    sent = prbs7(300)
    outputs = split_words(sent, 13, 8, 20)
    outputs[5][9] ^= 1
    assert compare_words(sent, outputs, list(range(8)), 40)[:2] == (1, 13)


def test_compare_catches_swapped_outputs():
    sent = prbs7(300)
    outputs = split_words(sent, 13, 8, 20)
    swapped = [2, 1, 0, 3, 4, 5, 6, 7]
    errors = compare_words(sent, outputs, swapped, 40)[0]
    assert errors >= 10


def test_compare_rejects_garbled_and_missing_input():
    sent = prbs7(300)
    outputs = split_words(sent, 0, 8, 20)
    garbled = [column.copy() for column in outputs]
    garbled[3][4] = 2
    with pytest.raises(MeasureError):
        compare_words(sent, garbled, list(range(8)), 40)
    with pytest.raises(MeasureError):
        compare_words(sent, outputs[:7], list(range(8)), 40)
    with pytest.raises(MeasureError):
        compare_words(sent, [[]] * 8, list(range(8)), 40)
    with pytest.raises(MeasureError):
        compare_words(sent, outputs, [0, 1, 2, 3, 4, 5, 6, 6], 40)


# WAVEFORM SAMPLING

def test_sample_and_crossings():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([-1.0, 1.0, 1.0, -3.0])
    assert sample(time, value, [0.25])[0] == pytest.approx(-0.5)
    assert crossings(time, value, direction=+1) == pytest.approx([0.5])
    assert crossings(time, value, direction=-1) == pytest.approx([2.25])
    with pytest.raises(MeasureError):
        sample(time, value, [3.5])
    with pytest.raises(MeasureError):
        sample(time, np.array([0.0, np.nan, 1.0, 1.0]), [0.5])


# EYE

def test_eye_height_with_known_isi():
    symbols = prbs7(127)
    time, value = nrz(symbols, 0.050, isi=0.012)
    height, width, centre = eye_height_width(time, value, symbols[1:-1], UI, UI)
    assert height == pytest.approx(2 * (0.050 - 0.012), rel=1e-6)
    assert width == pytest.approx(1.0, abs=0.05)


def test_eye_width_with_edge_jitter_and_centre_sign():
    symbols = prbs7(127)
    rng = np.random.default_rng(1)
    jitter = 15e-12
    shifts = rng.uniform(-jitter, jitter, len(symbols) + 1)
    shifts[10], shifts[40] = -jitter, jitter
    time, value = nrz(symbols, 0.050, edge_shift=shifts, points=400)
    _, width, centre = eye_height_width(time, value, symbols[1:-1], UI, UI, steps=200)
    assert width == pytest.approx(1.0 - 2 * jitter / UI, abs=0.03)
    assert abs(centre) < 3e-12

    late = np.full(len(symbols) + 1, 20e-12)
    time, value = nrz(symbols, 0.050, edge_shift=late, points=400)
    _, _, centre = eye_height_width(time, value, symbols[1:-1], UI, UI, steps=200)
    assert centre == pytest.approx(20e-12, abs=2e-12)


def test_closed_eye_reports_no_width():
    symbols = prbs7(127)
    time, value = nrz(symbols, 0.010, noise=0.030)
    height, width, _ = eye_height_width(time, value, symbols[1:-1], UI, UI)
    assert height < 0 and width == 0.0


def test_eye_rejects_single_level():
    time, value = nrz(np.ones(20, dtype=int), 0.05)
    with pytest.raises(MeasureError):
        eye_height_width(time, value, np.ones(18, dtype=int), UI, UI)


# PULSE-RESPONSE FIT

def test_fit_recovers_signed_taps():
    symbols = prbs7(254)
    signed = 2.0 * symbols - 1.0
    truth = {-1: 0.004, 0: 0.060, 1: 0.018, 3: -0.003, 4: 0.0015}
    levels = np.full(symbols.size, 0.002)
    for k, h in truth.items():
        levels += h * np.roll(signed, k)
    response, offset, rms = fit_pulse_response(levels, symbols, 2, 6)
    for k in range(-2, 7):
        assert response[k] == pytest.approx(truth.get(k, 0.0), abs=1e-9)
    assert offset == pytest.approx(0.002, abs=1e-9)
    assert rms < 1e-9


def test_fit_needs_enough_symbols():
    with pytest.raises(MeasureError):
        fit_pulse_response(np.zeros(8), prbs7(8), 2, 6)
    with pytest.raises(MeasureError):
        fit_pulse_response(np.zeros(9), prbs7(10), 2, 6)


def ramped_tap(count, start, stop, position=2, cursor=0.1):
    """PRBS7 levels with a fixed cursor and a tap at position whose weight moves linearly."""
    symbols = prbs7(count)
    signed = 2.0 * symbols - 1.0
    weight = np.linspace(start, stop, count)
    return cursor * signed + weight * np.roll(signed, position), symbols


def test_drift_of_a_settled_response_is_zero():
    levels, symbols = ramped_tap(288, -0.015, -0.015)
    drift = response_drift(levels, symbols, 2, 10)
    assert all(abs(value) < 1e-9 for value in drift.values())


def test_drift_follows_a_rising_tap_with_its_sign():
    # the weight moves by 8 mV over the stretch, so the half means are 4 mV apart
    levels, symbols = ramped_tap(288, -0.012, -0.004)
    drift = response_drift(levels, symbols, 2, 10)
    assert drift[2] == pytest.approx(0.004, abs=0.0004)
    assert abs(drift[0]) < 0.0004 and abs(drift[3]) < 0.0004
    levels, symbols = ramped_tap(288, -0.004, -0.012, position=3)
    drift = response_drift(levels, symbols, 2, 10)
    assert drift[3] == pytest.approx(-0.004, abs=0.0004)
    assert abs(drift[2]) < 0.0004


def test_drift_fails_on_a_short_or_garbled_stretch():
    levels, symbols = ramped_tap(288, 0.0, 0.01)
    with pytest.raises(MeasureError):
        response_drift(levels[:28], symbols[:28], 2, 10)
    with pytest.raises(MeasureError):
        response_drift(levels[:-1], symbols, 2, 10)
    garbled = symbols.copy()
    garbled[5] = 2
    with pytest.raises(MeasureError):
        response_drift(levels, garbled, 2, 10)


# WORST CASE

def test_worst_in_both_orders():
    assert worst([3.0, -1.5]) == -1.5
    assert worst([-1.5, 3.0]) == -1.5
    assert worst([("a", 7), ("b", 2)], key=lambda item: item[1]) == ("b", 2)
    assert worst([("b", 2), ("a", 7)], key=lambda item: item[1]) == ("b", 2)
    with pytest.raises(MeasureError):
        worst([])


# RETIMING WINDOW

def test_window_known_setup_and_hold():
    from lestap.measure import retiming_window
    data = np.array([0.0, 200.0, 400.0, 800.0, 1000.0])
    clock = np.array([130.0, 330.0, 530.0, 930.0])
    assert retiming_window(data, clock) == (130.0, 70.0)
    assert retiming_window(data, clock - 100.0)[0] == pytest.approx(30.0)
    assert retiming_window(data[::-1], clock) == (130.0, 70.0)


def test_window_picks_the_worst_edge_in_both_orders():
    from lestap.measure import retiming_window
    data = np.array([0.0, 200.0, 400.0])
    assert retiming_window(data, [50.0, 390.0]) == (50.0, 10.0)
    assert retiming_window(data, [390.0, 50.0]) == (50.0, 10.0)


def test_window_needs_edges():
    from lestap.measure import retiming_window
    with pytest.raises(MeasureError):
        retiming_window([5.0], [1.0, 2.0])
    with pytest.raises(MeasureError):
        retiming_window([0.0, 10.0], [20.0])


# SETTLING

def test_shortfall_of_a_known_charging_curve():
    time = np.linspace(0.0, 30e-9, 3001)
    current = 100e-6 * (1.0 - np.exp(-time / 5e-9))
    expected = 100.0 * (1.0 - (1.0 - np.exp(-2.0)) / (1.0 - np.exp(-6.0)))
    assert shortfall_pct(time, current, 10e-9) == pytest.approx(expected, abs=0.01)
    assert shortfall_pct(time, current, 20e-9) == pytest.approx(100.0 * (np.exp(-4.0) - np.exp(-6.0)) / (1.0 - np.exp(-6.0)), abs=0.01)


def test_shortfall_is_negative_above_the_settled_value():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([0.0, 1.1, 1.02, 1.0])
    assert shortfall_pct(time, current, 1.0) == pytest.approx(-10.0)
    assert shortfall_pct(time, current, 0.5) == pytest.approx(45.0)


def test_window_shortfall_takes_the_largest_swing_of_either_sign():
    time = np.linspace(0.0, 30e-9, 3001)
    for high, low in ((2.3, -1.9), (1.2, -3.0)):
        # +high % at 12 ns, low % at 15 ns, settled from 25 ns
        current = np.interp(time, [0.0, 10e-9, 12e-9, 13e-9, 15e-9, 25e-9, 30e-9],
                            [0.0, 1.0, 1 + high / 100, 1 + high / 100, 1 + low / 100, 1.0, 1.0]) * 100e-6
        found = window_shortfall_pct(time, current, 11.7e-9, 26e-9)
        expected = -high if high > -low else -low
        assert found == pytest.approx(expected, abs=0.01)
        assert window_shortfall_pct(time, current, 20e-9, 26e-9) == pytest.approx(-low / 2, abs=0.01)
    with pytest.raises(MeasureError):
        window_shortfall_pct(time, current, 26e-9, 11.7e-9)
    with pytest.raises(MeasureError):
        window_shortfall_pct(time, current, 11.7e-9, 31e-9)
    with pytest.raises(MeasureError):
        window_shortfall_pct(time, -current, 11.7e-9, 26e-9)


def test_shortfall_rejects_garbled_and_missing_input():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        shortfall_pct(time, np.array([0.0, np.nan, 1.0]), 1.5)
    with pytest.raises(MeasureError):
        shortfall_pct(time, np.array([0.0, 1.0, 1.0]), 2.5)
    with pytest.raises(MeasureError):
        shortfall_pct(time, np.array([0.0, 1.0, 0.0]), 1.0)
    with pytest.raises(MeasureError):
        shortfall_pct(time, np.array([0.0, -1.0, -2.0]), 1.0)
    with pytest.raises(MeasureError):
        shortfall_pct([], [], 0.0)
    with pytest.raises(MeasureError):
        shortfall_pct(time, np.array([0.0, 1.0]), 0.5)


def test_largest_takes_the_value_farthest_from_zero_in_either_order():
    assert largest([1.5, -3.0]) == -3.0
    assert largest([-3.0, 1.5]) == -3.0
    assert largest([0.4, -0.2]) == 0.4
    assert largest([-0.2, 0.4]) == 0.4
    with pytest.raises(MeasureError):
        largest([])


def test_mean_shortfall_weighs_each_instant_once():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    current = np.array([0.0, 1.1, 0.9, 1.02, 1.0])
    assert mean_shortfall_pct(time, current, [1.0, 2.0]) == pytest.approx(0.0, abs=1e-9)
    assert mean_shortfall_pct(time, current, [1.0, 3.0]) == pytest.approx(-6.0)
    assert mean_shortfall_pct(time, current, [3.0, 1.0]) == pytest.approx(-6.0)
    assert mean_shortfall_pct(time, current, [2.0]) == pytest.approx(10.0)
    with pytest.raises(MeasureError):
        mean_shortfall_pct(time, current, [])
    with pytest.raises(MeasureError):
        mean_shortfall_pct(time, current, [1.0, 5.0])
    with pytest.raises(MeasureError):
        mean_shortfall_pct(time, np.array([0.0, 1.0, np.nan, 1.0, 1.0]), [1.0])


def test_last_rise_times_the_crossing_that_holds():
    time = np.arange(0.0, 10.0, 1.0)
    latch = np.array([0.0, 0.0, 0.8, 0.2, 0.0, 0.0, 0.4, 1.0, 1.2, 1.2])
    # it rose through 0.6 at 1.75, fell back, and rose for good at 6.333
    assert last_rise(time, latch, 0.6) == pytest.approx(6.0 + 0.2 / 0.6)
    assert last_rise(time, latch, 0.1) == pytest.approx(5.25)
    with pytest.raises(MeasureError):
        last_rise(time, latch[::-1], 0.6)                  # ends low: never latched
    with pytest.raises(MeasureError):
        last_rise(time, np.full(time.size, 1.2), 0.6)       # never below the level
    with pytest.raises(MeasureError):
        last_rise(time, np.append(latch[:-1], np.nan), 0.6)
    with pytest.raises(MeasureError):
        last_rise([], [], 0.6)
