import numpy as np
import pytest

from lestap import params
from lestap.measure import MeasureError
from lestap.params import (ParamsError, excess_delay, far_temperature, fit_stage, fit_summer, insertion_delays,
                           fit_limit, midpoint_time, model_front_end, pad_pulse, phase_table, read_clk_to_q, read_parameters,
                           last_point, stage_response, summer_response, supply_step, termination, write_parameters)
from lestap.spice import SpiceError

FREQUENCY = np.logspace(7, np.log10(20e9), 60)
STAGE = {"gain": 0.8, "zero": 1.5e9, "pole1": 6e9, "pole2": 25e9}


# CTLE AND SUMMER FITS

def test_stage_fit_returns_known_gain_zero_and_poles():
    found = fit_stage(FREQUENCY, stage_response(FREQUENCY, **STAGE))
    for key, value in STAGE.items():
        assert found[key] == pytest.approx(value, rel=1e-3), key


def test_stage_fit_sorts_poles_and_keeps_a_low_gain():
    known = {"gain": 0.3, "zero": 0.8e9, "pole1": 3e9, "pole2": 12e9}
    response = stage_response(FREQUENCY, known["gain"], known["zero"], known["pole2"], known["pole1"])
    found = fit_stage(FREQUENCY, response)
    assert found["pole1"] == pytest.approx(3e9, rel=1e-3)
    assert found["pole2"] == pytest.approx(12e9, rel=1e-3)
    assert found["gain"] == pytest.approx(0.3, rel=1e-3)


def test_stage_fit_rejects_an_inverted_response():
    with pytest.raises(ParamsError):
        fit_stage(FREQUENCY, -1 / stage_response(FREQUENCY, **STAGE))


def test_two_stage_fit_of_a_cut_first_stage_is_the_geometric_mean():
    first = stage_response(FREQUENCY, **dict(STAGE, gain=0.3))
    second = stage_response(FREQUENCY, **dict(STAGE, gain=0.9))
    found = fit_stage(FREQUENCY, first * second, stages=2)
    assert found["gain"] == pytest.approx(np.sqrt(0.27), rel=1e-3)
    for key in ("zero", "pole1", "pole2"):
        assert found[key] == pytest.approx(STAGE[key], rel=1e-3), key
    assert fit_stage(FREQUENCY, first * second)["gain"] == pytest.approx(0.27, rel=0.05)


def test_two_stage_fit_of_unlike_stages_meets_their_product():
    first = stage_response(FREQUENCY, **dict(STAGE, gain=0.3, zero=1.2e9))
    second = stage_response(FREQUENCY, **dict(STAGE, gain=0.9, pole1=8e9))
    found = fit_stage(FREQUENCY, first * second, stages=2)
    fitted = stage_response(FREQUENCY, **{key: found[key] for key in STAGE}) ** 2
    assert params.fit_error_db(FREQUENCY, first * second, fitted) < 0.1
    assert found["gain"] == pytest.approx(np.sqrt(0.27), rel=5e-3)


def test_stage_fit_needs_a_stage():
    with pytest.raises(ParamsError):
        fit_stage(FREQUENCY, stage_response(FREQUENCY, **STAGE), stages=0)


def test_code_fits_take_both_stages_in_a_row():
    first = stage_response(FREQUENCY, **dict(STAGE, gain=0.3))
    second = stage_response(FREQUENCY, **dict(STAGE, gain=0.9, zero=2e9))
    summed = summer_response(FREQUENCY, 0.9, 14e9)
    both = first * second
    result = {"freq": FREQUENCY, "bothre": both.real, "bothim": both.imag, "sumre": summed.real, "sumim": summed.imag}
    fits, errors = params.fit_codes({4: result})
    stage, summer = fits[4]
    assert stage["gain"] ** 2 == pytest.approx(0.27, rel=5e-3)
    assert summer["gain"] == pytest.approx(0.9, rel=1e-3)
    assert errors[4][0] < 0.2
    with pytest.raises(KeyError):
        params.fit_codes({4: {key: value for key, value in result.items() if key != "bothre"}})


def test_summer_fit_of_a_first_order_response():
    found = fit_summer(FREQUENCY, summer_response(FREQUENCY, 0.9, 14e9))
    assert found["gain"] == pytest.approx(0.9, rel=1e-3)
    assert found["pole"] == pytest.approx(14e9, rel=1e-3)
    half = fit_summer(FREQUENCY, summer_response(FREQUENCY, 0.9, 7e9))
    assert half["pole"] == pytest.approx(7e9, rel=1e-3)


def test_fits_reject_missing_or_garbled_input():
    with pytest.raises(ParamsError):
        fit_summer(FREQUENCY[:3], summer_response(FREQUENCY[:3], 1.0, 1e10))
    with pytest.raises(ParamsError):
        fit_stage(FREQUENCY, stage_response(FREQUENCY[:-1], **STAGE))
    garbled = stage_response(FREQUENCY, **STAGE)
    garbled[5] = np.nan
    with pytest.raises(ParamsError):
        fit_stage(FREQUENCY, garbled)


