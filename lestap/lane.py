"""Lane bench: block runs at the corner, the logic trained on the model, then its codes
through the whole transistor lane with PRBS7."""

import os
import sys
from functools import partial
from pathlib import Path

import numpy as np

from lestap import measure, params
from lestap.logic import BenchError, build
from lestap.model import best_boost, boost_sweep, frozen_residuals, trained_codes
from lestap.netlist import keep_subcircuits, strip_subcircuits, subcircuits
from lestap.pins import (EDGE_CODES, RAMP, ROOT, TX_START, UI, bias_units, interp_controls, static_sources,
                         supplies, tx_source)
from lestap.spice import USAGE, Folder, SpiceError, allow, measured, setting

PERIOD = 2 * UI
WORD = 8 * UI
CLOCK_START = 2.5e-9           # bench clocks start toggling once vcc is up
RUNNING = 11e-9                # lane powered up: supply currents are averaged from here
TABLE_STEP = 4                 # phase table at every fourth code, linear in between
TABLE_START = 11e-9            # the clock path alone is running by then
# The tap DACs' start-up kick latches at about 12 ns at tt and 17 ns at ss_hot, and its latch
# leaves nref 2 to 3 mV low, which the reference diode alone gives back with a time constant of
# about 6 ns. A tap unit's current is within 1 % of its end-of-run value from about 27 ns at
# ss_hot, so the compared window starts at bit 200, about 29 ns.
LEAD_BITS = 200                # warm-up before the compared window, a whole number of words
PRBS_BITS = LEAD_BITS + 166    # 136 of them are compared
# The model's bench clock rises at t = 0 and its symbol 0 leaves at t = 0. Here the I clock
# crosses 10 ps after CLOCK_START, so the lane's symbols leave LAUNCH after a rising I edge,
# which the model takes as a far-end phase of -LAUNCH in codes of 3.125 ps.
LAUNCH = (TX_START - CLOCK_START - 10e-12) % PERIOD
MODEL_START = -LAUNCH / PERIOD * 64
DELAY_SEARCH_UI = 32           # launch to summer eye, whole UI searched
SIMULATORS = 2                 # block runs two at a time, the second on a machine slot when free

# Every run is a power-up from zero (uic): the whole lane has no DC operating point.
# Gear integration rode through the edges of pulse clocks where trapezoidal rang on the
# idle emitter nodes, and KLU takes a Newton iteration of the whole lane several times faster.
OPTIONS = ".options method=gear klu"
STEP_LIMIT = 2e-12
# The PRBS run is trapezoidal at a 4 ps limit with the sine clocks, and takes half the
# Newton iterations of gear at 2 ps. Against gear at 1 ps, which trapezoidal at 2 ps matched
# within 0.01 mV, it reads the eye 4.0 and 11.5 mV low at tt and ss_hot and the residuals within
# 0.53 mV, as gear at 2 ps did (3.8 and 10.8 mV, 0.44 mV). Gear at 4 ps stopped on a NaN in a
# bias start cell's npn as it flipped at 9.5 ns.
PRBS_OPTIONS = ".options method=trap klu"
PRBS_STEP_LIMIT = 4e-12
# At tt the run stopped at 27.6 ns on a time step too small in the sense npn of the error demux's
# line start cell, after an npn self-heating limiter returned a NaN, with every node of that cell
# at rest. Gear at 4 ps and the block decks' node shunts stopped there too, and trapezoidal at
# 3 ps ran through, so a failed run is made once more at 3 ps.
RETRY_STEP_LIMIT = 3e-12

CODE_PINS = ("boost10 boost11 boost12 boost20 boost21 boost22 "
             "tapapos0 tapapos1 tapasign tapamag0 tapamag1 tapamag2 tapamag3 tapamag4 "
             "tapbpos0 tapbpos1 tapbsign tapbmag0 tapbmag1 tapbmag2 tapbmag3 tapbmag4 "
             "thsign th0 th1 th2 th3 th4").split()
INTERP_PINS = [f"t{index}" for index in range(16)] + ["si", "sq"]
INTERP_CONTROLS = ["d" + pin for pin in INTERP_PINS] + ["e" + pin for pin in INTERP_PINS]  # data, then edge
OUTPUTS = [f"ev{index}" for index in range(4)] + [f"od{index}" for index in range(4)]
# Word framings: even bit first, or odd bit first. Which holds depends on where the
# dividers start the 8-bit groups, so the bench takes the one that fits.
FRAMINGS = ([0, 2, 4, 6, 1, 3, 5, 7], [1, 3, 5, 7, 0, 2, 4, 6])
TAPS = "ab"


