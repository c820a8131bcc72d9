import math

import numpy as np
import pytest

from lestap.budget import (CODE_UI, UI, BudgetError, Pulse, bathtub, cancelling_taps, eye_centre, isi_levels,
                           largest_tolerated, loop_lag, opening, parse_taps, phase_error, pulse_from_parameters,
                           q_function, read_pulse, report, tolerance_ber, track)


def square_pulse(height=10e-3, post=0.0, width=UI, step=1e-12):
    """Flat-topped pulse one UI wide, with an optional post-cursor one UI later."""
    time = np.arange(0, 2e-9, step)
    values = np.where((time >= 500e-12) & (time < 500e-12 + width), height, 0.0)
    values += np.where((time >= 600e-12) & (time < 700e-12), post, 0.0)
    return Pulse(step, values, cursor=550e-12)


# GAUSSIAN TAILS

def test_q_function_known_tails():
    assert q_function(0.0) == pytest.approx(0.5)
    assert q_function(5.0) == pytest.approx(2.8665e-7, rel=1e-3)
    assert q_function(7.0345) == pytest.approx(1e-12, rel=1e-2)


def test_centre_ber_is_the_gaussian_tail_of_the_cursor():
    grid, ber = bathtub(square_pulse(), {}, 0.0, noise=2e-3, jitter=0.0)
    assert ber[np.argmin(np.abs(grid))] == pytest.approx(q_function(5.0), rel=1e-3)


def test_twice_the_noise_is_caught():
    grid, ber = bathtub(square_pulse(), {}, 0.0, noise=4e-3, jitter=0.0)
    assert ber[np.argmin(np.abs(grid))] == pytest.approx(q_function(2.5), rel=1e-3)


def test_offset_takes_from_one_symbol_and_gives_to_the_other():
    for offset in (2e-3, -2e-3):
        grid, ber = bathtub(square_pulse(), {}, offset, noise=2e-3, jitter=0.0)
        expected = 0.5 * (q_function(4.0) + q_function(6.0))
        assert ber[np.argmin(np.abs(grid))] == pytest.approx(expected, rel=1e-3)


# ISI AND TAPS

def test_histogram_and_peak_distortion_of_one_post_cursor():
    cursors = np.zeros(15)
    cursors[2] = 10e-3
    cursors[3] = 3e-3
    histogram = isi_levels(cursors, {}, "histogram")
    assert sorted(set(np.round(histogram, 6))) == pytest.approx([7e-3, 13e-3])
    assert isi_levels(cursors, {}, "peak") == pytest.approx([7e-3])


def test_cursors_are_read_one_ui_apart_and_taps_only_from_position_two():
    cursors = square_pulse(post=3e-3).cursors(0.0)
    assert cursors[2] == pytest.approx(10e-3)
    assert cursors[3] == pytest.approx(3e-3)
    with pytest.raises(BudgetError):
        isi_levels(cursors, {1: -3e-3}, "peak")


def test_tap_at_position_two_cancels_or_doubles():
    cursors = np.zeros(15)
    cursors[2] = 10e-3
    cursors[4] = 3e-3
    assert isi_levels(cursors, {2: -3e-3}, "peak")[0] == pytest.approx(10e-3)
    assert isi_levels(cursors, {2: 3e-3}, "peak")[0] == pytest.approx(4e-3)


# BATHTUB

def triangle_pulse(cursor=550e-12, step=1e-12):
    time = np.arange(0, 2e-9, step)
    return Pulse(step, np.clip(30e-3 * (1 - np.abs(time - 550e-12) / 100e-12), 0, None), cursor=cursor)


def test_random_jitter_closes_the_edges_of_the_bathtub():
    pulse = triangle_pulse()
    grid, quiet = bathtub(pulse, {}, 0.0, jitter=0.0)
    _, jittered = bathtub(pulse, {}, 0.0, jitter=5e-12)
    assert opening(grid, jittered) < opening(grid, quiet)
    assert eye_centre(grid, jittered) == pytest.approx(0.0, abs=0.01)


