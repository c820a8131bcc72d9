"""Model parameters at the bench's corner, from short transistor runs of the blocks."""

import subprocess
import sys
import threading
from functools import partial
from pathlib import Path

import numpy as np

from lestap import measure
from lestap.pins import (EDGE_CODES, RAMP, ROOT, TX_START, UI, bias_units, interp_controls, static_sources,
                         tx_source)
from lestap.pins import supplies as lane_supplies
from lestap.spice import Folder, SpiceError, measured, read_raw, setting, slot

PERIOD = 2 * UI
BOOST = 7                      # boost code of the step delay, as the lane's default
TABLE_STEP = 4                 # phase table at every fourth code, linear in between
INSERTION_CODES = (0, 16, 32, 48)
SUPPLY_STEP = 0.05
BIAS_RUN = 16e-9               # bias block power-up; its decoupled outputs settle within 12 ns
STATE_RUN = 24e-9              # front-end power-up for pins and node sets, past the tap DACs' start-up kick
PAD_SPAN = 50 * UI             # pad.pulse from the symbol's launch
PULSE_BIT = 30
PULSE_LAUNCH = TX_START + PULSE_BIT * UI
SAMPLER_SWING = 0.05           # differential input of the clock-to-Q run, each sign

FRONT_END_BIAS = ("ibctle1", "ibctle2", "ibsum", "ibseven", "ibsodd", "ibsedgee", "ibsedgeo", "ibserr")
BOOST_PINS = ["boost10", "boost11", "boost12", "boost20", "boost21", "boost22"]
TAP_PINS = ["tapasign", "tapamag0", "tapamag1", "tapamag2", "tapamag3", "tapamag4",
            "tapbsign", "tapbmag0", "tapbmag1", "tapbmag2", "tapbmag3", "tapbmag4"]
THRESHOLD_PINS = ["thsign", "th0", "th1", "th2", "th3", "th4"]


class ParamsError(ValueError):
    pass


# CONDITIONS
# The corner itself, its far temperature end, and both rails stepped by 5 %.

def far_temperature(temperature):
    """The other end of the -20 to 110 C range: 110 C from tt and cold corners, -20 C from hot ones."""
    return -20.0 if temperature > 60 else 110.0


def supply_step(vcc, nominal=2.5):
    """Rail step in the direction that stays inside +-5 % of nominal."""
    return SUPPLY_STEP if vcc < nominal * 0.99 else -SUPPLY_STEP


class Condition:
    def __init__(self, name, temperature=None, supply=0.0):
        self.name, self.temperature, self.supply = name, temperature, supply

    def lines(self):
        """Header overrides: a later .temp and .param replace the header's."""
        lines = []
        if self.temperature is not None:
            lines.append(f".temp {self.temperature:g}")
        if self.supply:
            scale = 1 + self.supply
            lines.append(f".param vcc={float(setting('SIGNOFF_VCC')) * scale:.6g}")
            lines.append(f".param vdd={float(setting('SIGNOFF_VDD')) * scale:.6g}")
        return "\n".join(lines)


def corner_conditions():
    temperature = float(setting("SIGNOFF_TEMP"))
    vcc = float(setting("SIGNOFF_VCC"))
    return (Condition("corner"), Condition("temp", temperature=far_temperature(temperature)),
            Condition("supply", supply=supply_step(vcc)))


# FRONT END
# rx_term, both CTLE stages and the summer with its five samplers, as in the lane. The sampler
# clocks stand still with the even masters transparent, as they load the summer between edges.
# Bias comes from ideal sources, because the bias block's start-up loops leave the front end
# without an operating point; each carries the current that the bias block gives that pin at
# the same conditions, from a power-up run of the bias block alone.

def boost_levels(code):
    if not 0 <= code <= 7:
        raise ParamsError("boost code must be 0..7")
    bits = [(code >> bit) & 1 for bit in range(3)]
    return bits + bits


def rising(value, ramp):
    """A source value that rises from zero over the power-up ramp, or holds for an operating point."""
    return f"pwl(0 0 {RAMP:.4e} {value})" if ramp else f"dc {value}"


def supplies(ramp=True):
    return f"vvcc vcc 0 {rising('{vcc}', ramp)}\nvvdd vdd 0 {rising('{vdd}', ramp)}"


def bias_currents(cells_text, used, ramp=True, scale=None):
    """Each bias pin takes as many 100 uA units as the lane's bias block gives it, times the
    ratio that the bias block delivers on that pin at the same conditions (1 when not given)."""
    units = bias_units(cells_text)
    missing = [pin for pin in used if pin not in units]
    if missing:
        raise SpiceError(f"the bias block has no output {' '.join(missing)}")
    scale = scale or {}
    return "\n".join(f"i{pin} vdd {pin} {rising(f'{units[pin] * 100e-6 * scale.get(pin, 1.0):.6g}', ramp)}"
                     for pin in used)


def front_end(cells_text, boost, ramp=True, scale=None):
    """Blocks, codes, tap inputs and still clocks; the pads padp padn are left to the caller."""
    lines = [supplies(ramp), bias_currents(cells_text, FRONT_END_BIAS, ramp, scale),
             static_sources(BOOST_PINS + TAP_PINS + THRESHOLD_PINS,
                            boost_levels(boost) + [0] * len(TAP_PINS) + [0] * len(THRESHOLD_PINS))]

    # tap data at +1 with both codes at zero, and the clocks, all on the rail
    for name, level in (("tapap", 0.0), ("tapan", -0.3), ("tapbp", 0.0), ("tapbn", -0.3),
                        ("ckdp", -0.3), ("ckdn", 0.0), ("ckep", -0.3), ("cken", 0.0)):
        lines.append(f"v{name} {name}_s vcc {rising(level, ramp)}")
        lines.append(f"r{name} {name}_s {name} 50")

    lines += [
        "xterm padp padn inp inn vcc 0 rx_term",
        "xctle1 inp inn c1p c1n l1p l1n boost10 boost11 boost12 ibctle1 vcc vdd 0 ctle_stage",
        "xload1 l1p l1n vcc 0 ctle_load_split",
        "xctle2 c1p c1n c2p c2n l2p l2n boost20 boost21 boost22 ibctle2 vcc vdd 0 ctle_stage",
        "xload2 l2p l2n vcc 0 ctle_load",
        "xsum c2p c2n tapap tapan tapbp tapbn " + " ".join(TAP_PINS) + " sump sumn ibsum vcc vdd 0 summer",
        "xseven sump sumn ckdp ckdn e0p e0n ibseven vcc 0 sampler",
        "xsodd sump sumn ckdn ckdp o0p o0n ibsodd vcc 0 sampler",
        "xsedgee sump sumn ckep cken xe0p xe0n ibsedgee vcc 0 sampler",
        "xsedgeo sump sumn cken ckep xo0p xo0n ibsedgeo vcc 0 sampler",
        "xserr sump sumn ckdp ckdn " + " ".join(THRESHOLD_PINS) + " errp errn ibserr vcc vdd 0 sampler_th",
    ]
    return "\n".join(lines)


