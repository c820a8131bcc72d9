import math

import pytest

from lestap import model
from lestap.logic import BenchError


# ARITHMETIC

@pytest.mark.parametrize("cursor, baseline, margin", [(100.0, -35.0, 25.0), (-35.0, 100.0, 25.0),
                                                      (-120.0, -35.0, 5.0), (35.0, -120.0, 5.0),
                                                      (140.0, -35.0, -15.0)])
def test_the_larger_level_and_the_allowance_take_from_the_reach(cursor, baseline, margin):
    assert model.threshold_reach_margin_mv(cursor, baseline, 30.0) == pytest.approx(margin)


def test_the_allowance_counts_once_and_in_full():
    assert model.threshold_reach_margin_mv(100.0, -35.0, 0.0) == pytest.approx(55.0)
    assert model.threshold_reach_margin_mv(100.0, -35.0, 20.0, reach_mv=200.0) == pytest.approx(80.0)


@pytest.mark.parametrize("cursor, baseline, allowance", [(None, -35.0, 30.0), (100.0, math.nan, 30.0),
                                                         (100.0, -35.0, None), (100.0, -35.0, -5.0)])
def test_a_missing_or_impossible_level_fails(cursor, baseline, allowance):
    with pytest.raises(BenchError):
        model.threshold_reach_margin_mv(cursor, baseline, allowance)


def test_the_levels_come_from_the_sweep_and_the_rest():
    cursor, baseline = model.reach_levels_mv({"sweep_h0_mv": 67.5, "vdc_summer_mv": 34.7})
    assert cursor == pytest.approx(100.3) and baseline == pytest.approx(-34.7)
    with pytest.raises(BenchError, match="sweep_h0_mv"):
        model.reach_levels_mv({"vdc_summer_mv": 34.7})


# REPORT

RUNS = {5: {"sweep_h0_mv": 50.0, "vdc_summer_mv": 40.0}, 7: {"sweep_h0_mv": 70.0, "vdc_summer_mv": 40.0}}


def test_each_code_and_the_chosen_one_are_printed(capsys):
    assert model.report_threshold_reach(RUNS, [5, 7], 5, allowance_mv=30.0) == pytest.approx(65.0)
    text = capsys.readouterr().out
    assert "threshold_reach_margin_mv_boost_5 = 65.00" in text
    assert "threshold_reach_margin_mv_boost_7 = 25.00" in text
    assert "threshold_reach_margin_mv = 65.00" in text


@pytest.mark.parametrize("codes", [[5, 7], [7, 5]])
def test_without_a_choice_the_least_margin_is_printed(capsys, codes):
    assert model.report_threshold_reach(RUNS, codes, allowance_mv=30.0) == pytest.approx(25.0)
    assert "threshold_reach_boost = 7" in capsys.readouterr().out


def test_no_code_or_a_chosen_code_left_out_fails():
    with pytest.raises(BenchError):
        model.report_threshold_reach(RUNS, [], allowance_mv=30.0)
    with pytest.raises(BenchError):
        model.report_threshold_reach(RUNS, [7], 5, allowance_mv=30.0)


# ALLOWANCE

def configuration(tmp_path, row):
    path = tmp_path / "lestap.toml"
    path.write_text('[[spec]]\nname = "bias_settling"\nmax = 8\n\n[[spec]]\n' + row)
    return path


def test_the_allowance_is_the_rows_limit(tmp_path):
    row = 'name = "sampler_th_offset"\nmin = -38\nmax = 38\n'
    assert model.threshold_allowance_mv(configuration(tmp_path, row)) == 38.0


def test_the_projects_row_gives_an_allowance():
    assert 0 < model.threshold_allowance_mv() < model.THRESHOLD_REACH_MV


@pytest.mark.parametrize("row", ['name = "sampler_th_offset"\nmax = 38\n',
                                 'name = "sampler_th_offset"\nmin = -30\nmax = 38\n',
                                 'name = "sampler_offset"\nmin = -38\nmax = 38\n',
                                 'name = "sampler_th_offset"\nmin = -38\nmax = "38"x\n'])
def test_a_row_that_gives_no_single_allowance_fails(tmp_path, row):
    with pytest.raises(BenchError):
        model.threshold_allowance_mv(configuration(tmp_path, row))


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(BenchError):
        model.threshold_allowance_mv(tmp_path / "none.toml")
