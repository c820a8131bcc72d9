"""Model bench: block runs at the corner and at the far ends of temperature and supply, the
logic trained on the model at every boost code, then the 2,000,000-bit stress run and the
jitter tolerance estimate at every code that the boost choice may take."""

import math
import resource
import sys
import time

from lestap import budget, params
from lestap.lane import MODEL_START
from lestap.logic import DATA_OFFSET, DATA_STATE, BenchError, build, run_model
from lestap.model import best_boost, boost_sweep, full_scale, latch_offsets, passing_codes, report_threshold_reach, stress
from lestap.spice import Folder, SpiceError, allow, setting

# Figures of the stress run, each with the direction in which it gets worse (None: printed
# for each code only)
STRESS_FIGURES = {"stress_bits": "low", "stress_errors": "high", "stress_logic_errors": "high",
                  "stress_unlocked_words": "high", "stress_locked": "low", "stress_rebuilds": None,
                  "ui_per_second": None}
JITTER_FIGURE = "jtol_log10_ber"

# Even and odd data latch offsets, V, of the stress run and the jitter estimate. The estimate takes
# one decision offset for every bit, so latches of opposite sign, each with half the bits, lie
# between its two single-sign cases and are left to the stress run.
DATA_OFFSETS = {"zero": (0.0, 0.0), "plus": (DATA_OFFSET, DATA_OFFSET), "minus": (-DATA_OFFSET, -DATA_OFFSET),
                "opposite": (DATA_OFFSET, -DATA_OFFSET)}
JITTER_OFFSETS = ("zero", "plus", "minus")

COEFFICIENT_GROUPS = ("temp coefficients", "supply coefficients")
SIMULATORS = 2                 # block runs two at a time, the second on a machine slot when free


def settled_or_one(path, failed):
    """The taps deck still stops in a tap mux tail at ff_cold; the model then takes the tap
    step as settled at the sampling edge, and says so."""
    stopped = [failed.pop(name) for name in ("tap_settled", "tap.settled") if name in failed]
    if stopped:
        print(f"tap.settled not measured: {stopped[0]}; the model takes each tap step as settled at the sampling edge")
        with open(path, "a") as parameters:
            parameters.write("# tap.settled not measured, taken as 1\ntap.settled 1\n")
        params.read_parameters(path)


# CODES

def sweep(binary, path):
    """The logic trained on the model at every boost code, far end at the lane's phase; the
    runs, the codes that pass the boost choice's filters and the code that it takes."""
    runs = boost_sweep(binary, path, start=MODEL_START)
    for code, figures in runs.items():
        if figures["trained"]:
            print(f"model boost {code}: trained eye {figures['trained_eye_mv']:.1f} mV, mean weights "
                  f"{figures['mean_weight_a']:+.2f} and {figures['mean_weight_b']:+.2f}, residuals "
                  f"{figures['residual_a_mv']:+.2f} and {figures['residual_b_mv']:+.2f} mV"
                  + (", a tap at full scale" if full_scale(figures) else ""))
        else:
            print(f"model boost {code}: training ended in status {figures['status']:.0f}")
    passing = passing_codes(runs)
    boost = best_boost(runs)
    for code, figures in runs.items():
        print(f"boost_status_{code} = {figures['status']:.0f}")
        print(f"boost_passing_{code} = {int(code in passing)}")
    print(f"boost_chosen = {boost}")
    print(f"boost_code = {boost}")
    print(f"boost_codes_judged = {len(passing)}")
    report_threshold_reach(runs, passing)
    return runs, passing, boost


def worst(values, direction):
    """The code whose figure is worst ('high' or 'low' is worse), the lower code on a tie,
    and that figure. A code may be a (code, case) pair, whose ties go to the lower code and
    then to the lower case."""
    if not values:
        raise BenchError("no code to take the worst of")
    if direction not in ("high", "low"):
        raise BenchError(f"unknown direction {direction!r}")
    for code, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"boost {code} gave {value}, not a number")
    sign = -1 if direction == "high" else 1
    code = min(values, key=lambda code: (sign * values[code], code))
    return code, values[code]


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# STRESS AND JITTER AT ONE CODE AND ONE PAIR OF DATA LATCH OFFSETS

def offset_plusargs(label):
    even, odd = DATA_OFFSETS[label]
    return latch_offsets({"offset_even": even, "offset_odd": odd})


def stress_at(binary, path, code, label="zero"):
    started = child_seconds()
    result, coefficients = stress(binary, path, reference_celsius=float(setting("SIGNOFF_TEMP")), boost=code,
                                  offsets=offset_plusargs(label))
    print("\n".join(coefficients))
    for name in STRESS_FIGURES:
        if name in result:
            print(f"{name}_boost_{code}_offset_{label} = {result[name]:g}")
    print(f"stress_cpu_s_boost_{code}_offset_{label} = {child_seconds() - started:.1f}")
    return result


