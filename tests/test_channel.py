import importlib.util
from pathlib import Path

import numpy as np
import pytest

GENERATOR = Path(__file__).resolve().parent.parent / "channel" / "gen_channel.py"
spec = importlib.util.spec_from_file_location("gen_channel", GENERATOR)
channel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(channel)


@pytest.fixture(scope="module")
def skin_1g():
    return channel.fit_skin()


@pytest.fixture(scope="module")
def lines(skin_1g):
    return channel.build_lines(skin_1g)


@pytest.fixture(scope="module")
def pulses(lines, tmp_path_factory):
    """ngspice transient of one leg of the committed netlist, and the IFFT of the analytic S21."""
    spice = channel.ngspice_pulse(tmp_path_factory.mktemp("pulse"), channel.NETLIST)
    fft = channel.fft_pulse(lambda f: channel.analytic_s21(lines, f))
    free = channel.fft_pulse(lambda f: channel.echo_free_s21(lines, f))
    return spice, fft, free


def db(value):
    return 20 * np.log10(np.abs(value))


# NETLIST

def test_committed_netlist_is_current(skin_1g):
    assert channel.NETLIST.read_text() == channel.netlist(skin_1g)


def test_element_count():
    cells = sum(length for _, _, length in channel.SEGMENTS) / channel.CELL
    steps = cells / channel.CELLS_PER_LOSS
    per_leg = 5 * cells + 17 * steps + 1
    assert channel.element_count(channel.NETLIST.read_text()) == 2 * per_leg


# TWO-PORTS WITH KNOWN ANSWERS

def test_matched_line_delay_and_loss(monkeypatch):
    monkeypatch.setattr(channel, "DC_RESISTANCE", 10.0)
    negligible = ((1e-12, 1e-9),), ((1e12, 1e-21),)
    line = channel.Line(50.0 * 6.7e-9, 6.7e-9 / 50.0, *negligible)
    f = np.array([10e9])
    s21 = channel.transmission(channel.uniform_line(line, 1.0, f))[0]
    assert abs(s21) == pytest.approx(np.exp(-10.0 / (2 * 50.0)), rel=1e-3)
    assert np.angle(s21 * np.exp(2j * np.pi * 10e9 * 6.7e-9)) == pytest.approx(0.0, abs=0.01)


def test_cell_is_allpass_with_its_delay():
    delay = 13.4e-12
    cell = channel.Cell(50 * delay / 3, 50 * delay / 6, delay / 50, delay / 50 / 12)
    f = np.array([1e8, 5e9, 20e9])
    s21 = channel.transmission(channel.cell_abcd(cell, f))
    assert np.allclose(np.abs(s21), 1.0, atol=1e-9)
    phase_delay = -np.angle(s21) / (2 * np.pi * f)
    assert np.allclose(phase_delay, delay, rtol=0.01)


def test_fft_pulse_of_a_through_is_half_the_source():
    time, voltage = channel.fft_pulse(lambda f: np.ones_like(f, complex))
    assert voltage.max() == pytest.approx(0.5, rel=0.01)
    above = time[voltage > 0.25]
    assert above[0] == pytest.approx(channel.PULSE_START + channel.EDGE / 2, abs=2e-12)
    assert above[-1] == pytest.approx(channel.PULSE_START + channel.UI + channel.EDGE / 2, abs=2e-12)


# LOSS

def test_sdd21_at_5ghz(lines):
    frequency, target = channel.TARGET
    assert db(channel.analytic_s21(lines, frequency)[0]) == pytest.approx(target, abs=0.05)
    assert db(channel.ladder_s21(lines, frequency)[0]) == pytest.approx(target, abs=0.5)


def test_ngspice_ac_matches_ladder(lines, tmp_path):
    deck = "\n".join([
        "* channel Sdd21",
        f".include {channel.NETLIST}",
        "vp sp 0 dc 0 ac 0.5",
        "vn sn 0 dc 0 ac 0.5 180",
        "rsp sp txp 50",
        "rsn sn txn 50",
        "xchannel txp txn padp padn channel",
        "rlp padp 0 50",
        "rln padn 0 50",
        ".control",
        "ac lin 10 1g 10g",
        "let sdd21 = 2 * (v(padp) - v(padn))",
        "wrdata sdd21.txt sdd21",
        ".endc",
        ".end",
    ])
    channel.run_ngspice(deck, tmp_path)
    f, real, imaginary = np.loadtxt(tmp_path / "sdd21.txt", ndmin=2).T
    assert len(f) == 10
    spice = db(real + 1j * imaginary)
    assert np.allclose(spice, db(channel.ladder_s21(lines, f)), atol=0.02)
    assert spice[f == channel.TARGET[0]][0] == pytest.approx(channel.TARGET[1], abs=0.5)


# PULSE RESPONSE

def test_pulse_matches_ifft(pulses):
    (spice_time, spice), (fft_time, fft), _ = pulses
    assert np.allclose(spice_time, fft_time, rtol=0, atol=1e-15)
    peak = fft.max()
    assert spice.max() == pytest.approx(peak, rel=0.05)
    assert abs(spice_time[np.argmax(spice)] - fft_time[np.argmax(fft)]) <= 5e-12

    # 2 ns from just before the first arrival, cursor and echoes included
    cursor = fft_time[np.argmax(fft)]
    window = (fft_time >= cursor - 0.5e-9) & (fft_time <= cursor + 1.5e-9)
    error = spice[window] - fft[window]
    assert np.sqrt(np.mean(error ** 2)) < 0.02 * peak


def test_echoes_in_both(pulses):
    spice, fft, free = pulses
    peak = fft[1].max()
    found = [channel.echoes(*response, free) for response in (spice, fft)]
    assert [k for k, _ in found[0]] == [3, 4]
    for (_, spice_echo), (_, fft_echo) in zip(*found):
        assert abs(spice_echo) > 0.002 * peak and abs(fft_echo) > 0.002 * peak
        assert np.sign(spice_echo) == np.sign(fft_echo)


def test_echo_check_finds_a_planted_echo(pulses):
    _, _, (time, free) = pulses
    shift = round(3 * channel.UI / channel.STEP)
    echoed = free + 0.02 * np.concatenate((np.zeros(shift), free[:-shift]))
    assert channel.echoes(time, echoed, (time, free))[0] == (3, pytest.approx(0.02 * free.max(), rel=1e-3))


# NGSPICE FAILURES

def test_ngspice_failure_raises(tmp_path):
    with pytest.raises(RuntimeError):
        channel.run_ngspice("* broken\nxmissing a b nosuch_subckt\n.tran 1p 1n\n.end\n", tmp_path)


def test_missing_waveform_raises(tmp_path):
    with pytest.raises(RuntimeError):
        channel.ngspice_pulse(tmp_path, tmp_path / "absent.sp")
