#!/usr/bin/env python3
import argparse
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "channel.sp"

# LINE
PORT = 50.0                 # ohm, single-ended reference at both ends
DELAY = 6.7e-9              # s/m at REFERENCE
REFERENCE = 5e9             # Hz, where Z0 and DELAY hold
DC_RESISTANCE = 11.0        # ohm/m
LOSS_TANGENT = 0.02
PAD = 200e-15               # F per side
FIT_BAND = (10e6, 20e9)     # Hz, where R follows sqrt(f) and G follows f
SKIN_CORNERS = np.geomspace(8e6, 10e9, 4)
DIELECTRIC_CORNERS = np.geomspace(12.5e6, 16e9, 4)
TARGET = (5e9, -14.0)       # Hz, dB of Sdd21

# Segments from the transmitter to the pad: name, line, length in m
SEGMENTS = (("host", "trace", 250e-3), ("connector", "connector", 10e-3), ("module", "trace", 20e-3))
IMPEDANCE = {"trace": 50.0, "connector": 70.0}

# LADDER
CELL = 2e-3                 # m, 13.4 ps
CELLS_PER_LOSS = 5
COUPLING = 0.5

# PULSE CHECK
UI = 100e-12
EDGE = 30e-12
PULSE_START = 100e-12
STEP = 1e-12
STOP = 4e-9
ECHO_PATHS = (20e-3, 30e-3)  # m, pad to the connector's near and far edges


def rounded(value):
    return float(f"{value:.4g}")


# LINE MODEL

@dataclass(frozen=True)
class Line:
    inductance: float       # H/m
    capacitance: float      # F/m
    skin: tuple             # parallel R-L pairs in series: (ohm/m, H/m)
    dielectric: tuple       # series R-C pairs to ground: (ohm m, F/m)


def relaxation(f, corner):
    x = 1j * np.asarray(f, float)[..., None] / corner
    return x / (1 + x)


def pair_weights(exponent, corners):
    """Weights w of sum w Re(relaxation) that follow (f / 1 GHz)^exponent over the fit band."""
    f = np.geomspace(*FIT_BAND, 300)
    target = (f / 1e9) ** exponent
    basis = relaxation(f, corners).real / target[:, None]
    weights = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)[0]
    return np.array([rounded(w) for w in weights])


def make_line(impedance, skin_1g):
    skin_r = skin_1g * pair_weights(0.5, SKIN_CORNERS)
    skin = tuple((r, r / (2 * np.pi * fc)) for r, fc in zip(skin_r, SKIN_CORNERS))
    dielectric_g = 2 * np.pi * 1e9 * DELAY / impedance * LOSS_TANGENT * pair_weights(1.0, DIELECTRIC_CORNERS)
    dielectric = tuple((1 / g, g / (2 * np.pi * fc)) for g, fc in zip(dielectric_g, DIELECTRIC_CORNERS))

    # The branches add inductance and capacitance below their corners. Take it out of L and C
    # so that Z0 and the delay are nominal at the reference frequency.
    omega = 2 * np.pi * REFERENCE
    draft = Line(0.0, 0.0, skin, dielectric)
    inductance = impedance * DELAY - series_impedance(draft, REFERENCE).imag / omega
    capacitance = DELAY / impedance - shunt_admittance(draft, REFERENCE).imag / omega
    return Line(rounded(inductance), rounded(capacitance), skin, dielectric)


def skin_impedance(pairs, f):
    r, l = np.array(pairs).T
    return relaxation(f, r / (2 * np.pi * l)) @ r


def dielectric_admittance(pairs, f):
    r, c = np.array(pairs).T
    return relaxation(f, 1 / (2 * np.pi * r * c)) @ (1 / r)


def series_impedance(line, f):
    return DC_RESISTANCE + skin_impedance(line.skin, f) + 2j * np.pi * f * line.inductance


def shunt_admittance(line, f):
    return dielectric_admittance(line.dielectric, f) + 2j * np.pi * f * line.capacitance


# TWO-PORTS
# ABCD matrices are arrays of shape (frequencies, 2, 2).

def abcd(a, b, c, d):
    a, b, c, d = np.broadcast_arrays(a, b, c, d)
    return np.stack([np.stack([a, b], -1), np.stack([c, d], -1)], -2).astype(complex)


def series(z):
    return abcd(1, z, 0, 1)


def shunt(y):
    return abcd(1, 0, y, 1)


def cascade(*stages):
    total = stages[0]
    for stage in stages[1:]:
        total = total @ stage
    return total


def transmission(matrix):
    a, b, c, d = matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]
    return 2 / (a + b / PORT + c * PORT + d)


