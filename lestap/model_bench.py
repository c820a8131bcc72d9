"""Model bench: block runs at the corner and at the far ends of temperature and supply, the
logic trained on the model, the front end's AC at the far ends at the trained boost code, the
2,000,000-bit stress run and the jitter tolerance estimate."""

import sys

from lestap import budget, params
from lestap.lane import train
from lestap.logic import DATA_STATE, BenchError, build, run_model
from lestap.model import stress
from lestap.spice import Folder, SpiceError, allow, setting

STRESS_FIGURES = ("stress_bits", "stress_errors", "stress_logic_errors", "stress_unlocked_words", "stress_locked",
                  "stress_rebuilds", "ui_per_second")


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

    # TRAINING AT THE CORNER CHOOSES THE BOOST CODE
    binary = build(folder=folder.path / "model")
    boost, trained = train(binary, path)

    # COEFFICIENTS: the stress run trains at the corner with this boost code and holds it, so
    # the far ends' AC is needed at this code only
    params.far_end_ac(folder, done, failed_runs, [boost], SIMULATORS)
    path, figures, failed = params.write_all(folder, done, failed_runs)
    settled_or_one(path, failed)
    if failed:
        raise SpiceError("block runs failed: " + "; ".join(f"{name}: {reason}" for name, reason in failed.items()))
    for name in ("clock_insertion_temp_coefficient", "clock_insertion_supply_coefficient",
                 "clk_to_q_temp_coefficient", "clk_to_q_supply_coefficient",
                 "summer_gain_temp_coefficient", "summer_gain_supply_coefficient",
                 "termination_temp_coefficient", "termination_supply_coefficient"):
        print(f"{name} = {figures[name]:.6g}")

    # THE STRESS RUN FROM THE TRAINED STATE
    result, coefficients = stress(binary, path, reference_celsius=float(setting("SIGNOFF_TEMP")), boost=boost)
    print("\n".join(coefficients))
    print(f"boost_code = {boost}")
    for name in STRESS_FIGURES:
        if name in result:
            print(f"{name} = {result[name]:g}")

    # JITTER TOLERANCE ESTIMATE WITH THE LOOP'S LAG
    latency, _ = run_model(binary, {"params": path, "boost": boost, "data_state": DATA_STATE, "latency": 1},
                           required=("loop_latency_words", "done"))
    parameters = params.read_parameters(path)
    pulse = budget.pulse_from_parameters(parameters, boost)
    tap_gain = float(parameters["tap.gain"][0])
    taps = {int(trained[f"mean_position_{tap}"]): trained[f"mean_weight_{tap}"] * tap_gain for tap in "ab"}
    estimate = budget.report(pulse, taps, float(parameters["sampler.offset"][0]), latency["loop_latency_words"],
                             plot=folder.path / "bathtub.png")
    print(f"jtol_log10_ber = {estimate['ber_sj_log10']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, BenchError, budget.BudgetError, params.ParamsError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
