import argparse
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lestap import lane, measure
from lestap.logic import BenchError, build
from lestap.model import wave as model_wave
from lestap.spice import USAGE, Folder, SpiceError, allow

# Files of the lane bench's run folder that these runs take their codes, bits and instant from
LANE_FILES = ("prbs.sp", "prbs.txt", "params.txt", "header.spice", "lane_cells.spice", "command.log")
SWINGS = (0.4, 0.2, 0.1)        # launches, V peak-to-peak differential
FULL = SWINGS[0]
FINE_STEP_LIMIT = 2e-12         # the figure's runs; the lane's own 4 ps limit gives the step-limit part
TAPPED = (2, 3, 4, 5)
PRECURSORS, POSTCURSORS = 2, 10
TARGET = 1e-3
SAVES = ["v(xlane.sump)", "v(xlane.sumn)", "v(xlane.ckdp)", "v(xlane.ckdn)"]
STAGES = {"first stage": ("v(xlane.c1p)", "v(xlane.c1n)"),     # traced at each stage's own eye centre
          "second stage": ("v(xlane.c2p)", "v(xlane.c2n)")}
TIMEOUT = 4 * 3600              # s, one run at the fine step limit at a slow corner


class InputError(Exception):
    pass


@dataclass
class Inputs:
    bits: np.ndarray
    codes: list                 # pin levels, CODE_PINS then INTERP_CONTROLS
    boost: int
    data_code: int
    taps: list                  # (position, weight) of both taps as trained
    threshold: int
    instant: float              # data instant of the first compared bit
    count: int                  # compared bits from LEAD_BITS on
    lane_h: dict                # the lane run's own fit at that instant, trained taps in


# LANE RUN

def read_table(path):
    """Columns written by 'wrdata' with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise InputError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise InputError(f"{path} holds no usable waveform")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, name, path):
    if name not in table:
        raise InputError(f"{path} has no vector {name}")
    return table[name]


def deck_pins(text):
    """Levels of every code and interpolator pin, from the static sources of a lane deck."""
    levels = []
    for name in lane.CODE_PINS + lane.INTERP_CONTROLS:
        found = re.findall(rf"^v{name} {name}_s (vdd|0) 0$", text, flags=re.M)
        if len(found) != 1:
            raise InputError(f"the lane deck sets pin {name} {len(found)} times, not once")
        levels.append(1 if found[0] == "vdd" else 0)
    return levels


def decode_pins(levels):
    """Boost, tap, threshold and data codes from pin levels, checked by encoding them again."""
    def number(bits):
        return sum(bit << index for index, bit in enumerate(bits))

    boost = (number(levels[0:3]), number(levels[3:6]))
    taps = []
    for first in (6, 14):
        select, sign, magnitude = number(levels[first:first + 2]), levels[first + 2], number(levels[first + 3:first + 8])
        taps.append((select + 2, magnitude if sign else -magnitude))
    threshold = number(levels[23:28]) * (1 if levels[22] else -1)
    interpolator = levels[len(lane.CODE_PINS):len(lane.CODE_PINS) + len(lane.INTERP_PINS)]
    data = [code for code in range(64) if lane.interp_controls(code) == interpolator]
    if len(data) != 1:
        raise InputError("the data interpolator pins match no code")
    if boost[0] != boost[1]:
        raise InputError(f"boost codes {boost[0]} and {boost[1]} differ, and the model takes one")
    if lane.lane_codes(boost, taps[0], taps[1], threshold, data[0]) != levels:
        raise InputError("the lane deck's pins are not those of one set of codes")
    return boost[0], data[0], taps, threshold


def untapped(levels):
    """The same pins with both taps at code 0, at their trained positions."""
    boost, data_code, taps, threshold = decode_pins(levels)
    return lane.lane_codes((boost, boost), (taps[0][0], 0), (taps[1][0], 0), threshold, data_code)


def lane_instant(wave, bits):
    """The lane report's data instant of bit LEAD_BITS and the number of bits it compares."""
    time = wave["time"]
    summer = wave["v(xlane.sump)"] - wave["v(xlane.sumn)"]
    delay = lane.launch_delay(time, summer, bits)
    count = int((time[-1] - lane.TX_START - delay) / lane.UI) - 2 - lane.LEAD_BITS
    first_instant = lane.TX_START + lane.LEAD_BITS * lane.UI + delay
    clock = measure.crossings(time, wave["v(xlane.ckdp)"] - wave["v(xlane.ckdn)"])
    clock = clock[clock > first_instant - lane.UI]
    if clock.size == 0:
        raise InputError("the lane run's data clock never crosses")
    sampling = float(np.median(lane.circular(clock - first_instant, lane.UI)))
    return first_instant + sampling, count