# TAP DAC PROBES
# The nets that the PRBS run reads inside each tap DAC, named once. The extracted summer will be
# flat, with xtapa.nref as the net xtapa_nref, so tap_node takes the separator.
SUMMER = "xlane.xsum"
TAP_DACS = {"a": "xtapa", "b": "xtapb"}
TAP_NETS = {"reference": "nref", "sense": "sense", "latch": "kickb"}


def tap_node(tap, net, separator="."):
    return f"{SUMMER}.{TAP_DACS[tap]}{separator}{TAP_NETS[net]}"


def tap_probes():
    """A bench copy of one tap DAC unit on each DAC's reference line, drain at 0.4 V as the units'
    steering nodes sit, so that the run stores a unit's current without touching the lane."""
    lines = []
    for tap in TAPS:
        lines += [f"eunit{tap} unitgate{tap} 0 {tap_node(tap, 'reference')} 0 1",
                  f"vunit{tap} unitdrain{tap} 0 0.4",
                  f"xunit{tap} unitdrain{tap} unitgate{tap} 0 0 sg13_lv_nmos w=4u l=2u ad=1.4p as=1.4p pd=8.7u ps=8.7u"]
    return "\n".join(lines)


# CODES

def tap_pins(position, code):
    """pos1 pos0 = k - 2, then sign and 5-bit magnitude."""
    if not 2 <= position <= 5 or not -31 <= code <= 31:
        raise ValueError("tap position 2..5 and code -31..31")
    select = position - 2
    magnitude = abs(code)
    return [select & 1, select >> 1, 1 if code >= 0 else 0] + [(magnitude >> bit) & 1 for bit in range(5)]


def lane_codes(boost, tap_a, tap_b, threshold, data_code):
    codes = [(boost[0] >> bit) & 1 for bit in range(3)] + [(boost[1] >> bit) & 1 for bit in range(3)]
    codes += tap_pins(*tap_a) + tap_pins(*tap_b)
    magnitude = abs(threshold)
    codes += [1 if threshold >= 0 else 0] + [(magnitude >> bit) & 1 for bit in range(5)]
    edge_code = (data_code + EDGE_CODES) % 64
    return codes + interp_controls(data_code) + interp_controls(edge_code)


def clock_sources():
    """I and Q at 5 GHz, collector level, 50 ohm a side.

    Each side sits 150 mV under vcc during the ramp and swings +-150 mV about
    that level from CLOCK_START on, I crossing upwards 10 ps after CLOCK_START
    and Q half a UI later. The clocks are sines, because a pulse source's four
    corners a period restarted the time step eight times a period.
    """
    lines = []
    for name, delay, sign in (("ckip", 0.0, 1), ("ckin", 0.0, -1),
                              ("ckqp", UI / 2, 1), ("ckqn", UI / 2, -1)):
        start = CLOCK_START + delay + 10e-12 - PERIOD / 4     # the sine leaves its low peak
        lines.append(f"v{name}level {name}_l vcc pwl(0 0 {RAMP:.4e} -0.15)")
        lines.append(f"v{name} {name}_s {name}_l sin(0 {0.15 * sign} {1 / PERIOD:.4e} {start:.4e} 0 -90)")
        lines.append(f"r{name} {name}_s {name} 50")
    return "\n".join(lines)


def lane_pins():
    """Bench nets on the lane's ports, in port order."""
    pins = ["padp", "padn", "ckip", "ckin", "ckqp", "ckqn", "irefpin"] + CODE_PINS
    pins += INTERP_CONTROLS
    pins += [f"{name}{side}" for name in OUTPUTS for side in "pn"]
    return pins + ["vcc", "vdd", "0"]


def switched_sources(names, first, second, at, edge=20e-12):
    """Code pins at first, then at second from the time at on, each riding on its rail: a pin
    that keeps its level is a static source, one that changes follows vdd through a ramp."""
    lines = [f"vcodeswitch codeswitch 0 pwl(0 0 {at:.4e} 0 {at + edge:.4e} 1)"]
    for name, before, after in zip(names, first, second):
        if before == after:
            lines.append(static_sources([name], [before]))
            continue
        share = "v(codeswitch)" if after else "(1 - v(codeswitch))"
        lines.append(f"b{name} {name}_s 0 v = v(vdd) * {share}")
        lines.append(f"r{name} {name}_s {name} 1k")
    return "\n".join(lines)


