import pytest

import numpy as np

from lestap.op import (CHUNK, RAW, bias_lines, device_nets, extremes, node_lines, read_voltages, stress_order,
                       stress_values)
from lestap.spice import SpiceError, read_raw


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


# STRESS FROM THE NODE WAVEFORMS

def write_raw(path, plots, cut=0):
    """A binary raw file as ngspice writes it with appendwrite: each plot a header, then
    its points as float64, variable after variable; cut drops bytes from the end."""
    data = b""
    for names, rows in plots:
        header = ["Title: test", "Date: none", "Plotname: Transient Analysis (linearized)", "Flags: real",
                  f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
        header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
        data += ("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(data[:len(data) - cut] if cut else data)


def test_node_lines_write_every_net_in_chunks():
    nets = [f"n{index}" for index in range(CHUNK + 3)]
    lines = node_lines(nets)
    writes = [line for line in lines if line.startswith("write ")]
    assert lines[0] == "linearize" and "set appendwrite" in lines and len(writes) == 2
    assert writes[0].split()[1] == RAW and writes[1].split()[2:] == ["v(n200)", "v(n201)", "v(n202)"]
    assert device_nets([npn("q", "c", "b", "0"), mos("m", "sg13_lv_nmos", "d", "c", "0", "0")]) == ["b", "c", "d"]


def test_read_raw_two_plots_with_known_values(tmp_path):
    path = tmp_path / "t.raw"
    write_raw(path, [(["time", "v(a)"], [[0.0, 1.5], [1e-12, -2.0]]),
                     (["time", "v(b)", "v(c)"], [[0.0, 0.25, 3.0], [1e-12, 0.5, 4.0]])])
    plots = read_raw(path)
    assert len(plots) == 2 and list(plots[1]) == ["time", "v(b)", "v(c)"]
    assert plots[0]["v(a)"].tolist() == [1.5, -2.0] and plots[1]["v(c)"].tolist() == [3.0, 4.0]
    time, voltages = read_voltages(path)
    assert time.tolist() == [0.0, 1e-12] and voltages["b"].tolist() == [0.25, 0.5]


def test_read_raw_fails_on_a_cut_file_a_missing_file_and_a_shifted_grid(tmp_path):
    path = tmp_path / "t.raw"
    write_raw(path, [(["time", "v(a)"], [[0.0, 1.5], [1e-12, -2.0]])], cut=3)
    with pytest.raises(SpiceError):
        read_raw(path)
    with pytest.raises(SpiceError):
        read_raw(tmp_path / "missing.raw")
    path.write_bytes(b"garbage without a header")
    with pytest.raises(SpiceError):
        read_raw(path)
    write_raw(path, [(["time", "v(a)"], [[0.0, 1.5], [1e-12, -2.0]]), (["time", "v(b)"], [[0.0, 1.0], [2e-12, 1.0]])])
    with pytest.raises(SpiceError):
        read_voltages(path)


def test_stress_values_over_a_window_with_signs_and_ground():
    devices = [npn("q", "c", "b", "0"), mos("m", "sg13_lv_nmos", "d", "g", "0", "0")]
    voltages = {"c": np.array([9.0, 1.2, 0.4, 9.0]), "b": np.zeros(4),
                "d": np.array([0.0, 1.0, -1.3, 0.0]), "g": np.array([5.0, 0.2, 0.1, 5.0])}
    keep = np.array([False, True, True, False])
    values = stress_values(devices, voltages, keep)
    order = stress_order(devices)
    assert order[:3] == [("q", "vce"), ("q", "vce_min"), ("m", "lv")] and len(order) == len(values) == 8
    # vce 1.2 and 0.4; |d - g| 1.4 at the second sample; |d - s| and |d - b| 1.3; |g - s| 0.2
    assert values == pytest.approx([1.2, 0.4, 1.4, 1.3, 1.3, 0.2, 0.2, 0.0])


def test_stress_values_fail_on_a_missing_net_or_an_empty_window():
    devices = [npn("q", "c", "b", "e")]
    with pytest.raises(SpiceError):
        stress_values(devices, {"c": np.ones(2)}, np.array([True, True]))
    with pytest.raises(SpiceError):
        stress_values(devices, {"c": np.ones(2), "e": np.zeros(2)}, np.array([False, False]))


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
