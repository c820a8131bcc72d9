import stat

import pytest

from lestap import logic
from lestap.logic import BenchError, Case


GOOD = """vdc_summer_mv = 99.216
assertion: data interpolator: code 3 to 5 in one word
status = 0
trained = 1
coefficient ctle.5.gain.temp = -0.0005
done = 1
"""


def test_figures_are_read():
    figures, notes = logic.parse_figures(GOOD, required=("status", "done"))
    assert figures["vdc_summer_mv"] == pytest.approx(99.216)
    assert figures["trained"] == 1
    assert len(notes) == 2


@pytest.mark.parametrize("line", ["failures = many", "failures = 1.2.3", "fail ures = 3", "status = "])
def test_garbled_line_fails(line):
    with pytest.raises(BenchError):
        logic.parse_figures(GOOD + line + "\n")


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="prbs_errors"):
        logic.parse_figures(GOOD, required=("done", "prbs_errors"))


def fake_binary(tmp_path, text, status=0):
    script = tmp_path / "model"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}END\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


def test_run_without_done_fails(tmp_path):
    with pytest.raises(BenchError, match="done"):
        logic.run_model(fake_binary(tmp_path, "status = 0\n"), {})


def test_crashed_run_fails(tmp_path):
    with pytest.raises(BenchError, match="exit 3"):
        logic.run_model(fake_binary(tmp_path, GOOD, status=3), {})


def trained(**changes):
    figures = {"status": 0, "state": 12, "trained": 1, "locked": 1, "prbs_errors": 0, "model_bit_errors": 0,
               "assertion_failures": 0,
               "final_weight_a": -7, "final_weight_b": -5, "model_position_a": 2, "model_position_b": 3,
               "model_weight_a": -7.0, "model_weight_b": -5.0, "residual_a_mv": 0.5, "residual_b_mv": -0.4,
               "threshold_step_mv": 6.0, "vdc_summer_mv": 100.0}
    for k in logic.PULSE_POSITIONS:
        figures[f"pulse_h{k}_mv"] = figures[f"sweep_h{k}_mv"] = 1.0
        figures[f"pulse_h{k}_found"] = 1
    figures.update(changes)
    return figures


def checked(case, figures):
    case.figures = figures
    logic.check(case)
    return case.reasons


def test_clean_training_passes():
    assert checked(Case("nominal", {}, residuals=True), trained()) == []


@pytest.mark.parametrize("changes, reason", [
    ({"prbs_errors": 2}, "2 PRBS errors"),
    ({"model_bit_errors": 3}, "3 decisions differ"),
    ({"status": 3, "trained": 0}, "status 3"),
    ({"locked": 0}, "no PRBS lock"),
    ({"assertion_failures": 1}, "assertion"),
    ({"residual_b_mv": -2.6}, "residual b -2.60"),
    ({"residual_a_mv": 2.6}, "residual a +2.60"),
    ({"pulse_h2_mv": 4.1}, "k = 2 reads +4.10 mV"),
    ({"pulse_hm1_mv": -2.1}, "k = m1 reads -2.10 mV"),
])
def test_training_misses_are_named(changes, reason):
    reasons = checked(Case("nominal", {}, residuals=True), trained(**changes))
    assert len(reasons) == 1 and reason in reasons[0]


def test_level_beyond_the_dac_needs_no_crossing():
    # -100 mV baseline and h1 = -45 mV put the level at -190 mV, beyond 31 codes of 6 mV
    beyond = trained(pulse_h1_found=0, pulse_h1_mv=0.0, sweep_h1_mv=-45.0)
    assert checked(Case("nominal", {}), beyond) == []
    inside = trained(pulse_h1_found=0, pulse_h1_mv=0.0, sweep_h1_mv=-30.0)
    assert "no crossing" in checked(Case("nominal", {}), inside)[0]
    found = trained(pulse_h1_found=1, pulse_h1_mv=-45.0, sweep_h1_mv=-45.0)
    assert "has a crossing" in checked(Case("nominal", {}), found)[0]


def test_missing_pulse_read_out_is_a_miss():
    figures = trained()
    del figures["sweep_h5_mv"]
    assert checked(Case("nominal", {}), figures) == ["no pulse read-out at k = 5"]