def lane_instance(codes, switch=None):
    """The lane with its code pins at codes, or switched to switch = (codes, time) mid-run."""
    names = CODE_PINS + INTERP_CONTROLS
    sources = static_sources(names, codes) if switch is None else switched_sources(names, codes, *switch)
    return sources + "\nxlane " + " ".join(lane_pins()) + " lane"


# DECKS

def development_standins():
    """Blocks to replace by behavioural stand-ins, for development runs only."""
    return [name for name in os.environ.get("LESTAP_STANDINS", "").split(",") if name]


class LaneBench:
    def __init__(self, folder, standins=()):
        self.folder = folder
        cells = folder.netlist.read_text()
        if standins:
            names = {name.lower() for name in standins}
            cells = strip_subcircuits(cells, names)
            behavioural = (ROOT / "dev" / "standins.sp").read_text()
            primitives = {block.lower() for block in subcircuits(behavioural) if block.startswith("bh_")}
            cells += keep_subcircuits(behavioural, names | primitives)
        self.cells = cells
        self.probed = "summer" not in {name.lower() for name in standins}
        self.prbs_limit = PRBS_STEP_LIMIT
        (folder.path / "lane_cells.spice").write_text(cells)
        self.library = (f".include {folder.path / 'lane_cells.spice'}\n"
                        + f".include {ROOT / 'spice' / 'cml_demux14.sp'}\n"
                        + f".include {ROOT / 'spice' / 'lane.sp'}\n"
                        + f".include {ROOT / 'channel' / 'channel.sp'}\n")

    def deck(self, bits, codes, stop, saves, name, control=(), keep_from=0.0, switch=None, kept=(),
             options=OPTIONS, limit=STEP_LIMIT, swing=0.4, probes=""):
        """Power-up and one transient of the whole lane; waveforms are kept from keep_from.
        With switch = (codes, time), the code pins change to those codes at that time.

        Only saves (written to NAME.txt), kept (for the control lines) and both supply
        currents are stored: a 10 ns run at tt then held 142 MB against 824 MB with every
        vector, and took 5 % less time."""
        stored = list(saves) + list(kept) + ["i(vvcc)", "i(vvdd)"]
        body = "\n".join([
            self.library, supplies(), clock_sources(), tx_source(bits, swing=swing),
            "xchannel txp txn padp padn channel",
            lane_instance(codes, switch),
            probes,
            options,
            *(".save " + " ".join(stored[first:first + 40]) for first in range(0, len(stored), 40)),
            ".control",
            f"tran 1p {stop:.4e} {keep_from:.4e} {limit:.4e} uic",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt " + " ".join(saves),
            f"meas tran ivcc avg i(vvcc) from={RUNNING:.4e}",
            f"meas tran ivdd avg i(vvdd) from={RUNNING:.4e}",
            *control,
            "rusage all",
            ".endc",
        ])
        log = self.folder.run(name, body)
        return self.folder.table(f"{name}.txt"), log

    def phase_table(self):
        """Clock insertion at code 0 and the CKD rising edge of every code against code 0.

        One transient on the clock path alone, fed by the bias block as in the lane, steps
        the codes through PWL controls, as the word-clock logic would, and reads each code's
        CKD edge against the bench I clock's edge before it in the second-last period of its slot.
        """
        units = bias_units(self.cells)
        pins = ["ibclkrx", "ibpid", "ibpie", "ibbufd", "ibbufe"]
        codes = list(range(0, 64, TABLE_STEP))
        slot = 3 * PERIOD + TABLE_STEP * PERIOD / 64
        names = INTERP_CONTROLS
        vdd = float(setting("SIGNOFF_VDD"))
        lines = [self.library, supplies(), clock_sources()]

        # The bias block as in the lane; the outputs of blocks left out go into their own diodes.
        lines.append("xbias irefpin " + " ".join(net if net in pins else f"idle_{net}" for net in units)
                     + " vdd 0 bias")
        for net, count in units.items():
            if net not in pins:
                lines.append(f"xidle_{net} idle_{net} 0 cml_bias n={count}")
        levels = [interp_controls(code) + interp_controls((code + EDGE_CODES) % 64) for code in codes]
        for index, name in enumerate(names):
            points = [f"0 0 {RAMP:.4e} {vdd if levels[0][index] else 0.0}"]
            for step, level in enumerate(levels):
                value = vdd if level[index] else 0.0
                points.append(f"{TABLE_START + step * slot + 5e-12:.4e} {value}")
                points.append(f"{TABLE_START + (step + 1) * slot:.4e} {value}")
            lines.append(f"v{name} {name}_s 0 pwl({' '.join(points)})")
            lines.append(f"r{name} {name}_s {name} 1k")
        lines.append("xclocks ckip ckin ckqp ckqn " + " ".join(names)
                     + " ckdp ckdn ckep cken " + " ".join(pins) + " vcc vdd 0 lane_clocks")
        lines.append("iload vdd nload 300u")
        lines.append("xloadbias nload 0 cml_bias n=3")
        for index in range(8):
            lines.append(f"xloadd{index} ckdp ckdn fd{index}p fd{index}n nload vcc 0 cml_follower")
        for index in range(3):
            lines.append(f"xloade{index} ckep cken fe{index}p fe{index}n nload vcc 0 cml_follower")
        # Trapezoidal at a 4 ps limit, as the PRBS run, moved no code's edge by more than 0.13 ps
        # from gear at 2 ps (itself within 0.08 ps of gear at 1 ps) at tt, ss_hot and ff_cold,
        # and took 270 to 363 CPU-seconds against 448 to 553.
        lines += [PRBS_OPTIONS, ".control",
                  f"tran 0.5p {TABLE_START + len(codes) * slot + PERIOD:.4e} 0 {PRBS_STEP_LIMIT:.4e} uic",
                  "set wr_singlescale", "set wr_vecnames",
                  "wrdata phase_table.txt v(ckdp) v(ckdn) v(ckip) v(ckin)", ".endc"]
        self.folder.run("phase_table", "\n".join(lines))
        delays = read_phase_table(self.folder.table("phase_table.txt"), len(codes), slot)
        return delays[0], params.phase_table(codes, delays)

    def prbs(self, codes, bits):
        stop = TX_START + len(bits) * UI
        saves = ["v(xlane.sump)", "v(xlane.sumn)", "v(xlane.ckdp)", "v(xlane.ckdn)", "v(padp)", "v(padn)",
                 "v(xlane.e0p)", "v(xlane.e0n)", "v(xlane.o0p)", "v(xlane.o0n)",
                 "v(xlane.errp)", "v(xlane.errn)",
                 "v(xlane.k5ip)", "v(xlane.k5in)", "v(xlane.k5qp)", "v(xlane.k5qn)",
                 "v(xlane.k25qp)", "v(xlane.k25qn)"]
        for demux in ("xdmxeven", "xdmxodd"):
            saves += [f"v(xlane.{demux}.{net})" for net in ("earlyp", "earlyn", "latep", "laten")]
        saves += [f"v({name}{side})" for name in OUTPUTS for side in "pn"]
        if self.probed:
            saves += [f"i(vunit{tap})" for tap in TAPS]
            saves += [f"v({tap_node(tap, net)})" for tap in TAPS for net in ("sense", "latch")]
        probes = tap_probes() if self.probed else ""
        try:
            return self.deck(bits, codes, stop, saves, "prbs", options=PRBS_OPTIONS, limit=PRBS_STEP_LIMIT,
                             probes=probes)
        except SpiceError as problem:
            print(f"prbs: {str(problem).splitlines()[0]}; run again at a {RETRY_STEP_LIMIT * 1e12:.0f} ps limit",
                  flush=True)
            self.prbs_limit = RETRY_STEP_LIMIT
            return self.deck(bits, codes, stop, saves, "prbs", options=PRBS_OPTIONS, limit=RETRY_STEP_LIMIT,
                             probes=probes)


