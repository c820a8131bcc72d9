import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossed"

spec = importlib.util.spec_from_file_location("crossed_corners", ROOT / "tools" / "crossed_corners.py")
crossed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossed)

SETTLING = dict(name="tap_settling", figure="taps.min_settled_pct", min=90, unit="%")
TAP_RANGE = dict(name="tap_range", figure="tapdac.full_scale_mv", min=23, unit="mV")
TAP_STEP = dict(name="tap_step", figure="tapdac.max_step_mv", max=1.5, unit="mV")
OFFSET = dict(name="sampler_offset", figure="sampler.offset_mv", min=-10, max=10, unit="mV")


def verdicts(case, rows):
    text = (CASES / case).read_text()
    names = {row["figure"].partition(".")[2] for row in rows}
    figures, problems = crossed.parse_figures(text, names)
    return crossed.judge(figures, problems, rows)


# PARSING

def test_figures_read_with_their_values():
    figures, problems = crossed.parse_figures((CASES / "taps_settled.log").read_text(), {"min_settled_pct"})
    assert problems == []
    assert figures["min_settled_pct"] == [96.4]
    assert figures["settled_k2_even_pct"] == [97.1]
    assert figures["wrong_bits"] == [0.0]


def test_settled_log_passes():
    [verdict] = verdicts("taps_settled.log", [SETTLING])
    assert verdict["passed"]
    assert verdict["value"] == pytest.approx(96.4)


def test_missing_figure_fails():
    [verdict] = verdicts("taps_missing.log", [SETTLING])
    assert not verdict["passed"]
    assert verdict["value"] is None
    assert "not printed" in verdict["note"]


def test_garbled_line_fails():
    [verdict] = verdicts("taps_garbled.log", [SETTLING])
    assert not verdict["passed"]
    assert "unparsed" in verdict["note"]


def test_garbled_line_fails_the_other_rows_too():
    text = "full_scale_mv = 2.69e+01\nmax_step_mv = 0.8.8\n"
    figures, problems = crossed.parse_figures(text, {"full_scale_mv", "max_step_mv"})
    results = crossed.judge(figures, problems, [TAP_RANGE, TAP_STEP])
    assert [result["passed"] for result in results] == [False, False]


# WORST OF SEVERAL VALUES

@pytest.mark.parametrize("case", ["tapdac_low_first.log", "tapdac_low_last.log"])
def test_smallest_full_scale_and_largest_step_picked(case):
    scale, step = verdicts(case, [TAP_RANGE, TAP_STEP])
    assert scale["value"] == pytest.approx(22.1)
    assert not scale["passed"]
    assert step["value"] == pytest.approx(1.62)
    assert not step["passed"]


@pytest.mark.parametrize("case", ["sampler_negative_first.log", "sampler_negative_last.log"])
def test_two_sided_limit_picks_the_value_outside(case):
    [verdict] = verdicts(case, [OFFSET])
    assert verdict["value"] == pytest.approx(-11.2)
    assert not verdict["passed"]


def test_value_on_the_limit_passes_and_just_outside_fails():
    assert crossed.judge({"offset_mv": [-10.0]}, [], [OFFSET])[0]["passed"]
    assert not crossed.judge({"offset_mv": [-10.001]}, [], [OFFSET])[0]["passed"]
    assert not crossed.judge({"offset_mv": [10.001]}, [], [OFFSET])[0]["passed"]
    assert crossed.margin(0.0, OFFSET) == 10.0


# ROWS FROM THE LIMITS FILE

def test_rows_held_at_every_corner_are_chosen():
    rows = crossed.load_rows(ROOT)
    interp = {(row["figure"], row.get("max")) for row in crossed.rows_for("interp", rows)}
    assert interp == {("interp.data_max_step_ps", 6.25), ("interp.data_reversals", 0),
                      ("interp.edge_max_step_ps", 6.25), ("interp.edge_reversals", 0)}
    assert {row["name"] for row in crossed.rows_for("op", rows)} == {"vce", "lv_stress"}
    assert crossed.rows_for("lane", rows) != []
    assert all(not row.get("corners") for row in crossed.rows_for("lane", rows))


def test_project_rows_judge_the_bias_bench():
    rows = crossed.rows_for("bias", crossed.load_rows(ROOT))
    assert {(row["figure"], row["max"], row["source"]) for row in rows} == {
        ("bias.settle_bare_ns", 8, "project"), ("bias.lv_peak_v", 1.32, "project")}


# HEADERS

def test_header_rewritten_for_ff_transistors_and_wcs_passives():
    text = crossed.rewrite_header((CASES / "header_ss_hot.spice").read_text(), "ff_wcs_cold", "deck")
    lines = text.splitlines()
    assert lines[0] == "* run at ff, 1.26 V, -20 C, res wcs, cap wcs, hbt bcs"
    assert ".lib /kit/models/cornerMOSlv.lib mos_ff" in lines
    assert ".lib /kit/models/cornerMOShv.lib mos_ff" in lines
    assert ".lib /kit/models/cornerRES.lib res_wcs" in lines
    assert ".lib /kit/models/cornerCAP.lib cap_wcs" in lines
    assert ".lib /kit/models/cornerHBT.lib hbt_bcs" in lines
    assert ".lib /kit/models/cornerDIO.lib dio_ff" in lines
    assert ".temp -20" in lines
    assert ".param vdd=1.26" in lines
    assert ".param vcc=2.625" in lines
    assert ".include cells.spice" in lines


def test_header_rewritten_for_ss_transistors_and_bcs_passives():
    text = crossed.rewrite_header((CASES / "header_ss_hot.spice").read_text(), "ss_bcs_hot", "command")
    lines = text.splitlines()
    assert lines[0] == "* ss_bcs_hot"
    assert ".lib /kit/models/cornerRES.lib res_bcs" in lines
    assert ".lib /kit/models/cornerHBT.lib hbt_wcs" in lines
    assert ".temp 110" in lines
    assert ".param vdd=1.14" in lines


def test_header_without_temperature_fails():
    with pytest.raises(crossed.CornerError, match="temp"):
        crossed.rewrite_header((CASES / "header_no_temp.spice").read_text(), "ss_cold", "deck")


# RUN STATUS

def test_simulator_error_voids_figures_that_meet_their_rows():
    rows = [dict(name="threshold_range", figure="thdac.full_scale_mv", min=155),
            dict(name="threshold_step", figure="thdac.max_step_mv", max=10)]
    results, error = crossed.verdicts_from_log("thdac", (CASES / "thdac_void.log").read_text(), {
        row["figure"]: [row] for row in rows}, None)
    assert "Transient op failed" in error
    assert [result["value"] for result in results] == pytest.approx([192.345, 6.273], abs=1e-3)
    assert not any(result["passed"] for result in results)


@pytest.mark.parametrize("status, passed", [("0\n", True), ("1\n", False), (None, False)])
def test_judged_again_only_with_a_clean_exit(tmp_path, status, passed):
    folder = tmp_path / "build" / "crossed" / "ss_cold" / "taps"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text((CASES / "taps_settled.log").read_text())
    if status is not None:
        (folder / "exit.status").write_text(status)
    rows = {"taps.min_settled_pct": [SETTLING]}
    result = crossed.judge_folder(tmp_path, "taps", "ss_cold", rows)
    assert [verdict["passed"] for verdict in result["verdicts"]] == [passed]
