import numpy as np
import pytest

from lestap import lane
from lestap.linearity import (InputError, collect, compression, decode_pins, deck_pins, figure_parts, figure_weights, fit_matrix,
                              halves, independent_error, largest, marked_instants, marker_source, pattern_response,
                              pattern_rows, read_inputs, relative_compression, run_response, small_signal, stage_trace,
                              untapped, verdict, weighted_fit)
from lestap.measure import MeasureError, fit_pulse_response, prbs7

UI = lane.UI
DELAY = 1.234e-9                # synthetic launch to the summer
CLOCK_OFFSET = 7e-12            # synthetic data clock after the bit centre
RESPONSE = {0: 0.1, 2: 0.010, 3: -0.004}
TAPS = [(2, 5), (3, -2)]


# SMALL-SIGNAL FIT

def responses(constant, slope, cubic, swings=(0.4, 0.2, 0.1)):
    return [{k: constant[k] + slope[k] * swing + cubic[k] * swing ** 3 for k in constant} for swing in swings]


def test_cubic_term_comes_back_and_the_constant_is_not_scaled():
    constant = {2: 0.5e-3, 3: -0.2e-3, 4: 0.0, 5: 0.1e-3}
    slope = {2: -50e-3, 3: -20e-3, 4: -15e-3, 5: -5e-3}
    cubic = {2: 25e-3, 3: -10e-3, 4: 0.0, 5: 4e-3}
    terms = small_signal((0.4, 0.2, 0.1), responses(constant, slope, cubic))
    found = compression(terms, 0.4)
    for k in constant:
        assert found[k] == pytest.approx(cubic[k] * 0.064, abs=1e-9)
        assert terms[k][0] == pytest.approx(constant[k], abs=1e-9)
    assert found[2] == pytest.approx(1.6e-3, rel=0.01)
    assert found[3] == pytest.approx(-0.64e-3, rel=0.01)

    # A launch-independent 0.5 mV at k = 2 and a linear front end: no compression, where four
    # times the quarter launch would read 1.5 mV
    terms = small_signal((0.4, 0.2, 0.1), responses(constant, slope, {k: 0.0 for k in constant}))
    assert abs(compression(terms, 0.4)[2]) < 1e-9


def test_figure_weights_null_a_linear_response_and_give_the_cubic_term():
    swings = np.array([0.4, 0.2, 0.1])
    weights = figure_weights(swings, 0.4)
    assert weights @ np.ones(3) == pytest.approx(0.0, abs=1e-12)
    assert weights @ swings == pytest.approx(0.0, abs=1e-12)
    assert weights @ swings ** 3 == pytest.approx(0.064, rel=1e-9)
    assert np.abs(weights).sum() == pytest.approx(9.143, abs=1e-3)


def test_small_signal_needs_three_launches():
    three = responses({2: 0.0}, {2: 1.0}, {2: 0.0})
    with pytest.raises(MeasureError):
        small_signal((0.4, 0.2), three[:2])
    with pytest.raises(MeasureError):
        small_signal((0.4, 0.4, 0.1), three)
    with pytest.raises(MeasureError):
        small_signal((0.4, 0.2, 0.1), three[:2])


def test_largest_position_in_both_orders():
    assert largest({2: -1.5e-3, 3: 1.0e-3, 4: 0.2e-3, 5: 0.0}) == (2, -1.5e-3)
    assert largest({2: 1.0e-3, 3: -1.5e-3, 4: 0.2e-3, 5: 0.0}) == (3, -1.5e-3)
    assert largest({2: 0.1e-3, 3: 0.2e-3, 4: 0.3e-3, 5: 0.9e-3}) == (5, 0.9e-3)
    assert largest({2: 0.9e-3, 3: 0.3e-3, 4: 0.2e-3, 5: 0.1e-3}) == (2, 0.9e-3)
    with pytest.raises(MeasureError):
        largest({2: 1.0, 3: 1.0, 4: 1.0})


# UNCERTAINTY

SWINGS = (0.4, 0.2, 0.1)
WEIGHTS = figure_weights(SWINGS, 0.4)
SYMBOLS = prbs7(lane.PRBS_BITS)[lane.LEAD_BITS:lane.LEAD_BITS + 136]


def signed_at(symbols, k):
    signed = 2.0 * np.asarray(symbols) - 1.0
    return np.roll(signed, k)