def test_failure_case_needs_status_and_zero_taps():
    case = Case("no_signal", {}, expect="fail_with_zero_taps", status=logic.NO_SIGNAL)
    assert checked(case, trained())[0] == "training did not fail"
    case = Case("no_signal", {}, expect="fail_with_zero_taps", status=logic.NO_SIGNAL)
    assert "status 5" in checked(case, trained(status=5, trained=0, final_weight_a=0, final_weight_b=0))[0]
    case = Case("no_signal", {}, expect="fail_with_zero_taps", status=logic.NO_SIGNAL)
    assert "taps left at -7 and -5" in checked(case, trained(status=1, trained=0))[0]
    case = Case("no_signal", {}, expect="fail_with_zero_taps", status=logic.NO_SIGNAL)
    assert checked(case, trained(status=1, trained=0, final_weight_a=0, final_weight_b=0)) == []


@pytest.mark.parametrize("odd", [0, 2])
def test_group_flags_the_odd_start_in_any_order(odd):
    members = []
    for index in range(3):
        case = Case(f"start_{index}", {}, group="+0ppm")
        case.figures = trained(model_weight_a=-7.0 + (8 if index == odd else 0))
        members.append(case)
    logic.check_groups(members)
    assert [bool(case.reasons) for case in members] == [index == odd for index in range(3)]


def test_group_flags_other_positions():
    members = []
    for index in range(3):
        case = Case(f"start_{index}", {}, group="-200ppm")
        case.figures = trained(model_position_b=4 if index == 1 else 3)
        members.append(case)
    logic.check_groups(members)
    assert "taps at 2 and 4" in members[1].reasons[0]
    assert not members[0].reasons and not members[2].reasons


def test_every_case_counts():
    names = [case.name for case in logic.cases()]
    assert len(names) == len(set(names))
    assert len([name for name in names if name.startswith("start_")]) == 24
    assert len([case for case in logic.cases(all_starts=True) if case.name.startswith("start_")]) == 192
    assert {"vdc_120mv", "vdc_180mv", "window_0.45ui", "override_mission", "no_signal", "wrong_period"} <= set(names)


def test_the_start_cases_run_at_every_offset_on_both_parameter_files():
    cases = logic.cases()
    for prefix, parameters in (("", logic.PARAMETERS), ("ss_hot_", logic.SS_HOT)):
        starts = [case for case in cases if case.kind == "start" and case.name.startswith(prefix + "start_")]
        assert len(starts) == 24
        assert sorted({case.arguments["ppm"] for case in starts}) == [-200, 0, 200]
        assert {case.arguments.get("params", logic.PARAMETERS) for case in starts} == {parameters}
        assert len({case.group for case in starts}) == 3
    assert {case.arguments["boost"] for case in cases if case.name.startswith("ss_hot_start_")} == {7}
    assert len([case for case in cases if case.kind == "offset"]) == 18


@pytest.mark.parametrize("values", [[2, 2, 2], [2, 2]])
def test_the_deserialiser_latency_is_read_from_every_case(values):
    run = [Case(f"c{index}", {}, figures={"deser_words": value}) for index, value in enumerate(values)]
    assert logic.common_deser_words(run) == 2


@pytest.mark.parametrize("values", [[2, 1, 2], [1, 2], []])
def test_cases_that_disagree_on_the_latency_or_print_none_fail(values):
    run = [Case(f"c{index}", {}, figures={"deser_words": value}) for index, value in enumerate(values)]
    run.append(Case("crashed", {}))
    with pytest.raises(BenchError):
        logic.common_deser_words(run)


def test_wide_windows_train_at_every_offset_and_the_widest_fails():
    cases = {case.name: case for case in logic.cases()}
    for window in ("1.0", "1.2"):
        for ppm in ("+0", "+200", "-200"):
            case = cases[f"window_{window}ui_{ppm}ppm"]
            assert case.expect == "train" and case.residuals
            assert case.arguments["ppm"] == int(ppm) and case.arguments["window"] == float(window)
    assert cases["window_2.2ui"].status == logic.WIDE_WINDOW
    assert cases["cursor_beyond_dac"].status == logic.NO_CURSOR
    assert cases["post_cursor_beyond_dac"].status == logic.NO_POST_CURSOR


