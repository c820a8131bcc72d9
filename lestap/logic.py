import argparse
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path.cwd()
PARAMETERS = Path("tests/cases/model_nominal.txt")
SS_HOT = Path("tests/cases/model_ss_hot.txt")       # block runs at ss_hot, schematic
BUILD = Path("build/model/logic")
MODEL_SOURCES = ["model/model_pkg.sv", "RTL", "model/interp_decode.sv", "model/front_end.sv",
                 "model/lestap_model.sv", "model/model_dpi.cpp"]
RESET_BENCH = Path("verif/reset_tb.sv")

# Boost code of the cases that name none. Code 5 keeps the nominal '1' window (0.85 UI) inside the
# window scan, so these cases place the sample at half the window; the wide-window cases cover a
# scan that fills.
BOOST = 5
DATA_STATE = 9                  # the sequencer waits for data
NO_SIGNAL, WIDE_WINDOW, PERIOD, NO_CURSOR, NO_POST_CURSOR = 1, 4, 5, 7, 11   # status codes
RESIDUAL_MV = 2.5
PULSE_POSITIONS = ["m1"] + [str(k) for k in range(9)]   # PULSE_H read-out, k = -1..8
DAC_CODES = 31                  # threshold DAC magnitude
SAME_WEIGHT = 3                 # codes between start phases that still count as the same tap
# Start phases for the 0.45 UI window: the upward scan from the reset code meets the window at
# once (near) or after about 16 codes, the window having just passed the reset code (far)
WINDOW_STARTS = {"near": 0, "far": 18}
# Windows that fill the 31-code scan come from a raised training '1'. At boost 5 a 1.2 UI window
# needs a '1' 4.5 times the data's, which puts the cursor beyond the threshold DAC, so the
# 1.2 UI cases run at boost 3, whose flatter pulse needs 3.8 times.
WIDE_BOOST = {1.0: BOOST, 1.2: 3}
# Latch offsets at 3 sigma over mismatch samples, typed in from design figures and not measured by
# this bench: the data sampler's 6.98 mV from the sampler bench of the CI run of c4dd9df at tt (the
# edge latches are the same cell), and the error sampler's 41.65 mV (mean -3.9 mV less 3 sigma of
# 12.6 mV, 30 samples) from the sampler_th bench at tt on the deck of commit f48e885.
DATA_OFFSET = 6.98e-3
ERROR_OFFSET = 41.65e-3
SS_HOT_BOOST = 7                # the code that the lane and model benches choose at ss_hot
# Cases that the design fails today, with the cause. They are printed as misses and left out of
# the failure count.
MISSES = {}
TIMEOUT = 600                   # s, one simulator run
WORD = 64

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
LOOKS_LIKE_FIGURE = re.compile(r"^[^=]*\S =( |$)")


class BenchError(Exception):
    pass


# BUILD

def verilator_command(rtl, binary_folder, name="lestap_model"):
    sources = []
    for source in MODEL_SOURCES:
        sources += sorted(str(path) for path in Path(rtl).glob("*.sv")) if source == "RTL" else [source]
    return ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
            "--timescale", "1ns/1ps", "--assert", "-O3", "--x-assign", "unique", "--x-initial", "unique",
            "-CFLAGS", "-O2", "-MAKEFLAGS", "OPT_FAST=-O2", "--top-module", "lestap_model",
            "-Mdir", str(binary_folder), "-o", name] + sources


