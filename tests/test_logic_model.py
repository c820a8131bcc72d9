import sys
from pathlib import Path

import numpy as np
import pytest

from lestap import logic, model
from lestap.logic import BenchError
from lestap.model import trace

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import model_nominal  # noqa: E402


# NOMINAL PARAMETERS

def test_pad_pulse_holds_the_line_dc():
    pulse, vdc = model_nominal.pad_pulse()
    resistance = 11.0 * 0.28
    expected = 0.4 * 44.0 / (50.0 + resistance + 44.0)
    assert vdc == pytest.approx(expected, rel=1e-3)
    # the file keeps 20 ns, which loses only the end of the skin-effect tail
    assert pulse.sum() * model_nominal.STEP / model_nominal.UI == pytest.approx(expected, rel=0.03)
    assert np.argmax(pulse) * model_nominal.STEP == pytest.approx(1.95e-9, abs=0.1e-9)


def test_ctle_codes_span_flat_to_top_boost():
    top = model_nominal.ctle_zero_top()
    boost = 20 * np.log10(model_nominal.magnitude(5e9, top, model_nominal.CTLE_POLE1, model_nominal.CTLE_POLE2))
    assert boost == pytest.approx(8.6, abs=0.01)
    assert model_nominal.ctle_zero(0, top) == pytest.approx(model_nominal.CTLE_POLE1)
    zeros = [model_nominal.ctle_zero(code, top) for code in range(8)]
    assert zeros == sorted(zeros, reverse=True)


# MODEL, KNOWN ANSWER
# A 100 mV rectangle one UI wide, filters at 100 GHz that settle well within half a UI, and
# a summer gain of 2: each data sample is 0.2 V times the bit plus the tap's 1 mV a code on
# the bit two before.

def known_parameters(path, settled=1.0, clk_to_q=0.0, limit=1e3):
    pulse = [0.1] * 100 + [0.0] * 5000
    lines = ["ui 1e-10", "pad.dt 1e-12", "pad.pulse " + " ".join(f"{value:g}" for value in pulse)]
    for code in range(8):
        lines += [f"ctle.{code}.gain 1", f"ctle.{code}.zero 1e11", f"ctle.{code}.pole1 1e11", f"ctle.{code}.pole2 1e11"]
    lines += ["summer.gain 2", "summer.pole 1e11", "delay.pad_to_summer 0", f"summer.limit {limit:g}", "tap.gain 1e-3", f"tap.settled {settled:g}",
              "threshold.step 5e-3", "sampler.offset 0", "clock.insertion 0", f"clock.clk_to_q {clk_to_q:g}",
              "interp.phase " + " ".join(f"{code * 3.125e-12:g}" for code in range(64)),
              "noise.rms 0", "rj.rms 0"]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return logic.build(folder=tmp_path_factory.mktemp("model"))


@pytest.mark.parametrize("weight", [10, -10])
def test_samples_follow_the_pulse_and_the_tap(binary, tmp_path, weight):
    parameters = known_parameters(tmp_path / "known.txt")
    samples = tmp_path / "samples.txt"
    eye = model.wave(binary, parameters, 0, 16, (2, weight), (5, 0), 3, 127, samples=samples)
    rows = np.loadtxt(samples)
    assert len(rows) == 127 and rows[0, 0] == 3
    levels = 2 * rows[:, 1] - 1
    expected = 0.2 * levels[2:] + 1e-3 * weight * levels[:-2]
    assert rows[2:, 2] == pytest.approx(expected, abs=1e-6)
    assert eye == pytest.approx(0.4 - 2e-3 * abs(weight), abs=1e-6)


def test_compression_acts_on_the_data_path_and_the_tap_adds_after_it(binary, tmp_path):
    parameters = known_parameters(tmp_path / "known.txt", limit=0.3)
    samples = tmp_path / "samples.txt"
    eye = model.wave(binary, parameters, 0, 16, (2, 10), (5, 0), 3, 127, samples=samples)
    rows = np.loadtxt(samples)
    levels = 2 * rows[:, 1] - 1
    data = 0.3 * np.tanh(0.2 / 0.3)
    assert rows[2:, 2] == pytest.approx(data * levels[2:] + 10e-3 * levels[:-2], abs=1e-6)
    assert eye == pytest.approx(2 * data - 20e-3, abs=1e-6)


def test_waveform_meets_the_samples_at_the_sampling_instants(binary, tmp_path):
    parameters = known_parameters(tmp_path / "known.txt", settled=0.9, clk_to_q=17e-12)
    samples, waveform = tmp_path / "samples.txt", tmp_path / "wave.txt"
    model.wave(binary, parameters, 0, 16, (3, -12), (5, 7), 10, 40, samples=samples, waveform=waveform)
    rows, wave = np.loadtxt(samples), np.loadtxt(waveform)
    assert wave[0, 0] == pytest.approx(0.0, abs=1e-15)
    instants = 50e-12 + 100e-12 * np.arange(len(rows))
    nearest = [np.argmin(abs(wave[:, 0] - instant)) for instant in instants]
    assert wave[nearest, 1] == pytest.approx(rows[:, 2], abs=1e-6)
    # between the instants the taps still move, so the waveform is not the samples held
    middle = [np.argmin(abs(wave[:, 0] - instant - 30e-12)) for instant in instants[5:]]
    assert np.max(abs(wave[middle, 1] - rows[5:, 2])) > 1e-3