def printed(text, name):
    values = re.findall(rf"^{name} = (\S+)$", text, flags=re.M)
    if len(values) != 1:
        raise InputError(f"the lane bench printed {name} {len(values)} times, not once")
    try:
        return float(values[0])
    except ValueError:
        raise InputError(f"the lane bench printed {name} = {values[0]}") from None


def collect(source, target):
    """Copies what the runs need from the lane bench's folder, and checks it at once."""
    source, target = Path(source), Path(target)
    missing = [name for name in LANE_FILES if not (source / name).is_file()]
    if missing:
        raise InputError(f"{source} has no {' '.join(missing)}")
    if target.exists():
        shutil.rmtree(target)
    (target / "lane").mkdir(parents=True)
    for name in LANE_FILES:
        shutil.copyfile(source / name, target / "lane" / name)
    return read_inputs(target)


def read_inputs(target):
    """Bits, codes and data instant of the lane's PRBS run, checked against its deck and report."""
    folder = Path(target) / "lane"
    for name in LANE_FILES:
        if not (folder / name).is_file():
            raise InputError(f"no {folder / name}")
    deck = (folder / "prbs.sp").read_text()
    report = (folder / "command.log").read_text()
    if "development run" in report:
        raise InputError("the lane run used behavioural stand-ins")

    # Same bits and integration as the run we copy
    bits = measure.prbs7(lane.PRBS_BITS)
    stop = lane.TX_START + len(bits) * lane.UI
    expected = [lane.tx_source(bits), lane.PRBS_OPTIONS,
                f"tran 1p {stop:.4e} {0.0:.4e} {lane.PRBS_STEP_LIMIT:.4e} uic"]
    if any(line not in deck for line in expected):
        raise InputError("the lane deck's source, options or step limit are not the lane bench's PRBS run")

    codes = deck_pins(deck)
    boost, data_code, taps, threshold = decode_pins(codes)
    if printed(report, "boost_code") != boost:
        raise InputError("the lane bench reports another boost code than its deck")

    # The instant must give back the residuals that the lane printed
    path = folder / "prbs.txt"
    wave = read_table(path)
    for name in SAVES + ["time"]:
        column(wave, name, path)
    instant, count = lane_instant(wave, bits)
    symbols = bits[lane.LEAD_BITS:lane.LEAD_BITS + count]
    summer = wave["v(xlane.sump)"] - wave["v(xlane.sumn)"]
    levels = measure.sample(wave["time"], summer, instant + lane.UI * np.arange(count))
    lane_h, _, _ = measure.fit_pulse_response(levels, symbols, PRECURSORS, POSTCURSORS)
    for tap, (position, _) in zip("ab", taps):
        reported = printed(report, f"residual_{tap}_mv")
        if abs(lane_h[position] * 1e3 - reported) > 1e-3:
            raise InputError(f"h{position} at the instant found is {lane_h[position] * 1e3:.3f} mV, "
                             f"the lane printed residual_{tap}_mv = {reported:.3f}")
    return Inputs(bits, codes, boost, data_code, taps, threshold, instant, count, lane_h)


# FITS

