"""Noise and jitter budget at the summer output: bathtub, BER estimate and jitter tolerance.

A data latch's offset enters as the bathtub's decision offset. An edge latch's offset is not in
the estimate: where rising transitions vote alone (pulse mode and training) it moves the CDR's lock
point, and in mission mode, where both edges vote, it leaves a dead zone of about the offset over
the edge's slope, within which the loop does not see the phase."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from lestap.measure import prbs7

UI = 100e-12
WORD_UI = 64                   # one word of the 156.25 MHz word clock
CODE_UI = 1 / 32               # one interpolator code, 3.125 ps
NOISE_RMS = 2e-3
RJ_RMS = 1e-12
SJ_UIPP = 0.3
SJ_FREQUENCY = 4e6
TARGET = 1e-12
FIRST, LAST = -2, 12           # cursors taken into the ISI
PHASES = 129                   # phases across one UI


class BudgetError(ValueError):
    pass


def q_function(x):
    """Gaussian tail probability P(X > x) for a standard normal X."""
    x = np.asarray(x, dtype=float)
    return 0.5 * np.vectorize(math.erfc)(x / math.sqrt(2))


# PULSE RESPONSE

class Pulse:
    """A pulse response at the summer on a uniform grid, with its cursor instant."""

    def __init__(self, step, values, cursor=None):
        values = np.asarray(values, dtype=float)
        if step <= 0 or values.ndim != 1 or values.size < 2:
            raise BudgetError("the pulse response needs a positive step and at least two values")
        if not np.all(np.isfinite(values)):
            raise BudgetError("the pulse response holds values that are not finite")
        self.step, self.values = float(step), values
        self.cursor = float(np.argmax(values) * step) if cursor is None else float(cursor)
        if values.max() <= 0:
            raise BudgetError("the pulse response has no positive cursor")

    def cursors(self, phase):
        """h[k] for k = FIRST..LAST at cursor + phase (UI) + k UI; zero outside the response."""
        instants = self.cursor + (phase + np.arange(FIRST, LAST + 1)) * UI
        grid = np.arange(self.values.size) * self.step
        return np.interp(instants, grid, self.values, left=0.0, right=0.0)


def read_pulse(path):
    """Two columns, time in s and summer voltage in V, on a uniform time grid."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as problem:
        raise BudgetError(f"cannot read a pulse response from {path}: {problem}") from None
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise BudgetError(f"{path} needs two columns, time and voltage")
    steps = np.diff(data[:, 0])
    if steps.min() <= 0 or steps.max() - steps.min() > 1e-3 * steps.mean():
        raise BudgetError(f"{path} is not on a uniform, rising time grid")
    return Pulse(steps.mean(), data[:, 1])


def pulse_from_parameters(parameters, boost, step=0.1e-12):
    """The model's pulse at the summer: pad.pulse through two CTLE stages at boost and the summer,
    then delay.pad_to_summer later, on the pad pulse's own grid."""
    from lestap.params import model_front_end
    try:
        pad = np.asarray(parameters["pad.pulse"], dtype=float)
        pad_step = float(parameters["pad.dt"][0])
        stage = {key: float(parameters[f"ctle.{boost}.{key}"][0]) for key in ("gain", "zero", "pole1", "pole2")}
        summer = {key: float(parameters[f"summer.{key}"][0]) for key in ("gain", "pole")}
        delay = float(parameters["delay.pad_to_summer"][0])
    except KeyError as missing:
        raise BudgetError(f"the parameter file has no {missing}") from None
    time = np.arange(pad.size) * pad_step
    fine = np.arange(0, time[-1], step)
    summed = model_front_end(np.interp(fine, time, pad), step, stage, summer)
    return Pulse(pad_step, np.interp(time - delay, fine, summed, left=0.0, right=summed[-1]))


def cancelling_taps(pulse, tap_gain, count=2):
    """The two largest |h[k]|, k = 2..5, cancelled by whole codes of tap_gain, at most 31."""
    cursors = pulse.cursors(0.0)
    ranked = sorted(range(2, 6), key=lambda k: -abs(cursors[k - FIRST]))[:count]
    return {k: float(np.clip(np.round(-cursors[k - FIRST] / tap_gain), -31, 31) * tap_gain) for k in sorted(ranked)}


# ISI

