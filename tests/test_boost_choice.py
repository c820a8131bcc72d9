import pytest

from lestap import lane, logic, model
from lestap.logic import BenchError


def run(eye, weight_a=-7.0, weight_b=-5.0, status=0):
    return {"status": status, "trained": int(status == 0), "trained_eye_mv": eye, "pulse_h1_mv": -20.0,
            "mean_weight_a": weight_a, "mean_weight_b": weight_b}


@pytest.mark.parametrize("order", [(5, 7), (7, 5)])
def test_the_larger_eye_wins_in_either_order(order):
    runs = {order[0]: run(120.0), order[1]: run(150.0)}
    assert model.best_boost(runs) == order[1]


@pytest.mark.parametrize("saturated", [(31.0, -5.0), (-5.0, -31.0), (30.5, 2.0), (-2.0, -30.5)])
@pytest.mark.parametrize("order", [(6, 7), (7, 6)])
def test_a_tap_at_full_scale_is_refused_in_either_order(saturated, order):
    refused, kept = order
    runs = {refused: run(190.0, *saturated), kept: run(140.0, -30.4, 30.4)}
    assert model.best_boost(runs) == kept


def test_a_failed_code_is_passed_over():
    runs = {3: run(0.0, 0.0, 0.0, status=4), 4: run(110.0)}
    assert model.best_boost(runs) == 4


def test_no_usable_code_fails():
    with pytest.raises(BenchError, match="no boost code"):
        model.best_boost({6: run(180.0, -31.0, -4.0), 7: run(0.0, 0.0, 0.0, status=11)})


@pytest.mark.parametrize("missing", ["mean_weight_b", "trained", "trained_eye_mv"])
def test_a_garbled_run_fails(missing):
    runs = {5: run(120.0), 6: run(130.0)}
    del runs[6][missing]
    with pytest.raises(BenchError):
        model.best_boost(runs)


def test_train_prints_every_status_and_the_choice_as_figures(monkeypatch, capsys):
    runs = {0: run(0.0, 0.0, 0.0, status=2), 1: run(60.0), 2: run(110.0), 3: run(175.0, -31.0, -3.0),
            4: run(0.0, 0.0, 0.0, status=11)}
    monkeypatch.setattr(lane, "boost_sweep", lambda binary, parameters, start: runs)
    boost, figures = lane.train("binary", "parameters")
    assert boost == 2 and figures is runs[2]
    printed, _ = logic.parse_figures(capsys.readouterr().out, required=("boost_chosen",))
    assert printed["boost_chosen"] == 2
    assert {code: printed[f"boost_status_{code}"] for code in runs} == {0: 2, 1: 0, 2: 0, 3: 0, 4: 11}
