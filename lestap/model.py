import argparse
import math
import shutil
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

from lestap import measure
from lestap.logic import BOOST, DATA_STATE, BenchError, build, run_model

BUILD = Path("build/model")

STRESS_BITS = 2_000_000
BOOST_CODES = range(8)
# A mean weight of 30.5 codes or more rounds to the end code: the tap then spent at least half
# of the last 256 words at 31, where a saturated counter can't be told from one that fits.
FULL_SCALE = 30.5
# Residual ISI that the boost choice allows at a tapped position on the model, leaving 1 mV of
# the lane's 2.5 mV to the difference between model and transistors. From boost 5 up the
# summer's swing makes the ISI depend on the pattern, and the taps, trained on the '111'
# pattern alone, leave 3 to 5 mV in a fit over every pattern.
RESIDUAL_TARGET = 1.5
RESIDUAL_BITS = 4 * 127
LIMITS = Path("signoff/lestap.limits.toml")
CONFIGURATION = Path("signoff/lestap.toml")
THRESHOLD_REACH_MV = 155.0      # the threshold DAC's range by the specification, each way
ALLOWANCE_ROW = "sampler_th_offset"


# Latch offsets in V, as the model's plusargs: data latches on CKD (even bits) and CKDB,
# edge latches, and the error latch against its threshold DAC
LATCHES = ("offset_even", "offset_odd", "offset_edge_even", "offset_edge_odd", "offset_error")


def latch_offsets(offsets):
    """The plusargs of a set of latch offsets; an unknown latch raises."""
    offsets = dict(offsets or {})
    unknown = sorted(set(offsets) - set(LATCHES))
    if unknown:
        raise BenchError("no latch " + ", ".join(unknown))
    return {name: f"{float(value):.6g}" for name, value in offsets.items()}


def stress(binary, parameters, reference_celsius=27.0, bits=STRESS_BITS, boost=BOOST, offsets=None):
    """2,000,000 bits under the rail step, the temperature ramp and the +-200 ppm sweep; offsets
    are the latch offsets' plusargs."""
    figures, notes = run_model(binary, {"params": parameters, "mode": "stress", "boost": boost, "data_state": DATA_STATE,
                                    "reference_celsius": reference_celsius, "stress_bits": bits, **(offsets or {})},
                           required=("status", "trained", "done"))
    if not figures["trained"]:
        raise BenchError(f"training before the stress run ended in status {figures['status']:.0f}")
    for name in ("stress_bits", "stress_errors"):
        if name not in figures:
            raise BenchError(f"stress run printed no {name}")
    return figures, [note for note in notes if note.startswith("coefficient ")]


def wave(binary, parameters, boost, code, tap_a, tap_b, first, bits, samples="", waveform="", step=1e-12,
         offsets=None):
    """Summer over a PRBS7 stretch with frozen codes, no noise and no jitter; returns the eye
    height at the data instant in volts. tap_a and tap_b are (position, weight), offsets the
    latch offsets in V by plusarg name."""
    arguments = {"params": parameters, "mode": "wave", "boost": boost, "code": code,
                 "position_a": tap_a[0], "weight_a": tap_a[1], "position_b": tap_b[0], "weight_b": tap_b[1],
                 "first": first, "bits": bits, "wave_step": step, **latch_offsets(offsets)}
    if samples:
        arguments["samples"] = Path(samples).resolve()
    if waveform:
        arguments["wave"] = Path(waveform).resolve()
    figures, _ = run_model(binary, arguments, required=("eye_height_mv", "done"))
    return figures["eye_height_mv"] * 1e-3


def trace(binary, parameters, boost, path, start=0.0, every=16):
    """Training at one boost code with the data code, threshold and tap weights written every
    few words; returns the columns: word, code, threshold, position and weight of both taps."""
    run_model(binary, {"params": parameters, "mode": "eye", "boost": boost, "data_state": DATA_STATE,
                       "start": f"{start:.4f}", "trace_file": Path(path).resolve(), "trace_every": every},
              required=("trained", "done"))
    rows = [line.split() for line in Path(path).read_text().splitlines()]
    if not rows or any(len(row) != 7 for row in rows):
        raise BenchError(f"the training trace {path} is empty or garbled")
    return [list(column) for column in zip(*[[int(value) for value in row] for row in rows])]