def patterns(count=127):
    """Signed symbols of one PRBS7 period, as the data sampler sees them."""
    return 2.0 * prbs7(count) - 1.0


def isi_levels(cursors, taps, method):
    """Signal at the sampler for '1' in every pattern, main cursor included, after the taps.

    method 'histogram' takes every bit of a PRBS7 period; 'peak' takes the worst sum of |h[k]|."""
    cursors = np.array(cursors, dtype=float)
    for position, weight in taps.items():
        if not 2 <= position <= LAST:
            raise BudgetError(f"a tap at position {position} is outside 2..{LAST}")
        cursors[position - FIRST] += weight
    main = cursors[-FIRST]
    others = np.delete(cursors, -FIRST)
    if method == "peak":
        return np.array([main - np.abs(others).sum()])
    if method != "histogram":
        raise BudgetError(f"unknown ISI method {method}")
    symbols = patterns()
    positions = np.delete(np.arange(FIRST, LAST + 1), -FIRST)
    levels = []
    for n in range(symbols.size):
        neighbours = symbols[(n - positions) % symbols.size]
        levels.append(main + np.dot(others, neighbours * symbols[n]))
    return np.array(levels)


# BATHTUB

def bathtub(pulse, taps, offset, noise=NOISE_RMS, jitter=RJ_RMS, method="histogram", phases=PHASES):
    """BER estimate at each phase across one UI about the cursor, Gaussian noise and random jitter.

    The offset moves the decision threshold, so it takes from one symbol's margin and adds to the
    other's. Random jitter is folded in by averaging over a Gaussian spread of the sampling phase."""
    if noise <= 0 or jitter < 0:
        raise BudgetError("noise must be positive and jitter not negative")
    grid = np.linspace(-0.5, 0.5, phases)
    fine = np.linspace(-1.0, 1.0, 2 * (phases - 1) * 2 + 1)
    ber_fine = []
    for phase in fine:
        levels = isi_levels(pulse.cursors(phase), taps, method)
        ones = q_function((levels - offset) / noise)
        zeros = q_function((levels + offset) / noise)
        ber_fine.append(0.5 * (ones.mean() + zeros.mean()))
    ber_fine = np.array(ber_fine)
    sigma = jitter / UI
    if sigma == 0:
        return grid, np.interp(grid, fine, ber_fine)
    spacing = fine[1] - fine[0]
    reach = int(math.ceil(6 * sigma / spacing))
    kernel = np.exp(-0.5 * ((np.arange(-reach, reach + 1) * spacing) / sigma) ** 2)
    kernel /= kernel.sum()
    padded = np.concatenate([np.full(reach, ber_fine[0]), ber_fine, np.full(reach, ber_fine[-1])])
    smoothed = np.convolve(padded, kernel, mode="valid")
    return grid, np.interp(grid, fine, smoothed)


def eye_centre(grid, ber, target=TARGET):
    """Middle of the run of phases about the least BER that stay at or below target, or within a
    factor 10 of the least where that is above target.

    The least BER alone does not mark the centre: far below target it is set by the noise tails
    and can sit anywhere on a flat floor, 0.2 UI from the middle of the opening at high boost."""
    grid, ber = np.asarray(grid, dtype=float), np.asarray(ber, dtype=float)
    if grid.size != ber.size or grid.size == 0 or not np.all(np.isfinite(ber)):
        raise BudgetError("the bathtub needs one finite BER at each phase")
    least = int(np.argmin(ber))
    inside = ber <= max(target, 10 * ber[least])
    low = high = least
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < grid.size - 1 and inside[high + 1]:
        high += 1
    return float((grid[low] + grid[high]) / 2)


def opening(grid, ber, target=TARGET):
    """Width in UI of the phases whose BER estimate stays at or below target."""
    good = ber <= target
    if not good.any():
        return 0.0
    return float(good.sum() * (grid[1] - grid[0]))


# JITTER TOLERANCE