def build(rtl="rtl", folder=BUILD):
    """Verilate the model around the RTL; returns the binary."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not list(Path(rtl).glob("*.sv")):
        raise BenchError(f"no RTL in {rtl}")
    result = subprocess.run(verilator_command(rtl, folder), capture_output=True, text=True)
    binary = folder / "lestap_model"
    if result.returncode != 0 or not binary.is_file():
        raise BenchError("Verilator build failed:\n" + (result.stdout + result.stderr)[-3000:])
    return binary


# RUNS

def parse_figures(text, required=("done",)):
    """name = number lines of a run, and its assertion and coefficient lines. A line that
    looks like a figure but holds no number, or a missing required figure, raises."""
    figures, notes = {}, []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(("assertion:", "coefficient ")):
            notes.append(line)
            continue
        if not LOOKS_LIKE_FIGURE.match(line):
            continue
        match = FIGURE.match(line)
        if not match:
            raise BenchError(f"garbled line: {line!r}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"garbled value: {line!r}") from None
    missing = [name for name in required if name not in figures]
    if missing:
        raise BenchError("missing " + ", ".join(missing))
    return figures, notes


def run_model(binary, arguments, required=("done",)):
    command = [str(Path(binary).resolve()), f"+params={Path(arguments.pop('params', PARAMETERS)).resolve()}"]
    command += [f"+{name}={value}" for name, value in arguments.items()]
    started = time.monotonic()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"timed out after {TIMEOUT} s") from None
    if result.returncode != 0:
        raise BenchError(f"exit {result.returncode}: {(result.stdout + result.stderr)[-1500:]}")
    figures, notes = parse_figures(result.stdout, required)
    figures["wall_seconds"] = time.monotonic() - started
    return figures, notes


# CASES

@dataclass
class Case:
    name: str
    arguments: dict
    expect: str = "train"           # train, fail_with_zero_taps
    status: int = 0                 # expected status for a failing case, 0 for any
    group: str = ""                 # cases whose taps must agree
    residuals: bool = False
    reference: str = ""             # zero-offset case whose taps and threshold this one must keep
    kind: str = ""                  # start or offset, for the counts of those cases' failures
    miss: str = ""                  # listed miss: why the design fails the case today
    figures: dict = field(default_factory=dict)
    reasons: list = field(default_factory=list)


TRAINED = ("locked", "prbs_errors", "model_bit_errors", "model_position_a", "model_position_b", "model_weight_a",
           "model_threshold",
           "model_weight_b", "threshold_step_mv", "vdc_summer_mv")
ALWAYS = ("status", "state", "trained", "final_weight_a", "final_weight_b", "assertion_failures", "simulated_ui",
          "seconds", "deser_words")


def check(case):
    figures, reasons = case.figures, case.reasons
    if figures.get("assertion_failures", 0):
        reasons.append(f"{figures['assertion_failures']:.0f} assertion failures")
    if case.expect == "train":
        check_training(figures, reasons, case.residuals)
    else:
        if figures["status"] == 0 or figures["trained"]:
            reasons.append("training did not fail")
        elif case.status and figures["status"] != case.status:
            reasons.append(f"status {figures['status']:.0f}, not {case.status}")
        if figures["final_weight_a"] or figures["final_weight_b"]:
            reasons.append(f"taps left at {figures['final_weight_a']:.0f} and {figures['final_weight_b']:.0f}")


def check_training(figures, reasons, residuals):
    if figures["status"] != 0 or not figures["trained"]:
        reasons.append(f"training ended in status {figures['status']:.0f} (state {figures.get('state', -1):.0f})")
        return
    if not figures["locked"]:
        reasons.append("no PRBS lock after training")
        return
    if figures["prbs_errors"]:
        reasons.append(f"{figures['prbs_errors']:.0f} PRBS errors after lock")
    if figures["model_bit_errors"]:
        reasons.append(f"{figures['model_bit_errors']:.0f} decisions differ from the bits sent")

    # The logic's pulse read-out against the model's own h[k] at the sweep's sampling instant.
    # A level beyond the threshold DAC has no crossing; within half a code of its end either
    # answer is taken.
    step = figures["threshold_step_mv"]
    for k in PULSE_POSITIONS:
        names = (f"pulse_h{k}_found", f"pulse_h{k}_mv", f"sweep_h{k}_mv")
        if any(name not in figures for name in names):
            reasons.append(f"no pulse read-out at k = {k}")
            continue
        found, measured, expected = (figures[name] for name in names)
        level = 2 * expected - figures["vdc_summer_mv"]
        if abs(level) >= (DAC_CODES + 0.5) * step:
            if found:
                reasons.append(f"PULSE_H at k = {k} has a crossing, the model's level is {level:+.1f} mV")
        elif abs(level) > (DAC_CODES - 0.5) * step:
            pass
        elif not found:
            reasons.append(f"PULSE_H at k = {k} has no crossing, the model's level is {level:+.1f} mV")
        elif abs(measured - expected) > 0.5 * step:
            reasons.append(f"PULSE_H at k = {k} reads {measured:+.2f} mV, the model's h is {expected:+.2f} mV")

    if residuals:
        for tap in "ab":
            residual = figures.get(f"residual_{tap}_mv")
            if residual is None:
                reasons.append(f"no residual at tap {tap}")
            elif abs(residual) > RESIDUAL_MV:
                reasons.append(f"residual {tap} {residual:+.2f} mV outside +-{RESIDUAL_MV} mV")


def check_groups(cases):
    """Cases of one group must choose the same positions and weights within SAME_WEIGHT."""
    groups = {}
    for case in cases:
        if case.group and not case.reasons:
            groups.setdefault(case.group, []).append(case)
    for members in groups.values():
        positions = {}
        for case in members:
            key = (case.figures["model_position_a"], case.figures["model_position_b"])
            positions.setdefault(key, []).append(case)
        common = max(positions, key=lambda key: len(positions[key]))
        weights = sorted((case.figures["model_weight_a"], case.figures["model_weight_b"])
                         for case in positions[common])
        middle = weights[len(weights) // 2]
        for case in members:
            key = (case.figures["model_position_a"], case.figures["model_position_b"])
            if key != common:
                case.reasons.append(f"taps at {key[0]:.0f} and {key[1]:.0f}, most of its group at "
                                    f"{common[0]:.0f} and {common[1]:.0f}")
                continue
            a, b = case.figures["model_weight_a"], case.figures["model_weight_b"]
            if abs(a - middle[0]) > SAME_WEIGHT or abs(b - middle[1]) > SAME_WEIGHT:
                case.reasons.append(f"weights {a:+.1f} and {b:+.1f} against {middle[0]:+.1f} and "
                                    f"{middle[1]:+.1f} in its group")


def taps_by_position(figures):
    return {int(figures[f"model_position_{tap}"]): figures[f"model_weight_{tap}"] for tap in "ab"}


def check_references(cases):
    """An offset case must train with its taps at the positions of its zero-offset case, either tap
    naming either position, and its weights and threshold within SAME_WEIGHT of that case's. The
    error latch's offset is taken up by the threshold, which moves by the offset in codes."""
    named = {case.name: case for case in cases}
    for case in cases:
        if not case.reference or case.reasons:
            continue
        reference = named.get(case.reference)
        if reference is None:
            case.reasons.append(f"no zero-offset case {case.reference}")
            continue
        if reference.reasons or not reference.figures.get("trained"):
            case.reasons.append(f"its zero-offset case {case.reference} failed")
            continue
        taps, expected = taps_by_position(case.figures), taps_by_position(reference.figures)
        if set(taps) != set(expected):
            case.reasons.append(f"taps at {sorted(taps)}, {case.reference} at {sorted(expected)}")
            continue
        for position, weight in sorted(taps.items()):
            if abs(weight - expected[position]) > SAME_WEIGHT:
                case.reasons.append(f"weight at k = {position} {weight:+.1f} against {expected[position]:+.1f}")
        shift = -case.arguments.get("offset_error", 0.0) / (case.figures["threshold_step_mv"] * 1e-3)
        threshold, wanted = case.figures["model_threshold"], reference.figures["model_threshold"] + shift
        if abs(threshold - wanted) > SAME_WEIGHT:
            case.reasons.append(f"threshold {threshold:+.1f} codes against {wanted:+.1f}")