def test_eye_centre_follows_an_early_cursor():
    grid, ber = bathtub(triangle_pulse(cursor=570e-12), {}, 0.0, jitter=0.0)
    assert eye_centre(grid, ber) == pytest.approx(-0.2, abs=0.02)
    grid, ber = bathtub(triangle_pulse(cursor=530e-12), {}, 0.0, jitter=0.0)
    assert eye_centre(grid, ber) == pytest.approx(0.2, abs=0.02)


def test_eye_centre_is_the_middle_of_the_opening_not_the_deepest_phase():
    grid = np.linspace(-0.5, 0.5, 129)
    # opening at 1e-12 from -0.4 to +0.2 UI, its deepest point at -0.3 UI
    ber = np.where(np.abs(grid + 0.1) <= 0.3, 1e-40 * 10 ** (60 * (np.abs(grid + 0.3) - 0.0)), 1e-3)
    ber = np.minimum(ber, 1e-13)
    ber[np.abs(grid + 0.1) > 0.3] = 1e-3
    ber[np.argmin(np.abs(grid + 0.3))] = 1e-100
    assert eye_centre(grid, ber) == pytest.approx(-0.1, abs=0.01)
    assert eye_centre(grid, ber[::-1]) == pytest.approx(0.1, abs=0.01)


def test_eye_centre_of_a_closed_eye_is_the_least_ber():
    grid = np.linspace(-0.5, 0.5, 129)
    ber = 1e-9 * 10 ** (8 * (grid - 0.15) ** 2)
    assert eye_centre(grid, ber) == pytest.approx(0.15, abs=0.01)
    assert eye_centre(grid[::-1], ber[::-1]) == pytest.approx(0.15, abs=0.01)
    with pytest.raises(BudgetError):
        eye_centre(grid, np.full(grid.size, np.nan))
    with pytest.raises(BudgetError):
        eye_centre(grid, ber[:-1])


# JITTER TOLERANCE

def test_loop_tracks_slow_jitter_within_a_few_codes():
    errors = phase_error(0.15, 4e6, 0)
    assert np.max(np.abs(errors)) < 4 * CODE_UI


def test_latency_widens_the_phase_error():
    assert np.max(np.abs(phase_error(0.15, 4e6, 4))) > np.max(np.abs(phase_error(0.15, 4e6, 1)))


def test_jitter_faster_than_the_slew_is_not_tracked():
    errors = phase_error(0.15, 40e6, 0)
    assert np.max(np.abs(errors)) > 0.1


def step_latency(latency, step=0.4, words=16):
    """The loop after a far-end phase step just before its first word, read as the model reads its
    own loop: the first word sampled with a code moved by half a code, counted from 1."""
    errors = track(lambda instants: np.full(instants.shape, step), latency, words=words, steps=1)[:, 0]
    return int(np.nonzero(step - errors >= CODE_UI / 2)[0][0]) + 1


@pytest.mark.parametrize("latency", range(6))
def test_the_model_s_latency_figure_maps_back_to_the_loop_s_own(latency):
    assert step_latency(latency) == latency + 2
    assert loop_lag(step_latency(latency)) == latency


@pytest.mark.parametrize("measured", [-1, 0, 1, 4.5])
def test_a_measured_latency_below_two_words_or_garbled_fails(measured):
    with pytest.raises(BudgetError):
        loop_lag(measured)


def test_the_model_s_five_words_give_three_words_of_lag():
    # the model read 5 words at ss_hot, boost 5; the loop then swings to 0.21 UI, not 0.33
    assert np.max(np.abs(phase_error(0.15, 4e6, loop_lag(5)))) == pytest.approx(0.211, abs=0.005)


def test_tolerated_amplitude_falls_with_latency():
    grid, ber = bathtub(square_pulse(height=30e-3), {}, 0.0, jitter=1e-12)
    short = largest_tolerated(grid, ber, 0.0, 4e6, 0)
    long = largest_tolerated(grid, ber, 0.0, 4e6, 6)
    assert 0 < long < short
    assert tolerance_ber(grid, ber, 0.0, phase_error(0.0, 4e6, 0)) < 1e-12