def launch_levels(swing, constant, slope, cubic, symbols=SYMBOLS):
    """Summer levels of a front end whose h[k] is c + s A + q A^3 at launch A, main cursor in."""
    levels = 0.1 * swing * signed_at(symbols, 0) + 0.004
    for k in constant:
        levels = levels + (constant[k] + slope[k] * swing + cubic[k] * swing ** 3) * signed_at(symbols, k)
    return levels


CONSTANT = {2: 0.4e-3, 3: -0.1e-3, 4: 0.0, 5: 0.2e-3}
SLOPE = {2: -50e-3, 3: -20e-3, 4: 12e-3, 5: -5e-3}
CUBIC = {2: 20e-3, 3: -8e-3, 4: 0.0, 5: 3e-3}


def clean_runs():
    return [launch_levels(swing, CONSTANT, SLOPE, CUBIC) for swing in SWINGS]


def orthogonal_residual(seed=3, norm=1e-3):
    """A residual that no column of the fit sees, of known norm."""
    matrix, _, rows = fit_matrix(SYMBOLS)
    vector = np.random.default_rng(seed).normal(size=matrix.shape[0])
    vector -= matrix @ np.linalg.lstsq(matrix, vector, rcond=None)[0]
    residual = np.zeros(SYMBOLS.size)
    residual[rows] = vector * norm / np.linalg.norm(vector)
    return residual


def test_weighted_fit_is_the_weighted_sum_of_the_runs_fits():
    rng = np.random.default_rng(5)
    runs = [level + rng.normal(scale=2e-3, size=SYMBOLS.size) for level in clean_runs()]
    combined, _ = weighted_fit(runs, WEIGHTS, SYMBOLS)
    each = [fit_pulse_response(level, SYMBOLS, 2, 10)[0] for level in runs]
    terms = compression(small_signal(SWINGS, each), 0.4)
    for k in range(-2, 11):
        assert combined[k] == pytest.approx(sum(w * h[k] for w, h in zip(WEIGHTS, each)), abs=1e-12)
        assert combined[k] == pytest.approx(terms[k], abs=1e-12)


def test_known_cubic_comes_back_with_no_fit_error():
    figure, fit, step = figure_parts(clean_runs(), clean_runs(), SYMBOLS)
    for k in (2, 3, 4, 5):
        assert figure[k] == pytest.approx(CUBIC[k] * 0.064, abs=1e-12)
        assert fit[k] < 1e-12 and step[k] < 1e-12
    assert figure[2] == pytest.approx(1.28e-3, rel=1e-9)


def test_fit_error_follows_the_weights_of_the_run_that_carries_the_residual():
    residual = orthogonal_residual()

    def error(shares):
        runs = [level + share * residual for level, share in zip(clean_runs(), shares)]
        figure, fit = weighted_fit(runs, WEIGHTS, SYMBOLS)
        assert figure[2] == pytest.approx(CUBIC[2] * 0.064, abs=1e-12)
        return fit[2]

    one = error((1, 0, 0))
    assert one > 0
    assert error((0, 1, 0)) == pytest.approx(3.0 * one, rel=1e-6)       # 4.571 against 1.524
    assert error((0, 0, 1)) == pytest.approx(2.0 * one, rel=1e-6)       # 3.048
    assert error((1, 1, 0)) == pytest.approx(2.0 * one, rel=1e-6)       # 4.571 - 1.524
    assert error((1, 0, 1)) == pytest.approx(3.0 * one, rel=1e-6)       # 1.524 + 3.048
    assert error((1, 1, 1)) < 1e-9 * one                               # shared by every run
    assert error((0.4, 0.2, 0.1)) < 1e-9 * one                         # scales with the launch

    # Alone, its standard error is the residual over the freedom, through inv(X'X)
    matrix, _, _ = fit_matrix(SYMBOLS)
    freedom = matrix.shape[0] - matrix.shape[1]
    inverse = np.linalg.inv(matrix.T @ matrix)[4, 4]                   # column of k = 2
    assert one == pytest.approx(WEIGHTS[0] * 1e-3 / np.sqrt(freedom) * np.sqrt(inverse), rel=1e-9)