def pattern_rows(symbols, postcursors=POSTCURSORS, precursors=PRECURSORS):
    """Bits that the LMS updates on: d[n-1] d[n] d[n+1] = 1 1 1, among the rows of the fit.

    Both bit parities are taken. The error sampler's even bits alone leave about eight rows in
    the compared stretch, too few for the fit, and both parities read the one summer."""
    symbols = np.asarray(symbols)
    rows = np.arange(postcursors, symbols.size - precursors)
    keep = (symbols[rows - 1] == 1) & (symbols[rows] == 1) & (symbols[rows + 1] == 1)
    return rows[keep]


def pattern_response(levels, symbols, response, positions=TAPPED, precursors=PRECURSORS, postcursors=POSTCURSORS):
    """h[k] on the LMS update pattern alone, for k = -precursors..-2 and the positions.

    In one PRBS7 period the pattern rows see d[n-6], d[n-7] and d[n-8] as copies of +-d[n-5],
    so the ISI beyond the positions is first taken out with the fit over every pattern."""
    symbols = np.asarray(symbols)
    levels = np.asarray(levels, dtype=float)
    if levels.size != symbols.size:
        raise measure.MeasureError("one level is needed for each symbol")
    signed = 2.0 * symbols - 1.0
    rows = pattern_rows(symbols, postcursors, precursors)
    target = levels[rows].copy()
    for k in range(max(positions) + 1, postcursors + 1):
        target -= response[k] * signed[rows - k]
    fitted = list(range(-precursors, -1)) + list(positions)
    matrix = np.column_stack([np.ones(rows.size)] + [signed[rows - k] for k in fitted])
    if rows.size <= matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise measure.MeasureError("the pattern rows do not determine every tap")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return dict(zip(fitted, solution[1:]))


def small_signal(swings, responses):
    """h(A) = c + s A + q A^3 through the launches, for each position.

    c holds what does not scale with the launch (kickback, tap DAC feedthrough at code 0,
    integration error), so it is kept apart rather than scaled up with the small launches.
    A differential stage compresses in odd order, so the cubic term is the compression; returns
    c, s and q per position."""
    swings = np.asarray(swings, dtype=float)
    if np.unique(swings).size < 3 or len(responses) != swings.size:
        raise measure.MeasureError("the fit needs one response at each of three or more launches")
    matrix = np.column_stack([np.ones(swings.size), swings, swings ** 3])
    terms = {}
    for k in responses[0]:
        values = np.array([response[k] for response in responses])
        terms[k] = tuple(np.linalg.lstsq(matrix, values, rcond=None)[0])
    return terms


def compression(terms, swing):
    """h[k] at the launch less its small-signal value there: the cubic term at that launch."""
    return {k: q * swing ** 3 for k, (_, _, q) in terms.items()}


def figure_weights(swings, swing):
    """Weights of each launch's h[k] in the cubic term at swing. Their magnitudes add up to the
    gain with which an error in every run, such as the integration floor, reaches the figure."""
    swings = np.asarray(swings, dtype=float)
    matrix = np.column_stack([np.ones(swings.size), swings, swings ** 3])
    return swing ** 3 * np.linalg.pinv(matrix)[2]


def largest(values, positions=TAPPED):
    """The position and value of the largest magnitude among the positions."""
    missing = [k for k in positions if k not in values]
    if missing:
        raise measure.MeasureError(f"no value at k = {missing}")
    k = max(positions, key=lambda position: abs(values[position]))
    return k, values[k]


def relative_compression(terms, swing):
    """Cubic term at the launch over the small-signal value there, for each position."""
    relative = {}
    for k, (_, slope, cubic) in terms.items():
        if slope == 0:
            raise measure.MeasureError(f"h[{k}] does not grow with the launch")
        relative[k] = cubic * swing ** 2 / slope
    return relative


