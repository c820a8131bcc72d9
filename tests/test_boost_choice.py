import numpy as np
import pytest

from lestap import lane, logic, measure, model
from lestap.logic import BenchError


def run(eye, weight_a=-7.0, weight_b=-5.0, status=0, residual_a=0.4, residual_b=-0.6):
    return {"status": status, "trained": int(status == 0), "trained_eye_mv": eye, "pulse_h1_mv": -20.0,
            "mean_weight_a": weight_a, "mean_weight_b": weight_b,
            "residual_a_mv": residual_a, "residual_b_mv": residual_b, "sweep_h0_mv": 60.0 + eye / 10,
            "vdc_summer_mv": 40.0}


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


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_an_eye_below_the_eye_height_row_is_refused_in_either_order(order):
    refused, kept = order
    runs = {refused: run(49.9), kept: run(50.0)}
    assert model.passing_codes(runs) == [kept]
    assert model.passing_codes(runs, floor=40.0) == [1, 2]
    with pytest.raises(BenchError, match="no boost code"):
        model.passing_codes(runs, floor=60.0)


def test_the_eye_floor_is_the_eye_height_row(tmp_path):
    assert model.eye_floor_mv() == 50.0
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "eye_width"\nmin = 0.45\n')
    with pytest.raises(BenchError):
        model.eye_floor_mv(path)
    path.write_text('[[spec]\nname = "eye_height"\n')
    with pytest.raises(BenchError):
        model.eye_floor_mv(path)
    with pytest.raises(BenchError):
        model.eye_floor_mv(tmp_path / "missing.toml")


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
    # the threshold DAC's reach at every trained code, and at the chosen one: cursor 2 h0 - V_DC
    allowance = model.threshold_allowance_mv()
    for code, eye in ((1, 60.0), (2, 110.0), (3, 175.0)):
        assert printed[f"threshold_reach_margin_mv_boost_{code}"] == pytest.approx(155.0 - allowance - (80.0 + eye / 5))
    assert "threshold_reach_margin_mv_boost_4" not in printed
    assert printed["threshold_reach_margin_mv"] == printed["threshold_reach_margin_mv_boost_2"]


@pytest.mark.parametrize("residuals", [(1.6, 0.0), (0.0, -1.6), (-2.0, 1.0), (0.2, 4.7)])
@pytest.mark.parametrize("order", [(4, 5), (5, 4)])
def test_a_residual_beyond_the_target_is_refused_in_either_order(residuals, order):
    refused, kept = order
    runs = {refused: run(200.0, 20.0, 4.0, 0, *residuals), kept: run(190.0, 19.0, 4.0, 0, 1.5, -1.5)}
    assert model.best_boost(runs) == kept


@pytest.mark.parametrize("missing", ["residual_a_mv", "residual_b_mv"])
def test_a_trained_run_without_residuals_fails(missing):
    runs = {4: run(150.0), 5: run(160.0)}
    del runs[5][missing]
    with pytest.raises(BenchError):
        model.best_boost(runs)


# RESIDUALS OF THE FROZEN MODEL

def fake_wave(pulse, rows=model.RESIDUAL_BITS, garble=False):
    """A model whose summer at the data instant is a known linear pulse response, in volts."""
    def wave(binary, parameters, boost, code, tap_a, tap_b, first, bits, samples="", waveform="", step=1e-12):
        sent = measure.prbs7(bits)
        signed = 2.0 * sent - 1.0
        value = np.zeros(bits)
        for k, h in pulse.items():
            value += h * np.roll(signed, k)
        with open(samples, "w") as handle:
            for index in range(rows):
                handle.write(f"{index} {sent[index]} {value[index]:.6e} {int(value[index] > 0)}\n")
            if garble:
                handle.write("12 1 nan-ish 1\n")
        return 0.1
    return wave


TRAINED = {"mean_code": 12.0, "mean_position_a": 3, "mean_weight_a": 9.0, "mean_position_b": 2,
           "mean_weight_b": -4.0, "mean_threshold": 10.0}


def test_frozen_residuals_read_each_tapped_position(monkeypatch):
    pulse = {0: 0.140, 1: -0.020, 2: 0.0021, 3: -0.0009, 4: 0.0005}
    monkeypatch.setattr(model, "wave", fake_wave(pulse))
    residual_a, residual_b = model.frozen_residuals("binary", "parameters", 4, TRAINED)
    assert residual_a == pytest.approx(-0.9, abs=0.01)
    assert residual_b == pytest.approx(2.1, abs=0.01)


@pytest.mark.parametrize("rows, garble", [(model.RESIDUAL_BITS - 10, False), (model.RESIDUAL_BITS, True)])
def test_frozen_residuals_fail_on_short_or_garbled_samples(monkeypatch, rows, garble):
    monkeypatch.setattr(model, "wave", fake_wave({0: 0.1}, rows, garble))
    with pytest.raises(BenchError):
        model.frozen_residuals("binary", "parameters", 4, TRAINED)
