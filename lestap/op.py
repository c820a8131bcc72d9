"""Operating-point bench: device stress and tail headroom over a lane transient."""

import os
import sys
from pathlib import Path

from lestap import measure
from lestap.lane import (DEFAULT_BOOST, ROOT, RUNNING, TX_START, LaneBench, UI, development_standins, lane_codes,
                         lane_pins)
from lestap.netlist import NetlistError, flatten, subcircuits
from lestap.spice import Folder, SpiceError

NPN = ("c", "b", "e", "bn")
MOS = ("d", "g", "s", "b")
LEAVES = {"npn13g2": NPN, "sg13_lv_nmos": MOS, "sg13_lv_pmos": MOS}
PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim", "diodevdd_2kv", "diodevss_2kv"}
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PAIRS = [("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b")]
BITS = 70


def lane_devices(cells_text):
    text = cells_text + (ROOT / "spice" / "cml_demux14.sp").read_text() + (ROOT / "spice" / "lane.sp").read_text()
    if "sg13g2_" in cells_text and STDCELLS.is_file():
        text += STDCELLS.read_text()
    blocks = subcircuits(text)
    return flatten(blocks, "lane", LEAVES, prefix="xlane.", nets=lane_nets(blocks), ignore=PASSIVES)


def lane_nets(blocks):
    """Lane ports as the bench connects them."""
    ports = blocks["lane"][0]
    pins = lane_pins()
    if len(ports) != len(pins):
        raise SpiceError(f"the lane has {len(ports)} ports and the bench connects {len(pins)}")
    return {port.lower(): pin.lower() for port, pin in zip(ports, pins)}


def voltage(net):
    return "0" if net == "0" else f"v({net})"


def stress_lines(devices):
    """Control lines that print, device by device, the largest stress over the run."""
    lines, order = [], []
    for path, model, nodes in devices:
        if model == "npn13g2":
            lines.append(f"print vecmax({voltage(nodes['c'])}-{voltage(nodes['e'])})")
            order.append((path, "vce"))
            lines.append(f"print vecmin({voltage(nodes['c'])}-{voltage(nodes['e'])})")
            order.append((path, "vce_min"))
        else:
            for first, second in PAIRS:
                lines.append(f"print vecmax(abs({voltage(nodes[first])}-{voltage(nodes[second])}))")
                order.append((path, "lv"))
    return lines, order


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
    lines, order = stress_lines(devices)
    codes = lane_codes(DEFAULT_BOOST, (3, 16), (4, -16), 0, 0)
    # Extremes are taken from the running lane only, not from the power-up ramp.
    _, log = bench.deck(measure.prbs7(BITS), codes, TX_START + BITS * UI, ["v(padp)"], "op", lines,
                        keep_from=RUNNING)
    values = []
    for line in log.splitlines():
        if line.startswith(("vecmax(", "vecmin(")):
            value = line.partition("=")[2]
            try:
                values.append(float(value))
            except ValueError:
                raise SpiceError(f"unparsed stress line: {line[:120]}") from None
    if len(values) != len(order):
        raise SpiceError(f"expected {len(order)} stress values, read {len(values)}")

    bias_nets = {net for net in bias_lines(devices)}
    vce = [(value, path) for (path, kind), value in zip(order, values) if kind == "vce"]
    lv = [(value, path) for (path, kind), value in zip(order, values) if kind == "lv"]
    tails = [(value, path) for (path, kind), value in zip(order, values)
             if kind == "vce_min" and path in bias_nets]
    worst_vce = max(vce)
    print(f"max_vce_v = {worst_vce[0]:.3f}")
    print(f"worst npn {worst_vce[1]}")
    if lv:
        worst_lv = max(lv)
        print(f"max_lv_v = {worst_lv[0]:.3f}")
        print(f"worst lv device {worst_lv[1]}")
    else:
        raise SpiceError("the lane has no sg13_lv device")
    if tails:
        smallest = measure.worst(tails, key=lambda item: item[0])
        print(f"min_tail_vce_v = {smallest[0]:.3f}")
        print(f"smallest tail headroom {smallest[1]}")
    print(f"npn_count = {len(npn)}")
    print(f"lv_count = {len(devices) - len(npn)}")


def bias_lines(devices):
    """Paths of npn tails: base on an ibias line, collector not tied to it."""
    ibias = {nodes["b"] for _, model, nodes in devices
             if model == "npn13g2" and nodes["b"] == nodes["c"]}
    return [path for path, model, nodes in devices
            if model == "npn13g2" and nodes["b"] in ibias and nodes["c"] != nodes["b"]]


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, NetlistError, measure.MeasureError) as problem:
        print(f"op bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