def stage_trace(stage_waves, bits, count, swings=SWINGS):
    """Relative compression of h[k] at each stage output, read at that stage's own eye centre in
    the first run and at the same instant in the others. stage_waves holds one {stage: (time,
    signal)} for each launch of swings."""
    symbols = bits[lane.LEAD_BITS:lane.LEAD_BITS + count]
    trace = {}
    for stage in stage_waves[0]:
        time, signal = stage_waves[0][stage]
        instant = lane.TX_START + lane.LEAD_BITS * lane.UI + lane.launch_delay(time, signal, bits)
        responses = []
        for waves in stage_waves:
            time, signal = waves[stage]
            levels = measure.sample(time, signal, instant + lane.UI * np.arange(count))
            response, _, _ = measure.fit_pulse_response(levels, symbols, PRECURSORS, POSTCURSORS)
            responses.append({k: response[k] for k in TAPPED})
        trace[stage] = relative_compression(small_signal(swings, responses), swings[0])
    return trace


# UNCERTAINTY
#
# Every run is sampled at the same instants against the same bits, so its fit has the same
# matrix X, and h_i = pinv(X) y_i. The figure sum_i w_i h_i[k] is therefore the fit of the
# combined levels z = sum_i w_i y_i, and its fit error is the standard error of that one fit,
# sqrt(RSS_z / (rows - columns) * inv(X'X)[k, k]). What the runs share, such as kickback that
# follows the decisions or ISI past k = 10 that scales with the launch, cancels in z as it does
# in the figure, while each run's own error, added as if independent, would still carry it. The
# residuals are taken as white. Rows a PRBS7 period apart repeat their residual along with their
# bits, so the variance is scaled by rows over distinct rows, which counts each pattern once.
# The step-limit part is the whole change of the figure from the runs at 4 ps to those at 2 ps.
# It is a bias, not a spread, so it is added to the fit error in full.
def fit_matrix(symbols, precursors=PRECURSORS, postcursors=POSTCURSORS):
    """The lane's pulse fit rows, as measure.fit_pulse_response builds them."""
    return measure.pulse_fit_matrix(symbols, precursors, postcursors)


def weighted_fit(level_sets, weights, symbols):
    """h[k] of the levels of several runs combined with the weights, and the standard error of
    each h[k]."""
    if not level_sets or len(level_sets) != len(weights):
        raise measure.MeasureError("one weight is needed for each run")
    symbols = np.asarray(symbols)
    combined = np.zeros(symbols.size)
    for levels, weight in zip(level_sets, weights):
        levels = np.asarray(levels, dtype=float)
        if levels.shape != symbols.shape:
            raise measure.MeasureError("one level is needed for each symbol")
        if not np.isfinite(levels).all():
            raise measure.MeasureError("a run's levels are not finite")
        combined += weight * levels
    matrix, taps, rows = fit_matrix(symbols)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise measure.MeasureError("the pattern does not determine every tap")
    target = combined[rows]
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ solution
    freedom = matrix.shape[0] - matrix.shape[1]
    repeats = matrix.shape[0] / np.unique(matrix, axis=0).shape[0]
    variance = repeats * residual @ residual / freedom * np.diag(np.linalg.inv(matrix.T @ matrix))
    return dict(zip(taps, solution[:-1])), dict(zip(taps, np.sqrt(variance[:-1])))


def figure_parts(coarse, fine, symbols, swings=SWINGS, swing=FULL, positions=TAPPED):
    """The cubic term at swing from the fine runs, its fit error and its step-limit part, at each
    position. coarse and fine hold the levels of each launch in the order of swings."""
    weights = figure_weights(swings, swing)
    figure, fit = weighted_fit(fine, weights, symbols)
    other, _ = weighted_fit(coarse, weights, symbols)
    return ({k: figure[k] for k in positions}, {k: fit[k] for k in positions},
            {k: abs(other[k] - figure[k]) for k in positions})