def read_phase_table(wave, count, slot, start=TABLE_START):
    """Delay of the CKD rising edge after the bench I clock's rising edge before it, in each of
    count slots from start.

    Each code is read in the second-last period of its slot, because the duty-cycle correction's
    falling crossing after the last period's edge comes after the next code is applied."""
    time, ckd, pin = wave["time"], wave["v(ckdp)"] - wave["v(ckdn)"], wave["v(ckip)"] - wave["v(ckin)"]
    delays = []
    for step in range(count):
        begin = start + (step + 1) * slot - 2 * PERIOD - 1e-12
        edge = measure.clock_edge(time, ckd, begin, begin + PERIOD + 2e-12, PERIOD)
        before = measure.clock_edge(time, pin, edge - PERIOD - 1e-12, edge + 1e-12, PERIOD)
        delays.append((edge - before) % PERIOD)
    return delays


def circular(delta, period):
    return (delta + period / 2) % period - period / 2


# MODEL PARAMETERS AT THIS CORNER

def corner_parameters(bench):
    """The model's parameters from block runs at this corner, with the phase table taken on the
    bias block as in the lane; returns the file and its figures. The longest runs come first,
    so that a slot that frees late is not left holding one."""
    runner = params.ParamsBench(bench.folder)
    corner, _, _ = params.corner_conditions()
    done, failed = params.attempt({
        "tap_settled": runner.tap_settled,
        "table": bench.phase_table,
        "front": partial(params.front_end_runs, runner, corner, True),
        "pulse": runner.pulse,
        "clk_to_q": partial(runner.clk_to_q, corner),
        "tap_gain": runner.tap_gain,
        "threshold": runner.threshold_step,
        "offset": runner.offset,
    }, SIMULATORS)

    # The taps deck still stops in a tap mux tail at ff_cold. The lane then runs with the
    # tap step taken as settled at the sampling edge, and says so.
    if "tap_settled" in failed:
        print(f"tap.settled not measured: {failed.pop('tap_settled')}; the model takes each tap step "
              "as settled at the sampling edge")
        done["tap_settled"] = 1.0
    if failed:
        raise SpiceError("block runs failed: " + "; ".join(f"{name}: {reason}" for name, reason in failed.items()))

    # The lane needs the corner's own figures only, so the coefficient groups stay out.
    parameters, figures, comments, failed = params.derive(done, 0.0, 0.0, list(range(0, 64, TABLE_STEP)) + [0])
    failed = {name: reason for name, reason in failed.items() if name not in ("clock", "temp coefficients",
                                                                              "supply coefficients")}
    if failed:
        raise SpiceError("model parameters missing: " + "; ".join(f"{name}: {reason}" for name, reason in failed.items()))
    insertion, table = done["table"]
    parameters["clock.insertion"] = insertion
    parameters["interp.phase"] = table
    figures.update(clock_insertion_ps=insertion * 1e12, interp_max_step_ps=float(np.max(np.diff(table))) * 1e12)
    path = bench.folder.path / "params.txt"
    params.write_parameters(path, parameters, [f"LESTAP model parameters at {setting('SIGNOFF_CORNER')}, "
                                               "from transistor runs of the schematic in the lane bench"] + comments)
    params.read_parameters(path)
    return path, figures


