import pytest

from lestap.op import GRID, RUNNING, bias_lines, extremes, read_stress, stress_lines, window
from lestap.spice import SpiceError


def npn(path, c, b, e):
    return (path, "npn13g2", {"c": c, "b": b, "e": e, "bn": "0"})


def mos(path, model, d, g, s, b):
    return (path, model, {"d": d, "g": g, "s": s, "b": b})


# TAILS

def test_tails_on_a_diode_line_and_behind_a_base_switch():
    devices = [
        npn("ref", "line", "line", "re"),
        npn("tail", "pair", "line", "te"),
        npn("pair", "out", "in", "pair"),
        npn("switched_ref", "line2", "refb", "r2"),
        mos("replica", "sg13_lv_pmos", "refb", "0", "line2", "vdd"),
        mos("feed", "sg13_lv_pmos", "base", "selb", "line2", "vdd"),
        mos("cut", "sg13_lv_nmos", "base", "selb", "0", "0"),
        npn("switched_tail", "tail", "base", "se"),
        npn("second_tail", "other", "line", "te2"),
    ]
    assert sorted(bias_lines(devices)) == ["second_tail", "switched_tail", "tail"]


def test_a_switch_two_steps_from_the_line_is_not_a_feed():
    devices = [
        npn("ref", "line", "line", "re"),
        mos("first", "sg13_lv_nmos", "middle", "g", "line", "0"),
        mos("second", "sg13_lv_nmos", "far", "g", "middle", "0"),
        npn("far_npn", "c", "far", "e"),
        npn("middle_npn", "c", "middle", "e"),
    ]
    assert bias_lines(devices) == ["middle_npn"]


# STRESS LINES

def test_stress_lines_over_a_window_index_every_vector_but_ground():
    devices = [npn("q", "c", "b", "0"), mos("m", "sg13_lv_nmos", "d", "g", "0", "0")]
    lines, order = stress_lines(devices, (0, 2999))
    assert lines[0] == "print vecmax(v(c)[0,2999]-0)"
    assert lines[1] == "print vecmin(v(c)[0,2999]-0)"
    assert lines[2] == "print vecmax(abs(v(d)[0,2999]-v(g)[0,2999]))"
    assert order[:3] == [("q", "vce"), ("q", "vce_min"), ("m", "lv")] and len(lines) == len(order) == 8
    assert stress_lines(devices)[0][0] == "print vecmax(v(c)-0)"


def test_window_counts_from_the_start_of_the_kept_waveforms():
    assert window(RUNNING, RUNNING + 3e-9) == (0, 3000)
    assert window(RUNNING + 4e-9, RUNNING + 7e-9 - GRID) == (4000, 6999)


def test_read_stress_in_order():
    log = "header\nvecmax(v(a)-v(b)) = 1.250000e+00\nnoise\nvecmin(v(a)-v(b)) = 2.0e-01\n"
    assert read_stress(log, 2) == [1.25, 0.2]


def test_read_stress_fails_on_a_garbled_line():
    with pytest.raises(SpiceError):
        read_stress("vecmax(v(a)-v(b)) = nan(x\n", 1)


def test_read_stress_fails_on_a_missing_line():
    with pytest.raises(SpiceError):
        read_stress("vecmax(v(a)-v(b)) = 1.0\n", 2)


# WORST OVER RUNS

ORDER = [("q1", "vce"), ("q1", "vce_min"), ("q2", "vce"), ("q2", "vce_min"), ("m1", "lv")]


def test_extremes_pick_each_worst_from_either_run():
    runs = {"low": [1.40, 0.50, 1.10, 0.70, 1.00], "high": [1.20, 0.60, 1.55, 0.30, 1.25]}
    vce, lv, tail = extremes(ORDER, runs, {"q1", "q2"})
    assert vce == (1.55, "q2", "high")
    assert lv == (1.25, "m1", "high")
    assert tail == (0.30, "q2", "high")


def test_extremes_do_not_depend_on_run_order():
    runs = {"high": [1.20, 0.60, 1.55, 0.30, 1.25], "low": [1.60, 0.20, 1.10, 0.70, 1.30]}
    vce, lv, tail = extremes(ORDER, runs, {"q1", "q2"})
    assert vce == (1.60, "q1", "low")
    assert lv == (1.30, "m1", "low")
    assert tail == (0.20, "q1", "low")


def test_extremes_take_headroom_from_tails_only():
    runs = {"only": [1.40, 0.05, 1.10, 0.70, 1.00]}
    assert extremes(ORDER, runs, {"q2"})[2] == (0.70, "q2", "only")


def test_extremes_fail_without_tails():
    with pytest.raises(SpiceError):
        extremes(ORDER, {"only": [1.4, 0.5, 1.1, 0.7, 1.0]}, set())


def test_thick_oxide_switches_are_passed_over_and_unknown_models_still_fail():
    from lestap.netlist import NetlistError, flatten, subcircuits
    from lestap.op import LEAVES, PASSIVES, THICK_OXIDE
    text = """.subckt lane a b vss
xq a b e vss npn13G2 Nx=1
xs e b vss vss sg13_hv_nmos w=20u l=0.45u
xm a b vss vss sg13_lv_nmos w=1u l=0.13u
.ends lane
"""
    devices = flatten(subcircuits(text), "lane", LEAVES, ignore=PASSIVES | THICK_OXIDE)
    assert [model for _, model, _ in devices] == ["npn13g2", "sg13_lv_nmos"]
    with pytest.raises(NetlistError):
        flatten(subcircuits(text.replace("sg13_hv_nmos", "nokit_nmos")), "lane", LEAVES, ignore=PASSIVES | THICK_OXIDE)