# MODEL FILTERS AND STEP DELAY

def test_first_order_step_reaches_63_percent_at_its_time_constant():
    step = 0.1e-12
    time = np.arange(0, 200e-12, step)
    signal = np.where(time > 0, 1.0, 0.0)
    out = params.first_order(signal, step, 1.0, 0.0, 20e-12)
    assert np.interp(20e-12, time, out) == pytest.approx(1 - np.exp(-1), abs=5e-3)
    assert out[-1] == pytest.approx(1 - np.exp(-10), abs=1e-3)


def test_model_front_end_dc_gain_is_stage_squared_times_summer():
    signal = np.full(100, 0.1)
    out = model_front_end(signal, 1e-12, STAGE, {"gain": 0.9, "pole": 14e9})
    assert out[-1] == pytest.approx(0.1 * 0.8 ** 2 * 0.9, rel=1e-9)


def test_midpoint_of_a_falling_and_a_rising_edge():
    time = np.linspace(0, 100e-12, 1001)
    rising = np.clip((time - 40e-12) / 20e-12, 0, 1) * 0.4 - 0.2
    assert midpoint_time(time, rising) == pytest.approx(50e-12, abs=0.2e-12)
    assert midpoint_time(time, -rising) == pytest.approx(50e-12, abs=0.2e-12)
    with pytest.raises(ParamsError):
        midpoint_time(time, np.zeros_like(time))
    with pytest.raises(ParamsError):
        midpoint_time(time, np.full_like(time, -0.2))


def test_excess_delay_finds_a_pure_delay_after_the_filters():
    step = 0.1e-12
    time = np.arange(0, 600e-12, step)
    pad = np.where(time > 50e-12, 0.2, -0.2)
    summer_fit = {"gain": 0.9, "pole": 14e9}
    modelled = model_front_end(pad, step, STAGE, summer_fit)
    late = np.interp(time - 12e-12, time, modelled)
    excess, total = excess_delay(time, pad, late, STAGE, summer_fit)
    assert excess == pytest.approx(12e-12, abs=0.2e-12)
    assert total > excess
    early = np.interp(time + 5e-12, time, modelled)
    assert excess_delay(time, pad, early, STAGE, summer_fit)[0] == pytest.approx(-5e-12, abs=0.2e-12)


def limited_step(limit, delay=12e-12):
    step = 1e-12
    time = np.arange(0, 800e-12, step)
    pad = np.where(time > 50e-12, 0.04, -0.04)
    summer_fit = {"gain": 0.9, "pole": 14e9}
    linear = np.interp(time - delay, time, model_front_end(pad, step, STAGE, summer_fit))
    return time, pad, linear, summer_fit, delay


def test_fit_limit_finds_a_known_swing_limit():
    for limit in (0.1, 0.3):
        time, pad, linear, summer_fit, delay = limited_step(limit)
        summer = limit * np.tanh(linear / limit)
        found, linear_rms, limited_rms = fit_limit(time, pad, summer, STAGE, summer_fit, delay)
        assert found == pytest.approx(limit, rel=0.02)
        assert limited_rms < 0.1 * linear_rms


def test_fit_limit_leaves_a_linear_summer_at_the_top_of_its_range():
    time, pad, linear, summer_fit, delay = limited_step(1.0)
    found, linear_rms, limited_rms = fit_limit(time, pad, linear, STAGE, summer_fit, delay)
    assert found > 1.0
    assert linear_rms < 1e-3 and limited_rms < 1e-4


def test_fit_limit_refuses_a_garbled_step():
    time, pad, linear, summer_fit, delay = limited_step(0.2)
    broken = linear.copy()
    broken[40] = np.nan
    with pytest.raises(ParamsError):
        fit_limit(time, pad, broken, STAGE, summer_fit, delay)
    with pytest.raises(ParamsError):
        fit_limit(time[:5], pad[:5], linear[:5], STAGE, summer_fit, delay)


def test_stage_fit_takes_out_a_pure_delay():
    found = fit_stage(FREQUENCY, stage_response(FREQUENCY, **STAGE, delay=4e-12))
    assert found["delay"] == pytest.approx(4e-12, abs=0.05e-12)
    assert found["zero"] == pytest.approx(STAGE["zero"], rel=1e-3)


# PAD PULSE

def quiet_and_pulsed(drift=-2e-3):
    time = np.arange(0, 16e-9, 1e-12)
    quiet = -0.17 + drift * time / 1e-9
    shape = 0.3 * np.exp(-((time - 12e-9) / 60e-12) ** 2)
    return time, quiet, quiet + shape


