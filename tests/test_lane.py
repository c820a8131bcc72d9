import numpy as np
import pytest

import re

from lestap.lane import (CLOCK_START, LAUNCH, LEAD_BITS, MODEL_START, RAMP, TX_START, UI, bias_units, clock_sources, interp_controls,
                         lane_codes, launch_delay, tap_node, tap_pins, tap_probes, trained_codes, tx_source)
from lestap.measure import prbs7
from lestap.measure import MeasureError, clock_edge
from lestap import lane
from lestap.spice import SpiceError


def test_interp_moves_one_unit_per_code_and_flips_signs_at_zero_weight():
    previous = interp_controls(63)
    for code in range(64):
        current = interp_controls(code)
        units = sum(a != b for a, b in zip(previous[:16], current[:16]))
        assert units == 1, code
        weight_q = sum(current[:16])
        if current[16] != previous[16]:
            assert weight_q == 16, code
        if current[17] != previous[17]:
            assert weight_q == 0, code
        previous = current


def test_interp_quadrants():
    assert interp_controls(0) == [0] * 16 + [1, 1]
    assert interp_controls(16) == [1] * 16 + [0, 1]
    assert interp_controls(40)[:16] == [1] * 8 + [0] * 8 and interp_controls(40)[16:] == [0, 0]
    assert interp_controls(52)[:16] == [1] * 12 + [0] * 4 and interp_controls(52)[16:] == [1, 0]
    with pytest.raises(ValueError):
        interp_controls(64)