def independent_error(level_sets, weights, symbols, positions=TAPPED):
    """The figure's fit error if each run's own were independent of the others'."""
    errors = [weighted_fit([levels], [1.0], symbols)[1] for levels in level_sets]
    return {k: float(np.sqrt(sum((weight * error[k]) ** 2 for weight, error in zip(weights, errors))))
            for k in positions}


def halves(level_sets, weights, symbols, positions=TAPPED):
    """The figure over the later half of the symbols less that over the earlier half, and the
    standard error of that difference from each half's own fit."""
    symbols = np.asarray(symbols)
    middle = symbols.size // 2
    early, early_error = weighted_fit([np.asarray(levels)[:middle] for levels in level_sets], weights,
                                      symbols[:middle])
    late, late_error = weighted_fit([np.asarray(levels)[middle:] for levels in level_sets], weights,
                                    symbols[middle:])
    return ({k: late[k] - early[k] for k in positions},
            {k: float(np.hypot(early_error[k], late_error[k])) for k in positions})


def verdict(figure, uncertainty, target=TARGET, positions=TAPPED):
    """'missed' where some position lies beyond the target by more than its uncertainty, 'met'
    where every one lies within it by at least its own, and 'undecided' otherwise."""
    for k in positions:
        if k not in figure or k not in uncertainty:
            raise measure.MeasureError(f"no figure or uncertainty at k = {k}")
        if not (np.isfinite(figure[k]) and np.isfinite(uncertainty[k]) and uncertainty[k] >= 0):
            raise measure.MeasureError(f"the figure at k = {k} is {figure[k]} +- {uncertainty[k]}")
    if any(abs(figure[k]) - uncertainty[k] > target for k in positions):
        return "missed"
    if all(abs(figure[k]) + uncertainty[k] <= target for k in positions):
        return "met"
    return "undecided"


# RUNS

class RunFolder(Folder):
    def run(self, name, body, timeout=TIMEOUT):
        return super().run(name, body, timeout)


RUNS = {                        # name: launch and step limit, the slower runs first
    "full_fine": (FULL, FINE_STEP_LIMIT),
    "half_fine": (SWINGS[1], FINE_STEP_LIMIT),
    "quarter_fine": (SWINGS[2], FINE_STEP_LIMIT),
    "full": (FULL, lane.PRBS_STEP_LIMIT),
    "half": (SWINGS[1], lane.PRBS_STEP_LIMIT),
    "quarter": (SWINGS[2], lane.PRBS_STEP_LIMIT),
}
FINE = ("full_fine", "half_fine", "quarter_fine")       # in the order of SWINGS
COARSE = ("full", "half", "quarter")
ON_POINT = 1e-15                # s, a sample this close to a time point is read as solved there


def marked_instants(instant, count):
    """The sampling instants as the deck writes them."""
    return np.array([float(f"{instant + index * lane.UI:.8e}") for index in range(count)])


def marker_source(instants):
    """A PWL source on a node of its own with a corner at every sampling instant.

    ngspice puts a time point on every corner, so the summer is read where it was solved rather
    than interpolated between points up to a step limit apart. The node reaches no lane net."""
    points = ["0 0"] + [f"{instant:.8e} {index % 2}" for index, instant in enumerate(instants)]
    lines = [" ".join(points[first:first + 8]) for first in range(0, len(points), 8)]
    return "\n".join([f"vmark mark 0 pwl({lines[0]}"] + [f"+ {line}" for line in lines[1:]]
                     + ["+ )", "rmark mark 0 1k"])