@pytest.mark.parametrize("ppm", [200, -200])
def test_frequency_offset_moves_the_sampling_instant_and_keeps_its_phase(binary, tmp_path, ppm):
    # A far end faster by ppm sends each symbol ppm * 1e-6 UI earlier than the last, so over
    # 20 words (1280 UI) the sampling instant moves 0.256 UI later against the cursor. The
    # opposite offset, set after the middle print, holds from the middle of the next word
    # on, so it runs for one word fewer than the first and leaves two words of drift.
    parameters = known_parameters(tmp_path / "known.txt")
    figures, _ = logic.run_model(binary, {"params": parameters, "mode": "speed", "speed_words": 40, "ppm": ppm,
                                          "ppm_second": -ppm, "boost": 0},
                                 required=("offset_start_ui", "offset_middle_ui", "offset_end_ui", "done"))
    def drift(offset, words):
        return words * 64 * (1 - 1 / (1 + offset * 1e-6))

    def wrapped(value):
        return (value + 0.5) % 1.0 - 0.5

    moved = figures["offset_middle_ui"] - figures["offset_start_ui"]
    assert wrapped(moved) == pytest.approx(drift(ppm, 20), abs=1e-3)
    back = figures["offset_end_ui"] - figures["offset_start_ui"]
    assert wrapped(back) == pytest.approx(drift(ppm, 21) + drift(-ppm, 19), abs=1e-3)


# LATCH OFFSETS
# Every sample is +-0.2 V with the taps at zero, so an offset beyond 0.2 V fixes its own
# latch's decisions and leaves the other latch's alone.

@pytest.mark.parametrize("latch, offset, decided", [("offset_even", 0.25, 0), ("offset_even", -0.25, 1),
                                                    ("offset_odd", 0.25, 0), ("offset_odd", -0.25, 1)])
def test_a_data_offset_moves_its_own_latchs_decisions(binary, tmp_path, latch, offset, decided):
    parameters = known_parameters(tmp_path / "known.txt")
    samples = tmp_path / "samples.txt"
    model.wave(binary, parameters, 0, 16, (2, 0), (5, 0), 3, 127, samples=samples, offsets={latch: offset})
    rows = np.loadtxt(samples)
    moved = rows[:, 0] % 2 == (0 if latch == "offset_even" else 1)
    assert np.all(rows[moved, 3] == decided)
    assert np.array_equal(rows[~moved, 3], rows[~moved, 1])
    assert np.any(rows[moved, 1] != decided)


def test_an_offset_within_the_eye_moves_no_decision(binary, tmp_path):
    parameters = known_parameters(tmp_path / "known.txt")
    samples = tmp_path / "samples.txt"
    model.wave(binary, parameters, 0, 16, (2, 0), (5, 0), 3, 127, samples=samples,
               offsets={"offset_even": 0.15, "offset_odd": -0.15})
    rows = np.loadtxt(samples)
    assert np.array_equal(rows[:, 3], rows[:, 1])


def test_an_unknown_latch_or_a_garbled_offset_fails(binary, tmp_path):
    parameters = known_parameters(tmp_path / "known.txt")
    with pytest.raises(BenchError, match="no latch"):
        model.wave(binary, parameters, 0, 16, (2, 0), (5, 0), 0, 16, offsets={"offset_data": 0.01})
    with pytest.raises(BenchError, match="bad value"):
        logic.run_model(binary, {"params": parameters, "mode": "wave", "offset_even": "0.01x"})


def test_garbled_parameter_file_fails(binary, tmp_path):
    parameters = known_parameters(tmp_path / "known.txt")
    parameters.write_text(parameters.read_text().replace("tap.gain 1e-3", "tap.gain 1e-3x"))
    with pytest.raises(BenchError, match="bad value"):
        model.wave(binary, parameters, 0, 16, (2, 0), (5, 0), 0, 16)


def test_missing_parameter_fails(binary, tmp_path):
    parameters = known_parameters(tmp_path / "known.txt")
    parameters.write_text(parameters.read_text().replace("summer.pole 1e11\n", ""))
    with pytest.raises(BenchError, match="summer.pole"):
        model.wave(binary, parameters, 0, 16, (2, 0), (5, 0), 0, 16)


# TRAINING TRACE

def fake_model(folder, rows):
    """A stand-in for the model binary that writes the given trace rows and its figures."""
    script = folder / "fake_model"
    body = "\\n".join(rows)
    script.write_text("#!/bin/sh\n"
                      "for argument in \"$@\"; do case \"$argument\" in +trace_file=*) file=\"${argument#+trace_file=}\";; esac; done\n"
                      f"printf '{body}' > \"$file\"\n"
                      "echo 'trained = 1'\necho 'done = 1'\n")
    script.chmod(0o755)
    return script


def test_trace_reads_the_columns_in_order(tmp_path):
    binary = fake_model(tmp_path, ["16 3 0 2 0 3 0", "32 4 -31 2 -5 3 7"])
    columns = trace(binary, tmp_path / "params.txt", 5, tmp_path / "trace.txt")
    assert columns[0] == [16, 32]
    assert columns[2] == [0, -31]
    assert columns[4] == [0, -5] and columns[6] == [0, 7]


def test_trace_fails_on_a_garbled_or_empty_trace(tmp_path):
    with pytest.raises(BenchError):
        trace(fake_model(tmp_path, ["16 3 0 2 0 3"]), tmp_path / "params.txt", 5, tmp_path / "trace.txt")
    with pytest.raises(BenchError):
        trace(fake_model(tmp_path, []), tmp_path / "params.txt", 5, tmp_path / "trace.txt")