def test_fit_error_matches_the_spread_of_independent_noise():
    rng = np.random.default_rng(11)
    sigma = 1e-3
    found, estimates, independent = [], [], []
    for _ in range(400):
        runs = [level + rng.normal(scale=sigma, size=SYMBOLS.size) for level in clean_runs()]
        figure, fit = weighted_fit(runs, WEIGHTS, SYMBOLS)
        found.append(figure[2])
        estimates.append(fit[2])
        independent.append(independent_error(runs, WEIGHTS, SYMBOLS)[2])
    spread = np.std(found)
    assert np.mean(found) == pytest.approx(CUBIC[2] * 0.064, abs=3 * spread / np.sqrt(400))
    assert np.median(estimates) == pytest.approx(spread, rel=0.1)
    assert np.median(independent) == pytest.approx(spread, rel=0.1)
    # sigma sqrt(sum w^2) / sqrt(124 rows), to within the PRBS columns' small correlations
    assert spread == pytest.approx(sigma * np.sqrt(np.sum(WEIGHTS ** 2)) / np.sqrt(124), rel=0.15)


def test_fit_error_counts_a_repeated_prbs_period_once():
    pattern = np.random.default_rng(7).normal(scale=1e-3, size=127)
    errors = []
    for periods in (1, 2, 3):
        symbols = prbs7(127 * periods + 12)
        noise = np.tile(pattern, periods + 1)[:symbols.size]
        levels = 0.1 * signed_at(symbols, 0) - 10e-3 * signed_at(symbols, 2) + noise
        errors.append(weighted_fit([levels], [1.0], symbols)[1][2])
    # the same residual pattern in every period: no gain past the first, within the freedom
    assert errors[1] == pytest.approx(errors[0], rel=0.05)
    assert errors[2] == pytest.approx(errors[0], rel=0.06)


def test_shared_noise_cancels_where_independent_errors_would_not():
    noise = np.random.default_rng(2).normal(scale=1e-3, size=SYMBOLS.size)
    runs = [level + noise for level in clean_runs()]
    _, fit = weighted_fit(runs, WEIGHTS, SYMBOLS)
    assert fit[2] < 1e-9
    assert independent_error(runs, WEIGHTS, SYMBOLS)[2] > 1e-4


def test_step_part_follows_each_launchs_difference_with_its_sign():
    def step(shifts, k=2):
        coarse = [level + shift * signed_at(SYMBOLS, k) for level, shift in zip(clean_runs(), shifts)]
        figure, fit, parts = figure_parts(coarse, clean_runs(), SYMBOLS)
        assert figure[k] == pytest.approx(CUBIC[k] * 0.064, abs=1e-12) and fit[k] < 1e-12
        return parts[k]

    assert step((0.1e-3, 0, 0)) == pytest.approx(0.1524e-3, abs=1e-7)
    assert step((0, 0.1e-3, 0)) == pytest.approx(0.4571e-3, abs=1e-7)
    assert step((0, 0, 0.1e-3)) == pytest.approx(0.3048e-3, abs=1e-7)
    assert step((0.1e-3, 0.1e-3, 0)) == pytest.approx(0.3048e-3, abs=1e-7)
    assert step((0.1e-3, 0, 0.1e-3)) == pytest.approx(0.4571e-3, abs=1e-7)
    assert step((0, -0.1e-3, 0), k=4) == pytest.approx(0.4571e-3, abs=1e-7)
    assert step((0.1e-3, 0.1e-3, 0.1e-3)) < 1e-12
    assert step((0.4e-3, 0.2e-3, 0.1e-3)) < 1e-12


def test_halves_give_the_later_less_the_earlier():
    symbols = SYMBOLS
    middle = symbols.size // 2
    levels = 0.1 * signed_at(symbols, 0) - 10e-3 * signed_at(symbols, 2)
    levels[middle:] += -2e-3 * signed_at(symbols, 2)[middle:]
    difference, error = halves([levels], [1.0], symbols)
    assert difference[2] == pytest.approx(-2e-3, abs=1e-9)
    assert abs(difference[3]) < 1e-9 and error[2] < 1e-9
    difference, _ = halves([levels], [-1.0], symbols)
    assert difference[2] == pytest.approx(2e-3, abs=1e-9)


def test_missing_or_garbled_runs_fail():
    runs = clean_runs()
    with pytest.raises(MeasureError):
        weighted_fit(runs[:2], WEIGHTS, SYMBOLS)
    with pytest.raises(MeasureError):
        weighted_fit([runs[0], runs[1][:-1], runs[2]], WEIGHTS, SYMBOLS)
    garbled = runs[2].copy()
    garbled[40] = np.nan
    with pytest.raises(MeasureError):
        figure_parts(clean_runs(), [runs[0], runs[1], garbled], SYMBOLS)
    with pytest.raises(MeasureError):
        weighted_fit(runs, WEIGHTS, np.where(SYMBOLS == 1, 2, 0))
    with pytest.raises(MeasureError):
        weighted_fit([], [], SYMBOLS)