# TRAINING ON THE MODEL

def train(binary, parameters):
    """The logic trained on the model at every boost code, far end at the lane's phase;
    returns the boost code with the largest trained eye and its taps inside the DAC, and
    that run's figures."""
    from lestap.model import full_scale
    from lestap.model import report_threshold_reach

    runs = boost_sweep(binary, parameters, start=MODEL_START)
    for boost, figures in runs.items():
        if figures["trained"]:
            print(f"model boost {boost}: trained eye {figures['trained_eye_mv']:.1f} mV, "
                  f"h1 {figures['pulse_h1_mv']:.1f} mV, mean weights {figures['mean_weight_a']:+.2f} "
                  f"and {figures['mean_weight_b']:+.2f}, residuals {figures['residual_a_mv']:+.2f} and "
                  f"{figures['residual_b_mv']:+.2f} mV" + (", a tap at full scale" if full_scale(figures) else ""))
        else:
            print(f"model boost {boost}: training ended in status {figures['status']:.0f}")
    for boost, figures in runs.items():
        print(f"boost_status_{boost} = {figures['status']:.0f}")
    boost = best_boost(runs)
    print(f"boost_chosen = {boost}")
    report_threshold_reach(runs, [code for code, figures in runs.items() if figures["trained"]], boost)
    return boost, runs[boost]