def offset_cases(prefix, common, reference, latches=("data", "error", "edge")):
    """Each latch group at +3 and -3 sigma, and the data and edge pairs at opposite signs."""
    result = []
    pairs = {"data": ("offset_even", "offset_odd"), "edge": ("offset_edge_even", "offset_edge_odd")}
    for latch in latches:
        size = ERROR_OFFSET if latch == "error" else DATA_OFFSET
        for label, sign in (("+3sigma", 1), ("-3sigma", -1)):
            names = pairs.get(latch, ("offset_error",))
            result.append(Case(f"{prefix}offset_{latch}_{label}", {**common, **{name: sign * size for name in names}},
                               reference=reference, kind="offset"))
        if latch in pairs:
            even, odd = pairs[latch]
            result.append(Case(f"{prefix}offset_{latch}_opposite", {**common, even: size, odd: -size},
                               reference=reference, kind="offset"))
    return result


def start_cases(prefix, common, starts):
    result = []
    for ppm in (0, 200, -200):
        for start in starts:
            result.append(Case(f"{prefix}start_{start}_{ppm:+d}ppm", {**common, "ppm": ppm, "start": start,
                                                                      "seed": 100 + start},
                               group=f"{prefix}{ppm:+d}ppm", kind="start"))
    return result


def cases(all_starts=False):
    common = {"boost": BOOST, "data_state": DATA_STATE}
    starts = range(64) if all_starts else range(0, 64, 8)
    result = [Case("prbs_0ppm", {**common, "latency": 1}, residuals=True)]
    result += start_cases("", common, starts)
    result += [
        Case("vdc_120mv", {**common, "vdc": 0.12}),
        Case("vdc_180mv", {**common, "vdc": 0.18}, expect="fail_with_zero_taps"),
        Case("vdc_200mv", {**common, "vdc": 0.20}, expect="fail_with_zero_taps"),
        Case("window_0.45ui", {**common, "window": 0.45}),
    ]
    for ppm in (200, -200):
        for label, start in WINDOW_STARTS.items():
            result.append(Case(f"window_0.45ui_{ppm:+d}ppm_{label}", {**common, "window": 0.45, "ppm": ppm,
                                                                       "start": start}))
    for window, boost in WIDE_BOOST.items():
        for ppm in (0, 200, -200):
            result.append(Case(f"window_{window:.1f}ui_{ppm:+d}ppm", {**common, "boost": boost, "window": window,
                                                                    "ppm": ppm, "seed": 200 + ppm // 100},
                               residuals=True))
    # A '1' that both data samples of a clock period read needs a flat pulse: at boost 0 the 2.2 UI
    # of the '1' are one lobe, while at boost 5 they are a 1.4 UI lobe and echoes.
    result += [
        Case("window_2.2ui", {**common, "boost": 0, "window": 2.2}, expect="fail_with_zero_taps", status=WIDE_WINDOW),
        Case("cursor_beyond_dac", {**common, "window": 1.2}, expect="fail_with_zero_taps", status=NO_CURSOR),
        Case("post_cursor_beyond_dac", {**common, "boost": 7, "vdc": 0.13}, expect="fail_with_zero_taps",
             status=NO_POST_CURSOR),
    ]
    # At ss_hot the first stage's cut leaves the cursor at about 100 mV at boost 7. A summer whose
    # gain puts V_DC at 100 mV, near the 9.5 dB of the cut given back, lifts it to about 197 mV.
    ss_hot = {**common, "params": SS_HOT, "boost": SS_HOT_BOOST}
    result.append(Case("cursor_beyond_dac_ss_hot", {**ss_hot, "vdc": 0.10}, expect="fail_with_zero_taps",
                       status=NO_CURSOR))

    # LATCH OFFSETS
    result += offset_cases("", common, "prbs_0ppm")
    result.append(Case("ss_hot", ss_hot))
    result += offset_cases("ss_hot_", ss_hot, "ss_hot")
    result += start_cases("ss_hot_", ss_hot, starts)
    result += [
        Case("override_mission", {**common, "override": 1, "data_words": 30000}, residuals=True),
        Case("no_signal", {**common, "signal": 0, "train_limit": 40000}, expect="fail_with_zero_taps",
             status=NO_SIGNAL),
    ]
    # An idle line must not pass for signal with the error latch's offset below or above zero.
    for label, sign in (("+3sigma", 1), ("-3sigma", -1)):
        result.append(Case(f"no_signal_offset_error_{label}", {**common, "signal": 0, "train_limit": 40000,
                                                                "offset_error": sign * ERROR_OFFSET},
                           expect="fail_with_zero_taps", status=NO_SIGNAL, kind="offset"))
    result += [
        Case("wrong_period", {**common, "period": 64}, expect="fail_with_zero_taps", status=PERIOD),
    ]
    for case in result:
        case.miss = MISSES.get(case.name, "")
    return result


def split_misses(cases):
    """Failed cases outside the list of misses, and listed misses that failed."""
    failed = [case for case in cases if case.reasons]
    return [case for case in failed if not case.miss], [case for case in failed if case.miss]


def common_deser_words(cases):
    """The deserialiser latency that every case ran with; cases that disagree, or none that ran, raise."""
    values = {case.figures["deser_words"] for case in cases if "deser_words" in case.figures}
    if len(values) != 1:
        raise BenchError("the cases ran with deserialiser latencies " + (", ".join(f"{value:g}" for value in sorted(values))
                                                                        or "none"))
    return values.pop()


def verdict(case):
    if not case.reasons:
        return f"case {case.name}: pass" + (f" (listed as a miss: {case.miss})" if case.miss else "")
    label = f"MISS, listed: {case.miss}; " if case.miss else "FAIL, "
    return f"case {case.name}: {label}" + "; ".join(case.reasons)


# START SWEEP
# make logic-all with BOOSTS: every start phase at each boost code and data-latch offset, on a
# parameter file of its own, seeded as the model's boost sweep is

def latch_offset(text):
    """One data-latch offset in mV: a value for both latches, or EVEN/ODD for each."""
    parts = text.split("/")
    try:
        values = [float(part) for part in parts]
    except ValueError:
        raise BenchError(f"garbled latch offset {text!r}") from None
    if len(values) == 1:
        values *= 2
    if len(values) != 2:
        raise BenchError(f"latch offset {text!r} needs one value or two")
    return tuple(values)


def offset_label(offset):
    even, odd = offset
    return f"{even:+g}mV" if even == odd else f"{even:+g}/{odd:+g}mV"


def sweep_cases(parameters, boosts, offsets=((0.0, 0.0),), starts=range(64), ppms=(0,), deser_words=None):
    parameters = Path(parameters)
    if not parameters.is_file():
        raise BenchError(f"no parameter file {parameters}")
    if not boosts or not offsets or not starts or not ppms:
        raise BenchError("the start sweep needs at least one boost code, offset, start phase and offset in ppm")
    if deser_words is not None and deser_words < 0:
        raise BenchError(f"no deserialiser latency of {deser_words} words")
    result = []
    for boost in boosts:
        if not 0 <= boost <= 7:
            raise BenchError(f"no boost code {boost}")
        for ppm in ppms:
            for offset in offsets:
                group = f"boost_{boost}_{ppm:+g}ppm_{offset_label(offset)}"
                for start in starts:
                    arguments = {"params": parameters, "boost": boost, "data_state": DATA_STATE,
                                 "start": f"{start:.4f}", "ppm": f"{ppm:g}",
                                 "offset_even": f"{offset[0] * 1e-3:.6g}", "offset_odd": f"{offset[1] * 1e-3:.6g}"}
                    # The trained eye is read with the mean code, which a frequency offset keeps moving
                    if ppm == 0:
                        arguments["mode"] = "eye"
                    if deser_words is not None:
                        arguments["deser_words"] = deser_words
                    result.append(Case(f"{group}_start_{start:g}", arguments, group=group))
    return result


def sweep_table(run):
    """Lines of the sweep's result, one for each boost code and offset: the start phases trained
    with the range of their trained eyes, and each start phase that missed with its status, or
    with its reason when it trained."""
    groups = {}
    for case in run:
        groups.setdefault(case.group, []).append(case)
    lines = []
    for group, members in groups.items():
        misses = []
        for case in members:
            if not case.reasons:
                continue
            start = case.name.rsplit("_", 1)[1]
            status = case.figures.get("status")
            if status is None:
                misses.append(f"{start} (no run)")
            elif status != 0 or not case.figures.get("trained"):
                misses.append(f"{start} (status {status:.0f})")
            else:
                misses.append(f"{start} ({'; '.join(case.reasons)})")
        trained = sum(1 for case in members if case.figures.get("trained"))
        eyes = [case.figures["trained_eye_mv"] for case in members if "trained_eye_mv" in case.figures]
        lines.append(f"sweep {group}: {trained} of {len(members)} trained"
                     + (f", eyes {min(eyes):.1f} to {max(eyes):.1f} mV" if eyes else "")
                     + f", {len(misses)} missed" + (": " + ", ".join(misses) if misses else ""))
    return lines


def run_case(binary, case):
    """Runs and checks one case; False when the simulator itself failed."""
    try:
        case.figures, _ = run_model(binary, dict(case.arguments), required=ALWAYS)
        if case.figures["trained"] and case.figures.get("locked"):
            missing = [name for name in TRAINED if name not in case.figures]
            if missing:
                raise BenchError("missing " + ", ".join(missing))
    except BenchError as error:
        case.reasons.append(f"run failed: {error}")
        return False
    check(case)
    return True


# RESET TEST

def reset_test(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in Path("rtl").glob("*.sv"))
    if not sources or not RESET_BENCH.is_file():
        raise BenchError("reset test: RTL or verif/reset_tb.sv missing")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "reset.vvp"), *sources, str(RESET_BENCH)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("reset test: Icarus compile failed:\n" + compiled.stderr[-2000:])
    result = subprocess.run(["vvp", "-n", str(folder / "reset.vvp")], capture_output=True, text=True,
                            timeout=TIMEOUT)
    if result.returncode != 0:
        raise BenchError(f"reset test: vvp exit {result.returncode}")
    return reset_count(result.stdout)


