import numpy as np
import pytest

from lestap.lane import bias_units, choose_taps, interp_controls, lane_codes, tap_pins
from lestap.measure import MeasureError, clock_edge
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


def test_taps_take_the_two_largest_and_cancel_them():
    h = {2: 0.0030, 3: -0.0060, 4: 0.0012, 5: 0.0045}
    assert choose_taps(h, 0.75) == [(3, 8), (5, -6)]
    flipped = {2: 0.0045, 3: 0.0012, 4: -0.0060, 5: 0.0030}
    assert choose_taps(flipped, 0.75) == [(2, -6), (4, 8)]
    assert choose_taps({2: 0.1, 3: 0.0, 4: 0.0, 5: -0.1}, 0.75) == [(2, -31), (5, 31)]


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