def main():
    folder = Folder.from_environment()
    allow(SIMULATORS)
    standins = development_standins()
    bench = LaneBench(folder, standins)
    if standins:
        print(f"development run with stand-ins for: {' '.join(standins)}")

    # BLOCK RUNS AND THE MODEL
    parameters, block_figures = corner_parameters(bench)
    binary = build(folder=folder.path / "model")
    boost, figures = train(binary, parameters)
    data_code, taps, threshold = trained_codes(figures)
    for name in ("tap_gain_mv", "tap_settled_pct", "threshold_step_mv", "clock_insertion_ps", "delay_excess_ps"):
        if name in block_figures:
            print(f"block {name} {block_figures[name]:.3f}")
    print(f"model codes: boost {boost}, data code {figures['mean_code']:.2f}, taps {taps}, threshold {threshold}")

    # PRBS7 THROUGH THE LANE
    bits = measure.prbs7(PRBS_BITS)
    codes = lane_codes((boost, boost), taps[0], taps[1], threshold, data_code)
    wave, log = bench.prbs(codes, bits)
    cpu = USAGE.cpu("prbs")
    print(f"prbs_cpu_s = {cpu:.1f}")
    print(f"prbs_bits_launched = {len(bits)}")
    print(f"prbs_cpu_s_per_bit = {cpu / len(bits):.3f}")
    print(f"prbs_step_limit_ps = {bench.prbs_limit * 1e12:.0f}")
    print(f"block_cpu_s = {USAGE.total() - cpu:.1f}")
    source = "behavioural stand-ins" if standins else "transistor lane, schematic"
    report(wave, log, bits, boost, taps, (binary, parameters, data_code, figures), source, bench.probed)


def launch_delay(time, summer, bits):
    """Delay from a bit's launch to the centre of its eye at the summer, searched over whole UI.

    The eye is then measured once more about the whole UI nearest the delay found, because
    an eye read near the end of the search's two-UI span is cut off there."""
    def eye(whole):
        first = TX_START + (LEAD_BITS + whole) * UI
        last = int((time[-1] - first) / UI) - 2
        height, _, centre = measure.eye_height_width(time, summer, bits[LEAD_BITS:LEAD_BITS + last], first, UI)
        return height, whole * UI + centre

    delay = max((eye(whole) for whole in range(DELAY_SEARCH_UI)), key=lambda found: found[0])[1]
    return eye(int(round(delay / UI)))[1]