def test_the_ss_hot_case_runs_on_its_own_parameter_file():
    case = {case.name: case for case in logic.cases()}["cursor_beyond_dac_ss_hot"]
    assert case.arguments["params"] == logic.SS_HOT and logic.SS_HOT.is_file()
    assert case.arguments["boost"] == 7 and case.status == logic.NO_CURSOR
    assert "146d058" in logic.SS_HOT.read_text().splitlines()[0]


# LATCH OFFSETS

def referenced(reference, changes, arguments=None):
    zero = Case("zero", {}, figures=trained(model_threshold=10.0))
    case = Case("offset", arguments or {}, reference=reference, figures=trained(**{"model_threshold": 10.0, **changes}))
    logic.check_references([zero, case])
    return case.reasons


def test_an_offset_case_keeps_its_references_taps_and_threshold():
    assert referenced("zero", {"model_weight_a": -4.5, "model_threshold": 12.5}) == []


def test_the_taps_may_swap_names():
    swapped = {"model_position_a": 3, "model_weight_a": -5.0, "model_position_b": 2, "model_weight_b": -7.0}
    assert referenced("zero", swapped) == []


@pytest.mark.parametrize("changes, reason", [
    ({"model_weight_a": -10.5}, "weight at k = 2"),
    ({"model_weight_b": -1.5}, "weight at k = 3"),
    ({"model_position_b": 4}, "taps at [2, 4]"),
    ({"model_threshold": 13.5}, "threshold +13.5"),
    ({"model_threshold": 6.5}, "threshold +6.5"),
])
def test_an_offset_case_off_its_reference_is_named(changes, reason):
    assert any(reason in text for text in referenced("zero", changes))


@pytest.mark.parametrize("offset, threshold, passes", [(0.03, 5.0, True), (-0.03, 15.0, True),
                                                       (0.03, 15.0, False), (-0.03, 5.0, False),
                                                       (0.03, 10.0, False)])
def test_the_error_latchs_offset_moves_the_threshold_by_its_codes(offset, threshold, passes):
    # 30 mV is 5 codes of 6 mV: the threshold follows the offset downwards
    reasons = referenced("zero", {"model_threshold": threshold}, {"offset_error": offset})
    assert (reasons == []) == passes


def test_a_missing_or_failed_reference_fails_the_case():
    assert "no zero-offset case" in referenced("nothing", {})[0]
    zero = Case("zero", {}, figures=trained(), reasons=["training did not fail"])
    case = Case("offset", {}, reference="zero", figures=trained())
    logic.check_references([zero, case])
    assert "failed" in case.reasons[0]


def test_every_latch_is_offset_both_ways_at_both_parameter_files():
    cases = {case.name: case for case in logic.cases()}
    for prefix, reference in (("", "prbs_0ppm"), ("ss_hot_", "ss_hot")):
        for latch in ("data", "error", "edge"):
            for label in ("+3sigma", "-3sigma"):
                case = cases[f"{prefix}offset_{latch}_{label}"]
                assert case.reference == reference and case.expect == "train"
                values = [value for name, value in case.arguments.items() if name.startswith("offset_")]
                size = logic.ERROR_OFFSET if latch == "error" else logic.DATA_OFFSET
                assert values and all(value == (size if label == "+3sigma" else -size) for value in values)
        assert cases[f"{prefix}offset_data_opposite"].arguments["offset_odd"] == -logic.DATA_OFFSET
    assert cases["ss_hot"].arguments["params"] == logic.SS_HOT and cases["ss_hot"].arguments["boost"] == 7


def test_listed_misses_name_cases_and_stay_out_of_the_failures():
    names = {case.name for case in logic.cases()}
    assert set(logic.MISSES) <= names
    cases = [Case("plain", {}, reasons=["no PRBS lock after training"]),
             Case("listed", {}, miss="known cause", reasons=["training ended in status 4"]),
             Case("recovered", {}, miss="known cause")]
    failures, misses = logic.split_misses(cases)
    assert [case.name for case in failures] == ["plain"]
    assert [case.name for case in misses] == ["listed"]
    assert logic.verdict(cases[1]).startswith("case listed: MISS, listed: known cause")
    assert "listed as a miss" in logic.verdict(cases[2])