def uniform_line(line, length, f):
    z, y = series_impedance(line, f), shunt_admittance(line, f)
    gamma_l = np.sqrt(z * y) * length
    zc = np.sqrt(z / y)
    return abcd(np.cosh(gamma_l), zc * np.sinh(gamma_l), np.sinh(gamma_l) / zc, np.cosh(gamma_l))


def analytic_s21(lines, f):
    """Uniform lines and the pad between 50 ohm ends, which equals Sdd21 in 100 ohm for uncoupled legs."""
    f = np.atleast_1d(np.asarray(f, float))
    stages = [uniform_line(lines[kind], length, f) for _, kind, length in SEGMENTS]
    return transmission(cascade(*stages, shunt(2j * np.pi * f * PAD)))


# LADDER ELEMENTS

@dataclass(frozen=True)
class Cell:
    coil: float             # H, each half
    mutual: float           # H
    capacitance: float      # F, centre tap to ground
    bridge: float           # F, across the cell


def make_cell(line):
    """Bridged T of coupled half coils: a constant-resistance all-pass with the delay of CELL.

    With k = 0.5 and a bridge of C/12 it is the (2,2) Pade approximant of the line's delay,
    so its phase error grows as the fifth power of frequency and its match stays exact.
    """
    total_l = line.inductance * CELL
    total_c = line.capacitance * CELL
    coil = total_l / (2 * (1 + COUPLING))
    bridge = total_c * (1 - COUPLING) / (4 * (1 + COUPLING))
    return Cell(rounded(coil), rounded(COUPLING * coil), rounded(total_c), rounded(bridge))


def loss_elements(line):
    """Per-metre loss branches scaled to the length of one loss step."""
    length = CELL * CELLS_PER_LOSS
    skin = tuple((rounded(r * length), rounded(l * length)) for r, l in line.skin)
    dielectric = tuple((rounded(r / length), rounded(c * length)) for r, c in line.dielectric)
    return rounded(DC_RESISTANCE * length), skin, dielectric


def cell_abcd(cell, f):
    s = 2j * np.pi * f
    arm = s * (cell.coil + cell.mutual)
    leg = 1 / (s * cell.capacitance) - s * cell.mutual
    tee = abcd(1 + arm / leg, 2 * arm + arm ** 2 / leg, 1 / leg, 1 + arm / leg)

    # Bridge in parallel with the tee, added in Y parameters
    a, b, d = tee[:, 0, 0], tee[:, 0, 1], tee[:, 1, 1]
    y_bridge = s * cell.bridge
    y11, y12, y22 = d / b + y_bridge, -1 / b - y_bridge, a / b + y_bridge
    return abcd(-y22 / y12, -1 / y12, -(y11 * y22 - y12 ** 2) / y12, -y11 / y12)


def loss_abcd(loss, f):
    dc, skin, dielectric = loss
    return series(dc + skin_impedance(skin, f)) @ shunt(dielectric_admittance(dielectric, f))


def cell_count(length):
    count = round(length / CELL)
    if abs(count * CELL - length) > 1e-9 or count % CELLS_PER_LOSS:
        raise ValueError(f"{length * 1e3:g} mm is not a whole number of loss steps")
    return count