def reset_count(text):
    values = [line.split("=", 1)[1].strip() for line in text.splitlines() if line.startswith("reset_unknown =")]
    if len(values) != 1 or not values[0].isdigit():
        raise BenchError("reset test printed no single reset_unknown count")
    return int(values[0])


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Logic bench closed around the lane model.")
    parser.add_argument("--all", action="store_true", help="all 64 start codes at each offset")
    parser.add_argument("--parameters", type=Path, default=PARAMETERS, help="parameter file of the start sweep")
    parser.add_argument("--boosts", type=int, nargs="+", help="with --all, the start sweep at these boost codes")
    parser.add_argument("--offsets", default="0",
                        help="data-latch offsets of the start sweep in mV, one string, EVEN/ODD for two values")
    parser.add_argument("--starts", type=float, nargs="+", help="start phases of the sweep, codes (0 to 63)")
    parser.add_argument("--ppms", type=float, nargs="+", default=[0.0],
                        help="far-end frequency offsets of the start sweep, ppm")
    parser.add_argument("--deser-words", type=int,
                        help="deserialiser latency of the start sweep in words, the model's own unless given")
    arguments = parser.parse_args()
    sweep = None
    if (arguments.starts or arguments.deser_words is not None or arguments.ppms != [0.0]) and not arguments.boosts:
        parser.error("--starts, --ppms and --deser-words need --boosts")
    if arguments.boosts:
        if not arguments.all:
            parser.error("--boosts needs --all")
        try:
            sweep = sweep_cases(arguments.parameters, arguments.boosts,
                                [latch_offset(text) for text in arguments.offsets.replace(',', ' ').split()],
                                arguments.starts if arguments.starts else range(64), arguments.ppms,
                                arguments.deser_words)
        except BenchError as error:
            print(f"start sweep: {error}")
            return 1

    broken = False
    try:
        binary = build()
    except BenchError as error:
        print(f"build failed: {error}")
        return 1

    started = time.monotonic()
    run = sweep if sweep else cases(arguments.all)
    for case in run:
        if not run_case(binary, case):
            broken = True
    check_groups(run)
    check_references(run)

    failures, misses = split_misses(run)
    for case in run:
        print(verdict(case))

    try:
        reset_unknown = reset_test(BUILD / "reset")
        print(f"reset_unknown = {reset_unknown}")
    except BenchError as error:
        print(f"reset test failed: {error}")
        broken = True

    simulated = sum(case.figures.get("simulated_ui", 0) for case in run)
    seconds = sum(case.figures.get("seconds", 0) for case in run)
    nominal = run[0].figures
    print(f"cases = {len(run)}")
    print(f"failures = {len(failures)}")
    print(f"listed_misses = {len(misses)}")
    for kind in ("start", "offset"):
        counted = [case for case in run if case.kind == kind]
        if counted:
            print(f"{kind}_cases = {len(counted)}")
            print(f"{kind}_failures = {sum(1 for case in failures if case.kind == kind)}")
    try:
        print(f"deser_words = {common_deser_words(run):g}")
    except BenchError as error:
        print(f"deserialiser latency: {error}")
        broken = True
    print(f"simulated_ui = {simulated:.0f}")
    if seconds > 0:
        print(f"ui_per_second = {simulated / seconds:.0f}")
    if sweep:
        print("\n".join(sweep_table(run)))
        print(f"bench_seconds = {time.monotonic() - started:.1f}")
        return 1 if broken else 0
    if "loop_latency_words" in nominal:
        print(f"loop_latency_words = {nominal['loop_latency_words']:.0f}")
    if "model_code_spread" in nominal:
        print(f"limit_cycle_codes = {nominal['model_code_spread'] / 2:.1f}")
    mission = next(case for case in run if case.name == "override_mission")
    for name, case in (("nominal", run[0]), ("mission", mission)):
        for tap in "ab":
            if f"residual_{tap}_mv" in case.figures:
                print(f"{name}_residual_{tap}_mv = {case.figures[f'residual_{tap}_mv']:.2f}")
    print(f"bench_seconds = {time.monotonic() - started:.1f}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