@pytest.mark.parametrize("text", ["", "reset_unknown = x\n", "reset_unknown = 1\nreset_unknown = 0\n"])
def test_reset_count_must_be_one_number(text):
    with pytest.raises(BenchError):
        logic.reset_count(text)


def test_reset_count_is_read():
    assert logic.reset_count("VCD info\nreset_unknown = 3\n") == 3


# START SWEEP

def test_latch_offsets_are_read_in_millivolts():
    assert logic.latch_offset("6.98") == (6.98, 6.98)
    assert logic.latch_offset("-6.98/2") == (-6.98, 2.0)
    assert logic.latch_offset("2/-6.98") == (2.0, -6.98)


@pytest.mark.parametrize("text", ["", "x", "1/2/3", "1/", "6.98mV"])
def test_garbled_latch_offset_fails(text):
    with pytest.raises(BenchError):
        logic.latch_offset(text)


def test_sweep_runs_every_start_at_each_code_and_offset(tmp_path):
    parameters = tmp_path / "params.txt"
    parameters.write_text("ui 1e-10\n")
    run = logic.sweep_cases(parameters, [6, 7], [(0.0, 0.0), (6.98, -6.98)])
    assert len(run) == 2 * 2 * 64 and len({case.name for case in run}) == len(run)
    case = next(case for case in run if case.name == "boost_7_+0ppm_+6.98/-6.98mV_start_5")
    assert case.arguments["boost"] == 7 and case.arguments["start"] == "5.0000"
    assert float(case.arguments["offset_even"]) == pytest.approx(0.00698)
    assert float(case.arguments["offset_odd"]) == pytest.approx(-0.00698)
    assert case.arguments["params"] == parameters and case.expect == "train"
    assert float(case.arguments["ppm"]) == 0 and "deser_words" not in case.arguments
    assert case.arguments["mode"] == "eye"
    assert len({case.group for case in run}) == 4


def test_sweep_runs_each_frequency_offset_with_the_latency_asked(tmp_path):
    parameters = tmp_path / "params.txt"
    parameters.write_text("ui 1e-10\n")
    run = logic.sweep_cases(parameters, [7], starts=range(3), ppms=[200, -200], deser_words=1)
    assert [case.name for case in run] == [f"boost_7_{ppm}ppm_+0mV_start_{start}"
                                           for ppm in ("+200", "-200") for start in range(3)]
    assert [float(case.arguments["ppm"]) for case in run] == [200] * 3 + [-200] * 3
    assert not any("mode" in case.arguments for case in run)
    assert {case.arguments["deser_words"] for case in run} == {1}
    assert len({case.group for case in run}) == 2
    with pytest.raises(BenchError):
        logic.sweep_cases(parameters, [7], ppms=[])
    with pytest.raises(BenchError):
        logic.sweep_cases(parameters, [7], deser_words=-1)


@pytest.mark.parametrize("boosts, offsets, starts", [([], [(0.0, 0.0)], [0]), ([8], [(0.0, 0.0)], [0]),
                                                  ([-1], [(0.0, 0.0)], [0]), ([7], [], [0]),
                                                  ([7], [(0.0, 0.0)], [])])
def test_sweep_needs_real_codes_offsets_and_starts(tmp_path, boosts, offsets, starts):
    parameters = tmp_path / "params.txt"
    parameters.write_text("ui 1e-10\n")
    with pytest.raises(BenchError):
        logic.sweep_cases(parameters, boosts, offsets, starts)


