"""Measurements on lane waveforms: PRBS, bit comparison, eye and pulse-response fit."""

import numpy as np


class MeasureError(ValueError):
    pass


# PRBS

def prbs7(count, state=0x7F):
    """x^7 + x^6 + 1, period 127, as 0/1 integers."""
    if not 0 < state < 128:
        raise MeasureError("PRBS7 state must be 1..127")
    bits = np.empty(count, dtype=int)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


# BIT COMPARISON

def compare_words(sent, outputs, positions, max_offset):
    """Compare demux outputs with the bits sent.

    outputs[j][m] is the bit read from output j in word m; positions[j] is the
    place of output j inside the word (0..width-1, earliest first). Word m,
    place p carries sent[offset + width*m + p] for one offset, found by search
    over 0..max_offset. Returns (errors, offset, bits).
    """
    sent = _bits(sent, "sent")
    outputs = [_bits(column, "output") for column in outputs]
    if not outputs or len(outputs) != len(positions):
        raise MeasureError("one position is needed for each output")
    width = len(outputs)
    if sorted(positions) != list(range(width)):
        raise MeasureError("positions must be a permutation of 0..width-1")
    words = len(outputs[0])
    if any(len(column) != words for column in outputs) or words == 0:
        raise MeasureError("every output needs the same, nonzero number of words")

    received = np.zeros((words, width), dtype=int)
    for column, place in zip(outputs, positions):
        received[:, place] = column
    received = received.reshape(-1)
    serial_index = np.arange(received.size)

    best = None
    for offset in range(max_offset + 1):
        index = serial_index + offset
        if index[-1] >= sent.size:
            break
        errors = int(np.count_nonzero(sent[index] != received))
        if best is None or errors < best[0]:
            best = (errors, offset)
    if best is None:
        raise MeasureError("no offset keeps the comparison inside the bits sent")
    return best[0], best[1], int(received.size)