def test_verdict_met_missed_and_undecided():
    zero = {k: 0.0 for k in (2, 3, 4, 5)}
    small = {k: 0.1e-3 for k in (2, 3, 4, 5)}
    assert verdict({2: 0.8e-3, 3: -0.2e-3, 4: 0.0, 5: 0.1e-3}, small) == "met"
    assert verdict({2: 0.95e-3, 3: -0.2e-3, 4: 0.0, 5: 0.1e-3}, small) == "undecided"
    assert verdict({2: -1.05e-3, 3: -0.2e-3, 4: 0.0, 5: 0.1e-3}, small) == "undecided"
    assert verdict({2: -1.15e-3, 3: -0.2e-3, 4: 0.0, 5: 0.1e-3}, small) == "missed"
    assert verdict({2: 1.0e-3, 3: 0.0, 4: 0.0, 5: 0.0}, zero) == "met"
    # the worst position in either order, each with its own uncertainty
    assert verdict({2: 0.5e-3, 3: 0.9e-3, 4: 0.0, 5: 0.0}, {**zero, 3: 0.2e-3}) == "undecided"
    assert verdict({2: 0.9e-3, 3: 0.5e-3, 4: 0.0, 5: 0.0}, {**zero, 3: 0.2e-3}) == "met"
    assert verdict({2: 0.5e-3, 3: 1.3e-3, 4: 0.0, 5: 0.0}, {**zero, 2: 0.6e-3}) == "missed"
    assert verdict({2: 1.3e-3, 3: 0.5e-3, 4: 0.0, 5: 0.0}, {**zero, 2: 0.6e-3}) == "undecided"


def test_verdict_fails_on_a_missing_or_garbled_figure():
    with pytest.raises(MeasureError):
        verdict({2: 0.1e-3, 3: 0.0, 4: 0.0}, {k: 0.0 for k in (2, 3, 4, 5)})
    with pytest.raises(MeasureError):
        verdict({k: 0.0 for k in (2, 3, 4, 5)}, {2: 0.0, 3: 0.0, 4: 0.0, 5: float("nan")})
    with pytest.raises(MeasureError):
        verdict({k: 0.0 for k in (2, 3, 4, 5)}, {2: 0.0, 3: -0.1e-3, 4: 0.0, 5: 0.0})


def test_marker_source_puts_a_corner_on_every_instant():
    instants = marked_instants(12.3456789012e-9, 136)
    assert instants.size == 136
    assert instants[1] - instants[0] == pytest.approx(UI, abs=1e-17)
    assert np.abs(instants - (12.3456789012e-9 + UI * np.arange(136))).max() < 1e-16
    text = marker_source(instants)
    lines = text.splitlines()
    assert lines[0].startswith("vmark mark 0 pwl(0 0 ") and lines[-2] == "+ )" and lines[-1] == "rmark mark 0 1k"
    values = " ".join(line.removeprefix("vmark mark 0 pwl(").removeprefix("+ ") for line in lines[:-2]).split()
    times = np.array([float(value) for value in values[0::2]])
    assert times[0] == 0.0 and np.array_equal(times[1:], instants)
    assert [float(value) for value in values[1::2]][:5] == [0.0, 0.0, 1.0, 0.0, 1.0]
    assert not any(net in text for net in ("xlane", "sump", "padp", "vdd"))


# LMS UPDATE PATTERN

def test_pattern_rows_on_a_known_sequence():
    symbols = [1, 1, 1, 1, 0, 1, 1, 1, 0, 1, 1, 1, 1, 1]
    assert pattern_rows(symbols, postcursors=2, precursors=1).tolist() == [2, 6, 10, 11, 12]
    assert pattern_rows(symbols, postcursors=3, precursors=2).tolist() == [6, 10, 11]


def linear_levels(symbols, response, pattern_extra=None):
    signed = 2.0 * np.asarray(symbols) - 1.0
    levels = np.full(signed.size, 0.003)
    for k, h in response.items():
        levels += h * np.roll(signed, k)
    if pattern_extra:
        rows = pattern_rows(symbols)
        for k, extra in pattern_extra.items():
            levels[rows] += extra * signed[rows - k]
    return levels