def report(wave, log, bits, boost, taps, model, source, probed=True):
    from lestap.model import wave as model_wave

    time = wave["time"]
    summer = wave["v(xlane.sump)"] - wave["v(xlane.sumn)"]
    delay = launch_delay(time, summer, bits)
    first = LEAD_BITS
    last = int((time[-1] - TX_START - delay) / UI) - 2
    symbols = bits[first:last]
    first_instant = TX_START + first * UI + delay

    # EYE AT THE SUMMER
    height, width, centre = measure.eye_height_width(time, summer, symbols, first_instant, UI)

    # SAMPLING INSTANT AND RESIDUAL
    clock = measure.crossings(time, wave["v(xlane.ckdp)"] - wave["v(xlane.ckdn)"])
    clock = clock[clock > first_instant - UI]
    sampling = float(np.median(circular(clock - first_instant, UI)))
    instants = first_instant + sampling + UI * np.arange(symbols.size)
    levels = measure.sample(time, summer, instants)
    h, offset, rms = measure.fit_pulse_response(levels, symbols, 2, 10)
    drift = measure.response_drift(levels, symbols, 2, 10)

    # MODEL AGAINST TRANSISTORS: SAME STRETCH, CODES FROZEN, NO NOISE, EACH AT ITS OWN SAMPLING INSTANT
    binary, parameters, data_code, trained = model
    lane_eye = float(measure.eye_opening(time, summer, symbols, first_instant, UI, [sampling])[0])
    model_eye = model_wave(binary, parameters, boost, data_code + MODEL_START, taps[0], taps[1], first, symbols.size)

    # TAP DAC REFERENCE: A UNIT'S CURRENT AT THE FIRST COMPARED BIT AND ACROSS THE WINDOW AGAINST THE END OF THE RUN,
    # THE START-UP KICK'S GATE, WHICH SITS BELOW NREF ONCE THE KICK IS OFF, AND WHEN THE KICK LATCHED
    if probed:
        unit = {tap: -wave[f"i(vunit{tap})"] for tap in TAPS}
        last_instant = first_instant + (symbols.size - 1) * UI
        shortfall = {tap: measure.shortfall_pct(time, unit[tap], first_instant) for tap in TAPS}
        swing = {tap: measure.window_shortfall_pct(time, unit[tap], first_instant, last_instant) for tap in TAPS}
        kick_gate = {tap: float(wave[f"v({tap_node(tap, 'sense')})"][-1]) for tap in TAPS}
        latch_level = float(setting("SIGNOFF_VDD")) / 2
        latch = {tap: measure.last_rise(time, wave[f"v({tap_node(tap, 'latch')})"], latch_level) for tap in TAPS}
        departure = {tap: -measure.mean_shortfall_pct(time, unit[tap], instants) / 100 for tap in TAPS}

    # TERMS OF EACH RESIDUAL
    # The model's own residual with its codes frozen, then the tap's share of it, which the model
    # with both weights at zero gives. A tap unit current departing by d over the window moves the
    # tap's share by d times that share (the trained code times the LSB into the load, as far as
    # it has settled), and what is left of the lane's residual is its h less the model's.
    untapped = frozen_residuals(binary, parameters, boost, dict(trained, mean_weight_a=0.0, mean_weight_b=0.0),
                                MODEL_START)
    terms = {}
    for index, tap in enumerate(TAPS):
        position = taps[index][0]
        lane_residual = h[position] * 1e3
        model_residual = trained[f"residual_{tap}_mv"]
        tap_share = model_residual - untapped[index]
        drift_term = departure[tap] * tap_share if probed else None
        difference = lane_residual - model_residual - drift_term if probed else None
        terms[tap] = (model_residual, difference, drift_term, tap_share)

    # V_DC: THE LINE RESTS AT '0' UNTIL THE FIRST BIT ARRIVES
    rest = (time > TX_START + delay - 0.9e-9) & (time < TX_START + delay - 0.3e-9)
    vdc_summer = -float(np.median(summer[rest]))
    vdc_pad = -float(np.median((wave["v(padp)"] - wave["v(padn)"])[rest]))

    # BITS AT THE DEMUX OUTPUTS
    errors, compared = compare_outputs(wave, bits, delay)
    windows = demux_windows(wave, first_instant)

    power = -(measured(log, "ivcc") * float(setting("SIGNOFF_VCC"))
              + measured(log, "ivdd") * float(setting("SIGNOFF_VDD")))

    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"eye_height_mv = {height * 1e3:.2f}")
    print(f"eye_width_ui = {width:.3f}")
    print(f"residual_a_mv = {h[taps[0][0]] * 1e3:.3f}")
    print(f"residual_b_mv = {h[taps[1][0]] * 1e3:.3f}")
    print(f"residual_a_drift_mv = {drift[taps[0][0]] * 1e3:.3f}")
    print(f"residual_b_drift_mv = {drift[taps[1][0]] * 1e3:.3f}")
    for tap in TAPS:
        model_residual, difference, drift_term, tap_share = terms[tap]
        print(f"residual_{tap}_model_mv = {model_residual:.3f}")
        print(f"residual_{tap}_tap_share_mv = {tap_share:.3f}")
        if probed:
            print(f"residual_{tap}_h_difference_mv = {difference:.3f}")
            print(f"residual_{tap}_tap_drift_mv = {drift_term:.3f}")
    if probed:
        for tap in TAPS:
            print(f"tap_shortfall_{tap}_pct = {shortfall[tap]:.2f}")
        print(f"tap_shortfall_pct = {measure.largest(shortfall.values()):.2f}")
        for tap in TAPS:
            print(f"tap_window_shortfall_{tap}_pct = {swing[tap]:.2f}")
        print(f"tap_window_shortfall_pct = {measure.largest(swing.values()):.2f}")
        for tap in TAPS:
            print(f"kick_gate_{tap}_v = {kick_gate[tap]:.3f}")
        for tap in TAPS:
            print(f"kick_latch_ns_{tap} = {latch[tap] * 1e9:.2f}")
        print(f"first_compared_ns = {first_instant * 1e9:.2f}")
        print(f"kick_latch_lead_ns = {(first_instant - max(latch.values())) * 1e9:.2f}")
        for tap in TAPS:
            print(f"tap_mean_departure_{tap}_pct = {departure[tap] * 100:.3f}")
    else:
        print("tap reference not measured: the summer is a behavioural stand-in")
    print(f"boost_code = {boost}")
    print(f"h1_mv = {h[1] * 1e3:.2f}")
    print(f"vdc_pad_mv = {vdc_pad * 1e3:.1f}")
    print(f"vdc_summer_mv = {vdc_summer * 1e3:.1f}")
    print(f"phase_offset_ui = {(sampling - centre) / UI:.3f}")
    print(f"eye_at_sampling_mv = {lane_eye * 1e3:.2f}")
    print(f"model_eye_mv = {model_eye * 1e3:.2f}")
    print(f"model_eye_error_pct = {abs(model_eye - lane_eye) / lane_eye * 100:.1f}")
    print(f"model_bits = {symbols.size}")
    print(f"lane_power_mw = {power * 1e3:.1f}")
    print(f"fit_rms_mv = {rms * 1e3:.3f}")
    for name, (setup, hold) in windows.items():
        print(f"window_{name}_setup_ps = {setup * 1e12:.1f}")
        print(f"window_{name}_hold_ps = {hold * 1e12:.1f}")
    print(f"window_min_ps = {min(min(pair) for pair in windows.values()) * 1e12:.1f}")
    plot_eye(time, summer, first_instant, centre, symbols.size, source)