def test_pad_pulse_is_half_the_pulse_above_the_quiet_line():
    time, quiet, pulsed = quiet_and_pulsed()
    pulse, level = pad_pulse(time, pulsed, quiet, 10e-9)
    assert level == pytest.approx(-0.19, abs=3e-4)
    assert pulse.size == 5000
    assert pulse.max() == pytest.approx(0.15, rel=1e-6)
    assert np.argmax(pulse) == 2000
    assert abs(pulse[-1]) < 1e-9


def test_pad_pulse_fails_on_a_swapped_sign_or_a_short_or_mismatched_run():
    time, quiet, pulsed = quiet_and_pulsed()
    with pytest.raises(ParamsError):
        pad_pulse(time, -pulsed, -quiet, 10e-9)
    with pytest.raises(ParamsError):
        pad_pulse(time, 2 * quiet - pulsed, quiet, 10e-9)
    with pytest.raises(ParamsError):
        pad_pulse(time, pulsed + 1e-3, quiet, 10e-9)
    with pytest.raises(ParamsError):
        pad_pulse(time[time > 10.5e-9], pulsed[time > 10.5e-9], quiet[time > 10.5e-9], 10e-9)
    with pytest.raises(MeasureError):
        pad_pulse(time[time < 14e-9], pulsed[time < 14e-9], quiet[time < 14e-9], 10e-9)


# CLOCKS

def test_insertion_is_the_ckd_edge_less_the_pin_edge_before_it():
    delays = insertion_delays([(1.25e-9, 1.17e-9), (1.40e-9, 1.37e-9), (1.45e-9, 1.47e-9)])
    assert delays == pytest.approx([80e-12, 30e-12, 180e-12], abs=1e-15)


