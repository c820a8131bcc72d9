"""Timing and bench sources on the lane's pins, for the lane and the block decks alike."""

from pathlib import Path

from lestap.netlist import subcircuits
from lestap.spice import SpiceError

ROOT = Path.cwd()
UI = 100e-12
RAMP = 2e-9                    # rails and reference rise from zero
TX_START = 7e-9                # first bit; the line rests at '0' from the end of the ramp
EDGE_CODES = 16                # CKE is CKD shifted by half a UI


# CODES

def interp_controls(code):
    """Thermometer and sign controls of the glitch-free interpolator."""
    if not 0 <= code < 64:
        raise ValueError("interpolator code must be 0..63")
    quadrant, step = divmod(code, 16)
    weight_q = step if quadrant % 2 == 0 else 16 - step
    thermometer = [1 if unit < weight_q else 0 for unit in range(16)]
    sign_i = 1 if quadrant in (0, 3) else 0
    sign_q = 1 if quadrant in (0, 1) else 0
    return thermometer + [sign_i, sign_q]


# BENCH SOURCES
# Every bench source rides on its rail, because a source at full value while the
# rails are still at zero forward-biases junctions and stops the time step.

def static_sources(names, values):
    lines = []
    for name, value in zip(names, values):
        lines.append(f"v{name} {name}_s {'vdd' if value else '0'} 0")
        lines.append(f"r{name} {name}_s {name} 1k")
    return "\n".join(lines)


def tx_source(bits, edge=30e-12, swing=0.4):
    """Differential EMF +-400 mV from 50 ohm a side, DC coupled at the receiver's
    common mode, so that a long run rests at V_DC as in training. The line rests
    at '0' from the end of the ramp, and bits[0] leaves at TX_START. swing is the
    launch into a matched line in V peak-to-peak differential (half the EMF's).

    The waveform is a behavioural source's PWL of time, because a PWL voltage source
    sets a breakpoint at both corners of every bit edge, and each breakpoint restarts
    the step at first order."""
    side = swing / 2

    def pwl(sign):
        points, level = [(0.0, 0.0), (RAMP, -side * sign)], -side * sign
        for index, bit in enumerate(bits):
            value = sign * (side if bit else -side)
            start = TX_START + index * UI
            if value != level:
                points += [(start, level), (start + edge, value)]
            level = value
        # pwl() of a behavioural source runs on along its last segment, so the last level is held
        points.append((1.0, level))
        return ", ".join(f"{time:.4e}, {value:.3f}" for time, value in points)
    return "\n".join([
        "etxcm txcm 0 vcc 0 0.62",
        f"btxp txp0 txcm v = pwl(time, {pwl(+1)})", "rtxp txp0 txp 50",
        f"btxn txn0 txcm v = pwl(time, {pwl(-1)})", "rtxn txn0 txn 50",
    ])


def supplies():
    """Rails, and the 100 uA reference from 5 V through 43 kohm, ramped from zero.

    The reference has a real source impedance: an ideal current source leaves
    its node at I/gmin in the first Newton step, where the npn self-heating
    model returns NaN.
    """
    return "\n".join([
        f"vvcc vcc 0 pwl(0 0 {RAMP:.4e} {{vcc}})", f"vvdd vdd 0 pwl(0 0 {RAMP:.4e} {{vdd}})",
        f"vrefsource refsource 0 pwl(0 0 {RAMP:.4e} 5)", "rrefsource refsource irefpin 43k",
    ])


# BIAS

def bias_units(cells_text):
    """100 uA units on each output of the bias block: the units= of the cell on each port."""
    blocks = subcircuits(cells_text)
    if "bias" not in blocks:
        raise SpiceError("no bias subcircuit among the cells")
    ports, body = blocks["bias"]
    units = {}
    for line in body:
        words = line.split()
        settings = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        if nodes and nodes[-1].lower().endswith("bias_unit"):
            units[nodes[0]] = int(settings.get("units", "1"))
    outputs = ports[1:-2]
    missing = [port for port in outputs if port not in units]
    if missing:
        raise SpiceError(f"bias outputs without a cell: {' '.join(missing)}")
    return {port: units[port] for port in outputs}
