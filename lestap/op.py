"""Operating-point bench: device stress and tail headroom over lane transients."""

import os
import sys
from pathlib import Path

import numpy as np

from lestap import measure
from lestap.lane import PRBS_OPTIONS, RUNNING, LaneBench, development_standins, lane_codes, lane_pins
from lestap.netlist import NetlistError, flatten, subcircuits
from lestap.pins import ROOT, TX_START, UI
from lestap.spice import Folder, SpiceError, read_raw

NPN = ("c", "b", "e", "bn")
MOS = ("d", "g", "s", "b")
LEAVES = {"npn13g2": NPN, "sg13_lv_nmos": MOS, "sg13_lv_pmos": MOS}
PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim", "diodevdd_2kv", "diodevss_2kv"}
# Thick-oxide devices (the tap mux's park switches) are rated above the highest rail, so no
# node of the lane can overstress them, and they take no part in the sg13_lv row.
THICK_OXIDE = {"sg13_hv_nmos", "sg13_hv_pmos"}
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PAIRS = [("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b")]
# Lowest and highest boost on both stages, one after the other in one power-up: the codes
# switch at SWITCH, as a register write would, and the extremes are taken over the running
# lane before the switch and from SETTLE after it, not through the write. Each tap mux has its selected cell at a
# different position in each half, so every mux cell runs both selected and deselected.
RUNS = {
    "boost0": ((0, 0), (2, 16), (3, -16)),
    "boost7": ((7, 7), (4, 16), (5, -16)),
}
SWITCH = TX_START + 70 * UI
SETTLE = 10 * UI               # the code write itself is left out of the extremes
STOP = SWITCH + 40 * UI
BITS = round((STOP - TX_START) / UI)
GRID = 1e-12                   # the transient's print step: 'linearize' puts every vector on it
# Trapezoidal at 4 ps, as the PRBS run, stopped at ff_hot_low at 4.97 ns, where the dividers and
# demux latches start toggling: one Newton iterate overshot their npn junctions, a self-heating
# temperature went negative, and the NaN it gave never left the solution. 3 ps ran through.
STEP_LIMIT = 3e-12


def lane_devices(cells_text):
    text = cells_text + (ROOT / "spice" / "cml_demux14.sp").read_text() + (ROOT / "spice" / "lane.sp").read_text()
    if "sg13g2_" in cells_text and STDCELLS.is_file():
        text += STDCELLS.read_text()
    blocks = subcircuits(text)
    return flatten(blocks, "lane", LEAVES, prefix="xlane.", nets=lane_nets(blocks), ignore=PASSIVES | THICK_OXIDE)


def lane_nets(blocks):
    """Lane ports as the bench connects them."""
    ports = blocks["lane"][0]
    pins = lane_pins()
    if len(ports) != len(pins):
        raise SpiceError(f"the lane has {len(ports)} ports and the bench connects {len(pins)}")
    return {port.lower(): pin.lower() for port, pin in zip(ports, pins)}


RAW = "op_nodes.raw"
CHUNK = 200                    # vectors a 'write' line, to keep each control line short


def node_lines(nets):
    """Control lines that put every net on the 1 ps grid and write them to RAW, a binary
    raw file, CHUNK vectors a plot. The extremes are then taken in Python: a control-language
    line for each device and window took minutes over the whole lane."""
    lines = ["linearize", "set filetype=binary", "set appendwrite"]
    for first in range(0, len(nets), CHUNK):
        lines.append(f"write {RAW} " + " ".join(f"v({net})" for net in nets[first:first + CHUNK]))
    return lines


def device_nets(devices):
    """Every net that a device terminal sits on, ground left out, in a fixed order."""
    return sorted({net for _, _, nodes in devices for net in nodes.values() if net != "0"})


def stress_order(devices):
    """(device path, kind) of each stress value: an npn gives vce and vce_min, a MOS one lv
    for each pair of its terminals."""
    order = []
    for path, model, _ in devices:
        if model == "npn13g2":
            order += [(path, "vce"), (path, "vce_min")]
        else:
            order += [(path, "lv")] * len(PAIRS)
    return order


def stress_values(devices, voltages, keep):
    """Stress values in stress_order over the samples where keep is true: largest and
    smallest Vce of each npn, largest |V| across each MOS terminal pair."""
    if not np.any(keep):
        raise SpiceError("the stress window holds no sample")

    def node(net):
        if net == "0":
            return np.zeros(int(np.count_nonzero(keep)))
        if net not in voltages:
            raise SpiceError(f"no waveform of net {net}")
        return voltages[net][keep]

    values = []
    for _, model, nodes in devices:
        if model == "npn13g2":
            vce = node(nodes["c"]) - node(nodes["e"])
            values += [float(np.max(vce)), float(np.min(vce))]
        else:
            values += [float(np.max(np.abs(node(nodes[first]) - node(nodes[second])))) for first, second in PAIRS]
    return values