def test_clock_table_reads_each_slot_against_the_pin_clock():
    codes = [0, 0, 16, 32, 48]
    stop = params.CLOCK_START + len(codes) * params.SLOT + params.PERIOD
    time = np.arange(0, stop, 0.25e-12)
    slot = np.clip(((time - params.CLOCK_START) // params.SLOT).astype(int), 0, len(codes) - 1)
    delay = 70e-12 + np.array(codes)[slot] * 3.125e-12
    pins = np.sin(2 * np.pi * (time - 110e-12) / params.PERIOD)
    ckd = np.sin(2 * np.pi * (time - 110e-12 - delay) / params.PERIOD)
    wave = {"time": time, "v(ip)": pins / 2, "v(in)": -pins / 2, "v(ckdp)": ckd / 2, "v(ckdn)": -ckd / 2}
    delays = insertion_delays(params.read_clock_table(wave, len(codes)))
    assert delays == pytest.approx([70e-12, 120e-12, 170e-12, 20e-12], abs=0.05e-12)
    swapped = dict(wave, **{"v(ckdp)": -ckd / 2, "v(ckdn)": ckd / 2})
    assert insertion_delays(params.read_clock_table(swapped, len(codes)))[0] == pytest.approx(170e-12, abs=0.05e-12)


def test_phase_table_interpolates_and_wraps_through_a_period():
    codes = list(range(0, 64, 4))
    delays = (70e-12 + np.array(codes) * 3.125e-12) % 200e-12
    table = phase_table(codes, delays)
    assert table.size == 64
    assert table[0] == 0
    assert table[63] == pytest.approx(63 * 3.125e-12)
    assert table[2] == pytest.approx(6.25e-12)


def test_phase_table_fails_when_the_codes_run_backwards_or_are_missing():
    codes = list(range(0, 64, 4))
    delays = 70e-12 - np.array(codes) * 0.5e-12
    with pytest.raises(ParamsError):
        phase_table(codes, delays)
    with pytest.raises(ParamsError):
        phase_table(codes[1:], delays[1:])
    with pytest.raises(ParamsError):
        phase_table(codes, delays[:-1])


# SAMPLER

def clocked_wave(delay):
    """Clock rising through zero at 100 ps and every 200 ps; at each edge the output ramps over
    10 ps to the opposite sign, crossing zero delay after the edge."""
    time = np.arange(0, 1.4e-9, 0.25e-12)
    clock = np.sin(2 * np.pi * (time - 100e-12) / 200e-12)
    output = np.full_like(time, -1.0)
    for index, edge in enumerate(np.arange(100e-12, 1.4e-9, 200e-12)):
        level = 1.0 if index % 2 == 0 else -1.0
        ramp = np.clip((time - edge - delay) / 5e-12, -1, 1) * level
        output = np.where(time >= edge + delay - 5e-12, ramp, output)
    return {"time": time, "v(ckp)": clock / 2, "v(ckn)": -clock / 2, "v(outp)": output / 2, "v(outn)": -output / 2}


def test_clk_to_q_of_a_known_delay():
    short, long = read_clk_to_q(clocked_wave(15e-12)), read_clk_to_q(clocked_wave(30e-12))
    assert short == pytest.approx(15e-12, abs=1.5e-12)
    assert long == pytest.approx(30e-12, abs=1.5e-12)


def test_clk_to_q_fails_on_a_dead_output():
    wave = clocked_wave(15e-12)
    wave["v(outp)"] = np.zeros_like(wave["time"])
    wave["v(outn)"] = np.zeros_like(wave["time"])
    with pytest.raises(ParamsError):
        read_clk_to_q(wave)
    with pytest.raises(KeyError):
        read_clk_to_q({"time": wave["time"]})


# CONDITIONS

def test_far_temperature_and_supply_step_stay_inside_the_range():
    assert far_temperature(27) == 110
    assert far_temperature(-20) == 110
    assert far_temperature(110) == -20
    assert supply_step(2.5) == -0.05
    assert supply_step(2.625) == -0.05
    assert supply_step(2.375) == 0.05


# TERMINATION

def test_termination_from_the_pad_voltage():
    resistance = 88.0
    pad = resistance / (resistance + 100)
    assert termination({"padre": np.array([pad]), "padim": np.array([0.0])}) == pytest.approx(88.0)
    pad = 44.0 / 144.0
    assert termination({"padre": np.array([pad]), "padim": np.array([0.0])}) == pytest.approx(44.0)


# FILES

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    write_parameters(path, {"ui": 1e-10, "pad.pulse": [0.0, 0.1, -0.02], "tap.gain.temp": -1.5e-6}, ["corner tt"])
    text = path.read_text().splitlines()
    assert text[0] == "# corner tt"
    assert text[1] == "ui 1e-10"
    read = read_parameters(path)
    assert read["pad.pulse"] == pytest.approx([0.0, 0.1, -0.02])
    assert read["tap.gain.temp"][0] == pytest.approx(-1.5e-6)


def test_parameter_file_rejects_garbled_lines(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("ui 1e-10\ntap.gain\n")
    with pytest.raises(ParamsError):
        read_parameters(path)
    path.write_text("ui 1e-10\ntap.gain one\n")
    with pytest.raises(ParamsError):
        read_parameters(path)
    path.write_text("ui 1e-10\nui 2e-10\n")
    with pytest.raises(ParamsError):
        read_parameters(path)
    with pytest.raises(ParamsError):
        write_parameters(path, {"ui": [np.nan]})


def test_raw_file_last_point(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text("Title: state\nNo. Variables: 3\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n"
                    "\t1\tv(a)\tvoltage\n\t2\ti(v1)\tcurrent\nValues:\n 0\t1e-9\n\t0.5\n\t1e-3\n"
                    " 1\t2e-9\n\t0.7\n\t2e-3\n")
    state = last_point(path)
    assert state == {"time": 2e-9, "v(a)": 0.7, "i(v1)": 2e-3}
    assert params.nodesets(state) == ".nodeset v(a)=0.7"
    path.write_text("Title: state\nNo. Variables: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n"
                    "\t2\ti(v1)\tcurrent\nValues:\n 0\t1e-9\n\t0.5\n")
    with pytest.raises(SpiceError):
        last_point(path)
    with pytest.raises(SpiceError):
        last_point(tmp_path / "missing.raw")


# FRONT-END AC DECKS

class StubBench(params.ParamsBench):
    """The AC deck logic without ngspice: each deck returns prepared responses and is recorded."""

    def __init__(self, whole, stages):
        self.cells = ""
        self.prepared = {"whole": whole, "stages": stages}
        self.decks = []

    def front_end_fixed(self, ramp, scale=None):
        return "\n".join(["vvcc vcc 0 dc {vcc}", "iibsum vdd ibsum dc 3e-4", "iibseven vdd ibseven dc 2e-4",
                          "xsum c2p c2n tapap tapan sump sumn ibsum vcc vdd 0 summer",
                          "xseven sump sumn ckdp ckdn e0p e0n ibseven vcc 0 sampler",
                          "vckdp ckdp_s vcc dc -0.3", "rckdp ckdp_s ckdp 50", "", "vth0 th0_s 0 0"])

    def ac_deck(self, condition, deck, circuit, state, codes, prefix):
        self.decks.append((deck, circuit, state, list(codes)))
        return {code: self.prepared["stages"][code] for code in codes}

    def pinned_ac(self, condition, deck, circuit, state):
        self.decks.append((deck, circuit, state, [params.BOOST]))
        return self.prepared["whole"][params.BOOST]


def test_ac_takes_the_stages_from_the_reduced_deck_and_the_summer_from_the_whole():
    whole, stages = ac_results(), ac_results(gain_scale=0.5)
    bench = StubBench(whole, stages)
    state = {"v(sump)": 1.9, "v(xsum.xq1.t)": 300.0, "v(e0p)": 2.2, "v(xseven.m1)": 2.0, "v(ckdp)": 2.2,
             "i(vvcc)": -0.07}
    results = bench.ac(params.Condition("corner"), state, codes=[0, 3, 7])
    assert [deck for deck, _, _, _ in bench.decks] == ["ac_corner_summer", "ac_corner_0to7_stages"]
    assert bench.decks[0][3] == [params.BOOST] and bench.decks[1][3] == [0, 3, 7]

    # the reduced deck keeps the summer and drops the samplers, clocks and their nodes
    _, reduced, voltages, _ = bench.decks[1]
    assert "xsum" in reduced and "iibsum" in reduced
    assert not any(word in reduced for word in ("xseven", "iibseven", "vckdp", "rckdp", "vth0"))
    assert voltages == {"v(sump)": 1.9, "v(xsum.xq1.t)": 300.0}

    for code, result in zip([0, 3, 7], results):
        assert np.array_equal(result["bothre"], stages[code]["bothre"])
        assert np.array_equal(result["padre"], stages[code]["padre"])
        assert np.array_equal(result["sumre"], whole[params.BOOST]["sumre"])
        assert not np.array_equal(result["sumre"], stages[code]["sumre"])


def test_ac_at_one_code_takes_the_summer_at_the_state_code():
    whole, stages = ac_results(gain_scale=2.0), ac_results()
    bench = StubBench(whole, stages)
    results = bench.ac(params.Condition("temp", temperature=110.0), {"v(sump)": 1.9}, codes=[5])
    assert [deck for deck, _, _, _ in bench.decks] == ["ac_temp_summer", "ac_temp_5to5_stages"]
    assert np.array_equal(results[0]["bothre"], stages[5]["bothre"])
    assert np.array_equal(results[0]["sumre"], whole[params.BOOST]["sumre"])


# PINNED OPERATING POINT

def test_pins_hold_every_node_but_the_driven_ones():
    circuit = "\n".join(["vvcc vcc 0 dc 2.5", "etxcm txcm 0 vcc 0 0.62", ".subckt cell a b", "vinner a b 0",
                          ".ends cell", "x1 a b cell", "rload a vcc 1k"])
    state = {"time": 1.6e-8, "v(vcc)": 2.5, "v(txcm)": 1.55, "v(a)": 1.9, "v(x1.q.t)": 12.5,
             "v(x1#int)": 0.3, "i(vvcc)": -1e-3, "v(b)": 0.4}
    lines, held = params.pins(state, circuit)
    assert sorted(held.values()) == ["a", "b", "x1.q.t"]
    assert "lpin0 a pin0 1e+09" in lines.splitlines()
    assert "vpin0 pin0 0 dc 1.9" in lines.splitlines()
    assert not any(" vcc " in line or " txcm " in line for line in lines.splitlines())
    with pytest.raises(SpiceError):
        params.pins({"v(vcc)": 2.5, "i(vvcc)": 1e-3}, circuit)


def test_pin_current_takes_the_largest_electrical_pin():
    held = {"vpin0": "sump", "vpin1": "xsum.xq3.t", "vpin2": "sumn"}
    for first, second in ((2e-6, 5e-6), (5e-6, 2e-6)):
        point = {"i(vpin0)": first, "i(vpin1)": 7e-4, "i(vpin2)": -second}
        current, node = params.pin_current(point, held)
        assert current == pytest.approx(5e-6)
        assert node == ("sumn" if second > first else "sump")
    with pytest.raises(SpiceError):
        params.pin_current({"i(vpin0)": 1e-6, "i(vpin1)": 0.0}, held)
    with pytest.raises(SpiceError):
        params.pin_current({"i(vpin1)": 1e-3}, {"vpin1": "xsum.xq3.t"})


def test_ac_fails_when_the_two_decks_have_different_frequencies():
    whole, stages = ac_results(), ac_results()
    stages[2] = dict(stages[2], freq=stages[2]["freq"] * 1.01)
    with pytest.raises(SpiceError):
        StubBench(whole, stages).ac(params.Condition("corner"), {"v(sump)": 1.9}, codes=[0, 2])
    stages[2] = dict(stages[2], freq=stages[2]["freq"][:-1])
    with pytest.raises(SpiceError):
        StubBench(whole, stages).ac(params.Condition("corner"), {"v(sump)": 1.9}, codes=[0, 2])


# WHOLE DERIVATION

def ac_results(gain_scale=1.0, codes=range(8)):
    results = {}
    for code in codes:
        stage = dict(STAGE, gain=STAGE["gain"] * gain_scale, zero=STAGE["zero"] * (1 + code / 8))
        both = stage_response(FREQUENCY, **stage) ** 2
        summed = summer_response(FREQUENCY, 0.9 * gain_scale, 14e9)
        pad = 88.0 / 188.0
        results[code] = {"freq": FREQUENCY, "bothre": both.real, "bothim": both.imag, "sumre": summed.real,
                         "sumim": summed.imag, "padre": np.full(FREQUENCY.size, pad), "padim": np.zeros(FREQUENCY.size)}
    return results


def runs_at_a_corner():
    time = np.arange(0, 16e-9, 1e-12)
    quiet = np.full(time.size, -0.17)
    pulsed = quiet + 0.3 * np.exp(-((time - params.PULSE_LAUNCH - 2e-9) / 60e-12) ** 2)
    step_time = np.arange(0, 1e-9, 0.1e-12)
    pad = np.where(step_time > 100e-12, 0.2, -0.2)
    stage = dict(STAGE, zero=STAGE["zero"] * (1 + 7 / 8))
    summed = model_front_end(pad, 0.1e-12, stage, {"gain": 0.9, "pole": 14e9})
    late = np.interp(step_time - 8e-12, step_time, summed)
    codes = list(range(0, 64, 4)) + [0]
    clock = [(1e-9 + 70e-12 + code * 3.125e-12, 1e-9) for code in codes]
    return {
        "pulse": {"time": time, "v(padp)": pulsed / 2, "v(padn)": -pulsed / 2, "v(padpz)": quiet / 2,
                  "v(padnz)": -quiet / 2},
        "front": (ac_results(), {"time": step_time, "v(padp)": pad / 2, "v(padn)": -pad / 2,
                                 "v(sump)": late / 2, "v(sumn)": -late / 2}, {"ibsum": 0.97, "ibctle1": 1.02}),
        "front_temp": (ac_results(0.9), None, {}),
        "front_supply": (ac_results(1.02), None, {}),
        "clock": clock,
        "clock_temp": [(1e-9 + 75e-12 + code * 3.125e-12, 1e-9) for code in (0, 16, 32, 48)],
        "clock_supply": [(1e-9 + 69e-12 + code * 3.125e-12, 1e-9) for code in (0, 16, 32, 48)],
        "clk_to_q": 15e-12, "clk_to_q_temp": 18e-12, "clk_to_q_supply": 14.5e-12,
        "tap_gain": 0.87e-3, "tap_settled": 0.962, "threshold": 6e-3, "offset": -1e-6,
    }


def test_derive_gives_every_parameter_with_its_coefficients():
    parameters, figures, comments, failed = params.derive(runs_at_a_corner(), 83.0, -0.05, list(range(0, 64, 4)) + [0])
    assert failed == {}
    assert parameters["pad.pulse"].max() == pytest.approx(0.15, rel=1e-6)
    assert parameters["ctle.7.zero"] == pytest.approx(1.5e9 * 15 / 8, rel=1e-3)
    assert parameters["ctle.0.gain"] == pytest.approx(0.8, rel=1e-3)
    assert parameters["summer.pole"] == pytest.approx(14e9, rel=1e-3)
    assert parameters["delay.pad_to_summer"] == pytest.approx(8e-12, abs=0.3e-12)
    assert parameters["summer.limit"] > 1.0
    assert figures["bias_ratio_ibsum"] == 0.97 and figures["bias_ratio_ibctle1"] == 1.02
    assert parameters["clock.insertion"] == pytest.approx(70e-12)
    assert parameters["interp.phase"][63] == pytest.approx(63 * 3.125e-12)
    assert parameters["clock.insertion.temp"] == pytest.approx(5e-12 / 83.0)
    assert parameters["clock.insertion.supply"] == pytest.approx(-1e-12 / -0.05)
    assert parameters["clock.clk_to_q.temp"] == pytest.approx(3e-12 / 83.0)
    assert parameters["ctle.3.gain.temp"] == pytest.approx(-0.08 / 83.0, rel=1e-3)
    assert parameters["summer.gain.supply"] == pytest.approx(0.018 / -0.05, rel=1e-3)
    assert parameters["tap.settled"] == 0.962
    assert figures["termination_ohm"] == pytest.approx(88.0)
    assert any("termination 88.00 ohm" in comment for comment in comments)


def test_far_end_coefficients_only_at_the_codes_measured_there():
    runs = runs_at_a_corner()
    runs["front_temp"] = (ac_results(0.9, codes=[3]), None, {})
    runs["front_supply"] = (ac_results(1.02, codes=[3]), None, {})
    parameters, _, comments, failed = params.derive(runs, 83.0, -0.05, list(range(0, 64, 4)) + [0])
    assert failed == {}
    assert parameters["ctle.3.gain.temp"] == pytest.approx(-0.08 / 83.0, rel=1e-3)
    assert "ctle.2.gain.temp" not in parameters and "ctle.4.gain.supply" not in parameters
    assert parameters["summer.gain.supply"] == pytest.approx(0.018 / -0.05, rel=1e-3)
    assert any("temp coefficients of the CTLE at boost code 3" in comment for comment in comments)


def test_derive_names_what_a_failed_run_leaves_out():
    runs = runs_at_a_corner()
    del runs["tap_settled"], runs["clock_temp"]
    parameters, _, _, failed = params.derive(runs, 83.0, -0.05, list(range(0, 64, 4)) + [0])
    assert "tap.settled" not in parameters and "tap.settled" in failed
    assert "temp coefficients" in failed and "clock.insertion.temp" not in parameters
    assert "clock.insertion.supply" in parameters


def test_held_corners_keep_gains_and_cap_zeros_and_poles():
    from lestap.params import CORNER_LIMIT, held
    assert held("gain", 0.8) == 0.8
    assert held("pole2", 8.9e11) == CORNER_LIMIT
    assert held("zero", 1.2e9) == 1.2e9
    assert held("pole1", float("inf")) == CORNER_LIMIT
    assert held("pole", float("nan")) == CORNER_LIMIT


# RUNS ONE AFTER ANOTHER

def test_attempt_runs_in_order_and_keeps_each_failure():
    order = []

    def works(name, value):
        def run():
            order.append(name)
            return value
        return run

    def fails():
        order.append("broken")
        raise SpiceError("ngspice failed on broken.sp\nmore lines")

    done, failed = params.attempt({"first": works("first", 1), "broken": fails, "last": works("last", 3)})
    assert order == ["first", "broken", "last"]
    assert done == {"first": 1, "last": 3}
    assert failed == {"broken": "ngspice failed on broken.sp"}


def test_attempt_lets_a_programming_error_through():
    def wrong():
        raise KeyError("no such figure")

    with pytest.raises(KeyError):
        params.attempt({"wrong": wrong})


def test_simulate_counts_the_child_cpu_time(tmp_path):
    from lestap.spice import simulate

    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n"
                    ".control\ntran 10p 200n\nmeas tran top max v(b)\n.endc\n.end\n")
    code, cpu, wall = simulate(deck.name, tmp_path, tmp_path / "rc.log", 60)
    assert code == 0
    assert 0 < cpu <= wall * 1.05 + 0.05
    assert "top" in (tmp_path / "rc.log").read_text()


def test_simulate_stops_a_run_at_its_time_limit(tmp_path):
    from lestap.spice import simulate

    deck = tmp_path / "long.sp"
    deck.write_text("* long\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 0.01p 10u\n.endc\n.end\n")
    with pytest.raises(SpiceError, match="had not finished"):
        simulate(deck.name, tmp_path, tmp_path / "long.log", 0.5)


def test_usage_names_each_run_and_fails_on_an_unknown_one():
    from lestap.spice import Usage

    usage = Usage()
    usage.add("taps", 250.0, 260.0)
    usage.add("prbs", 800.0, 810.0)
    usage.add("prbs", 700.0, 705.0)
    assert usage.cpu("prbs") == 700.0
    assert usage.total() == 1750.0
    with pytest.raises(SpiceError):
        usage.cpu("phase_table")


def most_at_once(count, threads, monkeypatch, tmp_path):
    """Largest number of threads inside spice.slot at once, with count extra machine slots."""
    import threading
    import time

    from lestap import spice

    monkeypatch.setenv(spice.EXTRA, str(count))
    monkeypatch.setenv("TMPDIR", str(tmp_path))
    monkeypatch.setattr(spice.tempfile, "tempdir", None)
    inside, most, lock = [0], [0], threading.Lock()

    def work():
        with spice.slot(poll=0.01):
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(0.2)
            with lock:
                inside[0] -= 1

    workers = [threading.Thread(target=work) for _ in range(threads)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    return most[0]


def test_a_bench_runs_one_simulator_without_extra_slots(monkeypatch, tmp_path):
    assert most_at_once(0, 3, monkeypatch, tmp_path) == 1


def test_extra_slots_bound_the_simulators_at_once(monkeypatch, tmp_path):
    assert most_at_once(1, 4, monkeypatch, tmp_path) == 2
    assert most_at_once(2, 4, monkeypatch, tmp_path) == 3


def test_an_extra_slot_held_elsewhere_is_not_taken(monkeypatch, tmp_path):
    import fcntl

    monkeypatch.setenv("TMPDIR", str(tmp_path))
    folder = tmp_path / "lestap-simulators"
    folder.mkdir()
    with open(folder / "extra0.lock", "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        assert most_at_once(1, 3, monkeypatch, tmp_path) == 1


def test_a_garbled_extra_slot_count_fails(monkeypatch):
    from lestap import spice

    monkeypatch.setenv(spice.EXTRA, "three")
    with pytest.raises(SpiceError):
        with spice.slot():
            pass


def test_attempt_on_two_workers_keeps_every_result_and_failure():
    def value(number):
        return lambda: number

    def fails():
        raise ParamsError("no fit")

    done, failed = params.attempt({"a": value(1), "b": fails, "c": value(3), "d": value(4)}, workers=2)
    assert list(done) == ["a", "c", "d"] and done == {"a": 1, "c": 3, "d": 4}
    assert failed == {"b": "no fit"}


RC_DECK = """.include {netlist}
xrc in out rc
vin in 0 pulse(0 1 0 1n 1n 5n 10n)
.control
tran 10p 20n
set wr_singlescale
set wr_vecnames
wrdata rc.txt v(out)
meas tran top max v(out)
.endc"""


def bench_folder(root, name):
    from lestap.spice import Folder

    path = root / name
    path.mkdir()
    (path / "header.spice").write_text("* corner\n.temp 27\n")
    (path / "cells.spice").write_text(f"* The cells of bench {name}\n.subckt rc in out\nr1 in out 1k\nc1 out 0 1p\n.ends\n")
    return Folder(path, path / "header.spice", path / "cells.spice")


def test_two_benches_run_the_same_deck_each_in_its_own_folder(monkeypatch, tmp_path, capsys):
    from lestap import spice

    monkeypatch.chdir(tmp_path)
    usage = spice.Usage()
    monkeypatch.setattr(spice, "USAGE", usage)
    logs = {}
    for name in ("lane", "model"):
        folder = bench_folder(tmp_path, name)
        logs[name] = folder.run("rc", RC_DECK.format(netlist=folder.netlist))
        assert all((folder.path / file).is_file() for file in ("rc.sp", "rc.log", "rc.txt"))
    assert [run for run, _, _ in usage.runs] == ["rc", "rc"]
    assert all(cpu > 0 for _, cpu, _ in usage.runs)
    printed = capsys.readouterr().out.splitlines()
    assert len([line for line in printed if line.startswith("ngspice rc: ") and "CPU-s" in line]) == 2
    for log in logs.values():
        assert spice.measured(log, "top") == pytest.approx(1 - np.exp(-5), abs=0.02)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["lane", "model"]


def test_a_failed_run_fails_in_its_own_folder(tmp_path):
    folder = bench_folder(tmp_path, "lane")
    with pytest.raises(SpiceError, match="ngspice failed"):
        folder.run("rc", RC_DECK.format(netlist=folder.netlist).replace("xrc in out rc", "xrc in out nosuch"))


def timed_runs(names, events, seconds=0.3):
    import time

    def run(name):
        def work():
            events.append(("start", name))
            time.sleep(seconds)
            events.append(("stop", name))
            return name
        return work
    return {name: run(name) for name in names}


def test_a_worker_takes_its_slot_before_the_next_run(monkeypatch, tmp_path):
    from lestap import spice

    monkeypatch.setenv(spice.EXTRA, "0")
    monkeypatch.setattr(spice.tempfile, "tempdir", str(tmp_path))
    events = []
    done, failed = params.attempt(timed_runs("abc", events), workers=2)
    assert events == [("start", "a"), ("stop", "a"), ("start", "b"), ("stop", "b"), ("start", "c"), ("stop", "c")]
    assert done == {"a": "a", "b": "b", "c": "c"} and failed == {}


def test_a_second_worker_runs_on_a_free_extra_slot(monkeypatch, tmp_path):
    from lestap import spice

    monkeypatch.setenv(spice.EXTRA, "1")
    monkeypatch.setattr(spice.tempfile, "tempdir", str(tmp_path))
    events = []
    done, failed = params.attempt(timed_runs("ab", events, seconds=1.5), workers=2)
    assert sorted(events[:2]) == [("start", "a"), ("start", "b")]
    assert set(done) == {"a", "b"} and failed == {}


def test_the_block_decks_take_the_lane_pins_without_the_lane_bench():
    import subprocess
    import sys

    loaded = subprocess.run([sys.executable, "-c", "import sys, lestap.params, lestap.taps; "
                             "print(' '.join(sorted(name for name in sys.modules if name.startswith('lestap'))))"],
                            capture_output=True, text=True, check=True).stdout.split()
    assert "lestap.pins" in loaded and "lestap.params" in loaded
    assert "lestap.lane" not in loaded


def test_a_failed_operating_point_runs_once_more_with_the_node_shunts():
    bench = object.__new__(params.ParamsBench)
    bodies = []

    def run(name, condition, body):
        bodies.append(body)
        if len(bodies) == 1:
            raise SpiceError("ngspice failed on deck.sp (error:):\nthe operating point could not be simulated")
        return "log"

    bench.run = run
    assert bench.retried("ac", None, ["circuit"], "noopiter", [".control", ".endc"]) == "log"
    assert bodies[0].splitlines()[1] == ".options noopiter"
    assert bodies[1].splitlines()[1] == f".options noopiter {params.SHUNTS}"


def test_a_second_failure_of_the_operating_point_is_raised():
    bench = object.__new__(params.ParamsBench)

    def run(name, condition, body):
        raise SpiceError("ngspice failed on deck.sp (error:)")

    bench.run = run
    with pytest.raises(SpiceError):
        bench.retried("ac", None, ["circuit"], "noopiter", [".control", ".endc"])