def test_pattern_response_of_a_linear_front_end_is_its_response():
    symbols = prbs7(254)
    response = {-2: 0.002, -1: 0.02, 0: 0.1, 1: 0.03, 2: -0.012, 3: -0.006, 4: 0.004, 5: -0.003,
                6: 0.0025, 7: -0.0015, 8: 0.001, 9: 0.0, 10: 0.0005}
    found = pattern_response(linear_levels(symbols, response), symbols, response)
    for k in (-2, 2, 3, 4, 5):
        assert found[k] == pytest.approx(response[k], abs=1e-12)


def test_pattern_response_finds_a_pattern_dependent_post_cursor():
    symbols = prbs7(254)
    response = {0: 0.1, 2: -0.012, 3: -0.006, 6: 0.002, 7: -0.001, 8: 0.001}
    levels = linear_levels(symbols, response, pattern_extra={3: 0.0015})
    full = {k: response.get(k, 0.0) for k in range(-2, 11)}
    found = pattern_response(levels, symbols, full)
    assert found[3] - full[3] == pytest.approx(0.0015, abs=1e-12)
    assert found[2] == pytest.approx(-0.012, abs=1e-12)


def test_pattern_response_fails_on_too_few_rows():
    symbols = prbs7(30)
    with pytest.raises(MeasureError):
        pattern_response(np.zeros(30), symbols, {k: 0.0 for k in range(-2, 11)})


# CODES FROM THE LANE DECK

def test_pins_decode_to_the_codes_that_made_them():
    levels = lane.lane_codes((3, 3), (4, -17), (2, 9), -12, 45)
    assert decode_pins(levels) == (3, 45, [(4, -17), (2, 9)], -12)
    zero = untapped(levels)
    assert decode_pins(zero) == (3, 45, [(4, 0), (2, 0)], -12)
    assert zero == lane.lane_codes((3, 3), (4, 0), (2, 0), -12, 45)


def test_pins_of_two_boost_codes_or_a_wrong_edge_code_fail():
    with pytest.raises(InputError):
        decode_pins(lane.lane_codes((3, 4), (2, 1), (3, 1), 0, 10))
    levels = lane.lane_codes((3, 3), (2, 1), (3, 1), 0, 10)
    levels[-18:] = lane.interp_controls(30)
    with pytest.raises(InputError):
        decode_pins(levels)


def test_deck_pins_read_each_static_source_once():
    levels = lane.lane_codes((2, 2), (2, 3), (5, -4), 7, 20)
    text = lane.lane_instance(levels)
    assert deck_pins(text) == levels
    with pytest.raises(InputError):
        deck_pins(text.replace("vth3 th3_s", "vth3x th3_s"))
    with pytest.raises(InputError):
        deck_pins(text + "\nvboost10 boost10_s 0 0")


def test_tx_source_launch_scales_and_keeps_the_default_text():
    bits = prbs7(40)
    assert lane.tx_source(bits) == lane.tx_source(bits, swing=0.4)
    assert lane.tx_source(bits, swing=0.2) == lane.tx_source(bits).replace("0.200", "0.100")


# LANE RUN FOLDER

def synthetic_lane(folder, residual_shift=0.0, limit=lane.PRBS_STEP_LIMIT, drop=()):
    """A lane run folder whose summer is a known pulse response, DELAY after launch, with the data
    clock CLOCK_OFFSET after each bit centre."""
    folder.mkdir(parents=True, exist_ok=True)
    bits = prbs7(lane.PRBS_BITS)
    stop = lane.TX_START + len(bits) * UI
    codes = lane.lane_codes((3, 3), TAPS[0], TAPS[1], 6, 40)
    (folder / "prbs.sp").write_text("\n".join([
        "* prbs", lane.tx_source(bits), lane.lane_instance(codes), lane.PRBS_OPTIONS, ".control",
        f"tran 1p {stop:.4e} {0.0:.4e} {limit:.4e} uic", ".endc"]))

    signed = 2.0 * bits - 1.0
    levels = sum(h * np.concatenate((np.full(k, -1.0), signed[:signed.size - k])) for k, h in RESPONSE.items())
    starts = lane.TX_START + DELAY + UI * np.arange(bits.size)
    points = np.column_stack([starts + 5e-12, starts + UI - 5e-12]).ravel()
    time = np.arange(0.0, stop, 1e-12)
    summer = np.interp(time, points, np.repeat(levels, 2), left=-0.1)
    clock = np.sin(np.pi * (time - (lane.TX_START + DELAY + UI / 2 + CLOCK_OFFSET)) / UI)
    columns = {"time": time, "v(xlane.sump)": summer / 2, "v(xlane.sumn)": -summer / 2,
               "v(xlane.ckdp)": clock / 2, "v(xlane.ckdn)": -clock / 2}
    names = [name for name in columns if name not in drop]
    np.savetxt(folder / "prbs.txt", np.column_stack([columns[name] for name in names]), header=" ".join(names),
               comments="")

    log = ["boost_code = 3", f"residual_a_mv = {RESPONSE[2] * 1e3 + residual_shift:.3f}",
           f"residual_b_mv = {RESPONSE[3] * 1e3:.3f}"]
    (folder / "command.log").write_text("\n".join(log) + "\n")
    for name in ("params.txt", "header.spice", "lane_cells.spice"):
        (folder / name).write_text("* placeholder\n")
    return bits