def run_response(bench, inputs, name, instant):
    """One PRBS run with both taps at code 0; returns h[k] at the instant, the sampled levels,
    the shift of this run's data clock against the lane's, and each stage's output."""
    swing, limit = RUNS[name]
    stop = lane.TX_START + len(inputs.bits) * lane.UI
    saves = SAVES + [vector for pair in STAGES.values() for vector in pair]
    instants = marked_instants(instant, inputs.count)
    wave, _ = bench.deck(inputs.bits, untapped(inputs.codes), stop, saves, name, options=lane.PRBS_OPTIONS,
                         limit=limit, swing=swing, probes=marker_source(instants))
    path = bench.folder.path / f"{name}.txt"
    for vector in saves + ["time"]:
        column(wave, vector, path)
    time = wave["time"]
    nearest = np.clip(np.searchsorted(time, instants), 1, time.size - 1)
    apart = np.minimum(np.abs(time[nearest] - instants), np.abs(time[nearest - 1] - instants))
    if apart.max() > ON_POINT:
        raise InputError(f"{path} has no time point within {ON_POINT * 1e15:.0f} fs of a sampling instant "
                         f"({apart.max() * 1e12:.3f} ps away)")
    summer = wave["v(xlane.sump)"] - wave["v(xlane.sumn)"]
    symbols = inputs.bits[lane.LEAD_BITS:lane.LEAD_BITS + inputs.count]
    levels = measure.sample(time, summer, instants)
    response, _, _ = measure.fit_pulse_response(levels, symbols, PRECURSORS, POSTCURSORS)
    clock = measure.crossings(time, wave["v(xlane.ckdp)"] - wave["v(xlane.ckdn)"])
    clock = clock[clock > instant - lane.UI]
    if clock.size == 0:
        raise InputError(f"the data clock of {name} never crosses")
    shift = float(np.median(lane.circular(clock - instant, lane.UI)))
    stages = {stage: (time, wave[positive] - wave[negative]) for stage, (positive, negative) in STAGES.items()}
    return response, levels, shift, stages


def model_response(target, inputs):
    """The model's h[k] at the same codes, taps at code 0, over the same bits at its own instant."""
    binary = build(folder=target / "model")
    samples = target / "model_samples.txt"
    (position_a, _), (position_b, _) = inputs.taps
    model_wave(binary, target / "lane" / "params.txt", inputs.boost, inputs.data_code + lane.MODEL_START,
               (position_a, 0), (position_b, 0), lane.LEAD_BITS, inputs.count, samples=samples)
    try:
        table = np.loadtxt(samples, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"the model's samples are missing or garbled: {error}") from None
    symbols = inputs.bits[lane.LEAD_BITS:lane.LEAD_BITS + inputs.count]
    if table.shape != (inputs.count, 4) or not np.array_equal(table[:, 1].astype(int), symbols):
        raise BenchError("the model's samples are not the lane's bits")
    response, _, _ = measure.fit_pulse_response(table[:, 2], symbols, PRECURSORS, POSTCURSORS)
    return response


def measure_corner(target, jobs=1):
    target = Path(target).resolve()
    inputs = read_inputs(target)
    folder = RunFolder(target, target / "lane" / "header.spice", target / "lane" / "lane_cells.spice")
    bench = lane.LaneBench(folder)
    model = model_response(target, inputs)
    allow(jobs)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_response, bench, inputs, name, inputs.instant) for name in RUNS}
        results = {name: future.result() for name, future in futures.items()}
    return inputs, results, model


# REPORT