def read_voltages(path):
    """Node voltages on one time grid from RAW, keyed by net; fails unless every plot shares it."""
    plots = read_raw(path)
    time = plots[0].get("time")
    voltages = {}
    for plot in plots:
        if "time" not in plot or plot["time"].shape != time.shape or not np.array_equal(plot["time"], time):
            raise SpiceError(f"{path}: the plots do not share one time grid")
        for name, values in plot.items():
            if name.startswith("v(") and name.endswith(")"):
                voltages[name[2:-1]] = values
            elif name != "time":
                voltages[name] = values
    return time, voltages


def extremes(order, runs, tails):
    """Largest Vce, largest sg13_lv voltage and smallest tail Vce over every run.

    order lists (device path, kind) for each stress line, runs maps a run name to its
    values in that order, and tails holds the paths of the tail npns. Each result is
    (value, device path, run name).
    """
    vce, lv, headroom = [], [], []
    for name, values in runs.items():
        for (path, kind), value in zip(order, values):
            if kind == "vce":
                vce.append((value, path, name))
            elif kind == "lv":
                lv.append((value, path, name))
            elif kind == "vce_min" and path in tails:
                headroom.append((value, path, name))
    if not vce:
        raise SpiceError("no npn13G2 stress values")
    if not lv:
        raise SpiceError("no sg13_lv stress values")
    if not headroom:
        raise SpiceError("no tail npn stress values")
    return max(vce), max(lv), measure.worst(headroom, key=lambda item: item[0])


def main():
    folder = Folder.from_environment()
    standins = development_standins()
    if standins:
        print(f"development run with stand-ins for: {' '.join(standins)}")
    bench = LaneBench(folder, standins)
    devices = lane_devices(bench.cells)
    npn = [device for device in devices if device[1] == "npn13g2"]
    if not npn:
        raise SpiceError("the lane has no npn13G2")
    if len(npn) == len(devices):
        raise SpiceError("the lane has no sg13_lv device")
    windows = {"boost0": (RUNNING, SWITCH), "boost7": (SWITCH + SETTLE, STOP - GRID)}
    nets = device_nets(devices)
    (folder.path / RAW).unlink(missing_ok=True)

    # BOTH BOOST ENDS IN ONE RUN
    # Extremes are taken from the running lane only, not from the power-up ramp.
    first, second = (lane_codes(boost, tap_a, tap_b, 0, 0) for boost, tap_a, tap_b in RUNS.values())
    bench.deck(measure.prbs7(BITS), first, STOP, ["v(padp)"], "op_boost0_then_7", node_lines(nets),
               keep_from=RUNNING, switch=(second, SWITCH), kept=[f"v({net})" for net in nets],
               options=PRBS_OPTIONS, limit=STEP_LIMIT)
    time, voltages = read_voltages(folder.path / RAW)
    order = stress_order(devices)
    runs = {name: stress_values(devices, voltages, (time > start - GRID / 2) & (time < stop + GRID / 2))
            for name, (start, stop) in windows.items()}
    (folder.path / RAW).unlink()

    tails = set(bias_lines(devices))
    worst_vce, worst_lv, smallest = extremes(order, runs, tails)
    for name, (boost, tap_a, tap_b) in RUNS.items():
        print(f"{name}: boost {boost[0]} and {boost[1]}, tap a at {tap_a[0]}, tap b at {tap_b[0]}")
    print(f"extremes over {RUNNING * 1e9:.1f} to {SWITCH * 1e9:.1f} ns at boost 0 and {(SWITCH + SETTLE) * 1e9:.1f} "
          f"to {STOP * 1e9:.1f} ns at boost 7, on a {GRID * 1e12:g} ps grid; the code write at "
          f"{SWITCH * 1e9:.1f} ns is left out")
    print(f"max_vce_v = {worst_vce[0]:.3f}")
    print(f"worst npn {worst_vce[1]} in run {worst_vce[2]}")
    print(f"max_lv_v = {worst_lv[0]:.3f}")
    print(f"worst lv device {worst_lv[1]} in run {worst_lv[2]}")
    print(f"min_tail_vce_v = {smallest[0]:.3f}")
    print(f"smallest tail headroom {smallest[1]} in run {smallest[2]}")
    print(f"npn_count = {len(npn)}")
    print(f"lv_count = {len(devices) - len(npn)}")


def bias_lines(devices):
    """Paths of npn tails: base on an ibias line or fed from one through a MOS switch,
    collector not on that line.

    A line is the collector of a reference npn whose base sits on it or is fed from it
    through a MOS channel.
    """
    channels = [(nodes["d"], nodes["s"]) for _, model, nodes in devices if model != "npn13g2"]
    joined = set(channels) | {(second, first) for first, second in channels}
    lines = {nodes["c"] for _, model, nodes in devices
             if model == "npn13g2" and (nodes["b"] == nodes["c"] or (nodes["c"], nodes["b"]) in joined)}
    bases = lines | {second for first, second in joined if first in lines}
    return [path for path, model, nodes in devices
            if model == "npn13g2" and nodes["b"] in bases and nodes["c"] not in lines]


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, NetlistError, measure.MeasureError) as problem:
        print(f"op bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