def test_sweep_needs_its_parameter_file(tmp_path):
    with pytest.raises(BenchError, match="no parameter file"):
        logic.sweep_cases(tmp_path / "missing.txt", [7])


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_sweep_table_names_each_miss(tmp_path, order):
    parameters = tmp_path / "params.txt"
    parameters.write_text("ui 1e-10\n")
    run = logic.sweep_cases(parameters, [7], starts=range(4))
    run[0].figures = {"status": 0, "trained": 1, "trained_eye_mv": 101.0}
    run[1].figures = {"status": 4, "trained": 0}
    run[1].reasons = ["training ended in status 4 (state 13)"]
    run[2].figures = {"status": 0, "trained": 1, "trained_eye_mv": 97.5}
    run[2].reasons = ["taps at 2 and 4, most of its group at 2 and 3"]
    run[3].reasons = ["run failed: timed out"]
    lines = logic.sweep_table([run[index] for index in order])
    assert len(lines) == 1
    assert lines[0].startswith("sweep boost_7_+0ppm_+0mV: 2 of 4 trained, eyes 97.5 to 101.0 mV, 3 missed: ")
    for miss in ("1 (status 4)", "2 (taps at 2 and 4, most of its group at 2 and 3)", "3 (no run)"):
        assert miss in lines[0]


# WINDOW PLACEMENT

# Data offset after the edge, state and status for each '1' window in codes: half the window
# inside the scan, 8 codes past the first offset where the bit after the cursor reads '0' (the
# scan's first step at 10 codes, when it reads '0' there already) or halfway to 32, never before
# 16 codes, and status 4 where it never stops
PLACED = {20: (10, 6, 0), 28: (14, 6, 0), 36: (18, 6, 0), 40: (18, 6, 0), 45: (21, 6, 0), 50: (25, 6, 0),
          56: (28, 6, 0), 63: (31, 6, 0), 64: (31, 13, 4), 70: (31, 13, 4)}


def placed(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("window_"):
            name, values = line.split(" = ")
            found[int(name.split("_")[1])] = tuple(int(value) for value in values.split())
    return found


def test_window_lines_are_read():
    assert placed("window_45 = 21 6 0\nVCD info\nwindow_70 = 31 13 4\n") == {45: (21, 6, 0), 70: (31, 13, 4)}


def test_sequencer_places_the_sample_clear_of_the_second_one(tmp_path):
    import subprocess
    binary = tmp_path / "window.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "rtl/popcount.sv", "rtl/sequencer.sv",
                    "verif/window_tb.sv"], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True, timeout=120)
    assert placed(result.stdout) == PLACED


# SIGNAL DETECTOR

OFFSETS_MV = ("-90.00", "-45.00", "-41.65", "-12.00", "+0.00", "+12.00", "+41.65", "+45.00", "+90.00")


def detected(text):
    found = {}
    for line in text.splitlines():
        if line.startswith(("signal_", "idle_")):
            name, values = line.split(" = ")
            found[name] = tuple(int(value) for value in values.split())
    return found


def test_detector_lines_are_read():
    assert detected("signal_-45.00mV = 2 0 246\nVCD info\nidle_+0.00mV = 13 1 2049\n") == {
        "signal_-45.00mV": (2, 0, 246), "idle_+0.00mV": (13, 1, 2049)}


def test_sequencer_tells_signal_from_an_idle_line_whatever_the_error_latchs_offset(tmp_path):
    # Pulses go on to SCAN well inside the 2048-word time-out, an idle line ends in NO_SIGNAL
    # only at the time-out.
    import subprocess
    binary = tmp_path / "signal.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "rtl/popcount.sv", "rtl/sequencer.sv",
                    "verif/signal_tb.sv"], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True, timeout=120)
    found = detected(result.stdout)
    assert len(found) == 2 * len(OFFSETS_MV)
    for offset in OFFSETS_MV:
        state, status, words = found[f"signal_{offset}mV"]
        assert (state, status) == (2, 0) and words < 512
        assert found[f"idle_{offset}mV"] == (13, logic.NO_SIGNAL, 2049)


def test_no_signal_fails_with_the_error_latch_offset_either_way():
    cases = {case.name: case for case in logic.cases()}
    for label, sign in (("+3sigma", 1), ("-3sigma", -1)):
        case = cases[f"no_signal_offset_error_{label}"]
        assert case.arguments["signal"] == 0 and case.arguments["offset_error"] == sign * logic.ERROR_OFFSET
        assert case.expect == "fail_with_zero_taps" and case.status == logic.NO_SIGNAL
    assert "ss_hot_offset_error_-3sigma" not in logic.MISSES
