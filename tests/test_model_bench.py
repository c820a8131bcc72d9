import math

import pytest

from lestap import logic, model, model_bench
from lestap.logic import BenchError


def run(eye, weight_a=-7.0, weight_b=-5.0, status=0, residual_a=0.4, residual_b=-0.6):
    return {"status": status, "trained": int(status == 0), "trained_eye_mv": eye,
            "mean_position_a": 2, "mean_weight_a": weight_a, "mean_position_b": 3, "mean_weight_b": weight_b,
            "residual_a_mv": residual_a, "residual_b_mv": residual_b, "sweep_h0_mv": 60.0, "vdc_summer_mv": 40.0}


# CODES THAT THE BOOST CHOICE MAY TAKE

def test_every_filter_leaves_its_code_out():
    runs = {0: run(0.0, 0.0, 0.0, status=2), 1: run(80.0), 2: run(120.0, 31.0, -2.0), 3: run(130.0),
            4: run(140.0, residual_a=1.6), 5: run(150.0, residual_b=-1.51), 6: run(0.0, 0.0, 0.0, status=7)}
    assert model.passing_codes(runs) == [1, 3]


@pytest.mark.parametrize("order", [(3, 5), (5, 3)])
def test_passing_codes_come_in_rising_order(order):
    runs = {order[0]: run(100.0), order[1]: run(90.0)}
    assert model.passing_codes(runs) == [3, 5]


def test_no_passing_code_fails_plainly():
    runs = {4: run(150.0, residual_a=2.0), 5: run(0.0, 0.0, 0.0, status=5), 6: run(170.0, -31.0, 2.0)}
    with pytest.raises(BenchError, match="no boost code"):
        model.passing_codes(runs)


# WORST OVER THE CODES

@pytest.mark.parametrize("order", [(3, 4), (4, 3)])
def test_the_larger_figure_is_worst_in_either_order(order):
    values = {order[0]: -14.96, order[1]: -7.34}
    assert model_bench.worst(values, "high") == (order[1], -7.34)


@pytest.mark.parametrize("order", [(3, 4), (4, 3)])
def test_the_smaller_figure_is_worst_in_either_order(order):
    values = {order[0]: 2_000_000, order[1]: 1_999_936}
    assert model_bench.worst(values, "low") == (order[1], 1_999_936)


def test_a_tie_goes_to_the_lower_code():
    assert model_bench.worst({5: 0, 3: 0, 4: 0}, "high") == (3, 0)


@pytest.mark.parametrize("values, direction", [({}, "high"), ({3: math.nan, 4: 0.0}, "high"),
                                               ({3: 1.0, 4: math.inf}, "low"), ({3: 1.0}, "largest")])
def test_no_worst_from_nothing_a_garbled_figure_or_an_unknown_direction(values, direction):
    with pytest.raises(BenchError):
        model_bench.worst(values, direction)


# STRESS AND JITTER AT EVERY PASSING CODE AND DATA LATCH OFFSET

def fake_runs(monkeypatch, stress_errors, jitter, failing=()):
    """stress_at and jitter_at give the figures listed for each code, or for each (code, label)
    where one is listed; a code in failing raises."""
    judged = []

    def pick(table, code, label):
        return table.get((code, label), table.get(code, 0))

    def stress_at(binary, path, code, label):
        judged.append((code, label))
        if code in failing:
            raise BenchError("training before the stress run ended in status 5")
        return {"stress_bits": 2_000_000 - 64 * code, "stress_errors": pick(stress_errors, code, label),
                "stress_logic_errors": 0, "stress_unlocked_words": 0, "stress_locked": 1}

    def jitter_at(binary, path, code, trained, plot, label):
        plot.write_bytes(label.encode())
        return pick(jitter, code, label)

    monkeypatch.setattr(model_bench, "stress_at", stress_at)
    monkeypatch.setattr(model_bench, "jitter_at", jitter_at)
    return judged


@pytest.mark.parametrize("codes", [(3, 5), (5, 3)])
def test_the_rows_print_the_worst_passing_code(monkeypatch, capsys, tmp_path, codes):
    runs = {code: run(100.0 + code) for code in range(8)}
    runs[4] = run(160.0, residual_a=1.56)
    errors = {codes[0]: 0, codes[1]: 3}
    jitter = {codes[0]: -7.34, codes[1]: -14.96}
    judged = fake_runs(monkeypatch, errors, jitter)
    model_bench.judge("binary", "params", runs, [3, 5], tmp_path)
    assert [code for code, _ in judged] == [3] * 4 + [5] * 4
    printed, _ = logic.parse_figures(capsys.readouterr().out, required=())
    assert printed["stress_errors"] == 3 and printed["stress_errors_worst_boost"] == codes[1]
    assert printed["jtol_log10_ber"] == -7.34 and printed["jtol_log10_ber_worst_boost"] == codes[0]
    assert printed["stress_bits"] == 2_000_000 - 64 * 5 and printed["stress_bits_worst_boost"] == 5
    assert (tmp_path / "bathtub.png").read_bytes() == b"zero"