def ladder_s21(lines, f):
    f = np.atleast_1d(np.asarray(f, float))
    total = abcd(1, 0, 0, 1) * np.ones((len(f), 1, 1))
    for _, kind, length in SEGMENTS:
        step = loss_abcd(loss_elements(lines[kind]), f)
        step = step @ np.linalg.matrix_power(cell_abcd(make_cell(lines[kind]), f), CELLS_PER_LOSS)
        total = total @ np.linalg.matrix_power(step, cell_count(length) // CELLS_PER_LOSS)
    return transmission(total @ shunt(2j * np.pi * f * PAD))


# FIT

def build_lines(skin_1g):
    return {kind: make_line(impedance, skin_1g) for kind, impedance in IMPEDANCE.items()}


def loss_db(lines):
    return 20 * np.log10(abs(analytic_s21(lines, TARGET[0])[0]))


def fit_skin():
    """Skin resistance at 1 GHz (ohm/m) that puts the analytic Sdd21 on TARGET."""
    low, high = 1.0, 1000.0
    for _ in range(60):
        middle = np.sqrt(low * high)
        if loss_db(build_lines(middle)) > TARGET[1]:
            low = middle
        else:
            high = middle
    return rounded(middle)


# NETLIST

def format_value(value):
    return f"{value:.4g}"


def cell_subckt(kind, cell):
    return [
        f".subckt channel_{kind}_cell a b",
        f"l1 a m {format_value(cell.coil)}",
        f"l2 m b {format_value(cell.coil)}",
        f"k1 l1 l2 {COUPLING}",
        f"c1 m 0 {format_value(cell.capacitance)}",
        f"cb a b {format_value(cell.bridge)}",
        f".ends channel_{kind}_cell",
    ]


def loss_subckt(kind, loss):
    dc, skin, dielectric = loss
    nodes = ["a"] + [f"s{k}" for k in range(len(skin))] + ["b"]
    lines = [f".subckt channel_{kind}_loss a b", f"r0 {nodes[0]} {nodes[1]} {format_value(dc)}"]
    for k, (r, l) in enumerate(skin, 1):
        lines += [f"r{k} {nodes[k]} {nodes[k + 1]} {format_value(r)}",
                  f"l{k} {nodes[k]} {nodes[k + 1]} {format_value(l)}"]
    for k, (r, c) in enumerate(dielectric, 1):
        lines += [f"rg{k} b g{k} {format_value(r)}", f"cg{k} g{k} 0 {format_value(c)}"]
    return lines + [f".ends channel_{kind}_loss"]


def leg_subckt():
    instances = []
    for _, kind, length in SEGMENTS:
        for index in range(cell_count(length)):
            if index % CELLS_PER_LOSS == 0:
                instances.append(f"channel_{kind}_loss")
            instances.append(f"channel_{kind}_cell")
    nodes = ["tx"] + [f"n{k}" for k in range(1, len(instances))] + ["pad"]
    lines = [".subckt channel_leg tx pad"]
    lines += [f"x{k} {nodes[k]} {nodes[k + 1]} {name}" for k, name in enumerate(instances)]
    lines += [f"cpad pad 0 {format_value(PAD)}  $ estimated wire load, the kit's bondpad model is empty",
              ".ends channel_leg"]
    return lines


def netlist(skin_1g):
    lines = build_lines(skin_1g)
    text = [
        "* Generated by channel/gen_channel.py. Do not edit by hand.",
        f"* Skin resistance {skin_1g:g} ohm/m at 1 GHz, loss tangent {LOSS_TANGENT:g}, "
        f"R dc {DC_RESISTANCE:g} ohm/m, {DELAY * 1e9:g} ps/mm at {REFERENCE / 1e9:g} GHz",
        "",
        "* LINE CELLS",
        f"* {CELL * 1e3:g} mm bridged T of coupled half coils, an all-pass matched to the line",
    ]
    for kind in IMPEDANCE:
        text += cell_subckt(kind, make_cell(lines[kind]))
    text += ["", "* LOSS STEPS",
             f"* Skin and dielectric branches of {CELL * CELLS_PER_LOSS * 1e3:g} mm, "
             f"one step every {CELLS_PER_LOSS} cells"]
    for kind in IMPEDANCE:
        text += loss_subckt(kind, loss_elements(lines[kind]))
    text += ["", "* ONE LEG, TRANSMITTER TO PAD"] + leg_subckt()
    text += ["", "* CHANNEL",
             "* Two uncoupled 50 ohm legs, 100 ohm differential. Shunt elements return to node 0.",
             ".subckt channel txp txn padp padn",
             "xp txp padp channel_leg",
             "xn txn padn channel_leg",
             ".ends channel", ""]
    return "\n".join(text)


def element_count(text):
    """Elements of the expanded channel: both legs, every subcircuit call flattened."""
    bodies, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = bodies.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current.append(words)

    def count(name):
        return sum(count(words[-1]) if words[0].startswith("x") else 1 for words in bodies[name])
    return count("channel")


# PULSE RESPONSE

def pulse_spectrum(f):
    """Trapezoid of 1 V, UI wide at half height, EDGE ramps, starting at PULSE_START."""
    centre = PULSE_START + (UI + EDGE) / 2
    return UI * np.sinc(f * UI) * np.sinc(f * EDGE) * np.exp(-2j * np.pi * f * centre)


def fft_pulse(s21, points=16384):
    """Far-end voltage from a 50 ohm source with the pulse as its open-circuit voltage."""
    f = np.fft.rfftfreq(points, STEP)
    spectrum = s21(np.maximum(f, 1e3)) * pulse_spectrum(f) / 2
    time = np.arange(points) * STEP
    keep = time <= STOP
    return time[keep], np.fft.irfft(spectrum, points)[keep] / STEP


def pulse_deck(netlist_path):
    pulse = f"pulse(0 1 {PULSE_START:g} {EDGE:g} {EDGE:g} {UI - EDGE:g} 1)"
    return "\n".join([
        "* channel leg pulse response",
        f".include {netlist_path}",
        f"vs source 0 {pulse}",
        f"rs source tx {PORT:g}",
        "xleg tx pad channel_leg",
        f"rl pad 0 {PORT:g}",
        ".control",
        f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
        "linearize v(pad)",
        "wrdata pulse.txt v(pad)",
        ".endc",
        ".end",
    ])


def run_ngspice(deck, folder):
    """Run DECK in FOLDER in batch mode and raise on any failure."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower():
        raise RuntimeError(f"ngspice failed ({result.returncode}):\n{log[-2000:]}")
    return log


def ngspice_pulse(folder, netlist_path=NETLIST):
    run_ngspice(pulse_deck(netlist_path), folder)
    output = Path(folder) / "pulse.txt"
    if not output.is_file():
        raise RuntimeError("ngspice wrote no pulse.txt")
    data = np.loadtxt(output, ndmin=2)
    if data.shape[0] < STOP / STEP or data.shape[1] != 2:
        raise RuntimeError("pulse.txt holds no usable waveform")
    return data[:, 0], data[:, 1]


def echo_free_s21(lines, f):
    """Trace over the whole length with the pad: nothing returns inside the window."""
    f = np.atleast_1d(np.asarray(f, float))
    length = sum(length for _, _, length in SEGMENTS)
    return transmission(uniform_line(lines["trace"], length, f) @ shunt(2j * np.pi * f * PAD))


def echo_delays():
    return [2 * length * DELAY / UI for length in ECHO_PATHS]


def echoes(time, voltage, reference):
    """Residual against the echo-free response at the post-cursor samples nearest each round trip."""
    cursor = time[np.argmax(voltage)]
    residual = voltage - np.interp(time, *reference)
    samples = [round(delay) for delay in echo_delays()]
    return [(k, float(np.interp(cursor + k * UI, time, residual))) for k in samples]


# PLOT

def plot_loss(axes, lines):
    f = np.geomspace(*FIT_BAND, 400)
    axes.semilogx(f, 20 * np.log10(abs(analytic_s21(lines, f))), label="analytic RLGC")
    axes.semilogx(f, 20 * np.log10(abs(ladder_s21(lines, f))), "--", label="ladder")
    marker = loss_db(lines)
    axes.plot(TARGET[0], marker, "o", color="black")
    axes.annotate(f"{marker:.2f} dB at 5 GHz", (TARGET[0], marker), (3e7, -30),
                  arrowprops={"arrowstyle": "->"})
    axes.set(xlabel="Frequency (Hz)", ylabel="|Sdd21| (dB)", title="Insertion loss, 100 ohm ports")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left")


def plot_pulse(axes, lines, time, voltage):
    cursor = time[np.argmax(voltage)]
    fft_time, fft_voltage = fft_pulse(lambda x: analytic_s21(lines, x))
    free_time, free_voltage = fft_pulse(lambda x: echo_free_s21(lines, x))
    inset = axes.inset_axes([0.42, 0.42, 0.55, 0.45])
    for target in (axes, inset):
        target.plot((time - cursor) / UI, voltage * 1e3, label="ngspice ladder")
        target.plot((fft_time - cursor) / UI, fft_voltage * 1e3, "--", label="IFFT of analytic S21")
        for delay in echo_delays():
            target.axvline(delay, color="gray", linewidth=0.8, linestyle=":")
    inset.plot((free_time - cursor) / UI, free_voltage * 1e3, ":", color="gray", label="no connector")
    inset.set(xlim=(1.5, 6), ylim=(0, 45))
    inset.set_title("echoes (mV)", fontsize=8)
    inset.tick_params(labelsize=7)
    inset.legend(handles=inset.lines[-1:], loc="upper right", fontsize=7)
    axes.set(xlim=(-3, 10), xlabel="Time after cursor (UI)", ylabel="Far end (mV)",
             title="1 V, 100 ps pulse, one leg")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)


def plot(path, skin_1g, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lines = build_lines(skin_1g)
    fresh = Path(folder) / "channel.sp"
    fresh.write_text(netlist(skin_1g))
    time, voltage = ngspice_pulse(folder, fresh)

    figure, (loss_axes, pulse_axes) = plt.subplots(1, 2, figsize=(8, 5), dpi=100)
    figure.suptitle("Channel: 250 mm + 10 mm 70 ohm + 20 mm + 200 fF pad")
    plot_loss(loss_axes, lines)
    plot_pulse(pulse_axes, lines, time, voltage)
    figure.tight_layout()
    figure.savefig(path)


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Write the channel ladder netlist or its loss plot.")
    parser.add_argument("--output", type=Path, default=NETLIST, help="netlist path")
    parser.add_argument("--plot", type=Path, help="write the loss and pulse plot here instead")
    arguments = parser.parse_args()

    skin_1g = fit_skin()
    if arguments.plot:
        with tempfile.TemporaryDirectory() as folder:
            plot(arguments.plot, skin_1g, folder)
    else:
        arguments.output.write_text(netlist(skin_1g))


if __name__ == "__main__":
    main()