def _bits(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a nonempty list of bits")
    if not np.isin(array, (0, 1)).all():
        raise MeasureError(f"{name} holds values other than 0 and 1")
    return array.astype(int)


# SAMPLING A WAVEFORM

def sample(time, value, instants):
    """Linear interpolation of a waveform; fails outside the simulated span."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.size != value.size:
        raise MeasureError("waveform needs matching time and value arrays")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("waveform time must increase")
    if not np.isfinite(value).all():
        raise MeasureError("waveform holds values that are not finite")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError("sampling instant outside the waveform")
    return np.interp(instants, time, value)


def crossings(time, value, level=0.0, direction=0):
    """Linear-interpolated times where value crosses level (+1 rising, -1 falling, 0 both)."""
    time = np.asarray(time, dtype=float)
    shifted = np.asarray(value, dtype=float) - level
    above = shifted > 0
    change = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]
    left, right = shifted[change], shifted[change + 1]
    return time[change] + (time[change + 1] - time[change]) * left / (left - right)


# EYE

def eye_opening(time, value, symbols, first_instant, unit_interval, phases):
    """Inner eye at each phase: lowest '1' level minus highest '0' level.

    symbols[n] (0/1) is the bit whose sample nominally falls at
    first_instant + n*unit_interval; phases are offsets from that instant.
    """
    symbols = _bits(symbols, "symbols")
    ones, zeros = symbols == 1, symbols == 0
    if not ones.any() or not zeros.any():
        raise MeasureError("the eye needs both ones and zeros")
    base = first_instant + unit_interval * np.arange(symbols.size)
    opening = []
    for phase in phases:
        levels = sample(time, value, base + phase)
        opening.append(levels[ones].min() - levels[zeros].max())
    return np.array(opening)


def eye_height_width(time, value, symbols, first_instant, unit_interval, steps=64):
    """Eye height (best phase) and width (phases with an open eye, in UI).

    Phases span two UI centred on first_instant, so that a late or early eye
    is not cut off. The width counts the contiguous open region around the
    best phase; steps is the number of phases in one UI.
    """
    phases = (np.arange(2 * steps + 1) / steps - 1.0) * unit_interval
    opening = eye_opening(time, value, symbols, first_instant, unit_interval, phases)
    best = int(np.argmax(opening))
    height = float(opening[best])
    if height <= 0:
        return height, 0.0, float(phases[best])
    low = best
    while low > 0 and opening[low - 1] > 0:
        low -= 1
    high = best
    while high < len(phases) - 1 and opening[high + 1] > 0:
        high += 1
    left = _edge(phases, opening, low, -1)
    right = _edge(phases, opening, high, +1)
    centre = 0.5 * (left + right)
    return height, (right - left) / unit_interval, centre


def _edge(phases, opening, index, step):
    """Phase where the opening falls to zero beyond index, interpolated."""
    outside = index + step
    if outside < 0 or outside >= len(phases):
        return phases[index]
    inside_value, outside_value = opening[index], opening[outside]
    fraction = inside_value / (inside_value - outside_value)
    return phases[index] + fraction * (phases[outside] - phases[index])


# PULSE-RESPONSE FIT

def pulse_fit_matrix(symbols, precursors, postcursors):
    """Rows of the pulse fit (symbols as +-1 at k = -precursors..postcursors, then a constant), the
    positions of its columns and the slice of symbols that the rows stand for."""
    symbols = _bits(symbols, "symbols")
    signed = 2.0 * symbols - 1.0
    taps = np.arange(-precursors, postcursors + 1)
    first, last = postcursors, symbols.size - precursors
    if last - first <= taps.size + 1:
        raise MeasureError("too few symbols for the fit")
    matrix = np.ones((last - first, taps.size + 1))
    for column, k in enumerate(taps):
        matrix[:, column] = signed[first - k:last - k]
    return matrix, taps.tolist(), slice(first, last)


def fit_pulse_response(levels, symbols, precursors, postcursors):
    """Least-squares h[k], k = -precursors..postcursors, with symbols as +-1.

    levels[n] is the sampled signal for bit n; returns (h, offset, rms residual).
    """
    symbols = _bits(symbols, "symbols")
    levels = np.asarray(levels, dtype=float)
    if levels.size != symbols.size:
        raise MeasureError("one level is needed for each symbol")
    matrix, taps, rows = pulse_fit_matrix(symbols, precursors, postcursors)
    target = levels[rows]
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("the pattern does not determine every tap")
    residual = target - matrix @ solution
    response = dict(zip(taps, solution[:-1]))
    return response, float(solution[-1]), float(np.sqrt(np.mean(residual ** 2)))


def response_drift(levels, symbols, precursors, postcursors):
    """h[k] fitted over the second half of the symbols less h[k] over the first half.

    A response that settles during the stretch (a tap current still rising, say) shows
    up here, where a fit over the whole stretch gives only its mean."""
    symbols = _bits(symbols, "symbols")
    levels = np.asarray(levels, dtype=float)
    if levels.size != symbols.size:
        raise MeasureError("one level is needed for each symbol")
    middle = symbols.size // 2
    early, _, _ = fit_pulse_response(levels[:middle], symbols[:middle], precursors, postcursors)
    late, _, _ = fit_pulse_response(levels[middle:], symbols[middle:], precursors, postcursors)
    return {k: late[k] - early[k] for k in early}


# SETTLING

def shortfall_pct(time, value, instant):
    """How far a waveform at instant falls short of its last value, in percent of that value;
    negative where it stands above it. The last value must be positive and finite."""
    return float(_shortfalls(time, value, [instant])[0])


def window_shortfall_pct(time, value, start, stop, step=10e-12):
    """The shortfall_pct farthest from zero, either sign, over start to stop, read every step.

    A shortfall read at one instant can hide a line that swings across the window, as a kick
    that holds it high and then lets it fall does."""
    if not stop > start or not step > 0:
        raise MeasureError("the window needs stop after start and a positive step")
    return largest(_shortfalls(time, value, np.append(np.arange(start, stop, step), stop)))


def mean_shortfall_pct(time, value, instants):
    """The mean of shortfall_pct over instants, as a fit over those instants weighs them."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size == 0:
        raise MeasureError("no instant to average the shortfall over")
    return float(np.mean(_shortfalls(time, value, instants)))


def last_rise(time, value, level):
    """The time of the rising crossing of level after which value stays above it to the end.

    Fails on a waveform that ends at or below level, and on one that never was below it, which
    has no such crossing to time."""
    value = np.asarray(value, dtype=float)
    if value.size < 2 or not np.isfinite(value).all():
        raise MeasureError("the waveform is empty or holds values that are not finite")
    if not value[-1] > level:
        raise MeasureError(f"the waveform ends at or below {level:g}")
    found = crossings(time, value, level, direction=+1)
    if found.size == 0:
        raise MeasureError(f"the waveform never rises through {level:g}")
    return float(found[-1])


def _shortfalls(time, value, instants):
    levels = sample(time, value, instants)
    final = float(np.asarray(value, dtype=float)[-1])
    if not final > 0:
        raise MeasureError("the waveform ends at zero or below, so it has no settled value to compare with")
    return 100.0 * (1.0 - levels / final)


def largest(values):
    """The entry farthest from zero, either sign; fails on an empty list."""
    return worst(values, key=lambda value: -abs(value))


# WORST CASE

def worst(values, key=lambda value: value):
    """The entry with the smallest key; fails on an empty list."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick a worst case from")
    return min(values, key=key)


# RETIMING WINDOW

def retiming_window(data_edges, clock_edges):
    """Smallest setup and hold of clock edges against data transitions.

    Setup is the time from the last data transition to a clock edge, hold the
    time from that clock edge to the next transition. Only clock edges with a
    transition on each side count.
    """
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    clock_edges = np.asarray(clock_edges, dtype=float)
    if data_edges.size < 2 or clock_edges.size == 0:
        raise MeasureError("the window needs data transitions and clock edges")
    inside = clock_edges[(clock_edges > data_edges[0]) & (clock_edges < data_edges[-1])]
    if inside.size == 0:
        raise MeasureError("no clock edge falls between data transitions")
    after = np.searchsorted(data_edges, inside)
    setup = inside - data_edges[after - 1]
    hold = data_edges[after] - inside
    return float(setup.min()), float(hold.min())


# CLOCK EDGE

def clock_edge(time, clock, start, stop, period):
    """Rising edge of the period that starts in [start, stop), corrected for duty
    cycle: the mean of the rising and the following falling crossing, less a
    quarter period."""
    rising = crossings(time, clock, direction=+1)
    rising = rising[(rising >= start) & (rising < stop)]
    if rising.size == 0:
        raise MeasureError(f"no rising clock edge between {start:.4e} and {stop:.4e}")
    falling = crossings(time, clock, direction=-1)
    falling = falling[falling > rising[0]]
    if falling.size == 0:
        raise MeasureError(f"no falling clock edge after {rising[0]:.4e}")
    return 0.5 * (rising[0] + falling[0]) - period / 4
