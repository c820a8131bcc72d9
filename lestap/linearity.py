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
FINE_STEP_LIMIT = 2e-12         # floor check against the lane's own limit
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


# RUNS

class RunFolder(Folder):
    def run(self, name, body, timeout=TIMEOUT):
        return super().run(name, body, timeout)


RUNS = {                        # name: launch and step limit
    "full": (FULL, lane.PRBS_STEP_LIMIT),
    "half": (SWINGS[1], lane.PRBS_STEP_LIMIT),
    "quarter": (SWINGS[2], lane.PRBS_STEP_LIMIT),
    "full_fine": (FULL, FINE_STEP_LIMIT),
}


def run_response(bench, inputs, name, instant):
    """One PRBS run with both taps at code 0; returns h[k] at the instant, the sampled levels,
    and the shift of this run's data clock against the lane's."""
    swing, limit = RUNS[name]
    stop = lane.TX_START + len(inputs.bits) * lane.UI
    saves = SAVES + [vector for pair in STAGES.values() for vector in pair]
    wave, _ = bench.deck(inputs.bits, untapped(inputs.codes), stop, saves, name, options=lane.PRBS_OPTIONS,
                         limit=limit, swing=swing)
    path = bench.folder.path / f"{name}.txt"
    for vector in saves:
        column(wave, vector, path)
    summer = wave["v(xlane.sump)"] - wave["v(xlane.sumn)"]
    symbols = inputs.bits[lane.LEAD_BITS:lane.LEAD_BITS + inputs.count]
    levels = measure.sample(wave["time"], summer, instant + lane.UI * np.arange(inputs.count))
    response, _, _ = measure.fit_pulse_response(levels, symbols, PRECURSORS, POSTCURSORS)
    clock = measure.crossings(wave["time"], wave["v(xlane.ckdp)"] - wave["v(xlane.ckdn)"])
    clock = clock[clock > instant - lane.UI]
    shift = float(np.median(lane.circular(clock - instant, lane.UI)))
    stages = {stage: (wave["time"], wave[positive] - wave[negative]) for stage, (positive, negative) in STAGES.items()}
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
    lines = []
    mv = 1e3
    full, levels = results["full"][:2]
    responses = [results[name][0] for name in ("full", "half", "quarter")]
    terms = small_signal(SWINGS, [{k: response[k] for k in TAPPED} for response in responses])
    compressed = compression(terms, FULL)
    symbols = inputs.bits[lane.LEAD_BITS:lane.LEAD_BITS + inputs.count]
    pattern = pattern_response(levels, symbols, full)
    floor = {k: full[k] - results["full_fine"][0][k] for k in TAPPED}
    (position_a, weight_a), (position_b, weight_b) = inputs.taps

    lines.append(f"Front-end linearity at {corner}: boost {inputs.boost}, data code {inputs.data_code}, "
                 f"threshold {inputs.threshold:+d}, taps at k = {position_a} and {position_b} at code 0 "
                 f"(trained {weight_a:+d} and {weight_b:+d}), {inputs.count} bits from bit {lane.LEAD_BITS}, "
                 f"data instant {inputs.instant * 1e12:.1f} ps")
    lines.append("h in mV at the summer at the lane's data instant; small-signal = c + s A at 400 mVppd")
    lines.append(f"{'k':>2} {'h 400':>8} {'h 200':>8} {'h 100':>8} {'c':>7} {'small':>8} {'cubic':>7} "
                 f"{'h 111':>8} {'111-all':>8} {'4-2 ps':>7}")
    for k in TAPPED:
        c, s, _ = terms[k]
        lines.append(f"{k:>2} {responses[0][k] * mv:8.3f} {responses[1][k] * mv:8.3f} {responses[2][k] * mv:8.3f} "
                     f"{c * mv:7.3f} {(c + s * FULL) * mv:8.3f} {compressed[k] * mv:7.3f} {pattern[k] * mv:8.3f} "
                     f"{(pattern[k] - full[k]) * mv:8.3f} {floor[k] * mv:7.3f}")

    floor_k, floor_value = largest(floor)
    figure_k, figure_value = largest(compressed)
    pattern_k, pattern_value = largest({k: pattern[k] - full[k] for k in TAPPED})
    weights = figure_weights(SWINGS, FULL)
    carried = float(np.sum(np.abs(weights))) * abs(floor_value)
    lines.append(f"floor: 4 ps against 2 ps step limit at full launch, largest difference {abs(floor_value) * mv:.3f} mV "
                 f"at k = {floor_k}")
    lines.append("the figure weighs the launches by " + ", ".join(f"{weight:+.2f}" for weight in weights)
                 + f", so that floor in every run can move it by up to {carried * mv:.3f} mV")
    verdict = "met" if abs(figure_value) <= TARGET else f"MISSED by {(abs(figure_value) - TARGET) * mv:.3f} mV"
    lines.append(f"figure: largest compression at k = 2..5 {abs(figure_value) * mv:.3f} mV at k = {figure_k}, "
                 f"target at most {TARGET * mv:.0f} mV at boost {inputs.boost}: {verdict}")
    stage_waves = [results[name][3] for name in ("full", "half", "quarter")]
    trace = dict(stage_trace(stage_waves, inputs.bits, inputs.count), summer=relative_compression(terms, FULL))
    lines.append("compression at 400 mVppd over the small-signal h, in %, at each stage's own eye centre")
    lines.append(f"{'':>13} " + " ".join(f"{'k=' + str(k):>7}" for k in TAPPED))
    for stage, relative in trace.items():
        lines.append(f"{stage:>13} " + " ".join(f"{relative[k] * 100:7.2f}" for k in TAPPED))
    lines.append(f"LMS pattern: largest h on '111' less h over every pattern {pattern_value * mv:+.3f} mV at k = {pattern_k}")
    for tap, position in (("a", position_a), ("b", position_b)):
        lines.append(f"tap {tap} at k = {position}: lane h {full[position] * mv:+.3f} mV, "
                     f"model h {model[position] * mv:+.3f} mV")
    lines.append("data clock against the lane run's instant: "
                 + ", ".join(f"{name} {result[2] * 1e12:+.2f} ps" for name, result in results.items()))
    for name in RUNS:
        lines.append(f"ngspice {name}: {USAGE.cpu(name):.1f} CPU-s")

    lines += [f"linearity_mv = {abs(figure_value) * mv:.3f}", f"linearity_position = {figure_k}",
              f"linearity_met = {int(abs(figure_value) <= TARGET)}", f"floor_mv = {abs(floor_value) * mv:.3f}",
              f"floor_in_figure_mv = {carried * mv:.3f}",
              f"pattern_difference_mv = {pattern_value * mv:.3f}",
              f"lane_h_a_mv = {full[position_a] * mv:.3f}", f"model_h_a_mv = {model[position_a] * mv:.3f}",
              f"lane_h_b_mv = {full[position_b] * mv:.3f}", f"model_h_b_mv = {model[position_b] * mv:.3f}",
              f"cpu_s = {sum(USAGE.cpu(name) for name in RUNS):.1f}"]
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