def test_collect_finds_the_codes_and_the_data_instant(tmp_path):
    bits = synthetic_lane(tmp_path / "lane_run")
    inputs = collect(tmp_path / "lane_run", tmp_path / "linearity")
    assert (inputs.boost, inputs.data_code, inputs.taps, inputs.threshold) == (3, 40, TAPS, 6)
    expected = lane.TX_START + lane.LEAD_BITS * UI + DELAY + UI / 2 + CLOCK_OFFSET
    assert inputs.instant == pytest.approx(expected, abs=0.2e-12)
    assert inputs.count == int((len(bits) * UI - DELAY - UI / 2) / UI) - 2 - lane.LEAD_BITS
    assert inputs.lane_h[2] == pytest.approx(RESPONSE[2], abs=1e-6)
    assert inputs.lane_h[3] == pytest.approx(RESPONSE[3], abs=1e-6)
    assert (tmp_path / "linearity" / "lane" / "prbs.sp").is_file()
    assert read_inputs(tmp_path / "linearity").instant == inputs.instant


def test_collect_fails_without_the_report(tmp_path):
    synthetic_lane(tmp_path / "lane_run")
    (tmp_path / "lane_run" / "command.log").unlink()
    with pytest.raises(InputError):
        collect(tmp_path / "lane_run", tmp_path / "linearity")


def test_collect_fails_without_the_summer(tmp_path):
    synthetic_lane(tmp_path / "lane_run", drop=("v(xlane.sumn)",))
    with pytest.raises(InputError):
        collect(tmp_path / "lane_run", tmp_path / "linearity")


def test_collect_fails_on_a_garbled_waveform(tmp_path):
    synthetic_lane(tmp_path / "lane_run")
    path = tmp_path / "lane_run" / "prbs.txt"
    path.write_text(path.read_text()[:5000] + "\n1.0e-9 nan? 0.1\n")
    with pytest.raises(InputError):
        collect(tmp_path / "lane_run", tmp_path / "linearity")


def test_collect_fails_when_the_instant_misses_the_lane_residual(tmp_path):
    synthetic_lane(tmp_path / "lane_run", residual_shift=0.05)
    with pytest.raises(InputError):
        collect(tmp_path / "lane_run", tmp_path / "linearity")


def test_collect_fails_on_another_step_limit(tmp_path):
    synthetic_lane(tmp_path / "lane_run", limit=2e-12)
    with pytest.raises(InputError):
        collect(tmp_path / "lane_run", tmp_path / "linearity")


# ONE RUN

class FakeBench:
    def __init__(self, folder, wave):
        self.folder = type("Folder", (), {"path": folder})()
        self.wave = wave

    def deck(self, bits, codes, stop, saves, name, **settings):
        self.settings = dict(settings, codes=codes)
        return self.wave, ""