# Retiming inputs: data nets and the clock that samples them, at the block pins
RETIMING = {
    "even1": ("xlane.e0", "xlane.k5q"),
    "odd1": ("xlane.o0", "xlane.k5i"),
    "error1": ("xlane.err", "xlane.k5q"),
    "even2early": ("xlane.xdmxeven.early", "xlane.k25q"),
    "even2late": ("xlane.xdmxeven.late", "xlane.k25q"),
    "odd2early": ("xlane.xdmxodd.early", "xlane.k25q"),
    "odd2late": ("xlane.xdmxodd.late", "xlane.k25q"),
}


def demux_windows(wave, start):
    """Setup and hold at each demux stage input, both clock edges.

    The error stream toggles only where the summer crosses the error threshold, which the LMS
    sets at the data level, so it can stay quiet over a short run. Its window is then left
    out with a note; a data stream without transitions still fails."""
    time = wave["time"]
    windows = {}
    for name, (data, clock) in RETIMING.items():
        data_edges = measure.crossings(time, wave[f"v({data}p)"] - wave[f"v({data}n)"])
        clock_edges = measure.crossings(time, wave[f"v({clock}p)"] - wave[f"v({clock}n)"])
        try:
            windows[name] = measure.retiming_window(data_edges[data_edges > start], clock_edges[clock_edges > start])
        except measure.MeasureError as problem:
            if not name.startswith("error"):
                raise
            print(f"{name} window not measured: {problem}")
    return windows


def compare_outputs(wave, bits, delay):
    """Sample the eight outputs once a word in their common stable window."""
    time = wave["time"]
    start = TX_START + (LEAD_BITS + 8) * UI + delay
    columns, edges = {}, []
    for name in OUTPUTS:
        signal = wave[f"v({name}p)"] - wave[f"v({name}n)"]
        columns[name] = signal
        found = measure.crossings(time, signal)
        edges.extend(found[found > start])
    if not edges:
        raise SpiceError("the demux outputs never change")
    phase = np.array(edges) % WORD
    candidates = np.linspace(0, WORD, 161)[:-1]
    margin = [np.min(np.abs(circular(phase - candidate, WORD))) for candidate in candidates]
    best = candidates[int(np.argmax(margin))]
    instants = start + ((best - start) % WORD) + WORD * np.arange(int((time[-1] - start) / WORD))
    instants = instants[instants < time[-1] - 20e-12]
    outputs = [(measure.sample(time, columns[name], instants) > 0).astype(int) for name in OUTPUTS]
    results = [measure.compare_words(bits, outputs, framing, len(bits)) for framing in FRAMINGS]
    errors, _, compared = min(results, key=lambda result: result[0])
    return errors, compared


def plot_eye(time, summer, first_instant, centre, count, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for index in range(count - 1):
        middle = first_instant + centre + index * UI
        window = (time > middle - UI) & (time < middle + UI)
        axes.plot((time[window] - middle) / UI, summer[window] * 1e3, color="tab:blue", lw=0.5, alpha=0.5)
    axes.set_xlabel("time from eye centre (UI)")
    axes.set_ylabel("summer output (mV, differential)")
    axes.set_title(f"Summer-output eye, {source}, {setting('SIGNOFF_CORNER')}, {count} bits")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(Path(setting("SIGNOFF_DIR")) / "eye.png")




if __name__ == "__main__":
    try:
        main()
    except (SpiceError, measure.MeasureError, BenchError) as problem:
        print(f"lane bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