# INPUTS

def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(BudgetError):
        Pulse(1e-12, [])
    with pytest.raises(BudgetError):
        Pulse(1e-12, [0.0, np.nan, 0.01])
    with pytest.raises(BudgetError):
        Pulse(1e-12, [-0.01, -0.02])
    with pytest.raises(BudgetError):
        bathtub(square_pulse(), {}, 0.0, noise=0.0)
    with pytest.raises(BudgetError):
        phase_error(0.15, 0.0, 2)
    with pytest.raises(BudgetError):
        phase_error(0.15, 4e6, 2.5)
    with pytest.raises(BudgetError):
        parse_taps("2:-1e-3,x")
    with pytest.raises(BudgetError):
        read_pulse(tmp_path / "missing.txt")
    path = tmp_path / "pulse.txt"
    path.write_text("0 0\n1e-12 0.01\n3e-12 0.02\n")
    with pytest.raises(BudgetError):
        read_pulse(path)
    path.write_text("0 0 1\n1e-12 0.01 1\n")
    with pytest.raises(BudgetError):
        read_pulse(path)


def test_report_prints_named_figures_and_a_plot(tmp_path, capsys):
    path = tmp_path / "pulse.txt"
    pulse = square_pulse()
    np.savetxt(path, np.column_stack([np.arange(pulse.values.size) * pulse.step, pulse.values]))
    figures = report(read_pulse(path), parse_taps("2:0"), 0.0, 2, plot=tmp_path / "bathtub.png")
    out = capsys.readouterr().out
    assert "ber_centre_log10 = " in out and "estimate" in out
    assert figures["ber_centre_log10"] == pytest.approx(math.log10(q_function(5.0)), abs=0.05)
    assert (tmp_path / "bathtub.png").stat().st_size > 1000


# PULSE FROM THE PARAMETER FILE

def flat_parameters(gain=1.0, delay=10e-12):
    time = np.arange(0, 1e-9, 1e-12)
    pad = np.exp(-((time - 300e-12) / 30e-12) ** 2) * 0.05
    parameters = {"pad.pulse": pad, "pad.dt": np.array([1e-12]), "delay.pad_to_summer": np.array([delay]),
                  "summer.gain": np.array([1.0]), "summer.pole": np.array([1e15])}
    for key, value in (("gain", gain), ("zero", 1e9), ("pole1", 1e9), ("pole2", 1e15)):
        parameters[f"ctle.7.{key}"] = np.array([value])
    return parameters


def test_pulse_from_parameters_is_the_pad_pulse_scaled_and_delayed():
    pulse = pulse_from_parameters(flat_parameters(), 7)
    assert np.argmax(pulse.values) == pytest.approx(310, abs=1)
    assert pulse.values.max() == pytest.approx(0.05, rel=2e-3)
    half = pulse_from_parameters(flat_parameters(gain=0.5 ** 0.5, delay=-20e-12), 7)
    assert half.values.max() == pytest.approx(0.025, rel=2e-3)
    assert np.argmax(half.values) == pytest.approx(280, abs=1)
    parameters = flat_parameters()
    del parameters["summer.pole"]
    with pytest.raises(BudgetError):
        pulse_from_parameters(parameters, 7)
    with pytest.raises(BudgetError):
        pulse_from_parameters(flat_parameters(), 3)


def test_cancelling_taps_take_the_two_largest_of_positions_two_to_five():
    step = 1e-12
    values = np.zeros(2000)
    for k, height in ((0, 20e-3), (2, 3.0e-3), (3, -6.0e-3), (4, 1.2e-3), (5, 4.5e-3)):
        values[500 + k * 100:600 + k * 100] = height
    pulse = Pulse(step, values, cursor=550e-12)
    assert cancelling_taps(pulse, 0.75e-3) == pytest.approx({3: 6.0e-3, 5: -4.5e-3})
    assert cancelling_taps(pulse, 0.1e-3) == pytest.approx({3: 3.1e-3, 5: -3.1e-3})