def plot_trace(columns, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    words, _, threshold, position_a, weight_a, position_b, weight_b = columns
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    upper.plot(words, threshold, lw=0.8)
    upper.set_ylabel("threshold code")
    lower.plot(words, weight_a, lw=0.8, label=f"tap A, k = {position_a[-1]}")
    lower.plot(words, weight_b, lw=0.8, label=f"tap B, k = {position_b[-1]}")
    lower.set_ylabel("tap weight (codes)")
    lower.set_xlabel("word (64 UI)")
    lower.legend(loc="best")
    upper.set_title(title)
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def boost_sweep(binary, parameters, codes=BOOST_CODES, start=0.0):
    """The logic trained at each boost code on both stages, far end at start codes; the
    figures of each run, whose trained_eye_mv is the eye with the mean codes frozen, and of
    each trained run the residuals at both tapped positions."""
    runs = {}
    for code in codes:
        runs[code], _ = run_model(binary, {"params": parameters, "mode": "eye", "boost": code, "data_state": DATA_STATE,
                                           "start": f"{start:.4f}"}, required=("status", "trained", "done"))
        if runs[code]["trained"]:
            residuals = frozen_residuals(binary, parameters, code, runs[code], start)
            runs[code].update(residual_a_mv=residuals[0], residual_b_mv=residuals[1])
    return runs


def trained_codes(figures):
    """Mean codes of the last 256 words of training, as the lane's static pins."""
    data_code = int(round(figures["mean_code"])) % 64
    taps = []
    for tap in "ab":
        weight = int(np.clip(round(figures[f"mean_weight_{tap}"]), -31, 31))
        taps.append((int(figures[f"mean_position_{tap}"]), weight))
    threshold = int(np.clip(round(figures["mean_threshold"]), -31, 31))
    return data_code, taps, threshold


def frozen_residuals(binary, parameters, boost, figures, start=0.0):
    """Residual ISI in mV at both tapped positions, least-squares fitted over four PRBS7 periods
    of the model's summer at the data instant, with the trained mean codes frozen."""
    data_code, taps, _ = trained_codes(figures)
    with tempfile.TemporaryDirectory(prefix="residual") as folder:
        path = Path(folder) / "samples.txt"
        wave(binary, parameters, boost, data_code + start, taps[0], taps[1], 0, RESIDUAL_BITS, samples=path)
        try:
            table = np.loadtxt(path, ndmin=2)
        except ValueError as error:
            raise BenchError(f"the model's samples at boost {boost} are garbled: {error}") from None
    if table.shape != (RESIDUAL_BITS, 4):
        raise BenchError(f"the model wrote {table.shape[0]} samples at boost {boost}, not {RESIDUAL_BITS}")
    response, _, _ = measure.fit_pulse_response(table[:, 2] * 1e3, table[:, 1].astype(int), 2, 10)
    return response[taps[0][0]], response[taps[1][0]]


def full_scale(figures):
    """True when a trained tap's mean weight sits at the end of the DAC."""
    try:
        return any(abs(figures[f"mean_weight_{tap}"]) >= FULL_SCALE for tap in "ab")
    except KeyError as error:
        raise BenchError(f"boost run printed no {error.args[0]}") from None


def residual_beyond(figures):
    """True when the trained model leaves more than the target at a tapped position."""
    try:
        return any(abs(figures[f"residual_{tap}_mv"]) > RESIDUAL_TARGET for tap in "ab")
    except KeyError as error:
        raise BenchError(f"boost run gave no {error.args[0]}") from None


def spec_rows(path, kind):
    """The [[spec]] rows of a TOML file; kind names the file in the error."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"the {kind} {path} can't be read: {error}") from None


def eye_floor_mv(path=LIMITS):
    """The specification's least eye height at the summer, from the limits file."""
    rows = spec_rows(path, "limits file")
    found = [row["min"] for row in rows if row.get("name") == "eye_height" and "min" in row]
    if len(found) != 1:
        raise BenchError(f"the limits file {path} holds no single eye_height row with a minimum")
    return float(found[0])


# THRESHOLD DAC REACH

def threshold_allowance_mv(path=CONFIGURATION):
    """The error latch's offset allowance, the limit of the project's row on sampler_th's offset."""
    rows = spec_rows(path, "configuration")
    found = [row for row in rows if row.get("name") == ALLOWANCE_ROW]
    if len(found) != 1 or "min" not in found[0] or "max" not in found[0]:
        raise BenchError(f"{path} holds no single {ALLOWANCE_ROW} row with both limits")
    low, high = float(found[0]["min"]), float(found[0]["max"])
    if not high > 0 or low != -high:
        raise BenchError(f"the {ALLOWANCE_ROW} row's limits {low:g} and {high:g} are not one allowance each way")
    return high


def reach_levels_mv(figures):
    """The training pulse's cursor and the baseline at the error latch, from a trained run: the
    cursor at the sweep's mean instant, and the summer's rest at -V_DC."""
    try:
        vdc = figures["vdc_summer_mv"]
        return 2 * figures["sweep_h0_mv"] - vdc, -vdc
    except KeyError as error:
        raise BenchError(f"the trained run printed no {error.args[0]}") from None


def threshold_reach_margin_mv(cursor_mv, baseline_mv, allowance_mv, reach_mv=THRESHOLD_REACH_MV):
    """What the threshold DAC has to spare once the cursor and the baseline are each moved by the
    error latch's offset allowance either way; below zero one of them lies beyond the DAC."""
    for name, value in (("cursor", cursor_mv), ("baseline", baseline_mv), ("allowance", allowance_mv)):
        if value is None or not math.isfinite(value):
            raise BenchError(f"no {name} level for the threshold DAC's reach")
    if allowance_mv < 0:
        raise BenchError(f"a negative offset allowance of {allowance_mv:g} mV")
    return reach_mv - allowance_mv - max(abs(cursor_mv), abs(baseline_mv))


def report_threshold_reach(runs, codes, chosen=None, allowance_mv=None):
    """The reach at each code given, and at the chosen code, or else the least over the codes;
    returns that figure."""
    allowance_mv = threshold_allowance_mv() if allowance_mv is None else allowance_mv
    margins = {}
    for code in codes:
        cursor, baseline = reach_levels_mv(runs[code])
        margins[code] = threshold_reach_margin_mv(cursor, baseline, allowance_mv)
        print(f"boost {code}: training cursor {cursor:+.1f} mV, baseline {baseline:+.1f} mV, offset allowance "
              f"{allowance_mv:g} mV, threshold DAC margin {margins[code]:+.1f} mV of {THRESHOLD_REACH_MV:g}")
        print(f"threshold_reach_margin_mv_boost_{code} = {margins[code]:.2f}")
    if not margins:
        raise BenchError("no trained code for the threshold DAC's reach")
    if chosen is not None and chosen not in margins:
        raise BenchError(f"boost {chosen} is not among the codes of the threshold DAC's reach")
    code = chosen if chosen is not None else min(margins, key=lambda code: (margins[code], code))
    print(f"threshold_reach_margin_mv = {margins[code]:.2f}")
    print(f"threshold_reach_boost = {code}")
    return margins[code]


def passing_codes(runs, floor=None):
    """The codes that the boost choice may take: trained, both taps inside the DAC, the frozen
    model's residual within the target at both tapped positions and its trained eye at least the
    specification's eye height, in rising order.

    Below that eye a code could not carry the lane's rows, and with the first stage's gain cut
    boost 1 trains to an eye of about 23 mV, whose bathtub never reaches 1e-12."""
    floor = eye_floor_mv() if floor is None else floor
    passing = []
    for code, figures in sorted(runs.items()):
        if "trained" not in figures:
            raise BenchError(f"boost {code} printed no trained flag")
        if not figures["trained"] or full_scale(figures) or residual_beyond(figures):
            continue
        if "trained_eye_mv" not in figures:
            raise BenchError(f"boost {code} trained but printed no trained_eye_mv")
        if figures["trained_eye_mv"] >= floor:
            passing.append(code)
    if not passing:
        raise BenchError("no boost code trains with its taps inside the DAC, its residuals within the target "
                         f"and an eye of {floor:g} mV")
    return passing


def best_boost(runs):
    """The passing code with the largest trained eye."""
    eyes = {}
    for code in passing_codes(runs):
        if "trained_eye_mv" not in runs[code]:
            raise BenchError(f"boost {code} trained but printed no trained_eye_mv")
        eyes[code] = runs[code]["trained_eye_mv"]
    return max(eyes, key=eyes.get)


def main():
    parser = argparse.ArgumentParser(description="Model runs from a parameter file.")
    parser.add_argument("run", choices=["stress", "wave", "boost", "trace"])
    parser.add_argument("parameters", type=Path)
    parser.add_argument("--reference-celsius", type=float, default=27.0,
                        help="temperature at which the parameters were measured")
    parser.add_argument("--boost", type=int, default=BOOST)
    parser.add_argument("--code", type=float, help="data code, fractions allowed")
    parser.add_argument("--tap-a", type=float, nargs=2, metavar=("POSITION", "WEIGHT"), default=(2, 0))
    parser.add_argument("--tap-b", type=float, nargs=2, metavar=("POSITION", "WEIGHT"), default=(3, 0))
    parser.add_argument("--first", type=int, default=0, help="first bit of lestap.measure.prbs7")
    parser.add_argument("--bits", type=int, default=160)
    parser.add_argument("--samples", default="")
    parser.add_argument("--wave", default="")
    parser.add_argument("--start", type=float, default=0.0, help="far-end phase in codes")
    parser.add_argument("--plot", type=Path, help="PNG of the training trace")
    arguments = parser.parse_args()
    if not arguments.parameters.is_file():
        print(f"no parameter file {arguments.parameters}")
        return 1

    # Every run builds in a folder of its own, so that runs started together in one checkout
    # don't compile over each other.
    BUILD.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="run_", dir=BUILD))
    try:
        binary = build(folder=folder)
        if arguments.run == "stress":
            figures, coefficients = stress(binary, arguments.parameters, arguments.reference_celsius)
            print("\n".join(coefficients) if coefficients else "no temperature or supply coefficient in the file")
            for name in ("stress_bits", "stress_errors", "stress_logic_errors", "stress_unlocked_words", "stress_locked",
                         "stress_rebuilds", "residual_a_mv",
                         "residual_b_mv", "ui_per_second"):
                if name in figures:
                    print(f"{name} = {figures[name]:g}")
        elif arguments.run == "wave":
            if arguments.code is None:
                parser.error("wave needs --code")
            eye = wave(binary, arguments.parameters, arguments.boost, arguments.code,
                       (int(arguments.tap_a[0]), arguments.tap_a[1]), (int(arguments.tap_b[0]), arguments.tap_b[1]),
                       arguments.first, arguments.bits, arguments.samples, arguments.wave)
            print(f"eye_height_mv = {eye * 1e3:.3f}")
        elif arguments.run == "trace":
            columns = trace(binary, arguments.parameters, arguments.boost, folder / "trace.txt", arguments.start)
            print(f"trace_words = {columns[0][-1]}")
            if arguments.plot:
                plot_trace(columns, arguments.plot, f"Training on the model, boost {arguments.boost}, "
                                                    f"{arguments.parameters.name}")
        else:
            runs = boost_sweep(binary, arguments.parameters, start=arguments.start)
            for code, figures in runs.items():
                if not figures["trained"]:
                    print(f"boost {code}: training failed, status {figures['status']:.0f}")
                    continue
                print(f"boost {code}: trained eye {figures['trained_eye_mv']:.1f} mV, mean weights "
                      f"{figures['mean_weight_a']:+.2f} and {figures['mean_weight_b']:+.2f}, residuals "
                      f"{figures['residual_a_mv']:+.2f} and {figures['residual_b_mv']:+.2f} mV"
                      + (", a tap at full scale" if full_scale(figures) else ""))
            best = best_boost(runs)
            print(f"best_boost = {best}")
            report_threshold_reach(runs, [code for code, figures in runs.items() if figures["trained"]], best)
    except BenchError as error:
        print(f"model run failed: {error}")
        return 1
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