def pad_source(levels):
    """Bench TX on the pads: +-0.2 V a side from 50 ohm about the receiver's common mode.

    levels is a list of (time, differential sign) corners with the sign at t = 0 held for the
    operating point."""
    def pwl(side):
        return " ".join(f"{time:.4e} {0.2 * side * sign:.3f}" for time, sign in levels)
    return "\n".join(["etxcm txcm 0 vcc 0 0.62",
                      f"vtxp txp0 txcm pwl({pwl(+1)})", "rtxp txp0 txp 50",
                      f"vtxn txn0 txcm pwl({pwl(-1)})", "rtxn txn0 txn 50"])


# RAW FILES

def last_point(path):
    """Last point of every vector in an ngspice rawfile, by name."""
    plot = read_raw(path)[-1]
    return {name: float(values[-1]) for name, values in plot.items()}


def nodesets(state):
    """.nodeset lines for every node voltage of a state."""
    lines = [f".nodeset {name}={value:.6g}" for name, value in state.items()
             if name.startswith("v(") and "#" not in name]
    if not lines:
        raise SpiceError("the power-up state holds no node voltage")
    return "\n".join(lines)


PIN_HENRY = 1e9                # 63 Pohm at 10 MHz, so the AC never sees a pin
PIN_LIMIT = 10e-6              # a tenth of a 100 uA unit


def driven_nodes(circuit):
    """Nodes of the top level that a voltage source sets, which a pin would short."""
    nodes, depth = {"0"}, 0
    for line in circuit.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and words[0][0] in "ve" and len(words) > 2:
            nodes.update(words[1:3])
    return nodes


def pins(state, circuit):
    """Every node voltage of a state held by a source through PIN_HENRY, except the nodes that a
    source of circuit sets; returns the lines and the node of each pin's source."""
    driven = driven_nodes(circuit)
    lines, held = [], {}
    for name, value in state.items():
        node = name[2:-1]
        if not name.startswith("v(") or "#" in name or node.lower() in driven:
            continue
        index = len(held)
        lines += [f"lpin{index} {node} pin{index} {PIN_HENRY:g}", f"vpin{index} pin{index} 0 dc {value:.9g}"]
        held[f"vpin{index}"] = node
    if not held:
        raise SpiceError("the power-up state holds no node voltage to pin")
    return "\n".join(lines), held


def pin_current(operating_point, held):
    """Largest current that a pin of an electrical node carries, and its node. A thermal node (the
    npn's t) is left out, because its pin takes the heat that was still flowing into the device
    when the power-up ended."""
    currents = {}
    for source, node in held.items():
        if node.lower().endswith(".t"):
            continue
        key = next((key for key in (f"i({source})", f"{source}#branch") if key in operating_point), None)
        if key is None:
            raise SpiceError(f"the operating point has no current of {source} ({node})")
        currents[node] = abs(operating_point[key])
    if not currents:
        raise SpiceError("no electrical node is pinned")
    node = max(currents, key=currents.get)
    return currents[node], node


# FITS
# Gain, zero and poles are fitted together with a pure delay to the complex response, in log
# magnitude and phase, with every corner frequency kept positive by fitting its logarithm. A
# free zero with no delay went into the right half plane to mimic the stage's excess phase.
# The delay is not written: delay.pad_to_summer takes the whole excess from a step.

def stage_response(frequency, gain, zero, pole1, pole2, delay=0.0):
    s = 1j * np.asarray(frequency, dtype=float)
    return gain * (1 + s / zero) / ((1 + s / pole1) * (1 + s / pole2)) * np.exp(-2j * np.pi * frequency * delay)


def summer_response(frequency, gain, pole, delay=0.0):
    frequency = np.asarray(frequency, dtype=float)
    return gain / (1 + 1j * frequency / pole) * np.exp(-2j * np.pi * frequency * delay)


def log_error(model, response):
    with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
        ratio = np.log(model / response)
        return np.concatenate([ratio.real, np.angle(model / response)])