@pytest.mark.parametrize("labels", [("plus", "minus"), ("minus", "plus")])
def test_the_worst_offset_case_of_a_code_gives_the_rows(monkeypatch, capsys, tmp_path, labels):
    worse, better = labels
    errors = {(5, worse): 7, (5, better): 2, (5, "opposite"): 4}
    jitter = {(3, worse): -9.5, (3, better): -11.0, (3, "zero"): -10.2, 5: -20.0}
    judged = fake_runs(monkeypatch, errors, jitter)
    model_bench.judge("binary", "params", {3: run(100.0), 5: run(110.0)}, [3, 5], tmp_path)
    assert sorted(judged) == sorted((code, label) for code in (3, 5) for label in model_bench.DATA_OFFSETS)
    printed, _ = logic.parse_figures(capsys.readouterr().out, required=())
    sign = 1 if worse == "plus" else -1
    assert printed["stress_errors"] == 7 and printed["stress_errors_worst_boost"] == 5
    assert printed["stress_errors_worst_offset_even_mv"] == printed["stress_errors_worst_offset_odd_mv"] == sign * 6.98
    assert printed["jtol_log10_ber"] == -9.5 and printed["jtol_log10_ber_worst_boost"] == 3
    assert printed["jtol_log10_ber_worst_offset_even_mv"] == sign * 6.98
    assert (tmp_path / "bathtub.png").read_bytes() == worse.encode()


def test_opposite_latches_are_stressed_and_a_tie_goes_to_zero_offset(monkeypatch, capsys, tmp_path):
    fake_runs(monkeypatch, {(3, "opposite"): 1}, {3: -20.0})
    model_bench.judge("binary", "params", {3: run(100.0)}, [3], tmp_path)
    printed, _ = logic.parse_figures(capsys.readouterr().out, required=())
    assert printed["stress_errors"] == 1
    assert (printed["stress_errors_worst_offset_even_mv"], printed["stress_errors_worst_offset_odd_mv"]) == (6.98, -6.98)
    assert printed["jtol_log10_ber_worst_offset_even_mv"] == 0


def test_the_stress_and_latency_runs_carry_the_data_offsets(monkeypatch, tmp_path):
    seen = []

    def run_model(binary, arguments, required=("done",)):
        seen.append(dict(arguments))
        raise BenchError("stop after the first run")

    monkeypatch.setattr(model, "run_model", run_model)
    monkeypatch.setattr(model_bench, "run_model", run_model)
    monkeypatch.setattr(model_bench, "setting", lambda name: "110")
    with pytest.raises(BenchError, match="stop"):
        model_bench.stress_at("binary", tmp_path / "params.txt", 7, "opposite")
    with pytest.raises(BenchError, match="stop"):
        model_bench.jitter_at("binary", tmp_path / "params.txt", 7, run(90.0), tmp_path / "bathtub.png", "minus")
    assert (float(seen[0]["offset_even"]), float(seen[0]["offset_odd"])) == (6.98e-3, -6.98e-3)
    assert seen[0]["mode"] == "stress" and seen[0]["boost"] == 7
    assert float(seen[1]["offset_even"]) == float(seen[1]["offset_odd"]) == -6.98e-3


def test_a_code_that_fails_leaves_the_rows_unprinted(monkeypatch, capsys, tmp_path):
    runs = {code: run(100.0) for code in (2, 3, 4)}
    judged = fake_runs(monkeypatch, {2: 0, 3: 0, 4: 0}, {2: -20.0, 3: -20.0, 4: -20.0}, failing=(3,))
    with pytest.raises(BenchError, match="boost 3"):
        model_bench.judge("binary", "params", runs, [2, 3, 4], tmp_path)
    assert sorted({code for code, _ in judged}) == [2, 3, 4]
    printed, _ = logic.parse_figures(capsys.readouterr().out, required=())
    assert "stress_errors" not in printed and "jtol_log10_ber" not in printed


def test_the_sweep_prints_each_code_and_the_choice(monkeypatch, capsys):
    runs = {0: run(0.0, 0.0, 0.0, status=2), 1: run(60.0), 2: run(110.0), 3: run(175.0, -31.0, -3.0),
            4: run(130.0, residual_b=1.7), 7: run(0.0, 0.0, 0.0, status=7)}
    monkeypatch.setattr(model_bench, "boost_sweep", lambda binary, parameters, start: runs)
    _, passing, boost = model_bench.sweep("binary", "parameters")
    assert passing == [1, 2] and boost == 2
    printed, _ = logic.parse_figures(capsys.readouterr().out, required=())
    assert printed["boost_code"] == printed["boost_chosen"] == 2 and printed["boost_codes_judged"] == 2
    assert {code: printed[f"boost_passing_{code}"] for code in runs} == {0: 0, 1: 1, 2: 1, 3: 0, 4: 0, 7: 0}
    assert printed["boost_status_7"] == 7
    # the threshold DAC's reach at each passing code: 155 - allowance - (2 x 60 - 40)
    allowance = model.threshold_allowance_mv()
    assert printed["threshold_reach_margin_mv_boost_1"] == pytest.approx(75.0 - allowance)
    assert "threshold_reach_margin_mv_boost_3" not in printed


def test_the_latency_run_starts_where_the_sweep_trained(monkeypatch, tmp_path):
    seen = []

    def run_model(binary, arguments, required=("done",)):
        seen.append(dict(arguments))
        raise BenchError("stop after the latency run")

    monkeypatch.setattr(model_bench, "run_model", run_model)
    with pytest.raises(BenchError, match="stop"):
        model_bench.jitter_at("binary", tmp_path / "params.txt", 6, run(90.0), tmp_path / "bathtub.png")
    assert seen[0]["latency"] == 1 and seen[0]["boost"] == 6
    assert float(seen[0]["start"]) == pytest.approx(model_bench.MODEL_START, abs=1e-4)