def jitter_at(binary, path, code, trained, plot, label="zero"):
    """The estimate with the taps trained at zero offset, which the logic bench finds the data
    latches' offsets leave in place, and the data offset added to the sampler's own."""
    started, own = child_seconds(), time.process_time()
    # from the sweep's start: at ss_hot boost 6 trained there and ended in status 4 from start 0
    latency, _ = run_model(binary, {"params": path, "boost": code, "data_state": DATA_STATE, "latency": 1,
                                    "start": f"{MODEL_START:.4f}", **offset_plusargs(label)},
                           required=("loop_latency_words", "done"))
    parameters = params.read_parameters(path)
    pulse = budget.pulse_from_parameters(parameters, code)
    tap_gain = float(parameters["tap.gain"][0])
    try:
        taps = {int(trained[f"mean_position_{tap}"]): trained[f"mean_weight_{tap}"] * tap_gain for tap in "ab"}
    except KeyError as missing:
        raise BenchError(f"boost {code} printed no {missing.args[0]}") from None
    suffix = f"_boost_{code}_offset_{label}"
    print(f"loop_latency_words{suffix} = {latency['loop_latency_words']:g}")
    offset = float(parameters["sampler.offset"][0]) + DATA_OFFSETS[label][0]
    estimate = budget.report(pulse, taps, offset, budget.loop_lag(latency["loop_latency_words"]), plot=plot,
                             suffix=suffix)
    print(f"{JITTER_FIGURE}{suffix} = {estimate['ber_sj_log10']:.2f}")
    print(f"jtol_cpu_s{suffix} = {child_seconds() - started + time.process_time() - own:.1f}")
    return estimate["ber_sj_log10"]


def print_worst(name, values, direction, digits="g"):
    """The worst over (code, offset label) pairs under the row's own name, with where it fell; a tie
    goes to the lower code, then to the label listed first in DATA_OFFSETS."""
    order = list(DATA_OFFSETS)
    (code, case), value = worst({(code, order.index(label)): value for (code, label), value in values.items()},
                                direction)
    label = order[case]
    even, odd = DATA_OFFSETS[label]
    print(f"{name} = {value:{digits}}")
    print(f"{name}_worst_boost = {code}")
    print(f"{name}_worst_offset_even_mv = {even * 1e3:.2f}")
    print(f"{name}_worst_offset_odd_mv = {odd * 1e3:.2f}")
    return code, label


def judge(binary, path, runs, passing, folder):
    """Stress and jitter at every passing code and data latch offset, each case's figures, then the
    worst of each under the row's own name. A case whose run fails leaves the rows unprinted."""
    stressed, jitter, problems = {}, {}, []
    for code in passing:
        for label in DATA_OFFSETS:
            try:
                stressed[code, label] = stress_at(binary, path, code, label)
            except BenchError as problem:
                problems.append(f"stress run at boost {code}, offsets {label}: {problem}")
        for label in JITTER_OFFSETS:
            try:
                jitter[code, label] = jitter_at(binary, path, code, runs[code],
                                                folder / f"bathtub_boost_{code}_offset_{label}.png", label)
            except (BenchError, budget.BudgetError, params.ParamsError) as problem:
                problems.append(f"jitter tolerance at boost {code}, offsets {label}: {problem}")
    if problems:
        raise BenchError("; ".join(problems))

    cases = [(code, label) for code in passing for label in DATA_OFFSETS]
    for name, direction in STRESS_FIGURES.items():
        if direction is None:
            continue
        values = {case: result[name] for case, result in stressed.items() if name in result}
        if len(values) != len(cases):
            raise BenchError(f"the stress run printed no {name} at "
                             + ", ".join(f"boost {code} offsets {label}" for code, label in cases
                                         if (code, label) not in values))
        print_worst(name, values, direction)
    code, label = print_worst(JITTER_FIGURE, jitter, "high", ".2f")
    (folder / f"bathtub_boost_{code}_offset_{label}.png").replace(folder / "bathtub.png")


def main():
    folder = Folder.from_environment()
    allow(SIMULATORS)

    # BLOCK RUNS AT THE CORNER, AND AT THE FAR ENDS ALL BUT THE FRONT END'S AC
    done, failed_runs = params.corner_runs(folder, SIMULATORS)
    path, figures, failed = params.write_all(folder, done, dict(failed_runs))
    settled_or_one(path, failed)
    missing = {name: reason for name, reason in failed.items()
               if name not in COEFFICIENT_GROUPS and not name.startswith(("clock_", "clk_to_q_", "state_"))}
    if missing:
        raise SpiceError("block runs failed: " + "; ".join(f"{name}: {reason}" for name, reason in missing.items()))

    # TRAINING AT THE CORNER AT EVERY BOOST CODE
    binary = build(folder=folder.path / "model")
    runs, passing, _ = sweep(binary, path)

    # COEFFICIENTS: each stress run trains at the corner with its code and holds it, so the far
    # ends' AC is needed at the passing codes only
    params.far_end_ac(folder, done, failed_runs, passing, SIMULATORS)
    path, figures, failed = params.write_all(folder, done, failed_runs)
    settled_or_one(path, failed)
    if failed:
        raise SpiceError("block runs failed: " + "; ".join(f"{name}: {reason}" for name, reason in failed.items()))
    for name in ("clock_insertion_temp_coefficient", "clock_insertion_supply_coefficient",
                 "clk_to_q_temp_coefficient", "clk_to_q_supply_coefficient",
                 "summer_gain_temp_coefficient", "summer_gain_supply_coefficient",
                 "termination_temp_coefficient", "termination_supply_coefficient"):
        print(f"{name} = {figures[name]:.6g}")

    # STRESS RUN AND JITTER TOLERANCE ESTIMATE AT EVERY PASSING CODE
    judge(binary, path, runs, passing, folder.path)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, BenchError, budget.BudgetError, params.ParamsError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