def test_run_response_fits_at_the_instant_and_fails_without_the_summer(tmp_path):
    synthetic_lane(tmp_path / "lane_run")
    inputs = collect(tmp_path / "lane_run", tmp_path / "linearity")
    with open(tmp_path / "linearity" / "lane" / "prbs.txt") as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    wave = {name: data[:, index] for index, name in enumerate(names)}
    for stage in ("c1", "c2"):
        wave[f"v(xlane.{stage}p)"] = wave["v(xlane.sump)"] * 0.5
        wave[f"v(xlane.{stage}n)"] = wave["v(xlane.sumn)"] * 0.5

    bench = FakeBench(tmp_path, wave)
    response, levels, shift, stages = run_response(bench, inputs, "half", inputs.instant)
    time, signal = stages["first stage"]
    assert np.allclose(signal, 0.5 * (wave["v(xlane.sump)"] - wave["v(xlane.sumn)"]))
    assert response[2] == pytest.approx(RESPONSE[2], abs=1e-6)
    assert levels.size == inputs.count
    assert abs(shift) < 0.2e-12
    assert bench.settings["swing"] == 0.2 and bench.settings["limit"] == lane.PRBS_STEP_LIMIT
    assert decode_pins(bench.settings["codes"])[2] == [(2, 0), (3, 0)]
    assert bench.settings["probes"] == marker_source(marked_instants(inputs.instant, inputs.count))
    run_response(bench, inputs, "quarter_fine", inputs.instant)
    assert bench.settings["swing"] == 0.1 and bench.settings["limit"] == 2e-12

    # Samples must fall on the simulator's own time points
    late = inputs.instant + 0.4e-12
    with pytest.raises(InputError):
        run_response(FakeBench(tmp_path, wave), inputs, "full", late)
    instants = marked_instants(late, inputs.count)
    time = np.union1d(wave["time"], instants)
    marked = {name: np.interp(time, wave["time"], values) for name, values in wave.items()}
    response, _, _, _ = run_response(FakeBench(tmp_path, marked), inputs, "full", late)
    assert response[2] == pytest.approx(RESPONSE[2], abs=1e-6)

    del wave["v(xlane.c2n)"]
    with pytest.raises(InputError):
        run_response(FakeBench(tmp_path, wave), inputs, "full", inputs.instant)
    del wave["v(xlane.sump)"]
    with pytest.raises(InputError):
        run_response(FakeBench(tmp_path, wave), inputs, "full", inputs.instant)


# STAGE TRACE

def stage_wave(bits, response, delay):
    signed = 2.0 * bits - 1.0
    levels = sum(h * np.concatenate((np.full(k, -1.0), signed[:signed.size - k])) for k, h in response.items())
    starts = lane.TX_START + delay + UI * np.arange(bits.size)
    points = np.column_stack([starts + 5e-12, starts + UI - 5e-12]).ravel()
    time = np.arange(0.0, lane.TX_START + len(bits) * UI, 1e-12)
    return time, np.interp(time, points, np.repeat(levels, 2), left=-0.1)