def levenberg_marquardt(residual, start, passes=200):
    point = np.asarray(start, dtype=float)
    error = residual(point)
    cost, damping = error @ error, 1e-3
    for _ in range(passes):
        jacobian = np.empty((error.size, point.size))
        for index in range(point.size):
            moved = point.copy()
            moved[index] += 1e-6
            jacobian[:, index] = (residual(moved) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while damping < 1e12:
            trial = point - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            trial_error = residual(trial)
            trial_cost = trial_error @ trial_error
            if np.isfinite(trial_cost) and trial_cost < cost:
                improvement = cost - trial_cost
                point, error, cost, damping = trial, trial_error, trial_cost, max(damping / 3, 1e-9)
                break
            damping *= 4
        else:
            break
        if improvement < 1e-14 * max(cost, 1e-30):
            break
    return point, cost


def checked_response(frequency, response, least):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.size != response.size:
        raise ParamsError("a fit needs one response value for each frequency")
    if frequency.size < least or not np.all(frequency > 0):
        raise ParamsError("too few positive frequencies for the fit")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ParamsError("the response holds zero or non-finite values")
    return frequency, response


def fit_stage(frequency, response, stages=1):
    """DC gain, zero, two poles (Hz, poles in rising order) and excess delay of one CTLE stage,
    such that that many equal stages in a row best meet the response."""
    frequency, response = checked_response(frequency, response, 10)
    if stages < 1:
        raise ParamsError("a fit needs at least one stage")
    gain = abs(response[0]) ** (1 / stages)
    if np.real(response[0]) <= 0:
        raise ParamsError("the stage inverts at low frequency")

    def residual(point):
        with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
            stage = stage_response(frequency, np.exp(point[0]), *np.exp(point[1:4]), point[4] * 1e-12)
            return log_error(stage ** stages, response)

    best = None
    for zero in (0.5e9, 1.5e9, 4e9):
        for pole1 in (3e9, 8e9):
            for pole2 in (15e9, 40e9):
                point, cost = levenberg_marquardt(residual, [np.log(gain), np.log(zero), np.log(pole1), np.log(pole2), 0.0])
                if best is None or cost < best[1]:
                    best = (point, cost)
    point = best[0]
    pole1, pole2 = sorted(np.exp(point[2:4]))
    return {"gain": float(np.exp(point[0])), "zero": float(np.exp(point[1])), "pole1": float(pole1),
            "pole2": float(pole2), "delay": float(point[4] * 1e-12)}


def fit_summer(frequency, response):
    """DC gain, pole (Hz) and excess delay of the summer."""
    frequency, response = checked_response(frequency, response, 6)
    if np.real(response[0]) <= 0:
        raise ParamsError("the summer inverts at low frequency")

    def residual(point):
        with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
            return log_error(summer_response(frequency, np.exp(point[0]), np.exp(point[1]), point[2] * 1e-12), response)

    best = None
    for pole in (3e9, 10e9, 30e9):
        point, cost = levenberg_marquardt(residual, [np.log(abs(response[0])), np.log(pole), 0.0])
        if best is None or cost < best[1]:
            best = (point, cost)
    point = best[0]
    return {"gain": float(np.exp(point[0])), "pole": float(np.exp(point[1])), "delay": float(point[2] * 1e-12)}


def fit_error_db(frequency, measured_response, fitted_response, top=10e9):
    """Largest magnitude error of a fit up to top, in dB."""
    frequency = np.asarray(frequency)
    band = frequency <= top
    if not band.any():
        raise ParamsError("no frequency inside the band of the fit error")
    error = 20 * np.log10(np.abs(fitted_response[band]) / np.abs(measured_response[band]))
    return float(np.max(np.abs(error)))


# MODEL FILTERS IN TIME

def first_order(signal, step, n0, n1, d1):
    """(n0 + n1 s) / (1 + d1 s) by the bilinear rule, starting from the DC state of signal[0]."""
    c = 2 / step
    b0, b1 = n0 + n1 * c, n0 - n1 * c
    a0, a1 = 1 + d1 * c, 1 - d1 * c
    output = np.empty_like(signal)
    previous_in, previous_out = signal[0], n0 * signal[0]
    for index, value in enumerate(signal):
        previous_out = (b0 * value + b1 * previous_in - a1 * previous_out) / a0
        previous_in = value
        output[index] = previous_out
    return output


def model_front_end(signal, step, stage, summer):
    """Pad to summer output through two equal CTLE stages and the summer, as the model has them."""
    wz, wp1, wp2 = (2 * np.pi * stage[key] for key in ("zero", "pole1", "pole2"))
    out = np.asarray(signal, dtype=float)
    for _ in range(2):
        out = first_order(out, step, stage["gain"], stage["gain"] / wz, 1 / wp1)
        out = first_order(out, step, 1.0, 0.0, 1 / wp2)
    return first_order(out, step, summer["gain"], 0.0, 1 / (2 * np.pi * summer["pole"]))


def midpoint_time(time, signal):
    """First zero crossing of a differential step away from its starting sign.

    A differential step between symmetric levels passes 50 % of its settled swing at zero, which
    holds also while the channel's long tail has not settled by the end of the run."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if abs(signal[0]) < 1e-6:
        raise ParamsError("the step starts from zero, not from a '0' or '1' level")
    found = measure.crossings(time, signal, direction=1 if signal[0] < 0 else -1)
    if found.size == 0:
        raise ParamsError("the step never crosses its midpoint")
    return float(found[0])


def excess_delay(time, pad, summer, stage, summer_fit, step=0.1e-12):
    """Transistor pad-to-summer delay less the fitted filters' own, both from the same pad waveform;
    also the transistor delay itself."""
    time = np.asarray(time, dtype=float)
    grid = np.arange(time[0], time[-1], step)
    modelled = model_front_end(np.interp(grid, time, pad), step, stage, summer_fit)
    transistor = midpoint_time(time, summer)
    return transistor - midpoint_time(grid, modelled), transistor - midpoint_time(time, pad)


LIMIT_RANGE = (0.02, 5.0)       # summer.limit searched, V; the top end is a linear summer


def fit_limit(time, pad, summer, stage, summer_fit, excess, step=0.1e-12):
    """Swing limit L of the summer output, so that L tanh(linear / L) of the fitted filters on
    the pad waveform, delayed by the excess delay, best meets the transistor summer.

    Returns L and the rms misfit of the linear filters and of the limited ones."""
    time = np.asarray(time, dtype=float)
    pad = np.asarray(pad, dtype=float)
    summer = np.asarray(summer, dtype=float)
    if not (np.all(np.isfinite(pad)) and np.all(np.isfinite(summer))) or time.size < 10:
        raise ParamsError("the step run holds no usable pad and summer waveforms")
    grid = np.arange(time[0], time[-1], step)
    linear = np.interp(time - excess, grid, model_front_end(np.interp(grid, time, pad), step, stage, summer_fit))

    def misfit(limit):
        return float(np.sqrt(np.mean((limit * np.tanh(linear / limit) - summer) ** 2)))

    # coarse on a log grid, then golden section about the best point
    candidates = np.geomspace(*LIMIT_RANGE, 200)
    best = int(np.argmin([misfit(limit) for limit in candidates]))
    low, high = candidates[max(best - 1, 0)], candidates[min(best + 1, candidates.size - 1)]
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if misfit(first) < misfit(second):
            high = second
        else:
            low = first
    limit = (low + high) / 2
    return limit, float(np.sqrt(np.mean((linear - summer) ** 2))), misfit(limit)


# PULSE AT THE PAD

def pad_pulse(time, pad, quiet_line, launch, span=PAD_SPAN, step=1e-12):
    """Half of (pad with the pulse minus pad on a line that stays at '0') on a step grid from the launch.

    Both come from one run, so the '0' line's slow settling after power-up drops out."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(pad, dtype=float) - np.asarray(quiet_line, dtype=float)
    before = time < launch
    if before.sum() < 5:
        raise ParamsError("no '0' line before the pulse")
    level = float(np.median(np.asarray(quiet_line)[before][-100:]))
    if level >= 0:
        raise ParamsError("the '0' line at the pad is not negative")
    if np.max(np.abs(difference[before])) > 1e-4:
        raise ParamsError("the two lines differ before the pulse")
    grid = launch + np.arange(int(round(span / step))) * step
    response = measure.sample(time, difference, grid) / 2
    if response.max() <= 0 or response.max() < -response.min():
        raise ParamsError("the pad pulse has no positive cursor")
    return response, level


# DECKS

def renamed(text, suffix, nets):
    """Element names and the given nets with a suffix, so that a second copy can sit beside the first."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        words = [words[0] + suffix] + [word + suffix if word in nets else word for word in words[1:]]
        lines.append(" ".join(words))
    return "\n".join(lines)


def deck_body(path, stop_at=None):
    """A bench deck without its title line, includes and .end, and without everything from stop_at on."""
    lines = Path(path).read_text().splitlines()[1:]
    kept = []
    for line in lines:
        if stop_at and line.strip().lower().startswith(stop_at.lower()):
            break
        if line.lower().startswith(".include") or line.strip().lower() == ".end":
            continue
        kept.append(line)
    return "\n".join(kept)


def code_sources(names, slots, slot, start, vdd, edge=20e-12):
    """PWL code bits that hold slots[k] from start + k*slot on, through 1 kohm."""
    lines = []
    for index, name in enumerate(names):
        points = [f"0 {vdd * slots[0][index]:.4g}"]
        for number, levels in enumerate(slots[1:], start=1):
            time = start + number * slot
            points.append(f"{time:.5e} {vdd * slots[number - 1][index]:.4g}")
            points.append(f"{time + edge:.5e} {vdd * levels[index]:.4g}")
        lines.append(f"v{name} {name}_s 0 pwl({' '.join(points)})")
        lines.append(f"r{name} {name}_s {name} 1k")
    return "\n".join(lines)


# With the tap DACs' start-up kick in the summer, gmin stepping, source stepping and the transient
# operating point all failed on the front end at tt and 110 C. A 1 Tohm shunt on every node and a
# gmin of 1e-10 S let source stepping find the point there, with the kick off and nref where the
# power-up run leaves it, but the same options lost the point at tt and 27 C. A deck whose operating
# point fails is therefore run once more with them, as the ctle bench retries a failed code.
SHUNTS = "gmin=1e-10 rshunt=1e12"
AC_DRIVE = "\n".join(["etxcm txcm 0 vcc 0 0.62",
                      "vacp acp txcm dc 0 ac 0.5", "racp acp padp 50",
                      "vacn acn txcm dc 0 ac -0.5", "racn acn padn 50"])
CLOCK_START = 0.9e-9           # the interp deck's clocks hold mid-level until 110 ps
SLOT = 3 * PERIOD + TABLE_STEP * PERIOD / 64


class ParamsBench:
    def __init__(self, folder):
        self.folder = folder
        self.cells = folder.netlist.read_text()
        self.library = f".include {folder.netlist}\n"
        self.vdd = float(setting("SIGNOFF_VDD"))

    def run(self, name, condition, body):
        return self.folder.run(name, "\n".join([self.library, condition.lines(), body]))

    # FRONT END: POWER-UP STATE, AC PER CODE, STEP DELAY

    def bias_scale(self, condition):
        """Current that the bias block gives each front-end pin, over its 100 uA units.

        The bias block is powered up from zero as in the lane, every output into a reference
        npn of its own unit count, as the blocks' bias pins are; the current is the mean over
        the run's last nanosecond. The front-end decks then take ideal sources of these values,
        since the bias block's start-up loops leave the front end without an operating point."""
        units = bias_units(self.cells)
        name = f"bias_{condition.name}"
        lines = [lane_supplies(), "xbias irefpin " + " ".join(f"out_{net}" for net in units) + " vdd 0 bias"]
        for net, count in units.items():
            lines += [f"vam_{net} out_{net} load_{net} 0", f"xload_{net} load_{net} 0 cml_bias n={count}"]
        lines += [".options method=gear klu", ".control", f"tran 5p {BIAS_RUN:.4e} 0 10p uic"]
        lines += [f"meas tran i_{pin} avg i(vam_{pin}) from={BIAS_RUN - 1e-9:.4e} to={BIAS_RUN:.4e}"
                  for pin in FRONT_END_BIAS]
        lines.append(".endc")
        log = self.run(name, condition, "\n".join(lines))
        scale = {}
        for pin in FRONT_END_BIAS:
            ratio = measured(log, f"i_{pin}") / (units[pin] * 100e-6)
            if not 0.5 < ratio < 1.5:
                raise ParamsError(f"the bias block gives {pin} {ratio:.3f} of its units: it has not started")
            scale[pin] = ratio
        return scale

    def state(self, condition, scale=None):
        """Front end powered up from zero with the pads balanced: the state that the AC decks hold
        or start from.

        The step limit is 5 ps: without one, ngspice takes the last 20 ps in steps of 0.4 ps, and a
        4 ns run took 92 s at tt against 9 s. The run lasts 24 ns. From 4 ns, with the tap DACs'
        start-up kick still on, no operating point was found at tt, and at 16 ns the kick's sense
        node was still falling through its threshold at ss_hot's cold end (-20 C), 53 uA from
        rest; by 18 ns it had switched there."""
        name = f"state_{condition.name}"
        body = "\n".join([front_end(self.cells, BOOST, True, scale), AC_DRIVE, ".options method=gear klu",
                          ".control", f"tran 2p {STATE_RUN:.4e} {STATE_RUN - 20e-12:.4e} 5p uic", "set filetype=ascii",
                          f"write {name}.raw", ".endc"])
        self.run(name, condition, body)
        return last_point(self.folder.path / f"{name}.raw")

    def boost_sources(self):
        """Boost bits on both stages from parameters, so that a loop can step the code."""
        lines = [".param " + " ".join(f"boostbit{bit}={(BOOST >> bit) & 1}" for bit in range(3))]
        for stage in (1, 2):
            for bit in range(3):
                lines.append(f"eboost{stage}{bit} boost{stage}{bit}_s 0 vdd 0 {{boostbit{bit}}}")
                lines.append(f"rboost{stage}{bit} boost{stage}{bit}_s boost{stage}{bit} 1k")
        return "\n".join(lines)

    def front_end_fixed(self, ramp, scale=None):
        """The front end with its boost sources replaced by parameter-driven ones."""
        lines = [line for line in front_end(self.cells, BOOST, ramp, scale).splitlines()
                 if not any(line.startswith((f"v{pin} ", f"r{pin} ")) for pin in BOOST_PINS)]
        return "\n".join(lines + [self.boost_sources()])

    @staticmethod
    def ac_control(prefix, code):
        """AC run from 10 MHz to 40 GHz with each response written to PREFIX_CODE.txt."""
        return ["ac dec 20 10meg 40g",
                "let hin = v(inp) - v(inn)", "let hpad = v(padp) - v(padn)",
                "let hboth = (v(c2p) - v(c2n)) / hin", "let hsum = (v(sump) - v(sumn)) / (v(c2p) - v(c2n))",
                "let freq = real(frequency)",
                "let bothre = real(hboth)", "let bothim = imag(hboth)",
                "let sumre = real(hsum)", "let sumim = imag(hsum)",
                "let padre = real(hpad)", "let padim = imag(hpad)",
                f"wrdata {prefix}_{code}.txt freq bothre bothim sumre sumim padre padim"]

    def ac_deck(self, condition, deck, circuit, state, codes, prefix):
        """One deck that steps the boost code through codes, an AC run at each, into PREFIX_CODE.txt."""
        control = [".control", "set wr_singlescale", "set wr_vecnames"]
        for code in codes:
            control += [f"alterparam boostbit{bit}={(code >> bit) & 1}" for bit in range(3)]
            control += ["reset", *self.ac_control(prefix, code), "destroy all"]
        control.append(".endc")
        self.retried(deck, condition, [circuit, AC_DRIVE, nodesets(state)], "noopiter", control)
        results = {}
        for code in codes:
            table = self.folder.table(f"{prefix}_{code}.txt")
            results[code] = {key: np.asarray(value) for key, value in table.items()}
        return results

    def pinned_ac(self, condition, deck, circuit, state):
        """AC of the whole front end at BOOST, the power-up state's own code, about that state.

        Every node is held at its power-up voltage through PIN_HENRY, which the AC never sees.
        From node sets alone, with the split load and the tap DACs' kick in, no gmin or source
        stepping found a point at ss_hot's supply end or ff_cold's temperature end. Held, Newton
        solves each device with its terminals fixed (at tt after dynamic gmin stepping, about two
        and a half minutes). The response is then the one about the state at the end of the
        power-up, with the self-heating that had built up by then. The largest pin current of an
        electrical node shows how far that state is from rest, and above PIN_LIMIT the run fails."""
        held_lines, held = pins(state, "\n".join([circuit, AC_DRIVE]))
        control = [".control", "op", "set filetype=ascii", f"write {deck}_op.raw",
                   "set wr_singlescale", "set wr_vecnames", *self.ac_control(deck, BOOST), ".endc"]
        self.run(deck, condition, "\n".join([circuit, AC_DRIVE, held_lines, *control]))
        current, node = pin_current(last_point(self.folder.path / f"{deck}_op.raw"), held)
        print(f"{deck}: largest pin current {current * 1e6:.2f} uA at {node}", flush=True)
        if current > PIN_LIMIT:
            raise SpiceError(f"{deck}: the power-up state is not at rest, {current * 1e6:.1f} uA into {node}")
        table = self.folder.table(f"{deck}_{BOOST}.txt")
        return {key: np.asarray(value) for key, value in table.items()}

    def retried(self, name, condition, lines, options, control):
        """One run, and once more with the node shunts if it fails; returns the log."""
        try:
            return self.run(name, condition, "\n".join([*lines, f".options {options}", *control]))
        except SpiceError as problem:
            print(f"{name}: {str(problem).splitlines()[0]}; run again with {SHUNTS}", flush=True)
            return self.run(name, condition, "\n".join([*lines, f".options {options} {SHUNTS}", *control]))

    # samplers, their bias, clocks and threshold code, left out of the stage deck
    SAMPLER_PARTS = ("xseven", "xsodd", "xsedgee", "xsedgeo", "xserr", "iibseven", "iibsodd", "iibsedgee",
                     "iibsedgeo", "iibserr", "vck", "rck", "vth", "rth")

    def without_samplers(self, circuit, state):
        """The front end's lines without the samplers, and the state's node voltages that are left."""
        kept = [line for line in circuit.splitlines()
                if line.strip() and not line.split()[0].lower().startswith(self.SAMPLER_PARTS)]
        names = {word.lower() for line in kept for word in line.split()}
        voltages = {key: value for key, value in state.items()
                    if key.startswith("v(") and key[2:-1].split(".")[0] in names}
        return "\n".join(kept), voltages

    @staticmethod
    def with_summer(stages, summer):
        """Each code's stage and pad response with the summer response of the whole front end."""
        results = []
        for result in stages:
            if result["freq"].shape != summer["freq"].shape or not np.allclose(result["freq"], summer["freq"]):
                raise SpiceError("the stage and summer AC runs have different frequencies")
            results.append({**result, "sumre": summer["sumre"], "sumim": summer["sumim"]})
        return results

    def ac(self, condition, state, scale=None, codes=range(8)):
        """AC at each boost code of codes, from the power-up state at BOOST.

        The summer's response, which does not move with the boost code, comes from the whole
        front end held at the state (pinned_ac). The pads and both stages at every code come from
        a deck without the samplers, which load only the summer's output behind its cascodes, with
        the state's node voltages as node sets, because the boost code moves the stages' tails
        away from the state. The first Newton step there meets a NaN in the HBT self-heating, so
        it is skipped (noopiter) and dynamic gmin stepping finds the point. KLU is left out,
        because the HBT operating point can fail under it."""
        codes = list(codes)
        name = f"ac_{condition.name}"
        circuit = self.front_end_fixed(False, scale)
        whole = self.pinned_ac(condition, f"{name}_summer", circuit, state)
        reduced, voltages = self.without_samplers(circuit, state)
        stages = self.ac_deck(condition, f"{name}_{codes[0]}to{codes[-1]}_stages", reduced, voltages, codes,
                              f"{name}_stages")
        return self.with_summer([stages[code] for code in codes], whole)

    def step(self, state, scale=None):
        """'0' to '1' through the channel at BOOST, from the operating point with the line at '0'."""
        launch = 100e-12
        lines = [self.front_end_fixed(False, scale), pad_source([(0, -1), (launch, -1), (launch + 30e-12, 1)]),
                 "xchannel txp txn padp padn channel", f".include {ROOT / 'channel' / 'channel.sp'}", nodesets(state)]
        self.retried("step", Condition("corner"), lines, "method=gear noopiter",
                     [".control", "tran 1p 3.5n 0 1p", "set wr_singlescale", "set wr_vecnames",
                      "wrdata step.txt v(padp) v(padn) v(sump) v(sumn)", ".endc"])
        return self.folder.table("step.txt")

    # PAD PULSE

    def pulse(self):
        """One '1' on a '0' line into rx_term and the first CTLE stage, powered up from zero like the lane,
        beside a copy whose line stays at '0'."""
        units = bias_units(self.cells)
        bits = [0] * PULSE_BIT + [1, 0]
        lanes = []
        for suffix, pattern in (("", bits), ("z", [0, 0])):
            source = renamed(tx_source(pattern), suffix, ("txcm", "txp0", "txn0", "txp", "txn"))
            lanes += [source,
                      f"xchannel{suffix} txp{suffix} txn{suffix} padp{suffix} padn{suffix} channel",
                      f"xterm{suffix} padp{suffix} padn{suffix} inp{suffix} inn{suffix} vcc 0 rx_term",
                      f"xctle1{suffix} inp{suffix} inn{suffix} c1p{suffix} c1n{suffix} l1p{suffix} l1n{suffix} "
                      f"boost10 boost11 boost12 ibctle1{suffix} vcc vdd 0 ctle_stage",
                      f"xload1{suffix} l1p{suffix} l1n{suffix} vcc 0 ctle_load_split",
                      f"iibctle1{suffix} vdd ibctle1{suffix} pwl(0 0 {RAMP:.4e} {units['ibctle1'] * 100}u)"]
        body = "\n".join([
            f".include {ROOT / 'channel' / 'channel.sp'}",
            supplies(True), static_sources(BOOST_PINS[:3], boost_levels(BOOST)[:3]), *lanes,
            ".options method=gear klu",
            ".control", f"tran 1p {PULSE_LAUNCH + PAD_SPAN + 20e-12:.4e} 0 2p uic",
            "set wr_singlescale", "set wr_vecnames", "wrdata pulse.txt v(padp) v(padn) v(padpz) v(padnz)", ".endc"])
        self.run("pulse", Condition("corner"), body)
        return self.folder.table("pulse.txt")

    # CLOCKS

    def clock_table(self, condition, codes):
        """CKD rising edge at each code, and the I clock's rising edge at the bench pins.

        The interp deck's circuit runs from its operating point; slot 0 only warms it up. KLU as in
        the interp deck, where it gave the same figures faster."""
        name = f"clock_{condition.name}"
        slots = [codes[0]] + list(codes)
        levels = [interp_controls(code) + interp_controls((code + EDGE_CODES) % 64) for code in slots]
        names = [f"d{pin}" for pin in [f"t{index}" for index in range(16)] + ["si", "sq"]]
        names += [f"e{pin}" for pin in [f"t{index}" for index in range(16)] + ["si", "sq"]]
        vdd = self.vdd * (1 + condition.supply)
        stop = CLOCK_START + len(slots) * SLOT + PERIOD
        body = "\n".join([deck_body(ROOT / "benches" / "interp.sp", "* CODE SEQUENCE"),
                          code_sources(names, levels, SLOT, CLOCK_START, vdd),
                          ".options method=gear klu", ".control", f"tran 1p {stop:.5e} 0 5p",
                          "set wr_singlescale", "set wr_vecnames",
                          f"wrdata {name}.txt v(ip) v(in) v(ckdp) v(ckdn)", ".endc"])
        self.run(name, condition, body)
        wave = self.folder.table(f"{name}.txt")
        return read_clock_table(wave, len(slots))

    # SAMPLER

    def clk_to_q(self, condition):
        """Sampler output crossing after each rising clock at the pins, input flipping every period."""
        name = f"clk_to_q_{condition.name}"
        half = SAMPLER_SWING / 2
        points = [f"0 {half}"]
        for index in range(1, 7):
            level = half if index % 2 == 0 else -half
            time = index * PERIOD
            points += [f"{time:.4e} {-level}", f"{time + 20e-12:.4e} {level}"]
        data = " ".join(points)
        body = "\n".join([
            "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", "ibias vdd ibias dc 200u",
            "vckp ckps 0 pulse({vcc-0.3} {vcc} 90p 20p 20p 80p 200p)",
            "vckn ckns 0 pulse({vcc} {vcc-0.3} 90p 20p 20p 80p 200p)",
            "rckp ckps ckp 50", "rckn ckns ckn 50",
            "vcm cm 0 dc {vcc-0.25}",
            f"vinp inps cm pwl({data})", "einn inns cm inps cm -1",
            "rinp inps inp 75", "rinn inns inn 75",
            "xdut inp inn ckp ckn outp outn ibias vcc 0 sampler",
            "cloadp outp 0 30f", "cloadn outn 0 30f",
            ".options noinit rshunt=1e12",
            ".control", "tran 0.25p 1.4n", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt v(ckp) v(ckn) v(outp) v(outn)", ".endc"])
        self.run(name, condition, body)
        wave = self.folder.table(f"{name}.txt")
        return read_clk_to_q(wave)

    def offset(self):
        log = self.run("sampler", Condition("corner"), deck_body(ROOT / "benches" / "sampler.sp"))
        return measured(log, "offset_mv") * 1e-3

    def tap_gain(self):
        """Tap DAC full scale over 31 codes into the summer load, the tapdac deck at this corner."""
        log = self.run("tapdac", Condition("corner"), deck_body(ROOT / "benches" / "tapdac.sp"))
        full_scale = measured(log, "full_scale_mv")
        if full_scale < 3.1:
            raise SpiceError(f"tap full scale of {full_scale:.2f} mV: the taps do not act")
        return full_scale * 1e-3 / 31

    def taps(self):
        """Log of the taps bench's deck at this corner."""
        return self.run("taps", Condition("corner"), deck_body(ROOT / "benches" / "taps.sp"))

    def tap_settled(self):
        """Smallest settled share of a tap step."""
        return measured(self.taps(), "min_settled_pct") / 100

    def threshold_step(self):
        """Full scale of the threshold DAC over 31, the thdac deck's circuit at codes -31 and +31 only."""
        # Vectors made before the first analysis live in the constant plot and outlive destroy.
        control = [".control", "let found = vector(2)", "let low = 0", "let high = 0", "let step = 0",
                   "let middle = 0", "let half = 0"]
        for index, code in enumerate((-31, 31)):
            sign = 1 if code > 0 else 0
            control += [f"alterparam sign={sign}"] + [f"alterparam bit{bit}=1" for bit in range(5)]
            control += [
                "reset",
                "dc vinp -0.12 0.12 0.0005",
                "meas dc zero when v(xdut.pp)=v(xdut.pn)",
                "let low = 2 * zero - 0.01", "let high = 2 * zero + 0.01",
                "destroy all",
                "let step = 0",
                "while step < 10",
                "  let middle = (low + high) / 2",
                "  let half = middle / 2",
                "  alter vinp dc = half",
                "  tran 0.5p 110p",
                "  let decision = v(outp) - v(outn)",
                "  if decision[length(decision) - 1] > 0",
                "    let high = middle",
                "  else",
                "    let low = middle",
                "  end",
                "  destroy all",
                "  let step = step + 1",
                "end",
                f"let found[{index}] = (low + high) / 2"]
        control += ["let negative_mv = -1000 * found[0]", "let positive_mv = 1000 * found[1]",
                    "print negative_mv positive_mv", ".endc"]
        log = self.run("thdac", Condition("corner"),
                       deck_body(ROOT / "benches" / "thdac.sp", ".control") + "\n" + "\n".join(control))
        negative, positive = measured(log, "negative_mv"), measured(log, "positive_mv")
        if negative <= 0 or positive <= 0:
            raise SpiceError(f"threshold DAC ends at {-negative:.1f} and {positive:.1f} mV: not both signs")
        return min(negative, positive) * 1e-3 / 31


# READING THE CLOCK AND SAMPLER RUNS

def read_clock_table(wave, slots):
    """(CKD edge, I pin edge) in each slot but the first.

    The edge is read in the slot's second-last clock period, because the duty-cycle correction
    takes the falling edge after it, which must not see the next code."""
    time = wave["time"]
    ckd = wave["v(ckdp)"] - wave["v(ckdn)"]
    pins = wave["v(ip)"] - wave["v(in)"]
    edges = []
    for slot in range(1, slots):
        start = CLOCK_START + (slot + 1) * SLOT - 2 * PERIOD - 1e-12
        edge = measure.clock_edge(time, ckd, start, start + PERIOD + 2e-12, PERIOD)
        reference = measure.clock_edge(time, pins, edge - PERIOD, edge, PERIOD)
        edges.append((edge, reference))
    return edges


def insertion_delays(edges):
    """CKD edge less the I pin edge before it, within one clock period."""
    return np.array([(edge - reference) % PERIOD for edge, reference in edges])


def phase_table(codes, delays):
    """CKD edge at each of the 64 codes relative to code 0, linear between the codes read."""
    codes = list(codes)
    if codes[0] != 0 or sorted(codes) != codes or len(codes) != len(delays) or len(codes) < 2:
        raise ParamsError("the phase table needs increasing codes from 0, each with one delay")
    unwrapped = np.unwrap(np.asarray(delays) / PERIOD * 2 * np.pi) / (2 * np.pi) * PERIOD
    table = np.interp(np.arange(64), codes + [64], np.append(unwrapped, unwrapped[0] + PERIOD)) - unwrapped[0]
    if np.any(np.diff(table) < 0):
        raise ParamsError("the phase table runs backwards")
    return table


def read_clk_to_q(wave, first=2):
    """Mean delay from each rising clock crossing to the output crossing that follows it.

    The input changes sign every period, so each rising clock must flip the output towards the
    input sampled; the first edges are left out because the slave starts from its operating point."""
    time = wave["time"]
    clock = wave["v(ckp)"] - wave["v(ckn)"]
    output = wave["v(outp)"] - wave["v(outn)"]
    rising = measure.crossings(time, clock, direction=+1)
    flips = measure.crossings(time, output)
    delays = []
    for edge in rising[first:]:
        after = flips[(flips > edge) & (flips < edge + PERIOD)]
        if edge + PERIOD > time[-1]:
            break
        if after.size != 1:
            raise ParamsError(f"the sampler output did not flip once after the clock edge at {edge:.4e}")
        delays.append(after[0] - edge)
    if len(delays) < 2:
        raise ParamsError("too few clock edges for clock-to-Q")
    return float(np.mean(delays))


# PARAMETER FILE

def format_values(values):
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ParamsError("a parameter needs finite values")
    return " ".join(f"{value:.6g}" for value in values)


def write_parameters(path, parameters, comments=()):
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{name} {format_values(values)}" for name, values in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """name -> array of values; fails on a line that is not a name and numbers."""
    parameters = {}
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        try:
            values = np.array([float(word) for word in words[1:]])
        except ValueError:
            raise ParamsError(f"{path}:{number}: values must be numbers") from None
        if values.size == 0:
            raise ParamsError(f"{path}:{number}: {words[0]} has no value")
        if words[0] in parameters:
            raise ParamsError(f"{path}:{number}: {words[0]} given twice")
        parameters[words[0]] = values
    return parameters


def coefficient(base, moved, change):
    return (moved - base) / change


def termination(ac_result):
    """Differential input resistance at the pads at the lowest frequency, from 1 V of EMF behind 100 ohm."""
    pad = complex(ac_result["padre"][0], ac_result["padim"][0])
    return float((100 * pad / (1 - pad)).real)


# BENCH

FIT_TOP = 20e9                 # the stages' followers add poles above this
# A fitted corner far above the band (code 0's second pole lands near 900 GHz, where its zero
# and first pole cancel) is held here, so that the model's filters on a 1 ps grid stay valid.
# At 100 GHz a pole moves the response at 5 GHz by 0.01 dB.
CORNER_LIMIT = 100e9


def held(key, value):
    """A fitted zero or pole held at CORNER_LIMIT, an overflowed fit included; gains pass."""
    if key == "gain":
        return value
    return min(value, CORNER_LIMIT) if np.isfinite(value) else CORNER_LIMIT


def fit_codes(results):
    """Stage and summer fits of each code's AC result; results, fits and errors map code to each.

    The stages differ in load, so the model's stage is the one whose square best meets both
    stages in a row, from the CTLE input to the summer input."""
    fits, errors = {}, {}
    for code, result in results.items():
        band = result["freq"] <= FIT_TOP
        frequency = result["freq"][band]
        both = result["bothre"][band] + 1j * result["bothim"][band]
        summer = result["sumre"][band] + 1j * result["sumim"][band]
        stage, summed = fit_stage(frequency, both, stages=2), fit_summer(frequency, summer)
        errors[code] = (fit_error_db(frequency, both, stage_response(frequency, **stage) ** 2),
                        fit_error_db(frequency, summer, summer_response(frequency, **summed)))
        fits[code] = (stage, summed)
    return fits, errors


def front_end_state(bench, condition):
    """Bias currents at this condition, then the front end's power-up state with them."""
    scale = bench.bias_scale(condition)
    return bench.state(condition, scale), scale


def front_end_ac(bench, condition, prepared, codes=range(8), with_step=False):
    """AC at each of codes (code -> result) in one deck, and the step when asked, from the state."""
    state, scale = prepared
    codes = list(codes)
    results = dict(zip(codes, bench.ac(condition, state, scale, codes)))
    step = bench.step(state, scale) if with_step else None
    return results, step, scale


def front_end_runs(bench, condition, with_step=False, codes=range(8)):
    """Bias currents, power-up state, then the AC decks and the step."""
    return front_end_ac(bench, condition, front_end_state(bench, condition), codes, with_step)


FAILURES = (SpiceError, ParamsError, measure.MeasureError, subprocess.TimeoutExpired)
OPERATING_POINT = (f"front-end AC about a {STATE_RUN * 1e9:.0f} ns power-up transient: the summer's with every node "
                   "held at that state, the stages' from its node sets, then gmin stepping without KLU, and once "
                   "more with a 1 Tohm shunt on every node where that fails; the plain operating point fails at ss_hot")


def attempt(runs, workers=1):
    """The runs (name -> function), started in order on up to workers threads; the results of
    those that worked, and the reason for each that did not.

    A worker takes a simulator slot before it takes the next run, so that a run never waits for
    a slot while a later one runs."""
    queue = list(runs.items())
    results = {}
    lock = threading.Lock()
    errors = []

    def worker():
        while not errors:
            with lock:
                if not queue:
                    return
            with slot():
                with lock:
                    if not queue:
                        return
                    name, run = queue.pop(0)
                try:
                    results[name] = (run(), None)
                except FAILURES as problem:
                    results[name] = (None, str(problem).splitlines()[0])
                except BaseException as problem:
                    errors.append(problem)

    if workers == 1:
        worker()
    else:
        threads = [threading.Thread(target=worker) for _ in range(workers)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
    if errors:
        raise errors[0]
    done = {name: results[name][0] for name in runs if name in results and results[name][1] is None}
    failed = {name: results[name][1] for name in runs if name in results and results[name][1] is not None}
    return done, failed


def derive(done, temperature_change, supply_change, table_codes):
    """Parameters and figures from the runs, group by group; a group whose runs failed is left out."""
    parameters = {"ui": UI, "pad.dt": 1e-12}
    figures, comments, failed = {}, [], {}

    def group(name, needs, work):
        missing = [run for run in needs if run not in done]
        if missing:
            failed[name] = f"its run {', '.join(missing)} failed"
            return
        try:
            work()
        except FAILURES as problem:
            failed[name] = str(problem).splitlines()[0]

    def pad():
        wave = done["pulse"]
        pulse, level = pad_pulse(wave["time"], wave["v(padp)"] - wave["v(padn)"],
                                 wave["v(padpz)"] - wave["v(padnz)"], PULSE_LAUNCH)
        parameters["pad.pulse"] = pulse
        figures.update(pad_peak_mv=pulse.max() * 1e3, pad_peak_ps=float(np.argmax(pulse)),
                       pad_zero_level_mv=level * 1e3)

    fits = {}

    def filters():
        fits["corner"], errors = fit_codes(done["front"][0])
        figures.update({f"bias_ratio_{pin}": ratio for pin, ratio in done["front"][2].items()})
        for code, (stage, _) in sorted(fits["corner"].items()):
            stage_error = errors[code][0]
            for key in ("gain", "zero", "pole1", "pole2"):
                parameters[f"ctle.{code}.{key}"] = held(key, stage[key])
            figures.update({f"ctle{code}_gain": stage["gain"], f"ctle{code}_zero_ghz": stage["zero"] / 1e9,
                            f"ctle{code}_pole1_ghz": stage["pole1"] / 1e9, f"ctle{code}_pole2_ghz": stage["pole2"] / 1e9,
                            f"ctle{code}_fit_error_db": stage_error})
        summer = fits["corner"][BOOST][1]
        parameters["summer.gain"], parameters["summer.pole"] = summer["gain"], held("pole", summer["pole"])
        gains = [fit[1]["gain"] for fit in fits["corner"].values()]
        figures.update(summer_gain=summer["gain"], summer_pole_ghz=summer["pole"] / 1e9,
                       summer_fit_error_db=errors[BOOST][1], summer_gain_spread=max(gains) - min(gains),
                       termination_ohm=termination(done["front"][0][BOOST]))

    def delay():
        step = done["front"][1]
        excess, total = excess_delay(step["time"], step["v(padp)"] - step["v(padn)"],
                                     step["v(sump)"] - step["v(sumn)"], *fits["corner"][BOOST])
        parameters["delay.pad_to_summer"] = excess
        figures.update(pad_to_summer_ps=total * 1e12, delay_excess_ps=excess * 1e12)
        limit, linear_rms, limited_rms = fit_limit(step["time"], step["v(padp)"] - step["v(padn)"],
                                                   step["v(sump)"] - step["v(sumn)"], *fits["corner"][BOOST], excess)
        parameters["summer.limit"] = limit
        figures.update(summer_limit_mv=limit * 1e3, step_misfit_linear_mv=linear_rms * 1e3,
                       step_misfit_limited_mv=limited_rms * 1e3)

    def scalar(name, run, figure, scale):
        def work():
            parameters[name] = done[run]
            figures[figure] = done[run] * scale
        return work

    delays = {}

    def clocks():
        delays["corner"] = insertion_delays(done["clock"])
        table = phase_table(table_codes[:-1], delays["corner"][:-1])
        drift = (delays["corner"][-1] - delays["corner"][0] + PERIOD / 2) % PERIOD - PERIOD / 2
        parameters["clock.insertion"] = delays["corner"][0]
        parameters["interp.phase"] = table
        figures.update(clock_insertion_ps=delays["corner"][0] * 1e12, clock_code0_drift_ps=drift * 1e12,
                       interp_max_step_ps=np.max(np.diff(table)) * 1e12)

    def coefficients(kind, change):
        def work():
            insertion = np.array([delays["corner"][table_codes.index(code)] for code in INSERTION_CODES])
            shift = (insertion_delays(done[f"clock_{kind}"]) - insertion + PERIOD / 2) % PERIOD - PERIOD / 2
            parameters[f"clock.insertion.{kind}"] = float(np.mean(shift)) / change
            parameters[f"clock.clk_to_q.{kind}"] = coefficient(done["clk_to_q"], done[f"clk_to_q_{kind}"], change)
            # CTLE coefficients at the codes measured there; summer and termination at the first of them
            moved, _ = fit_codes(done[f"front_{kind}"][0])
            for code, (stage, _) in sorted(moved.items()):
                for key in ("gain", "zero", "pole1", "pole2"):
                    parameters[f"ctle.{code}.{key}.{kind}"] = coefficient(held(key, fits["corner"][code][0][key]),
                                                                          held(key, stage[key]), change)
            code = min(moved)
            for key in ("gain", "pole"):
                parameters[f"summer.{key}.{kind}"] = coefficient(held(key, fits["corner"][code][1][key]),
                                                                 held(key, moved[code][1][key]), change)
            resistance = termination(done["front"][0][code])
            term = coefficient(resistance, termination(done[f"front_{kind}"][0][code]), change)
            comments.append(f"{kind} coefficients of the CTLE at boost code {', '.join(map(str, sorted(moved)))}, "
                            f"of the summer and termination at code {code}")
            unit = "ohm per K" if kind == "temp" else "ohm per relative rail step"
            comments.append(f"termination {resistance:.2f} ohm differential, {kind} coefficient {term:.4g} {unit}")
            figures.update({f"clock_insertion_{kind}_coefficient": parameters[f"clock.insertion.{kind}"],
                            f"clk_to_q_{kind}_coefficient": parameters[f"clock.clk_to_q.{kind}"],
                            f"summer_gain_{kind}_coefficient": parameters[f"summer.gain.{kind}"],
                            f"termination_{kind}_coefficient": term})
        return work

    group("pad", ["pulse"], pad)
    group("ctle and summer", ["front"], filters)
    group("delay", ["front"], delay)
    group("tap.gain", ["tap_gain"], scalar("tap.gain", "tap_gain", "tap_gain_mv", 1e3))
    group("tap.settled", ["tap_settled"], scalar("tap.settled", "tap_settled", "tap_settled_pct", 100))
    group("threshold.step", ["threshold"], scalar("threshold.step", "threshold", "threshold_step_mv", 1e3))
    group("sampler.offset", ["offset"], scalar("sampler.offset", "offset", "sampler_offset_mv", 1e3))
    group("clock", ["clock"], clocks)
    group("clock.clk_to_q", ["clk_to_q"], scalar("clock.clk_to_q", "clk_to_q", "clk_to_q_ps", 1e12))
    parameters["noise.rms"] = 2e-3
    parameters["rj.rms"] = 1e-12
    for kind, change in (("temp", temperature_change), ("supply", supply_change)):
        group(f"{kind} coefficients", ["front", "clock", "clk_to_q", f"front_{kind}", f"clock_{kind}",
                                       f"clk_to_q_{kind}"], coefficients(kind, change))
    return parameters, figures, comments, failed


TABLE_CODES = list(range(0, 64, TABLE_STEP)) + [0]


def corner_runs(folder, workers=1):
    """Every block run at the corner, and at its far temperature end and its stepped rails every
    run but the front end's AC, which far_end_ac adds; returns the runs done and those failed.

    The longest runs come first, so that a slot that frees late is not left holding one."""
    bench = ParamsBench(folder)
    corner, hot_or_cold, stepped = corner_conditions()
    return attempt({
        "tap_settled": bench.tap_settled,
        "clock": partial(bench.clock_table, corner, TABLE_CODES),
        "front": partial(front_end_runs, bench, corner, True),
        "state_temp": partial(front_end_state, bench, hot_or_cold),
        "state_supply": partial(front_end_state, bench, stepped),
        "pulse": bench.pulse,
        "clock_temp": partial(bench.clock_table, hot_or_cold, INSERTION_CODES),
        "clock_supply": partial(bench.clock_table, stepped, INSERTION_CODES),
        "clk_to_q": partial(bench.clk_to_q, corner),
        "clk_to_q_temp": partial(bench.clk_to_q, hot_or_cold),
        "clk_to_q_supply": partial(bench.clk_to_q, stepped),
        "tap_gain": bench.tap_gain,
        "threshold": bench.threshold_step,
        "offset": bench.offset,
    }, workers)


def far_end_ac(folder, done, failed, codes, workers=1):
    """AC of the front end at the far temperature end and the stepped rails, at codes only, from
    the states that corner_runs left; adds front_temp and front_supply to done or failed."""
    bench = ParamsBench(folder)
    _, hot_or_cold, stepped = corner_conditions()
    found, lost = attempt({f"front_{kind}": partial(front_end_ac, bench, condition, done[f"state_{kind}"], codes)
                           for kind, condition in (("temp", hot_or_cold), ("supply", stepped))
                           if f"state_{kind}" in done}, workers)
    done.update(found)
    failed.update(lost)
    for kind in ("temp", "supply"):
        if f"state_{kind}" not in done:
            failed[f"front_{kind}"] = f"its power-up state failed: {failed.get(f'state_{kind}', 'not run')}"


def write_all(folder, done, failed_runs):
    """Parameters from the runs done, written to params.txt with what each failed group leaves
    out; returns its path, the figures and the reason for each group that failed."""
    _, hot_or_cold, stepped = corner_conditions()
    temperature_change = hot_or_cold.temperature - float(setting("SIGNOFF_TEMP"))
    parameters, figures, comments, failed = derive(done, temperature_change, stepped.supply, TABLE_CODES)
    failed = {**failed_runs, **failed}
    header = [f"LESTAP model parameters at {setting('SIGNOFF_CORNER')}: {setting('SIGNOFF_PROCESS')}, "
              f"vcc {setting('SIGNOFF_VCC')} V, vdd {setting('SIGNOFF_VDD')} V, {setting('SIGNOFF_TEMP')} C; "
              "transistor runs of the schematic",
              f"coefficients from {hot_or_cold.temperature:g} C and from both rails stepped by {stepped.supply:+.2f}",
              "front-end blocks biased by ideal sources at the currents that the bias block gives each pin "
              "at the same conditions; noise.rms and rj.rms are assumptions, not measured",
              OPERATING_POINT]
    header += [f"not measured: {name}, because {reason}" for name, reason in failed.items()]
    path = folder.path / "params.txt"
    write_parameters(path, parameters, header + comments)
    read_parameters(path)
    return path, figures, failed


def measure_all(folder, far_codes=range(8)):
    """Every block run at the corner, its far temperature end and its stepped rails, the far
    ends' AC at far_codes; writes params.txt and returns its path, figures and failed groups."""
    done, failed = corner_runs(folder)
    far_end_ac(folder, done, failed, far_codes)
    return write_all(folder, done, failed)


def main():
    folder = Folder.from_environment()
    path, figures, failed = measure_all(folder)
    print(f"parameter file {path}")
    print(OPERATING_POINT)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failed:
        for name, reason in failed.items():
            print(f"params bench: {name} failed: {reason}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except FAILURES as problem:
        print(f"params bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