def track(jitter, latency, slew=CODE_UI, words=400, steps=16):
    """Phase error in UI of a bang-bang CDR following jitter(instants) (UI), word by word.

    Once a word the loop moves by slew towards the sign of the error it saw latency words before,
    so the move reaches the word latency + 1 words after the one seen. A bang-bang detector has no
    dead zone, so an error of exactly zero counts as late. The error is sampled steps times a word;
    returns one row of steps for each word."""
    if latency < 0 or latency != int(latency) or slew <= 0:
        raise BudgetError("the loop needs a whole latency >= 0 and a slew > 0")
    word = WORD_UI * UI
    signs = [0.0] * int(latency)
    tracked, errors = 0.0, []
    for index in range(words):
        instants = index * word + np.arange(steps) * word / steps
        error = jitter(instants) - tracked
        errors.append(error)
        signs.append(1.0 if error[0] >= 0 else -1.0)
        tracked += slew * signs.pop(0)
    return np.array(errors)


def phase_error(amplitude, frequency, latency, slew=CODE_UI, words=400, steps=16):
    """Phase error in UI of the loop of track() under sinusoidal jitter of amplitude (UI, peak),
    with no frequency offset for the integral path to take up; the first quarter of the run is
    dropped."""
    if amplitude < 0 or frequency <= 0:
        raise BudgetError("jitter tolerance needs amplitude >= 0 and frequency > 0")
    errors = track(lambda instants: amplitude * np.sin(2 * np.pi * frequency * instants), latency, slew, words, steps)
    return errors[words // 4:].ravel()


# The model's loop_latency_words counts from the first word sampled after a far-end phase step
# to the first word sampled with a moved code. The loop of track() with latency 0 already reads 2
# on that count (the word seen, then the word that the move reaches), so those words come off.
MEASURED_WORDS = 2


def loop_lag(measured):
    """The latency of track() that the model's loop_latency_words stands for."""
    if measured != int(measured) or measured < MEASURED_WORDS:
        raise BudgetError(f"a measured loop latency of {measured} words is no latency of a loop")
    return int(measured) - MEASURED_WORDS


def tolerance_ber(grid, ber, centre, errors):
    """BER estimate averaged over the phase errors, each read off the bathtub."""
    return float(np.mean(np.interp(centre + errors, grid, ber, left=0.5, right=0.5)))


def largest_tolerated(grid, ber, centre, frequency, latency, target=TARGET):
    """Largest SJ amplitude (UIpp) at frequency whose BER estimate stays at or below target, by bisection."""
    low, high = 0.0, 2.0
    if tolerance_ber(grid, ber, centre, phase_error(0.0, frequency, latency)) > target:
        return 0.0
    for _ in range(20):
        middle = (low + high) / 2
        if tolerance_ber(grid, ber, centre, phase_error(middle / 2, frequency, latency)) <= target:
            low = middle
        else:
            high = middle
    return low


# REPORT

def log10(value):
    """log10 of a BER estimate; estimates below 1e-300 print as -300."""
    return math.log10(max(value, 1e-300))


def report(pulse, taps, offset, latency, noise=NOISE_RMS, jitter=RJ_RMS, method="histogram", plot=None, suffix=""):
    grid, ber = bathtub(pulse, taps, offset, noise, jitter, method)
    centre = eye_centre(grid, ber)
    at_centre = float(np.interp(centre, grid, ber))
    errors = phase_error(SJ_UIPP / 2, SJ_FREQUENCY, latency)
    with_sj = tolerance_ber(grid, ber, centre, errors)
    tolerated = largest_tolerated(grid, ber, centre, SJ_FREQUENCY, latency)
    _, peak_ber = bathtub(pulse, taps, offset, noise, jitter, "peak")
    figures = {
        "noise_rms_mv": noise * 1e3,
        "rj_rms_ps": jitter * 1e12,
        "offset_mv": offset * 1e3,
        "sj_uipp": SJ_UIPP,
        "sj_mhz": SJ_FREQUENCY / 1e6,
        "cdr_latency_words": latency,
        "eye_centre_ui": centre,
        "ber_centre_log10": log10(at_centre),
        "ber_centre_peak_distortion_log10": log10(float(np.interp(centre, grid, peak_ber))),
        "bathtub_width_ui": opening(grid, ber),
        "sj_phase_error_ui": float(np.max(np.abs(errors))),
        "ber_sj_log10": log10(with_sj),
        "sj_tolerated_uipp": tolerated,
    }
    print(f"assumptions: Gaussian noise {noise * 1e3:g} mV rms at the summer, random jitter {jitter * 1e12:g} ps rms, "
          f"ISI by {'the PRBS7 histogram' if method == 'histogram' else 'peak distortion'}, "
          f"cursors {FIRST}..{LAST}; SJ through a bang-bang CDR of one code a word whose move reaches the "
          f"samples {latency + 1:g} words after the word it saw, no frequency offset; the data latches' offset "
          f"as the decision offset, the edge latches' left out (it moves the lock point in pulse mode and "
          f"training, and in mission mode leaves a dead zone of about the offset over the edge's slope); every "
          f"BER here is an estimate, and one below 1e-300 prints as -300")
    for name, value in figures.items():
        print(f"{name}{suffix} = {value:.4g}")
    if plot:
        plot_bathtub(grid, ber, centre, plot)
    return figures


def plot_bathtub(grid, ber, centre, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    axes.semilogy(grid, np.maximum(ber, 1e-30))
    axes.axhline(TARGET, color="tab:red", lw=0.8)
    axes.axvline(centre, color="tab:grey", lw=0.8)
    axes.set_xlabel("sampling phase from the cursor (UI)")
    axes.set_ylabel("BER estimate")
    axes.set_ylim(1e-30, 1)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def parse_taps(text):
    taps = {}
    for item in filter(None, (text or "").split(",")):
        position, _, weight = item.partition(":")
        try:
            taps[int(position)] = float(weight)
        except ValueError:
            raise BudgetError(f"tap '{item}' must read POSITION:VOLTS") from None
    return taps


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise and jitter budget at the summer output")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--pulse", help="pulse response at the summer: time (s) and voltage (V) columns")
    source.add_argument("--params", type=Path, help="model parameter file, whose pad pulse and filters give the pulse")
    parser.add_argument("--boost", type=int, default=7, help="CTLE boost code with --params")
    parser.add_argument("--cursor", type=float, help="cursor instant in s from the first sample; the peak if left out")
    parser.add_argument("--taps", default="", help="DFE taps as POSITION:VOLTS,... added to h[k], or 'auto' "
                        "with --params for the two largest of h[2..5] cancelled in whole tap codes")
    parser.add_argument("--offset", type=float, help="decision offset in V; sampler.offset with --params, else 0")
    parser.add_argument("--latency", type=int, required=True,
                        help="CDR loop latency in words as track() takes it, the model's loop_latency_words less 2")
    parser.add_argument("--noise", type=float, help="V rms; noise.rms with --params, else 2 mV")
    parser.add_argument("--rj", type=float, help="s rms; rj.rms with --params, else 1 ps")
    parser.add_argument("--method", choices=("histogram", "peak"), default="histogram")
    parser.add_argument("--plot", type=Path)
    arguments = parser.parse_args(argv)
    noise, jitter, offset = NOISE_RMS, RJ_RMS, 0.0
    if arguments.params:
        from lestap.params import ParamsError, read_parameters
        try:
            parameters = read_parameters(arguments.params)
        except (OSError, ParamsError) as problem:
            raise BudgetError(f"cannot read {arguments.params}: {problem}") from None
        pulse = pulse_from_parameters(parameters, arguments.boost)
        try:
            noise, jitter = float(parameters["noise.rms"][0]), float(parameters["rj.rms"][0])
            offset = float(parameters["sampler.offset"][0])
            tap_gain = float(parameters["tap.gain"][0])
        except KeyError as missing:
            raise BudgetError(f"the parameter file has no {missing}") from None
    else:
        pulse = read_pulse(arguments.pulse)
    if arguments.cursor is not None:
        pulse = Pulse(pulse.step, pulse.values, arguments.cursor)
    if arguments.taps == "auto":
        if not arguments.params:
            raise BudgetError("automatic taps need the parameter file's tap.gain")
        taps = cancelling_taps(pulse, tap_gain)
    else:
        taps = parse_taps(arguments.taps)
    print("taps " + " ".join(f"h{k}:{weight * 1e3:+.2f}mV" for k, weight in taps.items()))
    report(pulse, taps, offset if arguments.offset is None else arguments.offset, arguments.latency,
           noise if arguments.noise is None else arguments.noise, jitter if arguments.rj is None else arguments.rj,
           arguments.method, arguments.plot)


if __name__ == "__main__":
    try:
        main()
    except BudgetError as problem:
        print(f"budget failed: {problem}", file=sys.stderr)
        sys.exit(1)