def test_tap_pins_are_lsb_first():
    assert tap_pins(2, 0) == [0, 0, 1, 0, 0, 0, 0, 0]
    assert tap_pins(3, 5) == [1, 0, 1, 1, 0, 1, 0, 0]
    assert tap_pins(5, -17) == [1, 1, 0, 1, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        tap_pins(6, 0)
    with pytest.raises(ValueError):
        tap_pins(2, 32)


def test_lane_codes_pin_count_and_edge_offset():
    codes = lane_codes((1, 6), (2, 3), (4, -3), -7, 60)
    assert len(codes) == 28 + 36
    assert codes[:6] == [1, 0, 0, 0, 1, 1]
    assert codes[28:46] == interp_controls(60)
    assert codes[46:] == interp_controls(12)


def test_trained_codes_round_wrap_and_clip():
    figures = {"mean_code": 63.6, "mean_position_a": 3, "mean_weight_a": -7.4, "mean_position_b": 5,
               "mean_weight_b": 40.0, "mean_threshold": -12.5}
    assert trained_codes(figures) == (0, [(3, -7), (5, 31)], -12)
    figures.update(mean_code=20.4, mean_weight_a=7.6, mean_weight_b=-33.0, mean_threshold=40.2)
    assert trained_codes(figures) == (20, [(3, 8), (5, -31)], 31)


def test_trained_codes_fail_on_a_missing_figure():
    with pytest.raises(KeyError):
        trained_codes({"mean_code": 3.0, "mean_position_a": 2, "mean_weight_a": 1.0})


def test_model_start_puts_the_lane_launch_after_the_rising_clock():
    # symbols leave 90 ps after the I clock's rising crossing, 28.8 codes of 3.125 ps
    assert abs(LAUNCH - 90e-12) < 1e-15
    assert abs(MODEL_START + 28.8) < 1e-9


def test_launch_delay_finds_a_known_delay_in_both_directions():
    bits = prbs7(LEAD_BITS + 96)
    time = np.arange(0, TX_START + (LEAD_BITS + 101) * UI, 1e-12)
    for delay in (1.83e-9, 0.47e-9):
        index = np.floor((time - TX_START - delay) / UI + 0.5).astype(int)
        level = np.where((index >= 0) & (index < bits.size), 2.0 * bits[np.clip(index, 0, bits.size - 1)] - 1.0, -1.0)
        # a raised-cosine eye with its centre at the known delay
        phase = (time - TX_START - delay) / UI - index
        summer = 0.1 * level * np.cos(np.pi * phase) ** 2
        found = launch_delay(time, summer, bits)
        assert abs(found - delay) < 3e-12


BIAS = """.subckt bias iref iba ibb
+ ibc vdd vss
xa iba ngate ncas vdd vss bias_unit units=5
xb ibb ngate ncas vdd vss bias_unit
xc ibc ngate ncas vdd vss bias_unit units=2  $ two units
.ends bias
"""


def test_bias_units_read_each_output_cell():
    assert bias_units(BIAS) == {"iba": 5, "ibb": 1, "ibc": 2}
    assert list(bias_units(BIAS)) == ["iba", "ibb", "ibc"]


def test_bias_units_fail_on_a_missing_cell_or_block():
    with pytest.raises(SpiceError):
        bias_units(BIAS.replace("xb ibb", "xb other"))
    with pytest.raises(SpiceError):
        bias_units(".subckt other a b\n.ends other\n")


def test_clock_edge_corrects_duty_cycle():
    period = 200.0
    time = np.arange(0.0, 1000.0, 0.5)
    high = (time % period) < 120.0        # 60 % duty cycle, rising at 0, falling at 120
    clock = np.where(high, 1.0, -1.0)
    edge = clock_edge(time, clock, 190.0, 390.0, period)
    assert edge == pytest.approx(200.0 + 60.0 - 50.0, abs=1.0)
    late = np.where(((time - 30.0) % period) < 100.0, 1.0, -1.0)
    assert clock_edge(time, late, 190.0, 390.0, period) == pytest.approx(230.0, abs=1.0)
    with pytest.raises(MeasureError):
        clock_edge(time, np.ones_like(time), 0.0, 400.0, period)


# PHASE TABLE READING

def table_wave(settled, stale, slot, start=11e-9, step=0.25e-12):
    """Bench I clock rising at every whole period and CKD rising settled[n] after it in the
    second-last period of slot n; from three quarters of a period after that edge, CKD already
    runs stale[n] late, as when the next code has been applied."""
    from lestap.lane import PERIOD
    time = np.arange(0.0, start + len(settled) * slot + 2 * PERIOD, step)
    delay = np.full(time.size, settled[0])
    for index, (good, bad) in enumerate(zip(settled, stale)):
        begin = start + (index + 1) * slot - 2 * PERIOD - 1e-12
        edge = begin + (good - begin) % PERIOD
        delay[time >= edge - 1.25 * PERIOD] = good
        delay[time >= edge + 0.75 * PERIOD] = bad
    ckd = np.sin(2 * np.pi * (time - delay) / PERIOD)
    pin = np.sin(2 * np.pi * time / PERIOD)
    return {"time": time, "v(ckdp)": ckd / 2, "v(ckdn)": -ckd / 2, "v(ckip)": pin / 2, "v(ckin)": -pin / 2}


@pytest.mark.parametrize("settled", [[20e-12, 65e-12, 130e-12, 185e-12], [185e-12, 130e-12, 65e-12, 20e-12]])
def test_phase_table_reads_the_second_last_period_of_each_slot(settled):
    from lestap.lane import PERIOD, read_phase_table
    slot = 3 * PERIOD + 12.5e-12
    stale = [delay + 9e-12 for delay in settled]
    delays = read_phase_table(table_wave(settled, stale, slot), len(settled), slot)
    assert np.allclose(delays, settled, atol=0.2e-12)


def test_phase_table_fails_without_a_clock():
    from lestap.lane import PERIOD, read_phase_table
    slot = 3 * PERIOD + 12.5e-12
    wave = table_wave([50e-12] * 3, [50e-12] * 3, slot)
    wave["v(ckdp)"] = np.zeros_like(wave["time"]) + 0.1
    wave["v(ckdn)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        read_phase_table(wave, 3, slot)


# BENCH SOURCES

def sine_waves(deck):
    """Each sine source of deck as a function of time, as ngspice evaluates SIN(vo va f td theta phase)."""
    waves = {}
    for name, arguments in re.findall(r"^v(\w+) \S+ \S+ sin\(([^)]*)\)", deck, flags=re.M):
        offset, amplitude, frequency, delay, damping, phase = (float(word) for word in arguments.split())
        assert damping == 0.0

        def wave(time, offset=offset, amplitude=amplitude, frequency=frequency, delay=delay, phase=phase):
            angle = 2 * np.pi * frequency * np.maximum(time - delay, 0.0) + np.radians(phase)
            return offset + amplitude * np.sin(angle)
        waves[name] = wave
    return waves


def test_clocks_rest_low_then_cross_upwards_10_ps_after_start_and_q_half_a_ui_later():
    waves = sine_waves(clock_sources())
    assert sorted(waves) == ["ckin", "ckip", "ckqn", "ckqp"]
    rest = np.array([0.0, RAMP, CLOCK_START - 60e-12])
    assert np.allclose(waves["ckip"](rest), -0.15) and np.allclose(waves["ckin"](rest), 0.15)
    for pair, crossing in (("cki", CLOCK_START + 10e-12), ("ckq", CLOCK_START + 10e-12 + UI / 2)):
        differential = lambda time: waves[pair + "p"](time) - waves[pair + "n"](time)
        for period in range(3):
            rising = crossing + period * 2 * UI
            assert abs(differential(np.array(rising))) < 1e-9
            assert differential(np.array(rising - 1e-12)) < 0 < differential(np.array(rising + 1e-12))
            assert differential(np.array(rising + UI / 2)) == pytest.approx(0.3)
            assert differential(np.array(rising + UI)) == pytest.approx(0.0, abs=1e-9)


def ngspice_pwl(time, values):
    """A behavioural source's pwl() as ngspice evaluates it: linear, and past either end along
    its end segment."""
    time = np.atleast_1d(np.asarray(time, dtype=float))
    inside = np.interp(time, values[:, 0], values[:, 1])
    for end, (first, second) in ((time < values[0, 0], (0, 1)), (time > values[-1, 0], (-2, -1))):
        slope = (values[second, 1] - values[first, 1]) / (values[second, 0] - values[first, 0])
        inside[end] = values[first, 1] + slope * (time[end] - values[first, 0])
    return inside if inside.size > 1 else float(inside[0])


def test_tx_source_sends_each_bit_at_its_slot_and_rests_at_zero():
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    deck = tx_source(bits)
    levels = {}
    for side in "pn":
        (arguments,) = re.findall(rf"^btx{side} tx{side}0 txcm v = pwl\(time, ([^)]*)\)", deck, flags=re.M)
        values = np.array([float(word) for word in arguments.split(",")]).reshape(-1, 2)
        assert np.all(np.diff(values[:, 0]) > 0)
        levels[side] = lambda time, values=values: ngspice_pwl(time, values)
    middles = TX_START + (np.arange(len(bits)) + 0.5) * UI
    assert np.allclose(levels["p"](middles), np.where(np.array(bits) == 1, 0.2, -0.2))
    assert np.allclose(levels["n"](middles), -levels["p"](middles))
    assert levels["p"](RAMP) == pytest.approx(-0.2) and levels["p"](TX_START - UI / 2) == pytest.approx(-0.2)
    assert levels["p"](TX_START + 15e-12) == pytest.approx(0.0, abs=1e-9)     # halfway up the first edge
    after = TX_START + len(bits) * UI + np.array([0.0, 1e-9, 50e-9])
    assert np.allclose(levels["p"](after), 0.2) and np.allclose(levels["n"](after), -0.2)


def test_tap_probes_copy_a_dac_unit_on_each_reference_line():
    unit = re.search(r"^xmsp dp nref vss vss (sg13_lv_nmos w=\S+ l=\S+) m=", open("spice/summer.sp").read(), re.M).group(1)
    lines = tap_probes().splitlines()
    for tap in "ab":
        assert f"eunit{tap} unitgate{tap} 0 xlane.xsum.xtap{tap}.nref 0 1" in lines
        device = next(line for line in lines if line.startswith(f"xunit{tap} "))
        assert f"unitdrain{tap} unitgate{tap} 0 0 {unit} " in device


def test_tap_nodes_name_each_dac_net_in_the_hierarchy_or_flat():
    assert tap_node("a", "reference") == "xlane.xsum.xtapa.nref"
    assert tap_node("b", "sense") == "xlane.xsum.xtapb.sense"
    assert tap_node("a", "latch", "_") == "xlane.xsum.xtapa_kickb"
    summer = open("spice/summer.sp").read()
    body = summer[summer.index(".subckt tap_dac"):summer.index(".ends tap_dac")]
    for net in ("nref", "sense", "kickb"):
        assert re.search(rf"\s{net}\s", body), net
    with pytest.raises(KeyError):
        tap_node("c", "reference")


def test_window_starts_on_a_word_and_compares_enough_bits():
    from lestap.lane import PRBS_BITS
    assert LEAD_BITS % 8 == 0
    assert PRBS_BITS - LEAD_BITS - 30 >= 127


# PRBS RUN RETRY

def stub_bench(failures):
    bench = object.__new__(lane.LaneBench)
    bench.probed = False
    bench.prbs_limit = lane.PRBS_STEP_LIMIT
    limits = []

    def deck(bits, codes, stop, saves, name, options, limit, probes):
        limits.append(limit)
        if len(limits) <= failures:
            raise SpiceError("ngspice failed on prbs.sp (1):\ntimestep too small")
        return {}, ""
    bench.deck = deck
    return bench, limits


def test_a_failed_prbs_run_is_made_once_more_at_the_finer_limit():
    bench, limits = stub_bench(failures=1)
    bench.prbs([], [0, 1, 1])
    assert limits == [lane.PRBS_STEP_LIMIT, lane.RETRY_STEP_LIMIT]
    assert lane.RETRY_STEP_LIMIT < lane.PRBS_STEP_LIMIT
    assert bench.prbs_limit == lane.RETRY_STEP_LIMIT


def test_a_prbs_run_that_passes_keeps_its_limit():
    bench, limits = stub_bench(failures=0)
    bench.prbs([], [0, 1, 1])
    assert limits == [lane.PRBS_STEP_LIMIT] and bench.prbs_limit == lane.PRBS_STEP_LIMIT


def test_a_prbs_run_that_fails_twice_fails():
    bench, limits = stub_bench(failures=2)
    with pytest.raises(SpiceError):
        bench.prbs([], [0, 1, 1])
    assert len(limits) == 2