def report(corner, inputs, results, model):
    missing = [name for name in RUNS if name not in results]
    if missing:
        raise measure.MeasureError(f"no result of the runs {' '.join(missing)}")
    lines = []
    mv = 1e3
    symbols = inputs.bits[lane.LEAD_BITS:lane.LEAD_BITS + inputs.count]
    fine = [results[name][0] for name in FINE]
    coarse = [results[name][0] for name in COARSE]
    fine_levels = [results[name][1] for name in FINE]
    coarse_levels = [results[name][1] for name in COARSE]
    weights = figure_weights(SWINGS, FULL)
    terms = small_signal(SWINGS, [{k: response[k] for k in TAPPED} for response in fine])
    figure, fit, step = figure_parts(coarse_levels, fine_levels, symbols)
    uncertainty = {k: fit[k] + step[k] for k in TAPPED}
    independent = independent_error(fine_levels, weights, symbols)
    split, split_error = halves(fine_levels, weights, symbols)
    differences = [{k: other[k] - own[k] for k in TAPPED} for other, own in zip(coarse, fine)]
    unrelated = {k: sum(abs(weight * difference[k]) for weight, difference in zip(weights, differences))
                 for k in TAPPED}
    full = results["full_fine"][0]
    pattern = pattern_response(results["full_fine"][1], symbols, full)
    (position_a, weight_a), (position_b, weight_b) = inputs.taps

    lines.append(f"Front-end linearity at {corner}: boost {inputs.boost}, data code {inputs.data_code}, "
                 f"threshold {inputs.threshold:+d}, taps at k = {position_a} and {position_b} at code 0 "
                 f"(trained {weight_a:+d} and {weight_b:+d}), {inputs.count} bits from bit {lane.LEAD_BITS}, "
                 f"data instant {inputs.instant * 1e12:.1f} ps")
    lines.append(f"h in mV at the summer at the lane's data instant, {FINE_STEP_LIMIT * 1e12:.0f} ps step limit; "
                 "small-signal = c + s A at 400 mVppd")
    lines.append(f"{'k':>2} {'h 400':>8} {'h 200':>8} {'h 100':>8} {'c':>7} {'small':>8} {'cubic':>7} "
                 f"{'h 111':>8} {'111-all':>8}")
    for k in TAPPED:
        c, s, _ = terms[k]
        lines.append(f"{k:>2} {fine[0][k] * mv:8.3f} {fine[1][k] * mv:8.3f} {fine[2][k] * mv:8.3f} "
                     f"{c * mv:7.3f} {(c + s * FULL) * mv:8.3f} {figure[k] * mv:7.3f} {pattern[k] * mv:8.3f} "
                     f"{(pattern[k] - full[k]) * mv:8.3f}")

    coarse_ps, fine_ps = lane.PRBS_STEP_LIMIT * 1e12, FINE_STEP_LIMIT * 1e12
    lines.append(f"uncertainty of the cubic term in mV; h at {coarse_ps:.0f} ps less h at {fine_ps:.0f} ps for each launch")
    lines.append(f"{'k':>2} {'cubic':>7} {'fit':>6} {'d 400':>7} {'d 200':>7} {'d 100':>7} {'step':>6} {'total':>6}")
    for k in TAPPED:
        lines.append(f"{k:>2} {figure[k] * mv:7.3f} {fit[k] * mv:6.3f} "
                     + " ".join(f"{difference[k] * mv:7.3f}" for difference in differences)
                     + f" {step[k] * mv:6.3f} {uncertainty[k] * mv:6.3f}")

    figure_k, figure_value = largest(figure)
    size, spread = abs(figure_value), uncertainty[figure_k]
    lines.append("fit: the launches' levels are combined with the figure's weights "
                 + ", ".join(f"{weight:+.2f}" for weight in weights)
                 + f" and fitted once ({symbols.size - PRECURSORS - POSTCURSORS} rows); its standard error at k = {figure_k} is {fit[figure_k] * mv:.3f} mV, "
                 f"where the runs' own errors taken as independent would give {independent[figure_k] * mv:.3f} mV")
    lines.append(f"halves: the figure over the later {symbols.size - symbols.size // 2} bits less the earlier "
                 f"{symbols.size // 2} is {split[figure_k] * mv:+.3f} mV at k = {figure_k}, against a standard error "
                 f"of {split_error[figure_k] * mv:.3f} mV for that difference")
    lines.append(f"step: the figure at {coarse_ps:.0f} ps less that at {fine_ps:.0f} ps is {step[figure_k] * mv:.3f} mV "
                 f"at k = {figure_k}; the launches' own differences, were they unrelated, could move it by up to "
                 f"{unrelated[figure_k] * mv:.3f} mV")
    lines.append("total: fit error plus the whole step part, which is a bias and not a spread")
    decision = verdict(figure, uncertainty)
    lines.append(f"figure: largest compression at k = 2..5 {size * mv:.3f} +- {spread * mv:.3f} mV at k = {figure_k} "
                 f"(fit {fit[figure_k] * mv:.3f}, step {step[figure_k] * mv:.3f}), target at most {TARGET * mv:.0f} mV "
                 f"at boost {inputs.boost}: {decision}")

    stage_waves = [results[name][3] for name in FINE]
    trace = dict(stage_trace(stage_waves, inputs.bits, inputs.count), summer=relative_compression(terms, FULL))
    lines.append("compression at 400 mVppd over the small-signal h, in %, at each stage's own eye centre")
    lines.append(f"{'':>13} " + " ".join(f"{'k=' + str(k):>7}" for k in TAPPED))
    for stage, relative in trace.items():
        lines.append(f"{stage:>13} " + " ".join(f"{relative[k] * 100:7.2f}" for k in TAPPED))
    pattern_k, pattern_value = largest({k: pattern[k] - full[k] for k in TAPPED})
    lines.append(f"LMS pattern: largest h on '111' less h over every pattern {pattern_value * mv:+.3f} mV at k = {pattern_k}")
    lane_full = results["full"][0]
    for tap, position in (("a", position_a), ("b", position_b)):
        lines.append(f"tap {tap} at k = {position}: lane h {lane_full[position] * mv:+.3f} mV at the lane's "
                     f"{coarse_ps:.0f} ps limit, model h {model[position] * mv:+.3f} mV")
    lines.append("data clock against the lane run's instant: "
                 + ", ".join(f"{name} {result[2] * 1e12:+.2f} ps" for name, result in results.items()))
    times = {name: USAGE.last(name) for name in RUNS}
    for name, (swing, limit) in RUNS.items():
        cpu, wall = times[name]
        lines.append(f"ngspice {name}: {swing * 1e3:.0f} mVppd at {limit * 1e12:.0f} ps, {cpu:.1f} CPU-s, {wall:.1f} s wall")

    lines += [f"linearity_mv = {size * mv:.3f}", f"linearity_uncertainty_mv = {spread * mv:.3f}",
              f"linearity_fit_mv = {fit[figure_k] * mv:.3f}", f"linearity_step_mv = {step[figure_k] * mv:.3f}",
              f"linearity_position = {figure_k}", f"linearity_verdict = {decision}",
              f"linearity_met = {int(decision == 'met')}",
              f"pattern_difference_mv = {pattern_value * mv:.3f}",
              f"lane_h_a_mv = {lane_full[position_a] * mv:.3f}", f"model_h_a_mv = {model[position_a] * mv:.3f}",
              f"lane_h_b_mv = {lane_full[position_b] * mv:.3f}", f"model_h_b_mv = {model[position_b] * mv:.3f}",
              f"cpu_s = {sum(cpu for cpu, _ in times.values()):.1f}"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Front-end linearity at the lane's trained codes.")
    commands = parser.add_subparsers(dest="command", required=True)
    take = commands.add_parser("collect", help="copy and check the lane bench's run at one corner")
    take.add_argument("lane", type=Path)
    take.add_argument("target", type=Path)
    run = commands.add_parser("run", help="the PRBS runs and the figure at one corner")
    run.add_argument("target", type=Path)
    run.add_argument("--corner", required=True)
    run.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args()

    try:
        if arguments.command == "collect":
            inputs = collect(arguments.lane, arguments.target)
            print(f"lane run copied to {arguments.target}: boost {inputs.boost}, data code {inputs.data_code}, "
                  f"taps {inputs.taps}, threshold {inputs.threshold}")
            return 0
        inputs, results, model = measure_corner(arguments.target, arguments.jobs)
        text = report(arguments.corner, inputs, results, model)
    except (InputError, SpiceError, measure.MeasureError, BenchError) as problem:
        print(f"linearity failed: {problem}", file=sys.stderr)
        return 1
    print(text)
    (arguments.target / "report.txt").write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