def test_relative_compression_of_a_known_cubic():
    terms = small_signal((0.4, 0.2, 0.1), responses({2: 1e-3, 3: 0.0}, {2: -50e-3, 3: 20e-3}, {2: 25e-3, 3: 5e-3}))
    relative = relative_compression(terms, 0.4)
    assert relative[2] == pytest.approx(25e-3 * 0.16 / -50e-3, rel=1e-6)
    assert relative[3] == pytest.approx(5e-3 * 0.16 / 20e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        relative_compression({2: (0.0, 0.0, 1.0)}, 0.4)


def test_stage_trace_places_the_compression_in_its_stage():
    bits = prbs7(lane.PRBS_BITS)
    count = 120
    swings = (0.4, 0.2, 0.1)

    def response(swing, squeeze):
        # post-cursors shrink as squeeze * A^2 of their small-signal value
        return {0: 0.5 * swing, 1: 0.1 * swing, 2: -0.05 * swing * (1 - squeeze * swing ** 2),
                3: -0.02 * swing, 4: 0.01 * swing * (1 - squeeze * swing ** 2), 5: 0.005 * swing}

    for first, second in ((0.5, 0.0), (0.0, 0.5)):
        waves = [{"first stage": stage_wave(bits, response(swing, first), 0.9e-9),
                  "second stage": stage_wave(bits, response(swing, second), 1.05e-9)} for swing in swings]
        trace = stage_trace(waves, bits, count, swings)
        assert trace["first stage"][2] == pytest.approx(-first * 0.16, abs=1e-3)
        assert trace["second stage"][2] == pytest.approx(-second * 0.16, abs=1e-3)
        assert trace["first stage"][4] == pytest.approx(-first * 0.16, abs=1e-3)
        assert abs(trace["first stage"][3]) < 1e-3 and abs(trace["second stage"][5]) < 1e-3


# REPORT

def report_of(cubic, coarse_shift=1e-4, garble=None):
    """The report of six runs whose h[3] has the given cubic term, with the 4 ps run at full
    launch reading h[3] coarse_shift higher than the 2 ps one."""
    from lestap.linearity import RUNS, Inputs, report
    from lestap.spice import USAGE

    bits = prbs7(lane.PRBS_BITS)
    count = 136
    signed = 2.0 * bits[lane.LEAD_BITS:lane.LEAD_BITS + count] - 1.0
    codes = lane.lane_codes((3, 3), (2, 11), (4, -2), 16, 58)
    inputs = Inputs(bits, codes, 3, 58, [(2, 11), (4, -2)], 16, 1e-8, count, {})

    def response(swing):
        return {k: (0.1 if k == 0 else -0.01 / k) * swing / 0.4 + cubic * swing ** 3 * (k == 3) + 0.0003
                for k in range(-2, 11)}

    results = {}
    for name, (swing, _) in RUNS.items():
        h = response(swing)
        if name == "full":
            h[3] += coarse_shift
        stage = stage_wave(bits, {k: value for k, value in h.items() if k >= 0}, 1e-9)
        results[name] = (h, sum(h[k] * np.roll(signed, k) for k in h), 0.0,
                         {"first stage": stage, "second stage": stage})
        USAGE.add(name, 100.0, 50.0)
    if garble:
        garble(results)
    return report("tt", inputs, results, response(0.4))


def test_report_prints_the_figure_its_uncertainty_and_a_miss():
    text = report_of(-0.02)
    # k = 3: -0.02 V/V^3 at 0.4 V is 1.280 mV; the 4 ps run at full launch 0.1 mV off moves it by 1.524 x 0.1
    assert "linearity_mv = 1.280" in text and "linearity_position = 3" in text
    assert "linearity_uncertainty_mv = 0.152" in text and "linearity_step_mv = 0.152" in text
    assert "linearity_fit_mv = 0.000" in text
    assert "linearity_verdict = missed" in text and "linearity_met = 0" in text
    assert "1.280 +- 0.152 mV at k = 3" in text and text.count(": missed") == 1
    assert "cpu_s = 600.0" in text and "50.0 s wall" in text
    # k = 3: cubic -0.02 V/V^3 at 0.4 V over a slope of -1/120: +38.4 % in every stage
    rows = {line.split()[0]: line.split()[-3] for line in text.splitlines() if line.startswith(("  first", " second", "       summer"))}
    assert rows == {"first": "38.40", "second": "38.40", "summer": "38.40"}


def test_report_calls_a_straddled_target_undecided_and_a_clear_one_met():
    text = report_of(-0.015)
    assert "linearity_mv = 0.960" in text and "linearity_uncertainty_mv = 0.152" in text
    assert "linearity_verdict = undecided" in text and "linearity_met = 0" in text
    text = report_of(-0.015, coarse_shift=-0.02e-3)
    assert "linearity_uncertainty_mv = 0.030" in text and "linearity_verdict = met" in text
    text = report_of(0.010, coarse_shift=0.3e-3)
    assert "linearity_mv = 0.640" in text and "linearity_uncertainty_mv = 0.457" in text
    assert "linearity_verdict = undecided" in text


def test_report_fails_on_a_missing_or_garbled_run():
    with pytest.raises(MeasureError):
        report_of(-0.02, garble=lambda results: results.pop("half"))

    def short(results):
        h, levels, shift, stages = results["quarter_fine"]
        results["quarter_fine"] = (h, levels[:-3], shift, stages)
    with pytest.raises(MeasureError):
        report_of(-0.02, garble=short)

    def blank(results):
        h, levels, shift, stages = results["half"]
        results["half"] = (h, np.where(np.arange(levels.size) == 50, np.nan, levels), shift, stages)
    with pytest.raises(MeasureError):
        report_of(-0.02, garble=blank)


def test_run_folder_runs_ngspice_with_its_own_time_limit(tmp_path, monkeypatch):
    from lestap import linearity
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    cells.write_text("* cells\n")
    limits = []

    def simulate(self, name, deck, log, timeout):
        limits.append(timeout)
        log.write_text(f"ran {name}\n")

    monkeypatch.setattr(linearity.Folder, "simulate", simulate)
    folder = linearity.RunFolder(tmp_path / "runs", header, cells)
    assert folder.run("full", "* body") == "ran full\n"
    assert folder.run("half", "* body", 60) == "ran half\n"
    assert limits == [linearity.TIMEOUT, 60]
